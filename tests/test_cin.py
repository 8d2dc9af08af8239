import subprocess
from pathlib import Path

import pytest

from kresta import returnloss, spice

ROOT = Path(__file__).resolve().parents[1]


def control_block():
    return "\n".join([".control", returnloss.side_control(), ".endc"])


def run_deck(tmp_path, cap_p, cap_n, control=None):
    """The bench's own driver, pads and measurement around a stand-in front end of known capacitance."""
    deck = "\n".join([
        "cin measurement on a stand-in front end",
        "Vsp srcp 0 dc 1.9 ac 0.5",
        "Vsn srcn 0 dc 1.9 ac 0.5 180",
        "Rsp srcp padp 50",
        "Rsn srcn padn 50",
        "Cpadp padp 0 150f",
        "Cpadn padn 0 150f",
        "Rtp padp vterm 50",
        "Rtn padn vterm 50",
        "Vterm vterm 0 1.9",
        f"Cinp padp 0 {cap_p}",
        f"Cinn padn 0 {cap_n}",
        control or control_block(),
        ".end",
        "",
    ])
    path = tmp_path / "cin.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    try:
        return returnloss.side_capacitance(run.stdout)
    except spice.SpiceError:
        return {}


# KNOWN ANSWERS
def test_equal_sides(tmp_path):
    found = run_deck(tmp_path, "50f", "50f")
    assert found["cin_ff"] == pytest.approx(50.0, abs=0.5)
    assert found["cin_p_ff"] == pytest.approx(found["cin_n_ff"], abs=0.1)


@pytest.mark.parametrize("cap_p, cap_n", [("60f", "30f"), ("30f", "60f")])
def test_worst_side_in_both_orders(tmp_path, cap_p, cap_n):
    found = run_deck(tmp_path, cap_p, cap_n)
    assert found["cin_ff"] == pytest.approx(60.0, abs=0.6)
    assert min(found["cin_p_ff"], found["cin_n_ff"]) == pytest.approx(30.0, abs=0.6)


# GARBLED INPUT
def test_sweep_short_of_8ghz_gives_no_figure(tmp_path):
    control = control_block().replace("ac lin 3 2G 8G", "ac lin 3 1G 4G")
    assert "cin_ff" not in run_deck(tmp_path, "50f", "50f", control)
