The real-number model
=====================

``model/lisca_model.sv`` is a real-number SystemVerilog model of the bank,
run in Icarus Verilog (``iverilog -g2012``) at a fixed time step. It gives
each clamp's state and current and the supply current for a supply waveform
through a source resistance or for an HBM zap on one pad. It is not for
synthesis. Its parameters are read at run time from a file that
``model/fit.py`` writes from block benches run on the transistors at the
same corner; none is typed into the model.

The model covers one bank in one supply domain: one VDD and one VSS along
the row. Two banks across two supply domains, the ground link
``vss_link`` and the crossing receiver ``xing_rx`` are simulated only on
the transistors (``benches/cross_zap.sp``, ``benches/cross_zap_back.sp``,
``benches/sequence.sp``, ``benches/xing.sp``); no figure of two domains
comes from the model.

Equations
---------

Positions ``k = 0 .. 9`` as in the bank: the VSS pad's power clamp at 0,
slices 1 to 8, the VDD pad's power clamp at 9. Voltages are against the VSS
pad (``VSS0``, ground).

Rails. Each position has a VDD bus node ``VDD_k`` and a VSS bus node
``VSS_k``, joined to their neighbours by the bus resistances. A slice's
clamp sits behind its VDD and VSS straps; its local rail is
``v_k = (VDD_k - r_vdd,k * (I_k - I_up,k)) - (VSS_k + r_vss,k * I_k)``.
Each node has its chip capacitance ``C_chip`` behind ``R_chip`` from
``VDD_k`` to ``VSS_k``. The resistive network is solved by Newton's method
at every step, with the chip capacitors as backward-Euler companions, so
the 100 ps rail time constants do not limit the step (review W4).

ESD_RC. One node, charged through the two power pads' trigger resistors
from their rails; each block's capacitance on it ties it to that block's
local rails::

    C_rc dV_rc/dt = (V_dd,0 - V_rc)/R1 + (V_dd,9 - V_rc)/R1
                    + sum_k [C_rail,k dV_dd,k/dt + (C_k - C_rail,k) dV_ss,k/dt]

with ``C_rc = sum_k C_k + C_ext = 2 C_pc + 8 C_sl + C_ext``: the power
clamp's and the slice's whole ESD_RC capacitance from their benches, and
the bank's own capacitors at the two ends. ``C_rail`` is the part tied to
the block's VDD (the buffers' PMOS gates), the rest is tied to its local
VSS, which the held supply's bus current lifts by up to about 0.07 V. It is
stepped exactly for the step's rails.

Gates. Each clamp gate, referred to its local VSS, follows a target set by
its buffer's static transfer curve ``g(v, x)``, a table of gate/rail
against the local rail ``v`` and ``x = V_rc,local / v``, through a first
order lag with a rise or fall time constant that depends on the rail. Within
a step the target is taken to first order in the local rail,
``(g - x dg/dx) v + dg/dx (V_rc - V_ss)``, so that the gate and its rail are
solved together: a gate taken a step behind its rail made the clamps and
rails swing from step to step.

The power pad's buffer has two curves: fired (rising ``x`` from a gate at
the rail) and latched (falling ``x`` from a released buffer). It is
regenerative, so its fired curve drops from the rail to VSS within one
``x`` step of the table: the model latches as soon as the fired curve
leaves the rail (below 0.9) and lets go as soon as the latched curve
leaves VSS (above 0.1). Taken at half the rail, the interpolated curve and
the rail's rise as the clamp lets go held the gate part-way down for
about 150 ns.

Detector. Each power pad's powered-zap detector (``MD`` into ``RD``, its
buffer to ``db``, the pull-down ``MK`` and ``MKB``, the lock-out ``lk`` and
the release PMOS ``XMU``) is stepped after the rails and ESD_RC, with the
pad's local rail ``v`` and VSS ``V_ss``::

    fired     v - (V_rc - V_ss) > thr(v)
    db        v when fired, else 0
    kg        (kg + share(v) (db - db_before)) exp(-dt / tau_kg(v))
    MK        exp((kg - off(v)) / (n Ut)) / R1 from ESD_RC to V_ss, at
              most s_mk I(kg, V_rc - V_ss) / (V_rc - V_ss)
    lk        v + (lk - v) exp(-dt / tau_lk(v)) while fired,
              else lk exp(-dt / tau_empty(v))
    mu        1 / (1 + exp(-(lk/v - trip(v)) / width(v)))
    XMU       mu gu(v) from ESD_RC to the pad's VDD

