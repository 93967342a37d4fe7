#!/usr/bin/env tclsh
# The extremes of the long form: for every limit of the spec table's transient and loop-gain
# rows, the extreme measured value over the long form's results and its condition, written to
# spec/extremes.tcl (GENERATED, committed; make scan writes it after its sweep). spec/spec.tcl
# builds the Monte Carlo conditions from it (::tst::spec::mc_conditions): nothing there is typed.
#   tclsh bench/extremes.tcl -results FILE ?-out spec/extremes.tcl? ?-form long?
# Entries <row>.min: the least value of the figure the row's lower limit is judged on; <row>.max:
# the greatest of the figure of its upper limit (::tst::spec::judged: the swing's vod and
# vod_max); <row>.worst for a row with both limits on one figure (vocm): the largest |value|,
# its sign kept. Each {row key value at {corner temp vdd}}, over every lane; a tie goes to the
# condition first in ::tst::spec::conditions (the file does not depend on the runs' order).
# Bad input (results file missing, empty or garbled, a failed run, a figure missing or not a
# measurement, a condition of the form without its result): one `extremes: error:` line,
# exit 1, nothing written.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
namespace eval ::tst::ext {}

# The benches whose rows the extremes are of: those of the long form's sweep (make scan)
proc ::tst::ext::benches {} { return {tran stb} }

# The rows and figures judged: {name row key side} with side min, max or worst
proc ::tst::ext::targets {} {
    set out {}
    foreach row [::tst::spec::rows] {
        if {[dict get $row bench] ni [benches] || [dict get $row info]} continue
        set id [dict get $row id]
        foreach p [::tst::spec::judged $row] {
            lassign $p k lo hi
            if {$lo ne ""} { lappend out [list $id.min $row $k min] }
            if {$hi ne ""} { lappend out [list $id.max $row $k max] }
            if {$lo ne "" && $hi ne ""} { lappend out [list $id.worst $row $k worst] }
        }
    }
    return $out
}

