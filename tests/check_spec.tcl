#!/usr/bin/env tclsh
# Holds every measured figure against the specification table (spec/spec.tcl).
#   tclsh tests/check_spec.tcl -dut tst_tx_s4_l1 -source schematic -results {file ...} ?-md out.md?
# One row per spec line: name, brief figure, limit, measured min/typ/max, margin,
# worst corner, PASS/FAIL. Exit 1 on any FAIL or missing measurement.
set here [file dirname [file normalize [info script]]]
source [file join $here .. compiler lib ngspice.tcl]
source [file join $here .. spec spec.tcl]
source [file join $here .. bench area.tcl]
source [file join $here .. bench lib dut.tcl]
namespace eval ::tst::check {}

# Collect (value, condition) samples of one row from all result dicts.
proc ::tst::check::samples {results row {lane ""}} {
    set S {}
    set b [dict get $row bench]; set k [dict get $row key]
    foreach r $results {
        if {[dict get $r bench] ne $b} continue
        if {[dict exists $r failed]} { lappend S [list FAILED [dict get $r args]]; continue }
        set cond "[dict get $r corner] [dict get $r temp]C [dict get $r vdd]V"
        if {[dict exists $r args] && [regexp -- {-seed (\d+)} [dict get $r args] -> s]} { append cond " seed$s" }
        foreach lk [dict keys $r lane*] {
            if {$lane ne "" && $lk ne $lane} continue
            set ld [dict get $r $lk]
            if {[dict exists $ld $k]} { lappend S [list [dict get $ld $k] "$cond $lk"] } else { lappend S [list MISSING "$cond $lk"] }
        }
    }
    return $S
}

# Margin of value v to the row's limits (positive = inside), in the row's unit.
proc ::tst::check::margin {row v} {
    set m Inf
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne ""} { set m [expr {min($m, $v - $lo)}] }
    if {$hi ne ""} { set m [expr {min($m, $hi - $v)}] }
    return $m
}

proc ::tst::check::fmt {row v} {
    if {$v eq "" || $v eq "Inf"} { return "-" }
    return [format %.4g [expr {$v * [dict get $row scale]}]]
}

proc ::tst::check::limit_text {row} {
    set lo [dict get $row min]; set hi [dict get $row max]
    if {[dict get $row info]} { return "(info)" }
    if {$lo ne "" && $hi ne ""} { return "[fmt $row $lo] .. [fmt $row $hi]" }
    if {$lo ne ""} { return ">= [fmt $row $lo]" }
    return "<= [fmt $row $hi]"
}

# Evaluate one row; returns a dict for printing.
proc ::tst::check::evaluate {results row dut lvsnet {lane ""}} {
    set id [dict get $row id]
    if {$lane ne ""} { append id /$lane }
    if {[dict get $row bench] eq "area"} {
        if {[catch {::tst::area::lane_mm2 $dut} v]} { set v "no layout" }
        set S [list [list $v "layout"]]
    } else {
        set S [samples $results $row $lane]
    }
    set vals {}; set bad {}
    foreach s $S {
        lassign $s v c
        if {![string is double -strict $v]} { lappend bad "$v at $c" } else { lappend vals [list $v $c] }
    }
    set res [dict create id $id name "[dict get $row name][expr {$lane ne "" ? " ($lane)" : ""}]" brief [dict get $row brief] unit [dict get $row unit] \
        limit [limit_text $row] n [llength $vals] min "" typ "" max "" margin "" worst "" status FAIL note ""]
    if {[llength $vals] == 0} {
        dict set res note [expr {[llength $bad] ? "no measurement: [llength $bad] failed/missing, [lindex $bad 0]" : "no measurement"}]
        return $res
    }
    set vs [lmap x $vals {lindex $x 0}]
    dict set res min [tcl::mathfunc::min {*}$vs]
    dict set res max [tcl::mathfunc::max {*}$vs]
    set tt [lsearch -inline -index 1 $vals "tt 27C 1.8V*"]
    dict set res typ [expr {$tt ne "" ? [lindex $tt 0] : [expr {[::tcl::mathop::+ 0 {*}$vs]/[llength $vs]}]}]
    set worst ""; set wm Inf
    foreach x $vals {
        set m [margin $row [lindex $x 0]]
        if {$worst eq "" || $m < $wm} { set wm $m; set worst [lindex $x 1] }
    }
    dict set res margin $wm; dict set res worst $worst
    if {[llength $bad]} { dict set res note "[llength $bad] missing/failed: [lindex $bad 0]"; return $res }
    if {[dict get $row info]} { dict set res status INFO; return $res }
    dict set res status [expr {$wm >= 0 ? "PASS" : "FAIL"}]
    return $res
}

