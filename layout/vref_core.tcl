# vref_core layout

set pdk $env(PDK_ROOT)/ihp-sg13g2
set out build/layout/vref_core.gds

# Checking and undo on every paint take minutes over a thousand devices.
drc off
undo disable

# drawing helpers, in um on the 5 nm grid (the kit's start-up file sets units to microns)

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Each via is a 0.26 um cut area under a 0.36 um pad, as wide as the tracks, so that pads on
# neighbouring tracks keep the tracks' spacing.
proc via {level x y} {
    set below [lindex {m1 m2 m3} [expr {$level - 1}]]
    set above [lindex {m2 m3 m4} [expr {$level - 1}]]
    rect $below [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect $above [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Pads between two vias of a stack are 0.4 um wide, for the metal area rules.
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# a guard ring of taps, its contact rows centred on the edges of a rectangle
proc ring {kind left bottom right top} {
    tap $kind [expr {$left - 0.15}] [expr {$bottom - 0.15}] [expr {$right + 0.15}] [expr {$bottom + 0.15}]
    tap $kind [expr {$left - 0.15}] [expr {$top - 0.15}] [expr {$right + 0.15}] [expr {$top + 0.15}]
    tap $kind [expr {$left - 0.15}] [expr {$bottom - 0.15}] [expr {$left + 0.15}] [expr {$top + 0.15}]
    tap $kind [expr {$right - 0.15}] [expr {$bottom - 0.15}] [expr {$right + 0.15}] [expr {$top + 0.15}]
    foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom $left $top $right $top $left $bottom $left $top $right $bottom $right $top] {
        rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# from a device terminal on metal1 to a metal3 track, on a metal2 riser
proc drop {x from to} {
    via 1 $x $from
    vwire m2 $x $from $to
    via 2 $x $to
}

# A tap is a row of contacts inside diffusion that reaches 0.1 um further, because the generated
# cuts can stop 0.06 um from the end of the contact area.
proc tap {kind x1 y1 x2 y2} {
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        rect $kind [expr {min($x1, $x2) - 0.1}] $y1 [expr {max($x1, $x2) + 0.1}] $y2
    } else {
        rect $kind $x1 [expr {min($y1, $y2) - 0.1}] $x2 [expr {max($y1, $y2) + 0.1}]
    }
    rect ${kind}c $x1 $y1 $x2 $y2
}

# horizontal and vertical tracks of width 0.36 um
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.18}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.18}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one device cell from the kit's generator
proc device {generator args} {
    load scratch_$generator
    box 0 0 0 0
    magic::gencell sg13g2::$generator unit {*}$args
    return [lindex [cellname list children scratch_$generator] 0]
}

# an instance with its cell origin at x y
proc place {cell name x y} {
    set xs [snap $x]
    set ys [snap $y]
    box values $xs $ys $xs $ys
    getcell $cell child 0 0
    identify $name
}

# device cells
# The npn13G2 cell comes from the kit's library, because Magic's own npn drawing fails the kit's
# DRC deck. Reading it read-only keeps its layers in the GDS that is written.
gds readonly true
gds rescale false
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set resistor [device rppd w 1.0 l 3.6 bar 0 guard 0 nx 1 m 1 vias 0]
set mirror [device sg13_hv_pmos w 10 l 5 nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0]
set cascode [device sg13_hv_pmos w 10 l 1 nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0]

load vref_core
box 0 0 0 0

# ------------------------------------------------------------------
# npn array: 3 by 3 groups of eight, Q1 in the centre group

set npn_x0 10.0
set npn_y0 6.0
set npn_px 7.2
set npn_py 7.6
set npn_cols 12
set npn_rows 6
set npn_right [expr {$npn_x0 + ($npn_cols - 1) * $npn_px}]

set q2_bus_x 4.4
set vssa_bus_x 96.0
set va_spine_x [expr {$npn_x0 + 5.5 * $npn_px}]
set vb_spine_x [expr {$va_spine_x + 1.6}]

set q1_count 0
set q2_count 0
for {set row 0} {$row < $npn_rows} {incr row} {
    set y [expr {$npn_y0 + $row * $npn_py}]
    for {set col 0} {$col < $npn_cols} {incr col} {
        set x [expr {$npn_x0 + $col * $npn_px}]
        set centre [expr {$row / 2 == 1 && $col / 4 == 1}]
        if {$centre} {
            place npn13G2 Q1_[incr q1_count] $x $y
            set tap_y [expr {$y + 2.65}]
        } else {
            place npn13G2 Q2_[incr q2_count] $x $y
            set tap_y [expr {$y + 1.95}]
        }

        # base to collector, on the right of the emitter
        rect m1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.55}] [expr {$y - 1.02}]
        rect m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.55}] [expr {$y + 1.25}]
        rect m1 [expr {$x + 1.15}] [expr {$y - 1.26}] [expr {$x + 1.55}] [expr {$tap_y + 0.2}]
        via 1 [expr {$x + 1.35}] $tap_y

        # emitter to the vssa rail on metal3
        via 2 $x $y

        # substrate ties on both sides of the device ring
        foreach side {-1 1} {
            set inner [expr {$x + $side * 2.65}]
            set outer [expr {$x + $side * 3.15}]
            tap ptap [expr {$inner + $side * 0.1}] [expr {$y - 2.0}] [expr {$outer - $side * 0.1}] [expr {$y + 2.4}]
            rect m1 $inner [expr {$y - 2.1}] $outer [expr {$y + 2.5}]
            stack 1 3 [expr {($inner + $outer) / 2.0}] $y
        }
    }

    # emitter and tie rail, collector rails
    rect m3 [expr {$npn_x0 - 3.2}] [expr {$y - 0.4}] [expr {$vssa_bus_x + 0.3}] [expr {$y + 0.4}]
    hwire m2 $q2_bus_x [expr {$npn_right + 1.35}] [expr {$y + 1.95}]
    via 2 $q2_bus_x [expr {$y + 1.95}]
    if {$row / 2 == 1} {
        hwire m2 [expr {$npn_x0 + 4 * $npn_px + 1.35}] [expr {$npn_x0 + 7 * $npn_px + 1.35}] [expr {$y + 2.65}]
        stack 2 4 $va_spine_x [expr {$y + 2.65}]
    }
}

