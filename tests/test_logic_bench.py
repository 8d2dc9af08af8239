import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run  # noqa: E402

def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.isidentifier():
            values[name] = float(number)
    return values

def test_reset_case_reports_a_missing_reset(tmp_path):
    copy = tmp_path / "project"
    for name in ("kresta", "model", "rtl", "benches/logic"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    patch = ROOT / "tests" / "cases" / "kr_dfe_count_without_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "benches/logic/run.py", "--case", "reset_unknown_inputs",
                             "--dir", str(tmp_path / "run")], cwd=copy, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["unknown_outputs"] == 1
    assert values["failures"] == 1
    assert "decision_count" in result.stdout

def test_missing_simulator_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(run.shutil, "which", lambda name: None)
    with pytest.raises(run.BenchError, match="not on PATH"):
        run.run_simulator("icarus", ["reset_unknown_inputs"], tmp_path, [])
