from pathlib import Path

import pytest

from howl import cells, kits, sizing
from howl.benches import runner
from howl.benches.cell import runs as cell_runs

SKY130 = kits.get("sky130")
CASES = Path(__file__).parent / "cases"


def run(folder, sizes):
    netlist = folder / "howl_q10p.spice"
    netlist.write_text(cells.netlist(SKY130, sizes=sizes))
    return cell_runs.run("startup", folder, SKY130, ("tt",), 1.8, 27, netlist=netlist)["tt"]["valid"]


def test_cell_starts_in_a_valid_state(tmp_path):
    assert run(tmp_path, sizing.load(SKY130)) == [1.0, 1.0]


def test_third_state_is_caught(tmp_path):
    release, ramp = run(tmp_path, sizing.load(SKY130, path=CASES / "q10p_third_state.toml"))
    assert release == 0.0


def test_missing_storage_node_voids_the_run(tmp_path):
    sizes = sizing.load(SKY130)
    netlist = tmp_path / "howl_q10p.spice"
    netlist.write_text(cells.netlist(SKY130, sizes=sizes).replace(" C ", " CX ").replace(" C\n", " CX\n"))
    with pytest.raises(runner.BenchError):
        cell_runs.run("startup", tmp_path, SKY130, ("tt",), 1.8, 27, netlist=netlist)
