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
    rows[0] = None
    return rows


# CLOCKED JUDGEMENT

def test_nominal_adc_reads_zero_error():
    plan = adcbench.Plan()
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV))
    assert result["threshold_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["hysteresis_max"] == pytest.approx(0.0, abs=1e-9)


def test_known_offsets_are_found_inside_their_windows():
    offsets = np.array([0.3, -1.7, 2.9, -4.1, 5.5, -6.6, 7.2])
    thresholds = adcbench.NOMINAL_MV + offsets
    plan = adcbench.Plan(centres=thresholds + np.array([1.0, -2.0, 0.5, 2.5, -3.0, 0.0, 1.5]))
    result = adcbench.judge(plan, synthetic_rows(plan, thresholds))
    assert result["thresholds"] == pytest.approx(thresholds, abs=1e-6)
    assert result["threshold_error"] == pytest.approx(7.2, abs=1e-6)


@pytest.mark.parametrize("worst", [0, 6])
def test_worst_is_picked_in_either_order(worst):
    offsets = np.zeros(7)
    offsets[worst] = -5.3
    offsets[6 - worst] = 3.1
    plan = adcbench.Plan(centres=adcbench.NOMINAL_MV + offsets)
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets))
    assert result["threshold_error"] == pytest.approx(5.3, abs=1e-6)


def test_hysteresis_cancels_in_the_threshold_and_is_reported():
    offsets = np.array([0.4, -1.1, 2.2, -3.3, 1.0, 0.0, -0.7])
    plan = adcbench.Plan(centres=adcbench.NOMINAL_MV + offsets)
    result = adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV + offsets, hysteresis=2.5))
    assert result["thresholds"] == pytest.approx(adcbench.NOMINAL_MV + offsets, abs=1e-6)
    assert result["hysteresis"] == pytest.approx(np.full(7, 2.5), abs=1e-6)


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_threshold_beyond_the_window_fails_the_run(side):
    plan = adcbench.Plan()
    thresholds = adcbench.NOMINAL_MV.copy()
    thresholds[3] += side * (plan.half_window_mv + 1.0)
    with pytest.raises(adcbench.OutsideWindow):
        adcbench.judge(plan, synthetic_rows(plan, thresholds))


def test_hysteresis_wider_than_the_window_fails_the_run():
    plan = adcbench.Plan()
    with pytest.raises(adcbench.OutsideWindow):
        adcbench.judge(plan, synthetic_rows(plan, adcbench.NOMINAL_MV, hysteresis=plan.half_window_mv + 1))


def test_master_sign_disagreeing_with_bits_takes_the_slot_that_disagrees():
    assert adcbench.crossing(-1.0, 1.0, 0.5, 0.8) == pytest.approx(-1.0)
    assert adcbench.crossing(-1.0, 1.0, -0.8, -0.05) == pytest.approx(1.0)
    assert adcbench.crossing(-1.0, 1.0, -0.1, 0.3) == pytest.approx(-0.5)


# GARBLED OR MISSING RECORDS

def test_missing_slot_fails():
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    kept = [(slot, row) for slot, row in zip(plan.slots, rows)
            if not (slot.kind == "fall_low" and slot.comparator == 2)]
    plan.slots = [slot for slot, _ in kept]
    with pytest.raises(spice.SpiceError, match="comparator 2 has no fall_low"):
        adcbench.judge(plan, [row for _, row in kept])


def test_short_record_fails():
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    with pytest.raises(spice.SpiceError):
        adcbench.judge(plan, rows[:-3])


@pytest.mark.parametrize("garble", ["unread", "nan", "short"])
def test_garbled_slot_fails(garble):
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "rise_high" and slot.comparator == 5)
    value, masters, bits = rows[index]
    if garble == "unread":
        rows[index] = None
    elif garble == "nan":
        masters = list(masters)
        masters[4] = float("nan")
        rows[index] = (value, masters, bits)
    else:
        rows[index] = (value, masters[:4], bits[:4])
    with pytest.raises(spice.SpiceError):
        adcbench.judge(plan, rows)


def test_duplicated_slot_fails():
    plan = adcbench.Plan()
    plan.slots.append(adcbench.Slot(0.0, "rise_low", 4))
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    with pytest.raises(spice.SpiceError, match="stray"):
        adcbench.judge(plan, rows)


