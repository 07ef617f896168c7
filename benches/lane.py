#!/usr/bin/env python3

import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, dram, measure, mta, rawfile, rtl  # noqa: E402

# STAND-IN CODES
# Fixed at tt until the training logic sets them on the model. Each value comes
# from a block testbench at tt, as noted; the datasheet lists the runs.
ZQ_PU = 13              # tx_driver_dc at tt: pull-up leg code nearest 120 ohm
ZQ_PD = 13              # tx_driver_dc at tt: pull-down leg code nearest 120 ohm
VREF_CODES = [40, 32, 32, 40, 32, 32]   # nominal-threshold codes of the six DACs
STROBE_DLY = 32         # rx_strobe sweep at tt: 628 ps from pad to ckr, nearest one UI
WRITE_VREF_CODES = {"h": 8, "m": 8, "l": 8}   # dram_model nominal write Vrefs

# BURST SHAPE
UI = 625e-12
WORD = 8 * UI                   # one ck200 cycle carries eight symbols
LEAD_IN = 32
COUNTED = 256
BURST = LEAD_IN + COUNTED
IDLE_WORDS_BEFORE = 1           # 100 MHz words of L0 ahead of the burst
IDLE_WORDS_AFTER = 1
T0 = 2e-9                       # first ck200 rising edge

# BENCH SOURCES
R_CLOCK = 50.0
R_DATA = 500.0
R_STATIC = 1000.0
EDGE = 100e-12                  # 0-100 % ramp, 60 ps 20-80 %
DATA_DELAY = 150e-12            # logic clock to data
TX_LATENCY = 7.5 * UI + 0.4e-9     # from a line's ck200 edge to its first symbol at the pad
LOAD_RDATA = "5f"               # rx_fifo flop input plus wire

# READ TIMING
READ_PARK_START = 60e-9         # Vref DACs settle from en at t=0 first
MAX_STEP = 50e-12

# set by --reuse: figures again from the raw files of an earlier run, never under signoff
REUSE = False


def log(message):
    print(f"# {message}", flush=True)


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SystemExit(f"lane: {name} is not set; run through signoff")
    return value


# NETLIST PIECES

def source_line(name, node, points, resistance=None):
    """A PWL source, behind a series resistor when one is given."""
    pwl = " ".join(f"{t:.6e} {v:.5g}" for t, v in points)
    if resistance is None:
        return f"V{name} {node} 0 PWL({pwl})\n"
    return f"V{name} {node}_src 0 PWL({pwl})\nR{name} {node}_src {node} {resistance}\n"


def static_line(name, node, level, vdd):
    return f"V{name} {node}_src 0 {level * vdd:.4f}\nR{name} {node}_src {node} {R_STATIC}\n"


