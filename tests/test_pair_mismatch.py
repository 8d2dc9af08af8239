import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit" / "pair_mismatch.sp"

# Kit figures: 10% sigma of area per npn13G2 instance, and an incremental Vbe slope of
# 33.9 mV per neper at 0.25 mA (typical, nominal model). The slope is above kT/q because
# the instance area scales the series resistances as well as IS.
AREA_SIGMA = 0.10
VBE_SLOPE_MV = 33.9
EXPECTED_ONE_MV = math.sqrt(2) * AREA_SIGMA * VBE_SLOPE_MV
EXPECTED_EIGHT_MV = EXPECTED_ONE_MV / math.sqrt(8)

# A sample sigma over 32 seeds has about 13% relative spread, so 35% is 2.7 of those.
TOLERANCE = 0.35


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_0-9]+) *= *([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(tmp_path):
    result = subprocess.run(
        [str(ROOT / "benches" / "unit" / "run"), str(DECK), "typical", str(tmp_path)],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_figures(result.stdout)


def test_parse_rejects_garbled_output():
    assert parse_figures("sigma_one_mv = 4.6e+00\nsigma_eight_mv = nan-ish\n") == {"sigma_one_mv": 4.6}
    assert parse_figures("") == {}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("pair_mismatch"))


def test_deck_prints_both_sigmas(figures):
    assert figures.get("samples") == 32
    assert "sigma_one_mv" in figures and "sigma_eight_mv" in figures


def test_one_unit_pair(figures):
    assert figures["sigma_one_mv"] == pytest.approx(EXPECTED_ONE_MV, rel=TOLERANCE)


def test_eight_unit_pair(figures):
    assert figures["sigma_eight_mv"] == pytest.approx(EXPECTED_EIGHT_MV, rel=TOLERANCE)


def test_eight_units_average_out(figures):
    ratio = figures["sigma_one_mv"] / figures["sigma_eight_mv"]
    assert 0.6 * math.sqrt(8) < ratio < 1.4 * math.sqrt(8)
