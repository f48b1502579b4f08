# SKY130 layout library for Magic

# ---- Kit rules ----

# Read a value of the kit's ruleset (um)
proc kit_rule {name} {
    return [dict get $::sky130::ruleset $name]
}

# Read the rules a device generator draws with. Some of them (the pfet
# gate_to_polycont, min_allc, res_spacing) are set inside the generator's
# draw procedure only, so its final drawing step is stubbed for one call
# to hand back the merged rules.
proc generator_rules {device} {
    set draw ::sky130::${device}_draw
    if {[info commands $draw] eq ""} {
        error "sky130 layout library: no Magic generator for $device"
    }
    set steps {::sky130::mos_draw ::sky130::res_draw}
    foreach step $steps {
        rename $step ${step}_kit
        proc $step {parameters} {return $parameters}
    }
    try {
        return [$draw {}]
    } finally {
        foreach step $steps {
            rename $step {}
            rename ${step}_kit $step
        }
    }
}

# Round a derived length to the 0.005 um grid, so that a sum of rules equals
# the value typed in full
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# ---- Units and painting ----

# Convert um to internal units (0.005 um on the sky130A grid)
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc snap_down {value} {
    return [expr {floor($value * 200.0 + 1e-6) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}

proc vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hline {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc put_label {text layer x y} {
    set xi [internal $x]
    set yi [internal $y]
    box values [expr {$xi - 10}] [expr {$yi - 10}] [expr {$xi + 10}] [expr {$yi + 10}]
    label $text c $layer
}

# ---- Vias and metal runs ----

# Drop a via1 with its own landing metal, long in y on met1 and long in x on met2
proc via1 {x y} {
    global via_half via_reach
    rect metal1 [expr {$x - $via_half}] [expr {$y - $via_reach}] \
        [expr {$x + $via_half}] [expr {$y + $via_reach}]
    rect metal2 [expr {$x - $via_reach}] [expr {$y - $via_half}] \
        [expr {$x + $via_reach}] [expr {$y + $via_half}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Drop a via2 with its landing metal, long in x on met2
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a met2 track through a list of via positions
proc track {y xs {width {}}} {
    global track_w via_reach
    if {[llength $xs] == 0} {return}
    if {$width eq ""} {set width $track_w}
    set xs [lsort -real $xs]
    hline metal2 $y [expr {[lindex $xs 0] - $via_reach}] [expr {[lindex $xs end] + $via_reach}] $width
    foreach x $xs {via1 $x $y}
}

# Draw a met3 run at height y through via2 stacks at the listed columns
proc cross {y xs} {
    if {[llength $xs] < 2} {return}
    set xs [lsort -real $xs]
    hline metal3 $y [expr {[lindex $xs 0] - 0.165}] [expr {[lindex $xs end] + 0.165}] 0.30
    foreach x $xs {via2 $x $y}
}

# Draw a met1 column between two heights. Each band {upper lower} that lies
# inside is hopped in met2, with a via1 at both of its heights.
proc column {x ya yb bands} {
    global line_w via_reach
    set top [expr {max($ya, $yb)}]
    set bottom [expr {min($ya, $yb)}]
    set cursor $top
    foreach band [lsort -real -decreasing -index 0 $bands] {
        lassign $band upper lower
        if {$upper > $cursor || $lower < $bottom} {continue}
        vline metal1 $x $upper $cursor $line_w
        vline metal2 $x [expr {$lower - $via_reach}] [expr {$upper + $via_reach}] $line_w
        via1 $x $upper
        via1 $x $lower
        set cursor $lower
    }
    vline metal1 $x $bottom $cursor $line_w
}

# Draw a met1 column through a list of via heights
proc drop {x ys bands} {
    if {[llength $ys] == 0} {return}
    set all [lsort -real $ys]
    column $x [lindex $all 0] [lindex $all end] $bands
    foreach y $ys {via1 $x $y}
}

# ---- Tap rings ----

# Draw a closed tap ring on the centre lines x0 x1 y0 y1. The contact strips
# stop ring_contact_inset short of each corner.
proc tap_ring {diff contact x0 y0 x1 y1} {
    global tap_w ring_m1_w ring_contact_inset
    set half [expr {$tap_w / 2.0}]
    set strip_w [kit_rule contact_size]
    set strip_half [expr {$strip_w / 2.0}]
    set via_w [kit_rule via_size]
    set sides [list [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] \
        [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side xa ya xb yb
        set horizontal [expr {$ya == $yb}]
        if {$horizontal} {
            hline $diff $ya [expr {$xa - $half}] [expr {$xb + $half}] $tap_w
            hline locali $ya [expr {$xa - $strip_half}] [expr {$xb + $strip_half}] $strip_w
            hline $contact $ya [expr {$xa + $ring_contact_inset}] [expr {$xb - $ring_contact_inset}] $strip_w
            hline mcon $ya [expr {$xa + $ring_contact_inset}] [expr {$xb - $ring_contact_inset}] $via_w
            hline metal1 $ya [expr {$xa - $ring_m1_w / 2.0}] [expr {$xb + $ring_m1_w / 2.0}] $ring_m1_w
        } else {
            vline $diff $xa [expr {$ya - $half}] [expr {$yb + $half}] $tap_w
            vline locali $xa [expr {$ya - $strip_half}] [expr {$yb + $strip_half}] $strip_w
            vline $contact $xa [expr {$ya + $ring_contact_inset}] [expr {$yb - $ring_contact_inset}] $strip_w
            vline mcon $xa [expr {$ya + $ring_contact_inset}] [expr {$yb - $ring_contact_inset}] $via_w
            vline metal1 $xa [expr {$ya - $ring_m1_w / 2.0}] [expr {$yb + $ring_m1_w / 2.0}] $ring_m1_w
        }
    }
}

# ---- Placement ----

# Centre the selected instance on (x, y)
proc centre_selection {x y flip} {
    set bbox [select bbox]
    set dx [expr {[internal $x] - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set dy [expr {[internal $y] - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    if {$flip} {sideways}
}

# Stage each new instance apart, because Magic refuses to place a copy on itself
set stage 0
proc stage_box {} {
    global stage
    incr stage
    set x [expr {$stage * 40000}]
    box values $x 0 $x 0
}
