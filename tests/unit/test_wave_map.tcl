# test_wave_map.tcl - mapping tests of the bench-level waveform analysis: synthetic TXP/TXN
# waves in which every figure is different and known are run through the code every transient
# bench runs when its simulation ends (bench/lib/analyse.tcl ::tst::an::run, called by
# bench/analyse.tcl from the deck's control block), and each result key that
# tests/check_spec.tcl judges must carry its own figure:
#   * rise != fall, each the worst (max) of edges that alternate between two 20-80 % times;
#   * |VOD| of each data state under its own key (vod1 = D=1, vod0 = D=0), the swing row's vod
#     the smaller (its lower limit) and vod_max the larger (its upper limit), the larger state
#     D=0 on even lanes and D=1 on odd ones (both orders), dvod = ||VOD(1)| - |VOD(0)|| (spec/spec.tcl), vod_min / eye height the
#     lowest single high bit (one high bit sits lower than the others);
#   * VOCM sign and value (vcm 1.1 V -> vocm_err = vcm - VDD/2 = +0.2 V), dynamic CM = max - min
#     of a CM with a high and a low bump of equal area (the mean stays put), CM settling = the
#     LAST entry into the band (the CM is inside it before a start-up excursion);
#   * DCD (falling crossings late by a known time), jitter and eye width (one edge later still);
#   * four lanes, every figure different per lane: lane i's keys and .data columns (the CACE
#     columns, ::tst::an::columns) carry lane i's figures, and check_spec's per-lane rows too;
#   * supply current: a 9 mA/lane load on VDD through the bench's own control block in ngspice
#     (which reports the source current negative) reads +9e-3 A per lane (spec unit A, shown
#     in mA), the array total under idd;
#   * polarity: TXP follows D (TXP high when D=1); the same wave with TXP/TXN exchanged, and a
#     lane carrying another lane's data, must make the analysis fail.
# Expected values come from the construction parameters below, never from an analysis run.
# The D pattern and its timing are read from the bench's own stimulus (::tst::bench::stimulus).
#   tclsh tests/unit/test_wave_map.tcl     (needs ngspice and $PDK_ROOT for the supply case)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench run.tcl]
source [file join $root spec spec.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set tmp [file join $root build test_wave map]
file delete -force $tmp; file mkdir $tmp
set ::npass 0; set ::nfail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::npass } else { puts "FAIL $name: $detail"; incr ::nfail }
}
proc near {name got want tol} {
    check $name [expr {[string is double -strict $got] && $got == $got && abs($got - $want) <= $tol}] "got $got want $want tol $tol"
}
# got inside [lo, hi] (+-tol)
proc within {name got lo hi tol} {
    check $name [expr {[string is double -strict $got] && $got >= $lo - $tol && $got <= $hi + $tol}] \
        "got $got want $lo .. $hi tol $tol"
}
# ::tst::an::run on a wave that must analyse: the result, or "" and a FAIL with the error
proc analyse {tag args} {
    if {[catch {::tst::an::run {*}$args} r]} { check "$tag analysis runs" 0 $r; return "" }
    return $r
}

set ui $::tst::bench::ui
set nbits [::tst::bench::nbits short]
set t0r [::tst::bench::trestore]
set ts [::tst::bench::twindow]
set per [expr {1.0 / $::tst::bench::fclk}]
set tol_cm [::tst::spec::settle_tol]
set vdd 1.8
set L 4
set tend [expr {$ts + ($nbits + 3) * $ui}]

# ---- construction parameters of lane i ---------------------------------------------------
# swing (the worse data state) 330/340/350/360 mV; the other state 20/25/30/35 mV above it,
# D=0 the larger on even lanes, D=1 on odd ones; one high bit dip mV lower.
proc lane_par {i} {
    global per tol_cm
    set sw [expr {0.330 + 0.010 * $i}]; set dv [expr {0.020 + 0.005 * $i}]
    set big [expr {$sw + $dv}]
    dict create a1 [expr {$i % 2 ? $big : $sw}] a0 [expr {$i % 2 ? $sw : $big}] dip 0.010 \
        vcm [expr {1.1 + 0.02 * $i}] lat [expr {300e-12 + 50e-12 * $i}] \
        dcd [expr {15e-12 + 5e-12 * $i}] jx 25e-12 \
        tr [expr {100e-12 + 10e-12 * $i}] trd 20e-12 tf [expr {160e-12 + 10e-12 * $i}] tfd 30e-12 \
        bhi [expr {0.025 * (1 + 0.25 * $i)}] blo [expr {0.015 * (1 + 0.25 * $i)}] bw 300e-12 \
        cmA [expr {5 * $tol_cm}] cmTa [expr {2 * $per}] cmTs [expr {(4 + $i) * $per}] cmr 1e-9
}
set I_lane 9e-3

