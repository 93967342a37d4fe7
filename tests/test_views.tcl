#!/usr/bin/env tclsh
# Views under build/views/ (or DIR):
#   (1) every view file must be below 50 KB, in every folder below DIR (rcx/, lvs/, lib/ ...),
#       dot-files included;
#   (2) every instance's LEF (<cell>/<cell>.lef) has its input pins D<k> and CKCM at the cell
#       edge (a pin RECT on the SIZE box boundary);
#       and its supply pins VDD/VSS are rects at least 1 um wide (metal3 straps, metal5 stripe
#       ends: a router can drop vias on them; Magic once wrote them as 0.1 um slivers);
#   (3) every instance's rail report (<cell>/rails.txt, first line `rail report <cell> (`)
#       reaches its target: the "worst margin" line is >= the target it prints, no row is
#       flagged "<- BELOW" and no row's margin column is below the target;
#   (4) at least one instance; with -expect, each named instance has its folder and is in the
#       view library (DIR/lib: a MACRO in tst_tx*.lef, a module in tst_tx.v, its top included
#       by tst_tx.spice).
#   tclsh tests/test_views.tcl ?DIR? ?-expect {tst_tx_s4_l1 4_4 ...}?     (default build/views)
#   tclsh tests/test_views.tcl DIR -sizes-only     (1) alone, on a folder that is not a view tree
#                                                  (tests/test_layout_gates.tcl's size cases)
# Views: build/views/<cell>/ (netlists, LEF, Verilog, datasheet, rail report, rcx/ lvs/ parts)
# and build/views/lib/. Excluded explicitly (not views): build/views/<cell>/gds/ (GDS stream)
# and the tiler's temp dirs of a build in progress (DIR/.tmp.<cell>.<pid>/). Intermediates of
# the build (raw extractions, .ext, logs) live in build/tile/<cell>/, never here.
# Exit 0 PASS, 1 FAIL (a missing or empty DIR, no instance, any finding), 2 usage.
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build views]; set expect {}; set sizesonly 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-expect" && $i+1 < [llength $argv]} { set expect [lindex $argv [incr i]]; continue }
    if {$a eq "-sizes-only"} { set sizesonly 1; continue }
    if {[string match -* $a] || $i > 0} { puts stderr "usage: tclsh tests/test_views.tcl ?DIR? ?-expect {CELL|N_L ...}? ?-sizes-only?"; exit 2 }
    set dir [file normalize $a]
}
if {$sizesonly && [llength $expect]} { puts stderr "test_views: error: -sizes-only and -expect exclude each other"; exit 2 }
set expect [lmap c $expect { expr {[regexp {^(\d+)_(\d+)$} $c -> n l] ? "tst_tx_s${n}_l$l" : $c} }]
# the size limit's one home: view_oversize of the tiler (compiler/tiler/build.tcl, library mode)
set ::tst_build_lib 1
source [file join $root compiler tiler build.tcl]
set n 0; set big {}; set max 0; set maxf ""
proc walk {d} {
    global n big max maxf dir
    foreach f [lsort [glob -nocomplain -directory $d * .*]] {
        set t [file tail $f]
        if {$t in {. ..}} continue
        if {[file isdirectory $f]} {
            if {$t eq "gds" || ($d eq $dir && [string match .tmp.* $t])} continue
            walk $f; continue
        }
        incr n
        set s [file size $f]
        if {$s > $max} { set max $s; set maxf $f }
        if {[view_oversize $f]} { lappend big "$f ([format %.1f [expr {$s/1024.0}]] KB, $s bytes)" }
    }
}
if {![file isdirectory $dir]} { puts "test_views: FAIL: no $dir (make tile / make views)"; exit 1 }
walk $dir
if {!$n} { puts "test_views: FAIL: no view files under $dir"; exit 1 }
foreach b $big { puts "FAIL >= 50 KB: $b" }
puts [format "test_views: %d files, largest %s (%.1f KB)%s" $n [string range $maxf [string length $root]+1 end] [expr {$max/1024.0}] [expr {[llength $big] ? " -- FAIL" : " -- PASS"}]]
set fails [llength $big]
if {$sizesonly} { exit [expr {$fails ? 1 : 0}] }

