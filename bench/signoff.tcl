#!/usr/bin/env tclsh
# Post-layout sign-off (issue 5): benches on the R-C extracted views of the sign-off
# instances, fixed-seed mismatch MC on the first one at every MC condition of the form
# (::tst::spec::mc_conditions: where the swing and the VOCM bind), spec check per instance (every
# lane judged on its own, the MC rows at each MC condition), one MC report per condition,
# datasheets. Prints the wall time of every stage.
#   tclsh bench/signoff.tcl -form short|ci|typ|long ?-duts {tst_tx_s4_l1 tst_tx_s4_l4}? ?-mc RUNS?
#       ?-seed S? ?-benches tran,farend,stb? ?-source rcx? ?-rebuild auto|never|always? ?-reuse 0|1?
#       ?-reports DIR? (default build/reports/signoff)
# -benches default: tran,stb; long form tran,stb,farend@typ (farend feeds an information row only).
# The transient bench runs through CACE (bench/cace_run.tcl: the instance's datasheet over the
# form's conditions); stb and farend run on plain ngspice (bench/sweep.tcl, BENCH@CORNER = only
# that corner's conditions, BENCH@typ = tt 27 C 1.8 V only). Conditions come from spec/spec.tcl
# (::tst::spec::conditions); parallel ngspice runs are capped by $JOBS. Results: build/results/<source>/<dut>_signoff_<form>{,_cace}.tcl,
# build/results/<source>/<mcdut>_signoff_mc_<form>.tcl; reports: build/reports/signoff/ (MC:
# <mcdut>_mc_<form>_<corner>_<temp>_<vdd>.md, bench/signoff_mc.tcl).
# -reuse 1 keeps a results file newer than the view (resume an interrupted long form).
# Exit 1 if any stage fails: a child (tiler, cace_run, sweep, MC report, checker, datasheet)
# that exits non-zero, an instance's spec check with a failure that is not on the unmet list
# (spec/unmet.tcl; listed ones are XFAIL), or CACE judging a result Fail where the spec
# check of the same results found no failing row. A missing kit ($PDK_ROOT/$PDK): one
# `signoff: error:` line, exit 1, before any stage runs or any file is written.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root spec spec.tcl]
source [file join $root bench lib dut.tcl]

namespace eval ::tst::signoff {
    variable stages {}
}

