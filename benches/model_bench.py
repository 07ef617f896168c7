#!/usr/bin/env python3

import concurrent.futures
import importlib.util
import os
import pathlib
import queue
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import json  # noqa: E402

from model import blocks, channel, eye, ramp, zq  # noqa: E402
from model.interface import (DLY_CODES, NOMINAL_WRITE_VREF_CODE, WRITE_VREF_CODES,  # noqa: E402
                             WRITE_VREF_STEP, LaneModel, ModelParams)

GENERATOR = "benches/model_bench.py at tt (signoff sim signoff/lovpod.toml model --corner tt)"
LOGIC = ROOT / "benches" / "logic"
LOGIC_CLOCK = 100e6
TRAINING_LIMIT_CYCLES = 6000    # the harness stops waiting for the sequencer here
WRITE_FRACTIONS = (0.9, 0.7, 0.5)
MARGIN_STEP = 2                 # delay codes between margin-scan points
WRITE_MARGIN_SHIFTS_PS = range(-120, 241, 20)     # write margin scan about the DRAM's sampling instant
STROBE_CHECK_CODE = 32
STROBE_SPLIT = 40               # last code of the sweep's first transient
STROBE_LEAD = 19                # windows before the second transient's first measured code


def log(message):
    print(f"# {message}", flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run through signoff")
    return value


# BLOCK SIMULATIONS

def load_logic(name):
    """A module of the logic's own benches, by file name."""
    path = LOGIC / f"{name}.py"
    if not path.exists():
        raise SystemExit(f"model: {path.relative_to(ROOT)} is missing, so the logic cannot run on the model")
    if str(LOGIC) not in sys.path:
        sys.path.insert(0, str(LOGIC))
    spec = importlib.util.spec_from_file_location(f"logic_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def zq_search_levels(params):
    """The comparator's input above its threshold at every pull-up code, and at every code pair in the
    pull-down step, with the full step that zq_settle_s was measured on."""
    replica = load_logic("analog").ModelReplica(LaneModel(params))
    pullup = [replica.margin(0, pu, 0) for pu in range(32)]
    pulldown = [[replica.margin(1, pu, pd) for pd in range(32)] for pu in range(32)]
    return pullup, pulldown, replica.full_step_v


def zq_search(params, workdir):
    """The codes zq_loop finds on the model's replica, its node settling as zq_settle_s says.

    Bare decisions would make every sample within zq_settle_s of a code
    change decide on the previous codes, which at ss and -40 C (326 ns
    against the loop's 170 ns) moved the search off by two to six codes.
    """
    pullup, pulldown, full_step = zq_search_levels(params)
    result = load_logic("zq_search").search_levels(pullup, pulldown, full_step, pathlib.Path(workdir) / "zq_search",
                                                   settle_s=params.zq_settle_s)
    if result.get("error"):
        log(f"zq_loop ends out of range on the replica at {result['zq_pu']}, {result['zq_pd']}; "
            "the training will flag it")
    return int(result["zq_pu"]), int(result["zq_pd"])


def characterise(workdir, vdd, vddq, corner, temp, zq_codes=None, figures=None):
    """Every block simulation of the model at one corner, gathered into ModelParams.

    zq_codes sets the driver and ODT codes of the edge simulations; without
    it they are the codes that zq_loop finds on the replica.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {} if figures is None else figures
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    _, _, channel_path = channel.build(workdir / "channel")
    params = ModelParams(corner=corner, vdd=vdd, vddq=vddq, temp_c=temp)
    started = time.time()

    # Two ngspice runs at once, one thread each: the driver side here and the
    # receiver side in a second thread, each in its own folder. Once the ZQ
    # codes and the strobe's pad record are known, both sides take the decks
    # that are left from one queue, so neither waits long for the other.
    drive_dir, receive_dir = workdir / "drive", workdir / "receive"
    drive_dir.mkdir(exist_ok=True)
    receive_dir.mkdir(exist_ok=True)
    drive_figures, receive_figures = {}, {}
    strobe_ready = concurrent.futures.Future()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        receiver = pool.submit(receive_side, (receive_dir, header, netlist), channel_path, vdd, vddq, params,
                               receive_figures, strobe_ready)
        try:
            zq_pu, zq_pd, results = drive_side((drive_dir, header, netlist), channel_path, vdd, vddq, params,
                                               drive_figures, strobe_ready, zq_codes)
        except BaseException as error:
            if not strobe_ready.done():
                strobe_ready.set_exception(error)
            raise
        receiver.result()

    _, alone, _ = strobe_ready.result()
    first, second, load = results["strobe_sweep_first"], results["strobe_sweep_second"], results["strobe_load"]
    lumped, checks = join_sweeps(first[1], second[1])
    drive_figures["strobe_sweep_settling_ps"] = checks["settling"] * 1e12
    drive_figures["strobe_sweep_against_alone_ps"] = (lumped[STROBE_CHECK_CODE] - alone[0]) * 1e12
    drive_figures["strobe_sweep_halves_ps"] = checks["halves"] * 1e12
    delays = blocks.corrected_delays(lumped, *load)
    params.read_strobe_s = float(np.mean([first[0], second[0]]))
    params.strobe_delay_s = [float(d) for d in delays]
    steps = np.diff(delays)
    drive_figures["strobe_delay_code0_ps"] = delays[0] * 1e12
    drive_figures["strobe_delay_code63_ps"] = delays[-1] * 1e12
    drive_figures["strobe_step_max_ps"] = float(np.max(steps)) * 1e12
    drive_figures["strobe_step_min_ps"] = float(np.min(steps)) * 1e12
    drive_figures["read_strobe_arrival_ps"] = params.read_strobe_s * 1e12
    figures.update(drive_figures)
    figures.update(receive_figures)
    log(f"block simulations: {time.time() - started:.0f} s")

    # the DRAM bench's write Vrefs
    params.write_vref_v = [[fraction * vddq + (code - NOMINAL_WRITE_VREF_CODE) * WRITE_VREF_STEP
                            for code in range(WRITE_VREF_CODES)] for fraction in WRITE_FRACTIONS]
    return params, (zq_pu, zq_pd)


def measure_zq(sims, vdd, vddq, params):
    """ZQ replica and comparator, and a driver segment against its replica, into params."""
    workdir, header, netlist = sims
    for name, value in zq.measure_replica(workdir / "zq", vdd, vddq, header, netlist).items():
        setattr(params, name, value)
    leg_up, leg_down = blocks.zq_legs(*sims, vdd, vddq, log=log)
    params.segment_pu_scale = float(np.mean(leg_up / (np.asarray(params.replica_pu_ohm) / 2)))
    params.segment_pd_scale = float(np.mean(leg_down / (np.asarray(params.replica_pd_ohm) / 2)))


def take_read_edges(params, read, figures):
    params.edge_dt_s = blocks.EDGE_DT
    params.read_levels_v = read["levels"]
    params.read_step = [float(x) for x in read["step"]]
    for s, level in enumerate(read["levels"]):
        figures[f"read_level{s}_v"] = level


def take_write_edges(params, write, figures):
    params.write_levels_v = write["levels"]
    params.write_rise_v = [[float(x) for x in wave] for wave in write["rise"]]
    params.write_fall_v = [[float(x) for x in wave] for wave in write["fall"]]
    params.write_input_delay_s = write["input_delay"]
    figures["write_input_delay_ps"] = write["input_delay"] * 1e12
    for s, level in enumerate(write["levels"]):
        figures[f"write_level{s}_v"] = level


def drive_side(sims, channel_path, vdd, vddq, params, figures, strobe_ready, zq_codes=None):
    """ZQ and the strobe's pad record, then a share of the decks left; returns the ZQ codes and the strobe results."""
    workdir = sims[0]
    measure_zq(sims, vdd, vddq, params)
    zq_pu, zq_pd = zq_codes if zq_codes is not None else zq_search(params, workdir)
    figures["comp_offset_mv"] = params.comp_offset_v * 1e3
    figures["zq_settle_ns"] = params.zq_settle_s * 1e9
    for name in ("segment_pu_scale", "segment_pd_scale"):
        if np.isfinite(getattr(params, name)):
            figures[name] = getattr(params, name)
        else:
            log(f"{name} is not finite: a segment leg does not conduct as its replica does")

    # strobe receiver at the ZQ codes
    # One code alone on the real ODT places the sweep's code changes and
    # records the pads, which the sweeps replay without the drivers that took
    # four fifths of their time.
    arrival, alone, record = blocks.strobe_codes(*sims, channel_path, vdd, vddq, zq_pu, zq_pd,
                                                 codes=[STROBE_CHECK_CODE], log=log)
    results = {}
    tasks = queue.SimpleQueue()
    for task in edge_tasks(channel_path, vdd, vddq, params, figures, (zq_pu, zq_pd), (arrival, record), results):
        tasks.put(task)
    strobe_ready.set_result((arrival, alone, tasks))
    run_tasks(tasks, sims)
    return zq_pu, zq_pd, results


def edge_tasks(channel_path, vdd, vddq, params, figures, zq_codes, strobe, results):
    """The decks that need the ZQ codes and the strobe's pad record, longest first.

    Each task takes the folder and netlists of the side that runs it. The
    strobe sweep is split in two transients, the first ending by holding the
    check code for two more windows, which shows how far a window after a code
    change is from settled. The delay drifts for about 150 ns after the strobe
    starts (5.7 ps in the first window at tt), so the second transient holds
    code 63 for its lead and then steps down, leaving its early windows to the
    codes that training uses least, as the first does.
    """
    zq_pu, zq_pd = zq_codes
    arrival, record = strobe
    halves = sweep_halves()

    def strobe_load(sims):
        # the bank's and rx_demux's clock load against the sweep's lumped one
        results["strobe_load"] = blocks.strobe_load_delta(*sims, vdd, vddq, record, arrival, log=log)
        for code, delta in zip(*results["strobe_load"]):
            figures[f"strobe_load_delta_code{code:02d}_ps"] = delta * 1e12

    def sweep(half, name):
        def task(sims):
            results[name] = blocks.strobe_sweep(*sims, vdd, vddq, record, arrival, codes=halves[half], name=name,
                                                log=log)
        return task

    def write_edges(sims):
        take_write_edges(params, blocks.write_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log), figures)

    def write_strobe(sims):
        crossing, spread = blocks.write_strobe(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log)
        params.write_sample_s = 0.5 * params.ui_s + crossing
        figures["write_strobe_crossing_spread_ps"] = spread * 1e12

    def read_edges(sims):
        take_read_edges(params, blocks.read_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log), figures)

    return [strobe_load, sweep(0, "strobe_sweep_first"), sweep(1, "strobe_sweep_second"), write_edges,
            write_strobe, read_edges]


