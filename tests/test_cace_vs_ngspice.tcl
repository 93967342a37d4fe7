#!/usr/bin/env tclsh
# The CACE path and the plain-ngspice path agree on one row (idd) on the same DUT netlist.
#   tclsh tests/test_cace_vs_ngspice.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx? ?-tol 0.005?
# 1. cace/gen.tcl writes the datasheet; CACE (build/venv/bin/cace, -s SOURCE, parameter idd)
#    runs the tran template at tt 27 C 1.8 V.
# 2. bench/run.tcl runs the same template on the netlist CACE simulated (-dutnet).
# 3. PASS when both give a non-zero idd, they differ by <= tol (relative), and CACE's
#    Pass/Fail verdict equals the spec-table verdict of the plain value (limit from spec/spec.tcl).
# A missing CACE result, a CACE error, a zero value or a disagreement fails (exit 1); CACE's own
# exit code is not trusted (it exits 0 on a result of exactly 0, see README).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
set o [dict create -dut tst_tx_s4_l1 -source schematic -tol 0.005]
foreach {k v} $argv { dict set o $k $v }
set dut [dict get $o -dut]; set src [dict get $o -source]
set t0 [::tcl::clock::milliseconds]
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc done {} {
    global fail t0 dut src
    puts [format "test_cace_vs_ngspice (%s %s): %s, wall %.1f s" $dut $src [expr {$fail ? "FAIL" : "PASS"}] \
        [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
    exit [expr {$fail > 0}]
}
regexp {_l(\d+)$} $dut -> nl
set cace [file join $root build venv bin cace]
if {![file executable $cace]} { bad "no $cace (make deps)"; done }
exec tclsh [file join $root cace gen.tcl] $dut
set cdir [file join $root build cace $dut]
set runs [file join $cdir runs]
file mkdir $cdir
file delete -force $runs
if {$src eq "rcx"} {
    # CACE -s rcx reads <netlist>/rcx/<dut>.spice: the tiler's R-C view (with its rcx/ includes)
    set v [file join $root build views $dut]
    if {![file exists [file join $v $dut.rcx.spice]]} { bad "no extracted view of $dut (make tile)"; done }
    set nd [file join $cdir netlist rcx]
    file delete -force $nd; file mkdir $nd
    file copy [file join $v $dut.rcx.spice] [file join $nd $dut.spice]
    file copy [file join $v rcx] [file join $nd rcx]
    # CACE's rcx source wants the layout (paths: layout) and re-extracts when it is newer than
    # the netlist: the tiler's GDS, dated before the copied view
    set gd [file join $cdir gds]
    file delete -force $gd; file mkdir $gd
    file copy [file join $v gds $dut.gds] [file join $gd $dut.gds]
    file mtime [file join $gd $dut.gds] [expr {[file mtime [file join $nd $dut.spice]] - 60}]
}
# both paths in parallel: CACE first (it netlists the schematic), then the plain run on CACE's netlist
set clog [file join $cdir cace.log]
set ch [open "|sh -c {cd [list [file join $root cace $dut]] && exec [list $cace] $dut.yaml -s $src -p idd --no-plot --no-progress-bar --nofail >[list $clog] 2>&1}" r]
set dnet [file join $cdir netlist $src $dut.spice]
for {set i 0} {$i < 600 && ![file exists $dnet]} {incr i} { after 100 }
if {![file exists $dnet]} { catch {close $ch}; bad "CACE wrote no DUT netlist $dnet (see $clog)"; done }
after 500
set rundir [file join $root build cace_vs_ngspice $dut $src]
set pl [catch {exec tclsh [file join $root bench run.tcl] tran $dut tt 27 1.8 -source $src -dutnet $dnet -rundir $rundir 2>@1} plog]
catch {close $ch}
if {$pl} { puts $plog; bad "plain ngspice run failed" }
set result {}
if {[file exists [file join $rundir results.tcl]]} { source [file join $rundir results.tcl] }
set plain [expr {[dict exists $result idd] ? [dict get $result idd] : ""}]
# CACE's value: the .data file of its run (one number, the template's echo)
set dat [lsort [glob -nocomplain [file join $runs * parameters idd * tb_tran_*.data] [file join $runs * parameters idd * * tb_tran_*.data]]]
set cv ""
if {[llength $dat]} { set fh [open [lindex $dat 0]]; set cv [string trim [read $fh]]; close $fh }
set fh [open $clog]; set ltxt [read $fh]; close $fh
if {$cv eq ""} { bad "no CACE result file under $runs (log $clog)" }
foreach {n v} [list CACE $cv plain $plain] {
    if {![string is double -strict $v] || $v == 0} { bad "$n idd is '$v' (zero or not a number)" }
}
if {!$fail} {
    set rel [expr {abs($cv - $plain)/abs($plain)}]
    puts [format "idd: CACE %.6g A, plain ngspice %.6g A, difference %.3g %% (tolerance %.3g %%)" $cv $plain [expr {100*$rel}] [expr {100*[dict get $o -tol]}]]
    if {$rel > [dict get $o -tol]} { bad "CACE and plain ngspice disagree on idd" }
    # verdicts: CACE's summary line for idd against the spec table's limit for all lanes
    set lim [expr {[dict get [::tst::spec::row idd] max] * $nl}]
    set ours [expr {$plain <= $lim ? "Pass" : "Fail"}]
    set sm [lsort [glob -nocomplain [file join $runs * summary.md]]]
    set theirs ""
    if {[llength $sm]} {
        set fh [open [lindex $sm end]]; set s [read $fh]; close $fh
        foreach ln [split $s \n] { if {[string match -nocase "*idd*" $ln] && [regexp {\m(Pass|Fail)\M} $ln -> theirs]} break }
    }
    if {$theirs eq ""} { bad "no Pass/Fail for idd in CACE's summary.md" } elseif {$theirs ne $ours} { bad "CACE says $theirs, spec table says $ours (limit $lim A)" } else { puts "verdict: both $ours (limit $lim A)" }
}
done
