lisca fit bench: power clamp current law

* includes
.include HEADER
.include NETLIST

* options
* rshunt 1e12 ohm on every node: below the thick-oxide threshold the
* buffer's and detector's inverters hold their outputs by leakage alone,
* and at ss, -20 C points of the sweep missed gmin and source stepping and
* were left to a transient operating point; 1 pA per volt is far below
* any current that the fit reads
.options abstol=1e-12 rshunt=1e12

* sources
* VD is the drain (the rail) and ESD_RC sits on it, so the buffer pulls the
* gate down and its PMOS is off: VD's current is the clamp's drain current.
* VG forces the power clamp's internal gate net. Above the drain by more than a
* diode drop the buffer PMOS's drain junction spoils VD's current, which
* fit.py leaves out.
VD vdd 0 0
VG xpc.gate 0 0

* device under test
XPC vdd 0 vdd power_clamp

* probes
* The drain current is -i(VD); i(VG) shows that VG reaches the gate, as the
* buffer's pull-down and rhigh load draw from it.

* control, law_pc.dat: drain, gate, -i(VD), -i(VG) over the 121 x 121 grid
.control
set num_threads=1
save v(vdd) v(xpc.gate) i(vd) i(vg)
dc VD 0 6 0.05 VG 0 6 0.05
let idrain = -i(vd)
let igate = -i(vg)
set wr_singlescale
set wr_vecnames
wrdata law_pc.dat v(vdd) v(xpc.gate) idrain igate
echo fit_bench_done
.endc

.end
