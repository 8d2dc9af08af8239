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
    vectors = {"v(k0p)": clock, "v(k0n)": -clock,
               "v(xfe.ctlp)": np.zeros_like(times), "v(xfe.ctln)": np.zeros_like(times)}
    with pytest.raises(spice.SpiceError, match="no vector"):
        adcbench.read_slots(plan, times, vectors, ("k0p", "k0n"))


def test_record_that_stops_early_fails():
    plan = adcbench.Plan()
    times = np.linspace(0, plan.stop / 2, 2000)
    clock = np.sin(2 * np.pi * (times - plan.first_edge - 16e-12) / adcbench.PERIOD)
    vectors = {"v(k0p)": clock, "v(k0n)": -clock,
               "v(xfe.ctlp)": np.zeros_like(times), "v(xfe.ctln)": np.zeros_like(times)}
    with pytest.raises(spice.SpiceError, match="sampling edges"):
        adcbench.read_slots(plan, times, vectors, ("k0p", "k0n"))


# STATIC PASS

def dc_bench(levels, thresholds, gain=0.24, slope=5.0, taps_offset=None):
    """Operating points of a bench whose follower input is a compressed copy of the drive and
    whose preamp k crosses zero at thresholds[k-1], as op_records returns them."""
    offsets = np.zeros(7) if taps_offset is None else np.asarray(taps_offset)
    records = []
    for level in levels:
        ctl = 1000 * gain * level * (1 - 0.04 * level ** 2)
        pre = 330 * np.tanh(slope * (ctl - np.asarray(thresholds)) / 330)
        records.append((ctl, pre, ctl - np.asarray(thresholds) + offsets))
    return records


def static_search(thresholds, gain=0.24, slope=5.0):
    """The static pass's rounds on dc_bench, as Bench.static_pass runs them."""
    levels = [0.0] + [t / 1000 / adcbench.GAIN_GUESS for t in adcbench.NOMINAL_MV if t] + \
        [-adcbench.MAP_DRIVE, adcbench.MAP_DRIVE]
    records = dc_bench(levels, thresholds, gain, slope)
    for _ in range(adcbench.STATIC_ROUNDS):
        _, _, to_drive = adcbench.drive_map(levels, [r[0] for r in records])
        wanted = adcbench.next_levels(records, to_drive)
        if not wanted:
            return adcbench.static_thresholds(records), len(levels)
        levels += wanted
        records += dc_bench(wanted, thresholds, gain, slope)
    raise AssertionError("the search did not settle")


@pytest.mark.parametrize("gain, slope", [(0.24, 5.0), (0.21, 3.5), (0.26, 7.0)])
def test_static_search_finds_known_thresholds(gain, slope):
    thresholds = adcbench.NOMINAL_MV * 1.009 + np.array([1.0, -13.0, 0.4, 18.0, -6.0, 2.5, 9.0])
    (found, taps, distances), points = static_search(thresholds, gain, slope)
    assert found == pytest.approx(thresholds, abs=0.02)
    assert taps == pytest.approx(np.zeros(7), abs=0.02)
    assert np.all(distances <= adcbench.NEAR_MV)
    assert points <= 1 + 8 + 3 * 7


