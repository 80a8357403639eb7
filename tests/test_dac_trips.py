# ----------------------------------------------------------------------
# test_dac_trips.py   Trip searches of the model stage's DAC deck
# ----------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac_trips  # noqa: E402

PLAN = {"data": (16, 63, -63, -16), "err": (64, 127, -127, -64)}
VDD  = 0.7

# Ideal comparators whose trip is an offset plus the code times a step,
# so every trip the search prints has a known answer.
OFFSET = {"thr": 1.0e-3, "err": -2.0e-3}
STEP   = {"thr": 2.2e-3, "err": 2.4e-3}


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


def ideal_deck(plan, bend=0.0, positions=None, resolution=dac_trips.RESOLUTION):
    return "\n".join(["dac trips test", "vcm vcm 0 0.45", "rcm vcm 0 1k", comparator("thr", 6),
                      comparator("err", 7, bend),
                      ".control", *dac_trips.control(VDD, plan, positions, resolution=resolution), ".endc",
                      ".end", ""])


@pytest.fixture
def ngspice_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(plan, bend=0.0, positions=None, resolution=dac_trips.RESOLUTION):
        (tmp_path / "trips.sp").write_text(ideal_deck(plan, bend, positions, resolution))
        result = subprocess.run(["ngspice", "-b", "trips.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        return result.stdout + result.stderr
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
