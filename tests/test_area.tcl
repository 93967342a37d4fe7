#!/usr/bin/env tclsh
# The area readings of bench/area.tcl held against each other and against planted layouts.
#   tclsh tests/test_area.tcl ?CELL ...?    (default: every instance with a GDS view in build/views/)
# 1. Built instances: Magic's reading of the GDS view (the one the area row judges and the
#    datasheets print) and KLayout's (bench/area_klayout.py) agree (::tst::area::agree: lane
#    count, lane cell width and height, lane pitch, macro width and height, each within one
#    manufacturing grid step of the kit's tech LEF); the macro box is the LEF view's SIZE within a
#    grid step. Both readings are printed.
# 2. The two judges on planted readings: each term one grid step apart passes; a grid step and
#    0.1 nm (the readers' resolution) apart fails, naming that term alone; either reading the
#    larger; a lane count or a pitch that one reading lacks fails.
# 3. Both readers on planted GDS files (tests/cases/area_plant.py, KLayout; build/test_area/):
#    the lane box and macro box as planted; two lanes further apart than their height (the
#    judged area is width x pitch) and closer (width x height), so that taking the smaller of the
#    two fails one of them; three lanes at unequal pitches in both orders (the largest is taken);
#    metal1 past the lane's boundary on the right, and left of and below it (the box is the union:
#    its edges the larger and the smaller of paint and boundary, each way); lane instances listed
#    out of order.
# 4. Input the readers cannot judge, each an error naming why, both tools: GDS missing, empty,
#    cut in half, cut 30 bytes before its end; no lane cell; no top cell; a lane instance too few and too many; and the
#    reader's output stopping before its end, a garbled box, a box printed twice, a garbled
#    instance line (replayed outputs through the reading's parser).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib checks.tcl]
source [file join $root bench area.tcl]
set t00 [clock milliseconds]
set nok 0; set nfail 0
proc check {name ok {detail ""}} {
    global nok nfail
    if {$ok} { incr nok; puts "ok    $name" } else { incr nfail; puts "FAIL  $name[expr {$detail ne "" ? "\n      $detail" : ""}]" }
}
proc near {a b} { expr {abs($a - $b) < 2e-4} }
set grid [::tst::chk::mfg_grid]
proc fmtA {A} {
    lassign [dict get $A lane] c w h; lassign [dict get $A macro] mw mh
    format "lane %s %.4f x %.4f um, pitch %s, lane %.6f mm2, macro %.4f x %.4f um" $c $w $h \
        [expr {[dict get $A pitch] eq "" ? "-" : [format %.4f [dict get $A pitch]]}] [dict get $A lane_mm2] $mw $mh
}

# --- 1. built instances --------------------------------------------------------------------------
set cells $argv
if {![llength $cells]} {
    foreach d [lsort [glob -nocomplain -type d [file join $root build views tst_tx_s*_l*]]] {
        if {[file exists $d/gds/[file tail $d].gds]} { lappend cells [file tail $d] }
    }
}
if {![llength $cells]} { check "built instances: at least one GDS view under build/views/ (make tile)" 0 }
foreach c $cells {
    if {[catch {::tst::area::read $c -tool magic} A]} { check "$c: Magic reading" 0 $A; continue }
    if {[catch {::tst::area::read $c -tool klayout} B]} { check "$c: KLayout reading" 0 $B; continue }
    puts "      $c Magic:   [fmtA $A]\n      $c KLayout: [fmtA $B]"
    set d [::tst::area::agree $A $B $grid]
    check "$c: Magic and KLayout readings agree within one grid step ($grid um)" [expr {$d eq ""}] $d
    if {[catch {::tst::chk::lef_size [file join $root build views $c $c.lef] $c} wh]} { check "$c: LEF SIZE" 0 $wh; continue }
    set d [::tst::area::lef_agree $A $wh $grid]
    check "$c: the macro box read from the GDS is the LEF SIZE ([join $wh { x }] um) within a grid step" [expr {$d eq ""}] $d
}

