import dataclasses
import math

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from analog import ZqComparator, model_decider, now_s, value
from model import dram, mta
from model.interface import LaneModel

CLOCK_NS = 10
UI_S = 625e-12
TRAINING_SEED = 0x7F
TRAINING_SYMBOLS = 32768
CHUNK_EDGES = 64
POSTAMBLE_SYMBOLS = 16         # 8 strobe cycles after the last symbol of a burst
TAIL_SYMBOLS = 64              # idle symbols after a burst's data in the bench's stream
FIRST_SYMBOL_EDGE = 1          # strobe edges of a read burst ahead of its first symbol, at framing 0
NOMINAL_VREF = [40, 32, 32, 40, 32, 32]

# REGISTER MAP
CONTROL, STATUS, STEPS, ZQ_CODES, VREF_LOW, VREF_HIGH, TIMING, OVERRIDE = range(8)
OVERRIDE_ZQ, OVERRIDE_VREF_LOW, OVERRIDE_VREF_HIGH, OVERRIDE_TIMING = range(8, 12)
RECAL_INTERVAL, SETTLE, BURST, PRBS_ERRORS, PRBS_WORDS, TRAIN_CYCLES, VREF_REFRESH = range(12, 19)
WRITE_VREF, OVERRIDE_WRITE_VREF, RETRAIN_INTERVAL, RETRAINS = range(19, 23)

ERROR_NAMES = ["zq_range", "no_window", "framing", "fifo_overflow", "fifo_underflow", "timeout"]
STEP_NAMES = {1: "strobe", 2: "vref", 3: "framing", 4: "recentre", 5: "write_vref"}


class CheckTimeout(Exception):
    """The design did not reach a state the bench waited for."""


def with_dram_write_vrefs(params):
    """The parameter set with the DRAM bench's own write-Vref ladders."""
    return dataclasses.replace(params, write_vref_v=dram.write_vref_levels(params.vddq))