def test_tap_difference_at_the_threshold_is_read():
    thresholds = adcbench.NOMINAL_MV
    offsets = np.array([0.5, -1.25, 0.0, 2.0, -0.75, 0.0, 3.0])
    levels = [t / 1000 / 0.24 + d for t in thresholds for d in (-0.002, 0.003)]
    records = dc_bench(levels, thresholds, taps_offset=offsets)
    _, taps, _ = adcbench.static_thresholds(records)
    assert taps == pytest.approx(offsets, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_secant_takes_the_two_points_nearest_zero_in_either_order(order):
    points = [(140.0, -40.0, 0.0), (149.0, -5.0, 0.0), (153.0, 15.0, 0.0), (170.0, 95.0, 0.0)][::order]
    threshold, _, distance = adcbench.secant(points)
    assert threshold == pytest.approx(150.0)
    assert distance == pytest.approx(3.0)


def test_secant_on_a_falling_preamp_fails():
    with pytest.raises(spice.SpiceError, match="does not rise"):
        adcbench.secant([(149.0, 5.0, 0.0), (151.0, -5.0, 0.0)])


def test_secant_on_saturated_points_fails():
    with pytest.raises(spice.SpiceError, match="linear range"):
        adcbench.secant([(100.0, -300.0, 0.0), (151.0, 2.0, 0.0), (200.0, 300.0, 0.0)])


def test_operating_point_records_are_read_in_millivolts():
    line = "op_level {} 0.15 " + " ".join(["0.001"] * 7) + " " + " ".join(["-0.002"] * 7)
    records = adcbench.op_records("\n".join(line.format(i) for i in (1, 0)), 2)
    assert records[0][0] == pytest.approx(150.0)
    assert records[1][1] == pytest.approx(np.ones(7))
    assert records[0][2] == pytest.approx(np.full(7, -2.0))


@pytest.mark.parametrize("log", [
    "op_level 0 0.15 0.001",
    "op_level 0 0.15 " + " ".join(["0.001"] * 13) + " x",
    "op_level 0 nan " + " ".join(["0.001"] * 14),
    "",
])
def test_garbled_or_missing_operating_point_fails(log):
    with pytest.raises(spice.SpiceError):
        adcbench.op_records(log, 1)


def test_drive_map_that_falls_or_is_left_fails():
    with pytest.raises(spice.SpiceError):
        adcbench.drive_map([0.0, 0.5, 1.0], [0.0, 120.0, 110.0])
    _, _, to_drive = adcbench.drive_map([1.0, -1.0, 0.0], [240.0, -240.0, 0.0])
    assert to_drive(120.0) == pytest.approx(0.5)
    with pytest.raises(spice.SpiceError):
        to_drive(250.0)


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


def test_early_slot_is_solved_on_its_own_response():
    response = np.array([1.9, 1.1, 0.97, 1.01])
    targets = [0.3, -0.2, 0.1]
    plain = adcbench.predistorted(targets, response)
    early = adcbench.predistorted(targets, response, {1: 1.5})
    assert early[0] == plain[0]
    assert (early[1] - early[0]) * 1.5 + (early[0] - 0.0) * response[1] == pytest.approx(-0.2)
    assert early[1] != pytest.approx(plain[1])


def test_step_response_is_read_at_each_slot():
    times = np.linspace(0.0, adcbench.STEP_AT + 2e-9, 3001)
    ctl_mv = np.where(times > adcbench.STEP_AT, 48.0, 0.0)
    response, early = adcbench.step_response(times, ctl_mv, 48.0)
    assert response == pytest.approx(np.ones(adcbench.STEP_SAMPLES))
    assert early == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError):
        adcbench.step_response(times[:600], ctl_mv[:600], 48.0)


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


ADC_CELLS = """.subckt comparator inp inn ckp ckn qp qn vcc vss vbn
XQmck mt ckn mtail vss npn13G2 Nx=2
.ends comparator
.subckt flash_adc inp inn ckp ckn vbg b0p b0n vcc vss vbn
{spine}Xc1 tp0 tn6 {clock} th1p th1n vcc vss vbn comparator
.ends flash_adc
"""


def test_comparator_clock_on_the_adc_ports_is_the_driver_net():
    cells = ADC_CELLS.format(spine="", clock="ckp ckn")
    assert adcbench.clock_nets(cells) == ("k0p", "k0n")


def test_comparator_clock_on_an_inner_spine_is_the_adc_net():
    spine = "XCckp ckp sckp cap_cmim w=36.5e-6 l=36.5e-6\nXCckn ckn sckn cap_cmim w=36.5e-6 l=36.5e-6\n"
    cells = ADC_CELLS.format(spine=spine, clock="sckp sckn")
    assert adcbench.clock_nets(cells) == ("xadc.sckp", "xadc.sckn")


