import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vref  # noqa: E402
from model.interface import ModelParams  # noqa: E402

VDD = 1.8
STEP = 5e-12


def clock_wave(first_rise, cycles, period=vref.PERIOD, edge=100e-12):
    t = np.arange(0, first_rise + (cycles + 1) * period, STEP)
    phase = np.mod(t - first_rise, period)
    v = np.clip(phase / edge, 0, 1) * VDD
    v = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1) * VDD, v)
    return t, np.where(t < first_rise, 0.0, v)


# RAMP THRESHOLD

def test_ramp_threshold_midway_between_last_zero_and_first_one():
    levels = 0.9 + 1e-3 * np.arange(20)
    decisions = (levels > 0.9071).astype(int)
    assert vref.ramp_threshold(levels, decisions) == pytest.approx(0.9075, abs=1e-9)


def test_ramp_threshold_counts_a_dither():
    levels = np.arange(10) * 1e-3
    decisions = [0, 0, 0, 1, 0, 1, 0, 1, 1, 1]
    # five zeros: halfway between the fifth and sixth level
    assert vref.ramp_threshold(levels, decisions) == pytest.approx(4.5e-3, abs=1e-12)


@pytest.mark.parametrize("levels, decisions, message", [
    pytest.param(np.arange(5) * 1e-3, [1, 1, 1, 1, 1], "outside", id="all_ones"),
    pytest.param(np.arange(5) * 1e-3, [0, 0, 0, 0, 0], "outside", id="all_zeros"),
    pytest.param(np.arange(5)[::-1] * 1e-3, [0, 0, 1, 1, 1], "rise", id="falling_ramp"),
    pytest.param(np.arange(5) * 1e-3, [0, 0, 1, 1], "levels but", id="length"),
    pytest.param(np.arange(5) * 1e-3, [0, 0, 2, 1, 1], "0 or 1", id="not_binary"),
    pytest.param([0, np.nan, 2e-3], [0, 1, 1], "NaN", id="nan"),
    pytest.param([], [], "non-empty", id="empty"),
    pytest.param(["a", "b", "c"], [0, 1, 1], "numeric", id="text"),
])
def test_ramp_threshold_refuses_bad_ramps(levels, decisions, message):
    with pytest.raises(ValueError, match=message):
        vref.ramp_threshold(levels, decisions)


# CLOCK EDGES AND DECISIONS

def test_crossings_of_a_clock():
    t, v = clock_wave(5e-9, 8)
    edges = vref.crossings(t, v, VDD / 2)
    expected = 5e-9 + 50e-12 + np.arange(9) * vref.PERIOD
    assert edges == pytest.approx(expected[:edges.size], abs=2e-12)
    assert edges.size >= 8


def test_decisions_are_read_before_the_next_edge():
    t, clock = clock_wave(5e-9, 10)
    wanted = [0, 1, 1, 0, 1, 0, 0, 1]
    edges = 5e-9 + 50e-12 + np.arange(10) * vref.PERIOD
    q = np.zeros_like(t)
    for k, bit in enumerate(wanted):
        # q settles 300 ps after the edge that decided it and holds until the next decision
        q[(t > edges[k] + 300e-12)] = bit * VDD
    found = vref.decisions_at(t, clock, q, edges[:8], VDD)
    assert list(found) == wanted


@pytest.mark.parametrize("lag", [-40e-12, 40e-12])
def test_decisions_match_edges_a_little_early_or_late(lag):
    t, clock = clock_wave(5e-9, 10)
    edges = 5e-9 + 50e-12 + np.arange(10) * vref.PERIOD
    q = np.where((t > edges[3] + 300e-12) & (t < edges[4] + 300e-12), VDD, 0.0)
    found = vref.decisions_at(t, clock, q, edges[:6] + lag, VDD)
    assert list(found) == [0, 0, 0, 1, 0, 0]


def test_decisions_need_a_running_clock():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError, match="does not run"):
        vref.decisions_at(t, np.zeros_like(t), np.zeros_like(t), [6e-9], VDD)


def test_decisions_refuse_an_instant_far_from_any_edge():
    t, clock = clock_wave(5e-9, 10)
    with pytest.raises(ValueError, match="missing"):
        vref.decisions_at(t, clock, np.zeros_like(t), [5.65e-9], VDD)


# STAIRCASE

