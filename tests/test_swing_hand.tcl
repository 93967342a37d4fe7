#!/usr/bin/env tclsh
# The hand analysis of the swing (compiler/lib/oppoint.tcl swing_trim: est.vod_static_tt and
# est.vod_tt in spec/sizing.tcl) against simulations of a view, tt 27 C 1.8 V:
#   tclsh tests/test_swing_hand.tcl ?-dut tst_tx_s4_l1? ?-source rcx|schematic? ?-results FILE?
#       ?-tol 0.02? ?-tolstatic 0.01? ?-rundir DIR?
# 1. static: a DC operating point of the view with lane 0's data high and the SC CMFB's VB
#    driven by an ideal loop (bench only) that holds the output CM at VDD/2; the differential
#    output must be est.vod_static_tt within tolstatic (this holds the slice source-path choice
#    r_src, the resistor units' wiring r_unit_ref / r_unit_term and the CM-sense and drain-voltage
#    terms to the extraction);
# 2. bit centres: the transient bench's swing (lane 0 vod of the tt 27 C 1.8 V entry of FILE, a
#    results file of bench/sweep.tcl, bench/signoff.tcl or bench/cace_run.tcl) must be est.vod_tt
#    within tol (issue 13: the hand analysis predicts the R-C swing at tt within 2 %).
# -selftest 1: the judge on planted values just inside / just past each tolerance (must
# PASS / FAIL), no simulation. Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib sizing.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib dut.tcl]
source [file join $root compiler tiler spice.tcl]
source [file join $root bench lib stb.tcl]
source [file join $root bench lib static.tcl]
set o [dict create -dut tst_tx_s4_l1 -source rcx -results "" -tol 0.02 -tolstatic 0.01 -rundir "" -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_swing_hand: unknown option $k"; exit 2 }
    dict set o $k $v
}
set fail 0; set miss 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
# a measured figure outside its limit (the only failure the unmet list can hold)
proc missed {msg} { global miss; incr miss; bad $msg }

# PASS when |measured/predicted - 1| <= tol; returns {ok text}.
proc judge {what meas pred tol} {
    if {![string is double -strict $meas] || ![string is double -strict $pred] || $pred <= 0 || $meas != $meas} {
        return [list 0 "$what: no measurement ($meas) or no prediction ($pred)"]
    }
    set e [expr {$meas / $pred - 1.0}]
    set ok [expr {abs($e) <= $tol}]
    list $ok [format "%s: measured %.2f mV, hand %.2f mV, error %+.2f %% (limit %.1f %%)" $what \
        [expr {$meas*1e3}] [expr {$pred*1e3}] [expr {$e*100}] [expr {$tol*100}]]
}

if {[dict get $o -selftest]} {
    set p 0.350
    foreach {m tol want} [list [expr {$p*1.0199}] 0.02 1 [expr {$p*1.0201}] 0.02 0 [expr {$p*0.9801}] 0.02 1 \
            [expr {$p*0.9799}] 0.02 0 [expr {$p*1.0099}] 0.01 1 [expr {$p*0.9899}] 0.01 0 NaN 0.02 0 FAILED 0.02 0] {
        lassign [judge planted $m $p $tol] ok txt
        if {$ok != $want} { bad "judge gave [expr {$ok ? "PASS" : "FAIL"}] on $txt" } else { puts "ok ([expr {$ok ? "PASS" : "FAIL"}] as planted) $txt" }
    }
    puts "test_swing_hand selftest: [expr {$fail ? "FAIL" : "PASS"}]"
    exit [expr {$fail > 0}]
}

set dut [dict get $o -dut]; set src [dict get $o -source]
lassign [::tst::dut::parse $dut] - nl
set net [::tst::dut::netlist $dut $src]
# the hand figures are for the extracted view; the schematic has no slice source path (f_src)
# and no wiring of the resistor units (f_res)
set pred_s [::tst::size::get est.vod_static_tt]
set pred_t [::tst::size::get est.vod_tt]
if {$src eq "schematic"} {
    set f [expr {[::tst::size::get est.f_src] * [::tst::size::get est.f_res]}]
    set pred_s [expr {$pred_s / $f}]
    set pred_t [expr {$pred_t / $f}]
}
set vdd [::tst::size::get vdd]

set rd [dict get $o -rundir]
if {$rd eq ""} { set rd [file join $root build swing_hand $dut $src] }
file delete -force $rd; file mkdir $rd
if {[catch {::tst::static::deck $dut $net tt 27 $vdd} L]} { bad $L } else {
    set fh [open [file join $rd static.sp] w]; puts $fh [join $L \n]; close $fh
    ::tst::ng::batch $rd static.sp static.log
    set fh [open [file join $rd static.log]]; set lg [read $fh]; close $fh
    set vs [expr {[regexp {RESULT vod=(\S+)} $lg -> v] ? $v : "FAILED"}]
    lassign [judge "static swing ($src, tt 27 C $vdd V)" $vs $pred_s [dict get $o -tolstatic]] ok txt
    if {$ok} { puts "PASS $txt" } elseif {[string is double -strict $vs]} { missed $txt } else { bad $txt }
}

set rf [dict get $o -results]
if {$rf ne ""} {
    set results {}; set result {}
    if {[catch {source $rf} e]} { bad "cannot read $rf: $e" }
    # bench/run.tcl writes one run as `result`
    if {![llength $results] && [llength $result]} { set results [list $result] }
    set r ""
    # the transient bench's entry (a results file also holds the stb and far-end benches)
    foreach x $results {
        if {[dict exists $x failed] || ([dict exists $x bench] && [dict get $x bench] ne "tran")} continue
        if {"[dict get $x corner] [dict get $x temp] [dict get $x vdd]" eq "tt 27 $vdd"} { set r $x }
    }
    if {$r eq ""} { bad "no tt 27 C $vdd V result in $rf" } else {
        for {set i 0} {$i < $nl} {incr i} {
            set m [expr {[dict exists $r lane$i vod] ? [dict get $r lane$i vod] : "MISSING"}]
            lassign [judge "bit-centre swing lane $i ($src, tt 27 C $vdd V, transient)" $m $pred_t [dict get $o -tol]] ok txt
            if {$ok} { puts "PASS $txt" } elseif {[string is double -strict $m] && $m == $m} { missed $txt } else { bad $txt }
        }
    }
}
# a view whose misses stand on the unmet list (an entry swing-hand-<dut>-<source>, kind target):
# its verdict is recorded there, XFAIL while measured figures miss (printed above; make test goes
# on) and XPASS (the unmet report fails: take the entry off) once it holds; a figure that could not
# be measured fails as before
source [file join $root spec unmet.tcl]
set uid swing-hand-[string map {tst_tx_ "" _ ""} $dut]-$src
if {![catch {::tst::unmet::entry $uid}] && $fail == $miss} {
    ::tst::unmet::record $uid [expr {$fail ? "XFAIL" : "XPASS"}] "$fail judgement(s) outside the limits ($dut $src, tt 27 C $vdd V)"
    puts "test_swing_hand ($dut $src): [expr {$fail ? "XFAIL (unmet $uid)" : "XPASS (unmet $uid holds no longer)"}]"
    exit 0
}
puts "test_swing_hand ($dut $src): [expr {$fail ? "FAIL" : "PASS"}]"
exit [expr {$fail > 0}]
