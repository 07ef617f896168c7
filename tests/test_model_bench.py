import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, eye  # noqa: E402
from model.interface import LaneModel, ModelParams  # noqa: E402

TT = ROOT / "tests" / "cases" / "model_params_tt.json"


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def harness_result():
    return {"zq_pu": 13, "zq_pd": 12, "vref": [36, 31, 38, 37, 33, 38], "dly": 40, "framing": 0,
            "write_vref": [7, 7, 8], "trained": True, "errors": {"zq_range": False}, "sequencer_cycles": 3214}


def test_codes_take_the_bench_names():
    codes = bench().normalise_codes(harness_result())
    assert codes["zq_pu_code"] == 13 and codes["zq_pd_code"] == 12
    assert [codes[f"vref{k}_code"] for k in range(6)] == [36, 31, 38, 37, 33, 38]
    assert [codes[f"write_vref_{name}_code"] for name in "hml"] == [7, 7, 8]
    assert codes["dly_code"] == 40 and codes["framing_code"] == 0


@pytest.mark.parametrize("name, value", [("dly", 64), ("zq_pd", 32), ("zq_pu", -1), ("dly", 12.5),
                                         ("zq_pu", True), ("framing", 16)])
def test_codes_out_of_range_fail(name, value):
    result = harness_result()
    result[name] = value
    with pytest.raises(SystemExit):
        bench().normalise_codes(result)


@pytest.mark.parametrize("name, value", [("vref", [36, 31, 38, 37, 33, 64]), ("write_vref", [7, 64, 8]),
                                         ("vref", [36, 31, 38]), ("write_vref", None)])
def test_garbled_code_lists_fail(name, value):
    result = harness_result()
    result[name] = value
    with pytest.raises(SystemExit):
        bench().normalise_codes(result)


def test_missing_code_fails():
    result = harness_result()
    del result["dly"]
    with pytest.raises(SystemExit):
        bench().normalise_codes(result)


# MEASUREMENTS OF THE BLOCK SIMULATIONS

def test_first_order_tau_known_answer():
    t = np.linspace(0, 400e-9, 40001)
    tau, step_at = 10e-9, 20e-9
    v = 1.0 + 7.5e-3 * (1 - np.exp(-np.clip(t - step_at, 0, None) / tau))
    assert blocks.first_order_tau(t, v, step_at) == pytest.approx(tau, rel=0.01)
    falling = 1.0 - 7.5e-3 * (1 - np.exp(-np.clip(t - step_at, 0, None) / (2 * tau)))
    assert blocks.first_order_tau(t, falling, step_at) == pytest.approx(2 * tau, rel=0.01)


def test_first_order_tau_needs_a_step():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(blocks.BlockSimulationError):
        blocks.first_order_tau(t, np.full_like(t, 1.2), 20e-9)


def test_settled_crossings_ignore_noise_about_zero():
    t = np.linspace(0, 10e-9, 10001)
    wave = np.where((t > 2e-9) & (t < 5e-9), 0.5, -0.5)
    wave[t < 1e-9] = 0.01 * np.sin(2 * np.pi * t[t < 1e-9] / 50e-12)
    rising, falling = blocks.settled_crossings(t, wave, 0.1)
    assert rising == pytest.approx([2e-9], abs=2e-12)
    assert falling == pytest.approx([5e-9], abs=2e-12)
    rising, falling = blocks.settled_crossings(t, -wave, 0.1)
    assert rising == pytest.approx([5e-9], abs=2e-12)
    assert falling == pytest.approx([2e-9], abs=2e-12)


# MODEL EYE FOR THE LANE

def flat_params():
    params = ModelParams(corner="test", vdd=1.8, vddq=1.8, temp_c=27)
    params.read_levels_v = [1.8, 1.44, 1.08, 0.72]
    params.read_step = [1.0] * 200
    return params


def test_model_eye_height_known_answer():
    symbols = [0, 1, 2, 3, 2, 0, 1, 3]
    instants = (np.arange(8) + 0.5) * 625e-12
    height = bench().model_eye_height(flat_params(), symbols, instants)
    assert height == pytest.approx(0.36)
    off = bench().model_eye_height(flat_params(), symbols, instants, [1.62, 1.30, 0.90])
    assert off == pytest.approx(0.36 - 0.08)


