#!/usr/bin/env python3
import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(margin_dly(\d+)_mv|dly_code|eye_1e12_read_mv) = (\S+)$")
WRITE_FIGURE = re.compile(r"^write_margin_(early|late)(\d+)ps_mv = (\S+)$")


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


def write_scan(log):
    """Write margin scan from a model bench's command log: {shift in ps: eye in mV}, with the unshifted point."""
    scan = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = WRITE_FIGURE.match(line.strip())
        if not match:
            continue
        shift = int(match.group(2)) * (-1 if match.group(1) == "early" else 1)
        if shift in scan:
            raise SystemExit(f"{log}: write margin at {shift} ps given twice")
        scan[shift] = float(match.group(3))
    if 0 not in scan or len(scan) < 2:
        raise SystemExit(f"{log}: no write margin scan through the DRAM's sampling instant")
    return scan


def main():
    parser = argparse.ArgumentParser(description="Plot the model bench's read and write margin scans.")
    parser.add_argument("logs", nargs="+", type=pathlib.Path, help="command.log of each corner's model run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--run", required=True, help="the run that made the logs, for the title")
    args = parser.parse_args()

    figure, (read_axis, write_axis) = plt.subplots(1, 2, figsize=(11, 4), dpi=100)
    for log in args.logs:
        scan, trained, height = read_scan(log)
        writes = write_scan(log)
        label = log.parent.name
        codes = sorted(scan)
        line, = read_axis.plot(codes, [scan[c] for c in codes], marker=".", label=label)
        read_axis.plot([trained], [height], "o", color=line.get_color(), markersize=8, fillstyle="none")
        shifts = sorted(writes)
        write_axis.plot(shifts, [writes[s] for s in shifts], marker=".", color=line.get_color(), label=label)
        write_axis.plot([0], [writes[0]], "o", color=line.get_color(), markersize=8, fillstyle="none")

    read_axis.set_xlabel("strobe delay code")
    read_axis.set_ylabel("read eye at 1e-12 (mV)")
    read_axis.set_title("read, Vrefs as trained (circles: trained code)", fontsize=10)
    write_axis.set_xlabel("shift of the DRAM's sampling instant (ps)")
    write_axis.set_ylabel("write eye at 1e-12 (mV)")
    write_axis.set_title("write, write Vrefs as trained (circles: forwarded strobe)", fontsize=10)
    for axis in (read_axis, write_axis):
        axis.set_ylim(bottom=-150)
        axis.axhline(0, color="black", linewidth=0.8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"margin scans, model with 4 mV rms noise and 6 ps rms jitter\n{args.run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": None})


if __name__ == "__main__":
    main()
