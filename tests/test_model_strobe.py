import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

UI = blocks.UI
ARRIVAL = 2.1e-9
LONGEST = 1.7e-9                # longest rx_strobe delay the windows allow


def sine_record(lead=blocks.REPLAY_LEAD, step=blocks.EDGE_DT, period=blocks.CYCLE):
    """A pad record of a sine of the strobe's period, the complement its negative."""
    times = np.arange(int(round((blocks.STROBE_START + lead * blocks.CYCLE) / step)) + 1) * step
    true = 0.9 + 0.3 * np.sin(2 * np.pi * times / period)
    return times, true, 1.8 - true


def sweep_deck(codes, arrival=ARRIVAL, real_load=False):
    return blocks.strobe_sweep_deck("test", "header.spice", "cells.spice", 1.8, 1.8, codes, arrival, sine_record(),
                                    real_load=real_load)


def code_at(deck, time):
    code = 0
    for b in range(6):
        found = re.search(rf"^Vdly{b} \S+ 0 PWL\((.*)\)$", deck, re.MULTILINE)
        if found is None:
            raise ValueError(f"no PWL for dly{b}")
        values = [float(x) for x in found.group(1).split()]
        times, levels = values[0::2], values[1::2]
        code |= int(np.interp(time, times, levels) > 0.9) << b
    return code


def test_each_code_holds_from_its_measured_rise_to_the_ckf_of_its_fall():
    codes = [0, 31, 32, 63, 1, 62]
    deck, measured = sweep_deck(codes)
    for code, source_rise in zip(codes, measured):
        pad_rise = source_rise + ARRIVAL
        # the trim settles for two cycles before the measured rise enters the line
        for time in np.linspace(pad_rise - 2 * UI, pad_rise + UI + LONGEST, 40):
            assert code_at(deck, time) == code


def test_a_wrong_arrival_moves_the_changes_onto_measured_edges():
    codes = [0, 63, 0, 63]
    deck, measured = sweep_deck(codes, arrival=ARRIVAL - 2 * UI)
    seen = [code_at(deck, rise + ARRIVAL + UI + LONGEST) for rise in measured]
    assert seen != codes


