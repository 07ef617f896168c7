import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import sim  # noqa: E402
import zq_search  # noqa: E402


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
