import subprocess
import sys

from howl import cli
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
