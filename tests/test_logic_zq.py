import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import analog  # noqa: E402
import sim  # noqa: E402
import zq_search  # noqa: E402
from model.interface import LaneModel, ModelParams  # noqa: E402

TT = ROOT / "tests" / "cases" / "model_params_tt.json"


def steps(first_high, count=32):
    return [int(code >= first_high) for code in range(count)]


def falls(first_low, count=32):
    return [int(code < first_low) for code in range(count)]


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("zq")


@pytest.mark.parametrize("pu_edge, pd_edge", [(20, 7), (7, 20)])
def test_search_finds_both_crossings(workdir, pu_edge, pd_edge):
    result = zq_search.search(steps(pu_edge), falls(pd_edge), workdir)
    assert (result["zq_pu"], result["zq_pd"], result["error"]) == (pu_edge - 1, pd_edge, 0)
    assert len(result["visits"]) == 10
    assert [v["step"] for v in result["visits"]] == ["pu"] * 5 + ["pd"] * 5


def test_pulldown_runs_at_the_pullup_found(workdir):
    table = [falls(4 + pu // 2) for pu in range(32)]
    result = zq_search.search(steps(11), table, workdir)
    assert (result["zq_pu"], result["zq_pd"]) == (10, 9)
    assert {v["pu"] for v in result["visits"] if v["step"] == "pd"} == {10}


def test_crossings_at_the_ends_are_in_range(workdir):
    result = zq_search.search(steps(1), falls(1), workdir)
    assert (result["zq_pu"], result["zq_pd"], result["error"]) == (0, 1, 0)
    result = zq_search.search(steps(31), falls(31), workdir)
    assert (result["zq_pu"], result["zq_pd"], result["error"]) == (30, 31, 0)


@pytest.mark.parametrize("pullup, pulldown", [
    (steps(0), falls(9)),        # reference weaker than every code
    (steps(32), falls(9)),       # reference stronger than every code
    (steps(12), falls(0)),       # pull-down strong at code 0
    (steps(12), falls(32)),      # pull-down weak at code 31
])
def test_out_of_range_raises_error_and_keeps_codes(workdir, pullup, pulldown):
    result = zq_search.search(pullup, pulldown, workdir)
    assert result["error"] == 1
    assert (result["zq_pu"], result["zq_pd"]) == (16, 16)


def test_bad_tables_raise(workdir):
    with pytest.raises(ValueError, match="32 decisions"):
        zq_search.search(steps(3, 31), falls(3), workdir)
    with pytest.raises(ValueError, match="32 decisions"):
        zq_search.search(steps(3), [falls(3)] * 31, workdir)


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="iverilog not found"):
        zq_search.search(steps(3), falls(3), tmp_path)


@pytest.mark.parametrize("cycles, early", [(2, True), (16, False)])
def test_comparator_sampled_after_settling(workdir, cycles, early):
    result = zq_search.search(steps(20), falls(7), workdir, settle_cycles=cycles, settle_s=100e-9)
    assert (result["early_samples"] > 0) == early


# REPLICA SETTLING

def test_replica_node_reaches_the_measured_band_at_the_settling_time():
    node = analog.ReplicaNode(326e-9, 0.1777)
    assert node.tau_s == pytest.approx(326e-9 / math.log(0.1777 / 0.5e-3), rel=1e-12)
    node.change(0.0, 0.1)
    node.change(1e-6, -0.0777)
    assert node.level(1e-6) == pytest.approx(0.1, abs=1e-12)
    assert node.level(1e-6 + 326e-9) - node.target_v == pytest.approx(0.5e-3, rel=1e-9)
    assert node.level(1e-6 + 163e-9) - node.target_v == pytest.approx(math.sqrt(0.1777 * 0.5e-3), rel=1e-9)


@pytest.mark.parametrize("start, target", [(0.05, -0.01), (-0.01, 0.05)])
def test_replica_node_moves_toward_its_new_level(start, target):
    node = analog.ReplicaNode(100e-9, 0.2)
    node.change(0.0, start)
    assert node.level(5e-9) == start
    node.change(10e-9, target)
    early, late = node.level(20e-9), node.level(200e-9)
    assert (early - target) * (start - target) > 0 and (late - target) * (start - target) > 0
    assert abs(late - target) < abs(early - target) / 10 < abs(start - target) / 10


def test_replica_node_with_no_settling_is_its_level():
    node = analog.ReplicaNode(0.0, 0.0)
    node.change(0.0, 0.3)
    node.change(1e-9, -0.2)
    assert node.level(1e-9) == -0.2


@pytest.mark.parametrize("settle_s, full_step_v", [(-1e-9, 0.2), (100e-9, 0.4e-3), (100e-9, float("nan"))])
def test_replica_node_refuses_a_garbled_measure(settle_s, full_step_v):
    with pytest.raises(ValueError):
        analog.ReplicaNode(settle_s, full_step_v)


CODE_STEP_V = 0.1777 / 31


def slope_levels(pu_edge, pd_edge):
    """Pull-up high above pu_edge, pull-down high below pd_edge, one code step apart."""
    pullup = [(code - pu_edge) * CODE_STEP_V for code in range(32)]
    pulldown = [[(pd_edge - code) * CODE_STEP_V for code in range(32)] for _ in range(32)]
    return pullup, pulldown


def test_search_on_levels_rides_out_a_slow_replica(workdir):
    pullup, pulldown = slope_levels(22.5, 18.5)
    result = zq_search.search_levels(pullup, pulldown, 0.1777, workdir, settle_s=326e-9)
    assert (result["zq_pu"], result["zq_pd"], result["error"]) == (22, 19, 0)
    assert result["early_samples"] >= 8 and result["stale_decisions"] == 0


def test_bare_decisions_on_a_slow_replica_take_the_previous_codes(workdir):
    pullup, pulldown = slope_levels(22.5, 18.5)
    result = zq_search.search([int(v > 0) for v in pullup], [[int(v > 0) for v in row] for row in pulldown],
                              workdir, settle_s=326e-9)
    assert result["stale_decisions"] > 0 and (result["zq_pu"], result["zq_pd"]) != (22, 19)


def test_search_on_levels_still_sees_a_replica_too_slow_for_the_loop(workdir):
    pullup, pulldown = slope_levels(22.5, 18.5)
    result = zq_search.search_levels(pullup, pulldown, 0.1777, workdir, settle_s=3e-6)
    assert result["stale_decisions"] > 0 and (result["zq_pu"], result["zq_pd"]) != (22, 19)


def test_garbled_levels_raise(workdir):
    pullup, pulldown = slope_levels(22.5, 18.5)
    with pytest.raises(ValueError, match="32 pull-up"):
        zq_search.search_levels(pullup[:31], pulldown, 0.1777, workdir)
    with pytest.raises(ValueError, match="32 pull-up"):
        zq_search.search_levels(pullup, pulldown[:1], 0.1777, workdir)


@pytest.mark.parametrize("scale", [1.0, 0.5, 3.0])
def test_model_replica_decides_as_the_model(scale):
    params = ModelParams.load(TT)
    replica = analog.ModelReplica(LaneModel(params), scale)
    scaled = LaneModel(dataclasses.replace(params, zq_ref_ohm=params.zq_ref_ohm * scale))
    assert [replica(0, pu, 0) for pu in range(32)] == [scaled.zq_pullup_high(pu) for pu in range(32)]
    assert [[replica(1, pu, pd) for pd in range(32)] for pu in (0, 13, 31)] == \
        [[scaled.zq_pulldown_high(pu, pd) for pd in range(32)] for pu in (0, 13, 31)]
    margins = [replica.margin(0, pu, 0) for pu in range(32)]
    assert all(b > a for a, b in zip(margins, margins[1:]))


def test_model_replica_full_step_is_the_settling_measure_step():
    params = ModelParams.load(TT)
    reference, low, high = params.zq_ref_ohm, params.replica_pu_ohm[0], params.replica_pu_ohm[31]
    expected = params.vddq * reference * (1 / (reference + high) - 1 / (reference + low))
    assert analog.ModelReplica(LaneModel(params), 3.0).full_step_v == pytest.approx(expected, rel=1e-12)
