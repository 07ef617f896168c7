import itertools
import os
import pathlib
import subprocess
import time

import numpy as np

from model import measure, rawfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

UI = 625e-12
EDGE = 100e-12                  # 0-100 % ramp, 60 ps 20-80 %
R_STATIC = 1000.0
R_LOGIC = 500.0                 # serialiser output and logic drivers
R_CLOCK = 50.0
EDGE_DT = 5e-12

# The kit takes longer to load than most of these decks take to run, so each
# sweep stays inside one ngspice run with its own control loop. rshunt keeps
# the latches' floating nodes from stopping a run with a singular matrix.
SOLVER = "option method=gear rshunt=1e9 reltol=1e-3"
# Transients find their operating point by source stepping, as the lane's
# decks do. DC sweeps keep gmin stepping, because source stepping failed on
# three points of the write levels at ff_cold and the fallback left them 0.5 V
# off.
TRANSIENT_START = "option gminsteps=0"


class BlockSimulationError(RuntimeError):
    """An ngspice run that failed or gave figures outside what the model can use."""


# DECK PLUMBING

def header(title, header_path, netlist_path, extra=()):
    text = f"{title}\n.include {header_path}\n.include {netlist_path}\n"
    for path in extra:
        text += f".include {path}\n"
    return text + "\n"


def static_bits(prefix, code, bits, vdd):
    """Static logic lines of a code, each behind the logic's own source resistance."""
    text = ""
    for b in range(bits):
        name = f"{prefix}{b}"
        text += (f"V{name} {name}_src 0 {vdd * ((code >> b) & 1):.4f}\n"
                 f"R{name} {name}_src {name} {R_STATIC}\n")
    return text


def swept_bits(prefix, bits, vdd, sweep="count"):
    """Code lines that follow a DC-swept count, one code per sweep point."""
    text = ""
    for b in range(bits):
        low, high = 2 ** b, 2 ** (b + 1)
        text += (f"B{prefix}{b} {prefix}{b}_src 0 V = {vdd} * (floor(V({sweep}) / {low} + 0.5 / {low})"
                 f" - 2 * floor(V({sweep}) / {high} + 0.5 / {high}))\n"
                 f"R{prefix}{b} {prefix}{b}_src {prefix}{b} {R_LOGIC}\n")
    return text


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def ramp_points(initial, events, ramp=EDGE):
    """Ramps of `ramp` starting at each (time, level) event."""
    points = [(0.0, initial)]
    level = initial
    for start, new in events:
        if new == level:
            continue
        points += [(start, level), (start + ramp, new)]
        level = new
    return points


def run(deck, name, workdir, raw_names, log=print):
    """One batch ngspice run that writes the named raw files; returns their first plots."""
    workdir = pathlib.Path(workdir)
    for raw in raw_names:
        (workdir / raw).unlink(missing_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    started = time.time()
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as output_file:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir, stdout=output_file,
                                   stderr=subprocess.STDOUT, text=True)
        # wait4 gives this run's own CPU time, where two runs share the process
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log_path.read_text()
    missing = [raw for raw in raw_names if not (workdir / raw).exists()]
    failed = process.returncode != 0 or bool(missing)
    for marker in ("simulation(s) aborted", "Error:", "error:", "doAnalyses:", "Timestep too small"):
        if marker in output:
            failed = True
    if failed:
        tail = "\n".join(output.splitlines()[-25:])
        raise BlockSimulationError(f"ngspice {name} failed\n{tail}")
    log(f"{name}: {time.time() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} CPU-s")
    return [rawfile.read(workdir / raw) for raw in raw_names]


def control(lines, options=None):
    lines = list(lines)
    first = next((k for k, line in enumerate(lines) if line.startswith("tran ")), None)
    if first is not None:
        if any(line.startswith("dc ") for line in lines[first:]):
            raise ValueError("a DC sweep after a transient would inherit the transient's start")
        lines.insert(first, TRANSIENT_START)
    solver = SOLVER if options is None else f"{SOLVER} {options}"
    return "\n".join([".control", "set num_threads=1", solver, *lines, ".endc", ".end", ""])


# ZQ LEGS

def zq_legs_deck(title, header_path, netlist_path, vdd, vddq):
    """One segment pulling up and one pulling down at VDDQ/2, swept over the 32 trim codes."""
    text = header(title, header_path, netlist_path)
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\nVcount count 0 0\n"
    text += swept_bits("pu", 5, vdd) + swept_bits("pd", 5, vdd)
    text += f"Rhi vdd hi {R_STATIC}\nRlo lo 0 {R_STATIC}\n"
    text += ("Xleg_up lo lo lo hi lo lo lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_up vdd vddq 0 tx_driver\n"
             "Xleg_down hi lo lo hi lo lo lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_down vdd vddq 0 tx_driver\n")
    text += f"Vup pad_up 0 {vddq / 2}\nVdown pad_down 0 {vddq / 2}\n"
    return text


def zq_legs(workdir, header_path, netlist_path, vdd, vddq, log=print):
    """Leg resistance of one segment at VDDQ/2 for every trim code: (pull-up, pull-down) in ohms."""
    deck = zq_legs_deck("zq legs at VDDQ/2", header_path, netlist_path, vdd, vddq)
    deck += control(["dc vcount 0 31 1", "write zq_legs.raw"])
    plot = run(deck, "zq_legs", workdir, ["zq_legs.raw"], log)[0]
    up = (vddq / 2) / plot["i(vup)"]
    down = -(vddq / 2) / plot["i(vdown)"]
    return _checked_table("pull-up leg", up, 32), _checked_table("pull-down leg", down, 32)


def _checked_table(name, values, count):
    """A swept table of the right length; its values are whatever the circuit gave."""
    values = np.asarray(values, dtype=float)
    if values.size != count or np.any(np.isnan(values)):
        raise BlockSimulationError(f"{name}: expected {count} values, got {values.size}")
    return values


# VREF DACS

DAC_THRESHOLDS = (0.9, 0.7, 0.5)


def dac_transfer(workdir, header_path, netlist_path, vdd, vddq, log=print):
    """Settled output of a DAC of each threshold for the 64 codes: 3 x 64 volts."""
    text = header("rx_vref_dac transfer", header_path, netlist_path)
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\nVcount count 0 0\n"
    text += swept_bits("code", 6, vdd)
    text += f"Ven en_src 0 {vdd}\nRen en_src en {R_LOGIC}\n"
    for k, threshold in enumerate(DAC_THRESHOLDS):
        text += f"Xdac{k} code0 code1 code2 code3 code4 code5 en vref{k} vddq 0 rx_vref_dac thr={threshold}\n"
    text += control(["dc vcount 0 63 1", "write dac_transfer.raw"])
    plot = run(text, "dac_transfer", workdir, ["dac_transfer.raw"], log)[0]
    curves = np.array([plot[f"v(vref{k})"] for k in range(3)])
    if curves.shape != (3, 64) or not np.all(np.isfinite(curves)):
        raise BlockSimulationError("dac transfer: expected 3 curves of 64 codes")
    if np.any(np.diff(curves, axis=1) <= 0):
        log("dac transfer: a DAC is not monotonic")
    return curves


