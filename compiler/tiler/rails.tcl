# The rail report of the tiler (sourced by compiler/tiler/build.tcl, whose globals it reads:
# margin, the measured geometry and the kit limits of lef_limits).
# --- rail report ------------------------------------------------------------------------------
# Current densities of everything that carries the DC supply or lane current, against the kit's
# limits (lef_limits), with the design margin. Every via count is MEASURED: the built top cell
# is written as CIF by Magic with the kit's cifoutput style (the rules that write the GDS), and
# the cuts in each junction's region are counted (cifcuts). A junction or width that is short
# is flagged in its row ("<- BELOW").
#   rails/straps: each row's VDD and VSS rails (leaf metal1 + metal2 || tiler metal4 || tiler
#     metal5 stripe) fed from both ends (strap columns, stripe pins); loads I_slice at each slice
#     centre (DC: VDD -> source -> TXP/TXN -> termination -> CT -> tail -> VSS, so both rails
#     carry it), the shared row's ::tst::size::ibias. With equal end potentials the left end supplies
#     sum I_j (1 - x_j/len). Straps (metal3) carry the rows above them; rail-strap (via2) and
#     metal4-strap (via3) junctions; a stripe at its pin alone; per-slice drops onto the metal4
#     rails (via2/via3 from the leaf rails, via4 from the stripes).
#   lane buses: static D (a legal idle state, the design case): the whole lane current
#     N x I_slice flows in TXP (or TXN) and in CT. Each bus is a metal2 bus || metal5 line joined
#     by a stack in every slice; the pair is solved as a resistor network (sheet and cut
#     resistances from the LEF, cut counts from the CIF) with the termination as the sink:
#     slice taps (via1 contacts found on the bus) inject I_slice; the termination takes the
#     metal2 bus through its bus junction and the line through its via4 field.
#   termination: unit current N x I_slice / term_par through every unit of the conducting side;
#     head via1 and mcon cuts, the risers joining the outer straps.
#   output pins: with a far-end receiver (bench rrx) a share Rs/(2 Rs + rrx) of the lane current
#     leaves through the TXP/TXN pins (metal5 line || metal2 bus to the cell edge).
proc cifcuts {} {
    global work cell root tech
    file mkdir $work/cif
    spit $work/cif/cif.tcl "addpath $root/mag\ncd $work\nload $cell -silent\ncif write $work/cif/$cell\nquit -noprompt\n"
    catch {exec magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc $work/cif/cif.tcl </dev/null >$work/cif/cif.log 2>@1}
    if {![file exists $work/cif/$cell.cif]} { error "rails: Magic wrote no CIF (see $work/cif/cif.log)" }
    set out [dict create]; set name ""; set sc 1.0; set keep 0
    set fh [open $work/cif/$cell.cif]
    while {[gets $fh line] >= 0} {
        if {[regexp {^DS (\d+) (\d+) (\d+);} $line -> num a b]} { set sc [expr {double($a)/$b/100.0}]; continue }
        if {[regexp {^9 (\S+);} $line -> name]} { set nm($num) $name; continue }
        if {[regexp {^\s*C (\d+)} $line -> k]} { lappend kid($name) $k; continue }
        if {[regexp {^L (\S+);} $line -> ly]} { set keep [expr {$ly in {MCON VIA1 VIA2 VIA3 VIA4 MET2}}]; continue }
        if {$keep && [regexp {^\s*B (\d+) (\d+) (-?\d+) (-?\d+)} $line -> bl bw cx cy]} {
            if {$ly eq "MET2"} {
                lappend A($name,MET2) [list [expr {($cx-$bl/2.0)*$sc}] [expr {($cy-$bw/2.0)*$sc}] [expr {($cx+$bl/2.0)*$sc}] [expr {($cy+$bw/2.0)*$sc}]]
            } else {
                lappend A($name,$ly) [list [expr {$cx*$sc}] [expr {$cy*$sc}]]
            }
        }
    }
    close $fh
    foreach k [array names A] { set i [string last , $k]; dict set out [string range $k 0 $i-1] [string range $k $i+1 end] $A($k) }
    # subcells of each cell: key _kids
    foreach c [array names kid] { dict set out $c _kids [lsort -unique [lmap k $kid($c) {set nm($k)}]] }
    return $out
}
# cut centres of cell c, layer ly, inside x1..x2 / y1..y2
proc cutsin {cuts c ly x1 y1 x2 y2} {
    set n 0
    if {![dict exists $cuts $c $ly]} { return 0 }
    foreach p [dict get $cuts $c $ly] { lassign $p x y; if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { incr n } }
    return $n
}
proc cutpts {cuts c ly x1 y1 x2 y2} {
    set o {}
    if {![dict exists $cuts $c $ly]} { return {} }
    foreach p [dict get $cuts $c $ly] { lassign $p x y; if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { lappend o $p } }
    return $o
}
# cut centres grouped into contacts: two cuts at most d apart in x and y are one contact
proc cutgroups {pts d} {
    set gs {}
    foreach p $pts {
        set hit {}; set rest {}
        foreach g $gs {
            set t 0
            foreach q $g { if {abs([lindex $q 0]-[lindex $p 0]) <= $d && abs([lindex $q 1]-[lindex $p 1]) <= $d} { set t 1; break } }
            if {$t} { lappend hit $g } else { lappend rest $g }
        }
        set new [list $p]; foreach g $hit { set new [concat $new $g] }
        set gs [concat $rest [list $new]]
    }
    return $gs
}
proc gmean {g i} { set s 0.0; foreach p $g { set s [expr {$s + [lindex $p $i]}] }; expr {$s / [llength $g]} }
# nodal solution: nodes 0..nn-1, ground -1; res {a b R}; inj {node I}. Returns node voltages.
proc nodal {nn res inj} {
    for {set i 0} {$i < $nn} {incr i} { set b($i) 0.0; for {set j 0} {$j < $nn} {incr j} { set G($i,$j) 0.0 } }
    foreach r $res {
        lassign $r a c R; set g [expr {1.0/$R}]
        if {$a >= 0} { set G($a,$a) [expr {$G($a,$a)+$g}] }
        if {$c >= 0} { set G($c,$c) [expr {$G($c,$c)+$g}] }
        if {$a >= 0 && $c >= 0} { set G($a,$c) [expr {$G($a,$c)-$g}]; set G($c,$a) [expr {$G($c,$a)-$g}] }
    }
    foreach j $inj { lassign $j a i; set b($a) [expr {$b($a)+$i}] }
    for {set k 0} {$k < $nn} {incr k} {
        set p $k
        for {set i [expr {$k+1}]} {$i < $nn} {incr i} { if {abs($G($i,$k)) > abs($G($p,$k))} { set p $i } }
        if {abs($G($p,$k)) < 1e-15} { error "rails: singular network (node $k floats)" }
        if {$p != $k} {
            for {set j 0} {$j < $nn} {incr j} { set tmp $G($k,$j); set G($k,$j) $G($p,$j); set G($p,$j) $tmp }
            set tmp $b($k); set b($k) $b($p); set b($p) $tmp
        }
        for {set i [expr {$k+1}]} {$i < $nn} {incr i} {
            set f [expr {$G($i,$k)/$G($k,$k)}]
            if {$f == 0} continue
            for {set j $k} {$j < $nn} {incr j} { set G($i,$j) [expr {$G($i,$j) - $f*$G($k,$j)}] }
            set b($i) [expr {$b($i) - $f*$b($k)}]
        }
    }
    for {set i [expr {$nn-1}]} {$i >= 0} {incr i -1} {
        set s $b($i)
        for {set j [expr {$i+1}]} {$j < $nn} {incr j} { set s [expr {$s - $G($i,$j)*$v($j)}] }
        set v($i) [expr {$s/$G($i,$i)}]
    }
    set o {}; for {set i 0} {$i < $nn} {incr i} { lappend o $v($i) }
    return $o
}
# EM judge, one home (every report row; tests/test_layout_gates.tcl): margin = limit / |I|, a
# row passes when its margin is at least the design margin
proc em_ok {m} { expr {$m >= $::margin} }
# one report row; returns the margin. A row below the target is flagged and kept in ::em_below
# (reset by rails), the gate: em_failures
proc rrow {outv name layer i what lim} {
    upvar $outv out
    global margin
    set m [expr {abs($i) > 1e-9 ? $lim/abs($i) : 1e9}]
    append out [format "  %-46s %-9s %8.2f %11s %9.2f %7s%s\n" $name $layer [expr {abs($i)}] $what $lim \
        [expr {$m > 999 ? "-" : [format %.2f $m]}] [expr {[em_ok $m] ? "" : "  <- BELOW"}]]
    if {![em_ok $m]} { lappend ::em_below [format "%s (%s, %.3f mA, limit %.3f mA): margin %.4f below target %.2f" $name $layer [expr {abs($i)}] $lim $m $margin] }
    return $m
}
# the EM gate on the last rail report: one `FAIL rails` line per segment below its target;
# 1 = pass. A failure fails the rails/tile step (exit 1; the views are still written).
set em_below {}
proc em_failures {} { return $::em_below }
proc em_gate {cell} {
    foreach f [em_failures] { puts "FAIL rails $cell: $f" }
    expr {![llength [em_failures]]}
}
# parallel layers {width J rsq}: capacity of the stack when the current divides by sheet
# conductance (the layers are joined by via arrays along their length)
proc shared {layers} {
    set gt 0.0; foreach l $layers { lassign $l w j r; set gt [expr {$gt + $w/$r}] }
    set cap 1e9; foreach l $layers { lassign $l w j r; set cap [expr {min($cap, $w*$j*$gt/($w/$r))}] }
    return $cap
}

