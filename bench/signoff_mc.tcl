#!/usr/bin/env tclsh
# Mismatch Monte Carlo report: for every MC row of spec/spec.tcl (bench mc) the mean, sigma,
# min, max over runs and lanes, and the margin in sigma from the mean to each limit of the row;
# a row judged on two figures (mc_swing: the lower limit on the smaller data state, the upper on
# the larger, ::tst::spec::judged) has one line per figure, the second named <id>.<key_max>.
#   tclsh bench/signoff_mc.tcl -results FILE -dut DUT -out PREFIX ?-at {corner temp vdd}?
# One report per MC condition (the condition {corner temp vdd} whose mismatch section
# <corner>_mm the runs ran at, ::tst::spec::mm_condition): every condition of the results, or
# -at's alone (which must have runs). For each, P = PREFIX_<corner>_<temp>_<vdd>: P.md (table, its
# title naming the condition), P.dat (one line per run: seed lane value per row) and, when
# build/venv has matplotlib, P_hist.png (bench/signoff_mc_hist.py). Prints one
# "MC row n mean sigma min max at <corner>_<temp>_<vdd>" line per row and condition (what
# tests/test_mc_seed.tcl compares). Exit 1 if a run failed, a row has no value, a run is at no
# MC section, or a condition has no run.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]

namespace eval ::tst::mcrep {}

# {n mean sigma min max} of a list (sigma: n-1 sample deviation; 0 for one value).
proc ::tst::mcrep::stats {vs} {
    set n [llength $vs]
    set m [expr {[::tcl::mathop::+ 0.0 {*}$vs]/$n}]
    set s 0.0
    if {$n > 1} {
        foreach v $vs { set s [expr {$s + ($v-$m)**2}] }
        set s [expr {sqrt($s/($n-1))}]
    }
    return [list $n $m $s [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs]]
}

# Margin in sigma from the mean to a limit (positive = inside); "-" without limit, Inf for sigma 0.
proc ::tst::mcrep::ksigma {mean sigma lim side} {
    if {$lim eq ""} { return - }
    set d [expr {$side eq "lo" ? $mean - $lim : $lim - $mean}]
    if {$sigma == 0} { return [expr {$d >= 0 ? "Inf" : "-Inf"}] }
    return [format %.2f [expr {$d/$sigma}]]
}

