# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/leoci_frontend.tcl

drc off
set top leoci_frontend
load $top
set cells [dict create]

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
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

proc device {kind x y args} {
    global cells top
    set key "$kind $args"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
        dict set cells $key $cell
        if {$kind eq "cap_cmim" && [dict get $args w] < 1.6} {
            # the generator leaves a unit this small without its vmim, so the contact is painted over the whole plate
            load $cell
            box -0.6um -0.6um 0.6um 0.6um
            paint mimcc
        }
        load $top
    }
    box 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [snap $x]um [snap $y]um
}

# single-finger mos with a tap ring, centred at x yc
proc mos {kind w l x yc args} {
    device $kind $x $yc w $w l $l nf 1 guard 1 {*}$args
}

# stub geometry of a single-finger mos centred at x yc
proc sd_x {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.19)}] }
proc stub_bot {yc w} { return [expr {$yc - $w / 2.0 + 0.135}] }
proc pad_mid {yc w} { return [expr {$yc + $w / 2.0 + 0.22}] }

# the unused lower gate contact is widened to the minimum metal2 area
proc low_pad {x yc w} {
    set y [expr {$yc - $w / 2.0 - 0.22}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
}

set xc 61.05

# cu2 array
# units stand 3.8 um apart, since neighbouring bottom plates of two slices couple strongly at a narrower pitch
set p2 3.8
set y2 4.0
proc yc2 {r} { global y2 p2; return [expr {$y2 + $r * $p2}] }
# the middle load columns stand 1.7 um further apart, since they carry the two outputs of slice 4;
# the origin keeps every direct amplifier drop clear of the tracks on its level
proc xc2 {i} { global p2; return [expr {5.6 + $i * $p2 + ($i >= 19 ? 1.7 : 0.0)}] }

# bus levels above the array: vssa, two local levels on which each output meets its own columns,
# then one feed level for each output whose amplifier is out of its local reach
set level2 {VSSA 0 OP0 1 OP2 1 OP4 1 ON4 1 ON2 1 ON0 1 OP1 2 OP3 2 ON3 2 ON1 2}
set feed2 {ON2 3 ON0 4 OP4 5 OP2 5 ON4 6 OP3 6 ON1 7}
proc ylevel {n} { return [expr {26.7 + 2.0 * min($n, 2) + 2.4 * max($n - 2, 0)}] }
proc ybus2 {net} { global level2; return [ylevel [dict get $level2 $net]] }
set reach2 [dict create]
proc reach {dname net x} {
    upvar #0 $dname d
    dict lappend d $net $x
}

# the end-slice loads stand beside their own slice's columns, slice 0 at the edges and slice 4 in the middle
set columns2 {}
foreach i {0 1} { lappend columns2 [list $i load OP0] [list [expr {37 - $i}] load ON0] }
foreach i {17 18} { lappend columns2 [list $i load OP4] [list [expr {37 - $i}] load ON4] }
for {set k 1} {$k <= 15} {incr k} {
    lappend columns2 [list [expr {1 + $k}] signal SP$k P $k]
    lappend columns2 [list [expr {36 - $k}] signal SN$k N $k]
}

foreach column $columns2 {
    lassign $column i kind net side k
    set x [xc2 $i]
    for {set r 0} {$r < 6} {incr r} { device cap_cmim $x [yc2 $r] w 1.6 l 1.6 }

    # shorted dummies on the edge rows
    set y [yc2 0]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 2.42}] [expr {$x + 0.5}] [expr {$y - 1.1}]
    via via5 $x [expr {$y - 2.01}] 0.62 0.62
    set y [yc2 5]
    if {$kind eq "signal"} {
        rect metal5 [expr {$x - 0.5}] [expr {$y + 1.1}] [expr {$x + 0.5}] [expr {$y + 2.42}]
        via via5 $x [expr {$y + 2.01}] 0.62 0.62
        set bottom [expr {[yc2 0] - 3.5}]
        rect metal6 [expr {$x - 0.82}] $bottom [expr {$x + 0.82}] [expr {$y + 2.8}]
        pin $net metal6 [expr {$x - 0.82}] $bottom [expr {$x + 0.82}] [expr {$bottom + 0.5}]
        set s0 [expr {$k / 4}]
        set j [expr {$k % 4}]
        set lo O$side$s0
        set hi O$side[expr {$s0 + 1}]
        switch $j {
            0 {set rows [list $lo $lo $lo $lo]}
            1 {set rows [list $lo $hi $lo $lo]}
            2 {set rows [list $lo $hi $hi $lo]}
            3 {set rows [list $hi $hi $lo $hi]}
        }
    } else {
        # top plate reaches its bus through an island above the last row
        rect metal6 [expr {$x - 0.82}] [expr {[yc2 0] - 2.8}] [expr {$x + 0.82}] [expr {$y + 2.8}]
        rect metal5 [expr {$x - 0.45}] [expr {$y + 1.7}] [expr {$x + 0.75}] [expr {$y + 2.42}]
        via via5 $x [expr {$y + 2.06}] 0.62 0.62
        via via4 [expr {$x + 0.55}] [expr {$y + 2.0}] 0.2 0.3
        set yb [ybus2 $net]
        rect metal4 [expr {$x + 0.45}] [expr {$y + 1.85}] [expr {$x + 0.65}] [expr {$yb + 0.15}]
        via via3 [expr {$x + 0.55}] $yb 0.2 0.2
        reach reach2 $net [expr {$x + 0.55}]
        set rows {VSSA VSSA VSSA VSSA VSSA}
    }

    # bottom plates to their buses
    set tracks {}
    foreach bottom $rows {
        if {[lsearch $tracks $bottom] < 0} {lappend tracks $bottom}
    }
    foreach bottom $tracks offset [lrange {-0.55 0.55} 0 [llength $tracks]-1] {
        set xt [expr {$x + $offset}]
        if {$kind eq "signal"} {
            # tracks alternate sides from column to column, so that a track faces its own net in the next column
            set xt [expr {$x + ($bottom eq $lo ? -1.2 : 1.2) * ($i % 2 ? -1 : 1)}]
        }
        set first ""
        set r 1
        foreach b $rows {
            if {$b eq $bottom} {
                set yv [expr {[yc2 $r] + 1.15}]
                via via4 $xt $yv 0.2 0.3
                via metal4 $xt $yv 0.3 0.5
                via via3 $xt $yv 0.2 0.3
                via metal3 $xt $yv 0.3 0.5
                via via2 $xt $yv 0.2 0.3
                if {$first eq ""} {set first $r}
            }
            incr r
        }
        set yb [ybus2 $bottom]
        rect metal2 [expr {$xt - 0.1}] [expr {[yc2 $first] + 1.0}] [expr {$xt + 0.1}] [expr {$yb + 0.15}]
        via via2 $xt $yb 0.2 0.2
        reach reach2 $bottom $xt
    }
}

