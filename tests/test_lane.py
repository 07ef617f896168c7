import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import lane  # noqa: E402
import lane_model  # noqa: E402
from model import dram, measure  # noqa: E402

VDD = 1.8
STEP = 5e-12
CKR_FIRST = 2e-9
PERIOD = 1.25e-9


def square(t, first_rise, period, high_fraction=0.5, edge=50e-12):
    phase = np.mod(t - first_rise, period)
    level = np.where(phase < high_fraction * period, VDD, 0.0)
    level = np.where(t < first_rise, 0.0, level)
    return np.convolve(level, np.ones(int(edge / STEP)) / int(edge / STEP), mode="same")


def read_wave(symbols, words):
    """Demultiplexer outputs for a planted decision stream, word 0 garbage."""
    t = np.arange(0, CKR_FIRST + (words + 1) * 4 * PERIOD, STEP)
    wave = {"time": t}
    wave["v(ckr)"] = square(t, CKR_FIRST, PERIOD)
    wave["v(ckf)"] = square(t, CKR_FIRST + PERIOD / 2, PERIOD)
    wave["v(rclk)"] = square(t, CKR_FIRST, 4 * PERIOD)
    garbage = np.random.default_rng(5).integers(0, 2, 24)
    for line in range(24):
        slicer, k = divmod(line, 4)
        level = np.full(t.shape, garbage[line] * VDD)
        for word in range(1, words + 1):
            ckf_phase = slicer >= 3
            symbol = symbols[8 * (word - 1) + 2 * k + int(ckf_phase)]
            above = symbol <= slicer % 3
            change = CKR_FIRST + word * 4 * PERIOD + 0.3e-9 + ckf_phase * PERIOD / 2
            level = np.where(t >= change, above * VDD, level)
        wave[f"v(rdata{line})"] = level
    return wave


# READ DECISIONS

def test_decisions_follow_planted_symbols():
    rng = np.random.default_rng(11)
    symbols = rng.integers(0, 4, 8 * 5)
    symbols[0], symbols[1] = 0, 3      # unequal even and odd, so a swapped phase shows
    got, bubbles, instants = lane.read_decisions(read_wave(symbols, 5), VDD, {"ren_rise": 1e-9})
    assert bubbles == 0
    assert list(got[:len(symbols)]) == list(symbols)
    assert instants[0] == pytest.approx(CKR_FIRST, abs=30e-12)
    assert instants[1] - instants[0] == pytest.approx(PERIOD / 2, abs=10e-12)


def test_decisions_drop_the_word_captured_at_ren():
    symbols = np.array([1, 2] * 4 + [3, 0] * 4 + [2, 1] * 4)
    got, _, _ = lane.read_decisions(read_wave(symbols, 3), VDD, {"ren_rise": 1e-9})
    assert list(got[:8]) == [1, 2] * 4


def test_decisions_need_a_running_rclk():
    wave = read_wave(np.zeros(16, dtype=int), 2)
    wave["v(rclk)"] = np.zeros_like(wave["time"])
    with pytest.raises(SystemExit, match="rclk"):
        lane.read_decisions(wave, VDD, {"ren_rise": 1e-9})


def test_decisions_missing_vector_fails():
    wave = read_wave(np.zeros(16, dtype=int), 2)
    del wave["v(rdata7)"]
    with pytest.raises(KeyError):
        lane.read_decisions(wave, VDD, {"ren_rise": 1e-9})


# WRITE ENERGY

def energy_wave(currents, pins=0.0):
    t = np.linspace(0, 200e-9, 2001)
    wave = {"time": t}
    for node in lane.SUPPLIES:
        wave[f"i(vs_{node})"] = np.full(t.shape, -currents.get(node, 0.0))
    wave["i(vs_vddq_dram)"] = np.full(t.shape, -currents.get("vddq_dram", 0.0))
    for name in lane.CLOCKS:
        wave[f"v({name}_src)"] = np.full(t.shape, VDD)
        wave[f"v({name})"] = np.zeros(t.shape)      # pin side must not be used
        wave[f"i(v{name})"] = np.full(t.shape, -pins)
    for name in lane.DATA_LINES:
        wave[f"v({name}_src)"] = np.zeros(t.shape)
        wave[f"i(v{name})"] = np.full(t.shape, -pins)
    return wave


