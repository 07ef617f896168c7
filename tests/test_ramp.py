import dataclasses
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from model import eye, ramp  # noqa: E402
from model.interface import LaneModel, ModelParams  # noqa: E402
from test_model_bench import TT, bench  # noqa: E402


def tt():
    return ModelParams.load(TT)


def drifted(params, temp, strobe_ps=0.0, ohm_scale=1.0, level_v=0.0):
    return dataclasses.replace(params, temp_c=temp,
                               strobe_delay_s=[d + strobe_ps * 1e-12 for d in params.strobe_delay_s],
                               replica_pu_ohm=[r * ohm_scale for r in params.replica_pu_ohm],
                               replica_pd_ohm=[r * ohm_scale for r in params.replica_pd_ohm],
                               read_levels_v=[v + level_v for v in params.read_levels_v])


# SCHEDULE

def test_schedule_counts_the_plan_events():
    events = ramp.schedule()
    assert sum(e.kind == "zq" for e in events) == 1132
    assert sum(e.kind == "retrain" for e in events) == 141
    assert events[-1].temp_c <= ramp.STOP_C


def test_schedule_puts_the_search_ahead_of_its_retraining():
    events = ramp.schedule()
    first = next(k for k, e in enumerate(events) if e.kind == "retrain")
    assert first == 8
    assert events[first - 1].kind == "zq" and math.isclose(events[first - 1].time_s, 1.024)
    assert math.isclose(events[first].temp_c, -40 + 1.024)
    assert all(a.time_s <= b.time_s for a, b in zip(events, events[1:]))


def test_schedule_follows_the_rate():
    events = ramp.schedule(start_c=0, stop_c=10, rate=2, zq_period_s=1, retrain_period_s=2)
    assert [(e.temp_c, e.kind) for e in events] == [(2, "zq"), (4, "zq"), (4, "retrain"), (6, "zq"),
                                                    (8, "zq"), (8, "retrain"), (10, "zq")]


def test_schedule_refuses_a_falling_ramp():
    with pytest.raises(ramp.RampError):
        ramp.schedule(start_c=105, stop_c=-40)


@pytest.mark.parametrize("corner_temp, needed", [(27, [-40, 105]), (105, [-40]), (-40, [105])])
def test_each_corner_simulates_only_the_ends_it_lacks(corner_temp, needed):
    assert ramp.temperatures_needed(corner_temp) == needed


# INTERPOLATION

def test_interpolation_is_linear_in_temperature():
    cold = drifted(tt(), -40, strobe_ps=-10, ohm_scale=0.9)
    hot = drifted(tt(), 105, strobe_ps=30, ohm_scale=1.3)
    middle = ramp.interpolate([cold, hot], 32.5)
    assert middle.temp_c == 32.5
    assert middle.strobe_delay_s[20] == pytest.approx(tt().strobe_delay_s[20] + 10e-12, abs=1e-16)
    assert middle.replica_pu_ohm[5] == pytest.approx(tt().replica_pu_ohm[5] * 1.1)
    quarter = ramp.interpolate([cold, hot], -3.75)
    assert quarter.strobe_delay_s[0] == pytest.approx(tt().strobe_delay_s[0], abs=1e-16)


def test_interpolation_takes_the_nearest_two_sets_in_either_order():
    cold, warm, hot = drifted(tt(), -40, strobe_ps=-20), tt(), drifted(tt(), 105, strobe_ps=50)
    for sets in ([cold, warm, hot], [hot, cold, warm]):
        assert ramp.interpolate(sets, 66).strobe_delay_s[3] == pytest.approx(
            tt().strobe_delay_s[3] + 50e-12 * (66 - 27) / 78, abs=1e-16)
        assert ramp.interpolate(sets, -6.5).strobe_delay_s[3] == pytest.approx(
            tt().strobe_delay_s[3] - 10e-12, abs=1e-16)
        assert ramp.interpolate(sets, 105).strobe_delay_s[3] == pytest.approx(
            tt().strobe_delay_s[3] + 50e-12, abs=1e-16)


