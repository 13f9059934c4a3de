# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/leoci_frontend.tcl

drc off
set top leoci_frontend
load $top
set cells [dict create]

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
               [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# contact of size w x h centred on x y
proc via {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc cell_of {kind args} {
    global cells top
    set key "$kind $args"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
        dict set cells $key $cell
        if {$kind eq "cap_cmim" && [dict get $args w] < 1.6} {
            # the generator leaves a unit this small without its vmim, so the contact is painted over the whole plate
            load $cell
            set h [expr {[dict get $args w] / 2.0}]
            box -${h}um -${h}um ${h}um ${h}um
            paint mimcc
        }
        load $top
    }
    return [dict get $cells $key]
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}

proc device {kind x y args} { place [cell_of $kind {*}$args] $x $y }

# a half tile is drawn in d, the distance from the tile's middle, and mirrored by sign
set xt 0.0
set sign 1
proc X {d} { global xt sign; return [expr {$xt + $sign * $d}] }
proc R {layer d1 y1 d2 y2} { rect $layer [X $d1] $y1 [X $d2] $y2 }
proc V {layer d y {w 0.3} {h 0.3}} { via $layer [X $d] $y $w $h }

# floorplan: cu2 array at the bottom, its output buses, the amplifier row, the cu1 arrays, the switches
set pitch 44.0
proc tile_x {s} { global pitch; return [expr {22.0 + $s * $pitch}] }
set xleft 0.0
set xright 220.0
set ya 50.0
set yvbn [expr {$ya - 10.195}]
set yphi [expr {$ya - 11.5}]
set yvdd [expr {$ya - 12.51}]
set yvss [expr {$ya - 14.6}]
set ycu1 [expr {$ya + 21.6}]
set ybus [dict create A [expr {$ya + 31.4}] B [expr {$ya + 30.6}]]
set ybase [expr {$ya + 33.2}]
# the input buses run lowest, with short risers, 3 um apart with a vssa line between them and 2.8 um below the
# clocks; the inputs are driven in antiphase, so a coupling between them counts twice in the input capacitance
set ysrc [dict create VINP [expr {$ya + 37.6}] VINN [expr {$ya + 40.6}] PHI1 [expr {$ya + 43.4}] \
                      PHI2 [expr {$ya + 44.6}] VREFN [expr {$ya + 45.8}] VREFP [expr {$ya + 47.0}]]
set level2 [dict create VSSA [expr {$ya - 20.0}] even_p [expr {$ya - 19.0}] odd_p [expr {$ya - 18.0}] \
                        even_n [expr {$ya - 17.0}] odd_n [expr {$ya - 16.0}]]
proc out_level {net} {
    global level2
    set side [string tolower [string index $net 1]]
    set parity [expr {[string index $net 2] % 2 ? "odd" : "even"}]
    return [dict get $level2 ${parity}_$side]
}
set reach [dict create]
set srcx [dict create]

# input pair: one device of ten 2 um fingers, dummy a a b b b b a a dummy. a fingers keep their top gate contacts,
# b and dummy fingers their bottom ones, because neighbouring contacts of two nets would stand 0.08 um apart
set pair [cell_of sg13_lv_nmos w 2 l 0.13 nf 10 guard 1]
proc finger_x {f} { return [expr {-2.295 + 0.51 * ($f - 1)}] }
load $pair
foreach f {1 2 3 4 5 6 7 8 9 10} {
    set x [finger_x $f]
    if {$f in {2 3 8 9}} {set y1 -1.37; set y2 -1.07; set h1 -1.25; set h2 -1.07} else {set y1 1.07; set y2 1.37; set h1 1.07; set h2 1.25}
    box values [snap [expr {$x - 0.22}]]um ${y1}um [snap [expr {$x + 0.22}]]um ${y2}um
    erase
    box values [snap [expr {$x - 0.065}]]um ${h1}um [snap [expr {$x + 0.065}]]um ${h2}um
    paint poly
}
foreach {f1 f2 y} {2 3 1.22 8 9 1.22 4 7 -1.22} {
    box values [snap [expr {[finger_x $f1] - 0.215}]]um [expr {$y - 0.105}]um [snap [expr {[finger_x $f2] + 0.215}]]um [expr {$y + 0.105}]um
    paint metal1
    box values [snap [expr {[finger_x $f1] - 0.1}]]um [expr {$y - 0.145}]um [snap [expr {[finger_x $f2] + 0.1}]]um [expr {$y + 0.145}]um
    paint metal2
}
# dummy gates tied to their own source and drain, all on the tail, so that the dummies drop out of the netlist
foreach {f x1 x2} {1 -2.65 -1.94 10 1.94 2.65} {
    box values [snap [expr {[finger_x $f] - 0.1}]]um -1.8um [snap [expr {[finger_x $f] + 0.1}]]um -1.075um
    paint metal2
    box values ${x1}um -1.3um ${x2}um -0.865um
    paint metal2
}
load $top

# after a quarter turn counter-clockwise a finger lies along x at y equal to its former x, with its top contact on the left
proc region_y {i} { return [expr {-2.55 + 0.51 * $i}] }

# amplifier half: gate and drain straps, offset switch, load, output drop
proc amplifier_half {} {
    global sign ya yphi yvdd yvss xt
    if {$sign < 0} {set fingers {2 3 8 9}; set drains {2 8}} else {set fingers {4 5 6 7}; set drains {4 6}}

    # gate strap on metal3 over the pair's contacts, drain strap above it on metal4 to keep the two apart
    R metal3 1.12 [expr {$ya - 1.95}] 1.32 [expr {$ya + 5.1}]
    foreach f $fingers { V via2 1.22 [expr {$ya + [finger_x $f]}] 0.2 0.2 }
    set yo [expr {$ya - 2.55}]
    R metal4 0.45 [expr {$yo - 0.15}] 0.75 [expr {$ya + [region_y [lindex $drains end]] + 0.25}]
    foreach i $drains {
        set y [expr {$ya + [region_y $i]}]
        V via2 0.6 $y 0.2 0.2
        V metal3 0.6 $y 0.3 0.5
        V via3 0.6 $y 0.2 0.3
    }
    V via3 0.6 $yo 0.2 0.2

    # output track under the pair
    R metal3 0.45 [expr {$yo - 0.1}] 7.8 [expr {$yo + 0.1}]

    # offset switch without a ring, whose metal would couple the gate to vdda: inner contact row to the gate,
    # outer row to the output, and an n-tap beyond the outer row. its contact rows cover half the finger, because
    # the coupling between them counts 1 + a1 times at the gate, and the switch has resistance to spare
    set ym [expr {$ya - 1.0}]
    device sg13_lv_pmos [X 4.3] $ym w 2 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 diffcov 50
    set yi [expr {$ym + 0.25}]
    R metal3 1.12 [expr {$yi - 0.1}] 4.25 [expr {$yi + 0.1}]
    V via1 4.045 $yi 0.26 0.26
    V metal2 4.045 $yi 0.3 0.5
    V via2 4.045 $yi 0.2 0.2
    V via1 4.555 [expr {$ym - 0.25}] 0.26 0.26
    R metal2 4.405 [expr {$ym - 0.5}] 4.91 [expr {$ym - 0.1}]
    R metal2 4.61 [expr {$yo - 0.15}] 4.91 [expr {$ym - 0.1}]
    V via2 4.76 $yo 0.2 0.2
    R metal2 4.0 [expr {$ym + 1.075}] 4.6 [expr {$ym + 1.365}]
    set yg [expr {$ym - 1.22}]
    R metal2 4.2 $yg 4.4 [expr {$yphi - 0.15}]
    V via2 4.3 $yphi 0.2 0.2
    R nwell 3.585 [expr {$ym - 1.31}] 6.15 [expr {$ym + 1.31}]
    R nsubdiff 5.45 [expr {$ym - 0.9}] 5.75 [expr {$ym + 0.9}]
    R nsubdiffcont 5.52 [expr {$ym - 0.8}] 5.68 [expr {$ym + 0.8}]
    R metal1 5.45 [expr {$ym - 0.9}] 5.75 [expr {$ym + 0.9}]
    R metal1 5.45 [expr {$yvdd - 0.15}] 5.75 [expr {$ym - 0.8}]
    V via1 5.6 $yvdd
    V via2 5.6 $yvdd
    R metal2 5.4 [expr {$yvdd - 0.2}] 5.8 [expr {$yvdd + 0.2}]

    # load: top contact on the output track, bottom contact on vdda, ring to vssa
    set yr [expr {$yo - 4.98}]
    device rppd [X 7.6] $yr w 1 l 9.4 bar 0 guard 1
    V via2 7.6 $yo 0.2 0.2
    V via2 7.6 $yvdd 0.2 0.2
    R metal1 7.45 [expr {$yr - 5.7}] 7.75 [expr {$yvss + 0.1}]

    # pair and tail rings to vssa
    R metal1 0.93 [expr {$ya - 7.6 + 2.95}] 1.23 [expr {$ya - 3.05}]
    R metal1 0.93 [expr {$yvss + 0.1}] 1.23 [expr {$ya - 7.6 - 2.95}]

    # output drop onto the track
    V via3 2.6 $yo 0.2 0.2
}

# cu1 array of a half tile, centred at dc: four units in a 2 x 2 core at 5.2 um, which leaves room for the gate's
# exit in the middle, inside a ring of twelve dummies on vssa. the ring stands 2 um clear of the core rather than at
# the unit pitch, because every dummy plate beside a bottom plate adds to the input capacitance
set dc 11.0
set rg 8.2
# units in order: inner lower, outer upper, outer lower, inner upper; the first n go to the a net
set core [list [list [expr {$dc - 2.6}] -2.6] [list [expr {$dc + 2.6}] 2.6] [list [expr {$dc + 2.6}] -2.6] [list [expr {$dc - 2.6}] 2.6]]
# bottom-plate exits on metal4: lower units leave sideways, upper units upward
set exits [list [list [expr {$dc - 4.1}] -2.6] [list [expr {$dc + 2.6}] 4.1] [list [expr {$dc + 4.1}] -2.6] [list [expr {$dc - 2.6}] 4.1]]

proc cu1_half {} {
    global ycu1 ya core yvss dc rg
    set yc $ycu1
    foreach unit $core {
        lassign $unit d y
        device cap_cmim [X $d] [expr {$yc + $y}] w 2.4 l 2.4
    }
    set ring {}
    foreach p [list -$rg -2.6 2.6 $rg] {
        foreach q [list -$rg $rg] { lappend ring [list $p $q] [list $q $p] }
    }
    foreach unit [lsort -unique $ring] {
        lassign $unit d y
        device cap_cmim [X [expr {$dc + $d}]] [expr {$yc + $y}] w 2.4 l 2.4
    }

    # dummy ring: bottom plates joined on metal5, top plates on topmetal1 along the ring's outer edge only,
    # so that the gate net faces no more vssa metal than the dummies' own plates
    set o [expr {$rg + 1.8}]
    set i [expr {$rg - 1.8}]
    foreach {d1 y1 d2 y2} [list -$o -$o $o -$i  -$o $i $o $o  -$o -$o -$i $o  $i -$o $o $o] {
        R metal5 [expr {$dc + $d1}] [expr {$yc + $y1}] [expr {$dc + $d2}] [expr {$yc + $y2}]
    }
    set o [expr {$rg + 1.84}]
    set i [expr {$rg + 0.2}]
    foreach {d1 y1 d2 y2} [list -$o -$o $o -$i  -$o $i $o $o  -$o -$o -$i $o  $i -$o $o $o] {
        R metal6 [expr {$dc + $d1}] [expr {$yc + $y1}] [expr {$dc + $d2}] [expr {$yc + $y2}]
    }
    set m [expr {($rg + 2.6) / 2.0}]
    set e [expr {$rg + 1.02}]
    foreach {d y} [list -$e -$m -$e $m $e -$m $e $m -$m $e $m $e -$m -$e $m -$e] {
        V via5 [expr {$dc + $d}] [expr {$yc + $y}] 0.62 0.62
    }

    # ring down to the amplifiers' vssa line
    set dt [expr {$dc + $rg + 1.5}]
    V via4 $dt [expr {$yc - $rg}] 0.2 0.3
    R metal4 [expr {$dt - 0.15}] [expr {$yvss - 0.15}] [expr {$dt + 0.15}] [expr {$yc - $rg + 0.2}]
    foreach layer {via3 via2 via1} { V $layer $dt $yvss }
    foreach layer {metal3 metal2} { V $layer $dt $yvss 0.4 0.4 }

    # active top plates joined as an h, left through its middle on a metal5 island and metal4
    R metal6 [expr {$dc - 3.6}] [expr {$yc - 3.6}] [expr {$dc - 1.6}] [expr {$yc + 3.6}]
    R metal6 [expr {$dc + 1.6}] [expr {$yc - 3.6}] [expr {$dc + 3.6}] [expr {$yc + 3.6}]
    R metal6 [expr {$dc - 1.6}] [expr {$yc - 1.5}] [expr {$dc + 1.6}] [expr {$yc + 1.5}]
    V via5 $dc $yc 0.62 0.62
    V via4 $dc $yc 0.3 0.3
    R metal4 [expr {$dc - 0.15}] [expr {$ya + 4.85}] [expr {$dc + 0.15}] [expr {$yc + 0.15}]
    # the riser passes between the lower units; a stub between the upper units, on under the ring, gives all four
    # nearly the same coupling to the gate, which would otherwise move the slice's level
    R metal4 [expr {$dc - 0.15}] $yc [expr {$dc + 0.15}] [expr {$yc + 9.8}]
}

# gate route to the pair, and cgd neutralization: the capacitor stands on the gate's metal4 below the array,
# its top plate reaching the gate through a metal5 island, its bottom plate crossing to the other half's output drop;
# the two crossings run at different heights
proc landing_half {} {
    global sign ya dc
    set yl [expr {$ya + 5.0}]
    R metal3 1.12 [expr {$yl - 0.1}] [expr {$dc + 0.2}] [expr {$yl + 0.1}]
    V via3 $dc $yl 0.3 0.2

    set yc [expr {$ya + 9.0}]
    device cap_cmim [X $dc] $yc w 1.45 l 1.45
    set yi [expr {$ya + 6.8}]
    R metal6 [expr {$dc - 0.82}] [expr {$yi - 0.63}] [expr {$dc + 0.82}] $yc
    V via5 $dc $yi 0.62 0.62
    V via4 $dc $yi 0.3 0.3

    if {$sign < 0} {set ys [expr {$ya + 9.8}]} else {set ys [expr {$ya + 8.2}]}
    R metal5 $dc [expr {$ys - 0.2}] -2.75 [expr {$ys + 0.2}]
    V via4 -2.6 $ys 0.3 0.3
    return $ys
}

# switches of one bottom-plate net, drawn with the schematic's fingers: input fingers of 1 um, reference fingers
# of 2.5 um (vrefp) or 0.5 um (vrefn). sources are even regions, strapped above the device; drains drop to the
# bottom-plate bus below. the devices stand on a shared tap strip without rings, which would load the bottom plates
proc plate_switch {dl n w gate source net} {
    global ybase ysrc ybus reach srcx
    set dd [expr {$dl + 0.75 + 0.51 * $n / 2.0}]
    set yd [expr {$ybase + $w / 2.0 + 0.5}]
    set ytop [expr {$yd + $w / 2.0}]
    set ysw [expr {$ytop + 0.7}]
    device sg13_lv_nmos [X $dd] $yd w $w l 0.13 nf $n conn_gates 1 viagate 0
    if {$n == 1} {
        # the lone lower gate contact is widened to the minimum metal1 area
        R metal1 [expr {$dd - 0.3}] [expr {$yd - $w / 2.0 - 0.32}] [expr {$dd + 0.3}] [expr {$yd - $w / 2.0 - 0.12}]
    }

    set yb [dict get $ybus [string index $net 3]]
    set d0 [expr {$dd - 0.51 * $n / 2.0}]
    for {set i 0} {$i <= $n} {incr i} {
        set di [expr {$d0 + 0.51 * $i}]
        if {$i % 2} {
            R metal2 [expr {$di - 0.1}] [expr {$yb - 0.15}] [expr {$di + 0.1}] $yd
            V via2 $di $yb 0.2 0.2
            dict lappend reach $net [X $di]
        } else {
            R metal2 [expr {$di - 0.1}] $yd [expr {$di + 0.1}] [expr {$ysw + 0.1}]
        }
    }

    # sources up to their bus
    set dr [expr {$dd + 0.51 * $n / 2.0 + 0.5}]
    set yb [dict get $ysrc $source]
    R metal2 [expr {$d0 - 0.1}] [expr {$ysw - 0.1}] [expr {$dr + 0.15}] [expr {$ysw + 0.1}]
    V via2 $dr $ysw 0.2 0.2
    R metal3 [expr {$dr - 0.15}] [expr {$ysw - 0.1}] [expr {$dr + 0.15}] [expr {$yb + 0.15}]
    V via3 $dr $yb 0.3 0.2
    dict lappend srcx $source [X $dr]

    # gate from the end of its upper contact row up to its bus
    set yg [expr {$ytop + 0.22}]
    set dg [expr {$d0 - 0.6}]
    R metal1 [expr {$dg - 0.13}] [expr {$yg - 0.08}] $dd [expr {$yg + 0.08}]
    R metal1 [expr {$dg - 0.2}] [expr {$yg - 0.13}] [expr {$dg + 0.2}] [expr {$yg + 0.13}]
    V via1 $dg $yg 0.26 0.26
    V metal2 $dg $yg 0.3 0.5
    V via2 $dg $yg 0.2 0.2
    set yb [dict get $ysrc $gate]
    R metal3 [expr {$dg - 0.15}] [expr {$yg - 0.1}] [expr {$dg + 0.15}] [expr {$yb + 0.15}]
    V via3 $dg $yb 0.2 0.2
    dict lappend srcx $gate [X $dg]
    return [expr {$dr + 0.15}]
}

# bottom plates of a half tile, their switches and buses
proc bottom_half {slice} {
    global sign core exits ycu1 ybus reach
    if {$sign < 0} {set side P; set vin VINP; set refs {A VREFP B VREFN}} else {set side N; set vin VINN; set refs {A VREFN B VREFP}}
    set reach [dict create]
    foreach unit {0 1 2 3} {
        set half [expr {$unit < $slice ? "A" : "B"}]
        set net B$side$slice$half
        lassign [lindex $exits $unit] d dy
        set y [expr {$ycu1 + $dy}]
        V via4 $d $y [expr {$dy > 0 ? 0.3 : 0.2}] [expr {$dy > 0 ? 0.2 : 0.3}]
        set yb [dict get $ybus $half]
        R metal4 [expr {$d - 0.1}] [expr {$y - 0.15}] [expr {$d + 0.1}] [expr {$yb + 0.15}]
        V via3 $d $yb 0.2 0.2
        dict lappend reach $net [X $d]
    }
    # each net's reference switch, then its input switch, then a wider gap, so that no input riser runs beside a clock riser
    set dl 1.2
    foreach half {A B} n [list $slice [expr {4 - $slice}]] {
        if {$n == 0} continue
        set net B$side$slice$half
        set vref [dict get $refs $half]
        set wref [expr {$vref eq "VREFP" ? 2.5 : 0.5}]
        set dl [expr {[plate_switch $dl $n $wref PHI2 $vref $net] + 0.5}]
        set dl [expr {[plate_switch $dl $n 1 PHI1 $vin $net] + 1.5}]
    }
    dict for {net xs} $reach {
        set y [dict get $ybus [string index $net 3]]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.1}]
    }
}

