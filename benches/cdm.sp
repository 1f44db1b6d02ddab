lisca cdm: field-induced CDM on pads 1 and 8, unpowered bank

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13

* parameters
* cdm_pad and cdm_level (V) select the run; cdm_top is the highest level,
* 250 V for the rows and 500 V for the record (make cdm).
.param cdm_pad=1 cdm_level=250 cdm_top=250
.csparam top = {cdm_top}

* the bank, unpowered, with the VSS pad as ground
* The field plate and the tester's ground plane are node gp, which starts
* cdm_level below the chip.
Xbank vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pad1 pad2 pad3 pad4 pad5 pad6 pad7 pad8
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 lisca_bank
Xenv vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vdd8 vdd9
+ 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9
+ pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 bank_env

* CDM tester on the pad that cdm_pad selects, the chip charged to cdm_level
Xcdm cdm gp 0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8 vss9 cdm_tester vcdm={cdm_level}
RSEL1 cdm pad1 {cdm_pad==1 ? 1m : 1G}
RSEL8 cdm pad8 {cdm_pad==8 ? 1m : 1G}

* clamp current replicas
.include replicas.spice

* output device replicas on pads 1 and 8
* One finger of each kind copies its terminal voltages at the slice's own
* pad, VDD and VSS nodes and senses its drain current, so the probe
* survives extraction: held-off NMOS (gate on VSS), driven NMOS (gate on
* NGATE), held-off PMOS (gate on VDD), driven PMOS (gate on PGATE).
EOD1 od1 0 xbank.padi1 0 1
EOS1 os1 0 xbank.vsss1 0 1
EOV1 ov1 0 xbank.vdds1 0 1
EONG1 ong1 0 ng1 0 1
EOPG1 opg1 0 pg1 0 1
VRN1 od1 rn1 0
XRN1 rn1 os1 os1 os1 sg13_hv_nmos w=10u l=0.6u ng=1
VRND1 od1 rnd1 0
XRND1 rnd1 ong1 os1 os1 sg13_hv_nmos w=10u l=0.6u ng=1
VRP1 od1 rp1 0
XRP1 rp1 ov1 ov1 ov1 sg13_hv_pmos w=25u l=0.5u ng=1
VRPD1 od1 rpd1 0
XRPD1 rpd1 opg1 ov1 ov1 sg13_hv_pmos w=25u l=0.5u ng=1
EOD8 od8 0 xbank.padi8 0 1
EOS8 os8 0 xbank.vsss8 0 1
EOV8 ov8 0 xbank.vdds8 0 1
EONG8 ong8 0 ng8 0 1
EOPG8 opg8 0 pg8 0 1
VRN8 od8 rn8 0
XRN8 rn8 os8 os8 os8 sg13_hv_nmos w=10u l=0.6u ng=1
VRND8 od8 rnd8 0
XRND8 rnd8 ong8 os8 os8 sg13_hv_nmos w=10u l=0.6u ng=1
VRP8 od8 rp8 0
XRP8 rp8 ov8 ov8 ov8 sg13_hv_pmos w=25u l=0.5u ng=1
VRPD8 od8 rpd8 0
XRPD8 rpd8 opg8 ov8 ov8 sg13_hv_pmos w=25u l=0.5u ng=1

* control
* Each run writes cdm_padP_LEVEL.dat; benches/cdm_measure.py reads them
* and prints the figures, failed for any run that is missing, short, lacks
* a trace or has not settled.
* Each run lasts 4 ns. The tester's 74 ohm and the chip's 5 pF discharge it
* in about 2 ns, and every figure peaks within 0.7 ns. The measure script
* holds a run's figures only if, over its last nanosecond, the tester
* current stays within 1% of its peak, the buffer voltage, the rail and the
* density within half of theirs, and none of the four rises by more than 1%
* of its peak. The 10 ns runs at every sign-off point met that from 1.92 ns
* on at the latest (slow_cold, 85 C, -125 V), so 4 ns leaves 1.08 ns.
.control
set num_threads=1
set window = 4n
set wr_singlescale
set wr_vecnames
save v(xbank.padi1) v(xbank.padi8) v(vdd0) v(vdd9) v(vss9)
+ v(xbank.vdds1) v(xbank.vdds2) v(xbank.vdds3) v(xbank.vdds4)
+ v(xbank.vdds5) v(xbank.vdds6) v(xbank.vdds7) v(xbank.vdds8)
+ v(xbank.vsss1) v(xbank.vsss2) v(xbank.vsss3) v(xbank.vsss4)
+ v(xbank.vsss5) v(xbank.vsss6) v(xbank.vsss7) v(xbank.vsss8)
+ v(xbank.xs1.gate) v(xbank.xs8.gate) v(xbank.xp0.gate) v(xbank.xp9.gate)
+ i(vri0) i(vri1) i(vri2) i(vri3) i(vri4) i(vri5) i(vri6) i(vri7) i(vri8) i(vri9)
+ i(vrn1) i(vrnd1) i(vrp1) i(vrpd1) i(vrn8) i(vrnd8) i(vrp8) i(vrpd8)
+ i(l.xcdm.lpogo)

* levels up to cdm_top, each in both polarities
set levels = ( 125 -125 250 -250 )
if top > 499
  set levels = ( 125 -125 250 -250 500 -500 )
end

foreach pad 1 8
  foreach level $levels
    alterparam cdm_pad = $pad
    alterparam cdm_level = $level
    reset
    * steps of at most 10 ps: against 5 ps the buffer voltages moved by at
    * most 12 mV (tt, -20 C) in 60 % of the time
    tran 5p $window 0 10p uic
    wrdata cdm_pad{$pad}_{$level}.dat v(xbank.padi{$pad}) i(l.xcdm.lpogo) v(vdd0) v(xbank.vdds1) v(xbank.vdds2) v(xbank.vdds3) v(xbank.vdds4)
    + v(xbank.vdds5) v(xbank.vdds6) v(xbank.vdds7) v(xbank.vdds8) v(vdd9)
    + v(xbank.vsss1) v(xbank.vsss2) v(xbank.vsss3) v(xbank.vsss4)
    + v(xbank.vsss5) v(xbank.vsss6) v(xbank.vsss7) v(xbank.vsss8) v(vss9)
    + v(xbank.xs{$pad}.gate) v(xbank.xp0.gate) v(xbank.xp9.gate)
    + i(vri0) i(vri1) i(vri2) i(vri3) i(vri4) i(vri5) i(vri6) i(vri7) i(vri8) i(vri9)
    + i(vrn{$pad}) i(vrnd{$pad}) i(vrp{$pad}) i(vrpd{$pad})
    destroy all
  end
end
.endc

.end
