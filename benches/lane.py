#!/usr/bin/env python3

import csv
import os
import pathlib
import re
import subprocess
import sys
import time
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model import channel, dram, measure, mta, rawfile, rtl  # noqa: E402
from model import eye as model_eye  # noqa: E402
from model.eye import read_path, write_path  # noqa: E402

# BURST SHAPE
# Each direction runs as PIECES transients at once. Piece p starts at burst
# symbol p * COUNTED / PIECES, and its first PREFIX_SYMBOLS symbols are its own prefix.
UI = 625e-12
WORD = 8 * UI                   # one ck200 cycle carries eight symbols
PREFIX_SYMBOLS = 32
COUNTED = 256
PIECES = 2
IDLE_WORDS_BEFORE = 1           # 100 MHz words of L0 around the burst in the logic
IDLE_WORDS_AFTER = 1
T0 = 2e-9                       # first ck200 rising edge
WRITE_TAIL = 5e-9               # last symbol at the pad to the end, channel delay included
IDLE_LINES = 1                  # ck200 cycles of L0 ahead of each write piece

# BENCH SOURCES
R_CLOCK = 50.0
R_DATA = 500.0
R_STATIC = 1000.0
EDGE = 100e-12                  # 0-100 % ramp, 60 ps 20-80 %
DATA_DELAY = 150e-12            # logic clock to data
TX_LATENCY = 7.5 * UI + 0.4e-9     # from a line's ck200 edge to its first symbol at the pad
LOAD_RDATA = "5f"               # rx_fifo flop input plus wire

# READ TIMING
# The Vref DACs are enabled from the operating point on, so the strobe parks
# at once and ren rises two strobe cycles later.
READ_PARK_START = 2e-9
READ_PARK_CYCLES = dram.STROBE_LEAD_CYCLES + 2
READ_PREAMBLE_CYCLES = 2

# READ FRAMING
# The lane and the logic bench both count decisions from the first strobe edge
# after ren, whose rclk word rx_fifo drops. The model step trains with the logic
# bench's DRAM at framing 0, which starts the burst one symbol after that edge.
# The DRAM bench here sends the four preamble edges first.
LOGIC_BURST_LEAD = 1

# SOLVER
MAX_STEP = 50e-12
# rshunt keeps the dynamic nodes of the C2MOS and TSPC latches from going
# singular, which otherwise stops the run with a time step too small. Against
# reltol=1e-3 and trtol=7 these settings move DQ crossings by 2 to 5 ps rms and
# the far-end DQ and slicer input at their sampling instants by about 1 mV rms,
# for 70 % of the iterations. KLU takes the factor and solve time from about 40
# to 15 % of each run and matches Sparse within 1 ps and 0.5 mV.
# gminsteps=0 leaves the operating point to source stepping. At ff_cold true
# gmin stepping settled the high Vrefs at 0.94 V against 1.677 V and the strobe
# receiver's bias off its own point, and both carried into the read piece.
# Device bypass is left off. With it the model's strobe sweep deck at tt gave
# ckr 19 ps early after 100 ns and 31 ps early after 35 ns with vntol=1e-4 as
# well, the pad crossings unmoved, against 0.4 ps with these settings.
OPTIONS = "method=gear rshunt=1e9 vntol=1e-4 abstol=1e-10 reltol=2e-3 trtol=10 klu gminsteps=0"

NGSPICE = ["ngspice", "-b"]

# set by --reuse: figures again from the raw files of an earlier run, never under signoff
REUSE = False


class LaneCodes(NamedTuple):
    zq_pu: int
    zq_pd: int
    vref: tuple             # six DAC codes, slicers 0 to 5
    strobe_dly: int
    write_vref: tuple       # DRAM write-Vref codes, high, middle, low
    read_framing: int       # rx_train's offset on the logic bench


class ReadEye(NamedTuple):
    symbols: np.ndarray     # every symbol the DRAM sent on the read, prefix first
    counted: np.ndarray     # indices of the counted symbols in symbols
    instants: np.ndarray    # s, sampling instant of each counted symbol after its DRAM edge starts
    openings: np.ndarray    # V, high, middle and low eyes at those instants
    height: float           # V
    width: float            # UI


def log(message):
    print(f"# {message}", flush=True)


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SystemExit(f"lane: {name} is not set; run through signoff")
    return value


