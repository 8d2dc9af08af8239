import math
import pathlib

import numpy as np
import pytest

from kresta import channel, measure
from kresta.prbs import prbs7
from kresta.capture import CaptureError

ROOT = pathlib.Path(__file__).resolve().parent.parent


# INNER EYE

def test_inner_eye_known_answer():
    values = [120.0, -90.0, 80.0, -140.0, 95.0, -60.0]
    decisions = [1, -1, 1, -1, 1, -1]
    assert measure.inner_eye(values, decisions) == pytest.approx(80.0 - -60.0)


def test_inner_eye_closed_is_negative():
    assert measure.inner_eye([10.0, 30.0, -5.0], [1, -1, -1]) == pytest.approx(-20.0)


def test_inner_eye_sign_of_decisions_matters():
    values = [100.0, -100.0, 60.0, -40.0]
    assert measure.inner_eye(values, [1, -1, 1, -1]) == pytest.approx(100.0)
    assert measure.inner_eye(values, [-1, 1, -1, 1]) == pytest.approx(-200.0)


def test_inner_eye_picks_worst_in_either_order():
    forward = measure.inner_eye([50.0, 90.0, -70.0, -30.0], [1, 1, -1, -1])
    backward = measure.inner_eye([90.0, 50.0, -30.0, -70.0], [1, 1, -1, -1])
    assert forward == backward == pytest.approx(80.0)


@pytest.mark.parametrize("values, decisions", [
    ([1.0, 2.0], [1, 1]),
    ([1.0, 2.0], [-1, -1]),
    ([1.0, 2.0, 3.0], [1, -1]),
    ([], []),
    ([1.0, 2.0], [1, 0]),
    ([1.0, float("nan")], [1, -1]),
])
def test_inner_eye_rejects_bad_input(values, decisions):
    with pytest.raises(ValueError):
        measure.inner_eye(values, decisions)


# OPERATING POINT

LISTING = """
Circuit: lane operating point
vce_xq1a = 1.234000e+00
vce_xq1b = 1.451000e+00
vce_xq7 = 8.120000e-01
tail_xt1 = 4.620000e-01
tail_xt2 = 4.080000e-01
"""


def test_parse_listing():
    vce = measure.parse_values(LISTING, prefix="vce_")
    assert vce == {"vce_xq1a": 1.234, "vce_xq1b": 1.451, "vce_xq7": 0.812}
    assert measure.worst_vce(vce) == ("vce_xq1b", 1.451)
    assert measure.lowest_tail(measure.parse_values(LISTING, prefix="tail_")) == ("tail_xt2", 0.408)


def test_parse_rejects_garbled_and_empty():
    with pytest.raises(ValueError):
        measure.parse_values(LISTING.replace("8.120000e-01", "8.12e-0x"), prefix="vce_")
    with pytest.raises(ValueError):
        measure.parse_values(LISTING, prefix="vbe_")
    with pytest.raises(ValueError):
        measure.parse_values(LISTING + "vce_xq7 = 1.0\n", prefix="vce_")


def test_worst_in_both_orders():
    assert measure.worst_vce({"a": 1.2, "b": 1.7}) == ("b", 1.7)
    assert measure.worst_vce({"b": 1.7, "a": 1.2}) == ("b", 1.7)
    assert measure.lowest_tail({"a": 0.35, "b": 0.5}) == ("a", 0.35)
    assert measure.lowest_tail({"b": 0.5, "a": 0.35}) == ("a", 0.35)


def test_worst_handles_negative_values():
    assert measure.worst_vce({"a": -0.1, "b": -0.3}) == ("a", -0.1)
    assert measure.lowest_tail({"a": -0.1, "b": -0.3}) == ("b", -0.3)


@pytest.mark.parametrize("values", [{}, {"a": "1.2"}, {"a": None}, {"a": float("nan")}, {"a": True}])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_vce(values)
    with pytest.raises(ValueError):
        measure.lowest_tail(values)


# CHANNEL LOSS FROM AN AC FILE

def test_loss_from_file_known_answer(tmp_path):
    path = tmp_path / "ac.txt"
    gain = 10 ** (-14.0 / 20)
    path.write_text("frequency vd vd\n7e9 0.1 0.0\n8e9 %.8e %.8e\n9e9 0.05 0.0\n"
                    % (gain / 2 * math.cos(1.0), gain / 2 * math.sin(1.0)))
    assert measure.channel_loss_from_file(path) == pytest.approx(14.0, abs=1e-6)
    assert measure.channel_loss_from_file(path, source_volts=0.5) == pytest.approx(14.0 - 6.0206, abs=1e-3)


