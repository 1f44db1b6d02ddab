lisca fit bench: slice static transfer

* includes
.include HEADER
.include NETLIST

* options
* rshunt 1e12 ohm on every node, as in the law benches, so that no sweep
* point rests on leakage alone at rails below the threshold
.options abstol=1e-12 rshunt=1e12

* parameters
* x = V(ESD_RC)/rail is a function of the path s, swept in unit steps: from
* s = 195 to 390 x rises from 0 to 1.2, in steps of 0.01 except from 0.45 to
* 0.70, where the slice's inverter switches at most rails and the steps are
* 0.0025, so that linear interpolation in x is good to about 1% of the
* rail. From s = 0 to 195 x falls from 1.2 to 0 in the same steps.
* The table's rails are closest where the transition moves fastest with the
* rail, so that interpolation between them is good to about 1% too.
.param smid=195

* sources
* PAD at VSS, PGATE at VDD and NGATE at VSS keep the output buffer off.
VDD vdd 0 1
VS s 0 {smid}
BRC rc 0 V = V(vdd)*pwl(abs(V(s) - {smid}), 0, 0, 45, 0.45, 145, 0.7, 195, 1.2)

* device under test
XSL 0 vdd 0 rc vdd 0 io_slice

* probes
EG gate 0 xsl.gate 0 1

* control
* tf_sl.dat: the rail, s, ESD_RC and the gate, x rising, one block a rail of
* the table. tf_sl_check.dat: x falling and then rising, at rails between
* some of the table's, where fit.py checks the table's interpolation and
* that the slice's one inverter gives one curve both ways.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach rail
+ 0.25 0.3125 0.375 0.4375 0.5 0.5125 0.525 0.5375 0.55 0.5625 0.575
+ 0.5875 0.6 0.6125 0.625 0.6375 0.65 0.6625 0.675 0.6875 0.7 0.7125
+ 0.725 0.7375 0.75 0.7625 0.775 0.7875 0.8 0.8125 0.825 0.8375 0.85
+ 0.8625 0.875 0.8875 0.9 0.9125 0.925 0.9375 0.95 0.9625 0.975 0.9875
+ 1 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2 1.225 1.25 1.275 1.3
+ 1.325 1.35 1.375 1.4 1.425 1.45 1.475 1.5 1.525 1.55 1.575 1.6 1.625
+ 1.65 1.675 1.7 1.725 1.75 1.775 1.8 1.825 1.85 1.875 1.9 1.925 1.95
+ 1.975 2 2.025 2.05 2.075 2.1 2.125 2.15 2.175 2.2 2.225 2.25 2.275
+ 2.3 2.325 2.35 2.375 2.4 2.45 2.5 2.55 2.6 2.65 2.7 2.75 2.8 2.85
+ 2.9 2.95 3 3.05 3.1 3.15 3.2 3.25 3.3 3.35 3.4 3.45 3.5 3.55 3.6
+ 3.75 3.9 4.05 4.2 4.35 4.5 4.65 4.8 4.95 5.1 5.25 5.4 5.55 5.7 5.85
+ 6
  alter VDD dc = $rail
  dc VS 195 390 1
  wrdata tf_sl.dat v(vdd) v(s) v(rc) v(gate)
  destroy all
end
foreach rail
+ 0.34375 0.51875 0.56875 0.61875 0.66875 0.71875 0.76875 0.81875
+ 0.86875 0.91875 0.96875 1.0375 1.1375 1.2375 1.3375 1.4375 1.5375
+ 1.6375 1.7375 1.8375 1.9375 2.0375 2.1375 2.2375 2.3375 2.475 2.675
+ 2.875 3.075 3.275 3.475 3.825 4.425 5.025 5.625
  alter VDD dc = $rail
  dc VS 0 390 1
  wrdata tf_sl_check.dat v(vdd) v(s) v(rc) v(gate)
  destroy all
end
echo fit_bench_done
.endc

.end
