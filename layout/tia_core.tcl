# tia_core layout

# Device sizes (the schematic's, xschem/tia_core.sch)
set l_gate     0.13    ;# M1 and M2 gate length
set m1_w       5.0     ;# M1 finger width
set m1_nf      12      ;# fingers of each M1 half (four halves)
set m2_w       5.0     ;# M2 finger width
set m2_nf      32      ;# fingers of each cascode (two)
set rd_w       4.0     ;# RD rppd width and length
set rd_l       12.0
set rf_w       1.0     ;# Rf rppd width and length
set rf_l       13.2
set dummy_w    1.0     ;# end resistors of the RD array
set dummy_l    $rd_l   ;# as long as RD
set ms_l       0.5     ;# MSM and MSD (PMOS share) gate length
set ms_w       12.5    ;# MSM and MSD finger width
set ms_nf      8       ;# fingers of each share device

# Contact coverage of the fingers (percent); below 100 the Metal1 strips are shorter
set m1_cover   100
set m2_cover   60      ;# less out-to-x strip coupling on the drain node
set ms_cover   60      ;# less vdd-to-x strip coupling on the cascode node

# Spacings
set fet_gap    0.6     ;# between FETs in a row
set m2_gap     1.0     ;# between the two cascodes
set res_gap    1.0     ;# between resistors of the array
set ring_w     1.0     ;# P+ ring and bar, N+ rings
set ring_gap   1.5     ;# P+ ring to the in tracks
set track_w    0.6     ;# in tracks and vbp rail
set space      0.4     ;# metal to metal, kept above the wide-metal rules
set pair_space 1.0     ;# between the in_m and in_d tracks
set pin_gap    1.0     ;# in pin to its stage's fb pin
set rf_gap     0.8     ;# Rf to the end of the cascode row
set rf_ring    1.0     ;# Rf to the P+ ring
set bar_gap    0.6     ;# cascodes to the P+ bar that closes the NMOS ring
set well_space 0.6     ;# NWell to the P+ ring and bar
set well_over  0.24    ;# NWell beyond its N+ ring
set nring_gap  0.5     ;# N+ ring to the share device's active area
set well_gap   1.0     ;# NWell to the RD array

# Current-carrying widths, for the fast_hot currents (vss 1.9 mA a stage, each share 1.06 mA)
set rd_drop_w  1.2     ;# Metal2 from RD down to its cascode's out band
set drop_w     1.2     ;# Metal3 from each share drain down to its cascode's x band
set column_w   1.5     ;# Metal2 from each share's source band up to the vdd rail
set vdd_w      1.6     ;# vdd rail, a pin at each end

set out_gds [lindex $argv end]
if {$out_gds eq "" || [file extension $out_gds] ne ".gds"} {
    set out_gds build/gds/tia_core.gds
}

# Generator geometry for sg13_lv_nmos and sg13_lv_pmos (checked against each placed cell);
# the PMOS cell also holds its NWell, 0.31 um around the active area
set pitch [expr {$l_gate + 0.38}]
set ms_pitch [expr {$ms_l + 0.38}]
set strip_w 0.26
set strip_edge 0.15
set well_edge 0.31

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name center $layer
}

proc fet_width {nf {p ""}} {
    global pitch
    if {$p eq ""} { set p $pitch }
    return [expr {$nf * $p + 0.3}]
}

proc fet_height {w} { return [expr {$w + 0.55}] }

proc pmos_width {nf} {
    global ms_pitch well_edge
    return [expr {[fet_width $nf $ms_pitch] + 2 * $well_edge}]
}

proc pmos_height {w} {
    global well_edge
    return [expr {$w + $well_edge + 0.37}]
}