# tiles
set drops [dict create]
for {set s 0} {$s < 5} {incr s} {
    set xt [tile_x $s]
    place $pair $xt $ya 270
    device sg13_lv_nmos $xt [expr {$ya - 7.6}] w 4.75 l 0.26 nf 2 guard 1

    # tail: drain on the shared strap, sources out to the ring, gates on vbn
    rect metal3 [expr {$xt - 0.1}] [expr {$ya - 7.8}] [expr {$xt + 0.1}] [expr {$ya + [region_y 10] + 0.2}]
    foreach i {0 1 3 5 7 9 10} { via via2 $xt [expr {$ya + [region_y $i]}] 0.2 0.2 }
    via via2 $xt [expr {$ya - 7.6}] 0.2 0.2
    foreach x {-1 1} {
        rect metal1 [expr {$xt + $x * 0.7}] [expr {$ya - 8.1}] [expr {$xt + $x * 1.1}] [expr {$ya - 7.1}]
    }
    foreach y [list $yvbn [expr {$ya - 7.6 + 2.595}]] {
        rect metal2 [expr {$xt - 0.42}] [expr {$y - 0.145}] [expr {$xt + 0.42}] [expr {$y + 0.145}]
    }
    foreach x {-0.32 0.32} { via via2 [expr {$xt + $x}] $yvbn 0.2 0.2 }

    foreach sign {-1 1} side {P N} {
        amplifier_half
        set ys [landing_half]
        cu1_half
        bottom_half $s
        # output of this half, dropped to its cu2 bus from the other half's capacitor crossing
        if {$side eq "P"} {set net ON$s} else {set net OP$s}
        dict set drops $net [list [X 2.6] [expr {$ys}]]
    }
}

