# ----------------------------------------------------------------------
# test_loop.py   Pattern, search and measures of the loop bench
# ----------------------------------------------------------------------

import importlib.util
import json
import types
import pathlib

import numpy as np
import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop.py"


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Pattern and codes
# ----------------------------------------------------------------------
def test_layout_histories(loop):
    fixed, cases, count = loop.layout()
    assert len(cases) == 8
    assert {(case.phase, case.slicer, case.decision) for case in cases} == {
        (phase, slicer, decision) for phase in ("even", "odd") for slicer in ("up", "lo") for decision in (0, 1)}
    tests = {case.slot for case in cases}
    assert max(tests) < count
    for case in cases:
        # sampled on its own phase, behind a strong select on the other one
        assert loop.slot_phase(case.slot) == case.phase
        select = fixed[case.slot - 1]
        assert abs(select) == loop.STRONG
        assert (select > 0) == (case.slicer == "up")
        # and a strong slot on its own phase with the other decision
        assert fixed[case.slot - 2] == (-loop.STRONG if case.decision else loop.STRONG)
    assert [case.number for case in cases] == list(range(1, 9))
    assert [(case.phase, case.slicer, case.decision) for case in cases[:4]] == [
        ("even", "up", 1), ("even", "up", 0), ("even", "lo", 1), ("even", "lo", 0)]
    assert not tests & set(fixed)
    assert set(fixed) | tests == set(range(count))


def test_timing_tail(loop):
    fixed, cases, count = loop.layout()
    tail, total = loop.timing_tail(fixed, count)
    assert total == count + 2 + loop.NO_DATA
    assert [tail[slot] for slot in range(count, count + 2)] == [loop.STRONG, -loop.STRONG]
    assert all(tail[slot] == 0.0 for slot in range(count + 2, total))
    assert all(tail[slot] == fixed[slot] for slot in fixed)


def test_source_pwl(loop):
    text = loop.source_pwl([0.0, 0.1, 0.1, -0.1], 4)
    points = [(float(time[:-1]) * 1e-12, float(value[:-1]) * 1e-3)
              for time, value in zip(text.split()[::2], text.split()[1::2])]
    assert points[0] == (0.0, 0.0)
    times = [time for time, _ in points]
    assert times == sorted(times)
    # each change is a ramp centred half a UI ahead of the slot centre
    centre = loop.edge_time(1) + loop.SLOT_LEAD - loop.UI / 2
    assert points[1][0] == pytest.approx(centre - loop.RAMP / 2, abs=1e-15)
    assert points[2] == (pytest.approx(centre + loop.RAMP / 2, abs=1e-15), pytest.approx(0.1))
    assert points[-1] == (pytest.approx(loop.edge_time(5), abs=1e-15), pytest.approx(-0.1))
    assert len(points) == 6
    flat = loop.source_pwl([0.0] * 3, 3).split()
    assert len(flat) == 4 and float(flat[2][:-1]) > 0


def test_code_nets(loop):
    assert loop.code_nets(5, 7) == ["vss", "vss", "vss", "vss", "vdd", "vss", "vdd"]
    assert loop.code_nets(-9, 7) == ["vdd", "vss", "vss", "vdd", "vss", "vss", "vdd"]
    assert loop.code_nets(127, 8)[1:] == ["vdd"] * 7
    with pytest.raises(loop.BenchError):
        loop.code_nets(64, 7)


def test_lane_codes(loop, tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"corners": {"ss": {"h1": -9, "dlev": 74, "err": 65}}}))
    codes = loop.lane_codes("ss", path)
    assert codes == {"even_up": -9, "even_lo": 9, "odd_up": -9, "odd_lo": 9, "err": 65}
    with pytest.raises(loop.BenchError, match="no row"):
        loop.lane_codes("ff", path)
    path.write_text(json.dumps({"corners": {"ss": {"h1": 1.5, "err": 3}}}))
    with pytest.raises(loop.BenchError, match="whole"):
        loop.lane_codes("ss", path)
    path.write_text("{")
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.lane_codes("ss", path)