proc rails {geom lim} {
    global n l margin cell root
    set cuts [cifcuts]
    set C $::tst::contract
    set is [expr {[::tst::size::get i_slice]*1e3}]
    # shared row: the two replica branches, the bias OTA (tail + reference) and the VDD/2 divider
    set ib [expr {[::tst::size::ibias]*1e3}]
    foreach k {met1 met2 met3 met4 met5 mcon via via2 via3 via4} { set J($k) [dict get $lim $k] }
    foreach k {met1 met2 met3 met4 met5} { set RS($k) [dict get $lim rsq.$k] }
    foreach k {via via2 via3 via4} { set RC($k) [dict get $lim rcut.$k] }
    set rw [dict get $C rail w]
    set totW [dict get $geom totW]; set xl [dict get $geom xl]; set lane [dict get $geom lane]
    array set lx [dict get $geom lx]; array set W [dict get $geom W]; set SP [dict get $geom SP]
    array set sx [dict get $geom sx]; array set m4 [dict get $geom m4]
    set ybase [dict get $geom ybase]; set lp [dict get $geom lp]
    set lines [dict get $geom lines]
    set worst 1e9; set ::em_below {}
    set out "rail report $cell (DC; limits from [file tail [dict get $lim file]]: [dict get $lim note]; design margin $margin)\n"
    append out "  temperature: the kit LEF gives Iavg_max at Tj = 90 C; no extra derating applied here -- at Tj = 125 C\n"
    append out "  the EM limit is lower (Black's law), so margins below 2 are not enough for a 125 C mission profile.\n"
    append out "  cuts: counted in Magic's CIF of the built cell (kit cifoutput style, as in the GDS); min over all instances.\n"
    append out [format "  %-46s %-9s %8s %11s %9s %7s\n" segment layer I_mA width/cuts limit_mA margin]

    # ---- row rails, straps, junctions --------------------------------------------------------
    set loads {}
    if {$SP > 0} { for {set k 0} {$k < $n} {incr k} { lappend loads [list [expr {$xl + $lx(s$k) + $SP/2.0}] $is] } }
    set il 0.0; set tot 0.0
    foreach ld $loads { lassign $ld x i; set il [expr {$il + $i*(1.0 - $x/$totW)}]; set tot [expr {$tot + $i}] }
    set ilane $tot
    set cur $il; set segs [list [list "strapL..slice0" $cur]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set cur [expr {$cur - [lindex $loads $k 1]}]
        lappend segs [list [expr {$k == [llength $loads]-1 ? "slice$k..strapR" : "slice$k..slice[expr {$k+1}]"}] $cur]
    }
    array set sm5 [dict get $geom m5]
    foreach net {VDD VSS} {
        lassign $m4($net) b t; set w4($net) [expr {$t-$b}]
        lassign $sm5($net) b t; set ws5($net) [expr {$t-$b}]
        set cap($net) [shared [list [list $rw $J(met1) $RS(met1)] [list $rw $J(met2) $RS(met2)] [list $w4($net) $J(met4) $RS(met4)] [list $ws5($net) $J(met5) $RS(met5)]]]
    }
    append out "  row rails: metal1 + metal2 2x$rw um (leaf cells) || metal4 VDD [format %.2f $w4(VDD)] um, VSS [format %.2f $w4(VSS)] um || metal5 stripe VDD [format %.2f $ws5(VDD)] um, VSS [format %.2f $ws5(VSS)] um (tiler), current divided by sheet conductance\n"
    append out "  supply pins: the left metal3 straps and both ends of every metal5 stripe; each strap or pin row below assumes it alone feeds its side\n"
    set mx 0.0; set where ""
    foreach s $segs { lassign $s nm c; if {abs($c) > $mx} { set mx [expr {abs($c)}]; set where $nm } }
    foreach net {VDD VSS} {
        set worst [expr {min($worst, [rrow out "$net rail, worst segment ($where)" m1+m2+m4+m5 $mx "[format %.2f $w4($net)]+[format %.2f $ws5($net)]+2x$rw" $cap($net)])}]
    }
    # a stripe's pin end alone takes its side's share of the row (the chip feeding metal5 only)
    foreach net {VDD VSS} {
        set worst [expr {min($worst, [rrow out "$net metal5 stripe at its pin, alone" metal5 $mx [format %.2f $ws5($net)] [expr {$ws5($net)*$J(met5)}]])}]
    }
    # straps: each side carries half of everything above the shared row's top, plus bias
    set ws [dict get $geom wstrap]
    for {set k 0} {$k <= $l} {incr k} {
        set c [expr {$k == 0 ? ($l*$ilane/2.0 + $ib/2.0) : ($l-$k+1)*$ilane/2.0}]
        set worst [expr {min($worst, [rrow out "VDD/VSS strap [expr {$k == 0 ? "at the shared row" : "at lane [expr {$k-1}]"}]" metal3 $c [format %.2f $ws] [expr {$ws*$J(met3)}]])}]
    }
    # junctions (cuts counted per junction, minimum over sides, nets and rows)
    set cend [expr {max($il, $tot-$il)}]
    set rows [list 0]; for {set k 0} {$k < $l} {incr k} { lappend rows [expr {$ybase + $k*$lp}] }
    set n2 1e9; set n3 1e9
    foreach side {L R} {
        foreach net {VSS VDD} {
            lassign $sx($side,$net) a b
            foreach y0 $rows {
                set y [expr {$y0 + [dict get $C rail $net]}]
                set n2 [expr {min($n2, [cutsin $cuts $cell VIA2 $a $y $b [expr {$y+$rw}]])}]
            }
            foreach y0 [lrange $rows 1 end] {
                lassign $m4($net) bb tt
                set n3 [expr {min($n3, [cutsin $cuts $cell VIA3 $a [expr {$y0+$bb}] $b [expr {$y0+$tt}]])}]
            }
        }
    }
    set worst [expr {min($worst, [rrow out "rail-strap junction" via2 $cend "$n2 cuts" [expr {$n2*$J(via2)}]])}]
    set worst [expr {min($worst, [rrow out "metal4 rail-strap junction" via3 $cend "$n3 cuts" [expr {$n3*$J(via3)}]])}]
    # per-slice drops onto the metal4 rails (VSS: via3 onto the MIM bottom plates; VDD: via2 + via3 pads)
    if {$SP > 0} {
        set dv 1e9; set d2 1e9; set d3 1e9
        foreach y0 [lrange $rows 1 end] {
            for {set k 0} {$k < $n} {incr k} {
                set x0 [expr {$xl + $lx(s$k)}]; set x1 [expr {$x0 + $SP}]
                set dv [expr {min($dv, [cutsin $cuts $cell VIA3 $x0 [expr {$y0+0.3}] $x1 [expr {$y0+0.9}]])}]
                set yv [expr {$y0 + [dict get $C rail VDD]}]
                set d2 [expr {min($d2, [cutsin $cuts $cell VIA2 $x0 $yv $x1 [expr {$yv+$rw}]])}]
                set d3 [expr {min($d3, [cutsin $cuts $cell VIA3 $x0 $yv $x1 [expr {$yv+$rw}]])}]
            }
        }
        set worst [expr {min($worst, [rrow out "VSS drop per slice (metal4 -> MIM bottom plates)" via3 $is "$dv cuts" [expr {$dv*$J(via3)}]])}]
        set worst [expr {min($worst, [rrow out "VDD drop per slice (metal4 -> metal2 rail)" via2 $is "$d2 cuts" [expr {$d2*$J(via2)}]])}]
        set worst [expr {min($worst, [rrow out "VDD drop per slice (metal4 -> metal2 rail)" via3 $is "$d3 cuts" [expr {$d3*$J(via3)}]])}]
        # via4 patches joining each stripe to its metal4 rail over a slice (the stripe alone feeding it)
        foreach net {VSS VDD} {
            set d4 1e9
            lassign $m4($net) mb mt
            foreach y0 [lrange $rows 1 end] {
                for {set k 0} {$k < $n} {incr k} {
                    set x0 [expr {$xl + $lx(s$k)}]
                    set d4 [expr {min($d4, [cutsin $cuts $cell VIA4 $x0 [expr {$y0+$mb}] [expr {$x0+$SP}] [expr {$y0+$mt}]])}]
                }
            }
            set worst [expr {min($worst, [rrow out "$net drop per slice (metal5 stripe -> metal4 rail)" via4 $is "$d4 cuts" [expr {$d4*$J(via4)}]])}]
        }
    }

    # ---- lane buses: metal2 bus || metal5 line, solved ----------------------------------------
    if {$SP > 0} {
        append out "  lane buses, static D (N x I_slice = [format %.2f $ilane] mA in CT and in TXP or TXN): metal2 bus || metal5 line, network solution\n"
        set tw $W(tst_term); set xt $lx(term)
        foreach net {CT TXP TXN} {
            set yb [dict get $C bus $net y]; set bw [dict get $C bus $net w]
            set by1 [expr {$yb-$bw/2.0}]; set by2 [expr {$yb+$bw/2.0}]
            set xs [dict get $C line $net x]; set y5 [dict get $C line $net y]; set hw [expr {[dict get $C line riser]/2.0}]
            set w5 [dict get $lines $net w]
            # slice stack (cuts in tst_slice)
            set s2 [cutsin $cuts tst_slice VIA2 [expr {$xs-$hw-0.1}] $by1 [expr {$xs+$hw+0.1}] $by2]
            set s3 [cutsin $cuts tst_slice VIA3 [expr {$xs-$hw-0.1}] $by1 [expr {$xs+$hw+0.1}] $by2]
            set s4 [cutsin $cuts tst_slice VIA4 [expr {$xs-1.0}] [expr {$y5-2.0}] [expr {$xs+1.0}] [expr {$y5+2.0}]]
            if {!$s2 || !$s3 || !$s4} { error "rails: tst_slice has no $net stack at x=$xs (via2/3/4 cuts $s2/$s3/$s4)" }
            set rstack [expr {$RC(via2)/$s2 + $RC(via3)/$s3 + $RC(via4)/$s4 + $RS(met4)*abs($y5-$yb)/(2*$hw)}]
            # slice taps: via1 contacts on the bus
            set taps {}
            foreach g [cutgroups [cutpts $cuts tst_slice VIA1 0 $by1 $SP $by2] 0.5] { lappend taps [list [gmean $g 0] [llength $g] $g] }
            if {![llength $taps]} { error "rails: tst_slice has no via1 contact on the $net bus" }
            # termination: bus junction (metal2 merged into a plate, else via2 [+ via3]) and via4 field
            set merge ""
            if {[dict exists $cuts tst_term MET2]} {
                foreach r [dict get $cuts tst_term MET2] { lassign $r a b c d; if {$b <= $by2 + 0.01 && $d > $by2 + 0.5 && $b >= $by1 - 0.01} { set merge $a } }
            }
            set tj2 [cutpts $cuts tst_term VIA2 0 $by1 $tw $by2]; set tj3 [cutsin $cuts tst_term VIA3 0 $by1 $tw $by2]
            if {$merge ne ""} {
                set xj [expr {$xt + $merge}]; set rj 1e-4; set jdesc "metal2 bus merges into the strap"
            } else {
                if {![llength $tj2]} { error "rails: tst_term has no junction on the $net bus" }
                set xj [expr {$xt + [gmean $tj2 0]}]
                set rj [expr {$RC(via2)/[llength $tj2] + ($tj3 ? $RC(via3)/$tj3 : 0)}]
                set jdesc "[llength $tj2] via2[expr {$tj3 ? " + $tj3 via3" : ""}]"
            }
            set wm [dict get $C line $net w]
            set f4 [cutpts $cuts tst_term VIA4 0 [expr {$y5-$wm/2.0}] $tw [expr {$y5+$wm/2.0}]]
            if {![llength $f4]} { error "rails: tst_term has no via4 field under the $net line" }
            set xf $tw; foreach p $f4 { set xf [expr {min($xf, [lindex $p 0])}] }
            set xf [expr {$xt + $xf}]; set nf [llength $f4]
            # network: metal2 nodes (taps, stacks, junction) and metal5 nodes (stacks, field), by x
            set m2x {}; set inj {}
            for {set k 0} {$k < $n} {incr k} {
                foreach tp $taps { lappend m2x [list [expr {$lx(s$k) + [lindex $tp 0]}] tap [expr {$is/[llength $taps]}] $k] }
                lappend m2x [list [expr {$lx(s$k) + $xs}] stack 0 $k]
            }
            lappend m2x [list $xj junction 0 -]
            set m2x [lsort -real -index 0 $m2x]
            set nn 0; set res {}; set segs2 {}; set segs5 {}; set stk {}
            foreach e $m2x { lappend inj [list $nn [lindex $e 2]]; incr nn }
            for {set a 0} {$a < [llength $m2x]-1} {incr a} {
                set dx [expr {[lindex $m2x $a+1 0] - [lindex $m2x $a 0]}]
                lappend res [list $a [expr {$a+1}] [expr {max(1e-6, $RS(met2)*$dx/$bw)}]]; lappend segs2 [list [llength $res] $a]
            }
            set jn [lsearch -index 1 $m2x junction]
            lappend res [list $jn -1 $rj]; set jres [llength $res]
            # metal5 nodes at the stacks, then the field
            set m5 {}
            for {set a 0} {$a < [llength $m2x]} {incr a} { if {[lindex $m2x $a 1] eq "stack"} { lappend m5 [list [lindex $m2x $a 0] $nn $a]; incr nn } }
            lappend m5 [list $xf $nn -]; set fnode $nn; incr nn
            foreach e $m5 { lassign $e x5 node a; if {$a ne "-"} { lappend res [list $a $node $rstack]; lappend stk [llength $res] } }
            for {set a 0} {$a < [llength $m5]-1} {incr a} {
                set dx [expr {[lindex $m5 $a+1 0] - [lindex $m5 $a 0]}]
                lappend res [list [lindex $m5 $a 1] [lindex $m5 $a+1 1] [expr {max(1e-6, $RS(met5)*$dx/$w5)}]]; lappend segs5 [llength $res]
            }
            lappend res [list $fnode -1 [expr {$RC(via4)/$nf}]]; set fres [llength $res]
            set v [nodal $nn $res $inj]
            set icur {}
            foreach r $res { lassign $r a c R; set va [expr {$a >= 0 ? [lindex $v $a] : 0.0}]; set vc [expr {$c >= 0 ? [lindex $v $c] : 0.0}]; lappend icur [expr {($va-$vc)/$R}] }
            set mx2 0.0; set at2 ""
            foreach s $segs2 {
                lassign $s ri a
                set c [expr {abs([lindex $icur $ri-1])}]
                if {$c > $mx2} { set mx2 $c; set at2 [format "x %.1f-%.1f" [lindex $m2x $a 0] [lindex $m2x $a+1 0]] }
            }
            set mx5 0.0; foreach s $segs5 { set mx5 [expr {max($mx5, abs([lindex $icur $s-1]))}] }
            set mxs 0.0; foreach s $stk { set mxs [expr {max($mxs, abs([lindex $icur $s-1]))}] }
            set ij [lindex $icur $jres-1]; set iff [lindex $icur $fres-1]
            set what [expr {$net eq "CT" ? "always" : "static D"}]
            set worst [expr {min($worst, [rrow out "$net bus, worst segment ($what, $at2)" metal2 $mx2 $bw [expr {$bw*$J(met2)}]])}]
            set worst [expr {min($worst, [rrow out "$net line, worst segment (N=$n needs [format %.2f [dict get $lines $net need]])" metal5 $mx5 [format %.2f $w5] [expr {$w5*$J(met5)}]])}]
            foreach {ly nc jj} [list via2 $s2 $J(via2) via3 $s3 $J(via3) via4 $s4 $J(via4)] {
                set worst [expr {min($worst, [rrow out "$net bus-line stack per slice, worst" $ly $mxs "$nc cuts" [expr {$nc*$jj}]])}]
            }
            set worst [expr {min($worst, [rrow out "$net bus-line stack riser" metal4 $mxs [format %.2f [expr {2*$hw}]] [expr {2*$hw*$J(met4)}]])}]
            if {$merge ne ""} {
                append out [format "  %-46s %-9s %8.2f %11s\n" "$net bus -> termination ($jdesc)" metal2 [expr {abs($ij)}] -]
            } else {
                set worst [expr {min($worst, [rrow out "$net bus -> termination junction" via2 $ij "[llength $tj2] cuts" [expr {[llength $tj2]*$J(via2)}]])}]
                if {$tj3} { set worst [expr {min($worst, [rrow out "$net bus -> termination junction" via3 $ij "$tj3 cuts" [expr {$tj3*$J(via3)}]])}] }
            }
            set worst [expr {min($worst, [rrow out "$net line -> termination via4 field" via4 $iff "$nf cuts" [expr {$nf*$J(via4)}]])}]
            # slice-to-bus contacts (each tap takes its share of I_slice); TXP/TXN: the column's drain-band contact too
            set mn 1e9; foreach tp $taps { set mn [expr {min($mn, [lindex $tp 1])}] }
            set itap [expr {$is/[llength $taps]}]
            set worst [expr {min($worst, [rrow out "$net slice-to-bus contact ([llength $taps] per slice)" via1 $itap "$mn cuts" [expr {$mn*$J(via)}]])}]
            if {$net ne "CT"} {
                set nb 1e9
                foreach tp $taps {
                    set g [lindex $tp 2]; set xa 1e9; set xb -1e9
                    foreach p $g { set xa [expr {min($xa,[lindex $p 0])}]; set xb [expr {max($xb,[lindex $p 0])}] }
                    set up [lsort -real -index 1 [cutpts $cuts tst_slice VIA1 [expr {$xa-0.01}] [expr {$by2+0.3}] [expr {$xb+0.01}] [expr {$by2+40}]]]
                    if {![llength $up]} { error "rails: no drain-band contact above the $net column at x=$xa" }
                    set first [lindex [cutgroups $up 0.5] 0]
                    foreach g [cutgroups $up 0.5] { if {[gmean $g 1] < [gmean $first 1]} { set first $g } }
                    set nb [expr {min($nb, [llength $first])}]
                }
                set worst [expr {min($worst, [rrow out "$net drain band -> column contact" via1 $itap "$nb cuts" [expr {$nb*$J(via)}]])}]
            }
            set IB($net) [list $w5 $bw]
        }

        # ---- termination internals ------------------------------------------------------------
        set np [::tst::size::get res.term_par]
        set iu [expr {$ilane/$np}]
        # heads: via1 arrays between the rails (not the rails' own via1 strips)
        set heads [cutgroups [cutpts $cuts tst_term VIA1 0 [expr {[dict get $C rail VSS] + $rw + 0.1}] $tw [dict get $C rail VDD]] 0.4]
        set hmin 1e9; foreach g $heads { set hmin [expr {min($hmin,[llength $g])}] }
        set mc 1e9; set nh 0
        foreach c [dict get $cuts tst_term _kids] {
            set d [dict get $cuts $c]
            if {[string match sky130_fd_pr__res_high_po* $c] && [dict exists $d MCON]} {
                foreach g [cutgroups [dict get $d MCON] 0.4] { set mc [expr {min($mc,[llength $g])}]; incr nh }
            }
        }
        append out "  termination: [expr {2*$np}] units, static D: N x I_slice / $np = [format %.3f $iu] mA in each unit of the conducting side\n"
        set worst [expr {min($worst, [rrow out "unit head -> strap ([llength $heads] heads)" via1 $iu "$hmin cuts" [expr {$hmin*$J(via)}]])}]
        if {$mc < 1e9} { set worst [expr {min($worst, [rrow out "unit head li -> metal1 (kit head)" mcon $iu "$mc cuts" [expr {$mc*$J(mcon)}]])}] }
        set sw [dict get $C term strip]; set trows [dict get $C term rows]
        set iouter [expr {$ilane/2.0}]
        set wn [dict get $sw [lindex $trows 0]]
        set worst [expr {min($worst, [rrow out "[lindex $trows 0] riser, outer strap -> L0 (half the units)" m2+m3+m4 $iouter $wn \
            [shared [list [list $wn $J(met2) $RS(met2)] [list $wn $J(met3) $RS(met3)] [list $wn $J(met4) $RS(met4)]]]])}]
        set wc [dict get $sw CT]
        set worst [expr {min($worst, [rrow out "CT riser, upper CT strap -> L1 (half the units)" m2+m3 $iouter $wc \
            [shared [list [list $wc $J(met2) $RS(met2)] [list $wc $J(met3) $RS(met3)]]]])}]

        # ---- output pins with a far-end receiver -------------------------------------------------
        set rrx ""
        regexp {variable rrx ([0-9.]+)} [slurp $root/bench/lib/benches.tcl] -> rrx
        if {$rrx ne ""} {
            set rs [expr {[::tst::size::get res.r_unit]/$np}]
            set f [expr {$rs/(2*$rs + $rrx)}]
            lassign $IB(TXP) w5 bw
            set capp [shared [list [list $w5 $J(met5) $RS(met5)] [list $bw $J(met2) $RS(met2)]]]
            set worst [expr {min($worst, [rrow out "TXP/TXN to the pins, far-end $rrx ohm ([format %.0f [expr {100*$f}]] %)" m5+m2 [expr {$f*$ilane}] "[format %.2f $w5]+$bw" $capp])}]
        }
    }
    append out [format "  lane current %.2f mA (N=%d x %.3f mA), bias %.2f mA; worst margin %.2f (target %.2f)%s\n" \
        $ilane $n $is $ib $worst $margin [expr {[em_ok $worst] ? "" : "  BELOW TARGET"}]]
    return $out
}
