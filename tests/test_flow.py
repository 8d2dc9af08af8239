import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Loaded under its own name, since the logic bench's script is also called run.py.
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_worst_slack_of_each_corner_and_check():
    slacks = run.parse_checks(case("flow_timing.log"))
    assert slacks == {("slow", "max"): 1.15, ("slow", "min"): 0.45, ("fast", "max"): 4.36, ("fast", "min"): 0.19}


def test_slack_that_does_not_add_up_fails():
    with pytest.raises(run.FlowError, match="does not add up"):
        run.parse_checks(case("flow_timing_garbled.log"))


def test_truncated_timing_line_fails():
    text = case("flow_timing.log").replace("8.46    7.31    1.15 (MET)", "8.46    7.31")
    with pytest.raises(run.FlowError, match="unparsed timing line"):
        run.parse_checks(text)


def test_violated_slack_is_kept_and_must_be_labelled():
    text = case("flow_timing.log").replace("0.29    0.48    0.19 (MET)", "0.29    0.17   -0.12 (VIOLATED)")
    assert run.parse_checks(text)["fast", "min"] == -0.12
    with pytest.raises(run.FlowError, match="does not add up"):
        run.parse_checks(text.replace("-0.12 (VIOLATED)", "-0.12 (MET)"))


def test_corner_without_paths_fails():
    text = case("flow_timing.log").split("== check fast max")[0]
    with pytest.raises(run.FlowError, match="no max path timed at the fast corner"):
        run.parse_checks(text)


# CELL COUNT
def test_cell_count_from_the_last_statistics():
    assert run.parse_cell_count(case("flow_yosys_stat.log"), "kr_seq") == 3479


def test_cell_count_of_another_design_fails():
    with pytest.raises(run.FlowError, match="not the flattened"):
        run.parse_cell_count(case("flow_yosys_stat.log"), "kr_top")


def test_cell_count_without_a_count_line_fails():
    text = case("flow_yosys_stat.log").replace("     3479 cells\n", "")
    with pytest.raises(run.FlowError, match="0 cell counts"):
        run.parse_cell_count(text, "kr_seq")


# ROUTING AND DERATE
def test_violations_after_the_last_iteration():
    assert run.parse_route_violations(case("flow_route.log")) == 0
    unfinished = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(run.FlowError, match="did not complete"):
        run.parse_route_violations(unfinished)


def test_derate_from_the_final_constraints():
    assert run.parse_derate(case("flow_final.sdc")) == pytest.approx(5.0)
    uneven = case("flow_final.sdc").replace("-early 0.9500", "-early 0.9700")
    assert run.parse_derate(uneven) == pytest.approx(3.0)
    with pytest.raises(run.FlowError, match="lacks an early or a late"):
        run.parse_derate(case("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(run.FlowError, match="unparsed derate line"):
        run.parse_derate(case("flow_final.sdc").replace("-late 1.0500", "-late 1,05"))


# MISSING REPORTS AND SIZE LIMIT
def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing report"):
        run.read_report(tmp_path / "6_final.sdc")


def test_flow_is_not_started_over_the_cell_limit(monkeypatch, tmp_path, capsys):
    started = []
    monkeypatch.setattr(run, "count_cells", lambda design, folder: run.CELL_LIMIT + 1)
    monkeypatch.setattr(run, "run_logged", lambda command, log, cwd=run.ROOT: started.append(command))
    monkeypatch.setattr(sys, "argv", ["run.py", "--design", "kr_top", "--dir", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(run.FlowError, match="not started"):
        run.main()
    assert started == []
    assert capsys.readouterr().out == f"cells = {run.CELL_LIMIT + 1}\n"


def test_failed_stage_stops_the_flow(monkeypatch, tmp_path):
    def failing(command, log, cwd=run.ROOT):
        raise run.FlowError(f"{command[0]} exited with 2, see {log}")

    monkeypatch.setattr(run, "count_cells", lambda design, folder: 100)
    monkeypatch.setattr(run, "run_logged", failing)
    monkeypatch.setattr(sys, "argv", ["run.py", "--design", "kr_seq", "--dir", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(run.FlowError, match="make exited with 2"):
        run.main()
