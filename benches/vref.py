#!/usr/bin/env python3

import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mta, rawfile  # noqa: E402
from model.interface import NOMINAL_VREF_CODE, SLICER_THRESHOLD, LaneModel, ModelParams  # noqa: E402

PARAMS_TT = ROOT / "tests" / "cases" / "model_params_tt.json"

# BENCH TIMING
PERIOD = 1.25e-9                # ckr and ckf, 800 MHz
EDGE = 100e-12                  # 0-100 % ramp of clocks and pad level, 60 ps 20-80 %
FIRST_EDGE = 5e-9               # first ckr rise; the clocks are held low before it
SETTLE_CYCLES = 3               # at the foot of each staircase, past the pad and kickback transients
R_CLOCK = 50.0
R_STATIC = 1000.0
LOAD_Q = "10f"                  # rx_demux flop input and wire
WIRE_DQ = "15f"                 # pad to receiver run

# RAMPS
# A coarse staircase finds each slicer within +-192 mV of its nominal threshold, and a fine
# one finds its offset near where training will end. Each fine staircase starts 10 mV below
# its centre, even at the trained codes where the model predicts the threshold within a
# millivolt, because a +-4 mV one read one to three slicers a sample 0.5 to 1 mV low.
COARSE_HALF, COARSE_STEP = 192e-3, 16e-3
FINE_HALF, FINE_STEP = 10e-3, 0.5e-3
SOLVER = "method=gear reltol=2e-3 trtol=10 bypass=1"

# Slicers 0-2 are high, middle and low on ckr, 3-5 the same on ckf; ramp j serves slicers j and j + 3.
PHASES = ("ckr", "ckf")
PATTERN_BITS = 7 * 600          # MTA-coded PRBS7 for the model's eye centres
SKIP_EDGES = 16                 # the pattern's start, before the channel holds any history
MAX_SHIFT = 12
FIRST_SYMBOL_EDGE = 1           # the logic bench's lane model starts a burst's pattern this many strobe edges in
CONSISTENT_V = 50e-6            # DC table against the operating point of each transient

PROFILE = []                    # name, wall and CPU seconds of each step


def log(message):
    print(f"# {message}", flush=True)


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"vref: {name} is not set; run through signoff")
    return value


# MEASUREMENTS

