# tst_bgr: voltage-mode bandgap (VDD VSS VX), flat, every size from spec/sizing.tcl (bgr.*).
# Floorplan, left to right (x):
#   * resistor zone, res_high_po_1p41 units standing in two rows (bodies on VSS):
#       top row:    RA/RB interdigitated X Y Y X .. (RB on X, RA on Y: 2 x bgr.r2_n units of bgr.ru_l,
#                   common centroid), R1 (bgr.r1_l) beside it at the right, top aligned;
#       bottom row: RD2 (bgr.rd2_n units of bgr.ru_l) under RA/RB, RD1 (bgr.rd1_n units of bgr.rd1_l)
#                   at its left, bottom aligned (the same unit width, side by side).
#     Serpentine chains: neighbours joined on metal1, X-Y-Y-X jumps on metal2. The free heads face
#     the gap between the rows: VBG at the left (RA/RB and RD1 meet there), A and B at the right
#     (B straight onto R1), VX at RD1's outer head, RD2's VSS end on the VSS rail.
#   * VX: metal2 down the cell's left edge to RD2; the pin is a metal2 square on it.
#   * the 9 PNPs (bgr.q, the kit's fixed cell) as a 3 x 3 array at the kit's pitch, Q1 at the centre,
#     Q2 (bgr.n = 8) around it (common centroid); emitters E2 joined by a metal1 ring, A leaves
#     Q1 on metal2; bases tied to the collector rings on li, the rings to the VSS rail on metal1.
#     Above it (own n-well, n-tap under the VDD rail): P1/P2 as one block (P1 P2 P2 P1, common
#     gate O1, shared VDD strips), MP beside it, the long start-up PMOS S2 under the rail.
#     Below it: NB/NT (one block, NB VSS T), S3, S1.
#   * a metal3 riser bank (SU O1 G VBG), then the OTA input pair N1/N2 as a cross-coupled quad
#     (row 1: N1 N2, row 2: N2 N1; bgr.in_m/2 fingers per block) with the gate tracks A and B
#     between the rows (the same metal2 tracks that leave the resistor zone) and the drain
#     tracks outside; the Miller cap CC (bgr.cc, top plate G, bottom plate CZ) over the pair.
#   * RZ (one res_high_po_1p41 unit, bgr.rz_l) standing at the right edge: VBG at its lower head
#     (the VBG track through the pair's middle channel), CZ at its upper head (metal3 from CC).
#   * RBI (res_high_po_0p35, bgr.rbi_l, too long to stand) lies along the bottom from under R1 to
#     the pair's right edge: its VDD head rises on metal1 between R1 and the array, its NB head
#     returns on metal2 to NB/NT. A p-tap bar right of the pair (its bodies) drops to the VSS rail.
#   * a p-tap bar in the VSS rail along the whole cell ties the substrate (resistor bodies, PNP
#     collectors) to the rail.
# Tracks: metal2 horizontal, metal3 vertical (bank), metal4 only G onto the cap's top plate.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    variable gx [C grid x]
    variable gy [C grid y]
    proc up {v g} { expr {$g * ceil($v / $g - 1e-9)} }
    proc gsnap {v g} { expr {$g * round($v / $g)} }
    proc v12 {x y} { via metal1 metal2 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
    proc v23 {x y} { via metal2 metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
    proc v34 {x y} { via metal3 metal4 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
    proc cx {r} { lindex [mid $r] 0 }
    proc cy {r} { lindex [mid $r] 1 }
    # metal1 stub from (x, y1) to a metal2 track at yt, via1 there
    proc drop {x y1 yt} {
        set d [expr {$yt < $y1 ? -0.2 : 0.2}]
        # a short stub as wide as the via pad (no notch between a contact pad and the via)
        set sw [expr {abs($yt - $y1) < 0.8 ? 0.39 : 0.23}]
        vwire metal1 [expr {min($y1, $yt+$d)}] [expr {max($y1, $yt+$d)}] $x $sw
        v12 $x $yt
    }
    # a resistor head onto a metal2 line at y: via1 on the head (clamped into it), metal2 jog to y
    proc headvia {h y} {
        lassign $h x1 y1 x2 y2
        set x [cx $h]; set yv [expr {min(max($y, $y1+0.2), $y2-0.2)}]
        v12 $x $yv
        if {abs($yv - $y) > 1e-6} { vwire metal2 [expr {min($yv,$y)-0.15}] [expr {max($yv,$y)+0.15}] $x 0.3 }
        return $x
    }
    # two heads of neighbouring columns with a gap between them (xa..xb): a metal1 vertical in
    # the gap, tabs into each head at its middle
    proc gapjoin {hl hr xa xb} {
        set xg [expr {($xa+$xb)/2.0}]
        set yl [cy $hl]; set yr [cy $hr]
        vwire metal1 [expr {min($yl,$yr)-0.2}] [expr {max($yl,$yr)+0.2}] $xg 0.4
        rect metal1 [expr {[lindex $hl 2]-0.1}] [expr {$yl-0.2}] $xg [expr {$yl+0.2}]
        rect metal1 $xg [expr {$yr-0.2}] [expr {[lindex $hr 0]+0.1}] [expr {$yr+0.2}]
    }
    # serpentine join of two heads on one side: metal1 across neighbours, else a metal2 jumper at y
    proc rjoin {ha hb adjacent y} {
        if {$adjacent} {
            rect metal1 [lindex $ha 0] [expr {max([lindex $ha 1],[lindex $hb 1])}] [lindex $hb 2] [expr {min([lindex $ha 3],[lindex $hb 3])}]
        } else {
            set xa [headvia $ha $y]; set xb [headvia $hb $y]
            hwire metal2 $xa $xb $y 0.3
        }
    }
    # group of position p in the X Y Y X pattern
    proc xyyx {p} { expr {$p % 4 == 0 || $p % 4 == 3 ? "X" : "Y"} }
    # finger order of two devices a, b of m fingers each, interleaved a b b a ..
    proc abba {a b m} {
        set s {}; set ia 0; set ib 0
        for {set j 0} {$ia < $m || $ib < $m} {incr j} {
            foreach p [expr {$j % 2 ? [list $b $a] : [list $a $b]}] {
                if {$p eq $a && $ia < $m} { lappend s $a; incr ia } elseif {$p eq $b && $ib < $m} { lappend s $b; incr ib }
            }
        }
        return $s
    }

    set rw [C rail w]
    set yrs [C rail VSS]; set yrv [C rail VDD]
    # the width follows from the drawing: FIXED_BBOX is set again at the end
    begin tst_bgr [expr {200 * $gx}]
    set res res_high_po_1p41
    set lu [S bgr.ru_l]; set n2 [S bgr.r2_n]; set nd1 [S bgr.rd1_n]; set nd2 [S bgr.rd2_n]
    if {$n2 % 2 || $nd1 % 2 || $nd2 % 2} {
        error "tst_bgr: bgr.r2_n $n2, bgr.rd1_n $nd1, bgr.rd2_n $nd2: the chains are drawn with both free heads on one side (even unit counts)"
    }

    # ---------------- resistor zone ----------------
    set y0 2.40
    set xvx [expr {3 * $gx}]
    set d [place $res xrd1 2.30 $y0 [list l [S bgr.rd1_l] nx $nd1 guard 0]]
    set rd1 [dict get $d r]; lassign [dict get $d bbox] - - rd1x2 rd1y2
    set xm [expr {$rd1x2 + 1.0}]
    set d [place $res xrd2 $xm $y0 [list l $lu nx $nd2 guard 0]]
    set rd2 [dict get $d r]; lassign [dict get $d bbox] - - rd2x2 rd2y2
    set hu [expr {$rd2y2 - $y0}]
    set yt0 [expr {$rd2y2 + 1.0}]
    set d [place $res xrab $xm $yt0 [list l $lu nx [expr {2 * $n2}] guard 0]]
    set rab [dict get $d r]; lassign [dict get $d bbox] - - rabx2 ytop
    if {$ytop > $yrv - 0.15} { error "tst_bgr: two rows of bgr.ru_l units ($hu um each) do not fit under the VDD rail" }
    if {$rd1y2 > $ytop - 1.0} { error "tst_bgr: RD1 (bgr.rd1_l) is taller than the two rows" }
    # R1 top aligned (the head length is the same for every unit length of the model)
    set xr1 [expr {max($rabx2, $rd2x2) + 1.0}]
    set hr1 [expr {[S bgr.r1_l] + $hu - $lu}]
    set d [place $res xr1 $xr1 [expr {$ytop - $hr1}] [list l [S bgr.r1_l] nx 1 guard 0]]
    set r1 [lindex [dict get $d r] 0]; lassign [dict get $d bbox] - yr1 xr1x2 yr1t
    if {abs($yr1t - $ytop) > 0.01} { error "tst_bgr: R1 is not top aligned ($yr1t / $ytop)" }
    if {$yr1 < 4.5} { error "tst_bgr: R1 (bgr.r1_l) reaches down to RBI" }
    # metal2 tracks over the top row's lower heads: VBG, A, and the jumpers; B one pitch below VBG
    lassign [lindex $rab 0 0] - hb1
    set yVBG [gsnap [expr {$hb1 + 0.36}] 0.01]
    set yA [expr {$yVBG + 0.68}]; set yJ [expr {$yA + 0.68}]
    set yB [expr {$yVBG - 0.68}]
    set yX [cy [lindex $rab 0 1]]

    # RA/RB: X Y Y X; a group's joins alternate top, bottom, .. from its first member
    set np [expr {2 * $n2}]
    foreach g {X Y} {
        set ms {}
        for {set p 0} {$p < $np} {incr p} { if {[xyyx $p] eq $g} { lappend ms $p } }
        for {set i 0} {$i < [llength $ms] - 1} {incr i} {
            set a [lindex $ms $i]; set b [lindex $ms [expr {$i+1}]]
            set side [expr {$i % 2 ? 0 : 1}]
            rjoin [lindex $rab $a $side] [lindex $rab $b $side] [expr {$b - $a == 1}] [expr {$side ? $yX : $yJ}]
        }
    }
    # free lower heads: VBG at positions 0 (RB) and 1 (RA), A at np-2 (RA), B at np-1 (RB)
    rjoin [lindex $rab 0 0] [lindex $rab 1 0] 1 0
    set hVBG [lindex $rab 0 0]; set hA [lindex $rab [expr {$np-2}] 0]; set hB [lindex $rab [expr {$np-1}] 0]
    # RD1: unit 0's top head VX, joins bottom, top, ..; the last unit's top head VBG
    for {set k 0} {$k < $nd1 - 1} {incr k} {
        set side [expr {$k % 2 ? 1 : 0}]
        rjoin [lindex $rd1 $k $side] [lindex $rd1 [expr {$k+1}] $side] 1 0
    }
    gapjoin [lindex $rd1 end 1] $hVBG $rd1x2 $xm
    # RD2: unit 0's bottom head VX, joins top, bottom, ..; the last unit's bottom head VSS
    for {set k 0} {$k < $nd2 - 1} {incr k} {
        set side [expr {$k % 2 ? 0 : 1}]
        rjoin [lindex $rd2 $k $side] [lindex $rd2 [expr {$k+1}] $side] 1 0
    }
    lassign [lindex $rd2 end 0] a - b c
    rect metal1 $a [expr {$yrs + $rw - 0.3}] $b [expr {$c - 0.5}]
    # B: RB's free head onto R1's lower head; the B line leaves from the joint in the gap (its
    # vertical reaches the track whatever R1's length puts its head)
    set xa [expr {max($rabx2, $rd2x2)}]
    gapjoin $hB [lindex $r1 0] $xa $xr1
    set xB0 [expr {($xa + $xr1) / 2.0}]
    vwire metal1 [expr {$yB - 0.2}] [cy $hB] $xB0 0.4
    v12 $xB0 $yB
    # VX: RD1's outer head, down the left edge, onto RD2's first lower head
    set hvx [lindex $rd1 0 1]; set hvx2 [lindex $rd2 0 0]
    set yvx1 [cy $hvx]; set yvx2 [cy $hvx2]
    v12 [cx $hvx] $yvx1
    hwire metal2 [expr {$xvx-0.15}] [cx $hvx] $yvx1 0.3
    vwire metal2 [expr {$yvx2-0.15}] [expr {$yvx1+0.15}] $xvx 0.3
    hwire metal2 [expr {$xvx-0.15}] [cx $hvx2] $yvx2 0.3
    v12 [cx $hvx2] $yvx2
    set ypin [gsnap [expr {($yvx1 + $yvx2) / 2.0}] $gy]
    set ps [expr {[C pin size] / 2.0}]
    pin VX metal2 [expr {$xvx-$ps}] [expr {$ypin-$ps}] [expr {$xvx+$ps}] [expr {$ypin+$ps}]
    # vias of the lines leaving the zone (the lines are drawn with the rest)
    set xVBG0 [headvia $hVBG $yVBG]
    set xA0 [headvia $hA $yA]
    set hE2 [lindex $r1 1]
    set xE20 [headvia $hE2 [cy $hE2]]

    # ---------------- PNP array ----------------
    set q [S bgr.q]
    if {[S bgr.n] != 8} { error "tst_bgr: bgr.n = [S bgr.n]: the PNPs are drawn as a 3 x 3 array, Q1 at the centre of 8" }
    set pitch [dict get [sky130::sky130_fd_pr__${q}_defaults] xstep]
    set xp0 [expr {$xr1x2 + 1.6}]
    # Q1 first, to find its emitter's centre; the array is placed so that it lies on track A
    set d [fixed $q XQ1 [expr {$xp0 + $pitch}] 20.0]
    set ey [cy [union [dict get $d layers metal1]]]
    select cell XQ1; delete
    set yp0 [expr {20.0 - $pitch + $yA - $ey}]
    set k 0
    for {set j 0} {$j < 3} {incr j} {
        for {set i 0} {$i < 3} {incr i} {
            set nm [expr {$i == 1 && $j == 1 ? "XQ1" : "XQ2_[incr k]"}]
            set d [fixed $q $nm [expr {$xp0 + $i*$pitch}] [expr {$yp0 + $j*$pitch}]]
            set L [dict get $d layers]
            set em [union [dict get $L metal1]]
            set E($i,$j) [mid $em]
            set col [union [dict get $L psubdiff]]; set bas [union [dict get $L nsubdiff]]
            set nb [union [dict get $L nbase]]
            if {$i == 0 && $j == 0} { set colLL $col }
            set ytopPNP [lindex $nb 3]
            # base ring tied to the collector ring (both VSS) on li, left and right of the emitter
            set ye [lindex $E($i,$j) 1]
            rect locali [expr {[lindex $col 0]+0.17}] [expr {$ye-0.3}] [expr {[lindex $bas 0]+0.25}] [expr {$ye+0.3}]
            rect locali [expr {[lindex $bas 2]-0.25}] [expr {$ye-0.3}] [expr {[lindex $col 2]-0.17}] [expr {$ye+0.3}]
        }
    }
    set xpnp2 [expr {$xp0 + 2*$pitch + ([lindex $colLL 2] - [lindex $colLL 0]) + 0.26}]
    set yq0 [lindex $colLL 1]; set yq2 [expr {$yq0 + 2*$pitch + [lindex $colLL 3] - [lindex $colLL 1]}]
    # E2: metal1 ring through the 8 outer emitters
    foreach {i j i2 j2} {0 0 1 0 1 0 2 0 2 0 2 1 2 1 2 2 2 2 1 2 1 2 0 2 0 2 0 1 0 1 0 0} {
        lassign $E($i,$j) xa ya; lassign $E($i2,$j2) xb yb
        rect metal1 [expr {min($xa,$xb)-0.6}] [expr {min($ya,$yb)-0.6}] [expr {max($xa,$xb)+0.6}] [expr {max($ya,$yb)+0.6}]
    }
    # A: via on Q1's emitter
    lassign $E(1,1) xq1 yq1
    v12 $xq1 $yA
    # collector rings: the array's left ring bar on metal1 down to the VSS rail
    set xc1 [expr {[lindex $colLL 0] + 0.12}]; set xc2 [expr {[lindex $colLL 0] + 0.37}]
    via locali metal1 $xc1 [expr {$yq0 + 0.6}] $xc2 [expr {$yq2 - 0.6}]
    rect metal1 [expr {$xc1-0.065}] [expr {$yrs + $rw - 0.3}] [expr {$xc2+0.065}] [expr {$yq2 - 0.6}]
    set xcol [expr {($xc1+$xc2)/2.0}]
    # E2 from R1's upper head: metal2 to the left of the array, down, onto the upper left emitter
    set xe [expr {$xp0 - 0.8}]
    lassign $E(0,2) xe2 ye2
    hwire metal2 [expr {$xE20-0.15}] [expr {$xe+0.15}] [cy $hE2] 0.3
    vwire metal2 [expr {$ye2-0.15}] [expr {[cy $hE2]+0.15}] $xe 0.3
    hwire metal2 [expr {$xe-0.15}] $xe2 $ye2 0.3
    v12 $xe2 $ye2

    # ---------------- PMOS over the array ----------------
    # own n-well 1.27 from the PNP bases (n-well spacing), n-tap bar under the VDD rail
    set ynw [expr {$ytopPNP + 1.28}]
    set yl [dict create O1 [expr {$ynw + 0.45}] G [expr {$ynw + 1.13}] VBG [expr {$ynw + 1.81}]]
    set ydp [expr {[dict get $yl VBG] + 1.3}]
    # S2 under the rail (its strips 0.14 below the rail's metal1)
    set spw [S bgr.su_pw]; set spl [S bgr.su_pl]
    set ys2 [expr {$yrv - 0.16 - $spw}]
    set xs2 [expr {$xp0 + 0.75}]
    set S2 [sfet p $xs2 $ys2 $spw $spl 1 b l]
    set lw [S bgr.ld_w]; set ll [S bgr.ld_l]; set lm [S bgr.ld_m]
    if {$ydp + $lw + 0.13 > [dict get $S2 b1] - 0.3} { error "tst_bgr: P1/P2 (bgr.ld_w $lw) do not fit between the PNP array and S2" }
    # P1/P2: one block, fingers P1 P2 P2 P1 .., one gate bar (both gates O1); drains on even strips
    set ord [abba P1 P2 $lm]
    set PL [sfet p [expr {$xp0 + 1.6}] $ydp $lw $ll [llength $ord] b l]
    set mw [S bgr.mp_w]; set ml [S bgr.mp_l]; set mm [S bgr.mp_m]
    set MP [sfet p [expr {[dict get $PL x2] + 1.6}] $ydp $mw $ml $mm b l]
    set ext [dict create]
    proc grow {net x} {
        variable ext
        if {[dict exists $ext $net]} { lassign [dict get $ext $net] a b
            dict set ext $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set ext $net [list $x $x] }
    }
    set k 0
    foreach x [dict get $PL sx] {
        if {$k % 2} {
            vwire metal1 [expr {$ydp + $lw}] [expr {$yrv + 0.5}] $x 0.23
        } else {
            # a drain strip between two fingers of one device (a b b a)
            set f [lindex $ord [expr {$k == 0 ? 0 : $k - 1}]]
            set net [expr {$f eq "P1" ? "O1" : "G"}]
            drop $x $ydp [dict get $yl $net]; grow l$net $x
        }
        incr k
    }
    # P1's diode: the gate contact onto strip 0 (O1) on metal1
    hwire metal1 [dict get $PL xc] [lindex [dict get $PL sx] 0] [dict get $PL yc] 0.3
    set k 0
    foreach x [dict get $MP sx] {
        if {$k % 2} { drop $x $ydp [dict get $yl VBG]; grow lVBG $x } else { vwire metal1 [expr {$ydp + $mw}] [expr {$yrv + 0.5}] $x 0.23 }
        incr k
    }
    drop [dict get $MP xc] [dict get $MP yc] [dict get $yl G]; grow lG [dict get $MP xc]
    # S2: VDD strip up into the rail, SU strip onto its metal2 line, gate (VSS) down onto the
    # PNP array's collector metal1
    lassign [dict get $S2 sx] sxa sxb
    vwire metal1 [expr {$ys2 + 0.1}] [expr {$yrv + 0.5}] $sxa 0.23
    set ysu [expr {$ys2 + $spw / 2.0}]
    v12 $sxb $ysu
    vwire metal1 [expr {$yq2 - 0.8}] [dict get $S2 yc] [dict get $S2 xc] 0.3
    # the well's right end past S2 and MP, whichever reaches further (MP follows P1/P2's length)
    set xnw2 [expr {max([dict get $S2 x2], [dict get $MP x2]) + 0.6}]
    rect nwell [expr {$xp0 + 0.05}] $ynw $xnw2 [expr {$yrv + 0.9}]
    ntap [expr {$xp0 + 0.6}] [expr {$yrv + 0.45}] [expr {$xnw2 - 0.6}] [expr {$yrv + 0.62}]

    # ---------------- riser bank ----------------
    set xb0 [up [expr {max($xnw2, $xpnp2) + 0.6}] $gx]
    set rx [dict create]
    set i 0; foreach n {SU O1 G VBG} { dict set rx $n [expr {$xb0 + $i * 2 * $gx}]; incr i }

    # ---------------- input pair: cross-coupled quad ----------------
    set iw [S bgr.in_w]; set il [S bgr.in_l]; set im [S bgr.in_m]
    if {$im % 2} { error "tst_bgr: bgr.in_m $im: the pair is a quad of in_m/2 fingers per block" }
    set nfb [expr {$im / 2}]
    set bw [sfw $il $nfb]
    set yd1 [expr {$yB - 0.77 - $iw}]
    set yd2 [expr {$yA + 0.8}]
    set ylo [dict create T [expr {$yd1 - 0.55}] O1 [expr {$yd1 - 1.23}] G [expr {$yd1 - 1.91}]]
    set yup [dict create O1 [expr {$yd2 + $iw + 0.55}] G [expr {$yd2 + $iw + 1.23}]]
    if {[dict get $ylo G] < 4.4} { error "tst_bgr: the pair's lower tracks run into RBI (bgr.in_w $iw)" }
    if {[dict get $yup G] > $yrv - 0.6} { error "tst_bgr: the pair's upper tracks run into the VDD rail (bgr.in_w $iw)" }
    set xL [expr {[dict get $rx VBG] + 1.0}]
    set x0L [expr {$xL + 0.35}]
    set x0R [expr {$x0L + $bw + 1.3}]
    # blocks: {x0 y bar cs drain-net gate-net}
    set blocks [list \
        [list $x0L $yd1 t l O1 B] [list $x0R $yd1 t r G A] \
        [list $x0L $yd2 b l G A]  [list $x0R $yd2 b l O1 B]]
    foreach bl $blocks {
        lassign $bl x0 yd bar cs dn gn
        set B [sfet n $x0 $yd $iw $il $nfb $bar $cs]
        set k 0
        foreach x [dict get $B sx] {
            if {$k % 2} {
                if {$yd == $yd1} { drop $x $yd [dict get $ylo $dn]; grow lo$dn $x } else { drop $x [expr {$yd + $iw}] [dict get $yup $dn]; grow up$dn $x }
            } elseif {$yd == $yd1} {
                # T: down to the lower track, up through the middle channel to row 2's strip
                drop $x $yd [dict get $ylo T]; grow loT $x
                vwire metal1 [expr {$yd + $iw}] $yd2 $x 0.23
            }
            incr k
        }
        set yg [expr {$gn eq "A" ? $yA : $yB}]
        drop [dict get $B xc] [dict get $B yc] $yg; grow $gn [dict get $B xc]
    }
    set xpair2 [expr {$x0R + $bw + 0.35}]

    # ---------------- NMOS under the array: NB/NT, S3, S1 ----------------
    set yn $yd1
    set tw [S bgr.tl_w]; set tl [S bgr.tl_l]
    set NBT [sfet n [expr {$xp0 + 1.7}] $yn $tw $tl 2 t l]
    set S3 [sfet n [expr {[dict get $NBT x2] + 1.5}] $yn [S bgr.su_dw] [S bgr.su_dl] 1 t l]
    set S1 [sfet n [expr {[dict get $S3 x2] + 1.5}] $yn [S bgr.su_gw] [S bgr.su_gl] 1 t l]
    set ynm [expr {max([dict get $NBT b2], [dict get $S3 b2], [dict get $S1 b2]) + 0.7}]
    set ymid [dict create SU $ynm VBG [expr {$ynm + 0.68}]]
    if {[dict get $ymid VBG] + 0.6 > $yq0} { error "tst_bgr: the NMOS under the PNP array do not fit" }
    lassign [dict get $NBT sx] xnb xns xnt
    # NB: diode (strip onto its gate contact), down to RBI's head on metal2
    vwire metal1 $yn [expr {[dict get $NBT yc] + 0.15}] $xnb 0.23
    hwire metal1 [dict get $NBT xc] $xnb [dict get $NBT yc] 0.3
    set ynb 3.40
    drop $xnb $yn $ynb
    vwire metal1 [expr {$yrs + $rw - 0.3}] $yn $xns 0.23
    drop $xnt $yn [dict get $ylo T]; grow loT $xnt
    lassign [dict get $S3 sx] xa xb
    vwire metal1 [expr {$yrs + $rw - 0.3}] $yn $xa 0.23
    drop $xb [expr {$yn + [S bgr.su_dw]}] [dict get $ymid SU]; grow mSU $xb
    drop [dict get $S3 xc] [dict get $S3 yc] [dict get $ymid VBG]; grow mVBG [dict get $S3 xc]
    lassign [dict get $S1 sx] xa xb
    vwire metal1 [expr {$yrs + $rw - 0.3}] $yn $xa 0.23
    drop $xb $yn [dict get $ylo G]; grow loG $xb
    drop [dict get $S1 xc] [dict get $S1 yc] [dict get $ymid SU]; grow mSU [dict get $S1 xc]

    # ---------------- RBI along the bottom ----------------
    # its left end in the free space under R1: the VDD head rises on metal1 between R1 and the
    # PNP array (under the E2 metal2) into the rail; the NB head under the pair's right block
    # (1.4 from the bottom row: their rpm implants stay apart, rpm.1a/rpm.2)
    set xrb0 [expr {max($rabx2, $rd2x2) + 1.4}]
    set d [rplace res_high_po_0p35 xrbi $xrb0 2.55 [list l [S bgr.rbi_l] nx 1 guard 0]]
    lassign [lindex [dict get $d r] 0] hvd hnb
    lassign [dict get $d bbox] - - xrb2 -
    # the p-tap's metal1 drop to the rail passes right of RBI's NB head
    set xtap [expr {max($xpair2 + 0.9, $xrb2 + 0.6)}]
    set xvdd [expr {($xr1x2 + $xp0) / 2.0 - 0.1}]
    if {[lindex $hvd 2] < $xvdd - 0.2} { error "tst_bgr: RBI's VDD head ends before the gap between R1 and the PNP array" }
    rect metal1 [expr {$xvdd-0.3}] [lindex $hvd 1] [expr {$xvdd+0.3}] [expr {$yrv + 0.5}]
    rect metal1 [expr {[lindex $hvd 0]+0.1}] [lindex $hvd 1] [expr {$xvdd+0.3}] [lindex $hvd 3]
    # NB: RBI's right head, metal2 along y ynb back to NB/NT
    v12 [cx $hnb] [cy $hnb]
    vwire metal2 [expr {[cy $hnb]-0.15}] [expr {$ynb+0.15}] [cx $hnb] 0.3
    hwire metal2 [expr {$xnb-0.15}] [expr {[cx $hnb]+0.15}] $ynb 0.3
    # p-tap bar right of the pair (its bodies), metal1 down to the VSS rail
    ptap [expr {$xtap-0.085}] 4.0 [expr {$xtap+0.085}] [expr {$yd2 + $iw}]
    vwire metal1 [expr {$yrs + $rw - 0.3}] 4.2 $xtap 0.4

    # ---------------- metal2 tracks ----------------
    # lines leaving the resistor zone: VBG to its riser, A and B to the pair
    hwire metal2 [expr {$xVBG0-0.15}] [expr {[dict get $rx VBG]+0.2}] $yVBG 0.3
    hwire metal2 [expr {$xA0-0.15}] [expr {[lindex [dict get $ext A] 1]+0.15}] $yA 0.3
    hwire metal2 [expr {$xB0-0.15}] [expr {[lindex [dict get $ext B] 1]+0.15}] $yB 0.3
    # SU from S2 to its riser
    hwire metal2 [expr {$sxb-0.15}] [expr {[dict get $rx SU]+0.2}] $ysu 0.3
    foreach {key y r} [list lO1 [dict get $yl O1] O1 lG [dict get $yl G] G lVBG [dict get $yl VBG] VBG \
            loT [dict get $ylo T] "" loO1 [dict get $ylo O1] O1 loG [dict get $ylo G] G \
            upO1 [dict get $yup O1] O1 upG [dict get $yup G] G mSU [dict get $ymid SU] SU mVBG [dict get $ymid VBG] VBG] {
        lassign [dict get $ext $key] a b
        if {$r ne ""} { set a [expr {min($a, [dict get $rx $r])}]; set b [expr {max($b, [dict get $rx $r])}] }
        hwire metal2 [expr {$a-0.2}] [expr {$b+0.2}] $y 0.3
    }
    # ---------------- risers ----------------
    set ry [dict create \
        SU  [list $ysu [dict get $ymid SU]] \
        O1  [list [dict get $yl O1] [dict get $ylo O1] [dict get $yup O1]] \
        G   [list [dict get $yl G] [dict get $ylo G] [dict get $yup G]] \
        VBG [list [dict get $yl VBG] [dict get $ymid VBG] $yVBG]]
    dict for {net ys} $ry {
        set x [dict get $rx $net]
        foreach y $ys { v23 $x $y }
        set ys [lsort -real $ys]
        vwire metal3 [expr {[lindex $ys 0]-0.205}] [expr {[lindex $ys end]+0.205}] $x 0.41
    }

    # ---------------- Miller cap over the pair: top plate G, bottom plate CZ; RZ ----------------
    # 1.34 um from the bank's metal3 (capm.11); the bottom plate (CZ) shields G from the pair
    set side [S bgr.cc]
    set xv [dict get $rx VBG]
    set dc [place cap_mim_m3_1 xcc [expr {$xv + 1.6}] [expr {$yA + 1.0}] [list w $side l $side]]
    lassign [dict get $dc bot] px1 py1 px2 py2
    lassign [dict get $dc top] qx1 qy1 qx2 qy2
    set xg [dict get $rx G]
    set ycg [expr {($qy1 + $qy2) / 2.0}]
    v34 $xg $ycg
    hwire metal4 [expr {$xg-0.25}] [expr {$qx1+1.0}] $ycg 0.8
    # RZ stands right of the p-tap bar, its lower head on the VBG track (which runs on through the
    # pair's middle channel), its upper head reached by a metal3 arm of the bottom plate (CZ);
    # 0.9 from the tap bar's centre keeps its poly 0.48 from the tap's diffusion (poly.9)
    set d [place res_high_po_1p41 xrz [expr {$xtap + 0.9}] [expr {$yVBG - 1.0}] [list l [S bgr.rz_l] nx 1 guard 0]]
    lassign [lindex [dict get $d r] 0] hz1 hz2
    lassign [dict get $d bbox] - - xrz2 yrz2
    if {$yrz2 > $yrv - 0.3} { error "tst_bgr: RZ (bgr.rz_l) standing on the VBG track reaches the VDD rail" }
    set xz [headvia $hz1 $yVBG]
    hwire metal2 $xv [expr {$xz+0.15}] $yVBG 0.3
    set yz [cy $hz2]
    v12 $xz $yz; v23 $xz $yz
    rect metal3 $px2 [expr {$py2 - 1.0}] [expr {$xz + 0.3}] $py2
    vwire metal3 [expr {$py2 - 1.0}] [expr {$yz + 0.3}] $xz 0.6

    set w [up [expr {max($xtap + 0.2, $xrb2, $xrz2, [lindex [dict get $dc bbox] 2]) + 0.8}] $gx]
    property FIXED_BBOX "0 0 [expr {[i $w]/2}] [expr {[i [C row h]]/2}]"
    # p-tap bar in the VSS rail along the cell (the resistor bodies' and the array's substrate)
    ptap 0.9 [expr {$yrs + $rw/2.0 - 0.085}] [expr {$w - 0.9}] [expr {$yrs + $rw/2.0 + 0.085}]
    rails $w
    finish
}
