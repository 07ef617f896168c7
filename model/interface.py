import dataclasses
import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import List

import numpy as np

# Levels are in volts and times in seconds. Slicers 0-2 are high, middle and low
# on ckr (even symbols), 3-5 the same on ckf (odd symbols). Symbol s of 0..3 is
# level L(s), with s segments pulling down, so L0 is the highest voltage.

SLICER_THRESHOLD = [0.9, 0.7, 0.5, 0.9, 0.7, 0.5]    # nominal threshold / VDDQ
NOMINAL_VREF_CODE = [40, 32, 32, 40, 32, 32]
ZQ_CODES = 32
DLY_CODES = 64
VREF_CODES = 64
WRITE_VREF_CODES = 64
WRITE_VREF_STEP = 8e-3
NOMINAL_WRITE_VREF_CODE = 32


@dataclass
class ModelParams:
    corner: str
    vdd: float
    vddq: float
    temp_c: float
    ui_s: float = 625e-12
    noise_v_rms: float = 4e-3
    jitter_s_rms: float = 6e-12

    # ZQ
    zq_ref_ohm: float = 240.0
    replica_pu_ohm: List[float] = field(default_factory=list)    # 32, at VDDQ/2
    replica_pd_ohm: List[float] = field(default_factory=list)    # 32, at VDDQ/2
    comp_offset_v: float = 0.0         # zq_comp input offset, half-step rounding included
    zq_settle_s: float = 100e-9        # replica node after a code change

    # DRIVER SEGMENT AT THE ZQ CODES: ohm = scale * replica ohm / 2
    segment_pu_scale: float = 1.0
    segment_pd_scale: float = 1.0

    # STROBE RECEIVER
    strobe_delay_s: List[float] = field(default_factory=list)    # 64, dqs pad crossing to ckr/ckf rise

    # VREF DACS AND SLICERS
    dac_v: List[List[float]] = field(default_factory=list)       # 6 x 64, settled output
    dac_tau_s: float = 20e-9           # first-order step response, slowest DAC
    slicer_offset_v: List[float] = field(default_factory=lambda: [0.0] * 6)   # adds to the threshold
    # threshold shift after 16 equal lows and after 16 equal highs, adding to the offset
    slicer_memory_v: List[List[float]] = field(default_factory=lambda: [[0.0, 0.0] for _ in range(6)])
    slicer_clock_to_q_s: List[float] = field(default_factory=lambda: [0.0] * 6)   # 10 mV, own common mode

    # READ PATH: DRAM driver, channel, pad and ODT to the slicer input
    edge_dt_s: float = 5e-12
    read_levels_v: List[float] = field(default_factory=list)     # 4 settled levels
    read_step: List[float] = field(default_factory=list)         # 0 to 1, from the start of a source edge
    read_strobe_s: float = 0.0         # strobe source edge start to its crossing at our dqs pad

    # WRITE PATH: tx_driver, channel and DRAM termination to the DRAM pad
    write_levels_v: List[float] = field(default_factory=list)    # 4 settled levels
    write_rise_v: List[List[float]] = field(default_factory=list)  # 3 lines, line k stops pulling down
    write_fall_v: List[List[float]] = field(default_factory=list)  # 3 lines, line k starts pulling down
    write_sample_s: float = 0.0        # data edge start at the driver to the DRAM's sampling instant
    write_input_delay_s: float = 0.0   # data edge start to its driver input's mid-swing crossing
    write_vref_v: List[List[float]] = field(default_factory=list)  # 3 x 16, DRAM write Vrefs h, m, l

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("generator", None)
        return cls(**data)

    def save(self, path, generator):
        data = {"generator": generator, **_rounded(dataclasses.asdict(self))}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def scaled(self, name):
        """The same parameter set made slow or fast for the logic bench.

        Delays and time constants stretch by 1.4 (slow) or shrink to 0.75
        (fast), the replica resistance moves by +-20 % and the slicer offsets
        grow by half, which is wider than the locked corners move them.
        """
        factor = {"slow": 1.4, "fast": 0.75}[name]
        ohm = {"slow": 1.2, "fast": 0.8}[name]
        other = dataclasses.replace(self, corner=f"{self.corner}_{name}")
        other.strobe_delay_s = [d * factor for d in self.strobe_delay_s]
        other.dac_tau_s = self.dac_tau_s * factor
        other.zq_settle_s = self.zq_settle_s * factor
        other.replica_pu_ohm = [r * ohm for r in self.replica_pu_ohm]
        other.replica_pd_ohm = [r * ohm for r in self.replica_pd_ohm]
        other.slicer_offset_v = [o * 1.5 for o in self.slicer_offset_v]
        return other