def test_energy_split_known_currents():
    currents = {"vddq_drv": 10e-3, "vdd_drv": 1e-3, "vddq_drv_dqs": 5e-3, "vdd_mux": 2e-3,
                "vddq_dram": 8e-3, "vdd_rx": 3e-3, "vdd_rx_dqs": 1e-3}
    per_bit, split = lane.write_energy(energy_wave(currents, pins=1e-3), VDD, VDD, 20e-9, 180e-9, 448)
    window = 160e-9
    assert split["dq_driver"] == pytest.approx(11e-3 * VDD * window, rel=1e-6)
    assert split["strobe_pair"] == pytest.approx(5e-3 * VDD * window, rel=1e-6)
    assert split["dq_serialisers"] == pytest.approx(2e-3 * VDD * window, rel=1e-6)
    assert split["far_end_termination"] == pytest.approx(8e-3 * VDD * window, rel=1e-6)
    assert split["clock_and_data_inputs"] == pytest.approx(30 * 1e-3 * VDD * window, rel=1e-6)
    assert split["receiver_idle"] == pytest.approx(4e-3 * VDD * window, rel=1e-6)
    write_path = (11 + 5 + 2 + 8 + 30) * 1e-3 * VDD * window
    assert per_bit == pytest.approx(write_path / 448, rel=1e-6)


def test_energy_inputs_count_only_charge_pushed_in():
    wave = energy_wave({})
    t = wave["time"]
    pulse = np.where(np.mod(t, 10e-9) < 5e-9, -2e-3, 1e-3)      # out 2 mA, back 1 mA
    wave["i(vck800)"] = pulse
    _, split = lane.write_energy(wave, VDD, VDD, 0, 100e-9, 100)
    assert split["clock_and_data_inputs"] == pytest.approx(VDD * 2e-3 * 50e-9, rel=2e-2)


def test_energy_counts_sinking_supply_as_negative():
    per_bit, split = lane.write_energy(energy_wave({"vddq_dram": -8e-3}), VDD, VDD, 0, 100e-9, 100)
    assert split["far_end_termination"] < 0
    assert per_bit < 0


def test_energy_missing_supply_fails():
    wave = energy_wave({})
    del wave["i(vs_vddq_drv)"]
    with pytest.raises(KeyError):
        lane.write_energy(wave, VDD, VDD, 0, 100e-9, 100)


# BURST PIECES

def test_pieces_split_and_rejoin_a_burst():
    burst = np.arange(lane.PREFIX_SYMBOLS + lane.COUNTED)
    pieces = lane.split_burst(burst)
    share = lane.COUNTED // lane.PIECES
    assert [len(piece) for piece in pieces] == [lane.PREFIX_SYMBOLS + share] * lane.PIECES
    # each piece's prefix is the tail of the counted symbols before it
    assert list(pieces[1][:lane.PREFIX_SYMBOLS]) == list(burst[share:share + lane.PREFIX_SYMBOLS])
    assert list(lane.join_pieces(pieces)) == list(burst)


def test_pieces_rejoin_in_their_own_order():
    first, second = lane.split_burst(np.arange(lane.PREFIX_SYMBOLS + lane.COUNTED))
    swapped = lane.join_pieces([second, first])
    assert swapped[0] == lane.COUNTED // 2
    assert list(swapped) != list(lane.join_pieces([first, second]))


def test_pieces_start_on_whole_words():
    assert lane.piece_starts(256, 2) == [0, 128]
    assert lane.piece_starts(256, 4) == [0, 64, 128, 192]
    with pytest.raises(ValueError, match="whole-word"):
        lane.piece_starts(256, 3)
    with pytest.raises(ValueError, match="whole-word"):
        lane.piece_starts(200, 2)


def test_pieces_reject_a_wrong_burst():
    with pytest.raises(ValueError, match="expected"):
        lane.split_burst(np.arange(lane.PREFIX_SYMBOLS + lane.COUNTED - 1))
    with pytest.raises(ValueError, match="past its prefix"):
        lane.join_pieces([np.arange(40), np.arange(lane.PREFIX_SYMBOLS)])
    with pytest.raises(ValueError, match="no pieces"):
        lane.join_pieces([])


