"""CI time of the signoff configurations, read from what each signoff run leaves in build/signoff."""
import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Written by the Makefile's signoff target from bash's time keyword, which counts the run's children.
CPU_LINE = re.compile(r"^wall (\d+(?:\.\d+)?) s, user (\d+(?:\.\d+)?) s, sys (\d+(?:\.\d+)?) s$")


class ProfileError(RuntimeError):
    pass


@dataclass
class Runs:
    name: str
    seconds: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.seconds)


@dataclass
class Fault:
    name: str
    stages: dict  # patch, build and run seconds
    checks: list  # what the fault's own run simulated or checked
    items: list

    @property
    def total(self):
        return sum(self.stages.values())


@dataclass
class Config:
    name: str
    wall: float
    cpu: float
    checks: dict  # report seconds of each check
    benches: list
    faults: list


def ranked(entries, seconds=lambda entry: entry.total):
    """Slowest first, and by name where two take the same time."""
    return sorted(entries, key=lambda entry: (-seconds(entry), entry.name))


def _elapsed(command):
    """Seconds from a tool's command file, written as it starts, to its log's last write."""
    log = command.with_name(command.name[:-len(".cmd")])
    if not log.is_file():
        raise ProfileError(f"{command} has no log {log.name}, so the run's time is unknown")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise ProfileError(f"{log} was last written before its command file")
    return seconds


def _report(path):
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProfileError(f"{path}: no readable signoff report ({error})") from None
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(value, (int, float)):
            raise ProfileError(f"{path}: check {name} has no time")
        seconds[name] = float(value)
    return report, seconds


def cpu(path):
    """(wall, user + sys) seconds of one signoff run."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ProfileError(f"{path}: {error}") from None
    match = CPU_LINE.match(lines[-1]) if lines else None
    if not match:
        raise ProfileError(f"{path}: no time line of the form 'wall W s, user U s, sys S s'")
    wall, user, system = map(float, match.groups())
    return wall, user + system


def benches(spec):
    """Seconds of every run of each bench, one folder a run (spec/BENCH/POINT)."""
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = Runs(bench.name)
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            commands = sorted(point.glob("*.log.cmd"))
            if len(commands) != 1:
                raise ProfileError(f"{point}: {len(commands)} command files, expected one")
            runs.seconds.append(_elapsed(commands[0]))
        if not runs.seconds:
            raise ProfileError(f"{bench}: no run of this bench")
        found.append(runs)
    return found


def faults(folder):
    found = []
    for fault in sorted(path for path in folder.iterdir() if path.is_dir()):
        stages = {stage: _elapsed(fault / f"{stage}.log.cmd") for stage in ("patch", "build", "run")}
        report, checks = _report(fault / "run" / "report.json")
        items = [item.get("name") for check in report["checks"].values() for item in check.get("items", [])]
        found.append(Fault(fault.name, stages, sorted(checks), items))
    return found


def config(folder):
    """The profile of one configuration's last signoff run (build/signoff/NAME and NAME.cpu)."""
    folder = Path(folder)
    _, checks = _report(folder / "report.json")
    wall, used = cpu(folder.with_name(f"{folder.name}.cpu"))
    spec = folder / "spec"
    found = benches(spec) if "spec" in checks else []
    if "spec" in checks and not found:
        raise ProfileError(f"{folder}: the report has a spec check and {spec} holds no run")
    fault_folder = folder / "faults"
    return Config(folder.name, wall, used, checks, found, faults(fault_folder) if fault_folder.is_dir() else [])


# TABLES

def table(configs):
    lines = ["| configuration | CPU (s) | wall (s) | spec (s) | faults (s) | other checks (s) |", "|---|---|---|---|---|---|"]
    for each in ranked(configs, lambda each: each.cpu):
        other = sum(seconds for name, seconds in each.checks.items() if name not in ("spec", "faults"))
        lines.append(f"| {each.name} | {each.cpu:.0f} | {each.wall:.0f} | {each.checks.get('spec', 0):.0f} | "
                     f"{each.checks.get('faults', 0):.0f} | {other:.0f} |")
    lines += ["", "| configuration | bench | runs | run-seconds | slowest run (s) |", "|---|---|---|---|---|"]
    for each in configs:
        for runs in ranked(each.benches):
            lines.append(f"| {each.name} | {runs.name} | {len(runs.seconds)} | {runs.total:.0f} | {max(runs.seconds):.1f} |")
    lines += ["", "| configuration | fault | patch and build (s) | run (s) | checks run |", "|---|---|---|---|---|"]
    for each in configs:
        for fault in ranked(each.faults):
            lines.append(f"| {each.name} | {fault.name} | {fault.stages['patch'] + fault.stages['build']:.0f} | "
                         f"{fault.stages['run']:.0f} | {', '.join(fault.checks)} ({len(fault.items)} items) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howl.profile")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)
    try:
        configs = [config(folder) for folder in args.folders]
    except ProfileError as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    print(table(configs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
