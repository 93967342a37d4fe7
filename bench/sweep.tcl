#!/usr/bin/env tclsh
# Run benches over the conditions of a form in parallel and collect the results.
#   tclsh bench/sweep.tcl -dut tst_tx_s4_l1 -form short|long -benches tran,farend,stb ?-source schematic|rcx?
#   tclsh bench/sweep.tcl -dut tst_tx_s4_l1 -mc RUNS -seed S ?-at CONDITION(S) | -form F?
#   -mc: RUNS fixed-seed mismatch runs (seeds S .. S+RUNS-1) at each MC condition, each at its
#   corner's mismatch section (::tst::spec::mm_section): -at {corner temp vdd} (or a list of such),
#   or -form F: every condition of ::tst::spec::mc_conditions F; neither: the typ form's
#   -benches items BENCH@CORNER run only at that corner's conditions of the form (tran,stb,farend@tt),
#   BENCH@typ only at tt 27 C 1.8 V
#   -tag T: write build/results/<source>/<dut>_T.tcl instead of <dut>_<form|mc>.tcl
# Writes build/results/<source>/<dut>_<form>.tcl: a list of result dicts (bench mc for MC runs).
# Exit 1 if any run failed (its result is recorded as failed). A missing kit ($PDK_ROOT/$PDK): one
# `sweep: error:` line, exit 1, before any run starts or any file is written.
set here [file dirname [file normalize [info script]]]
source [file join $here .. compiler lib ngspice.tcl]
source [file join $here .. spec spec.tcl]
namespace eval ::tst::sweep {}

# Job list: each job is {bench_label argv_for_run.tcl}.
proc ::tst::sweep::jobs {opts} {
    set dut [dict get $opts -dut]; set src [dict get $opts -source]; set form [dict get $opts -form]
    set J {}
    if {[dict get $opts -mc] > 0} {
        foreach c [mc_at $opts] {
            lassign $c k t v
            for {set i 0} {$i < [dict get $opts -mc]} {incr i} {
                set seed [expr {[dict get $opts -seed] + $i}]
                lappend J [list mc [list tran $dut [::tst::spec::mm_section $k] $t $v -source $src -form short -seed $seed]]
            }
        }
        return $J
    }
    foreach c [::tst::spec::conditions $form] {
        lassign $c k t v
        foreach b [split [dict get $opts -benches] ,] {
            # BENCH@CORNER runs the bench only at the form's conditions of that corner (farend@tt);
            # BENCH@typ only at tt 27 C 1.8 V
            if {[regexp {^(\w+)@(\w+)$} $b -> b only]} {
                if {$only eq "typ" ? $c ne {tt 27 1.8} : $k ne $only} continue
            }
            lappend J [list $b [list $b $dut $k $t $v -source $src -form $form]]
        }
    }
    return $J
}

# The MC conditions of a sweep: -at (one condition {corner temp vdd} or a list of them, each an
# MC condition of some form, ::tst::spec::mc_conditions), else -form's MC conditions when -form was
# given, else the typ form's; an error for anything else
proc ::tst::sweep::mc_at {opts} {
    if {[dict exists $opts -at]} {
        set at [dict get $opts -at]
        if {[llength $at] == 3 && [llength [lindex $at 0]] == 1} { set at [list $at] }
        if {![llength $at]} { error "-at: no condition" }
        set all {}
        foreach f [::tst::spec::mc_forms] { lappend all {*}[::tst::spec::mc_conditions $f] }
        foreach c $at {
            if {$c ni $all} { error "-at: '$c' is not an MC condition ([join [lmap x [lsort -unique $all] { join $x { } }] {, }])" }
        }
        return $at
    }
    if {[dict exists $opts -mcform]} { return [::tst::spec::mc_conditions [dict get $opts -mcform]] }
    return [::tst::spec::mc_conditions typ]
}

