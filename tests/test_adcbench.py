import numpy as np
import pytest

from kresta import adcbench, spice


def synthetic_rows(plan, thresholds, dynamic_shift=0.0, gain=10.0):
    """Slots read from an ideal ADC whose comparator k flips at thresholds[k-1].

    The master's imbalance is gain times the overdrive. After a large sample the centre
    comparator's threshold moves by dynamic_shift towards that sample's sign.
    """
    rows = []
    previous = 0.0
    for slot in plan.slots:
        value = slot.target_mv
        masters, bits = [], []
        for k, threshold in enumerate(thresholds, start=1):
            if k == 4 and slot.kind in ("after_high", "after_low"):
                threshold = threshold + np.sign(previous) * dynamic_shift
            masters.append(gain * (value - threshold) * 1e-3)
            bits.append(int(value > threshold))
        rows.append((value, masters, bits))
        previous = value
    return rows


def test_nominal_adc_reads_zero_error():
    plan = adcbench.Plan()
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV))
    assert result["threshold_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["dynamic_errors"] == 0
    assert result["dynamic_offset"] == pytest.approx(0.0, abs=1e-9)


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


def test_dynamic_shift_sign_and_errors():
    plan = adcbench.Plan()
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV, dynamic_shift=3.5))
    assert result["after_high"] == pytest.approx(3.5, abs=1e-6)
    assert result["after_low"] == pytest.approx(-3.5, abs=1e-6)
    assert abs(result["dynamic_offset"]) == pytest.approx(3.5, abs=1e-6)
    # test samples at +3 mV after +200 mV and -3 mV after -200 mV are decided wrong
    assert result["dynamic_errors"] == 2


def test_master_sign_disagreeing_with_bits_falls_back_to_midpoint():
    assert adcbench.crossing(-1.0, 1.0, 0.5, 0.8) == pytest.approx(0.0)
    assert adcbench.crossing(-1.0, 1.0, -0.1, 0.3) == pytest.approx(-0.5)


def test_missing_static_slots_fail():
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    kept = [(slot, row) for slot, row in zip(plan.slots, rows)
            if not (slot.kind == "static" and slot.comparator == 2)]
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


def test_plan_without_dynamic_test_reads_thresholds_only():
    plan = adcbench.Plan(dynamic=False)
    assert not [slot for slot in plan.slots if slot.kind in ("pre", "after_high", "after_low")]
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + 1.5))
    assert result["threshold_error"] == pytest.approx(1.5, abs=1e-6)
    assert "dynamic_errors" not in result
