# Area model cases, sky130 generators

# Read the output path. tests/test_area.py sets AREA_GDS.
if {![info exists ::env(AREA_GDS)]} {
    error "area cases: AREA_GDS must name the GDS to write"
}
drc off
snap internal
box values 0 0 0 0
load area_cases

# Draw each case 200 um right of the one before, with the layout's options.
# Cases 15 to 24, after the resistors, are the low-threshold devices, whose
# pfet is drawn no shorter than 0.35 um.
set mos_cases {
    1 nfet_01v8 1.0 0.5 1
    2 nfet_01v8 1.0 0.5 3
    3 nfet_01v8 1.0 0.15 2
    4 nfet_01v8 1.0 0.15 4
    5 nfet_01v8 1.0 0.25 2
    6 nfet_01v8 1.0 0.26 2
    7 pfet_01v8 1.0 0.5 1
    8 pfet_01v8 1.0 0.5 3
    9 pfet_01v8 1.0 0.15 2
    10 pfet_01v8 1.0 0.15 4
    11 pfet_01v8 1.0 0.25 2
    12 pfet_01v8 1.0 0.26 2
    15 nfet_01v8_lvt 1.0 0.5 1
    16 nfet_01v8_lvt 1.0 0.5 3
    17 nfet_01v8_lvt 1.0 0.15 2
    18 nfet_01v8_lvt 1.0 0.15 4
    19 nfet_01v8_lvt 1.0 0.25 2
    20 nfet_01v8_lvt 1.0 0.26 2
    21 pfet_01v8_lvt 1.0 0.5 1
    22 pfet_01v8_lvt 1.0 0.5 3
    23 pfet_01v8_lvt 1.0 0.35 2
    24 pfet_01v8_lvt 1.0 0.35 4
}
foreach {index device w l nf} $mos_cases {
    box values [expr {$index * 40000}] 0 [expr {$index * 40000}] 0
    if {[string index $device 0] eq "n"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    magic::gencell sky130::sky130_fd_pr__$device case$index w $w l $l nf $nf m 1 \
        guard 0 {*}$contacts full_metal 1 viasrc 100 viadrn 100 viagate 100
    puts "area case $index: $device w $w l $l nf $nf"
}
foreach {index w l} {13 2.85 17.0 14 0.35 2.0} {
    box values [expr {$index * 40000}] 0 [expr {$index * 40000}] 0
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    magic::gencell sky130::$device case$index w $w l $l m 1 nx 1 guard 0
    puts "area case $index: res_high_po w $w l $l"
}

gds write $::env(AREA_GDS)
quit -noprompt
