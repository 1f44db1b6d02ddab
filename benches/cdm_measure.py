"""lisca CDM figures, from the runs of benches/cdm.sp"""

import os
import sys

PADS = (1, 8)
LEVELS = (125, 250)     # V; cdm_top adds 500 V, as the deck does
WINDOW = 4e-9           # transient length in cdm.sp, s
POSITIONS = 10
# A run's figures stand only if its discharge has settled within the window:
# over the last SETTLE of the run, the tester current stays within 1% of its
# peak, the buffer voltage, the rail and the density within half of theirs,
# and none of the four rises by more than 1% of its peak. At the slowest point
# of the 10 ns runs (slow_cold, 85 C, -125 V) the last excursion beyond those
# bounds ended at 1.92 ns; with the 1 ns checked after it, a 4 ns window
# leaves 1.08 ns of margin (design notes, "CDM: the window ended once the
# discharge has settled").
SETTLE = 1e-9           # s
QUIET = {"vbuf": 0.5, "rail": 0.5, "jd": 0.5, "ipeak": 0.01}
RISE = 0.01
ABOUT = {"vbuf": "buffer voltage", "rail": "rail", "jd": "density", "ipeak": "tester current"}
# drain widths, um: the clamps by position, one output finger of each kind
CLAMP_WIDTH = [1200] + [320] * 8 + [1200]
FINGERS = {"vrn": 10, "vrnd": 10, "vrp": 25, "vrpd": 25}


def wanted(pad):
    """the columns that a run on pad must hold"""
    names = ["time", f"v(xbank.padi{pad})", "i(l.xcdm.lpogo)", "v(vdd0)", "v(vdd9)", "v(vss9)"]
    names += [f"v(xbank.vdds{k})" for k in range(1, 9)]
    names += [f"v(xbank.vsss{k})" for k in range(1, 9)]
    names += [f"i(vri{k})" for k in range(POSITIONS)]
    names += [f"i({kind}{pad})" for kind in FINGERS]
    return names


def read_run(path, pad):
    """a run's columns by name, or the reason it cannot be read"""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        return None, f"cannot read {path}: {error.strerror}"
    if len(lines) < 2:
        return None, f"{path} holds no data"
    names = lines[0]
    missing = [name for name in wanted(pad) if name not in names]
    if missing:
        return None, f"{path} lacks columns {' '.join(missing)}"
    if len(set(names)) != len(names):
        return None, f"{path}: repeated column names"
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            return None, f"{path} line {number}: {len(fields)} columns, the header has {len(names)}"
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return None, f"{path} line {number}: not a number"
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        return None, f"{path}: time runs backwards"
    if times[-1] < WINDOW * (1 - 1e-6):
        return None, f"{path} ends at {times[-1]:.4g} s, before the {WINDOW:.4g} s window"
    return columns, None


def rails(columns):
    """each position's VDD and VSS columns; the VSS pad is node 0"""
    zero = [0.0] * len(columns["time"])
    vdd = [columns["v(vdd0)"]] + [columns[f"v(xbank.vdds{k})"] for k in range(1, 9)]
    vss = [zero] + [columns[f"v(xbank.vsss{k})"] for k in range(1, 9)]
    return vdd + [columns["v(vdd9)"]], vss + [columns["v(vss9)"]]


def run_traces(columns, pad):
    """buffer voltage, rail, current density (mA/um) and tester current
    magnitude of one run, at each time point"""
    padv = columns[f"v(xbank.padi{pad})"]
    vdd = columns[f"v(xbank.vdds{pad})"]
    vss = columns[f"v(xbank.vsss{pad})"]
    vbuf = [max(abs(p - s), abs(d - p)) for p, d, s in zip(padv, vdd, vss)]
    vdds, vsss = rails(columns)
    rail = [max(abs(vdds[k][n] - vsss[k][n]) for k in range(POSITIONS))
            for n in range(len(columns["time"]))]
    devices = [(columns[f"i(vri{k})"], CLAMP_WIDTH[k]) for k in range(POSITIONS)]
    devices += [(columns[f"i({kind}{pad})"], width) for kind, width in FINGERS.items()]
    jd = [max(abs(current[n]) / width for current, width in devices) * 1e3
          for n in range(len(columns["time"]))]
    ipeak = [abs(i) for i in columns["i(l.xcdm.lpogo)"]]
    return {"vbuf": vbuf, "rail": rail, "jd": jd, "ipeak": ipeak}