class OutsideRamp(ValueError):
    """The slicer fired at no step of its staircase."""


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def crossings(t, v, level, after=0.0):
    """Rising crossings of level, by linear interpolation."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[times > after]


def sample(t, v, times):
    t = _vector(t, "t")
    v = _vector(v, "v")
    times = _vector(times, "times")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a sampling time lies outside the waveform")
    return np.interp(times, t, v)


def ramp_threshold(levels, decisions):
    """Input level where decisions turn from 0 to 1 on a rising ramp.

    The zeros are counted, so a slicer that dithers near its threshold gives the
    centre of its dither. The ramp must start with a 0 and end with a 1.
    """
    levels = _vector(levels, "levels")
    decisions = _vector(decisions, "decisions")
    if levels.size != decisions.size:
        raise ValueError(f"{levels.size} levels but {decisions.size} decisions")
    if levels.size < 3:
        raise ValueError("a ramp needs at least three samples")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise ValueError("levels do not rise")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise OutsideRamp(f"threshold outside the ramp from {levels[0]:.4f} to {levels[-1]:.4f} V")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    return levels[0] + (np.sum(decisions == 0) - 0.5) * step


def eye_centres(wave, symbols):
    """Centre of each eye: halfway between the lowest sample of the symbols above and the
    highest of those below. Eye j lies between symbols j and j + 1 (L0 is the highest level)."""
    wave = _vector(wave, "wave")
    symbols = np.asarray(symbols)
    if symbols.shape != wave.shape:
        raise ValueError(f"{wave.size} samples but {symbols.size} symbols")
    centres = []
    for j in range(3):
        upper = wave[symbols <= j]
        lower = wave[symbols > j]
        if upper.size == 0 or lower.size == 0:
            raise ValueError(f"eye {j} has no symbols on one side")
        if upper.min() <= lower.max():
            raise ValueError(f"eye {j} is closed")
        centres.append((upper.min() + lower.max()) / 2)
    return np.array(centres)


def nearest_code(table, level):
    table = _vector(table, "table")
    return int(np.argmin(np.abs(table - level)))


def worst_residual(thresholds, ideals):
    """Largest distance of the six thresholds from their ideals, and which slicer it is."""
    thresholds = _vector(thresholds, "thresholds")
    ideals = _vector(ideals, "ideals")
    if thresholds.size != 6 or ideals.size != 6:
        raise ValueError("six thresholds and six ideals are needed")
    error = np.abs(thresholds - ideals)
    worst = int(np.argmax(error))
    return float(error[worst]), worst


# DECKS
# Every deck holds the same instances in the same order, so that the sample's mismatch
# draws land on the same devices in the DC sweep and in every transient.

def bit_expression(bit, count):
    """Bit of a swept count as an expression that ngspice and Python both read; the half
    code keeps floor away from its steps."""
    return f"floor(({count} + 0.5) / {2 ** bit}) - 2 * floor(({count} + 0.5) / {2 ** (bit + 1)})"


def deck_text(title, vdd, vddq, codes, level_points, control):
    """codes: six static codes, or None to drive every DAC from the swept source vcount."""
    lines = [title,
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             "",
             "* SUPPLIES",
             f"vsupply vdd 0 {vdd}",
             f"vsupply_q vddq 0 {vddq}",
             "",
             "* CODES AND ENABLE"]
    if codes is None:
        lines.append("vcount count 0 0")
    for k in range(6):
        for b in range(6):
            if codes is None:
                lines.append(f"bcode{k}_{b} code{k}_{b}_source 0 v = {vdd} * ({bit_expression(b, 'v(count)')})")
            else:
                level = vdd * ((codes[k] >> b) & 1)
                lines.append(f"vcode{k}_{b} code{k}_{b}_source 0 {level:.4f}")
            lines.append(f"rcode{k}_{b} code{k}_{b}_source code{k}_{b} {R_STATIC}")
    lines += [f"venable enable_source 0 {vdd}", f"renable enable_source en {R_STATIC}", "",
              "* CLOCKS"]
    width = PERIOD / 2 - EDGE
    for name, delay in (("ckr", FIRST_EDGE), ("ckf", FIRST_EDGE + PERIOD / 2)):
        lines.append(f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{width:.4e} {PERIOD:.4e})")
        lines.append(f"r{name} {name}_source {name} {R_CLOCK}")
    pwl = " ".join(f"{t:.5e} {v:.6f}" for t, v in level_points)
    lines += ["",
              "* PAD",
              "* The DRAM end drives 40 ohm against the 60 ohm ODT; its source is set so the pad sits at level.",
              f"vlevel level 0 pwl({pwl})",
              "bchannel channel 0 v = (v(level) - 0.4 * v(vddq)) / 0.6",
              "rchannel channel pad 40",
              "rtermination pad vddq 60",
              "cpad pad 0 250f",
              "rcdm pad dq 50",
              f"cwire dq 0 {WIRE_DQ}",
              "",
              "* DACS AND SLICERS"]
    for k in range(6):
        bits = " ".join(f"code{k}_{b}" for b in range(6))
        lines.append(f"xdac{k} {bits} en vref{k} vddq 0 rx_vref_dac thr={SLICER_THRESHOLD[k]}")
    lines.append("xbank dq " + " ".join(f"vref{k}" for k in range(6)) + " ckr ckf "
                 + " ".join(f"q{k}" for k in range(6)) + " vdd 0 rx_slicer_bank")
    lines += [f"cq{k} q{k} 0 {LOAD_Q}" for k in range(6)]
    lines += ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    cpu_before = own_cpu()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    failed = result.returncode != 0
    for marker in ("Error", "error:", "aborted", "doAnalyses"):
        if marker in output:
            failed = True
    if failed:
        tail = "\n".join(output.splitlines()[-30:])
        raise SystemExit(f"vref: ngspice {name} failed\n{tail}")
    record(name, started, cpu_before)
    return output


def own_cpu():
    """CPU seconds of this process and of the children it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def record(name, started, cpu_before):
    PROFILE.append((name, time.time() - started, own_cpu() - cpu_before))
    log(f"{name} took {PROFILE[-1][1]:.0f} s, {PROFILE[-1][2]:.0f} s of CPU")