# ------------------------------------------------------------------
# interdigitated unit strings
#
# Units stand in rows with a dummy at both ends of every row. Each string runs along the rows
# in a serpentine, and every position goes to the string that lags its share most, so each
# string is spread evenly over the array. Consecutive units of a string are joined on metal2
# tracks above or below the row, one track per string, and from row to row on metal3 beside
# the row ends. The result holds, per string, the first unit's x and its terminal track, the
# last unit's x and its terminal track, and then the outline of the tie ring.

set unit_px 1.48
set unit_py 8.5

# stub from a unit head to a track
proc stub {x head track} {
    rect m1 [expr {$x - 0.18}] $head [expr {$x + 0.18}] $track
    via 1 $x $track
}

proc unit_array {prefix resistor x0 y0 rows slots strings} {
    global unit_px unit_py
    set count [llength $strings]
    set last_slot [expr {$slots - 1}]
    set last_row [expr {$rows - 1}]
    set left [expr {$x0 - 1.9}]
    set right [expr {$x0 + $last_slot * $unit_px + 1.9}]

    # positions along the serpentine
    set positions {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set index 1} {$index < $last_slot} {incr index} {
            set slot [expr {$row % 2 == 0 ? $index : $last_slot - $index}]
            lappend positions [list $row $slot]
        }
    }
    set total 0
    foreach string $strings { incr total [lindex $string 1] }
    if {$total > [llength $positions]} { error "$prefix: $total units do not fit" }

    # deal the positions to the strings
    for {set k 0} {$k < $count} {incr k} { set placed($k) 0; set units($k) {} }
    for {set p 0} {$p < $total} {incr p} {
        set best -1
        set lag -1e9
        for {set k 0} {$k < $count} {incr k} {
            set share [expr {double([lindex $strings $k 1]) * ($p + 1) / $total - $placed($k)}]
            if {$share > $lag + 1e-9} { set lag $share; set best $k }
        }
        incr placed($best)
        lappend units($best) [lindex $positions $p]
        set owner([lindex $positions $p]) $best
    }

    # units, and dummies tied to the ring on both heads
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 - $row * $unit_py}]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set x [expr {$x0 + $slot * $unit_px}]
            if {[info exists owner([list $row $slot])]} {
                set name [lindex $strings $owner([list $row $slot]) 0]
                place $resistor ${name}_${row}_${slot} $x $y
                continue
            }
            place $resistor ${prefix}_dummy_${row}_${slot} $x $y
            foreach side {-1 1} {
                set head [expr {$y + $side * 2.08}]
                if {$slot < $slots / 2} {
                    rect m1 $left [expr {$head - 0.13}] [expr {$x + 0.48}] [expr {$head + 0.13}]
                } else {
                    rect m1 [expr {$x - 0.48}] [expr {$head - 0.13}] $right [expr {$head + 0.13}]
                }
            }
        }
    }

    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set list $units($k)
        set n [llength $list]
        set top_terminal [expr {$y0 + 4.55 + 0.6 * $k}]
        set bottom_terminal [expr {$y0 - $last_row * $unit_py - 4.55 - 0.6 * $k}]

        # enter the last row on the side that leaves the string on the bottom side
        set in_last 0
        foreach unit $list { if {[lindex $unit 0] == $last_row} { incr in_last } }
        set last_entry [expr {$in_last % 2 == 1 ? 1 : -1}]

        set exit 0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] row slot
            set x [expr {$x0 + $slot * $unit_px}]
            set y [expr {$y0 - $row * $unit_py}]
            if {$i == 0} {
                if {$row != 0} { error "$prefix: string $k does not start in the first row" }
                set entry 1
                stub $x [expr {$y + 2.08}] $top_terminal
                set start_x $x
            } else {
                lassign [lindex $list [expr {$i - 1}]] previous_row previous_slot
                set previous_x [expr {$x0 + $previous_slot * $unit_px}]
                set previous_y [expr {$y0 - $previous_row * $unit_py}]
                if {$row == $previous_row} {
                    set entry $exit
                    hwire m2 $previous_x $x [expr {$y + $entry * (2.75 + 0.6 * $k)}]
                } else {
                    if {$row != $previous_row + 1} { error "$prefix: string $k skips a row" }
                    set entry [expr {$row == $last_row ? $last_entry : 1}]
                    if {$previous_row % 2 == 0} {
                        set end_x [expr {$right + 0.6 + 0.8 * $k}]
                    } else {
                        set end_x [expr {$left - 0.6 - 0.8 * $k}]
                    }
                    set from_y [expr {$previous_y + $exit * (2.75 + 0.6 * $k)}]
                    set to_y [expr {$y + $entry * (2.75 + 0.6 * $k)}]
                    hwire m2 $previous_x $end_x $from_y
                    hwire m2 $end_x $x $to_y
                    via 2 $end_x $from_y
                    via 2 $end_x $to_y
                    vwire m3 $end_x $from_y $to_y
                    if {abs($from_y - $to_y) < 1.0} { vwire m2 $end_x $from_y $to_y }
                }
                stub $x [expr {$y + $entry * 2.08}] [expr {$y + $entry * (2.75 + 0.6 * $k)}]
            }
            set exit [expr {-$entry}]
            if {$i < $n - 1} {
                stub $x [expr {$y + $exit * 2.08}] [expr {$y + $exit * (2.75 + 0.6 * $k)}]
            }
        }
        if {$exit != -1} { error "$prefix: string $k ends on the top side" }
        stub $x [expr {$y - 2.08}] $bottom_terminal
        lappend result [list $start_x $top_terminal $x $bottom_terminal]
    }

    # ring of substrate ties
    set ring_top [expr {$y0 + 4.55 + 0.6 * ($count - 1) + 1.0}]
    set ring_bottom [expr {$y0 - $last_row * $unit_py - 4.55 - 0.6 * ($count - 1) - 1.0}]
    foreach x [list $left $right] {
        tap ptap [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$x + 0.15}] [expr {$ring_top + 0.15}]
        rect m1 [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}]
    }
    foreach y [list $ring_bottom $ring_top] {
        tap ptap [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
        rect m1 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }
    lappend result [list $left $ring_bottom $right $ring_top]
    return $result
}

