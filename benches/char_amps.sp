* leoci amplifier characterisation: gains, transfers, time constants and noise of the two stages
.include ../cells/leoci_frontend.spice
.include ../cells/leoci_s2_amp.spice
.include ../cells/leoci_latch.spice
.include ../cells/leoci_bias.spice

.param vdd=1.2 vddd=1.2

* ngspice runs no .noise under klu, which the sign-off header selects
.option sparse

VDDA vdda 0 {vdd}

* phases, phi1 to start
VPHI1 phi1 0 {vdd}
VPHI2 phi2 0 0
VPHI1E1B phi1e1b 0 0
VPHI1E2B phi1e2b 0 0
VLATCHPHI2 latch_phi2 0 0
VSTROBE strobe 0 0
VSTROBEB strobeb 0 {vdd}

* converter core, ideal input
XBIAS vdda 0 0 vbn leoci_bias
VINP vinp 0 dc 0.3 ac 0.5
VINN vinn 0 dc 0.3 ac 0.5 180
VREFP refp_src 0 0.5
VREFN refn_src 0 0.1
RREFP refp_src vrefp 50
RREFN refn_src vrefn 50
XFE vdda 0 vbn vinp vinn vrefp vrefn phi1 phi2 phi1e1b sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 leoci_frontend

XS2_1 vdda 0 vbn sp1 sn1 op1 on1 phi1e2b leoci_s2_amp
XS2_2 vdda 0 vbn sp2 sn2 op2 on2 phi1e2b leoci_s2_amp
XS2_3 vdda 0 vbn sp3 sn3 op3 on3 phi1e2b leoci_s2_amp
XS2_4 vdda 0 vbn sp4 sn4 op4 on4 phi1e2b leoci_s2_amp
XS2_5 vdda 0 vbn sp5 sn5 op5 on5 phi1e2b leoci_s2_amp
XS2_6 vdda 0 vbn sp6 sn6 op6 on6 phi1e2b leoci_s2_amp
XS2_7 vdda 0 vbn sp7 sn7 op7 on7 phi1e2b leoci_s2_amp
XS2_8 vdda 0 vbn sp8 sn8 op8 on8 phi1e2b leoci_s2_amp
XS2_9 vdda 0 vbn sp9 sn9 op9 on9 phi1e2b leoci_s2_amp
XS2_10 vdda 0 vbn sp10 sn10 op10 on10 phi1e2b leoci_s2_amp
XS2_11 vdda 0 vbn sp11 sn11 op11 on11 phi1e2b leoci_s2_amp
XS2_12 vdda 0 vbn sp12 sn12 op12 on12 phi1e2b leoci_s2_amp
XS2_13 vdda 0 vbn sp13 sn13 op13 on13 phi1e2b leoci_s2_amp
XS2_14 vdda 0 vbn sp14 sn14 op14 on14 phi1e2b leoci_s2_amp
XS2_15 vdda 0 vbn sp15 sn15 op15 on15 phi1e2b leoci_s2_amp

XL1 vdda 0 vbn on1 op1 latch_phi2 strobe strobeb t1 leoci_latch
XL2 vdda 0 vbn on2 op2 latch_phi2 strobe strobeb t2 leoci_latch
XL3 vdda 0 vbn on3 op3 latch_phi2 strobe strobeb t3 leoci_latch
XL4 vdda 0 vbn on4 op4 latch_phi2 strobe strobeb t4 leoci_latch
XL5 vdda 0 vbn on5 op5 latch_phi2 strobe strobeb t5 leoci_latch
XL6 vdda 0 vbn on6 op6 latch_phi2 strobe strobeb t6 leoci_latch
XL7 vdda 0 vbn on7 op7 latch_phi2 strobe strobeb t7 leoci_latch
XL8 vdda 0 vbn on8 op8 latch_phi2 strobe strobeb t8 leoci_latch
XL9 vdda 0 vbn on9 op9 latch_phi2 strobe strobeb t9 leoci_latch
XL10 vdda 0 vbn on10 op10 latch_phi2 strobe strobeb t10 leoci_latch
XL11 vdda 0 vbn on11 op11 latch_phi2 strobe strobeb t11 leoci_latch
XL12 vdda 0 vbn on12 op12 latch_phi2 strobe strobeb t12 leoci_latch
XL13 vdda 0 vbn on13 op13 latch_phi2 strobe strobeb t13 leoci_latch
XL14 vdda 0 vbn on14 op14 latch_phi2 strobe strobeb t14 leoci_latch
XL15 vdda 0 vbn on15 op15 latch_phi2 strobe strobeb t15 leoci_latch

