import dataclasses
import json
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import expect
from analog import value
from lane_model import (BURST, CLOCK_NS, CONTROL, NOMINAL_VREF, OVERRIDE, OVERRIDE_TIMING, OVERRIDE_VREF_HIGH,
                        OVERRIDE_VREF_LOW, OVERRIDE_WRITE_VREF, OVERRIDE_ZQ, PRBS_ERRORS, PRBS_WORDS, RECAL_INTERVAL,
                        RETRAIN_INTERVAL, RETRAINS, SETTLE, STATUS, STEPS, TIMING, VREF_REFRESH, WRITE_VREF, ZQ_CODES,
                        Bench, CheckTimeout, with_dram_write_vrefs)
from model import mta
from model.interface import LaneModel, ModelParams

# TOLERANCES
ZQ_CODE_TOLERANCE = 1          # the comparator's half step is not exactly half a code
VREF_CODE_TOLERANCE = 2        # a window edge seen through 4 mV of noise in about 100 decisions
VREF_BIAS_CODES = 1.0          # trained code from the noise-free eye centre, which a code's rounding alone moves 0.5
DLY_HEIGHT_TOLERANCE = 0.15    # eye height at the trained dly against the best dly, as a fraction
WRITE_MARGIN_V = 0.03          # write threshold inside the noise-free write eye, each side
WRITE_CUT_TOLERANCE = 2        # codes from the visible centre of a cut eye, whose one edge noise draws in

TRAINING_LIMIT = 4000          # cycles, the specification's 40 us at 100 MHz
NO_EYE_LIMIT = 600 + 1700      # the sequencer's ZQ and strobe-step time-outs
SMALL_EYE_V = 0.12
FINER_STROBE = 0.7             # trim steps scaled, so one eye spans about 40 codes
PEAK_EARLY_DLY = 16            # leaves the slowly closing side of a mirrored eye room in the trim range
PEAK_OFFSET = 8                # dly codes between the tallest eye and the centre of the strobe window
FRAMING_ONLY = 0b00100
NOMINAL_VREF_BUS = sum(code << (6 * s) for s, code in enumerate(NOMINAL_VREF))
NEEDS_REFERENCE = ("framing", "rclk_sweep", "reset", "recal", "retrain", "slow_dac", "fractional", "write_vref",
                   "registers", "vref_refresh")
# Noise seed 6 once kept the last candidate of the tt scan, beside the steep side of the eye. In the deep
# dip the Vref edges move 3 to 6 codes out between the strobe window's centre and the kept dly.
RECENTRE_SHAPES = (("tt", "seed 6"), ("double_peak", "dip 0.06 at 0.6 UI"), ("deep_dip", "dip 0.08 at 0.6 UI"),
                   ("cut_top", "strobe 0.3 UI early"), ("flat", "ideal edge"))
CLEAN_WORDS = 16
# The write wave scaled about its middle and moved (V): eyes as at tt, eyes
# of 8 to 13 codes, and eyes moved until an end of the code range cuts one.
WRITE_SETS = ((1.0, 0.0), (0.5, 0.0), (0.4, 0.0), (0.6, -0.12), (1.0, 0.2))
# The top or bottom level pulled toward its neighbour, so one outer eye
# shrinks and moves while the other stays.
WRITE_SQUEEZES = ((0, 0.5), (2, 0.6))
WRITE_ONLY = 0b10000
READ_CODES_HELD = 0b01111
READ_STEPS = 0b01111
RECENTRE_HEIGHT = 0.93         # eye at the kept dly against the tallest inside the strobe window
RECENTRE_FLAT_MARGIN = 8       # dly codes from the kept dly to either end of a flat eye's window
RETRAIN_STEPS = 0b01100        # framing and re-centring from given codes
RETRAIN_DLY = 30
RETRAIN_LEAN = (3, -3, 3, -3, 3, -3)   # given Vrefs off the model's best codes at RETRAIN_DLY
REFRESH_DEFAULT = 200          # cycles, 2 us
REFRESH_ON = 8                 # cycles, 80 ns, against 22 ns for the DAC to come within half an LSB
ZQ_PERIOD = 12_800_000         # reset intervals in cycles, 128 ms and 1.024 s
RETRAIN_PERIOD = 102_400_000
RETRAIN_ZQ_INTERVAL = 600      # the intervals of case retrain, in cycles
RETRAIN_EVERY = 1500
RETRAIN_DRIFT = 1.06           # replica resistance after the drift
RETRAIN_STROBE_S = 20e-12      # strobe delay added by the drift, the top of its -40 to 105 C move
RETRAIN_ROUNDS = 40            # traffic rounds at most while waiting for two retrainings
LONG_WRITE_WORDS = 255


class Checks:
    def __init__(self):
        self.failed = []
        self.count = 0

    def __call__(self, condition, message):
        self.count += 1
        if not condition:
            self.failed.append(message)


def pack_vref(codes):
    return sum(c << (8 * s) for s, c in enumerate(codes[:4])), codes[4] | codes[5] << 8


async def set_codes(bench, found):
    low, high = pack_vref(found["vref"])
    await bench.write(OVERRIDE_VREF_LOW, low)
    await bench.write(OVERRIDE_VREF_HIGH, high)
    await bench.write(OVERRIDE_ZQ, found["zq_pu"] | found["zq_pd"] << 8)
    await bench.write(OVERRIDE_TIMING, found["dly"] | found["framing"] << 8)
    await bench.write(OVERRIDE_WRITE_VREF, sum(c << (8 * j) for j, c in enumerate(found["write_vref"])))


async def traffic(bench, words, write=True, reads=1):
    """One PRBS write burst and the reads that return it; (errors, words) of each read."""
    await bench.write(BURST, words | 1 << 8)
    if write:
        await bench.write(CONTROL, 1 << 3)
        await bench.wait_for(lambda: value(bench.dut.wen) == 1, 20, "write burst")
        await bench.wait_for(lambda: value(bench.dut.wen) == 0 and not bench.writing, words + 40,
                             "end of write burst")
    results = []
    for _ in range(reads):
        await bench.cycles(10)
        await bench.write(CONTROL, 1 << 4)
        await bench.wait_for(lambda: value(bench.dut.ren) == 1, 20, "read burst")
        await bench.wait_for(lambda: value(bench.dut.ren) == 0, words + 300, "end of read burst")
        await bench.cycles(12)
        results.append((await bench.read(PRBS_ERRORS), await bench.read(PRBS_WORDS)))
    return results