def lane_codes(workdir, vdd, vddq):
    """The model at this corner, and the codes the logic trains on it."""
    started = time.time()
    params, found = model_bench.model_step(workdir / "model", vdd, vddq, env("SIGNOFF_CORNER"))
    print(f"model_step_minutes = {(time.time() - started) / 60:.1f}", flush=True)
    codes = LaneCodes(found["zq_pu_code"], found["zq_pd_code"],
                      tuple(found[f"vref{k}_code"] for k in range(6)), found["dly_code"],
                      tuple(found[f"write_vref_{name}_code"] for name in "hml"), found["framing_code"])
    return params, codes


def read_framing(logic_offset):
    """Lane decision that holds the first burst symbol, from rx_train's framing offset."""
    return logic_offset + 2 * READ_PREAMBLE_CYCLES - LOGIC_BURST_LEAD


def model_read_instant(params, dly, logic_offset):
    """The model's sampling instant after the edge of the symbol sampled, at the logic's framing."""
    shift = LOGIC_BURST_LEAD - logic_offset
    return 0.5 * UI + params.read_strobe_s + params.strobe_delay_s[dly] - shift * UI


def instant_error(lane_instant, model_instant):
    """Absolute difference of the lane's and the model's sampling instants."""
    values = np.array([lane_instant, model_instant], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"sampling instants {lane_instant} and {model_instant} must be finite")
    return float(abs(values[0] - values[1]))


def farthest_offset(reference, offsets):
    """The offset farthest from the reference, the first of equals."""
    if len(offsets) == 0:
        raise ValueError("no offsets")
    return max(offsets, key=lambda offset: abs(offset - reference))


def model_error(params, eye):
    """The model's inner read eye on the lane's own symbols and instants, against the transistors'."""
    when = eye.counted * UI + eye.instants
    v = read_path(params).wave(eye.symbols, when)
    _, height = measure.inner_eye(v, eye.symbols[eye.counted])
    return height, abs(height - eye.height) / eye.height * 100


def model_eyes(params, codes):
    """The model's 1e-12 read and write eyes at the lane's codes, and its slicers that do not resolve."""
    read = model_eye.read_eye(params, codes.strobe_dly, list(codes.vref))
    write = model_eye.write_eye(params, list(codes.write_vref))
    unresolved = int(np.count_nonzero(~model_eye.resolved(params)))
    return float(np.min(read)), float(np.min(write)), unresolved


# WRITE AGREEMENT
# The DRAM samples dq_far at its strobe crossings. The model counts time from
# each data edge's start at the driver, which the lane's serialisers do not
# give, so both are tied to the mid-swing crossings of the thermometer lines at
# the driver input, the model's through write_input_delay_s.

class WriteSamples(NamedTuple):
    symbols: np.ndarray     # counted symbols of the piece
    lane: np.ndarray        # V, dq_far at the DRAM's sampling instants
    model: np.ndarray       # V, the model's dq_far at the same instants
    instants: np.ndarray    # s, each sampling instant after its symbol's edge start in the model's time


def line_changes(symbols):
    """For each thermometer line, the symbol indices at which it changes (from the symbol before)."""
    symbols = np.asarray(symbols, dtype=int)
    changes = []
    for line in range(3):
        high = symbols > line
        changes.append(np.nonzero(high[1:] != high[:-1])[0] + 1)
    return changes


def symbol_edges(crossings, symbols, nominal, ui=UI, search=4):
    """Mid-swing crossing time of each symbol's edge at the driver input.

    crossings holds each line's crossings, symbols what the lines carried,
    and nominal a rough time for the edge of symbols[0]. The grid's phase is
    the circular mean of every crossing, and its slot within `search` UIs of
    nominal is the one whose line changes meet the most crossings. Fewer than
    nine in ten changes met fails.
    """
    changes = line_changes(symbols)
    expected = sum(len(c) for c in changes)
    if len(crossings) != 3:
        raise ValueError(f"crossings of {len(crossings)} lines for 3")
    every = np.concatenate([np.asarray(c, dtype=float) for c in crossings])
    every = every[(every > nominal - search * ui) & (every < nominal + (len(symbols) + search) * ui)]
    if expected == 0 or every.size == 0:
        raise ValueError("no line edges to place the symbols by")
    phase = np.angle(np.mean(np.exp(2j * np.pi * every / ui))) / (2 * np.pi) * ui
    base = phase + np.round((nominal - phase) / ui) * ui
    best, best_met = None, -1
    for slot in range(-search, search + 1):
        first = base + slot * ui
        met = 0
        for line, indices in enumerate(changes):
            times = np.asarray(crossings[line], dtype=float)
            if times.size == 0:
                continue
            for k in indices:
                if np.min(np.abs(times - (first + k * ui))) < ui / 4:
                    met += 1
        if met > best_met:
            best, best_met = first, met
    if best_met < 0.9 * expected:
        raise ValueError(f"line crossings meet {best_met} of {expected} symbol edges")
    return best + np.arange(len(symbols)) * ui


