# ----------------------------------------------------------------------
# test_loop.py   Pattern, search and measures of the loop bench
# ----------------------------------------------------------------------

import importlib.util
import json
import shutil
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
def test_bench_deck(loop):
    codes = loop.lane_codes("tt")
    deck = loop.bench_deck("0p 0m", (0.0, 1.0), codes, 1e-9, "w.txt")
    assert "vdata    data 0 pwl(0p 0m)" in deck
    assert ".options method=gear maxord=2 rshunt=1e10 abstol=1e-11\n.control\n" in deck
    assert "tran 0.5p 1000.0p 0 2.0p" in deck
    netlist = loop.dfe_netlist("bdata data 0 v=0", (0.0, 1.0), codes)
    assert deck.startswith(netlist.replace("bdata data 0 v=0", "vdata    data 0 pwl(0p 0m)"))
    assert ".control" not in netlist and ".end" not in netlist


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
    assert result["t"][-1] == pytest.approx(1e-9)

    # the rest of the corner keeps the shorter step
    bench.simulate([0.0] * 4, "search2")
    assert calls[-1][0] == "loop_search2"
    assert f"0 {loop.FINER_LIMITS[0] * 1e12:.1f}p" in calls[-1][1]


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


# ----------------------------------------------------------------------
# One-run search
# ----------------------------------------------------------------------
def test_next_probe(loop):
    step = loop.SEARCH_STEP
    assert loop.next_probe([], -4e-3) == pytest.approx(-4e-3)
    # decided 1: the trip lies below; two single steps, then the steps double
    assert loop.next_probe([(-4e-3, 1)], -4e-3) == pytest.approx(-4e-3 - step)
    assert loop.next_probe([(-4e-3, 1), (-4e-3 - step, 1)], 0.0) == pytest.approx(-4e-3 - 2 * step)
    three = [(-4e-3, 1), (-4e-3 - step, 1), (-4e-3 - 2 * step, 1)]
    assert loop.next_probe(three, 0.0) == pytest.approx(-4e-3 - 4 * step)
    # decided 0: above
    assert loop.next_probe([(2e-3, 0)], 2e-3) == pytest.approx(2e-3 + step)
    assert loop.next_probe([(2e-3 + step, 0), (2e-3, 0)], 0.0) == pytest.approx(2e-3 + 2 * step)
    # a single step leaves room for the landing error within the fine width
    assert step + 0.4e-3 <= loop.FINE_WIDTH
    # bracketed: halves, whatever the order of the points
    assert loop.next_probe([(1e-3, 0), (4e-3, 1)], 0.0) == pytest.approx(2.5e-3)
    assert loop.next_probe([(4e-3, 1), (1e-3, 0)], 0.0) == pytest.approx(2.5e-3)


def test_next_probe_converges(loop):
    for trip in (-7.3e-3, -0.4e-3, 0.2e-3, 6.1e-3):
        points = []
        while not loop.searched(points):
            target = loop.next_probe(points, 0.0)
            points.append((target, int(target > trip)))
            assert len(points) <= loop.SEARCH_PROBES
        low, high = loop.bracket(points)
        assert low <= trip <= high and high - low <= loop.FINE_WIDTH


def test_searched(loop):
    assert not loop.searched([])
    assert not loop.searched([(1e-3, 1), (2e-3, 1)])
    assert not loop.searched([(0.0, 0), (loop.FINE_WIDTH * 1.01, 1)])
    assert loop.searched([(0.0, 0), (loop.FINE_WIDTH * 0.99, 1)])
    assert loop.searched([(loop.FINE_WIDTH * 0.99, 1), (0.0, 0)])


def test_mirrored_guess(loop):
    points = [(-3e-3, 0), (-1e-3, 1)]
    assert loop.mirrored_guess(1, -1, points, 9e-3) == pytest.approx(2e-3)
    assert loop.mirrored_guess(-1, 1, [(3e-3, 1), (1e-3, 0)], 9e-3) == pytest.approx(-2e-3)
    assert loop.mirrored_guess(0, 0, points, 9e-3) == pytest.approx(2e-3)
    # an open bracket leaves the guess
    assert loop.mirrored_guess(1, -1, [(-3e-3, 0), (-1e-3, 0)], 9e-3) == pytest.approx(9e-3)
    with pytest.raises(loop.BenchError, match="mirrored"):
        loop.mirrored_guess(2, -1, points, 9e-3)