# D pins of the bench stimulus: per lane {{te dir} ..}, te the UI-grid time of each
# transition of the PWL (which prints its times to 6 digits, up to 5 ps off the grid).
proc dpins {l} {
    global ui nbits
    set out {}
    foreach ln [::tst::bench::stimulus $l $nbits] {
        if {![regexp {^Vd(\d+) d\d+x 0 PWL\(([^)]*)\)} $ln -> i p]} continue
        set ed {}
        for {set k 2} {$k < [llength $p]} {incr k 2} {
            lassign [lrange $p $k-2 $k+1] t1 v1 t2 v2
            if {$v1 == $v2} continue
            set m [expr {($t1 + $t2) / 2.0}]; set te [expr {round($m / $ui) * $ui}]
            if {abs($m - $te) > 0.1 * $ui} { error "D$i edge at $m off the UI grid" }
            lappend ed [list $te [expr {$v2 > $v1 ? 1 : -1}]]
        }
        dict set out $i $ed
    }
    return $out
}

# Differential wave of one lane (PWL breakpoints {t v ..}) following D: the zero crossing of the
# edge of D at te is at te+lat (rising) or te+lat+dcd (falling; one falling edge jx later
# still); ramps at the slope of their 20-80 % time (tr, tr-trd alternating; tf, tf-tfd), from
# and to the levels +a1 (D=1; the dip bit a1-dip) and -a0 (D=0). Returns {pwl dipbit jedge}.
proc vd_wave {P edges} {
    global ts ui tend
    dict with P {}
    # the dip: the first single high bit 40 UI into the pattern; the late edge: the first
    # falling edge 70 UI in between runs of two bits or more
    set dipe -1; set je -1
    for {set n 1} {$n < [llength $edges] - 1} {incr n} {
        lassign [lindex $edges $n-1] tp; lassign [lindex $edges $n] te dir; lassign [lindex $edges $n+1] tn
        if {$dipe < 0 && $dir > 0 && $te >= $ts + 40 * $ui && abs($tn - $te - $ui) < 0.1 * $ui} { set dipe $n }
        if {$je < 0 && $dir < 0 && $te >= $ts + 70 * $ui && $te - $tp > 1.9 * $ui && $tn - $te > 1.9 * $ui} { set je $n }
    }
    if {$dipe < 0 || $je < 0} { error "no dip bit or late edge in the pattern" }
    # TXP/TXN hold still in the start-up until 10 UI before the pattern (fewer points to simulate
    # and analyse; the figures come from the pattern), then follow D
    set k0 [lsearch -real -bisect -index 0 $edges [expr {$ts - 10 * $ui}]]
    set lvl [expr {[lindex $edges $k0+1 1] > 0 ? -$a0 : $a1}]
    set pw [list 0.0 $lvl]; set nr 0; set nf 0; set k $k0
    foreach e [lrange $edges $k0+1 end] {
        lassign $e te dir
        incr k
        if {$dir > 0} {
            set t2080 [expr {[incr nr] % 2 ? $tr : $tr - $trd}]
            set tx [expr {$te + $lat}]
            set to [expr {$k == $dipe ? $a1 - $dip : $a1}]
        } else {
            set t2080 [expr {[incr nf] % 2 ? $tf : $tf - $tfd}]
            set tx [expr {$te + $lat + $dcd + ($k == $je ? $jx : 0)}]
            set to [expr {-$a0}]
        }
        set s [expr {($a1 + $a0) / ($t2080 / 0.6)}]
        set t1 [expr {$tx - abs($lvl) / $s}]; set t2 [expr {$tx + abs($to) / $s}]
        if {$t1 <= [lindex $pw end-1]} { error "ramps overlap at $te" }
        lappend pw $t1 $lvl $t2 $to
        set lvl $to
    }
    lappend pw $tend $lvl
    return [list $pw [lindex $edges $dipe 0] [lindex $edges $je 0]]
}

# Common mode of one lane: vcm, at vcm+cmA from cmTa to cmTs (ramps cmr) during start-up, and in
# the pattern a triangular bump +bhi (base bw) and one -blo of the same area.
proc cm_wave {P} {
    global ts ui tend
    dict with P {}
    set up [expr {$vcm + $cmA}]
    set pw [list 0.0 $vcm $cmTa $vcm [expr {$cmTa + $cmr}] $up $cmTs $up [expr {$cmTs + $cmr}] $vcm]
    set th [expr {$ts + 30.3 * $ui}]; set wl [expr {$bw * $bhi / $blo}]; set tl [expr {$ts + 90.3 * $ui}]
    lappend pw $th $vcm [expr {$th + $bw / 2}] [expr {$vcm + $bhi}] [expr {$th + $bw}] $vcm
    lappend pw $tl $vcm [expr {$tl + $wl / 2}] [expr {$vcm - $blo}] [expr {$tl + $wl}] $vcm
    lappend pw $tend $vcm
    return $pw
}

