#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kresta import returnloss, spice  # noqa: E402

LEAVES = ["bias", "rx_frontend", "comparator", "encoder", "flash_adc"]


def netlists(corner):
    """Header and cells as sign-off gives them, or the corner's own for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if header and cells:
        return Path(header).read_text(), Path(cells).read_text() + "\n" + (ROOT / "spice/flash_adc.sp").read_text()
    return spice.corner_header(corner), "\n".join((ROOT / f"spice/{name}.sp").read_text() for name in LEAVES)


def main():
    corner, folder = spice.bench_arguments()
    header_text, cells_text = netlists(corner)

    try:
        result = returnloss.measure(folder, header_text, cells_text)
    except (spice.SpiceError, OSError, ValueError) as error:
        raise SystemExit(f"rl not measured: {error}")

    print(f"return_loss_db = {result['return_loss_db']:.3f}")
    print(f"cin_ff = {result['cin_f'] * 1e15:.2f}")
    print(f"# worst return loss at {result['worst_at_hz'] / 1e9:.2f} GHz, against 100 ohm differential")
    print("# cin_ff is the imaginary part of one side's input admittance over omega at 8 GHz, less the 150 fF pad")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
