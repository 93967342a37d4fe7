#!/usr/bin/env tclsh
# Agreement of tran-bench figures between a reference run and other runs of the same bench
# (simulator settings, R-C view reductions): one table row per figure, the difference of each
# run from the reference and PASS/FAIL against the validation tolerance below.
#   tclsh bench/signoff_validate.tcl REF_RUNDIR RUNDIR.. ?-md FILE?
#   tclsh bench/signoff_validate.tcl -tol      prints the tolerance dict (tests/test_rshunt.tcl)
# A run folder is one of bench/run.tcl (results.tcl). Exit 1 if any figure is out of tolerance
# or missing in a run.
# Tolerances (absolute; the instance figures idd, idd_lane relative): well below the resolution
# the spec table is judged at (limits in spec/spec.tcl are tens of mV, tens of ps, mA). Every
# figure of a tran result (bench/lib/analyse.tcl) has one: vod_max, vod1, vod0, vod_min, vcm and idd take
# those of vod, vocm_err and idd_lane.
set tol {vod 1e-3 vod_max 1e-3 vod1 1e-3 vod0 1e-3 vod_min 1e-3 dvod 1e-3 vcm 1e-3 vocm_err 1e-3 vcm_pp 5e-3 eye_h 5e-3
    eye_w 5e-12 jitter 5e-12 trise 5e-12 tfall 5e-12 dcd 2e-12 settle 20e-9 idd 0.005 idd_lane 0.005}
set inst {idd idd_lane}
set unit {vod {mV 1e3} vod_max {mV 1e3} vod1 {mV 1e3} vod0 {mV 1e3} vod_min {mV 1e3} dvod {mV 1e3} vcm {mV 1e3} vocm_err {mV 1e3}
    vcm_pp {mV 1e3} eye_h {mV 1e3} eye_w {ps 1e12} jitter {ps 1e12} trise {ps 1e12} tfall {ps 1e12} dcd {ps 1e12}
    settle {ns 1e9} idd {mA 1e3} idd_lane {mA 1e3}}
if {$argv eq "-tol"} { puts [list tol $tol instance $inst]; exit 0 }
set md ""; set dirs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-md"} { set md [lindex $argv [incr i]] } else { lappend dirs [lindex $argv $i] }
}
if {[llength $dirs] < 2} { puts stderr "usage: signoff_validate.tcl REF_RUNDIR RUNDIR.. ?-md FILE?"; exit 2 }
proc load {d} {
    set f [file join $d results.tcl]
    if {![file exists $f]} { error "no results.tcl in $d" }
    source $f
    return $result
}
set res [lmap d $dirs {load $d}]
set ref [lindex $res 0]
set bad 0
set hdr "| figure | tolerance | [file tail [lindex $dirs 0]] (ref) |"
set sep "|---|---|---|"
foreach d [lrange $dirs 1 end] { append hdr " [file tail $d] | diff |"; append sep "---|---|" }
set rows [list $hdr $sep]
set lanes [lsort [dict keys $ref lane*]]
# idd and idd_lane are instance figures (array total, per lane): one row each, path {idd}
foreach lk [concat [list ""] $lanes] {
    dict for {k tl} $tol {
        if {($lk eq "") != ($k in $inst)} continue
        set path [expr {$lk eq "" ? [list $k] : [list $lk $k]}]
        lassign [dict get $unit $k] u s
        set rv [dict get $ref {*}$path]
        set row "| $k[expr {[llength $lanes] > 1 ? " $lk" : ""}] | [expr {$k in $inst ? "[expr {$tl*100}] %" : "[format %g [expr {$tl*$s}]] $u"}] | [format %.4g [expr {$rv*$s}]] $u |"
        foreach r [lrange $res 1 end] {
            if {![dict exists $r {*}$path]} { append row " missing | FAIL |"; incr bad; continue }
            set v [dict get $r {*}$path]
            set dv [expr {$v - $rv}]
            set ok [expr {$k in $inst ? abs($dv) <= $tl*abs($rv) : abs($dv) <= $tl}]
            if {!$ok} { incr bad }
            append row " [format %.4g [expr {$v*$s}]] | [format %+.3g [expr {$dv*$s}]][expr {$ok ? "" : " FAIL"}] |"
        }
        lappend rows $row
    }
}
set row "| wall (s) | | [dict get $ref wall] |"
foreach r [lrange $res 1 end] { append row " [dict get $r wall] | [format %.2fx [expr {[dict get $ref wall]/[dict get $r wall]}]] |" }
lappend rows $row
puts [join $rows \n]
if {$md ne ""} { set fh [open $md w]; puts $fh [join $rows \n]; close $fh }
puts "[expr {$bad ? "FAIL: $bad figure(s) out of tolerance" : "PASS: every figure within tolerance"}]"
exit [expr {$bad > 0}]
