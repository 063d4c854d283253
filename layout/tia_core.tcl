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
set mk_w       10.0    ;# MKM and MKD (ambient sinks, thick oxide) finger width, two fingers, drain shared
set mk_l       0.5
set mk_nf      2       ;# two tall fingers keep one drain strip on the input
set mpc_w      3.0     ;# MPCM and MPCD (clamp feed) finger width, two fingers, source shared
set mpc_l      0.13
set mpc_nf     2
set rbc_w      0.5     ;# RBCM and RBCD rhigh width and length
set rbc_l      18.0

# Contact coverage of the fingers (percent); below 100 the Metal1 strips are shorter
set m1_cover   100
set m2_cover   60      ;# less out-to-x strip coupling on the drain node
set ms_cover   60      ;# less vdd-to-x strip coupling on the cascode node

# Spacings
set fet_gap    0.6     ;# between FETs in a row
set m2_gap     1.0     ;# between the two cascodes
set res_gap    1.0     ;# between resistors of the array
set ring_w     1.0     ;# P+ ring and bar, N+ rings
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
set mk_gap     0.6     ;# between MKM and MKD
set npn_gap    0.6     ;# MK to the first npn's pSD ring
set npn_pitch  6.7     ;# npn13G2 cells side by side, pSD rings abutted
set pbar_gap   0.4     ;# npn pSD ring to the P+ bar beside the clamp well
set cring_gap  0.4     ;# clamp N+ ring to the MPC active area and gate bar
set lead_gap   1.0     ;# in_m track to the clamp row's in bus
set rbc_gap    0.6     ;# clamp row to the rhigh row, and the rhigh to the P+ ring

# Current-carrying widths, for the fast_hot currents (vss 1.9 mA a stage, each share 1.06 mA)
set rd_drop_w  1.2     ;# Metal2 from RD down to its cascode's out band
set drop_w     1.2     ;# Metal3 from each share drain down to its cascode's x band
set column_w   1.5     ;# Metal2 from each share's source band up to the vdd rail
set vdd_w      1.6     ;# vdd rail (Metal3 under Metal4), a pin at each end and on Metal4
set riser_w    1.0     ;# Metal3 from the clamp row's vss rail up to the vss bus
set drop4_w    0.6     ;# Metal4 vdd drop to each clamp well (no current)

# The kit's npn13G2 cell about its origin, the emitter's centre: pSD ring out to 3.35 um at
# each side, 3.33 um below and 3.78 um above; collector bar 1.02 to 1.26 um above, base bar
# 1.01 to 1.25 um below, both Metal1 1.95 um long; emitter on a Metal2 pad 1.85 x 1.55 um
set npn_half   3.35
set npn_below  3.33
set npn_above  3.78

set out_gds [lindex $argv end]
if {$out_gds eq "" || [file extension $out_gds] ne ".gds"} {
    set out_gds build/gds/tia_core.gds
}

# Generator geometry for sg13_lv_nmos, sg13_hv_nmos and sg13_lv_pmos (checked against each
# placed cell); the PMOS cell also holds its NWell, 0.31 um around the active area. Magic
# writes ThickGateOx 0.27 um around the active area of a thick-oxide device, and thin
# active areas must stay 0.27 um beyond that (TGO.b).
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

proc pmos_width {nf {p ""}} {
    global ms_pitch well_edge
    if {$p eq ""} { set p $ms_pitch }
    return [expr {[fet_width $nf $p] + 2 * $well_edge}]
}

proc pmos_height {w} {
    global well_edge
    return [expr {$w + $well_edge + 0.37}]
}

