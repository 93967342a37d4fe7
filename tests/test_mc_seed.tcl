#!/usr/bin/env tclsh
# The same Monte Carlo seed gives the same figures twice, and the two seeds of a run differ
# (else no mismatch is drawn). 2-run MC (bench/sweep.tcl -mc 2), run twice, compared run by
# run on every measured figure and on the MC report (bench/signoff_mc.tcl).
#   tclsh tests/test_mc_seed.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx? ?-seed 9001?
#       ?-reference FILE?   |   tclsh tests/test_mc_seed.tcl -selftest 1
# -reference: a 2-run MC results file made earlier with the same seed (make test's MC stage,
# bench/sweep.tcl -mc 2 -seed S) stands for the first of the two runs; only one is simulated.
# Exit 0 pass, 1 fail. Uses $JOBS parallel ngspice runs (default 2).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set o [dict create -dut tst_tx_s4_l1 -source schematic -seed 9001 -reference "" -selftest 0]
foreach {k v} $argv { dict set o $k $v }
if {![info exists ::env(JOBS)]} { set ::env(JOBS) 2 }
set dut [dict get $o -dut]; set src [dict get $o -source]
set t0 [::tcl::clock::milliseconds]
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }

# The gate's two judgements, on run dicts {seed {laneK {figure value ...}} ...}:
# same seed -> same figures (printed %.6g, the precision of the RESULT lines); returns the
# differences, one message each (none = repeat holds)
proc repeat_diffs {A B} {
    set out {}
    dict for {s a} $A {
        if {![dict exists $B $s]} { lappend out "seed $s missing in the second run"; continue }
        set b [dict get $B $s]
        dict for {lk d} $a {
            dict for {k v} $d {
                set w [expr {[dict exists $b $lk $k] ? [dict get $b $lk $k] : "missing"}]
                if {![string is double -strict $w] || [format %.6g $v] ne [format %.6g $w]} { lappend out "seed $s $lk $k: $v vs $w" }
            }
        }
    }
    return $out
}
# different seeds -> different draws: {} when lane 0's swing or CM differ, else the message
proc draws_differ {A} {
    set seeds [dict keys $A]
    if {[llength $seeds] != 2} { return {} }
    lassign $seeds s1 s2
    set d1 [dict get $A $s1 lane0]; set d2 [dict get $A $s2 lane0]
    if {[format %.6g [dict get $d1 vod]] eq [format %.6g [dict get $d2 vod]] && \
        [format %.6g [dict get $d1 vcm]] eq [format %.6g [dict get $d2 vcm]]} { return [list "seeds $s1 and $s2 gave identical vod and vcm: no mismatch drawn"] }
    return {}
}
# -selftest 1: the judgements on planted run dicts, each side of their limit (no simulation)
if {[dict get $o -selftest]} {
    set A {101 {lane0 {vod 0.350123 vcm 1.20011}} 102 {lane0 {vod 0.351456 vcm 1.19876}}}
    set ok 1
    # copies of A with one value planted / one key removed (A itself stays as it is)
    proc with {d args} { dict set d {*}$args; return $d }
    proc without {d args} { dict unset d {*}$args; return $d }
    proc expect {name got want} {
        global ok
        set pass [expr {$want ? [llength $got] == 0 : [llength $got] > 0}]
        puts "[expr {$pass ? "ok  " : "FAIL"}]  $name: [expr {[llength $got] ? [join $got {; }] : "holds"}]"
        if {!$pass} { set ok 0 }
    }
    expect "same seed, same figures" [repeat_diffs $A $A] 1
    expect "same seed, one figure 1 in the 6th digit off" [repeat_diffs $A [with $A 102 lane0 vod 0.351457]] 0
    expect "same seed, a figure missing in the second run" [repeat_diffs $A [without $A 101 lane0 vcm]] 0
    expect "same seed, a run missing in the second run" [repeat_diffs $A [dict remove $A 102]] 0
    expect "different seeds, different draws" [draws_differ $A] 1
    expect "different seeds, identical draws" [draws_differ [with $A 102 lane0 [dict get $A 101 lane0]]] 0
    expect "different seeds, only the CM differs" [draws_differ [with $A 102 lane0 vod 0.350123]] 1
    puts "test_mc_seed selftest: [expr {$ok ? "PASS" : "FAIL"}]"
    exit [expr {!$ok}]
}

foreach tag {seedtestA seedtestB} {
    set f [file join $root build results $src ${dut}_$tag.tcl]
    if {$tag eq "seedtestA" && [dict get $o -reference] ne ""} {
        set f [dict get $o -reference]
        if {![file exists $f]} { bad "no reference MC results $f" }
    } elseif {[catch {exec tclsh [file join $root bench sweep.tcl] -dut $dut -mc 2 -seed [dict get $o -seed] -source $src -tag $tag 2>@1} log]} {
        puts $log; bad "sweep $tag failed"
    }
    set results {}
    if {[file exists $f]} { source $f }
    set R($tag) {}
    foreach r $results {
        if {[dict exists $r failed]} { bad "$tag: run failed: [dict get $r args]"; continue }
        regexp -- {-seed (\d+)} [dict get $r args] -> s
        dict set R($tag) $s [dict filter $r key lane*]
    }
    if {[dict size $R($tag)] != 2} { bad "$tag: [dict size $R($tag)] of 2 runs have results" }
    catch {exec tclsh [file join $root bench signoff_mc.tcl] -results $f -dut $dut -out [file join $root build reports signoff $tag]} rep
    set M($tag) [lsort [regexp -all -inline -line {^MC mc_\S+ .*$} $rep]]
}
foreach m [repeat_diffs $R(seedtestA) $R(seedtestB)] { bad $m }
if {$M(seedtestA) ne $M(seedtestB) || ![llength $M(seedtestA)]} { bad "MC report differs or empty:\n  $M(seedtestA)\n  $M(seedtestB)" }
set seeds [dict keys $R(seedtestA)]
foreach m [draws_differ $R(seedtestA)] { bad $m }
puts [format "test_mc_seed (%s %s, seeds %s): %s, wall %.1f s" $dut $src [join $seeds ,] [expr {$fail ? "FAIL" : "PASS"}] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
foreach l $M(seedtestA) { puts "  $l" }
exit [expr {$fail > 0}]
