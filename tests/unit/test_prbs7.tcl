# test_prbs7.tcl - unit tests for bench/lib/prbs7.tcl (run: tclsh tests/unit/test_prbs7.tcl)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench lib prbs7.tcl]
set ::npass 0; set ::nfail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::npass } else { puts "FAIL $name: $detail"; incr ::nfail }
}
# longest run of value v in list l
proc maxrun {l v} {
    set best 0; set cur 0
    foreach b $l { if {$b == $v} { set best [expr {max($best, [incr cur])}] } else { set cur 0 } }
    return $best
}

set p [::tst::prbs::bits 254]
set a [lrange $p 0 126]
check period_127 [expr {$a eq [lrange $p 127 end]}]
set firstrep -1
for {set k 1} {$k < 127} {incr k} {
    if {[lrange $p $k [expr {$k + 126}]] eq $a} { set firstrep $k; break }
}
check no_shorter_period [expr {$firstrep < 0}] "repeats after $firstrep"
set ones [tcl::mathop::+ {*}$a]
check ones_64 [expr {$ones == 64}] "got $ones"
check zeros_63 [expr {127 - $ones == 63}]
check maxrun_ones_7 [expr {[maxrun [concat $a $a] 1] == 7}] "got [maxrun [concat $a $a] 1]"
check maxrun_zeros_6 [expr {[maxrun [concat $a $a] 0] == 6}] "got [maxrun [concat $a $a] 0]"
check phase_shift [expr {[::tst::prbs::bits 50 0x7F 13] eq [lrange $p 13 62]}]
check phase_period [expr {[::tst::prbs::bits 20 0x7F 127] eq [lrange $a 0 19]}]
check zero_seed_errors [catch {::tst::prbs::bits 5 0}]

# pwl: 1 start point + 2 per transition + 1 end point
set ntr 0
for {set k 1} {$k < 127} {incr k} { if {[lindex $a $k] != [lindex $a $k-1]} { incr ntr } }
set s [::tst::prbs::pwl $a 1e-9 1e-10 -0.35 0.35 2e-9]
check pwl_format [regexp {^PWL\((.*)\)$} $s -> body]
set npts [expr {[llength $body] / 2}]
check pwl_points [expr {$npts == 2 + 2 * $ntr}] "got $npts want [expr {2 + 2 * $ntr}]"
set ts [lmap {t v} $body {set t}]
check pwl_monotonic [expr {[lsort -real $ts] eq $ts && [llength [lsort -unique -real $ts]] == $npts}]
# first edge midpoint: between bits k-1 and k at t0 + k*ui
set k1 [lsearch [lrange $a 1 end] [expr {1 - [lindex $a 0]}]]
set mid [expr {([lindex $ts 1] + [lindex $ts 2]) / 2.0}]
check pwl_edge_centre [expr {abs($mid - (2e-9 + ($k1 + 1) * 1e-9)) < 1e-15}] "mid $mid"
# every edge on the bit grid and every ramp tr long, also late in a bench (t0 = 1.2 us, two
# PRBS7 periods): the printed times keep the 1 fs a 1 ns UI needs (6 digits gave 10 ps steps)
set b2 [concat $a $a]
set s2 [::tst::prbs::pwl $b2 1e-9 5e-11 0 1.8 1.2e-6]
regexp {^PWL\((.*)\)$} $s2 -> body2
set tp [lrange [lmap {t v} $body2 {set t}] 1 end-1]
set worst 0.0
foreach {ta tb} $tp {
    set k [expr {round((($ta + $tb) / 2.0 - 1.2e-6) / 1e-9)}]
    set worst [expr {max($worst, abs(($ta + $tb) / 2.0 - 1.2e-6 - $k * 1e-9), abs($tb - $ta - 5e-11))}]
}
check pwl_late_edges_on_grid [expr {[llength $tp] > 100 && $worst < 1e-15}] "worst edge/ramp error [format %.3g $worst] s over [expr {[llength $tp] / 2}] edges"
check pwl_bad_tr_errors [catch {::tst::prbs::pwl $a 1e-9 2e-9 0 1}]

# case file equals generated bits
set fn [file join $root tests cases prbs7.txt]
if {[file exists $fn]} {
    set f [open $fn]; set lines [split [string trim [read $f]] \n]; close $f
    check cases_header [expr {[lindex $lines 0] eq "# PRBS7 x^7+x^6+1 seed 0x7F"}]
    check cases_bits [expr {[lrange $lines 1 end] eq $a}]
} else {
    check cases_file_exists 0 "$fn missing (tclsh bench/lib/prbs7.tcl write tests/cases)"
}

puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail > 0}]
