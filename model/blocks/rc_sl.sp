lisca fit bench: slice ESD_RC capacitance

* includes
.include HEADER
.include NETLIST

* options
.options abstol=1e-12

* parameters
* The charge into ESD_RC over a 1 ns ramp from 0 to vhold, the rail of the
* hold test, and the 200 ns after it, with VDD held at vhold, over vhold.
.param vhold=1.6 tramp=10n tedge=1n tstop=210n
.csparam tstop={tstop}

* sources
* PAD at VSS, PGATE at VDD and NGATE at VSS keep the output buffer off.
VDD vdd 0 {vhold}
VRC rc 0 PWL(0 0 {tramp} 0 {tramp+tedge} {vhold} {tstop} {vhold})

* device under test
XSL 0 vdd 0 rc vdd 0 io_slice

* probes
* The current into ESD_RC is -i(VRC).

* control, rc_sl.dat: VDD, ESD_RC and the current into ESD_RC over the ramp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.01n $&tstop 0 0.5n
let irc = -i(vrc)
wrdata rc_sl.dat v(vdd) v(rc) irc
echo fit_bench_done
.endc

.end