# ------------------------------------------------------------------
# R1A, R1B and R0 in one array, Rs1 to Rs3 in another

set r_y0 141.0
set r_strings [unit_array r $resistor 12.0 $r_y0 11 54 {{R1A 268} {R1B 268} {R0 35}}]
lassign [lindex $r_strings 0] r1a_start_x r1a_start_y r1a_end_x r1a_end_y
lassign [lindex $r_strings 1] r1b_start_x r1b_start_y r1b_end_x r1b_end_y
lassign [lindex $r_strings 2] r0_start_x r0_start_y r0_end_x r0_end_y
set r_bottom [lindex $r_strings 3 1]
set r_right [lindex $r_strings 3 2]

set rs_y0 236.5
set rs_strings [unit_array rs $resistor 20.0 $rs_y0 6 41 {{RS1 78} {RS2 78} {RS3 78}}]
set rs_bottom [lindex $rs_strings 3 1]

# ------------------------------------------------------------------
# mirror, cascodes and input pair

set mirror_y 177.0
set lower_y 159.0
set mirror_x {26.0 34.0 42.0 50.0 58.0 66.0}
set mirror_branch {1 2 3 3 2 1}
set cascode_x {38.0 46.0 54.0}
set pair_x {65.0 73.0 81.0 89.0}
set pair_side {1 2 2 1}

