The real-number model
=====================

``model/lisca_model.sv`` is a real-number SystemVerilog model of the bank,
run in Icarus Verilog (``iverilog -g2012``) at a fixed time step. It gives
each clamp's state and current and the supply current for a supply waveform
through a source resistance or for an HBM zap on one pad. It is not for
synthesis. Its parameters are read at run time from a file that
``model/fit.py`` writes from block benches run on the transistors at the
same corner; none is typed into the model.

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
============== ===== ===================================================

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
