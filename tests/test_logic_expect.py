import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import expect  # noqa: E402
from model import dram  # noqa: E402
from model.interface import NOMINAL_VREF_CODE, SLICER_THRESHOLD, ModelParams  # noqa: E402

LEVELS = [1.8, 1.44, 1.08, 0.72]
CENTRES = [1.62, 1.26, 0.90]


def ideal_params(offsets=(0.0,) * 6):
    """Instant edges, so every sample sits on its level and each eye is one level step tall."""
    step = [1.0] * 20
    dac = [[0.0 + code * 0.03 for code in range(64)] for _ in range(6)]
    return ModelParams(
        corner="tt", vdd=1.8, vddq=1.8, temp_c=27.0,
        replica_pu_ohm=[300.0 - 4 * code for code in range(32)],
        replica_pd_ohm=[301.0 - 4 * code for code in range(32)],
        strobe_delay_s=[300e-12 + 5e-12 * code for code in range(64)],
        dac_v=dac, slicer_offset_v=list(offsets),
        read_levels_v=LEVELS, read_step=step, read_strobe_s=0.0,
        write_levels_v=LEVELS, write_rise_v=[[0.36] * 20] * 3, write_fall_v=[[-0.36] * 20] * 3,
        write_sample_s=300e-12,
        write_vref_v=[[c - 0.08 + 0.01 * code for code in range(16)] for c in CENTRES])


def test_zq_best_is_the_nearest_code():
    params = ideal_params()
    assert expect.zq_best(params) == (15, 15)
    params.zq_ref_ohm = 227.0        # between 16 (236) and 18 (228), nearer 18
    assert expect.zq_best(params) == (18, 18)


def test_ideal_eye_is_one_level_step():
    tops, bottoms = expect.read_gaps(ideal_params(), 10)
    assert tops == pytest.approx(LEVELS[:3])
    assert bottoms == pytest.approx(LEVELS[1:])
    assert expect.eye_height(ideal_params(), 40) == pytest.approx(0.36)


def test_best_vref_follows_the_slicer_offset_both_ways():
    # DAC codes are 30 mV apart, so a 45 mV offset moves the best code by one and a half steps.
    plain = expect.best_vref(ideal_params(), 20)
    assert plain == [54, 42, 30, 54, 42, 30]
    up = expect.best_vref(ideal_params((0.045, 0, 0, 0, 0, -0.045)), 20)
    assert up[0] in (52, 53) and up[5] in (31, 32)
    assert up[1:5] == plain[1:5]


@pytest.mark.parametrize("offset", [0.045, -0.045])
def test_centre_codes_follow_the_offset_either_way(offset):
    # DAC codes are 30 mV apart, so 45 mV moves a centre by one and a half codes.
    plain = expect.centre_codes(ideal_params(), 20)
    assert plain == pytest.approx([54, 42, 30, 54, 42, 30])
    moved = expect.centre_codes(ideal_params((offset, 0, 0, 0, 0, -offset)), 20)
    assert moved[0] == pytest.approx(54 - offset / 0.03)
    assert moved[5] == pytest.approx(30 + offset / 0.03)
    assert moved[1:5] == pytest.approx(plain[1:5])


def test_phase_gaps_match_the_vref_bench_ideals_on_each_phase():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import lane_model
    import vref
    params = expect.noise_free(ModelParams.load(vref.PARAMS_TT))
    gaps = expect.phase_gaps(params, 42, lead=lane_model.FIRST_SYMBOL_EDGE)
    centres = [(tops[j] + bottoms[j]) / 2 for tops, bottoms in gaps for j in range(3)]
    assert centres == pytest.approx(vref.ideal_thresholds(params, 42), abs=1e-6)
    swapped = expect.phase_gaps(params, 42, lead=lane_model.FIRST_SYMBOL_EDGE + 1)
    assert swapped[0][0] == pytest.approx(gaps[1][0]) and swapped[1][1] == pytest.approx(gaps[0][1])


def test_centre_codes_on_a_falling_dac():
    params = ideal_params()
    params.dac_v = [[1.89 - 0.03 * code for code in range(64)] for _ in range(6)]
    assert expect.centre_codes(params, 20) == pytest.approx([9, 21, 33, 9, 21, 33])


@pytest.mark.parametrize("broken, message", [("flat", "not monotonic"), ("short", "outside its DAC span")])
def test_centre_codes_reject_a_dac_that_cannot_reach(broken, message):
    params = ideal_params()
    if broken == "flat":
        params.dac_v[4][10] = params.dac_v[4][9]
    else:
        params.dac_v[2] = [0.0 + code * 0.01 for code in range(64)]
    with pytest.raises(ValueError, match=message):
        expect.centre_codes(params, 20)