def test_model_eye_height_garbled_fails():
    with pytest.raises(eye.EyeError):
        bench().model_eye_height(flat_params(), [0, 1, 2, 7], np.arange(4) * 625e-12)


# STAND-IN TRAINING
# A plain search on the committed tt set that needs no logic: the strobe code
# with the tallest noiseless eye, then each Vref at the code nearest the
# middle of its eye.

def standin_training(params):
    path = eye.read_path(params)
    best = None
    for code in range(0, 64, 4):
        sample, behind = eye.cursor_time(path, eye.read_instant(params, code))
        result = eye.statistical_eye(path, [0, 1, 2, 3], sample, 1e-7, 0)
        height = np.min(result.openings())
        if best is None or height > best[0]:
            best = (height, code, result)
    _, code, result = best
    upper, lower = result.boundaries()
    middles = (upper + lower) / 2
    vref = []
    for k in range(6):
        target = middles[k % 3] - params.slicer_offset_v[k]
        vref.append(int(np.argmin(np.abs(np.asarray(params.dac_v[k]) - target))))
    return code, vref


def test_standin_training_opens_the_tt_read_eye():
    params = ModelParams.load(TT)
    code, vref = standin_training(params)
    openings = eye.read_eye(params, code, vref)
    assert np.min(openings) > 0.05
    shifted = list(vref)
    shifted[1] += 4
    assert eye.read_eye(params, code, shifted)[0, 1] < openings[0, 1] - 0.04


# MARGIN SCAN PLOT

def plot_module():
    spec = importlib.util.spec_from_file_location("plot_margin", ROOT / "benches" / "plot_margin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_margin_scan_is_read_back(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# corner tt\ndly_code = 41\neye_1e12_read_mv = 92.5\n"
                   "margin_dly00_mv = -817.9\nmargin_dly40_mv = 89.7\n")
    scan, trained, height = plot_module().read_scan(log)
    assert scan == {0: -817.9, 40: 89.7} and trained == 41 and height == 92.5


def test_margin_scan_without_its_lines_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("dly_code = 40\n")
    with pytest.raises(SystemExit):
        plot_module().read_scan(log)


# STROBE SWEEP IN TWO TRANSIENTS

def test_sweep_halves_cover_every_code_and_share_the_split():
    first, second = bench().sweep_halves(40, 19)
    assert first == list(range(41)) + [32, 32]
    assert second == [63] * 19 + list(range(63, 39, -1))
    assert sorted(set(first) | set(second)) == list(range(64))


def test_joined_sweep_takes_each_code_from_its_half():
    module = bench()
    truth = 300e-12 + 10e-12 * np.arange(64)
    first = np.concatenate([truth[:41], [truth[32] - 1e-12, truth[32] - 2e-12]])
    second = np.concatenate([np.full(19, 5e-9), truth[40:][::-1] + 0.5e-12])
    second[-1] = truth[40] + 3e-12
    delays, checks = module.join_sweeps(first, second, 40, 19)
    assert delays[:41] == pytest.approx(truth[:41], abs=1e-15)
    assert delays[41:] == pytest.approx(truth[41:] + 0.5e-12, abs=1e-15)
    assert checks["settling"] == pytest.approx(2e-12, abs=1e-15)
    assert checks["halves"] == pytest.approx(-3e-12, abs=1e-15)


@pytest.mark.parametrize("first, second", [(np.zeros(42), np.zeros(43)), (np.zeros(43), np.zeros(42)),
                                           (np.zeros(43), [])])
def test_garbled_sweep_halves_fail(first, second):
    with pytest.raises(ValueError):
        bench().join_sweeps(first, second, 40, 19)


def test_sweep_split_outside_the_codes_fails():
    for split, lead, check in ((63, 19, 32), (32, 19, 40), (0, 19, 0), (40, 0, 32)):
        with pytest.raises(ValueError):
            bench().sweep_halves(split, lead, check)


# DECKS SHARED BY BOTH SIDES

def test_two_sides_run_every_queued_task_once():
    import queue
    import threading
    module = bench()
    tasks, ran, lock = queue.SimpleQueue(), [], threading.Lock()
    for k in range(7):
        def task(sims, k=k):
            with lock:
                ran.append((k, sims))
        tasks.put(task)
    other = threading.Thread(target=module.run_tasks, args=(tasks, "receive"))
    other.start()
    module.run_tasks(tasks, "drive")
    other.join()
    assert sorted(k for k, _ in ran) == list(range(7))
    assert {sims for _, sims in ran} <= {"drive", "receive"}