proc ::tst::check::main {argv} {
    set opts [dict create -dut tst_tx_s4_l1 -source schematic -results {} -md "" -rows {} -exclude {} -xfail {} -perlane auto]
    foreach {k v} $argv { dict set opts $k $v }
    set all {}
    foreach f [dict get $opts -results] {
        if {![file exists $f]} { puts "MISSING results file $f"; puts "0 passed, 1 failed"; exit 1 }
        source $f
        lappend all {*}$results
    }
    set results $all
    set dut [dict get $opts -dut]
    set lvsnet [file join $::tst::ng::root build net ${dut}_lvs.spice]
    set rows [::tst::spec::rows]
    if {[llength [dict get $opts -rows]]} {
        # -rows: ids separated by spaces or commas; an id the table does not have is an error
        # (a misspelt list once checked nothing and passed)
        set want [split [string map {, " "} [dict get $opts -rows]]]
        set want [lsearch -all -inline -not -exact $want ""]
        set ids [lmap r $rows {dict get $r id}]
        foreach w $want { if {$w ni $ids} { puts stderr "check_spec: unknown row '$w' (rows: [join $ids { }])"; exit 2 } }
        set rows [lmap r $rows {expr {[dict get $r id] in $want ? $r : [continue]}}]
    }
    # -exclude: rows left out of this check (e.g. the far-end information row in make test)
    foreach x [split [string map {, " "} [dict get $opts -exclude]]] {
        if {$x eq ""} continue
        if {$x ni [lmap r [::tst::spec::rows] {dict get $r id}]} { puts stderr "check_spec: unknown row '$x' in -exclude"; exit 2 }
        set rows [lmap r $rows {expr {[dict get $r id] eq $x ? [continue] : $r}}]
    }
    # per-lane rows: every lane of a multi-lane instance is judged on its own (a lane with
    # no measurement of a row is a missing measurement, not hidden by the other lanes)
    set nl [lindex [::tst::dut::parse $dut] 1]
    set perlane [dict get $opts -perlane]
    if {$perlane eq "auto"} { set perlane [expr {$nl > 1}] }
    set jobs {}
    foreach row $rows {
        if {$perlane && [dict get $row bench] ne "area"} {
            for {set i 0} {$i < $nl} {incr i} { lappend jobs [list $row lane$i] }
        } else { lappend jobs [list $row ""] }
    }
    set out {}; set nfail 0; set npass 0
    foreach j $jobs {
        lassign $j row lane
        set e [evaluate $results $row $dut $lvsnet $lane]
        lappend out [list $row $e]
        # a known, written-down design defect is reported as XFAIL; if it passes, say so
        if {[dict get $row id] in [dict get $opts -xfail]} {
            if {[dict get $e status] eq "FAIL" && [dict get $e n] > 0 && [dict get $e note] eq ""} { dict set e status XFAIL } elseif {[dict get $e status] eq "PASS"} { dict set e status XPASS; dict set e note "listed as known defect but passes: remove it from tests/known_failures.tcl" }
        }
        switch [dict get $e status] { PASS { incr npass } INFO - XFAIL {} default { incr nfail } }
        lset out end [list $row $e]
    }
    set hdr [format "%-14s %-44s %-28s %-16s %9s %9s %9s %9s %-28s %s" id name brief limit min typ max margin "worst case" status]
    puts "Specification check: $dut ([dict get $opts -source])"
    puts $hdr
    set md [list "| row | brief figure | limit | unit | min | typ | max | margin | worst case | status |" "|---|---|---|---|---|---|---|---|---|---|"]
    foreach x $out {
        lassign $x row e
        set l [format "%-14s %-44s %-28s %-16s %9s %9s %9s %9s %-28s %s %s" [dict get $e id] [string range [dict get $e name] 0 43] \
            [string range [dict get $e brief] 0 27] [dict get $e limit] [fmt $row [dict get $e min]] [fmt $row [dict get $e typ]] \
            [fmt $row [dict get $e max]] [fmt $row [dict get $e margin]] [dict get $e worst] [dict get $e status] [dict get $e note]]
        puts $l
        lappend md "| [string map {| \\|} [dict get $e name]] | [dict get $e brief] | [dict get $e limit] | [dict get $e unit] | [fmt $row [dict get $e min]] | [fmt $row [dict get $e typ]] | [fmt $row [dict get $e max]] | [fmt $row [dict get $e margin]] | [dict get $e worst] | [dict get $e status] [dict get $e note] |"
    }
    if {[dict get $opts -md] ne ""} {
        set fh [open [dict get $opts -md] w]; puts $fh [join $md \n]; close $fh
    }
    puts "$npass passed, $nfail failed"
    exit [expr {$nfail > 0}]
}

::tst::check::main $argv
