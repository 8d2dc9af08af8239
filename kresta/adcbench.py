from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kresta import capture, netlist, sources, spice

PERIOD = 125e-12
EDGE = 20e-12
PAD = "150f"
ADC_INPUT = "370f"         # flash ADC input a pin, from the flash ADC note
MAX_STEP = "4p"            # matched a 2 ps cap within 0.01 mV on every threshold at typical
FALLBACK_STEP = "3p"       # at fast the bias block's self-heating stalled the step under 4 ps
NOMINAL_MV = np.array([-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0])
HALF_WINDOW_MV = 10.0      # clocked window about the centre, wider than the hysteresis at slow
# Clocked minus static threshold on the nominal typical run. Windows are centred on the static
# thresholds moved by these.
CENTRE_SHIFT_MV = np.array([-2.0, -1.0, -0.3, 1.5, 3.4, 4.1, 4.1])
JUMP_MV = 25.0             # from the settle level to the first visit
MEMORY_JUMP_MV = 200.0     # the large sample ahead of each small one in the memory test
MEMORY_STEP_MV = 1.0       # tap difference wanted at the aperture of a sample after a large one
MEMORY_AGAIN_MV = 3.0      # and of the sample after it, which gives the master's gain
MEMORY_UNTESTED_MV = 0.5   # tap difference under which a small sample tests nothing
CLOCKED_RUNS = 4
MEMORY_RUNS = 3
MEMORY_TOLERANCE_MV = 0.3  # a memory run is repeated with its drive corrected where a tap misses by more
MEMORY_FIT_MV = 1.0        # a memory fit that misses any sample by more resolves nothing at the 1 mV aim
EARLY_CHANGE = 30e-12      # after the bench clock edge, past the comparators' own edge at every corner
MAP_DRIVE = 1.0            # drive at the ends of the map, about 235 mV at the follower input
GAIN_GUESS = 0.236         # drive to follower input at typical, for the first levels only
SLOPE_GUESS = 5.0          # preamp output per follower input at a threshold, typical
NEAR_MV = 3.0              # a threshold this close to both its points needs no further round
PRE_LINEAR_MV = 200.0      # a preamp output beyond this is near saturation and gives no slope
STATIC_ROUNDS = 8        # clean runs took up to 4; a comparator far off its point (a planted fault) takes more
STEP_AT = 0.3e-9           # drive step for the front end's response
STEP_DRIVE = 0.2
STEP_SAMPLES = 4
STEP_CAP = "5p"            # 10 ps stalled the bias block at slow and fast
STEP_FALLBACK_CAP = "2p"
TRACK_LOW = 1.15           # below vcc, the clock levels that hold every master in track
TRACK_HIGH = 0.85
READ_DELAY = 90e-12        # after the sampling edge, in the slave's hold phase
INPUT_LEAD = 10e-12        # follower input read this long before the sampling edge
SPINE_DELAY = 13e-12       # bench clock crossing to the comparators' clock crossing, typical
READ_AFTER_CHANGE = PERIOD / 2 + SPINE_DELAY - INPUT_LEAD   # drive change to read instant

# SPINE START
# The flash ADC's clock spine is AC-coupled and re-biased at about 0.62 vcc. Under KLU the
# bench's operating point failed at cold unless those nodes started near that level, so every
# deck starts them there, as it starts the bandgap core.
SPINE_REBIAS = 0.62
SPINE_NODES = ("ckref", "sckp", "sckn")

# The flash ADC's next stages are the first 1:2 input stages, as the lane has them on its
# replica ADCs, with their clock pairs held.
BENCH_INSTANCES = """Xbias vcc 0 vbn vbg bias
Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Xcki ckip ckin cip cin vcc 0 vbn clock_buffer units=24
Xck0 cip cin k0p k0n vcc 0 vbn clock_buffer units=52
Xadc o0p o0n k0p k0n vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc
Xd0 b0p b0n holdp holdn vcc 0 vbn demux_cml_input units=12
Xd1 b1p b1n holdp holdn vcc 0 vbn demux_cml_input units=12
Xd2 b2p b2n holdp holdn vcc 0 vbn demux_cml_input units=12
"""


def vdd_of(header_text):
    for line in header_text.splitlines():
        if line.replace(" ", "").startswith(".paramvdd="):
            return float(line.split("=")[1].split()[0])
    raise spice.SpiceError("header gives no vdd")


