import pytest

from kresta.prbs import PERIOD, check_prbs7, prbs7

# From state 1111111 with b[n] = b[n-6] xor b[n-7]: six zeros, then a one where b[0] meets the
# last seed bit, then the pattern repeats shifted by six.
FIRST_20_FROM_7F = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]


# GENERATOR

def test_known_sequence():
    assert prbs7(20, seed=0x7F) == FIRST_20_FROM_7F


def test_period_is_127():
    bits = prbs7(3 * PERIOD, seed=0x15)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    assert all(bits[shift:shift + PERIOD] != bits[:PERIOD] for shift in range(1, PERIOD))
    assert sum(bits[:PERIOD]) == 64


def test_every_window_of_seven_appears_once():
    bits = prbs7(PERIOD + 6, seed=0x01)
    windows = {tuple(bits[index:index + 7]) for index in range(PERIOD)}
    assert len(windows) == PERIOD
    assert (0,) * 7 not in windows


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, True, "7f"])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


# CHECKER

def test_clean_stream():
    result = check_prbs7(prbs7(200, seed=0x33), lead_in=25)
    assert (result.errors, result.bits_counted, result.lead_in_bits) == (0, 168, 32)
    assert not result.inverted


def test_lead_in_is_not_checked():
    bits = prbs7(200, seed=0x33)
    bits[:25] = [1 - bit for bit in bits[:25]]
    assert check_prbs7(bits, lead_in=25).errors == 0


@pytest.mark.parametrize("position", [40, 100, 150])
def test_one_flipped_bit_costs_three_errors(position):
    bits = prbs7(200, seed=0x33)
    bits[position] ^= 1
    assert check_prbs7(bits, lead_in=25).errors == 3


def test_flipped_seed_bit_costs_two_errors():
    bits = prbs7(200, seed=0x33)
    bits[28] ^= 1
    assert check_prbs7(bits, lead_in=25).errors == 2


def test_flipped_last_bit_costs_one_error():
    bits = prbs7(200, seed=0x33)
    bits[-1] ^= 1
    assert check_prbs7(bits, lead_in=25).errors == 1


def test_inverted_polarity_detected():
    inverted = [1 - bit for bit in prbs7(200, seed=0x5A)]
    result = check_prbs7(inverted, lead_in=25)
    assert result.inverted and result.errors == result.bits_counted == 168
    assert check_prbs7(inverted, lead_in=25, invert=True).errors == 0
    assert check_prbs7(prbs7(200, seed=0x5A), lead_in=25, invert=True).inverted


def test_pattern_from_other_polynomial_fails():
    # x^7 + x + 1 rather than x^7 + x^6 + 1
    bits = [1] * 7
    for _ in range(200):
        bits.append(bits[-7] ^ bits[-1])
    assert check_prbs7(bits, lead_in=25).errors > 20


@pytest.mark.parametrize("bits", [prbs7(32), [], [0, 1, 2] + prbs7(100), prbs7(50) + [None], [0.5] * 60])
def test_short_or_non_binary_raises(bits):
    with pytest.raises(ValueError):
        check_prbs7(bits, lead_in=25)
