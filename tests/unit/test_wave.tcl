# test_wave.tcl - unit tests for bench/lib/wave.tcl on synthetic waveforms
# with known parameters (run: tclsh tests/unit/test_wave.tcl from anywhere).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench lib prbs7.tcl]
source [file join $root bench lib wave.tcl]
set tmp [file join $root build test_wave]
file mkdir $tmp
set ::npass 0; set ::nfail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::npass } else { puts "FAIL $name: $detail"; incr ::nfail }
}
proc near {name got want tol} {
    check $name [expr {abs($got - $want) <= $tol}] "got $got want $want tol $tol"
}
proc fails {name script} {
    check $name [catch {uplevel 1 $script} msg] "no error, returned $msg"
}

# Piecewise-linear NRZ breakpoints: edge k (between bits k-1,k) centred at
# t0+k*ui+skew+jit(k), full 0-100 % ramp tr. Returns {times values}.
proc nrz {bits ui tr amp t0 skew dj tend} {
    set lv [list [expr {-$amp}] $amp]
    set prev [lindex $bits 0]
    set bt [list 0.0]; set bv [list [lindex $lv $prev]]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        if {$b == $prev} continue
        set te [expr {$t0 + $k * $ui + $skew + ($k % 2 ? -$dj : $dj) / 2.0}]
        lappend bt [expr {$te - $tr / 2.0}] [expr {$te + $tr / 2.0}]
        lappend bv [lindex $lv $prev] [lindex $lv $b]
        set prev $b
    }
    lappend bt $tend; lappend bv [lindex $lv $prev]
    return [list $bt $bv]
}
# Non-uniform grid (4/6 ps steps) merged with breakpoints, PWL evaluated on it.
proc sample {bt bv tend} {
    set g {}; set x 0.0; set i 0
    while {$x < $tend} { lappend g $x; set x [expr {$x + ([incr i] % 2 ? 4e-12 : 6e-12)}] }
    set g [lsort -real -unique [concat $g $bt]]
    set v {}; set j 0
    foreach x $g {
        while {[lindex $bt $j+1] < $x} { incr j }
        set t0 [lindex $bt $j]; set t1 [lindex $bt $j+1]
        set a [expr {$t1 > $t0 ? ($x - $t0) / ($t1 - $t0) : 0.0}]
        lappend v [expr {[lindex $bv $j] + $a * ([lindex $bv $j+1] - [lindex $bv $j])}]
    }
    return [list $g $v]
}
# Write columns in ngspice wrdata layout (t v per vector) or plain (t v1 v2).
proc wr {file t cols {plain 0}} {
    set f [open $file w]
    for {set i 0} {$i < [llength $t]} {incr i} {
        set ti [format %.9e [lindex $t $i]]
        set ln [expr {$plain ? $ti : ""}]
        foreach c $cols {
            if {!$plain} { append ln " " $ti }
            append ln " " [format %.9e [lindex $c $i]]
        }
        puts $f $ln
    }
    close $f
}

# ---- synthetic PRBS7 LVDS: known amplitude, edge, skew, jitter, CM ----------
set ui 500e-12; set tr 100e-12; set amp 0.35; set t0 2e-9
set skew 37e-12; set dj 20e-12; set cm0 1.2; set rip 0.01; set fr 1e8
set bits [::tst::prbs::bits 127]
set tend [expr {$t0 + 128 * $ui + 1e-9}]
lassign [nrz $bits $ui $tr $amp $t0 $skew $dj $tend] bt bv
lassign [sample $bt $bv $tend] ts vd
set pi [expr {acos(-1)}]
set vp {}; set vn {}
foreach x $ts d $vd {
    set cm [expr {$cm0 + $rip * sin(2 * $pi * $fr * $x)}]
    lappend vp [expr {$cm + $d / 2}]; lappend vn [expr {$cm - $d / 2}]
}
wr [file join $tmp prbs.txt] $ts [list $vp $vn]

set d [::tst::wave::read [file join $tmp prbs.txt]]
set t [dict get $d t]
lassign [dict get $d cols] rp rn
check read_ncols [expr {[llength [dict get $d cols]] == 2}]
check read_nsamples [expr {[llength $t] == [llength $ts]}]
set rd [lmap a $rp b $rn {expr {$a - $b}}]

