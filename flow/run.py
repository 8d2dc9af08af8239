#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
TYPICAL_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                   / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER_LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

CELL_LIMIT = 30_000
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]

# A sign-off run shares the machine with the lane corners.
NUM_CORES = 4


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def run_logged(command, log, cwd=ROOT):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# REPORT PARSERS
def parse_cell_count(text, design):
    sections = text.split("Printing statistics.")
    if len(sections) < 2:
        raise FlowError("the Yosys log has no statistics")
    last = sections[-1]
    headers = re.findall(r"^=== (\S+) ===$", last, re.MULTILINE)
    if headers != [design]:
        raise FlowError(f"the Yosys statistics name {headers}, not the flattened {design} alone")
    counts = re.findall(r"^\s+(\d+) cells$", last, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"the Yosys statistics give {len(counts)} cell counts")
    return int(counts[0])


def parse_checks(text):
    """Worst slack of each section that the timing script marks with '== check CORNER max|min'."""
    slacks = {}
    key = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("== check "):
            if len(words) != 4 or words[3] not in ("max", "min"):
                raise FlowError(f"unparsed marker: {line}")
            key = (words[2], words[3])
            if key in slacks:
                raise FlowError(f"section {key} reported twice")
            slacks[key] = None
            continue
        if key is None or not words or set(line.strip()) <= {"-"}:
            continue
        if words in (["Required", "Actual"], ["Endpoint", "Delay", "Delay", "Slack"]):
            continue
        if len(words) == 3 and words[1] == "group" and words[0] in ("max_delay/setup", "min_delay/hold"):
            continue
        slacks[key] = min(slacks[key] if slacks[key] is not None else float("inf"), endpoint_slack(words, key))
    for corner in ("slow", "fast"):
        for delay in ("max", "min"):
            if slacks.get((corner, delay)) is None:
                raise FlowError(f"no {delay} path timed at the {corner} corner")
    return slacks


def endpoint_slack(words, key):
    line = " ".join(words)
    if len(words) not in (5, 6) or words[-1] not in ("(MET)", "(VIOLATED)"):
        raise FlowError(f"unparsed timing line: {line}")
    try:
        required, actual, slack = (float(word) for word in words[-4:-1])
    except ValueError:
        raise FlowError(f"unparsed timing line: {line}") from None
    expected = required - actual if key[1] == "max" else actual - required
    if abs(slack - expected) > 0.011 or (slack < 0) != (words[-1] == "(VIOLATED)"):
        raise FlowError(f"timing line does not add up: {line}")
    return slack


def parse_route_violations(text):
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed-routing log gives no violation count")
    return int(counts[-1])


def parse_derate(text):
    early, late = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(numbers) != 1:
            raise FlowError(f"unparsed derate line: {line}")
        try:
            factor = float(numbers[0])
        except ValueError:
            raise FlowError(f"unparsed derate line: {line}") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"derate line with neither -early nor -late: {line}")
    if not early or not late:
        raise FlowError("the final SDC lacks an early or a late derate")
    return 100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late))


# STEPS
def count_cells(design, folder):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("kr_*.sv")))
    script = (f"read_slang --top {design} {sources}; synth -top {design} -flatten; "
              f"abc -liberty {TYPICAL_LIBERTY}; stat")
    log = folder / "yosys_count.log"
    run_logged(["yosys", "-q", "-l", str(log), "-p", script], folder / "yosys_count.out")
    return parse_cell_count(read_report(log), design)


def timing_script(results):
    lines = ["define_corners slow fast"]
    for corner, name in CORNER_LIBERTY.items():
        lines.append(f"read_liberty -corner {corner} {PLATFORM_LIB / name}")
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {results / '6_final.sdc'}"]
    for corner in CORNER_LIBERTY:
        lines.append(f"read_spef -corner {corner} {results / '6_final.spef'}")
    lines.append("set_propagated_clock [all_clocks]")
    for corner in CORNER_LIBERTY:
        for delay in ("max", "min"):
            lines.append(f'puts "== check {corner} {delay}"')
            lines.append(f"report_checks -corner {corner} -path_delay {delay} -format end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="cell count and stock OpenROAD flow of the logic")
    parser.add_argument("--design", default=os.environ.get("DESIGN", "kr_top"))
    parser.add_argument("--dir", help="work folder (default build/flow/DESIGN)")
    args = parser.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.dir or ROOT / "build" / "flow" / args.design).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {FLOW_HOME}")

    # CELL COUNT
    start = cpu_seconds()
    cells = count_cells(args.design, folder)
    stage_cpu = [("count", cpu_seconds() - start)]
    print(f"cells = {cells}", flush=True)
    if cells > CELL_LIMIT:
        raise FlowError(f"{cells} cells is over the {CELL_LIMIT} the flow is budgeted for, so the flow is not "
                        f"started (it would run for hours)")

    # STOCK FLOW
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"DESIGN={args.design}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    for stage in STAGES:
        start = cpu_seconds()
        run_logged(make + [stage], folder / f"make_{stage}.log")
        stage_cpu.append((stage, cpu_seconds() - start))

    # FIGURES
    results = work / "results" / "ihp-sg13g2" / args.design / "base"
    logs = work / "logs" / "ihp-sg13g2" / args.design / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        read_report(results / name)
    script = folder / "timing.tcl"
    script.write_text(timing_script(results))
    start = cpu_seconds()
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder / "timing.log")
    stage_cpu.append(("timing", cpu_seconds() - start))
    slacks = parse_checks(read_report(folder / "timing.log"))
    violations = parse_route_violations(read_report(logs / "5_2_route.log"))
    derate = parse_derate(read_report(results / "6_final.sdc"))

    for stage, seconds in stage_cpu:
        print(f"stage {stage:10s} {seconds:9.1f} CPU s")
    for (corner, delay), slack in sorted(slacks.items()):
        print(f"slack {corner} {'setup' if delay == 'max' else 'hold':5s} {slack:+.3f} ns")
    print(f"setup_slack_ns = {min(slacks['slow', 'max'], slacks['fast', 'max']):.3f}")
    print(f"hold_slack_ns = {min(slacks['slow', 'min'], slacks['fast', 'min']):.3f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
