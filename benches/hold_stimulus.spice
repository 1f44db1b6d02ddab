* lisca hold stimulus, probes and control
* Shared by benches/hold.sp and the model bench's own hold deck
* (model/bench.py), which prepend their includes and options.

* The transient below steps at most 10 ns: against 1 ns steps the hold
* time at tt, -20 C, reads 9.7 ns (0.8 %) short, in 15 % of the CPU time
* (5 ns: 0.9 ns short, 25 %), and the gates after the time-out do not move.

* parameters
.param vpad=5.0 tedge=10n rsrc=10

* VDD pad driven from t = 0, then held
VSUP sup 0 PWL(0 0 {tedge} {vpad})
RSUP sup vdd9 {rsrc}

* the bank, unpowered, with the VSS pad as ground
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* clamp gates and local rails, referred to the local VSS
EG0 gate0 0 xbank.xp0.gate 0 1
ER0 rail0 0 vdd0 0 1
EG1 gate1 0 xbank.xs1.gate xbank.vsss1 1
ER1 rail1 0 xbank.vdds1 xbank.vsss1 1
EG2 gate2 0 xbank.xs2.gate xbank.vsss2 1
ER2 rail2 0 xbank.vdds2 xbank.vsss2 1
EG3 gate3 0 xbank.xs3.gate xbank.vsss3 1
ER3 rail3 0 xbank.vdds3 xbank.vsss3 1
EG4 gate4 0 xbank.xs4.gate xbank.vsss4 1
ER4 rail4 0 xbank.vdds4 xbank.vsss4 1
EG5 gate5 0 xbank.xs5.gate xbank.vsss5 1
ER5 rail5 0 xbank.vdds5 xbank.vsss5 1
EG6 gate6 0 xbank.xs6.gate xbank.vsss6 1
ER6 rail6 0 xbank.vdds6 xbank.vsss6 1
EG7 gate7 0 xbank.xs7.gate xbank.vsss7 1
ER7 rail7 0 xbank.vdds7 xbank.vsss7 1
EG8 gate8 0 xbank.xs8.gate xbank.vsss8 1
ER8 rail8 0 xbank.vdds8 xbank.vsss8 1
EG9 gate9 0 xbank.xp9.gate vss9 1
ER9 rail9 0 vdd9 vss9 1

* control, hold.dat for hold_measure.py
.control
set num_threads=1
save v(gate0) v(gate1) v(gate2) v(gate3) v(gate4)
+ v(gate5) v(gate6) v(gate7) v(gate8) v(gate9)
+ v(rail0) v(rail1) v(rail2) v(rail3) v(rail4)
+ v(rail5) v(rail6) v(rail7) v(rail8) v(rail9)
tran 1n 10u 0 10n
set wr_singlescale
set wr_vecnames
wrdata hold.dat gate0 rail0 gate1 rail1 gate2 rail2 gate3 rail3 gate4 rail4
+ gate5 rail5 gate6 rail6 gate7 rail7 gate8 rail8 gate9 rail9
.endc

