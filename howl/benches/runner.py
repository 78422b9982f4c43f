from dataclasses import dataclass
from pathlib import Path
import math
import re
import subprocess

import jinja2

BENCHES = Path(__file__).parent
NGSPICE = "ngspice"
TIMEOUT = 600
LEVELS = ("0", "vdd")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    pass


class OutOfRange(BenchError):
    pass


@dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float

    @property
    def tag(self):
        return f"_{self.vdd:g}v_{self.temp:g}c".replace(".", "p").replace("-", "m")

    def run(self):
        """The template's view of a standalone run, which sets its own supply and temperature."""
        return {"tag": self.tag, "vdd": f"{self.vdd:g}", "temp": f"{self.temp:g}", "alter": True}


def check_range(kit, conditions):
    """Refuse a supply past the devices' rating and a temperature outside the range that HOWL accepts
    for the models. Returns a note for each condition outside the specification's range."""
    notes = []
    for condition in conditions:
        vdd, temp = condition.vdd, condition.temp
        if not vdd > 0:
            raise OutOfRange(f"a supply of {vdd:g} V is refused: it must be above 0 V")
        if not vdd <= kit.vdd_max:
            raise OutOfRange(f"a supply of {vdd:g} V is refused: the {kit.name} devices are rated to "
                             f"{kit.vdd_max:g} V")
        low, high = kit.temp_accepted
        if not low <= temp <= high:
            raise OutOfRange(f"a temperature of {temp:g} C is refused: HOWL runs the {kit.name} models from "
                             f"{low:g} to {high:g} C")
        if not kit.vdd_low <= vdd <= kit.vdd_high:
            notes.append(f"{vdd:g} V lies outside the specification's supply range of {kit.vdd_low:g} to "
                         f"{kit.vdd_high:g} V")
        low, high = kit.temp_spec
        if not low <= temp <= high:
            notes.append(f"{temp:g} C lies outside the specification's temperature range of {low:g} to {high:g} C")
    return list(dict.fromkeys(notes))


def signoff_run(vdd):
    """The template's view of a run whose supply and temperature signoff sets."""
    return {"tag": "", "vdd": f"{vdd:g}", "temp": None, "alter": False}


def deck_runs(kit, vdd=None, conditions=()):
    """The supply that a deck is drawn at and the template's runs: one for each condition of a
    standalone deck, or the one of a signoff deck."""
    if conditions:
        return conditions[0].vdd, [condition.run() for condition in conditions]
    vdd = vdd or kit.vdd_nominal
    return vdd, [signoff_run(vdd)]


# DECKS

def environment(folder):
    """Templates of one block, with the shared macros beside them."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader([folder, BENCHES]), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(folder, bench, **context):
    return environment(folder).get_template(f"{bench}.sp.j2").render(**context)


def standalone(kit, corner, temp, netlist=None):
    """Preamble lines that load the kit's models at one corner and the cell netlist."""
    if corner not in kit.corners:
        raise BenchError(f"unknown corner '{corner}' for {kit.name}; known corners: {', '.join(kit.corners)}")
    lines = [kit.models(corner), f".temp {temp:g}", ".options seed=1"]
    if netlist:
        lines.insert(1, f".include {Path(netlist).resolve()}")
    return lines


def logical(lines):
    """Join SPICE continuation lines and drop comments and blank lines."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BenchError(f"continuation line with nothing to continue: {line!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


# RUNS

def spiceinit(folder, kit):
    """The kit's start-up script as .spiceinit in the run folder, where ngspice reads it. SKY130's sets
    the simulator mode that its models are written for (ngbehavior=hsa), and SG13G2's loads its OSDI
    models."""
    text = kit.spiceinit()
    if text:
        (Path(folder) / ".spiceinit").write_text(text)


def simulate(path, folder):
    path, folder = Path(path), Path(folder)
    log = folder / f"{path.stem}.log"
    try:
        result = subprocess.run([NGSPICE, "-b", str(path.resolve())], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found ({NGSPICE})") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path.name}: ngspice ran past {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors or output.splitlines()[-10:])
        raise BenchError(f"{path.name}: ngspice exited with {result.returncode} (log {log})\n{tail}")
    return output


def sweep(corners, conditions, one):
    """Figures by (corner, supply, temperature), from one(corner), which gives the figures of each
    condition in turn."""
    results = {}
    for corner in corners:
        for condition, values in zip(conditions, one(corner)):
            results[corner, condition.vdd, condition.temp] = values
    return results


# FIGURES

def number(text, what):
    """A finite number from a log or a table: float() takes nan and inf, which would pass any limit
    check, so those are refused as well as text that is no number."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def parse(text, expected):
    """Figures in ngspice output, each a list in the order printed."""
    figures = {name: [] for name in expected}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in figures:
            continue
        name, value = match.groups()
        figures[name].append(number(value, f"figure {name} in {line.strip()!r}"))
    for name, count in expected.items():
        if len(figures[name]) != count:
            raise BenchError(f"figure {name} printed {len(figures[name])} times, expected {count}")
    return figures


def split_by_condition(output, counts, conditions):
    """The figures that a standalone run printed, one dictionary for each condition in turn."""
    printed = parse(output, {name: count * len(conditions) for name, count in counts.items()})
    return [{name: values[index * counts[name]:(index + 1) * counts[name]] for name, values in printed.items()}
            for index in range(len(conditions))]


def worst(figures, name):
    return max(figures[name])
