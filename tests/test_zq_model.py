import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import zq  # noqa: E402


def replica_log(pu=None, pd=None, offset="3.7e-3", settle="2.9e-8"):
    pu = pu or [300.0 - 3.5 * k for k in range(32)]
    pd = pd or [298.0 - 3.4 * k for k in range(32)]
    lines = ["Circuit: zq_replica resistance per code", "No. of Data Rows : 32"]
    for k in range(32):
        lines.append(f"replica_pu_ohm_{k} = {pu[k]}")
        lines.append(f"replica_pd_ohm_{k} = {pd[k]}")
    lines += [f"comp_offset_v = {offset}", f"zq_settle_s = {settle}"]
    return "\n".join(lines) + "\n"


def test_bits_lsb_first():
    assert zq.bits(13) == [1, 0, 1, 1, 0]
    assert zq.bits(16) == [0, 0, 0, 0, 1]
    assert zq.bits(31) == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("code", [-1, 32])
def test_bits_out_of_range(code):
    with pytest.raises(ValueError):
        zq.bits(code)


def test_figures_read_by_name():
    text = "x = 1\nnoise line\n  driver_pullup_ohm = 40.25  \nodt_ohm = 6.0e1\n"
    assert zq.figures(text, ["driver_pullup_ohm", "odt_ohm"]) == {"driver_pullup_ohm": 40.25, "odt_ohm": 60.0}


def test_figures_missing_name_fails():
    with pytest.raises(ValueError, match="odt_ohm"):
        zq.figures("driver_pullup_ohm = 40.2\n", ["driver_pullup_ohm", "odt_ohm"])


def test_figures_garbled_value_fails():
    with pytest.raises(ValueError, match="garbled"):
        zq.figures("odt_ohm = 6o.1\n", ["odt_ohm"])


def test_replica_figures_keep_code_order():
    result = zq.replica_figures(replica_log())
    assert result["replica_pu_ohm"][0] == 300.0
    assert result["replica_pu_ohm"][31] == pytest.approx(300.0 - 3.5 * 31)
    assert result["replica_pd_ohm"][13] == pytest.approx(298.0 - 3.4 * 13)
    assert result["comp_offset_v"] == pytest.approx(3.7e-3)
    assert result["zq_settle_s"] == pytest.approx(29e-9)


def test_replica_figures_missing_code_fails():
    text = replica_log().replace("replica_pd_ohm_17 =", "replica_pd_ohm_x17 =")
    with pytest.raises(ValueError, match="replica_pd_ohm_17"):
        zq.replica_figures(text)


def test_replica_figures_negative_resistance_fails():
    pu = [300.0 - 3.5 * k for k in range(32)]
    pu[5] = -pu[5]
    with pytest.raises(ValueError, match="pull-up"):
        zq.replica_figures(replica_log(pu=pu))


def test_signoff_paths_needed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RuntimeError):
        zq.signoff_paths()


def test_replica_deck_sweeps_every_code_and_reads_the_threshold():
    deck = zq.replica_deck("header.spice", "cells.spice", 1.8, 1.8)
    assert deck.splitlines()[0].startswith("zq_replica")
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "dc Vcode 0 31 1" in deck
    assert "comp_offset_v" in deck and "zq_settle_s" in deck


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    wrapper = folder / "ngspice"
    wrapper.write_text(f"#!/bin/sh\n{script}\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_measure_replica_reads_the_run(tmp_path, monkeypatch):
    log = tmp_path / "replica.log"
    log.write_text(replica_log())
    fake_ngspice(tmp_path, monkeypatch, f"cat {log}")
    result = zq.measure_replica(tmp_path / "run", 1.8, 1.8, "h.spice", "c.spice")
    assert result["replica_pd_ohm"][31] == pytest.approx(298.0 - 3.4 * 31)
    assert (tmp_path / "run" / "zq_replica_model.sp").read_text().startswith("zq_replica")


def test_measure_replica_failed_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such model'; exit 1")
    with pytest.raises(RuntimeError, match="failed"):
        zq.measure_replica(tmp_path / "run", 1.8, 1.8, "h.spice", "c.spice")


def test_measure_replica_missing_figures_fail(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'comp_offset_v = 0.0037'")
    with pytest.raises(ValueError, match="replica_pu_ohm_0"):
        zq.measure_replica(tmp_path / "run", 1.8, 1.8, "h.spice", "c.spice")
