#!/usr/bin/env tclsh
# Comparisons for the bench-split prototype (bench/proto/split.tcl run folders):
#   tclsh bench/proto/compare.tcl glitch CONT REST TR ?BIN? ?all|centre?
#       max |restored - continuous| of CM, VD, i(vdd) and the probe nodes, per BIN (default 10 ns)
#       after the restore (REST's t = 0 is CONT's t = TR)
#   tclsh bench/proto/compare.tcl warmup CONT REST TR NBITS W1 W2 ..
#       today's tran figures (bench/lib/analyse.tcl ::tst::an::tran, without settle) of the window
#       [TR+W, TR+W+NBITS UI] in both runs, and their difference, for each warm-up W (ns)
#   tclsh bench/proto/compare.tcl figs RUN T0 NBITS ?TSHIFT?     figures of one window
#   tclsh bench/proto/compare.tcl ic A.ic B.ic                   node voltages of two wrnodev files
#   tclsh bench/proto/compare.tcl agree STD REST TR NBITS       today's bench (bench/run.tcl folder STD)
#       against a restored run over today's window, every lane
set protodir [file dirname [file normalize [info script]]]
source [file join $protodir .. .. spec spec.tcl]
source [file join $protodir .. lib analyse.tcl]
namespace eval ::cmp {}

# A run folder's out.wave (wrdata, single scale, vector names) -> dict name -> list, plus t.
proc ::cmp::load {dir {tshift 0}} {
    set f [file join $dir out.wave]
    set fh [open $f r]; gets $fh hdr; close $fh
    set names [lrange $hdr 1 end]
    set w [::tst::wave::read $f -format plain]
    # a snapshot continuation (snload + resume) keeps the absolute time: no shift
    if {[lindex [dict get $w t] 0] > 0.5*$tshift} { set tshift 0 }
    set d [dict create t [lmap x [dict get $w t] {expr {$x + $tshift}}]]
    foreach n $names c [dict get $w cols] { dict set d [string tolower $n] $c }
    return $d
}

# Figures of the window [t0, t0+nbits UI] (record cut at t0+(nbits+2) UI, as today's bench ends).
proc ::cmp::figs {d t0 nbits {lane 0}} {
    set ui $::tst::bench::ui
    set tend [expr {$t0 + ($nbits+2)*$ui}]
    set t {}; set vp {}; set vn {}; set ii {}
    foreach a [dict get $d t] p [dict get $d v(txp$lane)] n [dict get $d v(txn$lane)] i [dict get $d i(vdd)] {
        if {$a < $t0 - 2e-9 || $a > $tend + 1e-15} continue
        lappend t $a; lappend vp $p; lappend vn $n; lappend ii [expr {-$i}]
    }
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set e [::tst::wave::eye $t $vd $t0 $ui $nbits]
    set tc [expr {$t0 + [dict get $e crossing_offset]}]
    set lv [::tst::wave::vod_levels $t $vp $vn $tc $ui [expr {$nbits-1}]]
    set cm [::tst::wave::vcm $t $vp $vn $t0 [expr {$t0 + $nbits*$ui}]]
    set ed [::tst::wave::edges $t $vd $t0]
    set dcd [::tst::wave::dcd $t $vd $t0 $ui 0]
    # supply current: mean over [t0, end] (today: meas avg i(vdd) from tsettle to tstop)
    lassign [::tst::wave::window $t $ii $t0 [lindex $t end]] tw iw
    set area 0.0
    for {set k 1} {$k < [llength $tw]} {incr k} {
        set area [expr {$area + ([lindex $tw $k] - [lindex $tw $k-1]) * ([lindex $iw $k] + [lindex $iw $k-1]) / 2.0}]
    }
    set idd [expr {$area / ([lindex $tw end] - [lindex $tw 0])}]
    dict create vod1 [dict get $lv vod1] vod0 [dict get $lv vod0] dvod [dict get $lv dvod] \
        vod_min [dict get $lv vod_min] vcm [dict get $cm mean] vcm_pp [dict get $cm pp] \
        eye_h [dict get $e height] eye_w [dict get $e width] jitter [dict get $e jitter_pp] \
        trise [dict get $ed rise_max] tfall [dict get $ed fall_max] dcd $dcd idd $idd
}

