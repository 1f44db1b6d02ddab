* fit test bank: a lisca_bank with a different value on every resistor
* Bus k: VDD 0.2 + 0.01 k, VSS 0.05 + 0.001 k ohm. Slice k straps: pad
* 0.05 + 0.001 k, VDD 0.04 + 0.002 k, VSS 0.02 + 0.0005 k ohm. The VDD
* pad's clamp has a 3 mohm VSS strap. ESD_RC carries 5f, 7f and 1f to VSS.
* Instances are out of order and misnamed, so only the nets place them.

.subckt lisca_bank
+ VDD0 VDD1 VDD2 VDD3 VDD4 VDD5 VDD6 VDD7 VDD8 VDD9
+ VSS0 VSS1 VSS2 VSS3 VSS4 VSS5 VSS6 VSS7 VSS8 VSS9
+ PAD1 PAD2 PAD3 PAD4 PAD5 PAD6 PAD7 PAD8
+ PGATE1 PGATE2 PGATE3 PGATE4 PGATE5 PGATE6 PGATE7 PGATE8
+ NGATE1 NGATE2 NGATE3 NGATE4 NGATE5 NGATE6 NGATE7 NGATE8

XP9 VDD9 vssp9 rc9 power_clamp
XS3 padi3 vdds3 vsss3 rc3 PGATE3 NGATE3 io_slice
XS1 padi2 vdds2 vsss2 rc2 PGATE2 NGATE2 io_slice
XS2 padi1 vdds1 vsss1 rc1 PGATE1 NGATE1 io_slice
XS8 padi8 vdds8 vsss8 rc8 PGATE8 NGATE8 io_slice
XS4 padi4 vdds4 vsss4 rc4 PGATE4 NGATE4 io_slice
XS7 padi7 vdds7 vsss7 rc7 PGATE7 NGATE7 io_slice
XS5 padi5 vdds5 vsss5 rc5 PGATE5 NGATE5 io_slice
XS6 padi6 vdds6 vsss6 rc6 PGATE6 NGATE6 io_slice
XP0 VDD0 VSS0 rc0 power_clamp

RPV9 VSS9 vssp9 3m

RPS1 PAD1 padi1 0.051
RVS1 VDD1 vdds1 0.042
RGS1 VSS1 vsss1 0.0205
RPS2 PAD2 padi2 0.052
RVS2 VDD2 vdds2 0.044
RGS2 VSS2 vsss2 0.021
RPS3 PAD3 padi3 0.053
RVS3 VDD3 vdds3 0.046
RGS3 VSS3 vsss3 0.0215
RPS4 PAD4 padi4 0.054
RVS4 VDD4 vdds4 0.048
RGS4 VSS4 vsss4 0.022
RPS5 PAD5 padi5 0.055
RVS5 VDD5 vdds5 0.05
RGS5 VSS5 vsss5 0.0225
RPS6 PAD6 padi6 0.056
RVS6 VDD6 vdds6 0.052
RGS6 VSS6 vsss6 0.023
RPS7 PAD7 padi7 0.057
RVS7 VDD7 vdds7 0.054
RGS7 VSS7 vsss7 0.0235
RPS8 PAD8 padi8 0.058
RVS8 VDD8 vdds8 0.056
RGS8 VSS8 vsss8 0.024

RVB0 VDD0 VDD1 200m
RVB1 VDD1 VDD2 210m
RVB2 VDD2 VDD3 220m
RVB3 VDD3 VDD4 230m
RVB4 VDD4 VDD5 240m
RVB5 VDD5 VDD6 250m
RVB6 VDD6 VDD7 260m
RVB7 VDD7 VDD8 270m
RVB8 VDD8 VDD9 280m

RGB0 VSS0 VSS1 0.05
RGB1 VSS1 VSS2 0.051
RGB2 VSS2 VSS3 0.052
RGB3 VSS3 VSS4 0.053
RGB4 VSS4 VSS5 0.054
RGB5 VSS5 VSS6 0.055
RGB6 VSS6 VSS7 0.056
RGB7 VSS7 VSS8 0.057
RGB8 VSS8 VSS9 0.058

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
CRC9 rc9 VSS9 7f
CRC4 VSS4 rc4 1f
* not on ESD_RC: left out of rc_cext
CX1 VDD1 VSS1 1p
CRR rc2 rc3 2f

.ends lisca_bank
