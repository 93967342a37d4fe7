#!/usr/bin/env tclsh
# The checker (tests/check_spec.tcl) cannot pass what did not happen, and every limit of the
# table can fail. Results are written from the spec table itself (a value inside every
# limit), then one thing is planted per case and the verdict and exit code required:
#   * every row's min and max: a value just past it fails (1e-3 of the band, or of the limit),
#     just inside passes, planted on the figure that side is judged on (the swing: its max on
#     the larger data state, vod_max); on the four-lane instance the same in lane 3 alone fails
#     lane 3's row only; over the short form's five conditions (three seeds for the MC rows) the
#     same in one condition fails the row naming that condition alone; the area row on a copy
#     of the checker with a planted GDS view (one lane just past / inside the limit; two lanes
#     whose pitch is past while their box is inside, and the reverse; none; a garbled one)
#   * the swing's min/typ/max columns over two conditions in both orders: min of vod, max of
#     vod_max
#   * CM settling -1 (never settled in the window), NaN, Inf, a missing figure, a FAILED run,
#     a missing results file: FAIL
#   * a four-lane instance: one bad lane fails only its own row; the supply-current row
#     (array total / lanes) is judged once per instance, not once per lane
#   * the MC rows at each MC condition of the form (::tst::spec::mc_conditions; -mcform): one
#     condition just past fails its own row alone; a condition without runs, a failed run there
#     and runs at a condition the form does not judge fail; a planted MC entry of the unmet list
#     (its runs by seed) is XFAIL while they fail and XPASS when one passes
#   * the unmet list (a planted list, -unmet): a listed failing condition is XFAIL (exit 0),
#     a listed condition that passes is XPASS (exit 1), a failure at an unlisted condition of
#     a listed row is FAIL (exit 1)
#   tclsh tests/test_checker.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
# planted cases must not leave verdicts in make test's record of the real unmet list
unset -nocomplain ::env(TST_UNMET_STATUS)
set tmp [file join $root build test_checker]
file delete -force $tmp; file mkdir $tmp
set nfail 0; set nok 0
proc check {name ok {why ""}} {
    global nfail nok
    if {$ok} { incr nok; puts "ok    $name" } else { incr nfail; puts "FAIL  $name $why" }
}

# a result dict of bench b (tran, stb, mc, farend) with every figure inside its limits
proc inside {row} {
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne "" && $hi ne ""} { return [expr {($lo + $hi) / 2.0}] }
    if {$lo ne ""} { return [expr {$lo == 0 ? 1e-7 : $lo * 1.5}] }
    if {$hi ne ""} { return [expr {$hi / 2.0}] }
    return 1.0
}
proc result {bench l {cond {tt 27 1.8}} {seed ""}} {
    lassign $cond k t v
    set r [dict create bench $bench corner $k temp $t vdd $v args [list $bench x $k $t $v]]
    if {$seed ne ""} { dict set r args [list tran x $k $t $v -seed $seed] }
    foreach row [::tst::spec::rows] {
        if {[dict get $row bench] ne $bench} continue
        set x [inside $row]
        # every figure the row is judged on (the swing: vod and vod_max)
        foreach k [lmap p [::tst::spec::judged $row] {lindex $p 0}] {
            if {[dict get $row scope] eq "instance"} { dict set r $k $x; continue }
            for {set i 0} {$i < $l} {incr i} { dict set r lane$i $k $x }
        }
    }
    return $r
}
# the figure a row's limit on side (min|max) is judged on (::tst::spec::judged)
proc sidekey {row side} {
    foreach p [::tst::spec::judged $row] {
        lassign $p k lo hi
        if {[expr {$side eq "min" ? $lo : $hi}] ne ""} { return $k }
    }
    error "row [dict get $row id] has no $side limit"
}
# run the checker on a results list; returns {rc stdout}
set ncase 0
proc run {results dut args} {
    global tmp root ncase
    set f [file join $tmp case[incr ncase].tcl]
    set fh [open $f w]; puts $fh [list set results $results]; close $fh
    # judged against an empty unmet list unless the case plants one (-unmet in args wins)
    set empty [file join $tmp unmet_empty.tcl]
    if {![file exists $empty]} { set fh [open $empty w]; puts $fh {set ::tst::unmet::entries {}}; close $fh }
    set rc [catch {exec tclsh [file join $root tests check_spec.tcl] -dut $dut -source schematic -unmet $empty -results $f {*}$args 2>@1} out]
    return [list $rc $out]
}
# status of row id in the checker's output; an MC row is judged at each MC condition on its own
# (rows <id>@<condition>): the worst of them (FAIL, XPASS, XFAIL, PASS, INFO) unless id names one
proc status {out id} {
    set got {}
    foreach ln [split $out \n] {
        if {[regexp {^(\S+)\s} $ln -> first] && ($first eq $id || [string match $id@* $first]) && [regexp {\s(PASS|FAIL|XFAIL|XPASS|INFO)(\s|$)} $ln -> s]} { lappend got $s }
    }
    foreach s {FAIL XPASS XFAIL PASS INFO} { if {$s in $got} { return $s } }
    return ""
}
set rowsrun [lmap r [::tst::spec::rows] {expr {[dict get $r bench] in {tran stb mc} ? [dict get $r id] : [continue]}}]
# the MC runs of a condition {corner temp vdd} run at its mismatch section (::tst::spec::mm_section)
proc mmc {c} { lreplace $c 0 0 [::tst::spec::mm_section [lindex $c 0]] }
# id of the row of an MC condition in the checker's output
proc mcid {id c} { return $id@[join $c _] }
# the MC runs (seed 1) at every MC condition of the short form (the check's default form) follow
# the tran, stb and first MC results
proc base {l} { concat [list [result tran $l] [result stb $l]] [lmap c [::tst::spec::mc_conditions short] { result mc $l [mmc $c] 1 }] }