* stored operating point
* an open offset switch leaves its gate to leakage, which pulls the front-end gates about 0.3 v low.
* each gate is therefore tied through 1e6 h to the output it meets in phi1, a short at dc and open
* from 1 mhz, where every sweep starts. the resistors of slice 2 and comparator 8 open for the
* transfer sweeps.
LHOLDP0 xfe.gp0 xfe.on0 1e6
LHOLDN0 xfe.gn0 xfe.op0 1e6
LHOLDP1 xfe.gp1 xfe.on1 1e6
LHOLDN1 xfe.gn1 xfe.op1 1e6
LHOLDP2 xfe.gp2 hold_gp2 1e6
LHOLDN2 xfe.gn2 hold_gn2 1e6
RHOLDP2 hold_gp2 xfe.on2 1e-3 noisy=0
RHOLDN2 hold_gn2 xfe.op2 1e-3 noisy=0
LHOLDP3 xfe.gp3 xfe.on3 1e6
LHOLDN3 xfe.gn3 xfe.op3 1e6
LHOLDP4 xfe.gp4 xfe.on4 1e6
LHOLDN4 xfe.gn4 xfe.op4 1e6
LHOLDSP1 sp1 on1 1e6
LHOLDSN1 sn1 op1 1e6
LHOLDSP2 sp2 on2 1e6
LHOLDSN2 sn2 op2 1e6
LHOLDSP3 sp3 on3 1e6
LHOLDSN3 sn3 op3 1e6
LHOLDSP4 sp4 on4 1e6
LHOLDSN4 sn4 op4 1e6
LHOLDSP5 sp5 on5 1e6
LHOLDSN5 sn5 op5 1e6
LHOLDSP6 sp6 on6 1e6
LHOLDSN6 sn6 op6 1e6
LHOLDSP7 sp7 on7 1e6
LHOLDSN7 sn7 op7 1e6
LHOLDSP8 sp8 hold_sp8 1e6
LHOLDSN8 sn8 hold_sn8 1e6
RHOLDSP8 hold_sp8 on8 1e-3 noisy=0
RHOLDSN8 hold_sn8 op8 1e-3 noisy=0
LHOLDSP9 sp9 on9 1e6
LHOLDSN9 sn9 op9 1e6
LHOLDSP10 sp10 on10 1e6
LHOLDSN10 sn10 op10 1e6
LHOLDSP11 sp11 on11 1e6
LHOLDSN11 sn11 op11 1e6
LHOLDSP12 sp12 on12 1e6
LHOLDSN12 sn12 op12 1e6
LHOLDSP13 sp13 on13 1e6
LHOLDSN13 sn13 op13 1e6
LHOLDSP14 sp14 on14 1e6
LHOLDSN14 sn14 op14 1e6
LHOLDSP15 sp15 on15 1e6
LHOLDSN15 sn15 op15 1e6

* charge stored on slice 2's gates, referred to its bottom plates (v(gate) / k1 - v(bottom))
EBOTTOMA bottom_a 0 xfe.bp2a xfe.bn2a -0.5
EBOTTOMB bottom_b bottom_a xfe.bp2b xfe.bn2b -0.5
ESTORED stored bottom_b xfe.gp2 xfe.gn2 1

* transfer drive of slice 2 and comparator 8, open until the sweeps
VDIFF diff 0 dc 0 ac 1
VFECM fe_cm 0 0.9
EFEP fe_drivep fe_cm diff 0 0.5
EFEN fe_driven fe_cm diff 0 -0.5
RFEP fe_drivep xfe.gp2 1e12 noisy=0
RFEN fe_driven xfe.gn2 1e12 noisy=0
VS2CM s2_cm 0 0.9
ES2P s2_drivep s2_cm diff 0 0.5
ES2N s2_driven s2_cm diff 0 -0.5
RS2P s2_drivep sp8 1e12 noisy=0
RS2N s2_driven sn8 1e12 noisy=0

