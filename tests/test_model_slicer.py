import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, eye  # noqa: E402
from model.interface import ModelParams  # noqa: E402

UI = 625e-12
LEVELS = [1.8, 1.44, 1.08, 0.72]
CENTRES = np.array([1.62, 1.26, 0.90])


def flat_params():
    """An ideal read channel sampled mid-symbol, with nominal thresholds and no noise to speak of."""
    params = ModelParams(corner="test", vdd=1.8, vddq=1.8, temp_c=27, noise_v_rms=1e-7, jitter_s_rms=0)
    params.read_levels_v = LEVELS
    params.read_step = [1.0] * 200
    params.strobe_delay_s = [0.5 * UI] * 64
    params.dac_v = [list(np.full(64, CENTRES[k % 3])) for k in range(6)]
    return params


# MEMORY IN THE EYE

def test_spread_moves_each_side_of_the_eye_by_its_own_shift():
    result = eye.Eye(np.array([1.8, 1.44, 1.08, 0.72]), np.array([1.8, 1.44, 1.08, 0.72]))
    spread = np.array([[-1e-3, 3e-3], [0.0, 0.0], [2e-3, 5e-3]])
    openings = result.openings(CENTRES, spread)
    # the high eye loses 3 mV above, so twice that; a spread all above still loses its top side
    assert openings == pytest.approx([0.36 - 6e-3, 0.36, 0.36 - 10e-3])
    assert result.openings(CENTRES, -spread) == pytest.approx([0.36 - 6e-3, 0.36, 0.36 - 10e-3])
    # a threshold already off centre loses on the side it leans to
    low_threshold = CENTRES - [0, 0, 20e-3]
    assert result.openings(low_threshold, spread)[2] == pytest.approx(0.36 - 40e-3)
    assert result.openings(low_threshold, -spread)[2] == pytest.approx(0.36 - 40e-3 - 10e-3)


def test_memory_widens_the_read_eye_by_twice_the_larger_shift():
    params = flat_params()
    plain = eye.read_eye(params, 0, [0] * 6)
    assert plain == pytest.approx(np.full((2, 3), 0.36), abs=1e-3)
    params.slicer_memory_v = [[-1e-3, 2.5e-3], [0, 0], [0, 0], [0, 0], [-4e-3, 0.5e-3], [0, 0]]
    moved = eye.read_eye(params, 0, [0] * 6)
    assert moved[0] == pytest.approx(plain[0] - [5e-3, 0, 0], abs=0.1e-3)
    assert moved[1] == pytest.approx(plain[1] - [0, 8e-3, 0], abs=0.1e-3)


def test_a_slicer_too_slow_for_the_half_cycle_closes_its_eye():
    params = flat_params()
    params.slicer_clock_to_q_s = [300e-12, 300e-12, 640e-12, 300e-12, 300e-12, 620e-12]
    openings = eye.read_eye(params, 0, [0] * 6)
    assert openings[0, 2] == 0
    assert openings[1, 2] == pytest.approx(0.36, abs=1e-3)
    params.slicer_clock_to_q_s[5] = float("inf")
    assert eye.read_eye(params, 0, [0] * 6)[1, 2] == 0


@pytest.mark.parametrize("name, value", [
    ("slicer_memory_v", [[0, 0]] * 5),
    ("slicer_memory_v", [[0, np.nan]] * 6),
    ("slicer_clock_to_q_s", [300e-12] * 3),
    ("slicer_clock_to_q_s", [300e-12] * 5 + [-1e-12]),
    ("slicer_offset_v", [0.0] * 5),
    ("slicer_offset_v", [0.0] * 5 + [float("nan")]),
])
def test_garbled_slicer_figures_fail(name, value):
    params = flat_params()
    setattr(params, name, value)
    with pytest.raises(eye.EyeError):
        eye.read_eye(params, 0, [0] * 6)


def test_the_eye_follows_each_slicer_offset_in_both_directions():
    params = flat_params()
    params.slicer_offset_v = [20e-3, 0, 0, 0, 0, -30e-3]
    openings = eye.read_eye(params, 0, [0] * 6)
    assert openings[0] == pytest.approx([0.36 - 40e-3, 0.36, 0.36], abs=1e-3)
    assert openings[1] == pytest.approx([0.36, 0.36, 0.36 - 60e-3], abs=1e-3)


