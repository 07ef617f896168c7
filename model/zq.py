import os
import pathlib
import re
import subprocess

ZQ_CODES = 32
REFERENCE_OHM = 240.0

# COMPARATOR TIMING
# The loop fires the comparator once per settled code. The divider tap needs about 80 ns
# to recover from a decision's kick, so decisions in a deck are never closer than 100 ns.
DECISION_PERIOD = 100e-9
CLOCK_HIGH = 5e-9
EDGE = 100e-12
R_CLOCK = 50.0
R_LINE = 1000.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def bits(code):
    if not 0 <= code < ZQ_CODES:
        raise ValueError(f"ZQ code {code} outside 0 to {ZQ_CODES - 1}")
    return [(code >> b) & 1 for b in range(5)]


def figures(text, names):
    """Values echoed as 'name = number' for each of names; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("figures missing from the run: " + ", ".join(missing))
    return found


def signoff_paths(header=None, netlist=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff")
    return header, netlist


def clock_source(name, node, vdd, start, period=DECISION_PERIOD):
    return (f"V{name} {node}_src 0 PULSE(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{CLOCK_HIGH - EDGE:.4e} {period:.4e})\nR{name} {node}_src {node} {R_CLOCK}\n")


# REPLICA CHARACTERISATION

def replica_deck(header, netlist, vdd, vddq, ramp_low_mv=-6.0, ramp_high_mv=14.0, ramp_cycles=80):
    ramp_start = 1e-9
    ramp_stop = ramp_start + ramp_cycles * DECISION_PERIOD
    step_at = 20e-9
    settle_stop = 400e-9
    lines = [
        "zq_replica resistance per code, comparator threshold and settling",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddq vddq 0 {vddq}",
        f"Rhi vdd hi {R_LINE:g}",
        f"Rlo lo 0 {R_LINE:g}",
        "",
        "* RESISTANCE PER CODE",
        "* zq and mid are held at VDDQ/2, and the pull-down current is what mid draws",
        "* beyond the matched pull-up.",
        "Vcode code 0 0",
    ]
    for b in range(5):
        weight = 2 ** b
        lines.append(f"Bbit{b} bit{b}_src 0 V = {vdd} * (floor((V(code) + 0.01) / {weight}) - "
                     f"2 * floor((V(code) + 0.01) / {2 * weight}))")
        lines.append(f"Rbit{b} bit{b}_src bit{b} {R_LINE:g}")
    code_nets = " ".join(f"bit{b}" for b in range(5))
    lines += [
        f"Xsweep {code_nets} {code_nets} hi lo zq_sweep mid_sweep sense_sweep half_sweep vddq 0 zq_replica",
        f"Vzq_sweep zq_sweep 0 {vddq / 2}",
        f"Vmid_sweep mid_sweep 0 {vddq / 2}",
        "",
        "* COMPARATOR THRESHOLD",
        "* zq ramps up through the threshold in the pull-up step, one decision every 100 ns.",
        f"Vzq_ramp zq_ramp 0 PWL(0 {vddq / 2 + ramp_low_mv / 1000:.6f} {ramp_start:.3e} "
        f"{vddq / 2 + ramp_low_mv / 1000:.6f} {ramp_stop:.4e} {vddq / 2 + ramp_high_mv / 1000:.6f})",
        f"Xramp hi hi hi hi lo hi hi hi hi lo hi lo zq_ramp mid_ramp sense_ramp half_ramp vddq 0 zq_replica",
        f"Xramp_comp sense_ramp half_ramp clk_ramp q_ramp vdd 0 zq_comp",
        clock_source("clk_ramp", "clk_ramp", vdd, ramp_start).rstrip(),
        "Cq_ramp q_ramp 0 5f",
        "",
        "* SETTLING AFTER A CODE STEP",
        "* The pull-up code steps from 0 to 31 against the 240 ohm reference and the pad's 250 fF.",
    ]
    for b in range(5):
        lines.append(f"Vstep{b} step{b}_src 0 PWL(0 0 {step_at:.3e} 0 {step_at + EDGE:.3e} {vdd})")
        lines.append(f"Rstep{b} step{b}_src step{b} {R_LINE:g}")
    step_nets = " ".join(f"step{b}" for b in range(5))
    lines += [
        f"Xstep {step_nets} lo lo lo lo lo hi lo zq_step mid_step sense_step half_step vddq 0 zq_replica",
        f"Rreference zq_step 0 {REFERENCE_OHM:g}",
        "Cpad zq_step 0 250f",
        "Xstep_comp sense_step half_step lo q_step vdd 0 zq_comp",
        "",
        ".control",
        "set num_threads=1",
        "dc Vcode 0 31 1",
        "let half_vddq = v(vddq)/2",
        "let replica_pu = half_vddq / i(Vzq_sweep)",
        "let replica_pd = half_vddq / (i(Vzq_sweep) - i(Vmid_sweep))",
        "let k = 0",
        "while k < 32",
        "  let pu = replica_pu[k]",
        "  let pd = replica_pd[k]",
        '  echo "replica_pu_ohm_$&k = $&pu"',
        '  echo "replica_pd_ohm_$&k = $&pd"',
        "  let k = k + 1",
        "end",
        f"tran 1n {ramp_stop + 10e-9:.4e}",
        f"let half_level = {vdd / 2}",
        "meas tran t_flip when v(q_ramp)=half_level rise=1 td=150n",
        f"let edge_flip = {ramp_start:.3e} + floor((t_flip - {ramp_start:.3e}) / {DECISION_PERIOD:.3e}) "
        f"* {DECISION_PERIOD:.3e} + {EDGE / 2:.3e}",
        "meas tran zq_flip find v(zq_ramp) at=$&edge_flip",
        f"let offset = zq_flip - {vddq / 2}",
        'echo "comp_offset_v = $&offset"',
        f"tran 100p {settle_stop:.3e}",
        f"meas tran sense_final find v(sense_step) at={settle_stop - 1e-9:.3e}",
        "let settle_level = sense_final - 0.5e-3",
        "meas tran t_settled when v(sense_step)=settle_level cross=last",
        f"let settle = t_settled - {step_at:.3e}",
        'echo "zq_settle_s = $&settle"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_replica(workdir, vdd=None, vddq=None, header=None, netlist=None):
    """Replica pull-up and pull-down at VDDQ/2 for all 32 codes, the comparator's
    threshold above VDDQ/2 (half-step offset included) and the sense node's settling,
    from one ngspice run on zq_replica and zq_comp at the corner of the header.

    Returns a dict whose keys are ModelParams fields: replica_pu_ohm, replica_pd_ohm
    (32 each), comp_offset_v and zq_settle_s."""
    header, netlist = signoff_paths(header, netlist)
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    vddq = float(vddq if vddq is not None else os.environ.get("SIGNOFF_VDDQ", vdd))
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "zq_replica_model.sp"
    deck.write_text(replica_deck(header, netlist, vdd, vddq))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / "zq_replica_model.log").write_text(output)
    if result.returncode != 0 or "Error" in output or "failed!" in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise RuntimeError(f"zq replica run failed in {workdir}\n{tail}")
    return replica_figures(output)


def replica_figures(text):
    names = ([f"replica_pu_ohm_{k}" for k in range(ZQ_CODES)]
             + [f"replica_pd_ohm_{k}" for k in range(ZQ_CODES)]
             + ["comp_offset_v", "zq_settle_s"])
    found = figures(text, names)
    pu = [found[f"replica_pu_ohm_{k}"] for k in range(ZQ_CODES)]
    pd = [found[f"replica_pd_ohm_{k}"] for k in range(ZQ_CODES)]
    for name, values in (("pull-up", pu), ("pull-down", pd)):
        if any(v <= 0 for v in values):
            raise ValueError(f"replica {name} resistance is not positive at every code")
    return {"replica_pu_ohm": pu, "replica_pd_ohm": pd,
            "comp_offset_v": found["comp_offset_v"], "zq_settle_s": found["zq_settle_s"]}
