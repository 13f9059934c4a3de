* leoci second-stage amplifier
.subckt leoci_s2_amp VDDA VSSA VBN INP INN OUTP OUTN PHIB

* input pair
XM1 OUTN INP TAIL VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=4.14u pd=3.34u $ gm/id about 10 at 35 ua, wider loses more in k2 than it gains in a2
XM2 OUTP INN TAIL VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=4.14u pd=3.34u $ gm/id about 10 at 35 ua, wider loses more in k2 than it gains in a2

* tail
XM3 TAIL VBN VSSA VSSA sg13_lv_nmos w=3.5u l=0.26u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 70 ua at 20 ua/um

* loads
XR1 TOP OUTN VSSA rppd w=0.5u l=16.8u $ 0.25 v drop; a2 near 2.7 lifts the latch offset's share of the input
XR2 TOP OUTP VSSA rppd w=0.5u l=16.8u $ 0.25 v drop; a2 near 2.7 lifts the latch offset's share of the input

* common-mode drop
* the latch input pair sits in triode with its gates at 1.0 v, which about doubles the latch offset.
* a shared resistor lowers the output common mode by 0.1 v and leaves gain and bandwidth alone.
XR3 VDDA TOP VSSA rppd w=1u l=5u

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
CW6 TOP VSSA 2f
.ends leoci_s2_amp
