#!/usr/bin/env tclsh
# The split transient bench against the single bench (issue 'Post-layout benches at a quarter of
# today's cost'): bench/run.tcl runs, at each condition, the transient bench as the project runs
# it (tran: the start-up bench, then the PRBS7 bench from the state it wrote) and the single
# bench (single: power-up, start-up window, warm-up and the same PRBS7 window in one transient),
# side by side on the same DUT netlist, and every figure of every lane must agree within the
# tolerance of spec/spec.tcl ::tst::spec::split_tol. It prints the CPU of each (the ngspice
# process, recorded by the deck itself: ::tst::ng::deck_cpu) and their ratio, and ngspice's transient
# iterations (exact, free of the machine's load):
#   tclsh tests/test_bench_split.tcl -dut DUT ?-source schematic|rcx? ?-form ci|typ|short|long?
#       ?-dutnet FILE? ?-jobs N? ?-out DIR? ?-collect 1?
# -collect 1: judge the run folders already in DIR (<corner>_<temp>_<vdd>/{single,tran}), no run.
# -form: the conditions (spec/spec.tcl ::tst::spec::conditions; default ci: tt and the long form's two
# extremes).
#   tclsh tests/test_bench_split.tcl -selftest 1
# -jobs: runs at once (default 2: the two benches of a condition side by side, so that their CPU
# seconds see the same machine). Writes DIR/compare.md (default build/bench_split/<source>/<dut>/)
# and prints one "SPEEDUP" line per condition and one for the whole run. Exit 1 on a figure out
# of tolerance, missing or not a number, on a failed run, and on a figure of the analysis that has
# no tolerance.
# -selftest 1: no bench run. The judge on planted result pairs: equal -> PASS; every figure moved
# up and down just inside its tolerance -> PASS, just past -> FAIL naming that figure and lane and
# no other; on four lanes one lane moved -> FAIL naming that lane alone; a figure missing on either
# side, a NaN, text, a failed run and a results file that does not read -> FAIL; every figure of
# the transient bench's analysis has a tolerance, and settling's is one CMFB clock period. The CPU
# figure (::tst::ng::deck_cpu) against an independent measurement: one small ngspice deck (an R-C
# step, ~1.5 s) whose control block records deck_cpu, held against the CPU of this process's children
# around the run (/proc/self/stat cutime + cstime: ngspice and its short shell), within 15 % and
# 0.15 s; the same judge fails planted figures at half and twice the measured CPU.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root spec spec.tcl]
source [file join $root bench lib analyse.tcl]
source [file join $root spec unmet.tcl]
set o [dict create -dut tst_tx_s4_l1 -source rcx -form ci -dutnet "" -jobs 2 -out "" -collect 0 -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_bench_split: unknown option $k"; exit 2 }
    dict set o $k $v
}
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc num {v} { expr {[string is double -strict $v] && $v == $v && abs($v) != Inf} }

# Figures compared: the instance figures and every lane figure of the transient bench's analysis
# {key lane} (lane "" = instance figure).
proc figures {l} {
    set f [lmap k [::tst::an::instance_figures tran] {list $k ""}]
    for {set i 0} {$i < $l} {incr i} { foreach k [concat [::tst::an::figures tran] vcm] { lappend f [list $k lane$i] } }
    return $f
}
# The judge: single and split result dicts of l lanes -> list of {key lane single split diff
# allowed verdict} (verdict ok | OUT | MISSING | NAN); figures without a tolerance are an error.
proc judge {single split l} {
    set tol [::tst::spec::split_tol]
    set out {}
    foreach f [figures $l] {
        lassign $f k lk
        if {![dict exists $tol $k]} { error "figure $k has no tolerance in ::tst::spec::split_tol" }
        lassign [dict get $tol $k] kind t
        set path [expr {$lk eq "" ? [list $k] : [list $lk $k]}]
        set a ""; set b ""
        if {[dict exists $single {*}$path]} { set a [dict get $single {*}$path] }
        if {[dict exists $split {*}$path]} { set b [dict get $split {*}$path] }
        if {$a eq "" || $b eq ""} { lappend out [list $k $lk $a $b - - MISSING]; continue }
        if {![num $a] || ![num $b]} { lappend out [list $k $lk $a $b - - NAN]; continue }
        set allowed [expr {$kind eq "rel" ? $t * abs($a) : $t}]
        set d [expr {$b - $a}]
        lappend out [list $k $lk $a $b $d $allowed [expr {abs($d) <= $allowed ? "ok" : "OUT"}]]
    }
    return $out
}
proc verdicts_bad {rows} { lmap r $rows { expr {[lindex $r 6] ne "ok" ? $r : [continue]} } }
proc read_result {f} {
    set result {}
    if {![file exists $f]} { error "no results file $f" }
    if {[catch {source $f} err]} { error "$f does not read: [lindex [split $err \n] 0]" }
    if {![dict exists $result bench]} { error "$f holds no bench result" }
    return $result
}

