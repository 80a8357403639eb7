# ----------------------------------------------------------------------
# test_dac_trips.py   Trip searches of the model stage's DAC deck
# ----------------------------------------------------------------------

import importlib.util
import pathlib
import shutil
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac_trips  # noqa: E402

PLAN = {"data": (16, 63, -63, -16), "err": (64, 127, -127, -64)}
VDD  = 0.7

# Ideal comparators whose trip is an offset plus the code times a step,
# so every trip the search prints has a known answer.
OFFSET = {"thr": 1.0e-3, "err": -2.0e-3, "even_up": 1.5e-3, "even_lo": -0.8e-3, "odd_up": 0.4e-3,
          "odd_lo": -1.9e-3}
STEP   = {"thr": 2.2e-3, "err": 2.4e-3, "even_up": 2.1e-3, "even_lo": 2.2e-3, "odd_up": 2.05e-3,
          "odd_lo": 2.15e-3}

# The five slicers behind the CTLE, keyed by their own names
FIVE = {name: dac_trips.Slicer(name, 7 if name == "err" else 6)
        for name in ("even_up", "even_lo", "odd_up", "odd_lo", "err")}


def comparator(name, bits, bend=0.0):
    """bend adds volts a code beyond magnitude 64, as a DAC whose step grows there."""
    magnitude = " + ".join(f"(v({name}_m{k}) > {VDD / 2})*{2 ** k}" for k in range(bits))
    return "\n".join([
        f"v{name}_p {name}_p vcm dc 0",
        f"v{name}_n vcm {name}_n dc 0",
        f"v{name}_s {name}_s 0 dc 0",
        *[f"v{name}_m{k} {name}_m{k} 0 dc 0" for k in range(bits)],
        f"b{name}_code {name}_code 0 v = (v({name}_s) > {VDD / 2} ? -1 : 1)*({magnitude})",
        f"b{name}_q {name}_q 0 v = (v({name}_p) - v({name}_n) > {OFFSET[name]} + v({name}_code)*{STEP[name]} "
        f"+ {bend}*(v({name}_code) > 64 ? v({name}_code) - 64 : (v({name}_code) < -64 ? v({name}_code) + 64 : 0))) "
        f"? {VDD} : 0",
        f"r{name}_q {name}_q 0 1meg",
    ])


def comparators(slicers=None, bend=0.0):
    """The circuit: thr and err by default, else one comparator a slicer; only err bends."""
    if slicers is None:
        return [comparator("thr", 6), comparator("err", 7, bend)]
    return [comparator(slicer.name, slicer.bits, bend if slicer.name == "err" else 0.0)
            for slicer in slicers.values()]


def ideal_deck(plan, bend=0.0, positions=None, resolution=dac_trips.RESOLUTION, slicers=None, held=None):
    return "\n".join(["dac trips test", "vcm vcm 0 0.45", "rcm vcm 0 1k", *comparators(slicers, bend),
                      ".control", *dac_trips.control(VDD, plan, positions, resolution=resolution, slicers=slicers,
                                                     held=held),
                      ".endc", ".end", ""])


