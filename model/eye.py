from dataclasses import dataclass

import numpy as np
from scipy import special

from model import mta

TARGET = 1e-12
BIN = 0.5e-3                    # histogram bin, volts
JITTER_SIGMAS = 7               # jitter grid reaches +-7 sigma in steps of one sigma
NOISE_REACH = 12                # noise kernel reach, in sigma


class EyeError(ValueError):
    """Inputs the statistical eye cannot use."""


@dataclass
class Path:
    """A link as the model sees it at the receiving pad.

    levels holds the four settled levels (L0 highest). table[a][b] is the
    voltage change that a transition from symbol a to symbol b makes, sampled
    every dt from the start of its source edge and held at its last value.
    """
    levels: np.ndarray
    table: np.ndarray
    dt: float
    ui: float

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.table = np.asarray(self.table, dtype=float)
        if self.levels.shape != (4,) or not np.all(np.isfinite(self.levels)):
            raise EyeError("levels must be four finite voltages")
        if self.table.ndim != 3 or self.table.shape[:2] != (4, 4) or self.table.shape[2] < 2:
            raise EyeError("table must be 4 x 4 x samples")
        if not np.all(np.isfinite(self.table)):
            raise EyeError("table holds NaN or infinite values")
        if not (self.dt > 0 and self.ui > 0):
            raise EyeError("dt and ui must be positive")

    @property
    def length(self):
        return (self.table.shape[2] - 1) * self.dt

    @property
    def onset(self):
        """Time from an edge start until any transition response leaves zero."""
        moving = np.nonzero(np.any(np.abs(self.table) > 1e-9 * np.abs(self.table).max(), axis=(0, 1)))[0]
        return 0.0 if moving.size == 0 else max(moving[0] - 1, 0) * self.dt

    def at(self, tau):
        """Transition responses at times tau after the edge start: 4 x 4 x len(tau)."""
        tau = np.atleast_1d(np.asarray(tau, dtype=float))
        index = np.clip(tau / self.dt, 0, self.table.shape[2] - 1)
        low = np.floor(index).astype(int)
        high = np.minimum(low + 1, self.table.shape[2] - 1)
        fraction = index - low
        values = self.table[:, :, low] * (1 - fraction) + self.table[:, :, high] * fraction
        return values * (tau >= 0)

    def wave(self, symbols, times):
        """Deterministic voltage at the given times; symbol k's edge starts at k * ui."""
        symbols = _symbols(symbols)
        times = np.asarray(times, dtype=float)
        v = np.full(times.shape, self.levels[symbols[0]])
        for k in range(1, len(symbols)):
            a, b = symbols[k - 1], symbols[k]
            if a != b:
                v = v + self.at(times - k * self.ui)[a, b].reshape(times.shape)
        return v


def step_path(levels, step, dt, ui):
    """A linear link: every transition scales one normalised step response."""
    levels = np.asarray(levels, dtype=float)
    step = np.asarray(step, dtype=float)
    jumps = levels[None, :] - levels[:, None]
    return Path(levels, jumps[:, :, None] * step[None, None, :], dt, ui)


def line_path(levels, rises, falls, dt, ui):
    """A thermometer-coded driver: each line adds its own rise or fall response."""
    count = max(len(r) for r in list(rises) + list(falls))
    table = np.zeros((4, 4, count))
    for a in range(4):
        for b in range(4):
            for line in range(3):
                was, now = line < a, line < b
                if was and not now:
                    table[a, b] += _held(rises[line], count)
                elif now and not was:
                    table[a, b] += _held(falls[line], count)
    return Path(levels, table, dt, ui)


def _held(wave, count):
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size == 0:
        raise EyeError("an edge response is empty")
    return np.concatenate([wave, np.full(count - wave.size, wave[-1])])


def _symbols(symbols):
    values = np.asarray(symbols)
    if values.ndim != 1 or values.size == 0:
        raise EyeError("symbols must be a non-empty 1-D sequence")
    if np.any(values != np.round(values)) or np.any((values < 0) | (values > 3)):
        raise EyeError("symbols must be integers 0 to 3")
    return values.astype(int)


# CODE STATISTICS

