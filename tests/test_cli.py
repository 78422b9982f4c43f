import re
import subprocess
import sys

import pytest

from howl import cli, kits
from howl.benches import catalog
from howl.benches.cell import decks as cell_decks, gates
from howl.benches.runner import Condition, check_range
from howl.kits import rules as kit_rules


def test_unknown_kit_names_the_kits(capsys):
    assert cli.main(["cell", "q10p", "--kit", "nokit"]) != 0
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert "nokit" in error[0] and "sky130" in error[0] and "ihp-sg13g2" in error[0]


def test_console_script_exits_non_zero_on_unknown_kit():
    result = subprocess.run([sys.executable, "-m", "howl.cli", "cell", "q10p", "--kit", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "known kits" in result.stderr


def test_default_kit_is_sky130(tmp_path, capsys):
    assert cli.main(["cell", "q10p", "--out", str(tmp_path), "--no-drc"]) == 0
    assert "sky130" in (tmp_path / "howl_q10p.spice").read_text()
    for view in ("howl_q10p.mag", "howl_q10p.gds", "howl_q10p.lef", "howl_q10p.sym", "howl_q10p_sizing.md"):
        assert (tmp_path / view).exists()


def test_garbled_sizing_file_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text("[sky130]\ncell_ratio = 'wide'\n")
    assert cli.main(["cell", "q10p", "--out", str(tmp_path), "--sizing", str(path), "--no-drc"]) == 1
    assert "howl:" in capsys.readouterr().err


def test_kit_without_layout_rules_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delitem(kit_rules.RULES, "ihp-sg13g2")
    assert cli.main(["cell", "q10p", "--kit", "ihp-sg13g2", "--out", str(tmp_path), "--no-drc"]) == 1
    assert "ihp-sg13g2" in capsys.readouterr().err


def test_sg13g2_cell_is_drawn(tmp_path, capsys):
    assert cli.main(["cell", "q10p", "--kit", "ihp-sg13g2", "--out", str(tmp_path), "--no-drc"]) == 0
    assert (tmp_path / "howl_q10p.gds").is_file() and (tmp_path / "howl_q10p_row.gds").is_file()
    assert "W=0.200u" in (tmp_path / "howl_q10p.spice").read_text()


def test_bench_with_unknown_corner_exits_non_zero(tmp_path, capsys):
    assert cli.main(["bench", "hold", "--corner", "xx", "--out", str(tmp_path)]) == 1
    assert "unknown corner 'xx'" in capsys.readouterr().err


def test_bench_on_an_undrawn_kit_stops_with_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.delitem(kit_rules.RULES, "ihp-sg13g2")
    argv = ["bench", "rsnm", "--kit", "ihp-sg13g2", "--corner", "ss", "--temp", "-45", "--vdd", "1.08",
            "--out", str(tmp_path)]
    assert cli.main(argv) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "ihp-sg13g2" in error[0]


def test_extracted_bench_needs_the_extracted_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["bench", "wtrip", "--extracted", "--out", str(tmp_path / "run")]) == 1
    assert "signoff extract" in capsys.readouterr().err


def test_butterfly_bench_prints_figures_and_plots(tmp_path, capsys):
    assert cli.main(["bench", "butterfly", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "hsnm_mv = " in printed and "rsnm_pairs_mv = " in printed
    plots = list((tmp_path / "tt").glob("butterfly_*.png"))
    assert len(plots) == 1 and plots[0].stat().st_size > 1000


# FIGURES WITH THEIR CONDITIONS

def test_labels_follow_the_order_that_the_decks_print():
    kit = kits.get("sky130")
    for bench, figure, pattern, names in (("hold", "leak_na", r"let hold_nw = (\w+)_nw", ("one", "zero")),
                                          ("wtrip", "wtrip_mv", r"let wtrip_mv = 1000\*\$(\w+)_low", ("one", "zero")),
                                          ("startup", "valid", r'echo "(\w+): a', ("release", "ramp"))):
        printed = re.findall(pattern, catalog.render(bench, kit))
        labels = cell_decks.elements(bench)[figure]
        assert [labels[names.index(name)] for name in printed] == labels
    assert cell_decks.elements("rsnm")["rsnm_mv"] == [f"stored {state.name}" for state in gates.Q10P.states]
    assert cell_decks.elements("qcrit")["qcrit_read_0to1_fc"] == [f"0to1 strike on {node} in read" for node in "ABCD"]
    for bench, counts in cell_decks.FIGURES.items():
        assert {name: len(labels) for name, labels in cell_decks.elements(bench).items()} == counts


# OPERATING RANGE

COMMANDS = (["bench", "hold"], ["strike", "q10p", "--node", "A", "--edge", "1to0"], ["sa", "latch"])


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_supply_past_the_rating_is_refused(kit, tmp_path, capsys):
    past = f"{kits.get(kit).vdd_max + 0.001:g}"
    for command in COMMANDS:
        assert cli.main([*command, "--kit", kit, "--vdd", past, "--out", str(tmp_path)]) == 2
        assert f"supply of {past} V is refused" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("temp", ["150.001", "-55.001"])
def test_temperature_past_the_accepted_range_is_refused(temp, tmp_path, capsys):
    for command in COMMANDS:
        assert cli.main([*command, "--temp", temp, "--out", str(tmp_path)]) == 2
        assert f"temperature of {temp} C is refused" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_hold_at_the_rated_supply_runs_with_its_conditions_and_a_note(tmp_path, capsys):
    assert cli.main(["bench", "hold", "--vdd", "1.98", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "note: 1.98 V lies outside the specification's supply range of 1.4 to 1.95 V"
    figures = [line for line in printed if line.startswith("howl_q10p on sky130 tt, 1.98 V, 27 C: ")]
    assert [line.split(": ", 1)[1].split(" = ")[0] for line in figures] == ["hold_nw"] * 2 + ["leak_na"] * 2
    assert [line.rsplit(" (", 1)[1] for line in figures] == ["stored one)", "stored zero)"] * 2


def test_temperature_outside_the_specification_is_noted():
    kit = kits.get("ihp-sg13g2")
    notes = check_range(kit, [Condition(1.2, -50), Condition(1.0, 126), Condition(1.2, 27)])
    assert notes == ["-50 C lies outside the specification's temperature range of -45 to 125 C",
                     "126 C lies outside the specification's temperature range of -45 to 125 C"]
