"""Netlists and layouts of the HOWL cells."""
from pathlib import Path

import jinja2

from .. import kits, sizing

TEMPLATES = Path(__file__).parent.parent / "templates"

# (device, drain, gate, source)
Q10P = (
    ("MN1", "A", "B", "VSS"),
    ("MN2", "C", "A", "VSS"),
    ("MN3", "B", "A", "VSS"),
    ("MN4", "D", "B", "VSS"),
    ("MP1", "A", "C", "VDD"),
    ("MP2", "C", "D", "VDD"),
    ("MP3", "B", "D", "VDD"),
    ("MP4", "D", "C", "VDD"),
    ("MP5", "A", "WL", "BL"),
    ("MP6", "B", "WL", "BLB"),
)
PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def cell_name(variant):
    return f"howl_{variant}"


def instances(kit_name, variant="q10p", sizes=None):
    """(instance, device, drain, gate, source) of each schematic instance; a device of several
    fingers is one instance a finger, named DEVICE_1, DEVICE_2 and so on."""
    sizes = sizes or sizing.load(kit_name, variant)
    found = []
    for device, drain, gate, source in Q10P:
        count = sizes.instances(device)
        for index in range(count):
            found.append((device if count == 1 else f"{device}_{index + 1}", device, drain, gate, source))
    return found


def netlist(kit_name, variant="q10p", sizes=None):
    kit = kits.get(kit_name)
    sizes = sizes or sizing.load(kit.name, variant)
    template = environment().get_template("q10p.spice.j2")
    return template.render(cell=cell_name(variant), kit=kit, sizing=sizes,
                           instances=instances(kit.name, variant, sizes))