# amplifiers
set yc 51.0
set ystrip 44.5
set xleft 1.0
set xright 117.6

proc amp {k} {
    global xc yc
    set ax [expr {$xc - 57.5 + 23 * $k}]
    set r1 [expr {$ax + 1.6}]
    set m4 [expr {$ax + 5.0}]
    set m1 [expr {$ax + 8.5}]
    set m3 [expr {$ax + 11.5}]
    set m2 [expr {$ax + 14.5}]
    set m5 [expr {$ax + 18.0}]
    set r2 [expr {$ax + 21.4}]

    # devices
    mos sg13_lv_nmos 8 0.13 $m1 $yc
    mos sg13_lv_nmos 8 0.13 $m2 $yc
    mos sg13_lv_nmos 9.5 0.26 $m3 $yc
    mos sg13_lv_pmos 4 0.13 $m4 $yc
    mos sg13_lv_pmos 4 0.13 $m5 $yc
    set yr [expr {$yc + 6.14}]
    device rppd $r1 $yr w 1 l 9.4 bar 0 guard 1
    device rppd $r2 $yr w 1 l 9.4 bar 0 guard 1
    set yn [expr {$yc + 6.2}]
    device cap_cmim $m4 $yn w 1.2 l 1.2
    device cap_cmim $m5 $yn w 1.2 l 1.2

    # local tracks
    set outn [expr {$yc + 1.2}]
    set outp [expr {$yc + 0.6}]
    set tail $yc
    set inp [expr {$yc - 0.6}]
    set inn [expr {$yc - 1.2}]
    rect metal3 [expr {$r1 - 0.3}] [expr {$outn - 0.15}] [expr {$m5 + 0.55}] [expr {$outn + 0.15}]
    rect metal3 [expr {$m4 + 0.25}] [expr {$outp - 0.15}] [expr {$r2 + 0.3}] [expr {$outp + 0.15}]
    rect metal3 [expr {$m1 - 0.3}] [expr {$tail - 0.15}] [expr {$m2 + 0.6}] [expr {$tail + 0.15}]
    rect metal3 [expr {$m4 - 0.55}] [expr {$inp - 0.15}] [expr {$m1 + 0.3}] [expr {$inp + 0.15}]
    rect metal3 [expr {$m2 - 0.3}] [expr {$inn - 0.15}] [expr {$m5 + 0.55}] [expr {$inn + 0.15}]

    # stubs onto tracks
    via via2 [sd_x $m1 0.13 -1] $outn 0.2 0.3
    via via2 [sd_x $m1 0.13 1] $tail 0.2 0.3
    via via2 [sd_x $m2 0.13 -1] $outp 0.2 0.3
    via via2 [sd_x $m2 0.13 1] $tail 0.2 0.3
    via via2 [sd_x $m3 0.26 -1] $tail 0.2 0.3
    via via2 [sd_x $m4 0.13 -1] $inp 0.2 0.3
    via via2 [sd_x $m4 0.13 1] $outn 0.2 0.3
    via via2 [sd_x $m5 0.13 -1] $inn 0.2 0.3
    via via2 [sd_x $m5 0.13 1] $outp 0.2 0.3
    via via2 $r1 $outn
    rect metal2 [expr {$r2 - 0.1}] [expr {$outp - 0.15}] [expr {$r2 + 0.1}] [expr {$yr - 4.8}]
    via via2 $r2 $outp 0.2 0.3

    # gates
    foreach {x w} [list $m1 8 $m2 8 $m3 9.5 $m4 4 $m5 4] {
        low_pad $x $yc $w
        set yg [pad_mid $yc $w]
        rect metal2 [expr {$x - 0.3}] [expr {$yg - 0.145}] [expr {$x + 0.3}] [expr {$yg + 0.145}]
        via via2 $x $yg 0.2 0.29
    }
    foreach x [list $m1 $m2] {
        set yg [pad_mid $yc 8]
        via via3 $x $yg 0.2 0.29
        rect metal3 [expr {$x - 0.3}] [expr {$yg - 0.145}] [expr {$x + 0.3}] [expr {$yg + 0.145}]
    }
    via via3 $m1 $inp
    via via3 $m2 $inn

    # loads and n-well taps to vdda
    set yv [expr {$yc + 11.12}]
    via via2 $r1 $yv
    via via2 $r2 $yv
    foreach x [list $m4 $m5] {
        rect metal1 [expr {$x - 0.15}] [expr {$yc + 2.51}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$yv - 0.45}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
        via via1 $x $yv
        via via2 $x $yv
    }

    # tap rings to the vssa strip
    global ystrip
    foreach {x w} [list $m1 8 $m2 8 $m3 9.5] {
        set yb [expr {$yc - $w / 2.0 - 0.51}]
        rect metal1 [expr {$x - 0.75}] [expr {$ystrip}] [expr {$x - 0.45}] $yb
    }
    foreach x [list $r1 $r2] {
        rect metal1 [expr {$x - 0.15}] $ystrip [expr {$x + 0.15}] [expr {$yr - 5.61}]
    }
    set xs [sd_x $m3 0.26 1]
    set yb [stub_bot $yc 9.5]
    rect metal2 [expr {$xs - 0.1}] $yb [expr {$m3 + 0.9}] [expr {$yb + 0.2}]
    rect metal2 [expr {$m3 + 0.6}] [expr {$ystrip - 0.15}] [expr {$m3 + 0.9}] [expr {$yb + 0.2}]
    via via1 [expr {$m3 + 0.75}] $ystrip

    # cgd neutralization: top plate through an m5 island, bottom plate straight down
    foreach {x dir top bottom} [list $m4 -1 $inp $outp $m5 1 $inn $outn] {
        set xi [expr {$x + 0.4 * $dir}]
        set xo [expr {$x - 0.4 * $dir}]
        if {$dir < 0} {
            rect metal6 [expr {$xi - 0.73}] [expr {$yn - 0.82}] [expr {$x + 0.82}] [expr {$yc + 9.4}]
        } else {
            rect metal6 [expr {$x - 0.82}] [expr {$yn - 0.82}] [expr {$xi + 0.73}] [expr {$yc + 9.4}]
        }
        rect metal5 [expr {$xi - 0.41}] [expr {$yc + 7.75}] [expr {$xi + 0.41}] [expr {$yc + 9.02}]
        via via5 $xi [expr {$yc + 8.61}] 0.62 0.62
        via via4 $xi [expr {$yc + 8.0}]
        rect metal4 [expr {$xi - 0.15}] [expr {$top - 0.15}] [expr {$xi + 0.15}] [expr {$yc + 8.15}]
        via via3 $xi $top
        # the output riser runs on beside the input riser, and on the n side down past the outp track, so that each
        # input couples as much to its own non-inverting output as the offset switch couples it to the inverting one
        via via4 $xo [expr {$yn - 0.85}]
        set low [expr {$dir < 0 ? 0.0 : 1.8}]
        rect metal4 [expr {$xo - 0.15}] [expr {$bottom - 0.15 - $low}] [expr {$xo + 0.15}] [expr {$yc + 8.15}]
        via via3 $xo $bottom
    }

    # outputs down to the cu2 buses
    # the drain stub steps left first, clear of the lower gate contact
    global feed2
    foreach {x net} [list $m1 ON$k $m2 OP$k] {
        if {[dict exists $feed2 $net]} {set yb [ylevel [dict get $feed2 $net]]} else {set yb [ybus2 $net]}
        set ys [stub_bot $yc 8]
        rect metal2 [expr {$x - 0.8}] $ys [expr {$x - 0.155}] [expr {$ys + 0.2}]
        rect metal2 [expr {$x - 0.8}] [expr {$yb - 0.15}] [expr {$x - 0.6}] [expr {$ys + 0.2}]
        via via2 [expr {$x - 0.7}] $yb 0.2 0.2
        global dropx2
        dict set dropx2 $net [expr {$x - 0.7}]
    }
    return [list $m1 $m2]
}

