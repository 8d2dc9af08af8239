import numpy as np
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from kresta import ami, channel

WORD_US = ami.WORD_S * 1e6


def synthetic_corner(noise_mv=0.5, thresholds=None):
    """A CTLE-like front end with about 7 dB of peaking, nominal thresholds."""
    frequency = np.logspace(7, np.log10(80e9), 240)
    s = 2j * np.pi * frequency
    response = 0.47 * (1 + s / (2 * np.pi * 2.5e9)) / ((1 + s / (2 * np.pi * 6e9)) * (1 + s / (2 * np.pi * 15e9)))
    if thresholds is None:
        thresholds = np.tile(50.0 * np.arange(-3, 4), (4, 1))
    return ami.Corner(frequency, response, thresholds, noise_mv=noise_mv, rj_ps=0.5, term_ohms=50.0, cin_f=45e-15)


@pytest.fixture(scope="module")
def corner():
    return synthetic_corner()


@pytest.fixture(scope="module")
def model(corner):
    return ami.Model(corner, "ch14", ppm=200.0)


# CONVERGENCE MEASUREMENT
def trace(settle_us, total_us=240.0, final=(10.0, -20.0), offset_mv=100.0):
    times = (np.arange(int(round(total_us / WORD_US))) + 1) * WORD_US
    alpha = np.tile(np.array(final, dtype=float), (times.size, 1))
    alpha[times <= settle_us, 1] += offset_mv
    return times, alpha


def test_trace_settling_at_40_us_reads_40():
    time_us, held, final = ami.convergence(*trace(40.0))
    assert held
    assert time_us == pytest.approx(40.0, abs=WORD_US)
    assert final == pytest.approx([10.0, -20.0])


def test_trace_settling_at_120_us_reads_120_and_misses_the_limit():
    time_us, held, _ = ami.convergence(*trace(120.0))
    assert held
    assert time_us == pytest.approx(120.0, abs=WORD_US)
    assert time_us > 80.0


def test_trace_that_never_settles_fails():
    times, alpha = trace(0.0)
    alpha[:, 0] += 60.0 * np.sign(np.sin(2 * np.pi * times / 20.0))
    time_us, held, _ = ami.convergence(times, alpha)
    assert not held
    assert time_us == pytest.approx(times[-1])


def test_band_is_one_lsb_either_side():
    times, alpha = trace(40.0, offset_mv=49.0)
    assert ami.convergence(times, alpha)[0] == 0.0
    times, alpha = trace(40.0, offset_mv=-51.0)
    assert ami.convergence(times, alpha)[0] == pytest.approx(40.0, abs=WORD_US)


@pytest.mark.parametrize("bad", ["nan", "short", "shape", "times"])
def test_garbled_trace_fails(bad):
    times, alpha = trace(40.0)
    if bad == "nan":
        alpha[5, 0] = np.nan
    elif bad == "short":
        times, alpha = times[:5000], alpha[:5000]
    elif bad == "shape":
        alpha = alpha[:-1]
    else:
        times = times[::-1].copy()
    with pytest.raises(ValueError):
        ami.convergence(times, alpha)


def fake_run(settle_us, final=(10.0, -20.0, 0, 0, 0, 0, 0, 0), ppm=0.0):
    times, alpha = trace(settle_us, final=final)
    words = times.size
    return ami.Run(ppm=ppm, alpha_mv=alpha, s_ave_mv=np.zeros(words), bits=np.full(words, 128),
                   errors=np.zeros(words, dtype=np.int32), p_wrong=np.zeros(words), phase_error_ui=np.zeros(words))


def presets_around(final, offset=75.0):
    final = np.asarray(final, dtype=float)
    return final + offset, final - offset


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_pair_takes_the_later_run(order):
    final = (10.0, -20.0, 0, 0, 0, 0, 0, 0)
    runs = [fake_run(t, final) for t in order]
    time_us, ok, note = ami.settle_pair(runs, presets_around(final))
    assert ok, note
    assert time_us == pytest.approx(60.0, abs=WORD_US)


