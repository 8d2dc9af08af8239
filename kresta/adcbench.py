from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kresta import capture, sources, spice

PERIOD = 125e-12
EDGE = 20e-12
PAD = "150f"
ADC_INPUT = "450f"         # flash ADC input a pin, estimated from 0.37 pF before the dummy preamps
MAX_STEP = "3p"            # matches a 2 ps cap within 0.01 mV on every threshold at typical
NOMINAL_MV = np.array([-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0])
DRIVE_LEVELS = [-0.9, -0.45, 0.0, 0.45, 0.9]   # each dc point costs a gmin stepping
READ_DELAY = 90e-12       # after the sampling edge, in the slave's hold phase
INPUT_LEAD = 10e-12       # follower input read this long before the sampling edge

BENCH_INSTANCES = """Xbias vcc 0 vbn vbg bias
Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Xcki ckip ckin cip cin vcc 0 vbn clock_buffer units=24
Xck0 cip cin k0p k0n vcc 0 vbn clock_buffer units=52
Xcke cip cin e0p e0n vcc 0 vbn clock_buffer units=24
Xadc o0p o0n k0p k0n e0p e0n vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc
Xd0 b0p b0n holdp holdn d0a d0b d0c d0d vcc 0 vbn demux_cml units=12
Xd1 b1p b1n holdp holdn d1a d1b d1c d1d vcc 0 vbn demux_cml units=12
Xd2 b2p b2n holdp holdn d2a d2b d2c d2d vcc 0 vbn demux_cml units=12
"""


def vdd_of(header_text):
    for line in header_text.splitlines():
        if line.replace(" ", "").startswith(".paramvdd="):
            return float(line.split("=")[1].split()[0])
    raise spice.SpiceError("header gives no vdd")


# STIMULUS PLAN

@dataclass
class Slot:
    target_mv: float          # differential at the follower input
    kind: str                 # settle, lead, rising, falling
    comparator: int = 0       # 1 to 7


@dataclass
class Plan:
    step_mv: float = 10.0 / 3
    window_mv: float = 10.0
    settle_slots: int = 4
    first_edge: float = 200e-12
    slots: list = field(default_factory=list)

    def __post_init__(self):
        if not self.slots:
            self.slots = self.build()

    def build(self):
        slots = [Slot(0.0, "settle") for _ in range(self.settle_slots)]
        offsets = np.linspace(-self.window_mv, self.window_mv, int(round(2 * self.window_mv / self.step_mv)) + 1)

        # STAIRCASES
        # Each comparator gets a rising and a falling staircase. The mean of the two crossings
        # cancels the hysteresis that the slave's previous state leaves on the master.
        for index, nominal in enumerate(NOMINAL_MV, start=1):
            slots.append(Slot(nominal + offsets[0], "lead", index))
            slots.extend(Slot(nominal + offset, "rising", index) for offset in offsets)
            slots.extend(Slot(nominal + offset, "falling", index) for offset in offsets[::-1])
        return slots

    def source_edge(self, index):
        """Rising crossing of the bench clock that belongs to slot index."""
        return self.first_edge + index * PERIOD

    @property
    def stop(self):
        return self.source_edge(len(self.slots)) + PERIOD / 2


def drive_points(plan, to_drive):
    """Corners of the differential drive: each slot's level is centred on its clock edge and
    changes on the falling edge half a period before it."""
    points = [(0.0, to_drive(plan.slots[0].target_mv))]
    for index, slot in enumerate(plan.slots):
        change = plan.source_edge(index) - PERIOD / 2
        level = to_drive(slot.target_mv)
        if index and level != points[-1][1]:
            points.append((change - EDGE / 2, points[-1][1]))
            points.append((change + EDGE / 2, level))
    points.append((plan.stop, points[-1][1]))
    return points


def clock_points(plan):
    """Corners of a normalised 8 GHz clock that rests at zero until half an edge before the
    first rising crossing, so the operating point sees a balanced clock."""
    points = [(0.0, 0.0), (plan.first_edge - EDGE / 2, 0.0), (plan.first_edge, 1.0)]
    for index in range(len(plan.slots) + 1):
        rise = plan.source_edge(index)
        for time, value in ((rise + PERIOD / 2 - EDGE / 2, 1.0), (rise + PERIOD / 2 + EDGE / 2, -1.0),
                            (rise + PERIOD - EDGE / 2, -1.0), (rise + PERIOD + EDGE / 2, 1.0)):
            if time <= plan.stop:
                points.append((time, value))
    return points


# EVALUATION

