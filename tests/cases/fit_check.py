"""fit test: a parameter file against expected values

    python3 fit_check.py PARAMS expected.json [NAME=V1,V2,... ...]

Each entry of expected.json, and each NAME given, whose values then replace
the file's with a relative tolerance of 1%, must be in PARAMS with as many
values, each within its tolerance. Prints one line per entry and a last line
'fit_check: N entries match' or exits 1.
"""

import json
import sys


def read_params(path):
    entries = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            line = line.split("#", 1)[0].split()
            if not line:
                continue
            name, count, values = line[0], int(line[1]), [float(v) for v in line[2:]]
            if count != len(values):
                sys.exit(f"fit_check: {path} line {number}: {name} says {count} values, has {len(values)}")
            if name in entries:
                sys.exit(f"fit_check: {path}: {name} appears twice")
            entries[name] = values
    return entries


def main():
    params = read_params(sys.argv[1])
    with open(sys.argv[2]) as stream:
        expected = json.load(stream)
    for given in sys.argv[3:]:
        name, _, values = given.partition("=")
        expected[name] = {"values": [float(v) for v in values.split(",")], "rel": 0.01}
    bad = 0
    for name, want in expected.items():
        got = params.get(name)
        if got is None:
            print(f"{name}: missing")
            bad += 1
            continue
        if len(got) != len(want["values"]):
            print(f"{name}: {len(got)} values, expected {len(want['values'])}")
            bad += 1
            continue
        worst = 0.0
        for value, target in zip(got, want["values"]):
            if "abs" in want:
                off = abs(value - target) / want["abs"]
            else:
                off = abs(value - target) / (want["rel"] * abs(target)) if target else abs(value) * 1e30
            worst = max(worst, off)
        if worst > 1:
            print(f"{name}: off by {worst:.3g} of its tolerance: got {got[:8]}, expected {want['values'][:8]}")
            bad += 1
        else:
            print(f"{name} ok")
    if bad:
        sys.exit(f"fit_check: {bad} entries differ")
    print(f"fit_check: {len(expected)} entries match")


if __name__ == "__main__":
    main()
