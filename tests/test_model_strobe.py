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


def sweep_deck(codes, arrival=ARRIVAL):
    return blocks.strobe_sweep_deck("test", "header.spice", "cells.spice", "channel.sp", 1.8, 1.8, 13, 13,
                                    codes, arrival)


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

def test_strobe_decks_carry_the_bank_and_demultiplexer_on_both_phases():
    codes_deck, _ = blocks.strobe_codes_deck("test", "header.spice", "cells.spice", "channel.sp", 1.8, 1.8, 13, 13)
    deck, _ = sweep_deck([0, 63])
    for text in (codes_deck, deck):
        lines = text.splitlines()
        bank = [line.split() for line in lines if line.split()[-1:] == ["rx_slicer_bank"]]
        demux = [line.split() for line in lines if line.split()[-1:] == ["rx_demux"]]
        assert len(bank) == 1 and len(demux) == 1
        assert bank[0][8:10] == ["ckr", "ckf"] and bank[0][-3:-1] == ["vdd", "0"]
        assert demux[0][7:10] == ["ckr", "ckf", "ren"] and demux[0][-3:-1] == ["vdd", "0"]
        # no lumped load left on either phase
        assert not [line for line in lines if line.startswith("C") and (" ckr " in line or " ckf " in line)]


def test_load_bank_inputs_sit_between_thresholds():
    text = blocks.strobe_clock_load(1.8)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Vload")}
    assert levels["load_dq"] == pytest.approx(1.44)
    assert [levels[f"load_vref{k}"] for k in range(6)] == pytest.approx([1.62, 1.26, 0.9] * 2)
    # the high slicers decide low and the others high, each by at least 0.1 x VDDQ
    assert min(abs(levels["load_dq"] - levels[f"load_vref{k}"]) for k in range(6)) >= 0.18 - 1e-9