# ---- selftest -------------------------------------------------------------------------------
if {[dict get $o -selftest]} {
    set nok 0
    proc expect {name rows want {names {}}} {
        global nok
        set b [verdicts_bad $rows]
        set got [expr {[llength $b] ? "FAIL" : "PASS"}]
        set nm [lsort -unique [lmap r $b {string trim "[lindex $r 1] [lindex $r 0]"}]]
        if {$got ne $want || ($want eq "FAIL" && $names ne "" && $nm ne [lsort $names])} {
            bad "selftest $name: $got [join $nm {, }] (want $want [join $names {, }])"
        } else { incr nok }
    }
    # tolerance table: every figure of the analysis, settling's one CMFB period
    foreach f [figures 1] {
        if {![dict exists [::tst::spec::split_tol] [lindex $f 0]]} { bad "selftest: figure [lindex $f 0] has no tolerance" }
    }
    if {abs([lindex [dict get [::tst::spec::split_tol] settle] 1] - 1.0/$::tst::bench::fclk) > 1e-15} {
        bad "selftest: the settling tolerance is not one CMFB clock period (1/::tst::bench::fclk)"
    } else { incr nok }
    # a planted result of l lanes, every figure different
    proc base {l} {
        set r [dict create bench tran idd [expr {9.3e-3 * $l}] idd_lane 9.3e-3]
        set k 0
        for {set i 0} {$i < $l} {incr i} {
            foreach f [concat [::tst::an::figures tran] vcm] {
                incr k
                set v [switch -- $f {
                    trise - tfall - eye_w - jitter - dcd { expr {(100 + $k) * 1e-12} }
                    settle { expr {(350 + $k) * 1e-9} }
                    default { expr {0.3 + $k * 1e-3} }
                }]
                dict set r lane$i $f $v
            }
        }
        return $r
    }
    set b1 [base 1]
    expect "equal" [judge $b1 $b1 1] PASS
    foreach f [figures 1] {
        lassign $f k lk
        lassign [dict get [::tst::spec::split_tol] $k] kind t
        set path [expr {$lk eq "" ? [list $k] : [list $lk $k]}]
        set v [dict get $b1 {*}$path]
        foreach {side sg} {up 1 down -1} {
            foreach {how m want} {"just inside" 0.999 PASS "just past" 1.001 FAIL} {
                set d [expr {$kind eq "rel" ? $sg * $m * $t * abs($v) : $sg * $m * $t}]
                set b1c $b1
                dict set b1c {*}$path [expr {$v + $d}]
                expect "$k $side $how" [judge $b1 $b1c 1] $want [list [string trim "$lk $k"]]
                # the same move on the single side (a relative tolerance is of the single's value)
                set b1c $b1
                dict set b1c {*}$path [expr {$kind eq "rel" ? $v / (1.0 + $sg * $m * $t) : $v + $d}]
                expect "$k $side $how (single moved)" [judge $b1c $b1 1] $want [list [string trim "$lk $k"]]
            }
        }
    }
    # four lanes: lane 2's eye height and settling past, the rest equal
    set b4 [base 4]
    set c4 $b4
    dict set c4 lane2 eye_h [expr {[dict get $b4 lane2 eye_h] + 5.01e-3}]
    expect "four lanes, lane 2 eye height past" [judge $b4 $c4 4] FAIL {{lane2 eye_h}}
    set c4 $b4
    dict set c4 lane3 settle [expr {[dict get $b4 lane3 settle] - 100.1e-9}]
    expect "four lanes, lane 3 settling one period early" [judge $b4 $c4 4] FAIL {{lane3 settle}}
    expect "four lanes equal" [judge $b4 $b4 4] PASS
    # missing and not-a-number figures, on either side
    set c1 $b1; dict unset c1 lane0 vcm_pp
    expect "split lacks vcm_pp" [judge $b1 $c1 1] FAIL {{lane0 vcm_pp}}
    expect "single lacks vcm_pp" [judge $c1 $b1 1] FAIL {{lane0 vcm_pp}}
    set c1 $b1; dict unset c1 idd
    expect "split lacks idd" [judge $b1 $c1 1] FAIL {idd}
    set c1 $b1; dict set c1 lane0 trise NaN
    expect "split trise NaN" [judge $b1 $c1 1] FAIL {{lane0 trise}}
    set c1 $b1; dict set c1 lane0 settle abc
    expect "single settle text" [judge $c1 $b1 1] FAIL {{lane0 settle}}
    set c1 $b1; dict set c1 lane0 settle -1
    expect "split never settled (-1)" [judge $b1 $c1 1] FAIL {{lane0 settle}}
    # a figure without a tolerance is an error, not a pass
    set keep $::tst::spec::split_tol
    dict unset ::tst::spec::split_tol eye_h
    if {[catch {judge $b1 $b1 1} err] && [string match "*eye_h has no tolerance*" $err]} { incr nok } else { bad "selftest: a figure without a tolerance was judged" }
    set ::tst::spec::split_tol $keep
    # the forms differ in their conditions only: the start-up and PRBS7 decks of the ci, short and
    # typ forms are the long form's, text for text, so no form reads a row better than the long form
    foreach kind {startup tran startup_farend farend} {
        set ref [::tst::bench::code $kind tst_tx_s4_l4 4 [::tst::bench::nbits long]]
        foreach f {short ci typ} {
            if {[::tst::bench::code $kind tst_tx_s4_l4 4 [::tst::bench::nbits $f]] ne $ref} { bad "selftest: the $f form's $kind deck differs from the long form's" } else { incr nok }
        }
    }
    # the window: whole PRBS7 periods, at least two whole CMFB clock periods, and every bit of the
    # pattern in both halves of the CMFB clock (its occurrences in the window)
    set nb [::tst::bench::nbits long]; set ui $::tst::bench::ui; set per [expr {1.0 / $::tst::bench::fclk}]
    set tw [::tst::bench::twindow]
    if {$nb % 127} { bad "selftest: the window ($nb UI) is not whole PRBS7 periods" } else { incr nok }
    if {$nb * $ui < 2 * $per - 1e-15} { bad "selftest: the window holds fewer than two CMFB clock periods" } else { incr nok }
    set miss {}
    for {set p 0} {$p < 127} {incr p} {
        set halves {}
        for {set k $p} {$k < $nb} {incr k 127} {
            set ph [expr {fmod($tw + ($k + 0.5) * $ui, $per)}]
            lappend halves [expr {$ph < $per / 2 ? "low" : "high"}]
        }
        if {[llength [lsort -unique $halves]] < 2} { lappend miss $p }
    }
    if {[llength $miss]} { bad "selftest: [llength $miss] bit(s) of the pattern fall in one half of the CMFB clock only (first: bit [lindex $miss 0])" } else { incr nok }
    # the simulation copy of a netlist with Magic's '#' names (bench/lib/dut.tcl simnet): includes
    # inlined, every '#' written '_h'; a netlist without '#' is simulated as it is; a renamed node
    # that meets a name already there is an error
    source [file join $root bench lib dut.tcl]
    set d [file join $root build bench_split selftest_simnet]
    file delete -force $d; file mkdir [file join $d rcx]
    set fh [open $d/top.spice w]; puts $fh "* planted view (a deliberate test input)\n.include rcx/sub.spice\n.subckt top A B\nXs A m1_1_2# sub\nR1 m1_1_2# B 10\n.ends"; close $fh
    set fh [open $d/rcx/sub.spice w]; puts $fh "* planted sub-netlist (a deliberate test input)\n.subckt sub P Q\nC1 P m2_3_4# 1f\nR2 m2_3_4# Q 5\n.ends"; close $fh
    set sim [::tst::dut::simnet $d/top.spice $d/out]
    set t [::tst::sp::readinc $sim]
    if {$sim ne "$d/top.spice" && [string first # [regsub -all -line {^\*.*$} $t ""]] < 0 && [string match "*m1_1_2_h*" $t] \
        && [string match "*R2 m2_3_4_h Q 5*" $t] && ![string match "*.include*" $t]} { incr nok } else { bad "selftest: simnet copy of a netlist with '#' names: $sim\n$t" }
    set fh [open $d/plain.spice w]; puts $fh "* planted netlist without '#' names (a deliberate test input)\n.subckt top A B\nR1 A B 1\n.ends"; close $fh
    if {[::tst::dut::simnet $d/plain.spice $d/out] eq "$d/plain.spice"} { incr nok } else { bad "selftest: simnet copied a netlist without '#'" }
    set fh [open $d/clash.spice w]; puts $fh "* planted name clash n1# / n1_h (a deliberate test bug)\n.subckt top A B\nR1 A n1# 1\nR2 n1_h B 1\n.ends"; close $fh
    if {[catch {::tst::dut::simnet $d/clash.spice $d/out} err] && [string match "*meets the name n1_h*" $err]} { incr nok } else { bad "selftest: simnet renamed n1# onto an existing n1_h" }
    # results files: garbled, missing, a failed run
    set d [file join $root build bench_split selftest]
    file delete -force $d; file mkdir $d
    set fh [open $d/garbled.tcl w]; puts $fh "set result \{bench tran"; close $fh
    if {[catch {read_result $d/garbled.tcl}]} { incr nok } else { bad "selftest: a garbled results file was read" }
    if {[catch {read_result $d/none.tcl}]} { incr nok } else { bad "selftest: a missing results file was read" }
    set fh [open $d/empty.tcl w]; puts $fh "set result {}"; close $fh
    if {[catch {read_result $d/empty.tcl}]} { incr nok } else { bad "selftest: an empty result was read" }
    # a deck's cost: the CPU its ngspice recorded and the iterations of its log; absent or garbled -> ""
    set fh [open $d/x_0.cpu w]; puts $fh 51.25; close $fh
    set fh [open $d/x.log w]; puts $fh "Transient iterations = 13332\nTransient iterations for the last time point = 0"; close $fh
    set fh [open $d/y_0.cpu w]; puts $fh "5l.25"; close $fh
    if {[::tst::an::deck_cost $d/x_0 $d/x.log] eq {51.25 13332} && [::tst::an::deck_cost $d/y_0 $d/none.log] eq {{} {}} \
        && [::tst::an::deck_cost $d/none_0 $d/x.log] eq {{} 13332}} { incr nok } else { bad "selftest: deck_cost [::tst::an::deck_cost $d/x_0 $d/x.log] / [::tst::an::deck_cost $d/y_0 $d/none.log]" }
    # the CPU of the ngspice above the caller: none above this test
    if {[catch {::tst::ng::deck_cpu}]} { incr nok } else { bad "selftest: deck_cpu found an ngspice above a process that no ngspice runs" }
    # deck_cpu inside a deck against the CPU of this process's children around the run
    proc children_cpu {} {
        set fh [open /proc/self/stat]; set s [read $fh]; close $fh
        set f [split [string trim [string range $s [expr {[string last ")" $s] + 2}] end]]]
        return [expr {([lindex $f 13] + [lindex $f 14]) / double([exec getconf CLK_TCK])}]
    }
    proc cpu_agrees {deck total} { expr {[string is double -strict $deck] && abs($deck - $total) <= 0.15 * $total + 0.15} }
    set rd [file join $d cpu]; file mkdir $rd
    set fh [open $rd/rec.tcl w]; puts $fh "source [list [file join $root compiler lib ngspice.tcl]]
set fh \[open [list $rd/deck.cpu] w\]; puts \$fh \[::tst::ng::deck_cpu\]; close \$fh"; close $fh
    set fh [open $rd/deck.spice w]
    puts $fh "* deck_cpu check (tests/test_bench_split.tcl selftest)\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\ntran 1p 500n\nshell tclsh [list $rd/rec.tcl]\n.endc\n.end"
    close $fh
    set c0 [children_cpu]
    ::tst::ng::batch $rd $rd/deck.spice
    set total [expr {[children_cpu] - $c0}]
    set dc ""
    if {[file readable $rd/deck.cpu]} { set fh [open $rd/deck.cpu]; set dc [string trim [read $fh]]; close $fh }
    if {$total < 0.5} {
        bad "selftest: the deck_cpu deck took $total s CPU, too little to judge"
    } elseif {[cpu_agrees $dc $total]} { incr nok } else { bad "selftest: deck_cpu '$dc' s against $total s measured around the run" }
    foreach {how x} {half 0.5 twice 2.0} {
        if {![cpu_agrees [expr {$x * $total}] $total]} { incr nok } else { bad "selftest: a CPU figure at $how the measured one was taken" }
    }
    # the start-up bench's own state-writing lines (from its `stop` line to its `resume`), with the
    # state file in a folder whose path holds capital letters, on a small RC deck: the state file
    # must land there (ngspice lower-cases a `wrnodev` path: a clone under a folder with a capital
    # letter lost the state, 2026-12-18), and the PRBS7 deck's `.include` of it must read it
    set sd [file join $d Mixed_Case State]; file delete -force [file join $d Mixed_Case]; file mkdir $sd
    set ctl [::tst::bench::startup_control tran 1]
    set i0 [lsearch -glob $ctl "stop when*"]; set i1 [lsearch -exact $ctl resume]
    set lines [lrange $ctl [expr {$i0 + 1}] $i1]
    set sub [dict merge [dict create state [file join $sd state.ic]] [::tst::bench::statename [file join $sd state.ic]]]
    set map {}; dict for {k v} $sub { lappend map "CACE\\{$k\\}" $v }
    set lines [lmap l $lines { expr {[string match tran* $l] ? "tran 1n 200n" : [string map $map $l]} }]
    set fh [open $sd/deck.spice w]
    puts $fh "* state write check (tests/test_bench_split.tcl selftest)\nv1 a 0 pulse(0 1 0 1n 1n 50n 100n)\nr1 a b 1k\nc1 b 0 1p\n.control\nstop when time > 99n\n[join $lines \n]\n.endc\n.end"
    close $fh
    catch {::tst::ng::batch $sd $sd/deck.spice}
    set fh [open $sd/read.spice w]
    puts $fh "* state read check\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.include [file join $sd state.ic]\n.control\nop\n.endc\n.end"
    close $fh
    set rc [catch {::tst::ng::batch $sd $sd/read.spice} err]
    if {[file exists $sd/state.ic] && [regexp -line {^\.ic .*v\(b\)} [apply {f { set fh [open $f]; set t [read $fh]; close $fh; return $t }} $sd/state.ic]] && !$rc} { incr nok } else {
        bad "selftest: the start-up bench's state lines did not write a readable [file join $sd state.ic] ([join [glob -nocomplain -directory $sd *] { }]; $err)"
    }
    puts "test_bench_split selftest: $nok checks passed, $fail failed: [expr {$fail ? "FAIL" : "PASS"}]"
    exit [expr {$fail > 0}]
}

# ---- the runs -------------------------------------------------------------------------------
set dut [dict get $o -dut]; set src [dict get $o -source]
if {![regexp {^tst_tx_s\d+_l(\d+)$} $dut -> l]} { puts stderr "test_bench_split: not a transmitter: $dut"; exit 2 }
set out [dict get $o -out]
if {$out eq ""} { set out [file join $root build bench_split $src $dut] }
set out [file normalize $out]
if {[catch {::tst::spec::conditions [dict get $o -form]} conds]} { puts stderr "test_bench_split: $conds"; exit 2 }
set t0 [::tcl::clock::milliseconds]
set pending {}
foreach c $conds {
    lassign $c k t v
    foreach b {single tran} {
        set d [file join $out ${k}_${t}_$v $b]
        set cmd [list tclsh [file join $root bench run.tcl] $b $dut $k $t $v -source $src -form long -rundir $d]
        if {[dict get $o -dutnet] ne ""} { lappend cmd -dutnet [file normalize [dict get $o -dutnet]] }
        if {![dict get $o -collect]} { lappend pending [list $c $b $d $cmd] }
    }
}
file mkdir $out
set jobs [expr {max(1, [dict get $o -jobs])}]
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < $jobs} {
        set pending [lassign $pending j]
        lassign $j c b d cmd
        lappend running [list [open |[concat $cmd [list 2>@1]] r] $c $b $d]
    }
    # wait for the oldest (each pipe is read to its end)
    set running [lassign $running r]
    lassign $r fh c b d
    set log [read $fh]
    if {[catch {close $fh}]} { puts $log; bad "$b run at $c failed ($d)" }
}
set rows {}; set tot {single 0 split 0 isingle 0 isplit 0}
set md "# Split bench against the single bench: $dut ($src)\n\n| condition | figure | lane | single | split | split - single | allowed | verdict |\n|---|---|---|---|---|---|---|---|\n"
set sp {}
foreach c $conds {
    lassign $c k t v
    if {[catch {read_result [file join $out ${k}_${t}_$v single results.tcl]} rs]} { bad "$c: single bench: $rs"; continue }
    if {[catch {read_result [file join $out ${k}_${t}_$v tran results.tcl]} rt]} { bad "$c: split bench: $rt"; continue }
    if {[catch {judge $rs $rt $l} jr]} { bad "$c: $jr"; continue }
    foreach r $jr {
        lassign $r key lk a b d al vd
        append md "| $c | $key | [expr {$lk eq "" ? "-" : $lk}] | $a | $b | $d | $al | $vd |\n"
        if {$vd ne "ok"} { bad "$c [string trim "$lk $key"]: single $a, split $b ($vd, allowed $al)" }
    }
    # CPU of each bench (ngspice + its in-deck analysis) and ngspice's transient iterations
    set cs [dict get $rs cpu single]; set is [dict get $rs iterations single]
    set cu [dict get $rt cpu startup]; set cp [dict get $rt cpu prbs]
    set iu [dict get $rt iterations startup]; set ip [dict get $rt iterations prbs]
    foreach x [list $cs $cu $cp $is $iu $ip] { if {![num $x]} { bad "$c: CPU or iteration count '$x' is not a number" } }
    if {$fail} continue
    set ratio [expr {($cu + $cp) / $cs}]
    puts [format "SPEEDUP %s %s %s: split %.1f s CPU (start-up %.1f + PRBS7 %.1f) against single %.1f s = %.3fx; iterations %d + %d = %d against %d = %.3fx" \
        $dut $src $c [expr {$cu + $cp}] $cu $cp $cs $ratio $iu $ip [expr {$iu + $ip}] $is [expr {double($iu + $ip) / $is}]]
    dict set tot single [expr {[dict get $tot single] + $cs}]
    dict set tot split [expr {[dict get $tot split] + $cu + $cp}]
    dict set tot isingle [expr {[dict get $tot isingle] + $is}]
    dict set tot isplit [expr {[dict get $tot isplit] + $iu + $ip}]
    append sp [format "| %s | %.1f | %.1f | %.1f | %.1f | %.3f | %d | %d | %d | %.3f |\n" $c $cu $cp [expr {$cu + $cp}] $cs $ratio $iu $ip $is [expr {double($iu + $ip) / $is}]]
}
if {[dict get $tot single] > 0} {
    set ratio [expr {[dict get $tot split] / [dict get $tot single]}]
    puts [format "SPEEDUP %s %s all: split %.1f s CPU against single %.1f s = %.3fx (target <= %g for tst_tx_s4_l4); iterations %.3fx" \
        $dut $src [dict get $tot split] [dict get $tot single] $ratio $::tst::spec::split_speedup_target \
        [expr {double([dict get $tot isplit]) / [dict get $tot isingle]}]]
    # the issue's target is set for the four-lane array: its verdict goes to the unmet list's
    # entry (XFAIL while the ratio is above it; XPASS, which fails make test, once it is met)
    if {$dut eq "tst_tx_s4_l4" && !$fail} {
        set why [format "%.3fx CPU (%.1f s against %.1f s), %.3fx iterations, %s %s" $ratio [dict get $tot split] [dict get $tot single] \
            [expr {double([dict get $tot isplit]) / [dict get $tot isingle]}] $src [join [lmap c $conds {join $c " "}] "; "]]
        ::tst::unmet::record split-speedup-s4l4 [expr {$ratio <= $::tst::spec::split_speedup_target ? "XPASS" : "XFAIL"}] $why
    }
    append md "\n| condition | start-up CPU s | PRBS7 CPU s | split CPU s | single CPU s | ratio | start-up iterations | PRBS7 iterations | single iterations | ratio |\n|---|---|---|---|---|---|---|---|---|---|\n$sp"
}
set fh [open [file join $out compare.md] w]; puts -nonewline $fh $md; close $fh
puts [format "test_bench_split (%s, %s, %d condition(s)): %s, wall %.1f s (table: %s)" $dut $src [llength $conds] \
    [expr {$fail ? "FAIL" : "PASS"}] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] [file join $out compare.md]]
exit [expr {$fail > 0}]
