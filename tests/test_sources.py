import shutil
import subprocess

import numpy as np
import pytest

from kresta import capture, sources
from kresta.prbs import prbs7

PERIOD_200PPM = 1 / (8e9 * 1.0002)


def waveform(text, name):
    times, values = sources.parse_pwl(text)[name]
    return np.array(times), np.array(values)


def differential(text, positive, negative):
    times, high = waveform(text, positive)
    other, low = waveform(text, negative)
    assert np.array_equal(times, other)
    return times, high - low


# DATA DRIVER

def test_data_levels_and_swing():
    text = sources.data_pwl([1, 0, 0, 1], start=100e-12, vcm=1.2)
    times, high = waveform(text, "vdrvp")
    _, low = waveform(text, "vdrvn")
    assert np.allclose(high + low, 2.4)
    assert high.max() == pytest.approx(1.6) and high.min() == pytest.approx(0.8)
    assert np.ptp(high - low) == pytest.approx(1.6)
    assert "vdrvp drvp 0 pwl(" in text and "vdrvn drvn 0 pwl(" in text


def test_data_edges_centred_on_bit_boundaries():
    times, level = differential(sources.data_pwl([1, 0, 0, 1], start=100e-12), "vdrvp", "vdrvn")
    assert level[0] == 0.0
    expected = [0, 90e-12, 110e-12, 152.5e-12, 172.5e-12, 277.5e-12, 297.5e-12]
    assert np.allclose(times, expected, rtol=0, atol=1e-18)
    assert list(level) == pytest.approx([0, 0, 0.8, 0.8, -0.8, -0.8, 0.8])


def test_data_idle_level():
    _, level = differential(sources.data_pwl([0, 1], idle=-1), "vdrvp", "vdrvn")
    assert level[0] == pytest.approx(-0.8) and len(level) == 3


def test_data_rejects_bad_input():
    with pytest.raises(ValueError):
        sources.data_pwl([0, 2])
    with pytest.raises(ValueError):
        sources.data_pwl([0, 1], start=5e-12)
    with pytest.raises(ValueError):
        sources.data_pwl([0, 1], idle=0.5)


# CLOCKS

def clock_crossings(text, name):
    times, level = differential(text, f"{name}p", f"{name}n")
    return capture.rising_edges(times, level, np.zeros_like(level))


def test_clock_period_with_ppm():
    assert sources.clock_period() == pytest.approx(PERIOD_200PPM, rel=1e-15)
    assert sources.clock_period(ppm=0) == pytest.approx(125e-12, rel=1e-15)
    edges = clock_crossings(sources.clock_pwl("vcki", 20e-9, 0.4, 1.5, delay=30e-12), "vcki")
    assert len(edges) == 160
    assert np.allclose(edges, 30e-12 + PERIOD_200PPM * np.arange(160), rtol=0, atol=1e-18)


def test_clock_edges_are_linear_and_20_ps():
    times, level = differential(sources.clock_pwl("vcki", 1e-9, 0.4, 1.5, delay=30e-12), "vckip", "vckin")
    rising = np.nonzero((np.diff(level) > 0))[0]
    assert np.allclose(times[rising + 1] - times[rising], 20e-12, atol=1e-18)
    assert np.ptp(level) == pytest.approx(0.8)


def test_clock_swing_and_common_mode():
    text = sources.clock_pwl("vcki", 1e-9, 0.3, 1.5)
    _, high = waveform(text, "vckip")
    _, low = waveform(text, "vckin")
    assert np.ptp(high) == pytest.approx(0.3) and np.ptp(low) == pytest.approx(0.3)
    assert np.allclose(high + low, 3.0)
    doubled = sources.clock_pwl("vcki", 1e-9, 0.6, 1.5)
    assert np.ptp(waveform(doubled, "vckip")[1]) != pytest.approx(0.3)


def test_quadrature_lag():
    text = sources.quadrature_pwl(2e-9, 0.4, 1.5, delay=10e-12)
    in_phase = clock_crossings(text, "vcki")
    quadrature = clock_crossings(text, "vckq")
    assert in_phase[0] == pytest.approx(10e-12, abs=1e-18)
    assert np.allclose(quadrature[:len(in_phase)] - in_phase[:len(quadrature)], PERIOD_200PPM / 4,
                       rtol=0, atol=1e-18)


def test_clock_runs_from_time_zero_with_late_phase():
    text = sources.quadrature_pwl(1e-9, 0.4, 1.5, delay=110e-12)
    times, level = differential(text, "vckqp", "vckqn")
    assert times[0] == 0.0
    falling = capture.rising_edges(times, -level, np.zeros_like(level))
    assert falling[0] == pytest.approx(110e-12 + PERIOD_200PPM / 4 - PERIOD_200PPM / 2, abs=1e-18)


# NGSPICE READS THE TEXT

def test_ngspice_accepts_sources(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    deck = ["* source check",
            sources.data_pwl(prbs7(30), vcm=1.0),
            sources.quadrature_pwl(2e-9, 0.4, 1.5, delay=40e-12),
            "rdp drvp 0 1k", "rdn drvn 0 1k", "rip ckip 0 1k", "rin ckin 0 1k", "rqp ckqp 0 1k", "rqn ckqn 0 1k",
            ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.5p 2n 0 0.5p",
            "wrdata out.txt v(drvp) v(drvn) v(ckip) v(ckin)", ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.cir").write_text("\n".join(deck))
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True)
    time, vectors = capture.read_wrdata(tmp_path / "out.txt", ["v(drvp)", "v(drvn)", "v(ckip)", "v(ckin)"])
    edges = capture.rising_edges(time, vectors["v(ckip)"], vectors["v(ckin)"])
    assert np.allclose(edges, 40e-12 + PERIOD_200PPM * np.arange(len(edges)), rtol=0, atol=0.01e-12)
    data = vectors["v(drvp)"] - vectors["v(drvn)"]
    bits = prbs7(30)
    centres = 100e-12 + 62.5e-12 * (np.arange(30) + 0.5)
    assert list((np.interp(centres, time, data) > 0).astype(int)) == bits
    assert np.interp(centres, time, np.abs(data)) == pytest.approx(np.full(30, 0.8))
