#!/usr/bin/env tclsh
# Writes the CACE datasheet (cace_format 5.2) of one instance from spec/spec.tcl and the
# bench templates of bench/lib/benches.tcl:
#   tclsh cace/gen.tcl DUT ?-form long|short|ci|typ? ?-dir DIR? ?-templates 0|1?
# The datasheet has two parameters per transient-bench run set, the start-up bench (startup: CM
# settling, writes the state) and the PRBS7 bench (tran: every other transient row, from that
# state). The long form is the product of its corners (MOS, R/C and the pairs signed off), the
# temperatures and the supplies of spec/spec.tcl (one parameter of each); the short and ci forms are lists of conditions (spec/spec.tcl),
# one parameter of each per condition. Every lane's transient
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
proc ::tst::cace::pname {kind c} {
    lassign $c k t v
    return [string map {- m . v} "${kind}_${k}_${t}_$v"]
}

# The spec block of one deck kind (startup: CM settling; tran: the PRBS7 bench's rows): every
# transient row that is a pass mark, per lane (<key>_<lane>), or once per instance (<key>) for
# rows of instance scope (spec/spec.tcl), each in the parameter whose deck writes its column
# (bench/lib/analyse.tcl ::tst::an::columns).
proc ::tst::cace::spec_block {kind l ind} {
    set S ""
    # each figure a row is judged on, with its own limits (::tst::spec::results, ::tst::spec::judged:
    # the swing's minimum on the smaller data state vod, its maximum on the larger, vod_max)
    foreach x [::tst::spec::results tran $l] {
        lassign $x nm r key lo hi
        if {$nm ni [::tst::an::columns startup $l] && $nm ni [::tst::an::columns tran $l]} { error "spec row [dict get $r id]: no analysis column $nm" }
        if {$nm ni [::tst::an::columns $kind $l]} continue
        # a row's "did not happen" mark must fail in CACE too: its validity bound (spec/spec.tcl
        # valid, ">= X": a CM settling of -1 = never settled) is CACE's minimum where the row has none
        if {[dict exists $r valid] && $lo eq ""} {
            lassign [dict get $r valid] op v
            if {$op ne ">="} { error "row [dict get $r id]: valid [dict get $r valid] has no CACE form" }
            set lo $v
        }
        append S "$ind$nm:\n"
        if {$lo ne ""} { append S "$ind  minimum: {value: $lo}\n" }
        append S "$ind  typical: {value: any}\n"
        if {$hi ne ""} { append S "$ind  maximum: {value: $hi}\n" }
    }
    return $S
}

proc ::tst::cace::enum {vals} { return "{enumerate: \[[join $vals {, }]\]}" }

# The two benches of a condition: the start-up bench (startup, template tb_startup.sch) and the
# PRBS7 bench (tran, tb_tran.sch), which reads the state the first wrote (bench/cace_run.tcl runs
# CACE on the startup parameters first, then on the tran parameters).
proc ::tst::cace::parameter {kind name display l conds ind} {
    set P "$ind$name:\n"
    append P "$ind  display: '$display'\n"
    set what [expr {$kind eq "startup" ? "start-up bench (power-up from VDD at t = 0, square-wave data, CM settling; writes the state the PRBS7 bench starts from)" : "PRBS7 bench (1 Gb/s, from the state the start-up bench wrote)"}]
    append P "$ind  description: '$what: rows of spec/spec.tcl, each lane'\n"
    append P "$ind  spec:\n[spec_block $kind $l "$ind    "]"
    append P "$ind  tool:\n$ind    ngspice: {template: tb_$kind.sch, format: ascii, suffix: .data, spiceinit_path: $::tst::cace::spiceinit, variables: \[[join [::tst::an::columns $kind $l] {, }]\]}\n"
    append P "$ind  conditions:\n"
    foreach {k vals} $conds { append P "$ind    $k: [enum $vals]\n" }
    return $P
}
# Display name of a parameter of one condition (bench/cace_run.tcl reads the condition back)
proc ::tst::cace::display {kind c} {
    lassign $c k t v
    return "[expr {$kind eq "startup" ? "Start-up rows" : "Transient rows"}] at $k $t C $v V"
}
# The state file of a condition, as the templates name it (CACE fills in the condition)
proc ::tst::cace::statefile {dut form} {
    global root
    return [file join $root build cace $dut state_$form "CACE\\{corner\\}_CACE\\{temperature\\}_CACE\\{vdd\\}.ic"]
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
    set nbits [::tst::bench::nbits $form]
    # -templates 0: the datasheet alone (tests/check_generated.tcl; the template needs the
    # instance's symbol, which `make schematics SLICES=.. LANES=..` writes)
    if {[dict get $o -templates]} {
        foreach kind {startup tran} {
            set fh [open [file join $tdir tb_$kind.sch] w]
            set sf [statefile $dut $form]
            puts $fh [string map [list "CACE\\{state\\}" $sf "CACE\\{statedir\\}" [dict get [::tst::bench::statename $sf] statedir] \
                "CACE\\{statename\\}" [dict get [::tst::bench::statename $sf] statename]] \
                [::tst::bench::template $kind $dut $l $nbits [file join $root xschem $dut.sym]]]
            close $fh
        }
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
        foreach kind {startup tran} {
            append Y [parameter $kind $kind "[expr {$kind eq "startup" ? "Start-up rows" : "Transient rows"}], [llength $conds] conditions" $l \
                [list corner $ks temperature $ts vdd $vs] "  "]
        }
    } else {
        foreach kind {startup tran} {
            foreach c $conds {
                lassign $c k t v
                append Y [parameter $kind [pname $kind $c] [display $kind $c] $l \
                    [list corner [list $k] temperature [list $t] vdd [list $v]] "  "]
            }
        }
    }
    set fh [open [file join $dir $dut.yaml] w]; puts -nonewline $fh $Y; close $fh
    puts "wrote [file join $dir $dut.yaml] ([llength $conds] conditions, templates in $tdir)"
}

::tst::cace::main $argv