def write_samples(params, wave, sent, dram_times, nominal, vdd, lead=8 * IDLE_LINES):
    """The lane's and the model's dq_far at the DRAM's sampling instants of one write piece.

    sent holds the piece's symbols (prefix first) and dram_times the DRAM's
    sampling instant of each. lead idle L0 symbols go ahead of the piece on
    the lines, and nominal is a rough time of the first lead symbol's edge.
    """
    sent = np.asarray(sent, dtype=int)
    dram_times = np.asarray(dram_times, dtype=float)
    if dram_times.shape != sent.shape:
        raise ValueError(f"{dram_times.size} sampling instants for {sent.size} symbols")
    carried = np.concatenate([np.zeros(lead, dtype=int), sent])
    t = wave["time"]
    crossings = [measure.crossings(t, wave[f"v(tx_t{line})"], vdd / 2, "both") for line in range(3)]
    edges = symbol_edges(crossings, carried, nominal)[lead:]
    instants = dram_times - (edges - params.write_input_delay_s)
    model = write_path(params).wave(carried, (lead + np.arange(sent.size)) * UI + instants)
    lane_v = measure.sample(t, wave["v(dq_far)"], dram_times)
    counted = slice(PREFIX_SYMBOLS, None)
    return WriteSamples(sent[counted], lane_v[counted], model[counted], instants[counted])


def write_agreement(pieces):
    """Transistor and model inner write eyes over every piece's counted symbols.

    Returns (lane openings, lane height, model height, mean instant) in volts
    and seconds.
    """
    if not pieces:
        raise ValueError("no write pieces")
    symbols = np.concatenate([p.symbols for p in pieces])
    lane_eye = measure.inner_eye(np.concatenate([p.lane for p in pieces]), symbols)
    modelled = measure.inner_eye(np.concatenate([p.model for p in pieces]), symbols)
    instant = float(np.mean(np.concatenate([p.instants for p in pieces])))
    return lane_eye.openings, lane_eye.smallest, modelled.smallest, instant


# BURST PIECES

def piece_starts(counted=None, pieces=None):
    """First burst symbol of each piece; every piece starts on a 100 MHz word."""
    counted = COUNTED if counted is None else counted
    pieces = PIECES if pieces is None else pieces
    share = counted // pieces
    if counted % pieces or share % rtl.SYMBOLS_PER_WORD or PREFIX_SYMBOLS % rtl.SYMBOLS_PER_WORD:
        raise ValueError(f"{counted} counted symbols do not split into {pieces} whole-word pieces")
    return [p * share for p in range(pieces)]


def split_burst(values, counted=None, pieces=None):
    """Each piece's share of a burst: its prefix and its counted values."""
    counted = COUNTED if counted is None else counted
    values = np.asarray(values)
    if values.shape[0] != PREFIX_SYMBOLS + counted:
        raise ValueError(f"burst holds {values.shape[0]} values, {PREFIX_SYMBOLS + counted} expected")
    share = counted // (PIECES if pieces is None else pieces)
    return [values[start:start + PREFIX_SYMBOLS + share] for start in piece_starts(counted, pieces)]


def join_pieces(pieces):
    """The whole burst again: the first piece whole, then each later piece without its prefix."""
    if not pieces:
        raise ValueError("no pieces to join")
    parts = [np.asarray(pieces[0])]
    for piece in pieces[1:]:
        piece = np.asarray(piece)
        if piece.shape[0] <= PREFIX_SYMBOLS:
            raise ValueError(f"a piece of {piece.shape[0]} values holds nothing past its prefix")
        parts.append(piece[PREFIX_SYMBOLS:])
    return np.concatenate(parts)


