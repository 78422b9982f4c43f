"""Write and read back of the corner words of an array, and the check of what was read.

Rows 0 and rows - 1 are written with a word whose two corner bits (columns 0 and cols - 1) are 1 and
whose other bits are 0, read back, written with the inverse word and read back again. Before the
first write every cell holds the opposite of that first word, so each corner cell is written both
ways, and the cells between the corners of its column hold 0 throughout.
"""
from dataclasses import dataclass
import re

from ..runner import BenchError

PRECHARGE_NS = 1.0
WRITE_NS = 10.0
READ_NS = 2.0  # the read window, no longer than the read_split limit
GAP_NS = 0.2  # between the precharge release and the WL edge, and after WL returns
EDGE_PS = 50
SPLIT_MV = 50  # a read closer than this to no split counts as failed


@dataclass(frozen=True)
class Cycle:
    kind: str  # write or read
    row: int
    word: tuple  # the bits written, or expected, column by column
    start: float  # ns, WL edge
    end: float  # ns, WL back


def word(cols, corners):
    return tuple(corners if column in (0, cols - 1) else 1 - corners for column in range(cols))


def plan(rows, cols, precharge_ns=PRECHARGE_NS, hold_ns=0.0):
    """The cycles in order, with their WL times; the first precharge starts at hold_ns."""
    steps = []
    for corners in (1, 0):
        for row in (0, rows - 1):
            steps.append(("write", row, word(cols, corners)))
        for row in (0, rows - 1):
            steps.append(("read", row, word(cols, corners)))
    cycles, time = [], hold_ns
    for kind, row, bits in steps:
        start = time + precharge_ns + GAP_NS
        end = start + (WRITE_NS if kind == "write" else READ_NS)
        cycles.append(Cycle(kind, row, bits, round(start, 6), round(end, 6)))
        time = end + GAP_NS
    return cycles


def initial(rows, cols, row, column):
    """The value a cell holds before the first write: the opposite of the first word in the corner
    rows, and 0 between the corners of a column."""
    if row in (0, rows - 1):
        return 1 - word(cols, 1)[column]
    return 0


# CHECK

READ = re.compile(r"^pattern read (\d+) row (\d+) column (\d+) expected ([01]) split_mv ([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$")


@dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    column: int
    expected: int
    split_mv: float

    @property
    def failed(self):
        """A bit is read by the sign of BL minus BLB, and a split under SPLIT_MV is no reading."""
        signed = self.split_mv if self.expected else -self.split_mv
        return signed < SPLIT_MV


def reads(output):
    found = []
    for line in output.splitlines():
        if not line.startswith("pattern read"):
            continue
        match = READ.match(line)
        if not match:
            raise BenchError(f"garbled pattern read line: {line.strip()!r}")
        cycle, row, column, expected, split = match.groups()
        found.append(Read(int(cycle), int(row), int(column), int(expected), float(split)))
    return found


def check(output, rows, cols, printed=None):
    """The failed corner bits of a run, from its read lines; every read of the plan must be there."""
    found = reads(output)
    wanted = {(index, cycle.row, column) for index, cycle in enumerate(plan(rows, cols)) if cycle.kind == "read"
              for column in (0, cols - 1)}
    seen = {(read.cycle, read.row, read.column) for read in found}
    if seen != wanted or len(found) != len(wanted):
        raise BenchError(f"pattern: reads {sorted(seen)} in the log, expected {sorted(wanted)}")
    failed = sorted((read for read in found if read.failed), key=lambda read: (read.cycle, read.column))
    if printed is not None and printed != len(failed):
        raise BenchError(f"pattern: the deck printed {printed} failed bits, its reads give {len(failed)}")
    return failed
