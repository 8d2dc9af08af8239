import numpy as np

SAMPLE_PERIOD = 31.25e-12
WORD_SAMPLES = 256
CODE_BITS = 3


class CaptureError(ValueError):
    pass


# WRDATA FILES

def read_wrdata(path, names=None, *, complex_values=False):
    """Vectors from an ngspice wrdata file written with wr_vecnames, as (scale, {name: values}).

    Both layouts are read. With wr_singlescale the scale is the first column only, without it
    every vector has its own scale column, which must agree with the first. An ac file carries
    each vector as a real and an imaginary column under the same name.
    """
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise CaptureError(f"{path} is empty")
    header = lines[0].split()
    if header[0] not in ("time", "frequency", "v-sweep", "i-sweep"):
        raise CaptureError(f"{path} has no wr_vecnames header")
    if len(lines) < 2:
        raise CaptureError(f"{path} has a header and no rows")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CaptureError(f"{path} has a non-numeric row: {error}") from None
    if table.ndim != 2 or len(table) < 1 or table.shape[1] != len(header):
        raise CaptureError(f"{path} rows do not match its header of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise CaptureError(f"{path} holds values that are not finite")

    # scale columns
    width = 3 if complex_values else 2
    scale_columns = [column for column, name in enumerate(header) if name == header[0]]
    if len(scale_columns) > 1 and scale_columns != list(range(0, len(header), width)):
        raise CaptureError(f"{path} header is neither single-scale nor paired")
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], table[:, 0]):
            raise CaptureError(f"{path} scale columns disagree")
    data = [column for column in range(len(header)) if column not in scale_columns]

    # vectors
    step = 2 if complex_values else 1
    if len(data) % step:
        raise CaptureError(f"{path} has an odd number of ac columns")
    columns = {}
    for index in range(0, len(data), step):
        name = header[data[index]].lower()
        if complex_values and header[data[index + 1]].lower() != name:
            raise CaptureError(f"{path} splits {name} across two names")
        if name in columns:
            raise CaptureError(f"{path} repeats {name}")
        values = table[:, data[index]]
        columns[name] = values + 1j * table[:, data[index + 1]] if complex_values else values

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise CaptureError(f"{path} scale runs backwards")
    if names is None:
        return scale, columns
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise CaptureError(f"{path} lacks {', '.join(missing)}")
    return scale, {name: columns[name.lower()] for name in names}


# CLOCK EDGES