# Run jobs with at most JOBS processes; returns list of {label status resultfile log}.
proc ::tst::sweep::run_all {J} {
    set max [::tst::ng::ncpu]
    set out {}; set running {}; set i 0
    set ::tst::sweep::done 0
    foreach j $J {
        lassign $j label args
        set fh [open "|tclsh [file join $::here run.tcl] $args 2>@1" r]
        fconfigure $fh -blocking 0
        dict set running $fh [list $label $args ""]
        fileevent $fh readable [list ::tst::sweep::collect $fh]
        while {[dict size $running] >= $max} { vwait ::tst::sweep::done; set running [prune $running] }
    }
    while {[dict size $running] > 0} { vwait ::tst::sweep::done; set running [prune $running] }
}
set ::tst::sweep::finished {}
array set ::tst::sweep::buf {}
proc ::tst::sweep::collect {fh} {
    if {![info exists ::tst::sweep::buf($fh)]} { set ::tst::sweep::buf($fh) "" }
    append ::tst::sweep::buf($fh) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set ok [expr {![catch {close $fh}]}]
        lappend ::tst::sweep::finished [list $fh $ok $::tst::sweep::buf($fh)]
        unset ::tst::sweep::buf($fh)
        incr ::tst::sweep::done
    }
}
# Hand finished jobs to the report; channel names are reused after close, so each
# finished entry is consumed exactly once.
proc ::tst::sweep::prune {running} {
    set pending $::tst::sweep::finished
    set ::tst::sweep::finished {}
    foreach f $pending {
        set fh [lindex $f 0]
        if {[dict exists $running $fh]} {
            lassign [dict get $running $fh] label args
            set log [lindex $f 2]
            puts -nonewline $log
            if {![lindex $f 1]} { puts "FAILED: $label $args" }
            lappend ::tst::sweep::report [list $label $args [lindex $f 1] $log]
            dict unset running $fh
        }
    }
    return $running
}

proc ::tst::sweep::main {argv} {
    if {[catch {::tst::ng::modellib} err]} { puts stderr "sweep: error: $err"; exit 1 }
    set opts [dict create -dut tst_tx_s4_l1 -form short -benches tran,farend,stb -source schematic -mc 0 -seed 1]
    foreach {k v} $argv {
        dict set opts $k $v
        # a form given with -mc names the MC conditions (::tst::spec::mc_conditions)
        if {$k eq "-form"} { dict set opts -mcform $v }
    }
    set ::tst::sweep::report {}
    set t0 [::tcl::clock::milliseconds]
    if {[catch {jobs $opts} J]} { puts stderr "sweep: error: $J"; exit 1 }
    run_all $J
    set results {}
    set nfail 0
    foreach r $::tst::sweep::report {
        lassign $r label args ok log
        if {!$ok} { incr nfail; lappend results [dict create bench $label args $args failed 1]; continue }
        set rf [lindex [regexp -inline {wall \S+ (\S+)} $log] 1]
        if {$rf eq ""} { set rf [lindex [regexp -inline -line {(/\S+)$} [string trim $log]] 1] }
        set result {}
        if {[file exists [file join $rf results.tcl]]} { source [file join $rf results.tcl] }
        if {$result eq ""} { incr nfail; lappend results [dict create bench $label args $args failed 1]; continue }
        dict set result bench $label
        dict set result args $args
        lappend results $result
    }
    set tag [expr {[dict get $opts -mc] > 0 ? "mc" : [dict get $opts -form]}]
    if {[dict exists $opts -tag]} { set tag [dict get $opts -tag] }
    set f [file join $::tst::ng::root build results [dict get $opts -source] [dict get $opts -dut]_$tag.tcl]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh [list set results $results]; close $fh
    puts [format "sweep %s: %d jobs, %d failed, wall %.1f s -> %s" $tag [llength $::tst::sweep::report] $nfail \
        [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] $f]
    # a failed run is a missing measurement: the sweep fails (the checker fails its rows too)
    exit [expr {$nfail > 0}]
}
::tst::sweep::main $argv