def clock_nets(cells_text, adc="xadc", ports=("k0p", "k0n")):
    """The flattened names of the nets on comparator 1's clock pins.

    A flash ADC that re-biases its spine inside gives its comparators a net of its own, and
    one that does not passes its clock ports straight through.
    """
    subckts = netlist.parse(cells_text)
    if "flash_adc" not in subckts or "comparator" not in subckts:
        raise spice.SpiceError("the cells hold no flash_adc or no comparator")
    adc_ports, body = subckts["flash_adc"]
    comparator_ports = subckts["comparator"][0]
    for words in body:
        if words[0].lower() == "xc1":
            nodes, _ = netlist.instance_parts(words)
            pins = dict(zip(comparator_ports, (n.lower() for n in nodes)))
            outer = dict(zip(adc_ports[2:4], ports))
            return tuple(outer.get(pins[pin], f"{adc}.{pins[pin]}") for pin in ("ckp", "ckn"))
    raise spice.SpiceError("flash_adc has no comparator Xc1")


def comparator_inputs(cells_text, adc="xadc", ports=("o0p", "o0n")):
    """The flattened names of each comparator's two input nets, comparators 1 to 7."""
    subckts = netlist.parse(cells_text)
    if "flash_adc" not in subckts:
        raise spice.SpiceError("the cells hold no flash_adc")
    adc_ports, body = subckts["flash_adc"]
    outer = dict(zip(adc_ports[:2], ports))
    found = {}
    for words in body:
        name = words[0].lower()
        if name.startswith("xc") and name[2:].isdigit():
            nodes, _ = netlist.instance_parts(words)
            found[int(name[2:])] = tuple(outer.get(n.lower(), f"{adc}.{n.lower()}") for n in nodes[:2])
    if sorted(found) != list(range(1, 8)):
        raise spice.SpiceError(f"flash_adc has comparators {sorted(found)}, not 1 to 7")
    return [found[k] for k in range(1, 8)]


def tap_differences(plan, times, vectors, clock, inputs):
    """Each comparator's input difference (mV) at the clock edge of every slot, None for the
    first slot, which is not read."""
    for name in [*clock, *(n for pair in inputs for n in pair)]:
        if f"v({name})" not in vectors:
            raise spice.SpiceError(f"no vector v({name})")
    edges = capture.rising_edges(times, vectors[f"v({clock[0]})"], vectors[f"v({clock[1]})"])
    taps = []
    for index in range(len(plan.slots)):
        after = edges[edges > plan.source_edge(index)]
        if index == 0:
            taps.append(None)
            continue
        if not len(after) or after[0] - plan.source_edge(index) > PERIOD:
            raise spice.SpiceError(f"no sampling edge within a period of slot {index}")
        taps.append([1000 * float(np.interp(after[0], times, vectors[f"v({p})"] - vectors[f"v({n})"]))
                     for p, n in inputs])
    return taps


# STATIC PASS
# Thresholds come from dc operating points of the whole bench with every master held in track.
# A level held in a transient is not enough, because the preamp pair's self-heating keeps
# about 2 mV of the previous level with a 12 ns time constant, and a ramp's crossings carry
# both that and the front end's lag. The operating points draw the same mismatch as the
# clocked run, so a sample's clocked windows are centred on its own preamps.

