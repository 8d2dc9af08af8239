from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kresta import capture, netlist, sources, spice

PERIOD = 125e-12
EDGE = 20e-12
PAD = "150f"
ADC_INPUT = "450f"         # flash ADC input a pin, estimated from 0.37 pF before the dummy preamps
MAX_STEP = "4p"            # matches a 2 ps cap within 0.01 mV on every threshold at typical
FALLBACK_STEP = "3p"       # at fast the bias block's self-heating stalls the step under 4 ps
NOMINAL_MV = np.array([-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0])
HALF_WINDOW_MV = 8.0       # clocked window about the centre, wide enough for the hysteresis at slow
# Clocked minus static threshold on the nominal runs at typical and cold, the same within
# 0.4 mV at both. Windows are centred on the static thresholds moved by these, so that few
# runs need a second clocked run.
CENTRE_SHIFT_MV = np.array([-1.0, 0.8, 0.9, 1.7, 2.5, 2.2, 2.6])
JUMP_MV = 25.0             # from the settle level to the first visit
CLOCKED_RUNS = 3
RAMP_TOP = 1.1             # drive, about 260 mV at the follower input
RAMP_LEAD = 1e-9
RAMP = 1.5e-9
RAMP_STEP = "10p"
STEP_AT = RAMP_LEAD + 2 * RAMP + 0.6e-9   # drive step for the front end's response
STEP_DRIVE = 0.2
STEP_SAMPLES = 4
READ_DELAY = 90e-12       # after the sampling edge, in the slave's hold phase
INPUT_LEAD = 10e-12       # follower input read this long before the sampling edge
READ_AFTER_CHANGE = PERIOD / 2 + 16e-12 - INPUT_LEAD   # drive change to read instant, spine delay included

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


# STATIC CELLS
# The static pass only centres the clocked windows, so it carries the front end, the ladder and
# the preamps with their averaging, and leaves out the latches, the encoder and the clocks,
# which are most of the bench's cost and move no static threshold by more than 0.05 mV.
PREAMP_NODES = {"inp", "inn", "inpc", "innc", "pe", "pap", "pan", "vcc", "vss"}
STATIC_INSTANCES = """Xbias vcc 0 vbn vbg bias
Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Xadc o0p o0n ckq ckq ckq ckq vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc
"""


def nominal_header(header_text):
    """The header with every mismatch library section replaced by its nominal section."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def static_cells(cells_text):
    """The cells with each comparator cut to its preamp and the encoder to a load on its ports."""
    out, inside, found = [], None, set()
    for line in netlist.logical_lines(cells_text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() in ("comparator", "encoder"):
            inside = words[1].lower()
            found.add(inside)
            out.append(line)
            if inside == "encoder":
                # each thermometer input and code output gets a path to ground
                for index, port in enumerate(words[2:]):
                    if port.lower()[0] in "tb" and port.lower()[1].isdigit():
                        out.append(f"XRs{index} {port} vss vss rppd w=1e-6 l=10e-6")
            continue
        if inside and key == ".ends":
            inside = None
            out.append(line)
            continue
        if inside == "encoder":
            continue
        if inside == "comparator":
            nodes = {n.lower() for n in netlist.instance_parts(words)[0]}
            if not nodes <= PREAMP_NODES:
                continue
        out.append(line)
    if found != {"comparator", "encoder"}:
        raise spice.SpiceError("the cells hold no comparator or no encoder to cut for the static pass")
    return "\n".join(out) + "\n"


# STATIC PASS
# A slow ramp up and down maps the drive onto the follower input and finds each comparator's
# static threshold on its averaged preamp outputs. The clocked windows are centred on these
# thresholds.

def ramp_points(top):
    """Corners of the differential drive for the static pass, from rest at zero: the ramp down,
    up and down again, then back to zero and one step for the front end's response."""
    end = RAMP_LEAD + 2 * RAMP
    return [(0.0, 0.0), (RAMP_LEAD, -top), (RAMP_LEAD + RAMP, top), (end, -top), (end + 200e-12, 0.0),
            (STEP_AT - EDGE / 2, 0.0), (STEP_AT + EDGE / 2, STEP_DRIVE),
            (STEP_AT + (STEP_SAMPLES + 1) * PERIOD, STEP_DRIVE)]


