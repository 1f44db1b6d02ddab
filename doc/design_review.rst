Design review
=============

The plan was reviewed before any design work. Each finding below gives the
failing case, its severity, the fix taken and the test or run that covers it
now. Where a test is still to come, the table says which part of the work
brings it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 um output PMOS forces the zap current through the kit's well
       and bulk resistance of its drain junctions: 12.5 V at 0.6 A, so the
       buffer voltage fails by far.
     - serious
     - Output PMOS of 48 single-finger instances of 25 um / 0.5 um, 4 on
       PGATE and 44 held off on VDD. Every slice device is written one
       instance per finger, as extraction writes it.
     - ``make upath`` (``runs/upath.md``, 0 to 0.7 A at -20, 27 and 85 C);
       the zap bench at every corner on the extracted slice; ``make
       compare`` (``runs/extracted.md``), which holds the schematic and the
       extracted tt zap of each pad within 0.2 V.
   * - R2
     - Taken literally, the hold time ends at the first fall below half the
       rail, which happens in the first nanoseconds of the supply edge.
     - serious
     - A gate's hold time ends at its first fall below half its local rail
       after it has risen above 0.9 of that rail. A gate that never rises or
       never falls gives no figure.
     - Known-answer cases ``tests/cases/hold_*`` on PWL waveforms; the hold
       bench at every corner.
   * - R3
     - A lumped single-rail model reads the hold time about 12% long,
       because the bus drop lowers the far rails.
     - serious
     - The model integrates the ten rail nodes with the bus resistances,
       read from the bank's netlist, and takes each power pad's own rail
       for the trigger.
     - The model bench at all three corners (row ``model_hold``); the
       model's case ``tests/cases/model_bus.case`` (the VDD and VSS bus
       drops of a known current) and ``make model-compare``
       (``runs/model.md``).
   * - R4
     - At fast transistors and 85 C the slow supply ramp leaves ESD_RC
       behind the rail while the inverters have no gain, and the gates float
       up on 4320 um of clamps.
     - serious
     - An rhigh pull-down from every clamp gate to its local VSS (about
       200k in a slice, 50k in a power pad).
     - The ramp bench at every corner in CI, and at every crossing in
       ``make crossings`` (``runs/crossings.md``).
   * - R5
     - Eight zaps in one ngspice run: a pad whose transient stops early or
       whose measure finds nothing would keep the previous pad's value.
     - moderate
     - Every pad starts from a failing sentinel, a zap that ends before
       2 us keeps it, and the deck then prints failed figures. The decks use
       gear with reltol=1e-4.
     - ``tests/cases/zap_broken.sh``: a copy of the zap deck with the zap on
       pad 5 cut short must print failed figures.
   * - R6
     - Tiny figures such as 3e-4 mA look like a missing unit prefix to the
       sign-off tool and are refused.
     - moderate
     - ``clamp_ipeak_ma``, ``bank_na`` and ``gate_late_max`` are listed in
       their bench's ``as_printed``.
     - The ramp, leak and hold benches at slow_cold in the sign-off run.
   * - R7
     - Finger-by-finger netlists make a slow sign-off run.
     - moderate
     - The run-time budget is restated; the sign-off run uses every core.
     - The closing record of each landing gives the zap deck's time and the
       whole CI time.
   * - S1
     - The up-path relies on each output PMOS finger having its own well
       contact, as 48 single-finger instances model it. A single n-well with
       only a surrounding ring shares the well's lateral resistance among
       the inner fingers. A capacitance-only extraction writes 48 independent
       devices, so schematic and extraction agree on the same optimistic
       path.
     - serious
     - Rule for the slice layout: an ntap strip tied to VDD beside every
       output PMOS finger, with its area reserved in the slice.
     - The drawn slice (``layout/io_slice.py``) and the tap check at the
       end of ``make layout``, with its known-bad cases
       ``tests/cases/taps_missing_*``.
   * - S2
     - No check sees the resistance of the drawn buses and straps. A 20 um
       Metal2 bus over 80 um is 0.4 ohm, twice the VDD bus value, and a
       Metal2 strap of 70 by 5 um from the pad to the PMOS adds 1.4 ohm
       (0.85 V at 0.61 A).
     - serious
     - Bus and strap layers and widths are set in the bank from the kit's
       highest sheet resistance at 85 C: VDD bus TopMetal1 12 um wide
       (0.17 ohm a pitch), VSS bus TopMetal2 30 um wide (0.05 ohm a pitch),
       and straps of 0.05 ohm (pad and VDD) and 0.02 ohm (VSS) in series
       with every slice.
     - The zap bench, which carries the straps, and the bus and strap rows
       of ``signoff/io_slice.toml``, measured on the drawn slice by
       ``layout/busres.py`` (cases ``tests/cases/busres_*``).