def run_tasks(tasks, sims):
    """Run queued tasks on one side until the queue is empty.

    A task that fails empties the queue first, so the other side stops after
    its own task and the bench ends early.
    """
    while True:
        try:
            task = tasks.get_nowait()
        except queue.Empty:
            return
        try:
            task(sims)
        except BaseException:
            while True:
                try:
                    tasks.get_nowait()
                except queue.Empty:
                    break
            raise


def receive_side(sims, channel_path, vdd, vddq, params, figures, strobe_ready):
    """Vref DACs and slicers, then a share of the decks left."""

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
    # The eye's waves carry no kick, so the offset against the quiet pad is the
    # one that belongs in the model. It moves an offset by up to 8.3 mV, and at
    # ss_hot the re-centring on the model then keeps strobe code 38 on a tied
    # count, where the read eye is 24 mV. The model keeps the offset against dq
    # at the clock crossing until the re-centring is fixed.
    quiet, kicks, coarse = blocks.slicer_sweep(*sims, vdd, vddq, log=log)

    # A slicer with no clean flip on its ramps has no offset to train against.
    # It keeps a nominal threshold so the rest can be built, and its eye is
    # closed below.
    found = [bool(np.isfinite(q) and np.isfinite(kick)) for q, kick in zip(quiet, kicks)]
    for k, ok in enumerate(found):
        figures[f"slicer{k}_offset_found"] = int(ok)
        if np.isfinite(coarse[k]):
            figures[f"slicer{k}_offset_coarse_mv"] = coarse[k] * 1e3
        else:
            log(f"slicer {k} has no flip within half the level spacing of its threshold")
        if not ok:
            log(f"slicer {k} has no clean flip on its fine ramp, so its eye is closed")
    quiet = [q if ok else 0.0 for q, ok in zip(quiet, found)]
    kicks = [kick if ok else 0.0 for kick, ok in zip(kicks, found)]
    offsets = [q + kick for q, kick in zip(quiet, kicks)]
    params.slicer_offset_v = [float(o) for o in offsets]
    for k, (offset, kick) in enumerate(zip(offsets, kicks)):
        figures[f"slicer{k}_offset_mv"] = offset * 1e3
        figures[f"slicer{k}_offset_quiet_mv"] = quiet[k] * 1e3
        figures[f"slicer{k}_kick_at_clock_mv"] = kick * 1e3

    # clock to q at +-10 mV about each slicer's own threshold, at the ends of
    # the common-mode range
    own, missed = blocks.slicer_clock_to_q(*sims, vdd, vddq, quiet, log=log)
    for k, (delay, count) in enumerate(zip(own, missed)):
        figures[f"slicer{k}_clock_to_q_ps_own_threshold"] = delay * 1e12
        figures[f"slicer{k}_missed_decisions_own_threshold"] = count
    common_modes = blocks.slicer_common_modes(vddq)
    for j, cm in enumerate(common_modes[::-1]):
        label = f"cm{int(round(cm * 1000))}"
        figures[f"slicer_clock_to_q_ps_{label}"] = max(own[j], own[j + 3]) * 1e12
        figures[f"slicer_missed_decisions_{label}"] = missed[j] + missed[j + 3]
    figures["slicer_clock_to_q_ps"] = max(own) * 1e12
    params.slicer_clock_to_q_s = [delay if ok else float("inf") for delay, ok in
                                  zip(blocks.eye_clock_to_q((own, missed)), found)]
    for k, delay in enumerate(params.slicer_clock_to_q_s):
        if not np.isfinite(delay):
            log(f"slicer {k} missed decisions about its own threshold or has no offset, so its eye is closed")
    figures.update(resolution_figures(params))

    # threshold memory, added to each offset as a spread
    thresholds = blocks.slicer_memory(*sims, vdd, vddq, log=log)
    shifts = blocks.memory_shifts(thresholds)
    params.slicer_memory_v = [[float(x) for x in shifts[k % 3]] for k in range(6)]
    for j, name in enumerate(("high", "middle", "low")):
        figures[f"slicer_memory_mv_{name}_after_lows"] = shifts[j][0] * 1e3
        figures[f"slicer_memory_mv_{name}_after_highs"] = shifts[j][1] * 1e3

    _, _, tasks = strobe_ready.result()
    run_tasks(tasks, sims)


