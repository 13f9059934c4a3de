.subckt leoci_clkgen VDDA VSSA CLK PD PHI1 PHI1E1B PHI1E2B PHI2 PHI2D STROBE STROBEB CLKD

* power-down gate
* pd gates the clock at the first stage, so in power-down no node after it toggles and
* the block rests in the phi1 state.
xpd_n1 clkn CLK VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u                   $ clkn fall into three gate inputs
xpd_n2 clkn PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ only holds clkn in power-down
xpd_p2 pd_stack PD VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                    $ series pair, sharp clkn rise
xpd_p1 clkn CLK pd_stack VDDA sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                   $ series pair, sharp clkn rise
xrun_n clk_run clkn VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u               $ phi2 gate and clkd predriver
xrun_p clk_run clkn VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u               $ twice the nmos

* logic clock
xclkdpre_n clkd_pre clk_run VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ fanout of four into the driver
xclkdpre_p clkd_pre clk_run VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u       $ twice the nmos
xclkddrv_n CLKD clkd_pre VSSA VSSA sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u          $ 20 ff load, 60 ps edges
xclkddrv_p CLKD clkd_pre VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u             $ matched rise

* opening taps
* the end of phi1 is timed from clkn. phi1e1b opens on clkn itself, phi1e2b on open_e2 and
* phi1 on open_phi1. a 0.3 um nmos on slow left the spacings 1.5 times longer at slow_hot, and
* short channels spread most at slow_cold and fast_hot, so 0.2 um is used.
xslow_n slow clkn VSSA VSSA sg13_lv_nmos w=1.8u l=0.2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u                  $ balances voltage and temperature spread
xslow_p slow clkn VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u                 $ resets at phi1 start
xtape2_n open_e2 slow VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u             $ resets at phi1 start
xtape2_p open_e2 slow VDDA VDDA sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u             $ fast rise opens phi1e2b
xtapphi1_n open_phi1 slow VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ resets at phi1 start
xtapphi1_p open_phi1 slow VDDA VDDA sg13_lv_pmos w=2.1u l=0.17u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u         $ length trims phi1e2b to phi1

* front-end offset phase
xe1_n1 e1_on PHI2 VSSA VSSA sg13_lv_nmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u                $ as the clkn device
xe1_n2 e1_on clkn VSSA VSSA sg13_lv_nmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u                $ fall opens phi1e1b, width sets the first spacing
xe1_p2 e1_stack clkn VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u                 $ series pair, closing edge only
xe1_p1 e1_on PHI2 e1_stack VDDA sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u                $ series pair, closing edge only
xe1drv_n PHI1E1B e1_on VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u               $ ten switch gates and 20 ff, 60 ps edges
xe1drv_p PHI1E1B e1_on VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u             $ matched rise

* second-stage offset phase
xe2_n1 e2_on PHI2 VSSA VSSA sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u                 $ as the open_e2 device
xe2_n2 e2_on open_e2 VSSA VSSA sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u              $ fall opens phi1e2b
xe2_p2 e2_stack open_e2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u              $ series pair into 40 ff of driver
xe2_p1 e2_on PHI2 e2_stack VDDA sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                $ series pair into 40 ff of driver
xe2drv_n PHI1E2B e2_on VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u              $ thirty switch gates and 40 ff, 60 ps edges
xe2drv_p PHI1E2B e2_on VDDA VDDA sg13_lv_pmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u            $ matched rise

* input phase
* phi1_on and phi2_on form the non-overlap latch. each takes the other phase from its loaded
* output, so the gap holds where the switches see it.
xp1_n1 phi1_on PHI2 VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u                   $ as the open_phi1 device
xp1_n2 phi1_on open_phi1 VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u              $ fast fall, phi1 opens last
xp1_p2 p1_stack open_phi1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u             $ series pair, sets the start gap
xp1_p1 phi1_on PHI2 p1_stack VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u               $ series pair, sets the start gap
xp1pre_n phi1_pre phi1_on VSSA VSSA sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u         $ fanout of two into the driver
xp1pre_p phi1_pre phi1_on VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u          $ twice the nmos
xp1drv_n PHI1 phi1_pre VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u               $ input switch gates and 40 ff, 60 ps edges
xp1drv_p PHI1 phi1_pre VDDA VDDA sg13_lv_pmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u            $ matched rise

* reference phase
xp2_n1 phi2_on PHI1 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u               $ phi2 waits for phi1 to fall
xp2_n2 phi2_on clk_run VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u            $ ends phi2, untimed
xp2_p2 p2_stack clk_run VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u              $ series pair, sets the end gap
xp2_p1 phi2_on PHI1 p2_stack VDDA sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u              $ series pair, sets the end gap
xp2pre_n phi2_pre phi2_on VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u             $ fanout of three into the driver
xp2pre_p phi2_pre phi2_on VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u            $ twice the nmos
xp2drv_n PHI2 phi2_pre VSSA VSSA sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u            $ reference switch gates and 40 ff, 60 ps edges
xp2drv_p PHI2 phi2_pre VDDA VDDA sg13_lv_pmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u             $ matched rise

* strobe delay
* only the edge at the start of phi2 is slow, set by the long devices. the line resets a few
* gate delays after phi2 ends, so the delay does not depend on the clock period.
xline1_n line1 phi2_pre VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u           $ fast reset
xline1_p line1 phi2_pre VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ long channel, slow rise
xline2_n line2 line1 VSSA VSSA sg13_lv_nmos w=0.3u l=1.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u               $ long channel, slow fall
xline2_p line2 line1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u              $ fast reset
xline3_n line3 line2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ squares the slow edge
xline3_p line3 line2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ twice the nmos
xstrobe_n1 strobe_pre line3 strobe_stack VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ series pair into the driver
xstrobe_n2 strobe_stack phi2_on VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u     $ series pair into the driver
xstrobe_p1 strobe_pre line3 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u         $ as the reset device
xstrobe_p2 strobe_pre phi2_on VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ resets strobe with phi2
xstrobedrv_n STROBE strobe_pre VSSA VSSA sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u    $ the strobeb driver alone
xstrobedrv_p STROBE strobe_pre VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u      $ matched rise
xstrobebdrv_n STROBEB STROBE VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u          $ latch reset gates and 30 ff, 60 ps edges
xstrobebdrv_p STROBEB STROBE VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u       $ matched rise

* late phi2 for the latch equalizers
* the diode nodes of the latches keep the second stage's early phi2 transient, which is large at the
* end comparators. phi2d keeps them equalized until that transient has passed, on a line of its own
* so that the strobe delay keeps its load.
xeq1_n eq1 phi2_pre VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u               $ fast reset
xeq1_p eq1 phi2_pre VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ long channel, slow rise
xeq2_n eq2 eq1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ squares the slow edge
xeq2_p eq2 eq1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                        $ twice the nmos
xeqdrv_n PHI2D eq2 VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ fifteen equalizer gates and 30 ff
xeqdrv_p PHI2D eq2 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                    $ twice the nmos

* wiring
Cwclkn clkn VSSA 2f                                                                                                $ runs to three gates
Cwphi1 PHI1 VSSA 2f                                                                                                $ feedback run to the phi2 gate
Cwphi2 PHI2 VSSA 3f                                                                                                $ feedback run to three gates
.ends leoci_clkgen
