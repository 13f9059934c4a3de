* leoci wakeup: power-down release to the right code, input moved during power-down
.include ../cells/leoci_analog.spice
.include leoci_bench.inc
.include leoci_logic.inc

* trtol back to 7, as in the ramp
.option xtrtol=7

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0
.param vfar=-0.275 vtarget=0.075 tdown=50n trelease=110n tstop=170n

* far from the target until power-down, then mid-step of code 9 while powered down
VINP inp_src 0 pwl(0 {0.3+vfar/2} {tdown+10n} {0.3+vfar/2} {tdown+11n} {0.3+vtarget/2})
VINN inn_src 0 pwl(0 {0.3-vfar/2} {tdown+10n} {0.3-vfar/2} {tdown+11n} {0.3-vtarget/2})
VPD pd_src 0 pwl(0 0 {tdown} 0 {tdown+50p} {vddd} {trelease} {vddd} {trelease+50p} 0)

.save v(inp_src) v(inn_src) v(clk) v(d3) v(d2) v(d1) v(d0)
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
wrdata wakeup.dat vin clk d3 d2 d1 d0
.endc
