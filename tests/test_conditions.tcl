#!/usr/bin/env tclsh
# Every condition a bench runs against spec/spec.tcl, the one home of the conditions
# (::tst::spec::conditions FORM, ::tst::spec::corners temps vdds mos_corners):
#   tclsh tests/test_conditions.tcl ?-root DIR?      (default: this repository)
#   tclsh tests/test_conditions.tcl -selftest 1       (planted trees under build/test_conditions/)
# A condition is {corner temp vdd}, each compared as the text spec writes (1.80 is not 1.8).
# 1. results: every build/results/<source>/*.tcl and build/pkg/<source>/<dut>/results_<form>.tcl
#    (`set results {dict ..}`; a failed run's condition is read from its args): corner, temp and vdd
#    in spec's sets, and the condition one of the file's form, read from its name (<dut>_<form>,
#    <dut>_signoff_<form>, <dut>_signoff_<form>_cace, <dut>_cace_<form>, results_<form>); MC files
#    (<dut>_mc, <dut>_signoff_mc_<form>, or runs with -seed) at <corner>_mm of an MC condition
#    (::tst::spec::mc_conditions of a form, ::tst::spec::mm_section); a file of another name at a
#    condition of some form. Run folders
#    build/sim/<source>/<dut>/<bench>/<corner>_<temp>_<vdd>[_seedN], build/pkg/<source>/<dut>/<c>,
#    build/bench_split/<source>/<dut>/<c>: the name read from the right (sf_ll_-40_1.89) and judged
#    at some form (MC with _seedN), and each results.tcl in it of that condition; the run files of
#    build/faults, build/rshunt, build/cace_vs_ngspice (no condition in their names) by content;
#    CACE's run conditions (build/cace/<dut>/runs_<form>/.../conditions.yaml) at the form.
#    Folders named selftest* hold other tests' planted inputs and are left out.
# 2. datasheets: cace/<dut>/*.yaml (long form) and build/cace/<dut>/<form>/<dut>.yaml: the
#    product of each parameter's corner/temperature/vdd lists, as a set, is the form of spec; the
#    start-up and the transient parameters each cover it; a display naming a condition names its own.
# 3. literals: every `<corner> <temp> <vdd>` (C, V, commas or underscores between) in bench/
#    compiler/ cace/ spec/ (but spec.tcl) tests/ (but fixtures/ cases/) and the Makefile, comments
#    too, is a condition of some form; the corners looked for are spec's, every MOS x R/C pair and
#    every <corner>_mm (of a pair too), so that a stale pair name is seen.
# 4. sets: ::tst::ng::check_corner (compiler/lib/ngspice.tcl) accepts exactly ::tst::spec::corners;
#    ::tst::char::corners / temps (compiler/lib/characterise.tcl) are spec's MOS corners / temps;
#    every MC condition of every form (::tst::spec::mc_conditions) is a condition of the short form
#    and of its own form.
# A check that cannot run fails: no results, a garbled file, folder name or datasheet.
# Output: one FAIL line per item, then "test_conditions: N conditions checked in M files, K
# failed"; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set o [dict create -root $repo -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_conditions: unknown option $k (-root DIR | -selftest 1)"; exit 2 }
    dict set o $k $v
}
set root [file normalize [dict get $o -root]]
# the tree's own spec, or this repository's for a tree without one (the planted trees)
set specfile [file join $root spec spec.tcl]
if {![file exists $specfile]} { set specfile [file join $repo spec spec.tcl] }
if {[catch {source $specfile} err]} { puts "FAIL: $specfile does not load: $err"; puts "test_conditions: 0 conditions checked in 0 files, 1 failed"; exit 1 }

namespace eval ::tst::cond {
    variable fails {}
    variable nconds 0
    variable paths {}
}
proc ::tst::cond::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::tst::cond::spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc ::tst::cond::reset {} { variable fails {}; variable nconds 0; variable paths {} }
proc ::tst::cond::bad {where msg} { variable fails; lappend fails "$where: $msg" }
# one condition judged, read from path
proc ::tst::cond::seen {path {n 1}} { variable nconds; variable paths; incr nconds $n; dict set paths $path 1 }
proc ::tst::cond::rel {root p} {
    set r [file split $root]; set s [file split $p]
    if {[lrange $s 0 [llength $r]-1] eq $r && [llength $s] > [llength $r]} { return [file join {*}[lrange $s [llength $r] end]] }
    return $p
}

# ---- spec, read once --------------------------------------------------------------------------
# The forms of spec (::tst::spec::forms), each of which must give its conditions
proc ::tst::cond::forms {} {
    set f [::tst::spec::forms]
    foreach x $f { if {[catch {::tst::spec::conditions $x}]} { error "spec: form '$x' gives no conditions" } }
    return $f
}
proc ::tst::cond::load {} {
    variable S [dict create]
    dict set S corners [::tst::spec::corners]
    dict set S temps [::tst::spec::temps]
    dict set S vdds [::tst::spec::vdds]
    dict set S mos [::tst::spec::mos_corners]
    dict set S rc [::tst::spec::rc_corners]
    dict set S forms [forms]
    set any {}
    foreach f [dict get $S forms] {
        dict set S conds $f [::tst::spec::conditions $f]
        lappend any {*}[dict get $S conds $f]
    }
    # MC: the mismatch section of the corner of an MC condition of some form, at that condition
    set mc {}
    foreach f [::tst::spec::mc_forms] {
        foreach c [::tst::spec::mc_conditions $f] {
            lassign $c k t v
            lappend mc [list [::tst::spec::mm_section $k] $t $v]
        }
    }
    dict set S conds mc [lsort -unique $mc]
    dict set S any [lsort -unique [concat $any $mc]]
    # corner names looked for in sources: spec's, every MOS x R/C pair, every <corner>_mm (a pair's too)
    set names [dict get $S corners]
    foreach m [dict get $S mos] { foreach r [dict get $S rc] { lappend names ${m}_$r [::tst::spec::mm_section ${m}_$r] } }
    foreach x [concat [dict get $S mos] [dict get $S rc]] { lappend names [::tst::spec::mm_section $x] }
    dict set S names [lsort -unique $names]
}
proc ::tst::cond::S {args} { variable S; dict get $S {*}$args }
proc ::tst::cond::isform {f} { expr {$f eq "mc" || $f in [S forms]} }