def op_records(log, count):
    """Follower input, preamp outputs and tap differences (mV) of each operating point."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "op_level":
            continue
        if len(words) != 17:
            raise spice.SpiceError(f"garbled operating point record: {line.strip()}")
        try:
            values = [float(word) * 1000 for word in words[2:]]
        except ValueError:
            raise spice.SpiceError(f"garbled operating point record: {line.strip()}") from None
        if not all(np.isfinite(values)):
            raise spice.SpiceError(f"operating point {words[1]} is not finite")
        found[int(words[1])] = (values[0], np.array(values[1:8]), np.array(values[8:15]))
    if sorted(found) != list(range(count)):
        raise spice.SpiceError(f"{len(found)} operating points read of {count}")
    return [found[i] for i in range(count)]


def secant(points):
    """Threshold (mV at the follower input), the tap difference there, and the distance to the
    farther of the two points of one comparator whose preamp outputs lie nearest zero, from
    which it is interpolated. points holds (follower input, preamp output, tap difference) in mV."""
    usable = sorted((p for p in points if abs(p[1]) < PRE_LINEAR_MV), key=lambda p: abs(p[1]))
    pair = []
    for point in usable:
        if all(abs(point[0] - other[0]) > 1e-3 for other in pair):
            pair.append(point)
        if len(pair) == 2:
            break
    if len(pair) < 2:
        raise spice.SpiceError("fewer than two operating points in the preamp's linear range")
    (x0, y0, t0), (x1, y1, t1) = pair
    if (y1 - y0) / (x1 - x0) <= 0:
        raise spice.SpiceError("preamp output does not rise with the follower input")
    fraction = -y0 / (y1 - y0)
    threshold = x0 + fraction * (x1 - x0)
    return threshold, t0 + fraction * (t1 - t0), max(abs(threshold - x0), abs(threshold - x1))


def drive_map(drives, ctl_mv):
    """Follower input against drive through the operating points, and its inverse."""
    order = np.argsort(drives)
    grid, curve = np.asarray(drives, dtype=float)[order], np.asarray(ctl_mv, dtype=float)[order]
    if np.any(np.diff(grid) <= 0) or np.any(np.diff(curve) <= 0):
        raise spice.SpiceError("follower input does not rise with the drive")

    def to_drive(target_mv):
        if not curve[0] <= target_mv <= curve[-1]:
            raise spice.SpiceError(f"{target_mv} mV is beyond the drive map")
        return float(np.interp(target_mv, curve, grid))

    return grid, curve, to_drive


def static_thresholds(records):
    """Thresholds, tap differences at them and the distances to their farther points, one
    comparator at a time, from every operating point so far."""
    found = [secant([(ctl, pre[k], tap[k]) for ctl, pre, tap in records]) for k in range(7)]
    return tuple(np.array(column) for column in zip(*found))


def next_levels(records, to_drive):
    """Drive levels for another round: one at each threshold not yet within NEAR_MV of both
    its points, by a secant where two points lie in the preamp's linear range and by a Newton step
    on SLOPE_GUESS where only one does."""
    wanted = []
    for k in range(7):
        points = [(ctl, pre[k]) for ctl, pre, _ in records if abs(pre[k]) < PRE_LINEAR_MV]
        if not points:
            raise spice.SpiceError(f"no operating point near threshold {k + 1}")
        try:
            estimate, _, distance = secant([(ctl, pre, 0.0) for ctl, pre in points])
        except spice.SpiceError:
            ctl, pre = min(points, key=lambda point: abs(point[1]))
            estimate, distance = ctl - pre / SLOPE_GUESS, np.inf
        if distance > NEAR_MV:
            # an estimate on a point already run would add nothing, so a second one goes beside it
            if min(abs(estimate - ctl) for ctl, _ in points) < NEAR_MV / 4:
                estimate += NEAR_MV / 2
            wanted.append(to_drive(estimate))
    return wanted


def step_response(times, ctl_mv, dc_change_mv):
    """The front end's step response at each later read instant, as a fraction of its dc step,
    and at the read of a slot whose drive changed just after the previous edge."""
    before = float(np.interp(STEP_AT - EDGE, times, ctl_mv))
    instants = STEP_AT + READ_AFTER_CHANGE + PERIOD * np.arange(STEP_SAMPLES)
    early = STEP_AT + PERIOD - EARLY_CHANGE + SPINE_DELAY - INPUT_LEAD
    if instants[-1] > times[-1]:
        raise spice.SpiceError("the static pass stops before its step response is read")
    response = (np.interp(instants, times, ctl_mv) - before) / dc_change_mv
    return response, float(np.interp(early, times, ctl_mv) - before) / dc_change_mv


def predistorted(targets, response, early=None):
    """Drive levels, one a slot, that bring the follower input to each slot's target at its
    read instant.

    targets are in drive volts through the static map. The front end boosts a step to about
    twice its dc value at the next read, which would leave every slot after a change far
    from its target, so each level is solved from the responses to all earlier changes.
    early maps the index of a slot whose drive changes just after the previous edge to its
    own response at the read.
    """
    early = early or {}
    levels, changes = [], []
    for index, target in enumerate(targets):
        tail = sum(response[index - m] * changes[m] for m in range(len(changes)) if index - m < len(response))
        settled = sum(changes[m] for m in range(len(changes)) if index - m >= len(response))
        change = (target - tail - settled) / early.get(index, response[0])
        changes.append(change)
        levels.append((levels[-1] if levels else 0.0) + change)
    return levels


# CLOCKED PLAN

@dataclass
class Slot:
    target_mv: float          # differential at the follower input
    kind: str                 # settle, lead, rise_low, rise_high, fall_high, fall_low
    comparator: int = 0       # 1 to 7
    early: bool = False       # drive changes just after the previous sampling edge


@dataclass
class Plan:
    centres: np.ndarray = field(default_factory=lambda: NOMINAL_MV.copy())
    half_window_mv: object = HALF_WINDOW_MV      # one for all comparators, or one each
    settle_slots: int = 3
    first_edge: float = 200e-12
    visits: bool = True
    memory: bool = False
    slots: list = field(default_factory=list)

    def __post_init__(self):
        if not self.slots:
            self.slots = self.build()

    def build(self):
        widths = np.broadcast_to(np.asarray(self.half_window_mv, dtype=float), (len(self.centres),))
        low = [c - w for c, w in zip(self.centres, widths)]
        high = [c + w for c, w in zip(self.centres, widths)]
        first = low[0] - JUMP_MV if self.visits else -MEMORY_JUMP_MV
        slots = [Slot(first, "settle") for _ in range(self.settle_slots)]

        # VISITS
        # Each comparator is visited once from below. The lead slot takes up the jump from the
        # last visit, which the ADC remembers for a sample. The rising pair follows a low
        # decision and the falling pair a high one, so their mean cancels the hysteresis.
        for k in range(1, len(self.centres) + 1 if self.visits else 1):
            slots += [Slot(low[k - 1], "lead", k), Slot(low[k - 1], "rise_low", k),
                      Slot(high[k - 1], "rise_high", k), Slot(high[k - 1], "fall_high", k),
                      Slot(low[k - 1], "fall_low", k)]

        # MEMORY TEST
        # A small sample follows a large one of the other sign, and a second small sample of
        # the same sign and a larger size follows it. The first small level changes just after
        # the previous sampling edge, so the taps have almost a whole period to settle.
        if self.memory:
            for k, centre in enumerate(self.centres, start=1):
                slots += [Slot(-MEMORY_JUMP_MV, "memory_low", k),
                          Slot(centre + MEMORY_STEP_MV, "after_low", k, early=True),
                          Slot(centre + MEMORY_AGAIN_MV, "again_low", k),
                          Slot(MEMORY_JUMP_MV, "memory_high", k),
                          Slot(centre - MEMORY_STEP_MV, "after_high", k, early=True),
                          Slot(centre - MEMORY_AGAIN_MV, "again_high", k)]
        return slots

    @property
    def visits_end(self):
        """Index of the first slot after the threshold visits."""
        kinds = [slot.kind for slot in self.slots]
        return next((i for i, kind in enumerate(kinds) if kind in MEMORY_KINDS), len(kinds))

    def source_edge(self, index):
        """Rising crossing of the bench clock that belongs to slot index."""
        return self.first_edge + index * PERIOD

    @property
    def stop(self):
        return self.source_edge(len(self.slots)) + PERIOD / 2


def drive_points(plan, levels):
    """Corners of the differential drive: each slot's level holds across its clock edge and
    changes on the falling edge half a period before it, or just after the previous edge for
    an early slot. The drive rests at zero for the operating point."""
    points = [(0.0, 0.0)]
    for index, (slot, level) in enumerate(zip(plan.slots, levels)):
        if slot.early and index:
            change = plan.source_edge(index - 1) + EARLY_CHANGE
        else:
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


def read_slots(plan, times, vectors, clock):
    """Follower input, master imbalance and bits of every slot; clock names the comparators'
    clock nets."""
    wanted = [f"v({clock[0]})", f"v({clock[1]})", "v(xfe.ctlp)", "v(xfe.ctln)"]
    for name in wanted:
        if name not in vectors:
            raise spice.SpiceError(f"no vector {name}")
    edges = capture.rising_edges(times, vectors[wanted[0]], vectors[wanted[1]])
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
MEMORY_KINDS = {"memory_low": 0, "after_low": None, "again_low": None,
                "memory_high": 1, "after_high": None, "again_high": None}
SMALL_KINDS = ("after_low", "again_low", "after_high", "again_high")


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
            if slot.comparator != k or slot.kind in MEMORY_KINDS:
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


def memory(plan, rows, taps):
    """Each comparator's small samples judged against its own tap difference at the aperture,
    and its memory.

    Returns one dict a comparator with its samples as (kind, tap difference in mV, bit,
    verdict), where verdict is "right", "wrong" or "untested" (tap difference under
    MEMORY_UNTESTED_MV), the large samples that decided against their sign, and memory_mv.
    The memory comes from a fit of the master's imbalance at the sampling edge to the tap
    difference and the previous decision over the four small samples: m = g tap + b + M s,
    with s = +1 after a high decision and -1 after a low one. memory_mv = M / g is the input
    that the previous decision is worth, positive where it pulls towards itself, offset_mv =
    -b / g is the tap difference at which the master balances in this run, and residual_mv the
    largest misfit in the same terms. The memory and offset are None where the previous
    decisions and the taps do not separate, where the fitted gain is not positive, or where
    the fit misses a sample by more than MEMORY_FIT_MV, and unresolved then says which.
    """
    if len(rows) != len(plan.slots) or len(taps) != len(plan.slots):
        raise spice.SpiceError(f"{len(rows)} rows and {len(taps)} tap records for {len(plan.slots)} slots")
    found = {}
    for index, slot in enumerate(plan.slots):
        if slot.kind in SMALL_KINDS:
            found.setdefault(slot.comparator, {})[slot.kind] = index
    results = []
    for k in range(1, len(plan.centres) + 1):
        indices = found.get(k, {})
        missing = [kind for kind in SMALL_KINDS if kind not in indices]
        if missing:
            raise spice.SpiceError(f"comparator {k} has no {' '.join(missing)} sample")
        samples, wrong_large, fit = [], [], []
        for kind in SMALL_KINDS:
            index = indices[kind]
            wanted = {"after_low": "memory_low", "after_high": "memory_high",
                      "again_low": "after_low", "again_high": "after_high"}[kind]
            if plan.slots[index - 1].kind != wanted or plan.slots[index - 1].comparator != k:
                raise spice.SpiceError(f"comparator {k}'s {kind} sample does not follow its {wanted} sample")
            for read in (rows[index], rows[index - 1]):
                if read is None or len(read) != 3 or len(read[1]) != 7 or len(read[2]) != 7 \
                        or not np.isfinite(read[1][k - 1]):
                    raise spice.SpiceError(f"comparator {k}'s {kind} sample or the one before was not read")
            if taps[index] is None or len(taps[index]) != 7 or not np.isfinite(taps[index][k - 1]):
                raise spice.SpiceError(f"comparator {k}'s {kind} sample has no tap difference")
            tap = float(taps[index][k - 1])
            bit = rows[index][2][k - 1]
            prior = rows[index - 1][2][k - 1]
            if kind.startswith("after") and prior != MEMORY_KINDS[wanted]:
                wrong_large.append(wanted)
            if abs(tap) < MEMORY_UNTESTED_MV:
                verdict = "untested"
            else:
                verdict = "right" if bit == int(tap > 0) else "wrong"
            samples.append((kind, tap, bit, verdict))
            fit.append((tap, 1.0, 1.0 if prior else -1.0, float(rows[index][1][k - 1])))
        design = np.array([row[:3] for row in fit])
        imbalance = np.array([row[3] for row in fit])
        singular = np.linalg.svd(design / np.linalg.norm(design, axis=0), compute_uv=False)
        memory_mv = offset_mv = residual_mv = None
        reason = "previous decisions and taps do not separate"
        if singular[-1] / singular[0] > 1e-2:
            reason = "fitted master gain not positive"
            solution = np.linalg.lstsq(design, imbalance, rcond=None)[0]
            gain, bias, held = solution
            # a master that falls with its taps is not described by the fit, and its memory is
            # left unresolved
            if gain > 0:
                residual_mv = float(np.max(np.abs(design @ solution - imbalance)) / gain)
                reason = f"fit misses a sample by {residual_mv:.2f} mV"
                if residual_mv <= MEMORY_FIT_MV:
                    memory_mv, offset_mv = float(held / gain), float(-bias / gain)
        results.append({"comparator": k, "samples": samples, "wrong_large": wrong_large, "memory_mv": memory_mv,
                        "offset_mv": offset_mv, "residual_mv": residual_mv,
                        "unresolved": None if memory_mv is not None else reason})
    return results


def memory_counts(results):
    """Errors (small samples decided against their own taps, and large samples decided against
    their sign), untested small samples, and the memory of largest size among the comparators
    resolved, with its sign."""
    small = [sample for result in results for sample in result["samples"]]
    resolved = [result["memory_mv"] for result in results if result["memory_mv"] is not None]
    return {"errors": sum(sample[3] == "wrong" for sample in small) + sum(len(r["wrong_large"]) for r in results),
            "untested": sum(sample[3] == "untested" for sample in small),
            "unresolved": len(results) - len(resolved),
            "memory_mv": max(resolved, key=abs) if resolved else None}


def recentred(plan, rows):
    """Window centres and half widths for another clocked run.

    A comparator whose samples decided as planned keeps its window. The memory of the previous
    sample moves each crossing away from the centre by a part of the jump before it, so a
    window that missed on one side may be too narrow as well as off centre: it moves a quarter
    of its half width towards the side that missed and grows by half.
    """
    widths = np.broadcast_to(np.asarray(plan.half_window_mv, dtype=float), (len(plan.centres),))
    centres, grown = [], []
    for k in range(1, 8):
        low, high = False, False
        for index, (slot, row) in enumerate(zip(plan.slots, rows)):
            if slot.comparator != k or slot.kind not in EXPECTED_BITS or row is None:
                continue
            bit = row[2][k - 1]
            low |= bit > EXPECTED_BITS[slot.kind]
            high |= bit < EXPECTED_BITS[slot.kind]
        width = widths[k - 1]
        centres.append(plan.centres[k - 1] + width / 4 * (int(high) - int(low)))
        grown.append(width * 1.5 if low or high else width)
    return np.array(centres), np.array(grown)


# DECKS

class Bench:
    def __init__(self, folder, vdd, clock):
        self.folder = Path(folder)
        self.vdd = vdd
        self.clock_names = clock
        self.start = {}
        self.terminals = set()
        self.drive_cm = 0.76 * vdd            # the front end's termination level
        self.clock_cm = vdd - 1.0
        self.clock_swing = 0.5

    def netlist(self, drive, clock, title):
        """The whole bench. Decks that must draw the same mismatch differ only in the source
        values that drive and clock give, so every kit instance keeps its place."""
        return "\n".join([
            title,
            ".include header.spice",
            ".include cells.spice",
            f"Vcc vcc 0 {self.vdd}",
            spice.bias_start("xbias"),
            self.spine_start(),
            "",
            "* DATA DRIVER",
            f"Vcm dcm 0 {self.drive_cm:.6g}",
            drive,
            "Edp drvp dcm dd 0 0.5",
            "Edn drvn dcm dd 0 -0.5",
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

    def spine_start(self):
        """A .nodeset line for the flash ADC's re-biased spine, where its comparators' clock
        is a net inside the ADC."""
        if not self.clock_names[0].startswith("xadc."):
            return ""
        return ".nodeset " + " ".join(f"v(xadc.{node})={SPINE_REBIAS * self.vdd:.4g}" for node in SPINE_NODES)

    def clock(self, points):
        half = self.clock_swing / 2
        return (sources.pwl_source("vckp", "cksp", "0", [(t, self.clock_cm + half * v) for t, v in points])
                + sources.pwl_source("vckn", "cksn", "0", [(t, self.clock_cm - half * v) for t, v in points]))

    @staticmethod
    def drive(points):
        return sources.pwl_source("vdrv", "dd", "0", points)

    def run(self, body, control, name, caps=(MAX_STEP,)):
        """Run a deck with KLU, or with the sparse solver where KLU fails, and return its log.
        control holds {cap} for the step cap, and each cap in caps is tried in turn."""
        # KLU runs the transient about 2.4 times faster, and the sparse solver is the fallback
        # where KLU fails. One gmin and one source stepping of the dynamic kind take about half
        # the time of the default ten to the same operating point. Where the operating point
        # fails, with the bias block named in some mismatch draws, the default stepping comes
        # next and then a start from the static pass's operating point on every transistor
        # terminal. Where a time step stalls later in the run, the next cap comes next.
        quick = ["option gminsteps=1", "option srcsteps=1"]
        failures = []

        def attempt(cap, options, deck_name, start=""):
            deck = "\n".join([body, start, ".control", *options,
                               *[line.format(cap=cap) for line in control], ".endc", ".end", ""])
            try:
                return spice.run(deck, self.folder, deck_name, timeout=3600)
            except spice.SpiceError as error:
                log = self.folder / f"{deck_name}.log"
                text = log.read_text(errors="replace").lower() if log.exists() else ""
                failures.append((str(error), "transient op failed" in text or "operating point could not" in text))
                return None

        def operating_point_failed():
            return failures[-1][1]

        # A cap does not move the operating point, so one that KLU cannot find goes to the
        # sparse solver.
        for index, cap in enumerate(caps):
            suffix = "" if index == 0 else f"_{cap}"
            log = attempt(cap, ["option klu", *quick], name + suffix)
            if log is None and operating_point_failed():
                log = attempt(cap, ["option klu"], f"{name}{suffix}_klu")
                if log is None and operating_point_failed() and self.start:
                    log = attempt(cap, ["option klu"], f"{name}{suffix}_start", self.nodeset())
                if log is None and operating_point_failed():
                    break
            if log is not None:
                return log
        log = attempt(caps[-1], [], f"{name}_sparse")
        if log is not None:
            return log
        raise spice.SpiceError("; ".join(message for message, _ in failures))

    def nodeset(self):
        """.nodeset lines for every transistor terminal at the static pass's operating point."""
        pairs = [f"v({node})={volts:.6g}" for node, volts in sorted(self.start.items())]
        return "\n".join(".nodeset " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))

    # STATIC PASS
    def static_clock(self):
        """Clock levels that hold every master in track. The clock buffers and the flash ADC's
        spine are AC-coupled, so the levels are forced on the comparators' clock nets too."""
        low, high = self.vdd - TRACK_LOW, self.vdd - TRACK_HIGH
        return "\n".join([f"vckp cksp 0 {low:.6g}", f"vckn cksn 0 {high:.6g}",
                          f"Vtrp trackp 0 {low:.6g}", f"Vtrn trackn 0 {high:.6g}",
                          f"Rtrp trackp {self.clock_names[0]} 10", f"Rtrn trackn {self.clock_names[1]} 10", ""])

    def op_deck(self, levels, inputs, name, start=False, step=False):
        """Operating points at each drive level, run as one deck, and their records. start
        keeps every transistor terminal of the first point, and step adds the front end's
        response to a drive step from zero."""
        drive = "\n".join(["vdrv dd0 0 0",
                           sources.pwl_source("vstep", "dd", "dd0",
                                              [(0.0, 0.0), (STEP_AT - EDGE / 2, 0.0), (STEP_AT + EDGE / 2, STEP_DRIVE),
                                               (STEP_AT + (STEP_SAMPLES + 1) * PERIOD, STEP_DRIVE)])])
        body = self.netlist(drive, self.static_clock(), "kresta adc bench static pass")
        if self.start and not start:
            body += "\n" + self.nodeset()
        nets = ["xfe.ctlp", "xfe.ctln", *[f"xadc.xc{k}.pa{s}" for k in range(1, 8) for s in "pn"],
                *[n for pair in inputs for n in pair]]
        terminals = sorted(self.terminals) if start else []
        body += "\n.save " + " ".join(f"v({n})" for n in sorted(set(nets) | set(terminals)))
        control = []
        for index, level in enumerate(levels):
            control += [f"alter vdrv dc = {level:.8g}", "op", "let ctl = v(xfe.ctlp) - v(xfe.ctln)",
                        *[f"let pre{k} = v(xadc.xc{k}.pap) - v(xadc.xc{k}.pan)" for k in range(1, 8)],
                        *[f"let tap{k} = v({p}) - v({n})" for k, (p, n) in enumerate(inputs, start=1)],
                        f"echo op_level {index} $&ctl " + " ".join(f"$&pre{k}" for k in range(1, 8)) + " "
                        + " ".join(f"$&tap{k}" for k in range(1, 8))]
            if start and index == 0:
                control += [f"let op_node = v({node})\necho op_node {i} $&op_node" for i, node in enumerate(terminals)]
        if step:
            stop = STEP_AT + (STEP_SAMPLES + 1) * PERIOD
            control += ["alter vdrv dc = 0", f"tran 1p {stop:.6g} 0 {{cap}}",
                        "set wr_singlescale", "set wr_vecnames", "wrdata step.txt v(xfe.ctlp) v(xfe.ctln)"]
        log = self.run(body, control, name, caps=(STEP_CAP, STEP_FALLBACK_CAP) if step else ("op",))
        if start:
            found = {}
            for line in log.splitlines():
                words = line.split()
                if len(words) == 3 and words[0] == "op_node":
                    found[terminals[int(words[1])]] = float(words[2])
            if len(found) != len(terminals):
                raise spice.SpiceError(f"static pass gave the operating point of {len(found)} of {len(terminals)} terminals")
            self.start = found
        return op_records(log, len(levels))

    def static_pass(self, devices, inputs):
        """Thresholds at the follower input, the tap differences there, the drive map and the
        front end's step response. The first operating point, at zero drive, starts every
        later deck and the clocked run where KLU's own operating point fails."""
        self.terminals = {n for d in devices for n in (d.collector, d.base, d.emitter) if n not in ("0", "gnd")}
        self.start = {}
        levels = [0.0]
        records = self.op_deck(levels, inputs, "adc_op0", start=True)
        first = [target / 1000 / GAIN_GUESS for target in NOMINAL_MV if target] + [-MAP_DRIVE, MAP_DRIVE]
        records += self.op_deck(first, inputs, "adc_op1", step=True)
        levels += first
        rounds = 2
        while True:
            grid, curve, to_drive = drive_map(levels, [record[0] for record in records])
            wanted = next_levels(records, to_drive)
            if not wanted:
                break
            if rounds == STATIC_ROUNDS:
                raise spice.SpiceError(f"static pass: {len(wanted)} thresholds still off their points after {rounds} rounds")
            records += self.op_deck(wanted, inputs, f"adc_op{rounds}")
            levels += wanted
            rounds += 1
        thresholds, taps, distances = static_thresholds(records)
        near = np.abs(grid) <= 0.3
        gain = float(np.polyfit(grid[near], curve[near], 1)[0]) / 1000
        times, vectors = capture.read_wrdata(self.folder / "step.txt")
        for net in ("xfe.ctlp", "xfe.ctln"):
            if f"v({net})" not in vectors:
                raise spice.SpiceError(f"static pass wrote no v({net})")
        ctl_mv = (vectors["v(xfe.ctlp)"] - vectors["v(xfe.ctln)"]) * 1000
        dc_change = float(np.interp(STEP_DRIVE, grid, curve) - np.interp(0.0, grid, curve))
        response, early = step_response(times, ctl_mv, dc_change)
        return {"thresholds": thresholds, "taps": taps, "to_drive": to_drive, "gain": gain,
                "response": response, "early_response": early, "points": len(levels), "rounds": rounds}

    # CLOCKED RUN
    def transient(self, plan, levels, devices, name="adc_tran", extra=()):
        captured = ([*self.clock_names, "xfe.ctlp", "xfe.ctln", *extra]
                    + [f"xadc.xc{k}.m{s}" for k in range(1, 8) for s in "pn"]
                    + [f"xadc.th{k}{s}" for k in range(1, 8) for s in "pn"])
        terminals = sorted({n for d in devices for n in (d.collector, d.emitter) if n not in ("0", "gnd")})
        control = [f"tran 1p {plan.stop:.6g} 0 {{cap}}",
                   "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {name}.txt " + " ".join(f"v({n})" for n in captured)]
        # The memory test's large samples need a drive far beyond the bench driver's swing at the
        # pad, so the highest Vce is also taken before them, over the operating point and the
        # threshold visits.
        visits_end = plan.source_edge(plan.visits_end)
        control += [f"let visits = time le {visits_end:.6g}"]
        for index, d in enumerate(devices):
            emitter = "0" if d.emitter in ("0", "gnd") else f"v({d.emitter})"
            control += [f"let vq = v({d.collector}) - {emitter}",
                        "let vq_max = vecmax(vq)", "let vq_min = vecmin(vq)", "let vq_op = vq[0]",
                        "let vq_visits = vecmax(vq * visits)",
                        f"echo vce_tran {index} $&vq_max $&vq_min $&vq_op $&vq_visits"]
        body = (self.netlist(self.drive([(t, v) for t, v in drive_points(plan, levels)]),
                             self.clock(clock_points(plan)), "kresta adc bench")
                + "\n.save " + " ".join(f"v({n})" for n in sorted(set(terminals) | set(captured))))
        log = self.run(body, control, name, caps=(MAX_STEP, FALLBACK_STEP))
        peaks, lows, at_op, visits = {}, {}, {}, {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 6 and words[0] == "vce_tran":
                name_of = devices[int(words[1])].name
                peaks[name_of], lows[name_of], at_op[name_of], visits[name_of] = map(float, words[2:])
        if len(peaks) != len(devices):
            raise spice.SpiceError(f"{name}: Vce read for {len(peaks)} of {len(devices)} transistors")
        times, vectors = capture.read_wrdata(self.folder / f"{name}.txt")
        worst_at = max(peaks, key=peaks.get)
        visits_at = max(visits, key=visits.get)
        tails = [d.name for d in devices
                 if d.name.startswith("xadc.xc") and d.collector.split(".")[-1] in ("mtail", "stail")]
        if not tails:
            raise spice.SpiceError("no comparator latch tail found")
        tail_op = min(tails, key=at_op.get)
        tail_run = min(tails, key=lows.get)
        return {"times": times, "vectors": vectors, "vce_max": peaks[worst_at], "vce_max_at": worst_at,
                "vce_visits": visits[visits_at], "vce_visits_at": visits_at,
                "vce_op_max": max(at_op.values()),
                "tail_op": at_op[tail_op], "tail_op_at": tail_op, "tail_min": lows[tail_run], "tail_min_at": tail_run}
