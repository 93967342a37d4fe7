#!/usr/bin/env tclsh
# Does the bench's .option rshunt (bench/lib/benches.tcl ::tst::bench::rshunt, the one home of
# the value) move the transient figures? (issue 15, item 5; result in docs/rshunt.md)
#   tclsh tests/test_rshunt.tcl ?-dut tst_tx_s4_l1? ?-alt 1e14? ?-reference DIR?   (make rshunt-test)
#   tclsh tests/test_rshunt.tcl -selftest 1                               (make gates)
# 1. bench/run.tcl runs the schematic transient bench of DUT at tt 27 C 1.8 V in the short form
#    (as make test's sim stage does) twice, side by side (at most 2 at once, one ngspice thread
#    each), with the bench's rshunt and with -rshunt ALT, in build/rshunt/<value>/.
# 2. bench/signoff_validate.tcl (the one home of the agreement tolerances of a simulator setting)
#    judges every figure of the second run against the first (table: build/rshunt/compare.md);
#    every figure of the result dict must have a tolerance there.
# -reference DIR: the run folder of that same run with the bench's rshunt made earlier (make test's
#    sim stage, build/sim/schematic/<dut>/tran/tt_27_1.8): checked to be that run (its deck's
#    .option card, DUT, condition) and used in place of the first run; only the second runs.
# -selftest 1: no simulation. The rshunt plumbing (the deck's .option card carries the value set
# through ::tst::bench::rshunt; a bad value is refused) and the judge on planted result folders:
# identical -> PASS; each figure moved just inside its tolerance -> PASS, just past -> FAIL.
# Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -alt 1e14 -selftest 0 -reference ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_rshunt: unknown option $k"; exit 2 }
    dict set o $k $v
}
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc ok {msg} { puts "ok $msg" }
set validate [file join $root bench signoff_validate.tcl]
set out [file join $root build rshunt]

# The tolerances (bench/signoff_validate.tcl -tol): {tol {figure value ..} instance {figures}}.
proc tolerances {} {
    return [exec tclsh $::validate -tol]
}
# Figures of a result dict: instance figures {k} and lane figures {laneN k}, metadata left out.
proc figures {r} {
    set f {}
    dict for {k v} $r {
        if {[string match lane* $k]} { dict for {kk -} $v { lappend f [list $k $kk] } } \
        elseif {$k ni {bench dut corner temp vdd source wall args via}} { lappend f [list $k] }
    }
    return $f
}
# Every figure of r has a tolerance; returns the figures that have none.
proc untoleranced {r} {
    set t [dict get [tolerances] tol]
    set miss {}
    foreach p [figures $r] { if {![dict exists $t [lindex $p end]]} { lappend miss [join $p .] } }
    return $miss
}
# Judge run folder b against reference folder a; returns {rc table}.
proc judge {a b {md ""}} {
    set cmd [list tclsh $::validate $a $b]
    if {$md ne ""} { lappend cmd -md $md }
    set rc [catch {exec {*}$cmd 2>@1} txt]
    regsub {\n?child process exited abnormally$} $txt {} txt
    list $rc $txt
}
proc writeres {dir r} {
    file mkdir $dir
    set fh [open [file join $dir results.tcl] w]; puts $fh [list set result $r]; close $fh
}

if {[dict get $o -selftest]} {
    # plumbing: the deck's .option card follows the one home of the value
    set v0 [::tst::bench::rshunt]
    set hdr [lindex [::tst::bench::header tst_tx_s4_l1] end]
    if {[string match "*rshunt=$v0*" $hdr] && [string is double -strict $v0]} { ok "bench .option card carries rshunt=$v0" } else { bad "header '$hdr', rshunt '$v0'" }
    ::tst::bench::rshunt 1e14
    set hdr [lindex [::tst::bench::header tst_tx_s4_l1] end]
    if {[string match "*rshunt=1e14*" $hdr] && ![string match "*rshunt=$v0*" $hdr]} { ok "-rshunt 1e14 reaches the card: $hdr" } else { bad "override not in the card: $hdr" }
    ::tst::bench::rshunt $v0
    foreach b {0 -1 abc} {
        if {[catch {::tst::bench::rshunt $b}]} { ok "rshunt '$b' refused" } else { bad "rshunt '$b' accepted"; ::tst::bench::rshunt $v0 }
    }
    # the judge: a synthetic tran result with every figure of bench/lib/analyse.tcl
    set T [tolerances]
    set tol [dict get $T tol]; set inst [dict get $T instance]
    set ref [dict create bench tran dut tst_tx_s4_l1 corner tt temp 27 vdd 1.8 source schematic wall 1]
    set i 0
    foreach k [::tst::an::instance_figures tran] { dict set ref $k 0.01 }
    foreach k [concat [::tst::an::figures tran] vcm] { dict set ref lane0 $k [expr {1e-10 * (1 + [incr i])}] }
    set miss [untoleranced $ref]
    if {[llength $miss]} { bad "figures without a tolerance in bench/signoff_validate.tcl: $miss" } else { ok "every figure of a tran result has a tolerance ([llength [figures $ref]] figures)" }
    set extra $ref; dict set extra lane0 bogus 1.0
    if {[untoleranced $extra] eq "lane0.bogus"} { ok "a figure without a tolerance is named (planted lane0.bogus)" } else { bad "planted lane0.bogus not named: [untoleranced $extra]" }
    set sd [file join $out selftest]
    file delete -force $sd
    writeres [file join $sd ref] $ref
    writeres [file join $sd same] $ref
    lassign [judge [file join $sd ref] [file join $sd same]] rc txt
    if {$rc == 0} { ok "identical figures PASS" } else { bad "identical figures judged FAIL:\n$txt" }
    set planted [dict create]
    foreach p [figures $ref] {
        set k [lindex $p end]
        if {![dict exists $tol $k]} continue
        set t [dict get $tol $k]
        set step [expr {$k in $inst ? $t * abs([dict get $ref {*}$p]) : $t}]
        foreach {f want} {0.9 0 1.1 1} {
            set r $ref
            dict set r {*}$p [expr {[dict get $ref {*}$p] + $f * $step}]
            set d [file join $sd [join $p _]_$f]
            writeres $d $r
            lassign [judge [file join $sd ref] $d] rc txt
            if {($rc != 0) == $want} { dict incr planted [expr {$want ? "fail" : "pass"}] } else {
                bad "[join $p .] moved by $f x its tolerance: judged [expr {$rc ? "FAIL" : "PASS"}]\n$txt"
            }
        }
    }
    if {[dict size $planted]} { ok "planted moves: [dict get $planted pass] just inside PASS, [dict get $planted fail] just past FAIL" }
    puts "test_rshunt selftest: [expr {$fail ? "FAIL" : "PASS"}]"
    exit [expr {$fail > 0}]
}

