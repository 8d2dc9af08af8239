import pytest

from kresta import crossed


def lines(name):
    return crossed.header(name).splitlines()


def test_passives_cross_the_transistors():
    text = lines("slow_passives_fast")
    assert any(line.endswith("cornerHBT.lib hbt_wcs") for line in text)
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in text)
    assert any(line.endswith("cornerRES.lib res_bcs") for line in text)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in text)
    assert ".temp 105" in text and ".param vdd=2.375" in text


def test_fast_hot_low_supply():
    text = lines("fast_hot_low")
    assert any(line.endswith("cornerHBT.lib hbt_bcs") for line in text)
    assert ".temp 105" in text and ".param vdd=2.375" in text and ".param vdd_lo=1.14" in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        crossed.header("nokit_corner")


def test_deck_that_prints_no_figure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "unit" / "silent.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("silent deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "spice").mkdir()
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    result = crossed.run_deck("silent", "cold", tmp_path / "out")
    assert result["failed"] and not result["figures"]


def test_command_bench_gets_the_crossed_header(tmp_path, monkeypatch):
    bench = tmp_path / "bench.py"
    bench.write_text("import os, pathlib\n"
                     "text = pathlib.Path(os.environ['SIGNOFF_HEADER']).read_text()\n"
                     "cells = pathlib.Path(os.environ['SIGNOFF_NETLIST']).read_text()\n"
                     "print('hbt_wcs =', int('hbt_wcs' in text and 'res_bcs' in text))\n"
                     "print('cells =', len(cells.split()))\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bias.sp").write_text(".subckt bias a b\n.ends bias\n")
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    monkeypatch.setitem(crossed.COMMANDS, "probe", (["python3", str(bench)], ["bias"]))
    result = crossed.run_deck("probe", "slow_passives_fast", tmp_path / "out")
    assert not result["failed"]
    assert result["figures"]["hbt_wcs"] == "1" and result["figures"]["cells"] == "6"
