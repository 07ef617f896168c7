import dataclasses

import numpy as np

from model import mta
from model.interface import LaneModel

PATTERN_SEED = 0x7F
PATTERN_GROUPS = 128


def training_symbols(groups=PATTERN_GROUPS):
    return np.array(mta.encode(mta.prbs(7, PATTERN_SEED, 7 * groups)), dtype=int)


def zq_best(params):
    """Pull-up code nearest the reference, then pull-down code nearest that pull-up."""
    pu = int(np.argmin(np.abs(np.asarray(params.replica_pu_ohm) - params.zq_ref_ohm)))
    pd = int(np.argmin(np.abs(np.asarray(params.replica_pd_ohm) - params.replica_pu_ohm[pu])))
    return pu, pd


def _gaps(values, symbols):
    """Lowest sample above and highest below each of the three thresholds."""
    tops, bottoms = [], []
    for j in range(3):
        above = values[symbols <= j]
        below = values[symbols > j]
        if len(above) == 0 or len(below) == 0:
            raise ValueError(f"the pattern has no symbols on one side of threshold {j}")
        tops.append(float(above.min()))
        bottoms.append(float(below.max()))
    return np.array(tops), np.array(bottoms)


def read_gaps(params, dly, symbols=None):
    """Noise-free read samples at a dly code, each edge matched to the symbol it samples."""
    symbols = training_symbols() if symbols is None else np.asarray(symbols, dtype=int)
    model = LaneModel(params)
    values = model.read_wave(symbols, model.read_instants(len(symbols), dly))
    shifts = []
    for shift in (0, 1, 2):
        tops, bottoms = _gaps(values[:len(values) - shift][8:], symbols[shift:][8:])
        shifts.append((float(np.min(tops - bottoms)), shift, tops, bottoms))
    height, shift, tops, bottoms = max(shifts, key=lambda item: item[0])
    return tops, bottoms


def eye_height(params, dly):
    tops, bottoms = read_gaps(params, dly)
    return float(np.min(tops - bottoms))


def best_dly(params, step=2):
    """The dly code with the tallest noise-free eye, over every step-th code."""
    codes = list(range(0, len(params.strobe_delay_s), step))
    heights = [eye_height(params, dly) for dly in codes]
    return codes[int(np.argmax(heights))], max(heights)


def best_vref(params, dly):
    """DAC code of each slicer whose effective threshold is nearest the centre of its eye."""
    tops, bottoms = read_gaps(params, dly)
    centres = (tops + bottoms) / 2
    codes = []
    for slicer in range(6):
        j = slicer % 3
        effective = np.asarray(params.dac_v[slicer]) + params.slicer_offset_v[slicer]
        codes.append(int(np.argmin(np.abs(effective - centres[j]))))
    return codes


def phase_gaps(params, dly, lead=1):
    """Noise-free read samples at a dly code on each strobe phase, as (tops, bottoms) of read_gaps
    for the ckr edges and then the ckf edges of a burst whose pattern starts lead edges in.
    The pattern's period is even, so each phase sees only its own half of its histories."""
    symbols = training_symbols(2 * PATTERN_GROUPS)
    stream = np.concatenate([np.zeros(lead, dtype=int), symbols])
    model = LaneModel(params)
    values = model.read_wave(stream, model.read_instants(len(stream), dly))
    best = None
    for shift in (0, 1, 2):
        edges = np.arange(16, len(stream) - shift)
        sampled = stream[edges + shift]
        tops, bottoms = _gaps(values[edges], sampled)
        if best is None or np.min(tops - bottoms) > best[0]:
            best = (float(np.min(tops - bottoms)), edges, sampled)
    _, edges, sampled = best
    return [_gaps(values[edges[edges % 2 == phase]], sampled[edges % 2 == phase]) for phase in (0, 1)]


