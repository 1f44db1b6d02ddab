"""lisca hold figures"""

import os
import sys

GATES = 10
WINDOW = 10e-6          # transient length in hold.sp, s
LATE = 2e-6             # gate_late_max looks at the last 2 us, s
EDGE_START = 0.0        # supply edge start in hold.sp, s
RISEN = 0.9             # fractions of the local rail
FALLEN = 0.5


def read_columns(path):
    """hold.dat columns by name"""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        sys.exit(f"hold_measure: cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        sys.exit(f"hold_measure: {path} holds no data")
    names = lines[0]
    wanted = ["time"] + [f"{kind}{k}" for k in range(GATES) for kind in ("gate", "rail")]
    missing = [name for name in wanted if name not in names]
    if missing:
        sys.exit(f"hold_measure: {path} lacks columns {' '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            sys.exit(f"hold_measure: {path} line {number}: {len(fields)} columns, "
                     f"the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            sys.exit(f"hold_measure: {path} line {number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        sys.exit(f"hold_measure: {path}: time runs backwards")
    if times[-1] < WINDOW * (1 - 1e-6):
        sys.exit(f"hold_measure: {path} ends at {times[-1]:.4g} s, "
                 f"before the {WINDOW:.4g} s window")
    return columns


def crossing(times, before, after, index):
    """linear zero crossing before index"""
    fraction = before / (before - after)
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def first_fall(times, gate, rail):
    """index of the first fall below FALLEN after rising above RISEN, or why none"""
    risen = False
    for index in range(len(times)):
        if not risen:
            risen = gate[index] > RISEN * rail[index]
        elif gate[index] < FALLEN * rail[index]:
            return index, None
    if not risen:
        return None, f"never rises above {RISEN} of its rail"
    return None, f"never falls below {FALLEN} of its rail after rising"


def hold_time(times, gate, rail, fall):
    """hold time in s, from the first fall's index"""
    before = gate[fall - 1] - FALLEN * rail[fall - 1]
    after = gate[fall] - FALLEN * rail[fall]
    return crossing(times, before, after, fall) - EDGE_START


def refires(gate, rail, fall):
    """rises back above FALLEN of the rail after the first fall"""
    count = 0
    above = False
    for index in range(fall, len(gate)):
        now = gate[index] > FALLEN * rail[index]
        if now and not above:
            count += 1
        above = now
    return count


def late_maximum(times, gate):
    """highest gate over the late window"""
    start = times[-1] - LATE
    highest = max(value for time, value in zip(times, gate) if time >= start)
    for index in range(1, len(times)):
        if times[index - 1] < start < times[index]:
            before, after = gate[index - 1], gate[index]
            share = (start - times[index - 1]) / (times[index] - times[index - 1])
            highest = max(highest, before + share * (after - before))
    return highest


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("usage: hold_measure.py [FOLDER], or SIGNOFF_DIR set to the run's folder")
    columns = read_columns(os.path.join(folder, "hold.dat"))
    times = columns["time"]
    holds = []
    rises = []
    for k in range(GATES):
        gate, rail = columns[f"gate{k}"], columns[f"rail{k}"]
        fall, reason = first_fall(times, gate, rail)
        if fall is None:
            print(f"hold_measure: gate {k} {reason}", file=sys.stderr)
            print(f"hold_ns_g{k} = failed")
            holds.append(None)
            continue
        hold = hold_time(times, gate, rail, fall)
        print(f"hold_ns_g{k} = {hold * 1e9:.4f}")
        holds.append(hold)
        rises.append(refires(gate, rail, fall))
        print(f"gate_refires_g{k} = {rises[-1]}")
    if None in holds:
        print("hold_ns = failed")
        print("gate_refires = failed")
    else:
        print(f"hold_ns = {min(holds) * 1e9:.4f}")
        print(f"gate_refires = {sum(rises)}")
    late = max(late_maximum(times, columns[f"gate{k}"]) for k in range(GATES))
    print(f"gate_late_max = {late:.6g}")


if __name__ == "__main__":
    main()
