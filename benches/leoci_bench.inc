.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 50 ohm
VREFP refp_src 0 0.5
VREFN refn_src 0 0.1
RREFP refp_src vrefp 50
RREFN refn_src vrefn 50

* inputs through 50 ohm
RINP inp_src vinp 50
RINN inn_src vinn 50

* clock and power-down from kit cells on the logic supply
VCLK clk_src 0 pulse({vddd} {clklow} {tclk/2} 40p 40p {tclk/2-40p} {tclk})
XCLKBUF clk clk_src vddd 0 sg13g2_buf_4
XPDBUF pd pd_src vddd 0 sg13g2_buf_1

* converter
XDUT vdda 0 vinp vinn vrefp vrefn clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 clkd leoci_analog

