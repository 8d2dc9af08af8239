from pathlib import Path

import numpy as np

from kresta import netlist, spice

ROOT = Path(__file__).resolve().parents[1]

PAD = "150f"
AC_POINTS_PER_DECADE = 40
AC_START = 10e6
AC_STOP = 80e9
NOISE_START = 10e6
NOISE_STOP = 40e9
GAIN_FREQUENCY = 100e6
CIN_FREQUENCY = 2e9

# p and n ladder nodes at each comparator's inputs, threshold by threshold from the lowest
COMPARATOR_TAPS = [("tp0", "tn6"), ("cp1", "cn5"), ("cp2", "cn4"), ("cp3", "cn3"), ("cp4", "cn2"),
                   ("cp5", "cn1"), ("tp6", "tn0")]


def frontend_deck(title, control, adcs=4):
    """Bias, front end and its flash ADCs with their clocks held in track, fed through 50 ohm and pads."""
    return "\n".join([
        title,
        ".include header.spice",
        ".include cells.spice",
        ".param vterm = {0.76*vdd}",
        "",
        "* SUPPLIES AND BIAS",
        "Vccfe vccfe 0 {vdd}",
        "Vccbias vccbias 0 {vdd}",
        "Vccadc vccadc 0 {vdd}",
        "Xbias vccbias 0 vbn vbg bias",
        spice.bias_start("xbias"),
        "",
        "* DRIVER AND PADS",
        "Vsp srcp 0 dc {vterm} ac 0.5",
        "Vsn srcn 0 dc {vterm} ac 0.5 180",
        "Rsp srcp padp 50",
        "Rsn srcn padn 50",
        f"Cpadp padp 0 {PAD}",
        f"Cpadn padn 0 {PAD}",
        "Xfe padp padn vccfe 0 vbn out0p out0n out1p out1n out2p out2n out3p out3n rx_frontend",
        "",
        "* ADC LOADS",
        "* Each ADC's clock is held in track through 50 ohm, as in its threshold deck, on the pins",
        "* and on the spine behind the ADC's clock coupling.",
        "Vckp ckps 0 {vdd-1.15}",
        "Vckn ckns 0 {vdd-0.85}",
        "Rckp ckps ckp 50",
        "Rckn ckns ckn 50",
    ] + [f"Rs{k}{side} ck{side}s xadc{k}.sck{side} 50" for k in range(adcs) for side in "pn"] + [
        # The noise deck's operating point failed at cold on the default solver unless the
        # clocks started at their held levels.
        ".nodeset v(ckp)={vdd-1.15} v(ckn)={vdd-0.85} " + " ".join(
            f"v(xadc{k}.sckp)={{vdd-1.15}} v(xadc{k}.sckn)={{vdd-0.85}}" for k in range(adcs))
    ] + [
        f"Xadc{k} out{k}p out{k}n ckp ckn vbg a{k}b0p a{k}b0n a{k}b1p a{k}b1n a{k}b2p a{k}b2n vccadc 0 vbn flash_adc"
         for k in range(adcs)]
      + [f"Ca{k}b{j}{s} a{k}b{j}{s} 0 20f" for k in range(adcs) for j in range(3) for s in "pn"]
      + ["", ".control", control, ".endc", ".end", ""])


def ac_control():
    return "\n".join([
        "option klu",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let vin = v(padp) - v(padn)",
        "let h = (v(out0p) - v(out0n)) / vin",
        "let pre = (v(xadc0.xc4.pap) - v(xadc0.xc4.pan)) / (v(out0p) - v(out0n))",
        "let zin = vin / (-i(vsp))",
        "let hr = real(h)",
        "let hi = imag(h)",
        "let zr = real(zin)",
        "let zi = imag(zin)",
        "let pr = real(pre)",
        "let pim = imag(pre)",
        "set wr_singlescale",
        "wrdata frontend_ac.txt hr hi zr zi pr pim",
        *[line for k, (plus, minus) in enumerate(COMPARATOR_TAPS) for line in (
            f"let tap{k} = (v(xadc0.{plus}) - v(xadc0.{minus})) / (v(out0p) - v(out0n))",
            f"let tr{k} = real(tap{k})", f"let ti{k} = imag(tap{k})")],
        "wrdata frontend_taps.txt " + " ".join(f"tr{k} ti{k}" for k in range(len(COMPARATOR_TAPS))),
    ])


def noise_control():
    # With the follower tails behind their collector resistors and the re-biased spine, the noise
    # deck's operating point failed at cold on the default solver. A 1 Tohm shunt on every node
    # finds it, and its current noise is far below any device's.
    return "\n".join([
        "option rshunt=1e12",
        f"noise v(xadc0.xc4.pap, xadc0.xc4.pan) vsp dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "print onoise_total",
    ])


