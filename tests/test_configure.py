import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("configure", ROOT / "model/configure.py")
configure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(configure)

MODEL = """[Model]   kresta_ami
Model_type   Input
C_comp     0.20p    0.20p    0.20p
Vinl = 1.225
"""


def test_c_comp_is_written_in_femtofarads():
    text = configure.precise_c_comp(MODEL, 201.74e-15)
    assert "C_comp     201.7f   201.7f   201.7f\n" in text
    assert "0.20p" not in text
    assert text.count("\n") == MODEL.count("\n")


@pytest.mark.parametrize("text", [MODEL.replace("C_comp", "C_pkg"), MODEL + "C_comp 1p 1p 1p\n"])
def test_c_comp_line_must_be_there_once(text):
    with pytest.raises(SystemExit):
        configure.precise_c_comp(text, 200e-15)


def test_build_stops_without_the_front_end_netlist(tmp_path):
    with pytest.raises(SystemExit, match="C_comp not measured"):
        configure.input_capacitance(tmp_path / "run", tmp_path / "missing.spice")


def test_build_stops_when_the_rl_run_fails(tmp_path):
    # A front end whose subcircuit has the wrong name leaves the deck's instance undefined.
    netlist = tmp_path / "rx_frontend.spice"
    netlist.write_text((ROOT / "spice/rx_frontend.sp").read_text().replace("rx_frontend", "rx_frontend_old"))
    with pytest.raises(SystemExit, match="C_comp not measured"):
        configure.input_capacitance(tmp_path / "run", netlist)