def dac_settling(workdir, header_path, netlist_path, vdd, vddq, log=print, code=32):
    """One-LSB step time constant of each DAC (code to code + 1), slicer input as load."""
    text = header("rx_vref_dac one-LSB step", header_path, netlist_path)
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    step_at = 20e-9
    for b in range(6):
        before, after = (code >> b) & 1, ((code + 1) >> b) & 1
        points = ramp_points(before * vdd, [(step_at, after * vdd)])
        text += f"Vcode{b} code{b}_src 0 {pwl(points)}\nRcode{b} code{b}_src code{b} {R_LOGIC}\n"
    text += f"Ven en_src 0 {vdd}\nRen en_src en {R_LOGIC}\n"
    for k, threshold in enumerate(DAC_THRESHOLDS):
        text += f"Xdac{k} code0 code1 code2 code3 code4 code5 en vref{k} vddq 0 rx_vref_dac thr={threshold}\n"
        text += f"Cslicer{k} vref{k} 0 5f\n"
    stop = step_at + 400e-9
    text += control([f"tran 0.1n {stop:.4e} 0 1n", "linearize", "write dac_settling.raw"])
    plot = run(text, "dac_settling", workdir, ["dac_settling.raw"], log)[0]
    t = plot["time"]
    taus = []
    for k in range(3):
        taus.append(first_order_tau(t, plot[f"v(vref{k})"], step_at))
    return np.array(taus)


def first_order_tau(t, v, step_at):
    """Time from step_at until v has moved 63.2 % of the way to its final value."""
    t, v = np.asarray(t), np.asarray(v)
    start = np.interp(step_at, t, v)
    final = np.mean(v[t > t[-1] - 0.05 * (t[-1] - step_at)])
    swing = final - start
    if abs(swing) < 1e-4:
        raise BlockSimulationError("dac step: the output did not move")
    progress = (v - start) / swing
    after = t >= step_at
    reached = np.nonzero(after & (progress >= 1 - np.exp(-1)))[0]
    if reached.size == 0:
        raise BlockSimulationError("dac step: never reached 63 %")
    k = reached[0]
    k0 = max(k - 1, 0)
    if progress[k] == progress[k0]:
        return float(t[k] - step_at)
    crossing = t[k0] + (t[k] - t[k0]) * ((1 - np.exp(-1)) - progress[k0]) / (progress[k] - progress[k0])
    return float(crossing - step_at)


# READ PATH

def _code_lines(zq_pu, zq_pd, vdd):
    return static_bits("zq_pu", zq_pu, 5, vdd) + static_bits("zq_pd", zq_pd, 5, vdd)


def _strobe_receive_side(vdd, vddq, dly_code, ren_points, dly_lines=None, real_load=False, record=None):
    """Strobe pads, rx_strobe at one delay code (or on dly_lines) and its clock loads.

    The pads are driven through the channels against the ODT, or with a
    record from strobe_codes replayed on them. With real_load a second
    rx_strobe on the same pads and codes drives the slice's own bank and
    rx_demux (ckr_real, ckf_real).
    """
    if record is None:
        text = ("Xdrvt lo lo lo lo lo lo odt_en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3"
                " zq_pd4 dqs_t vdd vddq 0 tx_driver\n"
                "Xdrvc lo lo lo lo lo lo odt_en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3"
                " zq_pd4 dqs_c vdd vddq 0 tx_driver\n"
                "Xch_dqs_t dqs_t dqs_t_far 0 channel\nXch_dqs_c dqs_c dqs_c_far 0 channel\n")
    else:
        text = replay_sources(record)
    text += ("Xpad_dqs_t dqs_t rx_dqs_t vddq 0 pad_esd\nXpad_dqs_c dqs_c rx_dqs_c vddq 0 pad_esd\n"
             "Cw_rx_dqs_t rx_dqs_t 0 15f\nCw_rx_dqs_c rx_dqs_c 0 15f\n")
    text += static_bits("dly", dly_code, 6, vdd) if dly_lines is None else dly_lines
    text += f"Vren ren_src 0 {pwl(ren_points)}\nRren ren_src ren {R_LOGIC}\n"
    text += "Xstrobe rx_dqs_t rx_dqs_c ren dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd 0 rx_strobe\n"
    # the bank's and demultiplexer's clock load as a lumped estimate, corrected by strobe_load_delta
    text += f"Cckr ckr 0 {LUMPED_CLOCK_LOAD}\nCckf ckf 0 {LUMPED_CLOCK_LOAD}\n"
    if real_load:
        text += ("Xstrobe_real rx_dqs_t rx_dqs_c ren dly0 dly1 dly2 dly3 dly4 dly5 ckr_real ckf_real vdd 0 rx_strobe\n"
                 + strobe_clock_load(vddq, "ckr_real", "ckf_real"))
    return text


LUMPED_CLOCK_LOAD = "85f"
# Level of the load bank's dq against VDDQ, about L1, so that the high slicers
# decide low and the others high.
LOAD_DQ = 0.8


def strobe_clock_load(vddq, ckr="ckr", ckf="ckf"):
    """rx_slicer_bank and rx_demux on ckr and ckf, as the slice has them, with their inputs held.

    Only the clock load matters to the strobe delay, so dq and the Vrefs are
    stiff DC levels and every slicer decides the same way each cycle.
    """
    text = "\n* SLICER BANK AND DEMULTIPLEXER ON THE STROBE PHASES\n"
    text += f"Vload_dq load_dq 0 {LOAD_DQ * vddq:.4f}\n"
    for k, fraction in enumerate(SLICER_FRACTIONS * 2):
        text += f"Vload_vref{k} load_vref{k} 0 {fraction * vddq:.4f}\n"
    outputs = " ".join(f"load_q{k}" for k in range(6))
    words = " ".join(f"load_rdata{i}" for i in range(24))
    text += ("Xload_bank load_dq " + " ".join(f"load_vref{k}" for k in range(6))
             + f" {ckr} {ckf} {outputs} vdd 0 rx_slicer_bank\n")
    text += f"Xload_demux {outputs} {ckr} {ckf} ren {words} load_rclk vdd 0 rx_demux\n"
    for i in range(24):
        text += f"Cload_rdata{i} load_rdata{i} 0 5f\n"
    return text + "Cload_rclk load_rclk 0 5f\n"


def strobe_sources(vddq, t_park, t_toggle, cycles):
    """DQS_t and DQS_c behind the DRAM's drivers: idle high, parked, then toggling."""
    cycle = 2 * UI
    true_events = [(t_park, 0.0)]
    complement_events = []
    for k in range(cycles):
        rise = t_toggle + k * cycle
        true_events += [(rise, vddq), (rise + UI, 0.0)]
        complement_events += [(rise, 0.0), (rise + UI, vddq)]
    rises = [t_toggle + k * cycle for k in range(cycles)]
    return ramp_points(vddq, true_events), ramp_points(vddq, complement_events), rises


READ_PLATEAU = 16e-9            # long enough for the line's skin-effect tail
READ_START = 2e-9


def read_edges_deck(title, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd):
    """DRAM driver, channel, our pad with ODT and the slicer bank's input, for a DQ step sequence."""
    text = header(title, header_path, netlist_path,
                  [channel_path, ROOT / "benches" / "dram_model.sp"])
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    text += f"Rhi vdd hi {R_STATIC}\nRlo lo 0 {R_STATIC}\nVodt odt_src 0 {vdd}\nRodt odt_src odt_en {R_STATIC}\n"
    text += _code_lines(zq_pu, zq_pd, vdd)

    # one DQ step from L0 to L3, and a DC offset that sets the four levels
    text += f"Vsrc_dq src_step 0 {pwl(ramp_points(vddq, [(READ_START, 0.0)]))}\nVlevel src_dq src_step 0\n"
    text += ("Xdrv lo lo lo lo lo lo odt_en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4"
             " dq vdd vddq 0 tx_driver\n"
             "Xpad_dq dq rx_dq vddq 0 pad_esd\nCw_rx_dq rx_dq 0 15f\nXch_dq dq dq_far 0 channel\n")

    # slicer bank in reset, Vref inputs on their filters
    for k, threshold in enumerate((0.9, 0.7, 0.5, 0.9, 0.7, 0.5)):
        text += f"Vvref{k} vref{k}_src 0 {threshold * vddq:.4f}\nRvref{k} vref{k}_src vref{k} 5k\nCvref{k} vref{k} 0 2p\n"
    text += ("Xbank rx_dq vref0 vref1 vref2 vref3 vref4 vref5 lo lo q0 q1 q2 q3 q4 q5 vdd 0 rx_slicer_bank\n")

    # the strobe drivers idle at VDDQ
    text += f"Vsrc_dqs src_dqs 0 {vddq}\n"
    text += "Xdram dq_far dqs_t_far dqs_c_far src_dq src_dqs src_dqs vddq 0 dram_read\n"
    return text


