#!/usr/bin/env tclsh
# TransmitSliceTiler compiler entry point.
#   tclsh compiler/tst.tcl oppoint            characterise, size, write spec/sizing.tcl + report
#   tclsh compiler/tst.tcl schematics         generate xschem leaf/lane/top schematics from the sizing
#   tclsh compiler/tst.tcl check-args N L     validate an instance request (and the kit)
#   tclsh compiler/tst.tcl check-kit          the kit: $PDK_ROOT/$PDK (PDK default sky130A)
# A missing kit (PDK=nokit, PDK_ROOT unset or a missing folder) or a bad request: one
# `tst: error:` line, exit 2, before anything is written.
set here [file dirname [file normalize [info script]]]
source [file join $here lib sizing.tcl]

namespace eval ::tst::cli {}

proc ::tst::cli::die {msg} {
    puts stderr "tst: error: $msg"
    exit 2
}

# Validate SLICES/LANES; one clear line and non-zero exit on bad input.
# The ranges are ::tst::op::limits (the shared bias is sized for the largest instance).
proc ::tst::cli::check_args {n l} {
    lassign [::tst::op::limit slices] n0 n1
    lassign [::tst::op::limit lanes] l0 l1
    if {![string is integer -strict $n]} { die "SLICES must be an integer $n0..$n1, got '$n'" }
    if {![string is integer -strict $l]} { die "LANES must be an integer $l0..$l1, got '$l'" }
    if {$n < $n0 || $n > $n1} { die "SLICES=$n out of range $n0..$n1" }
    if {$l < $l0 || $l > $l1} { die "LANES=$l out of range $l0..$l1" }
    check_kit
}
proc ::tst::cli::check_kit {} {
    if {[catch {::tst::ng::modellib} err]} { die $err }
}

proc ::tst::cli::oppoint {} {
    set b [file join $::tst::ng::root build char]
    lassign [::tst::size::compute $b] sz rep rows nmax
    ::tst::size::write $sz $::tst::size::file
    set rfile [file join $::tst::ng::root build reports oppoint.txt]
    file mkdir [file dirname $rfile]
    set fh [open $rfile w]
    puts $fh $rep
    puts $fh "\nHeadroom vs slices per lane (VDD 1.8 V, tt 27 C; Vov = VDD - Von - |Vtp|, |Vtp| = [format %.3f [dict get $sz est.vtp_tt]] V):"
    puts $fh "  N   VOD(mV)  Vhigh   Vlow   Vsd_on  Vov_p   ok"
    foreach r $rows {
        lassign $r n vod vhi vlo vsd vov ok
        puts $fh [format "  %-3d %7.0f  %5.3f  %5.3f  %5.3f  %5.3f   %s" $n [expr {$vod*1e3}] $vhi $vlo $vsd $vov [expr {$ok ? "yes" : "NO (headroom)"}]]
    }
    puts $fh "  swing scales with N up to N=$nmax; above that the on-side PMOS or the tail leaves saturation."
    close $fh
    set fh [open $rfile r]; puts [read $fh]; close $fh
    puts "wrote $::tst::size::file"
}

if {[info script] eq $::argv0} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        oppoint { ::tst::cli::check_kit; ::tst::cli::oppoint }
        check-args { ::tst::cli::check_args [lindex $argv 1] [lindex $argv 2] }
        check-kit { ::tst::cli::check_kit }
        schematics {
            set req [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {4 1}}]
            if {[llength $req] % 2} { ::tst::cli::die "schematics takes SLICES LANES pairs, got '$req'" }
            foreach {n l} $req { ::tst::cli::check_args $n $l }
            source [file join $here lib schgen.tcl]
            source [file join $here cells cells.tcl]
            ::tst::cells::generate_all {*}[lrange $argv 1 end]
        }
        default { ::tst::cli::die "unknown command '$cmd' (oppoint | schematics | check-args | check-kit)" }
    }
}
