lisca cross_zap: 1 kV HBM across the boundary of two banks, current from VSS_A to VSS_B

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

* parameters
* the zaps whose current crosses the boundary from VSS_A to VSS_B:
* A's I/O pads and VDD pad charged positive, B's I/O
* pads negative
.param dir=1

* options, parameters, the two banks at the boundary, the link, the
* receiver and the tester
.include cross_zap_netlist.spice

* probes and control, shared with the bench's test cases
.include cross_zap_measure.spice

.end
