import time

import numpy as np
import pytest

from kresta import backend, linkmodel


RJ_UI = 0.5 / 62.5


@pytest.fixture(scope="module")
def raised_pulse():
    return linkmodel.raised_pulse(120.0)


def lossy_response():
    """Skin-effect line of 14 dB at 8 GHz behind a one-zero two-pole CTLE, 2 ns of flight."""
    freq = np.linspace(1e7, 60e9, 6000)
    s = 2j * np.pi * freq
    k = 14.0 / 20.0 * np.log(10.0) / np.sqrt(8e9)
    line = np.exp(-k * np.sqrt(freq) * (1 + 1j)) * np.exp(-s * 2e-9)
    ctle = 0.65 * (1 + s / (2 * np.pi * 3e9)) / ((1 + s / (2 * np.pi * 9e9)) * (1 + s / (2 * np.pi * 20e9)))
    return freq, line * ctle


# HELPERS
def test_prbs7_period_and_balance():
    bits = linkmodel.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127] > 0) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))
    with pytest.raises(ValueError):
        linkmodel.prbs7(10, seed=0)


def test_quantise_uses_each_adc_thresholds():
    thresholds = np.tile(50.0 * np.arange(-3, 4), (4, 1))
    thresholds[1] += 20.0
    values = np.array([10.0, 10.0, 10.0, 10.0, -160.0, 160.0, 74.0, 76.0])
    x = linkmodel.quantise(values, thresholds)
    assert x.tolist() == [1, -1, 1, 1, -7, 5, 3, 3]
    assert linkmodel.quantise(values, thresholds, first=1).tolist() == [-1, 1, 1, 1, -7, 7, 3, 3]
    with pytest.raises(ValueError):
        linkmodel.quantise(values, thresholds[:3])
    with pytest.raises(ValueError):
        linkmodel.quantise(values, np.full((4, 7), np.nan))


def test_flat_response_gives_the_driver_bit():
    freq = np.linspace(0.0, 200e9, 4001)
    pulse = linkmodel.pulse_from_response(freq, np.exp(-2j * np.pi * freq * 1e-9), rise_time_s=1e-12)
    area = pulse.values_mv.sum() / pulse.oversample
    assert area == pytest.approx(400.0, rel=0.01)
    assert pulse.values_mv.max() == pytest.approx(400.0, rel=0.08)
    assert pulse(pulse.crossing_offset()) == pytest.approx(200.0, rel=0.03)
    with pytest.raises(ValueError):
        linkmodel.pulse_from_response(freq[::-1], np.ones(freq.size))


def test_align_and_inner_eye_known_answers():
    sent = linkmodel.prbs7(300)
    decided = sent[37:237].copy()
    decided[150] *= -1
    lag, errors = linkmodel.align(decided, sent, skip=10)
    assert (lag, errors) == (37, 1)
    decisions = np.array([1, -1, 1, -1])
    assert linkmodel.inner_eye(decisions, np.array([40.0, -30.0, 60.0, -10.0])) == pytest.approx(50.0)
    assert linkmodel.inner_eye(decisions[::-1], np.array([-10.0, 60.0, -30.0, 40.0])) == pytest.approx(50.0)


# R11 PACKING
def test_two_captured_words_give_159_bits(raised_pulse):
    trained = linkmodel.run_link(raised_pulse, words=400, ppm=200.0, noise_mv_rms=5.0, rj_ui_rms=RJ_UI,
                                 start_phase_ui=0.25, seed=8)
    sent = linkmodel.prbs7(400)[17:]
    origin = raised_pulse.crossing_offset()
    tau = linkmodel.sample_times(2 * backend.WORD_SAMPLES, 0, 200.0, 0.0, 10e6, start_phase_ui=0.25 + origin,
                                 margin_ui=6.0)
    x = linkmodel.quantise(linkmodel.waveform(sent, raised_pulse, tau))
    codes = (x + 7) // 2
    decisions, y_mv = linkmodel.decide_codes(codes, trained.final_alpha_mv, trained.final_s_ave_mv)
    assert decisions.size >= 159
    lag, errors = linkmodel.align(decisions[:159], sent, skip=32, max_lag=20)
    assert errors == 0
    assert linkmodel.inner_eye(decisions[32:], y_mv[32:]) > 0
    with pytest.raises(ValueError):
        linkmodel.decide_codes(codes[:300], trained.final_alpha_mv, trained.final_s_ave_mv)
    with pytest.raises(ValueError):
        linkmodel.decide_codes(codes + 1, trained.final_alpha_mv, trained.final_s_ave_mv)


# ADAPTATION RUN
def test_adaptation_on_lossy_response():
    words = 10000
    start = time.process_time()
    result = linkmodel.run_link(lossy_response(), words=words, ppm=200.0, sj_uipp=0.3, noise_mv_rms=5.0,
                                rj_ui_rms=RJ_UI, start_phase_ui=0.25, seed=2)
    cpu = time.process_time() - start
    print(f"adaptation run: {words} words ({words * 8e-3:.0f} us), {cpu:.1f} s CPU, "
          f"alpha {np.round(result.final_alpha_mv, 1)} mV, S_AVE {result.final_s_ave_mv:.1f} mV")
    assert result.errors == 0
    assert result.bits_compared > 0.98 * words * 128
    settled = result.alpha_mv[words // 2:]
    assert np.all(np.abs(settled.mean(axis=0)) > 0.0)
    assert np.all(settled[:, 4:].mean(axis=0) > 0.0)
    assert 100.0 < result.final_s_ave_mv < 175.0
    late_half = result.bit_word >= words // 2
    assert linkmodel.inner_eye(result.decisions[late_half], result.y_mv[late_half]) > 0