# 0. the unplanted results pass every row
lassign [run [base 1] tst_tx_s4_l1 -rows $rowsrun] rc out
check "inside every limit: exit 0" [expr {$rc == 0}] [lindex [split $out \n] end]
foreach id $rowsrun { check "inside: $id PASS/INFO" [expr {[status $out $id] in {PASS INFO}}] "got [status $out $id]" }

# 1. just past each limit, each side, each row with a limit
foreach row [::tst::spec::rows] {
    if {[dict get $row bench] ni {tran stb mc} || [dict get $row info]} continue
    set lo [dict get $row min]; set hi [dict get $row max]
    set band [expr {$lo ne "" && $hi ne "" ? $hi - $lo : max(abs($lo ne "" ? $lo : 0), abs($hi ne "" ? $hi : 0), 1e-9)}]
    foreach {side lim sgn} [list min $lo -1 max $hi 1] {
        if {$lim eq ""} continue
        foreach {what d} [list "just past" [expr {$sgn * 1e-3 * $band}] "just inside" [expr {-$sgn * 1e-3 * $band}]] {
            set res [base 1]
            set i [lsearch -exact {tran stb mc} [dict get $row bench]]
            set r [lindex $res $i]
            set v [expr {$lim + $d}]
            # planted on the figure this side is judged on (the swing's max: the larger data state,
            # its min: the smaller), the row's other figure left inside
            set k [sidekey $row $side]
            if {[dict get $row scope] eq "instance"} { dict set r $k $v } else { dict set r lane0 $k $v }
            lset res $i $r
            lassign [run $res tst_tx_s4_l1 -rows [dict get $row id]] rc out
            set want [expr {$what eq "just past" ? "FAIL" : "PASS"}]
            check "[dict get $row id] $what its $side ([format %.6g $v]): $want" \
                [expr {[status $out [dict get $row id]] eq $want && $rc == ($want eq "FAIL")}] "got [status $out [dict get $row id]] rc $rc"
        }
    }
}

