#!/usr/bin/env tclsh
# The same Monte Carlo seed gives the same figures twice, and the seeds of a run differ
# (else no mismatch is drawn). RUNS-run MC (bench/sweep.tcl -mc RUNS), run twice, compared run
# by run on every measured figure and on the MC report (bench/signoff_mc.tcl).
#   tclsh tests/test_mc_seed.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx? ?-seed 9001? ?-runs 2?
#       ?-reference FILE? ?-second FILE? ?-out DIR?   |   tclsh tests/test_mc_seed.tcl -selftest 1
# -reference: a RUNS-run MC results file made earlier with the same seed (make test's MC stage,
# bench/sweep.tcl -mc 2 -seed S) stands for the first of the two runs; only one is simulated.
# -second: a results file stands for the second run too, nothing is simulated (the selftest's
# planted runs). -out: folder of the two MC reports (default build/mc_seed). -mcreport SCRIPT:
# the MC report script (default bench/signoff_mc.tcl; the selftest plants one that prints nothing).
# Each results file must hold exactly the runs of seeds S .. S+RUNS-1, none failed, every figure a
# number. Exit 0 pass, 1 fail (one "FAIL: <reason>" line each). Uses $JOBS parallel ngspice runs
# (default 2).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# the keys of a result dict that are not figures (::tst::an::metadata)
source [file join $root spec spec.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -source schematic -seed 9001 -runs 2 -reference "" -second "" \
    -out [file join $root build mc_seed] -mcreport [file join $root bench signoff_mc.tcl] -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_mc_seed: unknown option $k"; exit 2 }
    dict set o $k $v
}
if {![info exists ::env(JOBS)]} { set ::env(JOBS) 2 }
set dut [dict get $o -dut]; set src [dict get $o -source]
set t0 [::tcl::clock::milliseconds]
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
# a finite number (NaN, Inf and text are not)
proc num {v} { expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e308*10}} z] && $z} }

# The gate's two judgements, on run dicts {seed {laneK {figure value ...} instance {idd ..}} ...}:
# same seed -> same figures (printed %.6g, the precision of the RESULT lines), both ways: a seed,
# lane or figure of either run that the other lacks, and a figure that is not a number (NaN, text)
# in either, differ. Returns the differences, one message each (none = repeat holds).
proc repeat_diffs {A B} {
    set out {}
    dict for {s a} $A {
        if {![dict exists $B $s]} { lappend out "seed $s missing in the second run"; continue }
        set b [dict get $B $s]
        dict for {lk d} $a {
            dict for {k v} $d {
                if {![dict exists $b $lk $k]} { lappend out "seed $s $lk $k: $v, missing in the second run"; continue }
                set w [dict get $b $lk $k]
                if {![num $v] || ![num $w]} { lappend out "seed $s $lk $k: $v vs $w, not a number"; continue }
                if {[format %.6g $v] ne [format %.6g $w]} { lappend out "seed $s $lk $k: $v vs $w" }
            }
        }
        dict for {lk d} $b {
            dict for {k w} $d { if {![dict exists $a $lk $k]} { lappend out "seed $s $lk $k: $w only in the second run" } }
        }
    }
    dict for {s -} $B { if {![dict exists $A $s]} { lappend out "seed $s only in the second run" } }
    return $out
}
# different seeds -> different draws: every two seeds of a run must differ in lane 0's swing or
# CM (%.6g). Two independent mismatch draws agreeing to 6 digits in both is no chance event (the
# MC spread of the swing is mV, 6 digits resolve 0.4 uV): identical draws mean the seed did not
# reach the deck or two seeds alias. With fewer than 2 seeds there is nothing to compare: that
# fails too. Returns {} when the draws differ, else the messages.
proc draws_differ {A} {
    set seeds [dict keys $A]
    if {[llength $seeds] < 2} { return [list "[llength $seeds] seed(s) ([join $seeds ,]): at least 2 are needed to see different draws"] }
    set out {}; set fp {}
    foreach s $seeds {
        set f {}
        foreach k {vod vcm} {
            if {![dict exists $A $s lane0 $k] || ![num [dict get $A $s lane0 $k]]} { lappend out "seed $s: no lane0 $k to compare draws with"; break }
            lappend f [format %.6g [dict get $A $s lane0 $k]]
        }
        if {[llength $f] == 2} { lappend fp $s $f }
    }
    foreach {s1 f1} $fp {
        foreach {s2 f2} $fp {
            if {$s1 < $s2 && $f1 eq $f2} { lappend out "seeds $s1 and $s2 gave identical vod and vcm: no mismatch drawn" }
        }
    }
    return $out
}

