import numpy as np
import pytest

from kresta import capture
from kresta.capture import CaptureError

PERIOD = 1 / (8e9 * 1.0002)
SWING = 0.3


# SYNTHETIC WAVEFORMS

def clock(times, delay, period=PERIOD):
    level = np.clip(4 * np.abs(((times - delay) / period + 0.25) % 1 - 0.5) - 1, -1, 1)
    return 0.15 * -level, 0.15 * level


def code_bits(times, instants, codes, latency=15e-12, edge=10e-12):
    """Bit pairs b0..b2 that take code k at instants[k] + latency with linear edges."""
    positive, negative = [], []
    for bit in range(3):
        values = np.array([1.0 if (code >> bit) & 1 else -1.0 for code in codes])
        level = np.full_like(times, values[0])
        for index in range(1, len(codes)):
            ramp = np.clip((times - instants[index] - latency) / edge + 0.5, 0, 1)
            level = level + (values[index] - values[index - 1]) * ramp
        positive.append(2.35 + SWING / 4 * level)
        negative.append(2.35 - SWING / 4 * level)
    return positive, negative


TIMES = np.arange(0, 3e-9, 0.25e-12)
INSTANTS = 20e-12 + PERIOD * np.arange(20)
CODES = [0, 7, 3, 4, 1, 6, 2, 5, 5, 0, 7, 7, 1, 2, 4, 3, 6, 0, 5, 2]


# WRDATA FILES

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")
    return path


def test_read_single_scale(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6]])
    scale, vectors = capture.read_wrdata(path, ["v(b)", "V(A)"])
    assert list(scale) == [0, 1e-12, 2e-12]
    assert list(vectors["v(b)"]) == [2, 4, 6] and list(vectors["V(A)"]) == [1, 3, 5]


def test_read_every_vector(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-12, 3, 4]])
    _, vectors = capture.read_wrdata(path)
    assert sorted(vectors) == ["v(a)", "v(b)"]