def piece_lines(lines, start):
    """ck200 lines of one write piece, between idle lines of the burst.

    One idle line leads each piece, so the DRAM's strobe has toggled before
    the first symbol arrives and no prefix symbol goes unsampled.
    """
    before = 2 * IDLE_WORDS_BEFORE
    after = 2 * IDLE_WORDS_AFTER
    share = COUNTED // PIECES
    first = before + start // 8
    count = (PREFIX_SYMBOLS + share) // 8
    if first + count > len(lines) - after:
        raise ValueError("piece runs past the end of the burst")
    lead = list(lines[before - IDLE_LINES:before])
    return lead + list(lines[first:first + count]) + list(lines[len(lines) - after:])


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
            + ["vdd_drv", "vddq_drv", "vdd_drv_dqs", "vddq_drv_dqs", "vdd_rx", "vdd_rx_dqs", "vddq_rx", "0"])
DEMUX = ([f"q{k}" for k in range(6)] + ["ckr", "ckf", "ren"] + [f"rdata{i}" for i in range(24)]
         + ["rclk", "vdd_demux", "0"])

SUPPLIES = {
    "vdd_mux": "vdd", "vdd_mux_dqs": "vdd", "vdd_drv": "vdd", "vddq_drv": "vddq",
    "vdd_drv_dqs": "vdd", "vddq_drv_dqs": "vddq", "vdd_rx": "vdd", "vdd_rx_dqs": "vdd",
    "vddq_rx": "vddq", "vdd_demux": "vdd",
}
READ_SUPPLIES = ["vddq_drv", "vddq_drv_dqs", "vddq_rx", "vdd_rx", "vdd_rx_dqs", "vdd_demux"]


def header(title, workdir):
    channel_sp = workdir / "channel" / "channel.sp"
    return (f"{title}\n"
            f".include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f".include {ROOT / 'circuits' / 'lovpod_slice.sp'}\n"
            f".include {channel_sp}\n"
            f".include {ROOT / 'benches' / 'dram_model.sp'}\n\n")


def common_sources(vdd, vddq, mode, codes):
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
        text += static_line(f"zq_pu{b}", f"zq_pu{b}", (codes.zq_pu >> b) & 1, vdd)
        text += static_line(f"zq_pd{b}", f"zq_pd{b}", (codes.zq_pd >> b) & 1, vdd)
    for k, code in enumerate(codes.vref):
        for b in range(6):
            text += static_line(f"vcode{k}_{b}", f"vcode{k}_{b}", (code >> b) & 1, vdd)
    for b in range(6):
        text += static_line(f"dly{b}", f"dly{b}", (codes.strobe_dly >> b) & 1, vdd)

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


# NGSPICE

class Job(NamedTuple):
    name: str
    process: object
    raw: pathlib.Path
    log: pathlib.Path
    started: float


def start_ngspice(deck_text, name, workdir, saves, t_stop):
    deck = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    log_path = workdir / f"{name}.log"
    if REUSE:
        return Job(name, None, raw, log_path, time.time())
    raw.unlink(missing_ok=True)
    deck_text += ".save " + " ".join(saves) + "\n"
    deck_text += (".control\nset num_threads=1\n"
                  f"option {OPTIONS}\n"
                  f"tran 10p {t_stop:.6e} 0 {MAX_STEP:.3e}\n"
                  f"write {raw}\nrusage everything\n.endc\n.end\n")
    deck.write_text(deck_text)
    with open(log_path, "w") as output:
        process = subprocess.Popen(NGSPICE + [str(deck)], cwd=workdir,
                                   stdout=output, stderr=subprocess.STDOUT)
    return Job(name, process, raw, log_path, time.time())


def finish_ngspice(job, ended):
    """Check one finished transient; returns its waves and wall time in minutes."""
    if job.process is None:
        log(f"{job.name}: reading the raw file of an earlier run")
        return rawfile.read(job.raw), 0.0
    minutes = (ended - job.started) / 60
    text = job.log.read_text(errors="replace") if job.log.exists() else ""
    failed = job.process.returncode != 0 or not job.raw.exists()
    for marker in ("simulation(s) aborted", "Error:", "error:", "doAnalyses: TRAN"):
        if marker in text:
            failed = True
    if failed:
        tail = "\n".join(text.splitlines()[-30:])
        raise SystemExit(f"lane: ngspice {job.name} run failed\n{tail}")
    log(f"{job.name} transient took {minutes * 60:.0f} s")
    return rawfile.read(job.raw), minutes


