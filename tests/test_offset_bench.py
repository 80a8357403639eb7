# ----------------------------------------------------------------------
# test_offset_bench.py   Searches, tables and figures of the offset bench
# ----------------------------------------------------------------------

import copy
import json
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT / "benches", ROOT / "benches" / "offset", ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import offset as bench                      # noqa: E402
import offset_search as search              # noqa: E402
from offset_search import SLICERS           # noqa: E402

VDD = 0.7


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("code, bits, expected", [
    (0,   6, [0, 0, 0, 0, 0, 0, 0]),
    (5,   6, [0, 0, 0, 0, 1, 0, 1]),
    (-5,  6, [1, 0, 0, 0, 1, 0, 1]),
    (-63, 6, [1, 1, 1, 1, 1, 1, 1]),
    (70,  7, [0, 1, 0, 0, 0, 1, 1, 0]),
])
def test_code_bits(code, bits, expected):
    assert search.code_bits(code, bits) == expected


@pytest.mark.parametrize("code, bits", [(64, 6), (-128, 7), (True, 6), (1.0, 6)])
def test_code_bits_refuses(code, bits):
    with pytest.raises(search.OffsetError):
        search.code_bits(code, bits)


def test_slicer_lines_set_bits_and_half_series():
    codes = dict.fromkeys(SLICERS, 0) | {"odd_lo": -6, "err": 70}
    series = dict.fromkeys(SLICERS, 0.0) | {"even_up": 0.004}
    text = "\n".join(search.slicer_lines(codes, series))
    assert "vsp_even_up even_up_inp outp dc 2.000000000e-03" in text
    assert "vsn_even_up outn even_up_inn dc 2.000000000e-03" in text
    assert "vcs_odd_lo odd_lo_s vss dc {1*vdd}" in text
    assert "vcm2_odd_lo odd_lo_m2 vss dc {1*vdd}" in text
    assert "vcm1_odd_lo odd_lo_m1 vss dc {1*vdd}" in text
    assert "vcm0_odd_lo odd_lo_m0 vss dc {0*vdd}" in text
    assert "vcm6_err err_m6 vss dc {1*vdd}" in text
    assert "vcs_err err_s vss dc {0*vdd}" in text
    assert "xdac_err err_s err_m6 err_m5 err_m4 err_m3 err_m2 err_m1 err_m0 err_injp" in text


def test_lane_code_saturates():
    assert search.lane_code(60, 5, "even_up") == 63
    assert search.lane_code(-60, -5, "odd_lo") == -63
    assert search.lane_code(120, 5, "err") == 125
    assert search.lane_code(3, -2, "even_lo") == 1


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def search_log(trips, states=None, firsts=None):
    lines = ["Circuit: offset bench"]
    for slicer in SLICERS:
        lines += [f"trip_{slicer} = {trips[slicer]}", f"width_{slicer} = 0.25",
                  f"state_{slicer} = {(states or {}).get(slicer, 3)}",
                  f"first_{slicer} = {(firsts or {}).get(slicer, 1)}", f"probes_{slicer} = 6"]
    return "\n".join(lines + ["cycles = 9", "run_end"])


TRIPS = {"even_up": 1.25, "even_lo": -3.5, "odd_up": 40.125, "odd_lo": -0.25, "err": 12.0}


def test_search_results_parse():
    results = search.search_results(search_log(TRIPS, firsts={"odd_up": 0}))
    assert results["odd_up"] == {"trip_mv": 40.125, "width_mv": 0.25, "first": 0, "probes": 6}
    assert results["even_lo"]["trip_mv"] == -3.5


@pytest.mark.parametrize("log", [
    search_log(TRIPS).replace("trip_err = 12.0\n", ""),
    search_log(TRIPS).replace("trip_err = 12.0", "trip_err = 1.2.0"),
    search_log(TRIPS, states={"even_lo": 4}),
    search_log(TRIPS, states={"even_lo": 1}),
    search_log(TRIPS, firsts={"odd_lo": -1}),
    "",
])
def test_search_results_refuse(log):
    with pytest.raises(search.OffsetError):
        search.search_results(log)


TABLES = {"even_up": search.Table(-1, 0, 2), "even_lo": search.Table(1, 1, 4), "odd_up": search.Table(-1, 0, 20),
          "odd_lo": search.Table(1, 1, 1), "err": search.Table(1, 1, 3)}


