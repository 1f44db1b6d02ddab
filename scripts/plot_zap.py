"""lisca zap plot, pad 1"""

import argparse
import math
import shlex
import sys
import textwrap
from pathlib import Path

TIME = "time"
TRACES = (
    ("v(pad1)", "PAD 1", "C0-"),
    ("v(vdd1)", "VDD at slice 1", "C1-"),
    ("v(xbank.xs1.gate)", "slice 1 clamp gate", "C2--"),
    ("v(xbank.rc1)", "ESD_RC at slice 1", "C3-"),
)
# ngspice names the HBM inductor's current differently by how it is saved.
CURRENT_NAMES = ("i(l.xhbm.lhbm)", "l.xhbm.lhbm#branch", "i(xhbm.lhbm)")
SPAN_NS = 300.0
ZOOM_NS = 30.0


def fail(msg):
    print(f"plot_zap: FAIL: {msg}", file=sys.stderr)
    sys.exit(1)


def read_wrdata(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        fail(f"cannot read {path}: {err}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        fail(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != TIME:
        fail(f"{path}: first column is not time (wr_singlescale, wr_vecnames)")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        fail(f"{path}: repeated column names {names}")
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            fail(f"{path} line {n}: {len(fields)} fields, expected {len(names)}")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                fail(f"{path} line {n}: '{text}' in {name} is not a number")
            if not math.isfinite(value):
                fail(f"{path} line {n}: {name} is not finite")
            columns[name].append(value)
    time = columns[TIME]
    if any(b <= a for a, b in zip(time, time[1:])):
        fail(f"{path}: time does not increase")
    return columns


def main():
    parser = argparse.ArgumentParser(description="Plot the zap on pad 1.")
    parser.add_argument("dat", help="zap_pad1.dat written by benches/zap.sp")
    parser.add_argument("-o", "--out", default="doc/zap_pad1.png")
    parser.add_argument("--run", default="tt, 27 C, schematic",
                        help="corner, temperature and view for the caption")
    parser.add_argument("--command", default=None,
                        help="command named in the caption")
    args = parser.parse_args()
    command = args.command or shlex.join(["python3", "scripts/plot_zap.py"] + sys.argv[1:])

    print(f"plot_zap: reading {args.dat}", flush=True)
    cols = read_wrdata(args.dat)
    for name, _, _ in TRACES:
        if name not in cols:
            fail(f"{args.dat} has no {name} (columns: {', '.join(cols)})")
    current = next((name for name in CURRENT_NAMES if name in cols), None)
    if current is None:
        print("plot_zap: no HBM current in the file, plotting voltages only", flush=True)
    time_ns = [t * 1e9 for t in cols[TIME]]
    if time_ns[-1] < SPAN_NS:
        fail(f"{args.dat} ends at {time_ns[-1]:.1f} ns, before {SPAN_NS:g} ns")
    shown = [k for k, t in enumerate(time_ns) if t <= SPAN_NS]
    print(f"plot_zap: {len(time_ns)} points, {len(shown)} up to {SPAN_NS:g} ns", flush=True)

    # figures for the console
    pad = cols["v(pad1)"]
    k_pad = max(shown, key=lambda k: pad[k])
    print(f"plot_zap: PAD 1 peaks at {pad[k_pad]:.2f} V, {time_ns[k_pad]:.1f} ns", flush=True)
    if current:
        hbm = cols[current]
        k_hbm = max(shown, key=lambda k: hbm[k])
        print(f"plot_zap: HBM current peaks at {hbm[k_hbm]:.3f} A, {time_ns[k_hbm]:.1f} ns",
              flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # axes
    # The left column repeats the first 30 ns, where the clamp turns on.
    rows = 2 if current else 1
    fig, axes = plt.subplots(
        rows, 2, sharex="col", sharey="row", figsize=(8, 5), dpi=100, squeeze=False,
        gridspec_kw={"width_ratios": [1, 2.4],
                     "height_ratios": [2.2, 1] if current else [1]})
    spans = (ZOOM_NS, SPAN_NS)

    # voltages
    for col, span in enumerate(spans):
        ax = axes[0][col]
        keep = [k for k in shown if time_ns[k] <= span]
        t = [time_ns[k] for k in keep]
        for name, label, style in TRACES:
            ax.plot(t, [cols[name][k] for k in keep], style, label=label, linewidth=1.4)
        ax.set_xlim(0, span)
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("voltage to VSS pad (V)")
    axes[0][1].plot([time_ns[k_pad]], [pad[k_pad]], "k.", markersize=6)
    axes[0][1].annotate(f"peak {pad[k_pad]:.2f} V at {time_ns[k_pad]:.1f} ns",
                        (time_ns[k_pad], pad[k_pad]),
                        xytext=(time_ns[k_pad] + 0.12 * SPAN_NS, pad[k_pad]),
                        fontsize=8, va="center",
                        arrowprops={"arrowstyle": "-", "color": "0.4", "lw": 0.8})
    axes[0][1].legend(loc="upper right", fontsize=8)

    # HBM current
    if current:
        for col, span in enumerate(spans):
            ax = axes[1][col]
            keep = [k for k in shown if time_ns[k] <= span]
            ax.plot([time_ns[k] for k in keep], [cols[current][k] for k in keep],
                    color="0.25", linewidth=1.4, label="HBM current into PAD 1")
            ax.grid(True, alpha=0.3)
        axes[1][0].set_ylabel("current (A)")
        axes[1][1].legend(loc="upper right", fontsize=8)
    for ax in axes[-1]:
        ax.set_xlabel("time (ns)")

    caption = f"zap on pad 1, 1 kV HBM, {args.run}, {command}"
    fig.suptitle("\n".join(textwrap.wrap(caption, 110)), fontsize=9)
    fig.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_zap: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