def group_sets(coded=True):
    """Transmitted groups after each kind of previous last symbol: 4 x groups x 4 symbols.

    MTA sends a data group inverted after a group that ended on L2 or L3.
    Uncoded PAM4 sends every group of four symbols, with no inversion.
    """
    if coded:
        plain = np.array(mta.CODE_TABLE, dtype=int)
        inverted = 3 - plain
        return np.stack([plain, plain, inverted, inverted])
    every = np.array(np.meshgrid(*[range(4)] * 4, indexing="ij")).reshape(4, -1).T
    return np.stack([every] * 4)


def last_symbol_distribution(groups):
    """Stationary distribution of the last symbol of a group."""
    count = groups.shape[1]
    transition = np.zeros((4, 4))
    for u in range(4):
        for last in groups[u][:, 3]:
            transition[u, last] += 1.0 / count
    values, vectors = np.linalg.eig(transition.T)
    k = np.argmin(np.abs(values - 1))
    stationary = np.real(vectors[:, k])
    return stationary / stationary.sum()


# ISI DISTRIBUTION

class Grid:
    def __init__(self, low, high, step=BIN):
        self.low = low
        self.step = step
        self.size = int(np.ceil((high - low) / step)) + 2

    def index(self, v):
        return (np.asarray(v) - self.low) / self.step

    def values(self):
        return self.low + self.step * np.arange(self.size)