def step_response(times, ctl_mv, dc_change_mv):
    """The front end's step response at each later read instant, as a fraction of its dc step."""
    before = float(np.interp(STEP_AT - EDGE, times, ctl_mv))
    instants = STEP_AT + READ_AFTER_CHANGE + PERIOD * np.arange(STEP_SAMPLES)
    if instants[-1] > times[-1]:
        raise spice.SpiceError("the static pass stops before its step response is read")
    return (np.interp(instants, times, ctl_mv) - before) / dc_change_mv


def predistorted(targets, response):
    """Drive levels, one a slot, that bring the follower input to each slot's target at its
    read instant.

    targets are in drive volts through the static map. The front end boosts a step to about
    twice its dc value at the next read, which would leave every slot after a change far
    from its target, so each level is solved from the responses to all earlier changes.
    """
    levels, changes = [], []
    for index, target in enumerate(targets):
        tail = sum(response[index - m] * changes[m] for m in range(len(changes)) if index - m < len(response))
        settled = sum(changes[m] for m in range(len(changes)) if index - m >= len(response))
        change = (target - tail - settled) / response[0]
        changes.append(change)
        levels.append((levels[-1] if levels else 0.0) + change)
    return levels


def branch_crossing(times, difference, start, stop, what):
    """The one time in [start, stop) where difference changes sign."""
    inside = (times >= start) & (times < stop)
    t, d = times[inside], difference[inside]
    index = np.nonzero(np.diff(np.signbit(d)))[0]
    if len(index) != 1:
        raise spice.SpiceError(f"{what} crosses zero {len(index)} times on one ramp")
    i = index[0]
    return t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


def static_thresholds(times, drive, ctl_mv, preamps):
    """Static thresholds (mV at the follower input) from the ramp up and down.

    The mean of the two crossings cancels the lag of the ramp.
    """
    up = (RAMP_LEAD, RAMP_LEAD + RAMP)
    down = (RAMP_LEAD + RAMP, RAMP_LEAD + 2 * RAMP)
    found = []
    for k, difference in enumerate(preamps, start=1):
        crossings = [branch_crossing(times, difference, *span, f"preamp {k}") for span in (up, down)]
        found.append(float(np.mean(np.interp(crossings, times, ctl_mv))))
    return np.array(found)


def drive_map(times, drive, ctl_mv, top):
    """Follower input against drive, the mean of the rising and falling ramps."""
    grid = np.linspace(-0.85 * top, 0.85 * top, 341)
    up = (times >= RAMP_LEAD) & (times <= RAMP_LEAD + RAMP)
    down = (times >= RAMP_LEAD + RAMP) & (times <= RAMP_LEAD + 2 * RAMP)
    branches = []
    for keep in (up, down):
        order = np.argsort(drive[keep])
        levels, values = drive[keep][order], ctl_mv[keep][order]
        if len(levels) < 20 or levels[0] > grid[0] or levels[-1] < grid[-1]:
            raise spice.SpiceError("the static ramp does not cover the drive range")
        branches.append(np.interp(grid, levels, values))
    curve = (branches[0] + branches[1]) / 2
    if np.any(np.diff(curve) <= 0):
        raise spice.SpiceError("follower input does not rise with the drive")
    return grid, curve


# CLOCKED PLAN

@dataclass
class Slot:
    target_mv: float          # differential at the follower input
    kind: str                 # settle, lead, rise_low, rise_high, fall_high, fall_low
    comparator: int = 0       # 1 to 7


