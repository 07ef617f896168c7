import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import lane_model  # noqa: E402
from model.interface import NOMINAL_VREF_CODE, LaneModel, ModelParams  # noqa: E402
from test_logic_expect import ideal_params  # noqa: E402

PARAMS_TT = ROOT / "tests" / "cases" / "model_params_tt.json"


def test_step_shift_counts_whole_symbols():
    params = ideal_params()
    params.read_step = [0.0] * 60 + [1.0] * 40                 # 50 % at 300 ps
    params.read_strobe_s = 300e-12
    params.strobe_delay_s = [625e-12] * 32 + [1250e-12] * 32
    assert lane_model.step_shift(params, 0) == 1
    assert lane_model.step_shift(params, 40) == 2


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_dac_moves_as_a_first_order_step(first, second):
    params = ideal_params()
    dacs = lane_model.Dacs(LaneModel(params), 20e-9)
    codes = list(lane_model.NOMINAL_VREF)
    codes[1] = first
    dacs.update(codes, 0.0)
    assert dacs.voltage(1, 1.0) == pytest.approx(params.dac_v[1][first])
    codes[1] = second
    dacs.update(codes, 1.0)
    start, end = params.dac_v[1][first], params.dac_v[1][second]
    assert dacs.voltage(1, 1.0) == pytest.approx(start)
    assert dacs.voltage(1, 1.0 + 20e-9) == pytest.approx(end + (start - end) * math.exp(-1))
    assert dacs.voltages(1, [1.0 + 20e-9])[0] == pytest.approx(dacs.voltage(1, 1.0 + 20e-9))
    assert dacs.voltage(0, 1.0 + 20e-9) == pytest.approx(params.dac_v[0][lane_model.NOMINAL_VREF[0]])


def test_bench_dacs_start_at_the_model_interface_codes():
    assert lane_model.NOMINAL_VREF == NOMINAL_VREF_CODE


def run_bench(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), *arguments],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "bench")})


def test_bench_runs_a_parameter_file_outside_the_project(tmp_path):
    outside = tmp_path / "copy of tt.json"
    outside.write_text(PARAMS_TT.read_text())
    result = run_bench(tmp_path, "--cases", "zq_high", "--params", str(outside))
    assert result.returncode == 0, result.stderr
    assert f"parameters {outside}" in result.stdout
    assert "failures = 0" in result.stdout


def test_bench_fails_without_its_parameters(tmp_path):
    result = run_bench(tmp_path, "--cases", "zq_high", "--params", str(tmp_path / "absent.json"))
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "absent.json" in result.stderr and "Traceback" not in result.stderr
    assert "failures =" not in result.stdout


def test_bench_fails_on_a_garbled_parameter_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PARAMS_TT.read_text()[:500])
    result = run_bench(tmp_path, "--cases", "zq_high", "--params", str(garbled))
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "garbled.json is not JSON" in result.stderr and "Traceback" not in result.stderr
    assert "failures =" not in result.stdout


def _garble(data, name):
    if name == "dac_short":
        data["dac_v"] = data["dac_v"][:5]
    elif name == "dac_text":
        data["dac_v"][2][7] = "0.5"
    elif name == "missing":
        del data["vddq"]
    elif name == "no_step":
        del data["read_step"]
    elif name == "unknown":
        data["read_stepp"] = data["read_step"]
    elif name == "number_list":
        data["vdd"] = [1.8]
    elif name == "flag":
        data["noise_v_rms"] = True
    elif name == "list":
        return [data]
    return data


@pytest.mark.parametrize("name, message", [
    ("dac_short", "field dac_v has 5 entries, not 6"), ("dac_text", "field dac_v '0.5' is not a number"),
    ("missing", "is incomplete"), ("no_step", "field read_step is empty"), ("unknown", "unknown fields read_stepp"),
    ("number_list", "field vdd [1.8] is not a number"), ("flag", "field noise_v_rms True is not a number"),
    ("list", "holds no parameter set")])
def test_garbled_parameter_sets_raise_one_line(tmp_path, name, message):
    import run
    path = tmp_path / "params.json"
    path.write_text(json.dumps(_garble(json.loads(PARAMS_TT.read_text()), name)))
    with pytest.raises(run.ParamsError) as raised:
        run.load_params(path)
    assert message in str(raised.value) and "\n" not in str(raised.value)


def test_committed_parameter_sets_load():
    import run
    for path in (PARAMS_TT, ROOT / "tests" / "cases" / "logic_params_dev.json"):
        assert run.load_params(path).corner == "tt"


def test_step_cycles_split_the_total():
    starts = [(230, "strobe"), (1030, "vref"), (1890, "framing"), (1970, "recentre"), (2400, "write_vref")]
    shares = lane_model.step_cycles(starts, 3150)
    assert shares == {"zq": 230, "strobe": 800, "vref": 860, "framing": 80, "recentre": 430, "write_vref": 750}
    assert sum(shares.values()) == 3150