def test_piece_lines_sit_between_idle_lines():
    idle = [(0, 0, 0)] * (2 * lane.IDLE_WORDS_BEFORE)
    tail = [(9, 9, 9)] * (2 * lane.IDLE_WORDS_AFTER)
    body = [(k, k, k) for k in range((lane.PREFIX_SYMBOLS + lane.COUNTED) // 8)]
    lines = idle + body + tail
    share = (lane.PREFIX_SYMBOLS + lane.COUNTED // lane.PIECES) // 8
    second = lane.piece_lines(lines, lane.piece_starts()[1])
    lead = lane.IDLE_LINES
    assert second[:lead] == idle[:lead]
    assert second[lead:lead + share] == body[16:16 + share]
    assert second[lead + share:] == tail
    assert lane.piece_lines(lines, 0)[lead:lead + share] == body[:share]
    with pytest.raises(ValueError, match="past the end"):
        lane.piece_lines(lines[:-4], lane.piece_starts()[1])


# READ ENERGY

def read_energy_wave(currents):
    t = np.linspace(0, 200e-9, 2001)
    wave = {"time": t}
    for node in lane.READ_SUPPLIES:
        wave[f"i(vs_{node})"] = np.full(t.shape, -currents.get(node, 0.0))
    return wave


def test_read_energy_split_known_currents():
    currents = {"vddq_drv": 12e-3, "vddq_drv_dqs": 6e-3, "vddq_rx": 5e-3, "vdd_rx": 2e-3, "vdd_rx_dqs": 3e-3,
                "vdd_demux": 1e-3}
    split = lane.read_energy(read_energy_wave(currents), 1.8, 1.5, 40e-9, 120e-9)
    window = 80e-9
    assert split["dq_odt"] == pytest.approx(12e-3 * 1.5 * window, rel=1e-6)
    assert split["strobe_odt"] == pytest.approx(6e-3 * 1.5 * window, rel=1e-6)
    assert split["vref_dacs"] == pytest.approx(5e-3 * 1.5 * window, rel=1e-6)
    assert split["slicers"] == pytest.approx(2e-3 * 1.8 * window, rel=1e-6)
    assert split["strobe_receiver"] == pytest.approx(3e-3 * 1.8 * window, rel=1e-6)
    assert split["demux"] == pytest.approx(1e-3 * 1.8 * window, rel=1e-6)


def test_read_energy_parts_add_up_to_every_read_supply():
    currents = {node: (k + 1) * 1e-3 for k, node in enumerate(lane.READ_SUPPLIES)}
    split = lane.read_energy(read_energy_wave(currents), 1.8, 1.8, 0, 100e-9)
    assert sum(split.values()) == pytest.approx(sum(currents.values()) * 1.8 * 100e-9, rel=1e-6)


def test_read_energy_uses_each_rail_at_its_own_voltage():
    # VDD and VDDQ differ, so a swap of the rails shows as a factor of 1.2
    split = lane.read_energy(read_energy_wave({"vddq_drv": 10e-3, "vdd_rx_dqs": 10e-3}), 1.8, 1.5, 0, 100e-9)
    assert split["dq_odt"] == pytest.approx(1.5e-9, rel=1e-6)
    assert split["strobe_receiver"] == pytest.approx(1.8e-9, rel=1e-6)
    assert split["slicers"] == pytest.approx(0.0, abs=1e-18)


def test_read_energy_only_inside_the_window():
    wave = read_energy_wave({})
    t = wave["time"]
    wave["i(vs_vdd_demux)"] = np.where((t > 50e-9) & (t < 150e-9), -2e-3, 0.0)
    split = lane.read_energy(wave, 1.8, 1.8, 100e-9, 200e-9)
    assert split["demux"] == pytest.approx(2e-3 * 1.8 * 50e-9, rel=2e-2)


def test_read_energy_missing_supply_fails():
    wave = read_energy_wave({})
    del wave["i(vs_vddq_rx)"]
    with pytest.raises(KeyError):
        lane.read_energy(wave, 1.8, 1.8, 0, 100e-9)


# JOINED WAVEFORMS

def test_join_waveforms_keeps_each_run_as_it_was():
    first = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0]))
    second = (np.array([5.0, 6.0, 7.0]), np.array([3.0, 4.0, 5.0]))
    t, v, shifts = measure.join_waveforms([first, second], 0.5)
    assert list(shifts) == [0.0, -2.5]
    assert list(t) == [0.0, 1.0, 2.0, 2.5, 3.5, 4.5]
    assert measure.sample(t, v, 6.5 + shifts[1]) == pytest.approx(4.5)
    assert measure.sample(t, v, 0.5) == pytest.approx(0.5)