def rising_edges(times, positive, negative):
    """Times where positive - negative crosses zero going up, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if times.shape != difference.shape or times.ndim != 1 or len(times) < 2:
        raise CaptureError("clock waveforms and time must be one-dimensional and of equal length")
    below = difference[:-1] < 0
    above = difference[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    return times[index] + fraction * (times[index + 1] - times[index])


# ADC CODES

def read_codes(times, positive, negative, instants, swing, *, fraction=0.5):
    """3-bit codes at the given instants from bit pairs b0..b2 (lists of positive and negative).

    swing is the settled |bkp - bkn| (0.3 V for the CML levels). A bit whose differential is
    smaller than fraction * swing is taken as caught mid-transition, and the read fails rather
    than guess.
    """
    times = np.asarray(times, dtype=float)
    if len(positive) != CODE_BITS or len(negative) != CODE_BITS:
        raise CaptureError(f"a code needs {CODE_BITS} bit pairs")
    if swing <= 0 or not 0 < fraction < 1:
        raise CaptureError("swing must be positive and fraction within (0, 1)")
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0 or instants.min() < times[0] or instants.max() > times[-1]:
        raise CaptureError("sampling instants lie outside the waveform")
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(CODE_BITS):
        level = (np.interp(instants, times, np.asarray(positive[bit], dtype=float))
                 - np.interp(instants, times, np.asarray(negative[bit], dtype=float)))
        weak = np.nonzero(np.abs(level) < fraction * swing)[0]
        if len(weak):
            first = weak[0]
            raise CaptureError(f"bit {bit} is {level[first] * 1e3:.1f} mV at {instants[first] * 1e12:.2f} ps, "
                               f"under {fraction:g} of the {swing * 1e3:.0f} mV swing")
        codes += (level > 0).astype(int) << bit
    return codes


def interleave(streams, *, period=SAMPLE_PERIOD, tolerance=0.25):
    """Merge four ADC streams [(instants, codes)] into one stream ordered by sample time.

    The merged instants must rise strictly, each step within tolerance * period of the nominal
    period, and follow ADC 0, 1, 2, 3 in turn.
    """
    if len(streams) != 4:
        raise CaptureError("four ADC streams are needed")
    times, codes, owners = [], [], []
    for adc, (instants, values) in enumerate(streams):
        if len(instants) != len(values):
            raise CaptureError(f"ADC {adc} has {len(instants)} instants and {len(values)} codes")
        times.extend(float(time) for time in instants)
        codes.extend(int(value) for value in values)
        owners.extend([adc] * len(instants))
    order = np.argsort(times, kind="stable")
    times = np.array(times)[order]
    codes = np.array(codes)[order]
    owners = np.array(owners)[order]

    steps = np.diff(times)
    if np.any(steps <= 0):
        raise CaptureError("two samples share an instant")
    bad = np.nonzero(np.abs(steps - period) > tolerance * period)[0]
    if len(bad):
        raise CaptureError(f"samples {bad[0]} and {bad[0] + 1} are {steps[bad[0]] * 1e12:.2f} ps apart")
    if np.any(np.diff(owners) % 4 != 1):
        raise CaptureError("samples do not follow ADC 0, 1, 2, 3 in turn")
    return times, codes, owners


def to_samples(codes):
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > 7 or not np.issubdtype(codes.dtype, np.integer)):
        raise CaptureError("codes must be integers 0 to 7")
    return 2 * codes.astype(int) - 7


def pack_words(samples, *, start=0, size=WORD_SAMPLES):
    """Whole words of size samples from index start, the remainder dropped."""
    if start < 0:
        raise CaptureError("start must not be negative")
    count = (len(samples) - start) // size
    return [list(samples[start + index * size:start + (index + 1) * size]) for index in range(max(count, 0))]


def first_sample_after(instants, time):
    index = int(np.searchsorted(np.asarray(instants), time, side="left"))
    if index >= len(instants):
        raise CaptureError("no sample after the flight time")
    return index


def lane_stop_time(flight_time, *, words=2, spare_samples=2, period=SAMPLE_PERIOD):
    return flight_time + (words * WORD_SAMPLES + spare_samples) * period


# FIRST 1:2 OF ADC 0

def crossings(times, positive, negative):
    """Every zero crossing of positive - negative, in either direction, in time order."""
    up = rising_edges(times, positive, negative)
    down = rising_edges(times, negative, positive)
    return np.sort(np.concatenate([up, down]))


def setup_hold(transitions, edges):
    """Least setup and hold of data transitions against capturing edges, in seconds.

    Each transition that lies between two edges gives a setup (to the edge after it) and a
    hold (from the edge before it). A transition outside the edges is not judged.
    """
    transitions = np.sort(np.asarray(transitions, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    if transitions.ndim != 1 or edges.ndim != 1 or len(transitions) == 0 or len(edges) < 2:
        raise CaptureError("setup and hold need transitions and at least two edges")
    if not (np.all(np.isfinite(transitions)) and np.all(np.isfinite(edges))):
        raise CaptureError("transitions and edges must be finite")
    after = np.searchsorted(edges, transitions, side="right")
    inside = (after > 0) & (after < len(edges))
    if not np.any(inside):
        raise CaptureError("no transition lies between two edges")
    setup = edges[after[inside]] - transitions[inside]
    hold = transitions[inside] - edges[after[inside] - 1]
    return float(setup.min()), float(hold.min())


def check_demux(encoder_codes, q0_codes, q1_codes, *, offsets=range(-4, 9)):
    """Align the first 1:2 outputs with the encoder codes and count mismatches.

    q0[i] must hold encoder sample 2i + o0 and q1[i] sample 2i + o1, one offset each for the whole
    record, with o1 = o0 + 1 or o0 - 1. The pair of offsets with the fewest mismatches is taken,
    the smaller offset winning a tie.
    """
    encoder = [int(code) for code in encoder_codes]
    outputs = ([int(code) for code in q0_codes], [int(code) for code in q1_codes])
    if min(len(encoder), *(len(output) for output in outputs)) < 4:
        raise CaptureError("too few codes to align the 1:2")

    def compare(output, offset):
        pairs = [(index, encoder[2 * index + offset], code) for index, code in enumerate(output)
                 if 0 <= 2 * index + offset < len(encoder)]
        return pairs, [pair for pair in pairs if pair[1] != pair[2]]

    best = None
    for first in offsets:
        for second in (first - 1, first + 1):
            compared0, wrong0 = compare(outputs[0], first)
            compared1, wrong1 = compare(outputs[1], second)
            if len(compared0) < len(outputs[0]) // 2 or len(compared1) < len(outputs[1]) // 2:
                continue
            score = (len(wrong0) + len(wrong1), -(len(compared0) + len(compared1)))
            if best is None or score < best[0]:
                mismatches = [("q0",) + pair for pair in wrong0] + [("q1",) + pair for pair in wrong1]
                best = (score, first, second, len(compared0) + len(compared1), mismatches)
    if best is None:
        raise CaptureError("no offset overlaps the encoder record")
    _, first, second, compared, mismatches = best
    return {"offset_q0": first, "offset_q1": second, "compared": compared, "mismatches": mismatches}


def capture_margins(times, clock_p, clock_n, pairs):
    """Worst setup and hold, in seconds, of data pairs at every crossing of a clock pair.

    The first 1:2 captures on both clock crossings, one path on each. Setup is the time from
    the last data transition before a crossing to it, hold the time from a crossing to the
    next transition. Crossings without a transition on both sides are left out.
    """
    edges = crossings(times, clock_p, clock_n)
    changes = np.sort(np.concatenate([crossings(times, plus, minus) for plus, minus in pairs]))
    if len(edges) < 2 or len(changes) < 2:
        raise CaptureError("too few clock crossings or data transitions to time the capture")
    after = np.searchsorted(changes, edges, side="right")
    inside = (after > 0) & (after < len(changes))
    if not np.any(inside):
        raise CaptureError("no clock crossing lies between two data transitions")
    setup = edges[inside] - changes[after[inside] - 1]
    hold = changes[after[inside]] - edges[inside]
    return float(setup.min()), float(hold.min())
