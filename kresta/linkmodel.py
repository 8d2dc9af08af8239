import time
from dataclasses import dataclass

import numpy as np

from kresta import backend, measure

UI_S = 62.5e-12
DEFAULT_THRESHOLDS_MV = np.tile(50.0 * np.arange(-3, 4), (4, 1))


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as +1/-1."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1..127")
    state = seed
    out = np.empty(count, dtype=np.int8)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = 1 if bit else -1
    return out


@dataclass
class Pulse:
    """Pulse response in mV on a grid of `oversample` points a UI, first point at data time `start_ui`."""

    values_mv: np.ndarray
    oversample: int
    start_ui: float = 0.0

    @classmethod
    def from_function(cls, function, start_ui, stop_ui, oversample=64):
        grid = start_ui + np.arange(int(round((stop_ui - start_ui) * oversample)) + 1) / oversample
        return cls(np.asarray(function(grid), dtype=float), oversample, start_ui)

    @property
    def stop_ui(self):
        return self.start_ui + (self.values_mv.size - 1) / self.oversample

    def __call__(self, tau):
        grid = self.start_ui + np.arange(self.values_mv.size) / self.oversample
        return np.interp(tau, grid, self.values_mv, left=0.0, right=0.0)

    def cursors(self, phase):
        """h0(p) and h1(p) at phase p from the crossing that starts the bit."""
        origin = self.crossing_offset()
        return float(self(origin + phase)), float(self(origin + phase + 1.0))

    def crossing_offset(self):
        """Data time, in the pulse's frame, where an isolated transition crosses zero."""
        grid = self.start_ui + np.arange(self.values_mv.size) / self.oversample
        peak = grid[int(np.argmax(self.values_mv))]
        tau = np.linspace(peak - 1.0, peak, 4 * self.oversample + 1)
        difference = self(tau) - self(tau + 1.0)
        sign_change = np.nonzero(np.diff(np.sign(difference)) > 0)[0]
        if sign_change.size == 0:
            raise ValueError("pulse has no transition crossing before its peak")
        k = sign_change[-1]
        a, b = difference[k], difference[k + 1]
        return float(tau[k] + (tau[k + 1] - tau[k]) * a / (a - b))


def triangle_pulse(amplitude_mv, oversample=64):
    """Ideal triangle: bits become a piecewise-linear waveform through zero at every crossing."""
    return Pulse.from_function(lambda t: amplitude_mv * np.clip(1.0 - np.abs(t - 0.5), 0.0, None),
                               -0.5, 1.5, oversample)


def raised_pulse(peak_mv, tail_ui=1.6, oversample=64):
    """Raised-cosine rise over 1 UI to the peak, then a cosine tail of tail_ui, zero beyond.

    With the default tail the pulse has ended two UI after its transition crossing, so every transition crosses
    zero at the same point and h0(p), h1(p) are exact.
    """
    def shape(t):
        rise = 0.5 * (1.0 - np.cos(np.pi * t))
        fall = 0.5 * (1.0 + np.cos(np.pi * (t - 1.0) / tail_ui))
        inside_rise = (t >= 0) & (t < 1)
        inside_fall = (t >= 1) & (t < 1 + tail_ui)
        return peak_mv * np.where(inside_rise, rise, np.where(inside_fall, fall, 0.0))

    return Pulse.from_function(shape, -0.5, 2.0 + tail_ui, oversample)