* lone amplifiers on their own bias
XBIASLONE vdda 0 0 vbn_lone leoci_bias

* second stage for its own noise, 4 cu2 a side from a noiseless driver, latch load
XNS2 vdda 0 vbn_lone noise_inp noise_inn noise_outp noise_outn phi1e2b leoci_s2_amp
XNL vdda 0 vbn_lone noise_outn noise_outp latch_phi2 strobe strobeb noise_t leoci_latch
XNCP1 noise_inp noise_bottomp cap_cmim w=1.6u l=1.6u
XNCP2 noise_inp noise_bottomp cap_cmim w=1.6u l=1.6u
XNCP3 noise_inp noise_bottomp cap_cmim w=1.6u l=1.6u
XNCP4 noise_inp noise_bottomp cap_cmim w=1.6u l=1.6u
XNCN1 noise_inn noise_bottomn cap_cmim w=1.6u l=1.6u
XNCN2 noise_inn noise_bottomn cap_cmim w=1.6u l=1.6u
XNCN3 noise_inn noise_bottomn cap_cmim w=1.6u l=1.6u
XNCN4 noise_inn noise_bottomn cap_cmim w=1.6u l=1.6u
VNBP noise_bottomp 0 dc 0.96 ac 0.5
VNBN noise_bottomn 0 dc 0.96 ac 0.5 180
LNHOLDP noise_inp noise_outn 1e6
LNHOLDN noise_inn noise_outp 1e6
ENSTORED noise_stored 0 noise_inp noise_inn 1

* front end for the rppd noise check, because the extraction renames the core's devices
XFELOADS vdda 0 vbn_lone loads_inp loads_inn loads_outp loads_outn phi1e1b leoci_fe_amp
VLOADSCM loads_cm 0 0.9
ELOADSP loads_drivep loads_cm diff 0 0.5
ELOADSN loads_driven loads_cm diff 0 -0.5
RLOADSP loads_drivep loads_inp 1e12 noisy=0
RLOADSN loads_driven loads_inn 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* phi1 operating point
op
set p = $curplot
setplot const
let supply = {$p}.v(vdda)
let fe_cm = ({$p}.v(xfe.gp2) + {$p}.v(xfe.gn2)) / 2
let s2_cm = ({$p}.v(sp8) + {$p}.v(sn8)) / 2
let loads_cm = ({$p}.v(loads_inp) + {$p}.v(loads_inn)) / 2

* a time constant is 1 / (2 pi f) at the -3 db point of a ratio normalised at 1 mhz
* tau_in from the voltage across slice 2's array against the input, in phi1
ac dec 20 1meg 200g
set p = $curplot
let array = (v(xfe.bp2a) + v(xfe.bp2b) - v(xfe.bn2a) - v(xfe.bn2b)) / 2 - (v(xfe.gp2) - v(xfe.gn2))
let m = mag(array / (v(vinp) - v(vinn)))
let n = length(m)
let m = m / m[0]
let i = floor(mean(pos(m - sqrt(0.5))) * n + 0.5) - 1
let j = i + 1
let f_in = frequency[i] * (frequency[j] / frequency[i]) ^ ((m[i] - sqrt(0.5)) / (m[i] - m[j]))
let found_in = (m[i] ge sqrt(0.5)) & (m[j] lt sqrt(0.5))
setplot const
let tau_in_ps = 1e12 / (2 * pi * real({$p}.f_in))
let found_in = {$p}.found_in

