import ctypes
import math
from fractions import Fraction

import numpy as np
import pytest

from kresta import backend, linkmodel


ALTERNATING = np.tile([7, 7, -7, -7], 64)

RJ_UI = 0.5 / 62.5


@pytest.fixture(scope="module")
def raised_pulse():
    return linkmodel.raised_pulse(120.0)


# RESOLUTION
def test_prefix_equals_serial_on_random_words():
    rng = np.random.default_rng(7)
    for trial in range(400):
        count = int(rng.integers(1, backend.MAX_BITS + 1))
        d_plus = rng.choice([-1, 1], count).astype(np.int8)
        d_minus = rng.choice([-1, 1], count).astype(np.int8)
        carry = int(rng.choice([-1, 1]))
        serial = backend.resolve(d_plus, d_minus, carry, "serial")
        prefix = backend.resolve(d_plus, d_minus, carry, "prefix")
        assert np.array_equal(serial, prefix), trial


def test_serial_resolution_known_answer():
    d_plus = np.array([1, -1, 1, 1], dtype=np.int8)
    d_minus = np.array([-1, -1, 1, -1], dtype=np.int8)
    assert backend.resolve(d_plus, d_minus, 1, "prefix").tolist() == [1, -1, 1, 1]
    assert backend.resolve(d_plus, d_minus, -1, "prefix").tolist() == [-1, -1, 1, 1]


# TABLES
def test_crossing_bins_known_answers():
    lib = backend.library()
    assert lib.kr_crossing_bin(3, 5, 0) == -1
    assert lib.kr_crossing_bin(1, -7, 0) == 0
    assert lib.kr_crossing_bin(7, -1, 0) == 2
    assert lib.kr_crossing_bin(-7, 1, 6) == 1
    assert lib.kr_crossing_bin(1, -7, 7) == 1
    assert lib.kr_crossing_bin(3, -3, 1) == 3
    assert lib.kr_crossing_bin(3, -3, 4) == 0
    # the same pair falls early or late as its bin lines move
    assert [lib.kr_crossing_bin(5, -3, m) for m in (0, 2, 4, 6)] == [1, 1, 1, 0]


def bin_angle(counts):
    values = (ctypes.c_int32 * 4)(*counts)
    return backend.library().kr_bin_angle(values)


def test_bin_angle_known_answers():
    # each angle is the middle of its 1/1024 UI step, half a step above the slice's own value
    assert bin_angle([10, 0, 0, 0]) == 133
    assert bin_angle([0, 10, 0, 0]) == 378
    assert bin_angle([0, 0, 10, 0]) == 634
    assert bin_angle([0, 0, 0, 10]) == 901
    assert bin_angle([10, 10, 0, 0]) == 253
    assert bin_angle([0, 3, 1, 0]) == 437
    assert bin_angle([0, 0, 0, 0]) == -1
    assert bin_angle([5, 7, 5, 7]) == -1


def test_bin_angle_follows_the_phasor():
    rng = np.random.default_rng(3)
    for trial in range(2000):
        counts = rng.integers(0, 129, 4)
        u, v = int(counts[0] - counts[2]), int(counts[1] - counts[3])
        if u == 0 and v == 0:
            continue
        exact = (np.arctan2(v, u) / (2 * np.pi) * 1024 + 128) % 1024
        error = (bin_angle(counts.tolist()) - exact + 512) % 1024 - 512
        assert abs(error) <= 6, (trial, counts.tolist())


# PHASE AND DECISION
def test_alternating_word_known_phase_and_bits():
    with backend.Backend() as engine:
        word = engine.process(ALTERNATING)
    assert word.crossings == 127
    assert word.phi.tolist() == [96, 96, 96, 96]
    assert word.count == 128
    assert word.decision.tolist() == [1, -1] * 64
    assert word.bin[0] == 2


def test_phase_offset_register_moves_phi():
    with backend.Backend(phase_offset=64) as engine:
        word = engine.process(ALTERNATING)
    assert word.phi.tolist() == [104] * 4
    with backend.Backend(phase_offset=-64) as engine:
        word = engine.process(ALTERNATING)
    assert word.phi.tolist() == [88] * 4