def test_join_waveforms_rejects_bad_input():
    good = (np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(ValueError, match="no waveforms"):
        measure.join_waveforms([], 1.0)
    with pytest.raises(ValueError, match="gap"):
        measure.join_waveforms([good], 0.0)
    with pytest.raises(ValueError, match="piece 1"):
        measure.join_waveforms([good, (np.array([0.0, 1.0]),)], 1.0)
    with pytest.raises(ValueError, match="points"):
        measure.join_waveforms([good, (np.array([0.0, 1.0]), np.array([1.0]))], 1.0)


# SAMPLING INSTANTS FOR THE MODEL

def test_after_edge_known_delays():
    delays = np.array([700e-12, 650e-12, 720e-12])
    first_edge = 10e-9
    instants = first_edge + (32 + np.arange(3)) * lane.UI + delays
    assert np.allclose(lane.after_edge(instants, first_edge, 32), delays, rtol=0, atol=1e-18)


def test_after_edge_counts_from_the_right_symbol():
    instants = 10e-9 + (32 + np.arange(3)) * lane.UI + 700e-12
    assert np.allclose(lane.after_edge(instants, 10e-9, 31), 700e-12 + lane.UI, rtol=0, atol=1e-18)
    assert np.all(lane.after_edge(instants, 10e-9 + 1e-9, 32) < 0)


# TRANSIENTS AT ONCE

def shell_job(name, command, folder):
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["sh", "-c", command], stdout=output, stderr=subprocess.STDOUT)
    return lane.Job(name, process, folder / f"{name}.raw", log, time.time())


def test_run_together_stops_the_others_when_one_fails(tmp_path):
    slow = shell_job("slow", "sleep 30", tmp_path)
    broken = shell_job("broken", "echo doAnalyses: TRAN failed; exit 1", tmp_path)
    started = time.time()
    with pytest.raises(SystemExit, match="broken run failed"):
        lane.run_together([slow, broken])
    assert time.time() - started < 10
    assert slow.process.poll() is not None


def test_run_together_fails_without_a_raw_file(tmp_path):
    quiet = shell_job("quiet", "true", tmp_path)
    with pytest.raises(SystemExit, match="quiet run failed"):
        lane.run_together([quiet])


# MODEL AGREEMENT

def ideal_params(spacing=0.36):
    from model.interface import ModelParams
    levels = [1.8 - spacing * k for k in range(4)]
    return ModelParams("tt", 1.8, 1.8, 27, read_levels_v=levels, read_step=[0.0, 1.0], edge_dt_s=5e-12)


def planted_eye(height, symbols=None):
    symbols = np.array([0, 1, 2, 3] * 8 if symbols is None else symbols)
    counted = np.arange(8, len(symbols))
    instants = np.full(len(counted), 0.5 * lane.UI)
    return lane.ReadEye(symbols, counted, instants, np.array([height] * 3), height, 0.6)


