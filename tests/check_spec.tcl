#!/usr/bin/env tclsh
# Holds every measured figure against the specification table (spec/spec.tcl) and the one
# unmet list (spec/unmet.tcl).
#   tclsh tests/check_spec.tcl -dut tst_tx_s4_l1 -source schematic -form short|ci|typ|long|mc
#       -results {file ...} ?-md out.md? ?-rows ids? ?-exclude ids? ?-unmet FILE? ?-mcform F?
# The Monte Carlo rows (bench mc) are judged at each MC condition on its own, worst over its runs
# and lanes: one row <id>@<corner>_<temp>_<vdd> per condition (its runs at the condition's mismatch
# section, ::tst::spec::mm_section). The conditions: those of ::tst::spec::mc_conditions of -mcform
# (default the check's form; form mc: every condition the MC results hold). A condition without
# runs has no measurement (FAIL); MC runs at a condition outside them fail (row mc@<condition>).
# One row per spec line (per lane for rows of lane scope on a multi-lane instance): name,
# brief figure, limit, measured min/typ/max, margin, worst condition, status. A row with a
# key_max (the swing) is judged on two figures (::tst::spec::judged): min and typ are of its
# key (the smaller data state, judged against the lower limit), max of key_max (the larger,
# judged against the upper); margin and worst case over both. Status:
#   PASS   every sample inside the limits
#   FAIL   a sample outside, at a condition the unmet list does not name; or no sample; or a
#          sample that is not a measurement (a run that FAILED, a figure MISSING, NaN/Inf, or
#          the row's "did not happen" mark: a CM settling of -1 = never settled in the window)
#   XFAIL  every failing sample is at a condition the unmet list names for this row,
#          instance, source and form
#   XPASS  a condition the unmet list names was measured here and passes: the list is stale
#   INFO   information row
# Exit 1 on any FAIL or XPASS. With TST_UNMET_STATUS set (make test), the verdict on every
# unmet-list entry judged here is recorded there for the list printed at the end.
set here [file dirname [file normalize [info script]]]
source [file join $here .. compiler lib ngspice.tcl]
source [file join $here .. spec spec.tcl]
source [file join $here .. spec unmet.tcl]
source [file join $here .. bench area.tcl]
source [file join $here .. bench lib dut.tcl]
namespace eval ::tst::check {}

# Condition key of a result: "corner temp vdd" (+ " seedN" for a Monte Carlo run), the form
# the unmet list names conditions in.
proc ::tst::check::condkey {r} {
    set c "[dict get $r corner] [dict get $r temp] [dict get $r vdd]"
    if {[dict exists $r args] && [regexp -- {-seed (\d+)} [dict get $r args] -> s]} { append c " seed$s" }
    return $c
}

# Samples {value condkey} of one row's figure k (default: the row's key): lane figures from
# lane <lane> (every lane when lane is ""), instance figures (scope instance) from the result
# itself. A failed run or a missing figure is a sample whose value says so.
proc ::tst::check::samples {results row {lane ""} {k ""}} {
    set S {}
    set b [dict get $row bench]
    if {$k eq ""} { set k [dict get $row key] }
    foreach r $results {
        if {[dict get $r bench] ne $b} continue
        if {[dict exists $r failed]} { lappend S [list FAILED "run [dict get $r args]"]; continue }
        set c [condkey $r]
        if {[dict get $row scope] eq "instance"} {
            lappend S [list [if {[dict exists $r $k]} { dict get $r $k } else { string cat MISSING }] $c]
            continue
        }
        set lks [lsort -dictionary [dict keys $r lane*]]
        if {![llength $lks]} { lappend S [list MISSING "$c (no lane figures)"] }
        foreach lk $lks {
            if {$lane ne "" && $lk ne $lane} continue
            lappend S [list [if {[dict exists $r $lk $k]} { dict get $r $lk $k } else { string cat MISSING }] $c]
        }
    }
    return $S
}

# Margin of value v to the limits lo and hi ("" = none; positive = inside), in the row's unit.
proc ::tst::check::margin {lo hi v} {
    set m Inf
    if {$lo ne ""} { set m [expr {min($m, $v - $lo)}] }
    if {$hi ne ""} { set m [expr {min($m, $hi - $v)}] }
    return $m
}

proc ::tst::check::fmt {row v} {
    if {$v eq "" || $v eq "Inf"} { return "-" }
    return [format %.4g [expr {$v * [dict get $row scale]}]]
}