# --- 2. the judges on planted readings -----------------------------------------------------------
set A0 [dict create tool magic gds - lanes 4 lane {tst_lane_s4 361.1 56.8} pitch 57.12 lane_mm2 0 macro {379.5 289.52} macro_mm2 0]
proc setterm {A t v} {
    switch -- $t {
        "lane width" { set l [dict get $A lane]; lset l 1 $v; dict set A lane $l }
        "lane height" { set l [dict get $A lane]; lset l 2 $v; dict set A lane $l }
        "lane pitch" { dict set A pitch $v }
        "macro width" { set m [dict get $A macro]; lset m 0 $v; dict set A macro $m }
        "macro height" { set m [dict get $A macro]; lset m 1 $v; dict set A macro $m }
    }
    return $A
}
proc getterm {A t} {
    switch -- $t {
        "lane width" { lindex [dict get $A lane] 1 } "lane height" { lindex [dict get $A lane] 2 }
        "lane pitch" { dict get $A pitch } "macro width" { lindex [dict get $A macro] 0 } "macro height" { lindex [dict get $A macro] 1 }
    }
}
set terms {"lane width" "lane height" "lane pitch" "macro width" "macro height"}
foreach t $terms {
    foreach s {1 -1} {
        set v [getterm $A0 $t]
        set in [setterm $A0 $t [expr {$v + $s*$grid}]]
        set out [setterm $A0 $t [expr {$v + $s*($grid + 1e-4)}]]
        foreach {o X Y} [list "first" $A0 $in "second" $in $A0] {
            check "agree: $t one grid step [expr {$s > 0 ? "larger" : "smaller"}] ($o reading): PASS" [expr {[::tst::area::agree $X $Y $grid] eq ""}] [::tst::area::agree $X $Y $grid]
        }
        foreach {o X Y} [list "first" $A0 $out "second" $out $A0] {
            set d [::tst::area::agree $X $Y $grid]
            check "agree: $t a grid step and 0.1 nm [expr {$s > 0 ? "larger" : "smaller"}] ($o reading): FAIL naming $t alone" \
                [expr {[string match "$t *" $d] && [llength [split $d ";"]] == 1}] "got '$d'"
        }
    }
}
set d [::tst::area::agree $A0 [dict replace $A0 lanes 3] $grid]
check "agree: lane counts 4 / 3: FAIL" [string match "lanes 4 / 3*" $d] "got '$d'"
set d [::tst::area::agree [dict replace $A0 pitch ""] $A0 $grid]
check "agree: one reading without a pitch: FAIL" [string match "lane pitch*" $d] "got '$d'"
foreach k {0 1} t {width height} {
    foreach s {1 -1} {
        set wh [dict get $A0 macro]
        set in $wh; lset in $k [expr {[lindex $wh $k] + $s*$grid}]
        set out $wh; lset out $k [expr {[lindex $wh $k] + $s*($grid + 1e-4)}]
        check "lef_agree: LEF $t one grid step [expr {$s > 0 ? "larger" : "smaller"}]: PASS" [expr {[::tst::area::lef_agree $A0 $in $grid] eq ""}]
        set d [::tst::area::lef_agree $A0 $out $grid]
        check "lef_agree: LEF $t a grid step and 0.1 nm [expr {$s > 0 ? "larger" : "smaller"}]: FAIL naming $t alone" \
            [expr {[string match "*$t*" $d] && [llength [split $d ";"]] == 1}] "got '$d'"
    }
}

# --- 3. the readers on planted GDS -------------------------------------------------------------
set pd [file join $root build test_area]
file delete -force $pd; file mkdir $pd
# plant name top lane-W lane-H ys ?extra -rd args? -> the file
proc plant {name top lw lh ys args} {
    global root pd
    set f [file join $pd $name.gds]
    set rd {}
    foreach {k v} [list out $f top $top lane tst_lane_s4 lw $lw lh $lh ys $ys {*}$args] { lappend rd -rd $k=$v }
    if {[catch {exec klayout -b -r [file join $root tests cases area_plant.py] {*}$rd 2>@1} out] || ![file exists $f]} { error "plant $name: $out" }
    return $f
}
# name top lw lh ys extra  | want: lane-W lane-H pitch lane_mm2 macro-W macro-H
set plants {
    one      tst_tx_s4_l1 400.4 50.0 {2.0}            {mw 410 mh 60}   {400.4 50.0 {} 0.0200200 410 60}
    farther  tst_tx_s4_l2 400.4 50.0 {2.0 53.5}       {mw 410 mh 110}  {400.4 50.0 51.5 0.0206206 410 110}
    closer   tst_tx_s4_l2 400.4 50.0 {2.0 50.5}       {mw 410 mh 110}  {400.4 50.0 48.5 0.0200200 410 110}
    uneven12 tst_tx_s4_l3 300.0 50.0 {2.0 51.0 103.0} {mw 310 mh 160}  {300.0 50.0 52.0 0.0156000 310 160}
    uneven21 tst_tx_s4_l3 300.0 50.0 {2.0 54.0 103.0} {mw 310 mh 160}  {300.0 50.0 52.0 0.0156000 310 160}
    unsorted tst_tx_s4_l2 300.0 50.0 {53.0 2.0}       {mw 310 mh 110}  {300.0 50.0 51.0 0.0153000 310 110}
    overhang tst_tx_s4_l1 300.0 50.0 {2.0}            {over 0.5 mw 310 mh 60} {300.5 50.0 {} 0.0150250 310 60}
    underhang tst_tx_s4_l1 300.0 50.0 {2.0}           {under 0.5 mw 310 mh 60} {300.5 50.5 {} 0.01517525 310 60}
}
set what {
    one "one lane, box 400.4 x 50 um" farther "two lanes 51.5 um apart, farther than their 50 um height (judged: width x pitch)"
    closer "two lanes 48.5 um apart, closer than their 50 um height (judged: width x height)"
    uneven12 "three lanes at pitches 49 and 52 um (the larger last)" uneven21 "three lanes at pitches 52 and 49 um (the larger first)"
    unsorted "two lanes placed top first" overhang "metal1 0.5 um past the lane's right boundary edge (the box is the union: the larger right edge)"
    underhang "metal1 0.5 um left of and below the lane's boundary (the union: the smaller left and bottom edges)"
}
foreach {name top lw lh ys extra want} $plants {
    set f [plant $name $top $lw $lh $ys {*}$extra]
    lassign $want ww wh wp wa wmw wmh
    foreach tool {magic klayout} {
        if {[catch {::tst::area::read $top -gds $f -tool $tool} A]} { check "$tool reads planted '[dict get $what $name]'" 0 $A; continue }
        lassign [dict get $A lane] - w h; lassign [dict get $A macro] mw mh; set p [dict get $A pitch]
        set ok [expr {[near $w $ww] && [near $h $wh] && ($wp eq "" ? $p eq "" : $p ne "" && [near $p $wp]) && abs([dict get $A lane_mm2] - $wa) < 1e-9 && [near $mw $wmw] && [near $mh $wmh]}]
        check "$tool reads planted '[dict get $what $name]': lane $ww x $wh, pitch [expr {$wp eq "" ? "-" : $wp}], $wa mm2, macro $wmw x $wmh" $ok [fmtA $A]
    }
}

