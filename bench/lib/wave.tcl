# wave.tcl - analysis of ngspice `wrdata` text output (non-uniform time steps).
# All procs raise a Tcl error when the data cannot support the measurement.
namespace eval ::tst::wave {
    namespace export read at window centres vod_levels vcm eye eye_traces edges dcd settle
}

# read file ?-format pairs|plain? -> dict t {..} cols {{..} ..}
#   pairs: ngspice wrdata layout "t v1 t v2 ..."; plain: "t v1 v2 ...".
proc ::tst::wave::read {file args} {
    set fmt pairs
    foreach {k v} $args {
        if {$k ne "-format" || $v ni {pairs plain}} { error "read: bad option $k $v" }
        set fmt $v
    }
    set f [open $file r]
    set lines [split [::read $f] \n]
    close $f
    set t {}; set cols {}; set nc -1
    foreach ln $lines {
        set ln [string trim $ln]
        if {$ln eq "" || [string index $ln 0] eq "#"} continue
        if {![string is list $ln] || ![string is double [lindex $ln 0]]} continue ;# header
        set vals [expr {$fmt eq "pairs" ? [lmap {a b} $ln {set b}] : [lrange $ln 1 end]}]
        if {$nc < 0} {
            set nc [llength $vals]
            if {$nc == 0} { error "read: $file has no value columns" }
            for {set i 0} {$i < $nc} {incr i} { set c($i) {} }
        }
        if {[llength $vals] != $nc} { error "read: $file ragged line: $ln" }
        lappend t [lindex $ln 0]
        for {set i 0} {$i < $nc} {incr i} { lappend c($i) [lindex $vals $i] }
    }
    for {set i 0} {$i < $nc} {incr i} { lappend cols $c($i) }
    if {[llength $t] < 2} { error "read: $file has fewer than 2 samples" }
    return [dict create t $t cols $cols]
}

# Index of last sample with t <= tq (binary search; t ascending).
proc ::tst::wave::Idx {t tq} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $tq} { set lo $m } else { set hi $m }
    }
    return $lo
}

# Linear interpolation of v at time tq (error outside the record).
proc ::tst::wave::at {t v tq} {
    if {$tq < [lindex $t 0] || $tq > [lindex $t end]} { error "at: t=$tq outside record" }
    set i [Idx $t $tq]
    set j [expr {min($i + 1, [llength $t] - 1)}]
    set t0 [lindex $t $i]; set t1 [lindex $t $j]
    if {$t1 == $t0} { return [lindex $v $i] }
    set a [expr {($tq - $t0) / double($t1 - $t0)}]
    return [expr {[lindex $v $i] + $a * ([lindex $v $j] - [lindex $v $i])}]
}

# Samples inside [t_from,t_to] with interpolated end points -> {tw vw}.
proc ::tst::wave::window {t v t_from t_to} {
    if {$t_to <= $t_from} { error "window: empty window \[$t_from,$t_to\]" }
    set tw [list $t_from]; set vw [list [at $t $v $t_from]]
    foreach ti $t vi $v {
        if {$ti > $t_from && $ti < $t_to} { lappend tw $ti; lappend vw $vi }
    }
    lappend tw $t_to; lappend vw [at $t $v $t_to]
    return [list $tw $vw]
}

proc ::tst::wave::Diff {a b} { lmap x $a y $b {expr {$x - $y}} }
proc ::tst::wave::Mean {l} {
    if {![llength $l]} { error "mean of empty list" }
    expr {[tcl::mathop::+ {*}$l] / double([llength $l])}
}

# Threshold crossings of v after t_from (and before t_to) -> list of {time dir}, dir +1/-1.
proc ::tst::wave::Crossings {t v thr t_from {t_to Inf}} {
    set out {}
    set tp {}; set vp {}
    foreach ti $t vi $v {
        if {$tp ne "" && $ti > $t_from && $ti <= $t_to} {
            set a [expr {$vp - $thr}]; set b [expr {$vi - $thr}]
            # a sample exactly on thr counts once (at the step that reaches it), its direction
            # that of the side it comes from (b = 0 on a falling edge is a falling crossing)
            if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
                set tc [expr {$tp + ($ti - $tp) * $a / ($a - $b)}]
                if {$tc >= $t_from} { lappend out [list $tc [expr {$a < 0 ? 1 : -1}]] }
            }
        }
        set tp $ti; set vp $vi
    }
    return $out
}

# Differential levels sampled at bit centres t_from+(k+0.5)*ui: the mean of the high bits
# |VOD(1)| and of the low bits |VOD(0)|; vod = the smaller of the two and vod_max = the larger
# (the swing row judges the worse data state on each side: its lower limit on vod, its upper on
# vod_max), dvod = ||VOD(1)| - |VOD(0)|| (TIA/EIA-644-A delta VOD), vod_min = the smallest
# single bit-centre level.
proc ::tst::wave::vod_levels {t vp vn t_from ui nbits} {
    set hi {}; set lo {}; set mn Inf
    foreach x [centres $t [Diff $vp $vn] $t_from $ui $nbits] {
        if {$x > 0} { lappend hi $x } else { lappend lo $x }
        set mn [expr {min($mn, abs($x))}]
    }
    if {![llength $hi] || ![llength $lo]} { error "vod_levels: no high or no low bits" }
    set h [Mean $hi]; set l [Mean $lo]
    dict create high_mean $h low_mean $l vod1 $h vod0 [expr {-$l}] vod [expr {min($h, -$l)}] \
        vod_max [expr {max($h, -$l)}] dvod [expr {abs($h + $l)}] vod_min $mn
}

