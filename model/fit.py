"""lisca fit: block benches and the model's parameter file

    python3 model/fit.py run --header H --netlist N --dir D
    python3 model/fit.py fit --dir D --temp T --bank B --env E --clamp C --out P

run writes the block bench decks of model/blocks into D with the corner's
model header H and cells netlist N, and runs each with ngspice one after
another. fit reads their outputs in D, fits the laws and tables of
doc/model.rst at temperature T (C), reads the bus, strap, chip and ESD_RC
values from the bank netlist B and the bench environment E, MK's width
over the clamp's from the power clamp netlist C, and writes the parameter
file P.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# one thread for numpy's linear algebra: the machine's cores are shared
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fit_bank import bank_values  # noqa: E402
from fit_data import FitError, read_blocks, read_provenance, read_single  # noqa: E402
import fit_math as fm  # noqa: E402

BLOCKS = Path(__file__).resolve().parent / "blocks"
DECKS = (
    ("law_pc", ("law_pc.dat",)),
    ("law_sl", ("law_sl.dat",)),
    ("tf_pc", ("tf_pc.dat", "tf_pc_check.dat")),
    ("tf_sl", ("tf_sl.dat", "tf_sl_check.dat")),
    ("lag_pc", ("lag_pc.dat",)),
    ("lag_sl", ("lag_sl.dat",)),
    ("rc_pc", ("rc_pc_op.dat", "rc_pc.dat")),
    ("rc_sl", ("rc_sl.dat",)),
    ("crail_pc", ("crail_pc.dat",)),
    ("crail_sl", ("crail_sl.dat",)),
    ("upath_sl", ("upath_sl.dat",)),
    ("det_pc", ("det_pc.dat",)),
    ("kg_pc", ("kg_pc.dat",)),
    ("lk_pc", ("lk_pc.dat",)),
)
# decks run at once by fit.py run, and the ones that take longest (the
# transfer and law sweeps, 30 to 100 s a corner against at most 21 s for
# each other deck), which start first
RUN_JOBS = 3
LONG_DECKS = ("tf_pc", "tf_sl", "law_pc", "law_sl")
DONE = "fit_bench_done"
# ngspice -b exits 0 after most of these, so the log is read for them.
TROUBLE = re.compile(r"error|fatal|abort|failed|not available|no such|not found|singular|"
                     r"too small|iteration limit|interrupted|couldn't|transient op", re.IGNORECASE)
# A DC sweep point that gmin stepping misses goes on to source stepping,
# which is harmless when it completes. A point that source stepping misses
# too is left to a transient operating point, which the run reports as a
# failure: the deck's options must let the point converge.
HARMLESS = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$")

# x grids and sweep paths of the transfer benches (model/blocks/tf_*.sp):
# the path s of each sweep, and the rows of x falling and of x rising
PC_X = 0.01 * np.arange(121)
SL_X = np.concatenate([0.01 * np.arange(45), 0.45 + 0.0025 * np.arange(100),
                       0.70 + 0.01 * np.arange(51)])
PATHS = {
    ("pc", "table"): (0.01 * np.arange(441), slice(0, 121), slice(320, 441)),
    ("pc", "check"): (0.01 * np.arange(441), slice(0, 121), slice(320, 441)),
    ("sl", "table"): (195.0 + np.arange(196), None, slice(0, 196)),
    ("sl", "check"): (np.arange(391.0), slice(0, 196), slice(195, 391)),
}
SLICE_HALVES = 0.01        # the slice's two halves agree within this, of the rail
BRANCH_SLACK = 0.01        # the fired curve never below the latched one by more
LAG_SETTLED = 0.01         # of the rail, over the last fifth of each window
LAG_SWING = 0.2            # least swing of a gate step, of the rail
RC_SETTLED = 0.002         # share of the charge in the last quarter of the window
UP_REACH = 0.01            # the forced up-path current reaches VDD within this
REPORT_RAIL = 1.6          # rail of the thresholds printed, V
DET_LOW = 0.1              # db below this of the rail with ESD_RC at the rail
DET_HIGH = 0.9             # and above this at the sweep's end
RELEASE_LEVEL = 0.1        # ESD_RC's level, of the rail, that times MK's release
KG_SKIP = 20e-9            # kg's decay is read from this long after the firing, s
KG_POINTS = 10             # least samples of kg's decay
LK_EMPTY = 0.01            # lk at the firing, at most this of the rail
LK_BEFORE = 0.1            # the release current is read this far into the span
                           # from firing to trip, before XMU turns on,
LK_READ = 0.9              # and this far into the span from trip to db's fall
LK_LOW, LK_HIGH = 0.1, 0.9  # shares of the release current's rise that time
                           # XMU's turn-on in lk


def fail(message):
    print(f"fit.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------- run

def substitute(template, header, netlist):
    """The deck with its two include placeholders replaced."""
    lines = template.read_text().splitlines()
    out, seen = [], {"HEADER": 0, "NETLIST": 0}
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] in seen:
            seen[fields[1]] += 1
            line = f".include {header if fields[1] == 'HEADER' else netlist}"
        out.append(line)
    for token, count in seen.items():
        if count != 1:
            raise FitError(f"{template} has {count} '.include {token}' lines, expected one")
    return "\n".join(out) + "\n"


def run(args):
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    for what, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise FitError(f"no {what} file {path}")
        if re.search(r"\s", str(path)):
            raise FitError(f"the {what} path {path} holds white space")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise FitError("ngspice is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FitError(f"no kit .spiceinit at {spiceinit}")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "fit_run.txt").write_text(f"header {header}\nnetlist {netlist}\n")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    total = time.monotonic()
    for deck, outputs in DECKS:
        text = substitute(BLOCKS / f"{deck}.sp", header, netlist)
        (folder / f"{deck}.sp").write_text(text)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)

    def simulate(deck):
        start = time.monotonic()
        with open(folder / f"{deck}.log", "w") as log:
            result = subprocess.run([ngspice, "-b", f"{deck}.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT)
        return result.returncode, time.monotonic() - start

    # The decks are independent, so RUN_JOBS of them run at once, the longest
    # first; each is one ngspice process of one thread. Their results are
    # judged below in the decks' own order.
    order = sorted((deck for deck, _ in DECKS), key=lambda deck: deck not in LONG_DECKS)
    with ThreadPoolExecutor(max_workers=RUN_JOBS) as pool:
        results = dict(zip(order, pool.map(simulate, order)))
    for deck, outputs in DECKS:
        returncode, took = results[deck]
        lines = (folder / f"{deck}.log").read_text(errors="replace").replace("\r", "\n").splitlines()
        trouble = [line.strip() for line in lines
                   if TROUBLE.search(line) and not HARMLESS.match(line.strip())]
        if returncode != 0:
            raise FitError(f"{deck}: ngspice exited with {returncode}, see {folder / deck}.log")
        if trouble:
            raise FitError(f"{deck}: {trouble[0]} (see {folder / deck}.log)")
        if not any(line.strip() == DONE for line in lines):
            raise FitError(f"{deck}: the deck stopped before its end, see {folder / deck}.log")
        for output in outputs:
            path = folder / output
            if not path.is_file() or path.stat().st_size == 0:
                raise FitError(f"{deck}: wrote no {output}")
        print(f"fit run: {deck} {took:.1f} s", flush=True)
    print(f"fit run: all {len(DECKS)} decks in {time.monotonic() - total:.1f} s")


# ---------------------------------------------------------------- fit: benches

def law_bench(folder, block, ut):
    path = folder / f"law_{block}.dat"
    gate = "v(xsl.gate)" if block == "sl" else "v(xpc.gate)"
    data = read_single(path, ["v-sweep", "v(vdd)", gate, "idrain", "igate"])
    vd, vg, current, igate = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    fm.check_law_grid(vd, vg, path)
    probe = (np.abs(vd - 3.0) < 1e-9) & (np.abs(vg - 3.0) < 1e-9)
    if not igate[probe][0] > 1e-6:
        raise FitError(f"{path}: the gate source draws {igate[probe][0]:.3g} A at 3 V, "
                       f"so it does not reach the clamp gate")
    try:
        return fm.fit_law(vd, vg, current, ut)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def transfer_curves(path, block, kind):
    """Rails, and gate/rail on the block's x grid: x falling (None for the
    slice's table) and x rising, rows by rail."""
    rail_name = "v(r)" if block == "pc" else "v(vdd)"
    blocks = read_blocks(path, ["v-sweep", rail_name, "v(s)", "v(rc)", "v(gate)"])
    path_s, falling_rows, rising_rows = PATHS[(block, kind)]
    xs = PC_X if block == "pc" else SL_X
    rails, falling, rising = [], [], []
    for number, data in enumerate(blocks, start=1):
        if len(data) != len(path_s):
            raise FitError(f"{path}: rail block {number} has {len(data)} points, "
                           f"expected {len(path_s)}")
        if np.any(np.abs(data[:, 2] - path_s) > 1e-6):
            raise FitError(f"{path}: rail block {number} does not sweep s as the bench does")
        rail = data[0, 1]
        if rail <= 0 or np.any(np.abs(data[:, 1] - rail) > 1e-9 * rail):
            raise FitError(f"{path}: rail block {number} has no single positive rail")
        x, ratio = data[:, 3] / rail, data[:, 4] / rail
        if np.any(np.abs(x[rising_rows] - xs) > 1e-6) or (
                falling_rows is not None and np.any(np.abs(x[falling_rows] - xs[::-1]) > 1e-6)):
            raise FitError(f"{path}: rail {rail:g}: ESD_RC does not follow the bench's x")
        rails.append(rail)
        rising.append(ratio[rising_rows])
        if falling_rows is not None:
            falling.append(ratio[falling_rows][::-1])
    rails = np.array(rails)
    order = np.argsort(rails)
    rails = rails[order]
    if np.any(np.diff(rails) <= 0):
        raise FitError(f"{path}: a rail appears twice")
    falling = np.array(falling)[order] if falling else None
    return rails, falling, np.array(rising)[order]


