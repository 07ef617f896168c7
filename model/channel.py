import argparse
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

ROOT = pathlib.Path(__file__).resolve().parents[1]

# LINE
# One uniform 40 ohm stripline of 30 cm stands for about 2 cm of package
# substrate and 28 cm of board. The dielectric share of the loss sets the
# length, because 1.2 dB at 800 MHz takes about 30 cm of lossy FR4 (tan delta
# near 0.027). A shorter line would need an implausible loss tangent.
IMPEDANCE = 40.0
LENGTH = 0.30                   # m
PERMITTIVITY = 4.0              # effective, at the reference frequency
DC_RESISTANCE = 3.9             # ohm/m, 127 um by 35 um copper
REFERENCE_FREQUENCY = 800e6
INSERTION_LOSS_DB = 3.0
SKIN_SHARE = 0.6
DEBYE_LOW = 1e4                 # rad/s, Djordjevic-Sarkar band edges
DEBYE_HIGH = 1e12
LIGHT = 299792458.0

# LADDER
SECTIONS = 10
LADDER_DELAY = 150e-12          # sets a section cut-off near 27 GHz
FIT_BAND = (10e6, 5e9)
SKIN_POLES = np.logspace(np.log10(20e6), np.log10(5e9), 4)
DIELECTRIC_POLES = np.logspace(np.log10(20e6), np.log10(5e9), 4)

# CHECKS
AC_LIMIT_FREQUENCY = 2e9
AC_TOLERANCE_DB = 0.3
LOSS_TOLERANCE_DB = 0.1
PULSE_WIDTH = 625e-12
PULSE_EDGE = 100e-12            # 0-100 % ramp, 60 ps 20-80 %
PULSE_START = 200e-12
PULSE_STOP = 12e-9
PULSE_MAX_STEP = 5e-12
PEAK_TOLERANCE = 0.03
SHAPE_TOLERANCE = 0.02          # rms error over the pulse window, of the peak
SPECTRUM_STEP = 10e6
TIME_STEP = 2.5e-12


# MEASUREMENT

def _checked_spectrum(freq, s21):
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("frequency must be a 1-D array of at least two points")
    if s21.shape != freq.shape:
        raise ValueError(f"s21 has shape {s21.shape}, frequency has {freq.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ValueError("frequency or s21 contains NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise strictly")
    return freq, s21


def insertion_loss_db(freq, s21, at):
    """Loss in dB (positive for a lossy path) at frequency `at`, interpolated in dB."""
    freq, s21 = _checked_spectrum(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(s21 == 0):
        raise ValueError("s21 is zero at some frequency")
    return float(np.interp(at, freq, -20 * np.log10(np.abs(s21))))


def trapezoid_spectrum(freq, width, rise, start):
    """Fourier transform of a unit pulse, `width` at half height, linear edges of `rise`."""
    centre = start + rise / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * rise) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, width, rise, start, amplitude=1.0, step=None):
    """Pulse response of a path by inverse FFT of its S21.

    The grid must run uniformly from DC. `amplitude` is the pulse the source
    delivers into a matched load, and the result is the voltage at the matched
    far port. The time window is periodic with length 1 / frequency step.
    """
    freq, s21 = _checked_spectrum(freq, s21)
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-9, atol=0):
        raise ValueError("pulse_from_s21 needs a uniform grid starting at 0 Hz")
    if width <= 0 or rise < 0:
        raise ValueError("pulse width must be positive and rise not negative")

    points = freq.size
    if step is not None:
        points = max(points, int(round(1 / (2 * step * spacing))) + 1)
    spectrum = np.zeros(points, dtype=complex)
    spectrum[:freq.size] = amplitude * s21 * trapezoid_spectrum(freq, width, rise, start)
    spectrum[0] = spectrum[0].real

    samples = 2 * (points - 1)
    dt = 1 / (samples * spacing)
    voltage = np.fft.irfft(spectrum, n=samples) / dt
    return np.arange(samples) * dt, voltage


