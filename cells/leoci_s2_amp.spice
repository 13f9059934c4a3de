* leoci second-stage amplifier
.subckt leoci_s2_amp VDDA VSSA VBN INP INN OUTP OUTN PHIB

* input pair
XM1 OUTN INP TAIL VSSA sg13_lv_nmos w=4u l=0.18u ng=2 as=0.76p ad=0.68p ps=5.48u pd=4.46u $ 1.85 times the area of 3/0.13 um at the same w/l, for 6% of chain gain
XM2 OUTP INN TAIL VSSA sg13_lv_nmos w=4u l=0.18u ng=2 as=0.76p ad=0.68p ps=5.48u pd=4.46u $ 1.85 times the area of 3/0.13 um at the same w/l, for 6% of chain gain

* tail
XM3 TAIL VBN VSSA VSSA sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 80 ua at 20 ua/um, 100 ua leaves it at the edge of saturation at fast_hot

* loads
* the latch input pair goes into triode with its gates near 1.0 v, so the loads take the whole
* drop and hold the output common mode at the strobe at 0.78 to 0.85 v. a2 follows that drop,
* not the current.
XR1 VDDA OUTN VSSA rppd w=0.5u l=19.7u $ a2 near 3.1 at tau2 near 240 ps at slow_cold
XR2 VDDA OUTP VSSA rppd w=0.5u l=19.7u $ a2 near 3.1 at tau2 near 240 ps at slow_cold

* offset storage
XM4 INP PHIB OUTN VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ loop pole above 3 ghz with 16 ff of cu2
XM5 INN PHIB OUTP VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ loop pole above 3 ghz with 16 ff of cu2

* cgd neutralization
XC1 INP OUTP cap_cmim w=1u l=1u $ about cgd of xm1
XC2 INN OUTN cap_cmim w=1u l=1u $ about cgd of xm2

* wiring
CW1 OUTP VSSA 4f
CW2 OUTN VSSA 4f
CW3 INP VSSA 2f
CW4 INN VSSA 2f
CW5 TAIL VSSA 1f
.ends leoci_s2_amp
