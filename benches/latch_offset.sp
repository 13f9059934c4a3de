leoci_latch_offset: trip point of one latch from a staircase of 1 mv steps
.param vdd=1.2 vcm=0.96
.include ../cells/leoci_bias.spice
.include ../cells/leoci_clkgen.spice
.include ../cells/leoci_latch.spice
.include latch_bench.inc

* power-down released
vpd pdsrc 0 0

* inputs, a staircase of 1 mv differential steps from -24 to +24 mv, one a cycle, stepped at the
* start of phi2 and back to zero as phi1 starts, as the second stage gives them
vdiff dsrc 0 pwl(0 0
+ 19.05n 0 19.10n -0.01200 21.50n -0.01200 21.55n 0
+ 23.05n 0 23.10n -0.01150 25.50n -0.01150 25.55n 0
+ 27.05n 0 27.10n -0.01100 29.50n -0.01100 29.55n 0
+ 31.05n 0 31.10n -0.01050 33.50n -0.01050 33.55n 0
+ 35.05n 0 35.10n -0.01000 37.50n -0.01000 37.55n 0
+ 39.05n 0 39.10n -0.00950 41.50n -0.00950 41.55n 0
+ 43.05n 0 43.10n -0.00900 45.50n -0.00900 45.55n 0
+ 47.05n 0 47.10n -0.00850 49.50n -0.00850 49.55n 0
+ 51.05n 0 51.10n -0.00800 53.50n -0.00800 53.55n 0
+ 55.05n 0 55.10n -0.00750 57.50n -0.00750 57.55n 0
+ 59.05n 0 59.10n -0.00700 61.50n -0.00700 61.55n 0
+ 63.05n 0 63.10n -0.00650 65.50n -0.00650 65.55n 0
+ 67.05n 0 67.10n -0.00600 69.50n -0.00600 69.55n 0
+ 71.05n 0 71.10n -0.00550 73.50n -0.00550 73.55n 0
+ 75.05n 0 75.10n -0.00500 77.50n -0.00500 77.55n 0
+ 79.05n 0 79.10n -0.00450 81.50n -0.00450 81.55n 0
+ 83.05n 0 83.10n -0.00400 85.50n -0.00400 85.55n 0
+ 87.05n 0 87.10n -0.00350 89.50n -0.00350 89.55n 0
+ 91.05n 0 91.10n -0.00300 93.50n -0.00300 93.55n 0
+ 95.05n 0 95.10n -0.00250 97.50n -0.00250 97.55n 0
+ 99.05n 0 99.10n -0.00200 101.50n -0.00200 101.55n 0
+ 103.05n 0 103.10n -0.00150 105.50n -0.00150 105.55n 0
+ 107.05n 0 107.10n -0.00100 109.50n -0.00100 109.55n 0
+ 111.05n 0 111.10n -0.00050 113.50n -0.00050 113.55n 0
+ 115.05n 0 115.10n 0.00000 117.50n 0.00000 117.55n 0
+ 119.05n 0 119.10n 0.00050 121.50n 0.00050 121.55n 0
+ 123.05n 0 123.10n 0.00100 125.50n 0.00100 125.55n 0
+ 127.05n 0 127.10n 0.00150 129.50n 0.00150 129.55n 0
+ 131.05n 0 131.10n 0.00200 133.50n 0.00200 133.55n 0
+ 135.05n 0 135.10n 0.00250 137.50n 0.00250 137.55n 0
+ 139.05n 0 139.10n 0.00300 141.50n 0.00300 141.55n 0
+ 143.05n 0 143.10n 0.00350 145.50n 0.00350 145.55n 0
+ 147.05n 0 147.10n 0.00400 149.50n 0.00400 149.55n 0
+ 151.05n 0 151.10n 0.00450 153.50n 0.00450 153.55n 0
+ 155.05n 0 155.10n 0.00500 157.50n 0.00500 157.55n 0
+ 159.05n 0 159.10n 0.00550 161.50n 0.00550 161.55n 0
+ 163.05n 0 163.10n 0.00600 165.50n 0.00600 165.55n 0
+ 167.05n 0 167.10n 0.00650 169.50n 0.00650 169.55n 0
+ 171.05n 0 171.10n 0.00700 173.50n 0.00700 173.55n 0
+ 175.05n 0 175.10n 0.00750 177.50n 0.00750 177.55n 0
+ 179.05n 0 179.10n 0.00800 181.50n 0.00800 181.55n 0
+ 183.05n 0 183.10n 0.00850 185.50n 0.00850 185.55n 0
+ 187.05n 0 187.10n 0.00900 189.50n 0.00900 189.55n 0
+ 191.05n 0 191.10n 0.00950 193.50n 0.00950 193.55n 0
+ 195.05n 0 195.10n 0.01000 197.50n 0.01000 197.55n 0
+ 199.05n 0 199.10n 0.01050 201.50n 0.01050 201.55n 0
+ 203.05n 0 203.10n 0.01100 205.50n 0.01100 205.55n 0
+ 207.05n 0 207.10n 0.01150 209.50n 0.01150 209.55n 0
+ 211.05n 0 211.10n 0.01200 213.50n 0.01200 213.55n 0)
einp inp_src 0 vol='{vcm}+v(dsrc)'
einn inn_src 0 vol='{vcm}-v(dsrc)'
rinp inp_src inp 3.4k
rinn inn_src inn 3.4k

xdut vlatch 0 vbn inp inn phi2d strobe strobeb t leoci_latch
cload_t t 0 2f

.save v(t) v(dsrc)
.tran 20p 216n

.meas tran trip_v find v(dsrc) when v(t)='vdd/2' rise=last
.meas tran trip_mv param='trip_v*2e3'
.end