# (2) + (3) per instance
set ninst 0; set cells {}
foreach d [lsort [glob -nocomplain -type d -directory $dir tst_tx_s*_l*]] {
    set cell [file tail $d]
    incr ninst; lappend cells $cell
    set lef $d/$cell.lef
    if {![file exists $lef]} { puts "FAIL $cell: no LEF"; incr fails; continue }
    set t [slurp $lef]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $t -> W H]} { puts "FAIL $cell: LEF has no SIZE"; incr fails; continue }
    set pins [regexp -all -inline {PIN (D\d+|CKCM)\s.*?END \1} $t]
    set names {}
    foreach {blk nm} $pins {
        lappend names $nm
        set edge 0
        foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $blk] {
            if {abs($x1) < 1e-6 || abs($y1) < 1e-6 || abs($x2-$W) < 1e-6 || abs($y2-$H) < 1e-6} { set edge 1 }
        }
        if {!$edge} { puts "FAIL $cell: pin $nm not at the cell edge (SIZE $W x $H)"; incr fails }
    }
    foreach nm {VDD VSS} {
        if {![regexp "PIN $nm\\s.*?END $nm" $t blk]} { puts "FAIL $cell: LEF has no pin $nm"; incr fails; continue }
        set wmin 1e9; set nr 0
        foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $blk] {
            set wmin [expr {min($wmin, $x2-$x1, $y2-$y1)}]; incr nr
        }
        if {!$nr || $wmin < 1.0} { puts "FAIL $cell: pin $nm has [expr {$nr ? "a rect [format %.2f $wmin] um wide" : "no rect"}] (want >= 1 um)"; incr fails } else { lappend names $nm }
    }
    regexp {_l(\d+)$} $cell -> l
    if {"CKCM" ni $names || [llength [lsearch -all -regexp $names {^D\d+$}]] != $l} { puts "FAIL $cell: LEF pins D0..D[expr {$l-1}] CKCM not all found ($names)"; incr fails }
    set rr $d/rails.txt
    if {![file exists $rr]} { puts "FAIL $cell: no rails.txt"; incr fails; continue }
    set r [slurp $rr]
    if {![string match "rail report $cell (*" $r]} { puts "FAIL $cell: rails.txt is not the rail report of $cell (first line '[string range [lindex [split $r \n] 0] 0 39]')"; incr fails; continue }
    if {![regexp {worst margin ([0-9.]+) \(target ([0-9.]+)\)} $r -> wm tg]} { puts "FAIL $cell: rails.txt has no worst-margin line"; incr fails; continue }
    # rows: ... limit_mA margin [<- BELOW]; margin "-" = above 999
    set rows 0; set low {}
    foreach {- row m} [regexp -all -line -inline {^  (.*\S)\s+[0-9.]+\s+([0-9.]+|-)(?:  <- BELOW)?$} $r] {
        incr rows
        if {$m ne "-" && $m < $tg} { lappend low "[string trim [string range $row 0 45]] margin $m" }
    }
    set below [regexp -all -line -inline {^.*<- BELOW$} $r]
    if {!$rows} { puts "FAIL $cell: rails.txt has no rows with a margin"; incr fails }
    foreach b $below { puts "FAIL $cell: rail row flagged below target: [string trim [string range $b 0 45]]"; incr fails }
    foreach b $low { puts "FAIL $cell: rail row $b below target $tg"; incr fails }
    if {$wm < $tg} { puts "FAIL $cell: rail report worst margin $wm below target $tg"; incr fails }
    puts [format "  %-16s pins checked: %s; rails worst margin %s (target %s), %d rows" $cell [join $names ,] $wm $tg $rows]
}
if {!$ninst} { puts "FAIL no instance folder (tst_tx_s<N>_l<L>/) under $dir"; incr fails }
# (4) the expected instances: built, and in the view library
foreach c $expect {
    if {$c ni $cells} { puts "FAIL $c: expected instance not built (no $dir/$c/)"; incr fails; continue }
    set lefs [glob -nocomplain -directory $dir/lib tst_tx*.lef]
    set inlef 0; foreach f $lefs { if {[regexp -line "^MACRO $c\$" [slurp $f]]} { set inlef 1 } }
    if {!$inlef} { puts "FAIL $c: no MACRO $c in $dir/lib/tst_tx*.lef"; incr fails }
    if {![file exists $dir/lib/tst_tx.v] || ![regexp -line "^module $c\\M" [slurp $dir/lib/tst_tx.v]]} { puts "FAIL $c: no module $c in $dir/lib/tst_tx.v"; incr fails }
    if {![file exists $dir/lib/tst_tx.spice] || ![regexp -line "^\\.include $c\\.top\\.spice\$" [slurp $dir/lib/tst_tx.spice]]} { puts "FAIL $c: $dir/lib/tst_tx.spice does not include $c.top.spice"; incr fails }
}
puts "test_views: $ninst instance(s)[expr {[llength $expect] ? ", [llength $expect] expected" : ""} ] -- [expr {$fails ? "FAIL" : "PASS"}]"
exit [expr {$fails ? 1 : 0}]