# topmetal1 shields between neighbouring amplifiers, tied down to the vssa strip
for {set k 1} {$k < 5} {incr k} {
    set x [expr {$xc - 57.5 + 23 * $k}]
    foreach layer {via1 via2 via3 via4} { via $layer $x $ystrip }
    foreach layer {metal2 metal3 metal4} { via $layer $x $ystrip 0.4 0.4 }
    rect metal5 [expr {$x - 0.31}] [expr {$ystrip - 0.31}] [expr {$x + 0.31}] [expr {$ystrip + 0.31}]
    via via5 $x $ystrip 0.62 0.62
    rect metal6 [expr {$x - 0.82}] [expr {$ystrip - 0.82}] [expr {$x + 0.82}] [expr {$yc + 9.6}]
}

set dropx2 [dict create]
set gates {}
for {set k 0} {$k < 5} {incr k} {
    lassign [amp $k] gp gn
    lappend gates GP$k $gp GN$k $gn
}

# row-wide amplifier nets
foreach {net y1 y2} [list PHI1E1B [expr {$yc + 2.075}] [expr {$yc + 2.365}] VBN [expr {$yc + 4.825}] [expr {$yc + 5.115}] \
                     VDDA [expr {$yc + 10.97}] [expr {$yc + 11.27}]] {
    rect metal3 $xleft $y1 $xright $y2
    pin $net metal3 $xleft $y1 [expr {$xleft + 0.6}] $y2
}
rect metal1 -3.2 [expr {$ystrip - 0.2}] $xright [expr {$ystrip + 0.2}]

