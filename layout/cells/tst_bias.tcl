# tst_bias: shared bias cell (VDD VSS VX VPON VBREF). VX is an input (tst_bgr's divider): a
# metal2 pin square on the VX track of the middle channel, in the riser bank at the right.
# Floorplan, bottom to top (everything generated from the sizing, nothing retyped):
#   * resistor zone in one p-tap ring (bodies on VSS; the ring's bottom bar lies in the VSS rail):
#     the Rref array (res.model): two rows of res.ref_par/2 strings of res.ref_ser units,
#     serpentine-joined, X at the rows' centre and VSS at their ends; above it the OTA bias
#     resistor RB (bias.rb_l), turned horizontal so any length fits the row height.
#   * NMOS row (MB MT | M1 M2 M2 M1 common centroid | MTR), sources onto the ring's top bar.
#   * PMOS row in one n-well with an n-tap bar strapped to VDD (M3 M4 | replica block | MDEC).
#   * the replicas MR (prep.nf) and MR2 (prep2.nf) are flat blocks (sfet) of the slice's
#     current-source finger (finger snap(psrc.w/psrc.nf), L psrc.l) in one row, MR's halves
#     around MR2, every block from drain strip to drain strip so every VDD strip is shared by two
#     fingers as the slice's source strips are: the same source-strip contact R as a slice
#     finger, and the R-C extraction sees it (a gencell's contacts it does not).
#   * every other FET is drawn as nf=1 units of the same orientation (netgen adds parallel
#     units; nf is not an LVS property): S left column, D right column, gate contact on the
#     side facing the middle channel. Metal1 stubs drop to metal2 tracks in three channels
#     (below NMOS, between the rows, above PMOS); metal3 risers in a bank at the right join
#     the tracks of a net across channels. The bias.cbref MIM cap on VBREF lies over the
#     resistor zone (its VSS bottom plate shields it) or, if too large, right of the bank.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    variable gx [C grid x]
    variable gy [C grid y]
    proc up {v g} { expr {$g * ceil($v / $g - 1e-9)} }
    proc gsnap {v g} { expr {$g * round($v / $g)} }

    # FET units: W total split as nf*m*k units of nf=1, finger width <= wmax
    proc units {W nf m {wmax 5.0}} {
        set wf [expr {double($W) / $nf}]
        set k [expr {max(1, int(ceil($wf / $wmax - 1e-9)))}]
        list [expr {$nf * $m * $k}] [expr {$wf / $k}]
    }
    # A/B interleave with common centroid: ABBA ABBA ...
    proc abba {a na b nb} {
        set s {}; set ia 0; set ib 0
        for {set j 0} {$ia < $na || $ib < $nb} {incr j} {
            set pair [expr {$j % 2 ? [list $b $a] : [list $a $b]}]
            foreach p $pair {
                if {$p eq $a && $ia < $na} { lappend s $a; incr ia } elseif {$p eq $b && $ib < $nb} { lappend s $b; incr ib }
            }
        }
        return $s
    }

    # a row of FET units: spec {dev name {S D G} W nf m l} per device, order = list of device
    # names (each occurrence one unit). Units bottom-aligned at y. Returns list of terminals
    # {net rect kind} (kind sd/g) and the row's y extent.
    proc fetrow {x y order devs gate gap} {
        set terms {}; set n 0; set ytop $y; set ybot $y
        set prev ""
        foreach nm $order {
            lassign [dict get $devs $nm] dev nets W nf m l
            lassign [units $W $nf $m] cnt wu
            if {$prev ne "" && $prev ne $nm && ![dict exists $devs _pair,$prev,$nm]} { set x [expr {$x + 1.0}] }
            set prev $nm
            set p [list w $wu l $l nf 1 guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}]]
            set d [place $dev x${nm}_[incr n] $x $y $p]
            lassign [dict get $d bbox] bx1 by1 bx2 by2
            set ytop [expr {max($ytop, $by2)}]
            lassign $nets ns nd ng
            lassign [dict get $d sd] cs cd
            lappend terms [list $ns $cs sd -1] [list $nd $cd sd 1] [list $ng [lindex [dict get $d g] 0] g 0]
            set x [expr {$bx2 + $gap}]
        }
        list $terms $x $ytop
    }
    # metal1 stub from a terminal rect to height yt (0.23 wide at the rect centre); via1 there
    # unless novia, its pad pushed by dir*0.08 away from the unit's other column (short L)
    proc stub {r yt {novia 0} {dir 0}} {
        lassign [mid $r] cx cy
        set cx [gsnap $cx 0.01]
        lassign $r x1 y1 x2 y2
        set ya [expr {$yt < $y1 ? $yt : $y2}]
        set yb [expr {$yt < $y1 ? $y1 : $yt}]
        if {$yt >= $y1 && $yt <= $y2} { set ya $y1; set yb $y2 }
        rect metal1 [expr {$cx-0.115}] [expr {min($ya,$yb)}] [expr {$cx+0.115}] [expr {max($ya,$yb)}]
        if {!$novia} {
            set vx [expr {$cx + $dir*0.08}]
            via metal1 metal2 [expr {$vx-0.13}] [expr {$yt-0.13}] [expr {$vx+0.13}] [expr {$yt+0.13}]
        }
        return $cx
    }

    # the width follows from the drawing: FIXED_BBOX is set again at the end
    begin tst_bias [expr {100 * $gx}]
    set rmod [S res.model]
    set nref [S res.ref_ser]; set npar [S res.ref_par]
    # Rref: two rows (A below, B above), each spr strings of nref units; a row's string ends lie
    # on the heads facing the other row, so X and VSS join across the gap between the rows
    set spr [expr {$npar / 2}]
    if {$npar % 2 || $spr < 1 || $spr > 2 || $nref % 2} {
        error "tst_bias: res.ref_ser $nref x res.ref_par $npar: the Rref array is drawn as two rows of one or two strings of an even number of units (string ends on the rows' facing heads)"
    }

    # ---------------- resistor zone (drawn first at x0; the cell width follows) ----------------
    set x0 1.90
    set rw [C rail w]
    set ry1 [expr {[C rail VSS] + $rw/2.0}]
    set y 3.0
    set dr [place $rmod xrra $x0 $y [list l [S res.l] nx [expr {$spr * $nref}] guard 0]]
    set rra [dict get $dr r]
    lassign [dict get $dr bbox] - - rrx2 rry2
    set dr [place $rmod xrrb $x0 [expr {$rry2 + 1.2}] [list l [S res.l] nx [expr {$spr * $nref}] guard 0]]
    set rrb [dict get $dr r]
    lassign [dict get $dr bbox] - - rrx2 rry2
    set y [expr {$rry2 + 1.2}]
    set db [rplace res_high_po_0p35 xrb $x0 $y [list l [S bias.rb_l] nx 1 guard 0]]
    set rb [lindex [dict get $db r] 0]
    lassign [dict get $db bbox] - - rbx2 rby2
    set rx1 0.90
    set rx2 [expr {max($rrx2, $rbx2) + 1.0}]
    set ry2 [expr {$rby2 + 1.0}]

    # string s: units s*nref.. of a row, string 1 mirrored so X sits at the row's centre, VSS at its
    # ends; units m, m+1 join on the outer heads for m even, so both ends face the other row
    set xu {}; set vu {}
    for {set s 0} {$s < $spr} {incr s} {
        set us {}; for {set i 0} {$i < $nref} {incr i} { lappend us [expr {$s * $nref + $i}] }
        if {$s % 2 == 0} { set us [lreverse $us] }
        lappend xu [lindex $us 0]; lappend vu [lindex $us end]
        foreach row [list $rra $rrb] face {1 0} {
            for {set m 0} {$m < $nref - 1} {incr m} {
                set side [expr {$m % 2 ? $face : 1 - $face}]
                set a [lindex $row [lindex $us $m] $side]; set b [lindex $row [lindex $us [expr {$m+1}]] $side]
                lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
                set yy [expr {$side ? $ay2 - 0.5 : $ay1}]
                rect metal1 [expr {min($ax1,$bx1)}] $yy [expr {max($ax2,$bx2)}] [expr {$yy + 0.5}]
            }
        }
    }
    # a free head of row A, the facing one of row B and the gap between them: one metal1 strap
    proc jstrap {rra rrb units} {
        set x1 1e9; set x2 -1e9
        foreach u $units { foreach h [list [lindex $rra $u 1] [lindex $rrb $u 0]] {
            set x1 [expr {min($x1, [lindex $h 0])}]; set x2 [expr {max($x2, [lindex $h 2])}] } }
        set r [list $x1 [lindex $rra [lindex $units 0] 1 1] $x2 [lindex $rrb [lindex $units 0] 0 3]]
        rect metal1 {*}$r
        return $r
    }
    set xhead [jstrap $rra $rrb [lsort -integer $xu]]
    set ygap [lindex [mid $xhead] 1]
    foreach u $vu {
        lassign [jstrap $rra $rrb [list $u]] hx1 - hx2
        # VSS: on to the ring's left or right bar (drawn below) at the gap's centre
        if {$u == 0} { set vssl [list $rx1 $hx2] } else { set vssr $hx1 }
    }
    rect metal1 [lindex $vssl 0] [expr {$ygap - 0.25}] [lindex $vssl 1] [expr {$ygap + 0.25}]

    set vddheads [list [lindex $rb 0]]
    set nbhead [lindex $rb 1]

    # ---------------- FET rows ----------------
    set devs [dict create \
        MB  [list nfet_01v8 {VSS NB NB}       [S ota.wb]  1 1 [S ota.lb]] \
        MT  [list nfet_01v8 {VSS TL NB}       [S ota.wt]  1 1 [S ota.lt]] \
        M1  [list nfet_01v8 {TL M1D X}        [S ota.win] [S ota.nfin] 1 [S ota.lin]] \
        M2  [list nfet_01v8 {TL VPON VX}      [S ota.win] [S ota.nfin] 1 [S ota.lin]] \
        MTR [list nfet_01v8 {VSS VBREF VBREF} [S trep.w]  [S trep.nf] 1 [S tail.l]] \
        M3  [list pfet_01v8 {VDD M1D M1D}     [S ota.wld] 1 1 [S ota.lld]] \
        M4  [list pfet_01v8 {VDD VPON M1D}    [S ota.wld] 1 1 [S ota.lld]] \
        MDEC [list pfet_01v8 {VDD VDD VPON}   [S dec.w]   1 [S dec.m] [S dec.l]] \
        _pair,M1,M2 1 _pair,M2,M1 1 _pair,M3,M4 1 _pair,M4,M3 1]
    proc cnt {devs nm} { lassign [dict get $devs $nm] - - W nf m; lindex [units $W $nf $m] 0 }
    set norder [concat [lrepeat [cnt $devs MB] MB] [lrepeat [cnt $devs MT] MT] \
        [abba M1 [cnt $devs M1] M2 [cnt $devs M2]] [lrepeat [cnt $devs MTR] MTR]]
    set porder [abba M3 [cnt $devs M3] M4 [cnt $devs M4]]

    set pitch [expr {2 * $gy}]
    # channel below NMOS: tracks (bottom up) above the ring's top bar
    set cbn {VBREF NB TL M1D VPON}
    set t0 [up [expr {$ry2 + 0.9}] $pitch]
    set trk [dict create]
    set i 0; foreach n $cbn { dict set trk bn,$n [expr {$t0 + $i*$pitch}]; incr i }
    set yn [expr {$t0 + ($i-1)*$pitch + 0.6}]
    lassign [fetrow $x0 $yn $norder $devs top 0.6] nterms nx2 nytop
    # the ring's top bar takes every NMOS VSS source stub: it spans the NMOS row as well
    # (a wide OTA makes the row longer than the resistor zone)
    set rx2 [expr {max($rx2, $nx2 + 0.4)}]
    ptap_ring $rx1 $ry1 $rx2 $ry2
    if {[info exists vssr]} { rect metal1 $vssr [expr {$ygap - 0.25}] $rx2 [expr {$ygap + 0.25}] }
    foreach x [list $rx1 $rx2] { vwire metal1 [C rail VSS] $ry1 $x 0.40 }
    # middle channel: NMOS gate nets low, PMOS gate nets high
    set cmid {X VX NB VBREF M1D VPON}
    set t0 [up [expr {$nytop + 0.6}] $pitch]
    set i 0; foreach n $cmid { dict set trk mid,$n [expr {$t0 + $i*$pitch}]; incr i }
    set yp [expr {$t0 + ($i-1)*$pitch + 0.6}]
    lassign [fetrow $x0 $yp $porder $devs bot 0.6] pterms px2 pytop
    # replicas: blocks X..X | VBREF..VBREF | X..X of the slice's finger (common centroid), drain
    # strip to drain strip so each VDD strip feeds two fingers through the slice's contacts
    set nrep [S prep.nf]; set nrep2 [S prep2.nf]
    if {$nrep % 4 || $nrep2 < 2 || $nrep2 % 2} {
        error "tst_bias: prep.nf = $nrep, prep2.nf = $nrep2: the replica row needs prep.nf a multiple of 4 and prep2.nf even (blocks of an even finger count start and end on a drain strip)"
    }
    set rfw [snap [expr {[S psrc.w] / [S psrc.nf]}]]
    foreach {kw kn} {prep.w prep.nf prep2.w prep2.nf} {
        if {abs([S $kw] / [S $kn] - $rfw) > 1e-6} {
            error "tst_bias: replica finger $kw/$kn = [expr {[S $kw] / [S $kn]}] is not the slice's finger $rfw"
        }
    }
    set rl [S psrc.l]
    set xb0 [expr {$px2 + 1.0 + 0.52}]
    set ryd [expr {$yp + 0.5}]
    foreach {dn nfb} [list X [expr {$nrep / 2}] VBREF $nrep2 X [expr {$nrep / 2}]] {
        # 1.52 um to the next block: its gate contact (0.35 left of its diffusion) clears this one
        set RP [sfet p $xb0 $ryd $rfw $rl $nfb b l]
        set k 0
        foreach xs [dict get $RP sx] {
            set net [expr {$k % 2 ? "VDD" : $dn}]
            lappend pterms [list $net [list [expr {$xs-0.115}] $ryd [expr {$xs+0.115}] [expr {$ryd+$rfw}]] sd 0]
            incr k
        }
        set xc [dict get $RP xc]; set yc [dict get $RP yc]
        lappend pterms [list VPON [list [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]] g 0]
        set xb0 [expr {[dict get $RP x2] + 1.0 + 0.52}]
    }
    set pytop [expr {max($pytop, $ryd + $rfw + 0.31)}]
    lassign [fetrow [expr {[dict get $RP x2] + 1.6}] $yp [lrepeat [cnt $devs MDEC] MDEC] $devs bot 0.6] dterms px2 dytop
    set pterms [concat $pterms $dterms]
    set pytop [expr {max($pytop, $dytop)}]
    set ctop {M1D VPON X VBREF}
    set t0 [up [expr {$pytop + 0.5}] $pitch]
    set i 0; foreach n $ctop { dict set trk top,$n [expr {$t0 + $i*$pitch}]; incr i }
    set ybar [expr {$t0 + ($i-1)*$pitch + 0.7}]

    # stubs; track extents per channel,net
    set ext [dict create]
    proc grow {chn net x} {
        variable ext
        if {[dict exists $ext $chn,$net]} { lassign [dict get $ext $chn,$net] a b
            dict set ext $chn,$net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set ext $chn,$net [list $x $x] }
    }
    foreach t $nterms { lassign $t net r kind dir
        if {$kind eq "sd"} {
            if {$net eq "VSS"} { stub $r $ry2 1 } else { grow bn $net [stub $r [dict get $trk bn,$net] 0 $dir] }
        } else { grow mid $net [stub $r [dict get $trk mid,$net]] }
    }
    foreach t $pterms { lassign $t net r kind dir
        if {$kind eq "sd"} {
            if {$net eq "VDD"} { stub $r $ybar 1 } else { grow top $net [stub $r [dict get $trk top,$net] 0 $dir] }
        } else { grow mid $net [stub $r [dict get $trk mid,$net]] }
    }
    # n-well over the PMOS row, n-tap bar above the top channel, metal1 plate up to the VDD rail
    set pxl [expr {$x0 - 0.6}]
    set pxr [expr {$px2 + 0.2}]
    ntap [expr {$pxl + 0.3}] [expr {$ybar - 0.085}] [expr {$pxr - 0.3}] [expr {$ybar + 0.085}]
    rect nwell $pxl [expr {[dict get $trk mid,VPON] + 0.5}] $pxr [expr {$ybar + 0.4}]
    rect metal1 [expr {$pxl + 0.3}] $ybar [expr {$pxr - 0.3}] [expr {[C rail VDD] + 0.5}]

    # ---------------- riser bank ----------------
    set bx [up [expr {max($rx2, $nx2, $px2) + 1.2}] $gx]
    # XS: X's sense riser (Kelvin): the OTA's input (mid,X) reaches Rref on its own line; on the
    # replica's current path (X) 400 uA put 10 mV between the OTA's gate and Rref. VX (from
    # tst_bgr) has one point in the cell, the middle-channel track to M2's gates: its slot holds
    # the pin and no riser
    set risers {X XS VX NB M1D VPON VBREF}
    set rxs [dict create]
    set i 0; foreach n $risers { dict set rxs $n [expr {$bx + $i * 3 * $gx}]; incr i }
    proc riser_of {chn net} { expr {$chn eq "mid" && $net eq "X" ? "XS" : $net} }
    # resistor terminals -> metal2 lines to the bank; X's on 1.0 um with a via row (a via1 cut
    # carries 0.29 mA), XS's above it on row B's facing heads
    set ysen [gsnap [expr {[lindex $xhead 3] - 0.6}] 0.01]
    foreach {net h y w vw vh} [list X $xhead $ygap 1.0 1.0 0.8 XS $xhead $ysen 0.3 0.26 0.26 \
            NB $nbhead "" 0.3 0.26 0.26] {
        lassign [mid $h] cx cy
        set cx [gsnap $cx 0.01]; set cy [gsnap [expr {$y eq "" ? $cy : $y}] 0.01]
        via metal1 metal2 [expr {$cx-$vw/2}] [expr {$cy-$vh/2}] [expr {$cx+$vw/2}] [expr {$cy+$vh/2}]
        set rxn [dict get $rxs $net]
        hwire metal2 [expr {$cx-$vw/2-0.07}] [expr {$rxn+0.5}] $cy $w
        dict set ext res,$net [list $cy]
    }
    # X, the one internal net that flat devices (the replica block) share with subcells, is
    # named by a label on the Rref head: Magic's extresist gives an unnamed net's R network
    # no node under the name the subcell instances use (the replica drains were cut off the
    # net in the R-C view); a named net's subcell terminals sit on the named node, here Rref
    # itself, so the network runs from the replica drain strips to Rref
    lassign [mid $xhead] cx cy
    setbox [expr {$cx-0.05}] [expr {$cy-0.05}] [expr {$cx+0.05}] [expr {$cy+0.05}]
    label X FreeSans 0.2 0 0 0 c metal1
    # tracks
    dict for {k xs} $ext {
        lassign [split $k ,] chn net
        if {$chn eq "res"} continue
        set y [dict get $trk $chn,$net]
        lassign $xs a b
        set rn [riser_of $chn $net]
        if {[dict exists $rxs $rn]} { set b [expr {max($b, [dict get $rxs $rn])}] }
        hwire metal2 [expr {$a-0.2}] [expr {$b+0.3}] $y 0.3
    }
    # risers: metal3 from the lowest to the highest point of the net
    set rspan [dict create]
    foreach net $risers {
        set x [dict get $rxs $net]
        set ys {}
        dict for {k xs} $ext { lassign [split $k ,] chn n
            if {[riser_of $chn $n] ne $net} continue
            lappend ys [expr {$chn eq "res" ? [lindex $xs 0] : [dict get $trk $chn,$n]}] }
        if {$net eq "VX"} continue
        # X: a 1.0 um riser, via2 rows 0.8 um wide (0.28 tall on the track: the channel's pitch)
        set rw3 [expr {$net eq "X" ? 1.0 : 0.6}]
        set vw2 [expr {$net eq "X" ? 0.4 : 0.14}]
        foreach yv $ys { via metal2 metal3 [expr {$x-$vw2}] [expr {$yv-0.14}] [expr {$x+$vw2}] [expr {$yv+0.14}] }
        set ys [lsort -real $ys]
        vwire metal3 [expr {[lindex $ys 0]-0.3}] [expr {[lindex $ys end]+0.3}] $x $rw3
        dict set rspan $net [list [lindex $ys 0] [lindex $ys end]]
    }
    # resistor VDD heads: stacked vias and a metal3 riser up to the VDD rail (metal2)
    set vx [gsnap [expr {[lindex [mid [lindex $vddheads 0]] 0] - 0.4}] 0.01]
    set ylo 1e9
    foreach h $vddheads {
        set cy [gsnap [lindex [mid $h] 1] 0.01]
        via metal1 metal3 [expr {$vx-0.14}] [expr {$cy-0.14}] [expr {$vx+0.14}] [expr {$cy+0.14}]
        set ylo [expr {min($ylo, $cy)}]
    }
    set yv [expr {[C rail VDD] + $rw/2.0}]
    vwire metal3 [expr {$ylo-0.3}] [expr {$yv+0.5}] $vx 0.6
    via metal2 metal3 [expr {$vx-0.3}] [expr {$yv-0.3}] [expr {$vx+0.3}] [expr {$yv+0.3}]

    # pins: metal2 squares on the grid over the middle-channel tracks at the risers
    set ps [expr {[C pin size]/2.0}]
    foreach net {VX VPON VBREF} {
        set x [dict get $rxs $net]; set y [dict get $trk mid,$net]
        pin $net metal2 [expr {$x-$ps}] [expr {$y-$ps}] [expr {$x+$ps}] [expr {$y+$ps}]
    }

    # ---------------- MIM cap (VBREF / VSS) ----------------
    set side [S bias.cbref]
    # over the resistor zone and the NMOS row (no metal3 there: the bottom plate on VSS shields
    # them) when it fits left of the riser bank, else right of the bank
    set mx [expr {$vx + 3.0}]
    if {$mx + $side + 3.5 > $bx} { set mx [expr {[dict get $rxs VBREF] + 3.0}] }
    set dc [place cap_mim_m3_1 xcbr $mx 4.0 [list w $side l $side]]
    lassign [dict get $dc bot] px1 py1 px2 py2
    lassign [dict get $dc top] qx1 qy1 qx2 qy2
    rect metal3 $px1 0.30 [expr {$px1 + 3.0}] $py1
    via metal2 metal3 [expr {$px1 + 0.3}] 0.6 [expr {$px1 + 2.7}] [expr {$rw - 0.6}]
    # VBREF riser -> metal4 above the cap -> down onto the top plate (the bottom plate's own
    # via3/metal4 strip on the cap's right edge must not be touched)
    set x [dict get $rxs VBREF]; set y [gsnap [expr {$py2 + 1.2}] 0.01]
    lassign [dict get $rspan VBREF] ya yb
    vwire metal3 [expr {min($ya, $y) - 0.3}] [expr {max($yb, $y) + 0.3}] $x 0.6
    via metal3 metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    set xe [expr {$x < $qx1 ? $qx1 + 2.0 : $qx2 - 2.0}]
    hwire metal4 [expr {min($x, $xe) - 0.5}] [expr {max($x, $xe) + 0.5}] $y 1.0
    vwire metal4 [expr {$qy2 - 1.0}] [expr {$y + 0.5}] $xe 1.0

    set w [up [expr {max([lindex [dict get $dc bbox] 2], [dict get $rxs VBREF] + 0.3) + 1.0}] $gx]
    set h [C row h]
    property FIXED_BBOX "0 0 [expr {[i $w]/2}] [expr {[i $h]/2}]"
    rails $w
    finish
}
