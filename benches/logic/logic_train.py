# ----------------------------------------------------------------------
# logic_train.py   One traced bring-up of rx_logic on a case
# ----------------------------------------------------------------------

import json
import os
import pathlib

import cocotb

from logic_lane import FREEZE, PLANTED, SLICERS, Bench, LaneModel, bring_up, load_case, write_json
from logic_results import FLAGS

from kiebitz.lanemodel import LaneModelError

TRACE_COLUMNS = ["word_clock", "h1", "dlev", *SLICERS]


@cocotb.test()
async def train(dut):
    request = json.loads(pathlib.Path(os.environ["LOGIC_TRAIN"]).read_text())
    case = load_case(request["case"])
    offsets = PLANTED if request["planted"] else {}
    model = LaneModel(case, offsets=offsets, seed=request["seed"])
    try:
        best, best_error = model.best_codes(), None
    except LaneModelError as error:
        best, best_error = None, str(error)

    bench = Bench(dut, model)
    await bench.start()
    outcome = await bring_up(bench, control=FREEZE, trace=True)
    status = outcome["status"]

    write_json(request["out"], {
        "generated": "benches/logic.py train: rx_logic in Icarus, closed around the lane model",
        "case": request["case"],
        "case_generated": case.generated,
        "corner": case.corner,
        "seed": request["seed"],
        "planted_offsets_v": offsets,
        "ended": outcome["ended"],
        "state": status["state"],
        "ready": status["ready"],
        "flags": {name: status["flags"][name] for name in FLAGS},
        "train_clocks": outcome["train_clocks"],
        "calibration_end_clock": outcome["cal_end"],
        "end_clock": outcome["clocks"],
        "codes": outcome["codes"],
        "best_codes": best,
        "best_codes_error": best_error,
        "trace": {"columns": TRACE_COLUMNS, "rows": outcome["trace"]},
    })
