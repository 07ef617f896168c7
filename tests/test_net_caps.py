import pathlib
import subprocess
import sys

import pytest

from layout.net_caps import net_caps, value_of

ROOT = pathlib.Path(__file__).resolve().parents[1]

NETLIST = """* bank, extracted by Magic
.subckt bank dq ckr ckf vss
X0 a dq b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 ckf ckr 2e-15
Cw1 dq vss 10e-15
Cw2 ckr vss 3f
C3 dq ckf 0.5f
.ends bank
"""


def test_each_capacitor_counts_on_both_of_its_nets():
    caps = net_caps(NETLIST, ["dq", "ckr", "ckf"])
    assert caps["dq"] == pytest.approx(10.5e-15)
    assert caps["ckr"] == pytest.approx(5e-15)
    assert caps["ckf"] == pytest.approx(2.5e-15)


def test_units_and_exponents_read_alike():
    assert value_of("3f") == pytest.approx(3e-15)
    assert value_of("3e-15") == pytest.approx(3e-15)
    assert value_of("0.003p") == pytest.approx(3e-15)
    assert value_of("3fF") == pytest.approx(3e-15)


def test_a_net_without_capacitance_fails():
    with pytest.raises(ValueError, match="q0"):
        net_caps(NETLIST, ["dq", "q0"])


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        net_caps(NETLIST + "Cw9 dq vss\n", ["dq"])
    with pytest.raises(ValueError):
        net_caps(NETLIST + "Cw9 dq vss ten\n", ["dq"])


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "net_caps.py"), str(tmp_path / "none.spice"), "dq"],
                            capture_output=True, text=True)
    assert result.returncode != 0