def clock_line(name, node, period, delay, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    width = period / 2 - EDGE
    return (f"V{name} {node}_src 0 PULSE({low} {high} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})\nR{name} {node}_src {node} {R_CLOCK}\n")


def bits_to_pwl(levels, t_start, period, vdd):
    """Piecewise-linear waveform of a 0/1 sequence, one value per period."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_start + k * period
            points.append((t, levels[k - 1] * vdd))
            points.append((t + EDGE, levels[k] * vdd))
    return points


DATA_LINES = [f"t{line}_d{k}" for line in range(3) for k in range(8)]
CLOCKS = ["ck200", "ck400", "ck800", "ck800_b", "ck800q", "ck800q_b"]
ZQ = [f"zq_pu{b}" for b in range(5)] + [f"zq_pd{b}" for b in range(5)]
VCODES = [f"vcode{k}_{b}" for k in range(6) for b in range(6)]
SERIALISER_TO_DRIVER = ["tx_t0", "tx_t1", "tx_t2", "tx_dqs_t", "tx_dqs_c"]

SERIALISERS = (DATA_LINES + CLOCKS
               + SERIALISER_TO_DRIVER + ["vdd_mux", "vdd_mux_dqs", "0"])
FRONTEND = (SERIALISER_TO_DRIVER + ["dq_en0", "dq_en1", "dq_en2", "dqs_en", "odt_en"] + ZQ
            + ["dq", "dqs_t", "dqs_c", "vref_en"] + VCODES
            + ["ren"] + [f"dly{b}" for b in range(6)] + [f"q{k}" for k in range(6)] + ["ckr", "ckf"]
            + ["vdd_drv", "vddq_drv", "vdd_drv_dqs", "vddq_drv_dqs", "vdd_rx", "vddq_rx", "0"])
DEMUX = ([f"q{k}" for k in range(6)] + ["ckr", "ckf", "ren"] + [f"rdata{i}" for i in range(24)]
         + ["rclk", "vdd_rx", "0"])

SUPPLIES = {
    "vdd_mux": "vdd", "vdd_mux_dqs": "vdd", "vdd_drv": "vdd", "vddq_drv": "vddq",
    "vdd_drv_dqs": "vdd", "vddq_drv_dqs": "vddq", "vdd_rx": "vdd", "vddq_rx": "vddq",
}


def header(title, workdir):
    channel_sp = workdir / "channel" / "channel.sp"
    return (f"{title}\n"
            f".include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f".include {ROOT / 'circuits' / 'lovpod_slice.sp'}\n"
            f".include {channel_sp}\n"
            f".include {ROOT / 'benches' / 'dram_model.sp'}\n\n")


def common_sources(vdd, vddq, mode):
    text = "* SUPPLIES\n"
    for node, rail in SUPPLIES.items():
        level = vdd if rail == "vdd" else vddq
        text += f"Vs_{node} {node} 0 {level}\n"
    text += f"Vs_vddq_dram vddq_dram 0 {vddq}\n\n* STATIC CODES\n"
    writing = mode == "write"
    for k in range(3):
        text += static_line(f"dq_en{k}", f"dq_en{k}", int(writing), vdd)
    text += static_line("dqs_en", "dqs_en", int(writing), vdd)
    text += static_line("odt_en", "odt_en", int(not writing), vdd)
    text += static_line("vref_en", "vref_en", int(not writing), vdd)
    for b in range(5):
        text += static_line(f"zq_pu{b}", f"zq_pu{b}", (ZQ_PU >> b) & 1, vdd)
        text += static_line(f"zq_pd{b}", f"zq_pd{b}", (ZQ_PD >> b) & 1, vdd)
    for k, code in enumerate(VREF_CODES):
        for b in range(6):
            text += static_line(f"vcode{k}_{b}", f"vcode{k}_{b}", (code >> b) & 1, vdd)
    for b in range(6):
        text += static_line(f"dly{b}", f"dly{b}", (STROBE_DLY >> b) & 1, vdd)

    # A write runs the serialisers and the front end, a read the front end and the
    # demultiplexer. The block left out of each run is idle there: rx_demux is held
    # in reset by ren, and the driver ignores its t inputs while ODT is on.
    text += "\n* SLICE\n"
    text += "Xfrontend " + " ".join(FRONTEND) + " lovpod_frontend\n"
    if writing:
        text += "Xserialisers " + " ".join(SERIALISERS) + " lovpod_serialisers\n"
    else:
        text += "Xdemux " + " ".join(DEMUX) + " rx_demux\n"
        for node in SERIALISER_TO_DRIVER:
            text += f"Rhold_{node} {node} 0 10k\n"
        text += "\n* RX_FIFO INPUT LOADS\n"
        for i in range(24):
            text += f"Cl_rdata{i} rdata{i} 0 {LOAD_RDATA}\n"
        text += f"Cl_rclk rclk 0 {LOAD_RDATA}\n"
    text += "Xch_dq dq dq_far 0 channel\nXch_dqs_t dqs_t dqs_t_far 0 channel\nXch_dqs_c dqs_c dqs_c_far 0 channel\n\n"
    return text


def run_ngspice(deck_text, name, workdir, saves, t_stop):
    deck = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    if REUSE:
        log(f"{name}: reading the raw file of an earlier run")
        return rawfile.read(raw)
    deck_text += ".save " + " ".join(saves) + "\n"
    # rshunt keeps the dynamic nodes of the C2MOS and TSPC latches from going
    # singular, which otherwise stops the run with a time step too small. The
    # looser reltol and trtol cut the run time by about two; against the
    # defaults they move the far-end DQ by a few mV rms at the edges.
    deck_text += (".control\nset num_threads=1\n"
                  "option method=gear rshunt=1e9 vntol=1e-4 abstol=1e-10 bypass=1 reltol=2e-3 trtol=10\n"
                  f"tran 10p {t_stop:.6e} 0 {MAX_STEP:.3e}\n"
                  f"write {raw}\nrusage totaltime\n.endc\n.end\n")
    deck.write_text(deck_text)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or not raw.exists()
    for marker in ("simulation(s) aborted", "Error:", "error:", "doAnalyses: TRAN"):
        if marker in result.stdout or marker in result.stderr:
            failed = True
    if failed:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise SystemExit(f"lane: ngspice {name} run failed\n{tail}")
    log(f"{name} transient took {time.time() - started:.0f} s")
    return rawfile.read(raw)


# WRITE

def write_run(workdir, vdd, vddq, tx):
    lines = tx["lines"]
    cycles = len(lines)
    t_stop = T0 + (cycles + 2) * WORD
    deck = header("lovpod lane write", workdir) + common_sources(vdd, vddq, "write")

    deck += "* CLOCKS\n"
    deck += clock_line("ck200", "ck200", WORD, T0, vdd)
    deck += clock_line("ck400", "ck400", WORD / 2, T0, vdd)
    deck += clock_line("ck800", "ck800", WORD / 4, T0, vdd)
    deck += clock_line("ck800_b", "ck800_b", WORD / 4, T0, vdd, invert=True)
    deck += clock_line("ck800q", "ck800q", WORD / 4, T0 + UI / 2, vdd)
    deck += clock_line("ck800q_b", "ck800q_b", WORD / 4, T0 + UI / 2, vdd, invert=True)

    deck += "\n* SERIALISER DATA FROM TX_GEAR\n"
    for line in range(3):
        for k in range(8):
            levels = [(word[line] >> k) & 1 for word in lines]
            points = bits_to_pwl(levels, T0 + DATA_DELAY, WORD, vdd)
            deck += source_line(f"t{line}_d{k}", f"t{line}_d{k}", points, R_DATA)

    deck += "\n* RECEIVE SIDE IDLE\n"
    deck += f"Vren ren_src 0 0\nRren ren_src ren {R_STATIC}\n"
    deck += (f"\nXdram dq_far dqs_t_far dqs_c_far wcmp_h wcmp_m wcmp_l wdqs vddq_dram 0 dram_write "
             f"wcode_h={WRITE_VREF_CODES['h']} wcode_m={WRITE_VREF_CODES['m']} "
             f"wcode_l={WRITE_VREF_CODES['l']}\n\n")

    saves = ["v(wcmp_h)", "v(wcmp_m)", "v(wcmp_l)", "v(wdqs)", "v(dq_far)", "v(dq)"]
    saves += [f"i(vs_{node})" for node in SUPPLIES] + ["i(vs_vddq_dram)"]
    saves += ["v(vddq_dram)", "v(vdd_mux)"]
    for node in CLOCKS + DATA_LINES:
        saves += [f"v({node}_src)", f"i(v{node})"]
    return run_ngspice(deck, "write", workdir, saves, t_stop)


def write_energy(wave, vdd, vddq, t0, t1, data_bits):
    """Energy of the write path per data bit, with its split by block."""
    t = wave["time"]
    split = {}

    def supply(node, level):
        current = wave[f"i(vs_{node})"]
        return measure.energy(t, np.full_like(t, level), current, t0, t1)

    split["dq_driver"] = supply("vdd_drv", vdd) + supply("vddq_drv", vddq)
    split["strobe_pair"] = (supply("vdd_drv_dqs", vdd) + supply("vddq_drv_dqs", vddq)
                            + supply("vdd_mux_dqs", vdd))
    split["dq_serialisers"] = supply("vdd_mux", vdd)
    split["far_end_termination"] = supply("vddq_dram", vddq)

    # A ramp source takes back on the falling edge what it gave on the rising
    # one, so the inputs are charged as a CMOS buffer would be: VDD times the
    # charge pushed into the pin, for the clock buffers and the logic's drivers.
    charge = 0.0
    for node in CLOCKS + DATA_LINES:
        pushed = np.clip(-wave[f"i(v{node})"], 0.0, None)
        charge += measure.energy(t, np.ones_like(t), -pushed, t0, t1)
    split["clock_and_data_inputs"] = vdd * charge
    split["receiver_idle"] = supply("vdd_rx", vdd) + supply("vddq_rx", vddq)

    write_path = sum(value for key, value in split.items() if key != "receiver_idle")
    return write_path / data_bits, split


# READ

def read_run(workdir, vdd, vddq, symbols):
    stimulus = dram.read_sources(symbols, READ_PARK_START, vddq, ui=UI)
    sources, timing = stimulus[:3], stimulus[3]
    t_stop = timing["ren_fall"] + 4e-9
    deck = header("lovpod lane read", workdir) + common_sources(vdd, vddq, "read")

    ren = [(0.0, 0.0), (timing["ren_rise"], 0.0), (timing["ren_rise"] + EDGE, vdd),
           (timing["ren_fall"], vdd), (timing["ren_fall"] + EDGE, 0.0)]
    deck += "\n* READ ENABLE FROM THE CORE CLOCK DOMAIN\n"
    deck += source_line("ren", "ren", ren, R_DATA)

    deck += "\n* DRAM DRIVERS\n"
    for node, points in zip(("src_dq", "src_dqs_t", "src_dqs_c"), sources):
        deck += source_line(node, node, points)
    deck += "Xdram dq_far dqs_t_far dqs_c_far src_dq src_dqs_t src_dqs_c vddq_dram 0 dram_read\n\n"

    saves = ["v(xfrontend.rx_dq)", "v(ckr)", "v(ckf)", "v(rclk)", "v(ren)"]
    saves += [f"v(rdata{i})" for i in range(24)]
    saves += [f"v(xfrontend.vref{k})" for k in range(6)]
    wave = run_ngspice(deck, "read", workdir, saves, t_stop)
    return wave, timing


def read_decisions(wave, vdd, timing):
    """Slicer decisions in time order, with the instant of each decision.

    rclk rises on the first ckr edge after ren and captures nothing useful
    there, so the word read after that first edge is dropped. Word m then
    holds ckr edges 4m-4 to 4m-1 and the ckf edges that follow each of them.
    """
    t = wave["time"]
    half = vdd / 2
    after = timing["ren_rise"]
    rclk_fall = measure.crossings(t, wave["v(rclk)"], half, "fall")
    rclk_fall = rclk_fall[rclk_fall > after][1:]
    if len(rclk_fall) == 0:
        raise SystemExit("lane: rclk never ran after ren")
    names = [f"rdata{i}" for i in range(24)]
    bits = measure.digitize_bus(t, {n: wave[f"v({n})"] for n in names}, rclk_fall, half)

    decisions = []
    for word in range(len(rclk_fall)):
        for k in range(4):
            sample = [bits[f"rdata{4 * s + k}"][word] for s in range(6)]
            decisions.append(sample[0:3])
            decisions.append(sample[3:6])
    decisions = np.array(decisions, dtype=int)
    symbols, bubbles = measure.symbols_from_slicers(decisions[:, 0], decisions[:, 1], decisions[:, 2])

    ckr = measure.crossings(t, wave["v(ckr)"], half, "rise")
    ckf = measure.crossings(t, wave["v(ckf)"], half, "rise")
    instants = np.sort(np.concatenate([ckr[ckr > after], ckf[ckf > after]]))
    return symbols, bubbles, instants


# FLOW

def main():
    workdir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    vddq = float(env("SIGNOFF_VDDQ"))
    log(f"corner {env('SIGNOFF_CORNER')}: vdd {vdd} V, vddq {vddq} V, {env('SIGNOFF_TEMP')} C")
    started = time.time()

    channel.build(workdir / "channel")

    words = BURST // 16
    tx = rtl.run_tx(words, IDLE_WORDS_BEFORE, IDLE_WORDS_AFTER, mta.PRBS15_SEED, workdir / "rtl_tx")
    sent_symbols = np.array(tx["symbols"], dtype=int)
    sent_bits = np.array(tx["bits"], dtype=int)
    lead_bits = LEAD_IN // 4 * 7
    if len(sent_symbols) != BURST or len(sent_bits) != BURST // 4 * 7:
        raise SystemExit("lane: tx_gear harness returned a burst of the wrong length")

    # write burst
    wave = write_run(workdir, vdd, vddq, tx)
    _, dram_symbols, bubbles = dram.write_samples(
        wave["time"], wave["v(wcmp_h)"], wave["v(wcmp_m)"], wave["v(wcmp_l)"], wave["v(wdqs)"])
    offset, matched = measure.find_offset(sent_symbols, dram_symbols, len(dram_symbols) - BURST, LEAD_IN)
    log(f"write framing offset {offset}, lead-in {matched}/{LEAD_IN} symbols, {bubbles} bubbles")
    stored = np.array(dram_symbols[offset:offset + BURST], dtype=int)
    write_symbol_errors = int(np.sum(stored[LEAD_IN:] != sent_symbols[LEAD_IN:]))
    dram_bits, _ = rtl.run_rx(stored, workdir / "rtl_write")
    write_errors, write_count = measure.bit_compare(sent_bits[lead_bits:], dram_bits[lead_bits:])

    t_window = T0 + (IDLE_WORDS_BEFORE * 2 + LEAD_IN // 8) * WORD + TX_LATENCY
    energy_per_bit, split = write_energy(wave, vdd, vddq, t_window, t_window + COUNTED * UI, write_count)

    # read burst of what the DRAM stored
    wave, timing = read_run(workdir, vdd, vddq, stored)
    received, read_bubbles, instants = read_decisions(wave, vdd, timing)
    search = len(received) - BURST
    if search < 0:
        raise SystemExit(f"lane: read gave {len(received)} decisions, fewer than the burst of {BURST}")
    offset, matched = measure.find_offset(stored, received, search, LEAD_IN)
    log(f"read framing offset {offset}, lead-in {matched}/{LEAD_IN} symbols, {read_bubbles} bubbles")
    got = np.array(received[offset:offset + BURST], dtype=int)
    read_symbol_errors = int(np.sum(got[LEAD_IN:] != stored[LEAD_IN:]))
    read_bits, _ = rtl.run_rx(got, workdir / "rtl_read")
    read_errors, read_count = measure.bit_compare(dram_bits[lead_bits:], read_bits[lead_bits:])

    # eye at the slicer input, counted symbols only
    t = wave["time"]
    when = instants[offset + LEAD_IN:offset + BURST]
    if len(when) != COUNTED:
        raise SystemExit(f"lane: {len(when)} sampling instants for {COUNTED} counted symbols")
    v_at = measure.sample(t, wave["v(xfrontend.rx_dq)"], when)
    openings, height = measure.inner_eye(v_at, stored[LEAD_IN:])
    _, width = measure.eye_width(t, wave["v(xfrontend.rx_dq)"], when, stored[LEAD_IN:], UI, 64)
    span = np.linspace(-UI, UI, 129)
    inside = (when - UI > t[0]) & (when + UI < t[-1])
    traces = np.array([np.interp(instant + span, t, wave["v(xfrontend.rx_dq)"]) for instant in when[inside]])
    np.savez(workdir / "read_eye.npz", offset=span, traces=traces, symbols=stored[LEAD_IN:][inside],
             openings=np.array(openings), levels=v_at)

    # FIGURES
    print(f"write_bit_errors = {write_errors}")
    print(f"read_bit_errors = {read_errors}")
    print(f"write_symbol_errors = {write_symbol_errors}")
    print(f"read_symbol_errors = {read_symbol_errors}")
    print(f"bit_errors = {write_errors + read_errors}")
    print(f"data_bits = {write_count + read_count}")
    for name, opening in zip(("high", "middle", "low"), openings):
        print(f"read_eye_{name}_mv = {opening * 1e3:.1f}")
    print(f"read_eye_height_mv = {height * 1e3:.1f}")
    print(f"read_eye_width_ui = {width:.3f}")
    for name, value in split.items():
        print(f"write_energy_{name}_pj_per_bit = {value / write_count * 1e12:.2f}")
    print(f"write_energy_pj_per_bit = {energy_per_bit * 1e12:.2f}")
    print(f"lane_cpu_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--reuse"]:
        REUSE = True
    elif sys.argv[1:]:
        raise SystemExit("usage: lane.py [--reuse]")
    main()
