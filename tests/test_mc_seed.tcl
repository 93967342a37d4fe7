#!/usr/bin/env tclsh
# The same Monte Carlo seed gives the same figures twice, and the two seeds of a run differ
# (else no mismatch is drawn). 2-run MC (bench/sweep.tcl -mc 2), run twice, compared run by
# run on every measured figure and on the MC report (bench/signoff_mc.tcl).
#   tclsh tests/test_mc_seed.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx? ?-seed 9001?
#       ?-reference FILE?
# -reference: a 2-run MC results file made earlier with the same seed (make test's MC stage,
# bench/sweep.tcl -mc 2 -seed S) stands for the first of the two runs; only one is simulated.
# Exit 0 pass, 1 fail. Uses $JOBS parallel ngspice runs (default 2).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set o [dict create -dut tst_tx_s4_l1 -source schematic -seed 9001 -reference ""]
foreach {k v} $argv { dict set o $k $v }
if {![info exists ::env(JOBS)]} { set ::env(JOBS) 2 }
set dut [dict get $o -dut]; set src [dict get $o -source]
set t0 [::tcl::clock::milliseconds]
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }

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
# same seed -> same figures (printed %.6g, the precision of the RESULT lines)
dict for {s a} $R(seedtestA) {
    if {![dict exists $R(seedtestB) $s]} { bad "seed $s missing in the second run"; continue }
    set b [dict get $R(seedtestB) $s]
    dict for {lk d} $a {
        dict for {k v} $d {
            set w [expr {[dict exists $b $lk $k] ? [dict get $b $lk $k] : "missing"}]
            if {![string is double -strict $w] || [format %.6g $v] ne [format %.6g $w]} { bad "seed $s $lk $k: $v vs $w" }
        }
    }
}
if {$M(seedtestA) ne $M(seedtestB) || ![llength $M(seedtestA)]} { bad "MC report differs or empty:\n  $M(seedtestA)\n  $M(seedtestB)" }
# different seeds -> different draws (swing and CM of the two runs not all equal)
set seeds [dict keys $R(seedtestA)]
if {[llength $seeds] == 2} {
    lassign $seeds s1 s2
    set d1 [dict get $R(seedtestA) $s1 lane0]; set d2 [dict get $R(seedtestA) $s2 lane0]
    if {[format %.6g [dict get $d1 vod]] eq [format %.6g [dict get $d2 vod]] && \
        [format %.6g [dict get $d1 vcm]] eq [format %.6g [dict get $d2 vcm]]} { bad "seeds $s1 and $s2 gave identical vod and vcm: no mismatch drawn" }
}
puts [format "test_mc_seed (%s %s, seeds %s): %s, wall %.1f s" $dut $src [join $seeds ,] [expr {$fail ? "FAIL" : "PASS"}] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
foreach l $M(seedtestA) { puts "  $l" }
exit [expr {$fail > 0}]