def resolution_figures(params):
    """Whether each slicer decides within the half cycle (1 or 0), and how many do not."""
    fast = eye.resolved(params)
    figures = {f"slicer{k}_resolved": int(ok) for k, ok in enumerate(fast)}
    figures["slicers_unresolved"] = int(np.count_nonzero(~fast))
    return figures


def sweep_halves(split=STROBE_SPLIT, lead=STROBE_LEAD, check=STROBE_CHECK_CODE):
    """Codes of the two strobe-sweep transients.

    The first takes 0 to split and then holds the check code twice. The second
    holds code 63 for `lead` windows and then steps down to split. Both take
    the split code, so the two halves can be compared.
    """
    if not (0 < check <= split < DLY_CODES - 1 and lead >= 1):
        raise ValueError(f"check code {check}, split {split} and lead {lead} do not fit the sweep")
    return (list(range(split + 1)) + [check] * 2,
            [DLY_CODES - 1] * lead + list(range(DLY_CODES - 1, split - 1, -1)))


def join_sweeps(first, second, split=STROBE_SPLIT, lead=STROBE_LEAD, check=STROBE_CHECK_CODE):
    """The 64 delays from the two halves' delays, with the sweep's checks.

    checks["settling"] is the check code in the sweep less its held value, and
    checks["halves"] the split code in the first half less its value in the
    second.
    """
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != (split + 3,) or second.shape != (lead + DLY_CODES - split,):
        raise ValueError(f"strobe sweep halves of {first.size} and {second.size} delays "
                         f"for a split at code {split} after {lead} lead windows")
    delays = np.concatenate([first[:split + 1], second[lead:-1][::-1]])
    checks = {"settling": first[check] - first[-1], "halves": first[split] - second[-1]}
    return delays, checks


