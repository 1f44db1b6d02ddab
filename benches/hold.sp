lisca hold: unpowered bank, VDD pad driven to 5 V

* includes
.include ../cells/io_slice.spice
.include ../cells/power_clamp.spice
.include ../cells/lisca_bank.spice
.include env.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
* vntol 100 uV, as in the powered zap: with the default 1 uV, Newton's
* method could not settle the nodes near VSS while amperes flowed, and the
* run at tt, -20 C stopped at the detector's fall (doc/design_notes.rst)
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13 vntol=1e-4

* parameters, sources, the device under test, probes and control,
* shared with the model bench's own hold deck
.include hold_stimulus.spice

.end