def test_read_paired_scale(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(a)", "time", "v(b)"], [[0, 1, 0, 2], [1e-12, 3, 1e-12, 4]])
    _, vectors = capture.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(vectors["v(a)"]) == [1, 3] and list(vectors["v(b)"]) == [2, 4]


def test_read_single_ac_point(tmp_path):
    path = write(tmp_path / "a.txt", ["frequency", "vd", "vd"], [[8e9, 0.1, 0.2]])
    scale, vectors = capture.read_wrdata(path, ["vd"], complex_values=True)
    assert list(scale) == [8e9] and list(vectors["vd"]) == [0.1 + 0.2j]


def test_read_complex_ac(tmp_path):
    path = write(tmp_path / "a.txt", ["frequency", "vd", "vd"], [[1e9, 0.5, -0.5], [2e9, 0.25, 0.0]])
    scale, vectors = capture.read_wrdata(path, ["vd"], complex_values=True)
    assert list(vectors["vd"]) == [0.5 - 0.5j, 0.25]


@pytest.mark.parametrize("header, rows, names", [
    (["time", "v(a)"], [[0, 1], [1e-12, 2]], ["v(b)"]),
    (["time", "v(a)"], [[0, 1], [1e-12]], ["v(a)"]),
    (["v(a)", "v(b)"], [[0, 1], [1e-12, 2]], ["v(b)"]),
    (["time", "v(a)", "time", "v(b)"], [[0, 1, 0, 2], [1e-12, 3, 2e-12, 4]], ["v(a)"]),
    (["time", "v(a)", "v(a)"], [[0, 1, 2], [1e-12, 3, 4]], ["v(a)"]),
    (["time", "v(a)"], [[1e-12, 1], [0, 2]], ["v(a)"]),
    (["time", "v(a)"], [], ["v(a)"]),
])
def test_read_rejects_bad_files(tmp_path, header, rows, names):
    path = tmp_path / "a.txt"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    with pytest.raises(CaptureError):
        capture.read_wrdata(path, names)


def test_read_rejects_garbled_and_empty(tmp_path):
    garbled = tmp_path / "g.txt"
    garbled.write_text("time v(a)\n0 1\n1e-12 nan-ish\n")
    empty = tmp_path / "e.txt"
    empty.write_text("")
    for path in (garbled, empty):
        with pytest.raises(CaptureError):
            capture.read_wrdata(path, ["v(a)"])
    with pytest.raises(FileNotFoundError):
        capture.read_wrdata(tmp_path / "missing.txt", ["v(a)"])


# CLOCK EDGES

def test_rising_edges_known_answer():
    positive, negative = clock(TIMES, 40e-12)
    edges = capture.rising_edges(TIMES, positive, negative)
    assert np.allclose(edges, 40e-12 + PERIOD * np.arange(len(edges)), rtol=0, atol=1e-16)
    assert len(edges) == 24


def test_swapped_clock_gives_falling_edges():
    positive, negative = clock(TIMES, 40e-12)
    edges = capture.rising_edges(TIMES, negative, positive)
    assert edges[0] == pytest.approx(40e-12 + PERIOD / 2, abs=1e-16)


# CODES

def test_codes_known_answer():
    positive, negative = code_bits(TIMES, INSTANTS, CODES)
    middle = INSTANTS + PERIOD / 2 + 15e-12
    assert list(capture.read_codes(TIMES, positive, negative, middle[:-1], SWING)) == CODES[:-1]


def test_swapped_bit_order_is_caught():
    positive, negative = code_bits(TIMES, INSTANTS, CODES)
    middle = INSTANTS[:-1] + PERIOD / 2 + 15e-12
    codes = capture.read_codes(TIMES, positive[::-1], negative[::-1], middle, SWING)
    assert list(codes) != CODES[:-1]
    assert capture.read_codes(TIMES, negative, positive, middle, SWING)[0] == 7


def test_code_read_mid_transition_raises():
    positive, negative = code_bits(TIMES, INSTANTS, CODES)
    with pytest.raises(CaptureError, match="bit"):
        capture.read_codes(TIMES, positive, negative, INSTANTS[1:5] + 15e-12, SWING)


def test_code_read_with_doubled_swing_raises():
    positive, negative = code_bits(TIMES, INSTANTS, CODES)
    middle = INSTANTS[:-1] + PERIOD / 2 + 15e-12
    with pytest.raises(CaptureError):
        capture.read_codes(TIMES, positive, negative, middle, 2 * SWING, fraction=0.6)


def test_code_read_rejects_missing_bit_and_outside_instants():
    positive, negative = code_bits(TIMES, INSTANTS, CODES)
    with pytest.raises(CaptureError):
        capture.read_codes(TIMES, positive[:2], negative[:2], INSTANTS[:3] + 60e-12, SWING)
    with pytest.raises(CaptureError):
        capture.read_codes(TIMES, positive, negative, [4e-9], SWING)


# INTERLEAVING

def four_streams(count=12, start=20e-12):
    streams = []
    for adc in range(4):
        instants = start + adc * PERIOD / 4 + PERIOD * np.arange(count)
        streams.append((instants, [(7 * index + adc) % 8 for index in range(count)]))
    return streams


def test_interleave_known_answer():
    times, codes, owners = capture.interleave(four_streams())
    assert len(times) == 48
    assert np.allclose(np.diff(times), PERIOD / 4, rtol=0, atol=1e-18)
    assert list(owners[:6]) == [0, 1, 2, 3, 0, 1]
    assert list(codes[:6]) == [0, 1, 2, 3, 7, 0]


def test_interleave_catches_falling_edge_stream():
    streams = four_streams()
    instants, codes = streams[1]
    streams[1] = (instants + PERIOD / 2, codes)
    with pytest.raises(CaptureError):
        capture.interleave(streams)


def test_interleave_catches_swapped_adcs():
    streams = four_streams()
    streams[1], streams[2] = streams[2], streams[1]
    with pytest.raises(CaptureError, match="turn"):
        capture.interleave(streams)


def test_interleave_catches_gap_and_bad_shape():
    streams = four_streams()
    instants, codes = streams[3]
    streams[3] = (np.delete(instants, 5), codes[:5] + codes[6:])
    with pytest.raises(CaptureError):
        capture.interleave(streams)
    with pytest.raises(CaptureError):
        capture.interleave(four_streams()[:3])
    streams = four_streams()
    streams[0] = (streams[0][0], streams[0][1][:-1])
    with pytest.raises(CaptureError):
        capture.interleave(streams)


def test_interleave_rejects_shared_instant():
    streams = four_streams()
    instants, codes = streams[2]
    streams[2] = (np.where(np.arange(len(instants)) == 3, streams[1][0][3], instants), codes)
    with pytest.raises(CaptureError):
        capture.interleave(streams)


# SAMPLES AND WORDS

def test_samples_from_codes():
    assert list(capture.to_samples([0, 3, 4, 7])) == [-7, -1, 1, 7]
    for bad in ([8], [-1], [1.5]):
        with pytest.raises(CaptureError):
            capture.to_samples(bad)


def test_pack_whole_words_only():
    samples = list(range(1000))
    words = capture.pack_words(samples, start=100)
    assert len(words) == 3 and words[0][0] == 100 and words[2][-1] == 867
    assert capture.pack_words(samples, start=745) == []
    assert len(capture.pack_words(samples, start=744)) == 1


def test_lane_capture_gives_exactly_two_words():
    flight = 2.45e-9
    stop = capture.lane_stop_time(flight)
    for ppm in (0.0, 200.0, -200.0):
        period = 1 / (32e9 * (1 + ppm * 1e-6))
        instants = 7e-12 + period * np.arange(int(stop / period) + 1)
        instants = instants[instants <= stop]
        start = capture.first_sample_after(instants, flight)
        words = capture.pack_words(list(range(len(instants))), start=start)
        assert len(words) == 2
        shorter = instants[instants <= stop - 3 * period]
        assert len(capture.pack_words(list(range(len(shorter))), start=start)) == 1


# FIRST 1:2 OF ADC 0

ENCODER = [3, 5, 0, 7, 2, 2, 6, 1, 4, 4, 0, 3, 7, 5, 1, 6, 2, 0, 3, 3, 5, 6, 7, 1, 0, 4, 2, 6, 5, 3]


def demux_outputs(offset0, offset1, count=9):
    return ([ENCODER[2 * index + offset0] for index in range(count)],
            [ENCODER[2 * index + offset1] for index in range(count)])


def test_demux_known_alignment():
    q0, q1 = demux_outputs(3, 2)
    result = capture.check_demux(ENCODER, q0, q1)
    assert (result["offset_q0"], result["offset_q1"]) == (3, 2)
    assert result["mismatches"] == [] and result["compared"] == 18


def test_demux_reports_mismatch():
    q0, q1 = demux_outputs(3, 4)
    q1[4] = 7 - q1[4]
    result = capture.check_demux(ENCODER, q0, q1)
    assert (result["offset_q0"], result["offset_q1"]) == (3, 4)
    assert result["mismatches"] == [("q1", 4, ENCODER[12], 7 - ENCODER[12])]


def test_demux_swapped_outputs_move_the_alignment():
    q0, q1 = demux_outputs(3, 4)
    result = capture.check_demux(ENCODER, q1, q0)
    assert (result["offset_q0"], result["offset_q1"]) == (4, 3)


@pytest.mark.parametrize("offset0, offset1", [(-3, -2), (8, 7)])
def test_demux_picks_fewest_mismatches_early_or_late(offset0, offset1):
    q0 = [ENCODER[2 * index + offset0] if 0 <= 2 * index + offset0 < len(ENCODER) else 0 for index in range(9)]
    q1 = [ENCODER[2 * index + offset1] if 0 <= 2 * index + offset1 < len(ENCODER) else 0 for index in range(9)]
    q0[4] = 7 - q0[4]
    result = capture.check_demux(ENCODER, q0, q1)
    assert (result["offset_q0"], result["offset_q1"]) == (offset0, offset1)
    assert len(result["mismatches"]) == 1


def test_demux_inconsistent_offset_reported():
    q0, q1 = demux_outputs(3, 4)
    late = demux_outputs(5, 6)[0]
    q0 = q0[:4] + late[4:8]
    q1 = q1[:8]
    assert len(capture.check_demux(ENCODER, q0, q1)["mismatches"]) >= 3


def test_demux_rejects_short_records():
    with pytest.raises(CaptureError):
        capture.check_demux(ENCODER, [1, 2], [3, 4])



# CAPTURE SETUP AND HOLD
HALF = 125e-12


def capture_case(flip_times, swap=False, step=0.25e-12, count=12):
    """A 4 GHz clock pair crossing every 125 ps from 62.5 ps, and three bit pairs.

    flip_times(edge_index, bit) gives the time after crossing edge_index at which that bit
    toggles, once in every 125 ps.
    """
    times = np.arange(0.0, (count + 1) * HALF, step)
    clock_p = 0.15 * np.sin(2 * np.pi * (times - HALF / 2) / (2 * HALF))
    clock_n = -clock_p
    if swap:
        clock_p, clock_n = clock_n, clock_p
    pairs = []
    for bit in range(3):
        level = np.ones_like(times)
        for index in range(count):
            level[times >= HALF / 2 + index * HALF + flip_times(index, bit)] *= -1
        pairs.append((2.35 + 0.15 * level, 2.35 - 0.15 * level))
    return times, clock_p, clock_n, pairs


def spread(index, bit):
    return (30e-12, 60e-12, 85e-12)[bit]


def test_capture_margins_known_answer():
    setup, hold = capture.capture_margins(*capture_case(spread))
    assert setup == pytest.approx(40e-12, abs=0.3e-12)
    assert hold == pytest.approx(30e-12, abs=0.3e-12)


def test_capture_margins_setup_and_hold_not_swapped():
    setup, hold = capture.capture_margins(*capture_case(lambda index, bit: (40e-12, 60e-12, 95e-12)[bit]))
    assert setup == pytest.approx(30e-12, abs=0.3e-12)
    assert hold == pytest.approx(40e-12, abs=0.3e-12)


def test_capture_margins_both_clock_crossings_capture():
    straight = capture.capture_margins(*capture_case(spread))
    swapped = capture.capture_margins(*capture_case(spread, swap=True))
    assert swapped == pytest.approx(straight, abs=0.1e-12)


@pytest.mark.parametrize("late", [2, 8])
def test_capture_margins_pick_the_worst_edge(late):
    def flips(index, bit):
        if index == late and bit == 2:
            return 110e-12
        if index == late + 1 and bit == 0:
            return 12e-12
        return spread(index, bit)
    setup, hold = capture.capture_margins(*capture_case(flips))
    assert setup == pytest.approx(15e-12, abs=0.3e-12)
    assert hold == pytest.approx(12e-12, abs=0.3e-12)


def test_capture_margins_need_transitions_and_edges():
    times, clock_p, clock_n, pairs = capture_case(spread)
    flat = [(np.full_like(times, 2.5), np.full_like(times, 2.2))] * 3
    with pytest.raises(CaptureError):
        capture.capture_margins(times, clock_p, clock_n, flat)
    with pytest.raises(CaptureError):
        capture.capture_margins(times, np.ones_like(times), np.zeros_like(times), pairs)


# SETUP AND HOLD
def test_setup_hold_known_answer():
    edges = np.arange(0.0, 1000e-12, 125e-12)
    transitions = np.array([40e-12, 165e-12, 290e-12])
    setup, hold = capture.setup_hold(transitions, edges)
    assert setup == pytest.approx(85e-12)
    assert hold == pytest.approx(40e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_takes_the_worst_either_order(order):
    edges = np.arange(0.0, 1000e-12, 125e-12)
    transitions = np.array([30e-12, 215e-12])[::order]
    setup, hold = capture.setup_hold(transitions, edges)
    assert setup == pytest.approx(35e-12)
    assert hold == pytest.approx(30e-12)


def test_setup_hold_late_data_and_too_few_edges():
    edges = np.arange(0.0, 1000e-12, 125e-12)
    transitions = edges[1:4] + 30e-12
    setup, hold = capture.setup_hold(transitions, edges)
    assert (setup, hold) == (pytest.approx(95e-12), pytest.approx(30e-12))
    with pytest.raises(CaptureError):
        capture.setup_hold(transitions, edges[:1])


def test_setup_hold_rejects_missing_and_garbled_input():
    edges = np.arange(0.0, 1000e-12, 125e-12)
    for transitions, clock in (([], edges), ([50e-12], []), ([np.nan], edges), ([2e-9], edges)):
        with pytest.raises(CaptureError):
            capture.setup_hold(transitions, clock)


def test_crossings_both_directions():
    times = np.linspace(0.0, 1.0, 1001)
    wave = np.sin(2 * np.pi * 2 * times + 0.1)
    found = capture.crossings(times, wave, -wave)
    expected = (np.arange(1, 5) * np.pi - 0.1) / (4 * np.pi)
    assert np.allclose(found, expected, atol=1e-4)