def test_pair_with_different_finals_fails():
    first = (10.0, -20.0, 0, 0, 0, 0, 0, 0)
    second = (40.0, -20.0, 0, 0, 0, 0, 0, 0)
    time_us, ok, note = ami.settle_pair([fake_run(20.0, first), fake_run(20.0, second)], presets_around(first))
    assert not ok
    assert "differ" in note


def test_preset_inside_the_band_fails():
    final = (10.0, -20.0, 0, 0, 0, 0, 0, 0)
    time_us, ok, note = ami.settle_pair([fake_run(20.0, final)] * 2, presets_around(final, offset=30.0))
    assert not ok
    assert "preset" in note


# BER ARITHMETIC
def test_ber_doubles_the_mean_probability():
    run = fake_run(20.0)
    run.p_wrong[:] = 128 * 1e-13
    ber, bits = ami.ber_estimate(run, 100.0)
    assert ber == pytest.approx(2e-13)
    assert bits == 128 * int(np.count_nonzero(run.times_us > 100.0))
    assert ami.ber_exponent(ber) == pytest.approx(12.699, abs=1e-3)


def test_ber_exponent_refuses_garbage():
    with pytest.raises(ValueError):
        ami.ber_exponent(float("nan"))
    with pytest.raises(ValueError):
        ami.ber_exponent(-1e-3)


# FRONT END AND CHANNEL
def test_fit_recovers_a_known_response(corner):
    fit = ami.fit_front_end(corner.frequency, corner.response)
    probe = np.array([1e8, 4e9, 8e9, 16e9])
    s = 2j * np.pi * probe
    exact = 0.47 * (1 + s / (2 * np.pi * 2.5e9)) / ((1 + s / (2 * np.pi * 6e9)) * (1 + s / (2 * np.pi * 15e9)))
    assert np.abs(ami.evaluate_fit(fit["poles"], fit["residues"], fit["constant"], probe) - exact).max() < 1e-3


def test_fit_refuses_a_garbled_response(corner):
    response = corner.response.copy()
    response[10] = np.nan
    with pytest.raises(Exception):
        ami.fit_front_end(corner.frequency, response)


def test_channel_impulse_dc_gain(corner):
    line = channel.CHANNELS["ch14"]
    expected = corner.term_ohms / (ami.SOURCE_OHMS + line.r_dc * line.length + corner.term_ohms)
    impulse = ami.channel_impulse("ch14", corner)
    assert impulse.sum() == pytest.approx(expected, rel=0.02)


def test_corner_checks_its_inputs(corner):
    bad = synthetic_corner(thresholds=np.tile(50.0 * np.arange(-3, 4)[::-1], (4, 1)))
    with pytest.raises(ami.AmiError, match="rise"):
        bad.check()
    with pytest.raises(ami.AmiError, match="4 x 7"):
        synthetic_corner(thresholds=np.zeros((1, 7))).check()
    with pytest.raises(ami.AmiError, match="jitter"):
        ami.Corner(corner.frequency, corner.response, corner.thresholds_mv, 0.5, rj_ps=0.2).check()


# AMI LIBRARY THROUGH PYIBIS-AMI
def initializer(corner, parameters=None):
    fit = ami.fit_front_end(corner.frequency, corner.response)
    init = AMIModelInitializer(parameters or ami.ami_parameters(corner, fit))
    init.sample_interval = ami.UI_S / ami.SAMPLES_PER_UI
    init.bit_time = ami.UI_S
    init.channel_response = list(ami.channel_impulse("ch14", corner))
    return init


def test_library_loads_and_returns_a_wave_of_the_right_length(corner):
    model = AMIModel(str(ami.LIBRARY_PATH))
    model.initialize(initializer(corner))
    assert b"ready" in model.msg
    wave = 0.2 * np.sign(np.sin(np.arange(40 * 128 * ami.SAMPLES_PER_UI) * 0.013))
    output, clocks, parameters = model.getWave(wave, bits_per_call=128)
    assert output.size == wave.size
    assert np.all(np.isfinite(output))
    assert "alpha_mv" in parameters[-1]