# the crossing of each half ends at the other half's output drop
dict for {net drop} $drops {
    lassign $drop x ys
    set side [string index $net 1]
    set s [string index $net 2]
    set other [expr {$side eq "N" ? "OP$s" : "ON$s"}]
    set ytop [lindex [dict get $drops $other] 1]
    set yb [out_level $net]
    rect metal4 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$ytop + 0.15}]
    via via3 $x $yb 0.2 0.2
    dict lappend reach2 $net $x
}

# row-wide amplifier nets
foreach {net y} [list VBN $yvbn PHI1E1B $yphi VDDA $yvdd] {
    rect metal3 $xleft [expr {$y - 0.15}] $xright [expr {$y + 0.15}]
    pin $net metal3 $xleft [expr {$y - 0.15}] [expr {$xleft + 0.6}] [expr {$y + 0.15}]
}
rect metal1 $xleft [expr {$yvss - 0.2}] $xright [expr {$yvss + 0.2}]

# source and clock buses of the switches, each spanning only its own risers
dict for {net y} $ysrc {
    set xs [dict get $srcx $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect metal4 $x1 [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.1}]
    pin $net metal4 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.6}] [expr {$y + 0.1}]
}
set yshield [expr {([dict get $ysrc VINP] + [dict get $ysrc VINN]) / 2.0}]
rect metal4 $xleft [expr {$yshield - 0.1}] $xright [expr {$yshield + 0.1}]
rect metal2 [expr {$xleft + 0.2}] [expr {$ybase - 0.95}] [expr {$xleft + 0.6}] [expr {$yshield + 0.2}]
foreach layer {via2 via3} { via $layer [expr {$xleft + 0.4}] $yshield 0.2 0.2 }
rect metal3 [expr {$xleft + 0.2}] [expr {$yshield - 0.2}] [expr {$xleft + 0.6}] [expr {$yshield + 0.2}]

