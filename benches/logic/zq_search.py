import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim  # noqa: E402

SETTLE_CYCLES = 16


def search(pullup_high, pulldown_high, workdir, settle_cycles=SETTLE_CYCLES, settle_s=0.0):
    """Run zq_loop on given comparator decisions and return its codes and visits.

    pullup_high[pu] is the comparator output in the pull-up step. pulldown_high
    is either a list over pd codes or a 32 x 32 list indexed [pu][pd].
    """
    if len(pullup_high) != 32:
        raise ValueError("pullup_high needs 32 decisions")
    rows = pulldown_high if isinstance(pulldown_high[0], (list, tuple)) else [pulldown_high]
    if len(rows) not in (1, 32) or any(len(row) != 32 for row in rows):
        raise ValueError("pulldown_high needs 32 decisions, or 32 rows of them")
    request = {"pullup_high": [int(bool(x)) for x in pullup_high],
               "pulldown_high": [[int(bool(x)) for x in row] for row in rows]
               if len(rows) == 32 else [int(bool(x)) for x in rows[0]],
               "settle_cycles": settle_cycles, "settle_s": settle_s}
    return sim.run("zq_loop", ["zq_loop.sv"], "zq_cocotb", workdir, request)


def search_levels(pullup_v, pulldown_v, full_step_v, workdir, settle_cycles=SETTLE_CYCLES, settle_s=0.0):
    """zq_loop on the comparator's input levels (V above its threshold) rather than bare decisions,
    so that an unsettled node is worked out from the levels.

    pulldown_v is a 32 x 32 list indexed [pu][pd]; full_step_v is the step that settle_s was measured on.
    """
    if len(pullup_v) != 32 or len(pulldown_v) != 32 or any(len(row) != 32 for row in pulldown_v):
        raise ValueError("the levels need 32 pull-up values and 32 rows of 32 pull-down values")
    request = {"pullup_high": [int(v > 0) for v in pullup_v],
               "pulldown_high": [[int(v > 0) for v in row] for row in pulldown_v],
               "levels": {"pullup_v": [float(v) for v in pullup_v],
                          "pulldown_v": [[float(v) for v in row] for row in pulldown_v],
                          "full_step_v": float(full_step_v)},
               "settle_cycles": settle_cycles, "settle_s": settle_s}
    return sim.run("zq_loop", ["zq_loop.sv"], "zq_cocotb", workdir, request)


def main():
    parser = argparse.ArgumentParser(description="zq_loop search on comparator decisions from a file")
    parser.add_argument("decisions", help="JSON with pullup_high and pulldown_high")
    parser.add_argument("--workdir", default="build/zq_search")
    args = parser.parse_args()
    data = json.loads(Path(args.decisions).read_text())
    result = search(data["pullup_high"], data["pulldown_high"], args.workdir)
    print(json.dumps({key: result[key] for key in ("zq_pu", "zq_pd", "error", "cycles")}))


if __name__ == "__main__":
    main()