def table_log(turns, probes=None, states=None):
    """Probe lines of a search that met each slicer's turn (last magnitude alike) exactly."""
    lines = []
    for slicer in SLICERS:
        table = TABLES[slicer]
        lo = turns[slicer]
        for magnitude in (probes or {}).get(slicer, (lo, lo + 1)):
            if not 0 < magnitude <= search.limit(slicer):
                continue
            decision = table.first if magnitude <= lo else 1 - table.first
            lines.append(f"probe {slicer} {table.direction * magnitude} {decision}")
        state = (states or {}).get(slicer, 3 if lo == search.limit(slicer) else 2)
        lines += [f"turned_{slicer} = {state}", f"lo_{slicer} = {lo}", f"hi_{slicer} = {lo + 1}"]
    return "\n".join(lines + ["cycles = 6", "run_end"])


TURNS = {"even_up": 2, "even_lo": 0, "odd_up": 23, "odd_lo": 1, "err": 4}


def test_table_keeps_probes_and_extends_from_the_turn():
    tables = search.table_results(table_log(TURNS, probes={"odd_up": (20, 21, 23, 25, 24)}), TABLES)
    assert tables["even_up"][0] == (0, True)
    assert tables["even_up"][-2] == (0, True) and tables["even_up"][-3] == (1, True)
    assert tables["even_up"][-1] == (0, False) and tables["even_up"][-40] == (1, False)
    assert tables["even_lo"][1] == (0, True) and tables["even_lo"][63] == (0, False)
    assert tables["odd_up"][-21] == (0, True) and tables["odd_up"][-22] == (0, False)
    assert tables["odd_up"][-25] == (1, True)
    assert sum(measured for _, measured in tables["odd_up"].values()) == 6
    assert len(tables["err"]) == 128 and tables["err"][127] == (0, False)
    assert -1 not in tables["err"]


def test_table_without_a_turn_extends_the_first_decision():
    turns = dict(TURNS, err=127)
    tables = search.table_results(table_log(turns), TABLES)
    assert tables["err"][127] == (1, True)
    assert tables["err"][126] == (1, False)


@pytest.mark.parametrize("log", [
    table_log(TURNS).replace("probe even_up -3 1\n", ""),
    table_log(TURNS, states={"odd_lo": 1}),
    table_log(TURNS).replace("hi_err = 5", "hi_err = 7"),
    table_log(TURNS).replace("lo_err = 4", "lo_err = 2"),
    table_log(TURNS) + "\nprobe err 4 1",
    table_log(TURNS).replace("probe err 4 1", "probe err 4 0"),
    table_log(TURNS) + "\nprobe err 9 1",
    table_log(TURNS) + "\nprobe err -2 1",
    table_log(TURNS) + "\nprobe err x 1",
    table_log(TURNS) + "\nprobe nobody 1 1",
    table_log(TURNS).replace("turned_even_lo = 2\n", ""),
])
def test_table_refuses(log):
    with pytest.raises(search.OffsetError):
        search.table_results(log, TABLES)


@pytest.mark.parametrize("raw, slicer, expected", [
    (0.3, "even_up", 1), (-12.4, "odd_lo", 5), (40.0, "even_lo", 16), (400.0, "even_up", 63), (400.0, "err", 127),
])
def test_predicted_start(raw, slicer, expected):
    assert search.predicted_start(raw, slicer) == expected


def test_turn_of_a_table():
    decisions = {0: (1, True), 1: (1, False), 7: (1, True), 8: (0, True), 9: (0, False), 12: (0, True)}
    assert search.turn(decisions) == (7, 8)
    assert search.turn({0: (0, True), -1: (1, True), -2: (1, False)}) == (0, -1)
    assert search.turn({0: (0, True), -3: (0, True), -4: (1, False)}) is None


def test_local_step_from_the_turn():
    decisions = {0: (1, True), 1: (1, False), 7: (1, True), 8: (0, True), 9: (0, False)}
    assert bench.local_step(-15.0, decisions) == pytest.approx(0.015 / 7.5)
    assert bench.local_step(-1.0, {0: (1, True), 1: (0, True)}) == search.NOMINAL_STEP


def test_lane_h1_read_at_run_time(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"corners": {"tt": {"h1": -2}, "ss": {"h1": "nine"}}}))
    assert bench.lane_h1("tt", path) == -2
    for corner in ("ss", "ff"):
        with pytest.raises(bench.BenchError):
            bench.lane_h1(corner, path)
    with pytest.raises(bench.BenchError):
        bench.lane_h1("tt", tmp_path / "none.json")


def synthetic_case(**changes):
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    case.update(changes)
    return bench.Case.from_dict(case)


