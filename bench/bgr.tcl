#!/usr/bin/env tclsh
# The bandgap reference tst_bgr on its own (plain ngspice decks; the cell's subckt from the
# schematic netlist of an instance, build/net/<dut>.spice), against the hand analysis of
# compiler/lib/oppoint.tcl (est.vx, est.bgr_vbg in spec/sizing.tcl):
#   tclsh bench/bgr.tcl ?-dut tst_tx_s4_l1? ?-form long|short|ci? ?-runs 30? ?-seed 1?
#       ?-startup 1? ?-out build/reports/bgr? ?-rundir build/bgr?
# 1. DC: VX and the supply current at every condition of the form (spec/spec.tcl); the spread in %
#    of the hand figure, the temperature coefficient (ppm/C over the spec's temperatures, per corner
#    and supply: (max - min) / (mean x span)), the line regulation (mV/V from the lowest to the
#    highest supply, per corner and temperature).
# 2. Start-up (-startup 1): VDD ramped 0 -> VDD in ::tst::bench::tramp (the TX benches' ramp) and in
#    1 us at every condition of the form's short subset ({short} for long/short, the ci form for ci):
#    the time from t = 0 to VX within 1 % of its value at the end of the window (5 us) for good, and
#    that value against the DC operating point (the zero-current state would read ~0 V).
# 3. Mismatch MC (-runs N > 0): N fixed seeds at tt 27 C nominal VDD and at the ci form's least-swing
#    condition (::tst::spec::mc_conditions ci when it exists, else none): mean, sigma, min, max of VX.
# Writes OUT/tst_bgr_<form>.md and .tcl (results dict); prints "BGR key value" lines. Exit 1 when a
# run fails or prints no figure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root compiler lib sizing.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib dut.tcl]

namespace eval ::tst::bgr {}
proc ::tst::bgr::stats {vs} {
    set n [llength $vs]
    set m [expr {[::tcl::mathop::+ 0.0 {*}$vs] / $n}]
    set s 0.0; foreach v $vs { set s [expr {$s + ($v - $m)**2}] }
    list $n $m [expr {$n > 1 ? sqrt($s / ($n - 1)) : 0.0}] [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs]
}
# deck text: the cell at a condition; body: the source of VDD and the analysis lines
proc ::tst::bgr::deck {net corner temp extra vddsrc control} {
    join [list "* tst_bgr bench (bench/bgr.tcl)" [::tst::ng::libline $corner] {*}$extra ".include $net" ".temp $temp" \
        ".option klu" $vddsrc "X1 vdd 0 vx tst_bgr" ".control" {*}$control ".endc" ".end"] \n
}
proc ::tst::bgr::write {dir txt} { file mkdir $dir; set fh [open [file join $dir bgr.sp] w]; puts $fh $txt; close $fh; return [file join $dir bgr.sp] }

