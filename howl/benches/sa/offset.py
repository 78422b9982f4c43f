"""Input offset of the latch sense amplifier, searched from both previous decisions."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
import math
import os
import re
import statistics

from ...kits.kit import LibraryError, section_lines
from ...cells import sa
from ..runner import (BenchError, Condition, deck_runs, render as render_template, simulate, spiceinit,
                      split_by_condition, standalone)

FOLDER = Path(__file__).parent
FIGURES = {"offset": {"offset_mv": 1, "offset_cm_mv": 2, "hysteresis_mv": 2, "resolve_ns": 2}}

# TRIAL TIMING
RESET_NS = 1.0
EDGE_PS = 50
EVALUATE_NS = 3.0
STEP_PS = 20
LOAD_FF = 5
# The inputs' loads, from the extracted 16x16 array of each kit: BL and BLB of column 0 to ground
# (wiring and the other fifteen cells' junctions) and between the pair. On SG13G2 the pair runs side
# by side over the column, so 15.2 fF of BL0's 27.8 fF of wiring is to BLB0 (doc/array_sg13g2.md);
# SKY130's pair shares 1.8 fF, which the 24.3 fF to ground includes (doc/array_sky130.md).
BITLINES = {"sky130": {"inp": 24.3, "inn": 24.3, "pair": 0.0},
            "ihp-sg13g2": {"inp": 19.2, "inn": 13.6, "pair": 15.2}}
RELEASE_PS = 50  # the bitlines float from this long before the CLK edge

# SEARCH
COMMON_MODES = (0.0, 0.05)  # bitline precharge level and 50 mV above it (V)
RANGE_MV = 200.0
# A search ends within 400 mV / 2**8 = 1.56 mV, about 3% of the rows' 50 mV limit and a quarter of the
# 40-sample sigma at tt, which the rows' figures need; the hysteresis stays a flip point's difference.
FULL_STEPS = 8
SEEDED_STEPS = 2


def seeded_mv(full_steps=FULL_STEPS):
    """Half the high side's bracket, so that its search ends as narrow as the full one."""
    return RANGE_MV / 2 ** (full_steps - SEEDED_STEPS)


SEEDED_MV = seeded_mv()
RESOLVE_MV = 50.0
RESOLVED = 0.9  # part of VDD that the winning output must end above
RESOLVED_LOW = 0.1  # part of VDD that the other output must end below
FAILED = 1000.0  # printed for every figure of a common mode that could not be measured
NAMES = ("offset_cm_mv", "hysteresis_mv", "resolve_ns")  # printed once for each common mode
ROW = "offset_mv"  # printed once a run: the flip point of the larger magnitude

# MISMATCH
COEFFICIENT = "sw_mm_vth0_sky130_fd_pr__pfet_01v8"
COEFFICIENTS = {"p": COEFFICIENT, "n": "sw_mm_vth0_sky130_fd_pr__nfet_01v8"}
SG13G2_COEFFICIENTS = {"p": "sg13g2_lv_pmos_delvto_mm", "n": "sg13g2_lv_nmos_delvto_mm"}
MODELS_GLOBAL = "libs.tech/combined/continuous/models_global.spice"
FACTOR = 2.0  # a measured 3 sigma must be within this factor of the hand figure

TRIAL = re.compile(r"^offset trial (\w+) (\d+) vcm (\S+) previous ([01]) vdiff (\S+) decision ([01]) resolved ([01])\s*$")
TRIALS = re.compile(r"^offset trials(\w*) (\d+)\s*$")
UNRESOLVED = re.compile(r"^offset unresolved(\w*) vcm (\S+) previous ([01]) (\d+) of (\d+)\s*$")
SEARCHED = ("seed_low", "seed_high", "end_low", "end_high", "bisect")  # trial kinds that a side counts
NOTE = re.compile(r"^offset(\w*): (.*)$")


def bitlines(kit):
    if kit.name not in BITLINES:
        raise BenchError(f"no bitline load of the array is written for {kit.name}")
    return BITLINES[kit.name]