def transfer_bench(folder, block):
    """Rails, x, the tables and their checks of one block."""
    path = folder / f"tf_{block}.dat"
    check_path = folder / f"tf_{block}_check.dat"
    rails, falling, rising = transfer_curves(path, block, "table")
    check_rails, check_falling, check_rising = transfer_curves(check_path, block, "check")
    if len(rails) < 2:
        raise FitError(f"{path}: {len(rails)} rails, expected two or more")
    if check_rails[0] < rails[0] or check_rails[-1] > rails[-1]:
        raise FitError(f"{check_path}: a rail lies outside the table's")
    xs = PC_X if block == "pc" else SL_X
    result = {"rails": rails, "x": xs}
    if block == "sl":
        apart = float(np.max(np.abs(check_rising - check_falling)))
        if apart > SLICE_HALVES:
            raise FitError(f"{check_path}: the slice's falling and rising sweeps differ by "
                           f"{apart:.3g} of the rail")
        result["sl_tf"] = rising
        result["checks"] = {"sl_tf": fm.interpolation_check(rails, rising, check_rails,
                                                            check_rising, xs)}
        return result
    for name, all_rails, down, up in ((path, rails, falling, rising),
                                      (check_path, check_rails, check_falling, check_rising)):
        if np.any(down[:, -1] >= 0.5):
            rail = all_rails[np.argmax(down[:, -1] >= 0.5)]
            raise FitError(f"{name}: rail {rail:g}: the latched branch does not start released")
        below = down - up
        if np.any(below > BRANCH_SLACK):
            row, col = np.unravel_index(np.argmax(below), below.shape)
            raise FitError(f"{name}: rail {all_rails[row]:g}, x {xs[col]:.2f}: the fired branch "
                           f"lies {below[row, col]:.3g} of the rail below the latched one")
    result["pc_tf_up"] = rising
    result["pc_tf_dn"] = falling
    result["checks"] = {
        "pc_tf_up": fm.interpolation_check(rails, rising, check_rails, check_rising, xs),
        "pc_tf_dn": fm.interpolation_check(rails, falling, check_rails, check_falling, xs),
    }
    return result