# Place one NMOS (type nmos or hv_nmos, gate bar below) or PMOS (gate bar above unless bar
# is "bottom") with its lower-left corner at x, y; l defaults to M1's for NMOS and the
# share's for PMOS
proc place_fet {name w nf cover x y {type nmos} {l ""} {bar ""}} {
    global l_gate ms_l
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$type eq "nmos" || $type eq "hv_nmos"} {
        if {$l eq ""} { set l $l_gate }
        set device [expr {$type eq "nmos" ? "sg13_lv_nmos" : "sg13_hv_nmos"}]
        magic::gencell sg13g2::$device $name w $w l $l nf $nf diffcov $cover \
            viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 1 conn_gates 1
        set width [fet_width $nf [expr {$l + 0.38}]]
        set height [fet_height $w]
    } else {
        if {$l eq ""} { set l $ms_l }
        set top [expr {$bar eq "bottom" ? 0 : 1}]
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf diffcov $cover \
            viasrc 0 viadrn 0 viagate 0 guard 0 topc $top botc [expr {1 - $top}] conn_gates 1
        set width [pmos_width $nf [expr {$l + 0.38}]]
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

# Place one npn13G2, the kit's cell, with its origin (the emitter's centre) at x, y
proc place_npn {name x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell npn13G2 child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    puts [format "placed %s: npn13G2 at (%.3f, %.3f)" $name $x $y]
}

# Place one rhigh lying along x, its poly from x to x + l + 0.86 and centred on y
proc place_rhigh {name w l x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rhigh $name w $w l $l nx 1 bar 0 guard 0
    select cell $name
    rotate 90
    move to [on_grid $x]um [on_grid [expr {$y - $w / 2.0}]]um
    set bbox [box values]
    select clear
    set expect [list [on_grid $x] [on_grid [expr {$y - $w / 2.0}]] \
        [on_grid [expr {$x + $l + 0.86}]] [on_grid [expr {$y + $w / 2.0}]]]
    foreach got $bbox want $expect {
        if {abs($got - $want) > 0.003} {
            puts stderr "tia_core.tcl: $name drawn at {$bbox}, expected {$expect}"
            exit 1
        }
    }
    puts [format "placed %s: rhigh w %g l %g at (%.3f, %.3f)" $name $w $l $x $y]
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

# The npn13G2 comes from the kit's own cell library, written back to the GDS unchanged
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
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

# Clamp row under the in tracks, given for the left (main) half and mirrored for the
# dummy: from the centre out MKM, QCMB, QCMA, a P+ bar, then MPCM inside its N+ ring and
# NWell. RBCM lies along the row below them.
set mk_pitch [expr {$mk_l + 0.38}]
set mpc_pitch [expr {$mpc_l + 0.38}]
set mk_cell_w [fet_width $mk_nf $mk_pitch]
set x_mk [expr {-$mk_gap / 2.0 - $mk_cell_w}]
set xc_qb [expr {$x_mk - $npn_gap - $npn_half}]
set xc_qa [expr {$xc_qb - $npn_pitch}]
set pbar_x2 [expr {$xc_qa - $npn_half - $pbar_gap}]
set pbar_x1 [expr {$pbar_x2 - $ring_w}]
set cwell_x2 [expr {$pbar_x1 - $well_space}]
set cring_x2 [expr {$cwell_x2 - $well_over}]
set mpc_active_x2 [expr {$cring_x2 - $ring_w - $cring_gap}]
set mpc_active_x1 [expr {$mpc_active_x2 - [fet_width $mpc_nf $mpc_pitch]}]
set cring_x1 [expr {$mpc_active_x1 - $cring_gap - $ring_w}]
set cwell_x1 [expr {$cring_x1 - $well_over}]
set row_half [expr {-$cwell_x1 + $well_space}]
set ring_half [expr {max(-$x_rf + $rf_ring, -$well_out + $well_space, $row_half)}]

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

# Clamp row, top down: the in bus under the in tracks, the npn centres with the vss rail
# over their emitters, the b wire under the base bars, MPC's gate bar on the vcl line,
# the rhigh row and the P+ ring
set in_m_bottom [expr {$y_m1 - 0.3 - $space - 2 * $track_w - $pair_space}]
set bus_hi [expr {$in_m_bottom - $lead_gap}]
set bus_lo [expr {$bus_hi - $track_w}]
set yc_q [expr {$bus_hi - 2.1}]
set rail_lo [expr {$yc_q - 0.7}]
set rail_hi [expr {$yc_q + 0.7}]
set bw_hi [expr {$yc_q - 2.4}]
set bw_lo [expr {$bw_hi - $track_w}]
set y_mk [expr {$bus_hi - $mk_w - 0.3}]
set mpc_active_y1 [expr {$bw_lo - 0.12}]
set mpc_active_y2 [expr {$mpc_active_y1 + $mpc_w}]
set vcl_lo [expr {$mpc_active_y1 - 0.8}]
set vcl_hi [expr {$vcl_lo + 0.6}]
set cring_y1 [expr {$vcl_lo - $cring_gap - $ring_w}]
set cring_y2 [expr {$mpc_active_y2 + $cring_gap + $ring_w}]
set cwell_y1 [expr {$cring_y1 - $well_over}]
set cwell_y2 [expr {$cring_y2 + $well_over}]
set y_rbc [expr {min($cwell_y1, $yc_q - $npn_below, $y_mk - 0.35) - $rbc_gap - 0.43}]
set ring_y1 [expr {$y_rbc - 0.43 - $rbc_gap - $ring_w}]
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
foreach layer {metal2 metal3} {
    tag vss $layer $ring_x1 $vss_lo [expr {$ring_x1 + 1}] $vss_hi
    tag vss $layer [expr {$ring_x2 - 1}] $vss_lo $ring_x2 $vss_hi
}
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

# x tracks over the M1 x bands, both across all four halves on two levels: x_m upper left
# of the centre and lower right of it, x_d the other way round, so that each lifts from
# its upper level to its own cascode at mirrored places. x_m changes level in Metal3
# between the dummy halves, where x_d passes under it on the joined bands of M1DA and M1DB.
set lower_lo $xb_lo
set lower_hi [expr {$xb_lo + ($xb_hi - $xb_lo - $space) / 2}]
set upper_lo [expr {$lower_hi + $space}]
set upper_hi $xb_hi
set xa [expr {[strip_x [dict get $m1_x M1MA] 1] - 0.2}]
set xb [expr {[strip_x [dict get $m1_x M1MB] [expr {$m1_nf - 1}]] + 0.2}]
set step [expr {($upper_hi - $upper_lo) / 2}]
set xc [expr {[strip_x [dict get $m1_x M1DA] [expr {$m1_nf - 1}]] + 0.2}]
rect metal3 $xa $upper_lo $step $upper_hi
rect metal3 [expr {-$step}] $lower_lo $step $upper_hi
rect metal3 [expr {-$step}] $lower_lo $xb $lower_hi
rect metal3 $xa $lower_lo [expr {-$step - $space}] $lower_hi
rect metal3 [expr {$step + $space}] $upper_lo $xb $upper_hi
rect metal2 $xc $xb_lo [expr {-$xc}] $xb_hi
foreach {name lo hi} [list M1MA $upper_lo $upper_hi M1DA $lower_lo $lower_hi \
                           M1DB $upper_lo $upper_hi M1MB $lower_lo $lower_hi] {
    set x [dict get $m1_x $name]
    set x1 [expr {[strip_x $x 1] - 0.2}]
    set x2 [expr {[strip_x $x [expr {$m1_nf - 1}]] + 0.2}]
    if {$x < 0} {
        set x2 [expr {min($x2, -$step - $space)}]
    } else {
        set x1 [expr {max($x1, $step + $space)}]
    }
    via_patch via2 $x1 $lo $x2 $hi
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

# Lift x_m from over M1MA to M2M, where the half and the cascode's x band overlap, and
# x_d from over M1MB to M2D in the mirror
set lift_w 1.0
set x [dict get $m1_x M1MA]
set left [expr {max($x, [strip_x $x_m2m 0] - 0.2) + $lift_w / 2}]
set right [expr {min($x + $m1_cell_w, [strip_x $x_m2m $m2_nf] + 0.2) - $lift_w / 2}]
require {$right - $left >= $lift_w + $space} "M1MA and its cascode overlap too little for the x lifts"
foreach share {0.0 1.0} {
    set c [expr {$left + $share * ($right - $left)}]
    set x1 [expr {$c - $lift_w / 2}]
    set x2 [expr {$c + $lift_w / 2}]
    foreach side {-1 1} {
        side_rect $side metal3 $x1 $upper_lo $x2 $cx_hi
        side_via $side via2 $x1 $cx_lo $x2 $cx_hi
    }
    puts [format "x lifts at %.3f and %.3f um" $c [expr {-$c}]]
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

# Clamp row: the devices, the dummy's mirrored onto the right
require {abs($in_m_lo - $in_m_bottom) < 0.001} "the clamp row's plan misreads the in tracks"
require {$cwell_y2 + $well_space <= $y_rf - 0.2} "the clamp well runs into Rf"
require {$yc_q + $npn_above <= $y_m1} "the npn runs into the M1 row"
require {$npn_gap + 0.2 >= 0.54} "the npn's active area is too near the sinks' ThickGateOx"
set mpc_cell_x [expr {$mpc_active_x1 - $well_edge}]
set mpc_cell_w [pmos_width $mpc_nf $mpc_pitch]
set mpc_cell_y [expr {$mpc_active_y1 - 0.37}]
set rbc_x [expr {-$ring_half + $rbc_gap}]
set rbc_len [expr {$rbc_l + 0.86}]
place_fet MKM $mk_w $mk_nf 100 $x_mk $y_mk hv_nmos $mk_l
place_fet MKD $mk_w $mk_nf 100 [expr {-$x_mk - $mk_cell_w}] $y_mk hv_nmos $mk_l
place_npn QCMB $xc_qb $yc_q
place_npn QCMA $xc_qa $yc_q
place_npn QCDB [expr {-$xc_qb}] $yc_q
place_npn QCDA [expr {-$xc_qa}] $yc_q
place_fet MPCM $mpc_w $mpc_nf 100 $mpc_cell_x $mpc_cell_y pmos $mpc_l bottom
place_fet MPCD $mpc_w $mpc_nf 100 [expr {-$mpc_cell_x - $mpc_cell_w}] $mpc_cell_y pmos $mpc_l bottom
place_rhigh RBCM $rbc_w $rbc_l $rbc_x $y_rbc
place_rhigh RBCD $rbc_w $rbc_l [expr {-$rbc_x - $rbc_len}] $y_rbc

# Strip centres of MKM and MPCM; MKD and MPCD mirror them
set mk_s {}
set mpc_s {}
foreach k {0 1 2} {
    lappend mk_s [strip_x $x_mk $k $mk_pitch]
    lappend mpc_s [strip_x $mpc_active_x1 $k $mpc_pitch]
}
lassign $mk_s mk_s0 mk_s1 mk_s2
lassign $mpc_s mpc_s0 mpc_s1 mpc_s2
set half_strip [expr {$strip_w / 2}]

# Via1 on strip c of a side between y1 and y2
proc strip_via {side c y1 y2} {
    global half_strip
    side_rect $side via1 [expr {$c - $half_strip}] [expr {$y1 + 0.06}] [expr {$c + $half_strip}] [expr {$y2 - 0.06}]
}

# A via stack from Metal1 up to the given metal over one patch
proc stack {side top x1 y1 x2 y2} {
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4} {
        side_via $side $via $x1 $y1 $x2 $y2
        side_rect $side $metal $x1 $y1 $x2 $y2
        if {$metal eq $top} { return }
    }
}

# in bus of each side under the in tracks, from MPC's source to MK's drain, and its lead up
# across both in tracks at the outer end, via1 to its own track; the main lead runs on past
# in_m to the height of in_d, so that the two leads are mirror images
set lead_c [expr {($x_in_end + $x_first) / 2}]
require {$lead_c - $track_w / 2 >= $x_in_end && $lead_c + $track_w / 2 + $space <= $x_first} \
    "no room for the in lead between the in pin and the dummy track"
foreach side {-1 1} {
    side_rect $side metal2 [expr {$mpc_s1 - 0.3}] $bus_lo [expr {$mk_s1 + 0.3}] $bus_hi
    side_rect $side metal2 [expr {$lead_c - $track_w / 2}] $bus_lo [expr {$lead_c + $track_w / 2}] $in_d_hi
}

# MK: drain up to the in bus, sources on a Metal2 band under the vss rail, shared by MKM
# and MKD, gate bar widened and taken down in Metal2. MKM's gate lead is the vk pin at the
# cell's bottom edge; MKD's, drawn alike, lands on the P+ ring.
set mk_c [expr {$x_mk + $mk_cell_w / 2}]
set gate_lo [expr {$y_mk - 0.35}]
foreach side {-1 1} {
    strip_via $side $mk_s1 $bus_lo $bus_hi
    strip_via $side $mk_s0 $rail_lo $rail_hi
    strip_via $side $mk_s2 $rail_lo $rail_hi
    side_rect $side metal1 [expr {$mk_s0 - $half_strip}] $gate_lo [expr {$mk_s2 + $half_strip}] [expr {$y_mk + 0.23}]
    side_via $side via1 [expr {$mk_c - 0.3}] $gate_lo [expr {$mk_c + 0.3}] [expr {$y_mk + 0.2}]
    side_rect $side metal2 [expr {$mk_c - 0.3}] $ring_y1 [expr {$mk_c + 0.3}] [expr {$y_mk + 0.2}]
}
set band_x1 [expr {$mk_s0 - 0.2}]
rect metal2 $band_x1 $rail_lo [expr {-$band_x1}] $rail_hi
via_patch via2 $band_x1 $rail_lo [expr {-$band_x1}] $rail_hi
via_patch via1 [expr {-$mk_c - 0.3}] $ring_y1 [expr {-$mk_c + 0.3}] [expr {$ring_y1 + $ring_w}]
tag vk metal2 [expr {$mk_c - 0.3}] $ring_y1 [expr {$mk_c + 0.3}] [expr {$ring_y1 + $ring_w}]

# vss rail (Metal3) over the npn emitters and MK's sources, across the row from P+ bar to
# P+ bar, and its riser between MKM and MKD up to the vss bus
rect metal3 $pbar_x1 $rail_lo [expr {-$pbar_x1}] $rail_hi
rect metal3 [expr {-$riser_w / 2}] $rail_lo [expr {$riser_w / 2}] $vss_hi
feed "clamp row vss rail and riser" metal3 $riser_w

# npn: collector bar up to the in bus, base bar down to the b wire, emitter pad onto the rail
foreach side {-1 1} {
    foreach xc [list $xc_qa $xc_qb] {
        side_rect $side metal1 [expr {$xc - 0.3}] [expr {$yc_q + 1.02}] [expr {$xc + 0.3}] $bus_hi
        side_via $side via1 [expr {$xc - 0.3}] $bus_lo [expr {$xc + 0.3}] $bus_hi
        side_rect $side metal1 [expr {$xc - 0.3}] $bw_lo [expr {$xc + 0.3}] [expr {$yc_q - 1.01}]
        side_via $side via1 [expr {$xc - 0.3}] $bw_lo [expr {$xc + 0.3}] $bw_hi
        side_via $side via2 [expr {$xc - 0.8}] $rail_lo [expr {$xc + 0.8}] $rail_hi
    }
}

# MPC: source up to the in bus, drains on the b wire, which runs on over the base bars to
# the rhigh's inner end; gate bar widened and stacked up to the vcl line (Metal4)
set rbc_b [expr {$rbc_x + $rbc_len - 0.19}]
foreach side {-1 1} {
    strip_via $side $mpc_s1 [expr {$mpc_active_y2 - 0.7}] [expr {$mpc_active_y2 - 0.07}]
    side_rect $side metal2 [expr {$mpc_s1 - 0.3}] [expr {$mpc_active_y2 - 0.7}] [expr {$mpc_s1 + 0.3}] $bus_hi
    strip_via $side $mpc_s0 $bw_lo $bw_hi
    strip_via $side $mpc_s2 $bw_lo $bw_hi
    side_rect $side metal2 [expr {$mpc_s0 - 0.2}] $bw_lo [expr {$rbc_b + 0.3}] $bw_hi
    side_rect $side metal2 [expr {$rbc_b - 0.3}] [expr {$y_rbc - 0.18}] [expr {$rbc_b + 0.3}] $bw_hi
    side_rect $side metal1 [expr {$mpc_s0 - $half_strip}] $vcl_lo [expr {$mpc_s2 + $half_strip}] [expr {$mpc_active_y1 - 0.14}]
    stack $side metal4 [expr {$mpc_s1 - 0.3}] $vcl_lo [expr {$mpc_s1 + 0.3}] $vcl_hi
}
rect metal4 [expr {$mpc_s1 - 0.3}] $vcl_lo [expr {-$mpc_s1 + 0.3}] $vcl_hi
tag vcl metal4 -0.5 $vcl_lo 0.5 $vcl_hi

# rhigh's outer end onto the P+ ring by Metal1; the Metal2 over its via grows to the
# minimum area
foreach side {-1 1} {
    side_rect $side metal1 [expr {-$ring_half - 0.1}] [expr {$y_rbc - 0.23}] [expr {$rbc_x + 0.335}] [expr {$y_rbc + 0.23}]
    side_rect $side metal2 [expr {$rbc_x + 0.005}] [expr {$y_rbc - 0.25}] [expr {$rbc_x + 0.375}] [expr {$y_rbc + 0.25}]
}

# Clamp wells: NWell, N+ ring, and the P+ bar between the well and the npn pair, tied to
# the vss rail
foreach side {-1 1} {
    side_rect $side nwell $cwell_x1 $cwell_y1 $cwell_x2 $cwell_y2
    tap_ring $side nsd [expr {$cring_x1 + $ring_w}] [expr {$cring_y1 + $ring_w}] \
        [expr {$cring_x2 - $ring_w}] [expr {$cring_y2 - $ring_w}] $ring_w
    tap $side psd $pbar_x1 $cwell_y1 $pbar_x2 $cwell_y2
    stack $side metal3 $pbar_x1 $rail_lo $pbar_x2 $rail_hi
}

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
feed "vdd rail" "metal3+4" $vdd_w

# Double the vdd rail by Metal4, joined by via3 along it and labelled vdd for a feed from
# above, and run it on to both sides and down them to the clamp wells' N+ rings, which
# draw no current
set drop4_x1 [expr {$ring_x1 + 0.2}]
set drop4_x2 [expr {$drop4_x1 + $drop4_w}]
rect metal4 $drop4_x1 $y_vdd_lo [expr {-$drop4_x1}] $y_vdd_hi
via_patch via3 $col_x1 $y_vdd_lo [expr {-$col_x1}] $y_vdd_hi
tag vdd metal4 -0.5 $y_vdd_lo 0.5 $y_vdd_hi
foreach side {-1 1} {
    side_rect $side metal4 $drop4_x1 [expr {$yc_q - 0.3}] $drop4_x2 $y_vdd_lo
    side_rect $side metal4 $drop4_x1 [expr {$yc_q - 0.3}] [expr {$cring_x1 + 0.8}] [expr {$yc_q + 0.3}]
    stack $side metal4 [expr {$cring_x1 + 0.2}] [expr {$yc_q - 0.3}] [expr {$cring_x1 + 0.8}] [expr {$yc_q + 0.3}]
}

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
