#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kresta import capture, crossed, netlist, spice  # noqa: E402

PERIOD = 125e-12
FIRST_EDGE = 400e-12
OVERDRIVE = 25e-3
LATE = 0.5e-3
VALID = 0.15
STEP = "1p"
EARLY = 10e-12

ENCODER = ("Xenc t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n kbp kbn "
           "b0p b0n b1p b1n b2p b2n vcce 0 vbn encoder")


# PATTERNS

def thermometer(code):
    return [1 if k < code else 0 for k in range(7)]


def value(bits):
    return sum(bits)


def gray_binary(bits):
    """The code the encoder must give for a pattern, from the majority-corrected bits."""
    padded = [1] + list(bits) + [0]
    c = [1 if padded[k - 1] + padded[k] + padded[k + 1] >= 2 else 0 for k in range(1, 8)]
    g2 = c[3]
    g1 = c[1] & (1 - c[5])
    g0 = (c[0] & (1 - c[2])) | (c[4] & (1 - c[6]))
    b2 = g2
    b1 = b2 ^ g1
    b0 = b1 ^ g0
    return 4 * b2 + 2 * b1 + b0


def samples():
    """Every sample as (kind, overdrives of the seven comparators, allowed codes)."""
    rows = []

    def plain(code, kind="code"):
        bits = thermometer(code)
        rows.append((kind, [OVERDRIVE if b else -OVERDRIVE for b in bits], {code}))

    for code in [0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0, 7, 0, 3, 4, 3]:
        plain(code)

    # single bubbles, one bit flipped away from the code boundary
    for code in range(8):
        for k in range(7):
            if k in (code - 1, code):
                continue
            bits = thermometer(code)
            bits[k] ^= 1
            rows.append(("bubble", [OVERDRIVE if b else -OVERDRIVE for b in bits],
                         {code - 1, code, code + 1} & set(range(8))))

    # late t2, t4 and t6, each after a full-scale sample the other way
    for k in (2, 4, 6):
        for sign in (1, -1):
            plain(7 if sign < 0 else 0, "fill")
            drives = [OVERDRIVE if j < k - 1 else -OVERDRIVE for j in range(7)]
            drives[k - 1] = sign * LATE
            rows.append((f"late_t{k}", drives, {k - 1, k}))
        plain(k, "fill")

    plain(0, "fill")
    plain(0, "fill")
    plain(0, "fill")
    return rows


def imbalance_samples(centre, offsets, kind, bit=4):
    """Bit t(bit) at centre + offset, each after the same two samples of code bit - 1, so
    every one sees the same history and the comparator's memory of it shifts its balance
    point alike."""
    rows = []
    for offset in offsets:
        before = [OVERDRIVE if j < bit - 1 else -OVERDRIVE for j in range(7)]
        for _ in range(2):
            rows.append(("fill", before, {bit - 1}))
        drives = list(before)
        drives[bit - 1] = centre + offset
        label = f"{kind}_t{bit}" if kind == "late" else kind
        rows.append((f"{label} {offset:+.0e}", drives, {bit - 1, bit}))
    return rows


# DECK

def stimulus(rows, edge_time=20e-12):
    """PWL for each comparator's differential input, each step centred on the falling clock
    edge ahead of its sample, so the preamp has half a period to settle."""
    lines = []
    for k in range(7):
        points = [(0.0, rows[0][1][k])]
        for n in range(1, len(rows)):
            centre = FIRST_EDGE + n * PERIOD - PERIOD / 2
            points.append((centre - edge_time / 2, rows[n - 1][1][k]))
            points.append((centre + edge_time / 2, rows[n][1][k]))
        text = " ".join(f"{t * 1e12:.3f}p {v:.15g}" for t, v in points)
        lines.append(f"Vd{k + 1} vd{k + 1} 0 pwl({text})")
        lines.append(f"Ep{k + 1} sp{k + 1} cm vd{k + 1} 0 0.5")
        lines.append(f"En{k + 1} sn{k + 1} cm vd{k + 1} 0 -0.5")
        lines.append(f"Rtp{k + 1} sp{k + 1} ip{k + 1} 18")
        lines.append(f"Rtn{k + 1} sn{k + 1} in{k + 1} 18")
        lines.append(f"Xc{k + 1} ip{k + 1} in{k + 1} sksp sksn t{k + 1}p t{k + 1}n vcc 0 vbn "
                     f"pa{k + 1} na{k + 1} comparator")
        lines.append(f"Cwpa{k + 1} pa{k + 1} 0 12f")
        lines.append(f"Cwna{k + 1} na{k + 1} 0 12f")
        lines.append(f"Cwt{k + 1}p t{k + 1}p 0 12f")
        lines.append(f"Cwt{k + 1}n t{k + 1}n 0 12f")
    return "\n".join(lines)


