# twin_tia layout, sky130

# Read the parameters and the kit library. make layout names the parameter
# file in WOOD_LAYOUT_PARAMS.
if {![info exists ::env(WOOD_LAYOUT_PARAMS)]} {
    error "twin_tia layout: WOOD_LAYOUT_PARAMS must name the parameter file (make layout sets it)"
}
source $::env(WOOD_LAYOUT_PARAMS)
source $layout_library

# Open the top cell
drc off
snap internal
box values 0 0 0 0
load $cell_name
select clear

# Read the kit rules (um)
set contact_size [kit_rule contact_size]
set diff_surround [kit_rule diff_surround]
set poly_surround [kit_rule poly_surround]
set poly_endcap [kit_rule gate_extension]
set space_m1 [kit_rule mmetal_spacing]
set well_over_tap [kit_rule sub_surround]
set diff_contact_w [on_grid [expr {$contact_size + 2.0 * $diff_surround}]]
set tap_w $diff_contact_w
set poly_contact_half [on_grid [expr {$contact_size / 2.0 + $poly_surround}]]
set device_rules [dict create \
    n [generator_rules sky130_fd_pr__nfet_01v8] \
    p [generator_rules sky130_fd_pr__pfet_01v8]]

# Set the project's own values (um). The kit's ruleset holds none of them.
set strip_margin 0.03
set line_w 0.26
set line_pitch 0.42
set column_pitch 0.80
set track_w 0.30
set track_pitch 0.46
set channel_pitch 0.60
set via_half 0.13
set ring_m1_w 0.26
set tap_to_diff 0.34
set tap_to_poly 0.26
set ndiff_to_well 0.34
set well_to_ptap 0.34
set pad_bump 0.015
set rail_w 1.30
set source_track_w 0.50
set drain_window 0.70
set bridge_up 0.45
set bridge_down 1.60
set cross_drop 0.50
set riser_clear 0.30
set strap_len 0.90
set least_strap 0.32
set outer_drain_units {mpl mnl mpd mnd}

# Derive the spacings
set gap_line [expr {$space_m1 + $pad_bump + $line_w / 2.0}]
set ring_pitch [expr {$ring_m1_w / 2.0 + $space_m1 + $via_half}]
set via_reach [expr {$via_half + 0.03}]

# Read the device list
foreach device $mosfets {
    dict set mos [dict get $device name] $device
}
foreach name {mnl mpl mnd mpd mna mnb mpa mpb mnt mpt} {
    if {![dict exists $mos $name]} {
        error "twin_tia layout: device $name is missing from the params file"
    }
}

proc mos_get {name key} {
    global mos
    return [dict get $mos $name $key]
}

set net_tial [mos_get mnl drain]
set net_tiad [mos_get mnd drain]
set net_inl  [mos_get mnl gate]
set net_ind  [mos_get mnd gate]
set net_vb   [mos_get mna drain]
set net_out  [mos_get mnb drain]
set net_ps   [mos_get mpa source]
set net_ns   [mos_get mna source]
set net_vdd  [mos_get mpl source]
set net_vss  [mos_get mnl source]

# Split the pair devices into two units by fingers
set units {}
proc add_unit {unit device fingers} {
    global units
    set finger_w [expr {double([mos_get $device w]) / [mos_get $device nf]}]
    dict set units $unit [dict create device $device type [mos_get $device type] \
        wf $finger_w l [mos_get $device l] nf $fingers]
}

foreach device {mpl mnl mpd mnd mpt mnt} {
    add_unit $device $device [mos_get $device nf]
}
foreach device {mpa mna mpb mnb} {
    set nf [mos_get $device nf]
    set larger [expr {($nf + 1) / 2}]
    set smaller [expr {$nf - $larger}]
    if {$smaller == 0} {
        error "twin_tia layout: csda_pair nf = $nf cannot be drawn, because $device is split\
            in two units and needs nf of 2 or more"
    }
    if {[string index $device 2] eq "a"} {
        add_unit ${device}_left $device $larger
        add_unit ${device}_right $device $smaller
    } else {
        add_unit ${device}_left $device $smaller
        add_unit ${device}_right $device $larger
    }
}

proc unit_get {unit key} {
    global units
    return [dict get $units $unit $key]
}

proc max_of {key args} {
    set best -1e9
    foreach unit $args {
        set best [expr {max($best, [unit_get $unit $key])}]
    }
    return $best
}

proc min_of {key args} {
    set best 1e9
    foreach unit $args {
        set best [expr {min($best, [unit_get $unit $key])}]
    }
    return $best
}

# Set the row offsets of the pair drain tracks. In the p row they sit near
# the finger ends, so that each drain strip needs little met1. In the n row
# they run on the gap side, so that the tail gate riser reaches vb in a
# short stub. vb and out share the offset, since each stays on its own side.
set p_units {mpl mpd mpa_left mpa_right mpb_left mpb_right mpt}
set n_units {mnl mnd mna_left mna_right mnb_left mnb_right mnt}
set offset_p [expr {min(4.1, [min_of wf mpa_left mpa_right mpb_left mpb_right] / 2.0 - 0.9)}]
set offset_n [expr {min(1.6, [min_of wf mna_left mna_right mnb_left mnb_right] / 2.0 - 0.35)}]

