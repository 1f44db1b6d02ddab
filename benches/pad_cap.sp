lisca pad_cap: capacitance and leakage of pad 1, powered bank

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
* abstol stays at its default: the leakage is nanoamps
.options method=gear reltol=1e-4

* parameters
.param vdd=3.3

* supply: VSUP of the measurement include, ramped to vdd and held, on the
* VDD pad through 1 ohm
RSUP vsup vdd9 1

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

* pad 1 is driven by VPAD of the measurement include, its output buffer
* held off by the predriver terminations; the other pads 1k to the VSS pad
RPAD2 pad2 0 1k
RPAD3 pad3 0 1k
RPAD4 pad4 0 1k
RPAD5 pad5 0 1k
RPAD6 pad6 0 1k
RPAD7 pad7 0 1k
RPAD8 pad8 0 1k

* stimulus, charge probe and control, shared with the bench's test cases
.include pad_cap_measure.spice

.end
