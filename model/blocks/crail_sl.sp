lisca fit bench: slice capacitance from ESD_RC to VDD

* includes
.include HEADER
.include NETLIST

* options
.options abstol=1e-12

* parameters
* VDD steps from 0 to vhold, the rail of the hold test, in 1 ns while
* ESD_RC is held at 0: the charge that the step pushes into ESD_RC, over
* vhold, is the capacitance from ESD_RC to VDD, as the hold test's edge
* sees it.
.param vhold=1.6 tstep=10n tedge=1n tstop=110n
.csparam tstop={tstop}

* sources
* PAD at VSS, PGATE at VDD and NGATE at VSS keep the output buffer off.
VDD vdd 0 PWL(0 0 {tstep} 0 {tstep+tedge} {vhold} {tstop} {vhold})
VRC rc 0 0

* device under test
XSL 0 vdd 0 rc vdd 0 io_slice

* probes
* The current into ESD_RC from its source is -i(VRC).

* control, crail_sl.dat: VDD, ESD_RC and the current into ESD_RC
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.01n $&tstop 0 0.5n
let irc = -i(vrc)
wrdata crail_sl.dat v(vdd) v(rc) irc
echo fit_bench_done
.endc

.end
