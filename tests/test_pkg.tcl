#!/usr/bin/env tclsh
# The supply-network bench (issue 47 'The R-C views are passive'; docs/pkg.md): the transient
# bench with the package model of spec/spec.tcl (::tst::spec::package: a series R and L in each
# rail) between the ideal supply and the die (bench/run.tcl pkg; bench/lib/benches.tcl startup_pkg
# and pkg), and its judge:
#   tclsh tests/test_pkg.tcl -dut DUT ?-source rcx|schematic? ?-form typ|ci|short|long? -run 1
#       ?-jobs N? ?-dutnet FILE? ?-out DIR?
#   tclsh tests/test_pkg.tcl -dut DUT ?-source ..? ?-form ..? ?-results FILE? ?-unmet FILE? ?-out DIR?
#   tclsh tests/test_pkg.tcl -selftest 1 ?-run 1 -dut ..?   (the selftest, then with -run the bench; make test)
# -run 1: bench/run.tcl runs the package bench at the form's conditions (spec/spec.tcl
#    ::tst::spec::conditions), -jobs (default JOBS, else the core count: ::tst::ng::ncpu) at a time,
#    one ngspice thread each, in DIR/<corner>_<temp>_<vdd>/ (DIR default build/pkg/<source>/<dut>),
#    on the view of -source or on -dutnet FILE; the results go to DIR/results_<form>.tcl and are
#    judged. Without -run the judge reads -results FILE (default that file). The check's table:
#    DIR/check_<form>/spec_check.md.
# The judge: (1) the die supply's bounce over the PRBS7 window (::tst::an::pkg_figures: p-p of
#    v(vdd_die) - v(vss_die), of v(vdd_die), of v(vss_die)) of every condition of the form, one
#    BOUNCE line each: a condition without a run, a failed run and a figure missing, not a number
#    or negative fail; (2) every transient row of the spec table (the rows of bench tran) by
#    tests/check_spec.tcl on the same results (their bench named tran: the rows name the bench
#    they are measured by), every lane of a multi-lane instance on its own, against the package
#    bench's entries of the unmet list alone: an entry that carries `bench pkg` (kind target, so the
#    checks of the benches without the package do not read it) with the row fields of a row entry.
#    A row that fails without the package fails here too and needs an entry of its own.
# -selftest 1: no simulation. The package values of the decks come from spec/spec.tcl (planted
#    values there reach the decks; a model without a rail's r or l, a negative r or an l of 0 is
#    refused); the decks' wiring (the DUT's VDD and VSS on vdd_die and vss_die, reached only
#    through the package; the pads and sources on the board ground; the decks without the package
#    as before; the state the PRBS7 deck reads without the package's nodes); the analysis through
#    bench/analyse.tcl pkg on a planted record (the bounce inside the window read, a larger one
#    outside it left out; the rails' columns missing: no figures);
#    the judge on planted results: every bounce figure missing, NaN, text, Inf, negative, a failed
#    run, a condition without a run and no results fail naming it; a transient row just past its
#    limit fails, on the list as a package entry XFAIL, a listed condition that passes XPASS (fails),
#    an entry without `bench pkg` does not excuse it, lane 2 of four failing alone is named alone,
#    results of another bench in the file are not judged as the package bench's; a package entry
#    is not read by the check of the bench without the package.
# Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root spec spec.tcl]
source [file join $root spec unmet.tcl]
source [file join $root compiler lib schgen.tcl]
source [file join $root bench lib analyse.tcl]
set o [dict create -dut tst_tx_s4_l1 -source rcx -form typ -run 0 -results "" -unmet "" -out "" -jobs 0 -dutnet "" -selftest 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "test_pkg: unknown option $k"; exit 2 }
    dict set o $k $v
}
set fail 0
proc bad {msg} { global fail; incr fail; puts "FAIL: $msg" }
proc num {v} { expr {[string is double -strict $v] && $v == $v && abs($v) != Inf} }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# The transient rows of the spec table: every row measured by the transient bench.
proc tran_rows {} { lmap r [::tst::spec::rows] {expr {[dict get $r bench] eq "tran" ? [dict get $r id] : [continue]}} }