proc ::tst::bgr::main {argv} {
    global root
    set o [dict create -dut tst_tx_s4_l1 -form long -runs 0 -seed 1 -startup 1 \
        -out [file join $root build reports bgr] -rundir [file join $root build bgr]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "bgr: error: unknown option $k"; exit 2 }
        dict set o $k $v
    }
    set form [dict get $o -form]
    if {[catch {::tst::spec::conditions $form} conds] || $form ni {long short ci}} {
        puts stderr "bgr: error: form '$form' (long | short | ci)"; exit 2
    }
    if {[catch {::tst::ng::modellib; ::tst::dut::netlist [dict get $o -dut] schematic} net]} { puts stderr "bgr: error: $net"; exit 1 }
    set fh [open $net]; set t [read $fh]; close $fh
    if {![regexp -nocase {\n\.subckt\s+tst_bgr\s} $t]} { puts stderr "bgr: error: no subckt tst_bgr in $net"; exit 1 }
    set vnom [::tst::size::get vdd]
    set rd [file join [dict get $o -rundir] $form]
    file delete -force $rd
    set jobs {}; set decks {}
    foreach c $conds {
        lassign $c k tc v
        lappend jobs [list dc $c]
        lappend decks [write [file join $rd dc_[join $c _]] [deck $net $k $tc {} "Vdd vdd 0 $v" \
            [list op "echo RESULT vx=\$&v(vx) idd=\$&i(vdd)"]]]
    }
    if {[dict get $o -startup]} {
        set sc [expr {$form eq "ci" ? [::tst::spec::conditions ci] : [::tst::spec::conditions short]}]
        foreach c $sc { foreach ramp [list $::tst::bench::tramp 1e-6] {
            lassign $c k tc v
            lappend jobs [list startup $c $ramp]
            lappend decks [write [file join $rd su_[join $c _]_$ramp] [deck $net $k $tc {} "Vdd vdd 0 pwl 0 0 $ramp $v" \
                [list "tran 2n 5u" "meas tran vend find v(vx) at=4.99u" "meas tran tsu when v(vx)=\$&vend*0.99 cross=last" \
                     "echo RESULT vend=\$&vend tsu=\$&tsu"]]]
        } }
    }
    set mcat {}
    if {[dict get $o -runs] > 0} {
        set mcat [list [list tt 27 $vnom]]
        if {[info commands ::tst::spec::mc_conditions] ne ""} { lappend mcat {*}[::tst::spec::mc_conditions ci] }
        foreach c $mcat {
            lassign $c k tc v
            for {set i 0} {$i < [dict get $o -runs]} {incr i} {
                set seed [expr {[dict get $o -seed] + $i}]
                lappend jobs [list mc $c $seed]
                lappend decks [write [file join $rd mc_[join $c _]_seed$seed] [deck $net $k $tc [list ".param MC_MM_SWITCH=1" ".option seed=$seed"] \
                    "Vdd vdd 0 $v" [list op "echo RESULT vx=\$&v(vx)"]]]
            }
        }
    }
    if {[catch {::tst::ng::run_parallel $decks} outs]} { puts stderr "bgr: error: $outs"; exit 1 }
    set bad 0; set R [dict create]
    foreach j $jobs txt $outs {
        set r [lindex [::tst::ng::results $txt] 0]
        set ok [expr {$r ne "" && [llength [dict keys $r]] > 0}]
        foreach v [dict values $r] { if {![string is double -strict $v]} { set ok 0 } }
        if {!$ok} { incr bad; puts "bgr: run [lrange $j 0 end] printed no figure"; continue }
        # dc: {condition}; startup: {condition ramp}; mc: {condition seed}
        dict lappend R [lindex $j 0] [list [expr {[lindex $j 0] eq "dc" ? [lindex $j 1] : [lrange $j 1 end]}] $r]
    }
    set hand [::tst::size::get est.vx]
    set md [list "tst_bgr ([dict get $o -dut] schematic), form $form, [clock format [clock seconds] -format %Y-%m-%d -gmt 1] (bench/bgr.tcl)" ""]
    set res [dict create hand $hand]
    if {[dict exists $R dc]} {
        set vs {}; set byc [dict create]
        foreach e [dict get $R dc] {
            lassign $e c r
            lappend vs [list [dict get $r vx] $c [expr {-[dict get $r idd]}]]
            dict set byc $c [dict get $r vx]
        }
        set vs [lsort -real -index 0 $vs]
        lassign [lindex $vs 0] vmin cmin; lassign [lindex $vs end] vmax cmax
        set imax [tcl::mathfunc::max {*}[lmap x $vs {lindex $x 2}]]
        # TC per corner and supply, line regulation per corner and temperature
        set T [::tst::spec::temps]; set V [::tst::spec::vdds]
        set tcw 0; set tcc ""; set lrw 0; set lrc ""
        foreach k [lsort -unique [lmap c [dict keys $byc] {lindex $c 0}]] {
            foreach v $V {
                set ts [lmap t $T {expr {[dict exists $byc [list $k $t $v]] ? [dict get $byc [list $k $t $v]] : [continue]}}]
                if {[llength $ts] == [llength $T]} {
                    lassign [stats $ts] - m - lo hi
                    set tc [expr {($hi - $lo) / ($m * ([lindex $T end] - [lindex $T 0])) * 1e6}]
                    if {$tc > $tcw} { set tcw $tc; set tcc "$k $v V" }
                }
            }
            foreach t $T {
                set a [list $k $t [lindex $V 0]]; set b [list $k $t [lindex $V end]]
                if {[dict exists $byc $a] && [dict exists $byc $b]} {
                    set lr [expr {([dict get $byc $b] - [dict get $byc $a]) / ([lindex $V end] - [lindex $V 0])}]
                    if {abs($lr) > abs($lrw)} { set lrw $lr; set lrc "$k $t C" }
                }
            }
        }
        dict set res dc [dict create min $vmin min_at $cmin max $vmax max_at $cmax idd_max $imax tc_ppm $tcw tc_at $tcc linereg $lrw linereg_at $lrc n [llength $vs]]
        lappend md "DC over the $form form ([llength $vs] conditions): VX [format %.4f $vmin] V ($cmin) .. [format %.4f $vmax] V ($cmax);\
            against the hand figure [format %.4f $hand] V: [format %+.2f [expr {($vmin/$hand-1)*100}]] .. [format %+.2f [expr {($vmax/$hand-1)*100}]] %.\
            Temperature coefficient, worst corner and supply: [format %.1f $tcw] ppm/C ($tcc). Line regulation, worst: [format %+.2f [expr {$lrw*1e3}]] mV/V ($lrc).\
            Supply current up to [format %.1f [expr {$imax*1e6}]] uA."
        puts [format "BGR dc n=%d min=%.5f max=%.5f hand=%.5f tc_ppm=%.1f linereg_mV/V=%.2f idd_max_uA=%.1f" [llength $vs] $vmin $vmax $hand $tcw [expr {$lrw*1e3}] [expr {$imax*1e6}]]
    }
    if {[dict exists $R startup]} {
        lappend md "" "| condition | VDD ramp | VX at 5 us (V) | DC (V) | time to 1 % (us) |" "|---|---|---|---|---|"
        set worst 0; set wc ""
        foreach e [dict get $R startup] {
            lassign $e j r; lassign $j c ramp
            set dc [expr {[dict exists $R dc] && [dict exists $byc $c] ? [format %.4f [dict get $byc $c]] : "-"}]
            lappend md [format "| %s | %s s | %.4f | %s | %.3f |" $c $ramp [dict get $r vend] $dc [expr {[dict get $r tsu]*1e6}]]
            if {[dict get $r tsu] > $worst} { set worst [dict get $r tsu]; set wc "$c, ramp $ramp s" }
            dict lappend res startup [list $c $ramp [dict get $r vend] [dict get $r tsu] $dc]
        }
        puts [format "BGR startup worst=%.3fus at %s" [expr {$worst*1e6}] $wc]
    }
    if {[dict exists $R mc]} {
        lappend md "" "| MC condition | runs | mean (V) | sigma (mV) | sigma (%) | min (V) | max (V) |" "|---|---|---|---|---|---|---|"
        foreach c $mcat {
            set vs [lmap e [dict get $R mc] {expr {[lindex $e 0 0] eq $c ? [dict get [lindex $e 1] vx] : [continue]}}]
            if {![llength $vs]} continue
            lassign [stats $vs] n m s lo hi
            lappend md [format "| %s | %d | %.5f | %.3f | %.3f | %.5f | %.5f |" $c $n $m [expr {$s*1e3}] [expr {100*$s/$m}] $lo $hi]
            dict set res mc $c [list n $n mean $m sigma $s min $lo max $hi]
            puts [format "BGR mc {%s} n=%d mean=%.5f sigma=%.3fmV (%.3f%%)" $c $n $m [expr {$s*1e3}] [expr {100*$s/$m}]]
        }
    }
    file mkdir [dict get $o -out]
    set pre [file join [dict get $o -out] tst_bgr_$form]
    set fh [open $pre.md w]; puts $fh [join $md \n]; close $fh
    set fh [open $pre.tcl w]; puts $fh [list set result $res]; close $fh
    puts "bgr -> $pre.md ($bad failed)"
    exit [expr {$bad > 0}]
}
::tst::bgr::main $argv
