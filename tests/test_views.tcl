#!/usr/bin/env tclsh
# Views under build/views/ (or DIR):
#   (1) every view file must be below 50 KB;
#   (2) every instance's LEF (<cell>/<cell>.lef) has its input pins D<k> and CKCM at the cell
#       edge (a pin RECT on the SIZE box boundary);
#       and its supply pins VDD/VSS are metal3 rects at least 1 um wide (a router can drop vias
#       on them; Magic once wrote them as 0.1 um slivers);
#   (3) every instance's rail report (<cell>/rails.txt) reaches its target: the "worst margin"
#       line is >= the target it prints and no row is flagged "<- BELOW".
#   tclsh tests/test_views.tcl ?DIR?      (default build/views)
# Views: build/views/<cell>/ (netlists, LEF, Verilog, datasheet, rail report, rcx/ lvs/ parts)
# and build/views/lib/. Excluded explicitly (not views, build intermediates / layout data):
# build/views/<cell>/gds/ (GDS stream), hidden temp dirs (.tmp.*). Intermediates of the build
# (raw extractions, .ext, logs) live in build/tile/<cell>/, never here.
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build views]}]
# the size limit's one home: view_oversize of the tiler (compiler/tiler/build.tcl, library mode)
set ::tst_build_lib 1
source [file join $root compiler tiler build.tcl]
set n 0; set big {}; set max 0; set maxf ""
proc walk {d} {
    global n big max maxf
    foreach f [lsort [glob -nocomplain -directory $d *]] {
        set t [file tail $f]
        if {[file isdirectory $f]} {
            if {$t eq "gds"} continue
            walk $f; continue
        }
        incr n
        set s [file size $f]
        if {$s > $max} { set max $s; set maxf $f }
        if {[view_oversize $f]} { lappend big "$f ([format %.1f [expr {$s/1024.0}]] KB, $s bytes)" }
    }
}
if {![file isdirectory $dir]} { puts "test_views: no $dir (make tile / make views)"; exit 1 }
walk $dir
if {!$n} { puts "test_views: no view files under $dir"; exit 1 }
foreach b $big { puts "FAIL >= 50 KB: $b" }
puts [format "test_views: %d files, largest %s (%.1f KB)%s" $n [string range $maxf [string length $root]+1 end] [expr {$max/1024.0}] [expr {[llength $big] ? " -- FAIL" : " -- PASS"}]]
set fails [llength $big]

# (2) + (3) per instance
set ninst 0
foreach d [lsort [glob -nocomplain -type d -directory $dir tst_tx_s*_l*]] {
    set cell [file tail $d]
    incr ninst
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
    if {![regexp {worst margin ([0-9.]+) \(target ([0-9.]+)\)} $r -> wm tg]} { puts "FAIL $cell: rails.txt has no worst-margin line"; incr fails; continue }
    set below [regexp -all -line {<- BELOW} $r]
    if {$wm < $tg || $below} { puts "FAIL $cell: rail report worst margin $wm (target $tg), $below row(s) below target"; incr fails }
    puts [format "  %-16s pins checked: %s; rails worst margin %s (target %s)" $cell [join $names ,] $wm $tg]
}
puts "test_views: $ninst instance(s) -- [expr {$fails ? "FAIL" : "PASS"}]"
exit [expr {$fails ? 1 : 0}]