# PWL {t v ..} evaluated at the ascending times g
proc pwl_at {pw g} {
    set out {}; set j 0; set n [expr {[llength $pw] / 2}]
    foreach x $g {
        while {$j < $n - 2 && [lindex $pw [expr {2 * $j + 2}]] < $x} { incr j }
        lassign [lrange $pw [expr {2 * $j}] [expr {2 * $j + 3}]] t0 v0 t1 v1
        lappend out [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * min(1.0, max(0.0, ($x - $t0) / ($t1 - $t0))) : $v1}]
    }
    return $out
}
proc pwl_times {pw} { lmap {t v} $pw {set t} }

# ---- the synthetic array: lane waves on a shared grid ------------------------------------
set D [dpins $L]
set lanes {}; set bps {}
for {set i 0} {$i < $L} {incr i} {
    set P [lane_par $i]
    set edges [dict get $D $i]
    lassign [vd_wave $P $edges] vdw dipt jt
    set cmw [cm_wave $P]
    lappend lanes [dict create P $P vd $vdw cm $cmw dip $dipt late $jt]
    lappend bps {*}[pwl_times $vdw] {*}[pwl_times $cmw]
}
# grid: 1 ns in the start-up, 17/23 ps steps in the pattern, every breakpoint
set g {}; for {set x 0.0} {$x < $ts} {set x [expr {$x + 1e-9}]} { lappend g $x }
set k 0; for {set x [expr {$ts - 5e-9}]} {$x < $tend} {set x [expr {$x + ([incr k] % 2 ? 17e-12 : 23e-12)}]} { lappend g $x }
set g [lsort -real -unique [concat $g $bps [list $tend]]]
# TXP/TXN = cm +- vd/2 of each lane
proc pn {ln g {swap 0}} {
    set vd [pwl_at [dict get $ln vd] $g]; set cm [pwl_at [dict get $ln cm] $g]
    set p [lmap c $cm d $vd {expr {$c + $d / 2.0}}]; set n [lmap c $cm d $vd {expr {$c - $d / 2.0}}]
    return [expr {$swap ? [list $n $p] : [list $p $n]}]
}
# BASE.wave as the deck's `wrdata` writes it (wr_singlescale, wr_vecnames): a header of vector
# names, then "t v(txp0) v(txn0) v(txp1) .." in %.8e
proc write_wave {base g cols} {
    set f [open $base.wave w]
    set hdr " time"
    for {set i 0} {$i < [llength $cols] / 2} {incr i} { append hdr " v(txp$i) v(txn$i)" }
    puts $f $hdr
    for {set r 0} {$r < [llength $g]} {incr r} {
        set ln [format " %.8e" [lindex $g $r]]
        foreach c $cols { append ln [format "  %.8e" [lindex $c $r]] }
        puts $f $ln
    }
    close $f
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts $h $t; close $h }

