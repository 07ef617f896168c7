import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import expect  # noqa: E402
import harness  # noqa: E402
import sim  # noqa: E402
from model.interface import ModelParams  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "logic_params_dev.json"
TT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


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


def test_step_cycles_add_up_to_the_training_time(trained):
    shares = trained["step_cycles"]
    assert set(shares) == {"zq", "strobe", "vref", "framing", "recentre", "write_vref"}
    assert sum(shares.values()) == trained["cycles"]
    assert 150 < shares["zq"] < 300 and 700 < shares["strobe"] < 900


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


def test_overrides_skip_steps_and_hold_codes(tmp_path):
    held = {"steps": 0b00011, "write_vref": [3, 9, 12], "dly": 30, "enable": 0b10000}
    found = harness.train(ModelParams.load(PARAMS), tmp_path, overrides=held)
    assert {entry["step"] for entry in found["trace"]} == {"zq_pu", "zq_pd", "strobe", "vref"}
    assert found["write_vref"] == [3, 9, 12]
    assert found["trained"]


@pytest.mark.parametrize("centres", [[4, 7, 12], [11, 8, 3]])
def test_write_vref_goes_toward_the_open_end_of_a_cut_eye(tmp_path_factory, centres):
    # On the tt set squeezed to 11 to 15 codes, the high and low eyes are cut by opposite ends.
    params = expect.write_eye_at(ModelParams.load(TT_PARAMS), centres, 0.6)
    # read codes as trained on the tt set
    held = {"steps": 0b10000, "zq": [13, 13], "vref": [38, 32, 37, 38, 33, 38], "dly": 47, "framing": 0,
            "enable": 0b01111}
    found = harness.train(params, tmp_path_factory.getbasetemp() / "write_vref", overrides=held)
    assert found["trained"]
    for j, (first, last) in enumerate(expect.write_window_codes(params)):
        code = found["write_vref"][j]
        if first == 0:
            assert 2 * code <= first + last - 2
        elif last == 15:
            assert 2 * code >= first + last + 2
        else:
            assert abs(code - centres[j]) <= 1


def test_write_vref_mirrors_an_eye_open_at_every_code(tmp_path_factory):
    # Widened tt set: the high eye passes at every code, the low one is cut by the top end.
    params = expect.write_eye_at(ModelParams.load(TT_PARAMS), [3, 9, 15], 1.1)
    assert expect.write_window_codes(params)[0] == (0, 15)
    held = {"steps": 0b10000, "zq": [13, 13], "vref": [38, 32, 37, 38, 33, 38], "dly": 47, "framing": 0,
            "enable": 0b01111}
    found = harness.train(params, tmp_path_factory.getbasetemp() / "write_vref", overrides=held)
    assert found["trained"]
    high, middle, low = found["write_vref"]
    assert abs(high - 3) <= 2 and abs(middle - 9) <= 1 and low >= 10
