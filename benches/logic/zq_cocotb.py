import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

from analog import ZqComparator, value

TIMEOUT_CYCLES = 5000


@cocotb.test()
async def zq_search(dut):
    request = json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())
    result_path = Path(os.environ["LOGIC_RESULT"])
    try:
        result = await search(dut, request)
    except Exception:
        result = {"crashed": traceback.format_exc()}
    result_path.write_text(json.dumps(result))


async def search(dut, request):
    pullup = request["pullup_high"]
    pulldown = request["pulldown_high"]

    def decide(pd_step, pu, pd):
        if not pd_step:
            return pullup[pu]
        row = pulldown[pu] if isinstance(pulldown[0], list) else pulldown
        return row[pd]

    levels = request.get("levels")
    if levels:
        def margin(pd_step, pu, pd):
            return levels["pulldown_v"][pu][pd] if pd_step else levels["pullup_v"][pu]

        decide.margin = margin
        decide.full_step_v = levels["full_step_v"]

    Clock(dut.clk, 10, unit="ns").start()
    for name in ("rst_n", "start", "bus_idle", "comp_q"):
        getattr(dut, name).value = 0
    dut.settle_cycles.value = request["settle_cycles"]
    dut.recal_interval.value = 0
    dut.apply.value = 0

    comparator = ZqComparator(dut, decide, request["settle_s"])
    cocotb.start_soon(comparator.watch_codes())
    cocotb.start_soon(comparator.run())

    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    dut.bus_idle.value = 1
    await ClockCycles(dut.clk, 2)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0

    for cycle in range(TIMEOUT_CYCLES):
        await RisingEdge(dut.clk)
        if value(dut.done):
            break
    else:
        raise TimeoutError(f"zq_loop did not finish in {TIMEOUT_CYCLES} cycles")

    await RisingEdge(dut.clk)
    return {
        "zq_pu": value(dut.zq_pu), "zq_pd": value(dut.zq_pd),
        "replica_pu": value(dut.replica_pu), "replica_pd": value(dut.replica_pd),
        "error": value(dut.error), "cycles": cycle + 1,
        "early_samples": comparator.early_samples,
        "stale_decisions": comparator.stale_decisions,
        "visits": [{"step": "pd" if step else "pu", "pu": pu, "pd": pd, "high": high}
                   for _, step, pu, pd, high in comparator.visits],
    }
