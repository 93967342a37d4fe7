#!/usr/bin/env tclsh
# The CACE path and the plain-ngspice path of the transient bench agree on every row, every
# lane, at tt 27 C 1.8 V, on the same DUT netlist:
#   tclsh tests/test_cace_vs_ngspice.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx?
#       ?-results FILE? ?-tol 1e-3?   |   tclsh tests/test_cace_vs_ngspice.tcl -selftest 1
# 1. CACE's run: the tt 27 C 1.8 V result of FILE (bench/cace_run.tcl results, e.g. make test's
#    ci form), or, without -results, a CACE run of the typ form (bench/cace_run.tcl -form typ).
#    cace_run.tcl has already checked that CACE's Pass/Fail and the values it read match the
#    analysis and the spec table.
# 2. bench/run.tcl runs the same bench on plain ngspice, on the netlist CACE simulated.
# 3. PASS when every figure of bench/lib/analyse.tcl (lane and instance figures) agrees within tol (relative,
#    plus 1e-12 absolute for figures near zero), none is missing, and the plain run's figures
#    are not all zero.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -source schematic -tol 1e-3 -results "" -selftest 0]
foreach {k v} $argv { dict set o $k $v }
# the gate: CACE figure a against plain-ngspice figure b; returns |a-b| / allowed (> 1 fails)
proc disagreement {a b tol} { expr {abs($a - $b) / ($tol * abs($b) + 1e-12)} }
# -selftest 1: the tolerance each side of its limit, on planted figures (no simulation)
if {[dict get $o -selftest]} {
    set tol [dict get $o -tol]; set ok 1
    foreach {name a b want} [list \
        "equal" 0.3501 0.3501 1 \
        "just inside (+0.999 tol)" [expr {0.3501 * (1 + 0.999 * $tol)}] 0.3501 1 \
        "just outside (+1.001 tol)" [expr {0.3501 * (1 + 1.001 * $tol)}] 0.3501 0 \
        "just outside, low side (-1.001 tol)" [expr {0.3501 * (1 - 1.001 * $tol)}] 0.3501 0 \
        "negative figure just outside" [expr {-0.0123 * (1 + 1.001 * $tol)}] -0.0123 0 \
        "factor of 2" 0.7002 0.3501 0 \
        "swapped sign" -0.3501 0.3501 0 \
        "near zero, inside the 1e-12 floor" 5e-13 0.0 1 \
        "near zero, past the 1e-12 floor" 2e-12 0.0 0] {
        set pass [expr {([disagreement $a $b $tol] <= 1) == $want}]
        puts [format "%s  %-38s CACE %.9g plain %.9g -> %s" [expr {$pass ? "ok  " : "FAIL"}] $name $a $b [expr {[disagreement $a $b $tol] <= 1 ? "agree" : "differ"}]]
        if {!$pass} { set ok 0 }
    }
    puts "test_cace_vs_ngspice selftest (tol $tol): [expr {$ok ? "PASS" : "FAIL"}]"
    exit [expr {!$ok}]
}
set dut [dict get $o -dut]; set src [dict get $o -source]
regexp {_l(\d+)$} $dut -> nl
set t0 [::tcl::clock::milliseconds]
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc done {} {
    global fail t0 dut src
    puts [format "test_cace_vs_ngspice (%s %s): %s, wall %.1f s" $dut $src [expr {$fail ? "FAIL" : "PASS"}] \
        [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
    exit [expr {$fail > 0}]
}
set rf [dict get $o -results]
if {$rf eq ""} {
    set rf [file join $root build results $src ${dut}_cace_vs_ngspice.tcl]
    if {[catch {exec tclsh [file join $root bench cace_run.tcl] -dut $dut -form typ -source $src -tag cace_vs_ngspice 2>@1} log]} {
        puts $log; bad "CACE run failed"
    }
}
if {![file exists $rf]} { bad "no CACE results $rf"; done }
set results {}
source $rf
set cr ""
foreach r $results {
    if {![dict exists $r failed] && [dict exists $r via] && "[dict get $r corner] [dict get $r temp] [dict get $r vdd]" eq "tt 27 1.8"} { set cr $r }
}
if {$cr eq ""} { bad "no CACE result at tt 27 C 1.8 V in $rf"; done }
set form [expr {[regexp -- {-form (\S+)} [dict get $cr args] -> f] ? $f : "short"}]
set dnet [file join $root build cace $dut netlist $src $dut.spice]
if {![file exists $dnet]} { bad "no CACE DUT netlist $dnet"; done }
set rundir [file join $root build cace_vs_ngspice $dut $src]
if {[catch {exec tclsh [file join $root bench run.tcl] tran $dut tt 27 1.8 -source $src -form $form -dutnet $dnet -rundir $rundir 2>@1} plog]} {
    puts $plog; bad "plain ngspice run failed"; done
}
set result {}
source [file join $rundir results.tcl]
set n 0; set nz 0; set worst 0.0
set keys [::tst::an::instance_figures tran]
for {set i 0} {$i < $nl} {incr i} { foreach f [::tst::an::figures tran] { lappend keys lane$i.$f } }
foreach k $keys {
    set path [split $k .]
    if {![dict exists $cr {*}$path] || ![dict exists $result {*}$path]} { bad "$k missing"; continue }
    set a [dict get $cr {*}$path]; set b [dict get $result {*}$path]
    if {$b == 0} { incr nz }
    set x [disagreement $a $b [dict get $o -tol]]
    set worst [expr {max($worst, $x)}]
    if {$x > 1} { bad [format "%s: CACE %.6g, plain ngspice %.6g" $k $a $b] }
    incr n
}
if {$nz == $n} { bad "every plain figure is zero" }
puts [format "%d figures compared (tt 27 C 1.8 V, %s form, %s): worst difference %.3g of the tolerance" $n $form $src $worst]
puts [format "  e.g. swing lane 0: CACE %.6g V, plain %.6g V; idd: CACE %.6g A, plain %.6g A" \
    [dict get $cr lane0 vod] [dict get $result lane0 vod] [dict get $cr idd] [dict get $result idd]]
done
