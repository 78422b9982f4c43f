import json
import os

import pytest

from howl import profile
from howl.profile import ProfileError

START = 1_800_000_000.0


def timed(folder, name, seconds):
    """A tool's command file and its log, written seconds apart."""
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (START, START))
    os.utime(log, (START + seconds, START + seconds))


def signoff_folder(root, benches, faults=(), checks=None, cpu="wall 300.0 s, user 520.5 s, sys 9.5 s"):
    folder = root / "q10p_sky130"
    checks = checks or {"lock": {"seconds": 0.5, "items": []}, "spec": {"seconds": 120.0, "items": []}}
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    (root / "q10p_sky130.cpu").write_text(f"{cpu}\n")
    for bench, points in benches.items():
        for point, seconds in points.items():
            timed(folder / "spec" / bench / point, "run", seconds)
    for fault, (build, run) in faults:
        base = folder / "faults" / fault
        timed(base, "patch", 0.1)
        timed(base, "build", build)
        timed(base, "run", run)
        (base / "run").mkdir()
        (base / "run" / "report.json").write_text(json.dumps(
            {"checks": {"spec": {"seconds": run - 1, "items": [{"name": "rsnm"}]}}}))
    return folder


def test_config_sums_runs_faults_and_cpu(tmp_path):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt_vdd_1.4": 2.0, "ss_cold_vdd_1.4": 3.5}, "hold": {"ff_hot_vdd_1.95": 1.0}},
                            faults=[("pulldowns_halved", (14.0, 30.0))])
    result = profile.config(folder)
    assert (result.wall, result.cpu) == (300.0, 530.0)
    assert result.checks == {"lock": 0.5, "spec": 120.0}
    assert [(runs.name, runs.total) for runs in profile.ranked(result.benches)] == [("rsnm", 5.5), ("hold", 1.0)]
    [fault] = result.faults
    assert fault.stages == pytest.approx({"patch": 0.1, "build": 14.0, "run": 30.0})
    assert (fault.checks, fault.items) == (["spec"], ["rsnm"])
    assert "| q10p_sky130 | rsnm | 2 | 6 | 3.5 |" in profile.table([result])


@pytest.mark.parametrize("first, second", [(4.0, 9.0), (9.0, 4.0)])
def test_unequal_benches_rank_slowest_first_in_both_orders(tmp_path, first, second):
    folder = signoff_folder(tmp_path, {"qcrit": {"tt_vdd_1.4": first}, "strike": {"tt_vdd_1.4": second}})
    ranked = profile.ranked(profile.config(folder).benches)
    assert [runs.total for runs in ranked] == [max(first, second), min(first, second)]
    assert ranked[0].name == ("qcrit" if first > second else "strike")


@pytest.mark.parametrize("first, second", [(100.0, 250.0), (250.0, 100.0)])
def test_unequal_configurations_rank_by_cpu_in_both_orders(tmp_path, first, second):
    one = profile.config(signoff_folder(tmp_path / "one", {"hold": {"tt": 1.0}}, cpu=f"wall 1 s, user {first} s, sys 0 s"))
    two = profile.config(signoff_folder(tmp_path / "two", {"hold": {"tt": 1.0}}, cpu=f"wall 1 s, user {second} s, sys 0 s"))
    one.name, two.name = "one", "two"
    assert [each.name for each in profile.ranked([one, two], lambda each: each.cpu)] == (
        ["two", "one"] if second > first else ["one", "two"])


def test_run_without_its_log_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt_vdd_1.4": 2.0}})
    (folder / "spec" / "rsnm" / "tt_vdd_1.4" / "run.log").unlink()
    with pytest.raises(ProfileError, match="has no log"):
        profile.config(folder)


def test_check_without_a_time_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt": 2.0}}, checks={"spec": {"items": []}})
    with pytest.raises(ProfileError, match="check spec has no time"):
        profile.config(folder)


def test_bench_without_runs_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt": 2.0}})
    (folder / "spec" / "wtrip").mkdir()
    with pytest.raises(ProfileError, match="no run of this bench"):
        profile.config(folder)


@pytest.mark.parametrize("text", ["", "wall 12 s, user x s, sys 1 s", "real 0m12s"])
def test_garbled_or_missing_time_line_fails(tmp_path, text):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt": 2.0}}, cpu=text)
    with pytest.raises(ProfileError, match="no time line"):
        profile.config(folder)


def test_missing_report_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path, {"rsnm": {"tt": 2.0}})
    (folder / "report.json").write_text("{")
    assert profile.main([str(folder)]) == 1
    assert "no readable signoff report" in capsys.readouterr().err