# A results file (bench/sweep.tcl -mc) -> run dict {seed {laneK {..} instance {..}}}; a FAIL line
# for a missing or unreadable file, a garbled or failed run, a run without a seed, a seed twice,
# a figure that is not a number, and seeds other than the expected ones (S .. S+RUNS-1).
proc load {tag f} {
    global o
    set R {}
    if {![file exists $f]} { bad "$tag: no MC results $f"; return $R }
    if {[catch {source $f} err]} { bad "$tag: $f does not read: [lindex [split $err \n] 0]"; return $R }
    if {![info exists results] || ![string is list $results]} { bad "$tag: $f sets no results list"; return $R }
    foreach r $results {
        if {[catch {dict size $r}] || ![dict exists $r args]} { bad "$tag: $f: garbled run entry '[string range $r 0 59]'"; continue }
        if {[dict exists $r failed]} { bad "$tag: run failed: [dict get $r args]"; continue }
        if {![regexp -- {-seed (\d+)} [dict get $r args] -> s]} { bad "$tag: run without a seed: [dict get $r args]"; continue }
        if {[dict exists $R $s]} { bad "$tag: seed $s twice in $f"; continue }
        set d {}
        dict for {k v} $r {
            if {[string match lane* $k]} { dict set d $k $v } elseif {$k ni [::tst::an::metadata]} { dict set d instance $k $v }
        }
        if {![llength [dict keys $d lane*]]} { bad "$tag: seed $s has no lane figures"; continue }
        dict for {lk fd} $d { dict for {k v} $fd { if {![num $v]} { bad "$tag: seed $s $lk $k: '$v' is not a number" } } }
        dict set R $s $d
    }
    set want {}
    for {set i 0} {$i < [dict get $o -runs]} {incr i} { lappend want [expr {[dict get $o -seed] + $i}] }
    if {[lsort -integer [dict keys $R]] ne $want} {
        bad "$tag: [dict size $R] run(s) with results, seeds [join [lsort -integer [dict keys $R]] ,]; expected seeds [join $want ,] (-seed [dict get $o -seed], -runs [dict get $o -runs])"
    }
    return $R
}
# The MC report of a results file: its "MC <row> n mean sigma min max" lines, sorted; a FAIL line
# when the report script fails, prints none, or a row has no value.
proc report {tag f} {
    global o dut
    set rc [catch {exec tclsh [dict get $o -mcreport] -results $f -dut $dut -out [file join [dict get $o -out] $tag] 2>@1} rep]
    set M [lsort [regexp -all -inline -line {^MC mc_\S+ .*$} $rep]]
    set first [lindex [split [string trim $rep] \n] 0]
    if {![llength $M]} { bad "$tag: MC report empty (no 'MC mc_..' line from [file tail [dict get $o -mcreport]]): $first" }
    foreach l $M { if {[lindex $l 2] == 0} { bad "$tag: MC report row [lindex $l 1] has no value" } }
    if {$rc} { bad "$tag: MC report failed (exit 1): $first" }
    return $M
}

