import ctypes
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from kresta import channel, measure

LIBRARY_PATH = Path(__file__).resolve().parent.parent / "build" / "model" / "libkresta_ami.so"
ROOT_NAME = "kresta_ami"

UI_S = 62.5e-12
SAMPLES_PER_UI = 32
ROW_UI = 160
LSB_MV = 50.0
WORD_S = 128 * UI_S
DRIVER_STEP_V = 0.8             # open-circuit differential step, each polarity
PAD_F = 150e-15
SOURCE_OHMS = 50.0
MIN_RJ_PS = 0.5
BINS = 8
OUTPUT_DELAY_UI = 136           # decision-point wave behind its decisions

BACK_END = {"mu_shift": 8, "save_shift": 10, "latency": 7, "adapt_position": 16}

# The encoder's code-error rate a sample has not been measured on the encoder in the lane, so the
# BER estimate carries it as zero.
CODE_ERROR_PER_SAMPLE = 0.0


class AmiError(RuntimeError):
    pass


@dataclass
class Corner:
    """Block measurements that the model takes at one corner."""

    frequency: np.ndarray           # Hz, front-end ac sweep
    response: np.ndarray            # ADC 0 input over pad voltage, differential
    thresholds_mv: np.ndarray       # 4 x 7
    noise_mv: float                 # rms at the ADC input
    rj_ps: float = MIN_RJ_PS
    term_ohms: float = 50.0         # input resistance a side
    cin_f: float = 0.0              # input capacitance a side, pad excluded
    ladder: np.ndarray = None       # 4 x 7 x frequencies, each comparator input over ADC 0's input

    def check(self):
        thresholds = np.asarray(self.thresholds_mv, dtype=float)
        if thresholds.shape != (4, 7) or not np.all(np.isfinite(thresholds)):
            raise AmiError("thresholds must be 4 x 7 finite values in mV")
        if np.any(np.diff(thresholds, axis=1) <= 0):
            raise AmiError("each ADC's thresholds must rise")
        frequency = np.asarray(self.frequency, dtype=float)
        response = np.asarray(self.response, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 20:
            raise AmiError("front-end response needs matching frequency and value arrays")
        if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(response)):
            raise AmiError("front-end response must be finite on a rising grid")
        if not (np.isfinite(self.noise_mv) and self.noise_mv >= 0):
            raise AmiError("noise must be a finite non-negative rms value")
        if not (np.isfinite(self.rj_ps) and self.rj_ps >= MIN_RJ_PS):
            raise AmiError(f"random jitter must be at least {MIN_RJ_PS} ps rms")
        if not (self.term_ohms > 0 and self.cin_f >= 0):
            raise AmiError("input termination and capacitance must be positive")
        if self.ladder is not None:
            ladder = np.asarray(self.ladder, dtype=complex)
            if ladder.shape != (4, 7, frequency.size) or not np.all(np.isfinite(ladder)):
                raise AmiError("ladder responses must be 4 x 7 finite values at each front-end frequency")


