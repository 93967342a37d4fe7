#!/usr/bin/env tclsh
# Does the bench's .option rshunt (bench/lib/benches.tcl ::tst::bench::rshunt, the one home of
# the value) move the bench figures? (issue 15, item 5; result in docs/rshunt.md)
#   tclsh tests/test_rshunt.tcl ?-dut tst_tx_s4_l1? ?-bench tran|stb? ?-source schematic|rcx?
#       ?-alt 1e14? ?-reference DIR?                                  (make rshunt-test)
#   tclsh tests/test_rshunt.tcl -selftest 1                               (make gates)
# 1. bench/run.tcl runs BENCH (tran: the transient bench in the short form, as make test's sim
#    stage does; stb: the loop-gain bench, bench/lib/stb.tcl, whose settling transient and AC
#    decks carry the same .option rshunt) of DUT on SOURCE at tt 27 C 1.8 V twice, side by side
#    (at most 2 at once, one ngspice thread each), with the bench's rshunt and with -rshunt ALT,
#    in build/rshunt/<source>/<bench>/<value>/.
# 2. bench/signoff_validate.tcl (the one home of the agreement tolerances of a simulator setting)
#    judges every figure of the second run against the first (table:
#    build/rshunt/<source>/<bench>/compare.md); every figure of the result dict must have a
#    tolerance there.
# -reference DIR: the run folder of that same run with the bench's rshunt made earlier (make test's
#    sim stage, build/sim/<source>/<dut>/<bench>/tt_27_1.8): checked to be that run (its decks'
#    .option card, DUT, condition, and for tran the short form's window) and used in place of the
#    first run; only the second runs. Its decks must equal the second run's but for rshunt, the
#    run folder and (stb) the AC deck's held node values, which the settling transient measured.
# -selftest 1: no simulation. The rshunt plumbing (the deck's .option card carries the value set
# through ::tst::bench::rshunt; a bad value is refused) and the judge on planted result folders of
# both benches: identical -> PASS; each figure moved up and down just inside its tolerance -> PASS,
# just past -> FAIL naming that figure and no other; a reference that is garbled, lacks a figure
# or holds a NaN, and a run that lacks one -> FAIL naming the file or the figure.
# Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -bench tran -source schematic -alt 1e14 -selftest 0 -reference ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_rshunt: unknown option $k"; exit 2 }
    dict set o $k $v
}
if {[dict get $o -bench] ni {tran stb} || [dict get $o -source] ni {schematic rcx}} {
    puts stderr "test_rshunt: -bench tran|stb, -source schematic|rcx"; exit 2
}
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc ok {msg} { puts "ok $msg" }
set validate [file join $root bench signoff_validate.tcl]
set out [file join $root build rshunt]

# The tolerances (bench/signoff_validate.tcl -tol): {tol {figure value ..} instance {figures}
# relative {figures} benches {bench {figures judged} ..}}.
proc tolerances {} {
    return [exec tclsh $::validate -tol]
}
# Figures of a result dict: instance figures {k} and lane figures {laneN k}, metadata left out
# (the loop-gain bench's lane dicts carry their lane number, key lane).
proc figures {r} {
    set f {}
    dict for {k v} $r {
        if {[string match lane* $k]} { dict for {kk -} $v { if {$kk ne "lane"} { lappend f [list $k $kk] } } } \
        elseif {$k ni [::tst::an::metadata]} { lappend f [list $k] }
    }
    return $f
}
# Every figure of r is judged with a tolerance for r's bench; returns the figures that are not.
proc untoleranced {r} {
    set T [tolerances]
    set b [expr {[dict exists $r bench] ? [dict get $r bench] : ""}]
    set judged [expr {[dict exists $T benches $b] ? [dict get $T benches $b] : {}}]
    set miss {}
    foreach p [figures $r] { if {[lindex $p end] ni $judged || ![dict exists $T tol [lindex $p end]]} { lappend miss [join $p .] } }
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
# The figures a judge's text names on its "FAIL: <figure>: .." lines, sorted.
proc failed {txt} { lsort [lmap {- f} [regexp -all -inline -line {^FAIL: (\S+): } $txt] {set f}] }
proc writeres {dir r} {
    file mkdir $dir
    set fh [open [file join $dir results.tcl] w]; puts $fh [list set result $r]; close $fh
}
proc writefile {f txt} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $txt; close $fh }

