* leoci analog top level
.include leoci_bias.spice
.include leoci_clkgen.spice
.include leoci_frontend.spice
.include leoci_s2_amp.spice
.include leoci_latch.spice

.subckt leoci_analog VDDA VSSA VINP VINN VREFP VREFN CLK PD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 CLKD

* bias and clocks
XBIAS VDDA VSSA PD VBN leoci_bias
XCLK VDDA VSSA CLK PD PHI1 PHI1E1B PHI1E2B PHI2 PHI2D STROBE STROBEB CLKD leoci_clkgen

* front end and interpolation
XFE VDDA VSSA VBN VINP VINN VREFP VREFN PHI1 PHI2 PHI1E1B SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 leoci_frontend

* second stage
XS2_1 VDDA VSSA VBN SP1 SN1 OP1 ON1 PHI1E2B leoci_s2_amp
XS2_2 VDDA VSSA VBN SP2 SN2 OP2 ON2 PHI1E2B leoci_s2_amp
XS2_3 VDDA VSSA VBN SP3 SN3 OP3 ON3 PHI1E2B leoci_s2_amp
XS2_4 VDDA VSSA VBN SP4 SN4 OP4 ON4 PHI1E2B leoci_s2_amp
XS2_5 VDDA VSSA VBN SP5 SN5 OP5 ON5 PHI1E2B leoci_s2_amp
XS2_6 VDDA VSSA VBN SP6 SN6 OP6 ON6 PHI1E2B leoci_s2_amp
XS2_7 VDDA VSSA VBN SP7 SN7 OP7 ON7 PHI1E2B leoci_s2_amp
XS2_8 VDDA VSSA VBN SP8 SN8 OP8 ON8 PHI1E2B leoci_s2_amp
XS2_9 VDDA VSSA VBN SP9 SN9 OP9 ON9 PHI1E2B leoci_s2_amp
XS2_10 VDDA VSSA VBN SP10 SN10 OP10 ON10 PHI1E2B leoci_s2_amp
XS2_11 VDDA VSSA VBN SP11 SN11 OP11 ON11 PHI1E2B leoci_s2_amp
XS2_12 VDDA VSSA VBN SP12 SN12 OP12 ON12 PHI1E2B leoci_s2_amp
XS2_13 VDDA VSSA VBN SP13 SN13 OP13 ON13 PHI1E2B leoci_s2_amp
XS2_14 VDDA VSSA VBN SP14 SN14 OP14 ON14 PHI1E2B leoci_s2_amp
XS2_15 VDDA VSSA VBN SP15 SN15 OP15 ON15 PHI1E2B leoci_s2_amp

* latches, crossed because the chain amplifies the level less the input
XL1 VDDA VSSA VBN ON1 OP1 PHI2D STROBE STROBEB T0 leoci_latch
XL2 VDDA VSSA VBN ON2 OP2 PHI2D STROBE STROBEB T1 leoci_latch
XL3 VDDA VSSA VBN ON3 OP3 PHI2D STROBE STROBEB T2 leoci_latch
XL4 VDDA VSSA VBN ON4 OP4 PHI2D STROBE STROBEB T3 leoci_latch
XL5 VDDA VSSA VBN ON5 OP5 PHI2D STROBE STROBEB T4 leoci_latch
XL6 VDDA VSSA VBN ON6 OP6 PHI2D STROBE STROBEB T5 leoci_latch
XL7 VDDA VSSA VBN ON7 OP7 PHI2D STROBE STROBEB T6 leoci_latch
XL8 VDDA VSSA VBN ON8 OP8 PHI2D STROBE STROBEB T7 leoci_latch
XL9 VDDA VSSA VBN ON9 OP9 PHI2D STROBE STROBEB T8 leoci_latch
XL10 VDDA VSSA VBN ON10 OP10 PHI2D STROBE STROBEB T9 leoci_latch
XL11 VDDA VSSA VBN ON11 OP11 PHI2D STROBE STROBEB T10 leoci_latch
XL12 VDDA VSSA VBN ON12 OP12 PHI2D STROBE STROBEB T11 leoci_latch
XL13 VDDA VSSA VBN ON13 OP13 PHI2D STROBE STROBEB T12 leoci_latch
XL14 VDDA VSSA VBN ON14 OP14 PHI2D STROBE STROBEB T13 leoci_latch
XL15 VDDA VSSA VBN ON15 OP15 PHI2D STROBE STROBEB T14 leoci_latch

* wiring
CWVBN VBN VSSA 50f
CWPHI1 PHI1 VSSA 40f
CWPHI2 PHI2 VSSA 40f
CWPHI2D PHI2D VSSA 30f
CWPHI1E1B PHI1E1B VSSA 20f
CWPHI1E2B PHI1E2B VSSA 40f
CWSTROBE STROBE VSSA 30f
CWSTROBEB STROBEB VSSA 30f
CWCLKD CLKD VSSA 10f
.ends leoci_analog