``kg`` is ``db`` through the coupling capacitor into its resistor, and
``n`` is the power clamp law's, MK being the same device. ``I`` is the
power clamp's law below and ``s_mk`` MK's width over the clamp's, so MK
conducts no more than its device does: while the rail rises with the
detector fired, ``db`` rises with it and holds ``kg`` near
``share tau_kg dv/dt`` (about 0.6 V at 3 V/us), well above ``off``, where the
exponential alone made MK a short that pulled ESD_RC down and fired the
clamps again. ``mu`` is XMU's
share of its full conductance: the circuit's ``lkb`` passes through its
inverter's gain as ``lk`` rises or falls past the trip, and XMU turns on
and off with it over a span of ``lk``, not at one level. MK and XMU are
conductances in the ESD_RC equation, whose step then solves
``C_rc dV_rc/dt = sum_j G_j (V_j - V_rc) + coupling`` exactly over the
step for the trigger resistors, MK and XMU together. From a firing until
``kg`` first falls below ``off``, MKB holds the buffer's ``n2`` low: that
pad's gate target is the rail. When XMU has pulled ESD_RC near the rail the
detector falls, ``lk`` empties, XMU lets go as ``lk`` passes back through
the trip, and the detector re-arms. A rise of the rail while the detector has fired
lifts ``db`` and so ``kg`` again, as in the circuit.

Clamp current. A charge-based law in gate and drain voltage, with the
source at the local VSS::

    q(u)  = ln(1 + exp(u / (2 Ut)))
    Vp    = (Vg - Vth) / n
    I     = 2 n beta Ut^2 (q(Vp)^2 - q(Vp - Vd)^2) (1 + lambda Vd)
            / (1 + theta 2 n Ut q(Vp))

with ``beta``, ``Vth``, ``n``, ``theta`` and ``lambda`` fitted for each
block's whole clamp.

Up-path. The zapped pad's current ``I`` enters its slice's local VDD
through the output PMOS drain junctions and channels::

    V_pad - V_dd,local = n_up Ut ln(1 + I / Is_up) + R_up I

