import pytest

from howl.benches.array import pattern
from howl.benches.runner import BenchError


def lines(values, order=None):
    """Read lines of the plan of a 16 x 16 array, with the given split for each (cycle, column)."""
    reads = [(index, cycle) for index, cycle in enumerate(pattern.plan(16, 16)) if cycle.kind == "read"]
    found = []
    for index, cycle in reads:
        for column in (0, 15):
            split = values.get((index, column), 300.0 if cycle.word[column] else -300.0)
            found.append(f"pattern read {index} row {cycle.row} column {column} expected {cycle.word[column]} "
                         f"split_mv {split}")
    return "\n".join(found if order is None else [found[position] for position in order]) + "\n"


def test_plan_writes_each_corner_both_ways():
    cycles = pattern.plan(16, 16)
    writes = [cycle for cycle in cycles if cycle.kind == "write"]
    assert [(cycle.row, cycle.word[0], cycle.word[15], cycle.word[7]) for cycle in writes] == \
        [(0, 1, 1, 0), (15, 1, 1, 0), (0, 0, 0, 1), (15, 0, 0, 1)]
    assert all(pattern.initial(16, 16, row, column) == 1 - writes[0].word[column] for row in (0, 15) for column in range(16))
    assert all(cycle.end - cycle.start == pattern.READ_NS for cycle in cycles if cycle.kind == "read")
    assert all(later.start > earlier.end for earlier, later in zip(cycles, cycles[1:]))


def test_clean_run_has_no_failed_bit():
    assert pattern.check(lines({}), 16, 16, 0) == []


def test_bit_read_wrong_fails():
    failed = pattern.check(lines({(2, 0): -120.0}), 16, 16, 1)
    assert [(read.cycle, read.column) for read in failed] == [(2, 0)]


def test_split_just_under_the_threshold_fails():
    assert len(pattern.check(lines({(6, 15): -49.0}), 16, 16)) == 1
    assert pattern.check(lines({(6, 15): -51.0}), 16, 16) == []


@pytest.mark.parametrize("order", [None, list(range(7, -1, -1))])
def test_unequal_failures_in_both_orders(order):
    failed = pattern.check(lines({(3, 15): 10.0, (7, 0): 200.0}, order), 16, 16, 2)
    assert [(read.cycle, read.column, read.split_mv) for read in failed] == [(3, 15, 10.0), (7, 0, 200.0)]


def test_missing_read_fails():
    with pytest.raises(BenchError):
        pattern.check("\n".join(lines({}).splitlines()[:-1]), 16, 16)


@pytest.mark.parametrize("bad", ["pattern read 2 row 0 column 0 expected 2 split_mv 300",
                                 "pattern read x row 0 column 0 expected 1 split_mv 300",
                                 "pattern read 2 row 0 column 0 expected 1 split_mv"])
def test_garbled_line_fails(bad):
    text = lines({}).splitlines()
    text[0] = bad
    with pytest.raises(BenchError):
        pattern.check("\n".join(text), 16, 16)


def test_printed_count_must_match_the_reads():
    with pytest.raises(BenchError):
        pattern.check(lines({(2, 0): -120.0}), 16, 16, 0)


def test_largest_time_steps_are_the_compared_ones():
    # the pattern deck's 50 ps was compared with 20 ps at the ten signoff points (doc/array_sky130.md);
    # the read bench, whose row is a time of 30 to 200 ps, keeps 10 ps
    import re
    from howl import kits
    from howl.benches import catalog
    from howl.benches.array import decks
    kit = kits.get("sky130")
    steps = {bench: re.findall(r"^tran \S+ \S+ 0 (\S+)p$", catalog.render(bench, kit), re.M) for bench in ("pattern", "read")}
    assert steps == {"pattern": ["50"], "read": ["10"]}
    assert decks.PATTERN_MAX_STEP_PS == 50
