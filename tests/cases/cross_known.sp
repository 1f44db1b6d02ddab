lisca cross_zap case: stand-in banks with known figures

* parameters
* dir picks the zaps as in the benches; swap lowers A's pads, positive,
* below B's pads, negative; swapg puts B's VDD further from the gate
* than B's VSS; swapo puts the boundary's offset above the pads'; late
* moves the peak of pad 8 of A, negative, into the window's second half;
* tail leaves the tester's current of pad 1 of A, positive, at half its
* peak at the end;
* tquit stops the run of pad 1 of B, positive, at 100 ns.
.param side=1
.param pad=1
.param pol=1
.param pads=2
.param dir=1
.param twin=300n
.param link_um=600
.param swap=0
.param swapg=0
.param swapo=0
.param late=0
.param tail=0
.param quit=0
.csparam twin={twin}
.csparam pads={pads}
.csparam dir={dir}
.csparam link_um={link_um}
.param tpk={late && side==1 && pad==8 && pol<0 ? 250n : 15n}
.param iend={tail && side==1 && pad==1 && pol>0 ? 0.5 : 0.1}
.param tquit={quit && side==2 && pad==1 && pol>0 ? 100n : 1}

* stand-in tester: a current source through the tester's inductor
.subckt standin_tester OUT RET
IHBM RET hl PWL(0 0 15n 0.6 {twin} {0.6*iend})
LHBM hl OUT 1n
.ends standin_tester
Xhbm hbm 0 standin_tester
RHBM hbm 0 1

* stand-in pads: each local VSS 0.5 V up at the peak, each pad its figure
* from it, in the tester's polarity: A's pads 4.1 V plus 10 mV a pad
* (2.0 V with swap), B's 4.3 V plus 10 mV a pad, negative zaps 2.5 V
* plus 10 mV a pad

VSA1 vssa1 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA1 pada1 vssa1 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.01 : 2.5+0.01)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.01 : 2.5+0.01)})
VSA2 vssa2 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA2 pada2 vssa2 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.02 : 2.5+0.02)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.02 : 2.5+0.02)})
VSA3 vssa3 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA3 pada3 vssa3 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.03 : 2.5+0.03)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.03 : 2.5+0.03)})
VSA4 vssa4 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA4 pada4 vssa4 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.04 : 2.5+0.04)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.04 : 2.5+0.04)})
VSA5 vssa5 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA5 pada5 vssa5 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.05 : 2.5+0.05)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.05 : 2.5+0.05)})
VSA6 vssa6 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA6 pada6 vssa6 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.06 : 2.5+0.06)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.06 : 2.5+0.06)})
VSA7 vssa7 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA7 pada7 vssa7 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.07 : 2.5+0.07)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.07 : 2.5+0.07)})
VSA8 vssa8 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPA8 pada8 vssa8 PWL(0 0 {tpk} {pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.08 : 2.5+0.08)} {twin} {0.1*pol*(pol>0 ? (swap ? 2.0 : 4.1)+0.08 : 2.5+0.08)})
VSB1 vssb1 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB1 padb1 vssb1 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.01 : 2.5+0.01)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.01 : 2.5+0.01)})
VSB2 vssb2 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB2 padb2 vssb2 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.02 : 2.5+0.02)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.02 : 2.5+0.02)})
VSB3 vssb3 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB3 padb3 vssb3 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.03 : 2.5+0.03)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.03 : 2.5+0.03)})
VSB4 vssb4 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB4 padb4 vssb4 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.04 : 2.5+0.04)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.04 : 2.5+0.04)})
VSB5 vssb5 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB5 padb5 vssb5 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.05 : 2.5+0.05)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.05 : 2.5+0.05)})
VSB6 vssb6 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB6 padb6 vssb6 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.06 : 2.5+0.06)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.06 : 2.5+0.06)})
VSB7 vssb7 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB7 padb7 vssb7 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.07 : 2.5+0.07)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.07 : 2.5+0.07)})
VSB8 vssb8 0 PWL(0 0 15n 0.5 {twin} 0.05)
VPB8 padb8 vssb8 PWL(0 0 {tpk} {pol*(pol>0 ? (4.3)+0.08 : 2.5+0.08)} {twin} {0.1*pol*(pol>0 ? (4.3)+0.08 : 2.5+0.08)})

* stand-in grounds: VSS_B 0.1 V down, VSS_A at its pads 1.0 V from it
* (1.2 V in the negative VDD-pad zap), 0.75 V across the boundary (1.1 V
* with swapo), below VSS_B in B's zaps
.param sa={side==2 ? -1 : 1}
.param o0={side==3 && pol<0 ? 1.2 : 1.0}
.param o9={swapo ? 1.1 : 0.75}
VB0 vssb0 0 PWL(0 0 15n -0.1 {twin} -0.01)
VA0 vssa0 vssb0 PWL(0 0 15n {sa*o0} {twin} {0.1*sa*o0})
VA9 vssa9 vssb0 PWL(0 0 15n {sa*o9} {twin} {0.1*sa*o9})

* stand-in rail at A's VDD pad: 2.3 V, 1.7 V when negative
.param rl={pol>0 ? 2.3 : 1.7}
VRAIL vdda9 vssa9 PWL(0 0 15n {pol*rl} {twin} {0.1*pol*rl})
VDA1 vdda1 0 0
VDB1 vddb1 0 0
VXIN xin 0 0

* stand-in receiver: its gate 2.0 V above VSS_B (3.0 V in the positive
* VDD-pad zap), B's VDD 0.3 V above VSS_B (0.6 V below with swapg)
.subckt standin_rx REF
VG g REF PWL(0 0 15n {side==3 && pol>0 ? 3.0 : 2.0} {twin} 0.2)
.ends standin_rx
Xrx vssb0 standin_rx
VDB0 vddb0 vssb0 PWL(0 0 15n {swapg ? -0.6 : 0.3} {twin} 0.03)

* stand-in link current: 0.6 A, 0.66 A in the negative zap of pad 1 of B,
* flowing from B to A in B's zaps: 1.0 and 1.1 mA/um over 600 um
.param il={(side==2 && pad==1 && pol<0 ? 0.66 : 0.6) * sa}
ILINK 0 lk PWL(0 0 15n {il} {twin} {0.1*il})
VLINK lk 0 0
RLK lk 0 1k

* a node with no solution from tquit
BSTOP stop 0 V = time < tquit ? 0 : v(stop) + 1

* probes and control, as in the bench
.include cross_zap_measure.spice

.end