def test_lane_codes_committed_table(loop):
    codes = loop.lane_codes("tt")
    assert codes["even_up"] == -codes["even_lo"] == codes["odd_up"]


# ----------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------
def test_crossing(loop):
    t = np.linspace(0, 10e-12, 11)
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert loop.crossing(t, v, 0.5, True, 0) == pytest.approx(1.5e-12)
    assert loop.crossing(t, v, 0.5, False, 0) == pytest.approx(3.5e-12)
    assert loop.crossing(t, v, 0.5, True, 2e-12) == pytest.approx(5.5e-12)
    assert loop.crossing(t, v, 0.5, True, 2e-12, before=5e-12) is None
    assert loop.crossing(t, v, 0.5, True, 7e-12) is None


def test_value_and_peak(loop):
    t = np.linspace(0, 4e-12, 5)
    v = np.array([0.0, 1.0, -1.0, 2.0, 0.0])
    assert loop.value_at(t, v, 0.5e-12) == pytest.approx(0.5)
    with pytest.raises(loop.BenchError):
        loop.value_at(t, v, 5e-12)
    assert loop.peak_to_peak(t, v, 0.5e-12, 3.5e-12) == pytest.approx(3.0)
    assert loop.peak_to_peak(t, v, 1.25e-12, 1.75e-12) == pytest.approx(1.0)
    with pytest.raises(loop.BenchError):
        loop.peak_to_peak(t, v, 1e-12, 6e-12)


def peaking_step(t, start, tau, ratio, final=0.1, rise=2e-12):
    """Step response of a stage with zero k tau and pole tau, behind a short rise."""
    after = np.clip(t - start, 0, None)
    ideal = np.where(t < start, 0.0, final * (1 + (ratio - 1) * np.exp(-after / tau)))
    kernel = np.exp(-np.arange(0, 10 * rise, t[1] - t[0]) / rise)
    return np.convolve(ideal, kernel / kernel.sum(), "full")[:t.size]


def test_lagged_undoes_peaking(loop):
    t = np.arange(0, 600e-12, 0.25e-12)
    raw = peaking_step(t, 50e-12, 12e-12, 3.5)
    flat = loop.lagged(t, raw, (12e-12, 3.5))
    late = t > 80e-12
    assert np.max(np.abs(flat[late] - 0.1)) < 1e-3
    assert np.array_equal(loop.lagged(t, raw, (0.0, 1.0)), raw)


def test_fit_lag(loop):
    t = np.arange(0, 600e-12, 0.25e-12)
    raw = peaking_step(t, 50e-12, 12e-12, 3.5)
    tau, ratio, error = loop.fit_lag(t, raw, 50e-12)
    assert error < 1e-3
    assert tau == pytest.approx(12e-12, rel=0.05)
    assert ratio == pytest.approx(3.5, rel=0.05)

    # a plain first-order step needs no lag
    plain = np.where(t < 50e-12, 0.0, 0.1 * (1 - np.exp(-np.clip(t - 50e-12, 0, None) / 5e-12)))
    assert loop.fit_lag(t, plain, 50e-12)[1] == pytest.approx(1.0)
    with pytest.raises(loop.BenchError):
        loop.fit_lag(t, raw, 400e-12)


def test_lag_network(loop):
    assert loop.lag_network((0.0, 1.0)) == "elag     shaped 0 data 0 1"
    lines = loop.lag_network((10e-12, 3.0)).splitlines()
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line[0] in "rc"}
    capacitance = values["clag"]
    # zero at the shunt's time constant, pole at the whole network's
    assert values["rlagz"] * capacitance == pytest.approx(10e-12)
    assert (values["rlag"] + values["rlagz"]) * capacitance == pytest.approx(30e-12)


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
WRNODEV = """* Intermediate Transient Solution
* Circuit: kiebitz-rx loop bench
* Recorded at simulation time: 0
.ic v(vdd) = 0.7
.ic v(xdfe.xeven.xup.outp) = -1.25e-05
.ic v(ck0) = 0
"""


