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
    assert adcbench.static_thresholds(times, ctl_mv, preamps) == pytest.approx(thresholds, abs=0.05)
    grid, curve = adcbench.drive_map(times, drive, ctl_mv, adcbench.RAMP_TOP)
    assert np.interp(0.5, grid, curve) == pytest.approx(120.0, abs=0.5)


def test_preamp_that_never_crosses_fails():
    times, drive, ctl_mv, preamps = ramp_record(adcbench.NOMINAL_MV)
    preamps[6] = np.full_like(times, -0.1)
    with pytest.raises(spice.SpiceError, match="preamp 7"):
        adcbench.static_thresholds(times, ctl_mv, preamps)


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

def memory_rows(plan, thresholds, memory_mv):
    """Slots read from an ADC whose comparator k flips at thresholds[k-1], moved by memory_mv
    towards the previous decision."""
    return synthetic_rows(plan, thresholds, hysteresis=memory_mv)


def test_memory_slots_follow_their_large_samples():
    plan = adcbench.Plan(memory=True)
    alone = adcbench.Plan(visits=False, memory=True)
    assert [s.kind for s in alone.slots if s.comparator] == [s.kind for s in plan.slots if s.kind in adcbench.MEMORY_KINDS]
    assert {s.target_mv for s in alone.slots if s.kind == "settle"} == {-adcbench.MEMORY_JUMP_MV}
    kinds = [(slot.kind, slot.comparator) for slot in plan.slots if slot.kind in adcbench.MEMORY_KINDS]
    assert len(kinds) == 42
    assert kinds[:6] == [("hold_low", 1), ("memory_low", 1), ("after_low", 1),
                         ("hold_high", 1), ("memory_high", 1), ("after_high", 1)]
    assert plan.slots[plan.visits_end].kind == "hold_low"
    assert adcbench.Plan().slots == [s for s in plan.slots if s.kind not in adcbench.MEMORY_KINDS]


def test_adc_without_memory_decides_every_small_sample_right():
    plan = adcbench.Plan(memory=True)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 0.0)
    result = adcbench.judge(plan, rows)
    found = adcbench.memory(plan, rows, result["thresholds"])
    assert len(found) == 14
    assert all(entry[4] == "right" for entry in found)
    assert {round(overdrive, 6) for _, _, overdrive, _, _, _ in found} == {1.0, -1.0}


def test_adc_with_memory_decides_small_samples_wrong():
    plan = adcbench.Plan(memory=True, half_window_mv=6.0)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 2.0)
    result = adcbench.judge(plan, rows)
    assert result["thresholds"] == pytest.approx(adcbench.NOMINAL_MV, abs=1e-6)
    found = adcbench.memory(plan, rows, result["thresholds"])
    assert sum(entry[4] == "wrong" for entry in found) == 14


def test_small_sample_at_the_threshold_is_untested():
    plan = adcbench.Plan(memory=True, centres=adcbench.NOMINAL_MV + 0.8)
    rows = memory_rows(plan, adcbench.NOMINAL_MV + 0.8, 0.0)
    found = adcbench.memory(plan, rows, adcbench.NOMINAL_MV + 1.5)
    assert {verdict for _, kind, _, _, verdict, _ in found if kind == "after_low"} == {"untested"}
    assert {verdict for _, kind, _, _, verdict, _ in found if kind == "after_high"} == {"right"}


def test_large_sample_decided_against_its_sign_is_wrong():
    plan = adcbench.Plan(memory=True)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 0.0)
    index = next(i for i, slot in enumerate(plan.slots) if slot.kind == "memory_high" and slot.comparator == 6)
    value, masters, bits = rows[index]
    bits = list(bits)
    bits[5] = 0
    rows[index] = (value, masters, bits)
    found = adcbench.memory(plan, rows, adcbench.NOMINAL_MV)
    assert [(k, kind, verdict) for k, kind, _, _, verdict, _ in found if verdict != "right"] == [(6, "memory_high", "wrong")]


def test_memory_record_missing_a_small_sample_fails():
    plan = adcbench.Plan(memory=True)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 0.0)
    plan.slots, rows = plan.slots[:-1], rows[:-1]
    with pytest.raises(spice.SpiceError, match="13 small samples"):
        adcbench.memory(plan, rows, adcbench.NOMINAL_MV)


def test_memory_wider_than_the_window_is_caught_by_growing_it():
    """An ADC whose decisions lean towards the previous sample by 0.44 of the jump, as th_7 did
    at slow, with its first window 2 mV off centre."""
    def rows_for(plan, threshold, alpha=0.44):
        rows, previous = [], None
        for slot in plan.slots:
            value = slot.target_mv
            seen = value if previous is None else (1 - alpha) * value + alpha * previous
            previous = value
            bits = [int(seen > t) for t in threshold]
            rows.append((value, [(seen - t) * 1e-2 for t in threshold], bits))
        rows[0] = None
        return rows

    thresholds = adcbench.NOMINAL_MV.copy()
    thresholds[6] += 5.0
    plan = adcbench.Plan(centres=adcbench.NOMINAL_MV + np.array([0, 0, 0, 0, 0, 0, 3.0]))
    with pytest.raises(adcbench.OutsideWindow, match="comparator 7"):
        adcbench.judge(plan, rows_for(plan, thresholds))
    centres, widths = adcbench.recentred(plan, rows_for(plan, thresholds))
    again = adcbench.Plan(centres=centres, half_window_mv=widths)
    result = adcbench.judge(again, rows_for(again, thresholds))
    assert abs(result["thresholds"][6] - thresholds[6]) < 2.0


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


def test_taps_that_lag_are_told_from_a_comparator_that_remembers():
    plan = adcbench.Plan(memory=True)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 2.0)
    # the taps still carry the previous sample's sign for comparators 1 to 3, and have crossed
    # for the rest, where the decision went against them
    taps = [None] + [[(-3.0 if slot.kind == "after_low" else 3.0) if k <= 3 else
                      (0.8 if slot.kind == "after_low" else -0.8) for k in range(1, 8)]
                     for slot in plan.slots[1:]]
    found = adcbench.memory(plan, rows, adcbench.NOMINAL_MV, taps)
    counts = adcbench.memory_counts(found)
    assert counts == {"errors": 14, "untested": 0, "taps_lagging": 6, "against_own_input": 8}


def test_memory_without_tap_differences_fails():
    plan = adcbench.Plan(memory=True)
    rows = memory_rows(plan, adcbench.NOMINAL_MV, 0.0)
    taps = [None] * len(plan.slots)
    with pytest.raises(spice.SpiceError, match="no tap difference"):
        adcbench.memory(plan, rows, adcbench.NOMINAL_MV, taps)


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
