# Area model cases, sky130 generators

# Read the output path. tests/test_area.py sets AREA_GDS.
if {![info exists ::env(AREA_GDS)]} {
    error "area cases: AREA_GDS must name the GDS to write"
}
drc off
snap internal
box values 0 0 0 0
load area_cases

# Draw each case 200 um right of the one before, with the layout's options
set cases {
    n 1.0 0.5 1
    n 1.0 0.5 3
    n 1.0 0.15 2
    n 1.0 0.15 4
    n 1.0 0.25 2
    n 1.0 0.26 2
    p 1.0 0.5 1
    p 1.0 0.5 3
    p 1.0 0.15 2
    p 1.0 0.15 4
    p 1.0 0.25 2
    p 1.0 0.26 2
}
set index 0
foreach {kind w l nf} $cases {
    incr index
    box values [expr {$index * 40000}] 0 [expr {$index * 40000}] 0
    if {$kind eq "n"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 case$index w $w l $l nf $nf m 1 \
        guard 0 {*}$contacts full_metal 1 viasrc 100 viadrn 100 viagate 100
    puts "area case $index: ${kind}fet w $w l $l nf $nf"
}
foreach {w l} {2.85 17.0 0.35 2.0} {
    incr index
    box values [expr {$index * 40000}] 0 [expr {$index * 40000}] 0
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    magic::gencell sky130::$device case$index w $w l $l m 1 nx 1 guard 0
    puts "area case $index: res_high_po w $w l $l"
}

gds write $::env(AREA_GDS)
quit -noprompt