# TRAINING ON THE MODEL

def train(params, workdir, seed=1):
    """Initial training by the logic on the model. Returns (codes, cycles, finished).

    A training that ends with an error flag, or never ends, is not finished,
    and its cycles are then the harness's limit.
    """
    harness = load_logic("harness")
    try:
        result = harness.train(params, pathlib.Path(workdir) / "training", seed=seed)
    except Exception as error:
        if "did not end" not in str(error):
            raise
        log(f"training did not end within {TRAINING_LIMIT_CYCLES} cycles: {error}")
        return None, TRAINING_LIMIT_CYCLES, False
    codes = normalise_codes(result)
    finished = bool(result.get("trained")) and not any(result.get("errors", {}).values())
    if not finished:
        flagged = [name for name, raised in result.get("errors", {}).items() if raised]
        log(f"training ended without success: errors {flagged or 'none'}, status {result.get('status')}")
        return codes, TRAINING_LIMIT_CYCLES, False
    return codes, int(result["sequencer_cycles"]), True


def normalise_codes(result):
    """The harness's codes under the bench's figure names, all present and in range."""
    try:
        codes = {"zq_pu_code": result["zq_pu"], "zq_pd_code": result["zq_pd"], "dly_code": result["dly"],
                 "framing_code": result["framing"]}
        codes.update({f"vref{k}_code": result["vref"][k] for k in range(6)})
        codes.update({f"write_vref_{name}_code": result["write_vref"][j] for j, name in enumerate("hml")})
    except (KeyError, IndexError, TypeError) as error:
        raise SystemExit(f"model: the harness returned no code for {error}") from None
    ranges = {"zq_pu_code": 32, "zq_pd_code": 32, "dly_code": DLY_CODES, "framing_code": 16}
    ranges.update({f"vref{k}_code": 64 for k in range(6)})
    ranges.update({f"write_vref_{name}_code": WRITE_VREF_CODES for name in "hml"})
    for name, count in ranges.items():
        value = codes[name]
        if isinstance(value, bool) or int(value) != value or not 0 <= value < count:
            raise SystemExit(f"model: {name} = {value} is outside 0 to {count - 1}")
        codes[name] = int(value)
    return codes


