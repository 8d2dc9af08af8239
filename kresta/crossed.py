import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kresta import spice

ROOT = Path(__file__).resolve().parents[1]

# CROSSED CORNERS
# Transistors are the MOS process and the HBT corner together, passives the resistor and
# capacitor corners. Each crossing of passives against transistors sits at the supply and
# temperature of its transistor corner.
CROSSED = {
    "slow": dict(mos="ss", hbt="wcs", res="wcs", cap="wcs", dio="ss", temp=105, vdd=2.375, vdd_lo=1.14),
    "cold": dict(mos="ss", hbt="wcs", res="wcs", cap="wcs", dio="ss", temp=0, vdd=2.375, vdd_lo=1.14),
    "fast_hot_low": dict(mos="ff", hbt="bcs", res="bcs", cap="bcs", dio="ff", temp=105, vdd=2.375,
                         vdd_lo=1.14),
    "slow_passives_fast": dict(mos="ss", hbt="wcs", res="bcs", cap="bcs", dio="ss", temp=105, vdd=2.375,
                               vdd_lo=1.14),
    "fast_passives_slow": dict(mos="ff", hbt="bcs", res="wcs", cap="wcs", dio="ff", temp=0, vdd=2.625,
                               vdd_lo=1.26),
}

DECKS = ["bias", "clock_buffer", "demux_cml", "divider_cml", "retimer", "comparator", "encoder", "flash_adc",
         "rx_frontend_ac"]

# The adc bench is a command bench, run with the crossed header in place of sign-off's.
COMMANDS = {"adc": (["python3", "benches/adc.py"], ["bias", "rx_frontend", "clock_buffer", "comparator", "encoder"])}


def header(name):
    c = CROSSED[name]
    models = spice.PDK / "libs.tech/ngspice/models"
    return "\n".join([
        f"* crossed corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vdd_lo={c['vdd_lo']}",
        ""])


def run_deck(deck, corner, out):
    folder = spice.prepare(Path(out) / corner / deck)
    (folder / "header.spice").write_text(header(corner))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if deck in COMMANDS:
        command, cells = COMMANDS[deck]
        (folder / "given_cells.spice").write_text("\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in cells))
        environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "given_cells.spice"), SIGNOFF_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
    else:
        (folder / "cells.spice").write_text("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))))
        source = ROOT / "benches/unit" / f"{deck}.sp"
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "run.log").read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    # a deck that prints no figure has not run, whatever ngspice returned
    failed = result.returncode != 0 or not figures or any(
        line.lower().startswith("error") or "timestep too small" in line.lower() for line in text.splitlines())
    return {"deck": deck, "corner": corner, "failed": failed, "figures": figures,
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


def main():
    parser = argparse.ArgumentParser(description="run block decks at the crossed corners")
    parser.add_argument("--decks", default=",".join(DECKS))
    parser.add_argument("--corners", default=",".join(CROSSED))
    parser.add_argument("--out", default=str(ROOT / "build/crossed"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    jobs = [(deck, corner) for deck in args.decks.split(",") if deck
            for corner in args.corners.split(",") if corner]
    for deck, corner in jobs:
        if corner not in CROSSED:
            raise SystemExit(f"unknown crossed corner {corner}")
        if deck not in COMMANDS and not (ROOT / "benches/unit" / f"{deck}.sp").exists():
            raise SystemExit(f"no block deck {deck}")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_deck(job[0], job[1], args.out), jobs))
    failures = 0
    for result in results:
        state = "FAILED" if result["failed"] else "ran"
        failures += result["failed"]
        print(f"## {result['deck']} at {result['corner']}: {state}, {result['cpu_s']:.0f} CPU s")
        for name, value in result["figures"].items():
            print(f"{name} = {value}")
    if failures:
        raise SystemExit(f"{failures} deck runs failed")


if __name__ == "__main__":
    main()
