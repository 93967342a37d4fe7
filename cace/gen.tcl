#!/usr/bin/env tclsh
# Writes the CACE datasheet (cace_format 5.2) of one instance from spec/spec.tcl and the
# bench templates of bench/lib/benches.tcl:
#   tclsh cace/gen.tcl DUT ?-form long|short|ci|typ? ?-dir DIR? ?-templates 0|1?
# The datasheet has one parameter per transient-bench run set. The long form is the product
# tt ss ff sf fs x -40/27/125 C x 1.71/1.8/1.89 V (one parameter, 45 runs); the short and ci
# forms are lists of conditions (spec/spec.tcl), one parameter each. Every lane's transient
# rows of the spec table are results of that parameter: the bench's control block runs
# bench/analyse.tcl, whose .data columns CACE reads (bench/lib/analyse.tcl ::tst::an::columns),
# so CACE checks the same figures the plain-ngspice path reports. Rows that need a probe edit
# of the netlist (CMFB loop gain) or a mismatch Monte Carlo run on the plain path only.
# Output: DIR/<DUT>.yaml (default cace/<DUT>/ for the long form, committed;
# build/cace/<DUT>/<form>/ otherwise); the templates (generated, large PWL stimulus) go to
# build/cace/<DUT>/templates_<form>/, runs to build/cace/<DUT>/runs_<form>/.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root compiler lib sizing.tcl]
source [file join $root compiler lib schgen.tcl]
source [file join $root spec spec.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib analyse.tcl]
source [file join $root bench lib dut.tcl]

namespace eval ::tst::cace {}

# Relative path from directory a to path b (both absolute).
proc ::tst::cace::relpath {a b} {
    set pa [file split $a]; set pb [file split $b]
    set i 0
    while {$i < [llength $pa] && $i < [llength $pb] && [lindex $pa $i] eq [lindex $pb $i]} { incr i }
    set up [lrepeat [expr {[llength $pa] - $i}] ..]
    set rest [lrange $pb $i end]
    set p [concat $up $rest]
    expr {[llength $p] ? [file join {*}$p] : "."}
}

# Parameter name of one condition point (tran_fs_m40_1v71).
proc ::tst::cace::pname {c} {
    lassign $c k t v
    return [string map {- m . v} "tran_${k}_${t}_$v"]
}

# The spec block: every transient row that is a pass mark, per lane (<key>_<lane>), or once
# per instance (<key>) for rows of instance scope (spec/spec.tcl; the .data columns of
# bench/lib/analyse.tcl ::tst::an::columns).
proc ::tst::cace::spec_block {l ind} {
    set S ""
    # each figure a row is judged on, with its own limits (::tst::spec::results, ::tst::spec::judged:
    # the swing's minimum on the smaller data state vod, its maximum on the larger, vod_max)
    foreach x [::tst::spec::results tran $l] {
        lassign $x nm r key lo hi
        # a row's "did not happen" mark must fail in CACE too: its validity bound (spec/spec.tcl
        # valid, ">= X": a CM settling of -1 = never settled) is CACE's minimum where the row has none
        if {[dict exists $r valid] && $lo eq ""} {
            lassign [dict get $r valid] op v
            if {$op ne ">="} { error "row [dict get $r id]: valid [dict get $r valid] has no CACE form" }
            set lo $v
        }
        if {$nm ni [::tst::an::columns tran $l]} { error "spec row [dict get $r id]: no analysis column $nm" }
        append S "$ind$nm:\n"
        if {$lo ne ""} { append S "$ind  minimum: {value: $lo}\n" }
        append S "$ind  typical: {value: any}\n"
        if {$hi ne ""} { append S "$ind  maximum: {value: $hi}\n" }
    }
    return $S
}

proc ::tst::cace::enum {vals} { return "{enumerate: \[[join $vals {, }]\]}" }