# A tail cell with gate contacts on both sides feeds its sources through
# straps at the finger ends, which the pair tracks across it must clear.
# The generator alternates the contacts below its own min_allc.
set strapped_tails {}
foreach unit {mpt mnt} {
    set interleave_below [dict get $device_rules [unit_get $unit type] min_allc]
    if {[unit_get $unit nf] > 1 && [unit_get $unit l] < $interleave_below} {
        lappend strapped_tails $unit
        set limit [expr {[unit_get $unit wf] / 2.0 - 0.1 - $strap_len - $space_m1 - $track_w / 2.0}]
        if {[unit_get $unit type] eq "p"} {
            set offset_p [expr {min($offset_p, $limit)}]
        } else {
            set offset_n [expr {min($offset_n, $limit)}]
        }
    }
}
set least_offset [expr {$source_track_w / 2.0 + $space_m1 + $via_half + 0.03}]

# Name the sizing value that leaves no room for the three pair tracks
proc too_narrow {group key unit least} {
    if {[unit_get $unit wf] < $least - 1e-9} {
        error [format "twin_tia layout: %s %s = %.3f um (w / nf) cannot be drawn, because\
            the pair tracks across it need %s of %.3f um or more" \
            $group $key [unit_get $unit wf] $key $least]
    }
}
if {$offset_p < $least_offset || $offset_n < $least_offset} {
    foreach unit {mpa_left mpa_right mpb_left mpb_right} {
        too_narrow csda_pair finger_wp $unit [expr {2.0 * ($least_offset + 0.9)}]
    }
    foreach unit {mna_left mna_right mnb_left mnb_right} {
        too_narrow csda_pair finger_wn $unit [expr {2.0 * ($least_offset + 0.35)}]
    }
    set tail_least [expr {2.0 * ($least_offset + 0.1 + $strap_len + $space_m1 + $track_w / 2.0)}]
    foreach unit $strapped_tails {
        too_narrow csda_tail finger_w[unit_get $unit type] $unit $tail_least
    }
    error "twin_tia layout: pair fingers are too narrow for three tracks"
}

# Move the drain track of a TIA unit with gate contacts on both sides toward
# its gate side where the source straps at the far end would cross it at
# mid-finger. On the narrowest fingers the straps are also cut short, down to
# one via1 with its met1 ends (least_strap).
set tia_offsets {}
dict for {unit record} $units {
    dict set units $unit strap $strap_len
}
foreach unit {mpl mnl mpd mnd} {
    set interleave_below [dict get $device_rules [unit_get $unit type] min_allc]
    if {[unit_get $unit nf] < 2 || [unit_get $unit l] >= $interleave_below} {continue}
    set wf [unit_get $unit wf]
    set clear [expr {$track_w / 2.0 + $space_m1}]
    set offset [expr {min(max(0.0, $strap_len + 0.1 + $clear - $wf / 2.0), $wf / 2.0 - $via_reach)}]
    set offset [snap_down $offset]
    set strap [snap_down [expr {min($strap_len, $wf / 2.0 - 0.1 + $offset - $clear)}]]
    if {$strap < $least_strap - 1e-9} {
        set key finger_w[unit_get $unit type]
        error [format "twin_tia layout: tia %s = %.3f um (w / nf) cannot be drawn, because\
            its source straps and drain track need %s of %.3f um or more" \
            $key $wf $key [expr {$least_strap + 0.1 + $via_reach + $clear}]]
    }
    dict set units $unit strap $strap
    dict set tia_offsets $unit [expr {[unit_get $unit type] eq "p" ? -$offset : $offset}]
}

proc drain_offset {unit} {
    global offset_p offset_n net_vb net_out tia_offsets
    if {[dict exists $tia_offsets $unit]} {return [dict get $tia_offsets $unit]}
    set net [mos_get [unit_get $unit device] drain]
    set offset [expr {[unit_get $unit type] eq "p" ? $offset_p : $offset_n}]
    if {$net eq $net_vb || $net eq $net_out} {return $offset}
    return 0.0
}

# Generate the transistors and measure their finger pitch. The pitch is read
# back from the cell width (a pfet cell carries sub_surround of well on each
# side), and the gate contact offsets are the generators' own gate_to_polycont.
# Gates are asked for on the side facing the other row only, so that the
# sources can leave the far side in met1. Below the generator's own length
# limit it alternates the contacts on both sides anyway, which is detected
# from the cell height.
#
# In the pair and tail units the generator's outer (drain) strips serve as
# sources, so that each drain strip is shared by two fingers, as the
# schematic's ad and pd assume. The TIA units keep their drains outside,
# because a source strip that feeds one finger doubles the contact
# resistance Magic puts on that finger's terminal. Drains, and the sources
# of the pairs, carry met1 only where their track crosses. The rest of the
# strip stays in li, to keep the coupling between strips low.
puts "twin_tia: generating transistors"
proc window {wf offset} {
    global drain_window
    if {$offset == 0.0} {
        return [expr {int(ceil(100.0 * $drain_window / $wf))}]
    }
    set span [expr {$wf / 2.0 - abs($offset) + $drain_window / 2.0}]
    set cover [expr {min(100, int(ceil(100.0 * $span / $wf)))}]
    if {$offset > 0} {return -$cover}
    return +$cover
}
dict for {unit record} $units {
    set rules [dict get $device_rules [dict get $record type]]
    if {[dict get $record type] eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set well_margin 0.0
        set contacts {topc 1 botc 0}
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set well_margin [expr {2.0 * [dict get $rules sub_surround]}]
        set contacts {topc 0 botc 1}
    }
    set gate_to_contact [dict get $rules gate_to_polycont]
    set wf [dict get $record wf]
    set l [dict get $record l]
    set nf [dict get $record nf]
    set offset [drain_offset $unit]
    set inner [expr {[lsearch $outer_drain_units $unit] < 0}]
    set source [mos_get [dict get $record device] source]
    set drain_cover [window $wf $offset]
    set source_cover [expr {$source eq $net_vdd || $source eq $net_vss ? 100 : [window $wf 0.0]}]
    if {$inner} {
        set metal [list viasrc $drain_cover viadrn $source_cover]
    } else {
        set metal [list viasrc $source_cover viadrn $drain_cover]
    }
    select clear
    stage_box
    magic::gencell $generator $unit w $wf l $l nf $nf m 1 guard 0 \
        {*}$contacts full_metal 1 {*}$metal viagate 100
    select clear
    select cell $unit
    set bbox [select bbox]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    set both [expr {$height > $wf + 2.0 * $gate_to_contact + 0.27}]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    set pitch [expr {round(($width - $diff_contact_w - $well_margin) / $nf * 200.0) / 200.0}]
    dict set units $unit inner $inner
    dict set units $unit both $both
    dict set units $unit pitch $pitch
    dict set units $unit height $height
    dict set units $unit strip_edge [expr {$nf * $pitch / 2.0 + 0.115}]
    dict set units $unit pad_half [expr {max($l - 2.0 * $poly_surround, $contact_size) / 2.0 + 0.06}]
    dict set units $unit pad_y [expr {$wf / 2.0 + $gate_to_contact}]
    dict set units $unit half_h [expr {$wf / 2.0 + $gate_to_contact + $poly_contact_half}]
    dict set units $unit reach [expr {$wf / 2.0 + $gate_to_contact + 0.185}]
    dict set units $unit outer [expr {$both ? $wf / 2.0 + $gate_to_contact + $poly_contact_half \
        : $wf / 2.0 + $poly_endcap}]
}

