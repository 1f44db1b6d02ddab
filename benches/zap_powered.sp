lisca zap_powered: 1 kV HBM on pads 1 and 8, powered bank

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
* vntol 100 uV: with amperes in the bank, Newton's method could not meet
* the default 1 uV (nor 10 uV) on nodes that sit near VSS, so runs
* stopped with 'timestep too small' at the firing (ff, 85 C) and as a
* power pad's buffer flipped at the lock-out's release (ff and tt, -20 C);
* 100 uV is far below every figure's resolution (doc/design_notes.rst).
* cshunt 0.1 fF on every node: with a slice clamp held on (the known-bad
* case) the run still stopped at the release, after a Newton iterate went
* to NaN; 0.1 fF is far below any node's own capacitance
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13 vntol=1e-4 cshunt=1e-16

* parameters
* The supply ramps from 0 at the specification's 3.6 V per 20 us, so the
* run starts from no operating point at all, then settles for tsettle
* (more than five trigger time constants at wcs passives) before the
* tester steps at tzap; each run ends 6 us later, past the trigger's
* time-out, for the supply current.
.param vdd=3.3
.param zap_pad=1
.param tramp={vdd/3.6*20u}
.param tsettle=12u
.param tzap={tramp+tsettle}
.param tstop={tzap+6u}
.csparam vsupply={vdd}
.csparam tzap={tzap}
.csparam tstop={tstop}

* supply on the VDD pad through 1 ohm and 10 nH, ramped from 0
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vsupl 1
LSUP vsupl vdd9 10n

* the bank, powered, with the VSS pad as ground
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* powered HBM tester on the pad that zap_pad selects, 1 or 8
Xhbm hbm 0 hbm_powered vzap=1k tzap={tzap}
RSEL1 hbm pad1 {zap_pad==1 ? 1m : 1G}
RSEL8 hbm pad8 {zap_pad==8 ? 1m : 1G}

* probes and control, shared with the bench's test cases
.include zap_powered_measure.spice

.end
