#!/usr/bin/env tclsh
# Bad input to the compiler gets one clear error line and a non-zero exit.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set pass 0; set fail 0
proc check {name cond {detail ""}} {
    if {$cond} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
# Run the compiler CLI; returns {rc output}.
proc cli {envmod args} {
    set cmd [list env {*}$envmod tclsh [file join $::root compiler tst.tcl] {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}
foreach {n l why} {1 1 "SLICES=1" 17 1 "SLICES=17" abc 1 "non-integer" 4 0 "LANES=0" 4 5 "LANES=5" 4 x "LANES non-integer" 2.5 1 "fraction"} {
    lassign [cli {} check-args $n $l] rc out
    check "reject $why" [expr {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match "tst: error:*" $out]}] $out
}
foreach {n l} {2 1 16 1 4 4 8 2} {
    lassign [cli {} check-args $n $l] rc out
    check "accept $n $l" [expr {$rc == 0}] $out
}
# --- missing kit: PDK=nokit, PDK_ROOT unset, empty, a missing folder, a folder without its files ----
# Each entry point (compiler/tst.tcl, compiler/tiler/build.tcl, layout/leafcheck.tcl, bench/run.tcl,
# bench/sweep.tcl, bench/signoff.tcl, make via check-args / deps / layout) gives one error line
# (make's own "make: *** ... Error" report aside), a non-zero exit and writes nothing: the view
# and run folders are compared before and after, and `git status --porcelain` of the tree. The
# matrix runs in a copy of the checkout's files (build/test_compiler/tree, its own git repository,
# one commit): a regression that writes or deletes files (leafcheck, Magic without the kit's
# device generators, once deleted committed mag/ files) does it there.
set tree [file join $root build test_compiler tree]
file delete -force [file dirname $tree]
foreach f [split [exec git -C $root ls-files --cached --others --exclude-standard] \n] {
    if {![file isfile [file join $root $f]]} continue
    file mkdir [file dirname [file join $tree $f]]
    file copy [file join $root $f] [file join $tree $f]
}
set git [list git -C $tree -c user.name=test_compiler -c user.email=test_compiler@localhost -c commit.gpgsign=false]
exec {*}$git init -q
exec {*}$git add -A
exec {*}$git commit -q --no-verify -m tree
set views {xschem build/views build/tile build/net build/char spec mag cace build/leaf build/sim build/results build/cace build/reports}
proc snap {} {
    set s [list [list git [exec git -C $::tree status --porcelain --untracked-files=all]]]
    foreach d $::views {
        set p [file join $::tree $d]
        if {![file exists $p]} { lappend s "$d absent"; continue }
        foreach f [split [exec find $p -type f] \n] {
            if {$f eq ""} continue
            file stat $f st
            lappend s [list [string range $f [string length $::tree]+1 end] $st(size) $st(mtime)]
        }
    }
    return [lsort $s]
}
# one project error line: make's own failure report left out
proc oneline {out} {
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^make(\[\d+\])?: \*\*\*}]
    expr {[llength $lines] == 1 ? [lindex $lines 0] : ""}
}
proc run {envmod args} {
    set rc [catch {exec env {*}$envmod {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}
set make [list [auto_execok make] -s --no-print-directory -C $tree]
set tst [list tclsh [file join $tree compiler tst.tcl]]
set tiler [list tclsh [file join $tree compiler tiler build.tcl]]
set leaf [list tclsh [file join $tree layout leafcheck.tcl]]
set bench [file join $tree bench]
set nokit [file join $root build test_compiler nokit_root]
# a kit folder without its files (libs.tech empty)
set emptykit [file join $root build test_compiler empty_root]
file mkdir [file join $emptykit sky130A libs.tech]
# {env} {what the line must name}
set kits [list {PDK=nokit} "*nokit*" {-u PDK_ROOT} "*PDK_ROOT is not set*" {PDK_ROOT=} "*PDK_ROOT is not set*" \
    [list PDK_ROOT=$nokit] "*$nokit*" [list PDK_ROOT=$emptykit] "*$emptykit*"]
set cmds [list "tst.tcl check-args" [concat $tst check-args 4 1] "tst.tcl check-kit" [concat $tst check-kit] \
    "tst.tcl schematics" [concat $tst schematics 4 1] "tst.tcl oppoint" [concat $tst oppoint] \
    "build.tcl" [concat $tiler 4 1] "make check-args" [concat $make check-args] "make deps" [concat $make deps] \
    "make netlist" [concat $make netlist] "make tile" [concat $make tile] \
    "leafcheck.tcl" [concat $leaf -only tst_term] "leafcheck.tcl -drawonly 1" [concat $leaf -drawonly 1 -only tst_term] \
    "make layout" [concat $make layout] \
    "run.tcl" [list tclsh [file join $bench run.tcl] tran tst_tx_s4_l1 tt 27 1.8] \
    "sweep.tcl" [list tclsh [file join $bench sweep.tcl] -dut tst_tx_s4_l1 -form short -benches tran@typ] \
    "signoff.tcl" [list tclsh [file join $bench signoff.tcl] -form typ -duts tst_tx_s4_l1 -benches tran -mc 0 -rebuild never] \
    "cace_run.tcl" [list tclsh [file join $bench cace_run.tcl] -dut tst_tx_s4_l1 -form typ] \
    "signoff_fill.tcl" [list tclsh [file join $bench signoff_fill.tcl] tst_tx_s4_l1] \
    "cace/gen.tcl" [list tclsh [file join [file dirname $bench] cace gen.tcl] tst_tx_s4_l1 -form long]]
foreach {e want} $kits {
    foreach {name cmd} $cmds {
        # make's default kit root (PDK_ROOT ?= /opt/pdk) applies when PDK_ROOT is unset
        if {$e eq "-u PDK_ROOT" && [string match make* $name]} continue
        set before [snap]
        lassign [run $e {*}$cmd] rc out
        set after [snap]
        set line [oneline $out]
        set changed [lmap x [concat $before $after] { expr {$x in $before && $x in $after ? [continue] : $x} }]
        check "missing kit ($e) $name: one error line naming it, exit != 0, nothing written" \
            [expr {$rc != 0 && [string match $want $line] && [string match "*error*" $line] && $before eq $after}] \
            "rc $rc, output:\n$out\nchanged: [expr {$before eq $after ? "nothing" : [join $changed \n]}]"
    }
}
# the runner itself: ::tst::ng::batch without the kit raises the kit's error (it once returned 0,
# "ngspice failed ... see ngspice.log", with no log written)
set bd [file join $root build test_compiler batch]
set script "source [list [file join $tree compiler lib ngspice.tcl]]
if {\[catch {::tst::ng::batch [list $bd] t.sp} e\]} { puts \"error: \$e\" } else { puts \"returned \$e\" }"
lassign [run {PDK=nokit} tclsh << $script] rc out
check "missing kit: ::tst::ng::batch raises the kit error, no ngspice.log" \
    [expr {[string match "error: kit not found:*nokit*" $out] && ![file exists [file join $bd ngspice.log]]}] $out
# controls: the same entry points with the kit get past its check (make layout draws every leaf
# cell, slice_common.tcl is shared drawing code and no cell, and the drawn mag/ equal the
# committed ones)
set leafnames [exec tclsh << "source [list [file join $tree compiler lib sizing.tcl]]; source [list [file join $tree compiler cells cells.tcl]]; puts \[::tst::cells::leaf_names\]"]
lassign [run {} {*}$make layout] rc out
set drawn [lmap l [split [string trim $out] \n] { lindex [split $l :] 0 }]
check "with the kit: make layout draws every leaf cell (one line each, exit 0)" \
    [expr {$rc == 0 && [lsort $drawn] eq [lsort $leafnames]}] "rc $rc: $out"
check "with the kit: make layout leaves the tree's git status clean (drawn mag/ = committed)" \
    [expr {[exec git -C $tree status --porcelain --untracked-files=all] eq ""}] [exec git -C $tree status --porcelain]
# a cell script that fails after `begin` (which deletes mag/<cell>.mag): the draw fails, names the
# cell, and leaves mag/ as it was (planted in the tree's copy of the script, then restored)
set ts [file join $tree layout cells tst_term.tcl]
set orig [exec cat $ts]
set fh [open $ts w]
puts $fh [string map [list {    set h [begin tst_term [C grid x]]} "    set h \[begin tst_term \[C grid x\]\]\n    # deliberate test bug (tests/unit/test_compiler.tcl): the draw stops after begin\n    error \"planted draw failure\""] $orig]
close $fh
lassign [run {} {*}$make layout] rc out
set gs [exec git -C $tree status --porcelain --untracked-files=all]
check "planted: a cell script failing after begin: make layout fails naming tst_term, mag/ as it was" \
    [expr {$rc != 0 && [string match "*tst_term: draw: planted draw failure*" $out] && $gs eq " M layout/cells/tst_term.tcl"}] "rc $rc: $out\ngit status: $gs"
exec git -C $tree checkout -q -- layout/cells/tst_term.tcl
lassign [run {} tclsh [file join $bench run.tcl] tran tst_tx_s4_l1 xx 27 1.8] rc out
check "with the kit: run.tcl gets past the kit check (unknown corner)" [expr {$rc != 0 && [string match "*unknown corner*" $out]}] $out
lassign [run {} tclsh [file join $bench sweep.tcl] -dut tst_tx_s4_l1 -form short -benches none@none -tag kitcontrol] rc out
check "with the kit: sweep.tcl gets past the kit check (0 jobs, exit 0)" [expr {$rc == 0 && [string match "*0 jobs, 0 failed*" $out]}] $out
lassign [run {} tclsh [file join $bench signoff.tcl] -form typ -duts {} -benches tran -mc 0 -rebuild never] rc out
check "with the kit: signoff.tcl gets past the kit check (no instance, exit 0)" [expr {$rc == 0 && [string match "*0 stage(s) failed*" $out]}] $out
# planted: the same checks see a written file and a second line
set before [snap]
set f [file join $tree build views .test_compiler_planted]
file mkdir [file dirname $f]; set fh [open $f w]; puts $fh x; close $fh
check "planted: a file written under build/views/ changes the snapshot" [expr {$before ne [snap]}]
file delete $f
set before [snap]
set f [file join $tree layout .test_compiler_planted]
set fh [open $f w]; puts $fh x; close $fh
check "planted: a file written outside the view folders changes the snapshot (git status)" [expr {$before ne [snap]}]
file delete $f
check "planted: two error lines are not one" [expr {[oneline "tst: error: a\ntst: error: b"] eq ""}]
check "planted: make's own report is not counted" [expr {[oneline "tst: error: a\nmake: *** \[Makefile:1: x\] Error 2"] eq "tst: error: a"}]
# the same request limits through build.tcl and make (::tst::op::limits, each side just past)
foreach {n l why} {1 1 "SLICES=1" 17 1 "SLICES=17" 4 0 "LANES=0" 4 5 "LANES=5"} {
    foreach {name cmd} [list build.tcl [concat $tiler $n $l] "make check-args" [concat $make check-args SLICES=$n LANES=$l]] {
        set before [snap]
        lassign [run {} {*}$cmd] rc out
        set line [oneline $out]
        check "reject $why ($name)" [expr {$rc != 0 && [string match "tst: error:*out of range*" $line] && $before eq [snap]}] $out
    }
}
lassign [cli {} frobnicate] rc out
check "unknown command" [expr {$rc != 0}] $out
set rc [catch {exec tclsh [file join $root bench run.tcl] tran tst_tx_s4_l1 xx 27 1.8 2>@1} out]
check "unknown corner" [expr {$rc != 0 && [string match "*unknown corner*" $out]}] $out
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
