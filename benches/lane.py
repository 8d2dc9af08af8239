#!/usr/bin/env python3
import argparse
import os
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import spice, netlist  # noqa: E402
from kresta import lanecore, ami  # noqa: E402

UI = 62.5e-12
SAMPLE = UI / 2
WORD_SAMPLES = 256


# With demux_cml behavioural, the replicas take its stand-in whole, as they did before they
# were cut to their input stages.
BEHAVIOURAL_INPUT_STAGE = """.subckt demux_cml_input dp dn ckp ckn vcc vss vbn units=12
X1 dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn demux_cml units={units}
.ends demux_cml_input
"""


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural stand-ins in place of the transistor blocks")
    parser.add_argument("--swap", default="",
                        help="with --behavioural, comma-separated blocks taken as transistors")
    parser.add_argument("--seed", type=int, default=1)
    # One adapting bit a quarter settles the coefficients in about 1,500 words at 200 ppm, so the
    # training runs 2,400 (19.7 us); 400 words left bins 6 and 7 at a third to two thirds of final.
    parser.add_argument("--model-words", type=int, default=lanecore.TRAINING_WORDS)
    return parser.parse_args()


def netlists(args):
    """Header text and the cells' text, as sign-off gives them or for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if args.behavioural:
        header_text = spice.corner_header(args.corner)
        swapped = [name for name in args.swap.split(",") if name]
        cells_text = without_subckts((ROOT / "benches/behavioural/blocks.sp").read_text(), swapped)
        cells_text += "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in swapped)
    elif header and cells:
        header_text = Path(header).read_text()
        cells_text = Path(cells).read_text() + "\n" + (ROOT / "spice/flash_adc.sp").read_text()
    else:
        header_text = spice.corner_header(args.corner)
        leaves = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder",
                  "demux_cml", "divider_cml", "retimer", "flash_adc"]
        cells_text = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in leaves)
    if args.behavioural and "demux_cml" not in args.swap.split(","):
        cells_text += "\n" + BEHAVIOURAL_INPUT_STAGE
    else:
        cells_text += "\n" + (ROOT / "spice/demux_cml_input.sp").read_text()
    cells_text += "\n" + (ROOT / "spice/rx_lane.sp").read_text()
    return header_text, cells_text


def without_subckts(text, names):
    """The text less the named subcircuit definitions."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def vdd_of(header_text):
    for line in header_text.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise SystemExit("header gives no vdd")