# expected: edge phase = skew + mean jitter of the transitions present
set sh {}; set nr 0; set nf 0
for {set k 1} {$k < 127} {incr k} {
    if {[lindex $bits $k] == [lindex $bits $k-1]} continue
    lappend sh [expr {($k % 2 ? -$dj : $dj) / 2.0}]
    if {[lindex $bits $k]} { incr nr } else { incr nf }
}
set off_want [expr {$skew + [tcl::mathop::+ {*}$sh] / [llength $sh]}]

set L [::tst::wave::vod_levels $t $rp $rn $t0 $ui 127]
near vod_high [dict get $L high_mean] $amp 1e-6
near vod_low [dict get $L low_mean] [expr {-$amp}] 1e-6
near vod [dict get $L vod] $amp 1e-6
near vod_min [dict get $L vod_min] $amp 1e-6
near dvod [dict get $L dvod] 0 1e-6
# the two data states at different levels: vod is the worse one, dvod their difference
set rp2 [lmap a $rp b $rn {expr {$a - $b > 0 ? $a + 0.02 : $a}}]
set L2 [::tst::wave::vod_levels $t $rp2 $rn $t0 $ui 127]
near vod_unequal_high [dict get $L2 vod1] [expr {$amp + 0.02}] 1e-6
near vod_unequal_low [dict get $L2 vod0] $amp 1e-6
near vod_unequal [dict get $L2 vod] $amp 1e-6
near vod_max_unequal [dict get $L2 vod_max] [expr {$amp + 0.02}] 1e-6
near dvod_unequal [dict get $L2 dvod] 0.02 1e-6
# the other order (D=0 the larger state): vod stays the smaller, vod_max the larger
set rn3 [lmap a $rp b $rn {expr {$a - $b < 0 ? $b + 0.02 : $b}}]
set L3 [::tst::wave::vod_levels $t $rp $rn3 $t0 $ui 127]
near vod_unequal_low_larger [dict get $L3 vod0] [expr {$amp + 0.02}] 1e-6
near vod_unequal_low_larger_vod [dict get $L3 vod] $amp 1e-6
near vod_unequal_low_larger_vod_max [dict get $L3 vod_max] [expr {$amp + 0.02}] 1e-6

set C [::tst::wave::vcm $t $rp $rn $t0 [expr {$t0 + 60e-9}]]
near vcm_mean [dict get $C mean] $cm0 1e-6
near vcm_pp [dict get $C pp] [expr {2 * $rip}] 1e-6

set E [::tst::wave::eye $t $rd $t0 $ui 127]
near eye_height [dict get $E height] [expr {2 * $amp}] 1e-6
near eye_jitter_pp [dict get $E jitter_pp] $dj 0.1e-12
near eye_width [dict get $E width] [expr {$ui - $dj}] 0.1e-12
near eye_offset [dict get $E crossing_offset] $off_want 0.1e-12

set n [::tst::wave::eye_traces [file join $tmp eye.txt] $t $rd $t0 $ui 127]
set f [open [file join $tmp eye.txt]]; set el [split [string trim [read $f]] \n]; close $f
check eye_traces_rows [expr {[llength $el] == 102 && [llength [lindex $el 1]] == 2 * $n}] \
    "rows [llength $el] cols [llength [lindex $el 1]] n $n"
check eye_traces_count [expr {$n >= 125}] "n $n"

set G [::tst::wave::edges $t $rd $t0 0.2 0.8]
near rise_mean [dict get $G rise_mean] [expr {0.6 * $tr}] 0.05e-12
near rise_max [dict get $G rise_max] [expr {0.6 * $tr}] 0.05e-12
near fall_mean [dict get $G fall_mean] [expr {0.6 * $tr}] 0.05e-12
near fall_max [dict get $G fall_max] [expr {0.6 * $tr}] 0.05e-12
check n_rise [expr {[dict get $G n_rise] == $nr}] "got [dict get $G n_rise] want $nr"
check n_fall [expr {[dict get $G n_fall] == $nf}] "got [dict get $G n_fall] want $nf"