def test_noise_free_set_drops_every_disturbance():
    params = ideal_params((0.01,) * 6)
    params.slicer_memory_v = [[0.002, -0.002]] * 6
    params.slicer_clock_to_q_s = [30e-12] * 6
    quiet = expect.noise_free(params)
    assert quiet.noise_v_rms == 0 and quiet.jitter_s_rms == 0 and quiet.dac_tau_s < 1e-11
    assert quiet.slicer_offset_v == [0.0] * 6 and quiet.slicer_clock_to_q_s == [0.0] * 6
    assert quiet.slicer_memory_v == [[0.0, 0.0]] * 6
    assert params.noise_v_rms > 0 and params.slicer_offset_v == [0.01] * 6


def test_best_write_vref_centres_each_threshold():
    assert expect.best_write_vref(ideal_params()) == [8, 8, 8]
    params = ideal_params()
    params.write_vref_v = [[c - 0.05 + 0.01 * code for code in range(16)] for c in CENTRES]
    assert expect.best_write_vref(params) == [5, 5, 5]


@pytest.mark.parametrize("base, window", [(-0.235, (2, 13)), (-0.205, (1, 12))])
def test_write_window_is_the_codes_inside_the_eye(base, window):
    # Codes 30 mV apart against an ideal eye from the level below to the level above.
    params = ideal_params()
    params.write_vref_v = [[c + base + 0.03 * code for code in range(16)] for c in CENTRES]
    assert expect.write_window_codes(params) == [window] * 3


def test_write_window_is_none_outside_the_eye():
    params = ideal_params()
    params.write_vref_v[1] = [2.0 + 0.01 * code for code in range(16)]
    windows = expect.write_window_codes(params)
    assert windows[1] is None and windows[0] == (0, 15)


@pytest.mark.parametrize("shift", [0.04, -0.02])
def test_scaled_write_eye_moves_every_eye(shift):
    params = expect.write_eye_at(ideal_params(), 0.5, shift)
    tops, bottoms = expect.write_gaps(params)
    assert tops - bottoms == pytest.approx([0.18] * 3)
    assert (tops + bottoms) / 2 == pytest.approx(np.array([1.44, 1.26, 1.08]) + shift)
    assert params.write_vref_v == ideal_params().write_vref_v


@pytest.mark.parametrize("line, factor, eye", [(0, 0.5, 0), (2, 0.25, 2)])
def test_squeezed_write_moves_one_outer_eye(line, factor, eye):
    params = expect.squeezed_write(ideal_params(), line, factor)
    tops, bottoms = expect.write_gaps(params)
    heights = np.full(3, 0.36)
    heights[eye] = 0.36 * factor
    assert tops - bottoms == pytest.approx(heights)
    centres = np.array(CENTRES)
    centres[eye] += (1 - factor) * 0.18 * (-1 if eye == 0 else 1)
    assert (tops + bottoms) / 2 == pytest.approx(centres)


@pytest.mark.parametrize("line, factor", [(1, 0.5), (0, 0.0), (2, 1.5)])
def test_squeezed_write_rejects_a_middle_line_or_a_bad_factor(line, factor):
    with pytest.raises(ValueError):
        expect.squeezed_write(ideal_params(), line, factor)


def test_best_dly_picks_the_tallest_eye():
    params = ideal_params()
    params.read_step = list(np.clip(np.arange(100) / 60.0, 0, 1))    # a 300 ps ramp
    params.read_strobe_s = -params.ui_s / 2 - 300e-12                    # code c samples 5c ps into a symbol
    best, height = expect.best_dly(params)
    heights = {dly: expect.eye_height(params, dly) for dly in range(0, 64, 2)}
    assert height == pytest.approx(max(heights.values()))
    assert heights[best] == pytest.approx(height)
    assert height == pytest.approx(0.36)
    assert heights[30] < 0.2


def test_pattern_without_both_sides_raises():
    with pytest.raises(ValueError, match="no symbols on one side"):
        expect.read_gaps(ideal_params(), 10, symbols=[0] * 64)


def test_write_pattern_without_both_sides_raises():
    with pytest.raises(ValueError, match="no symbols on one side"):
        expect.write_window_codes(ideal_params(), symbols=[3] * 64)


def tailed_params():
    """A delay, a fast edge to 80 % and a slow tail, so the eye opens slowly and closes steeply."""
    params = ideal_params()
    t = np.arange(600) - 100.0
    params.read_step = list(np.where(t < 0, 0.0, np.where(t < 20, t / 25.0,
                                                          0.8 + 0.2 * (1 - np.exp(-(t - 20) / 80.0)))))
    return params


