* leoci stability: offset-storage loops of one front-end and one second-stage amplifier, and the chain's gains
.include ../cells/leoci_analog.spice

.param vdd=1.2 vddd=1.2 tclk=4n vdiff=0.02

VDDA vdda 0 {vdd}
VIP inp_src 0 {0.3+vdiff/2}
VIN inn_src 0 {0.3-vdiff/2}
RIP inp_src vinp 50
RIN inn_src vinn 50
VREFP refp_src 0 0.5
VREFN refn_src 0 0.1
RREFP refp_src vrefp 50
RREFN refn_src vrefn 50

* bias for the loop replicas
XBIAS vdda 0 0 vbn leoci_bias

* front-end loop, slice 2 with its own switches open and the loop closed outside through equal pmos switches
XFE vdda 0 vbn fgp fgn fop fon vdda leoci_fe_amp
XFSWP fon 0 fxp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFSWN fop 0 fxn vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VFPROBEP fxp fgp dc 0 ac 0
VFPROBEN fxn fgn dc 0 ac 0
IFINJP 0 fxp dc 0 ac 0
IFINJN 0 fxn dc 0 ac 0
XFCP1 fgp fbp cap_cmim w=2.4u l=2.4u
XFCP2 fgp fbp cap_cmim w=2.4u l=2.4u
XFCP3 fgp fbp cap_cmim w=2.4u l=2.4u
XFCP4 fgp fbp cap_cmim w=2.4u l=2.4u
XFSP fbp vdda vinp 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=10.8u pd=10.8u
XFRP fbp 0 vrefp 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.8p ad=1.8p ps=14.8u pd=14.8u
XFCN1 fgn fbn cap_cmim w=2.4u l=2.4u
XFCN2 fgn fbn cap_cmim w=2.4u l=2.4u
XFCN3 fgn fbn cap_cmim w=2.4u l=2.4u
XFCN4 fgn fbn cap_cmim w=2.4u l=2.4u
XFSN fbn vdda vinn 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=10.8u pd=10.8u
XFRN fbn 0 vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.8p ad=1.8p ps=14.8u pd=14.8u

* its load, sixteen cu2 units into four second-stage amplifiers storing their offsets
XFLP11 flp1 fop cap_cmim w=1.6u l=1.6u
XFLP12 flp1 fop cap_cmim w=1.6u l=1.6u
XFLP13 flp1 fop cap_cmim w=1.6u l=1.6u
XFLP14 flp1 fop cap_cmim w=1.6u l=1.6u
XFLN11 fln1 fon cap_cmim w=1.6u l=1.6u
XFLN12 fln1 fon cap_cmim w=1.6u l=1.6u
XFLN13 fln1 fon cap_cmim w=1.6u l=1.6u
XFLN14 fln1 fon cap_cmim w=1.6u l=1.6u
XFLA1 vdda 0 vbn flp1 fln1 flop1 flon1 0 leoci_s2_amp
XFLL1 vdda 0 vbn flon1 flop1 0 0 vdda flt1 leoci_latch
XFLP21 flp2 fop cap_cmim w=1.6u l=1.6u
XFLP22 flp2 fop cap_cmim w=1.6u l=1.6u
XFLP23 flp2 fop cap_cmim w=1.6u l=1.6u
XFLP24 flp2 fop cap_cmim w=1.6u l=1.6u
XFLN21 fln2 fon cap_cmim w=1.6u l=1.6u
XFLN22 fln2 fon cap_cmim w=1.6u l=1.6u
XFLN23 fln2 fon cap_cmim w=1.6u l=1.6u
XFLN24 fln2 fon cap_cmim w=1.6u l=1.6u
XFLA2 vdda 0 vbn flp2 fln2 flop2 flon2 0 leoci_s2_amp
XFLL2 vdda 0 vbn flon2 flop2 0 0 vdda flt2 leoci_latch
XFLP31 flp3 fop cap_cmim w=1.6u l=1.6u
XFLP32 flp3 fop cap_cmim w=1.6u l=1.6u
XFLP33 flp3 fop cap_cmim w=1.6u l=1.6u
XFLP34 flp3 fop cap_cmim w=1.6u l=1.6u
XFLN31 fln3 fon cap_cmim w=1.6u l=1.6u
XFLN32 fln3 fon cap_cmim w=1.6u l=1.6u
XFLN33 fln3 fon cap_cmim w=1.6u l=1.6u
XFLN34 fln3 fon cap_cmim w=1.6u l=1.6u
XFLA3 vdda 0 vbn flp3 fln3 flop3 flon3 0 leoci_s2_amp
XFLL3 vdda 0 vbn flon3 flop3 0 0 vdda flt3 leoci_latch
XFLP41 flp4 fop cap_cmim w=1.6u l=1.6u
XFLP42 flp4 fop cap_cmim w=1.6u l=1.6u
XFLP43 flp4 fop cap_cmim w=1.6u l=1.6u
XFLP44 flp4 fop cap_cmim w=1.6u l=1.6u
XFLN41 fln4 fon cap_cmim w=1.6u l=1.6u
XFLN42 fln4 fon cap_cmim w=1.6u l=1.6u
XFLN43 fln4 fon cap_cmim w=1.6u l=1.6u
XFLN44 fln4 fon cap_cmim w=1.6u l=1.6u
XFLA4 vdda 0 vbn flp4 fln4 flop4 flon4 0 leoci_s2_amp
XFLL4 vdda 0 vbn flon4 flop4 0 0 vdda flt4 leoci_latch