def run_together(jobs):
    """Wait for every job, timing each to within a second.

    When one fails, the others are stopped so that the bench ends early.
    """
    ended = {}
    try:
        while len(ended) < len(jobs):
            for job in jobs:
                if job.name not in ended and (job.process is None or job.process.poll() is not None):
                    ended[job.name] = time.time()
                    if job.process is not None and job.process.returncode != 0:
                        finish_ngspice(job, ended[job.name])
            time.sleep(1)
        return [finish_ngspice(job, ended[job.name]) for job in jobs]
    except BaseException:
        for job in jobs:
            if job.process is not None and job.process.poll() is None:
                job.process.kill()
                job.process.wait()
        raise


# WRITE

def write_deck(workdir, vdd, vddq, codes, lines, name):
    data_cycles = len(lines) - 2 * IDLE_WORDS_AFTER
    t_stop = T0 + data_cycles * WORD + TX_LATENCY + WRITE_TAIL
    deck = header(f"lovpod lane {name}", workdir) + common_sources(vdd, vddq, "write", codes)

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
    high, middle, low = codes.write_vref
    deck += (f"\nXdram dq_far dqs_t_far dqs_c_far wcmp_h wcmp_m wcmp_l wdqs vddq_dram 0 dram_write "
             f"wcode_h={high} wcode_m={middle} wcode_l={low}\n\n")

    saves = ["v(wcmp_h)", "v(wcmp_m)", "v(wcmp_l)", "v(wdqs)", "v(dq_far)", "v(dq)", "v(tx_t0)", "v(tx_t1)", "v(tx_t2)"]
    saves += [f"i(vs_{node})" for node in SUPPLIES] + ["i(vs_vddq_dram)"]
    for node in CLOCKS + DATA_LINES:
        saves.append(f"i(v{node})")
    return deck, saves, t_stop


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
    split["receiver_idle"] = supply("vdd_rx", vdd) + supply("vdd_rx_dqs", vdd) + supply("vddq_rx", vddq)

    write_path = sum(value for key, value in split.items() if key != "receiver_idle")
    return write_path / data_bits, split