def test_decision_uses_dfe_level():
    # With alpha of 7.5 units the ISI term outweighs every sample, so each bit inverts its predecessor.
    alpha = np.full(backend.BINS, 15 << (backend.COEF_FRAC - 1))
    with backend.Backend(alpha_init=alpha, freeze=True) as engine:
        word = engine.process(ALTERNATING)
    assert np.all(word.a == 64 * (15 << (backend.COEF_FRAC - 1)))
    assert word.decision.tolist() == [-1, 1] * 64


# SLIP
@pytest.mark.parametrize("ppm, short_or_long", [(3000.0, 127), (-3000.0, 129)])
def test_slip_words_carry_127_or_129_bits(ppm, short_or_long):
    result = linkmodel.run_link(linkmodel.triangle_pulse(150.0), words=40, ppm=ppm, start_phase_ui=0.3,
                                noise_mv_rms=0.0, seed=1)
    counts = result.counts
    assert set(counts.tolist()) <= {128, short_or_long}
    assert np.count_nonzero(counts == short_or_long) >= 10
    assert result.errors == 0
    assert result.bits_compared >= 38 * 127


# INPUT CHECKS
@pytest.mark.parametrize("bad", [
    np.full(256, 2),
    np.full(256, 9),
    np.full(256, -9),
    np.ones(255, dtype=int),
    np.ones(257, dtype=int),
    np.ones((2, 128), dtype=int),
    np.full(256, 1.5),
    np.full(256, np.nan),
])
def test_garbled_word_raises(bad):
    with backend.Backend() as engine:
        with pytest.raises(ValueError):
            engine.process(bad)


def test_library_rejects_even_sample_directly():
    lib = backend.library()
    config = backend.Config()
    lib.kr_config_default(ctypes.byref(config))
    handle = lib.kr_create(ctypes.byref(config))
    samples = np.ascontiguousarray(ALTERNATING, dtype=np.int32)
    samples[100] = 0
    out = backend.WordOut()
    status = lib.kr_process_word(handle, samples.ctypes.data_as(ctypes.POINTER(ctypes.c_int32)), ctypes.byref(out))
    lib.kr_destroy(handle)
    assert status == -2


@pytest.mark.parametrize("field, value", [("mu_shift", 0), ("mu_shift", 16), ("adapt_position", 0),
                                          ("adapt_position", 30), ("latency", 4), ("save_shift", 7)])
def test_bad_configuration_raises(field, value):
    with pytest.raises(ValueError):
        backend.Backend(**{field: value})


def test_missing_library_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(backend, "_library", None)
    monkeypatch.setattr(backend, "LIBRARY_PATH", tmp_path / "libkresta.so")
    with pytest.raises(backend.BackendError, match="make -C model"):
        backend.library()


# COEFFICIENTS
def test_coefficient_round_trip_and_freeze():
    alpha = np.arange(-4, 4) * 1000
    with backend.Backend(alpha_init=alpha, s_ave_init=50000, freeze=True) as engine:
        for _ in range(3):
            engine.process(ALTERNATING)
        read, s_ave = engine.coefficients()
        assert read.tolist() == alpha.tolist() and s_ave == 50000
        engine.set_coefficients(alpha[::-1], 12345)
        read, s_ave = engine.coefficients()
        assert read.tolist() == alpha[::-1].tolist() and s_ave == 12345


def noisy_words(pulse, words, ppm, seed):
    sent = linkmodel.prbs7(words * 130 + 20)
    tau = linkmodel.sample_times(words * 256, 0, ppm, 0.3, 10e6, start_phase_ui=0.3, margin_ui=6.0)
    rng = np.random.default_rng(seed)
    x = linkmodel.quantise(linkmodel.waveform(sent, pulse, tau) + rng.normal(0.0, 15.0, tau.size))
    return x.reshape(words, 256)


def test_latency_delays_the_update(raised_pulse):
    words = noisy_words(raised_pulse, 12, 200.0, seed=5)
    first, trace = {}, {}
    for latency in (5, 6):
        with backend.Backend(latency=latency) as engine:
            trace[latency] = np.array([engine.process(w).alpha for w in words])
        first[latency] = [k for k in range(len(words)) if np.any(trace[latency][k] != 0)][0]
    assert first[5] >= 4 and first[6] >= 5
    assert np.any(trace[5] != trace[6])


