from dataclasses import dataclass

ORDER = 7
PERIOD = 2 ** ORDER - 1


def _next_bit(history):
    # x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7], history[-1] being b[n-1]
    return history[-6] ^ history[-7]


def prbs7(count, seed=0x7F):
    """PRBS7 bits after a 7-bit seed state (bit 6 is the oldest bit, bit 0 the newest)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed <= PERIOD:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed!r}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    history = [(seed >> shift) & 1 for shift in range(ORDER - 1, -1, -1)]
    bits = []
    for _ in range(count):
        bit = _next_bit(history)
        history = history[1:] + [bit]
        bits.append(bit)
    return bits


@dataclass(frozen=True)
class PrbsCheck:
    errors: int
    bits_counted: int
    lead_in_bits: int
    inverted: bool              # every counted bit was wrong


def check_prbs7(bits, lead_in=25, invert=False):
    """Self-synchronising PRBS7 check.

    The register is loaded from the 7 bits after the lead-in and then fed with received bits, so
    one flipped bit costs three errors: the bit itself and the two predictions it feeds 6 and 7
    bits later.
    """
    bits = list(bits)
    if lead_in < 0:
        raise ValueError("lead-in must not be negative")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"received bits must be 0 or 1, got {bit!r}")
    if len(bits) <= lead_in + ORDER:
        raise ValueError(f"{len(bits)} bits leave nothing to count after {lead_in} + {ORDER}")
    if invert:
        bits = [1 - bit for bit in bits]

    errors = 0
    for index in range(lead_in + ORDER, len(bits)):
        if bits[index] != _next_bit(bits[index - ORDER:index]):
            errors += 1
    counted = len(bits) - lead_in - ORDER
    return PrbsCheck(errors=errors, bits_counted=counted, lead_in_bits=lead_in + ORDER,
                     inverted=errors == counted)
