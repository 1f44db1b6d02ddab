"""The gate clamps' DC I-V of cells/xing_rx.spice, by hand at each corner
(not a case: it needs the kit). IN is swept, 0 to 16 V and 0 to -10 V, from an ideal source, VDDB
and VSSB at 0 V, gmin 1e-15 so that its floor does not hide the leakage, and the current into IN is read against the gate
node's own voltage v(xrx.g), so the series resistor's drop is left out.
Prints, for the up clamp, the current at g = 3.6 V and g at 1 uA, 10 uA,
100 uA and 1 mA, and for the down clamp g at -100 uA and -1 mA. Usage,
from the project's root: python3 scripts/xing_clamp_iv.py [FOLDER [CELL]]
(default build/xing_clamp_iv and cells/xing_rx.spice)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PAIRS = [("tt", "typ", 27), ("tt", "typ", -20), ("tt", "typ", 85),
         ("ss", "wcs", -20), ("ss", "wcs", 85), ("ff", "bcs", -20), ("ff", "bcs", 85)]
DECK = """xing_rx clamp I-V
.include {cell}
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib res_{passive}
.temp {temp}
.options method=gear reltol=1e-4 gmin=1e-15
VIN in 0 0
Xrx in out 0 0 xing_rx
.control
set num_threads=1
set wr_singlescale
dc VIN 0 16 0.01
let iin = -i(vin)
let vg = v(xrx.g)
wrdata up.txt vg iin
dc VIN 0 -10 -0.01
let iin = -i(vin)
let vg = v(xrx.g)
wrdata down.txt vg iin
.endc
.end
"""


def read(path):
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            rows.append((float(parts[1]), float(parts[2])))
        except (IndexError, ValueError):
            continue
    return rows


def crossing(rows, current):
    """g where the current first passes current (by magnitude), interpolated."""
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if abs(i0) < abs(current) <= abs(i1):
            return v0 + (abs(current) - abs(i0)) * (v1 - v0) / (abs(i1) - abs(i0))
    return float("nan")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "xing_clamp_iv")
    cell = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else REPO / "cells/xing_rx.spice"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    shutil.copy(Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    print("corner  temp  I(3.6 V) nA  g@1uA  g@10uA  g@100uA  g@1mA  g@-100uA  g@-1mA")
    for process, passive, temp in PAIRS:
        (folder / "iv.sp").write_text(DECK.format(cell=cell, process=process,
                                                  passive=passive, temp=temp))
        for name in ("up.txt", "down.txt"):
            (folder / name).unlink(missing_ok=True)
        subprocess.run(["ngspice", "-b", "iv.sp"], cwd=folder, env=environment,
                       capture_output=True, text=True)
        if not (folder / "up.txt").exists() or not (folder / "down.txt").exists():
            print(f"{process:6s} {temp:5d}  failed")
            continue
        up, down = read(folder / "up.txt"), read(folder / "down.txt")
        at36 = min(up, key=lambda row: abs(row[0] - 3.6))
        marks = [crossing(up, current) for current in (1e-6, 1e-5, 1e-4, 1e-3)]
        lows = [crossing(down, current) for current in (-1e-4, -1e-3)]
        print(f"{process:6s} {temp:5d}  {at36[1] * 1e9:11.4g}  " + "  ".join(f"{v:6.2f}" for v in marks)
              + "  " + "  ".join(f"{v:8.2f}" for v in lows))


if __name__ == "__main__":
    main()
