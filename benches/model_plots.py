#!/usr/bin/env python3
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import ami, modelblocks, spice  # noqa: E402

OFFSETS_UI = np.round(np.arange(-0.45, 0.451, 0.05), 3)
SETTLE_WORDS = 2500
SCAN_WORDS = 4000
SKIP_WORDS = 1500


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", default=str(ROOT / "build" / "model-plots"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures" / "model_bathtub.png"))
    parser.add_argument("--ppm", type=float, default=200.0)
    args = parser.parse_args()

    header_text, cells_text = modelblocks.hand_netlists(args.corner)
    corner, _ = modelblocks.measure_corner(args.dir, header_text, cells_text, spice.CORNERS[args.corner]["vdd"])
    model = ami.Model(corner, "ch14", ppm=args.ppm)
    settled = model.run(SETTLE_WORDS, args.ppm, sj_uipp=0.3, seed=11)

    # DECISION-PHASE SCAN
    # Each point starts from the settled coefficients and adapts again with the phase register moved.
    exponents = []
    for index, offset in enumerate(OFFSETS_UI):
        run = model.run(SCAN_WORDS, args.ppm, sj_uipp=0.3, seed=20 + index, preset_mv=settled.alpha_mv[-1],
                        s_ave_mv=settled.s_ave_mv[-1], phase_offset_ui=offset)
        keep = np.arange(SCAN_WORDS) >= SKIP_WORDS
        ber = 2.0 * run.p_wrong[keep].sum() / run.bits[keep].sum()
        exponents.append(ami.ber_exponent(ber))
        print(f"phase offset {offset:+.2f} UI: estimate {ber:.2e}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(OFFSETS_UI, -np.array(exponents), "o-")
    axes.axhline(-12, color="grey", linestyle="--", label="specification, 1e-12")
    axes.axhline(np.log10(ami.BER_FLOOR), color="grey", linestyle=":", label="floor of the estimate")
    axes.set_xlabel("decision phase offset (UI)")
    axes.set_ylabel("log10 estimated BER")
    axes.set_title(f"Model, {args.corner} corner, schematic blocks, ch14, {args.ppm:+.0f} ppm,\n"
                   f"0.3 UIpp at 10 MHz, noise {corner.noise_mv:.2f} mV rms, RJ {corner.rj_ps:.1f} ps rms",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