HBM tester. 100 pF at ``V_zap``, 1.5 kohm and 7.5 uH (the values of the
bank's tester), the inductor stepped by backward Euler with the pad
voltage of the step before.

Parameter and stimulus files
----------------------------

Both are plain text: one entry a line, ``name count v1 v2 ...``, SI units,
``#`` starts a comment. A table ``g(v, x)`` is three entries,
``NAME_rails``, ``NAME_x`` and ``NAME`` (row after row, one row a rail); its
rails and ``x`` must rise, not evenly.

============== ===== ===================================================
name           count meaning
============== ===== ===================================================
temp           1     temperature, C
ut             1     thermal voltage kT/q, V
bus_vdd        9     VDD bus, between positions k and k+1, ohm
bus_vss        9     VSS bus, between positions k and k+1, ohm
strap_pad      10    pad strap of each position (0 at the power pads), ohm
strap_vdd      10    VDD strap, ohm
strap_vss      10    VSS strap, ohm
chip_r         10    chip capacitance's series resistance, ohm
chip_c         10    chip capacitance, F
rc_cext        1     the bank's own capacitance on ESD_RC, F
pc_r1          1     one power clamp's trigger resistor, ohm
pc_crc         1     one power clamp's capacitance on ESD_RC, F
sl_crc         1     one slice's capacitance on ESD_RC, F
pc_crail       1     the part of pc_crc tied to the power clamp's VDD, F
sl_crail       1     the part of sl_crc tied to the slice's VDD, F
pc_law         5     power clamp: beta (A/V^2), Vth (V), n, theta (1/V),
                     lambda (1/V)
sl_law         5     slice clamp, the same
pc_tf_up       nr*nx power clamp, fired, gate/rail (with _rails, _x)
pc_tf_dn       nr*nx power clamp, latched, gate/rail (with _rails, _x)
sl_tf          nr*nx slice, gate/rail (with _rails, _x)
pc_lag_rails   nl    rails of the lag tables, V
pc_tau_rise    nl    power clamp gate rise time constant, s
pc_tau_fall    nl    power clamp gate fall time constant, s
sl_lag_rails   nl    the same for the slice
sl_tau_rise    nl
sl_tau_fall    nl
sl_up          3     up-path: n_up, Is_up (A), R_up (ohm)
pc_det_rails   nd    rails of the detector's threshold, V
pc_det_thr     nd    detector threshold, VDD - ESD_RC, V
pc_kg_rails    nk    rails of the pull-down table, V
pc_kg_tau      nk    kg's decay time constant, s
pc_kg_share    nk    kg's step over db's step
pc_kg_off      nk    MK's release level of kg, V
pc_lk_rails    nt    rails of the lock-out table, V
pc_lk_trip     nt    lk over the rail where lkb falls
pc_lk_tau      nt    lk's charging time constant, s
pc_lk_empty    nt    lk's emptying time constant, s
pc_lk_gu       nt    release PMOS conductance, S
pc_lk_width    nt    width of the release PMOS's turn-on in lk over the
                     rail (must be positive)
pc_mk          1     MK's width over the power clamp's (must be positive)
============== ===== ===================================================

Each detector table is held at its end values outside its rails. The
model's output table adds ``kg``, ``lk``, ``mk`` (MKB holding) and ``mu``
(XMU's share of its conductance) of positions 0 and 9.

The stimulus file:

============== ===== ===================================================
name           count meaning
============== ===== ===================================================
dt             1     time step, s
tstop          1     end, s
tout           1     output interval, s
src_pwl        2m    supply at the VDD pad: m pairs of time (s), volt (V)
src_r          1     supply's source resistance, ohm, or 0 for no supply
zap_pad        1     zapped pad 1 to 8, or 0 for none
zap_v          1     tester voltage, V
zap_c          1     tester capacitance, F
zap_r          1     tester resistance, ohm
zap_l          1     tester inductance, H
============== ===== ===================================================

Fits
----

``model/fit.py run --header H --netlist N --dir D`` writes the block
benches of ``model/blocks`` into the run folder ``D``, each with the
corner's model header and cells netlist in place of its ``.include HEADER``
and ``.include NETLIST`` lines, copies the kit's ``.spiceinit`` beside them
and runs them with ``ngspice -b`` one after another. It fails when ngspice
exits non-zero, when a log holds an error (ngspice exits 0 after most), when
a deck stops before its last line or when an output is missing or empty.
``model/fit.py fit --dir D --temp T --bank cells/lisca_bank.spice --env
benches/env.spice --clamp cells/power_clamp.spice --out P`` reads the
outputs, fits and writes the parameter file. ``pc_mk`` is the ``w`` of
``XMK`` over that of ``XMC`` in the power clamp's subcircuit. The bus, strap, chip and ESD_RC values are read from the two netlists
by their nets: the resistor between VDDk and VDDk+1, the one between a
slice's pins and the bank's ports (none at a power pad that sits on its
ports), the chip capacitor on VSSk and its resistor to VDDk, and every
capacitor from an ESD_RC pin net to another net. ``ut`` is kT/q at ``T``.
Every bench output is read strictly: a missing file, a garbled or short line,
a sweep that is not the bench's, or a gate that does not switch fails the
fit with a message.

Clamp current (``law_pc.sp``, ``law_sl.sp``). A voltage source forces the
block's internal gate net (``VG xsl.gate 0``: ngspice joins a top-level
source to a subcircuit's internal node, and the source's current shows it,
since the buffer's pull-down and rhigh draw from it; fit.py checks that).
ESD_RC sits on VDD, so the buffer holds its PMOS off and the VDD source's
current is the clamp's drain current. Drain and gate are swept from 0 to
6 V in 50 mV steps. The five parameters are fitted by Levenberg-Marquardt on
ln(I_model/I), over gate at most 0.2 V above the drain and currents of 1 mA
and more, with a weight exp(-(Vd - Vg)/0.5 V) below the diagonal. The fired
clamps of the bank sit near gate = drain; with equal weights over the whole
region the form misses gate = drain by 11% (slice) and 31% (power clamp) at
tt, because it has no term for the current's rise with drain voltage far
into saturation (at a 6 V drain and a gate near threshold the fitted law
reads 65% and 98% low at tt). That region is what the fit neglects. The
power clamp, one kit instance of 120 fingers, also has a step of 20 to
40 mA in its current at a drain of 3.5 to 5.3 V that moves with the gate
(the slice's single-finger devices have none); the law smooths it.

Static transfer (``tf_pc.sp``, ``tf_sl.sp``). The gate over the rail, with
the rail held and ESD_RC = x * rail from a B-source, at each rail of the
table and at check rails between them. Each rail is one DC sweep of a path
that continues from point to point. The power clamp's path takes x from 1.2
down to 0 from a released buffer (the latched branch), raises the rail to
6 V at x = 0, where the buffer fires for certain, lowers it back and takes
x from 0 up to 1.2 with the gate at the rail (the fired branch): below about
0.8 V a latched buffer does not fire at x = 0 although a fired one stays
fired. fit.py checks that the latched branch starts released and that the
fired branch never lies below it. The slice's one inverter is swept x up
at the table's rails, and down and up at the check rails, where the two
halves must agree within 1% of the rail. x steps by 0.01, and by 0.0025 from
0.45 to 0.70 for the slice, whose gain is highest there; the rails are
closest where the transition moves fastest with the rail. fit.py reports
the bilinear error at the check rails: for the slice, gate/rail; for the
power clamp's steps, the x where the curve crosses half the rail. What the
fit neglects: these are DC curves, and all dynamics is left to the lag.

Gate lag (``lag_pc.sp``, ``lag_sl.sp``). At each rail, ESD_RC steps from the
rail to 0 with a 1 ns edge, 5 ns for the power clamp (the gate rises), and
back after 490 ns (it falls).
The time constant is the one whose first-order lag, driven by the table's
target along the same ESD_RC waveform and with the latch of the model,
crosses the middle of the gate's swing at the same time as the transistors.
The transistors' gate waits and then slews, so the lag is ahead of it early
in the swing and behind it late (at a 1.5 V rail the power clamp's gate
falls from 90% to 10% in 17 ns at tt, the lag in 46 ns). The power clamp's
rails are 1.2 to 4 V: at 1 V and slow_cold its latched buffer lets go only
at x = 0 and not within the window, and above 4 V the transient of the
120-finger clamp stops with 'timestep too small' at slow_cold and fast_hot,
as its gate crosses the current step above. The model is to hold the end
values outside the rails.

ESD_RC (``rc_pc.sp``, ``rc_sl.sp``). R1 is the rail of the hold test,
``vhold`` = 1.6 V on VDD, over the current that ESD_RC, held at 0, draws
through it. Each capacitance is the charge into ESD_RC over a 1 ns ramp
from 0 to ``vhold`` and the 200 ns after it, with VDD held at ``vhold``, over
``vhold``; for the power clamp the charge that R1 carries during the ramp is
added back. The part tied to VDD (``crail_pc.sp``, ``crail_sl.sp``) is the
charge that a 1 ns step of VDD from 0 to ``vhold`` pushes into ESD_RC, held
at 0, over ``vhold``, less what R1 carries; at tt it is 8 fF a power clamp
and 18 fF a slice, 1.2% of the whole. The rest of each block's capacitance
is taken as tied to its local VSS. Neglected: the capacitance's change with
voltage (the benches give its mean from 0 to 1.6 V), the coupling to PAD
and to the buffers' inner nodes, the 8 ohm of ESD_RC wire per pitch (the
model has one ESD_RC node), and the buffers' gate leakage.

Detector threshold (``det_pc.sp``). The rail held at 1.2 to 5 V and
ESD_RC = rail - d from a B-source, d swept up from 0 to 1.5 V in 2 mV steps,
a DC sweep, the limit of a slow ramp of ESD_RC down from the rail. The
threshold is d where ``db`` crosses half the rail. fit.py checks that
``db`` starts below 0.1 of the rail and ends above 0.9. In DC ``kg`` sits
at 0, so MK and MKB do not act.

Pull-down (``kg_pc.sp``). VDD rises from 0 to the rail (1.2 to 4 V) in
10 ns, as the hold test's edge, with ESD_RC free on the power clamp's own
R1 and capacitance, and ``lk`` held at 0 so that XMU stays off over the
1 us window (at fast_hot the lock-out trips within it); fit.py checks that
``lkb`` stays high.
``tau_kg`` is the log-linear slope of ``kg`` from 20 ns after the firing
(``db`` past half the rail) until ESD_RC leaves VSS; ``share`` is the
least-squares ratio of ``kg`` to ``db`` through ``tau_kg``'s high-pass
there. ``off`` is found by bisection so that ESD_RC, stepped as the model
steps it (R1 and ``C_pc`` from the ESD_RC benches, MK's conductance from
that ``kg``), first reaches 0.1 of the rail when the transistors' ESD_RC
does. The fit takes MK's exponential alone; the model bounds it by
MK's device law (above). Neglected: the gradual turn-on of MKB, which the
model takes as the pad's gate driven from the firing until ``kg`` falls
below ``off``.

Lock-out (``lk_pc.sp``). The rail held at 1.2 to 4 V and ESD_RC forced from
the rail down to 0 in 5 ns at 10 ns (the detector fires) and back at 3 us,
9 us in all; ESD_RC's source takes XMU's current. ``trip`` is ``lk`` over
the rail where ``lkb`` falls through half the rail; ``tau_lk`` the time
from ``db``'s rise to that, over ln(1/(1 - trip)); ``tau_empty`` the time
from ``db``'s fall to ``lkb``'s rise, over ln(lk_fall / trip), with
``lk_fall`` the share at ``db``'s fall; ``gu`` the rise of the current into
ESD_RC's source from a tenth of the way from the firing to the trip to
nine tenths of the way from the trip to ``db``'s fall, over the rail.
``width`` is the span of ``lk`` over the rail across which that current
rises from 0.1 to 0.9 of its rise, over 2 ln 9, the span of the logistic
between those shares. The logistic is centred on ``trip``, where ``lkb``
crosses half the rail; fit.py prints how far the current's half-way point
lies from it. Neglected: the shape of the turn-on beyond its width (the
logistic for the inverter and XMU's square law in ``lkb``), and XMU's law
in its drain (a conductance at ESD_RC = 0 stands for it up to the rail).

The power clamp's other transient benches hold the detector's timers:
``kg_pc.sp`` holds ``lk`` at 0, ``rc_pc.sp`` holds ``lk`` and ``kg`` at 0 (ESD_RC held at 0 fires the
detector, and XMU and MK would draw from VRC), ``crail_pc.sp`` and
``lag_pc.sp`` hold ``kg`` at 0 (so that the lag times the buffer alone; the
model drives the gate through MKB separately). In DC, the transfer and law
benches put 1e12 ohm from every node to ground (``rshunt``): at rails
below the thick-oxide threshold the inverters of the buffer and the
detector hold their outputs by leakage alone, and at slow_cold points of
the law bench missed gmin and source stepping and were left to a
transient operating point. ``fit.py run``
fails a deck whose log shows source stepping failed or a transient
operating point; gmin stepping that fails before source stepping completes
is accepted.

Up-path (``upath_sl.sp``). A current of 0 to 0.8 A in 5 mA steps forced into
one slice's PAD with every other port at 0; fit.py checks that it all
reaches VDD. n_up, Is_up and R_up are fitted by Levenberg-Marquardt on the
relative error of V(PAD) - V(VDD) over 1 mA and more. Neglected: heating,
and the PMOS gate and well following VDD in the bank (here all sit at 0).

Figures of the runs of ``model/fit.py run`` and ``fit`` on commit 9f292df,
2026-12-23, with the sign-off's model headers and cells netlist of each
corner (extracted slice, schematic power clamp), at 27, -20 and 85 C. Law
errors are the worst of model over transistors minus one at gate = drain,
in the hold region (1.2 to 2.5 V) and the zap region (2.5 to 5 V).

================================ ============ ============ ============
figure                           tt           slow_cold    fast_hot
================================ ============ ============ ============
power clamp law, hold / zap      +3.6 / -2.4% +4.5 / -3.5% +3.3 / -1.7%
slice law, hold / zap            +2.7 / -1.5% +3.4 / -2.1% +2.5 / -1.3%
R1                               308 kohm     337 kohm     281 kohm
C_pc, C_sl                       4.17, 0.538  4.57, 0.585  3.77, 0.493
                                 pF           pF           pF
(R1/2)(2 C_pc + 8 C_sl + C_ext)  1.95 us      2.33 us      1.61 us
half-rail x at 1.6 V: fired,     0.465,       0.465,       0.475,
latched, slice                   0.115, 0.534 0.055, 0.505 0.185, 0.565
slice table, worst bilinear      1.1%         1.8%         0.7%
error at the check rails
up-path error from 0.1 A         +0.6%        +0.7%        +0.5%
================================ ============ ============ ============

Below 0.1 A the up-path fit is off by up to 6% (at 5 mA). ``model/fit.py
run`` took 130 s at tt on one thread on a machine shared with other jobs
(the slice's transfer bench 74 s, its law bench 31 s; 85 s in a quieter
earlier run), and ``fit`` takes about 3 s.

Detector figures of ``make model-compare JOBS=2`` on commit c0bbd46,
2026-12-24 (the block benches on the schematic power clamp at each
corner, the fit at 27, -20 and 85 C); the model's hold time against the
transistors' (extracted slice, schematic power clamps) from the same run,
recorded in ``runs/model.md``.

================================ ============ ============ ============
figure                           tt           slow_cold    fast_hot
================================ ============ ============ ============
detector threshold at 1.5 / 5 V  0.669 /      0.761 /      0.571 /
                                 0.707 V      0.787 V      0.623 V
kg's time constant               211 ns       319 ns       127 ns
MK's release level at 1.5 V      0.344 V      0.453 V      0.217 V
MK hold at 1.5 V (kg from share  288 ns       352 ns       229 ns
rail to off)
lock-out trip at 1.5 / 4 V, of   0.475 /      0.483 /      0.471 /
the rail                         0.395        0.387        0.402
lock-out time constant           1.86 us      2.83 us      1.10 us
firing to release at 1.5 V       1198 ns      1865 ns      704 ns
release PMOS at 1.5 V            327 uS       277 uS       376 uS
(R1/2) C_rc                      2.03 us      2.41 us      1.68 us
model hold against transistors   1211 / 1202  1384 / 1402  720 / 723 ns
                                 ns (+0.8%)   ns (-1.3%)   (-0.5%)
================================ ============ ============ ============

The three detector benches take 10 to 11 s a corner; ``fit.py run`` took
135 to 183 s in all on a machine shared with other jobs, the model's hold
run 21 to 32 s. In the hold test the detectors fire on the supply's edge,
MK holds ESD_RC for a few hundred nanoseconds, and the power pads' RC and
the VDD pad's lock-out let go at nearly the same time; the first fall is
the VSS pad's gate. After the release the model's slices and the release
PMOS switch against each other and its gates chatter (2300 to 3500 rises
again, the row ``gate_refires_model``, recorded only), where the
transistors' slices let go slowly.

Release and chatter. The model's XMU now follows ``lk`` through the
logistic of ``width``, but the width the bench gives is narrow (lk over
the rail at tt: 0.0025 at 1.2 V, 0.0029 at 1.5 V, 0.0088 at 2 V, 0.022 at
4 V; the current's half-way point lies 0.006 to 0.012 above ``trip``), so
on its own it changed little: 2542 rises at tt. Reruns of the model alone
on that run's parameters traced the chatter to MK: as the rail climbs
after the release with the detector fired, ``kg`` sits near 0.6 V and the
unbounded exponential made MK a short. With MK bound by its device law
the gates fall once (the fitted width with a near-binary width of 1e-5
left 13 rises; a width of 0.03 left none but moved the hold time to
892 ns). Figures of ``signoff sim signoff/lisca.toml model --corner C``
with the sources of commit 009436c (the model and fit against the
schematic power clamps and the extracted slice, after ``make layout``):

================================ ============ ============ ============
figure                           tt           slow_cold    fast_hot
================================ ============ ============ ============
model hold time                  1158.8 ns    1366.9 ns    693.8 ns
transistors' hold time           1199.5 ns    1382.3 ns    723.2 ns
hold_error_pct                   3.39%        1.11%        4.05%
gate_refires_model               0            0            0
run time                         5.3 min      6.5 min      5.5 min
================================ ============ ============ ============

With the power clamp's n2 pull-down left out of the circuit and of the
model (``make model-compare JOBS=2`` on commit c8c0653, ``runs/model.md``)
the figures are 1159 against 1199 ns (-3.4%) at tt, 1367 against 1382 ns
(-1.1%) at slow_cold and 694 against 723 ns (-4.0%) at fast_hot, with no
gate rising again in the model bench's tt run.

The hold error grew from under 1.3% to 3 to 4% at tt and fast_hot: the logistic is centred
on ``trip``, where ``lkb`` crosses half the rail, and so turns XMU partly
on before the circuit's current rises; centring it on the current's
half-way point read 1174.6 ns at tt in a model-only rerun made before the
MK bound (still with 2508 rises).
