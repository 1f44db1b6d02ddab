lisca fit bench: slice gate lag

* includes
.include HEADER
.include NETLIST

* options
.options abstol=1e-12

* parameters
* ESD_RC = x * rail, with x stepping from 1 to 0 at trise (the gate rises)
* and back to 1 at tfall (the gate falls), each with a 1 ns edge. Each
* window is long enough for the slowest gate, at the lowest rail, to settle;
* fit.py checks that it has.
.param trise=10n tfall=500n tstop=1u tedge=1n

* sources
VDD vdd 0 1
VX xs 0 PWL(0 1 {trise} 1 {trise+tedge} 0 {tfall} 0 {tfall+tedge} 1 {tstop} 1)
BRC rc 0 V = V(vdd)*V(xs)

* device under test: PAD at VSS, PGATE at VDD, NGATE at VSS
XSL 0 vdd 0 rc vdd 0 io_slice

* probes
EG gate 0 xsl.gate 0 1

* control, lag_sl.dat: time, the rail, ESD_RC and the gate, one block a rail
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach rail 1 1.5 2 3 4 5 6
  alter VDD dc = $rail
  tran 0.1n 1u 0 2n
  wrdata lag_sl.dat v(vdd) v(rc) v(gate)
  destroy all
end
echo fit_bench_done
.endc

.end
