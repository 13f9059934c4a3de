* leoci frontend_cin: differential input capacitance per side of the drawn front end, held in phi1
.include ../cells/leoci_bias.spice

.param vdd=1.2

VDDA vdda 0 {vdd}
XBIAS vdda 0 0 vbn leoci_bias

* references through 50 ohm
VREFP refp_src 0 0.5
VREFN refn_src 0 0.1
RREFP refp_src vrefp 50
RREFN refn_src vrefn 50

* phi1: input and offset switches closed, reference switches open
VPHI1 phi1 0 {vdd}
VPHI2 phi2 0 0
VPHIB phib 0 0

* antiphase drive through 50 ohm
VINP inp_src 0 dc 0.3 ac 1
VINN inn_src 0 dc 0.3 ac 1 180
RINP inp_src vinp 50
RINN inn_src vinn 50

* second-stage inputs held near their stored level, as the closed offset loops of the next stage hold them
VS2 s2 0 0.8
RSP1 sp1 s2 2k
RSP2 sp2 s2 2k
RSP3 sp3 s2 2k
RSP4 sp4 s2 2k
RSP5 sp5 s2 2k
RSP6 sp6 s2 2k
RSP7 sp7 s2 2k
RSP8 sp8 s2 2k
RSP9 sp9 s2 2k
RSP10 sp10 s2 2k
RSP11 sp11 s2 2k
RSP12 sp12 s2 2k
RSP13 sp13 s2 2k
RSP14 sp14 s2 2k
RSP15 sp15 s2 2k
RSN1 sn1 s2 2k
RSN2 sn2 s2 2k
RSN3 sn3 s2 2k
RSN4 sn4 s2 2k
RSN5 sn5 s2 2k
RSN6 sn6 s2 2k
RSN7 sn7 s2 2k
RSN8 sn8 s2 2k
RSN9 sn9 s2 2k
RSN10 sn10 s2 2k
RSN11 sn11 s2 2k
RSN12 sn12 s2 2k
RSN13 sn13 s2 2k
RSN14 sn14 s2 2k
RSN15 sn15 s2 2k

XDUT vdda 0 vbn vinp vinn vrefp vrefn phi1 phi2 phib sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 leoci_frontend

.control
set num_threads=1
op
print v(vbn) v(xdut.gp2) v(xdut.op2)
ac lin 1 100meg 100meg
let cin_p = imag(-i(vinp) / v(vinp)) / (2 * pi * frequency)
let cin_n = imag(-i(vinn) / v(vinn)) / (2 * pi * frequency)
let cin_p_ff = real(cin_p) * 1e15
let cin_n_ff = real(cin_n) * 1e15
let cin_ff = cin_p_ff
if cin_n_ff > cin_p_ff
  let cin_ff = cin_n_ff
end
print cin_p_ff cin_n_ff cin_ff
.endc