def test_one_bin_takes_its_update_each_word(raised_pulse):
    previous = np.zeros(8, dtype=np.int32)
    changed = set()
    with backend.Backend(latency=5) as engine:
        for k, word in enumerate(noisy_words(raised_pulse, 24, 200.0, seed=6)):
            out = engine.process(word)
            assert out.update_bin == (k - 4) % 8 if k >= 4 else out.update_bin == -1
            moved = np.flatnonzero(out.alpha != previous)
            assert set(moved) <= {(k - 4) % 8}
            changed.update(moved)
            previous = out.alpha.copy()
    assert len(changed) >= 6


def test_only_the_declared_bits_adapt(raised_pulse):
    words = noisy_words(raised_pulse, 6, 0.0, seed=7)
    with backend.Backend() as engine:
        counts = [engine.process(w) for w in words]
    for out in counts:
        assert out.early_updates + out.late_updates == out.bin_updates.sum()
        assert out.early_updates <= 4 and out.late_updates <= 4
    assert sum(out.early_updates for out in counts) >= 6


# R2 NEAR-SAMPLE COEFFICIENT
@pytest.mark.parametrize("early_bin", [0, 1, 2, 3])
def test_near_coefficient_converges_to_h1(raised_pulse, early_bin):
    early_phase = (early_bin + 0.5) / 8
    near_phase = early_phase if early_phase >= 0.25 else early_phase + 0.5
    near_bin = int(near_phase * 8)
    result = linkmodel.run_link(raised_pulse, words=300, ppm=0.0, noise_mv_rms=20.0,
                                start_phase_ui=early_phase, seed=20 + early_bin)
    h0, h1 = raised_pulse.cursors(near_phase)
    assert result.final_alpha_mv[near_bin] == pytest.approx(h1, abs=12.5)
    assert result.final_s_ave_mv == pytest.approx(h0, abs=12.5)


# R3 LATE SAMPLE ON THE IDEAL TRIANGLE
# At the quarter-UI phase the old fault's reference happens to equal h0, so the triangle is
# also run at 0.125 and 0.375 UI, where that fault moves the late coefficients by tens of mV.
@pytest.mark.parametrize("phase", [0.125, 0.25, 0.375])
def test_late_coefficient_stays_near_zero_on_triangle(phase):
    pulse = linkmodel.triangle_pulse(150.0)
    result = linkmodel.run_link(pulse, words=400, ppm=0.0, noise_mv_rms=10.0, rj_ui_rms=RJ_UI,
                                start_phase_ui=phase, seed=3)
    late = result.alpha_mv[:, 4:]
    assert np.abs(late).max() <= 10.0

    # the sample nearer the centre settles at its own h1, its neighbouring bin sharing the jitter
    near = phase if abs(phase - 0.5) <= abs(phase + 0.5 - 0.5) else phase + 0.5
    h0, h1 = pulse.cursors(near)
    bin_ = round(near * 8)
    assert result.final_alpha_mv[bin_ - 1:bin_ + 1].max() == pytest.approx(h1, abs=12.5)
    assert result.final_s_ave_mv == pytest.approx(h0, abs=12.5)


# PHASE RAMP
def alternating_word(phase):
    """A word of period-4 samples whose crossings all sit at `phase` (1/128 UI, a multiple of 8
    other than 0 and 64), each exact in the crossing table."""
    shift, tau = divmod(phase, 64)
    fractions = {8: (1, 7), 16: (1, 3), 24: (3, 5), 32: (1, 1), 40: (5, 3), 48: (3, 1), 56: (7, 1)}
    a, p = fractions[tau]
    period = np.array([p, a, -p, -a]) if shift == 1 else np.array([a, -p, -a, p])
    return np.tile(period, 64)