@pytest.mark.parametrize("peak", [20, 40])
def test_mirrored_read_reverses_the_edge_and_places_the_peak(peak):
    params = tailed_params()
    step = np.asarray(params.read_step)
    mirrored = expect.mirrored_read(params, peak)
    reversed_step = np.asarray(mirrored.read_step)
    half = int(np.argmax(step >= 0.5))
    assert reversed_step[half - 60] == pytest.approx(1 - step[half + 60])
    assert reversed_step[-1] == pytest.approx(1.0)
    best, height = expect.best_dly(mirrored, step=1)
    assert abs(best - peak) <= 2                    # strobe moved in steps of 1/32 UI, 4 codes here
    assert expect.eye_height(mirrored, best + 8) > expect.eye_height(mirrored, best - 8)


def test_mirrored_read_without_an_edge_raises():
    params = ideal_params()
    params.read_step = [0.0] * 20
    with pytest.raises(ValueError, match="never reaches half"):
        expect.mirrored_read(params, 30)


def test_strobe_window_is_the_longest_clean_run():
    counts = {0: 9, 2: 0, 4: 0, 6: 3, 8: 0, 10: 0, 12: 0, 14: 5}
    trace = [{"step": "zq_pu", "code": 16, "count": 0}]
    trace += [{"step": "strobe", "code": code, "count": count} for code, count in counts.items()]
    trace += [{"step": "vref", "code": 0, "count": 0}]
    assert expect.strobe_window(trace) == (8, 12)
    trace[4]["count"] = 0
    assert expect.strobe_window(trace) == (2, 12)


@pytest.mark.parametrize("trace, message", [([{"step": "vref", "code": 0, "count": 0}], "no strobe step"),
                                            ([{"step": "strobe", "code": 0, "count": 4}], "clean")])
def test_strobe_window_without_a_clean_run_raises(trace, message):
    with pytest.raises(ValueError, match=message):
        expect.strobe_window(trace)


def test_finer_strobe_scales_steps_about_the_middle_code():
    params = ideal_params()
    finer = expect.finer_strobe(params, 0.5)
    assert finer.strobe_delay_s[32] == pytest.approx(params.strobe_delay_s[32])
    assert finer.strobe_delay_s[40] - finer.strobe_delay_s[32] == pytest.approx(20e-12)
    assert finer.strobe_delay_s[0] == pytest.approx(params.strobe_delay_s[32] - 80e-12)
    assert params.strobe_delay_s[40] - params.strobe_delay_s[32] == pytest.approx(40e-12)


# READ EYE SHAPES

TT_PARAMS = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"


def test_dipped_read_splits_the_tt_eye_into_two_peaks():
    params = ModelParams.load(TT_PARAMS)
    plain = [expect.eye_height(params, dly) for dly in range(16, 52, 2)]
    dipped = [expect.eye_height(expect.dipped_read(params, 0.06, 0.6, 0.08), dly) for dly in range(16, 52, 2)]
    peaks = [k for k in range(1, len(dipped) - 1) if dipped[k - 1] < dipped[k] >= dipped[k + 1]]
    assert len(peaks) == 2
    valley = min(dipped[peaks[0]:peaks[1]])
    assert valley < min(dipped[peaks[0]], dipped[peaks[1]]) - 0.03
    assert max(dipped) <= max(plain) + 1e-9
    assert all(later >= earlier for earlier, later in zip(plain[:14], plain[1:15]))


def test_deep_dip_moves_the_low_eye_edges_unequally_past_three_codes():
    # From the strobe window's centre (34) to the kept dly (45) both edges of the low eye move
    # more than three codes out, one about twice as far, so edges held three codes out would
    # leave the centre 2 codes off.
    params = ModelParams.load(TT_PARAMS)
    lsb = (params.dac_v[0][63] - params.dac_v[0][0]) / 63
    moves = {}
    for depth in (0.06, 0.08):
        dipped = expect.dipped_read(params, depth, 0.6, 0.08)
        tops_before, bottoms_before = expect.read_gaps(dipped, 34)
        tops_after, bottoms_after = expect.read_gaps(dipped, 45)
        moves[depth] = ((tops_after[2] - tops_before[2]) / lsb, (bottoms_before[2] - bottoms_after[2]) / lsb)
    up, down = moves[0.08]
    assert up > 3 and down > 3
    assert down - up >= 3.5
    assert moves[0.06][0] < 3


def test_flat_read_is_one_level_step_everywhere_inside():
    params = ModelParams.load(TT_PARAMS)
    flat = [expect.eye_height(expect.flat_read(params), dly) for dly in range(4, 60, 8)]
    spacing = min(a - b for a, b in zip(params.read_levels_v, params.read_levels_v[1:]))
    assert flat == pytest.approx([spacing] * len(flat), abs=1e-3)