def test_cells_without_a_flash_adc_fail():
    with pytest.raises(spice.SpiceError):
        adcbench.clock_nets(".subckt comparator inp inn ckp ckn qp qn vcc vss vbn\n.ends comparator\n")


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_window_missed_moves_towards_the_threshold(side):
    plan = adcbench.Plan()
    thresholds = adcbench.NOMINAL_MV.copy()
    thresholds[4] += side * (plan.half_window_mv + 3.0)
    rows = synthetic_rows(plan, thresholds, hysteresis=1.0)
    with pytest.raises(adcbench.OutsideWindow, match="comparator 5"):
        adcbench.judge(plan, rows)
    centres, widths = adcbench.recentred(plan, rows)
    expected = adcbench.NOMINAL_MV.copy()
    expected[4] += side * plan.half_window_mv / 4
    assert centres == pytest.approx(expected)
    grown = np.full(7, plan.half_window_mv)
    grown[4] *= 1.5
    assert widths == pytest.approx(grown)
    again = adcbench.Plan(centres=centres, half_window_mv=widths)
    result = adcbench.judge(again, synthetic_rows(again, thresholds, hysteresis=1.0))
    assert result["threshold_error"] == pytest.approx(plan.half_window_mv + 3.0, abs=1e-6)


# MEMORY TEST

SMALL_TAPS = {"after_low": 1.0, "again_low": 3.2, "after_high": -1.1, "again_high": -2.9}


def memory_record(plan, memories, gain=30.0, offset=0.0, small_taps=SMALL_TAPS):
    """Rows and tap differences of a memory run on comparators whose master imbalance at the
    edge is gain (tap - offset) plus memories[k-1] x gain towards the previous decision."""
    rows, taps, last = [None], [None], [0] * 7
    for slot in plan.slots[1:]:
        tap = [small_taps.get(slot.kind, slot.target_mv) if k == slot.comparator or slot.kind not in small_taps
               else 100.0 for k in range(1, 8)]
        masters = [gain * (tap[k] - offset + memories[k] * (1 if last[k] else -1)) / 1000 for k in range(7)]
        bits = [int(m > 0) for m in masters]
        rows.append((0.0, masters, bits))
        taps.append(tap)
        last = bits
    return rows, taps


def test_memory_slots_follow_their_large_samples():
    plan = adcbench.Plan(visits=False, memory=True)
    kinds = [(slot.kind, slot.comparator) for slot in plan.slots if slot.comparator]
    assert len(kinds) == 42
    assert kinds[:6] == [("memory_low", 1), ("after_low", 1), ("again_low", 1),
                         ("memory_high", 1), ("after_high", 1), ("again_high", 1)]
    assert [slot.early for slot in plan.slots[3:9]] == [False, True, False, False, True, False]
    full = adcbench.Plan(memory=True)
    assert full.slots[full.visits_end].kind == "memory_low"
    assert adcbench.Plan().slots == [s for s in full.slots if s.kind not in adcbench.MEMORY_KINDS]


def test_small_level_changes_just_after_the_previous_edge():
    plan = adcbench.Plan(visits=False, memory=True)
    levels = [slot.target_mv / 1000 for slot in plan.slots]
    points = adcbench.drive_points(plan, levels)
    times, values = np.array([t for t, _ in points]), np.array([v for _, v in points])
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "after_low")
    edge = plan.source_edge(index - 1)
    assert np.interp(edge + 1e-12, times, values) == pytest.approx(levels[index - 1])
    assert np.interp(edge + adcbench.EARLY_CHANGE + adcbench.EDGE, times, values) == pytest.approx(levels[index])
    hold = index + 2
    assert np.interp(plan.source_edge(hold) - adcbench.PERIOD / 2 - adcbench.EDGE, times, values) == \
        pytest.approx(levels[hold - 1])


@pytest.mark.parametrize("memories, errors", [(np.zeros(7), 0), (np.array([0.4, 0.0, 2.5, 0.0, 0.0, 0.0, 0.7]), 2),
                                              (np.array([-0.3, 0.2, 0.0, 1.5, 0.0, 4.0, 0.1]), 6),
                                              (np.array([0.6, -0.9, 0.0, 0.3, 0.0, -0.2, 0.5]), 0),
                                              (np.array([-0.2, 0.9, 0.0, -0.6, 0.0, -0.3, 0.5]), 0)])
