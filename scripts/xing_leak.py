"""Runs benches/xing_leak.sp by hand at each corner at -20 and 85 C
(and tt at 27 C) and prints the current into IN in nA. Not a case: it
needs the kit (PDK_ROOT, PDK) and ngspice. Usage, from the project's
root: python3 scripts/xing_leak.py [FOLDER] (default build/xing_leak)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PAIRS = [("tt", "typ", 27), ("tt", "typ", -20), ("tt", "typ", 85),
         ("ss", "wcs", -20), ("ss", "wcs", 85), ("ff", "bcs", -20), ("ff", "bcs", 85)]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "xing_leak")
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    shutil.copy(Path(environment["PDK_ROOT"]) / environment["PDK"] / "libs.tech/ngspice/.spiceinit", folder)
    deck = (REPO / "benches/xing_leak.sp").read_text()
    deck = deck.replace("../cells/xing_rx.spice", str(REPO / "cells/xing_rx.spice"))
    print("corner  temp  VDDB  IN=3.6 V (nA)  IN=0 V (nA)")
    status = 0
    for process, passive, temp in PAIRS:
        text = re.sub(r"mos_\w+", f"mos_{process}", deck)
        text = re.sub(r"res_\w+", f"res_{passive}", text)
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        name = f"leak_{process}_{temp}.sp"
        (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True)
        (folder / f"leak_{process}_{temp}.log").write_text(result.stdout + result.stderr)
        found = {}
        for vin, vdd, amps, tend in re.findall(
                r"^leak vin=(\S+) vddb=(\S+) iin_na = (\S+) tend = (\S+)", result.stdout, re.M):
            if float(tend) < 0.999 * 2e-6:
                continue
            found[(float(vin), float(vdd))] = float(amps) * 1e9
        for vdd in (0.0, 3.6):
            try:
                high, low = found[(3.6, vdd)], found[(0.0, vdd)]
                print(f"{process:6s} {temp:5d} {vdd:5.1f}  {high:13.4g}  {low:11.4g}")
            except KeyError:
                print(f"{process:6s} {temp:5d} {vdd:5.1f}  failed")
                status = 1
    sys.exit(status)


if __name__ == "__main__":
    main()
