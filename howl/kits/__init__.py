from .kit import Device, Kit  # noqa: F401
from . import sg13g2, sky130


class UnknownKit(ValueError):
    pass


def kits():
    return {kit.name: kit for kit in (sky130.KIT, sg13g2.KIT)}


def get(name):
    known = kits()
    if name not in known:
        raise UnknownKit(f"unknown kit '{name}'; known kits: {', '.join(sorted(known))}")
    return known[name]
