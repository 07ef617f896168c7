import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import zq  # noqa: E402

FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    wrapper = folder / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name in ("FAKE_Q", "FAKE_FAIL", "FAKE_DRIVER", "FAKE_PU_HIGH_FROM", "FAKE_PD_LOW_FROM"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


# LINES AND DECKS

def test_line_levels_follow_the_codes():
    levels = zq.line_levels((1, 0, 13, 6), 1.8)
    assert [levels[f"zq_pu{b}"] for b in range(5)] == [1.8, 0.0, 1.8, 1.8, 0.0]
    assert [levels[f"zq_pd{b}"] for b in range(5)] == [0.0, 1.8, 1.8, 0.0, 0.0]
    assert (levels["en"], levels["pd_step"]) == (1.8, 0.0)
    levels = zq.line_levels((0, 1, 6, 13), 1.71)
    assert [levels[f"zq_pu{b}"] for b in range(5)] == [0.0, 1.71, 1.71, 0.0, 0.0]
    assert (levels["en"], levels["pd_step"]) == (0.0, 1.71)


def test_step_pulse_goes_from_before_to_after():
    fields = zq.step_pulse(0.0, 1.8).split()
    assert [float(x) for x in fields[:3]] == [0.0, 1.8, 2e-9]
    fields = zq.step_pulse(1.8, 0.0).split()
    assert [float(x) for x in fields[:2]] == [1.8, 0.0]


def test_comparison_deck_clock_waits_for_the_loop():
    deck = zq.comparison_deck("h.spice", "c.spice", 1.8, 1.8, (0, 0, 16, 16))
    assert deck.splitlines()[0].startswith("zq_replica")
    for name in zq.LINES:
        assert f"V{name} {name}_src 0 PULSE(" in deck
    clock = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    assert float(clock.split()[5]) == pytest.approx(2e-9 + 17 * 10e-9)
    assert "Rreference zq 0 240" in deck
    assert "Xcomp sense half clk q vdd 0 zq_comp" in deck


def test_driver_deck_sets_codes_and_segments():
    deck = zq.driver_deck("h.spice", "c.spice", 1.8, 1.8, 13, 6)
    lines = deck.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("Rpu")] == ["hi", "lo", "hi", "hi", "lo"]
    assert [line.split()[1] for line in lines if line.startswith("Rpd")] == ["lo", "hi", "hi", "lo", "lo"]
    assert "Xdriver_up lo lo lo hi hi hi lo " in deck
    assert "Xdriver_down hi hi hi hi hi hi lo " in deck
    assert "Xodt hi hi hi lo lo lo hi " in deck


# COMPARISON RUNS

def test_decisions_follow_the_comparator(fake_ngspice):
    runs = zq.ComparisonRuns(fake_ngspice, 1.8, 1.8, "h.spice", "c.spice")
    try:
        assert runs.decide(0, 14, 16) == 1
        assert runs.decide(0, 13, 16) == 0
        assert runs.decide(1, 13, 11) == 1
        assert runs.decide(1, 13, 12) == 0
    finally:
        runs.close()
    assert [d["high"] for d in runs.decisions] == [1, 0, 1, 0]
    assert [d["step"] for d in runs.decisions] == ["pu", "pu", "pd", "pd"]


def test_undecided_comparator_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_Q", "0.9")
    runs = zq.ComparisonRuns(fake_ngspice, 1.8, 1.8, "h.spice", "c.spice")
    try:
        with pytest.raises(RuntimeError, match="not a logic level"):
            runs.decide(0, 16, 16)
    finally:
        runs.close()


def test_failed_transient_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_FAIL", "1")
    runs = zq.ComparisonRuns(fake_ngspice, 1.8, 1.8, "h.spice", "c.spice")
    try:
        with pytest.raises(RuntimeError, match="failed"):
            runs.decide(0, 16, 16)
    finally:
        runs.close()


# DRIVER

def test_driver_figures(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_DRIVER", "39.5,41.25,61")
    found = zq.measure_driver(fake_ngspice, 1.8, 1.8, 13, 13, "h.spice", "c.spice")
    assert found == {"driver_pullup_ohm": 39.5, "driver_pulldown_ohm": 41.25, "odt_ohm": 61.0}


def test_driver_missing_figure_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_DRIVER", "39.5,41.25")
    with pytest.raises(ValueError, match="odt_ohm"):
        zq.measure_driver(fake_ngspice, 1.8, 1.8, 13, 13, "h.spice", "c.spice")


def test_driver_negative_resistance_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_DRIVER", "-39.5,41.25,61")
    with pytest.raises(RuntimeError, match="driver_pullup_ohm"):
        zq.measure_driver(fake_ngspice, 1.8, 1.8, 13, 13, "h.spice", "c.spice")


# WHOLE BENCH ON THE LOGIC

def run_bench(folder, **fake):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_VDDQ="1.8",
                       SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", SIGNOFF_HEADER="h.spice",
                       SIGNOFF_NETLIST="c.spice", **fake)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "zq.py")], env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("pu_edge, pd_edge", [(14, 12), (9, 23)])
def test_bench_prints_the_codes_the_logic_found(fake_ngspice, pu_edge, pd_edge):
    result = run_bench(fake_ngspice, FAKE_PU_HIGH_FROM=str(pu_edge), FAKE_PD_LOW_FROM=str(pd_edge))
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"zq_pu_code = {pu_edge - 1}\n" in result.stdout
    assert f"zq_pd_code = {pd_edge}\n" in result.stdout
    assert "odt_ohm = 60.300\n" in result.stdout
    assert result.stdout.count("step at pu") == 10


def test_bench_fails_on_the_zq_error(fake_ngspice):
    result = run_bench(fake_ngspice, FAKE_PU_HIGH_FROM="32")
    assert result.returncode != 0
    assert "zq_pu_code = " in result.stdout
    assert "ZQ error" in result.stderr
    assert "odt_ohm" not in result.stdout


def test_bench_fails_when_a_comparison_fails(fake_ngspice):
    result = run_bench(fake_ngspice, FAKE_FAIL="1")
    assert result.returncode != 0
    assert "ngspice run failed" in result.stderr
    assert "zq_pu_code" not in result.stdout
    assert "odt_ohm" not in result.stdout