def test_model_error_is_zero_when_the_transistors_agree():
    height, error = lane.model_error(ideal_params(0.36), planted_eye(0.36))
    assert height == pytest.approx(0.36, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_model_error_catches_a_factor_of_two_both_ways():
    _, low = lane.model_error(ideal_params(0.36), planted_eye(0.72))
    _, high = lane.model_error(ideal_params(0.36), planted_eye(0.18))
    assert low == pytest.approx(50.0, abs=1e-6)
    assert high == pytest.approx(100.0, abs=1e-6)


def test_model_error_fails_without_every_level():
    with pytest.raises(ValueError):
        lane.model_error(ideal_params(), planted_eye(0.3, symbols=[0, 1] * 16))

# READ FRAMING

def framed_wave(sent, lead):
    """Demultiplexer outputs with the sent symbols from decision lead on."""
    stream = np.concatenate([np.zeros(lead, dtype=int), sent, np.zeros(8, dtype=int)])
    stream = np.concatenate([stream, np.zeros(-len(stream) % 8, dtype=int)])
    return read_wave(stream, len(stream) // 8)


def sent_burst(seed=3):
    return np.random.default_rng(seed).integers(0, 4, lane.PREFIX_SYMBOLS + 8)


def test_read_piece_takes_the_given_offset():
    sent = sent_burst()
    got, when, found, matched, _ = lane.read_piece(framed_wave(sent, 3), VDD, sent, {"ren_rise": 1e-9}, 3)
    assert list(got) == list(sent)
    assert found == 3 and matched == lane.PREFIX_SYMBOLS
    assert when[0] == pytest.approx(CKR_FIRST + 1.5 * PERIOD, abs=30e-12)


@pytest.mark.parametrize("offset", [2, 4])
def test_read_piece_shows_an_offset_one_off_as_errors(offset):
    sent = sent_burst()
    got, _, found, matched, _ = lane.read_piece(framed_wave(sent, 3), VDD, sent, {"ren_rise": 1e-9}, offset)
    assert found == 3
    assert matched < lane.PREFIX_SYMBOLS * 0.6
    assert np.count_nonzero(got != sent) > len(sent) // 3


def test_read_piece_offset_out_of_reach_fails():
    sent = sent_burst()
    wave = framed_wave(sent, 3)
    for offset in (-1, 40):
        with pytest.raises(SystemExit, match="framing offset"):
            lane.read_piece(wave, VDD, sent, {"ren_rise": 1e-9}, offset)


def test_read_framing_adds_the_preamble_edges_less_the_logic_lead():
    assert lane.read_framing(0) == 3
    assert lane.read_framing(5) == 8
    assert lane.read_framing(1) - lane.read_framing(0) == 1


def test_logic_bench_burst_lead_matches_the_lane():
    bench = type("Stand", (), {"framing": 0, "read_pattern": 0, "stored": [3, 2, 1], "inject": {}})()
    stream, lead = lane_model.Bench.burst_stream(bench)
    assert lead == lane.LOGIC_BURST_LEAD
    assert list(stream[lead:lead + 3]) == [3, 2, 1]


def test_dram_bench_preamble_matches_the_lane():
    sources = dram.read_sources([1, 2, 3, 0], 2e-9, 1.8, ui=lane.UI, park_cycles=lane.READ_PARK_CYCLES,
                                preamble_cycles=lane.READ_PREAMBLE_CYCLES)
    true_points, timing = np.array(sources[1]), sources[3]
    t = np.arange(0, timing["strobe_idle"], 1e-12)
    strobe = np.interp(t, true_points[:, 0], true_points[:, 1])
    first_rise = measure.crossings(t, strobe, 0.9, "rise")[0]
    edges = (timing["first_centre"] - first_rise) / lane.UI
    assert edges == pytest.approx(lane.read_framing(0) + lane.LOGIC_BURST_LEAD, abs=0.01)


def test_model_read_instant_known_latency():
    from model.interface import ModelParams
    params = ModelParams("tt", 1.8, 1.8, 27, read_strobe_s=2e-9, strobe_delay_s=[0.3e-9, 0.5e-9])
    assert lane.model_read_instant(params, 1, 0) == pytest.approx(0.5 * lane.UI + 2.5e-9 - lane.UI)
    assert lane.model_read_instant(params, 0, 0) == pytest.approx(0.5 * lane.UI + 2.3e-9 - lane.UI)
    assert lane.model_read_instant(params, 1, 1) == pytest.approx(0.5 * lane.UI + 2.5e-9)


def test_farthest_offset_in_both_orders():
    assert lane.farthest_offset(3, [3, 4]) == 4
    assert lane.farthest_offset(3, [4, 3]) == 4
    assert lane.farthest_offset(3, [1, 4]) == 1
    assert lane.farthest_offset(3, [4, 1]) == 1
    assert lane.farthest_offset(3, [3, 3]) == 3
    with pytest.raises(ValueError, match="no offsets"):
        lane.farthest_offset(3, [])


# SLICE NETLIST

def subckt_ports(text, name):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} ") or line == f".subckt {name}")
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def test_frontend_ports_match_the_lane():
    text = (ROOT / "circuits" / "lovpod_slice.sp").read_text()
    ports = subckt_ports(text, "lovpod_frontend")
    assert len(ports) == len(lane.FRONTEND)
    supplies = [(port, net) for port, net in zip(ports, lane.FRONTEND) if port.startswith("vdd")]
    assert ("vdd_rx_dqs", "vdd_rx_dqs") in supplies
    assert all(port == net for port, net in supplies)


def test_strobe_receiver_alone_on_its_supply():
    text = (ROOT / "circuits" / "lovpod_slice.sp").read_text()
    body = text.split(".subckt lovpod_frontend")[1].split(".ends lovpod_frontend")[0]
    users = [line.split()[0] for line in body.splitlines() if " vdd_rx_dqs " in f" {line} "
             and not line.startswith("+")]
    assert users == ["Xstrobe"]
    strobe = next(line for line in body.splitlines() if line.startswith("Xstrobe"))
    bank = next(line for line in body.splitlines() if line.startswith("Xbank"))
    assert strobe.split()[-3] == "vdd_rx_dqs"
    assert bank.split()[-3] == "vdd_rx"


# SAMPLING INSTANT

def test_instant_error_known_answer_both_orders():
    assert lane.instant_error(2602e-12, 2579e-12) == pytest.approx(23e-12)
    assert lane.instant_error(2579e-12, 2602e-12) == pytest.approx(23e-12)
    assert lane.instant_error(1e-9, 1e-9) == 0


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_instant_error_of_a_missing_instant_fails(value):
    with pytest.raises((ValueError, TypeError)):
        lane.instant_error(value, 2.5e-9)
    with pytest.raises((ValueError, TypeError)):
        lane.instant_error(2.5e-9, value)


# WRITE AGREEMENT

def test_line_changes_follow_the_thermometer():
    changes = lane.line_changes([0, 1, 3, 3, 2, 0])
    assert [list(c) for c in changes] == [[1, 5], [2, 5], [2, 4]]


def planted_lines(symbols, first, ui=lane.UI, skew=(0.0, 0.0, 0.0)):
    """Mid-swing crossings of each line at its changes, the edge of symbols[k] at first + k UI."""
    return [first + np.asarray(indices) * ui + skew[line] for line, indices in enumerate(lane.line_changes(symbols))]


def test_symbol_edges_known_answer():
    symbols = np.random.default_rng(4).integers(0, 4, 120)
    crossings = planted_lines(symbols, 9.1e-9, skew=(4e-12, -4e-12, 0.0))
    for nominal in (9.1e-9, 9.1e-9 - 2.3 * lane.UI, 9.1e-9 + 3.4 * lane.UI):
        edges = lane.symbol_edges(crossings, symbols, nominal)
        assert edges[0] == pytest.approx(9.1e-9, abs=3e-12)
        assert np.diff(edges) == pytest.approx(lane.UI)


def test_symbol_edges_of_other_symbols_fail():
    symbols = np.random.default_rng(4).integers(0, 4, 120)
    crossings = planted_lines(symbols, 9.1e-9)
    other = np.random.default_rng(5).integers(0, 4, 120)
    with pytest.raises(ValueError, match="meet"):
        lane.symbol_edges(crossings, other, 9.1e-9)
    with pytest.raises(ValueError):
        lane.symbol_edges(crossings[:2], symbols, 9.1e-9)


def ideal_write_params(spacing=0.36, input_delay=40e-12):
    from model.interface import ModelParams
    ramp = list(np.clip(np.arange(30) * 5e-12 / 100e-12, 0, 1) * spacing)
    return ModelParams("tt", 1.8, 1.8, 27, write_levels_v=[1.8 - spacing * k for k in range(4)],
                       write_fall_v=[[-x for x in ramp]] * 3, write_rise_v=[ramp] * 3, edge_dt_s=5e-12,
                       write_input_delay_s=input_delay)


def write_wave(symbols, first_crossing, spacing, input_delay=40e-12, lead=8):
    """Lines crossing at first_crossing + k UI and dq_far settling to its level 100 ps after each edge start."""
    carried = np.concatenate([np.zeros(lead, dtype=int), symbols])
    t = np.arange(0, first_crossing + (len(carried) + 4) * lane.UI, 2e-12)
    wave = {"time": t}
    for line in range(3):
        high = carried > line
        level = np.where(t < first_crossing, 0.0, 1.8 * high[np.clip(((t - first_crossing) // lane.UI).astype(int),
                                                                      0, len(carried) - 1)])
        wave[f"v(tx_t{line})"] = level
    starts = first_crossing - input_delay + np.arange(len(carried)) * lane.UI
    index = np.clip(((t - starts[0]) // lane.UI).astype(int), 0, len(carried) - 1)
    levels = 1.8 - spacing * carried
    before = levels[np.clip(index - 1, 0, None)]
    fraction = np.clip((t - starts[index]) / 100e-12, 0, 1)
    wave["v(dq_far)"] = np.where(t < starts[0], levels[0], before + (levels[index] - before) * fraction)
    return wave, starts[lead:]


def write_piece_samples(spacing_lane, spacing_model, after=350e-12):
    symbols = np.random.default_rng(6).integers(0, 4, lane.PREFIX_SYMBOLS + 64)
    wave, starts = write_wave(symbols, 8e-9, spacing_lane)
    dram_times = starts + after
    return lane.write_samples(ideal_write_params(spacing_model), wave, symbols, dram_times,
                              8e-9 - 2 * lane.UI, 1.8)


def test_write_samples_agree_on_one_channel():
    samples = write_piece_samples(0.36, 0.36)
    assert len(samples.symbols) == 64
    assert samples.instants == pytest.approx(np.full(64, 350e-12), abs=2e-12)
    assert samples.model == pytest.approx(samples.lane, abs=1e-3)
    openings, height, model_height, instant = lane.write_agreement([samples, samples])
    assert height == pytest.approx(0.36, abs=1e-3) and model_height == pytest.approx(0.36, abs=1e-3)
    assert instant == pytest.approx(350e-12, abs=2e-12)


def test_write_agreement_catches_a_factor_of_two_both_ways():
    _, height, model_height, _ = lane.write_agreement([write_piece_samples(0.36, 0.18)])
    assert model_height == pytest.approx(height / 2, abs=1e-3)
    _, height, model_height, _ = lane.write_agreement([write_piece_samples(0.18, 0.36)])
    assert model_height == pytest.approx(2 * height, abs=1e-3)


def test_write_samples_on_the_edge_close_the_model_eye_too():
    samples = write_piece_samples(0.36, 0.36, after=50e-12)
    _, height, model_height, _ = lane.write_agreement([samples])
    assert height < 0 and model_height == pytest.approx(height, abs=5e-3)


def test_write_samples_need_an_instant_for_every_symbol():
    symbols = np.random.default_rng(6).integers(0, 4, lane.PREFIX_SYMBOLS + 64)
    wave, starts = write_wave(symbols, 8e-9, 0.36)
    with pytest.raises(ValueError):
        lane.write_samples(ideal_write_params(), wave, symbols, starts[:-1] + 350e-12, 8e-9, 1.8)
    del wave["v(tx_t2)"]
    with pytest.raises(KeyError):
        lane.write_samples(ideal_write_params(), wave, symbols, starts + 350e-12, 8e-9, 1.8)


def test_write_agreement_without_pieces_fails():
    with pytest.raises(ValueError):
        lane.write_agreement([])


# RUN RECORD

def test_record_keeps_figures_and_notes(tmp_path):
    run_dir = tmp_path / "lane_ss_cold"
    log = run_dir / "spec" / "lane" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# corner ss_hot: vdd 1.71 V\nbit_errors = 0\nread_eye_height_mv = 187.0\nbroken line =\n")
    rows = lane.record(run_dir, tmp_path / "out.csv", "test run", 0)
    assert ("figure", "bit_errors", "0") in rows and ("figure", "read_eye_height_mv", "187.0") in rows
    assert ("note", "", "corner ss_hot: vdd 1.71 V") in rows and ("note", "", "broken line =") in rows
    text = (tmp_path / "out.csv").read_text()
    assert text.startswith("# written by benches/lane.py --record from test run") and "exit status 0" in text


def test_record_of_a_run_without_its_log_says_so(tmp_path):
    run_dir = tmp_path / "lane_ss_cold"
    run_dir.mkdir()
    (tmp_path / "lane_ss_cold.out").write_text("lane: ngspice read_a run failed\nSIGNOFF FAIL\n")
    rows = lane.record(run_dir, tmp_path / "out.csv", "test run", 1)
    assert rows[0] == ("note", "", f"0 command logs under {run_dir}")
    assert ("signoff", "", "SIGNOFF FAIL") in rows
    assert not [row for row in rows if row[0] == "figure"]


def test_record_of_a_model_run(tmp_path):
    run_dir = tmp_path / "ramp_tt"
    log = run_dir / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("ramp_eye_1e12_mv = 57.6\n")
    rows = lane.record(run_dir, tmp_path / "out.csv", "make ramp", 0)
    assert rows == [("figure", "ramp_eye_1e12_mv", "57.6")]
