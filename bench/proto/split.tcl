#!/usr/bin/env tclsh
# Prototype of the start-up / PRBS7 bench split (issue 16). Not a bench of the project: it
# writes ngspice decks next to today's tran bench (bench/lib/benches.tcl, same stimulus, load,
# options and step) and runs one in its own folder under build/proto/.
#   tclsh bench/proto/split.tcl KIND DUT CORNER TEMP VDD -rundir DIR ?-source schematic|rcx?
#        ?-tr T? ?-tstop T? ?-tmax T? ?-ic FILE? ?-nbits N? ?-probes {node ..}? ?-icmode uic|op?
#        ?-dump T? ?-supattern P? ?-options OPTS? ?-snap DIR? ?-dutnet FILE?
#   KIND cont     today's tran bench (power-up, start-up, PRBS7 to tsettle+(nbits+2) UI), more
#                 vectors saved; with -tr also the node voltages at t = tr (wrnodev, tr.ic)
#        startup  power-up + start-up to -tr only (CM vectors saved), node voltages at the end
#                 (wrnodev, tr.ic); -tmax sets the largest internal step
#        restore  the same stimulus shifted by -tr (the run's t=0 is t=tr of the start-up run),
#                 VDD on from t=0, node voltages from -ic (.ic lines), to the absolute time -tstop
#                 (default: the long form's end); -icmode op (default): ngspice's operating point
#                 holds the .ic nodes and solves the rest; uic: `tran .. uic`; -dump T: the node
#                 voltages at the absolute time T as well (dump.ic)
#        (cont, startup: -supattern "square N": N UI high, N UI low instead of PRBS7)
#        snap     startup with a snapshot (snsave) at -tr instead of wrnodev; snrest: snload + resume
# Writes DIR/deck.spice, DIR/out.wave (wrdata: time, v(txp*) v(txn*) i(vdd), probes), DIR/cpu.txt.
set protodir [file dirname [file normalize [info script]]]
source [file join $protodir .. run.tcl]
source [file join $protodir .. .. spec spec.tcl]
namespace eval ::proto {}

proc ::proto::slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc ::proto::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Internal nodes watched for the restore glitch (VB of lane 0, VPON, the SC-CMFB plates).
proc ::proto::probes {src} {
    switch -- $src {
        schematic { return {x1.xl0.vb x1.vpon x1.xl0.xcm.t3 x1.xl0.xcm.b3 x1.xl0.xcm.t4 x1.xl0.xcm.b4} }
        rcx       { return {x1.xxl0.xs3/vb x1.xb/vpon} }
    }
}

# The DUT instance line: ports in the order of the DUT's .subckt line.
proc ::proto::xline {dut dutnet} {
    foreach ln [split [slurp $dutnet] \n] {
        if {[string match -nocase ".subckt $dut *" $ln]} {
            set ports [lrange $ln 2 end]
            return "x1 [join [lmap p $ports {::tst::bench::port_net $p}]] $dut"
        }
    }
    error "no .subckt $dut in $dutnet"
}

# PWL points {t v ..} of a PWL(...) string.
proc ::proto::pwl_points {s} {
    regexp {PWL\(([^)]*)\)} $s -> body
    return $body
}
# Value of a PWL point list at time t.
proc ::proto::pwl_at {pts t} {
    set tp ""; set vp ""
    foreach {a v} $pts {
        if {$a >= $t} {
            if {$tp eq "" || $a == $tp} { return $v }
            return [expr {$vp + ($v - $vp) * ($t - $tp) / ($a - $tp)}]
        }
        set tp $a; set vp $v
    }
    return $vp
}
# The PWL shifted by -tr: points after tr, the value at tr as the first point.
proc ::proto::pwl_shift {pts tr} {
    set out [list 0 [pwl_at $pts $tr]]
    foreach {a v} $pts {
        if {$a > $tr} { lappend out [expr {$a - $tr}] $v }
    }
    return "PWL([join [lmap x $out {format %.15g $x}] { }])"
}
# PWL points of today's CMFB clock (PULSE(0 vdd 0 200p 200p per/2-200p per)) over [0, tend].
proc ::proto::clock_points {vdd tend} {
    set per [expr {1.0/$::tst::bench::fclk}]
    set tr 200e-12
    set pw [expr {$per/2 - $tr}]
    set pts [list 0 0]
    for {set k 0} {$k*$per <= $tend + $per} {incr k} {
        set t0 [expr {$k*$per}]
        lappend pts [expr {$t0 + $tr}] $vdd [expr {$t0 + $tr + $pw}] $vdd [expr {$t0 + 2*$tr + $pw}] 0 [expr {$t0 + $per}] 0
    }
    return $pts
}

