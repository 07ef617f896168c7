#!/usr/bin/env python3
import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPAN_KEYS = ("from_c", "to_c", "read_v", "write_v")
LIMIT_MV = 60


def read_ramp(path):
    """Spans and trainings from the ramp.json that the model bench writes beside its command log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no ramp result")
    try:
        data = json.loads(path.read_text())
        spans, trainings = data["spans"], data["trainings"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: not a ramp result ({error})") from None
    if not spans or not trainings:
        raise SystemExit(f"{path}: the ramp holds no span or no training")
    for span in spans:
        if any(not isinstance(span.get(key), (int, float)) for key in SPAN_KEYS):
            raise SystemExit(f"{path}: a span lacks one of {SPAN_KEYS}")
    if len(spans) != len(trainings):
        raise SystemExit(f"{path}: {len(spans)} spans for {len(trainings)} trainings")
    return data


def main():
    parser = argparse.ArgumentParser(description="Plot the ramp's eye between retrainings against temperature.")
    parser.add_argument("ramp", type=pathlib.Path, help="ramp.json of a model run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--run", required=True, help="the run that made the result, for the title")
    args = parser.parse_args()
    data = read_ramp(args.ramp)
    spans, trainings = data["spans"], data["trainings"]

    figure, (eye_axis, code_axis) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [2.2, 1]})
    middles = [0.5 * (span["from_c"] + span["to_c"]) for span in spans]
    eye_axis.step(middles, [1e3 * span["read_v"] for span in spans], where="mid", label="read")
    eye_axis.step(middles, [1e3 * span["write_v"] for span in spans], where="mid", label="write")
    eye_axis.axhline(LIMIT_MV, color="black", linewidth=0.8, linestyle="--", label="specification")
    retrains = [t["temp_c"] for t in trainings if t["kind"] == "retrain"]
    bottom = min(0, min(1e3 * min(span["read_v"], span["write_v"]) for span in spans) - 10)
    eye_axis.plot(retrains, [bottom + 2] * len(retrains), "|", color="grey", markersize=8,
                  label="retraining")
    eye_axis.set_ylim(bottom=bottom)
    eye_axis.set_ylabel("worst eye at 1e-12\nbetween retrainings (mV)")
    eye_axis.grid(alpha=0.3)
    eye_axis.legend(fontsize=8, ncol=4, loc="center")

    temps = [t["temp_c"] for t in trainings]
    code_axis.step(temps, [t["codes"]["dly"] for t in trainings], where="post", label="strobe delay")
    code_axis.step(temps, [t["codes"]["zq_pu"] for t in trainings], where="post", label="ZQ pull-up")
    code_axis.step(temps, [t["codes"]["zq_pd"] for t in trainings], where="post", label="ZQ pull-down")
    code_axis.step(temps, [t["codes"]["write_vref"][1] for t in trainings], where="post", label="middle write Vref")
    code_axis.set_xlabel("junction temperature (C), ramp at 1 C/s")
    code_axis.set_ylabel("code")
    code_axis.grid(alpha=0.3)
    code_axis.legend(fontsize=8, ncol=4)
    figure.suptitle(f"ramp with retraining every 1.024 s, model with 4 mV rms noise and 6 ps rms jitter\n"
                    f"{args.run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": None})


if __name__ == "__main__":
    main()
