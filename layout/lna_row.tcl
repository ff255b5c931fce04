# SIZES
# Column kinds of the matched row: B a gmB unit, A a gmA half unit, D a dummy.
set row_kinds {D B B B B A B B A B B B B D}
# Fingers of 5 um in the n, nc, pc and p rows, and the gate length of each row.
set row_fingers [dict create B {4 8 14 20} A {2 4 7 11} D {4 8 14 20}]
set row_lengths {0.18 0.15 0.15 0.15}
set inverter_n_units 4
set inverter_n_fingers 4
set inverter_p_fingers 80
# Coupling capacitors of each stage: count, width and length of one cap_mim_m3_1.
set coupling_caps [dict create inv {4 30 30} b {6 29.4 29.4} a {1 26.1 30}]

# PLACEMENT HELPERS

proc row_um {value} {
    return [format %.3fum $value]
}

proc row_rect {layer x0 y0 x1 y1} {
    box [row_um $x0] [row_um $y0] [row_um $x1] [row_um $y1]
    paint $layer
}

# gencell drops the instance at the box corner. Moving it by half its bounding box puts the
# diffusion centre at (x, y), since the generated cell is symmetric about its origin.
proc row_place {name x y} {
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [row_um [expr {$x - $width / 2.0}]] [row_um [expr {$y - $height / 2.0}]]
    select clear
}

proc row_mos {name model length fingers x y} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w 5 l $length nf $fingers guard 0
    row_place $name $x $y
}

# A met3/met4 MIM with the lower-left corner of its met3 at (x0, y0). The met3 is w + 1.86 by
# l + 0.4, capm starts 0.2 in from its left and lower edges, and the bottom-plate via strip is on
# the right, or on the left when flipped.
proc row_cap {name w l x0 y0 flip} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    select cell $name
    if {$flip} {
        sideways
    }
    move to [row_um $x0] [row_um $y0]
    select clear
}

# DEVICE GEOMETRY
# Fingers are on a 0.48 um pitch. Strip j (0..nf) is a source/drain strip; the generator puts
# the poly contact of even fingers below the diffusion and of odd fingers above it.

proc row_strip {x fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * 0.48}]
}

proc row_finger {x fingers index} {
    return [expr {$x + ($index - ($fingers - 1) / 2.0) * 0.48}]
}

proc row_pad {type} {
    if {$type eq "n"} {return 2.66}
    return 2.705
}

# Join the alternating gate contacts by a met1 bar above and below the diffusion and a link at
# the left end.
proc row_gate {type x y fingers} {
    set pad [row_pad $type]
    set left [expr {[row_strip $x $fingers 0] - 0.7}]
    set last_odd [expr {$fingers % 2 == 0 ? $fingers - 1 : $fingers - 2}]
    set last_even [expr {$fingers % 2 == 0 ? $fingers - 2 : $fingers - 1}]
    set top_end [expr {[row_finger $x $fingers $last_odd] + 0.145}]
    set bottom_end [expr {[row_finger $x $fingers $last_even] + 0.145}]
    row_rect metal1 $left [expr {$y + $pad}] $top_end [expr {$y + $pad + 0.5}]
    row_rect metal1 $left [expr {$y - $pad - 0.5}] $bottom_end [expr {$y - $pad}]
    row_rect metal1 $left [expr {$y - $pad - 0.5}] [expr {$left + 0.4}] [expr {$y + $pad + 0.5}]
}

# Strips of one parity (0 even, 1 odd) go to a met2 strap over the upper or lower half.
proc row_strap {x y fingers parity side {depth 2.2}} {
    if {$side eq "up"} {
        set strap0 [expr {$y + 0.3}]; set strap1 [expr {$y + 0.3 + $depth}]
    } else {
        set strap0 [expr {$y - 0.3 - $depth}]; set strap1 [expr {$y - 0.3}]
    }
    set via0 [expr {$strap0 + 0.1}]
    set via1 [expr {$strap1 - 0.1}]
    for {set index $parity} {$index <= $fingers} {incr index 2} {
        set strip [row_strip $x $fingers $index]
        row_rect metal1 [expr {$strip - 0.13}] [expr {$via0 - 0.05}] [expr {$strip + 0.13}] [expr {$via1 + 0.05}]
        row_rect via1 [expr {$strip - 0.13}] $via0 [expr {$strip + 0.13}] $via1
    }
    row_rect metal2 [expr {[row_strip $x $fingers 0] - 0.13}] $strap0 \
        [expr {[row_strip $x $fingers $fingers] + 0.13}] $strap1
}

