# analyse.tcl - waveform analysis of the transient benches, shared by both paths that run
# them: the bench's own ngspice control block calls bench/analyse.tcl (`shell`) when the
# simulation ends, under CACE and under plain ngspice (bench/run.tcl) alike, so the two paths
# report the same figures from the same code.
if {[info commands ::tst::wave::read] eq ""} { source [file join [file dirname [info script]] wave.tcl] }
if {[info commands ::tst::bench::template] eq ""} { source [file join [file dirname [info script]] benches.tcl] }
namespace eval ::tst::an {}

# Eye and bit-centre levels of lane `lane` after settling: {t0 vd eye levels}. The lane must
# carry its own data (follows_d), so the high level is the D=1 state.
proc ::tst::an::eye_levels {t vp vn nbits lane} {
    set ui $::tst::bench::ui
    set t0 [::tst::bench::twindow]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set e [::tst::wave::eye $t $vd $t0 $ui $nbits]
    # bit centres sit half a UI after the measured crossing phase
    set tc [expr {$t0 + [dict get $e crossing_offset]}]
    follows_d $t $vd $tc [expr {$nbits-1}] $lane
    set lv [::tst::wave::vod_levels $t $vp $vn $tc $ui [expr {$nbits-1}]]
    return [list $t0 $vd $e $lv]
}

# TXP follows D (TXP high when D=1): the signs of TXP-TXN at the nb bit centres from tc against
# the bits lane's D pin carried (::tst::bench::lane_bits) a whole number of UI earlier, latency
# 0..maxlag UI. At the latency that matches best (largest |agree - disagree|) the lane must
# agree on at least 3 bits of 4: a lane whose TXP carries NOT D (TXP/TXN swapped, an inverting
# data path) or another lane's data is an error, so the run has no figures and its rows fail.
namespace eval ::tst::an { variable maxlag 3 }
proc ::tst::an::follows_d {t vd tc nb lane} {
    variable maxlag
    set ui $::tst::bench::ui
    set c0 [::tst::bench::data_bit [expr {$tc + 0.5*$ui}]]
    set d [::tst::bench::lane_bits $lane [expr {$c0 + $nb}]]
    set s [lmap x [::tst::wave::centres $t $vd $tc $ui $nb] {expr {$x > 0}}]
    set best 0; set lag 0
    for {set m 0} {$m <= $maxlag} {incr m} {
        set c 0
        for {set j 0} {$j < $nb} {incr j} { incr c [expr {[lindex $s $j] == [lindex $d [expr {$c0 + $j - $m}]] ? 1 : -1}] }
        if {abs($c) > abs($best)} { set best $c; set lag $m }
    }
    if {$best < $nb/2.0} {
        set why [expr {$best <= -$nb/2.0 ? "TXP$lane-TXN$lane carries NOT D$lane" : "TXP$lane-TXN$lane does not carry D$lane"}]
        error "lane $lane: $why ([expr {($nb + $best)/2}] of $nb bit centres agree with D$lane at latency $lag UI, the best of 0..$maxlag UI)"
    }
    return $lag
}

# CM start-up settling, in the start-up window (the square wave, ::tst::bench::startup_half):
# the CM averaged over one CMFB clock period, first time after which it stays within tol (the
# spec table's CM band resolution) of its final value, the average over the window's last clock
# period. Returns -1 when the lane has not settled by then: the average over the clock period
# before the last already differs from the final value by more than tol.
proc ::tst::an::cm_settle {t vp vn} {
    set per [expr {1.0/$::tst::bench::fclk}]
    set tend $::tst::bench::tsettle
    set tol [::tst::spec::settle_tol]
    set final [dict get [::tst::wave::vcm $t $vp $vn [expr {$tend-$per}] $tend] mean]
    set prev [dict get [::tst::wave::vcm $t $vp $vn [expr {$tend-2*$per}] [expr {$tend-$per}]] mean]
    if {abs($prev - $final) > $tol} { return -1 }
    set step [expr {$per/4}]
    set ts {}; set vs {}
    for {set x $per} {$x <= $tend + 1e-15} {set x [expr {$x + $step}]} {
        lappend ts $x
        lappend vs [dict get [::tst::wave::vcm $t $vp $vn [expr {$x-$per}] $x] mean]
    }
    set t1 [lindex $ts 0]
    set s [::tst::wave::settle $ts $vs $final $tol $t1]
    if {$s < 0} { return -1 }
    return [expr {$s + $t1}]
}

