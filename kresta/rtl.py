import ctypes
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kresta import backend

LIBRARY_PATH = Path(__file__).resolve().parent.parent / "build" / "rtl" / "libkresta_rtl.so"

# REGISTER MAP
CONTROL = 0x00
COMMAND = 0x04
STATUS = 0x08
PHASE = 0x0C
S_AVE = 0x10
SHIFTS = 0x14
PHASE_OFFSET = 0x18
MIN_CROSSINGS = 0x1C
ALPHA = 0x20
PRBS_ERRORS = 0x40
PRBS_BITS_LOW = 0x44
PRBS_BITS_HIGH = 0x48
ACQUIRE_TIMEOUT = 0x4C
ADAPT_TIMEOUT = 0x50
CROSSING_LIMITS = 0x54
ADAPT_WINDOW = 0x58
STEP_LIMIT = 0x5C
EYE_LIMIT = 0x60
SLOW_CROSSINGS = 0x64

ENABLE = 1
FREEZE = 2
POLARITY = 4
OVERRIDE_LOAD = 1
RESTART = 2
COUNTER_CLEAR = 4

STATES = ("RESET", "ACQUIRE", "ADAPT", "LOCKED", "NO_SIGNAL", "ADAPT_FAIL")


class RtlError(RuntimeError):
    pass


class WordOut(ctypes.Structure):
    _fields_ = [
        ("count", ctypes.c_int32),
        ("decision", ctypes.c_int8 * backend.MAX_BITS),
        ("phi", ctypes.c_int32 * backend.QUARTERS),
        ("mean_phase", ctypes.c_int32),
        ("slope", ctypes.c_int32),
        ("crossings", ctypes.c_int32),
        ("alpha", ctypes.c_int32 * backend.BINS),
        ("s_ave", ctypes.c_int32),
        ("early_updates", ctypes.c_int32),
        ("late_updates", ctypes.c_int32),
        ("bin_updates", ctypes.c_int32 * backend.BINS),
        ("eye", ctypes.c_int32),
        ("state", ctypes.c_int32),
        ("trained", ctypes.c_int32),
    ]


@dataclass
class Word:
    count: int
    decision: np.ndarray
    phi: np.ndarray
    mean_phase: int
    slope: int
    crossings: int
    alpha: np.ndarray
    s_ave: int
    early_updates: int
    late_updates: int
    bin_updates: np.ndarray
    eye: int
    state: int
    trained: int


_library = None


