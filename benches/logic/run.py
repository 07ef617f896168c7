import argparse
import dataclasses
import json
import numbers
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim  # noqa: E402

sys.path.insert(0, str(sim.ROOT))

from model.interface import DLY_CODES, VREF_CODES, ZQ_CODES, ModelParams  # noqa: E402

PARAMS = sim.ROOT / "tests" / "cases" / "model_params_tt.json"
CASES = ["bringup_tt", "bringup_slow", "bringup_fast", "small_eye", "recentre", "peak_offset", "zq_high", "zq_low",
         "vref_bias", "no_eye", "lost_strobe", "framing", "rclk_sweep", "reset", "recal", "retrain", "slow_dac",
         "fractional", "write_vref", "registers", "vref_refresh"]
# Four simulators at once, each its own Icarus and its own folder, balanced by the case seconds of a whole run
# on a loaded machine (recentre 117 s, peak_offset 61, rclk_sweep 54, each bring-up 26 to 38, small_eye 35,
# retrain 33, reset 31). Every shard that needs the reference codes runs bringup_tt first from the same seed;
# the first shard's is the one counted, the others must match it.
SHARDS = [["bringup_tt", "recentre", "framing"],
          ["rclk_sweep", "peak_offset", "fractional", "registers"],
          ["bringup_fast", "bringup_slow", "vref_refresh", "vref_bias", "slow_dac", "zq_high", "zq_low", "no_eye",
           "lost_strobe"],
          ["small_eye", "reset", "write_vref", "recal", "retrain"]]
assert sorted(sum(SHARDS, [])) == sorted(CASES)

# expected lengths of the list fields, outermost first
SHAPES = {"replica_pu_ohm": (ZQ_CODES,), "replica_pd_ohm": (ZQ_CODES,), "strobe_delay_s": (DLY_CODES,),
          "dac_v": (6, VREF_CODES), "slicer_offset_v": (6,), "slicer_memory_v": (6, 2), "slicer_clock_to_q_s": (6,),
          "read_levels_v": (4,), "read_step": (None,), "write_levels_v": (4,), "write_rise_v": (3, None),
          "write_fall_v": (3, None), "write_vref_v": (3, None)}


class ParamsError(ValueError):
    pass


def _shape_problem(value, shape):
    """What keeps value from being a list of that shape of numbers, or None."""
    if not shape:
        ok = isinstance(value, numbers.Real) and not isinstance(value, bool)
        return None if ok else f"{value!r} is not a number"
    if not isinstance(value, list):
        return "is not a list"
    if shape[0] is not None and len(value) != shape[0]:
        return f"has {len(value)} entries, not {shape[0]}"
    if not value:
        return "is empty"
    for item in value:
        problem = _shape_problem(item, shape[1:])
        if problem:
            return problem
    return None