def spine(name):
    """The flash ADC's clock input on driver output {name}p/n: coupling capacitors, re-bias
    near 0.6 vcc and the spine's wire, with the comparators on s{name}p/n."""
    return [
        f"Cw{name}p {name}p 0 21.5f", f"Cw{name}n {name}n 0 21.5f",
        f"XC{name}p {name}p s{name}p cap_cmim w=36.5e-6 l=36.5e-6",
        f"XC{name}n {name}n s{name}n cap_cmim w=36.5e-6 l=36.5e-6",
        f"XR{name}bp s{name}p {name}ref 0 rppd w=2e-6 l=3.5e-6",
        f"XR{name}bn s{name}n {name}ref 0 rppd w=2e-6 l=3.5e-6",
        f"XR{name}rt vcc {name}ref 0 rppd w=1e-6 l=5.85e-6",
        f"XR{name}rb {name}ref 0 0 rppd w=1e-6 l=9.7e-6",
        f"XC{name}ref {name}ref vcc cap_cmim w=26e-6 l=26e-6",
        f"Cws{name}p s{name}p 0 48f", f"Cws{name}n s{name}n 0 48f"]


def clock(stop, vdd, swing=0.5, tree=35e-12, shift=0.0, capture=False, start=0.0):
    """Bench 8 GHz clock through 50 ohm a side with 20 ps edges, timed so that the spine rises
    near FIRST_EDGE after a guessed tree delay. It starts from its common mode, so the
    AC-coupled clock inputs begin at their own mean and need no settling."""
    points_p = [(0.0, start)]
    crossing = FIRST_EDGE - tree - 2 * PERIOD + shift
    points_p += [(crossing - PERIOD / 2 - 10e-12, start), (crossing - PERIOD / 2, -1.0)]
    level = -1.0
    t = crossing - 10e-12
    while t < stop:
        points_p += [(t, level), (t + 20e-12, -level)]
        level = -level
        t += PERIOD / 2
    text_p = " ".join(f"{t * 1e12:.3f}p {vdd - 1.0 + swing / 2 * v:.6f}" for t, v in points_p)
    text_n = " ".join(f"{t * 1e12:.3f}p {vdd - 1.0 - swing / 2 * v:.6f}" for t, v in points_p)
    if shift:
        # Q: input buffer, ADC 1's spine with its comparator load, its encoder branch with
        # the retimer's clock input, and a dummy divider as on I
        return "\n".join([
            f"Vcqp cqsp 0 pwl({text_p})",
            f"Vcqn cqsn 0 pwl({text_n})",
            "Rcqp cqsp ckqp 50", "Rcqn cqsn ckqn 50",
            "Cpqp ckqp 0 150f", "Cpqn ckqn 0 150f",
            "XRcq1 ckqp ckqm 0 rppd w=4e-6 l=0.5e-6",
            "XRcq2 ckqm ckqn 0 rppd w=4e-6 l=0.5e-6",
            "Xckq ckqp ckqn cqp cqn vcck 0 vbn clock_buffer units=24",
            "Cwcqp cqp 0 32f", "Cwcqn cqn 0 32f",
            "Xspineq cqp cqn kqp kqn vcck 0 vbn clock_buffer units=52",
            *spine("kq"),
            "Xbranchq cqp cqn eqp eqn vcck 0 vbn clock_buffer units=24",
            "Cweqp eqp 0 32f", "Cweqn eqn 0 32f",
            "Xdivq cqp cqn dqp dqn vccd 0 vbn divider_cml",
            "Cwdqp dqp 0 27.75f", "Cwdqn dqn 0 27.75f",
            "Xret dvp dvn eqn eqp rtp rtn vccd 0 vbn retimer",
        ] + [f"Xcq{k} ip4 in4 skqp skqn cq{k}p cq{k}n vcc 0 vbn cqa{k}p cqa{k}n comparator" for k in range(7)]
          + [f"Cwcqa{k}{s} cqa{k}{s} 0 12f" for k in range(7) for s in "pn"])
    return "\n".join([
        f"Vckp cksp 0 pwl({text_p})",
        f"Vckn cksn 0 pwl({text_n})",
        "Rckp cksp ckip 50", "Rckn cksn ckin 50",
        "Cpkp ckip 0 150f", "Cpkn ckin 0 150f",
        "XRck1 ckip ckim 0 rppd w=4e-6 l=0.5e-6",
        "XRck2 ckim ckin 0 rppd w=4e-6 l=0.5e-6",
        "Xcki ckip ckin cip cin vcck 0 vbn clock_buffer units=24",
        "Cwcip cip 0 32f", "Cwcin cin 0 32f",
        "Xspine cip cin ksp ksn vcck 0 vbn clock_buffer units=52",
        *spine("ks"),
        "Xbranch cip cin kbp kbn vcck 0 vbn clock_buffer units=24",
        "Cwkbp kbp 0 32f", "Cwkbn kbn 0 32f",
    ] + (["Xdiv cip cin dvp dvn vccd 0 vbn divider_cml",
          "Cwdvp dvp 0 27.75f", "Cwdvn dvn 0 27.75f",
          "Cwrtp rtp 0 50f", "Cwrtn rtn 0 50f"] if capture else [])
      + (["Xret dvp dvn kbn kbp rtp rtn vccd 0 vbn retimer"] if capture == "i" else []))


