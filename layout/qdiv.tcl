# qdiv layout: the I half is drawn at x < 0 and mirrored about x = 0 into the Q half.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qdiv.tcl

proc f {value} { format %.3f $value }

proc rect {layer x0 y0 x1 y1} {
    box values [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    paint $layer
}

# a shape and its mirror image in the Q half
proc twin {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc via1 {x y {m1 tall}} {
    if {$m1 eq "tall"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc stack {x y {m1 tall}} { via1 $x $y $m1; via2 $x $y }

proc mirror {x} { expr {-$x} }
proc twin_via1 {x y} { via1 $x $y; via1 [mirror $x] $y }
proc twin_via2 {x y} { via2 $x $y; via2 [mirror $x] $y }
proc twin_stack {x y {m1 tall}} { stack $x $y $m1; stack [mirror $x] $y $m1 }

# a device and its mirror image, orientations as Magic names them
proc place {cell orient x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell $orient child 0 0 parent [f $x]um [f $y]um
}
proc twin_place {cell orient x y} {
    set flipped [dict get {0 h h 0 v 180 180 v} $orient]
    place $cell $orient $x $y
    place $cell $flipped [mirror $x] $y
}

# two neighbouring gate heads of one net drawn as one
proc twin_merge {x0 x1 y} {
    twin poly [expr {$x0 - 0.165}] [expr {$y - 0.165}] [expr {$x1 + 0.165}] [expr {$y + 0.165}]
    twin li [expr {$x0 - 0.165}] [expr {$y - 0.085}] [expr {$x1 + 0.165}] [expr {$y + 0.085}]
    twin m1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
}

# Magic reports a failing script and goes on, so stop here with an exit status instead.
if {[catch {
    drc off
    snap internal
    box values 0 0 0 0
    load qdiv

    # finger widths, nmos (w) and pmos (wp): latch input stages, keepers, output stages, coupling nfets
    set w_latch 3
    set w_keep 1.5
    set w_out 3.75
    set w_couple 1.5
    set wp_latch 7.5
    set wp_keep 3.75
    set wp_out 6.25
    set grow_latch [expr {$w_latch - 1.5}]
    set grow_out [expr {$w_out - 1.5}]
    set grow_latch_p [expr {$wp_latch - 3.75}]
    set grow_out_p [expr {$wp_out - 3.75}]

    # rows, bottom to top
    set width 10.65
    set rail_vdd_low 0.49
    set drv_p [expr {3.3 + $grow_out_p / 2}]
    set strap_drv [expr {$drv_p + 1.3 + $grow_out_p / 2}]
    set pin_level [expr {$drv_p + 2.2 + $grow_out_p / 2}]
    set pd_low [expr {$pin_level + 0.42}]
    set track_ib [expr {$pin_level + 0.84}]
    set track_i [expr {$pin_level + 1.26}]
    set pd_high [expr {$pin_level + 1.68}]
    set drv_n [expr {$pin_level + 3.0 + $grow_out / 2}]
    set hop [expr {$drv_n + 0.35 + $grow_out / 2}]
    set rail_vss [expr {$pin_level + 4.44 + $grow_out}]
    set clk_b2 [expr {$rail_vss + 0.56}]
    set clk_b1 [expr {$rail_vss + 1.05}]
    set lat_n [expr {$rail_vss + 2.46 + $grow_latch / 2}]
    set lat_keep [expr {$lat_n - ($w_latch - $w_keep) / 2}]
    set strap_lat_n [expr {$lat_n - 0.45}]
    set track_x [expr {$lat_n + 1.55 + $grow_latch / 2}]
    set track_yb [expr {$track_x + 0.42}]
    set track_xb [expr {$track_x + 0.84}]
    set track_y [expr {$track_x + 1.26}]
    set lat_p [expr {$track_x + 3.95 + $grow_latch_p / 2}]
    set lat_p_keep [expr {$lat_p + ($wp_latch - $wp_keep) / 2}]
    set strap_lat_p [expr {$lat_p + 1.4 + $grow_latch_p / 2}]
    set clk_t2 [expr {$lat_p + 2.58 + $grow_latch_p / 2}]
    set clk_t1 [expr {$clk_t2 + 0.49}]
    set rail_vdd_high [expr {$clk_t2 + 1.05}]
    set top [expr {$clk_t2 + 1.46}]

    # head and strip offsets of the generated devices
    set p_head [expr {0.32 + $wp_latch / 2}]
    set p_half [expr {$wp_latch / 2}]
    set pk_head [expr {0.32 + $wp_keep / 2}]
    set pk_half [expr {$wp_keep / 2}]
    set po_head [expr {0.32 + $wp_out / 2}]
    set po_half [expr {$wp_out / 2}]
    set n_head [expr {1.025 + $grow_latch / 2}]
    set n_half [expr {0.75 + $grow_latch / 2}]
    set k_head [expr {1.025 + ($w_keep - 1.5) / 2}]
    set k_half [expr {0.75 + ($w_keep - 1.5) / 2}]
    set n1_head [expr {0.87 + $grow_out / 2}]
    set n1_stack [expr {0.9 + $grow_out / 2}]
    set n1_low [expr {-0.905 - $grow_out / 2}]

    # devices
    set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $wp_latch l 0.15 nf 2 guard 0]
    set pfet_keep [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $wp_keep l 0.15 nf 2 guard 0]
    set pfet_out [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $wp_out l 0.15 nf 2 guard 0]
    set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w_latch l 0.15 nf 2 guard 0]
    set nfet_keep [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w_keep l 0.15 nf 2 guard 0]
    set nfet1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w_out l 0.15 nf 1 guard 0 botc 0]
    set nfet_couple [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w_couple l 0.15 nf 1 guard 0 botc 0]
    load qdiv

    # latch, outer to inner: keeper K_x, input stage S_x, input stage S_xb, keeper K_xb.
    # Data gates have their heads in the channel between p and n, clock gates outside.
    # The narrower keepers share the input stages' outer edge, so every clock head lines up.
    foreach {x orient_p orient_n} {
        -8.60 h 0    -7.08 0 h    -6.12 h 0
        -4.60 0 h    -3.64 h 0    -2.12 0 h
    } {
        if {$x == -8.60 || $x == -2.12} {
            twin_place $pfet_keep $orient_p $x $lat_p_keep
            twin_place $nfet_keep $orient_n $x $lat_keep
        } else {
            twin_place $pfet $orient_p $x $lat_p
            twin_place $nfet $orient_n $x $lat_n
        }
    }
    twin_merge -6.84 -6.36 [expr {$lat_p + $p_head}]
    twin_merge -4.36 -3.88 [expr {$lat_p + $p_head}]
    twin_merge -6.84 -6.36 [expr {$lat_n - $n_head}]
    twin_merge -4.36 -3.88 [expr {$lat_n - $n_head}]

    # output stages: ib stage outer, i stage inner, mirror images about x = -5.36.
    # pfet pd gates face the channel, data gates face the rail; nfet heads face the vss rail.
    foreach {x orient} {-4.16 0 -3.20 h -2.24 0 -1.28 h -6.56 h -7.52 0 -8.48 h -9.44 0} {
        twin_place $pfet_out $orient $x $drv_p
    }
    # The coupling data nfets (gates ib and i) are narrower and share the others' head edge.
    set drv_couple [expr {$drv_n + ($w_out - $w_couple) / 2}]
    foreach x {-2.94 -2.50 -0.58 -7.78 -8.22 -10.14} {
        twin_place $nfet1 0 $x $drv_n
    }
    foreach x {-4.86 -5.86} {
        twin_place $nfet_couple 0 $x $drv_couple
    }
    foreach {x0 x1} {-3.92 -3.44 -2.00 -1.52 -7.28 -6.80 -9.20 -8.72} {
        twin_merge $x0 $x1 [expr {$drv_p + $po_head}]
    }
    foreach {x0 x1} {-2.96 -2.48 -8.24 -7.76} {
        twin_merge $x0 $x1 [expr {$drv_p - $po_head}]
    }
    foreach {x0 x1} {-2.94 -2.50 -8.22 -7.78} {
        twin_merge $x0 $x1 [expr {$drv_n + $n1_head}]
    }

    # rails and taps
    foreach {y diffusion contact} [list $rail_vdd_low nsd nsc $rail_vss psd psc $rail_vdd_high nsd nsc] {
        rect $diffusion -10.45 [expr {$y - 0.17}] 10.45 [expr {$y + 0.17}]
        rect li -10.38 [expr {$y - 0.085}] 10.38 [expr {$y + 0.085}]
        rect $contact -10.3 [expr {$y - 0.085}] 10.3 [expr {$y + 0.085}]
        rect m1 -$width [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        rect mcon -10.2 [expr {$y - 0.085}] 10.2 [expr {$y + 0.085}]
    }
    rect nwell -$width 0 $width [expr {$drv_p + $po_half + 0.525}]
    rect nwell -$width [expr {$lat_p - $p_half - 0.525}] $width $top

    # vdd rails joined at both edges
    foreach y [list $rail_vdd_low $rail_vdd_high] { twin_stack -10.4 $y }
    twin m3 -10.55 [expr {$rail_vdd_low - 0.165}] -10.25 [expr {$rail_vdd_high + 0.165}]

    # latch supply strips
    foreach x {-8.12 -7.56 -5.64 -5.08 -3.16 -2.60} {
        twin m1 [expr {$x - 0.115}] [expr {$lat_p + $p_half - 0.1}] [expr {$x + 0.115}] [expr {$rail_vdd_high - 0.1}]
        twin m1 [expr {$x - 0.115}] [expr {$rail_vss + 0.1}] [expr {$x + 0.115}] [expr {$lat_n - $n_half + 0.1}]
    }

    # latch internal nodes between the stacked gates
    foreach {x0 x1} {-7.08 -6.12 -4.60 -3.64} {
        foreach y [list $strap_lat_p $strap_lat_n] {
            twin_via1 $x0 $y
            twin_via1 $x1 $y
            twin m2 $x0 [expr {$y - 0.07}] $x1 [expr {$y + 0.07}]
        }
    }

    # latch channel: drains of x and xb as m1 columns, data gates as li columns
    set keep_n [expr {$lat_keep + $k_half - 0.1}]
    set keep_p [expr {$lat_p_keep - $pk_half + 0.1}]
    set input_n [expr {$lat_n + $n_half - 0.1}]
    set input_p [expr {$lat_p - $p_half + 0.1}]
    foreach {x low high} [list -9.08 $keep_n $keep_p -6.60 $input_n $input_p -4.12 $input_n $input_p -1.64 $keep_n $keep_p] {
        twin m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
    set head_keep [expr {$lat_keep + $k_head}]
    set head_input [expr {$lat_n + $n_head}]
    set head_keep_p [expr {$lat_p_keep - $pk_head}]
    set head_input_p [expr {$lat_p - $p_head}]
    foreach {x head head_p} [list -8.36 $head_keep $head_keep_p -7.32 $head_input $head_input_p \
                                  -5.88 $head_input $head_input_p -4.84 $head_input $head_input_p \
                                  -3.40 $head_input $head_input_p -2.36 $head_keep $head_keep_p] {
        twin m1 [expr {$x - 0.145}] [expr {$head - 0.115}] [expr {$x + 0.145}] [expr {$head + 0.175}]
        twin m1 [expr {$x - 0.145}] [expr {$head_p - 0.175}] [expr {$x + 0.145}] [expr {$head_p + 0.115}]
        twin li [expr {$x - 0.085}] [expr {$head - 0.085}] [expr {$x + 0.085}] [expr {$head_p + 0.085}]
    }
    foreach y [list $track_x $track_yb $track_xb $track_y] {
        rect m2 -9.95 [expr {$y - 0.07}] 9.95 [expr {$y + 0.07}]
    }

    # The four latch nodes run on full-width tracks; only the vias differ between the halves.
    foreach {x y} [list -9.08 $track_x -6.60 $track_x -4.12 $track_xb -1.64 $track_xb \
                        9.08 $track_y 6.60 $track_y 4.12 $track_yb 1.64 $track_yb] {
        via1 $x $y
    }
    foreach {x y} [list -2.36 $track_x 4.84 $track_x 3.40 $track_x \
                        -8.36 $track_xb 7.32 $track_xb 5.88 $track_xb \
                        2.36 $track_y -7.32 $track_y -5.88 $track_y \
                        8.36 $track_yb -4.84 $track_yb -3.40 $track_yb] {
        mcon $x $y
        via1 $x $y
    }

    # clocks: every stub reaches the outer track, so ck and ckb see equal stubs.
    # ck runs on the outer top track and the inner bottom track, ckb on the other two.
    foreach x {-8.84 -6.60 -4.12 -1.88} {
        twin m1 [expr {$x - 0.13}] [expr {$lat_p + $p_head - 0.115}] [expr {$x + 0.13}] [expr {$clk_t1 + 0.16}]
        twin m1 [expr {$x - 0.13}] [expr {$clk_b2 - 0.16}] [expr {$x + 0.13}] [expr {$lat_n - $n_head + 0.115}]
    }
    foreach y [list $clk_t1 $clk_t2 $clk_b1 $clk_b2] {
        rect m2 -9.2 [expr {$y - 0.07}] 9.2 [expr {$y + 0.07}]
    }
    foreach {x y} [list -8.84 $clk_t1 -1.88 $clk_t1 6.60 $clk_t1 4.12 $clk_t1 \
                        -6.60 $clk_t2 -4.12 $clk_t2 8.84 $clk_t2 1.88 $clk_t2 \
                        -6.60 $clk_b1 -4.12 $clk_b1 8.84 $clk_b1 1.88 $clk_b1 \
                        -8.84 $clk_b2 -1.88 $clk_b2 6.60 $clk_b2 4.12 $clk_b2] {
        via1 $x $y
    }
    twin m3 -0.55 [expr {$clk_b2 - 0.165}] -0.25 $top
    via2 -0.4 $clk_t1
    via2 -0.4 $clk_b1
    via2 0.4 $clk_t2
    via2 0.4 $clk_b2

    # latch nodes down to the output stages, all four drops of one length
    foreach x {-9.68 -1.04} {
        twin m3 [expr {$x - 0.15}] [expr {$drv_p - $po_head - 0.165}] [expr {$x + 0.15}] [expr {$track_y + 0.3}]
        twin_stack $x [expr {$drv_p - $po_head}]
        twin_stack $x [expr {$drv_n + $n1_stack}] wide
    }
    via2 -9.68 $track_x
    via2 -1.04 $track_xb
    via2 9.68 $track_y
    via2 1.04 $track_yb
    foreach {x0 x1} {-10.14 -9.68 -1.04 -0.58} {
        twin m1 [expr {$x0 - 0.145}] [expr {$drv_n + $n1_head - 0.1}] [expr {$x1 + 0.145}] [expr {$drv_n + $n1_head + 0.16}]
    }

    # output stage supply: pfet vdd strips to the low rail, nfet vss through metal2 hops
    foreach x {-3.68 -1.76 -7.04 -8.96} {
        twin m1 [expr {$x - 0.115}] [expr {$rail_vdd_low + 0.1}] [expr {$x + 0.115}] [expr {$drv_p - $po_half + 0.1}]
    }
    foreach x {-5.08 -3.16 -2.28 -0.36 -5.64 -7.56 -8.44 -10.36} {
        twin_via1 $x $hop
        twin_via1 $x $rail_vss
        twin m2 [expr {$x - 0.07}] $hop [expr {$x + 0.07}] $rail_vss
    }

    # stacked pfet nodes i_up and ib_up
    foreach {x0 x1 x2} {-3.20 -2.24 -1.28 -7.52 -8.48 -9.44} {
        foreach x [list $x0 $x1 $x2] { twin_via1 $x $strap_drv }
        twin m2 [expr {min($x0, $x2)}] [expr {$strap_drv - 0.07}] [expr {max($x0, $x2)}] [expr {$strap_drv + 0.07}]
    }

    # xb and x gates along the pfet heads on the rail side
    twin li -3.125 [expr {$drv_p - $po_head - 0.085}] -0.875 [expr {$drv_p - $po_head + 0.085}]
    twin li -9.845 [expr {$drv_p - $po_head - 0.085}] -7.595 [expr {$drv_p - $po_head + 0.085}]

    # outputs: one m1 column per drain through the channel, tracks between two pd shields
    set low_out [expr {$drv_n + $n1_low + 0.1}]
    set low_couple [expr {$drv_couple - $w_couple / 2 - 0.155 + 0.1}]
    foreach {x low} [list -4.64 $low_couple -2.72 $low_out -0.80 $low_out -6.08 $low_couple -8.00 $low_out -9.92 $low_out] {
        twin m1 [expr {$x - 0.13}] [expr {$drv_p + $po_half - 0.1}] [expr {$x + 0.13}] $low
    }
    foreach x {-4.64 -2.72 -0.80} { twin_via1 $x $track_i }
    foreach x {-6.08 -8.00 -9.92} { twin_via1 $x $track_ib }
    twin m2 -6.52 [expr {$track_i - 0.07}] -0.60 [expr {$track_i + 0.07}]
    twin m2 -10.12 [expr {$track_ib - 0.07}] -4.20 [expr {$track_ib + 0.07}]

    # cross coupling of the outputs: ib to the i stage, i to the ib stage
    foreach {x x_gate y} [list -4.40 -4.86 $track_ib -6.32 -5.86 $track_i] {
        twin m3 [expr {$x - 0.15}] [expr {$drv_p - $po_head - 0.165}] [expr {$x + 0.15}] [expr {$drv_n + $n1_stack + 0.165}]
        twin_stack $x [expr {$drv_p - $po_head}]
        twin_stack $x [expr {$drv_n + $n1_stack}] wide
        twin m1 [expr {min($x, $x_gate) - 0.145}] [expr {$drv_n + $n1_head - 0.1}] [expr {max($x, $x_gate) + 0.145}] [expr {$drv_n + $n1_head + 0.16}]
        twin_via2 $x $y
    }

    # pd: pfet heads to the low shield, nfet heads to the high shield, both to the pin at x = 0
    foreach y [list $pd_low $pd_high] {
        rect m2 -10.25 [expr {$y - 0.07}] 10.25 [expr {$y + 0.07}]
        via2 0 $y
    }
    foreach x {-3.68 -1.76 -7.04 -8.96} {
        twin m1 [expr {$x - 0.13}] [expr {$drv_p + $po_head - 0.115}] [expr {$x + 0.13}] [expr {$pd_low + 0.16}]
        twin_via1 $x $pd_low
    }
    foreach x {-2.72 -8.00} {
        twin_stack $x [expr {$drv_n + $n1_stack}] wide
        twin m3 [expr {$x - 0.15}] [expr {$pd_high - 0.165}] [expr {$x + 0.15}] [expr {$drv_n + $n1_stack + 0.165}]
        twin_via2 $x $pd_high
    }
    rect m3 -0.15 0 0.15 [expr {$pd_high + 0.165}]

    # output pins, each the same m3 drop from its drain column
    foreach x {-2.72 -8.00} {
        twin_stack $x $pin_level
        twin m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$pin_level + 0.165}]
    }

    # ports, in the schematic's order
    set index 0
    foreach {name layer x0 y0 x1 y1} [list \
        ck m3 -0.55 [expr {$top - 0.3}] -0.25 $top \
        ckb m3 0.25 [expr {$top - 0.3}] 0.55 $top \
        pd m3 -0.15 0 0.15 0.3 \
        i m3 -2.87 0 -2.57 0.3 \
        ib m3 -8.15 0 -7.85 0.3 \
        q m3 2.57 0 2.87 0.3 \
        qb m3 7.85 0 8.15 0.3 \
        vdd m1 -$width [expr {$rail_vdd_high - 0.24}] -[expr {$width - 0.5}] [expr {$rail_vdd_high + 0.24}] \
        vss m1 -$width [expr {$rail_vss - 0.24}] -[expr {$width - 0.5}] [expr {$rail_vss + 0.24}]] {
        box values [f $x0]um [f $y0]um [f $x1]um [f $y1]um
        label $name FreeSans 0.2 0 0 0 c $layer
        port make [incr index]
    }

    select top cell
    file mkdir build/layout
    gds write build/layout/qdiv.gds
} problem]} {
    puts stderr "qdiv layout: $problem"
    exit 1
}
quit -noprompt