def crossing(values_low, values_high, master_low, master_high):
    """Input at the decision's zero crossing between two neighbouring slots, interpolated on
    the master latch's imbalance at the sampling edge when its signs agree with the bits."""
    if master_low <= 0 <= master_high and master_high > master_low:
        return values_low + (values_high - values_low) * (-master_low) / (master_high - master_low)
    return (values_low + values_high) / 2


def threshold_from(values, bits, masters, step):
    """Threshold of one comparator from slots sorted by input value.

    Returns (threshold, inside). Outside the window the threshold is placed half a step
    beyond the last slot, which understates the error, and inside is False.
    """
    order = np.argsort(values)
    values, bits, masters = np.asarray(values)[order], np.asarray(bits)[order], np.asarray(masters)[order]
    if not np.any(bits):
        return values[-1] + step / 2, False
    if np.all(bits):
        return values[0] - step / 2, False
    changes = [i for i in range(len(bits) - 1) if bits[i] != bits[i + 1]]
    found = [crossing(values[i], values[i + 1], masters[i] if bits[i] == 0 else masters[i + 1],
                      masters[i + 1] if bits[i] == 0 else masters[i]) for i in changes]
    return float(np.mean(found)), True


def read_slots(plan, times, vectors):
    """Follower input, master imbalance and bits of every slot."""
    edges = capture.rising_edges(times, vectors["v(xadc.sckp)"], vectors["v(xadc.sckn)"])
    if len(edges) < len(plan.slots) - plan.settle_slots:
        raise spice.SpiceError(f"{len(edges)} sampling edges for {len(plan.slots)} slots")
    ctl = vectors["v(xfe.ctlp)"] - vectors["v(xfe.ctln)"]
    rows = []
    for index, slot in enumerate(plan.slots):
        # settle slots are not read, and the clock's first crossing from rest falls among them
        if slot.kind == "settle":
            rows.append(None)
            continue
        after = edges[edges > plan.source_edge(index)]
        if not len(after) or after[0] - plan.source_edge(index) > PERIOD:
            raise spice.SpiceError(f"no sampling edge within a period of slot {index}")
        edge = after[0]
        if edge + READ_DELAY > times[-1]:
            raise spice.SpiceError(f"slot {index} is read after the end of the run")
        value = float(np.interp(edge - INPUT_LEAD, times, ctl)) * 1000
        masters, bits = [], []
        for k in range(1, 8):
            m = vectors[f"v(xadc.xc{k}.mp)"] - vectors[f"v(xadc.xc{k}.mn)"]
            q = vectors[f"v(xadc.th{k}p)"] - vectors[f"v(xadc.th{k}n)"]
            masters.append(float(np.interp(edge, times, m)))
            bits.append(int(np.interp(edge + READ_DELAY, times, q) > 0))
        rows.append((value, masters, bits))
    return rows


def evaluate(plan, times, vectors):
    rows = read_slots(plan, times, vectors)
    return judge(plan, rows)


def judge(plan, rows):
    """Thresholds, worst error and hysteresis from the read slots."""
    thresholds, hysteresis, outside = [], [], []
    for k in range(1, 8):
        crossings = []
        for kind in ("rising", "falling"):
            picked = [(row[0], row[2][k - 1], row[1][k - 1]) for slot, row in zip(plan.slots, rows)
                      if slot.kind == kind and slot.comparator == k]
            if len(picked) < 3:
                raise spice.SpiceError(f"comparator {k} has {len(picked)} {kind} slots")
            values, bits, masters = zip(*picked)
            threshold, inside = threshold_from(values, bits, masters, plan.step_mv)
            crossings.append(threshold)
            if not inside and k not in outside:
                outside.append(k)
        thresholds.append(sum(crossings) / 2)
        hysteresis.append((crossings[0] - crossings[1]) / 2)
    thresholds = np.array(thresholds)
    hysteresis = np.array(hysteresis)
    return {"thresholds": thresholds, "hysteresis": hysteresis, "outside": outside,
            "threshold_error": float(np.max(np.abs(thresholds - NOMINAL_MV))),
            "hysteresis_max": float(np.max(np.abs(hysteresis)))}


# DECKS