def test_nodeset_lines(loop):
    lines = loop.nodeset_lines(WRNODEV).splitlines()
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(xdfe.xeven.xup.outp)=-1.25e-05", ".nodeset v(ck0)=0"]


@pytest.mark.parametrize("line", [".ic v(vdd) = 0.7x", ".ic v(vdd) 0.7", ".ic i(vdd) = 0.7", ".ic v(vdd) = nan",
                                  "v(vdd) = 0.7", ".ic v(vdd) = "])
def test_nodeset_lines_garbled(loop, line):
    with pytest.raises(loop.BenchError, match="unreadable"):
        loop.nodeset_lines(WRNODEV + line + "\n")


def test_nodeset_lines_empty(loop):
    with pytest.raises(loop.BenchError, match="no node"):
        loop.nodeset_lines("* Intermediate Transient Solution\n\n")


def test_operating_point_deck(loop):
    deck = "title\n.include levels.spice\nr1 a 0 1\n.control\ntran 1p 2p\nwrdata w.txt v(a)\n.endc\n.end\n"
    op = loop.operating_point_deck(deck, "op.ic")
    assert op.startswith("title\n.include levels.spice\nr1 a 0 1\n.control\n")
    control = op[op.index(".control"):].splitlines()
    assert control == [".control", "option klu", "op", "wrnodev op.ic", "echo run_end", ".endc", ".end"]
    assert "tran" not in op and "wrdata" not in op
    with pytest.raises(loop.BenchError, match="control"):
        loop.operating_point_deck("title\nr1 a 0 1\n.end\n", "op.ic")


def test_bench_deck_nodeset(loop):
    codes = loop.lane_codes("tt")
    plain = loop.bench_deck("0p 0m", (0.0, 1.0), codes, 1e-9, "w.txt")
    seeded = loop.bench_deck("0p 0m", (0.0, 1.0), codes, 1e-9, "w.txt", nodeset="n.spice")
    assert ".include n.spice" not in plain
    assert ".options method=gear maxord=2 rshunt=1e10 abstol=1e-11\n" in plain
    assert seeded == plain.replace(".include levels.spice\n", ".include levels.spice\n.include n.spice\n")


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------
def test_bracket(loop):
    assert loop.bracket([]) == (None, None)
    assert loop.bracket([(1e-3, 1), (-2e-3, 0), (3e-3, 1), (-5e-3, 0)]) == (-2e-3, 1e-3)
    assert loop.bracket([(1e-3, 1), (2e-3, 1)]) == (None, 1e-3)
    # overlapping decisions: the overlap is searched
    assert loop.bracket([(1e-3, 1), (2e-3, 0)]) == (1e-3, 2e-3)


def test_first_guess(loop):
    assert loop.first_guess(0) == 0
    assert loop.first_guess(-9) == pytest.approx(-9 * loop.STEP_GUESS)


def test_overlap(loop):
    assert loop.overlap([(1e-3, 1), (-2e-3, 0)]) == 0
    assert loop.overlap([(1e-3, 1), (2.5e-3, 0), (3e-3, 1)]) == pytest.approx(1.5e-3)
    assert loop.overlap([(1e-3, 1)]) == 0


