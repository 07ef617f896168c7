import dataclasses
import math

import numpy as np

from model import eye
from model.interface import ModelParams

START_C = -40.0
STOP_C = 105.0
RATE_C_PER_S = 1.0
ZQ_PERIOD_S = 0.128
RETRAIN_PERIOD_S = 1.024
ENDS_C = (START_C, STOP_C)
GRID_STEP_C = 14.5              # eyes are worked out every 14.5 C and interpolated between

# fields that belong to the corner and must agree between temperatures
FIXED = ("corner", "vdd", "vddq", "ui_s", "noise_v_rms", "jitter_s_rms", "zq_ref_ohm", "edge_dt_s")


class RampError(ValueError):
    """Inputs the ramp cannot use."""


# EVENT SCHEDULE

@dataclasses.dataclass(frozen=True)
class Event:
    time_s: float
    temp_c: float
    kind: str                   # "zq" or "retrain"


def schedule(start_c=START_C, stop_c=STOP_C, rate=RATE_C_PER_S, zq_period_s=ZQ_PERIOD_S,
             retrain_period_s=RETRAIN_PERIOD_S):
    """Periodic ZQ searches and retrainings along the ramp, in time order.

    Both timers start with the initial training at start_c. Where a search and
    a retraining fall together the search comes first, so its codes go to the
    driver as the retraining starts.
    """
    if not (rate > 0 and zq_period_s > 0 and retrain_period_s > 0 and stop_c > start_c):
        raise RampError("the ramp needs a rising temperature and positive periods")
    span = (stop_c - start_c) / rate
    events = []
    for kind, period in (("zq", zq_period_s), ("retrain", retrain_period_s)):
        count = int(math.floor(span / period + 1e-9))
        events += [Event(n * period, start_c + rate * n * period, kind) for n in range(1, count + 1)]
    order = {"zq": 0, "retrain": 1}
    return sorted(events, key=lambda e: (round(e.time_s, 9), order[e.kind]))


def temperatures_needed(corner_temp, ends=ENDS_C):
    """The ramp's end temperatures that the corner's own block simulations do not cover."""
    return [t for t in ends if not math.isclose(t, corner_temp, abs_tol=0.5)]


# PARAMETERS IN TEMPERATURE

def interpolate(sets, temp):
    """A parameter set at temp, each figure linear in temperature between the two nearest sets.

    A slicer delay that is infinite (a closed eye) on either side stays
    infinite. Edge responses of unequal length are held at their last value.
    """
    ordered = sorted(sets, key=lambda p: p.temp_c)
    if not ordered:
        raise RampError("no parameter sets")
    temps = [p.temp_c for p in ordered]
    if len(set(temps)) != len(temps):
        raise RampError(f"two parameter sets at one temperature: {temps}")
    for p in ordered[1:]:
        for name in FIXED:
            if getattr(p, name) != getattr(ordered[0], name):
                raise RampError(f"{name} differs between the sets at {ordered[0].temp_c} and {p.temp_c} C")
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise RampError(f"{temp} C lies outside the simulated {temps[0]} to {temps[-1]} C")
    if len(ordered) == 1:
        return dataclasses.replace(ordered[0])
    k = min(int(np.searchsorted(temps, temp, side="right")) - 1, len(ordered) - 2)
    k = max(k, 0)
    low, high = ordered[k], ordered[k + 1]
    weight = (temp - low.temp_c) / (high.temp_c - low.temp_c)
    values = {}
    for field in dataclasses.fields(ModelParams):
        name = field.name
        if name in FIXED:
            continue
        if name == "temp_c":
            values[name] = float(temp)
            continue
        values[name] = _blend(getattr(low, name), getattr(high, name), weight, name)
    return dataclasses.replace(low, **values)


def _blend(a, b, weight, name):
    if isinstance(a, (list, tuple)) or isinstance(b, (list, tuple)):
        a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
        if a.ndim != b.ndim or a.shape[:-1] != b.shape[:-1]:
            raise RampError(f"{name} has shapes {a.shape} and {b.shape}")
        if a.ndim >= 1 and a.shape[-1] != b.shape[-1]:
            if a.shape[-1] == 0 or b.shape[-1] == 0:
                raise RampError(f"{name} is empty on one side")
            count = max(a.shape[-1], b.shape[-1])
            a, b = _hold(a, count), _hold(b, count)
        return _mix(a, b, weight).tolist()
    return float(_mix(np.asarray(a, dtype=float), np.asarray(b, dtype=float), weight))


def _hold(values, count):
    extra = np.repeat(values[..., -1:], count - values.shape[-1], axis=-1)
    return np.concatenate([values, extra], axis=-1)


def _mix(a, b, weight):
    closed = np.isinf(a) | np.isinf(b)
    if np.any(np.isnan(a)) or np.any(np.isnan(b)):
        raise RampError("a parameter holds NaN")
    with np.errstate(invalid="ignore"):
        mixed = a + (b - a) * weight
    return np.where(closed, np.inf, mixed)


# EYES ALONG THE RAMP

