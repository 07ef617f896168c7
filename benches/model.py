#!/usr/bin/env python3

import importlib.util
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, channel, eye  # noqa: E402
from model.interface import (DLY_CODES, NOMINAL_WRITE_VREF_CODE, WRITE_VREF_CODES,  # noqa: E402
                             WRITE_VREF_STEP, ModelParams)

GENERATOR = "benches/model.py at tt (signoff sim signoff/lovpod.toml model --corner tt)"
HARNESS = ROOT / "benches" / "logic" / "harness.py"
LOGIC_CLOCK = 100e6
WRITE_FRACTIONS = (0.9, 0.7, 0.5)
MARGIN_STEP = 2                 # delay codes between margin-scan points
STROBE_CHECK_CODE = 32


def log(message):
    print(f"# {message}", flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run through signoff")
    return value


# BLOCK SIMULATIONS

def nearest_code(ohms, target):
    return int(np.argmin(np.abs(np.asarray(ohms) - target)))


def characterise(workdir, vdd, vddq, corner, temp, zq_codes=None, figures=None):
    """Every block simulation of the model at one corner, gathered into ModelParams.

    zq_codes sets the driver and ODT codes of the edge simulations; without
    it they are the codes whose replica lies nearest the 240 ohm reference,
    which is where the ZQ search should end.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {} if figures is None else figures
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    _, _, channel_path = channel.build(workdir / "channel")
    sims = (workdir, header, netlist)

    # ZQ replica: two legs of a segment in series stand in until zq_replica exists
    leg_up, leg_down = blocks.zq_legs(*sims, vdd, vddq, log=log)
    params = ModelParams(corner=corner, vdd=vdd, vddq=vddq, temp_c=temp)
    params.replica_pu_ohm = [float(2 * r) for r in leg_up]
    params.replica_pd_ohm = [float(2 * r) for r in leg_down]
    if zq_codes is None:
        zq_codes = (nearest_code(params.replica_pu_ohm, params.zq_ref_ohm),
                    nearest_code(params.replica_pd_ohm, params.zq_ref_ohm))
    zq_pu, zq_pd = zq_codes
    figures["replica_pu_code0_ohm"] = params.replica_pu_ohm[0]
    figures["replica_pu_code31_ohm"] = params.replica_pu_ohm[-1]
    figures["replica_pd_code0_ohm"] = params.replica_pd_ohm[0]
    figures["replica_pd_code31_ohm"] = params.replica_pd_ohm[-1]

    # Vref DACs
    curves = blocks.dac_transfer(*sims, vdd, vddq, log=log)
    params.dac_v = [[float(v) for v in curves[k % 3]] for k in range(6)]
    taus = blocks.dac_settling(*sims, vdd, vddq, log=log)
    params.dac_tau_s = float(np.max(taus))
    for name, curve in zip(("high", "middle", "low"), curves):
        figures[f"dac_lsb_mv_{name}"] = 1e3 * (curve[-1] - curve[0]) / 63
        figures[f"dac_dnl_lsb_{name}"] = float(np.max(np.abs(np.diff(curve) / ((curve[-1] - curve[0]) / 63) - 1)))
    figures["dac_tau_ns"] = params.dac_tau_s * 1e9

    # slicers
    offsets, clock_to_q = blocks.slicer_sweep(*sims, vdd, vddq, log=log)
    params.slicer_offset_v = [float(o) for o in offsets]
    for k, offset in enumerate(offsets):
        figures[f"slicer{k}_offset_mv"] = offset * 1e3
    for cm, delay in clock_to_q.items():
        figures[f"slicer_clock_to_q_ps_cm{int(round(cm * 1000))}"] = delay * 1e12
    figures["slicer_clock_to_q_ps"] = max(clock_to_q.values()) * 1e12

    # strobe receiver, read and write paths at the ZQ codes
    # The delay sweep terminates the strobe pads with resistors to save time; one
    # code with the real ODT sets the arrival and checks the sweep.
    arrival, checked = blocks.strobe_codes(*sims, channel_path, vdd, vddq, zq_pu, zq_pd,
                                           codes=[STROBE_CHECK_CODE], log=log)
    _, delays = blocks.strobe_codes(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, odt=False, log=log)
    figures["strobe_termination_error_ps"] = (delays[STROBE_CHECK_CODE] - checked[0]) * 1e12
    params.read_strobe_s = arrival
    params.strobe_delay_s = [float(d) for d in delays]
    steps = np.diff(delays)
    figures["strobe_delay_code0_ps"] = delays[0] * 1e12
    figures["strobe_delay_code63_ps"] = delays[-1] * 1e12
    figures["strobe_step_max_ps"] = float(np.max(steps)) * 1e12
    figures["strobe_step_min_ps"] = float(np.min(steps)) * 1e12
    figures["read_strobe_arrival_ps"] = arrival * 1e12

    read = blocks.read_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log)
    params.edge_dt_s = blocks.EDGE_DT
    params.read_levels_v = read["levels"]
    params.read_step = [float(x) for x in read["step"]]
    for s, level in enumerate(read["levels"]):
        figures[f"read_level{s}_v"] = level

    write = blocks.write_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log)
    params.write_levels_v = write["levels"]
    params.write_rise_v = [[float(x) for x in wave] for wave in write["rise"]]
    params.write_fall_v = [[float(x) for x in wave] for wave in write["fall"]]
    for s, level in enumerate(write["levels"]):
        figures[f"write_level{s}_v"] = level
    crossing, spread = blocks.write_strobe(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log)
    params.write_sample_s = 0.5 * params.ui_s + crossing
    figures["write_strobe_crossing_spread_ps"] = spread * 1e12

    # the DRAM bench's write Vrefs
    params.write_vref_v = [[fraction * vddq + (code - NOMINAL_WRITE_VREF_CODE) * WRITE_VREF_STEP
                            for code in range(WRITE_VREF_CODES)] for fraction in WRITE_FRACTIONS]
    return params, (zq_pu, zq_pd)


# TRAINING ON THE MODEL

def load_harness():
    if not HARNESS.exists():
        raise SystemExit(f"model: the training harness {HARNESS.relative_to(ROOT)} is missing, "
                         "so the logic cannot train on the model")
    spec = importlib.util.spec_from_file_location("harness", HARNESS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def train(params, workdir, seed=1):
    """Initial training by the logic on the model. Returns (codes, cycles)."""
    harness = load_harness()
    codes, cycles, _ = harness.train(params, pathlib.Path(workdir), seed=seed)
    return normalise_codes(codes), int(cycles)


def normalise_codes(codes):
    """The harness's codes under the bench's figure names, all present and in range."""
    wanted = {"zq_pu_code": 32, "zq_pd_code": 32, "dly_code": DLY_CODES}
    wanted.update({f"vref{k}_code": 64 for k in range(6)})
    wanted.update({f"write_vref_{name}_code": WRITE_VREF_CODES for name in "hml"})
    result = {}
    for name, count in wanted.items():
        if name not in codes:
            raise SystemExit(f"model: the harness returned no {name}")
        value = codes[name]
        if int(value) != value or not 0 <= value < count:
            raise SystemExit(f"model: {name} = {value} is outside 0 to {count - 1}")
        result[name] = int(value)
    return result


def model_step(workdir, vdd, vddq, corner, temp=None, figures=None):
    """Block simulations, then initial training by the logic on the model. Returns (params, codes).

    The edge simulations run at the ZQ codes that the search should find. If
    the logic ends elsewhere they run again at its codes and training repeats,
    so the codes returned always belong to the parameters returned.
    """
    workdir = pathlib.Path(workdir)
    temp = float(os.environ.get("SIGNOFF_TEMP", 27)) if temp is None else temp
    figures = {} if figures is None else figures
    params, used = characterise(workdir, vdd, vddq, corner, temp, figures=figures)
    params.save(workdir / "model_params.json", GENERATOR)
    codes, cycles = train(params, workdir, seed=1)
    found = (codes["zq_pu_code"], codes["zq_pd_code"])
    if found != used:
        log(f"ZQ ended at {found}, not {used}; edges again at the trained codes")
        params, used = characterise(workdir, vdd, vddq, corner, temp, zq_codes=found, figures=figures)
        params.save(workdir / "model_params.json", GENERATOR)
        codes, cycles = train(params, workdir, seed=1)
    figures["training_cycles"] = cycles
    return params, codes


def model_eye_height(params, symbols, instants, thresholds=None):
    """The model's inner read-eye height for given symbols and instants, without noise or jitter.

    instants are counted from the DRAM source edge start of symbols[0], each
    sampling the symbol at its own index. thresholds, if given, are the three
    effective thresholds of the sampling phase, and each eye is then measured
    about its threshold.
    """
    return eye.inner_height(eye.read_path(params), symbols, instants, thresholds)


# FIGURES

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    workdir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd, vddq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
    corner, temp = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))
    log(f"corner {corner}: vdd {vdd} V, vddq {vddq} V, {temp} C")
    started = time.time()
    figures = {}

    try:
        params, codes = model_step(workdir, vdd, vddq, corner, temp, figures)
    finally:
        print_figures(figures)
    cycles = figures["training_cycles"]

    vref_codes = [codes[f"vref{k}_code"] for k in range(6)]
    write_codes = [codes[f"write_vref_{name}_code"] for name in "hml"]
    dly = codes["dly_code"]

    # eyes at the trained codes
    read = eye.read_eye(params, dly, vref_codes)
    write = eye.write_eye(params, write_codes)
    for name, value in codes.items():
        print(f"{name} = {value}")
    for phase, name in enumerate(("ckr", "ckf")):
        for j, label in enumerate(("high", "middle", "low")):
            print(f"eye_1e12_read_{name}_{label}_mv = {read[phase, j] * 1e3:.1f}")
    for j, label in enumerate(("high", "middle", "low")):
        print(f"eye_1e12_write_{label}_mv = {write[j] * 1e3:.1f}")
    print(f"eye_1e12_read_mv = {np.min(read) * 1e3:.1f}")
    print(f"eye_1e12_write_mv = {np.min(write) * 1e3:.1f}")

    # margin scan: read eye against the delay code, thresholds as trained
    for code in range(0, DLY_CODES, MARGIN_STEP):
        height = np.min(eye.read_eye(params, code, vref_codes))
        print(f"margin_dly{code:02d}_mv = {height * 1e3:.1f}")

    print(f"training_time_us = {cycles / LOGIC_CLOCK * 1e6:.2f}")
    print(f"model_cpu_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: model.py (run through signoff)")
    main()
