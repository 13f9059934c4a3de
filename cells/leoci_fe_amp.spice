* leoci front-end amplifier
.subckt leoci_fe_amp VDDA VSSA VBN INP INN OUTP OUTN PHIB

* input pair
XM1 OUTN INP TAIL VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=10.72u pd=11.52u $ gm/id about 10 at 95 ua, wider loses more in k1 than it gains in a1
XM2 OUTP INN TAIL VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=10.72u pd=11.52u $ gm/id about 10 at 95 ua, wider loses more in k1 than it gains in a1

* tail
XM3 TAIL VBN VSSA VSSA sg13_lv_nmos w=9.5u l=0.26u ng=2 as=1.62p ad=1.81p ps=11.5u pd=10.3u $ 190 ua at 20 ua/um

* loads
XR1 VDDA OUTN VSSA rppd w=1u l=9.4u $ 0.24 v drop, a1 = gm rl = 3
XR2 VDDA OUTP VSSA rppd w=1u l=9.4u $ 0.24 v drop, a1 = gm rl = 3

* offset storage
XM4 INP PHIB OUTN VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ every fF here costs k1; the loop keeps over 100 deg of margin
XM5 INN PHIB OUTP VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ every fF here costs k1; the loop keeps over 100 deg of margin

* cgd neutralization
XC1 INP OUTP cap_cmim w=1.45u l=1.45u $ cgd of xm1 and the drawn gate-to-drain coupling
XC2 INN OUTN cap_cmim w=1.45u l=1.45u $ cgd of xm2 and the drawn gate-to-drain coupling

.ends leoci_fe_amp
