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


def ideal_deck(plan, bend=0.0):
    return "\n".join(["dac trips test", "vcm vcm 0 0.45", "rcm vcm 0 1k", comparator("thr", 6),
                      comparator("err", 7, bend),
                      ".control", *dac_trips.control(VDD, plan), ".endc", ".end", ""])


@pytest.fixture
def ngspice_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(plan, bend=0.0):
        (tmp_path / "trips.sp").write_text(ideal_deck(plan, bend))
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
    ({"data": (64,), "err": (64,)}, "from 1 to 63"),
    ({"data": (0,), "err": (64,)}, "from 1 to 63"),
    ({"data": (16,), "err": (128,)}, "from 1 to 127"),
    ({"data": (16.0,), "err": (64,)}, "not a whole code"),
])
def test_plans_are_checked(plan, message):
    with pytest.raises(dac_trips.TripError, match=message):
        dac_trips.check_plan(plan)