def lag_bench(folder, block, curve_of, latch):
    """Rails and rise and fall time constants of one block."""
    path = folder / f"lag_{block}.dat"
    blocks = read_blocks(path, ["time", "v(vdd)", "v(rc)", "v(gate)"])
    rails, rises, falls = [], [], []
    for number, data in enumerate(blocks, start=1):
        times, rail = data[:, 0], data[0, 1]
        if rail <= 0 or np.any(np.abs(data[:, 1] - rail) > 1e-9 * rail):
            raise FitError(f"{path}: block {number} has no single positive rail")
        if np.any(np.diff(times) <= 0):
            raise FitError(f"{path}: block {number}: time does not run forward")
        x, g = data[:, 2] / rail, data[:, 3] / rail
        where = f"{path}: rail {rail:g}"
        low = np.nonzero(x < 0.999)[0]
        if low.size == 0 or low[0] == 0:
            raise FitError(f"{where}: ESD_RC does not step down from the rail")
        rise_at = low[0] - 1
        zero = np.nonzero((x < 0.001) & (np.arange(len(x)) > rise_at))[0]
        if zero.size == 0:
            raise FitError(f"{where}: ESD_RC does not reach 0")
        up = np.nonzero((x > 0.001) & (np.arange(len(x)) > zero[0]))[0]
        if up.size == 0 or x[-1] < 0.999:
            raise FitError(f"{where}: ESD_RC does not step back up to the rail")
        fall_at = up[0] - 1
        taus = []
        for rising, first, last, latched in ((True, rise_at, fall_at, True if latch else None),
                                             (False, fall_at, len(times) - 1,
                                              False if latch else None)):
            span = times[last] - times[first]
            settle = np.nonzero(times >= times[last] - 0.2 * span)[0][0]
            if np.max(np.abs(g[settle:last + 1] - g[last])) > LAG_SETTLED:
                raise FitError(f"{where}: the gate has not settled before the "
                               f"{'fall' if rising else 'end'}")
            start, end = g[first], g[last]
            if (end - start) * (1 if rising else -1) < LAG_SWING:
                raise FitError(f"{where}: the gate {'rises' if rising else 'falls'} by only "
                               f"{abs(end - start):.3g} of the rail")
            level = 0.5 * (start + end)
            measured = fm.first_crossing(times[first:], g[first:], level, rising)
            window = 3 * (measured - times[first]) + 5e-9
            step = max(1e-12, (measured - times[first]) / 500)
            fine = fm.fine_times(times, times[first], min(times[first] + window, times[last]), step)
            targets = fm.lag_targets(np.interp(fine, times, x), rail, curve_of, latched)
            tau = fm.fit_tau(fine, targets, start, level, rising, measured)
            if tau is None:
                raise FitError(f"{where}: the gate {'rises' if rising else 'falls'} before its "
                               f"static transfer curve does")
            taus.append(tau)
        rails.append(rail)
        rises.append(taus[0])
        falls.append(taus[1])
    order = np.argsort(rails)
    rails = np.array(rails)[order]
    if np.any(np.diff(rails) <= 0):
        raise FitError(f"{path}: a rail appears twice")
    return rails, np.array(rises)[order], np.array(falls)[order]


