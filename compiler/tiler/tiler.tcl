# TransmitSliceTiler tiler (Magic Tcl). Run inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <wrapper>
# where the wrapper (written by compiler/tiler/build.tcl) sets ::tile(n) ::tile(l) ::tile(work)
# ::tile(noslice) and sources this file. Writes <work>/tst_lane_s<N>.mag and
# <work>/tst_tx_s<N>_l<L>.mag (leaf cells are read from mag/ via addpath, never written).
#
# Floorplan (um; all leaf cells are row.h = 54.40 tall, VSS rail at the bottom):
#   lane cell tst_lane_s<N> (x from 0):
#     predrv | gap | dummy | N x slice | dummy | gap | term | channel | cmfb
#     * gaps (tile(gap) wide) carry the guard-ring side bars (p-tap, li, tied to VSS)
#       under tiler-drawn bridges of the rails (metal1+metal2) and lane buses (metal2);
#       the ring's bottom bar (below the VSS rail, metal1 strapped to it) and top bar
#       (above the VDD rail) close it around dummy..dummy.
#     * channel: bridges, plus metal2 stubs from the cmfb's shared-net lines (PH1 PH1B PH2
#       PH2B VCMREF VBREF, which start 0.9 inside the cmfb) labelled as lane ports.
#   top tst_tx_s<N>_l<L>:
#     left/right strap columns: VSS and VDD metal3 verticals joining every row's rails
#       (rails extended on metal1+metal2, via1 strip, via2 arrays onto the strap).
#     shared row at y=0: [VCMREF riser gap] vcmref | bias [VPON, VBREF riser gap] bgr | nonov;
#       bias/vcmref pins leave on metal2 stubs to metal3 risers in the gaps; nonov pins go
#       up on via2+via3 to metal4 risers (nonov has no metal4) at spots clear of its metal3;
#       VX from bgr's left-edge vertical to the bias pin on one metal2 line (under the risers).
#     band above the shared row: one metal2 track per shared net.
#     lanes at y0 + k*pitch, same orientation; in each lane's channel one metal3 vertical per
#       shared net (and VPON) from its band track up to the last lane, via2 onto the stub/bus.
#   Top ports: labels with port numbers in the order of ::tst::ports::top (compiler/lib/ports.tcl).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib draw.tcl]
source [file join $root compiler lib ports.tcl]
namespace eval ::tiler {
    variable geo [dict create]
}
namespace eval ::tst::lay { namespace export rect hwire vwire via tapbar ring setbox i u }
namespace import ::tst::lay::rect ::tst::lay::hwire ::tst::lay::vwire ::tst::lay::via ::tst::lay::i ::tst::lay::u

set N $::tile(n); set L $::tile(l); set work $::tile(work)
set H [::tst::lay::C row h]
set RW [::tst::lay::C rail w]
set RY [dict create VSS [::tst::lay::C rail VSS] VDD [::tst::lay::C rail VDD]]
set gap 2.76 ;# guard-ring gap (6 grid.x)
set chw 8.28 ;# channel between term and cmfb (18 grid.x)
set lsp 2.72 ;# spacing between stacked rows (8 grid.y)
set snets {VPON VBREF VCMREF PH1 PH1B PH2 PH2B}
set pitch3 0.92

addpath [file join $root mag]
cd $work

# FIXED_BBOX width/height of a leaf cell from its .mag (internal units -> um)
proc cellsize {c} {
    set fh [open [file join $::root mag $c.mag]]; set t [read $fh]; close $fh
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> a b cc d]} { error "$c: no FIXED_BBOX" }
    list [expr {($cc-$a)/200.0}] [expr {($d-$b)/200.0}]
}
# place cell c with its lower-left (0,0) at (x,y) um, instance name nm
proc put {c nm x y} {
    set lx [expr {round($x*100)}]; set ly [expr {round($y*100)}]
    if {abs($lx - $x*100) > 1e-6 || abs($ly - $y*100) > 1e-6} { error "put $c: ($x,$y) off the 0.01 um grid" }
    ::tst::lay::setbox $x $y $x $y
    getcell $c child 0 0 parent $lx $ly
    identify $nm
}
# label + port on a rect; idx port number
proc lport {name layer r idx {use signal} {class inout}} {
    lassign $r x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $idx
    port use $use
    port class $class
}
# metal2 rail/bus bridges over x-intervals (gaps between abutted cells)
proc bridges {x1 x2 {buses 1}} {
    global RW RY
    foreach net {VSS VDD} {
        set y [dict get $RY $net]
        foreach l {metal1 metal2} { rect $l $x1 $y $x2 [expr {$y+$RW}] }
        rect via1 [expr {$x1+0.3}] [expr {$y+0.3}] [expr {$x2-0.3}] [expr {$y+$RW-0.3}]
    }
    if {$buses} {
        dict for {b d} [::tst::lay::C bus] {
            set y [dict get $d y]; set hw [expr {[dict get $d w]/2.0}]
            rect [dict get $d layer] $x1 [expr {$y-$hw}] $x2 [expr {$y+$hw}]
        }
    }
}
# via stack metal2 -> metal4 at a point: metal2 0.45 x 0.36 (via2.4a in x), metal3 0.5 x 0.5
# (met3.6 area), metal4 0.45 x 0.45
proc stack24 {x y} {
    rect metal2 [expr {$x-0.225}] [expr {$y-0.18}] [expr {$x+0.225}] [expr {$y+0.18}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.225}] [expr {$y-0.225}] [expr {$x+0.225}] [expr {$y+0.225}]
}
# a via2 array over a rect (metal2 below, metal3 above, both already there)
proc via2arr {x1 y1 x2 y2} {
    rect via2 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}
