Design notes
============

Each note records a design failure met while building lisca, with its cause
and its fix.

Strap resistors shorted by node names
-------------------------------------

The first bank netlist named the slice's own pad node ``pad1`` beside the
bank port ``PAD1``, with the pad strap between them. ngspice folds node names
to lower case, so both ends of every strap were one node and the straps
carried nothing. This was seen on reading the netlist before its first run.
The slice-side nodes are now ``padi1`` to ``padi8``, ``vdds1`` to ``vdds8``
and ``vsss1`` to ``vsss8``, which differ from every port name.

Power clamp on during a slow ramp at fast, hot corners
------------------------------------------------------

A hand run of the ramp bench on the schematic at fast transistors, 85 C,
wcs passives and 3.0 V gave a peak clamp current of 4.85 mA against the 1 mA limit, while
the three sign-off corners all read about 0.44 uA. Below a rail of about
0.7 V, ESD_RC lags the rail by 0.27 to 0.41 V and the power clamp's first
inverter has no gain, so its output ``n1`` sat near 0.39 V. The skewed
second stage read that as high, and the 120 um last-stage PMOS drove both
power clamp gates to 0.63 to 0.69 V, which the 50 kohm gate pull-down
cannot hold. The slice gates stayed at 9 mV, because their single inverter
is not skewed this way. A 200 kohm rhigh from ``n1`` to VSS now holds the
first stage's output low there, and the same run reads 0.44 uA. It draws
nothing at rest, where ``n1`` is low. Weakening the second stage's NMOS
instead made it worse (5.43 mA). The cost is about 8% of hold time at tt
(923.9 ns to 849.7 ns at 27 C, from hand runs of the hold deck on the
schematic).

HBM current probe that wrote no waveform
----------------------------------------

The zap deck first saved the tester's current as ``i(xhbm.lhbm)``. ngspice
names an inductor inside a subcircuit ``l.xhbm.lhbm``, so the ``wrdata``
line failed and no waveform file was written, while the figures printed
normally and ngspice exited 0. The probe is now ``i(l.xhbm.lhbm)``, and the
plot script fails when its input file is missing.

Power clamps chatter at time-out
--------------------------------

This failure is open. In the hold bench (hand runs on the schematic at tt
and 27 C) the clamps hold the rails at about
1.5 to 1.7 V until the trigger times out. Then the power clamps go into a
relaxation oscillation from about 0.9 to 2.5 us at a period of 15 to 20 ns,
with the rail swinging between about 1.4 and 3.5 V before it settles at
5 V. Each time a power clamp lets go, the slices cannot carry the 0.3 A at
the same rail, so the rail jumps within a few nanoseconds (10 ohm against
the 200 pF chip capacitance), ESD_RC lags it, and the high gain of the
three-inverter buffer fires the clamp again. Every row still holds: the
gates are off long before the last 2 us, where ``gate_late_max`` is read.
The chatter costs time, though: about 20,000 of a hold run's 22,000 time
points fall in it, so one hold run takes 6 to 7 CPU minutes.

Hand runs of the bank's schematic with other power-clamp buffers gave these
results:

- A weaker last-stage NMOS (1u/4u) only shortened the chatter, because the
  120 um PMOS still fired in bursts.
- A weaker slice inverter NMOS moved the slice trip point and slowed the
  release, which puts ``gate_late_max`` at risk.
- A 0.3 pF capacitor from ``n2`` to the clamp gate left it oscillating.
- One inverter in place of the three, built from five of the slice's
  inverter fingers in parallel (12u/0.5u and 5u/0.6u each), removed the
  chatter (no rail reversal above 50 mV). The hold time rose from 850 ns to
  1102 ns at tt and 27 C and from 724 ns to 940 ns at fast transistors,
  bcs passives and 85 C. The zap, ramp, step and leakage figures moved by
  under 2%, and one hold run fell from 395 s to 24 s.

The specification calls for a three-inverter buffer in each power pad, so
the landed circuit keeps it. The single-stage trigger is an architecture
change that needs its own review before it replaces the buffer. It stands
in ``signoff/pending`` as ``power_clamp_release``.

Figures printed from a missing trace
------------------------------------

The first zap, ramp and step decks read each clamp replica and gate in its
own ``let`` line. Known-answer cases with one trace left out showed that
ngspice only prints ``RHS invalid`` there and keeps the variable's previous
value, so the figure came out as a plausible number (a ramp sum of five
clamps, a density taken from the previous clamp). Each trace is now first set
to a scalar and then read; a trace that is still a scalar counts as lost,
and any lost trace makes the figure print ``failed``. The cases
``zap_no_replica``, ``ramp_no_replica``, ``step_no_gate`` and
``step_no_trigger`` cover it.

Hold runs near the bench time-out
---------------------------------

The hold bench was first given 10 minutes a run. In the sign-off run on the
schematic (commit 6069d61), the run at slow_cold and -20 C took 595 s, because of the chatter
after time-out, and would have failed on any slower machine. Every bench now
has 30 minutes.

Slice layout: plates wider than 30 um
-------------------------------------

The first drawn slice had a 54 um TopMetal1 VDD bus over the PMOS, a 75 by
85 um TopMetal2 PAD plate and a 61 um TopMetal2 VSS bus, and the kit's
deck refused all three (Slt.c: no metal wider than 30 um without a slit).
The plates now have rows of 3 by 10 um holes, placed clear of the top
vias, and the VSS bus ends above the NMOS (40.8 um with one row of slits)
with a narrow TopMetal2 tab to the capacitor. The bus measurement counts
the holes: the VDD bus is 0.040 ohm a pitch against 0.038 for the same bus
without them (by hand), still far under 0.2.

Slice layout: pSD notch between PMOS pairs
-------------------------------------------

Each pmosHV PCell draws its own pSD 0.18 um beyond its active area, so the
0.4 um gap between the drains of two PMOS pairs left a 0.04 um pSD notch
(pSD.b, 0.31 um). One pSD rectangle now covers each drain gap.

Slice pulse at slow transistors and 85 C
----------------------------------------

``benches/slice_pulse.sp`` drives 150 mA for 100 ns into one unpowered
slice, from a 50 ohm source of 13.5 V open circuit (150 mA at the 6.0 V
limit). On the extracted slice (commit 2f790bf) the pad peaked at 6.035 V
at slow_cold and 85 C (ss, wcs passives), and at 5.05 to 5.74 V at the
other five points. Hand runs of the deck on the schematic gave 6.037 V
there, and 6.046 V with an ideal 150 mA source in place of the 50 ohm one, so the miss belongs to the circuit, not to the layout or
to the source's form: the 240 um slice clamp alone at 150 mA lets VDD rise
to 4.87 V, and the output PMOS up-path adds 1.2 V. Not fixed: a wider
slice clamp, a stronger up-path or a lower pulse current are design
choices for the circuit's owner. The row fails in
``signoff/io_slice.toml`` until one is made or the row is listed as
pending.
