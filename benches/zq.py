#!/usr/bin/env python3

import json
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from model import zq as zq_model  # noqa: E402

# LOOP TIMING
# zq_loop raises comp_clk settle_cycles + 1 clock cycles after it changes a code and reads
# comp_q two cycles later. 16 cycles cover the sense node's 30 ns settling and the divider
# tap's recovery from the previous decision's kick.
SETTLE_CYCLES = 16
CLOCK_PERIOD = 10e-9
CLOCK_DELAY = (SETTLE_CYCLES + 1) * CLOCK_PERIOD
CLOCK_HIGH = 2 * CLOCK_PERIOD
READ_AFTER = 2 * CLOCK_PERIOD - 1e-9
MID_CODE = 16

# BENCH SOURCES
R_LINE = 1000.0
R_CLOCK = 50.0
EDGE = 100e-12
CHANGE_AT = 2e-9
REFERENCE_OHM = 240.0
LINES = [f"zq_pu{b}" for b in range(5)] + [f"zq_pd{b}" for b in range(5)] + ["en", "pd_step"]


def log(message):
    print(f"# {message}", flush=True)


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"zq: {name} is not set; run through signoff")
    return value


def line_levels(state, vdd):
    """Voltage of each control line for a loop state (enabled, pd_step, pu code, pd code)."""
    enabled, pd_step, pu, pd = state
    levels = {}
    for b, bit in enumerate(zq_model.bits(pu)):
        levels[f"zq_pu{b}"] = bit * vdd
    for b, bit in enumerate(zq_model.bits(pd)):
        levels[f"zq_pd{b}"] = bit * vdd
    levels["en"] = int(bool(enabled)) * vdd
    levels["pd_step"] = int(bool(pd_step)) * vdd
    return levels


def step_pulse(before, after, change_at=CHANGE_AT):
    """PULSE parameters of a line that moves from one level to another once."""
    return f"{before:.4f} {after:.4f} {change_at:.4e} {EDGE:.1e} {EDGE:.1e} 1 2"


# COMPARISON DECK

