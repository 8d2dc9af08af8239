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
    inputs = adcbench.comparator_inputs(cells_text)

    # STATIC PASS
    static = bench.static_pass(devices, inputs)
    response = static["response"]
    print(f"# drive to follower input gain {static['gain']:.4f}")
    print(f"# {static['points']} operating points in {static['rounds']} rounds")
    print("# thresholds mV: " + " ".join(f"{t:.3f}" for t in static["thresholds"]))
    print("# tap difference at each threshold mV: " + " ".join(f"{t:+.3f}" for t in static["taps"]))
    print("# front end step response at the reads: " + " ".join(f"{r:.3f}" for r in response)
          + f", {static['early_response']:.3f} after an early change")
    print(f"threshold_error_mv = {float(np.max(np.abs(static['thresholds'] - adcbench.NOMINAL_MV))):.3f}")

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

    dynamic = result["thresholds"] - static["thresholds"]
    print("# clocked thresholds mV: " + " ".join(f"{t:.2f}" for t in result["thresholds"]))
    print("# clocked minus static mV: " + " ".join(f"{t:+.2f}" for t in dynamic))
    print(f"dynamic_offset_mv = {float(np.max(np.abs(dynamic))):.3f}")

    # MEMORY TEST
    # Nominal devices only. The small samples' drive is corrected from the measured tap
    # difference at the aperture until every tap is within MEMORY_TOLERANCE_MV of its aim.
    # Each decision is judged against its own tap, wherever it landed.
    if not mismatch:
        memory_plan = adcbench.Plan(centres=result["thresholds"], visits=False, memory=True)
        aims = {"after_low": adcbench.MEMORY_STEP_MV, "again_low": adcbench.MEMORY_AGAIN_MV,
                "after_high": -adcbench.MEMORY_STEP_MV, "again_high": -adcbench.MEMORY_AGAIN_MV}
        wanted = {i: aims[slot.kind] for i, slot in enumerate(memory_plan.slots) if slot.kind in aims}
        levels = adcbench.predistorted([static["to_drive"](slot.target_mv) for slot in memory_plan.slots], response,
                                       {i: static["early_response"] for i, slot in enumerate(memory_plan.slots)
                                        if slot.early})
        # Each first small sample and the one after it are corrected together, because the
        # second one's tap also carries the first one's change.
        coupling = static["gain"] * 1000 * np.array([[static["early_response"], 0.0],
                                                     [response[1] - response[0], response[0]]])
        for attempt in range(1, adcbench.MEMORY_RUNS + 1):
            memory_table = bench.transient(memory_plan, levels, devices, f"adc_memory{attempt}",
                                           extra=[n for pair in inputs for n in pair])
            memory_rows = adcbench.read_slots(memory_plan, memory_table["times"], memory_table["vectors"],
                                              bench.clock_names)
            taps = adcbench.tap_differences(memory_plan, memory_table["times"], memory_table["vectors"],
                                            bench.clock_names, inputs)
            reached = {i: taps[i][memory_plan.slots[i].comparator - 1] for i in wanted}
            worst = max(abs(reached[i] - wanted[i]) for i in wanted)
            print(f"# memory run {attempt}: small samples' taps within {worst:.2f} mV of their aims at the aperture")
            if worst <= adcbench.MEMORY_TOLERANCE_MV or attempt == adcbench.MEMORY_RUNS:
                break
            for i in wanted:
                if memory_plan.slots[i].early:
                    misses = np.array([reached[i] - wanted[i], reached[i + 1] - wanted[i + 1]])
                    change = np.linalg.solve(coupling, misses)
                    levels[i] -= change[0]
                    levels[i + 1] -= change[1]
        results = adcbench.memory(memory_plan, memory_rows, taps)
        for entry in results:
            k = entry["comparator"]
            for kind, tap, bit, verdict in entry["samples"]:
                what = {"after_low": "after -200 mV", "again_low": "next", "after_high": "after +200 mV",
                        "again_high": "next"}[kind]
                print(f"# memory th_{k} {what}: {tap:+.2f} mV at its taps, decided {bit}, {verdict}")
            for kind in entry["wrong_large"]:
                print(f"# memory th_{k} {kind} decided against its sign")
            if entry["memory_mv"] is None:
                print(f"# memory th_{k}: not resolved, {entry['unresolved']}")
            else:
                print(f"# memory th_{k}: {entry['memory_mv']:+.2f} mV, master balanced at {entry['offset_mv']:+.2f} mV "
                      f"at the taps, fit within {entry['residual_mv']:.2f} mV")
        counts = adcbench.memory_counts(results)
        print(f"memory_errors = {counts['errors']}")
        print(f"memory_untested = {counts['untested']}")
        print(f"memory_unresolved = {counts['unresolved']}")
        if counts["memory_mv"] is not None:
            print(f"memory_mv = {counts['memory_mv']:.3f}")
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