# metal3 tracks between the rows
proc source_track {branch} { return [expr {184.0 + $branch - 1}] }
proc middle_track {branch} { return [expr {170.0 - $branch}] }
proc output_track {branch} { return [expr {152.0 - $branch}] }
set pair_gate_track {0 165.3 166.1}
set pair_drain_track {0 151.0 150.0}
set tail_track 149.0
set vdda_bus_x 86.0

# mirror row: gates joined on metal1, sources up, drains down
foreach x $mirror_x branch $mirror_branch {
    place $mirror MP${branch}_[expr {int($x)}] $x $mirror_y
    set source [expr {$x + 2.69}]
    set drain [expr {$x - 2.69}]
    drop $source [expr {$mirror_y + 3.5}] [source_track $branch]
    drop $drain [expr {$mirror_y - 3.5}] [middle_track $branch]
}
rect m1 [expr {[lindex $mirror_x 0] - 2.48}] [expr {$mirror_y + 5.045}] [expr {[lindex $mirror_x end] + 2.48}] [expr {$mirror_y + 5.45}]

# cascode row: sources up to the mirror drains, drains down to the outputs
foreach x $cascode_x branch {1 2 3} {
    place $cascode MC${branch} $x $lower_y
    set source [expr {$x + 0.69}]
    set drain [expr {$x - 0.69}]
    drop $source [expr {$lower_y + 3.5}] [middle_track $branch]
    drop $drain [expr {$lower_y - 3.5}] [output_track $branch]
}
rect m1 [expr {[lindex $cascode_x 0] - 0.48}] [expr {$lower_y + 5.045}] [expr {[lindex $cascode_x end] + 0.48}] [expr {$lower_y + 5.45}]