# FRONT END FIT
def fit_front_end(frequency, response, real_poles=2, complex_poles=6, limit=0.02):
    """Vector fit of the front end's transfer function, returned as poles, residues and a constant."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=response.reshape(-1, 1, 1), z0=50)
    fitter = VectorFitting(network)
    fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, fit_proportional=False,
                      fit_constant=True)
    poles = np.asarray(fitter.poles)
    residues = np.asarray(fitter.residues)[0]
    constant = float(np.asarray(fitter.constant_coeff)[0])
    fitted = evaluate_fit(poles, residues, constant, frequency)
    error = float(np.sqrt(np.mean(np.abs(fitted - response) ** 2)) / np.max(np.abs(response)))
    if not np.isfinite(error) or error > limit:
        raise AmiError(f"front-end fit error {error:.3f} of the peak, above {limit}")
    if np.any(poles.real >= 0):
        raise AmiError("front-end fit has an unstable pole")
    return {"poles": poles, "residues": residues, "constant": constant, "error": error}


LADDER_REAL_POLES = 2
LADDER_COMPLEX_POLES = 1
LADDER_FIT_LIMIT = 1e-3


def fit_ladder(frequency, ladder):
    """Fits of each comparator input over the ADC input (4 x 7), scaled to unit gain at DC.

    The thresholds are measured at the ADC input with the input held, so a comparator's filter
    must pass DC unchanged. Identical responses share one fit, and a flat one needs no poles.
    """
    ladder = np.asarray(ladder, dtype=complex)
    fits, done = [], {}
    for response in ladder.reshape(-1, ladder.shape[-1]):
        key = response.tobytes()
        if key not in done and np.max(np.abs(response - response[0])) <= 1e-9 * abs(response[0]):
            done[key] = {"poles": np.zeros(0, dtype=complex), "residues": np.zeros(0, dtype=complex),
                         "constant": 1.0, "error": 0.0}
        if key not in done:
            fit = fit_front_end(frequency, response, real_poles=LADDER_REAL_POLES,
                                complex_poles=LADDER_COMPLEX_POLES, limit=LADDER_FIT_LIMIT)
            dc = evaluate_fit(fit["poles"], fit["residues"], fit["constant"], [0.0])[0].real
            if not 0.5 < dc < 2.0:
                raise AmiError(f"a ladder tap's fitted DC gain is {dc:.3f}")
            done[key] = {"poles": fit["poles"], "residues": fit["residues"] / dc, "constant": fit["constant"] / dc,
                         "error": fit["error"]}
        fits.append(done[key])
    return fits


# A fit with fewer poles than the others is padded with this pole at zero residue.
PADDING_POLE = -2 * np.pi * 1e12


def ladder_parameters(fits):
    """The ladder_* leaves of the parameter tree, ADC by ADC and threshold by threshold."""
    kept = [(np.asarray(fit["poles"])[np.asarray(fit["poles"]).imag >= 0],
             np.asarray(fit["residues"])[np.asarray(fit["poles"]).imag >= 0]) for fit in fits]
    order = max(poles.size for poles, _ in kept)
    poles = np.concatenate([np.concatenate([p, np.full(order - p.size, PADDING_POLE)]) for p, _ in kept])
    residues = np.concatenate([np.concatenate([r, np.zeros(order - r.size)]) for _, r in kept])
    return {
        "ladder_order": int(order),
        "ladder_pole_re": [float(v) for v in poles.real],
        "ladder_pole_im": [float(v) for v in poles.imag],
        "ladder_residue_re": [float(v) for v in residues.real],
        "ladder_residue_im": [float(v) for v in residues.imag],
        "ladder_constant": [float(fit["constant"]) for fit in fits],
    }


def evaluate_fit(poles, residues, constant, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.full(s.shape, constant, dtype=complex)
    for pole, residue in zip(poles, residues):
        value += residue / (s - pole)
        if pole.imag > 0:
            value += np.conj(residue) / (s - np.conj(pole))
    return value


# CHANNEL
def channel_impulse(name, corner, step=UI_S / SAMPLES_PER_UI, points=ROW_UI * SAMPLES_PER_UI,
                    edge_s=channel.EDGE_TIME):
    """Discrete impulse from the driver's open-circuit voltage to the receiver's pad voltage.

    The line is one side of the uncoupled pair with its two pads, driven through 50 ohm and loaded by
    the receiver's own input (termination and input capacitance), so the differential ratio is the
    same as one side's.
    """
    if name not in channel.CHANNELS:
        raise AmiError(f"unknown channel {name}")
    frequency = np.fft.rfftfreq(points, step)
    grid = frequency.copy()
    grid[0] = 1e6
    line = channel.CHANNELS[name].network(grid).a
    omega = 2 * np.pi * grid
    pad = np.zeros((grid.size, 2, 2), dtype=complex)
    pad[:, 0, 0] = pad[:, 1, 1] = 1.0
    pad[:, 1, 0] = 1j * omega * PAD_F
    source = np.zeros_like(pad)
    source[:, 0, 0] = source[:, 1, 1] = 1.0
    source[:, 0, 1] = SOURCE_OHMS
    total = source @ pad @ line @ pad
    load = 1.0 / (1.0 / corner.term_ohms + 1j * omega * corner.cin_f)
    ratio = 1.0 / (total[:, 0, 0] + total[:, 0, 1] / load)
    ratio[0] = ratio[0].real
    ratio *= np.sinc(frequency * edge_s)
    return np.fft.irfft(ratio, n=points)


# PARAMETERS
def ami_parameters(corner, fit, ppm=200.0, sj_uipp=0.0, sj_freq_hz=10e6, seed=1, start_ui=0.25, preset_mv=None,
                   s_ave_mv=None, freeze=False, rj_ps=None, ladder_fit=None, **back_end):
    """The AMI_Init parameter tree for one corner.

    rj_ps replaces the corner's random jitter only where a run must match a jitter-free
    simulation. A preset needs both the eight coefficients and S_AVE. A corner with ladder
    responses gets their fits (ladder_fit, or fitted here).
    """
    corner.check()
    settings = dict(BACK_END, **back_end)
    if rj_ps is None:
        rj_ps = corner.rj_ps
    if not (np.isfinite(rj_ps) and rj_ps >= 0):
        raise AmiError("random jitter must be finite and non-negative")
    preset = {}
    if preset_mv is not None or s_ave_mv is not None:
        alpha = np.asarray(preset_mv if preset_mv is not None else [], dtype=float)
        if alpha.shape != (BINS,) or s_ave_mv is None or not np.all(np.isfinite(alpha)) \
                or not np.isfinite(s_ave_mv):
            raise AmiError("a preset needs eight finite coefficients and a finite S_AVE")
        preset = {"alpha_preset_mv": [float(v) for v in alpha], "s_ave_preset_mv": float(s_ave_mv)}
    ladder = {}
    if corner.ladder is not None:
        ladder = ladder_parameters(ladder_fit if ladder_fit is not None else fit_ladder(corner.frequency,
                                                                                       corner.ladder))
    thresholds = np.asarray(corner.thresholds_mv, dtype=float).reshape(-1)
    keep = np.asarray(fit["poles"]).imag >= 0
    poles = np.asarray(fit["poles"])[keep]
    residues = np.asarray(fit["residues"])[keep]
    return {
        "root_name": ROOT_NAME,
        "fe_pole_re": [float(v) for v in poles.real],
        "fe_pole_im": [float(v) for v in poles.imag],
        "fe_residue_re": [float(v) for v in residues.real],
        "fe_residue_im": [float(v) for v in residues.imag],
        "fe_constant": float(fit["constant"]),
        "thresholds_mv": [float(v) for v in thresholds],
        "noise_mv": float(corner.noise_mv),
        "rj_ps": float(rj_ps),
        "ppm": float(ppm),
        "sj_uipp": float(sj_uipp),
        "sj_freq_hz": float(sj_freq_hz),
        "start_ui": float(start_ui),
        "seed": int(seed),
        **{key: int(value) for key, value in settings.items()},
        **preset,
        "freeze": int(bool(freeze)),
        **ladder,
    }


class RunConfig(ctypes.Structure):
    _fields_ = [
        ("words", ctypes.c_int32),
        ("ppm", ctypes.c_double),
        ("sj_uipp", ctypes.c_double),
        ("sj_freq_hz", ctypes.c_double),
        ("start_ui", ctypes.c_double),
        ("amplitude_v", ctypes.c_double),
        ("seed", ctypes.c_uint64),
        ("mu_shift", ctypes.c_int32),
        ("preset", ctypes.c_int32),
        ("alpha_mv", ctypes.c_double * BINS),
        ("s_ave_mv", ctypes.c_double),
        ("phase_offset", ctypes.c_int32),
    ]


class RunResult(ctypes.Structure):
    _fields_ = [
        ("alpha_mv", ctypes.POINTER(ctypes.c_double)),
        ("s_ave_mv", ctypes.POINTER(ctypes.c_double)),
        ("bits", ctypes.POINTER(ctypes.c_int32)),
        ("errors", ctypes.POINTER(ctypes.c_int32)),
        ("p_wrong", ctypes.POINTER(ctypes.c_double)),
        ("phase_error_ui", ctypes.POINTER(ctypes.c_double)),
    ]


@dataclass
class Run:
    ppm: float
    alpha_mv: np.ndarray            # words x 8
    s_ave_mv: np.ndarray
    bits: np.ndarray
    errors: np.ndarray
    p_wrong: np.ndarray
    phase_error_ui: np.ndarray

    @property
    def times_us(self):
        """End of each word in us, on the sampling clock."""
        return (np.arange(self.bits.size) + 1) * WORD_S / (1 + self.ppm * 1e-6) * 1e6


class Model:
    """libkresta_ami.so loaded through pyibis-ami, set up for one corner and channel."""

    def __init__(self, corner, channel_name="ch14", fit=None, library=LIBRARY_PATH, impulse=None, ladder_fit=None,
                 **settings):
        if not Path(library).is_file():
            raise AmiError(f"{library} is missing; build it with `make lib`")
        self.corner = corner
        self.fit = fit if fit is not None else fit_front_end(corner.frequency, corner.response)
        if ladder_fit is None and corner.ladder is not None:
            ladder_fit = fit_ladder(corner.frequency, corner.ladder)
        self.ladder_fit = ladder_fit
        self.parameters = ami_parameters(corner, self.fit, ladder_fit=ladder_fit, **settings)
        self.impulse = channel_impulse(channel_name, corner) if impulse is None else np.asarray(impulse, dtype=float)
        self.ami = AMIModel(str(library))
        initializer = AMIModelInitializer(self.parameters)
        initializer.sample_interval = UI_S / SAMPLES_PER_UI
        initializer.bit_time = UI_S
        initializer.channel_response = list(self.impulse)
        self.ami.initialize(initializer)
        if not self.handle:
            raise AmiError(f"AMI_Init refused the parameters: {self.ami.msg}")
        self.library = ctypes.CDLL(str(library))
        self.library.kr_ami_run.argtypes = [ctypes.c_void_p, ctypes.POINTER(RunConfig), ctypes.POINTER(RunResult)]
        self.library.kr_ami_run.restype = ctypes.c_int
        self.library.kr_ami_pulse.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_double), ctypes.c_int32]
        self.library.kr_ami_pulse.restype = ctypes.c_int32
        self.library.kr_ami_level_pulse.argtypes = [ctypes.c_void_p, ctypes.c_int32, ctypes.c_int32,
                                                    ctypes.POINTER(ctypes.c_double), ctypes.c_int32]
        self.library.kr_ami_level_pulse.restype = ctypes.c_int32
        self.library.kr_ami_pulse_start.argtypes = [ctypes.c_void_p]
        self.library.kr_ami_pulse_start.restype = ctypes.c_int32
        self.library.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long,
                                             ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_char_p),
                                             ctypes.c_void_p]
        self.library.AMI_GetWave.restype = ctypes.c_long

    @property
    def handle(self):
        return ctypes.cast(self.ami._ami_mem_handle, ctypes.c_void_p).value

    def pulse_mv(self):
        """The pulse that long runs use, mV at the ADC input, SAMPLES_PER_UI points a UI."""
        count = self.library.kr_ami_pulse(self.handle, None, 0)
        values = (ctypes.c_double * count)()
        self.library.kr_ami_pulse(self.handle, values, count)
        return np.array(values[:]) * DRIVER_STEP_V * 1e3

    def level_pulse_mv(self, adc, level):
        """One comparator's pulse, on the points of pulse_mv, in mV referred to the ADC input."""
        count = self.library.kr_ami_level_pulse(self.handle, adc, level, None, 0)
        if count < 0:
            raise AmiError(f"no comparator {level} in ADC {adc}")
        values = (ctypes.c_double * count)()
        self.library.kr_ami_level_pulse(self.handle, adc, level, values, count)
        return np.array(values[:]) * DRIVER_STEP_V * 1e3

    def crossing_ui(self):
        """Where an isolated transition of the drive's first bit crosses zero at the ADC input, in UI
        from the start of the wave."""
        from kresta.linkmodel import Pulse
        pulse = Pulse(self.pulse_mv(), SAMPLES_PER_UI, 0.0)
        return self.library.kr_ami_pulse_start(self.handle) / SAMPLES_PER_UI + pulse.crossing_offset()

    def run(self, words, ppm, sj_uipp=0.0, sj_freq_hz=10e6, start_ui=0.25, seed=1, preset_mv=None,
            s_ave_mv=None, mu_shift=None, phase_offset_ui=0.0):
        config = RunConfig()
        config.words = int(words)
        config.ppm = float(ppm)
        config.sj_uipp = float(sj_uipp)
        config.sj_freq_hz = float(sj_freq_hz)
        config.start_ui = float(start_ui)
        config.amplitude_v = DRIVER_STEP_V
        config.seed = int(seed)
        config.mu_shift = int(self.parameters["mu_shift"] if mu_shift is None else mu_shift)
        config.phase_offset = int(round(phase_offset_ui * 1024))
        if preset_mv is not None:
            preset = np.asarray(preset_mv, dtype=float)
            if preset.shape != (BINS,):
                raise AmiError("a preset needs eight coefficients")
            config.preset = 1
            for index, value in enumerate(preset):
                config.alpha_mv[index] = value
            config.s_ave_mv = 100.0 if s_ave_mv is None else float(s_ave_mv)
        arrays = {
            "alpha_mv": np.zeros(words * BINS), "s_ave_mv": np.zeros(words),
            "bits": np.zeros(words, dtype=np.int32), "errors": np.zeros(words, dtype=np.int32),
            "p_wrong": np.zeros(words), "phase_error_ui": np.zeros(words),
        }
        result = RunResult()
        for name, array in arrays.items():
            kind = ctypes.c_int32 if array.dtype == np.int32 else ctypes.c_double
            setattr(result, name, array.ctypes.data_as(ctypes.POINTER(kind)))
        status = self.library.kr_ami_run(self.handle, ctypes.byref(config), ctypes.byref(result))
        if status != 0:
            raise AmiError(f"kr_ami_run returned {status}")
        return Run(ppm=float(ppm), alpha_mv=arrays["alpha_mv"].reshape(words, BINS), s_ave_mv=arrays["s_ave_mv"],
                   bits=arrays["bits"], errors=arrays["errors"], p_wrong=arrays["p_wrong"],
                   phase_error_ui=arrays["phase_error_ui"])

    def get_wave(self, wave, bits_per_call=128):
        """AMI_GetWave over a whole wave, in calls of bits_per_call UI: the decision-point wave and the
        clock times, each call's list ended by -1 as the model writes it."""
        wave = np.asarray(wave, dtype=float)
        chunk = bits_per_call * SAMPLES_PER_UI
        output = np.empty_like(wave)
        clocks = []
        buffer = (ctypes.c_double * (bits_per_call + 8))()
        parameters = ctypes.c_char_p()
        for start in range(0, wave.size, chunk):
            # AMI_GetWave writes its output over its input, so each call gets a copy
            piece = np.array(wave[start:start + chunk], dtype=float, copy=True)
            status = self.library.AMI_GetWave(piece.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), piece.size,
                                              buffer, ctypes.byref(parameters), ctypes.c_void_p(self.handle))
            if status != 1:
                raise AmiError("AMI_GetWave failed")
            output[start:start + piece.size] = piece
            for value in buffer:
                if value < 0:
                    break
                clocks.append(value)
        return output, np.array(clocks)

    def close(self):
        self.ami = None