if {[dict get $o -selftest]} {
    # plumbing: the deck's .option card follows the one home of the value (bench/run.tcl sources
    # benches.tcl again, so it is read first)
    source [file join $root bench run.tcl]
    set v0 [::tst::bench::rshunt]
    set hdr [lindex [::tst::bench::header tst_tx_s4_l1] end]
    if {[string match "*rshunt=$v0*" $hdr] && [string is double -strict $v0]} { ok "bench .option card carries rshunt=$v0" } else { bad "header '$hdr', rshunt '$v0'" }
    ::tst::bench::rshunt 1e14
    set hdr [lindex [::tst::bench::header tst_tx_s4_l1] end]
    if {[string match "*rshunt=1e14*" $hdr] && ![string match "*rshunt=$v0*" $hdr]} { ok "-rshunt 1e14 reaches the card: $hdr" } else { bad "override not in the card: $hdr" }
    # the loop-gain decks take their .option rshunt card from the same value (bench/run.tcl)
    if {[::tst::run::view_options schematic] eq "rshunt=1e14"} { ok "-rshunt 1e14 reaches the loop-gain decks' options" } else { bad "loop-gain deck options '[::tst::run::view_options schematic]' do not carry rshunt=1e14" }
    ::tst::bench::rshunt $v0
    foreach b {0 -1 abc} {
        if {[catch {::tst::bench::rshunt $b}]} { ok "rshunt '$b' refused" } else { bad "rshunt '$b' accepted"; ::tst::bench::rshunt $v0 }
    }
    set T [tolerances]
    set tol [dict get $T tol]; set rel [dict get $T relative]
    set sd [file join $out selftest]
    file delete -force $sd
    # the judge on planted results of both benches: a tran result with every figure of
    # bench/lib/analyse.tcl, a loop-gain result with every figure of bench/lib/stb.tcl
    set base [dict create dut tst_tx_s4_l1 corner tt temp 27 vdd 1.8 source schematic wall 1]
    set tran [dict merge [dict create bench tran] $base]
    set i 0
    foreach k [::tst::an::instance_figures tran] { dict set tran $k 0.01 }
    foreach k [concat [::tst::an::figures tran] vcm] { dict set tran lane0 $k [expr {1e-10 * (1 + [incr i])}] }
    set stb [dict merge [dict create bench stb] $base [dict create lane0 {gain_db 18.8017 ugf_hz 1.32972e9 pm_deg 113.983 lane 0}]]
    foreach {bn ref} [list tran $tran stb $stb] {
        set miss [untoleranced $ref]
        if {[llength $miss]} { bad "$bn figures without a tolerance in bench/signoff_validate.tcl: $miss" } else { ok "every figure of a $bn result has a tolerance ([llength [figures $ref]] figures)" }
        set extra $ref; dict set extra lane0 bogus 1.0
        if {[untoleranced $extra] eq "lane0.bogus"} { ok "$bn: a figure without a tolerance is named (planted lane0.bogus)" } else { bad "$bn: planted lane0.bogus not named: [untoleranced $extra]" }
        set d0 [file join $sd $bn]
        writeres [file join $d0 ref] $ref
        writeres [file join $d0 same] $ref
        lassign [judge [file join $d0 ref] [file join $d0 same]] rc txt
        if {$rc == 0 && [string match "*PASS: every figure within tolerance*" $txt]} { ok "$bn: identical figures PASS" } else { bad "$bn: identical figures judged FAIL:\n$txt" }
        # each figure moved up and down by 0.9 and 1.1 x its tolerance: inside PASS, past FAIL
        # naming that figure (and no other) on a "FAIL: <figure>: moved" line
        set planted [dict create pass 0 fail 0]
        foreach p [figures $ref] {
            set k [lindex $p end]
            if {![dict exists $tol $k]} continue
            set t [dict get $tol $k]
            set step [expr {$k in $rel ? $t * abs([dict get $ref {*}$p]) : $t}]
            foreach {f want} {0.9 0 1.1 1 -0.9 0 -1.1 1} {
                set r $ref
                dict set r {*}$p [expr {[dict get $ref {*}$p] + $f * $step}]
                set d [file join $d0 [join $p _]_$f]
                writeres $d $r
                lassign [judge [file join $d0 ref] $d] rc txt
                set named [failed $txt]
                if {$want ? $rc != 0 && $named eq [list [join $p .]] && [regexp -line "^FAIL: [join $p .]: moved " $txt] : $rc == 0 && $named eq ""} {
                    dict incr planted [expr {$want ? "fail" : "pass"}]
                } else {
                    bad "$bn: [join $p .] moved by $f x its tolerance: judged [expr {$rc ? "FAIL" : "PASS"}], FAIL lines name '$named'\n$txt"
                }
            }
        }
        ok "$bn: planted moves up and down: [dict get $planted pass] just inside PASS, [dict get $planted fail] just past FAIL naming the moved figure"
        # the loop-gain tolerances on the scale of the figures: the UGF's is relative (a 1 MHz move
        # of 1.33 GHz passes, 5 % fails), phase margin and gain fail a move of 1 deg, 0.5 dB
        if {$bn eq "stb"} {
            foreach {k by want} {ugf_hz 1e6 0 ugf_hz 6.6e7 1 pm_deg 1.0 1 gain_db 0.5 1} {
                set r $ref; dict set r lane0 $k [expr {[dict get $ref lane0 $k] + $by}]
                set d [file join $d0 scale_$k$want]
                writeres $d $r
                lassign [judge [file join $d0 ref] $d] rc txt
                if {($rc != 0) == $want} { ok "stb: lane0.$k moved by $by: [expr {$rc ? "FAIL" : "PASS"}]" } else { bad "stb: lane0.$k moved by $by judged [expr {$rc ? "FAIL" : "PASS"}]:\n$txt" }
            }
        }
        # a reference or run that cannot be judged: FAIL naming the file or the figure, no traceback
        set k0 [lindex [figures $ref] 0]
        set kl [lindex [lsearch -all -inline -index 0 [figures $ref] lane0] 0]
        set cases [list \
            "garbled reference results.tcl" ref text "set result \{bench $bn dut" {does not read} "" \
            "reference results.tcl that is not a result dict" ref text "set result \{a b c\}" {sets no result dict} "" \
            "no reference results.tcl" ref delete "" {no results.tcl} "" \
            "reference without [join $kl .]" ref unset $kl {missing in the reference} [join $kl .] \
            "reference with [join $kl .] = NaN" ref set [list $kl NaN] {in the reference is not a number} [join $kl .] \
            "reference without lane0" ref unset lane0 {missing in the reference} [join $kl .] \
            "reference and run without lanes" both unset lane0 {no lane figures} "" \
            "reference without its bench" ref unset bench {has no tolerances} "" \
            "run without [join $kl .]" run unset $kl {missing in} [join $kl .] \
            "run with [join $kl .] = text" run set [list $kl abc] {is not a number} [join $kl .] \
            "run with a lane the reference lacks" run set [list lane1 [dict get $ref lane0]] {missing in the reference} "" ]
        # an instance figure (tran: idd) missing in the reference
        if {$k0 ne $kl} { lappend cases "reference without [join $k0 .]" ref unset $k0 {missing in the reference} [join $k0 .] }
        set n 0
        foreach {name which op arg want fig} $cases {
            set d [file join $d0 bad[incr n]]
            set a [file join $d ref]; set b [file join $d run]
            writeres $a $ref; writeres $b $ref
            foreach w [expr {$which eq "both" ? {ref run} : $which}] {
                set f [file join [expr {$w eq "ref" ? $a : $b}] results.tcl]
                set r $ref
                switch -- $op {
                    delete { file delete $f }
                    text { writefile $f $arg }
                    set { dict set r {*}[lindex $arg 0] [lindex $arg 1]; writeres [file dirname $f] $r }
                    unset { dict unset r {*}$arg; writeres [file dirname $f] $r }
                }
            }
            lassign [judge $a $b] rc txt
            set line [lsearch -inline -regexp [split $txt \n] "^FAIL: .*$want"]
            if {$rc == 1 && $line ne "" && ($fig eq "" || [string match "FAIL: $fig: *" $line]) && ![string match "*while executing*" $txt]} {
                ok "$bn: $name: $line"
            } else { bad "$bn: $name: rc $rc, want a FAIL line with '$want'[expr {$fig ne "" ? " naming $fig" : ""}]:\n$txt" }
        }
    }
    puts "test_rshunt selftest: [expr {$fail ? "FAIL" : "PASS"}]"
    exit [expr {$fail > 0}]
}

