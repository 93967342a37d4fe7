# test_tian.tcl - known-answer check of the Tian probe formula in bench/lib/stb.tcl:
# tests/cases/tian_rc.sp is run by ngspice and its raw probe vectors go through
# ::tst::stb::read_ac / bode / margins (run: tclsh tests/unit/test_tian.tcl).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root compiler lib ngspice.tcl]
source [file join $root bench lib stb.tcl]
set tmp [file join $root build test_tian]
file mkdir $tmp
set ::npass 0; set ::nfail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::npass } else { puts "FAIL $name: $detail"; incr ::nfail }
}
proc near {name got want tol} {
    check $name [expr {abs($got - $want) <= $tol}] "got $got want $want tol $tol"
}
proc fails {name script} {
    check $name [catch {uplevel 1 $script} msg] "no error, returned $msg"
}

# Analytic loop of the case deck: T(s) = T0/(1 + s*tau), T0 = 100*10k/11k, tau = 1k*10k/11k*1n.
set T0 [expr {100*10e3/11e3}]
set tau [expr {1e3*10e3/11e3*1e-9}]
set pi [expr {acos(-1)}]
proc ph_true {f} { expr {-atan(2*$::pi*$f*$::tau)*180/$::pi} }
proc mag_true {f} { expr {$::T0/hypot(1, 2*$::pi*$f*$::tau)} }

set data [file join $tmp tian_rc.data]
file delete -force $data
# its own run folder and .spiceinit (one ngspice thread), like every ngspice run of the project
::tst::ng::batch $tmp [file join $root tests cases tian_rc.sp] ngspice.log
check ngspice_wrote_data [file exists $data] "no $data (see $tmp/ngspice.log)"
set fh [open [file join $tmp .spiceinit]]; set si [read $fh]; close $fh
check spiceinit_one_thread [regexp -line {^set num_threads=1$} $si] "$tmp/.spiceinit:\n$si"
if {[file exists $data]} {
    set a [::tst::stb::read_ac $data]
    set f [dict get $a f]
    lassign [::tst::stb::bode [dict get $a T]] db ph
    # DC point: f = 1 Hz is 1e-5 of the pole, so |T| = T0 to 1e-10
    lassign [lindex [dict get $a T] 0] re im
    near dc_mag_0.1pct [expr {hypot($re, $im)}] $T0 [expr {1e-3*$T0}]
    check dc_positive [expr {$re > 0}] "Re T(1 Hz) = $re: negative feedback must give positive T"
    set i -1
    foreach x $f { if {abs($x/1e6 - 1) < 1e-6} { set i [lsearch -exact $f $x]; break } }
    check has_1MHz [expr {$i >= 0}] "1 MHz not on the sweep"
    if {$i >= 0} {
        near phase_1MHz_0.5deg [lindex $ph $i] [ph_true 1e6] 0.5
        near mag_1MHz_0.1pct [expr {10**([lindex $db $i]/20.0)}] [mag_true 1e6] [expr {1e-3*[mag_true 1e6]}]
    }
    # unity gain of a single pole: f = sqrt(T0^2-1)/(2 pi tau), phase there -atan(sqrt(T0^2-1))
    set m [::tst::stb::margins $f $db $ph]
    set fu [expr {sqrt($T0*$T0 - 1)/(2*$pi*$tau)}]
    near ugf_1pct [dict get $m ugf_hz] $fu [expr {0.01*$fu}]
    near pm_0.5deg [dict get $m pm_deg] [expr {180 + [ph_true $fu]}] 0.5
    near gain_db [dict get $m gain_db] [expr {20*log10($T0)}] 0.01
}

# Failure paths: a loop below unity gain and a file without data are errors, not numbers.
fails margins_no_crossing {::tst::stb::margins {1 10 100} {-1 -2 -3} {0 0 0} {1 100}}
fails margins_never_below_1 {::tst::stb::margins {1 10 100} {20 20 20} {0 0 0} {1 100}}
set empty [file join $tmp empty.data]
set fh [open $empty w]; puts $fh "# nothing"; close $fh
fails read_ac_empty {::tst::stb::read_ac $empty}
fails read_ac_missing {::tst::stb::read_ac [file join $tmp nope.data]}

puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail > 0}]
