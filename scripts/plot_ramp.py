"""lisca supply ramp plot"""

import textwrap

import waveforms

TOOL = "plot_ramp"
PAD = "v(vdd9)"
FAR = "v(vdd0)"
CURRENT = "isum"
LIMIT_MA = 1.0


def main():
    args, command = waveforms.arguments("Plot the supply ramp.", "benches/ramp.sp",
                                        "doc/ramp.png", "scripts/plot_ramp.py")

    # read and check
    print(f"{TOOL}: reading {args.dat}", flush=True)
    cols = waveforms.read_wrdata(TOOL, args.dat, [PAD, FAR, CURRENT])
    time_us = [t * 1e6 for t in cols[waveforms.TIME]]
    commit = args.commit or waveforms.source_commit(TOOL)
    print(f"{TOOL}: {len(time_us)} points to {time_us[-1]:.2f} us, circuits of commit {commit}",
          flush=True)

    # figures for the console
    supply = cols[PAD][-1]
    settled = next((k for k, v in enumerate(cols[PAD]) if v >= 0.999 * supply), None)
    if settled is None or settled == len(time_us) - 1:
        waveforms.fail(TOOL, f"{args.dat}: the VDD pad never settles at {supply:.3f} V")
    current_ua = [1e6 * i for i in cols[CURRENT]]
    k_peak = max(range(len(time_us)), key=lambda k: current_ua[k])
    spread = max(abs(a - b) for a, b in zip(cols[PAD], cols[FAR]))
    print(f"{TOOL}: VDD pad settles at {supply:.3f} V from {time_us[settled]:.2f} us", flush=True)
    print(f"{TOOL}: summed clamp current peaks at {current_ua[k_peak]:.3f} uA, "
          f"{time_us[k_peak]:.2f} us, rail {cols[PAD][k_peak]:.3f} V", flush=True)
    print(f"{TOOL}: summed clamp current at the end {current_ua[-1] * 1e3:.3f} nA", flush=True)
    print(f"{TOOL}: VDD pad and far rail differ by at most {spread * 1e3:.3f} mV", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # axes
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                      gridspec_kw={"height_ratios": [1.4, 1]})

    # rails
    top.plot(time_us, cols[PAD], "C0-", linewidth=1.6, label="VDD pad (position 9)")
    top.plot(time_us, cols[FAR], "C1--", linewidth=1.4,
             label=f"far rail, VSS pad end (position 0), within {spread * 1e3:.2f} mV")
    top.set_ylabel("voltage to VSS pad (V)")
    top.set_ylim(-0.2, supply + 0.6)
    top.legend(loc="lower right", fontsize=8)

    # summed clamp current
    bottom.plot(time_us, current_ua, color="0.25", linewidth=1.4,
                label="sum of the ten clamp drain currents")
    bottom.plot([time_us[k_peak]], [current_ua[k_peak]], "k.", markersize=6)
    bottom.annotate(f"peak {current_ua[k_peak]:.2f} uA at {time_us[k_peak]:.2f} us "
                    f"(limit {LIMIT_MA:g} mA)",
                    (time_us[k_peak], current_ua[k_peak]),
                    xytext=(time_us[k_peak] + 2.0, current_ua[k_peak] * 1.15),
                    fontsize=8, va="center",
                    arrowprops={"arrowstyle": "-", "color": "0.4", "lw": 0.8})
    bottom.annotate(f"{current_ua[-1] * 1e3:.2f} nA once the ramp stops",
                    (time_us[-1], current_ua[-1]),
                    xytext=(time_us[-1] - 0.5, current_ua[k_peak] * 0.45),
                    fontsize=8, ha="right", va="center",
                    arrowprops={"arrowstyle": "-", "color": "0.4", "lw": 0.8})
    bottom.set_ylabel("current (uA)")
    bottom.set_ylim(-0.1 * current_ua[k_peak], 1.5 * current_ua[k_peak])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
        ax.set_xlim(0, time_us[-1])

    what = "supply ramp at 3.6 V per 20 us into the VDD pad through 1 ohm"
    text = waveforms.caption(what, args.run, commit, command)
    fig.suptitle("\n".join(textwrap.wrap(text, 110)), fontsize=9)
    fig.tight_layout()
    waveforms.save_png(TOOL, fig, args.out)


if __name__ == "__main__":
    main()
