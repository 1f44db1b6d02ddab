lisca xing case: stand-in predriver input and receiver output with known delays

* parameters
* vsup sets both supplies, as in the bench, and the control section runs
* 3.0 V, then 3.6 V. dfall and drise are OUT's delays after the input's
* fall and rise, each its own at 3.0 and 3.6 V; each edge is a 100 ps
* ramp, so OUT crosses half the supply exactly dfall (drise) after the
* input does. swap36 turns OUT over in the 3.6 V run, so that it rises
* when the input falls; top is the share of the supply that OUT reaches
* when high; off36 moves VDDB off vsup in the 3.6 V run; tquit stops the
* transient.
.param vsup=3.3
.param df30=0.25n
.param dr30=0.20n
.param df36=0.15n
.param dr36=0.10n
.param swap36=0
.param top=1
.param off36=0
.param tquit=1
.param dfall={vsup < 3.3 ? df30 : df36}
.param drise={vsup < 3.3 ? dr30 : dr36}
.param swap={vsup < 3.3 ? 0 : swap36}
.param vhi={swap ? 0 : top * vsup}
.param vlo={swap ? top * vsup : 0}

* supplies
VDDA vdda 0 {vsup}
VDDB vddb 0 {vsup + (vsup < 3.3 ? 0 : off36)}

* predriver input, as in the bench: high, a fall at 1 ns and a rise at
* 6 ns, 100 ps edges, crossing half the supply at 1.05 and 6.05 ns
VPIN pre_in 0 pwl(0 {vsup} 1n {vsup} 1.1n 0 6n 0 6.1n {vsup})

* stand-in receiver output, through two inversions: it falls after the
* input falls and rises after the input rises
VOUT xout 0 pwl(0 {vhi} {1n + dfall} {vhi} {1.1n + dfall} {vlo} {6n + drise} {vlo} {6.1n + drise} {vhi})

* a node with no solution from tquit
BSTOP stop 0 V = time < tquit ? 0 : v(stop) + 1
RSTOP stop 0 1

* probes and control of the bench
.include xing_measure.spice

.end
