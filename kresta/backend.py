import ctypes
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WORD_SAMPLES = 256
WORD_BITS = 128
MAX_BITS = 129
QUARTERS = 4
BINS = 8
PHASE_STEPS = 128
FINE_STEPS = 1024
COEF_FRAC = 14
EYE_FRAC = 20
UNIT_MV = 25.0
ALPHA_MAX = (1 << 17) - 1
SAVE_MAX = (1 << 17) - 1

LIBRARY_PATH = Path(__file__).resolve().parent.parent / "build" / "model" / "libkresta.so"


class BackendError(RuntimeError):
    pass


class Config(ctypes.Structure):
    _fields_ = [
        ("mu_shift", ctypes.c_int32),
        ("save_shift", ctypes.c_int32),
        ("latency", ctypes.c_int32),
        ("adapt_position", ctypes.c_int32),
        ("freeze", ctypes.c_int32),
        ("phase_offset", ctypes.c_int32),
        ("min_crossings", ctypes.c_int32),
        ("alpha_init", ctypes.c_int32 * BINS),
        ("s_ave_init", ctypes.c_int32),
    ]


class WordOut(ctypes.Structure):
    _fields_ = [
        ("count", ctypes.c_int32),
        ("decision", ctypes.c_int8 * MAX_BITS),
        ("u", ctypes.c_int32 * MAX_BITS),
        ("a", ctypes.c_int32 * MAX_BITS),
        ("centre", ctypes.c_int32 * MAX_BITS),
        ("bin", ctypes.c_int8 * MAX_BITS),
        ("phi", ctypes.c_int32 * QUARTERS),
        ("mean_phase", ctypes.c_int32),
        ("slope", ctypes.c_int32),
        ("slip", ctypes.c_int32),
        ("crossings", ctypes.c_int32),
        ("early_updates", ctypes.c_int32),
        ("late_updates", ctypes.c_int32),
        ("alpha", ctypes.c_int32 * BINS),
        ("s_ave", ctypes.c_int32),
        ("slow_phase", ctypes.c_int32),
        ("slow_crossings", ctypes.c_int32),
        ("eye_count", ctypes.c_int32),
        ("bin_updates", ctypes.c_int32 * BINS),
        ("update_bin", ctypes.c_int32),
    ]


_library = None


def library():
    global _library
    if _library is not None:
        return _library
    if not LIBRARY_PATH.is_file():
        raise BackendError(f"{LIBRARY_PATH} is missing; build it with `make -C model` from the repository root")
    lib = ctypes.CDLL(str(LIBRARY_PATH))
    int8_p = ctypes.POINTER(ctypes.c_int8)
    int32_p = ctypes.POINTER(ctypes.c_int32)
    lib.kr_config_default.argtypes = [ctypes.POINTER(Config)]
    lib.kr_config_default.restype = None
    lib.kr_create.argtypes = [ctypes.POINTER(Config)]
    lib.kr_create.restype = ctypes.c_void_p
    lib.kr_destroy.argtypes = [ctypes.c_void_p]
    lib.kr_destroy.restype = None
    lib.kr_reset.argtypes = [ctypes.c_void_p]
    lib.kr_reset.restype = None
    lib.kr_process_word.argtypes = [ctypes.c_void_p, int32_p, ctypes.POINTER(WordOut)]
    lib.kr_process_word.restype = ctypes.c_int
    lib.kr_get_coefficients.argtypes = [ctypes.c_void_p, int32_p, int32_p]
    lib.kr_get_coefficients.restype = None
    lib.kr_set_coefficients.argtypes = [ctypes.c_void_p, int32_p, ctypes.c_int32]
    lib.kr_set_coefficients.restype = None
    lib.kr_set_freeze.argtypes = [ctypes.c_void_p, ctypes.c_int32]
    lib.kr_set_freeze.restype = None
    lib.kr_set_phase_offset.argtypes = [ctypes.c_void_p, ctypes.c_int32]
    lib.kr_set_phase_offset.restype = None
    for name in ("kr_resolve_prefix", "kr_resolve_serial"):
        function = getattr(lib, name)
        function.argtypes = [int8_p, int8_p, ctypes.c_int32, ctypes.c_int32, int8_p]
        function.restype = None
    lib.kr_crossing_bin.argtypes = [ctypes.c_int32, ctypes.c_int32, ctypes.c_int32]
    lib.kr_crossing_bin.restype = ctypes.c_int32
    lib.kr_bin_angle.argtypes = [int32_p]
    lib.kr_bin_angle.restype = ctypes.c_int32
    _library = lib
    return lib


def to_coefficient(mv):
    """Millivolts to the Q.14 coefficient format (x units of 25 mV)."""
    return int(round(mv / UNIT_MV * (1 << COEF_FRAC)))


def coefficient_mv(value):
    return np.asarray(value, dtype=float) / (1 << COEF_FRAC) * UNIT_MV


def check_samples(x):
    array = np.asarray(x)
    if array.shape != (WORD_SAMPLES,):
        raise ValueError(f"a word holds {WORD_SAMPLES} samples, got shape {array.shape}")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError("samples must be integers")
    values = array.astype(np.int64)
    if np.any(np.abs(values) > 7) or np.any(values % 2 == 0):
        raise ValueError("samples must be odd integers from -7 to 7")
    return np.ascontiguousarray(values, dtype=np.int32)


