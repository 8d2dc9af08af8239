#!/usr/bin/env python3
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import shutil  # noqa: E402
import sys  # noqa: E402
import tempfile  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402
from pyibisami.ami.config import mk_model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import ami, modelblocks, returnloss, spice  # noqa: E402

MODEL_NAME = "kresta_ami"
CELLS = ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder", "demux_cml", "divider_cml", "retimer",
         "flash_adc"]
RL_CELLS = ["bias", "comparator", "encoder", "flash_adc"]


def value(usage, kind, default, description):
    return {"usage": usage, "type": kind, "format": "Value", "default": default, "description": f'"{description}"'}


def numbers(values):
    return '"' + " ".join(f"{v:.6g}" for v in values) + '"'


def ami_parameters(corner, fit):
    keep = np.asarray(fit["poles"]).imag >= 0
    poles = np.asarray(fit["poles"])[keep]
    residues = np.asarray(fit["residues"])[keep]
    back_end = ami.BACK_END
    ladder = ami.ladder_parameters(ami.fit_ladder(corner.frequency, corner.ladder))
    return {
        "reserved": {
            "AMI_Version": value("Info", "STRING", '"7.0"', "IBIS-AMI version"),
            "Init_Returns_Impulse": value("Info", "BOOL", "True", "the front end is applied to the impulse"),
            "GetWave_Exists": value("Info", "BOOL", "True", "blind 2x sampling and the back end in GetWave"),
        },
        "model": {
            "fe_pole_re": value("In", "STRING", numbers(poles.real), "front-end poles, real parts, 1/s"),
            "fe_pole_im": value("In", "STRING", numbers(poles.imag), "front-end poles, imaginary parts, rad/s"),
            "fe_residue_re": value("In", "STRING", numbers(residues.real), "front-end residues, real parts"),
            "fe_residue_im": value("In", "STRING", numbers(residues.imag), "front-end residues, imaginary parts"),
            "fe_constant": value("In", "FLOAT", f"{fit['constant']:.6g}", "front-end direct term"),
            "thresholds_mv": value("In", "STRING", numbers(np.asarray(corner.thresholds_mv).reshape(-1)),
                                   "seven thresholds of each of the four ADCs at the ADC input, mV"),
            "noise_mv": value("In", "FLOAT", f"{corner.noise_mv:.4g}", "input-referred noise at the ADC input, mV rms"),
            "rj_ps": value("In", "FLOAT", f"{corner.rj_ps:.4g}", "random jitter of the sampling, ps rms"),
            "ppm": value("In", "FLOAT", "200", "sampling clock offset, positive fast"),
            "sj_uipp": value("In", "FLOAT", "0", "sinusoidal jitter, UI peak to peak"),
            "sj_freq_hz": value("In", "FLOAT", "10e6", "sinusoidal jitter frequency, Hz"),
            "start_ui": value("In", "FLOAT", "0", "first sampling instant, UI"),
            "seed": value("In", "INT", "1", "seed of the noise and jitter"),
            "mu_shift": value("In", "INT", str(back_end["mu_shift"]), "adaptation gain 2^-mu_shift"),
            "save_shift": value("In", "INT", str(back_end["save_shift"]), "S_AVE gain 2^-save_shift"),
            "latency": value("In", "INT", str(back_end["latency"]), "words from accumulation to use"),
            "adapt_position": value("In", "INT", str(back_end["adapt_position"]),
                                    "bit 32q + adapt_position of each quarter q adapts"),
            "ladder_order": value("In", "INT", str(ladder["ladder_order"]), "poles of each comparator's ladder filter"),
            "ladder_pole_re": value("In", "STRING", numbers(ladder["ladder_pole_re"]),
                                    "ladder poles, ADC by ADC and threshold by threshold, real parts, 1/s"),
            "ladder_pole_im": value("In", "STRING", numbers(ladder["ladder_pole_im"]),
                                    "ladder poles, imaginary parts, rad/s"),
            "ladder_residue_re": value("In", "STRING", numbers(ladder["ladder_residue_re"]),
                                       "ladder residues, real parts"),
            "ladder_residue_im": value("In", "STRING", numbers(ladder["ladder_residue_im"]),
                                       "ladder residues, imaginary parts"),
            "ladder_constant": value("In", "STRING", numbers(ladder["ladder_constant"]),
                                     "ladder direct terms, one a comparator"),
        },
    }