def code_checks(check, params, found, name, judge_dly=True):
    pu, pd = expect.zq_best(params)
    check(abs(found["zq_pu"] - pu) <= ZQ_CODE_TOLERANCE, f"{name}: zq_pu {found['zq_pu']}, model {pu}")
    check(abs(found["zq_pd"] - pd) <= ZQ_CODE_TOLERANCE, f"{name}: zq_pd {found['zq_pd']}, model {pd}")

    if judge_dly:
        best, tallest = expect.best_dly(params)
        height = expect.eye_height(params, found["dly"])
        check(height >= (1 - DLY_HEIGHT_TOLERANCE) * tallest,
              f"{name}: eye {height * 1e3:.0f} mV at dly {found['dly']}, {tallest * 1e3:.0f} mV at {best}")

    vref = expect.best_vref(params, found["dly"])
    for slicer in range(6):
        check(abs(found["vref"][slicer] - vref[slicer]) <= VREF_CODE_TOLERANCE,
              f"{name}: vref {slicer} {found['vref'][slicer]}, model {vref[slicer]}")

    quiet = dataclasses.replace(params, noise_v_rms=0.0, jitter_s_rms=0.0)
    symbols = expect.training_symbols()
    samples = LaneModel(quiet).write_samples(symbols)[8:]
    for j in range(3):
        threshold = params.write_vref_v[j][found["write_vref"][j]]
        top = samples[symbols[8:] <= j].min()
        bottom = samples[symbols[8:] > j].max()
        margin = min(top - threshold, threshold - bottom)
        check(margin >= WRITE_MARGIN_V, f"{name}: write vref {j} code {found['write_vref'][j]} "
                                        f"leaves {margin * 1e3:.0f} mV in the write eye")


# CASES

async def case_bringup(bench, check, params, name):
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    check(found["trained"], f"{name}: not trained, errors {found['errors']}")
    check(found["cycles"] <= TRAINING_LIMIT, f"{name}: training took {found['cycles']} cycles")
    code_checks(check, params, found, name)

    await set_codes(bench, found)
    for errors, words in await traffic(bench, CLEAN_WORDS):
        check(errors == 0 and words == CLEAN_WORDS, f"{name}: PRBS15 read-back {errors} errors in {words} words")
    bench.result[name] = {key: found[key] for key in ("zq_pu", "zq_pd", "vref", "dly", "framing",
                                                     "write_vref", "cycles", "step_cycles")}
    return found


def slowed_read(params, height_v):
    """The read edge slowed after its half-way point until the tallest eye is height_v."""
    step = np.asarray(params.read_step)
    half = int(np.argmax(step >= 0.5))
    index = np.arange(len(step))
    best, _ = expect.best_dly(params)

    def slowed(factor):
        source = np.where(index < half, index, half + (index - half) / factor)
        return dataclasses.replace(params, read_step=list(np.interp(source, index, step)))

    low, high = 1.0, 4.0
    for _ in range(12):
        middle = (low + high) / 2
        if expect.eye_height(slowed(middle), best) > height_v:
            low = middle
        else:
            high = middle
    return slowed(low)


async def case_small_eye(bench, check, params):
    """A 120 mV read eye, where only the nominal-threshold start finds the high slicers' window."""
    small = slowed_read(params, SMALL_EYE_V)
    bench.use(small)
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    check(found["trained"], f"small_eye: not trained, errors {found['errors']}")
    code_checks(check, small, found, "small_eye")
    best, tallest = expect.best_dly(small)
    bench.result["small_eye"] = {"dly": found["dly"], "eye_mv": round(expect.eye_height(small, found["dly"]) * 1e3),
                                 "best_dly": best, "best_eye_mv": round(tallest * 1e3), "vref": found["vref"]}


async def case_peak_offset(bench, check, params):
    """Eyes whose tallest point lies well before the centre of the strobe step's window
    (the read edge mirrored in time) and well after it (the set's own edge), on finer trim steps."""
    finer = expect.finer_strobe(params, FINER_STROBE)
    for name, shifted, early in (("peak_early", expect.mirrored_read(finer, PEAK_EARLY_DLY), True),
                                 ("peak_late", finer, False)):
        bench.reseed()
        bench.use(shifted)
        found = await bench.train(limit=TRAINING_LIMIT)
        check(found["trained"], f"{name}: not trained, errors {found['errors']}")
        best, _ = expect.best_dly(shifted)
        first, last = expect.strobe_window(found["trace"])
        offset = best - (first + last) / 2
        check((-offset if early else offset) >= PEAK_OFFSET,
              f"{name}: tallest eye at dly {best} against a strobe window from {first} to {last}")
        code_checks(check, shifted, found, name)
        bench.result[name] = {"dly": found["dly"], "best_dly": best, "window": [first, last],
                              "eye_mv": round(expect.eye_height(shifted, found["dly"]) * 1e3), "vref": found["vref"]}
    bench.use(params)


async def case_zq_range(bench, check, scale, name):
    bench.comparator.decide = bench.zq_decider(scale)
    reads_before = bench.read_bursts
    zq_before = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
    await bench.write(CONTROL, 1)
    await bench.wait_for(lambda: value(bench.dut.busy) == 1, 20, "sequencer start")
    await bench.wait_for(lambda: value(bench.dut.zq.done) == 1, 1000, "end of the ZQ search")
    await bench.cycles(50)
    status = await bench.read(STATUS)
    check(status >> 2 & 1, f"{name}: no ZQ error (status {status:#x})")
    check(not status & 1, f"{name}: sequencer still busy after the ZQ error")
    check((value(bench.dut.zq_pu), value(bench.dut.zq_pd)) == zq_before,
          f"{name}: driver codes moved from {zq_before}")
    check(bench.read_bursts == reads_before and value(bench.dut.training.step) == 0,
          f"{name}: training started after the ZQ error")
    bench.comparator.decide = bench.zq_decider(1.0)