def test_slicer_figures_survive_a_saved_set(tmp_path):
    params = flat_params()
    params.slicer_memory_v = [[-1e-3, 2e-3]] * 6
    params.slicer_clock_to_q_s = [250e-12] * 5 + [float("inf")]
    params.save(tmp_path / "set.json", "test")
    again = ModelParams.load(tmp_path / "set.json")
    assert again.slicer_memory_v == params.slicer_memory_v
    assert again.slicer_clock_to_q_s == params.slicer_clock_to_q_s


# THRESHOLD SEARCH

def known_slicers(thresholds):
    calls = []

    def decide(probes):
        calls.append(dict(probes))
        return {key: probe > thresholds[key] for key, probe in probes.items()}
    return decide, calls


def test_bisection_finds_known_thresholds_within_a_quarter_millivolt():
    thresholds = {"a": 2.3e-3, "b": -6.1e-3, "c": 15.2e-3}
    decide, calls = known_slicers(thresholds)
    found = blocks.bisect_thresholds(decide, {"a": 0.0, "b": 0.0, "c": 12e-3})
    assert len(calls) == blocks.MEMORY_STEPS
    for key, value in thresholds.items():
        assert found[key] == pytest.approx(value, abs=0.25e-3)


@pytest.mark.parametrize("value", [9e-3, -9e-3, 23.7e-3, -41.3e-3, 200e-3])
def test_bisection_follows_a_threshold_beyond_its_span(value):
    decide, calls = known_slicers({"a": value, "b": 1.1e-3})
    found = blocks.bisect_thresholds(decide, {"a": 0.0, "b": 0.0})
    assert found["a"] == pytest.approx(value, abs=0.25e-3)
    assert found["b"] == pytest.approx(1.1e-3, abs=0.25e-3)
    # the slicer inside the span is not probed again
    assert all(set(call) == {"a"} for call in calls[blocks.MEMORY_STEPS:])
    assert len(calls) <= blocks.MEMORY_STEPS + 5 + 10


def test_bisection_fails_beyond_its_reach():
    for value in (blocks.MEMORY_REACH + 1e-3, -blocks.MEMORY_REACH - 1e-3):
        decide, _ = known_slicers({"a": value})
        with pytest.raises(blocks.BlockSimulationError, match="beyond"):
            blocks.bisect_thresholds(decide, {"a": 0.0})


def test_bisection_of_a_slicer_stuck_high_fails():
    with pytest.raises(blocks.BlockSimulationError):
        blocks.bisect_thresholds(lambda probes: {key: True for key in probes}, {"a": 0.0})


def test_memory_shifts_are_taken_from_the_alternating_mean():
    thresholds = {}
    for j, (lows, highs, alternate_high, alternate_low) in enumerate(
            [(1e-3, 4e-3, 2e-3, 1e-3), (-2e-3, 0.5e-3, 0, 0), (5e-3, 3e-3, 3e-3, 3e-3)]):
        thresholds.update({(j, "lows"): lows, (j, "highs"): highs, (j, "alternate_high"): alternate_high,
                           (j, "alternate_low"): alternate_low})
    shifts = blocks.memory_shifts(thresholds)
    assert np.array(shifts) == pytest.approx(np.array([[-0.5e-3, 2.5e-3], [-2e-3, 0.5e-3], [2e-3, 0]]))


def test_memory_histories_end_as_named():
    assert blocks.memory_levels("highs", 1.8) == [1.8] * blocks.MEMORY_RUN
    assert blocks.memory_levels("lows", 1.8) == pytest.approx([0.72] * blocks.MEMORY_RUN)
    alternate = blocks.memory_levels("alternate_high", 1.8)
    assert alternate[-1] == 1.8 and alternate[-2] == pytest.approx(0.72) and len(set(alternate)) == 2
    assert blocks.memory_levels("alternate_low", 1.8)[-2:] == pytest.approx([1.8, 0.72])
    with pytest.raises(ValueError):
        blocks.memory_levels("random", 1.8)