def test_model_h1_from_each_dac_curve():
    # data offset 0.5 mV, -8 codes at 2.4 mV; error offset -0.3 mV, -8 codes at 1.2 mV
    case = synthetic_case(err_dac_trips_v={"-127": -0.302, "-64": -0.0771, "64": 0.0765, "127": 0.301})
    h1_mv = bench.model_h1_mv(case, -8)
    assert h1_mv["thr_dac"] == pytest.approx(-19.2)
    assert h1_mv["err_dac"] == pytest.approx(-9.6)
    # beyond the trips at +-16 the data curve takes the segment to +-63
    assert bench.model_h1_mv(case, -19)["thr_dac"] == pytest.approx(-38.4 - 3 * 111.1 / 47)
    assert bench.model_h1_mv(case, 8)["thr_dac"] == pytest.approx(19.2)


def test_model_h1_refuses_a_code_beyond_the_curve():
    with pytest.raises(bench.BenchError):
        bench.model_h1_mv(synthetic_case(), -64)


def test_model_case_read_at_run_time(tmp_path):
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    (tmp_path / "lane_tt.json").write_text(json.dumps(case))
    assert bench.model_case("tt", tmp_path).data_dac_trips_v[16] == pytest.approx(0.0389)
    garbled = dict(case, data_dac_trips_v={"-63": -0.149, "-16": "x", "16": 0.0389, "63": 0.15})
    (tmp_path / "lane_ss.json").write_text(json.dumps(garbled))
    (tmp_path / "lane_ff.json").write_text("{")
    (tmp_path / "lane_ff_hot.json").write_text(json.dumps({key: value for key, value in case.items()
                                                           if key != "err_dac_trips_v"}))
    for corner in ("ss", "ff", "ff_hot", "nokit"):
        with pytest.raises(bench.BenchError):
            bench.model_case(corner, tmp_path)


def test_pooled_step_over_the_turns():
    tables = [{0: (1, True), 5: (1, False), 7: (1, True), 8: (0, True)},
              {0: (0, True), -3: (0, True), -4: (1, True)},
              {0: (1, True), 1: (1, True), 2: (0, True)}]
    trips = [-15.0, 8.0, -40.0]
    raw = {"raw": {slicer: {"trip_mv": trips[index % 3]} for index, slicer in enumerate(SLICERS)},
           "decisions": {slicer: tables[index % 3] for index, slicer in enumerate(SLICERS)}}
    # even_up and odd_lo turn at 7, even_lo and err at 3, and odd_up, turning at 1, is left out
    expected = (2 * 15.0 + 2 * 8.0) / 1000 / (2 * 7.5 + 2 * 3.5)
    assert bench.pooled_step([raw]) == pytest.approx(expected)
    assert bench.pooled_step([raw, raw]) == pytest.approx(expected)
    near = {"raw": raw["raw"], "decisions": dict.fromkeys(SLICERS, tables[2])}
    assert bench.pooled_step([near]) is None


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_worst_keeps_the_largest_magnitude_in_either_order():
    entries = [(3.0, 1, "even_up"), (-7.5, 2, "odd_lo"), (7.25, 3, "err")]
    for order in (entries, entries[::-1]):
        worst = search.Worst("residual_mv")
        for value, seed, slicer in order:
            worst.add(value, seed, slicer)
        assert (worst.value, worst.seed, worst.slicer) == (7.5, 2, "odd_lo")
        assert worst.line().startswith("# residual_mv: worst 7.500 mV at seed 2, odd_lo")


def test_worst_refuses_nothing_and_nan():
    worst = search.Worst("raw_mv")
    with pytest.raises(search.OffsetError):
        worst.line()
    with pytest.raises(search.OffsetError):
        worst.add(float("nan"), 1, "err")


def entry(trim, residual, plus, minus, h1=2, step=2.5):
    """A slicer's trips, with plus and minus as errors (mV) against the residual +- h1 x step."""
    return {"trim": trim, "residual_mv": residual, "plus_code": trim + h1, "minus_code": trim - h1,
            "plus_mv": residual + h1 * step + plus, "minus_mv": residual - h1 * step + minus}


def test_mean_step_of_each_dac_kind():
    record = {slicer: entry(-4, 0.5, 0.0, 0.0) for slicer in SLICERS}
    record["err"] = entry(7, 0.5, 1.0, 1.0, step=3.0)
    steps = search.mean_steps([record], 2)
    assert steps["thr_dac"] == pytest.approx(2.5)
    assert steps["err_dac"] == pytest.approx(3.0)


