#!/usr/bin/env tclsh
# Plain-ngspice path of the benches: substitute the CACE placeholders of an xschem
# testbench template, netlist it with xschem, run ngspice, analyse, write results.
#   tclsh bench/run.tcl BENCH DUT CORNER TEMP VDD ?-source schematic|rcx? ?-form short|long?
#       ?-dutnet PATH? ?-rundir DIR? ?-tmax T? ?-simopts {k=v ..}? ?-rshunt R?
#   -rshunt: the decks' .option rshunt instead of bench/lib/benches.tcl's (tests/test_rshunt.tcl);
#   -dutnet: simulate this DUT netlist instead of the one of -source (e.g. a faulted copy);
#   -rundir: run folder instead of build/sim/<source>/<dut>/<bench>/<tag> (parallel runs).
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
    set nbits [expr {[dict get $opts -form] eq "long" ? $::tst::bench::nbits_long : $::tst::bench::nbits_short}]
    # simulator settings for experiments (bench/lib/benches.tcl holds the defaults)
    if {[dict exists $opts -tmax]} { set ::tst::bench::tmax [dict get $opts -tmax] }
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
    set symfile [file join $::tst::ng::root xschem $dut.sym]
    set tpl [::tst::bench::template $bench $dut $l $nbits $symfile]
    set vals [dict create PDK_ROOT [file dirname $kit] PDK [file tail $kit] corner $corner temperature $temp vdd $vdd \
        DUT_path $dutnet simpath $rundir filename tb N 0 root $::tst::ng::root]
    set sch [file join $rundir tb_$bench.sch]
    set fh [open $sch w]; puts $fh [subst_cace $tpl $vals]; close $fh
    set net [netlist_bench $rundir $sch $dut]
    if {[dict exists $opts -seed]} {
        # mismatch Monte Carlo: one fixed seed per run makes every run repeatable
        set fh [open $net a]; puts $fh ".option seed=[dict get $opts -seed]"; close $fh
    }
    set t0 [::tcl::clock::milliseconds]
    ngspice $rundir $net
    set wall [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    # the deck's control block ran bench/analyse.tcl (the analysis CACE runs as well)
    set base [file join $rundir tb_0]
    if {![file exists $base.res.tcl]} {
        set why [expr {[file exists $base.err] ? [string trim [slurp $base.err]] : "see [file join $rundir ngspice.log]"}]
        error "no analysis of the run in $rundir: $why"
    }
    source $base.res.tcl
    set res [dict create bench $bench dut $dut corner $corner temp $temp vdd $vdd source $src wall $wall]
    set res [dict merge $res $analysed]
    for {set i 0} {$i < $l} {incr i} {
        set a [dict get $res lane$i]
        puts "RESULT bench=$bench dut=$dut corner=$corner temp=$temp vdd=$vdd lane=$i [join [lmap {k v} $a {format %s=%.6g $k $v}]]"
    }
    set fh [open [file join $rundir results.tcl] w]; puts $fh [list set result $res]; close $fh
    puts "wall ${wall}s $rundir"
}

if {[info script] eq $::argv0} {
    source [file join $here .. spec spec.tcl]
    if {[catch {::tst::run::main $argv} err]} {
        puts stderr "bench error: $err"
        exit 1
    }
}
