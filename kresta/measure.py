import math
import re

import numpy as np

from kresta.capture import read_wrdata
from kresta.channel import NYQUIST, channel_loss_db

__all__ = ["inner_eye", "parse_values", "worst_vce", "lowest_tail", "channel_loss_db", "channel_loss_from_file"]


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