def loads(capture=False):
    lines = ["Vckh ckh vccd -0.85", "Vckl ckl vccd -1.15", "Rckh ckh rkp 50", "Rckl ckl rkn 50"]
    clock_pair = "rtp rtn" if capture else "rkp rkn"
    for j in range(3):
        lines.append(f"Xld{j} b{j}p b{j}n {clock_pair} l{j}0p l{j}0n l{j}1p l{j}1n vccd 0 vbn demux_cml units=12")
        lines.append(f"Cwb{j}p b{j}p 0 {28.5 if j == 1 else 25.5}f")
        lines.append(f"Cwb{j}n b{j}n 0 {28.5 if j == 1 else 25.5}f")
    return "\n".join(lines)


def deck(rows, saved, vdd, capture=False, klu=True, start=0.0):
    stop = FIRST_EDGE + (len(rows) + 3) * PERIOD
    return "\n".join([
        "encoder testbench",
        ".include header.spice",
        ".include cells.spice",
        "Vcc vcc 0 {vdd}", "Vcce vcce 0 {vdd}", "Vccb vccb 0 {vdd}", "Vcck vcck 0 {vdd}", "Vccd vccd 0 {vdd}",
        "Xbias vccb 0 vbn vbg bias",
        "Vcm cm 0 {vdd-1.0}",
        clock(stop, vdd, capture=capture, start=start),
        clock(stop, vdd, shift=PERIOD / 4) if capture == "q" else "",
        stimulus(rows),
        ENCODER,
        loads(capture),
        ".control",
        "option klu" if klu else "",
        f"tran {STEP} {stop * 1e12:.1f}p 0 {STEP}",
        "let icc_ma = -mean(i(vcce))*1e3",
        "print icc_ma",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata encoder.txt " + " ".join(f"v({name})" for name in saved),
        ".endc", ".end", ""])


# MEASUREMENT

def code_at(times, vectors, instant):
    level = [np.interp(instant, times, vectors[f"v(b{j}p)"] - vectors[f"v(b{j}n)"]) for j in range(3)]
    code = sum((1 << j) for j in range(3) if level[j] > 0)
    return code, min(abs(x) for x in level)


