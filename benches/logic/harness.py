import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim  # noqa: E402


def train(params, workdir, seed=1, overrides=None, framing=0):
    """Train the controller on LaneModel(params) and return what it found.

    params is a ModelParams or the path of one. overrides names register
    settings: steps (enable mask, bit 0 the strobe step), zq (pu, pd), vref (6
    codes), dly, framing, write_vref (3 codes) and enable (override mask: zq,
    vref, dly, framing, write_vref). framing places the DRAM's first symbol
    that many symbols into the received stream.

    The result holds zq_pu, zq_pd, vref (6 codes, slicers high, middle, low on
    ckr then ckf), dly, framing, write_vref (high, middle, low), cycles (100 MHz
    cycles from reset release to the end of training), step_cycles (the share
    of ZQ and of each training step in them), trained, errors (a flag each) and
    trace, a list of {cycle, step, code, count} with one entry per
    comparator decision and per count window; the read sweeps also give each
    slicer's count under slicers. Raises SimulationError when the simulation
    cannot run or training does not end.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if isinstance(params, (str, Path)):
        params_path = Path(params).resolve()
    else:
        params_path = workdir / f"params_{params.corner}.json"
        params.save(params_path, "benches/logic/harness.py, a copy of the parameters it was given")
    request = {"params": str(params_path), "seed": seed, "overrides": overrides or {}, "framing": framing}
    result = sim.run("lovpod_ctrl", sim.TOP_SOURCES, "train_cocotb", workdir, request)
    if "timeout" in result:
        raise sim.SimulationError(f"training did not end: {result['timeout']}")
    return result


def ramp(sets, workdir, schedule, seed=1):
    """Start-up training, then the periodic ZQ searches and retrainings of a temperature ramp.

    sets are ModelParams at the simulated temperatures, between which the
    model is interpolated; schedule holds start_c, stop_c, rate (C/s),
    zq_period_s and retrain_period_s. The result holds trainings (the start-up
    one and each retraining: time_s, temp_c, codes, trained, errors, cycles),
    searches, search_errors, retrains_counted (the sequencer's own count),
    stale_zq_decisions (comparisons that the replica's settling turned),
    cycles, wall_s and, where the ramp ended early, stopped. Raises
    SimulationError when the simulation cannot run or a step does not end.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for params in sets:
        path = workdir / f"params_{params.corner}_{params.temp_c:g}C.json"
        params.save(path, "benches/logic/harness.py, a copy of the parameters it was given")
        paths.append(str(path))
    request = {"sets": paths, "seed": seed, "schedule": dict(schedule)}
    result = sim.run("lovpod_ctrl", sim.TOP_SOURCES, "ramp_cocotb", workdir, request)
    if "timeout" in result:
        raise sim.SimulationError(f"the ramp stopped: {result['timeout']}")
    return result


if __name__ == "__main__":
    import json
    sys.path.insert(0, str(sim.ROOT))
    from model.interface import ModelParams
    path = sys.argv[1] if len(sys.argv) > 1 else sim.ROOT / "tests" / "cases" / "model_params_tt.json"
    with tempfile.TemporaryDirectory() as folder:
        found = train(ModelParams.load(path), folder)
    found.pop("trace")
    print(json.dumps(found, indent=1))
