#!/usr/bin/env python3
import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(margin_dly(\d+)_mv|dly_code|eye_1e12_read_mv) = (\S+)$")


def read_scan(log):
    """Margin scan, trained delay code and the eye there, from a model bench's command log."""
    scan, found = {}, {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match.group(2) is None:
            found[match.group(1)] = float(match.group(3))
        else:
            scan[int(match.group(2))] = float(match.group(3))
    if not scan or len(found) != 2:
        raise SystemExit(f"{log}: no margin scan, trained delay code or read eye")
    return scan, int(found["dly_code"]), found["eye_1e12_read_mv"]


def main():
    parser = argparse.ArgumentParser(description="Plot the model bench's read eye against the strobe delay code.")
    parser.add_argument("logs", nargs="+", type=pathlib.Path, help="command.log of each corner's model run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for log in args.logs:
        scan, trained, height = read_scan(log)
        codes = sorted(scan)
        line, = axis.plot(codes, [scan[c] for c in codes], marker=".", label=log.parent.name)
        axis.plot([trained], [height], "o", color=line.get_color(), markersize=8, fillstyle="none")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_ylim(bottom=-150)
    axis.set_xlabel("strobe delay code")
    axis.set_ylabel("read eye at 1e-12 (mV)")
    axis.set_title("read eye against the strobe delay, Vrefs as trained (model)\n"
                   "circles: trained code; 4 mV rms noise, 6 ps rms jitter")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": None})


if __name__ == "__main__":
    main()
