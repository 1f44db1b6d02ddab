"""lisca powered zap plot, pad 1"""

import waveforms

TOOL = "plot_powered"
PAD, VDD, VSS = "v(pad1)", "v(vdd1)", "v(vss1)"
RC, GATE, POWER_GATE = "v(xbank.rc1)", "v(xbank.xs1.gate)", "v(xbank.xp0.gate)"
TESTER, SUPPLY = "i(l.xhbm.lhbm)", "i(vsup)"
VOLTAGES = (
    (PAD, "PAD 1", "C0-"),
    (VDD, "VDD at slice 1", "C1-"),
    (RC, "ESD_RC at slice 1", "C3-"),
    (GATE, "slice 1 clamp gate", "C2--"),
    (POWER_GATE, "VSS pad's power clamp gate", "C4--"),
    (VSS, "VSS at slice 1", "C7-"),
)
# the tester's step: the first sample above this current
START_A = 1e-3
ZOOM_NS = 100.0


def main():
    args, command = waveforms.arguments("Plot the powered zap on pad 1.", "benches/zap_powered.sp",
                                        "doc/zap_powered_pad1.png", "scripts/plot_powered.py")

    # read and check
    print(f"{TOOL}: reading {args.dat}", flush=True)
    cols = waveforms.read_wrdata(TOOL, args.dat, [name for name, _, _ in VOLTAGES] + [TESTER, SUPPLY])
    time = cols[waveforms.TIME]
    commit = args.commit or waveforms.source_commit(TOOL)
    start = next((k for k, i in enumerate(cols[TESTER]) if i > START_A), None)
    if start is None or start == 0:
        waveforms.fail(TOOL, f"{args.dat}: the tester current never rises above {START_A:g} A "
                             "after the first sample")
    t0 = time[start - 1]
    time_us = [t * 1e6 for t in time]
    after_ns = [(t - t0) * 1e9 for t in time]
    print(f"{TOOL}: {len(time)} points to {time_us[-1]:.2f} us, the tester steps at "
          f"{t0 * 1e6:.3f} us, circuits of commit {commit}", flush=True)

    # figures for the console
    buffer = [p - s for p, s in zip(cols[PAD], cols[VSS])]
    k_pad = max(range(len(time)), key=lambda k: buffer[k])
    k_hbm = max(range(len(time)), key=lambda k: cols[TESTER][k])
    supply = [-i for i in cols[SUPPLY]]
    k_low = min(range(len(time)), key=lambda k: supply[k])
    k_high = max(range(len(time)), key=lambda k: supply[k])
    print(f"{TOOL}: PAD 1 to VSS 1 peaks at {buffer[k_pad]:.3f} V, {after_ns[k_pad]:.1f} ns "
          "after the step", flush=True)
    print(f"{TOOL}: tester current peaks at {cols[TESTER][k_hbm]:.3f} A, "
          f"{after_ns[k_hbm]:.1f} ns after the step", flush=True)
    print(f"{TOOL}: supply current runs from {supply[k_low]:.4g} A at {after_ns[k_low]:.1f} ns "
          f"to {supply[k_high]:.4g} A at {after_ns[k_high]:.1f} ns after the step, and ends at "
          f"{supply[-1] * 1e6:.4g} uA", flush=True)
    for name, label, _ in VOLTAGES[2:5]:
        k = max(range(len(time)), key=lambda k: cols[name][k])
        print(f"{TOOL}: {label} peaks at {cols[name][k]:.3f} V, {after_ns[k]:.1f} ns after the step, "
              f"ends at {cols[name][-1]:.3f} V", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # axes
    # The left column shows the first 100 ns after the step, the right the whole run.
    fig, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=(9, 5.5), dpi=100,
                             gridspec_kw={"width_ratios": [1, 2.2], "height_ratios": [2.2, 1]})
    zoom = [k for k in range(len(time)) if -5.0 <= after_ns[k] <= ZOOM_NS]
    whole = list(range(len(time)))
    views = ((zoom, after_ns, "time after the step (ns)"), (whole, time_us, "time (us)"))

    # voltages
    for col, (keep, x, label) in enumerate(views):
        ax = axes[0][col]
        for name, trace, style in VOLTAGES:
            ax.plot([x[k] for k in keep], [cols[name][k] for k in keep], style, label=trace,
                    linewidth=1.3)
        ax.set_xlim(x[keep[0]], x[keep[-1]])
        ax.grid(True, alpha=0.3)
        axes[1][col].set_xlabel(label)
    axes[0][0].set_ylabel("voltage to VSS pad (V)")
    axes[0][0].annotate(f"PAD 1 to VSS 1 peak {buffer[k_pad]:.2f} V",
                        (after_ns[k_pad], cols[PAD][k_pad]),
                        xytext=(after_ns[k_pad] + 0.15 * ZOOM_NS, cols[PAD][k_pad] - 2.0),
                        fontsize=8, va="center",
                        arrowprops={"arrowstyle": "-", "color": "0.4", "lw": 0.8})
    axes[0][1].legend(loc="upper right", fontsize=7)

    # currents
    for col, (keep, x, _) in enumerate(views):
        ax = axes[1][col]
        ax.plot([x[k] for k in keep], [cols[TESTER][k] for k in keep], color="0.25",
                linewidth=1.3, label="tester current into PAD 1")
        ax.plot([x[k] for k in keep], [supply[k] for k in keep], "C1-", linewidth=1.1,
                label="supply current into the VDD pad")
        ax.grid(True, alpha=0.3)
    axes[1][0].set_ylabel("current (A)")
    axes[1][1].legend(loc="upper right", fontsize=7)

    what = "zap on pad 1, 1 kV HBM, bank powered at the corner's supply through 1 ohm and 10 nH"
    waveforms.finish(TOOL, fig, what, args.run, commit, command, args.out)


if __name__ == "__main__":
    main()