# Place one NMOS (gate bar below) or PMOS (gate bar above) with its lower-left corner at x, y
proc place_fet {name w nf cover x y {type nmos}} {
    global l_gate ms_l
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$type eq "nmos"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l_gate nf $nf diffcov $cover \
            viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 1 conn_gates 1
        set width [fet_width $nf]
        set height [fet_height $w]
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $ms_l nf $nf diffcov $cover \
            viasrc 0 viadrn 0 viagate 0 guard 0 topc 1 botc 0 conn_gates 1
        set width [pmos_width $nf]
        set height [pmos_height $w]
    }
    select cell $name
    set bbox [box values]
    select clear
    set expect [list [on_grid $x] [on_grid $y] [on_grid [expr {$x + $width}]] \
        [on_grid [expr {$y + $height}]]]
    foreach got $bbox want $expect {
        if {abs($got - $want) > 0.003} {
            puts stderr "tia_core.tcl: $name drawn at {$bbox}, expected {$expect}"
            exit 1
        }
    }
    puts [format "placed %s: w %g nf %d at (%.3f, %.3f)" $name $w $nf $x $y]
}

# Place one rppd with its lower-left corner (poly) at x, y
proc place_res {name w l x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 bar 0 guard 0
    puts [format "placed %s: w %g l %g at (%.3f, %.3f)" $name $w $l $x $y]
}

# Source/drain strip k of a FET whose active area starts at x
proc strip_x {x k {p ""}} {
    global pitch strip_edge
    if {$p eq ""} { set p $pitch }
    return [expr {$x + $strip_edge + $k * $p}]
}

# Via1 from strips of one parity to a Metal2 band
proc strap_strips {x nf parity y1 y2 {p ""}} {
    global strip_w
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set c [strip_x $x $k $p]
        rect via1 [expr {$c - $strip_w / 2}] [expr {$y1 + 0.06}] \
            [expr {$c + $strip_w / 2}] [expr {$y2 - 0.06}]
    }
}

# Metal2 bands over the lower (outer strips) and upper (inner strips) half; the strips
# are centred on the finger, whose active area starts at y, and cover the given share of it
proc fet_bands {y w cover {active 0.37}} {
    set centre [expr {$y + $active + $w / 2.0}]
    set half [expr {($w - 0.14) * $cover / 200.0}]
    return [list [expr {$centre - $half + 0.03}] [expr {$centre - 0.2}] \
                 [expr {$centre + 0.2}] [expr {$centre + $half - 0.03}]]
}

# Stop with a message where the sizes break an assumption of the floorplan
proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "tia_core.tcl: $message"
        exit 1
    }
}

