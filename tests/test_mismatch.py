# ----------------------------------------------------------------------
# test_mismatch.py   Fixed-seed mismatch on cell copies
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz import mismatch

NETLIST = """* two cells
.subckt pair a b g vdd vss
NM1 a g vss vss nmos_slvt nfin=16
NM2 b g vss vss nmos_slvt nfin=4 m=4
R1 vdd a 1k
.ends pair
.subckt load x vdd
NM1 x x vdd vdd pmos_lvt
+ nfin=2
.ends load
"""


def draws_of(copies, seed=3):
    return mismatch.mismatched(NETLIST, copies, seed)


def test_copy_renamed_and_every_transistor_drawn():
    text, draws = draws_of({"pair_a": "pair"})
    assert ".subckt pair_a a b g vdd vss" in text
    assert ".ends pair_a" in text
    assert ".subckt pair a b g vdd vss" in text
    assert [draw.device for draw in draws] == ["NM1", "NM2"]
    assert [draw.fins for draw in draws] == [16, 16]
    assert text.count("delvtrand=") == 2


def test_continuation_lines_are_joined():
    text, draws = draws_of({"load_a": "load"})
    assert draws[0].fins == 2
    assert "nfin=2 delvtrand=" in text


def test_draws_depend_on_seed_and_copy_only():
    _, first = draws_of({"pair_a": "pair"})
    _, again = draws_of({"pair_b": "pair", "pair_a": "pair"})
    _, other = draws_of({"pair_a": "pair"}, seed=4)
    assert [draw.delvt for draw in first] == [draw.delvt for draw in again if draw.copy == "pair_a"]
    assert [draw.delvt for draw in first] != [draw.delvt for draw in other]


def test_sigma_scales_with_fins():
    text = ".subckt one d g s\nNM1 d g s s nmos_slvt nfin=4\n.ends one\n"
    copies = {f"one_{index}": "one" for index in range(4000)}
    _, draws = mismatch.mismatched(text, copies, 1)
    sigma = np.std([draw.delvt for draw in draws])
    assert sigma == pytest.approx(0.030 / 2, rel=0.05)


@pytest.mark.parametrize("copies, text", [
    ({"pair_a": "nosuch"}, NETLIST),
    ({"pair": "pair"}, NETLIST),
    ({"one_a": "one"}, ".subckt one a b\nR1 a b 1k\n.ends one\n"),
    ({"one_a": "one"}, ".subckt one a b\nNM1 a b 0 0 nmos_lvt nfin=1 delvtrand=0.01\n.ends one\n"),
    ({"one_a": "one"}, ".subckt one a b\nNM1 a b 0 0 nmos_lvt\n.ends one\n"),
    ({"one_a": "one"}, ".subckt one a b\nNM1 a b 0 0 nmos_lvt nfin=1\n"),
    ({"one_a": "one"}, ".subckt one a b\nNM1 a b 0 0 nmos_lvt nfin=1\nX1 a b inner\n.ends one\n"),
])
def test_bad_requests_fail(copies, text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(text, copies, 1)


def test_plain_copies_keep_body_and_ports():
    text = mismatch.copied(NETLIST, {"pair_a": "pair", "load_a": "load"})
    cells = mismatch.subcircuits(text)
    assert cells["pair_a"][0] == ".subckt pair_a a b g vdd vss"
    assert cells["pair_a"][1:-1] == cells["pair"][1:-1]
    assert cells["pair_a"][-1] == ".ends pair_a"
    assert cells["load_a"][1:-1] == ["NM1 x x vdd vdd pmos_lvt nfin=2"]
    assert cells["pair"] == mismatch.subcircuits(NETLIST)["pair"]
    assert "delvtrand" not in text


@pytest.mark.parametrize("copies, message", [
    ({"pair_a": "nosuch"}, "no subcircuit nosuch"),
    ({"load": "pair"}, "would replace a subcircuit of that name"),
])
def test_bad_plain_copies_fail(copies, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.copied(NETLIST, copies)