# 1b. the same on the four-lane instance, planted in its last lane (lane 3): the lane's own row
#     fails, the other lanes pass (an analysis or checker that reads lane 0 only cannot pass)
foreach row [::tst::spec::rows] {
    if {[dict get $row bench] ni {tran stb mc} || [dict get $row info] || [dict get $row scope] eq "instance"} continue
    set lo [dict get $row min]; set hi [dict get $row max]
    set band [expr {$lo ne "" && $hi ne "" ? $hi - $lo : max(abs($lo ne "" ? $lo : 0), abs($hi ne "" ? $hi : 0), 1e-9)}]
    set id [dict get $row id]
    foreach {side lim sgn} [list min $lo -1 max $hi 1] {
        if {$lim eq ""} continue
        foreach {what d} [list "just past" [expr {$sgn * 1e-3 * $band}] "just inside" [expr {-$sgn * 1e-3 * $band}]] {
            set res [base 4]
            set i [lsearch -exact {tran stb mc} [dict get $row bench]]
            set r [lindex $res $i]
            set v [expr {$lim + $d}]
            dict set r lane3 [sidekey $row $side] $v
            lset res $i $r
            lassign [run $res tst_tx_s4_l4 -rows $id] rc out
            set want [expr {$what eq "just past" ? "FAIL" : "PASS"}]
            set others [lsort -unique [lmap k {0 1 2} {status $out $id/lane$k}]]
            check "4 lanes: $id lane 3 $what its $side ([format %.6g $v]): $want, lanes 0-2 PASS" \
                [expr {[status $out $id/lane3] eq $want && $others eq "PASS" && $rc == ($want eq "FAIL")}] \
                "got lane3 [status $out $id/lane3], lanes 0-2 $others, rc $rc"
        }
    }
}

# 1c. over several conditions (the short form's; three seeds for the MC rows): just past in ONE
#     condition, the others inside, fails the row naming that condition alone; just inside passes
set sconds [::tst::spec::conditions short]
foreach row [::tst::spec::rows] {
    if {[dict get $row bench] ni {tran stb mc} || [dict get $row info]} continue
    set lo [dict get $row min]; set hi [dict get $row max]
    set band [expr {$lo ne "" && $hi ne "" ? $hi - $lo : max(abs($lo ne "" ? $lo : 0), abs($hi ne "" ? $hi : 0), 1e-9)}]
    set id [dict get $row id]; set b [dict get $row bench]
    foreach {side lim sgn} [list min $lo -1 max $hi 1] {
        if {$lim eq ""} continue
        foreach {what d} [list "just past" [expr {$sgn * 1e-3 * $band}] "just inside" [expr {-$sgn * 1e-3 * $band}]] {
            set res {}; set at ""
            if {$b eq "mc"} {
                set tc [mmc [lindex [::tst::spec::mc_conditions typ] 0]]
                foreach sd {1 2 3} { lappend res [result mc 1 $tc $sd] }
                set pi 1; set at "[join $tc { }] seed2"
            } else {
                foreach c $sconds { lappend res [result $b 1 $c] }
                set pi 2; set at [lindex $sconds 2]
            }
            set r [lindex $res $pi]
            set v [expr {$lim + $d}]
            set k [sidekey $row $side]
            if {[dict get $row scope] eq "instance"} { dict set r $k $v } else { dict set r lane0 $k $v }
            lset res $pi $r
            lassign [run $res tst_tx_s4_l1 -form [expr {$b eq "mc" ? "mc" : "short"}] -rows $id] rc out
            set want [expr {$what eq "just past" ? "FAIL" : "PASS"}]
            set line [lsearch -inline -regexp [split $out \n] "^${id}(@\\S*)?\\s"]
            set named [expr {$want eq "PASS" || [string match "*fails at $at (not*" $line]}]
            check "[llength $res] conditions: $id $what its $side at $at only: $want[expr {$want eq "FAIL" ? " naming $at alone" : ""}]" \
                [expr {[status $out $id] eq $want && $rc == ($want eq "FAIL") && $named}] "got [status $out $id] rc $rc: $line"
        }
    }
}