@pytest.mark.parametrize("bad", ["missing", "not a number", "falling"])
def test_library_refuses_garbled_parameters(corner, bad):
    fit = ami.fit_front_end(corner.frequency, corner.response)
    parameters = ami.ami_parameters(corner, fit)
    if bad == "missing":
        del parameters["thresholds_mv"]
    elif bad == "not a number":
        parameters["noise_mv"] = "loud"
    else:
        parameters["thresholds_mv"] = parameters["thresholds_mv"][::-1]
    model = AMIModel(str(ami.LIBRARY_PATH))
    model.initialize(initializer(corner, parameters))
    assert not model._ami_mem_handle
    assert b"kresta_ami" in model.msg


def test_model_refuses_a_missing_library(corner):
    with pytest.raises(ami.AmiError, match="make lib"):
        ami.Model(corner, "ch14", library="/nonexistent/libkresta_ami.so")


# MODEL RUNS
def test_presets_converge_within_the_limit(model):
    above, below = ami.preset_pair(ami.expected_coefficients(model.pulse_mv()))
    words = int(round(240.0 / WORD_US))
    runs = [model.run(words, 50.0, seed=k + 1, preset_mv=p) for k, p in enumerate((above, below))]
    time_us, ok, note = ami.settle_pair(runs, (above, below))
    assert ok, note
    assert time_us <= 80.0


@pytest.mark.xfail(strict=True, reason="the 1 LSB band is wide against 75 mV presets: with one adapting bit a "
                                        "quarter and mu divided by 8 the pair settles in 20.1 us at +50 ppm, "
                                        "so the run passes the 80 us limit")
def test_mu_divided_by_8_fails(model):
    above, below = ami.preset_pair(ami.expected_coefficients(model.pulse_mv()))
    words = int(round(240.0 / WORD_US))
    slow = ami.BACK_END["mu_shift"] + 3
    runs = [model.run(words, 50.0, seed=k + 1, preset_mv=p, mu_shift=slow) for k, p in enumerate((above, below))]
    time_us, ok, _ = ami.settle_pair(runs, (above, below))
    assert not ok or time_us > 80.0


def test_error_probability_matches_counted_errors():
    noisy = ami.Model(synthetic_corner(noise_mv=40.0), "ch14", ppm=200.0)
    run = noisy.run(3000, 200.0, seed=3)
    keep = run.times_us > 4.0
    expected = run.p_wrong[keep].sum()
    counted = run.errors[keep].sum()
    assert counted > 1000
    assert 0.85 * expected <= counted <= 1.3 * expected


def test_quiet_run_has_no_errors(model):
    run = model.run(1500, -200.0, sj_uipp=0.3, seed=2)
    assert run.errors[500:].sum() == 0
    assert run.p_wrong[500:].sum() < 1e-9
    assert run.phase_error_ui[500:].max() < 0.15


# AMI EYE
def test_inner_eye_is_open_on_a_quiet_corner(corner):
    assert ami.inner_eye(corner, "ch14", bits=2048)["inner_eye_mv"] > 40.0


def test_inner_eye_holds_across_offsets(corner):
    # From zero coefficients and 1,024 skipped bits this corner read 50.2 to 72.7 mV over the
    # same four offsets, because the coefficients were still adapting.
    eyes = [ami.inner_eye(corner, "ch14", ppm=ppm)["inner_eye_mv"] for ppm in (50.0, -50.0, 200.0, -200.0)]
    assert min(eyes) > 0
    assert max(eyes) - min(eyes) <= 0.1 * max(eyes)


def test_inner_eye_is_negative_when_closed():
    assert ami.inner_eye(synthetic_corner(noise_mv=60.0), "ch14", bits=2048)["inner_eye_mv"] < 0.0


# CALL BOUNDARIES
def split_run(corner, wave, bits_per_call, library=ami.LIBRARY_PATH):
    model = ami.Model(corner, "ch14", library=library, ppm=200.0, seed=7, start_ui=3.3, rj_ps=2.0)
    output, clocks = model.get_wave(wave, bits_per_call=bits_per_call)
    model.close()
    return output, clocks


@pytest.fixture(scope="module")
def noisy_wave():
    from scipy.signal import fftconvolve
    from kresta.linkmodel import prbs7
    corner = synthetic_corner(noise_mv=4.0)
    sent = prbs7(4 * 1024 + 300)
    drive = np.repeat(sent.astype(float) * ami.DRIVER_STEP_V, ami.SAMPLES_PER_UI)
    wave = fftconvolve(drive, ami.channel_impulse("ch14", corner))[:drive.size]
    return corner, wave, split_run(corner, wave, sent.size)


