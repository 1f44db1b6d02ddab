"""Figures of a model table for the model's cases

    python3 model_check.py TABLE

prints the last row's supply current, the rails at positions 0 and 9, and
the bus figures (vdd9 - vdd0)/iclamp0 and vss9/iclamp9.
"""

import sys

with open(sys.argv[1]) as stream:
    names = stream.readline().split()
    rows = [line.split() for line in stream if line.strip()]
last = dict(zip(names, map(float, rows[-1])))
print(f"supply_a = {last['isup']:.6f}")
print(f"rail0_v = {last['rail0']:.6f}")
print(f"rail9_v = {last['rail9']:.6f}")
print(f"vdd_bus_ohm = {(last['vdd9'] - last['vdd0']) / last['iclamp0']:.6f}")
print(f"vss_bus_ohm = {last['vss9'] / last['iclamp9']:.6f}")