* second-stage loop, its own switches open and the loop closed outside
XS2 vdda 0 vbn sgp sgn sop son vdda leoci_s2_amp
XSSWP son 0 sxp vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSSWN sop 0 sxn vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
VSPROBEP sxp sgp dc 0 ac 0
VSPROBEN sxn sgn dc 0 ac 0
ISINJP 0 sxp dc 0 ac 0
ISINJN 0 sxn dc 0 ac 0
XSL vdda 0 vbn son sop 0 0 vdda st leoci_latch

* its source, a front-end amplifier storing its offset, with four of its sixteen units here
XSCP1 sgp dop cap_cmim w=1.6u l=1.6u
XSCP2 sgp dop cap_cmim w=1.6u l=1.6u
XSCP3 sgp dop cap_cmim w=1.6u l=1.6u
XSCP4 sgp dop cap_cmim w=1.6u l=1.6u
XSDP1 dop 0 cap_cmim w=1.6u l=1.6u
XSDP2 dop 0 cap_cmim w=1.6u l=1.6u
XSDP3 dop 0 cap_cmim w=1.6u l=1.6u
XSDP4 dop 0 cap_cmim w=1.6u l=1.6u
XSDP5 dop 0 cap_cmim w=1.6u l=1.6u
XSDP6 dop 0 cap_cmim w=1.6u l=1.6u
XSDP7 dop 0 cap_cmim w=1.6u l=1.6u
XSDP8 dop 0 cap_cmim w=1.6u l=1.6u
XSDP9 dop 0 cap_cmim w=1.6u l=1.6u
XSDP10 dop 0 cap_cmim w=1.6u l=1.6u
XSDP11 dop 0 cap_cmim w=1.6u l=1.6u
XSDP12 dop 0 cap_cmim w=1.6u l=1.6u
XDCP1 dgp dbp cap_cmim w=2.4u l=2.4u
XDCP2 dgp dbp cap_cmim w=2.4u l=2.4u
XDCP3 dgp dbp cap_cmim w=2.4u l=2.4u
XDCP4 dgp dbp cap_cmim w=2.4u l=2.4u
XDSP dbp vdda vinp 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=10.8u pd=10.8u
XSCN1 sgn don cap_cmim w=1.6u l=1.6u
XSCN2 sgn don cap_cmim w=1.6u l=1.6u
XSCN3 sgn don cap_cmim w=1.6u l=1.6u
XSCN4 sgn don cap_cmim w=1.6u l=1.6u
XSDN1 don 0 cap_cmim w=1.6u l=1.6u
XSDN2 don 0 cap_cmim w=1.6u l=1.6u
XSDN3 don 0 cap_cmim w=1.6u l=1.6u
XSDN4 don 0 cap_cmim w=1.6u l=1.6u
XSDN5 don 0 cap_cmim w=1.6u l=1.6u
XSDN6 don 0 cap_cmim w=1.6u l=1.6u
XSDN7 don 0 cap_cmim w=1.6u l=1.6u
XSDN8 don 0 cap_cmim w=1.6u l=1.6u
XSDN9 don 0 cap_cmim w=1.6u l=1.6u
XSDN10 don 0 cap_cmim w=1.6u l=1.6u
XSDN11 don 0 cap_cmim w=1.6u l=1.6u
XSDN12 don 0 cap_cmim w=1.6u l=1.6u
XDCN1 dgn dbn cap_cmim w=2.4u l=2.4u
XDCN2 dgn dbn cap_cmim w=2.4u l=2.4u
XDCN3 dgn dbn cap_cmim w=2.4u l=2.4u
XDCN4 dgn dbn cap_cmim w=2.4u l=2.4u
XDSN dbn vdda vinn 0 sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=10.8u pd=10.8u
XDA vdda 0 vbn dgp dgn dop don 0 leoci_fe_amp

* wiring of a drawn slice, from the extracted front end (9.7 to 9.8 ff on each input, 38 ff on each middle output)
CWFGP fgp 0 9.8f
CWFGN fgn 0 9.8f
CWFOP fop 0 38f
CWFON fon 0 38f
CWDGP dgp 0 9.8f
CWDGN dgn 0 9.8f
CWDOP dop 0 38f
CWDON don 0 38f

* whole converter for the gains at the strobe instant, input 0.4 lsb above slice 2
VDDD vddd 0 {vddd}
VCLK clk_src 0 pulse({vdd} 0 {tclk/2} 50p 50p {tclk/2-50p} {tclk})
RCLK clk_src clk 50
VPD pd 0 0
XDUT vdda 0 vinp vinn vrefp vrefn clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 clkd leoci_analog

