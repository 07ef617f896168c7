import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

UI = 625e-12
VDDQ = 1.8
LEVELS = VDDQ * np.array([1.0, 0.8, 0.6, 0.4])


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def pam4_waveform(symbols, levels, ramp):
    # Linear ramps centred on the UI boundaries, one UI of settled level before and after
    t = [-UI]
    v = [levels[symbols[0]]]
    for k in range(1, len(symbols)):
        t += [k * UI - ramp / 2, k * UI + ramp / 2]
        v += [levels[symbols[k - 1]], levels[symbols[k]]]
    t.append((len(symbols) + 1) * UI)
    v.append(levels[symbols[-1]])
    centres = (np.arange(len(symbols)) + 0.5) * UI
    return np.array(t), np.array(v), centres


def every_transition():
    return np.array([s for a in range(4) for b in range(4) for s in (a, b)])


BAD_WAVEFORMS = [
    pytest.param([], [], "empty", id="empty"),
    pytest.param([0, 1, 2], [0, np.nan, 1], "NaN", id="nan"),
    pytest.param([0, 1, 2], [0, 1], "points", id="length"),
    pytest.param([0, 2, 1], [0, 1, 2], "monotonic", id="time_order"),
    pytest.param([0, 1, 2], ["a", "b", "c"], "numeric", id="text"),
]


# CROSSINGS

def test_crossings_of_a_sine():
    frequency = 1e6
    delay = 0.1e-6
    t = np.linspace(0, 3e-6, 30001)
    v = np.sin(2 * np.pi * frequency * (t - delay))
    period = 1 / frequency

    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx(delay + period / 12 + period * np.arange(3), abs=1e-12)
    assert falls == pytest.approx(delay + 5 * period / 12 + period * np.arange(3), abs=1e-12)

    both = measure.crossings(t, v, 0.5)
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])), abs=0)


def test_crossings_interpolate_between_points():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 4.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([1.75])


def test_crossings_touching_from_above_is_not_a_crossing():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(t, [2.0, 1.0, 2.0], 1.0).size == 0
    assert measure.crossings(t, [0.0, 0.5, 0.0], 1.0).size == 0


@pytest.mark.parametrize("t, v, message", BAD_WAVEFORMS)
def test_crossings_rejects_bad_waveforms(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_rejects_bad_direction_and_level():
    with pytest.raises(ValueError, match="direction"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0, 1], [0, 1], np.nan)


# SAMPLE AND DIGITIZE

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.8, 0.0])
    assert measure.sample(t, v, [0.25e-9, 1.5e-9]) == pytest.approx([0.45, 0.9])
    value = measure.sample(t, v, 1e-9)
    assert isinstance(value, float) and value == pytest.approx(1.8)


def test_sample_outside_the_waveform_raises():
    with pytest.raises(ValueError, match="outside the waveform"):
        measure.sample([0, 1e-9], [0, 1], [0.5e-9, 1.1e-9])
    with pytest.raises(ValueError, match="outside the waveform"):
        measure.sample([0, 1e-9], [0, 1], -1e-12)