# CONVERGENCE
def convergence(times_us, alpha_mv, final_mv=None, band_mv=LSB_MV, hold_us=80.0):
    """Last time any coefficient lies outside band_mv of its final value.

    The final value is the mean over the last hold_us unless given. Returns (time_us, held, final_mv);
    held is False when the band is broken inside the last hold_us, and the time is then the run length.
    """
    times = np.asarray(times_us, dtype=float)
    alpha = np.asarray(alpha_mv, dtype=float)
    if alpha.ndim != 2 or times.ndim != 1 or alpha.shape[0] != times.size or times.size < 2:
        raise ValueError("coefficient trace must be words x bins with one time a word")
    if not (np.all(np.isfinite(alpha)) and np.all(np.isfinite(times))) or np.any(np.diff(times) <= 0):
        raise ValueError("coefficient trace and times must be finite, times rising")
    if times[-1] <= hold_us:
        raise ValueError(f"a run of {times[-1]:.1f} us is too short to judge a {hold_us} us hold")
    tail = times > times[-1] - hold_us
    final = alpha[tail].mean(axis=0) if final_mv is None else np.asarray(final_mv, dtype=float)
    outside = np.any(np.abs(alpha - final) > band_mv, axis=1)
    if np.any(outside & tail):
        return float(times[-1]), False, final
    if not np.any(outside):
        return 0.0, True, final
    return float(times[np.nonzero(outside)[0][-1]]), True, final