# ---- expected figures of lane i, from its construction --------------------------------
# The nbits-1 bit centres vod_levels averages are nbits-1 consecutive PRBS7 bits: n1lo to n1hi
# of them high (the least and the most ones in any nbits-1 consecutive bits of the sequence),
# one the dip bit, so |VOD(1)| lies between a1 - dip/n1lo and a1 - dip/n1hi.
set pb [::tst::prbs::bits [expr {127 + $nbits}]]
set n1lo Inf; set n1hi 0
for {set k 0} {$k < 127} {incr k} {
    set c [tcl::mathop::+ {*}[lrange $pb $k [expr {$k + $nbits - 2}]]]
    set n1lo [expr {min($n1lo, $c)}]; set n1hi [expr {max($n1hi, $c)}]
}
proc expect {P} {
    global ui per tol_cm vdd n1lo n1hi
    dict with P {}
    set v1 [list [expr {$a1 - $dip / double($n1lo)}] [expr {$a1 - $dip / double($n1hi)}]]
    set vod [lmap x $v1 {expr {min($x, $a0)}}]
    set vod_max [lmap x $v1 {expr {max($x, $a0)}}]
    set dvod [lmap x $v1 {expr {abs($x - $a0)}}]
    dict create vod1 $v1 vod0 $a0 vod $vod vod_max $vod_max dvod [lsort -real $dvod] vod_min [expr {min($a1 - $dip, $a0)}] \
        eye_h [expr {$a1 - $dip + $a0}] vcm $vcm vocm_err [expr {$vcm - $vdd / 2.0}] vcm_pp [expr {$bhi + $blo}] \
        trise $tr tfall $tf dcd $dcd jitter [expr {$dcd + $jx}] eye_w [expr {$ui - $dcd - $jx}] \
        settle [expr {$cmTs + $cmr / 2 + $per * (1 - $tol_cm / $cmA)}]
}
# tolerances: levels 2 uV, times 0.2 ps, CM settling 0.1 ns (a factor 2, a swap of two states
# or of min and max, or a wrong lane is 5 mV / 10 ps / 80 ns away or more)
proc tolof {k} {
    switch -- $k {
        trise - tfall - dcd - jitter - eye_w { return 0.2e-12 }
        settle { return 0.1e-9 }
        default { return 2e-6 }
    }
}
# every figure a spec row judges on the tran bench is checked (lane rows here, the instance
# row idd below)
set E0 [expect [lane_par 0]]
foreach r [::tst::spec::rows] {
    if {[dict get $r bench] ne "tran" || [dict get $r scope] ne "lane"} continue
    foreach p [::tst::spec::judged $r] {
        check "spec row [dict get $r id]: figure [lindex $p 0] has an expected figure" [dict exists $E0 [lindex $p 0]]
    }
}
proc check_lane {tag res i P} {
    set E [expect $P]
    if {![dict exists $res lane$i]} { check "$tag lane$i present" 0 "keys [dict keys $res]"; return }
    set a [dict get $res lane$i]
    dict for {k want} $E {
        set got [expr {[dict exists $a $k] ? [dict get $a $k] : "MISSING"}]
        if {[llength $want] == 2} { within "$tag lane$i $k" $got {*}$want [tolof $k] } else { near "$tag lane$i $k" $got $want [tolof $k] }
    }
}
# .data (the CACE columns): the column named <figure>_<i> holds lane i's figure
proc check_data {tag base res l {kind single}} {
    set cols [::tst::an::columns $kind $l]
    set vals [slurp $base.data]
    check "$tag .data has [llength $cols] columns" [expr {[llength $vals] == [llength $cols]}] "got [llength $vals]"
    set bad {}
    foreach c $cols v $vals {
        if {[regexp {^(.*)_(\d+)$} $c -> f i] && [dict exists $res lane$i $f]} { set want [dict get $res lane$i $f] } \
        elseif {[dict exists $res $c]} { set want [dict get $res $c] } else { lappend bad "$c: no figure"; continue }
        if {[catch {expr {abs($v - $want) > 1e-5 * abs($want) + 1e-18}} off] || $off} { lappend bad "$c=$v (lane figure $want)" }
    }
    check "$tag .data columns carry their lane's figures" [expr {![llength $bad]}] [join [lrange $bad 0 3] "; "]
}

# ---- 1. the four-lane array through ::tst::an::run (the in-deck analysis) ------------------
set cols {}
foreach ln $lanes { lappend cols {*}[pn $ln $g] }
set base [file join $tmp tcl tb_0]
file mkdir [file dirname $base]
write_wave $base $g $cols
# BASE.idd: the deck writes the negated mean source current (checked by case 3)
spit $base.idd [expr {$L * $I_lane}]
set res [analyse tcl single $base $L $nbits $vdd]
if {$res ne ""} {
    for {set i 0} {$i < $L} {incr i} { check_lane tcl $res $i [dict get [lindex $lanes $i] P] }
    near "tcl idd (array total)" [dict get $res idd] [expr {$L * $I_lane}] 1e-9
    near "tcl idd_lane (total / lanes)" [dict get $res idd_lane] $I_lane 1e-9
    check_data tcl $base $res $L
    check "tcl .res.tcl holds the result" [expr {[apply {{f} { source $f; set analysed }} $base.res.tcl] eq $res}]
}