# Why condition c is not one of form (a spec form, mc, or "" for any form): "" when it is.
proc ::tst::cond::judge {c form} {
    if {[llength $c] != 3} { return "condition '$c' is not {corner temp vdd}" }
    lassign $c k t v
    set why {}
    if {$k ni [S corners]} { lappend why "corners [S corners]" }
    if {$t ni [S temps]} { lappend why "temps [S temps]" }
    if {$v ni [S vdds]} { lappend why "vdds [S vdds]" }
    if {[llength $why]} { return "condition $c not in spec ([join $why {; }])" }
    if {$form eq ""} {
        if {$c ni [S any]} { return "condition $c is a condition of no form of spec" }
    } elseif {$c ni [S conds $form]} {
        set l [S conds $form]
        set what [expr {[llength $l] <= 8 ? ": [join [lmap x $l {join $x " "}] {, }]" : " ([llength $l] conditions)"}]
        if {$form eq "mc"} { return "condition $c is not an MC condition (<corner>_mm at an MC condition of a form$what)" }
        return "condition $c is not a condition of the $form form$what"
    }
    return ""
}
# {corner temp vdd seed} of a run folder name <corner>_<temp>_<vdd>[_seedN], read from the right
# (the corner may hold an underscore); "" when it is not one.
proc ::tst::cond::folder {name} {
    if {![regexp {^([a-z][a-z0-9]*(?:_[a-z0-9]+)*)_(-?[0-9]+(?:\.[0-9]+)?)_([0-9]+(?:\.[0-9]+)?)(?:_seed([0-9]+))?$} $name -> k t v s]} { return "" }
    list $k $t $v $s
}
# Form of a results file from its name (bench/sweep.tcl, bench/signoff.tcl, bench/cace_run.tcl,
# tests/test_pkg.tcl): a spec form, mc, or "" (another tag).
proc ::tst::cond::file_form {name} {
    foreach re {{_signoff_mc_([a-z]+)\.tcl$} {_signoff_([a-z]+)_cace\.tcl$} {_signoff_([a-z]+)\.tcl$} {_cace_([a-z]+)\.tcl$}
                {^results_([a-z]+)\.tcl$} {_([a-z]+)\.tcl$}} {
        if {[regexp $re $name -> f]} {
            if {[string match *_signoff_mc_* $name]} { return mc }
            return [expr {[isform $f] ? $f : ""}]
        }
    }
    return ""
}
# Variable var of a data file (`set results {..}`, `set result {..}`), read in a safe interpreter.
proc ::tst::cond::readvar {f var} {
    set i [interp create -safe]
    set rc [catch {$i eval [slurp $f]} err]
    if {!$rc && ![$i eval [list info exists $var]]} { set rc 1; set err "sets no `$var`" }
    if {!$rc} { set val [$i eval [list set $var]] }
    interp delete $i
    if {$rc} { error "does not read as `set $var {..}`: [lindex [split $err \n] 0]" }
    return $val
}
# The condition in a run's argument list: bench/run.tcl's BENCH DUT CORNER TEMP VDD .. or
# bench/cace_run.tcl's failed "DUT CORNER TEMP VDD cace"; "" when none.
proc ::tst::cond::args_cond {a} {
    if {[catch {llength $a}]} { return "" }
    foreach i {2 1} {
        if {[llength $a] > $i + 2 && [string is double -strict [lindex $a $i+1]] && [string is double -strict [lindex $a $i+2]]
            && ![string is double -strict [lindex $a $i]]} { return [lrange $a $i $i+2] }
    }
    return ""
}
proc ::tst::cond::args_opt {a k} {
    if {[catch {lsearch -exact $a $k} i] || $i < 0} { return "" }
    return [lindex $a $i+1]
}