def test_ramp_plan_gives_each_slicer_its_own_staircase():
    centres = [1.62, 1.26, 0.90, 1.63, 1.25, 0.91]
    points, instants, levels, t_stop = vref.ramp_plan(centres, 4e-3, 1e-3)
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    assert np.all(np.diff(times) > 0)
    assert t_stop > times[-1]
    for k in range(6):
        assert levels[k].size == 9
        assert levels[k][0] == pytest.approx(centres[k] - 4e-3)
        assert levels[k][-1] == pytest.approx(centres[k] + 4e-3)
        assert np.diff(levels[k]) == pytest.approx(np.full(8, 1e-3))
        # the pad holds the planned level across each sampling instant
        for offset in (-100e-12, 0.0, 100e-12):
            assert np.interp(instants[k] + offset, times, values) == pytest.approx(levels[k], abs=1e-12)
    # ckf instants sit half a cycle after the ckr instants of the same ramp
    assert instants[3] - instants[0] == pytest.approx(np.full(9, vref.PERIOD / 2))
    # the middle ramp starts after the high one ends
    assert instants[1][0] > instants[3][-1]


# DAC TABLE

def test_bit_expression_matches_the_code_bits():
    for code in range(64):
        for bit in range(6):
            value = eval(vref.bit_expression(bit, str(code)), {"floor": np.floor})
            assert value == (code >> bit) & 1


def write_table(path, rows):
    np.savetxt(path, rows)
    return path


def good_rows():
    codes = np.arange(64, dtype=float)
    columns = []
    for k in range(6):
        columns += [codes, 0.5 + k * 0.1 + 0.0075 * codes]
    return np.column_stack(columns)


def test_dac_table_reads_six_dacs(tmp_path):
    table = vref.parse_dac_table(write_table(tmp_path / "dac.txt", good_rows()))
    assert table.shape == (6, 64)
    assert table[2][32] == pytest.approx(0.7 + 0.24)
    assert table[5][0] == pytest.approx(1.0)


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda rows: rows[:63], "shape", id="short"),
    pytest.param(lambda rows: rows[:, :10], "shape", id="five_dacs"),
    pytest.param(lambda rows: rows[::-1], "order", id="reversed"),
])
def test_dac_table_refuses_garbled_files(tmp_path, change, message):
    path = write_table(tmp_path / "dac.txt", change(good_rows()))
    with pytest.raises(ValueError, match=message):
        vref.parse_dac_table(path)


