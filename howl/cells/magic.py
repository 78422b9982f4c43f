"""Magic in batch: draw a Layout, write .mag and GDS, run DRC and extraction."""
import os
import re
import shutil
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


def run(kit, script, folder, name):
    if not shutil.which("magic"):
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script + "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path(kit.magic_rc)), tcl.name],
                            cwd=folder, capture_output=True, text=True, timeout=600,
                            env=os.environ | {"PDK_ROOT": str(kit.root.parent)})
    (folder / f"{name}.magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {tcl}")
    return result.stdout


def write(layout, kit, folder, drc=True):
    """Draw the layout, save .mag and .gds in folder, and return the DRC findings as {rule: count}."""
    # erase clears paint but keeps instances, so an old view is removed first
    (Path(folder) / f"{layout.name}.mag").unlink(missing_ok=True)
    script = layout.tcl() + f"save {layout.name}\ngds write {layout.name}.gds\n"
    if drc:
        script += ("select top cell\ndrc style drc(full)\ndrc check\ndrc catchup\n"
                   "puts \"DRC_TOTAL [drc list count total]\"\n"
                   "foreach {why boxes} [drc listall why] { puts \"DRC_RULE [llength $boxes] $why\"\n"
                   "  foreach b [lrange $boxes 0 2] { puts \"DRC_AT $b\" } }\n")
    output = run(kit, script, folder, layout.name)
    if not drc:
        return {}
    total = re.search(r"^DRC_TOTAL (\d+)", output, re.M)
    if not total:
        raise MagicError("magic printed no DRC count")
    return {why: int(count) for count, why in re.findall(r"^DRC_RULE (\d+) (.*)$", output, re.M)}


def row(kit, folder, name, placements):
    """A cell of instances side by side, (cell, x in um) each, saved as .mag and GDS beside them."""
    # erase clears paint but keeps instances, so an old row is removed first
    (Path(folder) / f"{name}.mag").unlink(missing_ok=True)
    lines = [f"load {name} -silent", "snap internal"]
    for cell, x in placements:
        lines += [f"box {x:.3f}um 0um {x + 0.01:.3f}um 0.01um", f"getcell {cell}"]
    lines += [f"save {name}", f"gds write {name}.gds"]
    run(kit, "\n".join(lines) + "\n", folder, name)
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise MagicError(f"magic wrote no {path}")
    return path