# ---- 1b. the same array through the split decks (bench/lib/benches.tcl) ---------------------
# The PRBS7 deck records from the state instant trestore on (its time 0): the same wave from
# trestore, shifted, must give every figure but CM settling (its lanes, its .data columns); the
# start-up deck records to tsettle and gives CM settling alone.
proc cut_shift {g cols t0 t1} {
    set gi {}; set ci [lrepeat [llength $cols] {}]
    foreach x $g {
        if {$x < $t0 - 1e-15 || $x > $t1 + 1e-15} continue
        lappend gi [expr {$x - $t0}]
    }
    set k 0
    foreach c $cols {
        set v {}
        foreach x $g y $c { if {$x >= $t0 - 1e-15 && $x <= $t1 + 1e-15} { lappend v $y } }
        lset ci $k $v; incr k
    }
    list $gi $ci
}
set gs [lsort -real -unique [concat [list $t0r $::tst::bench::tsettle] $g]]
set cs {}
foreach ln $lanes { lappend cs {*}[pn $ln $gs] }
lassign [cut_shift $gs $cs $t0r [lindex $gs end]] gp cp
set bp [file join $tmp split tb_0]
file mkdir [file dirname $bp]
write_wave $bp $gp $cp
spit $bp.idd [expr {$L * $I_lane}]
set rp [analyse "split PRBS7 deck:" tran $bp $L $nbits $vdd]
if {$rp ne ""} {
    for {set i 0} {$i < $L} {incr i} {
        set E [expect [dict get [lindex $lanes $i] P]]
        foreach k [::tst::an::deck_figures tran] {
            set want [dict get $E $k]
            set got [expr {[dict exists $rp lane$i $k] ? [dict get $rp lane$i $k] : "MISSING"}]
            if {[llength $want] == 2} { within "split PRBS7 deck lane$i $k" $got {*}$want [tolof $k] } else { near "split PRBS7 deck lane$i $k" $got $want [tolof $k] }
        }
        check "split PRBS7 deck lane$i has no CM settling (the start-up deck's)" [expr {![dict exists $rp lane$i settle]}]
    }
    near "split PRBS7 deck idd_lane" [dict get $rp idd_lane] $I_lane 1e-9
    check_data "split PRBS7 deck" $bp $rp $L tran
}
lassign [cut_shift $gs $cs 0.0 $::tst::bench::tsettle] gu cu
set bu [file join $tmp split su_0]
write_wave $bu $gu $cu
set ru [analyse "split start-up deck:" startup $bu $L 0 $vdd]
if {$ru ne ""} {
    for {set i 0} {$i < $L} {incr i} {
        near "split start-up deck lane$i settle" [dict get $ru lane$i settle] [dict get [expect [dict get [lindex $lanes $i] P]] settle] [tolof settle]
        check "split start-up deck lane$i has settling alone" [expr {[dict keys [dict get $ru lane$i]] eq "settle"}] [dict keys [dict get $ru lane$i]]
    }
    check_data "split start-up deck" $bu $ru $L startup
}
# the PRBS7 deck's analysis (bench/analyse.tcl) refuses a state file of another instant, a missing
# one, or one without nodes, and takes one of its own instant
set sf [file join $tmp split state.ic]
foreach {name txt ok} [list \
    "the state instant" "* Recorded at simulation time: $t0r\n.ic v(vtr) = 0\n" 1 \
    "another instant (1 ns later)" "* Recorded at simulation time: [expr {$t0r + 1e-9}]\n.ic v(vtr) = 0\n" 0 \
    "no instant line" ".ic v(vtr) = 0\n" 0 \
    "no node" "* Recorded at simulation time: $t0r\n" 0 \
    "missing" "" 0] {
    file delete -force $sf $bp.err $bp.data
    if {$name ne "missing"} { spit $sf $txt }
    set rc [catch {exec tclsh [file join $root bench analyse.tcl] tran $bp $L $nbits $vdd $sf 2>@1} out]
    if {$ok} {
        check "PRBS7 deck analysis with a state file of $name: runs" [expr {!$rc && [file exists $bp.data]}] "rc $rc: $out"
    } else {
        check "PRBS7 deck analysis with a state file of $name: fails, no .data" [expr {$rc && ![file exists $bp.data] && [file exists $bp.err]}] "rc $rc: $out"
    }
}

# ---- 2. polarity: TXP must follow D ------------------------------------------------------
# lane 0 with TXP and TXN exchanged (TXP high when D=0)
set b2 [file join $tmp swapped tb_0]; file mkdir [file dirname $b2]
write_wave $b2 $g [pn [lindex $lanes 0] $g 1]
spit $b2.idd $I_lane
set rc [catch {::tst::an::run single $b2 1 $nbits $vdd} msg]
check "swapped TXP/TXN: the analysis fails" [expr {$rc && [string match "*carries NOT D0*" $msg]}] "rc $rc: $msg"
check "swapped TXP/TXN: no .data for CACE" [expr {![file exists $b2.data]}]
# the same through bench/analyse.tcl, the deck's entry: BASE.err, exit 1
set rc [catch {exec tclsh [file join $root bench analyse.tcl] single $b2 1 $nbits $vdd 2>@1} out]
check "swapped TXP/TXN: bench/analyse.tcl exits 1 with BASE.err" \
    [expr {$rc && [file exists $b2.err] && [string match "*NOT D0*" [slurp $b2.err]]}] "rc $rc: $out"