# Bounce judge: the package bench's results -> {nbad lines}; every condition of the form must have
# a run whose every bounce figure is a number >= 0.
proc bounce_judge {results dut form} {
    set nbad 0; set out {}
    set want [::tst::spec::conditions $form]
    set seen {}
    foreach r $results {
        if {![dict exists $r bench] || [dict get $r bench] ne "pkg"} continue
        if {[dict exists $r failed]} { incr nbad; lappend out "FAIL: $dut: the package bench failed: [dict get $r args]"; continue }
        if {[catch {list [dict get $r corner] [dict get $r temp] [dict get $r vdd]} c]} { incr nbad; lappend out "FAIL: $dut: a result without its condition"; continue }
        lappend seen $c
        set line "BOUNCE $dut [join $c { }]:"
        set ok 1
        foreach k [::tst::an::pkg_figures] {
            if {[dict exists $r $k]} { set v [dict get $r $k] } else { set v MISSING }
            if {![num $v] || $v < 0} { set ok 0; incr nbad; lappend out "FAIL: $dut [join $c { }]: bounce figure $k is '$v' (not a number >= 0)"; continue }
            append line [format " %s %.2f mV" $k [expr {$v * 1e3}]]
        }
        if {$ok} { lappend out $line }
    }
    foreach c $want {
        if {$c ni $seen} { incr nbad; lappend out "FAIL: $dut: no package bench run at [join $c { }]" }
    }
    return [list $nbad $out]
}

# The unmet list the package check judges against: the package bench's entries (bench pkg) of the
# list, each as the row entry it stands for (kind row); written to f (a file check_spec -unmet reads).
proc pkg_unmet {f} {
    set E {}
    foreach e [::tst::unmet::entries] {
        if {![dict exists $e bench] || [dict get $e bench] ne "pkg"} continue
        dict set e kind row
        lappend E $e
    }
    spit $f "# the package bench's entries of the unmet list as row entries (tests/test_pkg.tcl pkg_unmet)\nnamespace eval ::tst::unmet \{ variable entries [list $E] \}\n"
    return [llength $E]
}

# The whole judge on a results file; returns the number of failures (also printed).
proc judge {dut src form resfile outdir {unmet ""}} {
    global root
    if {$unmet ne ""} { source $unmet }
    if {![file exists $resfile]} { puts "FAIL: $dut: no results file $resfile"; return 1 }
    if {[catch {set results ""; source $resfile; set results} results] || ![string is list $results]} {
        puts "FAIL: $dut: results file $resfile does not read"; return 1
    }
    lassign [bounce_judge $results $dut $form] nbad lines
    foreach l $lines { puts $l }
    # the spec check of the transient rows: the results under the bench name the rows carry
    set rel [lmap r $results {expr {[dict exists $r bench] && [dict get $r bench] eq "pkg" ? [dict replace $r bench tran] : [continue]}}]
    set rf [file join $outdir results_tran.tcl]
    spit $rf "[list set results $rel]\n"
    set uf [file join $outdir unmet_pkg.tcl]
    set n [pkg_unmet $uf]
    set cmd [list tclsh [file join $root tests check_spec.tcl] -dut $dut -source $src -form $form -results $rf \
        -rows [join [tran_rows] ,] -unmet $uf -md [file join $outdir spec_check.md]]
    set rc [catch {exec {*}$cmd 2>@1} txt]
    regsub {\n?child process exited abnormally$} $txt "" txt
    puts "package model (spec/spec.tcl ::tst::spec::package): [package_text]; $n package entr[expr {$n == 1 ? "y" : "ies"}] on the unmet list"
    puts $txt
    if {$rc} { incr nbad; puts "FAIL: $dut: the spec check of the transient rows under the package model" }
    return $nbad
}
proc package_text {} {
    set p [::tst::spec::package]
    join [lmap rail {VDD VSS} { format "%s %g ohm + %g nH" $rail [dict get $p $rail r] [expr {[dict get $p $rail l] * 1e9}] }] ", "
}