def test_h1_errors_against_the_model_h1():
    h1_mv = {"thr_dac": -5.0, "err_dac": -6.0}
    # 3 mV above at trim + h1 and 1 mV below at trim - h1, h1 being -2 codes of 2.5 mV
    skewed = entry(-4, 0.5, 3.0, -1.0, h1=-2)
    errors = search.h1_errors(skewed, "even_up", h1_mv)
    assert errors["plus"] == pytest.approx(3.0)
    assert errors["minus"] == pytest.approx(-1.0)
    # the error slicer is held to its own DAC's h1, 1 mV larger
    errors = search.h1_errors(skewed, "err", h1_mv)
    assert errors["plus"] == pytest.approx(4.0)
    assert errors["minus"] == pytest.approx(-2.0)
    # the residual at the trim is not part of the error
    assert search.h1_errors(entry(-4, 6.0, 0.0, 0.0, h1=-2), "odd_lo", h1_mv) == pytest.approx(
        {"plus": 0.0, "minus": 0.0})


def test_h1_note_names_the_trips():
    record = entry(-4, 0.5, 3.0, -1.0, h1=-2)
    assert search.h1_note(record, "plus", -5.0) == "code -6, trip -1.50 mV against residual 0.50 + h1 -5.00 mV"
    assert search.h1_note(record, "minus", -5.0) == "code -2, trip 4.50 mV against residual 0.50 - h1 -5.00 mV"
    record = entry(1, 0.5, 3.0, -1.0, h1=-2)
    assert search.h1_note(record, "plus", -5.0).endswith(", across the sign change")
    assert "across" not in search.h1_note(record, "minus", -5.0)


def synthetic(residuals, raws, h1=2):
    raw, logic, trims = {}, {}, {}
    for seed, (residual, rawvalue) in enumerate(zip(residuals, raws), start=1):
        raw[seed] = {"raw": {slicer: {"trip_mv": rawvalue if slicer == "odd_up" else 1.0} for slicer in SLICERS},
                     "decisions": dict.fromkeys(SLICERS, {0: (0, True), -2: (0, True), -3: (0, True),
                                                          -4: (1, True), -5: (1, False)})}
        logic[seed] = {"trims": dict.fromkeys(SLICERS, -3), "timeout": 0, "force_fail_even": 0,
                       "force_fail_odd": 0, "done": 1}
        residual_trips = {slicer: {"trip_mv": residual if slicer == "err" else 0.25} for slicer in SLICERS}
        plus = {slicer: {"trip_mv": 5.0 + (0.5 if slicer == "even_lo" and seed == 2 else 0.0)} for slicer in SLICERS}
        minus = {slicer: {"trip_mv": -5.0} for slicer in SLICERS}
        trims[seed] = {"residual": residual_trips,
                       "plus": {"codes": dict.fromkeys(SLICERS, -1), "trips": plus},
                       "minus": {"codes": dict.fromkeys(SLICERS, -5), "trips": minus}}
    return raw, logic, trims


H1_MV = {"thr_dac": 4.0, "err_dac": 4.5}


def test_figures_pick_worst_seed_and_slicer():
    raw, logic, trims = synthetic([0.5, -6.0, 2.0], [20.0, -45.5, 30.0])
    values, lines = bench.figures(raw, logic, trims, 2, H1_MV)
    assert values["raw_mv"] == pytest.approx(45.5)
    assert values["residual_mv"] == pytest.approx(6.0)
    # every span is 10 mV over 4 codes but seed 2's even_lo, 10.5 mV
    step = (11 * 2.5 + 10.5 / 4) / 12
    assert values["thr_step_mv"] == pytest.approx(step)
    assert values["err_step_mv"] == pytest.approx(2.5)
    # seed 2's error slicer: 5 mV at trim + h1 against -6 + 4.5 mV
    assert values["trim_h1_error_mv"] == pytest.approx(6.5)
    assert values["h1_thr_mv"] == pytest.approx(4.0) and values["h1_err_mv"] == pytest.approx(4.5)
    assert "# raw_mv: worst 45.500 mV at seed 2, odd_up" in lines
    assert "# residual_mv: worst 6.000 mV at seed 2, err, trim -3, turn -3 to -4" in lines
    assert ("# trim_h1_error_mv: worst 6.500 mV at seed 2, err, code -1, trip 5.00 mV against residual "
            "-6.00 + h1 4.50 mV") in lines