def window(times, vectors, start, middle, stop):
    """Span around middle over which every output bit holds at least VALID on its side."""
    mask = (times >= start) & (times <= stop)
    t = times[mask]
    signs = []
    worst = np.full(len(t), np.inf)
    for j in range(3):
        d = (vectors[f"v(b{j}p)"] - vectors[f"v(b{j}n)"])[mask]
        side = np.sign(np.interp(middle, t, d))
        worst = np.minimum(worst, side * d)
        signs.append(side)
    good = worst >= VALID
    centre = int(np.searchsorted(t, middle))
    if not good[min(centre, len(good) - 1)]:
        return None
    left = centre
    while left > 0 and good[left - 1]:
        left -= 1
    right = centre
    while right < len(good) - 1 and good[right + 1]:
        right += 1
    return t[left], t[right]


def density(response_path, threshold_mv, samples=400 * 256, half_width_mv=2.0, ppm=200.0):
    """Samples a mV near a threshold: PRBS7 at the ADC input, through a lane's own linear
    response (its response.txt), sampled blindly at 2x with the lane's clock offset."""
    from kresta import linkmodel
    data = np.loadtxt(response_path)
    pulse = linkmodel.pulse_from_response(data[:, 0], data[:, 1] + 1j * data[:, 2], swing_mv=800.0)
    margin = float(np.ceil(pulse.stop_ui - pulse.start_ui)) + 2.0
    bits = linkmodel.prbs7(int(margin + samples * 0.5 * (1 + ppm * 1e-6) + 64))
    tau = linkmodel.sample_times(samples, 0, ppm, 0.0, 10e6, margin_ui=margin)
    values = linkmodel.waveform(bits, pulse, tau)
    near = np.count_nonzero(np.abs(values - threshold_mv) < half_width_mv)
    if near < 20:
        raise SystemExit(f"only {near} samples within {half_width_mv} mV of {threshold_mv} mV")
    return near / samples / (2 * half_width_mv), near


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--density":
        found, near = density(sys.argv[2], float(sys.argv[3]))
        print(f"samples_per_mv = {found:.3e}")
        print(f"# {near} of {400 * 256} samples within 2 mV")
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--capture", choices=["i", "q"],
                        help="codes only, captured by a first 1:2 on the clock retimed on the falling "
                             "edge of I's (ADC 0's) or Q's (ADC 1's) encoder branch")
    parser.add_argument("--clock-start", type=float, default=0.0,
                        help="clock level at the operating point, a fraction of the swing; a small "
                             "value keeps the latches off balance where the operating point fails")
    parser.add_argument("--calibrate", action="store_true",
                        help="only t4 from -4 to +4 mV, to find the comparator's balance point")
    parser.add_argument("--sweep-at", type=float,
                        help="only t4 at this balance point plus and minus 1 mV down to 10 nV")
    parser.add_argument("--read-at", type=float, default=95e-12,
                        help="capture instant after the sampling edge two periods on")
    args = parser.parse_args()
    folder = spice.prepare(args.folder)
    if args.corner in crossed.CROSSED:
        (folder / "header.spice").write_text(crossed.header(args.corner))
        vdd = crossed.CROSSED[args.corner]["vdd"]
    else:
        (folder / "header.spice").write_text(spice.corner_header(args.corner))
        vdd = spice.CORNERS[args.corner]["vdd"]
    cells = "\n".join(p.read_text() for p in sorted((ROOT / "spice").glob("*.sp")))
    (folder / "cells.spice").write_text(cells)

    for code in range(8):
        if gray_binary(thermometer(code)) != code:
            raise SystemExit(f"reference decoder gives {gray_binary(thermometer(code))} for code {code}")
    ending = [("fill", [-OVERDRIVE] * 7, {0})] * 3
    if args.calibrate:
        rows = imbalance_samples(0.0, [k * 1e-3 for k in range(-4, 5)], "calibrate") + ending
    elif args.sweep_at is not None:
        rows = (imbalance_samples(args.sweep_at, [s * 10.0 ** -k for k in range(3, 9) for s in (1, -1)],
                                  "sweep")
                + imbalance_samples(args.sweep_at, [1e-6, -1e-6], "late", bit=2)
                + imbalance_samples(args.sweep_at, [1e-6, -1e-6], "late", bit=6)
                + imbalance_samples(args.sweep_at, [1e-6, -1e-6], "late", bit=4) + ending)
    elif args.capture:
        rows = samples()[:20] + [("fill", [-OVERDRIVE] * 7, {0})] * 3
    else:
        rows = samples()
    devices = netlist.transistors(cells, ENCODER)
    nodes = set()
    for device in devices:
        nodes.update((device.collector, device.emitter))
    nodes.discard("0")
    inner = ["xc2.mp", "xc2.mn", "xc4.mp", "xc4.mn", "xc6.mp", "xc6.mn", "xenc.kp", "xenc.kn", "xenc.c4p", "xenc.c4n", "xenc.g1p", "xenc.g1n", "xenc.g0p",
             "xenc.g0n", "xenc.f1g2p", "xenc.f1g2n", "xenc.f1g1p", "xenc.f1g1n", "xenc.f1g0p",
             "xenc.f1g0n"]
    saved = (["cksp", "cksn", "ksp", "ksn", "sksp", "sksn", "kbp", "kbn", "vcce"] + [f"b{j}{s}" for j in range(3) for s in "pn"]
             + [f"t{k}{s}" for k in range(1, 8) for s in "pn"] + inner)
    saved += sorted(nodes - set(saved))
    if args.capture:
        saved += ["rtp", "rtn"]
    try:
        log = spice.run(deck(rows, saved, vdd, args.capture, start=args.clock_start), folder, "encoder",
                        timeout=7200)
    except spice.SpiceError as error:
        # KLU's operating point is fragile with every latch balanced at the start, so the
        # sparse solver gets one more try.
        print(f"# KLU run failed ({error}), rerun with the sparse solver")
        log = spice.run(deck(rows, saved, vdd, args.capture, klu=False, start=args.clock_start), folder,
                        "encoder", timeout=7200)
    current = spice.values(log, ["icc_ma"])["icc_ma"]
    times, vectors = capture.read_wrdata(folder / "encoder.txt")

    def diff(name):
        return vectors[f"v({name}p)"] - vectors[f"v({name}n)"]

    spine = capture.rising_edges(times, vectors["v(sksp)"], vectors["v(sksn)"])
    branch = capture.rising_edges(times, vectors["v(xenc.kp)"], vectors["v(xenc.kn)"])
    source = capture.rising_edges(times, vectors["v(cksp)"], vectors["v(cksn)"])
    first = spine[np.argmin(np.abs(spine - FIRST_EDGE))]
    tree = first - source[source < first][-1]
    spine = spine[spine >= first - 1e-12]
    skew = float(np.median([branch[np.argmin(np.abs(branch - e))] - e for e in spine[:20]]))
    print(f"clock_tree_to_spine_ps = {tree * 1e12:.2f}")
    print(f"branch_minus_spine_ps = {skew * 1e12:.2f}")

    # codes at the capture instant
    errors = 0
    starts, ends = [], []
    deterministic = []
    for n, (kind, drives, allowed) in enumerate(rows):
        if n + 3 >= len(spine):
            break
        edge = spine[n]
        read = edge + 2 * PERIOD + args.read_at
        code, margin = code_at(times, vectors, read)
        ok = code in allowed and margin >= VALID
        if kind == "bubble":
            bits = [1 if d > 0 else 0 for d in drives]
            if code != gray_binary(bits):
                ok = False
        if kind != "fill" or not ok:
            print(f"# sample {n} {kind} code {code} margin {margin * 1e3:.0f} mV allowed {sorted(allowed)}"
                  + ("" if ok else " ERROR"))
        errors += 0 if ok else 1
        span = window(times, vectors, edge + 2 * PERIOD - 20e-12, read, edge + 3 * PERIOD + 60e-12)
        if kind in ("code", "bubble", "fill"):
            deterministic.append(n)
            if span is None:
                print(f"# sample {n} has no valid window around the capture")
                errors += 1
            else:
                starts.append(span[0] - edge)
                ends.append(span[1] - edge)
    print(f"codes_checked = {len(rows)}")
    print(f"code_errors = {errors}")
    print(f"code_valid_from_ps = {max(starts) * 1e12:.1f}")
    print(f"code_valid_to_ps = {min(ends) * 1e12:.1f}")
    print(f"code_valid_mid_ps = {(max(starts) + min(ends)) / 2 * 1e12:.1f}")
    print(f"icc_ma = {current:.3f}")

    # flip-flop timing on the deterministic samples
    spans = [(spine[n] - PERIOD / 2, spine[n] + PERIOD * 1.5) for n in deterministic]

    def kept(moments):
        return np.array([m for m in moments if any(a <= m < b for a, b in spans)])

    for stage, names in (("ff1", ["xenc.c4", "xenc.g1", "xenc.g0"]),
                         ("ff2", ["xenc.f1g2", "xenc.f1g1", "xenc.f1g0"])):
        moments = np.concatenate([capture.crossings(times, vectors[f"v({name}p)"], vectors[f"v({name}n)"])
                                  for name in names])
        if stage == "ff2":
            spans_late = [(a + PERIOD, b + PERIOD) for a, b in spans]
            moments = np.array([m for m in moments if any(a <= m < b for a, b in spans_late)])
        else:
            moments = kept(moments)
        setup, hold = capture.setup_hold(moments, branch)
        print(f"{stage}_setup_ps = {setup * 1e12:.1f}")
        print(f"{stage}_hold_ps = {hold * 1e12:.1f}")

    # capture at the first 1:2, on both edges of the retimed clock
    if args.capture:
        start = spine[0] + 2 * PERIOD
        edges = capture.crossings(times, vectors["v(rtp)"], vectors["v(rtn)"])
        changes = np.concatenate([capture.crossings(times, vectors[f"v(b{j}p)"], vectors[f"v(b{j}n)"])
                                  for j in range(3)])
        setup, hold = capture.setup_hold(changes[changes > start], edges[edges > start - PERIOD])
        after = [((e - spine[0]) % PERIOD) * 1e12 for e in edges[edges > start]][:6]
        print(f"capture_setup_ps = {setup * 1e12:.1f}")
        print(f"capture_hold_ps = {hold * 1e12:.1f}")
        print("# capture edges after a sampling edge (ps): " + " ".join(f"{a:.1f}" for a in after))

    # headroom
    def node(name):
        return np.zeros_like(times) if name == "0" else vectors[f"v({name})"]

    vce_max, vce_at, tail_min, tail_at = 0.0, "", 10.0, ""
    for device in devices:
        vce = node(device.collector) - node(device.emitter)
        if vce.max() > vce_max:
            vce_max, vce_at = float(vce.max()), device.name
        if device.base == "vbn" and vce.min() < tail_min:
            tail_min, tail_at = float(vce.min()), device.name
    print(f"vce_max_v = {vce_max:.3f}")
    print(f"tail_min_v = {tail_min:.3f}")
    print(f"# highest vce at {vce_at}, lowest tail at {tail_at}")

    # regeneration: the comparator master's early output measures each sample's imbalance
    for n, (kind, drives, allowed) in enumerate(rows):
        if not kind.startswith(("sweep", "calibrate", "late")):
            continue
        edge = spine[n]
        bit = int(kind[6]) if kind.startswith("late") else 4
        early = float(np.interp(edge + EARLY, times, diff(f"xc{bit}.m")))
        code, margin = code_at(times, vectors, edge + 2 * PERIOD + args.read_at)

        def settle(wave, start, stop):
            mask = (times > start) & (times < stop)
            weak = np.nonzero(np.abs(wave[mask]) < 0.15)[0]
            return times[mask][weak[-1]] - edge if len(weak) else start - edge

        comparator = settle(diff(f"t{bit}"), edge, edge + PERIOD + 10e-12)
        flop = settle(diff("xenc.f1g2" if bit == 4 else "xenc.f1g1"), edge + PERIOD,
                      edge + 2 * PERIOD + 10e-12)
        name = kind.split()[0]
        print(f"{name}_{n}_input = {drives[bit - 1]:.12e}")
        print(f"{name}_{n}_master = {early:.9e}")
        print(f"# {kind}: input {drives[bit - 1] * 1e3:.9f} mV, master at +{EARLY * 1e12:.0f} ps "
              f"{early * 1e3:.6f} mV, t{bit} settles {comparator * 1e12:.1f} ps, first flip-flop "
              f"{flop * 1e12:.1f} ps, code {code}, margin {margin * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