def test_a_closed_slicer_stays_closed():
    cold, hot = tt(), drifted(tt(), 105)
    cold = dataclasses.replace(cold, temp_c=-40)
    hot.slicer_clock_to_q_s = [math.inf] + hot.slicer_clock_to_q_s[1:]
    middle = ramp.interpolate([cold, hot], 0)
    assert math.isinf(middle.slicer_clock_to_q_s[0])
    assert np.all(np.isfinite(middle.slicer_clock_to_q_s[1:]))


def test_edge_responses_of_unequal_length_are_held():
    cold = dataclasses.replace(tt(), temp_c=-40)
    hot = dataclasses.replace(tt(), temp_c=105, read_step=tt().read_step[:-10])
    middle = ramp.interpolate([cold, hot], 32.5)
    assert len(middle.read_step) == len(tt().read_step)
    assert middle.read_step[-1] == pytest.approx(0.5 * (tt().read_step[-1] + tt().read_step[-11]))


@pytest.mark.parametrize("change", [{"vdd": 1.71}, {"corner": "ss_hot"}])
def test_sets_of_another_corner_are_refused(change):
    with pytest.raises(ramp.RampError):
        ramp.interpolate([dataclasses.replace(tt(), temp_c=-40), dataclasses.replace(tt(), temp_c=105, **change)], 0)


def test_a_temperature_outside_the_sets_is_refused():
    with pytest.raises(ramp.RampError):
        ramp.interpolate([dataclasses.replace(tt(), temp_c=-40), tt()], 30)


def test_a_garbled_set_is_refused():
    hot = dataclasses.replace(tt(), temp_c=105)
    hot.read_levels_v = [math.nan] + hot.read_levels_v[1:]
    with pytest.raises(ramp.RampError):
        ramp.interpolate([tt(), hot], 50)
    with pytest.raises(ramp.RampError):
        ramp.interpolate([], 50)


# EYES

def test_eye_in_two_steps_matches_the_eye_functions():
    params = tt()
    vref = [38, 33, 36, 37, 32, 37]
    assert np.array_equal(eye.read_openings(params, eye.read_eye_bounds(params, 40), vref),
                          eye.read_eye(params, 40, vref))
    assert np.array_equal(eye.write_openings(params, eye.write_eye_bounds(params), [28, 33, 38]),
                          eye.write_eye(params, [28, 33, 38]))


def test_eye_table_is_exact_on_its_grid_and_moves_with_the_levels():
    cold = drifted(tt(), -40, level_v=-0.02)
    hot = drifted(tt(), 105, level_v=0.02)
    table = ramp.EyeTable([cold, hot], step_c=145)
    assert list(table.grid) == [-40, 105]
    vref = [38, 33, 36, 37, 32, 37]
    assert np.array_equal(table.read(-40, 40, vref), eye.read_eye(cold, 40, vref))
    middle = table.read(32.5, 40, vref)
    assert np.allclose(middle, eye.read_eye(tt(), 40, vref), atol=0.5e-3)
    hot_eye = table.read(105, 40, vref)
    assert np.array_equal(hot_eye, eye.read_eye(hot, 40, vref))
    assert np.max(np.abs(hot_eye - middle)) > 0.015


class FakeTable:
    """Openings that fall away from 0 C, read and write in opposite directions."""

    def read(self, temp, dly, vref):
        return np.full((2, 3), 0.1 - 0.001 * abs(temp) - 0.001 * dly)

    def write(self, temp, codes):
        return np.full(3, 0.1 - 0.0005 * abs(temp - 40) - 0.001 * codes[0])


def test_worst_eyes_take_the_smaller_end_of_each_span():
    codes = {"dly": 0, "vref": [0] * 6, "write_vref": [0] * 3}
    rows = ramp.worst_eyes(FakeTable(), [(-40, -30, codes), (50, 60, codes), (10, -10, codes)])
    assert [row["read_at_c"] for row in rows] == [-40, 60, 10]
    assert [row["write_at_c"] for row in rows] == [-40, 60, -10]
    assert rows[0]["read_v"] == pytest.approx(0.06)
    assert rows[1]["write_v"] == pytest.approx(0.09)


