#!/usr/bin/env tclsh
# Diagnostic copy of an R-C view with the VDD/VSS rail resistance removed (all rail sub-nodes
# VDD.* / VSS.* of every subckt merged into the port; resistors left between one node dropped),
# every capacitance and the signal-net resistance kept. It shows how much of the R-C view's
# simulation time goes to the rail meshes (86 % of the resistors of tst_tx_s4_l1) and what the
# signal-net parasitics alone do. Not a sign-off view: the rail IR drop is gone.
#   tclsh bench/signoff_idealrails.tcl DUT   -> build/signoff/idealrails/DUT/DUT.rcx.spice
# then: tclsh bench/run.tcl tran DUT tt 27 1.8 -source rcx -dutnet build/signoff/idealrails/DUT/DUT.rcx.spice -rundir DIR
set root [file dirname [file dirname [file normalize [info script]]]]
set dut [lindex $argv 0]
set src [file join $root build views $dut]
set dst [file join $root build signoff idealrails $dut]
if {![file exists [file join $src $dut.rcx.spice]]} { puts stderr "no R-C view of $dut"; exit 1 }
file delete -force $dst; file mkdir [file join $dst rcx]
set nr 0; set dropped 0
foreach f [concat [list [file join $src $dut.rcx.spice]] [glob [file join $src rcx *.spice]]] {
    set fh [open $f]; set t [read $fh]; close $fh
    # merge rail sub-nodes into the rail itself
    set t [regsub -all {(^|\s)(VDD|VSS)\.[A-Za-z0-9_]+(?=\s|$)} $t {\1\2}]
    set out {}
    foreach ln [split $t \n] {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s} $ln -> k a b]} {
            if {$k eq "R"} { incr nr }
            if {$a eq $b} { if {$k eq "R"} { incr dropped }; continue }
        }
        lappend out $ln
    }
    set rel [expr {[file tail [file dirname $f]] eq "rcx" ? [file join rcx [file tail $f]] : [file tail $f]}]
    set fh [open [file join $dst $rel] w]; puts -nonewline $fh [join $out \n]; close $fh
}
puts "$dut: $dropped of $nr resistors were rail-internal and dropped -> [file join $dst $dut.rcx.spice]"
