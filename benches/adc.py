#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import adcbench, netlist, spice  # noqa: E402

LEAVES = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder", "demux_cml", "flash_adc"]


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
    return header_text, cells_text


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    args = arguments()
    if not args.dir:
        raise SystemExit("no run folder: set SIGNOFF_DIR or --dir")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_text, cells_text = netlists(args.corner)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    vdd = adcbench.vdd_of(header_text)
    bench = adcbench.Bench(folder, vdd)
    devices = netlist.transistors(cells_text, bench.instances())
    if not devices:
        raise spice.SpiceError("no npn13G2 found in the bench")
    started = time.time()

    # STATIC PASS
    static = bench.static_pass(cells_text)
    print(f"# drive to follower input gain {static['gain']:.4f}")
    print("# static thresholds mV: " + " ".join(f"{t:.2f}" for t in static["thresholds"]))

    # CLOCKED RUN
    # A comparator whose pairs do not decide as planned lies outside its window. The run is
    # then repeated with every window recentred, and after the last run the bench fails.
    print("# front end step response at the reads: " + " ".join(f"{r:.3f}" for r in static["response"]))
    centres = static["thresholds"] + adcbench.CENTRE_SHIFT_MV
    for attempt in range(1, adcbench.CLOCKED_RUNS + 1):
        plan = adcbench.Plan(centres=centres)
        levels = adcbench.predistorted([static["to_drive"](slot.target_mv) for slot in plan.slots],
                                       static["response"])
        table = bench.transient(plan, levels, devices, "adc_tran" if attempt == 1 else f"adc_tran{attempt}")
        rows = adcbench.read_slots(plan, table["times"], table["vectors"])
        try:
            result = adcbench.judge(plan, rows)
            break
        except adcbench.OutsideWindow as outside:
            if attempt == adcbench.CLOCKED_RUNS:
                raise
            centres = adcbench.recentred(plan, rows)
            print(f"# clocked run {attempt} outside a window ({outside}); centres now "
                  + " ".join(f"{c:.2f}" for c in centres))

    print("# thresholds mV: " + " ".join(f"{t:.2f}" for t in result["thresholds"]))
    print("# clocked minus static mV: " + " ".join(
        f"{t:.2f}" for t in result["thresholds"] - static["thresholds"]))
    print(f"threshold_error_mv = {result['threshold_error']:.3f}")
    # The static pass ramps to about 260 mV at the follower input, 30% beyond full scale, so
    # its Vce is printed as a note and kept out of the figure.
    static_at = max(static["vce"], key=static["vce"].get)
    print(f"vce_max_v = {table['vce_max']:.4f}")
    print(f"# worst Vce at {table['vce_max_at']}, {table['vce_op_max']:.4f} V at the operating point, "
          f"{static['vce'][static_at]:.4f} V on {static_at} over the static ramp")
    print(f"tail_op_v = {table['tail_op']:.4f}")
    print(f"tail_min_v = {table['tail_min']:.4f}")
    print(f"# lowest latch tail {table['tail_op']:.3f} V at the balanced clock of the operating point "
          f"({table['tail_op_at']}), {table['tail_min']:.3f} V over the run ({table['tail_min_at']})")
    spine = table["vectors"]["v(xadc.sckp)"] - table["vectors"]["v(xadc.sckn)"]
    late = table["times"] > table["times"][-1] / 2
    print(f"# clock spine at {table['vectors']['v(xadc.ckref)'][0]:.3f} V (vcc - "
          f"{vdd - table['vectors']['v(xadc.ckref)'][0]:.3f} V), {np.ptp(spine[late]):.3f} V peak to peak differential")
    print("# hysteresis mV: " + " ".join(f"{h:.2f}" for h in result["hysteresis"]))
    print(f"hysteresis_mv = {result['hysteresis_max']:.3f}")
    print(f"# wall seconds {time.time() - started:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
