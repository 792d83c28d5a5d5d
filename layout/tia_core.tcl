# ------------------------------------------------------------------
# tia_core.tcl: layout of the TIA inverter core
# ------------------------------------------------------------------

set fingers      16
set nfet_w       8
set nfet_l       0.5
set pfet_w       20
set pfet_l       1
set row_gap      1.2
set tap_gap      0.6
set tap_height   0.41
set strip_metal  0.23
set via_width    0.26
set strap_height 2.0
set vreg_height  2.5
set link_width   1.0

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout tia_core.gds]

# ------------------------------------------------------------------
# Drawing procedures
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc extent {cell layer x1 y1 x2 y2} {
    load $cell
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

proc tap_strip {diff contact x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2}]
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$middle - 0.085}] [expr {$x2 - 0.04}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$middle - 0.2}] [expr {$x2 - 0.06}] [expr {$middle + 0.2}]
}

proc via_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Row geometry in the row's own coordinates: x of strip j and gate k,
# diffusion bounds and the gate contact pads of the generator.
proc row_geometry {cell diffusion length count pad_side} {
    set diff [extent $cell $diffusion -50 -50 50 50]
    lassign $diff x1 y1 x2 y2
    set strip [expr {($x2 - $x1 - $count * $length) / ($count + 1)}]
    if {$pad_side eq "top"} {
        set pads [extent $cell m1 $x1 [expr {$y2 + 0.05}] $x2 50]
    } else {
        set pads [extent $cell m1 $x1 -50 $x2 [expr {$y1 - 0.05}]]
    }
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 strip $strip \
        pitch [expr {$length + $strip}] pad1 [lindex $pads 1] pad2 [lindex $pads 3]]
}

proc strip_x {row j} {
    expr {[dict get $row x1] + [dict get $row strip] / 2 + $j * [dict get $row pitch]}
}

proc gate_x {row k} {
    expr {[strip_x $row $k] + [dict get $row pitch] / 2}
}

