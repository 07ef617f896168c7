import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

WIDTH = 625e-12
RISE = 100e-12
START = 200e-12


# HELPERS

def delay_grid(spacing=50e6, top=100e9):
    return np.arange(0, top + spacing / 2, spacing)


def crossing(time, voltage, level, rising):
    """First interpolated time where voltage passes level in one direction."""
    above = voltage >= level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise AssertionError("no crossing found")
    k = edges[0]
    return time[k] + (level - voltage[k]) * (time[k + 1] - time[k]) / (voltage[k + 1] - voltage[k])


def trapezoid(time, height=1.0, shift=0.0):
    corners = np.array([0, START, START + RISE, START + WIDTH, START + WIDTH + RISE]) + shift
    return np.interp(time, corners, [0, 0, height, height, 0])


# INSERTION LOSS

def test_attenuator_loss_is_positive_and_in_db():
    freq = np.linspace(10e6, 5e9, 50)
    s21 = np.full(freq.size, 10 ** (-6 / 20), dtype=complex)
    assert channel.insertion_loss_db(freq, s21, 800e6) == pytest.approx(6.0, abs=1e-9)


def test_gain_gives_negative_loss():
    freq = np.linspace(10e6, 5e9, 50)
    s21 = np.full(freq.size, 2.0, dtype=complex)
    assert channel.insertion_loss_db(freq, s21, 1e9) == pytest.approx(-6.0206, abs=1e-3)


def test_loss_interpolates_in_db():
    freq = np.array([1e9, 2e9])
    s21 = 10 ** (-np.array([2.0, 4.0]) / 20) * np.exp(-1j * np.array([0.3, 2.0]))
    assert channel.insertion_loss_db(freq, s21, 1.5e9) == pytest.approx(3.0, abs=1e-9)
    assert channel.insertion_loss_db(freq, s21, 1.25e9) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("freq, s21, at", [
    (np.array([1e9, 2e9]), np.array([0.5, np.nan]), 1.5e9),
    (np.array([2e9, 1e9]), np.array([0.5, 0.4]), 1.5e9),
    (np.array([1e9, 2e9]), np.array([0.5, 0.4, 0.3]), 1.5e9),
    (np.array([1e9, 2e9]), np.array([0.5, 0.4]), 3e9),
    (np.array([1e9, 2e9]), np.array([0.0, 0.4]), 1.5e9),
    (None, np.array([0.5, 0.4]), 1.5e9),
])
def test_loss_rejects_garbled_input(freq, s21, at):
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, s21, at)


# PULSE BY INVERSE FFT

def test_pure_delay_shifts_pulse_exactly():
    delay = 1.2345e-9
    freq = delay_grid()
    time, voltage = channel.pulse_from_s21(freq, np.exp(-2j * np.pi * freq * delay), WIDTH, RISE, START,
                                           amplitude=0.5)
    rising = crossing(time, voltage, 0.25, rising=True)
    falling = crossing(time, voltage, 0.25, rising=False)
    assert rising == pytest.approx(START + RISE / 2 + delay, abs=0.5e-12)
    assert falling == pytest.approx(START + RISE / 2 + WIDTH + delay, abs=0.5e-12)
    assert np.max(voltage) == pytest.approx(0.5, rel=0.005)


def test_flat_loss_scales_pulse():
    freq = delay_grid()
    time, voltage = channel.pulse_from_s21(freq, np.full(freq.size, 0.25 + 0j), WIDTH, RISE, START)
    assert np.max(voltage) == pytest.approx(0.25, rel=0.005)
    assert crossing(time, voltage, 0.125, rising=True) == pytest.approx(START + RISE / 2, abs=0.5e-12)


def test_finer_step_pads_spectrum():
    freq = delay_grid(top=20e9)
    time, _ = channel.pulse_from_s21(freq, np.ones(freq.size, dtype=complex), WIDTH, RISE, START, step=5e-12)
    assert time[1] - time[0] == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("freq", [
    np.arange(1, 101) * 50e6,
    np.concatenate([[0.0], np.arange(1, 100) * 50e6, [6e9]]),
])
def test_pulse_needs_uniform_grid_from_dc(freq):
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.ones(freq.size, dtype=complex), WIDTH, RISE, START)


def test_pulse_rejects_missing_s21():
    freq = delay_grid()
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, None, WIDTH, RISE, START)


# PULSE COMPARISON

def test_identical_pulses_have_no_error():
    time = np.arange(0, 3e-9, 1e-12)
    errors = channel.compare_pulses((time, trapezoid(time)), (time, trapezoid(time)), 0, 2e-9)
    assert errors == {"peak": 0.0, "peak_shift": 0.0, "rms": 0.0}