# number of via2 cuts in a w x h contact area (via2.1a 0.28 cut, via2.2 0.28 space, ~0.1 border)
proc ncuts {w h {cut 0.28} {sp 0.28}} {
    set nx [expr {int(($w - 0.2 + $sp) / ($cut + $sp))}]; set ny [expr {int(($h - 0.2 + $sp) / ($cut + $sp))}]
    expr {max($nx,0) * max($ny,0)}
}

# ---------------------------------------------------------------- geometry of leaf cells
# the tiler's cells: the contract's lane and shared-row lists
set cells [concat [::tst::lay::C lane cells] [::tst::lay::C shared cells]]
foreach c $cells {
    if {[file exists [file join $root mag $c.mag]]} { set W($c) [lindex [cellsize $c] 0] }
}
set withslice [expr {!$::tile(noslice)}]
if {$withslice && (![info exists W(tst_slice)] || ![info exists W(tst_slice_dummy)])} {
    error "mag/tst_slice.mag or mag/tst_slice_dummy.mag missing"
}
set SP [expr {$withslice ? $W(tst_slice) : 0}]

# shared-net lines of the cmfb (metal2, from x=0.9 in the cell): y centres from its pin labels
proc pinrects {c} {
    set fh [open [file join $::root mag $c.mag]]; set t [read $fh]; close $fh
    set out [dict create]
    foreach {- l a b cc d nm} [regexp -all -inline -line {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ \d+ \d+ (\S+)$} $t] {
        dict set out $nm [list $l [expr {$a/200.0}] [expr {$b/200.0}] [expr {$cc/200.0}] [expr {$d/200.0}]]
    }
    return $out
}
foreach c $cells { if {[info exists W($c)]} { set P($c) [pinrects $c] } }

# ---------------------------------------------------------------- lane cell
set lane tst_lane_s$N
load $lane -silent
select top cell; erase *
set x 0
set lx(predrv) 0; set x [expr {$W(tst_predrv) + $gap}]
set ringx1 [expr {$W(tst_predrv) + $gap/2.0}]
set lx(dummyL) $x
if {$withslice} { set x [expr {$x + $SP}]; for {set k 0} {$k < $N} {incr k} { set lx(s$k) $x; set x [expr {$x + $SP}] } }
set lx(dummyR) $x; if {$withslice} { set x [expr {$x + $SP}] }
set ringx2 [expr {$x + $gap/2.0}]
set x [expr {$x + $gap}]
set lx(term) $x; set x [expr {$x + $W(tst_term)}]
set chx $x; set x [expr {$x + $chw}]
set lx(cmfb) $x; set x [expr {$x + $W(tst_cmfb)}]
set laneW $x