async def case_no_eye(bench, check):
    bench.stuck = 1
    await bench.write(CONTROL, 1)
    await bench.wait_for(lambda: value(bench.dut.busy) == 1, 20, "sequencer start")
    started = bench.cycle
    await bench.wait_for(lambda: value(bench.dut.busy) == 0, NO_EYE_LIMIT + 200, "no-window flag")
    status = await bench.read(STATUS)
    check(status >> 3 & 1, f"no_eye: no-window flag not raised (status {status:#x})")
    check(not status >> 1 & 1, "no_eye: reported as trained")
    check(bench.cycle - started <= NO_EYE_LIMIT, f"no_eye: flag after {bench.cycle - started} cycles")
    bench.stuck = None


async def case_framing(bench, check, found):
    """Every framing offset found by the framing step, then a short burst read back at it."""
    for offset in list(range(16)) + [20]:
        bench.framing = offset
        await set_codes(bench, dict(found, framing=0))
        await bench.write(OVERRIDE, 0b10111)
        await bench.write(STEPS, FRAMING_ONLY)
        await bench.write(CONTROL, 1)
        await bench.wait_for(lambda: value(bench.dut.busy) == 1, 20, "sequencer start")
        await bench.wait_for(lambda: value(bench.dut.busy) == 0, 1000, "end of framing")
        codes = await bench.codes()
        if offset > 15:
            check(codes["errors"]["framing"], f"framing: offset {offset} out of reach but no framing error")
            continue
        check(codes["framing"] == offset and not codes["errors"]["framing"],
              f"framing: found {codes['framing']} for {offset}")

        # Two words never reach half full, so they arrive only by the drain.
        drained = bench.drained_words
        for errors, words in await traffic(bench, 2):
            check(errors == 0 and words == 2, f"framing: short burst at {offset} gave {words} words, "
                                              f"{errors} errors")
        # Below offset 8 the burst and its postamble fill only three entries.
        if offset < 8:
            check(bench.drained_words - drained == 2, f"framing: {bench.drained_words - drained} of the short "
                                                      f"burst's 2 words came by the drain at {offset}")
    bench.framing = 0
    await bench.write(STEPS, 0x1F)
    await bench.write(OVERRIDE, 0)


async def case_rclk_sweep(bench, check, found):
    """16 rclk phases over one clk period and three latencies, 10,080 words in all."""
    await set_codes(bench, found)
    await bench.write(OVERRIDE, 0b11111)
    bench.ideal_read = True
    words = 210
    checked = 0
    for step in range(16):
        bench.rclk_phase_ns = step * 10.0 / 16
        bench.rclk_latency_ns = (2.0, 9.0, 21.0)[step % 3]
        for errors, got in await traffic(bench, words, write=step == 0, reads=3):
            checked += got
            check(errors == 0 and got == words, f"rclk_sweep: phase step {step}, {got} words, {errors} errors")
        status = await bench.read(STATUS)
        check(not status >> 5 & 3, f"rclk_sweep: FIFO flags at phase step {step} (status {status:#x})")
    check(checked >= 10000, f"rclk_sweep: only {checked} words")
    bench.rclk_phase_ns = 0.0
    bench.rclk_latency_ns = 3.0
    bench.ideal_read = False
    await bench.write(OVERRIDE, 0)


async def case_reset_mid_training(bench, check, reference):
    await bench.write(CONTROL, 1)
    await bench.cycles(1300)
    await bench.reset()
    await ReadOnly()
    check(value(bench.dut.ren) == 0 and value(bench.dut.busy) == 0 and value(bench.dut.wen) == 0,
          "reset: bursts still running after reset")
    check(value(bench.dut.vref) == NOMINAL_VREF_BUS and value(bench.dut.dly) == 32,
          "reset: codes not back at their reset values")
    await bench.cycles(20)
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    check(found["trained"], f"reset: retraining failed, errors {found['errors']}")
    for key in ("zq_pu", "zq_pd", "dly", "framing", "vref", "write_vref"):
        check(found[key] == reference[key], f"reset: {key} {found[key]}, first training {reference[key]}")