def settled_charge(path, times, current, what):
    """The charge of a current over its window, which must be positive and
    have settled: at most RC_SETTLED of it in the window's last quarter."""
    total = fm.charge(times, current)
    late = np.nonzero(times >= times[-1] - 0.25 * (times[-1] - times[0]))[0][0]
    tail = fm.charge(times[late:], current[late:])
    if total <= 0:
        raise FitError(f"{path}: the charge {what} is not positive")
    if abs(tail) > RC_SETTLED * total:
        raise FitError(f"{path}: {abs(tail) / total:.3g} of the charge comes in the last "
                       f"quarter of the window")
    return total


def rc_capacitance(path, r1):
    """Charge into ESD_RC over its ramp, over the ramp's height."""
    data = read_single(path, ["time", "v(vdd)", "v(rc)", "irc"])
    times, vdd, vrc, current = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if np.any(np.diff(times) <= 0):
        raise FitError(f"{path}: time does not run forward")
    height = vrc[-1] - vrc[0]
    if height < 0.5:
        raise FitError(f"{path}: ESD_RC rises by only {height:.3g} V")
    moving = np.nonzero(vrc > vrc[0] + 1e-6 * height)[0]
    first = max(moving[0] - 1, 0)
    if r1 is not None:
        current = current + (vdd - vrc) / r1
    return settled_charge(path, times[first:], current[first:], "into ESD_RC") / height


def rc_benches(folder):
    path = folder / "rc_pc_op.dat"
    op = read_single(path, [None, "v(vdd)", "v(rc)", "irc"])
    if len(op) != 1:
        raise FitError(f"{path}: {len(op)} rows, expected one")
    vdd, vrc, current = op[0, 1], op[0, 2], op[0, 3]
    if vdd <= 0.5 or abs(vrc) > 1e-6:
        raise FitError(f"{path}: VDD {vdd:g} V and ESD_RC {vrc:g} V, expected the hold rail and 0")
    if current >= 0:
        raise FitError(f"{path}: ESD_RC at 0 takes {current:.3g} A from its source; "
                       f"R1 should draw current into it from VDD")
    r1 = (vdd - vrc) / -current
    return r1, rc_capacitance(folder / "rc_pc.dat", r1), rc_capacitance(folder / "rc_sl.dat", None)


def rail_capacitance(path, r1):
    """Charge that VDD's step pushes into ESD_RC, held at 0, over the step's
    height, less what R1 (if any) carries from VDD."""
    data = read_single(path, ["time", "v(vdd)", "v(rc)", "irc"])
    times, vdd, vrc, current = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if np.any(np.diff(times) <= 0):
        raise FitError(f"{path}: time does not run forward")
    height = vdd[-1] - vdd[0]
    if height < 0.5 or np.max(np.abs(vrc)) > 1e-6:
        raise FitError(f"{path}: VDD rises by {height:.3g} V with ESD_RC at up to "
                       f"{np.max(np.abs(vrc)):.3g} V; expected a step with ESD_RC held at 0")
    pushed = -current
    if r1 is not None:
        pushed = pushed - vdd / r1
    return settled_charge(path, times, pushed, "that VDD's step pushes into ESD_RC") / height