# the same wave the right way round passes (the check is not always failing)
file delete $b2.err
write_wave $b2 $g [pn [lindex $lanes 0] $g]
set r1 [analyse "unswapped lane 0 alone:" single $b2 1 $nbits $vdd]
if {$r1 ne ""} { near "unswapped lane 0 alone: vod0" [dict get $r1 lane0 vod0] [dict get [lindex $lanes 0] P a0] 2e-6 }
# lane 1 carrying lane 0's data (31 bits apart): fails as not carrying D1
set b3 [file join $tmp crossed tb_0]; file mkdir [file dirname $b3]
write_wave $b3 $g [concat [pn [lindex $lanes 0] $g] [pn [lindex $lanes 0] $g]]
spit $b3.idd [expr {2 * $I_lane}]
set rc [catch {::tst::an::run single $b3 2 $nbits $vdd} msg]
check "lane 1 carrying D0: the analysis fails" [expr {$rc && [string match "lane 1: *does not carry D1*" $msg]}] "rc $rc: $msg"

# ---- 3. the same array in ngspice, through the bench's own control block -----------------
# The deck: the bench's supply source, TXP/TXN as PWL sources, a load on
# VDD of I_lane per lane (twice that in the start-up, and two 10 mA spikes of opposite sign
# in the measured window), then ::tst::bench::tran_control: tran, meas of i(vdd), the negated
# supply current into BASE.idd, wrdata BASE.wave, bench/analyse.tcl. One ngspice thread.
proc pwl_src {name a b pw} {
    set pts [lmap {t v} $pw {format "%.12g %.9g" $t $v}]
    set L [list "$name $a $b PWL("]
    for {set k 0} {$k < [llength $pts]} {incr k 8} { lappend L "+ [join [lrange $pts $k $k+7]]" }
    lappend L "+ )"
    return $L
}
# the largest internal step 1 ns (run.tcl -tmax): the PWL breakpoints set the points
set ::tst::bench::tmax 1e-9
set rd [file join $tmp ngspice]
file mkdir $rd
set deck [list "* test_wave_map: synthetic $L-lane transmitter"]
foreach ln [::tst::bench::header x] { if {![string match .lib* $ln] && ![string match .include* $ln]} { lappend deck $ln } }
lappend deck {*}[lsearch -all -inline [::tst::bench::stimulus $L $nbits] "Vdd *"]
for {set i 0} {$i < $L} {incr i} {
    set ln [lindex $lanes $i]
    set tp [lsort -real -unique [concat [pwl_times [dict get $ln vd]] [pwl_times [dict get $ln cm]]]]
    lassign [pn $ln $tp] p n
    lappend deck {*}[pwl_src Vtxp$i txp$i 0 [concat {*}[lmap t $tp v $p {list $t $v}]]]
    lappend deck {*}[pwl_src Vtxn$i txn$i 0 [concat {*}[lmap t $tp v $n {list $t $v}]]]
}
set It [expr {$L * $I_lane}]
set s1 [expr {$ts + 40.5 * $ui}]; set s2 [expr {$ts + 80.5 * $ui}]
lappend deck {*}[pwl_src Iload vdd 0 [list 0 [expr {2 * $It}] [expr {$ts - 5e-9}] [expr {2 * $It}] [expr {$ts - 4e-9}] $It \
    $s1 $It [expr {$s1 + 0.5e-9}] [expr {$It + 10e-3}] [expr {$s1 + 1e-9}] $It \
    $s2 $It [expr {$s2 + 0.5e-9}] [expr {$It - 10e-3}] [expr {$s2 + 1e-9}] $It $tend $It]]
lappend deck {*}[::tst::bench::tran_control $L $nbits] .end
set vals [dict create PDK_ROOT $::env(PDK_ROOT) PDK sky130A corner tt temperature 27 vdd $vdd \
    DUT_path none simpath $rd filename tb N 0 root $root]