async def case_recalibration(bench, check, params, reference):
    """Replica drifts during traffic: a requested search reaches the driver at idle, periodic ones
    only wait for the next retraining, and a failed search leaves the waiting codes alone."""
    changes = []
    await set_codes(bench, reference)
    await bench.write(OVERRIDE, 0b11110)
    await bench.write(RETRAIN_INTERVAL, 0)
    await bench.write(CONTROL, 1 << 1)
    await bench.wait_for(lambda: value(bench.dut.zq.done) == 1, 1000, "first ZQ search")

    async def watch_driver():
        before = None
        while True:
            await RisingEdge(bench.dut.clk)
            await ReadOnly()
            codes = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
            if before is not None and codes != before:
                changes.append({"codes": codes, "ren": value(bench.dut.ren), "wen": value(bench.dut.wen),
                                "tx": value(bench.dut.tx_busy)})
            before = codes

    watcher = cocotb.start_soon(watch_driver())
    settled = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
    bench.model.p.replica_pu_ohm = [r * RETRAIN_DRIFT for r in params.replica_pu_ohm]
    bench.model.p.replica_pd_ohm = [r * RETRAIN_DRIFT for r in params.replica_pd_ohm]
    await bench.write(RECAL_INTERVAL, 400)
    for _ in range(6):
        await traffic(bench, 48, reads=1)
    held = (value(bench.dut.zq.held_pu), value(bench.dut.zq.held_pd))
    check(value(bench.dut.zq.pending) == 1, "recal: no periodic search is waiting for a retraining")
    check(not changes and (value(bench.dut.zq_pu), value(bench.dut.zq_pd)) == settled,
          f"recal: the driver took periodic codes without a retraining {changes}")
    check(held != settled, f"recal: the periodic searches kept {held} after the drift")

    # a requested search goes to the driver at the next idle cycle
    await bench.write(RECAL_INTERVAL, 0)
    await bench.wait_for(lambda: value(bench.dut.zq.busy) == 0, 1000, "the last periodic search")
    updates = value(bench.dut.zq.update_count)
    await bench.write(CONTROL, 1 << 1)
    await traffic(bench, 48, reads=1)
    await bench.wait_for(lambda: value(bench.dut.zq.busy) == 0, 1000, "requested ZQ search")
    driver = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
    check(value(bench.dut.zq.update_count) == updates + 1
          and all(abs(a - b) <= ZQ_CODE_TOLERANCE for a, b in zip(driver, held)),
          f"recal: the requested search gave {driver} in {value(bench.dut.zq.update_count) - updates} copies, "
          f"the periodic ones {held}")
    await bench.write(RECAL_INTERVAL, 400)
    for change in changes:
        check(not (change["ren"] or change["wen"] or change["tx"]),
              f"recal: driver codes changed during a burst {change}")

    # Failing searches leave the driver and the waiting codes alone.
    await bench.wait_for(lambda: value(bench.dut.zq.pending) == 1, 2000, "a periodic search after the request")
    count = len(changes)
    held = (value(bench.dut.zq.held_pu), value(bench.dut.zq.held_pd))
    bench.comparator.decide = bench.zq_decider(3.0)
    for _ in range(4):
        await traffic(bench, 48, reads=1)
    status = await bench.read(STATUS)
    check(status >> 15 & 1, f"recal: failed search raised no error (status {status:#x})")
    check(len(changes) == count and (value(bench.dut.zq_pu), value(bench.dut.zq_pd)) == driver,
          "recal: driver codes moved after a failed search")
    check((value(bench.dut.zq.held_pu), value(bench.dut.zq.held_pd)) == held,
          "recal: a failed search replaced the codes waiting for a retraining")
    await bench.write(RECAL_INTERVAL, ZQ_PERIOD)
    await bench.write(RETRAIN_INTERVAL, RETRAIN_PERIOD)
    bench.comparator.decide = bench.zq_decider(1.0)
    bench.model.p.replica_pu_ohm = list(params.replica_pu_ohm)
    bench.model.p.replica_pd_ohm = list(params.replica_pd_ohm)
    watcher.cancel()


async def retrain_traffic(bench, words):
    """One PRBS write burst and its read, either of which may wait for a retraining; (errors, words)."""
    dut = bench.dut
    await bench.write(BURST, words | 1 << 8)
    await bench.write(CONTROL, 1 << 3)
    await bench.wait_for(lambda: value(dut.wen) == 1 and value(dut.tx_training) == 0, 4000, "write burst")
    await bench.wait_for(lambda: value(dut.tx_busy) == 0 and not bench.writing, words + 40, "end of write burst")
    await bench.cycles(10)
    await bench.write(CONTROL, 1 << 4)
    await bench.wait_for(lambda: value(dut.traffic_ren) == 1, 4000, "read burst")
    await bench.wait_for(lambda: value(dut.reading) == 0, words + 300, "end of read burst")
    await bench.cycles(12)
    return await bench.read(PRBS_ERRORS), await bench.read(PRBS_WORDS)


async def case_retrain(bench, check, params, reference):
    """Periodic ZQ searches and retrainings during traffic, with the intervals programmed short, after
    the replica and the strobe drifted. Reads and writes wait for a retraining, and the driver takes
    the periodic ZQ codes only as one starts."""
    drifted = dataclasses.replace(params, replica_pu_ohm=[r * RETRAIN_DRIFT for r in params.replica_pu_ohm],
                                  replica_pd_ohm=[r * RETRAIN_DRIFT for r in params.replica_pd_ohm],
                                  strobe_delay_s=[d + RETRAIN_STROBE_S for d in params.strobe_delay_s])

    # start-up from the reference codes, framing alone
    await set_codes(bench, reference)
    await bench.write(OVERRIDE, 0)
    await bench.write(STEPS, FRAMING_ONLY)
    start = await bench.train(limit=TRAINING_LIMIT)
    await bench.write(STEPS, 0x1F)
    check(start["trained"], f"retrain: start-up failed, errors {start['errors']}")

    blocked = []
    driver = []
    applied = []

    async def watch():
        before = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
        cycle = 0
        while True:
            await RisingEdge(bench.dut.clk)
            await ReadOnly()
            cycle += 1
            if value(bench.dut.zq_apply):
                applied.append(cycle)
            retraining = value(bench.dut.retraining)
            traffic_write = value(bench.dut.wen) and not value(bench.dut.tx_training)
            if retraining and (value(bench.dut.traffic_ren) or traffic_write):
                blocked.append(cycle)
            codes = (value(bench.dut.zq_pu), value(bench.dut.zq_pd))
            if codes != before:
                driver.append({"cycle": cycle, "codes": codes, "retraining": retraining,
                               "burst": value(bench.dut.ren) or value(bench.dut.tx_busy)})
            before = codes

    watcher = cocotb.start_soon(watch())
    bench.use(drifted)
    await bench.write(RECAL_INTERVAL, RETRAIN_ZQ_INTERVAL)
    await bench.write(RETRAIN_INTERVAL, RETRAIN_EVERY)
    rounds = 0
    for _ in range(RETRAIN_ROUNDS):
        rounds += 1
        errors, words = await retrain_traffic(bench, 48)
        check(errors == 0 and words == 48, f"retrain: round {rounds}, {errors} errors in {words} words")
        if await bench.read(RETRAINS) >= 2:
            break

    # a read asked for during a retraining waits for its end
    await bench.wait_for(lambda: value(bench.dut.retraining) == 1, RETRAIN_EVERY + 3000, "a retraining")
    await bench.write(CONTROL, 1 << 4)
    await bench.wait_for(lambda: value(bench.dut.traffic_ren) == 1, 4000, "the held read")
    check(value(bench.dut.retraining) == 0, "retrain: the held read started during the retraining")
    await bench.wait_for(lambda: value(bench.dut.reading) == 0, 400, "end of the held read")
    await bench.cycles(12)
    errors, words = await bench.read(PRBS_ERRORS), await bench.read(PRBS_WORDS)
    check(errors == 0 and words == 48, f"retrain: held read {errors} errors in {words} words")

    await bench.write(RETRAIN_INTERVAL, 0)
    await bench.write(RECAL_INTERVAL, 0)
    await bench.wait_for(lambda: value(bench.dut.retraining) == 0 and value(bench.dut.zq.busy) == 0, 4000,
                         "end of the last retraining")
    watcher.cancel()
    found = await bench.codes()
    retrains = await bench.read(RETRAINS)
    check(retrains >= 2, f"retrain: {retrains} retrainings in {rounds} traffic rounds")
    check(found["trained"] and not any(found["errors"].values()), f"retrain: status {found['status']:#x}")
    check(not blocked, f"retrain: traffic ran during a retraining at cycles {blocked[:4]}")
    check(driver, "retrain: the driver never took the drifted ZQ codes")
    for change in driver:
        check(change["cycle"] - 1 in applied and not change["burst"],
              f"retrain: driver codes changed outside the start of a retraining {change}")
    code_checks(check, drifted, found, "retrain", judge_dly=False)
    before, after = expect.eye_height(drifted, reference["dly"]), expect.eye_height(drifted, found["dly"])
    check(after >= before, f"retrain: eye {after * 1e3:.0f} mV at dly {found['dly']}, "
                           f"{before * 1e3:.0f} mV at the start-up dly {reference['dly']}")
    bench.result["retrain"] = {"retrains": retrains, "rounds": rounds, "dly": [reference["dly"], found["dly"]],
                               "zq": [found["zq_pu"], found["zq_pd"]], "vref": found["vref"],
                               "write_vref": found["write_vref"]}
    bench.use(params)
    await bench.write(RECAL_INTERVAL, ZQ_PERIOD)
    await bench.write(RETRAIN_INTERVAL, RETRAIN_PERIOD)


