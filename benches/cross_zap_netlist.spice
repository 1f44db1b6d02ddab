* lisca cross zap netlist: two unpowered banks at one boundary
* Shared by benches/cross_zap.sp and benches/cross_zap_back.sp, which
* include the cells and models and give the parameter dir.

* options
* Each zap runs 300 ns: every figure peaks with the tester's current at
* 15 to 20 ns, and by 300 ns the current is down to about 15% of its
* peak; the measurement fails a zap that has not settled so. Zaps of 2 us
* on pad 1 of A and pad 1 of B (tt, 27 C, schematic) gave the same
* figures to 1 mV in 2.5 times the time.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13

* parameters
* side selects the combination: 1 an I/O pad of A to the VSS pad of B, 2
* an I/O pad of B to the VSS pad of A, 3 the VDD pad of A to the VSS pad
* of B; pad is the I/O pad, 1 to 8; pol is +1 or -1 for the tester's
* charge. pads is how many I/O pads of each bank the control section
* zaps: 2 (pads 1 and 8) here, 8 for the record of every pad. The deck
* gives dir, the direction of the zaps' current across the boundary.
.param side=1
.param pad=1
.param pol=1
.param pads=2
.param twin=300n
.csparam twin={twin}
.csparam pads={pads}
.csparam dir={dir}
* the link's junction perimeter a direction, eight diodevss_4kv of
* 116.2 um, for its current density
.param link_um=929.6
.csparam link_um={link_um}

* bank A, unpowered: positions 0 (its VSS pad) to 9 (its VDD pad)
XbankA vdda0 vdda1 vdda2 vdda3 vdda4 vdda5 vdda6 vdda7 vdda8 vdda9
+ vssa0 vssa1 vssa2 vssa3 vssa4 vssa5 vssa6 vssa7 vssa8 vssa9
+ pada1 pada2 pada3 pada4 pada5 pada6 pada7 pada8
+ pga1 pga2 pga3 pga4 pga5 pga6 pga7 pga8
+ nga1 nga2 nga3 nga4 nga5 nga6 nga7 nga8 lisca_bank
XenvA vdda0 vdda1 vdda2 vdda3 vdda4 vdda5 vdda6 vdda7 vdda8 vdda9
+ vssa0 vssa1 vssa2 vssa3 vssa4 vssa5 vssa6 vssa7 vssa8 vssa9
+ pga1 pga2 pga3 pga4 pga5 pga6 pga7 pga8
+ nga1 nga2 nga3 nga4 nga5 nga6 nga7 nga8 bank_env

* bank B, unpowered, its position 0 (its VSS pad) at A's position 9
XbankB vddb0 vddb1 vddb2 vddb3 vddb4 vddb5 vddb6 vddb7 vddb8 vddb9
+ vssb0 vssb1 vssb2 vssb3 vssb4 vssb5 vssb6 vssb7 vssb8 vssb9
+ padb1 padb2 padb3 padb4 padb5 padb6 padb7 padb8
+ pgb1 pgb2 pgb3 pgb4 pgb5 pgb6 pgb7 pgb8
+ ngb1 ngb2 ngb3 ngb4 ngb5 ngb6 ngb7 ngb8 lisca_bank
XenvB vddb0 vddb1 vddb2 vddb3 vddb4 vddb5 vddb6 vddb7 vddb8 vddb9
+ vssb0 vssb1 vssb2 vssb3 vssb4 vssb5 vssb6 vssb7 vssb8 vssb9
+ pgb1 pgb2 pgb3 pgb4 pgb5 pgb6 pgb7 pgb8
+ ngb1 ngb2 ngb3 ngb4 ngb5 ngb6 ngb7 ngb8 bank_env

* the boundary: the link, with a 0 V source to read its current, and the
* substrate between the grounds
* The kit's NMOS share one p-substrate, so the grounds are joined through
* it whatever the link. 1 kohm is an estimate: 50 ohm cm (the substrate
* conductivity of 2 S/m in the kit's openEMS layer stack of SG13G2, which
* is not installed on this machine) between two tapped regions of the
* 166.8 um bank height, 5 um apart, each far wider than the gap, is
* about 1.4 kohm as two coplanar strips on a half-space; the larger the
* value, the more of a zap the link must carry.
VLINK vssa9 linka 0
Xlink linka vssb0 vss_link
RSUB vssa9 vssb0 1k

* bench predriver in A at its last position, input held low
* An inverter at A's rails, not part of the IP. Its input is tied to
* VSS_A, so its output follows VDD_A, the higher of its two states in a
* zap that lifts A.
XPP xin pre_in vdda9 vdda9 sg13_hv_pmos w=20u l=0.4u ng=1
XPN xin pre_in vssa9 vssa9 sg13_hv_nmos w=10u l=0.45u ng=1
RPIN pre_in vssa9 1k

* the crossing receiver in B beside the boundary, 20 fF of B's logic
Xrx xin xout vddb0 vssb0 xing_rx
CLOAD xout vssb0 20f

* HBM tester: its OUT on the pin that side and pad select, its return
* (node 0) on the other bank's VSS pad
Xhbm hbm 0 hbm_tester vzap={pol*1k}
ROA1 hbm pada1 {side==1 && pad==1 ? 1m : 1G}
ROA2 hbm pada2 {side==1 && pad==2 ? 1m : 1G}
ROA3 hbm pada3 {side==1 && pad==3 ? 1m : 1G}
ROA4 hbm pada4 {side==1 && pad==4 ? 1m : 1G}
ROA5 hbm pada5 {side==1 && pad==5 ? 1m : 1G}
ROA6 hbm pada6 {side==1 && pad==6 ? 1m : 1G}
ROA7 hbm pada7 {side==1 && pad==7 ? 1m : 1G}
ROA8 hbm pada8 {side==1 && pad==8 ? 1m : 1G}
ROB1 hbm padb1 {side==2 && pad==1 ? 1m : 1G}
ROB2 hbm padb2 {side==2 && pad==2 ? 1m : 1G}
ROB3 hbm padb3 {side==2 && pad==3 ? 1m : 1G}
ROB4 hbm padb4 {side==2 && pad==4 ? 1m : 1G}
ROB5 hbm padb5 {side==2 && pad==5 ? 1m : 1G}
ROB6 hbm padb6 {side==2 && pad==6 ? 1m : 1G}
ROB7 hbm padb7 {side==2 && pad==7 ? 1m : 1G}
ROB8 hbm padb8 {side==2 && pad==8 ? 1m : 1G}
ROVA hbm vdda9 {side==3 ? 1m : 1G}
RRA 0 vssa0 {side==2 ? 1m : 1G}
RRB 0 vssb0 {side==2 ? 1G : 1m}
