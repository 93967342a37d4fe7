# Shared drawing of the unit slice (tst_slice) and its edge dummy (tst_slice_dummy).
# ::tst::lay::slice cell dummy draws the same devices at the same places in both; only
# the wiring differs (the dummy ties every terminal to VDD or VSS as its schematic does,
# and its lane buses are feed-throughs). All sizes come from the sizing (S).
#
# Floorplan (x: P half left, N half right, mirrored about the centre xm; y upwards):
#   VSS rail | CT TXP TXN buses (metal2)
#   p-tap (li, under the tail) | MT tail: two blocks, gate contacts at the centre
#   analog n-well:  n-tap (li)
#                   current sources, cross-coupled quad (common centroid):
#                     row 1: [MPP | MPN]   (gate bar below, contacts at the centre)
#                     row 2: [MPN | MPP]   (gate bar above, contacts at the centre)
#                   each block: metal2 VDD band and drain band over its diffusion;
#                   drain bands -> metal1 columns at the cell sides -> TXP/TXN buses,
#                   VDD bands -> metal1 n-tap columns at the sides (widened, metal2 in
#                   parallel, see "VDD side columns") -> VDD rail
#                   MDEC decap (two blocks, gate contacts at the centre)
#                   keepers KPP | KPN (contacts at the centre) | n-tap strip
#   logic: p-tap | NMOS row (XDA XDB NOR-P SWP | SWN NOR-N XDD XDC) | metal2 channels |
#          PMOS row (XDA XDB NOR-P | NOR-N XDD XDC) | n-tap (under the DL bus)
#   DL DLB VPON VB buses | VDD rail
#   MIM caps (capm drawn by this script on metal3, metal4 top plates) in a 2 x 2 block over the
#   devices: CBP CTP on the left (bottom, top), CBN CTN on the right, identical.
#   Centre column (between the caps), metal3 verticals: GP DRN VPON VB DRP GN.
source [file join [file dirname [info script]] .. lib draw.tcl]

namespace eval ::tst::lay {
    variable D {}
}

