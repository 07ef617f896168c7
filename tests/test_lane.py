import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

VDD = 1.8
STEP = 5e-12
CKR_FIRST = 2e-9
PERIOD = 1.25e-9


def square(t, first_rise, period, high_fraction=0.5, edge=50e-12):
    phase = np.mod(t - first_rise, period)
    level = np.where(phase < high_fraction * period, VDD, 0.0)
    level = np.where(t < first_rise, 0.0, level)
    return np.convolve(level, np.ones(int(edge / STEP)) / int(edge / STEP), mode="same")


def read_wave(symbols, words):
    """Demultiplexer outputs for a planted decision stream, word 0 garbage."""
    t = np.arange(0, CKR_FIRST + (words + 1) * 4 * PERIOD, STEP)
    wave = {"time": t}
    wave["v(ckr)"] = square(t, CKR_FIRST, PERIOD)
    wave["v(ckf)"] = square(t, CKR_FIRST + PERIOD / 2, PERIOD)
    wave["v(rclk)"] = square(t, CKR_FIRST, 4 * PERIOD)
    garbage = np.random.default_rng(5).integers(0, 2, 24)
    for line in range(24):
        slicer, k = divmod(line, 4)
        level = np.full(t.shape, garbage[line] * VDD)
        for word in range(1, words + 1):
            ckf_phase = slicer >= 3
            symbol = symbols[8 * (word - 1) + 2 * k + int(ckf_phase)]
            above = symbol <= slicer % 3
            change = CKR_FIRST + word * 4 * PERIOD + 0.3e-9 + ckf_phase * PERIOD / 2
            level = np.where(t >= change, above * VDD, level)
        wave[f"v(rdata{line})"] = level
    return wave


# READ DECISIONS

def test_decisions_follow_planted_symbols():
    rng = np.random.default_rng(11)
    symbols = rng.integers(0, 4, 8 * 5)
    symbols[0], symbols[1] = 0, 3      # unequal even and odd, so a swapped phase shows
    got, bubbles, instants = lane.read_decisions(read_wave(symbols, 5), VDD, {"ren_rise": 1e-9})
    assert bubbles == 0
    assert list(got[:len(symbols)]) == list(symbols)
    assert instants[0] == pytest.approx(CKR_FIRST, abs=30e-12)
    assert instants[1] - instants[0] == pytest.approx(PERIOD / 2, abs=10e-12)


def test_decisions_drop_the_word_captured_at_ren():
    symbols = np.array([1, 2] * 4 + [3, 0] * 4 + [2, 1] * 4)
    got, _, _ = lane.read_decisions(read_wave(symbols, 3), VDD, {"ren_rise": 1e-9})
    assert list(got[:8]) == [1, 2] * 4


def test_decisions_need_a_running_rclk():
    wave = read_wave(np.zeros(16, dtype=int), 2)
    wave["v(rclk)"] = np.zeros_like(wave["time"])
    with pytest.raises(SystemExit, match="rclk"):
        lane.read_decisions(wave, VDD, {"ren_rise": 1e-9})


def test_decisions_missing_vector_fails():
    wave = read_wave(np.zeros(16, dtype=int), 2)
    del wave["v(rdata7)"]
    with pytest.raises(KeyError):
        lane.read_decisions(wave, VDD, {"ren_rise": 1e-9})


# WRITE ENERGY

def energy_wave(currents, pins=0.0):
    t = np.linspace(0, 200e-9, 2001)
    wave = {"time": t}
    for node in lane.SUPPLIES:
        wave[f"i(vs_{node})"] = np.full(t.shape, -currents.get(node, 0.0))
    wave["i(vs_vddq_dram)"] = np.full(t.shape, -currents.get("vddq_dram", 0.0))
    for name in lane.CLOCKS:
        wave[f"v({name}_src)"] = np.full(t.shape, VDD)
        wave[f"v({name})"] = np.zeros(t.shape)      # pin side must not be used
        wave[f"i(v{name})"] = np.full(t.shape, -pins)
    for name in lane.DATA_LINES:
        wave[f"v({name}_src)"] = np.zeros(t.shape)
        wave[f"i(v{name})"] = np.full(t.shape, -pins)
    return wave


def test_energy_split_known_currents():
    currents = {"vddq_drv": 10e-3, "vdd_drv": 1e-3, "vddq_drv_dqs": 5e-3, "vdd_mux": 2e-3,
                "vddq_dram": 8e-3, "vdd_rx": 4e-3}
    per_bit, split = lane.write_energy(energy_wave(currents, pins=1e-3), VDD, VDD, 20e-9, 180e-9, 448)
    window = 160e-9
    assert split["dq_driver"] == pytest.approx(11e-3 * VDD * window, rel=1e-6)
    assert split["strobe_pair"] == pytest.approx(5e-3 * VDD * window, rel=1e-6)
    assert split["dq_serialisers"] == pytest.approx(2e-3 * VDD * window, rel=1e-6)
    assert split["far_end_termination"] == pytest.approx(8e-3 * VDD * window, rel=1e-6)
    assert split["clock_and_data_inputs"] == pytest.approx(30 * 1e-3 * VDD * window, rel=1e-6)
    assert split["receiver_idle"] == pytest.approx(4e-3 * VDD * window, rel=1e-6)
    write_path = (11 + 5 + 2 + 8 + 30) * 1e-3 * VDD * window
    assert per_bit == pytest.approx(write_path / 448, rel=1e-6)


def test_energy_inputs_count_only_charge_pushed_in():
    wave = energy_wave({})
    t = wave["time"]
    pulse = np.where(np.mod(t, 10e-9) < 5e-9, -2e-3, 1e-3)      # out 2 mA, back 1 mA
    wave["i(vck800)"] = pulse
    _, split = lane.write_energy(wave, VDD, VDD, 0, 100e-9, 100)
    assert split["clock_and_data_inputs"] == pytest.approx(VDD * 2e-3 * 50e-9, rel=2e-2)


def test_energy_counts_sinking_supply_as_negative():
    per_bit, split = lane.write_energy(energy_wave({"vddq_dram": -8e-3}), VDD, VDD, 0, 100e-9, 100)
    assert split["far_end_termination"] < 0
    assert per_bit < 0


def test_energy_missing_supply_fails():
    wave = energy_wave({})
    del wave["i(vs_vddq_drv)"]
    with pytest.raises(KeyError):
        lane.write_energy(wave, VDD, VDD, 0, 100e-9, 100)