def context(common_modes=COMMON_MODES, full_steps=FULL_STEPS, kit_name="sky130"):
    seeded = seeded_mv(full_steps)
    edge_mid = RESET_NS + EDGE_PS / 2000
    release = RESET_NS - RELEASE_PS / 1000
    return {"t": {"reset_ns": f"{RESET_NS:g}", "edge_ps": f"{EDGE_PS:g}", "step_ps": f"{STEP_PS:g}",
                  "release_ps": f"{RELEASE_PS:g}", "release_ns": f"{release - 0.001:g}", "released_ns": f"{release:g}",
                  "stop_ns": f"{RESET_NS + EDGE_PS / 1000 + EVALUATE_NS:g}", "edge_mid_ns": f"{edge_mid:g}"},
            "load_ff": f"{LOAD_FF:g}", "bitline_p_ff": f"{BITLINES[kit_name]['inp']:g}",
            "bitline_n_ff": f"{BITLINES[kit_name]['inn']:g}", "pair_ff": f"{BITLINES[kit_name]['pair']:g}",
            "common_modes": [f"{vcm:g}" for vcm in common_modes],
            "range": f"{RANGE_MV / 1000:g}", "range_mv": f"{RANGE_MV:g}", "seeded": f"{seeded / 1000:g}", "bracket_mv": f"{2 * seeded:g}",
            "full_steps": full_steps, "seeded_steps": SEEDED_STEPS, "resolve": f"{RESOLVE_MV / 1000:g}",
            "resolve_mv": f"{RESOLVE_MV:g}", "resolved_high": f"{RESOLVED:g}", "resolved_low": f"{RESOLVED_LOW:g}", "failed": f"{FAILED:g}"}


def render(kit, vdd=None, preamble=(), conditions=(), common_modes=COMMON_MODES, full_steps=FULL_STEPS):
    """The offset deck. With no preamble it is the signoff deck, which signoff completes. full_steps
    sets the search's resolution, 400 mV / 2**full_steps."""
    vdd, planned = deck_runs(kit, vdd, conditions)
    bitlines(kit)
    return render_template(FOLDER, "offset", cell=sa.NAME, vdd=f"{vdd:g}", preamble=list(preamble), runs=planned,
                           **context(common_modes, full_steps, kit.name))


def budget(common_modes=COMMON_MODES, full_steps=FULL_STEPS):
    """Transients of one run when the high side's bracket holds its flip point."""
    return len(common_modes) * (2 + full_steps + 2 + SEEDED_STEPS + 2)


# FIGURES OF A RUN

@dataclass(frozen=True)
class Offset:
    vcm: float
    offset_mv: float
    hysteresis_mv: float
    resolve_ns: float

    @property
    def failed(self):
        return self.offset_mv == FAILED

    def flip(self):
        """The flip point of the larger magnitude, the low side's where the two are equal."""
        if self.failed:
            return FAILED
        low = self.offset_mv - self.hysteresis_mv / 2
        high = self.offset_mv + self.hysteresis_mv / 2
        return high if abs(high) > abs(low) else low


@dataclass
class Run:
    condition: Condition
    offsets: list  # one Offset for each common mode
    trials: int
    notes: list = field(default_factory=list)
    offset_mv: float = None  # the row's figure

    def larger(self):
        """The flip point of the larger magnitude over both sides and every common mode, the first
        where two are equal."""
        return max((each.flip() for each in self.offsets), key=abs)


def parse(output, conditions, common_modes=COMMON_MODES, tagged=True):
    """The figures of a run, one Run for each condition in the order run.

    A deck with conditions tags its echo lines with theirs, and a deck that signoff completes does
    not (tagged=False). A figure line that is missing, repeated or not a number, a trial line that does not read, a
    missing trial count, or a count of unresolved trials that is missing or disagrees with the trial lines raises
    BenchError. A side with unresolved trials adds a note that says how many.
    """
    counts = {name: len(common_modes) for name in NAMES} | {ROW: 1}
    printed = split_by_condition(output, counts, conditions)
    found = trials(output)
    totals, unresolved, notes = {}, {}, {}
    for line in output.splitlines():
        if line.startswith("offset trials"):
            match = TRIALS.match(line)
            if not match or match.group(1) in totals:
                raise BenchError(f"unreadable or repeated offset trial count: {line.strip()!r}")
            totals[match.group(1)] = int(match.group(2))
        elif line.startswith("offset unresolved"):
            match = UNRESOLVED.match(line)
            try:
                key = match and (match.group(1), float(match.group(2)), int(match.group(3)))
            except ValueError:
                key = None
            if not key or key in unresolved:
                raise BenchError(f"unreadable or repeated count of unresolved offset trials: {line.strip()!r}")
            unresolved[key] = (int(match.group(4)), int(match.group(5)))
            tag, vcm, previous = key
            if unresolved[key][0]:
                notes.setdefault(tag, []).append(
                    f"vcm {vcm:g} V, previous decision {previous}: {match.group(4)} of {match.group(5)} trials not "
                    f"resolved, each counted as decision {previous}")
        elif match := NOTE.match(line):
            notes.setdefault(match.group(1), []).append(match.group(2))
    runs = []
    for condition, figures in zip(conditions, printed):
        tag = condition.tag if tagged else ""
        if tag not in totals:
            raise BenchError(f"the offset run printed no trial count for {condition.vdd:g} V, {condition.temp:g} C")
        for vcm in common_modes:
            for previous in (0, 1):
                side = [trial for trial in found if trial[0] in [kind + tag for kind in SEARCHED]
                        and math.isclose(trial[2], vcm) and trial[3] == previous]
                counted = (sum(not trial[6] for trial in side), len(side))
                key = (tag, float(f"{vcm:g}"), previous)
                if unresolved.get(key) != counted:
                    shown = "no count of" if key not in unresolved else "{} of {}".format(*unresolved[key])
                    raise BenchError(f"the offset run printed {shown} unresolved trials at vcm {vcm:g} V from decision "
                                     f"{previous} for {condition.vdd:g} V, {condition.temp:g} C, and its trial lines "
                                     f"hold {counted[0]} of {counted[1]}")
        offsets = [Offset(vcm, *(figures[name][position] for name in NAMES))
                   for position, vcm in enumerate(common_modes)]
        result = Run(condition, offsets, totals[tag], notes.get(tag, []), figures[ROW][0])
        # The deck and this code may break a tie of equal magnitudes the other way, and the printed
        # figures carry six digits, so they are compared within 1 uV.
        candidates = [each.flip() for each in offsets] + [each.offset_mv + sign * each.hysteresis_mv / 2
                                                          for each in offsets for sign in (-1, 1)]
        if not (math.isclose(abs(result.offset_mv), abs(result.larger()), abs_tol=1e-3) and
                any(math.isclose(result.offset_mv, value, abs_tol=1e-3) for value in candidates)):
            raise BenchError(f"the run printed {ROW} = {result.offset_mv:g}, and the flip point of the larger "
                             f"magnitude of its common modes is {result.larger():g}")
        runs.append(result)
    return runs


