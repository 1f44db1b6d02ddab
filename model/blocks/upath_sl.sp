lisca fit bench: slice up-path, PAD to VDD

* includes
.include HEADER
.include NETLIST

* options
.options abstol=1e-12

* parameters
* A current forced into PAD from 0 to imax in steps of 5 mA, with every
* other port at 0: it leaves through the output PMOS's drain junctions and
* channels into VDD.
.param imax=0.8
.csparam imax={imax}

* sources
VDD vdd 0 0
IPAD 0 pad 0

* device under test: VDD, VSS, ESD_RC, PGATE and NGATE at 0
XSL pad vdd 0 0 0 0 io_slice

* probes
* i(VDD) is the current that reaches VDD.

* control, upath_sl.dat: the forced current, PAD, VDD and i(VDD)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IPAD 0 $&imax 5m
let ivdd = i(vdd)
wrdata upath_sl.dat v(pad) v(vdd) ivdd
echo fit_bench_done
.endc

.end