def test_figures_pick_the_worst_h1_error_in_either_order():
    raw, logic, trims = synthetic([0.5, 0.25, 2.0], [20.0, -45.5, 30.0])
    # one data slicer 4.25 mV off, then one 3.75 mV off the other way, seeds swapped
    for first, second in ((1, 3), (3, 1)):
        case = copy.deepcopy(trims)
        case[first]["plus"]["trips"]["odd_lo"]["trip_mv"] = 0.25 + 4.0 + 4.25
        case[second]["minus"]["trips"]["even_up"]["trip_mv"] = 0.25 - 4.0 - 3.75
        values, lines = bench.figures(raw, logic, case, 2, {"thr_dac": 4.0, "err_dac": 5.0})
        assert values["trim_h1_error_mv"] == pytest.approx(4.25)
        assert any(line.startswith(f"# trim_h1_error_mv: worst 4.250 mV at seed {first}, odd_lo") for line in lines)


def test_figures_without_h1_hold_the_trim():
    raw, logic, trims = synthetic([0.5, -6.0, 2.0], [20.0, -45.5, 30.0])
    for seed in trims:
        trims[seed]["plus"] = trims[seed]["minus"] = None
    values, _ = bench.figures(raw, logic, trims, 0, H1_MV)
    assert values["trim_h1_error_mv"] == pytest.approx(0.0)
    assert values["h1_thr_mv"] == 0.0
    assert "thr_step_mv" not in values


# ----------------------------------------------------------------------
# Control scripts on ideal comparators
# ----------------------------------------------------------------------
# Each slicer is replaced by a comparator with a known trip and a linear
# DAC, so the scripts' search and walk arithmetic can be checked against
# exact answers in a short run.

STEP = 2.5e-3
KNOWN = {"even_up": 6.8e-3, "even_lo": -26.1e-3, "odd_up": 41.7e-3, "odd_lo": 0.1e-3, "err": -3.3e-3}


def comparator_deck(codes, series, control):
    lines = ["comparators", "vdd vdd 0 0.7", "vss vss 0 0", "voutp outp 0 0.45", "voutn outn 0 0.45"]
    for slicer in SLICERS:
        bits = search.BITS[slicer]
        values = search.code_bits(codes[slicer], bits)
        lines += [f"vsp_{slicer} {slicer}_inp outp dc {series[slicer] / 2:.9e}",
                  f"vsn_{slicer} outn {slicer}_inn dc {series[slicer] / 2:.9e}",
                  f"vcs_{slicer} {slicer}_s vss dc {values[0] * VDD}"]
        lines += [f"vcm{k}_{slicer} {slicer}_m{k} vss dc {values[bits - k] * VDD}" for k in range(bits)]
        magnitude = " + ".join(f"{2 ** k}*v({slicer}_m{k})" for k in range(bits))
        code = f"(1 - 2*v({slicer}_s)/{VDD})*({magnitude})/{VDD}"
        lines += [f"bq_{slicer} {slicer}_q 0 v = (v({slicer}_inp) - v({slicer}_inn) > "
                  f"{KNOWN[slicer]} + {STEP}*{code}) ? {VDD} : 0",
                  f"rq_{slicer} {slicer}_q 0 1k"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "run_end" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.mark.parametrize("code, guess", [(0, 0.0), (-4, 0.012)])
def test_search_finds_known_trips(tmp_path, code, guess):
    codes = dict.fromkeys(SLICERS, code)
    searches = {slicer: search.Search(guess, search.RAW_STEP, search.TRIM_RESOLUTION) for slicer in SLICERS}
    log = run(tmp_path, comparator_deck(codes, dict.fromkeys(SLICERS, guess), search.search_control(VDD, searches)))
    results = search.search_results(log)
    for slicer in SLICERS:
        trip = 1000 * (KNOWN[slicer] + code * STEP)
        assert results[slicer]["trip_mv"] == pytest.approx(trip, abs=0.5 * search.TRIM_RESOLUTION * 1000 + 1e-6)
        assert results[slicer]["width_mv"] <= search.TRIM_RESOLUTION * 1000 * 1.001
        assert results[slicer]["first"] == (1 if guess > KNOWN[slicer] + code * STEP else 0)


def test_search_with_a_settling_cycle_reads_every_other_decision(tmp_path):
    searches = {slicer: search.Search(0.0, search.RAW_STEP, search.RAW_RESOLUTION) for slicer in SLICERS}
    control = search.search_control(VDD, searches, settle=1)
    log = run(tmp_path, comparator_deck(dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), control))
    results = search.search_results(log)
    for slicer in SLICERS:
        assert results[slicer]["trip_mv"] == pytest.approx(1000 * KNOWN[slicer], abs=0.5 * search.RAW_RESOLUTION * 1000)
    probes = max(result["probes"] for result in results.values())
    assert search.figures_of(log)["cycles"] == 2 * probes - 1