def test_next_case(loop):
    _, cases, _ = loop.layout()
    order = sorted(cases, key=lambda case: case.slot)
    numbers = {case.number for case in order}
    first = loop.next_case(order, 0, numbers, set())
    assert (first.phase, first.slicer, first.decision, first.slot) == ("even", "up", 1, 2)
    second = loop.next_case(order, 1, numbers, {first.number})
    assert second.phase == "odd" and second.slot == 5
    # the next pending case after the last one on that phase
    after = loop.next_case(order, 2, numbers, set(), last=first.number)
    assert after.phase == "even" and after.number != first.number and after.slot == 8
    # a case in flight is passed over, and a pending one taken from any turn
    even = [case.number for case in order if case.phase == "even"]
    chosen = loop.next_case(order, 4, {even[0], even[3]}, {even[3]}, last=even[1])
    assert chosen.number == even[0] and chosen.slot == 14
    # nothing pending: the next in turn runs as a filler
    assert loop.next_case(order, 4, set(), set(), last=even[1]).number == even[2]
    with pytest.raises(loop.BenchError, match="phase"):
        loop.next_case(order, 4, numbers, set(), last=second.number)


def test_slot_sources_follow_the_pwl(loop):
    levels = [-0.1, 0.1, 4e-3, 0.1, -0.1, -6e-3] + [0.0] * 20
    text = loop.slot_sources(levels)
    assert text.count("vlevel") == loop.WINDOWS and text.count("bdata") == 1
    times = np.arange(0.0, loop.edge_time(len(levels)), 0.5e-12)

    def pwl(points):
        words = points.split()
        return np.interp(times, [float(word[:-1]) * 1e-12 for word in words[::2]],
                         [float(word[:-1]) * 1e-3 if word.endswith("m") else float(word) for word in words[1::2]])
    expected = pwl(loop.source_pwl(levels, len(levels)))
    total = sum(levels[window] * pwl(loop.window_pwl(window, len(levels))) for window in range(loop.WINDOWS))
    # a source holds the level of its first slot; later slots of that source are zero here
    assert np.allclose(total[times < loop.edge_time(loop.WINDOWS - 1)],
                       expected[times < loop.edge_time(loop.WINDOWS - 1)], atol=1e-9)
    windows = sum(pwl(loop.window_pwl(window, len(levels))) for window in range(loop.WINDOWS))
    assert np.allclose(windows, 1.0)


def test_alterable(loop):
    slot = loop.WINDOWS + 3
    start = loop.slot_boundary(slot) - loop.RAMP / 2
    previous_end = loop.slot_boundary(slot - loop.WINDOWS + 1) + loop.RAMP / 2
    assert loop.alterable(slot, (start + previous_end) / 2)
    assert not loop.alterable(slot, start + 1e-12)
    assert not loop.alterable(slot, previous_end - 1e-12)
    assert loop.alterable(3, loop.slot_boundary(3) - loop.RAMP / 2 - 1e-12)


@pytest.fixture
def pipe_folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def rc_deck(levels):
    return ("pipe test\n" + loop_module().slot_sources(levels) + "\nrload data out 1k\ncload out 0 1f\n"
            ".save v(data) v(out)\n.end\n")