def test_a_failing_task_empties_the_queue_and_raises():
    import queue
    module = bench()
    tasks, ran = queue.SimpleQueue(), []

    def fails(sims):
        raise RuntimeError("deck failed")

    tasks.put(lambda sims: ran.append(1))
    tasks.put(fails)
    tasks.put(lambda sims: ran.append(3))
    with pytest.raises(RuntimeError):
        module.run_tasks(tasks, "drive")
    assert ran == [1] and tasks.empty()


def test_edge_tasks_start_with_the_longest_and_fill_the_results(monkeypatch):
    module = bench()
    calls = []

    def strobe_sweep(*args, codes, name, log):
        calls.append(name)
        return 2.1e-9, np.full(len(codes), 500e-12)

    def strobe_load_delta(*args, log):
        calls.append("strobe_load")
        return [0, 32, 63], np.array([10e-12, 11e-12, 12e-12])

    monkeypatch.setattr(module.blocks, "strobe_sweep", strobe_sweep)
    monkeypatch.setattr(module.blocks, "strobe_load_delta", strobe_load_delta)
    results, figures = {}, {}
    tasks = module.edge_tasks("channel.sp", 1.8, 1.8, ModelParams("tt", 1.8, 1.8, 27.0), figures, (13, 12), (2.1e-9, None), results)
    for task in tasks[:3]:
        task(("folder", "header", "netlist"))
    assert calls == ["strobe_load", "strobe_sweep_first", "strobe_sweep_second"]
    assert sorted(results) == ["strobe_load", "strobe_sweep_first", "strobe_sweep_second"]
    assert len(results["strobe_sweep_first"][1]) == len(module.sweep_halves()[0])
    assert len(results["strobe_sweep_second"][1]) == len(module.sweep_halves()[1])
    assert figures["strobe_load_delta_code32_ps"] == pytest.approx(11.0)
    assert len(tasks) == 6


# WRITE MARGIN SCAN

def ideal_write_params(sample_s=400e-12):
    """Four write levels 0.36 V apart, each line a 100 ps linear ramp, write Vrefs midway."""
    params = ModelParams(corner="test", vdd=1.8, vddq=1.8, temp_c=27, noise_v_rms=1e-7, jitter_s_rms=0)
    params.write_levels_v = [1.8, 1.44, 1.08, 0.72]
    ramp = list(np.clip(np.arange(40) * 5e-12 / 100e-12, 0, 1) * 0.36)
    params.write_fall_v = [[-x for x in ramp]] * 3
    params.write_rise_v = [ramp] * 3
    params.write_sample_s = sample_s
    params.write_vref_v = [[1.62] * 64, [1.26] * 64, [0.90] * 64]
    return params


def test_write_margin_scan_known_answer():
    scan = bench().write_margin_scan(ideal_write_params(300e-12), [0, 0, 0], shifts_ps=[-250, -150, 0, 100])
    assert list(scan) == [-250, -150, 0, 100]
    # 150 to 400 ps after the edge start the levels have settled
    assert scan[-150] == pytest.approx(0.36, abs=1e-3)
    assert scan[0] == pytest.approx(0.36, abs=1e-3)
    assert scan[100] == pytest.approx(0.36, abs=1e-3)
    # 50 ps after the edge start each line is half way, which closes the eye
    assert scan[-250] < 0


def test_write_margin_shift_moves_the_sampling_instant_itself():
    early = bench().write_margin_scan(ideal_write_params(300e-12), [0, 0, 0], shifts_ps=[-230])
    moved = eye.write_eye(ideal_write_params(70e-12), [0, 0, 0])
    assert early[-230] == pytest.approx(np.min(moved), abs=1e-5)
    assert early[-230] < 0.3


def test_write_margin_names_sign_the_shift():
    name = bench().write_margin_name
    assert name(-120) == "write_margin_early120ps_mv"
    assert name(0) == "write_margin_late000ps_mv"
    assert name(60) == "write_margin_late060ps_mv"


def test_write_margin_scan_of_a_garbled_set_fails():
    params = ideal_write_params()
    params.write_levels_v = [1.8, 1.44, 1.08]
    with pytest.raises(eye.EyeError):
        bench().write_margin_scan(params, [0, 0, 0], shifts_ps=[0])