async def case_slow_dac(bench, check, params, reference):
    """Trained codes with the DAC at the slow set's time constant, same noise as bring-up."""
    bench.dacs.tau_s = params.scaled("slow").dac_tau_s
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    bench.dacs.tau_s = params.dac_tau_s
    check(found["trained"], "slow_dac: did not train")
    for slicer in range(6):
        check(abs(found["vref"][slicer] - reference["vref"][slicer]) <= 1,
              f"slow_dac: vref {slicer} {found['vref'][slicer]} against {reference['vref'][slicer]}")


async def case_registers(bench, check, found):
    # reset values
    await bench.reset()
    expected = {STEPS: 0x1F, OVERRIDE: 0, RECAL_INTERVAL: ZQ_PERIOD, RETRAIN_INTERVAL: RETRAIN_PERIOD,
                SETTLE: 0x0810, BURST: 0x110,
                OVERRIDE_TIMING: 0x20, OVERRIDE_WRITE_VREF: 0x202020, OVERRIDE_VREF_LOW: 0x28202028,
                OVERRIDE_VREF_HIGH: 0x2020,
                OVERRIDE_ZQ: 0x1010, VREF_REFRESH: REFRESH_DEFAULT}
    for address, wanted in expected.items():
        got = await bench.read(address)
        check(got == wanted, f"registers: {address:#x} resets to {got:#x}, not {wanted:#x}")

    # write and read back, two patterns each way
    writable = {STEPS: 0x1F, OVERRIDE: 0x1F, RECAL_INTERVAL: 0xFFFFFFFF, RETRAIN_INTERVAL: 0xFFFFFFFF,
                SETTLE: 0xFFFF, BURST: 0x3FF,
                OVERRIDE_TIMING: 0x0F3F, OVERRIDE_WRITE_VREF: 0x3F3F3F, OVERRIDE_VREF_LOW: 0x3F3F3F3F,
                OVERRIDE_VREF_HIGH: 0x3F3F,
                OVERRIDE_ZQ: 0x1F1F, VREF_REFRESH: 0xFFFF}
    for pattern in (0x5A5A5A5A, 0xA5A5A5A5):
        for address, mask in writable.items():
            await bench.write(address, pattern)
        for address, mask in writable.items():
            got = await bench.read(address)
            check(got == pattern & mask, f"registers: {address:#x} reads {got:#x} after {pattern:#x}")
    await bench.reset()

    # overrides reach the analog side
    overrides = {"zq_pu": 3, "zq_pd": 28, "vref": [1, 2, 3, 60, 61, 62], "dly": 45, "framing": 7,
                 "write_vref": [1, 50, 5]}
    await set_codes(bench, overrides)
    await bench.write(OVERRIDE, 0x1F)
    await bench.cycles(2)
    await ReadOnly()
    vref = value(bench.dut.vref)
    check([(vref >> (6 * s)) & 63 for s in range(6)] == overrides["vref"], "registers: vref override")
    check((value(bench.dut.zq_pu), value(bench.dut.zq_pd)) == (3, 28), "registers: zq override")
    check(value(bench.dut.dly) == 45, "registers: dly override")
    write_vref = value(bench.dut.write_vref)
    check([(write_vref >> (6 * j)) & 63 for j in range(3)] == [1, 50, 5], "registers: write vref override")
    timing = await bench.read(TIMING)
    check(timing == 45 | 7 << 8, f"registers: TIMING reads {timing:#x}")
    write_codes = await bench.read(WRITE_VREF)
    check(write_codes == 1 | 50 << 8 | 5 << 16, f"registers: WRITE_VREF reads {write_codes:#x}")
    zq = await bench.read(ZQ_CODES)
    check(zq & 0x1F1F == 3 | 28 << 8, f"registers: ZQ_CODES reads {zq:#x}")
    await bench.write(OVERRIDE, 0)

    # PRBS errors against injected symbol errors
    await set_codes(bench, found)
    await bench.write(OVERRIDE, 0x1F)
    words = 24
    for injected in ({}, {100: None}, {40: None, 200: None, 300: None}):
        await traffic(bench, words, reads=0)
        stored = list(bench.stored)
        bench.inject = {index: (stored[index] + 1) % 4 if stored[index] != 1 else 0 for index in injected}
        received = list(stored)
        for index, symbol in bench.inject.items():
            received[index] = symbol
        (errors, got), = await traffic(bench, words, write=False)
        expected_errors = prbs_errors(received[:16 * words], 15)
        check(got == words and errors == expected_errors,
              f"registers: PRBS count {errors} in {got} words, {expected_errors} expected for "
              f"{len(injected)} injected errors")
        if injected:
            check(errors > 0, "registers: injected errors not counted")
        bench.inject = {}
    await bench.write(OVERRIDE, 0)