def ibis_parameters(c_comp_f, view):
    return {
        "version": "7.0",
        "file_name": f"{MODEL_NAME}.ibs",
        "file_rev": "0.1",
        "copyright": "kresta",
        "source": f"kresta receiver, C_comp from the {view} front end at the typical corner",
        "component": "kresta",
        "manufacturer": "kresta",
        "r_pkg": [0.0, 0.0, 0.0],
        "l_pkg": [0.0, 0.0, 0.0],
        "c_pkg": [0.0, 0.0, 0.0],
        "model_name": MODEL_NAME,
        "model_type": "Input",
        "c_comp": [c_comp_f, c_comp_f, c_comp_f],
        "c_ref": 0,
        "v_ref": 0,
        "v_meas": 0,
        "r_ref": 50,
        "temperature_range": [27.0, 105.0, 0.0],
        "voltage_range": [2.5, 2.375, 2.625],
        "impedance": [50.0, 50.0, 50.0],
        "slew_rate": [1e12, 1e12, 1e12],
    }


def precise_c_comp(ibis_text, c_comp_f):
    """The .ibs text with C_comp in fF to one decimal in place of the template's 10 fF steps."""
    lines = ibis_text.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["C_comp"]]
    if len(found) != 1:
        raise SystemExit(f"the .ibs holds {len(found)} C_comp lines, expected one")
    value = f"{c_comp_f * 1e15:.1f}f"
    lines[found[0]] = f"C_comp     {value}   {value}   {value}\n"
    return "".join(lines)


def input_capacitance(folder, frontend):
    """The rl bench's cin_ff at typical, taken on the given front-end netlist."""
    try:
        cells = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in RL_CELLS)
        cells += "\n" + Path(frontend).read_text()
        result = returnloss.measure(folder, spice.corner_header("typical"), cells)
    except (spice.SpiceError, OSError, ValueError) as error:
        raise SystemExit(f"C_comp not measured: {error}")
    return result["cin_f"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--run", default=str(ROOT / "build" / "model" / "configure"))
    parser.add_argument("--frontend", required=True, help="rx_frontend netlist that C_comp is measured on")
    parser.add_argument("--frontend-view", required=True, choices=["schematic", "extracted"])
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # TYPICAL CORNER
    cells = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in CELLS)
    corner, frontend = modelblocks.measure_corner(args.run, spice.corner_header("typical"), cells,
                                                  spice.CORNERS["typical"]["vdd"])
    fit = ami.fit_front_end(corner.frequency, corner.response)

    # C_COMP
    cin = input_capacitance(Path(args.run) / "rl", args.frontend)
    c_comp = cin + returnloss.PAD_F
    description = (f"kresta blind 2x ADC receiver, typical corner, C_comp from the rl bench's input capacitance "
                   f"of the {args.frontend_view} front end at 8 GHz ({cin * 1e15:.1f} fF) plus the 150 fF pad")

    # FILES
    # mk_model also renders a C++ file from a template beside its outputs; the model's C++ is
    # written by hand, so an empty template is given in a scratch folder.
    with tempfile.TemporaryDirectory() as scratch:
        (Path(scratch) / f"{MODEL_NAME}.cpp.em").write_text("")
        mk_model(ibis_parameters(c_comp, args.frontend_view), ami_parameters(corner, fit), MODEL_NAME, description,
                 out_dir=scratch)
        shutil.copy(Path(scratch) / f"{MODEL_NAME}.ami", out / f"{MODEL_NAME}.ami")
        ibis_text = (Path(scratch) / f"{MODEL_NAME}.ibs").read_text()
        (out / f"{MODEL_NAME}.ibs").write_text(precise_c_comp(ibis_text, c_comp))
    library = out / "libkresta_ami.so"
    if not library.is_file():
        raise SystemExit(f"{library} is missing; build it with `make lib`")
    shutil.copy(library, out / f"{MODEL_NAME}_x86_amd64.so")
    print(f"cin_ff = {cin * 1e15:.2f} ({args.frontend_view} front end, {args.frontend})")
    print(f"c_comp_ff = {c_comp * 1e15:.1f}")
    print(f"wrote {out / (MODEL_NAME + '.ami')} and {out / (MODEL_NAME + '.ibs')}")


if __name__ == "__main__":
    main()