# --- 4. input the readers cannot judge -----------------------------------------------------------
set good [file join $pd one.gds]
set fh [open $good rb]; set gb [read $fh]; close $fh
foreach {n data} [list empty "" half [string range $gb 0 [expr {[string length $gb]/2}]] cut30 [string range $gb 0 end-30]] {
    set fh [open [file join $pd $n.gds] wb]; puts -nonewline $fh $data; close $fh
}
set bad [list \
    missing tst_tx_s4_l1 [file join $pd none.gds] {no GDS view} "GDS missing" \
    empty tst_tx_s4_l1 [file join $pd empty.gds] {cannot read|Unexpected EOF} "GDS empty" \
    half tst_tx_s4_l1 [file join $pd half.gds] {cannot read|Error while reading|Unexpected EOF} "GDS cut in half" \
    cut30 tst_tx_s4_l1 [file join $pd cut30.gds] {cannot read|Error while reading|Unexpected EOF} "GDS cut 30 bytes before its end (both cells begun)" \
    nolane tst_tx_s4_l1 [plant nolane tst_tx_s4_l1 400.4 50.0 {2.0} lane tst_lane_s9] {no cell tst_lane_s4} "no lane cell (tst_lane_s9 instead)" \
    notop tst_tx_s4_l1 [plant notop tst_tx_s4_l2 400.4 50.0 {2.0}] {no cell tst_tx_s4_l1} "no top cell (tst_tx_s4_l2 instead)" \
    fewer tst_tx_s4_l2 [plant fewer tst_tx_s4_l2 400.4 50.0 {2.0}] {1 instance\(s\).*2 lane} "two-lane instance with one lane instance" \
    more tst_tx_s4_l2 [plant more tst_tx_s4_l2 400.4 50.0 {2.0 53.0 104.0}] {3 instance\(s\).*2 lane} "two-lane instance with three lane instances" \
]
foreach {n top f re what} $bad {
    foreach tool {magic klayout} {
        set rc [catch {::tst::area::read $top -gds $f -tool $tool} e]
        check "$tool: $what: an error ([string range $re 0 40])" [expr {$rc == 1 && [regexp -- $re $e]}] "rc $rc: $e"
    }
}
# the parser on replayed reader outputs (the Magic reader replaced by a stub that prints them)
set whole "RESULT lane 0.0000 0.0000 400.4000 50.0000\nRESULT top 0.0000 0.0000 410.0000 60.0000\nRESULT inst 1.0000 2.0000 401.4000 52.0000\nRESULT end"
rename ::tst::area::magic_read ::tst::area::magic_read_real
foreach {n out re} [list \
    control $whole "" \
    noend [string map {"\nRESULT end" ""} $whole] {stopped before its end} \
    garbledbox [string map {"400.4000 50.0000" "400.4000 5O.0000"} $whole] {no box} \
    twice "RESULT lane 0 0 1 1\n$whole" {no box} \
    garbledinst [string map {"RESULT inst 1.0000" "RESULT inst 1.0x00"} $whole] {garbled instance} \
    error "ERROR planted: no cell tst_lane_s4\n$whole" {no cell} \
    readerr "Error while reading cell \"tst_tx_s4_l1\" (byte position 360): Unexpected EOF.\n$whole" {Unexpected EOF} \
] {
    proc ::tst::area::magic_read {f dut lane} [list return $out]
    set rc [catch {::tst::area::read tst_tx_s4_l1 -gds $good -tool magic} e]
    if {$n eq "control"} {
        check "parser: a whole output: read" [expr {$rc == 0 && abs([dict get $e lane_mm2] - 0.02002) < 1e-9}] $e
    } else {
        check "parser: output $n: an error ($re)" [expr {$rc == 1 && [regexp -- $re $e]}] "rc $rc: $e"
    }
}
rename ::tst::area::magic_read {}
rename ::tst::area::magic_read_real ::tst::area::magic_read

puts [format "test_area: %.1f s" [expr {([clock milliseconds]-$t00)/1e3}]]
puts "test_area: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
