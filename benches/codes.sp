* leoci codes: slow differential ramp, 4 conversions per lsb
.include ../cells/leoci_analog.spice
.include leoci_bench.inc
.include leoci_logic.inc

* trtol back to 7, as in the ramp
.option xtrtol=7

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0
.param vstart=-0.45 vstop=0.45 tstart=20n
.param tramp={(vstop-vstart)/0.0125*tclk}
.param tstop={tstart+tramp+4*tclk}

VINP inp_src 0 pwl(0 {0.3+vstart/2} {tstart} {0.3+vstart/2} {tstart+tramp} {0.3+vstop/2} {tstop} {0.3+vstop/2})
VINN inn_src 0 pwl(0 {0.3-vstart/2} {tstart} {0.3-vstart/2} {tstart+tramp} {0.3-vstop/2} {tstop} {0.3-vstop/2})
VPD pd_src 0 0

.save v(inp_src) v(inn_src) v(clk) v(d3) v(d2) v(d1) v(d0)
.save v(vdda) v(xdut.phi1e1b) v(xdut.phi1e2b) v(xdut.phi1) v(xdut.phi2) v(xdut.strobe)
.tran 100p {tstop}

.control
run
let vin = v(inp_src) - v(inn_src)
let clk = v(clk)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata codes.dat vin clk d3 d2 d1 d0

* clock phases, tenth cycle
let vhalf = v(vdda)[0] / 2
meas tran e1_e2 trig v(xdut.phi1e1b) val=$&vhalf rise=10 targ v(xdut.phi1e2b) val=$&vhalf rise=10
meas tran e2_phi1 trig v(xdut.phi1e2b) val=$&vhalf rise=10 targ v(xdut.phi1) val=$&vhalf fall=10
meas tran gap_12 trig v(xdut.phi1) val=$&vhalf fall=10 targ v(xdut.phi2) val=$&vhalf rise=10
meas tran gap_21 trig v(xdut.phi2) val=$&vhalf fall=10 targ v(xdut.phi1) val=$&vhalf rise=10
meas tran strobe_delay trig v(xdut.phi2) val=$&vhalf rise=10 targ v(xdut.strobe) val=$&vhalf rise=10
let e1_e2_ps = e1_e2 * 1e12
let e2_phi1_ps = e2_phi1 * 1e12
let nonoverlap_12_ps = gap_12 * 1e12
let nonoverlap_21_ps = gap_21 * 1e12
let strobe_delay_ps = strobe_delay * 1e12
print e1_e2_ps e2_phi1_ps nonoverlap_12_ps nonoverlap_21_ps strobe_delay_ps
.endc
