# ----------------------------------------------------------------------
# test_select.py   Select bench slots and its planted fault
# ----------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "select.sp"
PATCH = ROOT / "tests" / "faults" / "select_swap.patch"

PHASES = {"ck0": ("d_even", "d_odd"), "ck180": ("d_odd", "d_even")}


def slot_values(text):
    values = {}
    for number, value in re.findall(r"^\.param v(\d+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[int(number)] = {"{strong}": 1, "{-strong}": -1, "0": 0}[value]
    assert sorted(values) == list(range(len(values)))
    return [values[number] for number in sorted(values)]


def checks(text):
    control = text[text.index(".control"):]
    blocks = re.split(r"^\* check \d+:", control, flags=re.MULTILINE)[1:]
    found = []
    for block in blocks:
        clock, rise = re.search(r"when v\((ck0|ck180)\)=\$&vmid rise=(\d+)", block).groups()
        select = re.search(r"meas tran sel find v\((\w+)\)", block).group(1)
        decision = re.search(r"meas tran q find v\((\w+)\)", block).group(1)
        expected = int(re.search(r"if got <> (\d)", block).group(1))
        found.append((clock, int(rise), select, decision, expected))
    return found


def slot_of(clock, rise):
    # ck0 samples the even slots from slot 0, ck180 the odd ones from slot 1
    return 2*(rise - 1) if clock == "ck0" else 2*rise - 1


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def test_four_checks_cover_both_phases_and_both_selects():
    found = checks(DECK.read_text())
    assert len(found) == 4
    assert {(clock, expected) for clock, _, _, _, expected in found} == {
        ("ck0", 0), ("ck0", 1), ("ck180", 0), ("ck180", 1)}


def test_each_check_reads_a_zero_slot_after_a_strong_select():
    text = DECK.read_text()
    values = slot_values(text)
    for clock, rise, select, decision, expected in checks(text):
        slot = slot_of(clock, rise)
        assert (decision, select) == PHASES[clock]
        assert values[slot] == 0
        # a one on the other phase picks the up slicer (+20 codes), so 0 mV reads 0
        assert values[slot - 1] == (-1 if expected else 1)
        # the phase's own previous decision is the other value
        assert values[slot - 2] == (-1 if expected == 1 else 1)
        assert slot + 1 < len(values)


def test_zero_slots_are_only_the_checked_ones():
    text = DECK.read_text()
    values = slot_values(text)
    checked = {slot_of(clock, rise) for clock, rise, *_ in checks(text)}
    assert {slot for slot, value in enumerate(values) if value == 0} == checked


def test_slicer_codes_are_plus_and_minus_twenty():
    text = DECK.read_text()
    assert re.search(r"^\.param up_code\s*=\s*20$", text, re.MULTILINE)
    assert re.search(r"^\.param lo_code\s*=\s*-20$", text, re.MULTILINE)


def saved_vectors(text):
    lines = re.findall(r"^\.save (.+)$", text, re.MULTILINE)
    assert len(lines) == 1
    return set(lines[0].split())


def test_every_read_net_is_saved():
    text = DECK.read_text()
    control = text[text.index(".control"):]
    read = set(re.findall(r"v\(\w+\)", control))
    assert read == saved_vectors(text)
    assert {"v(ck0)", "v(ck180)", "v(d_even)", "v(d_evenb)", "v(d_odd)", "v(d_oddb)", "v(vdd)"} <= read


def test_saved_vectors_missing_net():
    with pytest.raises(AssertionError):
        saved_vectors("* no save\n.control\n.endc\n")


def test_largest_step():
    tran = re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", DECK.read_text(), re.MULTILINE)
    assert tran == [("1p", "2.55n", "0", "2p")]


# ----------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------
def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_patch_swaps_one_select_pair_only():
    lines = PATCH.read_text().splitlines()
    assert [line for line in lines if line.startswith("+++ ")] == ["+++ b/spice/dfe.spice"]
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 1
    # the changed line is a SPICE continuation, so it starts with its own +
    old, new = removed[0].split()[1:], added[0].split()[1:]
    assert old[:2] == new[1::-1] and old[2:] == new[2:]
    assert old[1] == old[0] + "b"


@pytest.mark.skipif(shutil.which("git") is None, reason="git is not installed")
def test_patch_applies_to_the_tree():
    result = subprocess.run(["git", "apply", "--check", str(PATCH)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
