lisca pad_cap case: a known capacitor and resistor

* parameters
* vleak is the far end of the leakage resistor; ilate is a current that
* the pad draws from the first leakage window on, rising linearly to the
* end; tquit stops the transient
.param vdd=3.3
.param vleak=0
.param ilate=0
.param tquit=1

* supply load
RSUP vsup 0 1k

* stand-in pad: 2.2 pF at 0 V rising by 1 pF at 3.3 V, so 2.2 pF at 0 V
* and 3.2 pF at 3.3 V, and 330 Mohm to vleak, so 10 nA into the pad at
* 3.3 V with vleak at 0 and -10 nA with vleak at 6.6 V
CPAD pad1 0 C='2.2p + 1p*V(pad1)/3.3'
RLEAK pad1 far 330Meg
VLEAK far 0 {vleak}
ILATE pad1 0 pwl(0 0 {tl0} 0 {tstop} {ilate})

* a node with no solution from tquit
BSTOP stop 0 V = time < tquit ? 0 : v(stop) + 1
RSTOP stop 0 1

* stimulus, charge probe and control of the bench
.include pad_cap_measure.spice

.end