def upath_bench(folder, ut):
    path = folder / "upath_sl.dat"
    data = read_single(path, ["i-sweep", "v(pad)", "v(vdd)", "ivdd"])
    forced, vpad, vdd, reached = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if np.any(np.diff(forced) <= 0) or forced.max() < 0.5:
        raise FitError(f"{path}: the forced current does not rise to 0.5 A or more")
    big = forced >= 0.01
    off = np.max(np.abs(reached[big] / forced[big] - 1))
    if off > UP_REACH:
        raise FitError(f"{path}: the current reaching VDD differs from the forced one by "
                       f"{off:.3g} of it")
    try:
        return fm.fit_upath(forced, vpad - vdd, ut)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def single_rail(path, number, values):
    """The one positive rail of a block, or a FitError."""
    rail = values[0]
    if rail <= 0 or np.any(np.abs(values - rail) > 1e-9 * rail):
        raise FitError(f"{path}: block {number} has no single positive rail")
    return rail


def by_rail(path, rails, *columns):
    """Rails and columns sorted by rail; a rail given twice fails."""
    order = np.argsort(rails)
    rails = np.array(rails)[order]
    if np.any(np.diff(rails) <= 0):
        raise FitError(f"{path}: a rail appears twice")
    return (rails,) + tuple(np.array(column)[order] for column in columns)


def detector_bench(folder):
    """Rails and the detector's static threshold, VDD - ESD_RC where db
    crosses half the rail as ESD_RC falls from the rail."""
    path = folder / "det_pc.dat"
    blocks = read_blocks(path, ["v-sweep", "v(r)", "v(rc)", "v(db)"])
    rails, thresholds = [], []
    for number, data in enumerate(blocks, start=1):
        d = data[:, 0]
        rail = single_rail(path, number, data[:, 1])
        where = f"{path}: rail {rail:g}"
        if abs(d[0]) > 1e-9 or np.any(np.diff(d) <= 0):
            raise FitError(f"{where}: the sweep does not rise from 0")
        if np.any(np.abs(data[:, 2] - np.maximum(rail - d, 0)) > 1e-6):
            raise FitError(f"{where}: ESD_RC is not the rail less the sweep")
        ratio = data[:, 3] / rail
        if ratio[0] > DET_LOW:
            raise FitError(f"{where}: db is {ratio[0]:.3g} of the rail with ESD_RC at the rail")
        if ratio[-1] < DET_HIGH:
            raise FitError(f"{where}: the detector does not fire (db {ratio[-1]:.3g} of the rail)")
        rails.append(rail)
        thresholds.append(fm.first_crossing(d, ratio, 0.5, True))
    return by_rail(path, rails, thresholds)


def pulldown_bench(folder, r1, c_pc, n_ut):
    """Rails, and kg's decay time constant, its share of db's step and MK's
    release level, at each rail.

    The model's kg is db high-passed with kg's time constant, times the
    share. MK conducts exp((kg - off)/(n Ut))/R1 from ESD_RC to VSS, with
    the clamp law's n (the same device). off is the level at which ESD_RC,
    charging through R1 into the power clamp's capacitance against MK,
    crosses RELEASE_LEVEL of the rail when the transistors' ESD_RC does.
    """
    path = folder / "kg_pc.dat"
    blocks = read_blocks(path, ["time", "v(vdd)", "v(rc)", "v(db)", "v(kg)", "v(lkb)"])
    rails, taus, shares, offs = [], [], [], []
    for number, data in enumerate(blocks, start=1):
        times, vdd, rc, db, kg, lkb = data.T
        if np.any(np.diff(times) <= 0):
            raise FitError(f"{path}: block {number}: time does not run forward")
        rail = vdd[-1]
        late = times >= 0.5 * times[-1]
        single_rail(path, number, vdd[late])
        where = f"{path}: rail {rail:g}"
        if abs(vdd[0]) > 1e-6:
            raise FitError(f"{where}: VDD does not start at 0")
        if np.any(lkb[late] < 0.5 * rail):
            raise FitError(f"{where}: lkb falls within the window, so the release PMOS acts")
        fire = fm.first_crossing(times, db, 0.5 * rail, True)
        if fire is None:
            raise FitError(f"{where}: the detector does not fire")
        crossed = fm.first_crossing(times, rc, RELEASE_LEVEL * rail, True)
        if crossed is None:
            raise FitError(f"{where}: ESD_RC does not leave VSS within the window")
        # kg's decay, read while ESD_RC is still held
        release = crossed - r1 * c_pc * math.log(1 / (1 - RELEASE_LEVEL))
        window = (times >= fire + KG_SKIP) & (times <= release)
        if window.sum() < KG_POINTS or np.any(kg[window] <= 0):
            raise FitError(f"{where}: ESD_RC leaves VSS {1e9 * (release - fire):.3g} ns after "
                           f"the firing, too soon to read kg's decay")
        slope = np.polyfit(times[window], np.log(kg[window]), 1)[0]
        if slope >= 0:
            raise FitError(f"{where}: kg does not decay")
        tau = -1 / slope
        unit = fm.highpass(times, db, tau)
        share = float(np.sum(kg[window] * unit[window]) / np.sum(unit[window] ** 2))
        off = fm.fit_off(times, vdd, share * unit, r1, c_pc, n_ut, RELEASE_LEVEL * rail, crossed)
        if off is None:
            raise FitError(f"{where}: no release level of MK gives ESD_RC's crossing")
        rails.append(rail)
        taus.append(tau)
        shares.append(share)
        offs.append(off)
    return by_rail(path, rails, taus, shares, offs)


