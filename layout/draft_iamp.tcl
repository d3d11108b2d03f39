# iamp layout draft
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