# ---- 1. results files and run folders --------------------------------------------------------
# One results file (a list of result dicts) of form (spec form, mc or "").
proc ::tst::cond::results_file {root f form} {
    set w [rel $root $f]
    dict set ::tst::cond::paths $w 1
    if {[catch {readvar $f results} R]} { bad $w $R; return }
    if {[catch {llength $R}]} { bad $w "`results` is not a list"; return }
    if {![llength $R]} { bad $w "holds no result"; return }
    set byc [dict create]
    set i 0
    foreach r $R {
        incr i
        if {[catch {dict size $r}]} { bad $w "result $i is not a dict: [string range $r 0 60]"; continue }
        set a [expr {[dict exists $r args] ? [dict get $r args] : ""}]
        set ac [args_cond $a]
        if {[dict exists $r corner] && [dict exists $r temp] && [dict exists $r vdd]} {
            set c [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
            if {$ac ne "" && $ac ne $c} { bad $w "result $i is of condition $c, its args run $ac" }
        } elseif {$ac ne ""} {
            set c $ac
        } else { bad $w "result $i has no condition (no corner/temp/vdd, none in its args): [string range $r 0 80]"; continue }
        set rf $form
        if {$rf eq ""} {
            # a file of another name: its runs' own form (a seed: MC)
            if {[args_opt $a -seed] ne ""} { set rf mc } elseif {[isform [args_opt $a -form]]} { set rf [args_opt $a -form] }
        }
        seen $w
        set b [expr {[dict exists $r bench] ? [dict get $r bench] : "?"}]
        dict lappend byc [list $c $rf] "$i ($b)"
    }
    dict for {cf where} $byc {
        lassign $cf c rf
        set why [judge $c $rf]
        if {$why ne ""} { bad $w "$why \[result[expr {[llength $where] > 1 ? "s" : ""}] [join $where {, }]\]" }
    }
}
proc ::tst::cond::skipped {p} { expr {[lsearch -glob [file split $p] selftest*] >= 0} }
proc ::tst::cond::check_results {root} {
    set d [file join $root build results]
    if {![file isdirectory $d]} { bad build/results "no results folder: no result to check"; return }
    set srcs [lsort [glob -nocomplain -types d -directory $d *]]
    if {![llength $srcs]} { bad build/results "no source folder, no result files" }
    foreach s $srcs {
        set fs [lsort [glob -nocomplain -types f -directory $s *.tcl]]
        if {![llength $fs]} { bad [rel $root $s] "no result files (an empty results folder)"; continue }
        foreach f $fs { results_file $root $f [file_form [file tail $f]] }
    }
}
# A run folder named by its condition, and the results.tcl files in it and its bench folders.
proc ::tst::cond::run_folder {root d} {
    set w [rel $root $d]
    dict set ::tst::cond::paths $w 1
    set p [folder [file tail $d]]
    if {$p eq ""} { bad $w "run folder name '[file tail $d]' is not <corner>_<temp>_<vdd>\[_seedN\]"; return }
    lassign $p k t v s
    set c [list $k $t $v]
    seen $w
    set why [judge $c [expr {$s ne "" ? "mc" : ""}]]
    if {$why ne ""} { bad $w $why }
    foreach f [lsort [concat [glob -nocomplain -types f -directory $d results.tcl] [glob -nocomplain -types f -directory $d */results.tcl]]] {
        run_file $root $f $c
    }
}
# One run's results.tcl (`set result {dict}`): its condition, the folder's where one names it.
proc ::tst::cond::run_file {root f {want ""}} {
    set w [rel $root $f]
    dict set ::tst::cond::paths $w 1
    # a run folder that a running bench deletes and makes again (bench/run.tcl) is not garbled
    if {[catch {readvar $f result} r]} { if {[file exists $f]} { bad $w $r }; return }
    if {[catch {dict size $r}] || ![dict exists $r corner] || ![dict exists $r temp] || ![dict exists $r vdd]} {
        bad $w "the run's result is not a dict with corner, temp and vdd: [string range $r 0 80]"; return
    }
    set c [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
    seen $w
    if {$want ne ""} {
        if {$c ne $want} { bad $w "result of condition $c in the run folder of $want" }
        return
    }
    set why [judge $c ""]
    if {$why ne ""} { bad $w $why }
}
proc ::tst::cond::check_runs {root} {
    set b [file join $root build]
    # run folders named by condition: {folder under build/, depth of the condition folder}
    foreach {top depth} {sim 4 pkg 3 bench_split 3} {
        set pat [file join $b $top {*}[lrepeat $depth *]]
        foreach d [lsort [glob -nocomplain -types d $pat]] {
            if {[skipped [rel $b $d]]} continue
            # tests/test_pkg.tcl's check tables sit beside its run folders
            if {$top eq "pkg" && [string match check_* [file tail $d]]} continue
            run_folder $root $d
        }
    }
    # tests/test_pkg.tcl's results files, of the form in their name
    foreach f [lsort [glob -nocomplain -types f [file join $b pkg * * results_*.tcl]]] {
        if {[skipped [rel $b $f]]} continue
        results_file $root $f [file_form [file tail $f]]
    }
    # run folders not named by condition (planted faults, the rshunt pair, the CACE-vs-ngspice run)
    foreach top {faults rshunt cace_vs_ngspice} {
        set fs {}
        for {set n 1} {$n <= 4} {incr n} { lappend fs {*}[glob -nocomplain -types f [file join $b $top {*}[lrepeat $n *] results.tcl]] }
        foreach f [lsort $fs] { if {![skipped [rel $b $f]]} { run_file $root $f } }
    }
    # CACE's runs: the condition of each run folder (bench/cace_run.tcl reads it back)
    foreach f [lsort [glob -nocomplain -types f [file join $b cace * runs_* * parameters * run_* conditions.yaml]]] {
        set w [rel $root $f]
        dict set ::tst::cond::paths $w 1
        set form [regsub {^runs_} [lindex [file split [rel $b $f]] 2] ""]
        set kv [dict create]
        foreach ln [split [slurp $f] \n] { if {[regexp {^(\w+):\s*'?([^']*?)'?\s*$} $ln -> k v]} { dict set kv $k $v } }
        if {![dict exists $kv corner] || ![dict exists $kv temperature] || ![dict exists $kv vdd]} { bad $w "no corner, temperature and vdd"; continue }
        set c [list [dict get $kv corner] [dict get $kv temperature] [dict get $kv vdd]]
        seen $w
        set why [judge $c [expr {[isform $form] ? $form : ""}]]
        if {$why ne ""} { bad $w $why }
    }
}

# ---- 2. datasheets ------------------------------------------------------------------------------
# The parameters of a datasheet as cace/gen.tcl writes them: dict default {corner T temperature T
# vdd T} params {name {display D conditions {corner L temperature L vdd L}}}; an error for a line
# of the conditions that is not read, or a parameter without its three lists.
proc ::tst::cond::yaml_read {f} {
    set sec ""; set P [dict create]; set D [dict create]; set p ""; set incond 0; set n 0
    foreach ln [split [slurp $f] \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $ln]} continue
        if {[regexp {^(\S[^:]*):} $ln -> sec]} { set p ""; set incond 0; continue }
        if {$sec eq "default_conditions"} {
            if {![regexp {^  (\w+):\s*\{(.*)\}\s*$} $ln -> k body]} { error "line $n: default condition not read: $ln" }
            if {[regexp {(?:^|,)\s*typical:\s*([^,]+?)\s*(?:,|$)} $body -> v]} { dict set D $k [string trim $v '] }
            continue
        }
        if {$sec ne "parameters"} continue
        if {[regexp {^  (\S+):\s*$} $ln -> p]} {
            if {[dict exists $P $p]} { error "line $n: parameter $p twice" }
            dict set P $p [dict create display "" conditions {}]; set incond 0; continue
        }
        if {$p eq ""} { error "line $n: not in a parameter: $ln" }
        if {[regexp {^    display:\s*'(.*)'\s*$} $ln -> disp]} { dict set P $p display $disp; continue }
        if {[regexp {^    conditions:\s*$} $ln]} { set incond 1; continue }
        if {[regexp {^    \S} $ln]} { set incond 0; continue }
        if {$incond} {
            if {![regexp {^      (\w+):\s*(.*?)\s*$} $ln -> k v]} { error "line $n: condition line not read: $ln" }
            if {$k ni {corner temperature vdd}} continue
            if {![regexp {^\{enumerate:\s*\[([^\[\]{}]*)\]\}$} $v -> items]} { error "line $n: $k is not {enumerate: \[..\]}: $v" }
            set l [lmap x [split $items ,] { string trim [string trim $x] {'"} }]
            if {[lsearch -exact $l ""] >= 0} { error "line $n: an empty $k in \[$items\]" }
            dict set P $p conditions $k $l
        }
    }
    if {![dict size $P]} { error "no parameters" }
    dict for {p d} $P {
        foreach k {corner temperature vdd} { if {![dict exists $d conditions $k]} { error "parameter $p has no $k list" } }
    }
    # tcllib's reading must agree, where it is installed (CACE reads the file as YAML)
    if {![catch {package require yaml}]} {
        if {[catch {::yaml::yaml2dict [slurp $f]} Y]} { error "not YAML: [lindex [split $Y \n] 0]" }
        dict for {p d} $P {
            foreach k {corner temperature vdd} {
                if {[catch {dict get $Y parameters $p conditions $k enumerate} y] || $y ne [dict get $d conditions $k]} {
                    error "parameter $p: $k read as {[dict get $d conditions $k]}, by tcllib yaml as {$y}"
                }
            }
        }
    }
    return [dict create default $D params $P]
}
# A list of conditions for a message: the first eight, and how many in all.
proc ::tst::cond::few {cs} {
    set t [join [lmap c [lrange $cs 0 7] { format "{%s}" $c }] {, }]
    expr {[llength $cs] > 8 ? "$t .. ([llength $cs] in all)" : $t}
}
proc ::tst::cond::yaml_file {root f form} {
    set w [rel $root $f]
    dict set ::tst::cond::paths $w 1
    if {[catch {yaml_read $f} Y]} { bad $w "datasheet not read: $Y"; return }
    if {![isform $form] || $form eq "mc"} { bad $w "datasheet of unknown form '$form'"; return }
    set all {}; set groups [dict create]
    dict for {p d} [dict get $Y params] {
        set cs {}
        foreach k [dict get $d conditions corner] { foreach t [dict get $d conditions temperature] { foreach v [dict get $d conditions vdd] { lappend cs [list $k $t $v] } } }
        # the bench of a parameter: startup or tran (cace/gen.tcl names them <bench>[_<condition>])
        set g [lindex [split $p _] 0]
        foreach c $cs {
            if {[dict exists $groups $g] && $c in [dict get $groups $g]} { bad $w "condition $c in two $g parameters" }
            dict lappend groups $g $c
        }
        lappend all {*}$cs
        set disp [dict get $d display]
        if {[regexp { at (\S+) (\S+) C (\S+) V$} $disp -> k t v] && ([llength $cs] != 1 || [list $k $t $v] ne [lindex $cs 0])} {
            bad $w "parameter $p: display names $k $t $v, its conditions are [join [lmap x $cs {join $x " "}] {, }]"
        }
        if {[regexp {, (\d+) conditions$} $disp -> nd] && $nd != [llength $cs]} { bad $w "parameter $p: display says $nd conditions, it has [llength $cs]" }
    }
    set all [lsort -unique $all]
    seen $w [llength $all]
    set want [S conds $form]
    set miss [lmap c $want { expr {$c in $all ? [continue] : $c} }]
    set extra [lmap c $all { expr {$c in $want ? [continue] : $c} }]
    if {[llength $miss] || [llength $extra]} {
        # why the extra ones are not of the form: outside spec's sets (the reasons, once each)
        set why [lsort -unique [lmap c $extra { lindex [regexp -inline {not in spec \(.*\)$} [judge $c {}]] 0 }]]
        set why [lmap x $why { expr {$x eq "" ? [continue] : $x} }]
        bad $w "conditions are not the $form form of spec ([llength $want]): [llength $all] in the datasheet[expr {[llength $miss] ? ", missing [few $miss][expr {[llength $miss] > 8 ? "; of corners [join [lsort -unique [lmap c $miss {lindex $c 0}]]]" : ""}]" : ""}][expr {[llength $extra] ? ", extra [few $extra][expr {[llength $why] ? " ([join $why {; }])" : ""}]" : ""}]"
    }
    dict for {g cs} $groups {
        set lack [lmap c $all { expr {$c in $cs ? [continue] : "{$c}"} }]
        if {[llength $lack]} { bad $w "the $g parameters lack [join $lack {, }]" }
    }
    set D [dict get $Y default]
    if {[dict exists $D corner] && [dict exists $D temperature] && [dict exists $D vdd]} {
        set why [judge [list [dict get $D corner] [dict get $D temperature] [dict get $D vdd]] ""]
        if {$why ne ""} { bad $w "default conditions: $why" }
    } else { bad $w "default conditions: no typical corner, temperature and vdd" }
}
proc ::tst::cond::check_yaml {root} {
    set fs [lsort [glob -nocomplain -types f [file join $root cace * *.yaml]]]
    if {![llength $fs]} { bad cace "no committed datasheet (cace/<dut>/<dut>.yaml)" }
    foreach f $fs { yaml_file $root $f long }
    foreach f [lsort [glob -nocomplain -types f [file join $root build cace * * *.yaml]]] {
        set form [file tail [file dirname $f]]
        # build/cace/<dut>/<form>/<dut>.yaml only (CACE's own run folders hold other yaml files)
        if {[file rootname [file tail $f]] ne [file tail [file dirname [file dirname $f]]]} continue
        yaml_file $root $f $form
    }
}

# ---- 3. literal conditions in the sources -------------------------------------------------------
proc ::tst::cond::source_files {root} {
    set out {}
    set stack {}
    foreach d {bench compiler cace spec tests} { if {[file isdirectory [file join $root $d]]} { lappend stack [file join $root $d] } }
    while {[llength $stack]} {
        set stack [lassign $stack d]
        set r [rel $root $d]
        if {$r in {tests/fixtures tests/cases} || [string match .* [file tail $d]] || [file tail $d] eq "__pycache__"} continue
        lappend stack {*}[lsort [glob -nocomplain -types d -directory $d *]]
        lappend out {*}[lsort [glob -nocomplain -types f -directory $d *]]
    }
    if {[file isfile [file join $root Makefile]]} { lappend out [file join $root Makefile] }
    # spec/spec.tcl is the home of the conditions: its own text is not judged against itself
    lmap f $out { expr {[rel $root $f] eq "spec/spec.tcl" ? [continue] : $f} }
}
proc ::tst::cond::triple_re {} {
    set alt [join [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [S names]] |]
    set sep {(?:\s*,\s*|\s+|_)}
    return "(?:^|\[^A-Za-z0-9_\])($alt)$sep\(-?\[0-9\]{1,3}(?:\\.\[0-9\]+)?)(?:\\s*C(?!\[A-Za-z0-9_\]))?$sep\(\[0-9\]\\.\[0-9\]{1,3})(?!\[0-9\])"
}
proc ::tst::cond::check_sources {root} {
    set re [triple_re]
    set fs [source_files $root]
    if {![llength $fs]} { bad [file tail $root] "no source files (bench/ compiler/ cace/ spec/ tests/ Makefile)"; return }
    foreach f $fs {
        set w [rel $root $f]
        if {[catch {slurp $f} t] || [string first \0 $t] >= 0} continue
        dict set ::tst::cond::paths $w 1
        set n 0
        foreach ln [split $t \n] {
            incr n
            foreach {- k tp v} [regexp -all -inline $re $ln] {
                seen $w
                set why [judge [list $k $tp $v] ""]
                if {$why ne ""} { bad $w:$n "literal $why" }
            }
        }
    }
}

# ---- 4. the sets of the compiler ------------------------------------------------------------------
proc ::tst::cond::check_sets {root specfile} {
    set ng [file join $root compiler lib ngspice.tcl]
    set ch [file join $root compiler lib characterise.tcl]
    set i [interp create]
    # spec first: the tree's files read its procs (a planted tree has no spec of its own)
    if {[catch {$i eval [list source $specfile]} err]} { bad [rel $root $specfile] "does not load: $err"; interp delete $i; return }
    if {[catch {$i eval [list source $ng]} err]} {
        bad [rel $root $ng] "does not load: [lindex [split $err \n] 0]"
    } else {
        dict set ::tst::cond::paths [rel $root $ng] 1
        set probe [lsort -unique [concat [S names] [S corners] xx]]
        set acc [lmap c $probe { expr {[catch {$i eval [list ::tst::ng::check_corner $c]}] ? [continue] : $c} }]
        seen [rel $root $ng] [llength $probe]
        set more [lmap c $acc { expr {$c in [S corners] ? [continue] : $c} }]
        set less [lmap c [S corners] { expr {$c in $acc ? [continue] : $c} }]
        if {[llength $more]} { bad [rel $root $ng] "::tst::ng::check_corner accepts [join $more {, }], not in ::tst::spec::corners" }
        if {[llength $less]} { bad [rel $root $ng] "::tst::ng::check_corner refuses [join $less {, }] of ::tst::spec::corners" }
    }
    if {[catch {$i eval [list source $ch]} err]} {
        bad [rel $root $ch] "does not load: [lindex [split $err \n] 0]"
    } else {
        dict set ::tst::cond::paths [rel $root $ch] 1
        foreach {v want what} [list corners [S mos] ::tst::spec::mos_corners temps [S temps] ::tst::spec::temps] {
            if {[catch {$i eval [list set ::tst::char::$v]} got]} { bad [rel $root $ch] "no ::tst::char::$v"; continue }
            seen [rel $root $ch] [llength $got]
            if {[lsort $got] ne [lsort $want] || [llength $got] != [llength [lsort -unique $got]]} {
                bad [rel $root $ch] "::tst::char::$v is {$got}, $what {$want}"
            }
        }
    }
    # every MC condition is a condition of the short form and of its own form
    set sp [rel $root $specfile]
    if {[catch {$i eval {lmap f [::tst::spec::mc_forms] { list $f [::tst::spec::mc_conditions $f] [::tst::spec::conditions $f] }}} mcs]} {
        bad $sp "the MC conditions cannot be read: [lindex [split $mcs \n] 0]"
    } elseif {[catch {$i eval {::tst::spec::conditions short}} short]} {
        bad $sp "the short form's conditions cannot be read: [lindex [split $short \n] 0]"
    } else {
        foreach x $mcs {
            lassign $x f cs own
            seen $sp [llength $cs]
            foreach c $cs {
                if {$c ni $short} { bad $sp "MC condition $c of the $f form is not a condition of the short form" }
                if {$c ni $own} { bad $sp "MC condition $c of the $f form is not a condition of the $f form" }
            }
        }
    }
    interp delete $i
}

# Every check on the tree at root; returns {fails nconds npaths}.
proc ::tst::cond::check_all {root specfile} {
    reset
    check_results $root
    check_runs $root
    check_yaml $root
    check_sources $root
    check_sets $root $specfile
    variable fails; variable nconds; variable paths
    list $fails $nconds [dict size $paths]
}

if {[catch {::tst::cond::load} err]} { puts "FAIL: $specfile: $err"; puts "test_conditions: 0 conditions checked in 0 files, 1 failed"; exit 1 }

# ---- selftest: planted trees ----------------------------------------------------------------------
if {[dict get $o -selftest]} {
    namespace eval ::tst::cond {
        variable P [file join $::repo build test_conditions]
        variable dut tst_tx_s4_l1
    }
    # the conditions of the plants, all made from spec: check 3 reads this file too, and a planted
    # condition written out here would be a literal outside spec
    proc ::tst::cond::c {form {i 0}} { lindex [S conds $form] $i }
    proc ::tst::cond::typ {} { c typ }
    proc ::tst::cond::res {c bench form args} {
        lassign $c k t v
        dict merge [dict create bench $bench dut tst_tx_s4_l1 corner $k temp $t vdd $v source schematic \
            args [list $bench tst_tx_s4_l1 $k $t $v -source schematic -form $form] lane0 {vod 0.35}] [dict create {*}$args]
    }
    # the first line of every planted file (Tcl and YAML alike take it as a comment)
    proc ::tst::cond::mark {} { return "# deliberate test input, planted by tests/test_conditions.tcl -selftest\n" }
    proc ::tst::cond::wres {f R} { spit $f "[mark][list set results $R]\n" }
    proc ::tst::cond::wrun {d r} { file mkdir $d; spit [file join $d results.tcl] "[mark][list set result $r]\n" }
    proc ::tst::cond::cname {c {seed ""}} { lassign $c k t v; return ${k}_${t}_$v[expr {$seed ne "" ? "_seed$seed" : ""}] }
    # a datasheet as cace/gen.tcl writes it: long (one product parameter of each bench) or one
    # parameter of each bench per condition
    proc ::tst::cond::wyaml {f conds product} {
        lassign [typ] k0 t0 v0
        set Y "[mark]name: tst_tx_s4_l1\ndescription: planted by tests/test_conditions.tcl -selftest (a deliberate test input)\ncace_format: 5.2\n"
        set lo [dict get [::tst::spec::row swing] min]
        append Y "default_conditions:\n  vdd: {display: Vdd, typical: $v0}\n  temperature: {display: Temperature, typical: $t0}\n  corner: {display: Corner, typical: $k0}\nparameters:\n"
        foreach b {startup tran} {
            if {$product} {
                set ks {}; set ts {}; set vs {}
                foreach c $conds { lassign $c k t v; foreach x {k t v} l {ks ts vs} { if {[set $x] ni [set $l]} { lappend $l [set $x] } } }
                append Y "  $b:\n    display: '$b rows, [expr {[llength $ks] * [llength $ts] * [llength $vs]}] conditions'\n    spec:\n      vod_0:\n        minimum: {value: $lo}\n    conditions:\n"
                append Y "      corner: {enumerate: \[[join $ks {, }]\]}\n      temperature: {enumerate: \[[join $ts {, }]\]}\n      vdd: {enumerate: \[[join $vs {, }]\]}\n"
            } else {
                foreach c $conds {
                    lassign $c k t v
                    append Y "  [string map {- m . v} ${b}_${k}_${t}_$v]:\n    display: '$b rows at $k $t C $v V'\n    spec:\n      vod_0:\n        minimum: {value: $lo}\n    conditions:\n"
                    append Y "      corner: {enumerate: \[$k\]}\n      temperature: {enumerate: \[$t\]}\n      vdd: {enumerate: \[$v\]}\n"
                }
            }
        }
        spit $f $Y
    }
    # The clean plant: results of the short, ci and MC sweeps, run folders of each kind, the long
    # and a short datasheet, a CACE run, a source with a literal condition, the compiler's sets.
    proc ::tst::cond::plant {r} {
        variable dut
        file delete -force $r; file mkdir $r
        set R [lmap c [S conds short] { res $c tran short }]
        # a failed run: its condition in its args alone
        lassign [c short 1] k t v
        lappend R [dict create bench stb args [list stb $dut $k $t $v -source schematic -form short] failed 1]
        wres [file join $r build results schematic ${dut}_short.tcl] $R
        set mc [c mc 0]
        wres [file join $r build results rcx ${dut}_mc.tcl] [list [res $mc mc short] [res $mc mc short]]
        wres [file join $r build results rcx ${dut}_signoff_ci_cace.tcl] [lmap c [S conds ci] { res $c tran ci via cace }]
        set sim [file join $r build sim schematic $dut]
        wrun [file join $sim tran [cname [typ]]] [res [typ] tran short]
        # a pair's folder: the corner holds an underscore (the search form's first condition)
        set sc [c search 0]
        wrun [file join $sim tran [cname $sc]] [res $sc tran search]
        file mkdir [file join $sim stb [cname $sc]]
        wrun [file join $sim tran [cname $mc 1]] [res $mc tran short]
        set ci1 [c ci 1]
        wrun [file join $r build pkg rcx $dut [cname $ci1]] [res $ci1 pkg ci]
        file mkdir [file join $r build pkg rcx $dut check_ci]
        wres [file join $r build pkg rcx $dut results_ci.tcl] [lmap c [S conds ci] { res $c pkg ci }]
        foreach b {single tran} { wrun [file join $r build bench_split rcx $dut [cname $ci1] $b] [res $ci1 $b long] }
        wrun [file join $r build faults 1s sim] [res [typ] tran short]
        # another test's planted folder: left out
        file mkdir [file join $r build pkg selftest judge x_y]
        lassign [c short 2] k t v
        spit [file join $r build cace $dut runs_short r1 parameters tran_x run_0 conditions.yaml] "[mark]corner: $k\ntemperature: $t\nvdd: $v\n"
        wyaml [file join $r cace $dut $dut.yaml] [S conds long] 1
        wyaml [file join $r build cace $dut short $dut.yaml] [S conds short] 0
        lassign [typ] k t v
        spit [file join $r bench plant.tcl] "[mark]# measured at $k $t C $v V\nset c {$k $t $v}\n"
        spit [file join $r tests fixtures plant.tcl] "# fixtures are not judged: ${k}_[lindex [S rc] 0] $t $v\n"
        spit [file join $r compiler lib ngspice.tcl] "[mark]namespace eval ::tst::ng {}\nproc ::tst::ng::check_corner {c} {\n    set known \[::tst::spec::corners\]\n    if {\$c ni \$known} { error \"unknown corner '\$c'\" }\n    return \$c\n}\n"
        spit [file join $r compiler lib characterise.tcl] "[mark]source \[file join \[file dirname \[info script\]\] ngspice.tcl\]\nnamespace eval ::tst::char {\n    variable corners \[::tst::spec::mos_corners\]\n    variable temps \[::tst::spec::temps\]\n}\n"
    }
    # results file f's result i (1-based) moved to condition c
    proc ::tst::cond::move {f i c} {
        set R [readvar $f results]
        lassign $c k t v
        set r [lindex $R $i-1]
        set r [dict replace $r corner $k temp $t vdd $v args [lreplace [dict get $r args] 2 4 $k $t $v]]
        wres $f [lreplace $R $i-1 $i-1 $r]
    }
    set short [file join build results schematic tst_tx_s4_l1_short.tcl]
    set mcf [file join build results rcx tst_tx_s4_l1_mc.tcl]
    set simd [file join build sim schematic tst_tx_s4_l1 tran]
    lassign [::tst::cond::typ] tk tt tv
    set T [::tst::cond::S temps]; set V [::tst::cond::S vdds]; set rc0 [lindex [::tst::cond::S rc] [expr {max(0, [lsearch [::tst::cond::S rc] ll])}]]
    set hot [expr {[lindex $T end] + 1}]; set cold [expr {[lindex $T 0] - 1}]
    set vhi [format %.2g [expr {[lindex $V end] + 0.01}]]; set vlo [format %.2f [expr {[lindex $V 0] - 0.01}]]
    # a condition in spec's sets but not of the short form, its MOS corner in no typ/short
    # condition (ss at the typ temperature and supply)
    set offshort [lindex [lmap c [::tst::cond::S conds long] { expr {$c in [::tst::cond::S conds short] || [lindex $c 0] ni [::tst::cond::S mos]
        || [lsearch -index 0 [::tst::cond::S conds short] [lindex $c 0]] >= 0 || [lrange $c 1 2] ne [list $tt $tv] ? [continue] : $c }}] 0]
    if {$offshort eq ""} { puts "FAIL: selftest: spec has no condition off the short form to plant"; exit 1 }
    lassign $offshort ok ot ov
    # a short condition at a pair that is not an MC condition, at its pair's mismatch section
    set offmc [lindex [lmap c [::tst::cond::S conds short] { lassign $c k t v; set m [list [::tst::spec::mm_section $k] $t $v]
        expr {[catch {::tst::spec::pair_parts $k}] || $m in [::tst::cond::S conds mc] ? [continue] : $m} }] 0]
    if {$offmc eq ""} { puts "FAIL: selftest: spec has no short condition at a pair off the MC conditions to plant"; exit 1 }
    # {name, edit script (run in the plant root r), FAIL lines expected: each a regexp; the count
    # must match}
    set cases [list \
        clean {} {} \
        "result at a temperature just above spec's" [list ::tst::cond::move $short 1 [list $tk $hot $tv]] \
            [list "_short\\.tcl: condition $tk $hot $tv not in spec \\(temps"] \
        "result at a temperature just below spec's" [list ::tst::cond::move $short 1 [list $tk $cold $tv]] \
            [list "_short\\.tcl: condition $tk $cold $tv not in spec \\(temps"] \
        "result at a supply above spec's ($vhi)" [list ::tst::cond::move $short 1 [list $tk $tt $vhi]] \
            [list "_short\\.tcl: condition $tk $tt $vhi not in spec \\(vdds"] \
        "result at a supply below spec's ($vlo)" [list ::tst::cond::move $short 1 [list $tk $tt $vlo]] \
            [list "_short\\.tcl: condition $tk $tt $vlo not in spec \\(vdds"] \
        "result at an unknown corner (xx)" [list ::tst::cond::move $short 1 [list xx $tt $tv]] \
            [list "_short\\.tcl: condition xx $tt $tv not in spec \\(corners"] \
        "result at ${tk}_$rc0 (not a pair of spec: MOS $tk with R/C is the R/C corner)" [list ::tst::cond::move $short 1 [list ${tk}_$rc0 $tt $tv]] \
            [list "_short\\.tcl: condition ${tk}_$rc0 $tt $tv not in spec \\(corners"] \
        "short-form result at $offshort (in spec's sets, not of the short form)" [list ::tst::cond::move $short 1 $offshort] \
            [list "_short\\.tcl: condition $offshort is not a condition of the short form"] \
        "MC result at ${ok}_mm (not of an MC condition)" [list ::tst::cond::move $mcf 2 [list ${ok}_mm $ot $ov]] \
            [list "_mc\\.tcl: condition ${ok}_mm $ot $ov is not an MC condition"] \
        "MC result at [join $offmc { }] (a pair's mismatch section at a short condition that is not an MC condition: not a corner of spec)" [list ::tst::cond::move $mcf 2 $offmc] \
            [list "_mc\\.tcl: condition $offmc not in spec \\(corners"] \
        "failed run at a temperature above spec's (condition in its args alone)" \
            [list apply {{f t} { set R [::tst::cond::readvar $f results]; set r [lindex $R end]; dict set r args [lreplace [dict get $r args] 3 3 $t]; ::tst::cond::wres $f [lreplace $R end end $r] }} $short $hot] \
            [list "_short\\.tcl: condition \\S+ $hot \\S+ not in spec \\(temps .*\\\[result \\d+ \\(stb\\)\\\]"] \
        "garbled results file" [list ::tst::cond::spit $short "[::tst::cond::mark]set results \{\{bench tran corner $tk"] \
            [list "_short\\.tcl: does not read"] \
        "result without a condition" [list ::tst::cond::wres $short [list [dict create bench tran lane0 {vod 0.35}]]] \
            [list "_short\\.tcl: result 1 has no condition"] \
        "result that is not a dict" [list ::tst::cond::wres $short [list {bench tran corner}]] \
            [list "_short\\.tcl: result 1 is not a dict"] \
        "empty results folder" [list file mkdir [file join build results extra]] \
            [list "^build/results/extra: no result files"] \
        "no results folder" [list file delete -force [file join build results]] \
            [list "^build/results: no results folder"] \
        "garbled run-folder name" [list file mkdir [file join $simd ${tk}_$tt]] \
            [list "^[file join $simd ${tk}_$tt]: run folder name"] \
        "run folder of a pair at a temperature below spec's" [list file mkdir [file join $simd [::tst::cond::cname [list [lindex [::tst::cond::c search 0] 0] $cold [lindex $V 0]]]]] \
            [list "_${cold}_[lindex $V 0]: condition [lindex [::tst::cond::c search 0] 0] $cold [lindex $V 0] not in spec \\(temps"] \
        "run folder's results.tcl of another condition" [list ::tst::cond::wrun [file join $simd [::tst::cond::cname [::tst::cond::typ]]] [::tst::cond::res $offshort tran short]] \
            [list "[::tst::cond::cname [::tst::cond::typ]]/results\\.tcl: result of condition $offshort in the run folder of $tk $tt $tv"] \
        "MC run folder at a condition outside the MC set" [list file mkdir [file join $simd [::tst::cond::cname [list ${ok}_mm $ot $ov] 3]]] \
            [list "_seed3: condition ${ok}_mm $ot $ov is not an MC condition"] \
        "CACE run at a condition outside its form" [list ::tst::cond::spit [file join build cace tst_tx_s4_l1 runs_short r1 parameters tran_x run_0 conditions.yaml] "[::tst::cond::mark]corner: $ok\ntemperature: $ot\nvdd: $ov\n"] \
            [list "runs_short/.*/conditions\\.yaml: condition $offshort is not a condition of the short form"] \
        "short datasheet with a condition missing" [list ::tst::cond::wyaml [file join build cace tst_tx_s4_l1 short tst_tx_s4_l1.yaml] [lrange [::tst::cond::S conds short] 0 end-1] 0] \
            [list "^build/cace/tst_tx_s4_l1/short/tst_tx_s4_l1\\.yaml: conditions are not the short form .*missing \\{[lindex [::tst::cond::S conds short] end]\\}$"] \
        "short datasheet with an extra condition" [list ::tst::cond::wyaml [file join build cace tst_tx_s4_l1 short tst_tx_s4_l1.yaml] [concat [::tst::cond::S conds short] [list $offshort]] 0] \
            [list "short/tst_tx_s4_l1\\.yaml: conditions are not the short form .*extra \\{$offshort\\}$"] \
        "long datasheet without the pairs (a product of the MOS and R/C corners alone)" \
            [list ::tst::cond::wyaml [file join cace tst_tx_s4_l1 tst_tx_s4_l1.yaml] [lmap c [::tst::cond::S conds long] { expr {[string match *_* [lindex $c 0]] ? [continue] : $c} }] 1] \
            [list "^cace/tst_tx_s4_l1/tst_tx_s4_l1\\.yaml: conditions are not the long form .*missing"] \
        "long datasheet with an extra temperature" \
            [list ::tst::cond::wyaml [file join cace tst_tx_s4_l1 tst_tx_s4_l1.yaml] [concat [::tst::cond::S conds long] [list [list $tk $hot $tv]]] 1] \
            [list "^cace/tst_tx_s4_l1/tst_tx_s4_l1\\.yaml: conditions are not the long form .*extra .*not in spec \\(temps"] \
        "unparseable datasheet" [list ::tst::cond::spit [file join build cace tst_tx_s4_l1 short tst_tx_s4_l1.yaml] "[::tst::cond::mark]parameters:\n  tran:\n    conditions:\n      corner: \{enumerate: \[$tk\]\n      temperature: {enumerate: \[$tt\]}\n      vdd: {enumerate: \[$tv\]}\n"] \
            [list "short/tst_tx_s4_l1\\.yaml: datasheet not read"] \
        "source with a stale pair in a comment" [list ::tst::cond::spit [file join tests plant2.tcl] "[::tst::cond::mark]# once measured at ${tk}_$rc0 $tt C $tv V\n"] \
            [list "^tests/plant2\\.tcl:2: literal condition ${tk}_$rc0 $tt $tv not in spec"] \
        "source with a temperature outside spec" [list ::tst::cond::spit [file join bench plant.tcl] "[::tst::cond::mark]set x \[list $tk $hot $tv\]\n"] \
            [list "^bench/plant\\.tcl:2: literal condition $tk $hot $tv not in spec \\(temps"] \
        "check_corner with its own list (MOS and mismatch corners only)" \
            [list ::tst::cond::spit [file join compiler lib ngspice.tcl] "[::tst::cond::mark]namespace eval ::tst::ng {}\nproc ::tst::ng::check_corner {c} { if {\$c ni {[concat [::tst::cond::S mos] [lmap m [::tst::cond::S mos] {set m ${m}_mm}]]}} { error unknown }; return \$c }\n"] \
            [list "^compiler/lib/ngspice\\.tcl: ::tst::ng::check_corner refuses "] \
        "characterisation temperatures of its own" \
            [list ::tst::cond::spit [file join compiler lib characterise.tcl] "[::tst::cond::mark]namespace eval ::tst::char { variable corners {[::tst::cond::S mos]}; variable temps {[lrange $T 0 end-1]} }\n"] \
            [list "^compiler/lib/characterise\\.tcl: ::tst::char::temps is "] \
    ]
    set nwrong 0; set t0 [clock milliseconds]
    set i 0
    foreach {name edit want} $cases {
        incr i
        set r [file join $::tst::cond::P case[format %02d $i]]
        ::tst::cond::plant $r
        # the edit names its files relative to the plant's root
        if {$edit ne ""} { set wd [pwd]; cd $r; set rc [catch {uplevel #0 $edit} err]; cd $wd; if {$rc} { error "selftest $name: edit failed: $err" } }
        lassign [::tst::cond::check_all $r $specfile] fails n m
        set why ""
        if {[llength $fails] != [llength $want]} { set why "[llength $fails] FAIL line(s), [llength $want] expected" }
        foreach re $want { if {![llength [lsearch -all -regexp $fails $re]]} { append why "; no FAIL line matches /$re/" } }
        if {$why eq ""} {
            puts "ok $name ([expr {[llength $want] ? "FAIL: [lindex $fails 0]" : "PASS, $n conditions in $m files"}])"
        } else {
            incr nwrong
            puts "FAIL: selftest $name: [string trimleft $why {; }] (plant [::tst::cond::rel $repo $r])"
            foreach f $fails { puts "    got: $f" }
        }
    }
    puts [format "test_conditions selftest: %d cases, %d wrong, %.1f s" [expr {[llength $cases] / 3}] $nwrong [expr {([clock milliseconds] - $t0) / 1e3}]]
    exit [expr {$nwrong > 0}]
}

# ---- the tree ---------------------------------------------------------------------------------------
set t0 [clock milliseconds]
lassign [::tst::cond::check_all $root $specfile] fails n m
foreach f $fails { puts "FAIL: $f" }
puts [format "test_conditions: %d conditions checked in %d files, %d failed (%s, spec %s, %.1f s)" $n $m [llength $fails] \
    $root [::tst::cond::rel $root $specfile] [expr {([clock milliseconds] - $t0) / 1e3}]]
exit [expr {[llength $fails] > 0}]
