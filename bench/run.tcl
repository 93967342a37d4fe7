#!/usr/bin/env tclsh
# Plain-ngspice path of the benches: substitute the CACE placeholders of an xschem
# testbench template, netlist it with xschem, run ngspice, analyse, write results.
#   tclsh bench/run.tcl BENCH DUT CORNER TEMP VDD ?-source schematic|rcx? ?-form short|long?
#       ?-dutnet PATH? ?-rundir DIR? ?-tmax T? ?-simopts {k=v ..}? ?-rshunt R?
#   -rshunt: the decks' .option rshunt instead of bench/lib/benches.tcl's (tests/test_rshunt.tcl);
#   -dutnet: simulate this DUT netlist instead of the one of -source (e.g. a faulted copy);
#   -rundir: run folder instead of build/sim/<source>/<dut>/<bench>/<tag> (parallel runs).
#   BENCH pkg: the transient bench with the package model of spec/spec.tcl in each supply rail
#   (bench/lib/benches.tcl startup_pkg + pkg; docs/pkg.md): tran's figures and the die supply's bounce.
# Prints RESULT lines and writes results.tcl (a dict) in the run folder. A missing kit ($PDK_ROOT/$PDK,
# ::tst::ng::kit): one `bench error:` line, exit 1, before the run folder is touched.
set here [file dirname [file normalize [info script]]]
source [file join $here .. compiler lib sizing.tcl]
source [file join $here .. compiler lib schgen.tcl]
source [file join $here lib benches.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib analyse.tcl]
source [file join $here lib dut.tcl]

namespace eval ::tst::run {}
proc ::tst::run::slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# Substitute CACE\{k\} placeholders in a template text.
proc ::tst::run::subst_cace {txt vals} {
    set map [list]
    dict for {k v} $vals { lappend map "CACE\\{$k\\}" $v }
    return [string map $map $txt]
}

# Netlist the bench in its run folder, the DUT symbol made a primitive (as CACE does).
proc ::tst::run::netlist_bench {rundir sch dut} {
    set symsrc [file join $::tst::ng::root xschem $dut.sym]
    set fh [open $symsrc r]; set s [read $fh]; close $fh
    set s [string map {type=subcircuit type=primitive} $s]
    set fh [open [file join $rundir $dut.sym] w]; puts -nonewline $fh $s; close $fh
    set rc [file join $rundir xschemrc]
    set fh [open $rc w]
    puts $fh "source [file join $::tst::ng::root xschem xschemrc]"
    puts $fh "set XSCHEM_LIBRARY_PATH $rundir:\$XSCHEM_LIBRARY_PATH"
    close $fh
    catch {exec sh -c "cd [list $rundir] && xschem -n -s -q -x -r --rcfile xschemrc -o . -N bench.spice [list $sch] >xschem.log 2>&1"}
    set net [file join $rundir bench.spice]
    if {![file exists $net]} { error "xschem did not write the bench netlist in $rundir" }
    set fh [open $net r]; set t [read $fh]; close $fh
    if {[string match "*IS MISSING*" $t]} { error "bench netlist has missing symbols: $net" }
    return $net
}

proc ::tst::run::ngspice {rundir deck} {
    if {![::tst::ng::batch $rundir [file tail $deck] ngspice.log]} {
        error "ngspice failed in $rundir (see [file join $rundir ngspice.log])"
    }
    return [file join $rundir ngspice.log]
}

# .option cards of the loop-gain decks (bench/lib/stb.tcl builds its own): the transient
# benches' rshunt (bench/lib/benches.tcl ::tst::bench::options, which says why).
proc ::tst::run::view_options {src} {
    return [lsearch -all -inline $::tst::bench::options rshunt=*]
}