def test_training_split_prints_each_step_in_us():
    import run
    shares = {"zq": 198, "strobe": 608, "vref": 852, "framing": 39, "recentre": 804, "write_vref": 534}
    line = run.training_split("bringup_tt", 3035, shares)
    assert line == ("training_us bringup_tt = 30.35 (zq 1.98, strobe 6.08, vref 8.52, framing 0.39, "
                    "recentre 8.04, write_vref 5.34)")


@pytest.mark.parametrize("shares", [{"zq": 198, "strobe": 608}, {"zq": 199, "strobe": 608, "vref": 852, "framing": 39,
                                                                  "recentre": 804, "write_vref": 534}])
def test_training_split_rejects_shares_that_do_not_add_up(shares):
    import run
    with pytest.raises(ValueError, match="do not split"):
        run.training_split("bringup_tt", 3035, shares)


def test_step_cycles_without_training_steps_is_all_zq():
    assert lane_model.step_cycles([], 412) == {"zq": 412}


def _shard_result(cases, reference_codes, unknown=0):
    per_case = {name: {"failed": [f"{name}: miss"] * fails, "checks": 3, "codes": {name: codes}}
                for name, (fails, codes) in cases.items()}
    if reference_codes is not None:
        per_case["bringup_tt"] = {"failed": [], "checks": 3, "codes": {"bringup_tt": reference_codes}}
    return {"per_case": per_case, "seconds": {name: 1.0 for name in per_case},
            "reset_unknown_outputs": unknown, "unknown_outputs": ["ren"] * unknown}


def test_merge_counts_each_case_once_from_its_owner():
    import run
    shards = [["bringup_tt", "framing"], ["recal"]]
    results = [_shard_result({"framing": (2, {"dly": 1})}, {"dly": 42}),
               _shard_result({"recal": (0, {"dly": 2})}, {"dly": 42}, unknown=1)]
    merged = run.merge(shards, results)
    assert merged["cases"] == {"bringup_tt": 0, "framing": 2, "recal": 0}
    assert merged["checks"] == 9                                  # the second shard's bring-up is not counted
    assert merged["messages"] == ["framing: miss", "framing: miss"]
    assert merged["codes"]["bringup_tt"] == {"dly": 42}
    assert merged["reset_unknown_outputs"] == 1


@pytest.mark.parametrize("first, second", [(42, 41), (41, 42)])
def test_merge_fails_a_reference_that_differs_between_shards(first, second):
    import run
    shards = [["bringup_tt"], ["recal"]]
    results = [_shard_result({}, {"dly": first}), _shard_result({"recal": (0, {})}, {"dly": second})]
    merged = run.merge(shards, results)
    assert merged["cases"]["bringup_tt"] == 1
    assert merged["codes"]["bringup_tt"] == {"dly": first}


@pytest.mark.parametrize("second, failures", [(42, 0), (41, 1)])
def test_merge_without_bringup_tt_compares_the_reference_runs(second, failures):
    import run
    shards = [["framing"], ["recal"]]
    results = [_shard_result({"framing": (0, {})}, {"dly": 42}), _shard_result({"recal": (0, {})}, {"dly": second})]
    merged = run.merge(shards, results)
    assert merged["cases"].get("bringup_tt", 0) == failures
    assert "bringup_tt" not in merged["codes"]


def _register_addresses(text):
    import re
    found = {name: int(value, 16) for name, value in
             re.findall(r"localparam logic \[5:0\] (\w+)\s*= 6'h([0-9a-f]+);", text)}
    if not found:
        raise ValueError("no register addresses in the text")
    return found


def test_bench_register_map_matches_the_rtl():
    rtl = _register_addresses((ROOT / "rtl" / "lovpod_regs.sv").read_text())
    names = ["CONTROL", "STATUS", "STEPS", "ZQ_CODES", "VREF_LOW", "VREF_HIGH", "TIMING", "OVERRIDE", "OVERRIDE_ZQ",
             "OVERRIDE_VREF_LOW", "OVERRIDE_VREF_HIGH", "OVERRIDE_TIMING", "RECAL_INTERVAL", "SETTLE", "BURST",
             "PRBS_ERRORS", "PRBS_WORDS", "TRAIN_CYCLES", "VREF_REFRESH", "WRITE_VREF", "OVERRIDE_WRITE_VREF",
             "RETRAIN_INTERVAL", "RETRAINS"]
    assert sorted(rtl) == sorted(names)
    for name in names:
        assert getattr(lane_model, name) == rtl[name], name


def test_register_reader_fails_on_text_without_addresses():
    with pytest.raises(ValueError, match="no register addresses"):
        _register_addresses("module lovpod_regs; endmodule")