def load_params(path):
    """The parameter set at path, or ParamsError with one line saying what is wrong with the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read parameter file {path}: {error.strerror or error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"parameter file {path} is not JSON: {error.msg} at line {error.lineno}, "
                          f"column {error.colno}") from None
    if not isinstance(data, dict):
        raise ParamsError(f"parameter file {path} holds no parameter set")
    data.pop("generator", None)
    fields = {field.name: field for field in dataclasses.fields(ModelParams)}
    unknown = sorted(set(data) - set(fields))
    if unknown:
        raise ParamsError(f"parameter file {path} has unknown fields {', '.join(unknown)}")
    try:
        params = ModelParams(**data)
    except TypeError as error:
        raise ParamsError(f"parameter file {path} is incomplete: {error}") from None
    for name in fields:
        value = getattr(params, name)
        if name == "corner":
            problem = None if isinstance(value, str) else f"{value!r} is not a name"
        else:
            problem = _shape_problem(value, SHAPES.get(name, ()))
        if problem:
            raise ParamsError(f"parameter file {path}: field {name} {problem}")
    return params


def shown(path):
    """The path inside the project relative to it, any other as it is."""
    try:
        return path.relative_to(sim.ROOT)
    except ValueError:
        return path


STEP_NAMES = ("zq", "strobe", "vref", "framing", "recentre", "write_vref")
CYCLE_US = 0.01


def training_split(name, cycles, shares):
    """One line with a bring-up's training time and each step's share of it, in us."""
    missing = [step for step in STEP_NAMES if step not in shares]
    if missing or sum(shares.values()) != cycles:
        raise ValueError(f"{name}: step cycles {shares} do not split {cycles} cycles into every step")
    steps = ", ".join(f"{step} {shares[step] * CYCLE_US:.2f}" for step in STEP_NAMES)
    return f"training_us {name} = {cycles * CYCLE_US:.2f} ({steps})"


def merge(shards, results):
    """One result from the shards: each case from the shard that owns it; a reference bring-up in another
    shard that found other codes than the owner's is a failure of bringup_tt."""
    merged = {"cases": {}, "messages": [], "codes": {}, "seconds": {}, "checks": 0,
              "reset_unknown_outputs": max(r["reset_unknown_outputs"] for r in results),
              "unknown_outputs": sorted(set().union(*(r["unknown_outputs"] for r in results)))}
    owner = {name: index for index, shard in enumerate(shards) for name in shard}
    for index, result in enumerate(results):
        for name, case in result["per_case"].items():
            if owner.get(name) == index:
                merged["cases"][name] = merged["cases"].get(name, 0) + len(case["failed"])
                merged["messages"] += case["failed"]
                merged["checks"] += case["checks"]
                merged["codes"].update(case["codes"])
                merged["seconds"][name] = result["seconds"][name]
    # Without bringup_tt among the cases run, the first shard's reference bring-up stands in for it.
    counted = owner.get("bringup_tt")
    if counted is None:
        counted = next((index for index, result in enumerate(results) if "bringup_tt" in result["per_case"]), None)
    reference = None if counted is None else results[counted]["per_case"]["bringup_tt"]["codes"].get("bringup_tt")
    for index, result in enumerate(results):
        case = result["per_case"].get("bringup_tt")
        if case is not None and index != counted and case["codes"].get("bringup_tt") != reference:
            merged["cases"]["bringup_tt"] = merged["cases"].get("bringup_tt", 0) + 1
            merged["messages"].append(f"bringup_tt: shard {index} found other reference codes than the counted run")
    return merged


def main():
    parser = argparse.ArgumentParser(description="logic bench: the controller under cocotb on the lane model")
    parser.add_argument("--cases", nargs="*", choices=CASES, help="run only these cases")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    workdir = Path(os.environ.get("SIGNOFF_DIR", sim.ROOT / "build" / "logic")).resolve()
    started = time.time()
    params_path = Path(args.params).resolve()
    try:
        load_params(params_path)
    except ParamsError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    print(f"parameters {shown(params_path)}")
    ran = args.cases or CASES
    shards = [[name for name in shard if name in ran] for shard in SHARDS]
    shards = [shard for shard in shards if shard]

    def run_shard(index):
        request = {"params": str(params_path), "seed": args.seed, "cases": shards[index]}
        return sim.run("lovpod_ctrl", sim.TOP_SOURCES, "logic_cocotb", workdir / f"shard_{index}", request)

    try:
        with ThreadPoolExecutor(max_workers=len(shards)) as pool:
            results = list(pool.map(run_shard, range(len(shards))))
    except sim.SimulationError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    result = merge(shards, results)

    missing = [name for name in ran if name not in result["cases"]]
    if missing:
        print(f"logic bench: cases {missing} did not run", file=sys.stderr)
        return 1
    for message in result["messages"]:
        print(f"FAILED {message}")
    if result["unknown_outputs"]:
        print(f"unknown after reset: {' '.join(result['unknown_outputs'])}")
    for name, codes in result["codes"].items():
        print(f"{name} codes: {codes}")
    for name in ("bringup_tt", "bringup_slow", "bringup_fast"):
        if "step_cycles" in result["codes"].get(name, {}):
            print(training_split(name, result["codes"][name]["cycles"], result["codes"][name]["step_cycles"]))
    for name in ran:
        print(f"case_{name} = {result['cases'][name]}")
    print("case seconds: " + ", ".join(f"{name} {seconds}" for name, seconds in result["seconds"].items()))
    print(f"{result['checks']} checks in {len(result['cases'])} cases")
    print(f"failures = {sum(result['cases'].values())}")
    print(f"reset_unknown_outputs = {result['reset_unknown_outputs']}")
    print(f"bench wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
