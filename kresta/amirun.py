import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import re  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402


from kresta import ami, modelblocks, spice  # noqa: E402

RUN_US = 240.0
HOLD_US = 80.0


def quantity(text, unit):
    """A number with an optional unit suffix, such as 0.3UI or 200ppm."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(" + unit + r")?\s*", str(text), re.I)
    if not match:
        raise SystemExit(f"cannot read {text!r} as a value in {unit}")
    return float(match.group(1))


def corner_model(corner_name, folder):
    header_text, cells_text = modelblocks.hand_netlists(corner_name)
    corner, _ = modelblocks.measure_corner(folder, header_text, cells_text, spice.CORNERS[corner_name]["vdd"])
    return corner, ami.fit_front_end(corner.frequency, corner.response)


def link(args):
    sj = quantity(args.sj, "UI")
    ppm = quantity(args.foff, "ppm")
    corner, fit = corner_model(args.corner, args.dir)
    model = ami.Model(corner, args.channel, fit=fit, ppm=ppm, sj_uipp=sj)
    words = int(round(RUN_US * 1e-6 / ami.WORD_S))
    run = model.run(words, ppm, sj_uipp=sj, sj_freq_hz=args.sj_freq)
    settled, held, final = ami.convergence(run.times_us, run.alpha_mv, hold_us=HOLD_US)
    after = settled if held else RUN_US - HOLD_US
    errors, bits = ami.errors_after(run, after)
    ber, decisions = ami.ber_estimate(run, after)
    eye = ami.inner_eye(corner, args.channel, ppm=ppm, sj_uipp=sj, fit=fit)
    print(f"# model, {args.corner} corner, {args.channel}, {ppm:+.0f} ppm, {sj} UIpp at {args.sj_freq / 1e6:.0f} MHz, "
          f"noise {corner.noise_mv:.3f} mV rms, random jitter {corner.rj_ps:.2f} ps rms")
    print(f"converge_us = {settled:.2f}" + ("" if held else "  # band not held over the last 80 us"))
    print("alpha_mv = " + " ".join(f"{v:.1f}" for v in final))
    print(f"s_ave_mv = {run.s_ave_mv[-1]:.1f}")
    print(f"errors = {errors}")
    print(f"bits_counted = {bits}")
    print(f"ber_estimate = {ber:.3e}")
    print(f"ber_exponent = {ami.ber_exponent(ber):.2f}")
    print(f"phase_error_ui_max = {run.phase_error_ui[run.times_us > after].max():.3f}")
    print(f"ami_inner_eye_mv = {eye['inner_eye_mv']:.2f}")


def eye(args):
    corner, fit = corner_model(args.corner, args.dir)
    ppm = quantity(args.foff, "ppm")
    found = ami.inner_eye(corner, args.channel, fit=fit, bits=args.bits, ppm=ppm)
    print(f"# AMI eye through AMI_GetWave, model, {args.corner} corner, {args.channel}, {ppm:+.0f} ppm, "
          f"{found['bits_counted']} bits counted from the finals of a {ami.SETTLE_US:g} us run "
          f"(converged at {found['converge_us']:.2f} us)")
    print(f"ami_inner_eye_mv = {found['inner_eye_mv']:.2f}")
    print("# the transistor eye on the same channel and start phase comes from the lane bench")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["link", "eye"])
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--channel", default="ch14")
    parser.add_argument("--sj", default="0.3UI")
    parser.add_argument("--sj-freq", type=float, default=10e6)
    parser.add_argument("--foff", default="200ppm")
    parser.add_argument("--bits", type=int, default=4096)
    args = parser.parse_args()
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    if args.action == "link":
        link(args)
    else:
        eye(args)
    times = os.times()
    print(f"# cpu seconds {time.process_time() - started + times.children_user + times.children_system:.0f}")


if __name__ == "__main__":
    main()