def compare_pulses(reference, response, start, stop, step=1e-12):
    """Peak and shape error of `response` against `reference`, each a (time, voltage) pair.

    Both are resampled on one grid over start..stop. Errors are signed
    (response minus reference) and given as fractions of the reference peak.
    """
    grid = np.arange(start, stop, step)
    resampled = []
    for name, pair in (("reference", reference), ("response", response)):
        if pair is None or len(pair) != 2:
            raise ValueError(f"{name} must be a (time, voltage) pair")
        time, voltage = (np.asarray(part, dtype=float) for part in pair)
        if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
            raise ValueError(f"{name} time and voltage must be 1-D arrays of equal length")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
            raise ValueError(f"{name} contains NaN or infinity")
        if np.any(np.diff(time) <= 0):
            raise ValueError(f"{name} time must rise strictly")
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"{name} does not cover {start:g} to {stop:g} s")
        resampled.append(np.interp(grid, time, voltage))

    ref, resp = resampled
    peak = np.max(ref)
    if peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    return {
        "peak": float(np.max(resp) / peak - 1),
        "peak_shift": float(grid[np.argmax(resp)] - grid[np.argmax(ref)]),
        "rms": float(np.sqrt(np.mean((resp - ref) ** 2)) / peak),
    }


# LINE MODEL

def _permittivity(freq, loss_tangent):
    """Djordjevic-Sarkar permittivity, real part PERMITTIVITY at the reference."""
    def log_term(f):
        omega = 2 * np.pi * f
        return np.log((DEBYE_HIGH + 1j * omega) / (DEBYE_LOW + 1j * omega))
    reference = log_term(REFERENCE_FREQUENCY)
    slope = -PERMITTIVITY * loss_tangent / reference.imag
    high = PERMITTIVITY - slope * reference.real
    return high + slope * log_term(np.asarray(freq, dtype=float))


@dataclasses.dataclass
class Line:
    skin_corner: float          # Hz, where R starts to rise as sqrt(f)
    loss_tangent: float         # at the reference frequency

    def series_impedance(self, freq, skin=True):
        """Per metre. Skin effect as Rdc * sqrt(1 + j f / corner)."""
        freq = np.asarray(freq, dtype=float)
        inductance = IMPEDANCE * np.sqrt(PERMITTIVITY) / LIGHT
        impedance = 2j * np.pi * freq * inductance
        if skin:
            impedance = impedance + DC_RESISTANCE * np.sqrt(1 + 1j * freq / self.skin_corner)
        return impedance

    def shunt_admittance(self, freq, dielectric=True):
        freq = np.asarray(freq, dtype=float)
        capacitance = np.sqrt(PERMITTIVITY) / (IMPEDANCE * LIGHT)
        tangent = self.loss_tangent if dielectric else 0.0
        relative = _permittivity(freq, tangent) / PERMITTIVITY
        return 2j * np.pi * freq * capacitance * relative

    def phase_delay(self, freq):
        gamma = np.sqrt(self.series_impedance(freq) * self.shunt_admittance(freq))
        return gamma.imag * LENGTH / (2 * np.pi * np.asarray(freq, dtype=float))

    def attenuation_db(self, freq, skin=True, dielectric=True):
        gamma = np.sqrt(self.series_impedance(freq, skin) * self.shunt_admittance(freq, dielectric))
        return 20 / np.log(10) * gamma.real * LENGTH

    def network(self, freq, skin=True, dielectric=True):
        """The line between 40 ohm ports, from scikit-rf's RLGC media."""
        frequency = skrf.Frequency.from_f(np.maximum(freq, 1.0), unit="Hz")
        omega = frequency.w
        series = self.series_impedance(frequency.f, skin)
        shunt = self.shunt_admittance(frequency.f, dielectric)
        media = skrf.media.DistributedCircuit(
            frequency, z0_port=IMPEDANCE,
            R=series.real, L=series.imag / omega, G=shunt.real, C=shunt.imag / omega)
        return media.line(LENGTH, unit="m", name="channel")


def fit_line():
    """Skin corner and loss tangent for a 60/40 split and 3.0 dB at the reference."""
    def parts(scale):
        corner = brentq(lambda x: Line(x, 0.0).attenuation_db(REFERENCE_FREQUENCY, dielectric=False)
                        - scale * SKIN_SHARE * INSERTION_LOSS_DB, 1e3, 1e10)
        tangent = brentq(lambda x: Line(corner, x).attenuation_db(REFERENCE_FREQUENCY, skin=False)
                         - scale * (1 - SKIN_SHARE) * INSERTION_LOSS_DB, 1e-5, 1.0)
        return Line(corner, tangent)

    def excess(scale):
        network = parts(scale).network(np.array([REFERENCE_FREQUENCY, 2 * REFERENCE_FREQUENCY]))
        return insertion_loss_db(network.f, network.s[:, 1, 0], REFERENCE_FREQUENCY) - INSERTION_LOSS_DB

    return parts(brentq(excess, 0.8, 1.2, xtol=1e-9))


# LADDER

