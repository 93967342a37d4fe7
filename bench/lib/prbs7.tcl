# prbs7.tcl - PRBS7 (x^7+x^6+1, ITU-T O.150) bit source and NRZ PWL builder.
#   tclsh bench/lib/prbs7.tcl write <dir>   -> writes <dir>/prbs7.txt
namespace eval ::tst::prbs {
    namespace export bits pwl write_cases
}

# n bits of PRBS7 from a 7-bit seed, skipping the first `phase` bits.
proc ::tst::prbs::bits {n {seed 0x7F} {phase 0}} {
    set s [expr {$seed & 0x7F}]
    if {$s == 0} { error "prbs7: seed must be non-zero (got $seed)" }
    if {$n < 0 || $phase < 0} { error "prbs7: n and phase must be >= 0" }
    set out {}
    for {set i 0} {$i < $n + $phase} {incr i} {
        # Fibonacci LFSR: feedback from taps 7 and 6
        set b [expr {(($s >> 6) ^ ($s >> 5)) & 1}]
        set s [expr {(($s << 1) | $b) & 0x7F}]
        if {$i >= $phase} { lappend out $b }
    }
    return $out
}

# NRZ PWL string; edge midpoints at t0+k*ui, points only around transitions.
# Points: one start point at t=0, two per transition, one end point at t0+n*ui.
proc ::tst::prbs::pwl {bits ui tr vlo vhi {t0 0}} {
    if {[llength $bits] == 0} { error "pwl: empty bit list" }
    if {$tr <= 0 || $tr >= $ui} { error "pwl: need 0 < tr < ui" }
    if {$t0 + $ui - $tr / 2.0 <= 0} { error "pwl: first edge starts before t=0" }
    set lvl [list $vlo $vhi]
    set prev [lindex $bits 0]
    set pts [list 0 [lindex $lvl $prev]]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        if {$b == $prev} continue
        set te [expr {$t0 + $k * $ui}]
        lappend pts [expr {$te - $tr / 2.0}] [lindex $lvl $prev] \
                    [expr {$te + $tr / 2.0}] [lindex $lvl $b]
        set prev $b
    }
    lappend pts [expr {$t0 + [llength $bits] * $ui}] [lindex $lvl $prev]
    return "PWL([join [lmap x $pts {format %.12g $x}] { }])"
}

# One full period (127 bits) as the reference case file.
proc ::tst::prbs::write_cases {dir} {
    file mkdir $dir
    set f [open [file join $dir prbs7.txt] w]
    puts $f "# PRBS7 x^7+x^6+1 seed 0x7F"
    foreach b [bits 127] { puts $f $b }
    close $f
    return [file join $dir prbs7.txt]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[lindex $::argv 0] eq "write" && [llength $::argv] == 2} {
        puts [::tst::prbs::write_cases [lindex $::argv 1]]
    } else {
        puts stderr "usage: tclsh prbs7.tcl write <dir>"
        exit 2
    }
}