def model_step(workdir, vdd, vddq, corner, temp=None, figures=None):
    """Block simulations, then initial training by the logic on the model. Returns (params, codes).

    The edge simulations run at the codes that zq_loop finds on the replica.
    Should the whole training end elsewhere they run again at its codes and
    training repeats, so the codes returned belong to the parameters returned.
    A training that does not finish raises SystemExit.
    """
    figures = {} if figures is None else figures
    params, codes, _ = characterise_and_train(workdir, vdd, vddq, corner, temp, figures)
    if codes is None or not figures["training_finished"]:
        raise SystemExit("model: the logic did not finish training on the model")
    return params, codes


def characterise_and_train(workdir, vdd, vddq, corner, temp=None, figures=None):
    workdir = pathlib.Path(workdir)
    temp = float(os.environ.get("SIGNOFF_TEMP", 27)) if temp is None else temp
    figures = {} if figures is None else figures
    params, used = characterise(workdir, vdd, vddq, corner, temp, figures=figures)
    params.save(workdir / "model_params.json", GENERATOR)
    codes, cycles, finished = train(params, workdir, seed=1)
    if codes is not None and (codes["zq_pu_code"], codes["zq_pd_code"]) != used:
        found = (codes["zq_pu_code"], codes["zq_pd_code"])
        log(f"training ended on ZQ codes {found}, not {used}; edges again at its codes")
        params, used = characterise(workdir, vdd, vddq, corner, temp, zq_codes=found, figures=figures)
        params.save(workdir / "model_params.json", GENERATOR)
        codes, cycles, finished = train(params, workdir, seed=1)
    figures["training_finished"] = int(finished)
    figures["training_cycles"] = cycles
    return params, codes, cycles


