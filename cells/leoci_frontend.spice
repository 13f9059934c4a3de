* leoci front end: five offset-sampled slices, capacitive reference division and factor-4 interpolation
.include leoci_fe_amp.spice

.subckt leoci_frontend VDDA VSSA VBN VINP VINN VREFP VREFN PHI1 PHI2 PHI1E1B SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15

* slice 0, level -400 mv: 0 of 4 units to vrefp on the p side
XCP01 GP0 BP0B cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCP02 GP0 BP0B cap_cmim w=2.4u l=2.4u
XCP03 GP0 BP0B cap_cmim w=2.4u l=2.4u
XCP04 GP0 BP0B cap_cmim w=2.4u l=2.4u
XSP0B BP0B PHI1 VINP VSSA sg13_lv_nmos w=4u l=0.13u ng=4 as=1.20p ad=1.20p ps=10.80u pd=10.80u $ 1 um a unit, tau under 150 ps at slow
XRP0B BP0B PHI2 VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=4 as=0.60p ad=0.60p ps=6.80u pd=6.80u $ 0.5 um a unit, vrefn at 0.1 v
XCN01 GN0 BN0B cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCN02 GN0 BN0B cap_cmim w=2.4u l=2.4u
XCN03 GN0 BN0B cap_cmim w=2.4u l=2.4u
XCN04 GN0 BN0B cap_cmim w=2.4u l=2.4u
XSN0B BN0B PHI1 VINN VSSA sg13_lv_nmos w=4u l=0.13u ng=4 as=1.20p ad=1.20p ps=10.80u pd=10.80u $ 1 um a unit, tau under 150 ps at slow
XRN0B BN0B PHI2 VREFP VSSA sg13_lv_nmos w=10u l=0.13u ng=4 as=3.00p ad=3.00p ps=22.80u pd=22.80u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XA0 VDDA VSSA VBN GP0 GN0 OP0 ON0 PHI1E1B leoci_fe_amp

* slice 1, level -200 mv: 1 of 4 units to vrefp on the p side
XCP11 GP1 BP1A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XSP1A BP1A PHI1 VINP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.70u pd=2.70u $ 1 um a unit, tau under 150 ps at slow
XRP1A BP1A PHI2 VREFP VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.70u pd=5.70u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XCP12 GP1 BP1B cap_cmim w=2.4u l=2.4u
XCP13 GP1 BP1B cap_cmim w=2.4u l=2.4u
XCP14 GP1 BP1B cap_cmim w=2.4u l=2.4u
XSP1B BP1B PHI1 VINP VSSA sg13_lv_nmos w=3u l=0.13u ng=3 as=0.90p ad=0.90p ps=8.10u pd=8.10u $ 1 um a unit, tau under 150 ps at slow
XRP1B BP1B PHI2 VREFN VSSA sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.45p ad=0.45p ps=5.10u pd=5.10u $ 0.5 um a unit, vrefn at 0.1 v
XCN11 GN1 BN1A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XSN1A BN1A PHI1 VINN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.70u pd=2.70u $ 1 um a unit, tau under 150 ps at slow
XRN1A BN1A PHI2 VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.70u pd=1.70u $ 0.5 um a unit, vrefn at 0.1 v
XCN12 GN1 BN1B cap_cmim w=2.4u l=2.4u
XCN13 GN1 BN1B cap_cmim w=2.4u l=2.4u
XCN14 GN1 BN1B cap_cmim w=2.4u l=2.4u
XSN1B BN1B PHI1 VINN VSSA sg13_lv_nmos w=3u l=0.13u ng=3 as=0.90p ad=0.90p ps=8.10u pd=8.10u $ 1 um a unit, tau under 150 ps at slow
XRN1B BN1B PHI2 VREFP VSSA sg13_lv_nmos w=7.5u l=0.13u ng=3 as=2.25p ad=2.25p ps=17.10u pd=17.10u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XA1 VDDA VSSA VBN GP1 GN1 OP1 ON1 PHI1E1B leoci_fe_amp

