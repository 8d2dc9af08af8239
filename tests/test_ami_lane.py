import numpy as np
import pytest

from kresta import ami, backend, lanecore, linkmodel, measure, prbs

UI = lanecore.UI
PPM = 200.0
LEAD_IN = 16
DATA_START = 100e-12


# SYNTHETIC LANE
@pytest.fixture(scope="module")
def lane_case():
    """A lossy two-pole line with a 4 UI flight time, a peaking front end and uneven thresholds,
    on the lane's ac grid, with coefficients trained on the link model."""
    frequency = 80e6 * np.arange(1, 401)
    s = 2j * np.pi * frequency
    pad = 0.5 * np.exp(-s * 4 * UI) / (1 + s / (2 * np.pi * 5e9)) ** 2
    front = 0.45 * (1 + s / (2 * np.pi * 4e9)) / ((1 + s / (2 * np.pi * 10e9)) * (1 + s / (2 * np.pi * 25e9)))
    adc = pad * front
    thresholds = np.tile(50.0 * np.arange(-3, 4), (4, 1)) + np.array([[0.0], [6.0], [-4.0], [2.0]])
    trained = linkmodel.run_link(linkmodel.pulse_from_response(frequency, adc, swing_mv=800.0), words=200,
                                 thresholds_mv=thresholds, ppm=PPM, start_phase_ui=0.25)
    assert trained.errors == 0
    times, wave = lanecore.Lane.pulse(None, (frequency, adc))
    per_ui = int(round(UI / (times[1] - times[0])))
    pulse = linkmodel.Pulse(1e3 * wave[:40 * per_ui], per_ui, 0.0)
    return {"frequency": frequency, "pad": pad, "adc": adc, "thresholds": thresholds,
            "alpha": trained.final_alpha_mv, "s_ave": trained.final_s_ave_mv, "pulse": pulse,
            "peak_ui": times[np.argmax(wave)] / UI, "sent": np.array(prbs.prbs7(600, seed=0x7F))}


def link_eye(case, first_ui, first_adc=0, primed=True):
    """The link model's eye on the lane's own pulse: two words sampled from first_ui, decided frozen.

    As in the lane, the words follow four model words at the same phase unless primed is False.
    """
    tau = first_ui + np.arange(2 * 256) * 0.5 / (1 + PPM * 1e-6)
    values = linkmodel.waveform(2 * case["sent"] - 1, case["pulse"], tau)
    x = linkmodel.quantise(values, case["thresholds"], first=first_adc).reshape(-1, 256)
    prime = priming(case, first_ui, first_adc)["prime"] if primed else np.zeros((0, 256), dtype=np.int32)
    engine = backend.Backend(latency=lanecore.DECISION_LATENCY, freeze=True,
                             alpha_init=[backend.to_coefficient(v) for v in case["alpha"]],
                             s_ave_init=backend.to_coefficient(case["s_ave"]))
    previous, decisions, y_mv = 1, [], []
    for k, word in enumerate(np.concatenate([prime, x])):
        out = engine.process(word)
        if k >= len(prime):
            decisions.append(out.decision)
            y_mv.append(linkmodel.eye_values(out, previous))
        previous = int(out.decision[-1])
    engine.close()
    decisions, y_mv = np.concatenate(decisions), np.concatenate(y_mv)
    return measure.compare_with_sent(decisions, y_mv, case["sent"], LEAD_IN), decisions.size


def priming(case, first_ui, first_adc):
    """Model words ahead of the first sample, as the lane makes them, and the bits that carry them."""
    after_peak = first_ui - case["peak_ui"]
    prime, _, ahead = lanecore.model_words(case["pulse"], case["thresholds"], after_peak % 1.0, first_adc,
                                           first_bit=int(np.floor(after_peak)))
    return {"prime": prime, "prime_bits": ahead, "prime_samples": prime.size}


def ami_eye(case, first_ui, decided, first_adc=0, primed=True, **changes):
    inputs = {"frequency": case["frequency"], "pad": case["pad"], "adc": case["adc"],
              "thresholds_mv": case["thresholds"], "alpha_mv": case["alpha"], "s_ave_mv": case["s_ave"],
              "sent": case["sent"], "first_sample_ui": first_ui, "decided": decided, "ppm": PPM,
              "lead_in": LEAD_IN, "first_adc": first_adc, "latency": lanecore.DECISION_LATENCY}
    if primed:
        words = priming(case, first_ui, first_adc)
        inputs.update(prime_bits=words["prime_bits"], prime_samples=words["prime_samples"])
    inputs.update(changes)
    return ami.lane_eye(**inputs)


# KNOWN ANSWER
# Both sides take the same pulse, so the eyes must agree to 2% of the link model's. A code that
# flips near a threshold moves the eye by tens of mV, so the tolerance is not tighter than the
# quantisation allows and still catches a factor of 2.
@pytest.mark.parametrize("phase_ui, first_adc, primed", [
    (0.25, 0, True), (0.0, 2, True), (0.4, 1, True), (0.25, 0, False), (0.0, 2, False)])
