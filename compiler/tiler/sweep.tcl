#!/usr/bin/env tclsh
# Long-form tiler sweep: every N in {2 3 4 8 16} x L in {1 2 4}: tile + views, DRC (Magic +
# KLayout), LVS (LVS view and R-C view with parasitics stripped), structure check; then the
# view library, the 50 KB view test and the Verilog test. Prints one line per instance with times.
#   tclsh compiler/tiler/sweep.tcl ?-n {2 3 4 8 16}? ?-l {1 2 4}? ?-j 4?
# Logs: build/sweep/<cell>.log. Exit 1 if any instance fails a step.
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set ns {2 3 4 8 16}; set ls {1 2 4}; set jobs 4
foreach {k v} $argv { switch -- $k { -n { set ns $v } -l { set ls $v } -j { set jobs $v } default { puts stderr "sweep: unknown option $k"; exit 2 } } }
file mkdir build/sweep
set t00 [clock milliseconds]
# schematic LVS netlists first (xschem, sequential: they share xschem/)
set todo {}
foreach n $ns { foreach l $ls {
    if {[catch {exec make -s netlist SLICES=$n LANES=$l >build/sweep/net_s${n}_l$l.log 2>@1}]} { puts "s${n}_l$l: make netlist failed (build/sweep/net_s${n}_l$l.log)" }
    lappend todo [list $n $l]
} }
puts "netlists: [format %.0f [expr {([clock milliseconds]-$t00)/1e3}]] s"
# one job = shell running the build and the structure check, output in the log
set running [dict create]; set results [dict create]
proc start {n l} {
    global running
    set c tst_tx_s${n}_l$l
    set cmd "tclsh compiler/tiler/build.tcl $n $l -steps 'tile drc lvs'; echo BUILDRC \$?; tclsh compiler/tiler/structure.tcl build/tile/$c/$c.mag $c; echo STRUCTRC \$?"
    set fh [open "|sh -c [list $cmd] 2>@1" r]
    fconfigure $fh -blocking 0
    dict set running $fh [list $c [clock milliseconds] ""]
    fileevent $fh readable [list rd $fh]
}
proc rd {fh} {
    global running results done
    set e [dict get $running $fh]
    append buf [read $fh]
    lset e 2 "[lindex $e 2]$buf"
    dict set running $fh $e
    if {[eof $fh]} {
        fconfigure $fh -blocking 1; catch {close $fh}
        lassign $e c t0 out
        set fo [open build/sweep/$c.log w]; puts -nonewline $fo $out; close $fo
        dict set results $c [list [expr {([clock milliseconds]-$t0)/1e3}] $out]
        dict unset running $fh
        set done 1
    }
}
while {[llength $todo] || [dict size $running]} {
    while {[llength $todo] && [dict size $running] < $jobs} { set todo [lassign $todo p]; start {*}$p }
    vwait done
}
set bad 0
puts [format "%-15s %7s %7s %7s %11s %11s %5s %5s %9s %6s" instance compile views drc_mag drc_klayout lvs lvsRC struct margin total]
foreach n $ns { foreach l $ls {
    set c tst_tx_s${n}_l$l
    lassign [dict get $results $c] tt out
    set tc -; set tv -; regexp {compile \S+: ([0-9.]+) s} $out -> tc
    set tv1 0; set tv2 0; regexp {extract/gds/lef \S+: ([0-9.]+) s} $out -> tv1; regexp {netlists/verilog/datasheet \S+: ([0-9.]+) s} $out -> tv2; set tv [format %.1f [expr {$tv1+$tv2}]]
    set dm -; set dmt -; regexp {magic drc \S+: (-?\d+)\s+\(([0-9.]+) s\)} $out -> dm dmt
    set dk -; set dkt -; regexp {klayout drc \S+: (-?\d+)\s+\(([0-9.]+) s\)} $out -> dk dkt
    set lv -; regexp {lvs \S+: (\S+)\s+\(} $out -> lv
    set lr -; regexp {R-C view \(parasitics stripped\): (\S+)} $out -> lr
    set st -; regexp {structure \S+: (PASS|FAIL)} $out -> st
    set wm -; regexp {worst margin ([0-9.]+)} $out -> wm
    set ok [expr {$dm eq "0" && $dk eq "0" && $lv eq "PASS" && $lr eq "PASS" && $st eq "PASS"}]
    if {!$ok} { incr bad }
    puts [format "%-15s %7s %7s %7s %11s %11s %5s %5s %9s %6.0f%s" $c $tc $tv "$dm/${dmt}s" "$dk/${dkt}s" $lv $lr $st $wm $tt [expr {$ok ? "" : "  FAIL (build/sweep/$c.log)"}]]
} }
puts "instances: [expr {[llength $ns]*[llength $ls]}], failing: $bad; wall [format %.0f [expr {([clock milliseconds]-$t00)/1e3}]] s (-j $jobs)"
foreach cmd {{compiler/tiler/viewlib.tcl} {tests/test_views.tcl} {tests/verilog/tb_gen.tcl}} {
    set t0 [clock milliseconds]
    if {[catch {exec tclsh {*}$cmd 2>@1} o]} { incr bad; puts "$cmd: FAIL\n$o" } else { puts "[lindex [split [string trim $o] \n] end] ([format %.1f [expr {([clock milliseconds]-$t0)/1e3}]] s)" }
}
exit [expr {$bad ? 1 : 0}]