def test_steps_lengthen_only_in_the_quiet_stretch(tmp_path):
    searches = {slicer: search.Search(0.0, search.RAW_STEP, search.RAW_RESOLUTION) for slicer in SLICERS}
    control = search.search_control(VDD, searches)
    control.insert(control.index("echo run_end"), "wrdata steps.txt even_up_q")
    run(tmp_path, comparator_deck(dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), control))
    times = [float(line.split()[0]) for line in (tmp_path / "steps.txt").read_text().splitlines() if line.strip()]
    reads = [search.FIRST_CROSS + search.READ_AFTER + k * search.PERIOD for k in range(len(times))]
    quiet = long = 0
    for start, stop in zip(times, times[1:]):
        # the stop that ends a stretch comes one step after its end
        inside = any(read + search.QUIET_AFTER - 1e-15 <= start <= read + search.PERIOD - search.QUIET_UNTIL + 1e-15
                     for read in reads)
        if stop - start > 1.001 * search.TIME_STEP:
            assert inside, f"a step of {stop - start:.3g} s at {start:.4g} s lies outside the quiet stretch"
            long += 1
        quiet += inside
    # the comparators hold no charge, so every quiet stretch takes its longest steps
    assert long and quiet < len(times) / 4


def test_search_out_of_range_fails(tmp_path):
    searches = {slicer: search.Search(0.0, 4e-3, search.RAW_RESOLUTION) for slicer in SLICERS}
    control = search.search_control(VDD, searches, limit_v=0.03)
    log = run(tmp_path, comparator_deck(dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), control))
    with pytest.raises(search.OffsetError, match="odd_up"):
        search.search_results(log)


@pytest.mark.parametrize("starts", [
    {"even_up": 3, "even_lo": 11, "odd_up": 17, "odd_lo": 1, "err": 2},
    {"even_up": 1, "even_lo": 1, "odd_up": 1, "odd_lo": 1, "err": 1},
    {"even_up": 60, "even_lo": 40, "odd_up": 63, "odd_lo": 9, "err": 120},
])
def test_code_search_finds_the_known_turn(tmp_path, starts):
    tables = {}
    for slicer in SLICERS:
        first = 1 if KNOWN[slicer] < 0 else 0
        tables[slicer] = search.Table(1 if first else -1, first, starts[slicer])
    codes = {slicer: tables[slicer].direction * tables[slicer].start for slicer in SLICERS}
    log = run(tmp_path, comparator_deck(codes, dict.fromkeys(SLICERS, 0.0), search.table_control(VDD, tables)))
    results = search.table_results(log, tables)
    # the known trip crosses zero between these codes
    turns = {"even_up": (-2, -3), "even_lo": (10, 11), "odd_up": (-16, -17), "odd_lo": (0, -1), "err": (1, 2)}
    for slicer, (alike, turned) in turns.items():
        first = tables[slicer].first
        assert results[slicer][alike][0] == first
        assert results[slicer][turned] == (1 - first, True)
        probed = sum(measured for _, measured in results[slicer].values()) - 1
        assert probed <= 2 * math.ceil(math.log2(search.limit(slicer))) + 1
    assert search.figures_of(log)["cycles"] <= (search.TABLE_SETTLE + 1) * search.TABLE_CYCLES


def test_code_search_stops_at_the_range_end(tmp_path):
    tables = {slicer: search.Table(1 if KNOWN[slicer] < 0 else -1, 1 if KNOWN[slicer] < 0 else 0, 1)
              for slicer in SLICERS}
    codes = {slicer: tables[slicer].direction for slicer in SLICERS}
    deck = comparator_deck(codes, dict.fromkeys(SLICERS, 0.0), search.table_control(VDD, tables))
    # a trip of -300 mV is beyond the 63 codes of 2.5 mV
    deck = deck.replace(f"{KNOWN['even_lo']} + ", "-0.3 + ")
    results = search.table_results(run(tmp_path, deck), tables)
    assert results["even_lo"][63] == (1, True)
    assert all(decision == 1 for decision, _ in results["even_lo"].values())


# ----------------------------------------------------------------------
# The logic's search on decision tables
# ----------------------------------------------------------------------