class LaneModel:
    """What the logic sees of the analog side, on one parameter set.

    The logic bench and the training harness call only these methods, so a
    better model replaces the bodies and keeps the calls.
    """

    def __init__(self, params, seed=1):
        self.p = params
        self.rng = np.random.default_rng(seed)

    # ZQ

    def zq_pullup_margin(self, pu_code, reference_ohm=None):
        """Comparator input above its threshold in the pull-up step (V): the zq pad against VDDQ/2."""
        reference = self.p.zq_ref_ohm if reference_ohm is None else reference_ohm
        zq = self.p.vddq * reference / (reference + self.p.replica_pu_ohm[pu_code])
        return zq - (self.p.vddq / 2 + self.p.comp_offset_v)

    def zq_pulldown_margin(self, pu_code, pd_code):
        """Comparator input above its threshold in the pull-down step (V): node mid against VDDQ/2."""
        r_pu = self.p.replica_pu_ohm[pu_code]
        r_pd = self.p.replica_pd_ohm[pd_code]
        return self.p.vddq * r_pd / (r_pu + r_pd) - (self.p.vddq / 2 + self.p.comp_offset_v)

    def zq_pullup_high(self, pu_code):
        """Comparator output in the pull-up step: 1 while the replica pull-up is
        stronger than the reference, so the zq pad sits above VDDQ/2."""
        return int(self.zq_pullup_margin(pu_code) > 0)

    def zq_pulldown_high(self, pu_code, pd_code):
        """Comparator output in the pull-down step: 1 while the replica pull-down
        is weaker than the matched pull-up, so node mid sits above VDDQ/2."""
        return int(self.zq_pulldown_margin(pu_code, pd_code) > 0)

    # RECEIVER

    def strobe_delay(self, code):
        return self.p.strobe_delay_s[code]

    def dac(self, slicer, code):
        return self.p.dac_v[slicer][code]

    def threshold(self, slicer, vref):
        """Effective threshold of a slicer at a DAC output voltage."""
        return vref + self.p.slicer_offset_v[slicer]

    def read_wave(self, symbols, times):
        """Slicer-input voltage at the given times; DRAM symbol k starts its edge at k * UI."""
        step = np.asarray(self.p.read_step)
        levels = np.asarray(self.p.read_levels_v)
        symbols = np.asarray(symbols, dtype=int)
        v = np.full(len(times), levels[symbols[0]])
        for k in range(1, len(symbols)):
            jump = levels[symbols[k]] - levels[symbols[k - 1]]
            if jump:
                v += jump * _response(step, self.p.edge_dt_s, np.asarray(times) - k * self.p.ui_s, 1.0)
        return v

    def read_instants(self, count, dly_code):
        """Sampling instant of each strobe edge; edge k is centred on DRAM symbol k."""
        k = np.arange(count)
        return (k + 0.5) * self.p.ui_s + self.p.read_strobe_s + self.strobe_delay(dly_code)

    def read_samples(self, symbols, dly_code):
        """Slicer-input voltage at each strobe edge, with random jitter and noise."""
        times = self.read_instants(len(symbols), dly_code)
        times = times + self.rng.normal(0.0, self.p.jitter_s_rms, len(times))
        return self.read_wave(symbols, times) + self.rng.normal(0.0, self.p.noise_v_rms, len(times))

    def slicer_decisions(self, samples, vrefs):
        """Decisions of the three slicers of each edge's phase; vrefs holds the six DAC outputs now."""
        decisions = np.zeros((len(samples), 3), dtype=int)
        for k, v in enumerate(samples):
            base = 0 if k % 2 == 0 else 3
            for j in range(3):
                decisions[k, j] = int(v > self.threshold(base + j, vrefs[base + j]))
        return decisions

    # WRITE

    def write_samples(self, symbols):
        """DRAM-pad voltage at the DRAM's sampling instant of each symbol, with jitter and noise."""
        symbols = np.asarray(symbols, dtype=int)
        times = np.arange(len(symbols)) * self.p.ui_s + self.p.write_sample_s
        times = times + self.rng.normal(0.0, self.p.jitter_s_rms, len(times))
        v = np.full(len(times), self.p.write_levels_v[symbols[0]])
        for k in range(1, len(symbols)):
            before, after = symbols[k - 1], symbols[k]
            for line in range(3):
                was, now = line < before, line < after
                if was and not now:
                    v += _response(self.p.write_rise_v[line], self.p.edge_dt_s, times - k * self.p.ui_s, 1.0)
                elif now and not was:
                    v += _response(self.p.write_fall_v[line], self.p.edge_dt_s, times - k * self.p.ui_s, 1.0)
        return v + self.rng.normal(0.0, self.p.noise_v_rms, len(times))

    def dram_symbols(self, v, write_codes):
        """Symbols the DRAM stores from its sampled voltages and its three write-Vref codes."""
        thresholds = [self.p.write_vref_v[j][write_codes[j]] for j in range(3)]
        return np.array([sum(int(x < t) for t in thresholds) for x in v], dtype=int)


def _rounded(value):
    """Floats to seven significant digits, which keeps a saved set small."""
    if isinstance(value, float):
        return float(f"{value:.7g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def _response(wave, dt, t, scale):
    """An edge response sampled at times t after its start; held at its last value."""
    wave = np.asarray(wave)
    index = np.clip(np.asarray(t) / dt, 0, len(wave) - 1)
    return scale * np.interp(index, np.arange(len(wave)), wave, left=0.0) * (np.asarray(t) >= 0)
