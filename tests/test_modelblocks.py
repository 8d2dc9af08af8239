from pathlib import Path

import numpy as np
import pytest

from kresta import modelblocks, spice


def side_impedance(frequency, resistance, capacitance):
    """Differential input impedance of two sides of R parallel with C, the 150 fF pad included."""
    omega = 2 * np.pi * frequency
    side = 1.0 / (1.0 / resistance + 1j * omega * (capacitance + 150e-15))
    return 2.0 * side


def write_ac(path, frequency, h, zin, preamp):
    columns = [frequency, h.real, h.imag, zin.real, zin.imag, preamp.real, preamp.imag]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def sweep():
    frequency = np.logspace(7, np.log10(80e9), 200)
    return frequency, 0.5 * np.ones(frequency.size, dtype=complex), side_impedance(frequency, 50.0, 45e-15), \
        4.0 * np.ones(frequency.size, dtype=complex)


def test_input_side_known_answer(sweep):
    frequency, _, zin, _ = sweep
    resistance, capacitance = modelblocks.input_side(frequency, zin)
    assert resistance == pytest.approx(50.0, rel=1e-3)
    assert capacitance == pytest.approx(45e-15, rel=1e-3)


def test_input_side_refuses_a_negative_capacitance(sweep):
    frequency, _, _, _ = sweep
    with pytest.raises(spice.SpiceError):
        modelblocks.input_side(frequency, side_impedance(frequency, 50.0, -100e-15))


def test_noise_is_referred_by_the_preamp_gain(sweep):
    frequency, _, _, preamp = sweep
    noise_mv, gain = modelblocks.referred_noise_mv(2e-3, frequency, preamp)
    assert gain == pytest.approx(4.0)
    assert noise_mv == pytest.approx(0.5)


@pytest.mark.parametrize("onoise, gain", [(float("nan"), 4.0), (0.0, 4.0), (2e-3, 0.1)])
def test_noise_refuses_bad_values(sweep, onoise, gain):
    frequency, _, _, _ = sweep
    with pytest.raises(spice.SpiceError):
        modelblocks.referred_noise_mv(onoise, frequency, gain * np.ones(frequency.size, dtype=complex))


def test_ac_file_round_trip(tmp_path, sweep):
    write_ac(tmp_path / "ac.txt", *sweep)
    frequency, h, zin, preamp = modelblocks.read_ac(tmp_path / "ac.txt")
    assert frequency.size == 200
    assert h[0] == pytest.approx(0.5)
    assert preamp[-1] == pytest.approx(4.0)


@pytest.mark.parametrize("bad", ["missing", "nan", "columns", "order"])
def test_ac_file_garbled(tmp_path, sweep, bad):
    frequency, h, zin, preamp = sweep
    path = tmp_path / "ac.txt"
    if bad == "nan":
        h = h.copy()
        h[3] = np.nan
    if bad == "order":
        frequency = frequency[::-1]
    if bad != "missing":
        write_ac(path, frequency, h, zin, preamp)
    if bad == "columns":
        np.savetxt(path, np.column_stack([frequency, h.real]))
    with pytest.raises((spice.SpiceError, OSError)):
        modelblocks.read_ac(path)


def test_deck_loads_each_follower_with_its_adc():
    deck = modelblocks.frontend_deck("title", "op")
    assert deck.splitlines()[0] == "title"
    assert sum(line.startswith("Xadc") for line in deck.splitlines()) == 4
    single = modelblocks.frontend_deck("title", "op", adcs=1)
    assert sum(line.startswith("Xadc") for line in single.splitlines()) == 1
    # the track levels reach the comparators only on the spine, behind the clock coupling
    assert "Rs3p ckps xadc3.sckp 50" in deck and "Rs0n ckns xadc0.sckn 50" in single


def test_inputs_join_branches_only_without_a_mismatch_library(tmp_path):
    cells = (Path(__file__).resolve().parent / "cases/tail_branches.sp").read_text()
    header = spice.corner_header("typical")
    folder = modelblocks.write_inputs(tmp_path / "plain", header, cells)
    assert "XQt1 tail vbn te1 vss npn13G2 Nx=1 m=3" in (folder / "cells.spice").read_text()
    mismatch = header.replace("hbt_typ", "hbt_typ_mismatch")
    folder = modelblocks.write_inputs(tmp_path / "mismatch", mismatch, cells)
    assert (folder / "cells.spice").read_text() == cells
