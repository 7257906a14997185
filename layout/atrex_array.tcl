# ============================================================================
# atrex_array.tcl        comparator array from the kit's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

# Coordinates are in um on Magic's sky130A grid, where box values reads in
# units of 0.005 um.

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y halfw halfh} {
    rect $layer [expr {$x - $halfw}] [expr {$y - $halfh}] [expr {$x + $halfw}] [expr {$y + $halfh}]
}

# Vias carry their own landing pads, 0.085 um or more on every side. A
# contact area smaller than the cut plus Magic's border gets no cut and no
# DRC error, so via3 needs 0.32 um where via2 takes 0.28 um.
proc via1 {x y} { pad m1 $x $y 0.16 0.16; pad m2 $x $y 0.16 0.16; pad via1 $x $y 0.13 0.13 }
proc via2 {x y} { pad m2 $x $y 0.185 0.185; pad m3 $x $y 0.2 0.2; pad via2 $x $y 0.14 0.14 }
proc via3 {x y} { pad m3 $x $y 0.2 0.2; pad m4 $x $y 0.2 0.2; pad via3 $x $y 0.16 0.16 }

proc label_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# a point label on a shape that is already drawn
proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Place a generated MOS device with its guard ring's lower left corner at
# (x, y) and return its terminal geometry as a dict:
#   ring    {x0 y0 x1 y1}  outer edge of the guard ring (tap and li)
#   sd      source/drain m1 strip centres, left to right (nf + 1 of them)
#   diff    {y0 y1}        extent of the diffusion and of the strips
#   gates   poly finger centres
#   bottom  {y0 y1}        gate pad row below the diffusion
#   top     {y0 y1}        gate pad row above it
# Strip 0 is the source of finger 0; fingers alternate source and drain.
# The pitch and pad rows hold for gate pads on both sides and nf > 1. A lone
# finger at l = 0.15 has a 0.44 um pitch, and with topc 0 or botc 0 the ring
# shrinks by 0.31 um on the bare side, so the tiles rebuild those figures.
proc mos {name type x y w l nf args} {
    set well 0.18
    box [expr {$x + 0.085}]um [expr {$y + 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set scale 0.005
    set rx0 [expr {$bx0 * $scale + $well}]
    set ry0 [expr {$by0 * $scale + $well}]
    set rx1 [expr {$bx1 * $scale - $well}]
    set ry1 [expr {$by1 * $scale - $well}]
    select clear
    set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} { lappend sd [expr {$rx0 + 0.655 + $i * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$rx0 + 0.655 + ($i + 0.5) * $pitch}] }
    set middle [expr {($ry0 + $ry1) / 2.0}]
    return [dict create ring [list $rx0 $ry0 $rx1 $ry1] sd $sd gates $gates \
        diff [list [expr {$middle - $w / 2.0}] [expr {$middle + $w / 2.0}]] \
        bottom [list [expr {$ry0 + 0.48}] [expr {$ry0 + 0.71}]] \
        top [list [expr {$ry1 - 0.71}] [expr {$ry1 - 0.48}]] pitch $pitch]
}

# ----------------------------------------------------------------------------
# P slice routing helpers
# ----------------------------------------------------------------------------

# Every device is one row of nf = 1 fingers whose guard rings overlap by one
# tap width. Each finger keeps a single gate pad, so its strips are free to
# run out of the ring on the other side. Channels between rows hold m2
# tracks, one per net, and m3 risers join a net's tracks in different
# channels. The two tracks of a matched pair are adjacent, so the strips
# that reach them from one side cross the same tracks, and a supply track
# lies on each outer side. A second or third track of a net in a channel is
# named like VSS.b and VSS.c, and a "-" in a channel's list leaves one
# track pitch empty.

proc slice_channel {channel ybase nets} {
    set y $ybase
    foreach net $nets {
        if {$net eq "-"} {
            set y [expr {$y + 0.5}]
            continue
        }
        set ::slice_track_y($channel,$net) $y
        set ::slice_track_x($channel,$net) {}
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.5}]
}

proc slice_track {channel net} { return $::slice_track_y($channel,$net) }

# One finger; pad is bottom or top. The kit generator shrinks the ring on
# the side without a pad, so the diffusion is found here, not in mos.
proc slice_finger {name type x y w l nf pad args} {
    if {$pad eq "bottom"} { set flags {topc 0 botc 1} } else { set flags {topc 1 botc 0} }
    set d [mos $name $type $x $y $w $l $nf {*}$flags {*}$args]
    lassign [dict get $d ring] x0 y0 x1 y1

    # A single short finger has the contact pitch l + 0.29, not the 0.48 that
    # mos assumes for alternating pads
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
        dict set d sd [list [expr {$x0 + 0.655}] [expr {$x0 + 0.655 + $pitch}]]
        dict set d gates [expr {$x0 + 0.655 + $pitch / 2.0}]
        dict set d pitch $pitch
    }
    # ring to diffusion on the pad side and on the bare side
    if {[string match p* $type]} { set near 0.915; set far 0.565 } else { set near 0.87; set far 0.56 }
    if {$pad eq "bottom"} {
        dict set d diff [list [expr {$y0 + $near}] [expr {$y1 - $far}]]
        dict set d pad  [list [expr {$y0 + 0.48}] [expr {$y0 + 0.71}]]
    } else {
        dict set d diff [list [expr {$y0 + $far}] [expr {$y1 - $near}]]
        dict set d pad  [list [expr {$y1 - 0.71}] [expr {$y1 - 0.48}]]
    }
    dict set d side $pad
    return $d
}

# A row of fingers with shared ring bars; the end fingers named in bars
# carry m1 on their outer ring bar so that the ring can be tied. A bar
# shared with the next row gets no m1 from either side, because the two
# generators would place their contacts out of step.
proc slice_row {prefix type x y w l pad names {bars {left right}}} {
    set fingers {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set extra {}
        if {$i == 0 && "left" in $bars} { lappend extra viagl 100 }
        if {$i == $count - 1 && "right" in $bars} { lappend extra viagr 100 }
        set d [slice_finger ${prefix}_$i $type $x $y $w $l 1 $pad {*}$extra]
        lappend fingers $d
        lassign [dict get $d ring] x0 y0 x1 y1
        set x [expr {$x1 - 0.17}]
    }
    return $fingers
}

proc slice_wire {x yfrom yto} {
    rect m1 [expr {$x - 0.115}] [expr {min($yfrom, $yto)}] [expr {$x + 0.115}] [expr {max($yfrom, $yto)}]
    via1 $x $yto
}

# Wires that land within 0.5 um of a via already on the track join that
# via in m1, since two vias so close break the via spacing rule.
proc slice_hook {channel net x yfrom} {
    set y $::slice_track_y($channel,$net)
    if {![info exists ::slice_via1_x($channel,$net)]} { set ::slice_via1_x($channel,$net) {} }
    foreach other $::slice_via1_x($channel,$net) {
        if {abs($other - $x) < 0.5} {
            rect m1 [expr {$x - 0.115}] [expr {min($yfrom, $y)}] [expr {$x + 0.115}] [expr {max($yfrom, $y)}]
            rect m1 [expr {min($x, $other) - 0.115}] [expr {$y - 0.16}] [expr {max($x, $other) + 0.115}] [expr {$y + 0.16}]
            return
        }
    }
    slice_wire $x $yfrom $y
    lappend ::slice_track_x($channel,$net) $x
    lappend ::slice_via1_x($channel,$net) $x
}

# Gate, left strip and right strip of one finger onto the tracks of the
# channel on the pad side and of the channel on the strip side
proc slice_connect {d padchannel gate stripchannel left right} {
    lassign [dict get $d diff] dy0 dy1
    lassign [dict get $d pad] py0 py1
    if {[dict get $d side] eq "bottom"} { set ystrip [expr {$dy1 - 0.1}] } else { set ystrip [expr {$dy0 + 0.1}] }
    lassign [dict get $d sd] xl xr
    if {$gate ne ""} { slice_hook $padchannel $gate [dict get $d gates] [expr {($py0 + $py1) / 2.0}] }
    if {$left ne ""} { slice_hook $stripchannel $left $xl $ystrip }
    if {$right ne ""} { slice_hook $stripchannel $right $xr $ystrip }
}

# Dummy finger: gate pad, both strips and the outer ring bar in one m1
# shape, and the outer strip onto the ring's net
proc slice_dummy {d end stripchannel net} {
    lassign [dict get $d ring] x0 y0 x1 y1
    lassign [dict get $d diff] dy0 dy1
    lassign [dict get $d pad] py0 py1
    lassign [dict get $d sd] xl xr
    if {$end eq "left"} {
        set xa $x0; set xb [expr {$xr + 0.115}]; set outer $xl
    } else {
        set xa [expr {$xl - 0.115}]; set xb $x1; set outer $xr
    }
    if {[dict get $d side] eq "bottom"} {
        rect m1 $xa $py0 $xb [expr {$dy0 + 0.3}]
        slice_hook $stripchannel $net $outer [expr {$dy1 - 0.1}]
    } else {
        rect m1 $xa [expr {$dy1 - 0.3}] $xb $py1
        slice_hook $stripchannel $net $outer [expr {$dy0 + 0.1}]
    }
}