spit [file join $rd deck.spice] [::tst::run::subst_cace [join $deck \n] $vals]
set nbase [file join $rd tb_0]
set tw0 [::tcl::clock::milliseconds]
if {[catch {::tst::run::ngspice $rd [file join $rd deck.spice]} err]} {
    check "ngspice deck ran" 0 $err
} elseif {![file exists $nbase.res.tcl]} {
    check "ngspice deck ran the analysis" 0 [expr {[file exists $nbase.err] ? [slurp $nbase.err] : "see $rd/ngspice.log"}]
} else {
    set twall [expr {([::tcl::clock::milliseconds] - $tw0) / 1000.0}]
    set nres [apply {{f} { source $f; set analysed }} $nbase.res.tcl]
    for {set i 0} {$i < $L} {incr i} { check_lane ngspice $nres $i [dict get [lindex $lanes $i] P] }
    # the deck's cost: its ngspice's CPU seconds (recorded by the analysis it ran: more than none,
    # no more than the run's wall time at one thread) and the transient iterations of its log
    lassign [::tst::an::deck_cost $nbase [file join $rd ngspice.log]] ncpu nit
    check "ngspice deck recorded its CPU ($ncpu s, wall $twall s)" [expr {[string is double -strict $ncpu] && $ncpu > 0 && $ncpu <= $twall}]
    check "ngspice deck's iterations read from its log ($nit)" [expr {[string is integer -strict $nit] && $nit > 0}]
    # supply current: +9 mA per lane in the spec's unit (A), the array total under idd
    set ir [::tst::spec::row idd]
    near "ngspice idd: +$L x $I_lane A (array total, positive)" [dict get $nres idd] $It 1e-7
    near "ngspice [dict get $ir key]: +$I_lane A (per lane)" [dict get $nres [dict get $ir key]] $I_lane 1e-7
    check_data ngspice $nbase $nres $L

    # ---- 4. the checker reads each lane's figure from its own lane ------------------------
    set rf [file join $tmp results.tcl]
    spit $rf [list set results [list [dict merge [dict create bench tran dut tst_tx_s4_l$L corner tt temp 27 vdd $vdd \
        source schematic args [list tran tst_tx_s4_l$L tt 27 $vdd]] $nres]]]
    spit [file join $tmp unmet_empty.tcl] {set ::tst::unmet::entries {}}
    set md [file join $tmp check.md]
    unset -nocomplain ::env(TST_UNMET_STATUS)
    catch {exec tclsh [file join $root tests check_spec.tcl] -dut tst_tx_s4_l$L -source schematic -form typ \
        -results $rf -unmet [file join $tmp unmet_empty.tcl] -rows swing,dvod,vocm,eye_h,trise,tfall,dyncm,idd -md $md 2>@1} out
    set rows {}
    foreach ln [split [string map {\\| \x01} [slurp $md]] \n] {
        set c [lmap x [split $ln |] {string map {\x01 |} [string trim $x]}]
        if {[llength $c] > 7} { dict set rows [lindex $c 1] [lindex $c 6]; dict set maxcol [lindex $c 1] [lindex $c 7] }
    }
    # the swing's max column is the larger data state (vod_max, its upper limit's figure); the
    # larger state is D=0 on even lanes, D=1 on odd ones
    set r [::tst::spec::row swing]
    for {set i 0} {$i < $L} {incr i} {
        set nm "[dict get $r name] (lane$i)"
        set want [expr {[lindex [dict get [expect [dict get [lindex $lanes $i] P]] vod_max] 0] * [dict get $r scale]}]
        set got [expr {[info exists maxcol] && [dict exists $maxcol $nm] ? [dict get $maxcol $nm] : "MISSING"}]
        near "check_spec swing/lane$i max column: lane $i's larger data state" $got $want [expr {1e-3 * abs($want)}]
    }
    foreach id {swing dvod vocm eye_h trise tfall dyncm} {
        set r [::tst::spec::row $id]; set k [dict get $r key]
        for {set i 0} {$i < $L} {incr i} {
            set nm "[dict get $r name] (lane$i)"
            set want [expr {[lindex [dict get [expect [dict get [lindex $lanes $i] P]] $k] 0] * [dict get $r scale]}]
            set got [expr {[dict exists $rows $nm] ? [dict get $rows $nm] : "MISSING"}]
            near "check_spec $id/lane$i shows lane $i's figure" $got $want [expr {1e-3 * abs($want)}]
        }
    }
    set nm [dict get $ir name]
    near "check_spec idd shows $I_lane A in [dict get $ir unit]" [expr {[dict exists $rows $nm] ? [dict get $rows $nm] : "MISSING"}] \
        [expr {$I_lane * [dict get $ir scale]}] 1e-3
}

# ---- 3b. the PRBS7 deck's own control block (::tst::bench::prbs_control) in ngspice ----------
# The same sources and load from the state instant on (t' = t - trestore), the deck's VDD and
# breakpoint-node sources (::tst::bench::stimulus_restored) and a state file of that instant: the
# supply current over the measured window of the PRBS7 deck, +I_lane per lane.
set rd2 [file join $tmp ngspice_prbs]
file mkdir $rd2
# a PWL point list seen from t0 on (the product's ::tst::bench::pwl_at gives its value at t0)
proc shifted {pw t0} {
    set out [list 0 [::tst::bench::pwl_at $pw $t0]]
    foreach {t v} $pw { if {$t > $t0} { lappend out [expr {$t - $t0}] $v } }
    return $out
}
set deck [list "* test_wave_map: synthetic $L-lane transmitter, PRBS7 deck"]
foreach ln [::tst::bench::header x] { if {![string match .lib* $ln] && ![string match .include* $ln]} { lappend deck $ln } }
lappend deck {*}[lsearch -all -inline -regexp [::tst::bench::stimulus_restored $L $nbits] {^(Vdd|Vtr) }]
for {set i 0} {$i < $L} {incr i} {
    set ln [lindex $lanes $i]
    set tp [lsort -real -unique [concat [pwl_times [dict get $ln vd]] [pwl_times [dict get $ln cm]] [list $t0r]]]
    lassign [pn $ln $tp] p n
    lappend deck {*}[pwl_src Vtxp$i txp$i 0 [shifted [concat {*}[lmap t $tp v $p {list $t $v}]] $t0r]]
    lappend deck {*}[pwl_src Vtxn$i txn$i 0 [shifted [concat {*}[lmap t $tp v $n {list $t $v}]] $t0r]]
}
lappend deck {*}[pwl_src Iload vdd 0 [shifted [list 0 [expr {2 * $It}] [expr {$ts - 5e-9}] [expr {2 * $It}] [expr {$ts - 4e-9}] $It \
    $s1 $It [expr {$s1 + 0.5e-9}] [expr {$It + 10e-3}] [expr {$s1 + 1e-9}] $It \
    $s2 $It [expr {$s2 + 0.5e-9}] [expr {$It - 10e-3}] [expr {$s2 + 1e-9}] $It $tend $It] $t0r]]
