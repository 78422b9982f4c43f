"""Netlists and layouts of the HOWL cells."""
from pathlib import Path

import jinja2

from .. import sizing
from ..prims.junctions import JunctionError, junctions
from . import q10p_layout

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


def instances(kit, variant="q10p", sizes=None):
    """(instance, device, drain, gate, source) of each schematic instance; a device of several
    fingers is one instance a finger, named DEVICE_1, DEVICE_2 and so on."""
    sizes = sizes or sizing.load(kit, variant)
    return [(instance, device, drain, gate, source) for device, drain, gate, source in Q10P
            for instance in sizes.instance_names(device)]


def netlist(kit, variant="q10p", sizes=None):
    """The schematic, whose drain and source areas and perimeters are measured on the drawn layout."""
    sizes = sizes or sizing.load(kit, variant)
    found = instances(kit, variant, sizes)
    layout, _ = q10p_layout.draw(sizes, kit, cell_name(variant))
    areas = junctions(layout, kit.rules)
    names = [instance for instance, *_ in found]
    if sorted(areas) != sorted(names):
        raise JunctionError(f"{layout.name}: the layout draws {', '.join(sorted(areas))}, the schematic has "
                            f"{', '.join(sorted(names))}")
    template = environment().get_template("q10p.spice.j2")
    return template.render(cell=cell_name(variant), kit=kit, sizing=sizes, instances=found, areas=areas)
