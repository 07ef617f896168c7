#!/usr/bin/env python3
# ngspice stand-in for the zq bench tests. The comparator is high in the pull-up step from
# code FAKE_PU_HIGH_FROM up, and in the pull-down step below code FAKE_PD_LOW_FROM.

import os
import re
import sys

ALTER = re.compile(r"alter @V(\w+)\[pulse\] = \[ (\S+) (\S+) ")


def code(levels, prefix):
    return sum(1 << b for b in range(5) if levels.get(f"{prefix}{b}", 0.0) > 0.5)


def pipe():
    levels = {}
    pu_high_from = int(os.environ.get("FAKE_PU_HIGH_FROM", "14"))
    pd_low_from = int(os.environ.get("FAKE_PD_LOW_FROM", "12"))
    for line in sys.stdin:
        line = line.strip()
        match = ALTER.match(line)
        if match:
            levels[match.group(1)] = float(match.group(3))
        elif line.startswith("tran") and os.environ.get("FAKE_FAIL"):
            print("Error: timestep too small", flush=True)
        elif line == 'echo "decision_q = $&q_end"':
            if levels.get("pd_step", 0.0) > 0.5:
                high = code(levels, "zq_pd") < pd_low_from
            else:
                high = code(levels, "zq_pu") >= pu_high_from
            print(f"decision_q = {os.environ.get('FAKE_Q', 1.8 if high else 0.0)}", flush=True)
        elif line == 'echo "sense_minus_half = $&margin"':
            print("sense_minus_half = 0.001", flush=True)
        elif line.startswith("echo "):
            print(line[5:].strip('"'), flush=True)
        elif line == "quit":
            return


def batch():
    values = os.environ.get("FAKE_DRIVER", "40.1,40.2,60.3").split(",")
    for name, value in zip(["driver_pullup_ohm", "driver_pulldown_ohm", "odt_ohm"], values):
        print(f"{name} = {value}")


if __name__ == "__main__":
    if "-p" in sys.argv:
        pipe()
    else:
        batch()
