#!/usr/bin/env python3
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("kr_phase", "kr_dfe", "kr_adapt", "kr_prbs", "kr_seq", "kr_regs", "kr_top")]

# CASES
ICARUS_CASES = ["reset_unknown_inputs", "closed_loop_short"]
VERILATOR_CASES = ["closed_loop_plus_200", "closed_loop_minus_200", "channel_30db", "idle_line", "drift_plus_50",
                   "drift_minus_50", "loss_of_signal", "phase_ramp", "near_coefficient", "closed_loop_short",
                   "paused_words"]
RECORDED = {
    "reset_unknown_inputs": "reset_unknown_inputs", "closed_loop_short": "closed_loop_short",
    "closed_loop_plus_200": "closed_loop_+200ppm", "closed_loop_minus_200": "closed_loop_-200ppm",
    "channel_30db": "channel_30db", "idle_line": "idle_line", "drift_plus_50": "drift_+50ppm",
    "drift_minus_50": "drift_-50ppm", "loss_of_signal": "loss_of_signal", "phase_ramp": "phase_ramp",
    "near_coefficient": "near_coefficient", "paused_words": "paused_words",
}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def run_simulator(name, cases, folder, build_args):
    from cocotb_tools.runner import get_results, get_runner

    if shutil.which("iverilog" if name == "icarus" else "verilator") is None:
        raise BenchError(f"{name} is not on PATH")
    build_dir = folder / name
    results = folder / f"{name}.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner(name)
    runner.build(sources=SOURCES, hdl_toplevel="kr_top", build_dir=build_dir, build_args=build_args,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / f"{name}_build.log")
    environment = {
        "LOGIC_SIMULATOR": name,
        "LOGIC_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")]),
        "OPENBLAS_NUM_THREADS": "1",
    }
    xml = runner.test(test_module="test_logic", hdl_toplevel="kr_top", testcase=cases, build_dir=build_dir,
                      test_dir=folder, extra_env=environment, results_xml=str(folder / f"{name}.xml"),
                      log_file=folder / f"{name}_test.log")
    tests, failed = get_results(xml)
    if not results.is_file():
        raise BenchError(f"{name} wrote no results")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return tests, failed, records


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the logic on Icarus and Verilator")
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--case", action="append", help="run only these cases, while working on one")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    subprocess.run(["make", "-s", "-C", str(ROOT), "lib"], check=True)
    failures = 0
    unknown = None
    lines = []
    runs = [("icarus", ICARUS_CASES, []),
            ("verilator", VERILATOR_CASES, ["-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style"])]
    for name, cases, build_args in runs:
        if args.case:
            cases = [case for case in cases if case in args.case]
            if not cases:
                continue
        tests, failed, records = run_simulator(name, cases, folder, build_args)
        if tests != len(cases):
            raise BenchError(f"{name} ran {tests} of {len(cases)} cases")
        failures += failed
        seen = {record["case"] for record in records}
        for case in cases:
            if RECORDED[case] not in seen:
                print(f"{name}: {case} recorded nothing")
                failures += 1
        for record in records:
            failures += record["failures"]
            words = record["figures"].get("words", 0)
            lines.append(f"{name:9s} {record['case']:24s} checks {record['checks']:6d} "
                         f"failed {record['failures']:4d} words {words}")
            for note in record["notes"]:
                lines.append(f"    {note}")
            if record["case"] == "reset_unknown_inputs" and name == "icarus":
                unknown = record["figures"].get("unknown_outputs")
    if unknown is None and not args.case:
        raise BenchError("the Icarus reset test gave no count of unknown outputs")

    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(2)
