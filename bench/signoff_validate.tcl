#!/usr/bin/env tclsh
# Agreement of bench figures between a reference run and other runs of the same bench
# (simulator settings, R-C view reductions): one table row per figure, the difference of each
# run from the reference and PASS/FAIL against the validation tolerance below.
#   tclsh bench/signoff_validate.tcl REF_RUNDIR RUNDIR.. ?-md FILE?
#   tclsh bench/signoff_validate.tcl -tol      prints the tolerance dict (tests/test_rshunt.tcl)
# A run folder is one of bench/run.tcl (results.tcl); the reference's `bench` (tran or stb)
# chooses the figures judged: every one of that bench must be in the reference and in each run.
# After the table one "FAIL: <figure>: <reason>" line per figure out of tolerance, missing or not
# a number (the figure named as its path in the result dict, e.g. lane0.vod), and per results.tcl
# that is missing or does not read as a result dict. Exit 1 on any such line.
# Tolerances (absolute; the relative ones idd, idd_lane, ugf_hz as a fraction): well below the
# resolution the spec table is judged at (limits in spec/spec.tcl are tens of mV, tens of ps, mA;
# the loop-gain rows degrees of phase margin, dB of gain). Every figure of a tran result
# (bench/lib/analyse.tcl) has one: vod_max, vod1, vod0, vod_min, vcm and idd take those of vod,
# vocm_err and idd_lane. The loop-gain bench (bench/lib/stb.tcl): phase margin 0.5 deg, gain
# 0.2 dB, unity-gain frequency 2 %.
set tol {vod 1e-3 vod_max 1e-3 vod1 1e-3 vod0 1e-3 vod_min 1e-3 dvod 1e-3 vcm 1e-3 vocm_err 1e-3 vcm_pp 5e-3 eye_h 5e-3
    eye_w 5e-12 jitter 5e-12 trise 5e-12 tfall 5e-12 dcd 2e-12 settle 20e-9 idd 0.005 idd_lane 0.005
    pm_deg 0.5 gain_db 0.2 ugf_hz 0.02}
# figures judged per bench (the reference's `bench`); instance figures (one per run, path {k}) and
# relative tolerances
# the tran figures are the analysis' own list (bench/lib/analyse.tcl: instance figures, the lane
# figures of the .data columns, and the mean CM vcm that vocm_err is taken from)
source [file join [file dirname [file normalize [info script]]] lib analyse.tcl]
set benches [list tran [concat [::tst::an::instance_figures tran] [::tst::an::figures tran] vcm] \
    stb {gain_db ugf_hz pm_deg}]
set inst [::tst::an::instance_figures tran]
set rel {idd idd_lane ugf_hz}
set unit {vod {mV 1e3} vod_max {mV 1e3} vod1 {mV 1e3} vod0 {mV 1e3} vod_min {mV 1e3} dvod {mV 1e3} vcm {mV 1e3} vocm_err {mV 1e3}
    vcm_pp {mV 1e3} eye_h {mV 1e3} eye_w {ps 1e12} jitter {ps 1e12} trise {ps 1e12} tfall {ps 1e12} dcd {ps 1e12}
    settle {ns 1e9} idd {mA 1e3} idd_lane {mA 1e3} pm_deg {deg 1} gain_db {dB 1} ugf_hz {MHz 1e-6}}
