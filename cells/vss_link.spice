* lisca ground link between two supply domains
* Joins VSS_A and VSS_B where two banks abut, so that a zap from a pad of
* one domain to the VSS pad of the other finds a low path between the
* grounds. Two groups of the kit's diodevss_4kv in anti-parallel, eight a
* direction: each diode's p+ anode is its ring in the p-substrate, its n+
* cathode the other ground, and its n-well guard (the cell's VDD port) is
* tied to the cathode, so the ring's substrate diode lies beside it in the
* same direction. The kit models these diodes forward (level 1, about
* 2.9 ohm of series resistance a device); they need the sg13g2_esd.lib
* models. No layout is drawn for this cell.
*
* Why diodes and not diode-connected thick NMOS: in the cross zap of pad 1
* of bank A to the VSS pad of bank B (tt, 27 C, schematic, 1 kV, 0.61 A),
* this link read 0.75 V across the boundary and left the receiver's gate
* 2.9 V above VSS_B; 200 diode-connected sg13_hv_nmos fingers of
* 10u/0.6u a direction (2000 um, about the same area) read 1.80 V and
* 3.5 V, since a finger carries only 1.3 to 2.2 mA at 2 V. The diodes
* leave the crossing receiver the wider margin to its 6.0 V.
*
* Size: the zap's 0.67 A at most over eight devices is 84 mA each, 0.72
* mA per um of junction perimeter (116.2 um a device), under the 1.0
* mA/um of the link's density row; six would read 0.96 mA/um.

.subckt vss_link VSSA VSSB

* VSSA to VSSB: anode on VSSA, cathode and guard on VSSB
XDA1 VSSB VSSB VSSA diodevss_4kv
XDA2 VSSB VSSB VSSA diodevss_4kv
XDA3 VSSB VSSB VSSA diodevss_4kv
XDA4 VSSB VSSB VSSA diodevss_4kv
XDA5 VSSB VSSB VSSA diodevss_4kv
XDA6 VSSB VSSB VSSA diodevss_4kv
XDA7 VSSB VSSB VSSA diodevss_4kv
XDA8 VSSB VSSB VSSA diodevss_4kv

* VSSB to VSSA: anode on VSSB, cathode and guard on VSSA
XDB1 VSSA VSSA VSSB diodevss_4kv
XDB2 VSSA VSSA VSSB diodevss_4kv
XDB3 VSSA VSSA VSSB diodevss_4kv
XDB4 VSSA VSSA VSSB diodevss_4kv
XDB5 VSSA VSSA VSSB diodevss_4kv
XDB6 VSSA VSSA VSSB diodevss_4kv
XDB7 VSSA VSSA VSSB diodevss_4kv
XDB8 VSSA VSSA VSSB diodevss_4kv

.ends vss_link
