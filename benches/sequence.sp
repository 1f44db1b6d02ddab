lisca sequence: two banks powered in turn, from a transient

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include ../cells/vss_link.spice
.include ../cells/xing_rx.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_esd.lib

* options
* As the powered zap (benches/zap_powered.sp; the design notes, "Runs
* that stop: the causes and the fixes"): vntol 100 uV, abstol 1e-10, chgtol 1e-13 and cshunt
* 0.1 fF. abstol 1e-10 is far below the microampere of seq_ua's limit.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13 vntol=1e-4 cshunt=1e-16

* parameters
* One transient for each state of A's predriver (state 0: its output
* high, state 1: low), from no operating point: every source starts at
* 0 (within 30 uV). A ramps up at the specification's 3.6 V per 20 us
* from ta0 and settles for tsettle; the current from A into B is read
* over the microsecond before t1. B then ramps from 0 to the supply in
* 20 us from tb0 while A stays on, and both settle for tsettle, to t2:
* the clamp current is the peak from t1 to t2. A ramps down from tad at
* the rate at which it rose and B alone settles for tsettle; the current
* from B into A is read over the microsecond before t3, the end of the
* run. tsettle is more than five trigger time constants at wcs passives
* (about 1.5 us) after a ramp that leaves ESD_RC some 0.3 V behind the
* rail: 8 us left 16 mV on ESD_RC 6 us after A's ramp at tt.
.param vdd=3.3
* A's and B's supplies: the corner's, or each end of the range for the
* record of the crossings (make domains)
.param vdda={vdd}
.param vddb={vdd}
.param state=0
.param tramp={vdda/3.6*20u}
.param trampb=20u
.param tsettle=12u
.param tc=0.5u
.param ta0={8*tc}
.param t1={ta0+tramp+tsettle}
.param tb0={t1+4*tc}
.param t2={tb0+trampb+tsettle}
.param tad={t2+4*tc}
.param t3={tad+tramp+tsettle}
* maximum step 400 ns: the runs pass no firing and no release, the
* events at which the powered zap stopped with steps above 10 ns. At tt,
* 27 C, on the schematic, 10 ns, 100 ns, 400 ns and 1 us gave seq_ua
* and seq_clamp_ma within 1 pA and 1% of each other (the 10 ns run took
* 24 CPU-minutes, 100 ns 207 s, 400 ns 81 s, 1 us 74 s, both
* states); 400 ns keeps two or more steps in each 1 us window. With
* signoff sim on the extracted slice, one run of both states took 84 s
* (tt, 85 C), 87 s (tt, -20 C), 121 s (fast_hot, 85 C) and 119 s
* (slow_cold, -20 C).
.param tmax=400n
.csparam supply_a={vdda}
.csparam supply_b={vddb}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tstop={t3}
.csparam tmax={tmax}

* supplies on the VDD pads (position 9) through 1 ohm and 10 nH, as in the
* powered zap; an unpowered domain's source holds its pin at 0 V, as a
* gated-off domain's switch would. Each ramp is linear with its corners
* rounded over about tc (sp, a softplus: the ramp is the difference of
* two), so the sources set no breakpoints and their slope never steps.
* With piecewise-linear sources each corner rang in the 10 nH against the
* chip capacitance at about 110 MHz and took 60 to 100 steps of under a
* nanosecond, three quarters of a run's steps; behind a 100 ns RC
* low-pass each corner still took 25 to 30 steps from 1 ns as ngspice
* restarted at the breakpoint. Starting 8 tc before its ramp, A's source
* begins at 30 uV. i(vsupa) and i(vsupb) are the supplies' currents into
* the banks.
.func sp(x) {x > 40*tc ? x : tc*ln(1+exp(x/tc))}
BSETA vsupa 0 V = {vdda/tramp}*(sp(time-ta0) - sp(time-ta0-tramp) - sp(time-tad) + sp(time-tad-tramp))
VSUPA vsupa vsupai 0
RSUPA vsupai vsupal 1
LSUPA vsupal vdda9 10n
BSETB vsupb 0 V = {vddb/trampb}*(sp(time-tb0) - sp(time-tb0-trampb))
VSUPB vsupb vsupbi 0
RSUPB vsupbi vsupbl 1
LSUPB vsupbl vddb9 10n