* slice 2, level +0 mv: 2 of 4 units to vrefp on the p side
XCP21 GP2 BP2A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCP22 GP2 BP2A cap_cmim w=2.4u l=2.4u
XSP2A BP2A PHI1 VINP VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.60p ad=0.60p ps=5.40u pd=5.40u $ 1 um a unit, tau under 150 ps at slow
XRP2A BP2A PHI2 VREFP VSSA sg13_lv_nmos w=5u l=0.13u ng=2 as=1.50p ad=1.50p ps=11.40u pd=11.40u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XCP23 GP2 BP2B cap_cmim w=2.4u l=2.4u
XCP24 GP2 BP2B cap_cmim w=2.4u l=2.4u
XSP2B BP2B PHI1 VINP VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.60p ad=0.60p ps=5.40u pd=5.40u $ 1 um a unit, tau under 150 ps at slow
XRP2B BP2B PHI2 VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=2 as=0.30p ad=0.30p ps=3.40u pd=3.40u $ 0.5 um a unit, vrefn at 0.1 v
XCN21 GN2 BN2A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCN22 GN2 BN2A cap_cmim w=2.4u l=2.4u
XSN2A BN2A PHI1 VINN VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.60p ad=0.60p ps=5.40u pd=5.40u $ 1 um a unit, tau under 150 ps at slow
XRN2A BN2A PHI2 VREFN VSSA sg13_lv_nmos w=1u l=0.13u ng=2 as=0.30p ad=0.30p ps=3.40u pd=3.40u $ 0.5 um a unit, vrefn at 0.1 v
XCN23 GN2 BN2B cap_cmim w=2.4u l=2.4u
XCN24 GN2 BN2B cap_cmim w=2.4u l=2.4u
XSN2B BN2B PHI1 VINN VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.60p ad=0.60p ps=5.40u pd=5.40u $ 1 um a unit, tau under 150 ps at slow
XRN2B BN2B PHI2 VREFP VSSA sg13_lv_nmos w=5u l=0.13u ng=2 as=1.50p ad=1.50p ps=11.40u pd=11.40u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XA2 VDDA VSSA VBN GP2 GN2 OP2 ON2 PHI1E1B leoci_fe_amp

* slice 3, level +200 mv: 3 of 4 units to vrefp on the p side
XCP31 GP3 BP3A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCP32 GP3 BP3A cap_cmim w=2.4u l=2.4u
XCP33 GP3 BP3A cap_cmim w=2.4u l=2.4u
XSP3A BP3A PHI1 VINP VSSA sg13_lv_nmos w=3u l=0.13u ng=3 as=0.90p ad=0.90p ps=8.10u pd=8.10u $ 1 um a unit, tau under 150 ps at slow
XRP3A BP3A PHI2 VREFP VSSA sg13_lv_nmos w=7.5u l=0.13u ng=3 as=2.25p ad=2.25p ps=17.10u pd=17.10u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XCP34 GP3 BP3B cap_cmim w=2.4u l=2.4u
XSP3B BP3B PHI1 VINP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.70u pd=2.70u $ 1 um a unit, tau under 150 ps at slow
XRP3B BP3B PHI2 VREFN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.70u pd=1.70u $ 0.5 um a unit, vrefn at 0.1 v
XCN31 GN3 BN3A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCN32 GN3 BN3A cap_cmim w=2.4u l=2.4u
XCN33 GN3 BN3A cap_cmim w=2.4u l=2.4u
XSN3A BN3A PHI1 VINN VSSA sg13_lv_nmos w=3u l=0.13u ng=3 as=0.90p ad=0.90p ps=8.10u pd=8.10u $ 1 um a unit, tau under 150 ps at slow
XRN3A BN3A PHI2 VREFN VSSA sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.45p ad=0.45p ps=5.10u pd=5.10u $ 0.5 um a unit, vrefn at 0.1 v
XCN34 GN3 BN3B cap_cmim w=2.4u l=2.4u
XSN3B BN3B PHI1 VINN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.30p ad=0.30p ps=2.70u pd=2.70u $ 1 um a unit, tau under 150 ps at slow
XRN3B BN3B PHI2 VREFP VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.70u pd=5.70u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XA3 VDDA VSSA VBN GP3 GN3 OP3 ON3 PHI1E1B leoci_fe_amp