if {$argv eq "-tol"} { puts [list tol $tol instance $inst relative $rel benches $benches]; exit 0 }
set md ""; set dirs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-md"} { set md [lindex $argv [incr i]] } else { lappend dirs [lindex $argv $i] }
}
if {[llength $dirs] < 2} { puts stderr "usage: signoff_validate.tcl REF_RUNDIR RUNDIR.. ?-md FILE?"; exit 2 }
set msgs {}
proc bad {msg} { lappend ::msgs "FAIL: $msg" }
# a finite number (NaN, Inf and text are not)
proc num {v} { expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e308*10}} z] && $z} }
# results.tcl of a run folder -> its result dict, or "" after a FAIL line
proc load {d} {
    set f [file join $d results.tcl]
    if {![file exists $f]} { bad "$d: no results.tcl"; return "" }
    if {[catch {source $f} err]} { bad "$f does not read: [lindex [split $err \n] 0]"; return "" }
    if {![info exists result] || [catch {dict size $result}] || ![dict size $result]} { bad "$f sets no result dict"; return "" }
    return $result
}
set res [lmap d $dirs {load $d}]
if {"" in $res} { puts [join $msgs \n]; exit 1 }
set ref [lindex $res 0]
set b [expr {[dict exists $ref bench] ? [dict get $ref bench] : ""}]
if {![dict exists $benches $b]} { puts "FAIL: [lindex $dirs 0]: reference bench '$b' has no tolerances (benches: [dict keys $benches])"; exit 1 }
set hdr "| figure | tolerance | [file tail [lindex $dirs 0]] (ref) |"
set sep "|---|---|---|"
foreach d [lrange $dirs 1 end] { append hdr " [file tail $d] | diff |"; append sep "---|---|" }
set rows [list $hdr $sep]
# lanes of the reference and of every run: a lane that one of them lacks fails on each figure
set lanes {}
foreach r $res { foreach lk [dict keys $r lane*] { if {$lk ni $lanes} { lappend lanes $lk } } }
set lanes [lsort -dictionary $lanes]
if {![llength $lanes]} { bad "[lindex $dirs 0]: no lane figures (lane0 ..) in the reference" }
# idd and idd_lane are instance figures (array total, per lane): one row each, path {idd}
foreach lk [concat [list ""] $lanes] {
    foreach k [dict get $benches $b] {
        if {($lk eq "") != ($k in $inst)} continue
        set tl [dict get $tol $k]
        set path [expr {$lk eq "" ? [list $k] : [list $lk $k]}]
        set name [join $path .]
        lassign [dict get $unit $k] u s
        if {[dict exists $ref {*}$path]} { set rv [dict get $ref {*}$path] } else { set rv missing }
        set rok [num $rv]
        if {!$rok} { bad "$name: [expr {$rv eq "missing" ? "missing in the reference" : "'$rv' in the reference is not a number"}] ([lindex $dirs 0])" }
        set row "| $k[expr {[llength $lanes] > 1 ? " $lk" : ""}] | [expr {$k in $rel ? "[expr {$tl*100}] %" : "[format %g [expr {$tl*$s}]] $u"}] | [expr {$rok ? "[format %.4g [expr {$rv*$s}]] $u" : "$rv FAIL"}] |"
        foreach r [lrange $res 1 end] d [lrange $dirs 1 end] {
            if {![dict exists $r {*}$path]} { append row " missing | FAIL |"; bad "$name: missing in $d"; continue }
            set v [dict get $r {*}$path]
            if {![num $v]} { append row " $v | FAIL |"; bad "$name: '$v' in $d is not a number"; continue }
            if {!$rok} { append row " [format %.4g [expr {$v*$s}]] | FAIL |"; continue }
            set dv [expr {$v - $rv}]
            set lim [expr {$k in $rel ? $tl*abs($rv) : $tl}]
            set ok [expr {abs($dv) <= $lim}]
            if {!$ok} { bad [format "%s: moved %+.4g %s (%.6g -> %.6g), tolerance %g %s (%s)" $name [expr {$dv*$s}] $u [expr {$rv*$s}] [expr {$v*$s}] [expr {$lim*$s}] $u $d] }
            append row " [format %.4g [expr {$v*$s}]] | [format %+.3g [expr {$dv*$s}]][expr {$ok ? "" : " FAIL"}] |"
        }
        lappend rows $row
    }
}
set wall [lmap r $res {expr {[dict exists $r wall] && [num [dict get $r wall]] ? [dict get $r wall] : "-"}}]
set row "| wall (s) | | [lindex $wall 0] |"
foreach w [lrange $wall 1 end] {
    append row " $w | [expr {[num [lindex $wall 0]] && [num $w] && $w > 0 ? [format %.2fx [expr {[lindex $wall 0]/$w}]] : "-"}] |"
}
lappend rows $row
puts [join $rows \n]
if {$md ne ""} { set fh [open $md w]; puts $fh [join $rows \n]; close $fh }
if {[llength $msgs]} { puts [join $msgs \n] }
puts "[expr {[llength $msgs] ? "FAIL: [llength $msgs] figure(s) out of tolerance, missing or not a number" : "PASS: every figure within tolerance"}]"
exit [expr {[llength $msgs] > 0}]
