import json
import os
import traceback
from pathlib import Path

import cocotb

from lane_model import OVERRIDE, OVERRIDE_TIMING, OVERRIDE_VREF_HIGH, OVERRIDE_VREF_LOW, OVERRIDE_ZQ, \
    STEPS, Bench, CheckTimeout
from model.interface import ModelParams


@cocotb.test()
async def train(dut):
    request = json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())
    result_path = Path(os.environ["LOGIC_RESULT"])
    try:
        params = ModelParams.load(request["params"])
        bench = Bench(dut, params, seed=request["seed"], framing=request.get("framing", 0))
        await bench.start()
        await apply_overrides(bench, request.get("overrides") or {})
        result = await bench.train()
    except CheckTimeout as error:
        result = {"timeout": str(error)}
    except Exception:
        result = {"crashed": traceback.format_exc()}
    result_path.write_text(json.dumps(result))


async def apply_overrides(bench, overrides):
    """Register writes by name: steps, zq, vref, dly, framing, write_vref, enable."""
    if "steps" in overrides:
        await bench.write(STEPS, overrides["steps"])
    if "zq" in overrides:
        pu, pd = overrides["zq"]
        await bench.write(OVERRIDE_ZQ, pu | pd << 8)
    if "vref" in overrides:
        codes = overrides["vref"]
        await bench.write(OVERRIDE_VREF_LOW, sum(c << (8 * s) for s, c in enumerate(codes[:4])))
        await bench.write(OVERRIDE_VREF_HIGH, codes[4] | codes[5] << 8)
    if any(key in overrides for key in ("dly", "framing", "write_vref")):
        write_vref = overrides.get("write_vref", [8, 8, 8])
        await bench.write(OVERRIDE_TIMING, overrides.get("dly", 32) | overrides.get("framing", 0) << 8
                          | sum(c << (16 + 4 * j) for j, c in enumerate(write_vref)))
    if "enable" in overrides:
        await bench.write(OVERRIDE, overrides["enable"])