# Dummies: one met1 sheet shorts gates, sources and drains, and a via row ties it to the plate
# that runs to the rail.
proc row_dummy {type x y fingers side} {
    set pad [expr {[row_pad $type] + 0.23}]
    set half [expr {$fingers * 0.24 + 0.115}]
    row_rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    set reach [expr {min($half - 0.1, 0.9)}]
    if {$side eq "down"} {
        row_rect via1 [expr {$x - $reach}] [expr {$y - 2.3}] [expr {$x + $reach}] [expr {$y - 0.4}]
    } else {
        row_rect via1 [expr {$x - $reach}] [expr {$y + 0.4}] [expr {$x + $reach}] [expr {$y + 2.3}]
    }
}

proc row_half {fingers} {
    return [expr {$fingers * 0.24 + 0.13}]
}

proc row_label {name layer x0 y0 x1 y1} {
    box [row_um $x0] [row_um $y0] [row_um $x1] [row_um $y1]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

proc draw_lna_row {} {
    global row_kinds row_fingers row_lengths inverter_n_units inverter_n_fingers inverter_p_fingers
    global coupling_caps row_geometry
    load lna_row
    box 0 0 0 0

    # FLOORPLAN
    # The inverter sits left of the matched row; its centre and the row's start follow from the
    # PMOS width and the NMOS unit count.
    set height 63.0
    set pitch 11.4
    set n_spacing 5.0
    set p_half [expr {$inverter_p_fingers * 0.24}]
    set n_span [expr {($inverter_n_units - 1) * $n_spacing / 2.0}]
    set inverter [expr {2.8 + max($p_half + 1.8, $n_span + 3.5)}]
    set row_start [expr {$inverter + max($p_half + 1.23, $n_span + 3.0) + 2.37}]
    set count [llength $row_kinds]
    set right_via [expr {$row_start + $count * $pitch - 0.6}]
    set ring_right [expr {$right_via + 1.0}]
    set width [expr {$ring_right + 3.0}]

    set columns {}
    set units {}
    set b_columns {}
    set a_columns {}
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$row_start + ($column + 0.5) * $pitch}]
        lappend columns $x
        switch [lindex $row_kinds $column] {
            B {lappend b_columns $x; lappend units $x}
            A {lappend a_columns $x; lappend units $x}
        }
    }
    set first_unit [lindex $units 0]
    set first_b [lindex $b_columns 0]
    set last_b [lindex $b_columns end]
    set first_a [lindex $a_columns 0]
    set last_a [lindex $a_columns end]

    set y_n 7.0
    set y_nc 17.3
    set y_pc 31.8
    set y_p 45.5
    # ip drops left of the first A column and in right of the last, between unit columns.
    set ip_drop [expr {$first_a - $pitch / 2.0}]
    set in_drop [expr {$last_a + $pitch / 2.0}]

    # Horizontal met1 tracks: name, y0, x0, x1.
    set tracks [dict create \
        rfin   [list 2.4  0.2 [expr {$last_b + 1.0}]] \
        x      [list 11.2 0.2 [expr {$right_via + 0.4}]] \
        vcasn  [list 12.8 [expr {$first_unit - 2.5}] [expr {$right_via + 0.4}]] \
        in     [list 21.6 [expr {$first_b - 2.0}] [expr {$last_b + 2.0}]] \
        ip     [list 23.2 [expr {$ip_drop - 0.3}] [expr {$last_a + 2.0}]] \
        vcasp  [list 36.0 [expr {$first_unit - 3.6}] [expr {$right_via + 0.4}]] \
        gp_inv [list 37.5 [expr {$inverter - 0.3}] [expr {$right_via + 0.4}]] \
        gp_a   [list 39.0 [expr {$first_a - 5.6}] [expr {$right_via + 0.4}]] \
        gp_b   [list 40.5 [expr {$first_b - 0.5}] [expr {$right_via + 0.4}]]]

    # RAILS AND GUARD RINGS
    # The ring sides carry li1 only, so the met1 tracks and met2 plates cross them freely.
    row_rect metal1 0 0 $width 1.2
    row_rect metal1 0 [expr {$height - 1.2}] $width $height
    row_rect metal2 0 [expr {$height - 1.2}] $width $height

    set ring_outer [expr {$ring_right + 0.7}]
    foreach {x0 y0 x1 y1} [list 0.5 0.25 $ring_outer 0.95  0.5 25.0 $ring_outer 25.7 \
                               0.5 0.25 1.2 25.7  $ring_right 0.25 $ring_outer 25.7] {
        row_rect psd $x0 $y0 $x1 $y1
        row_rect locali $x0 $y0 $x1 $y1
    }
    row_rect psc 0.8 0.515 [expr {$ring_outer - 0.3}] 0.685
    row_rect psc 0.8 25.265 [expr {$ring_outer - 0.3}] 25.435
    row_rect psc 0.765 0.9 0.935 25.0
    row_rect psc [expr {$ring_right + 0.265}] 0.9 [expr {$ring_right + 0.435}] 25.0
    row_rect mcon 1.0 0.515 [expr {$ring_outer - 0.5}] 0.685

    set top_ring0 [expr {$height - 1.0}]
    set top_ring1 [expr {$height - 0.3}]
    row_rect nwell 0.2 26.3 [expr {$ring_outer + 0.3}] [expr {$height - 0.05}]
    foreach {x0 y0 x1 y1} [list 0.5 26.8 $ring_outer 27.5  0.5 $top_ring0 $ring_outer $top_ring1 \
                               0.5 26.8 1.2 $top_ring1  $ring_right 26.8 $ring_outer $top_ring1] {
        row_rect nsd $x0 $y0 $x1 $y1
        row_rect locali $x0 $y0 $x1 $y1
    }
    row_rect nsc 0.8 27.065 [expr {$ring_outer - 0.3}] 27.235
    row_rect nsc 0.8 [expr {$top_ring0 + 0.265}] [expr {$ring_outer - 0.3}] [expr {$top_ring0 + 0.435}]
    row_rect nsc 0.765 27.6 0.935 [expr {$top_ring0 - 0.1}]
    row_rect nsc [expr {$ring_right + 0.265}] 27.6 [expr {$ring_right + 0.435}] [expr {$top_ring0 - 0.1}]
    row_rect mcon 1.0 [expr {$top_ring0 + 0.265}] [expr {$ring_outer - 0.5}] [expr {$top_ring0 + 0.435}]

    # Latch-up needs an n-tap within 15 um of every p-diffusion, so a tap strip runs between the
    # cascode and gm PMOS rows, under the gate tracks on li1 only.
    row_rect nsd 0.5 41.35 $ring_outer 41.95
    row_rect locali 0.5 41.35 $ring_outer 41.95
    row_rect nsc 1.2 41.565 [expr {$ring_right}] 41.735

    # TRACKS
    dict for {net track} $tracks {
        lassign $track y0 x0 x1
        row_rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.5}]
    }

    # MATCHED ROW
    # gmA's two halves stand symmetric about the middle of the gmB units, so a gradient along
    # the row shifts both stages alike and the gmB/gmA ratio holds. The end columns are dummies.
    lassign $row_lengths l_n l_nc l_pc l_p
    set b_unit 0
    set a_unit 0
    for {set column 0} {$column < $count} {incr column} {
        set x [lindex $columns $column]
        set kind [lindex $row_kinds $column]
        if {$kind eq "B"} {
            incr b_unit
            set prefix b$b_unit
        } elseif {$kind eq "A"} {
            incr a_unit
            set prefix a$a_unit
        } else {
            set prefix dummy$column
        }
        lassign [dict get $row_fingers $kind] f_n f_nc f_pc f_p
        row_mos ${prefix}_xn sky130_fd_pr__nfet_01v8 $l_n $f_n $x $y_n
        row_mos ${prefix}_xnc sky130_fd_pr__nfet_01v8 $l_nc $f_nc $x $y_nc
        row_mos ${prefix}_xpc sky130_fd_pr__pfet_01v8 $l_pc $f_pc $x $y_pc
        row_mos ${prefix}_xp sky130_fd_pr__pfet_01v8 $l_p $f_p $x $y_p

        if {$kind eq "D"} {
            row_dummy n $x $y_n $f_n down
            row_dummy n $x $y_nc $f_nc down
            row_dummy p $x $y_pc $f_pc up
            row_dummy p $x $y_p $f_p up
            row_rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$y_nc - 0.3}]
            row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
            row_rect metal2 [expr {$x - 1.0}] [expr {$y_pc + 0.3}] [expr {$x + 1.0}] $height
            row_rect via1 [expr {$x - 0.9}] [expr {$height - 0.9}] [expr {$x + 0.9}] [expr {$height - 0.3}]
            continue
        }

        foreach {type y fingers} [list n $y_n $f_n n $y_nc $f_nc p $y_pc $f_pc p $y_p $f_p] {
            row_gate $type $x $y $fingers
        }

        # Source and drain straps, and the plates that join them up the column.
        row_strap $x $y_n $f_n 0 down
        row_strap $x $y_n $f_n 1 up
        row_strap $x $y_nc $f_nc 0 down
        row_strap $x $y_nc $f_nc 1 up 1.0
        row_strap $x $y_pc $f_pc 1 down 1.0
        row_strap $x $y_pc $f_pc 0 up
        row_strap $x $y_p $f_p 1 down
        row_strap $x $y_p $f_p 0 up
        set half_n [row_half $f_n]
        set half_pc [row_half $f_pc]
        set half_p [row_half $f_p]
        set reach_n [expr {min(0.9, $half_n - 0.2)}]
        set reach_p [expr {min(4.5, $half_p - 0.4)}]
        row_rect metal2 [expr {$x - $half_n}] 0 [expr {$x + $half_n}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - $reach_n}] 0.3 [expr {$x + $reach_n}] 0.9
        row_rect metal2 [expr {$x - $half_n}] [expr {$y_n + 0.3}] [expr {$x + $half_n}] [expr {$y_nc - 0.3}]
        row_rect metal2 [expr {$x - 0.5}] [expr {$y_nc + 0.3}] [expr {$x + 0.5}] [expr {$y_pc - 0.3}]
        row_rect metal2 [expr {$x - $half_pc}] [expr {$y_pc + 0.3}] [expr {$x + $half_pc}] [expr {$y_p - 0.3}]
        row_rect metal2 [expr {$x - $half_p}] [expr {$y_p + 0.3}] [expr {$x + $half_p}] $height
        row_rect via1 [expr {$x - $reach_p}] [expr {$height - 0.9}] [expr {$x + $reach_p}] [expr {$height - 0.3}]

        # Output onto its track.
        if {$kind eq "B"} {set out in} else {set out ip}
        set out_y [lindex [dict get $tracks $out] 0]
        row_rect via1 [expr {$x - 0.3}] [expr {$out_y + 0.1}] [expr {$x + 0.3}] [expr {$out_y + 0.4}]

        # Cascode gates.
        set vcasn_y [lindex [dict get $tracks vcasn] 0]
        row_rect metal1 [expr {$x - 0.25}] [expr {$vcasn_y + 0.4}] [expr {$x + 0.25}] [expr {$y_nc - 2.66}]
        set vcasp_y [lindex [dict get $tracks vcasp] 0]
        row_rect metal1 [expr {$x - 0.25}] [expr {$y_pc + 2.705}] [expr {$x + 0.25}] [expr {$vcasp_y + 0.1}]

        # Input and PMOS gates.
        if {$kind eq "B"} {
            set rfin_y [lindex [dict get $tracks rfin] 0]
            row_rect metal1 [expr {$x - 0.25}] [expr {$rfin_y + 0.4}] [expr {$x + 0.25}] [expr {$y_n - 2.66}]
            set gp_y [lindex [dict get $tracks gp_b] 0]
            row_rect metal1 [expr {$x - 0.25}] [expr {$gp_y + 0.4}] [expr {$x + 0.25}] [expr {$y_p - 2.705}]
        } else {
            set x_y [lindex [dict get $tracks x] 0]
            row_rect metal1 [expr {$x - 0.25}] [expr {$y_n + 2.66}] [expr {$x + 0.25}] [expr {$x_y + 0.1}]
            # gp_a lies under gp_b, so the gate drops on met2 at the link to cross it.
            set link [expr {[row_strip $x $f_p 0] - 0.7}]
            set gp_y [lindex [dict get $tracks gp_a] 0]
            row_rect metal1 $link [expr {$y_p - 3.7}] [expr {$link + 0.4}] [expr {$y_p - 2.705}]
            row_rect via1 [expr {$link + 0.07}] [expr {$y_p - 3.65}] [expr {$link + 0.33}] [expr {$y_p - 3.35}]
            row_rect metal2 $link $gp_y [expr {$link + 0.4}] [expr {$y_p - 3.3}]
            row_rect via1 [expr {$link + 0.07}] [expr {$gp_y + 0.1}] [expr {$link + 0.33}] [expr {$gp_y + 0.4}]
        }
    }

    # INVERTER
    # XM5 shares the PMOS row height and XM1..4 the input row, left of the matched row, so the
    # wells and rings are common; each group has a dummy at both ends.
    set p_left [expr {$inverter - $p_half - 1.8}]
    set p_right [expr {$inverter + $p_half + 1.23}]
    row_mos inv_xm5 sky130_fd_pr__pfet_01v8 0.18 $inverter_p_fingers $inverter $y_p
    row_mos inv_dummy_p1 sky130_fd_pr__pfet_01v8 0.18 2 $p_left $y_p
    row_mos inv_dummy_p2 sky130_fd_pr__pfet_01v8 0.18 2 $p_right $y_p
    set inverter_n {}
    for {set index 0} {$index < $inverter_n_units} {incr index} {
        set x [expr {$inverter - $n_span + $index * $n_spacing}]
        lappend inverter_n $x
        row_mos inv_xm[expr {$index + 1}] sky130_fd_pr__nfet_01v8 0.18 $inverter_n_fingers $x $y_n
    }
    set n_left [expr {[lindex $inverter_n 0] - 3.5}]
    set n_right [expr {[lindex $inverter_n end] + 3.0}]
    row_mos inv_dummy_n1 sky130_fd_pr__nfet_01v8 0.18 $inverter_n_fingers $n_left $y_n
    row_mos inv_dummy_n2 sky130_fd_pr__nfet_01v8 0.18 $inverter_n_fingers $n_right $y_n

    foreach x [list $p_left $p_right] {
        row_dummy p $x $y_p 2 up
        row_rect metal2 [expr {$x - 0.5}] [expr {$y_p + 0.3}] [expr {$x + 0.5}] $height
        row_rect via1 [expr {$x - 0.4}] [expr {$height - 0.9}] [expr {$x + 0.4}] [expr {$height - 0.3}]
    }
    foreach x [list $n_left $n_right] {
        row_dummy n $x $y_n $inverter_n_fingers down
        row_rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
    }

    set x_y [lindex [dict get $tracks x] 0]
    set gp_y [lindex [dict get $tracks gp_inv] 0]
    set rfin_y [lindex [dict get $tracks rfin] 0]
    row_gate p $inverter $y_p $inverter_p_fingers
    row_strap $inverter $y_p $inverter_p_fingers 0 up
    row_strap $inverter $y_p $inverter_p_fingers 1 down 1.2
    set half [row_half $inverter_p_fingers]
    row_rect metal2 [expr {$inverter - $half}] [expr {$y_p + 0.3}] [expr {$inverter + $half}] $height
    row_rect via1 [expr {$inverter - $half + 0.4}] [expr {$height - 0.9}] [expr {$inverter + $half - 0.4}] [expr {$height - 0.3}]
    # A narrow riser keeps x short; 2.5 um still carries the inverter current.
    row_rect metal2 [expr {$inverter - 1.25}] $x_y [expr {$inverter + 1.25}] [expr {$y_p - 0.3}]
    row_rect via1 [expr {$inverter - 1.1}] [expr {$x_y + 0.1}] [expr {$inverter + 1.1}] [expr {$x_y + 0.4}]
    row_rect metal1 [expr {$inverter - 0.25}] [expr {$gp_y + 0.4}] [expr {$inverter + 0.25}] [expr {$y_p - 2.705}]

    set half [row_half $inverter_n_fingers]
    foreach x $inverter_n {
        row_gate n $x $y_n $inverter_n_fingers
        row_strap $x $y_n $inverter_n_fingers 0 down
        row_strap $x $y_n $inverter_n_fingers 1 up
        row_rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
        row_rect via1 [expr {$x - 0.9}] [expr {$x_y + 0.1}] [expr {$x + 0.9}] [expr {$x_y + 0.4}]
        row_rect metal1 [expr {$x - 0.25}] [expr {$rfin_y + 0.4}] [expr {$x + 0.25}] [expr {$y_n - 2.66}]
    }

    # One met2 plate joins the NMOS drains, so their current does not run along the x track.
    row_rect metal2 [expr {[lindex $inverter_n 0] - $half}] [expr {$y_n + 0.3}] \
        [expr {[lindex $inverter_n end] + $half}] [expr {$x_y + 0.5}]

    # OUTPUT DROPS
    # ip leaves in the left half and in in the right half, straight down to the output capacitors.
    foreach {net x} [list ip $ip_drop in $in_drop] {
        set y [lindex [dict get $tracks $net] 0]
        row_rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.5}]
        row_rect via1 [expr {$x - 0.13}] [expr {$y + 0.1}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    }

    # EDGE STUBS
    foreach net {x vcasn vcasp gp_inv gp_a gp_b} {
        set y [lindex [dict get $tracks $net] 0]
        row_rect metal2 [expr {$right_via - 0.1}] $y $width [expr {$y + 0.5}]
        row_rect via1 $right_via [expr {$y + 0.1}] [expr {$right_via + 0.26}] [expr {$y + 0.4}]
    }
    row_rect metal2 0 $x_y 0.7 [expr {$x_y + 0.5}]
    row_rect via1 0.3 [expr {$x_y + 0.1}] 0.56 [expr {$x_y + 0.4}]

    # COUPLING CAPACITORS
    # A bank above the row, over field only: no row wiring lies under a bottom plate, which is
    # the PMOS gate node. Each stage's caps stand in columns of two, their met3 joined into one
    # sheet; inverter and gmB at the left, gmA at the right end next to the x riser.
    set bank_y [expr {$height + 2.0}]
    set column_gap 0.5
    set row_gap 0.6
    set group_gap 2.0
    set riser_x [expr {$width - 1.0}]
    set bank {}
    set x0 1.5
    foreach group {inv b a} {
        lassign [dict get $coupling_caps $group] caps w l
        set sheet_w [expr {$w + 1.86}]
        set sheet_h [expr {$l + 0.4}]
        set stacks [expr {($caps + 1) / 2}]
        set group_w [expr {$stacks * $sheet_w + ($stacks - 1) * $column_gap}]
        set top [expr {$bank_y + ($caps > 1 ? 2 * $sheet_h + $row_gap : $sheet_h)}]
        if {$group eq "a"} {
            set right [expr {$x0 - $group_gap}]
            set x0 [expr {$riser_x - 3.0 - $group_w}]
            if {$x0 < $right + $group_gap} {
                error "gmA's coupling caps overlap gmB's"
            }
        }
        dict set bank $group [list $x0 $group_w $stacks $sheet_w $sheet_h $top]
        for {set index 0} {$index < $caps} {incr index} {
            set cx [expr {$x0 + ($index / 2) * ($sheet_w + $column_gap)}]
            set cy [expr {$bank_y + ($index % 2) * ($sheet_h + $row_gap)}]
            row_cap ${group}_xc[expr {$index + 1}] $w $l $cx $cy [expr {$group eq "a"}]
        }

        # Bottom plates: the gaps between the caps are filled, so each stage's plates are one sheet.
        set paired [expr {$caps / 2}]
        if {$paired > 0} {
            row_rect metal3 $x0 [expr {$bank_y + $sheet_h}] \
                [expr {$x0 + $paired * $sheet_w + ($paired - 1) * $column_gap}] [expr {$bank_y + $sheet_h + $row_gap}]
        }
        for {set stack 0} {$stack + 1 < $stacks} {incr stack} {
            set cx [expr {$x0 + $stack * ($sheet_w + $column_gap) + $sheet_w}]
            set gap_top [expr {$bank_y + (2 * $stack + 3 < $caps ? 2 * $sheet_h + $row_gap : $sheet_h)}]
            row_rect metal3 $cx $bank_y [expr {$cx + $column_gap}] $gap_top
        }
        set x0 [expr {$x0 + $group_w + $group_gap}]
    }

    # Gate drops: a met3 line from the bottom edge of each sheet down a gap between two columns
    # of the row, then via2 and via1 onto the gate track. Each stack of caps takes the nearest
    # column boundary that lies under its own sheet.
    foreach {group net} {inv gp_inv b gp_b a gp_a} {
        lassign [dict get $bank $group] x0 group_w stacks sheet_w
        set track_y [expr {[lindex [dict get $tracks $net] 0] + 0.25}]
        set drops {}
        for {set stack 0} {$stack < $stacks} {incr stack} {
            set centre [expr {$x0 + $stack * ($sheet_w + $column_gap) + $sheet_w / 2.0}]
            set boundary [expr {round(($centre - $row_start) / $pitch)}]
            set boundary [expr {max(0, min($count, $boundary))}]
            set xb [expr {$row_start + $boundary * $pitch}]
            if {$xb > $x0 + 1.0 && $xb < $x0 + $group_w - 1.0 && [lsearch $drops $xb] < 0} {
                lappend drops $xb
            }
        }
        if {[llength $drops] == 0} {
            error "no column boundary under the $group coupling caps"
        }
        foreach xb $drops {
            row_rect metal3 [expr {$xb - 0.2}] [expr {$track_y - 0.2}] [expr {$xb + 0.2}] [expr {$bank_y + 0.5}]
            core_via via2 $xb $track_y
            core_via via1 $xb $track_y
        }
        dict lappend bank $group $drops
    }

    # Top plates on rfin: a met4 strip up each stack to a bus along the top of the bank, and a
    # riser down the left edge to the rfin island.
    set bank_top 0.0
    dict for {group geometry} $bank {
        set bank_top [expr {max($bank_top, [lindex $geometry 5])}]
    }
    set bus_y0 [expr {$bank_top + 1.0}]
    set bus_y1 [expr {$bus_y0 + 1.5}]
    set bus_right 0.0
    foreach group {inv b} {
        lassign [dict get $bank $group] x0 group_w stacks sheet_w sheet_h
        set w [lindex [dict get $coupling_caps $group] 1]
        set l [lindex [dict get $coupling_caps $group] 2]
        for {set stack 0} {$stack < $stacks} {incr stack} {
            set centre [expr {$x0 + $stack * ($sheet_w + $column_gap) + $w / 2.0 + 0.2}]
            row_rect metal4 [expr {$centre - 1.0}] [expr {$bank_y + $l - 1.0}] [expr {$centre + 1.0}] $bus_y1
            set bus_right [expr {max($bus_right, $centre + 1.0)}]
        }
    }
    row_rect metal4 -1.8 $bus_y0 $bus_right $bus_y1
    row_rect metal4 -1.8 1.6 -0.3 $bus_y1

    # gmA's top plate is x: the riser comes up from the x stub at the right edge and enters the
    # plate from the right, where the flipped cap has no via strip.
    lassign [dict get $bank a] x0 group_w stacks sheet_w sheet_h
    set l [lindex [dict get $coupling_caps a] 2]
    set entry [expr {$bank_y + $l / 2.0}]
    core_via via2 $riser_x [expr {$x_y + 0.25}]
    core_via via3 $riser_x [expr {$x_y + 0.25}]
    row_rect metal4 [expr {$riser_x - 0.5}] $x_y [expr {$riser_x + 0.5}] [expr {$entry + 0.75}]
    row_rect metal4 [expr {$x0 + $group_w - 1.0}] [expr {$entry - 0.75}] [expr {$riser_x + 0.5}] [expr {$entry + 0.75}]

    # rfin enters on the met3 island at the left edge, down to the rfin gate track.
    row_rect metal3 -1.8 1.6 1.2 3.7
    core_via via3 -1.05 2.65
    row_rect via2 0.25 1.8 0.53 2.08
    row_rect metal2 0.1 1.7 1.7 2.9
    row_rect via1 1.3 [expr {$rfin_y + 0.1}] 1.56 [expr {$rfin_y + 0.4}]

    # PORTS
    row_label vdd metal2 0 [expr {$height - 1.2}] $width $height
    row_label vss metal1 0 0 $width 1.2
    foreach {net x} [list ip $ip_drop in $in_drop] {
        row_label $net metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.2
    }
    foreach net {gp_inv gp_a gp_b vcasn vcasp x} {
        set y [lindex [dict get $tracks $net] 0]
        row_label $net metal2 [expr {$width - 0.7}] $y $width [expr {$y + 0.5}]
    }
    row_label rfin metal3 0 1.6 1.2 3.7
    row_label x metal2 0 $x_y 0.7 [expr {$x_y + 0.5}]

    set track_y {}
    dict for {net track} $tracks {
        dict set track_y $net [lindex $track 0]
    }
    set row_geometry [dict create width $width height $height top $bus_y1 ip $ip_drop in $in_drop \
        tracks $track_y bank $bank]
    save lna_row
}
