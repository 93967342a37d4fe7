#!/usr/bin/env tclsh
# The CACE path and the plain-ngspice path of the transient bench agree on every row, every
# lane, at tt 27 C 1.8 V, on the same DUT netlist:
#   tclsh tests/test_cace_vs_ngspice.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx?
#       ?-results FILE? ?-dutnet FILE? ?-plain DIR? ?-tol 1e-3?
#   tclsh tests/test_cace_vs_ngspice.tcl -selftest 1
# 1. CACE's run: the tt 27 C 1.8 V result of FILE (bench/cace_run.tcl results, e.g. make test's
#    ci form), or, without -results, a CACE run of the typ form (bench/cace_run.tcl -form typ).
#    cace_run.tcl has already checked that CACE's Pass/Fail and the values it read match the
#    analysis and the spec table. Every figure of that result must be there and be a number.
# 2. bench/run.tcl runs the same bench on plain ngspice, on the netlist CACE simulated
#    (-dutnet, default build/cace/<dut>/netlist/<source>/<dut>.spice). -plain DIR: a plain run
#    made earlier (its results.tcl) stands for it; its decks (startup/bench.spice, bench.spice) must include that
#    netlist and its result be of DUT at tt 27 C 1.8 V (the selftest's planted runs).
# 3. PASS when every figure of bench/lib/analyse.tcl (lane and instance figures) agrees within tol (relative,
#    plus 1e-12 absolute for figures near zero), none is missing or not a number, and the plain
#    run's figures are not all zero.
# -selftest 1: the tolerance each side of its limit on planted figures, then the main path on
# planted files (no simulation): each failing case exits 1 with a FAIL line naming its reason.
# Exit 1 on any failure (one "FAIL: <reason>" line each).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -source schematic -tol 1e-3 -results "" -dutnet "" -plain "" -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_cace_vs_ngspice: unknown option $k"; exit 2 }
    dict set o $k $v
}
# the gate: CACE figure a against plain-ngspice figure b; returns |a-b| / allowed (> 1 fails)
proc disagreement {a b tol} { expr {abs($a - $b) / ($tol * abs($b) + 1e-12)} }
# a finite number (NaN, Inf and text are not)
proc num {v} { expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e308*10}} z] && $z} }
# -selftest 1: the tolerance each side of its limit, on planted figures, then the main path on
# planted files (no simulation)
if {[dict get $o -selftest]} {
    set tol [dict get $o -tol]; set ok 1
    foreach {name a b want} [list \
        "equal" 0.3501 0.3501 1 \
        "just inside (+0.999 tol)" [expr {0.3501 * (1 + 0.999 * $tol)}] 0.3501 1 \
        "just inside, low side (-0.999 tol)" [expr {0.3501 * (1 - 0.999 * $tol)}] 0.3501 1 \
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
    # the main path on planted files: a CACE results file (tt result with every figure of a
    # one-lane tran result), the netlist it names, a plain run folder that includes it
    set sd [file join $root build cace_vs_ngspice selftest]
    file delete -force $sd; file mkdir $sd
    proc plant {name txt} { set f [file join $::sd $name]; file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $txt; close $fh; return $f }
    set net [plant dut.spice "* planted DUT netlist\n"]
    set fig [dict create idd 0.00995 idd_lane 0.00995 lane0 [dict create vod 0.35206 vod_max 0.35216 vod1 0.35216 vod0 0.35206 \
        dvod 1.3e-4 vod_min 0.3436 vocm_err -0.0064 vcm_pp 0.1139 eye_h 0.6872 eye_w 9.91e-10 jitter 9.05e-12 trise 9.58e-11 \
        tfall 9.61e-11 dcd 3.41e-12 settle 3.529e-7 vcm 0.8936]]
    proc cace {cond f} {
        lassign $cond k t v
        dict merge [dict create bench tran dut tst_tx_s4_l1 corner $k temp $t vdd $v source schematic via cace \
            args [list tran tst_tx_s4_l1 $k $t $v -source schematic -form ci]] $f
    }
    proc results {rs} { list set results $rs }
    proc plain {name f {dnet ""} {sunet ""}} {
        if {$dnet eq ""} { set dnet $::net }
        if {$sunet eq ""} { set sunet $dnet }
        plant $name/results.tcl [list set result [dict merge [dict create bench tran dut tst_tx_s4_l1 corner tt temp 27 vdd 1.8 source schematic wall 1] $f]]
        plant $name/bench.spice "* planted plain deck\n.include $dnet\n"
        plant $name/startup/bench.spice "* planted plain start-up deck\n.include $sunet\n"
        return [file join $::sd $name]
    }
    proc with {d args} { dict set d {*}$args; return $d }
    proc without {d args} { dict unset d {*}$args; return $d }
    set good [plant good.tcl [results [list [cace {fs -40 1.71} $fig] [cace {tt 27 1.8} $fig]]]]
    set pl [plain plain $fig]
    set cases [list \
        "control: planted CACE and plain figures agree" [list -results $good -plain $pl] "" \
        "missing results file" [list -results [file join $sd none.tcl] -plain $pl] {no CACE results .*none\.tcl} \
        "garbled Tcl results file" [list -results [plant garbled.tcl "set results \{\{bench tran"] -plain $pl] {CACE results .*garbled\.tcl does not read} \
        "results file without a results list" [list -results [plant nolist.tcl "set x 1"] -plain $pl] {CACE results .*nolist\.tcl sets no results list} \
        "results file with no tt result" [list -results [plant nott.tcl [results [list [cace {fs -40 1.71} $fig] [dict create bench tran args "tst_tx_s4_l1 tt 27 1.8 cace" failed 1]]]] -plain $pl] {no CACE result at tt 27 C 1.8 V in .*nott\.tcl} \
        "missing netlist" [list -results $good -dutnet [file join $sd none.spice] -plain $pl] {no CACE DUT netlist .*none\.spice} \
        "NaN figure (CACE)" [list -results [plant nan.tcl [results [list [cace {tt 27 1.8} [with $fig lane0 vod NaN]]]]] -plain $pl] {lane0\.vod: CACE figure 'NaN' is not a number} \
        "text figure (CACE)" [list -results [plant text.tcl [results [list [cace {tt 27 1.8} [with $fig idd abc]]]]] -plain $pl] {idd: CACE figure 'abc' is not a number} \
        "figure missing (CACE)" [list -results [plant miss.tcl [results [list [cace {tt 27 1.8} [without $fig lane0 settle]]]]] -plain $pl] {lane0\.settle: missing in the CACE result} \
        "NaN figure (plain)" [list -results $good -plain [plain pnan [with $fig lane0 eye_w NaN]]] {lane0\.eye_w: plain figure 'NaN' is not a number} \
        "figure missing (plain)" [list -results $good -plain [plain pmiss [without $fig idd_lane]]] {idd_lane: missing in the plain result} \
        "plain run of another netlist" [list -results $good -plain [plain pother $fig /elsewhere/dut.spice]] {deck bench.spice does not include the CACE DUT netlist} \
        "plain run whose start-up deck simulated another netlist" [list -results $good -plain [plain psu $fig "" /elsewhere/dut.spice]] {deck startup/bench.spice does not include the CACE DUT netlist} \
        "plain figure just outside the tolerance" [list -results $good -plain [plain pout [with $fig lane0 vod [expr {0.35206 / (1 + 1.001 * $tol)}]]]] {lane0\.vod: CACE 0\.35206, plain } \
        "every plain figure zero" [list -results [plant zero.tcl [results [list [cace {tt 27 1.8} [dict map {k v} $fig {expr {$k eq "lane0" ? [dict map {kk vv} $v {expr 0.0}] : 0.0}}]]]]] -plain [plain pzero [dict map {k v} $fig {expr {$k eq "lane0" ? [dict map {kk vv} $v {expr 0.0}] : 0.0}}]]] {every plain figure is zero} ]
    foreach {name args want} $cases {
        set rc [catch {exec tclsh [info script] -dut tst_tx_s4_l1 -source schematic -dutnet $net {*}$args 2>@1} txt]
        regsub {\n?child process exited abnormally$} $txt {} txt
        set lines [split $txt \n]
        if {$want eq ""} {
            set why [lsearch -inline -regexp $lines {^test_cace_vs_ngspice }]
            set pass [expr {$rc == 0 && [llength [lsearch -all -regexp $lines {^FAIL}]] == 0 && [regexp {: PASS, } $why]}]
        } else {
            set why [lsearch -inline -regexp $lines "^FAIL: .*$want"]
            set pass [expr {$rc == 1 && $why ne "" && ![string match "*while executing*" $txt]}]
        }
        puts "[expr {$pass ? "ok  " : "FAIL"}]  main path, $name: [expr {$why ne "" ? $why : "exit $rc"}]"
        if {!$pass} { set ok 0; puts "      want [expr {$want eq "" ? "exit 0, PASS" : "exit 1 and a FAIL line /$want/"}]; got:\n$txt" }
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
# the figures compared: instance figures {k} and lane figures {laneN k}
set keys [::tst::an::instance_figures tran]
for {set i 0} {$i < $nl} {incr i} { foreach f [::tst::an::figures tran] { lappend keys lane$i.$f } }
# every figure of result r (from `who`) there and a number; returns 1 if so
proc figures_ok {r who} {
    set good 1
    foreach k $::keys {
        set path [split $k .]
        if {![dict exists $r {*}$path]} { bad "$k: missing in the $who result"; set good 0; continue }
        set v [dict get $r {*}$path]
        if {![num $v]} { bad "$k: $who figure '$v' is not a number"; set good 0 }
    }
    return $good
}
set rf [dict get $o -results]
if {$rf eq ""} {
    set rf [file join $root build results $src ${dut}_cace_vs_ngspice.tcl]
    if {[catch {exec tclsh [file join $root bench cace_run.tcl] -dut $dut -form typ -source $src -tag cace_vs_ngspice 2>@1} log]} {
        puts $log; bad "CACE run failed"
    }
}
if {![file exists $rf]} { bad "no CACE results $rf"; done }
if {[catch {source $rf} err]} { bad "CACE results $rf does not read: [lindex [split $err \n] 0]"; done }
if {![info exists results] || ![string is list $results]} { bad "CACE results $rf sets no results list"; done }
set cr ""
foreach r $results {
    if {[catch {dict size $r}] || [dict exists $r failed] || ![dict exists $r via]} continue
    if {[lmap k {corner temp vdd} {expr {[dict exists $r $k] ? [dict get $r $k] : "-"}}] eq {tt 27 1.8}} { set cr $r }
}
if {$cr eq ""} { bad "no CACE result at tt 27 C 1.8 V in $rf"; done }
if {![figures_ok $cr CACE]} { done }
set form [expr {[dict exists $cr args] && [regexp -- {-form (\S+)} [dict get $cr args] -> f] ? $f : "short"}]
set dnet [dict get $o -dutnet]
if {$dnet eq ""} { set dnet [file join $root build cace $dut netlist $src $dut.spice] }
if {![file exists $dnet]} { bad "no CACE DUT netlist $dnet"; done }
set rundir [dict get $o -plain]
if {$rundir eq ""} {
    set rundir [file join $root build cace_vs_ngspice $dut $src]
    if {[catch {exec tclsh [file join $root bench run.tcl] tran $dut tt 27 1.8 -source $src -form $form -dutnet $dnet -rundir $rundir 2>@1} plog]} {
        puts $plog; bad "plain ngspice run failed"; done
    }
}
set result {}
if {[catch {source [file join $rundir results.tcl]} err] || [catch {dict size $result}]} { bad "plain run $rundir/results.tcl does not read: [lindex [split $err \n] 0]"; done }
# the plain run simulated the CACE netlist, at the same condition: both decks of the transient
# bench (the start-up deck in startup/, the PRBS7 deck)
foreach f {bench.spice startup/bench.spice} {
    set deck ""
    catch {set fh [open [file join $rundir $f]]; set deck [read $fh]; close $fh}
    set inc [lmap l [split $deck \n] {expr {[regexp -nocase {^\s*\.include\s+"?([^"]*?)"?\s*$} $l -> p] ? $p : [continue]}}]
    if {[file normalize $dnet] ni $inc} {
        bad "plain run $rundir: its deck $f does not include the CACE DUT netlist $dnet"; done
    }
}
set cond [lmap k {dut corner temp vdd} {expr {[dict exists $result $k] ? [dict get $result $k] : "-"}}]
if {$cond ne [list $dut tt 27 1.8]} { bad "plain run $rundir is of $cond, not of $dut at tt 27 C 1.8 V"; done }
if {![figures_ok $result plain]} { done }
set n 0; set nz 0; set worst 0.0
foreach k $keys {
    set path [split $k .]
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