@dataclass
class Plan:
    centres: np.ndarray = field(default_factory=lambda: NOMINAL_MV.copy())
    half_window_mv: float = HALF_WINDOW_MV
    settle_slots: int = 3
    first_edge: float = 200e-12
    slots: list = field(default_factory=list)

    def __post_init__(self):
        if not self.slots:
            self.slots = self.build()

    def build(self):
        low = [c - self.half_window_mv for c in self.centres]
        high = [c + self.half_window_mv for c in self.centres]
        slots = [Slot(low[0] - JUMP_MV, "settle") for _ in range(self.settle_slots)]

        # VISITS
        # Each comparator is visited once from below. The lead slot takes up the jump from the
        # last visit, which the ADC remembers for a sample. The rising pair follows a low
        # decision and the falling pair a high one, so their mean cancels the hysteresis.
        for k in range(1, len(self.centres) + 1):
            slots += [Slot(low[k - 1], "lead", k), Slot(low[k - 1], "rise_low", k),
                      Slot(high[k - 1], "rise_high", k), Slot(high[k - 1], "fall_high", k),
                      Slot(low[k - 1], "fall_low", k)]
        return slots

    def source_edge(self, index):
        """Rising crossing of the bench clock that belongs to slot index."""
        return self.first_edge + index * PERIOD

    @property
    def stop(self):
        return self.source_edge(len(self.slots)) + PERIOD / 2