# The condition {corner temp vdd} of an MC run (its mismatch section's corner), from the result or,
# for a failed run, its args (bench/run.tcl's BENCH DUT CORNER TEMP VDD ..); "" when none
proc ::tst::mcrep::cond_of {r} {
    if {[dict exists $r corner] && [dict exists $r temp] && [dict exists $r vdd]} {
        return [::tst::spec::mm_condition [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
    }
    if {[dict exists $r args] && ![catch {llength [dict get $r args]} n] && $n >= 5} {
        return [::tst::spec::mm_condition {*}[lrange [dict get $r args] 2 4]]
    }
    return ""
}
proc ::tst::mcrep::cname {c} { join $c _ }

proc ::tst::mcrep::main {argv} {
    set o [dict create -results "" -dut "" -out "" -at ""]
    foreach {k v} $argv { dict set o $k $v }
    set f [dict get $o -results]
    if {![file exists $f]} { puts "MC report: no results file $f"; exit 1 }
    source $f
    # the runs by condition; an entry that is not a run, or a run at no mismatch section, fails
    set by [dict create]; set bad 0
    foreach r $results {
        if {[catch {dict get $r bench} b]} { incr bad; puts "MC results: an entry that is not a run (no bench): [string range $r 0 80]"; continue }
        if {$b ne "mc"} continue
        set c [cond_of $r]
        if {$c eq ""} { incr bad; puts "MC results: a run at no mismatch section (<corner>_mm): [string range $r 0 80]"; continue }
        dict lappend by $c $r
    }
    set at [dict get $o -at]
    set conds [expr {$at ne "" ? [list $at] : [lsort [dict keys $by]]}]
    if {![llength $conds]} { incr bad; puts "MC results: no MC run in $f" }
    foreach c $conds {
        if {![dict exists $by $c]} { incr bad; puts "MC results: no run at [join $c { }] in $f"; continue }
        incr bad [report [dict get $by $c] $c $f [dict get $o -dut] "[dict get $o -out]_[cname $c]"]
    }
    exit [expr {$bad > 0}]
}

# The report of one condition's runs R: writes out.md, out.dat, out_hist.png; returns the count
# of failed runs and figures that are not numbers
proc ::tst::mcrep::report {results cond f dut out} {
    global root here
    set rows [lmap r [::tst::spec::rows] {expr {[dict get $r bench] eq "mc" ? $r : [continue]}}]
    # one column per judged figure {label row key lo hi} (::tst::spec::judged): the row id, and
    # for a row judged on a second figure for its upper limit (mc_swing: the larger data state)
    # a second column <id>.<key_max> with that limit
    set cols {}
    foreach row $rows {
        set J [::tst::spec::judged $row]
        foreach p $J {
            lassign $p k lo hi
            set lab [expr {$k eq [dict get $row key] ? [dict get $row id] : "[dict get $row id].$k"}]
            lappend cols [list $lab $row $k $lo $hi]
        }
    }
    set bad 0; set nruns 0; set seeds {}
    set data {}
    foreach r $results {
        if {[catch {dict get $r bench} b]} { incr bad; puts "MC results: an entry that is not a run (no bench): [string range $r 0 80]"; continue }
        if {$b ne "mc"} continue
        if {[dict exists $r failed]} { incr bad; puts "MC run failed: [dict get $r args]"; continue }
        incr nruns
        regexp -- {-seed (\d+)} [dict get $r args] -> seed
        if {![info exists seed]} { set seed ? }
        if {![llength [dict keys $r lane*]]} { incr bad; puts "MC run seed $seed: no lane figures" }
        foreach lk [lsort [dict keys $r lane*]] {
            set line [list $seed $lk]
            foreach c $cols {
                lassign $c lab row k
                if {[dict exists $r $lk $k]} { set v [dict get $r $lk $k] } else { set v MISSING }
                lappend line $v
                # a figure that is missing, NaN, Inf or text is not a sample: the report fails
                if {[string is double -strict $v] && ![catch {expr {abs($v) < Inf}} fin] && $fin} { dict lappend data $lab $v } \
                else { incr bad; puts "MC run seed $seed $lk: $lab = '$v' is not a number" }
            }
            lappend seeds $line
        }
    }
    set at [join $cond _]
    file mkdir [file dirname $out]
    set fh [open $out.dat w]
    puts $fh "# seed lane [join [lmap c $cols {lindex $c 0}]]  (SI units; $dut at [join $cond { }], $f)"
    foreach l [lsort -integer -index 0 $seeds] { puts $fh [join $l] }
    close $fh
    lassign $cond ck ct cv
    set md [list "Mismatch Monte Carlo, $dut at $ck $ct C $cv V (section [::tst::spec::mm_section $ck]): $nruns run(s), $bad failed run(s) or figure(s) (results: [file tail $f])" "" \
        "| row | limit | unit | n | mean | sigma | min | max | margin to min (sigma) | margin to max (sigma) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach c $cols {
        lassign $c id row k lo hi
        set sc [dict get $row scale]
        set lim [string trim "[expr {$lo ne "" ? ">= [expr {$lo*$sc}]" : ""}] [expr {$hi ne "" ? "<= [expr {$hi*$sc}]" : ""}]"]
        if {![dict exists $data $id]} {
            incr bad
            lappend md "| $id | $lim | [dict get $row unit] | 0 | not measured | | | | | |"
            puts "MC $id 0 - - - - at $at"
            continue
        }
        lassign [stats [dict get $data $id]] n m s mn mx
        set F [lmap x [list $m $s $mn $mx] {format %.4g [expr {$x*$sc}]}]
        lappend md "| $id | $lim | [dict get $row unit] | $n | [join $F { | }] | [ksigma $m $s $lo lo] | [ksigma $m $s $hi hi] |"
        puts "MC $id $n [join $F] at $at"
    }
    lappend md "" "sigma: sample standard deviation (n-1). Margin in sigma = (mean - min limit)/sigma or (max limit - mean)/sigma;\
        with few runs these are rough. Per-run values: [file tail $out].dat."
    set py [file join $root build venv bin python]
    if {[file executable $py] && $nruns > 0} {
        if {[catch {exec $py [file join $here signoff_mc_hist.py] $out.dat ${out}_hist.png "$dut mismatch MC at $ck $ct C $cv V ($nruns runs)" 2>@1} e]} {
            lappend md "" "histogram: not generated ($e)"
        } else {
            lappend md "" "histogram: [file tail $out]_hist.png"
        }
    } else { lappend md "" "histogram: not generated (no build/venv python or no runs)" }
    set fh [open $out.md w]; puts $fh [join $md \n]; close $fh
    puts "MC report -> $out.md"
    return $bad
}
::tst::mcrep::main $argv
