I/O slice layout rules
======================

The slice is drawn (see The drawn slice, below). These rules bind its
layout, because the schematic and a capacitance-only extraction cannot see a
breach of them.

Output PMOS well contacts
-------------------------

The schematic writes the 48 output PMOS fingers as 48 single-finger
instances, and the kit's model gives each one its own well and bulk
resistance. That is what makes the up-path drop 2.3 V at 0.6 A rather than
several volts more. A capacitance-only extraction also writes 48 independent
devices, so it would agree with the schematic even if the drawn fingers
shared one n-well contacted only by a ring. You must therefore draw an ntap
strip tied to VDD beside every output PMOS finger, so that each finger has
the well contact that its model assumes, and reserve the slice area for
these strips.

Buses and straps
----------------

The bank netlist carries the bus and strap resistances below. The drawn
slice must not exceed them, taken at the kit's highest sheet resistance and
at 85 C.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and width
     - Resistance
   * - VDD bus, one 80 um pitch
     - TopMetal1, at least 12 um
     - at most 0.2 ohm (0.17 ohm at 25.5 mohm/sq)
   * - VSS bus, one 80 um pitch
     - TopMetal2, at least 30 um
     - at most 0.05 ohm (0.047 ohm at 17.7 mohm/sq)
   * - pad to output PMOS drains
     - TopMetal2, 20 um wide, at most 40 um long, with its via stack
     - at most 0.05 ohm
   * - PMOS sources and clamp drains to the VDD bus
     - TopMetal1, 22 um wide, at most 40 um long
     - at most 0.05 ohm
   * - clamp sources to the VSS bus
     - TopMetal2, 30 um wide, at most 20 um long
     - at most 0.02 ohm

The highest sheet resistances are the SG13G2 process specification's
maximum values (TopMetal1 21 mohm/sq, TopMetal2 14.5 mohm/sq) raised by
their temperature coefficients (3700 and 3800 ppm/K) to 85 C.
``layout/busres.py`` measures the drawn buses and straps at these sheets,
and the bus rows of ``signoff/io_slice.toml`` hold them to this table (see
What the checks print, below).

The drawn slice
---------------

``layout/io_slice.py`` draws the slice ``io_slice`` with klayout.db and the
kit's PCells (``nmosHV``, ``pmosHV``, ``ntap1``, ``ptap1``, ``rhigh``,
``cmim``), one instance for each schematic device, all with ng=1. ``make
layout`` writes ``build/gds/io_slice.gds`` and then runs the tap check.
The slice is 80 um by 166.8 um (13,344 um²), with the pad edge at y = 0
and the core edge at the top.

Floorplan, from the pad edge up:

- Output PMOS, y 0.9 to 71.1, in an ntap ring (VDD) inside one NWell: two
  rows of 24 fingers of 25u/0.5u, drawn in pairs whose sources face an
  ntap strip 1 um wide, so every finger has a VDD tie beside its source.
  Row 1 sends its drains down to a bar at the pad edge, row 2 up to a bar
  of its own; both send their sources and taps to the middle bar under
  the VDD bus. Fingers 1 to 4 of row 2 are the four on PGATE; the other 44
  gates are tied to the source bar through contacts on their poly strap.
- Slice clamp, y 72.5 to 95.5, in a ptap ring (VSS, x 10.8 to 76.8): one
  row of 32 fingers of 10u/0.6u, x 13.3 to 66.7, centred on the slice and
  so on the 22 um VDD strap, drains down to a bar under the VDD strap and
  sources up to a bar under the VSS strap. Both straps cover the whole
  row, so every finger reaches its bus through the same via stack, and the
  fingers at the two ends lie the same distance from the strap's axis. The
  gate strap is poly, contacted at both ends. The local inverter (pmos
  12u/0.5u with its own ntap, nmos 2u/1.2u) sits at the right end of the
  row, inside the same ring.
- Output NMOS, y 97.0 to 135.8, in a ptap ring (VSS): two rows of 24
  fingers of 10u/0.6u in pairs around a ptap strip, drains meeting at the
  middle bar under the PAD crossbar. Fingers 21 to 24 of row 2 are the four
  on NGATE; the other 44 gates are tied to VSS.
- The gate pull-down (rhigh 0.5u by 68u, straight along the slice) above
  the NMOS ring, the trigger capacitor (cap_cmim 18u by 18u, top plate
  ESD_RC) above it, and the ESD_RC bus at y 163.8.