# -selftest 1: the judgements on planted run dicts, each side of their limit, then the main path
# on planted results files (-reference, -second; no simulation), each failing case with its reason
if {[dict get $o -selftest]} {
    set A {101 {lane0 {vod 0.350123 vcm 1.20011} instance {idd 0.00995}} 102 {lane0 {vod 0.351456 vcm 1.19876} instance {idd 0.00994}}}
    set ok 1
    # copies of A with one value planted / one key removed (A itself stays as it is)
    proc with {d args} { dict set d {*}$args; return $d }
    proc without {d args} { dict unset d {*}$args; return $d }
    # want "": the judgement holds (no message); else every message must match the regexp want
    proc expect {name got want} {
        global ok
        set pass [expr {$want eq "" ? [llength $got] == 0 : [llength $got] > 0 && [llength [lsearch -all -not -regexp $got $want]] == 0}]
        puts "[expr {$pass ? "ok  " : "FAIL"}]  $name: [expr {[llength $got] ? [join $got {; }] : "holds"}][expr {$pass || $want eq "" ? "" : " (want /$want/)"}]"
        if {!$pass} { set ok 0 }
    }
    expect "same seed, same figures" [repeat_diffs $A $A] ""
    expect "same seed, one figure 1 in the 6th digit off" [repeat_diffs $A [with $A 102 lane0 vod 0.351457]] {^seed 102 lane0 vod: 0.351456 vs 0.351457$}
    expect "same seed, an instance figure off" [repeat_diffs $A [with $A 101 instance idd 0.00996]] {^seed 101 instance idd: }
    expect "same seed, a figure missing in the second run" [repeat_diffs $A [without $A 101 lane0 vcm]] {^seed 101 lane0 vcm: .*missing in the second run$}
    expect "same seed, a run missing in the second run" [repeat_diffs $A [dict remove $A 102]] {^seed 102 missing in the second run$}
    expect "same seed, an extra seed in the second run" [repeat_diffs $A [with $A 103 [dict get $A 101]]] {^seed 103 only in the second run$}
    expect "same seed, an extra figure in the second run" [repeat_diffs $A [with $A 101 lane0 eye_h 0.687]] {^seed 101 lane0 eye_h: 0.687 only in the second run$}
    expect "same seed, an extra lane in the second run" [repeat_diffs $A [with $A 102 lane1 [dict get $A 102 lane0]]] {^seed 102 lane1 (vod|vcm): .* only in the second run$}
    expect "same seed, NaN in the first run" [repeat_diffs [with $A 101 lane0 vod NaN] $A] {^seed 101 lane0 vod: NaN vs .*not a number$}
    expect "same seed, NaN in both runs" [repeat_diffs [with $A 101 lane0 vod NaN] [with $A 101 lane0 vod NaN]] {^seed 101 lane0 vod: NaN vs NaN, not a number$}
    expect "same seed, text in the second run" [repeat_diffs $A [with $A 102 lane0 vcm abc]] {^seed 102 lane0 vcm: .* vs abc, not a number$}
    expect "different seeds, different draws" [draws_differ $A] ""
    expect "different seeds, identical draws" [draws_differ [with $A 102 lane0 [dict get $A 101 lane0]]] {^seeds 101 and 102 gave identical vod and vcm}
    expect "different seeds, only the CM differs" [draws_differ [with $A 102 lane0 vod 0.350123]] ""
    set A3 [with $A 103 {lane0 {vod 0.348765 vcm 1.20234}}]
    expect "3 seeds, all draws differ" [draws_differ $A3] ""
    expect "3 seeds, the 1st and 3rd identical" [draws_differ [with $A3 103 lane0 [dict get $A 101 lane0]]] {^seeds 101 and 103 gave identical}
    expect "1 seed: nothing to compare" [draws_differ [dict remove $A 102]] {^1 seed\(s\) \(101\): at least 2}
    expect "no seed" [draws_differ {}] {^0 seed\(s\)}
    expect "a seed without lane0 vod" [draws_differ [without $A 102 lane0 vod]] {^seed 102: no lane0 vod}
    expect "a seed with lane0 vcm NaN" [draws_differ [with $A 101 lane0 vcm NaN]] {^seed 101: no lane0 vcm}

    # the main path on planted results files: a tran lane with every figure, seeds 9001 9002
    set sd [file join $root build mc_seed selftest]
    file delete -force $sd; file mkdir $sd
    proc run {seed vod vcm} {
        dict create bench mc dut tst_tx_s4_l1 corner tt_mm temp 27 vdd 1.8 source schematic wall 100 \
            args [list tran tst_tx_s4_l1 tt_mm 27 1.8 -source schematic -form short -seed $seed] idd 0.00995 idd_lane 0.00995 \
            lane0 [dict create vod $vod vod_max [expr {$vod + 1e-4}] vod1 [expr {$vod + 1e-4}] vod0 $vod dvod 1e-4 vod_min [expr {$vod - 8e-3}] \
                vcm $vcm vocm_err [expr {$vcm - 0.9}] vcm_pp 0.11 eye_h 0.687 eye_w 9.9e-10 jitter 9e-12 trise 9.6e-11 tfall 9.6e-11 dcd 3.4e-12 settle 3.5e-7]
    }
    set good [list [run 9001 0.350123 0.89311] [run 9002 0.351456 0.89421]]
    proc plant {name txt} { set f [file join $::sd $name.tcl]; set fh [open $f w]; puts -nonewline $fh $txt; close $fh; return $f }
    proc results {runs} { list set results $runs }
    set gf [plant good [results $good]]
    set cases [list \
        "control: the same planted run twice" [list -reference $gf -second $gf] "" \
        "missing -reference file" [list -reference [file join $sd none.tcl] -second $gf] {reference: no MC results .*none\.tcl} \
        "garbled results file" [list -reference [plant garbled "set results \{\{bench mc args"] -second $gf] {reference: .* does not read} \
        "results file without a results list" [list -reference [plant nolist "set x 1"] -second $gf] {reference: .* sets no results list} \
        "results file with a garbled run entry" [list -reference $gf -second [plant entry [results [list [lindex $good 0] {bench mc args}]]]] {second: .*garbled run entry} \
        "3-seed reference" [list -reference [plant three [results [concat $good [list [run 9003 0.349 0.895]]]]] -second $gf] {reference: 3 run\(s\) with results, seeds 9001,9002,9003; expected seeds 9001,9002} \
        "reference of another seed" [list -reference [plant other [results [list [run 1 0.350123 0.89311] [run 2 0.351456 0.89421]]]] -second $gf] {reference: .*seeds 1,2; expected seeds 9001,9002} \
        "NaN figure" [list -reference [plant nan [results [lreplace $good 1 1 [dict replace [lindex $good 1] lane0 [dict replace [dict get [lindex $good 1] lane0] vod NaN]]]]] -second $gf] {reference: seed 9002 lane0 vod: 'NaN' is not a number} \
        "text figure in the second run" [list -reference $gf -second [plant text [results [lreplace $good 0 0 [dict replace [lindex $good 0] idd abc]]]]] {second: seed 9001 instance idd: 'abc' is not a number} \
        "failed run" [list -reference $gf -second [plant failed [results [list [lindex $good 0] [dict create bench mc args "tran tst_tx_s4_l1 tt_mm 27 1.8 -seed 9002" failed 1]]]]] {second: run failed: .*-seed 9002} \
        "second run differs in the 6th digit" [list -reference $gf -second [plant differs [results [lreplace $good 0 0 [run 9001 0.350124 0.89311]]]]] {seed 9001 lane0 vod: 0.350123 vs 0.350124} \
        "identical draws of the two seeds" [list -reference [plant same [results [list [run 9001 0.35 0.893] [run 9002 0.35 0.893]]]] -second [file join $sd same.tcl]] {seeds 9001 and 9002 gave identical vod and vcm} \
        "empty MC report" [list -reference $gf -second $gf -mcreport [file join $here cases mc_report_empty.tcl]] {reference: MC report empty} ]
    foreach {name args want} $cases {
        set rc [catch {exec tclsh [info script] -dut tst_tx_s4_l1 -seed 9001 -runs 2 -out [file join $sd out] {*}$args 2>@1} txt]
        regsub {\n?child process exited abnormally$} $txt {} txt
        set lines [split $txt \n]
        if {$want eq ""} {
            set pass [expr {$rc == 0 && [llength [lsearch -all -regexp $lines {^FAIL}]] == 0 && [regexp {: PASS, } $txt]}]
            set why [lsearch -inline -regexp $lines {^test_mc_seed }]
        } else {
            set why [lsearch -inline -regexp $lines "^FAIL: .*$want"]
            set pass [expr {$rc == 1 && $why ne "" && ![string match "*while executing*" $txt]}]
        }
        puts "[expr {$pass ? "ok  " : "FAIL"}]  main path, $name: [expr {$why ne "" ? $why : "exit $rc"}]"
        if {!$pass} { set ok 0; puts "      want [expr {$want eq "" ? "exit 0, PASS" : "exit 1 and a FAIL line /$want/"}]; got:\n$txt" }
    }
    puts "test_mc_seed selftest: [expr {$ok ? "PASS" : "FAIL"}]"
    exit [expr {!$ok}]
}

