* lisca clamp current replicas of two banks
* Expects bank A as XbankA with its VSS pad on node 0 and its rails on
* nodes vdda0 to vdda9 and vssa1 to vssa9, and bank B as XbankB with its
* VSS pad on node vssb0 and its rails on vddb0 to vddb9 and vssb1 to
* vssb9. i(vriaN) and i(vribN) are the drain currents of the clamps at
* position N of A and of B; each replica copies its clamp's drain, gate
* and source voltages, as in benches/replicas.spice, so the probe
* survives extraction.

* bank A, one replica a position
ERDA0 rda0 0 vdda0 0 1
ERGA0 rga0 0 xbanka.xp0.gate 0 1
ERSA0 rsa0 0 0 0 1
VRIA0 rda0 ria0 0
XREPA0 ria0 rga0 rsa0 rsa0 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
ERDA1 rda1 0 xbanka.vdds1 0 1
ERGA1 rga1 0 xbanka.xs1.gate 0 1
ERSA1 rsa1 0 xbanka.vsss1 0 1
VRIA1 rda1 ria1 0
XREPA1 ria1 rga1 rsa1 rsa1 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA2 rda2 0 xbanka.vdds2 0 1
ERGA2 rga2 0 xbanka.xs2.gate 0 1
ERSA2 rsa2 0 xbanka.vsss2 0 1
VRIA2 rda2 ria2 0
XREPA2 ria2 rga2 rsa2 rsa2 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA3 rda3 0 xbanka.vdds3 0 1
ERGA3 rga3 0 xbanka.xs3.gate 0 1
ERSA3 rsa3 0 xbanka.vsss3 0 1
VRIA3 rda3 ria3 0
XREPA3 ria3 rga3 rsa3 rsa3 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA4 rda4 0 xbanka.vdds4 0 1
ERGA4 rga4 0 xbanka.xs4.gate 0 1
ERSA4 rsa4 0 xbanka.vsss4 0 1
VRIA4 rda4 ria4 0
XREPA4 ria4 rga4 rsa4 rsa4 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA5 rda5 0 xbanka.vdds5 0 1
ERGA5 rga5 0 xbanka.xs5.gate 0 1
ERSA5 rsa5 0 xbanka.vsss5 0 1
VRIA5 rda5 ria5 0
XREPA5 ria5 rga5 rsa5 rsa5 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA6 rda6 0 xbanka.vdds6 0 1
ERGA6 rga6 0 xbanka.xs6.gate 0 1
ERSA6 rsa6 0 xbanka.vsss6 0 1
VRIA6 rda6 ria6 0
XREPA6 ria6 rga6 rsa6 rsa6 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA7 rda7 0 xbanka.vdds7 0 1
ERGA7 rga7 0 xbanka.xs7.gate 0 1
ERSA7 rsa7 0 xbanka.vsss7 0 1
VRIA7 rda7 ria7 0
XREPA7 ria7 rga7 rsa7 rsa7 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA8 rda8 0 xbanka.vdds8 0 1
ERGA8 rga8 0 xbanka.xs8.gate 0 1
ERSA8 rsa8 0 xbanka.vsss8 0 1
VRIA8 rda8 ria8 0
XREPA8 ria8 rga8 rsa8 rsa8 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDA9 rda9 0 vdda9 0 1
ERGA9 rga9 0 xbanka.xp9.gate 0 1
ERSA9 rsa9 0 vssa9 0 1
VRIA9 rda9 ria9 0
XREPA9 ria9 rga9 rsa9 rsa9 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
* bank B, one replica a position
ERDB0 rdb0 0 vddb0 0 1
ERGB0 rgb0 0 xbankb.xp0.gate 0 1
ERSB0 rsb0 0 vssb0 0 1
VRIB0 rdb0 rib0 0
XREPB0 rib0 rgb0 rsb0 rsb0 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
ERDB1 rdb1 0 xbankb.vdds1 0 1
ERGB1 rgb1 0 xbankb.xs1.gate 0 1
ERSB1 rsb1 0 xbankb.vsss1 0 1
VRIB1 rdb1 rib1 0
XREPB1 rib1 rgb1 rsb1 rsb1 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB2 rdb2 0 xbankb.vdds2 0 1
ERGB2 rgb2 0 xbankb.xs2.gate 0 1
ERSB2 rsb2 0 xbankb.vsss2 0 1
VRIB2 rdb2 rib2 0
XREPB2 rib2 rgb2 rsb2 rsb2 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB3 rdb3 0 xbankb.vdds3 0 1
ERGB3 rgb3 0 xbankb.xs3.gate 0 1
ERSB3 rsb3 0 xbankb.vsss3 0 1
VRIB3 rdb3 rib3 0
XREPB3 rib3 rgb3 rsb3 rsb3 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB4 rdb4 0 xbankb.vdds4 0 1
ERGB4 rgb4 0 xbankb.xs4.gate 0 1
ERSB4 rsb4 0 xbankb.vsss4 0 1
VRIB4 rdb4 rib4 0
XREPB4 rib4 rgb4 rsb4 rsb4 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB5 rdb5 0 xbankb.vdds5 0 1
ERGB5 rgb5 0 xbankb.xs5.gate 0 1
ERSB5 rsb5 0 xbankb.vsss5 0 1
VRIB5 rdb5 rib5 0
XREPB5 rib5 rgb5 rsb5 rsb5 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB6 rdb6 0 xbankb.vdds6 0 1
ERGB6 rgb6 0 xbankb.xs6.gate 0 1
ERSB6 rsb6 0 xbankb.vsss6 0 1
VRIB6 rdb6 rib6 0
XREPB6 rib6 rgb6 rsb6 rsb6 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB7 rdb7 0 xbankb.vdds7 0 1
ERGB7 rgb7 0 xbankb.xs7.gate 0 1
ERSB7 rsb7 0 xbankb.vsss7 0 1
VRIB7 rdb7 rib7 0
XREPB7 rib7 rgb7 rsb7 rsb7 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB8 rdb8 0 xbankb.vdds8 0 1
ERGB8 rgb8 0 xbankb.xs8.gate 0 1
ERSB8 rsb8 0 xbankb.vsss8 0 1
VRIB8 rdb8 rib8 0
XREPB8 rib8 rgb8 rsb8 rsb8 sg13_hv_nmos w=10u l=0.6u ng=1 m=32
ERDB9 rdb9 0 vddb9 0 1
ERGB9 rgb9 0 xbankb.xp9.gate 0 1
ERSB9 rsb9 0 vssb9 0 1
VRIB9 rdb9 rib9 0
XREPB9 rib9 rgb9 rsb9 rsb9 sg13_hv_nmos w=10u l=0.6u ng=1 m=120