* slice 4, level +400 mv: 4 of 4 units to vrefp on the p side
XCP41 GP4 BP4A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCP42 GP4 BP4A cap_cmim w=2.4u l=2.4u
XCP43 GP4 BP4A cap_cmim w=2.4u l=2.4u
XCP44 GP4 BP4A cap_cmim w=2.4u l=2.4u
XSP4A BP4A PHI1 VINP VSSA sg13_lv_nmos w=4u l=0.13u ng=4 as=1.20p ad=1.20p ps=10.80u pd=10.80u $ 1 um a unit, tau under 150 ps at slow
XRP4A BP4A PHI2 VREFP VSSA sg13_lv_nmos w=10u l=0.13u ng=4 as=3.00p ad=3.00p ps=22.80u pd=22.80u $ 2.5 um a unit, vrefp at 0.5 v leaves little overdrive
XCN41 GN4 BN4A cap_cmim w=2.4u l=2.4u $ cu1 9 ff, sets input cap and ktc
XCN42 GN4 BN4A cap_cmim w=2.4u l=2.4u
XCN43 GN4 BN4A cap_cmim w=2.4u l=2.4u
XCN44 GN4 BN4A cap_cmim w=2.4u l=2.4u
XSN4A BN4A PHI1 VINN VSSA sg13_lv_nmos w=4u l=0.13u ng=4 as=1.20p ad=1.20p ps=10.80u pd=10.80u $ 1 um a unit, tau under 150 ps at slow
XRN4A BN4A PHI2 VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=4 as=0.60p ad=0.60p ps=6.80u pd=6.80u $ 0.5 um a unit, vrefn at 0.1 v
XA4 VDDA VSSA VBN GP4 GN4 OP4 ON4 PHI1E1B leoci_fe_amp