def memory_plot(decisions):
    """A clock and each cell's q, deciding as listed at each clock edge."""
    t = np.arange(0, blocks.SLICER_START + (blocks.MEMORY_RUN + 2) * blocks.CYCLE, 5e-12)
    edges = blocks.SLICER_START + np.arange(blocks.MEMORY_RUN + 1) * blocks.CYCLE
    plot = {"time": t, "v(ckr)": np.where(((t - blocks.SLICER_START) % blocks.CYCLE) < UI, 1.8, 0.0)}
    for name, decided in decisions.items():
        q = np.zeros_like(t)
        for edge, bit in zip(edges, decided):
            q[t >= edge + 100e-12] = 1.8 * bit
        plot[f"v(q_{name})"] = q
    return plot


def test_probe_decision_is_read_after_a_clean_run():
    run = [1] * blocks.MEMORY_RUN
    plot = memory_plot({"0_highs": run + [0], "1_highs": run + [1]})
    decisions = blocks.memory_decisions(plot, {(0, "highs"): 0.0, (1, "highs"): 0.0}, 1.8)
    assert decisions == {(0, "highs"): False, (1, "highs"): True}


def test_a_run_decided_wrongly_fails():
    run = [1] * blocks.MEMORY_RUN
    run[8] = 0
    plot = memory_plot({"0_highs": run + [1]})
    with pytest.raises(blocks.BlockSimulationError):
        blocks.memory_decisions(plot, {(0, "highs"): 0.0}, 1.8)


# CLOCK TO Q FOR THE EYE

def test_eye_clock_to_q_takes_the_worst_deck_without_misses():
    swept = ([200e-12] * 6, [0, 0, 0, 7, 0, 14])
    own = ([250e-12, 260e-12, 170e-12, 280e-12, 290e-12, 300e-12], [0, 0, 0, 0, 3, 2])
    expected = [250e-12, 260e-12, 200e-12, 280e-12, 200e-12, float("inf")]
    assert blocks.eye_clock_to_q(swept, own) == expected
    assert blocks.eye_clock_to_q(own, swept) == expected


# OFFSET RAMP

def ramp_plot(thresholds, kick=5e-3, vddq=1.8, vdd=1.8):
    """The ramp bank's waves for slicers with known thresholds (volts above nominal) and a constant kick on dq."""
    ramp_length = blocks.SLICER_CYCLES * blocks.CYCLE
    t = np.arange(0, blocks.SLICER_START + 3 * ramp_length + UI, 1e-12)
    quiet = np.zeros_like(t)
    for j, fraction in enumerate(blocks.SLICER_FRACTIONS):
        start = blocks.SLICER_START - UI / 2 + j * ramp_length
        inside = (t >= start) & (t < start + ramp_length)
        quiet[inside] = fraction * vddq + blocks.SLICER_RAMP * ((t[inside] - start) / ramp_length - 0.5)
    plot = {"time": t, "v(dq_ramp_quiet)": quiet, "v(dq_ramp)": quiet + kick}
    for phase, name in enumerate(("ckr", "ckf")):
        clock = blocks.SLICER_START + phase * UI + np.arange(3 * blocks.SLICER_CYCLES + 1) * blocks.CYCLE
        wave = np.zeros_like(t)
        for edge in clock:
            wave[(t >= edge) & (t < edge + UI)] = vdd
        plot[f"v({name}_ramp)"] = wave
        for j in range(3):
            k = 3 * phase + j
            level = blocks.SLICER_FRACTIONS[j] * vddq + thresholds[k]
            q = np.zeros_like(t)
            for edge in clock:
                q[t >= edge + 200e-12] = vdd * (np.interp(edge, t, quiet) > level)
            plot[f"v(q{k}_ramp)"] = q
    return plot


def test_ramp_offsets_are_read_against_the_quiet_pad():
    thresholds = [6e-3, -4e-3, 2e-3, -7e-3, 3e-3, -1e-3]
    offsets, kicks = blocks.ramp_offsets(ramp_plot(thresholds), 1.8, 1.8)
    # the ramp moves 1.5 mV a decision on each phase
    assert offsets == pytest.approx(thresholds, abs=0.8e-3)
    assert kicks == pytest.approx([5e-3] * 6, abs=1e-6)
    offsets, kicks = blocks.ramp_offsets(ramp_plot(thresholds[::-1], kick=-9e-3), 1.8, 1.8)
    assert offsets == pytest.approx(thresholds[::-1], abs=0.8e-3)
    assert kicks == pytest.approx([-9e-3] * 6, abs=1e-6)