def prbs_errors(symbols, order):
    bits, _ = mta.decode(symbols)
    tap = mta.PRBS_TAPS[order]
    return sum(bits[n] != bits[n - order] ^ bits[n - tap] for n in range(order, len(bits)))


async def case_lost_strobe(bench, check):
    """The strobe stops in the strobe sweep (FIFO underflow), or never starts (time-out)."""
    original = bench.receive

    async def stops(ren_rise_s):
        words = {"left": 40}
        decisions = bench.decisions

        def counted(stream, edges, first):
            words["left"] -= 1
            return decisions(stream, edges, first)
        bench.decisions = counted
        task = cocotb.start_soon(original(ren_rise_s))
        while words["left"] > 0:
            await Timer(5, unit="ns")
        task.cancel()
        bench.decisions = decisions
        bench.rclk_running = False

    async def never(ren_rise_s):
        bench.rclk_running = False

    for name, receive, flag, step in (("underflow", stops, 6, None), ("timeout", never, 7, 1)):
        bench.receive = receive
        await bench.write(CONTROL, 1)
        await bench.wait_for(lambda: value(bench.dut.busy) == 1, 20, "sequencer start")
        await bench.wait_for(lambda: value(bench.dut.busy) == 0, 3000, f"{name} flag")
        status = await bench.read(STATUS)
        check(status >> flag & 1, f"lost_strobe: no {name} flag (status {status:#x})")
        if step is not None:
            check((status >> 8) & 7 == step, f"lost_strobe: time-out in step {(status >> 8) & 7}")
        bench.receive = original
        await bench.reset()


async def case_fractional_edges(bench, check, params, reference):
    """An eye without ISI and each slicer's ideal threshold 0.15 or 0.85 of a code past a DAC code."""
    half = int(np.argmax(np.asarray(params.read_step) >= 0.5))
    step = [0.0] * half + [1.0] * (len(params.read_step) - half)
    flat = dataclasses.replace(params, read_step=step, slicer_offset_v=[0.0] * 6)
    levels = params.read_levels_v
    wanted = []
    offsets = []
    for slicer in range(6):
        j = slicer % 3
        centre = (levels[j] + levels[j + 1]) / 2
        start = NOMINAL_VREF[slicer]
        fraction = (0.15, 0.85)[slicer % 2]
        dac = np.interp(start + fraction, np.arange(64), params.dac_v[slicer])
        offsets.append(centre - dac)
        wanted.append(start + (slicer % 2))
    flat.slicer_offset_v = offsets
    bench.use(flat)
    await bench.write(STEPS, 0b00011)
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    bench.use(params)
    await bench.write(STEPS, 0x1F)
    check(found["trained"], f"fractional: not trained, errors {found['errors']}")
    # The high slicers' windows run past the top of their DAC span, so only the others are judged.
    for slicer in (1, 2, 4, 5):
        check(found["vref"][slicer] == wanted[slicer],
              f"fractional: vref {slicer} {found['vref'][slicer]}, nearest code {wanted[slicer]}")


async def case_vref_bias(bench, check, params):
    """Steps 1 to 4 on the noise-free set, each Vref within one code of its eye centre at the kept dly."""
    quiet = expect.noise_free(params)
    bench.use(quiet)
    await bench.write(STEPS, READ_STEPS)
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    bench.use(params)
    await bench.write(STEPS, 0x1F)
    check(found["trained"], f"vref_bias: not trained, errors {found['errors']}")
    centres = expect.centre_codes(quiet, found["dly"])
    for slicer in range(6):
        check(abs(found["vref"][slicer] - centres[slicer]) <= VREF_BIAS_CODES,
              f"vref_bias: vref {slicer} {found['vref'][slicer]}, noise-free centre {centres[slicer]:.2f}")
    bench.result["vref_bias"] = {"dly": found["dly"], "vref": found["vref"],
                                 "centres": [round(code, 2) for code in centres]}


def write_code_checks(check, name, found, shifted):
    """Each threshold inside its noise-free write eye and on its centre, or on the centre
    of the visible part where an end of the code range cuts the eye."""
    last_code = len(shifted.write_vref_v[0]) - 1
    centres = expect.best_write_vref(shifted)
    for j, window in enumerate(expect.write_window_codes(shifted)):
        code = found["write_vref"][j]
        if window is None:
            check(False, f"{name}: threshold {j} has no code inside its write eye")
            continue
        first, last = window
        check(first <= code <= last, f"{name}: threshold {j} code {code} outside its eye, codes {first} to {last}")
        if first == 0 or last == last_code:
            check(abs(2 * code - first - last) <= 2 * WRITE_CUT_TOLERANCE,
                  f"{name}: threshold {j} code {code}, visible eye codes {first} to {last}")
        else:
            check(abs(code - centres[j]) <= 1, f"{name}: threshold {j} code {code}, eye centre {centres[j]}")


async def case_write_vref(bench, check, params, reference):
    """Write-Vref training alone, on the write wave scaled and moved, and with the top or
    bottom level squeezed toward its neighbour."""
    async def train_write(shifted, name):
        bench.use(shifted)
        await set_codes(bench, reference)
        await bench.write(OVERRIDE, READ_CODES_HELD)
        await bench.write(STEPS, WRITE_ONLY)
        bench.reseed()
        found = await bench.train(limit=TRAINING_LIMIT)
        check(found["trained"], f"{name}: not trained, errors {found['errors']}")
        write_code_checks(check, name, found, shifted)
        return found

    for scale, shift in WRITE_SETS:
        shifted = expect.write_eye_at(params, scale, shift)
        name = f"write_vref {scale} {shift:+.2f}"
        found = await train_write(shifted, name)
        bench.result[name.replace(" ", "_")] = {"write_vref": found["write_vref"],
                                                "windows": expect.write_window_codes(shifted),
                                                "cycles": found["step_cycles"].get("write_vref")}

    # Mirroring the other outer eye about the middle one would miss these by several codes.
    for line, factor in WRITE_SQUEEZES:
        squeezed = expect.squeezed_write(params, line, factor)
        name = f"write_vref squeeze {line} {factor}"
        found = await train_write(squeezed, name)
        centres = expect.best_write_vref(squeezed)
        outer = 2 - line
        mirrored = 2 * centres[1] - centres[2 - outer]
        check(abs(mirrored - centres[outer]) >= 4,
              f"{name}: mirroring gives {mirrored} against the centre {centres[outer]}, too near to judge it")
        bench.result[name.replace(" ", "_")] = {"write_vref": found["write_vref"], "centres": centres,
                                                "mirrored": mirrored,
                                                "cycles": found["step_cycles"].get("write_vref")}
    bench.use(params)
    await bench.write(STEPS, 0x1F)
    await bench.write(OVERRIDE, 0)


