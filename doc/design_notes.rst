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

In the hold bench (hand runs on the schematic at tt and 27 C, commit
4fdd445) the clamps held the rails at about 1.5 to 1.7 V until the trigger
timed out. Then the power clamps went into a relaxation oscillation from
about 0.9 to 2.5 us at a period of 15 to 20 ns, with the rail swinging
between about 1.4 and 3.5 V, and every one of the ten gates rose back above
half its rail 47 to 211 times. Each time a power clamp let go, the rail
jumped within a few nanoseconds (10 ohm against the 200 pF chip
capacitance), ESD_RC lagged it, and the high gain of the three-inverter
buffer fired the clamp again. About 20,000 of a hold run's 22,000 time
points fell in the chatter, so one hold run took 6 to 10 CPU minutes.

Earlier hand runs with other power-clamp buffers (a weaker last-stage NMOS
of 1u/4u, a weaker slice inverter NMOS, 0.3 pF from ``n2`` to the clamp
gate) only shortened the chatter or left it oscillating. One inverter in
place of the three removed it, but the power pads keep their three-inverter
buffer.

The fix is a release latch in each power pad: an NMOS (2u/0.6u) from ``n1``
to VSS, gated by ``n2``. Once the buffer has released, ``n2`` is high and
the latch holds ``n1`` low against the rail's jump. A falling ESD_RC
overpowers it through the first-stage PMOS, and at an unpowered start
``n2`` is low, so the latch is off. Hand runs of the hold deck on the
schematic at tt and 27 C, with the output NMOS of commit 9e050e0, gave
these figures (``gate_refires`` counts every rise above half the rail after
a gate's first fall):

.. list-table::
   :header-rows: 1

   * - Circuit
     - ``hold_ns``
     - ``gate_refires``
     - Run time
   * - no latch (commit 9e050e0)
     - 849.7
     - 985
     - about 10 min
   * - latch 2u/0.6u
     - 827.8
     - 4
     - 34 s
   * - latch 8u/0.6u
     - 828.8
     - 4
     - 32 s
   * - latch 2u/0.6u, slice inverter NMOS 2u/0.6u
     - 825.4
     - 1
     - 37 s
   * - latch 2u/0.6u, slice inverter PMOS 24u/0.5u
     - 816.1
     - 1
     - 36 s
   * - latch 2u/0.6u, slice inverter NMOS 1u/0.6u
     - 824.1
     - 0
     - 36 s
   * - latch 2u/0.6u, slice inverter NMOS 2u/1.2u
     - 825.4
     - 0
     - 33 s

The latch alone left four re-fires. The VSS pad's clamp released at
828 ns, but the VDD pad's clamp, whose rail is the highest because the
supply enters there, released only at 1383 ns, after the slice gates next
to the VSS pad had fallen below half their rails. Its release lifted four of
them back above half. The power pads must therefore release before any
slice gate falls. The slice inverter's NMOS is now 2u/1.2u, which moves the
slice's trip point up and leaves the VDD pad's clamp about 700 ns ahead of
the first slice gate at tt and 27 C. It has four times the gate area of the
1u/0.6u device, and so half its threshold mismatch. With these two changes
``signoff sim signoff/lisca.toml hold --samples 0`` on the schematic gave no
re-fire at any of the three corners at -20 and 85 C.

The 20 mismatch samples at tt then stopped twice with 'timestep too
small' at 1.51 us, on node ``vdd9``, as the VDD pad's 1200 um clamp
snapped off through its 20 um last-stage NMOS. With that NMOS at 4u/0.6u
the clamp lets go over a few nanoseconds, and the same sample (seed 4)
ran to the end with no re-fire (1025.1 ns, hand run of the sign-off's own
deck). The 100 samples of ``make mismatch`` at tt and 27 C (commit
7841698) then stopped once more in the same way, at sample 89 (seed 89,
1.58 us, node ``vdd9``). Hand runs of that sample's own deck with
``gmin=1e-10`` or ``maxord=2`` added to its options stopped at the same
point, while a last-stage NMOS of 2u/0.6u ran it to the end (1033.5 ns, no
re-fire). The NMOS is now 2u/0.6u.

The next run of ``make mismatch`` (commit f53638c)
lost 9 of the 20 samples at fast_hot and -20 C: the VSS pad's clamp gate
never rose above 0.9 of its rail, so no hold time came out. During the
10 ns supply edge ``n2`` follows the rail through the second-stage PMOS
until ``n1`` rises, and in those samples the 2u/0.6u latch won that race,
held ``n1`` low and kept the clamp off for the whole run. The smaller
last-stage NMOS had made the race closer, because it loads ``n2`` less.
Hand runs of sample 3's own deck gave:

.. list-table::
   :header-rows: 1

   * - Power-pad buffer
     - ``hold_ns``
     - ``gate_refires``
   * - latch 2u/0.6u, first-stage PMOS 4u/0.5u
     - no figure (clamp 0 never fires)
     - no figure
   * - latch 1u/4u
     - 785.1
     - 1 (VDD pad)
   * - latch 2u/0.6u in series with an NMOS gated by ESD_RC
     - 835.2
     - 3 (both power pads)
   * - first-stage PMOS 8u/0.5u
     - 862.5
     - 2 (slices, after the VDD pad released late)
   * - first-stage PMOS 6u/0.5u
     - 829.6
     - 1 (a slice)
   * - latch 2u/1.2u
     - 782.0
     - 0

The latch is now 2u/1.2u, half as strong. With it all 100 samples at tt
and 27 C and all 20 at fast_hot and -20 C gave a figure and no re-fire
(``runs/mismatch.md``, commit a7a45a3), and in hand runs of the zap on
pad 1 at fast_hot and slow_cold, -20 C, both power-pad clamp gates passed
1.4 V within 3 ns.

Hold time margin
----------------

With the release latch the least hold time was 630.6 ns at fast_hot and
-20 C (``signoff sim``, schematic), 5% over the 600 ns limit before
mismatch. The VSS pad's clamp releases first, so its trigger sets the
figure. Lengthening R1 in each power pad from 960 um to 1100 um and
1200 um gave 719.9 and 783.7 ns at that point (hand runs, schematic). R1 is
now 1200 um, about 300 kohm. The longer time constant makes ESD_RC lag a
supply ramp by about 25% more; the ramp at fast transistors, 85 C, wcs
passives and 3.0 V still read 0.44 uA (hand run, schematic), and the step
bench at fast_hot 28 mV.

Slow release of the slices
--------------------------

Once both power pads have let go, the slices hold the rail alone, and the
rail climbs only as fast as ESD_RC lets their gates fall. With the slice's
later trip this takes several microseconds. At the crossing of fast
transistors, 85 C, wcs passives (``runs/crossings.md``, extracted slice,
commit 25186a0) the last slice gate fell below half its rail at 5.2 us and
``gate_late_max``, read over the last 2 us of the 10 us run, was 0.249 V
against the 0.3 V limit. That is the thinnest margin of any row. Every
corner of the sign-off reads under 0.05 V.

Negative zap through four NMOS fingers
--------------------------------------

A -1 kV zap of pad 1 or pad 8 to the VSS pad read -24.5 V at the pad,
because the drain junctions of the four output NMOS fingers were its only
path and their well and bulk resistance scales as ng/W. The output NMOS is
now 48 single-finger instances of 10 um, 44 of them held off by VSS.
``benches/zap_negative.sp`` reads 4.10 V from the local VSS to pad 1 at tt
and 27 C (hand run, schematic), and at most 4.45 V at slow_cold and 85 C
(``signoff sim``, schematic).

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
to 4.87 V, and the output PMOS up-path adds 1.2 V. The slice clamp is now
32 fingers (320 um, commit a09dcd2), drawn as one row of 32 centred on the
slice (commit a607300). ``signoff run signoff/io_slice.toml`` on that
layout read 5.438 V at slow_cold and 85 C on the extracted slice, with VDD
at 4.24 V, and at most 5.18 V at the other five points; ``signoff sim
signoff/io_slice.toml pulse --schematic`` read 5.440 V there on the
schematic. The row is met.

Slice layout: Metal1 notch at the clamp ring's corners
------------------------------------------------------

Widening the slice clamp's ptap ring to 66 um for 32 fingers made the
kit's DRC deck report four M1.b gaps (0.14 um against 0.18 um), one at
each corner of the ring. The ptap1 PCell stops its Metal1 short of a
strip's ends by an amount that follows its length: 0.18 um for the old
49.92 um bottom and top strips, 0.06 um for the new 63.96 um ones. With
the sides' Metal1 0.08 um in from their inner edge, the corners left
0.26 um before and 0.14 um now. Each tap ring now has a Metal1 patch over
each corner that joins the two strips' Metal1.

Model: clamps and rails swinging from step to step
--------------------------------------------------

The first cut of ``model/lisca_model.sv`` set each clamp gate from its
buffer's curve at the rails of the step before. On a synthetic parameter
file with every gate held at its rail (``tests/cases/model_files.py
rail``), the supply current read 0.123 A against the known 0.281 A, and
every gate crossed half its rail on every step: a diode-connected clamp's
gate follows its rail with no delay, and taken a step late it turns the
clamp fully on and off in turn. The gate of a step is now ``ga + gb v`` in
its local rail ``v``, solved with the rails: the case reads 0.281379 A.
With the fitted slice curves at tt the slices then swung after the power
pads let go (about 500 re-fires each), because the curve's steep part in
``x = V_rc / v`` was still taken a step late; the target is now taken to
first order in ``x`` as well (``doc/model.rst``, Gates), and no gate
re-fires.

Model: the power pad's release stalled at half the rail
-------------------------------------------------------

With fitted curves at tt the model's hold time read 1245 ns against the
transistors' 1025 ns (+21%). The power pad's fired curve drops from the
rail to VSS between two ``x`` points of its table, about 0.455 and 0.46 at
a 1.4 V rail. Latching at half the rail let the gate sit on the
interpolated slope: as it fell, the clamp let the rail rise, ``x`` fell
back, and the gate crept down over about 150 ns, where the transistors'
buffer, which is regenerative, snaps in 17 ns. The model now latches as
soon as the fired curve leaves the rail (below 0.9) and lets go as soon as
the latched curve leaves VSS (above 0.1): 1088 ns, +6.2%.

Model: ESD_RC started late
--------------------------

The transistors' ESD_RC stood at 0.067 V 10 ns into the hold test at tt,
where the model's stood near 0.01 V; from there both rose at 0.47 mV/ns,
so the model read about 100 ns late (+6%). The rail's edge couples only
1.2% of itself onto ESD_RC (the fit's ``crail`` benches: 8 fF a power
clamp, 18 fF a slice). The rest is the VSS bus: the 0.33 A of the held
test lifts each slice's VSS by up to about 0.07 V, and ESD_RC's capacitors,
tied to those local VSS nodes, carry it up with them, where the model had
them on the VSS pad. The model now ties each block's ESD_RC capacitance to
its own local VSS, and the fitted part to its local VDD: ESD_RC reads
0.069 V at 10 ns, 0.135 V at 100 ns and 0.657 V at 1000 ns against the
transistors' 0.067, 0.137 and 0.653 V, and the hold time 1000 ns against
1025 ns (-2.4%), at tt on the extracted slice.

Model bench: the power clamp's lag bench stopped under the trigger fault
------------------------------------------------------------------------

The first whole CI run with the model (commit cc32c8c) passed every row,
but the trigger resistor fault's model entry found no value: with R1 at a
quarter of its length, the power clamp's lag bench stopped at tt with
'timestep too small' 1.3 ns into its first 1 ns step of ESD_RC, as the
1200 um clamp snapped on, so the model bench failed at every corner. A
maximum step of 0.5 ns cured the fault's run but made the nominal tt run
stop instead; a 5 ns edge runs at all three corners, with and without the
fault, in hand runs of the bench on the sign-off's corner headers. The
lag's fit drives its target along the bench's own ESD_RC waveform, so the
slower edge is taken into account: the model's hold time at tt is
1000.02 ns against 1000.21 ns before.

Model: a long comment line in the parameter file
------------------------------------------------

The second whole CI run (commit fb9d584) passed every row, but the trigger
resistor fault's model entry still found no value: in the fault's copy,
under a long temporary path, the fit's first comment line ran past the 400
characters that the model read of a comment, and the model took the rest
of the line for entries ('unknown entry'). The model now reads a comment
to its line's end in pieces, and the model cases' synthetic files begin
with a comment of 1404 characters, on which the model before the fix stops.
Run on the fault's own parameter file from that CI run, the model gives a
hold time of 254 ns at tt, under the 600 ns of ``model_hold_ns``.

Powered zap: the power clamps stay off
--------------------------------------

The first runs of the powered zap bench (``signoff sim signoff/lisca.toml
zap_powered --corner tt --schematic``, commit 785c6bd, schematic) read a
buffer voltage of 7.36 V at -20 C and 7.34 V at 85 C on pad 1, against the
6.0 V of ``vbuf_powered``; pad 8 reads 6.93 and 6.84 V. In the pad 1 run at
27 C (``make plot-powered``, commit 518499f) the VSS pad's power clamp gate
rises to 0.13 V only, the slice 1 clamp gate to 1.49 V for some 10 ns,
ESD_RC at slice 1 stays within 80 mV of 3.3 V, and the zap current, 0.61 A
at its peak, returns into the supply through the 1 ohm and 10 nH, which
lift VDD at slice 1 to 5.4 V. The unpowered zap reads 4.4 V on the same
pad.

Cause: on a powered chip ESD_RC sits at the rail, so every clamp's buffer
sees only the rail's rise above ESD_RC. A slice's inverter, with its weak
NMOS held on by ESD_RC, trips about 1.6 V above it, and the power pads'
first stage later still; by then the 200 pF of chip capacitance has let
the rail climb at about 0.5 V/ns, and the output PMOS up-path adds 1.3 to
1.6 V on top. Removing the power pads' release latch changes nothing
(7.36 V). Fix: a detector in each power clamp, described next.

Powered zap: the detector and its attempts
------------------------------------------

Each power clamp now holds a PMOS ``XMD`` whose gate is ESD_RC and whose
source is the pad's rail, so it sees the rail above ESD_RC directly, at
about one threshold, through a resistor ``XRD`` and a tapered buffer. Its
output pulls the whole ESD_RC bus low through ``XMK``, so every clamp
turns on as in an unpowered zap. The figures below are hand runs of a copy of
``benches/zap_powered.sp`` on pad 1 at tt, 27 C, schematic (scratch deck,
one run each), unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pad 1
     - What it showed
   * - 1: detector 20u/0.5u into 100k, its node AC-coupled (1 pF, 100k) to
       a 20u pull-down of ESD_RC
     - 6.78 V
     - the detector node takes about 2 ns to rise; ESD_RC falls 3 ns after
       the zap, the rail is at 5.1 V by then
   * - 2: a two-inverter buffer between the detector and a 100u pull-down,
       2 pF coupling
     - 6.46 V
     - faster, but ESD_RC still falls 2.5 ns after the zap
   * - 3: detector 40u into 50k, buffer 80u, 200u pull-down, 3.75 pF
     - 6.33 V
     - the power clamps' own three stages now come last
   * - 4: ``XMKB`` pulls n2 low, a four-stage tapered buffer, detector 80u
       into 25k
     - 6.08 V
     - the power clamps turn on 0.3 ns before the slices; the detector's
       own rise near its threshold is the limit left
   * - 5: attempt 4 at every corner (``signoff sim ... zap_powered
       --schematic``, commit 157e1da's parent with attempt 4)
     - 6.02 to 6.20 V
     - at fast_hot, 85 C, the bank stays on after the zap (626 uA at the
       end, ``hold_release`` 1.07 V): the coupled pull-down re-fires each
       time the detector crosses its threshold while ESD_RC creeps up to a
       drooped rail
   * - 6: a NOR of the detector and a delayed copy drives the pull-down
     - 6.14 V
     - at fast_hot, 85 C, the transient stops with 'timestep too small' at
       the firing
   * - 7: a lock-out node forces the buffer low once it has charged
     - 6.14 V
     - the lock-out fights the buffer's 6 um PMOS: 2.4 mA until the
       detector falls, which fails ``isup_after_ua``
   * - 8: a lock-out timer that, once tripped, pulls ESD_RC up to the rail
       (adopted)
     - 6.18 V
     - every clamp lets go about 1 us after the zap; the supply draws
       9 nA over the last microsecond at tt and 0.8 uA at fast_hot, 85 C;
       the slices no longer linger in the hold test
   * - 9: attempt 8 with the lock-out inverter latched
     - stopped
     - 'timestep too small' at the firing at fast_hot, 85 C, and steps of
       femtoseconds at the release at tt, so the latch is left out

In attempt 8 the release comes in two steps at tt: the power clamps let
go when the lock-out trips, the rail jumps from 1.85 to 2.5 V, which
moves the lock-out inverter's trip above its input again, and the slices
follow over 0.35 us as ESD_RC rises. No gate rises again after falling.

Powered zap: runs that stopped at the firing or at the operating point
-----------------------------------------------------------------------

With attempt 8 drawn with a 200 um ESD_RC pull-down and a 20 um n2
pull-down, ``signoff sim signoff/lisca.toml zap_powered --schematic`` (all
corners) stopped with 'timestep too small' about 2.5 ns after the zap,
at the firing, on pad 8 at fast_hot and 85 C, and the operating point
failed (gmin stepping, source stepping and the transient operating point
in turn) for pad 1 at fast_hot and tt, -20 C. The figures that did come
out read 6.0 to 6.3 V. Cause: the pull-downs switched the power clamps'
1200 um NMOS on within tens of picoseconds against the supply's 10 nH, a
step that Newton's method could not follow at reltol 1e-4, and at -20 C
the transient operating point, which switches the supplies on at once,
fires the detector the same way. Tried, on copies of the bench's own
deck at fast_hot, 85 C and tt, 85 C, pad 8 (run by hand from the sign-off
run's folder): removing the release PMOS (no change), a stronger lock-out
inverter (one pad of two), gmin 1e-10 (no change), ITL4 100 (no change),
reltol 1e-3 (passes there, but stops other corners at the operating
point), the ESD_RC pull-down at 100 um (passes at fast_hot, not at tt on
pad 8) and no n2 pull-down (passes). Fix: the ESD_RC pull-down is 100 um,
the n2 pull-down is left out, and the bench finds its operating point,
where Newton's method fails, by a transient that ramps the supplies over
20 us (``optran``), which keeps every clamp off as the ramp bench does.

The detector's threshold is set against the 450 mV step of
``step_margin``: 0.57 V at ff, 85 C, 0.69 V at tt and 0.80 V at ss,
-20 C (static, power clamp alone, scratch deck). A lower threshold would
fire the clamps a little earlier in a zap, but leave the step no margin
at ff and 85 C. What remains between the rail's climb and the clamps'
turn-on is about 0.8 ns: the detector's own rise near its threshold and
the slices' inverters, which are drawn and were not changed.

CDM: the buffer voltage far above 6.0 V at 125 and 250 V
---------------------------------------------------------

A field-induced CDM discharge of pad 1 or pad 8 (``benches/cdm.sp``, the
tester ``cdm_tester`` of ``benches/env.spice``) reads, at tt on the
schematic (``signoff sim signoff/lisca.toml cdm --corner tt --schematic``,
commit 817365f): ``cdm_vbuf_125`` 7.63 V at -20 C and 8.09 V at 85 C,
``cdm_vbuf`` 12.50 and 12.70 V, ``cdm_rail`` 4.41 and 4.61 V, and
``cdm_jd`` 6.27 and 5.80 mA/um, against 6.0 V; on the extracted slice
(the same command without ``--schematic``, commit 9ab58bd) 7.58 and 8.03 V,
12.90 and 12.77 V, 4.40 and 4.59 V, and 6.59 and 5.88 mA/um. The discharge lasts about
a nanosecond: charged positive, the pad falls 12.4 V below its local VSS
at 250 V; charged negative, it rises 10.3 V above it and 6.8 V above its
local VDD while the rail reaches 4.5 V and the slice clamp's gate only
2.6 V, 0.4 ns after the rail's peak (``doc/cdm_pad1.png``). Pads 1 and 8
read alike, because the bank is symmetric about its middle. On the
extracted slice at tt, 27 C (``make cdm``, ``runs/cdm.md``, run on commit
48d0f3f), the buffer voltage reads 7.79 V at +125 V, 12.85 V at +250 V and
19.1 V at +500 V, 5.72, 10.27 and 17.8 V charged negative, and the rail
4.48 V at -250 V and 7.26 V at -500 V; no level meets 6.0 V. One deck of
eight discharges takes about 6 to 8 minutes on one core (signoff sim, 10.2
minutes for the record's twelve).

The tester. The standard's discharge head is a series circuit of pogo
inductance, arc and contact resistance and the 1 ohm current disc
(ANSI/ESDA/JEDEC JS-002, the simplified CDM tester electrical schematic;
"A Circuit Model for the Charged Device Model Spark", In Compliance
Magazine, February 2025, Figure 1). Its values were fitted, 3 nH and
73 + 1 ohm, so that the standard's small verification module (6.8 pF) at
500 V gives 5.77 A and 0.46 ns at half height (``cdm_small_500.case``);
250 V gives 2.88 A and -500 V -5.77 A. The targets, 5.75 A within 15%
and 0.25 to 0.60 ns for the small module at test condition TC500, are
the standard's waveform figures as recalled: the stored public material
searched here holds the standard's table of contents but not its waveform
table, so they are not checked against a copy. The fit is overdamped (no
undershoot), and if the table's figures are those of a 1 GHz oscilloscope,
the true current is higher: by a hand calculation of the series circuit
(not a simulation of the bench), a 1 GHz single-pole filter on a 3 nH,
50 ohm head reads 5.5 A of a true 7.8 A. The chip's 5 pF and its junction drops of a
few volts change little against 73 ohm: the tester's peak into pad 1 is
1.31 A at +125 V, 1.34 A at -125 V, 2.66 A at +250 V and 2.69 A at -250 V
(hand run of ``benches/cdm.sp`` at tt, 27 C, schematic, in
``build/cdm-tt``, commit 817365f; ``cdm_ipeak``). The review's estimate
of 5.7 A at 250 V took a 25 ohm head; this calibration gives half of it.

Per finger (``benches/cdm_finger.sp``, DC, tt, 27 C, run by hand in
``build/cdm-finger``, commit 817365f, model figures of the kit's devices):

.. list-table::
   :header-rows: 1

   * - Finger, pad as the source
     - at 2 V
     - at 4 V
     - at 6 V
     - junction alone at 6 V
   * - output NMOS 10u/0.6u, gate on VSS, pad below VSS
     -
     - 12.5 mA
     - 20.5 mA (2.05 mA/um)
     - 10.0 mA
   * - output PMOS 25u/0.5u, gate on VDD, pad above VDD
     - 9.8 mA
     - 28.5 mA
     - 48.7 mA (1.95 mA/um)
     - 34.6 mA

The budget, path by path, for 6.0 V:

- Charged positive, the current leaves the pad through the output NMOS
  alone: the channel of each held-off finger conducts with the pad as its
  source, and its drain junction is forward. At 6.0 V a finger takes
  20.5 mA, so 1.31 A at 125 V needs 64 fingers and 2.66 A at 250 V needs
  130, at 2.05 mA/um. The 48 fingers take 38.8 um of the slice's height
  (0.81 um a finger in rows of 24): 64 fingers cost 12.9 um more (slice
  179.7 um), 130 cost 66.3 um more (233 um, over the 200 um allowed). The
  33.2 um left below 200 um buys 41 fingers, 89 in all: 1.82 A at 6.0 V,
  about 171 V. Today the 48 fingers run at 6.0 mA/um at 250 V.
- Charged negative, the current enters VDD through the output PMOS (its
  channel with the pad as source, and its drain junction) and must cross
  the rail to VSS. The buffer voltage is then the PMOS drop plus the rail.
  At 250 V the rail alone reads 4.5 V: the 1.25 nC of a 5 pF chip at
  250 V would lift the 200 pF of chip capacitance by 6.25 V, and the
  clamps, whose gates rise behind the rail through the slice inverters,
  take about 0.1 A each within the nanosecond. With the rail at 2 V, the
  PMOS may drop 4 V, 28.5 mA a finger: 95 fingers for 2.69 A, 69 um more
  height (1.46 um a finger, 48 in 70.2 um), and clamps that hold the rail at 2 V under 2.7 A within the
  nanosecond, where the slice clamps today carry about 0.1 A each with
  their gates at 2.6 V. At 125 V the 48 PMOS fingers' drop peaks at
  4.0 V and the rail at 2.6 V, a little later, and PAD to VSS at 5.75 V.

What the kit's junction model sets and what the circuit sets: the
per-finger figures above are the kit's, and their junction part (10.0 of
20.5 mA in the NMOS, 34.6 of 48.7 mA in the PMOS, at 6 V) does not move
with the circuit. The circuit sets the number of fingers and whether
their channels conduct (a held-off gate on its own rail turns the channel
on with the pad as source), the rail, through the chip capacitance and
how fast the clamp gates follow it, and the tester's current, which the
head's 73 ohm holds nearly independent of the chip.

Three attempts, each a copy of ``cells/io_slice.spice`` in a scratch
folder (the committed slice and its layout unchanged), run by hand with
``benches/cdm.sp`` on pad 1 alone at tt, 27 C, on the schematic (the deck
of commit 817365f, pads being alike):

.. list-table::
   :header-rows: 1

   * - Circuit
     - +125 V
     - -125 V
     - +250 V
     - -250 V
     - rail at -250 V
     - ``cdm_jd`` at 250 V
   * - committed slice (48 output NMOS)
     - 7.74 V
     - 5.75 V
     - 12.52 V
     - 10.32 V
     - 4.50 V
     - 6.00 mA/um
   * - 1: 41 more held-off NMOS fingers (89), 33.2 um more height
     - 4.81 V
     - 5.74 V
     - 8.61 V
     - 10.31 V
     - 4.49 V
     - 3.05 mA/um
   * - 2: as 1, the 85 held-off NMOS gates coupled to PAD (cap_cmim
       26 um by 26 um, rhigh 19 kohm to VSS)
     - 7.91 V
     - 4.96 V
     - stopped at 0.18 ns
     - 7.37 V
     - 3.30 V
     - failed
   * - 3: as 1, the slice clamp's gate coupled to VDD (cap_cmim 26 um by
       26 um)
     - 4.81 V
     - 5.70 V
     - 8.61 V
     - 10.06 V
     - 3.94 V
     - 3.05 mA/um

Attempt 1 moves the positive charge as the budget says (4.81 V at 125 V,
8.61 V at 250 V): that figure is the circuit's, through the finger count.
Attempt 2 lets the coupled NMOS carry the negative charge straight to VSS
(7.37 V at -250 V), but the same gates follow a falling pad down and shut
the channels that carry the positive charge (7.91 V at +125 V), and its
+250 V run stopped with 'timestep too small' at the clamp gate. Attempt 3
lifts the clamp gate from 2.6 to 2.8 V and lowers the rail by 0.55 V; the
slice clamp still carries only 0.11 A. Attempt 1 is the one to adopt:
with it the 125 V figures read 4.81 V and 5.74 V at 27 C, so
``cdm_vbuf_125`` can be met, at 33.2 um of height (the slice at 200 um;
a full extra row of 24 fingers, 72 in all, costs 19.4 um and by the
budget reads about 5.4 V at +125 V, not simulated). The negative charge at
125 V is then the thinner figure: 5.73 to 5.80 V from -20 to 85 C on the
committed slice, and attempt 1 leaves it (5.74 against 5.75 V at 27 C),
since it is the PMOS's and the rail's. 250 V is
out of reach in 200 um on both paths, so ``cdm_vbuf`` stays in
``signoff/pending`` with the best figure of the attempts and this budget;
``cdm_rail`` (4.6 V) is met.

Attempt 1 as drawn (commit eb9e345). The floorplan adds output NMOS in
whole rows of 24, and two rows with their drain bar and a second source
bar cost 31.6 um, so the slice holds four rows, 96 fingers (48 more, 92
held off), at 198.4 um, rather than the budget's 89 at 0.81 um a finger.
By the budget they take 1.97 A at 6.0 V, about 185 V (not simulated).
``make slice`` on that commit ended ``SIGNOFF PASS`` (DRC, LVS with 180
devices, extraction, the row of eight, ``slice_pulse`` unchanged at
5.44 V, ``vss_bus`` 0.020 ohm, as the VSS bus now spans the four rows).
The negative HBM zap gains the extra drain junctions: ``vneg_max`` at tt
on the schematic reads 2.47 V at -20 C and 2.66 V at 85 C (``signoff sim
signoff/lisca.toml zap_negative --corner tt --schematic``), against 4.28 V
with 48 fingers. The CDM rows have not been re-run on the drawn slice.

Model: clamp gates chattering after the detector's release
-----------------------------------------------------------

The model's first cut of the detector (``make model-compare`` on commit
c0bbd46) held the hold time within 1.3% of the transistors, but its clamp
gates rose again 2300 to 3500 times a run after the release
(``gate_refires_model``), where the transistors' gates fall once. Cause:
the model switched the release PMOS fully on and off at the lock-out's
trip, and its pull-down MK grew as a bare exponential of ``kg``, which a
rising rail holds near 0.6 V through the coupling capacitor, so MK became
a short that pulled ESD_RC down and fired the clamps again. Fix: the
release turns on over a width of the lock-out fitted from its bench, and
MK conducts no more than its device law allows. ``gate_refires_model``
reads 0 at the three corners (``signoff sim signoff/lisca.toml model``,
commit a07adcf), with the hold time within 1.1 to 4.1%.

Crossings: runs that stop at -20 C with the detector
----------------------------------------------------

``make crossings BENCHES="hold step ramp leak zap_powered"`` (commit
de385ef, ``runs/crossings.md``) met ``hold_release`` at every crossing
with at most 6.7 uV against 0.3 V (review X3 asked for 20% margin; the
slices no longer linger since the lock-out pulls ESD_RC up), and every
other figure that it measured, except these. The step bench's operating
point failed at ff, -20 C, 3.6 V, wcs passives (gmin stepping, source
stepping and the transient operating point in turn), so ``step_gate``
and ``step_margin`` have no figure there. The powered zap stopped with
'timestep too small' at the detector's firing at ff, -20 C, 3.6 V, wcs
and at ss, -20 C, 3.6 V, bcs, and read 6.30 V (ss, -20 C, 3.0 V, bcs) and
6.86 V (ss, 85 C, 3.6 V, wcs) where it ran. Cause: as at the sign-off
corners before the ESD_RC pull-down was halved and the n2 pull-down left
out, the firing is a step that Newton's method cannot always follow, and
the step bench finds its operating point without the ramped transient
that the powered zap uses. Fix: the benches no longer ask for an
operating point, and their convergence tests suit the bank's currents;
see "Runs that stop: the causes and the fixes" below.

Slice inversion fault: the leak bench stops on the patched copy
---------------------------------------------------------------

In the CI run of commit 797f9ac the fault ``slice_inversion`` (every slice
clamp's gate wired to ESD_RC) was not caught: on the patched copy the leak
bench stopped at tt with 'timestep too small' at 10.9 us (node vdd9), so
``leakage`` gave no figure instead of the 0.6 A it read before the detector
and the 96-finger slice.

Seen again on a scratch copy of commit 6327eb1 with the patch applied
(``make layout``, then ``signoff sim signoff/lisca.toml leak --corner tt``,
extracted slice): the same stop at 10.88 us, node vdd9, step 6.25e-20 s,
after 190 CPU seconds. The faulted bank is a relaxation oscillator from
6.2 us of the ramp on (rail 1.1 V): the eight moved pull-downs hold ESD_RC
low against R1, the power pads' detector fires, the lock-out's release
pulls ESD_RC up, the slice clamps (now gated by ESD_RC) draw 0.1 to 0.6 A,
and the cycle repeats, every 0.4 us at a 2 V rail and every 0.2 us at
3.3 V (a deck ramped in 2 us). Each firing and each release is a
regenerative edge.

Cause: the stop came at the onset of a firing: the VDD pad's ``det`` at
0.52 V and rising about 20 mV/ns, entered with a 7.6 ns step that had
grown over the quiet stretch before it. With ``set ngdebug`` ngspice
reports every retry as 'non-convergence, node vdd9 is nan': one Newton
iterate across the firing reached a point where a device model returned
NaN, and each retry with a shorter step started from that iterate, down
to 6.25e-20 s. vdd9 is only the first unknown that ngspice's convergence
test reads (it follows the supply source in the node list); ngspice names
no device for the kit's OSDI models, and the device was not identified
here. ``itl4=100`` stopped at the same time point, so it is not the
iteration limit. With a largest step of 10 ns the deck ran past it to
14 us, as with 5 ns; with 10 ns and reltol 1e-3 it stopped at 11.36 us,
and on a deck ramped in 2 us with the KLU solver, 10 ns stopped at
2.55 us (a firing) where 5 ns ran on through 1.5 us of firings at 3.3 V.
The stops move with the numerics, at firings and at releases alike.

Fix, in ``benches/leak.sp`` only: a largest step of 5 ns, so that no step
runs into a firing (abstol stays at its default, reltol at 1e-4). The
transient still starts from the supply ramp at 3.6 V per 20 us; from
10 us after the ramp it pauses each microsecond and ends at the first
pause whose last two 5 us windows agree within 0.5 %, or 60 us after the
ramp. ``bank_na`` is printed whatever the drift, and the drift
``bank_drift_pct`` is a figure of its own, held within 1 % at tt and
fast_hot by the project's row ``leak_settled``; a run that stops prints
both as failed. Test cases ``tests/cases/leak_*`` cover an oscillating
current (drift of +2 and -2 %), currents that never settle, a current
that settles (the run ends at its first settled pause), drifts of 0.58
and -0.49 % on either side of the 0.5 % that ends the run, a run that
stops after its pauses, and the missing supply trace.

The healthy bank (``signoff sim signoff/lisca.toml leak``, extracted
slice, commit da1e29c): 1.1255 nA at tt (1.1235 before, +0.2 %), drift
0.44 %, the run ending 34 us after the ramp, 226 CPU seconds; 139.11 nA
at fast_hot (139.08 before), drift 0.28 %, ending 22 us after the ramp,
188 CPU seconds. The bench took about 42 seconds a corner before; the
5 ns step is the cost. The healthy waveforms at tt (hand run of the same
deck, commit 3806ea3): the supply current 40 uA on the ramp, then falling
with a 2.2 us time constant to 1.1 nA by 40 us, ESD_RC 0.3 V behind the
rail on the ramp and at the rail after, the slice gate below 4 mV, the
detector's ``det`` below 1 mV; nothing rings.

A first faulted run of the pausing bench printed ``failed`` at its first
pause: the stop condition reads its time to six digits, so the run paused
at 28.33330 us, before the check time of 28.33333 us, and the deck took
the pause for a stop. The pauses now fall on whole microseconds (commit
da1e29c).

The faulted bank (hand run of the signoff deck of commit da1e29c on a
copy of it with ``tests/faults/slice_inversion.patch`` applied and
``make layout``, tt, 27 C, extracted slice): the run goes through and
ends at its first pause, 29.0 us, with ``bank_na`` 5.68e8 nA (0.568 A,
against ``leakage``'s 200 nA) and a drift of 0.08 %. Its waveforms: the
oscillation starts at 6.2 us of the ramp (rail 1.1 V) and runs every
0.25 us at the 3.3 V supply; each cycle the detector fires, ESD_RC at
slice 4 falls to 0.04 V and the slice's inverter output (its ``gate``
label) rises to 3.2 V, the lock-out's release pulls ESD_RC back up to
2.4 V and the slice clamps, gated by it, conduct; the supply current
swings between 0.04 and 0.69 A and the VDD pad sags to 2.6 to 3.3 V
through the supply's 1 ohm. The slice gate probe reads the inverter's
output on the extracted copy: ``signoff sim signoff/lisca.toml zap
--corner tt`` on the same patched copy ran and probed
``xbank.xs1.gate`` (vbuf 5.07 V at 27 C, 5.25 V at 85 C, so of the zap
rows only the stretch row ``vbuf_stretch`` fails on this fault).

Not fixed: the faulted run took 2542 CPU seconds (42 minutes), about
150 CPU seconds for each microsecond of the oscillation at 3.3 V, where
the bench's limit is 30 minutes; ``signoff sim`` on the patched copy
timed out there. The floor is the ramp (12 us of oscillation) and the two
5 us windows after it, so no setting of the deck alone brings it under
the limit: a coarser tolerance stopped runs again (trtol 70 stopped at a
firing; on a short deck chgtol 1e-13 took a third fewer time points but
as many CPU seconds).

Fix of the catch: the fault is aimed at a short row that it fails with a
number, the slice's ``slice_pulse`` in ``signoff/io_slice.toml`` (150 mA
for 100 ns into PAD with ESD_RC held at VSS, as the local capacitor holds
it in a zap). With its gate on ESD_RC the slice clamp stays off, and the
pulse drives PAD to 13.44 to 13.49 V against 6.0 V at every corner and
temperature (``signoff run signoff/io_slice.toml --only faults``,
commit a059a55, extracted faulted slice, 30 s of
spec run), where the healthy slice reads at most 5.44 V. The patch is
unchanged and still patches the schematic and the drawing alike; the
faulted layout passes the slice's LVS. The fault left
``signoff/pending``. The leak bench keeps its 5 ns step, so that it runs
through the faulted bank too, as the hand run above shows.

Pad capacitance bench: a charge probe that lost the leakage
-----------------------------------------------------------

The pad capacitance bench reads the charge into the pad from a 1 pF
capacitor that a source charges with the pad source's current, with
1e15 ohm across it for a DC path. Its first form was a current-controlled
source, on at the operating point too. In the case whose leakage resistor
goes to 6.6 V, the pad draws 20 nA at the operating point, so the probe
started at -2e7 V, and at that size ngspice's relative tolerance swamped
the picocoulombs of the sweeps: the leakage read +10.0 nA instead of
-10 nA, while the case with the resistor to 0 V (no current at the
operating point) read the right +10.0 nA. A source gated by ``u(time)``
read about 0, since ngspice's ``u(0)`` is 0.5. Cause: the probe's
starting point depended on the pad's current at the operating point.
Fix: a behavioural source that is off at the operating point
(``time > 0 ? i(VPAD) : 0``), so the probe starts at 0; the two cases now
read +10.0 and -10.0 nA (``pad_cap_known``, ``pad_cap_known_out``). A
first draft also wrote ``let ok[0] = c0 > 0``, which ngspice reads as
output redirection to a file named 0, so every figure failed; the deck
uses ``gt``.

CI's budget
-----------

CI took 62 minutes at the landing of commit 6327eb1 and 248 CPU-minutes
(the user time of ``.ci/run``) at its review, against an aim of about 30
minutes on 8 cores and about 150 CPU-minutes, so that a machine of 2
cores stays inside the 120-minute cut. Almost all of it is the bank's
sign-off, ``signoff run signoff/lisca.toml``: its ``spec`` check runs every
bench at each of its points and its ``faults`` check runs the benches of
the rows that the faults fail again on each patched copy.

.. list-table:: CPU per bench in ``signoff run signoff/lisca.toml``: seconds a run from each run folder's file times, eight runs side by side on the eight cores; before: the run of commit c8bb2ff, after: the run of commit 4dcbed1 and, for the model, ``signoff sim signoff/lisca.toml model`` on commit 379572c
   :header-rows: 1

   * - Bench
     - Runs, spec
     - Runs, faults
     - CPU s a run, before / after
     - CPU-min in all, before / after
   * - ``zap``
     - 7
     - 0
     - 368 / 199
     - 42.9 / 23.2
   * - ``zap_negative``
     - 6
     - 0
     - 60 / 26
     - 6.0 / 2.6
   * - ``hold``
     - 26 (6 points, 20 samples)
     - 12
     - 70 / 56
     - 44.3 / 35.5
   * - ``ramp``
     - 3
     - 0
     - 96 / 90
     - 4.8 / 4.5
   * - ``step``
     - 3
     - 0
     - 138 / 138
     - 6.9 / 6.9
   * - ``leak``
     - 2
     - 0
     - 240 / 246
     - 8.0 / 8.2
   * - ``zap_powered``
     - 6
     - 0
     - 256 / 257
     - 25.6 / 25.7
   * - ``cdm``
     - 6
     - 0
     - 271 / 161
     - 27.1 / 16.1
   * - ``model``
     - 3
     - 3
     - 432 / 370
     - 43.2 / 37.0
   * - all
     - 62
     - 15
     -
     - 209 / 160

The bank's ``signoff run`` took 203 CPU-minutes (user time of the
command) and 35.9 minutes on the 8 cores on commit c8bb2ff (``spec``
22.8 minutes, ``faults`` 13.1), and 142 CPU-minutes and 23.9 minutes on
commit 4dcbed1 (``spec`` 17.4, ``faults`` 6.5), in which the model bench
stopped at slow_cold (its law bench, "Runs that stop" above) and so did
about 10 CPU-minutes less than a whole run. The whole ``.ci/run`` on a
clean clone of commit 4f03521 (CI=true, the same circuits and benches as
commit 4dcbed1 with the model's block benches of commit 379572c) took
171 CPU-minutes (user time) and 36.4 minutes on the 8 cores: the test
cases 1.8 minutes (295 CPU-seconds), the layout 0.3, the slice's
sign-off 3.2 (DRC 123 s, LVS 100 s and extraction 74 s of it, side by
side) and the bank's 30.9 (``spec`` 19.3, ``faults`` 11.6, in which the
model bench on the patched copy runs at its three corners).

What was cut, with no corner, temperature, pad, sample or fault dropped:

- Steps of at most 10 ns in the zaps (2 ns before). The peak comes at
  about 18 ns in steps that the error control keeps near 0.2 ns, and the
  figures moved by at most 3 mV (``vbuf_tt`` 4.3855 to 4.3864 V; 5 ns
  and 10 ns read the same). The zap bench took half its time and the
  negative zap 43%.
- Steps of at most 10 ns in the hold test (5 ns before). Against 1 ns
  steps the hold time at tt, -20 C reads 1148.8 ns, with 5 ns 1147.9,
  with 10 ns 1139.1 and with 20 ns 1133.6 (hand runs of the sign-off's
  deck of commit c8bb2ff); 10 ns costs 0.8% of the hold time against 23%
  of margin at the worst corner, for 40% of the bench's time, and the
  gates after the time-out read the same to the microvolt. 20 ns was
  not taken.
- Steps of at most 10 ps in CDM (5 ps before): the buffer voltages rose
  by at most 12 mV at tt, -20 C (20 ps: 24 mV) in 60% of the time.
- The test cases run side by side on every core (``tests/run_tests.py``),
  the known-bad cases that run bank decks on one or two pads in short
  windows (``powered_clamp_on``: pad 1, 2 us after the zap;
  ``zap_broken``: pads 5 and 6, 100 ns), CDM windows of 4 ns (below) and
  the slice-inversion fault on the slice's pulse row ("Slice inversion
  fault" above).

Tried and not taken: the model's block benches with the power clamp's
identical fingers merged into one instance with ``m`` (XMC_1 to XMC_120
as ``m=120``) took 122 s a corner against 267 s, but the transfer bench
at fast_hot then fell to a transient operating point where its sweep
crosses the buffer's latch, which ``fit.py`` now fails. A larger step
before the powered zap's zap (100 ns) stopped a run at the release
("Runs that stop" above).

What is left: the whole CI stays above the aim, at 171 CPU-minutes
against about 150 and 36 minutes against about 30. The largest parts are the powered zap (26 CPU-minutes, three
quarters of its steps on the supply ramp and the settling before the
zap, at the 10 ns that the release needs), the hold test with its twenty
samples and two faults (about 36), the model bench with its fault (37),
the zap (23) and CDM (16). The two-domain benches must come with savings
of their own or stay within the 120-minute cut on 2 cores, which leaves
about 35 minutes of wall time on such a machine today (171 CPU-minutes
on 2 cores is about 86 minutes).

CDM: the window ended once the discharge has settled
----------------------------------------------------

CI took 62 minutes at the landing of commit 6327eb1, against an aim of
about 30 on 8 cores and 150 CPU-minutes in all, and the CDM bench was one
of its larger parts: at each of six points (three corners, -20 and 85 C)
eight discharges, each simulated for 10 ns at a step of at most 5 ps.
Cause: every figure is taken in the first nanosecond, and the other 9 ns
recorded only the chip draining. In the 10 ns runs on the extracted slice
(``signoff sim signoff/lisca.toml cdm --corner C -j 2`` at tt, slow_cold
and fast_hot, commit 6327eb1) the tester's peak falls at 0.10 ns, the
densest device at 0.10 to 0.11 ns, the buffer voltage at 0.11 to 0.15 ns
and the rail at 0.16 to 0.69 ns (0.29 to 0.40 ns at -250 V, the level of
``cdm_rail``). The tester current then decays with the head's 74 ohm on the
chip's 5 pF, 0.37 ns. Run by hand on pad 1 at tt, 27 C (that deck on the
extracted slice, ngspice's ``rusage`` after each analysis), +250 V took
1271 Newton iterations and 13.4 s to 2 ns, 2471 and 29.7 s to 4 ns and 5184
and 47.2 s to 10 ns; -250 V took 1331, 2531 and 5003 iterations (13.1,
23.6 and 49.4 s). The time points are the same up to where a shorter run
stops, so the tail past 4 ns was about half of each run and past 2 ns three
quarters.

Fix (commit 97ea66d): each run lasts 4 ns, and ``benches/cdm_measure.py``
holds a run's figures only if its last nanosecond is quiet: the tester
current within 1% of its peak, the buffer voltage, the rail and the
density within half of theirs, and none of the four rising by more than
1% of its peak. A run that is not quiet prints its figures and its
level's as failed, as a short run does. In the 10 ns runs the last
excursion beyond those bounds ended between 1.72 and 1.92 ns in every
run, latest at slow_cold, 85 C, -125 V, where the rail drains after
the negative charge; with the nanosecond checked after it, a 4 ns window
leaves 1.08 ns of margin at the slowest corner. In the 4 ns runs at
slow_cold the last nanosecond held the tester current within 0.20% of its
peak and the rail within 26% of its, and no trace rose in it. At 500 V
(``make cdm``, tt, 27 C, extracted) the same bounds were met from 1.71
and 1.76 ns, no later than at 250 V, since they scale with the peak; the
current stayed above 10 mA until 2.40 ns against 2.22 ns at -250 V.

.. list-table:: CDM before and after, extracted, each ``signoff sim signoff/lisca.toml cdm --corner C``: the 10 ns window on commit 6327eb1, the 4 ns window on the deck and script of commit 97ea66d, run before it was committed, when they differed from it in comments only; CPU seconds a run are the command's user time over its two runs, on a machine shared with other runs
   :header-rows: 1

   * - Corner, temperature
     - CPU s a run, 10 ns / 4 ns
     - ``cdm_vbuf_125`` (V)
     - ``cdm_vbuf`` (V)
     - ``cdm_rail`` (V)
     - ``cdm_jd`` (mA/um)
     - ``cdm_ipeak`` (A)
   * - tt, -20 C
     - 421 / 226
     - 5.6639 / 5.6639
     - 10.1531 / 10.1531
     - 4.3659 / 4.3659
     - 2.8301 / 2.8301
     - 2.7120 / 2.7120
   * - tt, 85 C
     - 421 / 226
     - 5.7360 / 5.7360
     - 10.3457 / 10.3457
     - 4.5507 / 4.5507
     - 2.8266 / 2.8266
     - 2.7072 / 2.7072
   * - slow_cold, -20 C
     - 433 / 219
     - 5.8426 / 5.8426
     - 10.7247 / 10.7247
     - 4.4721 / 4.4721
     - 2.8200 / 2.8200
     - 2.7079 / 2.7079
   * - slow_cold, 85 C
     - 433 / 219
     - 5.8769 / 5.8769
     - 10.8385 / 10.8385
     - 4.6447 / 4.6447
     - 2.8191 / 2.8191
     - 2.7039 / 2.7039
   * - fast_hot, -20 C
     - 435 / 218
     - 5.5352 / 5.5352
     - 9.8454 / 9.8454
     - 4.2780 / 4.2780
     - 2.8417 / 2.8417
     - 2.7161 / 2.7161
   * - fast_hot, 85 C
     - 435 / 218
     - 5.6316 / 5.6316
     - 10.0783 / 10.0783
     - 4.4720 / 4.4720
     - 2.8354 / 2.8354
     - 2.7107 / 2.7107

Every figure, and each run's own at every pad and level, reads the same
to its fourth decimal. The bench's six points took 2578 CPU-seconds
(43 CPU-minutes) before and 1325 (22) after. ``make cdm`` (tt, 27 C,
extracted, twelve discharges) took 11.0 CPU-minutes with 10 ns and 5.5
with 4 ns, with its 60 figures unchanged (``runs/cdm.md``). The pad 1
waveforms at +250 and -250 V (tt, 27 C, schematic, the deck run by hand
as ``make plot-cdm`` runs it, commit 97ea66d, plotted to a scratch file)
are those of ``doc/cdm_pad1.png``, which shows the first 4 ns; the pad,
the rail and the tester current fall smoothly with no ringing, so the
plot was not regenerated. Not tried: a shorter window with a shorter
check (3 ns with 0.5 ns would leave 0.58 ns of margin and save about a
quarter more), or a longer step in the tail.

Runs that stop: the causes and the fixes
----------------------------------------

The review of commit 6327eb1 (Z2) named four stops: the powered zap on
pad 1 at fast_hot on the extracted slice (the operating point at -20 C,
the firing at 85 C), the powered zap at ff, -20 C, 3.6 V, wcs and at ss,
-20 C, 3.6 V, bcs (the firing), the step bench's operating point at ff,
-20 C, 3.6 V, wcs, and the leak bench on the slice-inversion fault's copy
(its own note). Each stop below was read from ngspice's last lines in the
sign-off's run folder, then rerun by hand on a copy of that run's deck
with the nodes around the power clamps written out (pad 1 or pad 8 alone).

1. Operating points. Newton's method, gmin and source stepping all failed
   for the powered zap at fast_hot, -20 C (the baseline run of commit
   6327eb1 logs 'Dynamic gmin stepping failed' and 'True gmin stepping
   failed'), and the step bench took ngspice's silent transient fallback.
   Fix (commit 99f2fe6): neither bench asks for an operating point. Every
   source starts at 0, the supply ramps at the specification's 3.6 V per
   20 us inside the transient, and the bank settles for 12 us before the
   stimulus; the powered zap's pre-check reads the last microsecond
   before the step. With every node at 0 the first point is trivial, and
   no log holds 'Transient op' any more.
2. The firing at fast_hot, 85 C, pad 1: 'timestep too small' 2.88 ns
   after the zap, trouble with node vdd9, timestep 2.5e-21 s. The VSS
   pad's clamp gate was rising through 1.7 V, ESD_RC was at 0.18 V and
   0.15 A flowed back into the supply. The step had shrunk by twenty
   decades without Newton's method converging, which a stiff event alone
   does not do: at so small a step the capacitors pin every node to its
   last value. The convergence test is reltol times the node voltage plus
   vntol; with amperes in the matrix, nodes that sit near VSS (the
   buffers' n2, kg, the local VSS nodes, at millivolts) do not settle to
   the default vntol of 1 uV. Copies with vntol 10 uV, with backward Euler
   (maxord 1) and with rshunt 1e9 each ran through (6.53, 6.53 and
   6.51 V); rshunt adds microamperes of leakage and backward Euler is
   less accurate, so vntol was taken (commit b1fa899).
3. The lock-out's release, after the ramped start: at fast_hot, -20 C
   both pads stopped 0.73 us after the zap (node vsupl); vntol 10 uV
   carried them through, but at tt, -20 and 85 C pad 1 then stopped
   0.9 to 1.0 us after the zap (node vsupl), with steps of 20 to 40 ns
   as the lock-out inverter's output fell. A 10 ns maximum step carried
   it through (commit 109e501); 2 ns was not needed. With vntol 100 uV
   (item 3's end) a 100 ns step halved the run time but pad 1 at
   fast_hot, -20 C stopped at the release again (commit 1ae37a0), so the
   step stays at 10 ns. With the direct
   drive (below), pad 8 at fast_hot, -20 C stopped again at the release,
   0.73 us after the zap (node vsupl), as the VSS pad's buffer flipped
   (its n1 falling from 1.43 to 0.93 V in three steps of 10 ns while its
   n2 left 0 V). Copies with vntol 100 uV, with abstol 1e-8 and with
   reltol 1e-3 each ran through (6.298, 6.298 and 6.239 V); reltol 1e-3
   moves the figure by 60 mV and abstol 1e-8 loosens the current test
   that the supply current's figure rests on, so vntol 100 uV was taken
   (commit 3f6c444). 100 uV is far below the resolution of every figure
   of these benches (millivolts and up; ``hold_release`` reads
   microvolts against 0.3 V).
4. The hold test at tt, -20 C with the direct drive stopped at 1.13 us
   (node vdd9, timestep 6e-21 s) as the VSS pad's detector fell through
   its threshold with ESD_RC rising at 0.45 V/us; vntol 10 uV carried it
   through, and the hold and step benches now take the powered zap's
   100 uV. The leakage bench keeps the default tolerances, since it
   measures nanoamperes.
5. The step bench at ff, -20 C, 3.6 V, wcs runs through from its ramped
   start: ``gate_max`` 40.0 mV and ``gate_margin_max`` 60.6 mV (commit
   b1fa899, ``signoff sim runs/crossings.toml``).
6. The known-bad case ``powered_clamp_on`` (a slice clamp held on, pad 1
   only) stopped at the lock-out's release after a Newton iterate went to
   NaN. A shunt of 0.1 fF on every node (``cshunt``) carried it through,
   and moved no sign-off figure by more than 3 mV (commit e6916e7, last
   row of the table below).
7. The model bench's law bench of the power clamp at slow_cold: the DC
   sweep's first point (drain and gate at 0 V) missed gmin and source
   stepping and was left to ngspice's transient operating point, which
   ``fit.py`` accepted (CI's run of commit c8bb2ff). A plain operating
   point at the same bias converged; the sweep's first point did not with
   itl2 of 100 or 200 nor itl1 of 300, with gmin 1e-11, reltol 1e-3 or
   abstol 1e-10, and did with rshunt 1e12 or vntol 100 uV (hand runs of a
   two-by-two sweep on the run's deck). With vntol 100 uV the first point
   converged, but in the next sign-off run (commit 4dcbed1) a point at a
   gate of 0.8 V and a drain near 1 V failed the same way. Cause, taken
   from the cure rather than from a named node: below the thick-oxide
   threshold the buffer's and the detector's inverters have both devices
   off and hold their outputs by leakage alone, which Newton's method
   does not resolve from a step away. Fix: 1e12 ohm from
   every node to ground (``rshunt``), 1 pA per volt against the
   milliamperes that the law reads; the whole sweep at slow_cold then
   needs no gmin stepping at all (hand run, one sweep per gate voltage
   and the 121 by 121 sweep). The transfer and law benches take it, and
   ``fit.py`` fails a deck whose log shows a failed source stepping or a
   transient operating point
   (``tests/cases/fit_run_recovered``).

The PSP model is loaded through OSDI, and nothing here showed whether its
Newton steps are limited as the built-in models' are; that was not
looked into further. Each setting was judged on copies at the corner
that stopped and then at every sign-off point, both pads, and at the two
crossings that stopped (``signoff sim``, extracted slice); the tables
below give the figures.

Powered zap: the firing delay and the direct drive, change by change
--------------------------------------------------------------------

``firing_ns`` (printed by the powered zap since commit 3fe1778) is the
time from the rail at the power pad nearer the zapped pad rising 0.7 V
above ESD_RC (about the detector's threshold at tt) to ESD_RC there
falling below half the rail. Figures are ``signoff sim signoff/lisca.toml
zap_powered`` on the extracted slice unless said, pad 1 / pad 8, at -20
and 85 C; the baseline is commit 6327eb1.

.. list-table::
   :header-rows: 1

   * - Change (commit)
     - tt, -20 C
     - tt, 85 C
     - fast_hot, -20 C
     - fast_hot, 85 C
   * - baseline (6327eb1)
     - not run here
     - 6.42 V (schematic, README)
     - stopped (operating point) / 6.423 V
     - stopped (firing) / 6.403 V
   * - power clamp one instance per finger (99f2fe6, schematic)
     - 6.419 / 6.292 V
     - 6.442 / 6.277 V
     - not run
     - not run
   * - and the ramped start (99f2fe6)
     - not run
     - not run
     - stopped at the release
     - 6.565 / 6.429 V
   * - vntol 10 uV (b1fa899)
     - stopped at the release / 6.295 V; 0.956 ns (pad 8)
     - stopped at the release / 6.281 V; 0.981 ns
     - 6.542 / 6.439 V; 0.783 / 0.825 ns
     - 6.565 / 6.429 V; 0.814 / 0.846 ns
   * - a 10 ns maximum step (109e501)
     - 6.426 / 6.295 V; 0.899 / 0.956 ns
     - 6.447 / 6.281 V; 0.932 / 0.981 ns
     - 6.541 / 6.439 V; 0.782 / 0.825 ns
     - 6.565 / 6.429 V; 0.814 / 0.846 ns
   * - the direct drive (5c3556a, with vntol 10 uV in hold and step)
     - 6.209 / 6.134 V; 0.909 / 0.967 ns
     - 6.188 / 6.097 V; 0.945 / 0.995 ns
     - 6.360 V / stopped at the release; 0.790 ns
     - 6.342 / 6.262 V; 0.826 / 0.858 ns
   * - vntol 100 uV (3f6c444)
     - 6.208 / 6.134 V; 0.908 / 0.967 ns
     - 6.188 / 6.097 V; 0.945 / 0.995 ns
     - 6.360 / 6.298 V; 0.790 / 0.834 ns
     - 6.342 / 6.262 V; 0.826 / 0.858 ns
   * - the maximum step back at 100 ns (1ae37a0), undone in aa4addb
     - 6.205 / 6.134 V; 0.906 / 0.967 ns
     - 6.187 / 6.097 V; 0.945 / 0.995 ns
     - stopped at the release / 6.298 V; 0.834 ns
     - 6.343 / 6.262 V; 0.827 / 0.858 ns
   * - cshunt 0.1 fF (e6916e7)
     - 6.204 / 6.135 V; 0.906 / 0.968 ns
     - 6.188 / 6.097 V; 0.945 / 0.996 ns
     - 6.361 / 6.300 V; 0.791 / 0.836 ns
     - 6.343 / 6.265 V; 0.827 / 0.862 ns

Against the baseline, one instance per finger and the ramped start move
pad 8 by +6 to +26 mV, a little over the 20 mV band at fast_hot (6.403 to
6.429 V at 85 C), before the direct drive takes 0.17 to 0.26 V off
every figure. The per-finger clamp has about 70 times less gate
resistance but the same gate charge, and the extracted slice is the same,
so the small rise is taken as the per-finger drains' larger junction
capacitance on the rail; it was not separated further. The firing delay
did not move by more than 12 ps between consecutive changes; the direct
drive lengthens it by 10 to 30 ps, since it drives the pad's own clamp
gate, not ESD_RC, which the delay times. At slow_cold the direct drive
reads 6.07 / 5.98 V at -20 C and 6.05 / 5.94 V at 85 C (against 6.32 /
6.16 and 6.34 / 6.14 V before it), and at ss, -20 C, 3.6 V, bcs the
powered zap read 6.88 / 6.73 V before it (commit 109e501).

The direct drive (Z4) is a 20 um pull-down of each power pad's n2 from
kg, two fingers of 10 um: kg rises with the detector's buffer through the
coupling capacitor, and n2 low turns the 120 um last stage on, so the
pad's clamp gate rises two stages after the detector's buffer instead of
after ESD_RC has fallen through the first stage. It is the pull-down that
stopped runs in attempt 8 of "Powered zap: the detector and its
attempts"; with the convergence settings above it runs through. It lets
go with kg, about 100 ns after a firing. On the hold test the model
drives the pad's gate to its rail from a firing until kg falls below its
fitted ``off``, as it did before commit de385ef, which that commit
reverted (commit a821e20): ``model_hold`` reads 3.1, 1.2 and 3.9% at tt,
slow_cold and fast_hot and ``model_hold_ns`` 1164, 1375 and 696 ns
(``signoff sim signoff/lisca.toml model``, commit a8ce54f, extracted
slice), against 3.4, 1.1 and 4.0% before.

``vbuf_powered`` still misses 6.0 V at tt and fast_hot. What is left is
the budget of "After the powered-zap and CDM landing" in the architecture:
the rail climbs about 0.33 t^2 V on the chip capacitance until a clamp
conducts, crosses the detector's threshold at 1.3 to 1.6 ns, and the
output PMOS up-path adds 1.3 to 1.6 V on top of the local rail; the rail
would have to stop by about 1.8 ns, and the detector's threshold is held
up by ``step_margin``'s 450 mV step at ff and 85 C.

Two domains: the ground link, diodes against diode-connected NMOS
-----------------------------------------------------------------

The issue left ``vss_link`` to its figures: anti-parallel diode-connected
thick NMOS, one instance a finger, or the kit's ``diodevss_4kv``. One
finger of ``sg13_hv_nmos`` 10u/0.6u, diode-connected, carries only 1.3
to 2.2 mA at 2 V and 3.0 to 5.0 mA at 3 V (DC, ss -20 C to ff -20 C), so
the zap's 0.6 A needs hundreds of fingers for a drop near 2 V; one
``diodevss_4kv`` carries 157 to 182 mA at 1.5 V, limited by its 2.9 ohm.
Both were put in the first two-bank deck (hand runs, tt, 27 C,
schematic, 2 us zaps, pad 1 of A at +1 kV to the VSS pad of B and the VDD
pad of A at +1 kV):

.. list-table::
   :header-rows: 1

   * - Link
     - Across the boundary
     - VSS pads apart
     - Receiver's gate to VSS_B
   * - 200 NMOS fingers a direction (2000 um)
     - 1.80 V
     - 1.95 V
     - 3.51 V (3.86 V in the VDD-pad zap)
   * - 8 ``diodevss_4kv`` a direction
     - 0.75 V
     - 0.91 V
     - 2.86 V (3.01 V)

The diodes halve the ground offset for about the same area (eight diodes
of 14.3 x 37.1 um against 200 fingers at the slice's 1.28 um pitch and
11 um height, each plus its ring) and leave the crossing receiver about
0.9 V more to its 6.0 V, so the link is diodes. Its density is taken
over the junction perimeter, 116.2 um a device, since a diode has no
channel width: 0.66 mA/um at 0.61 A (six diodes a direction would read
0.96 mA/um against the row's 1.0).

Cause of the choice, in short: a thick NMOS in MOSFET conduction at the
zap's current sits at two to three volts, while a forward junction with
a few ohms sits near one.

Two domains: the substrate between the grounds
----------------------------------------------

The kit's NMOS share one p-substrate, so the two grounds are joined
through it whatever the link. The benches put 1 kohm between VSS_A at the
boundary and VSS_B. The estimate: the substrate conductivity of 2 S/m
(50 ohm cm) in the openEMS layer stack that IHP publishes for SG13G2,
which is not installed on this machine and was read in a public copy;
two tapped regions, each far wider than the 5 um gap between them,
along the 166.8 um height of the bank, as coplanar strips on a
half-space: R = 2 rho K(k) / (L K(k')) with k the gap over the gap and
both widths, about 1.4 kohm for 500 um wide regions and 3 kohm for 10 um
ones. The lower the value, the more of a zap the substrate carries and
the easier the link's task, so 1 kohm errs to the link's side only
slightly; at 0.9 V it carries under 1 mA of the zap's 0.6 A.

Two domains: the link fault that vbuf_cross cannot see
------------------------------------------------------

The issue asked for a fault, the link's two groups wired in series
instead of in anti-parallel, caught by ``vbuf_cross``. Run by hand on
the first deck (tt, 27 C, schematic, the series wiring conducting from
VSS_A to VSS_B and open the other way), the zaps that drive current from
VSS_B to VSS_A read ``vss_offset`` 21.7 V and ``xing_gate`` 10.2 V, and
``vbuf_cross`` 4.31 to 4.38 V and 2.53 to 2.56 V, as without the fault
(4.31 to 4.39 V and 2.56 V): the zapped bank's pad is read against its
own local VSS, and the bank clamps its own pad as before while its whole
ground floats up on the substrate and the diodes' breakdown (bv 11.3 V
each) until the current finds a way. Cause: the figure is local by its
definition. In CI (run of commit f32e7c7, extracted, every corner at -20
and 85 C, the patch opening the direction from VSS_A to VSS_B) the fault
read ``vbuf_cross`` 4.10 to 4.58 V against 4.15 to 4.64 V clean, 0.05 to
0.06 V lower, and ``vss_offset`` 21.5 to 21.9 V. Fix: none to the design;
the fault is aimed at ``vss_offset``, the row that sees a link that fails
to hold the grounds together, and a fault left uncaught is not kept as a
pending row. That run had a second entry still aimed at ``vbuf_cross``,
which simulated the same patched runs again for 18 CPU-minutes; it is
gone. The benches were split by the direction of their current across
the boundary (``cross_zap``, from VSS_A to VSS_B, and
``cross_zap_back``), and the patch opens the direction of ``cross_zap``,
so that the fault runs five zaps and not ten.

Two domains: no up clamp on the receiver's gate below 6 V
---------------------------------------------------------

``xing_rx`` needs a clamp from its gate to VSS_B that does not conduct at
3.6 V (ff, 85 C) and none to VDD_B, which an unpowered domain holds at
0 V. Tried by hand on the kit (DC sweeps of each candidate at the three
corners, -20 and 85 C): stacks of diode-connected NMOS hold about 1.5
times the voltage at ss, -20 C that they hold at ff, 85 C for the same
current, and at 85 C a stack of six adds 0.8 to 0.9 V a decade; six of
1u/0.6u pass 10 nA at about 3.85 V (ff, 85 C) and at about 5.9 V (ss,
-20 C). Thick PMOS diodes, each in its own n-well, leak more (seven of
1u/0.4u: 443 nA at 3.6 V, ff, 85 C). A gain stage behind a six-diode
detector gives a sharp knee, but with 5 nA at 3.6 V it reaches 1 uA only
at 6.35 V (ff, 85 C) to 7.96 V (ss, -20 C). Cause: a clamp of thick
MOSFETs that holds 3.6 V with nanoamperes at the fast, hot corner cannot
turn on below 6 V at the slow, cold one. Fix: the up clamp stays as a
backstop for overstress (100 uA at 7.1 to 8.7 V), and the gate's margin
comes from the link instead: in the cross zaps the gate stays within
3.1 V of B's rails at every corner (60 hand zaps on pads 1 and 8 of both
banks and A's VDD pad, both polarities, -20 and 85 C), and the clamp does
not conduct there.

Two domains: the receiver's clamp fired on a rising input
--------------------------------------------------------

The first gain stage of ``xing_rx``'s up clamp loaded its node with a
PMOS whose gate sat on the detector's node t. After a long low on IN,
each rise of IN coupled through that PMOS's channel into t and fired the
clamp: the gate sagged by 1.4 to 1.9 V for about 100 ns. The first
``xing`` bench missed it, since it started with IN high. Fix: the load's
gate on VSS_B (0.5u/4u), and a 10u/5u PMOS capacitor from the gate to the
clamp's node; t now stays under 0.1 V on any edge and the gate sags by at
most 1.4 mV on rises of 0.1 to 100 ns to 3.0 and 3.6 V, with B powered or
not. The bench's first edge on IN is now a rise from an empty stack.

Two domains: the sequence bench's supply corners
-----------------------------------------------

With piecewise-linear supply sources, each corner of a ramp rang in the
supply's 10 nH against the chip capacitance at about 110 MHz and took 60
to 100 steps of under a nanosecond, three quarters of a run's steps;
behind a 100 ns RC each corner still took 25 to 30 steps as ngspice
restarted at the breakpoint. Fix: each ramp is a difference of two
softplus functions with corners rounded over 0.5 us, which sets no
breakpoint; with steps of at most 400 ns the figures agree with 10 ns
steps within 1 pA and 1% (hand runs, tt, 27 C, schematic: 24 CPU-minutes
at 10 ns, 81 s at 400 ns for both predriver states). The settling before
each window is 12 us: 8 us left ESD_RC 16 mV short of the rail after A's
ramp at tt.

Found in the sequence bench, with no row: while A ramps down with its
predriver high, IN passes B's threshold slowly, and B's receiver draws up
to about 230 uA from B's supply for about 7 us (a run with 10 ns steps,
tt, 27 C); with A off, IN floats near 0 V (0.02 to 0.1 V with the
predriver high, about -0.15 V with it low), so B reads low by the
predriver's leakage alone. A Schmitt input or an isolation enable in B
would remove both; the datasheet states them as limits of use.

CI's budget with two domains
----------------------------

The two-domain work adds two cross-zap benches (six runs of five zaps
each), the sequence bench (six runs) and two faults of five zaps at six
points, and the bank's configuration then holds five faults, which
signoff runs side by side with one job each (``-j 1`` in each fault's
command, CI run of commit f32e7c7). Savings taken with it:

- The zaps run 300 ns with a settled check (the tester's current under a
  quarter of its peak at the end, the pad's peak in the first half; the
  cases ``zap_late`` and ``zap_tail``). In the sign-off run of commit
  e8497e3 the pad 1 zap stayed under 2.3 V after 300 ns at every corner,
  against peaks of 4.17 to 4.66 V, and ``vbuf`` reads as before to the
  millivolt (4.638 V at slow_cold, 85 C, ``signoff sim``, 84 s against
  150 to 250 s a run).
- The model bench runs its fourteen block decks three at a time, the
  longest first, and the transistors' hold and zap decks beside them;
  each is one ngspice process of one thread. At tt (``signoff sim``)
  it took 153 s against 397 s with the same figures. With one job, the
  model fault's three corners then take about 420 s in all.

CI run of commit f32e7c7 (``.ci/run``, CI=true, a clean clone, an
empty HOME, 8 cores): exit 0, 34.3 minutes wall and 200 CPU-minutes
(12017 s user, 99 s system); 245 test cases passed; SIGNOFF PASS
io_slice; SIGNOFF OPEN lisca with spec 1139 s and faults 600 s. Mean
seconds a run, from the run folders' times, with eight runs and more
side by side: cross_zap 90 and cross_zap_back 77 (6 runs each), sequence
68 (6), zap 77 (7), zap_negative 50 (6), hold 50 (26), ramp 116 (3),
step 255 (3), leak 406 (2), zap_powered 257 (6), CDM 153 (6), model about
285 (3); the link faults' cross zaps 181 to 184 (the faulted bank's
ground floating tens of volts takes longer steps to follow), the hold
faults 54 and 64. The step, leak and ramp runs took longer than in the run
of commit e8497e3 (138, 246 and 90 s) while the model bench ran four
processes beside them. On 2 cores, 200 CPU-minutes would take about 100
minutes, inside the 120-minute cut with about 20 to spare. That run held
two link faults that simulated the same patched runs (18 CPU-minutes
each); one is left, aimed at ``vss_offset`` (above).