def read_edges(workdir, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd, log=print):
    """Settled read levels at the slicer input and its step response, 0 to 1 from the source edge."""
    deck = read_edges_deck("read path edges", header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd)
    stop = READ_START + READ_PLATEAU
    deck += control([f"dc vlevel {-vddq:.6f} 0 {vddq / 3:.6f}", "write read_levels.raw v(rx_dq)",
                     f"tran 2p {stop:.4e} 0 {EDGE_DT:.3e}", "linearize v(rx_dq)", "write read_edges.raw v(rx_dq)"])
    plots = run(deck, "read_edges", workdir, ["read_levels.raw", "read_edges.raw"], log)
    if len(plots[0]["v(rx_dq)"]) != 4:
        raise BlockSimulationError("read edges: expected a 4-point DC sweep and a transient")
    levels = [float(x) for x in plots[0]["v(rx_dq)"][::-1]]
    if not levels[0] > levels[1] > levels[2] > levels[3]:
        raise BlockSimulationError(f"read levels out of order: {np.round(levels, 4)}")

    t = plots[1]["time"]
    v = plots[1]["v(rx_dq)"]
    # The line's tail still moves after the table ends, and the model holds the
    # last value, so the step is scaled to end at exactly 1.
    grid = np.arange(0, READ_PLATEAU - 1e-9, EDGE_DT)
    moved = np.interp(READ_START + grid, t, v) - levels[0]
    step = moved / moved[-1]

    return {
        "levels": levels,
        "step": step,
    }


# STROBE RECEIVER

STROBE_PARK = 1e-9
STROBE_START = 2.5e-9           # first source rise after the park
# The sweeps force the pads with the first REPLAY_LEAD cycles that strobe_codes
# records on the real ODT and then repeat the last of them. The pads settle
# within 0.1 ps by then, and two more cycles keep the end of the record clear
# of the source stopping.
REPLAY_LEAD = 12
STROBE_CYCLES = REPLAY_LEAD + 2


def strobe_codes_deck(title, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd):
    """The read strobe from the DRAM's drivers through the channels and our pads to rx_strobe."""
    text = header(title, header_path, netlist_path,
                  [channel_path, ROOT / "benches" / "dram_model.sp"])
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    text += f"Rlo lo 0 {R_STATIC}\nVodt odt_src 0 {vdd}\nRodt odt_src odt_en {R_STATIC}\n"
    text += _code_lines(zq_pu, zq_pd, vdd)
    true_points, complement_points, rises = strobe_sources(vddq, STROBE_PARK, STROBE_START, STROBE_CYCLES)
    text += f"Vsrc_dqs_t src_dqs_t 0 {pwl(true_points)}\nVsrc_dqs_c src_dqs_c 0 {pwl(complement_points)}\n"
    text += f"Vsrc_dq src_dq 0 {vddq}\n"
    text += _strobe_receive_side(vdd, vddq, 0, [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, vdd)])
    text += "Xdram dq_far dqs_t_far dqs_c_far src_dq src_dqs_t src_dqs_c vddq 0 dram_read\n"
    text += "Rdq_far dq_far vddq 60\n"
    return text, rises


def strobe_codes(workdir, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd,
                 codes=range(64), log=print):
    """Read strobe arrival at our pads and rx_strobe's delay for each code, on the real ODT.

    Returns (arrival, delays, record): the source edge start to the pad
    crossing; for each code the pad crossing to the ckr and ckf rises,
    averaged over the last two cycles; and the pad waves of the first code
    for the sweeps to replay.
    """
    codes = list(codes)
    name = "strobe_codes"
    deck, rises = strobe_codes_deck("rx_strobe delay per code", header_path, netlist_path, channel_path,
                                    vdd, vddq, zq_pu, zq_pd)
    stop = rises[-1] + UI + 4e-9
    lines = []
    for code in codes:
        for b in range(6):
            lines.append(f"alter vdly{b} dc = {vdd * ((code >> b) & 1):.4f}")
        lines += [f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}",
                  "linearize v(dqs_t) v(dqs_c) v(ckr) v(ckf)",
                  f"write {name}_{code}.raw v(dqs_t) v(dqs_c) v(ckr) v(ckf)"]
    deck += ".save v(dqs_t) v(dqs_c) v(ckr) v(ckf)\n"
    deck += control(lines, options="klu")
    plots = run(deck, name, workdir, [f"{name}_{code}.raw" for code in codes], log)

    arrivals, delays = [], []
    for code, plot in zip(codes, plots):
        t = plot["time"]
        rising, falling = settled_crossings(t, plot["v(dqs_t)"] - plot["v(dqs_c)"], 0.1 * vddq)
        if len(rising) != len(rises) or len(falling) != len(rises):
            raise BlockSimulationError(f"strobe at code {code}: {len(rising)} rising and {len(falling)} "
                                       f"falling pad crossings for {len(rises)} cycles")
        ckr = measure.crossings(t, plot["v(ckr)"], vdd / 2, "rise")
        ckf = measure.crossings(t, plot["v(ckf)"], vdd / 2, "rise")
        measured = []
        for k in (STROBE_CYCLES - 2, STROBE_CYCLES - 1):
            pad_rise, pad_fall = rising[k], falling[k]
            arrivals.append(pad_rise - rises[k])
            measured.append(_first_after(ckr, pad_rise, f"ckr at code {code}") - pad_rise)
            measured.append(_first_after(ckf, pad_fall, f"ckf at code {code}") - pad_fall)
        delays.append(float(np.mean(measured)))
    return float(np.mean(arrivals)), np.array(delays), pad_record(plots[0])


def pad_record(plot, lead=REPLAY_LEAD, start=STROBE_START, step=EDGE_DT):
    """The strobe pads' waves through the last source rise of the replayed lead-in cycles, on an even grid.

    Returns (times, true, complement). A run that ends before it raises.
    """
    t = np.asarray(plot["time"], dtype=float)
    count = int(round((start + lead * CYCLE) / step))
    if t.size < 2 or t[-1] < count * step:
        raise BlockSimulationError(f"pad record: the run ends before the {lead} cycles to replay")
    times = np.arange(count + 1) * step
    return times, np.interp(times, t, plot["v(dqs_t)"]), np.interp(times, t, plot["v(dqs_c)"])


