"""lisca slice pulse plot"""

import textwrap

import waveforms

TOOL = "plot_pulse"
TRACES = (
    ("v(pad)", "PAD", "C0-"),
    ("v(vdd)", "VDD", "C1-"),
    ("v(xslice.gate)", "slice clamp gate", "C2--"),
)
# ngspice's source current is positive into its + node, so the pad's is its negative
CURRENT = "i(vsrc)"
LIMIT_V = 6.0
SPAN_NS = 200.0


def main():
    args, command = waveforms.arguments("Plot the slice pulse.", "benches/slice_pulse.sp",
                                        "doc/slice_pulse.png", "scripts/plot_pulse.py")

    # read and check
    print(f"{TOOL}: reading {args.dat}", flush=True)
    cols = waveforms.read_wrdata(TOOL, args.dat, [name for name, _, _ in TRACES] + [CURRENT])
    time_ns = [t * 1e9 for t in cols[waveforms.TIME]]
    if time_ns[-1] < SPAN_NS * (1 - 1e-6):
        waveforms.fail(TOOL, f"{args.dat} ends at {time_ns[-1]:.1f} ns, before {SPAN_NS:g} ns")
    commit = args.commit or waveforms.source_commit(TOOL)
    current_ma = [-1e3 * i for i in cols[CURRENT]]
    print(f"{TOOL}: {len(time_ns)} points, circuits of commit {commit}", flush=True)

    # peaks for the console
    peaks = {}
    for name, label, _ in TRACES:
        k = max(range(len(time_ns)), key=lambda j: cols[name][j])
        peaks[name] = k
        print(f"{TOOL}: {label} peaks at {cols[name][k]:.3f} V, {time_ns[k]:.1f} ns", flush=True)
    k_current = max(range(len(time_ns)), key=lambda j: current_ma[j])
    print(f"{TOOL}: pad current peaks at {current_ma[k_current]:.1f} mA, "
          f"{time_ns[k_current]:.1f} ns", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # axes
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                      gridspec_kw={"height_ratios": [2.2, 1]})

    # voltages and the limit
    for name, label, style in TRACES:
        top.plot(time_ns, cols[name], style, label=label, linewidth=1.4)
    top.axhline(LIMIT_V, color="C3", linestyle=":", linewidth=1.2)
    top.text(SPAN_NS * 0.99, LIMIT_V - 0.1, f"{LIMIT_V:g} V limit, PAD to VSS", color="C3",
             ha="right", va="top", fontsize=8)
    k_pad = peaks["v(pad)"]
    top.plot([time_ns[k_pad]], [cols["v(pad)"][k_pad]], "k.", markersize=6)
    top.annotate(f"peak {cols['v(pad)'][k_pad]:.2f} V at {time_ns[k_pad]:.1f} ns",
                 (time_ns[k_pad], cols["v(pad)"][k_pad]),
                 xytext=(time_ns[k_pad] + 0.1 * SPAN_NS, cols["v(pad)"][k_pad] + 0.5),
                 fontsize=8, va="center",
                 arrowprops={"arrowstyle": "-", "color": "0.4", "lw": 0.8})
    top.set_ylabel("voltage to VSS (V)")
    top.set_ylim(-0.3, LIMIT_V + 0.8)
    top.legend(loc="upper right", fontsize=8, bbox_to_anchor=(1.0, 0.85))

    # pad current
    bottom.plot(time_ns, current_ma, color="0.25", linewidth=1.4,
                label="current into PAD from 50 ohm")
    bottom.axhline(150, color="0.5", linestyle="--", linewidth=0.9)
    bottom.text(SPAN_NS * 0.99, 150 - 10, "150 mA", ha="right", va="top", fontsize=8,
                color="0.3")
    bottom.set_ylabel("current (mA)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8, bbox_to_anchor=(1.0, 0.4))
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
        ax.set_xlim(0, SPAN_NS)

    what = "slice alone, unpowered, ESD_RC at VSS, 150 mA for 100 ns from 50 ohm into PAD"
    text = waveforms.caption(what, args.run, commit, command)
    fig.suptitle("\n".join(textwrap.wrap(text, 110)), fontsize=9)
    fig.tight_layout()
    waveforms.save_png(TOOL, fig, args.out)


if __name__ == "__main__":
    main()