def logit(p):
    return math.log(p / (1 - p))


def lockout_bench(folder):
    """Rails, and the lock-out's trip share of the rail, its charging time
    constant, its emptying time constant, the release PMOS's conductance
    and the width of its turn-on, at each rail.

    lk charges towards the rail while the detector has fired, as
    rail (1 - exp(-t/tau)), and empties as exp(-t/tau_empty) once it has
    fallen; lkb falls through half the rail as lk passes the trip share of
    the rail. The conductance is the rise of the current that ESD_RC's
    source, at 0, takes from early in the charging to late in the firing,
    over the rail. The model turns the release on as the logistic
    1/(1 + exp(-(lk/rail - trip)/width)); width is the span of lk/rail over
    which that current rises from LK_LOW to LK_HIGH of its rise, over
    the logistic's span between those shares, logit(LK_HIGH) -
    logit(LK_LOW), 2 ln 9.
    """
    path = folder / "lk_pc.dat"
    blocks = read_blocks(path, ["time", "v(r)", "v(db)", "v(lk)", "v(lkb)", "iu"])
    rails, trips, charges, empties, conductances, widths, centres = [], [], [], [], [], [], []
    for number, data in enumerate(blocks, start=1):
        times = data[:, 0]
        if np.any(np.diff(times) <= 0):
            raise FitError(f"{path}: block {number}: time does not run forward")
        rail = single_rail(path, number, data[:, 1])
        db, lk, lkb = data[:, 2] / rail, data[:, 3] / rail, data[:, 4] / rail
        where = f"{path}: rail {rail:g}"
        fire = fm.first_crossing(times, db, 0.5, True)
        if fire is None:
            raise FitError(f"{where}: the detector does not fire")
        if np.interp(fire, times, lk) > LK_EMPTY:
            raise FitError(f"{where}: lk is not empty when the detector fires")
        after = times > fire
        trip = fm.first_crossing(times[after], lkb[after], 0.5, False)
        if trip is None:
            raise FitError(f"{where}: lkb does not fall")
        share = float(np.interp(trip, times, lk))
        after = times > trip
        fall = fm.first_crossing(times[after], db[after], 0.5, False)
        if fall is None:
            raise FitError(f"{where}: db does not fall after the trip")
        full = float(np.interp(fall, times, lk))
        after = times > fall
        unlock = fm.first_crossing(times[after], lkb[after], 0.5, True)
        if unlock is None:
            raise FitError(f"{where}: lkb does not rise again after db falls")
        if not 0 < share < full < 1:
            raise FitError(f"{where}: lk trips at {share:.3g} of the rail and reaches {full:.3g}")
        current = data[:, 5]
        before = float(np.interp(fire + LK_BEFORE * (trip - fire), times, current))
        after = float(np.interp(trip + LK_READ * (fall - trip), times, current))
        if after - before <= 0:
            raise FitError(f"{where}: the release PMOS drives no current into ESD_RC")
        # XMU's turn-on: lk/rail where its current has risen by LK_LOW, a half
        # and LK_HIGH of its rise, while the detector has fired
        rise = (current - before) / (after - before)
        span = (times > fire + LK_BEFORE * (trip - fire)) & (times < fall)
        shares = []
        for level in (LK_LOW, 0.5, LK_HIGH):
            crossed = fm.first_crossing(times[span], rise[span], level, True)
            if crossed is None:
                raise FitError(f"{where}: the release current does not rise through {level:g} of its rise")
            shares.append(float(np.interp(crossed, times, lk)))
        if not shares[0] < shares[1] < shares[2]:
            raise FitError(f"{where}: the release current does not rise with lk")
        rails.append(rail)
        conductances.append((after - before) / rail)
        widths.append((shares[2] - shares[0]) / (logit(LK_HIGH) - logit(LK_LOW)))
        centres.append(shares[1])
        trips.append(share)
        charges.append((trip - fire) / math.log(1 / (1 - share)))
        empties.append((unlock - fall) / math.log(full / share))
    return by_rail(path, rails, trips, charges, empties, conductances, widths, centres)


