lisca sequence case: stand-in banks with known figures

* parameters
* state is set by the control section (0: A's predriver high, 1: low).
* swap exchanges the two states' currents; tquit0 and tquit1 stop state
* 0's and state 1's transient; offa lowers ESD_RC at A's position 9 over
* the check before t1, offb lowers B's rail at position 5 over the check
* before t3, both in state 0's run.
.param state=0
.param swap=0
.param tquit0=1
.param tquit1=1
.param offa=0
.param offb=0
.param vdd=3.3
.param t1=4u
.param t2=8u
.param t3=12u
.param tmax=10n
.csparam supply_a={vdd}
.csparam supply_b={vdd}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tstop={t3}
.csparam tmax={tmax}
* x is 1 for the state that takes set X below, 0 for set Y
.param x={(state==0) == (swap==0) ? 1 : 0}
.param s0={state==0 ? 1 : 0}

* stand-in rails
* A on from 1 us to 8.5 us, off from 9.5 us; B off to 4 us, on from 5 us.
* Settled, every rail sits 1 mV high and ESD_RC at A's position 9 sits
* 4 mV low (3 mV above 0 when A is off).
VDDA0 vdda0 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA1 vdda1 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA2 vdda2 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA3 vdda3 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA4 vdda4 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA5 vdda5 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA6 vdda6 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA7 vdda7 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VDDA8 vdda8 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VSUPA vdda9 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VSSA1 vssa1 0 0
VSSA2 vssa2 0 0
VSSA3 vssa3 0 0
VSSA4 vssa4 0 0
VSSA5 vssa5 0 0
VSSA6 vssa6 0 0
VSSA7 vssa7 0 0
VSSA8 vssa8 0 0
VSSA9 vssa9 0 0
VSSB0 vssb0 0 0
VSSB1 vssb1 0 0
VSSB2 vssb2 0 0
VSSB3 vssb3 0 0
VSSB4 vssb4 0 0
VSSB5 vssb5 0 0
VSSB6 vssb6 0 0
VSSB7 vssb7 0 0
VSSB8 vssb8 0 0
VSSB9 vssb9 0 0
VDDB0 vddb0 vssb0 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB1 vddb1 vssb1 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB2 vddb2 vssb2 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB3 vddb3 vssb3 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB4 vddb4 vssb4 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB5 vddb5 vssb5 PWL(0 1m 4u 1m 5u {vdd+1m} 10.5u {vdd+1m} 10.6u {vdd+1m-s0*offb})
VDDB6 vddb6 vssb6 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB7 vddb7 vssb7 PWL(0 1m 4u 1m 5u {vdd+1m})
VDDB8 vddb8 vssb8 PWL(0 1m 4u 1m 5u {vdd+1m})
VSUPB vddb9 vssb9 PWL(0 1m 4u 1m 5u {vdd+1m})
VRCA0 xbanka.rc0 0 PWL(0 0 1u {vdd+1m} 8.5u {vdd+1m} 9.5u 1m)
VRCA9 xbanka.rc9 vssa9 PWL(0 0 1u {vdd-4m} 2.5u {vdd-4m} 2.6u {vdd-4m-s0*offa} 8.5u {vdd-4m-s0*offa} 9.5u 3m)
VRCB0 xbankb.rc0 vssb0 PWL(0 1m 4u 1m 5u {vdd+1m})
VRCB9 xbankb.rc9 vssb9 PWL(0 1m 4u 1m 5u {vdd+1m})

* stand-in boundary currents, from A into B, through the bench's 0 V
* sources: 10 uA outside the two windows (3 to 4 us and 11 to 12 us).
* Set X: 0.1 to 0.5 uA (mean 0.3) in the wire, 0.2 in the link and 0.1
* in the substrate from A into B, 0.6 in all; from B into A 0.25, 0.15
* and 0.1, 0.5 in all. Set Y: 0.1, 0.2 and 0.1 (0.4); from B into A 0.3
* to 0.7 (mean 0.5), 0.1 and 0.1 (0.7).
VX xin 0 0
VIN xin xinr 0
IIN xinr 0 PWL(0 0 1u 10u 2.9u 10u 3u {x ? 0.1u : 0.1u} 4u {x ? 0.5u : 0.1u} 4.1u 10u 10.9u 10u 11u {x ? -0.25u : -0.3u} 12u {x ? -0.25u : -0.7u})
VLINK vssa9 linka 0
ILINK linka 0 PWL(0 0 1u 10u 2.9u 10u 3u 0.2u 4u 0.2u 4.1u 10u 10.9u 10u 11u {x ? -0.15u : -0.1u} 12u {x ? -0.15u : -0.1u})
VSUBS vssa9 suba 0
ISUBS suba 0 PWL(0 0 1u 10u 2.9u 10u 3u 0.1u 4u 0.1u 4.1u 10u 10.9u 10u 11u -0.1u 12u -0.1u)
RG xrx.g 0 1k
RO xout 0 1k

* stand-in clamp currents and gates
* From 4 to 8 us: set X peaks at 0.5 mA at A's position 0 and 0.3 mA at
* B's position 9 together (0.8 mA), set Y at 0.2 mA at A's 4 and 0.1 mA
* at B's 1 (0.3 mA); A's position 0 gate to its source peaks at 250 mV
* (set X) or 120 mV (set Y). Outside it, 2 mA on B's position 0 at 2 us
* and 5 mA with a 3 V gate on A's position 9 at 9 us.
VRIA0 ria0 0 0
IIA0 0 ria0 PWL(0 0 5.5u 0 6u {x ? 0.5m : 0} 6.5u 0)
VRGA0 rga0 0 PWL(0 0 5.5u 0 6u {x ? 0.25 : 0.12} 6.5u 0)
VRSA0 rsa0 0 0
VRIA1 ria1 0 0
RRIA1 ria1 0 1k
VRGA1 rga1 0 0
VRSA1 rsa1 0 0
VRIA2 ria2 0 0
RRIA2 ria2 0 1k
VRGA2 rga2 0 0
VRSA2 rsa2 0 0
VRIA3 ria3 0 0
RRIA3 ria3 0 1k
VRGA3 rga3 0 0
VRSA3 rsa3 0 0
VRIA4 ria4 0 0
IIA4 0 ria4 PWL(0 0 5.5u 0 6u {x ? 0 : 0.2m} 6.5u 0)
VRGA4 rga4 0 0
VRSA4 rsa4 0 0
VRIA5 ria5 0 0
RRIA5 ria5 0 1k
VRGA5 rga5 0 0
VRSA5 rsa5 0 0
VRIA6 ria6 0 0
RRIA6 ria6 0 1k
VRGA6 rga6 0 0
VRSA6 rsa6 0 0
VRIA7 ria7 0 0
RRIA7 ria7 0 1k
VRGA7 rga7 0 0
VRSA7 rsa7 0 0
VRIA8 ria8 0 0
RRIA8 ria8 0 1k
VRGA8 rga8 0 0
VRSA8 rsa8 0 0
VRIA9 ria9 0 0
IIA9 0 ria9 PWL(0 0 8.5u 0 9u 5m 9.5u 0)
VRGA9 rga9 0 PWL(0 0 8.5u 0 9u 3 9.5u 0)
VRSA9 rsa9 0 0
VRIB0 rib0 0 0
IIB0 0 rib0 PWL(0 0 1.5u 0 2u 2m 2.5u 0)
VRGB0 rgb0 0 0
VRSB0 rsb0 0 0
VRIB1 rib1 0 0
IIB1 0 rib1 PWL(0 0 5.5u 0 6u {x ? 0 : 0.1m} 6.5u 0)
VRGB1 rgb1 0 0
VRSB1 rsb1 0 0
VRIB2 rib2 0 0
RRIB2 rib2 0 1k
VRGB2 rgb2 0 0
VRSB2 rsb2 0 0
VRIB3 rib3 0 0
RRIB3 rib3 0 1k
VRGB3 rgb3 0 0
VRSB3 rsb3 0 0
VRIB4 rib4 0 0
RRIB4 rib4 0 1k
VRGB4 rgb4 0 0
VRSB4 rsb4 0 0
VRIB5 rib5 0 0
RRIB5 rib5 0 1k
VRGB5 rgb5 0 0
VRSB5 rsb5 0 0
VRIB6 rib6 0 0
RRIB6 rib6 0 1k
VRGB6 rgb6 0 0
VRSB6 rsb6 0 0
VRIB7 rib7 0 0
RRIB7 rib7 0 1k
VRGB7 rgb7 0 0
VRSB7 rsb7 0 0
VRIB8 rib8 0 0
RRIB8 rib8 0 1k
VRGB8 rgb8 0 0
VRSB8 rsb8 0 0
VRIB9 rib9 0 0
IIB9 0 rib9 PWL(0 0 5.5u 0 6u {x ? 0.3m : 0} 6.5u 0)
VRGB9 rgb9 0 0
VRSB9 rsb9 0 0

* stand-in link at 0.3 V: 20 nA in state 0, 30 nA in state 1
VL300 l300 0 PWL(0 0 1u 0.3)
IL300 l300 0 {s0 ? 20n : 30n}

* a node with no solution from tquit0 (state 0) or tquit1 (state 1)
.param tquit={s0 ? tquit0 : tquit1}
BSTOP stop 0 V = time < tquit ? 0 : v(stop) + 1
RSTOP stop 0 1

* probes and control of the bench
.include sequence_measure.spice

.end
