import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness  # noqa: E402
import sim  # noqa: E402

COLOURS = {"zq_pu": "tab:gray", "zq_pd": "tab:brown", "strobe": "tab:blue", "vref": "tab:orange",
           "framing": "tab:green", "recentre": "tab:purple", "write_vref": "tab:red"}


def main():
    parser = argparse.ArgumentParser(description="training trace of the controller on the lane model")
    parser.add_argument("--params", default=str(sim.ROOT / "tests" / "cases" / "model_params_tt.json"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        found = harness.train(args.params, folder)
    trace = [entry for entry in found["trace"] if not entry["step"].startswith("zq")]

    figure, (codes, counts) = plt.subplots(2, 1, sharex=True, figsize=(9, 5.5))
    for step, colour in COLOURS.items():
        entries = [entry for entry in found["trace"] if entry["step"] == step]
        if not entries:
            continue
        cycles = [entry["cycle"] / 100 for entry in entries]
        codes.plot(cycles, [entry["code"] for entry in entries], ".", color=colour, label=step)
        if step in dict.fromkeys(entry["step"] for entry in trace):
            counts.plot(cycles, [entry["count"] for entry in entries], ".", color=colour)
    codes.set_ylabel("code, or test index")
    codes.legend(ncol=4, fontsize=8)
    counts.set_ylabel("mismatches in the window")
    counts.set_xlabel("time from reset release (us)")
    figure.suptitle(f"training on the model, {Path(args.params).name}: {found['cycles'] / 100:.1f} us, "
                    f"dly {found['dly']}, vref {found['vref']} (benches/logic/plot_trace.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
