* leoci power: analog supply power at 250 ms/s with a full-scale sine
.include ../cells/leoci_analog.spice
.include leoci_bench.inc
.include leoci_logic.inc

* trtol back to 7, as in the ramp
.option xtrtol=7

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0 fin={13/64/tclk}

VINP inp_src 0 sin(0.3 0.2 {fin})
VINN inn_src 0 sin(0.3 -0.2 {fin})
VPD pd_src 0 0

.save i(vdda)
.tran 100p 200n
.meas tran analog_current avg i(vdda) from=40n to=200n
.meas tran analog_power_mw param='-analog_current*vdd*1e3'
.end
