# Mysdra drawn core
# Draws mult, iamp and cmfb from the kit's device generators and writes
# build/layout/NAME.gds for each. Run it with make layout, which names the
# blocks to draw in the environment variable BLOCKS.

set blocks [expr {[info exists ::env(BLOCKS)] ? $::env(BLOCKS) : "mult iamp cmfb"}]
set output [file normalize build/layout]
file mkdir $output

# device from the kit generator
# Places one generated device with its lower left corner near x y (um) and
# returns the instance name. Parameters follow the generator's names.
proc device {name type x y args} {
    select top cell
    box ${x}um ${y}um ${x}um ${y}um
    return [magic::gencell sky130::sky130_fd_pr__$type $name {*}$args]
}

# wire rectangle
proc wire {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# start a block
proc begin {cell} {
    load $cell -force
    select top cell
}

# save and write a block
proc finish {cell} {
    global output
    select top cell
    set here [pwd]
    cd $output
    save $cell
    gds write $cell
    cd $here
    puts "layout: wrote $output/$cell.gds"
}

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
    # The bottom plates stand 1.4 um clear of the vss trunks, as the MIM rules
    # ask of unrelated metal3, and reach vss through the zero resistors on
    # the outer sides.
    mult_place compp cap_mim_m3_1 -28.75 $y2 w 16 l 16
    select cell compp
    sideways
    select clear
    mult_place compn cap_mim_m3_1 28.75 $y2 w 16 l 16
    wire m4 -20.5 [expr {$y2 - 0.3}] -1.145 [expr {$y2 + 0.3}]
    wire m4 1.145 [expr {$y2 - 0.3}] 20.5 [expr {$y2 + 0.3}]
    mult_via3 -1.145 $y2
    mult_via3 1.145 $y2

    # zero resistors, bottom plate on the upper pad and vss on the lower
    set yr [expr {$y2 - 6.0}]
    device zerop res_high_po_0p69 -39.9 $yr l 7.2
    device zeron res_high_po_0p69 38.08 $yr l 7.2
    foreach x {-38.99 38.99} edge {-37.5 37.5} {
        set top [expr {$yr + 10.8425}]
        mult_via1 $x $top
        mult_via2 $x $top
        wire m3 [expr {min($x, $edge) - 0.2}] [expr {$top - 0.2}] [expr {max($x, $edge) + 0.2}] [expr {$top + 0.2}]
        # lower pad and ring tied down to the row 1 tap
        wire m1 [expr {$x - 0.295}] 8.8 [expr {$x + 0.295}] [expr {$yr + 2.7}]
        mult_box mcon $x $yr 0.17 0.17
    }
    wire m1 -39.285 8.8 -24.3 9.2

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

# Current amplifier layout
# Cascoded 1:10 PMOS current amplifier with its NMOS sink and bias stacks.
# Rows from the bottom: the mirror (eleven units, the input unit in the
# middle, dummies at both ends), the cascodes (the same order, with the
# PMOS bias diodes on the left and the second output cascode on the right),
# and the NMOS row (bias stacks on the left, the sink and its cascode on the
# right). Straps run on metal2 inside the rows and metal3 joins the rows.
# Coordinates are in um. A device is placed by the lower left corner of its
# guard-ring centre line.

# stripe centre x of a generated device
proc iamp_x {x0 l k} {
    return [expr {$x0 + 0.67 + $k * ($l + 0.29)}]
}

# contact column on a stripe
proc iamp_cut {layer x y1 y2} {
    wire $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# stacked contacts at one point
proc iamp_stack {x y layers} {
    foreach layer $layers {
        wire $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# contacts on every listed stripe
proc iamp_cuts {layer x0 l ks y1 y2} {
    foreach k $ks {iamp_cut $layer [iamp_x $x0 $l $k] $y1 $y2}
}

# two-finger PMOS dummy tied to its ring
# Gate, source and drain join the ring, and the row ties it to vdd.
proc iamp_dummy {name x0 y0 w l} {
    device $name pfet_g5v0d10v5 $x0 $y0 w $w l $l nf 2
    set p [expr {$l + 0.29}]
    wire m1 [expr {$x0 + 0.555}] [expr {$y0 + 0.575}] [expr {$x0 + 0.785 + 2 * $p}] [expr {$y0 + 1.3}]
    wire li $x0 [expr {$y0 + 3}] [expr {$x0 + 0.6}] [expr {$y0 + 3.5}]
    set right [expr {$x0 + 1.92 + 2 * $l}]
    wire li [expr {$x0 + 0.6 + 2 * $p}] [expr {$y0 + 3}] $right [expr {$y0 + 3.5}]
}

proc draw_iamp {} {
    begin iamp

    # mirror row
    set ya 0.0
    set la 0.5
    set unit_a 6.08
    iamp_dummy xda_left 0 $ya 20 $la
    for {set k 0} {$k < 11} {incr k} {
        set x0 [expr {2.92 + $k * $unit_a}]
        device xa_$k pfet_g5v0d10v5 $x0 $ya w 20 l $la nf 6
        # sources to vdd, drains to mid_out or, in the middle, mid_in
        iamp_cuts via1 $x0 $la {1 3 5} 1.6 4.4
        if {$k == 5} {
            iamp_cuts via1 $x0 $la {0 2 4 6} 9.6 11.4
        } else {
            iamp_cuts via1 $x0 $la {0 2 4 6} 15.6 18.9
        }
    }
    iamp_dummy xda_right 69.80 $ya 20 $la
    iamp_cuts via1 0 $la {0 1 2} 1.6 4.4
    iamp_cuts via1 69.80 $la {0 1 2} 1.6 4.4
    wire m2 0.3 1.5 72.4 4.5
    wire m2 33.6 9.5 39.1 11.5
    wire m2 3.2 15.5 69.5 19.0
    # gate strap iin on the top contacts
    wire m1 3.755 21.215 68.965 21.445
    wire m1 35.0 21.215 35.6 21.75
    iamp_stack 35.3 21.5 {via1 via2}

    # cascode row
    set yb 23.52
    set lb 1
    set unit_b 3.92
    iamp_dummy xdb_left 10.88 $yb 20 $lb
    for {set k 0} {$k < 11} {incr k} {
        set x0 [expr {10.88 + ($k + 1) * $unit_b}]
        device xb_$k pfet_g5v0d10v5 $x0 $yb w 20 l $lb nf 2
        if {$k == 5} {
            iamp_cuts via1 $x0 $lb {1} 30.1 31.9
            iamp_cuts via1 $x0 $lb {0 2} 35.0 35.9
        } else {
            iamp_cuts via1 $x0 $lb {1} 25.1 28.4
            iamp_cuts via1 $x0 $lb {0 2} 38.6 42.4
        }
    }
    iamp_dummy xdb_right 57.92 $yb 20 $lb
    wire m2 15.5 25.0 57.2 28.5
    wire m2 35.9 30.0 38.1 32.0
    wire m2 34.8 34.0 37.95 36.0
    wire m2 15.2 38.5 89.2 42.5
    # gate strap vbp on the top contacts
    wire m1 15.635 44.735 57.085 44.965
    iamp_stack 15.9 44.95 {via1}
    wire m2 15.7 44.75 16.1 47.2

    # second output cascode, gate contacts below only
    # Its generator drains (outer stripes) take mid_casc, so the ten inner
    # stripes carry out and the output node stays small.
    set xt 62.44
    set yt [expr {$yb + 22.02 - 16.67}]
    device xtop pfet_g5v0d10v5 $xt $yt w 15 l 1 nf 20 topc 0
    iamp_cuts via1 $xt 1 {0 2 4 6 8 10 12 14 16 18 20} 38.6 42.4
    wire m1 63.275 29.45 88.745 29.68
    wire m1 63.3 29.3 63.9 29.68
    iamp_stack 63.6 29.5 {via1 via2}
    wire m3 63.3 29.3 63.9 37.6
    foreach k {1 3 5 7 9 11 13 15 17 19} {
        set x [iamp_x $xt 1 $k]
        wire m1 [expr {$x - 0.115}] 44.8 [expr {$x + 0.115}] 47.5
    }
    # one nwell over every PMOS
    wire nwell -0.475 -0.475 [expr {$xt + 27.14 + 0.475}] 46.015
    wire li 61.8 35.0 62.5 35.5

    # PMOS bias diodes, sources to vdd on the left stripe
    device xp_bias pfet_g5v0d10v5 0.5 42.52 w 1 l 3 nf 1
    device xp_bias2 pfet_g5v0d10v5 0.5 38.5 w 1 l 8 nf 1
    foreach {y0 l} {42.52 3 38.5 8} {
        wire li 0.5 [expr {$y0 + 1.3}] 1.1 [expr {$y0 + 1.7}]
        iamp_stack 1.17 [expr {$y0 + 1.5}] {via1 via2}
        set xd [iamp_x 0.5 $l 1]
        wire m1 [expr {$xd - 0.4}] [expr {$y0 + 1.9}] [expr {$xd + 0.115}] [expr {$y0 + 2.445}]
        iamp_stack $xd [expr {$y0 + 1.5}] {via1}
    }
    wire m3 0.87 1.8 1.47 44.33
    iamp_stack 1.17 3.0 {via2}
    # vbp from the diode to the cascode gates
    wire m2 4.26 43.8 4.66 47.2
    wire m2 1.37 46.6 16.1 47.2
    # vbp2 from the diode to the second cascode
    wire m2 9.26 37.0 9.66 40.21
    iamp_stack 9.46 37.3 {via2}
    wire m3 9.16 37.0 63.9 37.6

    # row joins on metal3
    foreach x {16.36 28.36 44.36 56.36} {
        wire m3 [expr {$x - 0.5}] 15.5 [expr {$x + 0.5}] 28.5
        wire via2 [expr {$x - 0.4}] 15.7 [expr {$x + 0.4}] 18.8
        wire via2 [expr {$x - 0.4}] 25.2 [expr {$x + 0.4}] 28.3
    }
    wire m3 37.2 9.5 37.8 32.0
    iamp_stack 37.5 10.5 {via2}
    iamp_stack 37.5 31.0 {via2}
    wire m3 35.0 21.2 35.6 36.0
    iamp_stack 35.3 34.4 {via2}
    # cascode-row dummies to vdd
    foreach x {12.84 59.88} {
        wire m3 [expr {$x - 0.3}] 1.8 [expr {$x + 0.3}] 24.9
        iamp_stack $x 3.0 {via2}
        iamp_stack $x 24.45 {via1 via2}
    }

    # NMOS row, gate contacts above only
    set yd 49.54
    set ln 2
    set xc 63.89
    set xs 57.19
    device xn_sink_casc nfet_g5v0d10v5 $xc $yd w 20 l $ln nf 10 botc 0
    device xn_sink nfet_g5v0d10v5 $xs $yd w 16 l 0.8 nf 4 botc 0
    # sink_mid strap
    iamp_cuts via1 $xs 0.8 {1 3} 57.64 60.44
    iamp_cuts via1 $xc $ln {0 2 4 6 8 10} 57.64 60.44
    wire m2 58.65 57.54 87.76 60.54
    # out joins the two cascodes through one short bar
    foreach k {1 3 5 7 9} {
        set x [iamp_x $xc $ln $k]
        wire m1 [expr {$x - 0.115}] 47.0 [expr {$x + 0.115}] 50.3
    }
    wire m1 64.285 47.0 87.735 47.5
    # ctl on the sink gates
    wire m1 58.025 66.355 62.055 66.585
    iamp_stack 60.04 66.6 {via1 via2}
    wire m3 59.74 66.3 60.34 73.5
    # sink cascode ring to the sink ring
    wire li 62.8 52.0 63.98 52.4

    # bias stacks, copies side by side
    set lows {xn_copy_low 1.0 1 xn_bias_low 5.63 2 xn_copy2_low 12.55 1}
    foreach {name x0 nf} $lows {
        device $name nfet_g5v0d10v5 $x0 $yd w 10 l $ln nf $nf botc 0
    }
    set yt2 [expr {$yd + 21.62 - 3.93}]
    set yt1 [expr {$yd + 21.62 - 2.93}]
    device xn_copy_top nfet_g5v0d10v5 1.0 $yt1 w 1 l $ln nf 1
    device xn_bias_top nfet_g5v0d10v5 5.63 $yt2 w 2 l $ln nf 1
    device xn_copy2_top nfet_g5v0d10v5 12.55 $yt1 w 1 l $ln nf 1
    foreach {x0 ytop} [list 1.0 $yt1 5.63 $yt2 12.55 $yt1] {
        wire li [expr {$x0 - 0.085}] [expr {$yd + 11.62}] [expr {$x0 + 0.085}] $ytop
    }
    # sources to the vss bar, ring contacts where they cross
    set vss_x [list 1.67 6.30 10.88 15.51]
    foreach k {0 2 4} {lappend vss_x [iamp_x $xs 0.8 $k]}
    foreach x $vss_x {
        wire m1 [expr {$x - 0.115}] 48.2 [expr {$x + 0.115}] 50.3
        wire mcon [expr {$x - 0.085}] [expr {$yd - 0.085}] [expr {$x + 0.085}] [expr {$yd + 0.085}]
    }
    wire m1 0.8 48.2 62.5 48.7
    # bias_low gates and diode
    wire m1 1.835 60.355 15.345 60.585
    wire m1 8.4 60.1 8.8 60.585
    # stack middles up to the top devices
    foreach {x ytop} [list 3.96 $yt1 8.59 $yt2 13.22 $yt1] {
        iamp_cut via1 $x 54.9 55.3
        set yc [expr {$ytop + 1.465}]
        iamp_stack $x $yc {via1}
        wire m2 [expr {$x - 0.2}] 54.9 [expr {$x + 0.2}] [expr {$yc + 0.2}]
    }
    # ib on the top gates, bias_top diode, sink cascode gates
    wire m1 1.835 70.355 87.295 70.585
    wire m1 6.185 70.1 6.6 70.585
    # vbp and vbp2 down from the copies
    set yc [expr {$yt1 + 1.465}]
    iamp_stack 1.67 $yc {via1 via2}
    wire m3 1.37 46.6 1.97 [expr {$yc + 0.3}]
    iamp_stack 1.67 46.9 {via2}
    iamp_stack 15.51 $yc {via1 via2}
    wire m3 15.21 37.0 15.81 [expr {$yc + 0.3}]
    iamp_stack 15.51 37.3 {via2}

    # ports
    pin vdd metal2 0.3 1.5 3.0 4.5
    pin vss metal1 0.8 48.2 3.0 48.7
    pin out metal1 74.0 47.0 76.0 47.5
    pin iin metal3 35.0 29.0 35.6 30.0
    pin ctl metal3 59.74 72.5 60.34 73.5
    pin ib metal1 20.0 70.355 22.0 70.585
}

# cmfb drawn block
# Output common-mode feedback from the kit generators. From the top down:
# the PMOS tail row (four tails and the reference in common centroid),
# channel T, the sense row (two ABBA pairs) beside the degeneration
# resistors, channel S, then the NMOS mirror row and the zero resistor on the
# left and the four MIM units on the right. Channels carry one metal3 track a
# net, and metal2 stubs drop from the devices to their tracks.
#
# Unit geometry, in um from a unit's lower left ring centre, read from the
# generators' GDS:
#   pfet w 8 l 4 botc    ring 5.63 x 9.67, drain x 0.555-0.785, source x
#                        4.845-5.075 from y 1.015 to 9.015, gate bar y 0.58-0.81
#   pfet w 10 l 0.5 botc ring 2.13 x 11.67, drain x 0.555-0.785, source x
#                        1.345-1.575 from y 1.015 to 11.015, gate bar x 0.835-1.295
#   nfet w 4 l 4 topc    ring 5.63 x 5.62, drain x 0.555-0.785, source x
#                        4.845-5.075 from y 0.655 to 4.655, gate bar y 4.815-5.045
#   res_high_po_0p35     segments at 0.83 pitch, pads x 0.615-0.865, top pad
#                        y 13.84-15.945 for l 11.25, bottom pad y 0.595-2.7
#   res_high_po_1p41     pads x 0.615-1.925, top pad y 14.39-16.495 for l 11.8
#   cap_mim_m3_1 25x25   metal3 26.86 x 25.4, top plate metal4 0.395-25.005,
#                        bottom plate metal4 strip x 26.36-26.84
# Neighbouring PMOS units share their guard ring sides.

# box snapped to the 5 nm grid
proc cmfb_box {layer x1 y1 x2 y2} {
    set v {}
    foreach c [list $x1 $y1 $x2 $y2] {lappend v [format %.3f [expr {round($c * 200) / 200.0}]]}
    wire $layer {*}$v
}

# centred square
proc cmfb_square {layer x y half} {
    cmfb_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with pads
proc cmfb_via1 {x y} {
    cmfb_square m1 $x $y 0.16
    cmfb_square m2 $x $y 0.16
    cmfb_square via1 $x $y 0.13
}

# via2 onto a track
proc cmfb_via2 {x y} {
    cmfb_square m2 $x $y 0.19
    cmfb_square m3 $x $y 0.2
    cmfb_square via2 $x $y 0.14
}

# via3 with pads
proc cmfb_via3 {x y} {
    cmfb_square m3 $x $y 0.25
    cmfb_square m4 $x $y 0.25
    cmfb_square via3 $x $y 0.16
}

# metal2 stub from a device via to a track
proc cmfb_stub {x y1 y2} {
    cmfb_box m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    cmfb_via1 $x $y1
    cmfb_via2 $x $y2
}

# track span bookkeeping
proc cmfb_reach {net x} {
    global cmfb_span
    if {[info exists cmfb_span($net)]} {
        lassign $cmfb_span($net) lo hi
        set cmfb_span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set cmfb_span($net) [list $x $x]
    }
}

proc draw_cmfb {} {
    global cmfb_span
    array unset cmfb_span
    begin cmfb

    set pitch 5.63
    set nmos_pitch 5.65
    set sense_x 41.05
    set sense_y -18.7
    set sense_pitch 2.13
    set res_x 66.5
    set res_y [expr {$sense_y - 4.045}]
    set nmos_y [expr {$sense_y - 22.0}]
    set zero_x 53.5
    set cap_x 76.0
    set cap_y [expr {$sense_y - 56.7}]
    set left -3.3

    # track heights
    # Capacitance on the sources of the sense devices (p and n) bypasses the
    # degeneration and costs loop margin. Their tracks are short, narrow and
    # far from the gate bus and from the reference sources (pr and nr).
    array set track {tail_bias_t -1.0 source_pr -1.0 source_nr -2.0 source_p -4.0 source_n -5.0}
    foreach {net dy} {outp 1.0 vcm 1.8 outn 2.6 return 3.4 ctl 4.2 ib 5.0 tail_bias 5.8} {
        set track($net) [expr {$sense_y - $dy}]
    }

    # tail row, common centroid about unit 11
    # Tails A to D take 4 units, the reference R 5, each of w 8. The tails of
    # the sense devices (A, C) sit nearest the centre.
    set tail_net {A source_p B source_pr C source_n D source_nr}
    set order {X R R B D A C C A D B R B D A C C A D B R R X}
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        set kind [lindex $order $i]
        if {$kind eq "X"} {
            device tail_$i pfet_g5v0d10v5 $x 0 w 8 l 4 nf 1 topc 0
            cmfb_box m1 [expr {$x + 4.845}] 9.0 [expr {$x + 5.075}] 9.5
            cmfb_box m1 [expr {$x + 4.7}] 0.58 [expr {$x + 5.075}] 1.1
            cmfb_box m1 [expr {$x + 0.555}] 9.0 [expr {$x + 0.785}] 9.5
            continue
        }
        # Drains keep only their li strip, contacted once at the bottom,
        # which halves their capacitance to the well and the gate.
        device tail_$i pfet_g5v0d10v5 $x 0 w 8 l 4 nf 1 topc 0 viadrn 0
        cmfb_box m1 [expr {$x + 4.845}] 9.0 [expr {$x + 5.075}] 9.5
        set xd [expr {$x + 0.67}]
        cmfb_square mcon $xd 1.2 0.085
        if {$kind eq "R"} {
            # reference drain onto the gate bus, the first one also to the trunk
            cmfb_via1 $xd 0.33
            if {$i == 1} {
                cmfb_stub $xd 1.2 $track(tail_bias_t)
                cmfb_reach tail_bias_t $xd
            } else {
                cmfb_via1 $xd 1.2
                cmfb_box m2 [expr {$xd - 0.1}] 0.33 [expr {$xd + 0.1}] 1.2
            }
            continue
        }
        set net [dict get $tail_net $kind]
        cmfb_stub $xd 1.2 $track($net)
        cmfb_reach $net $xd
    }
    # tail gate bus, vdd rail and body ties
    cmfb_box m1 [expr {$pitch + 0.3}] -0.15 [expr {($count - 1) * $pitch - 0.3}] 0.81
    cmfb_box m1 $left 9.42 [expr {$count * $pitch + 0.2}] 9.92
    cmfb_box mcon 0.2 9.585 [expr {$count * $pitch - 0.2}] 9.755

    # sense row, ABBA for each pair
    # A sense_p, B ref_p, C sense_n, D ref_n: source, drain and gate nets.
    set sense_net {
        A {source_p return outp} B {source_pr ctl vcm}
        C {source_n return outn} D {source_nr ctl vcm}
    }
    set order {X A B B A C D D C X}
    set count [llength $order]
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$sense_x + $j * $sense_pitch}]
        set y $sense_y
        set kind [lindex $order $j]
        if {$kind eq "X"} {
            device sense_$j pfet_g5v0d10v5 $x $y w 10 l 0.5 nf 1 topc 0
            cmfb_box m1 [expr {$x + 1.2}] [expr {$y + 0.58}] [expr {$x + 1.575}] [expr {$y + 1.1}]
            cmfb_box m1 [expr {$x + 0.555}] [expr {$y + 11.0}] [expr {$x + 0.785}] [expr {$y + 11.6}]
            cmfb_box m1 [expr {$x + 1.345}] [expr {$y + 11.0}] [expr {$x + 1.575}] [expr {$y + 11.6}]
            continue
        }
        # sources as li strips, as the tail drains
        device sense_$j pfet_g5v0d10v5 $x $y w 10 l 0.5 nf 1 topc 0 viasrc 0
        cmfb_square mcon [expr {$x + 1.46}] [expr {$y + 10.5}] 0.085
        lassign [dict get $sense_net $kind] source drain gate
        cmfb_stub [expr {$x + 1.46}] [expr {$y + 10.5}] $track($source)
        cmfb_stub [expr {$x + 0.67}] [expr {$y + 2.0}] $track($drain)
        cmfb_stub [expr {$x + 1.115}] [expr {$y + 0.695}] $track($gate)
        cmfb_reach $source [expr {$x + 1.46}]
        cmfb_reach $drain [expr {$x + 0.67}]
        cmfb_reach $gate [expr {$x + 1.115}]
    }
    # sense vdd rail and body ties
    set right [expr {$sense_x + $count * $sense_pitch}]
    cmfb_box m1 $left [expr {$sense_y + 11.42}] [expr {$right + 0.2}] [expr {$sense_y + 11.92}]
    cmfb_box mcon [expr {$sense_x + 0.2}] [expr {$sense_y + 11.585}] [expr {$right - 0.2}] [expr {$sense_y + 11.755}]

    # NMOS row, mirror quad ABBA between dummies, then the ib pair
    # r return diode, m mirror, f ib diode, b fold into tail_bias.
    # The rings overlap by all but 0.02 um, which keeps the thick-oxide
    # implants 0.7 um apart, so the shared sides carry no contacts.
    set nmos_net {r return m ctl f ib b tail_bias}
    set order {X r m m r X f b X}
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $nmos_pitch}]
        set y $nmos_y
        set kind [lindex $order $i]
        set sides [list glc [expr {$i == 0}] grc [expr {$i == $count - 1}]]
        device nmos_$i nfet_g5v0d10v5 $x $y w 4 l 4 nf 1 topc 1 botc 0 {*}$sides
        cmfb_box m1 [expr {$x + 4.845}] [expr {$y + 0.2}] [expr {$x + 5.075}] [expr {$y + 0.7}]
        if {$kind eq "X"} {
            cmfb_box m1 [expr {$x + 4.7}] [expr {$y + 4.5}] [expr {$x + 5.075}] [expr {$y + 5.045}]
            cmfb_box m1 [expr {$x + 0.555}] [expr {$y + 0.2}] [expr {$x + 0.785}] [expr {$y + 0.7}]
            continue
        }
        set net [dict get $nmos_net $kind]
        cmfb_stub [expr {$x + 0.67}] [expr {$y + 2.5}] $track($net)
        cmfb_reach $net [expr {$x + 0.67}]
        if {$kind in {r f}} {cmfb_via1 [expr {$x + 0.67}] [expr {$y + 5.35}]}
    }
    # NMOS gate buses
    foreach {first last} {1 4 6 7} {
        cmfb_box m1 [expr {$first * $nmos_pitch + 0.3}] [expr {$nmos_y + 4.815}] \
            [expr {$last * $nmos_pitch + 5.33}] [expr {$nmos_y + 5.9}]
    }

    # degeneration resistors, twelve series segments of 11.25 each
    # Segments 0 to 11 form xr_degen_p and 12 to 23 xr_degen_n, both ends on top.
    device degen res_high_po_0p35 $res_x $res_y l 11.25 nx 24
    for {set k 0} {$k < 24} {incr k} {
        set pad($k) [expr {$res_x + 0.615 + 0.83 * $k}]
    }
    for {set k 0} {$k < 24} {incr k 2} {
        cmfb_box m1 $pad($k) [expr {$res_y + 1.0}] [expr {$pad([expr {$k + 1}]) + 0.25}] [expr {$res_y + 1.5}]
    }
    foreach k {1 3 5 7 9 13 15 17 19 21} {
        cmfb_box m1 $pad($k) [expr {$res_y + 14.3}] [expr {$pad([expr {$k + 1}]) + 0.25}] [expr {$res_y + 14.8}]
    }
    foreach {k net} {0 source_p 11 source_pr 12 source_n 23 source_nr} {
        cmfb_stub [expr {$pad($k) + 0.125}] [expr {$res_y + 15.5}] $track($net)
        cmfb_reach $net [expr {$pad($k) + 0.125}]
    }
    # resistor ring to the vss rail
    cmfb_box m1 [expr {$res_x + 0.2}] [expr {$res_y - 0.25}] [expr {$res_x + 21.2}] [expr {$res_y + 0.25}]
    cmfb_box mcon [expr {$res_x + 0.2}] [expr {$res_y - 0.085}] [expr {$res_x + 21.2}] [expr {$res_y + 0.085}]
    cmfb_box m2 [expr {$res_x + 0.3}] $nmos_y [expr {$res_x + 0.7}] $res_y
    cmfb_via1 [expr {$res_x + 0.5}] $res_y
    cmfb_via1 [expr {$res_x + 0.5}] $nmos_y

    # zero resistor, ctl on top, zero below
    device zero res_high_po_1p41 $zero_x $nmos_y l 11.8
    set zx [expr {$zero_x + 1.27}]
    cmfb_stub $zx [expr {$nmos_y + 15.5}] $track(ctl)
    cmfb_reach ctl $zx
    set zy [expr {$nmos_y + 1.6}]
    cmfb_via1 $zx $zy
    cmfb_via2 $zx $zy
    cmfb_via3 $zx $zy
    cmfb_box m4 [expr {$zx - 0.25}] [expr {$zy - 0.3}] [expr {$cap_x + 1.0}] [expr {$zy + 0.3}]

    # MIM capacitor, four 25 x 25 units
    # A single 50 x 50 plate breaks the kit's 30 um limit on one side.
    for {set a 0} {$a < 2} {incr a} {
        for {set b 0} {$b < 2} {incr b} {
            device cap_${a}_$b cap_mim_m3_1 [expr {$cap_x + 28.06 * $a}] [expr {$cap_y + 26.6 * $b}] w 25 l 25
        }
    }
    # Top plates join in the gap between rows, clear of the bottom plate strips.
    set gap [expr {$cap_y + 25.4}]
    for {set a 0} {$a < 2} {incr a} {
        set x [expr {$cap_x + 28.06 * $a}]
        cmfb_box m4 [expr {$x + 12.0}] [expr {$gap - 0.5}] [expr {$x + 13.0}] [expr {$gap + 1.7}]
        cmfb_box m3 [expr {$x + 2.0}] [expr {$gap - 0.1}] [expr {$x + 6.0}] [expr {$gap + 1.3}]
    }
    cmfb_box m4 [expr {$cap_x + 12.0}] [expr {$gap + 0.3}] [expr {$cap_x + 41.06}] [expr {$gap + 0.9}]
    cmfb_box m3 [expr {$cap_x + 26.76}] [expr {$gap + 3.2}] [expr {$cap_x + 28.16}] [expr {$gap + 7.2}]

    # vss rail, body ties and bottom plates
    cmfb_box m1 $left [expr {$nmos_y - 0.25}] [expr {$cap_x - 0.35}] [expr {$nmos_y + 0.25}]
    cmfb_box mcon 0.2 [expr {$nmos_y - 0.085}] [expr {8 * $nmos_pitch + 5.43}] [expr {$nmos_y + 0.085}]
    cmfb_box mcon [expr {$zero_x + 0.2}] [expr {$nmos_y - 0.085}] [expr {$zero_x + 2.34}] [expr {$nmos_y + 0.085}]
    cmfb_via1 [expr {$cap_x - 0.6}] $nmos_y
    cmfb_via2 [expr {$cap_x - 0.6}] $nmos_y
    cmfb_box m3 [expr {$cap_x - 0.85}] [expr {$nmos_y - 0.3}] [expr {$cap_x + 0.5}] [expr {$nmos_y + 0.3}]

    # trunks, vdd between the PMOS rails and tail_bias between channels
    cmfb_box m2 -3.2 [expr {$sense_y + 11.67}] -2.8 9.67
    cmfb_via1 -3.0 9.67
    cmfb_via1 -3.0 [expr {$sense_y + 11.67}]
    cmfb_box m2 -2.2 $track(tail_bias) -1.8 $track(tail_bias_t)
    cmfb_via2 -2.0 $track(tail_bias_t)
    cmfb_via2 -2.0 $track(tail_bias)
    cmfb_reach tail_bias_t -2.0
    cmfb_reach tail_bias -2.0

    # tracks, pins at the left end
    foreach net {outp vcm outn ctl ib} {cmfb_reach $net -1.4}
    foreach net [array names cmfb_span] {
        lassign $cmfb_span($net) lo hi
        cmfb_box m3 [expr {$lo - 0.3}] [expr {$track($net) - 0.15}] [expr {$hi + 0.3}] [expr {$track($net) + 0.15}]
    }
    foreach net {outp vcm outn ctl ib} {
        pin $net m3 -1.7 [format %.3f [expr {$track($net) - 0.2}]] -0.9 [format %.3f [expr {$track($net) + 0.2}]]
    }
    pin vdd m1 $left 9.42 -2.5 9.92
    pin vss m1 $left [expr {$nmos_y - 0.25}] -2.5 [expr {$nmos_y + 0.25}]
}

# draw each block named
foreach block $blocks {
    puts "layout: drawing $block"
    draw_$block
    finish $block
}
quit -noprompt