@dataclasses.dataclass
class Ladder:
    """Lumped pi ladder behind a lossless T line. Values are ladder totals."""
    delay: float                # T line
    resistance: float
    inductance: float
    skin: list                  # (R, L) parallel pairs in series
    capacitance: float
    dielectric: list            # (R, C) series pairs in shunt
    sections: int = SECTIONS

    def series_impedance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        impedance = self.resistance + s * self.inductance
        for r, l in self.skin:
            impedance = impedance + s * l * r / (r + s * l)
        return impedance

    def shunt_admittance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        admittance = s * self.capacitance
        for r, c in self.dielectric:
            admittance = admittance + s * c / (1 + s * r * c)
        return admittance

    def network(self, freq):
        """T line and ladder between 40 ohm ports, by ABCD cascade."""
        freq = np.maximum(np.asarray(freq, dtype=float), 1.0)
        ones, zeros = np.ones(freq.size, dtype=complex), np.zeros(freq.size, dtype=complex)
        series = self.series_impedance(freq) / self.sections
        shunt = self.shunt_admittance(freq) / self.sections

        def stack(a, b, c, d):
            return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)

        theta = 2 * np.pi * freq * self.delay
        abcd = stack(np.cos(theta) + 0j, 1j * IMPEDANCE * np.sin(theta),
                     1j * np.sin(theta) / IMPEDANCE, np.cos(theta) + 0j)
        abcd = abcd @ stack(ones, zeros, shunt / 2, ones)
        for index in range(self.sections):
            abcd = abcd @ stack(ones, series, zeros, ones)
            abcd = abcd @ stack(ones, zeros, shunt if index < self.sections - 1 else shunt / 2, ones)
        frequency = skrf.Frequency.from_f(freq, unit="Hz")
        return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, IMPEDANCE), z0=IMPEDANCE,
                            name="ladder")

    def cutoff(self):
        """Highest resonance, the LC cut-off of one section."""
        return self.sections / (np.pi * np.sqrt(self.inductance * self.capacitance))

    def netlist(self, line):
        n = self.sections
        lines = [
            "* Generated by model/channel.py and must not be edited by hand.",
            f"* 40 ohm package and board trace, {LENGTH * 100:.0f} cm, "
            f"{line_loss_db(line):.2f} dB at {REFERENCE_FREQUENCY / 1e6:.0f} MHz "
            f"({SKIN_SHARE * 100:.0f} % skin, {(1 - SKIN_SHARE) * 100:.0f} % dielectric),",
            f"* {line.phase_delay(REFERENCE_FREQUENCY) * 1e12:.0f} ps phase delay at "
            f"{REFERENCE_FREQUENCY / 1e6:.0f} MHz. A lossless T line of {self.delay * 1e12:.1f} ps "
            f"is followed by {n} lumped RLGC sections.",
            ".subckt channel in out vss",
            "",
            "* DELAY",
            f"T1 in vss n0 vss z0={IMPEDANCE:g} td={self.delay:.6e} rel=10",
        ]

        def node(index):
            return "out" if index == n else f"n{index}"

        def shunt(index, share):
            text = [f"Cg{index} {node(index)} vss {self.capacitance * share / n:.6e}"]
            for k, (r, c) in enumerate(self.dielectric):
                text.append(f"Rd{index}_{k} {node(index)} d{index}_{k} {r * n / share:.6e}")
                text.append(f"Cd{index}_{k} d{index}_{k} vss {c * share / n:.6e}")
            return text

        lines += ["", "* LADDER"] + shunt(0, 0.5)
        for section in range(1, n + 1):
            chain = [f"s{section}_{k}" for k in range(len(self.skin) + 1)] + [node(section)]
            lines += ["", f"Rs{section} {node(section - 1)} {chain[0]} {self.resistance / n:.6e}",
                      f"Ls{section} {chain[0]} {chain[1]} {self.inductance / n:.6e}"]
            for k, (r, l) in enumerate(self.skin):
                lines.append(f"Rk{section}_{k} {chain[k + 1]} {chain[k + 2]} {r / n:.6e}")
                lines.append(f"Lk{section}_{k} {chain[k + 1]} {chain[k + 2]} {l / n:.6e}")
            lines += shunt(section, 0.5 if section == n else 1.0)
        lines += ["", ".ends channel", ""]
        return "\n".join(lines)


def line_loss_db(line):
    network = line.network(np.array([REFERENCE_FREQUENCY, 2 * REFERENCE_FREQUENCY]))
    return insertion_loss_db(network.f, network.s[:, 1, 0], REFERENCE_FREQUENCY)


