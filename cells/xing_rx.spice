* lisca receiver across the domain boundary
* An inverter in domain B whose input comes from a predriver in domain A,
* behind a series rppd and gate clamps from its gate g to VSSB. Nothing
* on g reaches VDDB: the receiver's PMOS touches g with its gate only,
* and every n-well of the clamps sits at g, so IN high with VDDB at 0 V
* finds no forward junction into VDDB. Every device is one instance per
* finger (ng=1).
*
* The up clamp is a backstop for overstress, not the gate's margin in
* the cross zaps. Held to about 10 nA at 3.6 V (ff, 85 C), no detector
* built from thick MOS diodes conducts below 6 V at tt or ss: at one
* current their voltage is about 1.5 times higher at ss, -20 C than at
* ff, 85 C, and at 85 C the stack adds 0.8 to 0.9 V a decade between its
* leakage and a trip current of microamperes. So it takes 100 uA at
* 7.1 V (ff, 85 C) to 8.7 V (ss, -20 C). In hand runs of the cross zaps
* (schematic, every process at -20 and 85 C) IN reached 3.14 V above
* VSS_B at most and g 3.06 V, and the clamp did not conduct.

.subckt xing_rx IN OUT VDDB VSSB

* series resistor, rppd 4.9k (typical): 2 um wide, 38 um long
* Limits the down clamp's current when a zap pulls IN below VSS_B (1.6 V
* below at most in the cross zaps, about 0.1 mA) and the up clamp's in
* overstress (0.6 to 1.0 mA from 12 V on IN, 0.5 mA a um of width at
* most), and adds about 0.2 ns to each edge (0.26 to 0.41 ns against
* 0.10 to 0.18 ns without it).
XR IN g VSSB rppd w=2u l=38u

* down clamp: a gate-grounded NMOS from g to VSSB, 2u/0.6u
* Its drain junction and its channel (VGS = -V(g)) conduct once g falls
* below VSSB: 100 uA at -0.7 to -0.9 V, 1 mA at -0.9 to -1.1 V,
* together with the up clamp's drain junctions to their n-wells at g.
XMD g VSSB VSSB VSSB sg13_hv_nmos w=2u l=0.6u ng=1

* up clamp, detector: six diode-connected NMOS, 1u/0.6u, into rppd
* about 208k to VSSB
* The stack holds 3.6 V with 5.3 nA at ff, 85 C; five leak 84 nA.
* 0.5 um wide and 800 um long, 1600 squares: the trip current, t over
* this resistor, is a few microamperes; half the length raised the
* 10 uA point by 0.3 to 0.4 V.
XS1 g g s1 VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XS2 s1 s1 s2 VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XS3 s2 s2 s3 VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XS4 s3 s3 s4 VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XS5 s4 s4 s5 VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XS6 s5 s5 t VSSB sg13_hv_nmos w=1u l=0.6u ng=1
XRT t VSSB VSSB rppd w=0.5u l=800u

* up clamp, gain stage: a 4u/0.6u NMOS on t against a PMOS load
* The load's gate is at VSSB, not at t: a 0.5u/40u PMOS with its gate
* on t coupled each edge of g into t through its channel and fired the
* clamp on every rise of IN after a long low (g sagged by 1.4 to 1.9 V
* for 100 ns). Now t stays at 0.1 V at most on any edge. 0.5u/4u, about 3 uA at 3.6 V, so u
* follows g within 0.3 V on a 100 ps edge with the capacitor below;
* 0.5u/10u let it lag by 0.38 V.
XIN u t VSSB VSSB sg13_hv_nmos w=4u l=0.6u ng=1
XIP u VSSB g g sg13_hv_pmos w=0.5u l=4u ng=1

* u's capacitor to g: PMOS gate 10u/5u, its source, drain and n-well at g
* Lifts u with g on a fast edge, so the clamp PMOS stays off.
XCU g u g g sg13_hv_pmos w=10u l=5u ng=1

* up clamp: PMOS from g to VSSB, 20 um as two fingers of 10u/0.4u
* Off while u sits at g; when t trips the stage, u falls and the clamp
* takes 1 mA within 0.2 V of its 100 uA point. Its n-well is at g, and
* its drain junction to that well is a second down clamp.
XC1 VSSB u g g sg13_hv_pmos w=10u l=0.4u ng=1
XC2 VSSB u g g sg13_hv_pmos w=10u l=0.4u ng=1

* receiver inverter, NMOS 2u/0.6u and PMOS 4u/0.5u
* The shortest lengths that the kit rates at 3.3 V of VGS, since g
* swings the full 3.0 to 3.6 V of A's supply; the 2:1 width ratio puts
* the threshold near half of B's supply.
XMN OUT g VSSB VSSB sg13_hv_nmos w=2u l=0.6u ng=1
XMP OUT g VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1

.ends xing_rx
