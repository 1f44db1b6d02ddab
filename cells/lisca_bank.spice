* lisca bank of eight I/O slices
* Positions 0 to 9 along the ring: the VSS pad's clamp at 0, slices 1 to 8,
* the VDD pad's clamp at 9. The VSS pad bonds to VSS0 and the VDD pad to
* VDD9. The other rail ports are where the core's supply grid joins the ring.

.subckt lisca_bank
+ VDD0 VDD1 VDD2 VDD3 VDD4 VDD5 VDD6 VDD7 VDD8 VDD9
+ VSS0 VSS1 VSS2 VSS3 VSS4 VSS5 VSS6 VSS7 VSS8 VSS9
+ PAD1 PAD2 PAD3 PAD4 PAD5 PAD6 PAD7 PAD8
+ PGATE1 PGATE2 PGATE3 PGATE4 PGATE5 PGATE6 PGATE7 PGATE8
+ NGATE1 NGATE2 NGATE3 NGATE4 NGATE5 NGATE6 NGATE7 NGATE8

* power pads
XP0 VDD0 VSS0 rc0 power_clamp
XP9 VDD9 VSS9 rc9 power_clamp

* I/O slices
XS1 padi1 vdds1 vsss1 rc1 PGATE1 NGATE1 io_slice
XS2 padi2 vdds2 vsss2 rc2 PGATE2 NGATE2 io_slice
XS3 padi3 vdds3 vsss3 rc3 PGATE3 NGATE3 io_slice
XS4 padi4 vdds4 vsss4 rc4 PGATE4 NGATE4 io_slice
XS5 padi5 vdds5 vsss5 rc5 PGATE5 NGATE5 io_slice
XS6 padi6 vdds6 vsss6 rc6 PGATE6 NGATE6 io_slice
XS7 padi7 vdds7 vsss7 rc7 PGATE7 NGATE7 io_slice
XS8 padi8 vdds8 vsss8 rc8 PGATE8 NGATE8 io_slice

* slice straps
* Extraction is capacitance only, so the straps' resistance stays here. The
* drawn straps measure 0.021 ohm (pad), 0.013 ohm (VDD) and 0.002 ohm (VSS)
* at the kit's highest sheet resistance at 85 C (layout/busres.py); these
* values bound them.
RPS1 PAD1 padi1 0.05
RVS1 VDD1 vdds1 0.05
RGS1 VSS1 vsss1 0.02
RPS2 PAD2 padi2 0.05
RVS2 VDD2 vdds2 0.05
RGS2 VSS2 vsss2 0.02
RPS3 PAD3 padi3 0.05
RVS3 VDD3 vdds3 0.05
RGS3 VSS3 vsss3 0.02
RPS4 PAD4 padi4 0.05
RVS4 VDD4 vdds4 0.05
RGS4 VSS4 vsss4 0.02
RPS5 PAD5 padi5 0.05
RVS5 VDD5 vdds5 0.05
RGS5 VSS5 vsss5 0.02
RPS6 PAD6 padi6 0.05
RVS6 VDD6 vdds6 0.05
RGS6 VSS6 vsss6 0.02
RPS7 PAD7 padi7 0.05
RVS7 VDD7 vdds7 0.05
RGS7 VSS7 vsss7 0.02
RPS8 PAD8 padi8 0.05
RVS8 VDD8 vdds8 0.05
RGS8 VSS8 vsss8 0.02

* VDD bus, 0.2 ohm a pitch
* TopMetal1 12 um wide: 6.7 squares at 25 mohm/sq (highest sheet at 85 C).
RVB0 VDD0 VDD1 0.2
RVB1 VDD1 VDD2 0.2
RVB2 VDD2 VDD3 0.2
RVB3 VDD3 VDD4 0.2
RVB4 VDD4 VDD5 0.2
RVB5 VDD5 VDD6 0.2
RVB6 VDD6 VDD7 0.2
RVB7 VDD7 VDD8 0.2
RVB8 VDD8 VDD9 0.2

* VSS bus, 0.05 ohm a pitch
* TopMetal2 30 um wide: 2.7 squares at 18 mohm/sq (highest sheet at 85 C).
RGB0 VSS0 VSS1 0.05
RGB1 VSS1 VSS2 0.05
RGB2 VSS2 VSS3 0.05
RGB3 VSS3 VSS4 0.05
RGB4 VSS4 VSS5 0.05
RGB5 VSS5 VSS6 0.05
RGB6 VSS6 VSS7 0.05
RGB7 VSS7 VSS8 0.05
RGB8 VSS8 VSS9 0.05

* ESD_RC wire, 80 um of 1 um Metal2 a pitch
* About 8 ohm a pitch. Its capacitance inside each slice comes with the
* slice's extraction; the half pitch at each power pad, which is not drawn,
* keeps an estimated 5 fF.
RRC0 rc0 rc1 8
RRC1 rc1 rc2 8
RRC2 rc2 rc3 8
RRC3 rc3 rc4 8
RRC4 rc4 rc5 8
RRC5 rc5 rc6 8
RRC6 rc6 rc7 8
RRC7 rc7 rc8 8
RRC8 rc8 rc9 8
CRC0 rc0 VSS0 5f
CRC9 rc9 VSS9 5f

.ends lisca_bank
