# Multiplier layout

# place a kit device centred on x y
proc mult_place {name type x y args} {
    device $name $type $x $y {*}$args
    select cell $name
    set bounds [box values]
    box 0um 0um 1um 1um
    set unit [lindex [box values] 2]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / (2.0 * $unit)}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / (2.0 * $unit)}]
    select cell $name
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# centred rectangle
proc mult_box {layer x y width height} {
    wire $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 on a strip (tall pad) or on a gate contact (wide pad)
proc mult_via1 {x y {shape strip}} {
    if {$shape eq "strip"} {set size {0.26 0.42}} else {set size {0.42 0.26}}
    mult_box m1 $x $y {*}$size
    mult_box m2 $x $y {*}$size
    mult_box via1 $x $y 0.26 0.26
}

proc mult_via2 {x y} {
    mult_box m2 $x $y 0.38 0.38
    mult_box m3 $x $y 0.38 0.38
    mult_box via2 $x $y 0.28 0.28
}

proc mult_via3 {x y} {
    mult_box m3 $x $y 0.42 0.42
    mult_box m4 $x $y 0.42 0.42
    mult_box via3 $x $y 0.32 0.32
}

# horizontal metal2 track and vertical metal3 trunk
proc mult_track {y x1 x2} {
    wire m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc mult_trunk {x y1 y2} {
    wire m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# substrate or well tap strip with metal1 on top
proc mult_tap {kind x1 x2 y} {
    if {$kind eq "well"} {set diff mvnsd; set contact mvnsc} else {set diff mvpsd; set contact mvpsc}
    wire $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    wire $contact [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    wire li [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    wire viali [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    wire m1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
}

# x of strip i of a device with nf fingers of length l
proc mult_strip {x nf l i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

# dummy with every terminal on its metal1 sheet
proc mult_dummy {name type x y w l} {
    mult_place $name $type $x $y w $w l $l nf 1 guard 0
    set half [expr {$l / 2.0 + 0.145 + 0.115}]
    set pad [expr {$w / 2.0 + ($type eq "pfet_g5v0d10v5" ? 0.435 : 0.39)}]
    wire m1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
}

# multiplier cell
# Coordinates are in um with x = 0 on the cell's axis. Each row keeps its
# nets on horizontal metal2 tracks over the device strips, and vertical
# metal3 trunks join the rows.
proc draw_mult {} {
    begin mult
    set nmos nfet_g5v0d10v5
    set pmos pfet_g5v0d10v5

    # NMOS row 1, squarer quad and FVF inputs
    # The quad's strips run ion sp iop sn ion sn iop sp ion, so the eight
    # fingers are squarers 1 4 3 2 2 3 4 1 and each squarer has one finger
    # of each current direction.
    set slot1 {yp 7.45 iop 5.0 xp 3.145 dp 1.92 sp 1.28 sn -1.28 dn -1.92 xn -3.145 ion -5.0 yn -7.45}
    mult_place quad $nmos 0 0 w 14.35 l 4 nf 8 guard 0
    set i 0
    foreach net {ion sp iop sn ion sn iop sp ion} {
        mult_via1 [mult_strip 0 8 4 $i] [dict get $slot1 $net]
        incr i
    }
    set i 0
    foreach net {yp yn yp yn yn yp yn yp} {
        set x [expr {[mult_strip 0 8 4 $i] + 2.145}]
        mult_via1 $x [expr {$net eq "yp" ? 7.45 : -7.45}] gate
        incr i
    }
    mult_dummy quad_left $nmos -20.4 0 14.35 4
    mult_dummy quad_right $nmos 20.4 0 14.35 4
    mult_place inputp $nmos 25.8 0 w 5.74 l 4 nf 1 guard 0
    mult_place inputn $nmos 31.2 0 w 5.74 l 4 nf 1 guard 0
    mult_dummy input_right $nmos 36.6 0 5.74 4
    mult_via1 23.655 1.92
    mult_via1 27.945 1.28
    mult_via1 29.055 -1.92
    mult_via1 33.345 -1.28
    mult_via1 25.8 3.145 gate
    mult_via1 31.2 -3.145 gate

    # row 1 tracks and gate lines
    mult_track 7.45 -24 15.015
    mult_track -7.45 -24 15.015
    mult_track 5.0 -10.5 8.58
    mult_track -5.0 -17.16 17.16
    mult_track 1.28 -12.87 27.945
    mult_track -1.28 -4.29 33.345
    mult_track 1.92 -1.145 23.655
    mult_track -1.92 1.145 29.055
    mult_track 3.145 25.8 39
    mult_track -3.145 31.2 39

    # row 1 taps, with the dummies tied to them
    mult_tap substrate -24.5 39.5 -9.0
    mult_tap substrate -24.5 39.5 9.0
    foreach x {-20.4 20.4 36.6} {
        wire m1 [expr {$x - 0.5}] -9.0 [expr {$x + 0.5}] 9.0
    }

    # NMOS row 2, feedback pairs split P N | N P about the axis
    set y2 16.5
    mult_place feed_left $nmos -13.9 $y2 w 10 l 0.5 nf 4 guard 0
    mult_place feed_right $nmos 13.9 $y2 w 10 l 0.5 nf 4 guard 0
    set strips [dict create vss [expr {$y2 - 4.16}] sp [expr {$y2 + 4.16}] sn [expr {$y2 + 3.52}]]
    foreach {x nets gates} {-13.9 {vss sp vss sn vss} {p p n n} 13.9 {vss sn vss sp vss} {n n p p}} {
        set i 0
        foreach net $nets {
            mult_via1 [mult_strip $x 4 0.5 $i] [dict get $strips $net]
            incr i
        }
        set i 0
        foreach gate $gates {
            set fx [expr {[mult_strip $x 4 0.5 $i] + 0.395}]
            mult_via1 $fx [expr {$gate eq "p" ? $y2 + 5.275 : $y2 - 5.275}] gate
            incr i
        }
    }
    foreach x {-16.95 16.95} {
        mult_dummy feed_dummy[expr {$x < 0 ? "_left" : "_right"}] $nmos $x $y2 10 0.5
        mult_via1 $x [expr {$y2 - 4.16}]
    }
    mult_track [expr {$y2 + 5.275}] -15.6 15.085
    mult_track [expr {$y2 - 5.275}] -13.505 13.505
    mult_track [expr {$y2 + 4.16}] -14.69 14.69
    mult_track [expr {$y2 + 3.52}] -13.11 13.11
    mult_track [expr {$y2 - 4.16}] -18.2 18.2

    # bias mirror, tails and level shifts about the axis
    mult_place mirror_left $nmos -5.6 $y2 w 4 l 2 nf 2 guard 0
    mult_place mirror_right $nmos 5.6 $y2 w 4 l 2 nf 2 guard 0
    mult_place shift $nmos 0 $y2 w 1 l 2 nf 2 guard 0
    mult_dummy mirror_dummy_left $nmos -10.1 $y2 4 2
    mult_dummy mirror_dummy_right $nmos 10.1 $y2 4 2
    foreach x {-10.1 -5.6 5.6 10.1} {
        mult_via1 $x [expr {$y2 - 1.6}]
    }
    mult_track [expr {$y2 - 1.6}] -18.2 18.2
    mult_via1 -3.31 [expr {$y2 + 1.28}]
    mult_via1 3.31 [expr {$y2 + 1.28}]
    mult_track [expr {$y2 + 1.28}] -3.31 -2.29
    mult_track [expr {$y2 + 1.28}] 2.29 3.31
    # ib gate line, with the diode strip bridged up to it
    wire m1 -7.725 [expr {$y2 + 2.16}] 8.005 [expr {$y2 + 2.39}]
    wire m1 7.775 [expr {$y2 + 1.9}] 8.005 [expr {$y2 + 2.39}]
    foreach x {-2.29 0 2.29} {
        mult_via1 $x $y2
        mult_via2 $x $y2
    }
    mult_via1 -1.145 [expr {$y2 + 0.775}] gate
    mult_via2 -1.145 [expr {$y2 + 0.775}]
    mult_via1 1.145 [expr {$y2 - 0.775}] gate
    mult_via2 1.145 [expr {$y2 - 0.775}]
    mult_via1 -7.89 [expr {$y2 + 0.3}]
    mult_via2 -7.89 [expr {$y2 + 0.3}]

    # row 2 taps
    mult_tap substrate -18.6 18.6 [expr {$y2 + 7.0}]

    # FVF capacitors, top plates facing the axis
    mult_place compp cap_mim_m3_1 -27.25 $y2 w 16 l 16
    select cell compp
    sideways
    select clear
    mult_place compn cap_mim_m3_1 27.25 $y2 w 16 l 16
    wire m4 -19.0 [expr {$y2 - 0.3}] -1.145 [expr {$y2 + 0.3}]
    wire m4 1.145 [expr {$y2 - 0.3}] 19.0 [expr {$y2 + 0.3}]
    mult_via3 -1.145 $y2
    mult_via3 1.145 $y2

    # PMOS array, one letter a finger
    # B biasp, P sourcep, N sourcen, I subtractp, J subtractn. Each row is
    # its own point mirror with P and N, and I and J, exchanged, and so is
    # the array, so each pair shares one centroid.
    set rows {
        IJIJIJIJIJIJIJIJIJIJ
        JIJIJIJIJIJIJIJIJIJIJI
        IJIJIPNPNNBBPPNPNJIJIJ
        JIJIJIJIJIJIJIJIJIJIJI
        IJIJIJIJIJIJIJIJIJIJ
    }
    set drain {B pbias P dp N dn I iop J ion}
    set slot {pbias 1.6 iop 0.96 dp 0.32 dn -0.32 ion -0.96 vdd -1.6}
    set base 27.0
    set top [expr {$base + 7.0 * [llength $rows]}]
    wire nwell -36.4 [expr {$base - 1.0}] 36.4 [expr {$top + 1.0}]
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        mult_tap well -35.6 35.6 [expr {$base + 7.0 * $k}]
        mult_via1 0 [expr {$base + 7.0 * $k}] gate
        mult_via2 0 [expr {$base + 7.0 * $k}]
    }
    set r 0
    foreach row $rows {
        set y [expr {$base + 3.5 + 7.0 * $r}]
        set cells [expr {[string length $row] / 2}]
        set spans [dict create]
        for {set c 0} {$c < $cells} {incr c} {
            set x [expr {($c - ($cells - 1) / 2.0) * 5.4}]
            mult_place pmos_${r}_$c $pmos $x $y w 4 l 2 nf 2 guard 0
            mult_via1 $x [expr {$y - 1.6}]
            foreach side {0 1} sx [list [expr {$x - 2.29}] [expr {$x + 2.29}]] {
                set net [dict get $drain [string index $row [expr {2 * $c + $side}]]]
                mult_via1 $sx [expr {$y + [dict get $slot $net]}]
                dict lappend spans $net $sx
            }
            # gate line to the pbias track
            mult_via1 [expr {$x - 1.145}] [expr {$y + 2.32}] gate
            wire m2 [expr {$x - 1.305}] [expr {$y + 1.6}] [expr {$x - 0.985}] [expr {$y + 2.32}]
        }
        set edge [expr {($cells + 1) / 2.0 * 5.4}]
        foreach x [list [expr {-$edge}] $edge] {
            mult_dummy pmos_${r}_dummy[expr {$x < 0 ? "_left" : "_right"}] $pmos $x $y 4 2
            mult_via1 $x [expr {$y - 1.6}]
        }
        set first [expr {-($cells - 1) / 2.0 * 5.4}]
        wire m1 [expr {$first - 2.125}] [expr {$y + 2.205}] [expr {-$first + 2.125}] [expr {$y + 2.435}]
        mult_track [expr {$y - 1.6}] [expr {-$edge}] $edge
        mult_track [expr {$y + 1.6}] [expr {$first - 1.145}] [expr {-$first - 1.145}]
        dict for {net xs} $spans {
            if {$net eq "pbias"} continue
            set xs [concat $xs [dict get {dp -1.145 dn 1.145 iop -10.5 ion 10.5} $net]]
            mult_track [expr {$y + [dict get $slot $net]}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
        foreach {net x} {pbias -7.89 iop -10.5 ion 10.5 vdd 0} {
            mult_via2 $x [expr {$y + [dict get $slot $net]}]
        }
        if {[dict exists $spans dp]} {
            mult_via2 -1.145 [expr {$y + [dict get $slot dp]}]
            mult_via2 1.145 [expr {$y + [dict get $slot dn]}]
            set dprow $y
        }
        incr r
    }

    # metal3 trunks
    set last [expr {$base + 3.5 + 7.0 * ([llength $rows] - 1)}]
    mult_trunk -10.5 5.0 [expr {$top + 1.5}]
    mult_trunk 10.5 -5.0 [expr {$top + 1.5}]
    mult_trunk 0 $y2 [expr {$top + 1.5}]
    mult_trunk -7.89 [expr {$y2 + 0.3}] [expr {$last + 1.6}]
    mult_trunk -1.145 1.92 [expr {$dprow + [dict get $slot dp]}]
    mult_trunk 1.145 -1.92 [expr {$dprow + [dict get $slot dn]}]
    mult_trunk -6.0 1.28 [expr {$y2 + 4.16}]
    mult_trunk 6.0 -1.28 [expr {$y2 + 3.52}]
    mult_trunk -2.29 [expr {$y2 - 0.2}] [expr {$y2 + 2.0}]
    mult_trunk 2.29 [expr {$y2 - 0.2}] [expr {$y2 + 2.0}]
    foreach {x y} [list -10.5 5.0 10.5 -5.0 -6.0 1.28 6.0 -1.28 -1.145 1.92 1.145 -1.92 \
            -6.0 [expr {$y2 + 4.16}] 6.0 [expr {$y2 + 3.52}] \
            -2.29 [expr {$y2 + 1.28}] 2.29 [expr {$y2 + 1.28}]] {
        mult_via2 $x $y
    }
    foreach x {-18.2 18.2} {
        mult_trunk $x -9.5 [expr {$y2 + 7.0}]
        foreach y [list -9.0 9.0 [expr {$y2 + 7.0}]] {
            mult_via1 $x $y gate
            mult_via2 $x $y
        }
        mult_via2 $x [expr {$y2 - 1.6}]
        mult_via2 $x [expr {$y2 - 4.16}]
    }

    # ports
    set pintop [expr {$top + 1.7}]
    pin iop m3 -10.7 [expr {$pintop - 1.0}] -10.3 $pintop
    pin ion m3 10.3 [expr {$pintop - 1.0}] 10.7 $pintop
    pin vdd m3 -0.2 [expr {$pintop - 1.0}] 0.2 $pintop
    pin vss m3 -18.4 -9.7 -18.0 -8.7
    pin yp m2 -24.16 7.29 -23.16 7.61
    pin yn m2 -24.16 -7.61 -23.16 -7.29
    pin xp m2 38.16 2.985 39.16 3.305
    pin xn m2 38.16 -3.305 39.16 -2.985
    pin ib m1 6.0 [expr {$y2 + 2.16}] 7.0 [expr {$y2 + 2.39}]
    pin fvop m3 -2.49 [expr {$y2 + 1.5}] -2.09 [expr {$y2 + 2.2}]
    pin fvon m3 2.09 [expr {$y2 + 1.5}] 2.49 [expr {$y2 + 2.2}]
    pin fvip m2 -15.76 [expr {$y2 + 5.115}] -14.76 [expr {$y2 + 5.435}]
    pin fvin m2 -13.665 [expr {$y2 - 5.435}] -12.665 [expr {$y2 - 5.115}]
}