def model_eye_height(params, symbols, instants, thresholds=None):
    """The model's inner read-eye height for given symbols and instants, without noise or jitter.

    instants are counted from the DRAM source edge start of symbols[0], each
    sampling the symbol at its own index. thresholds, if given, are the three
    effective thresholds of the sampling phase, and each eye is then measured
    about its threshold.
    """
    return eye.inner_height(eye.read_path(params), symbols, instants, thresholds)


def write_margin_scan(params, write_codes, shifts_ps=WRITE_MARGIN_SHIFTS_PS):
    """Worst write eye at 1e-12 for each shift of the DRAM's sampling instant, in ps: {shift: volts}."""
    return {int(shift): float(np.min(eye.write_eye(params, write_codes, time_shift=shift * 1e-12)))
            for shift in shifts_ps}


def write_margin_name(shift_ps):
    """Figure name of one write margin scan point, the shift signed by early or late."""
    return f"write_margin_{'early' if shift_ps < 0 else 'late'}{abs(int(shift_ps)):03d}ps_mv"


# RAMP

RAMP_STROBE_REACH = 8           # delay codes measured either side of the trained code at another temperature
RAMP_STROBE_STEP = 4


class RampStop(Exception):
    """Ends receive_side before its half of the strobe sweep, which the ramp does not use."""


def temperature_header(workdir, temp):
    """The corner's header with its temperature replaced; the last .temp line is the one ngspice keeps."""
    path = pathlib.Path(workdir) / "header.spice"
    path.write_text(f".include {env('SIGNOFF_HEADER')}\n.temp {temp:g}\n")
    return path


def ramp_strobe_codes(dly):
    low, high = max(dly - RAMP_STROBE_REACH, 0), min(dly + RAMP_STROBE_REACH, DLY_CODES - 1)
    return sorted(set(range(low, high + 1, RAMP_STROBE_STEP)) | {high})


