#!/usr/bin/env tclsh
# The transient bench of a form run by CACE from the instance's datasheet (cace/gen.tcl), on the
# schematic or on the tiler's R-C extracted view, collected into the results format of
# bench/sweep.tcl so that tests/check_spec.tcl and bench/datasheet.tcl read CACE's runs:
#   tclsh bench/cace_run.tcl -dut DUT -form short|ci|long ?-source schematic|rcx? ?-tag TAG? ?-collect 1?
# Writes build/results/<source>/<dut>_<tag>.tcl (default tag cace_<form>). CACE runs $JOBS
# simulations at once (default nproc). Exit 1 if CACE fails to produce a result for any
# condition, if CACE's own Pass/Fail of a result disagrees with the limit of spec/spec.tcl
# applied to the same value (the check that CACE reads the columns the analysis wrote), or if
# CACE's exit code disagrees with its verdicts; exit 2 if CACE judged any result Fail (and
# everything else is in order); 0 when every result passes.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root spec spec.tcl]
source [file join $root bench lib dut.tcl]
source [file join $root bench lib analyse.tcl]
namespace eval ::tst::cr {}

proc ::tst::cr::slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# CACE's rcx source reads <netlist>/rcx/<dut>.spice: the tiler's R-C view (its includes
# inlined, node names without '#'). CACE re-extracts when the layout is newer than that netlist,
# so the tiler's GDS goes in dated before the copied view.
proc ::tst::cr::prepare_rcx {dut} {
    global root
    set v [file join $root build views $dut]
    if {![file exists [file join $v $dut.rcx.spice]]} { error "no extracted view of $dut (make tile SLICES=.. LANES=..)" }
    set cdir [file join $root build cace $dut]
    set nd [file join $cdir netlist rcx]
    file delete -force $nd; file mkdir $nd
    # the view with its includes inlined and Magic's '#' node names written '_h' (the start-up
    # bench's state holds no '#' node: bench/lib/dut.tcl simnet)
    set view [file join $v $dut.rcx.spice]
    set sim [::tst::dut::simnet $view $nd]
    if {$sim eq $view} {
        file copy $view [file join $nd $dut.spice]
        file copy [file join $v rcx] [file join $nd rcx]
    } else { file rename $sim [file join $nd $dut.spice] }
    set gd [file join $cdir gds]
    file delete -force $gd; file mkdir $gd
    file copy [file join $v gds $dut.gds] [file join $gd $dut.gds]
    file mtime [file join $gd $dut.gds] [expr {[file mtime [file join $nd $dut.spice]] - 60}]
}

