import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kresta import returnloss, spice

ROOT = Path(__file__).resolve().parents[1]
BAND = np.linspace(100e6, 8e9, 397)


def sides(frequency, resistance, capacitance):
    """Differential impedance of two sides of R parallel with C."""
    omega = 2 * np.pi * frequency
    return 2.0 / (1.0 / resistance + 1j * omega * capacitance)


def expected_db(zin):
    return -20 * np.log10(abs((zin - 100) / (zin + 100)))


def write_sweep(path, frequency, zin):
    np.savetxt(path, np.column_stack([frequency, zin.real, zin.imag]))


def run_case(name, folder):
    deck = (ROOT / "tests/cases" / name).read_text() + "\n.control\n" + returnloss.control() + "\n.endc\n.end\n"
    spice.run(deck, folder, "case")
    return returnloss.read_sweep(Path(folder) / "sweep.txt")


# KNOWN ANSWERS
def test_matched_load_reads_very_high():
    loss, _ = returnloss.worst_return_loss(BAND, np.full(BAND.size, 100.0 + 1e-9j))
    assert loss > 100


def test_fifty_ohm_differential_reads_9_54_db():
    loss, _ = returnloss.worst_return_loss(BAND, np.full(BAND.size, 50.0 + 0j))
    assert loss == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_two_hundred_ohm_differential_reads_the_same_as_fifty():
    loss, _ = returnloss.worst_return_loss(BAND, np.full(BAND.size, 200.0 + 0j))
    assert loss == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_open_behind_pads_reads_zero():
    loss, _ = returnloss.worst_return_loss(BAND, 2.0 / (1j * 2 * np.pi * BAND * 150e-15))
    assert loss == pytest.approx(0.0, abs=1e-6)


def test_pads_and_input_read_the_8_ghz_figure():
    zin = sides(BAND, 50.0, 150e-15 + 50e-15)
    loss, at = returnloss.worst_return_loss(BAND, zin)
    assert at == pytest.approx(8e9)
    assert loss == pytest.approx(expected_db(zin[-1]), abs=1e-6)
    assert loss == pytest.approx(12.26, abs=0.01)


# WORST OF THE BAND
@pytest.mark.parametrize("rising", [True, False])
def test_worst_is_found_at_either_end(rising):
    # A resistance that moves from 60 to 95 ohm over the band, one way or the other.
    resistance = np.linspace(60.0, 95.0, BAND.size)
    if not rising:
        resistance = resistance[::-1]
    loss, at = returnloss.worst_return_loss(BAND, resistance + 0j)
    assert loss == pytest.approx(expected_db(60.0), abs=1e-6)
    assert at == pytest.approx(BAND[0] if rising else BAND[-1])


def test_points_outside_the_band_are_left_out():
    frequency = np.linspace(50e6, 10e9, 500)
    zin = np.where(frequency > 8e9, 30.0, 90.0) + 0j
    loss, _ = returnloss.worst_return_loss(frequency, zin)
    assert loss == pytest.approx(expected_db(90.0), abs=1e-6)


@pytest.mark.parametrize("start, stop", [(200e6, 8e9), (100e6, 7.9e9)])
def test_a_sweep_short_of_the_band_fails(start, stop):
    frequency = np.linspace(start, stop, 100)
    with pytest.raises(spice.SpiceError):
        returnloss.worst_return_loss(frequency, np.full(frequency.size, 100.0 + 0j))


# INPUT CAPACITANCE
def test_capacitance_known_answer():
    zin = sides(BAND, 50.0, 150e-15 + 50e-15)
    assert returnloss.input_capacitance(BAND, zin) == pytest.approx(50e-15, rel=1e-6)


def test_capacitance_below_the_pad_fails():
    with pytest.raises(spice.SpiceError):
        returnloss.input_capacitance(BAND, sides(BAND, 50.0, 100e-15))


def test_capacitance_needs_8_ghz_in_the_sweep():
    frequency = np.linspace(100e6, 6e9, 100)
    with pytest.raises(spice.SpiceError):
        returnloss.input_capacitance(frequency, sides(frequency, 50.0, 200e-15))


# SWEEP FILE
def test_sweep_round_trip(tmp_path):
    zin = sides(BAND, 50.0, 200e-15)
    write_sweep(tmp_path / "sweep.txt", BAND, zin)
    frequency, read = returnloss.read_sweep(tmp_path / "sweep.txt")
    assert np.allclose(frequency, BAND)
    assert np.allclose(read, zin)


@pytest.mark.parametrize("bad", ["missing", "empty", "nan", "columns", "order", "short", "text"])
def test_garbled_sweep_fails(tmp_path, bad):
    path = tmp_path / "sweep.txt"
    frequency, zin = BAND.copy(), sides(BAND, 50.0, 200e-15)
    if bad == "nan":
        zin[7] = np.nan
    if bad == "order":
        frequency = frequency[::-1]
    if bad == "short":
        frequency, zin = frequency[:5], zin[:5]
    if bad not in ("missing", "empty", "columns", "text"):
        write_sweep(path, frequency, zin)
    if bad == "empty":
        path.write_text("")
    if bad == "columns":
        np.savetxt(path, np.column_stack([frequency, zin.real]))
    if bad == "text":
        path.write_text("1e8 50 0\n2e8 fifty 0\n" * 20)
    with pytest.raises((spice.SpiceError, OSError, ValueError)):
        returnloss.read_sweep(path)


# DECKS
def test_matched_deck_reads_very_high(tmp_path):
    frequency, zin = run_case("rl_matched.sp", tmp_path)
    loss, _ = returnloss.worst_return_loss(frequency, zin)
    assert loss > 60


def test_wrong_termination_deck_fails_the_row(tmp_path):
    frequency, zin = run_case("rl_wrong_termination.sp", tmp_path)
    loss, at = returnloss.worst_return_loss(frequency, zin)
    assert at == pytest.approx(8e9)
    assert loss == pytest.approx(expected_db(sides(8e9, 100.0, 200e-15)), abs=0.01)
    assert loss < 9
    assert returnloss.input_capacitance(frequency, zin) == pytest.approx(50e-15, rel=1e-3)


def test_bench_exits_non_zero_when_the_simulation_fails(tmp_path):
    # The cells lack rx_frontend, so ngspice stops on the deck.
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "spice/bias.sp").read_text())
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header("typical"))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/rl.py")], env=environment, cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "return_loss_db" not in result.stdout