# branch tracks
foreach branch {1 2 3} {
    set xs_source {}
    foreach x $mirror_x b $mirror_branch { if {$b == $branch} { lappend xs_source [expr {$x + 2.69}] } }
    set rs_end_x [expr {12.5 + $branch}]
    hwire m3 $rs_end_x [tcl::mathfunc::max {*}$xs_source] [source_track $branch]
    set xs_drain {}
    foreach x $mirror_x b $mirror_branch { if {$b == $branch} { lappend xs_drain [expr {$x - 2.69}] } }
    lappend xs_drain [expr {[lindex $cascode_x [expr {$branch - 1}]] + 0.69}]
    hwire m3 [tcl::mathfunc::min {*}$xs_drain] [tcl::mathfunc::max {*}$xs_drain] [middle_track $branch]

    # Rs string end down to its source track
    lassign [lindex $rs_strings [expr {$branch - 1}]] start_x start_y end_x end_y
    hwire m2 $end_x $rs_end_x $end_y
    via 2 $rs_end_x $end_y
    vwire m3 $rs_end_x $end_y [source_track $branch]
}

# input pair, ABBA in its own well on the tail
foreach x $pair_x side $pair_side {
    place $mirror MI${side}_[expr {int($x)}] $x $lower_y
    set source [expr {$x + 2.69}]
    set drain [expr {$x - 2.69}]
    drop $x [expr {$lower_y + 5.125}] [lindex $pair_gate_track $side]
    drop $drain [expr {$lower_y - 3.5}] [lindex $pair_drain_track $side]
    drop $source [expr {$lower_y - 3.5}] $tail_track
}
set pair_left [expr {[lindex $pair_x 0] - 3.46 - 1.2}]
set pair_right [expr {[lindex $pair_x end] + 3.46 + 1.2}]
set pair_bottom [expr {$lower_y - 6.6}]
set pair_top [expr {$lower_y + 6.4}]
hwire m3 $va_spine_x [expr {[lindex $pair_x end]}] [lindex $pair_gate_track 1]
hwire m3 $vb_spine_x [expr {[lindex $pair_x end-1]}] [lindex $pair_gate_track 2]
hwire m3 [expr {[lindex $pair_x 0] - 2.69}] [expr {[lindex $pair_x end] - 2.69}] [lindex $pair_drain_track 1]
hwire m3 [expr {[lindex $pair_x 1] - 2.69}] [expr {[lindex $pair_x 2] - 2.69}] [lindex $pair_drain_track 2]
hwire m3 [expr {$pair_left + 0.6}] [expr {[lindex $pair_x end] + 2.69}] $tail_track

# pair well with its guard ring on the tail
rect nwell $pair_left [expr {$pair_bottom - 0.8}] $pair_right [expr {$pair_top + 0.8}]
ring ntap [expr {$pair_left + 0.6}] $pair_bottom [expr {$pair_right - 0.6}] $pair_top
drop [expr {$pair_left + 0.6}] $pair_bottom $tail_track

# mirror and cascode well, a guard ring around each row on vdda
set mirror_top [expr {$mirror_y + 6.4}]
set mirror_bottom [expr {$mirror_y - 6.6}]
set cascode_bottom [expr {$lower_y - 6.6}]
set well_left [expr {[lindex $mirror_x 0] - 3.46 - 1.2}]
set well_right [expr {[lindex $mirror_x end] + 3.46 + 1.2}]
set cascode_left [expr {[lindex $cascode_x 0] - 3.0}]
set cascode_right [expr {[lindex $cascode_x end] + 2.6}]
rect nwell $well_left [expr {$mirror_bottom - 0.8}] $well_right [expr {$mirror_top + 0.8}]
rect nwell $cascode_left [expr {$cascode_bottom - 0.8}] $cascode_right [expr {$mirror_bottom - 0.8}]
ring ntap [expr {$well_left + 0.6}] $mirror_bottom [expr {$well_right - 0.6}] $mirror_top
ring ntap [expr {$cascode_left + 0.6}] $cascode_bottom [expr {$cascode_right - 0.6}] $mirror_bottom
rect m1 [expr {$well_right - 0.6}] [expr {$mirror_top - 0.2}] $vdda_bus_x [expr {$mirror_top + 0.2}]

# ------------------------------------------------------------------
# nets between the blocks