def _table(times, values, per_line=6):
    pairs = [f"{t:.6e}, {v:.6g}" for t, v in zip(times, values)]
    return ",\n+ ".join(", ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def replay_sources(record):
    """Sources that force dqs_t and dqs_c to a pad record and then repeat its last cycle.

    The table sits in a B source, because a PWL source puts a breakpoint at
    every point and each one cuts the time step.
    """
    times, true, complement = (np.asarray(x, dtype=float) for x in record)
    step = times[1] - times[0] if times.size > 1 else 0.0
    per_cycle = int(round(CYCLE / step)) if step > 0 else 0
    if (times.size <= per_cycle or per_cycle < 2 or true.shape != times.shape or complement.shape != times.shape
            or np.any(np.abs(np.diff(times) - step) > 1e-3 * step) or abs(per_cycle * step - CYCLE) > 1e-3 * step
            or not (np.all(np.isfinite(true)) and np.all(np.isfinite(complement)))):
        raise ValueError("a pad record needs two finite waves on one even grid longer than a strobe cycle")
    end = times[-1]
    repeat = end - CYCLE
    phase = f"time - {repeat:.6e} - {CYCLE:.6e} * floor((time - {repeat:.6e}) / {CYCLE:.6e})"
    text = ""
    for side, wave in (("t", true), ("c", complement)):
        # the repeated cycle closes on its own first value, so it joins itself without a step
        cycle = np.append(wave[-per_cycle - 1:-1], wave[-per_cycle - 1])
        text += (f"Breplay_{side} dqs_{side} 0 V = time < {end:.6e}\n+ ? pwl(time, {_table(times, wave)})\n"
                 f"+ : pwl({phase},\n+ {_table(times[:per_cycle + 1], cycle)})\n")
    return text


STROBE_WINDOW = 4              # strobe cycles at each code of the sweep; the last one is measured


def strobe_sweep_deck(title, header_path, netlist_path, vdd, vddq, codes, arrival, record, real_load=False):
    """rx_strobe on the replayed pads, its delay code stepping once a window.

    A code changes 0.1 ns before the pad rise of its window's second cycle,
    so the edges still in the line from the window before (up to about 1.7 ns
    of delay) and the settling of the trim switches fall on cycles that are
    not measured. With three cycles a window, the code after a change of every
    bit read 3 ps short of its settled delay at tt, and with four 0.3 ps. One
    more cycle follows the last window, because an edge's delay depends on the
    edge entering the line behind it.
    Returns the deck and the source rise of each window's measured cycle.
    """
    text = header(title, header_path, netlist_path)
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    _, _, rises = strobe_sources(vddq, STROBE_PARK, STROBE_START, STROBE_WINDOW * len(codes) + 1)
    text += _strobe_receive_side(vdd, vddq, codes[0], [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, vdd)],
                                 dly_lines=swept_code_lines("dly", codes, 6, vdd, [
                                     rises[STROBE_WINDOW * w + 1] + arrival - 0.1e-9 - EDGE / 2
                                     for w in range(len(codes))]), real_load=real_load, record=record)
    return text, [rises[STROBE_WINDOW * w + STROBE_WINDOW - 1] for w in range(len(codes))]


def swept_code_lines(prefix, codes, bits, vdd, starts):
    """Code lines behind the logic's source resistance that take codes[w] from starts[w] on."""
    text = ""
    for b in range(bits):
        events = [(start, vdd * ((code >> b) & 1)) for start, code in zip(starts[1:], codes[1:])]
        points = ramp_points(vdd * ((codes[0] >> b) & 1), events)
        text += f"V{prefix}{b} {prefix}{b}_src 0 {pwl(points)}\nR{prefix}{b} {prefix}{b}_src {prefix}{b} {R_STATIC}\n"
    return text


def strobe_sweep(workdir, header_path, netlist_path, vdd, vddq, record, arrival,
                 codes=range(64), name="strobe_sweep", log=print):
    """rx_strobe's delay at each code on the replayed pads, every code in one transient.

    record and arrival come from strobe_codes: the pads on the real ODT and the
    strobe's source edge to pad crossing time, which places the code changes.
    Returns (arrival, delays) as strobe_codes does, the arrival averaged over
    the measured cycles.
    """
    codes = list(codes)
    deck, measured = strobe_sweep_deck("rx_strobe delay swept over the codes", header_path, netlist_path,
                                       vdd, vddq, codes, arrival, record)
    stop = measured[-1] + CYCLE + UI + 4e-9
    deck += ".save v(dqs_t) v(dqs_c) v(ckr) v(ckf)\n"
    deck += control([f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}",
                     "linearize v(dqs_t) v(dqs_c) v(ckr) v(ckf)",
                     f"write {name}.raw v(dqs_t) v(dqs_c) v(ckr) v(ckf)"], options="klu")
    plot = run(deck, name, workdir, [f"{name}.raw"], log)[0]
    return sweep_delays(plot, codes, measured, arrival, vdd, vddq)


# The 64-code sweep with the bank and rx_demux on ckr and ckf took four times
# as long as with the lumped load and ran past the model bench's 20 minutes at
# tt. The load's extra delay is nearly the same at every code (10.2 +- 0.2 ps
# over codes 0 to 4 at tt), so the sweep keeps the lumped load and this deck
# measures the difference at a few codes, with a second rx_strobe on the same
# pads driving the real load.
LOAD_DELTA_CODES = (0, 32, 63)


def strobe_load_delta(workdir, header_path, netlist_path, vdd, vddq, record, arrival,
                      codes=LOAD_DELTA_CODES, log=print):
    """Delay with the slice's own bank and rx_demux less the delay with the lumped load, at a few codes.

    Returns (codes, deltas) in seconds.
    """
    codes = list(codes)
    deck, measured = strobe_sweep_deck("rx_strobe with its real clock load", header_path, netlist_path,
                                       vdd, vddq, codes, arrival, record, real_load=True)
    stop = measured[-1] + CYCLE + UI + 4e-9
    waves = "v(dqs_t) v(dqs_c) v(ckr) v(ckf) v(ckr_real) v(ckf_real)"
    deck += f".save {waves}\n"
    deck += control([f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}", f"linearize {waves}",
                     f"write strobe_load.raw {waves}"], options="klu")
    plot = run(deck, "strobe_load", workdir, ["strobe_load.raw"], log)[0]
    return codes, load_deltas(plot, codes, measured, arrival, vdd, vddq)


def load_deltas(plot, codes, measured, arrival, vdd, vddq):
    """The real-load copy's delay less the lumped copy's at each code, from one deck's waves."""
    _, lumped = sweep_delays(plot, codes, measured, arrival, vdd, vddq)
    real_plot = dict(plot)
    real_plot["v(ckr)"], real_plot["v(ckf)"] = plot["v(ckr_real)"], plot["v(ckf_real)"]
    _, real = sweep_delays(real_plot, codes, measured, arrival, vdd, vddq)
    return real - lumped


def corrected_delays(delays, codes, deltas):
    """Each code's delay plus the load difference, interpolated linearly between the measured codes."""
    delays = np.asarray(delays, dtype=float)
    codes, deltas = np.asarray(codes, dtype=float), np.asarray(deltas, dtype=float)
    if codes.size < 2 or codes.shape != deltas.shape or np.any(np.diff(codes) <= 0):
        raise ValueError(f"load differences at codes {codes} do not rise in code")
    if codes[0] != 0 or codes[-1] != delays.size - 1:
        raise ValueError(f"load differences at codes {codes} do not span the {delays.size} codes")
    if not np.all(np.isfinite(deltas)):
        raise ValueError("load differences hold NaN or infinite values")
    return delays + np.interp(np.arange(delays.size), codes, deltas)


def sweep_delays(plot, codes, measured, arrival, vdd, vddq):
    """Arrival and delay of each code from the swept strobe's waves.

    measured holds the source rise of each code's measured cycle. The line
    holds more than a cycle, so each pad rise is looked for near the expected
    arrival.
    """
    t = plot["time"]
    rising, falling = settled_crossings(t, plot["v(dqs_t)"] - plot["v(dqs_c)"], 0.1 * vddq)
    ckr = measure.crossings(t, plot["v(ckr)"], vdd / 2, "rise")
    ckf = measure.crossings(t, plot["v(ckf)"], vdd / 2, "rise")
    arrivals, delays = [], []
    for code, source_rise in zip(codes, measured):
        pad_rise = _first_after(rising, source_rise + arrival - UI, f"pad rise at code {code}")
        pad_fall = _first_after(falling, pad_rise, f"pad fall at code {code}")
        if abs(pad_rise - source_rise - arrival) > 0.5 * UI or pad_fall - pad_rise > CYCLE:
            raise BlockSimulationError(f"strobe sweep at code {code}: a pad crossing is missing")
        arrivals.append(pad_rise - source_rise)
        delays.append(0.5 * (_first_after(ckr, pad_rise, f"ckr at code {code}") - pad_rise
                             + _first_after(ckf, pad_fall, f"ckf at code {code}") - pad_fall))
    return float(np.mean(arrivals)), np.array(delays)


