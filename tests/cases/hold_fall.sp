lisca hold case: gate 3 falls first

* stand-in gates and rails
* Every gate lags its rail at power-up, below half of it until
* 17.5 ns. Gate 3 falls first, through half of its rising rail at
* 740 + 20 * 0.8 / 1.8 = 748.89 ns. Gate 6 ends at 0.25 V; gate 7
* pulses to 0.9 V before the last 2 us.
VR0 vdd0 0 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG0 xbank.xp0.gate 0 PWL(0n 0 5n 0 30n 1.6 1190n 1.6 1210n 0)
VS1 xbank.vsss1 0 0.01
VR1 xbank.vdds1 xbank.vsss1 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG1 xbank.xs1.gate xbank.vsss1 PWL(0n 0 5n 0 30n 1.6 990n 1.6 1010n 0)
VS2 xbank.vsss2 0 0.02
VR2 xbank.vdds2 xbank.vsss2 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG2 xbank.xs2.gate xbank.vsss2 PWL(0n 0 5n 0 30n 1.6 940n 1.6 960n 0)
VS3 xbank.vsss3 0 0.5
VR3 xbank.vdds3 xbank.vsss3 PWL(0n 0 10n 1.6 740n 1.6 760n 2 3000n 2 3100n 5)
VG3 xbank.xs3.gate xbank.vsss3 PWL(0n 0 5n 0 30n 1.6 740n 1.6 760n 0)
VS4 xbank.vsss4 0 0.04
VR4 xbank.vdds4 xbank.vsss4 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG4 xbank.xs4.gate xbank.vsss4 PWL(0n 0 5n 0 30n 1.6 790n 1.6 810n 0)
VS5 xbank.vsss5 0 0.05
VR5 xbank.vdds5 xbank.vsss5 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG5 xbank.xs5.gate xbank.vsss5 PWL(0n 0 5n 0 30n 1.6 840n 1.6 860n 0)
VS6 xbank.vsss6 0 0.06
VR6 xbank.vdds6 xbank.vsss6 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG6 xbank.xs6.gate xbank.vsss6 PWL(0n 0 5n 0 30n 1.6 890n 1.6 910n 0 5000n 0 5001n 0.25)
VS7 xbank.vsss7 0 0.07
VR7 xbank.vdds7 xbank.vsss7 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG7 xbank.xs7.gate xbank.vsss7 PWL(0n 0 5n 0 30n 1.6 1040n 1.6 1060n 0 7000n 0 7100n 0.9 7800n 0.9 7900n 0)
VS8 xbank.vsss8 0 0.08
VR8 xbank.vdds8 xbank.vsss8 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG8 xbank.xs8.gate xbank.vsss8 PWL(0n 0 5n 0 30n 1.6 1090n 1.6 1110n 0)
VS9 vss9 0 0.09
VR9 vdd9 vss9 PWL(0n 0 10n 1.6 3000n 1.6 3100n 5)
VG9 xbank.xp9.gate vss9 PWL(0n 0 5n 0 30n 1.6 1290n 1.6 1310n 0)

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

.end
