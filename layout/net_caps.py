"""Wiring capacitance of nets in an extracted netlist, coupling counted as if to ground.

    python3 layout/net_caps.py build/extracted/rx_slicer_bank.spice dq ckr ckf
"""
import argparse
import pathlib
import re

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpna]?)f?$", re.I)


def value_of(text):
    found = VALUE.match(text)
    if found is None:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def net_caps(text, nets):
    """Sum of every capacitor on each net, in farads. A net with no capacitor at all fails."""
    totals = dict.fromkeys(nets, 0.0)
    touched = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        _, first, second, value = fields
        farads = value_of(value)
        for node in (first, second):
            if node in totals:
                totals[node] += farads
                touched.add(node)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    for net, farads in net_caps(args.netlist.read_text(), args.nets).items():
        print(f"{net}_wire_ff = {farads * 1e15:.1f}")


if __name__ == "__main__":
    main()