def settle_pair(runs, presets, band_mv=LSB_MV, hold_us=80.0, agree_mv=LSB_MV / 2):
    """Two runs from presets on either side, timed against their common final values.

    Returns (time_us, ok, note). Both runs must reach finals within agree_mv of each other, every
    coefficient of each preset must start more than band_mv from the common final, and each run must
    hold its band over the last hold_us.
    """
    finals = []
    for run in runs:
        _, _, final = convergence(run.times_us, run.alpha_mv, band_mv=band_mv, hold_us=hold_us)
        finals.append(final)
    spread = float(np.max(np.abs(finals[0] - finals[1])))
    common = (finals[0] + finals[1]) / 2
    worst, ok, notes = 0.0, True, []
    if spread > agree_mv:
        ok = False
        notes.append(f"finals differ by {spread:.1f} mV")
    for run, preset in zip(runs, presets):
        distance = float(np.min(np.abs(np.asarray(preset) - common)))
        if distance <= band_mv:
            ok = False
            notes.append(f"a preset starts only {distance:.1f} mV from the final")
        time_us, held, _ = convergence(run.times_us, run.alpha_mv, final_mv=common, band_mv=band_mv,
                                       hold_us=hold_us)
        worst = max(worst, time_us)
        if not held:
            ok = False
            notes.append(f"band not held over the last {hold_us:g} us")
    return worst, ok, "; ".join(notes)


