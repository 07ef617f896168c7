import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402

UI = 625e-12
DT = 5e-12
LEVELS = np.array([1.8, 1.44, 1.08, 0.72])
SPACING = 0.36
Q_1E12 = -special.ndtri(1e-12)      # 7.034


def flat_path():
    """An ideal channel: every edge is complete the moment it starts."""
    return eye.step_path(LEVELS, np.ones(400), DT, UI)


def post_cursor_path(a):
    """A step that reaches 1 - a in its first UI and 1 after it, so v(k) = (1-a) L(k) + a L(k-1)."""
    step = np.ones(400)
    step[:int(round(UI / DT))] = 1 - a
    return eye.step_path(LEVELS, step, DT, UI)


# KNOWN ANSWERS

def test_noise_only_eye_closes_by_7_sigma_a_side():
    noise = 4e-3
    result = eye.statistical_eye(flat_path(), [0, 1, 2, 3], UI / 2, noise, 6e-12)
    expected = SPACING - 2 * Q_1E12 * noise
    assert Q_1E12 == pytest.approx(7.034, abs=1e-3)
    assert result.openings() == pytest.approx([expected] * 3, abs=0.3e-3)


def test_noise_scales_the_closure():
    wide = eye.statistical_eye(flat_path(), [0, 1, 2, 3], UI / 2, 8e-3, 0).openings()
    assert wide == pytest.approx([SPACING - 2 * Q_1E12 * 8e-3] * 3, abs=0.3e-3)


def test_mta_worst_post_cursor_pattern():
    # MTA never steps 3 levels, so the worst neighbour of L0 is L2: (1 - 3a) of the spacing
    # for the outer eyes; the middle eye's worst pair (L3 before L1, L0 before L2) gives 1 - 4a.
    a = 0.1
    result = eye.statistical_eye(post_cursor_path(a), [0, 1, 2, 3], UI / 2, 1e-7, 0)
    assert result.openings() == pytest.approx(
        [SPACING * (1 - 3 * a), SPACING * (1 - 4 * a), SPACING * (1 - 3 * a)], abs=0.3e-3)


def test_uncoded_worst_post_cursor_pattern():
    a = 0.1
    result = eye.statistical_eye(post_cursor_path(a), [0, 1, 2, 3], UI / 2, 1e-7, 0, coded=False)
    assert result.openings() == pytest.approx([SPACING * (1 - 4 * a)] * 3, abs=0.3e-3)


def test_mta_code_set_never_steps_three_levels():
    groups = eye.group_sets(coded=True)
    for u in range(4):
        sent = np.column_stack([np.full(groups.shape[1], u), groups[u]])
        assert np.max(np.abs(np.diff(sent, axis=1))) <= 2


def test_half_the_groups_go_out_inverted():
    start = eye.last_symbol_distribution(eye.group_sets(coded=True))
    assert start.sum() == pytest.approx(1.0)
    assert start[2] + start[3] == pytest.approx(0.5, abs=0.05)


def test_jitter_closes_an_eye_sampled_on_a_slope():
    # a 300 ps linear edge, sampled 250 ps into the symbol where the edge is still moving
    step = np.clip(np.arange(400) * DT / 300e-12, 0, 1)
    path = eye.step_path(LEVELS, step, DT, UI)
    still = eye.statistical_eye(path, [0, 1, 2, 3], 250e-12, 1e-3, 0).openings()
    shaken = eye.statistical_eye(path, [0, 1, 2, 3], 250e-12, 1e-3, 6e-12).openings()
    assert np.all(shaken < still - 5e-3)


# THRESHOLDS AND WORST CASES

def test_misplaced_threshold_shrinks_its_eye_by_twice_the_error():
    result = eye.statistical_eye(flat_path(), [0, 1, 2, 3], UI / 2, 4e-3, 0)
    centred = np.array([1.62, 1.26, 0.90])
    for j, sign in ((0, 1), (2, -1)):
        moved = centred.copy()
        moved[j] += sign * 10e-3
        openings = result.openings(moved)
        assert openings[j] == pytest.approx(result.openings(centred)[j] - 20e-3, abs=0.2e-3)
        assert np.delete(openings, j) == pytest.approx(np.delete(result.openings(centred), j))


