#!/usr/bin/env tclsh
# The bandgap reference tst_bgr against its hand analysis and the TX's start-up, from the results
# of bench/bgr.tcl (OUT/tst_bgr_<form>.tcl, `set result {..}`):
#   tclsh tests/test_bgr.tcl -results FILE ?-tol 0.01? ?-tolsu 0.005?
#   tclsh tests/test_bgr.tcl -selftest 1
# 1. DC: VX at every condition within tol of the hand figure est.vx (spec/sizing.tcl, written by
#    compiler/lib/oppoint.tcl bgr_size and swing_trim): the least and the greatest are judged.
# 2. Start-up: at every condition and ramp, VX at the end of the window within tolsu of the DC
#    operating point of that condition (a reference held in its zero-current state reads ~0 V), and
#    the time to 1 % of it at most the ramp plus the CM settling limit of spec/spec.tcl (row
#    cm_settle): the TX's CM cannot settle before its reference has.
# 3. MC: at least one run at each MC condition (the swing's MC judges what the spread does).
# A check that cannot run fails: no file, a garbled file, a missing section or a figure that is
# not a number. Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
set o [dict create -results "" -tol 0.01 -tolsu 0.005 -selftest 0 -hand ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_bgr: unknown option $k"; exit 2 }
    dict set o $k $v
}
proc num {v} { expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300} }

# Judge one result dict; returns a list of failure texts (empty: pass).
proc judge {res hand tol tolsu} {
    set F {}
    if {![num $hand] || $hand <= 0} { return [list "no hand figure ($hand)"] }
    foreach sec {dc startup mc} { if {![dict exists $res $sec]} { lappend F "no $sec section" } }
    if {[llength $F]} { return $F }
    set dc [dict get $res dc]
    foreach side {min max} {
        if {![dict exists $dc $side] || ![num [dict get $dc $side]]} { lappend F "DC $side: not a number"; continue }
        set v [dict get $dc $side]
        set e [expr {$v / $hand - 1.0}]
        if {abs($e) > $tol} { lappend F [format "DC %s VX %.5f V at %s: %+.2f %% of the hand figure %.5f V (limit %.1f %%)" $side $v [dict get $dc ${side}_at] [expr {$e*100}] $hand [expr {$tol*100}]] }
    }
    set lim [dict get [::tst::spec::row cm_settle] max]
    set su [dict get $res startup]
    if {![llength $su]} { lappend F "no start-up run" }
    foreach s $su {
        lassign $s c ramp vend tsu vdc
        if {![num $vend] || ![num $tsu] || ![num $ramp] || ![num $vdc]} { lappend F "start-up {$c} ramp $ramp: a figure is not a number ($vend $tsu $vdc)"; continue }
        if {abs($vend / $vdc - 1.0) > $tolsu} { lappend F [format "start-up {%s} ramp %s s: VX %.4f V at the window's end, DC %.4f V (limit %.1f %%): not started" $c $ramp $vend $vdc [expr {$tolsu*100}]] }
        if {$tsu > $ramp + $lim} { lappend F [format "start-up {%s} ramp %s s: %.3f us to 1 %%, over the ramp plus the CM settling limit (%.3f us)" $c $ramp [expr {$tsu*1e6}] [expr {($ramp+$lim)*1e6}]] }
    }
    if {![llength [dict keys [dict get $res mc]]]} { lappend F "no MC condition" }
    dict for {c m} [dict get $res mc] {
        if {![dict exists $m n] || [dict get $m n] < 1 || ![num [dict get $m sigma]]} { lappend F "MC {$c}: no runs" }
    }
    return $F
}

