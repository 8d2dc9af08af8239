import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{pdk}/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi'
"""

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


class SpiceError(RuntimeError):
    pass


# BIAS START
# Under KLU the lane's gmin stepping failed at some corners with the bandgap's core device named
# in the last error, and the bias block alone fails that way at slow. Every deck that holds the
# bias block starts the bandgap core near its working state, with which the lane converged at
# every corner.
BIAS_START = (("ref", 1.2), ("core", 1.04), ("su", 0.0))


def bias_start(path):
    """A .nodeset line for the bias block instance at path (for example xlane.xbias)."""
    return ".nodeset " + " ".join(f"v({path}.{node})={volts:g}" for node, volts in BIAS_START)


# SOLVER EFFORT
EFFORT = {"equations": "Circuit Equations", "iterations": "Total iterations",
          "timepoints": "Transient timepoints", "analysis_s": "Total analysis time (seconds)"}


def effort(log_text):
    """The counts that 'rusage all' printed last in a log, by the keys of EFFORT (NaN where none)."""
    found = dict.fromkeys(EFFORT, float("nan"))
    for line in log_text.splitlines():
        name, _, value = line.partition(" = ")
        for key, label in EFFORT.items():
            if name.strip() == label:
                found[key] = float(value)
    return found


def cpu_seconds():
    """User and system time of this process and of the ngspice runs it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def check_simulator():
    """Stop unless ngspice is on PATH and the kit's ngspice models are in place."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if not (PDK / "libs.tech/ngspice/models").is_dir():
        raise SpiceError(f"no IHP SG13G2 ngspice models under {PDK}")


def bench_arguments():
    """A bench script's corner and run folder, from sign-off's environment or the command line."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    return args.corner, run_folder(args.dir)


def run_folder(directory):
    """A bench's run folder, made if missing; a bench without one stops."""
    if not directory:
        raise SystemExit("no run folder: set SIGNOFF_DIR or --dir")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=PDK))
    return folder


def run(deck_text, folder, name, timeout=3600):
    """Run one deck in batch mode and return its log; any ngspice error fails."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation interrupted" in low \
                or "timestep too small" in low or "no such vector" in low:
            raise SpiceError(f"{deck}: {line.strip()} (see {log})")
    return text


def values(log_text, names):
    """Pick 'name = number' lines from a log; every name asked for must be there, and the last value printed under it counts."""
    found = {}
    for line in log_text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    picked = {}
    for name in names:
        got = found.get(name.lower())
        if not got:
            raise SpiceError(f"no value printed for {name}")
        value = float(got[-1])
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not a finite number")
        picked[name] = value
    return picked


CORNERS = {
    "typical": dict(mos="tt", rc="typ", dio="tt", temp=27, vdd=2.5, vdd_lo=1.2),
    "slow": dict(mos="ss", rc="wcs", dio="ss", temp=105, vdd=2.375, vdd_lo=1.14),
    "cold": dict(mos="ss", rc="wcs", dio="ss", temp=0, vdd=2.375, vdd_lo=1.14),
    "fast": dict(mos="ff", rc="bcs", dio="ff", temp=0, vdd=2.625, vdd_lo=1.26),
}


def corner_header(corner, mismatch=False):
    """The sign-off header's lines for a hand run outside the sign-off command, with the kit's
    HBT and resistor mismatch sections in place of the nominal ones if asked."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    c = CORNERS[corner]
    models = PDK / "libs.tech/ngspice/models"
    drawn = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['rc']}{drawn}",
        f".lib {models}/cornerCAP.lib cap_{c['rc']}",
        f".lib {models}/cornerHBT.lib hbt_{c['rc']}{drawn}",
        f".lib {models}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vdd_lo={c['vdd_lo']}",
        ""])


def main():
    import argparse
    parser = argparse.ArgumentParser(description="write a corner's header and .spiceinit for a hand run")
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, help="draw HBT and resistor mismatch with this ngspice seed")
    args = parser.parse_args()
    folder = prepare(args.folder)
    if args.seed is not None:
        # The seed must be set before the netlist is read, since agauss is drawn while parsing.
        with open(folder / ".spiceinit", "a") as init:
            init.write(f"set rndseed={args.seed}\n")
    (folder / "header.spice").write_text(corner_header(args.corner, mismatch=args.seed is not None))


if __name__ == "__main__":
    main()
