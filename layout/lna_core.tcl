# PLACEMENT HELPERS
# gencell puts the new instance's FIXED_BBOX corner on the box corner. The offset is kept so that the
# generator's own shapes can be found in the parent afterwards.
proc core_device {name type x y args} {
    global core_offset
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    lassign [cellname list property $cell FIXED_BBOX] fx fy
    set core_offset($name) [list [expr {$x - $fx * 0.005}] [expr {$y - $fy * 0.005}]]
    return $name
}

# Shapes of one layer of a placed device, in um of the parent, read from the generated cell's file.
proc core_rects {name layer} {
    global core_offset
    set cell [instance list celldef $name]
    writeall force $cell
    set fid [open $cell.mag]
    set text [read $fid]
    close $fid
    lassign $core_offset($name) dx dy
    set rects {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [core_grid [list [expr {$x0 * 0.005 + $dx}] [expr {$y0 * 0.005 + $dy}] \
                [expr {$x1 * 0.005 + $dx}] [expr {$y1 * 0.005 + $dy}]]]
        }
    }
    return $rects
}

proc core_paint {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc core_port {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# Resistor ends: one contact rectangle per strip end, sorted left to right, as {top bottom} pairs.
proc core_res_ends {name} {
    set ends [lsort -real -index 0 [core_rects $name xpolycontact]]
    set pairs {}
    foreach {a b} $ends {
        if {[lindex $a 1] > [lindex $b 1]} {lappend pairs [list $a $b]} else {lappend pairs [list $b $a]}
    }
    return $pairs
}

proc core_grid {values} {
    set out {}
    foreach v $values {lappend out [expr {round($v * 200) / 200.0}]}
    return $out
}

# A contact centred on (x, y) with its own pads on both layers, sized for Magic's full rules.
proc core_via {via x y} {
    switch $via {
        mcon {set cut 0.17; set pads {locali 0.17 metal1 0.29}}
        via1 {set cut 0.26; set pads {metal1 0.38 metal2 0.38}}
        via2 {set cut 0.28; set pads {metal2 0.40 metal3 0.40}}
        via3 {set cut 0.32; set pads {metal3 0.50 metal4 0.50}}
    }
    foreach {layer size} $pads {
        set h [expr {$size / 2.0}]
        core_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$cut / 2.0}]
    core_paint $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc res_centre {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}

# A strip end taken by met1 straight up or down to a met2 track at height y, then along to one edge.
proc res_end_to_track {end y x_edge {width 0.3}} {
    set cx [res_centre $end]
    set h [expr {$width / 2.0}]
    set y0 [expr {min($y, [lindex $end 1])}]
    set y1 [expr {max($y, [lindex $end 3])}]
    core_paint metal1 [expr {$cx - $h}] $y0 [expr {$cx + $h}] $y1
    core_via via1 $cx $y
    core_paint metal2 [expr {min($cx, $x_edge)}] [expr {$y - 0.15}] [expr {max($cx, $x_edge)}] [expr {$y + 0.15}]
}

proc draw_lna_res {} {
    global res_geometry
    load lna_res

    # DEVICES
    # Rf is four 1p41 strips in parallel, the gate feeds and sense resistors single 0p35 strips. Every group
    # has a dummy strip at each end tied to vss. The groups share one baseline, 0.6 um apart so that their
    # guard rings stay separate shapes.
    set x 0
    foreach {name type length count} {
        rf sky130_fd_pr__res_high_po_1p41 7.05 6
        rfeed sky130_fd_pr__res_high_po_0p35 20 5
        rsense sky130_fd_pr__res_high_po_0p35 54 4
    } {
        core_device $name $type $x 0 l $length nx $count
        lassign [cellname list property [instance list celldef $name] FIXED_BBOX] fx0 fy0 fx1 fy1
        set x [expr {$x + ($fx1 - $fx0) * 0.005 + 0.6}]
    }
    set right [expr {$x + 0.4}]
    set left -1.0
    set rf [core_res_ends rf]
    set feed [core_res_ends rfeed]
    set sense [core_res_ends rsense]

    # TRACKS BELOW THE ARRAY
    set track(x) -1.2
    set track(pb_inv) -2.0
    set track(pb_a) -2.8
    set track(pb_b) -3.6
    set track(sense_a) -4.4
    set track(sense_b) -5.2
    set track(vss) -6.0

    # RF
    set first [lindex $rf 1]
    set last [lindex $rf 4]
    foreach side {0 1} y {0 0} {
        set a [lindex $first $side]
        set b [lindex $last $side]
        core_paint metal1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }
    set top [list [lindex [lindex $first 0] 0] [lindex [lindex $first 0] 1] [lindex [lindex $last 0] 2] [lindex [lindex $last 0] 3]]
    set bottom [list [lindex [lindex $first 1] 0] [lindex [lindex $first 1] 1] [lindex [lindex $last 1] 2] [lindex [lindex $last 1] 3]]
    set rfin_y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    res_end_to_track $top $rfin_y $left
    res_end_to_track $bottom $track(x) $left 0.5

    # GATE FEEDS AND SENSE RESISTORS
    foreach index {1 2 3} gate {gp_inv gp_a gp_b} bias {pb_inv pb_a pb_b} y {25.6 26.4 27.2} {
        lassign [lindex $feed $index] top bottom
        res_end_to_track $top $y $left
        res_end_to_track $bottom $track($bias) $right
        set port_y($gate) $y
    }
    foreach index {1 2} out {ip in} sensed {sense_a sense_b} y {59.6 60.4} {
        lassign [lindex $sense $index] top bottom
        res_end_to_track $top $y $left
        res_end_to_track $bottom $track($sensed) $right
        set port_y($out) $y
    }

    # DUMMIES AND RINGS TO VSS
    foreach group [list $rf $feed $sense] {
        foreach pair [list [lindex $group 0] [lindex $group end]] {
            lassign $pair top bottom
            set cx [res_centre $top]
            core_paint metal1 [expr {$cx - 0.15}] [lindex $bottom 1] [expr {$cx + 0.15}] [lindex $top 3]
            res_end_to_track $bottom $track(vss) $right
        }
    }
    foreach name {rf rfeed rsense} {
        set ring [lindex [lsort -real -index 1 [core_rects $name psubdiffcont]] 0]
        set cx [expr {[lindex $ring 0] + 0.3}]
        set cy [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
        core_via mcon $cx $cy
        res_end_to_track [list [expr {$cx - 0.15}] $cy [expr {$cx + 0.15}] $cy] $track(vss) $right
    }
    core_paint metal2 $left [expr {$track(vss) - 0.15}] $right [expr {$track(vss) + 0.15}]

    # PORTS
    core_port x metal2 $left [expr {$track(x) - 0.25}] [expr {$left + 0.5}] [expr {$track(x) + 0.25}]
    core_port rfin metal2 $left [expr {$rfin_y - 0.15}] [expr {$left + 0.5}] [expr {$rfin_y + 0.15}]
    foreach net {gp_inv gp_a gp_b ip in} {
        core_port $net metal2 $left [expr {$port_y($net) - 0.15}] [expr {$left + 0.5}] [expr {$port_y($net) + 0.15}]
    }
    foreach net {pb_inv pb_a pb_b sense_a sense_b vss} {
        core_port $net metal2 [expr {$right - 0.5}] [expr {$track($net) - 0.15}] $right [expr {$track($net) + 0.15}]
    }
    set res_geometry [dict create rfin $rfin_y]
    save lna_res
}

# TOP CELL
# lna_sw sits at the bottom, lna_row above it with the resistor array to its right. The gap between
# lna_sw and lna_row carries rfin (met3) and ip (met4) across, and a channel of met3 columns between
# lna_row and the array joins them.
set core_dir [file dirname [file normalize [info script]]]
source [file join $core_dir lna_sw.tcl]
source [file join $core_dir lna_row.tcl]

proc core_place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# A met3 column in the channel from a met2 stub at y0 to one at y1.
proc core_column {x y0 y1} {
    core_paint metal3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    core_via via2 $x $y0
    core_via via2 $x $y1
}

proc core_hline {layer x0 x1 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    core_paint $layer [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

proc draw_lna_core {} {
    global row_geometry res_geometry
    draw_lna_sw
    draw_lna_row
    draw_lna_res
    load lna_core

    # PLACEMENT
    # The channel and the resistor array follow the width of lna_row.
    set row_x 4.0
    set row_y 104.0
    set row_right [expr {$row_x + [dict get $row_geometry width]}]
    set row_top [expr {$row_y + [dict get $row_geometry height]}]
    set res_x [expr {$row_right + 15.0}]
    set res_y 111.0
    set right [expr {$res_x + 24.0}]
    set bottom -3.5
    core_place lna_sw 0 0
    core_place lna_row $row_x $row_y
    core_place lna_res $res_x $res_y
    foreach net {x vcasn vcasp gp_inv gp_a gp_b} {
        set row_track($net) [expr {$row_y + [dict get $row_geometry tracks $net] + 0.25}]
    }

    # STAGE OUTPUTS TO THE OUTPUT CAPACITORS
    # Each output riser of lna_row runs down to the met4 top-plate strip of its half of lna_sw.
    set ip_x [expr {$row_x + [dict get $row_geometry ip]}]
    set in_x [expr {$row_x + [dict get $row_geometry in]}]
    set middle [expr {[lna_sw_width] / 2.0}]
    if {$ip_x > $middle - 2.0 || $in_x < $middle + 2.0} {
        error "output drops at $ip_x and $in_x miss their halves of lna_sw"
    }
    foreach x [list $ip_x $in_x] {
        core_paint metal2 [expr {$x - 0.25}] 95.3 [expr {$x + 0.25}] $row_y
        core_via via2 $x 95.5
        core_via via3 $x 95.5
    }

    # RFIN
    # From the port on the left edge along the gap, up the first channel column to Rf.
    set column(rfin) [expr {$row_right + 7.5}]
    set column(x) [expr {$row_right + 8.5}]
    set column(gp_inv) [expr {$row_right + 9.5}]
    set column(gp_a) [expr {$row_right + 10.5}]
    set column(gp_b) [expr {$row_right + 11.5}]
    set column(ip) [expr {$row_right + 12.5}]
    set column(in) [expr {$row_right + 13.3}]
    core_paint metal3 0 102.0 [expr {$column(rfin) + 0.2}] 103.0
    core_paint metal3 $row_x 102.0 [expr {$row_x + 1.2}] [expr {$row_y + 2.0}]
    set rfin_y [expr {$res_y + [dict get $res_geometry rfin]}]
    core_paint metal3 [expr {$column(rfin) - 0.2}] 102.0 [expr {$column(rfin) + 0.2}] [expr {$rfin_y + 0.2}]
    core_via via2 $column(rfin) $rfin_y
    core_hline metal2 $column(rfin) [expr {$res_x - 0.5}] $rfin_y

    # ROW TO RESISTOR ARRAY
    set res_left [expr {$res_x - 0.5}]
    foreach net {x gp_inv gp_a gp_b} to {-1.2 25.6 26.4 27.2} {
        set y0 $row_track($net)
        set y1 [expr {$res_y + $to}]
        core_hline metal2 [expr {$row_right - 0.5}] $column($net) $y0
        core_column $column($net) $y0 $y1
        core_hline metal2 $column($net) $res_left $y1
    }

    # OUTPUTS TO THE SENSE RESISTORS
    # ip crosses the gap on met4, in is taken from the in strip of lna_sw under the channel.
    set ip_y 99.0
    core_via via2 $ip_x $ip_y
    core_via via3 $ip_x $ip_y
    core_hline metal4 $ip_x $column(ip) $ip_y 0.8
    core_via via3 $column(ip) $ip_y
    set ip_top [expr {$res_y + 59.6}]
    core_paint metal3 [expr {$column(ip) - 0.2}] $ip_y [expr {$column(ip) + 0.2}] $ip_top
    core_via via2 $column(ip) $ip_top
    core_hline metal2 $column(ip) $res_left $ip_top
    core_via via3 $column(in) 95.5
    set in_top [expr {$res_y + 60.4}]
    core_paint metal3 [expr {$column(in) - 0.2}] 95.5 [expr {$column(in) + 0.2}] $in_top
    core_via via2 $column(in) $in_top
    core_hline metal2 $column(in) $res_left $in_top

    # CASCODE GATES TO THE RIGHT EDGE
    foreach net {vcasn vcasp} {
        set y $row_track($net)
        core_hline metal2 [expr {$row_right - 0.5}] $right $y
        set port_y($net) $y
    }

    # VSS
    # The rail of lna_row runs on under the channel to the array and round the left edge to the tap of
    # lna_sw, so every substrate tap is tied by metal.
    core_paint metal1 -2.0 $row_y $res_x [expr {$row_y + 1.2}]
    core_via via1 [expr {$res_x + 12.0}] [expr {$res_y - 6.0}]
    core_paint metal1 -2.0 $bottom -0.5 [expr {$row_y + 1.2}]
    core_paint metal1 -2.0 $bottom 124.7 [expr {$bottom + 1.0}]
    core_paint metal2 123.3 $bottom 124.7 1.0
    core_via via1 124.0 [expr {$bottom + 0.5}]

    # PORTS
    core_port rfin metal3 0 102.0 1.0 103.0
    foreach net {outp outn lop lon vss} x0 {97.4 140.6 80.6 166.6 123.3} x1 {107.4 150.6 81.4 167.4 124.7} {
        core_paint metal2 $x0 $bottom $x1 1.0
        core_port $net metal2 $x0 $bottom $x1 [expr {$bottom + 1.0}]
    }
    core_port vdd metal2 $row_x [expr {$row_top - 1.2}] $row_right $row_top
    foreach net {vcasn vcasp} {
        core_port $net metal2 [expr {$right - 0.5}] [expr {$port_y($net) - 0.15}] $right [expr {$port_y($net) + 0.15}]
    }
    set res_right [expr {$res_x + 22.96}]
    foreach net {pb_inv pb_a pb_b sense_a sense_b} to {-2.0 -2.8 -3.6 -4.4 -5.2} {
        set y [expr {$res_y + $to}]
        core_hline metal2 [expr {$res_right - 0.5}] $right $y
        core_port $net metal2 [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    # INNER NET NAMES
    # Labels on the top-level wiring name the nets that benches probe, in the schematic's flat form.
    foreach {net layer x y} [list x metal3 $column(x) [expr {$row_y + 8.0}] \
        xinv_gp metal3 $column(gp_inv) [expr {$res_y + 28.0}] xa_gp metal3 $column(gp_a) [expr {$res_y + 29.0}] \
        xb_gp metal3 $column(gp_b) [expr {$res_y + 30.0}] ip metal4 [expr {$ip_x + 20.0}] $ip_y \
        in metal3 $column(in) [expr {$row_y + 30.0}]] {
        box ${x}um ${y}um ${x}um ${y}um
        label $net FreeSans 0.3um 0 0 0 c $layer
    }

    # The switch sources behind the output capacitors, on patches over the bottom-plate sheets of
    # lna_sw, where a bench can feed the switches a DC current.
    foreach {net x} [list xsw_swp 20.0 xsw_swn [expr {[lna_sw_width] - 20.0}]] {
        core_paint metal3 [expr {$x - 0.3}] 49.7 [expr {$x + 0.3}] 50.3
        box ${x}um 50um ${x}um 50um
        label $net FreeSans 0.3um 0 0 0 c metal3
    }
    save lna_core
}

if {[catch {draw_lna_core} message]} {
    puts stderr "lna_core.tcl: $message"
    exit 1
}
writeall force
gds write lna_core.gds
quit -noprompt
