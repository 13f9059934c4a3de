
vdda vdda 0 {vdd}
vlatch vlatch 0 {vdd}
vbench vbench 0 {vdd}

* clock source and buffer, starting in phi1 so that the operating point has every latch in reset
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
rclk clksrc clkbuf_in 50
xclkn1 clkbuf_mid clkbuf_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp1 clkbuf_mid clkbuf_in vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkn2 clk clkbuf_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkp2 clk clkbuf_mid vbench vbench sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down through 50 ohm
rpd pdsrc pd 50

* bias, clocks and converter loads
xbias vdda 0 pd vbn leoci_bias
xclk vdda 0 clk pd phi1 phi1e1b phi1e2b phi2 phi2d strobe strobeb clkd leoci_clkgen
cload_vbn vbn 0 250f
cload_phi1 phi1 0 100f
cload_phi2 phi2 0 120f
cload_phi2d phi2d 0 45f
cload_e1b phi1e1b 0 40f
cload_e2b phi1e2b 0 100f
cload_strobe strobe 0 30f
cload_strobeb strobeb 0 60f
cload_clkd clkd 0 20f
