"""lisca hold plot"""

import sys
import textwrap

import waveforms

sys.path.insert(0, str(waveforms.REPO / "benches"))
import hold_measure  # noqa: E402

TOOL = "plot_hold"
POSITIONS = 10
POWER_PADS = {0: ("VSS pad clamp (0)", "k"), 9: ("VDD pad clamp (9)", "C3")}
LIMIT_NS = 600.0
SPAN_US = 10.0


def main():
    args, command = waveforms.arguments("Plot the hold test's gates and rails.", "benches/hold.sp",
                                        "doc/hold.png", "scripts/plot_hold.py")

    # read and check
    print(f"{TOOL}: reading {args.dat}", flush=True)
    needed = [f"{kind}{k}" for k in range(POSITIONS) for kind in ("gate", "rail")]
    cols = waveforms.read_wrdata(TOOL, args.dat, needed)
    times = cols[waveforms.TIME]
    if times[-1] < SPAN_US * 1e-6 * (1 - 1e-6):
        waveforms.fail(TOOL, f"{args.dat} ends at {times[-1] * 1e6:.3f} us, "
                             f"before {SPAN_US:g} us")
    commit = args.commit or waveforms.source_commit(TOOL)
    print(f"{TOOL}: {len(times)} points, circuits of commit {commit}", flush=True)

    # release of each gate, as benches/hold_measure.py takes it
    releases = {}
    for k in range(POSITIONS):
        gate, rail = cols[f"gate{k}"], cols[f"rail{k}"]
        fall, reason = hold_measure.first_fall(times, gate, rail)
        if fall is None:
            waveforms.fail(TOOL, f"gate {k} {reason}")
        releases[k] = hold_measure.hold_time(times, gate, rail, fall)
        rises = hold_measure.refires(gate, rail, fall)
        print(f"{TOOL}: gate {k} falls below half its rail at "
              f"{releases[k] * 1e9:.1f} ns, rises again {rises} times", flush=True)
    first = min(releases, key=releases.get)
    last = max(releases, key=releases.get)
    print(f"{TOOL}: first release gate {first} at {releases[first] * 1e9:.1f} ns, "
          f"last gate {last} at {releases[last] * 1e9:.1f} ns", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # axes
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.4), dpi=100,
                                      gridspec_kw={"height_ratios": [1.4, 1]})
    time_us = [t * 1e6 for t in times]
    slice_colors = plt.get_cmap("viridis")

    def style(k):
        if k in POWER_PADS:
            return POWER_PADS[k][1], POWER_PADS[k][0]
        return slice_colors((k - 1) / 8), f"slice {k}"

    # gates and rails
    for k in range(POSITIONS):
        color, label = style(k)
        top.plot(time_us, cols[f"rail{k}"], color=color, linewidth=0.8, alpha=0.6)
        top.plot(time_us, cols[f"gate{k}"], color=color, linewidth=1.3, label=label)
    top.plot([], [], color="0.5", linewidth=0.8, alpha=0.6, label="local rails (thin)")
    top.set_ylabel("to local VSS (V)")
    top.set_ylim(-0.2, 5.4)
    top.legend(loc="center right", fontsize=7, ncol=2, title="clamp gates (thick)",
               title_fontsize=7)

    # gate over its rail, with the release of each
    for k in range(POSITIONS):
        color, _ = style(k)
        ratio = [g / r if r > 0.05 else 0.0 for g, r in zip(cols[f"gate{k}"], cols[f"rail{k}"])]
        bottom.plot(time_us, ratio, color=color, linewidth=1.2)
        bottom.plot([releases[k] * 1e6], [hold_measure.FALLEN], "o", color=color, markersize=4)
    bottom.axhline(hold_measure.FALLEN, color="0.3", linestyle="--", linewidth=0.9)
    bottom.text(SPAN_US * 0.99, hold_measure.FALLEN + 0.03, "half the local rail",
                ha="right", va="bottom", fontsize=8)
    bottom.set_ylabel("gate / local rail")
    bottom.set_ylim(-0.05, 1.1)
    bottom.annotate(f"power pads release at {releases[0] * 1e9:.0f} and "
                    f"{releases[9] * 1e9:.0f} ns,\nslices from "
                    f"{min(releases[k] for k in range(1, 9)) * 1e9:.0f} to "
                    f"{max(releases[k] for k in range(1, 9)) * 1e9:.0f} ns",
                    (SPAN_US * 0.55, 0.78), fontsize=8, va="center")

    # the hold limit
    for ax in (top, bottom):
        ax.axvline(LIMIT_NS / 1e3, color="C3", linestyle=":", linewidth=1.2)
        ax.grid(True, alpha=0.3)
        ax.set_xlim(0, SPAN_US)
    top.text(LIMIT_NS / 1e3 + 0.08, 5.2, f"{LIMIT_NS:g} ns hold limit", color="C3",
             fontsize=8, va="top")
    bottom.set_xlabel("time (us)")

    what = "hold test, VDD pad to 5.0 V through 10 ohm, 10 ns edge"
    text = waveforms.caption(what, args.run, commit, command)
    fig.suptitle("\n".join(textwrap.wrap(text, 110)), fontsize=9)
    fig.tight_layout()
    waveforms.save_png(TOOL, fig, args.out)


if __name__ == "__main__":
    main()
