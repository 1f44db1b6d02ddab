lisca fit bench: slice clamp current law

* includes
.include HEADER
.include NETLIST

* options
* rshunt 1e12 ohm on every node, as in the power clamp's law bench, where
* below the thick-oxide threshold inverters hold their outputs by leakage
* alone and points at ss, -20 C were left to a transient operating point;
* 1 pA per volt is far below any current that the fit reads
.options abstol=1e-12 rshunt=1e12

* sources
* VD is the drain (the rail) and ESD_RC sits on it, so the buffer pulls the
* gate down and its PMOS is off: VD's current is the clamp's drain current.
* VG forces the slice's internal gate net. Above the drain by more than a
* diode drop the buffer PMOS's drain junction spoils VD's current, which
* fit.py leaves out.
VD vdd 0 0
VG xsl.gate 0 0

* device under test: PAD at VSS, PGATE at VDD, NGATE at VSS
XSL 0 vdd 0 vdd vdd 0 io_slice

* probes
* The drain current is -i(VD); i(VG) shows that VG reaches the gate, as the
* buffer's pull-down and rhigh load draw from it.

* control, law_sl.dat: drain, gate, -i(VD), -i(VG) over the 121 x 121 grid
.control
set num_threads=1
save v(vdd) v(xsl.gate) i(vd) i(vg)
dc VD 0 6 0.05 VG 0 6 0.05
let idrain = -i(vd)
let igate = -i(vg)
set wr_singlescale
set wr_vecnames
wrdata law_sl.dat v(vdd) v(xsl.gate) idrain igate
echo fit_bench_done
.endc

.end
