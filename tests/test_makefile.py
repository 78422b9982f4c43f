"""The Makefile under make -j: the build targets that write the same views run one after another,
and signoff runs without the calling make's flags, so that a fault's build in signoff's copy of the
project is a plain make. The recipes' howl commands and signoff are replaced by stand-ins that log
when they start and end."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

STANDIN = """#!/bin/sh
echo "start $1:$2 $(date +%s.%N)" >> "{log}"
sleep 0.3
echo "end $1:$2 $(date +%s.%N)" >> "{log}"
"""

FAKE_SIGNOFF = """#!/bin/sh
echo "MAKEFLAGS=${{MAKEFLAGS:-}}" >> "{log}"
"""


def makefile(tmp_path, patch=None):
    """A copy of the Makefile in its own folder, with a planted patch applied when one is given."""
    folder = tmp_path / "tree"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    (folder / "pyproject.toml").write_text("")
    venv = folder / "venv"
    venv.mkdir()
    (venv / ".installed").touch()
    os.utime(folder / "pyproject.toml", (1, 1))
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def spans(log):
    """[(command, start, end)] from the stand-in's log, in the order the runs ended; a command that
    started without ending, an end without a start or an empty log fails."""
    lines = log.read_text().splitlines()
    assert lines, "the stand-in logged nothing"
    runs, open_runs = [], {}
    for line in lines:
        what, name, stamp = line.split()
        if what == "start":
            open_runs.setdefault(name, []).append(float(stamp))
        else:
            assert open_runs.get(name), f"an end without a start: {line}"
            runs.append((name, open_runs[name].pop(0), float(stamp)))
    assert not any(open_runs.values()), f"runs that never ended: {open_runs}"
    return runs


def build_all(folder, tmp_path):
    log = tmp_path / "howl.log"
    standin = tmp_path / "howl.sh"
    standin.write_text(STANDIN.format(log=log))
    standin.chmod(0o755)
    result = subprocess.run(["make", "-j8", "all", f"HOWL={standin}", "VENV=venv"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return spans(log)


def array_waits_for_cells(runs):
    """Whether every array run started after the last bitcell run ended."""
    cells_end = max(end for name, _, end in runs if name == "cell:q10p")
    array_start = min(start for name, start, _ in runs if name == "array:q10p")
    return array_start >= cells_end


def test_stand_in_spans_read_in_order(tmp_path):
    log = tmp_path / "log"
    log.write_text("start cell:q10p 1.0\nstart array:q10p 1.5\nend cell:q10p 2.0\nend array:q10p 3.0\n")
    assert spans(log) == [("cell:q10p", 1.0, 2.0), ("array:q10p", 1.5, 3.0)]
    assert not array_waits_for_cells(spans(log))
    log.write_text("start array:q10p 2.5\nstart cell:q10p 1.0\nend cell:q10p 2.0\nend array:q10p 3.0\n")
    assert array_waits_for_cells(spans(log))
    # an array run that starts just before the bitcell run ends
    log.write_text("start cell:q10p 1.0\nstart array:q10p 1.99\nend cell:q10p 2.0\nend array:q10p 3.0\n")
    assert not array_waits_for_cells(spans(log))


@pytest.mark.parametrize("text, error", [("start cell:q10p 1.0\n", AssertionError),
                                         ("end cell:q10p 1.0\n", AssertionError),
                                         ("start cell:q10p\n", ValueError), ("", AssertionError)])
def test_an_unended_unstarted_garbled_or_empty_log_fails(tmp_path, text, error):
    log = tmp_path / "log"
    log.write_text(text)
    with pytest.raises(error):
        spans(log)


def test_array_waits_for_cells_under_make_j(tmp_path):
    runs = build_all(makefile(tmp_path), tmp_path)
    names = sorted(name for name, _, _ in runs)
    assert names == ["array:q10p", "array:q10p", "cell:q10p", "cell:q10p", "cell:sa_latch", "cell:sa_latch",
                     "decks:--kit", "decks:--kit"], names
    assert array_waits_for_cells(runs)


def test_planted_array_before_cells_overlaps(tmp_path):
    runs = build_all(makefile(tmp_path, "makefile_array_before_cells.patch"), tmp_path)
    assert not array_waits_for_cells(runs)


def signoff_flags(folder, tmp_path):
    log = tmp_path / "signoff.log"
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(log=log))
    fake.chmod(0o755)
    env = os.environ | {"PATH": f"{bin_folder}:{os.environ['PATH']}"}
    result = subprocess.run(["make", "-j4", "signoff-a", "signoff-b"], cwd=folder, capture_output=True,
                            text=True, env=env, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = log.read_text().splitlines()
    assert len(lines) == 2, lines
    return lines


def test_signoff_runs_without_the_callers_make_flags(tmp_path):
    assert signoff_flags(makefile(tmp_path), tmp_path) == ["MAKEFLAGS=", "MAKEFLAGS="]


def test_planted_signoff_with_flags_sees_the_job_slots(tmp_path):
    lines = signoff_flags(makefile(tmp_path, "makefile_signoff_with_flags.patch"), tmp_path)
    assert all("jobserver" in line for line in lines), lines