* bank A: positions 0 (its VSS pad, node 0) to 9 (its VDD pad)
XbankA vdda0 vdda1 vdda2 vdda3 vdda4 vdda5 vdda6 vdda7 vdda8 vdda9
+ 0 vssa1 vssa2 vssa3 vssa4 vssa5 vssa6 vssa7 vssa8 vssa9
+ pada1 pada2 pada3 pada4 pada5 pada6 pada7 pada8
+ pga1 pga2 pga3 pga4 pga5 pga6 pga7 pga8
+ nga1 nga2 nga3 nga4 nga5 nga6 nga7 nga8 lisca_bank
XenvA vdda0 vdda1 vdda2 vdda3 vdda4 vdda5 vdda6 vdda7 vdda8 vdda9
+ 0 vssa1 vssa2 vssa3 vssa4 vssa5 vssa6 vssa7 vssa8 vssa9
+ pga1 pga2 pga3 pga4 pga5 pga6 pga7 pga8
+ nga1 nga2 nga3 nga4 nga5 nga6 nga7 nga8 bank_env

* bank B, its position 0 (its VSS pad) at A's position 9; the VSS pad to
* ground through a 0 V source
XbankB vddb0 vddb1 vddb2 vddb3 vddb4 vddb5 vddb6 vddb7 vddb8 vddb9
+ vssb0 vssb1 vssb2 vssb3 vssb4 vssb5 vssb6 vssb7 vssb8 vssb9
+ padb1 padb2 padb3 padb4 padb5 padb6 padb7 padb8
+ pgb1 pgb2 pgb3 pgb4 pgb5 pgb6 pgb7 pgb8
+ ngb1 ngb2 ngb3 ngb4 ngb5 ngb6 ngb7 ngb8 lisca_bank
XenvB vddb0 vddb1 vddb2 vddb3 vddb4 vddb5 vddb6 vddb7 vddb8 vddb9
+ vssb0 vssb1 vssb2 vssb3 vssb4 vssb5 vssb6 vssb7 vssb8 vssb9
+ pgb1 pgb2 pgb3 pgb4 pgb5 pgb6 pgb7 pgb8
+ ngb1 ngb2 ngb3 ngb4 ngb5 ngb6 ngb7 ngb8 bank_env
VGNDB vssb0 0 0

* the boundary: the link and the substrate between the grounds, each with
* a 0 V source from A's side to read its current
* The kit's NMOS share one p-substrate, so the grounds are joined through
* it whatever the link. 1 kohm is the bench's stated value: the kit's
* SG13G2 substrate at 50 ohm cm between two tapped regions a few um apart
* along the 166.8 um bank height (as benches/cross_zap_netlist.spice).
VLINK vssa9 linka 0
Xlink linka vssb0 vss_link
VSUBS vssa9 suba 0
RSUB suba vssb0 1k

* bench predriver in A at its last position, not part of the IP
* An inverter at A's rails (position 9), its input state times VDD_A, so
* its output is high for state 0 and low for state 1 and follows A's own
* supply. The wire to the receiver's IN holds a 0 V source to read its
* current.
XPP xin pre_in vdda9 vdda9 sg13_hv_pmos w=20u l=0.4u ng=1
XPN xin pre_in vssa9 vssa9 sg13_hv_nmos w=10u l=0.45u ng=1
EPRE pre_in vssa9 vdda9 vssa9 {state}
VIN xin xinr 0

* the crossing receiver in B beside the boundary, at B's position 0
* rails, with 20 fF of B's logic
Xrx xinr xout vddb0 vssb0 xing_rx
CLOAD xout vssb0 20f

* the link alone across 0.3 V of ground offset, for the record: ramped
* from 0 in the first microsecond so that the run starts from no bias
VL300 l300 0 pwl(0 0 1u 0.3)
Xlink300 l300 0 vss_link

* clamp current replicas of both banks
.include replicas_domains.spice

* probes and control, shared with the bench's test cases
.include sequence_measure.spice

.end