# Figures of one lane of the PRBS7 bench (tran; its time axis already shifted to the single
# bench's, ::tst::an::run).
proc ::tst::an::tran {t vp vn nbits lane} {
    set ui $::tst::bench::ui
    lassign [eye_levels $t $vp $vn $nbits $lane] t0 vd e lv
    set cm [::tst::wave::vcm $t $vp $vn $t0 [expr {$t0 + $nbits*$ui}]]
    set ed [::tst::wave::edges $t $vd $t0]
    set dcd [::tst::wave::dcd $t $vd $t0 $ui 0]
    return [dict create vod [dict get $lv vod] vod_max [dict get $lv vod_max] vod1 [dict get $lv vod1] vod0 [dict get $lv vod0] \
        dvod [dict get $lv dvod] vod_min [dict get $lv vod_min] \
        vcm [dict get $cm mean] vcm_pp [dict get $cm pp] \
        eye_h [dict get $e height] eye_w [dict get $e width] jitter [dict get $e jitter_pp] \
        trise [dict get $ed rise_max] tfall [dict get $ed fall_max] dcd $dcd]
}
# Figures of one lane of the start-up bench: CM settling.
proc ::tst::an::startup {t vp vn nbits lane} {
    return [dict create settle [cm_settle $t $vp $vn]]
}
# Figures of one lane of the single bench (start-up, warm-up and window in one run).
proc ::tst::an::single {t vp vn nbits lane} {
    dict merge [tran $t $vp $vn $nbits $lane] [startup $t $vp $vn $nbits $lane]
}

# Figures of one lane of the far-end bench.
proc ::tst::an::farend {t vp vn nbits lane} {
    lassign [eye_levels $t $vp $vn $nbits $lane] t0 vd e lv
    return [dict create vod_far [dict get $lv vod] eye_h_far [dict get $e height]]
}

# Figures each bench reports per lane: the transient bench (tran: its start-up and PRBS7 decks
# together, or the single deck) and the far-end bench. A bench's instance figures: the supply
# current of all lanes (one VDD pin feeds them) and that total divided by the lane count
# (idd_lane, the idd row, judged once per instance).
proc ::tst::an::figures {bench} {
    switch -- $bench {
        tran   { return {vod vod_max vod1 vod0 dvod vod_min vocm_err vcm_pp eye_h eye_w jitter trise tfall dcd settle} }
        farend { return {vod_far eye_h_far} }
        default { error "no waveform analysis for bench '$bench'" }
    }
}
proc ::tst::an::instance_figures {bench} {
    expr {$bench in {tran single} ? {idd idd_lane} : {}}
}
# Figures of one deck per lane, in the column order of its .data file (CACE reads the columns as
# <figure>_<lane>): startup (CM settling), tran (the PRBS7 deck: every other figure of the
# transient bench), farend, single (all of the transient bench's).
proc ::tst::an::deck_figures {kind} {
    switch -- $kind {
        startup { return {settle} }
        tran    { return [lsearch -all -inline -not -exact [figures tran] settle] }
        farend  { return [figures farend] }
        single  { return [figures tran] }
        default { error "no waveform analysis for deck '$kind'" }
    }
}
proc ::tst::an::columns {kind l} {
    set c [instance_figures $kind]
    for {set i 0} {$i < $l} {incr i} { foreach f [deck_figures $kind] { lappend c ${f}_$i } }
    return $c
}
# Keys of a bench run's result dict that are not figures: the condition and run record
# (bench/run.tcl, bench/cace_run.tcl), with the CPU seconds and ngspice iterations of each deck
# (cpu, iterations: {startup .. prbs ..} or {single ..}), which differ from run to run.
proc ::tst::an::metadata {} {
    return {bench dut corner temp vdd source wall args via rundir startup_rundir cpu iterations}
}
# Cost of one finished deck: {cpu iterations}, the CPU seconds its ngspice recorded in BASE.cpu
# (bench/analyse.tcl, ::tst::ng::deck_cpu) and the transient iterations ngspice printed in its
# log (`rusage all`); either one "" when it is not there (a reader that needs it fails on that).
proc ::tst::an::deck_cost {base log} {
    set cpu ""; set it ""
    if {[file readable $base.cpu]} {
        set fh [open $base.cpu]; set c [string trim [read $fh]]; close $fh
        if {[string is double -strict $c]} { set cpu $c }
    }
    if {[file readable $log]} {
        set fh [open $log]; set t [read $fh]; close $fh
        regexp -line {^Transient iterations\s*=\s*(\d+)\s*$} $t -> it
    }
    return [list $cpu $it]
}
# Time offset of a deck's record against the single bench's time axis: the PRBS7 decks start at
# the start-up bench's state instant (::tst::bench::trestore).
proc ::tst::an::toffset {kind} {
    expr {$kind in {tran farend} ? [::tst::bench::trestore] : 0.0}
}
# A deck's waveform file on the single bench's time axis: dict t cols.
proc ::tst::an::wave {file kind} {
    set w [::tst::wave::read $file -format plain]
    set d [toffset $kind]
    if {$d != 0} { dict set w t [lmap x [dict get $w t] {expr {$x + $d}}] }
    return $w
}