# va and vb spines on metal4
vwire m4 $va_spine_x [expr {$npn_y0 + 2 * $npn_py + 2.65}] [lindex $pair_gate_track 1]
vwire m4 $vb_spine_x $r1b_start_y [lindex $pair_gate_track 2]
via 3 $va_spine_x [lindex $pair_gate_track 1]
via 3 $vb_spine_x [lindex $pair_gate_track 2]
hwire m3 [expr {[lindex $cascode_x 0] - 0.69}] $va_spine_x [output_track 1]
via 3 $va_spine_x [output_track 1]
hwire m3 [expr {[lindex $cascode_x 1] - 0.69}] $vb_spine_x [output_track 2]
via 3 $vb_spine_x [output_track 2]
hwire m3 30.0 [expr {[lindex $cascode_x 2] - 0.69}] [output_track 3]

# string starts on the spines
hwire m2 $r1a_start_x $va_spine_x $r1a_start_y
stack 2 4 $va_spine_x $r1a_start_y
hwire m2 $r1b_start_x $vb_spine_x $r1b_start_y
hwire m2 $r0_start_x $vb_spine_x $r0_start_y
stack 2 4 $vb_spine_x $r1b_start_y
stack 2 4 $vb_spine_x $r0_start_y
vwire m2 $vb_spine_x $r1b_start_y $r0_start_y
rect m3 [expr {$vb_spine_x - 0.2}] [expr {$r1b_start_y - 0.2}] [expr {$vb_spine_x + 0.2}] [expr {$r0_start_y + 0.2}]

# string ends: R1A and R1B to vssa, R0 to the Q2 collectors
hwire m2 $r1a_end_x $vssa_bus_x $r1a_end_y
hwire m2 $r1b_end_x $vssa_bus_x $r1b_end_y
via 2 $vssa_bus_x $r1a_end_y
via 2 $vssa_bus_x $r1b_end_y
vwire m2 $vssa_bus_x $r1a_end_y $r1b_end_y
vwire m3 $vssa_bus_x $r1a_end_y $r1b_end_y
hwire m2 $r0_end_x $q2_bus_x $r0_end_y
via 2 $q2_bus_x $r0_end_y
vwire m3 $q2_bus_x [expr {$npn_y0 + 1.95}] $r0_end_y

# vssa bus and the tie rings
vwire m3 $vssa_bus_x [expr {$npn_y0 - 0.4}] $rs_bottom
foreach y [list $r_bottom $rs_bottom] {
    rect m1 $r_right [expr {$y - 0.2}] [expr {$vssa_bus_x + 0.2}] [expr {$y + 0.2}]
    stack 1 3 $vssa_bus_x $y
}

# vdda bus from the mirror well tap to the Rs string starts
set vdda_top [lindex $rs_strings 2 1]
vwire m3 $vdda_bus_x $mirror_top $vdda_top
stack 1 3 $vdda_bus_x $mirror_top
foreach string [lrange $rs_strings 0 2] {
    lassign $string start_x start_y
    hwire m2 $start_x $vdda_bus_x $start_y
    via 2 $vdda_bus_x $start_y
}
vwire m2 $vdda_bus_x [lindex $rs_strings 0 1] $vdda_top

# ------------------------------------------------------------------
# ports

proc port_box {name layer x y} {
    pin $name $layer [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}
port_box vdda m3 $vdda_bus_x $vdda_top
port_box vssa m3 $vssa_bus_x [expr {$npn_y0 - 0.2}]
port_box gate m1 [lindex $mirror_x 0] [expr {$mirror_y + 5.25}]
port_box casc m1 [lindex $cascode_x 0] [expr {$lower_y + 5.25}]
port_box va m4 $va_spine_x [expr {$r_y0 + 2.0}]
port_box vb m4 $vb_spine_x [expr {$r_y0 + 8.0}]
port_box tail m3 [expr {[lindex $pair_x end] + 2.69}] $tail_track
port_box d1 m3 [expr {[lindex $pair_x end] - 2.69}] [lindex $pair_drain_track 1]
port_box d2 m3 [expr {[lindex $pair_x 2] - 2.69}] [lindex $pair_drain_track 2]
port_box iout m3 30.0 [output_track 3]

# ------------------------------------------------------------------
# write the GDS

select top cell
puts "vref_core: [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