.control
save all
* loops, double injection after Tian and Middlebrook
alter @vfprobep[acmag] = 1
alter @vfproben[acmag] = 1
alter @vfproben[acphase] = 180
alter @vsprobep[acmag] = 1
alter @vsproben[acmag] = 1
alter @vsproben[acphase] = 180
ac dec 40 1meg 100g
let fv1 = v(fxp)
let fi1 = i(vfprobep)
let sv1 = v(sxp)
let si1 = i(vsprobep)
alter @vfprobep[acmag] = 0
alter @vfproben[acmag] = 0
alter @vsprobep[acmag] = 0
alter @vsproben[acmag] = 0
alter @ifinjp[acmag] = 1
alter @ifinjn[acmag] = 1
alter @ifinjn[acphase] = 180
alter @isinjp[acmag] = 1
alter @isinjn[acmag] = 1
alter @isinjn[acphase] = 180
ac dec 40 1meg 100g
let fv2 = v(fxp)
let fi2 = i(vfprobep)
let sv2 = v(sxp)
let si2 = i(vsprobep)
let fe_loop = -1/(1-1/(2*(ac1.fi1*fv2-ac1.fv1*fi2)+ac1.fv1+fi2))
let s2_loop = -1/(1-1/(2*(ac1.si1*sv2-ac1.sv1*si2)+ac1.sv1+si2))
let fe_mag = abs(fe_loop)
let s2_mag = abs(s2_loop)
let fe_phase = 180/pi*cph(fe_loop)
let s2_phase = 180/pi*cph(s2_loop)
meas ac fe_loop_gain find fe_mag at=1meg
meas ac s2_loop_gain find s2_mag at=1meg
meas ac fe_crossover_hz when fe_mag=1
meas ac s2_crossover_hz when s2_mag=1
meas ac fe_phase_at_crossover find fe_phase at=$&fe_crossover_hz
meas ac s2_phase_at_crossover find s2_phase at=$&s2_crossover_hz
let fe_phase_margin_deg = 180 + fe_phase_at_crossover
let s2_phase_margin_deg = 180 + s2_phase_at_crossover
print fe_phase_margin_deg s2_phase_margin_deg

* chain gains, fifth conversion
tran 10p 24n
let vhalf = v(vdda)[0] / 2
let ivin = v(inp_src) - v(inn_src)
let fe_in = v(xdut.xfe.gp2) - v(xdut.xfe.gn2)
let fe_out = v(xdut.xfe.op2) - v(xdut.xfe.on2)
let s2_in = v(xdut.sp8) - v(xdut.sn8)
let s2_out = v(xdut.op8) - v(xdut.on8)
meas tran t_phi2 when v(xdut.phi2)=$&vhalf rise=5
meas tran t_strobe when v(xdut.strobe)=$&vhalf rise=5
meas tran t_before when v(xdut.phi1e1b)=$&vhalf rise=5
meas tran fe_in_0 find fe_in at=$&t_before
meas tran fe_out_0 find fe_out at=$&t_before
meas tran s2_in_0 find s2_in at=$&t_before
meas tran s2_out_0 find s2_out at=$&t_before
meas tran fe_in_1 find fe_in at=$&t_strobe
meas tran fe_out_1 find fe_out at=$&t_strobe
meas tran s2_in_1 find s2_in at=$&t_strobe
meas tran s2_out_1 find s2_out at=$&t_strobe
meas tran vin_0 find ivin at=$&t_before
let k1 = -(fe_in_1 - fe_in_0) / vin_0
let a1 = (fe_out_1 - fe_out_0) / (fe_in_1 - fe_in_0)
let k2 = (s2_in_1 - s2_in_0) / (fe_out_1 - fe_out_0)
let a2 = (s2_out_1 - s2_out_0) / (s2_in_1 - s2_in_0)
let gain_strobe = -(s2_out_1 - s2_out_0) / vin_0
* settling time constants from three equally spaced samples, e^(-step/tau) = (v3 - v2)/(v2 - v1)
let ta = t_phi2 + 200e-12
let tb = t_phi2 + 450e-12
let tc = t_phi2 + 700e-12
let td = t_phi2 + 350e-12
let te = t_phi2 + 600e-12
let tf = t_phi2 + 850e-12
meas tran fe_a find fe_out at=$&ta
meas tran fe_b find fe_out at=$&tb
meas tran fe_c find fe_out at=$&tc
meas tran s2_a find s2_out at=$&td
meas tran s2_b find s2_out at=$&te
meas tran s2_c find s2_out at=$&tf
print k1 a1 k2 a2 gain_strobe

* a settling that overshoots has no single time constant, and is not fitted
let ratio1 = (fe_c - fe_b) / (fe_b - fe_a)
let ratio2 = (s2_c - s2_b) / (s2_b - s2_a)
if ratio1 > 0
  let tau1_ps = -250 / ln(ratio1)
  print tau1_ps
end
if ratio2 > 0
  let tau2_ps = -250 / ln(ratio2)
  print tau2_ps
end
.endc

