import json
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np

from analog import value
from lane_model import RECAL_INTERVAL, RETRAIN_INTERVAL, RETRAINS, Bench, CheckTimeout
from model import ramp
from model.interface import ModelParams

TRAINING_LIMIT = 6000          # cycles
START_LIMIT = 40               # cycles from an interval write to the search or retraining it starts
SEARCH_LIMIT = 1000
RETRAIN_LIMIT = 6000


class RampBench(Bench):
    """The logic bench's analog side with the read wave worked out for all symbols at once.

    The ramp runs about 140 retrainings, and the symbol-by-symbol sum of
    LaneModel.read_wave took a quarter of each, so every model the bench uses
    gets a vector form of the same sum.
    """

    def __init__(self, dut, params, **options):
        super().__init__(dut, params, **options)
        self.model.read_wave = self.read_wave

    def use(self, params):
        super().use(params)
        self.model.read_wave = self.read_wave

    def read_wave(self, symbols, times):
        return read_wave(self.model.p, symbols, times)


def read_wave(params, symbols, times):
    """LaneModel.read_wave as one array sum: DRAM symbol k starts its edge at k * UI."""
    step = np.asarray(params.read_step, dtype=float)
    levels = np.asarray(params.read_levels_v, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    times = np.asarray(times, dtype=float)
    jumps = levels[symbols[1:]] - levels[symbols[:-1]]
    edges = np.nonzero(jumps)[0]
    v = np.full(times.shape, levels[symbols[0]])
    if edges.size == 0:
        return v
    t = times[None, :] - (edges[:, None] + 1) * params.ui_s
    index = np.clip(t / params.edge_dt_s, 0, step.size - 1)
    responses = np.interp(index, np.arange(step.size), step, left=0.0) * (t >= 0)
    return v + jumps[edges] @ responses


def codes_of(found):
    return {key: found[key] for key in ("zq_pu", "zq_pd", "vref", "dly", "framing", "write_vref")}


@cocotb.test()
async def ramp_run(dut):
    request = json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())
    result_path = Path(os.environ["LOGIC_RESULT"])
    started = time.time()
    result = {}
    try:
        sets = [ModelParams.load(path) for path in request["sets"]]
        plan = request["schedule"]
        events = ramp.schedule(plan["start_c"], plan["stop_c"], plan["rate"], plan["zq_period_s"],
                               plan["retrain_period_s"])
        bench = RampBench(dut, ramp.interpolate(sets, plan["start_c"]), seed=request["seed"])
        await bench.start()
        result = await run_ramp(bench, sets, plan["start_c"], events)
    except CheckTimeout as error:
        result["timeout"] = str(error)
    except Exception:
        result["crashed"] = traceback.format_exc()
    result["wall_s"] = time.time() - started
    result_path.write_text(json.dumps(result))


async def run_ramp(bench, sets, start_c, events):
    """Start-up training at the ramp's first temperature, then every event of the schedule in order.

    Both interval registers stay 0 between events, and each event sets its own
    to 1 for as long as it takes to start, so the logic runs only around its
    events while the model's temperature steps between them.
    """
    dut = bench.dut
    first = await bench.train(limit=TRAINING_LIMIT)
    trainings = [{"time_s": 0.0, "temp_c": start_c, "kind": "start", "codes": codes_of(first),
                  "trained": first["trained"], "errors": first["errors"], "cycles": first["cycles"]}]
    result = {"trainings": trainings, "searches": 0, "search_errors": 0, "retrains_counted": 0}
    if not first["trained"] or any(first["errors"].values()):
        result["stopped"] = "the start-up training did not finish"
        return result

    await bench.write(RECAL_INTERVAL, 0)
    await bench.write(RETRAIN_INTERVAL, 0)
    for event in events:
        bench.use(ramp.interpolate(sets, event.temp_c))
        if event.kind == "zq":
            await bench.write(RECAL_INTERVAL, 1)
            await bench.wait_for(lambda: value(dut.zq.busy) == 1, START_LIMIT, "a periodic ZQ search")
            await bench.write(RECAL_INTERVAL, 0)
            await bench.wait_for(lambda: value(dut.zq.busy) == 0, SEARCH_LIMIT, "the end of a periodic ZQ search")
            result["searches"] += 1
            result["search_errors"] += value(dut.zq.error)
            bench.comparator.visits = []
            continue

        await bench.write(RETRAIN_INTERVAL, 1)
        await bench.wait_for(lambda: value(dut.retraining) == 1, START_LIMIT, "a retraining")
        begun = bench.cycle
        await bench.write(RETRAIN_INTERVAL, 0)
        await bench.wait_for(lambda: value(dut.retraining) == 0, RETRAIN_LIMIT, "the end of a retraining")
        cycles = bench.cycle - begun
        found = await bench.codes()
        bench.trace = []
        trainings.append({"time_s": event.time_s, "temp_c": event.temp_c, "kind": "retrain",
                          "codes": codes_of(found), "trained": found["trained"], "errors": found["errors"],
                          "cycles": cycles})
        if not found["trained"] or any(found["errors"].values()):
            result["stopped"] = f"the retraining at {event.temp_c:.3f} C ended with status {found['status']:#x}"
            break
    result["retrains_counted"] = await bench.read(RETRAINS)
    result["stale_zq_decisions"] = bench.comparator.stale_decisions
    result["cycles"] = bench.cycle
    return result