def read_ac(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 7 or data.shape[0] < 20:
        raise spice.SpiceError(f"{path} has shape {data.shape}, expected at least 20 rows of 7 columns")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise spice.SpiceError(f"{path} frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def read_taps(path, frequency):
    """Each comparator input over the ADC input (7 x frequencies), on the ac file's grid."""
    data = np.loadtxt(path)
    columns = 1 + 2 * len(COMPARATOR_TAPS)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] != len(frequency):
        raise spice.SpiceError(f"{path} has shape {data.shape}, expected {len(frequency)} rows of {columns} columns")
    if not np.all(np.isfinite(data)) or not np.allclose(data[:, 0], frequency, rtol=1e-9):
        raise spice.SpiceError(f"{path} holds a value that is not finite or a different frequency grid")
    return (data[:, 1::2] + 1j * data[:, 2::2]).T


def input_side(frequency, zin):
    """Input resistance and capacitance a side from the differential input impedance, pad excluded."""
    admittance = 2.0 / zin
    resistance = 1.0 / np.interp(GAIN_FREQUENCY, frequency, admittance.real)
    susceptance = np.interp(CIN_FREQUENCY, frequency, admittance.imag)
    capacitance = susceptance / (2 * np.pi * CIN_FREQUENCY) - 150e-15
    if not (resistance > 0 and capacitance > 0):
        raise spice.SpiceError(f"input side reads {resistance:.1f} ohm and {capacitance * 1e15:.1f} fF")
    return float(resistance), float(capacitance)


def referred_noise_mv(onoise_v, frequency, preamp_gain):
    """Noise at the preamp output referred to the ADC input by the preamp's gain at GAIN_FREQUENCY."""
    gain = abs(np.interp(GAIN_FREQUENCY, frequency, preamp_gain.real)
               + 1j * np.interp(GAIN_FREQUENCY, frequency, preamp_gain.imag))
    if not (np.isfinite(onoise_v) and onoise_v > 0) or not gain > 0.5:
        raise spice.SpiceError(f"noise {onoise_v} V rms or preamp gain {gain:.2f} out of range")
    return float(onoise_v / gain * 1e3), float(gain)


def measure_frontend(folder):
    """ac response, input side and referred noise of the front end with its ADC loads."""
    spice.run(frontend_deck("kresta model front end ac", ac_control()), folder, "frontend_ac")
    frequency, h, zin, preamp = read_ac(Path(folder) / "frontend_ac.txt")
    taps = read_taps(Path(folder) / "frontend_taps.txt", frequency)
    term, cin = input_side(frequency, zin)
    # .noise runs on the default solver, since KLU breaks it, with ADC 0 alone, because with all four
    # the default solver takes minutes. At typical the preamp output noise was 1.948 mV with ADC 0
    # alone against 1.941 mV with all four. A nodeset from the KLU operating point is not given: it
    # saved time at typical but pushed the slow corner into 600 s of gmin stepping.
    log = spice.run(frontend_deck("kresta model front end noise", noise_control(), adcs=1), folder, "frontend_noise")
    onoise = spice.values(log, ["onoise_total"])["onoise_total"]
    noise_mv, gain = referred_noise_mv(onoise, frequency, preamp)
    return {"frequency": frequency, "response": h, "taps": taps, "term_ohms": term, "cin_f": cin,
            "noise_mv": noise_mv, "preamp_gain": gain}


def measure_corner(folder, header_text, cells_text, vdd, rj_ps=0.5):
    """The model's block measurements at one corner: front end, thresholds and noise."""
    from kresta import ami
    folder = write_inputs(folder, header_text, cells_text)
    frontend = measure_frontend(folder)
    # One ADC's thresholds and comparator inputs stand for all four. The lane's own four-ADC deck
    # needs the lane's operating point for its clock levels and start, which this bench does not solve.
    thresholds = np.tile(one_adc_thresholds(folder), (4, 1))
    corner = ami.Corner(frequency=frontend["frequency"], response=frontend["response"], thresholds_mv=thresholds,
                        noise_mv=frontend["noise_mv"], rj_ps=rj_ps, term_ohms=frontend["term_ohms"],
                        cin_f=frontend["cin_f"], ladder=np.tile(frontend["taps"], (4, 1, 1)))
    return corner, frontend


NOMINAL_THRESHOLDS = 50.0 * np.arange(-3, 4)


def one_adc_thresholds(folder):
    """The seven thresholds of one flash ADC fed through 50 ohm, clock held in track, in mV."""
    deck = (ROOT / "benches/unit/adc_thresholds.sp").read_text()
    log = spice.run(deck, folder, "thresholds")
    names = [f"th_{k}" for k in range(1, 8)]
    found = spice.values(log, names)
    thresholds = np.array([found[name] for name in names])
    if np.any(np.diff(thresholds) <= 0):
        raise spice.SpiceError(f"thresholds do not rise: {thresholds}")
    if np.max(np.abs(thresholds - NOMINAL_THRESHOLDS)) > 25.0:
        raise spice.SpiceError(f"thresholds more than half an LSB from nominal: {thresholds}")
    return thresholds


def hand_netlists(corner):
    """Header and cells for a run outside the sign-off command."""
    leaves = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder", "demux_cml", "divider_cml", "retimer",
              "flash_adc"]
    return spice.corner_header(corner), "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in leaves)


def write_inputs(folder, header_text, cells_text):
    """Header and cells in a fresh run folder, identical parallel branches and exact duplicates
    joined where no mismatch library is loaded."""
    folder = spice.prepare(folder)
    if not netlist.loads_mismatch(header_text):
        joined, _ = netlist.join_parallel_branches(cells_text, header_text)
        cells_text, _ = netlist.merge_parallel(joined, header_text)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    return folder
