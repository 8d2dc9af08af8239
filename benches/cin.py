#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import returnloss, spice  # noqa: E402

# Sign-off gives the drawn front end alone; its bias block and flash ADC loads are schematics.
LOADS = ["bias", "comparator", "encoder", "flash_adc"]


def netlists(corner):
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    loads = "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in LOADS)
    if header and cells:
        return Path(header).read_text(), Path(cells).read_text() + "\n" + loads
    return spice.corner_header(corner), (ROOT / "spice/rx_frontend.sp").read_text() + "\n" + loads


def main():
    corner, folder = spice.bench_arguments()
    header_text, cells_text = netlists(corner)

    try:
        found = returnloss.measure_sides(folder, header_text, cells_text)
    except (spice.SpiceError, OSError, ValueError) as error:
        raise SystemExit(f"cin not measured: {error}")

    print(f"cin_p_ff = {found['cin_p_ff']:.2f}")
    print(f"cin_n_ff = {found['cin_n_ff']:.2f}")
    print(f"cin_ff = {found['cin_ff']:.2f}")
    print("# each side's input admittance over omega at 8 GHz, less the 150 fF pad; cin_ff is the larger side")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