def pulse_from_response(freq_hz, response, ui_s=UI_S, oversample=32, swing_mv=400.0, rise_time_s=20e-12,
                        span_ui=24, precursor_ui=4, fft_ui=512):
    """Pulse at the ADC input from the channel-times-front-end response H(f) and the driver's NRZ bit."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.shape != response.shape or freq_hz.size < 2:
        raise ValueError("freq_hz and response must be equal 1-D arrays")
    if np.any(np.diff(freq_hz) <= 0) or not np.all(np.isfinite(response)):
        raise ValueError("frequency grid must rise and the response must be finite")
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    if freq_hz[0] > 0:
        freq_hz = np.concatenate([[0.0], freq_hz])
        magnitude = np.concatenate([[magnitude[0]], magnitude])
        phase = np.concatenate([[0.0], phase])

    points = fft_ui * oversample
    dt = ui_s / oversample
    grid = np.fft.rfftfreq(points, dt)
    h = np.interp(grid, freq_hz, magnitude, right=0.0) * np.exp(1j * np.interp(grid, freq_hz, phase))
    h[grid > freq_hz[-1]] = 0.0
    bit = ui_s * np.sinc(grid * ui_s) * np.sinc(grid * rise_time_s) * np.exp(-1j * np.pi * grid * (ui_s + rise_time_s))
    pulse = np.fft.irfft(h * bit, n=points) / dt * swing_mv

    peak = int(np.argmax(pulse))
    first = max(peak - precursor_ui * oversample, 0)
    values = pulse[first:first + span_ui * oversample + 1]
    return Pulse(values, oversample, 0.0)


# SAMPLING
def sample_times(count, first, ppm, sj_uipp, sj_freq_hz, ui_s=UI_S, start_phase_ui=0.0, margin_ui=0.0):
    """Data time, in UI, seen by global samples first..first+count-1 (jitter moves the data edges)."""
    m = np.arange(first, first + count, dtype=float)
    step = 0.5 / (1.0 + ppm * 1e-6)
    nominal = m * step
    jitter = 0.5 * sj_uipp * np.sin(2.0 * np.pi * sj_freq_hz * nominal * ui_s)
    return margin_ui + start_phase_ui + nominal - jitter


def waveform(bits, pulse, tau):
    """Sum over bits of b[k] p(tau - k)."""
    tau = np.asarray(tau, dtype=float)
    values = np.zeros_like(tau)
    first_k = np.ceil(tau - pulse.stop_ui).astype(np.int64)
    span = int(np.ceil(pulse.stop_ui - pulse.start_ui)) + 1
    for j in range(span):
        k = first_k + j
        inside = (k >= 0) & (k < bits.size)
        if not np.any(inside):
            continue
        values[inside] += bits[k[inside]] * pulse(tau[inside] - k[inside])
    return values


def quantise(values_mv, thresholds_mv=None, first=0):
    """Sample m goes to ADC m mod 4, x = 2c - 7 with c the count of thresholds below the input."""
    thresholds = DEFAULT_THRESHOLDS_MV if thresholds_mv is None else np.asarray(thresholds_mv, dtype=float)
    if thresholds.shape != (4, 7) or not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds must be 4 x 7 values in mV")
    values = np.asarray(values_mv, dtype=float)
    adc = (np.arange(values.size) + first) % 4
    codes = np.sum(values[:, None] > thresholds[adc], axis=1)
    return (2 * codes - 7).astype(np.int32)


# RESULTS
@dataclass
class LinkResult:
    alpha_mv: np.ndarray          # words x 8, after each word
    s_ave_mv: np.ndarray          # words
    final_alpha_mv: np.ndarray
    final_s_ave_mv: float
    final_alpha: np.ndarray       # Q.14
    final_s_ave: int              # Q.14
    decisions: np.ndarray
    bit_word: np.ndarray          # word index of every decided bit
    phase_error_ui: np.ndarray    # decision instant against the true bit centre
    phase_bias_ui: float          # mean of phase_error_ui after skip_words, the ISI bias of the crossings
    y_mv: np.ndarray
    errors: int
    bits_compared: int
    lag: int
    counts: np.ndarray
    crossings: np.ndarray
    words: int
    cpu_s: float
    samples: np.ndarray           # words x 256, the x values the back end took


def align(decisions, sent, skip=0, max_lag=None):
    """Lag that best maps decisions[i] onto sent[i + lag], and its error count from decision skip on."""
    decisions = np.asarray(decisions)
    sent = np.asarray(sent)
    tail = decisions[skip:]
    if tail.size == 0:
        raise ValueError("no decisions to align")
    if max_lag is None:
        max_lag = sent.size - decisions.size
    best = (None, None)
    for lag in range(0, max_lag + 1):
        window = sent[skip + lag: skip + lag + tail.size]
        if window.size < tail.size:
            break
        errors = int(np.count_nonzero(window != tail))
        if best[1] is None or errors < best[1]:
            best = (lag, errors)
            if errors == 0:
                break
    if best[0] is None:
        raise ValueError("sent sequence shorter than the decisions")
    return best


def run_link(pulse, words=400, thresholds_mv=None, ppm=200.0, sj_uipp=0.0, sj_freq_hz=10e6, rj_ui_rms=0.0,
             noise_mv_rms=0.0, seed=1, start_phase_ui=0.25, ui_s=UI_S, skip_words=2, mu_shift=8,
             save_shift=10, latency=7, adapt_position=16, phase_offset=0, alpha_init=None,
             s_ave_init=4 << backend.COEF_FRAC, freeze=False, chunk_words=64, bits=None):
    """Blind 2x sampling of PRBS7 through `pulse`, decided and adapted word by word by the back end.

    `pulse` is a Pulse, or a (freq_hz, response) pair for pulse_from_response. start_phase_ui puts sample 0
    that far after the pulse's transition crossing. `bits`, when given, sets the run to the words that hold
    that many bits. Positive ppm makes the sampling clock fast.
    """
    start = time.process_time()
    if bits is not None:
        words = -(-int(bits) // backend.WORD_BITS)
    if words < 3:
        raise ValueError("a run needs at least three words")
    if not isinstance(pulse, Pulse):
        freq_hz, response = pulse
        pulse = pulse_from_response(freq_hz, response, ui_s=ui_s)
    rng = np.random.default_rng(seed)
    origin = pulse.crossing_offset()
    margin = float(np.ceil(pulse.stop_ui - pulse.start_ui)) + 2.0
    total_samples = words * backend.WORD_SAMPLES
    bit_count = int(margin + total_samples * 0.5 * (1.0 + abs(ppm) * 1e-6) + sj_uipp + 64)
    sent = prbs7(bit_count)

    engine = backend.Backend(mu_shift=mu_shift, save_shift=save_shift, latency=latency,
                             adapt_position=adapt_position, freeze=freeze, phase_offset=phase_offset,
                             alpha_init=alpha_init, s_ave_init=s_ave_init)
    alpha_trace = np.zeros((words, backend.BINS))
    s_ave_trace = np.zeros(words)
    counts = np.zeros(words, dtype=np.int32)
    crossings = np.zeros(words, dtype=np.int32)
    decisions, bit_word, phase_error, y_values, samples = [], [], [], [], []
    step = 0.5 / (1.0 + ppm * 1e-6)
    previous = 1

    for chunk_start in range(0, words, chunk_words):
        chunk = min(chunk_words, words - chunk_start)
        first = chunk_start * backend.WORD_SAMPLES
        count = chunk * backend.WORD_SAMPLES
        tau = sample_times(count, first, ppm, sj_uipp, sj_freq_hz, ui_s, start_phase_ui + origin, margin)
        if rj_ui_rms > 0:
            tau = tau + rng.normal(0.0, rj_ui_rms, count)
        values = waveform(sent, pulse, tau)
        if noise_mv_rms > 0:
            values = values + rng.normal(0.0, noise_mv_rms, count)
        x = quantise(values, thresholds_mv, first)
        samples.append(x)

        for offset in range(chunk):
            word_index = chunk_start + offset
            word = engine.process(x[offset * backend.WORD_SAMPLES:(offset + 1) * backend.WORD_SAMPLES])
            alpha_trace[word_index] = backend.coefficient_mv(word.alpha)
            s_ave_trace[word_index] = backend.coefficient_mv(word.s_ave)
            counts[word_index] = word.count
            crossings[word_index] = word.crossings
            decisions.append(word.decision)
            bit_word.append(np.full(word.count, word_index, dtype=np.int32))
            y_values.append(eye_values(word, previous))
            previous = int(word.decision[-1])

            position = word_index * backend.WORD_SAMPLES + word.centre / 64.0
            true_tau = (margin + start_phase_ui + origin + position * step
                        - 0.5 * sj_uipp * np.sin(2.0 * np.pi * sj_freq_hz * position * step * ui_s))
            relative = true_tau - origin - 0.5
            phase_error.append(relative - np.round(relative))

    alpha, s_ave = engine.coefficients()
    engine.close()
    decisions = np.concatenate(decisions)
    bit_word = np.concatenate(bit_word)
    skip = int(np.count_nonzero(bit_word < skip_words))
    lag, errors = align(decisions, sent, skip=skip, max_lag=int(margin) + 2 * 129)
    phase_error = np.concatenate(phase_error)
    return LinkResult(
        alpha_mv=alpha_trace, s_ave_mv=s_ave_trace,
        final_alpha_mv=backend.coefficient_mv(alpha), final_s_ave_mv=float(backend.coefficient_mv(s_ave)),
        final_alpha=alpha, final_s_ave=s_ave, decisions=decisions, bit_word=bit_word,
        phase_error_ui=phase_error, phase_bias_ui=float(phase_error[skip:].mean()),
        y_mv=np.concatenate(y_values), errors=errors, bits_compared=int(decisions.size - skip), lag=lag, counts=counts, crossings=crossings, words=words,
        cpu_s=time.process_time() - start,
        samples=np.concatenate(samples).reshape(words, backend.WORD_SAMPLES))


# DECISION OF CAPTURED CODES
def eye_values(word, previous=1):
    """y[n] = u[n] - d[n-1] A[n] in mV, previous being the carry-in bit."""
    d = word.decision.astype(np.int64)
    previous_bits = np.concatenate([[previous], d[:-1]])
    y = word.u.astype(np.int64) - previous_bits * word.a.astype(np.int64)
    return y / float(1 << backend.EYE_FRAC) * backend.UNIT_MV


def inner_eye(decisions, y_mv):
    """Lowest y among ones less highest y among zeros, mV."""
    return measure.inner_eye(y_mv, decisions)


def decide_codes(codes, alpha_mv, s_ave_mv, adapt=False, mu_shift=8, save_shift=10, latency=7,
                 adapt_position=16, phase_offset=0):
    """Decide captured ADC codes (0..7, sample m from ADC m mod 4) with given coefficients.

    Returns the decisions (+1 or -1) and their decision values y in mV.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.size % backend.WORD_SAMPLES:
        raise ValueError(f"codes must be whole words of {backend.WORD_SAMPLES} samples")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > 7:
        raise ValueError("codes must be integers 0..7")
    alpha = np.array([backend.to_coefficient(v) for v in np.asarray(alpha_mv, dtype=float)])
    engine = backend.Backend(mu_shift=mu_shift, save_shift=save_shift, latency=latency,
                             adapt_position=adapt_position, freeze=not adapt, phase_offset=phase_offset,
                             alpha_init=alpha, s_ave_init=backend.to_coefficient(s_ave_mv))
    x = 2 * codes.astype(np.int64) - 7
    decisions, y_values = [], []
    previous = 1
    for start in range(0, x.size, backend.WORD_SAMPLES):
        word = engine.process(x[start:start + backend.WORD_SAMPLES])
        decisions.append(word.decision)
        y_values.append(eye_values(word, previous))
        previous = int(word.decision[-1])
    engine.close()
    decisions = np.concatenate(decisions)
    y_mv = np.concatenate(y_values)
    return decisions, y_mv