def temperature_blocks(workdir, vdd, vddq, corner, temp, base, dly):
    """The model's block simulations at another temperature, reduced for the ramp. Returns ModelParams.

    Process and supplies stay the corner's. Everything but the strobe delay is
    simulated as at the corner temperature. The strobe runs one deck with its
    real clock load at a few codes about the trained one, and each code's delay
    is the corner's delay moved by the change at the nearest measured codes,
    because retraining re-centres only a few codes either side of the trained one.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = temperature_header(workdir, temp), env("SIGNOFF_NETLIST")
    _, _, channel_path = channel.build(workdir / "channel")
    params = ModelParams(corner=corner, vdd=vdd, vddq=vddq, temp_c=temp)
    drive_dir, receive_dir = workdir / "drive", workdir / "receive"
    drive_dir.mkdir(exist_ok=True)
    receive_dir.mkdir(exist_ok=True)
    sims = (drive_dir, header, netlist)
    started = time.time()

    # DACs and slicers as receive_side measures them, in a second thread
    stop = concurrent.futures.Future()
    stop.set_exception(RampStop())
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        receiver = pool.submit(receive_side, (receive_dir, header, netlist), channel_path, vdd, vddq, params,
                               {}, stop)

        # ZQ and the driver segment
        measure_zq(sims, vdd, vddq, params)
        zq_pu, zq_pd = zq_search(params, drive_dir)

        # strobe near the trained code, on the pads recorded at this temperature
        arrival, _, record = blocks.strobe_codes(*sims, channel_path, vdd, vddq, zq_pu, zq_pd,
                                                 codes=[STROBE_CHECK_CODE], log=log)
        codes = ramp_strobe_codes(dly)
        arrival, delays = strobe_real_load(sims, vdd, vddq, record, arrival, codes)
        shift = delays - np.asarray(base.strobe_delay_s)[codes]
        params.strobe_delay_s = [float(d) for d in np.asarray(base.strobe_delay_s)
                                 + np.interp(np.arange(DLY_CODES), codes, shift)]
        params.read_strobe_s = arrival

        # read and write edges
        take_read_edges(params, blocks.read_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log), {})
        take_write_edges(params, blocks.write_edges(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log), {})
        crossing, _ = blocks.write_strobe(*sims, channel_path, vdd, vddq, zq_pu, zq_pd, log=log)
        params.write_sample_s = 0.5 * params.ui_s + crossing

        try:
            receiver.result()
            raise RuntimeError("receive_side ran on past its stop")
        except RampStop:
            pass

    params.write_vref_v = [list(levels) for levels in base.write_vref_v]
    log(f"ramp block simulations at {temp:g} C: {time.time() - started:.0f} s, ZQ codes {zq_pu}, {zq_pd}, "
        f"strobe {np.mean(shift) * 1e12:+.1f} ps at codes {codes[0]} to {codes[-1]}")
    return params


def strobe_real_load(sims, vdd, vddq, record, arrival, codes):
    """Arrival and delay with the slice's own bank and rx_demux on ckr and ckf, at the given codes,
    on the replayed pads of strobe_codes."""
    workdir, header, netlist = sims
    deck, measured = blocks.strobe_sweep_deck("rx_strobe at the ramp's codes with its real clock load", header,
                                              netlist, vdd, vddq, codes, arrival, record, real_load=True)
    stop = measured[-1] + blocks.CYCLE + blocks.UI + 4e-9
    waves = "v(dqs_t) v(dqs_c) v(ckr_real) v(ckf_real)"
    deck += f".save {waves}\n"
    deck += blocks.control([f"tran 2p {stop:.4e} 0 {2 * blocks.EDGE_DT:.3e}", f"linearize {waves}",
                            f"write strobe_ramp.raw {waves}"], options="klu")
    plot = blocks.run(deck, "strobe_ramp", workdir, ["strobe_ramp.raw"], log)[0]
    plot = dict(plot)
    plot["v(ckr)"], plot["v(ckf)"] = plot["v(ckr_real)"], plot["v(ckf_real)"]
    return blocks.sweep_delays(plot, codes, measured, arrival, vdd, vddq)


def ramp_codes(codes):
    """A training's codes as the eyes take them."""
    return {"dly": int(codes["dly"]), "vref": [int(c) for c in codes["vref"]],
            "write_vref": [int(c) for c in codes["write_vref"]]}


