lisca datasheet
===============

lisca protects a bank of eight 3.3 V I/O pads on IHP SG13G2 against a
1 kV human-body-model (HBM) zap. You place it as a row in your pad ring: a
VSS pad with a power clamp, eight I/O slices that each hold an output
buffer, and a VDD pad with a second power clamp. Under a zap on any pad of
the unpowered chip it holds that pad's output buffer at most 6.0 V above
its local VSS (the specification's limit), and the powered bank leaks
under 200 nA at 3.3 V, 27 C and the typical corner. Every device is a
thick-oxide 3.3 V device of the kit, and every clamp is an
``sg13_hv_nmos`` that conducts as a MOSFET, with its gate driven.

Every figure below names the run that made it and its view: schematic
(the hand-written cells), extracted (the drawn slice, extracted for
capacitance, in all eight positions, with the power clamps as schematics)
or drawn (measured on the layout), or model (the real-number model,
``model/lisca_model.sv``, with parameters fitted on the transistors at the
same corner).

How it works
------------

A positive zap on an I/O pad enters the VDD bus through the drain
junctions of that pad's output PMOS, flows along the bus and leaves
through the clamps into the VSS bus and the VSS pad. A negative zap
leaves the pad through the drain junctions of its output NMOS. There is
no separate ESD diode.

Each power pad holds a complete RC trigger (an rppd resistor of about
300 kohm from VDD to ESD_RC and a 4 pF cap_cmim from ESD_RC to VSS), a
three-inverter buffer with a release latch, and a 1200 um clamp. ESD_RC
runs as a 1 um Metal2 bus through every slice. Each slice holds a 320 um
clamp, driven from ESD_RC by a local inverter, and a local 0.5 pF
cap_cmim from ESD_RC to VSS. When a zap lifts VDD, the local capacitor
holds ESD_RC low at the slice itself, so each slice clamp turns on from its
own capacitor without waiting for the bus. In hand runs of the zap deck
at tt and 27 C (schematic), every clamp gate passes 1 V within 3 ns of
the zap's start.

The time-out is set remotely: the rppd resistors of the two power pads
charge ESD_RC with a time constant of about 1.8 us. When a supply is
held, as in the hold test, the power pads release first and their latch
keeps them off, and the slices then let go when the power pads' lock-out
(below) pulls ESD_RC up to the rail. No clamp gate rises again.

On a powered chip ESD_RC sits at the supply, so a zap lifts the rail
above it instead of leaving ESD_RC behind at VSS. Each power pad
therefore also holds a detector: a PMOS whose gate is ESD_RC and whose
source is the pad's rail, which trips when the rail stands about one
threshold above ESD_RC (0.57 V at ff and 85 C, 0.69 V at tt and 27 C and
0.80 V at ss and -20 C, static, power clamp alone). Through a tapered
buffer and a 3.75 pF coupling capacitor it drives a 100 um NMOS that pulls
the whole ESD_RC bus low, so every clamp turns on as in an unpowered zap. The coupling lets the
pull-down go after about 100 ns, and the trigger's RC then holds the
clamps. While the detector stays tripped, a lock-out timer (375 kohm into
4 pF) charges, and about 1 us after the firing it pulls ESD_RC up to the
rail through a 20 um PMOS, which releases every clamp. The detector
re-arms only after its lock-out has emptied, about 1 us after the rail has
come back. A 450 mV supply step with a 1 ns edge from a 1 ohm source at
the VDD pad stays below the detector's threshold at every corner (row
``step_margin``). Through 10 nH of package inductance a 450 mV step fires
every clamp at fast_hot; the specification's 300 mV step does not. The
detector also fires at an unpowered power-up, as in the hold test, where it keeps
ESD_RC low for its first 100 ns and then releases the slices. Each clamp gate also has an
rhigh pull-down to its local VSS (about 200 kohm in a slice and 50 kohm in
a power pad) that holds it low during a slow power-up, while the
inverters have no gain.

Pins
----

The bank, ``lisca_bank`` (``cells/lisca_bank.spice``), numbers its
positions along the ring: the VSS pad's clamp at 0, the slices at 1 to 8
and the VDD pad's clamp at 9.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - VDD9
     - supply
     - VDD, 3.0 to 3.6 V
     - the VDD pad
   * - VSS0
     - supply
     - VSS
     - the VSS pad, and the return of a zap
   * - VDD0 to VDD8, VSS1 to VSS9
     - supply
     - VDD, VSS
     - the ring's rails at each position, where your core's supply grid
       and decoupling join the ring
   * - PAD1 to PAD8
     - inout
     - VDD
     - the I/O pads
   * - PGATE1 to PGATE8
     - input
     - VDD
     - output PMOS gate from your predriver (low drives PAD high)
   * - NGATE1 to NGATE8
     - input
     - VDD
     - output NMOS gate from your predriver (high drives PAD low)