# ---------------------------------------------------------------- fit: output

def entry(name, values):
    values = list(values)
    return f"{name} {len(values)} " + " ".join(f"{value:.7g}" for value in values)


def threshold_text(rails, xs, table, rail):
    """x where the table crosses half the rail at rail, as text."""
    curve = fm.interpolate(rails, xs, table, rail, xs)
    x = fm.half_crossing(xs, curve)
    return "none" if x is None else f"{x:.3f}"


def device_width(text, path, name):
    """total width of device name, the sum of w over its instances, written
    either as one line name or one line a finger, name_1 to name_N"""
    found = re.findall(rf"^{name}(?:_[0-9]+)?\s[^\n]*?\sw=([0-9.]+)u\b", text, re.M | re.I)
    if not found:
        raise FitError(f"{path}: no line {name} or {name}_N with w=...u")
    return sum(float(width) for width in found)


def mk_share(path):
    """MK's width over the power clamp's, from the power_clamp subcircuit"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    body = re.search(r"^\.subckt power_clamp\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError(f"{path}: no subcircuit power_clamp")
    return device_width(body.group(1), path, "XMK") / device_width(body.group(1), path, "XMC")


def fit(args):
    folder = Path(args.dir)
    temp = args.temp
    if not -60 <= temp <= 200:
        raise FitError(f"temperature {temp} C is out of range")
    ut = fm.thermal_voltage(temp)
    source = read_provenance(folder)
    bank = bank_values(args.bank, args.env)

    laws = {block: law_bench(folder, block, ut) for block in ("pc", "sl")}
    tf = {block: transfer_bench(folder, block) for block in ("pc", "sl")}

    pc, sl = tf["pc"], tf["sl"]

    def pc_curve(latched, rail, x):
        table = pc["pc_tf_dn"] if latched else pc["pc_tf_up"]
        return fm.interpolate(pc["rails"], pc["x"], table, rail, x)

    def sl_curve(_latched, rail, x):
        return fm.interpolate(sl["rails"], sl["x"], sl["sl_tf"], rail, x)

    lags = {"pc": lag_bench(folder, "pc", pc_curve, True),
            "sl": lag_bench(folder, "sl", sl_curve, False)}
    r1, c_pc, c_sl = rc_benches(folder)
    k_pc = rail_capacitance(folder / "crail_pc.dat", r1)
    k_sl = rail_capacitance(folder / "crail_sl.dat", None)
    up, up_error = upath_bench(folder, ut)
    det = detector_bench(folder)
    kg = pulldown_bench(folder, r1, c_pc, laws["pc"][0][2] * ut)
    lk = lockout_bench(folder)
    mk = mk_share(args.clamp)

    c_rc = 2 * c_pc + 8 * c_sl + bank["rc_cext"][0]
    lines = [
        f"# model/fit.py generated this file from the block benches in {folder.resolve()} "
        f"(header {source['header']}, netlist {source['netlist']}), bank {args.bank}, "
        f"environment {args.env}, at {temp:g} C",
        entry("temp", [temp]),
        entry("ut", [ut]),
    ]
    for name in ("bus_vdd", "bus_vss", "strap_pad", "strap_vdd", "strap_vss", "chip_r", "chip_c",
                 "rc_cext"):
        lines.append(entry(name, bank[name]))
    lines += [entry("pc_r1", [r1]), entry("pc_crc", [c_pc]), entry("sl_crc", [c_sl]),
              entry("pc_crail", [k_pc]), entry("sl_crail", [k_sl]),
              entry("pc_law", laws["pc"][0]), entry("sl_law", laws["sl"][0])]
    for name, result in (("pc_tf_up", pc), ("pc_tf_dn", pc), ("sl_tf", sl)):
        lines += [entry(f"{name}_rails", result["rails"]), entry(f"{name}_x", result["x"]),
                  entry(name, result[name].ravel())]
    for block in ("pc", "sl"):
        rails, rises, falls = lags[block]
        lines += [entry(f"{block}_lag_rails", rails), entry(f"{block}_tau_rise", rises),
                  entry(f"{block}_tau_fall", falls)]
    lines.append(entry("sl_up", up))
    lines += [entry("pc_det_rails", det[0]), entry("pc_det_thr", det[1]),
              entry("pc_kg_rails", kg[0]), entry("pc_kg_tau", kg[1]),
              entry("pc_kg_share", kg[2]), entry("pc_kg_off", kg[3]),
              entry("pc_lk_rails", lk[0]), entry("pc_lk_trip", lk[1]),
              entry("pc_lk_tau", lk[2]), entry("pc_lk_empty", lk[3]),
              entry("pc_lk_gu", lk[4]), entry("pc_lk_width", lk[5]), entry("pc_mk", [mk])]

    notes = []
    for block in ("pc", "sl"):
        params, figures = laws[block]
        hold, zap, region = figures["hold"], figures["zap"], figures["region"]
        notes.append(f"{block}_law worst error: hold {100 * hold[0]:+.2f}% at {hold[1]:.2f} V, "
                     f"zap {100 * zap[0]:+.2f}% at {zap[1]:.2f} V (gate = drain); "
                     f"fit region {100 * region[0]:+.1f}% at gate {region[1]:.2f} V, "
                     f"drain {region[2]:.2f} V")
    for name, (g_check, x_check) in list(pc["checks"].items()) + list(sl["checks"].items()):
        notes.append(f"{name} bilinear check at withheld rails: gate/rail within "
                     f"{g_check[0]:.4f} (worst at {g_check[1]:g} V), half-rail x within "
                     f"{x_check[0]:.4f} (worst at {x_check[1]:g} V)")
    notes.append(f"half-rail x at {REPORT_RAIL:g} V: pc fired "
                 f"{threshold_text(pc['rails'], pc['x'], pc['pc_tf_up'], REPORT_RAIL)}, pc latched "
                 f"{threshold_text(pc['rails'], pc['x'], pc['pc_tf_dn'], REPORT_RAIL)}, slice "
                 f"{threshold_text(sl['rails'], sl['x'], sl['sl_tf'], REPORT_RAIL)}")
    notes.append(f"up-path worst error {100 * up_error['all'][0]:+.2f}% at "
                 f"{up_error['all'][1]:.3f} A, from {fm.UP_ZAP:g} A {100 * up_error['zap'][0]:+.2f}% "
                 f"at {up_error['zap'][1]:.3f} A")
    notes.append(f"ESD_RC: C_rc = 2 C_pc + 8 C_sl + C_ext = {c_rc:.4g} F; "
                 f"(R1/2) C_rc = {r1 / 2 * c_rc * 1e6:.4g} us; of it tied to VDD: "
                 f"{k_pc:.4g} F a power clamp, {k_sl:.4g} F a slice, "
                 f"{(2 * k_pc + 8 * k_sl) / c_rc:.3%} in all")
    holds = kg[1] * np.log(kg[2] * kg[0] / kg[3])
    notes.append("detector threshold " + ", ".join(
        f"{v:.3f} V at {r:g} V" for r, v in zip(det[0], det[1])))
    notes.append("MK hold after a firing, kg from share rail down to off: " + ", ".join(
        f"{1e9 * h:.0f} ns at {r:g} V" for r, h in zip(kg[0], holds)))
    notes.append("lock-out from firing to release, tau ln(1/(1 - trip)): " + ", ".join(
        f"{1e9 * t * math.log(1 / (1 - s)):.0f} ns at {r:g} V"
        for r, s, t in zip(lk[0], lk[1], lk[2])))
    notes.append("release PMOS turn-on, width in lk/rail and its half-current share less the trip: " +
                 ", ".join(f"{w:.4f}, {c - s:+.4f} at {r:g} V"
                           for r, s, w, c in zip(lk[0], lk[1], lk[5], lk[6])))
    lines += [f"# {note}" for note in notes]
    Path(args.out).write_text("\n".join(lines) + "\n")
    for note in notes:
        print(f"fit: {note}")
    print(f"fit: wrote {args.out}")


def main():
    parser = argparse.ArgumentParser(prog="fit.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="write and run the block benches")
    run_parser.add_argument("--header", required=True)
    run_parser.add_argument("--netlist", required=True)
    run_parser.add_argument("--dir", required=True)
    fit_parser = commands.add_parser("fit", help="fit the bench outputs into a parameter file")
    fit_parser.add_argument("--dir", required=True)
    fit_parser.add_argument("--temp", required=True, type=float)
    fit_parser.add_argument("--bank", required=True)
    fit_parser.add_argument("--env", required=True)
    fit_parser.add_argument("--clamp", required=True)
    fit_parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        (run if args.command == "run" else fit)(args)
    except FitError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
