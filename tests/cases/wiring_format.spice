* leoci_frontend, extracted by Magic
.subckt leoci_frontend VDDA VSSA VINP PHI1 SP1
+ SN1
X0 SP1 op0 cap_cmim l=1.6u w=1.6u
X1 VINP PHI1 bp0a VSSA sg13_lv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
Rfloat0 net_4_65_52_44 0 1e15
Cw0 GP0 VSSA 1e-15
Cw1 gp0 Op0
+ 2.5e-16
cw2 SP1 0 1.95383e-15
Cw3 bp0a
+ sn1 3E-16
.ends leoci_frontend