def test_logic_trims_from_tables(tmp_path):
    turned = {"even_up": {0: 0, -1: 0, -2: 0, -3: 1}, "even_lo": {0: 1, 1: 1, 2: 0},
              "odd_up": {0: 1, 1: 0}, "odd_lo": {0: 0, -1: 1}, "err": {**{k: 1 for k in range(9)}, 9: 0}}
    stuck = dict(turned, even_lo={k: 1 for k in range(64)})
    results = bench.run_logic(tmp_path / "logic", {1: turned, 2: stuck})
    # the dither between the two codes either side of the turn rounds to the upper one
    assert results[1]["trims"] == {"even_up": -2, "even_lo": 2, "odd_up": 1, "odd_lo": 0, "err": 9}
    assert results[1]["done"] == 1 and results[1]["timeout"] == 0
    assert results[2]["timeout"] == 0b00010 and results[2]["done"] == 0
    assert results[2]["trims"]["even_up"] == -2 and results[2]["trims"]["odd_up"] == 0


def test_logic_refuses_a_code_its_table_lacks(tmp_path):
    short = {"even_up": {0: 0, -1: 0}, "even_lo": {0: 1, 1: 0}, "odd_up": {0: 1, 1: 0},
             "odd_lo": {0: 0, -1: 1}, "err": {0: 0, -1: 1}}
    with pytest.raises(bench.BenchError, match="even_up at code -2, which its table does not hold"):
        bench.run_logic(tmp_path / "logic", {1: short})


def test_plain_tables_drop_the_measured_flag():
    decisions = {"even_up": {0: (0, True), -1: (0, False), -2: (1, True)}}
    assert bench.plain_tables(decisions) == {"even_up": {0: 0, -1: 0, -2: 1}}


def test_cycle_lines_count_runs_and_extended_codes():
    decisions = {slicer: {0: (1, True), 1: (1, False), 2: (1, True), 3: (0, True)} for slicer in SLICERS}
    raw = {1: {"cycles": {"raw": 9, "table": 11}, "decisions": decisions},
           2: {"cycles": {"raw": 7, "table": 9}, "decisions": decisions}}
    trims = {1: {"cycles": {"trim": 5, "plus": 6, "minus": 5}}, 2: {"cycles": {"trim": 3, "plus": 4, "minus": 5}}}
    logic = {seed: {"visited": {slicer: [0, 1, 2, 3, 2, 3] for slicer in SLICERS}} for seed in raw}
    lines = bench.cycle_lines(raw, logic, trims)
    assert lines[0] == "# cycles a seed: raw 8.0, table 10.0, trim 4.0, plus 5.0, minus 5.0, total 32.0"
    assert lines[1] == "# logic visited 40 codes, 10 of them extended from the turn"


class RecordingSeed:
    """Stands in for a seed's runs: each trip is 0.5 mV above its search's guess."""

    def __init__(self):
        self.runs = {}

    def search(self, name, codes, searches):
        self.runs[name] = (codes, searches)
        return {slicer: {"trip_mv": 1000 * searches[slicer].guess + 0.5} for slicer in SLICERS}, 4


@pytest.mark.parametrize("pooled, step", [(None, 0.015 / 7.5), (1.75e-3, 1.75e-3)])
def test_trimmed_guesses_follow_the_step(pooled, step):
    decisions = {0: (1, True), 7: (1, True), 8: (0, True), 30: (0, False)}
    raw = {"raw": {slicer: {"trip_mv": -15.0} for slicer in SLICERS},
           "decisions": dict.fromkeys(SLICERS, decisions)}
    trims = dict.fromkeys(SLICERS, 8) | {"err": 7}
    seed = RecordingSeed()
    result = bench.trimmed(seed, trims, -2, raw, pooled)
    # the trim search follows the local step either way
    assert seed.runs["trim"][1]["even_up"].guess == pytest.approx(-0.015 + 8 * 0.015 / 7.5)
    assert seed.runs["trim"][1]["even_up"].resolution == search.TRIM_RESOLUTION
    assert result["plus"]["codes"]["even_up"] == 6 and result["minus"]["codes"]["err"] == 9
    residual = result["residual"]["even_up"]["trip_mv"] / 1000
    assert seed.runs["plus"][1]["even_up"].guess == pytest.approx(residual - 2 * step)
    assert seed.runs["minus"][1]["err"].guess == pytest.approx(result["residual"]["err"]["trip_mv"] / 1000 + 2 * step)
    assert result["cycles"] == {"trim": 4, "plus": 4, "minus": 4}


def test_a_run_without_operating_point_fails(tmp_path, monkeypatch):
    seed = object.__new__(bench.Seed)
    seed.seed, seed.folder = 3, tmp_path
    log = search_log(TRIPS)
    monkeypatch.setattr(bench.cornerlib, "run_ngspice", lambda *args, **kwargs: log)
    with pytest.raises(bench.BenchError, match="seed 3, raw: no operating point"):
        seed.run("raw", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), [])
    log = f"{search.OPERATING_POINT}\n" + log
    assert seed.run("raw", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), []) == log