# 1d. the swing row is judged on two figures: its lower limit on the smaller data state (vod),
#     its upper on the larger (vod_max). The min column is the least vod, the max column the
#     greatest vod_max, typ the vod at tt 27 C 1.8 V, whichever order the conditions come in.
proc col_of {md name idx} {
    set fh [open $md]; set t [read $fh]; close $fh
    foreach ln [split $t \n] {
        set c [lmap x [split [string map {\\| ""} $ln] |] {string trim $x}]
        if {[string match "[string map {| ""} $name]*" [lindex $c 1]]} { return [lindex $c $idx] }
    }
    return ""
}
set sw [::tst::spec::row swing]
foreach order {{0 1} {1 0}} {
    set two [list [result tran 1 {tt 27 1.8}] [result tran 1 {fs -40 1.71}]]
    foreach i {0 1} {vv vm} {0.330 0.372 0.325 0.360} {
        set r [lindex $two $i]; dict set r lane0 vod $vv; dict set r lane0 vod_max $vm; lset two $i $r
    }
    set rs [lmap i $order {lindex $two $i}]
    set md [file join $tmp swing[incr ncase].md]
    lassign [run $rs tst_tx_s4_l1 -rows swing -md $md] rc out
    set got [lmap i {5 6 7} {col_of $md [dict get $sw name] $i}]
    check "swing over two conditions (order $order): min 325 (least vod), typ 330, max 372 (greatest vod_max), PASS" \
        [expr {$rc == 0 && [llength [lsearch -all -inline -not $got ""]] == 3 && abs([lindex $got 0]-325) < 0.05 && abs([lindex $got 1]-330) < 0.05 && abs([lindex $got 2]-372) < 0.05}] "got min/typ/max $got rc $rc"
}
# an information row (no limit) names no worst case, whichever order the conditions come in
set gr [::tst::spec::row cm_gain]
foreach order {{0 1} {1 0}} {
    set two [list [result stb 1 {tt 27 1.8}] [result stb 1 {fs 125 1.89}]]
    set rs [lmap i $order {lindex $two $i}]
    set md [file join $tmp info[incr ncase].md]
    lassign [run $rs tst_tx_s4_l1 -rows cm_gain -md $md] rc out
    check "information row cm_gain (order $order): INFO, no worst case" [expr {[status $out cm_gain] eq "INFO" && [col_of $md [dict get $gr name] 9] eq ""}] "worst '[col_of $md [dict get $gr name] 9]'"
}
# the larger state past the upper limit with the smaller inside, and the smaller past the lower
# with the larger inside: each fails (a checker that takes one figure for both sides passes one)
foreach {name vv vm} [list "larger state 385.4 mV, smaller 350 mV" 0.350 0.3854 "smaller state 314.6 mV, larger 350 mV" 0.3146 0.350] {
    set res [base 1]; set r [lindex $res 0]; dict set r lane0 vod $vv; dict set r lane0 vod_max $vm; lset res 0 $r
    lassign [run $res tst_tx_s4_l1 -rows swing] rc out
    check "swing: $name: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
}

# 1f. the MC rows are judged at each MC condition of the form (::tst::spec::mc_conditions), each
#     condition its own row: a figure just past at one condition fails that condition's row alone;
#     a condition without runs, a failed run at one, and runs at a condition the form does not
#     judge each fail; -mcform names the conditions judged
set mcs [::tst::spec::mc_conditions short]
set sw [::tst::spec::row mc_swing]
proc mcres {conds {seeds 1}} { set R {}; foreach c $conds { foreach sd $seeds { lappend R [result mc 1 [mmc $c] $sd] } }; return $R }
set past [expr {[dict get $sw min] - 1e-3 * ([dict get $sw max] - [dict get $sw min])}]
foreach i [list 1 [expr {[llength $mcs] - 1}]] {
    set res [mcres $mcs]; set r [lindex $res $i]; dict set r lane0 vod $past; lset res $i $r
    lassign [run $res tst_tx_s4_l1 -rows mc_swing] rc out
    set others [lsort -unique [lmap c $mcs { expr {$c eq [lindex $mcs $i] ? [continue] : [status $out [mcid mc_swing $c]]} }]]
    check "MC at the short form's [llength $mcs] conditions: mc_swing just past at [lindex $mcs $i] alone: its row FAIL, the others PASS" \
        [expr {$rc == 1 && [status $out [mcid mc_swing [lindex $mcs $i]]] eq "FAIL" && $others eq "PASS"}] "got [status $out [mcid mc_swing [lindex $mcs $i]]], others $others, rc $rc"
}
lassign [run [mcres $mcs] tst_tx_s4_l1 -rows mc_swing] rc out
check "MC at every condition of the short form, inside: PASS at each ([llength $mcs] rows)" \
    [expr {$rc == 0 && [llength [lsearch -all -regexp [split $out \n] {^mc_swing@\S+\s.*PASS}]] == [llength $mcs]}] "rc $rc"