def run_figures(columns, pad):
    """buffer voltage, rail, current density (mA/um) and tester peak of one run"""
    return {name: max(trace) for name, trace in run_traces(columns, pad).items()}


def unsettled(columns, pad):
    """why the run's discharge has not settled in the last SETTLE of its
    window, or None"""
    times = columns["time"]
    start = times[-1] - SETTLE * (1 + 1e-6)
    last = [n for n, time in enumerate(times) if time >= start]
    reasons = []
    for name, trace in run_traces(columns, pad).items():
        peak = max(trace)
        tail = [trace[n] for n in last]
        high = max(tail)
        low, rise = tail[0], 0.0
        for value in tail:
            low = min(low, value)
            rise = max(rise, value - low)
        if high > QUIET[name] * peak:
            reasons.append(f"the {ABOUT[name]} reaches {high / peak:.1%} of its peak")
        if rise > RISE * peak:
            reasons.append(f"the {ABOUT[name]} rises by {rise / peak:.1%} of its peak")
    if reasons:
        return (f"not settled in the last {SETTLE * 1e9:g} ns of the window: "
                + ", ".join(reasons))
    return None


def level_name(level):
    return f"{abs(level)}" if level > 0 else f"m{abs(level)}"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("usage: cdm_measure.py [FOLDER], or SIGNOFF_DIR set to the run's folder")
    top = os.environ.get("SIGNOFF_CDM_TOP", "250")
    try:
        levels = [level for level in (125, 250, 500) if level <= float(top)]
    except ValueError:
        sys.exit(f"cdm_measure: SIGNOFF_CDM_TOP is '{top}', not a number")
    if levels[-1] < 250:
        sys.exit(f"cdm_measure: SIGNOFF_CDM_TOP is {top}; the rows need 250 V")
    # every figure starts failed; a level keeps it if any of its runs is lost
    results = {level: [] for level in levels}
    lost = {level: 0 for level in levels}
    for pad in PADS:
        for level in levels:
            for sign in (1, -1):
                name = f"pad{pad}_{level_name(sign * level)}"
                path = os.path.join(folder, f"cdm_pad{pad}_{sign * level}.dat")
                columns, reason = read_run(path, pad)
                if columns is not None:
                    reason = unsettled(columns, pad)
                    if reason is not None:
                        columns, reason = None, f"{path}: {reason}"
                if columns is None:
                    print(f"cdm_measure: {reason}", file=sys.stderr)
                    lost[level] += 1
                    for figure in ("vbuf", "rail", "jd", "ipeak"):
                        print(f"cdm_{figure}_{name} = failed")
                    continue
                figures = run_figures(columns, pad)
                results[level].append(figures)
                print(f"cdm_vbuf_{name} = {figures['vbuf']:.4f}")
                print(f"cdm_rail_{name} = {figures['rail']:.4f}")
                print(f"cdm_jd_{name} = {figures['jd']:.4f}")
                print(f"cdm_ipeak_{name} = {figures['ipeak']:.4f}")
    for level in levels:
        suffix = "" if level == 250 else f"_{level}"
        for figure in ("vbuf", "rail", "jd", "ipeak"):
            if lost[level]:
                print(f"cdm_{figure}{suffix} = failed")
            else:
                worst = max(run[figure] for run in results[level])
                print(f"cdm_{figure}{suffix} = {worst:.4f}")


if __name__ == "__main__":
    main()
