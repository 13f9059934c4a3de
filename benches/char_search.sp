* leoci comparator search: each comparator's trip point bisected in the converter, all fifteen side by side
.include ../cells/leoci_analog.spice
.include leoci_bench.inc

.param vdd=1.2 vddd=1.2 tclk=4n clklow=0
.param lead=5 span=0.064 vlead=-0.45

* a round gives each comparator one conversion, in the order 1, 3, .. 15, 14, .. 2, so that the input
* never jumps by more than two levels. inputs step 1 ns into phi2, after the input switches have opened.
.param tfirst={tclk/2+1n+lead*tclk}
.param tround={15*tclk}
.param tstop={tfirst+7*tround+3n}

* slot windows, one per comparator, and the lead before them
VLEAD wl 0 pwl(0 1 {tfirst-0.05n} 1 {tfirst+0.05n} 0)
VW1 w1 0 pulse(0 1 {tfirst+0*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW2 w2 0 pulse(0 1 {tfirst+14*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW3 w3 0 pulse(0 1 {tfirst+1*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW4 w4 0 pulse(0 1 {tfirst+13*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW5 w5 0 pulse(0 1 {tfirst+2*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW6 w6 0 pulse(0 1 {tfirst+12*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW7 w7 0 pulse(0 1 {tfirst+3*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW8 w8 0 pulse(0 1 {tfirst+11*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW9 w9 0 pulse(0 1 {tfirst+4*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW10 w10 0 pulse(0 1 {tfirst+10*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW11 w11 0 pulse(0 1 {tfirst+5*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW12 w12 0 pulse(0 1 {tfirst+9*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW13 w13 0 pulse(0 1 {tfirst+6*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW14 w14 0 pulse(0 1 {tfirst+8*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})
VW15 w15 0 pulse(0 1 {tfirst+7*tclk-0.05n} 0.1n 0.1n {tclk-0.1n} {tround})

* input, each comparator at its ideal level plus its own search offset
BVD vd 0 v=v(wl)*{vlead}
+ +v(w1)*(-0.35+v(d1))
+ +v(w2)*(-0.30+v(d2))
+ +v(w3)*(-0.25+v(d3))
+ +v(w4)*(-0.20+v(d4))
+ +v(w5)*(-0.15+v(d5))
+ +v(w6)*(-0.10+v(d6))
+ +v(w7)*(-0.05+v(d7))
+ +v(w8)*(0.00+v(d8))
+ +v(w9)*(0.05+v(d9))
+ +v(w10)*(0.10+v(d10))
+ +v(w11)*(0.15+v(d11))
+ +v(w12)*(0.20+v(d12))
+ +v(w13)*(0.25+v(d13))
+ +v(w14)*(0.30+v(d14))
+ +v(w15)*(0.35+v(d15))
BINP inp_src 0 v=0.3+v(vd)/2
BINN inn_src 0 v=0.3-v(vd)/2
VPD pd_src 0 0

* polarity of each comparator, taken in the last lead conversion, where the input lies below every level
VWP wp 0 pulse(0 1 {tfirst+1.5n} 0.1n 0.1n 1.9n 1)
BP1 0 p1 i=10m*v(wp)*(v(t0)-v(p1))
CP1 p1 0 1p
RP1 p1 0 1e12
BP2 0 p2 i=10m*v(wp)*(v(t1)-v(p2))
CP2 p2 0 1p
RP2 p2 0 1e12
BP3 0 p3 i=10m*v(wp)*(v(t2)-v(p3))
CP3 p3 0 1p
RP3 p3 0 1e12
BP4 0 p4 i=10m*v(wp)*(v(t3)-v(p4))
CP4 p4 0 1p
RP4 p4 0 1e12
BP5 0 p5 i=10m*v(wp)*(v(t4)-v(p5))
CP5 p5 0 1p
RP5 p5 0 1e12
BP6 0 p6 i=10m*v(wp)*(v(t5)-v(p6))
CP6 p6 0 1p
RP6 p6 0 1e12
BP7 0 p7 i=10m*v(wp)*(v(t6)-v(p7))
CP7 p7 0 1p
RP7 p7 0 1e12
BP8 0 p8 i=10m*v(wp)*(v(t7)-v(p8))
CP8 p8 0 1p
RP8 p8 0 1e12
BP9 0 p9 i=10m*v(wp)*(v(t8)-v(p9))
CP9 p9 0 1p
RP9 p9 0 1e12
BP10 0 p10 i=10m*v(wp)*(v(t9)-v(p10))
CP10 p10 0 1p
RP10 p10 0 1e12
BP11 0 p11 i=10m*v(wp)*(v(t10)-v(p11))
CP11 p11 0 1p
RP11 p11 0 1e12
BP12 0 p12 i=10m*v(wp)*(v(t11)-v(p12))
CP12 p12 0 1p
RP12 p12 0 1e12
BP13 0 p13 i=10m*v(wp)*(v(t12)-v(p13))
CP13 p13 0 1p
RP13 p13 0 1e12
BP14 0 p14 i=10m*v(wp)*(v(t13)-v(p14))
CP14 p14 0 1p
RP14 p14 0 1e12
BP15 0 p15 i=10m*v(wp)*(v(t14)-v(p15))
CP15 p15 0 1p
RP15 p15 0 1e12

* bisection
* 2 ns after its decision each comparator moves its own offset by the round's step, down when it
* decided high and up when low, the other way round for a comparator of falling slope. each offset
* is a capacitor charged for 2 ns by a current of step times 1 pf over 2 ns. the step halves between
* the last update of a round and the first of the next.
VSTEP step 0 pwl(0 {span/2}
+ {tfirst+1*tround+4.5n} {span/2} {tfirst+1*tround+4.6n} {span/4}
+ {tfirst+2*tround+4.5n} {span/4} {tfirst+2*tround+4.6n} {span/8}
+ {tfirst+3*tround+4.5n} {span/8} {tfirst+3*tround+4.6n} {span/16}
+ {tfirst+4*tround+4.5n} {span/16} {tfirst+4*tround+4.6n} {span/32}
+ {tfirst+5*tround+4.5n} {span/32} {tfirst+5*tround+4.6n} {span/64}
+ {tfirst+6*tround+4.5n} {span/64} {tfirst+6*tround+4.6n} {span/128}
+ )
VU1 u1 0 pulse(0 1 {tfirst+0*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU1 0 d1 i=0.5m*v(step)*v(u1)*tanh(20*({vdd}/2-v(t0)))*(1-2*v(p1)/{vdd})
CD1 d1 0 1p
RD1 d1 0 1e12
VU2 u2 0 pulse(0 1 {tfirst+14*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU2 0 d2 i=0.5m*v(step)*v(u2)*tanh(20*({vdd}/2-v(t1)))*(1-2*v(p2)/{vdd})
CD2 d2 0 1p
RD2 d2 0 1e12
VU3 u3 0 pulse(0 1 {tfirst+1*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU3 0 d3 i=0.5m*v(step)*v(u3)*tanh(20*({vdd}/2-v(t2)))*(1-2*v(p3)/{vdd})
CD3 d3 0 1p
RD3 d3 0 1e12
VU4 u4 0 pulse(0 1 {tfirst+13*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU4 0 d4 i=0.5m*v(step)*v(u4)*tanh(20*({vdd}/2-v(t3)))*(1-2*v(p4)/{vdd})
CD4 d4 0 1p
RD4 d4 0 1e12
VU5 u5 0 pulse(0 1 {tfirst+2*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU5 0 d5 i=0.5m*v(step)*v(u5)*tanh(20*({vdd}/2-v(t4)))*(1-2*v(p5)/{vdd})
CD5 d5 0 1p
RD5 d5 0 1e12
VU6 u6 0 pulse(0 1 {tfirst+12*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU6 0 d6 i=0.5m*v(step)*v(u6)*tanh(20*({vdd}/2-v(t5)))*(1-2*v(p6)/{vdd})
CD6 d6 0 1p
RD6 d6 0 1e12
VU7 u7 0 pulse(0 1 {tfirst+3*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU7 0 d7 i=0.5m*v(step)*v(u7)*tanh(20*({vdd}/2-v(t6)))*(1-2*v(p7)/{vdd})
CD7 d7 0 1p
RD7 d7 0 1e12
VU8 u8 0 pulse(0 1 {tfirst+11*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU8 0 d8 i=0.5m*v(step)*v(u8)*tanh(20*({vdd}/2-v(t7)))*(1-2*v(p8)/{vdd})
CD8 d8 0 1p
RD8 d8 0 1e12
VU9 u9 0 pulse(0 1 {tfirst+4*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU9 0 d9 i=0.5m*v(step)*v(u9)*tanh(20*({vdd}/2-v(t8)))*(1-2*v(p9)/{vdd})
CD9 d9 0 1p
RD9 d9 0 1e12
VU10 u10 0 pulse(0 1 {tfirst+10*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU10 0 d10 i=0.5m*v(step)*v(u10)*tanh(20*({vdd}/2-v(t9)))*(1-2*v(p10)/{vdd})
CD10 d10 0 1p
RD10 d10 0 1e12
VU11 u11 0 pulse(0 1 {tfirst+5*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU11 0 d11 i=0.5m*v(step)*v(u11)*tanh(20*({vdd}/2-v(t10)))*(1-2*v(p11)/{vdd})
CD11 d11 0 1p
RD11 d11 0 1e12
VU12 u12 0 pulse(0 1 {tfirst+9*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU12 0 d12 i=0.5m*v(step)*v(u12)*tanh(20*({vdd}/2-v(t11)))*(1-2*v(p12)/{vdd})
CD12 d12 0 1p
RD12 d12 0 1e12
VU13 u13 0 pulse(0 1 {tfirst+6*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU13 0 d13 i=0.5m*v(step)*v(u13)*tanh(20*({vdd}/2-v(t12)))*(1-2*v(p13)/{vdd})
CD13 d13 0 1p
RD13 d13 0 1e12
VU14 u14 0 pulse(0 1 {tfirst+8*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU14 0 d14 i=0.5m*v(step)*v(u14)*tanh(20*({vdd}/2-v(t13)))*(1-2*v(p14)/{vdd})
CD14 d14 0 1p
RD14 d14 0 1e12
VU15 u15 0 pulse(0 1 {tfirst+7*tclk+5.45n} 0.1n 0.1n 1.9n {tround})
BU15 0 d15 i=0.5m*v(step)*v(u15)*tanh(20*({vdd}/2-v(t14)))*(1-2*v(p15)/{vdd})
CD15 d15 0 1p
RD15 d15 0 1e12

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
.tran 200p {tstop}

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
wrdata search.dat vin clk clkd phi1 strobe cm8 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