def test_spans_run_from_each_training_to_the_next():
    trainings = [{"temp_c": -40, "codes": "a"}, {"temp_c": -38.976, "codes": "b"}, {"temp_c": 104.36, "codes": "c"}]
    assert ramp.intervals(trainings) == [(-40, -38.976, "a"), (-38.976, 104.36, "b"), (104.36, 105, "c")]
    with pytest.raises(ramp.RampError):
        ramp.intervals(trainings[::-1])
    with pytest.raises(ramp.RampError):
        ramp.intervals([])


# MTA GAIN

@pytest.mark.parametrize("coded, plain, gain", [(0.11, 0.10, 10.0), (0.10, 0.11, -100 / 11), (0.05, 0.0, math.inf),
                                                (0.0, -0.01, 0.0)])
def test_gain_is_the_coded_eye_over_the_plain_one(coded, plain, gain):
    assert ramp.gain_pct(coded, plain) == pytest.approx(gain)


def test_gain_refuses_a_missing_height():
    with pytest.raises(ramp.RampError):
        ramp.gain_pct(math.nan, 0.1)


def test_mta_gains_on_a_slow_read_edge():
    # A read edge with a time constant of 0.4 UI, sampled early enough to leave every eye open: MTA's
    # missing full steps leave less ISI (63.6 against 60.6 mV when written), where a settled edge in one
    # sample gives both codes the same eye.
    params = tt()
    t = np.arange(len(params.read_step)) * params.edge_dt_s
    slow = dataclasses.replace(params, read_step=list(1 - np.exp(-t / (0.4 * params.ui_s))))
    fast = dataclasses.replace(params, read_step=[0.0] + [1.0] * (len(params.read_step) - 1))
    _, slow_details = ramp.mta_gain(slow, 20)
    _, fast_details = ramp.mta_gain(fast, 20)
    assert 3.5 < slow_details["gains"]["read"] < 6.5
    assert slow_details["heights"]["mta"]["read"] > slow_details["heights"]["uncoded"]["read"] > 0.04
    assert abs(fast_details["gains"]["read"]) < 1


# LOGIC ALONG THE RAMP

def test_vector_read_wave_matches_the_lane_model():
    import ramp_cocotb
    params = tt()
    rng = np.random.default_rng(3)
    symbols = rng.integers(0, 4, 120)
    times = (np.arange(64) + 30) * params.ui_s + rng.normal(0, 6e-12, 64)
    assert np.allclose(ramp_cocotb.read_wave(params, symbols, times), LaneModel(params).read_wave(symbols, times),
                       rtol=0, atol=1e-12)
    assert np.all(ramp_cocotb.read_wave(params, [2] * 10, times[:3]) == params.read_levels_v[2])


SHORT = {"start_c": -40, "stop_c": -37.9, "rate": 1, "zq_period_s": 0.128, "retrain_period_s": 1.024}


@pytest.fixture(scope="module")
def short_ramp(tmp_path_factory):
    import harness
    sets = [drifted(tt(), -40, strobe_ps=-20, ohm_scale=0.95), tt()]
    return harness.ramp(sets, tmp_path_factory.mktemp("ramp"), SHORT)


def test_short_ramp_runs_every_event(short_ramp):
    assert short_ramp["searches"] == 16 and short_ramp["search_errors"] == 0
    assert [t["kind"] for t in short_ramp["trainings"]] == ["start", "retrain", "retrain"]
    assert short_ramp["retrains_counted"] == 2
    assert [t["temp_c"] for t in short_ramp["trainings"]] == pytest.approx([-40, -38.976, -37.952])
    assert all(t["trained"] and not any(t["errors"].values()) for t in short_ramp["trainings"])
    assert "stopped" not in short_ramp


def test_short_ramp_retrains_in_a_third_of_the_start_up_time(short_ramp):
    start, *retrains = short_ramp["trainings"]
    assert all(800 < t["cycles"] < 0.8 * start["cycles"] for t in retrains)


@pytest.fixture(scope="module")
def slow_replica_ramp(tmp_path_factory):
    """A replica that settles as slowly as the ss set's at -40 C, 326 ns against the loop's 170 ns."""
    import harness
    cold = dataclasses.replace(drifted(tt(), -40, ohm_scale=0.95), zq_settle_s=326e-9)
    sets = [cold, dataclasses.replace(tt(), zq_settle_s=300e-9)]
    return sets, harness.ramp(sets, tmp_path_factory.mktemp("slow_ramp"), SHORT)