# Start-up data pattern instead of PRBS7 (startup kind, -supattern): "prbs" (today), "square N"
# (N UI high, N UI low: a DC-balanced pattern with 1/N of the edges of a 1010 pattern).
proc ::proto::supattern {L pat vdd} {
    if {$pat eq "prbs"} { return $L }
    lassign $pat kind n
    if {$kind ne "square"} { error "unknown start-up pattern $pat" }
    set ui $::tst::bench::ui; set trd $::tst::bench::tr_data
    set h [expr {$n*$ui}]
    set td [expr {$::tst::bench::tdata - $trd/2}]
    lmap x $L {
        if {[regexp {^(Vd\d+) (d\d+x) 0 PWL} $x -> name np]} {
            format "%s %s 0 PULSE(0 1.8 %g %g %g %g %g)" $name $np $td $trd $trd [expr {$h - $trd}] [expr {2*$h}]
        } else { set x }
    }
}
# Stimulus lines: today's (bench/lib/benches.tcl) or, with tr > 0, shifted so t=0 is t=tr.
proc ::proto::stimulus {l nbits vdd tr tend} {
    set L [::tst::bench::stimulus $l $nbits]
    set L [lmap x $L {string map [list "CACE\\{vdd\\}" $vdd] $x}]
    if {$tr == 0} { return $L }
    set out [list "Vdd vdd 0 $vdd"]
    lappend out "Vck ckcm 0 [pwl_shift [clock_points $vdd $tend] $tr]"
    foreach x $L {
        if {[regexp {^Vd\d+ d\d+x 0 PWL} $x]} {
            lassign $x name np nn
            lappend out "$name $np $nn [pwl_shift [pwl_points $x] $tr]"
        } elseif {[string match "Ed*" $x]} {
            lappend out $x
        }
    }
    return $out
}