# fingers for a total width W with fingers no wider than wf: {nf fw}, fw on the 5 nm grid
proc ::tst::lay::fold {W wf} {
    set nf [expr {max(1, int(ceil($W/$wf - 1e-9)))}]
    for {set k $nf} {$k < $nf+8} {incr k} {
        # double: an integer W would divide as integers (30/8 = 3: 8 x 3.0 um drawn for 30 um)
        set v [expr {double($W)/$k*200.0}]
        if {abs($v-round($v)) < 1e-6} { return [list $k [snap [expr {double($W)/$k}]]] }
    }
    error "fold: no grid finger width for W=$W"
}
# via1 pad on a metal1 strip at (x,y)
proc ::tst::lay::v1 {x y} {
    set x [snap $x]; set y [snap $y]
    set c 0.13
    rect via1 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    foreach l {metal1 metal2} { rect $l [expr {$x-$c-0.055}] [expr {$y-$c-0.085}] [expr {$x+$c+0.055}] [expr {$y+$c+0.085}] }
}
# via2 pad at (x,y) (metal2/metal3)
proc ::tst::lay::v2 {x y} { via metal2 metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc ::tst::lay::v13 {x y} { v1 $x $y; v2 $x $y }
# MIM cap (cap_mim_m3_1) drawn shape by shape, not the kit's macro: capm s x s with its lower-left at (x+0.2,y+0.2),
# metal3 plate 0.2 around it, metal4 over the contact. Returns {plate top}.
proc ::tst::lay::mim {x y s} {
    set x2 [expr {$x+$s+0.4}]; set y2 [expr {$y+$s+0.4}]
    rect metal3 $x $y $x2 $y2
    rect mimcap [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    rect mimcapcontact [expr {$x+0.4}] [expr {$y+0.4}] [expr {$x2-0.4}] [expr {$y2-0.4}]
    rect metal4 [expr {$x+0.395}] [expr {$y+0.395}] [expr {$x2-0.395}] [expr {$y2-0.395}]
    list [list $x $y $x2 $y2] [list [expr {$x+0.4}] [expr {$y+0.4}] [expr {$x2-0.4}] [expr {$y2-0.4}]]
}

# metal2 channel router for the logic rows. terms: {net ch x y} (ch n: stub up from y,
# p: stub down from y); ext: net -> {col x ytop} (metal3 column at x reaching ytop) or
# {up y} (metal3 riser from the tracks up to y, via2 there); keep: x of other metal3
# columns the risers must stay clear of. Tracks of the n channel go
# up from y0n, of the p channel down from y0p (pitch 0.68).
proc ::tst::lay::channel {terms ext y0n y0p xlo xhi {keep {}}} {
    set nets [dict create]
    foreach t $terms { lassign $t net ch x y; dict lappend nets $net [list $ch $x $y] }
    # riser x per net
    set used $keep
    dict for {net e} $ext { if {[lindex $e 0] eq "col"} { lappend used [lindex $e 1] } }
    set rx [dict create]
    dict for {net tl} $nets {
        set chs [lsort -unique [lmap t $tl {lindex $t 0}]]
        set e [expr {[dict exists $ext $net] ? [dict get $ext $net] : ""}]
        if {[lindex $e 0] eq "col"} { dict set rx $net [lindex $e 1]; continue }
        if {[llength $chs] < 2 && $e eq ""} continue
        set xs [lmap t $tl {lindex $t 1}]
        set c [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]
        set best ""
        for {set k 0} {$k < 400 && $best eq ""} {incr k} {
            set q [expr {$c + ($k % 2 ? 1 : -1) * (($k+1)/2) * 0.23}]
            if {$q < $xlo || $q > $xhi} continue
            set ok 1
            foreach u $used { if {abs($u-$q) < 0.75} { set ok 0; break } }
            foreach t $tl { if {abs([lindex $t 1]-$q) < 0.05} { set ok 0 } }
            if {$ok} { set best $q }
        }
        if {$best eq ""} { error "channel: no riser for $net" }
        lappend used $best
        dict set rx $net $best
    }
    # intervals per channel, greedy packing
    set ty [dict create]
    foreach ch {n p} {
        set iv {}
        dict for {net tl} $nets {
            set xs {}
            foreach t $tl { if {[lindex $t 0] eq $ch} { lappend xs [lindex $t 1] } }
            if {![llength $xs]} continue
            if {[dict exists $rx $net]} { lappend xs [dict get $rx $net] }
            lappend iv [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        }
        set ends {}
        foreach it [lsort -real -index 0 $iv] {
            lassign $it a b net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 1.0 > $a} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
            set y [expr {$ch eq "n" ? $y0n + $k*0.68 : $y0p - $k*0.68}]
            dict set ty $net $ch $y
            hwire metal2 [expr {$a-0.2}] [expr {$b+0.2}] $y 0.39
        }
    }
    set ntop -1e9; set pbot 1e9
    dict for {net d} $ty {
        if {[dict exists $d n]} { set ntop [expr {max($ntop,[dict get $d n])}] }
        if {[dict exists $d p]} { set pbot [expr {min($pbot,[dict get $d p])}] }
    }
    if {$ntop + 0.68 > $pbot} { error "channel: tracks overlap ($ntop / $pbot)" }
    foreach t $terms {
        lassign $t net ch x y
        set yt [dict get $ty $net $ch]
        vwire metal1 $y [expr {$yt + ($ch eq "n" ? 0.2 : -0.2)}] $x 0.23
        v1 $x $yt
    }
    dict for {net x} $rx {
        set ys {}
        dict for {ch y} [dict get $ty $net] { lappend ys $y; v2 $x $y }
        set e [expr {[dict exists $ext $net] ? [dict get $ext $net] : ""}]
        switch -- [lindex $e 0] {
            col { lappend ys [lindex $e 2] }
            up { lappend ys [lindex $e 1]; v2 $x [lindex $e 1] }
        }
        vwire metal3 [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}] $x 0.4
    }
    return $ty
}

proc ::tst::lay::slice {cell dummy} {
    set w [C slice pitch]
    set xm [expr {$w/2.0}]
    begin $cell $w
    set rw [C rail w]
    set yVDD [C rail VDD]
    rails $w
    foreach b {CT TXP TXN DL DLB VPON VB} { bus $b $w [expr {!$dummy}] }
    set yb [dict create]
    foreach b {CT TXP TXN DL DLB VPON VB} { dict set yb $b [C bus $b y] }
    # centre columns (metal3), left to right
    set cGP [expr {$xm-2.0}]; set cDRN [expr {$xm-1.2}]; set cVPON [expr {$xm-0.4}]
    set cVB [expr {$xm+0.4}]; set cDRP [expr {$xm+1.2}]; set cGN [expr {$xm+2.0}]
    # side columns (metal1, left; mirrored right): VSS, VDD (n-tap), TX outer, TX inner
    set xVSS {0.6 1.5}; set xVDD {2.05 2.95}; set xC1 {3.3 4.1}; set xC2 {4.5 5.3}
    proc M {w r} { lassign $r a b; list [expr {$w-$b}] [expr {$w-$a}] }

    # ---- tail MT: two blocks, gate contacts in the centre ----------------------------
    set tl [S tail.l]; set tnf [S tail.nf]
    set tfw [snap [expr {[S tail.w]/$tnf}]]
    set nf1 [expr {($tnf+1)/2}]; set nf2 [expr {$tnf-$nf1}]
    set ymt 8.55
    set L [sfet n [expr {$xm-0.95-[sfw $tl $nf1]}] $ymt $tfw $tl $nf1 t r]
    set R [sfet n [expr {$xm+0.95}] $ymt $tfw $tl $nf2 t l]
    set yVSSr [expr {$rw/2.0}]
    foreach B [list $L $R] {
        set k 0
        foreach x [dict get $B sx] {
            if {$k % 2 == 0 || $dummy} {
                vwire metal1 1.0 $ymt $x 0.23
            } else {
                vwire metal1 [expr {[dict get $yb CT]-0.2}] $ymt $x 0.23
                v1 $x [dict get $yb CT]
            }
            incr k
        }
    }
    set ymc [dict get $L yc]
    hwire metal1 [expr {$xm-0.75}] [expr {$xm+0.75}] $ymc 0.3
    if {[llength [dict get $L sx]] < 1 || [llength [dict get $R sx]] < 1} { error "tail" }
    if {[expr {[dict get $L x1]}] < 6.8} { error "$cell: tail does not fit ([dict get $L x1])" }
    via metal1 metal3 [expr {$cVB-0.14}] [expr {$ymc-0.14}] [expr {$cVB+0.14}] [expr {$ymc+0.14}]
    # p-tap under the tail (li only where the tail strips cross), metal1 at the ends to VSS
    set ytp 7.85
    ptap 5.9 $ytp [expr {$w-5.9}] [expr {$ytp+0.3}] 0
    foreach r [list {5.9 6.7} [M $w {5.9 6.7}]] {
        lassign $r a b
        ptap $a $ytp $b [expr {$ytp+0.3}] 1
        rect metal1 [expr {$a-0.03}] 1.0 [expr {$b+0.03}] [expr {$ytp+0.3}]
    }
    set ymtTop [expr {[dict get $L b2] + 0.2}]

    # ---- analog n-well ------------------------------------------------------------------
    set nwlo [expr {$ymt + $tfw + 0.5}]
    set yt1 [expr {$nwlo + 0.45}]
    ntap 2.35 $yt1 [expr {$w-2.35}] [expr {$yt1+0.3}] 0
    # current sources: cross-coupled quad
    set pl [S psrc.l]; set pnf [S psrc.nf]
    set pfw [snap [expr {[S psrc.w]/$pnf}]]
    set qa [expr {($pnf+1)/2}]; set qb [expr {$pnf-$qa}]
    set xl [expr {$cGP - 0.35 - [sfw $pl $qa]}]
    set xr [expr {$cGN + 0.35}]
    if {$xl < 5.9} { error "$cell: current sources do not fit ($xl)" }
    set yr1 [expr {$yt1 + 0.3 + 0.7}]
    set yr2 [expr {$yr1 + $pfw + 0.6}]
    # rows: {y bar {left-block-net right-block-net}}
    set q1L [sfet p $xl $yr1 $pfw $pl $qa b r]
    set q1R [sfet p $xr $yr1 $pfw $pl $qb b l]
    set q2L [sfet p $xl $yr2 $pfw $pl $qa t r]
    set q2R [sfet p $xr $yr2 $pfw $pl $qb t l]
    # bands: VDD band on the bar side, drain band on the other
    set hb [expr {$pfw/2.0}]
    set bandV1 [list [expr {$yr1+0.12}] [expr {$yr1+$hb-0.12}]]
    set bandD1 [list [expr {$yr1+$hb+0.12}] [expr {$yr1+$pfw-0.12}]]
    set bandD2 [list [expr {$yr2+0.12}] [expr {$yr2+$hb-0.12}]]
    set bandV2 [list [expr {$yr2+$hb+0.12}] [expr {$yr2+$pfw-0.12}]]
    # drain columns: row1 left -> C2 (TXP), row1 right -> C2' (TXN), row2 left -> C1 (TXN), row2 right -> C1' (TXP)
    set jobs [list $q1L $bandV1 $bandD1 [lindex $xC2 0] $q1R $bandV1 $bandD1 [lindex [M $w $xC2] 1] \
                   $q2L $bandV2 $bandD2 [lindex $xC1 0] $q2R $bandV2 $bandD2 [lindex [M $w $xC1] 1]]
    foreach {B bv bd xe} $jobs {
        set k 0
        foreach x [dict get $B sx] {
            if {$k % 2 == 0 || $dummy} {
                # VDD band: a column of via1 cuts over the band height (the source current)
                lassign $bv a b
                via metal1 metal2 [expr {$x-0.13}] [expr {$a+0.13}] [expr {$x+0.13}] [expr {$b-0.13}]
            } else {
                v1 $x [expr {([lindex $bd 0]+[lindex $bd 1])/2.0}]
            }
            incr k
        }
        if {!$dummy} {
            lassign $bd a b
            set x1 [expr {min($xe, [dict get $B x1])}]; set x2 [expr {max($xe, [dict get $B x2])}]
            rect metal2 $x1 $a $x2 $b
        }
    }
    foreach bv [list $bandV1 $bandV2] { lassign $bv a b; rect metal2 [lindex $xVDD 0] $a [expr {$w-[lindex $xVDD 0]}] $b
        foreach r [list $xVDD [M $w $xVDD]] { lassign $r c d; via metal1 metal2 [expr {$c+0.2}] [expr {$a+0.1}] [expr {$d-0.2}] [expr {$b-0.1}] } }
    if {!$dummy} {
        foreach {r bd yy} [list $xC2 $bandD1 TXP [M $w $xC2] $bandD1 TXN $xC1 $bandD2 TXN [M $w $xC1] $bandD2 TXP] {
            lassign $r c d; lassign $bd a b
            set ybus [dict get $yb $yy]
            rect metal1 $c [expr {$ybus-0.5}] $d $b
            # via1 arrays: 2 x 4 cuts on the drain band, 2 x 3 on the bus (each column carries
            # half the slice current; rail report: slice-to-bus contacts)
            via metal1 metal2 [expr {$c+0.1}] [expr {$a+0.1}] [expr {$d-0.1}] [expr {$b-0.1}]
            via metal1 metal2 [expr {$c+0.1}] [expr {$ybus-0.5}] [expr {$d-0.1}] [expr {$ybus+0.5}]
        }
        # gates: row 1 straight up to the GP/GN columns, row 2 by jogs (crossed)
        via metal1 metal3 [expr {$cGP-0.14}] [expr {[dict get $q1L yc]-0.14}] [expr {$cGP+0.14}] [expr {[dict get $q1L yc]+0.14}]
        via metal1 metal3 [expr {$cGN-0.14}] [expr {[dict get $q1R yc]-0.14}] [expr {$cGN+0.14}] [expr {[dict get $q1R yc]+0.14}]
        set yc2 [dict get $q2L yc]
        set ja [expr {$yc2+0.6}]; set jb [expr {$yc2+1.3}]
        # left block of row 2 is MPN (GN): up to ja, across to GN
        vwire metal1 $yc2 [expr {$ja+0.1}] $cGP 0.3
        v1 $cGP $ja; hwire metal2 $cGP $cGN $ja 0.4; v2 $cGN $ja
        # right block of row 2 is MPP (GP): up to jb, across to GP
        vwire metal1 $yc2 [expr {$jb+0.1}] $cGN 0.3
        v1 $cGN $jb; hwire metal2 $cGP $cGN $jb 0.4; v2 $cGP $jb
    } else {
        # gates to the VDD band of their row
        foreach B [list $q1L $q1R $q2L $q2R] bv [list $bandV1 $bandV1 $bandV2 $bandV2] {
            set x [dict get $B xc]; set y [dict get $B yc]
            via metal1 metal2 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
            set ym [expr {([lindex $bv 0]+[lindex $bv 1])/2.0}]
            vwire metal2 [expr {min($y,$ym)}] [expr {max($y,$ym)}] $x 0.4
        }
    }
    set yq2top [expr {[dict get $q2L b2] + 1.6}]

    # ---- MDEC decap: fingers of at most 5 um, half left, half right, contacts at the centre
    set dl [S dec.l]
    # fingers of at most 5 um, taller ones if the row would not fit
    foreach dwf {5.0 6.0 7.5 10.0 15.0} {
        lassign [fold [S dec.w] $dwf] dk dfw
        set dF [expr {$dk*[S dec.m]}]
        set d1 [expr {($dF+1)/2}]; set d2 [expr {$dF-$d1}]
        if {$cVPON-0.35-[sfw $dl $d1] >= 3.4} break
    }
    set ydc $yq2top
    set DL [sfet p [expr {$cVPON-0.35-[sfw $dl $d1]}] $ydc $dfw $dl $d1 t r]
    set blocks [list $DL]
    if {$d2 > 0} { lappend blocks [sfet p [expr {$cVB+0.35}] $ydc $dfw $dl $d2 t l] }
    if {[dict get $DL x1] < 3.4} { error "$cell: decap does not fit" }
    set bdv [list [expr {$ydc+0.15}] [expr {$ydc+$dfw-0.4}]]
    foreach B $blocks { foreach x [dict get $B sx] { v1 $x [expr {$ydc+$dfw/2.0-0.125}] } }
    lassign $bdv a b
    rect metal2 [lindex $xVDD 0] $a [expr {$w-[lindex $xVDD 0]}] $b
    foreach r [list $xVDD [M $w $xVDD]] { lassign $r c d; via metal1 metal2 [expr {$c+0.2}] [expr {$a+0.1}] [expr {$d-0.2}] [expr {$b-0.1}] }
    set ydg [dict get $DL yc]
    hwire metal1 [expr {$cVPON-0.15}] [expr {$cVB+0.15}] $ydg 0.3
    if {!$dummy} {
        via metal1 metal3 [expr {$cVPON-0.14}] [expr {$ydg-0.14}] [expr {$cVPON+0.14}] [expr {$ydg+0.14}]
    } else {
        via metal1 metal2 [expr {$xm-0.13}] [expr {$ydg-0.13}] [expr {$xm+0.13}] [expr {$ydg+0.13}]
        vwire metal2 [expr {$ydc+$dfw/2.0}] $ydg $xm 0.4
    }

    # ---- keepers KPP | KPN ----------------------------------------------------------------
    set kl [S keep.l]; set kw [S keep.w]
    set yk [expr {[dict get $DL b2] + 0.75}]
    set KP [sfet p [expr {$cDRN-0.35-[sfw $kl 1]}] $yk $kw $kl 1 b r]
    set KN [sfet p [expr {$cDRP+0.35}] $yk $kw $kl 1 b l]
    if {[dict get $KP x1] < 3.4} { error "$cell: keepers do not fit" }
    set ytt [expr {$yk + $kw + 1.2}]
    foreach B [list $KP $KN] s [list 0 1] col [list $cDRN $cDRP] dcol [list $cGP $cGN] {
        set xs [lindex [dict get $B sx] $s]; set xd [lindex [dict get $B sx] [expr {1-$s}]]
        vwire metal1 $yk $ytt $xs 0.23
        set xc [dict get $B xc]; set yc [dict get $B yc]
        if {!$dummy} {
            via metal1 metal3 [expr {$col-0.14}] [expr {$yc-0.14}] [expr {$col+0.14}] [expr {$yc+0.14}]
            set yv [expr {$yk+$kw+0.45}]
            vwire metal1 $yk [expr {$yv+0.2}] $xd 0.23
            v1 $xd $yv; hwire metal2 [expr {min($xd,$dcol)}] [expr {max($xd,$dcol)}] $yv 0.4; v2 $dcol $yv
        } else {
            vwire metal1 $yc $ytt $xd 0.23
            hwire metal1 [expr {min($xc,$xd)}] [expr {max($xc,$xd)}] $yc 0.3
        }
    }
    ntap 2.35 $ytt [expr {$w-2.35}] [expr {$ytt+0.3}] 1
    set nwhi [expr {$ytt + 0.3 + 0.3}]
    rect nwell 1.9 $nwlo [expr {$w-1.9}] $nwhi
    # side VDD columns: n-tap strip + metal1 up to the VDD rail
    foreach r [list $xVDD [M $w $xVDD]] {
        lassign $r a b
        ntap [expr {$a+0.3}] [expr {$yt1+0.3}] [expr {$b-0.3}] $ytt 1
        rect metal1 $a $yt1 $b [expr {$yVDD+1.0}]
    }

    # ---- logic ----------------------------------------------------------------------------
    set ylp [expr {$nwhi + 0.55}]
    ptap 3.4 $ylp [expr {$w-3.4}] [expr {$ylp+0.3}] 1
    foreach r [list $xVSS [M $w $xVSS]] s {1 -1} {
        lassign $r a b
        rect metal1 $a 1.0 $b [expr {$ylp+0.5}]
        set xa [expr {($a+$b)/2.0}]; set xb [expr {$s > 0 ? 3.75 : $w-3.75}]
        v1 $xa [expr {$ylp+0.15}]; v1 $xb [expr {$ylp+0.15}]
        hwire metal2 [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] [expr {$ylp+0.15}] 0.43
    }
    # VDD side columns, low resistance: the PMOS source current (I_slice, all of it in the
    # conducting half) goes from the VDD bands to the VDD rail through both side columns.
    #   metal1: xA from the n-tap up to the rail; xW (to the decap's left edge) between the
    #           drain columns and the n-tap strip at ytt; xB above the VSS column.
    #   metal2 in parallel, xB wide: from the first VDD band up to the VSS crossing (the logic
    #           p-tap hwire at ylp), also xW wide above the second VDD band (0.3 clear of it, so
    #           the band is no part of a >3 um wide shape: met2.3b to the drain band below it);
    #           then from the crossing up to the DL bus.
    #   xA keeps 0.3 from the VSS column (met1.3b: the metal1 is >3 um wide at xW).
    #   via1 stitches metal2 -> metal1 where the metal2 ends (below the crossing, above it,
    #   below the DL bus): rows of cuts, not one long via, so that the metal between them
    #   stays unbroken (Magic's extresist does not conduct along a contact area).
    set xA {1.8 3.1}; set xB {0.5 3.1}; set xW {0.5 6.6}
    set yX1 [expr {$ylp + 0.15 - 0.215 - 0.3}]
    set yX2 [expr {$ylp + 0.15 + 0.215 + 0.3}]
    set yC1 [expr {$ylp + 0.5 + 0.3}]
    set yBus [expr {[dict get $yb DL] - [C bus DL w]/2.0 - 0.3}]
    set yV1 [lindex $bandV1 0]
    set yW [expr {[lindex $bandD2 1] + 0.42}]
    foreach B $blocks {
        if {[dict get $B x1] < [lindex $xW 1] + 0.3 || [dict get $B x2] > $w - [lindex $xW 1] - 0.3} { error "$cell: VDD column too close to the decap" }
    }
    foreach rA [list $xA [M $w $xA]] rB [list $xB [M $w $xB]] rW [list $xW [M $w $xW]] {
        lassign $rA a b; lassign $rB c d; lassign $rW e f
        # metal1 of the wide part: from the column's inner edge to xW's inner edge
        lassign [expr {$a < $xm ? [list $a $f] : [list $e $b]}] g h
        rect metal1 $a $yt1 $b [expr {$yVDD+1.0}]
        rect metal1 $g $yW $h $ytt
        rect metal1 $c $yC1 $d [expr {$yVDD+1.0}]
        rect metal2 $c $yV1 $d $yX1
        rect metal2 $e [expr {[lindex $bandV2 1] + 0.3}] $f $yX1
        rect metal2 $c $yX2 $d $yBus
        for {set i 0} {$i < 5} {incr i} {
            set y [expr {$ytt - 0.45 - $i*0.6}]
            via metal1 metal2 [expr {$g+0.1}] $y [expr {$h-0.1}] [expr {$y+0.26}]
        }
        set y [expr {$yX1-0.5}]; via metal1 metal2 [expr {$a+0.1}] $y [expr {$b-0.1}] [expr {$y+0.26}]
        for {set i 0} {$i < 3} {incr i} {
            set y [expr {$yX2+0.2+$i*0.6}]; via metal1 metal2 [expr {$c+0.1}] $y [expr {$d-0.1}] [expr {$y+0.26}]
            set y [expr {$yBus-0.5-$i*0.6}]; via metal1 metal2 [expr {$c+0.1}] $y [expr {$d-0.1}] [expr {$y+0.26}]
        }
    }
    set yln [expr {$ylp + 0.3 + 0.55}]
    set ynt [expr {[dict get $yb DL] - 0.35}]
    set ylpt [expr {$ynt - 0.55}]
    set wn [S drv.wn]; set wp [S drv.wp]; set dn [S drv.dwn]; set dp [S drv.dwp]
    # {name t class W L {s d g active} {s d g dummy}}; class: lg (inverters, switch) or
    # nor (the series pair of a driver NOR, the widest devices of the row)
    set devs [list \
        [list XDAN n lg $dn 0.15 {VSS DLA DL} {VSS VSS VDD}] \
        [list XDBN n lg $dn 0.15 {VSS DLD DLA} {VSS VSS VDD}] \
        [list NPNA n nor $wn 0.15 {VSS DRP DL} {VSS VSS VDD}] \
        [list NPNB n nor $wn 0.15 {VSS DRP DLD} {VSS VSS VSS}] \
        [list SWP n lg [S sw.w] [S sw.l] {VPON GP DRN} {VSS VSS VSS}] \
        [list XDAP p lg $dp 0.15 {VDD DLA DL} {VDD VSS VDD}] \
        [list XDBP p lg $dp 0.15 {VDD DLD DLA} {VDD VSS VDD}] \
        [list NPPA p nor $wp 0.15 {VDD XNP_m DL} {VDD XNP_m VDD}] \
        [list NPPB p nor $wp 0.15 {XNP_m DRP DLD} {XNP_m VSS VSS}]]
    set ren {DL DLB DLA DLBA DLD DLBD DRP DRN DRN DRP GP GN XNP_m XNN_m}
    # finger-height limit per row and class: fingers of at most 3 um; a row that would not
    # fit across the half slice folds its NOR pair with taller fingers (the next limit of
    # the list), the other devices keep 3 um. The PMOS row hangs from the n-tap, so taller
    # fingers move its bottom (gate bars, p channel) down; channel checks the tracks still fit.
    set wflist {3.0 3.5 4.0 4.5 5.0 5.5 6.0 7.0 8.0 10.0}
    set wfmax [dict create]
    foreach t {n p} {
        foreach wf $wflist {
            set x 3.6
            foreach dv $devs {
                lassign $dv name tt cl W L
                if {$tt ne $t} continue
                # a limit with no grid finger width for W counts as not fitting
                if {[catch {fold $W [expr {$cl eq "nor" ? $wf : 3.0}]} r]} { set x 1e9; break }
                lassign $r nf fw
                set x [expr {$x+[sfw $L $nf]+0.35+0.55}]
            }
            if {$x <= $xm - 2.3} break
        }
        dict set wfmax $t lg 3.0
        dict set wfmax $t nor $wf
    }
    set terms {}
    set xn 3.6; set xp 3.6
    set placed {}
    set pfw 0
    foreach dv $devs {
        lassign $dv name t cl W L an dn_
        lassign [fold $W [dict get $wfmax $t $cl]] nf fw
        set bw [sfw $L $nf]
        if {$t eq "n"} { set x0 $xn; set xn [expr {$x0+$bw+0.35+0.55}] } else { set x0 $xp; set xp [expr {$x0+$bw+0.35+0.55}]; set pfw [expr {max($pfw,$fw)}] }
        lappend placed [list $t $x0 $nf $fw $L [expr {$dummy ? $dn_ : $an}]]
    }
    if {max($xn,$xp) > $xm - 2.3} { error "$cell: logic row does not fit ([expr {max($xn,$xp)}], finger limits $wfmax)" }
    set nb2 0; set pb1 1e9
    foreach pd $placed {
        lassign $pd t x0 nf fw L nets
        foreach side {L R} {
            set ns $nets
            if {$side eq "R"} { set ns [string map [expr {$dummy ? {XNP_m XNN_m} : $ren}] $ns] }
            lassign $ns s d g
            set bw [sfw $L $nf]
            if {$side eq "L"} { set xx $x0; set cs r } else { set xx [expr {$w-$x0-$bw}]; set cs l }
            if {$t eq "n"} { set B [sfet n $xx $yln $fw $L $nf t $cs] } else { set B [sfet p $xx [expr {$ylpt-$fw}] $fw $L $nf b $cs] }
            set k 0
            set sx [dict get $B sx]
            if {$side eq "R"} { set sx [lreverse $sx] }
            foreach x $sx {
                set net [expr {$k % 2 ? $d : $s}]
                if {$t eq "n"} {
                    if {$net eq "VSS"} { vwire metal1 $ylp [dict get $B y1] $x 0.23 } else { lappend terms [list $net n $x [dict get $B y2]] }
                } else {
                    if {$net eq "VDD"} { vwire metal1 [dict get $B y2] [expr {$ynt+0.3}] $x 0.23 } else { lappend terms [list $net p $x [dict get $B y1]] }
                }
                incr k
            }
            lappend terms [list $g $t [dict get $B xc] [dict get $B yc]]
            if {$t eq "n"} { set nb2 [expr {max($nb2,[dict get $B b2])}] } else { set pb1 [expr {min($pb1,[dict get $B b1])}] }
        }
    }
    ntap 3.4 $ynt [expr {$w-3.4}] [expr {$ynt+0.3}] 1
    rect nwell 3.0 [expr {$ylpt - $pfw - 0.9}] [expr {$w-3.0}] [expr {$ynt+0.6}]
    foreach r [list {2.05 3.6} [M $w {2.05 3.6}]] { lassign $r a b; rect metal1 $a [expr {$ynt-0.03}] $b [expr {$ynt+0.33}] }
    # n tracks (and their metal3 risers) clear of the top caps' capm (capm.11)
    set y0n [expr {max($nb2 + 0.75, 0.9 + [S cbot.side] + 1.6 + 0.2 + [S ctop.side] + 1.6)}]
    set y0p [expr {$pb1 - 0.75}]
    if {$dummy} {
        set ext [dict create VSS [list col $cVPON $y0n] VDD [list up [expr {$yVDD+1.0}]]]
    } else {
        set ext [dict create GP [list col $cGP $y0n] GN [list col $cGN $y0n] DRP [list col $cDRP $y0n] \
            DRN [list col $cDRN $y0n] VPON [list col $cVPON $y0n] DL [list up [dict get $yb DL]] DLB [list up [dict get $yb DLB]]]
    }
    channel $terms $ext $y0n $y0p 3.6 [expr {$w-3.6}] [list $cGP $cDRN $cVPON $cVB $cDRP $cGN]

    # ---- MIM caps --------------------------------------------------------------------------
    set ct [S ctop.side]; set cb [S cbot.side]
    set xcl 0.6
    set ycb 0.9
    set CB [mim $xcl $ycb $cb]
    set yct [expr {$ycb + $cb + 0.4 + 1.2}]
    set CT [mim $xcl $yct $ct]
    set CBr [mim [expr {$w-$xcl-$cb-0.4}] $ycb $cb]
    set CTr [mim [expr {$w-$xcl-$ct-0.4}] $yct $ct]
    if {[lindex $CB 0 2] > $cGP - 0.9 || [lindex $CT 0 2] > $cGP - 0.9} { error "$cell: caps leave no centre column" }
    # bottom plates of CB* on the VSS rail
    foreach P [list [lindex $CB 0] [lindex $CBr 0]] {
        lassign $P a b c d
        rect metal3 $a 0.3 $c [expr {$ycb+0.3}]
        via metal2 metal3 [expr {$a+0.3}] 0.4 [expr {$c-0.3}] 0.75
    }
    # columns
    set ytop [expr {[dict get $yb VB]}]
    set colspan [dict create \
        GP [list $cGP [dict get $q1L yc] $y0n] GN [list $cGN [dict get $q1R yc] $y0n] \
        DRN [list $cDRN [expr {$yct+2.0}] $y0n] DRP [list $cDRP [expr {$yct+2.0}] $y0n] \
        VPON [list $cVPON $ydg [dict get $yb VPON]] VB [list $cVB $ymc [dict get $yb VB]]]
    if {$dummy} {
        # every column is VSS: they end below the buses and join the CBP plate
        dict set colspan VPON [list $cVPON [expr {$ycb+2.0}] $y0n]
        dict set colspan VB [list $cVB [expr {$ycb+2.0}] $y0n]
        dict set colspan GP [list $cGP [expr {$ycb+2.0}] $y0n]
        dict set colspan GN [list $cGN [expr {$ycb+2.0}] $y0n]
        dict set colspan DRN [list $cDRN [expr {$ycb+2.0}] $y0n]
        dict set colspan DRP [list $cDRP [expr {$ycb+2.0}] $y0n]
        set yj [expr {$ycb+2.5}]
        hwire metal3 [lindex $CB 0 2] $cGN $yj 0.6
    } else {
        v2 $cVPON [dict get $yb VPON]
        v2 $cVB [dict get $yb VB]
    }
    dict for {n c} $colspan { lassign $c x a b; vwire metal3 [expr {$a-0.2}] [expr {$b+0.2}] $x 0.4 }
    # cap wiring: CT* plate -> G column (metal3), CB* top -> G column (metal4), CT* top -> DR column (metal4)
    set yg1 [expr {$yct + 1.0}]
    set yg2 [expr {$ycb + $cb - 2.0}]
    set yd1 [expr {$yct + $ct - 2.0}]
    set yd2 [expr {$yct + $ct - 4.0}]
    foreach side {L R} {
        set cTp [expr {$side eq "L" ? $CT : $CTr}]
        set cBp [expr {$side eq "L" ? $CB : $CBr}]
        set cg [expr {$side eq "L" ? $cGP : $cGN}]
        set cd [expr {$side eq "L" ? $cDRP : $cDRN}]
        set yd [expr {$side eq "L" ? $yd1 : $yd2}]
        set pe [expr {$side eq "L" ? [lindex $cTp 0 2] : [lindex $cTp 0 0]}]
        hwire metal3 [expr {min($pe,$cg-0.2)}] [expr {max($pe,$cg+0.2)}] $yg1 0.6
        set te [expr {$side eq "L" ? [lindex $cBp 1 2] : [lindex $cBp 1 0]}]
        hwire metal4 [expr {min($te,$cg)-0.2}] [expr {max($te,$cg)+0.2}] $yg2 0.8
        via metal3 metal4 [expr {$cg-0.16}] [expr {$yg2-0.16}] [expr {$cg+0.16}] [expr {$yg2+0.16}]
        set te [expr {$side eq "L" ? [lindex $cTp 1 2] : [lindex $cTp 1 0]}]
        hwire metal4 [expr {min($te,$cd)-0.2}] [expr {max($te,$cd)+0.2}] $yd 0.8
        via metal3 metal4 [expr {$cd-0.16}] [expr {$yd-0.16}] [expr {$cd+0.16}] [expr {$yd+0.16}]
    }
    if {!$dummy} { linestacks $xm }
    finish
}

# Stacks joining the CT/TXP/TXN buses (metal2) to their metal5 lane lines (contract line),
# in the centre column between the MIM caps: via2 + via3 arrays on the bus (riser wide x bus
# wide), a metal4 riser up to the line's y, a via4 contact (2 cuts) and a metal5 pad that the
# tiler's line covers. The edge dummy has none (its centre column is VSS metal3).
proc ::tst::lay::linestacks {xm} {
    set hx [expr {[C line riser]/2.0}]
    lassign [C line v4] v4w v4h; lassign [C line pad] pw ph
    foreach net {TXN CT TXP} {
        set x [C line $net x]; set y5 [C line $net y]
        set yb [C bus $net y]; set bh [expr {[C bus $net w]/2.0}]
        if {abs($x - $xm) > 3.0} { error "linestacks: $net stack x=$x outside the centre column" }
        rect metal3 [expr {$x-$hx-0.05}] [expr {$yb-$bh-0.05}] [expr {$x+$hx+0.05}] [expr {$yb+$bh+0.05}]
        rect via2 [expr {$x-$hx}] [expr {$yb-$bh}] [expr {$x+$hx}] [expr {$yb+$bh}]
        rect via3 [expr {$x-$hx+0.01}] [expr {$yb-$bh}] [expr {$x+$hx-0.01}] [expr {$yb+$bh}]
        set y1 [expr {min($yb-$bh, $y5-$v4h/2.0) - 0.01}]; set y2 [expr {max($yb+$bh, $y5+$v4h/2.0) + 0.01}]
        rect metal4 [expr {$x-$hx}] $y1 [expr {$x+$hx}] $y2
        rect via4 [expr {$x-$v4w/2.0}] [expr {$y5-$v4h/2.0}] [expr {$x+$v4w/2.0}] [expr {$y5+$v4h/2.0}]
        rect metal5 [expr {$x-$pw/2.0}] [expr {$y5-$ph/2.0}] [expr {$x+$pw/2.0}] [expr {$y5+$ph/2.0}]
    }
}
