# tst_cmfb: switched-capacitor CMFB of one lane (lane cell: carries the lane buses).
# Switches: low-Vt TGs (nfet_01v8_lvt tg.wn/tg.ln, pfet_01v8_lvt tg.wp/tg.lp; the two onto
# VB, TG4 and TG8, tg.wn_vb/tg.wp_vb: their charge injection lands on VB, docs/dyncm.md).
# C1 (TXP-VB) and C2 (TXN-VB) sense, C3 (T3-B3) and C4 (T4-B4) are refreshed to
# VCMREF-VBREF in PH1 and put across CMS-VB in PH2 by eight transmission gates; CMS is
# the mid-point of RSP (TXP-CMS) and RSN (TXN-CMS), res_high_po_0p35 cm.rs_l.
# Floorplan (mirror-symmetric about the cell's centre line, all devices orientation N):
#   caps in one row  C3 C1 | C2 C4  (C1/C2 and C3/C4 at mirrored positions of their capm)
#   above them, one column per TG (nfet below, pfet above, aligned source/drain columns
#   joined by metal1):  TG1 TG2 TG3 TG4 | TG8 TG7 TG6 TG5   (TG1..4 serve C3, TG5..8 C4)
#   metal2 tracks: PH2 PH1 under the nfets; slot (via stacks), VCMREF, VBREF, T, B between
#   the rows; PH1B PH2B over the pfets. p-tap strip under the nfets, n-tap strip over the
#   pfets, both strapped to their rails by metal1 at the cell ends.
#   RSP|RSN: one vertical pair centred on the mirror axis between C1 and C2 (under C1's
#   plate tab; poly/metal1 only), bottom heads via1 onto the TXP/TXN buses, top heads = CMS
#   (metal2 track to the TG3/TG7 slot stacks by metal3 risers).
#   C1/C2 top plates (metal4) drop onto the TXP/TXN buses; VB (C1/C2 bottom plates,
#   metal3) rises to the VB bus. CT DL DLB VPON are feed-throughs.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    set c1 [S cm.c1]; set c3 [S cm.c3]
    set ln [S tg.ln]; set lp [S tg.lp]
    # device widths per column net b: the VB switches have their own
    proc tgw {t b} { S tg.w$t[expr {$b eq "VB" ? "_vb" : ""}] }
    set gx [C grid x]; set gy [C grid y]
    proc gup {v} { set g [C grid y]; expr {$g * ceil($v / $g - 1e-9)} }

    # MIM cap footprint: fbox = plate (capm + 0.4 metal3), tab = bottom-plate via strip right of it
    set tab 1.46
    proc fw {s} { expr {$s + 0.4} }
    set g 2.6
    set inner [expr {2*[fw $c3] + 2*[fw $c1] + 3*$g}]
    set w [expr {$gx * ceil(($inner + 2*($tab + 1.2)) / $gx)}]
    set xm [expr {$w / 2.0}]
    set X3 [expr {($w - $inner) / 2.0}]
    set X1 [expr {$X3 + [fw $c3] + $g}]
    set X2 [expr {$w - $X1 - [fw $c1]}]
    set X4 [expr {$w - $X3 - [fw $c3]}]
    # caps clear of the TXN bus stack by capm.2b_a/capm.11 (1.2/1.34 um)
    set yc 8.8

    set h [begin tst_cmfb $w]
    rails $w
    foreach b {TXP TXN VB} { bus $b $w }
    foreach b {CT DL DLB VPON} { bus $b $w 0 }

    # --- caps ----------------------------------------------------------------------
    set cap {}
    foreach {n X s} [list C3 $X3 $c3 C1 $X1 $c1 C2 $X2 $c1 C4 $X4 $c3] {
        dict set cap $n [place cap_mim_m3_1 x$n $X $yc [list w $s l $s]]
    }
    set capTop [expr {$yc + [fw [expr {max($c1,$c3)}]]}]

    # --- helpers -------------------------------------------------------------------
    # via1 pad on a 0.23 metal1 column at x (centre), shifted by dx (away from the
    # device's other column); metal1/metal2 enclose the cut 0.055 in x, 0.085 in y
    proc v1 {x y} {
        set c 0.13
        rect via1 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
        foreach l {metal1 metal2} { rect $l [expr {$x-$c-0.055}] [expr {$y-$c-0.085}] [expr {$x+$c+0.055}] [expr {$y+$c+0.085}] }
    }
    # place a FET centred at x (the generator's cell is symmetric about its centre)
    proc fet {dev name cx y params} {
        set d [place $dev $name 0 $y $params]
        lassign [dict get $d bbox] x1 - x2 -
        select cell $name; delete
        return [place $dev $name [snap [expr {$cx - ($x2-$x1)/2.0}]] $y $params]
    }
    proc mx {x} { variable w; expr {$w - $x} }

    # --- vertical plan ---------------------------------------------------------------
    set yp [expr {$capTop + 1.3}]
    set yPH2 [gup [expr {$yp + 0.9}]]
    set yPH1 [expr {$yPH2 + 2*$gy}]
    set ny0 [expr {$yPH1 + 0.45}]

    # columns: left-half centre x, nets (a = cap side, b = reference side), phase
    # spread over the plates so that every drop lands on its own plate at any cap size
    set f3 [fw $c3]; set f1 [fw $c1]
    set cols [list \
        1 [expr {$X3 + 0.15*$f3}] T VCMREF 1 \
        2 [expr {$X3 + 0.60*$f3}] B VBREF 1 \
        3 [expr {$X1 + 0.30*$f1}] T CMS 2 \
        4 [expr {$X1 + 0.70*$f1}] B VB 2]
    set xT3 [expr {$X3 + 0.35*$f3}]
    set xB3 [expr {$X3 + 0.85*$f3}]

    # one row of the eight TGs' nfets (t n) or pfets (t p), mirrored halves
    proc row {t y params} {
        variable cols; variable dev
        foreach {k x a b ph} $cols {
            foreach side {L R} {
                set cx [expr {$side eq "L" ? $x : [mx $x]}]
                set kk [expr {$side eq "L" ? $k : $k + 4}]
                dict set dev [string toupper $t]$kk [fet ${t}fet_01v8_lvt xt$kk$t $cx $y [dict merge $params [list w [tgw $t $b]]]]
            }
        }
    }
    # nfets first (their height fixes the middle tracks)
    set dev {}
    row n $ny0 [list l $ln nf 1 guard 0 topc 0 botc 1]
    set nTop [tcl::mathfunc::max {*}[lmap k {1 2 3 4 5 6 7 8} { lindex [dict get $dev N$k sd] 0 3 }]]
    set ySlot [gup [expr {$nTop + 0.55}]]
    set yVC [expr {$ySlot + 2*$gy}]
    set yVR [expr {$yVC + 2*$gy}]
    set yT  [expr {$yVR + 2*$gy}]
    set yB  [expr {$yT + 2*$gy}]
    set py0 [expr {$yB + 0.45}]
    row p $py0 [list l $lp nf 1 guard 0 topc 1 botc 0]
    set pg [tcl::mathfunc::max {*}[lmap k {1 2 3 4 5 6 7 8} { lindex [dict get $dev P$k g] 0 1 }]]
    set yPH1B [gup [expr {$pg + 0.17 + 0.45}]]
    set yPH2B [expr {$yPH1B + 2*$gy}]
    set yn [expr {$yPH2B + 0.95}]
    if {$yn + 0.6 > [C bus DL y] - 0.5} { error "tst_cmfb: switches do not fit under the DL bus" }

    # --- global tracks + pins ------------------------------------------------------
    set tx1 0.9; set tx2 [expr {$w - 0.9}]
    set px [expr {$gx * 4}]
    foreach {net y} [list PH2 $yPH2 PH1 $yPH1 VCMREF $yVC VBREF $yVR PH1B $yPH1B PH2B $yPH2B] {
        hwire metal2 $tx1 $tx2 $y 0.46
        pin $net metal2 [expr {$px-0.23}] [expr {$y-0.23}] [expr {$px+0.23}] [expr {$y+0.23}]
    }
    set yof [dict create T $yT B $yB VCMREF $yVC VBREF $yVR]

    # --- switch columns --------------------------------------------------------------
    # x extents of the local T/B tracks per half
    set tr {}
    foreach {k x a b ph} $cols {
        foreach side {L R} {
            set kk [expr {$side eq "L" ? $k : $k + 4}]
            set n [dict get $dev N$kk]; set p [dict get $dev P$kk]
            set sdn [dict get $n sd]; set sdp [dict get $p sd]
            # a column: left in the left half, right in the mirrored half
            set ia [expr {$side eq "L" ? 0 : 1}]; set ib [expr {1 - $ia}]
            foreach {i net} [list $ia $a $ib $b] {
                set rn [lindex $sdn $i]; set rp [lindex $sdp $i]
                set cx [lindex [mid $rn] 0]
                rect metal1 [expr {$cx-0.115}] [lindex $rn 1] [expr {$cx+0.115}] [lindex $rp 3]
                # via pads shifted away from the device's other column
                set vx [expr {$cx + ($i == 0 ? -0.09 : 0.09)}]
                if {[dict exists $yof $net]} {
                    v1 $vx [dict get $yof $net]
                    if {$net in {T B}} { dict lappend tr $side$net $vx }
                } else {
                    v1 $vx $ySlot
                    dict set stk $side$net $vx
                }
            }
            # gates: nfet -> PH<ph> below, pfet -> PH<ph>B above
            set gn [lindex [dict get $n g] 0]; set gp [lindex [dict get $p g] 0]
            set gxn [lindex [mid $gn] 0]; set gxp [lindex [mid $gp] 0]
            set yg [expr {$ph == 1 ? $yPH1 : $yPH2}]
            vwire metal1 $yg [lindex $gn 3] $gxn 0.23
            v1 $gxn $yg
            set yg [expr {$ph == 1 ? $yPH1B : $yPH2B}]
            vwire metal1 [lindex $gp 1] $yg $gxp 0.23
            v1 $gxp $yg
        }
    }
    # local T/B tracks (T3/B3 left, T4/B4 right), through the cap drops
    foreach side {L R} {
        set xt [expr {$side eq "L" ? $xT3 : [mx $xT3]}]
        set xb [expr {$side eq "L" ? $xB3 : [mx $xB3]}]
        set cn [expr {$side eq "L" ? "C3" : "C4"}]
        foreach {net xd} [list T $xt B $xb] {
            set xs [concat [dict get $tr $side$net] $xd]
            hwire metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [dict get $yof $net] 0.46
        }
        # top plate: metal2 -> metal4 on the T track, metal4 down into the plate
        via metal2 metal4 [expr {$xt-0.16}] [expr {$yT-0.16}] [expr {$xt+0.16}] [expr {$yT+0.16}]
        rect metal3 [expr {$xt-0.35}] [expr {$yT-0.35}] [expr {$xt+0.35}] [expr {$yT+0.35}]
        vwire metal4 [expr {[lindex [dict get $cap $cn top] 3] - 1.0}] [expr {$yT+0.2}] $xt 0.6
        # bottom plate: metal2 -> metal3 on the B track, metal3 down onto the plate
        via metal2 metal3 [expr {$xb-0.14}] [expr {$yB-0.14}] [expr {$xb+0.14}] [expr {$yB+0.14}]
        vwire metal3 [expr {[lindex [dict get $cap $cn bot] 3] - 0.3}] [expr {$yB+0.2}] $xb 0.6
    }
    # RSP (TXP-CMS) and RSN (TXN-CMS): one res_high_po_0p35 pair (nx 2, identical, side by
    # side, orientation N) centred on the cell's mirror axis, bodies on VSS (substrate).
    # Bottom heads reach down under the lane buses: RSP (left) via1 onto TXP, RSN (right)
    # onto TXN; top heads joined on metal1 = CMS, metal2 CMS track to the slot stacks of
    # TG3/TG7 (metal3 risers over the switch rows).
    set rl [S cm.rs_l]
    set d [place res_high_po_0p35 xrs 0 0 [list l $rl nx 2 guard 0]]
    lassign [dict get $d r] rp rn
    set hx1 [lindex $rp 0 0]; set hx2 [lindex $rn 0 2]; set hy1 [lindex $rp 0 1]
    select cell xrs; delete
    set yvp [C bus TXP y]; set yvn 6.45
    set d [place res_high_po_0p35 xrs [snap [expr {$xm - ($hx2 - $hx1)/2.0}]] [snap [expr {4.65 - $hy1}]] [list l $rl nx 2 guard 0]]
    lassign [dict get $d r] rp rn
    foreach {hd y} [list [lindex $rp 0] $yvp [lindex $rn 0] $yvn] {
        set x [lindex [mid $hd] 0]
        if {$y - 0.2 < [lindex $hd 1] || $y + 0.2 > [lindex $hd 3]} { error "tst_cmfb: resistor head misses its bus ($hd, $y)" }
        via metal1 metal2 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    }
    set tp [lindex $rp 1]; set tn [lindex $rn 1]
    set ycm [snap [lindex [mid $tp] 1]]
    rect metal1 [lindex $tp 0] [expr {$ycm-0.25}] [lindex $tn 2] [expr {$ycm+0.25}]
    setbox $xm $ycm $xm $ycm
    label CMS FreeSans 0.2 0 0 0 c metal1
    set xs {}
    foreach hd [list $tp $tn] {
        set x [lindex [mid $hd] 0]
        via metal1 metal2 [expr {$x-0.13}] [expr {$ycm-0.13}] [expr {$x+0.13}] [expr {$ycm+0.13}]
    }
    set xl [dict get $stk LCMS]; set xr [dict get $stk RCMS]
    hwire metal2 [expr {$xl-0.3}] [expr {$xr+0.3}] $ycm 0.5
    foreach x [list $xl $xr] {
        foreach y [list $ySlot $ycm] {
            via metal2 metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        }
        vwire metal3 [expr {$ycm-0.3}] [expr {$ySlot+0.3}] $x 0.6
    }
    # C1/C2 top plates (TXP/TXN) straight down onto their lane buses
    foreach {net cn} {TXP C1 TXN C2} {
        set cx [lindex [mid [dict get $cap $cn top]] 0]
        set yb [C bus $net y]
        vwire metal4 [expr {$yb-0.45}] [expr {$yc + 2.0}] $cx 1.0
        via metal2 metal4 [expr {$cx-0.3}] [expr {$yb-0.3}] [expr {$cx+0.3}] [expr {$yb+0.3}]
    }
    # VB: slot stack to metal3, down onto the C1/C2 bottom plate and up to the VB bus
    set yvb [C bus VB y]
    foreach {side cn} {L C1 R C2} {
        set x [dict get $stk ${side}VB]
        via metal2 metal3 [expr {$x-0.14}] [expr {$ySlot-0.14}] [expr {$x+0.14}] [expr {$ySlot+0.14}]
        vwire metal3 [expr {[lindex [dict get $cap $cn bot] 3] - 0.3}] [expr {$yvb+0.2}] $x 0.6
        via metal2 metal3 [expr {$x-0.14}] [expr {$yvb-0.1}] [expr {$x+0.14}] [expr {$yvb+0.1}]
    }

    # --- taps ------------------------------------------------------------------------
    set ex1 0.8; set ex2 [expr {$w - 0.8}]
    ptap 1.3 [expr {$yp-0.15}] [expr {$w-1.3}] [expr {$yp+0.15}]
    ntap 1.3 [expr {$yn-0.15}] [expr {$w-1.3}] [expr {$yn+0.15}]
    foreach x [list $ex1 $ex2] {
        rect metal1 [expr {$x-0.25}] [C rail VSS] [expr {$x+0.25}] [expr {$yp+0.18}]
        rect metal1 [expr {$x-0.25}] [expr {$yp-0.18}] [expr {$x < $xm ? 1.6 : $w-1.6}] [expr {$yp+0.18}]
        rect metal1 [expr {$x-0.25}] [expr {$yn-0.18}] [expr {$x+0.25}] [C rail VDD]
        rect metal1 [expr {$x-0.25}] [expr {$yn-0.18}] [expr {$x < $xm ? 1.6 : $w-1.6}] [expr {$yn+0.18}]
    }
    # n-well over the pfet row up to the n-tap strip
    set pb [lindex [dict get $dev P1 bbox] 1]
    rect nwell 1.0 [expr {$pb - 0.1}] [expr {$w - 1.0}] [expr {$yn + 0.45}]
    finish
}