def training_pattern():
    return mta.encode(mta.prbs(7, TRAINING_SEED, 7 * TRAINING_SYMBOLS // 4))


def step_shift(params, dly):
    """DRAM symbols between a strobe edge's own symbol and the one it samples at a dly code."""
    step = np.asarray(params.read_step)
    half = int(np.argmax(step >= 0.5)) * params.edge_dt_s
    return int(round((params.read_strobe_s + params.strobe_delay_s[dly] - half) / params.ui_s))


def step_cycles(starts, total):
    """Cycles spent in each step, ZQ from reset release to the first training step; each
    training step runs until the next begins, and the last until training ends."""
    shares = {"zq": starts[0][0] if starts else total}
    for (cycle, name), (after, _) in zip(starts, starts[1:] + [(total, None)]):
        shares[name] = shares.get(name, 0) + after - cycle
    return shares


class Dacs:
    """Six Vref DACs, each a first-order step toward the model's settled output."""

    def __init__(self, model, tau_s):
        self.model = model
        self.tau_s = tau_s
        self.codes = list(NOMINAL_VREF)
        self.start_v = [model.dac(s, c) for s, c in enumerate(self.codes)]
        self.changed_s = [0.0] * 6

    def voltage(self, slicer, t):
        target = self.model.dac(slicer, self.codes[slicer])
        age = max(t - self.changed_s[slicer], 0.0)
        return target + (self.start_v[slicer] - target) * math.exp(-age / self.tau_s)

    def voltages(self, slicer, times):
        target = self.model.dac(slicer, self.codes[slicer])
        age = np.maximum(np.asarray(times) - self.changed_s[slicer], 0.0)
        return target + (self.start_v[slicer] - target) * np.exp(-age / self.tau_s)

    def update(self, codes, t):
        for s, code in enumerate(codes):
            if code != self.codes[s]:
                self.start_v[s] = self.voltage(s, t)
                self.codes[s] = code
                self.changed_s[s] = t


class Bench:
    """The analog side, the DRAM and the register bus around lovpod_ctrl."""

    def __init__(self, dut, params, seed=1, framing=0, rclk_latency_ns=3.0, rclk_phase_ns=0.0,
                 stuck=None, zq_reference_scale=1.0, dac_tau_s=None, ideal_read=False):
        self.dut = dut
        self.p = params
        self.model = LaneModel(dataclasses.replace(params), seed=seed)
        self.rng = np.random.default_rng(seed + 1000)
        self.framing = framing
        self.rclk_latency_ns = rclk_latency_ns
        self.rclk_phase_ns = rclk_phase_ns
        self.stuck = stuck
        self.ideal_read = ideal_read
        self.dacs = Dacs(self.model, dac_tau_s or params.dac_tau_s)
        self.comparator = ZqComparator(dut, model_decider(self.model, zq_reference_scale),
                                       params.zq_settle_s, prefix="zq_", step="zq_pd_step")
        self.pattern = training_pattern()
        self.stored = []
        self.training_stored = []          # the DRAM keeps training bursts apart from data
        self.inject = {}                   # stored symbol index to a wrong symbol, for PRBS checks
        self.write_bursts = []
        self.read_bursts = 0
        self.drained_words = 0             # words the FIFO gave out after ren fell
        self.cycle = 0
        self.reset_cycle = 0
        self.dly = 32
        self.ren = 0
        self.rclk_running = False
        self.trace = []
        self.step_starts = []              # (cycle, step) each time rx_train enters a step
        self.step = 0
        self.events = []                   # (cycle, name, value) for the cases to inspect
        self.read_pattern = 0
        self.writing = False
        self.write_symbols = []
        self.slicer_counts = [0] * 6
        self.wave_cache = None
        self.seed = seed

    # START
    def reseed(self):
        """Restart the noise and jitter draws, so that two trainings see the same ones."""
        self.model.rng = np.random.default_rng(self.seed)
        self.rng = np.random.default_rng(self.seed + 1000)
        self.wave_cache = None

    def restore(self, params):
        """Undo what a case changed, also when it stopped part way."""
        self.use(params)
        self.stuck = None
        self.ideal_read = False
        self.framing = 0
        self.rclk_latency_ns = 3.0
        self.rclk_phase_ns = 0.0
        self.inject = {}

    def zq_decider(self, reference_scale):
        return model_decider(self.model, reference_scale)

    def use(self, params):
        """Go on with another parameter set, as if the slice had moved to another corner."""
        self.p = params
        self.model = LaneModel(dataclasses.replace(params), seed=int(self.rng.integers(1 << 16)))
        self.dacs.model = self.model
        self.dacs.tau_s = params.dac_tau_s
        self.comparator.decide = self.zq_decider(1.0)
        self.comparator.settle_s = params.zq_settle_s

    async def start(self, start_clocks=True):
        dut = self.dut
        if not start_clocks:
            await FallingEdge(dut.clk)
        for name in ("rst_n", "reg_we", "zq_q", "rclk"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rdata.value = 0
        if start_clocks:
            Clock(dut.clk, CLOCK_NS, unit="ns").start()
            Clock(dut.ck200, CLOCK_NS // 2, unit="ns").start()
        import cocotb
        cocotb.start_soon(self.comparator.watch_codes())
        cocotb.start_soon(self.comparator.run())
        cocotb.start_soon(self.watch())
        await self.reset()

    async def reset(self, cycles=4):
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 0
        self.writing = False
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.reset_cycle = self.cycle
        self.reset_s = now_s()

    # REGISTER BUS
    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        await RisingEdge(self.dut.clk)
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        return value(self.dut.reg_rdata)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def wait_for(self, condition, limit, what):
        for _ in range(limit):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if condition():
                return
        raise CheckTimeout(f"{what} not seen in {limit} cycles")

    # CLOCK-EDGE WATCHER
    async def watch(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        first_half = None
        while True:
            t = now_s()
            self.cycle += 1
            if int(dut.rst_n.value) == 1:
                vref = value(dut.vref)
                self.dacs.update([(vref >> (6 * s)) & 63 for s in range(6)], t)
                self.dly = value(dut.dly)
                self.read_pattern = value(dut.read_pattern)
                step = value(dut.training.step)
                if step != self.step and step in STEP_NAMES:
                    self.step_starts.append((self.cycle - self.reset_cycle, STEP_NAMES[step]))
                self.step = step
                if value(dut.training.trace_valid):
                    self.trace.append({"cycle": self.cycle - self.reset_cycle,
                                       "step": STEP_NAMES.get(value(dut.training.step), "none"),
                                       "code": value(dut.training.trace_code),
                                       "count": value(dut.training.trace_count),
                                       "slicers": self.slicer_counts})
                counts = value(dut.training.slicer_count)
                self.slicer_counts = [(counts >> (8 * s)) & 255 for s in range(6)]
                ren = value(dut.ren)
                if not ren and value(dut.rx_valid):
                    self.drained_words += 1
                if ren and not self.ren and not self.rclk_running:
                    import cocotb
                    self.rclk_running = True
                    cocotb.start_soon(self.receive(t))
                self.ren = ren
                wen = value(dut.wen)
            else:
                wen = 0
                self.ren = 0

            if wen:
                await FallingEdge(dut.clk)
                await ReadOnly()
                first_half = self.lines()
            await RisingEdge(dut.clk)
            await ReadOnly()
            if wen:
                self.collect_write(first_half + self.lines())
            elif self.writing:
                self.finish_write()

    def lines(self):
        t = [value(self.dut.t0), value(self.dut.t1), value(self.dut.t2)]
        symbols = []
        for k in range(8):
            bits = [(line >> k) & 1 for line in t]
            if bits not in ([0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]):
                raise AssertionError(f"serialiser lines {t} are not a thermometer code")
            symbols.append(sum(bits))
        return symbols

    # DRAM WRITE
    def collect_write(self, symbols):
        if not self.writing:
            self.writing = True
            self.write_symbols = []
            self.write_codes = [(value(self.dut.write_vref) >> (6 * j)) & 63 for j in range(3)]
            self.write_vref_en = value(self.dut.vref_en)
            self.write_training = value(self.dut.tx_training)
        self.write_symbols.extend(symbols)

    def finish_write(self):
        self.writing = False
        symbols = np.array(self.write_symbols, dtype=int)
        sampled = self.model.write_samples(symbols)
        kept = list(self.model.dram_symbols(sampled, self.write_codes))
        if self.write_training:
            self.training_stored = kept
        else:
            self.stored = kept
        self.write_bursts.append({"symbols": len(symbols), "codes": self.write_codes,
                                  "errors": int(np.sum(np.array(kept) != symbols)),
                                  "vref_en": self.write_vref_en, "sent": list(symbols)})

    # READ BURST
    def burst_stream(self, training=False):
        """DRAM symbols of a read burst. Strobe edge k samples about symbol k + 1, so the
        burst's first symbol reaches the logic's stream at the case's framing offset. A read
        during training returns the last training burst written, any other the last data burst."""
        lead = self.framing + FIRST_SYMBOL_EDGE
        if self.read_pattern:
            body = self.pattern
        elif training:
            body = list(self.training_stored)
        else:
            body = list(self.stored)
            for index, symbol in self.inject.items():
                if index < len(body):
                    body[index] = symbol
        return np.array([0] * lead + list(body) + [0] * TAIL_SYMBOLS, dtype=int), lead

    async def receive(self, ren_rise_s):
        """rclk and rdata of one burst. The training pattern runs while ren is high; stored
        data stops after POSTAMBLE_SYMBOLS, as the DRAM's strobe does, even if ren stays high."""
        dut = self.dut
        self.read_bursts += 1
        stream, lead = self.burst_stream(training=bool(value(dut.train_busy)))
        if self.read_pattern:
            last_word = None
        else:
            sampled = len(stream) - TAIL_SYMBOLS + POSTAMBLE_SYMBOLS - step_shift(self.p, self.dly)
            last_word = 1 + sampled // 8
        span = int(math.ceil(len(self.p.read_step) * self.p.edge_dt_s / UI_S)) + 2
        await Timer(self.rclk_latency_ns + self.rclk_phase_ns, unit="ns")
        first_edge_s = now_s()
        word = 0
        stopping = 0
        while last_word is None or word <= last_word:
            if word > 0:
                edges = np.arange(8 * (word - 1), 8 * word)
                dut.rdata.value = self.decisions(stream, edges, first_edge_s)
            dut.rclk.value = 1
            await Timer(2.5, unit="ns")
            dut.rclk.value = 0
            await Timer(2.5, unit="ns")
            word += 1
            if not self.ren:
                stopping += 1
                if stopping >= 2:
                    break
            if 8 * word + CHUNK_EDGES + span >= len(stream):
                stream = np.concatenate([stream, np.zeros(256, dtype=int)])
        self.rclk_running = False

    def pad_voltages(self, stream, edges):
        """Slicer-input voltage at each strobe edge, with the model's jitter and noise.

        The wave is worked out for CHUNK_EDGES edges at a time and kept while the
        dly code holds, because the model's cost is per symbol in its window.
        """
        cache = self.wave_cache
        if cache is None or cache["dly"] != self.dly or cache["stream"] is not stream \
                or edges[0] < cache["first"] or edges[-1] >= cache["first"] + len(cache["v"]):
            first = int(edges[0])
            span = int(math.ceil(len(self.p.read_step) * self.p.edge_dt_s / UI_S)) + 2
            low = max(first - span, 0)
            window = stream[low:first + CHUNK_EDGES + span]
            instants = self.model.read_instants(CHUNK_EDGES, self.dly) + (first - low) * UI_S
            instants = instants + self.rng.normal(0.0, self.p.jitter_s_rms, CHUNK_EDGES)
            v = self.model.read_wave(window, instants) + self.rng.normal(0.0, self.p.noise_v_rms, CHUNK_EDGES)
            cache = self.wave_cache = {"dly": self.dly, "stream": stream, "first": first, "v": v}
        return cache["v"][np.asarray(edges) - cache["first"]]

    def decisions(self, stream, edges, first_edge_s):
        if self.stuck is not None:
            q = np.full((len(edges), 3), self.stuck, dtype=int)
        elif self.ideal_read:
            symbols = stream[edges + step_shift(self.p, self.dly)]
            q = (symbols[:, None] <= np.arange(3)[None, :]).astype(int)
        else:
            v = self.pad_voltages(stream, edges)
            times = first_edge_s + np.asarray(edges) * UI_S
            thresholds = np.array([[self.model.threshold(s, vref) for vref in self.dacs.voltages(s, times)]
                                   for s in range(6)])
            parity = np.asarray(edges) % 2
            q = np.zeros((len(edges), 3), dtype=int)
            for j in range(3):
                threshold = np.where(parity == 0, thresholds[j], thresholds[j + 3])
                q[:, j] = v > threshold
        data = 0
        for n in range(len(edges)):
            base = 0 if n % 2 == 0 else 3
            for j in range(3):
                data |= int(q[n, j]) << (4 * (base + j) + n // 2)
        return data

    # RESULTS
    async def codes(self):
        zq = await self.read(ZQ_CODES)
        low = await self.read(VREF_LOW)
        high = await self.read(VREF_HIGH)
        timing = await self.read(TIMING)
        write_vref = await self.read(WRITE_VREF)
        status = await self.read(STATUS)
        vref = [(low >> (8 * s)) & 63 for s in range(4)] + [(high >> (8 * s)) & 63 for s in range(2)]
        return {
            "zq_pu": zq & 31, "zq_pd": (zq >> 8) & 31,
            "vref": vref, "dly": timing & 63, "framing": (timing >> 8) & 15,
            "write_vref": [(write_vref >> (8 * j)) & 63 for j in range(3)],
            "status": status,
            "errors": {name: bool((status >> (2 + n)) & 1) for n, name in enumerate(ERROR_NAMES)},
            "trained": bool((status >> 1) & 1),
            "timeout_step": (status >> 8) & 7,
        }

    async def train(self, limit=6000):
        """Start the sequencer, wait for it to finish and read back what it found."""
        self.trace = []
        self.step_starts = []
        await self.write(CONTROL, 1)
        await self.wait_for(lambda: value(self.dut.busy) == 1, 20, "sequencer start")
        await self.wait_for(lambda: value(self.dut.busy) == 0, limit, "end of training")
        self.done_cycle = self.cycle
        result = await self.codes()
        result["cycles"] = self.done_cycle - self.reset_cycle
        result["sequencer_cycles"] = await self.read(TRAIN_CYCLES)
        result["step_cycles"] = step_cycles(self.step_starts, result["cycles"])
        zq_trace = [{"cycle": int(round((t - self.reset_s) / (CLOCK_NS * 1e-9))),
                     "step": "zq_pd" if step else "zq_pu", "code": pd if step else pu, "count": high}
                    for t, step, pu, pd, high in self.comparator.visits]
        self.comparator.visits = []
        result["trace"] = zq_trace + self.trace
        return result