# Ring bar (viagl or viagr m1) onto a supply track
proc slice_ring_tie {d end channel net} {
    lassign [dict get $d ring] x0 y0 x1 y1
    if {$end eq "left"} { set x [expr {$x0 + 0.085}] } else { set x [expr {$x1 - 0.085}] }
    set y [expr {$::slice_track_y($channel,$net) > $y1 ? $y1 - 0.2 : $y0 + 0.2}]
    slice_hook $channel $net $x $y
}

# m3 riser through a list of {channel net} tracks, optionally from a via2
# at ybase on a port stub
proc slice_riser {x stops {width 0.4} {ybase ""}} {
    set ys {}
    if {$ybase ne ""} {
        via2 $x $ybase
        lappend ys $ybase
    }
    foreach stop $stops {
        lassign $stop channel net
        set y $::slice_track_y($channel,$net)
        via2 $x $y
        lappend ys $y
        lappend ::slice_track_x($channel,$net) $x
    }
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
}

# The two tracks of a matched pair are drawn over their joint extent, so
# that each sees the same neighbours for the same length
proc slice_match {channel nets} {
    set xs {}
    foreach net $nets { lappend xs {*}$::slice_track_x($channel,$net) }
    set span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    foreach net $nets { lappend ::slice_track_x($channel,$net) {*}$span }
}

# A supply or common track that shields the tracks of the nets named
proc slice_shield {channel shield nets} {
    foreach net $nets { lappend ::slice_track_x($channel,$shield) {*}$::slice_track_x($channel,$net) }
}