def test_ami_eye_matches_the_link_model_on_an_ideal_pulse(lane_case, phase_ui, first_adc, primed):
    first = lane_case["peak_ui"] + phase_ui
    link, decided = link_eye(lane_case, first, first_adc, primed=primed)
    result = ami_eye(lane_case, first, decided, first_adc, primed=primed)
    assert link["inner_eye_mv"] > 50.0
    assert result["errors"] == 0 and result["lag"] == link["lag"]
    assert result["bits_counted"] == link["bits_counted"]
    assert result["inner_eye_mv"] == pytest.approx(link["inner_eye_mv"], rel=0.02)


def test_priming_bits_must_carry_the_priming_samples(lane_case):
    first = lane_case["peak_ui"] + 0.25
    words = priming(lane_case, first, 0)
    with pytest.raises(ami.AmiError, match="priming samples"):
        ami_eye(lane_case, first, 256, primed=False, prime_bits=words["prime_bits"][:100],
                prime_samples=words["prime_samples"])
    with pytest.raises(ami.AmiError, match="priming samples"):
        ami_eye(lane_case, first, 256, primed=False, prime_bits=words["prime_bits"], prime_samples=1022)
    with pytest.raises(ami.AmiError, match="prime bits"):
        ami_eye(lane_case, first, 256, primed=False, prime_bits=2 * words["prime_bits"] - 1,
                prime_samples=words["prime_samples"])


def test_half_gain_front_end_reads_about_half_the_eye(lane_case):
    first = lane_case["peak_ui"] + 0.25
    link, decided = link_eye(lane_case, first)
    half = ami_eye(lane_case, first, decided, adc=lane_case["adc"] / 2)
    assert 0.3 < half["inner_eye_mv"] / link["inner_eye_mv"] < 0.6
    assert ami.eye_error_pct(half["inner_eye_mv"], link["inner_eye_mv"]) > 40.0


def test_inverted_pad_fails(lane_case):
    first = lane_case["peak_ui"] + 0.25
    _, decided = link_eye(lane_case, first)
    with pytest.raises(ami.AmiError, match="not matched"):
        ami_eye(lane_case, first, decided, pad=-lane_case["pad"], adc=-lane_case["adc"])


# COMPARATOR TAPS AND APERTURE
def test_aperture_moves_every_sample_by_its_own_amount(lane_case):
    first = lane_case["peak_ui"] + 0.25
    link, decided = link_eye(lane_case, first)
    early = ami_eye(lane_case, first + 0.1, decided, aperture_s=-0.1 * UI)
    late = ami_eye(lane_case, first - 0.1, decided, aperture_s=0.1 * UI)
    for result in (early, late):
        assert result["inner_eye_mv"] == pytest.approx(link["inner_eye_mv"], rel=0.02)
    moved, _ = link_eye(lane_case, first + 0.2)
    assert moved["inner_eye_mv"] != pytest.approx(link["inner_eye_mv"], rel=0.02)


def test_taps_equal_to_the_adc_input_change_nothing(lane_case):
    first = lane_case["peak_ui"] + 0.25
    link, decided = link_eye(lane_case, first)
    taps = np.tile(lane_case["adc"], (4, 7, 1))
    result = ami_eye(lane_case, first, decided, taps=taps)
    assert result["inner_eye_mv"] == pytest.approx(link["inner_eye_mv"], rel=0.02)


# Listed miss: with coefficients trained by one adapting bit a quarter the AMI decisions correlate only 0.73
# with the sent bits, so the eye is not measured. Priming both sides as in the lane leaves the same 0.73.
@pytest.mark.xfail(strict=True, raises=ami.AmiError, reason="AMI decisions behind the slow ladder not matched")
def test_taps_behind_a_slow_ladder_close_the_eye(lane_case):
    first = lane_case["peak_ui"] + 0.25
    link, decided = link_eye(lane_case, first)
    s = 2j * np.pi * lane_case["frequency"]
    taps = np.tile(lane_case["adc"] / (1 + s / (2 * np.pi * 2e9)), (4, 7, 1))
    result = ami_eye(lane_case, first, decided, taps=taps)
    assert result["inner_eye_mv"] < 0.8 * link["inner_eye_mv"]


@pytest.mark.parametrize("change", [
    lambda case: {"taps": np.tile(case["adc"], (4, 6, 1))},
    lambda case: {"aperture_s": UI},
    lambda case: {"aperture_s": np.nan},
])
def test_garbled_taps_or_aperture_fail(lane_case, change):
    with pytest.raises(ami.AmiError):
        ami_eye(lane_case, lane_case["peak_ui"] + 0.25, **{"decided": 256, **change(lane_case)})


# EYE ERROR
@pytest.mark.parametrize("ami_mv, transistor_mv, expected", [
    (50.0, 100.0, 50.0), (200.0, 100.0, 100.0), (100.0, 200.0, 50.0), (100.0, 50.0, 100.0),
    (-30.0, 60.0, 150.0), (80.0, 80.0, 0.0)])
def test_eye_error_reads_each_way(ami_mv, transistor_mv, expected):
    assert ami.eye_error_pct(ami_mv, transistor_mv) == pytest.approx(expected)


