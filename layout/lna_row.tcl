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

proc row_cap {name size x0 y0 {length ""}} {
    if {$length eq ""} {set length $size}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 $name w $size l $length nx 1 ny 1
    select cell $name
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
    set top_end [expr {[row_finger $x $fingers [expr {$fingers - 1}]] + 0.145}]
    set bottom_end [expr {[row_finger $x $fingers [expr {$fingers - 2}]] + 0.145}]
    row_rect metal1 $left [expr {$y + $pad}] $top_end [expr {$y + $pad + 0.5}]
    row_rect metal1 $left [expr {$y - $pad - 0.5}] $bottom_end [expr {$y - $pad}]
    row_rect metal1 $left [expr {$y - $pad - 0.5}] [expr {$left + 0.4}] [expr {$y + $pad + 0.5}]
}

# Strips of one parity (0 even, 1 odd) go to a met2 strap over the upper or lower half. Straps
# of the output nodes are kept shallow because the capacitor bottom plates lie right above them.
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
    load lna_row
    box 0 0 0 0

    # FLOORPLAN
    set width 199.0
    set height 63.0
    set pitch 11.4
    set row_start 37.0
    set right_via 196.0
    set ring_right 197.0
    set kinds {D B B B B B A B B B B B B D}
    set columns {}
    for {set column 0} {$column < 14} {incr column} {
        lappend columns [expr {$row_start + ($column + 0.5) * $pitch}]
    }
    set first_b [lindex $columns 1]
    set last_b [lindex $columns 12]
    set column_a [lindex $columns 6]

    set y_n 7.0
    set y_nc 17.3
    set y_pc 31.8
    set y_p 45.5
    set inverter 19.0
    set ip_drop [expr {$row_start + 5 * $pitch}]
    set in_drop [expr {$row_start + 8 * $pitch}]

    # Horizontal met1 tracks: name, y0, x0, x1.
    set tracks [dict create \
        rfin   [list 2.4  0.2 [expr {$last_b + 1.0}]] \
        x      [list 11.2 0.2 [expr {$right_via + 0.4}]] \
        vcasn  [list 12.8 [expr {$first_b - 2.5}] [expr {$right_via + 0.4}]] \
        in     [list 21.6 [expr {$first_b - 2.0}] [expr {$last_b + 2.0}]] \
        ip     [list 23.2 [expr {$ip_drop - 0.3}] [expr {$column_a + 2.0}]] \
        vcasp  [list 36.0 [expr {$first_b - 3.6}] [expr {$right_via + 0.4}]] \
        gp_inv [list 37.5 [expr {$inverter - 0.3}] [expr {$right_via + 0.4}]] \
        gp_a   [list 39.0 [expr {$column_a - 5.6}] [expr {$right_via + 0.4}]] \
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
    # gmA sits in the middle of the eleven gmB units, so a gradient along the row shifts both
    # stages alike and the gmB/gmA ratio holds. The end columns are dummies only.
    set unit 0
    for {set column 0} {$column < 14} {incr column} {
        set x [lindex $columns $column]
        set kind [lindex $kinds $column]
        if {$kind eq "B"} {
            incr unit
            set prefix b$unit
        } elseif {$kind eq "A"} {
            set prefix a
        } else {
            set prefix dummy$column
        }
        row_mos ${prefix}_xn sky130_fd_pr__nfet_01v8 0.18 4 $x $y_n
        row_mos ${prefix}_xnc sky130_fd_pr__nfet_01v8 0.15 8 $x $y_nc
        row_mos ${prefix}_xpc sky130_fd_pr__pfet_01v8 0.15 14 $x $y_pc
        row_mos ${prefix}_xp sky130_fd_pr__pfet_01v8 0.15 20 $x $y_p

        if {$kind eq "D"} {
            row_dummy n $x $y_n 4 down
            row_dummy n $x $y_nc 8 down
            row_dummy p $x $y_pc 14 up
            row_dummy p $x $y_p 20 up
            row_rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$y_nc - 0.3}]
            row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
            row_rect metal2 [expr {$x - 1.0}] [expr {$y_pc + 0.3}] [expr {$x + 1.0}] $height
            row_rect via1 [expr {$x - 0.9}] [expr {$height - 0.9}] [expr {$x + 0.9}] [expr {$height - 0.3}]
            continue
        }

        foreach {type y fingers} [list n $y_n 4 n $y_nc 8 p $y_pc 14 p $y_p 20] {
            row_gate $type $x $y $fingers
        }

        # Source and drain straps, and the plates that join them up the column.
        row_strap $x $y_n 4 0 down
        row_strap $x $y_n 4 1 up
        row_strap $x $y_nc 8 0 down
        row_strap $x $y_nc 8 1 up 1.0
        row_strap $x $y_pc 14 1 down 1.0
        row_strap $x $y_pc 14 0 up
        row_strap $x $y_p 20 1 down
        row_strap $x $y_p 20 0 up
        set half_n [row_half 4]
        set half_nc [row_half 8]
        set half_pc [row_half 14]
        set half_p [row_half 20]
        row_rect metal2 [expr {$x - $half_n}] 0 [expr {$x + $half_n}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
        row_rect metal2 [expr {$x - $half_n}] [expr {$y_n + 0.3}] [expr {$x + $half_n}] [expr {$y_nc - 0.3}]
        row_rect metal2 [expr {$x - 0.5}] [expr {$y_nc + 0.3}] [expr {$x + 0.5}] [expr {$y_pc - 0.3}]
        row_rect metal2 [expr {$x - $half_pc}] [expr {$y_pc + 0.3}] [expr {$x + $half_pc}] [expr {$y_p - 0.3}]
        row_rect metal2 [expr {$x - $half_p}] [expr {$y_p + 0.3}] [expr {$x + $half_p}] $height
        row_rect via1 [expr {$x - 4.5}] [expr {$height - 0.9}] [expr {$x + 4.5}] [expr {$height - 0.3}]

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
            set link [expr {[row_strip $x 20 0] - 0.7}]
            set gp_y [lindex [dict get $tracks gp_a] 0]
            row_rect metal1 $link [expr {$y_p - 3.7}] [expr {$link + 0.4}] [expr {$y_p - 2.705}]
            row_rect via1 [expr {$link + 0.07}] [expr {$y_p - 3.65}] [expr {$link + 0.33}] [expr {$y_p - 3.35}]
            row_rect metal2 $link $gp_y [expr {$link + 0.4}] [expr {$y_p - 3.3}]
            row_rect via1 [expr {$link + 0.07}] [expr {$gp_y + 0.1}] [expr {$link + 0.33}] [expr {$gp_y + 0.4}]
        }
    }

    # INVERTER
    # XM5 shares the PMOS row height and XM1..3 the input row, left of the matched row, so the
    # wells and rings are common; each group has a dummy at both ends.
    row_mos inv_xm5 sky130_fd_pr__pfet_01v8 0.18 60 $inverter $y_p
    row_mos inv_dummy_p1 sky130_fd_pr__pfet_01v8 0.18 2 [expr {$inverter - 16.2}] $y_p
    row_mos inv_dummy_p2 sky130_fd_pr__pfet_01v8 0.18 2 [expr {$inverter + 15.63}] $y_p
    set inverter_n [list [expr {$inverter - 5.0}] [expr {$inverter}] [expr {$inverter + 5.0}]]
    set index 0
    foreach x $inverter_n {
        incr index
        row_mos inv_xm$index sky130_fd_pr__nfet_01v8 0.18 4 $x $y_n
    }
    row_mos inv_dummy_n1 sky130_fd_pr__nfet_01v8 0.18 4 [expr {$inverter - 8.5}] $y_n
    row_mos inv_dummy_n2 sky130_fd_pr__nfet_01v8 0.18 4 [expr {$inverter + 8.0}] $y_n

    foreach x [list [expr {$inverter - 16.2}] [expr {$inverter + 15.63}]] {
        row_dummy p $x $y_p 2 up
        row_rect metal2 [expr {$x - 0.5}] [expr {$y_p + 0.3}] [expr {$x + 0.5}] $height
        row_rect via1 [expr {$x - 0.4}] [expr {$height - 0.9}] [expr {$x + 0.4}] [expr {$height - 0.3}]
    }
    foreach x [list [expr {$inverter - 8.5}] [expr {$inverter + 8.0}]] {
        row_dummy n $x $y_n 4 down
        row_rect metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
    }

    set x_y [lindex [dict get $tracks x] 0]
    set gp_y [lindex [dict get $tracks gp_inv] 0]
    set rfin_y [lindex [dict get $tracks rfin] 0]
    row_gate p $inverter $y_p 60
    row_strap $inverter $y_p 60 0 up
    row_strap $inverter $y_p 60 1 down 1.2
    set half [row_half 60]
    row_rect metal2 [expr {$inverter - $half}] [expr {$y_p + 0.3}] [expr {$inverter + $half}] $height
    row_rect via1 [expr {$inverter - 14.0}] [expr {$height - 0.9}] [expr {$inverter + 14.0}] [expr {$height - 0.3}]
    # A narrow riser keeps x from coupling to the gp_inv plates above it; 2.5 um still carries the
    # inverter current.
    row_rect metal2 [expr {$inverter - 1.25}] $x_y [expr {$inverter + 1.25}] [expr {$y_p - 0.3}]
    row_rect via1 [expr {$inverter - 1.1}] [expr {$x_y + 0.1}] [expr {$inverter + 1.1}] [expr {$x_y + 0.4}]
    row_rect metal1 [expr {$inverter - 0.25}] [expr {$gp_y + 0.4}] [expr {$inverter + 0.25}] [expr {$y_p - 2.705}]

    foreach x $inverter_n {
        row_gate n $x $y_n 4
        row_strap $x $y_n 4 0 down
        row_strap $x $y_n 4 1 up
        set half [row_half 4]
        row_rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y_n - 0.3}]
        row_rect via1 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] 0.9
        row_rect via1 [expr {$x - 0.9}] [expr {$x_y + 0.1}] [expr {$x + 0.9}] [expr {$x_y + 0.4}]
        row_rect metal1 [expr {$x - 0.25}] [expr {$rfin_y + 0.4}] [expr {$x + 0.25}] [expr {$y_n - 2.66}]
    }

    # One met2 plate joins the drains of XM1..3, so their current does not run along the x track.
    set half [row_half 4]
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
    # Two rows of squares: the inverter's four on the left over the inverter, gmB's six over the
    # row, gmA's one at the right end next to its x and gp_a stubs. They are the met4/met5 MIM, so
    # that the bottom plates on the PMOS gates sit 1.7 um above the met2 straps instead of 0.4 um.
    # Each square's bottom plate also comes up to met5 on a strip along its right side.
    set bottom_row 0.5
    set top_row 32.1
    set inverter_caps [list 0.5 35.7]
    set b_caps [list 70.9 105.5 140.1]
    set a_cap 174.7
    # The inverter's squares are 0.6 um taller than gmB's, so its rows start lower to keep the
    # 1.6 um between the bottom-plate strips across the row gap.
    set index 0
    foreach x0 $inverter_caps {
        incr index
        row_cap inv_xc$index 30 $x0 0.0
        incr index
        row_cap inv_xc$index 30 $x0 32.45
    }
    set index 0
    foreach x0 $b_caps {
        incr index
        row_cap b_xc$index 29.4 $x0 $bottom_row
        incr index
        row_cap b_xc$index 29.4 $x0 [expr {$top_row + 0.6}]
    }
    # gmA's is wider than the squares and overhangs the right edge, where lna_core leaves room.
    row_cap a_xc1 26.1 $a_cap $top_row 30

    # Bottom plates: each column's two squares are joined by a met4 bar across the row gap, with a
    # via stack from the bar down to the gate track. The stacks stand between unit columns, clear
    # of the device straps, and no met4 crosses a bottom-plate strip.
    foreach {net x} [list gp_inv 27.0 gp_inv 36.5 gp_b 82.6 gp_b 116.8 gp_b 151.0] {
        set y [lindex [dict get $tracks $net] 0]
        row_rect metal4 [expr {$x - 0.5}] 30.2 [expr {$x + 0.5}] 33.2
        row_rect metal3 [expr {$x - 0.3}] 31.15 [expr {$x + 0.3}] 31.85
        row_rect via3 [expr {$x - 0.16}] 31.34 [expr {$x + 0.16}] 31.66
        row_rect via2 [expr {$x - 0.14}] 31.36 [expr {$x + 0.14}] 31.64
        row_rect metal2 [expr {$x - 0.25}] 31.25 [expr {$x + 0.25}] [expr {$y + 0.5}]
        row_rect via1 [expr {$x - 0.13}] [expr {$y + 0.1}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    }
    set gp_y [lindex [dict get $tracks gp_a] 0]
    row_rect metal3 194.5 [expr {$gp_y - 0.2}] 204.0 [expr {$gp_y + 0.7}]
    row_rect via2 197.5 [expr {$gp_y + 0.11}] 197.78 [expr {$gp_y + 0.39}]
    row_rect via3 203.2 [expr {$gp_y + 0.09}] 203.52 [expr {$gp_y + 0.41}]

    # Top plates: one met5 bar up each column from the lower square through the row gap and out
    # of the top edge, where lna_core joins them. The bars keep 1.6 um from the bottom-plate strips.
    foreach x0 [concat $inverter_caps $b_caps] {
        row_rect metal5 [expr {$x0 + 4.0}] 10.0 [expr {$x0 + 6.0}] $height
    }

    # gmA's top plate is x: a met5 bar down beside the square, then via4 and via3 to the x stub.
    row_rect metal5 188.0 10.0 190.0 45.0
    row_rect metal4 187.8 10.2 198.4 12.0
    row_rect via4 188.41 10.51 189.59 11.69
    row_rect metal3 195.9 10.7 198.9 12.2
    row_rect via3 197.7 11.0 198.02 11.32
    row_rect via2 196.9 [expr {$x_y + 0.11}] 197.18 [expr {$x_y + 0.39}]

    # rfin enters on the met3 island at the left edge, down to the rfin gate track.
    row_rect metal3 0 1.6 1.2 3.7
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

    save lna_row
}
