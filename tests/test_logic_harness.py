import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness  # noqa: E402
import sim  # noqa: E402
from model.interface import ModelParams  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "logic_params_dev.json"


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    return harness.train(ModelParams.load(PARAMS), tmp_path_factory.mktemp("train"))


def test_training_returns_every_code(trained):
    for key in ("zq_pu", "zq_pd", "vref", "dly", "write_vref", "framing", "cycles", "errors", "trace"):
        assert key in trained
    assert len(trained["vref"]) == 6 and len(trained["write_vref"]) == 3
    assert trained["trained"] and not any(trained["errors"].values())


def test_training_fits_its_time(trained):
    assert 2000 < trained["cycles"] <= 3300


def test_trace_covers_every_step(trained):
    steps = {entry["step"] for entry in trained["trace"]}
    assert steps == {"zq_pu", "zq_pd", "strobe", "vref", "framing", "recentre", "write_vref"}
    cycles = [entry["cycle"] for entry in trained["trace"]]
    assert cycles == sorted(cycles)


def test_high_slicers_sit_above_the_others(trained):
    vref = trained["vref"]
    assert min(vref[0], vref[3]) > 30 and all(24 <= code <= 40 for code in vref)


def test_garbled_parameters_raise(tmp_path):
    broken = tmp_path / "broken.json"
    data = json.loads(PARAMS.read_text())
    del data["dac_v"]
    data["nonsense"] = 1
    broken.write_text(json.dumps(data))
    with pytest.raises(sim.SimulationError, match="crashed"):
        harness.train(broken, tmp_path)
