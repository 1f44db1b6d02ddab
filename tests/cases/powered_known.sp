lisca zap_powered case: stand-in bank with known figures

* parameters
* swap exchanges the two pads' buffer voltage and supply current; ipk1
* and ipk8 are the tester's peaks; off8 moves VDD5 before the step of
* pad 8's run; tquit stops the transient; fall0 is the share of the rail
* that ESD_RC at position 0 falls by in 10 ns, tf9 the fall time of ESD_RC
* at position 9.
.param swap=0
.param ipk1=0.61
.param ipk8=0.62
.param off8=0
.param tquit=1
.param fall0=1
.param tf9=10n
.param vdd=3.3
.param zap_pad=1
.param tzap=2u
.param tstop=8u
.csparam vsupply={vdd}
.csparam tzap={tzap}
.csparam tstop={tstop}

* stand-in tester: a current source through the tester's inductor
.subckt standin_tester OUT RET ipk=0.6
IHBM RET hl PWL(0 0 {tzap} 0 {tzap+15n} {ipk} {tzap+300n} 0)
LHBM hl OUT 1n
.ends standin_tester
Xhbm hbm 0 standin_tester ipk={zap_pad==1 ? ipk1 : ipk8}
RHBM hbm 0 1

* stand-in supply current
* 1 mA from the step to 6.9 us, outside the last microsecond; from 7 to
* 8 us a ramp that averages 4 uA (2 to 6 uA) on the worse pad and a
* constant 3 uA on the other.
.param iw={(zap_pad==1) == (swap==0) ? 0 : 1}
VSUP vsup 0 {vdd}
ILOAD vsup 0 PWL(0 1n {tzap} 1n {tzap+1n} 1m 6.9u 1m 7u {iw ? 2u : 3u} 8u {iw ? 6u : 3u})

* stand-in rails
* Before the step every rail sits 1 mV high, slice 5's 3 mV low, and
* off8 lower still in pad 8's run, and trigger end 9 sits 4 mV low. In
* the zap each local VSS rises 0.5 V, and each rail to 1 V over the
* supply, slice 8's to 1.5 V.
VDD0 vdd0 0 {vdd+1m}
VSS1 vss1 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS2 vss2 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS3 vss3 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS4 vss4 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS5 vss5 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS6 vss6 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS7 vss7 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS8 vss8 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VSS9 vss9 0 PWL(0 0 {tzap} 0 {tzap+10n} 0.5 {tzap+300n} 0)
VDD1 vdd1 vss1 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD2 vdd2 vss2 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD3 vdd3 vss3 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD4 vdd4 vss4 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD5 vdd5 vss5 PWL(0 {vdd-3m-(zap_pad==8)*off8} {tzap} {vdd-3m-(zap_pad==8)*off8} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD6 vdd6 vss6 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD7 vdd7 vss7 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VDD8 vdd8 vss8 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1.5} {tzap+300n} {vdd+1m})
VDD9 vdd9 vss9 PWL(0 {vdd+1m} {tzap} {vdd+1m} {tzap+10n} {vdd+1} {tzap+300n} {vdd+1m})
VRC0 xbank.rc0 0 PWL(0 {vdd} {tzap} {vdd} {tzap+10n} {vdd*(1-fall0)} {tzap+300n} {vdd})
VRC9 xbank.rc9 vss9 PWL(0 {vdd-4m} {tzap} {vdd-4m} {tzap+tf9} 0 {tzap+300n} {vdd-4m})
VRC1 xbank.rc1 vss1 {vdd}
VGS1 xbank.xs1.gate vss1 PWL(0 0 {tzap} 0 {tzap+10n} {vdd+1} {tzap+300n} 0)
VGP0 xbank.xp0.gate 0 PWL(0 0 {tzap} 0 {tzap+10n} {vdd+1} {tzap+300n} 0)

* stand-in pads, to their local VSS
* The zapped pad peaks at 7.4 V on the worse pad, 5.2 V on the other,
* at 3.3 V before the step; the pad not zapped stays at 1.9 V.
VPAD1 pad1 vss1 PWL(0 1.9 {tzap} 1.9 {tzap+20n} {zap_pad==1 ? (swap ? 5.2 : 7.4) : 1.9} {tzap+300n} 1.9)
VPAD8 pad8 vss8 PWL(0 1.9 {tzap} 1.9 {tzap+20n} {zap_pad==8 ? (swap ? 7.4 : 5.2) : 1.9} {tzap+300n} 1.9)

* a node with no solution from tquit
BSTOP stop 0 V = time < tquit ? 0 : v(stop) + 1
RSTOP stop 0 1

* probes and control of the bench
.include zap_powered_measure.spice

.end