# ---- selftest -------------------------------------------------------------------------------
if {[dict get $o -selftest]} {
    set nok 0
    # the judge's planted lists must not reach make test's status folder (their verdicts on the
    # planted entries read as stale entries there); the run after the selftest records again
    set status [expr {[info exists ::env(TST_UNMET_STATUS)] ? $::env(TST_UNMET_STATUS) : ""}]
    unset -nocomplain ::env(TST_UNMET_STATUS)
    set d [file join $root build pkg selftest]
    file delete -force $d; file mkdir $d
    # 1. the package values come from spec/spec.tcl: the decks' R and L lines carry the table's
    # values, and planted values in the table reach the decks (nothing retyped in the bench)
    proc pkg_elems {txt} {
        set out {}
        foreach ln [split $txt \n] { if {[regexp {^([RL])pkg_(vdd|vss) (\S+) (\S+) (\S+)$} $ln -> k rail a b v]} { lappend out [list $k $rail $a $b $v] } }
        return $out
    }
    proc expect_elems {} {
        set p [::tst::spec::package]
        set out {}
        foreach rail {VDD VSS} board {vdd 0} {
            set n [string tolower $rail]
            lappend out [list R $n $board ${n}_pkg [dict get $p $rail r]] [list L $n ${n}_pkg ${n}_die [dict get $p $rail l]]
        }
        return $out
    }
    proc same_elems {got want} {
        if {[llength $got] != [llength $want]} { return 0 }
        foreach g $got w $want {
            if {[lrange $g 0 3] ne [lrange $w 0 3] || ![num [lindex $g 4]] || abs([lindex $g 4] - [lindex $w 4]) > 1e-9 * abs([lindex $w 4]) + 1e-30} { return 0 }
        }
        return 1
    }
    set saved $::tst::spec::package
    foreach plant [list $saved {VDD {r 0.37 l 2.3e-9} VSS {r 0.055 l 0.7e-9} why "planted"} {VDD {r 0 l 1e-12} VSS {r 12 l 4.4e-9} why "planted"}] {
        set ::tst::spec::package $plant
        foreach kind {startup_pkg pkg} {
            foreach l {1 4} {
                set got [pkg_elems [::tst::bench::code $kind tst_tx_s4_l$l $l 381]]
                if {[same_elems $got [expect_elems]]} { incr nok } else { bad "selftest: the $kind deck ($l lanes) carries package elements {$got}, the table {[expect_elems]}" }
            }
        }
    }
    set ::tst::spec::package $saved
    foreach {name plant} {
        "VSS without l" {VDD {r 0.1 l 1e-9} VSS {r 0.1}}
        "VDD without r" {VDD {l 1e-9} VSS {r 0.1 l 1e-9}}
        "no VSS rail" {VDD {r 0.1 l 1e-9}}
        "negative r" {VDD {r -0.1 l 1e-9} VSS {r 0.1 l 1e-9}}
        "l of 0" {VDD {r 0.1 l 0} VSS {r 0.1 l 1e-9}}
        "text l" {VDD {r 0.1 l 1nH} VSS {r 0.1 l 1e-9}}
    } {
        set ::tst::spec::package $plant
        if {[catch {::tst::bench::code pkg tst_tx_s4_l1 1 381}]} { incr nok } else { bad "selftest: a package model with $name made a deck" }
    }
    set ::tst::spec::package $saved
    # the bench's source names no package value of its own: its package lines read the table
    set src [slurp [file join $root bench lib benches.tcl]]
    if {[regexp {proc ::tst::bench::package_lines \{\} \{(.*?)\n\}} $src -> body] && [string match "*::tst::spec::package*" $body]
        && ![regexp {[0-9]\.?[0-9]*e-?[0-9]|\m0\.[0-9]+\M|nH|ohm} [regsub -all -line {^\s*#.*$} $body ""]]} { incr nok } else { bad "selftest: ::tst::bench::package_lines does not read ::tst::spec::package alone" }
    # 2. wiring: the DUT's supply pins on the die nodes, reached through the package alone; the
    # pads and the stimulus on the board ground; the decks without the package unchanged by it
    foreach l {1 4} {
        set dut tst_tx_s4_l$l
        set sym [file join $root xschem $dut.sym]
        set tpl [::tst::bench::template pkg $dut $l 381 $sym]
        set labs [regexp -all -inline {lab=(\S+)\}} $tpl]
        set labs [lmap {- x} $labs {set x}]
        if {[lindex $labs 0] eq "vdd_die" && [lindex $labs 1] eq "vss_die" && "0" ni $labs && "vdd" ni $labs} { incr nok } else { bad "selftest: pkg template ($l lanes) DUT pins on {$labs}" }
        set tpl [::tst::bench::template tran $dut $l 381 $sym]
        set labs [lmap {- x} [regexp -all -inline {lab=(\S+)\}} $tpl] {set x}]
        if {[lindex $labs 0] eq "vdd" && [lindex $labs 1] eq "0"} { incr nok } else { bad "selftest: tran template ($l lanes) DUT pins on {$labs}" }
        foreach kind {startup_pkg pkg} {
            set txt [::tst::bench::code $kind $dut $l 381]
            # element lines touching a die node: the two inductors only (nothing added on the die)
            set el [lsearch -all -inline -regexp [split [lindex [split [string map [list "\n.control\n" \x01] $txt] \x01] 0] \n] {^[A-Za-z][^ ]* .*\m(vdd_die|vss_die)\M}]
            set el [lsearch -all -inline -not -regexp $el {^\.}]
            if {[llength $el] == 2 && [llength [lsearch -all -regexp $el {^Lpkg_}]] == 2} { incr nok } else { bad "selftest: $kind ($l lanes): elements on the die nodes: $el" }
            set pads [lsearch -all -inline -regexp [split $txt \n] {^Cp[pn]}]
            if {[llength $pads] == 2*$l && [llength [lsearch -all -regexp $pads { 0 \S+$}]] == 2*$l} { incr nok } else { bad "selftest: $kind ($l lanes): pads not on the board ground: $pads" }
            if {[regexp -line {^Vdd vdd 0 } $txt] && [llength [lsearch -all -regexp [split $txt \n] {^(V(dd|ck|d[0-9]+)|Ed[0-9]+) \S+ 0 }]] == 2*$l + 2} { incr nok } else { bad "selftest: $kind ($l lanes): the sources are not on the board ground" }
        }
        foreach kind {startup startup_farend tran farend single} {
            if {![string match *_die* [::tst::bench::code $kind $dut $l 381]] && ![string match *pkg* [::tst::bench::code $kind $dut $l 381]]} { incr nok } else { bad "selftest: the $kind deck carries the package" }
        }
        set txt [::tst::bench::code pkg $dut $l 381]
        set lanes [join [lmap i [lsearch -all [lrepeat $l x] x] {format "v(txp%d) v(txn%d)" $i $i}]]
        if {[regexp -line "^wrdata \\S+ [string map {( \\( ) \\)} $lanes] v\\(vdd_die\\) v\\(vss_die\\)\$" $txt] && [regexp -line {analyse\.tcl pkg } $txt]} { incr nok } else { bad "selftest: the pkg deck ($l lanes) does not record the rails after the lanes for the pkg analysis" }
    }
    if {[::tst::bench::startup_of pkg] eq "startup_pkg"} { incr nok } else { bad "selftest: the pkg bench does not start from the package start-up bench" }
    # the state the PRBS7 deck reads: the package's four nodes left out (its operating point solves
    # them), every other line kept; a state without one of them is an error
    set sf [file join $d state_pkg.ic]
    set keep "* Recorded at simulation time: 1.1885e-06\n.ic v(x1.xb.vx) = 1.09595\n.ic v(vdd) = 1.8\n.ic v(txp0) = 1.0797"
    spit $sf "$keep\n.ic v(vdd_die) = 1.79921\n.ic v(vss_die) = 0.000787991\n.ic v(vdd_pkg) = 1.79921\n.ic v(vss_pkg) = 0.000789774"
    if {[::tst::bench::pkg_state $sf] == 4 && [slurp $sf] eq $keep} { incr nok } else { bad "selftest: pkg_state left [slurp $sf]" }
    spit $sf "$keep\n.ic v(vdd_die) = 1.79921\n.ic v(vss_die) = 0.000787991\n.ic v(vdd_pkg) = 1.79921"
    if {[catch {::tst::bench::pkg_state $sf}]} { incr nok } else { bad "selftest: pkg_state took a state without vss_pkg" }
    # 3. the analysis through bench/analyse.tcl pkg on a planted record: lane 0 an ideal copy of
    # its D (edges 50 ps, +-175 mV, CM 0.9 V); the rails with a dip of 30 mV (vdd_die) at 1.5 us
    # and of 12 mV (vss_die) at 1.6 us inside the window, and larger ones (200 / 100 mV) in the
    # warm-up before it: vdd_pp 30 mV, vss_pp 12 mV, vdie_pp 42 mV
    set ui $::tst::bench::ui; set tdata $::tst::bench::tdata; set tr $::tst::bench::tr_data
    set t0 [::tst::bench::trestore]
    set tw [::tst::bench::twindow]
    set tstop [expr {$tw + 383 * $ui}]
    set ntot [expr {int(ceil($tw/$ui)) + 381 + 4}]
    set bits [::tst::bench::stimulus_bits 0 $ntot]
    set dt 10e-12
    set n [expr {int(round(($tstop - $t0)/$dt))}]
    set pulse {{k kpk a w} { expr {abs($k - $kpk) < $w ? $a * (1.0 - abs($k - $kpk) / double($w)) : 0.0} }}
    set kidx {{t} { upvar t0 t0 dt dt; expr {int(round(($t - $t0)/$dt))} }}
    set kvd [apply $kidx 1.5e-6]; set kvs [apply $kidx 1.6e-6]
    set kvd_out [apply $kidx 1.3e-6]; set kvs_out [apply $kidx 1.25e-6]
    set rows {}
    for {set k 0} {$k <= $n} {incr k} {
        set ta [expr {$t0 + $k * $dt}]
        set b [::tst::bench::data_bit $ta]
        set f [expr {($ta - $tdata) - $b * $ui}]
        set v [lindex $bits $b]
        if {$f < $tr/2} { set p [lindex $bits [expr {$b-1}]]; set v [expr {$p + ($v - $p) * ($f + $tr/2) / $tr}] } \
        elseif {$f > $ui - $tr/2} { set q [lindex $bits [expr {$b+1}]]; set v [expr {$v + ($q - $v) * ($f - $ui + $tr/2) / $tr}] }
        set vd [expr {($v - 0.5) * 0.7}]
        set vdd [expr {1.795 - [apply $pulse $k $kvd 0.030 20] - [apply $pulse $k $kvd_out 0.2 20]}]
        set vss [expr {0.002 - [apply $pulse $k $kvs 0.012 20] + [apply $pulse $k $kvs_out 0.1 20]}]
        lappend rows [format "%.12g %.9g %.9g %.9g %.9g" [expr {$k * $dt}] [expr {0.9 + $vd/2}] [expr {0.9 - $vd/2}] $vdd $vss]
    }
    set state [file join $d state.ic]
    spit $state "* Recorded at simulation time: [format %.12g $t0]\n.ic v(txp0) = 0.9\n"
    set ana [file join $root bench analyse.tcl]
    foreach {case cols} {full {0 1 2 3 4} no_rails {0 1 2} one_rail {0 1 2 3}} {
        set base [file join $d ana_$case tb_0]
        spit $base.idd "0.0082\n"
        spit $base.wave "time v(txp0) v(txn0) v(vdd_die) v(vss_die)\n[join [lmap r $rows { join [lmap c $cols {lindex $r $c}] { } }] \n]\n"
        set rc [catch {exec tclsh $ana pkg $base 1 381 1.8 $state 2>@1} txt]
        if {$case eq "full"} {
            if {$rc || ![file exists $base.res.tcl]} { bad "selftest: analysis of the planted record failed: $txt"; continue }
            source $base.res.tcl
            foreach {k want} {vdd_pp 0.030 vss_pp 0.012 vdie_pp 0.042} {
                if {[dict exists $analysed $k] && abs([dict get $analysed $k] - $want) < 1e-6} { incr nok } else { bad "selftest: planted record: $k [expr {[dict exists $analysed $k] ? [dict get $analysed $k] : "missing"}], want $want" }
            }
            set vod [dict get $analysed lane0 vod]
            if {abs($vod - 0.35) < 1e-3 && abs([dict get $analysed idd] - 0.0082) < 1e-9} { incr nok } else { bad "selftest: planted record: the transient figures (vod $vod, want 0.35)" }
            set data [string trim [slurp $base.data]]
            set cn [concat [::tst::an::columns tran 1] [::tst::an::pkg_figures]]
            if {[llength $data] == [llength $cn] && abs([lindex $data end-2] - 0.042) < 1e-6} { incr nok } else { bad "selftest: planted record: .data holds [llength $data] columns, want [llength $cn] ($cn)" }
        } else {
            if {$rc && ![file exists $base.data] && ![file exists $base.res.tcl] && [file exists $base.err] && [string match "*columns*" [slurp $base.err]]} { incr nok } else { bad "selftest: a record with $case gave figures ($txt)" }
        }
    }
    # 4. the judge on planted results
    proc lane_fig {} {
        dict create vod 0.350 vod_max 0.352 vod1 0.350 vod0 0.352 dvod 0.002 vod_min 0.349 vcm 0.905 vocm_err 0.005 vcm_pp 0.030 \
            eye_h 0.660 eye_w 0.95e-9 jitter 0.05e-9 trise 0.15e-9 tfall 0.15e-9 dcd 1e-12 settle 0.36e-6
    }
    proc result {c l args} {
        lassign $c k t v
        set r [dict create bench pkg dut tst_tx_s4_l$l corner $k temp $t vdd $v source rcx idd [expr {0.008*$l}] idd_lane 0.008 \
            vdie_pp 0.021 vdd_pp 0.011 vss_pp 0.010 args "pkg tst_tx_s4_l$l $k $t $v -source rcx -form ci"]
        for {set i 0} {$i < $l} {incr i} { dict set r lane$i [lane_fig] }
        foreach {k v} $args { dict set r {*}$k $v }
        return $r
    }
    proc results_of {l form args} { lmap c [::tst::spec::conditions $form] { result $c $l {*}$args } }
    proc runjudge {name results dut form want {unmet ""} {must {}}} {
        global d nok
        set dir [file join $d judge $name]
        file mkdir $dir
        spit [file join $dir results.tcl] "[list set results $results]\n"
        set c [open "|tclsh [file join $::here test_pkg.tcl] -dut $dut -source rcx -form $form -results [file join $dir results.tcl] -out $dir[expr {$unmet ne "" ? " -unmet $unmet" : ""}] 2>@1"]
        set txt [read $c]
        set rc [catch {close $c}]
        set got [expr {$rc ? "FAIL" : "PASS"}]
        set miss {}
        foreach m $must { if {![regexp -- $m $txt]} { lappend miss $m } }
        if {$got eq $want && ![llength $miss]} { incr nok } else { bad "selftest judge $name: $got (want $want)[expr {[llength $miss] ? ", output lacks {$miss}" : ""}]\n$txt" }
        return $txt
    }
    # planted unmet lists: a package entry for the swing at tt, and the same as a plain row entry
    set base_entry {id pkg-plant kind target bench pkg row swing dut tst_tx_s4_l1 source rcx form short lanes all at {{tt 27 1.8}}
        what "deliberate test entry (tests/test_pkg.tcl)" figure "planted" measured "planted" reason "planted" attempts {}}
    set ul [file join $d unmet_pkg_swing.tcl]
    spit $ul "# deliberate test list (tests/test_pkg.tcl)\nnamespace eval ::tst::unmet \{ variable entries [list [list $base_entry]] \}\n"
    set plain [dict remove [dict replace $base_entry kind row] bench]
    set up [file join $d unmet_plain_swing.tcl]
    spit $up "# deliberate test list (tests/test_pkg.tcl)\nnamespace eval ::tst::unmet \{ variable entries [list [list $plain]] \}\n"
    set empty [file join $d unmet_empty.tcl]
    spit $empty "# deliberate test list (tests/test_pkg.tcl)\nnamespace eval ::tst::unmet \{ variable entries {} \}\n"
    set lo [dict get [::tst::spec::row swing] min]
    # the ci form's conditions as the judge prints them ("corner temp vdd")
    lassign [lmap c [::tst::spec::conditions ci] { join $c " " }] ci0 ci1 ci2
    runjudge good_ci [results_of 1 ci] tst_tx_s4_l1 ci PASS $empty [list "BOUNCE tst_tx_s4_l1 $ci0: vdie_pp 21.00 mV vdd_pp 11.00 mV vss_pp 10.00 mV" "BOUNCE tst_tx_s4_l1 $ci2"]
    runjudge good_l4 [results_of 4 typ] tst_tx_s4_l4 typ PASS $empty {{eye_h/lane3 .* PASS}}
    foreach k [::tst::an::pkg_figures] {
        foreach {how v} {garbled 12mV NaN NaN Inf Inf negative -1e-3 empty ""} {
            set R [results_of 1 ci]
            lset R 1 [dict replace [lindex $R 1] $k $v]
            runjudge ${k}_$how $R tst_tx_s4_l1 ci FAIL $empty [list "$ci1: bounce figure $k"]
        }
        set R [results_of 1 ci]
        lset R 2 [dict remove [lindex $R 2] $k]
        runjudge ${k}_missing $R tst_tx_s4_l1 ci FAIL $empty [list "$ci2: bounce figure $k is 'MISSING'"]
    }
    set R [results_of 1 ci]
    set other [dict replace [lindex $R 0] bench tran lane0 [dict replace [lane_fig] vod 0.1]]
    runjudge other_bench [linsert $R end $other] tst_tx_s4_l1 ci PASS $empty {{swing .* PASS}}
    runjudge condition_missing [lrange $R 0 1] tst_tx_s4_l1 ci FAIL $empty [list "no package bench run at $ci2"]
    runjudge failed_run [lreplace $R 1 1 [dict create bench pkg args "pkg tst_tx_s4_l1 $ci1" failed 1]] tst_tx_s4_l1 ci FAIL $empty {{the package bench failed}}
    runjudge no_results {} tst_tx_s4_l1 ci FAIL $empty {{no package bench run at tt 27 1.8}}
    set gf [file join $d judge garbled.tcl]; spit $gf "set results \{\{bench pkg"
    set c [open "|tclsh [file join $::here test_pkg.tcl] -dut tst_tx_s4_l1 -form ci -results $gf -out [file join $d judge garbled] -unmet $empty 2>@1"]
    set txt [read $c]; if {[catch {close $c}] && [string match "*does not read*" $txt]} { incr nok } else { bad "selftest: a garbled results file passed\n$txt" }
    set c [open "|tclsh [file join $::here test_pkg.tcl] -dut tst_tx_s4_l1 -form ci -results [file join $d judge none.tcl] -out [file join $d judge none] -unmet $empty 2>@1"]
    set txt [read $c]; if {[catch {close $c}] && [string match "*no results file*" $txt]} { incr nok } else { bad "selftest: a missing results file passed\n$txt" }
    # the swing a thousandth of the band under its limit at tt: FAIL unlisted, XFAIL as a package
    # entry, not excused by a plain row entry; a thousandth inside with the entry: XPASS (fails)
    set band [expr {[dict get [::tst::spec::row swing] max] - $lo}]
    set R [results_of 1 ci]
    set past [dict replace [lindex $R 0] lane0 [dict replace [lane_fig] vod [expr {$lo - 1e-3*$band}]]]
    set inside [dict replace [lindex $R 0] lane0 [dict replace [lane_fig] vod [expr {$lo + 1e-3*$band}]]]
    runjudge swing_past_unlisted [lreplace $R 0 0 $past] tst_tx_s4_l1 ci FAIL $empty {{swing .* FAIL fails at tt 27 1.8}}
    runjudge swing_past_listed [lreplace $R 0 0 $past] tst_tx_s4_l1 ci PASS $ul {{swing .* XFAIL unmet list: pkg-plant}}
    runjudge swing_past_plain_entry [lreplace $R 0 0 $past] tst_tx_s4_l1 ci FAIL $up {{swing .* FAIL fails at tt 27 1.8}}
    runjudge swing_inside_listed [lreplace $R 0 0 $inside] tst_tx_s4_l1 ci FAIL $ul {{swing .* XPASS}}
    runjudge swing_inside_unlisted [lreplace $R 0 0 $inside] tst_tx_s4_l1 ci PASS $empty
    # one lane of four: lane 2's eye height past its limit at tt, named alone
    set R [results_of 4 ci]
    set eh [dict get [::tst::spec::row eye_h] min]
    lset R 0 [dict replace [lindex $R 0] lane2 [dict replace [lane_fig] eye_h [expr {$eh * (1 - 1e-3)}]]]
    set txt [runjudge l4_lane2 $R tst_tx_s4_l4 ci FAIL $empty {{eye_h/lane2 .* FAIL}}]
    set nf 0
    foreach ln [split $txt \n] { if {[lindex [split [lindex $ln 0] /] 0] in [tran_rows] && [string match "* FAIL *" "$ln "]} { incr nf } }
    if {$nf == 1} { incr nok } else { bad "selftest: lane 2's eye height failed more than its own row\n$txt" }
    # a package entry is not read by the check of the bench without the package (check_spec on the
    # same passing results under bench tran, with the package entry on its list: PASS, not XPASS)
    set R [lmap r [results_of 1 ci] {dict replace $r bench tran}]
    set rf [file join $d judge plain_check results.tcl]
    spit $rf "[list set results $R]\n"
    set rc [catch {exec tclsh [file join $::here check_spec.tcl] -dut tst_tx_s4_l1 -source rcx -form ci -results $rf -rows [join [tran_rows] ,] -unmet $ul 2>@1} txt]
    if {!$rc && ![string match *XPASS* $txt]} { incr nok } else { bad "selftest: the check without the package read the package entry\n$txt" }
    # the package entries of the real list are valid entries, each with the row fields
    foreach e [::tst::unmet::entries] {
        if {![dict exists $e bench] || [dict get $e bench] ne "pkg"} continue
        set miss [lmap k {row dut source form lanes at figure measured} {expr {[dict exists $e $k] ? [continue] : $k}}]
        if {[dict get $e kind] eq "target" && ![llength $miss] && ![catch {::tst::spec::row [dict get $e row]}]} { incr nok } else { bad "selftest: package entry [dict get $e id]: kind [dict get $e kind], lacks {$miss}" }
    }
    if {![llength [::tst::unmet::validate]]} { incr nok } else { bad "selftest: the unmet list is invalid: [::tst::unmet::validate]" }
    puts "test_pkg selftest: $nok ok, $fail failed"
    if {$status ne ""} { set ::env(TST_UNMET_STATUS) $status }
    # with -run 1 the bench follows (make test's stage: the gate, then the run)
    if {![dict get $o -run]} { exit [expr {$fail > 0}] }
}

# ---- run and judge -----------------------------------------------------------------------------
set dut [dict get $o -dut]; set src [dict get $o -source]; set form [dict get $o -form]
if {[catch {::tst::spec::conditions $form}] || $src ni {schematic rcx}} { puts stderr "test_pkg: -form typ|ci|short|long, -source schematic|rcx"; exit 2 }
set out [dict get $o -out]
if {$out eq ""} { set out [file join $root build pkg $src $dut] }
set out [file normalize $out]
set resfile [dict get $o -results]
if {$resfile eq ""} { set resfile [file join $out results_$form.tcl] }
file mkdir $out
if {[dict get $o -run]} {
    # the package bench at the form's conditions (bench/run.tcl pkg), each in its own run folder
    # <out>/<corner>_<temp>_<vdd>, JOBS at a time (::tst::ng::ncpu); a failed run is recorded as
    # failed in the results, which the judge fails
    set t0 [clock milliseconds]
    set pending {}
    foreach c [::tst::spec::conditions $form] {
        lassign $c k t v
        set d [file join $out ${k}_${t}_$v]
        set cmd [list tclsh [file join $root bench run.tcl] pkg $dut $k $t $v -source $src -form $form -rundir $d]
        if {[dict get $o -dutnet] ne ""} { lappend cmd -dutnet [file normalize [dict get $o -dutnet]] }
        lappend pending [list $c $d $cmd]
    }
    set jobs [expr {[dict get $o -jobs] > 0 ? [dict get $o -jobs] : [::tst::ng::ncpu]}]
    set running {}; set results {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            set pending [lassign $pending j]
            lassign $j c d cmd
            file delete -force $d
            lappend running [list [open |[concat $cmd [list 2>@1]] r] $c $d $cmd]
        }
        # wait for the oldest (each pipe is read to its end)
        set running [lassign $running r]
        lassign $r fh c d cmd
        set log [read $fh]
        puts -nonewline $log
        set result {}
        if {[catch {close $fh}] || ![file exists [file join $d results.tcl]] || [catch {source [file join $d results.tcl]}] || $result eq ""} {
            lappend results [dict create bench pkg args [lrange $cmd 2 end] failed 1]
            continue
        }
        lappend results [dict replace $result args [lrange $cmd 2 end] rundir $d]
    }
    spit $resfile "[list set results $results]\n"
    puts [format "test_pkg: package bench of %s (%s, %s form): %d run(s), %.1f s wall, %d at a time -> %s" $dut $src $form \
        [llength $results] [expr {([clock milliseconds] - $t0) / 1000.0}] $jobs $resfile]
}
set n [expr {$fail + [judge $dut $src $form $resfile [file join $out check_$form] [dict get $o -unmet]]}]
puts "test_pkg $dut ($src, $form form): [expr {$n ? "FAIL ($n)" : "PASS"}]"
exit [expr {$n > 0}]
