import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STROBE_TB = ROOT / "benches" / "blocks" / "rx_strobe_tb.sp"
DEMUX_TB = ROOT / "benches" / "blocks" / "rx_demux_tb.sp"
SUFFIX = {"p": 1e-12, "n": 1e-9}


def value(text, params):
    text = text.strip().strip("{}")
    text = re.sub(r"(\d+(?:\.\d+)?)([pn])\b", lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", text)
    if not re.fullmatch(r"[\w\s.*+\-/()]+", text):
        raise ValueError(f"cannot read {text!r}")
    return eval(text, {"__builtins__": {}}, params)


def source_text(deck, name):
    lines = deck.splitlines()
    for i, line in enumerate(lines):
        if line.split()[:1] == [name]:
            text = line
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            return text
    raise ValueError(f"no source {name}")


def pulse(deck, name, params):
    body = re.search(r"pulse\((.*)\)", source_text(deck, name))
    if body is None:
        raise ValueError(f"{name} is not a pulse")
    fields = re.findall(r"\{[^}]*\}|\S+", body.group(1))
    return [value(f, params) for f in fields]


def level_after(deck, name, time, params):
    """Logic level of a PWL source (values vdd*0 or vdd*1) just after time."""
    body = re.search(r"pwl\((.*)\)", source_text(deck, name))
    if body is None:
        raise ValueError(f"{name} is not a PWL")
    fields = re.findall(r"\{[^}]*\}|\S+", body.group(1))
    if len(fields) % 2:
        raise ValueError(f"{name} has an odd number of PWL fields")
    points = [(value(t, params), value(v, {"vdd": 1.0})) for t, v in zip(fields[::2], fields[1::2])]
    level = points[0][1]
    for t, v in points:
        if t <= time:
            level = v
    return round(level)


def pulse_level(fields, time):
    start, rise, fall, width, period = fields[2:7]
    phase = (time - start) % period if time >= start else -1.0
    return int(rise <= phase <= rise + width)


def strobe_codes(deck, times):
    params = {"first_window": 5.5e-9, "window": 5e-9, "vdd": 1.0, "supply_step": 0.0, "sweep": 1}
    found = re.search(r"\.param window=(\S+) first_window=(\S+)", deck)
    if found is None:
        raise ValueError("window parameters missing")
    params["window"] = value(found.group(1), {})
    params["first_window"] = value(found.group(2), {})
    bits = [pulse(deck, f"Vsweep{b}", params) for b in range(6)]
    return [sum(pulse_level(bits[b], t) << b for b in range(6)) for t in times], params


def test_strobe_sweep_holds_each_code_through_its_measured_edges():
    deck = STROBE_TB.read_text()
    probe, params = strobe_codes(deck, [0.0])
    window, first = params["window"], params["first_window"]

    # measured edges run from 1.9 ns into a window until about 4.5 ns
    starts = [first + i * window + 1.9e-9 for i in range(64)]
    ends = [first + i * window + 4.6e-9 for i in range(64)]
    assert strobe_codes(deck, starts)[0] == list(range(64))
    assert strobe_codes(deck, ends)[0] == list(range(64))


def test_strobe_sweep_reader_sees_a_window_shifted_by_one():
    deck = STROBE_TB.read_text().replace("{first_window+1*window-50p}", "{first_window-50p}")
    window, first = 5e-9, 5.5e-9
    codes = strobe_codes(deck, [first + i * window + 2e-9 for i in range(8)])[0]
    assert codes != list(range(8))


def demux_expected(deck):
    params = {"vdd": 1.0}
    ckr = pulse(deck, "Vckr", params)
    ckf = pulse(deck, "Vckf", params)
    first_ckr = ckr[2] + ckr[3] / 2
    first_ckf = ckf[2] + ckf[3] / 2
    period = ckr[6]
    words = []
    for word in range(4):
        for bit in range(24):
            slicer, k = divmod(bit, 4)
            edge = (first_ckr if slicer < 3 else first_ckf) + (4 * word + k) * period
            words.append(level_after(deck, f"Vq{slicer}", edge + 0.3e-9, params))
    return words


def demux_listed(deck):
    found = re.search(r"compose expected values ([01 ]+)", deck)
    if found is None:
        raise ValueError("expected values missing")
    return [int(v) for v in found.group(1).split()]


def test_demux_expected_words_follow_the_slicer_sources():
    deck = DEMUX_TB.read_text()
    assert demux_listed(deck) == demux_expected(deck)


def test_demux_expected_words_catch_a_reversed_word():
    deck = DEMUX_TB.read_text()
    expected = demux_expected(deck)
    reversed_order = []
    for start in range(0, len(expected), 4):
        reversed_order += expected[start:start + 4][::-1]
    assert reversed_order != expected


def test_garbled_sources_fail():
    deck = DEMUX_TB.read_text()
    with pytest.raises(ValueError):
        level_after(deck.replace("Vq2 q2_source 0 pwl(", "Vq2 q2_source 0 pwl(0 "), "Vq2", 5e-9, {"vdd": 1.0})
    with pytest.raises(ValueError):
        pulse(deck, "Vmissing", {})
    with pytest.raises(ValueError):
        value("{__import__('os')}", {})
