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


def best_write_vref(params, symbols=None):
    """Write-Vref code of each DRAM threshold nearest the centre of its write eye, noise-free."""
    symbols = training_symbols() if symbols is None else np.asarray(symbols, dtype=int)
    quiet = LaneModel(params)
    quiet.p = _without_noise(params)
    tops, bottoms = _gaps(quiet.write_samples(symbols)[8:], symbols[8:])
    centres = (tops + bottoms) / 2
    return [int(np.argmin(np.abs(np.asarray(params.write_vref_v[j]) - centres[j]))) for j in range(3)]


def _without_noise(params):
    import dataclasses
    return dataclasses.replace(params, noise_v_rms=0.0, jitter_s_rms=0.0)