class EyeTable:
    """Statistical eyes on a temperature grid, interpolated in between.

    The costly part of an eye, each symbol's floor and ceiling at 1e-12, is
    worked out at grid temperatures on the interpolated parameters, once for
    each read delay code, and moved linearly between grid points. Thresholds,
    slicer memory and clock-to-q come from the parameters at the temperature
    itself.
    """

    def __init__(self, sets, step_c=GRID_STEP_C, coded=True):
        self.sets = sorted(sets, key=lambda p: p.temp_c)
        low, high = self.sets[0].temp_c, self.sets[-1].temp_c
        count = max(int(math.ceil((high - low) / step_c - 1e-9)), 1)
        self.grid = np.linspace(low, high, count + 1)
        self.coded = coded
        self.params = {}
        self.read_cache = {}
        self.write_cache = {}

    def at(self, temp):
        key = round(float(temp), 6)
        if key not in self.params:
            self.params[key] = interpolate(self.sets, key)
        return self.params[key]

    def _bracket(self, temp):
        k = int(np.clip(np.searchsorted(self.grid, temp, side="right") - 1, 0, len(self.grid) - 2))
        low, high = self.grid[k], self.grid[k + 1]
        return low, high, (temp - low) / (high - low)

    def _read_bounds(self, grid_temp, dly):
        key = (round(float(grid_temp), 6), dly)
        if key not in self.read_cache:
            self.read_cache[key] = eye.read_eye_bounds(self.at(grid_temp), dly, self.coded)
        return self.read_cache[key]

    def _write_bounds(self, grid_temp):
        key = round(float(grid_temp), 6)
        if key not in self.write_cache:
            self.write_cache[key] = eye.write_eye_bounds(self.at(grid_temp), self.coded)
        return self.write_cache[key]

    def read(self, temp, dly, vref_codes):
        """Read openings (2 phases x 3 eyes, volts) at temp with the given codes."""
        low, high, weight = self._bracket(temp)
        bounds = [_mix_eye(a, b, weight) for a, b in zip(self._read_bounds(low, dly), self._read_bounds(high, dly))]
        return eye.read_openings(self.at(temp), bounds, vref_codes)

    def write(self, temp, write_codes):
        """Write openings (3 eyes, volts) at temp with the given write-Vref codes."""
        low, high, weight = self._bracket(temp)
        bounds = _mix_eye(self._write_bounds(low), self._write_bounds(high), weight)
        return eye.write_openings(self.at(temp), bounds, write_codes)


def _mix_eye(a, b, weight):
    return eye.Eye(a.floor + (b.floor - a.floor) * weight, a.ceiling + (b.ceiling - a.ceiling) * weight)


def intervals(retrainings, start_c=START_C, stop_c=STOP_C):
    """Spans between trainings: (from C, to C, codes), the codes each training left.

    retrainings is a time-ordered list of {"temp_c", "codes"}; the first is the
    start-up training at start_c. The last span runs to the end of the ramp.
    """
    if not retrainings:
        raise RampError("no training on the ramp")
    spans = []
    for k, training in enumerate(retrainings):
        end = retrainings[k + 1]["temp_c"] if k + 1 < len(retrainings) else stop_c
        if end < training["temp_c"]:
            raise RampError("trainings are not in temperature order")
        spans.append((float(training["temp_c"]), float(end), training["codes"]))
    return spans


def worst_eyes(table, spans):
    """The smallest read and write openings of every span, at its two ends.

    Codes hold across a span while the temperature moves, so each span is
    judged as its training left it and as the next one finds it. Returns a
    list of {"from_c", "to_c", "read_v", "write_v", "read_at_c", "write_at_c"}.
    """
    rows = []
    for start, end, codes in spans:
        reads, writes = [], []
        for temp in (start, end):
            reads.append(float(np.min(table.read(temp, codes["dly"], codes["vref"]))))
            writes.append(float(np.min(table.write(temp, codes["write_vref"]))))
        r, w = int(np.argmin(reads)), int(np.argmin(writes))
        rows.append({"from_c": start, "to_c": end, "read_v": reads[r], "write_v": writes[w],
                     "read_at_c": (start, end)[r], "write_at_c": (start, end)[w]})
    return rows


# MTA AGAINST UNCODED PAM4

def mta_gain(params, dly):
    """Inner eye at 1e-12 with MTA over uncoded PAM4 (%), and the heights and gains of each direction.

    The inner eye is the smallest clear opening of the read and write eyes.
    Both codes are judged at the same sampling instants (the trained strobe
    code and the DRAM's own instant) with each threshold in the middle of its
    eye, so neither pays for the other's training.
    """
    heights = {}
    for name, coded in (("mta", True), ("uncoded", False)):
        read = min(float(np.min(e.openings())) for e in eye.read_eye_bounds(params, dly, coded))
        write = float(np.min(eye.write_eye_bounds(params, coded).openings()))
        heights[name] = {"read": read, "write": write, "inner": min(read, write)}
    gains = {key: gain_pct(heights["mta"][key], heights["uncoded"][key]) for key in ("read", "write", "inner")}
    return gains["inner"], {"heights": heights, "gains": gains}


def gain_pct(coded, plain):
    """Percentage by which the coded eye exceeds the plain one; a closed plain eye makes it infinite."""
    if not (np.isfinite(coded) and np.isfinite(plain)):
        raise RampError("an eye height is not finite")
    if plain <= 0:
        return math.inf if coded > 0 else 0.0
    return 100.0 * (coded / plain - 1.0)
