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
    extra: dict = field(default_factory=dict)

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk

    def path(self, relative):
        return self.root / relative

    def models(self, corner):
        """The .lib line of a process corner."""
        return f".lib {self.path(self.model_lib)} {self.lib_section.format(corner=corner)}"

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
