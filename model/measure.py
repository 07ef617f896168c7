from typing import NamedTuple

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


class Bus(dict):
    """Logic samples of named signals, each a 0/1 array over the same times."""

    @property
    def matrix(self):
        """One row per signal, in the order the signals were given, and one column per time."""
        return np.vstack(list(self.values()))


class EyeOpenings(NamedTuple):
    openings: np.ndarray  # volts, eye j lies between symbols j and j+1
    smallest: float


class EyeWidths(NamedTuple):
    widths: np.ndarray  # UI, one for each eye
    smallest: float


# INPUT CHECKS

def _array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, name="v"):
    t = _array(t, "t")
    v = _array(v, name)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    return t, v


def _inside(times, t, name):
    # ngspice can stop a hair short of tstop, so allow a rounding slack at both ends
    slack = 1e-9 * (t[-1] - t[0])
    outside = (times < t[0] - slack) | (times > t[-1] + slack)
    if np.any(outside):
        first = times[outside][0]
        raise ValueError(f"{np.count_nonzero(outside)} of {name} lie outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s), first at {first:.6g} s")
    return np.clip(times, t[0], t[-1])


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _is_integer(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def _bits(values, name):
    array = _array(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def _integers(values, name):
    array = _array(values, name)
    if not np.all(array == np.round(array)):
        raise ValueError(f"{name} holds non-integer values")
    return array.astype(int)


# WAVEFORMS

def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated.

    direction is "rise", "fall" or "both". A sample exactly at the level
    counts as above it, so a waveform that only touches the level from above
    gives no crossing.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        selected = rising
    elif direction == "fall":
        selected = falling
    else:
        selected = rising | falling

    i = np.nonzero(selected)[0]
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def sample(t, v, times):
    """Linear interpolation of v at the given times, which must lie inside the waveform."""
    t, v = _waveform(t, v)
    scalar = np.ndim(times) == 0
    times = _inside(_array(np.atleast_1d(times), "times"), t, "the sampling times")
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


def digitize_bus(t, signals, times, threshold):
    """Logic values of several signals at the given times.

    signals maps names to waveforms on the time base t. Returns a Bus, which
    maps each name to its 0/1 array over the times and also offers them as
    one matrix. A sample at or above threshold reads as 1.
    """
    if not isinstance(signals, dict):
        raise ValueError("signals must be a dict of name to waveform")
    if not signals:
        raise ValueError("signals is empty")
    threshold = _scalar(threshold, "threshold")
    bus = Bus()
    for name, v in signals.items():
        try:
            bus[name] = (np.atleast_1d(sample(t, v, times)) >= threshold).astype(int)
        except ValueError as error:
            raise ValueError(f"signal {name}: {error}") from None
    return bus


# SYMBOLS AND EYES

def symbols_from_slicers(high, middle, low):
    """PAM4 symbols from the three slicer decisions of each sample.

    Each input is a 0/1 array where 1 means the pad was above that threshold.
    Returns (symbols, bubbles), where a symbol is 3 minus the count of ones
    (0 is the highest level) and bubbles counts the samples whose decisions
    are not a thermometer code (for example high=1 with middle=0).
    """
    high = _bits(high, "high")
    middle = _bits(middle, "middle")
    low = _bits(low, "low")
    if not high.size == middle.size == low.size:
        raise ValueError(f"slicer arrays differ in length ({high.size}, {middle.size}, {low.size})")
    symbols = 3 - (high + middle + low)
    bubbles = int(np.count_nonzero((high > middle) | (middle > low)))
    return symbols, bubbles


def inner_eye(v_at_samples, symbols):
    """Vertical openings of the three PAM4 eyes at one set of sampling instants.

    Eye j lies between symbol j and symbol j+1, and symbol 0 is the highest
    voltage. Its opening is the lowest sample of every symbol up to j less the
    highest sample of every symbol from j+1, so a closed eye is negative.
    Returns EyeOpenings(openings, smallest).
    """
    v = _array(v_at_samples, "v_at_samples")
    symbols = _integers(symbols, "symbols")
    if v.size != symbols.size:
        raise ValueError(f"{v.size} samples but {symbols.size} symbols")
    if np.any((symbols < 0) | (symbols > 3)):
        raise ValueError("symbols must lie in 0..3")
    missing = [level for level in range(4) if not np.any(symbols == level)]
    if missing:
        raise ValueError(f"symbol levels {missing} never occur")

    lowest = np.array([v[symbols == level].min() for level in range(4)])
    highest = np.array([v[symbols == level].max() for level in range(4)])
    openings = np.array([lowest[:j + 1].min() - highest[j + 1:].max() for j in range(3)])
    return EyeOpenings(openings, float(openings.min()))


def eye_width(t, v, sample_times, symbols, ui, steps=64):
    """Horizontal widths of the three PAM4 eyes around the sampling instants.

    The instants are shifted together by an offset swept from -ui/2 to +ui/2
    in steps equal steps (an even count, so that zero is one of the offsets),
    and the inner eye is taken at each offset. Each eye's width is the open span (opening > 0)
    that contains zero, with its edges interpolated between sweep points, in
    UI. An eye closed at zero has width 0. Returns EyeWidths(widths, smallest).
    """
    t, v = _waveform(t, v)
    sample_times = _array(sample_times, "sample_times")
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    if not _is_integer(steps) or steps < 2 or steps % 2:
        raise ValueError(f"steps must be an even integer of at least 2, got {steps!r}")
    if sample_times.size != np.size(symbols):
        raise ValueError(f"{sample_times.size} sampling times but {np.size(symbols)} symbols")
    ends = np.array([sample_times.min() - ui / 2, sample_times.max() + ui / 2])
    try:
        _inside(ends, t, "the swept sampling times")
    except ValueError as error:
        raise ValueError(f"the sweep needs half a UI of waveform around the sampling times, "
                         f"but {error}") from None

    offsets = np.linspace(-ui / 2, ui / 2, steps + 1)
    step = ui / steps
    openings = np.array([inner_eye(sample(t, v, sample_times + tau), symbols).openings
                         for tau in offsets])
    centre = steps // 2
    last = steps
    widths = np.zeros(3)
    for j in range(3):
        opening = openings[:, j]
        if opening[centre] <= 0:
            continue

        # Open span around zero
        right = centre
        while right < last and opening[right + 1] > 0:
            right += 1
        left = centre
        while left > 0 and opening[left - 1] > 0:
            left -= 1

        # Edges between sweep points
        edge_right = offsets[right]
        if right < last:
            edge_right += step * opening[right] / (opening[right] - opening[right + 1])
        edge_left = offsets[left]
        if left > 0:
            edge_left -= step * opening[left] / (opening[left] - opening[left - 1])
        widths[j] = (edge_right - edge_left) / ui
    return EyeWidths(widths, float(widths.min()))


# POWER

def energy(t, v, i, t0, t1):
    """Energy in joules delivered by a source between t0 and t1.

    v is the source voltage and i its current as ngspice reports it (i(vname)),
    which flows into the positive terminal, so a source delivering power
    shows a negative current. The result is -integral(v * i) and is positive
    when the source delivers energy. The product is integrated by trapezoids
    on the simulator's own time points, with v and i interpolated at t0 and t1.
    """
    t, v = _waveform(t, v)
    _, i = _waveform(t, i, "i")
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"t0 ({t0:.6g} s) must be before t1 ({t1:.6g} s)")
    t0, t1 = _inside(np.array([t0, t1]), t, "t0 and t1")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(-np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)


# BIT STREAMS

def bit_compare(sent, received):
    """Count the positions where two equal-length 0/1 sequences differ. Returns (errors, count)."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if sent.size != received.size:
        raise ValueError(f"sent has {sent.size} bits but received has {received.size}")
    return int(np.count_nonzero(sent != received)), int(sent.size)


def find_offset(expected, received, search, window, unique=True):
    """Offset (0..search) at which received[offset:offset + window] best matches expected[:window].

    The sequences hold integers (bits or symbols). Returns (offset, matches).
    With unique set, a best match count shared by several offsets raises,
    because the alignment is then ambiguous. Otherwise the smallest of those
    offsets is returned.
    """
    expected = _integers(expected, "expected")
    received = _integers(received, "received")
    for value, name, minimum in ((search, "search", 0), (window, "window", 1)):
        if not _is_integer(value) or value < minimum:
            raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    if expected.size < window:
        raise ValueError(f"expected has {expected.size} values, fewer than the window of {window}")
    if received.size < search + window:
        raise ValueError(f"received has {received.size} values but search + window needs "
                         f"{search + window}")

    reference = expected[:window]
    matches = np.array([np.count_nonzero(received[k:k + window] == reference)
                        for k in range(search + 1)])
    best = int(matches.max())
    offsets = np.nonzero(matches == best)[0]
    if unique and offsets.size > 1:
        raise ValueError(f"offsets {offsets.tolist()} all match {best} of {window}; "
                         "the alignment is ambiguous")
    return int(offsets[0]), best


def join_waveforms(pieces, gap):
    """Waveforms of separate runs laid end to end on one time base.

    pieces is a list of (t, v). Each piece after the first is shifted to start
    gap after the end of the one before it, so a measurement that never looks
    within gap of a seam sees each run as it was. Returns (t, v, shifts),
    where shifts[k] was added to the times of piece k.
    """
    if not pieces:
        raise ValueError("no waveforms to join")
    gap = _scalar(gap, "gap")
    if gap <= 0:
        raise ValueError("gap must be positive")
    times, values, shifts = [], [], []
    end = None
    for k, piece in enumerate(pieces):
        try:
            t, v = piece
        except (TypeError, ValueError):
            raise ValueError(f"piece {k} is not a (t, v) pair") from None
        t, v = _waveform(t, v, f"v of piece {k}")
        shift = 0.0 if end is None else end + gap - t[0]
        times.append(t + shift)
        values.append(v)
        shifts.append(shift)
        end = t[-1] + shift
    return np.concatenate(times), np.concatenate(values), np.array(shifts)
