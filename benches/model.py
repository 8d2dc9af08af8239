#!/usr/bin/env python3
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import ami, modelblocks, spice  # noqa: E402

CONVERGENCE_PPM = [50.0, -50.0, 100.0, -100.0, 150.0, -150.0, 200.0, -200.0]
CONVERGENCE_US = 240.0
BER_US = 160.0
HOLD_US = 80.0
SJ_UIPP = 0.3
SJ_FREQ_HZ = 10e6
BER_PPM = [200.0, -200.0]
RJ_PS = 0.5


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=1)
    return parser.parse_args()


def netlists(corner):
    """Header and cells as sign-off gives them, or from the repository for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not (header and cells):
        return modelblocks.hand_netlists(corner)
    return Path(header).read_text(), Path(cells).read_text() + "\n" + (ROOT / "spice/flash_adc.sp").read_text()


def vdd_of(header_text):
    for line in header_text.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise SystemExit("header gives no vdd")


def words_for(us):
    return int(round(us * 1e-6 / ami.WORD_S))


# CONVERGENCE
def convergence_runs(model, seed):
    expected = ami.expected_coefficients(model.pulse_mv())
    above, below = ami.preset_pair(expected)
    words = words_for(CONVERGENCE_US)
    worst, failed = 0.0, []
    for index, ppm in enumerate(CONVERGENCE_PPM):
        runs = [model.run(words, ppm, seed=seed + 2 * index + k, preset_mv=preset)
                for k, preset in enumerate((above, below))]
        time_us, ok, note = ami.settle_pair(runs, (above, below), hold_us=HOLD_US)
        final = (runs[0].alpha_mv[-1] + runs[1].alpha_mv[-1]) / 2
        print(f"# {ppm:+.0f} ppm: {time_us:.1f} us from both presets{', ' + note if note else ''}; "
              "alpha mV " + " ".join(f"{v:.1f}" for v in final))
        if not ok:
            failed.append(ppm)
            time_us = CONVERGENCE_US
        worst = max(worst, time_us)
    return worst, failed, expected


# BER
def ber_runs(model, seed):
    words = words_for(BER_US)
    exponents = []
    for index, ppm in enumerate(BER_PPM):
        run = model.run(words, ppm, sj_uipp=SJ_UIPP, sj_freq_hz=SJ_FREQ_HZ, seed=seed + 100 + index)
        settled, held, _ = ami.convergence(run.times_us, run.alpha_mv, hold_us=HOLD_US)
        after = settled if held else BER_US - HOLD_US
        ber, bits = ami.ber_estimate(run, after)
        errors, _ = ami.errors_after(run, after)
        exponent = ami.ber_exponent(ber)
        print(f"# {ppm:+.0f} ppm with {SJ_UIPP} UIpp at {SJ_FREQ_HZ / 1e6:.0f} MHz: estimate {ber:.2e} over "
              f"{bits} decisions after {after:.1f} us, {errors} errors counted, worst decision phase "
              f"{run.phase_error_ui[run.times_us > after].max():.3f} UI")
        if not held:
            print(f"# {ppm:+.0f} ppm: coefficients did not hold their band, estimate taken over the last {HOLD_US} us")
        if ber < ami.BER_FLOOR:
            print(f"# {ppm:+.0f} ppm: estimate under {ami.BER_FLOOR:g}, below the smallest terms the sum keeps, "
                  f"read as {ami.ber_exponent(ber):.0f}")
        exponents.append(exponent)
    return min(exponents)


def stretch_ch18(corner, fit, seed):
    model = ami.Model(corner, "ch18", fit=fit, ppm=200.0, seed=seed)
    run = model.run(words_for(BER_US), 200.0, sj_uipp=SJ_UIPP, sj_freq_hz=SJ_FREQ_HZ, seed=seed + 200)
    settled, held, _ = ami.convergence(run.times_us, run.alpha_mv, hold_us=HOLD_US)
    after = settled if held else BER_US - HOLD_US
    errors, bits = ami.errors_after(run, after)
    print(f"# ch18 at +200 ppm: {errors} errors in {bits} bits after {after:.1f} us"
          + ("" if held else ", coefficients did not hold their band"))
    return errors


def main():
    args = arguments()
    folder = spice.run_folder(args.dir)
    header_text, cells_text = netlists(args.corner)

    mark = os.times()
    corner, frontend = modelblocks.measure_corner(folder, header_text, cells_text, vdd_of(header_text), RJ_PS)
    spent = os.times()
    print(f"# block measurements took {spent.children_user + spent.children_system - mark.children_user - mark.children_system:.1f} CPU s in ngspice")
    fit = ami.fit_front_end(corner.frequency, corner.response)
    print(f"# front end: {20 * np.log10(abs(corner.response[0])):.2f} dB at {corner.frequency[0] / 1e6:.0f} MHz, "
          f"fit error {fit['error']:.4f} of the peak, input {corner.term_ohms:.1f} ohm and "
          f"{corner.cin_f * 1e15:.1f} fF a side, preamp gain {frontend['preamp_gain']:.2f}")
    at_8g = np.argmin(np.abs(corner.frequency - 8e9))
    ladder_db = 20 * np.log10(np.abs(corner.ladder[0, :, at_8g] / corner.ladder[0, :, 0]))
    print("# comparator inputs over the ADC input at 8 GHz, dB (each ADC): "
          + " ".join(f"{value:.2f}" for value in ladder_db))
    print("# thresholds mV (each ADC): " + " ".join(f"{t:.1f}" for t in corner.thresholds_mv[0]))
    print(f"noise_mv_rms = {corner.noise_mv:.3f}")
    print(f"rj_ps_rms = {corner.rj_ps:.3f}")

    model = ami.Model(corner, "ch14", fit=fit, ppm=200.0, seed=args.seed)
    pulse = model.pulse_mv()
    print(f"# pulse main cursor {pulse.max():.1f} mV at the ADC input (model)")

    mark = time.process_time()
    worst, failed, expected = convergence_runs(model, args.seed)
    print(f"# convergence runs took {time.process_time() - mark:.1f} CPU s")
    print("# expected alpha mV " + " ".join(f"{v:.1f}" for v in expected))
    if failed:
        print("# failed convergence at " + ", ".join(f"{p:+.0f}" for p in failed) + " ppm, each counted as the run length")
    print(f"converge_us = {worst:.2f}")

    exponent = ber_runs(model, args.seed)
    print(f"# code-error term {ami.CODE_ERROR_PER_SAMPLE:g} a sample, not measured on the lane's encoder")
    print(f"ber_exponent = {exponent:.2f}")

    print(f"ch18_errors = {stretch_ch18(corner, fit, args.seed)}")

    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    main()
