#!/usr/bin/env python3
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def main():
    parser = argparse.ArgumentParser(description="Plot the read eye saved by the lane bench.")
    parser.add_argument("run", type=pathlib.Path, help="lane run folder holding read_eye.npz")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--title", default="read eye at the slicer input")
    args = parser.parse_args()

    data = np.load(args.run / "read_eye.npz")
    offset = data["offset"] * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for trace, symbol in zip(data["traces"], data["symbols"]):
        axis.plot(offset, trace, color=COLOURS[symbol], alpha=0.25, linewidth=0.6)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlabel("time from the sampling instant (ps)")
    axis.set_ylabel("slicer input (V)")
    heights = ", ".join(f"{value * 1e3:.0f}" for value in data["openings"])
    axis.set_title(f"{args.title}\ninner openings {heights} mV")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