def test_memory_of_each_comparator_is_recovered(memories, errors):
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, memories)
    results = adcbench.memory(plan, rows, taps)
    assert [r["memory_mv"] for r in results] == pytest.approx(list(memories), abs=1e-9)
    assert [r["offset_mv"] for r in results] == pytest.approx([0.0] * 7, abs=1e-9)
    assert [r["residual_mv"] for r in results] == pytest.approx([0.0] * 7, abs=1e-9)
    counts = adcbench.memory_counts(results)
    assert counts["memory_mv"] == pytest.approx(max(memories, key=abs))
    # a memory over 1 mV turns both 1 mV samples, and one over 2.5 mV the second samples too
    assert counts["errors"] == errors
    assert counts["untested"] == 0


def test_decisions_are_judged_against_the_taps_not_the_follower_input():
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.zeros(7), offset=-2.0)
    results = adcbench.memory(plan, rows, taps)
    assert results[0]["offset_mv"] == pytest.approx(-2.0)
    verdicts = {kind: verdict for kind, _, _, verdict in results[0]["samples"]}
    assert verdicts == {"after_low": "right", "again_low": "right", "after_high": "wrong", "again_high": "right"}


def test_small_tap_difference_is_untested():
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.zeros(7))
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "after_high" and slot.comparator == 2)
    taps[index] = list(taps[index])
    taps[index][1] = -0.3
    results = adcbench.memory(plan, rows, taps)
    assert adcbench.memory_counts(results)["untested"] == 1


def test_taps_that_do_not_separate_the_memory_leave_it_unresolved():
    """Second samples at the first ones' taps, after first samples decided with the previous
    sign, give a previous decision that always opposes the tap."""
    plan = adcbench.Plan(visits=False, memory=True)
    flat = {"after_low": 1.0, "again_low": 1.0, "after_high": -1.0, "again_high": -1.0}
    rows, taps = memory_record(plan, np.full(7, 3.0), small_taps=flat)
    results = adcbench.memory(plan, rows, taps)
    assert all(result["memory_mv"] is None for result in results)
    assert {result["unresolved"] for result in results} == {"previous decisions and taps do not separate"}
    assert adcbench.memory_counts(results)["unresolved"] == 7
    assert adcbench.memory_counts(results)["memory_mv"] is None


@pytest.mark.parametrize("garble", ["no_tap", "nan_tap", "unread", "missing"])
def test_garbled_memory_record_fails(garble):
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.zeros(7))
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "again_low" and slot.comparator == 6)
    if garble == "no_tap":
        taps[index] = None
    elif garble == "nan_tap":
        taps[index] = [float("nan")] * 7
    elif garble == "unread":
        rows[index] = None
    else:
        del plan.slots[index], rows[index], taps[index]
    with pytest.raises(spice.SpiceError):
        adcbench.memory(plan, rows, taps)


def test_large_sample_decided_against_its_sign_is_an_error():
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.zeros(7))
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "memory_high" and slot.comparator == 6)
    value, masters, bits = rows[index]
    rows[index] = (value, masters, [*bits[:5], 0, bits[6]])
    results = adcbench.memory(plan, rows, taps)
    assert results[5]["wrong_large"] == ["memory_high"]


# SOLVER FALLBACKS

def fallback_order(monkeypatch, tmp_path, outcomes, start=True):
    """Deck names that Bench.run tries, where outcomes maps a deck name to the error it raises."""
    tried = []

    def fake_run(deck, folder, name, timeout=3600):
        tried.append(name)
        if name in outcomes:
            # ngspice exits non-zero, and the log holds the reason
            (tmp_path / f"{name}.log").write_text(outcomes[name] + "\n")
            raise spice.SpiceError(f"ngspice exited 1 on {name}.sp; see {name}.log")
        return "log"

    monkeypatch.setattr(spice, "run", fake_run)
    bench = adcbench.Bench(tmp_path, 2.5, ("k0p", "k0n"))
    bench.start = {"xbias.ref": 1.2} if start else {}
    bench.run("body", ["tran 1p 1n 0 {cap}"], "deck", caps=("4p", "3p"))
    return tried


