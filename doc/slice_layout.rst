I/O slice layout rules
======================

The slice is not drawn yet. These rules bind its layout, because the
schematic and a capacitance-only extraction cannot see a breach of them.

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
their temperature coefficients (3700 and 3800 ppm/K) to 85 C. No check of
the drawn widths exists yet; it stands in ``signoff/pending`` as
``io_slice_bus_resistance``.