def settled_crossings(t, v, hysteresis):
    """Zero crossings of v that swing past +-hysteresis on both sides: (rising, falling) times."""
    t, v = np.asarray(t), np.asarray(v)
    state = np.where(v > hysteresis, 1, np.where(v < -hysteresis, -1, 0))
    settled = np.nonzero(state)[0]
    flips = np.nonzero(np.diff(state[settled]) != 0)[0]
    rising, falling = [], []
    for k in flips:
        first, last = settled[k], settled[k + 1]
        segment = slice(first, last + 1)
        times = measure.crossings(t[segment], v[segment], 0.0, "both")
        (rising if state[last] > 0 else falling).append(float(times[-1]))
    return np.array(rising), np.array(falling)


def _first_after(times, start, name):
    later = times[times > start]
    if later.size == 0:
        raise BlockSimulationError(f"strobe: no {name} after {start * 1e9:.3f} ns")
    return float(later[0])


# WRITE PATH

WRITE_PLATEAU = 16e-9
WRITE_START = 2e-9
WRITE_SEQUENCE = (1, 2, 3, 2, 1, 0)     # from L0: each line falls, then each rises


def _driver_codes_and_rails(vdd, vddq, zq_pu, zq_pd):
    text = f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\nVvddq_dram vddq_dram 0 {vddq}\n"
    text += f"Rhi vdd hi {R_STATIC}\nRlo lo 0 {R_STATIC}\n"
    return text + _code_lines(zq_pu, zq_pd, vdd)


def write_edges_deck(title, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd):
    """tx_driver from serialiser-like edges, our pad, the channel and the DRAM's termination."""
    text = header(title, header_path, netlist_path, [channel_path, ROOT / "benches" / "dram_model.sp"])
    text += _driver_codes_and_rails(vdd, vddq, zq_pu, zq_pd)

    # thermometer lines: a PWL for the steps plus a DC count for the levels
    text += "Vsymbol symbol 0 0\n"
    for line in range(3):
        events = []
        for k, symbol in enumerate(WRITE_SEQUENCE):
            events.append((WRITE_START + k * WRITE_PLATEAU, vdd * (symbol > line)))
        text += f"Vstep{line} step{line} 0 {pwl(ramp_points(0.0, events))}\n"
        text += (f"Bt{line} t{line}_src 0 V = V(step{line}) + {vdd} * (V(symbol) > {line + 0.5})\n"
                 f"Rt{line} t{line}_src t{line} {R_LOGIC}\n")
    text += ("Xdrv t0 t1 t2 hi hi hi lo zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4"
             " dq vdd vddq 0 tx_driver\n"
             "Xpad_dq dq rx_dq vddq 0 pad_esd\nCw_rx_dq rx_dq 0 15f\nXch_dq dq dq_far 0 channel\n")
    text += ("Xdram dq_far dqs_t_far dqs_c_far wcmp_h wcmp_m wcmp_l wdqs vddq_dram 0 dram_write\n")
    return text


def write_edges(workdir, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd, log=print):
    """DRAM-pad levels and, for each line, its fall (starts pulling down) and rise responses."""
    deck = write_edges_deck("write path edges", header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd)
    stop = WRITE_START + len(WRITE_SEQUENCE) * WRITE_PLATEAU
    deck += ".save v(dq_far) v(t0) v(t1) v(t2)\n"
    deck += control(["dc vsymbol 0 3 1", "write write_levels.raw v(dq_far)",
                     f"tran 2p {stop:.4e} 0 {EDGE_DT:.3e}", "linearize v(dq_far) v(t0) v(t1) v(t2)",
                     "write write_edges.raw v(dq_far) v(t0) v(t1) v(t2)"])
    plots = run(deck, "write_edges", workdir, ["write_levels.raw", "write_edges.raw"], log)
    levels = [float(x) for x in plots[0]["v(dq_far)"]]
    if len(levels) != 4 or not levels[0] > levels[1] > levels[2] > levels[3]:
        raise BlockSimulationError(f"write levels out of order: {np.round(levels, 4)}")

    t = plots[1]["time"]
    v = plots[1]["v(dq_far)"]
    grid = np.arange(0, WRITE_PLATEAU - 1e-9, EDGE_DT)
    fall, rise = [None] * 3, [None] * 3
    before = 0
    for k, symbol in enumerate(WRITE_SEQUENCE):
        start = WRITE_START + k * WRITE_PLATEAU
        response = np.interp(start + grid, t, v) - np.interp(start, t, v)
        # scaled to end on the settled step, as the read step is
        target = levels[symbol] - levels[before]
        response *= target / response[-1]
        if symbol > before:
            fall[before] = response
        else:
            rise[symbol] = response
        before = symbol
    return {"levels": levels, "fall": fall, "rise": rise,
            "input_delay": line_input_delay(t, [plots[1][f"v(t{line})"] for line in range(3)], vdd)}


def line_input_delay(t, lines, vdd, sequence=WRITE_SEQUENCE, start=WRITE_START, plateau=WRITE_PLATEAU):
    """Mean time from a thermometer line's source edge start to its mid-swing crossing at the driver.

    The lane's serialisers give no edge start, so the lane finds its symbols'
    edges at these crossings and this delay takes them to the model's time.
    """
    delays = []
    before = 0
    for k, symbol in enumerate(sequence):
        edge = start + k * plateau
        for line in range(3):
            if (before > line) != (symbol > line):
                crossed = measure.crossings(t, lines[line], vdd / 2, "both")
                crossed = crossed[(crossed > edge) & (crossed < edge + plateau)]
                if crossed.size != 1:
                    raise BlockSimulationError(f"write edges: line {line} crossed {crossed.size} times "
                                               f"after the step at {edge * 1e9:.1f} ns")
                delays.append(crossed[0] - edge)
        before = symbol
    if len(delays) != 6:
        raise BlockSimulationError(f"write edges: {len(delays)} line edges for 6")
    return float(np.mean(delays))


def write_strobe_deck(title, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd, starts):
    """The forwarded strobe: two single-segment drivers, pads, channels and the DRAM's strobe input."""
    text = header(title, header_path, netlist_path, [channel_path, ROOT / "benches" / "dram_model.sp"])
    text += _driver_codes_and_rails(vdd, vddq, zq_pu, zq_pd)
    true_events, complement_events = [], []
    for k, start in enumerate(starts):
        true_events.append((start, vdd * (k % 2 == 0)))
        complement_events.append((start, vdd * (k % 2 == 1)))
    text += f"Vtt tt_src 0 {pwl(ramp_points(0.0, true_events))}\nRtt tt_src tt {R_LOGIC}\n"
    text += f"Vtc tc_src 0 {pwl(ramp_points(vdd, complement_events))}\nRtc tc_src tc {R_LOGIC}\n"
    for side, t_line in (("t", "tt"), ("c", "tc")):
        text += (f"Xdrv{side} {t_line} lo lo hi lo lo lo zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4"
                 f" zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 dqs_{side} vdd vddq 0 tx_driver\n"
                 f"Xpad_dqs_{side} dqs_{side} rx_dqs_{side} vddq 0 pad_esd\nCw_rx_dqs_{side} rx_dqs_{side} 0 15f\n"
                 f"Xch_dqs_{side} dqs_{side} dqs_{side}_far 0 channel\n")
    text += "Xdram dq_far dqs_t_far dqs_c_far wcmp_h wcmp_m wcmp_l wdqs vddq_dram 0 dram_write\n"
    return text


