# tst_term: 2 x res.term_par res_high_po units between TXP/TXN and the centre tap CT.
# Four rows of res.term_par/2 units, P and N in a checkerboard (common centroid in x and y);
# every unit: top head -> CT strap, bottom head -> its TXP or TXN strap (metal2); metal3
# spines take the straps down to the lane buses. Bodies: p-tap ring on VSS.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    set n [S res.term_par]
    set cols [expr {$n / 2}]
    if {$cols * 2 != $n} { error "tst_term: res.term_par must be even" }
    set dev [S res.model]
    set w 14.72
    set h [begin tst_term $w]
    rails $w {VSS}
    foreach b {CT TXP TXN} { bus $b $w }
    foreach b {DL DLB VPON VB} { bus $b $w 0 }

    set x0 1.90; set y0 9.40; set gap 1.0
    set spine {CT 4.00 TXP 7.30 TXN 10.60}
    set top 0
    for {set r 0} {$r < 4} {incr r} {
        set d [place $dev xr$r $x0 [expr {$y0 + $r*(5.56+$gap)}] [list l [S res.l] nx $cols guard 0]]
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        set top $by2
        set rs [dict get $d r]
        set yb [lindex $rs 0 0 1]
        set yt [lindex $rs 0 1 1]
        # straps on metal2: TXP low, TXN high on the bottom heads; CT on the top heads
        set ys [dict create TXP [expr {$yb+0.60}] TXN [expr {$yb+1.50}] CT [expr {$yt+1.05}]]
        hwire metal2 $bx1 $bx2 [dict get $ys TXP] 0.70
        hwire metal2 $bx1 $bx2 [dict get $ys TXN] 0.70
        hwire metal2 $bx1 $bx2 [dict get $ys CT] 1.10
        for {set c 0} {$c < $cols} {incr c} {
            lassign [lindex $rs $c] hb ht
            set net [expr {($r + $c) % 2 ? "TXN" : "TXP"}]
            set cx [lindex [mid $hb] 0]
            via metal1 metal2 [expr {$cx-0.4}] [expr {[dict get $ys $net]-0.13}] [expr {$cx+0.4}] [expr {[dict get $ys $net]+0.13}]
            via metal1 metal2 [expr {$cx-0.4}] [expr {[dict get $ys CT]-0.3}] [expr {$cx+0.4}] [expr {[dict get $ys CT]+0.3}]
        }
        foreach net {CT TXP TXN} {
            set x [dict get $spine $net]; set y [dict get $ys $net]
            via metal2 metal3 [expr {$x-0.3}] [expr {$y-0.14}] [expr {$x+0.3}] [expr {$y+0.14}]
        }
    }
    # spines from the lane buses up to the top row
    foreach net {CT TXP TXN} {
        set x [dict get $spine $net]; set yb [C bus $net y]
        vwire metal3 [expr {$yb-0.5}] $top $x 1.0
        via metal2 metal3 [expr {$x-0.3}] [expr {$yb-0.3}] [expr {$x+0.3}] [expr {$yb+0.3}]
    }
    # substrate ring (resistor bodies) tied to the VSS rail by both side bars
    set rx1 0.90; set rx2 [expr {$x0 + 10.86 + 1.0}]
    set ry1 [expr {$y0 - 1.0}]; set ry2 [expr {$top + 1.0}]
    ptap_ring $rx1 $ry1 $rx2 $ry2
    foreach x [list $rx1 $rx2] { vwire metal1 [C rail VSS] $ry1 $x 0.40 }
    finish
}