if {[dict get $o -selftest]} {
    # deliberate test inputs: planted results on either side of each limit
    set h 1.1
    set ok [dict create hand $h dc [dict create min [expr {$h*0.995}] min_at {sf 125 1.71} max [expr {$h*1.002}] max_at {fs 27 1.89}] \
        startup [list [list {tt 27 1.8} 1e-8 1.0961 0.45e-6 1.0961] [list {tt 27 1.8} 1e-6 1.0961 1.3e-6 1.0961]] \
        mc [dict create {tt 27 1.8} {n 2 mean 1.1 sigma 0.005 min 1.09 max 1.11}]]
    set cases [list {pass as planted} $ok 1]
    set ok2 $ok; lappend cases {DC min just past -1 %} [dict set ok2 dc min [expr {$h*0.9899}]] 0
    set ok2 $ok; lappend cases {DC min just inside -1 %} [dict set ok2 dc min [expr {$h*0.9901}]] 1
    set ok2 $ok; lappend cases {DC max just past +1 %} [dict set ok2 dc max [expr {$h*1.0101}]] 0
    set ok2 $ok; lappend cases {DC max just inside +1 %} [dict set ok2 dc max [expr {$h*1.0099}]] 1
    set ok2 $ok; lappend cases {DC min and max swapped in a file (max below hand by 2 %)} [dict set ok2 dc max [expr {$h*0.98}]] 0
    set ok2 $ok; lappend cases {DC min garbled} [dict set ok2 dc min abc] 0
    set lim [dict get [::tst::spec::row cm_settle] max]
    set s2 [dict get $ok startup]
    lappend cases {start-up just past the limit (10 ns ramp)} [dict replace $ok startup [lreplace $s2 0 0 [list {tt 27 1.8} 1e-8 1.0961 [expr {1e-8 + $lim*1.001}] 1.0961]]] 0
    lappend cases {start-up just inside the limit (10 ns ramp)} [dict replace $ok startup [lreplace $s2 0 0 [list {tt 27 1.8} 1e-8 1.0961 [expr {1e-8 + $lim*0.999}] 1.0961]]] 1
    lappend cases {start-up stuck (VX 0.6 % low at the end)} [dict replace $ok startup [lreplace $s2 1 1 [list {tt 27 1.8} 1e-6 [expr {1.0961*0.994}] 1.3e-6 1.0961]]] 0
    lappend cases {start-up 0.4 % high at the end} [dict replace $ok startup [lreplace $s2 1 1 [list {tt 27 1.8} 1e-6 [expr {1.0961*1.004}] 1.3e-6 1.0961]]] 1
    lappend cases {start-up section empty} [dict replace $ok startup {}] 0
    lappend cases {no MC section} [dict remove $ok mc] 0
    lappend cases {no DC section} [dict remove $ok dc] 0
    set fail 0
    foreach {what res want} $cases {
        set F [judge $res $h 0.01 0.005]
        set got [expr {[llength $F] == 0}]
        if {$got != $want} { incr fail; puts "FAIL: $what: judged [expr {$got ? "PASS" : "FAIL"}], planted to [expr {$want ? "pass" : "fail"}] ([join $F {; }])" } \
        else { puts "ok ([expr {$got ? "PASS" : "FAIL"}] as planted): $what" }
    }
    # a missing and a garbled results file
    set d [file join $root build test_bgr selftest]; file mkdir $d
    foreach {f txt} [list missing "" garbled "# deliberate test input, planted by tests/test_bgr.tcl -selftest\nset result \{dc \{min"] {
        set p [file join $d $f.tcl]; file delete $p
        if {$txt ne ""} { set fh [open $p w]; puts $fh $txt; close $fh }
        set rc [catch {exec tclsh [info script] -results $p -hand $h} out]
        if {!$rc} { incr fail; puts "FAIL: a $f results file passed" } else { puts "ok (FAIL as planted): a $f results file: [lindex [split $out \n] 0]" }
    }
    puts "test_bgr selftest: [expr {$fail ? "FAIL" : "PASS"}]"
    exit [expr {$fail > 0}]
}

set f [dict get $o -results]
if {$f eq "" || ![file readable $f]} { puts "FAIL: no results file '$f' (bench/bgr.tcl writes it)"; exit 1 }
set result ""
if {[catch {source $f} e] || ![llength $result] || [catch {dict size $result}]} { puts "FAIL: $f is not a results file ($e)"; exit 1 }
set hand [dict get $o -hand]
if {$hand eq ""} {
    source [file join $root compiler lib sizing.tcl]
    set hand [::tst::size::get est.vx]
}
set F [judge $result $hand [dict get $o -tol] [dict get $o -tolsu]]
foreach x $F { puts "FAIL: $x" }
if {[dict exists $result dc]} {
    set dc [dict get $result dc]
    puts [format "tst_bgr DC: VX %.5f .. %.5f V against %.5f V by hand; TC %.1f ppm/C; line regulation %+.2f mV/V" \
        [dict get $dc min] [dict get $dc max] $hand [dict get $dc tc_ppm] [expr {[dict get $dc linereg]*1e3}]]
}
puts "test_bgr: [expr {[llength $F] ? "FAIL" : "PASS"}]"
exit [expr {[llength $F] > 0}]