proc ::proto::deck {kind dut corner temp vdd opts} {
    set src [dict get $opts -source]
    lassign [::tst::dut::parse $dut] n l
    set nbits [dict get $opts -nbits]
    set ui $::tst::bench::ui
    set tend [expr {$::tst::bench::tsettle + ($nbits+2)*$ui}]
    if {[dict exists $opts -tstop]} { set tend [dict get $opts -tstop] }
    set tr [dict get $opts -tr]
    set rundir [dict get $opts -rundir]
    # -dutnet: another netlist of the DUT (e.g. bench/proto/hashfree.tcl's copy of the R-C view)
    set dutnet [expr {[dict exists $opts -dutnet] ? [file normalize [dict get $opts -dutnet]] : [::tst::dut::netlist $dut $src]}]
    set probes [dict get $opts -probes]
    if {$probes eq "default"} { set probes [probes $src] }
    set L [list "* proto $kind $dut $corner $temp $vdd $src tr=$tr" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".include $dutnet" ".temp $temp" ".option [join $::tst::bench::options]" [xline $dut $dutnet]]
    set vecs [list]
    for {set i 0} {$i < $l} {incr i} { lappend vecs v(txp$i) v(txn$i) }
    lappend L {*}[::tst::bench::pads $l]
    set tmax [dict get $opts -tmax]
    set tstep $::tst::bench::tstep
    switch -- $kind {
        cont - startup - snap {
            lappend L {*}[supattern [stimulus $l $nbits $vdd 0 $tend] [dict get $opts -supattern] $vdd]
            if {$kind in {cont snap}} {
                set save [concat $vecs i(vdd) [lmap p $probes {format v(%s) $p}]]
                set tstop $tend
            } else {
                set save $vecs
                set tstop $tr
            }
            if {$kind eq "snap"} { set tstop $tend }
            if {$kind ne "startup" && $tr > 0} {
                # a corner at tr makes the transient land on t = tr exactly
                lappend L [format "Vbrk brk 0 PWL(0 0 %.15g 0 %.15g 1)" $tr [expr {$tr + 1e-12}]] "Rbrk brk 0 1k"
            }
            lappend L ".save [join $save]" ".control" "set wr_singlescale" "set wr_vecnames"
            if {$kind ne "startup" && $tr > 0} { lappend L [format "stop when time > %.15g" [expr {$tr - 1e-15}]] }
            lappend L [format "tran %g %.15g 0 %g" $tstep $tstop $tmax]
            if {$kind eq "cont" && $tr > 0} {
                lappend L "wrnodev tr.ic" "delete all" "resume"
            }
            if {$kind eq "snap"} { lappend L "snsave tr.snap" }
            if {$kind eq "startup"} { lappend L "wrnodev tr.ic" }
            lappend L "rusage all" "wrdata out.wave [join $save]" ".endc" ".end"
        }
        snrest {
            # snload the snapshot of a snap run (its circ.spice, tr.snap) and resume to its tstop
            set sd [file normalize [dict get $opts -snap]]
            set save [lrange [lsearch -inline [split [slurp [file join $sd circ.spice]] \n] .save*] 1 end]
            set L [list "* proto snrest from $sd" ".control" "set wr_singlescale" "set wr_vecnames" "remcirc" \
                "snload [file join $sd circ.spice] [file join $sd tr.snap]" "resume" "rusage all" \
                "wrdata out.wave [join $save]" ".endc" ".end"]
        }
        restore {
            lappend L {*}[stimulus $l $nbits $vdd $tr $tend]
            set ic [file normalize [dict get $opts -ic]]
            set icl [lmap x [split [slurp $ic] \n] {if {![string match .ic* $x]} continue; set x}]
            # every node, the sources' too: with uic a node without .ic starts at 0 V (a 0 -> VDD step
            # of VDD at t = 0 coupled through the gate capacitances: -4.8 A, VPON +1.5 V, measured)
            set icl [lmap x $icl {if {[regexp {v\(brk\)} $x]} continue; set x}]
            lappend L {*}$icl
            # -dump T: also the node voltages at the absolute time T (dump.ic), to restore from there
            set dump [expr {[dict exists $opts -dump] ? [dict get $opts -dump] - $tr : 0}]
            if {$dump > 0} { lappend L [format "Vbrk brk 0 PWL(0 0 %.15g 0 %.15g 1)" $dump [expr {$dump + 1e-12}]] "Rbrk brk 0 1k" }
            set save [concat $vecs i(vdd) [lmap p $probes {format v(%s) $p}]]
            lappend L ".save [join $save]" ".control" "set wr_singlescale" "set wr_vecnames"
            if {$dump > 0} { lappend L [format "stop when time > %.15g" [expr {$dump - 1e-15}]] }
            set uic [expr {[dict get $opts -icmode] eq "uic" ? " uic" : ""}]
            lappend L [format "tran %g %.15g 0 %g%s" $tstep [expr {$tend - $tr}] $tmax $uic]
            if {$dump > 0} { lappend L "wrnodev dump.ic" "delete all" "resume" }
            lappend L "rusage all" "wrdata out.wave [join $save]" ".endc" ".end"
        }
        default { error "unknown kind $kind" }
    }
    file mkdir $rundir
    if {$kind eq "snap"} {
        # the circuit alone (snload reads it again) and the deck that includes it
        set i [lsearch $L .control]
        spit [file join $rundir circ.spice] [join [concat [lrange $L 0 $i-1] .end] \n]\n
        set L [concat [list "* proto snap" ".include circ.spice"] [lrange $L $i end]]
    }
    spit [file join $rundir deck.spice] [join $L \n]\n
    return [file join $rundir deck.spice]
}

proc ::proto::main {argv} {
    lassign $argv kind dut corner temp vdd
    set opts [dict create -source schematic -nbits $::tst::bench::nbits_long -tr 0 \
        -tmax $::tst::bench::tmax -probes default -icmode op -supattern prbs]
    foreach {k v} [lrange $argv 5 end] { dict set opts $k $v }
    # -options: the .option card instead of the benches' (snsave/snload: sparse instead of klu)
    if {[dict exists $opts -options]} { set ::tst::bench::options [dict get $opts -options] }
    dict set opts -rundir [file normalize [dict get $opts -rundir]]
    set rundir [dict get $opts -rundir]
    file delete -force $rundir
    set deck [deck $kind $dut $corner $temp $vdd $opts]
    set t0 [::tcl::clock::milliseconds]
    # the project's runner (one thread, .spiceinit), timed by /usr/bin/time
    set cmd [::tst::ng::command $rundir [file tail $deck] ngspice.log]
    set rc [catch {exec /usr/bin/time -f "cpu_user %U cpu_sys %S wall %e maxrss_kb %M" -o [file join $rundir cpu.txt] {*}$cmd} err]
    set wall [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
    puts "$kind $dut $corner $temp $vdd [dict get $opts -source] rc=$rc wall=${wall}s [string trim [slurp [file join $rundir cpu.txt]]]"
    if {$rc} { puts stderr $err }
}

if {[info script] eq $::argv0} { ::proto::main $argv }