proc ::tst::check::limit_text {row} {
    if {[dict get $row info]} { return "(info)" }
    return [::tst::unmet::limit_text $row]
}

# Evaluate one row (one lane of it); returns a dict for printing.
proc ::tst::check::evaluate {results row dut src form {lane ""}} {
    set id [dict get $row id]
    if {$lane ne ""} { append id /$lane }
    # every figure the row is judged on (::tst::spec::judged: the swing's lower limit on the
    # smaller data state, its upper on the larger), each sample with the limits of its figure
    set J [::tst::spec::judged $row]
    set S {}
    if {[dict get $row bench] eq "area"} {
        # the lane area read from the instance's GDS view by Magic (bench/area.tcl); no reading
        # (no GDS, a garbled one, no lane cell, a lane count that differs) is no measurement
        if {[catch {::tst::area::lane_mm2 $dut} v]} {
            set S [list [list "unread" "the GDS view ([regsub {^area: } $v {}])" 0]]
        } else { set S [list [list $v "GDS view, Magic" 0]] }
    } else {
        for {set j 0} {$j < [llength $J]} {incr j} {
            foreach s [samples $results $row $lane [lindex $J $j 0]] { lappend S [linsert $s end $j] }
        }
    }
    set vals {}; set bad {}
    foreach s $S {
        lassign $s v c j
        # not a measurement: text (FAILED, MISSING), NaN, Inf, or the row's "did not happen"
        # mark (spec/spec.tcl valid: a CM settling of -1 = never settled)
        if {[dict get $row bench] eq "area" ? ![string is double -strict $v] : ![::tst::spec::measured $row $v]} {
            lappend bad "$v at $c"
        } else { lappend vals [list $v $c {*}[lrange [lindex $J $j] 1 2] $j] }
    }
    set res [dict create id $id name "[dict get $row name][expr {$lane ne "" ? " ($lane)" : ""}]" brief [dict get $row brief] unit [dict get $row unit] \
        limit [limit_text $row] n [llength $vals] min "" typ "" max "" margin "" worst "" status FAIL note ""]
    if {[llength $vals] == 0} {
        dict set res note [expr {[llength $bad] ? "no measurement: [llength $bad] failed/missing, [lindex $bad 0]" : "no measurement"}]
        return $res
    }
    # min and typ of the row's key (the figure of the lower limit), max of the figure of the upper
    # limit (the last judged figure: key_max where the row has one)
    set v0 [lmap x $vals {expr {[lindex $x 4] == 0 ? [lindex $x 0] : [continue]}}]
    set vn [lmap x $vals {expr {[lindex $x 4] == [llength $J] - 1 ? [lindex $x 0] : [continue]}}]
    if {![llength $v0] || ![llength $vn]} {
        dict set res note "no measurement of [join [lmap p $J {lindex $p 0}] { and }]: [llength $bad] failed/missing[expr {[llength $bad] ? ", [lindex $bad 0]" : ""}]"
        return $res
    }
    dict set res min [tcl::mathfunc::min {*}$v0]
    dict set res max [tcl::mathfunc::max {*}$vn]
    # typ: the value at tt 27 C 1.8 V exactly (a glob "tt 27 1.8*" also took tt 27 C 1.89 V)
    set tt [lsearch -inline -regexp -index 1 [lmap x $vals {expr {[lindex $x 4] == 0 ? $x : [continue]}}] {^tt 27 1\.8( |$)}]
    dict set res typ [expr {$tt ne "" ? [lindex $tt 0] : [expr {[::tcl::mathop::+ 0 {*}$v0]/[llength $v0]}]}]
    set worst ""; set wm Inf; set wv ""
    foreach x $vals {
        lassign $x v c lo hi
        set m [margin $lo $hi $v]
        if {$worst eq "" || $m < $wm} { set wm $m; set worst $c; set wv $v }
    }
    dict set res margin $wm; dict set res worst "$worst[expr {$lane ne "" ? " $lane" : ""}]"
    if {[llength $bad]} { dict set res note "[llength $bad] failed/missing/not a number: [lindex $bad 0]"; return $res }
    # an information row has no limit: no margin and no worst case (the first sample's condition
    # was printed there, whichever order the results came in)
    if {[dict get $row info]} { dict set res status INFO; dict set res margin ""; dict set res worst ""; return $res }
    # pass/fail per condition, against the unmet list's entries for this row
    set fails {}; set passes {}
    foreach x $vals {
        lassign $x v c lo hi
        if {[margin $lo $hi $v] < 0} { dict lappend fails $c $v } else { dict lappend passes $c $v }
    }
    set ents [::tst::unmet::row_entries [dict get $row id] $dut $src $form $lane]
    set open {}; set stale {}
    foreach e $ents {
        set hit {}; set ok {}
        foreach c [dict keys $fails] { if {[::tst::unmet::covers $e $c]} { lappend hit $c } }
        foreach c [dict keys $passes] { if {[::tst::unmet::covers $e $c] && ![dict exists $fails $c]} { lappend ok $c } }
        # an entry naming "*" (any condition) is stale only when no condition fails any more
        if {[dict get $e at] eq "*"} { set ok [expr {[llength $hit] ? {} : [dict keys $passes]}] }
        if {[llength $ok]} {
            lappend stale [dict get $e id]
            ::tst::unmet::record [dict get $e id] XPASS "passes at [join $ok {, }] ($id, $dut $src $form)"
        } elseif {[llength $hit]} {
            lappend open [dict get $e id]
            ::tst::unmet::record [dict get $e id] XFAIL [format "%s %s at %s (%s, %s %s %s)" [fmt $row $wv] [dict get $row unit] $worst $id $dut $src $form]
        }
    }
    set unlisted [lmap c [dict keys $fails] {
        set cov 0
        foreach e $ents { if {[::tst::unmet::covers $e $c]} { set cov 1 } }
        expr {$cov ? [continue] : $c}
    }]
    if {[llength $stale]} {
        dict set res status XPASS; dict set res note "on the unmet list ([join $stale {, }]) but passes there: update spec/unmet.tcl"
    } elseif {[llength $unlisted]} {
        dict set res status FAIL; dict set res note "fails at [join $unlisted {, }] (not on the unmet list)"
    } elseif {[dict size $fails]} {
        dict set res status XFAIL; dict set res note "unmet list: [join $open {, }]"
    } else {
        dict set res status PASS
    }
    return $res
}