def library():
    global _library
    if _library is not None:
        return _library
    if not LIBRARY_PATH.is_file():
        raise RtlError(f"{LIBRARY_PATH} is missing; build it with `make rtl` from the repository root")
    lib = ctypes.CDLL(str(LIBRARY_PATH))
    lib.krh_create.argtypes = []
    lib.krh_create.restype = ctypes.c_void_p
    lib.krh_destroy.argtypes = [ctypes.c_void_p]
    lib.krh_destroy.restype = None
    lib.krh_reset.argtypes = [ctypes.c_void_p]
    lib.krh_reset.restype = None
    lib.krh_write.argtypes = [ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32]
    lib.krh_write.restype = None
    lib.krh_read.argtypes = [ctypes.c_void_p, ctypes.c_uint32]
    lib.krh_read.restype = ctypes.c_uint32
    lib.krh_run.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint8), ctypes.c_int32, ctypes.c_uint32,
                            ctypes.POINTER(WordOut)]
    lib.krh_run.restype = ctypes.c_int
    lib.krh_state.argtypes = [ctypes.c_void_p]
    lib.krh_state.restype = ctypes.c_int
    _library = lib
    return lib


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def samples_to_codes(x):
    """Odd samples -7..7 (a whole number of words) to ADC codes 0..7."""
    array = np.asarray(x)
    if array.ndim == 1:
        array = array.reshape(-1, backend.WORD_SAMPLES) if array.size % backend.WORD_SAMPLES == 0 else array
    if array.ndim != 2 or array.shape[1] != backend.WORD_SAMPLES or array.shape[0] < 2:
        raise ValueError(f"need at least two words of {backend.WORD_SAMPLES} samples")
    for row in array:
        backend.check_samples(row)
    return np.ascontiguousarray((array.astype(np.int64) + 7) // 2, dtype=np.uint8)


class Rtl:
    """kr_top built by Verilator, driven through its 250 MHz inputs and its APB port."""

    def __init__(self):
        self._lib = library()
        self._handle = self._lib.krh_create()
        if not self._handle:
            raise RtlError("could not create the Verilator model")
        self.control = 0
        self.reset()

    def close(self):
        if getattr(self, "_handle", None):
            self._lib.krh_destroy(self._handle)
            self._handle = None

    def __del__(self):
        self.close()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()

    def reset(self):
        self._lib.krh_reset(self._handle)
        self.control = 0

    def write(self, address, value):
        self._lib.krh_write(self._handle, address, int(value) & 0xFFFFFFFF)
        if address == CONTROL:
            self.control = int(value)

    def read(self, address):
        return int(self._lib.krh_read(self._handle, address))

    def state(self):
        return STATES[self._lib.krh_state(self._handle)]

    def coefficients(self):
        alpha = np.array([signed(self.read(ALPHA + 4 * b), 18) for b in range(backend.BINS)], dtype=np.int32)
        return alpha, self.read(S_AVE) & 0x1FFFF

    def override(self, alpha, s_ave):
        values = np.asarray(alpha, dtype=np.int64)
        if values.shape != (backend.BINS,):
            raise ValueError("alpha needs eight values")
        for b, value in enumerate(values):
            self.write(ALPHA + 4 * b, int(value) & 0x3FFFF)
        self.write(S_AVE, int(s_ave) & 0x1FFFF)
        self.write(COMMAND, OVERRIDE_LOAD)

    def configure(self, mu_shift=8, save_shift=10, phase_offset=0, min_crossings=8):
        self.write(SHIFTS, (save_shift << 8) | mu_shift)
        self.write(PHASE_OFFSET, phase_offset & 0x3FF)
        self.write(MIN_CROSSINGS, min_crossings)

    def run(self, x, freeze=False):
        """Streams words of samples back to back and returns one Word for each."""
        codes = samples_to_codes(x)
        words = codes.shape[0]
        out = (WordOut * words)()
        control = (self.control & ~ENABLE) | (FREEZE if freeze else 0)
        got = self._lib.krh_run(self._handle, codes.ctypes.data_as(ctypes.POINTER(ctypes.c_uint8)), words,
                                control, out)
        if got != words:
            raise RtlError(f"the RTL reported {got} of {words} words")
        self.control = control
        result = []
        for w in out:
            count = w.count
            result.append(Word(
                count=count,
                decision=np.array(w.decision[:count], dtype=np.int8),
                phi=np.array(w.phi[:], dtype=np.int32),
                mean_phase=w.mean_phase, slope=w.slope, crossings=w.crossings,
                alpha=np.array(w.alpha[:], dtype=np.int32), s_ave=w.s_ave,
                early_updates=w.early_updates, late_updates=w.late_updates,
                bin_updates=np.array(w.bin_updates[:], dtype=np.int32), eye=w.eye,
                state=w.state, trained=w.trained))
        return result


def adapt(x, mu_shift=8, save_shift=10, phase_offset=0):
    """Adapts from reset on words of samples; returns the RTL's alpha[0..7] and S_AVE (Q.14)."""
    with Rtl() as rtl:
        rtl.configure(mu_shift=mu_shift, save_shift=save_shift, phase_offset=phase_offset)
        rtl.run(x)
        return rtl.coefficients()


def decide(x, alpha, s_ave, phase_offset=0):
    """Decides words of samples with frozen coefficients loaded through the register block.

    Returns the RTL's decisions (+1/-1) and the decision values y[n] = u[n] - d[n-1] A[n] in Q.20 x units.
    """
    decisions, values, _ = decide_primed(None, x, alpha, s_ave, phase_offset)
    return decisions, values


def decide_primed(prime, x, alpha, s_ave, phase_offset=0):
    """As decide, after the words of `prime` have passed through the same run to give the phase its history.

    Returns the decisions and values of the words of x only, and the RTL's PHI of their four quarters
    (words x 4, 1/128 UI). The RTL's tables form no u for most bits, so the values come from the C++ back
    end run on the same words with the same coefficients, after its PHI and decisions are found equal to
    the RTL's for every word.
    """
    words = np.asarray(x).reshape(-1, backend.WORD_SAMPLES)
    primed = 0 if prime is None else np.asarray(prime).reshape(-1, backend.WORD_SAMPLES).shape[0]
    stream = words if prime is None else np.concatenate([np.asarray(prime).reshape(-1, backend.WORD_SAMPLES),
                                                         words])
    with Rtl() as rtl:
        rtl.configure(phase_offset=phase_offset)
        rtl.override(alpha, s_ave)
        decided = rtl.run(stream, freeze=True)
    decisions, values, phases = [], [], []
    with backend.Backend(freeze=True, alpha_init=alpha, s_ave_init=s_ave, phase_offset=phase_offset) as engine:
        previous = 1
        for k, (word, samples) in enumerate(zip(decided, stream)):
            out = engine.process(samples)
            if list(out.phi) != list(word.phi) or not np.array_equal(out.decision, word.decision):
                raise RtlError(f"word {k}: the C++ back end's PHI or decisions differ from the RTL's")
            before = np.concatenate([[previous], out.decision[:-1]]).astype(np.int64)
            previous = int(out.decision[-1])
            if k < primed:
                continue
            decisions.append(word.decision)
            values.append(out.u.astype(np.int64) - before * out.a.astype(np.int64))
            phases.append(word.phi)
    return np.concatenate(decisions), np.concatenate(values), np.array(phases, dtype=np.int32)