def test_quarter_phases_follow_mean_and_slope_on_a_ramp():
    # 0.1 UI a word; the bins give each clean word a phase within 1/8 UI of its crossings
    targets = [round(12.8 * k / 8) * 8 % 128 for k in range(24)]
    phases = [t if t % 64 else t + 8 for t in targets]
    with backend.Backend() as engine:
        words = [engine.process(alternating_word(phase)) for phase in phases]
    checked = 0
    for k in range(2, len(phases)):
        mean, slope = words[k].mean_phase, words[k].slope
        assert abs((mean - 8 * phases[k] + 512) % 1024 - 512) <= 128, (k, mean, phases[k])
        assert slope == (mean - words[k - 1].mean_phase + 512) % 1024 - 512
        for q in range(4):
            fine = mean + ((slope * (2 * q - 3) + 4) >> 3)
            assert words[k].phi[q] == ((fine + 4) >> 3) % 128, (k, q)
            checked += 1
    assert checked == 88


def test_no_slope_after_a_word_without_a_phase():
    # a quiet word between two phases must not turn their difference into a slope
    quiet = np.full(256, 7)
    with backend.Backend() as engine:
        first = engine.process(alternating_word(24))
        engine.process(quiet)
        later = engine.process(alternating_word(88))
        after = engine.process(alternating_word(88))
    assert first.slope == 0 and later.slope == 0
    assert later.phi.tolist() == [later.mean_phase // 8 + (later.mean_phase % 8 >= 4)] * 4
    assert after.slope == 0
    with backend.Backend() as engine:
        engine.process(quiet)
        assert engine.process(alternating_word(40)).slope == 0
        assert engine.process(alternating_word(48)).slope != 0


# Listed miss: a pattern whose period is a multiple of 8 UI gives every crossing the same bin-line
# shift, so the phase snaps towards a bin centre (0.294 UI off on 11110000 at start 0.164 UI).
@pytest.mark.xfail(strict=True, reason="the bin lines move with the pair index, which a period of 8 UI holds fixed")
def test_phase_of_a_period_eight_pattern(raised_pulse):
    bits = np.tile(np.array([1, 1, 1, 1, -1, -1, -1, -1], dtype=np.int8), 300)
    origin = raised_pulse.crossing_offset()
    margin = float(np.ceil(raised_pulse.stop_ui - raised_pulse.start_ui)) + 2.0
    worst = 0.0
    for k in range(32):
        start = k / 32
        times = linkmodel.sample_times(4 * 256, 0, 0.0, 0.0, 10e6, start_phase_ui=start + origin, margin_ui=margin)
        words = linkmodel.quantise(linkmodel.waveform(bits, raised_pulse, times)).reshape(4, 256)
        with backend.Backend() as engine:
            means = [engine.process(word).mean_phase for word in words]
        error = (means[-1] / 1024 + start + 0.5) % 1.0 - 0.5
        worst = max(worst, abs(error))
    assert worst <= 0.1, worst


def test_min_crossings_takes_the_register_range():
    with backend.Backend(min_crossings=511) as engine:
        word = engine.process(ALTERNATING)
    assert word.crossings == 127 and word.slope == 0 and word.mean_phase == 0
    for bad in (0, 512):
        with pytest.raises(ValueError):
            backend.Backend(min_crossings=bad)


# R7 HELD PHASE
def held_phase_run(raised_pulse, ppm):
    # Noise 10 mV rms and random jitter 0.5 ps rms on every sample.
    result = linkmodel.run_link(raised_pulse, words=200, ppm=ppm, sj_uipp=0.3, sj_freq_hz=10e6,
                                noise_mv_rms=10.0, rj_ui_rms=RJ_UI, start_phase_ui=0.25, seed=5)
    return result, result.phase_error_ui[result.bit_word >= 2]


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_held_phase_error_bounded(raised_pulse, ppm):
    result, error = held_phase_run(raised_pulse, ppm)
    assert result.errors == 0
    assert np.abs(error).max() <= 0.11
    assert np.sqrt(np.mean(error ** 2)) <= 0.03


# Listed miss: with crossings from 3-bit codes counted in quarter-UI bins, the worst held error
# reads about 0.09 UI against the 0.03 UI budget.
@pytest.mark.xfail(strict=True, reason="held phase error about 0.09 UI from 3-bit crossings; on the pending list")
@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_decision_phase_tracks_jitter_and_offset(raised_pulse, ppm):
    result, error = held_phase_run(raised_pulse, ppm)
    assert result.errors == 0
    assert np.abs(error).max() <= 0.03, f"worst {np.abs(error).max():.3f} UI, rms {error.std():.3f} UI"


# INDEPENDENT REFERENCE
class Reference:
    """Steps 1 to 7 in plain Python integers, written from the format and step definitions."""

    def __init__(self, mu_shift=8, save_shift=10, latency=7, position=16, offset=0, alpha=None, s_ave=4 << 14):
        self.mu_shift, self.save_shift, self.latency, self.position, self.offset = (
            mu_shift, save_shift, latency, position, offset)
        self.alpha = [0] * 8 if alpha is None else list(alpha)
        self.s_ave = s_ave
        self.history = [1, 1, 1]
        self.primed = False
        self.mean_found = False
        self.means = [(0, 0), (0, 0)]  # (mean, slope) of words k-2 and k-1
        self.previous_phi3 = 0
        self.previous_bit = 1
        self.queue = []
        self.accumulator = [[0, 0, 0] for _ in range(8)]
        self.turn_s_ave = 0
        self.turns = []
        self.pending_magnitude = None
        self.pending_difference = None
        self.update_bin = 0

    @staticmethod
    def round_shift(value, shift):
        return (value + (1 << (shift - 1))) >> shift

    def process(self, word):
        x = self.history + [int(v) for v in word]

        def sample(m):
            return x[m + 3]

        # four quarter-UI bins, lines moved by -12, -4, 4 or 12 of 1/128 UI, and the angle of their phasor
        counts = [0, 0, 0, 0]
        for m in range(-1 if self.primed else 0, 255):
            a, b = sample(m), sample(m + 1)
            if (a > 0) != (b > 0):
                shift = [-12, -4, 4, 12][(m >> 1) % 4]
                tau = Fraction(64 * abs(a), abs(a) + abs(b))
                early = 2 * (m % 2)
                if tau < shift:
                    counts[(early + 3) % 4] += 1
                elif tau >= 64 + shift:
                    counts[(early + 2) % 4] += 1
                else:
                    counts[early + (1 if tau >= 32 + shift else 0)] += 1
        crossings = sum(counts)
        previous_mean = self.means[1][0]
        u, v = counts[0] - counts[2], counts[1] - counts[3]
        larger, smaller = max(abs(u), abs(v)), min(abs(u), abs(v))
        if crossings >= 8 and larger > 0:
            slice_ = sum(1 for i in range(1, 16) if 16 * smaller >= i * larger)
            angle = math.floor(1024 * math.atan((slice_ + 0.5) / 16) / (2 * math.pi))
            if abs(v) > abs(u):
                angle = 255 - angle
            if u < 0:
                angle = 511 - angle
            if v < 0:
                angle = 1023 - angle
            mean = (angle + 128) % 1024
            slope = ((mean - previous_mean + 512) % 1024 - 512) if self.mean_found else 0
            self.mean_found = True
        else:
            mean, slope = previous_mean, 0
            self.mean_found = False
        self.means = [self.means[1], (mean, slope)]
        phi = [self.round_shift(mean + self.offset + self.round_shift(slope * (2 * q - 3), 3), 3) % 128
               for q in range(4)]

        bits = []
        previous_phi = self.previous_phi3 if self.primed else phi[0]
        for q in range(4):
            first = 32 * q - 1
            if phi[q] - previous_phi < -64:
                first += 1
            elif phi[q] - previous_phi >= 64:
                first -= 1
            previous_phi = phi[q]
            for n in range(first, 32 * q + 31):
                centre = phi[q] + 64 + 128 * n
                m0 = (centre - 1) // 64
                bits.append((n, m0, centre - 64 * m0))

        d_plus, d_minus = [], []
        for n, m0, f in bits:
            i = (64 - f) >> 4
            u = ((64 - f) * sample(m0) + f * sample(m0 + 1)) << 14
            level = (64 - f) * self.alpha[i] + f * self.alpha[i + 4]
            d_plus.append(1 if u - level >= 0 else -1)
            d_minus.append(1 if u + level > 0 else -1)
        decisions = []
        previous = self.previous_bit
        for plus, minus in zip(d_plus, d_minus):
            previous = plus if previous > 0 else minus
            decisions.append(previous)

        magnitude = sum(abs(sample(m0 + 1) if f >= 32 else sample(m0)) for n, m0, f in bits)
        sums = [[0, 0, 0] for _ in range(8)]  # codes, count, ratios in 1/256
        for k, (n, m0, f) in enumerate(bits):
            if n % 32 != self.position:
                continue
            i = (64 - f) >> 4
            previous = decisions[k - 1] if k else self.previous_bit
            current = decisions[k]
            far = round(256 * min(f, 64 - f) / max(f, 64 - f))
            early_ratio, late_ratio = (far, 256) if f >= 32 else (256, far)
            if current != previous:
                sums[i] = [sums[i][0] + (previous * sample(m0) + 7) // 2, sums[i][1] + 1, sums[i][2] + early_ratio]
            if decisions[k + 1] != current:
                sign = -1 if current == previous else 1
                sums[i + 4] = [sums[i + 4][0] + (previous * sample(m0 + 1) + 7) // 2, sums[i + 4][1] + 1,
                               sums[i + 4][2] + sign * late_ratio]

        before = self.s_ave
        if self.pending_difference is not None:
            self.s_ave = min(max(self.s_ave + (self.pending_difference >> self.save_shift), 0), (1 << 17) - 1)
        self.pending_difference = None
        if self.pending_magnitude is not None:
            total, count = self.pending_magnitude
            self.pending_difference = (total << 14) - count * before + (1 << (self.save_shift - 1))
        self.pending_magnitude = (magnitude, len(bits))
        if len(self.turns) == 4:
            b, value = self.turns.pop(0)
            self.alpha[b] = min(max(self.alpha[b] + self.round_shift(value, self.mu_shift), -(1 << 17) + 1),
                                (1 << 17) - 1)
        self.queue.append((sums, self.s_ave))
        if len(self.queue) >= self.latency - 4:
            ready, self.turn_s_ave = self.queue.pop(0)
            self.accumulator = [[a + r for a, r in zip(acc, new)] for acc, new in zip(self.accumulator, ready)]
        b = self.update_bin
        codes, count, ratios = self.accumulator[b]
        value = (((2 * codes - 7 * count) << 14) - count * self.alpha[b] +
                 (self.turn_s_ave >> 8) * ratios)
        self.turns.append((b, value))
        self.accumulator[b] = [0, 0, 0]
        self.update_bin = (b + 1) % 8

        self.history = [int(v) for v in word[-3:]]
        self.previous_phi3 = phi[3]
        self.previous_bit = decisions[-1]
        self.primed = True
        return decisions, phi, list(self.alpha), self.s_ave


@pytest.mark.parametrize("ppm, latency, position, mu_shift", [(200.0, 5, 16, 5), (-3000.0, 6, 1, 6),
                                                             (50.0, 8, 29, 4)])
def test_library_matches_independent_reference(raised_pulse, ppm, latency, position, mu_shift):
    words = 40
    sent = linkmodel.prbs7(words * 130 + 20)
    tau = linkmodel.sample_times(words * 256, 0, ppm, 0.3, 10e6, start_phase_ui=0.3, margin_ui=6.0)
    rng = np.random.default_rng(4)
    x = linkmodel.quantise(linkmodel.waveform(sent, raised_pulse, tau) + rng.normal(0.0, 15.0, tau.size))
    reference = Reference(mu_shift=mu_shift, latency=latency, position=position, offset=-40)
    with backend.Backend(mu_shift=mu_shift, latency=latency, adapt_position=position, phase_offset=-40) as engine:
        for w in range(words):
            chunk = x[w * 256:(w + 1) * 256]
            word = engine.process(chunk)
            decisions, phi, alpha, s_ave = reference.process(chunk)
            assert word.decision.tolist() == decisions, w
            assert word.phi.tolist() == phi, w
            assert word.alpha.tolist() == alpha, w
            assert word.s_ave == s_ave, w