def test_next_targets(loop):
    first = loop.next_targets([], -20e-3)
    assert first == pytest.approx([-20e-3 - loop.FIRST_SPAN, -20e-3 + loop.FIRST_SPAN])
    assert loop.next_targets([], 0.0) == pytest.approx([-loop.FIRST_SPAN, loop.FIRST_SPAN])
    # a bracket of the first run leaves the next one within the fine width
    thirds = loop.next_targets([(-loop.FIRST_SPAN, 0), (loop.FIRST_SPAN, 1)], 0.0)
    assert thirds[1] - thirds[0] < 0.95 * loop.FINE_WIDTH
    # and so does a step out of a missed one
    assert loop.COARSE_STEP / 3 < 0.95 * loop.FINE_WIDTH
    assert loop.next_targets([(-3e-3, 0), (3e-3, 1)], 0.0) == pytest.approx([-1e-3, 1e-3])
    below = loop.next_targets([(-3e-3, 1), (3e-3, 1)], 0.0)
    assert below == pytest.approx([-3e-3 - loop.COARSE_STEP, -3e-3 - 2 * loop.COARSE_STEP])
    above = loop.next_targets([(-3e-3, 0), (3e-3, 0)], 0.0)
    assert above == pytest.approx([3e-3 + loop.COARSE_STEP, 3e-3 + 2 * loop.COARSE_STEP])


def test_solve_levels(loop):
    response = {-1: 0.01, 0: 0.8, 1: 0.1, 2: 0.02}
    fixed = {0: 0.1, 1: -0.1, 3: 0.1, 5: -0.1}
    tests = [2, 4]
    targets = {2: 5e-3, 4: -7e-3}
    offsets = {2: 1e-3, 4: -2e-3}
    levels = loop.solve_levels(fixed, tests, targets, response, offsets, 6)
    for slot in tests:
        assert loop.predicted(levels, slot, response) + offsets[slot] == pytest.approx(targets[slot], abs=1e-9)
    assert [levels[slot] for slot in fixed] == [fixed[slot] for slot in fixed]


