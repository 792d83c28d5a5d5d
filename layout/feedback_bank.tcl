# ------------------------------------------------------------------
# feedback_bank.tcl: layout of the switched TIA feedback bank
# ------------------------------------------------------------------

set unit_w       0.35
set unit_l       6.2
set high_units   {0 1 3 4 5 7 8 9 11 12 13 15 16 17 19 20 21 23 24 25 27 28}
set leg_pair     {6 22}
set leg_parallel {2 10 14 18 26}
set guard_side   80
set gate_x       -15.6
set pgate_x      -19.0
set inverter_x   {-22.7 -26.2}
set nfet_y       -1.0
set pfet_y       2.6
set track_inset  0.55
set track_pitch  0.6
set track        0.3
set riser_w      0.26
set strip_w      0.23
set drain_w      0.15
set drain_offset 0.365
set gain_in_y    0.0
set gate_mid_y   0.9
set gate_n_y     7.2
set gate_p_y     8.0
set gain_y       -3.0
set vss_y        -7.6
set vnw_y        -8.6
set edge_left    -28.2
set edge_right   14.6

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout feedback_bank.gds]

# ------------------------------------------------------------------
# Drawing procedures
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# via1 with the extra 0.03 um of metal1 (vertical) and metal2 (horizontal)
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc wire {x1 x2 y} {
    set half [expr {$::track / 2}]
    rect m2 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc riser {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Bounding box of one layer inside an area of a cell. Contact layers
# are probed rather than metal, since a selection is clipped to the
# area and metal pieces of different nets lie close together.
proc bounds {cell layer x1 y1 x2 y2} {
    load $cell
    units microns
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq ""} {
        error "no $layer in $cell"
    }
    return $found
}

# contact strip centres, gate contact and guard bars of a one-finger fet
proc fet_geometry {cell contact tap} {
    lassign [bounds $cell $contact -20 -20 20 20] x1 y1 x2 y2
    lassign [bounds $cell pc -20 -20 20 20] - gate_y1 - gate_y2
    lassign [bounds $cell $tap -20 -20 20 20] - tap_y1 - tap_y2
    return [dict create \
        left   [expr {$x1 + 0.085}] \
        right  [expr {$x2 - 0.085}] \
        middle [expr {($y1 + $y2) / 2}] \
        gate   [expr {($gate_y1 + $gate_y2) / 2}] \
        low    [expr {$tap_y1 + 0.085}] \
        high   [expr {$tap_y2 - 0.085}]]
}

proc port_label {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

if {[catch {

    # ------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------

    # One row of 31 stripes: the outer two are dummies and the 29 units
    # between them are numbered 0 to 28 from the IN end. The guard's
    # side contacts stop short of the corners, where full rows of mcon
    # on two sides come closer than mcon.2 allows.
    set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w $unit_w l $unit_l nx 31 guard 1 \
        viagl $guard_side viagr $guard_side viagt 100 viagb 100]
    set switch_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 10 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    set switch_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 10 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100]
    set driver_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 0.65 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    set driver_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]

    # ------------------------------------------------------------------
    # Generator geometry
    # ------------------------------------------------------------------

    lassign [bounds $array xpc -50 0 50 50] x1 - x2 head_top
    set pitch [expr {($x2 - $x1 - $unit_w) / 30}]
    set first [expr {$x1 + $unit_w / 2}]
    lassign [bounds $array psc -50 -50 50 50] guard_x1 guard_y1 guard_x2 guard_y2
    set guard_left   [expr {$guard_x1 + 0.085}]
    set guard_right  [expr {$guard_x2 - 0.085}]
    set guard_bottom [expr {$guard_y1 + 0.085}]

    # three metal2 tracks over each row of heads, t1 and b1 outermost
    set t1 [expr {$head_top - $track_inset}]
    set t2 [expr {$t1 - $track_pitch}]
    set t3 [expr {$t2 - $track_pitch}]
    set b1 [expr {-$t1}]
    set b2 [expr {-$t2}]
    set b3 [expr {-$t3}]

    set sn [fet_geometry $switch_n ndiffc psc]
    set sp [fet_geometry $switch_p pdiffc nsc]
    set dn [fet_geometry $driver_n ndiffc psc]
    set dp [fet_geometry $driver_p pdiffc nsc]

    proc unit_x {index} {
        expr {$::first + ($index + 1) * $::pitch}
    }

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    load feedback_bank -silent
    units microns
    box values 0 0 0 0
    getcell $array child 0 0 parent 0 0
    getcell $switch_n child 0 0 parent $gate_x 0
    getcell $switch_p child 0 0 parent $pgate_x 0
    foreach x $inverter_x {
        getcell $driver_n child 0 0 parent $x $nfet_y
        getcell $driver_p child 0 0 parent $x $pfet_y
    }

    # ------------------------------------------------------------------
    # High-gain string
    # ------------------------------------------------------------------

    # Units are joined top to top and bottom to bottom in turn, so IN
    # lands on the bottom of the first unit and OUT on the bottom of
    # the last.
    set count [llength $high_units]
    for {set k 0} {$k < $count - 1} {incr k} {
        set here [unit_x [lindex $high_units $k]]
        set next [unit_x [lindex $high_units [expr {$k + 1}]]]
        set y [expr {$k % 2 == 0 ? $t1 : $b1}]
        via $here $y
        via $next $y
        wire $here $next $y
    }

    # ------------------------------------------------------------------
    # Low-gain leg
    # ------------------------------------------------------------------

    # The series pair and the five parallel units each sit symmetric
    # about unit 14, the centre of R_H, so a linear gradient across the
    # array moves the leg and R_H alike. The pair carries ten elevenths
    # of the leg, so it must be centred on its own.
    lassign $leg_pair leg_first leg_second
    set l2_units [lsort -integer [concat $leg_second $leg_parallel]]

    # LEG on top of the first pair unit (t2), L1 joins the bottoms of the
    # pair (b2), L2 joins the second unit to the tops of the five (t3).
    via [unit_x $leg_first] $t2
    via [unit_x $leg_first] $b2
    via [unit_x $leg_second] $b2
    wire [unit_x $leg_first] [unit_x $leg_second] $b2
    via [unit_x $leg_second] $t3
    foreach index $leg_parallel {
        via [unit_x $index] $t3
        via [unit_x $index] $b3
    }
    wire [unit_x [lindex $l2_units 0]] [unit_x [lindex $l2_units end]] $t3

    # OUT joins the bottoms of the five and of the last string unit (b3)
    set last [unit_x [lindex $high_units end]]
    via $last $b3
    wire [unit_x [lindex [lsort -integer $leg_parallel] 0]] $edge_right $b3

    # ------------------------------------------------------------------
    # Dummies
    # ------------------------------------------------------------------

    # both heads of each dummy tied to the guard's side contacts
    set dummy_left  [expr {$first}]
    set dummy_right [expr {$first + 30 * $pitch}]
    set tie_half    [expr {$riser_w / 2}]
    foreach y [list $t2 $b2] {
        rect m1 [expr {$guard_left - 0.115}] [expr {$y - $tie_half}] \
            $dummy_left [expr {$y + $tie_half}]
        rect m1 $dummy_right [expr {$y - $tie_half}] \
            [expr {$guard_right + 0.115}] [expr {$y + $tie_half}]
    }

    # ------------------------------------------------------------------
    # Transmission gate
    # ------------------------------------------------------------------

    # IN on the right strip of each switch, LEG on the left strip
    foreach {x geometry} [list $gate_x $sn $pgate_x $sp] {
        via [expr {$x + [dict get $geometry right]}] $b1
        via [expr {$x + [dict get $geometry left]}] $t2
    }
    set entry [unit_x [lindex $high_units 0]]
    via $entry $b1
    wire [expr {$pgate_x + [dict get $sp right]}] $entry $b1
    wire [expr {$pgate_x + [dict get $sp left]}] [unit_x $leg_first] $t2

    # gates rise on metal1 from their contacts to the drive tracks
    riser m1 $gate_x [dict get $sn gate] $gate_n_y $riser_w
    via $gate_x $gate_n_y
    riser m1 $pgate_x [dict get $sp gate] $gate_p_y $riser_w
    via $pgate_x $gate_p_y

    # ------------------------------------------------------------------
    # Gate drive
    # ------------------------------------------------------------------

    lassign $inverter_x first_x second_x
    set drain_n_y [expr {$nfet_y + [dict get $dn middle]}]
    set drain_p_y [expr {$pfet_y + [dict get $dp middle]}]
    foreach x $inverter_x {

        # sources to the tap and well bars
        riser m1 [expr {$x + [dict get $dn left]}] \
            [expr {$nfet_y + [dict get $dn low]}] $drain_n_y $strip_w
        riser m1 [expr {$x + [dict get $dp left]}] \
            $drain_p_y [expr {$pfet_y + [dict get $dp high]}] $strip_w

        # gate contacts joined between the two devices
        riser m1 $x [expr {$nfet_y + [dict get $dn gate]}] \
            [expr {$pfet_y + [dict get $dp gate]}] $riser_w

        # Drains are joined clear of the gate column, which covers the
        # inner edge of both drain strips.
        riser m1 [expr {$x + $drain_offset}] $drain_n_y $drain_p_y $drain_w
        via [expr {$x + [dict get $dp right]}] $drain_p_y
    }

    # GAIN_HI from the left edge into the first inverter
    via $first_x $gain_in_y
    riser m2 $first_x $gain_in_y $gain_y
    wire $first_x $edge_left $gain_y

    # GATE_N from the first inverter to the second one and the nfet switch
    set first_drain  [expr {$first_x + [dict get $dp right]}]
    set second_drain [expr {$second_x + [dict get $dp right]}]
    riser m2 $first_drain $gate_mid_y $gate_n_y
    wire $second_x $first_drain $gate_mid_y
    via $second_x $gate_mid_y
    wire $first_drain $gate_x $gate_n_y

    # GATE_P from the second inverter to the pfet switch
    riser m2 $second_drain $drain_p_y $gate_p_y
    wire $second_drain $pgate_x $gate_p_y

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # VDD bar over both inverter well taps
    set vdd_y [expr {$pfet_y + [dict get $dp high]}]
    rect m1 $edge_left [expr {$vdd_y - 0.115}] [expr {$first_x + 0.7}] [expr {$vdd_y + 0.115}]

    # VSS rail under the block, fed from every substrate tap bar
    wire $edge_left $edge_right $vss_y
    set stubs [list [list $gate_x [dict get $sn low]]]
    foreach x $inverter_x {
        lappend stubs [list $x [expr {$nfet_y + [dict get $dn low]}]]
    }
    foreach index {0 7 14 21 28} {
        lappend stubs [list [unit_x $index] $guard_bottom]
    }
    foreach stub $stubs {
        lassign $stub x top
        riser m1 $x [expr {$vss_y - 0.16}] $top $riser_w
        via $x $vss_y
    }

    # VNW from the switch pfet's well tap, down past the VSS rail
    riser m1 $pgate_x [dict get $sp low] $vnw_y 0.4

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    port_label IN      m2 [expr {$gate_x + 1.2}] $b1 1
    port_label OUT     m2 [expr {$edge_right - 0.2}] $b3 2
    port_label GAIN_HI m2 [expr {$edge_left + 0.2}] $gain_y 3
    port_label VDD     m1 [expr {$edge_left + 0.2}] $vdd_y 4
    port_label VNW     m1 $pgate_x [expr {$vnw_y + 0.2}] 5
    port_label VSS     m2 [expr {$edge_left + 0.2}] $vss_y 6

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    select top cell
    puts "feedback_bank: [box width] x [box height] um"
    file mkdir [file dirname $output]
    gds write $output

} message]} {
    puts stderr "feedback_bank.tcl: $message"
    exit 1
}
exit 0