put tst_predrv XPD $lx(predrv) 0
if {$withslice} {
    put tst_slice_dummy XDL $lx(dummyL) 0
    for {set k 0} {$k < $N} {incr k} { put tst_slice XS$k $lx(s$k) 0 }
    put tst_slice_dummy XDR $lx(dummyR) 0
}
put tst_term XT $lx(term) 0
put tst_cmfb XCM $lx(cmfb) 0
# bridges
bridges $W(tst_predrv) $lx(dummyL)
bridges [expr {$lx(dummyR)+$SP}] $lx(term)
bridges $chx $lx(cmfb)
# guard ring: p-tap ring around dummy..dummy, li only (it passes under the rails), bottom
# bar also on metal1 strapped onto the VSS rail; contacts on all four bars
set ry 0.80
::tst::lay::ring psc psd $ringx1 [expr {-$ry}] $ringx2 [expr {$H+$ry}] 0
::tst::lay::tapbar psc psd [expr {$ringx1+0.3}] [expr {-$ry-0.085}] [expr {$ringx2-0.3}] [expr {-$ry+0.085}] 1
rect metal1 [expr {$ringx1+0.3}] [expr {-$ry}] [expr {$ringx2-0.3}] 0.5
# lane ports
set pn 0
lport VDD metal1 [list 0 [dict get $RY VDD] $laneW [expr {[dict get $RY VDD]+$RW}]] [incr pn] power
lport VSS metal1 [list 0 [dict get $RY VSS] $laneW [expr {[dict get $RY VSS]+$RW}]] [incr pn] ground
lassign [dict get $P(tst_predrv) D] - a b cc d
lport D metal2 [list [expr {$lx(predrv)+$a}] $b [expr {$lx(predrv)+$cc}] $d] [incr pn]
# cmfb shared-net stubs across the channel (metal2, the line's y range)
set stub [dict create]
foreach net {PH1 PH1B PH2 PH2B VCMREF VBREF} {
    lassign [dict get $P(tst_cmfb) $net] - a b cc d
    set r [list [expr {$chx+0.6}] $b [expr {$lx(cmfb)+$a}] $d]
    rect metal2 {*}$r
    lport $net metal2 [list [expr {$chx+0.6}] $b [expr {$chx+1.06}] $d] [incr pn]
    dict set stub $net [expr {($b+$d)/2.0}]
}
foreach net {VPON TXP TXN} {
    set b [::tst::lay::C bus $net]; set y [dict get $b y]; set hw [expr {[dict get $b w]/2.0}]
    lport $net metal2 [list [expr {$chx+0.1}] [expr {$y-$hw}] [expr {$chx+0.56}] [expr {$y+$hw}]] [incr pn]
    if {$net eq "VPON"} { dict set stub VPON $y }
}
# lane lines (metal5, contract line): CT/TXP/TXN from slice 0 (every slice's stack pad joins
# them) into the termination's bands; TXP/TXN on from the termination to the lane's right end
# (and in the top cell to the output pins). Drawn at the contract width w for every N (see
# layout/contract.tcl); the tiler checks that w covers the width this N needs, the larger of
#  (a) metal5 alone carries the lane current I = N x I_slice with the design margin;
#  (b) the metal2 bus, which takes I x g2/(g2+g5) by sheet conductance plus, inside a slice,
#      the half slice current entering on the far side of the stack, stays within its limit
#      with the margin and an allowance `stack` (1.08) for the stacks' resistance, which the
#      conductance split ignores (the rail report solves the network and shows the real figure).
set ilane_ma [expr {$N * [::tst::size::get i_slice] * 1e3}]
set lines [dict create]
foreach net {CT TXP TXN} {
    set w2 [::tst::lay::C bus $net w]
    set cap2 [expr {$w2 * $::tile(j_met2) / $::tile(margin) / 1.08 - [::tst::size::get i_slice] * 1e3 / 2.0}]
    if {$cap2 <= 0} { error "lane bus $net: $w2 um of metal2 cannot take half a slice current" }
    set wa [expr {$ilane_ma * $::tile(margin) / $::tile(j_met5)}]
    set wb [expr {$::tile(rsq_met5) / $::tile(rsq_met2) * $w2 * ($ilane_ma / $cap2 - 1.0)}]
    set need [expr {0.01 * ceil(max($wa, $wb, 1.6) / 0.01 - 1e-9)}]
    set w5 [::tst::lay::C line $net w]
    if {$need > $w5 + 1e-9} { error "lane line $net: $need um needed at N=$N, contract line width $w5" }
    set y [::tst::lay::C line $net y]
    set x1 [expr {$withslice ? $lx(s0) : $lx(term)}]
    set x2 [expr {$lx(term) + 1.0}]
    rect metal5 $x1 [expr {$y-$w5/2.0}] $x2 [expr {$y+$w5/2.0}]
    set segs [list [list $x1 $x2]]
    if {$net ne "CT"} {
        set x3 [expr {$lx(term) + $W(tst_term) - 1.0}]
        rect metal5 $x3 [expr {$y-$w5/2.0}] $laneW [expr {$y+$w5/2.0}]
        lappend segs [list $x3 $laneW]
    }
    dict set lines $net [dict create y $y w $w5 need $need segs $segs]
}
select top cell
property FIXED_BBOX "0 [expr {[i -1.2]/2}] [expr {[i $laneW]/2}] [expr {[i [expr {$H+1.2}]]/2}]"
save $lane