Review of the first landing and of the changed plan
---------------------------------------------------

The landed bank was read as netlists and waveforms and run at tt and 27 C
on the schematic, and the changed plan was reviewed again. Findings V1 to
V4 come from the first, W1 to W4 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Hold bench, tt, 27 C: after time-out every clamp gate rose back
       above half its rail 47 to 211 times, the first dip of the VSS pad's
       clamp set the hold time, and each hold run took 6 to 10 minutes.
     - serious
     - A release latch in each power pad's buffer (an NMOS gated by the
       second stage's output holds the first stage's output low), and a
       weaker slice inverter NMOS, so both power pads release before any
       slice gate falls.
     - ``gate_refires`` from ``benches/hold_measure.py`` (known-answer cases
       ``tests/cases/hold_refire_*``), the project's row ``gate_refires`` at
       every corner and at -20 and 85 C, and ``make mismatch``.
   * - V2
     - A -1 kV zap of pad 1 or pad 8 read -24.5 V at the pad, because four
       output NMOS fingers were its only path.
     - serious
     - 48 single-finger output NMOS instances of 10 um, 44 held off by VSS.
     - ``benches/zap_negative.sp`` and the project's row ``vneg_max`` at
       every corner and at -20 and 85 C.
   * - V3
     - The least hold time was 654 ns at fast_hot and -20 C, 9% over the
       limit before mismatch.
     - moderate
     - R1 lengthened from 960 to 1200 um (about 300 kohm).
     - The hold rows in the sign-off run, ``make crossings``
       (``runs/crossings.md``) and ``make mismatch`` (``runs/mismatch.md``).
   * - V4
     - Only one crossing had been run, and it had failed before a repair.
     - moderate
     - ``make crossings`` runs every bench at each crossing.
     - ``runs/crossings.md``, failures included.
   * - W1
     - A command bench that ran the plain hold deck would load the tt
       libraries and the schematic cells, so the model would be compared
       with the wrong corner and view.
     - serious
     - The hold stimulus, probes and control are one include,
       ``benches/hold_stimulus.spice``, shared by ``benches/hold.sp`` and
       the deck that ``model/bench.py`` builds from the sign-off's header
       and netlist, the bank and the environment.
     - The model bench at all three corners; ``make model-compare`` sets
       the model bench's ``hold_ns`` beside the hold bench's where both run
       at one temperature; ``tests/cases/hold_sections.case`` keeps the
       hold cases' probe and control sections equal to the include.
   * - W2
     - With 48 output NMOS fingers, zap decks at 13 points and about 38
       chattering hold runs would take CI over an hour.
     - moderate
     - The negative zap runs on pads 1 and 8 only, and the release was
       repaired before hold runs were added.
     - The closing record of each landing gives the times of one zap deck,
       one hold run and the whole CI.
   * - W3
     - A slice whose output fingers share one well or region, contacted
       only by a ring, passes DRC, LVS and a capacitance-only extraction
       unchanged while its up-path is worse.
     - moderate
     - ``make layout`` ends with a KLayout check that every output PMOS
       gate has a VDD ntap and every output NMOS gate a VSS ptap nearby.
     - The tap check on the drawn slice and its known-bad cases in
       ``tests/cases/``.
   * - W4
     - 20 pF rails joined by 0.25 ohm are too stiff for a forward Euler step
       near 1 ns.
     - moderate
     - The model solves the whole resistive network by Newton's method at
       each 1 ns step, with the chip capacitors as backward-Euler
       companions; only ESD_RC and the gates are stepped, each exactly
       for its time constant.
     - ``tests/cases/model_bus.case`` and ``model_rail.case`` (a 5 ns step,
       1000 times the rails' time constant, lands on the known answers);
       ``runs/model.md`` gives the model's run time beside the
       transistors'.

Findings while the model was built
----------------------------------

These were found in the model's first runs against the transistors, at tt
on the extracted slice, and are written up with their figures in
``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Each gate taken from the rails of the step before: a
       diode-connected clamp turned fully on and off on alternate steps
       (0.123 A against a known 0.281 A), and the slices re-fired about 500
       times each after the power pads let go.
     - serious
     - The gate of a step is solved with its local rail, to first order in
       the rail and in ``x``.
     - ``tests/cases/model_rail.case`` (known rail and supply current);
       ``gate_refires_model`` of the model bench, 0 at every corner.
   * - M2
     - The power pad latched at half the rail on an interpolated curve and
       crept down over 150 ns: hold time +21%.
     - serious
     - The buffer latches as its fired curve leaves the rail.
     - ``tests/cases/model_timing.case``; ``model_hold`` at every corner.
   * - M3
     - ESD_RC's capacitors taken on the VSS pad, where the held supply's
       bus current lifts the slices' VSS by up to 0.07 V: ESD_RC started
       late and the hold time read +6%.
     - moderate
     - Each block's ESD_RC capacitance is tied to its own local VSS, and
       the part that the ``crail`` benches measure to its VDD.
     - ``model_hold`` at every corner (-2.0 to -2.5% in ``runs/model.md``);
       ``tests/cases/fit_double_crc.case``.
   * - M4
     - The kit's model of the 120-finger power clamp, one instance with
       ``ng=120``, steps by 20 to 40 mA at a drain of 3.5 to 5.3 V; the
       slice's single-finger devices have no such step. The power clamp's
       lag bench stops with 'timestep too small' above 4 V at slow_cold and
       fast_hot.
     - moderate
     - Not fixed in the circuit: the lag is fitted from 1.2 to 4 V and held
       outside, and the law smooths the step. Writing the power clamp as
       single fingers, as the slice is, would remove it; it is left for a
       review of the power clamp.
     - ``doc/model.rst`` (Fits) records it; the zap rows run the clamp as
       it is.

Review of the built specification
---------------------------------

The landing that built the specification was read as netlists and
waveforms and run against held-out cases at tt and 27 C on the schematic
(X1 to X3); a reviewer then read the plan for zaps on a powered chip, CDM,
two supply domains and the drawn power clamp (Y1 to Y5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A 1 kV zap on pad 1 of the bank powered at 3.3 V through 1 ohm and
       10 nH reads 7.36 V (pad 8: 6.92 V), with or without the power pads'
       release latch: ESD_RC sits at the rail, the slices trip only 1.6 V
       above it and the power pads never fire.
     - serious
     - A detector of the rail above ESD_RC in each power clamp pulls the
       ESD_RC bus low and fires every clamp; a lock-out releases the bank
       about 1 us later (``doc/design_notes.rst``, the detector's attempts).
     - ``benches/zap_powered.sp``, rows ``vbuf_powered`` and
       ``isup_after_ua`` at every corner and temperature;
       ``vbuf_powered`` still misses by 0.30 to 0.54 V and stands in
       ``signoff/pending``.
   * - X2
     - A 250 V CDM discharge of pad 1 puts the pad 19.6 V below its local
       VSS (18.5 V above it charged negative).
     - serious
     - A calibrated CDM tester and bench, rows at 125 and 250 V, a budget
       path by path, and 48 more held-off output NMOS fingers in the slice
       (96 in all, 198.4 um high).
     - ``benches/cdm.sp`` (rows ``cdm_vbuf_125``, met at every corner,
       5.88 V at worst, ``cdm_vbuf`` and ``cdm_rail``), the tester's
       known-answer cases ``tests/cases/cdm_small_*``, ``make cdm``
       (``runs/cdm.md``). ``cdm_vbuf`` (250 V) stands in
       ``signoff/pending`` with its best figure and the budget.
   * - X3
     - ``hold_release`` reads 0.249 V against 0.3 V at ff, 85 C, wcs
       passives: the slices linger part-on for 2 to 3 us after the power
       pads let go.
     - moderate
     - The detector's release pulls ESD_RC up to the rail when its
       lock-out trips, so no slice lingers.
     - ``hold_release`` at every corner; ``make crossings``
       (``runs/crossings.md``).
   * - Y1
     - A powered-zap bench built on the unpowered tester passes with no
       zap at all (without ``uic``) or zaps a chip that powers up with it
       (with ``uic``).
     - serious
     - The powered tester ``hbm_powered`` steps the HBM capacitor's far
       plate from 0 to 1 kV after the operating point. Before the step
       every rail and both ends of ESD_RC must sit within 10 mV of the
       supply and the tester's peak must fall within 0.55 to 0.67 A.
     - The bench's pre-checks and their cases
       ``tests/cases/powered_*``; the known-bad case
       ``powered_clamp_on`` (one slice's clamp held on) reads 0.12 A
       where ``isup_after_ua`` allows 10 uA.
   * - Y2
     - A trigger that waits for a slice to fire acts 1.35 to 1.59 V too
       late; a short pull-down re-arms while the slices are still on.
     - serious
     - The detector sees the rail above ESD_RC at about one threshold
       (0.57 V at ff, 85 C, 0.80 V at ss, -20 C) and re-arms only after
       its release has let every clamp go and its lock-out has emptied.
     - Row ``step_margin`` (450 mV step) at every corner, ``zap_powered``
       at every corner and at ``ss_cold_3v6_bcs`` in ``make crossings``,
       ``gate_refires`` and ``hold_release``; the fault
       ``detector_timeout`` (pull-downs without their time-out) is caught
       by ``hold_release``.
   * - Y3
     - 250 V CDM needs about 170 output NMOS fingers and a 265 um slice;
       nothing bounds the current density.
     - serious
     - The budget with the calibrated tester (``doc/design_notes.rst``):
       130 fingers for +250 V, a 233 um slice; the slice now holds 96
       within 200 um. ``cdm_jd`` is printed.
     - ``benches/cdm.sp`` and ``make cdm`` (125, 250 and 500 V, both
       polarities).
   * - Y4
     - Two-domain DC rows: a link leakage that the substrate always
       carries, and a sequencing row that reads zero with the predriver
       low.
     - serious
     - No link-leakage row: the benches model the substrate as a stated
       1 kohm (50 ohm cm, two tapped regions 5 um apart along the bank's
       height) and print the link's current at 0.3 V for the record;
       ``vss_offset`` and ``link_jd`` bound the link in a zap; the
       sequence bench runs both predriver states; ``xing_rx`` clamps to
       VSSB only, so nothing on its gate reaches an unpowered VDDB.
     - ``benches/cross_zap.sp`` and ``benches/cross_zap_back.sp`` (rows
       ``vbuf_cross``, ``xing_gate``, ``vss_offset``, ``link_jd``,
       ``rail_cross`` and their ``_back`` twins), ``benches/sequence.sp``
       (``seq_ua``, ``seq_clamp_ma``, both predriver states, both
       directions), ``make domains`` (``runs/domains.md``).
   * - Y5
     - Once the power clamp is drawn, the trigger resistor faults patch
       only the schematic while the benches simulate the drawing, so
       neither row moves.
     - serious
     - Not built yet: the patch will shorten R1 in the power clamp's
       layout script too, with ``build = "make layout"``.
     - The drawn power clamp's work, still to come; today the power clamp
       is simulated as its schematic, so both faults still bite.

Review of the powered-zap and CDM landing
-----------------------------------------

The landing of the detector, the 96-finger slice and the CDM bench (commit
6327eb1) was read as netlists, waveforms, records and the pending list,
run on a clean clone and against held-out cases (Z1 to Z5); a fresh
reviewer then read the changed plan (Q1 to Q4). The fixes below are those
of the work that followed; the figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - ``slice_inversion`` (every slice clamp's gate on ESD_RC): in CI of
       commit 797f9ac the leak bench stopped on the patched copy with
       'timestep too small' at 10.9 us (node vdd9), so ``leakage`` gave an
       error, not a figure, and the fault went into ``signoff/pending``.
     - serious
     - The stop was a NaN Newton iterate across a firing of the faulted
       bank's oscillation, entered with a 7.6 ns step; the leak bench now
       takes steps of at most 5 ns and runs the oscillating bank to its
       end (``doc/design_notes.rst``, the slice inversion fault). That
       faulted run takes 42 CPU minutes, so the fault is aimed at the
       slice's short ``slice_pulse`` row, which it fails with a number,
       and it left ``signoff/pending``.
     - The fault entry ``slice_inversion`` in ``signoff/io_slice.toml``
       (``fails = "spec:slice_pulse"``): 13.44 to 13.49 V against 6.0 V
       on the extracted faulted slice at every corner; a hand run of the
       leak deck on the patched copy (tt, extracted) reads ``bank_na``
       5.68e8 nA against 200 nA.
   * - Z2
     - Runs stop at corners that the specification's ranges allow: the
       powered zap on pad 1 at fast_hot on the extracted slice, the
       powered zap at two -20 C, 3.6 V crossings, the step bench's
       operating point at ff, -20 C, 3.6 V, wcs; the step and powered-zap
       operating points rested on ngspice's transient fallback.
     - serious
     - No powered bench asks for an operating point: the supply ramps
       from 0 inside the transient. The powered zap, hold and step
       benches take vntol 100 uV, with which Newton's method converges on
       the nodes near VSS while amperes flow, and the powered zap a 10 ns
       maximum step through the lock-out's release. The model's DC block
       benches take rshunt 1e12, with which no sweep point falls to the
       transient operating point, and ``fit.py`` now fails a deck whose
       log shows one. The causes, the copies that showed them and each
       setting's effect are in the design notes ("Runs that stop: the
       causes and the fixes").
     - CI's ``signoff run`` with every row measured at every corner;
       ``make crossings BENCHES="hold step ramp leak zap_powered"``
       (``runs/crossings.md``) with every figure present;
       ``tests/cases/fit_run_recovered`` (a transient operating point
       fails the model's block benches).
   * - Z3
     - CI took 62 minutes, twice its aim.
     - serious
     - The test cases run on the cores; the known-bad cases run one pad
       (``powered_clamp_on``) or two (``zap_broken``) in a short window;
       CDM discharges end at 4 ns, once settled and checked; the zaps and
       the hold test step at most 10 ns and CDM 10 ps. The bank's
       sign-off fell from 203 to about 150 CPU-minutes; the whole CI took
       171 CPU-minutes and 36 minutes on 8 cores (248 and 62 before), so
       it stays above its aim. The budget per bench is a table in the
       design notes ("CI's budget").
     - The times of the cases, each configuration and the whole CI in
       the closing note of each landing.
   * - Z4
     - The powered zap's path from the detector's threshold to a clamp
       gate is about eight stages; ``vbuf_powered`` reads 6.30 to 6.54 V.
     - moderate
     - The direct drive: a 20 um pull-down of each power pad's n2 from kg,
       two stages after the detector's buffer; with the runs going
       through it takes 0.17 to 0.26 V off every figure. The row still
       misses and stands in ``signoff/pending`` with the budget.
     - ``zap_powered`` at every corner and crossing; ``firing_ns`` and
       the table "Powered zap: the firing delay and the direct drive,
       change by change" in the design notes.
   * - Z5
     - The datasheet gives no pad capacitance or pad leakage.
     - moderate
     - ``benches/pad_cap.sp`` prints both (figures only, no row).
     - The bench's known-answer cases ``tests/cases/pad_cap_*``; the
       datasheet's pin table names its runs.
   * - Q1
     - The slice-inversion fault could not be caught by a row with a
       figure as planned: the layout patch was said to delete the ``gate``
       label, so benches probing a slice gate would error on the
       extracted copy, and the leak bench stopped on the oscillating bank
       or would print ``bank_na = failed`` from its 1 % drift check.
     - serious
     - The patch keeps the local inverter's output labelled ``gate`` (the
       drawn label on its Metal1 drain; only the clamp row's label, which
       the patch puts on ESD_RC, goes), and the extracted copy names
       ``xbank.xsN.gate`` for every slice. The leak bench prints
       ``bank_na`` whatever the drift and the drift ``bank_drift_pct`` as
       a figure of its own, which the project's row ``leak_settled`` holds
       within 1 % at tt and fast_hot.
     - ``tests/cases/leak_*`` (oscillating, drifting, settling, threshold,
       stopped and missing-trace cases); the row ``leak_settled``; the
       fault entry ``slice_inversion`` (caught by ``slice_pulse``).
   * - Q2
     - The CI budget is wrong by about two: the known-bad cases run whole
       bank decks and the bank's benches take about 175 CPU-minutes.
     - serious
     - As Z3, with the CPU-minutes per bench and point stated.
     - The design notes' table and the closing note's CPU-minutes.
   * - Q3
     - Numerics changes judged at 1% at tt can erase the direct drive's
       gain unseen.
     - serious
     - Each change was run at the six sign-off points and at the
       crossings that stopped, against the figures of commit 6327eb1 in
       absolute bands, with the firing delay (``firing_ns``, printed by
       the powered zap) recorded change by change.
     - The table "Powered zap: the firing delay and the direct drive,
       change by change" in the design notes.
   * - Q4
     - Adding gate resistance to the big clamps rests on a false premise:
       the one-instance clamp already has 35 ohm at its gate.
     - serious
     - That means was not used; the power clamp is written one instance
       per finger (ng = 1), as the slice is.
     - ``cells/power_clamp.spice``; the powered zap at fast_hot with the
       per-finger power clamp in the design notes' table.

Review of the two-domain work
-----------------------------

Found while building two banks across two supply domains (the ground link
``vss_link``, the receiver ``xing_rx`` and their benches), each with the
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - D1
     - The planted fault asked for, the link's diodes in series, leaves
       ``vbuf_cross`` nearly as it was (4.10 to 4.58 V against 4.15 to
       4.64 V clean, CI run of commit f32e7c7, extracted), since the row
       reads each pad against its own local VSS; it shows as 21.5 to
       21.9 V of ground offset and 10.6 to 11.5 V on the receiver's gate.
     - serious
     - The fault is aimed at ``vss_offset``, which catches it at every
       point. The cross zaps are split by the direction of their current,
       so the fault runs five zaps and not ten.
     - Fault ``link_series`` in ``signoff/lisca.toml``, caught by
       ``spec:vss_offset``.
   * - D2
     - No thick-MOS up clamp on the receiver's gate holds 3.6 V with
       nanoamperes at ff, 85 C and conducts below 6 V at ss, -20 C.
     - moderate
     - The up clamp is a backstop above 6 V (100 uA at 7.1 to 8.7 V);
       the gate's margin comes from the diode link, which keeps the
       ground offset near 1 V, so the gate stays within about 3.1 V of B's
       rails in every cross zap.
     - Rows ``xing_gate`` and ``xing_gate_back`` at every corner, -20
       and 85 C; ``runs/domains.md`` on every pad.
   * - D3
     - The receiver's first up clamp fired on a rise of IN after a long
       low, the gate sagging by 1.4 to 1.9 V for 100 ns.
     - serious
     - The gain stage's load gate on VSSB and a PMOS capacitor from the
       gate to the clamp's node; the bench's first edge is a rise from an
       empty stack.
     - ``benches/xing.sp`` at every corner (``xing_delay_ns``) and the
       cases ``tests/cases/xing_*``.
   * - D4
     - With A's predriver high, A powering down takes IN slowly through
       B's threshold (about 230 uA from B's supply for some
       microseconds), and with A off IN floats near 0 V.
     - moderate
     - No row; the datasheet states both and advises a Schmitt input or
       an isolation enable in B.
     - Seen in the sequence bench's waveforms (a run with 10 ns steps,
       tt, 27 C); not covered by a row.
   * - D5
     - Five faults in the bank's configuration leave each one job (``-j
       1`` in each fault's command), so the model bench's fault would run
       its three corners one after another, about 400 s each as the bench
       stood.
     - moderate
     - The model bench runs its block decks three at a time, the longest
       first, and the transistors' hold and zap decks beside them (tt:
       153 s against 397 s, the figures the same); the zaps run 300 ns
       with a settled check.
     - CI run of commit f32e7c7: the model fault 423 s, the faults 600 s
       (the link faults the longest), the whole CI 34.3 minutes and 200
       CPU-minutes (design notes, "CI's budget with two domains");
       ``tests/cases/zap_late`` and ``zap_tail`` for the settled check.

Findings in the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The 450 mV step margin holds only from 1 ohm, not through 10 nH;
       the 150 mA pulse only with 10 ns edges.
     - moderate
     - Both named, with their failing cases, in the datasheet and README.
     - No row or run.