set miss [lindex $mcs end]
lassign [run [mcres [lrange $mcs 0 end-1]] tst_tx_s4_l1 -rows mc_swing] rc out
check "MC without runs at $miss: its row FAIL (no MC run), the others PASS" \
    [expr {$rc == 1 && [status $out [mcid mc_swing $miss]] eq "FAIL" && [string match "*no MC run at [join $miss { }]*" $out]
        && [lsort -unique [lmap c [lrange $mcs 0 end-1] {status $out [mcid mc_swing $c]}]] eq "PASS"}] "rc $rc"
lassign $miss k t v
set res [concat [mcres $mcs] [list [dict create bench mc args [list tran x [::tst::spec::mm_section $k] $t $v -seed 2] failed 1]]]
lassign [run $res tst_tx_s4_l1 -rows mc_cm] rc out
check "MC: a failed run at $miss beside a good one: that condition's row FAIL, the others PASS" \
    [expr {$rc == 1 && [status $out [mcid mc_cm $miss]] eq "FAIL" && [lsort -unique [lmap c [lrange $mcs 0 end-1] {status $out [mcid mc_cm $c]}]] eq "PASS"}] "rc $rc"
set typc [::tst::spec::mc_conditions typ]
lassign [run [mcres $mcs] tst_tx_s4_l1 -rows mc_cm -mcform typ] rc out
set stray [lmap c $mcs { expr {$c in $typc ? [continue] : $c} }]
check "MC runs at the short form's conditions judged at the typ form's: [llength $stray] stray condition(s) FAIL, [join [lindex $typc 0] { }] PASS" \
    [expr {$rc == 1 && [status $out [mcid mc_cm [lindex $typc 0]]] eq "PASS" && [llength $stray]
        && [llength [lsearch -all -regexp [split $out \n] {^mc@\S+\s.*FAIL}]] == [llength $stray]}] "rc $rc"
set cic [::tst::spec::mc_conditions ci]
lassign [run [mcres $cic {1 2}] tst_tx_s4_l1 -form ci -rows mc_cm,mc_dcd,mc_swing] rc out
check "MC of the ci form at [join [lmap c $cic {join $c { }}] {, }], two seeds: PASS" \
    [expr {$rc == 0 && [status $out [mcid mc_swing [lindex $cic 0]]] eq "PASS" && [status $out [mcid mc_dcd [lindex $cic 0]]] eq "PASS"}] "rc $rc: $out"
lassign [run [mcres $cic {1 2}] tst_tx_s4_l1 -form typ -rows mc_cm] rc out
check "MC runs of the ci form judged at the typ form's condition: FAIL (no run there, runs elsewhere)" \
    [expr {$rc == 1 && [status $out [mcid mc_cm [lindex $typc 0]]] eq "FAIL" && [status $out mc] eq "FAIL"}] "rc $rc"
# an MC unmet entry names its runs ("<section> temp vdd seedN"): XFAIL while both fail, XPASS when one passes
set cc [lindex $cic 0]; set cm [mmc $cc]
set ul [file join $tmp unmet_mc.tcl]
set fh [open $ul w]
puts $fh "# deliberate test input (tests/test_checker.tcl): a planted MC entry of the unmet list"
puts $fh [list set ::tst::unmet::entries [list [list id case-mc kind row what planted row mc_swing dut tst_tx_s4_l1 source schematic form mc lanes all \
    at [list "[join $cm { }] seed1" "[join $cm { }] seed2"] figure x measured test reason test attempts {}]]]
