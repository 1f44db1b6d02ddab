lisca fit bench: power clamp static transfer, fired and latched

* includes
.include HEADER
.include NETLIST

* options
* rshunt 1e12 ohm on every node, as in the law benches, so that no sweep
* point rests on leakage alone at rails below the threshold
.options abstol=1e-12 rshunt=1e12

* parameters
* Each rail is a separate sweep of the path s, from 0 to 4.4 in steps of
* 0.01, which fit.py reads by the step's index:
*   s 0 to 1.2    x = V(ESD_RC)/rail falls from 1.2 to 0: the latched branch,
*                 from a released buffer
*   s 1.2 to 2.2  x = 0, rail up to 6 V, where the buffer fires for certain
*   s 2.2 to 3.2  x = 0, rail back down, the buffer staying fired
*   s 3.2 to 4.4  x rises from 0 to 1.2: the fired branch, from the gate at
*                 the rail
* A DC sweep continues from its last point, so each branch starts in the
* state named; a rail below about 0.8 V cannot fire the buffer from a
* latched state at x = 0, hence the detour up to 6 V.
* Both curves are steps, so the rails set only where each step sits: they
* are closest at low rails, where it moves fastest.
.param vtop=6

* sources
VR r 0 1
VS s 0 0
BDD vdd 0 V = V(s) < 1.2 ? V(r) : (V(s) < 2.2 ? V(r) + ({vtop} - V(r))*(V(s) - 1.2) :
+ (V(s) < 3.2 ? {vtop} - ({vtop} - V(r))*(V(s) - 2.2) : V(r)))
BRC rc 0 V = V(vdd)*(V(s) < 1.2 ? 1.2 - V(s) : (V(s) < 3.2 ? 0 : V(s) - 3.2))

* device under test
XPC vdd 0 rc power_clamp

* probes
EG gate 0 xpc.gate 0 1

* control, tf_pc.dat: the rail, s, ESD_RC and the gate, one block a rail of
* the table; tf_pc_check.dat: the same at the rails between them, where
* fit.py checks the table's bilinear interpolation
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach rail
+ 0.25 0.375 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75
+ 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1 1.05 1.1 1.15 1.2
+ 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.7 1.8 1.9 2 2.1 2.2 2.3 2.4
+ 2.6 2.8 3 3.2 3.4 3.6 3.9 4.2 4.5 4.8 5.1 5.4 5.7 6
  alter VR dc = $rail
  dc VS 0 4.4 0.01
  wrdata tf_pc.dat v(r) v(s) v(rc) v(gate)
  destroy all
end
foreach rail
+ 0.3125 0.4375 0.5125 0.5375 0.5625 0.5875 0.6125 0.6375 0.6625
+ 0.6875 0.7125 0.7375 0.7625 0.7875 0.8125 0.8375 0.8625 0.8875
+ 0.9125 0.9375 0.9625 0.9875 1.025 1.075 1.125 1.175 1.225 1.275
+ 1.325 1.375 1.425 1.475 1.525 1.575 1.65 1.75 1.85 1.95 2.05 2.15
+ 2.25 2.35 2.5 2.7 2.9 3.1 3.3 3.5 3.75 4.05 4.35 4.65 4.95 5.25 5.55
+ 5.85
  alter VR dc = $rail
  dc VS 0 4.4 0.01
  wrdata tf_pc_check.dat v(r) v(s) v(rc) v(gate)
  destroy all
end
echo fit_bench_done
.endc

.end