# --- the comparison: two runs of the transient bench ------------------------------------------
set dut [dict get $o -dut]
set vals [list [::tst::bench::rshunt] [dict get $o -alt]]
if {[lindex $vals 0] == [lindex $vals 1]} { bad "the alternative equals the bench's value [lindex $vals 0]"; exit 1 }
set jobs [expr {min(2, [::tst::ng::ncpu])}]
set t0 [::tcl::clock::milliseconds]
set pending {}
set dirs [lmap v $vals {file join $out $v}]
set ref [dict get $o -reference]
if {$ref ne ""} {
    # the reference must be the first run: same DUT, tt 27 C 1.8 V, short form, the bench's rshunt
    set result {}; set deck ""
    catch {source [file join $ref results.tcl]}
    catch {set fh [open [file join $ref bench.spice]]; set deck [read $fh]; close $fh}
    set cond [lmap k {dut corner temp vdd source} {expr {[dict exists $result $k] ? [dict get $result $k] : "-"}}]
    if {$cond ne [list $dut tt 27 1.8 schematic] || ![regexp "rshunt=[lindex $vals 0]\\M" $deck] || [string first [::tst::bench::tran_line [expr {[::tst::bench::twindow] + ($::tst::bench::nbits_short + 2) * $::tst::bench::ui}]] $deck] < 0} {
        bad "reference $ref is not the short-form tran run of $dut at tt 27 C 1.8 V with rshunt=[lindex $vals 0] ($cond)"; exit 1
    }
    lset dirs 0 $ref
}
foreach v $vals d $dirs {
    if {$d eq $ref} continue
    set cmd [list tclsh [file join $root bench run.tcl] tran $dut tt 27 1.8 -source schematic -form short -rshunt $v -rundir $d]
    lappend pending [list $v $d $cmd]
}
# at most $jobs at once (a pipe per run; each bench run is one ngspice process, one thread)
set running {}
array set log {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < $jobs} {
        set pending [lassign $pending j]
        lassign $j v d cmd
        lappend running [list [open |[concat $cmd [list 2>@1]] r] $v $d]
    }
    set running [lassign $running r]
    lassign $r fh v d
    set log($v) [read $fh]
    if {[catch {close $fh}]} { puts $log($v); bad "bench run with rshunt=$v failed" }
}
if {$fail} { exit 1 }
set res {}
foreach v $vals d $dirs {
    set result {}
    source [file join $d results.tcl]
    lappend res $result
    puts [format "rshunt=%s: run wall %s s (%s)" $v [dict get $result wall] $d]
}
# a reference run must be the same deck as the second run but for the rshunt value and the run
# folder (an older deck, e.g. another start-up, is not the first run of this comparison)
if {$ref ne ""} {
    set dk {}
    foreach d $dirs v $vals {
        set fh [open [file join $d bench.spice]]; set t [read $fh]; close $fh
        lappend dk [string map [list [file normalize $d] RUNDIR rshunt=$v rshunt=R] $t]
    }
    if {[lindex $dk 0] ne [lindex $dk 1]} {
        set la [split [lindex $dk 0] \n]; set lb [split [lindex $dk 1] \n]
        set i 0; while {$i < min([llength $la], [llength $lb]) && [lindex $la $i] eq [lindex $lb $i]} { incr i }
        bad "reference deck $ref/bench.spice differs from this run's deck beyond rshunt and the run folder (line [expr {$i + 1}]: '[string range [lindex $la $i] 0 79]' / '[string range [lindex $lb $i] 0 79]')"
    }
}
set miss [untoleranced [lindex $res 0]]
if {[llength $miss]} { bad "figures without a tolerance in bench/signoff_validate.tcl: $miss" }
lassign [judge [lindex $dirs 0] [lindex $dirs 1] [file join $out compare.md]] rc txt
puts $txt
if {$rc} { bad "figures move between rshunt=[lindex $vals 0] and rshunt=[lindex $vals 1] (table: build/rshunt/compare.md)" }
puts [format "test_rshunt (%s, schematic, tt 27 C 1.8 V, short form): %s, wall %.1f s" $dut [expr {$fail ? "FAIL" : "PASS"}] \
    [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
exit [expr {$fail > 0}]
