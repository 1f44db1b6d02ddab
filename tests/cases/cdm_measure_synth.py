"""lisca CDM case runs: stand-in run files for benches/cdm_measure.py

    python3 cdm_measure_synth.py SET [PAD LEVEL COLUMN FIRST SECOND]

writes cdm_padP_LEVEL.dat for pads 1 and 8 at +-125 and +-250 V in the
current folder. Every column is 0 at 0 and 4 ns (the deck's window) and
takes the set's value at 2 ns. A tail, if given, sets one column of one run
to FIRST at 3.2 ns and SECOND at 3.7 ns, within the last nanosecond that
benches/cdm_measure.py checks for the discharge to have settled; the other
columns are 0 there.
"""

import sys

# per run: column (without the pad's number) -> value at 5 ns
KNOWN = {
    # pad below its VSS by 5 V; the clamp at position 0 at 1 mA/um
    (1, 125): {"padi": -5.0, "vdd0": 2.0, "vri0": 1.2, "lpogo": 1.3},
    # pad 4 V above VSS, 1 V above VDD (VDD - PAD = -1 V)
    (1, -125): {"padi": 4.0, "vdds": 3.0, "vdd0": 1.5, "lpogo": -1.3},
    (8, 125): {"padi": -4.5, "vrn": 0.02, "lpogo": 1.2},
    # VDD 3 V above a pad 2.5 V below VSS: VDD - PAD = 5.5 V, the larger
    (8, -125): {"padi": -2.5, "vdds": 3.0, "lpogo": -1.2},
    # the densest: one NMOS finger at 0.05 A, 5 mA/um
    (1, 250): {"padi": -9.0, "vdd0": 3.5, "vrn": 0.05, "lpogo": 2.6},
    (1, -250): {"padi": 7.0, "vdds": 4.0, "vrp": 0.1, "lpogo": -2.7},
    (8, 250): {"padi": -8.0, "vri4": 0.5, "lpogo": 2.5},
    # the worst buffer and rail: pad 10 V above VSS, VDD9 4.25 V above VSS9
    (8, -250): {"padi": 10.0, "vdd9": 4.25, "vrpd": 0.05, "lpogo": -2.8},
}


def swapped(runs):
    """the same runs with pads 1 and 8 exchanged"""
    return {(9 - pad, level): values for (pad, level), values in runs.items()}


def columns(pad):
    names = ["time", f"v(xbank.padi{pad})", "i(l.xcdm.lpogo)", "v(vdd0)"]
    names += [f"v(xbank.vdds{k})" for k in range(1, 9)] + ["v(vdd9)"]
    names += [f"v(xbank.vsss{k})" for k in range(1, 9)] + ["v(vss9)"]
    names += [f"i(vri{k})" for k in range(10)]
    names += [f"i({kind}{pad})" for kind in ("vrn", "vrnd", "vrp", "vrpd")]
    return names


def key(name, pad):
    """a column's name in the sets: its node or source, without the pad's number
    for the zapped slice's own columns"""
    bare = name.split("(", 1)[1].rstrip(")").replace("xbank.", "").replace("l.xcdm.", "")
    for stem in ("padi", "vdds", "vsss", "vrn", "vrnd", "vrp", "vrpd"):
        if bare == f"{stem}{pad}":
            return stem
    return bare


def write(runs, tail):
    for (pad, level), values in runs.items():
        names = columns(pad)
        zero = [0.0] * (len(names) - 1)
        mid = [values.get(key(name, pad), 0.0) for name in names[1:]]
        rows = [(0.0, zero), (2e-9, mid)]
        if tail and tail[0] == (pad, level):
            _, column, first, second = tail
            for time, value in ((3.2e-9, first), (3.7e-9, second)):
                rows.append((time, [value if key(name, pad) == column else 0.0
                                    for name in names[1:]]))
        rows.append((4e-9, zero))
        with open(f"cdm_pad{pad}_{level}.dat", "w") as out:
            out.write(" " + " ".join(names) + "\n")
            for time, row in rows:
                out.write(" " + " ".join(f"{value:.8e}" for value in [time] + row) + "\n")


def main():
    sets = {"known": KNOWN, "swapped": swapped(KNOWN)}
    tail = None
    if len(sys.argv) == 7:
        pad, level, column, first, second = sys.argv[2:]
        tail = ((int(pad), int(level)), column, float(first), float(second))
    elif len(sys.argv) != 2:
        sys.exit("usage: cdm_measure_synth.py SET [PAD LEVEL COLUMN FIRST SECOND]")
    write(sets[sys.argv[1]], tail)


if __name__ == "__main__":
    main()