# Spots for pin via stacks (metal2 -> metal4) in a leaf cell c: on the pin's metal2 line
# (rects covering the cut's y range, contiguous in x with the pin), metal3 pad (0.45) 0.3
# clear of every metal3 of the flattened cell, risers 0.75 apart. orders: net orders tried
# until every pin finds a spot. Returns {net {x y} ..} (cell coordinates).
proc pin_spots {c orders} {
    global P work
    load $c -silent
    flatten -nolabels tiler_flat_$c
    load tiler_flat_$c -silent
    set g [::tst::lay::magrects tiler_flat_$c]
    file delete tiler_flat_$c.mag
    set m2 {}; foreach l {metal2 via1 via2 m2contact} { if {[dict exists $g $l]} { lappend m2 {*}[dict get $g $l] } }
    set m3 {}; foreach l {metal3 via2 via3} { if {[dict exists $g $l]} { lappend m3 {*}[dict get $g $l] } }
    foreach order $orders {
        if {![catch {spots_order $c $order $m2 $m3} out]} { return $out }
    }
    error $out
}
# A via3 spot on a metal3 riser of pin net's own (predrv: the D track's metal2 has no room for
# a via2 pad between the cell's risers): flood the pin's metal2 (metal2, via1, via2), take the
# metal3 joined to it by via2, and on its tallest rect the lowest y where a 0.45 pad is 0.3
# clear of every other metal3. Returns {x y} (cell coordinates).
proc riser_spot {c net} {
    global P
    load $c -silent
    flatten -nolabels tiler_flat_$c
    load tiler_flat_$c -silent
    set g [::tst::lay::magrects tiler_flat_$c]
    file delete tiler_flat_$c.mag
    set get {{g ls} { set o {}; foreach l $ls { if {[dict exists $g $l]} { lappend o {*}[dict get $g $l] } }; return $o }}
    set m2 [apply $get $g {metal2 via1 via2}]
    set m3 [apply $get $g {metal3 via2 via3}]
    set v2 [apply $get $g {via2}]
    lassign [dict get $P($c) $net] - a b cc d
    set seed [list [i $a] [i $b] [i $cc] [i $d]]
    set comp [flood $m2 [list $seed]]
    set seeds {}
    foreach r $v2 { foreach q $comp { if {[::tst::lay::overlaps $r $q]} { lappend seeds $r; break } } }
    if {![llength $seeds]} { error "$c $net: no via2 on the pin's metal2" }
    set riser [flood $m3 $seeds]
    set best {}
    foreach r $riser { if {![llength $best] || [lindex $r 3]-[lindex $r 1] > [lindex $best 3]-[lindex $best 1]} { set best $r } }
    lassign $best x1 y1 x2 y2
    set xc [expr {($x1+$x2)/400.0}]
    for {set y [expr {$y1/200.0 + 0.5}]} {$y < $y2/200.0 - 0.5} {set y [expr {$y + 0.05}]} {
        set pad [list [i [expr {$xc-0.225}]] [i [expr {$y-0.225}]] [i [expr {$xc+0.225}]] [i [expr {$y+0.225}]]]
        set big [list [expr {[lindex $pad 0]-60}] [expr {[lindex $pad 1]-60}] [expr {[lindex $pad 2]+60}] [expr {[lindex $pad 3]+60}]]
        set ok 1
        foreach r $m3 {
            # the riser itself (overlaps the pad) is fine; anything else, own net too (notches), 0.3 away
            if {[lsearch -exact $riser $r] >= 0 && [::tst::lay::overlaps $r $pad]} continue
            if {[lindex $r 0] < [lindex $big 2] && [lindex $r 2] > [lindex $big 0] && [lindex $r 1] < [lindex $big 3] && [lindex $r 3] > [lindex $big 1]} { set ok 0; break }
        }
        if {$ok} { return [list [::tst::lay::snap $xc] [::tst::lay::snap $y]] }
    }
    error "$c $net: no clear via3 spot on its metal3 riser"
}
# rects of rs connected (touching) to the seed rects
proc flood {rs seeds} {
    set comp $seeds; set rest $rs; set grew 1
    while {$grew} {
        set grew 0; set left {}
        foreach r $rest {
            set hit 0
            foreach q $comp { if {[::tst::lay::overlaps $r $q]} { set hit 1; break } }
            if {$hit} { lappend comp $r; set grew 1 } else { lappend left $r }
        }
        set rest $left
    }
    return $comp
}
proc spots_order {c order m2 m3} {
    global P
    set out [dict create]; set used {}
    foreach net $order {
        lassign [dict get $P($c) $net] - a b cc d
        set xc [expr {($a+$cc)/2.0}]; set yc [expr {($b+$d)/2.0}]
        # rects near the pin's row only
        set near {}
        foreach r $m2 { if {[lindex $r 1] <= [i [expr {$yc+0.2}]] && [lindex $r 3] >= [i [expr {$yc-0.2}]]} { lappend near $r } }
        set best ""
        for {set k 0} {$k < 120} {incr k} {
            foreach s {1 -1} {
                set x [expr {$xc + $s*$k*0.05}]
                # the cut area and the path from the pin centre must be on metal2
                set ok 1
                set pts {}
                for {set px [expr {min($xc,$x-0.14)}]} {$px <= max($xc,$x+0.14)+1e-9} {set px [expr {$px+0.035}]} { lappend pts [list $px $yc] }
                foreach px [list [expr {$x-0.14}] $x [expr {$x+0.14}]] { foreach py [list [expr {$yc-0.14}] [expr {$yc+0.14}]] { lappend pts [list $px $py] } }
                foreach pt $pts {
                    lassign $pt px py; set ipx [i $px]; set ipy [i $py]; set in 0
                    foreach r $near { lassign $r x1 y1 x2 y2; if {$ipx >= $x1 && $ipx <= $x2 && $ipy >= $y1 && $ipy <= $y2} { set in 1; break } }
                    if {!$in} { set ok 0; break }
                }
                if {!$ok} continue
                set pad [list [i [expr {$x-0.55}]] [i [expr {$yc-0.55}]] [i [expr {$x+0.55}]] [i [expr {$yc+0.55}]]]
                foreach r $m3 { if {[lindex $r 0] < [lindex $pad 2] && [lindex $r 2] > [lindex $pad 0] && [lindex $r 1] < [lindex $pad 3] && [lindex $r 3] > [lindex $pad 1]} { set ok 0; break } }
                foreach u $used { lassign $u ux uy; if {abs($ux - $x) < 0.76 && abs($uy - $yc) < 0.76} { set ok 0 } }
                if {$ok} { set best $x; break }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} { error "$c $net: no clear via spot on its metal2 line" }
        lappend used [list $best $yc]
        dict set out $net [list [::tst::lay::snap $best] $yc]
    }
    return $out
}

# ---------------------------------------------------------------- top cell
# nonov: PH* risers go up to the band, CK goes down to the cell's bottom edge (CKCM pin);
# predrv: D goes up to metal4 and left to the cell's left edge (D<k> pins)
set fl [pin_spots tst_nonov {{CK PH1 PH1B PH2 PH2B} {CK PH1 PH1B PH2B PH2} {CK PH2B PH2 PH1B PH1} {CK PH2 PH2B PH1 PH1B} {CK PH1B PH1 PH2B PH2}}]
set dspot [riser_spot tst_predrv D]
set top tst_tx_s${N}_l$L
load $top -silent
select top cell; erase *

# currents (A) -> strap widths (um); the rail report is computed by build.tcl from the same
# rule (straps carry half of the total from each side); metal3 limit passed in by build.tcl
set itot [expr {$L * $N * [::tst::size::get i_slice] + [::tst::size::ibias]}]
set j3 $::tile(j_met3)   ;# mA/um
set wstrap [expr {max(2.0, ceil(($itot*1e3/2.0) * $::tile(margin) / $j3 / 0.46) * 0.46)}]
# each rail-strap junction (via2 array, rail height x strap width) takes at most ~0.6 of a
# lane's current (two-end feed, loads off-centre): widen the strap until the cuts carry it
set ilane [expr {$N * [::tst::size::get i_slice] * 1e3}]
while {[ncuts [expr {$wstrap-0.2}] [expr {$RW-0.2}]] * $::tile(j_via2) < $::tile(margin) * 0.6 * $ilane} {
    set wstrap [expr {$wstrap + 0.46}]
}
set Ls [expr {2*$wstrap + 3*0.92}]
set Ls [expr {ceil($Ls/0.46)*0.46}]
# strap x ranges (left column): VSS then VDD
set sx(L,VSS) [list 0.46 [expr {0.46+$wstrap}]]
set sx(L,VDD) [list [expr {0.46+$wstrap+0.92}] [expr {0.46+2*$wstrap+0.92}]]

# shared row
set gv 2.76
set xv [expr {$Ls + $gv}]
set xb [expr {$xv + $W(tst_vcmref)}]
set gb 3.68
set xg [expr {$xb + $W(tst_bias) + $gb}]
set xn [expr {$xg + $W(tst_bgr)}]
put tst_vcmref XR $xv 0
put tst_bias XB $xb 0
put tst_bgr XG $xg 0
put tst_nonov XNO $xn 0
set sharedW [expr {$xn + $W(tst_nonov)}]

# lanes
set xl [expr {$Ls + 0.92}]
set ybase [expr {$H + 8.16}]
set lp [expr {$H + $lsp}]
for {set k 0} {$k < $L} {incr k} { put $lane XL$k $xl [expr {$ybase + $k*$lp}] }
set rightx [expr {max($xl + $laneW, $sharedW) + 0.92}]
set totW [expr {$rightx + $Ls}]
set sx(R,VDD) [list [expr {$rightx+$Ls-0.46-$wstrap}] [expr {$rightx+$Ls-0.46}]]
set sx(R,VSS) [list [expr {$rightx+$Ls-0.46-2*$wstrap-0.92}] [expr {$rightx+$Ls-0.46-$wstrap-0.92}]]
set ytop [expr {$ybase + ($L-1)*$lp + $H}]

# rails: every row's rails drawn across the whole width (left of its first cell, gaps, right)
proc rowrails {y0 spans} {
    # spans: {x1 x2} intervals NOT covered by cells of the row (x relative to top)
    global RW RY
    foreach s $spans {
        lassign $s x1 x2
        if {$x2 - $x1 < 0.01} continue
        foreach net {VSS VDD} {
            set y [expr {$y0 + [dict get $RY $net]}]
            foreach l {metal1 metal2} { rect $l $x1 $y $x2 [expr {$y+$RW}] }
            if {$x2 - $x1 > 0.8} { rect via1 [expr {$x1+0.3}] [expr {$y+0.3}] [expr {$x2-0.3}] [expr {$y+$RW-0.3}] }
        }
    }
}
rowrails 0 [list [list 0 $xv] [list [expr {$xb+$W(tst_bias)}] $xg] [list $sharedW $totW]]
for {set k 0} {$k < $L} {incr k} {
    rowrails [expr {$ybase + $k*$lp}] [list [list 0 $xl] [list [expr {$xl+$laneW}] $totW]]
}
# straps + via2 arrays onto the matching rails
set nvia 0
foreach side {L R} {
    foreach net {VSS VDD} {
        lassign $sx($side,$net) a b
        rect metal3 $a 0 $b $ytop
        set rows [list 0]; for {set k 0} {$k < $L} {incr k} { lappend rows [expr {$ybase + $k*$lp}] }
        foreach y0 $rows {
            set y [expr {$y0 + [dict get $RY $net]}]
            via2arr $a $y $b [expr {$y+$RW}]
        }
        set nvia [ncuts [expr {$b-$a-0.2}] [expr {$RW-0.2}]]
    }
}
puts "TILER strap_w $wstrap vias_per_junction $nvia Ls $Ls"

# ---- metal4 rails along every lane row, in parallel with the leaf cells' metal1+metal2 rails
# (which alone hold ~11.4 mA, less than the lane-end current for N > ~9), fed from both strap
# columns (via3 arrays onto the metal3 straps; metal4 crosses the other net's strap freely).
#   VSS: y -1.40 .. 0.88 (row coordinates): below the row and over the VSS band up to 0.4 below
#        the slices' (wide) cap top plates (metal4 from y 1.3; met4.5b); drops: via3 onto the slice/dummy MIM
#        bottom plates (metal3 on VSS, joined to the VSS rail by the cells' own via2 strips).
#   VDD: y 37.40 .. H+0.90: down over the VDD band to 0.4 (met4.5b) above the highest leaf metal4
#        under it (the cmfb's risers, 36.95; the slices' cap plates end at 34.9), 6x the metal4 of a
#        band-only rail (issue 26: the rails dropped 12-15 mV at the slices);
#        drops: metal3 pads with via2 (onto the metal2 rail) and via3 in each slice and dummy,
#        clear of the dummy's metal3 spot at x 23.3.
# Rows are 2.72 apart: VDD top (H+0.90) to the next row's VSS bottom (-1.40) is 0.42 (met4.2 0.3);
# below lane 0 the band's metal4 risers end at H+6.43, 0.33 below lane 0's VSS rail.
set m4(VSS) {-1.40 0.88}
set m4(VDD) [list 37.40 [expr {$H+0.90}]]
# ---- metal5 supply stripes (issue 26), edge to edge over every lane row, in parallel with its
# rails: metal5 is free between a row's TXP line and the next row's TXN line (contract line).
#   VSS: w5vss down from just over the via4 patches on the row's VSS metal4 rail (met5.3 0.31
#        over a cut), over the row below or the shared row. Its top stays 3.75 um from the TXN
#        line: at 1.6 um (met5.2) the stripe's fringe gave TXN 7.5 fF more than TXP.
#   VDD: from 35.30 (0.4 over the slices' cap plates, whose switched nodes get no new
#        capacitance) up to m5sp below the next row's VSS stripe; via4 patches onto metal4 VDD.
# Both ends of every stripe are VDD/VSS pins: the chip's metal5 grid feeds each row from both
# ends, and a lane's current need not run along the metal3 straps (their 2.46 um dropped ~7 mV).
# via4 patches: 2 cuts (Magic contact 2.78 x 1.18: cut + 0.19 metal4), one every 4.6 um: one
# contact per patch in the R extraction, where a single long via strip joins at one point.
set v4w 2.78; set v4h 1.18; set v4p 4.60
set m5sp 1.60 ;# met5.2
set w5vss 10.00 ;# VDD's stripe takes the rest: VDD also has the wide metal4, and sets the swing
set t5 [expr {([lindex $m4(VSS) 0] + [lindex $m4(VSS) 1])/2.0 + $v4h/2.0 - 0.19 + 0.31}]
set m5(VSS) [list [expr {$t5 - $w5vss}] $t5]
set m5(VDD) [list 35.30 [expr {$lp + $t5 - $w5vss - $m5sp}]]
dict for {net d} [::tst::lay::C line] {
    if {![string is upper $net] || [llength $d] != 6} continue
    set lo [expr {[dict get $d y] - [dict get $d w]/2.0}]; set hi [expr {[dict get $d y] + [dict get $d w]/2.0}]
    if {$hi + $m5sp > [lindex $m5(VDD) 0] + 1e-9 || $lo - $m5sp < $t5 - 1e-9} { error "a supply stripe within $m5sp of the $net line" }
}
set drops [list $lx(dummyL) $lx(dummyR)]
if {$withslice} { for {set k 0} {$k < $N} {incr k} { lappend drops $lx(s$k) } } else { set drops {} }
for {set k 0} {$k < $L} {incr k} {
    set y0 [expr {$ybase + $k*$lp}]
    foreach net {VSS VDD} {
        lassign $m4($net) b t
        set rxa [lindex $sx(L,$net) 0]; set rxb [lindex $sx(R,$net) 1]
        rect metal4 $rxa [expr {$y0+$b}] $rxb [expr {$y0+$t}]
        foreach side {L R} {
            lassign $sx($side,$net) a bb
            rect via3 [expr {$a+0.1}] [expr {$y0+$b+0.1}] [expr {$bb-0.1}] [expr {min($y0+$t-0.1, $ytop-0.1)}]
        }
    }
    foreach dx $drops {
        set x0 [expr {$xl + $dx}]
        # VSS: via3 onto the two MIM bottom plates (metal3 x 0.6..17.1 and 24.6..40.5, y >= 0.3)
        foreach {a bb} {1.00 16.70 25.00 40.10} {
            rect via3 [expr {$x0+$a}] [expr {$y0+0.40}] [expr {$x0+$bb}] [expr {$y0+0.815}]
        }
        # VDD: metal3 pads on the metal2 rail, via2 below, via3 above
        set ry [dict get $RY VDD]
        foreach {a bb} {2.00 14.00 28.00 39.00} {
            rect metal3 [expr {$x0+$a}] [expr {$y0+$ry+0.14}] [expr {$x0+$bb}] [expr {$y0+$ry+$RW-0.14}]
            rect via2 [expr {$x0+$a+0.1}] [expr {$y0+$ry+0.24}] [expr {$x0+$bb-0.1}] [expr {$y0+$ry+$RW-0.24}]
            rect via3 [expr {$x0+$a+0.1}] [expr {$y0+$ry+0.24}] [expr {$x0+$bb-0.1}] [expr {$y0+$ry+$RW-0.24}]
        }
    }
}

# stripes, via4 patches between the strap columns, pins
set pinw 1.60
for {set k 0} {$k < $L} {incr k} {
    set y0 [expr {$ybase + $k*$lp}]
    foreach net {VSS VDD} use {ground power} {
        lassign $m5($net) b t
        rect metal5 0 [expr {$y0+$b}] $totW [expr {$y0+$t}]
        # patch row centred on the VSS rail, on the metal4 VDD rail's lower part
        lassign $m4($net) mb mt
        set yc [expr {$net eq "VSS" ? $y0+($mb+$mt)/2.0 : $y0+$mb+0.3+$v4h/2.0}]
        for {set x [expr {$Ls+0.5}]} {$x + $v4w <= $totW-$Ls-0.5} {set x [expr {$x+$v4p}]} {
            rect via4 $x [expr {$yc-$v4h/2.0}] [expr {$x+$v4w}] [expr {$yc+$v4h/2.0}]
        }
        set pn [::tst::ports::index $net $L]
        # left pin left of the metal3 straps and their labels (one label under the box)
        lport $net metal5 [list 0 [expr {$y0+$b}] 0.40 [expr {$y0+$t}]] $pn $use
        lport $net metal5 [list [expr {$totW-$pinw}] [expr {$y0+$b}] $totW [expr {$y0+$t}]] $pn $use
    }
}
# ---- shared nets: risers from the shared cells to the band
set band0 [expr {$H + 1.0}]
set ti 0
foreach net $snets { set ty($net) [expr {$band0 + 0.4 + $ti*0.8}]; incr ti }
set tw 0.40
# taps on each band track: list of x
foreach net $snets { set tapx($net) {} }
# vcmref: VCMREF metal2 leaves to the left (line from x=1.95 at the via's y), riser in the gap
proc m3riser {net x y1} {
    global ty tapx
    vwire metal3 [expr {$y1-0.205}] [expr {$ty($net)+0.205}] $x 0.41
    via metal2 metal3 [expr {$x-0.14}] [expr {$ty($net)-0.14}] [expr {$x+0.14}] [expr {$ty($net)+0.14}]
    lappend tapx($net) $x
}
lassign [dict get $P(tst_vcmref) VCMREF] - a b cc d
set yc [expr {($b+$d)/2.0}]
set rx [expr {$xv - $gv/2.0}]
rect metal2 [expr {$rx-0.205}] [expr {$yc-0.23}] [expr {$xv+$a}] [expr {$yc+0.23}]
via metal2 metal3 [expr {$rx-0.14}] [expr {$yc-0.14}] [expr {$rx+0.14}] [expr {$yc+0.14}]
m3riser VCMREF $rx $yc
# bias: VPON and VBREF leave to the right on metal2 at their pin's y
set k 0
foreach net {VPON VBREF} {
    lassign [dict get $P(tst_bias) $net] - a b cc d
    set yc [expr {($b+$d)/2.0}]
    set rx [expr {$xb + $W(tst_bias) + 0.92 + $k*1.38}]
    rect metal2 [expr {$xb+$a}] $b [expr {$rx+0.205}] $d
    via metal2 metal3 [expr {$rx-0.14}] [expr {$yc-0.14}] [expr {$rx+0.14}] [expr {$yc+0.14}]
    m3riser $net $rx $yc
    incr k
}
# VX: one metal2 line at the bias pin's height from that pin to the centre of bgr's VX vertical
# (its pin's x); that height is free metal2 in both cells and under the risers
lassign [dict get $P(tst_bias) VX] - a b cc d
lassign [dict get $P(tst_bgr) VX] - ga - gc -
rect metal2 [expr {$xb+$a}] $b [expr {$xg+($ga+$gc)/2.0}] $d
# nonov: via2+via3 stack on a spot of the pin's metal2 net clear of the cell's metal3,
# metal4 riser up to the band, via3+via2 down onto the track
# risers: highest pin first goes straight up; a riser that would come within 0.75 of one
# already placed jogs right on metal4 (at its pin's y) to a free column near the cell's end
set vert {}
set bynet {}
foreach net {PH1 PH1B PH2 PH2B} { lassign [dict get $fl $net] px py; lappend bynet [list $net $px $py] }
foreach e [lsort -real -decreasing -index 2 $bynet] {
    lassign $e net px py
    set x [expr {$xn + $px}]; set y $py
    set col $x
    set clash 0; foreach v $vert { lassign $v vx vy; if {abs($vx-$col) < 0.76} { set clash 1 } }
    if {$clash} {
        set col [expr {$xn + $W(tst_nonov) - 0.92}]
        while {1} {
            set c 0; foreach v $vert { lassign $v vx vy; if {abs($vx-$col) < 0.76} { set c 1 } }
            if {!$c} break
            set col [expr {$col - 0.92}]
        }
        hwire metal4 [expr {min($x,$col)-0.225}] [expr {max($x,$col)+0.225}] $y 0.45
    }
    lappend vert [list $col $y]
    stack24 $x $y
    vwire metal4 [expr {$y-0.225}] [expr {$ty($net)+0.225}] $col 0.45
    stack24 $col $ty($net)
    lappend tapx($net) $col
}
# channel verticals: in each lane's channel, track k
set ci 0
foreach net $snets {
    set x [expr {$xl + $chx + 1.84 + $ci*$pitch3}]
    set ylast [expr {$ybase + ($L-1)*$lp + [dict get $stub $net]}]
    vwire metal3 [expr {$ty($net)-0.205}] [expr {$ylast+0.205}] $x 0.41
    via metal2 metal3 [expr {$x-0.14}] [expr {$ty($net)-0.14}] [expr {$x+0.14}] [expr {$ty($net)+0.14}]
    lappend tapx($net) $x
    for {set k 0} {$k < $L} {incr k} {
        set y [expr {$ybase + $k*$lp + [dict get $stub $net]}]
        via metal2 metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    }
    incr ci
}
# band tracks
foreach net $snets {
    set xs [lsort -real $tapx($net)]
    hwire metal2 [expr {[lindex $xs 0]-0.3}] [expr {[lindex $xs end]+0.3}] $ty($net) $tw
}

# ---- top ports, numbered by their position in ::tst::ports::top
# D<k> and CKCM are pinned at the cell edge on metal4: CKCM rises from its metal2 line on a
# via2+via3 stack (a spot clear of the cell's metal3) and runs down to y = 0; D<k> rises by via3
# from the D net's own metal3 riser in the predrv and runs left to x = 0
# (no metal4 in the lane rows between predrv and the left edge except the rails, none under
# the nonov). TXP<k>/TXN<k>: the metal2 bus and the metal5 lane line both run to the right
# edge; the pin has a shape on each.
# VDD 1, VSS 2 on the left straps: Magic keeps a metal3 label on plain metal3 only (over the
# via2/via3 arrays it shrank to a 0.1 um strip, the LEF pin with it), so each strap is labelled
# on every plain stretch between its via rows (one port, several LEF rects)
foreach net {VDD VSS} use {power ground} {
    set pn [::tst::ports::index $net $L]
    lassign $sx(L,$net) a b
    set busy {}
    lappend busy [list [dict get $RY $net] [expr {[dict get $RY $net]+$RW}]]
    for {set k 0} {$k < $L} {incr k} {
        set y0 [expr {$ybase + $k*$lp}]
        lappend busy [list [expr {$y0+[dict get $RY $net]}] [expr {$y0+[dict get $RY $net]+$RW}]]
        lassign $m4($net) mb mt
        lappend busy [list [expr {$y0+$mb}] [expr {$y0+$mt}]]
    }
    set y 0.0; set nseg 0
    foreach iv [lsort -real -index 0 $busy] {
        lassign $iv lo hi
        if {$lo - $y >= 1.0} { lport $net metal3 [list $a $y $b $lo] $pn $use; incr nseg }
        set y [expr {max($y, $hi)}]
    }
    if {$ytop - $y >= 1.0} { lport $net metal3 [list $a $y $b $ytop] $pn $use; incr nseg }
    if {!$nseg} { error "no plain metal3 stretch on the $net strap for its pin" }
}
lassign [dict get $fl CK] px py
set x [expr {$xn + $px}]
stack24 $x $py
vwire metal4 0 [expr {$py+0.225}] $x 0.45
lport CKCM metal4 [list [expr {$x-0.225}] 0 [expr {$x+0.225}] 0.46] [::tst::ports::index CKCM $L] signal input
lassign $dspot px py
for {set k 0} {$k < $L} {incr k} {
    set x [expr {$xl + $px}]; set y [expr {$ybase + $k*$lp + $py}]
    foreach l {metal3 metal4} { rect $l [expr {$x-0.225}] [expr {$y-0.225}] [expr {$x+0.225}] [expr {$y+0.225}] }
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    hwire metal4 0 [expr {$x+0.225}] $y 0.45
    lport D$k metal4 [list 0 [expr {$y-0.225}] 0.46 [expr {$y+0.225}]] [::tst::ports::index D$k $L] signal input
}
for {set k 0} {$k < $L} {incr k} {
    set y0 [expr {$ybase + $k*$lp}]
    foreach net {TXP TXN} {
        set b [::tst::lay::C bus $net]; set y [dict get $b y]; set hw [expr {[dict get $b w]/2.0}]
        # the lane bus runs on to the lane's right end (through the cmfb): extend it on metal2
        # to the cell's right edge (under the metal3 straps, clear of the rails) and pin it there
        rect metal2 [expr {$xl+$laneW-0.5}] [expr {$y0+$y-$hw}] $totW [expr {$y0+$y+$hw}]
        set pn [::tst::ports::index $net$k $L]
        lport $net$k metal2 [list [expr {$totW-0.46}] [expr {$y0+$y-$hw}] $totW [expr {$y0+$y+$hw}]] $pn signal output
        # the metal5 line likewise (second shape of the same port)
        set y5 [expr {$y0 + [dict get $lines $net y]}]; set h5 [expr {[dict get $lines $net w]/2.0}]
        rect metal5 [expr {$xl+$laneW-1.0}] [expr {$y5-$h5}] $totW [expr {$y5+$h5}]
        lport $net$k metal5 [list [expr {$totW-1.6}] [expr {$y5-$h5}] $totW [expr {$y5+$h5}]] $pn signal output
    }
}
select top cell
property FIXED_BBOX "0 0 [expr {[i $totW]/2}] [expr {[i [expr {$ytop+1.2}]]/2}]"
save $top
puts "TILER size $totW x [expr {$ytop+1.2}] laneW $laneW"
# for the rail report (build.tcl)
set fh [open [file join $work geom.tcl] w]
puts $fh [list set geom [dict create laneW $laneW xl $xl Ls $Ls wstrap $wstrap nvia $nvia \
    lx [array get lx] SP $SP W [array get W] ybase $ybase lp $lp totW $totW ytop $ytop \
    m4 [array get m4] m5 [array get m5] ndrops [llength $drops] lines $lines sx [array get sx] top $top lane $lane]]
close $fh