def test_ramp_offset_outside_the_ramp_is_not_a_number():
    for thresholds in ([0, 0, 20e-3, 0, -4e-3, 0], [0, 0, -20e-3, 0, -4e-3, 0]):
        offsets, kicks = blocks.ramp_offsets(ramp_plot(thresholds), 1.8, 1.8)
        assert np.isnan(offsets[2]) and np.isnan(kicks[2])
        assert offsets[4] == pytest.approx(-4e-3, abs=0.8e-3) and not np.isnan(offsets).sum() > 1


def test_ramp_without_its_quiet_pad_fails():
    plot = ramp_plot([0] * 6)
    del plot["v(dq_ramp_quiet)"]
    with pytest.raises(KeyError):
        blocks.ramp_offsets(plot, 1.8, 1.8)


def test_every_bank_has_its_own_loaded_clocks():
    text = blocks._slicer_bank("ramp", [(0, 1.0)], [1.6] * 6, 1.8, 1.8, quiet=True)
    text += blocks._slicer_bank("toggle", [(0, 1.0)], [1.6] * 6, 1.8, 1.8)
    for name in ("ramp", "toggle"):
        for phase in ("ckr", "ckf"):
            assert f"Xdemux_{phase}_{name} {phase}_{name} vdd 0 demux_clock_load" in text
        assert f" ckr_{name} ckf_{name} " in text
    assert "dq_ramp_quiet" in text and "dq_toggle_quiet" not in text


# OFFSET SEARCH