def test_record_without_a_latch_vector_fails():
    plan = adcbench.Plan()
    times = np.linspace(0, plan.stop, 2000)
    clock = np.sin(2 * np.pi * (times - plan.first_edge - 16e-12) / adcbench.PERIOD)
    vectors = {"v(xadc.sckp)": clock, "v(xadc.sckn)": -clock,
               "v(xfe.ctlp)": np.zeros_like(times), "v(xfe.ctln)": np.zeros_like(times)}
    with pytest.raises(spice.SpiceError, match="no vector"):
        adcbench.read_slots(plan, times, vectors)


def test_record_that_stops_early_fails():
    plan = adcbench.Plan()
    times = np.linspace(0, plan.stop / 2, 2000)
    clock = np.sin(2 * np.pi * (times - plan.first_edge - 16e-12) / adcbench.PERIOD)
    vectors = {"v(xadc.sckp)": clock, "v(xadc.sckn)": -clock,
               "v(xfe.ctlp)": np.zeros_like(times), "v(xfe.ctln)": np.zeros_like(times)}
    with pytest.raises(spice.SpiceError, match="sampling edges"):
        adcbench.read_slots(plan, times, vectors)


# STATIC PASS

def ramp_record(thresholds_mv, gain=240.0, lag=50e-12):
    """Ramp of a linear front end with lag, and preamp outputs that cross at thresholds_mv."""
    corners = adcbench.ramp_points(adcbench.RAMP_TOP)
    times = np.linspace(0, corners[-1][0], 4001)
    drive = np.interp(times, *zip(*corners))
    ctl_mv = gain * np.interp(times - lag, times, drive)
    preamps = [(ctl_mv - t) * 5e-3 for t in thresholds_mv]
    return times, drive, ctl_mv, preamps


def test_static_thresholds_cancel_the_ramp_lag():
    thresholds = adcbench.NOMINAL_MV + np.array([1.0, -2.0, 0.0, 3.0, -1.5, 0.5, 2.0])
    times, drive, ctl_mv, preamps = ramp_record(thresholds)
    assert adcbench.static_thresholds(times, drive, ctl_mv, preamps) == pytest.approx(thresholds, abs=0.05)
    grid, curve = adcbench.drive_map(times, drive, ctl_mv, adcbench.RAMP_TOP)
    assert np.interp(0.5, grid, curve) == pytest.approx(120.0, abs=0.5)


def test_preamp_that_never_crosses_fails():
    times, drive, ctl_mv, preamps = ramp_record(adcbench.NOMINAL_MV)
    preamps[6] = np.full_like(times, -0.1)
    with pytest.raises(spice.SpiceError, match="preamp 7"):
        adcbench.static_thresholds(times, drive, ctl_mv, preamps)


def test_drive_map_that_falls_fails():
    times, drive, ctl_mv, _ = ramp_record(adcbench.NOMINAL_MV)
    with pytest.raises(spice.SpiceError):
        adcbench.drive_map(times, drive, -ctl_mv, adcbench.RAMP_TOP)


# STIMULUS

def test_drive_changes_on_falling_edges():
    plan = adcbench.Plan()
    levels = [slot.target_mv / 1000 for slot in plan.slots]
    points = adcbench.drive_points(plan, levels)
    times = np.array([t for t, _ in points])
    assert points[0] == (0.0, 0.0)
    assert np.all(np.diff(times) >= 0)
    # every level holds across its own sampling edge
    for index, level in enumerate(levels):
        edge = plan.source_edge(index)
        assert np.interp(edge, times, [v for _, v in points]) == pytest.approx(level)


def test_predistorted_drive_meets_every_target_through_the_response():
    response = np.array([1.9, 1.1, 0.97, 1.01])
    targets = [0.3, 0.3, -0.2, 0.5, 0.5, 0.5, 0.1, -0.4, -0.4]
    levels = adcbench.predistorted(targets, response)
    changes = np.diff([0.0] + levels)
    for n, target in enumerate(targets):
        reached = sum((response[n - m] if n - m < len(response) else 1.0) * changes[m] for m in range(n + 1))
        assert reached == pytest.approx(target, abs=1e-12)


