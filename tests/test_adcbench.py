import numpy as np
import pytest

from kresta import adcbench, spice


def synthetic_rows(plan, thresholds, hysteresis=0.0, gain=10.0):
    """Slots read from an ideal ADC whose comparator k flips at thresholds[k-1].

    The master's imbalance is gain times the overdrive. A comparator whose last decision was
    low needs hysteresis more to flip high, and the reverse.
    """
    rows = []
    last = [0] * len(thresholds)
    for slot in plan.slots:
        value = slot.target_mv
        masters, bits = [], []
        for k, threshold in enumerate(thresholds, start=1):
            shifted = threshold + (hysteresis if last[k - 1] == 0 else -hysteresis)
            masters.append(gain * (value - shifted) * 1e-3)
            bits.append(int(value > shifted))
        last = bits
        rows.append((value, masters, bits))
    return rows


def test_nominal_adc_reads_zero_error():
    plan = adcbench.Plan()
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV))
    assert result["threshold_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["hysteresis_max"] == pytest.approx(0.0, abs=1e-9)


def test_known_offsets_are_found_between_steps():
    plan = adcbench.Plan()
    offsets = np.array([0.3, -1.7, 2.9, -4.1, 5.5, -6.6, 7.2])
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets))
    assert result["thresholds"] == pytest.approx(adcbench.NOMINAL_MV + offsets, abs=1e-6)
    assert result["threshold_error"] == pytest.approx(7.2, abs=1e-6)


@pytest.mark.parametrize("worst", [0, 6])
def test_worst_is_picked_in_either_order(worst):
    plan = adcbench.Plan()
    offsets = np.zeros(7)
    offsets[worst] = -5.3
    offsets[6 - worst] = 3.1
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets))
    assert result["threshold_error"] == pytest.approx(5.3, abs=1e-6)


def test_threshold_beyond_the_window_reads_at_least_the_window():
    plan = adcbench.Plan()
    offsets = np.full(7, 18.0)
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets))
    assert result["threshold_error"] > plan.window_mv
    assert result["outside"] == [1, 2, 3, 4, 5, 6, 7]


def test_hysteresis_cancels_in_the_threshold_and_is_reported():
    plan = adcbench.Plan()
    offsets = np.array([0.4, -1.1, 2.2, -3.3, 1.0, 0.0, -0.7])
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets, hysteresis=2.5))
    assert result["thresholds"] == pytest.approx(adcbench.NOMINAL_MV + offsets, abs=1e-6)
    assert result["hysteresis"] == pytest.approx(np.full(7, 2.5), abs=1e-6)


def test_master_sign_disagreeing_with_bits_falls_back_to_midpoint():
    assert adcbench.crossing(-1.0, 1.0, 0.5, 0.8) == pytest.approx(0.0)
    assert adcbench.crossing(-1.0, 1.0, -0.1, 0.3) == pytest.approx(-0.5)


def test_missing_static_slots_fail():
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    kept = [(slot, row) for slot, row in zip(plan.slots, rows)
            if not (slot.kind == "rising" and slot.comparator == 2)]
    plan.slots = [slot for slot, _ in kept]
    with pytest.raises(spice.SpiceError):
        adcbench.judge(plan, [row for _, row in kept])


def test_drive_changes_on_falling_edges():
    plan = adcbench.Plan()
    points = adcbench.drive_points(plan, lambda mv: mv / 1000)
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) >= 0)
    # every level holds across its own sampling edge
    for index, slot in enumerate(plan.slots):
        edge = plan.source_edge(index)
        assert np.interp(edge, times, [v for _, v in points]) == pytest.approx(slot.target_mv / 1000)


def test_clock_rests_balanced_then_rises_on_each_edge():
    plan = adcbench.Plan()
    points = adcbench.clock_points(plan)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert values[0] == 0.0
    for index in range(1, 5):
        edge = plan.source_edge(index)
        assert np.interp(edge, times, values) == pytest.approx(0.0, abs=1e-9)
        assert np.interp(edge + 10e-12, times, values) > 0.9
        assert np.interp(edge - 10e-12, times, values) < -0.9


def test_vdd_from_header_and_missing_vdd():
    assert adcbench.vdd_of("* x\n.param vdd=2.375\n") == 2.375
    with pytest.raises(spice.SpiceError):
        adcbench.vdd_of(".param vdd_lo=1.2\n")