def isi_distribution(path, position, sample_time, groups, grid):
    """Joint distribution of cursor symbol and sampled voltage, with the cursor at one position of its group.

    sample_time is counted from the start of the cursor symbol's source edge.
    Returns a 4 x grid array whose total is one.
    """
    ui = path.ui
    last_index = int(np.floor((sample_time - path.onset) / ui))
    first_index = int(np.ceil((sample_time - path.length) / ui))
    first_group = min((first_index + position) // 4, 0)
    last_group = max((last_index + position) // 4, 0)
    count = groups.shape[1]
    start = last_symbol_distribution(groups)

    # states: (last symbol, cursor symbol or -1) -> histogram
    states = {}
    for u in range(4):
        if start[u] > 0:
            hist = np.zeros(grid.size)
            _deposit(hist, grid.index(path.levels[u]), start[u])
            states[(u, -1)] = hist

    for g in range(first_group, last_group + 1):
        relative = 4 * g + np.arange(4) - position
        responses = path.at(sample_time - relative * ui)         # 4 x 4 x 4 positions
        new_states = {}
        for (u, cursor), hist in states.items():
            sent = groups[u]
            previous = np.column_stack([np.full(count, u), sent[:, :3]])
            delta = sum(responses[previous[:, i], sent[:, i], i] for i in range(4))
            cursors = sent[:, position] if g == 0 else np.full(count, cursor)
            support = np.nonzero(hist)[0]
            lo, hi = support[0], support[-1] + 1
            segment = hist[lo:hi]

            # codes that land in the same bins of the same state share one shift
            shifts = delta / grid.step
            whole = np.floor(shifts).astype(int)
            fraction = shifts - whole
            keys = sent[:, 3] * 5 + (cursors + 1)
            kernel = {}
            for key, bin_, part in zip(keys, whole, fraction):
                kernel[(key, bin_)] = kernel.get((key, bin_), 0.0) + (1 - part) / count
                kernel[(key, bin_ + 1)] = kernel.get((key, bin_ + 1), 0.0) + part / count
            for (key, bin_), weight in kernel.items():
                if weight == 0:
                    continue
                state = (int(key // 5), int(key % 5) - 1)
                target = new_states.get(state)
                if target is None:
                    target = new_states[state] = np.zeros(grid.size)
                _shift_add(target, segment, lo, bin_, weight)
        states = new_states

    joint = np.zeros((4, grid.size))
    for (u, cursor), hist in states.items():
        if cursor < 0:
            raise EyeError("the cursor group was never reached")
        joint[cursor] += hist
    return joint


def _deposit(hist, index, weight):
    low = int(np.floor(index))
    fraction = index - low
    if low < 0 or low + 1 >= hist.size:
        raise EyeError("a level falls outside the histogram grid")
    hist[low] += weight * (1 - fraction)
    hist[low + 1] += weight * fraction


def _shift_add(target, segment, lo, shift, weight):
    start = lo + shift
    if start < 0 or start + segment.size > target.size:
        raise EyeError("the ISI sum runs off the histogram grid")
    target[start:start + segment.size] += weight * segment


# STATISTICAL EYE

@dataclass
class Eye:
    """Voltages where each symbol's sample distribution reaches the target probability.

    floor[s] is the voltage below which symbol s falls with probability
    TARGET, and ceiling[s] the voltage it exceeds with that probability.
    """
    floor: np.ndarray
    ceiling: np.ndarray

    def boundaries(self):
        """(upper, lower) edge of each of the three eyes."""
        upper = np.array([self.floor[:j + 1].min() for j in range(3)])
        lower = np.array([self.ceiling[j + 1:].max() for j in range(3)])
        return upper, lower

    def openings(self, thresholds=None, spread=None):
        """Opening of each eye, or twice its smaller half about a threshold.

        spread, if given, holds for each threshold how far below and above it
        (two signed voltages) its slicer's threshold can move. The low side is
        then measured from the lowest threshold and the high side from the highest.
        """
        upper, lower = self.boundaries()
        if thresholds is None:
            return upper - lower
        thresholds = np.asarray(thresholds, dtype=float)
        if thresholds.shape != (3,) or not np.all(np.isfinite(thresholds)):
            raise EyeError("thresholds must be three finite voltages")
        spread = np.zeros((3, 2)) if spread is None else np.asarray(spread, dtype=float)
        if spread.shape != (3, 2) or not np.all(np.isfinite(spread)):
            raise EyeError("spread must be three finite pairs of voltages")
        lowest = thresholds + np.minimum(spread.min(axis=1), 0)
        highest = thresholds + np.maximum(spread.max(axis=1), 0)
        return 2 * np.minimum(upper - highest, lowest - lower)


def jitter_grid(sigma):
    """Sampling offsets and their weights: bins one sigma wide out to the grid's reach."""
    if sigma <= 0:
        return np.zeros(1), np.ones(1)
    k = np.arange(-JITTER_SIGMAS, JITTER_SIGMAS + 1)
    edges = np.concatenate([[-np.inf], k[:-1] + 0.5, [np.inf]])
    weights = np.diff(special.ndtr(edges))
    return k * sigma, weights


def conditional_samples(path, positions, sample_time, jitter, coded=True, grid=None):
    """Distribution of the sample of each cursor symbol over the given group positions and the jitter."""
    groups = group_sets(coded)
    if grid is None:
        swing = np.ptp(path.levels)
        grid = Grid(path.levels.min() - swing, path.levels.max() + swing)
    offsets, weights = jitter_grid(jitter)
    joint = np.zeros((4, grid.size))
    for offset, weight in zip(offsets, weights):
        for position in positions:
            joint += weight * isi_distribution(path, position, sample_time + offset, groups, grid)
    totals = joint.sum(axis=1)
    if np.any(totals <= 0):
        raise EyeError("a symbol never occurs at these positions")
    return joint / totals[:, None], grid


def statistical_eye(path, positions, sample_time, noise, jitter, coded=True, target=TARGET):
    """Floor and ceiling of each symbol at the target probability, noise and jitter included."""
    if noise < 0 or jitter < 0:
        raise EyeError("noise and jitter must not be negative")
    if not 0 < target < 0.5:
        raise EyeError("target must lie between 0 and 0.5")
    conditional, grid = conditional_samples(path, positions, sample_time, jitter, coded)
    voltages = grid.values()
    floor, ceiling = np.zeros(4), np.zeros(4)
    for s in range(4):
        floor[s] = _tail_point(voltages, conditional[s], noise, target, below=True)
        ceiling[s] = _tail_point(voltages, conditional[s], noise, target, below=False)
    return Eye(floor, ceiling)


def _tail_point(voltages, probability, noise, target, below):
    """Voltage at which the lower (or upper) tail of the noisy distribution holds `target`."""
    support = probability > 0
    v, p = voltages[support], probability[support]
    if noise == 0:
        cumulative = np.cumsum(p) if below else np.cumsum(p[::-1])
        k = np.nonzero(cumulative > target)[0][0]
        return float(v[k] if below else v[::-1][k])
    # the point lies between the support's edge less the noise reach and the noiseless quantile
    reach = NOISE_REACH * noise
    step = max(min(BIN, noise) / 4, BIN / 16)
    cumulative = np.cumsum(p) if below else np.cumsum(p[::-1])
    quantile = (v if below else v[::-1])[np.nonzero(cumulative > target)[0][0]]
    if below:
        x = np.arange(v.min() - reach, quantile + 2 * step, step)
    else:
        x = np.arange(quantile - step, v.max() + reach + 2 * step, step)
    tail = np.zeros_like(x)
    for chunk in range(0, v.size, 512):
        vs, ps = v[chunk:chunk + 512], p[chunk:chunk + 512]
        z = (x[:, None] - vs[None, :]) / noise
        tail += (special.ndtr(z) if below else special.ndtr(-z)) @ ps
    log_tail = np.log10(np.maximum(tail, 1e-300))
    goal = np.log10(target)
    if below:
        k = np.nonzero(log_tail >= goal)[0][0]
        if k == 0:
            return float(x[0])
        return float(np.interp(goal, log_tail[k - 1:k + 1], x[k - 1:k + 1]))
    k = np.nonzero(log_tail >= goal)[0][-1]
    if k == x.size - 1:
        return float(x[-1])
    return float(np.interp(goal, log_tail[k:k + 2][::-1], x[k:k + 2][::-1]))


# LINK PATHS FROM MODEL PARAMETERS

def read_path(params):
    return step_path(params.read_levels_v, params.read_step, params.edge_dt_s, params.ui_s)


def write_path(params):
    return line_path(params.write_levels_v, params.write_rise_v, params.write_fall_v,
                     params.edge_dt_s, params.ui_s)


def cursor_time(path, instant):
    """The sampling instant counted from the edge start of the symbol it samples.

    The sampled symbol is the one whose pulse response peaks within half a UI
    of the instant, so the same rule serves a strobe delayed by about one UI.
    Returns (time, symbols behind): the instant less that many UIs.
    """
    pulse = path.at(np.arange(0, path.length, path.dt))[0, 3]
    pulse = pulse - np.concatenate([np.zeros(int(round(path.ui / path.dt))), pulse])[:pulse.size]
    peak = np.argmax(np.abs(pulse)) * path.dt
    behind = int(np.round((instant - peak) / path.ui))
    return instant - behind * path.ui, behind


def read_instant(params, dly_code):
    """Strobe sampling instant after the source edge start of the symbol centred on that strobe edge."""
    return 0.5 * params.ui_s + params.read_strobe_s + params.strobe_delay_s[dly_code]


def read_thresholds(params, vref_codes):
    """Effective thresholds of the six slicers at their DAC codes."""
    offsets = np.asarray(params.slicer_offset_v, dtype=float)
    if offsets.shape != (6,) or not np.all(np.isfinite(offsets)):
        raise EyeError("slicer_offset_v must be six finite voltages")
    return np.array([params.dac_v[k][vref_codes[k]] + offsets[k] for k in range(6)])


def write_thresholds(params, write_codes):
    return np.array([params.write_vref_v[j][write_codes[j]] for j in range(3)])


def read_spread(params):
    """How far each slicer's threshold moves below and above its static offset: 6 x 2 volts."""
    memory = np.asarray(params.slicer_memory_v, dtype=float)
    if memory.shape != (6, 2) or not np.all(np.isfinite(memory)):
        raise EyeError("slicer_memory_v must be six finite pairs of voltages")
    return memory


def resolved(params):
    """Which of the six slicers decide within the half cycle at their common mode.

    A decision is cut off when the slicer's clock falls half a cycle after the
    edge that started it, so an eye whose slicer needs longer is closed.
    """
    delays = np.asarray(params.slicer_clock_to_q_s, dtype=float)
    if delays.shape != (6,) or np.any(np.isnan(delays)) or np.any(delays < 0):
        raise EyeError("slicer_clock_to_q_s must be six delays")
    return delays <= params.ui_s


def read_eye(params, dly_code, vref_codes, coded=True, target=TARGET, time_shift=0.0):
    """Read eye openings at the target about each phase's trained thresholds: 2 phases x 3 eyes.

    Each threshold carries its slicer's memory as a spread, and an eye whose
    slicer does not resolve within the half cycle is closed (zero).
    """
    path = read_path(params)
    sample, behind = cursor_time(path, read_instant(params, dly_code) + time_shift)
    thresholds = read_thresholds(params, vref_codes)
    spread = read_spread(params)
    fast = resolved(params)
    openings = []
    for phase in range(2):
        parity = (behind + phase) % 2
        eye = statistical_eye(path, [parity, parity + 2], sample, params.noise_v_rms,
                              params.jitter_s_rms, coded, target)
        mine = slice(3 * phase, 3 * phase + 3)
        openings.append(np.where(fast[mine], eye.openings(thresholds[mine], spread[mine]), 0.0))
    return np.array(openings)


def write_eye(params, write_codes, coded=True, target=TARGET, time_shift=0.0):
    """Write eye openings at the DRAM about its three write Vrefs, time_shift after its sampling instant."""
    path = write_path(params)
    sample, _ = cursor_time(path, params.write_sample_s + time_shift)
    eye = statistical_eye(path, [0, 1, 2, 3], sample, params.noise_v_rms, params.jitter_s_rms, coded, target)
    return eye.openings(write_thresholds(params, write_codes))


def inner_height(path, symbols, instants, thresholds=None):
    """Deterministic inner eye height of a symbol sequence at given instants (no noise or jitter).

    instants are counted from the source edge start of symbols[0]; each one
    samples the symbol at the same index. With three thresholds each eye is
    measured about its threshold, as twice its smaller half.
    """
    symbols = _symbols(symbols)
    instants = np.asarray(instants, dtype=float)
    if instants.shape != symbols.shape:
        raise EyeError(f"{instants.size} instants for {symbols.size} symbols")
    if not np.all(np.isfinite(instants)):
        raise EyeError("instants hold NaN or infinite values")
    missing = [level for level in range(4) if not np.any(symbols == level)]
    if missing:
        raise EyeError(f"symbol levels {missing} never occur")
    v = path.wave(symbols, instants)
    lowest = np.array([v[symbols == s].min() for s in range(4)])
    highest = np.array([v[symbols == s].max() for s in range(4)])
    eye = Eye(lowest, highest)
    return float(np.min(eye.openings(thresholds)))


# EYES IN TWO STEPS
# The ramp judges many threshold codes and temperatures on few sampling
# instants, so the statistical eye and the openings about thresholds are apart.

def read_eye_bounds(params, dly_code, coded=True, target=TARGET):
    """The statistical eye of each strobe phase at a delay code: two Eye."""
    path = read_path(params)
    sample, behind = cursor_time(path, read_instant(params, dly_code))
    eyes = []
    for phase in range(2):
        parity = (behind + phase) % 2
        eyes.append(statistical_eye(path, [parity, parity + 2], sample, params.noise_v_rms,
                                    params.jitter_s_rms, coded, target))
    return eyes


def read_openings(params, eyes, vref_codes):
    """Openings about the trained thresholds, as read_eye gives them, from read_eye_bounds' eyes."""
    if len(eyes) != 2:
        raise EyeError("read openings need the eyes of both strobe phases")
    thresholds = read_thresholds(params, vref_codes)
    spread = read_spread(params)
    fast = resolved(params)
    openings = []
    for phase, found in enumerate(eyes):
        mine = slice(3 * phase, 3 * phase + 3)
        openings.append(np.where(fast[mine], found.openings(thresholds[mine], spread[mine]), 0.0))
    return np.array(openings)


def write_eye_bounds(params, coded=True, target=TARGET):
    """The statistical eye at the DRAM's sampling instant."""
    path = write_path(params)
    sample, _ = cursor_time(path, params.write_sample_s)
    return statistical_eye(path, [0, 1, 2, 3], sample, params.noise_v_rms, params.jitter_s_rms, coded, target)


def write_openings(params, found, write_codes):
    """Openings about the DRAM's write Vrefs, as write_eye gives them."""
    return found.openings(write_thresholds(params, write_codes))
