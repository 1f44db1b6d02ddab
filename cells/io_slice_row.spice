* lisca I/O slice row
* Eight slices abutting at the 80 um pitch, as the bank places them: their
* VDD, VSS and ESD_RC bus segments join edge to edge, each keeps its own pad
* and gates. The row is drawn to check the slice edges against each other.

.subckt io_slice_row PAD1 PAD2 PAD3 PAD4 PAD5 PAD6 PAD7 PAD8 VDD VSS ESD_RC
+ PGATE1 PGATE2 PGATE3 PGATE4 PGATE5 PGATE6 PGATE7 PGATE8
+ NGATE1 NGATE2 NGATE3 NGATE4 NGATE5 NGATE6 NGATE7 NGATE8
XS1 PAD1 VDD VSS ESD_RC PGATE1 NGATE1 io_slice
XS2 PAD2 VDD VSS ESD_RC PGATE2 NGATE2 io_slice
XS3 PAD3 VDD VSS ESD_RC PGATE3 NGATE3 io_slice
XS4 PAD4 VDD VSS ESD_RC PGATE4 NGATE4 io_slice
XS5 PAD5 VDD VSS ESD_RC PGATE5 NGATE5 io_slice
XS6 PAD6 VDD VSS ESD_RC PGATE6 NGATE6 io_slice
XS7 PAD7 VDD VSS ESD_RC PGATE7 NGATE7 io_slice
XS8 PAD8 VDD VSS ESD_RC PGATE8 NGATE8 io_slice
.ends io_slice_row
