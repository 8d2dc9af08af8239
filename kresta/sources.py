UNIT_INTERVAL = 62.5e-12
EDGE_TIME = 20e-12
CLOCK_FREQUENCY = 8e9
CLOCK_PPM = 200.0
POINTS_PER_LINE = 6


def _format(points):
    pairs = [f"{time:.15g} {value:.9g}" for time, value in points]
    lines = []
    for index in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[index:index + POINTS_PER_LINE]))
    return lines


def pwl_source(name, positive, negative, points):
    return "\n".join([f"{name} {positive} {negative} pwl("] + _format(points) + ["+ )"]) + "\n"


# DATA DRIVER

def data_levels(bits, start, idle=0, ui=UNIT_INTERVAL, edge=EDGE_TIME):
    """Corners of the normalised differential data waveform (+1 for a one, -1 for a zero).

    Every level change is a linear ramp of one edge time centred on the bit boundary, so the
    zero crossings fall exactly at start + n * ui.
    """
    if idle not in (-1, 0, 1):
        raise ValueError("idle level must be -1, 0 or +1")
    if start < edge / 2:
        raise ValueError("first edge would begin before time zero")
    if not 0 < edge <= ui:
        raise ValueError("edge time must lie in (0, ui]")
    points = [(0.0, float(idle))]
    level = idle
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, got {bit!r}")
        target = 1 if bit else -1
        if target != level:
            boundary = start + index * ui
            points.append((boundary - edge / 2, float(level)))
            points.append((boundary + edge / 2, float(target)))
            level = target
    return points


def data_pwl(bits, start=100e-12, idle=0, vcm=0.0, swing=0.8, ui=UNIT_INTERVAL, edge=EDGE_TIME,
             positive="drvp", negative="drvn", reference="0"):
    """PWL lines for vdrvp and vdrvn, the open-circuit voltages behind 50 ohm a side.

    Each side moves between vcm - swing/2 and vcm + swing/2, so the default gives 1.6 Vppd open
    circuit and 800 mVppd into a matched 100 ohm load.
    """
    corners = data_levels(bits, start, idle, ui, edge)
    half = swing / 2
    return (pwl_source("vdrvp", positive, reference, [(t, vcm + half * v) for t, v in corners])
            + pwl_source("vdrvn", negative, reference, [(t, vcm - half * v) for t, v in corners]))


# CLOCKS

def clock_period(frequency=CLOCK_FREQUENCY, ppm=CLOCK_PPM):
    return 1.0 / (frequency * (1 + ppm * 1e-6))


def clock_levels(duration, delay=0.0, frequency=CLOCK_FREQUENCY, ppm=CLOCK_PPM, edge=EDGE_TIME):
    """Corners of a normalised differential clock, periodic over the whole of [0, duration].

    Rising zero crossings fall at delay + k * period for every integer k. Corner times are
    computed from k directly, never accumulated, so the period holds to the last edge.
    """
    period = clock_period(frequency, ppm)
    if not 0 < edge < period / 2:
        raise ValueError("edge time must be shorter than half a period")
    if duration <= 0:
        raise ValueError("duration must be positive")

    def level(time):
        phase = (time - delay) % period
        half = edge / 2
        if phase < half:
            return phase / half
        if phase <= period / 2 - half:
            return 1.0
        if phase < period / 2 + half:
            return 1.0 - (phase - (period / 2 - half)) / half
        if phase <= period - half:
            return -1.0
        return -1.0 + (phase - (period - half)) / half

    first = int((0.0 - delay) // period) - 1
    points = [(0.0, level(0.0))]
    cycle = first
    while True:
        rise = delay + cycle * period
        corners = [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        if corners[0] > duration:
            break
        for time, value in zip(corners, (-1.0, 1.0, 1.0, -1.0)):
            if 0.0 < time <= duration:
                points.append((time, value))
        cycle += 1
    if points[-1][0] < duration:
        points.append((duration, level(duration)))
    return points


def clock_pwl(name, duration, swing, vcm, delay=0.0, frequency=CLOCK_FREQUENCY, ppm=CLOCK_PPM,
              edge=EDGE_TIME, positive=None, negative=None, reference="0"):
    """Differential clock as two PWL sources, {name}p and {name}n, each vcm +/- swing/2."""
    corners = clock_levels(duration, delay, frequency, ppm, edge)
    half = swing / 2
    positive = positive or f"{name[1:]}p"
    negative = negative or f"{name[1:]}n"
    return (pwl_source(f"{name}p", positive, reference, [(t, vcm + half * v) for t, v in corners])
            + pwl_source(f"{name}n", negative, reference, [(t, vcm - half * v) for t, v in corners]))


def quadrature_pwl(duration, swing, vcm, delay=0.0, frequency=CLOCK_FREQUENCY, ppm=CLOCK_PPM,
                   edge=EDGE_TIME, names=("vcki", "vckq")):
    """I and Q clocks, Q lagging I by a quarter period. Ib and Qb are the same pairs swapped."""
    quarter = clock_period(frequency, ppm) / 4
    return (clock_pwl(names[0], duration, swing, vcm, delay, frequency, ppm, edge)
            + clock_pwl(names[1], duration, swing, vcm, delay + quarter, frequency, ppm, edge))


def parse_pwl(text):
    """Sources in PWL text as {name: (times, values)}."""
    sources = {}
    name = None
    for line in text.splitlines():
        words = line.replace("pwl(", " ").replace(")", " ").split()
        if not words:
            continue
        if words[0] == "+":
            numbers = [float(word) for word in words[1:]]
            sources[name][0].extend(numbers[0::2])
            sources[name][1].extend(numbers[1::2])
        else:
            name = words[0]
            sources[name] = ([], [])
    return sources