def test_dac_table_refuses_nan_and_missing_files(tmp_path):
    rows = good_rows()
    rows[10, 3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        vref.parse_dac_table(write_table(tmp_path / "dac.txt", rows))
    with pytest.raises(ValueError, match="unreadable"):
        vref.parse_dac_table(tmp_path / "absent.txt")
    (tmp_path / "text.txt").write_text("code vref0\nzero one\n")
    with pytest.raises(ValueError, match="unreadable"):
        vref.parse_dac_table(tmp_path / "text.txt")


def test_nearest_code():
    table = 0.6 + 0.0075 * np.arange(64)
    assert vref.nearest_code(table, 0.6 + 0.0075 * 40.3) == 40
    assert vref.nearest_code(table, 0.6 + 0.0075 * 40.7) == 41
    assert vref.nearest_code(table, 0.0) == 0


# IDEALS AND RESIDUAL

def test_eye_centres_between_the_inner_edges():
    symbols = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    wave = np.array([1.80, 1.44, 1.08, 0.72, 1.70, 1.50, 1.00, 0.80])
    # eye 0 lies between min(1.80, 1.70) and max(1.44, 1.50, 1.08, ...)
    assert vref.eye_centres(wave, symbols) == pytest.approx([(1.70 + 1.50) / 2, (1.44 + 1.08) / 2,
                                                             (1.00 + 0.80) / 2])
    # the same samples in the other order
    assert vref.eye_centres(wave[::-1], symbols[::-1]) == pytest.approx(vref.eye_centres(wave, symbols))


def test_eye_centres_refuse_a_closed_or_short_eye():
    with pytest.raises(ValueError, match="closed"):
        vref.eye_centres([1.8, 1.9, 1.0, 0.7], [0, 1, 2, 3])
    with pytest.raises(ValueError, match="one side"):
        vref.eye_centres([1.8, 1.4, 1.0], [0, 1, 2])
    with pytest.raises(ValueError, match="samples but"):
        vref.eye_centres([1.8, 1.4, 1.0], [0, 1, 2, 3])


def test_ideal_thresholds_of_a_clean_channel_are_the_level_midpoints():
    params = ModelParams(corner="tt", vdd=1.8, vddq=1.8, temp_c=27)
    params.read_levels_v = [1.8, 1.44, 1.08, 0.72]
    params.read_step = [0.0, 1.0]
    params.strobe_delay_s = [100e-12] * 64
    ideals = vref.ideal_thresholds(params, 10)
    assert ideals == pytest.approx([1.62, 1.26, 0.90, 1.62, 1.26, 0.90], abs=1e-9)


def test_ideal_thresholds_take_each_slicer_on_the_symbols_it_samples_in_training():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import expect
    import lane_model
    from model.interface import LaneModel
    params = expect.noise_free(ModelParams.load(vref.PARAMS_TT))
    dly, count = 42, 2048
    assert vref.FIRST_SYMBOL_EDGE == lane_model.FIRST_SYMBOL_EDGE

    # the lane model's own stream, edges and sampled symbols
    stream = np.array([0] * lane_model.FIRST_SYMBOL_EDGE + list(lane_model.training_pattern()[:count + 64]))
    model = LaneModel(params)
    edges = np.arange(count)
    wave = model.read_wave(stream[:count + 40], model.read_instants(count, dly))
    sampled = stream[edges + lane_model.step_shift(params, dly)]
    wanted = []
    for phase in range(2):
        chosen = (edges >= 64) & (edges % 2 == phase)
        wanted += list(vref.eye_centres(wave[chosen], sampled[chosen]))

    ideals = vref.ideal_thresholds(params, dly)
    assert ideals == pytest.approx(wanted, abs=1e-6)
    # the two phases' eyes differ by more than the tolerance, so a swap is caught
    assert min(abs(ideals[j] - ideals[j + 3]) for j in (0, 2)) > 2e-3


def test_worst_residual_picks_the_largest_either_way():
    ideals = np.array([1.62, 1.26, 0.90, 1.62, 1.26, 0.90])
    errors = np.array([1e-3, -7e-3, 2e-3, 4e-3, -3e-3, 5e-3])
    assert vref.worst_residual(ideals + errors, ideals) == (pytest.approx(7e-3), 1)
    assert vref.worst_residual(ideals - errors, ideals) == (pytest.approx(7e-3), 1)
    assert vref.worst_residual(ideals + errors[::-1], ideals) == (pytest.approx(7e-3), 4)


def test_worst_residual_needs_six_finite_values():
    with pytest.raises(ValueError, match="six"):
        vref.worst_residual([1.0] * 5, [1.0] * 5)
    with pytest.raises(ValueError, match="NaN"):
        vref.worst_residual([1.0, np.nan, 1, 1, 1, 1], [1.0] * 6)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        vref.main()


# SEARCH ORDER

def fake_ramps(monkeypatch, misses):
    """thresholds_on_ramps stand-in that records each call and raises OutsideRamp for the names in misses."""
    calls = []

    def ramps(workdir, name, vdd, vddq, codes, centres, half, step, tables):
        calls.append((name, half, step, list(centres)))
        if name in misses:
            raise vref.OutsideRamp(f"{name} missed")
        return np.asarray(centres, dtype=float) + 1e-3

    monkeypatch.setattr(vref, "thresholds_on_ramps", ramps)
    return calls


def test_locate_keeps_a_fine_staircase_that_holds_every_slicer(monkeypatch):
    calls = fake_ramps(monkeypatch, set())
    found = vref.locate(None, "trained", 1.8, 1.8, [32] * 6, [1.0] * 6, None)
    assert found == pytest.approx([1.001] * 6)
    assert [(name, half, step) for name, half, step, _ in calls] == [("trained", vref.FINE_HALF, vref.FINE_STEP)]


def test_locate_searches_coarse_then_fine_about_the_coarse_result(monkeypatch):
    calls = fake_ramps(monkeypatch, {"trained"})
    found = vref.locate(None, "trained", 1.8, 1.8, [32] * 6, [1.0] * 6, None)
    assert [(name, half, step) for name, half, step, _ in calls] == [
        ("trained", vref.FINE_HALF, vref.FINE_STEP),
        ("trained_coarse", vref.COARSE_HALF, vref.COARSE_STEP),
        ("trained_fine", vref.FINE_HALF, vref.FINE_STEP)]
    # the last staircase is centred on what the coarse one found
    assert calls[2][3] == pytest.approx([1.001] * 6)
    assert found == pytest.approx([1.002] * 6)


def test_timed_records_the_step():
    before = len(vref.PROFILE)
    assert vref.timed("model check", sum, [1, 2, 3]) == 6
    name, wall, cpu = vref.PROFILE[-1]
    assert len(vref.PROFILE) == before + 1
    assert name == "model check" and wall >= 0 and cpu >= 0