def write_strobe(workdir, header_path, netlist_path, channel_path, vdd, vddq, zq_pu, zq_pd, log=print):
    """Strobe t-line edge start to the DRAM's sampling crossing: mean and spread over the last edges."""
    starts = [2e-9 + k * UI for k in range(8)]
    deck = write_strobe_deck("write strobe timing", header_path, netlist_path, channel_path,
                             vdd, vddq, zq_pu, zq_pd, starts)
    stop = starts[-1] + 3e-9
    deck += ".save v(wdqs)\n"
    deck += control([f"tran 2p {stop:.4e} 0 {EDGE_DT:.3e}", "write write_strobe.raw v(wdqs)"])
    plot = run(deck, "write_strobe", workdir, ["write_strobe.raw"], log)[0]
    crossings = measure.crossings(plot["time"], plot["v(wdqs)"], 0.0, "both")
    if len(crossings) != len(starts):
        raise BlockSimulationError(f"write strobe: {len(crossings)} crossings for {len(starts)} edges")
    delays = (crossings - np.array(starts))[3:]
    return float(np.mean(delays)), float(np.ptp(delays))


# SLICERS

SLICER_SEARCH_CYCLES = 20       # strobe cycles of each coarse ramp
SLICER_SEARCH_SPAN = 0.2        # coarse span as a fraction of VDDQ, half the level spacing either side
SLICER_CYCLES = 20              # strobe cycles of each fine ramp
SLICER_RAMP = 32e-3             # fine span, a decision every 1.6 mV on each phase
SLICER_DECISIONS = 8            # strobe cycles at each common mode for clock to q
SLICER_OVERDRIVE = 10e-3
SLICER_START = 2.5e-9           # first ckr rise
SLICER_SETTLE = 2               # decisions after a ramp's start step left out of the offset
SLICER_FRACTIONS = (0.9, 0.7, 0.5)
CYCLE = 2 * UI


def _pad_source(level, vddq):
    """Source voltage behind 40 ohm that puts the pad at `level` against 60 ohm to VDDQ."""
    return (level - 0.4 * vddq) / 0.6


def _slicer_bank(name, dq_points, vrefs, vdd, vddq, quiet=False):
    """A bank whose DQ comes through the pad from a 40 ohm source beside a 60 ohm termination.

    The Vrefs are stiff (100 ohm into the 2 pF filter), so the average kickback
    settles within a cycle instead of over several 10 ns filter time constants.
    Each bank has its own clocks, loaded as rx_strobe's are in the slice. With
    quiet set, a copy of the pad network without the bank (dq_NAME_quiet)
    gives the level that the source sets while the bank kicks dq.
    """
    text = (f"Vsrc_{name} src_{name} 0 {pwl(dq_points)}\nRsrc_{name} src_{name} pad_{name} 40\n"
            f"Rterm_{name} pad_{name} vddq 60\n"
            f"Xpad_{name} pad_{name} dq_{name} vddq 0 pad_esd\nCw_{name} dq_{name} 0 15f\n")
    if quiet:
        text += (f"Rsrc_{name}_quiet src_{name} pad_{name}_quiet 40\nRterm_{name}_quiet pad_{name}_quiet vddq 60\n"
                 f"Xpad_{name}_quiet pad_{name}_quiet dq_{name}_quiet vddq 0 pad_esd\n"
                 f"Cw_{name}_quiet dq_{name}_quiet 0 15f\n")
    for k, vref in enumerate(vrefs):
        text += (f"Vref{k}_{name} ref{k}_{name}_src 0 {vref:.5f}\nRref{k}_{name} ref{k}_{name}_src ref{k}_{name} 100\n"
                 f"Cref{k}_{name} ref{k}_{name} 0 2p\n")
    text += _clock_sources(vdd, name=name)
    return text + (f"Xbank_{name} dq_{name}" + "".join(f" ref{k}_{name}" for k in range(6))
                   + f" ckr_{name} ckf_{name}" + "".join(f" q{k}_{name}" for k in range(6)) + " vdd 0 rx_slicer_bank\n")


# The rest of a strobe phase's load in the slice beside the bank's own slicers
# (rx_strobe_tb's copy of the same gates): rx_demux's 56 flop clock gates,
# widened by a fifth for their coupling to the flops' switching nodes, and wire.
DEMUX_CLOCK_LOAD = """.subckt demux_clock_load clock vdd vss
xdemux_n vss clock vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=0.15 ad=8.28 as=8.28 pd=57.7 ps=57.7
xdemux_p vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.28 as=8.28 pd=57.7 ps=57.7
cwire clock vss 15f
.ends demux_clock_load
"""


def _clock_sources(vdd, phases=("ckr", "ckf"), name=None):
    """Strobe phases behind R_CLOCK; a bank's own (ckr_NAME, ckf_NAME) carry the demultiplexer's clock load."""
    width = UI - EDGE
    text = ""
    for k, phase in enumerate(phases):
        node = phase if name is None else f"{phase}_{name}"
        start = SLICER_START + k * UI - EDGE / 2
        text += (f"V{node} {node}_src 0 PULSE(0 {vdd} {start:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {CYCLE:.4e})\n"
                 f"R{node} {node}_src {node} {R_CLOCK}\n")
        if name is not None:
            text += f"Xdemux_{node} {node} vdd 0 demux_clock_load\n"
    return text


def _bank_edges(plot, name, vdd):
    """Rising crossings of a bank's ckr and ckf."""
    return [measure.crossings(plot["time"], plot[f"v({phase}_{name})"], vdd / 2, "rise") for phase in ("ckr", "ckf")]


def _decided(t, q, clock, vdd):
    """Each decision as q holds it just before the same clock's next edge."""
    return np.interp(np.asarray(clock) + CYCLE - 0.05e-9, t, q) > vdd / 2