# Values of v at the bit centres t_from+(k+0.5)*ui, k = 0..nbits-1.
proc ::tst::wave::centres {t v t_from ui nbits} {
    set out {}
    for {set k 0} {$k < $nbits} {incr k} { lappend out [at $t $v [expr {$t_from + ($k + 0.5) * $ui}]] }
    return $out
}

# Common mode (vp+vn)/2 over [t_from,t_to]: trapezoidal mean and peak-to-peak.
proc ::tst::wave::vcm {t vp vn t_from t_to} {
    set cm [lmap a $vp b $vn {expr {($a + $b) / 2.0}}]
    lassign [window $t $cm $t_from $t_to] tw vw
    set area 0.0
    for {set i 1} {$i < [llength $tw]} {incr i} {
        set area [expr {$area + ([lindex $tw $i] - [lindex $tw $i-1]) *
                        ([lindex $vw $i] + [lindex $vw $i-1]) / 2.0}]
    }
    set pp [expr {[tcl::mathfunc::max {*}$vw] - [tcl::mathfunc::min {*}$vw]}]
    dict create mean [expr {$area / ($t_to - $t_from)}] pp $pp
}

# Phase of crossings w.r.t. t_from: circular mean, refined by linear mean of
# wrapped deviations. Returns {offset deviations} (offset in [-ui/2,ui/2)).
proc ::tst::wave::CrossPhase {xs t_from ui} {
    if {![llength $xs]} { error "eye: no threshold crossings" }
    set pi [expr {acos(-1)}]
    set sx 0.0; set sy 0.0
    foreach x $xs {
        set a [expr {2 * $pi * ([lindex $x 0] - $t_from) / $ui}]
        set sx [expr {$sx + cos($a)}]; set sy [expr {$sy + sin($a)}]
    }
    set off [expr {atan2($sy, $sx) * $ui / (2 * $pi)}]
    set dev [lmap x $xs {Wrap [expr {[lindex $x 0] - $t_from - $off}] $ui}]
    set off [expr {$off + [Mean $dev]}]
    set dev [lmap x $xs {Wrap [expr {[lindex $x 0] - $t_from - $off}] $ui}]
    return [list $off $dev]
}
proc ::tst::wave::Wrap {x ui} { expr {$x - $ui * floor($x / $ui + 0.5)} }

# Eye opening of vd for nbits starting at t_from. Height: min over centre
# +-5% UI of (lowest 'high' trace - highest 'low' trace); width: UI - pp crossing jitter.
proc ::tst::wave::eye {t vd t_from ui nbits {thr 0}} {
    set t_end [expr {$t_from + $nbits * $ui}]
    lassign [CrossPhase [Crossings $t $vd $thr $t_from $t_end] $t_from $ui] off dev
    set jit [expr {[tcl::mathfunc::max {*}$dev] - [tcl::mathfunc::min {*}$dev]}]
    set fr {-0.05 -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04 0.05}
    set hmin [lmap f $fr {expr {Inf}}]; set lmax [lmap f $fr {expr {-Inf}}]
    set nh 0; set nl 0
    for {set k 0} {$k < $nbits} {incr k} {
        set tc [expr {$t_from + $off + ($k + 0.5) * $ui}]
        if {$tc - 0.05 * $ui < [lindex $t 0] || $tc + 0.05 * $ui > [lindex $t end]} continue
        set high [expr {[at $t $vd $tc] > $thr}]
        if {$high} { incr nh } else { incr nl }
        for {set j 0} {$j < [llength $fr]} {incr j} {
            set x [at $t $vd [expr {$tc + [lindex $fr $j] * $ui}]]
            if {$high} { lset hmin $j [expr {min([lindex $hmin $j], $x)}] } \
            else       { lset lmax $j [expr {max([lindex $lmax $j], $x)}] }
        }
    }
    if {!$nh || !$nl} { error "eye: need both high and low bits (got $nh/$nl)" }
    set h [tcl::mathfunc::min {*}[lmap a $hmin b $lmax {expr {$a - $b}}]]
    dict create height $h width [expr {$ui - $jit}] jitter_pp $jit crossing_offset $off
}

