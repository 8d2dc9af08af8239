import re
from pathlib import Path

import numpy as np

from kresta import modelblocks, spice

REFERENCE_OHMS = 100.0
BAND_START = 100e6
BAND_STOP = 8e9
PAD_F = 150e-15
SWEEP_POINTS = 397            # 20 MHz steps, both band edges on the grid


def control(sweep="sweep.txt"):
    return "\n".join([
        "option klu",
        f"ac lin {SWEEP_POINTS} {BAND_START:g} {BAND_STOP:g}",
        "let zin = (v(padp) - v(padn)) / (-i(vsp))",
        "let zr = real(zin)",
        "let zi = imag(zin)",
        "set wr_singlescale",
        f"wrdata {sweep} zr zi",
    ])


def side_control():
    """Each side's capacitance at 8 and 2 GHz from its own current, pad excluded, so an unequal side is seen."""
    return "\n".join([
        "option klu",
        "ac lin 3 2G 8G",
        "let yp = ((v(srcp) - v(padp))/50)/v(padp)",
        "let yn = ((v(srcn) - v(padn))/50)/v(padn)",
        f"let cin_p = imag(yp)/(2*pi*frequency)*1e15 - {PAD_F * 1e15:g}",
        f"let cin_n = imag(yn)/(2*pi*frequency)*1e15 - {PAD_F * 1e15:g}",
        "meas ac cin_p_ff find cin_p at=8G",
        "meas ac cin_n_ff find cin_n at=8G",
        "meas ac cin_p_2g_ff find cin_p at=2G",
        "let cin_ff = cin_p_ff",
        "if cin_n_ff > cin_p_ff",
        "  let cin_ff = cin_n_ff",
        "end",
        "print cin_ff",
    ])


def side_capacitance(log_text):
    """cin_p_ff, cin_n_ff and cin_ff from a side_control() log; a missing or non-finite one fails."""
    found = {}
    for name in ("cin_p_ff", "cin_n_ff", "cin_ff"):
        values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
        if not values:
            raise spice.SpiceError(f"the input-capacitance run printed no {name}")
        value = float(values[-1])
        if not np.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"{name} reads {value}")
        found[name] = value
    if abs(found["cin_ff"] - max(found["cin_p_ff"], found["cin_n_ff"])) > 1e-3 * found["cin_ff"]:
        raise spice.SpiceError("cin_ff is not the larger side")
    return found


def read_sweep(path):
    """Frequency and differential input impedance from a wrdata file of zr and zi."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 20:
        raise spice.SpiceError(f"{path} has shape {data.shape}, expected at least 20 rows of 3 columns")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise spice.SpiceError(f"{path} frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def return_loss_db(zin, reference=REFERENCE_OHMS):
    s11 = (zin - reference) / (zin + reference)
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(np.abs(s11))


def worst_return_loss(frequency, zin, start=BAND_START, stop=BAND_STOP):
    """Lowest return loss over the band and its frequency; the sweep must span the band."""
    # Allow for the last digit of a printed frequency.
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise spice.SpiceError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                               f"{start:g} to {stop:g} Hz")
    inside = (frequency >= start * (1 - 1e-6)) & (frequency <= stop * (1 + 1e-6))
    loss = return_loss_db(zin[inside])
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(frequency[inside][worst])


def input_capacitance(frequency, zin, at=BAND_STOP, pad=PAD_F):
    """Capacitance a side at one frequency, pad excluded: the imaginary part of one side's
    admittance (twice the differential one) over omega."""
    if not frequency[0] <= at * (1 + 1e-6) or not at * (1 - 1e-6) <= frequency[-1]:
        raise spice.SpiceError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach {at:g} Hz")
    susceptance = np.interp(at, frequency, (2.0 / zin).imag)
    capacitance = susceptance / (2 * np.pi * at) - pad
    if not capacitance > 0:
        raise spice.SpiceError(f"input capacitance reads {capacitance * 1e15:.1f} fF a side at {at:g} Hz")
    return float(capacitance)


def measure(folder, header_text, cells_text):
    """Differential S11 of the front end behind its pads, loaded by its four flash ADCs."""
    folder = modelblocks.write_inputs(folder, header_text, cells_text)
    spice.run(modelblocks.frontend_deck("kresta rl front end S11", control()), folder, "rl")
    frequency, zin = read_sweep(Path(folder) / "sweep.txt")
    loss, at = worst_return_loss(frequency, zin)
    return {"return_loss_db": loss, "worst_at_hz": at, "cin_f": input_capacitance(frequency, zin)}


def measure_sides(folder, header_text, cells_text):
    """Each side's input capacitance of the front end behind its pads, loaded by its four flash ADCs."""
    folder = modelblocks.write_inputs(folder, header_text, cells_text)
    log = spice.run(modelblocks.frontend_deck("kresta front end input capacitance", side_control()), folder, "cin")
    return side_capacitance(log)
