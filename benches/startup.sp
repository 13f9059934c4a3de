LEOCI bias generator start-up after power-down release and after a slow supply ramp

.param vdd=1.2

* the supply ramp stalls on its first steps with the default tolerance
.option reltol=1e-4
.include ../cells/leoci_bias.spice

* converter tails on VBN
.subckt tail_load VBN dprobe dtail
xprobe dprobe VBN 0 0 sg13_lv_nmos w=9.5u l=0.26u as=3.23p ad=3.23p ps=19.68u pd=19.68u
xfront dtail VBN 0 0 sg13_lv_nmos w=9.5u l=0.26u m=4 as=3.23p ad=3.23p ps=19.68u pd=19.68u
xsecond dtail VBN 0 0 sg13_lv_nmos w=4u l=0.26u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatch dtail VBN 0 0 sg13_lv_nmos w=1.25u l=0.26u m=15 as=0.425p ad=0.425p ps=3.18u pd=3.18u
cwire VBN 0 50f
.ends

* power-down release at 20 ns
vsup_a vdda_a 0 {vdd}
vpd_a pd_drive_a 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd_a pd_drive_a pd_a 50
xbias_a vdda_a 0 pd_a vbn_a leoci_bias
xload_a vbn_a dprobe_a dtail_a tail_load
vprobe_a dprobe_a 0 0.3
vtail_a dtail_a 0 0.3

* supply ramp over 10 us with PD low
vsup_b vdda_b 0 pwl(0 0 10u {vdd})
vpd_b pd_drive_b 0 0
rpd_b pd_drive_b pd_b 50
xbias_b vdda_b 0 pd_b vbn_b leoci_bias
xload_b vbn_b dprobe_b dtail_b tail_load
vprobe_b dprobe_b 0 0.3
vtail_b dtail_b 0 0.3

.save i(vsup_a) i(vprobe_a) i(vprobe_b)

.control
* settling time is the last exit from the 2% band, interpolated between samples
* a tail below 20 uA means the bias never started, so the whole window is reported
tran 10p 100n 0 20p
let itail = -i(vprobe_a)
let n = length(itail)
let idx = vector(n)
let final = itail[n-1]
let band = 0.02*final
let err = abs(itail - final)
let k = vecmax(idx*(err gt band))
let settle = time[n-1] - 20.025n
if final gt 20u
  if k lt n - 1
    let settle = time[k] + (time[k+1] - time[k])*(err[k] - band)/(err[k] - err[k+1]) - 20.025n
  end
end
let charge = integ(-i(vsup_a))
let kpd = vecmax(idx*(time lt 19e-9))
let ipd = charge[kpd]/time[kpd]
set settle_release = "$&settle"
set bias_release = "$&final"
set supply_pd = "$&ipd"

* the ramp passes 95% of vdd at 9.5 us
tran 100p 10.2u 0 1n
let itail = -i(vprobe_b)
let n = length(itail)
let idx = vector(n)
let final = itail[n-1]
let band = 0.02*final
let err = abs(itail - final)
let k = vecmax(idx*(err gt band))
let settle = time[n-1] - 9.5u
if final gt 20u
  if k lt n - 1
    let settle = time[k] + (time[k+1] - time[k])*(err[k] - band)/(err[k] - err[k+1]) - 9.5u
  end
end

let settle_release = $settle_release
let settle_ns = 0.5e9*(settle + settle_release + abs(settle - settle_release))
let bias_ua = 1e6*$bias_release
let pd_current_na = 1e9*$supply_pd
print settle_ns bias_ua pd_current_na
.endc

.end