def test_trimmed_without_h1_skips_the_side_runs():
    raw = {"raw": {slicer: {"trip_mv": 3.0} for slicer in SLICERS},
           "decisions": dict.fromkeys(SLICERS, {0: (0, True), -1: (1, True)})}
    seed = RecordingSeed()
    result = bench.trimmed(seed, dict.fromkeys(SLICERS, -1), 0, raw)
    assert result["plus"] is None and result["minus"] is None and list(seed.runs) == ["trim"]


def test_seed_ranges():
    assert bench.seeds_of("1-20") == range(1, 21)
    assert bench.seeds_of("7") == range(7, 8)
    for text in ("5-2", "a-b", ""):
        with pytest.raises(Exception):
            bench.seeds_of(text)


# ----------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------

def test_first_cross_follows_the_deck_clock():
    params = {line.split()[1]: line.split()[3] for line in search.DECK.read_text().splitlines()
              if line.startswith(".param ")}
    period, delay, edge = (float(params[name].rstrip("p")) * 1e-12 for name in ("period", "ck_delay", "ck_edge"))
    assert search.PERIOD == pytest.approx(period)
    assert search.FIRST_CROSS == pytest.approx(delay + edge / 2)


# ----------------------------------------------------------------------
# Operating point retried with gmin stepping
# ----------------------------------------------------------------------

def test_deck_sets_source_stepping_unless_told():
    first = search.deck("t", "cells.spice", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), ["quit"])
    again = search.deck("t", "cells.spice", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), ["quit"],
                        source_stepping=False)
    assert search.SOURCE_STEPPING in first.splitlines()
    assert search.SOURCE_STEPPING not in again.splitlines()
    assert "noopiter" not in search.DECK.read_text()


@pytest.mark.parametrize("log, failed", [
    ("Note: Starting source stepping\nWarning: source stepping failed\nError: Transient op failed\n", True),
    ("Note: Starting source stepping\nNote: Source stepping completed\nInitial Transient Solution\n", False),
    ("Error: Transient op failed, timestep too small at 3 ns\n", False)])
def test_operating_point_failed(tmp_path, log, failed):
    (tmp_path / "trim.log").write_text(log)
    assert bench.operating_point_failed(tmp_path / "trim.log") is failed
    assert bench.operating_point_failed(tmp_path / "missing.log") is False


class _Corner:
    vdd = 0.7


def _seed(tmp_path):
    seed = object.__new__(bench.Seed)
    seed.corner, seed.seed, seed.folder = _Corner(), 1, tmp_path
    return seed


def test_run_retries_a_failed_operating_point(tmp_path, monkeypatch):
    decks = []

    def run_ngspice(folder, name, deck, minutes=20, marker="run_end", outputs=()):
        decks.append((name, deck))
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("Warning: source stepping failed\n")
            raise bench.cornerlib.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return "Initial Transient Solution\nrun_end\n"

    monkeypatch.setattr(bench.cornerlib, "run_ngspice", run_ngspice)
    log = _seed(tmp_path).run("trim", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), ["quit"])
    assert "Initial Transient Solution" in log
    assert [name for name, _ in decks] == ["trim", "trim_gmin"]
    assert search.SOURCE_STEPPING in decks[0][1] and search.SOURCE_STEPPING not in decks[1][1]


def test_run_does_not_retry_other_failures(tmp_path, monkeypatch):
    def run_ngspice(folder, name, deck, minutes=20, marker="run_end", outputs=()):
        (folder / f"{name}.log").write_text("Error: timestep too small at 2 ns\n")
        raise bench.cornerlib.SimulationError(f"{name}: timestep too small")

    monkeypatch.setattr(bench.cornerlib, "run_ngspice", run_ngspice)
    with pytest.raises(bench.cornerlib.SimulationError):
        _seed(tmp_path).run("trim", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), ["quit"])


def test_a_retry_that_fails_again_fails(tmp_path, monkeypatch):
    def run_ngspice(folder, name, deck, minutes=20, marker="run_end", outputs=()):
        (folder / f"{name}.log").write_text("Warning: source stepping failed\n")
        raise bench.cornerlib.SimulationError(f"{name}: Transient op failed")

    monkeypatch.setattr(bench.cornerlib, "run_ngspice", run_ngspice)
    with pytest.raises(bench.cornerlib.SimulationError, match="trim_gmin"):
        _seed(tmp_path).run("trim", dict.fromkeys(SLICERS, 0), dict.fromkeys(SLICERS, 0.0), ["quit"])
