import subprocess
from pathlib import Path

import numpy as np

from kresta import capture, spice

ADCS = 4
COMPARATORS = 7
SWING_V = 0.8
SETTLE_S = 2e-9
RAMP_S = 60e-9
PREAMP = "xlane.xadc{adc}.{side}{comparator}"  # averaged preamp outputs pa1..pa7 and na1..na7, the latches' inputs
ADC_INPUT = "xlane.o{adc}{side}"
NOMINAL_MV = 50.0 * np.arange(-3, 4)

# The flash ADCs' tail bias pin is held at 0.6 V, so that every latch and encoder tail runs
# at a microampere or less. No latch then has the loop gain to hold a state, and neither the
# operating point nor the ramp meets a latch near its balance point, while the preamps
# (resistor tails), the ladders and the averaging network work as in the lane. A latch at its
# working bias takes a few microamperes of base current from each preamp output, alike on
# both sides near a threshold.
TOP = """.subckt threshold_top inp inn k0p k0n k1p k1n k2p k2n k3p k3n vcc_bias vcc_fe vcc_adc vss
Xbias vcc_bias vss vbn vbg bias
Xfe inp inn vcc_fe vss vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Vtrickle trickle vss 0.6
Xadc0 o0p o0n k0p k0n vbg a0b0p a0b0n a0b1p a0b1n a0b2p a0b2n vcc_adc vss trickle flash_adc
Xadc1 o1p o1n k1p k1n vbg a1b0p a1b0n a1b1p a1b1n a1b2p a1b2n vcc_adc vss trickle flash_adc
Xadc2 o2p o2n k2p k2n vbg a2b0p a2b0n a2b1p a2b1n a2b2p a2b2n vcc_adc vss trickle flash_adc
Xadc3 o3p o3n k3p k3n vbg a3b0p a3b0n a3b1p a3b1n a3b2p a3b2n vcc_adc vss trickle flash_adc
.ends threshold_top
"""


class ThresholdError(RuntimeError):
    pass


def preamp_node(adc, comparator, side):
    """The flash ADC's node on the comparator's pap or pan port."""
    return PREAMP.format(adc=adc, comparator=comparator, side={"pap": "pa", "pan": "na"}[side])


def vectors_needed():
    names = ["v(sp)", "v(sn)"]
    for adc in range(ADCS):
        names += [f"v({ADC_INPUT.format(adc=adc, side=side)})" for side in "pn"]
        for comparator in range(1, COMPARATORS + 1):
            names += [f"v({preamp_node(adc, comparator, side)})" for side in ("pap", "pan")]
    return names


def deck(vdd, common_mode, solver="klu"):
    """Bias, front end and four flash ADCs with their latches starved.

    The input goes from -SWING_V to +SWING_V open circuit and back through 50 ohm a side, and
    each clock pin sits at a steady level through 50 ohm.
    """
    stop = SETTLE_S + 2 * RAMP_S
    corners = [(0.0, 0.0), (SETTLE_S / 2, -1.0), (SETTLE_S, -1.0), (SETTLE_S + RAMP_S, 1.0), (stop, -1.0)]
    sources = []
    for side, sign in {"p": 1.0, "n": -1.0}.items():
        points = " ".join(f"{time:.6g} {common_mode + sign * level * SWING_V / 2:.6g}" for time, level in corners)
        sources += [f"Vs{side} s{side} 0 pwl({points})", f"Rs{side} s{side} rx{side} 50"]
    clocks = [f"Vck ck 0 {vdd - 1.0:.6g}"] + [f"Rk{adc}{side} ck xk{adc}{side} 50" for adc in range(ADCS)
                                               for side in "pn"]
    names = vectors_needed()
    return "\n".join([
        "kresta flash ADC thresholds",
        ".include header.spice",
        ".include cells.spice",
        TOP,
        *(f"V{name} {name} 0 {vdd}" for name in ("vcc_bias", "vcc_fe", "vcc_adc")),
        *sources,
        *clocks,
        "Xlane rxp rxn xk0p xk0n xk1p xk1n xk2p xk2n xk3p xk3n vcc_bias vcc_fe vcc_adc 0 threshold_top",
        spice.bias_start("xlane.xbias"),
        f".save {' '.join(names)}",
        ".option method=gear",
        ".control",
        "option klu" if solver == "klu" else "",
        f"tran 20p {stop:.6g} 0 200p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata thresholds.txt {' '.join(names)}",
        ".endc", ".end", ""])