async def case_recentre(bench, check, params):
    """Read training on eyes that test the re-centring scan's choice of dly."""
    shaped = {"tt": params, "double_peak": expect.dipped_read(params, 0.06, 0.6, 0.08),
              "deep_dip": expect.dipped_read(params, 0.08, 0.6, 0.08),
              "cut_top": dataclasses.replace(params, read_strobe_s=params.read_strobe_s - 0.3 * params.ui_s),
              "flat": expect.flat_read(params)}
    seed = bench.seed
    await bench.write(STEPS, READ_STEPS)
    for name, how in RECENTRE_SHAPES:
        bench.use(shaped[name])
        bench.seed = 6 if name == "tt" else seed
        bench.reseed()
        found = await bench.train(limit=TRAINING_LIMIT)
        bench.seed = seed
        label = f"recentre {name} ({how})"
        check(found["trained"], f"{label}: not trained, errors {found['errors']}")
        first, last = expect.strobe_window(found["trace"])
        best, tallest = expect.tallest_in(shaped[name], first, last)
        dly = found["dly"]
        height = expect.eye_height(shaped[name], dly)
        check(first <= dly <= last, f"{label}: dly {dly} outside the strobe window {first} to {last}")
        if name == "flat":
            check(min(dly - first, last - dly) >= RECENTRE_FLAT_MARGIN,
                  f"{label}: dly {dly} within {RECENTRE_FLAT_MARGIN} codes of the window {first} to {last}")
        else:
            check(height >= RECENTRE_HEIGHT * tallest,
                  f"{label}: eye {height * 1e3:.0f} mV at dly {dly}, {tallest * 1e3:.0f} mV at {best}")
        vref = expect.best_vref(shaped[name], dly)
        for slicer in range(6):
            check(abs(found["vref"][slicer] - vref[slicer]) <= VREF_CODE_TOLERANCE,
                  f"{label}: vref {slicer} {found['vref'][slicer]}, model {vref[slicer]} at dly {dly}")
        if name in ("double_peak", "deep_dip"):
            centre = (first + last) // 2
            check(expect.eye_height(shaped[name], centre) < 0.6 * tallest,
                  f"{label}: the strobe window's centre {centre} is not in the dip")
        if name == "cut_top":
            check(last >= 62, f"{label}: the strobe window {first} to {last} does not reach the top of the trim")
        bench.result[f"recentre_{name}"] = {"dly": dly, "eye_mv": round(height * 1e3), "best_dly": best,
                                           "best_eye_mv": round(tallest * 1e3), "window": [first, last],
                                           "vref": found["vref"], "cycles": found["step_cycles"].get("recentre")}
    bench.use(params)

    # Retraining without steps 1 and 2 takes each Vref window as 10 codes a side, so the rescan
    # must walk every edge in by 4 codes or more, further on the side each given code leans to.
    given = [code + lean for code, lean in zip(expect.best_vref(params, RETRAIN_DLY), RETRAIN_LEAN)]
    low, high = pack_vref(given)
    await bench.write(OVERRIDE_VREF_LOW, low)
    await bench.write(OVERRIDE_VREF_HIGH, high)
    await bench.write(OVERRIDE_TIMING, RETRAIN_DLY)
    await bench.write(STEPS, RETRAIN_STEPS)
    bench.reseed()
    found = await bench.train(limit=TRAINING_LIMIT)
    label = f"recentre retrain (Vrefs {given} at dly {RETRAIN_DLY})"
    check(found["trained"], f"{label}: not trained, errors {found['errors']}")
    check(found["dly"] != RETRAIN_DLY, f"{label}: dly stayed, so no rescan ran")
    vref = expect.best_vref(params, found["dly"])
    for slicer in range(6):
        check(abs(found["vref"][slicer] - vref[slicer]) <= VREF_CODE_TOLERANCE,
              f"{label}: vref {slicer} {found['vref'][slicer]}, model {vref[slicer]} at dly {found['dly']}")
    bench.result["recentre_retrain"] = {"given": given, "dly": found["dly"], "vref": found["vref"], "model": vref,
                                        "cycles": found["step_cycles"].get("recentre")}
    await bench.write(STEPS, 0x1F)


