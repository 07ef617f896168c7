import argparse
import json
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE_PATH = Path("sky130hd") / "lovpod_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    pass


# CORNER PATHS
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slacks(text):
    """Worst slack in ns for each (corner, max or min) in report_checks output."""
    worst = {}
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReportError("no timing path in the corner report")
    for block in blocks:
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        slacks = [SLACK_LINE.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if not corner or not kind or len(slacks) != 1:
            raise ReportError("a path without exactly one corner, path type and slack")
        value = float(slacks[0].group(1))
        if (value < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"slack {value} is marked {slacks[0].group(2)}")
        key = (corner.group(1), kind.group(1))
        worst[key] = min(value, worst.get(key, value))
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in CHECKS if (corner, kind) not in worst]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))
    return worst


# DERATE
def derate_factors(sdc_text):
    """Design-wide derate factors of cell and net delays, early and late, from set_timing_derate lines."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        words = shlex.split(line)[1:]
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        values = [word for word in words if not word.startswith("-")]
        others = [word for word in words if word.startswith("-") and word[1:] not in sides + kinds]
        if len(sides) != 1 or len(values) != 1 or others:
            raise ReportError(f"unread derate line: {line.strip()}")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"unread derate line: {line.strip()}") from None
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(kind, sides[0])] = value
    return factors


def derate_pct(sdc_text):
    """The smallest derate on cell and net delays in %, late above 1 and early below; a swapped pair reads negative."""
    factors = derate_factors(sdc_text)
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for side in ("early", "late"):
            if (kind, side) not in factors:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
        margins.append(100 * (factors[(kind, "late")] - 1))
        margins.append(100 * (1 - factors[(kind, "early")]))
    return round(min(margins), 4)


# ROUTE AND DESIGN
def route_violations(metrics):
    """Violations left by the detailed router, from its own metrics."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ReportError("the route metrics have no violation count")
    return value


def design_figures(metrics):
    """Cell count, cell area and utilisation from the final metrics."""
    names = {"cell_count": "finish__design__instance__count__stdcell",
             "cell_area_um2": "finish__design__instance__area__stdcell",
             "utilization_pct": "finish__design__instance__utilization__stdcell"}
    figures = {}
    for name, key in names.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ReportError(f"the final metrics have no {key}")
        figures[name] = value
    figures["utilization_pct"] = round(100 * figures["utilization_pct"], 2)
    return figures


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None


def figures(work):
    reports = Path(work) / "reports" / STAGE_PATH
    logs = Path(work) / "logs" / STAGE_PATH
    slacks = worst_slacks(read_text(reports / "6_corners.rpt"))
    result = {f"{CHECKS[kind]}_slack_{corner}_ns": slacks[(corner, kind)] for corner in CORNERS for kind in CHECKS}
    result["derate_pct"] = derate_pct(read_text(reports / "6_corners.sdc"))
    result["route_violations"] = route_violations(read_metrics(logs / "5_2_route.json"))
    result.update(design_figures(read_metrics(logs / "6_report.json")))
    return result


def main():
    parser = argparse.ArgumentParser(description="flow bench: the controller through the stock OpenROAD flow")
    parser.add_argument("--read-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args()

    started = time.time()
    if not args.read_only:
        log = WORK.parent / "flow.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as stream:
            status = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            print(f"flow failed with status {status}, see {log}", file=sys.stderr)
            return 1
    try:
        result = figures(WORK)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    if not args.read_only:
        result["flow_minutes"] = round((time.time() - started) / 60, 2)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