close $fh
set two [mcres $cic {1 2}]
foreach i {0 1} { set r [lindex $two $i]; dict set r lane0 vod $past; lset two $i $r }
lassign [run $two tst_tx_s4_l1 -form ci -rows mc_swing -unmet $ul] rc out
check "MC: both listed runs fail: XFAIL, exit 0" [expr {$rc == 0 && [status $out [mcid mc_swing $cc]] eq "XFAIL"}] "got [status $out [mcid mc_swing $cc]] rc $rc"
set r [lindex $two 1]; dict set r lane0 vod [dict get [result mc 1 $cm 2] lane0 vod]; lset two 1 $r
lassign [run $two tst_tx_s4_l1 -form ci -rows mc_swing -unmet $ul] rc out
check "MC: a listed run passes: XPASS, exit 1" [expr {$rc == 1 && [status $out [mcid mc_swing $cc]] eq "XPASS"}] "got [status $out [mcid mc_swing $cc]] rc $rc"

# 1e. the area row (a figure of the layout, read from the instance's GDS view by bench/area.tcl):
#     on a copy of the checker's files, a planted GDS view (tests/cases/area_plant.py) of
#     tst_tx_s4_l1 whose lane box puts the area just past / just inside the limit (height 50 um,
#     width 1e-3 of the limit either side, on the kit's 5 nm grid); of tst_tx_s4_l2 whose lane
#     pitch is past the limit while the box is inside, and the box past while the pitch is closer
#     (a reader that took the smaller passes one), both inside; no GDS view and a garbled one fail
set tree [file join $tmp tree]
foreach f {tests/check_spec.tcl spec/spec.tcl spec/unmet.tcl bench/area.tcl bench/lib/dut.tcl compiler/lib/ngspice.tcl layout/contract.tcl} {
    file mkdir [file dirname [file join $tree $f]]; file copy -force [file join $root $f] [file join $tree $f]
}
set arow [::tst::spec::row area]
# dut: the instance; gds: "" (none), "garbled", or {lw lh ys} planted
proc area_case {name dut gds want} {
    global tree tmp root
    set g [file join $tree build views $dut gds $dut.gds]
    file delete -force [file join $tree build views]
    file mkdir [file dirname $g]
    if {$gds eq "garbled"} {
        set fh [open $g w]; puts $fh "deliberate test input (tests/test_checker.tcl): not a GDS file"; close $fh
    } elseif {$gds ne ""} {
        lassign $gds lw lh ys
        regexp {_s(\d+)_} $dut -> n
        exec klayout -b -r [file join $root tests cases area_plant.py] -rd out=$g -rd top=$dut -rd lane=tst_lane_s$n -rd lw=$lw -rd lh=$lh -rd ys=$ys
    }
    set rc [catch {exec tclsh [file join $tree tests check_spec.tcl] -dut $dut -source schematic -unmet [file join $tmp unmet_empty.tcl] -results [file join $tmp case1.tcl] -rows area 2>@1} out]
    check "area: $name: $want" [expr {[status $out area] eq $want && $rc == ($want eq "FAIL")}] "got [status $out area] rc $rc: [lsearch -inline -regexp [split $out \n] {^area\s}]"
}
set amax [dict get $arow max]
# the width (um, 5 nm grid) that makes lane height h x width = amax x (1 + d)
proc awidth {h d} { global amax; format %.3f [expr {round($amax * (1 + $d) / ($h * 1e-6) / 0.005) * 0.005}] }
foreach {what d want} {"just past its max" 1e-3 FAIL "just inside its max" -1e-3 PASS} {
    set w [awidth 50.0 $d]
    area_case "one lane $w x 50 um, $what ([format %.6g [expr {$w * 50e-6}]] mm2)" tst_tx_s4_l1 [list $w 50.0 2.0] $want
}
set w [awidth 50.0 0]
area_case "two lanes $w x 49.9 um at a pitch of 50.05 um: the pitch past its max, the box inside" tst_tx_s4_l2 [list $w 49.9 {2.0 52.05}] FAIL
area_case "two lanes $w x 50.05 um at a pitch of 49.95 um: the box past its max, the pitch inside" tst_tx_s4_l2 [list $w 50.05 {2.0 51.95}] FAIL
area_case "two lanes $w x 49.95 um at a pitch of 49.95 um: both inside" tst_tx_s4_l2 [list $w 49.95 {2.0 51.95}] PASS
area_case "no GDS view (not tiled)" tst_tx_s4_l1 "" FAIL
area_case "a GDS view that is not GDS" tst_tx_s4_l1 garbled FAIL