# --- the gate: two MC runs of the same seeds ----------------------------------------------------
set files {}
foreach tag {reference second} {
    set f [dict get $o -$tag]
    if {$f eq ""} {
        # simulated: tags seedtestA / seedtestB of bench/sweep.tcl
        set st [expr {$tag eq "reference" ? "seedtestA" : "seedtestB"}]
        set f [file join $root build results $src ${dut}_$st.tcl]
        file delete $f
        if {[catch {exec tclsh [file join $root bench sweep.tcl] -dut $dut -mc [dict get $o -runs] -seed [dict get $o -seed] -source $src -tag $st 2>@1} log]} {
            puts $log; bad "$tag: sweep $st failed"
        }
    }
    set f0 $fail
    set R($tag) [load $tag $f]
    # a reference that cannot be read: the second run would compare with nothing
    if {$tag eq "reference" && $fail && [dict get $o -reference] ne ""} { break }
    # the MC report only of a file that reads as it should (bench/signoff_mc.tcl fails with a
    # traceback on a NaN figure or a garbled run)
    set M($tag) [expr {$fail == $f0 ? [report $tag $f] : {}}]
}
if {!$fail || [info exists M(second)]} {
    foreach m [repeat_diffs $R(reference) $R(second)] { bad $m }
    if {[llength $M(reference)] && [llength $M(second)] && $M(reference) ne $M(second)} { bad "MC report differs:\n  [join $M(reference) "\n  "]\n  vs\n  [join $M(second) "\n  "]" }
    foreach tag {reference second} { foreach m [draws_differ $R($tag)] { bad "$tag: $m" } }
}
set seeds [dict keys $R(reference)]
puts [format "test_mc_seed (%s %s, seeds %s%s): %s, wall %.1f s" $dut $src [join $seeds ,] \
    [expr {[dict get $o -second] ne "" ? ", no simulation: -second" : ""}] [expr {$fail ? "FAIL" : "PASS"}] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
if {[info exists M(reference)]} { foreach l $M(reference) { puts "  $l" } }
exit [expr {$fail > 0}]
