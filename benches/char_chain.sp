* leoci chain characterisation: second-stage outputs at the strobe for inputs at every mid-step
.include ../cells/leoci_analog.spice
.include leoci_bench.inc

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0
.param lead=5 repeats=1

* sixteen mid-step inputs, -375 to +375 mv, each held for repeats conversions and stepped 1 ns into
* phi2, after the input switches have opened
.param tfirst={tclk/2+1n+lead*tclk}
.param thold={repeats*tclk}
.param tstop={tfirst+16*thold+tclk}

VINP inp_src 0 pwl(0 {0.3-0.1875} {tfirst} {0.3-0.1875}
+ {tfirst+0.1n} {0.3-0.1625} {tfirst+thold} {0.3-0.1625} {tfirst+thold+0.1n} {0.3-0.1375}
+ {tfirst+2*thold} {0.3-0.1375} {tfirst+2*thold+0.1n} {0.3-0.1125} {tfirst+3*thold} {0.3-0.1125}
+ {tfirst+3*thold+0.1n} {0.3-0.0875} {tfirst+4*thold} {0.3-0.0875} {tfirst+4*thold+0.1n} {0.3-0.0625}
+ {tfirst+5*thold} {0.3-0.0625} {tfirst+5*thold+0.1n} {0.3-0.0375} {tfirst+6*thold} {0.3-0.0375}
+ {tfirst+6*thold+0.1n} {0.3-0.0125} {tfirst+7*thold} {0.3-0.0125} {tfirst+7*thold+0.1n} {0.3+0.0125}
+ {tfirst+8*thold} {0.3+0.0125} {tfirst+8*thold+0.1n} {0.3+0.0375} {tfirst+9*thold} {0.3+0.0375}
+ {tfirst+9*thold+0.1n} {0.3+0.0625} {tfirst+10*thold} {0.3+0.0625} {tfirst+10*thold+0.1n} {0.3+0.0875}
+ {tfirst+11*thold} {0.3+0.0875} {tfirst+11*thold+0.1n} {0.3+0.1125} {tfirst+12*thold} {0.3+0.1125}
+ {tfirst+12*thold+0.1n} {0.3+0.1375} {tfirst+13*thold} {0.3+0.1375} {tfirst+13*thold+0.1n} {0.3+0.1625}
+ {tfirst+14*thold} {0.3+0.1625} {tfirst+14*thold+0.1n} {0.3+0.1875} {tstop} {0.3+0.1875})
BINN inn_src 0 v=0.6-v(inp_src)
VPD pd_src 0 0

* latch outputs drive the encoder's inputs in the converter
CT0 t0 0 2f
CT1 t1 0 2f
CT2 t2 0 2f
CT3 t3 0 2f
CT4 t4 0 2f
CT5 t5 0 2f
CT6 t6 0 2f
CT7 t7 0 2f
CT8 t8 0 2f
CT9 t9 0 2f
CT10 t10 0 2f
CT11 t11 0 2f
CT12 t12 0 2f
CT13 t13 0 2f
CT14 t14 0 2f
CCLKD clkd 0 20f

.save v(inp_src) v(inn_src) v(clk) v(clkd) v(xdut.phi1) v(xdut.strobe)
.save v(xdut.op1) v(xdut.op2) v(xdut.op3) v(xdut.op4) v(xdut.op5) v(xdut.op6) v(xdut.op7) v(xdut.op8)
.save v(xdut.op9) v(xdut.op10) v(xdut.op11) v(xdut.op12) v(xdut.op13) v(xdut.op14) v(xdut.op15)
.save v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8)
.save v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
.tran 50p {tstop}

.control
set num_threads=1
run
let vin = v(inp_src) - v(inn_src)
let clk = v(clk)
let clkd = v(clkd)
let phi1 = v(xdut.phi1)
let strobe = v(xdut.strobe)
let z1 = v(xdut.on1) - v(xdut.op1)
let z2 = v(xdut.on2) - v(xdut.op2)
let z3 = v(xdut.on3) - v(xdut.op3)
let z4 = v(xdut.on4) - v(xdut.op4)
let z5 = v(xdut.on5) - v(xdut.op5)
let z6 = v(xdut.on6) - v(xdut.op6)
let z7 = v(xdut.on7) - v(xdut.op7)
let z8 = v(xdut.on8) - v(xdut.op8)
let z9 = v(xdut.on9) - v(xdut.op9)
let z10 = v(xdut.on10) - v(xdut.op10)
let z11 = v(xdut.on11) - v(xdut.op11)
let z12 = v(xdut.on12) - v(xdut.op12)
let z13 = v(xdut.on13) - v(xdut.op13)
let z14 = v(xdut.on14) - v(xdut.op14)
let z15 = v(xdut.on15) - v(xdut.op15)
let cm8 = (v(xdut.on8) + v(xdut.op8)) / 2
let q1 = v(t0)
let q2 = v(t1)
let q3 = v(t2)
let q4 = v(t3)
let q5 = v(t4)
let q6 = v(t5)
let q7 = v(t6)
let q8 = v(t7)
let q9 = v(t8)
let q10 = v(t9)
let q11 = v(t10)
let q12 = v(t11)
let q13 = v(t12)
let q14 = v(t13)
let q15 = v(t14)
set wr_singlescale
set wr_vecnames
wrdata chain.dat vin clk clkd phi1 strobe cm8 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
