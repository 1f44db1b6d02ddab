"""lisca pulse plot case: a slice_pulse.dat with set peaks"""

PEAKS = {"v(pad)": (50, 5.5), "v(vdd)": (60, 4.0), "v(xslice.gate)": (70, 3.9)}

with open("slice_pulse.dat", "w") as stream:
    stream.write("time v(pad) v(vdd) v(xslice.gate) i(vsrc)\n")
    for k in range(201):
        values = [peak if k == index else 1.0 for index, peak in PEAKS.values()]
        # the source's current flows into the pad, so ngspice prints it negative
        current = -0.16 if k == 80 else (0.3 if k == 190 else -0.1)
        stream.write(f"{k * 1e-9:.6e} " + " ".join(f"{v:.6e}" for v in values)
                     + f" {current:.6e}\n")