def timed(name, action, *args):
    started = time.time()
    cpu_before = own_cpu()
    result = action(*args)
    record(name, started, cpu_before)
    return result


def dac_tables(workdir, vdd, vddq):
    """Settled output of each DAC at every code, from a DC sweep of the whole deck."""
    control = ["dc vcount 0 63 1",
               f"wrdata {workdir / 'dac.txt'} " + " ".join(f"v(vref{k})" for k in range(6))]
    text = deck_text("vref DAC tables", vdd, vddq, None, [(0, 0.5 * vddq)], control)
    run_ngspice(text, "dac", workdir)
    return parse_dac_table(workdir / "dac.txt")


def parse_dac_table(path):
    """wrdata columns: code and v(vref0), code and v(vref1), and so on."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"unreadable DAC table {path}: {error}") from None
    if data.shape != (64, 12):
        raise ValueError(f"DAC table {path} has shape {data.shape}, not 64 codes of six DACs")
    codes = data[:, 0::2]
    if not np.allclose(codes, np.arange(64)[:, None]):
        raise ValueError(f"DAC table {path} does not list codes 0 to 63 in order")
    table = data[:, 1::2].T
    if not np.all(np.isfinite(table)):
        raise ValueError(f"DAC table {path} holds NaN or infinite values")
    return table


def ramp_plan(centres, half, step):
    """Pad level for three rising staircases, one for each threshold, on both phases at once.

    The pad holds one level about each ckr sampling instant and another about each ckf
    instant, so slicer k (k // 3 picks the phase, k % 3 the ramp) climbs its own staircase
    about centres[k]. Returns the PWL points, each slicer's sampling instants and levels,
    and the stop time.
    """
    count = int(round(2 * half / step)) + 1
    cycles = SETTLE_CYCLES + count
    first = FIRST_EDGE + EDGE / 2
    instants = [[] for _ in range(6)]
    levels = [[] for _ in range(6)]
    points = []
    for j in range(3):
        for m in range(cycles):
            cycle = j * cycles + m
            for phase in range(2):
                k = 3 * phase + j
                t = first + cycle * PERIOD + phase * PERIOD / 2
                v = centres[k] - half + max(m - SETTLE_CYCLES, 0) * step
                if not points:
                    points.append((0.0, v))
                points += [(t - PERIOD / 4 + EDGE / 2, v), (t + PERIOD / 4 - EDGE / 2, v)]
                if m >= SETTLE_CYCLES:
                    instants[k].append(t)
                    levels[k].append(v)
    t_stop = first + 3 * cycles * PERIOD + PERIOD
    return points, [np.array(x) for x in instants], [np.array(x) for x in levels], t_stop


def thresholds_on_ramps(workdir, name, vdd, vddq, codes, centres, half, step, tables):
    """Effective threshold of each slicer at the given codes, each on its own staircase."""
    points, instants, levels, t_stop = ramp_plan(centres, half, step)
    saves = ["v(ckr)", "v(ckf)"] + [f"v(q{k})" for k in range(6)] + [f"v(vref{k})" for k in range(6)]
    raw = workdir / f"{name}.raw"
    control = [f"option {SOLVER}",
               f"save {' '.join(saves)}",
               f"tran 10p {t_stop:.5e} 0 50p",
               f"write {raw}"]
    text = deck_text(f"vref thresholds {name}", vdd, vddq, codes, points, control)
    run_ngspice(text, name, workdir)
    wave = rawfile.read(raw)
    t = wave["time"]

    start = np.array([wave[f"v(vref{k})"][0] for k in range(6)])
    expected = np.array([tables[k][codes[k]] for k in range(6)])
    drift = np.max(np.abs(start - expected))
    if drift > CONSISTENT_V:
        raise SystemExit(f"vref: {name} starts {drift * 1e3:.3f} mV away from the DC table, "
                         "so the mismatch sample was not kept")

    found = np.zeros(6)
    for k in range(6):
        decisions = decisions_at(t, wave[f"v({PHASES[k // 3]})"], wave[f"v(q{k})"], instants[k], vdd)
        found[k] = ramp_threshold(levels[k], decisions)
    return found


def decisions_at(t, clock, q, instants, vdd):
    """q just before the clock edge after each planned sampling instant."""
    edges = crossings(t, clock, vdd / 2)
    if edges.size < 2:
        raise ValueError("the clock does not run")
    after = np.clip(np.searchsorted(edges, instants), 1, edges.size - 1)
    nearest = np.where(np.abs(edges[after - 1] - instants) < np.abs(edges[after] - instants), after - 1, after)
    if np.any(np.abs(edges[nearest] - instants) > PERIOD / 4):
        raise ValueError("a clock edge is missing near a planned sampling instant")
    if np.any(nearest + 1 >= edges.size):
        raise ValueError("the run stops before the last decision is read")
    return (sample(t, q, edges[nearest + 1] - 50e-12) > vdd / 2).astype(int)


def locate(workdir, name, vdd, vddq, codes, centres, tables):
    """Thresholds from a fine staircase about centres. Where a slicer fires outside it, a
    coarse pass and a fine one about the coarse result follow, which costs two more runs."""
    try:
        return thresholds_on_ramps(workdir, name, vdd, vddq, codes, centres, FINE_HALF, FINE_STEP, tables)
    except OutsideRamp as missed:
        log(f"{name}: {missed}; searching again")
    wide = thresholds_on_ramps(workdir, f"{name}_coarse", vdd, vddq, codes, centres,
                               COARSE_HALF, COARSE_STEP, tables)
    return thresholds_on_ramps(workdir, f"{name}_fine", vdd, vddq, codes, wide,
                               FINE_HALF, FINE_STEP, tables)


# TRAINING AND IDEALS

def train_on_model(params, workdir):
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from harness import train
    result = train(params, workdir / "training", seed=1)
    raised = [name for name, flag in result["errors"].items() if flag]
    if not result["trained"] or raised:
        raise SystemExit(f"vref: training on the model did not finish (error flags: {raised or 'none'})")
    log(f"training took {result['cycles']} cycles")
    return [int(c) for c in result["vref"]], int(result["dly"])


def ideal_thresholds(params, dly):
    """Eye centres of the model's read wave at the sampling instants of a dly code.

    Strobe edge n samples DRAM symbol n + shift, where the shift counts the channel and
    strobe delays in whole symbols; the shift that opens the eyes widest is taken. Each
    slicer's eye is taken on the pattern symbols it samples during training. The 508-symbol
    pattern has an even period, so each strobe phase sees only its own half of the
    pattern's histories. Training runs on the logic bench's lane model, which starts the
    pattern FIRST_SYMBOL_EDGE edges into the burst and gives its even edges to the ckr
    slicers (0 to 2), so edge n of this wave is a ckr edge when n + FIRST_SYMBOL_EDGE is even.
    """
    model = LaneModel(params, seed=1)
    symbols = np.array(mta.encode(mta.prbs(7, 0x7F, PATTERN_BITS)), dtype=int)
    wave = model.read_wave(symbols, model.read_instants(len(symbols), dly))
    best = None
    for shift in range(MAX_SHIFT + 1):
        edges = np.arange(SKIP_EDGES, len(symbols) - shift)
        sampled = symbols[edges + shift]
        try:
            phases = (edges + FIRST_SYMBOL_EDGE) % 2
            centres = [eye_centres(wave[edges[phases == phase]], sampled[phases == phase]) for phase in range(2)]
        except ValueError:
            continue
        opening = min(eye_openings(wave[edges], sampled))
        if best is None or opening > best[0]:
            best = (opening, np.concatenate(centres))
    if best is None:
        raise ValueError(f"the model's read eye is closed at dly code {dly} for every symbol shift")
    return best[1]


def widest_dly(params):
    """Even dly code where the model's read eye is widest open, as the strobe step picks it."""
    model = LaneModel(params, seed=1)
    symbols = np.array(mta.encode(mta.prbs(7, 0x7F, PATTERN_BITS)), dtype=int)
    best = None
    for dly in range(0, len(params.strobe_delay_s), 2):
        wave = model.read_wave(symbols, model.read_instants(len(symbols), dly))
        for shift in range(MAX_SHIFT + 1):
            edges = np.arange(SKIP_EDGES, len(symbols) - shift)
            opening = min(eye_openings(wave[edges], symbols[edges + shift]))
            if best is None or opening > best[0]:
                best = (opening, dly)
    if best[0] <= 0:
        raise ValueError("the model's read eye is closed at every dly code")
    return best[1]


def eye_openings(wave, symbols):
    return [wave[symbols <= j].min() - wave[symbols > j].max() for j in range(3)]


# MAIN

def main():
    workdir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    vddq = float(env("SIGNOFF_VDDQ"))
    log(f"corner {env('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}: "
        f"vdd {vdd} V, vddq {vddq} V, {env('SIGNOFF_TEMP')} C")
    if not PARAMS_TT.exists():
        raise SystemExit(f"vref: {PARAMS_TT.relative_to(ROOT)} is missing")
    started = time.time()

    # step 1: DAC tables, then each offset where training will end
    # The coarse pass at the nominal codes shows where each slicer fires. The fine pass moves
    # each DAC so that the slicer fires near the model's eye centre at its widest dly code,
    # because the offset moves with the input common mode.
    params = ModelParams.load(PARAMS_TT)
    target = timed("model eye", lambda: ideal_thresholds(params, widest_dly(params)))
    tables = dac_tables(workdir, vdd, vddq)
    nominal = list(NOMINAL_VREF_CODE)
    at_nominal = np.array([tables[k][nominal[k]] for k in range(6)])
    coarse = thresholds_on_ramps(workdir, "coarse", vdd, vddq, nominal, at_nominal,
                                 COARSE_HALF, COARSE_STEP, tables)
    near = [nearest_code(tables[k], target[k] - (coarse[k] - at_nominal[k])) for k in range(6)]
    guess = np.array([tables[k][near[k]] for k in range(6)]) + coarse - at_nominal
    fine = locate(workdir, "fine", vdd, vddq, near, guess, tables)
    offsets = fine - np.array([tables[k][near[k]] for k in range(6)])
    for k in range(6):
        print(f"offset{k}_mv = {offsets[k] * 1e3:.3f}")

    # step 2: training on the model with the logic
    params.dac_v = tables.tolist()
    params.slicer_offset_v = offsets.tolist()
    codes, dly = timed("training on the model", train_on_model, params, workdir)
    for k in range(6):
        print(f"vref{k}_code = {codes[k]}")
    print(f"dly_code = {dly}")

    # step 3: thresholds on the transistors at the trained codes
    predicted = np.array([tables[k][codes[k]] + offsets[k] for k in range(6)])
    trained = locate(workdir, "trained", vdd, vddq, codes, predicted, tables)

    ideals = timed("model ideals", ideal_thresholds, params, dly)
    residual, worst = worst_residual(trained, ideals)
    for k in range(6):
        print(f"residual{k}_mv = {(trained[k] - ideals[k]) * 1e3:.3f}")
        print(f"model_residual{k}_mv = {(predicted[k] - ideals[k]) * 1e3:.3f}")
    print(f"worst_slicer = {worst}")
    print(f"residual_mv = {residual * 1e3:.3f}")
    spice = sum(cpu for name, _, cpu in PROFILE if not name.startswith(("model", "training")))
    log(f"sample took {time.time() - started:.0f} s, {spice:.0f} s of it ngspice CPU")


if __name__ == "__main__":
    main()
