import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

import zq
from analog import now_s, value

TIMEOUT_CYCLES = 5000


@cocotb.test()
async def zq_transistor_search(dut):
    request = json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())
    result_path = Path(os.environ["LOGIC_RESULT"])
    runs = None
    try:
        runs = zq.ComparisonRuns(request["workdir"], request["vdd"], request["vddq"],
                                 request["header"], request["netlist"])
        result = await search(dut, runs, request)
    except Exception:
        result = {"crashed": traceback.format_exc()}
    finally:
        if runs is not None:
            runs.close()
    result_path.write_text(json.dumps(result))


def loop_state(dut):
    return (value(dut.comp_en), value(dut.pd_step), value(dut.replica_pu), value(dut.replica_pd))


async def watch_changes(dut, changes):
    last = None
    while True:
        await RisingEdge(dut.clk)
        await Timer(1, unit="ps")
        state = loop_state(dut)
        if state != last:
            changes.append(now_s())
            last = state


async def answer(dut, runs, changes, clock_delay, problems):
    # A failure is handed to the search loop, because cocotb would end the test without a result.
    try:
        await answer_each(dut, runs, changes, clock_delay)
    except Exception:
        problems.append(traceback.format_exc())


async def answer_each(dut, runs, changes, clock_delay):
    dut.comp_q.value = 0
    while True:
        await RisingEdge(dut.comp_clk)
        waited = now_s() - changes[-1]
        # The deck raises its clock a fixed time after the code change, so the loop must too.
        if abs(waited - clock_delay) > 1e-9:
            raise RuntimeError(f"comp_clk rose {waited * 1e9:.1f} ns after the code change, "
                               f"the deck assumes {clock_delay * 1e9:.1f} ns")
        if not value(dut.comp_en):
            raise RuntimeError("comp_clk rose with the replica disabled")
        decision = runs.decide(value(dut.pd_step), value(dut.replica_pu), value(dut.replica_pd))
        await Timer(1, unit="ns")
        dut.comp_q.value = decision


async def search(dut, runs, request):
    Clock(dut.clk, 10, unit="ns").start()
    for name in ("rst_n", "start", "bus_idle", "apply", "comp_q"):
        getattr(dut, name).value = 0
    dut.settle_cycles.value = request["settle_cycles"]
    dut.recal_interval.value = 0

    changes = []
    problems = []
    cocotb.start_soon(watch_changes(dut, changes))
    cocotb.start_soon(answer(dut, runs, changes, request["clock_delay_s"], problems))

    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    dut.bus_idle.value = 1
    await ClockCycles(dut.clk, 2)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0

    for cycle in range(TIMEOUT_CYCLES):
        await RisingEdge(dut.clk)
        if problems:
            raise RuntimeError(problems[0])
        if value(dut.done):
            break
    else:
        raise TimeoutError(f"zq_loop did not finish in {TIMEOUT_CYCLES} cycles")

    await RisingEdge(dut.clk)
    return {"zq_pu": value(dut.zq_pu), "zq_pd": value(dut.zq_pd),
            "replica_pu": value(dut.replica_pu), "replica_pd": value(dut.replica_pd),
            "error": value(dut.error), "cycles": cycle + 1, "visits": runs.decisions}