# switch tap strip
set ytap [expr {$ybase - 0.75}]
rect psubdiff [expr {$xleft + 0.8}] [expr {$ytap - 0.25}] [expr {$xright - 0.8}] [expr {$ytap + 0.25}]
rect psubdiffcont [expr {$xleft + 1.0}] [expr {$ytap - 0.15}] [expr {$xright - 1.0}] [expr {$ytap + 0.15}]
rect metal1 $xleft [expr {$ytap - 0.2}] $xright [expr {$ytap + 0.2}]

# cu2 array: units at 4.9 um in x and 3.8 um in y; rows 0 and 6 and the end columns are dummies on vssa.
# each second-stage input has a column of four units with its p and n columns side by side,
# and each end slice's ten load units take two columns beside the array's ends
set p2x 4.9
set p2y 3.8
set y2 [expr {$ya - 45.4}]
proc cx {c} { global p2x; return [expr {14.45 + $c * $p2x}] }
proc cy {r} { global y2 p2y; return [expr {$y2 + $r * $p2y}] }
set columns {}
lappend columns [list 0 dummy]
foreach c {1 2} { lappend columns [list $c load OP0] }
foreach c {3 4} { lappend columns [list $c load ON0] }
for {set k 1} {$k <= 15} {incr k} {
    lappend columns [list [expr {3 + 2 * $k}] signal P $k] [list [expr {4 + 2 * $k}] signal N $k]
}
foreach c {35 36} { lappend columns [list $c load OP4] }
foreach c {37 38} { lappend columns [list $c load ON4] }
lappend columns [list 39 dummy]