# 2. what did not happen
foreach {name val} {"settle -1 (never settled)" -1 "settle just below its validity bound 0" -1e-12 "settle NaN" NaN "settle nan (printf)" nan "settle Inf" Inf "settle text" never} {
    set res [base 1]; set r [lindex $res 0]; dict set r lane0 settle $val; lset res 0 $r
    lassign [run $res tst_tx_s4_l1 -rows cm_settle] rc out
    check "$name: FAIL" [expr {$rc == 1 && [status $out cm_settle] eq "FAIL"}] "got [status $out cm_settle] rc $rc"
}
set res [base 1]; set r [lindex $res 0]; dict unset r lane0 vod; lset res 0 $r
lassign [run $res tst_tx_s4_l1 -rows swing] rc out
check "missing figure: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
set res [list [result tran 1] [dict create bench tran args "tran x fs -40 1.71" failed 1]]
lassign [run $res tst_tx_s4_l1 -rows swing] rc out
check "one FAILED run beside a good one: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
lassign [run {} tst_tx_s4_l1 -rows swing] rc out
check "no results at all: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
set rc [catch {exec tclsh [file join $root tests check_spec.tcl] -dut tst_tx_s4_l1 -results [file join $tmp nosuchfile.tcl] -rows swing 2>@1} out]
check "missing results file: exit 1" [expr {$rc == 1}] $out

# 3. four lanes: a bad lane fails its own row only; idd judged once (array total / lanes)
set res [base 4]; set r [lindex $res 0]; dict set r lane2 vod 0.2; lset res 0 $r
lassign [run $res tst_tx_s4_l4 -rows {swing idd}] rc out
check "4 lanes, lane2 swing low: swing/lane2 FAIL" [expr {[status $out swing/lane2] eq "FAIL" && $rc == 1}] "got [status $out swing/lane2]"
check "4 lanes, lane2 swing low: lanes 0 1 3 PASS" [expr {[lsort -unique [lmap i {0 1 3} {status $out swing/lane$i}]] eq "PASS"}]
set nidd [llength [lsearch -all -regexp [split $out \n] {^idd(/lane\d)?\s}]]
check "4 lanes: the supply row once per instance" [expr {$nidd == 1 && [status $out idd] eq "PASS"}] "$nidd idd rows"

# 4. the unmet list: a planted list of one row entry
set ul [file join $tmp unmet_case.tcl]
set fh [open $ul w]
puts $fh {set ::tst::unmet::entries {
    {id case-swing kind row what "planted" row swing dut tst_tx_s4_l1 source schematic form short lanes all
     at {"fs -40 1.71"} figure "200 mV" measured "test" reason "test" attempts {}}
}}
close $fh
set lowc {fs -40 1.71}
proc twocond {v1 v2} {
    set a [result tran 1]; dict set a lane0 vod $v1
    set b [result tran 1 {fs -40 1.71}]; dict set b lane0 vod $v2
    list $a $b
}
set lo [dict get [::tst::spec::row swing] min]
lassign [run [twocond [expr {$lo + 0.01}] [expr {$lo - 0.01}]] tst_tx_s4_l1 -rows swing -unmet $ul] rc out
check "listed condition fails: XFAIL, exit 0" [expr {$rc == 0 && [status $out swing] eq "XFAIL"}] "got [status $out swing] rc $rc"
lassign [run [twocond [expr {$lo + 0.01}] [expr {$lo + 0.01}]] tst_tx_s4_l1 -rows swing -unmet $ul] rc out
check "listed condition passes: XPASS, exit 1" [expr {$rc == 1 && [status $out swing] eq "XPASS"}] "got [status $out swing] rc $rc"
lassign [run [twocond [expr {$lo - 0.01}] [expr {$lo - 0.01}]] tst_tx_s4_l1 -rows swing -unmet $ul] rc out
check "unlisted condition fails beside a listed one: FAIL, exit 1" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
lassign [run [twocond [expr {$lo + 0.01}] [expr {$lo - 0.01}]] tst_tx_s4_l1 -rows swing -source rcx -unmet $ul] rc out
check "entry of another source does not excuse: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"
lassign [run [twocond [expr {$lo + 0.01}] [expr {$lo - 0.01}]] tst_tx_s4_l1 -rows swing -form long -unmet $ul] rc out
check "entry of the short form does not excuse the long form: FAIL" [expr {$rc == 1 && [status $out swing] eq "FAIL"}] "got [status $out swing] rc $rc"