proc slice_draw_tracks {} {
    foreach key [array names ::slice_track_x] {
        set xs $::slice_track_x($key)
        if {[llength $xs] == 0} { continue }
        set y $::slice_track_y($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
    }
}

# ABBA order with a dummy at each end; fingers per side must be even
proc slice_abba {a b count} {
    set order {}
    for {set i 0} {$i < $count / 2} {incr i} { lappend order $a $b $b $a }
    return [concat dummy $order dummy]
}

# A fingers put the source left and the drain right, B fingers the reverse,
# and the second half of a row mirrors the first
proc slice_sides {kind source drain position} {
    if {($kind eq "a") == ($position % 4 < 2)} { return [list $source $drain] }
    return [list $drain $source]
}

# ----------------------------------------------------------------------------
# P slice tile
# ----------------------------------------------------------------------------

# Draws the slice into the loaded cell and returns its port stubs as
# name -> {x0 y0 x1 y1}
proc draw_slice_p {} {
    array unset ::slice_track_y
    array unset ::slice_track_x
    array unset ::slice_via1_x

    # device table (total W per device, L, fingers per side)
    set pair_w     34.0 ;  set pair_l     0.35 ;  set pair_fingers   2
    set tail_w    128.0 ;  set tail_l     1.0  ;  set tail_nf        8
    set load_w      4.0 ;  set load_l     2.0  ;  set load_fingers   2
    set clk_w       4.0 ;  set clk_l      0.35
    set latch_w     8.0 ;  set latch_l    0.35 ;  set latch_fingers  2
    set pcross_w    4.0 ;  set pcross_l   0.35 ;  set pcross_fingers 2
    set ncross_w    1.0 ;  set ncross_l   0.15 ;  set ncross_fingers 2
    set reset_w     1.0 ;  set reset_l    0.15
    set invn_w      1.0 ;  set invn_l     0.15
    set invp_w      2.0 ;  set invp_l     0.35

    # n-well and dummies of the input pair; VDD lifts the pair's source by
    # the body effect, which keeps tap 1 saturated at ff_hot
    set pair_body   VDD

    # floorplan
    set left        1.4   ;# clears the VSS riser at the left edge
    set vss_x       0.5
    set stub_top    1.2
    set stub_via    0.9
    set vbp_top     1.0
    set well_space  1.29  ;# pair well to tail well, over the 1.27 rule
    set latch_axis  7.275 ;# common axis of the three latch rows
    set ck_gap      5.0   ;# c2 track of CKB to the end of the DIN track
    set invp_gap    0.3   ;# merges the wells of the inner cross row and the inverter pfets

    set pair_fw  [expr {$pair_w / $pair_fingers}]
    set load_fw  [expr {$load_w / $load_fingers}]
    set latch_fw [expr {$latch_w / $latch_fingers}]
    set ncross_fw [expr {$ncross_w / $ncross_fingers}]
    set pcross_fw [expr {$pcross_w / $pcross_fingers}]

    # ------------------------------------------------------------------
    # Ports channel and preamp row
    # ------------------------------------------------------------------

    set top [slice_channel c0 0.75 {VREF VIN}]
    set y [expr {$top + 0.5}]

    set pair [slice_row xpair pfet_01v8_lvt $left $y $pair_fw $pair_l bottom [slice_abba xpin xpref $pair_fingers]]
    set px0 [lindex [dict get [lindex $pair 0] ring] 0]
    lassign [dict get [lindex $pair end] ring] - py0 px1 py1
    set tail [slice_finger xtail pfet_01v8 [expr {$px1 + 0.36 + $well_space}] $y \
        [expr {$tail_w / $tail_nf}] $tail_l $tail_nf bottom viagr 100]
    lassign [dict get $tail ring] tx0 ty0 tx1 ty1
    set ck_x  [expr {$tx1 + 0.47}]
    set vdd_x [expr {$ck_x + 1.3}]

    set top [slice_channel c1 [expr {max($py1, $ty1) + 0.52}] {VDD CSP DIN DREF CSP.b}]
    set y [expr {$top + 0.5}]

    # ------------------------------------------------------------------
    # Diode loads
    # ------------------------------------------------------------------

    set loads [slice_row xload nfet_01v8_lvt $left $y $load_fw $load_l bottom [slice_abba xlin xlref $load_fingers]]
    set load_top [lindex [dict get [lindex $loads 0] ring] 3]

    set top [slice_channel c2 [expr {$load_top + 0.52}] {VSS DIN DREF VSS.b CKB}]
    set y [expr {$top + 0.5}]

    # ------------------------------------------------------------------
    # Latch tail and input pair, each in its own n-well on VDD
    # ------------------------------------------------------------------

    set latch_width [expr {(2 * $latch_fingers + 2) * (1.6 + $latch_l - 0.17) + 0.17}]
    set latch [slice_row xlatch pfet_01v8_lvt [expr {$latch_axis - $latch_width / 2.0}] $y \
        $latch_fw $latch_l bottom [slice_abba xm1 xm2 $latch_fingers]]
    set clk_x [expr {[lindex [dict get [lindex $loads end-1] sd] 0] + $ck_gap}]
    set clk [slice_finger xclk pfet_01v8_lvt $clk_x $y $clk_w $clk_l 1 bottom viagr 100]
    set latch_top [lindex [dict get [lindex $latch 0] ring] 3]

    # Empty pitches keep OA and OB apart from each other and from their
    # shields, and X1 from X2. At the 0.18 um track gap their lateral
    # coupling was most of their wiring, which slowed the latch at the low
    # common mode of the P preamp.
    set top [slice_channel c3 [expr {$latch_top + 0.52}] {TL VDD X1 - X2 VDD.b - OA - - OB - VDD.c}]
    set y [expr {$top + 0.5}]

    # ------------------------------------------------------------------
    # pfet cross-coupled pair and inverter pfets
    # ------------------------------------------------------------------

    set pcross_width [expr {(2 * $pcross_fingers + 2) * (1.6 + $pcross_l - 0.17) + 0.17}]
    set pcross [slice_row xpcross pfet_01v8_lvt [expr {$latch_axis - $pcross_width / 2.0}] $y \
        $pcross_fw $pcross_l top [slice_abba xm3 xm4 $pcross_fingers]]
    set x [expr {[lindex [dict get [lindex $pcross end] ring] 2] + $invp_gap}]
    set invp [slice_row xinvp pfet_01v8_lvt $x $y $invp_w $invp_l bottom {xqp xqbp}]
    set invp_right [lindex [dict get [lindex $invp end] ring] 2]
    set pcross_top [tcl::mathfunc::max [lindex [dict get [lindex $pcross 0] ring] 3] \
        [lindex [dict get [lindex $invp 0] ring] 3]]

    set top [slice_channel c4 [expr {$pcross_top + 0.52}] {VDD Q QB VDD.b - OA - - OB - VDD.c}]
    set y [expr {$top + 0.5}]

    # ------------------------------------------------------------------
    # nfet cross-coupled pair
    # ------------------------------------------------------------------

    set ncross_width [expr {(2 * $ncross_fingers + 2) * (1.6 + $ncross_l - 0.17) + 0.17}]
    set ncross [slice_row xncross nfet_01v8_lvt [expr {$latch_axis - $ncross_width / 2.0}] $y \
        $ncross_fw $ncross_l bottom [slice_abba xm5 xm6 $ncross_fingers]]
    set ncross_right [lindex [dict get [lindex $ncross end] ring] 2]
    set row_top [lindex [dict get [lindex $ncross 0] ring] 3]

    set top [slice_channel c5 [expr {$row_top + 0.52}] {VSS - OA - - OB - VSS.b X1 - X2 VSS.c}]
    set y [expr {$top + 0.5}]

    # ------------------------------------------------------------------
    # Reset switches and inverter nfets
    # ------------------------------------------------------------------

    # The resets face up, so CKB stays above this row, and the inverter
    # nfets face down onto OA and OB. Each end holds one inverter, so OA and
    # OB reach no further than the cross-coupled rows.
    set reset_pitch [expr {1.6 + $reset_l - 0.17}]
    set row_width [expr {2 * (1.6 + $invn_l) + 0.6 + 4 * $reset_pitch + 0.17}]
    set x [expr {$latch_axis - $row_width / 2.0}]
    set qn [slice_finger xqn nfet_01v8_lvt $x $y $invn_w $invn_l 1 bottom viagl 100]
    set x [expr {[lindex [dict get $qn ring] 2] + 0.3}]
    set resets [slice_row xreset nfet_01v8_lvt $x $y $reset_w $reset_l top {xr3 xr1 xr2 xr4} {}]
    set x [expr {[lindex [dict get [lindex $resets end] ring] 2] + 0.3}]
    set qbn [slice_finger xqbn nfet_01v8_lvt $x $y $invn_w $invn_l 1 bottom viagr 100]
    set row_right [lindex [dict get $qbn ring] 2]
    set row_top [tcl::mathfunc::max [lindex [dict get $qn ring] 3] [lindex [dict get [lindex $resets 0] ring] 3]]

    slice_channel c6 [expr {$row_top + 0.52}] {VSS - CKB - VSS.b QB Q VSS.c}

    # ------------------------------------------------------------------
    # Wiring: preamp
    # ------------------------------------------------------------------

    set index 0
    foreach d [lrange $pair 1 end-1] {
        if {$index % 4 == 0 || $index % 4 == 3} {
            slice_connect $d c0 VIN c1 {*}[slice_sides a CSP DIN $index]
        } else {
            slice_connect $d c0 VREF c1 {*}[slice_sides b CSP DREF $index]
        }
        incr index
    }
    slice_dummy [lindex $pair 0] left c1 $pair_body
    slice_dummy [lindex $pair end] right c1 $pair_body

    # tail: gate pads joined along their row, sources even strips
    lassign [dict get $tail pad] gy0 gy1
    set gates [dict get $tail gates]
    set pad_half [expr {$tail_l / 2.0 - 0.02}]
    rect m1 [expr {[lindex $gates 0] - $pad_half}] $gy0 [expr {[lindex $gates end] + $pad_half}] $gy1
    set strips [dict get $tail sd]
    lassign [dict get $tail diff] dy0 dy1
    for {set i 0} {$i < [llength $strips]} {incr i} {
        slice_hook c1 [expr {$i % 2 ? "CSP" : "VDD"}] [lindex $strips $i] [expr {$dy1 - 0.1}]
    }
    slice_ring_tie $tail right c1 VDD
    set vbp_x [lindex $strips [expr {$tail_nf / 2}]]
    slice_wire $vbp_x [expr {($gy0 + $gy1) / 2.0}] $vbp_top

    # loads: gate drops to c1, drains up to c2; DIN and DREF meet by risers
    set index 0
    foreach d [lrange $loads 1 end-1] {
        if {$index % 4 == 0 || $index % 4 == 3} {
            slice_connect $d c1 DIN c2 {*}[slice_sides a VSS DIN $index]
        } else {
            slice_connect $d c1 DREF c2 {*}[slice_sides b VSS DREF $index]
        }
        incr index
    }
    slice_dummy [lindex $loads 0] left c2 VSS
    slice_dummy [lindex $loads end] right c2 VSS
    set pair_axis [expr {($px0 + $px1) / 2.0}]
    slice_riser [expr {$pair_axis - 0.4}] {{c1 DIN} {c2 DIN}}
    slice_riser [expr {$pair_axis + 0.4}] {{c1 DREF} {c2 DREF}}

    # ------------------------------------------------------------------
    # Wiring: latch
    # ------------------------------------------------------------------

    set index 0
    foreach d [lrange $latch 1 end-1] {
        if {$index % 4 == 0 || $index % 4 == 3} {
            slice_connect $d c2 DREF c3 {*}[slice_sides a TL X1 $index]
        } else {
            slice_connect $d c2 DIN c3 {*}[slice_sides b TL X2 $index]
        }
        incr index
    }
    slice_dummy [lindex $latch 0] left c3 VDD
    slice_dummy [lindex $latch end] right c3 VDD

    # clock switch: its strips reach the c3 tracks inside its own diffusion
    slice_connect $clk c2 CKB c3 VDD TL
    slice_ring_tie $clk right c3 VDD

    set index 0
    foreach d [lrange $pcross 1 end-1] {
        if {$index % 4 == 0 || $index % 4 == 3} {
            slice_connect $d c4 OB c3 {*}[slice_sides a X1 OA $index]
        } else {
            slice_connect $d c4 OA c3 {*}[slice_sides b X2 OB $index]
        }
        incr index
    }
    slice_dummy [lindex $pcross 0] left c3 VDD.c
    slice_dummy [lindex $pcross end] right c3 VDD.c

    set index 0
    foreach d [lrange $ncross 1 end-1] {
        if {$index % 4 == 0 || $index % 4 == 3} {
            slice_connect $d c4 OB c5 {*}[slice_sides a VSS OA $index]
        } else {
            slice_connect $d c4 OA c5 {*}[slice_sides b VSS OB $index]
        }
        incr index
    }
    slice_dummy [lindex $ncross 0] left c5 VSS
    slice_dummy [lindex $ncross end] right c5 VSS

    # resets in the order xr3 xr1 xr2 xr4, drains toward the middle
    foreach d $resets net {X1 OA OB X2} position {0 1 2 3} {
        if {$position < 2} {
            slice_connect $d c6 CKB c5 VSS.c $net
        } else {
            slice_connect $d c6 CKB c5 $net VSS.c
        }
    }

    # inverters
    slice_connect [lindex $invp 0] c3 OA c4 VDD Q
    slice_connect [lindex $invp 1] c3 OB c4 QB VDD
    slice_ring_tie [lindex $invp end] right c4 VDD
    slice_connect $qn  c5 OA c6 VSS Q
    slice_connect $qbn c5 OB c6 QB VSS
    slice_ring_tie $qn left c6 VSS
    slice_ring_tie $qbn right c6 VSS

    # latch risers, mirrored about the latch axis
    slice_riser [expr {$latch_axis - 2.0}] {{c3 X1} {c5 X1}}
    slice_riser [expr {$latch_axis - 0.8}] {{c3 OA} {c4 OA} {c5 OA}}
    slice_riser [expr {$latch_axis + 0.8}] {{c3 OB} {c4 OB} {c5 OB}}
    slice_riser [expr {$latch_axis + 2.0}] {{c3 X2} {c5 X2}}

    # Q and QB rise right of the latch rows, clear of the OA and OB tracks.
    # Q goes on past the top VDD track to its port stub.
    set q_x  [expr {max($invp_right, $ncross_right, $row_right) + 0.7}]
    set q_y  [expr {[slice_track c6 VSS.c] + 0.6}]
    slice_riser $q_x {{c4 Q} {c6 Q}} 0.4 $q_y
    slice_riser [expr {$q_x + 0.8}] {{c4 QB} {c6 QB}}

    # ------------------------------------------------------------------
    # Supplies, clock and port stubs
    # ------------------------------------------------------------------

    slice_riser $vss_x {{c2 VSS} {c2 VSS.b} {c5 VSS} {c5 VSS.b} {c5 VSS.c}
                        {c6 VSS} {c6 VSS.b} {c6 VSS.c}}            0.8 $stub_via
    # CKB climbs to the resets just right of Q and QB, so its c6 track stays short
    slice_riser $ck_x  {{c2 CKB}}                                 0.4 $stub_via
    slice_riser [expr {$q_x + 1.8}] {{c2 CKB} {c6 CKB}}
    slice_riser $vdd_x {{c1 VDD} {c3 VDD} {c3 VDD.b} {c3 VDD.c}
                        {c4 VDD} {c4 VDD.b} {c4 VDD.c}}            0.8 $stub_via

    # ------------------------------------------------------------------
    # Matched tracks and their shields
    # ------------------------------------------------------------------

    foreach {channel nets} {c1 {DIN DREF} c2 {DIN DREF} c3 {X1 X2} c3 {OA OB}
                            c4 {Q QB} c4 {OA OB} c5 {OA OB} c5 {X1 X2} c6 {QB Q}} {
        slice_match $channel $nets
    }
    set csp_x [expr {[tcl::mathfunc::max {*}$::slice_track_x(c1,DIN)] + 0.6}]
    slice_riser $csp_x {{c1 CSP} {c1 CSP.b}}
    foreach {channel shield nets} {
        c1 CSP.b {DIN DREF}
        c2 VSS.b {DIN DREF}
        c3 VDD   {X1 X2}
        c3 VDD.b {X1 X2 OA OB}
        c3 VDD.c {OA OB}
        c4 VDD   {Q QB}
        c4 VDD.b {Q QB OA OB}
        c4 VDD.c {OA OB}
        c5 VSS   {OA OB}
        c5 VSS.b {OA OB X1 X2}
        c5 VSS.c {X1 X2}
        c6 VSS   {CKB}
        c6 VSS.b {CKB QB Q}
        c6 VSS.c {QB Q}
    } {
        slice_shield $channel $shield $nets
    }
    slice_draw_tracks

    set vin_x  [lindex [dict get [lindex $pair 1] gates] 0]
    set ports [dict create \
        VSS  [list [expr {$vss_x - 0.5}]  0 [expr {$vss_x + 0.5}]  $stub_top] \
        VIN  [list [expr {$vin_x - 0.25}] 0 [expr {$vin_x + 0.25}] [slice_track c0 VIN]] \
        VREF [list [expr {$pair_axis - 0.25}] 0 [expr {$pair_axis + 0.25}] [slice_track c0 VREF]] \
        VBP  [list [expr {$vbp_x - 0.25}] 0 [expr {$vbp_x + 0.25}] $vbp_top] \
        CKB  [list [expr {$ck_x - 0.25}]  0 [expr {$ck_x + 0.25}]  $stub_top] \
        VDD  [list [expr {$vdd_x - 0.5}]  0 [expr {$vdd_x + 0.5}]  $stub_top]]
    dict set ports Q [list [expr {$q_x - 0.25}] [expr {$q_y - 0.2}] [expr {$q_x + 0.25}] [expr {$q_y + 0.4}]]
    dict for {name box} $ports { rect m2 {*}$box }

    # inner nets named for the testbenches' probes
    foreach net {CSP DIN DREF} {
        label_at $net m2 [lindex $::slice_track_x(c1,$net) 0] [slice_track c1 $net]
    }
    return $ports
}

# ----------------------------------------------------------------------------
# N slice drawing helpers
# ----------------------------------------------------------------------------

# Place one device with its gate contacts on one side only ("b" or "t"), so
# that its source and drain strips can leave the ring on the other side.
# The generator then shortens the ring on the bare side, so the diffusion
# span that mos returns is off by 0.155 um and is rebuilt from the contact side.
proc sn_dev {name type x y w l nf side args} {
    if {$side eq "b"} {
        set d [mos $name $type $x $y $w $l $nf topc 0 {*}$args]
    } else {
        set d [mos $name $type $x $y $w $l $nf botc 0 {*}$args]
    }

    lassign [dict get $d ring] rx0 ry0 rx1 ry1
    set inset [expr {[string match p* $type] ? 0.915 : 0.87}]
    if {$side eq "b"} {
        set d0 [expr {$ry0 + $inset}]
        set pady [expr {[tcl::mathop::+ {*}[dict get $d bottom]] / 2.0 - 0.05}]
    } else {
        set d0 [expr {$ry1 - $inset - $w}]
        set pady [expr {[tcl::mathop::+ {*}[dict get $d top]] / 2.0 + 0.05}]
    }
    dict set d diff [list $d0 [expr {$d0 + $w}]]
    dict set d side $side
    dict set d pady $pady
    return $d
}

proc sn_x0 {d} { lindex [dict get $d ring] 0 }
proc sn_x1 {d} { lindex [dict get $d ring] 2 }
proc sn_y0 {d} { lindex [dict get $d ring] 1 }
proc sn_y1 {d} { lindex [dict get $d ring] 3 }
proc sn_sd {d i} { lindex [dict get $d sd] $i }
proc sn_gx {d {i 0}} { lindex [dict get $d gates] $i }

proc sn_m1v {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}
proc sn_m2h {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}
proc sn_m2v {x y0 y1 {half 0.15}} {
    rect m2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}
proc sn_m3v {x y0 y1} {
    rect m3 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

# Strip i of device d to an m2 track at y, through the ring edge if needed
proc sn_strip {d i y} {
    set x [sn_sd $d $i]
    lassign [dict get $d diff] d0 d1
    if {$y > $d1 - 0.1} {
        sn_m1v $x [expr {$d1 - 0.1}] [expr {$y + 0.16}]
    } elseif {$y < $d0 + 0.1} {
        sn_m1v $x [expr {$d0 + 0.1}] [expr {$y - 0.16}]
    }
    via1 $x $y
}

# Gate pad i of device d to an m2 track at y
proc sn_gate {d i y} {
    set x [sn_gx $d $i]
    set py [dict get $d pady]
    via1 $x $py
    sn_m2v $x $py $y
}

# Stacked via from m1 to m3
proc sn_via12 {x y} { via1 $x $y; via2 $x $y }

# Shorted dummy: one m1 block over its strips and gate pad, joined to its
# ring bar when tie is l or r
proc sn_dummy {d tie} {
    set x0 [expr {$tie eq "l" ? [sn_x0 $d] - 0.03 : [sn_sd $d 0] - 0.115}]
    set x1 [expr {$tie eq "r" ? [sn_x1 $d] + 0.03 : [sn_sd $d 1] + 0.115}]
    lassign [dict get $d diff] d0 d1
    rect m1 $x0 [expr {[sn_y0 $d] + 0.48}] $x1 $d1
    return [expr {([sn_sd $d 0] + [sn_sd $d 1]) / 2.0}]
}

# Row of single-finger devices sharing ring edges. spec holds name, type,
# w, l and gate side for each device, left to right.
proc sn_row {x y spec} {
    set out {}
    foreach item $spec {
        lassign $item name type w l side opts
        set d [sn_dev $name $type $x $y $w $l 1 $side {*}$opts]
        lappend out $d
        set x [expr {[sn_x1 $d] - 0.17}]
    }
    return $out
}

# ----------------------------------------------------------------------------
# N slice tile
# ----------------------------------------------------------------------------

proc draw_slice_n {} {

    # Device sizes (um), matched rows as finger width w / 2 in ABBA
    set nin_w   8.0  ; set nin_l   0.4
    set load_w  4.0  ; set load_l  1.25
    set tail_w  48.0 ; set tail_l  1.0  ; set tail_nf 4
    set clk_w   8.0  ; set clk_l   0.35 ; set clk_nf  2
    set lat_w   10.0 ; set lat_l   0.4
    set pcc_w   4.0  ; set pcc_l   0.35
    set ncc_w   1.0  ; set ncc_l   0.15
    set rst_w   1.0  ; set rst_l   0.15
    set invn_w  1.0  ; set invn_l  0.15
    set invp_w  2.0  ; set invp_l  0.35

    set nl nfet_01v8_lvt
    set pl pfet_01v8_lvt

    # Track pitch and clearances
    set tp      0.55
    set gap     0.45
    set ybase   3.2
    set xpair   2.95
    set xload   0.4
    set xright  23.2

    # VSS trunk on m3 along the bottom
    set vss_y   0.9

    # ------------------------------------------------------------------
    # Preamp input pair, d A B B A d
    # ------------------------------------------------------------------
    set f [expr {$nin_w / 2}]
    set pair [sn_row $xpair $ybase [list \
        [list xnd0 $nl $f $nin_l b {viagl 100}] \
        [list xnin0 $nl $f $nin_l b] \
        [list xnref0 $nl $f $nin_l t] \
        [list xnref1 $nl $f $nin_l t] \
        [list xnin1 $nl $f $nin_l b] \
        [list xnd1 $nl $f $nin_l b {viagr 100}]]]
    lassign $pair pd0 pa1 pb1 pb2 pa2 pd1
    set pair_y1 [sn_y1 $pa1]
    lassign [dict get $pa1 diff] ad0 ad1
    set csn_y  [expr {$ad0 + 0.4}]
    set din_y  [expr {$ad0 + 1.8}]
    set dref_y [expr {$ad0 + 3.2}]
    set vin_y  [expr {$ybase - $gap}]
    set vref_y [expr {$pair_y1 + $gap}]

    # drains inner, sources outer
    foreach {d s dr} [list $pa1 0 1 $pb1 0 1 $pb2 1 0 $pa2 1 0] {
        sn_strip $d $s $csn_y
    }
    sn_strip $pa1 1 $din_y ; sn_strip $pa2 0 $din_y
    sn_strip $pb1 1 $dref_y ; sn_strip $pb2 0 $dref_y
    sn_m2h $din_y [sn_sd $pa1 1] [sn_sd $pa2 0]
    sn_m2h $dref_y [sn_sd $pb1 1] [sn_sd $pb2 0]

    sn_gate $pa1 0 $vin_y ; sn_gate $pa2 0 $vin_y
    sn_m2h $vin_y [sn_gx $pa1] [sn_gx $pa2]
    sn_gate $pb1 0 $vref_y ; sn_gate $pb2 0 $vref_y

    # dummies straight down to the VSS trunk
    foreach d [list $pd0 $pd1] tie {l r} {
        set x [sn_dummy $d $tie]
        sn_m1v $x [expr {[sn_y0 $d] + 0.5}] [expr {$vss_y - 0.16}]
        sn_via12 $x $vss_y
    }
    set pair_x1 [sn_x1 $pd1]
    set pair_xc [expr {[sn_x0 $pb2] + 0.085}]

    # ------------------------------------------------------------------
    # Tail, gates on VBN below, sources to VSS across the top
    # ------------------------------------------------------------------
    set vref_x [expr {$pair_x1 + 0.6}]
    set tail [sn_dev xtail nfet_01v8 [expr {$vref_x + 0.7}] $ybase \
        [expr {$tail_w / $tail_nf}] $tail_l $tail_nf b viagr 100]
    set tvss_y [expr {[lindex [dict get $tail diff] 1] - 0.4}]
    set tvss_x [expr {[sn_x1 $tail] + 0.6}]
    foreach i {0 2 4} { sn_strip $tail $i $tvss_y }
    foreach i {1 3} { sn_strip $tail $i $csn_y }
    for {set i 0} {$i < $tail_nf} {incr i} { sn_gate $tail $i $vin_y }
    sn_m2h $vin_y [sn_gx $tail 0] [sn_gx $tail [expr {$tail_nf - 1}]]
    sn_m2h $csn_y [sn_sd $pa1 0] [sn_sd $tail 3]
    via1 [expr {[sn_x1 $tail] - 0.085}] $tvss_y
    sn_m2h $tvss_y [sn_sd $tail 0] $tvss_x
    via2 $tvss_x $tvss_y
    sn_m3v $tvss_x $tvss_y $vss_y
    set vbn_x [expr {([sn_gx $tail 1] + [sn_gx $tail 2]) / 2.0}]

    # ------------------------------------------------------------------
    # Latch column, bottom up: resets, nfet cross pair, pfet cross pair
    # ------------------------------------------------------------------

    set l3_pitch 1.78
    set xr [expr {$xright + 4 * $l3_pitch + 0.085}]
    set ckb_y [expr {$ybase - $gap}]
    set drop_y [expr {$vss_y + 1.1}]

    # Reset row with the output inverter nfets at its ends:
    # xqn, xr1 (OA), xr3 (X1), xr4 (X2), xr2 (OB), xqbn
    set l1 [sn_row [expr {$xr - 3 * 1.58 - 0.085}] $ybase [list \
        [list xqn $nl $invn_w $invn_l t {viagl 100}] \
        [list xr1 $nl $rst_w $rst_l b] \
        [list xr3 $nl $rst_w $rst_l b] \
        [list xr4 $nl $rst_w $rst_l b] \
        [list xr2 $nl $rst_w $rst_l b] \
        [list xqbn $nl $invn_w $invn_l t {viagr 100}]]]
    lassign $l1 qn r1 r3 r4 r2 qbn
    set l1_y1   [sn_y1 $r1]
    set l1x2_y  [expr {$l1_y1 + $gap}]
    set l1x1_y  [expr {$l1x2_y + $tp}]
    set l1oa_y  [expr {$l1x1_y + $tp}]
    set lvss_y  [expr {$l1oa_y + $tp}]
    set l2ob_y  [expr {$lvss_y + $tp}]
    set l2_y0   [expr {$l2ob_y + $gap}]

    foreach d [list $r1 $r3 $r4 $r2] { sn_gate $d 0 $ckb_y }
    sn_strip $r1 0 $l1oa_y ; sn_strip $r1 1 $lvss_y
    sn_strip $r3 0 $lvss_y ; sn_strip $r3 1 $l1x1_y
    sn_strip $r4 0 $l1x2_y ; sn_strip $r4 1 $lvss_y
    sn_strip $r2 0 $lvss_y ; sn_strip $r2 1 $l2ob_y

    # inverter nfets: gates up, sources down to the VSS trunk
    sn_gate $qn 0 $l1oa_y
    sn_gate $qbn 0 $l2ob_y
    sn_strip $qn 1 $vss_y ; via2 [sn_sd $qn 1] $vss_y
    sn_strip $qbn 0 $vss_y ; via2 [sn_sd $qbn 0] $vss_y
    sn_strip $qn 0 $drop_y
    sn_strip $qbn 1 $drop_y
    set q_x  [sn_sd $qn 0]
    set qb_x [sn_sd $qbn 1]

    # ring tie through the left bar, overlapping its end
    set bx [expr {[sn_x0 $qn] + 0.085}]
    sn_m1v $bx [expr {[sn_y1 $qn] - 0.3}] [expr {$lvss_y + 0.16}]
    via1 $bx $lvss_y

    # nfet cross pair row: d, A, B, B, A, d
    set f [expr {$ncc_w / 2}]
    set l2 [sn_row [expr {$xr - 3 * 1.58 - 0.085}] $l2_y0 [list \
        [list xnd2 $nl $f $ncc_l b {viagl 100}] \
        [list xm5a $nl $f $ncc_l b] \
        [list xm6a $nl $f $ncc_l t] \
        [list xm6b $nl $f $ncc_l t] \
        [list xm5b $nl $f $ncc_l b] \
        [list xnd3 $nl $f $ncc_l b {viagr 100}]]]
    lassign $l2 nd2 m5a m6a m6b m5b nd3
    set l2_y1 [sn_y1 $m5a]
    set l2oa_y  [expr {$l2_y1 + $gap}]
    set l2vss_y [expr {$l2oa_y + $tp}]
    set l3x2_y  [expr {$l2vss_y + $tp}]
    set l3ob_y  [expr {$l3x2_y + $tp}]
    set l3_y0   [expr {$l3ob_y + $gap}]

    # A: drains OA and sources up; B: drains OB and sources down
    sn_strip $m5a 0 $l2vss_y ; sn_strip $m5a 1 $l2oa_y
    sn_strip $m5b 0 $l2oa_y  ; sn_strip $m5b 1 $l2vss_y
    sn_strip $m6a 0 $lvss_y  ; sn_strip $m6a 1 $l2ob_y
    sn_strip $m6b 0 $l2ob_y  ; sn_strip $m6b 1 $lvss_y
    sn_gate $m5a 0 $l2ob_y ; sn_gate $m5b 0 $l2ob_y
    sn_gate $m6a 0 $l2oa_y ; sn_gate $m6b 0 $l2oa_y

    # the left dummy bridges the two VSS tracks; the right one stays clear
    # of the xqbn gate riser directly below it
    set x [sn_dummy $nd2 l]
    sn_m1v $x [expr {$lvss_y - 0.16}] [expr {$l2vss_y + 0.16}]
    via1 $x $lvss_y
    via1 $x $l2vss_y
    set nd3_x [sn_dummy $nd3 r]
    sn_m1v $nd3_x [sn_y1 $nd3] [expr {$l2vss_y + 0.16}]
    via1 $nd3_x $l2vss_y

    sn_m2h $l2oa_y [sn_sd $m5a 1] [sn_sd $m5b 0]
    sn_m2h $l2vss_y $x $nd3_x
    sn_m2h $l2ob_y [sn_gx $m5a] [sn_gx $qbn]
    sn_m2h $lvss_y $tvss_x [sn_sd $r2 0]
    sn_m2h $l1oa_y [sn_gx $qn] [sn_sd $r1 0]
    via2 $tvss_x $lvss_y

    # pfet cross pair row: xqp, d, A, B, B, A, d, xqbp
    set f [expr {$pcc_w / 2}]
    set l3 [sn_row $xright $l3_y0 [list \
        [list xqp $pl $invp_w $invp_l t {viagl 100}] \
        [list xpd2 $pl $f $pcc_l b] \
        [list xm3a $pl $f $pcc_l b] \
        [list xm4a $pl $f $pcc_l t] \
        [list xm4b $pl $f $pcc_l t] \
        [list xm3b $pl $f $pcc_l b] \
        [list xpd3 $pl $f $pcc_l b] \
        [list xqbp $pl $invp_w $invp_l t {viagr 100}]]]
    lassign $l3 qp pd2 m3a m4a m4b m3b pd3 qbp
    set l3_y1 [sn_y1 $qp]
    set l3oa_y  [expr {$l3_y1 + $gap}]
    set l3x1_y  [expr {$l3oa_y + $tp}]
    set l3inv_y [expr {$l3x1_y + $tp}]
    set l3sh_y  [expr {$l3inv_y + $tp}]
    set din2_y  [expr {$l3sh_y + $tp}]
    set l4_y0   [expr {$din2_y + $gap}]
    set l3vdd_y [expr {([lindex [dict get $pd2 diff] 0] + [lindex [dict get $qp diff] 1]) / 2.0}]

    sn_strip $m3a 0 $l3x1_y ; sn_strip $m3a 1 $l3oa_y
    sn_strip $m3b 0 $l3oa_y ; sn_strip $m3b 1 $l3x1_y
    sn_strip $m4a 0 $l3x2_y ; sn_strip $m4a 1 $l3ob_y
    sn_strip $m4b 0 $l3ob_y ; sn_strip $m4b 1 $l3x2_y
    sn_gate $m3a 0 $l3ob_y ; sn_gate $m3b 0 $l3ob_y
    sn_gate $m4a 0 $l3oa_y ; sn_gate $m4b 0 $l3oa_y
    sn_m2h $l3oa_y [sn_sd $m3a 1] [sn_sd $m3b 0]
    sn_m2h $l3x1_y [sn_sd $m3a 0] [sn_sd $m3b 1]
    sn_m2h $l3x2_y [sn_sd $m4a 0] [sn_sd $m4b 1]
    sn_m2h $l3ob_y [sn_gx $m3a] [sn_gx $m3b]

    # output inverter pfets, mirror images: gates up to their own track,
    # outputs down beside the OB track
    sn_gate $qp 0 $l3inv_y
    sn_gate $qbp 0 $l3inv_y
    sn_strip $qp 1 $l3vdd_y
    sn_strip $qbp 0 $l3vdd_y
    sn_strip $qp 0 $l3ob_y
    sn_m2h $l3ob_y [sn_sd $qp 0] $q_x
    sn_strip $qbp 1 $l3ob_y
    sn_m2h $l3ob_y [sn_sd $qbp 1] $qb_x
    foreach d [list $pd2 $pd3] {
        via1 [sn_dummy $d n] $l3vdd_y
    }
    via1 [expr {[sn_x0 $qp] + 0.085}] $l3vdd_y
    via1 [expr {[sn_x1 $qbp] - 0.085}] $l3vdd_y

    # ------------------------------------------------------------------
    # Latch input pair: d A B B A d, A = xm2 (DIN), B = xm1 (DREF)
    # ------------------------------------------------------------------
    set f [expr {$lat_w / 2}]
    set l4 [sn_row [expr {$xr - 3 * 1.83 - 0.085}] $l4_y0 [list \
        [list xpd4 $pl $f $lat_l b {viagl 100}] \
        [list xm2a $pl $f $lat_l b] \
        [list xm1a $pl $f $lat_l t] \
        [list xm1b $pl $f $lat_l t] \
        [list xm2b $pl $f $lat_l b] \
        [list xpd5 $pl $f $lat_l b {viagr 100}]]]
    lassign $l4 pd4 m2a m1a m1b m2b pd5
    lassign [dict get $m2a diff] a0 a1
    set l4vdd_y [expr {$a0 + 0.4}]
    set l4x2_y  [expr {$a0 + 1.5}]
    set l4x1_y  [expr {$a0 + 2.6}]
    set tl_y    [expr {$a0 + 3.7}]
    set l4_y1 [sn_y1 $m2a]
    set dref2_y [expr {$l4_y1 + $gap}]

    sn_strip $m2a 0 $tl_y ; sn_strip $m2a 1 $l4x2_y
    sn_strip $m1a 0 $tl_y ; sn_strip $m1a 1 $l4x1_y
    sn_strip $m1b 0 $l4x1_y ; sn_strip $m1b 1 $tl_y
    sn_strip $m2b 0 $l4x2_y ; sn_strip $m2b 1 $tl_y
    sn_m2h $tl_y [sn_sd $m2a 0] [sn_sd $m2b 1]
    sn_m2h $l4x1_y [sn_sd $m1a 1] [sn_sd $m1b 0]
    sn_m2h $l4x2_y [sn_sd $m2a 1] [sn_sd $m2b 0]
    sn_gate $m2a 0 $din2_y ; sn_gate $m2b 0 $din2_y
    sn_gate $m1a 0 $dref2_y ; sn_gate $m1b 0 $dref2_y
    foreach d [list $pd4 $pd5] tie {l r} {
        via1 [sn_dummy $d $tie] $l4vdd_y
    }

    # X1, X2, OA, OB risers on m3, X1 and X2 mirrored about the row centre
    set x1_x [expr {$xr + 0.4}]
    set x2_x [expr {$xr - 0.4}]
    set oa_x [expr {$xr - 1.6}]
    set ob_x [expr {$xr + 1.6}]
    sn_m3v $x1_x $l1x1_y $l4x1_y
    foreach y [list $l1x1_y $l3x1_y $l4x1_y] { via2 $x1_x $y }
    sn_m3v $x2_x $l1x2_y $l4x2_y
    foreach y [list $l1x2_y $l3x2_y $l4x2_y] { via2 $x2_x $y }
    sn_m3v $oa_x $l1oa_y $l3inv_y
    foreach y [list $l1oa_y $l2oa_y $l3oa_y $l3inv_y] { via2 $oa_x $y }
    sn_m3v $ob_x $l2ob_y $l3inv_y
    foreach y [list $l2ob_y $l3ob_y $l3inv_y] { via2 $ob_x $y }
    sn_m2h $l1oa_y [sn_sd $r1 0] $oa_x
    sn_m2h $l1x1_y [sn_sd $r3 1] $x1_x
    sn_m2h $l1x2_y [sn_sd $r4 0] $x2_x
    sn_m2h $l2ob_y [sn_sd $r2 1] $ob_x
    sn_m2h $l3inv_y [sn_gx $qp] $oa_x
    sn_m2h $l3inv_y $ob_x [sn_gx $qbp]

    # ------------------------------------------------------------------
    # Clocked tail, gates on CKB above
    # ------------------------------------------------------------------
    set drefsh_y [expr {$dref2_y + $tp}]
    set l5_y0 [expr {$drefsh_y + 0.9}]
    set clk [sn_dev xclk $pl [expr {$xr - 1.295}] $l5_y0 \
        [expr {$clk_w / $clk_nf}] $clk_l $clk_nf t viagl 100]
    lassign [dict get $clk diff] c0 c1
    set l5vdd_y [expr {$c0 + 0.5}]
    set l5tl_y  [expr {$c1 - 0.6}]
    set ckb2_y  [expr {[sn_y1 $clk] + $gap}]
    sn_strip $clk 0 $l5vdd_y ; sn_strip $clk 2 $l5vdd_y
    sn_strip $clk 1 $l5tl_y
    via1 [expr {[sn_x0 $clk] + 0.085}] $l5vdd_y
    for {set i 0} {$i < $clk_nf} {incr i} { sn_gate $clk $i $ckb2_y }
    sn_m3v $xr $tl_y $l5tl_y
    via2 $xr $tl_y
    via2 $xr $l5tl_y
    # one well from the latch pair to the clock switch
    rect nwell [expr {[sn_x0 $clk] - 0.18}] $l4_y1 [expr {[sn_x1 $clk] + 0.18}] $l5_y0

    # ------------------------------------------------------------------
    # Diode loads: d A B B A d, A = xlin (DIN), B = xlref (DREF)
    # ------------------------------------------------------------------
    set f [expr {$load_w / 2}]
    set ld [sn_row $xload $l4_y0 [list \
        [list xld0 $pl $f $load_l b {viagl 100}] \
        [list xlin0 $pl $f $load_l b] \
        [list xlref0 $pl $f $load_l t] \
        [list xlref1 $pl $f $load_l t] \
        [list xlin1 $pl $f $load_l b] \
        [list xld1 $pl $f $load_l b {viagr 100}]]]
    lassign $ld ld0 la1 lb1 lb2 la2 ld1
    lassign [dict get $lb1 diff] b0 b1
    lassign [dict get $la1 diff] a0 a1
    set ldref_y [expr {$b0 + 0.2}]
    set lvdd_y  [expr {$b0 + 0.8}]
    set ldin_y  [expr {$a0 + 1.05}]
    set ldref_g [expr {[sn_y1 $la1] + $gap}]

    foreach {d s} [list $la1 0 $lb1 0 $lb2 1 $la2 1] { sn_strip $d $s $lvdd_y }
    sn_strip $la1 1 $ldin_y ; sn_strip $la2 0 $ldin_y
    sn_strip $lb1 1 $ldref_y ; sn_strip $lb2 0 $ldref_y
    set lvdd_x [expr {[sn_x0 $ld0] + 0.5}]
    foreach d [list $ld0 $ld1] tie {l r} {
        via1 [sn_dummy $d $tie] $lvdd_y
    }
    sn_m2h $lvdd_y $lvdd_x [expr {[sn_sd $ld1 0]}]
    sn_m2h $ldin_y [sn_sd $la1 1] [sn_sd $la2 0]
    sn_m2h $ldref_y [sn_sd $lb1 1] [sn_sd $lb2 0]
    sn_gate $la1 0 $din2_y ; sn_gate $la2 0 $din2_y
    sn_gate $lb1 0 $ldref_g ; sn_gate $lb2 0 $ldref_g
    sn_m2h $ldref_g [sn_gx $lb1] [sn_gx $lb2]

    # DIN and DREF from the pair up through the loads to the latch gates
    set load_xc [expr {[sn_x0 $lb2] + 0.085}]
    set din_x  [expr {$load_xc - 0.4}]
    set dref_x [expr {$load_xc + 0.4}]
    sn_m3v $din_x $din_y $ldin_y
    foreach y [list $din_y $din2_y $ldin_y] { via2 $din_x $y }
    sn_m3v $dref_x $dref_y $dref2_y
    foreach y [list $dref_y $ldref_y $ldref_g $dref2_y] { via2 $dref_x $y }
    sn_m2h $din2_y [sn_gx $la1] [sn_gx $m2b]
    sn_m2h $dref2_y $dref_x [sn_gx $m1b]

    # ------------------------------------------------------------------
    # Supplies and ports
    # ------------------------------------------------------------------
    set shield_x [expr {2 * $xr - $tvss_x}]
    set vdd_x [expr {$shield_x + 2.3}]
    set top_y [expr {$ckb2_y + 1.8}]
    set vddt_y [expr {$ckb2_y + 1.0}]

    # VDD rails to the right-hand riser and the m3 trunk on top, and the
    # shield between the inverter gate track and DIN
    sn_m2h $l3sh_y [sn_x0 $qp] $vdd_x
    sn_m2h $drefsh_y [sn_x0 $qp] $vdd_x
    foreach y [list $l3vdd_y $l4vdd_y $l5vdd_y] {
        sn_m2h $y [expr {$vdd_x - 0.3}] $vdd_x
    }
    sn_m2h $l3vdd_y [sn_x0 $qp] $vdd_x
    sn_m2h $l4vdd_y [sn_dummy $pd4 l] $vdd_x
    sn_m2h $l5vdd_y [sn_x0 $clk] $vdd_x
    sn_m2v $vdd_x 0 $vddt_y 0.5
    via2 $vdd_x $vddt_y
    rect m3 $xload [expr {$vddt_y - 0.4}] [expr {$vdd_x + 0.5}] [expr {$vddt_y + 0.4}]
    via2 $lvdd_x $lvdd_y
    sn_m3v $lvdd_x $lvdd_y $vddt_y

    # VSS trunk
    rect m3 $xload [expr {$vss_y - 0.4}] [expr {[sn_sd $qbn 0] + 0.2}] [expr {$vss_y + 0.4}]
    set vss_x 0.9
    sn_m2v $vss_x 0 [expr {$vss_y + 0.2}] 0.5
    via2 $vss_x $vss_y

    # VIN straight up to its gate track; VREF hops to m3 past the pair
    set vin_x [sn_gx $pb1]
    sn_m2v $vin_x 0 $vin_y 0.25
    set vref_hop $drop_y
    sn_m2v $vref_x 0 $vref_hop 0.25
    via2 $vref_x $vref_hop
    sn_m3v $vref_x $vref_hop $vref_y
    via2 $vref_x $vref_y
    sn_m2h $vref_y [sn_gx $pb1] $vref_x

    # VBN to the tail gates
    sn_m2v $vbn_x 0 $vin_y 0.25

    # CKB: port at the column centre under the reset gates, then below the
    # output drops to the riser on the far side
    set ckb_x $xr
    set ckb_link_y [expr {$vss_y + 0.55}]
    set ckb_rise_x [expr {$shield_x + 0.9}]
    sn_m2h $ckb_y [sn_gx $r1] [sn_gx $r2]
    sn_m2v $ckb_x 0 $ckb_y 0.25
    sn_m2h $ckb_link_y $ckb_x $ckb_rise_x
    via2 $ckb_rise_x $ckb_link_y
    sn_m3v $ckb_rise_x $ckb_link_y $ckb2_y
    via2 $ckb_rise_x $ckb2_y
    sn_m2h $ckb2_y [sn_gx $clk 0] $ckb_rise_x

    # VDD on m3 between the CKB riser and QB, where the VSS riser of the
    # tail stands on the Q side
    sn_m3v $shield_x [expr {$ckb_link_y + 0.5}] $vddt_y
    via2 $shield_x $l3sh_y
    via2 $shield_x $drefsh_y

    # Q and QB risers alike, both ending below the CKB track. Only Q goes on
    # to the top edge, on m2 across the VDD trunk.
    set q_hop [expr {$ckb2_y - 0.8}]
    foreach x [list $q_x $qb_x] {
        sn_m3v $x $drop_y $q_hop
        via2 $x $drop_y
        via2 $x $l3ob_y
    }
    via2 $q_x $q_hop
    sn_m2v $q_x $q_hop $top_y 0.25

    # inner nets named for the testbenches' probes
    label_at CSN m2 [sn_sd $pa1 0] $csn_y
    label_at DIN m2 [expr {([sn_sd $pa1 1] + [sn_sd $pa2 0]) / 2.0}] $din_y

    # port stubs as name -> {x0 y0 x1 y1}
    set ports [dict create]
    foreach {name x half} [list VSS $vss_x 0.5 VIN $vin_x 0.25 VREF $vref_x 0.25 \
            VBN $vbn_x 0.25 CKB $ckb_x 0.25 VDD $vdd_x 0.5] {
        dict set ports $name [list [expr {$x - $half}] 0 [expr {$x + $half}] 0.4]
    }
    dict set ports Q [list [expr {$q_x - 0.25}] [expr {$top_y - 0.4}] [expr {$q_x + 0.25}] $top_y]
    return $ports
}

# ----------------------------------------------------------------------------
# Dummy tiles
# ----------------------------------------------------------------------------

# End tiles of the row: four shorted fingers of the neighbouring slice's
# input pair device at that pair's height, so the outer slices see the same
# surroundings as the inner ones. Gate, source and drain join the ring, which
# goes to the rail through a stub, so LVS drops every finger.
proc draw_dummy_tile {kind} {
    if {$kind eq "p"} {
        lassign {pfet_01v8_lvt 17.0 0.35 1.75 VDD} type w l y rail
    } else {
        lassign {nfet_01v8_lvt 4.0 0.4 3.2 VSS} type w l y rail
    }
    set x 1.5
    set xs {}
    for {set i 0} {$i < 4} {incr i} {
        set d [mos dummy_$i $type $x $y $w $l 1 topc 0 botc 1 viagb 100]
        lassign [dict get $d ring] x0 y0 x1 y1
        lassign [dict get $d sd] left right
        set near [expr {$kind eq "p" ? 0.915 : 0.87}]
        rect m1 [expr {$left - 0.115}] $y0 [expr {$right + 0.115}] [expr {$y0 + $near + 0.3}]
        lappend xs $x0 $x1
        set x [expr {$x1 + 0.3}]
    }

    # ring bottoms joined and taken down to the rail stub
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect m1 $left [expr {$y - 0.03}] $right [expr {$y + 0.2}]
    set stub [expr {$left + 0.5}]
    via1 $stub [expr {$y + 0.085}]
    rect m2 [expr {$stub - 0.5}] 0 [expr {$stub + 0.5}] [expr {$y + 0.245}]
    return [dict create $rail [list [expr {$stub - 0.5}] 0 [expr {$stub + 0.5}] 0.4] width [expr {$right + 1.0}]]
}

# ----------------------------------------------------------------------------
# Ladder column
# ----------------------------------------------------------------------------

# Bar lengths from the bottom dummy up, as the segments of atrex_ladder
set ladder_lengths {16.37 16.37 16.37 16.37 16.37 16.37 16.37 16.37 16.37 16.37}

# Ten res_high_po bars of W = 5.73 um turned to lie along x and stacked in y:
# a dummy, R1 (VRL to TAP1) up to R8 (TAP7 to VRH), and a dummy. The chain
# snakes, so odd taps join on the right and even taps on the left. Every
# guard ring has m1 on its left side, joined into one VSS spine.
# Returns a dict: tap k -> {x y} of the joint, plus vrl, vrh and the span.
proc draw_ladder {x0 y0} {
    set pitch  7.43
    set joints [dict create]
    for {set i 0} {$i < 10} {incr i} {
        set length [lindex $::ladder_lengths $i]
        set y [expr {$y0 + $i * $pitch}]
        box [expr {$x0 + 0.085}]um [expr {$y + 0.085}]um [expr {$x0 + 0.085}]um [expr {$y + 0.085}]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 ladder_r$i w 5.73 l $length guard 1 viagb 100
        select cell ladder_r$i
        rotate 90
        select clear

        # terminal pads of this bar, in um; the right one moves with the length
        set left  [list [expr {$x0 + 0.71}] [expr {$y + 0.67}] [expr {$x0 + 2.755}] [expr {$y + 6.36}]]
        set right [list [expr {$x0 + $length + 2.705}] [expr {$y + 0.67}] [expr {$x0 + $length + 4.75}] [expr {$y + 6.36}]]
        dict set joints pad$i [list $left $right]
    }

    # VSS spine over the rings' left sides
    rect m1 [expr {$x0 - 0.03}] $y0 [expr {$x0 + 0.285}] [expr {$y0 + 9 * $pitch + 7.03}]

    # dummies: both ends to VSS
    foreach i {0 9} {
        lassign [dict get $joints pad$i] left right
        lassign $left lx0 ly0 lx1 ly1
        lassign $right rx0 ry0 rx1 ry1
        set ym [expr {($ly0 + $ly1) / 2.0}]
        rect m1 [expr {$x0 + 0.2}] [expr {$ym - 1.0}] $lx1 [expr {$ym + 1.0}]
        via1 [expr {$lx0 + 1.0}] $ym
        via1 [expr {$rx0 + 1.0}] $ym
        rect m2 [expr {$lx0 + 0.84}] [expr {$ym - 0.16}] [expr {$rx0 + 1.16}] [expr {$ym + 0.16}]
    }

    # joints between bars i and i + 1, for i = 1 to 7
    for {set i 1} {$i < 8} {incr i} {
        set side [expr {$i % 2 == 1 ? 1 : 0}]
        set lower [lindex [dict get $joints pad$i] $side]
        set upper [lindex [dict get $joints pad[expr {$i + 1}]] $side]
        lassign $lower px0 py0 px1 py1
        set jx0 [expr {min($px0, [lindex $upper 0])}]
        set jx1 [expr {max($px1, [lindex $upper 2])}]
        rect m1 $jx0 [expr {$py1 - 1.0}] $jx1 [expr {[lindex $upper 1] + 1.0}]
        dict set joints tap$i [list [expr {($px0 + $px1) / 2.0}] [expr {($py1 + [lindex $upper 1]) / 2.0}]]
    }

    # ends of the chain
    dict set joints vrl [lindex [dict get $joints pad1] 0]
    dict set joints vrh [lindex [dict get $joints pad8] 0]
    dict set joints top [expr {$y0 + 9 * $pitch + 7.03}]
    dict set joints right [expr {$x0 + [tcl::mathfunc::max {*}$::ladder_lengths] + 5.46}]
    return $joints
}

# ----------------------------------------------------------------------------
# Array assembly
# ----------------------------------------------------------------------------

# Bus tracks on m3 below the tile row, nearest first, as name and width.
# VSS runs between the clock and every analog line.
set tracks {
    VDD 2.0   VSS 0.6   CKB 0.5   VSS 1.0   VBP 0.5   VBN 0.5
    VSS 0.6   VIN 0.6   VSS 0.6   TAP1 0.5  TAP2 0.5  TAP3 0.5  TAP4 0.5
    TAP5 0.5  TAP6 0.5  TAP7 0.5  VSS 1.0
}
set track_gap 0.6

# track centres and widths from y = -1.5 down, as name -> {{y w} ...}
proc track_rows {} {
    set y -1.5
    set rows [dict create]
    foreach {name width} $::tracks {
        dict lappend rows $name [list [expr {$y - $width / 2.0}] $width]
        set y [expr {$y - $width - $::track_gap}]
    }
    return $rows
}

# m2 from a tile's bottom stub down to its track, with via2s across it
proc drop {x0 x1 ytrack} {
    rect m2 $x0 [expr {$ytrack - 0.185}] $x1 0.4
    set count [expr {max(1, int(($x1 - $x0 + 0.1) / 0.5))}]
    set first [expr {($x0 + $x1) / 2.0 - 0.25 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        via2 [expr {$first + 0.5 * $i}] $ytrack
    }
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    select cell [lindex [cellname list children atrex_array] end]
    identify $name
    select clear
}

proc draw_array {tiles} {
    set rows [track_rows]
    set ladder [draw_ladder 0 0]

    # tap jogs on m4, one column a tap, between the ladder and the tiles
    set jog0 [expr {[dict get $ladder right] + 1.5}]
    set x [expr {$jog0 + 7 * 1.4 + 1.5}]
    set left -1.5
    set gap 2.0

    # dummy tile, slices 1 to 7, dummy tile
    set drops {}
    set k 1
    foreach {kind name} {dp dummy_left p xslice1 p xslice2 p xslice3 n xslice4
                         n xslice5 n xslice6 n xslice7 dn dummy_right} {
        place [dict get $tiles $kind cell] $name $x 0
        dict for {port box} [dict get $tiles $kind ports] {
            lassign $box x0 y0 x1 y1
            set x0 [expr {$x + $x0}]
            set x1 [expr {$x + $x1}]
            if {$port eq "Q"} {
                rect m2 $x0 $y1 $x1 [expr {$y1 + 1.0}]
                label_on T$k m2 $x0 [expr {$y1 + 0.4}] $x1 [expr {$y1 + 1.0}]
                continue
            }
            lappend drops [expr {$port eq "VREF" ? "TAP$k" : $port}] $x0 $x1
        }
        if {[string match {[pn]} $kind]} { incr k }
        set x [expr {$x + [dict get $tiles $kind width] + $gap}]
    }
    set right $x

    # tracks, and each stub onto the nearest track of its net
    dict for {name list} $rows {
        foreach row $list {
            lassign $row yc width
            rect m3 $left [expr {$yc - $width / 2.0}] $right [expr {$yc + $width / 2.0}]
        }
    }
    foreach {net x0 x1} $drops {
        drop $x0 $x1 [lindex [dict get $rows $net] 0 0]
    }

    # taps from the ladder joints to their tracks
    for {set k 1} {$k < 8} {incr k} {
        lassign [dict get $ladder tap$k] xj yj
        set xc [expr {$jog0 + ($k - 1) * 1.4}]
        set yt [lindex [dict get $rows TAP$k] 0 0]
        via1 $xj $yj
        rect m2 [expr {$xj - 0.16}] [expr {$yj - 0.16}] [expr {$xc + 0.185}] [expr {$yj + 0.16}]
        via2 $xc $yj
        via3 $xc $yj
        pad m3 $xc $yj 0.25 0.25
        rect m4 [expr {$xc - 0.2}] $yt [expr {$xc + 0.2}] $yj
        via3 $xc $yt
        label_at TAP$k m4 $xc $yj
    }

    # ladder VSS spine down across the tracks, tied to every VSS track
    set vss_rows [dict get $rows VSS]
    set bottom [lindex $vss_rows end 0]
    rect m1 -0.03 [expr {$bottom - 0.5}] 0.285 0
    foreach row $vss_rows {
        via1 0.13 [lindex $row 0]
        via2 0.13 [lindex $row 0]
    }

    # VSS tracks joined again at the far end
    rect m4 [expr {$right - 1.0}] [expr {$bottom - 0.5}] [expr {$right - 0.2}] [expr {[lindex $vss_rows 0 0] + 0.5}]
    foreach row $vss_rows {
        via3 [expr {$right - 0.6}] [lindex $row 0]
    }

    # ports: ladder ends on m1, buses at their left ends on m3
    foreach {name key} {VRL vrl VRH vrh} {
        label_on $name m1 {*}[dict get $ladder $key]
    }
    foreach name {VDD VSS CKB VBP VBN VIN} {
        lassign [lindex [dict get $rows $name] 0] yc width
        label_on $name m3 $left [expr {$yc - $width / 2.0}] [expr {$left + 1.0}] [expr {$yc + $width / 2.0}]
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Each tile is drawn into its own cell first, then placed by the array.
# An error anywhere is printed as 'layout error' for the Makefile to find.
if {[catch {
    set tiles [dict create]
    foreach {kind cell script} {p atrex_slice_p draw_slice_p n atrex_slice_n draw_slice_n
                                dp atrex_dummy_p {draw_dummy_tile p} dn atrex_dummy_n {draw_dummy_tile n}} {
        load $cell
        set ports [{*}$script]
        select top cell
        lassign [box values] - - x1 -
        if {[dict exists $ports width]} {
            set width [dict get $ports width]
            dict unset ports width
        } else {
            set width [expr {$x1 * 0.005}]
        }
        dict set tiles $kind [dict create cell $cell ports $ports width $width]
    }
    load atrex_array
    draw_array $tiles
    select top cell
    gds write build/layout/atrex_array.gds
} message]} {
    puts "layout error: $message"
}
quit -noprompt
