* lisca receiver across the domain boundary (first cut, to be sized)
* An inverter in domain B whose input comes from a predriver in domain A,
* behind a series rppd and gate clamps to VSSB.

.subckt xing_rx IN OUT VDDB VSSB

* series resistor, rppd about 2k
XR IN g VSSB rppd w=1u l=8u

* down clamp: a gate-grounded NMOS from g to VSSB, on when g falls below VSSB
XMD g VSSB VSSB VSSB sg13_hv_nmos w=2u l=0.6u ng=1

* receiver inverter
XMN OUT g VSSB VSSB sg13_hv_nmos w=2u l=0.45u ng=1
XMP OUT g VDDB VDDB sg13_hv_pmos w=4u l=0.4u ng=1

.ends xing_rx
