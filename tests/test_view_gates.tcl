#!/usr/bin/env tclsh
# The view gate (tests/test_views.tcl: 50 KB per view file, LEF pins, rail report EM margin,
# instances present) must fail on planted view folders, for each case's reason, and pass on the
# unplanted copy and on the cases just inside its limits. Planted on copies of one built
# instance's views (gds/ left out) under build/test_view_gates/<case>/<cell>/, beside a small
# library lib/ made for the copy (tst_tx.lef = the cell's LEF, tst_tx.v = its model,
# tst_tx.spice including <cell>.top.spice: what test_views reads of build/views/lib/).
#   tclsh tests/test_view_gates.tcl ?N L?        (default 4 1; builds the tile if missing)
# Cases (exit 1 and the FAIL lines the case allows, or PASS):
#   control          the copy, -expect the cell                                   PASS
#   nodir / empty    DIR missing / empty                                          no DIR / no view files
#   noinst           only lib/ under DIR                                          no instance folder
#   expect           -expect the cell and tst_tx_s<N>_l<L+1>                      that one not built
#   nolib            lib/tst_tx.lef without the cell's MACRO                      no MACRO
#   rcx 51200        a file in <cell>/rcx/ padded to 51,200 bytes (the limit)     >= 50 KB naming it
#   rcx 51199        the same file at 51,199 bytes                                PASS
#   -sizes-only      rcx 51200 / only lib/ with the size check alone              >= 50 KB / PASS
#   lib 51200        lib/tst_tx.v padded to 51,200 bytes                          >= 50 KB naming it
#   view 51200       <cell>.rcx.spice padded to 51,200 bytes                      >= 50 KB naming it
#   dotfile          <cell>/.notes of 51,200 bytes                                >= 50 KB naming it
#   dotdir           <cell>/.cache/x of 51,200 bytes                              >= 50 KB naming it
#   excluded         <cell>/gds/big.gds and DIR/.tmp.<cell>.1/x (a build in progress) of 51,200 bytes  PASS
#   below            one rail row's margin a step (0.01) under the target, flagged "<- BELOW" (as
#                    the tiler writes it)                                         flagged + margin below
#   below-number     the same margin without the flag                             margin below
#   below-flag       the flag on a row whose margin is unchanged                  flagged
#   at-target        one row's margin and the worst margin equal to the target    PASS
#   worst            the worst-margin line a step (0.01) under the target         worst margin below
#   noworst          rails.txt without its worst-margin line (last line)          no worst-margin line
#   norails / emptyrails   rails.txt missing / empty                              no rails.txt / not the rail report
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign [expr {[llength $argv] ? $argv : {4 1}}] n l
if {![string is integer -strict $n] || ![string is integer -strict $l] || [llength $argv] ni {0 2}} { puts stderr "usage: tclsh tests/test_view_gates.tcl ?N L?"; exit 2 }
set cell tst_tx_s${n}_l$l
set src build/views/$cell
if {![file exists $src/rails.txt]} { exec tclsh compiler/tiler/build.tcl $n $l -steps tile >@stdout 2>@stderr }
source layout/lib/checks.tcl
namespace import ::tst::chk::slurp ::tst::chk::spit
set t00 [clock milliseconds]
set base build/test_view_gates
file delete -force $base; file mkdir $base
set fails 0
# a fresh copy of the instance's views (no gds/) and its small library under base/<case>/
proc fresh {c} {
    global base src cell
    set d $base/$c; file mkdir $d/$cell $d/lib
    foreach f [glob -directory $src *] { if {[file tail $f] ne "gds"} { file copy $f $d/$cell/ } }
    file copy $src/$cell.lef $d/lib/tst_tx.lef
    file copy $src/$cell.v $d/lib/tst_tx.v
    spit $d/lib/tst_tx.spice "* view library (test copy)\n.include $cell.top.spice\n"
    return $d
}
# file f padded with comment lines to exactly `size` bytes
proc pad {f size} {
    set t [slurp $f]
    if {[string length $t] > $size} { error "pad: $f is already [string length $t] bytes" }
    while {[string length $t] < $size} { append t [string range "* padding [string repeat x 70]\n" 0 [expr {$size - [string length $t] - 1}]] }
    spit $f $t
}
# run the gate on DIR: exit WANT, output matching PATTERN, every FAIL line matching ONLY
proc gate {what dir want pattern {only ""} {extra {}}} {
    global fails
    set rc [catch {exec tclsh tests/test_views.tcl $dir {*}$extra 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $out {} out
    set why {}
    if {$code != $want} { lappend why "exit $code" }
    if {![regexp -- $pattern $out]} { lappend why "no '$pattern'" }
    if {$only ne ""} { foreach f [regexp -all -line -inline {^FAIL .*$} $out] { if {![regexp -- $only $f]} { lappend why "unexpected: $f" } } }
    set ok [expr {![llength $why]}]
    puts [format "%-5s %-58s exit %s (want %s)%s" [expr {$ok ? "ok" : "FAIL"}] $what $code $want [expr {$ok ? "" : " -- [join $why {; }]"}]]
    foreach line [split $out \n] { if {[string match FAIL* $line] || [string match test_views:* $line]} { puts "      $line" } }
    if {!$ok} { incr fails }
}
# the rail report: its target, the first row with a margin (line index, margin)
set rails [slurp $src/rails.txt]
if {![regexp {worst margin ([0-9.]+) \(target ([0-9.]+)\)} $rails -> wm tg]} { puts "FAIL  $src/rails.txt has no worst-margin line"; exit 1 }
set rl [split [string trimright $rails \n] \n]
set ri [lsearch -regexp $rl {^  .*\S\s+[0-9.]+\s+[0-9.]+$}]
set step [format %.2f [expr {$tg - 0.01}]]
proc rowset {m {flag ""}} {
    global rl ri
    set r $rl; lset r $ri "[regsub {\S+$} [lindex $rl $ri] $m]$flag"
    join $r \n
}
set rcxf [lindex [lsort [glob -directory $src/rcx *.spice]] 0]
set rcxn [file tail $rcxf]

set d [fresh control]
gate "control" $d 0 "1 instance\\(s\\), 1 expected -- PASS" "" [list -expect $cell]
gate "DIR missing" $base/nodir 1 {test_views: FAIL: no .*/nodir}
file mkdir $base/empty
gate "DIR empty" $base/empty 1 {test_views: FAIL: no view files}
set d [fresh noinst]; file delete -force $d/$cell
gate "only lib/, no instance" $d 1 {FAIL no instance folder} {^FAIL no instance folder}
set other tst_tx_s${n}_l[expr {$l+1}]
gate "-expect an instance not built ($other)" [fresh expect] 1 "FAIL $other: expected instance not built" "^FAIL $other: expected instance not built" [list -expect "$cell ${n}_[expr {$l+1}]"]
set d [fresh nolib]; spit $d/lib/tst_tx.lef [regsub -all -line "^(MACRO|END) $cell\$" [slurp $d/lib/tst_tx.lef] "\\1 other"]
gate "lib/tst_tx.lef without MACRO $cell" $d 1 "FAIL $cell: no MACRO $cell" "^FAIL $cell: no MACRO" [list -expect $cell]
set d [fresh rcx51200]; pad $d/$cell/rcx/$rcxn 51200
gate "rcx/$rcxn at 51,200 bytes" $d 1 "FAIL >= 50 KB: .*/$cell/rcx/$rcxn .*51200 bytes" "^FAIL >= 50 KB: .*/rcx/$rcxn "
set d [fresh rcx51199]; pad $d/$cell/rcx/$rcxn 51199
gate "inside: rcx/$rcxn at 51,199 bytes" $d 0 {instance\(s\) -- PASS}
gate "-sizes-only: rcx/$rcxn at 51,200 bytes" $base/rcx51200 1 "FAIL >= 50 KB: .*/rcx/$rcxn " "^FAIL >= 50 KB: .*/rcx/$rcxn " -sizes-only
gate "inside, -sizes-only: only lib/ (no instance checks)" $base/noinst 0 {-- PASS} "" -sizes-only
set d [fresh lib51200]; pad $d/lib/tst_tx.v 51200
gate "lib/tst_tx.v at 51,200 bytes" $d 1 "FAIL >= 50 KB: .*/lib/tst_tx.v .*51200 bytes" "^FAIL >= 50 KB: .*/lib/tst_tx.v "
set d [fresh view51200]; pad $d/$cell/$cell.rcx.spice 51200
gate "$cell.rcx.spice at 51,200 bytes" $d 1 "FAIL >= 50 KB: .*/$cell/$cell.rcx.spice .*51200 bytes" "^FAIL >= 50 KB: .*/$cell.rcx.spice "
set d [fresh dotfile]; spit $d/$cell/.notes ""; pad $d/$cell/.notes 51200
gate "dot-file $cell/.notes at 51,200 bytes" $d 1 "FAIL >= 50 KB: .*/$cell/.notes " "^FAIL >= 50 KB: .*/.notes "
set d [fresh dotdir]; file mkdir $d/$cell/.cache; spit $d/$cell/.cache/x ""; pad $d/$cell/.cache/x 51200
gate "file in a dot-dir $cell/.cache/x at 51,200 bytes" $d 1 "FAIL >= 50 KB: .*/$cell/.cache/x " "^FAIL >= 50 KB: .*/.cache/x "
set d [fresh excluded]; file mkdir $d/$cell/gds $d/.tmp.$cell.1
foreach f [list $d/$cell/gds/big.gds $d/.tmp.$cell.1/x] { spit $f ""; pad $f 51200 }
gate "excluded: gds/big.gds, .tmp.$cell.1/x at 51,200 bytes" $d 0 {instance\(s\) -- PASS}
set d [fresh below]; spit $d/$cell/rails.txt [rowset $step "  <- BELOW"]\n
gate "rail row margin $step (target $tg), flagged <- BELOW" $d 1 "FAIL $cell: rail row flagged below target.*\nFAIL $cell: rail row .* margin $step below target $tg" "^FAIL $cell: rail row (flagged below target|.* margin $step below target $tg)"
set d [fresh belownum]; spit $d/$cell/rails.txt [rowset $step]\n
gate "rail row margin $step (target $tg), no flag" $d 1 "FAIL $cell: rail row .* margin $step below target $tg" "^FAIL $cell: rail row .* margin $step below target $tg\$"
set d [fresh belowflag]; spit $d/$cell/rails.txt "[join [lreplace $rl $ri $ri "[lindex $rl $ri]  <- BELOW"] \n]\n"
gate "rail row flagged <- BELOW, margin unchanged" $d 1 "FAIL $cell: rail row flagged below target" "^FAIL $cell: rail row flagged below target"
set d [fresh attarget]; set r [split [rowset $tg] \n]
set wl [lsearch -regexp $r {worst margin}]; lset r $wl [regsub {worst margin [0-9.]+} [lindex $r $wl] "worst margin $tg"]
spit $d/$cell/rails.txt [join $r \n]\n
gate "inside: a row's margin and the worst margin = target $tg" $d 0 {instance\(s\) -- PASS}
set d [fresh worst]; spit $d/$cell/rails.txt [regsub {worst margin [0-9.]+} $rails "worst margin $step"]
gate "worst margin $step (target $tg)" $d 1 "FAIL $cell: rail report worst margin $step below target $tg" "^FAIL $cell: rail report worst margin $step below target $tg\$"
set d [fresh noworst]; spit $d/$cell/rails.txt [join [lrange $rl 0 end-1] \n]\n
gate "rails.txt without its worst-margin line" $d 1 "FAIL $cell: rails.txt has no worst-margin line" "^FAIL $cell: rails.txt has no worst-margin line\$"
set d [fresh norails]; file delete $d/$cell/rails.txt
gate "rails.txt missing" $d 1 "FAIL $cell: no rails.txt" "^FAIL $cell: no rails.txt\$"
set d [fresh emptyrails]; spit $d/$cell/rails.txt ""
gate "rails.txt empty" $d 1 "FAIL $cell: rails.txt is not the rail report of $cell" "^FAIL $cell: rails.txt is not the rail report"
set dt [format %.1f [expr {([clock milliseconds]-$t00)/1e3}]]
if {$fails} { puts "test_view_gates $cell: FAIL ($fails; $dt s)"; exit 1 }
puts "test_view_gates $cell: PASS ($dt s)"