proc ::tst::signoff::stage {name script} {
    variable stages
    set t0 [::tcl::clock::milliseconds]
    puts "=== stage $name"
    set rc [catch {uplevel 1 $script} msg]
    if {$rc == 2} { set rc 0 }
    set dt [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    set st [expr {$rc == 0 ? ($msg eq "" ? "ok" : $msg) : "FAIL ($msg)"}]
    puts [format "stage %-34s %8.1f s  %s" $name $dt $st]
    lappend stages [list $name $dt $st]
    return $rc
}

# Run a child tclsh, stream its output, return its exit status (0 = ok; cace_run.tcl's 2 =
# CACE judged a result Fail is kept apart from 1).
proc ::tst::signoff::child {args} {
    if {[catch {exec tclsh {*}$args >@stdout 2>@stderr} msg eo]} {
        set ec [dict get $eo -errorcode]
        return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return 0
}

proc ::tst::signoff::view_state {dut} {
    global root
    set v [file join $root build views $dut $dut.rcx.spice]
    if {![file exists $v]} { return missing }
    set m 0
    foreach f [glob -nocomplain [file join $root mag *.mag]] { set m [expr {max($m, [file mtime $f])}] }
    return [expr {[file mtime $v] < $m ? "stale" : "current"}]
}

# A results file from an earlier run of this form may be reused (-reuse 1, to resume a long
# sign-off) when it is newer than the instance's view (rcx) or schematic netlist.
proc ::tst::signoff::fresh {f dut src} {
    global root
    if {![file exists $f]} { return 0 }
    set v [expr {$src eq "rcx" ? [file join $root build views $dut $dut.rcx.spice] : [file join $root build net $dut.spice]}]
    expr {[file exists $v] && [file mtime $f] > [file mtime $v]}
}

proc ::tst::signoff::main {argv} {
    global root here
    if {[catch {::tst::ng::modellib} err]} { puts stderr "signoff: error: $err"; return 1 }
    set o [dict create -form short -duts {tst_tx_s4_l1 tst_tx_s4_l4} -mc 4 -seed 1 \
        -source rcx -rebuild auto -reuse 0 -reports [file join $root build reports signoff]]
    foreach {k v} $argv { dict set o $k $v }
    set form [dict get $o -form]; set src [dict get $o -source]
    # the far-end bench feeds only an information row (farend): in the long form at tt 27 C 1.8 V
    if {![dict exists $o -benches]} { dict set o -benches [expr {$form eq "long" ? "tran,stb,farend@typ" : "tran,stb"}] }
    set benches [lmap b [split [dict get $o -benches] ,] { regsub {@.*$} $b "" }]   ;# bench@corner: see sweep.tcl
    ::tst::spec::conditions $form   ;# validates the form
    set rep [file normalize [dict get $o -reports]]
    file mkdir $rep
    set tall [::tcl::clock::milliseconds]
    set notes {}
    set fails 0
    set cacefail [dict create]
    set skipped [lmap r [::tst::spec::rows] {expr {[dict get $r bench] ni [concat $benches area mc] ? [dict get $r id] : [continue]}}]
    if {[llength $skipped]} { lappend notes "rows not checked in this form (bench not run): [join $skipped {, }]" }
    # the benches' templates read the instance's xschem symbol, which only the committed
    # instances have in a clean clone (make netlist SLICES=.. LANES=.. writes the others)
    foreach dut [dict get $o -duts] {
        lassign [::tst::dut::parse $dut] n l
        if {![file exists [file join $root xschem $dut.sym]]} {
            incr fails [stage "schematics $dut" { exec make -s -C $root netlist SLICES=$n LANES=$l >@stdout 2>@stderr }]
        }
    }
    if {$src eq "rcx"} {
        foreach dut [dict get $o -duts] {
            lassign [::tst::dut::parse $dut] n l
            set st [view_state $dut]
            set rb [dict get $o -rebuild]
            if {$rb eq "always" || ($rb eq "auto" && $st ne "current")} {
                incr fails [stage "views $dut" { if {[child [file join $root compiler tiler build.tcl] $n $l -steps tile]} { error "tiler failed" } }]
            } elseif {$st ne "current"} {
                puts "WARNING: extracted view of $dut is $st (older than mag/); signing off the view as built"
                lappend notes "$dut view $st"
            }
        }
    }
    set results {}
    set reuse [dict get $o -reuse]
    foreach dut [dict get $o -duts] {
        set tag signoff_$form
        # the transient bench runs through CACE (the instance's datasheet, cace/gen.tcl); the
        # loop-gain probe and the far-end information bench on plain ngspice (bench/sweep.tcl)
        set bl [split [dict get $o -benches] ,]
        set plain [lsearch -all -inline -not -regexp $bl {^tran(@|$)}]
        set tran [lsearch -all -inline -regexp $bl {^tran(@|$)}]
        if {[llength $tran]} {
            if {$tran ne "tran"} { error "the CACE transient bench takes a whole form (use -form typ for tt only): $tran" }
            set f [file join $root build results $src ${dut}_${tag}_cace.tcl]
            if {$reuse && [fresh $f $dut $src]} { puts "reusing $f" } else {
                # cace_run: 0 all pass, 2 CACE judged a result Fail (held against the spec check
                # below), anything else a failed stage
                incr fails [stage "cace tran $dut $form" {
                    set rc [child [file join $here cace_run.tcl] -dut $dut -form $form -source $src -tag ${tag}_cace]
                    if {$rc == 2} { dict set cacefail $dut 1; return "CACE: Fail verdict(s), judged by the spec check" }
                    if {$rc} { error "cace_run.tcl exited $rc" }
                    return ""
                }]
            }
            dict lappend results $dut $f
        }
        if {[llength $plain]} {
            set f [file join $root build results $src ${dut}_$tag.tcl]
            if {$reuse && [fresh $f $dut $src]} { puts "reusing $f" } else {
                incr fails [stage "sim $dut $form [join $plain ,]" {
                    set rc [child [file join $here sweep.tcl] -dut $dut -form $form -benches [join $plain ,] -source $src -tag $tag]
                    if {$rc} { error "sweep.tcl exited $rc (a run failed)" }
                }]
            }
            dict lappend results $dut $f
        }
    }
    # the mismatch MC on the first instance at every MC condition of the form
    # (::tst::spec::mc_conditions), one report per condition (<mcdut>_mc_<form>_<corner>_<temp>_<vdd>.md)
    set mcdut [lindex [dict get $o -duts] 0]
    set mcf [file join $root build results $src ${mcdut}_signoff_mc_$form.tcl]
    set mcconds [expr {$form in [::tst::spec::mc_forms] ? [::tst::spec::mc_conditions $form] : {}}]
    set mcreps [lmap c $mcconds { file join $rep ${mcdut}_mc_${form}_[join $c _].md }]
    if {[dict get $o -mc] > 0} {
        if {$reuse && [fresh $mcf $mcdut $src]} { puts "reusing $mcf" } else {
        incr fails [stage "mc $mcdut [dict get $o -mc] runs seed [dict get $o -seed] at [llength $mcconds] condition(s)" {
            set rc [child [file join $here sweep.tcl] -dut $mcdut -mc [dict get $o -mc] -seed [dict get $o -seed] -form $form -source $src -tag signoff_mc_$form]
            if {$rc} { error "sweep.tcl exited $rc (an MC run failed)" }
        }]
        }
        dict lappend results $mcdut $mcf
        foreach c $mcconds {
            incr fails [stage "mc report [join $c { }]" {
                if {[child [file join $here signoff_mc.tcl] -results $mcf -dut $mcdut -out [file join $rep ${mcdut}_mc_$form] -at $c]} { error "mc report failed" }
            }]
        }
    }
    foreach dut [dict get $o -duts] {
        set md [file join $rep ${dut}_$form.md]
        set rc [stage "check $dut" {
            # the mismatch MC runs on the first instance only (spec rows mc_*: "30 runs sign-off" on s4_l1)
            # rows of benches not run (farend in the short form) are left out and named in the summary
            set rows [lmap r [::tst::spec::rows] {expr {(($dut ne $mcdut || [dict get $o -mc] == 0) && [dict get $r bench] eq "mc") || [dict get $r bench] ni [concat $benches area mc] ? [continue] : [dict get $r id]}}]
            set rc [child [file join $root tests check_spec.tcl] -dut $dut -source $src -form $form -rows $rows \
                -results [dict get $results $dut] -md $md]
            if {$rc} { error "spec check failed ($md)" }
            # CACE's Fail verdicts must show as failing (or listed) rows of the same check
            if {[dict exists $cacefail $dut] && ![regexp {\| X?FAIL} [slurp $md]]} {
                error "CACE judged a result Fail but the spec check found no failing row"
            }
        }]
        incr fails $rc
    }
    # the committed datasheets come from the short/long forms, not from make test's ci/typ forms
    if {$form in {short long}} { incr fails [stage "datasheets" {
        foreach dut [dict get $o -duts] {
            if {[child [file join $here datasheet.tcl] -dut $dut -source $src -form $form -results [dict get $results $dut] \
                -mcreport $mcreps]} { error "datasheet.tcl failed for $dut" }
        }
    }] }
    set dt [expr {([::tcl::clock::milliseconds]-$tall)/1000.0}]
    set fh [open [file join $rep summary_$form.txt] w]
    puts $fh "sign-off $form on $src, [clock format [clock seconds] -gmt 1]; JOBS=[expr {[info exists ::env(JOBS)] ? $::env(JOBS) : "nproc"}]"
    foreach s $::tst::signoff::stages { puts $fh [format "%-40s %8.1f s  %s" {*}$s] }
    puts $fh [format "%-40s %8.1f s" total $dt]
    foreach n $notes { puts $fh "note: $n" }
    close $fh
    puts [format "sign-off %s: total %.1f s, %d stage(s) failed -> %s" $form $dt $fails [file join $rep summary_$form.txt]]
    return [expr {$fails > 0}]
}
proc ::tst::signoff::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# tests/test_signoff_exit.tcl sources this file with ::tst::signoff::lib set and calls main
if {![info exists ::tst::signoff::lib]} { exit [::tst::signoff::main $argv] }