async def case_vref_refresh(bench, check, reference):
    """Long writes turn the held Vref DACs on for 80 ns at least every refresh period."""
    samples = []

    async def watch():
        while True:
            await RisingEdge(bench.dut.clk)
            await ReadOnly()
            samples.append((value(bench.dut.vref_en), value(bench.dut.tx_busy)))

    async def write_back_to_back(bursts):
        await bench.write(BURST, LONG_WRITE_WORDS | 1 << 8)
        for _ in range(bursts):
            await bench.write(CONTROL, 1 << 3)
            await bench.wait_for(lambda: value(bench.dut.tx_busy) == 1, 10, "write burst")
            await bench.wait_for(lambda: value(bench.dut.tx_busy) == 0, LONG_WRITE_WORDS + 20, "end of write burst")

    await set_codes(bench, reference)
    await bench.write(OVERRIDE, 0x1F)
    period = await bench.read(VREF_REFRESH)
    check(period == REFRESH_DEFAULT, f"vref_refresh: period resets to {period}")
    watcher = cocotb.start_soon(watch())
    for name, period, bursts in (("one burst", REFRESH_DEFAULT, 1), ("four bursts", REFRESH_DEFAULT, 4),
                                 ("period 100", 100, 1), ("period 37", 37, 2)):
        await bench.write(VREF_REFRESH, period)
        samples.clear()
        await bench.cycles(REFRESH_ON + 4)
        await write_back_to_back(bursts)
        await bench.cycles(4)
        written = sum(busy for _, busy in samples)
        refreshes = sum(1 for (a, busy_a), (b, busy_b) in zip(samples, samples[1:]) if not a and b and busy_b)
        longest_low, longest_hold, short_pulses = expect.dac_holds(samples, REFRESH_ON)
        check(longest_low <= period, f"vref_refresh {name}: vref_en low for {longest_low} cycles, period {period}")
        check(longest_hold <= period, f"vref_refresh {name}: {longest_hold} cycles between refreshes, period {period}")
        check(short_pulses == 0, f"vref_refresh {name}: {short_pulses} refresh pulses shorter than {REFRESH_ON} cycles")
        check(refreshes >= written // (period + REFRESH_ON),
              f"vref_refresh {name}: {refreshes} refreshes in {written} cycles of writing")
        bench.result[f"vref_refresh_{name.replace(' ', '_')}"] = {
            "period": period, "write_cycles": written, "refreshes": refreshes, "longest_low": longest_low,
            "longest_hold": longest_hold}
    watcher.cancel()

    # the long write still arrives whole
    await bench.write(VREF_REFRESH, REFRESH_DEFAULT)
    for errors, words in await traffic(bench, LONG_WRITE_WORDS):
        check(errors == 0 and words == LONG_WRITE_WORDS,
              f"vref_refresh: {words} words read back after a long write, {errors} errors")
    await bench.write(OVERRIDE, 0)


# RESET TEST
async def reset_unknown(dut, cycles=200, seed=5):
    """Random inputs, reset, then count outputs that are ever X or Z."""
    rng = np.random.default_rng(seed)
    inputs = {"reg_addr": 6, "reg_wdata": 32, "reg_we": 1, "zq_q": 1, "rdata": 24, "rclk": 1}
    outputs = ["reg_rdata", "zq_pu", "zq_pd", "replica_pu", "replica_pd", "zq_en", "zq_clk", "zq_pd_step",
               "vref", "vref_en", "dly", "ren", "odt_en", "wen", "t0", "t1", "t2", "write_vref",
               "read_pattern", "busy", "trained", "error"]
    unknown = set()
    dut.rst_n.value = 0
    for cycle in range(cycles):
        await FallingEdge(dut.clk)
        for name, width in inputs.items():
            getattr(dut, name).value = int(rng.integers(0, 1 << width))
        if cycle == 4:
            dut.rst_n.value = 1
        if cycle >= 3:
            await ReadOnly()
            for name in outputs:
                if not getattr(dut, name).value.is_resolvable:
                    unknown.add(name)
    return sorted(unknown)


# RUN
@cocotb.test()
async def logic_bench(dut):
    request = json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())
    result_path = Path(os.environ["LOGIC_RESULT"])
    result = {"cases": {}, "messages": [], "codes": {}, "seconds": {}, "checks": 0, "per_case": {}}
    try:
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        Clock(dut.ck200, CLOCK_NS // 2, unit="ns").start()
        unknown = await reset_unknown(dut)
        result["reset_unknown_outputs"] = len(unknown)
        result["unknown_outputs"] = unknown

        params = with_dram_write_vrefs(ModelParams.load(request["params"]))
        bench = Bench(dut, params, seed=request["seed"])
        bench.result = result["codes"]
        await bench.start(start_clocks=False)
        reference = None

        async def run(name, case, *args):
            check = Checks()
            started = time.time()
            before = dict(result["codes"])
            try:
                found = await case(bench, check, *args)
            except CheckTimeout as error:
                check(False, f"{name}: {error}")
                found = None
            bench.restore(params)
            await bench.reset()
            result["cases"][name] = len(check.failed)
            result["checks"] += check.count
            result["messages"] += check.failed
            result["seconds"][name] = round(time.time() - started, 1)
            result["per_case"][name] = {"failed": check.failed, "checks": check.count,
                                        "codes": {key: result["codes"][key] for key in result["codes"]
                                                  if before.get(key) != result["codes"][key]}}
            return found

        selected = request.get("cases")

        def wanted(name):
            return not selected or name in selected

        if wanted("bringup_tt") or any(wanted(n) for n in NEEDS_REFERENCE):
            reference = await run("bringup_tt", case_bringup, params, "bringup_tt")
        for corner in ("slow", "fast"):
            if wanted(f"bringup_{corner}"):
                bench.use(params.scaled(corner))
                await run(f"bringup_{corner}", case_bringup, params.scaled(corner), f"bringup_{corner}")
                bench.use(params)
                await bench.reset()
        for name, case, *args in (("small_eye", case_small_eye, params),
                                  ("recentre", case_recentre, params),
                                  ("peak_offset", case_peak_offset, params),
                                  ("zq_high", case_zq_range, 3.0, "zq_high"),
                                  ("zq_low", case_zq_range, 0.3, "zq_low"),
                                  ("vref_bias", case_vref_bias, params),
                                  ("no_eye", case_no_eye),
                                  ("lost_strobe", case_lost_strobe)):
            if wanted(name):
                await run(name, case, *args)
        for name, case, *args in (("framing", case_framing),
                                  ("rclk_sweep", case_rclk_sweep),
                                  ("reset", case_reset_mid_training),
                                  ("recal", case_recalibration, params),
                                  ("retrain", case_retrain, params),
                                  ("slow_dac", case_slow_dac, params),
                                  ("fractional", case_fractional_edges, params),
                                  ("write_vref", case_write_vref, params),
                                  ("registers", case_registers),
                                  ("vref_refresh", case_vref_refresh)):
            if not wanted(name):
                continue
            if reference is None:
                result["cases"][name] = 1
                result["messages"].append(f"{name}: no codes from bring-up to run on")
                continue
            await run(name, case, *args, reference)
    except Exception:
        result["crashed"] = traceback.format_exc()
    result_path.write_text(json.dumps(result))
