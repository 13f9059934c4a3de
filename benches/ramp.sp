* leoci ramp: linearity ramp at 250 ms/s, rising at 1/8 lsb a conversion, falling on the grid shifted by 1/16 lsb
.include ../cells/leoci_analog.spice
.include leoci_bench.inc
.include leoci_logic.inc

* xspice devices drop trtol to 1 for the whole circuit; 7 was checked against a trtol 1, reltol 1e-4 run
.option xtrtol=7

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0
.param vlow=-0.4 vstep=0.00625 steps=128 lead=5

* ramp starts on a falling clk edge and turns a quarter period after a sample, so the
* falling pass samples halfway between the rising pass's inputs
.param tstart={tclk/2+25p+lead*tclk}
.param tturn={tstart+(steps+0.25)*tclk}
.param vturn={vlow+(steps+0.25)*vstep}
.param tend={tturn+(steps+0.75)*tclk}
.param vend={vlow-0.5*vstep}
.param tstop={tend+3*tclk}

VINP inp_src 0 pwl(0 {0.3+vlow/2} {tstart} {0.3+vlow/2} {tturn} {0.3+vturn/2} {tend} {0.3+vend/2} {tstop} {0.3+vend/2})
VINN inn_src 0 pwl(0 {0.3-vlow/2} {tstart} {0.3-vlow/2} {tturn} {0.3-vturn/2} {tend} {0.3-vend/2} {tstop} {0.3-vend/2})
VPD pd_src 0 0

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
wrdata ramp.dat vin clk d3 d2 d1 d0
.endc