proc via_patch {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Paint on the left (side -1) or mirrored onto the right (side 1)
proc side_rect {side layer x1 y1 x2 y2} {
    if {$side < 0} {
        rect $layer $x1 $y1 $x2 $y2
    } else {
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

proc side_via {side layer x1 y1 x2 y2} {
    side_rect $side $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# A contacted strip of tap diffusion (psd or nsd) with Metal1 over it
proc tap {side diff x1 y1 x2 y2} {
    set contact [expr {$diff eq "psd" ? "psc" : "nsc"}]
    side_rect $side $diff $x1 $y1 $x2 $y2
    side_rect $side metal1 $x1 $y1 $x2 $y2
    side_rect $side $contact [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# A tap ring of width w just outside the box x1 y1 x2 y2
proc tap_ring {side diff x1 y1 x2 y2 w} {
    tap $side $diff [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    tap $side $diff [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    tap $side $diff [expr {$x1 - $w}] $y1 $x1 $y2
    tap $side $diff $x2 $y1 [expr {$x2 + $w}] $y2
}

# Print a current-carrying width, for the design notes' branch table
proc feed {what layer width} {
    puts [format "feed %-34s %-7s %.3f um" $what $layer $width]
}

drc off
snap internal
units microns
load tia_core -silent

# Row geometry
set m1_cell_w [fet_width $m1_nf]
set dummy_cell_w [fet_width 1]
set m1_row_w [expr {4 * $m1_cell_w + 2 * $dummy_cell_w + 5 * $fet_gap}]
set m2_cell_w [fet_width $m2_nf]
set m2_row_w [expr {2 * $m2_cell_w + $m2_gap}]
set m1_cell_h [fet_height $m1_w]
set m2_cell_h [fet_height $m2_w]
set half_w [expr {max($m1_row_w, $m2_row_w) / 2.0}]

# RD array: dummy, RDM, RDD, dummy
set res_list [list RXL $dummy_w $dummy_l RDM $rd_w $rd_l RDD $rd_w $rd_l RXR $dummy_w $dummy_l]
set array_w [expr {3 * $res_gap}]
foreach {name w l} $res_list { set array_w [expr {$array_w + $w}] }

# Rf columns at the row ends, RFM on the left beside M2M and RFD mirrored
set x_rf [expr {-$half_w - $rf_gap - $rf_w}]

# Share columns beside the array, given for the left one (MSD mirrors MSM): the device
# inside an N+ ring inside its own NWell
set ms_cell_w [pmos_width $ms_nf]
set well_in [expr {-$array_w / 2.0 - $well_gap}]
set nring_x2 [expr {$well_in - $well_over - $ring_w}]
set x_ms [expr {$nring_x2 - $nring_gap - $ms_cell_w + $well_edge}]
set x_ms_active [expr {$x_ms + $well_edge}]
set nring_x1 [expr {$x_ms_active - $nring_gap}]
set well_out [expr {$nring_x1 - $ring_w - $well_over}]
set ring_half [expr {max(-$x_rf + $rf_ring, -$well_out + $well_space)}]

# Vertical plan, bottom up
set gate_bus_h [expr {0.3 + $space + 2 * $track_w + $pair_space}]
set y_m1 [expr {$gate_bus_h + 0.3}]
set y_m2 [expr {$y_m1 + $m1_cell_h + 0.6 + $track_w}]
set y_bar [expr {$y_m2 + $m2_cell_h + $bar_gap}]
set y_well [expr {$y_bar + $ring_w + $well_space}]
set y_ms [expr {$y_well + $well_over + $ring_w + $nring_gap - $well_edge}]
set nring_y1 [expr {$y_ms + $well_edge - $nring_gap}]
set bar_y1 [expr {$y_ms + $well_edge + $ms_w + 0.14}]   ;# share gate bar, widened to 0.5 um
set nring_y2 [expr {$bar_y1 + 0.5 + $space}]
set y_res [expr {$y_bar + $ring_w + 1.0}]
set res_h [expr {max($rd_l, $dummy_l) + 0.86}]
set y_pins [expr {$y_res + $res_h + 0.4}]
set y_vdd_lo [expr {max($y_pins, $nring_y2 + $ring_w + $well_over) + 0.5}]
set y_vdd_hi [expr {$y_vdd_lo + $vdd_w}]
set y_vbp_lo [expr {$y_vdd_hi + 0.5}]
set y_vbp_hi [expr {$y_vbp_lo + $track_w}]
set y_top [expr {$y_vbp_hi + 0.6}]
set ring_y1 [expr {$y_m1 - $gate_bus_h - $ring_gap - $ring_w}]
set ring_y2 [expr {$y_top + $ring_w}]

# M1 row: dummy, M1MA, M1DA, M1DB, M1MB, dummy
set x [expr {-$m1_row_w / 2.0}]
set m1_x {}
foreach {name nf} [list M1XL 1 M1MA $m1_nf M1DA $m1_nf M1DB $m1_nf M1MB $m1_nf M1XR 1] {
    place_fet $name $m1_w $nf $m1_cover $x $y_m1
    dict set m1_x $name $x
    set x [expr {$x + [fet_width $nf] + $fet_gap}]
}

# M2 row: M2M over the left halves, M2D over the right
set x_m2m [expr {-$m2_row_w / 2.0}]
set x_m2d [expr {$x_m2m + $m2_cell_w + $m2_gap}]
place_fet M2M $m2_w $m2_nf $m2_cover $x_m2m $y_m2
place_fet M2D $m2_w $m2_nf $m2_cover $x_m2d $y_m2

# Wire M1 strips: outer to the vss bus, inner to the x band. The bus runs out to both
# sides of the cell, a vss pin at each end, on Metal2 doubled by Metal3, so that either
# pin alone could carry both stages.
lassign [fet_bands $y_m1 $m1_w $m1_cover] vss_lo vss_hi xb_lo xb_hi
set ring_x1 [expr {-$ring_half - $ring_w}]
set ring_x2 [expr {$ring_half + $ring_w}]
rect metal2 $ring_x1 $vss_lo $ring_x2 $vss_hi
rect metal3 $ring_x1 $vss_lo $ring_x2 $vss_hi
via_patch via2 $ring_x1 $vss_lo $ring_x2 $vss_hi
tag vss metal2 $ring_x1 $vss_lo [expr {$ring_x1 + 1}] $vss_hi
tag vss metal2 [expr {$ring_x2 - 1}] $vss_lo $ring_x2 $vss_hi
feed "vss bus, each end" "metal2+3" [expr {$vss_hi - $vss_lo}]
foreach name {M1MA M1DA M1DB M1MB} {
    set x [dict get $m1_x $name]
    strap_strips $x $m1_nf 0 $vss_lo $vss_hi
    strap_strips $x $m1_nf 1 $xb_lo $xb_hi
    rect metal2 [expr {[strip_x $x 1] - 0.2}] $xb_lo [expr {[strip_x $x [expr {$m1_nf - 1}]] + 0.2}] $xb_hi
}

# Tie the dummy fingers to the vss bus, the gate by a Metal2 stub from its bar
set bar_lo [expr {$y_m1 - 0.3}]
foreach name {M1XL M1XR} {
    set x [dict get $m1_x $name]
    strap_strips $x 1 0 $vss_lo $vss_hi
    strap_strips $x 1 1 $vss_lo $vss_hi
    set x1 [expr {$x + $strip_edge}]
    set x2 [expr {$x + $dummy_cell_w - $strip_edge}]
    rect metal1 $x1 $bar_lo $x2 [expr {$y_m1 + 0.23}]
    via_patch via1 $x1 $bar_lo $x2 [expr {$y_m1 + 0.23}]
    rect metal2 $x1 $bar_lo $x2 $vss_lo
}

# Gate bars of M1, each dropped by three Metal1 stubs to its in track (in_d upper)
set in_d_hi [expr {$bar_lo - $space}]
set in_d_lo [expr {$in_d_hi - $track_w}]
set in_m_hi [expr {$in_d_lo - $pair_space}]
set in_m_lo [expr {$in_m_hi - $track_w}]
set x_first [expr {[dict get $m1_x M1MA] + $strip_edge}]
set x_last [expr {[dict get $m1_x M1MB] + $m1_cell_w - $strip_edge}]
set x_in_end [expr {$x_rf + $rf_w + $pin_gap}]
rect metal2 $x_first $in_d_lo [expr {-$x_in_end}] $in_d_hi
rect metal2 $x_in_end $in_m_lo $x_last $in_m_hi
set stub_w 0.6
foreach {name lo hi} [list M1MA $in_m_lo $in_m_hi M1DA $in_d_lo $in_d_hi \
                           M1DB $in_d_lo $in_d_hi M1MB $in_m_lo $in_m_hi] {
    set x [dict get $m1_x $name]
    rect metal1 [expr {$x + $strip_edge}] $bar_lo [expr {$x + $m1_cell_w - $strip_edge}] [expr {$y_m1 + 0.23}]
    foreach share {0.1667 0.5 0.8333} {
        set c [expr {$x + $share * $m1_cell_w}]
        set x1 [expr {$c - $stub_w / 2}]
        set x2 [expr {$c + $stub_w / 2}]
        rect metal1 $x1 $lo $x2 $bar_lo
        via_patch via1 [expr {$x1 - 0.06}] $lo [expr {$x2 + 0.06}] $hi
    }
}
tag in_m metal2 $x_in_end $in_m_lo [expr {$x_in_end + 1}] $in_m_hi
tag in_d metal2 [expr {-$x_in_end - 1}] $in_d_lo [expr {-$x_in_end}] $in_d_hi

# x tracks over the M1 x bands (x_m lower across all halves, x_d upper across the dummy halves)
set x_m_lo $xb_lo
set x_m_hi [expr {$xb_lo + ($xb_hi - $xb_lo - $space) / 2}]
set x_d_lo [expr {$x_m_hi + $space}]
set x_d_hi $xb_hi
set xa [expr {[strip_x [dict get $m1_x M1MA] 1] - 0.2}]
set xb [expr {[strip_x [dict get $m1_x M1MB] [expr {$m1_nf - 1}]] + 0.2}]
rect metal3 $xa $x_m_lo $xb $x_m_hi
set xc [expr {[strip_x [dict get $m1_x M1DA] 1] - 0.2}]
set xd [expr {[strip_x [dict get $m1_x M1DB] [expr {$m1_nf - 1}]] + 0.2}]
rect metal3 $xc $x_d_lo $xd $x_d_hi
foreach {name lo hi} [list M1MA $x_m_lo $x_m_hi M1MB $x_m_lo $x_m_hi \
                           M1DA $x_d_lo $x_d_hi M1DB $x_d_lo $x_d_hi] {
    set x [dict get $m1_x $name]
    via_patch via2 [expr {[strip_x $x 1] - 0.2}] $lo [expr {[strip_x $x [expr {$m1_nf - 1}]] + 0.2}] $hi
}

# Wire M2 strips: outer to the x band, inner to the out band
lassign [fet_bands $y_m2 $m2_w $m2_cover] cx_lo cx_hi out_lo out_hi
foreach x [list $x_m2m $x_m2d] {
    strap_strips $x $m2_nf 0 $cx_lo $cx_hi
    strap_strips $x $m2_nf 1 $out_lo $out_hi
    rect metal2 [expr {[strip_x $x 0] - 0.2}] $cx_lo [expr {[strip_x $x $m2_nf] + 0.2}] $cx_hi
    rect metal2 [expr {[strip_x $x 1] - 0.2}] $out_lo [expr {[strip_x $x [expr {$m2_nf - 1}]] + 0.2}] $out_hi
}

# vcas bus under both cascodes
set vcas_lo [expr {$y_m2 - 2 * $space}]
rect metal1 [expr {$x_m2m + $strip_edge}] $vcas_lo [expr {$x_m2d + $m2_cell_w - $strip_edge}] [expr {$y_m2 + 0.23}]
tag vcas metal1 [expr {$x_m2m + $strip_edge}] $vcas_lo [expr {$x_m2m + $strip_edge + 1}] [expr {$y_m2 + 0.23}]

# Lift x_m from over M1MA and x_d from over M1DB to the cascodes, where the M1 half
# and the cascode's x band overlap
set lift_w 1.0
foreach {name lo m2x} [list M1MA $x_m_lo $x_m2m M1DB $x_d_lo $x_m2d] {
    set x [dict get $m1_x $name]
    set left [expr {max($x, [strip_x $m2x 0] - 0.2) + $lift_w / 2}]
    set right [expr {min($x + $m1_cell_w, [strip_x $m2x $m2_nf] + 0.2) - $lift_w / 2}]
    require {$right - $left >= $lift_w + $space} "$name and its cascode overlap too little for the x lifts"
    foreach share {0.0 1.0} {
        set c [expr {$left + $share * ($right - $left)}]
        set x1 [expr {$c - $lift_w / 2}]
        set x2 [expr {$c + $lift_w / 2}]
        rect metal3 $x1 $lo $x2 $cx_hi
        via_patch via2 $x1 $cx_lo $x2 $cx_hi
    }
}

# Place Rf beside its cascode with the out end level with the out band, so that the
# fb end comes out at the bottom beside the in tracks
set rf_h [expr {$rf_l + 0.86}]
set y_rf [expr {($out_lo + $out_hi) / 2 - $rf_h + 0.19}]
require {$y_rf - 0.2 >= $ring_y1 + $ring_w + 0.6} "Rf runs into the P+ ring below the in tracks"
place_res RFM $rf_w $rf_l $x_rf $y_rf
place_res RFD $rf_w $rf_l [expr {-$x_rf - $rf_w}] $y_rf

# Join each Rf's out end to its cascode's out band, and bring its fb end to a pin
# beside the in pin, level with both in tracks
set rf_x1 [expr {$x_rf + 0.02}]
set rf_x2 [expr {$x_rf + $rf_w - 0.02}]
set rf_top_lo [expr {$y_rf + $rf_h - 0.335}]
set rf_bottom_lo [expr {$y_rf + 0.045}]
require {$rf_top_lo >= $out_lo && $rf_top_lo + 0.29 <= $out_hi} "Rf's out end misses the out band"
foreach side {-1 1} {
    side_via $side via1 [expr {$rf_x1 - 0.01}] [expr {$rf_top_lo - 0.015}] [expr {$rf_x2 + 0.01}] [expr {$rf_top_lo + 0.305}]
    side_rect $side metal2 $rf_x1 $out_lo [expr {[strip_x $x_m2m 1] - 0.2}] $out_hi
    side_via $side via1 [expr {$rf_x1 - 0.01}] [expr {$rf_bottom_lo - 0.015}] [expr {$rf_x2 + 0.01}] [expr {$rf_bottom_lo + 0.305}]
    side_rect $side metal2 $rf_x1 $rf_bottom_lo $rf_x2 $in_d_hi
}
tag fb_m metal2 $rf_x1 $in_m_lo $rf_x2 $in_m_hi
tag fb_d metal2 [expr {-$rf_x2}] $in_d_lo [expr {-$rf_x1}] $in_d_hi

# Place the RD array above the P+ bar
set x [expr {-$array_w / 2.0}]
set res_x {}
foreach {name w l} $res_list {
    place_res $name $w $l $x $y_res
    dict set res_x $name [list $x $w $l]
    set x [expr {$x + $w + $res_gap}]
}

# Terminal bars of a resistor: bottom and top, as x1 y1 x2 y2
proc terminals {name} {
    global res_x y_res
    lassign [dict get $res_x $name] x w l
    set x1 [expr {$x + 0.02}]
    set x2 [expr {$x + $w - 0.02}]
    set top [expr {$y_res + $l + 0.86}]
    return [list [list $x1 [expr {$y_res + 0.045}] $x2 [expr {$y_res + 0.335}]] \
                 [list $x1 [expr {$top - 0.335}] $x2 [expr {$top - 0.045}]]]
}

# Via1 on a terminal bar, Metal2 from it to y
proc terminal_drop {bar y} {
    lassign $bar x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.045}] [expr {$x2 - 0.05}] [expr {$y2 - 0.045}]
    rect metal2 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Drop each RD straight onto its cascode's out band, over the P+ bar
foreach {name m2x pin} [list RDM $x_m2m out_m RDD $x_m2d out_d] {
    lassign [lindex [terminals $name] 0] x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.045}] [expr {$x2 - 0.05}] [expr {$y2 - 0.045}]
    rect metal2 $x1 $y1 $x2 $y2
    set c [expr {($x1 + $x2) / 2}]
    set x1 [expr {$c - $rd_drop_w / 2}]
    set x2 [expr {$c + $rd_drop_w / 2}]
    require {$x1 >= [strip_x $m2x 1] - 0.2 && $x2 <= [strip_x $m2x [expr {$m2_nf - 1}]] + 0.2} \
        "$name does not sit over its cascode's out band"
    rect metal2 $x1 $out_lo $x2 $y2
    tag $pin metal2 $x1 [expr {$y_bar + $ring_w}] $x2 [expr {$y_bar + $ring_w + 0.6}]
}
feed "RD drop to the out band" metal2 $rd_drop_w

# lx pins on the top terminals of RD
foreach {name pin} {RDM lx_m RDD lx_d} {
    set bar [lindex [terminals $name] 1]
    terminal_drop $bar $y_pins
    lassign $bar x1 y1 x2 y2
    tag $pin metal2 $x1 [expr {$y_pins - 0.6}] $x2 $y_pins
    feed "lx pin to RD" metal2 [expr {$x2 - $x1}]
}

# Tie the end resistors down to the P+ bar by Metal1
foreach {name side} {RXL -1 RXR 1} {
    lassign [terminals $name] bottom top
    lassign $bottom bx1 by1 bx2 by2
    lassign $top tx1 ty1 tx2 ty2
    if {$side < 0} {
        set sx1 [expr {$bx1 - 0.02 - 0.7}]
        set sx2 [expr {$sx1 + 0.4}]
        rect metal1 $sx1 $by1 $bx2 $by2
        rect metal1 $sx1 $ty1 $tx2 $ty2
    } else {
        set sx2 [expr {$bx2 + 0.02 + 0.7}]
        set sx1 [expr {$sx2 - 0.4}]
        rect metal1 $bx1 $by1 $sx2 $by2
        rect metal1 $tx1 $ty1 $sx2 $ty2
    }
    rect metal1 $sx1 $y_bar $sx2 $ty2
}

# Share devices: MSM on the left, MSD mirrored on the right
place_fet MSM $ms_w $ms_nf $ms_cover $x_ms $y_ms pmos
place_fet MSD $ms_w $ms_nf $ms_cover [expr {-$x_ms - $ms_cell_w}] $y_ms pmos

# NWell and N+ ring of each share column
foreach side {-1 1} {
    side_rect $side nwell $well_out $y_well $well_in [expr {$nring_y2 + $ring_w + $well_over}]
    tap_ring $side nsd $nring_x1 $nring_y1 $nring_x2 $nring_y2 $ring_w
}

# Strap the share drains (inner strips) to the lower band and the sources to the upper
lassign [fet_bands $y_ms $ms_w $ms_cover $well_edge] sd_lo sd_hi ss_lo ss_hi
foreach x [list $x_ms_active [expr {-$x_ms - $ms_cell_w + $well_edge}]] {
    strap_strips $x $ms_nf 1 $sd_lo $sd_hi $ms_pitch
    strap_strips $x $ms_nf 0 $ss_lo $ss_hi $ms_pitch
}

# Drop each drain band to its cascode's x band over the cascode's outer end. The bands
# are drawn from the left device's strips, which mirror onto the right one.
require {$ms_nf % 2 == 0} "the share columns mirror only with an even finger count"
set first_drain [expr {[strip_x $x_ms_active 1 $ms_pitch] - 0.2}]
set last_drain [expr {[strip_x $x_ms_active [expr {$ms_nf - 1}] $ms_pitch] + 0.2}]
set drop_x1 [expr {$first_drain + 0.2 - $drop_w / 2}]
set drop_x2 [expr {$drop_x1 + $drop_w}]
set drop_y2 [expr {$sd_lo + 1.5}]
require {$drop_x1 >= [strip_x $x_m2m 0] - 0.2} "the x drop misses its cascode"
require {$drop_x2 + $space <= max([dict get $m1_x M1MA], [strip_x $x_m2m 0] - 0.2)} \
    "the x drop runs into the x lifts"
foreach side {-1 1} {
    side_rect $side metal2 $first_drain $sd_lo $last_drain $sd_hi
    side_rect $side metal3 $drop_x1 $cx_lo $drop_x2 $drop_y2
    side_via $side via2 $drop_x1 $cx_lo $drop_x2 $cx_hi
    side_via $side via2 $drop_x1 $sd_lo $drop_x2 $drop_y2
}
feed "share drain drop (x)" metal3 $drop_w

# Run the source band to a Metal2 column over the inner side of the N+ ring and up to
# the vdd rail. The ring joins the band by one via patch, so it carries no share current.
set col_x2 [expr {$nring_x2 + $ring_w}]
set col_x1 [expr {$col_x2 - $column_w}]
require {$col_x2 + $space <= -$array_w / 2.0 - 0.7} "the vdd column runs into the end resistor's tie"
foreach side {-1 1} {
    side_rect $side metal2 [expr {[strip_x $x_ms_active 0 $ms_pitch] - 0.2}] $ss_lo $col_x2 $ss_hi
    side_via $side via1 $nring_x2 $ss_lo [expr {$nring_x2 + $ring_w}] $ss_hi
    side_rect $side metal2 $col_x1 $ss_lo $col_x2 $y_vdd_hi
    side_via $side via2 $col_x1 $y_vdd_lo $col_x2 $y_vdd_hi
}
rect metal3 $col_x1 $y_vdd_lo [expr {-$col_x1}] $y_vdd_hi
tag vdd metal3 $col_x1 $y_vdd_lo [expr {$col_x1 + 1}] $y_vdd_hi
tag vdd metal3 [expr {-$col_x1 - 1}] $y_vdd_lo [expr {-$col_x1}] $y_vdd_hi
feed "share source band" metal2 [expr {$ss_hi - $ss_lo}]
feed "vdd column" metal2 $column_w
feed "vdd rail" metal3 $vdd_w

# Widen each gate bar and lift it at its outer end to the vbp rail
set gate_x1 [expr {$x_ms_active + $strip_edge}]
set gate_x2 [expr {$x_ms + $ms_cell_w - $well_edge - $strip_edge}]
set lift_x2 [expr {$gate_x1 + 0.8}]
foreach side {-1 1} {
    side_rect $side metal1 $gate_x1 $bar_y1 $gate_x2 [expr {$bar_y1 + 0.5}]
    side_via $side via1 $gate_x1 [expr {$bar_y1 + 0.05}] $lift_x2 [expr {$bar_y1 + 0.5}]
    side_rect $side metal2 $gate_x1 [expr {$bar_y1 + 0.05}] $lift_x2 $y_vbp_hi
    side_via $side via2 $gate_x1 $y_vbp_lo $lift_x2 $y_vbp_hi
}
rect metal3 $gate_x1 $y_vbp_lo [expr {-$gate_x1}] $y_vbp_hi
tag vbp metal3 $gate_x1 $y_vbp_lo [expr {$gate_x1 + 1}] $y_vbp_hi

# P+ ring on vss around the cell, closed around the NMOS devices by a bar under the
# share wells. It joins the vss bus by one via patch at the left end, so it carries no
# stage current.
tap_ring -1 psd [expr {$ring_x1 + $ring_w}] [expr {$ring_y1 + $ring_w}] \
    [expr {$ring_x2 - $ring_w}] [expr {$ring_y2 - $ring_w}] $ring_w
tap -1 psd [expr {$ring_x1 + $ring_w}] $y_bar [expr {$ring_x2 - $ring_w}] [expr {$y_bar + $ring_w}]
via_patch via1 $ring_x1 $vss_lo [expr {$ring_x1 + $ring_w}] $vss_hi

# Write the GDS
select top cell
puts "tia_core: [box values] (um)"
file mkdir [file dirname $out_gds]
gds write $out_gds
puts "wrote $out_gds"
quit -noprompt