def test_peak_error_is_signed_in_both_orders():
    time = np.arange(0, 3e-9, 1e-12)
    small, large = (time, trapezoid(time, 1.0)), (time, trapezoid(time, 1.03))
    assert channel.compare_pulses(small, large, 0, 2e-9)["peak"] == pytest.approx(0.03, abs=1e-9)
    assert channel.compare_pulses(large, small, 0, 2e-9)["peak"] == pytest.approx(1 / 1.03 - 1, abs=1e-9)


def test_rms_error_of_scaled_pulse():
    time = np.arange(0, 3e-9, 1e-12)
    grid = np.arange(0, 2e-9, 1e-12)
    expected = 0.1 * np.sqrt(np.mean(trapezoid(grid) ** 2))
    errors = channel.compare_pulses((time, trapezoid(time)), (time, trapezoid(time, 1.1)), 0, 2e-9)
    assert errors["rms"] == pytest.approx(expected, rel=1e-3)


def test_late_response_gives_positive_shift():
    time = np.arange(0, 3e-9, 1e-12)
    late = (time, trapezoid(time) * np.where(time > START + 400e-12, 1.01, 1.0))
    early = (time, trapezoid(time) * np.where(time < START + 200e-12, 1.01, 1.0))
    reference = (time, trapezoid(time) * np.where((time > START + 300e-12) & (time < START + 310e-12), 1.001, 1.0))
    assert channel.compare_pulses(reference, late, 0, 2e-9)["peak_shift"] > 50e-12
    assert channel.compare_pulses(reference, early, 0, 2e-9)["peak_shift"] < -50e-12


@pytest.mark.parametrize("response", [
    None,
    (np.arange(0, 1e-9, 1e-12), np.zeros(1000)),
    (np.arange(0, 3e-9, 1e-12), np.zeros(10)),
    (np.arange(0, 3e-9, 1e-12)[::-1], np.zeros(3000)),
    (np.arange(0, 3e-9, 1e-12), np.full(3000, np.nan)),
])
def test_comparison_rejects_garbled_input(response):
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.compare_pulses((time, trapezoid(time)), response, 0, 2e-9)


# LINE AND LADDER

@pytest.fixture(scope="module")
def fitted():
    line = channel.fit_line()
    return line, channel.fit_ladder(line)


def test_line_loss_and_split(fitted):
    line, _ = fitted
    network = line.network(np.array([400e6, 800e6, 1.6e9]))
    assert channel.insertion_loss_db(network.f, network.s[:, 1, 0], 800e6) == pytest.approx(3.0, abs=1e-3)
    skin = line.attenuation_db(800e6, dielectric=False)
    dielectric = line.attenuation_db(800e6, skin=False)
    assert skin / (skin + dielectric) == pytest.approx(0.6, abs=1e-3)


def test_line_network_matches_closed_form(fitted):
    line, _ = fitted
    freq = np.array([10e6, 800e6, 5e9])
    gamma = np.sqrt(line.series_impedance(freq) * line.shunt_admittance(freq)) * channel.LENGTH
    impedance = np.sqrt(line.series_impedance(freq) / line.shunt_admittance(freq))
    z0 = channel.IMPEDANCE
    s21 = 2 / (2 * np.cosh(gamma) + np.sinh(gamma) * (impedance / z0 + z0 / impedance))
    assert np.allclose(line.network(freq).s[:, 1, 0], s21, rtol=1e-9)


def test_ladder_follows_line_to_two_gigahertz(fitted):
    line, ladder = fitted
    freq = np.logspace(7, np.log10(2e9), 200)
    error = 20 * np.log10(np.abs(ladder.network(freq).s[:, 1, 0] / line.network(freq).s[:, 1, 0]))
    assert np.max(np.abs(error)) < channel.AC_TOLERANCE_DB
    assert ladder.cutoff() > 20e9


def test_netlist_header_and_elements(fitted, tmp_path):
    _, _, path = channel.build(tmp_path)
    text = path.read_text().lower()
    first = text.splitlines()[0]
    assert first.startswith("*") and "model/channel.py" in first and "must not be edited" in first
    assert ".subckt channel in out vss" in text
    assert "rel=10" in text
    for forbidden in ("ltra", "txl", "cpl", ".include", ".lib"):
        assert forbidden not in text


def test_written_ladder_in_ngspice(tmp_path):
    _, _, results = channel.check(tmp_path, plot=tmp_path / "loss.png")
    failed = [name for name, _, _, passed in results if not passed]
    assert not failed
    assert (tmp_path / "loss.png").stat().st_size > 1000
