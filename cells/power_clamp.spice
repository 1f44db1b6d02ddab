* lisca power-pad clamp
* Every device is written one instance per finger (ng = 1), as in the I/O
* slice, so the gate resistance and junctions that the kit's model gives
* each instance are those of the drawn fingers.

.subckt power_clamp VDD VSS ESD_RC

* trigger resistor, rppd about 300k
* 1 um wide and 1200 um long at 260 ohm/sq. The two power pads in parallel
* give 150k against about 12 pF on ESD_RC, a 1.8 us time-out. The length
* keeps the hold time over 660 ns at fast transistors, bcs passives and
* -20 C, where it is least.
XR1 VDD ESD_RC VSS rppd w=1u l=1200u

* trigger capacitor, cap_cmim 52 x 52 um, about 4 pF
XC1 ESD_RC VSS cap_cmim w=52u l=52u

* three-inverter buffer
* Tapered 4/2, 8/16, 120/2 um and skewed towards a fast rise of the clamp
* gate: the middle stage pulls down hard, the last one pulls up hard. The
* last stage's NMOS is small so that the clamp lets go over some
* nanoseconds; a faster release snapped the 1200 um clamp off and stopped
* mismatch runs of the hold bench with 'timestep too small' (two of twenty
* with 20 um, one of a hundred with 4 um).
XMP1 n1 ESD_RC VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN1 n1 ESD_RC VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMP2 n2 n1 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1
XMN2_1 n2 n1 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMN2_2 n2 n1 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMP3_1 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMP3_2 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMP3_3 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMP3_4 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMP3_5 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMP3_6 gate n2 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1
XMN3 gate n2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* release latch
* Once the buffer has released, n2 is high and this device holds n1 low, so
* the rail's jump as the clamp lets go cannot fire it again. A falling
* ESD_RC overpowers it through the 4 um first-stage PMOS. At an unpowered
* start n2 follows the rail for a moment before n1 rises; a 2u/0.6u latch
* won that race in one mismatch sample at fast_hot and -20 C and kept the
* clamp off, so it is half as strong.
XMNL n1 n2 VSS VSS sg13_hv_nmos w=2u l=1.2u ng=1

* first-stage pull-down, rhigh about 200k
* While the first stage has no gain early in a slow ramp, n1 floats near
* mid-rail, the skewed later stages read it as high and the 120 um PMOS
* drives the clamp on. This holds n1 low there; at rest n1 is low anyway.
XRN1 n1 VSS VSS rhigh w=0.5u l=68u

* gate pull-down, rhigh about 50k
* Holds the clamp gate low while the buffer has no gain early in a supply
* ramp. 0.5 um wide, 17 um long at 1360 ohm/sq.
XRPD gate VSS VSS rhigh w=0.5u l=17u

