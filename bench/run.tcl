#!/usr/bin/env tclsh
# Plain-ngspice path of the benches: substitute the CACE placeholders of an xschem
# testbench template, netlist it with xschem, run ngspice, analyse, write results.
#   tclsh bench/run.tcl BENCH DUT CORNER TEMP VDD ?-source schematic|rcx? ?-form short|long?
#       ?-dutnet PATH? ?-rundir DIR? ?-tmax T? ?-simopts {k=v ..}?
#   -dutnet: simulate this DUT netlist instead of the one of -source (e.g. a faulted copy);
#   -rundir: run folder instead of build/sim/<source>/<dut>/<bench>/<tag> (parallel runs).
# Prints RESULT lines and writes results.tcl (a dict) in the run folder.
set here [file dirname [file normalize [info script]]]
source [file join $here .. compiler lib sizing.tcl]
source [file join $here .. compiler lib schgen.tcl]
source [file join $here lib benches.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib dut.tcl]

namespace eval ::tst::run {}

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
    ::tst::ng::spiceinit $rundir
    set log [file join $rundir ngspice.log]
    if {[catch {exec sh -c "cd [list $rundir] && ngspice -b [list [file tail $deck]] >ngspice.log 2>&1"} err]} {
        error "ngspice failed in $rundir: $err"
    }
    return $log
}

# Analyse the tran bench waveform of one lane: returns a dict of figures.
# Eye and bit-centre levels of one lane after settling: {t0 vd eye levels}.
proc ::tst::run::eye_levels {t vp vn nbits} {
    set ui $::tst::bench::ui
    set t0 [expr {ceil($::tst::bench::tsettle/$ui)*$ui}]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set e [::tst::wave::eye $t $vd $t0 $ui $nbits]
    # bit centres sit half a UI after the measured crossing phase
    set tc [expr {$t0 + [dict get $e crossing_offset]}]
    set lv [::tst::wave::vod_levels $t $vp $vn $tc $ui [expr {$nbits-1}]]
    return [list $t0 $vd $e $lv]
}

proc ::tst::run::analyse_tran {t vp vn nbits} {
    set ui $::tst::bench::ui
    lassign [eye_levels $t $vp $vn $nbits] t0 vd e lv
    set cm [::tst::wave::vcm $t $vp $vn $t0 [expr {$t0 + $nbits*$ui}]]
    set ed [::tst::wave::edges $t $vd $t0]
    set dcd [::tst::wave::dcd $t $vd $t0 $ui 0]
    set st [cm_settle $t $vp $vn [dict get $cm mean] $t0]
    return [dict create vod [dict get $lv vod] vod_min [dict get $lv vod_min] \
        vcm [dict get $cm mean] vcm_pp [dict get $cm pp] \
        eye_h [dict get $e height] eye_w [dict get $e width] jitter [dict get $e jitter_pp] \
        trise [dict get $ed rise_max] tfall [dict get $ed fall_max] dcd $dcd settle $st]
}

# CM start-up settling: CM averaged over one CMFB clock period, first time after which
# it stays within tol of its final value (tol from the spec table's CM band resolution).
proc ::tst::run::cm_settle {t vp vn final tend} {
    set per [expr {1.0/$::tst::bench::fclk}]
    set step [expr {$per/4}]
    set ts {}; set vs {}
    for {set x $per} {$x <= $tend} {set x [expr {$x + $step}]} {
        lappend ts $x
        lappend vs [dict get [::tst::wave::vcm $t $vp $vn [expr {$x-$per}] $x] mean]
    }
    set t1 [lindex $ts 0]
    set s [::tst::wave::settle $ts $vs $final [::tst::spec::settle_tol] $t1]
    if {$s < 0} { return -1 }
    return [expr {$s + $t1}]
}

proc ::tst::run::analyse_farend {t vp vn nbits} {
    lassign [eye_levels $t $vp $vn $nbits] t0 vd e lv
    return [dict create vod_far [dict get $lv vod] eye_h_far [dict get $e height]]
}

# Extra .option cards of a netlist source. The R-C view's SC-CMFB cap nodes (T3/B3/T4/B4)
# connect only to switch source/drains and MIM plates: with both switches of a node off,
# ngspice's DC operating point is singular (gmin and source stepping fail, "Transient op
# failed, timestep too small"). 1e12 ohm to ground at each node (1.8 pA) defines them; over a
# 50 ns hold phase on 0.2 pF that moves a node by < 1 uV.
proc ::tst::run::view_options {src} {
    expr {$src eq "rcx" ? {rshunt=1e12} : {}}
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
    # ngspice's OpenMP thread count is written into each deck's .spiceinit (::tst::ng::spiceinit:
    # 1 unless a sweep with spare cores sets TST_NG_THREADS); OMP_NUM_THREADS does not set it
    lassign $argv bench dut corner temp vdd
    set opts [dict create -source schematic -form short]
    foreach {k v} [lrange $argv 5 end] { dict set opts $k $v }
    ::tst::ng::check_corner $corner
    lassign [::tst::dut::parse $dut] n l
    set src [dict get $opts -source]
    set nbits [expr {[dict get $opts -form] eq "long" ? $::tst::bench::nbits_long : $::tst::bench::nbits_short}]
    # simulator settings for experiments (bench/lib/benches.tcl holds the defaults)
    if {[dict exists $opts -tmax]} { set ::tst::bench::tmax [dict get $opts -tmax] }
    if {[dict exists $opts -simopts]} { lappend ::tst::bench::options {*}[dict get $opts -simopts] }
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
    set vals [dict create PDK_ROOT $::env(PDK_ROOT) PDK sky130A corner $corner temperature $temp vdd $vdd \
        DUT_path $dutnet simpath $rundir filename tb N 0]
    set sch [file join $rundir tb_$bench.sch]
    set fh [open $sch w]; puts $fh [subst_cace $tpl $vals]; close $fh
    set net [netlist_bench $rundir $sch $dut]
    foreach o [view_options $src] { set fh [open $net a]; puts $fh ".option $o"; close $fh }
    if {[dict exists $opts -seed]} {
        # mismatch Monte Carlo: one fixed seed per run makes every run repeatable
        set fh [open $net a]; puts $fh ".option seed=[dict get $opts -seed]"; close $fh
    }
    set t0 [::tcl::clock::milliseconds]
    ngspice $rundir $net
    set wall [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    set w [::tst::wave::read [file join $rundir tb_0.wave] -format plain]
    set res [dict create bench $bench dut $dut corner $corner temp $temp vdd $vdd source $src wall $wall]
    if {$bench eq "tran"} {
        set fh [open [file join $rundir tb_0.data]]; dict set res idd [string trim [read $fh]]; close $fh
    }
    for {set i 0} {$i < $l} {incr i} {
        set vp [lindex [dict get $w cols] [expr {2*$i}]]
        set vn [lindex [dict get $w cols] [expr {2*$i+1}]]
        set a [analyse_$bench [dict get $w t] $vp $vn $nbits]
        if {[dict exists $a vcm]} { dict set a vocm_err [expr {[dict get $a vcm] - $vdd/2.0}] }
        if {[dict exists $res idd]} { dict set a idd_lane [expr {[dict get $res idd]/$l}] }
        dict set res lane$i $a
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