# Loop-gain bench (ngspice decks made by bench/lib/stb.tcl; needs a probe edit of the DUT copy).
proc ::tst::run::run_stb {rundir dutnet dut l corner temp vdd src} {
    source [file join $::tst::ng::root bench lib stb.tcl]
    set t0 [::tcl::clock::milliseconds]
    # every lane is probed (one settling transient, one AC deck per lane)
    set all [::tst::stb::run $rundir $dutnet $dut $l $corner $temp $vdd all [view_options $src]]
    set wall [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    set res [dict create bench stb dut $dut corner $corner temp $temp vdd $vdd source $src wall $wall]
    dict for {lk a} $all {
        dict set res $lk $a
        puts "RESULT bench=stb dut=$dut corner=$corner temp=$temp vdd=$vdd lane=[string range $lk 4 end] [join [lmap {k v} $a {format %s=%s $k $v}]]"
    }
    set fh [open [file join $rundir results.tcl] w]; puts $fh [list set result $res]; close $fh
    puts "wall ${wall}s $rundir"
}

proc ::tst::run::main {argv} {
    # one ngspice thread per run: each run folder's .spiceinit (::tst::ng::spiceinit)
    lassign $argv bench dut corner temp vdd
    # the kit first: a missing one stops the run before its folder or any xschem file is written
    ::tst::ng::modellib
    set kit [::tst::ng::kit]
    set opts [dict create -source schematic -form short]
    foreach {k v} [lrange $argv 5 end] { dict set opts $k $v }
    ::tst::ng::check_corner $corner
    lassign [::tst::dut::parse $dut] n l
    set src [dict get $opts -source]
    set nbits [::tst::bench::nbits [dict get $opts -form]]
    # simulator settings for experiments (bench/lib/benches.tcl holds the defaults)
    if {[dict exists $opts -tmax]} { set ::tst::bench::tmax [dict get $opts -tmax] }
    if {[dict exists $opts -tmax_startup]} { set ::tst::bench::tmax_startup [dict get $opts -tmax_startup] }
    if {[dict exists $opts -simopts]} { lappend ::tst::bench::options {*}[dict get $opts -simopts] }
    if {[dict exists $opts -rshunt]} { ::tst::bench::rshunt [dict get $opts -rshunt] }
    set tag ${corner}_${temp}_$vdd
    if {[dict exists $opts -seed]} { append tag _seed[dict get $opts -seed] }
    set rundir [file join $::tst::ng::root build sim $src $dut $bench $tag]
    if {[dict exists $opts -rundir]} { set rundir [file normalize [dict get $opts -rundir]] }
    file delete -force $rundir
    file mkdir $rundir
    if {[dict exists $opts -dutnet]} {
        set dutnet [file normalize [dict get $opts -dutnet]]
        if {![file exists $dutnet]} { error "no DUT netlist $dutnet" }
    } else {
        set dutnet [::tst::dut::netlist $dut $src]
    }
    if {$bench eq "stb"} { return [run_stb $rundir $dutnet $dut $l $corner $temp $vdd $src] }
    if {$bench ni {tran farend single pkg}} { error "unknown bench '$bench' (tran | farend | single | pkg | stb)" }
    # node names the start-up bench's state can hold (a copy in the run folder where the netlist
    # has Magic's '#' names; bench/lib/dut.tcl simnet)
    set dutnet [::tst::dut::simnet $dutnet $rundir]
    set vals [dict create PDK_ROOT [file dirname $kit] PDK [file tail $kit] corner $corner temperature $temp vdd $vdd \
        DUT_path $dutnet N 0 root $::tst::ng::root]
    set seed [expr {[dict exists $opts -seed] ? [dict get $opts -seed] : ""}]
    set res [dict create bench $bench dut $dut corner $corner temp $temp vdd $vdd source $src]
    set wall 0.0
    # the split benches: the start-up bench in <rundir>/startup writes the state the PRBS7 deck
    # starts from (bench/lib/benches.tcl); the single bench is one deck
    set su [::tst::bench::startup_of $bench]
    set decks [expr {$su eq "" ? [list [list $bench $rundir tb]] : [list [list $su [file join $rundir startup] su] [list $bench $rundir tb]]}]
    set state [file join $rundir startup state.ic]
    foreach d $decks {
        lassign $d kind dir fname
        file mkdir $dir
        set a [deck $kind $dir $fname $dut $l $nbits [dict merge $vals [dict create simpath $dir filename $fname state $state {*}[::tst::bench::statename $state]]] $seed]
        set wall [expr {$wall + [dict get $a wall]}]
        set part [expr {$kind in {startup startup_farend startup_pkg} ? "startup" : ($kind eq "single" ? "single" : "prbs")}]
        dict set res cpu $part [dict get $a cpu]
        dict set res iterations $part [dict get $a iterations]
        set analysed [dict get $a analysed]
        # the package bench's PRBS7 deck solves the package's nodes (::tst::bench::pkg_state)
        if {$kind eq "startup_pkg"} { ::tst::bench::pkg_state $state }
        if {$kind in {startup startup_farend startup_pkg}} {
            # CM settling: a figure of the transient bench and of the package bench (the far-end bench judges none)
            if {$bench in {tran pkg}} { for {set i 0} {$i < $l} {incr i} { dict set res lane$i settle [dict get $analysed lane$i settle] } }
            continue
        }
        dict for {k v} $analysed {
            if {[string match lane* $k]} { dict set res $k [dict merge [expr {[dict exists $res $k] ? [dict get $res $k] : {}}] $v] } else { dict set res $k $v }
        }
    }
    dict set res wall $wall
    for {set i 0} {$i < $l} {incr i} {
        set a [dict get $res lane$i]
        puts "RESULT bench=$bench dut=$dut corner=$corner temp=$temp vdd=$vdd lane=$i [join [lmap {k v} $a {format %s=%.6g $k $v}]]"
    }
    if {$bench eq "pkg"} {
        # the die supply's bounce over the measured window (bench/lib/analyse.tcl run_pkg)
        puts "SUPPLY bench=$bench dut=$dut corner=$corner temp=$temp vdd=$vdd [join [lmap k [::tst::an::pkg_figures] {format %s=%.6g $k [dict get $res $k]}]]"
    }
    puts "CPU bench=$bench dut=$dut corner=$corner temp=$temp vdd=$vdd [join [lmap {k v} [dict get $res cpu] {format %s=%.1fs $k $v}]] iterations [join [lmap {k v} [dict get $res iterations] {format %s=%s $k $v}]]"
    set fh [open [file join $rundir results.tcl] w]; puts $fh [list set result $res]; close $fh
    puts "wall ${wall}s $rundir"
}

# One deck of a transient bench in folder dir: the xschem testbench of kind (bench/lib/benches.tcl)
# with the CACE placeholders filled (vals), netlisted, the seed appended (MC), run; returns dict
# analysed (the in-deck analysis, bench/analyse.tcl) wall cpu iterations.
proc ::tst::run::deck {kind dir fname dut l nbits vals seed} {
    set symfile [file join $::tst::ng::root xschem $dut.sym]
    set tpl [::tst::bench::template $kind $dut $l $nbits $symfile]
    set sch [file join $dir ${fname}_$kind.sch]
    set fh [open $sch w]; puts $fh [subst_cace $tpl $vals]; close $fh
    set net [netlist_bench $dir $sch $dut]
    if {$seed ne ""} {
        # mismatch Monte Carlo: one fixed seed per run makes every run repeatable (both decks of a
        # split bench: the same seed gives the same devices)
        set fh [open $net a]; puts $fh ".option seed=$seed"; close $fh
    }
    set t0 [::tcl::clock::milliseconds]
    ngspice $dir $net
    set wall [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    # the deck's control block ran bench/analyse.tcl (the analysis CACE runs as well)
    set base [file join $dir ${fname}_0]
    if {![file exists $base.res.tcl]} {
        set why [expr {[file exists $base.err] ? [string trim [slurp $base.err]] : "see [file join $dir ngspice.log]"}]
        error "no analysis of the $kind run in $dir: $why"
    }
    source $base.res.tcl
    lassign [::tst::an::deck_cost $base [file join $dir ngspice.log]] cpu it
    return [dict create analysed $analysed wall $wall cpu $cpu iterations $it]
}

if {[info script] eq $::argv0} {
    source [file join $here .. spec spec.tcl]
    if {[catch {::tst::run::main $argv} err]} {
        puts stderr "bench error: $err"
        exit 1
    }
}