@pytest.mark.parametrize("bits_per_call", [1, 37, 128, 4096])
def test_calls_of_any_length_decide_as_one_call(noisy_wave, bits_per_call):
    corner, wave, (whole, whole_clocks) = noisy_wave
    output, clocks = split_run(corner, wave, bits_per_call)
    decided = ami.decisions_from_wave(whole, whole_clocks)
    assert decided.size > 3000
    assert np.array_equal(clocks, whole_clocks)
    assert np.array_equal(ami.decisions_from_wave(output, clocks), decided)
    assert np.array_equal(output, whole)


# LADDER TAPS
def first_order_ladder(corner, adc, level, corner_hz, dc=1.0):
    """Flat ladders except one comparator behind a single pole."""
    ladder = np.ones((4, 7, corner.frequency.size), dtype=complex)
    ladder[adc, level] = dc / (1 + 1j * corner.frequency / corner_hz)
    return ladder


def test_ladder_pole_filters_only_its_own_comparator(corner):
    from dataclasses import replace
    omega = 2 * np.pi * 8e9
    tapped = replace(corner, ladder=first_order_ladder(corner, 1, 2, omega / (2 * np.pi), dc=0.9))
    model = ami.Model(tapped, "ch14", ppm=200.0)
    pulse = model.pulse_mv()

    # the ADC pulse through omega / (s + omega) at unit DC gain, exact between straight-line points
    step = ami.UI_S / ami.SAMPLES_PER_UI
    decay = np.exp(-omega * step)
    late = (decay - 1 + omega * step) / (omega ** 2 * step)
    early = (1 - decay) / omega - late
    expected = np.zeros_like(pulse)
    state = 0.0
    for k in range(1, pulse.size):
        state = decay * state + early * pulse[k - 1] + late * pulse[k]
        expected[k] = omega * state

    filtered = model.level_pulse_mv(1, 2)
    assert filtered.shape == pulse.shape
    assert np.max(np.abs(filtered - expected)) < 5e-3 * pulse.max()
    assert np.max(np.abs(filtered - pulse)) > 0.1 * pulse.max()
    others = [(a, k) for a in range(4) for k in range(7) if (a, k) != (1, 2)]
    assert all(np.max(np.abs(model.level_pulse_mv(a, k) - pulse)) < 1e-9 * pulse.max() for a, k in others)


def test_flat_ladder_leaves_the_eye_unchanged(corner):
    from dataclasses import replace
    flat = replace(corner, ladder=np.ones((4, 7, corner.frequency.size), dtype=complex))
    assert ami.inner_eye(flat, "ch14", bits=2048)["inner_eye_mv"] == \
        pytest.approx(ami.inner_eye(corner, "ch14", bits=2048)["inner_eye_mv"], abs=0.01)


@pytest.mark.parametrize("bad", ["shape", "not finite"])
def test_corner_refuses_a_garbled_ladder(corner, bad):
    from dataclasses import replace
    ladder = np.ones((4, 7, corner.frequency.size), dtype=complex)
    if bad == "shape":
        ladder = ladder[:, :6]
    else:
        ladder[2, 3, 10] = np.nan
    with pytest.raises(ami.AmiError, match="ladder"):
        replace(corner, ladder=ladder).check()


def test_library_refuses_a_short_or_unstable_ladder(corner):
    from dataclasses import replace
    tapped = replace(corner, ladder=first_order_ladder(corner, 0, 0, 8e9))
    fit = ami.fit_front_end(corner.frequency, corner.response)
    for damage in ("short", "unstable"):
        parameters = ami.ami_parameters(tapped, fit)
        if damage == "short":
            parameters["ladder_constant"] = parameters["ladder_constant"][:-1]
        else:
            parameters["ladder_pole_re"][0] = -parameters["ladder_pole_re"][0]
        model = AMIModel(str(ami.LIBRARY_PATH))
        model.initialize(initializer(corner, parameters))
        assert not model._ami_mem_handle
        assert b"ladder" in model.msg