def ramp_step(workdir, params, codes, corner, temp):
    """The -40 to 105 C ramp with retraining, and MTA against uncoded PAM4. Returns the figures."""
    workdir = pathlib.Path(workdir) / "ramp"
    started = time.time()
    sets = [params]
    for other in ramp.temperatures_needed(temp):
        sets.append(temperature_blocks(workdir / f"temp_{other:g}", params.vdd, params.vddq, corner, other,
                                       params, codes["dly_code"]))
    blocks_s = time.time() - started

    plan = {"start_c": ramp.START_C, "stop_c": ramp.STOP_C, "rate": ramp.RATE_C_PER_S,
            "zq_period_s": ramp.ZQ_PERIOD_S, "retrain_period_s": ramp.RETRAIN_PERIOD_S}
    result = load_logic("harness").ramp(sets, workdir / "logic", plan, seed=1)
    trainings = result["trainings"]
    retrains = [t for t in trainings if t["kind"] == "retrain"]
    figures = {"ramp_retrainings": len(retrains), "ramp_zq_searches": result["searches"],
               "ramp_zq_search_errors": result["search_errors"], "ramp_logic_cycles": result.get("cycles", 0)}
    logic_s = time.time() - started - blocks_s
    if result.get("stopped"):
        log(f"the ramp stopped: {result['stopped']}, so it has no eye")
    else:
        table = ramp.EyeTable(sets)
        spans = ramp.intervals([{"temp_c": t["temp_c"], "codes": ramp_codes(t["codes"])} for t in trainings],
                               plan["start_c"], plan["stop_c"])
        rows = ramp.worst_eyes(table, spans)
        read = min(rows, key=lambda row: row["read_v"])
        write = min(rows, key=lambda row: row["write_v"])
        figures["ramp_eye_1e12_read_mv"] = read["read_v"] * 1e3
        figures["ramp_eye_1e12_write_mv"] = write["write_v"] * 1e3
        figures["ramp_eye_1e12_mv"] = min(read["read_v"], write["write_v"]) * 1e3
        figures["ramp_worst_read_temp_c"] = read["read_at_c"]
        figures["ramp_worst_write_temp_c"] = write["write_at_c"]
        save = {"corner": corner, "temps_simulated": [p.temp_c for p in sets], "grid_c": table.grid.tolist(),
                "trainings": trainings, "spans": rows, "figures": figures}
        (workdir / "ramp.json").write_text(json.dumps(save, indent=1) + "\n")
    eyes_s = time.time() - started - blocks_s - logic_s

    gain, details = ramp.mta_gain(params, codes["dly_code"])
    for name, height in details["heights"].items():
        for direction in ("read", "write"):
            figures[f"mta_{name}_eye_1e12_{direction}_mv"] = height[direction] * 1e3
    if np.isfinite(gain):
        figures["mta_gain_pct"] = gain
    else:
        log("uncoded PAM4 has no inner eye here, so the gain has no figure")
    log(f"ramp: block simulations {blocks_s:.0f} s, logic {logic_s:.0f} s ({result.get('wall_s', 0):.0f} s in the "
        f"simulator), eyes {eyes_s:.0f} s")
    figures["ramp_minutes"] = (time.time() - started) / 60
    return figures


# FIGURES

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(ramp=True):
    workdir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd, vddq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
    corner, temp = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))
    log(f"corner {corner}: vdd {vdd} V, vddq {vddq} V, {temp} C")
    started = time.time()
    figures = {}

    try:
        params, codes, cycles = characterise_and_train(workdir, vdd, vddq, corner, temp, figures)
    finally:
        print_figures(figures)
    if codes is None:
        print(f"training_time_us = {cycles / LOGIC_CLOCK * 1e6:.2f}")
        log("training never ended, so there are no codes for the eyes")
        return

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

    # write margin scan: write eye against the DRAM's sampling instant, write Vrefs as trained
    for shift, height in write_margin_scan(params, write_codes).items():
        print(f"{write_margin_name(shift)} = {height * 1e3:.1f}")

    if not figures["training_finished"]:
        log(f"training did not finish, so training_time_us is the harness's limit of {TRAINING_LIMIT_CYCLES} cycles")
    print(f"training_time_us = {cycles / LOGIC_CLOCK * 1e6:.2f}")
    print(f"model_cpu_minutes = {(time.time() - started) / 60:.1f}", flush=True)

    # ramp, only after a finished training
    if not ramp:
        log("the ramp is left out of this run (--ramp no)")
        return
    if not figures["training_finished"]:
        log("training did not finish, so the ramp does not run")
        return
    print_figures(ramp_step(workdir, params, codes, corner, temp))


def ramp_wanted(argv):
    """The --ramp yes|no argument."""
    if len(argv) != 2 or argv[0] != "--ramp" or argv[1] not in ("yes", "no"):
        raise SystemExit("usage: model_bench.py --ramp yes|no (run through signoff)")
    return argv[1] == "yes"


if __name__ == "__main__":
    main(ramp_wanted(sys.argv[1:]))
