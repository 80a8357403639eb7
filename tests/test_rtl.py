# ----------------------------------------------------------------------
# test_rtl.py   cocotb cases of the logic's modules in Icarus
# ----------------------------------------------------------------------

import pathlib

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "rtl"
BENCH   = ROOT / "benches" / "logic"
BUILD   = ROOT / "build" / "rtl_tests"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

# Each bring-up case takes a few seconds, so each runs as its own test
BRING_UP = ["trains_to_the_equilibrium", "unforceable_phase_sets_its_force_flag",
            "offset_beyond_reach_times_out", "no_data_live_times_out",
            "quiet_far_end_never_converges", "error_threshold_beyond_reach_saturates"]

runners = {}


def run_cases(toplevel, module, case, monkeypatch):
    assert SOURCES, "no sources in rtl/"

    # The runner hands this process's sys.path to the simulator's Python
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.syspath_prepend(str(BENCH))
    monkeypatch.syspath_prepend(str(CASES))

    build = BUILD / toplevel
    if toplevel not in runners:
        runners[toplevel] = get_runner("icarus")
        runners[toplevel].build(sources=SOURCES, hdl_toplevel=toplevel, build_args=["-g2012"], build_dir=build,
                                always=True)
    runner = runners[toplevel]
    results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build,
                          test_dir=build / (case or module), testcase=case)
    total, failed = get_results(results)
    assert total == (1 if case else total) and total > 0, f"{module} ran {total} cases"
    assert failed == 0, f"{failed} of {total} cases of {module} failed"


@pytest.mark.parametrize("toplevel, module, case", [
    ("rx_gearbox",    "gearbox_cases",  None),
    ("rx_prbs_gen",   "prbs_cases",     None),
    ("rx_prbs_check", "check_cases",    None),
    ("rx_codes",      "codes_cases",    None),
    ("rx_logic",      "regs_cases",     None),
    *[("rx_logic",    "bring_up_cases", case) for case in BRING_UP],
])
def test_cases(toplevel, module, case, monkeypatch):
    run_cases(toplevel, module, case, monkeypatch)