# typ is the value at tt 27 C 1.8 V, not at tt 27 C 1.89 V (a glob once took whichever came first):
# swing 352 mV at 1.8 V, 370 mV at 1.89 V, in both orders; typ read from the markdown report
proc typ_of {md name} {
    set fh [open $md]; set t [read $fh]; close $fh
    foreach ln [split $t \n] {
        set c [lmap x [split [string map {\\| ""} $ln] |] {string trim $x}]
        if {[string match "[string map {| ""} $name]*" [lindex $c 1]]} { return [lindex $c 6] }
    }
    return ""
}
foreach order {{1.89 1.8} {1.8 1.89}} {
    set rs {}
    foreach v $order {
        set r [result tran 1 [list tt 27 $v]]
        dict set r lane0 vod [expr {$v == 1.8 ? 0.352 : 0.370}]
        lappend rs $r
    }
    set md [file join $tmp typ[incr ncase].md]
    lassign [run $rs tst_tx_s4_l1 -form long -rows swing -md $md] rc out
    set ty [expr {[file exists $md] ? [typ_of $md [dict get [::tst::spec::row swing] name]] : ""}]
    check "typ of the swing = tt 27 C 1.8 V (results $order)" [expr {$ty ne "" && abs($ty - 352.0) < 0.05}] "typ '$ty'"
}

# 5. the printed list (spec/unmet.tcl -report) fails on a stale or invalid entry
proc report {entries records} {
    global tmp root ncase
    set d [file join $tmp report[incr ncase]]
    file mkdir [file join $d status]
    set fh [open [file join $d list.tcl] w]; puts $fh [list set ::tst::unmet::entries $entries]; close $fh
    set fh [open [file join $d status 1.tcl] w]
    foreach r $records { puts $fh $r }
    close $fh
    set rc [catch {exec tclsh [file join $root spec unmet.tcl] -unmet [file join $d list.tcl] -report [file join $d status] 2>@1} out]
    return [list $rc $out]
}
set E {
    {id r1 kind row what "planted" row swing dut tst_tx_s4_l1 source rcx form short lanes all at {"fs -40 1.71"} figure "300 mV" measured "test" reason "test" attempts {}}
    {id f1 kind fault fault 3l what "planted" figure "x" measured "test" cpu "1 s" reason "test" attempts {}}
    {id b1 kind build what "planted" reason "test" attempts {} probe {expr 1}}
}
foreach {name ents recs want} [list \
    "open entries, listed row still failing" $E {{r1 XFAIL {299 mV}}} 0 \
    "a listed row passes (XPASS)" $E {{r1 XPASS {passes at fs -40 1.71}}} 1 \
    "a listed missed fault is caught" $E {{f1 CAUGHT {swing 200 mV}}} 1 \
    "a verdict on an id not on the list" $E {{zz XFAIL {x}}} 1 \
    "a probe that no longer holds (built)" [concat $E [list {id b2 kind build what "planted" reason "test" attempts {} probe {expr 0}}]] {} 1 \
    "an entry without its reason" [concat $E [list {id b3 kind build what "planted" attempts {} probe {expr 1}}]] {} 1 \
    "a row entry naming a row the table does not have" [concat $E [list {id r2 kind row what "p" row nosuchrow dut tst_tx_s4_l1 source rcx form short lanes all at * figure x measured x reason x attempts {}}]] {} 1] {
    lassign [report $ents $recs] rc out
    check "unmet report: $name: exit $want" [expr {$rc == $want && [string match "*unmet: *" $out]}] "rc $rc: [lindex [split $out \n] end]"
}

puts "test_checker: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