# Generate the resistor pieces. The generator draws the body 0.16 um shorter
# than l, and Magic's extraction adds the 0.16 um back, so l goes in unchanged.
# A contact head runs res_to_endcont past the body to its contact centre,
# then half the contact and end_surround on. The pieces stand the
# generators' res_spacing apart.
puts "twin_tia: generating resistor pieces"
set res_space 0.0
foreach piece $pieces {
    set name [dict get $piece name]
    set w [expr {[dict exists $piece w] ? [dict get $piece w] : $resistor_w}]
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set generator sky130::$device
    if {[info commands ${generator}_draw] eq ""} {
        error "twin_tia layout: no high-resistance poly generator for w = $w"
    }
    set rules [generator_rules $device]
    set res_space [expr {max($res_space, [dict get $rules res_spacing])}]
    dict set piece_head $name [on_grid [expr {[dict get $rules res_to_endcont] \
        + [dict get $rules end_contact_size] / 2.0 + [dict get $rules end_surround]}]]
    select clear
    stage_box
    magic::gencell $generator $name w $w l [dict get $piece l] \
        m 1 nx 1 guard 0
    select clear
    select cell $name
    set bbox [select bbox]
    dict set piece_w $name $w
    dict set piece_h $name [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
}

# Sort the pieces into strings, dummies and sides
set strings {}
set dummies {}
foreach piece $pieces {
    if {[dict get $piece dummy]} {
        lappend dummies $piece
    } else {
        dict lappend strings [dict get $piece string] $piece
    }
}

proc piece_index {piece} {
    regexp {([0-9]+)$} [dict get $piece name] -> index
    return [scan $index %d]
}
proc by_index {a b} {
    return [expr {[piece_index $a] - [piece_index $b]}]
}

set rf_left {}
set rf_right {}
set others {}
dict for {string list} $strings {
    set list [lsort -command by_index $list]
    set first [lindex $list 0]
    if {[dict get $first group] eq "rf" && [dict get $first a] eq $net_tial} {
        set rf_left $list
    } elseif {[dict get $first group] eq "rf" && [dict get $first a] eq $net_tiad} {
        set rf_right $list
    } else {
        lappend others $list
    }
}

# Fill slots outward from the axis, dummies after the feedback strings
set fill_left 0.0
set fill_right 0.0
proc next_slot {side name} {
    global fill_left fill_right piece_w res_space
    set w [dict get $piece_w $name]
    if {$side eq "left"} {
        set x [expr {-($fill_left + $res_space / 2.0 + $w / 2.0)}]
        set fill_left [expr {$fill_left + $w + $res_space}]
    } else {
        set x [expr {$fill_right + $res_space / 2.0 + $w / 2.0}]
        set fill_right [expr {$fill_right + $w + $res_space}]
    }
    return $x
}

set placed_strings {}
foreach list [list $rf_left $rf_right] side {left right} {
    if {[llength $list] == 0} {continue}
    set xs {}
    foreach piece $list {lappend xs [next_slot $side [dict get $piece name]]}
    lappend placed_strings [list $list $xs]
}
set placed_dummies {}
set index 0
foreach piece $dummies {
    set side [expr {$index % 2 == 0 ? "left" : "right"}]
    lappend placed_dummies [list $piece [next_slot $side [dict get $piece name]]]
    incr index
}
# Turn a load string end for end, so that out takes the top, next to the channel
proc turned {list} {
    set result {}
    foreach piece [lreverse $list] {
        set a [dict get $piece a]
        dict set piece a [dict get $piece b]
        dict set piece b $a
        lappend result $piece
    }
    return $result
}
set others_from [llength $placed_strings]
foreach list $others {
    if {[dict get [lindex $list end] b] eq $net_out} {set list [turned $list]}
    set xs {}
    foreach piece $list {lappend xs [next_slot right [dict get $piece name]]}
    lappend placed_strings [list $list $xs]
}
set row_left [expr {-($fill_left - $res_space / 2.0)}]
set row_right [expr {$fill_right - $res_space / 2.0}]

# Find the string ends (net, piece centre, top or bottom, piece name)
proc find_ends {} {
    global placed_strings ends
    set ends {}
    foreach entry $placed_strings {
        lassign $entry list xs
        set first [lindex $list 0]
        set last [lindex $list end]
        lappend ends [list [dict get $first a] [lindex $xs 0] top [dict get $first name]]
        set last_side [expr {([llength $list] - 1) % 2 == 0 ? "bottom" : "top"}]
        lappend ends [list [dict get $last b] [lindex $xs end] $last_side [dict get $last name]]
    }
}
find_ends

set left_nets [list $net_tial $net_inl]
set bottom_nets {}
set cr_nets {}
foreach end $ends {
    lassign $end net x where
    if {[lsearch $cr_nets $net] < 0} {lappend cr_nets $net}
    if {$where eq "bottom" && [lsearch $bottom_nets $net] < 0} {lappend bottom_nets $net}
}
proc uses_channel {net} {
    global cr_nets
    return [expr {[lsearch $cr_nets $net] >= 0}]
}

# Find the bottom ends on the outermost pieces of the row. Their side riser
# jogs straight into the terminal instead of running round the channel
# below the row.
set piece_xs {}
foreach entry $placed_strings {lappend piece_xs {*}[lindex $entry 1]}
foreach entry $placed_dummies {lappend piece_xs [lindex $entry 1]}
set jog_nets {}
foreach end $ends {
    lassign $end net x where
    if {$where ne "bottom"} {continue}
    set outermost [expr {$x > 0 ? $x >= [tcl::mathfunc::max {*}$piece_xs] \
        : $x <= [tcl::mathfunc::min {*}$piece_xs]}]
    if {$outermost && [lsearch $jog_nets $net] < 0} {lappend jog_nets $net}
}

# Place each pair on the side of the TIA that drives it, the larger half
# outside, so that the right half of the CSDA is the mirror image of the
# left one and tial and tiad see the same wiring. pair_slots gives the side
# and position of each pair unit.
set pair_slots [dict create a_left {left outer} a_right {left inner} \
    b_left {right inner} b_right {right outer}]
proc slot_unit {side position} {
    global pair_slots
    dict for {unit slot} $pair_slots {
        if {$slot eq [list $side $position]} {return $unit}
    }
}

# Plan the columns outward from the axis. Between the central ring and each
# TIA ring run the drop of the side's pair drain (vb on the left, out on the
# right) and the TIA output, with a free column between them to keep the
# two apart. The outer columns are pushed out past the resistor row only when a
# drop would land on a resistor stub.
set riser_tail [expr {[max_of strip_edge mpt mnt] + $gap_line}]
set edge_tia [max_of strip_edge mpl mnl mpd mnd]
proc make_plan {min_drop_in} {
    global riser_tail gap_line ring_pitch column_pitch tap_w tap_to_diff strip_margin \
        edge_tia well_over_tap well_to_ptap riser_clear
    set plan {}
    foreach side {left right} sign {-1 1} {
        set inner [slot_unit $side inner]
        set outer [slot_unit $side outer]
        set edge_inner [max_of strip_edge mp$inner mn$inner]
        set edge_outer [max_of strip_edge mp$outer mn$outer]
        set centre_inner [expr {$riser_tail + $gap_line + $edge_inner}]
        set riser_inner [expr {$centre_inner + $edge_inner + $gap_line}]
        set centre_outer [expr {$riser_inner + $gap_line + $edge_outer}]
        set riser_outer [expr {$centre_outer + $edge_outer + $gap_line}]
        set ring_c [expr {$riser_outer + $ring_pitch}]
        set col_out [expr {max($ring_c + $ring_pitch, $min_drop_in)}]
        set col_free [expr {$col_out + $column_pitch}]
        set col_tia [expr {$col_free + $column_pitch}]
        set ring_in [expr {$col_tia + $ring_pitch}]
        set centre_tia [expr {$ring_in + $tap_w / 2.0 + $tap_to_diff - $strip_margin + $edge_tia}]
        set riser_tia [expr {$centre_tia + $edge_tia + $gap_line + $riser_clear}]
        set ring_out [expr {$riser_tia + $ring_pitch}]
        set well_edge [expr {$ring_out + $tap_w / 2.0 + $well_over_tap}]
        set sub_ring [expr {$well_edge + $well_to_ptap + $tap_w / 2.0}]
        foreach key {sign centre_inner riser_inner centre_outer riser_outer ring_c col_out \
                col_free col_tia \
                ring_in centre_tia riser_tia ring_out well_edge sub_ring} {
            dict set plan $side $key [set $key]
        }
    }
    return $plan
}

proc px {side key} {
    global plan
    return [expr {[dict get $plan $side sign] * [dict get $plan $side $key]}]
}

# Set the channel levels. tial and inl sit at the two ends of the stack,
# since they meet across Rf.
set cr_levels [dict create $net_tial 0 $net_tiad 0 $net_out 1 $net_vb 2 $net_inl 3 $net_ind 3]

# Place stubs and side risers clear of the drops, or give up. A stub only
# meets a drop of another net that comes down to its level or below.
proc clear_of {x taken} {
    foreach other $taken {
        if {abs($x - $other) < 0.45} {return 0}
    }
    return 1
}
proc stub_clear {x net columns} {
    global cr_levels
    foreach column $columns {
        lassign $column other column_net
        if {$column_net eq $net} {continue}
        if {[dict get $cr_levels $column_net] < [dict get $cr_levels $net]} {continue}
        if {abs($x - $other) < 0.45} {return 0}
    }
    return 1
}
proc route_row {} {
    global ends piece_w bottom_nets left_nets row_left row_right jog_nets \
        net_tial net_tiad net_inl net_ind net_vb net_out
    set columns [list [list [px left col_tia] $net_tial] [list [px right col_tia] $net_tiad] \
        [list [px right col_out] $net_out] [list [px left col_out] $net_vb] \
        [list [px left riser_tia] $net_inl] [list [px right riser_tia] $net_ind]]
    set drops {}
    foreach column $columns {lappend drops [lindex $column 0]}
    set stub_x {}
    foreach end $ends {
        lassign $end net x where name
        set room [expr {max(0.0, [dict get $piece_w $name] / 2.0 - 0.18)}]
        set found [expr {$where eq "bottom" ? $x : ""}]
        for {set step 0} {$step * 0.05 <= $room + 1e-9} {incr step} {
            foreach candidate [list [expr {$x - $step * 0.05}] [expr {$x + $step * 0.05}]] {
                if {$found eq "" && [stub_clear $candidate $net $columns]} {set found $candidate}
            }
        }
        if {$found eq ""} {return {}}
        dict set stub_x $name,$where $found
    }
    set side_x {}
    set taken $drops
    set order $jog_nets
    foreach net $bottom_nets {
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    foreach net $order {
        set left [expr {[lsearch $left_nets $net] >= 0}]
        set x [expr {$left ? $row_left - 0.6 : $row_right + 0.6}]
        while {![clear_of $x $taken]} {
            set x [expr {$left ? $x - 0.05 : $x + 0.05}]
        }
        dict set side_x $net $x
        lappend taken $x
    }
    return [list $stub_x $side_x]
}

# Slide the load strings outward until their stubs clear the drops, and
# only then widen the plan
proc slide_others {step} {
    global placed_strings others_from row_right
    for {set index $others_from} {$index < [llength $placed_strings]} {incr index} {
        lassign [lindex $placed_strings $index] list xs
        set xs [lmap x $xs {expr {$x + $step}}]
        lset placed_strings $index [list $list $xs]
    }
    set row_right [expr {$row_right + $step}]
    find_ends
}

set plan [make_plan 0.0]
set routes [route_row]
set slide 0.0
while {[llength $routes] == 0 && [llength $others] > 0 && $slide < 2.0} {
    slide_others 0.05
    set slide [expr {$slide + 0.05}]
    set routes [route_row]
}
if {[llength $routes] == 0} {
    slide_others [expr {-$slide}]
    set reach [expr {max(-$row_left, $row_right) + 0.6 + [llength $bottom_nets] * $line_pitch}]
    set plan [make_plan [expr {$reach + $gap_line}]]
    set routes [route_row]
}
lassign $routes stub_x side_x

# Widen the substrate ring where the resistor row or its side risers reach
# past the transistor rows. A poly resistor must stay 0.48 um (poly.9) from
# the ring's tap.
set res_to_tap [expr {0.48 + $tap_w / 2.0 + 0.05}]
set riser_to_ring [expr {$line_w / 2.0 + $space_m1 + $ring_m1_w / 2.0 + 0.05}]
foreach side {left right} sign {-1 1} edge [list [expr {-$row_left}] $row_right] {
    set need [expr {$edge + $res_to_tap}]
    dict for {net x} $side_x {
        if {$sign * $x > 0} {set need [expr {max($need, abs($x) + $riser_to_ring)}]}
    }
    if {$need > [dict get $plan $side sub_ring]} {
        dict set plan $side sub_ring [on_grid [expr {ceil($need * 200.0) / 200.0}]]
    }
}

# Plan the rows: p row at y = 0, n row below, the vss rail under the n row,
# then the channel and the resistor row. The vdd rail sits on the top side
# of the well rings.
set half_p [max_of half_h {*}$p_units]
set half_n [max_of half_h {*}$n_units]
set wf_p [max_of wf {*}$p_units]
set wf_n [max_of wf {*}$n_units]
set y_p 0.0
set ring_top [expr {$y_p + [max_of outer {*}$p_units] + $tap_to_poly + $tap_w / 2.0}]
set ring_bottom [expr {$y_p - $half_p - $tap_to_poly - $tap_w / 2.0}]
set well_top [expr {$ring_top + $tap_w / 2.0 + $well_over_tap}]
set well_bottom [expr {$ring_bottom - $tap_w / 2.0 - $well_over_tap}]
set ring_band [list [expr {$ring_bottom + $bridge_up}] [expr {$ring_bottom - $bridge_down}]]
set y_n [expr {min($well_bottom - $ndiff_to_well - $wf_n / 2.0, \
    $ring_bottom - $tap_w / 2.0 - $tap_to_poly - $half_n, \
    [lindex $ring_band 1] - $via_reach - $space_m1 - $half_n + 0.05)}]
set y_n [snap_down $y_n]

set vdd_low [expr {$ring_top - $ring_m1_w / 2.0}]
set vdd_high [expr {$vdd_low + $rail_w}]
set vss_y [snap_down [expr {$y_n - [max_of outer {*}$n_units] - $tap_to_poly - $tap_w / 2.0}]]
set vss_high [expr {$vss_y + $ring_m1_w / 2.0}]
set vss_low [expr {$vss_high - $rail_w}]
set rail_band [list [expr {$vss_high + $space_m1 + $via_reach}] \
    [expr {$vss_low - $space_m1 - $via_reach}]]

foreach unit $p_units {dict set unit_y $unit $y_p}
foreach unit $n_units {dict set unit_y $unit $y_n}
foreach side {left right} code {l d} {
    dict set unit_x mp$code [px $side centre_tia]
    dict set unit_x mn$code [px $side centre_tia]
}
dict for {unit slot} $pair_slots {
    lassign $slot side position
    dict set unit_x mp$unit [px $side centre_$position]
    dict set unit_x mn$unit [px $side centre_$position]
}
dict set unit_x mpt 0.0
dict set unit_x mnt 0.0

# Check that each drain track lands inside its fingers
foreach unit [concat $p_units $n_units] {
    set offset [expr {abs([drain_offset $unit]) + $via_reach}]
    if {$offset > [unit_get $unit wf] / 2.0} {
        error "twin_tia layout: fingers of $unit are too narrow for the drain track"
    }
}

# Plan the channel above the resistor row
set cr_top [expr {[lindex $rail_band 1] - 0.50}]
proc cr_track {net} {
    global cr_levels cr_top channel_pitch
    return [expr {$cr_top - [dict get $cr_levels $net] * $channel_pitch}]
}
set row_top [snap_down [expr {$cr_top - 3 * $channel_pitch - 0.45}]]

# Place the transistors, the right half mirrored. A cell with gate contacts
# on one side only is placed by that side, measured from the diffusion centre.
puts "twin_tia: placing transistors"
dict for {unit record} $units {
    set flip [expr {[dict get $unit_x $unit] > 0}]
    dict set units $unit flip $flip
    set y [dict get $unit_y $unit]
    set half [expr {[dict get $record height] / 2.0}]
    set reach [dict get $record reach]
    if {[dict get $record both]} {
        set centre $y
    } elseif {[dict get $record type] eq "p"} {
        set centre [expr {$y - $reach + $half}]
    } else {
        set centre [expr {$y + $reach - $half}]
    }
    select clear
    select cell $unit
    centre_selection [dict get $unit_x $unit] $centre $flip
}

# Place the resistor pieces, tops aligned
puts "twin_tia: placing resistor pieces"
set row_bottom $row_top
proc place_piece {piece x} {
    global piece_h row_top row_bottom piece_y
    set name [dict get $piece name]
    set h [dict get $piece_h $name]
    set y [expr {$row_top - $h / 2.0}]
    dict set piece_y $name $y
    set row_bottom [expr {min($row_bottom, $row_top - $h)}]
    select clear
    select cell $name
    centre_selection $x $y 0
}
foreach entry $placed_strings {
    lassign $entry list xs
    foreach piece $list x $xs {place_piece $piece $x}
}
foreach entry $placed_dummies {
    lassign $entry piece x
    place_piece $piece $x
}

proc terminal_y {name where} {
    global piece_h piece_y piece_head
    set reach [expr {[dict get $piece_h $name] / 2.0 - [dict get $piece_head $name] / 2.0}]
    set y [dict get $piece_y $name]
    return [expr {$where eq "top" ? $y + $reach : $y - $reach}]
}

# Plan the channel below the resistor row
set cb_top [expr {$row_bottom - 0.45}]
set cb_level 0
foreach net $bottom_nets {
    if {[lsearch $jog_nets $net] >= 0} {continue}
    dict set cb_y $net [expr {$cb_top - $cb_level * $track_pitch}]
    incr cb_level
}
set sub_bottom [snap_down [expr {min($row_bottom - 1.0, $cb_top - $cb_level * $track_pitch - 0.14)}]]
set sub_top [expr {max($well_top + $well_to_ptap + $tap_w / 2.0, \
    $vdd_high + $space_m1 + $ring_m1_w / 2.0)}]

# Draw the well and tap rings
puts "twin_tia: drawing wells, rings and rails"
rect nwell [px left well_edge] $well_bottom [px right well_edge] $well_top
tap_ring nsd nsc [px left ring_out] $ring_bottom [px left ring_in] $ring_top
tap_ring nsd nsc [px left ring_c] $ring_bottom [px right ring_c] $ring_top
tap_ring nsd nsc [px right ring_in] $ring_bottom [px right ring_out] $ring_top
tap_ring psd psc [px left sub_ring] $sub_bottom [px right sub_ring] $sub_top

# Lay the vdd rail over the top sides of the well rings
set rail_left [expr {[px left ring_out] - $ring_m1_w / 2.0}]
set rail_right [expr {[px right ring_out] + $ring_m1_w / 2.0}]
rect metal1 $rail_left $vdd_low $rail_right $vdd_high
rect metal2 $rail_left $vdd_low $rail_right $vdd_high
rect via1 [expr {$rail_left + 0.06}] [expr {$vdd_low + 0.06}] \
    [expr {$rail_right - 0.06}] [expr {$vdd_high - 0.06}]

# Lay the vss rail under the n row: a substrate tap with contacts and a
# wide met1 strap, joined to the substrate ring on both sides
set sub_left [px left sub_ring]
set sub_right [px right sub_ring]
hline psd $vss_y $sub_left $sub_right $tap_w
hline locali $vss_y $sub_left $sub_right $contact_size
hline psc $vss_y [expr {$sub_left + 0.5}] [expr {$sub_right - 0.5}] $contact_size
hline mcon $vss_y [expr {$sub_left + 0.5}] [expr {$sub_right - 0.5}] [kit_rule via_size]
rect metal1 [expr {$sub_left - $ring_m1_w / 2.0}] $vss_low \
    [expr {$sub_right + $ring_m1_w / 2.0}] $vss_high

# List the contact strips of a unit (role d or s). Drains are the inner strips.
proc strips {unit role} {
    global unit_x
    set nf [unit_get $unit nf]
    set pitch [unit_get $unit pitch]
    set flip [unit_get $unit flip]
    set cx [dict get $unit_x $unit]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set logical [expr {$flip ? $nf - $i : $i}]
        set is_drain [expr {$logical % 2 == [unit_get $unit inner]}]
        if {($role eq "d") == $is_drain} {
            lappend xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        }
    }
    return $xs
}

# Strap the supply sources into their rails. Where the far side is free of
# gate contacts the strip runs on in met1, otherwise a met2 strap leaves
# the strip end through a via1 column and hops the gate bar.
foreach unit [concat $p_units $n_units] {
    set source [mos_get [unit_get $unit device] source]
    if {$source ne $net_vdd && $source ne $net_vss} {continue}
    set sign [expr {$source eq $net_vdd ? 1 : -1}]
    set y [dict get $unit_y $unit]
    set end [expr {$y + $sign * ([unit_get $unit wf] / 2.0 - 0.1)}]
    set inner [expr {$end - $sign * [unit_get $unit strap]}]
    foreach x [strips $unit s] {
        if {![unit_get $unit both]} {
            vline metal1 $x $end [expr {$sign > 0 ? $ring_top : $vss_y}] 0.23
            continue
        }
        vline metal1 $x $inner $end 0.26
        rect via1 [expr {$x - 0.13}] [expr {$inner + $sign * 0.03}] \
            [expr {$x + 0.13}] [expr {$end - $sign * 0.03}]
        if {$sign > 0} {
            vline metal2 $x $inner [expr {$vdd_low + 0.3}] $line_w
        } else {
            vline metal2 $x $inner $vss_low $line_w
            rect via1 [expr {$x - 0.13}] [expr {$vss_low + 0.06}] \
                [expr {$x + 0.13}] [expr {$vss_high - 0.06}]
        }
    }
}

# Join the poly contacts and run out to the risers
proc gate_bar {unit risers} {
    global unit_x unit_y
    set nf [unit_get $unit nf]
    set pitch [unit_get $unit pitch]
    set cx [dict get $unit_x $unit]
    set cy [dict get $unit_y $unit]
    set span [expr {($nf - 1) / 2.0 * $pitch + [unit_get $unit pad_half]}]
    set x0 [expr {$cx - $span}]
    set x1 [expr {$cx + $span}]
    foreach riser $risers {
        set x0 [expr {min($x0, $riser - 0.13)}]
        set x1 [expr {max($x1, $riser + 0.13)}]
    }
    set pad_y [unit_get $unit pad_y]
    if {[unit_get $unit both]} {
        hline metal1 [expr {$cy + $pad_y}] $x0 $x1 0.23
        hline metal1 [expr {$cy - $pad_y}] $x0 $x1 0.23
    } else {
        hline metal1 [bar_y $unit] $x0 $x1 0.23
    }
}

proc bar_y {unit} {
    global unit_y
    set pad_y [unit_get $unit pad_y]
    set cy [dict get $unit_y $unit]
    return [expr {[unit_get $unit type] eq "p" ? $cy - $pad_y : $cy + $pad_y}]
}

# Run a gate riser from a p unit to an n unit, hopping the ring in met2, and
# on to a lower track when given one. It runs beside a unit only when that
# unit has gate contacts on both sides.
proc riser {x p_unit n_unit {reach {}}} {
    global ring_band rail_band vss_y unit_y
    set top [expr {[bar_y $p_unit] + 0.115}]
    if {[unit_get $p_unit both]} {
        set top [expr {[dict get $unit_y $p_unit] + [unit_get $p_unit pad_y] + 0.115}]
    }
    set bottom [expr {[bar_y $n_unit] - 0.115}]
    if {[unit_get $n_unit both]} {
        set bottom [expr {[dict get $unit_y $n_unit] - [unit_get $n_unit pad_y] - 0.115}]
    }
    set bands [list $ring_band]
    if {$reach ne ""} {
        set bottom [expr {min($bottom, $reach)}]
        if {$reach < $vss_y} {lappend bands $rail_band}
        via1 $x $reach
    }
    column $x $top $bottom $bands
    gate_bar $p_unit [list $x]
    gate_bar $n_unit [list $x]
}

# Set the row track heights
set p_tracks [dict create $net_ps $y_p \
    $net_tial [expr {$y_p + [drain_offset mpl]}] $net_tiad [expr {$y_p + [drain_offset mpd]}] \
    $net_vb [expr {$y_p + $offset_p}] $net_out [expr {$y_p + $offset_p}]]
set n_tracks [dict create $net_ns $y_n \
    $net_tial [expr {$y_n + [drain_offset mnl]}] $net_tiad [expr {$y_n + [drain_offset mnd]}] \
    $net_vb [expr {$y_n + $offset_n}] $net_out [expr {$y_n + $offset_n}]]
proc p_track {net} {
    global p_tracks
    return [dict get $p_tracks $net]
}
proc n_track {net} {
    global n_tracks
    return [dict get $n_tracks $net]
}

# Route the gates
puts "twin_tia: routing"
foreach side {left right} net [list $net_inl $net_ind] unit_p {mpl mpd} unit_n {mnl mnd} {
    set reach [expr {[uses_channel $net] ? [cr_track $net] : ""}]
    riser [px $side riser_tia] $unit_p $unit_n $reach
}
dict for {unit slot} $pair_slots {
    lassign $slot side position
    riser [px $side riser_$position] mp$unit mn$unit
}

# Take vb to the tail gates on the left riser only. The gate bars join the
# right riser to it, and vb stays out of the right half, where out runs.
riser [expr {-$riser_tail}] mpt mnt [n_track $net_vb]
riser $riser_tail mpt mnt

# Route the p row
set xs {}
foreach unit {mpa_left mpa_right mpb_left mpb_right} {lappend xs {*}[strips $unit s]}
track [p_track $net_ps] [concat $xs [strips mpt d]] $source_track_w
track [p_track $net_vb] [concat [strips mpa_left d] [strips mpa_right d] [list [px left col_out]]]
track [p_track $net_out] [concat [strips mpb_left d] [strips mpb_right d] [list [px right col_out]]]
track [p_track $net_tial] [concat [strips mpl d] [list [px left col_tia]]]
track [p_track $net_tiad] [concat [strips mpd d] [list [px right col_tia]]]

# Route the n row
set xs {}
foreach unit {mna_left mna_right mnb_left mnb_right} {lappend xs {*}[strips $unit s]}
track [n_track $net_ns] [concat $xs [strips mnt d]] $source_track_w
track [n_track $net_vb] [concat [strips mna_left d] [strips mna_right d] \
    [list [expr {-$riser_tail}] [px left col_out]]]
track [n_track $net_out] [concat [strips mnb_left d] [strips mnb_right d] [list [px right col_out]]]
track [n_track $net_tial] [concat [strips mnl d] [list [px left col_tia]]]
track [n_track $net_tiad] [concat [strips mnd d] [list [px right col_tia]]]

# Drop the row nets between the rings and on to the channel
foreach {net x} [list $net_tial [px left col_tia] $net_tiad [px right col_tia] \
        $net_vb [px left col_out] $net_out [px right col_out]] {
    set ys [list [p_track $net] [n_track $net]]
    if {[uses_channel $net]} {lappend ys [cr_track $net]}
    drop $x $ys [list $rail_band]
}

# Run each TIA output to the gates of its own pair in met3 below the ring,
# clear of the ring metal and of the gate bars of both rows, at the same
# height on both sides
set cross_y [expr {$ring_bottom - $cross_drop}]
foreach side {left right} {
    via1 [px $side col_tia] $cross_y
    cross $cross_y [list [px $side col_tia] [px $side riser_outer] [px $side riser_inner]]
}

# Route the resistor ends through the channels
set source_x [dict create \
    $net_tial [px left col_tia] $net_tiad [px right col_tia] \
    $net_vb [px left col_out] $net_out [px right col_out] \
    $net_inl [px left riser_tia] $net_ind [px right riser_tia]]
set cr_xs {}
set cb_xs {}
foreach end $ends {
    lassign $end net x where name
    if {![dict exists $source_x $net]} {
        error "twin_tia layout: resistor net $net has no route"
    }
    set x [dict get $stub_x $name,$where]
    if {$where eq "top"} {
        dict lappend cr_xs $net $x
        vline metal1 $x [terminal_y $name top] [expr {[cr_track $net] + $via_reach}] $line_w
    } elseif {[lsearch $jog_nets $net] >= 0} {
        set side [dict get $side_x $net]
        set y [terminal_y $name bottom]
        hline metal1 $y [expr {min($x, $side) - 0.13}] [expr {max($x, $side) + 0.13}] 0.3
        vline metal1 $side [expr {$y - 0.15}] [cr_track $net] $line_w
    } else {
        dict lappend cb_xs $net $x
        vline metal1 $x [expr {[dict get $cb_y $net] - $via_reach}] [terminal_y $name bottom] $line_w
    }
}
foreach net $bottom_nets {
    set x [dict get $side_x $net]
    dict lappend cr_xs $net $x
    if {[lsearch $jog_nets $net] >= 0} {
        via1 $x [cr_track $net]
        continue
    }
    dict lappend cb_xs $net $x
    drop $x [list [cr_track $net] [dict get $cb_y $net]] {}
}
dict for {net xs} $cr_xs {
    track [cr_track $net] [concat $xs [list [dict get $source_x $net]]]
}
dict for {net xs} $cb_xs {
    track [dict get $cb_y $net] $xs
}

# Link the pieces of each string
foreach entry $placed_strings {
    lassign $entry list xs
    for {set k 0} {$k < [llength $list] - 1} {incr k} {
        set where [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set name_a [dict get [lindex $list $k] name]
        set name_b [dict get [lindex $list [expr {$k + 1}]] name]
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        set reach_a [expr {[dict get $piece_w $name_a] / 2.0 - 0.05}]
        set reach_b [expr {[dict get $piece_w $name_b] / 2.0 - 0.05}]
        hline metal1 [terminal_y $name_a $where] \
            [expr {min($xa - $reach_a, $xb - $reach_b)}] \
            [expr {max($xa + $reach_a, $xb + $reach_b)}] 0.3
    }
}

# Short the dummies to the substrate ring
foreach entry $placed_dummies {
    lassign $entry piece x
    set name [dict get $piece name]
    vline metal1 $x [terminal_y $name bottom] [terminal_y $name top] 0.25
    vline metal1 $x $sub_bottom [terminal_y $name bottom] $line_w
}

# Label the nets and make the ports
put_label $net_vdd metal2 0.0 [expr {($vdd_low + $vdd_high) / 2.0}]
put_label $net_vss metal1 0.0 [expr {($vss_low + $vss_high) / 2.0}]
put_label $net_inl metal1 [px left riser_tia] [bar_y mnl]
put_label $net_ind metal1 [px right riser_tia] [bar_y mnd]
set label_y [expr {$y_n + 0.5 * $offset_n}]
put_label $net_out metal1 [px right col_out] $label_y
put_label $net_tial metal1 [px left col_tia] $label_y
put_label $net_tiad metal1 [px right col_tia] $label_y
put_label $net_vb metal1 [px left col_out] $label_y
put_label $net_ps metal2 0.0 [p_track $net_ps]
put_label $net_ns metal2 0.0 [n_track $net_ns]

set index 1
foreach port $ports {
    select clear
    findlabel $port
    port make $index
    incr index
}
select clear

# Write the GDS and report the size
file mkdir [file dirname $gds_path]
gds write $gds_path

select top cell
set bbox [select bbox]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "twin_tia: bounding box %.3f x %.3f um, area %.1f um2" $width $height [expr {$width * $height}]]
quit -noprompt