def write_window(share):
    """Counted write symbols at the driver pad, from the first to the last."""
    start = T0 + (IDLE_LINES + PREFIX_SYMBOLS // 8) * WORD + TX_LATENCY
    return start, start + share * UI


def write_piece(wave, sent):
    """Symbols the DRAM stored for one write piece, aligned on its prefix.

    The DRAM bench is a bench model without a write latency of its own, so
    its framing is found here from the prefix and is no figure of the IP.
    """
    times, dram_symbols, bubbles = dram.write_samples(
        wave["time"], wave["v(wcmp_h)"], wave["v(wcmp_m)"], wave["v(wcmp_l)"], wave["v(wdqs)"])
    search = len(dram_symbols) - len(sent)
    if search < 0:
        raise SystemExit(f"lane: the DRAM sampled {len(dram_symbols)} symbols, "
                         f"fewer than the {len(sent)} sent")
    offset, matched = measure.find_offset(sent, dram_symbols, search, PREFIX_SYMBOLS)
    return (np.array(dram_symbols[offset:offset + len(sent)], dtype=int), offset, matched, bubbles,
            np.asarray(times[offset:offset + len(sent)], dtype=float))


# READ

def read_deck(workdir, vdd, vddq, codes, symbols, name):
    stimulus = dram.read_sources(symbols, READ_PARK_START, vddq, ui=UI, park_cycles=READ_PARK_CYCLES,
                                 preamble_cycles=READ_PREAMBLE_CYCLES)
    sources, timing = stimulus[:3], stimulus[3]
    t_stop = timing["ren_fall"] + 4e-9
    deck = header(f"lovpod lane {name}", workdir) + common_sources(vdd, vddq, "read", codes)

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
    saves += [f"i(vs_{node})" for node in READ_SUPPLIES]
    return deck, saves, t_stop, timing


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


def read_energy(wave, vdd, vddq, t0, t1):
    """Energy of the ODT and the receive blocks over one window, split by block."""
    t = wave["time"]

    def supply(node, level):
        return measure.energy(t, np.full_like(t, level), wave[f"i(vs_{node})"], t0, t1)

    return {
        "dq_odt": supply("vddq_drv", vddq),
        "strobe_odt": supply("vddq_drv_dqs", vddq),
        "vref_dacs": supply("vddq_rx", vddq),
        "slicers": supply("vdd_rx", vdd),
        "strobe_receiver": supply("vdd_rx_dqs", vdd),
        "demux": supply("vdd_demux", vdd),
    }


def after_edge(instants, first_edge, first_symbol):
    """Each sampling instant less the start of the DRAM edge that opens its symbol.

    instants[k] samples symbol first_symbol + k of the DRAM source, whose
    symbol 0 starts its edge at first_edge.
    """
    instants = np.asarray(instants, dtype=float)
    return instants - (first_edge + (first_symbol + np.arange(instants.size)) * UI)


def read_piece(wave, vdd, sent, timing, offset):
    """Decisions of one read piece from the given framing offset, with their sampling instants.

    The prefix search beside them only reports. A wrong offset stays wrong
    and shows as errors.
    """
    received, bubbles, instants = read_decisions(wave, vdd, timing)
    search = len(received) - len(sent)
    if search < 0:
        raise SystemExit(f"lane: read gave {len(received)} decisions, fewer than the {len(sent)} sent")
    if not 0 <= offset <= search:
        raise SystemExit(f"lane: framing offset {offset} is outside the {len(received)} decisions "
                         f"for {len(sent)} symbols")
    got = np.array(received[offset:offset + len(sent)], dtype=int)
    when = instants[offset:offset + len(sent)]
    if len(when) != len(sent):
        raise SystemExit(f"lane: {len(when)} sampling instants for {len(sent)} symbols")
    found, _ = measure.find_offset(sent, received, search, PREFIX_SYMBOLS)
    matched = int(np.count_nonzero(got[:PREFIX_SYMBOLS] == np.asarray(sent)[:PREFIX_SYMBOLS]))
    return got, when, found, matched, bubbles


# FLOW

def write_direction(workdir, vdd, vddq, codes, tx, params):
    """Write pieces at once; returns the symbols the DRAM stored, the split, the minutes and the write samples."""
    names = [chr(ord("a") + p) for p in range(PIECES)]
    jobs = []
    for name, start in zip(names, piece_starts()):
        lines = piece_lines(tx["lines"], start)
        deck, saves, t_stop = write_deck(workdir, vdd, vddq, codes, lines, f"write_{name}")
        jobs.append(start_ngspice(deck, f"write_{name}", workdir, saves, t_stop))

    pieces, split, minutes, samples = [], {}, {}, []
    sent = split_burst(np.array(tx["symbols"], dtype=int))
    for name, symbols, (wave, spent) in zip(names, sent, run_together(jobs)):
        minutes[f"write_{name}"] = spent
        stored, offset, matched, bubbles, instants = write_piece(wave, symbols)
        log(f"write {name}: framing offset {offset}, prefix {matched}/{PREFIX_SYMBOLS} symbols, {bubbles} bubbles")
        pieces.append(stored)
        samples.append(write_samples(params, wave, symbols, instants, T0 + TX_LATENCY, vdd))
        _, energy = write_energy(wave, vdd, vddq, *write_window(COUNTED // PIECES), 1)
        for key, value in energy.items():
            split[key] = split.get(key, 0.0) + value
    return join_pieces(pieces), split, minutes, samples


def read_direction(workdir, vdd, vddq, codes, stored):
    """Read pieces of the stored burst at once, framed where the logic framed them.

    Returns the decisions, eye, split, minutes and the prefix search's offset
    farthest from the logic's.
    """
    framing = read_framing(codes.read_framing)
    names = [chr(ord("a") + p) for p in range(PIECES)]
    sent = split_burst(stored)
    jobs, timings = [], []
    for name, symbols in zip(names, sent):
        deck, saves, t_stop, timing = read_deck(workdir, vdd, vddq, codes, symbols, f"read_{name}")
        jobs.append(start_ngspice(deck, f"read_{name}", workdir, saves, t_stop))
        timings.append(timing)

    pieces, runs, instants, split, minutes, found = [], [], [], {}, {}, []
    for name, symbols, timing, (wave, spent) in zip(names, sent, timings, run_together(jobs)):
        minutes[f"read_{name}"] = spent
        got, when, searched, matched, bubbles = read_piece(wave, vdd, symbols, timing, framing)
        found.append(searched)
        log(f"read {name}: framing offset {framing} from the logic, {searched} from the prefix, "
            f"prefix {matched}/{PREFIX_SYMBOLS} symbols at the logic's, {bubbles} bubbles")
        pieces.append(got)
        when = when[PREFIX_SYMBOLS:]
        runs.append((wave["time"], wave["v(xfrontend.rx_dq)"], when))
        instants.append(after_edge(when, timing["first_edge"], PREFIX_SYMBOLS))
        for key, value in read_energy(wave, vdd, vddq, when[0] - UI / 2, when[-1] + UI / 2).items():
            split[key] = split.get(key, 0.0) + value

    # eye at the slicer input over the counted symbols of every piece
    t, rx_dq, shifts = measure.join_waveforms([run[:2] for run in runs], UI)
    when = np.concatenate([run[2] + shift for run, shift in zip(runs, shifts)])
    counted = stored[PREFIX_SYMBOLS:]
    openings, height = measure.inner_eye(measure.sample(t, rx_dq, when), counted)
    _, width = measure.eye_width(t, rx_dq, when, counted, UI, 64)
    eye = ReadEye(stored, np.arange(PREFIX_SYMBOLS, len(stored)), np.concatenate(instants), openings, height, width)

    span = np.linspace(-UI, UI, 129)
    inside = (when - UI > t[0]) & (when + UI < t[-1])
    traces = np.array([np.interp(instant + span, t, rx_dq) for instant in when[inside]])
    np.savez(workdir / "read_eye.npz", offset=span, traces=traces, symbols=counted[inside],
             openings=np.array(openings))
    return join_pieces(pieces), eye, split, minutes, farthest_offset(framing, found)


def main():
    workdir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    vddq = float(env("SIGNOFF_VDDQ"))
    log(f"corner {env('SIGNOFF_CORNER')}: vdd {vdd} V, vddq {vddq} V, {env('SIGNOFF_TEMP')} C")
    started = time.time()

    channel.build(workdir / "channel")
    (workdir / "model").mkdir(exist_ok=True)
    params, codes = lane_codes(workdir, vdd, vddq)
    log(f"codes from the logic on the model: {codes}")

    burst = PREFIX_SYMBOLS + COUNTED
    tx = rtl.run_tx(burst // rtl.SYMBOLS_PER_WORD, IDLE_WORDS_BEFORE, IDLE_WORDS_AFTER,
                    mta.PRBS15_SEED, workdir / "rtl_tx")
    sent_symbols = np.array(tx["symbols"], dtype=int)
    sent_bits = np.array(tx["bits"], dtype=int)
    lead_bits = PREFIX_SYMBOLS // 4 * 7
    if len(sent_symbols) != burst or len(sent_bits) != burst // 4 * 7:
        raise SystemExit("lane: tx_gear harness returned a burst of the wrong length")

    # write, then read back what the DRAM stored
    stored, write_split, minutes, write_pieces = write_direction(workdir, vdd, vddq, codes, tx, params)
    write_symbol_errors = int(np.sum(stored[PREFIX_SYMBOLS:] != sent_symbols[PREFIX_SYMBOLS:]))
    dram_bits, _ = rtl.run_rx(stored, workdir / "rtl_write")
    write_errors, write_count = measure.bit_compare(sent_bits[lead_bits:], dram_bits[lead_bits:])

    got, eye, read_split, read_minutes, framing_found = read_direction(workdir, vdd, vddq, codes, stored)
    minutes.update(read_minutes)
    read_symbol_errors = int(np.sum(got[PREFIX_SYMBOLS:] != stored[PREFIX_SYMBOLS:]))
    read_bits, _ = rtl.run_rx(got, workdir / "rtl_read")
    read_errors, read_count = measure.bit_compare(dram_bits[lead_bits:], read_bits[lead_bits:])

    model_height, model_error_pct = model_error(params, eye)
    model_instant = model_read_instant(params, codes.strobe_dly, codes.read_framing)
    write_openings, write_height, model_write_height, write_instant = write_agreement(write_pieces)
    model_read_1e12, model_write_1e12, unresolved = model_eyes(params, codes)

    # FIGURES
    for name, value in codes._asdict().items():
        for index, code in enumerate(np.atleast_1d(value)):
            print(f"{name}{index if np.ndim(value) else ''}_code = {code}")
    print(f"write_bit_errors = {write_errors}")
    print(f"read_bit_errors = {read_errors}")
    print(f"write_symbol_errors = {write_symbol_errors}")
    print(f"read_symbol_errors = {read_symbol_errors}")
    print(f"bit_errors = {write_errors + read_errors}")
    print(f"data_bits = {write_count + read_count}")
    print(f"read_framing_logic = {read_framing(codes.read_framing)}")
    print(f"read_framing_found = {framing_found}")
    print(f"read_sampling_instant_ps = {np.mean(eye.instants) * 1e12:.0f}")
    print(f"model_read_sampling_instant_ps = {model_instant * 1e12:.0f}")
    print(f"read_sampling_instant_error_ps = {instant_error(np.mean(eye.instants), model_instant) * 1e12:.1f}")
    for name, opening in zip(("high", "middle", "low"), eye.openings):
        print(f"read_eye_{name}_mv = {opening * 1e3:.1f}")
    print(f"read_eye_height_mv = {eye.height * 1e3:.1f}")
    print(f"read_eye_width_ui = {eye.width:.3f}")
    print(f"model_read_eye_height_mv = {model_height * 1e3:.1f}")
    print(f"model_error_pct = {model_error_pct:.1f}")
    for name, opening in zip(("high", "middle", "low"), write_openings):
        print(f"write_eye_{name}_mv = {opening * 1e3:.1f}")
    print(f"write_eye_height_mv = {write_height * 1e3:.1f}")
    print(f"model_write_eye_height_mv = {model_write_height * 1e3:.1f}")
    print(f"model_write_difference_mv = {(model_write_height - write_height) * 1e3:.1f}")
    if write_height > 0:
        print(f"model_write_error_pct = {abs(model_write_height - write_height) / write_height * 100:.1f}")
    else:
        log("the transistors' write eye is closed, so the model's write error has no percentage")
    print(f"write_sampling_instant_ps = {write_instant * 1e12:.0f}")
    print(f"model_write_sampling_instant_ps = {params.write_sample_s * 1e12:.0f}")
    print(f"model_eye_1e12_read_mv = {model_read_1e12 * 1e3:.1f}")
    print(f"model_eye_1e12_write_mv = {model_write_1e12 * 1e3:.1f}")
    print(f"model_slicers_unresolved = {unresolved}")
    for name, value in write_split.items():
        print(f"write_energy_{name}_pj_per_bit = {value / write_count * 1e12:.2f}")
    write_path = sum(value for key, value in write_split.items() if key != "receiver_idle")
    print(f"write_energy_pj_per_bit = {write_path / write_count * 1e12:.2f}")
    for name, value in read_split.items():
        print(f"read_energy_{name}_pj_per_bit = {value / read_count * 1e12:.2f}")
    print(f"read_energy_pj_per_bit = {sum(read_split.values()) / read_count * 1e12:.2f}")
    for name, value in minutes.items():
        print(f"{name}_minutes = {value:.1f}")
    print(f"lane_minutes = {(time.time() - started) / 60:.1f}")


# RUN RECORD

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def record(run_dir, out, run, status, tail=20):
    """A lane or model run outside CI as a small committed CSV: its figures and notes, failures too.

    run_dir is the run's --out folder, run names it and status is signoff's
    exit status. The commit named is the last one made before the run began. Without a command log the record says so, and the run's own
    output (run_dir.out) gives the tail of the failure.
    """
    run_dir = pathlib.Path(run_dir)
    logs = sorted(run_dir.glob("spec/*/*/command.log"))
    rows = []
    if len(logs) == 1:
        for line in logs[0].read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                rows.append(("figure", match.group(1), match.group(2)))
            elif line.strip():
                rows.append(("note", "", line.strip().lstrip("# ")))
    else:
        rows.append(("note", "", f"{len(logs)} command logs under {run_dir}"))
    output = run_dir.with_suffix(".out")
    if int(status) != 0 and output.exists():
        for line in output.read_text(errors="replace").splitlines()[-tail:]:
            rows.append(("signoff", "", line.strip()))
    # the commit checked out when the run began, since commits can land while it runs
    started = min((path.stat().st_mtime for path in run_dir.glob("spec/*/*/cells.spice")), default=time.time())
    commit = subprocess.run(["git", "rev-list", "-1", "--abbrev-commit", f"--before=@{int(started)}", "HEAD"],
                            capture_output=True, text=True, cwd=ROOT).stdout.strip() or "unknown"
    with open(out, "w", newline="") as handle:
        handle.write(f"# written by benches/lane.py --record from {run} at commit {commit}, schematic; "
                     f"signoff exit status {status}\n")
        writer = csv.writer(handle)
        writer.writerow(["kind", "figure", "value"])
        writer.writerows(rows)
    return rows


if __name__ == "__main__":
    if sys.argv[1:] == ["--reuse"]:
        REUSE = True
    elif sys.argv[1:2] == ["--record"] and len(sys.argv) == 6:
        record(*sys.argv[2:6])
        sys.exit(0)
    elif sys.argv[1:]:
        raise SystemExit("usage: lane.py [--reuse | --record RUN_DIR OUT RUN STATUS]")
    main()