# ----------------------------------------------------------------------
# Decisions and figures
# ----------------------------------------------------------------------
def ramp(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


def synthetic_run(loop, case, rising, late_mux=False, stuck=False):
    """A run in which the case's slicer decides 10 ps after its clock."""
    vdd = 0.7
    t = np.linspace(0, 800e-12, 8001)
    clock = loop.edge_time(case.slot) + 25e-12
    prefix = f"xdfe.x{case.phase}.x{case.slicer}"
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    falling = ramp(t, clock + 5e-12, 10e-12, vdd, 0.0) - ramp(t, clock + loop.UI, 5e-12, 0.0, -vdd)
    still = np.full_like(t, vdd)
    q = ramp(t, clock + 14e-12, 4e-12, start, end)
    decision_start = clock + (20e-12 if not late_mux else 70e-12)
    decision = ramp(t, decision_start, 4e-12, start, end)
    if stuck:
        decision = np.full_like(t, start)
    run = {"t": t, "v(vdd)": np.full_like(t, vdd),
           f"v({prefix}.outn)": falling if rising else still,
           f"v({prefix}.outp)": still if rising else falling,
           f"v(xdfe.x{case.phase}.{case.slicer}_q)": q,
           "v(d_even)": decision, "v(d_odd)": decision}
    return run, clock


def test_read_timing(loop):
    case = loop.Case(1, "even", "up", 1, 6)
    run, clock = synthetic_run(loop, case, True)
    timing = loop.read_timing(run, case, clock)
    assert timing.right
    assert timing.strongarm == pytest.approx(10e-12, abs=0.05e-12)
    assert timing.sr_latch == pytest.approx(6e-12, abs=0.05e-12)
    assert timing.mux_data_to_q == pytest.approx(6e-12, abs=0.05e-12)
    assert timing.fall == pytest.approx(6e-12, abs=0.05e-12)

    case = loop.Case(2, "odd", "lo", 0, 7)
    run, clock = synthetic_run(loop, case, False)
    assert loop.read_timing(run, case, clock).right


def test_read_timing_wrong(loop):
    case = loop.Case(1, "even", "up", 1, 6)
    run, clock = synthetic_run(loop, case, True, stuck=True)
    timing = loop.read_timing(run, case, clock)
    assert not timing.right and "no decision edge" in timing.reason

    # a decision that goes the other way has no edge in the expected direction
    run, clock = synthetic_run(loop, case, False)
    assert not loop.read_timing(run, case, clock).right


def test_figures_count_wrong_decisions(loop):
    cases = [loop.Case(number, "even", "up", 1, 2 * number + 4) for number in (1, 2)]
    timings = {1: loop.Timing(True, 12e-12, 5e-12, 14e-12, 6e-12),
               2: loop.Timing(False, reason="no decision edge within the phase")}
    setups = {1: 2e-12, 2: 3e-12}
    lines = loop.figures_of(cases, {("even", "up"): -4e-3}, {1: 10e-3, 2: 10.2e-3}, timings, setups, 0.5e-3)
    assert lines["wrong_decisions"] == 1
    assert lines["slack_ps"] == pytest.approx(62.5 - 12 - 5 - 2)
    assert lines["worst_case"] == 1
    assert lines["mux_latch_max_ps"] == pytest.approx(2)
    assert lines["kick_mv"] == pytest.approx(0.5)
    assert lines["trip_even_up_mv"] == pytest.approx(-4)

    timings[1] = loop.Timing(False, reason="edges out of order")
    lines = loop.figures_of(cases, {}, {1: 10e-3, 2: 10e-3}, timings, {}, 0.5e-3)
    assert lines["wrong_decisions"] == 2
    assert lines["slack_ps"] == pytest.approx(-62.5)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def fake_ngspice(loop, failures):
    """A stand-in for run_ngspice that fails with the given messages, then writes flat waves."""
    calls = []

    def run(folder, name, deck, outputs=()):
        if name.endswith("_op"):
            assert "wrnodev" in deck and "tran" not in deck
            (folder / outputs[0]).write_text(WRNODEV)
            return ""
        calls.append((name, deck))
        if len(calls) <= len(failures):
            raise loop.cornerlib.SimulationError(f"{name}: {failures[len(calls) - 1]}")
        names = loop.probes()
        rows = [" ".join(["time"] + names)] + [" ".join([f"{time:.3e}"] + ["0.7"] * len(names))
                                              for time in (0.0, 1e-9)]
        (folder / outputs[0]).write_text("\n".join(rows) + "\n")
        return ""
    return run, calls


def test_simulate_retries_a_stalled_run(loop, tmp_path, monkeypatch):
    run, calls = fake_ngspice(loop, ["doAnalyses: TRAN:  Timestep too small; time = 3.185e-10"])
    monkeypatch.setattr(loop.cornerlib, "run_ngspice", run)
    bench = loop.Bench(types.SimpleNamespace(folder=tmp_path), loop.lane_codes("tt"))
    result = bench.simulate([0.0] * 4, "search1")
    assert bench.retries == 1 and bench.runs == 1
    assert [name for name, _ in calls] == ["loop_search1", "loop_search1_fine"]
    assert f"0 {loop.TIME_LIMIT * 1e12:.1f}p" in calls[0][1]
    assert f"0 {loop.FINER_LIMITS[0] * 1e12:.1f}p" in calls[1][1]
    assert all(f".include {loop.NODESET_FILE}" in deck for _, deck in calls)
    assert (tmp_path / loop.NODESET_FILE).read_text().startswith(".nodeset v(vdd)=0.7")
    assert result["t"][-1] == pytest.approx(1e-9)

    # the rest of the corner keeps the shorter step
    bench.simulate([0.0] * 4, "search2")
    assert calls[-1][0] == "loop_search2"
    assert f"0 {loop.FINER_LIMITS[0] * 1e12:.1f}p" in calls[-1][1]


def test_simulate_solves_each_start_once(loop, tmp_path, monkeypatch):
    operating_points = []
    run, calls = fake_ngspice(loop, [])

    def counting(folder, name, deck, outputs=()):
        if name.endswith("_op"):
            operating_points.append(deck)
        return run(folder, name, deck, outputs)
    monkeypatch.setattr(loop.cornerlib, "run_ngspice", counting)
    bench = loop.Bench(types.SimpleNamespace(folder=tmp_path), loop.lane_codes("tt"))
    bench.simulate([-0.1, 0.0, 0.1], "search1")
    bench.simulate([-0.1, 0.1, 0.0], "search2")
    assert len(operating_points) == 1
    # a run that starts from another level solves its own point
    bench.simulate([0.1, 0.0, 0.0], "search3")
    assert len(operating_points) == 2
    assert "pwl(0.000p 100.0000m" in operating_points[1]
    assert len(calls) == 3


def test_simulate_passes_other_failures(loop, tmp_path, monkeypatch):
    run, calls = fake_ngspice(loop, ["the run never printed run_end"])
    monkeypatch.setattr(loop.cornerlib, "run_ngspice", run)
    bench = loop.Bench(types.SimpleNamespace(folder=tmp_path), loop.lane_codes("tt"))
    with pytest.raises(loop.cornerlib.SimulationError, match="run_end"):
        bench.simulate([0.0] * 4, "search1")
    assert len(calls) == 1

    # each shorter step is tried once, then the stall is passed on
    run, calls = fake_ngspice(loop, ["Timestep too small"] * 5)
    monkeypatch.setattr(loop.cornerlib, "run_ngspice", run)
    with pytest.raises(loop.cornerlib.SimulationError):
        bench.simulate([0.0] * 4, "search2")
    assert len(calls) == 1 + len(loop.FINER_LIMITS)
    assert bench.time_limit == loop.FINER_LIMITS[-1]
    with pytest.raises(loop.cornerlib.SimulationError):
        bench.simulate([0.0] * 4, "search3")
    assert len(calls) == 2 + len(loop.FINER_LIMITS)


def fake_operating_point(loop, monkeypatch):
    decks = []

    def run(folder, name, deck, outputs=()):
        decks.append((name, deck))
        (folder / outputs[0]).write_text(WRNODEV)
        return ""
    monkeypatch.setattr(loop.cornerlib, "run_ngspice", run)
    return decks


def test_setup_search_retries_a_stall(loop, tmp_path, monkeypatch):
    operating_points = fake_operating_point(loop, monkeypatch)
    decks = []

    def run_deck(folder, deck, overrides=None, tag=None, outputs=(), marker=None):
        decks.append(pathlib.Path(deck).read_text())
        assert overrides == {"tsa": "8.000p"}
        if len(decks) == 1:
            raise loop.cornerlib.SimulationError("loop_setup: doAnalyses: TRAN:  Timestep too small")
        figures = {f"setup_ps_{number}": float(number) for number in range(1, 9)}
        figures.update({f"found_{number}": 1.0 for number in range(1, 9)})
        return figures
    monkeypatch.setattr(loop.cornerlib, "run_deck", run_deck)
    setups = loop.setup_search(types.SimpleNamespace(folder=tmp_path), 8e-12)
    assert setups[3] == pytest.approx(3e-12)
    assert "357.5p 0 2.0p" in decks[0] and "357.5p 0 1.5p" in decks[1]
    assert [name for name, _ in operating_points] == ["loop_setup_op"]
    assert "alterparam" not in operating_points[0][1] and "wrnodev" in operating_points[0][1]
    assert all(f".include levels.spice\n.include {loop.SETUP_NODESET_FILE}\n" in deck for deck in decks)
    assert (tmp_path / loop.SETUP_NODESET_FILE).read_text().count(".nodeset") == 3


def test_setup_search_bracket_left(loop, tmp_path, monkeypatch):
    fake_operating_point(loop, monkeypatch)
    def run_deck(folder, deck, overrides=None, tag=None, outputs=(), marker=None):
        figures = {f"setup_ps_{number}": 1.0 for number in range(1, 9)}
        figures.update({f"found_{number}": 1.0 for number in range(1, 9)})
        figures["found_5"] = 0.0
        return figures
    monkeypatch.setattr(loop.cornerlib, "run_deck", run_deck)
    with pytest.raises(loop.BenchError, match="case 5"):
        loop.setup_search(types.SimpleNamespace(folder=tmp_path), 8e-12)
