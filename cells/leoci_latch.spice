* leoci current-mirror-input latch, precharged second latch and nand hold
.subckt leoci_latch VDDA VSSA VBN INP INN PHI2D STROBE STROBEB T

* input pair
XM1 DP INP SRC VSSA sg13_lv_nmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ 2.4 um2 near weak inversion, about 2.5 mv
XM2 DN INN SRC VSSA sg13_lv_nmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ 2.4 um2 near weak inversion, about 2.5 mv

* tail
XM3 SRC VBN VSSA VSSA sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 ua

* mirrors, switched on by the strobe
* the outputs carry current only while the strobe is high, which keeps the average near 40 ua. the
* short outputs keep the diode nodes light, so the latch weighs the input of the last 0.2 ns before
* the strobe rather than the second stage's phi2 transient.
XM4 DP DP VDDA VDDA sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u $ 0.36 um2 sets the mirror offset
XM5 DN DN VDDA VDDA sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u $ 0.36 um2 sets the mirror offset
XM6 MP DP VDDA VDDA sg13_lv_pmos w=3u l=0.15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ a quarter of the 6/0.3 um gate on the diode node, 1 mv resolved in 0.79 ns at slow_cold
XM7 MN DN VDDA VDDA sg13_lv_pmos w=3u l=0.15u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ a quarter of the 6/0.3 um gate on the diode node, 1 mv resolved in 0.79 ns at slow_cold
XM24 OUTP STROBEB MP VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 OUTN STROBEB MN VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror equalizer
* a decision kicks the diode nodes through the gate-drain capacitance of xm6 and xm7, and they keep
* the kick into the next cycle. the equalizer clears it in phi1 and holds them equal into phi2 until
* phi2d rises. with its source near 0.6 v it has little overdrive, hence the width.
XM28 DP PHI2D DN VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* regeneration
XM8 OUTP OUTN VSSA VSSA sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tau near 70 ps at slow_cold, about 3 mv at the input
XM9 OUTN OUTP VSSA VSSA sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tau near 70 ps at slow_cold, about 3 mv at the input

* reset
* each output is grounded by its own nmos, which has the full supply as gate drive. a switch
* between the outputs near the trip point has too little drive at slow_cold to break the loop.
XM10 OUTP STROBEB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 OUTN STROBEB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second latch, precharged in reset
* it starts every cycle from vdda and always regenerates, so the hold is set or reset afresh each
* cycle even when the first latch is still near its trip point.
XM12 AP OUTP STROBEB VSSA sg13_lv_nmos w=0.4u l=0.3u as=0.14p ad=0.14p ps=1.48u pd=1.48u $ weak, so the first latch leads
XM13 AN OUTN STROBEB VSSA sg13_lv_nmos w=0.4u l=0.3u as=0.14p ad=0.14p ps=1.48u pd=1.48u $ weak, so the first latch leads
XM14 AP STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM15 AN STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM16 AP AN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM17 AN AP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* hold, two nand gates
XM18 T AP VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 T TB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 T AP XT VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 XT TB VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 TB AN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 TB T VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM26 TB AN XTB VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM27 XTB T VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring
CW1 OUTP VSSA 1f
CW2 OUTN VSSA 1f
CW3 AP VSSA 0.5f
CW4 AN VSSA 0.5f
CW5 T VSSA 5f
.ends leoci_latch