* interpolation, 4 cu2 units for each second-stage input
XIP11 SP1 OP0 cap_cmim w=1.6u l=1.6u $ cu2 4 ff
XIP12 SP1 OP0 cap_cmim w=1.6u l=1.6u
XIP13 SP1 OP0 cap_cmim w=1.6u l=1.6u
XIP14 SP1 OP1 cap_cmim w=1.6u l=1.6u
XIN11 SN1 ON0 cap_cmim w=1.6u l=1.6u $ cu2 4 ff
XIN12 SN1 ON0 cap_cmim w=1.6u l=1.6u
XIN13 SN1 ON0 cap_cmim w=1.6u l=1.6u
XIN14 SN1 ON1 cap_cmim w=1.6u l=1.6u
XIP21 SP2 OP0 cap_cmim w=1.6u l=1.6u
XIP22 SP2 OP0 cap_cmim w=1.6u l=1.6u
XIP23 SP2 OP1 cap_cmim w=1.6u l=1.6u
XIP24 SP2 OP1 cap_cmim w=1.6u l=1.6u
XIN21 SN2 ON0 cap_cmim w=1.6u l=1.6u
XIN22 SN2 ON0 cap_cmim w=1.6u l=1.6u
XIN23 SN2 ON1 cap_cmim w=1.6u l=1.6u
XIN24 SN2 ON1 cap_cmim w=1.6u l=1.6u
XIP31 SP3 OP0 cap_cmim w=1.6u l=1.6u
XIP32 SP3 OP1 cap_cmim w=1.6u l=1.6u
XIP33 SP3 OP1 cap_cmim w=1.6u l=1.6u
XIP34 SP3 OP1 cap_cmim w=1.6u l=1.6u
XIN31 SN3 ON0 cap_cmim w=1.6u l=1.6u
XIN32 SN3 ON1 cap_cmim w=1.6u l=1.6u
XIN33 SN3 ON1 cap_cmim w=1.6u l=1.6u
XIN34 SN3 ON1 cap_cmim w=1.6u l=1.6u
XIP41 SP4 OP1 cap_cmim w=1.6u l=1.6u
XIP42 SP4 OP1 cap_cmim w=1.6u l=1.6u
XIP43 SP4 OP1 cap_cmim w=1.6u l=1.6u
XIP44 SP4 OP1 cap_cmim w=1.6u l=1.6u
XIN41 SN4 ON1 cap_cmim w=1.6u l=1.6u
XIN42 SN4 ON1 cap_cmim w=1.6u l=1.6u
XIN43 SN4 ON1 cap_cmim w=1.6u l=1.6u
XIN44 SN4 ON1 cap_cmim w=1.6u l=1.6u
XIP51 SP5 OP1 cap_cmim w=1.6u l=1.6u
XIP52 SP5 OP1 cap_cmim w=1.6u l=1.6u
XIP53 SP5 OP1 cap_cmim w=1.6u l=1.6u
XIP54 SP5 OP2 cap_cmim w=1.6u l=1.6u
XIN51 SN5 ON1 cap_cmim w=1.6u l=1.6u
XIN52 SN5 ON1 cap_cmim w=1.6u l=1.6u
XIN53 SN5 ON1 cap_cmim w=1.6u l=1.6u
XIN54 SN5 ON2 cap_cmim w=1.6u l=1.6u
XIP61 SP6 OP1 cap_cmim w=1.6u l=1.6u
XIP62 SP6 OP1 cap_cmim w=1.6u l=1.6u
XIP63 SP6 OP2 cap_cmim w=1.6u l=1.6u
XIP64 SP6 OP2 cap_cmim w=1.6u l=1.6u
XIN61 SN6 ON1 cap_cmim w=1.6u l=1.6u
XIN62 SN6 ON1 cap_cmim w=1.6u l=1.6u
XIN63 SN6 ON2 cap_cmim w=1.6u l=1.6u
XIN64 SN6 ON2 cap_cmim w=1.6u l=1.6u
XIP71 SP7 OP1 cap_cmim w=1.6u l=1.6u
XIP72 SP7 OP2 cap_cmim w=1.6u l=1.6u
XIP73 SP7 OP2 cap_cmim w=1.6u l=1.6u
XIP74 SP7 OP2 cap_cmim w=1.6u l=1.6u
XIN71 SN7 ON1 cap_cmim w=1.6u l=1.6u
XIN72 SN7 ON2 cap_cmim w=1.6u l=1.6u
XIN73 SN7 ON2 cap_cmim w=1.6u l=1.6u
XIN74 SN7 ON2 cap_cmim w=1.6u l=1.6u
XIP81 SP8 OP2 cap_cmim w=1.6u l=1.6u
XIP82 SP8 OP2 cap_cmim w=1.6u l=1.6u
XIP83 SP8 OP2 cap_cmim w=1.6u l=1.6u
XIP84 SP8 OP2 cap_cmim w=1.6u l=1.6u
XIN81 SN8 ON2 cap_cmim w=1.6u l=1.6u
XIN82 SN8 ON2 cap_cmim w=1.6u l=1.6u
XIN83 SN8 ON2 cap_cmim w=1.6u l=1.6u
XIN84 SN8 ON2 cap_cmim w=1.6u l=1.6u
XIP91 SP9 OP2 cap_cmim w=1.6u l=1.6u
XIP92 SP9 OP2 cap_cmim w=1.6u l=1.6u
XIP93 SP9 OP2 cap_cmim w=1.6u l=1.6u
XIP94 SP9 OP3 cap_cmim w=1.6u l=1.6u
XIN91 SN9 ON2 cap_cmim w=1.6u l=1.6u
XIN92 SN9 ON2 cap_cmim w=1.6u l=1.6u
XIN93 SN9 ON2 cap_cmim w=1.6u l=1.6u
XIN94 SN9 ON3 cap_cmim w=1.6u l=1.6u
XIP101 SP10 OP2 cap_cmim w=1.6u l=1.6u
XIP102 SP10 OP2 cap_cmim w=1.6u l=1.6u
XIP103 SP10 OP3 cap_cmim w=1.6u l=1.6u
XIP104 SP10 OP3 cap_cmim w=1.6u l=1.6u
XIN101 SN10 ON2 cap_cmim w=1.6u l=1.6u
XIN102 SN10 ON2 cap_cmim w=1.6u l=1.6u
XIN103 SN10 ON3 cap_cmim w=1.6u l=1.6u
XIN104 SN10 ON3 cap_cmim w=1.6u l=1.6u
XIP111 SP11 OP2 cap_cmim w=1.6u l=1.6u
XIP112 SP11 OP3 cap_cmim w=1.6u l=1.6u
XIP113 SP11 OP3 cap_cmim w=1.6u l=1.6u
XIP114 SP11 OP3 cap_cmim w=1.6u l=1.6u
XIN111 SN11 ON2 cap_cmim w=1.6u l=1.6u
XIN112 SN11 ON3 cap_cmim w=1.6u l=1.6u
XIN113 SN11 ON3 cap_cmim w=1.6u l=1.6u
XIN114 SN11 ON3 cap_cmim w=1.6u l=1.6u
XIP121 SP12 OP3 cap_cmim w=1.6u l=1.6u
XIP122 SP12 OP3 cap_cmim w=1.6u l=1.6u
XIP123 SP12 OP3 cap_cmim w=1.6u l=1.6u
XIP124 SP12 OP3 cap_cmim w=1.6u l=1.6u
XIN121 SN12 ON3 cap_cmim w=1.6u l=1.6u
XIN122 SN12 ON3 cap_cmim w=1.6u l=1.6u
XIN123 SN12 ON3 cap_cmim w=1.6u l=1.6u
XIN124 SN12 ON3 cap_cmim w=1.6u l=1.6u
XIP131 SP13 OP3 cap_cmim w=1.6u l=1.6u
XIP132 SP13 OP3 cap_cmim w=1.6u l=1.6u
XIP133 SP13 OP3 cap_cmim w=1.6u l=1.6u
XIP134 SP13 OP4 cap_cmim w=1.6u l=1.6u
XIN131 SN13 ON3 cap_cmim w=1.6u l=1.6u
XIN132 SN13 ON3 cap_cmim w=1.6u l=1.6u
XIN133 SN13 ON3 cap_cmim w=1.6u l=1.6u
XIN134 SN13 ON4 cap_cmim w=1.6u l=1.6u
XIP141 SP14 OP3 cap_cmim w=1.6u l=1.6u
XIP142 SP14 OP3 cap_cmim w=1.6u l=1.6u
XIP143 SP14 OP4 cap_cmim w=1.6u l=1.6u
XIP144 SP14 OP4 cap_cmim w=1.6u l=1.6u
XIN141 SN14 ON3 cap_cmim w=1.6u l=1.6u
XIN142 SN14 ON3 cap_cmim w=1.6u l=1.6u
XIN143 SN14 ON4 cap_cmim w=1.6u l=1.6u
XIN144 SN14 ON4 cap_cmim w=1.6u l=1.6u
XIP151 SP15 OP3 cap_cmim w=1.6u l=1.6u
XIP152 SP15 OP4 cap_cmim w=1.6u l=1.6u
XIP153 SP15 OP4 cap_cmim w=1.6u l=1.6u
XIP154 SP15 OP4 cap_cmim w=1.6u l=1.6u
XIN151 SN15 ON3 cap_cmim w=1.6u l=1.6u
XIN152 SN15 ON4 cap_cmim w=1.6u l=1.6u
XIN153 SN15 ON4 cap_cmim w=1.6u l=1.6u
XIN154 SN15 ON4 cap_cmim w=1.6u l=1.6u

* end-slice dummies, ten units so slices 0 and 4 see the sixteen units of the middle ones
XDP01 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP02 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP03 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP04 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP05 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP06 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP07 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP08 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP09 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDP010 OP0 VSSA cap_cmim w=1.6u l=1.6u
XDN01 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN02 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN03 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN04 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN05 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN06 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN07 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN08 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN09 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDN010 ON0 VSSA cap_cmim w=1.6u l=1.6u
XDP41 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP42 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP43 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP44 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP45 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP46 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP47 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP48 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP49 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDP410 OP4 VSSA cap_cmim w=1.6u l=1.6u
XDN41 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN42 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN43 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN44 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN45 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN46 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN47 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN48 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN49 ON4 VSSA cap_cmim w=1.6u l=1.6u
XDN410 ON4 VSSA cap_cmim w=1.6u l=1.6u

.ends leoci_frontend