def main():
    args = arguments()
    folder = spice.run_folder(args.dir)
    header_text, cells_text = netlists(args)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    (folder / "ch14.sp").write_text((ROOT / "benches/ch14.sp").read_text())
    vdd = vdd_of(header_text)

    # Identical parallel branches and exact duplicates are joined only where no mismatch
    # library is loaded.
    if not netlist.loads_mismatch(header_text):
        joined, nets = netlist.join_parallel_branches(cells_text, header_text)
        cells_text, removed = netlist.merge_parallel(joined, header_text)
        (folder / "cells.spice").write_text(cells_text)
        print(f"# {nets} nets of identical parallel branches joined, {removed} duplicate kit instances "
              "joined by m")
    if not args.behavioural:
        print(f"# {len(netlist.transistors(cells_text, lanecore.LANE_INSTANCE))} npn13G2 instances in the "
              "flattened lane")

    lane = lanecore.Lane(folder, vdd, behavioural=args.behavioural, seed=args.seed)
    stages = {}

    def stage(name):
        stages[name] = spice.cpu_seconds() - sum(stages.values())

    # CHANNEL LOSS
    loss = lane.channel_loss()
    print(f"channel_loss_db = {loss:.3f}")

    # OPERATING POINT AND LINEAR RESPONSE
    op = lane.operating_point(cells_text)
    print(f"vce_max_v = {op['vce_max']:.4f}")
    print(f"tail_min_v = {op['tail_min']:.4f}")
    print(f"# worst vce at {op['vce_max_at']}, lowest tail at {op['tail_min_at']}")
    print(f"# operating point solved with {op['solver']}")
    stage("operating point and ac")
    response = lane.linear_response()

    # CLOCK DELAY, THRESHOLDS AND LINK MODEL
    clock_delay = lane.clock_delay(cells_text)
    stage("clock delay")
    thresholds = lane.thresholds()
    stage("thresholds")
    for adc, row in enumerate(thresholds):
        print(f"# ADC {adc} thresholds mV: " + " ".join(f"{t:.1f}" for t in row))
    trained = lane.train(response, thresholds, words=args.model_words)
    print("# alpha mV found by the RTL on the link model: " + " ".join(f"{a:.1f}" for a in trained["alpha_mv"])
          + f", S_AVE {trained['s_ave_mv']:.1f} mV, {trained['model_bits']} model bits without error")
    stage("link model")

    # TRANSISTOR LANE
    timing = lane.timing(response, clock_delay)
    print(f"# pulse main {timing['main_mv']:.1f} mV, first post-cursor {timing['post_mv']:.1f} mV, "
          f"clock delay {timing['clock_delay'] * 1e12:.1f} ps, comparator aperture {lane.aperture * 1e12:+.1f} ps "
          "on its tap")
    waves = lane.transient(timing)
    stage("transient")
    try:
        result = lane.decide(waves, timing, trained)
    except ValueError as error:
        raise SystemExit(f"lane bits not compared: {error}")

    print(f"start_phase_ui = {result['start_phase_ui']:.3f}")
    print("# PHI of the first counted word's quarters, 1/128 UI: RTL "
          + " ".join(str(int(v)) for v in result["first_word_phi"]) + ", model "
          + " ".join(str(int(v)) for v in result["model_first_word_phi"]))
    print(f"demux_mismatches = {result['demux_mismatches']}")
    print(f"errors = {result['errors']}")
    print(f"bits_counted = {result['bits_counted']}")
    print(f"lead_in_bits = {result['lead_in_bits']}")
    print(f"inner_eye_mv = {result['inner_eye_mv']:.2f}")
    print(f"# decisions aligned with the sent bits at lag {result['lag']}")
    print(f"capture_setup_ps = {result['capture_setup_ps']:.1f}")
    print(f"capture_hold_ps = {result['capture_hold_ps']:.1f}")
    np.savez(folder / "lane_result.npz", alpha_trace=trained["alpha_trace"],
             s_ave_trace=trained["s_ave_trace"], y_mv=result["y_mv"], decisions=result["decisions"],
             codes=result["codes"], sent=lane.sent, lag=result["lag"], thresholds=thresholds, frequency=response[0], response=response[1])
    stage("decision")

    # The AMI comparison's inputs are kept so that it can be replayed without the transient.
    with open(folder / "ami_inputs.pkl", "wb") as handle:
        pickle.dump({"result": result, "timing": timing, "trained": trained, "thresholds": thresholds,
                     "sent": lane.sent, "aperture": lane.aperture, "behavioural": args.behavioural}, handle)

    # AMI AGREEMENT
    try:
        agreement = lane.ami_agreement(result, timing, trained, thresholds)
    except ami.AmiError as error:
        raise SystemExit(f"AMI eye not compared: {error}")
    print(f"ami_eye_mv = {agreement['inner_eye_mv']:.2f}")
    print(f"ami_eye_error_pct = {agreement['error_pct']:.2f}")
    print(f"# AMI model: {agreement['errors']} errors in {agreement['bits_counted']} bits at lag {agreement['lag']}, "
          f"front-end fit error {agreement['fit_error']:.1e} of the peak")
    stage("AMI agreement")
    for name, counts in lane.effort.items():
        print(f"# {name}: {counts['equations']:.0f} equations, {counts['iterations']:.0f} iterations, "
              f"{counts['timepoints']:.0f} timepoints, {counts['analysis_s']:.0f} s of analysis")
    print(f"# transient run: {lane.transient_start}")
    print("# cpu s by stage: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in stages.items()))
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    if result["demux_mismatches"]:
        raise SystemExit("ADC 0's first 1:2 outputs differ from its encoder codes")


if __name__ == "__main__":
    main()