lappend deck {*}[::tst::bench::prbs_control tran $L $nbits] .end
set sf2 [file join $rd2 state.ic]
spit $sf2 "* Recorded at simulation time: $t0r\n.ic v(vtr) = 0"
spit [file join $rd2 deck.spice] [::tst::run::subst_cace [join $deck \n] [dict merge $vals [dict create simpath $rd2 state $sf2]]]
set nb2 [file join $rd2 tb_0]
if {[catch {::tst::run::ngspice $rd2 [file join $rd2 deck.spice]} err]} {
    check "ngspice PRBS7 deck ran" 0 $err
} elseif {![file exists $nb2.res.tcl]} {
    check "ngspice PRBS7 deck ran the analysis" 0 [expr {[file exists $nb2.err] ? [slurp $nb2.err] : "see $rd2/ngspice.log"}]
} else {
    set pres [apply {{f} { source $f; set analysed }} $nb2.res.tcl]
    near "ngspice PRBS7 deck idd: +$L x $I_lane A (array total over its window)" [dict get $pres idd] $It 1e-7
    near "ngspice PRBS7 deck idd_lane: +$I_lane A" [dict get $pres idd_lane] $I_lane 1e-7
    for {set i 0} {$i < $L} {incr i} {
        set E [expect [dict get [lindex $lanes $i] P]]
        foreach k {vod vod_max eye_h trise tfall vcm_pp} {
            set want [dict get $E $k]
            set got [dict get $pres lane$i $k]
            if {[llength $want] == 2} { within "ngspice PRBS7 deck lane$i $k" $got {*}$want [tolof $k] } else { near "ngspice PRBS7 deck lane$i $k" $got $want [tolof $k] }
        }
    }
}

# ---- CM settling judged inside the start-up window (::tst::an::cm_settle) -------------------
# CM = vcm + A step at time tx (a 1 ns ramp); TXP/TXN = CM +- 0.1 V on a 1 ns grid to tsettle.
# The 1-clock average reaches the final level (within tol) tol/A of a period before the step's
# end plus one period: settle = tx + per * (1 - tol/A). A step within the last two clock
# periods leaves the window unsettled (-1); a step in the first period settles at per.
proc cmstep {tx A} {
    set tvs {}; set vps {}; set vns {}
    for {set x 0.0} {$x <= $::tst::bench::tsettle + 1e-15} {set x [expr {$x + 1e-9}]} {
        set cm [expr {1.0 + ($x <= $tx ? 0.0 : ($x >= $tx + 1e-9 ? $A : $A * ($x - $tx) / 1e-9))}]
        lappend tvs $x; lappend vps [expr {$cm + 0.1}]; lappend vns [expr {$cm - 0.1}]
    }
    ::tst::an::cm_settle $tvs $vps $vns
}
set A [expr {-5 * $tol_cm}]
foreach tx [list [expr {3.5 * $per}] [expr {8.2 * $per}]] {
    near "cm_settle: a step at [format %.0f [expr {$tx * 1e9}]] ns settles one period later" [cmstep $tx $A] \
        [expr {$tx + 0.5e-9 + $per * (1 - $tol_cm / abs($A))}] 0.3e-9
}
foreach tx [list [expr {$::tst::bench::tsettle - 1.5 * $per}] [expr {$::tst::bench::tsettle - 0.3 * $per}]] {
    near "cm_settle: a step at [format %.0f [expr {$tx * 1e9}]] ns, in the window's last two periods: -1 (not settled)" [cmstep $tx $A] -1 0
}
near "cm_settle: a step smaller than tol at 1150 ns does not unsettle" [cmstep 1.15e-6 [expr {0.5 * $tol_cm}]] $per 0.3e-9

puts "$::npass passed, $::nfail failed"
exit [expr {$::nfail > 0}]