def centre_codes(params, dly):
    """Fractional DAC code of each slicer at which its threshold, offset included, sits on the
    centre of the noise-free eye that its own strobe phase sees at a dly code."""
    gaps = phase_gaps(params, dly)
    codes = []
    for slicer in range(6):
        effective = np.asarray(params.dac_v[slicer]) + params.slicer_offset_v[slicer]
        steps = np.diff(effective)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError(f"the DAC of slicer {slicer} is not monotonic")
        order = np.arange(len(effective))
        if steps[0] < 0:
            effective, order = effective[::-1], order[::-1]
        tops, bottoms = gaps[slicer // 3]
        centre = (tops[slicer % 3] + bottoms[slicer % 3]) / 2
        if not effective[0] <= centre <= effective[-1]:
            raise ValueError(f"the eye centre of slicer {slicer} lies outside its DAC span")
        codes.append(float(np.interp(centre, effective, order)))
    return codes


def noise_free(params):
    """The set without noise, jitter, DAC settling, slicer offsets, threshold memory and clock to q."""
    return dataclasses.replace(params, noise_v_rms=0.0, jitter_s_rms=0.0, dac_tau_s=1e-12,
                               slicer_offset_v=[0.0] * 6, slicer_memory_v=[[0.0, 0.0] for _ in range(6)],
                               slicer_clock_to_q_s=[0.0] * 6)


def write_gaps(params, symbols=None):
    """Noise-free write samples at the DRAM: lowest above and highest below each write threshold."""
    symbols = training_symbols() if symbols is None else np.asarray(symbols, dtype=int)
    quiet = LaneModel(_without_noise(params))
    return _gaps(quiet.write_samples(symbols)[8:], symbols[8:])


def best_write_vref(params, symbols=None):
    """Write-Vref code of each DRAM threshold nearest the centre of its write eye, noise-free."""
    tops, bottoms = write_gaps(params, symbols)
    centres = (tops + bottoms) / 2
    return [int(np.argmin(np.abs(np.asarray(params.write_vref_v[j]) - centres[j]))) for j in range(3)]


def write_window_codes(params, symbols=None):
    """First and last write-Vref code inside each noise-free write eye, or None where no code is."""
    tops, bottoms = write_gaps(params, symbols)
    windows = []
    for j in range(3):
        inside = [code for code, v in enumerate(params.write_vref_v[j]) if bottoms[j] < v < tops[j]]
        windows.append((inside[0], inside[-1]) if inside else None)
    return windows


def write_eye_at(params, scale, shift_v):
    """The write wave scaled about its middle by scale and moved by shift_v, which moves
    every write eye on the DRAM's fixed ladders."""
    if not scale > 0:
        raise ValueError("scale must be positive")
    levels = params.write_levels_v
    middle = (max(levels) + min(levels)) / 2
    return dataclasses.replace(
        params,
        write_levels_v=[middle + scale * (v - middle) + shift_v for v in levels],
        write_rise_v=[[scale * x for x in wave] for wave in params.write_rise_v],
        write_fall_v=[[scale * x for x in wave] for wave in params.write_fall_v])


def squeezed_write(params, line, factor):
    """The write wave with one outer level pulled toward its neighbour: line 0 moves L0 toward
    L1 and line 2 moves L3 toward L2, each edge of that line scaled by factor."""
    if line not in (0, 2):
        raise ValueError("only an outer line (0 or 2) squeezes one outer eye")
    if not 0 < factor <= 1:
        raise ValueError("factor must be above 0 and at most 1")
    levels = list(params.write_levels_v)
    outer, inner = (0, 1) if line == 0 else (3, 2)
    levels[outer] = levels[inner] + factor * (levels[outer] - levels[inner])
    rise = [list(wave) for wave in params.write_rise_v]
    fall = [list(wave) for wave in params.write_fall_v]
    rise[line] = [factor * x for x in rise[line]]
    fall[line] = [factor * x for x in fall[line]]
    return dataclasses.replace(params, write_levels_v=levels, write_rise_v=rise, write_fall_v=fall)


def _without_noise(params):
    return dataclasses.replace(params, noise_v_rms=0.0, jitter_s_rms=0.0)


def mirrored_read(params, peak_dly):
    """The read edge reversed in time about its half-way point, so that the eye opens
    steeply and closes slowly, with the strobe moved to put the tallest point near peak_dly.

    The edge is cut at twice its half-way time, so the start of its slow part becomes a
    small step that long before the transition.
    """
    step = np.asarray(params.read_step)
    if not np.any(step >= 0.5):
        raise ValueError("the read edge never reaches half of its swing")
    half = int(np.argmax(step >= 0.5))
    mirrored = dataclasses.replace(params, read_step=list(1.0 - step[min(2 * half, len(step) - 1)::-1]))
    shifts = np.arange(-params.ui_s / 2, params.ui_s / 2, params.ui_s / 32)
    moved = [dataclasses.replace(mirrored, read_strobe_s=params.read_strobe_s + shift) for shift in shifts]
    heights = [eye_height(candidate, peak_dly) for candidate in moved]
    if max(heights) <= 0:
        raise ValueError("the mirrored read eye is closed at every strobe position")
    return moved[int(np.argmax(heights))]


def dipped_read(params, depth, at_ui, width_ui):
    """The read edge with a Gaussian dip of depth (of the swing) at_ui after its half-way
    point, which splits the eye over sampling time into two peaks."""
    step = np.asarray(params.read_step)
    if not np.any(step >= 0.5):
        raise ValueError("the read edge never reaches half of its swing")
    if not (0 < depth < 1 and width_ui > 0):
        raise ValueError("depth must lie between 0 and 1 and width_ui must be positive")
    half = int(np.argmax(step >= 0.5))
    points = params.ui_s / params.edge_dt_s
    index = np.arange(len(step))
    dip = depth * np.exp(-((index - half - at_ui * points) / (width_ui * points)) ** 2) * (index > half)
    return dataclasses.replace(params, read_step=list(step - dip))


def flat_read(params):
    """The read edge as an ideal step at its half-way point, so the eye is flat over the UI."""
    step = np.asarray(params.read_step)
    if not np.any(step >= 0.5):
        raise ValueError("the read edge never reaches half of its swing")
    half = int(np.argmax(step >= 0.5))
    return dataclasses.replace(params, read_step=[0.0] * half + [1.0] * (len(step) - half))


def tallest_in(params, first, last):
    """The dly code with the tallest noise-free eye from first to last, and its height."""
    heights = {dly: eye_height(params, dly) for dly in range(first, last + 1)}
    best = max(heights, key=heights.get)
    return best, heights[best]


def strobe_window(trace):
    """First and last dly code of the longest run of clean windows in a training trace's strobe step."""
    entries = [entry for entry in trace if entry["step"] == "strobe"]
    if not entries:
        raise ValueError("the trace has no strobe step")
    best, start = None, None
    for index, entry in enumerate(entries + [None]):
        clean = entry is not None and entry["count"] == 0
        if clean and start is None:
            start = index
        if not clean and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    if best is None:
        raise ValueError("no dly code of the strobe step was clean")
    return entries[best[0]]["code"], entries[best[1]]["code"]


def finer_strobe(params, factor):
    """The strobe trim's steps scaled by factor about its middle code, so the same eye spans more codes."""
    delays = np.asarray(params.strobe_delay_s)
    middle = delays[len(delays) // 2]
    return dataclasses.replace(params, strobe_delay_s=list(middle + factor * (delays - middle)))


def dac_holds(samples, refresh_on):
    """From one (vref_en, tx_busy) pair a cycle: the longest run of vref_en low, the most
    cycles from the end of one on-run of at least refresh_on cycles to the start of the
    next (or to the last sample), and the on-runs inside a write shorter than refresh_on."""
    if refresh_on < 1:
        raise ValueError("refresh_on must be at least one cycle")
    runs = []                          # [first cycle, length, inside a write] of each on-run
    longest_low = low = 0
    for cycle, pair in enumerate(samples):
        if len(pair) != 2 or any(bit not in (0, 1) for bit in pair):
            raise ValueError(f"sample {cycle} is {pair!r}, not a (vref_en, tx_busy) pair of bits")
        enabled, busy = pair
        if enabled:
            low = 0
            if runs and sum(runs[-1][:2]) == cycle:
                runs[-1][1] += 1
                runs[-1][2] = runs[-1][2] and bool(busy)
            else:
                runs.append([cycle, 1, bool(busy)])
        else:
            low += 1
            longest_low = max(longest_low, low)
    if not any(length >= refresh_on for _, length, _ in runs):
        raise ValueError(f"no on-run of {refresh_on} cycles to measure from")

    # the last run may still be going on
    short = sum(1 for _, length, inside in runs[:-1] if inside and length < refresh_on)
    full = [(first, length) for first, length, _ in runs if length >= refresh_on]
    ends = [first + length - 1 for first, length in full]
    starts = [first for first, _ in full[1:]] + [len(samples)]
    longest_hold = max(start - end - 1 for end, start in zip(ends, starts))
    return longest_low, longest_hold, short