def test_write_scan_is_read_back(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("write_margin_early020ps_mv = 61.0\nwrite_margin_late000ps_mv = 64.1\n"
                   "write_margin_late060ps_mv = 92.0\nmargin_dly00_mv = -8.0\n")
    assert plot_module().write_scan(log) == {-20: 61.0, 0: 64.1, 60: 92.0}


@pytest.mark.parametrize("text", ["write_margin_late060ps_mv = 92.0\n", "",
                                  "write_margin_late000ps_mv = 64.1\nwrite_margin_late000ps_mv = 60.0\n"])
def test_write_scan_without_its_sampling_instant_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        plot_module().write_scan(log)


# WRITE INPUT DELAY

def line_waves(delays, rise=40e-12):
    """The write deck's three lines, each crossing mid-swing `delays[k]` after the k-th edge of the sequence."""
    t = np.arange(0, blocks.WRITE_START + len(blocks.WRITE_SEQUENCE) * blocks.WRITE_PLATEAU, 1e-12)
    lines = [np.zeros_like(t) for _ in range(3)]
    before = 0
    for k, symbol in enumerate(blocks.WRITE_SEQUENCE):
        middle = blocks.WRITE_START + k * blocks.WRITE_PLATEAU + delays[k]
        for line in range(3):
            if (before > line) != (symbol > line):
                level = 1.8 * (symbol > line)
                ramp = np.clip((t - middle) / rise + 0.5, 0, 1)
                lines[line] = np.where(t >= middle - rise / 2, (1.8 - level) + (2 * level - 1.8) * ramp,
                                       lines[line])
        before = symbol
    return t, lines


def test_line_input_delay_known_answer():
    delays = [60e-12, 70e-12, 80e-12, 40e-12, 50e-12, 60e-12]
    t, lines = line_waves(delays)
    assert blocks.line_input_delay(t, lines, 1.8) == pytest.approx(np.mean(delays), abs=1e-12)
    t, lines = line_waves(delays[::-1])
    assert blocks.line_input_delay(t, lines, 1.8) == pytest.approx(np.mean(delays), abs=1e-12)


def test_line_input_delay_without_an_edge_fails():
    t, lines = line_waves([60e-12] * 6)
    lines[1] = np.zeros_like(t)
    with pytest.raises(blocks.BlockSimulationError):
        blocks.line_input_delay(t, lines, 1.8)


# SLICERS THAT DO NOT RESOLVE

def test_resolution_figures_name_each_slow_slicer():
    params = flat_params()
    params.slicer_clock_to_q_s = [300e-12, 300e-12, float("inf"), 300e-12, 300e-12, 640e-12]
    figures = bench().resolution_figures(params)
    assert [figures[f"slicer{k}_resolved"] for k in range(6)] == [1, 1, 0, 1, 1, 0]
    assert figures["slicers_unresolved"] == 2
    params.slicer_clock_to_q_s = [640e-12] + [300e-12] * 5
    assert bench().resolution_figures(params)["slicers_unresolved"] == 1


def test_resolution_figures_of_garbled_delays_fail():
    params = flat_params()
    params.slicer_clock_to_q_s = [300e-12] * 5 + [float("nan")]
    with pytest.raises(eye.EyeError):
        bench().resolution_figures(params)


def test_ramp_argument():
    model_bench = bench()
    assert model_bench.ramp_wanted(["--ramp", "yes"]) is True
    assert model_bench.ramp_wanted(["--ramp", "no"]) is False
    for argv in ([], ["--ramp"], ["--ramp", "maybe"], ["--ramp", "", "no"], ["yes", "--ramp"]):
        with pytest.raises(SystemExit):
            model_bench.ramp_wanted(argv)


def test_zq_search_levels_decide_as_the_model():
    params = ModelParams.load(TT)
    pullup, pulldown, full_step = bench().zq_search_levels(params)
    lane = LaneModel(params)
    assert [int(v > 0) for v in pullup] == [int(lane.zq_pullup_high(code)) for code in range(32)]
    for pu in (0, 15, 31):
        assert [int(v > 0) for v in pulldown[pu]] == [int(lane.zq_pulldown_high(pu, pd)) for pd in range(32)]
    assert 0.05 < full_step < params.vddq