# cu2 buses
# an output with a feed level joins it through a metal4 jog just past the end of its local bus
foreach net [dict keys $level2] {
    set xs [dict get $reach2 $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "VSSA"} {set x1 -3.2}
    set y [ybus2 $net]
    if {[dict exists $dropx2 $net]} {
        set xd [dict get $dropx2 $net]
        if {[dict exists $feed2 $net]} {
            set yf [ylevel [dict get $feed2 $net]]
            if {$xd > $x2} {set xj [expr {$x2 + 0.3}]; set x2 [expr {$xj + 0.3}]} else {set xj [expr {$x1 - 0.3}]; set x1 [expr {$xj - 0.3}]}
            via via3 $xj $y 0.3 0.2
            rect metal4 [expr {$xj - 0.15}] [expr {$y - 0.1}] [expr {$xj + 0.15}] [expr {$yf + 0.1}]
            via via3 $xj $yf 0.3 0.2
            rect metal3 [expr {min($xj, $xd) - 0.3}] [expr {$yf - 0.1}] [expr {max($xj, $xd) + 0.3}] [expr {$yf + 0.1}]
        } else {
            set x1 [expr {min($x1, $xd - 0.3)}]
            set x2 [expr {max($x2, $xd + 0.3)}]
        }
    }
    rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# cu1 array
# the shorted dummy rows stand 2.6 um off the active rows, which keeps the top-plate net's coupling to the bottom plates small
# buses of neighbouring slices stand 2 um further apart, with a vssa shield between them
proc yu {m} { global yc; return [expr {$yc + 14.0 + 3.0 * $m + 2.0 * ($m / 2)}] }
proc yc1 {r} { return [expr {[yu 9] + [lindex {5.8 12.0 16.2 22.4} $r]}] }

# group m holds columns m+1 and 20-m, outermost first; each slice's two sides stand together,
# and neighbouring groups of one side are at most two slices apart
set order {GP0 GN0 GN1 GP1 GP3 GN3 GN4 GP4 GP2 GN2}

# columns of opposite sides sit 1.2 um further apart, since their plates couple in antiphase;
# columns of two slices sit 8 um apart to hold a topmetal2 shield at the minimum spacing
proc group {j} {
    if {$j == 0 || $j == 21} {return 0}
    return [expr {min($j - 1, 20 - $j)}]
}
set colx {0.0}
for {set j 1} {$j < 22} {incr j} {
    set step 5.0
    set here [lindex $order [group $j]]
    set before [lindex $order [group [expr {$j - 1}]]]
    if {$j == 1 || $j == 21} {
        set step 6.2
    } elseif {[string index $here 2] ne [string index $before 2]} {
        set step 8.0
    } elseif {[string index $here 1] ne [string index $before 1]} {
        set step 6.2
    }
    lappend colx [expr {[lindex $colx end] + $step}]
}
set shift [expr {$xc - [lindex $colx end] / 2.0}]
proc xc1 {j} { global colx shift; return [expr {[lindex $colx $j] + $shift}] }
set units [dict create]
foreach net $order {dict set units $net {}}
for {set m 0} {$m < 10} {incr m} {
    set net [lindex $order $m]
    set a [expr {$m + 1}]
    set b [expr {20 - $m}]
    dict set units $net [list [list $a 1] [list $b 2] [list $a 2] [list $b 1]]
}

# bottom net of every active unit, cross-coupled so that two-unit halves share a centroid
set bottoms [dict create]
foreach side {P N} {
    for {set i 0} {$i < 5} {incr i} {
        set n 0
        foreach unit [dict get $units G$side$i] {
            if {$n < $i} {set half A} else {set half B}
            dict set bottoms $unit B$side$i$half
            incr n
        }
    }
}

set reach1 [dict create]
for {set j 0} {$j < 22} {incr j} {
    set x [xc1 $j]
    set m [group $j]
    if {$j == 0 || $j == 21} {
        rect metal5 [expr {$x - 1.8}] [yc1 0] [expr {$x + 1.8}] [yc1 3]
    }
    for {set r 0} {$r < 4} {incr r} { device cap_cmim $x [yc1 $r] w 2.4 l 2.4 }

    # shorted dummies on the edge rows
    rect metal5 [expr {$x - 0.5}] [expr {[yc1 0] - 2.82}] [expr {$x + 0.5}] [expr {[yc1 0] - 1.5}]
    via via5 $x [expr {[yc1 0] - 2.41}] 0.62 0.62
    rect metal5 [expr {$x - 0.5}] [expr {[yc1 3] + 1.5}] [expr {$x + 0.5}] [expr {[yc1 3] + 2.82}]
    via via5 $x [expr {[yc1 3] + 2.41}] 0.62 0.62
    # top plates joined on topmetal2, whose fringe onto the bottom plates is far weaker than a topmetal1 strap's
    foreach r {0 3} {
        set sign [expr {$r == 0 ? -1 : 1}]
        rect metal6 [expr {$x - 1.0}] [yc1 $r] [expr {$x + 1.0}] [expr {[yc1 $r] + 3.2 * $sign}]
    }
    # the upper dummy row is left off the strap and tied to vssa, which shortens the strap beside the next group's
    set last [expr {$j == 0 || $j == 21 ? 3 : 2}]
    for {set r 0} {$r <= $last} {incr r} { via via6 $x [yc1 $r] 1.9 1.9 }
    rect metal7 [expr {$x - 1.0}] [expr {[yc1 0] - 1.0}] [expr {$x + 1.0}] [expr {[yc1 $last] + 1.0}]
    if {$j == 0 || $j == 21} {
        # the side columns are tied to vssa at the tap strip, so that no slice input carries their plates
        continue
    }

    # below the array the top plate leaves on metal5 from the dummy tab, since thick top metal would load the slice input more
    rect metal5 [expr {$x - 0.1}] [expr {[yu $m] - 0.1}] [expr {$x + 0.1}] [expr {[yc1 0] - 1.5}]

    # bottom plates up to the switch buses
    set nets {}
    foreach r {1 2} {
        set b [dict get $bottoms [list $j $r]]
        if {[lsearch $nets $b] < 0} {lappend nets $b}
    }
    foreach net $nets offset [lrange {-0.6 0.6} 0 [llength $nets]-1] {
        set xt [expr {$x + $offset}]
        set first 0
        foreach r {1 2} {
            if {[dict get $bottoms [list $j $r]] eq $net} {
                via via4 $xt [expr {[yc1 $r] + 1.5}] 0.2 0.3
                if {!$first} {set first $r}
            }
        }
        dict lappend reach1 $net $xt
        dict lappend tracks1 $net [list $xt [expr {[yc1 $first] + 1.35}]]
    }
}

# upper dummy row to the side columns
rect metal5 [xc1 0] [expr {[yc1 3] + 2.3}] [xc1 21] [expr {[yc1 3] + 2.82}]

# top-plate buses, nested so that no strap crosses another bus
for {set m 0} {$m < 10} {incr m} {
    set a [expr {$m + 1}]
    set b [expr {20 - $m}]
    rect metal5 [expr {[xc1 $a] - 0.1}] [expr {[yu $m] - 0.1}] [expr {[xc1 $b] + 0.1}] [expr {[yu $m] + 0.1}]
}

# drops from the buses to the pair gates
# a drop falls straight onto its gate where the bus spans it; a gate beyond its bus is reached by a metal3 jog
# and a drop midway between two columns, so that no drop runs under another group's strap
set dropx1 {}
foreach net {GP0 GN0 GP1 GN1 GP2 GN2 GP3 GN3 GP4 GN4} {
    set m [lsearch $order $net]
    set xg [dict get $gates $net]
    set y [yu $m]
    set x1 [xc1 [expr {$m + 1}]]
    set x2 [xc1 [expr {20 - $m}]]
    if {[string index $net 1] eq "P"} {set ytrack [expr {$yc - 0.6}]} else {set ytrack [expr {$yc - 1.2}]}
    if {$xg > $x1 + 0.5 && $xg < $x2 - 0.5} {
        via via4 $xg $y 0.2 0.3
        rect metal4 [expr {$xg - 0.1}] [expr {$ytrack - 0.15}] [expr {$xg + 0.1}] [expr {$y + 0.15}]
        continue
    }
    set j [lsearch -real -sorted -bisect [lmap c $colx {expr {$c + $shift}}] $xg]
    set xv [expr {([xc1 $j] + [xc1 [expr {$j + 1}]]) / 2.0}]
    lappend dropx1 $xv
    via via4 $x2 $y 0.3 0.3
    via metal4 $x2 $y 0.5 0.3
    via via3 $x2 $y
    rect metal3 [expr {$x2 - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
    via via3 $xv $y
    if {abs($xv - $xg) < 0.6} {
        rect metal4 [expr {$xg - 0.15}] [expr {$ytrack - 0.15}] [expr {$xg + 0.15}] [expr {$y + 0.15}]
        continue
    }
    set ylow [expr {$yc + 12.2}]
    rect metal4 [expr {$xv - 0.15}] [expr {$ylow - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
    via via3 $xv $ylow
    rect metal3 [expr {min($xv, $xg) - 0.15}] [expr {$ylow - 0.15}] [expr {max($xv, $xg) + 0.15}] [expr {$ylow + 0.15}]
    via via3 $xg $ylow
    rect metal4 [expr {$xg - 0.15}] [expr {$ytrack - 0.15}] [expr {$xg + 0.15}] [expr {$ylow + 0.15}]
}

# vssa shields between slices
# a topmetal1 and topmetal2 fence stands in every gap between two slices' columns and reaches the upper dummy line;
# below the array it continues on metal5 beside the straps and between the two slices' buses
set gaps {}
for {set j 2} {$j <= 10} {incr j} {
    if {[string index [lindex $order [group $j]] 2] ne [string index [lindex $order [group [expr {$j - 1}]]] 2]} {
        set left [expr {([xc1 [expr {$j - 1}]] + [xc1 $j]) / 2.0}]
        set right [expr {([xc1 [expr {21 - $j}]] + [xc1 [expr {22 - $j}]]) / 2.0}]
        lappend gaps [expr {$j - 2}] $left $right
    }
}
foreach {m left right} $gaps {
    set ys [expr {([yu $m] + [yu [expr {$m + 1}]]) / 2.0}]
    rect metal5 [expr {$left - 0.15}] [expr {$ys - 0.1}] [expr {$right + 0.15}] [expr {$ys + 0.1}]
    foreach x [list $left $right] {
        # the metal5 leg steps aside where a gate drop falls in the same gap, to keep off the drop
        set xf $x
        foreach xv $dropx1 {
            if {abs($xv - $x) < 0.8} {set xf [expr {$x + ($x < $xc ? 1.0 : -1.0)}]}
        }
        set yj [expr {[yc1 0] - 4.0}]
        rect metal5 [expr {$xf - 0.15}] [expr {$ys - 0.1}] [expr {$xf + 0.15}] [expr {$yj + 0.15}]
        rect metal5 [expr {min($x, $xf) - 0.15}] [expr {$yj - 0.15}] [expr {max($x, $xf) + 0.15}] [expr {$yj + 0.15}]
        rect metal5 [expr {$x - 0.15}] [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {[yc1 0] + 2.5}]
        via via5 $x [expr {[yc1 0] - 2.5}] 0.62 0.62

        rect metal6 [expr {$x - 0.95}] [expr {[yc1 0] - 3.2}] [expr {$x + 0.95}] [expr {[yc1 3] + 5.35}]
        rect metal7 [expr {$x - 1.0}] [expr {[yc1 0] - 3.2}] [expr {$x + 1.0}] [expr {[yc1 3] + 5.35}]
        via via6 $x [expr {[yc1 0] - 0.6}] 1.9 1.9
        via via6 $x [expr {[yc1 3] + 4.4}] 1.9 1.9
        via via5 $x [expr {[yc1 3] + 2.56}] 0.62 0.62
    }
}

# switches
set ybase [expr {[yc1 3] + 19.7}]
# nets with one unit, whose buses are short, meet at the gap between the sides
set busp {BN0B BN4A BN2A BN2B BN1B BN3A BN3B BN1A BP1A BP3B BP1B BP3A BP2A BP2B BP4A BP0B}
# the two sides' buses are kept apart, because the inputs are driven in antiphase and a coupling between them counts twice
proc ybp {net} {
    global busp
    set n [lsearch $busp $net]
    return [expr {[yc1 3] + 3.9 + 0.8 * $n + ($n >= 8 ? 3.0 : 0.0)}]
}
# the input buses run low, over the short input switches, and share one track: p side left, n side right
set src {VINP VINN PHI1 PHI2 VREFN VREFP}
proc ysrc {net} {
    global ybase
    return [expr {$ybase + [dict get {VINP 5.5 VINN 5.5 PHI1 7.5 PHI2 11.6 VREFN 13.6 VREFP 15.6} $net]}]
}

# one input and one reference switch for every bottom-plate net, each in the free slots of its side nearest its own bus;
# they stand on a shared tap strip rather than in rings, which would add to the bottom-plate capacitance
set switches {}
set srcx [dict create]
foreach side {P N} {
    for {set i 0} {$i < 5} {incr i} {
        foreach half {A B} count [list $i [expr {4 - $i}]] {
            if {$count == 0} continue
            set net B$side$i$half
            if {$side eq "P"} {set vin VINP} else {set vin VINN}
            if {($side eq "P") == ($half eq "A")} {
                set vref VREFP; set wref [expr {2.5 * $count}]
            } else {
                set vref VREFN; set wref [expr {0.5 * $count}]
            }
            set xs [dict get $reach1 $net]
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            lappend switches [list [expr {$hi - $lo}] [expr {($hi + $lo) / 2}] $net $vin $count $vref $wref]
        }
    }
}
set switches [lsort -real -index 0 $switches]
set free [dict create P {} N {}]
for {set s 0} {$s < 16} {incr s} {
    dict lappend free P $s
    dict lappend free N [expr {$s + 16}]
}

foreach sw $switches {
    lassign $sw span middle net vin win vref wref
    set side [string index $net 1]
    set near {}
    foreach s [dict get $free $side] { lappend near [list [expr {abs($xc + ($s - 15.5) * 2.9 - $middle)}] $s] }
    set near [lsort -real -index 0 $near]
    set pair [lsort -integer [list [lindex $near 0 1] [lindex $near 1 1]]]
    dict set free $side [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact [dict get $free $side] [lindex $pair 0]] [lindex $pair 1]]
    foreach {w gate source} [list $win PHI1 $vin $wref PHI2 $vref] s $pair {
        set x [expr {$xc + ($s - 15.5) * 2.9}]
        set ys [expr {$ybase + $w / 2.0 + 0.365}]
        set yt [expr {$ys + $w / 2.0 + 0.365}]
        device sg13_lv_nmos $x $ys w $w l 0.13 nf 1 viasrc 0 viadrn 0
        low_pad $x $ys $w

        # drain left and down to its bus; the kit's own drain via would sit too close to the gate contact of a 0.5 um device
        set yb [ybp $net]
        via via1 [sd_x $x 0.13 -1] $ys 0.3 0.21
        rect metal2 [expr {$x - 0.8}] [expr {$ys - 0.105}] [expr {$x - 0.105}] [expr {$ys + 0.105}]
        rect metal2 [expr {$x - 0.8}] [expr {$yb - 0.15}] [expr {$x - 0.6}] [expr {$ys + 0.105}]
        via via2 [expr {$x - 0.7}] $yb 0.2 0.2
        dict lappend reach1 $net [expr {$x - 0.7}]

        # source right and up to its bus
        set yb [ysrc $source]
        via via1 [sd_x $x 0.13 1] $ys 0.3 0.21
        rect metal2 [expr {$x + 0.105}] [expr {$ys - 0.105}] [expr {$x + 0.9}] [expr {$ys + 0.105}]
        via via2 [expr {$x + 0.75}] $ys 0.3 0.21
        rect metal3 [expr {$x + 0.6}] [expr {$ys - 0.105}] [expr {$x + 0.9}] [expr {$yb + 0.15}]
        via via3 [expr {$x + 0.75}] $yb 0.3 0.2
        dict lappend srcx $source [expr {$x + 0.75}]

        # gate across to its own riser
        set yb [ysrc $gate]
        rect metal2 [expr {$x - 1.0}] [expr {$yt - 0.29}] [expr {$x + 0.1}] $yt
        via via2 [expr {$x - 0.9}] [expr {$yt - 0.145}] 0.2 0.29
        rect metal3 [expr {$x - 1.0}] [expr {$yt - 0.29}] [expr {$x - 0.8}] [expr {$yb + 0.15}]
        via via3 [expr {$x - 0.9}] $yb 0.2 0.2
        dict lappend srcx $gate [expr {$x - 0.9}]
    }
}

# bottom-plate buses and the array tracks that reach them
dict for {net points} $tracks1 {
    foreach point $points {
        lassign $point xt ylow
        set yb [ybp $net]
        rect metal4 [expr {$xt - 0.1}] $ylow [expr {$xt + 0.1}] [expr {$yb + 0.15}]
        via via3 $xt $yb 0.2 0.2
    }
}
foreach net $busp {
    set xs [dict get $reach1 $net]
    set y [ybp $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.1}]
}

# source and clock buses
foreach net $src {
    set y [ysrc $net]
    set xs [dict get $srcx $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect metal4 $x1 [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.1}]
    pin $net metal4 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.6}] [expr {$y + 0.1}]
}

# vssa
set ytap [expr {$ybase - 0.75}]
rect psubdiff [expr {$xc - 47.2}] [expr {$ytap - 0.25}] [expr {$xc + 47.2}] [expr {$ytap + 0.25}]
rect psubdiffcont [expr {$xc - 47.0}] [expr {$ytap - 0.15}] [expr {$xc + 47.0}] [expr {$ytap + 0.15}]
rect metal1 -3.2 [expr {$ytap - 0.2}] [expr {[xc1 21] + 0.3}] [expr {$ytap + 0.2}]
foreach j {0 21} {
    set x [xc1 $j]
    rect metal5 [expr {$x - 0.25}] [expr {[yc1 3] + 1.5}] [expr {$x + 0.25}] [expr {$ytap + 0.15}]
    foreach layer {via4 via3 via2 via1} { via $layer $x $ytap }
    foreach layer {metal2 metal3 metal4} { via $layer $x $ytap 0.4 0.4 }
}
via via1 -3.0 $ytap
via via1 -3.0 $ystrip
via via2 -3.0 [ybus2 VSSA]
rect metal2 -3.2 [expr {[ybus2 VSSA] - 0.15}] -2.8 [expr {$ytap + 0.2}]
pin VSSA metal2 -3.2 60.0 -2.8 61.0

select top cell
gds write $top.gds

quit -noprompt