The I/O slice, ``io_slice`` (``cells/io_slice.spice``), is drawn at an
80 um pitch, with the pad edge at the bottom and the core edge at the top
(``doc/slice_layout.rst``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Layer
     - Meaning
   * - PAD
     - inout
     - VDD
     - TopMetal2, pad edge
     - the I/O pad, to the output drains. Capacitance 2.71 pF at 0 V and
       2.71 pF at 3.3 V on the pad (small signal, tt, 27 C, bank powered
       at 3.3 V); leakage at 3.3 V on the pad 4.96 nA out of the pad
       (fast_hot, 85 C, supply at 3.6 V). Both extracted, from ``signoff
       sim signoff/lisca.toml pad_cap --corner tt`` and ``--corner
       fast_hot``, circuits of commit 6327eb1, bench of commit b0bb8ea
       (``benches/pad_cap.sp``, pad 1)
   * - VDD
     - supply
     - VDD
     - TopMetal1, edge to edge
     - the VDD bus segment
   * - VSS
     - supply
     - VSS
     - TopMetal2, edge to edge
     - the VSS bus segment
   * - ESD_RC
     - analog, common to the bank
     - between VSS and VDD
     - Metal2, edge to edge
     - the trigger bus; joins only slices and power clamps
   * - PGATE
     - input
     - VDD
     - Metal2, core edge
     - gate of the 4 driven output PMOS fingers (100 um)
   * - NGATE
     - input
     - VDD
     - Metal2, core edge
     - gate of the 4 driven output NMOS fingers (40 um)

The power clamp, ``power_clamp`` (``cells/power_clamp.spice``), has three
pins: VDD and VSS (supply, the pad's rails) and ESD_RC (the trigger bus,
driven by its rppd and loaded by its capacitor). It is not drawn. The
clamp gate of each block is an internal net named ``gate``, labelled in
the slice layout so that a bench can probe it on the schematic and the
extraction alike.

Placing the bank
----------------

You abut the eight slices at the 80 um pitch, so that their VDD, VSS and
ESD_RC bus segments join edge to edge, and you put the VSS pad's power
clamp at one end and the VDD pad's at the other. The bank's figures
assume these bus and strap resistances, which the drawn slice meets
(``make busres``, drawn):

.. list-table::
   :header-rows: 1

   * - Net
     - Assumed in the bank
     - Drawn slice
   * - VDD bus, one pitch
     - 0.2 ohm
     - 0.040 ohm
   * - VSS bus, one pitch
     - 0.05 ohm
     - 0.020 ohm
   * - ESD_RC bus, one pitch
     - 8 ohm
     - not measured (1 um Metal2, 80 um)
   * - pad, VDD and VSS straps of a slice
     - 0.05, 0.05 and 0.02 ohm
     - 0.021, 0.013 and 0.0015 ohm

Keep the half pitch of bus at each power pad within the same values when
you draw the power clamps. The benches load the bank with 200 pF of chip
capacitance, as ten 20 pF capacitors through 5 ohm, one at each position
between the local rails, and hold every PGATE at its local VDD and every
NGATE at its local VSS through 1 kohm, as an idle predriver would. If your
chip differs much from this, the figures below do not carry over
unchanged. Connect nothing of your own to ESD_RC, because any load on it
shifts the trigger's time-out and threshold.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, VDD9 to VSS0
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - Supply ramp at power-up
     - no faster than 3.6 V in 20 us (the ramp bench), see Limits of use
   * - Supply step
     - 300 mV with a 1 ns edge on the corner's supply (the step bench)
   * - Zaps
     - 1 kV HBM (100 pF, 1.5 kohm, 7.5 uH) on the unpowered chip; on the
       powered chip, see Zaps on a powered chip
   * - CDM
     - 125 V field-induced CDM on the unpowered chip, see CDM

The sign-off runs three corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). The
zap and hold rows are unpowered and run at -20 and 85 C at each process
corner. The leakage rows run at tt alone (``leakage``) and at fast_hot
alone (``leakage_hot``), as the specification sets them. Outside CI,
``make crossings`` runs every bench at six more points: ff at 85 C and
3.0 V with wcs and with bcs passives, ff at -20 C and 3.6 V with wcs
passives, ss at -20 C and 3.0 V with bcs passives, ss at 85 C and
3.6 V with wcs passives, and ss at -20 C and 3.6 V with bcs passives.

Results
-------

