import sys
from pathlib import Path

import numpy as np
import pytest

from kresta import backend, linkmodel, rtl

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
from stimulus import link_samples as lane_samples, lossy_response  # noqa: E402



def link_samples(words, ppm, seed):
    pulse = linkmodel.raised_pulse(120.0)
    rng = np.random.default_rng(seed)
    origin = pulse.crossing_offset()
    margin = float(np.ceil(pulse.stop_ui - pulse.start_ui)) + 2.0
    count = words * backend.WORD_SAMPLES
    sent = linkmodel.prbs7(int(margin + count * 0.5 * (1 + abs(ppm) * 1e-6) + 64))
    tau = linkmodel.sample_times(count, 0, ppm, 0.3, 10e6, start_phase_ui=0.25 + origin, margin_ui=margin)
    values = linkmodel.waveform(sent, pulse, tau) + rng.normal(0.0, 5.0, count)
    return linkmodel.quantise(values).reshape(words, backend.WORD_SAMPLES)


def reference_decisions(x, alpha, s_ave):
    engine = backend.Backend(freeze=True, alpha_init=alpha, s_ave_init=s_ave)
    decisions, values, previous = [], [], 1
    for word in x:
        out = engine.process(word)
        before = np.concatenate([[previous], out.decision[:-1]]).astype(np.int64)
        decisions.append(out.decision)
        values.append(out.u.astype(np.int64) - before * out.a.astype(np.int64))
        previous = int(out.decision[-1])
    engine.close()
    return np.concatenate(decisions), np.concatenate(values)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_decider_matches_model(ppm):
    x = link_samples(6, ppm, seed=4)
    alpha = np.array([3000, -2000, 500, 100, 7000, 6000, -5000, 20000])
    decisions, values = rtl.decide(x, alpha, 40000)
    expected_decisions, expected_values = reference_decisions(x, alpha, 40000)
    assert decisions.size in range(6 * 128 - 6, 6 * 128 + 7)
    assert np.array_equal(decisions, expected_decisions)
    assert np.array_equal(values, expected_values)


def test_decider_follows_the_coefficients():
    x = link_samples(4, 200.0, seed=5)
    low, _ = rtl.decide(x, np.zeros(8), 4 << 14)
    high, _ = rtl.decide(x, np.full(8, 120000), 4 << 14)
    assert not np.array_equal(low, high)
    assert np.array_equal(high, reference_decisions(x, np.full(8, 120000), 4 << 14)[0])


def test_adapt_matches_model():
    x = link_samples(12, 200.0, seed=6)
    alpha, s_ave = rtl.adapt(x)
    with backend.Backend() as engine:
        for word in x:
            engine.process(word)
        expected_alpha, expected_s_ave = engine.coefficients()
    assert np.array_equal(alpha, expected_alpha)
    assert s_ave == expected_s_ave
    assert np.any(alpha != 0)


@pytest.mark.parametrize("bad", ["even", "range", "short", "one_word"])
def test_garbled_words_raise(bad):
    x = link_samples(2, 200.0, seed=7).astype(np.int64)
    if bad == "even":
        x[0, 3] = 2
    elif bad == "range":
        x[1, 0] = 9
    elif bad == "short":
        x = x[:, :255]
    else:
        x = x[:1]
    with pytest.raises(ValueError):
        rtl.decide(x, np.zeros(8), 4 << 14)


def test_missing_library_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(rtl, "LIBRARY_PATH", tmp_path / "missing.so")
    monkeypatch.setattr(rtl, "_library", None)
    with pytest.raises(rtl.RtlError, match="make rtl"):
        rtl.library()


# R4 +50 PPM
def test_lock_at_50_ppm_needs_the_default_window():
    x, _ = lane_samples(linkmodel.pulse_from_response(*lossy_response(14.0)), 1600, 50.0, seed=15)
    trained = {}
    for window in (256, 16):
        with rtl.Rtl() as engine:
            engine.write(rtl.ADAPT_WINDOW, (8 << 16) | window)
            words = engine.run(x)
        states = [w.state for w in words]
        first = states.index(rtl.STATES.index("LOCKED"))
        trained[window] = words[first].trained
    assert trained[256] == 0xFF
    # a 16-word window passes while the phase still sits in a few bins, which the logic bench must reject
    assert trained[16] != 0xFF