Layers: every device column is strapped on Metal1 to Metal5, and the bars
carry the current to the top metals. TopMetal1 holds the VDD bus (y 9.0
to 63.2, edge to edge, over the PMOS), a 22 um strap that widens to 54.6
um over the clamp's drains, PAD islands and two side columns 10.1 um wide
(x 1.0 to 11.1 and 68.9 to 79.0) that take PAD past the clamp to the NMOS
drains, and the VSS islands. TopMetal2 holds the PAD plate (74.8 um wide,
from the pad edge to y 84.9) and the VSS bus (y 95.5 to 136.3, edge to
edge), with a 54.6 um strap down to the clamp's sources. ESD_RC is a 1 um
Metal2 bus edge to edge; PGATE and NGATE run on Metal3 in the side margins
and end on Metal2 at the core edge. Plates wider than 30 um have rows of 3
by 10 um slits (rule Slt.c). Ports are
labelled on their metal's pin purpose in the top cell (PAD and VSS on
TopMetal2, VDD on TopMetal1, ESD_RC, PGATE and NGATE on Metal2); ``gate``
is named on Metal1 and Metal2.

What the checks print, and the run that made each figure (all from the
drawn or extracted layout of commit a607300, run on 2026-12-23, except the
schematic figures named as such):

- ``make layout`` ends with ``layout/tapcheck.py`` (review finding W3). It
  traces PAD, VDD and VSS from their labels down to the diffusion, takes
  every PMOS or NMOS gate beside a PAD diffusion as an output gate, and
  fails unless each has a VDD ntap or a VSS ptap within 1.0 um of its
  edge. A strip sits 0.64 um from its fingers' gates; with a strip missing
  the nearest other tie is the next pair's strip at 2.2 um or the ring at
  2.3 um, so 1.0 um accepts only a strip beside the finger. It printed
  ``output PMOS gates: 48, with a VDD ntap within 1 um: 48`` and the same
  for the 48 NMOS gates with VSS ptaps.
- ``make busres`` (and the sign-off's bench ``busres``) runs
  ``layout/busres.py`` (review finding S2). It integrates length over width
  along each bus and strap, at the highest sheet resistance of the SG13G2
  process specification (section 2.13: TopMetal1 21 mohm/sq, TopMetal2
  14.5 mohm/sq at 27 C, TC1 3700 and 3800 ppm/K), raised to 85 C (25.51
  and 17.70 mohm/sq), with each piece narrowed by the section's largest
  line width loss (0.30 and 0.34 um). The bus is the part of the net
  between its extents at the two slice edges; a strap runs from the bus
  (or the pad edge) to its farthest via. It printed ``vdd_bus_ohm =
  0.03984``, ``vss_bus_ohm = 0.03617``, ``pad_strap_ohm = 0.02102``,
  ``vdd_strap_ohm = 0.01261`` and ``vss_strap_ohm = 0.00150``, against the
  bank's 0.2, 0.05, 0.05, 0.05 and 0.02 ohm. The PAD strap is taken to the
  farthest TopVia2 under the plate, which feeds the NMOS side columns, so
  it overstates the path to the PMOS drains.
- ``signoff run signoff/io_slice.toml -j 2`` (35 s) ended ``SIGNOFF
  PASS``: DRC (no violation), LVS (132 devices and 6 ports match, 13,344
  um²), extraction (1825 fF of wiring), the row ``slice_pulse``, the five
  bus rows and the fault ``slice_clamp_drain_open``, which LVS catches
  (the 16 cut-off clamp drains come out as 9 nets of their own). On the
  extracted slice ``benches/slice_pulse.sp`` gave 4.78 and 5.18 V at tt,
  5.04 and 5.44 V at slow_cold, 4.56 and 4.95 V at fast_hot (-20 and
  85 C), against the 6.0 V limit; the worst, 5.438 V at slow_cold and
  85 C, drives 162 mA into the pad and lifts VDD to 4.24 V. ``signoff sim
  signoff/io_slice.toml pulse --schematic`` gave the same figures within
  2 mV on the schematic (5.440 V at slow_cold and 85 C).

.. figure:: io_slice_layout.png

   The drawn slice (``build/gds/io_slice.gds`` of commit a607300), from
   ``make layout-png``: active, poly, Metal1, NWell, MIM, TopMetal1 and
   TopMetal2 (hatched), with the port labels. Pad edge at the bottom.