def sweep_plot(codes, measured, delays):
    """Pad strobe and ckr/ckf edges for known delays: ckr `delay` after each pad rise, ckf after each fall."""
    t = np.arange(0, measured[-1] + 8e-9, 1e-12)
    rises = measured[0] - 3 * blocks.CYCLE + ARRIVAL + np.arange(len(codes) * 4 + 4) * blocks.CYCLE
    pad = np.full_like(t, -0.5)
    ckr = np.zeros_like(t)
    ckf = np.zeros_like(t)
    for k, rise in enumerate(rises):
        delay = delays[min(k // 4, len(codes) - 1)]
        pad[(t >= rise) & (t < rise + UI)] = 0.5
        ckr[(t >= rise + delay) & (t < rise + delay + UI)] = 1.8
        ckf[(t >= rise + UI + delay + 2e-12) & (t < rise + delay + 2 * UI)] = 1.8
    return {"time": t, "v(dqs_t)": pad, "v(dqs_c)": -pad, "v(ckr)": ckr, "v(ckf)": ckf}


def test_sweep_delays_known_answer():
    codes = [5, 40, 12]
    _, measured = sweep_deck(codes)
    delays = [400e-12, 900e-12, 500e-12]
    arrival, found = blocks.sweep_delays(sweep_plot(codes, measured, delays), codes, measured, ARRIVAL, 1.8, 1.8)
    assert arrival == pytest.approx(ARRIVAL, abs=2e-12)
    assert found == pytest.approx(np.array(delays) + 1e-12, abs=1.5e-12)


def test_sweep_without_its_pad_edges_fails():
    codes = [5, 40]
    _, measured = sweep_deck(codes)
    plot = sweep_plot(codes, measured, [400e-12, 900e-12])
    plot["v(dqs_t)"] = np.where(plot["time"] > measured[1], -0.5, plot["v(dqs_t)"])
    plot["v(dqs_c)"] = -plot["v(dqs_t)"]
    with pytest.raises(blocks.BlockSimulationError):
        blocks.sweep_delays(plot, codes, measured, ARRIVAL, 1.8, 1.8)


# CLOCK LOAD

def load_lines(text):
    lines = text.splitlines()
    bank = [line.split() for line in lines if line.split()[-1:] == ["rx_slicer_bank"]]
    demux = [line.split() for line in lines if line.split()[-1:] == ["rx_demux"]]
    strobes = [line.split() for line in lines if line.split()[-1:] == ["rx_strobe"]]
    return bank, demux, strobes


def test_sweep_decks_carry_the_lumped_load_alone():
    codes_deck, _ = blocks.strobe_codes_deck("test", "header.spice", "cells.spice", "channel.sp", 1.8, 1.8, 13, 13)
    deck, _ = sweep_deck([0, 63])
    for text in (codes_deck, deck):
        bank, demux, strobes = load_lines(text)
        assert not bank and not demux and len(strobes) == 1
        assert f"Cckr ckr 0 {blocks.LUMPED_CLOCK_LOAD}" in text and f"Cckf ckf 0 {blocks.LUMPED_CLOCK_LOAD}" in text


def test_load_deck_drives_the_bank_and_demultiplexer_from_a_second_receiver():
    deck, _ = sweep_deck([0, 32, 63], real_load=True)
    bank, demux, strobes = load_lines(deck)
    assert len(bank) == 1 and len(demux) == 1 and len(strobes) == 2
    lumped, real = strobes
    assert lumped[1:10] == real[1:10]          # same pads, ren and code lines
    assert lumped[10:12] == ["ckr", "ckf"] and real[10:12] == ["ckr_real", "ckf_real"]
    assert bank[0][8:10] == ["ckr_real", "ckf_real"] and bank[0][-3:-1] == ["vdd", "0"]
    assert demux[0][7:10] == ["ckr_real", "ckf_real", "ren"] and demux[0][-3:-1] == ["vdd", "0"]
    assert not [line for line in deck.splitlines() if line.startswith("C") and "_real" in line]


def test_load_bank_inputs_sit_between_thresholds():
    text = blocks.strobe_clock_load(1.8)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Vload")}
    assert levels["load_dq"] == pytest.approx(1.44)
    assert [levels[f"load_vref{k}"] for k in range(6)] == pytest.approx([1.62, 1.26, 0.9] * 2)
    # the high slicers decide low and the others high, each by at least 0.1 x VDDQ
    assert min(abs(levels["load_dq"] - levels[f"load_vref{k}"]) for k in range(6)) >= 0.18 - 1e-9


def test_load_deltas_known_answer_both_ways():
    codes = [0, 32, 63]
    _, measured = sweep_deck(codes)
    lumped = [400e-12, 700e-12, 1000e-12]
    for extra in ([10e-12, 12e-12, 14e-12], [14e-12, 12e-12, -3e-12]):
        plot = sweep_plot(codes, measured, lumped)
        real = sweep_plot(codes, measured, np.add(lumped, extra))
        plot["v(ckr_real)"], plot["v(ckf_real)"] = real["v(ckr)"], real["v(ckf)"]
        deltas = blocks.load_deltas(plot, codes, measured, ARRIVAL, 1.8, 1.8)
        assert deltas == pytest.approx(extra, abs=1e-12)


def test_load_deltas_without_the_real_copy_fail():
    codes = [0, 63]
    _, measured = sweep_deck(codes)
    with pytest.raises(KeyError):
        blocks.load_deltas(sweep_plot(codes, measured, [400e-12, 900e-12]), codes, measured, ARRIVAL, 1.8, 1.8)


def test_corrected_delays_interpolate_the_load_between_codes():
    delays = np.linspace(400e-12, 1000e-12, 64)
    corrected = blocks.corrected_delays(delays, [0, 32, 63], [10e-12, 12e-12, 20e-12])
    assert corrected[0] - delays[0] == pytest.approx(10e-12)
    assert corrected[16] - delays[16] == pytest.approx(11e-12)
    assert corrected[32] - delays[32] == pytest.approx(12e-12)
    assert corrected[63] - delays[63] == pytest.approx(20e-12)


@pytest.mark.parametrize("codes, deltas", [([0, 32], [1e-12, 2e-12]), ([32, 0, 63], [1e-12] * 3),
                                           ([0, 63], [1e-12, float("nan")]), ([0, 63], [1e-12]),
                                           ([0], [1e-12])])
def test_garbled_load_differences_fail(codes, deltas):
    with pytest.raises(ValueError):
        blocks.corrected_delays(np.zeros(64), codes, deltas)


# PAD RECORD AND REPLAY

def test_pad_record_ends_on_the_lead_and_keeps_the_waves():
    t = np.linspace(0, 30e-9, 3001)
    plot = {"time": t, "v(dqs_t)": 1e8 * t, "v(dqs_c)": 2.0 - 1e8 * t}
    times, true, complement = blocks.pad_record(plot)
    end = blocks.STROBE_START + blocks.REPLAY_LEAD * blocks.CYCLE
    assert times[-1] == pytest.approx(end) and np.diff(times) == pytest.approx(blocks.EDGE_DT)
    assert true == pytest.approx(1e8 * times) and complement == pytest.approx(2.0 - 1e8 * times)


def test_pad_record_of_a_run_that_ends_early_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(blocks.BlockSimulationError):
        blocks.pad_record({"time": t, "v(dqs_t)": t, "v(dqs_c)": t})


def replayed(record, stop, tmp_path):
    """The replay sources alone in ngspice, sampled every 10 ps."""
    deck = "replay test\n" + blocks.replay_sources(record) + "Rt dqs_t 0 1k\nRc dqs_c 0 1k\n"
    deck += (f".control\ntran 1p {stop:.4e} 0 10p\nlinearize v(dqs_t) v(dqs_c)\n"
             "write replay.raw v(dqs_t) v(dqs_c)\n.endc\n.end\n")
    return blocks.run(deck, "replay", tmp_path, ["replay.raw"], log=lambda message: None)[0]


def test_replay_follows_the_record_and_repeats_its_last_cycle(tmp_path):
    record = sine_record()
    end = record[0][-1]
    plot = replayed(record, end + 6 * blocks.CYCLE, tmp_path)
    t = plot["time"]
    expected = 0.9 + 0.3 * np.sin(2 * np.pi * t / blocks.CYCLE)
    assert np.max(np.abs(plot["v(dqs_t)"] - expected)) < 2e-3
    assert np.max(np.abs(plot["v(dqs_c)"] - (1.8 - expected))) < 2e-3
    assert t[-1] > end + 5 * blocks.CYCLE


def test_replay_repeats_the_last_cycle_of_a_record_that_changes(tmp_path):
    times, true, complement = sine_record()
    growth = 1 + times / times[-1]
    record = (times, 0.9 + (true - 0.9) * growth, 0.9 + (complement - 0.9) * growth)
    plot = replayed(record, times[-1] + 4 * blocks.CYCLE, tmp_path)
    t = plot["time"]
    late = t > times[-1]
    start = times[-1] - blocks.CYCLE
    expected = np.interp(start + (t[late] - start) % blocks.CYCLE, times, record[1])
    assert np.max(np.abs(plot["v(dqs_t)"][late] - expected)) < 2e-3
    # the last cycle swings twice as far as the first
    assert np.ptp(plot["v(dqs_t)"][late]) == pytest.approx(1.2, abs=0.05)


@pytest.mark.parametrize("garble", ["short", "uneven", "nan", "lengths", "off_cycle"])
def test_garbled_pad_records_fail(garble):
    times, true, complement = sine_record()
    if garble == "short":
        times, true, complement = times[:100], true[:100], complement[:100]
    elif garble == "uneven":
        times = times.copy()
        times[10] += 1e-12
    elif garble == "nan":
        true = true.copy()
        true[5] = np.nan
    elif garble == "lengths":
        complement = complement[:-1]
    else:
        times = times * 1.0013
    with pytest.raises(ValueError):
        blocks.replay_sources((times, true, complement))


def test_sweep_decks_replay_the_pads_without_drivers_or_channels():
    for deck, _ in (sweep_deck([0, 63]), sweep_deck([0, 32, 63], real_load=True)):
        lines = deck.splitlines()
        assert not [line for line in lines if line.split()[-1:] in (["tx_driver"], ["channel"], ["dram_read"])]
        assert [line.split()[:2] for line in lines if line.startswith("Breplay")] == [["Breplay_t", "dqs_t"],
                                                                                      ["Breplay_c", "dqs_c"]]
        pads = [line.split() for line in lines if line.split()[-1:] == ["pad_esd"]]
        assert [pad[1:3] for pad in pads] == [["dqs_t", "rx_dqs_t"], ["dqs_c", "rx_dqs_c"]]


def test_codes_deck_drives_the_pads_against_the_odt():
    deck, rises = blocks.strobe_codes_deck("test", "header.spice", "cells.spice", "channel.sp", 1.8, 1.8, 13, 13)
    drivers = [line.split() for line in deck.splitlines() if line.split()[-1:] == ["tx_driver"]]
    assert [driver[7] for driver in drivers] == ["odt_en", "odt_en"]
    assert [driver[18] for driver in drivers] == ["dqs_t", "dqs_c"]
    assert "Breplay" not in deck
    # the record's lead ends two cycles before the source stops
    assert len(rises) == blocks.REPLAY_LEAD + 2
    assert rises[blocks.REPLAY_LEAD] == pytest.approx(blocks.STROBE_START + blocks.REPLAY_LEAD * blocks.CYCLE)