@pytest.mark.parametrize("t, v, message", BAD_WAVEFORMS)
def test_sample_rejects_bad_waveforms(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.sample(t, v, [0.5])


def test_digitize_bus():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    signals = {
        "q0": np.array([0.0, 1.8, 1.8, 0.0]),
        "q1": np.array([1.8, 0.0, 0.0, 1.8]),
    }
    bits = measure.digitize_bus(t, signals, [0.2, 1.5, 2.8], 0.9)
    assert bits["q0"].tolist() == [0, 1, 0]
    assert bits["q1"].tolist() == [1, 0, 1]
    assert bits.matrix.tolist() == [[0, 1, 0], [1, 0, 1]]
    reversed_order = measure.digitize_bus(t, dict(reversed(signals.items())), [0.2, 1.5, 2.8], 0.9)
    assert reversed_order.matrix.tolist() == [[1, 0, 1], [0, 1, 0]]


def test_digitize_bus_at_one_time():
    bits = measure.digitize_bus([0.0, 1.0], {"q0": [0.0, 1.8]}, 0.75, 0.9)
    assert bits["q0"].tolist() == [1]


def test_digitize_bus_rejects_bad_input():
    t = [0.0, 1.0]
    with pytest.raises(ValueError, match="dict"):
        measure.digitize_bus(t, [[0, 1]], [0.5], 0.5)
    with pytest.raises(ValueError, match="empty"):
        measure.digitize_bus(t, {}, [0.5], 0.5)
    with pytest.raises(ValueError, match="signal q1.*points"):
        measure.digitize_bus(t, {"q0": [0, 1], "q1": [0, 1, 1]}, [0.5], 0.5)
    with pytest.raises(ValueError, match="threshold"):
        measure.digitize_bus(t, {"q0": [0, 1]}, [0.5], None)


# SLICER DECISIONS

def test_symbols_from_slicers():
    high = [1, 0, 0, 0, 1, 0]
    middle = [1, 1, 0, 0, 0, 1]
    low = [1, 1, 1, 0, 1, 0]
    symbols, bubbles = measure.symbols_from_slicers(high, middle, low)
    assert symbols.tolist() == [0, 1, 2, 3, 1, 2]
    assert bubbles == 2


def test_symbols_from_slicers_without_bubbles():
    symbols, bubbles = measure.symbols_from_slicers([0, 0, 1], [0, 1, 1], [1, 1, 1])
    assert symbols.tolist() == [2, 1, 0]
    assert bubbles == 0


def test_symbols_from_slicers_rejects_bad_input():
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.symbols_from_slicers([0, 2], [0, 1], [1, 1])
    with pytest.raises(ValueError, match="differ in length"):
        measure.symbols_from_slicers([0, 1], [0, 1, 1], [1, 1])
    with pytest.raises(ValueError, match="empty"):
        measure.symbols_from_slicers([], [], [])
    with pytest.raises(ValueError, match="NaN"):
        measure.symbols_from_slicers([0, np.nan], [0, 1], [1, 1])


# INNER EYE

def planted_samples(spread):
    # spread[s] gives the two samples of symbol s
    symbols = np.repeat(np.arange(4), 2)
    return np.concatenate(spread), symbols


def test_inner_eye_smallest_on_top_eye():
    v, symbols = planted_samples([[1.80, 1.70], [1.40, 1.52], [1.10, 1.02], [0.75, 0.70]])
    openings, smallest = measure.inner_eye(v, symbols)
    assert openings == pytest.approx([0.18, 0.30, 0.27])
    assert smallest == pytest.approx(0.18)


def test_inner_eye_smallest_on_bottom_eye():
    v, symbols = planted_samples([[1.80, 1.76], [1.40, 1.50], [1.10, 0.90], [0.75, 0.70]])
    openings, smallest = measure.inner_eye(v, symbols)
    assert openings == pytest.approx([0.26, 0.30, 0.15])
    assert smallest == pytest.approx(0.15)


def test_inner_eye_order_of_samples_does_not_matter():
    v, symbols = planted_samples([[1.80, 1.70], [1.40, 1.52], [1.10, 1.02], [0.75, 0.70]])
    order = np.array([7, 2, 5, 0, 3, 6, 1, 4])
    assert measure.inner_eye(v[order], symbols[order]).openings == pytest.approx([0.18, 0.30, 0.27])


def test_inner_eye_closed_eye_is_negative():
    # A low L0 sample closes the top eye and also bounds the middle one
    v, symbols = planted_samples([[1.80, 1.30], [1.40, 1.52], [1.10, 1.02], [0.75, 0.70]])
    openings, smallest = measure.inner_eye(v, symbols)
    assert openings == pytest.approx([-0.22, 0.20, 0.27])
    assert smallest == pytest.approx(-0.22)


def test_inner_eye_with_inverted_levels_is_closed():
    v, symbols = planted_samples([[0.70, 0.75], [1.02, 1.10], [1.40, 1.52], [1.70, 1.80]])
    assert np.all(measure.inner_eye(v, symbols).openings < 0)


def test_inner_eye_rejects_bad_input():
    v, symbols = planted_samples([[1.8, 1.7], [1.4, 1.5], [1.1, 1.0], [0.7, 0.6]])
    with pytest.raises(ValueError, match=r"levels \[2\] never occur"):
        measure.inner_eye(v[symbols != 2], symbols[symbols != 2])
    with pytest.raises(ValueError, match="0..3"):
        measure.inner_eye(v, np.where(symbols == 3, 4, symbols))
    with pytest.raises(ValueError, match="samples but"):
        measure.inner_eye(v[:-1], symbols)
    with pytest.raises(ValueError, match="non-integer"):
        measure.inner_eye(v, symbols + 0.5)
    with pytest.raises(ValueError, match="NaN"):
        measure.inner_eye(np.where(symbols == 1, np.nan, v), symbols)
    with pytest.raises(ValueError, match="empty"):
        measure.inner_eye([], [])


# EYE WIDTH

def test_eye_width_of_trapezoid_eye():
    # Every eye closes a quarter of the way into a full-swing ramp, so the width is 1 - ramp/(2 UI)
    ramp = 250e-12
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, LEVELS, ramp)
    widths, smallest = measure.eye_width(t, v, centres, symbols, UI, steps=250)
    assert widths == pytest.approx([0.8, 0.8, 0.8], abs=1e-6)
    assert smallest == pytest.approx(0.8, abs=1e-6)

    coarse = measure.eye_width(t, v, centres, symbols, UI)
    assert coarse.widths == pytest.approx([0.8, 0.8, 0.8], abs=0.01)