def loop_module():
    spec = importlib.util.spec_from_file_location("loop_bench_pipe", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pipe_run_alters_a_later_slot(loop, pipe_folder):
    levels = [0.1] + [0.0] * 30
    run = loop.PipeRun(pipe_folder, "pipe", rc_deck(levels), loop.edge_time(30), 2e-12, "pipe.txt",
                       ["v(data)", "v(out)"])
    try:
        first = run.run_to(loop.edge_time(3))
        assert first["t"][-1] >= loop.edge_time(3)
        assert loop.value_at(first["t"], first["v(data)"], loop.edge_time(0)) == pytest.approx(0.1)
        run.alter({5: -0.2}, first["t"][-1])
        with pytest.raises(loop.BenchError, match="slot 3"):
            run.alter({3: 0.3}, first["t"][-1])
        second = run.run_to(loop.edge_time(7))
    finally:
        run.close()
    assert loop.value_at(second["t"], second["v(data)"], loop.edge_time(5)) == pytest.approx(-0.2, abs=1e-6)
    assert loop.value_at(second["t"], second["v(data)"], loop.edge_time(6)) == pytest.approx(0.0, abs=1e-6)
    assert "ngspice pipe" in (pipe_folder / "cpu_seconds.txt").read_text()
    assert (pipe_folder / "pipe.log").is_file()


def test_pipe_run_fails_on_a_bad_deck(loop, pipe_folder):
    run = loop.PipeRun(pipe_folder, "broken", "broken\nr1 a 0 1k\n.end\n", 1e-9, 2e-12, "broken.txt",
                       ["v(data)"])
    try:
        with pytest.raises((loop.cornerlib.SimulationError, loop.waves.WaveError)):
            run.run_to(100e-12)
    finally:
        run.close()
    with pytest.raises(loop.BenchError, match="beyond"):
        run.run_to(2e-9)


# ----------------------------------------------------------------------
# Set-up search
# ----------------------------------------------------------------------
def setup_wave(loop, case, probe, setup, holds=True, vdd=0.7):
    """A set-up circuit run whose clock falls setup after the case's data crossing."""
    t = np.linspace(0, 1.6e-9, 16001)
    shift = probe * loop.SETUP_PERIOD
    rise = case.start + shift + 20e-12
    fall = rise + 60e-12
    clock = ramp(t, rise - 5e-12, 10e-12, 0, vdd) - ramp(t, fall - 5e-12, 10e-12, 0, vdd)
    cross = fall - setup
    start, end = (0.0, vdd) if case.rising else (vdd, 0.0)
    data = ramp(t, cross - 5e-12, 10e-12, start, end)
    q_edge = fall + 10e-12 if holds else fall + 80e-12
    q = ramp(t, q_edge - 2e-12, 4e-12, start, end)
    run = {name: np.zeros_like(t) for name in loop.SETUP_VECTORS}
    run.update({"t": t, "v(vdd)": np.full_like(t, vdd), case.clock: clock, case.data: data, case.q: q})
    return run


def test_setup_probe(loop):
    for case in (loop.SETUP_CASES[0], loop.SETUP_CASES[5]):
        setup, holds = loop.setup_probe(setup_wave(loop, case, 2, 3e-12), case, 2)
        assert setup == pytest.approx(3e-12, abs=0.05e-12) and holds
        setup, holds = loop.setup_probe(setup_wave(loop, case, 1, -2e-12), case, 1)
        assert setup == pytest.approx(-2e-12, abs=0.05e-12) and holds
        # q too late for the bound
        assert not loop.setup_probe(setup_wave(loop, case, 1, 3e-12, holds=False), case, 1)[1]


def test_setup_probe_missing_edge(loop):
    case = loop.SETUP_CASES[1]
    run = setup_wave(loop, case, 0, 3e-12)
    run[case.data] = np.full_like(run["t"], 0.7)
    assert loop.setup_probe(run, case, 0) == (None, False)
    # a run that ends before q is read fails
    run = setup_wave(loop, case, 0, 3e-12)
    short = run["t"] < case.hold - 5e-12
    with pytest.raises(loop.BenchError, match="outside the run"):
        loop.setup_probe({name: values[short] for name, values in run.items()}, case, 0)


def test_setup_search_bisects(loop):
    limit = 2.3e-12
    search = loop.SetupSearch(loop.SETUP_CASES[0])
    search.record(-10e-12, True)      # the anchor: set-up -10 ps unshifted
    assert (search.low, search.high) == pytest.approx((2e-12, 22e-12))
    for _ in range(loop.SETUP_PROBES - 1):
        shift = search.shifts[-1]
        setup = -10e-12 + shift
        search.record(setup, setup >= limit)
    assert search.found()
    assert search.high - search.low == pytest.approx(20e-12 / 2 ** (loop.SETUP_PROBES - 1))
    assert limit <= search.setup <= limit + 1.25e-12
    assert len(search.shifts) == loop.SETUP_PROBES + 1


def test_setup_search_bracket_left(loop):
    search = loop.SetupSearch(loop.SETUP_CASES[2])
    search.record(0.0, False)
    for _ in range(loop.SETUP_PROBES - 1):
        search.record(search.shifts[-1], True)
    assert not search.found()           # held everywhere: the limit lies below the bracket
    search = loop.SetupSearch(loop.SETUP_CASES[2])
    search.record(0.0, True)
    for _ in range(loop.SETUP_PROBES - 1):
        search.record(None, False)
    assert not search.found()
    with pytest.raises(loop.BenchError, match="no data edge"):
        loop.SetupSearch(loop.SETUP_CASES[3]).record(None, False)


def test_setup_pwl(loop):
    rising, falling = loop.SETUP_CASES[0], loop.SETUP_CASES[1]
    points = np.array(loop.setup_pwl(rising, [0.0, 5e-12], 0.7, 20e-12))
    expected = [(0.0, 0.7), (122.5e-12, 0.7), (142.5e-12, 0.0), (162.5e-12, 0.0), (167.5e-12, 0.7),
                (367.5e-12, 0.7), (387.5e-12, 0.0), (407.5e-12, 0.0), (412.5e-12, 0.7)]
    assert np.allclose(points, expected, rtol=0, atol=1e-16)
    reset = np.array(loop.setup_pwl(falling, [0.0], 0.7, 20e-12))
    assert np.allclose(reset[1:6], [(5e-12, 0.7), (10e-12, 0.0), (25e-12, 0.0), (30e-12, 0.7), (247.5e-12, 0.7)],
                       rtol=0, atol=1e-16)
    with pytest.raises(loop.BenchError, match="into the one before"):
        loop.setup_pwl(rising, [0.0, 210e-12], 0.7, 20e-12)


def test_setup_pauses(loop):
    pauses = loop.setup_pauses()
    read = {}
    for time, reads in pauses:
        for number, probe in reads:
            case = loop.SETUP_CASES[number - 1]
            assert case.hold + probe * loop.SETUP_PERIOD < time
            # the next probe starts well after the pause, even shifted 40 ps earlier
            assert case.edge + (probe + 1) * loop.SETUP_PERIOD - 40e-12 > time
            assert read.get(number, -1) == probe - 1
            read[number] = probe
    assert read == {number: loop.SETUP_PROBES - 1 for number in range(1, 9)}
    assert [time for time, _ in pauses] == sorted(time for time, _ in pauses)


def test_setup_search_retries_a_stall(loop, tmp_path, monkeypatch):
    calls = []

    def setup_run(corner, text, ramp, limit, tag):
        calls.append((limit, tag))
        assert ".param tsa = 8.000p" in text
        if len(calls) == 1:
            raise loop.cornerlib.SimulationError("loop_setup: doAnalyses: TRAN:  Timestep too small")
        return {number: float(number) for number in range(1, 9)}
    monkeypatch.setattr(loop, "setup_run", setup_run)
    setups = loop.setup_search(types.SimpleNamespace(folder=tmp_path), 8e-12)
    assert setups[3] == 3.0
    assert calls == [(loop.TIME_LIMIT, ""), (loop.FINER_LIMITS[0], "_fine")]

    def failing(corner, text, ramp, limit, tag):
        raise loop.cornerlib.SimulationError("loop_setup: the run never printed run_end")
    monkeypatch.setattr(loop, "setup_run", failing)
    with pytest.raises(loop.cornerlib.SimulationError, match="run_end"):
        loop.setup_search(types.SimpleNamespace(folder=tmp_path), 8e-12)


def test_setup_deck_has_one_ramp_parameter(loop):
    text = (loop.ROOT / "benches" / "loop.sp").read_text()
    assert text.count(".param tsa = 5p") == 1
    assert ".control" not in text and "tran " not in text
    for case in loop.SETUP_CASES:
        assert f"\n{case.source} " in text