if {[catch {

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # Gates are not joined by the generator, so the end fingers of each
    # row serve as dummies and the inner ones are strapped to IN. Metal1
    # on the drain strips is cut back to the OUT strap at the far end from
    # the gate contacts, which keeps the strips' fringe off C_F.
    set count [expr {$fingers + 2}]
    set nfet_cover [expr {round(100.0 * ($strap_height + 0.4) / $nfet_w)}]
    set pfet_cover [expr {round(100.0 * ($strap_height + 0.4) / $pfet_w)}]
    set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $nfet_w l $nfet_l nf $count guard 0 topc 1 botc 0 viadrn +$nfet_cover]
    set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w $pfet_w l $pfet_l nf $count guard 0 topc 0 botc 1 viadrn -$pfet_cover]
    units microns
    set nrow [row_geometry $nfet ndiff $nfet_l $count top]
    set prow [row_geometry $pfet pdiff $pfet_l $count bottom]

    # nfet diffusion from y = 0, pfet diffusion row_gap above it
    set nfet_y [expr {-[dict get $nrow y1]}]
    set ntop   [expr {$nfet_w}]
    set pbot   [expr {$ntop + $row_gap}]
    set ptop   [expr {$pbot + $pfet_w}]
    set pfet_y [expr {$pbot - [dict get $prow y1]}]

    # place the rows and shift the row geometry into block coordinates
    load tia_core -silent
    units microns
    box values 0 0 0 0
    getcell $nfet child 0 0 parent 0 $nfet_y
    getcell $pfet child 0 0 parent 0 $pfet_y
    foreach {name offset} [list nrow $nfet_y prow $pfet_y] {
        foreach key {y1 y2 pad1 pad2} {
            dict set $name $key [expr {[dict get [set $name] $key] + $offset}]
        }
    }

    set sources [list 0 $count]
    for {set j 1} {$j <= $count - 1} {incr j 2} {lappend sources $j}
    set drains {}
    for {set j 2} {$j <= $count - 2} {incr j 2} {lappend drains $j}
    set half [expr {$strip_metal / 2}]

    # ------------------------------------------------------------------
    # Substrate and well taps
    # ------------------------------------------------------------------

    set left  [expr {[dict get $prow x1] - $tap_gap - $tap_height}]
    set right [expr {[dict get $prow x2] + $tap_gap + $tap_height}]

    set ptap_top [expr {-$tap_gap}]
    set ptap_bot [expr {$ptap_top - $tap_height}]
    tap_strip psd psc $left $ptap_bot $right $ptap_top

    set ntap_bot [expr {$ptop + $tap_gap}]
    set ntap_top [expr {$ntap_bot + $tap_height}]
    tap_strip nsd nsc $left $ntap_bot $right $ntap_top
    foreach x [list $left [expr {$right - $tap_height}]] {
        set x2 [expr {$x + $tap_height}]
        set center [expr {($x + $x2) / 2}]
        rect nsd $x $pbot $x2 $ntap_top
        rect nsc [expr {$center - 0.085}] [expr {$pbot + 0.12}] [expr {$center + 0.085}] [expr {$ntap_bot - 0.12}]
        rect li [expr {$center - 0.085}] [expr {$pbot + 0.04}] [expr {$center + 0.085}] $ntap_top
        rect mcon [expr {$center - 0.085}] [expr {$pbot + 0.12}] [expr {$center + 0.085}] [expr {$ntap_bot - 0.12}]
        rect m1 [expr {$center - 0.2}] [expr {$pbot + 0.06}] [expr {$center + 0.2}] [expr {$ntap_top - 0.06}]
    }
    rect nwell [expr {$left - 0.2}] [expr {$pbot - 0.3}] [expr {$right + 0.2}] [expr {$ntap_top + 0.2}]

    # ------------------------------------------------------------------
    # Sources and dummies
    # ------------------------------------------------------------------

    # nfet sources run down to the substrate tap on metal1
    foreach j $sources {
        set x [strip_x $nrow $j]
        rect m1 [expr {$x - $half}] [expr {$ptap_top - 0.26}] [expr {$x + $half}] 0
    }

    # pfet sources on a metal2 strap below the OUT strap
    set pout_top [expr {$ptop - 0.2}]
    set pout_bot [expr {$pout_top - $strap_height}]
    set vreg_top [expr {$pout_bot - 0.5}]
    set vreg_bot [expr {$vreg_top - $vreg_height}]
    rect m2 [expr {$left - 1.0}] $vreg_bot [dict get $prow x2] $vreg_top
    foreach j $sources {
        via_column [strip_x $prow $j] [expr {$vreg_bot + 0.03}] [expr {$vreg_top - 0.03}]
    }

    # outer strips of the dummies carry their own full metal1
    foreach row {nrow prow} {
        foreach j [list 0 $count] {
            set x [strip_x [set $row] $j]
            rect m1 [expr {$x - $half}] [dict get [set $row] y1] [expr {$x + $half}] [dict get [set $row] y2]
        }
    }

    # dummy gates tied to their outer strip
    foreach {row k j} [list nrow 0 0 nrow [expr {$count - 1}] $count \
                            prow 0 0 prow [expr {$count - 1}] $count] {
        set geometry [set $row]
        set gate [gate_x $geometry $k]
        set strip [strip_x $geometry $j]
        set pad1 [dict get $geometry pad1]
        set pad2 [dict get $geometry pad2]
        set reach [expr {$row eq "nrow" ? [dict get $geometry y2] : [dict get $geometry y1]}]
        rect m1 [expr {min($strip, $gate) - $half}] $pad1 [expr {max($strip, $gate) + $half}] $pad2
        rect m1 [expr {$strip - $half}] [expr {min($reach, $pad1)}] [expr {$strip + $half}] [expr {max($reach, $pad2)}]
    }

    # ------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------

    set nlength [expr {$nfet_l / 2 - 0.02}]
    set plength [expr {$pfet_l / 2 - 0.02}]
    set in_x1 [expr {[gate_x $nrow 1] - $nlength}]
    set in_x2 [expr {[gate_x $nrow $fingers] + $nlength}]
    rect m1 $in_x1 [dict get $nrow pad1] $in_x2 [dict get $prow pad2]
    rect m1 [expr {[gate_x $prow 1] - $plength}] [dict get $prow pad1] \
            [expr {[gate_x $prow $fingers] + $plength}] [dict get $prow pad2]

    # ------------------------------------------------------------------
    # Drains
    # ------------------------------------------------------------------

    set link_x1 [expr {$right + 0.6}]
    set link_x2 [expr {$link_x1 + $link_width}]
    set nout_bot 0.2
    set nout_top [expr {$nout_bot + $strap_height}]
    rect m2 [dict get $nrow x1] $nout_bot $link_x2 $nout_top
    rect m2 [dict get $prow x1] $pout_bot $link_x2 $pout_top
    rect m2 $link_x1 $nout_bot $link_x2 $pout_top
    foreach j $drains {
        via_column [strip_x $nrow $j] [expr {$nout_bot + 0.03}] [expr {$nout_top - 0.03}]
        via_column [strip_x $prow $j] [expr {$pout_bot + 0.03}] [expr {$pout_top - 0.03}]
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    set in_y [expr {([dict get $nrow pad1] + [dict get $prow pad2]) / 2}]
    port_label IN   m1 $in_x1 $in_y $in_x1 $in_y 1
    port_label OUT  m2 $link_x1 $pbot $link_x2 $pbot 2
    port_label VREG m2 [expr {$left - 1.0}] $vreg_bot [expr {$left - 0.5}] $vreg_top 3
    port_label VNW  m1 [expr {$left + 0.1}] $ntap_bot [expr {$left + 0.5}] $ntap_top 4
    port_label VSS  m1 [expr {$left + 0.1}] $ptap_bot [expr {$left + 0.5}] $ptap_top 5

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    select top cell
    puts "tia_core: [box width] x [box height] um"
    file mkdir [file dirname $output]
    gds write $output

} message]} {
    puts stderr "tia_core.tcl: $message"
    exit 1
}
exit 0
