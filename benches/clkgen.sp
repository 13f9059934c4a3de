leoci_clkgen block bench
.param vdd=1.2
.include ../cells/leoci_clkgen.spice

vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* clock source and buffer, as in the converter benches
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clksrc clkbuf_in 50
xclkn1 clkbuf_mid clkbuf_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkp1 clkbuf_mid clkbuf_in vbench vbench sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclkn2 clk clkbuf_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclkp2 clk clkbuf_mid vbench vbench sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* power-down, asserted inside phi1 of the eleventh cycle
vpd pdsrc 0 pwl(0 0 41.5n 0 41.55n {vdd})
rpd pdsrc pd 50

xdut vdda 0 clk pd phi1 phi1e1b phi1e2b phi2 phi2d strobe strobeb clkd leoci_clkgen

* converter loads
* each phase drives the switch devices themselves, channels held at the levels they see in the
* converter. lumped capacitors missed part of the gate charge and put the first spacing 15 ps
* above the converter's.
vamp amp 0 {vdd-0.24}
vcm cm 0 0.3
vrefp refp 0 0.5
vrefn refn 0 0.1

* front-end offset switches, 5 amplifiers
xe1b_sw amp phi1e1b amp vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_e1b phi1e1b 0 20f

* second-stage offset switches, 15 amplifiers
xe2b_sw amp phi1e2b amp vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 m=30 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cwire_e2b phi1e2b 0 40f

* input switches, 20 um a side
xphi1_sw cm phi1 cm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=40 as=0.30p ad=0.30p ps=2.70u pd=2.70u
cwire_phi1 phi1 0 40f

* reference switches, 50 um to vrefp and 10 um to vrefn
xphi2_swp refp phi2 refp 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=20 as=0.75p ad=0.75p ps=5.70u pd=5.70u
xphi2_swn refn phi2 refn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=20 as=0.15p ad=0.15p ps=1.70u pd=1.70u
cwire_phi2 phi2 0 40f

* latch equalizers, 15 latches
vdiode diode 0 0.6
xphi2d_sw diode phi2d diode vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_phi2d phi2d 0 30f

* latch reset devices, 15 latches
xstrobeb_sw 0 strobeb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_strobeb strobeb 0 30f

cwire_clkd clkd 0 10f

.save v(clk) v(pd) v(phi1) v(phi2) v(phi2d) v(phi1e1b) v(phi1e2b) v(strobe) v(strobeb) v(clkd) i(vdda)
.tran 2p 64n

* phase edges after 30 ns, the end of one phi1 and the start of the next
.meas tran gap_end_s trig v(phi1) val='vdd/2' td=30n fall=1 targ v(phi2) val='vdd/2' td=30n rise=1
.meas tran gap_start_s trig v(phi2) val='vdd/2' td=30n fall=1 targ v(phi1) val='vdd/2' td=30n rise=1
.meas tran e1_e2_s trig v(phi1e1b) val='vdd/2' td=30n rise=1 targ v(phi1e2b) val='vdd/2' td=30n rise=1
.meas tran e2_phi1_s trig v(phi1e2b) val='vdd/2' td=30n rise=1 targ v(phi1) val='vdd/2' td=30n fall=1
.meas tran strobe_delay_s trig v(phi2) val='vdd/2' td=30n rise=1 targ v(strobe) val='vdd/2' td=30n rise=1
.meas tran phi2d_delay_s trig v(phi2) val='vdd/2' td=30n rise=1 targ v(phi2d) val='vdd/2' td=30n rise=1
.meas tran strobe_lead_s trig v(strobe) val='vdd/2' td=32n fall=1 targ v(phi1) val='vdd/2' td=32n rise=1

