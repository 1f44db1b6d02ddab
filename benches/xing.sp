lisca xing: the crossing receiver with its predriver, both domains powered

* includes
.include ../cells/xing_rx.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

* options
.options method=gear reltol=1e-4

* parameters
* vsup sets both supplies; the control section runs 3.0 V, then 3.6 V,
* the ends of the range, whatever the corner's own supply. The corner
* sets the process, the passives and the temperature.
.param vsup=3.3

* supplies, both domains at vsup from the operating point
* The grounds of A and B are one node: powered and idle, the link and
* the substrate carry only the receiver's gate current between them.
VDDA vdda 0 {vsup}
VDDB vddb 0 {vsup}

* predriver input, from an ideal source with 100 ps edges: high at the
* operating point, so IN starts as after a long low, with the gate
* clamp's stack empty, the case in which its charging could disturb g;
* one fall at 1 ns and one rise at 6 ns, each followed by at least
* 4.9 ns for OUT to settle
VPIN pre_in 0 pwl(0 {vsup} 1n {vsup} 1.1n 0 6n 0 6.1n {vsup})

* bench predriver in A: an inverter at A's rails, not part of the IP
* Thick PMOS 20u/0.4u and NMOS 10u/0.45u, the shortest thick lengths,
* as in the cross-zap bench; it drives IN through the receiver's
* series resistor.
XPP xin pre_in vdda vdda sg13_hv_pmos w=20u l=0.4u ng=1
XPN xin pre_in 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

* the crossing receiver in B, 20 fF of B's core logic on OUT
Xrx xin xout vddb 0 xing_rx
CLOAD xout 0 20f

* probes and control, shared with the bench's test cases
.include xing_measure.spice

.end