def test_tallest_in_a_window_finds_its_peak_in_either_order():
    params = ModelParams.load(TT_PARAMS)
    best, height = expect.tallest_in(params, 40, 50)          # rising, then falling past the peak
    assert 44 <= best <= 48
    assert height == pytest.approx(max(expect.eye_height(params, dly) for dly in range(40, 51)))
    assert expect.tallest_in(params, 30, 36)[0] == 36          # rising only
    assert expect.tallest_in(params, 48, 52)[0] == 48          # falling only


@pytest.mark.parametrize("depth, width", [(0.0, 0.1), (1.0, 0.1), (0.1, 0.0)])
def test_dipped_read_rejects_a_bad_dip(depth, width):
    with pytest.raises(ValueError):
        expect.dipped_read(ideal_params(), depth, 0.3, width)


# VREF DAC HOLDS

def pattern(*runs):
    """(vref_en, tx_busy) pairs from (vref_en, tx_busy, cycles) runs."""
    return [(on, busy) for on, busy, count in runs for _ in range(count)]


def test_dac_holds_of_a_long_write_with_two_refreshes():
    samples = pattern((1, 0, 10), (0, 1, 30), (1, 1, 8), (0, 1, 20), (1, 1, 8), (0, 1, 5), (1, 0, 3))
    assert expect.dac_holds(samples, 8) == (30, 30, 0)


def test_dac_holds_counts_a_short_gap_as_held():
    # A 3-cycle gap between two bursts does not refresh, so the hold runs across it.
    samples = pattern((1, 0, 10), (0, 1, 40), (1, 0, 3), (0, 1, 25), (1, 1, 8))
    assert expect.dac_holds(samples, 8) == (40, 68, 0)


@pytest.mark.parametrize("first, second", [(12, 50), (50, 12)])
def test_dac_holds_finds_the_longer_hold_in_either_order(first, second):
    samples = pattern((1, 0, 8), (0, 1, first), (1, 1, 8), (0, 1, second), (1, 1, 8))
    assert expect.dac_holds(samples, 8) == (50, 50, 0)


def test_dac_holds_counts_a_short_pulse_inside_a_write():
    samples = pattern((1, 0, 8), (0, 1, 10), (1, 1, 4), (0, 1, 10), (1, 0, 8))
    low, hold, short = expect.dac_holds(samples, 8)
    assert (low, short) == (10, 1)
    assert hold == 24


def test_dac_holds_runs_on_to_the_last_sample():
    assert expect.dac_holds(pattern((1, 0, 8), (0, 1, 15)), 8) == (15, 15, 0)


@pytest.mark.parametrize("samples", [[(1, 0)] * 8 + [(2, 1)], [(1, 0)] * 8 + [(1,)], [(0, 1)] * 20, []])
def test_dac_holds_rejects_garbled_samples(samples):
    with pytest.raises(ValueError):
        expect.dac_holds(samples, 8)


# DRAM BENCH WRITE VREFS

@pytest.mark.parametrize("vddq", [1.71, 1.8, 1.89])
def test_dram_write_vrefs_span_each_threshold(vddq):
    ladders = np.array(dram.write_vref_levels(vddq))
    assert ladders.shape == (3, 64)
    assert ladders[:, 32] == pytest.approx(np.array([0.9, 0.7, 0.5]) * vddq)
    assert np.diff(ladders, axis=1) == pytest.approx(np.full((3, 63), 0.008))
    assert ladders[:, 0] == pytest.approx(np.array([0.9, 0.7, 0.5]) * vddq - 0.256)


def test_dram_write_vrefs_keep_the_logic_ladder_gap():
    # rx_train keeps neighbouring thresholds 42 codes apart, which must stay under 0.2 VDDQ at 1.71 V.
    high, middle, low = dram.write_vref_levels(1.71)
    assert middle[42] < high[0] and low[42] < middle[0]
    assert middle[43] > high[0]


@pytest.mark.parametrize("vddq", [0.0, -1.8, float("nan")])
def test_dram_write_vrefs_reject_a_bad_supply(vddq):
    with pytest.raises(ValueError):
        dram.write_vref_levels(vddq)


def test_high_start_code_lies_nearer_the_high_eye_than_the_nominal_threshold_code():
    # Code 41 lies nearest 0.9 x VDDQ, but the high eye's centre sits about 30 mV lower on this
    # channel, so the high slicers start at 40 and keep a code more of the strobe step's margin.
    params = ModelParams.load(TT_PARAMS)
    best, _ = expect.best_dly(params)
    centres = expect.best_vref(params, best)
    for slicer in (0, 3):
        dac = np.asarray(params.dac_v[slicer])
        nearest = int(np.argmin(np.abs(dac - SLICER_THRESHOLD[slicer] * params.vddq)))
        assert nearest == NOMINAL_VREF_CODE[slicer] + 1
        assert abs(NOMINAL_VREF_CODE[slicer] - centres[slicer]) < abs(nearest - centres[slicer])