# The results of file f as a dict {bench {condition result}}; an error (one line) for a file
# that is missing, garbled, empty, holds a failed run or lacks a condition of the form.
proc ::tst::ext::load {f form} {
    if {![file exists $f]} { error "no results file $f (make scan writes it)" }
    set fh [open $f]; set txt [read $fh]; close $fh
    set i [interp create -safe]
    set rc [catch {$i eval $txt} err]
    if {!$rc && ![$i eval {info exists results}]} { set rc 1; set err "sets no `results`" }
    if {!$rc} { set R [$i eval {set results}] }
    interp delete $i
    if {$rc} { error "$f does not read as `set results {..}`: [lindex [split $err \n] 0]" }
    if {[catch {llength $R}] || ![llength $R]} { error "$f holds no result" }
    set by [dict create]
    set n 0
    foreach r $R {
        incr n
        if {[catch {dict size $r}] || ![dict exists $r bench]} { error "$f: result $n is not a result dict: [string range $r 0 60]" }
        if {[dict exists $r failed]} { error "$f: a failed run ([dict get $r args]): the extremes would leave its condition out" }
        foreach k {corner temp vdd} { if {![dict exists $r $k]} { error "$f: result $n has no $k" } }
        set b [dict get $r bench]
        if {$b ni [benches]} continue
        set c [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
        if {[dict exists $by $b $c]} { error "$f: two $b results at $c" }
        dict set by $b $c $r
    }
    set conds [::tst::spec::conditions $form]
    foreach b [benches] {
        set miss [lmap c $conds { expr {[dict exists $by $b $c] ? [continue] : $c} }]
        if {[llength $miss]} { error "$f: no $b result at [llength $miss] of the $form form's [llength $conds] conditions (first: [lindex $miss 0])" }
        set extra [lmap c [dict keys [dict get $by $b]] { expr {$c in $conds ? [continue] : $c} }]
        if {[llength $extra]} { error "$f: $b result at [lindex $extra 0], not a condition of the $form form" }
    }
    return $by
}

# The extremes: dict name -> {row ID key K value V at {corner temp vdd}}; an error for a figure
# that is missing or not a measurement (NaN, text, the row's "did not happen" mark)
proc ::tst::ext::compute {by form} {
    set E [dict create]
    foreach t [targets] {
        lassign $t name row k side
        set best ""
        foreach c [::tst::spec::conditions $form] {
            set r [dict get $by [dict get $row bench] $c]
            # the figures as written (expr would turn a NaN into an error of its own)
            set vs {}
            if {[dict get $row scope] eq "instance"} {
                if {[dict exists $r $k]} { lappend vs [dict get $r $k] } else { lappend vs MISSING }
            } else {
                set lks [lsort -dictionary [dict keys $r lane*]]
                if {![llength $lks]} { error "[dict get $row bench] at $c: no lane figures" }
                foreach lk $lks { if {[dict exists $r $lk $k]} { lappend vs [dict get $r $lk $k] } else { lappend vs MISSING } }
            }
            foreach v $vs {
                if {![::tst::spec::measured $row $v]} { error "[dict get $row bench] at $c: $k = '$v' is not a measurement" }
                set m [expr {$side eq "min" ? -$v : ($side eq "max" ? $v : abs($v))}]
                if {$best eq "" || $m > [lindex $best 0]} { set best [list $m $v $c] }
            }
        }
        dict set E $name [dict create row [dict get $row id] key $k value [format %.6g [lindex $best 1]] at [lindex $best 2]]
    }
    return $E
}

# The text of spec/extremes.tcl: a comment and a `dict set` line per entry
proc ::tst::ext::text {E src form} {
    set L [list "# GENERATED by bench/extremes.tcl from $src (the $form form, [llength [::tst::spec::conditions $form]] conditions; make scan). Do not edit." \
        "# Where each limit of spec/spec.tcl's [join [benches] { and }] rows binds over the $form form (min: the least, max: the greatest," \
        "# worst: the largest magnitude of a figure judged on both sides); spec/spec.tcl builds the Monte Carlo conditions from it." \
        "namespace eval ::tst::spec { variable extremes {} }"]
    dict for {name e} $E {
        set row [::tst::spec::row [dict get $e row]]
        lassign [dict get $e at] k t v
        lappend L [format "# %s: %s %s %s at %s %s C %s V" $name [dict get $e key] [format %.4g [expr {[dict get $e value] * [dict get $row scale]}]] [dict get $row unit] $k $t $v]
        lappend L [list dict set ::tst::spec::extremes $name $e]
    }
    return [join $L \n]\n
}

# A path as the header names it: relative to the repository when inside it
proc ::tst::ext::rel {p} {
    global root
    set a [file split $root]; set b [file split [file normalize $p]]
    if {[lrange $b 0 [llength $a]-1] eq $a} { return [file join {*}[lrange $b [llength $a] end]] }
    return [file normalize $p]
}

proc ::tst::ext::main {argv} {
    global root
    set o [dict create -results "" -out [file join $root spec extremes.tcl] -form long]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option $k (-results FILE ?-out FILE? ?-form F?)" }
        dict set o $k $v
    }
    if {[dict get $o -results] eq ""} { error "no -results FILE (the long form's results of make scan)" }
    set form [dict get $o -form]
    ::tst::spec::conditions $form
    set E [compute [load [dict get $o -results] $form] $form]
    set txt [text $E [rel [dict get $o -results]] $form]
    set f [dict get $o -out]
    file mkdir [file dirname $f]
    set tmp $f.[pid].tmp
    set fh [open $tmp w]; puts -nonewline $fh $txt; close $fh
    file rename -force $tmp $f
    puts "extremes: [dict size $E] entries from [rel [dict get $o -results]] -> [rel $f]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tst::ext::main $argv} err]} { puts stderr "extremes: error: [lindex [split $err \n] 0]"; exit 1 }
}