def preset_pair(expected_mv, offset_mv=1.5 * LSB_MV, limit_mv=195.0):
    """Presets offset_mv above and below the expected coefficients, inside the coefficient range."""
    expected = np.asarray(expected_mv, dtype=float)
    return np.clip(expected + offset_mv, -limit_mv, limit_mv), np.clip(expected - offset_mv, -limit_mv, limit_mv)


def expected_coefficients(pulse_mv, per_ui=SAMPLES_PER_UI):
    """Coefficients that the adaptation settles to on this pulse, bin by bin.

    Bin i's early sample sits (56 - 16 i)/128 UI before the bit centre and its late sample half a UI
    after that. The late sample adapts whatever the bit before, so it settles to h1. The early sample
    adapts only on a transition, so it settles to h1 - h0 + D, with D the desired waveform scaled
    from the nearer sample. S_AVE is taken as the mean main cursor of the nearer samples.
    """
    from kresta.linkmodel import Pulse
    pulse = Pulse(np.asarray(pulse_mv, dtype=float), per_ui, 0.0)

    def triangle(p):
        return 1.0 - abs(2.0 * p - 1.0)

    fractions = [56 - 16 * i for i in range(4)]
    early = [0.5 - f / 128 for f in fractions]
    late = [0.5 + (64 - f) / 128 for f in fractions]
    near = [lp if f >= 32 else ep for f, ep, lp in zip(fractions, early, late)]
    s_ave = np.mean([pulse.cursors(p)[0] for p in near])
    coefficients = []
    for early_phase, near_phase in zip(early, near):
        h0, h1 = pulse.cursors(early_phase)
        coefficients.append(h1 - h0 + s_ave * triangle(early_phase) / triangle(near_phase))
    coefficients += [pulse.cursors(lp)[1] for lp in late]
    return np.array(coefficients)


