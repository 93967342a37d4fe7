#!/usr/bin/env tclsh
# Waveform analysis of one finished transient bench run, called by the bench's own control
# block (ngspice `shell`), so CACE and plain ngspice run the same analysis:
#   tclsh bench/analyse.tcl startup|single BASE LANES NBITS VDD
#   tclsh bench/analyse.tcl tran|farend BASE LANES NBITS VDD STATE   (PRBS7 decks: the state file they read)
#   tclsh bench/analyse.tcl pkg BASE LANES NBITS VDD STATE   (the package bench's PRBS7 deck: tran's
#       figures and the die supply's bounce, ::tst::an::run_pkg)
# reads BASE.wave (+ BASE.idd for tran), writes BASE.data (CACE columns) and BASE.res.tcl, and
# BASE.cpu: the CPU seconds of the ngspice process that ran the deck (::tst::ng::deck_cpu; only
# when an ngspice runs this analysis).
# On an error it writes BASE.err and exits 1 (no .data, so CACE reports a missing result).
set here [file dirname [file normalize [info script]]]
source [file join $here .. spec spec.tcl]
source [file join $here lib analyse.tcl]
source [file join $here .. compiler lib ngspice.tcl]
lassign $argv bench base l nbits vdd state
if {[catch {
    if {$bench in {tran farend pkg}} { ::tst::an::check_state $state }
    if {$bench eq "pkg"} { ::tst::an::run_pkg $base $l $nbits $vdd } else { ::tst::an::run $bench $base $l $nbits $vdd }
    if {![catch {::tst::ng::deck_cpu} cpu]} { set fh [open $base.cpu w]; puts $fh [format %.2f $cpu]; close $fh }
} err]} {
    set fh [open $base.err w]; puts $fh $err; close $fh
    puts stderr "analyse: $err"
    exit 1
}