foreach column $columns {
    lassign $column c kind a b
    set x [cx $c]
    set rows {0 1 2 3 4 5 6}
    if {$kind eq "load"} {set rows {0 1 2 3 4 5}}
    foreach r $rows { device cap_cmim $x [cy $r] w 1.6 l 1.6 }

    if {$kind eq "dummy"} {
        rect metal5 [expr {$x - 1.4}] [cy 0] [expr {$x + 1.4}] [cy 6]
        rect metal6 [expr {$x - 0.82}] [cy 0] [expr {$x + 0.82}] [cy 6]
        continue
    }
    if {$kind eq "load"} {
        # bottom plates on the vssa metal5 of rows 0 and 6, top plates up past row 6 to an island
        rect metal5 [expr {$x - 1.4}] [cy 0] [expr {$x + 1.4}] [cy 6]
        rect metal6 [expr {$x - 0.82}] [expr {[cy 1] - 0.82}] [expr {$x + 0.82}] [expr {[cy 6] + 2.6}]
        set yi [expr {[cy 6] + 1.95}]
        rect metal5 [expr {$x - 0.45}] [expr {$yi - 0.31}] [expr {$x + 0.75}] [expr {$yi + 0.31}]
        via via5 $x $yi 0.62 0.62
        via via4 [expr {$x + 0.55}] $yi 0.2 0.3
        set yb [out_level $a]
        rect metal4 [expr {$x + 0.45}] [expr {$yi - 0.15}] [expr {$x + 0.65}] [expr {$yb + 0.15}]
        via via3 [expr {$x + 0.55}] $yb 0.2 0.2
        dict lappend reach2 $a [expr {$x + 0.55}]
        continue
    }

    # signal column: rows 1 to 4 active, row 5 a dummy joined to row 6
    set side $a
    set k $b
    set s [expr {$k / 4}]
    set lo O$side$s
    set hi O$side[expr {$s + 1}]
    switch [expr {$k % 4}] {
        0 {set nets [list $lo $lo $lo $lo]}
        1 {set nets [list $lo $hi $lo $lo]}
        2 {set nets [list $lo $hi $hi $lo]}
        3 {set nets [list $hi $hi $lo $hi]}
    }
    rect metal5 [expr {$x - 1.4}] [cy 5] [expr {$x + 1.4}] [cy 6]
    rect metal6 [expr {$x - 0.82}] [cy 5] [expr {$x + 0.82}] [cy 6]
    rect metal6 [expr {$x - 0.82}] [expr {[cy 1] - 0.82}] [expr {$x + 0.82}] [expr {[cy 4] + 0.82}]
    pin S$side$k metal6 [expr {$x - 0.82}] [expr {[cy 2] - 0.5}] [expr {$x + 0.82}] [expr {[cy 3] + 0.5}]
    foreach net [lsort -unique $nets] {
        set xt2 [expr {$x + ($net eq $lo ? -1.2 : 1.2)}]
        set first ""
        foreach r {1 2 3 4} net_r $nets {
            if {$net_r ne $net} continue
            set yv [expr {[cy $r] + 1.15}]
            via via4 $xt2 $yv 0.2 0.3
            via metal4 $xt2 $yv 0.3 0.5
            via via3 $xt2 $yv 0.2 0.3
            via metal3 $xt2 $yv 0.3 0.5
            via via2 $xt2 $yv 0.2 0.3
            if {$first eq ""} {set first $r}
        }
        set yb [out_level $net]
        rect metal2 [expr {$xt2 - 0.1}] [expr {[cy $first] + 1.0}] [expr {$xt2 + 0.1}] [expr {$yb + 0.15}]
        via via2 $xt2 $yb 0.2 0.2
        dict lappend reach2 $net $xt2
    }
}

