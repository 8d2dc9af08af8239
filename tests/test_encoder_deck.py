import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "unit"))
import encoder  # noqa: E402


def test_valid_codes_decode_to_themselves():
    assert [encoder.gray_binary(encoder.thermometer(code)) for code in range(8)] == list(range(8))


def test_bubbles_known_answers():
    # worked by hand through the majority and the Gray formulas
    assert encoder.gray_binary([0, 1, 0, 0, 0, 0, 0]) == 1
    assert encoder.gray_binary([1, 1, 1, 1, 1, 0, 1]) == 6
    assert encoder.gray_binary([1, 1, 0, 1, 0, 0, 0]) == 3
    assert encoder.gray_binary([0, 0, 0, 1, 0, 0, 0]) == 0


def test_every_single_bubble_within_one_lsb():
    rows = [row for row in encoder.samples() if row[0] == "bubble"]
    assert len(rows) == 42
    for _, drives, allowed in rows:
        assert encoder.gray_binary([1 if d > 0 else 0 for d in drives]) in allowed


def test_swapped_thermometer_order_is_caught():
    reversed_codes = [encoder.gray_binary(encoder.thermometer(code)[::-1]) for code in range(8)]
    assert reversed_codes != list(range(8))


def waveforms(code_before, code_after, change, stop=400e-12, step=0.5e-12):
    times = np.arange(0.0, stop, step)
    vectors = {}
    for bit in range(3):
        before = 1.0 if (code_before >> bit) & 1 else -1.0
        after = 1.0 if (code_after >> bit) & 1 else -1.0
        level = np.where(times < change, before, after)
        vectors[f"v(b{bit}p)"] = 2.35 + 0.15 * level
        vectors[f"v(b{bit}n)"] = 2.35 - 0.15 * level
    return times, vectors


def test_code_and_window_known_answer():
    times, vectors = waveforms(5, 2, 300e-12)
    assert encoder.code_at(times, vectors, 100e-12)[0] == 5
    assert encoder.code_at(times, vectors, 350e-12)[0] == 2
    start, end = encoder.window(times, vectors, 0.0, 150e-12, 390e-12)
    assert start == pytest.approx(0.0, abs=1e-12)
    assert end == pytest.approx(300e-12, abs=1e-12)


def test_window_fails_on_a_weak_bit():
    times, vectors = waveforms(5, 5, 0.0)
    vectors["v(b1p)"] = vectors["v(b1n)"] + 0.05
    assert encoder.window(times, vectors, 0.0, 150e-12, 390e-12) is None


def test_density_rejects_a_garbled_response(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("80e6 0.1\n160e6 0.1\n")
    with pytest.raises(Exception):
        encoder.density(path, 0.0)