def ngspice(folder, deck):
    (folder / "trips.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "trips.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


@pytest.fixture
def ngspice_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(plan, bend=0.0, positions=None, resolution=dac_trips.RESOLUTION, slicers=None, held=None):
        return ngspice(tmp_path, ideal_deck(plan, bend, positions, resolution, slicers, held))
    return run


def test_search_finds_known_trips(ngspice_log):
    log = ngspice_log(PLAN)
    trips = dac_trips.results(log, PLAN)
    for kind, name in (("data", "thr"), ("err", "err")):
        for code in PLAN[kind]:
            expected = OFFSET[name] + code * STEP[name]
            assert trips[kind, code] == pytest.approx(expected, abs=dac_trips.RESOLUTION)


def test_search_order_does_not_matter(ngspice_log):
    plan = {"data": (-16, -63, 63, 16), "err": (-127, 64)}
    trips = dac_trips.results(ngspice_log(plan), plan)
    assert trips["data", 16] == pytest.approx(OFFSET["thr"] + 16 * STEP["thr"], abs=dac_trips.RESOLUTION)
    assert trips["err", -127] == pytest.approx(OFFSET["err"] - 127 * STEP["err"], abs=dac_trips.RESOLUTION)


def test_search_follows_a_step_that_grows(ngspice_log):
    # 2.4 mV a code below 64 and 4.4 above, as the error DAC beyond its linear range
    plan = {"data": (16,), "err": (64, 127, -127, -64)}
    trips = dac_trips.results(ngspice_log(plan, bend=2.0e-3), plan)
    assert trips["err", 127] == pytest.approx(OFFSET["err"] + 127 * STEP["err"] + 63 * 2.0e-3,
                                              abs=dac_trips.RESOLUTION)
    assert trips["err", -127] == pytest.approx(OFFSET["err"] - 127 * STEP["err"] - 63 * 2.0e-3,
                                               abs=dac_trips.RESOLUTION)


def test_search_from_code_zero_mirrors_about_its_trip(ngspice_log):
    plan = {"data": (0, -16, -63, 63, 16), "err": (0, 64, 127, -127, -64)}
    log = ngspice_log(plan)
    trips = dac_trips.results(log, plan)
    for kind, name in (("data", "thr"), ("err", "err")):
        for code in plan[kind]:
            assert trips[kind, code] == pytest.approx(OFFSET[name] + code * STEP[name], abs=dac_trips.RESOLUTION)
    assert "let v_thr = 2*t_thr_0 -t_thr_m63" in ideal_deck(plan)


def bent_positions(codes, bend):
    """Codes placed as the bent comparator trips, in steps of the error slicer."""
    def place(code):
        beyond = max(abs(code) - 64, 0) * (1 if code > 0 else -1)
        return code + beyond * bend / STEP["err"]
    return {code: place(code) for code in codes}


def test_positions_follow_a_step_that_grows(ngspice_log):
    plan = {"data": (0, 16), "err": (0, -32, -127, 127, 100, 32)}
    positions = {"data": {0: 0, 16: 16}, "err": bent_positions(plan["err"], 2.0e-3)}
    log = ngspice_log(plan, bend=2.0e-3, positions=positions)
    trips = dac_trips.results(log, plan)
    for code in plan["err"]:
        beyond = max(abs(code) - 64, 0) * (1 if code > 0 else -1)
        assert trips["err", code] == pytest.approx(OFFSET["err"] + code * STEP["err"] + beyond * 2.0e-3,
                                                   abs=dac_trips.RESOLUTION)
    gap = positions["err"][100] - positions["err"][127]
    assert gap == pytest.approx(-27 - 27 * 2.0e-3 / STEP["err"])
    assert f"let v_err = trip_err + {gap:.9g}*est_err" in ideal_deck(plan, 2.0e-3, positions)


@pytest.mark.parametrize("positions, message", [
    ({"data": {16: 16}}, "data and err"),
    ({"data": {16: 16}, "err": {}}, "no position for code 64"),
    ({"data": {16: 16}, "err": {64: float("nan")}}, "finite"),
    ({"data": {16: 16}, "err": {64: "64"}}, "finite"),
    ({"data": {16: 16, 17: 16}, "err": {64: 64}}, "share a position"),
])
def test_positions_are_checked(positions, message):
    plan = {"data": (16, 17) if 17 in positions["data"] else (16,), "err": (64,)}
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.control(VDD, plan, positions)


def test_a_coarser_resolution_ends_sooner(ngspice_log):
    plan = {"data": (0, 16, 63), "err": (0, -64)}
    fine, coarse = ngspice_log(plan), ngspice_log(plan, resolution=2 * dac_trips.RESOLUTION)
    for log, resolution in ((fine, dac_trips.RESOLUTION), (coarse, 2 * dac_trips.RESOLUTION)):
        trips = dac_trips.results(log, plan)
        assert trips["data", 63] == pytest.approx(OFFSET["thr"] + 63 * STEP["thr"], abs=resolution / 2)
        assert trips["err", -64] == pytest.approx(OFFSET["err"] - 64 * STEP["err"], abs=resolution / 2)
    cycles = [int(float(printed_value(log, "cycles"))) for log in (fine, coarse)]
    assert cycles[1] < cycles[0]


def printed_value(log, name):
    return next(line.split("=")[1] for line in log.splitlines() if line.startswith(f"{name} ="))


def test_the_time_step_reaches_the_transient():
    lines = dac_trips.control(VDD, {"data": (16,), "err": (64,)}, time_step=1.5e-12)
    assert "tran 1.500e-12" in "\n".join(lines)
    assert f"tran {dac_trips.TIME_STEP:.3e}" in "\n".join(dac_trips.control(VDD, {"data": (16,), "err": (64,)}))


def test_circuit_places_other_cells():
    text = dac_trips.circuit({"slicer": "seed_slicer", "err_slicer": "seed_err_slicer", "rx_bias": "seed_bias"})
    lines = text.splitlines()
    assert "xbias iref vbn_ctle vbn_dac vcm vdd vss seed_bias" in lines
    assert any(line.startswith("xthr ") and line.endswith(" seed_slicer") for line in lines)
    assert any(line.startswith("xerr ") and line.endswith(" seed_err_slicer") for line in lines)
    assert not any(line.split()[-1:] in (["slicer"], ["err_slicer"], ["rx_bias"]) for line in lines)
    deck = dac_trips.deck("t", VDD, SMALL, ("header.spice", "seed.spice"), {"slicer": "seed_slicer"})
    assert ".include seed.spice" in deck and f".include {dac_trips.CIRCUIT}" not in deck
    assert f".include {dac_trips.CIRCUIT}" in dac_trips.deck("t", VDD, SMALL)


def test_circuit_refuses_a_cell_it_does_not_place():
    with pytest.raises(dac_trips.TripError, match="places no strongarm"):
        dac_trips.circuit({"strongarm": "seed_strongarm"})


def test_search_beyond_its_range_fails(ngspice_log):
    plan = {"data": (16,), "err": (64, 127)}
    with pytest.raises(dac_trips.TripError, match="beyond the search range"):
        dac_trips.results(ngspice_log(plan, bend=6.0e-3), plan)


def test_code_lines_set_sign_and_magnitude():
    lines = dac_trips.code_lines(dac_trips.SLICERS["data"], -37, VDD)
    values = {line.split()[1]: float(line.split()[-1]) for line in lines}
    assert values == {"vthr_s": VDD, "vthr_m5": VDD, "vthr_m4": 0, "vthr_m3": 0, "vthr_m2": VDD, "vthr_m1": 0,
                      "vthr_m0": VDD}


LOG = """trip_thr_16 = 35.4
trip_err_64 = 135.3
trip_thr_m16 = -35.3
trip_err_m64 = -135.6
state_thr = 0
state_err = 0
"""
SMALL = {"data": (16, -16), "err": (64, -64)}


def test_results_read_both_signs():
    trips = dac_trips.results(LOG, SMALL)
    assert trips == {("data", 16): pytest.approx(35.4e-3), ("err", 64): pytest.approx(135.3e-3),
                     ("data", -16): pytest.approx(-35.3e-3), ("err", -64): pytest.approx(-135.6e-3)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("trip_thr_m16 = -35.3\n", ""), "no trip at code -16"),
    (LOG.replace("state_err = 0", "state_err = 4").replace("trip_err_m64 = -135.6\n", ""), "beyond the search"),
    (LOG + "trip_thr_16 = 35.5\n", "printed twice"),
    (LOG.replace("-35.3", "-35.3mV"), "garbled"),
    (LOG.replace("-35.3", "nan?"), "garbled"),
    (LOG + "trip_thr_32 = 70.0\n", "not planned"),
    ("", "no trip at code 16"),
])
def test_results_refuse_missing_or_garbled_lines(log, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.results(log, SMALL)


@pytest.mark.parametrize("plan, message", [
    ({"data": (16,)}, "data and err"),
    ({"data": (), "err": (64,)}, "no code"),
    ({"data": (16, 16), "err": (64,)}, "repeat"),
    ({"data": (64,), "err": (64,)}, "from 0 to 63"),
    ({"data": (-64,), "err": (64,)}, "from 0 to 63"),
    ({"data": (16,), "err": (128,)}, "from 0 to 127"),
    ({"data": (0, 0), "err": (64,)}, "repeat"),
    ({"data": (16.0,), "err": (64,)}, "not a whole code"),
])
def test_plans_are_checked(plan, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.check_plan(plan)


# ----------------------------------------------------------------------
# Five slicers behind the CTLE
# ----------------------------------------------------------------------

def known(name, code, bend=0.0):
    """The ideal comparator's trip; bend applies to err only, as in comparators()."""
    beyond = max(abs(code) - 64, 0) * (1 if code > 0 else -1)
    return OFFSET[name] + code * STEP[name] + (bend * beyond if name == "err" else 0.0)


FIVE_PLANS = [
    # data slicers mirrored in pairs, err held at code 0
    {"even_up": (16,), "even_lo": (-16,), "odd_up": (63,), "odd_lo": (-63,), "err": (0,)},
    # data slicers held at code 0, err searched
    {"even_up": (0,), "even_lo": (0,), "odd_up": (0,), "odd_lo": (0,), "err": (64, 127, -127, -64)},
    # code 0 amid other codes, and lists of unequal length
    {"even_up": (0, 16, -16), "even_lo": (-63, 0), "odd_up": (63, -63), "odd_lo": (5,), "err": (0, -64, 64)},
]


@pytest.mark.parametrize("plan", FIVE_PLANS)
def test_five_slicers_find_known_trips(ngspice_log, plan):
    trips = dac_trips.results(ngspice_log(plan, slicers=FIVE), plan, FIVE)
    assert set(trips) == {(name, code) for name, codes in plan.items() for code in codes}
    for (name, code), value in trips.items():
        assert value == pytest.approx(known(name, code), abs=dac_trips.RESOLUTION)


def test_deck_takes_another_circuit_and_its_slicers(tmp_path):
    circuit = tmp_path / "other.spice"
    lines = dac_trips.deck("t", VDD, FIVE_PLANS[0], slicers=FIVE, circuit_file=circuit).splitlines()
    assert f".include {circuit}" in lines
    assert f".include {dac_trips.CIRCUIT}" not in lines
    assert "save time vcm even_up_q even_lo_q odd_up_q odd_lo_q err_q" in lines
    assert {"alter vodd_lo_s dc = 0.7", "alter vodd_lo_m5 dc = 0.7", "alter verr_m6 dc = 0"} <= set(lines)
    assert not any("thr" in line for line in lines)


LOG5 = """trip_even_up_16 = 35.4
trip_even_lo_m16 = -35.3
trip_odd_up_63 = 131.0
trip_odd_lo_m63 = -132.5
trip_err_0 = 0.6
state_even_up = 0
state_even_lo = 0
state_odd_up = 0
state_odd_lo = 0
state_err = 0
"""


def test_results_read_names_with_underscores():
    trips = dac_trips.results(LOG5, FIVE_PLANS[0], FIVE)
    assert trips == {("even_up", 16): pytest.approx(35.4e-3), ("even_lo", -16): pytest.approx(-35.3e-3),
                     ("odd_up", 63): pytest.approx(131.0e-3), ("odd_lo", -63): pytest.approx(-132.5e-3),
                     ("err", 0): pytest.approx(0.6e-3)}


@pytest.mark.parametrize("log, message", [
    (LOG5 + "trip_thr_16 = 35.4\n", "unknown slicer: trip_thr_16"),
    (LOG5 + "trip_even_mid_16 = 35.4\n", "unknown slicer: trip_even_mid_16"),
    (LOG5.replace("trip_odd_lo_m63 = -132.5\n", ""), "odd_lo slicer has no trip at code -63: the run ended first"),
    (LOG5.replace("trip_even_lo_m16 = -35.3\n", "").replace("state_even_lo = 0", "state_even_lo = 5"),
     "even_lo slicer has no trip at code -16: a search ran out of probes"),
    (LOG5.replace("trip_err_0 = 0.6\n", ""), "err slicer has no trip at code 0"),
    (LOG5 + "trip_even_up_m16 = -35.0\n", "even_up slicer printed a trip at code -16"),
])
def test_results_of_five_slicers_refuse(log, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.results(log, FIVE_PLANS[0], FIVE)


@pytest.mark.parametrize("plan, message", [
    ({name: codes for name, codes in FIVE_PLANS[0].items() if name != "odd_lo"},
     "slicers, not err, even_lo, even_up, odd_up$"),
    (PLAN, "slicers, not data, err$"),
    ({**FIVE_PLANS[0], "odd_up": (64,)}, "odd_up code 64 is not a whole code from 0 to 63"),
    ({**FIVE_PLANS[0], "err": (128,)}, "err code 128 is not a whole code from 0 to 127"),
])
def test_five_slicer_plans_are_checked(plan, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.check_plan(plan, FIVE)
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.control(VDD, plan, slicers=FIVE)


def test_the_default_slicers_refuse_a_five_slicer_plan():
    with pytest.raises(dac_trips.TripError, match="names the data and err slicers"):
        dac_trips.check_plan(FIVE_PLANS[0])


# ----------------------------------------------------------------------
# Held slicers
# ----------------------------------------------------------------------

HELD      = {"even_lo": -0.02, "odd_up": 0.03}
HELD_PLAN = {"even_up": (16, -63), "odd_lo": (-16,), "err": (64, -127)}


def test_held_slicers_leave_the_others_their_trips(ngspice_log):
    log = ngspice_log(HELD_PLAN, slicers=FIVE, held=HELD, resolution=0.5e-3)
    trips = dac_trips.results(log, HELD_PLAN, FIVE, HELD)
    assert set(trips) == {(name, code) for name, codes in HELD_PLAN.items() for code in codes}
    for (name, code), value in trips.items():
        assert value == pytest.approx(known(name, code), abs=0.5e-3)
    assert not any(line.startswith(("trip_even_lo", "trip_odd_up")) for line in log.splitlines())


def test_held_slicers_are_set_once_at_half_their_level():
    lines = dac_trips.control(VDD, HELD_PLAN, slicers=FIVE, held=HELD)
    start = lines.index(next(line for line in lines if line.startswith("tran ")))
    for name, volts in HELD.items():
        own = [line for line in lines if f"v{name}_" in line or f"_{name}" in line]
        assert own == [f"alter v{name}_p dc = {volts / 2:.9e}", f"alter v{name}_n dc = {volts / 2:.9e}"]
        assert all(lines.index(line) < start for line in own)
    assert "save time vcm even_up_q odd_lo_q err_q" in lines


@pytest.mark.parametrize("plan, held, message", [
    ({**HELD_PLAN, "odd_up": (16,)}, HELD, "both searched and held: odd_up$"),
    ({**HELD_PLAN, "even_lo": (0,), "odd_up": (16,)}, HELD, "both searched and held: even_lo, odd_up$"),
    (HELD_PLAN, {"even_lo": -0.02}, "slicers, not err, even_lo, even_up, odd_lo$"),
    (HELD_PLAN, {**HELD, "thr": 0.01}, "slicers, not err, even_lo, even_up, odd_lo, odd_up, thr$"),
    ({name: codes for name, codes in HELD_PLAN.items() if name != "err"}, HELD, "slicers, not even_lo, even_up"),
    (HELD_PLAN, {**HELD, "odd_up": 0.61}, "odd_up slicer is held at 0.61, not a level within"),
    (HELD_PLAN, {**HELD, "even_lo": -0.7}, "even_lo slicer is held at -0.7"),
    (HELD_PLAN, {**HELD, "odd_up": float("nan")}, "odd_up slicer is held at nan"),
    (HELD_PLAN, {**HELD, "odd_up": "20m"}, "odd_up slicer is held at '20m'"),
    (HELD_PLAN, {**HELD, "odd_up": None}, "odd_up slicer is held at None"),
])
def test_held_slicers_are_checked(plan, held, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.check_plan(plan, FIVE, held)
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.control(VDD, plan, slicers=FIVE, held=held)
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.results("", plan, FIVE, held)


def test_held_levels_may_reach_the_search_limit():
    limit = dac_trips.SEARCH_LIMIT
    dac_trips.check_plan(HELD_PLAN, FIVE, {"even_lo": -limit, "odd_up": limit})
    dac_trips.check_plan({"data": (16,)}, held={"err": 0})


LOG_HELD = """trip_even_up_16 = 35.1
trip_odd_lo_m16 = -36.2
trip_err_64 = 152.0
trip_even_up_m63 = -131.9
trip_err_m127 = -308.4
state_even_up = 0
state_even_lo = 0
state_odd_up = 0
state_odd_lo = 0
state_err = 0
"""


def test_results_read_every_searched_slicer():
    trips = dac_trips.results(LOG_HELD, HELD_PLAN, FIVE, HELD)
    assert trips == {("even_up", 16): pytest.approx(35.1e-3), ("even_up", -63): pytest.approx(-131.9e-3),
                     ("odd_lo", -16): pytest.approx(-36.2e-3), ("err", 64): pytest.approx(152.0e-3),
                     ("err", -127): pytest.approx(-308.4e-3)}


@pytest.mark.parametrize("log, message", [
    (LOG_HELD + "trip_even_lo_0 = 0.2\n", "unknown slicer: trip_even_lo_0"),
    (LOG_HELD + "trip_odd_up_16 = 34.0\n", "unknown slicer: trip_odd_up_16"),
    (LOG_HELD.replace("trip_err_m127 = -308.4\n", ""), "err slicer has no trip at code -127"),
    (LOG_HELD.replace("trip_even_up_m63 = -131.9\n", "").replace("state_even_up = 0", "state_even_up = 4"),
     "even_up slicer has no trip at code -63: a probe went beyond the search range"),
    (LOG_HELD + "trip_odd_lo_m16 = -36.0\n", "printed twice"),
    (LOG_HELD + "trip_err_0 = 0.4\n", "err slicer printed a trip at code 0, which was not planned"),
])
def test_results_with_held_slicers_refuse(log, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.results(log, HELD_PLAN, FIVE, HELD)


# ----------------------------------------------------------------------
# The model stage's trip runs on ideal slicers
# ----------------------------------------------------------------------
# The lane's own plans and first guesses run on the comparators in place
# of benches/ctle_trips.spice, with the error DAC steeper above code 64.

BEND = 0.8e-3


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane_bench_trips", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class IdealBench:
    def __init__(self, folder, circuit, slicers):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        self.corner = types.SimpleNamespace(vdd=VDD)
        self.folder, self.circuit, self.slicers = folder, circuit, slicers
        self.runs = []

    def simulate(self, name, deck):
        lines = deck.splitlines()
        assert f".include {self.circuit}" in lines
        kept = [line for line in lines[1:] if not line.startswith(".include ")]
        self.runs.append(name)
        return ngspice(self.folder, "\n".join([lines[0], "vcm vcm 0 0.45", "rcm vcm 0 1k",
                                               *comparators(self.slicers, BEND), *kept]))


def test_lane_trips_on_ideal_slicers(lane, tmp_path):
    bench = IdealBench(tmp_path, lane.TRIP_CIRCUIT, lane.TRIP_SLICERS)
    trips = lane.dac_trips(bench)
    assert bench.runs == list(lane.TRIP_RUNS)
    expected, resolution = {}, {}
    for run in lane.TRIP_RUNS.values():
        for name, codes in run.plan.items():
            for code in codes:
                key = ("err" if name == "err" else "data", code)
                expected.setdefault(key, []).append(known(name, code, BEND))
                resolution[key] = max(resolution.get(key, 0.0), run.resolution)
    assert set(trips) == set(expected)
    for key, values in expected.items():
        assert trips[key] == pytest.approx(sum(values) / len(values), abs=resolution[key])


def test_lane_reach_on_ideal_slicers(lane, tmp_path):
    bench = IdealBench(tmp_path, lane.TRIP_CIRCUIT, lane.TRIP_SLICERS)
    figures = dict(line.split(" = ") for line in lane.reach_report(bench).splitlines())
    assert bench.runs == list(lane.REACH_RUNS)
    reach = min(known("err", 127, BEND), -known("err", -127, BEND))
    resolution = max(run.resolution for run in lane.REACH_RUNS.values())
    assert float(figures.pop("err_reach_mv")) == pytest.approx(1e3 * reach, abs=1e3 * resolution)
    assert not figures