* with the offset switches open and the input switches closed, the amplifiers are as in phi2 and
* every slice gets the same differential input on its bottom plates. k1 and a1 are the ratios at
* 1 mhz of gate to bottom plate and output to gate of slice 2, k2 and a2 those of input to slice
* output and output to input of comparator 8, whose units all come from slice 2. tau1 and tau2
* come from the same gains.
alter @vphi1e1b[dc] = $&supply
alter @vphi1e2b[dc] = $&supply
alter @vlatchphi2[dc] = $&supply
ac dec 20 1meg 200g
set p = $curplot
let fe_bottom = (v(xfe.bp2a) + v(xfe.bp2b) - v(xfe.bn2a) - v(xfe.bn2b)) / 2
let fe_in = v(xfe.gp2) - v(xfe.gn2)
let fe_out = v(xfe.op2) - v(xfe.on2)
let s2_in = v(sp8) - v(sn8)
let s2_out = v(op8) - v(on8)
let shaping = mag(s2_out / fe_out)
let shaping = shaping / shaping[0]
let n = length(fe_out)
let m = mag(fe_out / fe_in)
let m = m / m[0]
let i = floor(mean(pos(m - sqrt(0.5))) * n + 0.5) - 1
let j = i + 1
let f_fe = frequency[i] * (frequency[j] / frequency[i]) ^ ((m[i] - sqrt(0.5)) / (m[i] - m[j]))
let found_fe = (m[i] ge sqrt(0.5)) & (m[j] lt sqrt(0.5))
let m = mag(s2_out / s2_in)
let m = m / m[0]
let i = floor(mean(pos(m - sqrt(0.5))) * n + 0.5) - 1
let j = i + 1
let f_s2 = frequency[i] * (frequency[j] / frequency[i]) ^ ((m[i] - sqrt(0.5)) / (m[i] - m[j]))
let found_s2 = (m[i] ge sqrt(0.5)) & (m[j] lt sqrt(0.5))
setplot const
let k1 = real({$p}.fe_in[0] / {$p}.fe_bottom[0])
let a1 = real({$p}.fe_out[0] / {$p}.fe_in[0])
let k2 = real({$p}.s2_in[0] / {$p}.fe_out[0])
let a2 = real({$p}.s2_out[0] / {$p}.s2_in[0])
let tau1_ps = 1e12 / (2 * pi * real({$p}.f_fe))
let tau2_ps = 1e12 / (2 * pi * real({$p}.f_s2))
let found_out = {$p}.found_fe & {$p}.found_s2
let shaping = {$p}.shaping
let k2_lone = real({$p}.v(noise_inp)[0] - {$p}.v(noise_inn)[0])
let a2_lone = real(({$p}.v(noise_outp)[0] - {$p}.v(noise_outn)[0]) / ({$p}.v(noise_inp)[0] - {$p}.v(noise_inn)[0]))

* noise is input-referred and differential, in uv. noise_slice_uv adds slice 2's noise stored in
* phi1 to its noise in phi2, and noise_comparator_uv does the same for the lone second stage,
* referred through its own k2 and a2 and then through k1 and a1.

* stored noise, over the whole sweep because it is sampled, holds the kt/c of the array and the
* amplifier's loop noise. the second stage stores about 40 ps later, before the front end has
* settled, and removes an uncertain part of slice 2's share, which is kept here in full.
alter @vphi1e1b[dc] = 0
alter @vphi1e2b[dc] = 0
alter @vlatchphi2[dc] = 0
let weight = 1 / k1
alter @estored[gain] = $&weight
noise v(stored) vinp dec 20 1meg 200g
set p = $curplot
setplot const
let slice_stored = 1e6 * {$p}.onoise_total
let weight = 1 / k2_lone
alter @enstored[gain] = $&weight
noise v(noise_stored) vnbp dec 20 1meg 200g
set p = $curplot
setplot const
let comparator_stored = 1e6 * {$p}.onoise_total / (k1 * a1)

* noise in phi2 counts from 158 mhz, 1 / (2 pi 1 ns), because the gates have floated about 1 ns at
* the strobe. slower noise has not yet moved them or leaves with the stored offset.
alter @vphi1[dc] = 0
alter @vphi2[dc] = $&supply
alter @vphi1e1b[dc] = $&supply
alter @vphi1e2b[dc] = $&supply
alter @vlatchphi2[dc] = $&supply

* slice 2's output, weighted by comparator 8's response up to the latch input
noise v(xfe.op2, xfe.on2) vinp dec 20 1meg 200g
setplot previous
let density = (onoise_spectrum * const.shaping) ^ 2
let f = real(frequency)
let n = length(density)
let last = n - 2
let segment = (density[1, n - 1] + density[0, last]) / 2 * (f[1, n - 1] - f[0, last])
let band = mean(segment * (f[0, last] gt 1.58e8)) * (n - 1)
set p = $curplot
setplot const
let slice_phi2 = 1e6 * sqrt({$p}.band) / (k1 * a1)
let same_grid = length(shaping) eq length({$p}.density)

