from pathlib import Path

import pytest

from howl import pending
from howl.pending import PendingError

LIST = Path(__file__).parent.parent / "signoff" / "pending"
SURVIVORS = {"random_draw:q10p_sky130:MN2_l_double": 1224, "random_draw:q10p_sky130:MP3_l_double": 20261224}


def test_list_parses_and_names_each_survivor_with_its_seed():
    assert pending.survivors(pending.rows(LIST.read_text())) == SURVIVORS


def test_rows_keep_their_keys():
    found = pending.rows("# comment\n\nsa_sky130:spec  not built\nq10p_sky130:faults:pulldowns_halved  expected miss\n")
    assert [row.key for row in found] == ["sa_sky130:spec", "q10p_sky130:faults:pulldowns_halved"]
    assert found[1].reason == "expected miss"


@pytest.mark.parametrize("text, words", [
    ("random_draw:q10p_sky130:MN2_l_double\n", "has no reason"),
    ("q10p_sky130 no check here\n", "is not NAME:CHECK"),
    ("sa_sky130:spec  one\nsa_sky130:spec  two\n", "listed twice"),
])
def test_garbled_row_fails(text, words):
    with pytest.raises(PendingError, match=words):
        pending.rows(text)


@pytest.mark.parametrize("reason, words", [
    ("a draw found it, rows run rsnm", "names 0 draw seeds"),
    ("draw seed 12 or seed 13", "names 2 draw seeds"),
])
def test_survivor_without_one_seed_fails(reason, words):
    with pytest.raises(PendingError, match=words):
        pending.survivors(pending.rows(f"random_draw:q10p_sky130:MN2_l_double  {reason}\n"))


def test_survivor_must_name_its_fault():
    with pytest.raises(PendingError, match="names its fault"):
        pending.survivors(pending.rows("random_draw:q10p_sky130  draw seed 1\n"))
