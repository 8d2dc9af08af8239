import subprocess
from pathlib import Path

import numpy as np

from kresta import capture, spice

ADCS = 4
COMPARATORS = 7
SWING_V = 0.8
SETTLE_S = 2e-9
RAMP_S = 60e-9
PREAMP = "xlane.xadc{adc}.xc{comparator}.{side}"  # preamp outputs, named pap and pan in the comparator
ADC_INPUT = "xlane.o{adc}{side}"
SPINE = "xlane.xadc{adc}.sck{side}"  # comparator clock pins, behind the ADC's clock coupling

TOP = """.subckt threshold_top inp inn k0p k0n k1p k1n k2p k2n k3p k3n vcc_bias vcc_fe vcc_adc vss
Xbias vcc_bias vss vbn vbg bias
Xfe inp inn vcc_fe vss vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Xadc0 o0p o0n k0p k0n vbg a0b0p a0b0n a0b1p a0b1n a0b2p a0b2n vcc_adc vss vbn flash_adc
Xadc1 o1p o1n k1p k1n vbg a1b0p a1b0n a1b1p a1b1n a1b2p a1b2n vcc_adc vss vbn flash_adc
Xadc2 o2p o2n k2p k2n vbg a2b0p a2b0n a2b1p a2b1n a2b2p a2b2n vcc_adc vss vbn flash_adc
Xadc3 o3p o3n k3p k3n vbg a3b0p a3b0n a3b1p a3b1n a3b2p a3b2n vcc_adc vss vbn flash_adc
.ends threshold_top
"""


class ThresholdError(RuntimeError):
    pass


def in_deck(node):
    """Whether a node of the lane is also a node of this deck, under the same name."""
    return (node.startswith(("xlane.xbias.", "xlane.xfe.", "xlane.xadc"))
            or node in ("xlane.vbn", "xlane.vbg")
            or any(node == ADC_INPUT.format(adc=adc, side=side) for adc in range(ADCS) for side in "pn"))


def preamp_node(adc, comparator, side):
    return PREAMP.format(adc=adc, comparator=comparator, side=side)


def vectors_needed():
    names = ["v(sp)", "v(sn)"]
    for adc in range(ADCS):
        names += [f"v({ADC_INPUT.format(adc=adc, side=side)})" for side in "pn"]
        for comparator in range(1, COMPARATORS + 1):
            names += [f"v({preamp_node(adc, comparator, side)})" for side in ("pap", "pan")]
    return names


def deck(vdd, common_mode, clock_high, clock_low, solver="klu", clock_rest=None, nodeset=None, method="gear"):
    """Bias, front end and four flash ADCs, every comparator's master held in track.

    The input goes from -SWING_V to +SWING_V open circuit and back through 50 ohm a side. A dc
    sweep would be slow here because every slave latch holds with no input and sits near its
    metastable point at each step.
    """
    # The operating point is solved with no differential input and, where clock_rest is given,
    # both clock pins at that level, as in the lane's own operating point with its AC-coupled
    # clocks. Input and clocks reach their starting levels within the first half of SETTLE_S.
    stop = SETTLE_S + 2 * RAMP_S
    corners = [(0.0, 0.0), (SETTLE_S / 2, -1.0), (SETTLE_S, -1.0), (SETTLE_S + RAMP_S, 1.0), (stop, -1.0)]
    drive = {"p": 1.0, "n": -1.0}
    sources = []
    for side, sign in drive.items():
        points = " ".join(f"{time:.6g} {common_mode + sign * level * SWING_V / 2:.6g}" for time, level in corners)
        sources += [f"Vs{side} s{side} 0 pwl({points})", f"Rs{side} s{side} rx{side} 50"]
    if clock_rest is None:
        clocks = [f"Vckhigh ck_high 0 {clock_high:.6g}", f"Vcklow ck_low 0 {clock_low:.6g}"]
    else:
        clocks = [f"Vck{name} ck_{name} 0 pwl(0 {clock_rest:.6g} {SETTLE_S / 2:.6g} {level:.6g})"
                  for name, level in (("high", clock_high), ("low", clock_low))]
    # Each ADC's spine sits behind its clock coupling, so the track levels are forced on the
    # spine nodes as well as on the clock pins.
    for adc in range(ADCS):
        clocks += [f"Rk{adc}p ck_low xk{adc}p 50", f"Rk{adc}n ck_high xk{adc}n 50",
                   f"Rs{adc}p ck_low {SPINE.format(adc=adc, side='p')} 50",
                   f"Rs{adc}n ck_high {SPINE.format(adc=adc, side='n')} 50"]
    names = vectors_needed()
    return "\n".join([
        "kresta flash ADC thresholds",
        ".include header.spice",
        ".include cells.spice",
        TOP,
        *(f"V{name} {name} 0 {vdd}" for name in ("vcc_bias", "vcc_fe", "vcc_adc")),
        *sources,
        *clocks,
        spice.bias_start("xlane.xbias") if not nodeset else "",
        *(f".nodeset v({name})={value:.6g}" for name, value in sorted((nodeset or {}).items())),
        "Xlane rxp rxn xk0p xk0n xk1p xk1n xk2p xk2n xk3p xk3n vcc_bias vcc_fe vcc_adc 0 threshold_top",
        f".save {' '.join(names)}",
        f".option method={method}",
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


def adc_thresholds(folder, vdd, common_mode, clock_high=None, clock_low=None, clock_rest=None, nodeset=None,
                   timeout=400):
    """The seven thresholds of each flash ADC at the header's corner, follower included, in mV.

    The folder must hold header.spice and cells.spice (bias, rx_frontend, flash_adc and its
    leaves). The source drives the front end's own input at common_mode through 50 ohm a side,
    and each threshold is given as ADC 0's differential input at which that comparator's
    preamp output is zero. The clock levels default to the comparator deck's, vcc - 0.85 V
    and vcc - 1.15 V, and are forced on the clock pins and on the spine. clock_rest and
    nodeset (node name to volts, in the lane's names) may come from the lane's operating
    point. KLU is tried with the clocks apart from the start and gear integration, then from
    clock_rest with the trapezoidal method, then from clock_rest and the nodeset, and the
    default sparse solver last. Each attempt is given timeout seconds.
    """
    folder = Path(folder)
    high = vdd - 0.85 if clock_high is None else clock_high
    low = vdd - 1.15 if clock_low is None else clock_low
    if not high > low:
        raise ThresholdError("the clock high level must lie above the low level")
    # Which start runs differs from corner to corner. At typical and slow the trapezoidal
    # method stops at the ramp's first corner and a start from the rest level stops within
    # 60 ps, while at cold gear with the clocks apart stops at its first time point.
    attempts = [("thresholds", "klu", None, None, "gear")]
    if clock_rest is not None:
        attempts.append(("thresholds_rest", "klu", clock_rest, None, "trap"))
        if nodeset:
            attempts.append(("thresholds_nodeset", "klu", clock_rest, nodeset, "trap"))
    attempts.append(("thresholds_sparse", "sparse", None, None, "gear"))
    failures = []
    for name, solver, rest, start, method in attempts:
        try:
            spice.run(deck(vdd, common_mode, high, low, solver, rest, start, method), folder, name, timeout=timeout)
            break
        except (spice.SpiceError, subprocess.TimeoutExpired) as error:
            failures.append(f"{name}: {error}")
    else:
        raise ThresholdError("threshold deck failed every way: " + "; ".join(failures))
    times, vectors = capture.read_wrdata(folder / "thresholds.txt")
    return referred(times, vectors, SETTLE_S, SETTLE_S + RAMP_S)