# BER
def ber_estimate(run, after_us):
    """Estimated BER from a run's per-decision error probabilities after after_us.

    The sum assumes the previous decision right, so it is doubled to bound DFE error propagation,
    and each decision's two samples add the encoder's code-error rate.
    """
    keep = run.times_us > after_us
    bits = int(run.bits[keep].sum())
    if bits == 0:
        raise ValueError("no decisions after convergence")
    mean = float(run.p_wrong[keep].sum()) / bits
    return 2.0 * (mean + 2.0 * CODE_ERROR_PER_SAMPLE), bits


BER_FLOOR = 1e-30


def ber_exponent(ber, floor=BER_FLOOR):
    """-log10 of an estimate. Terms under about 2e-33 are left out of the sum, so an estimate under
    floor reads as the floor."""
    if not np.isfinite(ber) or ber < 0:
        raise ValueError("BER estimate must be finite and non-negative")
    return float(-np.log10(max(ber, floor)))


def errors_after(run, after_us):
    keep = run.times_us > after_us
    return int(run.errors[keep].sum()), int(run.bits[keep].sum())


# AMI EYE
def decisions_from_wave(output, clock_times, step=UI_S / SAMPLES_PER_UI):
    """Decision values read at each clock time plus half a UI."""
    index = np.floor((np.asarray(clock_times) + UI_S / 2) / step + 1e-6).astype(np.int64)
    index = index[index < len(output)]
    return np.asarray(output)[index]


SETTLE_US = 240.0
HOLD_US = 80.0


def settled_coefficients(model, ppm, sj_uipp=0.0, seed=1, run_us=SETTLE_US, hold_us=HOLD_US):
    """The model's own final coefficients and S_AVE at this offset and jitter, from zero.

    Returns (alpha_mv, s_ave_mv, converge_us), the finals as means over the run's last hold_us.
    A run whose band is broken in that time did not converge and fails.
    """
    words = int(round(run_us * 1e-6 / WORD_S))
    run = model.run(words, ppm, sj_uipp=sj_uipp, seed=seed)
    settled, held, final = convergence(run.times_us, run.alpha_mv, hold_us=hold_us)
    if not held:
        raise AmiError(f"the model did not converge at {ppm:+g} ppm within {run_us:g} us")
    tail = run.times_us > run.times_us[-1] - hold_us
    return final, float(run.s_ave_mv[tail].mean()), settled


def inner_eye(corner, channel_name="ch14", phase_ui=0.25, bits=4096, ppm=200.0, seed=1, skip_bits=1024, fit=None,
              sj_uipp=0.0):
    """Inner eye of the AMI model through AMI_GetWave after its own convergence.

    The coefficients and S_AVE start at the finals of a run from zero at the same offset and
    jitter, and keep adapting. A PRBS7 at the driver goes through the channel to the pad at
    SAMPLES_PER_UI points a UI, and the first sample falls phase_ui after the eye centre. Each
    decision value after skip_bits is labelled by the bit sent. The count covers at least one UI
    of phase drift, so every offset visits every decision phase.
    Returns the eye (mV), the convergence time of the run from zero (us) and the bits counted.
    """
    from scipy.signal import fftconvolve
    from kresta.linkmodel import prbs7, align
    probe = Model(corner, channel_name, fit=fit, ppm=ppm, seed=seed)
    alpha_mv, s_ave_mv, converge_us = settled_coefficients(probe, ppm, sj_uipp=sj_uipp, seed=seed)
    start = probe.crossing_ui() + 0.5 + phase_ui
    model = Model(corner, channel_name, fit=probe.fit, ladder_fit=probe.ladder_fit, ppm=ppm, seed=seed,
                  start_ui=start, sj_uipp=sj_uipp, preset_mv=alpha_mv, s_ave_mv=s_ave_mv)
    counted = bits if ppm == 0 else max(bits, int(np.ceil(1e6 / abs(ppm))))
    sent = prbs7(skip_bits + counted + OUTPUT_DELAY_UI + 8)
    drive = np.repeat(sent.astype(float) * DRIVER_STEP_V, SAMPLES_PER_UI)
    wave = fftconvolve(drive, model.impulse)[:drive.size]
    output, clocks = model.get_wave(wave)
    y_mv = 1e3 * decisions_from_wave(output, clocks)
    decided = np.where(y_mv >= 0, 1, -1)
    if decided.size <= skip_bits + 127:
        raise AmiError(f"only {decided.size} decisions for {sent.size} bits")
    lag, _ = align(decided, sent, skip=skip_bits, max_lag=sent.size - decided.size)
    labels = sent[lag:lag + decided.size]
    return {"inner_eye_mv": measure.inner_eye(y_mv[skip_bits:], labels[skip_bits:]), "converge_us": converge_us,
            "bits_counted": int(decided.size - skip_bits)}