@pytest.mark.parametrize("transistor_mv", [-12.0, 0.0])
def test_closed_transistor_eye_fails(transistor_mv):
    with pytest.raises(ami.AmiError, match="closed"):
        ami.eye_error_pct(40.0, transistor_mv)


@pytest.mark.parametrize("ami_mv, transistor_mv", [(np.nan, 50.0), (50.0, np.inf)])
def test_eye_that_is_not_finite_fails(ami_mv, transistor_mv):
    with pytest.raises(ami.AmiError):
        ami.eye_error_pct(ami_mv, transistor_mv)


# MISSING OR GARBLED INPUT
def garbled_pad(case):
    pad = case["pad"].copy()
    pad[40] = np.nan
    return pad


@pytest.mark.parametrize("change", [
    lambda case: {"pad": case["pad"][:0], "frequency": case["frequency"][:0]},
    lambda case: {"pad": garbled_pad(case)},
    lambda case: {"adc": case["adc"][:-1]},
    lambda case: {"frequency": case["frequency"] * 1.1},
    lambda case: {"sent": case["sent"][:50]},
    lambda case: {"sent": 2 * case["sent"] - 1},
    lambda case: {"decided": 100},
    lambda case: {"first_adc": 4},
    lambda case: {"alpha_mv": case["alpha"][:7]},
    lambda case: {"thresholds_mv": case["thresholds"][:3]},
])
def test_missing_or_garbled_input_fails(lane_case, change):
    with pytest.raises(ami.AmiError):
        ami_eye(lane_case, lane_case["peak_ui"] + 0.25, **{"decided": 256, **change(lane_case)})


# LANE HOOK
def write_ac(folder, case, taps=None):
    columns = {"vpad": case["pad"], **{f"vadc{k}": case["adc"] for k in range(4)}}
    if taps is not None:
        columns.update({name: taps[int(name[4])][int(name[5])] for name in lanecore.TAP_PAIRS})
    names = list(columns)
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for row, frequency in enumerate(case["frequency"]):
        values = " ".join(f"{columns[name][row].real:.12e} {columns[name][row].imag:.12e}" for name in names)
        lines.append(f"{frequency:.8e} {values}")
    (folder / "ac.txt").write_text("\n".join(lines) + "\n")


def hook_inputs(case):
    first = case["peak_ui"] + 0.25
    link, decided = link_eye(case, first)
    result = {"first_sample": DATA_START + first * UI, "first_adc": 0, "decisions": np.ones(decided),
              "inner_eye_mv": link["inner_eye_mv"]}
    timing = {"data_start": DATA_START}
    trained = {"alpha_mv": case["alpha"], "s_ave_mv": case["s_ave"]}
    return result, timing, trained


def test_lane_hook_reads_its_own_ac_data(lane_case, tmp_path):
    write_ac(tmp_path, lane_case)
    lane = lanecore.Lane(tmp_path, 1.2, behavioural=True)
    lane.sent = list(lane_case["sent"])
    result, timing, trained = hook_inputs(lane_case)
    agreement = lane.ami_agreement(result, timing, trained, lane_case["thresholds"])
    assert agreement["error_pct"] < 2.0
    assert agreement["inner_eye_mv"] == pytest.approx(result["inner_eye_mv"], rel=0.02)


def test_lane_hook_without_ac_data_fails(lane_case, tmp_path):
    lane = lanecore.Lane(tmp_path, 1.2, behavioural=True)
    lane.sent = list(lane_case["sent"])
    with pytest.raises(ami.AmiError, match="ac.txt is missing"):
        lane.ami_agreement(*hook_inputs(lane_case), lane_case["thresholds"])


# PRIMING PULSE
@pytest.mark.parametrize("lag_ps", [5.0, -3.0])
def test_priming_pulse_is_the_centre_tap_pulse(lane_case, tmp_path, lag_ps):
    s = 2j * np.pi * lane_case["frequency"]
    taps = np.tile(lane_case["adc"], (4, 7, 1))
    taps[2, 3] = lane_case["adc"] * np.exp(-s * lag_ps * 1e-12)
    write_ac(tmp_path, lane_case, taps)
    lane = lanecore.Lane(tmp_path, 1.2)
    input_peak = lane_case["peak_ui"] * UI
    pulse, peak = lane.priming_pulse(2, None, input_peak)
    assert peak - input_peak == pytest.approx(lag_ps * 1e-12, abs=0.6e-12)
    assert np.max(pulse.values_mv) == pytest.approx(np.max(lane_case["pulse"].values_mv), rel=0.02)
    assert lane.priming_pulse(1, None, input_peak)[1] == pytest.approx(input_peak, abs=0.6e-12)


def test_priming_pulse_without_taps_is_the_input_pulse(lane_case, tmp_path):
    write_ac(tmp_path, lane_case)
    assert lanecore.Lane(tmp_path, 1.2, behavioural=True).priming_pulse(0, "input", 1e-9) == ("input", 1e-9)
    with pytest.raises(Exception, match="vtap"):
        lanecore.Lane(tmp_path, 1.2).priming_pulse(0, "input", 1e-9)