@pytest.mark.parametrize("shift", [-50e-12, 50e-12])
def test_eye_width_does_not_depend_on_where_the_instants_sit(shift):
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, LEVELS, 250e-12)
    widths, _ = measure.eye_width(t, v, centres + shift, symbols, UI, steps=250)
    assert widths == pytest.approx([0.8, 0.8, 0.8], abs=1e-6)


def test_eye_width_fully_open_eye_is_one_ui():
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, LEVELS, 0.0)
    t = np.concatenate([t[:1], t[1:-1] + np.tile([-1e-15, 1e-15], len(symbols) - 1), t[-1:]])
    # A step closure is only resolved to one sweep step
    widths = measure.eye_width(t, v, centres, symbols, UI, steps=100).widths
    assert np.all((widths >= 0.99 - 1e-9) & (widths <= 1))


@pytest.mark.parametrize("narrow", [0, 2])
def test_eye_width_finds_the_narrowest_eye(narrow):
    # Moving L1 up (or L2 down) shrinks the top (or bottom) eye's spacing and so its width
    levels = LEVELS.copy()
    if narrow == 0:
        levels[1] += 0.12
    else:
        levels[2] -= 0.12
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, levels, 250e-12)
    widths, smallest = measure.eye_width(t, v, centres, symbols, UI, steps=250)
    assert np.argmin(widths) == narrow
    assert smallest == widths[narrow] < 0.75
    assert widths[1] > 0.8


def test_eye_width_closed_at_centre_is_zero():
    levels = LEVELS.copy()
    levels[2] = levels[1]
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, levels, 250e-12)
    widths, smallest = measure.eye_width(t, v, centres, symbols, UI)
    assert widths[1] == 0 and smallest == 0
    assert widths[0] > 0 and widths[2] > 0


def test_eye_width_rejects_bad_input():
    symbols = every_transition()
    t, v, centres = pam4_waveform(symbols, LEVELS, 250e-12)
    with pytest.raises(ValueError, match="half a UI"):
        measure.eye_width(t, v, centres - 2 * UI, symbols, UI)
    with pytest.raises(ValueError, match="steps"):
        measure.eye_width(t, v, centres, symbols, UI, steps=63)
    with pytest.raises(ValueError, match="ui must be positive"):
        measure.eye_width(t, v, centres, symbols, -UI)
    with pytest.raises(ValueError, match="sampling times but"):
        measure.eye_width(t, v, centres, symbols[:-1], UI)
    with pytest.raises(ValueError, match="monotonic"):
        measure.eye_width(t[::-1], v, centres, symbols, UI)
    with pytest.raises(ValueError, match="never occur"):
        measure.eye_width(t, v, centres, np.zeros_like(symbols), UI)


# ENERGY