# ---- smaller amplitude -> smaller eye ---------------------------------------
set E2 [::tst::wave::eye $t [lmap x $rd {expr {$x * 0.5}}] $t0 $ui 127]
check eye_smaller_amp [expr {[dict get $E2 height] < [dict get $E height] - 0.3}] \
    "[dict get $E2 height] vs [dict get $E height]"

# ---- negative: flat lines must error ----------------------------------------
set flat [lmap x $t {expr {0.1}}]
set zero [lmap x $t {expr {0.0}}]
fails eye_flat_errors   {::tst::wave::eye $t $flat $t0 $ui 127}
fails eye_zero_errors   {::tst::wave::eye $t $zero $t0 $ui 127}
fails edges_flat_errors {::tst::wave::edges $t $flat $t0 0.2 0.8}
fails edges_zero_errors {::tst::wave::edges $t $zero $t0 0.2 0.8}
fails vod_flat_errors   {::tst::wave::vod_levels $t $flat $zero $t0 $ui 127}
fails dcd_flat_errors   {::tst::wave::dcd $t $flat $t0 $ui 0}
fails vcm_empty_window  {::tst::wave::vcm $t $rp $rn 5e-9 5e-9}
fails traces_flat_errors {::tst::wave::eye_traces [file join $tmp x.txt] $t $flat $t0 $ui 127}

# ---- DCD on a clock: high pulses ui-2*delta, low ui+2*delta -> dcd = 2*delta
set delta 5e-12
set clk {}; for {set k 0} {$k < 64} {incr k} { lappend clk [expr {$k % 2}] }
set tend2 [expr {$t0 + 65 * $ui}]
# dj=-2*delta in nrz: rising edges (odd k) late by delta, falling early by delta
lassign [nrz $clk $ui $tr $amp $t0 0 [expr {-2 * $delta}] $tend2] bt bv
lassign [sample $bt $bv $tend2] tc vc
wr [file join $tmp clk.txt] $tc [list $vc] 1
set dc [::tst::wave::read [file join $tmp clk.txt] -format plain]
set vc2 [lindex [dict get $dc cols] 0]
near read_plain [lindex $vc2 end] [lindex $vc end] 1e-9
near dcd_clock [::tst::wave::dcd [dict get $dc t] $vc2 $t0 $ui 0] [expr {2 * $delta}] 0.05e-12
lassign [nrz $bits $ui $tr $amp $t0 0 0 $tend] bt bv
lassign [sample $bt $bv $tend] tq vq
near dcd_prbs_nojitter [::tst::wave::dcd $tq $vq $t0 $ui 0] 0 0.05e-12

# ---- a sample exactly on the threshold: one crossing, direction of the side it comes from
set xs [::tst::wave::Crossings {0.0 1.0 2.0 3.0 4.0 5.0 6.0} {1.0 0.5 0.0 -0.5 -1.0 0.0 1.0} 0.0 -1.0]
check crossing_on_sample_count [expr {[llength $xs] == 2}] "got $xs"
check crossing_on_sample_dir [expr {[lmap x $xs {lindex $x 1}] eq {-1 1}}] "got $xs (falling through 0 at t=2, rising at t=5)"
near crossing_on_sample_t [lindex $xs 0 0] 2.0 1e-12

# ---- settle: 1 - exp(-t/tau), 1 % band -> tau*ln(100) -----------------------
set tau 1e-6; set tt {}; set vv {}
for {set i 0} {$i <= 2000} {incr i} {
    set x [expr {$i * 5e-9}]
    lappend tt $x; lappend vv [expr {1 - exp(-$x / $tau)}]
}
near settle_exp [::tst::wave::settle $tt $vv 1.0 0.01 0] [expr {$tau * log(100)}] 0.005e-6
near settle_from_tstart [::tst::wave::settle $tt $vv 1.0 0.01 1e-6] [expr {$tau * log(100) - 1e-6}] 0.005e-6
check settle_never [expr {[::tst::wave::settle $tt $vv 2.0 0.01 0] == -1}]
near settle_already [::tst::wave::settle $tt $vv 1.0 0.01 9e-6] 0 0
fails settle_after_end {::tst::wave::settle $tt $vv 1.0 0.01 1}

puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail > 0}]