# LANE AGREEMENT
def pad_impulse(frequency, pad, step=UI_S / SAMPLES_PER_UI, edge_s=channel.EDGE_TIME):
    """Discrete impulse from the driver's open-circuit voltage to the pad voltage, from an ac sweep.

    The sweep must run on a uniform grid from one grid step up, with a step that divides the
    sampling rate into a whole number of points. The response above the sweep is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    pad = np.asarray(pad, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != pad.shape or frequency.size < 20:
        raise AmiError("pad response needs matching frequency and value arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(pad))):
        raise AmiError("pad response must be finite")
    grid_step = frequency[0]
    if not (grid_step > 0 and np.allclose(np.diff(frequency), grid_step, rtol=1e-6)):
        raise AmiError("pad response must lie on a uniform grid starting one step above zero")
    points = 1.0 / (grid_step * step)
    if abs(points - round(points)) > 1e-6 * points or frequency[-1] >= 0.5 / step:
        raise AmiError(f"a {grid_step / 1e6:g} MHz grid does not fit sampling at {step * 1e12:g} ps")
    points = int(round(points))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    # The lowest point's magnitude stands in for DC, because the line's delay has already
    # turned its phase there.
    spectrum[0] = np.abs(pad[0])
    spectrum[1:pad.size + 1] = pad
    spectrum *= np.sinc(np.fft.rfftfreq(points, step) * edge_s)
    return np.fft.irfft(spectrum, n=points)


def lane_eye(frequency, pad, adc, thresholds_mv, alpha_mv, s_ave_mv, sent, first_sample_ui, decided, ppm,
             lead_in, first_adc=0, latency=7, library=LIBRARY_PATH, taps=None, aperture_s=0.0, prime_bits=None,
             prime_samples=0):
    """Inner eye in mV of the AMI model run under a transistor lane's own conditions.

    The channel is the lane's pad voltage over the driver's open-circuit voltage, and the front
    end is a fit of ADC 0's input over the pad voltage, both from the lane's ac sweep. With taps
    (4 x 7 comparator inputs from the same sweep, ADC by ADC) each threshold is decided on its
    own comparator input, fitted over ADC 0's input; without them on the ADC input. The first
    clock edge falls first_sample_ui after the start of bit 0 of sent, on ADC first_adc, and
    every comparator samples aperture_s after its clock edge. The
    coefficients and S_AVE are preset and frozen as in the lane's decision, and the first
    decided values are labelled by the bit sent after the lane's own lead-in and lag search.

    The lane's logic is primed with model words, so the model can be primed the same way: the wave
    then carries prime_bits ahead of bit 0, the model's first prime_samples samples fall on them
    ahead of the lane's first sample, and their decisions are dropped.
    """
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size < 128 or not np.all(np.isin(sent, (0, 1))):
        raise AmiError("sent bits must be at least 128 values of 0 or 1")
    if not (np.isfinite(aperture_s) and abs(aperture_s) < UI_S):
        raise AmiError(f"a comparator aperture of {aperture_s * 1e12:g} ps is not within a UI of its clock edge")
    first_sample_ui = first_sample_ui + aperture_s / UI_S
    if not (np.isfinite(first_sample_ui) and first_sample_ui > 0):
        raise AmiError(f"first sample at {first_sample_ui} UI is not after the data start")
    if int(decided) <= lead_in + 127:
        raise AmiError(f"{decided} decided bits leave too few after a lead-in of {lead_in}")
    if first_adc not in range(4):
        raise AmiError(f"first sample's ADC {first_adc} is not 0 to 3")
    prime_bits = np.zeros(0, dtype=np.int8) if prime_bits is None else np.asarray(prime_bits)
    if prime_bits.ndim != 1 or not np.all(np.isin(prime_bits, (0, 1))):
        raise AmiError("prime bits must be values of 0 or 1")
    prime_samples = int(prime_samples)
    step_ui = 0.5 / (1 + ppm * 1e-6)
    start_ui = prime_bits.size + first_sample_ui - prime_samples * step_ui
    if prime_samples < 0 or prime_samples % 4 or (prime_samples and start_ui <= 0):
        raise AmiError(f"{prime_samples} priming samples do not fit {prime_bits.size} bits ahead of bit 0")
    frequency = np.asarray(frequency, dtype=float)
    pad = np.asarray(pad, dtype=complex)
    adc = np.asarray(adc, dtype=complex)
    impulse = pad_impulse(frequency, pad)
    if adc.shape != pad.shape or not np.all(np.isfinite(adc)) or np.any(pad == 0):
        raise AmiError("the ADC response must be finite and match the pad response, which must not vanish")

    # FRONT END AND CHANNEL
    response = adc / pad
    fit = fit_front_end(frequency, response)
    thresholds = np.roll(np.asarray(thresholds_mv, dtype=float), -first_adc, axis=0)
    ladder = None
    if taps is not None:
        taps = np.asarray(taps, dtype=complex)
        if taps.shape != (4, 7, frequency.size):
            raise AmiError(f"comparator inputs must be 4 x 7 x {frequency.size}, not {taps.shape}")
        ladder = np.roll(taps / adc, -first_adc, axis=0)
    # The transient is noiseless, so the model's noise is zero here. Its random jitter is zero
    # too, below the floor that Corner.check keeps for model figures.
    corner = Corner(frequency=frequency, response=response, thresholds_mv=thresholds, noise_mv=0.0, ladder=ladder)
    model = Model(corner, fit=fit, library=library, impulse=impulse, ppm=ppm, start_ui=start_ui,
                  preset_mv=alpha_mv, s_ave_mv=s_ave_mv, freeze=True, rj_ps=0.0, latency=latency)

    # DRIVE
    # A bit is decided only when its word is complete, and the output lags by OUTPUT_DELAY_UI,
    # so the wave runs on past the sent bits and holds the last one as the lane's source does.
    words = int(np.ceil(decided / 127.0)) + 1
    length_ui = prime_bits.size + first_sample_ui + words * 128 / (1 + ppm * 1e-6) + OUTPUT_DELAY_UI + 4
    carried = np.concatenate([prime_bits, sent])
    held = np.full(max(0, int(np.ceil(length_ui)) - carried.size), sent[-1])
    levels = (2.0 * np.concatenate([carried, held]) - 1.0) * DRIVER_STEP_V
    drive = np.repeat(levels, SAMPLES_PER_UI)
    # A boundary point takes the mean of its two bits, which centres each edge on its boundary
    # as in the lane's source (idle at zero before bit 0).
    drive[::SAMPLES_PER_UI] = (levels + np.concatenate([[0.0], levels[:-1]])) / 2
    from scipy.signal import fftconvolve
    wave = fftconvolve(drive, model.impulse)[:drive.size]

    # DECISIONS
    output, clocks = model.get_wave(wave)
    y_mv = 1e3 * decisions_from_wave(output, clocks)

    # A word decides the bits centred from one sample ahead of its first sample, so the priming's
    # decisions are those centred ahead of the sample before the lane's first.
    instants = clocks[:y_mv.size] - (OUTPUT_DELAY_UI - 0.5) * UI_S
    boundary = (start_ui + (prime_samples - 1) * step_ui) * UI_S
    y_mv = y_mv[instants >= boundary - 1e-3 * UI_S] if prime_samples else y_mv
    if y_mv.size < decided:
        raise AmiError(f"the model decided {y_mv.size} bits, fewer than the lane's {decided}")
    y_mv = y_mv[:int(decided)]
    decisions = np.where(y_mv >= 0, 1, -1)
    try:
        compared = measure.compare_with_sent(decisions, y_mv, sent, lead_in)
    except ValueError as error:
        raise AmiError(f"AMI decisions not matched to the sent bits: {error}") from None
    model.close()
    return {"inner_eye_mv": compared["inner_eye_mv"], "errors": compared["errors"], "lag": compared["lag"],
            "bits_counted": compared["bits_counted"], "fit_error": fit["error"]}


def eye_error_pct(ami_mv, transistor_mv):
    """Distance of the AMI eye from the transistor eye, in percent of the transistor eye."""
    if not (np.isfinite(ami_mv) and np.isfinite(transistor_mv)):
        raise AmiError("both eyes must be finite")
    if transistor_mv <= 0:
        raise AmiError(f"the transistor eye is closed ({transistor_mv:.2f} mV), so there is no height to compare")
    return 100.0 * abs(ami_mv - transistor_mv) / abs(transistor_mv)