* lone second stage at the latch input, and the share of its rppd loads
noise v(noise_outp, noise_outn) vnbp dec 20 1meg 200g 1
let loads = "onoise_total_n.xns2.xr1.nr1_body thermal noise" ^ 2 + "onoise_total_n.xns2.xr2.nr1_body thermal noise" ^ 2
let share = loads / onoise_total ^ 2
set q = $curplot
setplot previous
let density = onoise_spectrum ^ 2
let f = real(frequency)
let n = length(density)
let last = n - 2
let segment = (density[1, n - 1] + density[0, last]) / 2 * (f[1, n - 1] - f[0, last])
let band = mean(segment * (f[0, last] gt 1.58e8)) * (n - 1)
set p = $curplot
setplot const
let comparator_phi2 = 1e6 * sqrt({$p}.band) / (k2_lone * a2_lone * k1 * a1)
let s2_load_share = {$q}.share

let noise_slice_uv = sqrt(slice_stored ^ 2 + slice_phi2 ^ 2)
let noise_comparator_uv = sqrt(comparator_stored ^ 2 + comparator_phi2 ^ 2)

* share of the front end's rppd loads, offset switches open
alter @rloadsp[resistance] = 1e-3
alter @rloadsn[resistance] = 1e-3
alter @vloadscm[dc] = $&loads_cm
noise v(loads_outp, loads_outn) vdiff dec 5 1meg 200g 1
let loads = "onoise_total_n.xfeloads.xr1.nr1_body thermal noise" ^ 2 + "onoise_total_n.xfeloads.xr2.nr1_body thermal noise" ^ 2
let share = loads / onoise_total ^ 2
set p = $curplot
setplot const
let fe_load_share = {$p}.share

* transfers of slice 2 and comparator 8, offset switches open, inputs about their phi1 common mode
alter @rholdp2[resistance] = 1e12
alter @rholdn2[resistance] = 1e12
alter @rfep[resistance] = 1e-3
alter @rfen[resistance] = 1e-3
alter @vfecm[dc] = $&fe_cm
dc vdiff -0.3 0.3 0.005
let vin = v(xfe.gp2) - v(xfe.gn2)
let vout = v(xfe.op2) - v(xfe.on2)
setscale vin
wrdata fe_transfer.dat vout
let points = length(vout)
set p = $curplot
setplot const
let fe_points = {$p}.points

alter @rholdsp8[resistance] = 1e12
alter @rholdsn8[resistance] = 1e12
alter @rs2p[resistance] = 1e-3
alter @rs2n[resistance] = 1e-3
alter @vs2cm[dc] = $&s2_cm
dc vdiff -0.3 0.3 0.005
let vin = v(sp8) - v(sn8)
let vout = v(op8) - v(on8)
setscale vin
wrdata s2_transfer.dat vout
let points = length(vout)
set p = $curplot
setplot const
let s2_points = {$p}.points

print k1 a1 k2 a2 tau_in_ps tau1_ps tau2_ps noise_slice_uv noise_comparator_uv
echo "noise parts in uv: slice $&slice_stored stored and $&slice_phi2 in phi2, comparator $&comparator_stored stored and $&comparator_phi2 in phi2"

* the loads give a fifth of the output noise or more. far less means their noise is lost.
let valid = 0
let valid = found_in & found_out & same_grid & (fe_points eq 121) & (s2_points eq 121) & (fe_load_share gt 0.05) & (s2_load_share gt 0.05) & (k1 gt 0) & (k1 lt 1) & (k2 gt 0) & (k2 lt 1) & (a1 gt 1) & (a2 gt 1) & (tau_in_ps gt 0) & (tau1_ps gt 0) & (tau2_ps gt 0) & (slice_stored gt 0) & (slice_phi2 gt 0) & (comparator_stored gt 0) & (comparator_phi2 gt 0)
if valid
  print k1 a1 k2 a2 tau_in_ps tau1_ps tau2_ps noise_slice_uv noise_comparator_uv > amplifiers.txt
else
  echo "error: a figure is missing or out of range, amplifiers.txt not written"
  quit 1
end
.endc

.end
