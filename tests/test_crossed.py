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


def test_script_deck_runs_with_the_crossed_corner(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "unit" / "script.py"
    deck.parent.mkdir(parents=True)
    deck.write_text("import sys\nprint(f'corner_is_cold = {int(sys.argv[1] == \"cold\")}')\n")
    (tmp_path / "spice").mkdir()
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    result = crossed.run_deck("script", "cold", tmp_path / "out")
    assert not result["failed"] and result["figures"] == {"corner_is_cold": "1"}


def test_script_deck_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "unit" / "broken.py"
    deck.parent.mkdir(parents=True)
    deck.write_text("print('x = 1')\nraise SystemExit(2)\n")
    (tmp_path / "spice").mkdir()
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    result = crossed.run_deck("broken", "cold", tmp_path / "out")
    assert result["failed"]