def trials(output):
    """(kind, number, vcm, previous, vdiff in mV, decision, resolved) of every trial, in order. The decision is
    as the search counted it, so an unresolved trial carries its previous decision."""
    found = []
    for line in output.splitlines():
        if line.startswith("offset trial "):
            match = TRIAL.match(line)
            try:
                kind, number, vcm, previous, vdiff, decision, resolved = match.groups()
                trial = (kind, int(number), float(vcm), int(previous), float(vdiff) * 1000, int(decision), int(resolved))
            except (AttributeError, ValueError):
                raise BenchError(f"unreadable offset trial: {line.strip()!r}") from None
            if not trial[6] and trial[5] != trial[3]:
                raise BenchError(f"an unresolved offset trial is not counted as its previous decision: {line.strip()!r}")
            found.append(trial)
    return found


# STANDALONE RUNS

def netlist_file(folder, kit):
    path = Path(folder) / f"{sa.NAME}.spice"
    path.write_text(sa.netlist(kit))
    return path


def run(folder, kit, corner="tt", conditions=(Condition(1.8, 27),), netlist=None, common_modes=COMMON_MODES,
        full_steps=FULL_STEPS):
    """Offset figures at one corner without mismatch, for each condition in one ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or netlist_file(folder, kit)
    spiceinit(folder, kit)
    preamble = standalone(kit, corner, conditions[0].temp, netlist)
    path = folder / f"offset_{corner}.sp"
    path.write_text(render(kit, preamble=preamble, conditions=list(conditions), common_modes=common_modes,
                           full_steps=full_steps))
    return parse(simulate(path, folder), list(conditions), common_modes)


SG13G2_MODELS = "libs.tech/ngspice/models"


def mismatch_header(kit, corner, seed):
    """The model lines of one mismatch sample, as signoff writes them, and the seed. On SKY130 the
    corner's _mm section of the model library with its calls written out; on SG13G2 the corner
    libraries' _mismatch sections, whose agauss draws every device's shift at parse time."""
    if kit.name == "ihp-sg13g2":
        return sg13g2_mismatch_header(kit, corner, seed)
    if kit.name != "sky130":
        raise BenchError(f"mismatch samples are written for sky130 and ihp-sg13g2, not for {kit.name}")
    try:
        section = section_lines(kit.path(kit.model_lib), f"{corner}_mm")
    except LibraryError as error:
        raise BenchError(str(error)) from None
    lines = [line for line in section if line.startswith(".")]
    return lines + [f".option seed={seed}"]


def sg13g2_mismatch_header(kit, corner, seed):
    if corner not in kit.corners:
        raise BenchError(f"unknown corner '{corner}' for {kit.name}; known corners: {', '.join(kit.corners)}")
    folder = kit.path(SG13G2_MODELS)
    libraries = [("cornerMOSlv.lib", f"mos_{corner}_mismatch"), ("cornerMOShv.lib", f"mos_{corner}_mismatch"),
                 ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
                 ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", f"dio_{corner}")]
    lines = []
    for name, section in libraries:
        path = folder / name
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
        if not re.search(rf"(?im)^\.lib\s+{section}\s*$", text):
            raise BenchError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}", f".option seed={seed}"]


@dataclass(frozen=True)
class Spread:
    vdd: float
    vcm: float  # None for the row's figure, the flip point of the larger magnitude
    values: tuple  # offset of every sample (mV)

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def failed(self):
        return sum(value == FAILED for value in self.values)


def spreads(samples, common_modes=COMMON_MODES):
    """Spread of the offset by supply and common mode, from {(seed, vdd): Run}."""
    supplies = sorted({vdd for _, vdd in samples})
    found = []
    for vdd in supplies:
        runs = [result for (_, each), result in sorted(samples.items()) if each == vdd]
        if len(runs) < 2:
            raise BenchError(f"a spread needs 2 samples or more, and {vdd:g} V has {len(runs)}")
        for position, vcm in enumerate(common_modes):
            found.append(Spread(vdd, vcm, tuple(result.offsets[position].offset_mv for result in runs)))
        found.append(Spread(vdd, None, tuple(result.offset_mv for result in runs)))
    return found


def monte_carlo(folder, kit, samples, supplies, corner="tt", temp=27.0, netlist=None,
                common_modes=COMMON_MODES, jobs=None):
    """Offset of mismatch samples 1 to samples at each supply, one ngspice run for each.

    Every sample and supply is a run of its own, as under signoff, because the deck keeps one parse of
    the circuit and so one sample.
    Returns ({(seed, vdd): Run}, [Spread]).
    """
    if kit.name not in ("sky130", "ihp-sg13g2"):
        raise BenchError(f"mismatch samples are written for sky130 and ihp-sg13g2, not for {kit.name}")
    if samples < 2:
        raise BenchError(f"a Monte Carlo run needs 2 samples or more, not {samples}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist or netlist_file(folder, kit)).resolve()
    spiceinit(folder, kit)
    jobs = jobs or len(os.sched_getaffinity(0))

    def one(point):
        seed, vdd = point
        preamble = mismatch_header(kit, corner, seed) + [f".temp {temp:g}", f".param vdd={vdd:g}",
                                                               f".include {netlist}"]
        condition = Condition(vdd, temp)
        path = folder / f"offset_{corner}{condition.tag}_sample_{seed}.sp"
        path.write_text(render(kit, vdd=vdd, preamble=preamble, common_modes=common_modes))
        return parse(simulate(path, folder), [condition], common_modes, tagged=False)[0]

    points = [(seed, vdd) for vdd in supplies for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(points, pool.map(one, points)))
    return results, spreads(results, common_modes)


# HAND FIGURE

def pelgrom_coefficient(kit, path=None, kind="p"):
    """A_VT in mV um of the kit's core PMOS (kind "p", the input devices) or NMOS (kind "n"), read
    from the kit's mismatch parameters. SG13G2 gives the threshold shift's sigma as delvto_mm over
    the square root of W L in um2 (sg13g2_moslv_mod_mismatch.lib), which is A_VT."""
    if kit.name == "ihp-sg13g2":
        path = Path(path) if path else kit.path(SG13G2_MODELS) / "sg13g2_moslv_mismatch.lib"
        name = SG13G2_COEFFICIENTS[kind]
    elif kit.name == "sky130":
        path = Path(path) if path else kit.path(MODELS_GLOBAL)
        name = COEFFICIENTS[kind]
    else:
        raise BenchError(f"the hand figure reads the sky130 or ihp-sg13g2 mismatch parameters, not {kit.name}'s")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    found = re.findall(rf"(?m)^(?:\.param)?\+?\s*{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{path}: {name} is given {len(found)} times, not once")
    try:
        volts_um = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(volts_um) or volts_um <= 0:
        raise BenchError(f"{path}: {name} = {found[0]} is not a positive number")
    return volts_um * 1000


def pelgrom_3sigma(kit, sizes=None, path=None):
    """3 sigma of the input pair's threshold difference (mV), 3 sqrt(2) A_VT / sqrt(W L).

    W is the whole device, every finger. The other devices' mismatch is left out.
    """
    sizes = sizes or sa.load(kit)
    part = sizes["input"]
    width = part.fingers * part.size.w
    return 3 * math.sqrt(2) * pelgrom_coefficient(kit, path) / math.sqrt(width * part.size.l)


def against_hand(measured, hand, factor=FACTOR):
    """The measured 3 sigma over the hand figure. Raises BenchError when it is off by more than factor."""
    for name, value in (("measured 3 sigma", measured), ("hand figure", hand)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"the {name} must be a positive number, not {value!r}")
    ratio = measured / hand
    if not 1 / factor <= ratio <= factor:
        raise BenchError(f"the measured 3 sigma of {measured:.4g} mV is {ratio:.3g} times the Pelgrom hand figure "
                         f"of {hand:.4g} mV, outside a factor of {factor:g}")
    return ratio