* clamp NMOS, 1200u/0.6u as 120 fingers of 10 um
* Terminates the bank ends. Written one instance per finger, as it will be
* drawn: the kit's model puts about 35 ohm of gate resistance in each
* instance, so one instance of 120 fingers had 35 ohm at its gate (a 127 ps
* pole against 3.6 pF) where 120 fingers in parallel have about 0.5 ohm,
* and its single wide drain stepped by 20 to 40 mA at 3.5 to 5.3 V.
XMC_1 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_2 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_3 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_4 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_5 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_6 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_7 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_8 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_9 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_10 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_11 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_12 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_13 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_14 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_15 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_16 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_17 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_18 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_19 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_20 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_21 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_22 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_23 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_24 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_25 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_26 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_27 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_28 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_29 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_30 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_31 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_32 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_33 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_34 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_35 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_36 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_37 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_38 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_39 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_40 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_41 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_42 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_43 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_44 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_45 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_46 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_47 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_48 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_49 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_50 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_51 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_52 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_53 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_54 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_55 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_56 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_57 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_58 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_59 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_60 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_61 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_62 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_63 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_64 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_65 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_66 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_67 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_68 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_69 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_70 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_71 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_72 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_73 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_74 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_75 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_76 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_77 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_78 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_79 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_80 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_81 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_82 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_83 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_84 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_85 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_86 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_87 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_88 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_89 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_90 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_91 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_92 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_93 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_94 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_95 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_96 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_97 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_98 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_99 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_100 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_101 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_102 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_103 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_104 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_105 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_106 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_107 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_108 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_109 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_110 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_111 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_112 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_113 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_114 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_115 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_116 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_117 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_118 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_119 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMC_120 VDD gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* powered-zap detector
* On a powered chip ESD_RC sits at the rail, so a zap lifts the rail above
* it. MD sees that difference directly, at about one PMOS threshold (0.57 V
* at ff and 85 C, 0.69 V at tt, 0.80 V at ss and -20 C, static), so the
* trigger does not wait for a slice to trip 1.6 V above ESD_RC. A 450 mV
* supply step at ff and 85 C stays below it. MD and RD are sized together:
* twice the width and half the resistance keep the threshold and charge det
* faster, which set how far the rail climbs before the clamps turn on.
XMD_1 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_2 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_3 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_4 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_5 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_6 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_7 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMD_8 det ESD_RC VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XRD det VSS VSS rhigh w=1u l=18.5u

* detector buffer, tapered to the coupling capacitor
* The first stage is small and skewed low (about 1 V) so that det trips it
* early and sees little load; the last stage drives 3.75 pF.
XMAP da det VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMAN da det VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1
XMCP dc da VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1
XMCN dc da VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMEP de dc VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMEN de dc VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMBP_1 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_2 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_3 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_4 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_5 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_6 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_7 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBP_8 db de VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBN db de VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* pull-down time-out, cap_cmim 50 x 50 um (3.75 pF) into rhigh about 25k
* The pull-downs are coupled through XCK, so they let go about 100 ns after
* a firing however long det stays high, and the trigger's own RC then holds
* the clamps.
XCK db kg cap_cmim w=50u l=50u
XRK kg VSS VSS rhigh w=0.5u l=15u

* lock-out timer, rhigh about 375k into cap_cmim 52 x 52 um (4 pF)
* While det is high, lk charges and trips lkb about 1 us after a firing
* (tt, rail held near 1.9 V by the clamps). The trip is a share of the
* rail, so the time hardly depends on how far the rail has drooped. XMLD
* empties lk over about 1 us once det has fallen, which re-arms the
* detector only after every clamp has let go.
XMPL lu da VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XRUP lu lk VSS rhigh w=0.5u l=138u
XCL lk VSS cap_cmim w=52u l=52u
XMLD lk da VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
XMIP lkb lk VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIN lkb lk VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* release, 20 um PMOS
* Pulls ESD_RC up to this pad's rail when the lock-out trips, so every
* clamp lets go there instead of the slices lingering part-on while ESD_RC
* catches up with a drooped rail. With ESD_RC at the rail the detector
* sees nothing and det falls.
XMU_1 ESD_RC lkb VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMU_2 ESD_RC lkb VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1

* ESD_RC pull-down
* MK pulls the whole ESD_RC bus low, so every clamp turns on as in an
* unpowered zap. At 200 um it dropped ESD_RC so fast that powered zaps at
* ff and 85 C stopped with 'timestep too small' at the firing; 100 um
* costs 0.08 V of pad voltage there.
XMK_1 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_2 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_3 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_4 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_5 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_6 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_7 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_8 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_9 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMK_10 ESD_RC kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

* direct drive of this pad's clamp, 20 um as two fingers
* MKB pulls n2 low from the coupled node kg, so the 120 um last stage
* drives this pad's clamp gate two stages after the detector's buffer,
* instead of waiting for ESD_RC to fall through the first stage. It lets
* go with kg, about 100 ns after a firing, and the trigger then holds the
* clamp as in an unpowered zap.
XMKB_1 n2 kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XMKB_2 n2 kg VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1

.ends power_clamp