# The state file a PRBS7 deck started from: written by the start-up bench (wrnodev) at the state
# instant (::tst::bench::trestore), with node lines. Anything else (missing, another instant, a
# file left from another run that stopped elsewhere, no nodes) is an error: no figures.
proc ::tst::an::check_state {f} {
    if {$f eq "" || ![file exists $f]} { error "no start-up state file '$f'" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp {Recorded at simulation time:\s*(\S+)} $t -> at] || ![string is double -strict $at]} {
        error "start-up state $f: no 'Recorded at simulation time' line"
    }
    set tr [::tst::bench::trestore]
    if {abs($at - $tr) > 1e-12} { error "start-up state $f recorded at $at s, not at the state instant $tr s" }
    set n [regexp -all -line {^\.ic v\(} $t]
    if {$n < 1} { error "start-up state $f holds no node" }
    return $n
}

# Analyse BASE.wave (and BASE.idd) of a finished run; returns the result dict
# {idd .. lane0 {..} ..} and writes BASE.data (the CACE columns, one line) and BASE.res.tcl.
proc ::tst::an::run {bench base l nbits vdd} {
    set w [wave $base.wave $bench]
    set res [dict create]
    if {$bench in {tran single}} {
        set fh [open $base.idd]; set idd [string trim [read $fh]]; close $fh
        if {![string is double -strict $idd]} { error "no supply current in $base.idd" }
        dict set res idd $idd
        dict set res idd_lane [expr {$idd/$l}]
    }
    set row [lmap f [instance_figures $bench] { format %.6g [dict get $res $f] }]
    for {set i 0} {$i < $l} {incr i} {
        set vp [lindex [dict get $w cols] [expr {2*$i}]]
        set vn [lindex [dict get $w cols] [expr {2*$i+1}]]
        set a [$bench [dict get $w t] $vp $vn $nbits $i]
        if {[dict exists $a vcm]} { dict set a vocm_err [expr {[dict get $a vcm] - $vdd/2.0}] }
        dict set res lane$i $a
        foreach f [deck_figures $bench] { lappend row [format %.6g [dict get $a $f]] }
    }
    set fh [open $base.data w]; puts $fh [join $row " "]; close $fh
    set fh [open $base.res.tcl w]; puts $fh [list set analysed $res]; close $fh
    return $res
}

# --- the supply-network bench (bench/lib/benches.tcl startup_pkg, pkg; docs/pkg.md) -------------
# Instance figures of the package bench's PRBS7 deck beside the transient bench's: over the measured
# window, the peak-to-peak of the die supply v(vdd_die) - v(vss_die) (vdie_pp) and of each die
# rail against the board ground (vdd_pp, vss_pp).
proc ::tst::an::pkg_figures {} { return {vdie_pp vdd_pp vss_pp} }
# The PRBS7 deck of the package bench: the bounce from the two columns after the lanes' (the deck
# writes v(vdd_die) v(vss_die) there), then the transient bench's own analysis of the lanes (run
# tran: the same figures, .data and .res.tcl), the bounce added to both files.
proc ::tst::an::run_pkg {base l nbits vdd} {
    set w [wave $base.wave tran]
    set cols [dict get $w cols]
    if {[llength $cols] != 2*$l + 2} {
        error "package bench: $base.wave holds [llength $cols] value columns, not [expr {2*$l}] for $l lane(s) and 2 for the die's rails"
    }
    set t [dict get $w t]
    set t0 [::tst::bench::twindow]
    set t1 [expr {$t0 + $nbits * $::tst::bench::ui}]
    set vd [lindex $cols end-1]; set vs [lindex $cols end]
    set pp {{t v t0 t1} {
        lassign [::tst::wave::window $t $v $t0 $t1] - vw
        expr {[tcl::mathfunc::max {*}$vw] - [tcl::mathfunc::min {*}$vw]}
    }}
    set b [dict create vdie_pp [apply $pp $t [::tst::wave::Diff $vd $vs] $t0 $t1] \
        vdd_pp [apply $pp $t $vd $t0 $t1] vss_pp [apply $pp $t $vs $t0 $t1]]
    set res [dict merge [run tran $base $l $nbits $vdd] $b]
    # .data: the transient bench's columns (::tst::an::columns tran), then pkg_figures
    set fh [open $base.data]; set row [string trim [read $fh]]; close $fh
    foreach f [pkg_figures] { lappend row [format %.6g [dict get $res $f]] }
    set fh [open $base.data w]; puts $fh [join $row " "]; close $fh
    set fh [open $base.res.tcl w]; puts $fh [list set analysed $res]; close $fh
    return $res
}