def _nonnegative_fit(freq, target, poles, constant):
    """Fit target(f) ~ a + j w b + sum g_k (j f / p_k) / (1 + j f / p_k) with all terms >= 0."""
    s = 2j * np.pi * freq
    columns = ([np.ones_like(s)] if constant else []) + [s]
    columns += [(1j * freq / pole) / (1 + 1j * freq / pole) for pole in poles]
    matrix = np.array(columns).T / np.abs(target)[:, None]
    scaled = target / np.abs(target)
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([scaled.real, scaled.imag]))
    return solution


def fit_ladder(line):
    """Take out a lossless delay and fit the rest as one lumped RLGC line.

    The ladder keeps the line's characteristic impedance and its propagation
    less the T line's delay, so its totals are Zc * gamma' and gamma' / Zc.
    """
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    omega = 2 * np.pi * freq
    series = line.series_impedance(freq)
    shunt = line.shunt_admittance(freq)
    propagation = np.sqrt(series * shunt) * LENGTH
    characteristic = np.sqrt(series / shunt)

    delay = propagation[-1].imag / omega[-1] - LADDER_DELAY
    remainder = propagation - 1j * omega * delay
    z = _nonnegative_fit(freq, characteristic * remainder, SKIN_POLES, constant=True)
    y = _nonnegative_fit(freq, remainder / characteristic, DIELECTRIC_POLES, constant=False)

    skin = [(g, g / (2 * np.pi * pole)) for g, pole in zip(z[2:], SKIN_POLES) if g > 0]
    dielectric = [(1 / g, g / (2 * np.pi * pole)) for g, pole in zip(y[1:], DIELECTRIC_POLES) if g > 0]
    if z[1] <= 0 or y[0] <= 0:
        raise RuntimeError("ladder fit left no inductance or capacitance, so LADDER_DELAY must rise")
    return Ladder(delay=delay, resistance=z[0], inductance=z[1], skin=skin,
                  capacitance=y[0], dielectric=dielectric)


def build(directory):
    """Fit the line and write channel.sp into `directory`. Returns (line, ladder, path)."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    line = fit_line()
    ladder = fit_ladder(line)
    path = directory / "channel.sp"
    path.write_text(ladder.netlist(line))
    return line, ladder, path


# NGSPICE

def _ngspice(deck, folder, name):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    output = folder / f"{name}.txt"
    if result.returncode != 0 or not output.exists() or re.search(r"^\s*error|\berror:", log, re.I | re.M):
        raise RuntimeError(f"ngspice {name} deck failed, log in {folder / (name + '.log')}")
    data = np.loadtxt(output)
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"ngspice {name} deck wrote too few points")
    return data


def simulate_ac(subcircuit, folder):
    deck = f"""channel ac check
.include {subcircuit}
Vs src 0 dc 0 ac 1
Rs src in {IMPEDANCE:g}
Xch in out 0 channel
Rl out 0 {IMPEDANCE:g}
.control
set num_threads=1
ac dec 100 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
wrdata ac.txt v(out)
.endc
.end
"""
    data = _ngspice(deck, folder, "ac")
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 2])


def simulate_pulse(subcircuit, folder):
    corners = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
               PULSE_START + PULSE_WIDTH + PULSE_EDGE]
    values = [0, 0, 1, 1, 0]
    pwl = " ".join(f"{t:.4e} {v}" for t, v in zip(corners, values))
    deck = f"""channel pulse check
