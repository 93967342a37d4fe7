#!/usr/bin/env tclsh
# The layout structure check (compiler/tiler/structure.tcl) must fail on a layout that lost an
# edge dummy or one side of a guard ring, and pass on the original (.mag and .gds).
#   tclsh tests/test_structure.tcl ?N L?     (default 4 1; builds the tile if missing)
# Copies the tiled top + lane .mag into build/structtest/<case>/, edits the copy with Magic
# (delete instance XDR / erase the left bar of the p-tap ring), runs the check on each.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign [expr {[llength $argv] ? $argv : {4 1}}] n l
set cell tst_tx_s${n}_l$l; set lane tst_lane_s$n
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set src build/tile/$cell
if {![file exists $src/$cell.mag] || ![file exists build/views/$cell/gds/$cell.gds]} {
    exec tclsh compiler/tiler/build.tcl $n $l -steps tile >@stdout 2>@stderr
}
set fails 0
proc check {what file want pattern} {
    global cell fails
    set rc [catch {exec tclsh compiler/tiler/structure.tcl $file $cell 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set ok [expr {$code == $want && [regexp -- $pattern $out]}]
    puts [format "%-5s %-40s exit %s (want %s)" [expr {$ok ? "ok" : "FAIL"}] $what $code $want]
    foreach line [split $out \n] { puts "      $line" }
    if {!$ok} { incr fails }
}
proc magic {dir script} {
    set fh [open $dir/edit.tcl w]; puts $fh "cd [list $dir]\n$script\nquit -noprompt"; close $fh
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $dir/edit.tcl </dev/null 2>@1} txt
    set fh [open $dir/edit.log w]; puts $fh $txt; close $fh
}
set base build/structtest/$cell
file delete -force $base
foreach c {orig nodummy noring} {
    file mkdir $base/$c
    foreach f [list $cell $lane] { file copy $src/$f.mag $base/$c/ }
}
# leftmost p-tap diffusion of the lane cell (internal units) -> the ring's left bar
set fh [open $src/$lane.mag]; set t [read $fh]; close $fh
regexp {<< psubdiff >>\n(.*?)\n<< } $t -> sec
set x1 1e9; set y1 1e9; set y2 -1e9
foreach {- a b c d} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $sec] {
    set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set y2 [expr {max($y2,$d)}]
}
magic $base/nodummy "load $lane -silent\nselect cell XDR\ndelete\nsave $lane"
magic $base/noring "load $lane -silent\n::magic::box values [expr {$x1-10}]i [expr {$y1-10}]i [expr {$x1+100}]i [expr {$y2+10}]i\nerase psd\nerase psc\nsave $lane"

check "original (.mag)"             $base/orig/$cell.mag 0 {: PASS}
check "original (.gds view)"        build/views/$cell/gds/$cell.gds 0 {: PASS}
check "right edge dummy deleted"    $base/nodummy/$cell.mag 1 {right edge dummy missing}
check "left side of guard ring cut" $base/noring/$cell.mag 1 {guard ring not closed}
if {$fails} { puts "test_structure $cell: FAIL ($fails)"; exit 1 }
puts "test_structure $cell: PASS"