proc ::tst::cace::parameter {name display l conds ind} {
    set P "$ind$name:\n"
    append P "$ind  display: '$display'\n"
    append P "$ind  description: 'transient bench (PRBS7 1 Gb/s, start-up from VDD at t = 0): rows of spec/spec.tcl, each lane'\n"
    append P "$ind  spec:\n[spec_block $l "$ind    "]"
    append P "$ind  tool:\n$ind    ngspice: {template: tb_tran.sch, format: ascii, suffix: .data, spiceinit_path: $::tst::cace::spiceinit, variables: \[[join [::tst::an::columns tran $l] {, }]\]}\n"
    append P "$ind  conditions:\n"
    foreach {k vals} $conds { append P "$ind    $k: [enum $vals]\n" }
    return $P
}

proc ::tst::cace::main {argv} {
    global root
    set dut [lindex $argv 0]
    set o [dict create -form long -dir "" -templates 1]
    foreach {k v} [lrange $argv 1 end] { dict set o $k $v }
    lassign [::tst::dut::parse $dut] n l
    set form [dict get $o -form]
    set conds [::tst::spec::conditions $form]
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [expr {$form eq "long" ? [file join $root cace $dut] : [file join $root build cace $dut $form]}] }
    set dir [file normalize $dir]
    set b [file join build cace $dut]
    set tdir [file join $root $b templates_$form]
    # a missing kit stops here with one line, before any folder is written
    if {[catch {::tst::ng::modellib} err]} { puts stderr "cace/gen.tcl: error: $err"; exit 1 }
    file mkdir $dir $tdir
    # the kit's spinit plus one ngspice thread (::tst::ng::spiceinit); CACE copies the
    # file named here into each run (relative to the folder CACE is started in: the root)
    ::tst::ng::spiceinit [file join $root $b]
    set ::tst::cace::spiceinit [file join $b .spiceinit]
    set nbits [expr {$form eq "long" ? $::tst::bench::nbits_long : $::tst::bench::nbits_short}]
    # -templates 0: the datasheet alone (tests/check_generated.tcl; the template needs the
    # instance's symbol, which `make schematics SLICES=.. LANES=..` writes)
    if {[dict get $o -templates]} {
        set fh [open [file join $tdir tb_tran.sch] w]
        puts $fh [::tst::bench::template tran $dut $l $nbits [file join $root xschem $dut.sym]]
        close $fh
    }
    set pins ""
    foreach p [::tst::bench::dut_ports $l] { append pins "  $p: {description: $p, type: signal, direction: inout}\n" }
    set Y "name: $dut
description: SCS LVDS transmitter, $n slices x $l lanes, $form form (generated by cace/gen.tcl from spec/spec.tcl)
PDK: sky130A
cace_format: 5.2
authorship: {designer: TransmitSliceTiler}
paths: {root: [relpath $dir $root], schematic: xschem, netlist: $b/netlist, layout: $b/gds, templates: $b/templates_$form, runs: $b/runs_$form}
pins:
$pins
default_conditions:
  vdd: {display: Vdd, typical: 1.8}
  temperature: {display: Temperature, typical: 27}
  corner: {display: Corner, typical: tt}
parameters:
"
    if {$form eq "long"} {
        # the long form is a full product: one parameter
        set ks {}; set ts {}; set vs {}
        foreach c $conds { lassign $c k t v
            if {$k ni $ks} { lappend ks $k }; if {$t ni $ts} { lappend ts $t }; if {$v ni $vs} { lappend vs $v } }
        if {[llength $ks]*[llength $ts]*[llength $vs] != [llength $conds]} { error "long form is not a full product" }
        append Y [parameter tran "Transient rows, [llength $conds] conditions" $l \
            [list corner $ks temperature $ts vdd $vs] "  "]
    } else {
        foreach c $conds {
            lassign $c k t v
            append Y [parameter [pname $c] "Transient rows at $k $t C $v V" $l \
                [list corner [list $k] temperature [list $t] vdd [list $v]] "  "]
        }
    }
    set fh [open [file join $dir $dut.yaml] w]; puts -nonewline $fh $Y; close $fh
    puts "wrote [file join $dir $dut.yaml] ([llength $conds] conditions, templates in $tdir)"
}

::tst::cace::main $argv
