import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCH = Path(__file__).resolve().parent

TOP_SOURCES = ["prbs.sv", "mta_enc.sv", "mta_dec.sv", "tx_gear.sv", "zq_loop.sv", "rx_fifo.sv",
               "rx_train.sv", "sequencer.sv", "lovpod_regs.sv", "lovpod_ctrl.sv"]


class SimulationError(RuntimeError):
    pass


def _runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def build(top, sources, workdir):
    """Compile into the folder; the runner skips the compile while the image is newer than the sources."""
    workdir = Path(workdir).resolve()
    build_dir = workdir / f"build_{top}"
    runner = _runner()
    try:
        runner.build(sources=[RTL / name for name in sources], includes=[RTL], hdl_toplevel=top,
                     build_dir=build_dir, timescale=("1ns", "1ps"),
                     log_file=workdir / f"build_{top}.log")
    except Exception as error:
        raise SimulationError(f"building {top} failed: {error}") from error
    return runner, build_dir


def run(top, sources, module, workdir, request, testcase=None, seed=1):
    """Run a cocotb module on the top with a request file, and return what it wrote back."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner, build_dir = build(top, sources, workdir)
    request_path = workdir / f"{module}_request.json"
    result_path = workdir / f"{module}_result.json"
    request_path.write_text(json.dumps(request))
    if result_path.exists():
        result_path.unlink()
    # The runner hands its own sys.path to the simulator's Python.
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = {"LOGIC_REQUEST": str(request_path), "LOGIC_RESULT": str(result_path)}
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, test_dir=workdir,
                    testcase=testcase, seed=seed, extra_env=environment,
                    log_file=workdir / f"{module}.log")
    except Exception as error:
        raise SimulationError(f"{module} on {top} did not run: {error}") from error
    if not result_path.is_file():
        raise SimulationError(f"{module} on {top} wrote no result; see {workdir / (module + '.log')}")
    result = json.loads(result_path.read_text())
    if result.get("crashed"):
        raise SimulationError(f"{module} on {top} crashed: {result['crashed']}")
    return result