# Tolerances of the brief (V, s, relative for idd); eye width, jitter and DCD as edges.
set ::cmp::tol {vod1 1e-3 vod0 1e-3 dvod 1e-3 vod_min 1e-3 vcm 1e-3 vcm_pp 2e-3 eye_h 5e-3 eye_w 3e-12
    jitter 3e-12 trise 3e-12 tfall 3e-12 dcd 3e-12 idd 0.005}
proc ::cmp::delta {a b k} {
    if {$k eq "idd"} { return [expr {($b - $a) / $a}] }
    return [expr {$b - $a}]
}
proc ::cmp::unit {k x} {
    switch -- $k {
        idd { return [format %+.3f%% [expr {100*$x}]] }
        eye_w - jitter - trise - tfall - dcd { return [format %+.2fps [expr {$x*1e12}]] }
        default { return [format %+.3fmV [expr {$x*1e3}]] }
    }
}

proc ::cmp::glitch {cont rest tr {bin 10e-9} {mode all}} {
    set c [load $cont]
    set r [load $rest $tr]
    set keys [lsearch -all -inline -not -regexp [dict keys $r] {^(t|v\(txp.*|v\(txn.*)$}]
    set tc [dict get $c t]
    set cvp [dict get $c v(txp0)]; set cvn [dict get $c v(txn0)]
    foreach k $keys { set cv($k) [dict get $c $k] }
    if {$mode eq "centre"} {
        # bit centres only (tdata + (k+1/2) UI): away from the data edges, where a step-size
        # difference of 1 ps already moves VD by several mV
        set ui $::tst::bench::ui
        set rt0 [dict get $r t]
        set tt {}
        for {set k [expr {int(ceil(([lindex $rt0 0] - $::tst::bench::tdata)/$ui - 0.5))}]} {1} {incr k} {
            set x [expr {$::tst::bench::tdata + ($k + 0.5)*$ui}]
            if {$x > [lindex $rt0 end] || $x > [lindex $tc end]} break
            if {$x >= [lindex $rt0 0]} { lappend tt $x }
        }
        set r2 [dict create t $tt]
        foreach k [dict keys $r] {
            if {$k eq "t"} continue
            set v [dict get $r $k]
            dict set r2 $k [lmap x $tt {::tst::wave::at $rt0 $v $x}]
        }
        set r $r2
    }
    set rows [dict create]
    set rt [dict get $r t]; set rp [dict get $r v(txp0)]; set rn [dict get $r v(txn0)]
    for {set i 0} {$i < [llength $rt]} {incr i} {
        set a [lindex $rt $i]; set p [lindex $rp $i]; set n [lindex $rn $i]
        if {$a > [lindex $tc end]} break
        set b [expr {int(($a - $tr) / $bin)}]
        set cp [::tst::wave::at $tc $cvp $a]; set cn [::tst::wave::at $tc $cvn $a]
        set m [expr {[dict exists $rows $b] ? [dict get $rows $b] : [dict create cm 0 vd 0]}]
        dict set m cm [expr {max([dict get $m cm], abs(($p+$n)/2.0 - ($cp+$cn)/2.0))}]
        dict set m vd [expr {max([dict get $m vd], abs(($p-$n) - ($cp-$cn)))}]
        foreach k $keys {
            set x [expr {abs([lindex [dict get $r $k] $i] - [::tst::wave::at $tc $cv($k) $a])}]
            dict set m $k [expr {max($x, [expr {[dict exists $m $k] ? [dict get $m $k] : 0}])}]
        }
        dict set rows $b $m
    }
    puts "max |restored - continuous| per [expr {$bin*1e9}] ns after restore (t_restore = $tr, samples: $mode)"
    puts [format "%-12s %s" "t_ns" [join [lmap k [concat cm vd $keys] {format %-14s $k}]]]
    dict for {b m} $rows {
        puts [format "%-12s %s" "[expr {$b*$bin*1e9}]-[expr {($b+1)*$bin*1e9}]" \
            [join [lmap k [concat cm vd $keys] {format %-14s [format %.3e [dict get $m $k]]}]]]
    }
}

proc ::cmp::warmup {cont rest tr nbits ws} {
    set c [load $cont]
    set r [load $rest $tr]
    set keys [dict keys $::cmp::tol]
    set lanes [llength [lsearch -all [dict keys $r] v(txp*)]]
    puts "warm-up W (ns) after restore at $tr: window \[tr+W, tr+W+$nbits UI\], restored - continuous"
    puts [format "%-7s %s %s" W/lane [join [lmap k $keys {format %-11s $k}]] verdict]
    foreach w $ws {
        set t0 [expr {$tr + $w*1e-9}]
        for {set i 0} {$i < $lanes} {incr i} {
            if {[catch {figs $c $t0 $nbits $i} fc] || [catch {figs $r $t0 $nbits $i} fr]} { puts "$w: $fc $fr"; continue }
            row [expr {$lanes > 1 ? "$w/$i" : $w}] $fc $fr
        }
    }
}

# One table row: b - a of every figure (marked * outside tolerance) and the verdict; returns 1 within.
proc ::cmp::row {label a b} {
    set ok 1; set out {}
    foreach k [dict keys $::cmp::tol] {
        set dx [delta [dict get $a $k] [dict get $b $k] $k]
        if {abs($dx) > [dict get $::cmp::tol $k]} { set ok 0; set s "[unit $k $dx]*" } else { set s [unit $k $dx] }
        lappend out [format %-11s $s]
    }
    puts [format "%-7s %s %s" $label [join $out] [expr {$ok ? "within" : "OUT"}]]
    return $ok
}

# Today's bench (bench/run.tcl run folder STD: its results.tcl) against a restored run REST (t=0
# at TR) over today's window (t0 = tsettle rounded up to a UI, nbits), every lane.
proc ::cmp::agree {std rest tr nbits} {
    source [file join $std results.tcl]
    set r [load $rest $tr]
    set t0 [expr {ceil($::tst::bench::tsettle/$::tst::bench::ui)*$::tst::bench::ui}]
    set keys [dict keys $::cmp::tol]
    set lanes [llength [lsearch -all [dict keys $result] lane*]]
    puts "today's bench $std against the restored run $rest (restore at $tr, window $t0 + $nbits UI)"
    puts [format "%-7s %s %s" lane [join [lmap k $keys {format %-11s $k}]] verdict]
    set all 1
    for {set i 0} {$i < $lanes} {incr i} {
        set a [dict get $result lane$i]
        dict set a idd [dict get $result idd]
        set all [expr {[row $i $a [figs $r $t0 $nbits $i]] && $all}]
    }
    return $all
}

proc ::cmp::icread {f} {
    set d [dict create]
    foreach ln [split [::tst::run::slurp $f] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $ln -> n v]} { dict set d $n $v }
    }
    return $d
}
proc ::cmp::ic {a b} {
    set A [icread $a]; set B [icread $b]
    set worst {}
    dict for {n v} $A {
        if {![dict exists $B $n]} { puts "only in $a: $n"; continue }
        lappend worst [list $n [expr {[dict get $B $n] - $v}]]
    }
    set worst [lsort -real -decreasing -index 1 [lmap x $worst {list [lindex $x 0] [expr {abs([lindex $x 1])}]}]]
    set n1 [llength [lmap x $worst {if {[lindex $x 1] <= 1e-3} continue; set x}]]
    puts "[dict size $A] / [dict size $B] nodes; [llength $worst] common; $n1 differ by > 1 mV; largest:"
    foreach x [lrange $worst 0 9] { puts [format "  %-50s %.3e" {*}$x] }
}

namespace eval ::tst::run {}
proc ::tst::run::slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

if {[info script] eq $::argv0} {
    set args [lassign $argv cmd]
    switch -- $cmd {
        glitch { ::cmp::glitch {*}$args }
        warmup { lassign $args c r tr nb; ::cmp::warmup $c $r $tr $nb [lrange $args 4 end] }
        figs   { lassign $args d t0 nb sh; if {$sh eq ""} { set sh 0 }
                 set f [::cmp::figs [::cmp::load $d $sh] $t0 $nb]
                 dict for {k v} $f { puts [format "%-8s %.6g" $k $v] } }
        ic     { ::cmp::ic {*}$args }
        agree  { ::cmp::agree {*}$args }
        default { puts stderr "usage: compare.tcl glitch|warmup|figs|ic ..."; exit 2 }
    }
}
