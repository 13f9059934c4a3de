leoci_latch block bench
.param vdd=1.2 vcm=0.85
.include ../cells/leoci_bias.spice
.include ../cells/leoci_clkgen.spice
.include ../cells/leoci_latch.spice
.include latch_bench.inc

* power-down, asserted inside phi1 after the last conversion
vpd pdsrc 0 pwl(0 0 273.50n 0 273.55n {vdd})

* inputs, stepped at the start of phi2 and back to zero as phi1 starts, as the second stage gives them
* each cycle: four settling, twelve of the memory sequence, the staircase up and down, six idle
vdiff dsrc 0 pwl(0 0 3.05n 0 3.10n 0.02 5.55n 0.02 5.60n 0
+ 7.05n 0 7.10n 0.02 9.55n 0.02 9.60n 0 11.05n 0 11.10n 0.02
+ 13.55n 0.02 13.60n 0 15.05n 0 15.10n 0.02 17.55n 0.02 17.60n 0
+ 19.05n 0 19.10n 0.02 21.55n 0.02 21.60n 0 23.05n 0 23.10n -0.0005
+ 25.55n -0.0005 25.60n 0 27.05n 0 27.10n 0.02 29.55n 0.02 29.60n 0
+ 31.05n 0 31.10n -0.0005 33.55n -0.0005 33.60n 0 35.05n 0 35.10n 0.02
+ 37.55n 0.02 37.60n 0 39.05n 0 39.10n -0.0005 41.55n -0.0005 41.60n 0
+ 43.05n 0 43.10n -0.02 45.55n -0.02 45.60n 0 47.05n 0 47.10n 0.0005
+ 49.55n 0.0005 49.60n 0 51.05n 0 51.10n -0.02 53.55n -0.02 53.60n 0
+ 55.05n 0 55.10n 0.0005 57.55n 0.0005 57.60n 0 59.05n 0 59.10n -0.02
+ 61.55n -0.02 61.60n 0 63.05n 0 63.10n 0.0005 65.55n 0.0005 65.60n 0
+ 67.05n 0 67.10n -0.006 69.55n -0.006 69.60n 0 71.05n 0 71.10n -0.0055
+ 73.55n -0.0055 73.60n 0 75.05n 0 75.10n -0.005 77.55n -0.005 77.60n 0
+ 79.05n 0 79.10n -0.0045 81.55n -0.0045 81.60n 0 83.05n 0 83.10n -0.004
+ 85.55n -0.004 85.60n 0 87.05n 0 87.10n -0.0035 89.55n -0.0035 89.60n 0
+ 91.05n 0 91.10n -0.003 93.55n -0.003 93.60n 0 95.05n 0 95.10n -0.0025
+ 97.55n -0.0025 97.60n 0 99.05n 0 99.10n -0.002 101.55n -0.002 101.60n 0
+ 103.05n 0 103.10n -0.0015 105.55n -0.0015 105.60n 0 107.05n 0 107.10n -0.001
+ 109.55n -0.001 109.60n 0 111.05n 0 111.10n -0.0005 113.55n -0.0005 113.60n 0
+ 115.05n 0 115.10n 0 117.55n 0 117.60n 0 119.05n 0 119.10n 0.0005
+ 121.55n 0.0005 121.60n 0 123.05n 0 123.10n 0.001 125.55n 0.001 125.60n 0
+ 127.05n 0 127.10n 0.0015 129.55n 0.0015 129.60n 0 131.05n 0 131.10n 0.002
+ 133.55n 0.002 133.60n 0 135.05n 0 135.10n 0.0025 137.55n 0.0025 137.60n 0
+ 139.05n 0 139.10n 0.003 141.55n 0.003 141.60n 0 143.05n 0 143.10n 0.0035
+ 145.55n 0.0035 145.60n 0 147.05n 0 147.10n 0.004 149.55n 0.004 149.60n 0
+ 151.05n 0 151.10n 0.0045 153.55n 0.0045 153.60n 0 155.05n 0 155.10n 0.005
+ 157.55n 0.005 157.60n 0 159.05n 0 159.10n 0.0055 161.55n 0.0055 161.60n 0
+ 163.05n 0 163.10n 0.006 165.55n 0.006 165.60n 0 167.05n 0 167.10n 0.006
+ 169.55n 0.006 169.60n 0 171.05n 0 171.10n 0.0055 173.55n 0.0055 173.60n 0
+ 175.05n 0 175.10n 0.005 177.55n 0.005 177.60n 0 179.05n 0 179.10n 0.0045
+ 181.55n 0.0045 181.60n 0 183.05n 0 183.10n 0.004 185.55n 0.004 185.60n 0
+ 187.05n 0 187.10n 0.0035 189.55n 0.0035 189.60n 0 191.05n 0 191.10n 0.003
+ 193.55n 0.003 193.60n 0 195.05n 0 195.10n 0.0025 197.55n 0.0025 197.60n 0
+ 199.05n 0 199.10n 0.002 201.55n 0.002 201.60n 0 203.05n 0 203.10n 0.0015
+ 205.55n 0.0015 205.60n 0 207.05n 0 207.10n 0.001 209.55n 0.001 209.60n 0
+ 211.05n 0 211.10n 0.0005 213.55n 0.0005 213.60n 0 215.05n 0 215.10n 0
+ 217.55n 0 217.60n 0 219.05n 0 219.10n -0.0005 221.55n -0.0005 221.60n 0
+ 223.05n 0 223.10n -0.001 225.55n -0.001 225.60n 0 227.05n 0 227.10n -0.0015
+ 229.55n -0.0015 229.60n 0 231.05n 0 231.10n -0.002 233.55n -0.002 233.60n 0
+ 235.05n 0 235.10n -0.0025 237.55n -0.0025 237.60n 0 239.05n 0 239.10n -0.003
+ 241.55n -0.003 241.60n 0 243.05n 0 243.10n -0.0035 245.55n -0.0035 245.60n 0
+ 247.05n 0 247.10n -0.004 249.55n -0.004 249.60n 0 251.05n 0 251.10n -0.0045
+ 253.55n -0.0045 253.60n 0 255.05n 0 255.10n -0.005 257.55n -0.005 257.60n 0
+ 259.05n 0 259.10n -0.0055 261.55n -0.0055 261.60n 0 263.05n 0 263.10n -0.006
+ 265.55n -0.006 265.60n 0 267.05n 0 267.10n 0 269.55n 0 269.60n 0
+ 271.05n 0 271.10n 0 273.55n 0 273.60n 0 275.05n 0 275.10n 0
+ 277.55n 0 277.60n 0 279.05n 0 279.10n 0 281.55n 0 281.60n 0
+ 283.05n 0 283.10n 0 285.55n 0 285.60n 0 287.05n 0 287.10n 0
+ 289.55n 0 289.60n 0)
einp inp_src 0 vol='{vcm}+v(dsrc)'
einn inn_src 0 vol='{vcm}-v(dsrc)'
rinp inp_src inp 3.4k
rinn inn_src inn 3.4k

