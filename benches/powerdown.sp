* leoci powerdown: analog supply current in power-down with the clock running
.include ../cells/leoci_analog.spice
.include leoci_bench.inc
.include leoci_logic.inc

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0

VINP inp_src 0 0.3
VINN inn_src 0 0.3
VPD pd_src 0 {vddd}

.save i(vdda) v(clk)
.tran 100p 60n
.meas tran analog_current avg i(vdda) from=20n to=60n
.meas tran analog_current_ua param='-analog_current*1e6'
.meas tran clock_swing pp v(clk) from=20n to=60n
.end
