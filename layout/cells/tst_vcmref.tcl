# tst_vcmref: VDD/2 reference. RT (VDD-VCMREF) and RB (VCMREF-VSS), bias.rcm_model of
# length bias.rcm_l side by side in one p-tap ring (bodies on VSS), decoupled by a
# bias.ccm x bias.ccm MIM cap (top plate VCMREF, bottom plate VSS).
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    set side [S bias.ccm]
    set w [expr {[C grid x] * ceil((8.0 + $side + 3.0) / [C grid x])}]
    set h [begin tst_vcmref $w]
    rails $w

    # resistors: bottom heads joined (VCMREF); RT top -> VDD, RB top -> ring (VSS)
    set ry1 [expr {[C rail VSS] + [C rail w]/2.0}]
    set d [place [S bias.rcm_model] xr 1.90 [expr {[C rail w] + 1.0}] [list l [S bias.rcm_l] nx 2 guard 0]]
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    lassign [dict get $d r] rt rb
    set rx1 0.90; set rx2 [expr {$bx2 + 1.0}]; set ry2 [expr {$by2 + 1.0}]
    ptap_ring $rx1 $ry1 $rx2 $ry2
    lassign [lindex $rt 0] ax1 ay1 ax2 ay2
    lassign [lindex $rb 0] bbx1 bby1 bbx2 bby2
    rect metal1 $ax1 $ay1 $bbx2 [expr {$ay1 + 0.5}]
    # RB top into the ring's top bar
    lassign [lindex $rb 1] tx1 ty1 tx2 ty2
    rect metal1 $tx1 $ty1 $tx2 $ry2
    # RT top: metal2 up to the VDD rail (the rail carries metal2)
    lassign [lindex $rt 1] tx1 ty1 tx2 ty2
    set cx [expr {($tx1+$tx2)/2.0}]
    via metal1 metal2 [expr {$cx-0.13}] [expr {$ty2-0.6}] [expr {$cx+0.13}] [expr {$ty2-0.2}]
    vwire metal2 [expr {$ty2-0.8}] [C rail VDD] $cx 0.6

    # MIM cap right of the ring (capm.11: 1.34 um from the VCMREF stack); bottom plate (metal3) down onto the VSS rail
    set d [place cap_mim_m3_1 xc [expr {$rx2 + 3.5}] 4.0 [list w $side l $side]]
    lassign [dict get $d bot] px1 py1 px2 py2
    rect metal3 $px1 0.30 [expr {$px1 + 3.0}] $py1
    via metal2 metal3 [expr {$px1 + 0.3}] 0.6 [expr {$px1 + 2.7}] [expr {[C rail w] - 0.6}]

    # VCMREF: resistor bottoms -> metal2 -> stack to metal4 left of the cap -> top plate
    set sx [expr {[C grid x] * round(($px1 - 2.2) / [C grid x])}]
    set sy [expr {[C grid y] * round(($ay1 + 0.25) / [C grid y])}]
    via metal1 metal2 [expr {$ax1+0.1}] [expr {$sy-0.13}] [expr {$bbx2-0.1}] [expr {$sy+0.13}]
    hwire metal2 $ax1 [expr {$sx + 0.3}] $sy 0.5
    via metal2 metal4 [expr {$sx-0.25}] [expr {$sy-0.25}] [expr {$sx+0.25}] [expr {$sy+0.25}]
    lassign [dict get $d top] qx1 qy1 qx2 qy2
    rect metal4 [expr {$sx-0.5}] [expr {$sy-0.5}] [expr {$qx1+1.0}] [expr {$sy+0.5}]
    vwire metal4 [expr {$sy-0.5}] [expr {$qy1+1.0}] [expr {$qx1+0.5}] 1.0
    pin VCMREF metal2 [expr {$sx-0.23}] [expr {$sy-0.23}] [expr {$sx+0.23}] [expr {$sy+0.23}]
    finish
}
