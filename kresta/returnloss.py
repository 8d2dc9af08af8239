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
