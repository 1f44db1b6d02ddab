"""lisca ramp plot case: a ramp.dat with two current peaks"""

import sys

# order "a": the later peak is the higher, order "b": the earlier
first, second = (1e-6, 3e-6) if sys.argv[1] == "a" else (3e-6, 1e-6)
with open("ramp.dat", "w") as stream:
    stream.write("time v(vdd9) v(vdd0) isum\n")
    for k in range(101):
        time = k * 0.1e-6
        pad = min(time / 5e-6 * 3.3, 3.3)
        far = pad - (2e-3 if 2e-6 <= time <= 3e-6 else 0.0)
        current = {20: first, 60: second, 100: 0.2e-9}.get(k, 0.5e-6)
        stream.write(f"{time:.6e} {pad:.6e} {far:.6e} {current:.6e}\n")
