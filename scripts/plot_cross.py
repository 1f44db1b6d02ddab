"""lisca cross zap plot: pad 1 of A and pad 1 of B, each positive to the other bank's VSS pad"""

import argparse
import shlex
import sys
import textwrap

import waveforms

TOOL = "plot_cross"
VSSA0, VSSB0, VDDB0 = "v(vssa0)", "v(vssb0)", "v(vddb0)"
GATE, LINK, TESTER = "v(xrx.g)", "i(vlink)", "i(l.xhbm.lhbm)"
# the two zaps: the file's pad and local VSS, and the title of its column
SIDES = (("a", "pad 1 of A to B's VSS pad, +1 kV (current from VSS_A to VSS_B)"),
         ("b", "pad 1 of B to A's VSS pad, +1 kV (current from VSS_B to VSS_A)"))


def main():
    parser = argparse.ArgumentParser(description="Plot the cross zaps of pad 1 of A and of B.")
    parser.add_argument("dat", help="cross_zap_a1_pos.dat, written by benches/cross_zap.sp")
    parser.add_argument("back", help="cross_zap_b1_pos.dat, written by benches/cross_zap_back.sp")
    parser.add_argument("-o", "--out", default="doc/cross_zap_pad1.png")
    parser.add_argument("--run", default="tt, 27 C, extracted",
                        help="corner, temperature and view for the caption")
    parser.add_argument("--commit", default=None, help="commit of the circuits for the caption")
    parser.add_argument("--command", default=None, help="command named in the caption")
    args = parser.parse_args()
    command = args.command or shlex.join(["python3", "scripts/plot_cross.py"] + sys.argv[1:])
    commit = args.commit or waveforms.source_commit(TOOL)

    # read and check both files
    runs = []
    for (side, title), path in zip(SIDES, (args.dat, args.back)):
        pad, vss = f"v(pad{side}1)", f"v(vss{side}1)"
        print(f"{TOOL}: reading {path}", flush=True)
        cols = waveforms.read_wrdata(TOOL, path, [pad, vss, VSSA0, VSSB0, VDDB0, GATE, LINK, TESTER])
        time_ns = [t * 1e9 for t in cols[waveforms.TIME]]
        traces = {
            "buffer": [p - s for p, s in zip(cols[pad], cols[vss])],
            "offset": [a - b for a, b in zip(cols[VSSA0], cols[VSSB0])],
            "gate_vss": [g - b for g, b in zip(cols[GATE], cols[VSSB0])],
            "gate_vdd": [g - d for g, d in zip(cols[GATE], cols[VDDB0])],
        }
        label = side.upper()
        k = max(range(len(time_ns)), key=lambda k: traces["buffer"][k])
        print(f"{TOOL}: pad 1 of {label} to its local VSS peaks at {traces['buffer'][k]:.3f} V, "
              f"{time_ns[k]:.1f} ns", flush=True)
        k = max(range(len(time_ns)), key=lambda k: abs(traces["offset"][k]))
        print(f"{TOOL}: VSS_A to VSS_B at the pads peaks at {traces['offset'][k]:.3f} V, "
              f"{time_ns[k]:.1f} ns", flush=True)
        k = max(range(len(time_ns)), key=lambda k: abs(cols[LINK][k]))
        print(f"{TOOL}: the link's current peaks at {cols[LINK][k]:.3f} A, {time_ns[k]:.1f} ns",
              flush=True)
        runs.append((title, time_ns, traces, cols))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(9, 5.5), dpi=100,
                             gridspec_kw={"height_ratios": [2.2, 1]})
    for col, (title, time_ns, traces, cols) in enumerate(runs):
        ax = axes[0][col]
        ax.plot(time_ns, traces["buffer"], "C0-", linewidth=1.3, label="zapped pad to its local VSS")
        ax.plot(time_ns, traces["offset"], "C3-", linewidth=1.2, label="VSS_A to VSS_B, at the pads")
        ax.plot(time_ns, traces["gate_vss"], "C2--", linewidth=1.2, label="receiver's gate to VSS_B")
        ax.plot(time_ns, traces["gate_vdd"], "C4--", linewidth=1.2, label="receiver's gate to VDD_B")
        ax.set_title("\n".join(textwrap.wrap(title, 50)), fontsize=8)
        ax.grid(True, alpha=0.3)
        ax = axes[1][col]
        ax.plot(time_ns, cols[TESTER], color="0.25", linewidth=1.3, label="tester current")
        ax.plot(time_ns, cols[LINK], "C1-", linewidth=1.1, label="link current, VSS_A to VSS_B")
        ax.grid(True, alpha=0.3)
        ax.set_xlabel("time (ns)")
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("current (A)")
    axes[0][1].legend(loc="upper right", fontsize=7)
    axes[1][1].legend(loc="upper right", fontsize=7)

    what = "cross zaps of two unpowered banks, pad 1 of each positive to the other's VSS pad"
    waveforms.finish(TOOL, fig, what, args.run, commit, command, args.out)


if __name__ == "__main__":
    main()