def test_slow_replica_ramp_applies_the_settled_search_codes(slow_replica_ramp, tmp_path):
    import zq_search
    sets, result = slow_replica_ramp
    assert result["stale_zq_decisions"] == 0 and result["searches"] == 16
    for training in result["trainings"]:
        model = LaneModel(ramp.interpolate(sets, training["temp_c"]))
        settled = zq_search.search([model.zq_pullup_high(pu) for pu in range(32)],
                                   [[model.zq_pulldown_high(pu, pd) for pd in range(32)] for pu in range(32)],
                                   tmp_path)
        assert (training["codes"]["zq_pu"], training["codes"]["zq_pd"]) == (settled["zq_pu"], settled["zq_pd"])


def test_ramp_with_no_eye_stops_after_its_start_up(tmp_path):
    import harness
    flat = dataclasses.replace(tt(), temp_c=-40, read_levels_v=[0.9] * 4)
    result = harness.ramp([flat, dataclasses.replace(flat, temp_c=105)], tmp_path, SHORT)
    assert result["stopped"] == "the start-up training did not finish"
    assert result["searches"] == 0 and [t["kind"] for t in result["trainings"]] == ["start"]


def test_ramp_without_parameter_sets_fails(tmp_path):
    import harness
    import sim
    with pytest.raises(sim.SimulationError):
        harness.ramp([], tmp_path, SHORT)


# BENCH PIECES

@pytest.mark.parametrize("dly, codes", [(45, [37, 41, 45, 49, 53]), (2, [0, 4, 8, 10]), (62, [54, 58, 62, 63])])
def test_strobe_codes_at_another_temperature(dly, codes):
    assert bench().ramp_strobe_codes(dly) == codes


def test_temperature_header_moves_a_device(tmp_path, monkeypatch):
    corner = tmp_path / "corner.spice"
    corner.write_text("* corner\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner))
    found = {}
    for temp in (-40, 105):
        folder = tmp_path / f"t{temp}"
        folder.mkdir()
        header = bench().temperature_header(folder, temp)
        deck = folder / "deck.sp"
        deck.write_text(f"temperature check\n.include {header}\nI1 0 a 1m\nR1 a 0 1k tc1=0.01\n"
                        ".control\nop\nprint v(a)\n.endc\n.end\n")
        output = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True).stdout
        line = next(line for line in output.splitlines() if line.strip().startswith("v(a)"))
        found[temp] = float(line.split("=")[1])
    assert found[-40] == pytest.approx(1.0 * (1 + 0.01 * (-40 - 27)), rel=1e-3)
    assert found[105] == pytest.approx(1.0 * (1 + 0.01 * (105 - 27)), rel=1e-3)


# PLOT

def plot_module():
    spec = importlib.util.spec_from_file_location("plot_ramp", ROOT / "benches" / "plot_ramp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RAMP_CASE = ROOT / "tests" / "cases" / "ramp_short.json"


def test_plot_reads_a_ramp_result():
    data = plot_module().read_ramp(RAMP_CASE)
    assert [span["read_v"] for span in data["spans"]] == [0.071, 0.064]
    assert [t["kind"] for t in data["trainings"]] == ["start", "retrain"]


def test_plot_draws_a_ramp_result(tmp_path, monkeypatch):
    out = tmp_path / "ramp.png"
    monkeypatch.setattr(sys, "argv", ["plot_ramp.py", str(RAMP_CASE), "--out", str(out), "--run", "test case"])
    plot_module().main()
    assert out.stat().st_size > 10_000


@pytest.mark.parametrize("damage", ["missing", "text", "no_read", "one_span"])
def test_plot_refuses_a_broken_ramp_result(tmp_path, damage):
    path = tmp_path / "ramp.json"
    data = json.loads(RAMP_CASE.read_text())
    if damage == "text":
        path.write_text("ramp_eye_1e12_mv = 71.9\n")
    elif damage == "no_read":
        del data["spans"][1]["read_v"]
        path.write_text(json.dumps(data))
    elif damage == "one_span":
        data["spans"] = data["spans"][:1]
        path.write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        plot_module().read_ramp(path)
