#!/usr/bin/env tclsh
# The sign-off driver and the CACE runner cannot pass a run that failed:
# A. bench/cace_run.tcl -collect 1 on planted CACE run folders (the layout and summary.md
#    table of a real CACE 2.13 run, tests/fixtures/cace/): exit 0 when every result passes,
#    2 when CACE judged a result Fail and the spec table agrees (a CM settling of -1), 1 when
#    CACE's verdict and the spec table's differ, when a run left no analysis, when
#    summary.md is missing.
# B. bench/signoff.tcl's main with its child processes replaced by stubs: a cace_run exit 1,
#    a sweep (plain benches) exit 1, a checker exit 1 and a datasheet failure each fail the
#    sign-off; a CACE Fail verdict (cace_run exit 2) fails it unless the spec check of the
#    same results shows a failing (or listed) row; with -mc, one MC sweep of the form and one
#    MC report per MC condition (::tst::spec::mc_conditions), each given to the datasheet, and
#    a failing MC report fails the sign-off.
#   tclsh tests/test_signoff_exit.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
source [file join $root bench lib analyse.tcl]
# planted cases must not leave verdicts in make test's record of the real unmet list
unset -nocomplain ::env(TST_UNMET_STATUS)
set tmp [file join $root build test_signoff_exit]
file delete -force $tmp; file mkdir $tmp
set nfail 0; set nok 0; set ngarble 0
proc check {name ok {why ""}} {
    global nfail nok
    if {$ok} { incr nok; puts "ok    $name" } else { incr nfail; puts "FAIL  $name $why" }
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# ---- A. cace_run on planted runs (one condition: tt 27 C 1.8 V, one lane) --------------------
set dut tst_tx_s4_l1
# an analysis inside every limit: the middle of each transient row's band
set lane {}; set inst {}
foreach row [::tst::spec::rows] {
    if {[dict get $row bench] ne "tran"} continue
    set lo [dict get $row min]; set hi [dict get $row max]
    set v [expr {$lo ne "" && $hi ne "" ? ($lo+$hi)/2.0 : ($lo ne "" ? $lo*1.5 + 1e-9 : ($hi ne "" ? $hi/2.0 : 1.0))}]
    foreach p [::tst::spec::judged $row] {
        if {[dict get $row scope] eq "instance"} { dict set inst [lindex $p 0] $v } else { dict set lane [lindex $p 0] $v }
    }
}
foreach f [::tst::an::figures tran] { if {![dict exists $lane $f]} { dict set lane $f 1e-3 } }
dict set inst idd [expr {[dict get $inst idd_lane]}]
# summary.md rows in CACE's layout (header lines of the fixture, one row per result)
set fx [slurp [file join $root tests fixtures cace summary_ci.md]]
set hdr [join [lrange [split $fx \n] 0 6] \n]
# the parameter a result belongs to: the start-up bench's (CM settling) or the PRBS7 bench's
proc display_of {res} {
    expr {$res in [::tst::an::columns startup 1] ? "Start-up rows at tt 27 C 1.8 V" : "Transient rows at tt 27 C 1.8 V"}
}
# the summary.md of one CACE invocation: kind's results with their verdicts, the other bench's as
# CACE lists a parameter that `cace -p` left out (Skip)
proc summary {analysed verdicts {kind all}} {
    global hdr
    set L [list $hdr]
    foreach res [dict keys $verdicts] {
        if {[regexp {^(.*)_(\d+)$} $res -> k i]} { set v [dict get $analysed lane$i $k] } else { set v [dict get $analysed $res] }
        set d [display_of $res]
        set st [dict get $verdicts $res]
        if {$kind ne "all" && ($kind eq "startup") != [string match Start-up* $d]} { set st Skip; set v ​ }
        lappend L [format "| %s | ngspice              | %-20s |               x | %10s |          any | %10s |            x | %10s |   %s    |" \
            $d $res $v $v $v $st]
    }
    return [join $L \n]\n
}
# planted CACE runs of one condition: the start-up invocation (RUN_planted_startup: parameter
# startup_tt_27_1v8, its analysis the settling figure) and the PRBS7 invocation (RUN_planted:
# tran_tt_27_1v8, every other figure), each with its summary.md
proc plant {name analysed verdicts {what ""}} {
    global tmp root
    set base [file join $tmp runs_$name]
    foreach {run par kind} {RUN_planted_startup startup_tt_27_1v8 startup RUN_planted tran_tt_27_1v8 tran} {
        set r [file join $base $run]
        if {$what eq "nostartup" && $kind eq "startup"} continue
        set rd [file join $r parameters $par run_0]
        file mkdir $rd
        file copy -force [file join $root tests fixtures cace conditions_tt.yaml] [file join $rd conditions.yaml]
        # the run folder's .spiceinit as CACE copies it (the kit's spinit, then one thread)
        if {$what ne "nospiceinit"} { spit [file join $rd .spiceinit] "* kit spinit\nset num_threads=[expr {$what eq "twothreads" ? 2 : 1}]\n" }
        # each bench's analysis holds its own figures (bench/lib/analyse.tcl ::tst::an::deck_figures)
        set a {}
        foreach k [::tst::an::instance_figures $kind] { dict set a $k [dict get $analysed $k] }
        foreach k [::tst::an::deck_figures $kind] { dict set a lane0 $k [dict get $analysed lane0 $k] }
        if {$kind eq "tran"} { dict set a lane0 vcm [dict get $analysed lane0 vcm] }
        if {$what ne "nores"} { spit [file join $rd tb_${kind}_0.res.tcl] [list set analysed $a]\n }
        if {$what ne "nosummary"} { spit [file join $r summary.md] [summary $analysed $verdicts $kind] }
    }
    return $base
}
proc cace_run {runs} {
    global root dut
    set rc [catch {exec tclsh [file join $root bench cace_run.tcl] -dut $dut -form typ -source schematic -collect 1 \
        -runs $runs -tag test_signoff_exit 2>@1} out]
    if {$rc} { set rc [lindex $::errorCode 2] }
    return [list $rc $out]
}
dict set lane vcm 0.9
set good [dict merge $inst [dict create lane0 $lane]]
set cols [concat [lrange [::tst::an::columns tran 1] 1 end] [::tst::an::columns startup 1]]
set judged {}
foreach c $cols {
    set k [expr {[regexp {^(.*)_\d+$} $c -> kk] ? $kk : $c}]
    foreach row [::tst::spec::rows] { if {[dict get $row bench] eq "tran" && ![dict get $row info] && $k in [lmap p [::tst::spec::judged $row] {lindex $p 0}]} { lappend judged $c } }
}
set allpass [dict create]; foreach c $judged { dict set allpass $c Pass }
set bad $good; dict set bad lane0 settle -1
set failv $allpass; dict set failv settle_0 Fail

lassign [cace_run [plant pass $good $allpass]] rc out
check "cace_run: every result passes: exit 0" [expr {$rc == 0}] "rc $rc: [lindex [split $out \n] end]"
lassign [cace_run [plant failagree $bad $failv]] rc out
check "cace_run: settle -1, CACE says Fail, the table agrees: exit 2" [expr {$rc == 2}] "rc $rc: [lindex [split $out \n] end]"
lassign [cace_run [plant faildisagree $bad $allpass]] rc out
check "cace_run: settle -1, CACE says Pass: exit 1" [expr {$rc == 1 && [string match "*CACE says Pass*" $out]}] "rc $rc"
lassign [cace_run [plant nores $good $allpass nores]] rc out
check "cace_run: a run without its analysis: exit 1" [expr {$rc == 1}] "rc $rc"
foreach {w name} {nospiceinit "a run folder without .spiceinit" twothreads "a run folder whose .spiceinit sets 2 threads"} {
    lassign [cace_run [plant $w $good $allpass $w]] rc out
    check "cace_run: $name: exit 1" [expr {$rc == 1 && [string match "*does not set one ngspice thread*" $out]}] "rc $rc: [lindex [split $out \n] end]"
}
lassign [cace_run [plant nosum $good $allpass nosummary]] rc out
check "cace_run: no summary.md: exit 1" [expr {$rc == 1}] "rc $rc"
lassign [cace_run [plant nostartup $good $allpass nostartup]] rc out
check "cace_run: the PRBS7 run without its start-up run: exit 1" [expr {$rc == 1 && [string match "*no start-up run*" $out]}] "rc $rc: [lindex [split $out \n] end]"
# a result CACE skipped that no other invocation judged (settle_0 Skip in both summaries)
set rf [plant skipped $good $allpass]
set t [slurp [file join $rf RUN_planted_startup summary.md]]
spit [file join $rf RUN_planted_startup summary.md] [regsub -line {(\| settle_0 .*\|\s+)Pass} $t {\1Skip}]
lassign [cace_run $rf] rc out
check "cace_run: a result skipped in every summary: exit 1" [expr {$rc == 1 && [string match "*CACE says Skip*settle_0*" $out]}] "rc $rc: [lindex [split $out \n] end]"
set wrongv $good; dict set wrongv lane0 vod [expr {[dict get $lane vod] * 1.01}]
set rf [plant wrongval $good $allpass]
# CACE's table reads another value than the analysis wrote
spit [file join $rf RUN_planted summary.md] [summary $wrongv $allpass tran]
lassign [cace_run $rf] rc out
check "cace_run: CACE read another value than the analysis: exit 1" [expr {$rc == 1 && [string match "*CACE read*" $out]}] "rc $rc"

# CACE's summary.md garbled: a result row cut short, a status CACE does not print, a row deleted,
# a row twice -- each fails (a parser that skipped such a row judged the run on the others)
set sumtxt [summary $good $allpass tran]
set lines [split $sumtxt \n]
set ri [lsearch -regexp $lines {\| vod_0 }]
set garbles [list \
    "a result row cut short" [lreplace $lines $ri $ri [join [lrange [split [lindex $lines $ri] |] 0 6] |]] "*unparsed result row (5 cells*" \
    "a status CACE does not print" [lreplace $lines $ri $ri [string map {Pass Pas} [lindex $lines $ri]]] "*unparsed result row (10 cells, status 'Pas')*" \
    "a result row deleted (the start-up invocation's Skip of it is left)" [lreplace $lines $ri $ri] "*CACE says Skip*vod_0*" \
    "a result row twice (another deleted)" [lreplace $lines $ri [expr {$ri+1}] [lindex $lines $ri] [lindex $lines $ri]] "*some twice)*"]
foreach {name ls why} $garbles {
    set rf [plant garble[incr ngarble] $good $allpass]
    spit [file join $rf RUN_planted summary.md] [join $ls \n]
    lassign [cace_run $rf] rc out
    check "cace_run: summary.md with $name: exit 1 ([string trim $why *])" [expr {$rc == 1 && [string match $why $out]}] "rc $rc: [lindex [split $out \n] end]"
}
# the summary as planted passes (the cases above differ from it by the one row)
set rf [plant garble0 $good $allpass]
spit [file join $rf RUN_planted summary.md] [join $lines \n]
lassign [cace_run $rf] rc out
check "cace_run: the same summary.md ungarbled: exit 0" [expr {$rc == 0}] "rc $rc: [lindex [split $out \n] end]"

# ---- A2. the MC report (bench/signoff_mc.tcl) on planted results -----------------------------
# two seeds with unequal figures in both orders: min/max of each column, the swing's upper limit
# on the larger data state (mc_swing.vod_max); a NaN figure, a missing figure and an entry that is
# not a run each exit 1 naming it
proc mcrun {seed vod vmax} { dict create bench mc corner tt_mm temp 27 vdd 1.8 args [list tran x -seed $seed] \
    lane0 [dict create vod $vod vod_max $vmax vocm_err 0.01 dcd 1e-12] }
proc mcrep {name rs} {
    global tmp root
    set f [file join $tmp mc_$name.tcl]; spit $f [list set results $rs]\n
    set rc [catch {exec tclsh [file join $root bench signoff_mc.tcl] -results $f -dut tst_tx_s4_l1 -out [file join $tmp mc_$name] 2>@1} out]
    return [list $rc $out]
}
foreach {order rs} [list "1 2" [list [mcrun 1 0.330 0.360] [mcrun 2 0.340 0.372]] "2 1" [list [mcrun 2 0.340 0.372] [mcrun 1 0.330 0.360]]] {
    lassign [mcrep ord[string map {" " ""} $order] $rs] rc out
    check "MC report (seeds $order): mc_swing min 330 max 340, mc_swing.vod_max min 360 max 372, exit 0" \
        [expr {$rc == 0 && [string match "*MC mc_swing 2 335 * 330 340*" $out] && [string match "*MC mc_swing.vod_max 2 366 * 360 372*" $out]}] "rc $rc: $out"
}
foreach {name rs why} [list \
    "a NaN figure" [list [mcrun 1 0.330 0.360] [mcrun 2 NaN 0.372]] "*seed 2 lane0: mc_swing = 'NaN' is not a number*" \
    "a missing figure" [list [mcrun 1 0.330 0.360] [apply {{d} {dict unset d lane0 vod_max; set d}} [mcrun 2 0.34 0.37]]] "*seed 2 lane0: mc_swing.vod_max = 'MISSING' is not a number*" \
    "a run without lane figures" [list [mcrun 1 0.330 0.360] [dict remove [mcrun 2 0.34 0.37] lane0]] "*seed 2: no lane figures*" \
    "an entry that is not a run" [list [mcrun 1 0.330 0.360] {foo bar}] "*not a run (no bench)*"] {
    lassign [mcrep [string map {" " _} $name] $rs] rc out
    check "MC report: $name: exit 1 ([string trim $why *])" [expr {$rc == 1 && [string match $why $out]}] "rc $rc: $out"
}

# ---- B. signoff.tcl main with stub children ----------------------------------------------
# stub codes per child script; check_spec writes its -md with the given table status
proc signoff {codes {mdstatus PASS} {mc 0}} {
    global root tmp
    set i [interp create]
    $i eval [list set ::argv0 signoff_test]
    $i eval [list namespace eval ::tst::signoff [list variable lib 1]]
    $i eval [list source [file join $root bench signoff.tcl]]
    $i eval [list set ::stubcodes $codes]
    $i eval [list set ::mdstatus $mdstatus]
    $i eval {
        proc ::tst::signoff::child {script args} {
            set name [file rootname [file tail $script]]
            lappend ::calls [list $name {*}$args]
            if {$name eq "check_spec"} {
                set md [lindex $args [expr {[lsearch -exact $args -md] + 1}]]
                file mkdir [file dirname $md]
                set fh [open $md w]; puts $fh "| Differential swing | x | x | mV | 1 | 1 | 1 | 1 | tt | $::mdstatus |"; close $fh
            }
            return [expr {[dict exists $::stubcodes $name] ? [dict get $::stubcodes $name] : 0}]
        }
        # the driver's stage lines to stdout are dropped (files are still written)
        if {![info exists ::env(TST_DEBUG)]} {
            rename puts _puts
            proc puts {args} { if {[llength [lsearch -all -inline -not $args -nonewline]] > 1} { _puts {*}$args } }
        }
    }
    set rc [$i eval [list ::tst::signoff::main [list -form short -duts tst_tx_s4_l1 -source schematic -mc $mc -benches tran,stb \
        -reports [file join $tmp signoff]]]]
    set ::calls [$i eval {set ::calls}]
    interp delete $i
    return $rc
}
# the real child runner keeps a child's exit code (2 is not 1)
set i [interp create]
$i eval [list set ::argv0 signoff_test]
$i eval [list namespace eval ::tst::signoff [list variable lib 1]]
$i eval [list source [file join $root bench signoff.tcl]]
foreach code {0 1 2} {
    spit [file join $tmp exit$code.tcl] "exit $code\n"
    check "signoff child runner: a child's exit $code is $code" [expr {[$i eval [list ::tst::signoff::child [file join $tmp exit$code.tcl]]] == $code}]
}
interp delete $i
check "signoff: every child exits 0: exit 0" [expr {[signoff {}] == 0}]
check "signoff: cace_run exits 1: fails" [expr {[signoff {cace_run 1}] == 1}]
check "signoff: sweep (plain benches) exits 1: fails" [expr {[signoff {sweep 1}] == 1}]
check "signoff: the spec check exits 1: fails" [expr {[signoff {check_spec 1}] == 1}]
check "signoff: a datasheet fails: fails" [expr {[signoff {datasheet 1}] == 1}]
check "signoff: CACE Fail verdict, the check shows no failing row: fails" [expr {[signoff {cace_run 2} PASS] == 1}]
check "signoff: CACE Fail verdict, the check lists it (XFAIL): exit 0" [expr {[signoff {cace_run 2} XFAIL] == 0}]
# the MC at every MC condition of the form: one sweep of the form's MC, one report per condition
# (-at), the check judging the form's MC conditions, the datasheet given every report
set rc [signoff {} PASS 2]
set mcs [::tst::spec::mc_conditions short]
set sw [lsearch -all -inline -index 0 $::calls sweep]
set reps [lsearch -all -inline -index 0 $::calls signoff_mc]
set ds [lsearch -inline -index 0 $::calls datasheet]
set ats [lmap r $reps { lindex $r [expr {[lsearch -exact $r -at] + 1}] }]
set dsr [lindex $ds [expr {[lsearch -exact $ds -mcreport] + 1}]]
check "signoff -mc 2: one MC sweep of the short form, one report per MC condition ([join [lmap c $mcs {join $c { }}] {, }]), the datasheet given each" \
    [expr {$rc == 0 && [llength [lsearch -all $sw "*-mc 2*-form short*"]] == 1 && $ats eq $mcs && [llength $dsr] == [llength $mcs]
        && [llength [lmap c $mcs r $dsr { expr {[string match *_[join $c _].md $r] ? 1 : [continue]} }]] == [llength $mcs]}] "rc $rc calls $::calls"
check "signoff -mc 2: an MC report fails: fails" [expr {[signoff {signoff_mc 1} PASS 2] == 1}]

puts "test_signoff_exit: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