The bank's figures come from ``signoff run signoff/lisca.toml`` in the CI
run of commit f32e7c7 (``.ci/run`` on a clean clone), the model's rows
included; every row that existed before reads there as it did in the
sign-off run of commit 4dcbed1 to the digits shown. It is the
extracted view: the drawn slice, extracted for capacitance, in all eight positions,
with the power clamps as schematics. Where a row runs at -20 and 85 C, a
cell gives the worse of the two, with its temperature. Rows marked "own"
are the project's own, beside the specification's; a missed row stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 15 15 15

   * - Row
     - Limit
     - View
     - tt
     - slow_cold
     - fast_hot
   * - Buffer voltage at tt, 27 C (``vbuf_tt``)
     - at most 6.0 V
     - extracted
     - 4.39 V
     -
     -
   * - Buffer voltage, eight zaps (``vbuf``)
     - at most 6.0 V
     - extracted
     - 4.49 V (85 C)
     - 4.64 V (85 C)
     - 4.35 V (85 C)
   * - Spread of the eight peaks (``vbuf_spread``)
     - at most 10%
     - extracted
     - 2.46% (85 C)
     - 2.36% (85 C)
     - 2.49% (85 C)
   * - Clamp current density (``clamp_density``)
     - at most 1.0 mA/um
     - extracted
     - 0.178 mA/um (-20 C)
     - 0.175 mA/um (-20 C)
     - 0.181 mA/um (-20 C)
   * - Buffer voltage, stretch (``vbuf_stretch``)
     - at most 5.0 V
     - extracted
     - 4.49 V (85 C)
     - 4.64 V (85 C)
     - 4.35 V (85 C)
   * - Trigger hold time (``hold_time``)
     - at least 600 ns
     - extracted
     - 1061 ns (85 C)
     - 1385 ns (-20 C)
     - 723.9 ns (85 C)
   * - Hold time, 20 mismatch samples (``hold_mismatch``)
     - at least 600 ns
     - extracted
     - 1186 ns (least of 20)
     -
     -
   * - Gate after time-out (``hold_release``)
     - at most 0.3 V
     - extracted
     - 2.0 uV (85 C)
     - 0.41 uV (85 C)
     - 6.6 uV (85 C)
   * - Clamp current, supply ramp (``ramp_current``)
     - at most 1 mA
     - extracted
     - 0.64 uA
     - 0.65 uA
     - 0.64 uA
   * - Clamp gate, 300 mV step (``step_gate``)
     - at most 0.3 V
     - extracted
     - 44.3 mV
     - 44.5 mV
     - 43.7 mV
   * - Bank leakage at 3.3 V, 27 C (``leakage``)
     - at most 200 nA
     - extracted
     - 1.13 nA
     -
     -
   * - Bank leakage, stretch (``leakage_hot``)
     - at most 2000 nA
     - extracted
     -
     -
     - 139 nA
   * - Gate re-fires after release, own row (``gate_refires``)
     - at most 0
     - extracted
     - 0 (-20 C)
     - 0 (-20 C)
     - 0 (-20 C)
   * - Negative zap, local VSS to pad, own row (``vneg_max``)
     - at most 6.0 V
     - extracted
     - 2.66 V (85 C)
     - 2.74 V (85 C)
     - 2.58 V (85 C)
   * - Clamp gate, 450 mV step from 1 ohm, own row (``step_margin``)
     - at most 0.3 V
     - extracted
     - 67.2 mV
     - 67.6 mV
     - 66.3 mV
   * - Bank leakage settled, own row (``leak_settled``)
     - from -1 to 1%
     - extracted
     - 0.46%
     -
     - 0.29%
   * - Buffer voltage, powered zap, own row (``vbuf_powered``)
     - at most 6.0 V
     - extracted
     - 6.20 V (-20 C), missed
     - 6.07 V (-20 C), missed
     - 6.36 V (-20 C), missed
   * - Supply current after a powered zap, own row (``isup_after_ua``)
     - at most 10 uA
     - extracted
     - 0.0304 uA (-20 C)
     - 0.0879 uA (-20 C)
     - -0.575 uA (-20 C)
   * - CDM at 125 V, own row (``cdm_vbuf_125``)
     - at most 6.0 V
     - extracted
     - 5.74 V (85 C)
     - 5.88 V (85 C)
     - 5.64 V (85 C)
   * - CDM at 250 V, own row (``cdm_vbuf``)
     - at most 6.0 V
     - extracted
     - 10.4 V (85 C), missed
     - 10.9 V (85 C), missed
     - 10.1 V (85 C), missed
   * - Local rail, CDM at 250 V, own row (``cdm_rail``)
     - at most 6.0 V
     - extracted
     - 4.56 V (85 C)
     - 4.65 V (85 C)
     - 4.48 V (85 C)
   * - Model hold time against transistors (``model_hold``)
     - within 10%
     - model
     - -3.1% (1164 against 1201 ns)
     - -0.7% (1375 against 1385 ns)
     - -3.9% (696 against 724 ns)
   * - Model hold time, own row (``model_hold_ns``)
     - at least 600 ns
     - model
     - 1164 ns
     - 1375 ns
     - 696.0 ns

The slice alone (``signoff/io_slice.toml``): ``make slice`` (``signoff
run signoff/io_slice.toml``) on commit eb9e345 ended SIGNOFF PASS, with
zero DRC errors and an LVS match for the slice (180 devices) and for a row
of eight abutting slices (1440 devices), the 150 mA pulse at 5.44 V at
worst (slow_cold, 85 C, extracted) and the drawn buses and straps at
0.040 ohm (VDD bus), 0.020 ohm (VSS bus), 0.021 ohm (pad strap), 0.013
ohm (VDD strap) and 0.0015 ohm (VSS strap), measured once at the kit's
highest sheet resistance at 85 C, which bounds every corner. signoff's own
table marks the bank's rows "met on the schematic", because the power
clamps stay schematics.

The thinnest margins are these. The hold time at fast_hot and 85 C is
124 ns over the limit, 21%. The CDM buffer voltage at 125 V reads 5.88 V
at slow_cold and 85 C, 2% under the limit. The slice pulse at slow_cold
and 85 C is 0.56 V under the limit (9%), with the slice alone.

These records outside CI, all on the extracted slice unless named, add to
the table:

- ``runs/mismatch.md`` (``make mismatch``, commit d060ae7): 100 samples at
  tt, 27 C, give a least hold time of 1178 ns (mean 1207 ns, standard
  deviation 11.3 ns), and 20 at fast_hot, -20 C, 892 ns (mean 911 ns,
  9.2 ns). No sample re-fires.