def source_ramp(deck, vddq):
    """The quiet pad level against time that the ramp bank's source sets in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith("Vsrc_ramp "))
    values = [float(x) for x in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), 0.6 * np.array(values[1::2]) + 0.4 * vddq


def searching_bank(thresholds, vddq=1.8, vdd=1.8, kick=4e-3, stuck=()):
    """A stand-in for ngspice: slicers with known offsets (volts) deciding on the deck's own ramp.

    A slicer in `stuck` never decides high. Returns the fake run and its decks.
    """
    decks = []

    def run(deck, name, workdir, raw_names, log=print):
        decks.append(deck)
        stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
        t = np.arange(0, stop, 2e-12)
        times, levels = source_ramp(deck, vddq)
        quiet = np.interp(t, times, levels)
        plot = {"time": t, "v(dq_ramp_quiet)": quiet, "v(dq_ramp)": quiet + kick}
        for phase, clock_name in enumerate(("ckr", "ckf")):
            edges = np.arange(blocks.SLICER_START + phase * UI, stop, blocks.CYCLE)
            plot[f"v({clock_name}_ramp)"] = np.where(
                ((t - blocks.SLICER_START - phase * UI) % blocks.CYCLE < UI) & (t >= edges[0] - 1e-12), vdd, 0.0)
            for j in range(3):
                k = 3 * phase + j
                level = blocks.SLICER_FRACTIONS[j] * vddq + thresholds[k]
                q = np.zeros_like(t)
                for edge in edges:
                    high = k not in stuck and np.interp(edge, t, quiet) > level
                    q[t >= edge + 200e-12] = vdd * high
                plot[f"v(q{k}_ramp)"] = q
        return [plot]
    return run, decks


@pytest.mark.parametrize("thresholds", [
    [21e-3, 9e-3, -3e-3, 17e-3, 10e-3, -5e-3],
    [-63e-3, -21e-3, 44e-3, -58e-3, -26e-3, 51e-3],
])
def test_search_finds_offsets_far_from_the_nominal_thresholds(monkeypatch, tmp_path, thresholds):
    run, decks = searching_bank(thresholds)
    monkeypatch.setattr(blocks, "run", run)
    offsets, kicks, coarse = blocks.slicer_sweep(tmp_path, "h.spice", "n.spice", 1.8, 1.8)
    assert len(decks) == 2
    # the fine ramp takes 1.6 mV a decision on each phase, the coarse one 18 mV
    assert offsets == pytest.approx(thresholds, abs=0.9e-3)
    assert coarse == pytest.approx(thresholds, abs=9.1e-3)
    assert kicks == pytest.approx([4e-3] * 6, abs=1e-6)


def test_search_reaches_half_the_level_spacing_and_no_further(monkeypatch, tmp_path):
    thresholds = [150e-3, -150e-3, 0, 0, 0, 200e-3]
    run, _ = searching_bank(thresholds)
    monkeypatch.setattr(blocks, "run", run)
    offsets, kicks, coarse = blocks.slicer_sweep(tmp_path, "h.spice", "n.spice", 1.8, 1.8)
    assert offsets[:5] == pytest.approx(thresholds[:5], abs=0.9e-3)
    assert np.isnan(offsets[5]) and np.isnan(kicks[5]) and np.isnan(coarse[5])
    run, _ = searching_bank([-200e-3] + thresholds[1:5] + [0])
    monkeypatch.setattr(blocks, "run", run)
    offsets, _, coarse = blocks.slicer_sweep(tmp_path, "h.spice", "n.spice", 1.8, 1.8)
    assert np.isnan(offsets[0]) and np.isnan(coarse[0])
    assert offsets[3] == pytest.approx(0, abs=0.9e-3)


def test_a_slicer_that_never_decides_high_has_no_offset(monkeypatch, tmp_path):
    run, _ = searching_bank([20e-3, 0, 0, 20e-3, 0, 0], stuck=(3,))
    monkeypatch.setattr(blocks, "run", run)
    offsets, kicks, coarse = blocks.slicer_sweep(tmp_path, "h.spice", "n.spice", 1.8, 1.8)
    assert np.isnan(offsets[3]) and np.isnan(kicks[3]) and np.isnan(coarse[3])
    assert offsets[0] == pytest.approx(20e-3, abs=0.9e-3)


def test_search_ramps_cover_half_the_level_spacing_at_every_supply():
    for vddq in (1.71, 1.8, 1.89):
        for centre, span, cycles in blocks.search_segments(vddq):
            assert centre == 0 and span == pytest.approx(0.2 * vddq) and cycles == blocks.SLICER_SEARCH_CYCLES


def test_fine_ramps_sit_between_the_pair_and_widen_for_it():
    coarse = [20e-3, 5e-3, float("nan"), 12e-3, 5e-3, float("nan")]
    segments = blocks.fine_segments(coarse)
    assert segments[0][0] == pytest.approx(16e-3)
    assert segments[0][1] == pytest.approx(blocks.SLICER_RAMP + 8e-3)
    assert segments[0][1] / segments[0][2] <= blocks.SLICER_RAMP / blocks.SLICER_CYCLES + 1e-9
    assert segments[1] == (pytest.approx(5e-3), pytest.approx(blocks.SLICER_RAMP), blocks.SLICER_CYCLES)
    assert segments[2] == (0.0, blocks.SLICER_RAMP, blocks.SLICER_CYCLES)
    # either slicer alone places the ramp, in both orders
    for pair in ([-30e-3, float("nan")], [float("nan"), -30e-3]):
        segment = blocks.fine_segments([pair[0], 0, 0, pair[1], 0, 0])[0]
        assert segment[0] == pytest.approx(-30e-3) and segment[1] == pytest.approx(blocks.SLICER_RAMP)
    assert blocks.fine_segments([12e-3, 0, 0, 20e-3, 0, 0])[0] == blocks.fine_segments(coarse)[0]


def test_toggles_sit_about_each_slicer_own_threshold(monkeypatch, tmp_path):
    decks = []

    def run(deck, name, workdir, raw_names, log=print):
        decks.append(deck)
        raise blocks.BlockSimulationError("deck only")
    monkeypatch.setattr(blocks, "run", run)
    offsets = [21e-3, 10e-3, -6e-3, -18e-3, 11e-3, 4e-3]
    with pytest.raises(blocks.BlockSimulationError):
        blocks.slicer_clock_to_q(tmp_path, "h.spice", "n.spice", 1.8, 1.8, offsets)
    vrefs = {line.split()[0]: float(line.split()[3]) for line in decks[0].splitlines()
             if line.startswith("Vref") and line.split()[0].endswith("_toggle")}
    common_modes = blocks.slicer_common_modes(1.8)
    for k, offset in enumerate(offsets):
        # a slicer deciding high above Vref + offset needs Vref at the common mode less its offset
        assert vrefs[f"Vref{k}_toggle"] == pytest.approx(common_modes[2 - k % 3] - offset, abs=1e-5)
