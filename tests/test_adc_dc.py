import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kresta import adcbench, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit" / "adc_dc_thresholds.sp"
LEAVES = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder", "flash_adc", "demux_cml_input"]
AGREEMENT_MV = 0.2


def parse_thresholds(text):
    """th_k and the distances to its two points from the deck's output; a garbled or missing
    line leaves its name out."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(th|near|far)_([1-7]) *= *([-+0-9.eE]+)\s*$", line)
        if match:
            found[f"{match.group(1)}_{match.group(2)}"] = float(match.group(3))
    return found


def deck_thresholds(text):
    found = parse_thresholds(text)
    names = [f"{what}_{k}" for k in range(1, 8) for what in ("th", "near", "far")]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"the dc deck printed no {' '.join(missing)}")
    # a threshold interpolated from points far from it would carry the preamp's curvature
    far = [k for k in range(1, 8) if max(found[f"near_{k}"], found[f"far_{k}"]) > 6.0]
    if far:
        raise spice.SpiceError(f"thresholds {far} lie more than 6 mV from their operating points")
    return np.array([found[f"th_{k}"] for k in range(1, 8)])


def test_deck_output_is_read_and_a_missing_threshold_fails():
    text = "\n".join(f"th_{k} = {50.0 * (k - 4):.3e}\nnear_{k} = 1.5e+00\nfar_{k} = 2.0e+00" for k in range(1, 8))
    assert deck_thresholds(text) == pytest.approx(adcbench.NOMINAL_MV)
    with pytest.raises(spice.SpiceError, match="th_5"):
        deck_thresholds(text.replace("th_5 = ", "th_5 = x"))
    with pytest.raises(spice.SpiceError, match="more than 6 mV"):
        deck_thresholds(text.replace("far_2 = 2.0e+00", "far_2 = 9.0e+00"))


@pytest.fixture(scope="module")
def dc_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adc_dc")
    result = subprocess.run([str(ROOT / "benches" / "unit" / "run"), str(DECK), "typical", str(folder)],
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return deck_thresholds(result.stdout)


@pytest.fixture(scope="module")
def bench_static(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("adc_static"))
    header = spice.corner_header("typical")
    cells = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in LEAVES)
    joined, _ = netlist.join_parallel_branches(cells, header)
    cells, _ = netlist.merge_parallel(joined, header)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    bench = adcbench.Bench(folder, adcbench.vdd_of(header), adcbench.clock_nets(cells))
    devices = netlist.transistors(cells, adcbench.BENCH_INSTANCES)
    return bench.static_pass(devices, adcbench.comparator_inputs(cells))


def test_bench_thresholds_agree_with_the_dc_deck(dc_deck, bench_static):
    assert np.all(np.abs(bench_static["thresholds"] - dc_deck) <= AGREEMENT_MV), \
        f"bench {bench_static['thresholds']} against dc {dc_deck}"


def test_nominal_taps_are_balanced_at_each_threshold(bench_static):
    assert np.all(np.abs(bench_static["taps"]) < 0.05)