class Bench:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.drive_cm = 0.76 * vdd            # the front end's termination level
        self.clock_cm = vdd - 1.0
        self.clock_swing = 0.5

    def instances(self):
        return BENCH_INSTANCES

    def netlist(self, drive, clock):
        return "\n".join([
            "kresta adc bench",
            ".include header.spice",
            ".include cells.spice",
            f"Vcc vcc 0 {self.vdd}",
            "",
            "* DATA DRIVER",
            drive,
            "Rdp drvp rxp 50",
            "Rdn drvn rxn 50",
            f"Cprp rxp 0 {PAD}",
            f"Cprn rxn 0 {PAD}",
            "",
            "* CLOCK DRIVER",
            clock,
            "Rckp cksp ckip 50",
            "Rckn cksn ckin 50",
            "XRti ckip ckim 0 rppd w=4e-6 l=0.5e-6",
            "XRti2 ckim ckin 0 rppd w=4e-6 l=0.5e-6",
            "Cwcip cip 0 32f", "Cwcin cin 0 32f",
            "Cwk0p k0p 0 21.5f", "Cwk0n k0n 0 21.5f",
            "Cwe0p e0p 0 32f", "Cwe0n e0n 0 32f",
            "",
            "* FOLLOWER ROUTES",
            *[f"Cwo{k}{s} o{k}{s} 0 36f" for k in range(4) for s in "pn"],
            "",
            "* OTHER ADCS",
            "* Each stands as its input capacitance a pin, because three more flash ADCs would",
            "* triple the bench's cost and reach the measured one only through the CTLE output.",
            *[f"Cadc{k}{s} o{k}{s} 0 {ADC_INPUT}" for k in (1, 2, 3) for s in "pn"],
            "",
            "* STATIC CLOCK LEVELS",
            "XRd1 vcc holdp 0 rppd w=1e-6 l=10e-6",
            "XRd2 holdp 0 0 rppd w=1e-6 l=19.4e-6",
            "XRd3 vcc holdn 0 rppd w=1e-6 l=10e-6",
            "XRd4 holdn 0 0 rppd w=1e-6 l=11.7e-6",
            *[f"Cwb{j}{s} b{j}{s} 0 {28.5 if j == 1 else 25.5}f" for j in range(3) for s in "pn"],
            "",
            BENCH_INSTANCES,
        ])

    # DRIVE TABLE
    # The front end alone maps the drive onto the follower input. With the whole bench every
    # dc point falls back to gmin stepping, because the latches on the AC-coupled spine sit
    # at their balanced clock and flip as the input passes their thresholds.
    def drive_table(self):
        top = max(abs(level) for level in DRIVE_LEVELS)
        step = DRIVE_LEVELS[1] - DRIVE_LEVELS[0]
        # One swept source sets the difference, and 1 ohm to the common-mode source holds
        # the mean, so every point of a single warm-started sweep is balanced.
        deck = "\n".join([
            "kresta adc bench drive table",
            ".include header.spice",
            ".include cells.spice",
            f"Vcc vcc 0 {self.vdd}",
            f"Vcm cm 0 {self.drive_cm}",
            "Vd drvp drvn 0",
            "Rcp drvp cm 1", "Rcn drvn cm 1",
            "Rdp drvp rxp 50", "Rdn drvn rxn 50",
            f"Cprp rxp 0 {PAD}", f"Cprn rxn 0 {PAD}",
            "Xbias vcc 0 vbn vbg bias",
            "Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend",
            ".control",
            "option klu",
            f"dc vd {-top} {top + step / 2} {step}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata drive.txt v(drvp) v(drvn) v(xfe.ctlp) v(xfe.ctln)",
            ".endc", ".end", ""])
        try:
            spice.run(deck, self.folder, "adc_drive")
        except spice.SpiceError:
            spice.run(deck.replace("option klu\n", ""), self.folder, "adc_drive_sparse")
        table = np.loadtxt(self.folder / "drive.txt", skiprows=1)
        if table.ndim != 2 or table.shape[1] < 5:
            raise spice.SpiceError("drive sweep wrote no table")
        levels, ctl = drive_table(table[:, 1], table[:, 2], table[:, 3] - table[:, 4])
        fit = np.polyfit(levels, ctl, 3)
        gain = float(fit[2]) / 1000
        grid = np.linspace(levels[0], levels[-1], 721)
        curve = np.polyval(fit, grid)
        if np.any(np.diff(curve) <= 0):
            raise spice.SpiceError("the fitted drive table does not rise")

        def to_drive(target_mv):
            if not curve[0] <= target_mv <= curve[-1]:
                raise spice.SpiceError(f"{target_mv} mV is beyond the drive table")
            return float(np.interp(target_mv, curve, grid))

        return gain, to_drive

    # CLOCKED RUN
    def transient(self, plan, to_drive, devices):
        points = drive_points(plan, to_drive)
        drive = (sources.pwl_source("vdrvp", "drvp", "0", [(t, self.drive_cm + v / 2) for t, v in points])
                 + sources.pwl_source("vdrvn", "drvn", "0", [(t, self.drive_cm - v / 2) for t, v in points]))
        half = self.clock_swing / 2
        corners = clock_points(plan)
        clock = (sources.pwl_source("vckp", "cksp", "0", [(t, self.clock_cm + half * v) for t, v in corners])
                 + sources.pwl_source("vckn", "cksn", "0", [(t, self.clock_cm - half * v) for t, v in corners]))
        captured = (["xadc.sckp", "xadc.sckn", "xadc.ckref", "xfe.ctlp", "xfe.ctln"]
                    + [f"xadc.xc{k}.m{s}" for k in range(1, 8) for s in "pn"]
                    + [f"xadc.th{k}{s}" for k in range(1, 8) for s in "pn"])
        terminals = sorted({n for d in devices for n in (d.collector, d.emitter) if n not in ("0", "gnd")})
        saves = ".save " + " ".join(f"v({n})" for n in sorted(set(terminals) | set(captured)))
        control = [f"tran 1p {plan.stop:.6g} 0 {MAX_STEP}",
                   "set wr_singlescale", "set wr_vecnames",
                   "wrdata adc.txt " + " ".join(f"v({n})" for n in captured)]
        for index, d in enumerate(devices):
            emitter = "0" if d.emitter in ("0", "gnd") else f"v({d.emitter})"
            control += [f"let vq = v({d.collector}) - {emitter}",
                        f"let vq_max = vecmax(vq)", f"let vq_min = vecmin(vq)", f"let vq_op = vq[0]",
                        f"echo vce_tran {index} $&vq_max $&vq_min $&vq_op"]
        body = self.netlist(drive, clock) + "\n" + saves
        # KLU runs the transient about 2.4 times faster, and the sparse solver is the fallback
        # where KLU's operating point fails.
        try:
            log = spice.run("\n".join([body, ".control", "option klu", *control, ".endc", ".end", ""]),
                            self.folder, "adc_tran", timeout=7200)
        except spice.SpiceError:
            log = spice.run("\n".join([body, ".control", *control, ".endc", ".end", ""]),
                            self.folder, "adc_tran_sparse", timeout=7200)
        times, vectors = capture.read_wrdata(self.folder / "adc.txt")
        peaks, lows, at_op = {}, {}, {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] == "vce_tran":
                name = devices[int(words[1])].name
                peaks[name], lows[name], at_op[name] = map(float, words[2:])
        if len(peaks) != len(devices):
            raise spice.SpiceError(f"transient Vce read for {len(peaks)} of {len(devices)} transistors")
        worst_at = max(peaks, key=peaks.get)
        tails = [d.name for d in devices
                 if d.name.startswith("xadc.xc") and d.collector.split(".")[-1] in ("mtail", "stail")]
        if not tails:
            raise spice.SpiceError("no comparator latch tail found")
        tail_op = min(tails, key=at_op.get)
        tail_run = min(tails, key=lows.get)
        return {"times": times, "vectors": vectors, "vce_max": peaks[worst_at], "vce_max_at": worst_at,
                "vce_op_max": max(at_op.values()),
                "tail_op": at_op[tail_op], "tail_op_at": tail_op, "tail_min": lows[tail_run], "tail_min_at": tail_run}


def drive_table(positive, negative, ctl_volts):
    """Follower input (mV) against differential drive, from the points of a nested sweep
    where the two sides move in opposite directions about the same common mode."""
    positive, negative, ctl_volts = map(np.asarray, (positive, negative, ctl_volts))
    centre = (positive + negative) / 2
    common = np.median(centre)
    keep = np.abs(centre - common) < 5e-3
    if np.count_nonzero(keep) < 5:
        raise spice.SpiceError("drive sweep has too few balanced points")
    levels = (positive - negative)[keep]
    ctl = ctl_volts[keep] * 1000
    order = np.argsort(levels)
    levels, ctl = levels[order], ctl[order]
    if np.any(np.diff(ctl) <= 0):
        raise spice.SpiceError(f"follower input does not rise with the drive: {ctl}")
    return levels, ctl


def read_print_all(path):
    voltages = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name.endswith("#branch"):
            continue
        voltages[name] = float(parts[1])
    if not voltages:
        raise spice.SpiceError(f"{path} lists no node voltage")
    return voltages


def node(voltages, name):
    if name in ("0", "gnd"):
        return 0.0
    if name not in voltages:
        raise spice.SpiceError(f"no operating-point voltage for {name}")
    return voltages[name]