# The MC condition {corner temp vdd} of a result of the MC bench (::tst::spec::mm_condition of its
# section), from the result or, for a failed run, its args (BENCH DUT CORNER TEMP VDD ..); "" when none
proc ::tst::check::mc_cond {r} {
    if {[dict exists $r corner] && [dict exists $r temp] && [dict exists $r vdd]} {
        return [::tst::spec::mm_condition [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
    }
    if {[dict exists $r args] && ![catch {llength [dict get $r args]} n] && $n >= 5} {
        return [::tst::spec::mm_condition {*}[lrange [dict get $r args] 2 4]]
    }
    return ""
}

proc ::tst::check::main {argv} {
    set opts [dict create -dut tst_tx_s4_l1 -source schematic -form short -results {} -md "" -rows {} -exclude {} -perlane auto -unmet "" -mcform ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { puts stderr "check_spec: unknown option $k"; exit 2 }
        dict set opts $k $v
    }
    # -unmet FILE: judge against another list (tests/test_checker.tcl feeds planted entries)
    if {[dict get $opts -unmet] ne ""} { source [dict get $opts -unmet] }
    set form [dict get $opts -form]
    if {$form ni [concat [::tst::spec::forms] mc]} { puts stderr "check_spec: unknown form '$form' ([concat [::tst::spec::forms] mc])"; exit 2 }
    set all {}
    foreach f [dict get $opts -results] {
        if {![file exists $f]} { puts "MISSING results file $f"; puts "0 passed, 1 failed"; exit 1 }
        source $f
        lappend all {*}$results
    }
    set results $all
    set dut [dict get $opts -dut]
    set src [dict get $opts -source]
    set rows [::tst::spec::rows]
    set ids [lmap r $rows {dict get $r id}]
    if {[llength [dict get $opts -rows]]} {
        # -rows: ids separated by spaces or commas; an id the table does not have is an error
        # (a misspelt list once checked nothing and passed)
        set want [split [string map {, " "} [dict get $opts -rows]]]
        set want [lsearch -all -inline -not -exact $want ""]
        foreach w $want { if {$w ni $ids} { puts stderr "check_spec: unknown row '$w' (rows: [join $ids { }])"; exit 2 } }
        set rows [lmap r $rows {expr {[dict get $r id] in $want ? $r : [continue]}}]
    }
    # -exclude: rows left out of this check (each such gap of make test stands on the unmet list)
    foreach x [split [string map {, " "} [dict get $opts -exclude]]] {
        if {$x eq ""} continue
        if {$x ni $ids} { puts stderr "check_spec: unknown row '$x' in -exclude"; exit 2 }
        set rows [lmap r $rows {expr {[dict get $r id] eq $x ? [continue] : $r}}]
    }
    # rows of lane scope: every lane of a multi-lane instance is judged on its own (a lane with
    # no measurement of a row is a missing measurement, not hidden by the other lanes); rows of
    # instance scope once
    set nl [lindex [::tst::dut::parse $dut] 1]
    set perlane [dict get $opts -perlane]
    if {$perlane eq "auto"} { set perlane [expr {$nl > 1}] }
    # the MC conditions judged (-mcform, else the form's; form mc: those of the results) and the
    # MC results of each; MC results at no judged condition are a failure of their own
    set mcrows [lmap r $rows {expr {[dict get $r bench] eq "mc" ? $r : [continue]}}]
    set mcby [dict create]; set mcstray [dict create]
    if {[llength $mcrows]} {
        set mf [expr {[dict get $opts -mcform] ne "" ? [dict get $opts -mcform] : $form}]
        foreach r $results {
            if {[dict get $r bench] ne "mc"} continue
            dict lappend mcby [mc_cond $r] $r
        }
        if {$mf eq "mc"} {
            set mcconds [lsort [lmap c [dict keys $mcby] { expr {$c eq "" ? [continue] : $c} }]]
            if {![llength $mcconds]} { set mcconds [list {}] }
        } elseif {[catch {::tst::spec::mc_conditions $mf} mcconds]} { puts stderr "check_spec: $mcconds"; exit 2 }
        dict for {c rs} $mcby { if {$c ni $mcconds} { dict set mcstray $c $rs } }
    }
    set jobs {}
    foreach row $rows {
        set lanes [list ""]
        if {$perlane && [dict get $row scope] eq "lane"} { set lanes {}; for {set i 0} {$i < $nl} {incr i} { lappend lanes lane$i } }
        foreach lane $lanes {
            if {[dict get $row bench] eq "mc"} {
                foreach c $mcconds { lappend jobs [list $row $lane $c] }
            } else { lappend jobs [list $row $lane ""] }
        }
    }
    set out {}; set nfail 0; set npass 0; set nx 0
    foreach j $jobs {
        lassign $j row lane c
        if {[dict get $row bench] eq "mc"} {
            set e [evaluate [expr {[dict exists $mcby $c] ? [dict get $mcby $c] : {}}] $row $dut $src $form $lane]
            # the row of one MC condition: its id and name carry the condition
            dict set e id "[dict get $e id]@[expr {$c eq "" ? "none" : [join $c _]}]"
            dict set e name "[dict get $e name] at [expr {$c eq "" ? "no MC condition" : [format "%s %s C %s V" {*}$c]}]"
            if {[dict get $e n] == 0 && [dict get $e status] eq "FAIL"} { dict set e note "no MC run at [expr {$c eq "" ? "any condition" : [join $c { }]}] ([dict get $e note])" }
        } else { set e [evaluate $results $row $dut $src $form $lane] }
        lappend out [list $row $e]
        switch [dict get $e status] { PASS { incr npass } INFO {} XFAIL { incr nx } default { incr nfail } }
    }
    dict for {c rs} $mcstray {
        set where [expr {$c eq "" ? "no mismatch section" : [join $c { }]}]
        lappend out [list [lindex $mcrows 0] [dict create id "mc@[expr {$c eq "" ? "none" : [join $c _]}]" name "Monte Carlo runs at $where" brief "" unit "" \
            limit "" n [llength $rs] min "" typ "" max "" margin "" worst "" status FAIL \
            note "[llength $rs] MC run(s) at $where, not an MC condition judged here ([join [lmap x $mcconds { join $x { } }] {, }])"]]
        incr nfail
    }
    set hdr [format "%-14s %-44s %-28s %-16s %9s %9s %9s %9s %-28s %s" id name brief limit min typ max margin "worst case" status]
    puts "Specification check: $dut ($src, $form form)"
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
        file mkdir [file dirname [dict get $opts -md]]
        set fh [open [dict get $opts -md] w]; puts $fh [join $md \n]; close $fh
    }
    puts "$npass passed, $nfail failed, $nx on the unmet list (XFAIL)"
    exit [expr {$nfail > 0}]
}

::tst::check::main $argv
