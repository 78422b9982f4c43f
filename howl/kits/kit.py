from dataclasses import dataclass, field
from pathlib import Path
import os

from . import rules as drawing


@dataclass(frozen=True)
class Device:
    model: str
    min_w: float
    min_l: float
    max_w: float = 100.0


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    build: str
    nmos: Device
    pmos: Device
    grid: float
    vdd_low: float
    vdd_nominal: float
    vdd_high: float
    vdd_max: float  # the devices' rated supply, 110% of nominal
    model_lib: str
    magic_rc: str
    corners: tuple = ("tt", "ss", "ff", "sf", "fs")
    spice_init: str = ""
    size_unit: str = ""  # suffix of W and L in a netlist, where the models take metres
    area_unit: str = ""  # suffix of AD and AS, where the models take square metres
    lib_section: str = "{corner}"  # the model library's section of a process corner
    temp_spec: tuple = (-45.0, 125.0)  # the specification's temperature range (C)
    # The kits state no temperature range for their MOS models, whose files give only the nominal
    # temperature, so HOWL sets this one (C) and refuses a run outside it.
    temp_accepted: tuple = (-55.0, 150.0)
    # Write a corner's section of the model library as its own lines instead of a .lib line. ngspice
    # reads every section of a .lib file, with all their includes, to select one; SKY130's library
    # took 6.45 s to load that way against 0.28 s as its tt section's lines (a DC sweep of the split
    # cell, core 6, 2026-12-25).
    expand_lib: bool = False
    extra: dict = field(default_factory=dict)

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk

    def path(self, relative):
        return self.root / relative

    def models(self, corner):
        """The model lines of a process corner: the .lib line, or the section's own lines where
        expand_lib is set."""
        section = self.lib_section.format(corner=corner)
        if self.expand_lib:
            return "\n".join(section_lines(self.path(self.model_lib), section))
        return f".lib {self.path(self.model_lib)} {section}"

    def spiceinit(self):
        """The kit's .spiceinit with its paths made absolute, or "" where the kit has none."""
        if not self.spice_init:
            return ""
        text = self.path(self.spice_init).read_text()
        return text.replace("$PDK_ROOT/$PDK", str(self.root)).replace("$PDK_ROOT", str(self.root.parent))

    @property
    def rules(self):
        """The drawing rules of the kit, from howl.kits.rules (NoRules where none are written yet)."""
        return drawing.get(self.name)

    def snap(self, value):
        """Round a dimension to the kit's manufacturing grid."""
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def device(self, kind):
        return {"n": self.nmos, "p": self.pmos}[kind]


class LibraryError(ValueError):
    pass


def section_lines(path, section):
    """The lines between `.lib SECTION` and its `.endl` in a model library, with the paths of its
    .include and .lib lines made absolute against the library's folder. A section that is missing,
    unended or given twice fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibraryError(f"{path}: {error}") from None
    lines, inside, found = [], False, 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside, found = True, found + 1
            continue
        if keyword == ".endl":
            inside = False
            continue
        if keyword in (".include", ".inc", ".lib"):
            if len(words) < 2:
                raise LibraryError(f"{path}:{number}: {words[0]} without a file")
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            words = [words[0], str(target)] + words[2:]
            raw = " ".join(words)
        lines.append(raw)
    if inside:
        raise LibraryError(f"{path}: section {section} has no .endl")
    if not found:
        raise LibraryError(f"{path} has no section {section}")
    if found > 1:
        raise LibraryError(f"{path}: section {section} appears {found} times, expected once")
    return lines