def test_boundaries_take_the_worst_symbol_in_both_orders():
    floor = np.array([1.70, 1.40, 1.00, 0.70])
    ceiling = np.array([1.90, 1.50, 1.10, 0.74])
    upper, lower = eye.Eye(floor, ceiling).boundaries()
    assert upper == pytest.approx([1.70, 1.40, 1.00])
    assert lower == pytest.approx([1.50, 1.10, 0.74])
    # the symbol above an eye whose floor is lowest is not always the adjacent one
    floor_swapped = np.array([1.30, 1.40, 1.00, 0.70])
    ceiling_swapped = np.array([1.90, 1.50, 1.20, 0.74])
    upper, lower = eye.Eye(floor_swapped, ceiling_swapped).boundaries()
    assert upper == pytest.approx([1.30, 1.30, 1.00])
    assert lower == pytest.approx([1.50, 1.20, 0.74])


def test_inner_height_picks_the_smallest_eye_in_both_orders():
    path = flat_path()
    symbols = np.array([0, 1, 2, 3] * 4)
    instants = (np.arange(symbols.size) + 0.5) * UI
    assert eye.inner_height(path, symbols, instants) == pytest.approx(SPACING)
    for j, sign in ((0, -1), (2, 1)):
        thresholds = np.array([1.62, 1.26, 0.90])
        thresholds[j] += sign * 30e-3
        assert eye.inner_height(path, symbols, instants, thresholds) == pytest.approx(SPACING - 60e-3)


def test_inner_height_sees_a_post_cursor():
    a = 0.1
    path = post_cursor_path(a)
    symbols = np.array([1, 0, 2, 0, 1, 3, 1, 2, 3, 1, 0])
    instants = (np.arange(symbols.size) + 0.5) * UI
    v = path.wave(symbols, instants)
    assert v[1] == pytest.approx((1 - a) * LEVELS[0] + a * LEVELS[1])
    assert v[5] == pytest.approx((1 - a) * LEVELS[3] + a * LEVELS[1])


# GARBLED INPUTS

@pytest.mark.parametrize("levels, table", [
    (np.array([1.8, 1.44, np.nan, 0.72]), np.zeros((4, 4, 10))),
    (np.array([1.8, 1.44, 1.08]), np.zeros((4, 4, 10))),
    (LEVELS, np.zeros((4, 3, 10))),
    (LEVELS, np.full((4, 4, 10), np.inf)),
])
def test_garbled_path_fails(levels, table):
    with pytest.raises(eye.EyeError):
        eye.Path(levels, table, DT, UI)


def test_garbled_eye_requests_fail():
    path = flat_path()
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(path, [0, 1, 2, 3], UI / 2, -1e-3, 0)
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(path, [0, 1, 2, 3], UI / 2, 4e-3, 0, target=0.7)
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(path, [], UI / 2, 4e-3, 0)
    result = eye.statistical_eye(path, [0, 1, 2, 3], UI / 2, 4e-3, 0)
    with pytest.raises(eye.EyeError):
        result.openings([1.62, 1.26])
    with pytest.raises(eye.EyeError):
        result.openings([1.62, np.nan, 0.9])


def test_garbled_symbols_and_instants_fail():
    path = flat_path()
    with pytest.raises(eye.EyeError):
        eye.inner_height(path, [0, 1, 2, 4], np.arange(4) * UI)
    with pytest.raises(eye.EyeError):
        eye.inner_height(path, [0, 1, 2, 3], np.arange(3) * UI)
    with pytest.raises(eye.EyeError):
        eye.inner_height(path, [0, 1, 1, 0], np.arange(4) * UI)
    with pytest.raises(eye.EyeError):
        eye.inner_height(path, [0, 1, 2, 3], [0, np.nan, 1e-9, 2e-9])
