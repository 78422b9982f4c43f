import re
import subprocess

from howl import cells
from howl.views import symbol

SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {howl_q10p.sym} 0 0 0 0 {name=x1}
"""


def pins(text):
    return re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M)


def test_pins_in_port_order():
    text = symbol.xschem_symbol(cells.PORTS, {"BLB", "VDD", "VPB"})
    assert pins(text) == list(cells.PORTS)


def test_xschem_netlists_the_subcircuit_in_port_order(tmp_path):
    (tmp_path / "howl_q10p.sym").write_text(symbol.xschem_symbol(cells.PORTS, {"BLB", "VDD", "VPB"}))
    (tmp_path / "top.sch").write_text(SCHEMATIC)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), "top.sch"],
                   cwd=tmp_path, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin"}, check=True,
                   capture_output=True, timeout=120)
    netlist = (tmp_path / "top.spice").read_text()
    assert re.search(r"^\.subckt howl_q10p (.*)$", netlist, re.M).group(1).split() == list(cells.PORTS)
