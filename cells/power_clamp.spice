* lisca power-pad clamp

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
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2
XMP3 gate n2 VDD VDD sg13_hv_pmos w=120u l=0.5u ng=6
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
* Terminates the bank ends. This block is never drawn, so ng stands for the
* fingers.
XMC VDD gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120

.ends power_clamp