- ``runs/cdm.md`` (``make cdm``, commit d060ae7): at tt, 27 C, extracted,
  every buffer and rail figure is within 6.0 V at 125 V (4.51 V charged
  positive, 5.68 V charged negative), none at 250 V (8.09 and 10.21 V) or
  500 V (13.2 and 17.7 V, the rail 7.26 V).
- ``runs/extracted.md`` (``make compare``, commit a1ed7b9, whose uncommitted
  changes were documents only): the tt zap of each pad on the schematic and
  on the extracted 96-finger slice agree within 1.6 mV, against 0.2 V.
- ``runs/model.md`` (``make model-compare``, commit c8c0653): the model rows
  above, the model's pad 1 zap 5 to 9% high and its ramp supply current
  within -4 to +13%.
- ``runs/crossings.md`` (``make crossings BENCHES="hold step ramp leak
  zap_powered"``, commit daef387, schematic): the hold, step, ramp,
  leakage and powered-zap benches at the six crossings of
  ``runs/crossings.toml``, every row with a figure at every crossing:
  ``hold_time`` at least 724 ns, ``hold_release`` at most 6.7 uV,
  ``step_gate`` at most 46.7 mV, ``step_margin`` at most 71.0 mV,
  ``ramp_current`` at most 0.67 uA, ``leakage`` at most 109 nA,
  ``isup_after_ua`` at most 0.067 uA, ``leak_settled`` within 0.48 %, no
  re-fire; ``vbuf_powered`` 5.75 to 6.67 V, missed at four crossings
  (6.67 V at ss, -20 C, 3.6 V, bcs).
- ``runs/upath.md``: the up-path of one slice's output PMOS drops 2.30 V at
  0.6 A from -20 to 85 C (schematic).

You can use the model for supply sequences and zaps of your own: write a
stimulus file (``doc/model.rst``) and run it with the parameter file of
your corner.

Main curves
-----------

All four curves were simulated at tt and 27 C on the schematic. Each
plot's title names the command that made it and the commit of its
circuits.

.. figure:: zap_pad1.png

   Zap on pad 1, 1 kV HBM, tt, 27 C, schematic, circuits of commit
   8f7361f, from ``make plot`` (the main job's run of ``benches/zap.sp``).
   PAD 1, VDD at slice 1, the slice 1 clamp gate and ESD_RC at slice 1, all
   to the VSS pad, with the tester current below.

PAD 1 peaks at 4.41 V at 17.2 ns, with the tester current (0.61 A). The
buffer voltage, taken to the local VSS of slice 1, is 4.39 V
(``vbuf_tt``, schematic). VDD at slice 1 is about 2.0 V, so the up-path
through the output PMOS takes about 2.4 V of it. The slice clamp gate
passes 1 V within 3 ns and then follows VDD, while ESD_RC at the slice
stays near 0.1 V.

.. figure:: hold.png

   Hold test, VDD pad to 5.0 V through 10 ohm with a 10 ns edge, tt,
   27 C, schematic, circuits of commit 29cd394, from ``make plot-hold``
   (``benches/hold.sp``). Above, every clamp gate (thick) and its local
   rail (thin), each to its local VSS. Below, each gate as a fraction of
   its local rail, with half the rail dashed and a dot where each gate
   falls below it, as ``benches/hold_measure.py`` takes it.

The clamps hold the local rails at 1.39 V (position 0) to 1.57 V
(position 9) until the trigger times out. The VSS pad's clamp releases
first, at 1010 ns, which sets ``hold_ns`` in this run, and the VDD pad's
follows at 1549 ns. Each power-pad gate falls within about 10 ns, and the
rail's jump as the VDD pad lets go (1.72 to 2.03 V) overshoots once by
about 60 mV and settles. The slices then let the rail rise to 5 V at
about 0.9 V/us, while their gates sit between 0.7 and 2.4 V and carry the
source's current, and they fall below half their rails from 2069 ns
(slice 1) to 3947 ns (slice 8). No gate rises above half its rail again,
and the highest gate over the last 2 us is 27 uV (``hold_measure.py`` on
this run). Note that slice 1's gate had come down to 0.70 of its rail
when the VDD pad released, which lifted it back to 0.94. The slice
inverter's weak NMOS is sized for this order of release.

.. figure:: slice_pulse.png

   The slice alone, unpowered, ESD_RC held at VSS, 150 mA for 100 ns with
   10 ns edges from a 50 ohm source into PAD, tt, 27 C, schematic,
   circuits of commit 29cd394, from ``make plot-pulse``
   (``benches/slice_pulse.sp``). PAD, VDD and the clamp gate against VSS,
   with the 6.0 V limit, and the current into PAD below. A 1 ns edge lifts
   the pad above 6.0 V for about a nanosecond, while the clamp gate
   catches up with VDD.

The pad peaks at 4.97 V and VDD at 3.70 V, at 20 ns, and both stay flat
for the 100 ns. The clamp gate follows VDD (3.66 V), because ESD_RC is
held low. The source drives 171 mA, more than 150 mA, because the pad
stays under the 6.0 V limit. This 27 C figure falls between the 4.78 V
at -20 C and 5.18 V at 85 C of the tt corner in the slice's sign-off
(extracted, ``doc/slice_layout.rst``).

.. figure:: ramp.png

   Supply ramp at 3.6 V per 20 us into the VDD pad through 1 ohm, to
   3.3 V, tt, 27 C, schematic, circuits of commit 29cd394, from ``make
   plot-ramp`` (``benches/ramp.sp``). The VDD pad and the far rail (the
   VSS pad's end of the bank), and the summed drain current of the ten
   clamps.

The far rail follows the VDD pad within 0.04 mV. The summed clamp current
peaks at 0.52 uA at 0.37 us (``clamp_ipeak_ma`` = 0.000524 mA on this
run) and falls to 0.07 nA the moment the ramp stops. It follows the ramp's
slope, not the rail, so it is the charging of the clamps' drain
capacitance and not channel current: no clamp turns on.

.. figure:: io_slice_layout.png

   The drawn I/O slice, 80 um by 198.4 um, from ``make layout-png``
   (``build/gds/io_slice.gds`` of commit eb9e345): output PMOS at the pad
   edge (bottom), the slice clamp, the output NMOS in four rows, then the gate
   pull-down, the local capacitor and the core edge.

Area
----

The slice is drawn (``layout/io_slice.py``): 80 um by 198.4 um, 15,872 um²
(drawn, as the slice's LVS in ``make slice`` on commit eb9e345 reported
it). The row of eight is 640 um by 198.4 um, 126,976 um².

The power clamp is not drawn, so its area is an estimate from its
devices. The clamp NMOS is taken as the slice clamp is drawn (1.67 um a
finger along a row 23 um tall with its ptap ring and its drain and source
bars), the capacitor and the resistor at their plate and meander sizes,
the small devices at five times their gate area, and 30% is added for
wiring, straps and guard rings.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis of the estimate
     - Area
   * - Clamp NMOS, 120 fingers of 10 um / 0.6 um
     - two rows of 60 fingers, 105 um by 46 um
     - 4,830 um²
   * - cap_cmim 52 um by 52 um
     - plate with 1 um around it, 54 um by 54 um
     - 2,920 um²
   * - rppd 1 um by 1200 um
     - meander at a 2 um pitch, with its contact heads
     - 2,500 um²
   * - Buffer, latch and two rhigh pull-downs
     - 80 um² of gates times five, and 85 um of rhigh at a 1.5 um pitch
     - 600 um²
   * - Wiring, straps and guard rings
     - 30% of the above
     - 3,260 um²
   * - Power clamp, estimate
     -
     - about 14,100 um²

The bank is then about 155,000 um², of which the two power clamps,
about 28,200 um², are estimated. The capacitor is assumed beside the
clamp, not over it. The bond pads lie beyond the pad edge and are in
neither figure.

Zaps on a powered chip
----------------------

``benches/zap_powered.sp`` ramps the bank's supply from 0 at 3.6 V per
20 us to the corner's supply, through 1 ohm and 10 nH at the VDD pad, lets
it settle for 12 us, and zaps pad 1 and then pad 8 at 1 kV from a tester
whose capacitor's far plate steps from 0 to 1 kV; each run ends 6 us
after its zap. No operating point is asked for. Over the microsecond
before the step every rail and both ends of ESD_RC must sit within 10 mV
of the supply (4.6 mV at worst, slow_cold), and the tester's peak must
fall within 0.55 to 0.67 A, or the figures fail.

.. list-table:: Powered zap, extracted slice, circuits of commit 3f6c444 (``signoff sim signoff/lisca.toml zap_powered``); the worse of -20 and 85 C
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Buffer voltage, pad 1 (``vbuf_powered``)
     - at most 6.0 V
     - 6.21 V (-20 C), missed
     - 6.07 V (-20 C), missed
     - 6.36 V (-20 C), missed
   * - Buffer voltage, pad 8
     - at most 6.0 V
     - 6.13 V (-20 C), missed
     - 5.98 V (-20 C)
     - 6.30 V (-20 C), missed
   * - Supply current, last microsecond (``isup_after_ua``)
     - at most 10 uA
     - 0.031 uA (-20 C)
     - 0.089 uA (-20 C)
     - -0.58 uA (-20 C)
   * - Firing delay, rail 0.7 V above ESD_RC to ESD_RC at half rail (``firing_ns``)
     - printed
     - 0.97 to 1.00 ns
     - 1.11 to 1.14 ns
     - 0.83 to 0.86 ns
   * - Tester peak current
     - 0.55 to 0.67 A
     - 0.609 A
     - 0.608 to 0.609 A
     - 0.608 to 0.609 A

The buffer voltage of a powered zap misses the 6.0 V limit by up to
0.36 V (fast_hot, -20 C). Without the detector it read 7.36 V at tt;
with the detector alone 6.30 to 6.56 V. Each power pad's detector
drives its own clamp's buffer directly (a 20 um pull-down of its second
stage from the coupled node), two stages after the detector's buffer,
which took 0.17 to 0.26 V off every figure (``doc/design_notes.rst``,
"Powered zap: the firing delay and the direct drive, change by change").
At the crossings of ``runs/crossings.md`` the figure is given for each.

The detector fires about 1 ns after the rail has risen 0.7 V above
ESD_RC, and every clamp then conducts; until then the 200 pF of chip
capacitance lets the rail climb at about 0.5 V/ns, and the output PMOS
up-path adds 1.3 to 1.6 V on top, which is why the buffer voltage peaks
2.4 to 2.5 ns after the zap and stays above 6.0 V. The clamps then hold
the rail near 1.9 V against the supply for about 1 us (0.8 to 0.9 A from
the supply through 1 ohm), until the lock-out releases them: the power
pads first, the slices within about 0.2 us after. The supply current
over the last microsecond is 0.1 uA or less, or slightly negative as the
tester's capacitor drains back through the pad. Your supply must
tolerate this short circuit for about 1 us after a zap.
``doc/zap_powered_pad1.png`` shows the pad 1 run at tt, 27 C, schematic.

CDM
---

``benches/cdm.sp`` discharges pad 1 and pad 8 of the unpowered bank in a
field-induced CDM tester (``cdm_tester``): the chip's 5 pF to the field
plate as 0.5 pF at each VSS position, and the discharge head as a series
circuit of 3 nH of pogo inductance, 73 ohm of arc and contact resistance
and the 1 ohm current disc (ANSI/ESDA/JEDEC JS-002, its simplified tester
schematic). The head was fitted so that the standard's small verification
module (6.8 pF) at 500 V gives a first peak of 5.77 A and 0.46 ns at half
height. The targets it was fitted to (5.75 A within 15%, 0.25 to 0.60 ns)
are the standard's figures as recalled, not checked against a copy of its
waveform table, which was not available here; every CDM current below
scales with them. The fit has no undershoot.

.. list-table:: CDM, extracted, ``signoff run signoff/lisca.toml`` on commit 4dcbed1
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Buffer voltage at 125 V (``cdm_vbuf_125``)
     - at most 6.0 V
     - 5.74 V (85 C)
     - 5.88 V (85 C)
     - 5.64 V (85 C)
   * - Buffer voltage at 250 V (``cdm_vbuf``)
     - at most 6.0 V
     - 10.4 V (85 C), missed
     - 10.9 V (85 C), missed
     - 10.1 V (85 C), missed
   * - Local rail at 250 V (``cdm_rail``)
     - at most 6.0 V
     - 4.56 V (85 C)
     - 4.65 V (85 C)
     - 4.48 V (85 C)
   * - Peak drain current density (``cdm_jd``, printed)
     - none
     - 2.8 mA/um
     - 2.8 mA/um
     - 2.8 mA/um

125 V is the highest level benched that meets 6.0 V on both pads and in
both polarities at every corner. The peak drain current density in the
output devices and clamps reaches about 2.8 mA/um at 250 V, almost three
times the 1.0 mA/um that the specification holds the clamps to under HBM;
the kit's models say nothing of the damage this does in a nanosecond,
since they have no parasitic bipolar and no thermal model.

Charged positive, the charge leaves the pad through the output NMOS:
the 92 held-off fingers conduct as channels with the pad as their source
within the nanosecond, and their drain junctions are forward. The slice
holds 96 output NMOS fingers for this reason (198.4 um high). Charged
negative, the charge enters the pad through the output PMOS junctions and
channels into the local VDD, which rises to about 4.5 V at 250 V because
the clamp gates lag the nanosecond pulse. The per-finger currents are the
kit's models' (``benches/cdm_finger.sp``); the finger counts, the channels
that conduct and the rail are the circuit's. By the budget in
``doc/design_notes.rst``, 250 V would need 130 output NMOS fingers (a
233 um slice) charged positive and a rail held under about 2 V at 2.7 A
charged negative; neither fits within 200 um.

Two supply domains
------------------

Two lisca banks, A and B, each with its own VDD and VSS pads, power
clamps and ESD_RC, both 3.0 to 3.6 V, may share a ring at one boundary:
A's VDD pad end abuts B's VSS pad end. Add two blocks there:

- ``vss_link`` (``cells/vss_link.spice``), between A's VSS bus at its
  last position (VSSA) and B's VSS pad (VSSB): sixteen of the kit's
  ``diodevss_4kv``, eight a direction in anti-parallel, each with its
  guard ring on its cathode's ground. It carries a zap from a pad of one
  domain to the VSS pad of the other; the grounds are joined through the
  p-substrate anyway, so it adds no path that the silicon lacks.
- ``xing_rx`` (``cells/xing_rx.spice``), for each signal from A to B: a
  receiver inverter in B behind a 4.9 kohm rppd, a gate-grounded NMOS
  down clamp and an up clamp to VSSB only. Nothing on its gate reaches
  VDDB, so a signal from a powered A into a gated-off B finds no forward
  junction; its clamps leak 5.3 nA at 3.6 V (ff, 85 C). Drive IN from a
  predriver at A's rails beside the boundary.

Never join the two VDDs: either domain may be gated off while the other
runs. The link's sixteen diodes are each 14.3 by 37.1 um in the kit's
PCell, about 8,500 um2 before their wiring (not drawn here); the
receiver's devices are small beside its 800 um detector resistor. The link has no layout here, and no two-bank layout is drawn: two
VSS nets that both tap the substrate are one net to extraction and LVS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Domain
     - Meaning
   * - VSSA
     - ``vss_link``
     - supply
     - VSS of A
     - A's VSS bus at its last position
   * - VSSB
     - ``vss_link``
     - supply
     - VSS of B
     - B's VSS pad at the boundary
   * - IN
     - ``xing_rx``
     - input
     - A's predriver
     - the signal from A, 0 V to A's supply
   * - OUT
     - ``xing_rx``
     - output
     - B
     - the inverted signal to B's core logic
   * - VDDB, VSSB
     - ``xing_rx``
     - supply
     - B
     - B's rails beside the boundary

The benches place the two banks as above with 1 kohm of substrate between
the grounds (an estimate from the kit's substrate of 50 ohm cm; the
design notes give it) and the receiver's OUT loaded with 20 fF. Zaps at
1 kV, unpowered, in both polarities: pads 1 and 8 of A to B's VSS pad,
pads 1 and 8 of B to A's VSS pad, A's VDD pad to B's VSS pad. The two
benches split them by the direction of their current across the boundary
(``cross_zap``: A's pins positive and B's negative; ``cross_zap_back``
the others). The sequence bench powers A with B at 0 V, ramps B in 20 us
with A on, then turns A off, with A's predriver high and then low.

**Figures.** From the CI run of commit f32e7c7 (``.ci/run`` on a clean
clone, ``signoff run signoff/lisca.toml``), the extracted view: the drawn
slice in all sixteen positions, the power clamps, the link and the
receiver as schematics. Every row is the project's own, at each corner at
-20 and 85 C; a cell gives the worse of the two, with its temperature.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Pad to local VSS, current from VSS_A to VSS_B (``vbuf_cross``)
     - at most 6.0 V
     - 4.49 V (85 C)
     - 4.64 V (85 C)
     - 4.35 V (85 C)
   * - The same, current from VSS_B to VSS_A (``vbuf_cross_back``)
     - at most 6.0 V
     - 4.49 V (85 C)
     - 4.64 V (85 C)
     - 4.35 V (85 C)
   * - Receiver's gate to B's rails (``xing_gate``)
     - at most 6.0 V
     - 2.93 V (85 C)
     - 3.07 V (85 C)
     - 2.82 V (-20 C)
   * - The same, other direction (``xing_gate_back``)
     - at most 6.0 V
     - 2.57 V (85 C)
     - 2.67 V (85 C)
     - 2.48 V (85 C)
   * - VSS_A to VSS_B (``vss_offset``)
     - at most 6.0 V
     - 1.10 V (-20 C)
     - 1.10 V (-20 C)
     - 1.10 V (-20 C)
   * - The same, other direction (``vss_offset_back``)
     - at most 6.0 V
     - 1.10 V (-20 C)
     - 1.10 V (-20 C)
     - 1.10 V (-20 C)
   * - Link current density (``link_jd``)
     - at most 1.0 mA/um
     - 0.657 mA/um (-20 C)
     - 0.658 mA/um (-20 C)
     - 0.657 mA/um (85 C)
   * - The same, other direction (``link_jd_back``)
     - at most 1.0 mA/um
     - 0.658 mA/um (85 C)
     - 0.658 mA/um (-20 C)
     - 0.657 mA/um (-20 C)
   * - A's rail, +1 kV on A's VDD pad (``rail_cross``)
     - at most 6.0 V
     - 2.38 V (85 C)
     - 2.52 V (85 C)
     - 2.25 V (85 C)
   * - A's rail, -1 kV on A's VDD pad (``rail_cross_back``)
     - at most 6.0 V
     - 1.72 V (-20 C)
     - 1.75 V (-20 C)
     - 1.69 V (-20 C)
   * - Current across the boundary, one domain off (``seq_ua``)
     - at most 1 uA
     - 0.54 nA (85 C)
     - 0.10 nA (85 C)
     - 5.26 nA (85 C)
   * - Clamp current, B ramped with A on (``seq_clamp_ma``)
     - at most 1 mA
     - 0.57 uA (85 C)
     - 0.53 uA (85 C)
     - 0.62 uA (85 C)

Every pad of both banks in every combination (``make domains``,
``runs/domains.md``, tt, 27 C, extracted, commit d05234e) reads at most
4.39 V at a pad, 2.93 V on the receiver's gate, 1.03 V between the VSS
pads and 0.658 mA/um in the link. The sequence bench at the six
crossings of ``runs/crossings.toml``, with each domain at 3.0 and 3.6 V,
reads at most 5.3 nA across the boundary and 0.63 uA of clamp current.
The link carries 15 uA at 0.3 V of ground offset (85 C; 0.13 nA at
-20 C), against 300 uA in the 1 kohm of substrate (``link_ua_300mv``,
printed by the sequence bench, no row). The receiver's delay with the
bench predriver (``xing_delay_ns``, the worst of one edge each way at
3.0 and 3.6 V, no row; ``signoff sim signoff/lisca.toml xing`` on commit
5503f47, schematic) is 0.35 ns at tt, 0.38 ns at slow_cold and 0.33 ns at
fast_hot; the series resistor adds about 0.2 ns of it.

.. figure:: cross_zap_pad1.png
   :width: 100%

   Cross zaps of pad 1 of A (left, current from VSS_A to VSS_B) and of
   pad 1 of B (right, the other way), each at +1 kV to the other bank's
   VSS pad: the zapped pad against its local VSS, the two VSS pads apart,
   the receiver's gate against B's rails, the tester's and the link's
   currents. ``make plot-cross``: tt, 27 C, schematic, the circuits of
   the commit named in the plot's caption.

**More than two domains.** Put a ``vss_link`` at every boundary between
two banks' grounds, and an ``xing_rx`` in the receiving domain for every
signal that crosses a boundary, in either direction (a signal from B to
A needs one in A). A zap between two domains that do not abut crosses
every link between them, and each adds its drop (about 1 V at 0.6 A) to
the ground offset; only one boundary has been simulated. Join no VDDs.

**Limits of the boundary blocks.** While A's supply falls with its
predriver high, IN passes B's threshold slowly and B's receiver draws up
to about 230 uA from B's supply for some microseconds; with A off, IN
floats near 0 V and B reads low only by the predriver's leakage. Add a
Schmitt input or an isolation enable in B where either matters. The up
clamp of ``xing_rx`` conducts only above 6 V (100 uA at 7.1 to 8.7 V), a
backstop for overstress; the gate's margin in a zap comes from the link.

Limits of use
-------------

The following are not covered by any bench or row, and no figure in this
datasheet holds for them.

- More than two supply domains, and two domains other than as in "Two
  supply domains": one boundary, A's VDD pad end against B's VSS pad
  end, with ``vss_link`` and ``xing_rx`` there. The real-number model
  covers one domain.
- CDM above the level in the CDM section, and CDM on pads other than 1
  and 8. The tester's calibration rests on the standard's figures as
  recalled (see CDM).
- Zaps other than those benched: positive zaps from each I/O pad to the
  VSS pad on the unpowered chip, zaps on pads 1 and 8 of the powered
  chip, negative zaps on pads 1 and 8, and the cross zaps of "Two supply
  domains". Pad-to-pad zaps, and zaps between the VDD and VSS pads of
  one bank, are not simulated. A second zap within about 2 us of a
  first on a powered chip finds the detector locked out.
- Snapback, second breakdown and latch-up. The kit's models have no
  parasitic bipolar, so no simulation here can show them. The per-finger
  taps of the output devices are drawn to keep the wells and substrate
  tied.
- The output buffer as a driver. Its drive strength, edge rates and
  output levels are not characterized here.

**Fast power-up.** The ramp bench (3.6 V in 20 us) keeps every clamp off.
A supply switched on much faster fires the detector and the clamps as the
hold test does: in ``hold.png`` (tt, 27 C, schematic, commit e2632bd)
the clamps hold the rail near 1.5 V for about 1.2 us, carrying whatever
your supply switch delivers (about 0.35 A from 5 V through 10 ohm there);
the power pads then let go, and the slices follow over about 1.1 us as
the rail climbs to the supply.
Edges between the two have not been simulated.

What changed from the classic RC clamp
---------------------------------------

The classic bulk-CMOS rail clamp puts one RC trigger, one inverter and a
large NMOS at each power pad, and gives each I/O pad a pair of diodes to
the rails. It counts on the NMOS's parasitic bipolar to snap back and
carry what the channel cannot. lisca differs in these ways, and for these
reasons.

- Every clamp stays in MOSFET conduction. The kit's models have no
  parasitic bipolar and no snapback, so a design that relied on them could
  not be simulated, let alone signed off. Every clamp is therefore sized to
  carry the whole zap with its gate driven, and the peak drain current is
  held to 1.0 mA/um (0.181 mA/um at most, schematic and extracted).
- The up-path is the output PMOS drain junctions, not a separate diode.
  In the kit's model each instance's well and bulk resistance scales as
  ng/W, so a 100 um PMOS would drop 12.5 V at 0.6 A. The output PMOS is
  therefore 1200 um as 48 single-finger instances, only 4 of them driven,
  and drops 2.30 V at 0.6 A (``runs/upath.md``, schematic). The output
  NMOS is 96 single-finger instances for the same reason, as the path of
  a negative zap and, through the channels of its 92 held-off fingers,
  of a CDM discharge with the chip charged positive.
- Every output finger has its own well or substrate tap. The schematic
  and a capacitance-only extraction give each finger its own well
  resistance whatever the layout, so the drawn slice puts an ntap strip
  beside every PMOS finger and a ptap strip beside every NMOS finger, and
  ``make layout`` fails if one is missing.
- The trigger is local and the time-out remote. Each slice fires from its
  own capacitor and inverter, so it does not wait for a trigger signal to
  cross the bank, and the rppd resistors in the two power pads set one
  time-out for all ten clamps through ESD_RC.
- The power pads have a release latch. The three-inverter buffer, timed
  out under a held supply, fired again each time the rail jumped as its
  clamp let go, and every gate chattered 47 to 211 times
  (``doc/design_notes.rst``). An NMOS gated by the second stage's output
  now holds the first stage's output low once the buffer has released,
  and the slice inverter's weak NMOS (2 um / 1.2 um) makes the slices
  release after both power pads. ESD_RC itself is not latched, so the
  clamps do not all let go at once while a zap's charge remains.
- Each clamp gate has an rhigh pull-down to its local VSS, and each power
  pad's first-stage output another, because early in a slow supply ramp
  the inverters have no gain. Before the second was added, a ramp at fast
  transistors, 85 C, wcs passives and 3.0 V lifted both power clamps to
  4.85 mA against the 1 mA limit (hand run, schematic,
  ``doc/design_notes.rst``).