# "key: value" lines of CACE's conditions.yaml -> dict.
proc ::tst::cr::conditions {f} {
    set d [dict create]
    foreach ln [split [slurp $f] \n] {
        if {[regexp {^(\w+):\s*'?([^']*?)'?\s*$} $ln -> k v]} { dict set d $k $v }
    }
    return $d
}

# CACE's verdicts in summary.md: list of {parameter-display result status min typ max}, status
# Pass or Fail, or CACE's other statuses (Error Unknown Skip Cancel: kept, so that the run is
# not judged on the other rows alone; main counts them as disagreeing with the spec table).
# Every table line after the header must be such a row: a row cut short, or with a status CACE
# does not print, is an error (it was once skipped, and the run judged on the other rows).
proc ::tst::cr::verdicts {summary} {
    set v {}; set intable 0
    foreach ln [split [slurp $summary] \n] {
        if {![string match |* [string trim $ln]]} { set intable 0; continue }
        set cells [lmap c [lrange [split $ln |] 1 end-1] { string trim $c }]
        if {[lindex $cells 0] eq "Parameter"} { set intable 1; continue }
        if {[regexp {^[|\s:-]+$} $ln] || !$intable} continue
        set st [lindex [lindex $cells end] 0]
        if {[llength $cells] != 10 || $st ni {Pass Fail Error Unknown Skip Cancel}} {
            error "summary.md: unparsed result row ([llength $cells] cells, status '$st'): [string trim $ln]"
        }
        # value cells: a number, or blank (a zero-width space) where no limit asks for it
        set vals [lmap k {4 6 8} { set c [lindex $cells $k]; expr {[string is double -strict $c] ? $c : ""} }]
        lappend v [list [lindex $cells 0] [lindex $cells 2] $st {*}$vals]
    }
    return $v
}

# The CACE result names the datasheet judges (cace/gen.tcl spec_block): every figure of every
# transient pass-mark row (::tst::spec::judged), <key>_<lane> per lane or <key> per instance.
# kind: the deck whose parameter judges them (startup: CM settling; tran: the PRBS7 bench's rows).
proc ::tst::cr::expected_results {kind l} {
    set cols [::tst::an::columns $kind $l]
    lmap x [::tst::spec::results tran $l] { expr {[lindex $x 0] in $cols ? [lindex $x 0] : [continue]} }
}
# The deck kind of a parameter (its folder name or its display: startup_* / "Start-up rows ...")
proc ::tst::cr::kind_of {name} {
    if {[regexp {^(startup|Start-up)} $name]} { return startup }
    if {[regexp {^(tran|Transient)} $name]} { return tran }
    error "parameter '$name' is neither a start-up nor a transient parameter"
}

# Value of one CACE result name in a run's analysis: <key>_<lane> (lane figure) or <key>
# (instance figure, e.g. idd_lane = array total / lanes).
proc ::tst::cr::value {r res} {
    if {[regexp {^(.*)_(\d+)$} $res -> key i] && [dict exists $r lane$i $key]} { return [dict get $r lane$i $key] }
    if {[dict exists $r $res]} { return [dict get $r $res] }
    error "result name '$res' is neither a lane nor an instance figure of the analysis"
}
proc ::tst::cr::key {res} {
    if {[regexp {^(.*)_(\d+)$} $res -> key i]} { return $key }
    return $res
}

# The spec table's verdict on one figure of a run: Pass or Fail (limits of spec/spec.tcl; a
# value that is not a measurement, ::tst::spec::measured, fails).
proc ::tst::cr::judge {r res} {
    set key [key $res]
    foreach row [::tst::spec::rows] {
        if {[dict get $row bench] ne "tran" || [dict get $row info]} continue
        # the limits of this figure (::tst::spec::judged: the swing's max on vod_max, min on vod)
        set p [lsearch -inline -exact -index 0 [::tst::spec::judged $row] $key]
        if {$p eq ""} continue
        lassign $p - lo hi
        set x [value $r $res]
        if {![::tst::spec::measured $row $x]} { return Fail }
        return [expr {($lo ne "" && $x < $lo) || ($hi ne "" && $x > $hi) ? "Fail" : "Pass"}]
    }
    error "no transient spec row for result '$res'"
}

proc ::tst::cr::main {argv} {
    global root
    set o [dict create -dut tst_tx_s4_l1 -form short -source schematic]
    foreach {k v} $argv { dict set o $k $v }
    set dut [dict get $o -dut]; set form [dict get $o -form]; set src [dict get $o -source]
    if {![dict exists $o -tag]} { dict set o -tag cace_$form }
    lassign [::tst::dut::parse $dut] n l
    set t0 [::tcl::clock::milliseconds]
    # a missing kit stops here with one line, before any folder is written (exit 1: exit 2 means
    # that CACE judged a result Fail)
    if {[catch {::tst::ng::modellib} err]} { puts stderr "cace_run: error: $err"; exit 1 }
    exec tclsh [file join $root cace gen.tcl] $dut -form $form
    set ydir [expr {$form eq "long" ? [file join $root cace $dut] : [file join $root build cace $dut $form]}]
    set yaml [file join $ydir $dut.yaml]
    if {$src eq "rcx"} { prepare_rcx $dut }
    set runs [file join $root build cace $dut runs_$form]
    # -runs DIR: collect CACE runs from DIR (tests/test_signoff_exit.tcl feeds planted runs)
    if {[dict exists $o -runs]} { set runs [file normalize [dict get $o -runs]] }
    set results {}; set bad 0; set crc ""
    set conds [::tst::spec::conditions $form]
    set jobs [::tst::ng::ncpu]
    set np [expr {$form eq "long" ? 1 : [llength $conds]}]
    set log [file join $root build cace $dut cace_$form.log]
    # -collect 1: read the runs already there (no simulation)
    if {![dict exists $o -collect] || ![dict get $o -collect]} {
        file delete -force $runs
        # the start-up benches write the states the PRBS7 benches read (cace/gen.tcl statefile):
        # none may be left from another run
        set sdir [file join $root build cace $dut state_$form]
        file delete -force $sdir; file mkdir $sdir
        # CACE exits 2 when a spec fails and 0 otherwise, also on errors it only logs: its
        # code is kept and held against its verdicts below. The start-up parameters run first
        # (their states are the PRBS7 parameters' input), then the PRBS7 parameters.
        set crc 0
        foreach kind {startup tran} {
            set klog [expr {$kind eq "tran" ? $log : [file join $root build cace $dut cace_${form}_$kind.log]}]
            set c 0
            if {[catch {exec sh -c "cd [list $root] && exec [list [file join $root build venv bin cace]] [list $yaml] -s $src -j $jobs \
                -p [list $kind*] --parallel-parameters $np --no-plot --no-progress-bar >[list $klog] 2>&1"} msg eo]} {
                set ec [dict get $eo -errorcode]
                set c [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            }
            if {$c ni {0 2}} { puts "FAILED: CACE ($kind parameters) exited $c (log $klog)"; incr bad }
            if {$c != 0 && $crc != 2} { set crc $c }
            if {[file exists $klog] && [string match {*No "spiceinit" file found*} [slurp $klog]]} {
                puts "FAILED: CACE found no spiceinit to copy into its run folders (its simulator ran with its default thread count; log $klog)"; incr bad
            }
        }
    }
    # each condition's two runs: the start-up run (CM settling) and the PRBS7 run (the rest)
    set got [dict create startup {} tran {}]
    foreach cy [glob -nocomplain [file join $runs * parameters * run_* conditions.yaml]] {
        set rdir [file dirname $cy]
        set kind [kind_of [file tail [file dirname $rdir]]]
        set c [conditions $cy]
        set key [list [dict get $c corner] [dict get $c temperature] [dict get $c vdd]]
        # one ngspice thread per run: CACE copies the datasheet's spiceinit_path into each run
        # folder as .spiceinit, and runs ngspice with its default (2 threads) when it cannot
        set si [file join $rdir .spiceinit]
        set nt [expr {[file exists $si] ? [lsearch -all -inline -regexp [split [slurp $si] \n] {num_threads}] : {}}]
        if {![llength $nt] || [llength [lsearch -all -not -regexp $nt {^\s*set\s+num_threads\s*=\s*1\s*$}]]} {
            puts "FAILED: $key: the run folder's .spiceinit does not set one ngspice thread ($si)"; incr bad
        }
        set rt [glob -nocomplain [file join $rdir *.res.tcl]]
        if {[llength $rt] != 1} {
            set err [glob -nocomplain [file join $rdir *.err]]
            puts "FAILED: $key: no analysis of the $kind bench in $rdir[expr {[llength $err] ? ": [string trim [slurp [lindex $err 0]]]" : ""}]"
            incr bad; continue
        }
        if {[dict exists $got $kind $key]} { puts "FAILED: $key: two $kind runs ($rdir)"; incr bad; continue }
        set analysed {}
        source [lindex $rt 0]
        # the deck's CPU seconds and transient iterations (bench/analyse.tcl wrote BASE.cpu; CACE
        # keeps ngspice's output as ngspice_stdout.out)
        set cost [::tst::an::deck_cost [string range [lindex $rt 0] 0 end-8] [file join $rdir ngspice_stdout.out]]
        dict set got $kind $key [list $rdir $analysed $cost]
    }
    set seen {}
    foreach key [lsort -unique [concat [dict keys [dict get $got startup]] [dict keys [dict get $got tran]]]] {
        lassign $key k t v
        if {![dict exists $got tran $key] || ![dict exists $got startup $key]} {
            puts "FAILED: $key: no [expr {[dict exists $got tran $key] ? "start-up" : "PRBS7"}] run (log $log)"
            incr bad; lappend results [dict create bench tran args "$dut $key cace" failed 1]; lappend seen $key; continue
        }
        lassign [dict get $got tran $key] rdir analysed pcost
        lassign [dict get $got startup $key] sdir sres scost
        # CM settling from the start-up run, every other figure from the PRBS7 run
        for {set i 0} {$i < $l} {incr i} { dict set analysed lane$i settle [dict get $sres lane$i settle] }
        set r [dict merge [dict create bench tran dut $dut corner $k temp $t vdd $v source $src via cace rundir $rdir startup_rundir $sdir \
            args [list tran $dut $k $t $v -source $src -form $form] \
            cpu [list startup [lindex $scost 0] prbs [lindex $pcost 0]] iterations [list startup [lindex $scost 1] prbs [lindex $pcost 1]]] $analysed]
        lappend results $r
        lappend seen $key
        for {set i 0} {$i < $l} {incr i} {
            puts "RESULT bench=tran via=cace dut=$dut corner=$k temp=$t vdd=$v lane=$i [join [lmap {a b} [dict get $r lane$i] {format %s=%.6g $a $b}]]"
        }
        # the cost of the two decks (their ngspice's CPU seconds and transient iterations)
        puts "CPU bench=tran via=cace dut=$dut corner=$k temp=$t vdd=$v startup=[lindex $scost 0]s prbs=[lindex $pcost 0]s iterations startup=[lindex $scost 1] prbs=[lindex $pcost 1]"
    }
    foreach c $conds {
        if {$c ni $seen} { puts "FAILED: no CACE run at $c (log $log)"; incr bad; lappend results [dict create bench tran args "$dut $c cace" failed 1] }
    }
    # CACE's verdict on every result of every parameter against the spec table's verdict on
    # the same values (a parameter covers one condition, or all 45 in the long form); one
    # summary.md per CACE invocation (start-up parameters, PRBS7 parameters)
    set sm [lsort [glob -nocomplain [file join $runs * summary.md]]]
    set vs {}
    foreach f $sm {
        if {[catch {verdicts $f} v1]} { puts "FAILED: $v1"; incr bad; continue }
        lappend vs {*}$v1
    }
    # each invocation's summary lists the other bench's parameters as Skip (cace -p): a Skip of a
    # result that has its verdict in the other summary is that, and dropped; any other Skip stays
    set done [lmap x $vs {expr {[lindex $x 2] ne "Skip" ? [lrange $x 0 1] : [continue]}}]
    set vs [lmap x $vs {expr {[lindex $x 2] eq "Skip" && [lrange $x 0 1] in $done ? [continue] : $x}}]
    if {![llength $vs]} { puts "FAILED: no verdicts in CACE's summary.md (log $log)"; incr bad }
    # every judged figure of the spec table has exactly one verdict in the parameter of the bench
    # that measures it (one of each bench per condition; the long form's two parameters cover
    # all 45): none dropped, none twice
    set disps [lsort -unique [lmap x $vs {lindex $x 0}]]
    if {[llength $vs] && [llength $disps] != 2*$np} { puts "FAILED: CACE's summary.md files have [llength $disps] parameter(s), [expr {2*$np}] expected"; incr bad }
    foreach d $disps {
        if {[catch {kind_of $d} kind]} { puts "FAILED: $kind"; incr bad; continue }
        set want [lsort [expected_results $kind $l]]
        set gotv [lsort [lmap x $vs {expr {[lindex $x 0] eq $d ? [lindex $x 1] : [continue]}}]]
        if {$gotv ne $want} {
            set miss [lmap w $want {expr {$w in $gotv ? [continue] : $w}}]
            puts "FAILED: $d: [llength $gotv] verdicts, [llength $want] expected (missing: [join $miss {, }][expr {[llength $gotv] > [llength [lsort -unique $gotv]] ? "; some twice" : ""}])"
            incr bad
        }
    }
    set nd 0; set nfail 0
    foreach vd $vs {
        lassign $vd disp res theirs cmin - cmax
        set ours Pass; set xs {}
        foreach r $results {
            if {[dict exists $r failed]} continue
            if {$form ne "long" && ![string match "* at [dict get $r corner] [dict get $r temp] C [dict get $r vdd] V" $disp]} continue
            if {[judge $r $res] eq "Fail"} { set ours Fail }
            lappend xs [value $r $res]
        }
        if {$theirs eq "Fail"} { incr nfail }
        if {$theirs ne $ours} { incr nd; puts "FAILED: CACE says $theirs, spec table says $ours: $disp $res" }
        # the values CACE read are the analysis' values (6 printed digits)
        set xs [lsort -real $xs]
        foreach {c x} [list $cmin [lindex $xs 0] $cmax [lindex $xs end]] {
            if {$c ne "" && $x ne "" && abs($c - $x) > 1e-5 * max(abs($x), 1e-15)} {
                incr nd; puts "FAILED: CACE read $c, the analysis wrote $x: $disp $res"
            }
        }
    }
    puts "CACE verdicts: [llength $vs] results, $nfail Fail, $nd disagreeing with the spec table ([join $sm {, }])"
    if {$nd} { incr bad }
    # CACE's exit code must say what its verdicts say (2 = a spec failed)
    if {$crc ne "" && ($crc == 2) != ($nfail > 0)} { puts "FAILED: CACE exited $crc with $nfail Fail verdict(s)"; incr bad }
    set f [file join $root build results $src ${dut}_[dict get $o -tag].tcl]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh [list set results $results]; close $fh
    puts [format "cace %s %s %s: %d runs, %d problems, wall %.1f s -> %s" $dut $form $src [llength $results] $bad \
        [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] $f]
    # exit 1: a problem (missing run, disagreement); 2: CACE judged a result Fail (the spec
    # check decides whether it is on the unmet list); 0: every result passes
    exit [expr {$bad > 0 ? 1 : ($nfail > 0 ? 2 : 0)}]
}

# tests/test_parsers.tcl sources this file with ::tst::cr::lib set (the summary.md parser)
if {![info exists ::tst::cr::lib]} { ::tst::cr::main $argv }