xdut vlatch 0 vbn inp inn phi2d strobe strobeb t leoci_latch
cload_t t 0 2f

.save v(clk) v(pd) v(phi2) v(strobe) v(t) v(dsrc) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(xdut.ap) v(xdut.an) i(vlatch)
.tran 5p 289.5n

* decisions of the memory sequence, 1 ns before and 0.5 ns after the capturing clock edge
.meas tran t4s_v find v(t) at=22.0n
.meas tran t4h_v find v(t) at=23.5n
.meas tran t5s_v find v(t) at=26.0n
.meas tran t5h_v find v(t) at=27.5n
.meas tran t6s_v find v(t) at=30.0n
.meas tran t6h_v find v(t) at=31.5n
.meas tran t7s_v find v(t) at=34.0n
.meas tran t7h_v find v(t) at=35.5n
.meas tran t8s_v find v(t) at=38.0n
.meas tran t8h_v find v(t) at=39.5n
.meas tran t9s_v find v(t) at=42.0n
.meas tran t9h_v find v(t) at=43.5n
.meas tran t10s_v find v(t) at=46.0n
.meas tran t10h_v find v(t) at=47.5n
.meas tran t11s_v find v(t) at=50.0n
.meas tran t11h_v find v(t) at=51.5n
.meas tran t12s_v find v(t) at=54.0n
.meas tran t12h_v find v(t) at=55.5n
.meas tran t13s_v find v(t) at=58.0n
.meas tran t13h_v find v(t) at=59.5n
.meas tran t14s_v find v(t) at=62.0n
.meas tran t14h_v find v(t) at=63.5n
.meas tran t15s_v find v(t) at=66.0n
.meas tran t15h_v find v(t) at=67.5n

* strobe to t, 1 mv after 40 mv of the other sign and 40 mv after 1 mv
.meas tran fall_1mv_s trig v(strobe) val='vdd/2' rise=1 td=23n targ v(t) val='vdd/2' fall=1 td=23n
.meas tran rise_1mv_s trig v(strobe) val='vdd/2' rise=1 td=47n targ v(t) val='vdd/2' rise=1 td=47n
.meas tran rise_40mv_s trig v(strobe) val='vdd/2' rise=1 td=27n targ v(t) val='vdd/2' rise=1 td=27n

* trip points of the staircase, up and down
.meas tran trip_up_v find v(dsrc) when v(t)='vdd/2' rise=1 td=71n
.meas tran trip_down_v find v(dsrc) when v(t)='vdd/2' fall=1 td=171n

* supply current, running and in power-down
.meas tran irun_a avg i(vlatch) from=67n to=267n
.meas tran ipd_a avg i(vlatch) from=279.5n to=289.5n

.meas tran memory_errors param='(t4s_v < vdd/2) + (t4h_v < vdd/2) + (t5s_v > vdd/2) + (t5h_v > vdd/2) + (t6s_v < vdd/2) + (t6h_v < vdd/2) + (t7s_v > vdd/2) + (t7h_v > vdd/2)
+ + (t8s_v < vdd/2) + (t8h_v < vdd/2) + (t9s_v > vdd/2) + (t9h_v > vdd/2) + (t10s_v > vdd/2) + (t10h_v > vdd/2) + (t11s_v < vdd/2) + (t11h_v < vdd/2)
+ + (t12s_v > vdd/2) + (t12h_v > vdd/2) + (t13s_v < vdd/2) + (t13h_v < vdd/2) + (t14s_v > vdd/2) + (t14h_v > vdd/2) + (t15s_v < vdd/2) + (t15h_v < vdd/2)
+ '
.meas tran delay_fall_1mv_ps param='fall_1mv_s*1e12'
.meas tran delay_rise_1mv_ps param='rise_1mv_s*1e12'
.meas tran delay_rise_40mv_ps param='rise_40mv_s*1e12'
.meas tran trip_mv param='(trip_up_v+trip_down_v)*1e3'
.meas tran hysteresis_mv param='(trip_up_v-trip_down_v)*2e3-1'
.meas tran latch_current_ua param='-irun_a*1e6'
.meas tran pd_current_na param='-ipd_a*1e9'

.end
