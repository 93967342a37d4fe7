#!/usr/bin/env tclsh
# Every view file under build/views/ must be below 50 KB.
#   tclsh tests/test_views.tcl ?DIR?      (default build/views)
# Views: build/views/<cell>/ (netlists, LEF, Verilog, datasheet, rail report, rcx/ lvs/ parts)
# and build/views/lib/. Excluded explicitly (not views, build intermediates / layout data):
# build/views/<cell>/gds/ (GDS stream), hidden temp dirs (.tmp.*). Intermediates of the build
# (raw extractions, .ext, logs) live in build/tile/<cell>/, never here.
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build views]}]
set limit [expr {50*1024}]
set n 0; set big {}; set max 0; set maxf ""
proc walk {d} {
    global n big max maxf limit
    foreach f [lsort [glob -nocomplain -directory $d *]] {
        set t [file tail $f]
        if {[file isdirectory $f]} {
            if {$t eq "gds"} continue
            walk $f; continue
        }
        incr n
        set s [file size $f]
        if {$s > $max} { set max $s; set maxf $f }
        if {$s >= $limit} { lappend big "$f ([format %.1f [expr {$s/1024.0}]] KB)" }
    }
}
if {![file isdirectory $dir]} { puts "test_views: no $dir (make tile / make views)"; exit 1 }
walk $dir
if {!$n} { puts "test_views: no view files under $dir"; exit 1 }
foreach b $big { puts "FAIL >= 50 KB: $b" }
puts [format "test_views: %d files, largest %s (%.1f KB)%s" $n [string range $maxf [string length $root]+1 end] [expr {$max/1024.0}] [expr {[llength $big] ? " -- FAIL" : " -- PASS"}]]
exit [expr {[llength $big] ? 1 : 0}]