.include {subcircuit}
Vs src 0 pwl({pwl})
Rs src in {IMPEDANCE:g}
Xch in out 0 channel
Rl out 0 {IMPEDANCE:g}
.control
set num_threads=1
tran 1p {PULSE_STOP:g} 0 {PULSE_MAX_STEP:g}
wrdata pulse.txt v(out)
.endc
.end
"""
    data = _ngspice(deck, folder, "pulse")
    return data[:, 0], data[:, 1]


# CHECKS

def model_pulse(line):
    freq = np.arange(0, 40e9 + SPECTRUM_STEP / 2, SPECTRUM_STEP)
    s21 = line.network(freq).s[:, 1, 0]
    s21[0] = s21[0].real
    return pulse_from_s21(freq, s21, PULSE_WIDTH, PULSE_EDGE, PULSE_START, amplitude=0.5,
                          step=TIME_STEP)


def check(directory, plot=None, keep=False):
    """Build, simulate and compare. Results are (name, value, limit, passed) rows."""
    line, ladder, path = build(directory)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="check_", dir=directory))
    results = []
    try:
        ac_freq, ac_s21 = simulate_ac(path.resolve(), folder)
        model = line.network(ac_freq).s[:, 1, 0]
        band = ac_freq <= AC_LIMIT_FREQUENCY * (1 + 1e-9)
        error = np.abs(20 * np.log10(np.abs(ac_s21[band])) - 20 * np.log10(np.abs(model[band])))
        results.append(("ac_error_db", float(np.max(error)), AC_TOLERANCE_DB,
                        bool(np.max(error) <= AC_TOLERANCE_DB)))
        whole = np.abs(20 * np.log10(np.abs(ac_s21 / model)))
        results.append(("ac_error_5ghz_db", float(np.max(whole)), None, True))

        loss = insertion_loss_db(ac_freq, ac_s21, REFERENCE_FREQUENCY)
        results.append(("loss_800mhz_db", loss, f"{INSERTION_LOSS_DB} +- {LOSS_TOLERANCE_DB}",
                        bool(abs(loss - INSERTION_LOSS_DB) <= LOSS_TOLERANCE_DB)))

        reference = model_pulse(line)
        response = simulate_pulse(path.resolve(), folder)
        top = np.argmax(reference[1])
        above = np.nonzero(reference[1] > 0.02 * reference[1][top])[0]
        start = reference[0][above[0]]
        stop = min(reference[0][top] + 10 * PULSE_WIDTH, PULSE_STOP)
        errors = compare_pulses(reference, response, start, stop)
        results.append(("pulse_peak_error_pct", 100 * errors["peak"], 100 * PEAK_TOLERANCE,
                        bool(abs(errors["peak"]) <= PEAK_TOLERANCE)))
        results.append(("pulse_rms_error_pct", 100 * errors["rms"], 100 * SHAPE_TOLERANCE,
                        bool(errors["rms"] <= SHAPE_TOLERANCE)))
        results.append(("pulse_peak_shift_ps", 1e12 * errors["peak_shift"], None, True))
        results.append(("pulse_peak_v", float(np.max(reference[1])), None, True))

        if plot is not None:
            save_plot(line, ac_freq, ac_s21, plot)
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
    return line, ladder, results


def save_plot(line, ladder_freq, ladder_s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    total = line.network(freq).s[:, 1, 0]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    axes.semilogx(freq / 1e9, 20 * np.log10(np.abs(total)), "k", label="line model")
    axes.semilogx(freq / 1e9, -line.attenuation_db(freq, dielectric=False), "--", label="skin part")
    axes.semilogx(freq / 1e9, -line.attenuation_db(freq, skin=False), ":", label="dielectric part")
    pick = slice(None, None, 8)
    axes.semilogx(ladder_freq[pick] / 1e9, 20 * np.log10(np.abs(ladder_s21[pick])), "o",
                  markersize=3, label="ladder, ngspice ac")
    axes.axvline(REFERENCE_FREQUENCY / 1e9, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the channel and write its ngspice ladder.")
    parser.add_argument("--out", default=str(ROOT / "build" / "channel"),
                        help="directory for channel.sp and the check runs")
    parser.add_argument("--plot", help="loss plot PNG (default: channel_loss.png in --out)")
    parser.add_argument("--keep", action="store_true", help="keep the ngspice check folder")
    args = parser.parse_args(argv)

    directory = pathlib.Path(args.out)
    plot = args.plot or directory / "channel_loss.png"
    line, ladder, results = check(directory, plot, args.keep)

    skin = line.attenuation_db(REFERENCE_FREQUENCY, dielectric=False)
    dielectric = line.attenuation_db(REFERENCE_FREQUENCY, skin=False)
    print(f"line_length_cm = {LENGTH * 100:.0f}")
    print(f"line_delay_800mhz_ps = {line.phase_delay(REFERENCE_FREQUENCY) * 1e12:.1f}")
    print(f"skin_corner_mhz = {line.skin_corner / 1e6:.3f}")
    print(f"loss_tangent = {line.loss_tangent:.4f}")
    print(f"skin_db = {skin:.3f}")
    print(f"dielectric_db = {dielectric:.3f}")
    print(f"t_line_delay_ps = {ladder.delay * 1e12:.1f}")
    print(f"ladder_sections = {ladder.sections}")
    print(f"ladder_skin_branches = {len(ladder.skin)}")
    print(f"ladder_dielectric_branches = {len(ladder.dielectric)}")
    print(f"ladder_cutoff_ghz = {ladder.cutoff() / 1e9:.1f}")
    failed = []
    for name, value, limit, passed in results:
        bound = "" if limit is None else f"  (limit {limit})"
        print(f"{name} = {value:.4g}{bound}{'' if passed else '  FAIL'}")
        if not passed:
            failed.append(name)
    if failed:
        print(f"channel: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
