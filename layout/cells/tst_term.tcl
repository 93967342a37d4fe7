# tst_term: 2 x res.term_par res_high_po units between TXP/TXN and the centre tap CT, sized
# for the whole lane current (N x I_slice up to N = 16, static D: all of it through one side).
# Four rows of res.term_par/2 units (contract term: rows TXN TXP TXP TXN, common centroid in
# y). Even rows have their net's heads at the bottom and CT at the top, odd rows the reverse,
# so facing heads of neighbouring rows are one net and share one strap ("line"):
#   L0 TXN | L1 CT | L2 TXP | L3 CT | L4 TXN     (bottom to top)
# Each line: via1 over every head (full head), metal2 + metal3 + metal4 plates with via2/via3
# arrays over the whole line. The lane's metal5 lines (contract line) cross the cell as bands;
# via4 arrays join L0 (TXN band), L1 (CT band) and L2 (TXP band).
# The other lines reach them through risers:
#   left strip:  TXN riser (metal2+3+4) L0..L4;
#   right strip: CT riser (metal2+3 over L1..L3, metal3 down to the CT bus) and, outside it,
#                a TXP riser (metal4) from the TXP bus to L2 (L2's metal4 passes over the CT
#                riser).
# Bus junctions: the L0 metal2 plate merges with the TXN bus; CT and TXP drop onto their buses
# by via2 (+via3) arrays at the bottom of their risers. Bodies: p-tap ring on VSS.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    set n [S res.term_par]
    set cols [expr {$n / 2}]
    if {$cols * 2 != $n} { error "tst_term: res.term_par must be even" }
    set dev [S res.model]
    set rows [C term rows]; set r0 [C term r0]; set gap [C term gap]
    if {[llength $rows] != 4 || [lindex $rows 1] ne [lindex $rows 2] || [lindex $rows 0] ne [lindex $rows 3]} {
        error "tst_term: rows must be {A B B A}"
    }
    # x plan: left strip (TXN riser) | units | CT riser | TXP riser
    set sw [C term strip]
    set xs [list 0.60 [expr {0.60 + [dict get $sw [lindex $rows 0]]}]]
    set x0 [expr {[lindex $xs 1] + 0.40}]
    proc band {net} { set y [C line $net y]; set hw [expr {[C line $net w]/2.0}]; list [expr {$y-$hw}] [expr {$y+$hw}] }
    # rows first (in a provisional-width cell), then the width from the units' extent
    set h [begin tst_term [C grid x]]
    set hd {}; set xa 1e9; set xb -1e9
    for {set r 0} {$r < 4} {incr r} {
        set d [place $dev xr$r $x0 0 [list l [S res.l] nx $cols guard 0]]
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        set hu [expr {$by2 - $by1}]
        # centre row r at r0 + r x (unit length + gap)
        set y [expr {$r0 + $r*($hu + $gap) - $hu/2.0}]
        select cell xr$r; delete
        set d [place $dev xr$r $x0 $y [list l [S res.l] nx $cols guard 0]]
        set bot {}; set tp {}
        foreach p [dict get $d r] { lappend bot [lindex $p 0]; lappend tp [lindex $p 1] }
        lappend hd $bot $tp
        foreach hh [concat $bot $tp] { set xa [expr {min($xa,[lindex $hh 0])}]; set xb [expr {max($xb,[lindex $hh 2])}] }
    }
    set xc [list [expr {$xb+0.45}] [expr {$xb+0.45+[dict get $sw CT]}]]
    set xp [list [expr {[lindex $xc 1]+0.50}] [expr {[lindex $xc 1]+0.50+[dict get $sw [lindex $rows 1]]}]]
    set w [expr {[C grid x] * ceil(([lindex $xp 1] + 0.5) / [C grid x] - 1e-9)}]
    select top cell
    property FIXED_BBOX "0 0 [expr {[i $w]/2}] [expr {[i $h]/2}]"
    rails $w {VSS}
    foreach b {CT TXP TXN} { bus $b $w }
    foreach b {DL DLB VPON VB} { bus $b $w 0 }

    # lines: {net heads}; L0 = row0 bottom, Lk = row k-1 top + row k bottom, L4 = row3 top
    set lines {}
    lappend lines [list [lindex $rows 0] [lindex $hd 0]]
    for {set r 1} {$r < 4} {incr r} {
        set net [expr {$r % 2 ? "CT" : [lindex $rows $r]}]
        lappend lines [list $net [concat [lindex $hd [expr {2*$r-1}]] [lindex $hd [expr {2*$r}]]]]
    }
    lappend lines [list [lindex $rows 3] [lindex $hd 7]]
    set k 0
    foreach ln $lines {
        lassign $ln net heads
        set ly1 1e9; set ly2 -1e9
        foreach hh $heads {
            lassign $hh a b c e
            set ly1 [expr {min($ly1,$b)}]; set ly2 [expr {max($ly2,$e)}]
            # via1 over the full head (metal1 surround 0.03)
            rect via1 [expr {$a+0.03}] [expr {$b+0.03}] [expr {$c-0.03}] [expr {$e-0.03}]
        }
        set L($k) [list $net $ly1 $ly2]
        # plate x range: L0/L4 reach the left strip; CT lines reach the CT riser
        set px1 [expr {$k == 0 || $k == 4 ? [lindex $xs 0] : $xa}]
        set px2 [expr {$net eq "CT" ? [lindex $xc 1] : $xb}]
        rect metal2 $px1 $ly1 $px2 $ly2
        rect metal3 $px1 $ly1 $px2 $ly2
        rect via2 [expr {$px1+0.05}] [expr {$ly1+0.05}] [expr {$px2-0.05}] [expr {$ly2-0.05}]
        # metal4: L0 down over its via4 field, L1 over the CT riser, L2 out to the TXP riser
        set m4x2 [expr {$k == 2 ? [lindex $xp 1] : $px2}]
        set m4y1 $ly1; set m4y2 $ly2
        if {$k == 0} {
            lassign [band TXN] b1 b2
            set m4y1 [expr {min($ly1, $b1+0.115)}]; set m4y2 [expr {max($ly2, $b2-0.115)}]
        }
        rect metal4 $px1 $m4y1 $m4x2 $m4y2
        rect via3 [expr {$px1+0.05}] [expr {$ly1+0.05}] [expr {$px2-0.05}] [expr {$ly2-0.05}]
        set M4($k) [list $px1 $m4y1 $m4x2 $m4y2]
        incr k
    }
    # TXN riser (left strip): L0..L4 on metal2, metal3, metal4
    lassign $xs a b
    set y1 [lindex $L(0) 1]; set y2 [lindex $L(4) 2]
    foreach l {metal2 metal3 metal4} { rect $l $a $y1 $b $y2 }
    rect via2 [expr {$a+0.05}] [expr {$y1+0.05}] [expr {$b-0.05}] [expr {$y2-0.05}]
    rect via3 [expr {$a+0.05}] [expr {$y1+0.05}] [expr {$b-0.05}] [expr {$y2-0.05}]
    # CT riser (right strip): metal2+metal3 over L1..L3, metal3 down to the CT bus, via2 onto it
    lassign $xc a b
    set y1 [lindex $L(1) 1]; set y2 [lindex $L(3) 2]
    rect metal2 $a $y1 $b $y2
    rect via2 [expr {$a+0.05}] [expr {$y1+0.05}] [expr {$b-0.05}] [expr {$y2-0.05}]
    set yb [C bus CT y]; set bh [expr {[C bus CT w]/2.0}]
    rect metal3 $a [expr {$yb-$bh-0.05}] $b $y2
    rect via2 [expr {$a+0.05}] [expr {$yb-$bh}] [expr {$b-0.05}] [expr {$yb+$bh}]
    # TXP riser: metal4 from the TXP bus (via2 + via3) up to L2
    lassign $xp a b
    set yb [C bus TXP y]; set bh [expr {[C bus TXP w]/2.0}]
    rect metal3 [expr {$a-0.05}] [expr {$yb-$bh-0.05}] [expr {$b+0.05}] [expr {$yb+$bh+0.05}]
    rect via2 $a [expr {$yb-$bh}] $b [expr {$yb+$bh}]
    rect via3 [expr {$a+0.01}] [expr {$yb-$bh}] [expr {$b-0.01}] [expr {$yb+$bh}]
    rect metal4 $a [expr {$yb-$bh-0.01}] $b [lindex $L(2) 2]
    # metal5 bands (the lane lines at their widest) across the cell; via4 arrays onto L0, L1, L2
    foreach {net k} {TXN 0 CT 1 TXP 2} {
        lassign [band $net] b1 b2
        rect metal5 0 $b1 $w $b2
        lassign $M4($k) m1 m2 m3 m4
        set v1 [expr {max($m2+0.005, $b1+0.12)}]; set v2 [expr {min($m4-0.005, $b2-0.12)}]
        if {[lindex $L($k) 0] ne $net || $v2 - $v1 < 1.18} { error "tst_term: $net band ($b1..$b2) not over line L$k ($L($k))" }
        rect via4 [expr {$m1+0.005}] $v1 [expr {$m3-0.005}] $v2
    }
    # substrate ring (resistor bodies) tied to the VSS rail by both side bars
    set rx1 [expr {$x0 - 1.0}]; set rx2 [expr {$xb + 1.0}]
    set ry1 [expr {[lindex $L(0) 1] - 1.0}]; set ry2 [expr {[lindex $L(4) 2] + 1.0}]
    ptap_ring $rx1 $ry1 $rx2 $ry2
    foreach x [list $rx1 $rx2] { vwire metal1 [C rail VSS] $ry1 $x 0.40 }
    finish
}