def drive_points(plan, levels):
    """Corners of the differential drive: each slot's level holds across its clock edge and
    changes on the falling edge half a period before it. The drive rests at zero for the
    operating point, which then matches the static pass's."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        change = plan.source_edge(index) - PERIOD / 2
        if level != points[-1][1]:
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

class OutsideWindow(spice.SpiceError):
    pass


def crossing(values_low, values_high, master_low, master_high):
    """Input at the decision's zero crossing between two slots, interpolated on the master
    latch's imbalance at the sampling edge. Where both imbalances have one sign, the bits have
    flipped against it and the crossing is taken at the slot whose imbalance has the wrong sign
    for its bit, which is the one nearest the crossing."""
    if master_low <= 0 <= master_high and master_high > master_low:
        return values_low + (values_high - values_low) * (-master_low) / (master_high - master_low)
    return values_high if master_high < 0 else values_low


def read_slots(plan, times, vectors):
    """Follower input, master imbalance and bits of every slot."""
    for name in ["v(xadc.sckp)", "v(xadc.sckn)", "v(xfe.ctlp)", "v(xfe.ctln)"]:
        if name not in vectors:
            raise spice.SpiceError(f"no vector {name}")
    edges = capture.rising_edges(times, vectors["v(xadc.sckp)"], vectors["v(xadc.sckn)"])
    if len(edges) < len(plan.slots) - plan.settle_slots:
        raise spice.SpiceError(f"{len(edges)} sampling edges for {len(plan.slots)} slots")
    ctl = vectors["v(xfe.ctlp)"] - vectors["v(xfe.ctln)"]
    rows = []
    for index, slot in enumerate(plan.slots):
        # the clock's first crossing from rest falls in the first slot, which is not read
        if index == 0:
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
            for name in (f"v(xadc.xc{k}.mp)", f"v(xadc.xc{k}.mn)", f"v(xadc.th{k}p)", f"v(xadc.th{k}n)"):
                if name not in vectors:
                    raise spice.SpiceError(f"no vector {name}")
            m = vectors[f"v(xadc.xc{k}.mp)"] - vectors[f"v(xadc.xc{k}.mn)"]
            q = vectors[f"v(xadc.th{k}p)"] - vectors[f"v(xadc.th{k}n)"]
            masters.append(float(np.interp(edge, times, m)))
            bits.append(int(np.interp(edge + READ_DELAY, times, q) > 0))
        rows.append((value, masters, bits))
    return rows


EXPECTED_BITS = {"lead": 0, "rise_low": 0, "rise_high": 1, "fall_high": 1, "fall_low": 0}
PRIOR_BITS = {"lead": 0, "rise_low": 0, "rise_high": 0, "fall_high": 1, "fall_low": 1}


def judge(plan, rows):
    """Thresholds, worst error and hysteresis from the read slots.

    Every slot of a pair must decide as planned after the decision planned before it, or else
    the threshold lies outside its window, and OutsideWindow is raised.
    """
    if len(rows) != len(plan.slots):
        raise spice.SpiceError(f"{len(rows)} rows for {len(plan.slots)} slots")
    thresholds, hysteresis = [], []
    for k in range(1, 8):
        picked, priors = {}, {}
        for index, (slot, row) in enumerate(zip(plan.slots, rows)):
            if slot.comparator != k:
                continue
            if slot.kind in picked or slot.kind not in EXPECTED_BITS:
                raise spice.SpiceError(f"comparator {k} has a stray {slot.kind} slot")
            for label, read in (("", row), (" before", rows[index - 1] if index else None)):
                if read is None or len(read) != 3 or len(read[1]) != 7 or len(read[2]) != 7:
                    raise spice.SpiceError(f"the slot{label} comparator {k}'s {slot.kind} slot was not read")
                if not all(np.isfinite([read[0], *read[1]])):
                    raise spice.SpiceError(f"the slot{label} comparator {k}'s {slot.kind} slot is not finite")
            picked[slot.kind] = (row[0], row[1][k - 1], row[2][k - 1])
            priors[slot.kind] = rows[index - 1][2][k - 1]
        missing = [kind for kind in EXPECTED_BITS if kind not in picked]
        if missing:
            raise spice.SpiceError(f"comparator {k} has no {' '.join(missing)} slot")
        wrong = [kind for kind in EXPECTED_BITS
                 if picked[kind][2] != EXPECTED_BITS[kind] or priors[kind] != PRIOR_BITS[kind]]
        if wrong:
            raise OutsideWindow(f"comparator {k} decides against the plan about its "
                                f"{' '.join(wrong)} slots, so its threshold is outside its window: "
                                + ", ".join(f"{kind} {picked[kind][0]:.2f} mV bit {priors[kind]} then "
                                            f"{picked[kind][2]}" for kind in EXPECTED_BITS))
        rising = crossing(picked["rise_low"][0], picked["rise_high"][0],
                          picked["rise_low"][1], picked["rise_high"][1])
        falling = crossing(picked["fall_low"][0], picked["fall_high"][0],
                           picked["fall_low"][1], picked["fall_high"][1])
        thresholds.append((rising + falling) / 2)
        hysteresis.append((rising - falling) / 2)
    thresholds = np.array(thresholds)
    hysteresis = np.array(hysteresis)
    return {"thresholds": thresholds, "hysteresis": hysteresis,
            "threshold_error": float(np.max(np.abs(thresholds - NOMINAL_MV))),
            "hysteresis_max": float(np.max(np.abs(hysteresis)))}


def recentred(plan, rows):
    """Window centres for another clocked run. A comparator whose samples decided as planned
    keeps its centre. One that decided high where a low was planned moves down by the window's
    half width, and one that decided low where a high was planned moves up by it."""
    centres = []
    for k in range(1, 8):
        low, high = False, False
        for index, (slot, row) in enumerate(zip(plan.slots, rows)):
            if slot.comparator != k or slot.kind not in EXPECTED_BITS or row is None:
                continue
            bit = row[2][k - 1]
            low |= bit > EXPECTED_BITS[slot.kind]
            high |= bit < EXPECTED_BITS[slot.kind]
        shift = plan.half_window_mv * (int(high) - int(low))
        centres.append(plan.centres[k - 1] + shift)
    return np.array(centres)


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
            "Cwcip cip 0 15f", "Cwcin cin 0 15f",
            "Cwk0p k0p 0 20f", "Cwk0n k0n 0 20f",
            "Cwe0p e0p 0 20f", "Cwe0n e0n 0 20f",
            "",
            "* FOLLOWER ROUTES",
            *[f"Cwo{k}{s} o{k}{s} 0 8f" for k in range(4) for s in "pn"],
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
            *[f"Cwb{j}{s} b{j}{s} 0 10f" for j in range(3) for s in "pn"],
            "",
            BENCH_INSTANCES,
        ])

    def clock(self, points):
        half = self.clock_swing / 2
        return (sources.pwl_source("vckp", "cksp", "0", [(t, self.clock_cm + half * v) for t, v in points])
                + sources.pwl_source("vckn", "cksn", "0", [(t, self.clock_cm - half * v) for t, v in points]))

    def drive(self, points):
        return (sources.pwl_source("vdrvp", "drvp", "0", [(t, self.drive_cm + v / 2) for t, v in points])
                + sources.pwl_source("vdrvn", "drvn", "0", [(t, self.drive_cm - v / 2) for t, v in points]))

    def run(self, body, control, devices, name, caps=(RAMP_STEP,)):
        """Run a transient deck with KLU, or with the sparse solver where KLU fails, and return
        the peak, lowest and operating-point Vce of every transistor. control holds {cap} for
        the step cap, and each cap in caps is tried in turn."""
        terminals = sorted({n for d in devices for n in (d.collector, d.emitter) if n not in ("0", "gnd")})
        control = list(control)
        for index, d in enumerate(devices):
            emitter = "0" if d.emitter in ("0", "gnd") else f"v({d.emitter})"
            control += [f"let vq = v({d.collector}) - {emitter}",
                        "let vq_max = vecmax(vq)", "let vq_min = vecmin(vq)", "let vq_op = vq[0]",
                        f"echo vce_tran {index} $&vq_max $&vq_min $&vq_op"]
        saves = ".save " + " ".join(f"v({n})" for n in terminals)
        # KLU runs the transient about 2.4 times faster, and the sparse solver is the fallback
        # where KLU fails. One gmin and one source stepping of the dynamic kind take about half
        # the time of the default ten to the same operating point.
        # With some mismatch draws KLU's quick operating point stalls the first time step, so
        # the default stepping comes next, then each further cap, then the sparse solver.
        quick = ["option gminsteps=1", "option srcsteps=1"]
        attempts = [(caps[0], ["option klu", *quick], name), (caps[0], ["option klu"], f"{name}_klu")]
        attempts += [(cap, ["option klu"], f"{name}_{cap}") for cap in caps[1:]]
        attempts.append((caps[-1], [], f"{name}_sparse"))
        failures = []
        for cap, options, deck_name in attempts:
            deck = "\n".join([body, saves, ".control", *options,
                              *[line.format(cap=cap) for line in control], ".endc", ".end", ""])
            try:
                log = spice.run(deck, self.folder, deck_name, timeout=3600)
                break
            except spice.SpiceError as error:
                failures.append(str(error))
        else:
            raise spice.SpiceError("; ".join(failures))
        peaks, lows, at_op = {}, {}, {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] == "vce_tran":
                name_of = devices[int(words[1])].name
                peaks[name_of], lows[name_of], at_op[name_of] = map(float, words[2:])
        if len(peaks) != len(devices):
            raise spice.SpiceError(f"{deck_name}: Vce read for {len(peaks)} of {len(devices)} transistors")
        return peaks, lows, at_op

    # STATIC PASS
    def static_pass(self, cells_text):
        """Drive map, static thresholds and the front end's step response from the cut cells."""
        cut = static_cells(cells_text)
        (self.folder / "static_cells.spice").write_text(cut)
        # The cut cells would draw each device's mismatch in another order than the whole
        # bench, so a mismatch sample is centred on the nominal static thresholds instead.
        header = (self.folder / "header.spice").read_text()
        (self.folder / "static_header.spice").write_text(nominal_header(header))
        devices = netlist.transistors(cut, STATIC_INSTANCES)
        corners = ramp_points(RAMP_TOP)
        stop = corners[-1][0]
        names = (["drvp", "drvn", "xfe.ctlp", "xfe.ctln"]
                 + [f"xadc.{side}a{k}" for k in range(1, 8) for side in "pn"])
        control = [f"tran 1p {stop:.6g} 0 {{cap}}",
                   "set wr_singlescale", "set wr_vecnames",
                   "wrdata static.txt " + " ".join(f"v({n})" for n in names)]
        body = "\n".join([
            "kresta adc bench static pass",
            ".include static_header.spice",
            ".include static_cells.spice",
            f"Vcc vcc 0 {self.vdd}",
            self.drive(corners),
            "Rdp drvp rxp 50", "Rdn drvn rxn 50",
            f"Cprp rxp 0 {PAD}", f"Cprn rxn 0 {PAD}",
            f"Vckq ckq 0 {self.clock_cm}",
            *[f"Cwo{k}{s} o{k}{s} 0 8f" for k in range(4) for s in "pn"],
            *[f"Cadc{k}{s} o{k}{s} 0 {ADC_INPUT}" for k in (1, 2, 3) for s in "pn"],
            STATIC_INSTANCES,
            ".save " + " ".join(f"v({n})" for n in names)])
        peaks, _, _ = self.run(body, control, devices, "adc_static")
        times, vectors = capture.read_wrdata(self.folder / "static.txt")
        missing = [n for n in names if f"v({n})" not in vectors]
        if missing:
            raise spice.SpiceError(f"static pass wrote no v({missing[0]})")
        drive = vectors["v(drvp)"] - vectors["v(drvn)"]
        ctl_mv = (vectors["v(xfe.ctlp)"] - vectors["v(xfe.ctln)"]) * 1000
        preamps = [vectors[f"v(xadc.pa{k})"] - vectors[f"v(xadc.na{k})"] for k in range(1, 8)]
        thresholds = static_thresholds(times, drive, ctl_mv, preamps)
        grid, curve = drive_map(times, drive, ctl_mv, RAMP_TOP)
        near = np.abs(grid) < 0.1
        gain = float(np.polyfit(grid[near], curve[near], 1)[0]) / 1000

        def to_drive(target_mv):
            if not curve[0] <= target_mv <= curve[-1]:
                raise spice.SpiceError(f"{target_mv} mV is beyond the drive map")
            return float(np.interp(target_mv, curve, grid))

        dc_change = float(np.interp(STEP_DRIVE, grid, curve) - np.interp(0.0, grid, curve))
        response = step_response(times, ctl_mv, dc_change)
        return {"thresholds": thresholds, "to_drive": to_drive, "gain": gain, "response": response, "vce": peaks}

    # CLOCKED RUN
    def transient(self, plan, levels, devices, name="adc_tran"):
        captured = (["xadc.sckp", "xadc.sckn", "xadc.ckref", "xfe.ctlp", "xfe.ctln"]
                    + [f"xadc.xc{k}.m{s}" for k in range(1, 8) for s in "pn"]
                    + [f"xadc.th{k}{s}" for k in range(1, 8) for s in "pn"])
        control = [f"tran 1p {plan.stop:.6g} 0 {{cap}}",
                   "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {name}.txt " + " ".join(f"v({n})" for n in captured)]
        body = (self.netlist(self.drive(drive_points(plan, levels)), self.clock(clock_points(plan)))
                + "\n.save " + " ".join(f"v({n})" for n in captured))
        peaks, lows, at_op = self.run(body, control, devices, name, caps=(MAX_STEP, FALLBACK_STEP))
        times, vectors = capture.read_wrdata(self.folder / f"{name}.txt")
        worst_at = max(peaks, key=peaks.get)
        tails = [d.name for d in devices
                 if d.name.startswith("xadc.xc") and d.collector.split(".")[-1] in ("mtail", "stail")]
        if not tails:
            raise spice.SpiceError("no comparator latch tail found")
        tail_op = min(tails, key=at_op.get)
        tail_run = min(tails, key=lows.get)
        return {"times": times, "vectors": vectors, "vce": peaks, "vce_max": peaks[worst_at], "vce_max_at": worst_at,
                "vce_op_max": max(at_op.values()),
                "tail_op": at_op[tail_op], "tail_op_at": tail_op, "tail_min": lows[tail_run], "tail_min_at": tail_run}
