* leoci latch characterisation: trip points of fifteen latches from one staircase of 4 mv steps
.include ../cells/leoci_bias.spice
.include ../cells/leoci_clkgen.spice
.include ../cells/leoci_latch.spice
.include latch_bench.inc

.param vdd=1.2 vcm=0.96
.param tfirst=19n vfirst=-0.064 vstep=0.004 steps=33
.param tstop={tfirst+(steps+1)*4n}

* power-down until 2 ns, which gives the operating point every node at a rail
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* the second stage drives the latch only in phi2 and rests near zero in phi1, so the staircase
* is gated to phi2; its steps fall where the gate is low
vgate gate 0 pulse(0 1 {tfirst+0.05n} 50p 50p 1.8n 4n)
bstair vd 0 v=v(gate)*({vfirst}+{vstep}*floor((time-{tfirst})/4n))
einp inp_src 0 vol='{vcm}+v(vd)/2'
einn inn_src 0 vol='{vcm}-v(vd)/2'

* second-stage output resistance, rppd load of leoci_s2_amp
rinp1 inp_src inp1 3.4k
rinn1 inn_src inn1 3.4k
rinp2 inp_src inp2 3.4k
rinn2 inn_src inn2 3.4k
rinp3 inp_src inp3 3.4k
rinn3 inn_src inn3 3.4k
rinp4 inp_src inp4 3.4k
rinn4 inn_src inn4 3.4k
rinp5 inp_src inp5 3.4k
rinn5 inn_src inn5 3.4k
rinp6 inp_src inp6 3.4k
rinn6 inn_src inn6 3.4k
rinp7 inp_src inp7 3.4k
rinn7 inn_src inn7 3.4k
rinp8 inp_src inp8 3.4k
rinn8 inn_src inn8 3.4k
rinp9 inp_src inp9 3.4k
rinn9 inn_src inn9 3.4k
rinp10 inp_src inp10 3.4k
rinn10 inn_src inn10 3.4k
rinp11 inp_src inp11 3.4k
rinn11 inn_src inn11 3.4k
rinp12 inp_src inp12 3.4k
rinn12 inn_src inn12 3.4k
rinp13 inp_src inp13 3.4k
rinn13 inn_src inn13 3.4k
rinp14 inp_src inp14 3.4k
rinn14 inn_src inn14 3.4k
rinp15 inp_src inp15 3.4k
rinn15 inn_src inn15 3.4k

xl1 vlatch 0 vbn inp1 inn1 phi2 strobe strobeb t1 leoci_latch
xl2 vlatch 0 vbn inp2 inn2 phi2 strobe strobeb t2 leoci_latch
xl3 vlatch 0 vbn inp3 inn3 phi2 strobe strobeb t3 leoci_latch
xl4 vlatch 0 vbn inp4 inn4 phi2 strobe strobeb t4 leoci_latch
xl5 vlatch 0 vbn inp5 inn5 phi2 strobe strobeb t5 leoci_latch
xl6 vlatch 0 vbn inp6 inn6 phi2 strobe strobeb t6 leoci_latch
xl7 vlatch 0 vbn inp7 inn7 phi2 strobe strobeb t7 leoci_latch
xl8 vlatch 0 vbn inp8 inn8 phi2 strobe strobeb t8 leoci_latch
xl9 vlatch 0 vbn inp9 inn9 phi2 strobe strobeb t9 leoci_latch
xl10 vlatch 0 vbn inp10 inn10 phi2 strobe strobeb t10 leoci_latch
xl11 vlatch 0 vbn inp11 inn11 phi2 strobe strobeb t11 leoci_latch
xl12 vlatch 0 vbn inp12 inn12 phi2 strobe strobeb t12 leoci_latch
xl13 vlatch 0 vbn inp13 inn13 phi2 strobe strobeb t13 leoci_latch
xl14 vlatch 0 vbn inp14 inn14 phi2 strobe strobeb t14 leoci_latch
xl15 vlatch 0 vbn inp15 inn15 phi2 strobe strobeb t15 leoci_latch
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f
ct5 t5 0 2f
ct6 t6 0 2f
ct7 t7 0 2f
ct8 t8 0 2f
ct9 t9 0 2f
ct10 t10 0 2f
ct11 t11 0 2f
ct12 t12 0 2f
ct13 t13 0 2f
ct14 t14 0 2f
ct15 t15 0 2f

.save v(vd) v(strobe) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
* at slow_cold some mismatch samples leave a latch node without a dc path at the operating point
.option rshunt=1e12
.tran 50p {tstop}

.control
set num_threads=1
run
let vd = v(vd)
let strobe = v(strobe)
let q1 = v(t1)
let q2 = v(t2)
let q3 = v(t3)
let q4 = v(t4)
let q5 = v(t5)
let q6 = v(t6)
let q7 = v(t7)
let q8 = v(t8)
let q9 = v(t9)
let q10 = v(t10)
let q11 = v(t11)
let q12 = v(t12)
let q13 = v(t13)
let q14 = v(t14)
let q15 = v(t15)
set wr_singlescale
set wr_vecnames
wrdata latch.dat vd strobe q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
