import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.rawfile import RawFileError, read, read_plots  # noqa: E402

DECK = ROOT / "tests" / "cases" / "rc_step.sp"
RESISTANCE = 1e3
CAPACITANCE = 1e-9
RAMP = 1e-9
TAU = RESISTANCE * CAPACITANCE


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw file reader cannot be tested")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def rc_output(t):
    # Response to a 1 ns linear ramp from 0 to 1 V, valid after the ramp
    return 1 - (TAU / RAMP) * np.expm1(RAMP / TAU) * np.exp(-t / TAU)


# TRANSIENT

@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_transient_matches_rc_answer(runs, name):
    plot = read(runs / name)
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    t = plot["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(20e-6)

    for when in (0.5 * TAU, TAU, 3 * TAU):
        assert measure.sample(t, plot["v(out)"], when) == pytest.approx(rc_output(when), abs=2e-4)

    late = t > 2 * RAMP
    assert np.allclose(plot["v(in)"][late], 1.0)
    expected_current = -(plot["v(in)"] - plot["v(out)"]) / RESISTANCE
    assert np.allclose(plot["i(v1)"], expected_current, atol=1e-8)
    assert plot["i(v1)"][late][0] < -0.9e-3


def test_binary_and_ascii_agree(runs):
    binary = read(runs / "rc_tran_binary.raw")
    ascii_plot = read(runs / "rc_tran_ascii.raw")
    for name in binary.names:
        assert np.allclose(binary[name], ascii_plot[name], rtol=1e-12, atol=1e-18)


def test_source_energy_charging_capacitor(runs):
    # A source that charges C to V through R delivers C*V^2, half stored and half lost in R
    plot = read(runs / "rc_tran_binary.raw")
    delivered = measure.energy(plot["time"], plot["v(in)"], plot["i(v1)"], 0, 20e-6)
    assert delivered == pytest.approx(CAPACITANCE * 1.0**2, rel=2e-3)


def test_lookup_aliases(runs):
    plot = read(runs / "rc_tran_binary.raw")
    assert plot["OUT"] is plot["v(out)"]
    assert plot["V1#branch"] is plot["i(v1)"]
    assert "v(out)" in plot and "out" in plot and "v(missing)" not in plot
    assert plot.scale is plot["time"]


def test_missing_vector_names_the_available_ones(runs):
    plot = read(runs / "rc_tran_binary.raw")
    with pytest.raises(KeyError, match=r"v\(nothere\).*time, v\(in\), v\(out\), i\(v1\)"):
        plot["v(nothere)"]


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_selected_vectors_only(runs, name):
    full = read(runs / name)
    plot = read(runs / name, vectors=["out", "V1#branch"])
    assert plot.names == ["time", "v(out)", "i(v1)"]
    assert np.array_equal(plot["v(out)"], full["v(out)"])
    assert np.array_equal(plot["i(v1)"], full["i(v1)"])
    with pytest.raises(KeyError, match=r"v\(nothere\).*available: time, v\(in\)"):
        read(runs / name, vectors=["v(out)", "v(nothere)"])


# AC

@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_complex_ac_at_corner_frequency(runs, name):
    plot = read(runs / name)
    assert plot.is_complex
    frequency = plot["frequency"]
    assert frequency.dtype == float
    assert frequency[-1] == pytest.approx(1 / (2 * np.pi * TAU), rel=1e-6)
    expected = 1 / (1 + 1j * 2 * np.pi * frequency * TAU)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)
    assert np.angle(plot["v(out)"][-1], deg=True) == pytest.approx(-45, abs=1e-3)


# SEVERAL PLOTS

@pytest.mark.parametrize("encoding", ["binary", "ascii"])
def test_several_plots_in_one_file(runs, tmp_path, encoding):
    joined = tmp_path / "joined.raw"
    joined.write_bytes((runs / f"rc_ac_{encoding}.raw").read_bytes()
                       + (runs / f"rc_tran_{encoding}.raw").read_bytes())
    plots = read_plots(joined)
    assert [p.plotname for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert read(joined).plotname == "Transient Analysis"
    assert read(joined, plot="ac").is_complex
    assert read(joined, plot=0).plotname == "AC Analysis"
    assert np.array_equal(plots[1]["v(out)"], read(runs / f"rc_tran_{encoding}.raw")["v(out)"])
    with pytest.raises(RawFileError, match="out of range"):
        read(joined, plot=5)
    with pytest.raises(RawFileError, match="matches 0"):
        read(joined, plot="noise")


def test_several_plots_without_a_transient_need_a_choice(runs, tmp_path):
    joined = tmp_path / "two_ac.raw"
    ac = (runs / "rc_ac_binary.raw").read_bytes()
    joined.write_bytes(ac + ac)
    with pytest.raises(RawFileError, match="choose one"):
        read(joined)


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="raw file not found"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(path)


def test_unknown_format(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("time,v(out)\n0,0\n1e-9,0.5\n")
    with pytest.raises(RawFileError, match="unknown format"):
        read(path)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_truncated_data(runs, tmp_path, name):
    data = (runs / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:-200])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_truncated_header(runs, tmp_path):
    data = (runs / "rc_tran_binary.raw").read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(data[:data.index(b"Variables:") + 5])
    with pytest.raises(RawFileError, match="truncated header"):
        read(path)


def test_garbled_point_count(runs, tmp_path):
    data = (runs / "rc_tran_binary.raw").read_bytes()
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    path = tmp_path / "garbled.raw"
    path.write_bytes(data[:start] + b"No. Points: many" + data[end:])
    with pytest.raises(RawFileError, match="garbled"):
        read(path)


def test_plot_without_points(runs, tmp_path):
    data = (runs / "rc_tran_binary.raw").read_bytes()
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    path = tmp_path / "stopped.raw"
    path.write_bytes(data[:start] + b"No. Points: 0" + data[end:data.index(b"Binary:\n") + 8])
    with pytest.raises(RawFileError, match="holds 0 points"):
        read(path)


def test_point_count_larger_than_data(runs, tmp_path):
    data = (runs / "rc_tran_binary.raw").read_bytes()
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    count = int(data[start + 11:end])
    path = tmp_path / "short.raw"
    path.write_bytes(data[:start] + f"No. Points: {count + 1}".encode() + data[end:])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_garbled_ascii_value(runs, tmp_path):
    text = (runs / "rc_tran_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    path = tmp_path / "garbled.raw"
    path.write_text(head + "Values:\n" + values.replace("e-", "x-", 1))
    with pytest.raises(RawFileError, match="garbled ASCII value"):
        read(path)