# Write eye traces: one 2-UI window per bit edge (edge at 0.5 UI), resampled to
# npts points; columns "t_ps v_mV" per trace, rows aligned.
proc ::tst::wave::eye_traces {file t vd t_from ui nbits {thr 0} {npts 101}} {
    set t_end [expr {$t_from + $nbits * $ui}]
    lassign [CrossPhase [Crossings $t $vd $thr $t_from $t_end] $t_from $ui] off
    set traces {}
    for {set k 0} {$k < $nbits} {incr k} {
        set ts [expr {$t_from + $off + ($k - 0.5) * $ui}]
        if {$ts < [lindex $t 0] || $ts + 2 * $ui > [lindex $t end]} continue
        set tr {}
        for {set i 0} {$i < $npts} {incr i} {
            lappend tr [at $t $vd [expr {$ts + 2.0 * $ui * $i / ($npts - 1)}]]
        }
        lappend traces $tr
    }
    if {![llength $traces]} { error "eye_traces: no complete 2-UI window in record" }
    set f [open $file w]
    puts $f "# eye traces: ui_ps [format %g [expr {$ui * 1e12}]] ntraces [llength $traces]"
    for {set i 0} {$i < $npts} {incr i} {
        set tp [format %.4f [expr {2e12 * $ui * $i / ($npts - 1)}]]
        puts $f [join [lmap tr $traces {format "%s %.4f" $tp [expr {1e3 * [lindex $tr $i]}]}] " "]
    }
    close $f
    return [llength $traces]
}

# Rise/fall times between lo_frac and hi_frac of the settled swing. Settled
# levels = medians of samples above / below 0 (no UI needed); a transition
# counts only if it passes both thresholds without turning back.
proc ::tst::wave::edges {t vd t_from {lo_frac 0.2} {hi_frac 0.8}} {
    set vs [lmap ti $t vi $vd {if {$ti < $t_from} continue; set vi}]
    set hi [lsort -real [lmap x $vs {if {$x <= 0} continue; set x}]]
    set lo [lsort -real [lmap x $vs {if {$x > 0} continue; set x}]]
    if {![llength $hi] || ![llength $lo]} { error "edges: no signal on both sides of 0" }
    set vh [lindex $hi [expr {[llength $hi] / 2}]]
    set vl [lindex $lo [expr {[llength $lo] / 2}]]
    set tl [expr {$vl + $lo_frac * ($vh - $vl)}]
    set th [expr {$vl + $hi_frac * ($vh - $vl)}]
    # merge crossings of both thresholds in time order, tagged L/H
    set xs [lsort -real -index 0 [concat \
        [lmap x [Crossings $t $vd $tl $t_from] {linsert $x end L}] \
        [lmap x [Crossings $t $vd $th $t_from] {linsert $x end H}]]]
    set rise {}; set fall {}; set prev {}
    foreach x $xs {
        lassign $x tc dir lvl
        lassign $prev tp dp lp
        if {$prev ne "" && $dir == $dp && $dir > 0 && $lp eq "L" && $lvl eq "H"} { lappend rise [expr {$tc - $tp}] }
        if {$prev ne "" && $dir == $dp && $dir < 0 && $lp eq "H" && $lvl eq "L"} { lappend fall [expr {$tc - $tp}] }
        set prev $x
    }
    if {![llength $rise] || ![llength $fall]} { error "edges: no full rising and falling transitions" }
    dict create rise_mean [Mean $rise] rise_max [tcl::mathfunc::max {*}$rise] \
        fall_mean [Mean $fall] fall_max [tcl::mathfunc::max {*}$fall] \
        n_rise [llength $rise] n_fall [llength $fall]
}

# Duty-cycle distortion (s) = |mean high width - mean low width| / 2, over
# pulses 0.5..1.5 UI wide: the isolated single-UI pulses of a data pattern,
# or every pulse of a clock (1010) pattern.
proc ::tst::wave::dcd {t vd t_from ui thr} {
    set xs [Crossings $t $vd $thr $t_from]
    set wh {}; set wl {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        lassign [lindex $xs $i-1] t0 d0
        set w [expr {[lindex $xs $i 0] - $t0}]
        if {$w < 0.5 * $ui || $w > 1.5 * $ui} continue
        if {$d0 > 0} { lappend wh $w } else { lappend wl $w }
    }
    if {![llength $wh] || ![llength $wl]} { error "dcd: no single-UI high and low pulses" }
    expr {abs([Mean $wh] - [Mean $wl]) / 2.0}
}

# Settling time after t_start: from t_start to the last entry into
# |v-target|<=tol (interpolated); 0 if always inside, -1 if it ends outside.
proc ::tst::wave::settle {t v target tol t_start} {
    if {$t_start >= [lindex $t end]} { error "settle: t_start after end of record" }
    lassign [window $t $v $t_start [lindex $t end]] tw vw
    set n [llength $tw]
    if {abs([lindex $vw end] - $target) > $tol} { return -1 }
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set a [lindex $vw $i]
        if {abs($a - $target) <= $tol} continue
        set b [lindex $vw $i+1]
        set edge [expr {$target + ($a > $target ? $tol : -$tol)}]
        set t0 [lindex $tw $i]; set t1 [lindex $tw $i+1]
        return [expr {$t0 + ($t1 - $t0) * ($edge - $a) / ($b - $a) - $t_start}]
    }
    return 0.0
}
