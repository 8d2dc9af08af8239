import numpy as np
import pytest

from kresta import spice, thresholds

START = thresholds.SETTLE_S
TURN = thresholds.SETTLE_S + thresholds.RAMP_S
TRUE = np.array([[-151.0, -99.0, -52.0, 1.5, 48.0, 101.0, 149.0],
                 [-149.0, -101.5, -50.0, -2.0, 50.5, 98.0, 152.0],
                 [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0],
                 [-153.0, -97.0, -48.5, 3.0, 51.0, 99.5, 147.5]])


def ramp_record(gain=0.45, offset_mv=4.0, lag=0.4e-9, flip=None, stuck=None):
    """The threshold deck's record, with ADC 0's input `gain` times the source plus an offset,
    and every preamp a lagging linear stage through zero at its threshold."""
    times = np.linspace(0.0, TURN + thresholds.RAMP_S, 24001)
    corners = ([0.0, START / 2, START, TURN, TURN + thresholds.RAMP_S], [0.0, -1.0, -1.0, 1.0, -1.0])
    level = np.interp(times, *corners) * thresholds.SWING_V / 2
    vectors = {"v(sp)": 1.9 + level, "v(sn)": 1.9 - level}
    adc0 = gain * 2 * level + offset_mv * 1e-3
    late = np.interp(times - lag, times, adc0)
    for adc in range(4):
        vectors[f"v(xlane.o{adc}p)"] = 1.5 + adc0 / 2
        vectors[f"v(xlane.o{adc}n)"] = 1.5 - adc0 / 2
        for k in range(1, 8):
            drive = 5.0 * (late - offset_mv * 1e-3 - TRUE[adc, k - 1] * 1e-3)
            if flip == (adc, k):
                drive = -drive
            if stuck == (adc, k):
                drive = np.full_like(times, 0.2)
            vectors[f"v({thresholds.preamp_node(adc, k, 'pap')})"] = 2.2 + drive / 2
            vectors[f"v({thresholds.preamp_node(adc, k, 'pan')})"] = 2.2 - drive / 2
    return times, vectors


def test_known_thresholds_referred_to_adc0_input():
    times, vectors = ramp_record()
    table = thresholds.referred(times, vectors, START, TURN)
    assert table.shape == (4, 7)
    assert np.max(np.abs(table - TRUE)) < 0.2


def test_lag_cancels_between_the_two_ramps():
    times, vectors = ramp_record(lag=1.5e-9)
    assert np.max(np.abs(thresholds.referred(times, vectors, START, TURN) - TRUE)) < 0.2


def test_preamp_sign_does_not_move_the_crossing():
    times, vectors = ramp_record(flip=(2, 5))
    assert thresholds.referred(times, vectors, START, TURN)[2, 4] == pytest.approx(TRUE[2, 4], abs=0.2)


def test_stuck_preamp_or_missing_vector_fails():
    times, vectors = ramp_record(stuck=(3, 7))
    with pytest.raises(thresholds.ThresholdError, match="ADC 3 comparator 7"):
        thresholds.referred(times, vectors, START, TURN)
    times, vectors = ramp_record()
    del vectors[f"v({thresholds.preamp_node(1, 4, 'pan')})"]
    with pytest.raises(thresholds.ThresholdError, match="no vector"):
        thresholds.referred(times, vectors, START, TURN)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.referred(times, ramp_record()[1], TURN, START)


def test_deck_holds_every_master_in_track_and_saves_each_preamp():
    deck = thresholds.deck(2.5, 1.9, clock_high=1.6, clock_low=1.3)
    for adc in range(4):
        assert f"Rk{adc}n ck_high xk{adc}n 50" in deck
        assert f"Rk{adc}p ck_low xk{adc}p 50" in deck
        assert f"Rs{adc}p ck_low xlane.xadc{adc}.sckp 50" in deck
        assert f"Rs{adc}n ck_high xlane.xadc{adc}.sckn 50" in deck
    assert "v(xlane.xadc3.xc7.pan)" in deck and "option klu" in deck
    assert "option klu" not in thresholds.deck(2.5, 1.9, 1.6, 1.3, solver="sparse")


def test_klu_failure_falls_back_to_the_sparse_solver(tmp_path, monkeypatch):
    names = []

    def fake_run(deck, folder, name, timeout=3600):
        names.append(name)
        assert timeout == 400
        if "option klu" in deck:
            raise spice.SpiceError("Timestep too small")
        times, vectors = ramp_record()
        header = ["time"] + list(vectors)
        rows = np.column_stack([times] + [vectors[name] for name in vectors])
        np.savetxt(tmp_path / "thresholds.txt", rows, header=" ".join(header), comments="")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    table = thresholds.adc_thresholds(tmp_path, 2.5, 1.9)
    assert names == ["thresholds", "thresholds_sparse"]
    assert np.max(np.abs(table - TRUE)) < 0.2
    names.clear()
    thresholds.adc_thresholds(tmp_path, 2.5, 1.9, clock_rest=1.5, nodeset={"xlane.vbn": 0.9})
    assert names == ["thresholds", "thresholds_rest", "thresholds_nodeset", "thresholds_sparse"]


def test_nodeset_run_carries_the_nodeset_and_rest_levels(tmp_path, monkeypatch):
    decks = {}

    def fake_run(deck, folder, name, timeout=3600):
        decks[name] = deck
        if name in ("thresholds", "thresholds_rest"):
            raise spice.SpiceError("Timestep too small")
        times, vectors = ramp_record()
        header = ["time"] + list(vectors)
        rows = np.column_stack([times] + [vectors[name] for name in vectors])
        np.savetxt(tmp_path / "thresholds.txt", rows, header=" ".join(header), comments="")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    thresholds.adc_thresholds(tmp_path, 2.5, 1.9, clock_high=1.6, clock_low=1.3, clock_rest=1.45,
                              nodeset={"xlane.vbn": 0.9})
    assert list(decks) == ["thresholds", "thresholds_rest", "thresholds_nodeset"]
    assert ".nodeset v(xlane.vbn)=0.9" in decks["thresholds_nodeset"]
    # the first two tries start only the bias block near its working state
    for name in ("thresholds", "thresholds_rest"):
        assert [line for line in decks[name].splitlines() if line.startswith(".nodeset")] == [
            spice.bias_start("xlane.xbias")]
    assert "Vckhigh ck_high 0 1.6\n" in decks["thresholds"]
    assert "Vckhigh ck_high 0 pwl(0 1.45 1e-09 1.6)" in decks["thresholds_rest"]
    assert ".option method=gear" in decks["thresholds"]
    assert ".option method=trap" in decks["thresholds_rest"]
    assert thresholds.in_deck("xlane.xadc2.xc1.pap") and thresholds.in_deck("xlane.o3n")
    assert not thresholds.in_deck("xlane.k0p") and not thresholds.in_deck("xlane.xck0.mid")


def test_both_solvers_failing_fails(tmp_path, monkeypatch):
    def broken(deck, folder, name, timeout=3600):
        raise spice.SpiceError("no convergence")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(thresholds.ThresholdError, match="every way"):
        thresholds.adc_thresholds(tmp_path, 2.5, 1.9)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.adc_thresholds(tmp_path, 2.5, 1.9, clock_high=1.2, clock_low=1.4)
