#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import adcbench, netlist, spice  # noqa: E402

LEAVES = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder", "flash_adc"]
EXTRA = ["demux_cml_input"]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    return parser.parse_args()


def netlists(corner):
    """Header and cells as sign-off gives them, or the corner's own for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if header and cells:
        header_text = Path(header).read_text()
        cells_text = Path(cells).read_text() + "\n" + (ROOT / "spice/flash_adc.sp").read_text()
    else:
        header_text = spice.corner_header(corner)
        cells_text = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in LEAVES)
    cells_text += "\n" + "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in EXTRA)
    return header_text, cells_text


def main():
    args = arguments()
    folder = spice.run_folder(args.dir)
    header_text, cells_text = netlists(args.corner)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    vdd = adcbench.vdd_of(header_text)
    started = time.time()

    # Identical parallel branches and exact duplicates are joined only where no mismatch
    # library is loaded.
    mismatch = netlist.loads_mismatch(header_text)
    if not mismatch:
        joined, nets = netlist.join_parallel_branches(cells_text, header_text)
        cells_text, removed = netlist.merge_parallel(joined, header_text)
        (folder / "cells.spice").write_text(cells_text)
        print(f"# {nets} nets of identical parallel branches joined, {removed} duplicate kit instances joined by m")
    bench = adcbench.Bench(folder, vdd, adcbench.clock_nets(cells_text))
    devices = netlist.transistors(cells_text, adcbench.BENCH_INSTANCES)
    if not devices:
        raise spice.SpiceError("no npn13G2 found in the bench")

    # STATIC PASS
    static = bench.static_pass(devices)
    response = static["response"]
    print(f"# drive to follower input gain {static['gain']:.4f}")
    print("# static thresholds mV: " + " ".join(f"{t:.2f}" for t in static["thresholds"]))
    print("# front end step response at the reads: " + " ".join(f"{r:.3f}" for r in response))

    # CLOCKED RUN
    # A comparator whose pairs do not decide as planned lies outside its window. The run is
    # then repeated with every window recentred, and after the last run the bench fails.
    centres = static["thresholds"] + adcbench.CENTRE_SHIFT_MV
    widths = adcbench.HALF_WINDOW_MV
    for attempt in range(1, adcbench.CLOCKED_RUNS + 1):
        plan = adcbench.Plan(centres=centres, half_window_mv=widths)
        levels = adcbench.predistorted([static["to_drive"](slot.target_mv) for slot in plan.slots], response)
        table = bench.transient(plan, levels, devices, "adc_tran" if attempt == 1 else f"adc_tran{attempt}")
        rows = adcbench.read_slots(plan, table["times"], table["vectors"], bench.clock_names)
        misses = [abs(row[0] - slot.target_mv) for slot, row in zip(plan.slots, rows)
                  if row and slot.comparator and slot.kind not in adcbench.MEMORY_KINDS]
        print(f"# clocked run {attempt}: window reads within {max(misses):.2f} mV of their targets")
        try:
            result = adcbench.judge(plan, rows)
            break
        except adcbench.OutsideWindow as outside:
            if attempt == adcbench.CLOCKED_RUNS:
                raise
            centres, widths = adcbench.recentred(plan, rows)
            print(f"# clocked run {attempt} outside a window ({outside}); windows now "
                  + " ".join(f"{c:.2f}±{w:.1f}" for c, w in zip(centres, widths)))

    print("# thresholds mV: " + " ".join(f"{t:.2f}" for t in result["thresholds"]))
    print("# clocked minus static mV: " + " ".join(
        f"{t:.2f}" for t in result["thresholds"] - static["thresholds"]))
    print(f"threshold_error_mv = {result['threshold_error']:.3f}")
    dynamic = result["thresholds"] - static["thresholds"]
    print(f"dynamic_offset_mv = {float(np.max(np.abs(dynamic))):.3f}")

    # MEMORY TEST
    # Small samples about each measured threshold after large ones, on nominal devices only.
    # The front end does not follow its small-signal step response after a 200 mV step, so
    # the drive is corrected by each read's miss, up to twice.
    if not mismatch:
        inputs = adcbench.comparator_inputs(cells_text)
        memory_plan = adcbench.Plan(centres=result["thresholds"], visits=False, memory=True)
        targets = [slot.target_mv for slot in memory_plan.slots]
        for attempt in (1, 2, 3):
            levels = adcbench.predistorted([static["to_drive"](target) for target in targets], response)
            memory_table = bench.transient(memory_plan, levels, devices, f"adc_memory{attempt}",
                                           extra=[n for pair in inputs for n in pair])
            memory_rows = adcbench.read_slots(memory_plan, memory_table["times"], memory_table["vectors"],
                                              bench.clock_names)
            misses = [0.0 if row is None else row[0] - slot.target_mv
                      for slot, row in zip(memory_plan.slots, memory_rows)]
            small = [abs(miss) for slot, miss in zip(memory_plan.slots, misses) if slot.kind.startswith("after")]
            print(f"# memory run {attempt}: small samples within {max(small):.2f} mV of their targets")
            if max(small) <= adcbench.MEMORY_TOLERANCE_MV:
                break
            # the large samples need no exact level, and a correction could take them off the map
            targets = [target - miss if slot.kind.startswith("after") else target
                       for slot, target, miss in zip(memory_plan.slots, targets, misses)]
        taps = adcbench.tap_differences(memory_plan, memory_table["times"], memory_table["vectors"],
                                        bench.clock_names, inputs)
        samples = adcbench.memory(memory_plan, memory_rows, result["thresholds"], taps)
        for k, kind, overdrive, bit, verdict, tap in samples:
            jump = "-200" if kind.endswith("low") else "+200"
            what = "large sample" if kind.startswith("memory") else "after"
            at_taps = "" if tap is None else f", {tap:+.2f} mV at its taps"
            print(f"# memory th_{k} {what} {jump} mV: {overdrive:+.2f} mV at the follower input{at_taps}, "
                  f"decided {bit}, {verdict}")
        counts = adcbench.memory_counts(samples)
        print(f"memory_errors = {counts['errors']}")
        print(f"memory_untested = {counts['untested']}")
        # Small samples whose taps had not crossed yet cannot be blamed on the comparator, and
        # those decided against their own taps include the comparator's clocked offset.
        print(f"memory_taps_lagging = {counts['taps_lagging']}")
        print(f"memory_against_own_input = {counts['against_own_input']}")
    print(f"vce_max_v = {table['vce_visits']:.4f}")
    print(f"# worst Vce {table['vce_visits']:.4f} V at {table['vce_visits_at']} over the operating point and the "
          f"threshold visits, {table['vce_op_max']:.4f} V at the operating point")
    if not mismatch:
        print(f"# worst Vce {memory_table['vce_max']:.4f} V at {memory_table['vce_max_at']} in the memory test, "
              "whose drive is far beyond the bench driver's swing")
    print(f"tail_op_v = {table['tail_op']:.4f}")
    print(f"tail_min_v = {table['tail_min']:.4f}")
    print(f"# lowest latch tail {table['tail_op']:.3f} V at the balanced clock of the operating point "
          f"({table['tail_op_at']}), {table['tail_min']:.3f} V over the run ({table['tail_min_at']})")
    spine = table["vectors"][f"v({bench.clock_names[0]})"] - table["vectors"][f"v({bench.clock_names[1]})"]
    late = table["times"] > table["times"][-1] / 2
    print(f"# comparator clock {np.ptp(spine[late]):.3f} V peak to peak differential")
    print("# hysteresis mV: " + " ".join(f"{h:.2f}" for h in result["hysteresis"]))
    print(f"hysteresis_mv = {result['hysteresis_max']:.3f}")
    print(f"# wall seconds {time.time() - started:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