* output edges, 10 to 90 percent
.meas tran rise_phi1_s trig v(phi1) val='0.1*vdd' td=30n rise=1 targ v(phi1) val='0.9*vdd' td=30n rise=1
.meas tran fall_phi1_s trig v(phi1) val='0.9*vdd' td=30n fall=1 targ v(phi1) val='0.1*vdd' td=30n fall=1
.meas tran rise_phi2_s trig v(phi2) val='0.1*vdd' td=30n rise=1 targ v(phi2) val='0.9*vdd' td=30n rise=1
.meas tran fall_phi2_s trig v(phi2) val='0.9*vdd' td=30n fall=1 targ v(phi2) val='0.1*vdd' td=30n fall=1
.meas tran rise_phi1e1b_s trig v(phi1e1b) val='0.1*vdd' td=30n rise=1 targ v(phi1e1b) val='0.9*vdd' td=30n rise=1
.meas tran fall_phi1e1b_s trig v(phi1e1b) val='0.9*vdd' td=30n fall=1 targ v(phi1e1b) val='0.1*vdd' td=30n fall=1
.meas tran rise_phi1e2b_s trig v(phi1e2b) val='0.1*vdd' td=30n rise=1 targ v(phi1e2b) val='0.9*vdd' td=30n rise=1
.meas tran fall_phi1e2b_s trig v(phi1e2b) val='0.9*vdd' td=30n fall=1 targ v(phi1e2b) val='0.1*vdd' td=30n fall=1
.meas tran rise_strobe_s trig v(strobe) val='0.1*vdd' td=30n rise=1 targ v(strobe) val='0.9*vdd' td=30n rise=1
.meas tran fall_strobe_s trig v(strobe) val='0.9*vdd' td=30n fall=1 targ v(strobe) val='0.1*vdd' td=30n fall=1
.meas tran rise_strobeb_s trig v(strobeb) val='0.1*vdd' td=30n rise=1 targ v(strobeb) val='0.9*vdd' td=30n rise=1
.meas tran fall_strobeb_s trig v(strobeb) val='0.9*vdd' td=30n fall=1 targ v(strobeb) val='0.1*vdd' td=30n fall=1
.meas tran rise_clkd_s trig v(clkd) val='0.1*vdd' td=30n rise=1 targ v(clkd) val='0.9*vdd' td=30n rise=1
.meas tran fall_clkd_s trig v(clkd) val='0.9*vdd' td=30n fall=1 targ v(clkd) val='0.1*vdd' td=30n fall=1

* supply current, five periods running and four periods in power-down
.meas tran irun_a avg i(vdda) from=17.025n to=37.025n
.meas tran ipd_a avg i(vdda) from=46n to=62n

* power-down state
.meas tran pd_phi1_v find v(phi1) at=60n
.meas tran pd_phi2_v find v(phi2) at=60n
.meas tran pd_e1b_v find v(phi1e1b) at=60n
.meas tran pd_e2b_v find v(phi1e2b) at=60n
.meas tran pd_strobe_v find v(strobe) at=60n
.meas tran pd_strobeb_v find v(strobeb) at=60n
.meas tran pd_clkd_min_v min v(clkd) from=46n to=62n

.meas tran nonoverlap_min_ps param='min(gap_end_s,gap_start_s)*1e12'
.meas tran e1_e2_ps param='e1_e2_s*1e12'
.meas tran e2_phi1_ps param='e2_phi1_s*1e12'
.meas tran strobe_delay_ps param='strobe_delay_s*1e12'
.meas tran phi2d_delay_ps param='phi2d_delay_s*1e12'
.meas tran strobe_lead_ps param='strobe_lead_s*1e12'
.meas tran edge_max_ps param='max(rise_phi1_s,max(fall_phi1_s,max(rise_phi2_s,max(fall_phi2_s,max(rise_phi1e1b_s,max(fall_phi1e1b_s,max(rise_phi1e2b_s,max(fall_phi1e2b_s,max(rise_strobe_s,max(fall_strobe_s,max(rise_strobeb_s,max(fall_strobeb_s,max(rise_clkd_s,fall_clkd_s)))))))))))))*1e12'
.meas tran clkgen_current_ua param='-irun_a*1e6'
.meas tran pd_current_na param='-ipd_a*1e9'
.meas tran pd_state_errors param='(pd_phi1_v < 0.9*vdd) + (pd_phi2_v > 0.1*vdd) + (pd_e1b_v > 0.1*vdd) + (pd_e2b_v > 0.1*vdd) + (pd_strobe_v > 0.1*vdd) + (pd_strobeb_v < 0.9*vdd) + (pd_clkd_min_v < 0.9*vdd)'

.end
