#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import capture  # noqa: E402

UI = 62.5e-12
WORD_US = 128 * UI * 1e6


def eye(folder, target, title):
    times, vectors = capture.read_wrdata(folder / "lane.txt")
    signal = (vectors["v(xlane.o0p)"] - vectors["v(xlane.o0n)"]) * 1e3
    keep = times > times[-1] - 16e-9
    phase = ((times[keep] % (2 * UI)) / UI)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(phase, signal[keep], ",", color="tab:blue", alpha=0.4)
    for level in (-150, -100, -50, 0, 50, 100, 150):
        axis.axhline(level, color="0.8", lw=0.5, zorder=0)
    axis.set_xlabel("time (UI, two UI folded)")
    axis.set_ylabel("ADC 0 input (mV differential)")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def training(result, target, title):
    alpha = result["alpha_trace"]
    words = np.arange(1, alpha.shape[0] + 1) * WORD_US
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index in range(alpha.shape[1]):
        axis.plot(words, alpha[:, index], lw=1, label=f"alpha[{index}]")
    axis.plot(words, result["s_ave_trace"], "k--", lw=1, label="S_AVE")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(target)


def decisions(result, target, title, skip):
    y = result["y_mv"][skip:]
    lag = int(result["lag"])
    sent = result["sent"][lag + skip:lag + skip + len(y)]
    bits = np.arange(len(y)) + skip
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(bits[sent == 1], y[sent == 1], ".", ms=3, label="sent 1")
    axis.plot(bits[sent == 0], y[sent == 0], ".", ms=3, label="sent 0")
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xlabel("bit")
    axis.set_ylabel("u - d[n-1] A (mV)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of a lane run")
    parser.add_argument("--out", default=str(ROOT / "doc/figures"))
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--skip", type=int, default=16)
    args = parser.parse_args()
    folder = Path(args.folder)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    result = np.load(folder / "lane_result.npz")
    eye(folder, out / "lane_eye.png", f"ADC 0 input, last 16 ns, {args.label}")
    training(result, out / "training.png", f"Link-model training, {args.label}")
    decisions(result, out / "decisions.png", f"Decision values after the DFE, {args.label}", args.skip)


if __name__ == "__main__":
    main()
