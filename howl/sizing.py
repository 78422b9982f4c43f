"""Device sizes of the quad-node cells from named ratios."""
from dataclasses import dataclass
from pathlib import Path
import tomllib

SIZES = Path(__file__).parent / "sizes"
KEYS = {"access", "cell_ratio", "drive_ratio", "pullup_ratio", "pulldown_l", "drive_l", "pullup_l"}
OPTIONAL = {"pullup_cd_l", "floorplan"}  # MP2 and MP4 length where it differs from MP1 and MP3; layout style
FLOORPLANS = ("slots", "compact")
ROLES = {
    "MN1": "pulldown", "MN3": "pulldown",
    "MN2": "drive", "MN4": "drive",
    "MP1": "pullup", "MP2": "pullup_cd", "MP3": "pullup", "MP4": "pullup_cd",
    "MP5": "access", "MP6": "access",
}
# The study variant keeps the documents' cell ratio of two on every pull-down, at minimum length.
VARIANTS = {"q10p": {}, "q10p_cr2": {"cell_ratio": 2.0, "drive_ratio": 1.0, "pulldown_l": None, "drive_l": None}}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float

    @property
    def ratio(self):
        return self.w / self.l


@dataclass(frozen=True)
class Sizing:
    kit: str
    variant: str
    access: Size
    pulldown: Size
    drive: Size
    pullup: Size
    fingers: int = 1  # of each access device, each its own instance of the access size
    pullup_cd: Size = None  # MP2 and MP4 where they differ from MP1 and MP3
    floorplan: str = "slots"  # one gate slot per device pair, or two PMOS rows over one NMOS row

    def device(self, name):
        role = ROLES[name]
        if role == "pullup_cd":
            return self.pullup_cd or self.pullup
        return getattr(self, role)

    def instances(self, name):
        """How many instances of its size a device is drawn as."""
        return self.fingers if ROLES[name] == "access" else 1

    def instance_names(self, name):
        """Schematic instances of a device, one a finger: DEVICE_1, DEVICE_2 and so on where it has several."""
        count = self.instances(name)
        return [name] if count == 1 else [f"{name}_{index + 1}" for index in range(count)]

    @property
    def access_ratio(self):
        """W/L of one whole access device, all its fingers together."""
        return self.fingers * self.access.ratio

    def ratios(self):
        """The ratios that the rounded sizes give."""
        return {
            "cell_ratio": self.pulldown.ratio / self.access_ratio,
            "drive_ratio": self.drive.ratio / self.pulldown.ratio,
            "pullup_ratio": self.pullup.ratio / self.access_ratio,
        }

    def table(self):
        lines = [f"# q10p sizing for {self.kit} ({self.variant}), written by howl.sizing", "",
                 "| device | role | instances | W (um) | L (um) | W/L of each |", "|---|---|---|---|---|---|"]
        for name, role in ROLES.items():
            size = self.device(name)
            lines.append(f"| {name} | {role} | {self.instances(name)} | {size.w:.3f} | {size.l:.3f} | {size.ratio:.3f} |")
        lines += ["", "| ratio | definition | value |", "|---|---|---|"]
        meaning = {"cell_ratio": "MN1 over MP5 (all its fingers)", "drive_ratio": "MN2 over MN1",
                   "pullup_ratio": "MP1 over MP5 (all its fingers)"}
        for key, value in self.ratios().items():
            lines.append(f"| {key} | {meaning[key]} | {value:.3f} |")
        return "\n".join(lines) + "\n"


def _number(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"sizing key '{key}' must be a positive number, not {value!r}")
    return float(value)


def _sized(kit, kind, w, l, role):
    device = kit.device(kind)
    w, l = kit.snap(w), kit.snap(l)
    if w < device.min_w - 1e-9:
        raise SizingError(f"{role}: W {w:g} um is under the {kit.name} minimum of {device.min_w:g} um")
    if l < device.min_l - 1e-9:
        raise SizingError(f"{role}: L {l:g} um is under the {kit.name} minimum of {device.min_l:g} um")
    return Size(w, l)


def from_ratios(kit, data, variant="q10p"):
    unknown = set(data) - KEYS - OPTIONAL
    if unknown or KEYS - set(data):
        raise SizingError(f"sizing for {kit.name}: unknown keys {sorted(unknown)}, missing keys {sorted(KEYS - set(data))}")
    if not isinstance(data["access"], dict):
        raise SizingError("sizing key 'access' must be a table with w and l")
    data = dict(data) | {key: kit.nmos.min_l if value is None else value for key, value in VARIANTS[variant].items()}
    unknown = set(data["access"]) - {"w", "l", "fingers"}
    if unknown:
        raise SizingError(f"sizing key 'access' takes w, l and fingers, not {sorted(unknown)}")
    fingers = data["access"].get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"access fingers must be a whole number of at least 1, not {fingers!r}")
    access = _sized(kit, "p", _number(data["access"], "w"), _number(data["access"], "l"), "access")
    whole = fingers * access.ratio
    pulldown_l, drive_l, pullup_l = (_number(data, key) for key in ("pulldown_l", "drive_l", "pullup_l"))
    pulldown = _sized(kit, "n", _number(data, "cell_ratio") * whole * pulldown_l, pulldown_l, "pulldown")
    drive = _sized(kit, "n", _number(data, "drive_ratio") * pulldown.ratio * drive_l, drive_l, "drive")
    pullup = _sized(kit, "p", _number(data, "pullup_ratio") * whole * pullup_l, pullup_l, "pullup")
    pullup_cd = None
    if "pullup_cd_l" in data:
        pullup_cd = _sized(kit, "p", pullup.w, _number(data, "pullup_cd_l"), "pullup_cd")
    floorplan = data.get("floorplan", "slots")
    if floorplan not in FLOORPLANS:
        raise SizingError(f"floorplan must be one of {', '.join(FLOORPLANS)}, not {floorplan!r}")
    return Sizing(kit.name, variant, access, pulldown, drive, pullup, fingers, pullup_cd, floorplan)


def kit_table(path, kit, what="sizing"):
    """The table of one kit in a sizes file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    if kit.name not in data:
        raise SizingError(f"{path}: no {what} for kit {kit.name}")
    return data[kit.name]


def load(kit, variant="q10p", path=None):
    if variant not in VARIANTS:
        raise SizingError(f"unknown variant '{variant}'; known: {', '.join(VARIANTS)}")
    return from_ratios(kit, kit_table(path or SIZES / "q10p.toml", kit), variant)