def _toggle_points(common_modes, vddq):
    """DQ toggling +-10 mV about each common mode in turn, every slicer flipping on each of its own edges."""
    events = []
    for segment, centre in enumerate(common_modes):
        for k in range(2 * SLICER_DECISIONS):
            sign = 1 if (k // 2) % 2 == 0 else -1
            start = SLICER_START - UI / 2 + (segment * 2 * SLICER_DECISIONS + k) * UI - EDGE / 2
            events.append((start, _pad_source(centre + sign * SLICER_OVERDRIVE, vddq)))
    return ramp_points(_pad_source(common_modes[0] - SLICER_OVERDRIVE, vddq), events)


def search_segments(vddq):
    """The coarse ramps, one about each nominal threshold: (centre, span, cycles), volts."""
    return [(0.0, SLICER_SEARCH_SPAN * vddq, SLICER_SEARCH_CYCLES)] * 3


def fine_segments(coarse):
    """The fine ramps about the coarse flips, one about each threshold.

    The ckr and ckf slicers of a threshold share dq, so their ramp is centred
    between their flips and widened by the distance between them at the same
    step. A threshold whose slicers both lack a flip keeps a ramp about its
    nominal level.
    """
    segments = []
    for j in range(3):
        found = [float(c) for c in (coarse[j], coarse[j + 3]) if np.isfinite(c)]
        if not found:
            segments.append((0.0, SLICER_RAMP, SLICER_CYCLES))
            continue
        span = SLICER_RAMP + max(found) - min(found)
        cycles = int(np.ceil(SLICER_CYCLES * span / SLICER_RAMP - 1e-6))
        segments.append((float(np.mean(found)), span, cycles))
    return segments


def _segment_starts(segments):
    """Start of each ramp at the source, and the end of the last."""
    starts, start = [], SLICER_START - UI / 2
    for _, _, cycles in segments:
        starts.append(start)
        start += cycles * CYCLE
    return starts, start


def _ramp_source(segments, vddq, fractions=SLICER_FRACTIONS):
    starts, _ = _segment_starts(segments)
    points = [(0, _pad_source(fractions[0] * vddq + segments[0][0] - segments[0][1] / 2, vddq))]
    for start, fraction, (centre, span, cycles) in zip(starts, fractions, segments):
        level = fraction * vddq + centre
        points += [(start + 1e-12, _pad_source(level - span / 2, vddq)),
                   (start + cycles * CYCLE, _pad_source(level + span / 2, vddq))]
    return points


def _ramp_deck(name, workdir, header_path, netlist_path, vdd, vddq, segments, log=print):
    """One bank at nominal Vrefs whose DQ ramps through each threshold in turn; returns (offsets, kicks)."""
    text = header("slicer offset ramps", header_path, netlist_path) + DEMUX_CLOCK_LOAD
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    text += _slicer_bank("ramp", _ramp_source(segments, vddq), [f * vddq for f in SLICER_FRACTIONS * 2],
                         vdd, vddq, quiet=True)
    stop = _segment_starts(segments)[1] + 1.5 * UI
    saves = (["v(ckr_ramp)", "v(ckf_ramp)", "v(dq_ramp)", "v(dq_ramp_quiet)"]
             + [f"v(q{k}_ramp)" for k in range(6)])
    text += ".save " + " ".join(saves) + "\n"
    text += control([f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}", f"write {name}.raw " + " ".join(saves)])
    plot = run(text, name, workdir, [f"{name}.raw"], log)[0]
    return ramp_offsets(plot, vdd, vddq, segments)


def slicer_sweep(workdir, header_path, netlist_path, vdd, vddq, log=print):
    """Each slicer's offset, found by a coarse ramp and then a fine one about its flip.

    The coarse ramps reach half the level spacing either side of each
    nominal threshold, 18 mV a decision on each phase at 1.8 V. The fine
    ramps about the flips they find take 1.6 mV a decision. Returns the
    offsets, the bank's kick at each flip and the coarse offsets, six each
    in volts, NaN where a slicer has no clean flip.
    """
    coarse, _ = _ramp_deck("slicer_search", workdir, header_path, netlist_path, vdd, vddq,
                           search_segments(vddq), log)
    offsets, kicks = _ramp_deck("slicers", workdir, header_path, netlist_path, vdd, vddq,
                                fine_segments(coarse), log)
    return offsets, kicks, coarse


def ramp_offsets(plot, vdd, vddq, segments=None, fractions=SLICER_FRACTIONS):
    """Each ramp-bank slicer's offset, and the bank's kick on dq at its flip.

    The offset is the quiet pad level (what the source sets) at the clock
    crossings of the last low and first high decisions, less the threshold,
    because the eye's waves carry no kick. The kick is dq less that level
    at the same instants. Both in volts, six each, and NaN for a slicer with
    no clean flip on its ramp (outside the ramp, or not deciding at all).
    segments are the ramps as (centre, span, cycles), by default the fine
    ramp about each nominal threshold.
    """
    if segments is None:
        segments = [(0.0, SLICER_RAMP, SLICER_CYCLES)] * 3
    t = plot["time"]
    edges = _bank_edges(plot, "ramp", vdd)
    starts, _ = _segment_starts(segments)
    offsets, kicks = [0.0] * 6, [0.0] * 6
    for k in range(6):
        segment = k % 3
        begin = starts[segment] + UI / 2 - 0.1e-9
        clock = edges[k // 3]
        clock = clock[(clock > begin) & (clock < begin + segments[segment][2] * CYCLE)]
        decided = np.interp(clock + CYCLE - 0.05e-9, t, plot[f"v(q{k}_ramp)"]) > vdd / 2

        # The first decisions of a ramp follow a step of about 0.36 V at the
        # pad, so they carry the slicer's memory and are left out of the offset.
        zeros = np.nonzero(~decided)[0]
        flip = zeros[-1] + 1 if zeros.size else 0
        if flip == 0 or flip == len(decided) or np.any(decided[SLICER_SETTLE:flip]):
            offsets[k] = kicks[k] = float("nan")
            continue
        quiet = np.interp(clock[flip - 1:flip + 1], t, plot["v(dq_ramp_quiet)"])
        kicked = np.interp(clock[flip - 1:flip + 1], t, plot["v(dq_ramp)"])
        offsets[k] = float(np.mean(quiet) - fractions[segment] * vddq)
        kicks[k] = float(np.mean(kicked - quiet))
    return offsets, kicks


def toggle_decisions(plot, edges, vdd):
    """Each toggle-bank slicer's worst clock to q and its count of decisions that never came.

    The high slicers toggle in the last common-mode segment, the low ones in the first.
    """
    t = plot["time"]
    worst, missed = [0.0] * 6, [0] * 6
    for k in range(6):
        segment = 2 - k % 3
        begin = SLICER_START + segment * SLICER_DECISIONS * CYCLE - 0.1e-9
        clock = edges[k // 3]
        clock = clock[(clock > begin) & (clock < begin + SLICER_DECISIONS * CYCLE)]
        flips = measure.crossings(t, plot[f"v(q{k}_toggle)"], vdd / 2, "both")
        for edge in clock[1:]:
            after = flips[(flips > edge) & (flips < edge + CYCLE)]
            if after.size == 0:
                missed[k] += 1
            else:
                worst[k] = max(worst[k], float(after[0] - edge))
    return worst, missed


def slicer_common_modes(vddq, low_cm=0.74):
    """Common modes of the clock-to-q decisions: the low, middle and high slicers' worst ends."""
    return (low_cm, 0.7 * vddq, vddq - 0.01)


def slicer_clock_to_q(workdir, header_path, netlist_path, vdd, vddq, offsets, low_cm=0.74, log=print):
    """Clock to q of each slicer at +-10 mV about its own threshold, at its common mode.

    DQ toggles about the low slicers' low_cm, then 0.7 x VDDQ, then 10 mV
    under VDDQ for the high slicers, on loaded clocks, and each Vref is moved
    by its slicer's offset against the quiet pad so the overdrive is 10 mV on
    either side. Returns for each slicer its worst clock to q (seconds) and
    the count of decisions that never came within a strobe cycle.
    """
    text = header("slicer clock to q", header_path, netlist_path) + DEMUX_CLOCK_LOAD
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n"
    common_modes = slicer_common_modes(vddq, low_cm)
    points = _toggle_points(common_modes, vddq)
    centres = [common_modes[2 - k % 3] for k in range(6)]
    text += _slicer_bank("toggle", points, [c - o for c, o in zip(centres, offsets)], vdd, vddq)
    stop = SLICER_START + 3 * SLICER_DECISIONS * CYCLE + UI
    saves = ["v(ckr_toggle)", "v(ckf_toggle)"] + [f"v(q{k}_toggle)" for k in range(6)]
    text += ".save " + " ".join(saves) + "\n"
    text += control([f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}", "write slicer_decisions.raw " + " ".join(saves)])
    plot = run(text, "slicer_decisions", workdir, ["slicer_decisions.raw"], log)[0]
    return toggle_decisions(plot, _bank_edges(plot, "toggle", vdd), vdd)


def eye_clock_to_q(*decks):
    """Each slicer's clock to q for the eye, from decks of (worst, missed) lists.

    A miss can come from an offset that a deck's Vref placement did not
    cover, or from a decision too slow for its half cycle, and the two look
    alike. So each slicer takes its worst clock to q over the decks in which it
    resolved every decision, and infinity if it missed in every deck.
    """
    times = []
    for k in range(6):
        clean = [worst[k] for worst, missed in decks if missed[k] == 0]
        times.append(max(clean) if clean else float("inf"))
    return times


# THRESHOLD MEMORY

MEMORY_RUN = 16                 # equal decisions before the probe
MEMORY_SPAN = 8e-3              # probes start within +-8 mV of the nominal threshold
MEMORY_STEPS = 6                # halvings, to 0.25 mV
MEMORY_REACH = 256e-3           # farthest threshold looked for, beyond half the level spacing
MEMORY_HISTORIES = ("highs", "lows", "alternate_high", "alternate_low")


def memory_levels(history, vddq):
    """DQ before the probe for each of the run's decisions, oldest first.

    Runs sit at the read levels' extremes, VDDQ (L0) and 0.4 x VDDQ (about L3).
    The alternating histories end on the decision that names them.
    """
    high, low = vddq, 0.4 * vddq
    if history == "highs":
        return [high] * MEMORY_RUN
    if history == "lows":
        return [low] * MEMORY_RUN
    last = {"alternate_high": high, "alternate_low": low}.get(history)
    if last is None:
        raise ValueError(f"no history {history}")
    other = low if last == high else high
    return [last if (MEMORY_RUN - 1 - k) % 2 == 0 else other for k in range(MEMORY_RUN)]


def slicer_memory_deck(title, header_path, netlist_path, vdd, vddq, probes):
    """One slicer cell of each threshold for each history, each probed once after its run.

    probes[(j, history)] is the probe's distance from threshold j in volts.
    The cells share ckr, and each has the pad feed and stiff Vref of _slicer_bank.
    """
    text = header(title, header_path, netlist_path)
    text += f"Vvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\n" + _clock_sources(vdd, ("ckr",))
    for (j, history), probe in probes.items():
        name = f"{j}_{history}"
        threshold = SLICER_FRACTIONS[j] * vddq
        levels = memory_levels(history, vddq) + [threshold + probe]
        events = [(SLICER_START + k * CYCLE - UI / 2 - EDGE / 2, _pad_source(level, vddq))
                  for k, level in enumerate(levels)]
        points = ramp_points(events[0][1], events[1:])
        cell = "rx_slicer_low" if j == 2 else "rx_slicer"
        text += (f"Vsrc_{name} src_{name} 0 {pwl(points)}\nRsrc_{name} src_{name} pad_{name} 40\n"
                 f"Rterm_{name} pad_{name} vddq 60\n"
                 f"Xpad_{name} pad_{name} dq_{name} vddq 0 pad_esd\nCw_{name} dq_{name} 0 15f\n"
                 f"Vref_{name} ref_{name}_src 0 {threshold:.5f}\nRref_{name} ref_{name}_src ref_{name} 100\n"
                 f"Cref_{name} ref_{name} 0 2p\n"
                 f"Xslicer_{name} dq_{name} ref_{name} ckr q_{name} qb_{name} vdd 0 {cell}\n")
    return text


def memory_decisions(plot, probes, vdd):
    """The probe decision of each cell, after checking that its run was decided as sent."""
    t = plot["time"]
    clock = measure.crossings(t, plot["v(ckr)"], vdd / 2, "rise")
    clock = clock[clock > SLICER_START - UI / 2]
    if clock.size < MEMORY_RUN + 1:
        raise BlockSimulationError(f"slicer memory: {clock.size} clock edges for {MEMORY_RUN + 1} decisions")
    decisions = {}
    for j, history in probes:
        decided = _decided(t, plot[f"v(q_{j}_{history})"], clock[:MEMORY_RUN + 1], vdd)
        sent = np.array(memory_levels(history, 1.0)) > 0.5
        if np.any(decided[2:MEMORY_RUN] != sent[2:]):
            raise BlockSimulationError(f"slicer memory {j} {history}: the run was decided as "
                                       f"{decided.astype(int)}")
        decisions[(j, history)] = bool(decided[MEMORY_RUN])
    return decisions


def bisect_thresholds(decide, centres, span=MEMORY_SPAN, steps=MEMORY_STEPS, reach=MEMORY_REACH):
    """Thresholds found by halving a bracket about each centre in `steps` rounds.

    decide(probes) answers each probe with True where the slicer decided high.
    A threshold left at a bracket edge lies outside the span. It is then
    probed further out, the distance from its centre doubling each round,
    and its bracket halved again to the same resolution. Returns each key's
    bracket midpoint. A threshold beyond reach raises.
    """
    low = {key: centre - span for key, centre in centres.items()}
    high = {key: centre + span for key, centre in centres.items()}
    for _ in range(steps):
        probes = {key: 0.5 * (low[key] + high[key]) for key in centres}
        _narrow(decide(probes), probes, low, high)

    # beyond the span
    outside = {key: 1 if high[key] == centre + span else -1 for key, centre in centres.items()
               if high[key] == centre + span or low[key] == centre - span}
    distance = span
    while outside:
        distance *= 2
        if distance > reach:
            raise BlockSimulationError(f"slicer memory: thresholds beyond +-{reach * 1e3:.0f} mV of the offset "
                                       f"for {sorted(outside)}")
        probes = {key: centres[key] + sign * distance for key, sign in outside.items()}
        answers = decide(probes)
        _narrow(answers, probes, low, high)
        outside = {key: sign for key, sign in outside.items() if answers[key] != (sign > 0)}

    resolution = 2 * span / 2 ** steps
    while True:
        wide = [key for key in centres if high[key] - low[key] > resolution * (1 + 1e-9)]
        if not wide:
            break
        probes = {key: 0.5 * (low[key] + high[key]) for key in wide}
        _narrow(decide(probes), probes, low, high)
    return {key: 0.5 * (low[key] + high[key]) for key in centres}


def _narrow(answers, probes, low, high):
    for key, probe in probes.items():
        if answers[key]:
            high[key] = probe
        else:
            low[key] = probe


def slicer_memory(workdir, header_path, netlist_path, vdd, vddq, log=print):
    """Threshold of each slicer cell after each history, relative to its nominal threshold (volts).

    A cell alone lacks the kickback of its bank's neighbours, so its threshold
    is not the bank's offset, and only its shifts from one history to another
    are used. Its bisection therefore starts about the nominal threshold, near
    which a lone cell sits (within 1 mV at tt and at ss, 1.71 V, -40 C), where
    the bank's high slicers sit about 21 mV up. Returns {(j, history):
    threshold} for the thresholds j (high, middle, low), each within a 0.25 mV
    bracket.
    """
    centres = {(j, history): 0.0 for j in range(3) for history in MEMORY_HISTORIES}
    rounds = itertools.count()

    def decide(probes):
        name = f"slicer_memory{next(rounds)}"
        deck = slicer_memory_deck("slicer threshold after each history", header_path, netlist_path,
                                  vdd, vddq, probes)
        saves = ["v(ckr)"] + [f"v(q_{j}_{history})" for j, history in probes]
        stop = SLICER_START + (MEMORY_RUN + 1) * CYCLE
        deck += ".save " + " ".join(saves) + "\n"
        deck += control([f"tran 2p {stop:.4e} 0 {2 * EDGE_DT:.3e}", f"write {name}.raw " + " ".join(saves)])
        plot = run(deck, name, workdir, [f"{name}.raw"], log)[0]
        return memory_decisions(plot, probes, vdd)

    return bisect_thresholds(decide, centres)


def memory_shifts(thresholds):
    """Shift of each threshold after equal highs and after equal lows from its alternating value.

    The alternating value is the mean of the two alternating histories, as in
    the slicer testbench. Returns 3 x 2 volts: (after lows, after highs).
    """
    shifts = []
    for j in range(3):
        alternate = 0.5 * (thresholds[(j, "alternate_high")] + thresholds[(j, "alternate_low")])
        shifts.append([thresholds[(j, "lows")] - alternate, thresholds[(j, "highs")] - alternate])
    return shifts
