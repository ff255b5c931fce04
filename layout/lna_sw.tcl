proc lna_sw_width {} {
    return 248.0
}

proc lna_sw_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# Paint a rectangle on the left half and its mirror image on the right half.
proc lna_sw_pair {layer x0 y0 x1 y1} {
    set width [lna_sw_width]
    lna_sw_box $x0 $y0 $x1 $y1
    paint $layer
    lna_sw_box [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
    paint $layer
}

proc lna_sw_label {name layer x0 y0 x1 y1} {
    lna_sw_box $x0 $y0 $x1 $y1
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Put the lower-left corner of an instance at (x, y), flipped left to right if asked.
# The box is then parked outside the cell, because the generator places the next
# instance at the box and refuses to drop it on an identical one.
proc lna_sw_place {instance x y flip} {
    select cell $instance
    if {$flip} {
        sideways
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
    box -100um -100um -100um -100um
}

proc draw_lna_sw {} {
    load lna_sw

    # Clear what an earlier run saved, so a rerun does not stack a second copy.
    box -500um -500um 500um 500um
    select area
    delete
    select clear
    box -100um -100um -100um -100um
    set width [lna_sw_width]

    # CAPACITOR ARRAYS
    # Bottom plates of one side share swp, so the met3 gaps between the squares are
    # filled and every column gap takes the via2 down to the switch source.
    set cap_width 30.66
    set cap_height 29.2
    set pitch_x 30.8
    set pitch_y 29.8
    set cap_y 4.0
    set index 0
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            incr index
            set x [expr {$column * $pitch_x}]
            set y [expr {$cap_y + $row * $pitch_y}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCP$index w 28.8 l 28.8  ;# ip over swp, left of centre
            lna_sw_place XCP$index $x $y 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCN$index w 28.8 l 28.8  ;# in over swn, mirror image
            lna_sw_place XCN$index [expr {$width - $x - $cap_width}] $y 1
        }
    }
    set sheet_right [expr {3 * $pitch_x + $cap_width}]
    set cap_top [expr {$cap_y + 2 * $pitch_y + $cap_height}]
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $pitch_x + $cap_width}]
        lna_sw_pair met3 $x $cap_y [expr {$x + $pitch_x - $cap_width}] $cap_top
    }
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$cap_y + $row * $pitch_y + $cap_height}]
        lna_sw_pair met3 0 $y $sheet_right [expr {$y + $pitch_y - $cap_height}]
    }

    # TOP PLATES
    # Each column is tied up through the row gaps to a met4 strip along the top edge.
    set strip_bottom [expr {$cap_top + 1.2}]
    set height [expr {$strip_bottom + 3.0}]
    lna_sw_pair met4 0 $strip_bottom [expr {$sheet_right - 0.06}] $height
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch_x + 11.6}]
        for {set row 0} {$row < 3} {incr row} {
            set y [expr {$cap_y + $row * $pitch_y + 28.0}]
            set next [expr {$row < 2 ? $y + $pitch_y - 26.8 : $strip_bottom + 0.5}]
            lna_sw_pair met4 $x $y [expr {$x + 6.0}] $next
        }
    }

    # SWITCHES
    # The source band of each switch lies under the gap between the first two
    # capacitor rows, so swp reaches the bottom plates through via2 along its whole length.
    set center_x 102.4
    set center_y 31.0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM1 w 10 l 0.15 nf 80 guard 1  ;# next to the centre line, vss tap shared
    lna_sw_place XM1 [expr {$center_x - 20.035}] [expr {$center_y - 6.05}] 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM2 w 10 l 0.15 nf 80 guard 1  ;# mirror image of XM1
    lna_sw_place XM2 [expr {$width - $center_x - 20.035}] [expr {$center_y - 6.05}] 1

    # SOURCE AND DRAIN BANDS
    # Even strips are sources (upper band), odd strips drains (lower band). The met1
    # strips are widened under each via1 for its enclosure.
    for {set strip 0} {$strip <= 80} {incr strip} {
        set x [expr {$center_x + ($strip - 40) * 0.48}]
        set y [expr {$strip % 2 == 0 ? $center_y + 0.4 : $center_y - 4.7}]
        lna_sw_pair met1 [expr {$x - 0.16}] [expr {$y - 0.03}] [expr {$x + 0.16}] [expr {$y + 4.33}]
        lna_sw_pair via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 4.3}]
    }
    lna_sw_pair met2 [expr {$center_x - 19.4}] [expr {$center_y + 0.3}] [expr {$sheet_right - 0.16}] [expr {$center_y + 4.8}]
    lna_sw_pair met2 [expr {$center_x - 19.4}] [expr {$center_y - 4.8}] [expr {$center_x + 19.4}] [expr {$center_y - 0.3}]

    # SOURCE TO BOTTOM PLATES
    # Via2 is kept 0.12 um clear of every MIM cap, since none may sit under capm.
    set gap_bottom [expr {$cap_y + $cap_height - 0.2 + 0.12}]
    set gap_top [expr {$cap_y + $pitch_y + 0.2 - 0.12}]
    lna_sw_pair via2 [expr {$center_x - 19.1}] $gap_bottom [expr {$sheet_right - 0.26}] $gap_top
    lna_sw_pair via2 [expr {2 * $pitch_x + 29.12}] [expr {$center_y + 0.4}] [expr {3 * $pitch_x + 0.08}] [expr {$center_y + 4.7}]
    lna_sw_pair via2 [expr {3 * $pitch_x + 29.12}] [expr {$center_y + 0.4}] [expr {$sheet_right - 0.26}] [expr {$center_y + 4.7}]

    # GATES
    # Odd fingers have their poly contact on top, even fingers at the bottom. Both rows
    # are strapped in met1 and joined outside the tap ring on the outer side.
    set link_x 80.6
    set last_bottom [expr {$center_x + (78 - 39.5) * 0.48 + 0.145}]
    lna_sw_pair met1 $link_x [expr {$center_y + 5.16}] [expr {$center_x + 39.5 * 0.48 + 0.145}] [expr {$center_y + 5.56}]
    lna_sw_pair met1 $link_x [expr {$center_y - 5.56}] $last_bottom [expr {$center_y - 5.16}]
    lna_sw_pair met1 $link_x [expr {$center_y - 7.2}] [expr {$link_x + 0.8}] [expr {$center_y + 5.56}]
    lna_sw_pair via1 [expr {$link_x + 0.1}] [expr {$center_y - 7.1}] [expr {$link_x + 0.7}] [expr {$center_y - 6.5}]
    lna_sw_pair met2 $link_x 0 [expr {$link_x + 0.8}] [expr {$center_y - 6.4}]

    # OUTPUTS
    lna_sw_pair met2 [expr {$center_x - 5.0}] 0 [expr {$center_x + 5.0}] [expr {$center_y - 0.5}]

    # SUBSTRATE TAP
    # The two tap rings are joined in li across the centre line and taken down in met2.
    set ring_inner [expr {$center_x + 19.855}]
    lna_sw_box [expr {$ring_inner - 0.17}] [expr {$center_y - 5.87}] [expr {$width - $ring_inner + 0.17}] [expr {$center_y - 4.5}]
    paint li
    set middle [expr {$width / 2.0}]
    lna_sw_box [expr {$middle - 0.5}] [expr {$center_y - 5.7}] [expr {$middle + 0.5}] [expr {$center_y - 4.7}]
    paint mcon
    lna_sw_box [expr {$middle - 0.7}] [expr {$center_y - 5.8}] [expr {$middle + 0.7}] [expr {$center_y - 4.6}]
    paint met1
    lna_sw_box [expr {$middle - 0.5}] [expr {$center_y - 5.7}] [expr {$middle + 0.5}] [expr {$center_y - 4.7}]
    paint via1
    lna_sw_box [expr {$middle - 0.7}] 0 [expr {$middle + 0.7}] [expr {$center_y - 4.6}]
    paint met2

    # PORTS
    set mirror_link [expr {$width - $link_x}]
    lna_sw_label outp met2 [expr {$center_x - 5.0}] 0 [expr {$center_x + 5.0}] 1.0
    lna_sw_label outn met2 [expr {$width - $center_x - 5.0}] 0 [expr {$width - $center_x + 5.0}] 1.0
    lna_sw_label lop met2 $link_x 0 [expr {$link_x + 0.8}] 1.0
    lna_sw_label lon met2 [expr {$mirror_link - 0.8}] 0 $mirror_link 1.0
    lna_sw_label ip met4 0 $strip_bottom [expr {$sheet_right - 0.06}] $height
    lna_sw_label in met4 [expr {$width - $sheet_right + 0.06}] $strip_bottom $width $height
    lna_sw_label vss met2 [expr {$middle - 0.7}] 0 [expr {$middle + 0.7}] 1.0

    save lna_sw
}