def comparison_deck(header, netlist, vdd, vddq, initial):
    levels = line_levels(initial, vdd)
    text = [
        "zq_replica and zq_comp deciding at one loop step",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddq vddq 0 {vddq}",
        "",
        "* LOOP OUTPUTS",
        "* Each line moves from the previous step's level to this step's at 2 ns, through its driver's",
        "* resistance, and the comparator clock rises as many cycles later as the loop waits.",
    ]
    for name in LINES:
        text.append(f"V{name} {name}_src 0 PULSE({step_pulse(levels[name], levels[name])})")
        text.append(f"R{name} {name}_src {name} {R_LINE:g}")
    text += [
        f"Vclk clk_src 0 PULSE(0 {vdd} {CHANGE_AT + CLOCK_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
        f"{CLOCK_HIGH - EDGE:.4e} 1)",
        f"Rclk clk_src clk {R_CLOCK:g}",
        "",
        "* ZQ PAD AND REFERENCE",
        "Xpad zq zq_core vddq 0 pad_esd",
        f"Rreference zq 0 {REFERENCE_OHM:g}",
        "",
        "* REPLICA AND COMPARATOR",
        "Xreplica " + " ".join(LINES) + " zq mid sense half vddq 0 zq_replica",
        "Xcomp sense half clk q vdd 0 zq_comp",
        "Cq q 0 5f",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


class ComparisonRuns:
    """One ngspice session on the comparison deck; each decision is a transient from the
    previous step's settled state through the code change to the comparator's decision."""

    def __init__(self, workdir, vdd, vddq, header=None, netlist=None):
        header, netlist = zq_model.signoff_paths(header, netlist)
        self.workdir = pathlib.Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.vddq = vddq
        self.state = (0, 0, MID_CODE, MID_CODE)
        self.decisions = []
        deck = self.workdir / "zq_compare.sp"
        deck.write_text(comparison_deck(header, netlist, vdd, vddq, self.state))
        self.transcript = open(self.workdir / "zq_compare.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.workdir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, text):
        marker = "zq_command_done"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError("zq: ngspice closed its input") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(lines))
                raise RuntimeError("zq: ngspice ended during a comparison:\n" + "".join(lines[-20:]))
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.transcript.write(output)
        self.transcript.flush()
        for bad in ("Error", "error:", "aborted", "failed!", "Timestep too small"):
            if bad in output:
                raise RuntimeError(f"zq: ngspice run failed:\n{output[-2000:]}")
        return output

    def decide(self, pd_step, pu, pd):
        state = (1, pd_step, pu, pd)
        before = line_levels(self.state, self.vdd)
        after = line_levels(state, self.vdd)
        commands = [f"alter @V{name}[pulse] = [ {step_pulse(before[name], after[name])} ]" for name in LINES]
        stop = CHANGE_AT + CLOCK_DELAY + READ_AFTER
        before_clock = CHANGE_AT + CLOCK_DELAY - 1e-9
        commands += [
            f"tran 100p {stop:.4e}",
            "let q_end = v(q)[length(v(q)) - 1]",
            f"meas tran sense_at_clock find v(sense) at={before_clock:.4e}",
            f"meas tran half_at_clock find v(half) at={before_clock:.4e}",
            "let margin = sense_at_clock - half_at_clock",
            'echo "decision_q = $&q_end"',
            'echo "sense_minus_half = $&margin"',
        ]
        output = self.command("\n".join(commands))
        found = zq_model.figures(output, ["decision_q", "sense_minus_half"])
        q = found["decision_q"]
        if 0.1 * self.vdd < q < 0.9 * self.vdd:
            raise RuntimeError(f"zq: comparator output {q:.3f} V is not a logic level at pu {pu}, pd {pd}")
        decision = int(q > self.vdd / 2)
        self.state = state
        self.decisions.append({"step": "pd" if pd_step else "pu", "pu": pu, "pd": pd, "high": decision,
                               "sense_minus_half_mv": round(1e3 * found["sense_minus_half"], 3)})
        return decision

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.transcript.close()


# DRIVER AT THE CODES FOUND

def driver_deck(header, netlist, vdd, vddq, pu, pd):
    text = [
        "tx_driver pull-up, pull-down and ODT at VDDQ/2 at the ZQ codes",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddq vddq 0 {vddq}",
        f"Rhi vdd hi {R_LINE:g}",
        f"Rlo lo 0 {R_LINE:g}",
        "",
        "* CODES",
    ]
    for b, bit in enumerate(zq_model.bits(pu)):
        text.append(f"Rpu{b} {'hi' if bit else 'lo'} pu{b} {R_LINE:g}")
    for b, bit in enumerate(zq_model.bits(pd)):
        text.append(f"Rpd{b} {'hi' if bit else 'lo'} pd{b} {R_LINE:g}")
    codes = " ".join([f"pu{b}" for b in range(5)] + [f"pd{b}" for b in range(5)])
    text += [
        "",
        "* THREE SEGMENTS UP, THREE DOWN, AND ODT",
        f"Xdriver_up lo lo lo hi hi hi lo {codes} pad_up vdd vddq 0 tx_driver",
        f"Xdriver_down hi hi hi hi hi hi lo {codes} pad_down vdd vddq 0 tx_driver",
        f"Xodt hi hi hi lo lo lo hi {codes} pad_odt vdd vddq 0 tx_driver",
        f"Vpad_up pad_up 0 {vddq / 2}",
        f"Vpad_down pad_down 0 {vddq / 2}",
        f"Vpad_odt pad_odt 0 {vddq / 2}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let pullup = v(vddq) / 2 / i(Vpad_up)",
        "let pulldown = -v(vddq) / 2 / i(Vpad_down)",
        "let odt = v(vddq) / 2 / i(Vpad_odt)",
        'echo "driver_pullup_ohm = $&pullup"',
        'echo "driver_pulldown_ohm = $&pulldown"',
        'echo "odt_ohm = $&odt"',
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def measure_driver(workdir, vdd, vddq, pu, pd, header=None, netlist=None):
    header, netlist = zq_model.signoff_paths(header, netlist)
    workdir = pathlib.Path(workdir)
    deck = workdir / "zq_driver.sp"
    deck.write_text(driver_deck(header, netlist, vdd, vddq, pu, pd))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / "zq_driver.log").write_text(output)
    if result.returncode != 0 or "Error" in output:
        raise RuntimeError("zq: driver run failed\n" + "\n".join(output.splitlines()[-20:]))
    found = zq_model.figures(output, ["driver_pullup_ohm", "driver_pulldown_ohm", "odt_ohm"])
    for name, value in found.items():
        if not value > 0:
            raise RuntimeError(f"zq: {name} = {value} is not a resistance")
    return found


# SEARCH BY THE LOGIC

def search(workdir, vdd, vddq):
    """zq_loop under cocotb in Icarus, each comparison answered by a transistor run."""
    import sim
    request = {"workdir": str(pathlib.Path(workdir).resolve()), "vdd": vdd, "vddq": vddq,
               "header": env("SIGNOFF_HEADER"), "netlist": env("SIGNOFF_NETLIST"),
               "settle_cycles": SETTLE_CYCLES, "clock_delay_s": CLOCK_DELAY}
    return sim.run("zq_loop", ["zq_loop.sv"], "zq_cosim", pathlib.Path(workdir) / "logic", request)


def main():
    workdir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vddq = float(os.environ.get("SIGNOFF_VDDQ", vdd))
    log(f"corner {env('SIGNOFF_CORNER')} at {env('SIGNOFF_TEMP')} C, VDD {vdd} V, VDDQ {vddq} V, schematic")

    started = time.time()
    try:
        result = search(workdir, vdd, vddq)
    except Exception as error:
        raise SystemExit(f"zq: the search did not run: {error}")
    for visit in result["visits"]:
        log(f"{visit['step']} step at pu {visit['pu']:2d} pd {visit['pd']:2d}: comparator {visit['high']}"
            f" (sense {visit['sense_minus_half_mv']:+.2f} mV from the tap)")
    log(f"search took {result['cycles']} cycles and {time.time() - started:.0f} s")
    (workdir / "zq_search.json").write_text(json.dumps(result, indent=1) + "\n")

    if result["error"]:
        print(f"zq_pu_code = {result['replica_pu']}")
        print(f"zq_pd_code = {result['replica_pd']}")
        raise SystemExit("zq: zq_loop ended with the ZQ error, so the driver keeps its reset codes")

    pu, pd = result["zq_pu"], result["zq_pd"]
    print(f"zq_pu_code = {pu}")
    print(f"zq_pd_code = {pd}")
    try:
        driver = measure_driver(workdir, vdd, vddq, pu, pd)
    except RuntimeError as error:
        raise SystemExit(str(error))
    for name, value in driver.items():
        print(f"{name} = {value:.3f}")
    log(f"bench took {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
