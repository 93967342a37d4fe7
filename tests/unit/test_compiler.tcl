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
# --- missing kit: PDK=nokit, PDK_ROOT unset, empty or a missing folder ---------------------------
# Each entry point (compiler/tst.tcl, compiler/tiler/build.tcl, make via check-args / deps) gives
# one error line (make's own "make: *** ... Error" report aside), a non-zero exit and writes
# nothing: the view folders are compared before and after.
set views {xschem build/views build/tile build/net build/char spec mag cace}
proc snap {} {
    set s {}
    foreach d $::views {
        set p [file join $::root $d]
        if {![file exists $p]} { lappend s "$d absent"; continue }
        foreach f [split [exec find $p -type f] \n] {
            if {$f eq ""} continue
            file stat $f st
            lappend s [list [string range $f [string length $::root]+1 end] $st(size) $st(mtime)]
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
set make [list [auto_execok make] -s --no-print-directory -C $root]
set tst [list tclsh [file join $root compiler tst.tcl]]
set tiler [list tclsh [file join $root compiler tiler build.tcl]]
set nokit [file join $root build test_env nokit_root]
file delete -force $nokit
# {env} {what the line must name}
set kits [list {PDK=nokit} "*nokit*" {-u PDK_ROOT} "*PDK_ROOT is not set*" {PDK_ROOT=} "*PDK_ROOT is not set*" \
    [list PDK_ROOT=$nokit] "*$nokit*"]
set cmds [list "tst.tcl check-args" [concat $tst check-args 4 1] "tst.tcl check-kit" [concat $tst check-kit] \
    "tst.tcl schematics" [concat $tst schematics 4 1] "tst.tcl oppoint" [concat $tst oppoint] \
    "build.tcl" [concat $tiler 4 1] "make check-args" [concat $make check-args] "make deps" [concat $make deps] \
    "make netlist" [concat $make netlist] "make tile" [concat $make tile]]
foreach {e want} $kits {
    foreach {name cmd} $cmds {
        # make's default kit root (PDK_ROOT ?= /opt/pdk) applies when PDK_ROOT is unset
        if {$e eq "-u PDK_ROOT" && [string match make* $name]} continue
        set before [snap]
        lassign [run $e {*}$cmd] rc out
        set after [snap]
        set line [oneline $out]
        check "missing kit ($e) $name: one error line naming it, exit != 0, nothing written" \
            [expr {$rc != 0 && [string match $want $line] && [string match "*error*" $line] && $before eq $after}] \
            "rc $rc, output:\n$out\nchanged: [expr {$before eq $after ? "nothing" : "yes"}]"
    }
}
# planted: the same checks see a written file and a second line
set before [snap]
set f [file join $root build views .test_compiler_planted]
file mkdir [file dirname $f]; set fh [open $f w]; puts $fh x; close $fh
check "planted: a file written under build/views/ changes the snapshot" [expr {$before ne [snap]}]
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
