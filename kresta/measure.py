import math
import re

import numpy as np

from kresta.capture import read_wrdata
from kresta.channel import NYQUIST, channel_loss_db

__all__ = ["inner_eye", "find_lag", "score_bits", "compare_with_sent", "parse_values", "worst_vce", "lowest_tail", "channel_loss_db", "channel_loss_from_file"]


# EYE

def inner_eye(values, decisions):
    """Lowest value decided +1 minus highest value decided -1, negative when the eye is closed."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape:
        raise ValueError(f"{values.size} values against {decisions.size} decisions")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise ValueError("decisions must be -1 or +1")
    ones = values[decisions == 1]
    zeros = values[decisions == -1]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("both decisions must occur")
    return float(ones.min() - zeros.max())


# OPERATING POINT

_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.:#\[\]]*)\s*=\s*(\S+)\s*$")


def parse_values(text, prefix=""):
    """Scalars printed by ngspice as 'name = value' lines whose name starts with prefix."""
    values = {}
    for line in text.splitlines():
        match = _ASSIGNMENT.match(line)
        if not match or not match.group(1).lower().startswith(prefix.lower()):
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {word!r}") from None
        if name in values:
            raise ValueError(f"{name} is printed twice")
        values[name] = number
    if not values:
        raise ValueError(f"no values named {prefix}... in the listing")
    return values


def _checked(values):
    if not values:
        raise ValueError("no values to judge")
    checked = {}
    for name, value in values.items():
        if isinstance(value, (bool, str)) or value is None:
            raise ValueError(f"{name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite")
        checked[name] = number
    return checked


def worst_vce(values):
    """(instance, volts) of the highest collector-emitter voltage."""
    checked = _checked(values)
    name = max(checked, key=checked.get)
    return name, checked[name]


def lowest_tail(values):
    """(instance, volts) of the lowest tail voltage."""
    checked = _checked(values)
    name = min(checked, key=checked.get)
    return name, checked[name]


# CHANNEL

def channel_loss_from_file(path, vector="vd", *, frequency=NYQUIST, source_volts=1.0):
    """Channel loss from a wrdata ac file of v(outp) - v(outn), as channel_loss_db takes it."""
    scale, vectors = read_wrdata(path, [vector], complex_values=True)
    response = vectors[vector]
    rows = np.column_stack([scale, response.real, response.imag])
    return channel_loss_db(rows, frequency=frequency, source_volts=source_volts)


# BITS AGAINST THE SENT SEQUENCE

def find_lag(decisions, sent, lead_in, lags):
    """The lag at which decisions[i] best matches sent[i + lag], over the bits after lead_in.

    The match is the correlation of the +-1 streams. The winner must reach 0.5 and lead the
    runner-up by 0.5, so fewer than about a quarter of the bits may be wrong. A lag may be as
    low as -lead_in. Lags should span less than one period of the sent sequence, which would
    otherwise repeat itself.
    """
    decided = _signs(decisions, "decisions")
    sent = _signs(sent, "sent bits")
    tail = decided[lead_in:]
    if lead_in < 0 or tail.size < 2:
        raise ValueError(f"{decided.size} decisions leave nothing after a lead-in of {lead_in}")
    if np.all(tail == tail[0]):
        raise ValueError(f"the decided stream is constant ({'ones' if tail[0] > 0 else 'zeros'})")
    scores = {}
    for lag in lags:
        window = sent[lead_in + lag:lead_in + lag + tail.size]
        if lead_in + lag >= 0 and window.size == tail.size:
            scores[lag] = float(np.mean(window * tail))
    if len(scores) < 2:
        raise ValueError("fewer than two candidate lags fit in the sent sequence")
    ranked = sorted(scores, key=scores.get, reverse=True)
    best, second = scores[ranked[0]], scores[ranked[1]]
    if best < 0.5 or best - second < 0.5:
        worst = min(scores, key=scores.get)
        hint = f", and {scores[worst]:.2f} at lag {worst} (inverted?)" if scores[worst] < -0.5 else ""
        raise ValueError(f"no clear lag: correlation {best:.2f} at lag {ranked[0]}, "
                         f"{second:.2f} at lag {ranked[1]}{hint}")
    return ranked[0]


def score_bits(decisions, values, sent, lag, lead_in):
    """Errors after the lead-in and the inner eye there, each value labelled by the bit sent."""
    decided = _signs(decisions, "decisions")
    sent = _signs(sent, "sent bits")
    values = np.asarray(values, dtype=float)
    if values.shape != decided.shape:
        raise ValueError(f"{values.size} values against {decided.size} decisions")
    counted = decided.size - lead_in
    labels = sent[lead_in + lag:lead_in + lag + counted]
    if lead_in + lag < 0 or counted < 1 or labels.size != counted:
        raise ValueError(f"lag {lag} runs outside the {sent.size} sent bits")
    return {"errors": int(np.count_nonzero(decided[lead_in:] != labels)),
            "bits_counted": int(counted), "lead_in_bits": int(lead_in), "lag": int(lag),
            "inner_eye_mv": inner_eye(values[lead_in:], labels)}


def compare_with_sent(decisions, values, sent, lead_in, max_lag=110):
    """find_lag over lags -lead_in to max_lag, then score_bits at that lag."""
    lag = find_lag(decisions, sent, lead_in, range(-lead_in, max_lag + 1))
    return score_bits(decisions, values, sent, lag, lead_in)


def _signs(bits, what):
    """Bits given as 0/1 or -1/+1, as -1/+1."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what} must be a non-empty sequence")
    if np.all(np.isin(array, (0, 1))):
        return 2 * array.astype(int) - 1
    if np.all(np.isin(array, (-1, 1))):
        return array.astype(int)
    raise ValueError(f"{what} must be 0/1 or -1/+1")