def crossings(times, difference):
    """Times where difference changes sign, by linear interpolation."""
    index = np.nonzero(np.diff(np.signbit(difference)))[0]
    a, b = difference[index], difference[index + 1]
    return times[index] - a * (times[index + 1] - times[index]) / (b - a)


def referred(times, vectors, start, turn):
    """4 x 7 thresholds in mV from a ramp up from `start` to `turn` and back, referred to ADC 0's input.

    Each preamp output must cross zero once on the way up and once on the way down, and the
    threshold is the mean of ADC 0's differential input at the two crossings, less its mean at
    the two zero crossings of the source. The mean cancels the lag of the ramp, and the offset
    goes because the link model's signal is an ac response, which carries none.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 3 or not times[0] <= start < turn < times[-1]:
        raise ThresholdError("the ramp does not turn inside the record")
    missing = [name for name in vectors_needed() if name not in vectors]
    if missing:
        raise ThresholdError(f"no vector {missing[0]}")
    adc0 = vectors[f"v({ADC_INPUT.format(adc=0, side='p')})"] - vectors[f"v({ADC_INPUT.format(adc=0, side='n')})"]

    def up_and_down(difference, what):
        found = crossings(times, difference)
        up, down = found[(found >= start) & (found < turn)], found[found >= turn]
        if len(up) != 1 or len(down) != 1:
            raise ThresholdError(f"{what} crosses zero {len(up)} times on the way up and "
                                 f"{len(down)} times on the way down")
        return np.mean(np.interp([up[0], down[0]], times, adc0))

    offset = up_and_down(vectors["v(sp)"] - vectors["v(sn)"], "the source")
    table = np.zeros((ADCS, COMPARATORS))
    for adc in range(ADCS):
        for comparator in range(1, COMPARATORS + 1):
            pap, pan = (vectors[f"v({preamp_node(adc, comparator, side)})"] for side in ("pap", "pan"))
            table[adc, comparator - 1] = 1e3 * (up_and_down(pap - pan, f"ADC {adc} comparator {comparator}")
                                                - offset)
    return table


def adc_thresholds(folder, vdd, common_mode, timeout=600):
    """The seven thresholds of each flash ADC at the header's corner, follower included, in mV.

    The folder must hold header.spice and cells.spice (bias, rx_frontend, flash_adc and its
    leaves). The source drives the front end's own input at common_mode through 50 ohm a side,
    and each threshold is given as ADC 0's differential input at which that comparator's
    preamp output is zero. KLU is tried first and the default sparse solver second.
    """
    folder = Path(folder)
    failures = []
    for name, solver in (("thresholds", "klu"), ("thresholds_sparse", "sparse")):
        try:
            spice.run(deck(vdd, common_mode, solver), folder, name, timeout=timeout)
            break
        except (spice.SpiceError, subprocess.TimeoutExpired) as error:
            failures.append(f"{name}: {error}")
    else:
        raise ThresholdError("threshold deck failed every way: " + "; ".join(failures))
    times, vectors = capture.read_wrdata(folder / "thresholds.txt")
    table = referred(times, vectors, SETTLE_S, SETTLE_S + RAMP_S)
    if np.any(np.diff(table, axis=1) <= 0):
        raise ThresholdError(f"thresholds do not rise: {table}")
    if np.max(np.abs(table - NOMINAL_MV)) > 25.0:
        raise ThresholdError(f"a threshold lies more than half an LSB from nominal: {table}")
    return table