OP_FAILED = "Error: Transient op failed, timestep too small"
STEP_STALLED = "doAnalyses: TRAN:  Timestep too small; time = 5.91e-10"


def test_operating_point_failure_tries_default_stepping_then_the_static_start(monkeypatch, tmp_path):
    tried = fallback_order(monkeypatch, tmp_path, {"deck": OP_FAILED, "deck_klu": OP_FAILED})
    assert tried == ["deck", "deck_klu", "deck_start"]


def test_stalled_step_goes_to_the_next_cap(monkeypatch, tmp_path):
    tried = fallback_order(monkeypatch, tmp_path, {"deck": STEP_STALLED})
    assert tried == ["deck", "deck_3p"]


def test_operating_point_that_klu_cannot_find_goes_to_the_sparse_solver(monkeypatch, tmp_path):
    tried = fallback_order(monkeypatch, tmp_path, {name: OP_FAILED for name in ["deck", "deck_klu", "deck_start"]})
    assert tried == ["deck", "deck_klu", "deck_start", "deck_sparse"]


def test_every_failure_ends_on_the_sparse_solver_then_fails(monkeypatch, tmp_path):
    names = ["deck", "deck_3p", "deck_3p_klu", "deck_sparse"]
    with pytest.raises(spice.SpiceError):
        fallback_order(monkeypatch, tmp_path, {name: STEP_STALLED for name in names[:2]}
                       | {name: OP_FAILED for name in names[2:]}, start=False)


def test_spine_start_only_where_the_adc_has_a_spine(tmp_path):
    inner = adcbench.Bench(tmp_path, 2.375, ("xadc.sckp", "xadc.sckn"))
    assert inner.spine_start() == ".nodeset v(xadc.ckref)=1.472 v(xadc.sckp)=1.472 v(xadc.sckn)=1.472"
    assert adcbench.Bench(tmp_path, 2.375, ("k0p", "k0n")).spine_start() == ""
    assert inner.spine_start() in inner.netlist("vdrv dd 0 0", "", "title")


def test_comparator_inputs_map_the_adc_ports_and_inner_taps():
    cells = """.subckt comparator inp inn ckp ckn qp qn vcc vss vbn
.ends comparator
.subckt flash_adc inp inn ckp ckn vbg vcc vss vbn
""" + "\n".join(f"Xc{k} {'inp' if k == 4 else f'cp{k}'} cn{k} ckp ckn th{k}p th{k}n vcc vss vbn comparator"
                 for k in range(1, 8)) + "\n.ends flash_adc\n"
    inputs = adcbench.comparator_inputs(cells)
    assert inputs[3] == ("o0p", "xadc.cn4") and inputs[0] == ("xadc.cp1", "xadc.cn1")
    with pytest.raises(spice.SpiceError):
        adcbench.comparator_inputs(cells.replace("Xc7", "Xd7"))


def test_master_falling_with_its_taps_leaves_the_memory_unresolved():
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.zeros(7), gain=-30.0)
    results = adcbench.memory(plan, rows, taps)
    assert adcbench.memory_counts(results)["unresolved"] == 7
    assert {result["unresolved"] for result in results} == {"fitted master gain not positive"}


def test_memory_fit_that_misses_a_sample_is_not_resolved():
    plan = adcbench.Plan(visits=False, memory=True)
    rows, taps = memory_record(plan, np.full(7, 0.5))
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "again_high" and slot.comparator == 3)
    value, masters, bits = rows[index]
    rows[index] = (value, [*masters[:2], masters[2] + 0.2, *masters[3:]], bits)
    results = adcbench.memory(plan, rows, taps)
    assert results[2]["memory_mv"] is None and results[2]["unresolved"].startswith("fit misses a sample by")
    assert results[2]["residual_mv"] > adcbench.MEMORY_FIT_MV
    assert [r["memory_mv"] for i, r in enumerate(results) if i != 2] == pytest.approx([0.5] * 6)