def test_loss_from_file_rejects_real_column(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vd\n7e9 0.1\n9e9 0.05\n")
    with pytest.raises(CaptureError):
        measure.channel_loss_from_file(path)


def test_loss_from_ngspice(tmp_path):
    deck = channel.ac_deck("ch14", ROOT / "benches" / "ch14.sp", "lin 1 8e9 8e9")
    deck = deck.replace("ac lin 1 8e9 8e9", "ac lin 5 7.8e9 8.2e9")
    run = channel.run_ngspice(deck, tmp_path)
    loss = measure.channel_loss_from_file(run / "ac.txt")
    assert 14.0 <= loss <= 14.3


# BITS AGAINST THE SENT SEQUENCE
SENT = prbs7(300, seed=0x7F)


def decided_from(sent, lag, count=256, flips=()):
    decided = 2 * np.array(sent[lag:lag + count]) - 1
    for index in flips:
        decided[index] = -decided[index]
    return decided


def test_shifted_prbs_reports_its_lag():
    for lag in (0, 5, 23, 40):
        decided = decided_from(SENT, lag)
        assert measure.find_lag(decided, SENT, 16, range(44)) == lag
        result = measure.compare_with_sent(decided, 30.0 * decided, SENT, 16, max_lag=44)
        assert result["lag"] == lag and result["errors"] == 0
        assert result["bits_counted"] == 240 and result["lead_in_bits"] == 16
        assert result["inner_eye_mv"] == pytest.approx(60.0)


def test_decisions_that_start_before_the_first_sent_bit():
    sent = SENT[3:]
    decided = decided_from(SENT, 0)
    result = measure.compare_with_sent(decided, 20.0 * decided, sent, 16, max_lag=40)
    assert result["lag"] == -3 and result["errors"] == 0 and result["bits_counted"] == 240
    with pytest.raises(ValueError):
        measure.score_bits(decided, decided, sent, -17, 16)


def test_errors_counted_after_the_lead_in_only():
    decided = decided_from(SENT, 7, flips=(3, 20, 100, 101))
    result = measure.compare_with_sent(decided, 10.0 * decided, SENT, 16, max_lag=44)
    assert result["lag"] == 7
    assert result["errors"] == 3
    # each wrong decision carries its value to the wrong side of the eye
    assert result["inner_eye_mv"] == pytest.approx(-20.0)


def test_eye_labelled_by_sent_bit():
    decided = decided_from(SENT, 0)
    values = 40.0 * decided
    one = 16 + int(np.argmax(decided[16:] > 0))
    zero = 16 + int(np.argmax(decided[16:] < 0))
    values[one] = 5.0
    result = measure.score_bits(decided, values, SENT, 0, 16)
    assert result["errors"] == 0 and result["inner_eye_mv"] == pytest.approx(45.0)

    # a one decided as zero moves its own value below the zeros' highest
    values[one], decided[one] = -50.0, -1
    result = measure.score_bits(decided, values, SENT, 0, 16)
    assert result["errors"] == 1 and result["inner_eye_mv"] == pytest.approx(-10.0)
    values[zero] = 60.0
    assert measure.score_bits(decided, values, SENT, 0, 16)["inner_eye_mv"] == pytest.approx(-110.0)


@pytest.mark.parametrize("level", [0, 1])
def test_constant_stream_fails(level):
    with pytest.raises(ValueError, match="constant"):
        measure.find_lag([level] * 256, SENT, 16, range(44))


def test_random_stream_has_no_clear_lag():
    rng = np.random.default_rng(3)
    with pytest.raises(ValueError, match="no clear lag"):
        measure.find_lag(rng.integers(0, 2, 256), SENT, 16, range(44))


def test_inverted_stream_fails():
    with pytest.raises(ValueError, match="inverted"):
        measure.find_lag(-decided_from(SENT, 9), SENT, 16, range(44))


def test_garbled_bits_and_short_sequences_fail():
    with pytest.raises(ValueError):
        measure.find_lag([0, 1, 2, 1] * 64, SENT, 16, range(44))
    with pytest.raises(ValueError):
        measure.score_bits(decided_from(SENT, 0), np.zeros(255), SENT, 0, 16)
    with pytest.raises(ValueError):
        measure.score_bits(decided_from(SENT, 0), np.zeros(256), SENT, 60, 16)
    with pytest.raises(ValueError):
        measure.find_lag(decided_from(SENT, 0, count=10), SENT, 16, range(44))