def test_step_response_is_read_at_each_slot():
    times = np.linspace(adcbench.STEP_AT - 1e-9, adcbench.STEP_AT + 2e-9, 3001)
    ctl_mv = np.where(times > adcbench.STEP_AT, 48.0, 0.0)
    response = adcbench.step_response(times, ctl_mv, 48.0)
    assert response == pytest.approx(np.ones(adcbench.STEP_SAMPLES))
    with pytest.raises(spice.SpiceError):
        adcbench.step_response(times[:1200], ctl_mv[:1200], 48.0)


def test_each_visit_rises_then_falls_about_its_centre():
    plan = adcbench.Plan()
    for k in range(1, 8):
        levels = {slot.kind: slot.target_mv for slot in plan.slots if slot.comparator == k}
        centre = adcbench.NOMINAL_MV[k - 1]
        assert levels["lead"] == levels["rise_low"] == levels["fall_low"] == centre - plan.half_window_mv
        assert levels["rise_high"] == levels["fall_high"] == centre + plan.half_window_mv
    kinds = [slot.kind for slot in plan.slots if slot.comparator == 3]
    assert kinds == ["lead", "rise_low", "rise_high", "fall_high", "fall_low"]
    assert plan.slots[0].target_mv == adcbench.NOMINAL_MV[0] - plan.half_window_mv - adcbench.JUMP_MV


def test_decision_before_a_pair_is_checked():
    plan = adcbench.Plan()
    rows = synthetic_rows(plan, adcbench.NOMINAL_MV)
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "fall_high" and slot.comparator == 3)
    value, masters, bits = rows[index - 1]
    bits = list(bits)
    bits[2] = 0
    rows[index - 1] = (value, masters, bits)
    with pytest.raises(adcbench.OutsideWindow, match="comparator 3"):
        adcbench.judge(plan, rows)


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


def test_static_cells_keep_the_preamps_and_cut_the_latches():
    cells = "\n".join([
        ".subckt comparator inp inn ckp ckn qp qn vcc vss vbn pap pan",
        "XQpa inpc inp pe vss npn13G2 nx=2",
        "XRlp vcc pap vss rppd w=4e-6 l=2.1e-6",
        "XQmtp mn pap mt vss npn13G2 nx=1",
        "XQsck st ckp stail vss npn13G2 nx=2",
        ".ends comparator",
        ".subckt encoder t1p t1n ckp ckn b0p b0n vcc vss vbn",
        "XQx a t1p b vss npn13G2 nx=1",
        ".ends encoder",
        ".subckt bias vcc vss vbn vbg",
        "XQa1 colla core ptat vss npn13G2 nx=1",
        ".ends bias"])
    cut = adcbench.static_cells(cells)
    assert "XQpa inpc inp pe vss npn13G2 nx=2" in cut
    assert "XRlp" in cut and "XQa1" in cut
    assert "XQmtp" not in cut and "XQsck" not in cut and "XQx" not in cut
    assert "t1p vss vss rppd" in cut and "b0n vss vss rppd" in cut and "vbn vss vss" not in cut


def test_static_cells_without_a_comparator_fail():
    with pytest.raises(spice.SpiceError):
        adcbench.static_cells(".subckt bias vcc vss vbn vbg\n.ends bias\n")


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_window_missed_moves_towards_the_threshold(side):
    plan = adcbench.Plan()
    thresholds = adcbench.NOMINAL_MV.copy()
    thresholds[4] += side * 11.0
    rows = synthetic_rows(plan, thresholds, hysteresis=1.0)
    with pytest.raises(adcbench.OutsideWindow, match="comparator 5"):
        adcbench.judge(plan, rows)
    centres = adcbench.recentred(plan, rows)
    expected = adcbench.NOMINAL_MV.copy()
    expected[4] += side * plan.half_window_mv
    assert centres == pytest.approx(expected)
    again = adcbench.Plan(centres=centres)
    result = adcbench.judge(again, synthetic_rows(again, thresholds, hysteresis=1.0))
    assert result["threshold_error"] == pytest.approx(11.0, abs=1e-6)


def test_static_pass_header_drops_the_mismatch_sections():
    header = ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n.lib /kit/cornerRES.lib res_typ\n.option seed=3\n"
    assert adcbench.nominal_header(header) == ".lib /kit/cornerHBT.lib hbt_typ\n.lib /kit/cornerRES.lib res_typ\n.option seed=3\n"
