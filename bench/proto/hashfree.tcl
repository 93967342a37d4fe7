#!/usr/bin/env tclsh
# Copy of an R-C view (build/views/DUT: DUT.rcx.spice + rcx/*.spice) with '#' in node names
# replaced by '_h': ngspice's `wrnodev` leaves out every node whose name holds '#' (it takes them
# for device-internal nodes), and Magic names the unlabelled nets of the R-C view `a_1500_6474#`,
# `m1_978_7301#` (among them the SC-CMFB capacitor plates).
#   tclsh bench/proto/hashfree.tcl DUT OUTDIR     -> OUTDIR/DUT.rcx.spice
lassign $argv dut out
set root [file normalize [file join [file dirname [info script]] .. ..]]
set src [file join $root build views $dut]
file mkdir [file join $out rcx]
foreach f [concat [list $dut.rcx.spice] [lmap p [glob -directory [file join $src rcx] *.spice] {file join rcx [file tail $p]}]] {
    set fh [open [file join $src $f]]; set lines [split [read $fh] \n]; close $fh
    set lines [lmap ln $lines {expr {[string index $ln 0] eq "*" ? $ln : [string map {# _h} $ln]}}]
    set fh [open [file join $out $f] w]; puts -nonewline $fh [join $lines \n]; close $fh
}
puts [file join $out $dut.rcx.spice]
