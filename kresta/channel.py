import argparse
import math
import os
import pathlib
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.optimize import least_squares

from kresta.capture import read_wrdata

SPEED_OF_LIGHT = 299792458.0
REFERENCE_OHMS = 50.0
UNIT_INTERVAL = 62.5e-12
EDGE_TIME = 20e-12
NYQUIST = 8e9
DIELECTRIC_LOW = 1e3            # Djordjevic-Sarkar lower corner, Hz
DIELECTRIC_HIGH = 1e12          # Djordjevic-Sarkar upper corner, Hz
SKIN_REFERENCE = 1e9
LOWPASS_RATIO = 100


# BOARD STRIPLINE

@dataclass(frozen=True)
class Stripline:
    length: float                   # m
    z0: float = 50.0                # lossless impedance at 8 GHz
    epsilon_r: float = 4.0          # at 8 GHz
    tan_delta: float = 0.018        # at 8 GHz
    r_dc: float = 9.85              # ohm/m, 0.10 mm x 17.5 um copper
    skin: float = 60.0              # ohm/m at 1 GHz, both faces, planes and roughness

    @property
    def inductance(self):
        return self.z0 * math.sqrt(self.epsilon_r) / SPEED_OF_LIGHT

    @property
    def capacitance(self):
        return math.sqrt(self.epsilon_r) / (SPEED_OF_LIGHT * self.z0)

    def permittivity(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        spread = np.log((DIELECTRIC_HIGH + 1j * frequency) / (DIELECTRIC_LOW + 1j * frequency))
        at_nyquist = np.log((DIELECTRIC_HIGH + 1j * NYQUIST) / (DIELECTRIC_LOW + 1j * NYQUIST))
        slope = self.tan_delta * self.epsilon_r / -at_nyquist.imag
        infinite = self.epsilon_r - slope * at_nyquist.real
        return infinite + slope * spread

    def series_impedance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        skin = self.skin * (1 + 1j) * np.sqrt(frequency / SKIN_REFERENCE)
        return self.r_dc + skin + 1j * omega * self.inductance

    def shunt_admittance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        relative = self.permittivity(frequency) / self.epsilon_r
        return 1j * omega * self.capacitance * relative

    def delay(self, frequency=NYQUIST):
        z = self.series_impedance(frequency)
        y = self.shunt_admittance(frequency)
        beta = np.sqrt(z * y).imag
        return float(beta * self.length / (2 * np.pi * frequency))

    def network(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        z = self.series_impedance(frequency)
        y = self.shunt_admittance(frequency)
        grid = skrf.Frequency.from_f(frequency, unit="Hz")
        media = skrf.media.DistributedCircuit(
            frequency=grid, z0_port=REFERENCE_OHMS,
            R=z.real, L=z.imag / (2 * np.pi * frequency),
            G=y.real, C=y.imag / (2 * np.pi * frequency))
        return media.line(self.length, unit="m")

    def s21(self, frequency):
        return self.network(frequency).s[:, 1, 0]


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def stripline_for_loss(target_db, base=None):
    base = base or Stripline(length=0.3)
    per_metre = loss_db(base.s21([NYQUIST]))[0] / base.length
    line = replace(base, length=target_db / per_metre)
    for _ in range(3):
        line = replace(line, length=line.length * target_db / loss_db(line.s21([NYQUIST]))[0])
    return line


CHANNELS = {
    "ch14": stripline_for_loss(14.15),
    "ch18": stripline_for_loss(18.15),
}


# RATIONAL FIT

@dataclass(frozen=True)
class SectionFit:
    delay: float                    # s, lossless T line
    series_ohms: float              # DC resistance of the line
    corners: tuple                  # (pole Hz, zero Hz) per bridged-T section

    def s21(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        response = 2 * REFERENCE_OHMS / (2 * REFERENCE_OHMS + self.series_ohms) * np.exp(-s * self.delay)
        for pole, zero in self.corners:
            response = response * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
        return response


def fit_sections(line, sections=10, low=10e6, high=40e9, points=240):
    frequency = np.geomspace(low, high, points)
    reference = line.s21(frequency)
    start_delay = line.delay(high)

    # Unwrap the excess phase on a fine linear grid, where the delay cannot alias.
    dense = np.linspace(low, high, 40000)
    excess = line.s21(dense) * np.exp(2j * np.pi * dense * start_delay)
    phase = np.interp(frequency, dense, np.unwrap(np.angle(excess)))
    target = np.log(np.abs(reference)) + 1j * phase
    weight = np.sqrt(np.abs(reference))

    # The DC resistance stays a plain series resistor, so the SPICE form has no shunt path at DC.
    series = line.r_dc * line.length

    def unpack(x):
        poles = 10.0 ** x[:sections]
        zeros = poles * 10.0 ** x[sections:2 * sections]
        return x[-1] * 1e-12, poles, zeros

    def model_log(x):
        extra_delay, poles, zeros = unpack(x)
        s = 2j * np.pi * frequency
        value = np.log(2 * REFERENCE_OHMS / (2 * REFERENCE_OHMS + series)) - s * extra_delay
        for pole, zero in zip(poles, zeros):
            value = value + np.log1p(s / (2 * np.pi * zero)) - np.log1p(s / (2 * np.pi * pole))
        return value

    def residual(x):
        error = model_log(x) - target
        return np.concatenate([error.real, error.imag * weight])

    initial = np.concatenate([np.linspace(np.log10(low) + 0.5, np.log10(high) + 0.3, sections),
                              np.full(sections, 0.3), [0.0]])
    lower = np.concatenate([np.full(sections, 5.0), np.full(sections, 1e-3), [-400.0]])
    upper = np.concatenate([np.full(sections, 12.0), np.full(sections, 3.0), [400.0]])
    result = least_squares(residual, initial, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    extra_delay, poles, zeros = unpack(result.x)

    # A zero far above its pole leaves a plain LC lowpass section, written without its resistors.
    zeros = np.where(zeros > LOWPASS_RATIO * poles, np.inf, zeros)
    order = np.argsort(poles)
    corners = tuple((float(poles[k]), float(zeros[k])) for k in order)
    return SectionFit(delay=start_delay + extra_delay, series_ohms=series, corners=corners)


# SPICE FORM

def _value(number):
    return f"{number:.6g}"


def _line_netlist(side, fit):
    r0 = REFERENCE_OHMS
    lines = [f"t{side} in{side} ref a{side}0 ref z0={_value(r0)} td={_value(fit.delay)} rel=10",
             f"rdc{side} a{side}0 a{side}1 {_value(fit.series_ohms)}"]
    node = f"a{side}1"
    for index, (pole, zero) in enumerate(fit.corners, start=2):
        after = f"out{side}" if index == len(fit.corners) + 1 else f"a{side}{index}"
        middle = f"m{side}{index}"
        lines.append(f"rb{side}{index}a {node} {middle} {_value(r0)}")
        lines.append(f"rb{side}{index}b {middle} {after} {_value(r0)}")

        # lowpass, series L and shunt C
        if math.isinf(zero):
            inductance = r0 / (2 * np.pi * pole)
            lines.append(f"ls{side}{index} {node} {after} {_value(inductance)}")
            lines.append(f"ch{side}{index} {middle} ref {_value(inductance / r0 ** 2)}")

        # shelf, series R || L and shunt R + C
        else:
            ohms = r0 * (zero / pole - 1)
            inductance = ohms / (2 * np.pi * zero)
            lines.append(f"rs{side}{index} {node} {after} {_value(ohms)}")
            lines.append(f"ls{side}{index} {node} {after} {_value(inductance)}")
            lines.append(f"rh{side}{index} {middle} h{side}{index} {_value(r0 * r0 / ohms)}")
            lines.append(f"ch{side}{index} h{side}{index} ref {_value(inductance / r0 ** 2)}")
        node = after
    return lines


def subcircuit(name, fit):
    body = [f".subckt {name} inp inn outp outn ref"]
    body.append("* POSITIVE LINE")
    body += _line_netlist("p", fit)
    body.append("* NEGATIVE LINE")
    body += _line_netlist("n", fit)
    body.append(f".ends {name}")
    return "\n".join(body) + "\n"


def element_count(netlist):
    return sum(1 for text in netlist.splitlines() if text[:1].lower() in "rlct" and not text.startswith("*"))


def write_deck(path):
    path = pathlib.Path(path)
    name = path.stem
    line = CHANNELS[name]
    fit = fit_sections(line)
    header = [
        f"* generated by python3 -m kresta.channel --write {path.parent.name}/{path.name}",
        f"* board stripline {line.length * 1e3:.1f} mm, reference loss "
        f"{loss_db(line.s21([NYQUIST]))[0]:.2f} dB at 8 GHz, fitted {loss_db(fit.s21([NYQUIST]))[0]:.2f} dB",
    ]
    path.write_text("\n".join(header) + "\n" + subcircuit(name, fit))
    return fit


# NGSPICE RUNS

def run_ngspice(deck, folder=None):
    folder = pathlib.Path(folder or tempfile.mkdtemp(prefix="kresta-channel-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    completed = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return folder


def _bench(name, include, sources, analysis, output):
    return "\n".join([
        f"* {name} channel bench",
        f".include {include}",
        f"xch inp inn outp outn 0 {name}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "rlp outp 0 50",
        "rln outn 0 50",
        *sources,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        "let vd = v(outp) - v(outn)",
        f"wrdata {output} vd",
        ".endc",
        ".end",
        "",
    ])


def ac_deck(name, include, sweep="dec 40 100e6 20e9"):
    return _bench(name, include, ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180"], f"ac {sweep}", "ac.txt")


def pulse_source_lines(start=100e-12, amplitude=1.0):
    times = [0, start - EDGE_TIME / 2, start + EDGE_TIME / 2,
             start + UNIT_INTERVAL - EDGE_TIME / 2, start + UNIT_INTERVAL + EDGE_TIME / 2]
    levels = [0, 0, amplitude / 2, amplitude / 2, 0]
    positive = " ".join(f"{_value(t)} {_value(v)}" for t, v in zip(times, levels))
    negative = " ".join(f"{_value(t)} {_value(-v)}" for t, v in zip(times, levels))
    return [f"vsp sp 0 pwl({positive})", f"vsn sn 0 pwl({negative})"]


def pulse_deck(name, include, stop, step, start=100e-12):
    analysis = f"tran {_value(step)} {_value(stop)} 0 {_value(step)}"
    return _bench(name, include, pulse_source_lines(start), analysis, "tran.txt")


# MEASUREMENTS

def channel_loss_db(ac_rows, *, frequency=NYQUIST, source_volts=1.0):
    """Differential insertion loss from (frequency, real, imag) rows of v(outp) - v(outn).

    The bench drives a differential EMF of source_volts behind 50 ohm a side into 50 ohm a side.
    """
    rows = np.asarray(ac_rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) == 0 or not np.all(np.isfinite(rows)):
        raise ValueError("ac rows must be finite (frequency, real, imag) triples")
    order = np.argsort(rows[:, 0])
    rows = rows[order]
    if not rows[0, 0] <= frequency <= rows[-1, 0]:
        raise ValueError(f"{frequency:g} Hz is outside the ac sweep")
    gain = 2 * np.hypot(rows[:, 1], rows[:, 2]) / source_volts
    if np.any(gain <= 0):
        raise ValueError("zero output in the ac sweep")
    return float(np.interp(frequency, rows[:, 0], loss_db(gain)))


def reference_pulse(line, times, start=100e-12, amplitude=1.0, span=16e-9, top=400e9):
    step = 1 / span
    frequency = np.arange(0, top + step, step)
    frequency[0] = 1e3
    s21 = line.s21(frequency) if isinstance(line, Stripline) else line(frequency)
    centre = start + UNIT_INTERVAL / 2
    shape = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * EDGE_TIME)
    spectrum = amplitude / 2 * s21 * shape * np.exp(-2j * np.pi * frequency * centre)
    count = 2 * (len(frequency) - 1)
    waveform = np.fft.irfft(spectrum, n=count) / (1 / (count * step))
    grid = np.arange(count) / (count * step)
    return np.interp(times, grid, waveform)


def cursors(times, values, count=4, main_time=None):
    times = np.asarray(times)
    values = np.asarray(values)
    if main_time is None:
        main_time = times[np.argmax(values)]
    instants = main_time + UNIT_INTERVAL * np.arange(count)
    return instants, np.interp(instants, times, values)


def pulse_agreement(name, include, folder, step=0.25e-12):
    line = CHANNELS[name]
    stop = line.delay() + 1.2e-9
    run_ngspice(pulse_deck(name, include, stop, step), folder)
    times, vectors = read_wrdata(pathlib.Path(folder) / "tran.txt", ["vd"])
    spice = vectors["vd"]
    reference = reference_pulse(line, times)
    instants, expected = cursors(times, reference)
    _, measured = cursors(times, spice, main_time=instants[0])
    return instants, expected, measured


# PLOT

def plot_loss(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(100e6, 20e9, 61)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name, colour in (("ch14", "tab:blue"), ("ch18", "tab:red")):
        include = pathlib.Path(__file__).resolve().parent.parent / "benches" / f"{name}.sp"
        run = run_ngspice(ac_deck(name, include, "dec 20 100e6 20e9"), pathlib.Path(folder) / name)
        measured, vectors = read_wrdata(run / "ac.txt", ["vd"], complex_values=True)
        axes.plot(frequency / 1e9, loss_db(CHANNELS[name].s21(frequency)), color=colour,
                  label=f"{name} reference")
        axes.plot(measured / 1e9, loss_db(2 * vectors["vd"]), "o", color=colour, markersize=2.5,
                  label=f"{name} ngspice ac")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.invert_yaxis()
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m kresta.channel")
    parser.add_argument("--write", action="append", default=[], help="deck to generate (ch14.sp, ch18.sp)")
    parser.add_argument("--plot", help="loss figure to draw from the written decks")
    parser.add_argument("--run-folder", default=os.environ.get("TMPDIR", "/tmp") + "/kresta-channel")
    options = parser.parse_args()
    for path in options.write:
        fit = write_deck(path)
        line = CHANNELS[pathlib.Path(path).stem]
        print(f"{path}: length {line.length * 1e3:.1f} mm, delay {fit.delay * 1e12:.1f} ps, "
              f"loss {loss_db(line.s21([NYQUIST]))[0]:.3f} dB reference, "
              f"{loss_db(fit.s21([NYQUIST]))[0]:.3f} dB fitted, "
              f"{element_count(pathlib.Path(path).read_text())} elements")
    if options.plot:
        plot_loss(options.plot, options.run_folder)


if __name__ == "__main__":
    main()