@dataclass
class Word:
    count: int
    decision: np.ndarray
    u: np.ndarray
    a: np.ndarray
    centre: np.ndarray
    bin: np.ndarray
    phi: np.ndarray
    mean_phase: int
    slope: int
    slip: int
    crossings: int
    early_updates: int
    late_updates: int
    alpha: np.ndarray
    s_ave: int
    slow_phase: int
    slow_crossings: int
    eye_count: int
    bin_updates: np.ndarray
    update_bin: int


def resolve(d_plus, d_minus, carry, method="prefix"):
    lib = library()
    d_plus = np.ascontiguousarray(d_plus, dtype=np.int8)
    d_minus = np.ascontiguousarray(d_minus, dtype=np.int8)
    if d_plus.shape != d_minus.shape or d_plus.ndim != 1:
        raise ValueError("d_plus and d_minus must be equal 1-D arrays")
    out = np.zeros(d_plus.size, dtype=np.int8)
    function = lib.kr_resolve_prefix if method == "prefix" else lib.kr_resolve_serial
    int8_p = ctypes.POINTER(ctypes.c_int8)
    function(d_plus.ctypes.data_as(int8_p), d_minus.ctypes.data_as(int8_p), d_plus.size, int(carry),
             out.ctypes.data_as(int8_p))
    return out


class Backend:
    def __init__(self, mu_shift=8, save_shift=10, latency=7, adapt_position=16, freeze=False,
                 phase_offset=0, min_crossings=8, alpha_init=None, s_ave_init=4 << COEF_FRAC):
        self._lib = library()
        config = Config()
        self._lib.kr_config_default(ctypes.byref(config))
        config.mu_shift = mu_shift
        config.save_shift = save_shift
        config.latency = latency
        config.adapt_position = adapt_position
        config.freeze = 1 if freeze else 0
        config.phase_offset = phase_offset
        config.min_crossings = min_crossings
        alpha = np.zeros(BINS, dtype=np.int64) if alpha_init is None else np.asarray(alpha_init, dtype=np.int64)
        if alpha.shape != (BINS,):
            raise ValueError("alpha_init needs eight values")
        for bin_index in range(BINS):
            config.alpha_init[bin_index] = int(alpha[bin_index])
        config.s_ave_init = int(s_ave_init)
        self.config = config
        handle = self._lib.kr_create(ctypes.byref(config))
        if not handle:
            raise ValueError("configuration rejected by the back end")
        self._handle = handle
        self._out = WordOut()

    def close(self):
        if getattr(self, "_handle", None):
            self._lib.kr_destroy(self._handle)
            self._handle = None

    def __del__(self):
        self.close()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()

    def reset(self):
        self._lib.kr_reset(self._handle)

    def process(self, x):
        samples = check_samples(x)
        status = self._lib.kr_process_word(self._handle, samples.ctypes.data_as(ctypes.POINTER(ctypes.c_int32)),
                                           ctypes.byref(self._out))
        if status != 0:
            raise BackendError(f"kr_process_word returned {status}")
        out = self._out
        count = out.count
        return Word(
            count=count,
            decision=np.ctypeslib.as_array(out.decision)[:count].astype(np.int8),
            u=np.ctypeslib.as_array(out.u)[:count].copy(),
            a=np.ctypeslib.as_array(out.a)[:count].copy(),
            centre=np.ctypeslib.as_array(out.centre)[:count].copy(),
            bin=np.ctypeslib.as_array(out.bin)[:count].astype(np.int8),
            phi=np.ctypeslib.as_array(out.phi).copy(),
            mean_phase=out.mean_phase,
            slope=out.slope,
            slip=out.slip,
            crossings=out.crossings,
            early_updates=out.early_updates,
            late_updates=out.late_updates,
            alpha=np.ctypeslib.as_array(out.alpha).copy(),
            s_ave=out.s_ave,
            slow_phase=out.slow_phase,
            slow_crossings=out.slow_crossings,
            eye_count=out.eye_count,
            bin_updates=np.ctypeslib.as_array(out.bin_updates).copy(),
            update_bin=out.update_bin,
        )

    def coefficients(self):
        alpha = (ctypes.c_int32 * BINS)()
        s_ave = ctypes.c_int32()
        self._lib.kr_get_coefficients(self._handle, alpha, ctypes.byref(s_ave))
        return np.array(alpha[:], dtype=np.int32), int(s_ave.value)

    def set_coefficients(self, alpha, s_ave):
        values = np.asarray(alpha, dtype=np.int64)
        if values.shape != (BINS,):
            raise ValueError("alpha needs eight values")
        array = (ctypes.c_int32 * BINS)(*[int(v) for v in values])
        self._lib.kr_set_coefficients(self._handle, array, int(s_ave))

    def set_freeze(self, freeze):
        self._lib.kr_set_freeze(self._handle, 1 if freeze else 0)

    def set_phase_offset(self, offset):
        self._lib.kr_set_phase_offset(self._handle, int(offset))