# --- the comparison: two runs of the bench ----------------------------------------------------
set dut [dict get $o -dut]; set bench [dict get $o -bench]; set src [dict get $o -source]
set vals [list [::tst::bench::rshunt] [dict get $o -alt]]
if {[lindex $vals 0] == [lindex $vals 1]} { bad "the alternative equals the bench's value [lindex $vals 0]"; exit 1 }
set jobs [expr {min(2, [::tst::ng::ncpu])}]
set t0 [::tcl::clock::milliseconds]
set pending {}
set out [file join $out $src $bench]
set dirs [lmap v $vals {file join $out $v}]
# the decks of a run folder: tran, the start-up deck and the PRBS7 deck (bench/lib/benches.tcl);
# stb, the settling transient and the AC deck
set decks [expr {$bench eq "tran" ? {startup/bench.spice bench.spice} : {tran.sp ac.sp}}]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set ref [dict get $o -reference]
if {$ref ne ""} {
    # the reference must be the first run: same bench, DUT, source, tt 27 C 1.8 V, the bench's
    # rshunt in every deck, and for tran the short form's window
    set result {}; set dk {}
    catch {source [file join $ref results.tcl]}
    foreach f $decks { if {[catch {lappend dk [slurp [file join $ref $f]]}]} { lappend dk "" } }
    set cond [lmap k {bench dut corner temp vdd source} {expr {[dict exists $result $k] ? [dict get $result $k] : "-"}}]
    set okref [expr {$cond eq [list $bench $dut tt 27 1.8 $src]}]
    foreach t $dk { if {![regexp "rshunt=[lindex $vals 0]\\M" $t]} { set okref 0 } }
    if {$bench eq "tran" && [string first [::tst::bench::tran_line [expr {[::tst::bench::twindow] + ([::tst::bench::nbits short] + 2) * $::tst::bench::ui - [::tst::bench::trestore]}]] [lindex $dk 1]] < 0} { set okref 0 }
    if {!$okref} {
        bad "reference $ref is not the [expr {$bench eq "tran" ? "short-form tran" : "stb"}] run of $dut ($src) at tt 27 C 1.8 V with rshunt=[lindex $vals 0] in [join $decks {, }] ($cond)"; exit 1
    }
    lset dirs 0 $ref
}
foreach v $vals d $dirs {
    if {$d eq $ref} continue
    set cmd [list tclsh [file join $root bench run.tcl] $bench $dut tt 27 1.8 -source $src -form short -rshunt $v -rundir $d]
    lappend pending [list $v $d $cmd]
}
# at most $jobs at once (a pipe per run; each bench run is one ngspice process at a time, one thread)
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
    if {[catch {close $fh}]} { puts $log($v); bad "$bench run with rshunt=$v failed" }
}
if {$fail} { exit 1 }
set res {}
foreach v $vals d $dirs {
    set result {}
    if {[catch {source [file join $d results.tcl]} err] || ![dict exists $result wall]} { bad "$d/results.tcl: no result ($err)"; exit 1 }
    lappend res $result
    puts [format "rshunt=%s: run wall %s s (%s)" $v [dict get $result wall] $d]
}
# a reference run must be the same decks as the second run but for the rshunt value and the run
# folder (an older deck, e.g. another start-up, is not the first run of this comparison); the
# loop-gain AC deck's held value of the floating node (Vh<k>, from the settling transient) aside
if {$ref ne ""} {
    foreach f $decks {
        set dk {}
        foreach d $dirs v $vals {
            set t [string map [list [file normalize $d] RUNDIR rshunt=$v rshunt=R] [slurp [file join $d $f]]]
            # the AC deck holds the floating node at the settling transient's value (a result)
            lappend dk [regsub -all -line {^(Vh\d+ h\d+ 0) \S+$} $t {\1 HELD}]
        }
        if {[lindex $dk 0] ne [lindex $dk 1]} {
            set la [split [lindex $dk 0] \n]; set lb [split [lindex $dk 1] \n]
            set i 0; while {$i < min([llength $la], [llength $lb]) && [lindex $la $i] eq [lindex $lb $i]} { incr i }
            bad "reference deck $ref/$f differs from this run's deck beyond rshunt and the run folder (line [expr {$i + 1}]: '[string range [lindex $la $i] 0 79]' / '[string range [lindex $lb $i] 0 79]')"
        }
    }
}
set miss [untoleranced [lindex $res 0]]
if {[llength $miss]} { bad "figures without a tolerance in bench/signoff_validate.tcl: $miss" }
lassign [judge [lindex $dirs 0] [lindex $dirs 1] [file join $out compare.md]] rc txt
puts $txt
if {$rc} { bad "figures move between rshunt=[lindex $vals 0] and rshunt=[lindex $vals 1] (table: [file join $out compare.md])" }
puts [format "test_rshunt (%s, %s, %s, tt 27 C 1.8 V%s): %s, wall %.1f s" $dut $bench $src [expr {$bench eq "tran" ? ", short form" : ""}] \
    [expr {$fail ? "FAIL" : "PASS"}] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
exit [expr {$fail > 0}]