# dummy rows 0 and 6 on metal5 and topmetal1; row 6's topmetal1 stops short of the load columns' straps
rect metal5 [expr {[cx 0] - 1.4}] [expr {[cy 0] - 1.4}] [expr {[cx 39] + 1.4}] [expr {[cy 0] + 1.4}]
rect metal5 [expr {[cx 0] - 1.4}] [expr {[cy 6] - 1.4}] [expr {[cx 39] + 1.4}] [expr {[cy 6] + 1.4}]
rect metal6 [expr {[cx 0] - 0.82}] [expr {[cy 0] - 0.82}] [expr {[cx 39] + 0.82}] [expr {[cy 0] + 0.82}]
rect metal6 [expr {[cx 5] - 0.82}] [expr {[cy 6] - 0.82}] [expr {[cx 34] + 0.82}] [expr {[cy 6] + 0.82}]
for {set c 5} {$c < 34} {incr c 2} {
    set x [expr {[cx $c] + $p2x / 2}]
    via via5 $x [cy 0] 0.62 0.62
    via via5 $x [cy 6] 0.62 0.62
    # dummies down to the vssa level above the array
    via via4 $x [expr {[cy 6] + 1.0}] 0.2 0.3
    rect metal4 [expr {$x - 0.15}] [expr {[cy 6] + 0.85}] [expr {$x + 0.15}] [expr {[dict get $level2 VSSA] + 0.15}]
    via via3 $x [dict get $level2 VSSA] 0.3 0.2
}
foreach c {0 39} { via via5 [cx $c] [expr {[cy 3] + 1.9}] 0.62 0.62 }

# output buses
dict for {net xs} $reach2 {
    set y [out_level $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.1}]
}

# vssa: cu2 level, amplifier line and switch tap strip joined by a metal2 spine at the left edge
set yv2 [dict get $level2 VSSA]
rect metal3 $xleft [expr {$yv2 - 0.15}] $xright [expr {$yv2 + 0.15}]
rect metal2 [expr {$xleft + 0.2}] [expr {$yv2 - 0.2}] [expr {$xleft + 0.6}] [expr {$ytap + 0.2}]
via via2 [expr {$xleft + 0.4}] $yv2
via via1 [expr {$xleft + 0.4}] $yvss
via via1 [expr {$xleft + 0.4}] $ytap
pin VSSA metal2 [expr {$xleft + 0.2}] [expr {$ya - 1.0}] [expr {$xleft + 0.6}] $ya

select top cell
gds write $top.gds

quit -noprompt
