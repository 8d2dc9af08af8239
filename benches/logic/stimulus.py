import numpy as np

from kresta import backend, linkmodel

WORD_S = backend.WORD_SAMPLES * 0.5 * linkmodel.UI_S


def lossy_response(loss_db):
    """Skin-effect line of loss_db at 8 GHz behind a one-zero, two-pole CTLE, 2 ns of flight."""
    freq = np.linspace(1e7, 60e9, 6000)
    s = 2j * np.pi * freq
    k = loss_db / 20.0 * np.log(10.0) / np.sqrt(8e9)
    line = np.exp(-k * np.sqrt(freq) * (1 + 1j)) * np.exp(-s * 2e-9)
    ctle = 0.65 * (1 + s / (2 * np.pi * 3e9)) / ((1 + s / (2 * np.pi * 9e9)) * (1 + s / (2 * np.pi * 20e9)))
    return freq, line * ctle


def link_samples(pulse, words, ppm, sj_uipp=0.3, noise_mv=5.0, seed=1, start_phase_ui=0.25, idle=None):
    """Samples x of `words` words from the link model; `idle` (first, last) word range carries no signal."""
    if not isinstance(pulse, linkmodel.Pulse):
        pulse = linkmodel.pulse_from_response(*pulse)
    rng = np.random.default_rng(seed)
    origin = pulse.crossing_offset()
    margin = float(np.ceil(pulse.stop_ui - pulse.start_ui)) + 2.0
    count = words * backend.WORD_SAMPLES
    sent = linkmodel.prbs7(int(margin + count * 0.5 * (1 + abs(ppm) * 1e-6) + sj_uipp + 64))
    tau = linkmodel.sample_times(count, 0, ppm, sj_uipp, 10e6, start_phase_ui=start_phase_ui + origin,
                                 margin_ui=margin)
    values = linkmodel.waveform(sent, pulse, tau)
    if idle is not None:
        first, last = idle
        values[first * backend.WORD_SAMPLES:last * backend.WORD_SAMPLES] = 0.0
    values = values + rng.normal(0.0, noise_mv, count)
    return linkmodel.quantise(values).reshape(words, backend.WORD_SAMPLES), sent
