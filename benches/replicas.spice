* lisca clamp current replicas
* Expects the bank as Xbank with the VSS pad on node 0 and the rails on
* nodes vdd0 to vdd9 and vss1 to vss9. i(vriN) is the drain current of the
* clamp at position N.

* one replica a position
ERD0 rd0 0 vdd0 0 1
ERG0 rg0 0 xbank.xp0.gate 0 1
ERS0 rs0 0 0 0 1
VRI0 rd0 ri0 0
XREP0 ri0 rg0 rs0 rs0 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
ERD1 rd1 0 xbank.vdds1 0 1
ERG1 rg1 0 xbank.xs1.gate 0 1
ERS1 rs1 0 xbank.vsss1 0 1
VRI1 rd1 ri1 0
XREP1 ri1 rg1 rs1 rs1 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD2 rd2 0 xbank.vdds2 0 1
ERG2 rg2 0 xbank.xs2.gate 0 1
ERS2 rs2 0 xbank.vsss2 0 1
VRI2 rd2 ri2 0
XREP2 ri2 rg2 rs2 rs2 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD3 rd3 0 xbank.vdds3 0 1
ERG3 rg3 0 xbank.xs3.gate 0 1
ERS3 rs3 0 xbank.vsss3 0 1
VRI3 rd3 ri3 0
XREP3 ri3 rg3 rs3 rs3 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD4 rd4 0 xbank.vdds4 0 1
ERG4 rg4 0 xbank.xs4.gate 0 1
ERS4 rs4 0 xbank.vsss4 0 1
VRI4 rd4 ri4 0
XREP4 ri4 rg4 rs4 rs4 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD5 rd5 0 xbank.vdds5 0 1
ERG5 rg5 0 xbank.xs5.gate 0 1
ERS5 rs5 0 xbank.vsss5 0 1
VRI5 rd5 ri5 0
XREP5 ri5 rg5 rs5 rs5 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD6 rd6 0 xbank.vdds6 0 1
ERG6 rg6 0 xbank.xs6.gate 0 1
ERS6 rs6 0 xbank.vsss6 0 1
VRI6 rd6 ri6 0
XREP6 ri6 rg6 rs6 rs6 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD7 rd7 0 xbank.vdds7 0 1
ERG7 rg7 0 xbank.xs7.gate 0 1
ERS7 rs7 0 xbank.vsss7 0 1
VRI7 rd7 ri7 0
XREP7 ri7 rg7 rs7 rs7 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD8 rd8 0 xbank.vdds8 0 1
ERG8 rg8 0 xbank.xs8.gate 0 1
ERS8 rs8 0 xbank.vsss8 0 1
VRI8 rd8 ri8 0
XREP8 ri8 rg8 rs8 rs8 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERD9 rd9 0 vdd9 0 1
ERG9 rg9 0 xbank.xp9.gate 0 1
ERS9 rs9 0 vss9 0 1
VRI9 rd9 ri9 0
XREP9 ri9 rg9 rs9 rs9 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