def test_energy_of_dc_source():
    t = np.linspace(0, 200e-9, 11)
    v = np.full_like(t, 1.8)
    delivering = np.full_like(t, -10e-3)
    assert measure.energy(t, v, delivering, 50e-9, 150e-9) == pytest.approx(1.8e-9, rel=1e-12)
    assert measure.energy(t, v, -delivering, 50e-9, 150e-9) == pytest.approx(-1.8e-9, rel=1e-12)


def test_energy_interpolates_at_the_limits():
    t = np.array([0.0, 100e-9, 200e-9])
    v = np.full(3, 1.8)
    i = np.array([0.0, -10e-3, -20e-3])
    assert measure.energy(t, v, i, 50e-9, 150e-9) == pytest.approx(1.8e-9, rel=1e-12)
    assert measure.energy(t, v, i, 0, 100e-9) == pytest.approx(0.9e-9, rel=1e-12)


@pytest.mark.parametrize("t, v, message", BAD_WAVEFORMS)
def test_energy_rejects_bad_waveforms(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.energy(t, v, v, 0, 1)


def test_energy_rejects_bad_limits():
    t = [0.0, 1e-9]
    with pytest.raises(ValueError, match="before"):
        measure.energy(t, [1, 1], [-1, -1], 1e-9, 0)
    with pytest.raises(ValueError, match="outside the waveform"):
        measure.energy(t, [1, 1], [-1, -1], 0, 2e-9)
    with pytest.raises(ValueError, match="i has"):
        measure.energy(t, [1, 1], [-1, -1, -1], 0, 1e-9)


# BIT STREAMS

def test_bit_compare_counts_planted_errors():
    sent = prbs7(127)
    received = sent.copy()
    received[[3, 50, 126]] ^= 1
    assert measure.bit_compare(sent, received) == (3, 127)
    assert measure.bit_compare(received, sent) == (3, 127)
    assert measure.bit_compare(sent, sent) == (0, 127)


def test_bit_compare_rejects_bad_input():
    with pytest.raises(ValueError, match="127 bits but received has 126"):
        measure.bit_compare(prbs7(127), prbs7(126))
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.bit_compare([0, 1, 2], [0, 1, 1])
    with pytest.raises(ValueError, match="empty"):
        measure.bit_compare([], [])
    with pytest.raises(ValueError, match="NaN"):
        measure.bit_compare([0, np.nan], [0, 1])


def test_prbs7_has_its_period():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_find_offset_finds_planted_offset():
    expected = prbs7(200)
    received = np.concatenate([np.ones(13, dtype=int), expected])
    assert measure.find_offset(expected, received, 40, 64) == (13, 64)

    received[13 + 10] ^= 1
    assert measure.find_offset(expected, received, 40, 64) == (13, 63)


def test_find_offset_on_symbols():
    symbols = prbs7(300)[0::2] * 2 + prbs7(300)[1::2]
    received = np.concatenate([[3, 0, 2, 1, 1], symbols])
    assert measure.find_offset(symbols, received, 20, 40) == (5, 40)


def test_find_offset_ambiguous_alignment():
    expected = np.zeros(32, dtype=int)
    received = np.zeros(48, dtype=int)
    with pytest.raises(ValueError, match="ambiguous"):
        measure.find_offset(expected, received, 8, 32)
    assert measure.find_offset(expected, received, 8, 32, unique=False) == (0, 32)


def test_find_offset_rejects_bad_input():
    bits = prbs7(100)
    with pytest.raises(ValueError, match="search \\+ window"):
        measure.find_offset(bits, bits, 50, 64)
    with pytest.raises(ValueError, match="fewer than the window"):
        measure.find_offset(bits[:30], bits, 10, 64)
    with pytest.raises(ValueError, match="window"):
        measure.find_offset(bits, bits, 10, 0)
    with pytest.raises(ValueError, match="search"):
        measure.find_offset(bits, bits, -1, 10)
    with pytest.raises(ValueError, match="non-integer"):
        measure.find_offset(bits + 0.5, bits, 10, 10)
    with pytest.raises(ValueError, match="empty"):
        measure.find_offset([], bits, 10, 10)
