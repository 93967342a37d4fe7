# tst_predrv: pre-driver (lane cell). DLB = D through three inverters (XI1-3); DL = D
# through the NMOS/PMOS pass gate XTN/XTP (delay matching one inverter) and two
# inverters (XI4-5). Mirrored chains: XI3 XI2 XI1 | pass gate | XI4 XI5, so the two
# output stages sit at the cell ends with identical devices in the same orientation,
# each rising on its own metal3 riser to its lane bus (DLB, DL). D is a metal2 grid pin
# in the middle; CT TXP TXN VPON VB are feed-throughs.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    proc stage {p a y wn wp} { list [list ${p}N n $wn 0.15 $a VSS $y] [list ${p}P p $wp 0.15 $a VDD $y] }
    set stages [list \
        [stage XI3 N2 DLB [S pd.wn3] [S pd.wp3]] \
        [stage XI2 N1 N2 [S pd.wn2] [S pd.wp2]] \
        [stage XI1 D N1 [S pd.wn1] [S pd.wp1]] \
        [list [list XTN n [S pd.tgn] 0.15 VDD M1 D] [list XTP p [S pd.tgp] 0.15 VSS M1 D]] \
        [stage XI4 M1 M2 [S pd.wn2] [S pd.wp2]] \
        [stage XI5 M2 DL [S pd.wn3] [S pd.wp3]]]
    set plan [logicplan $stages {wf 8.0 pins {D} buses {DL DL DLB DLB}}]
    set w [dict get $plan w]
    begin tst_predrv $w
    rails $w
    foreach b {CT TXP TXN VPON VB} { bus $b $w 0 }
    foreach b {DL DLB} { bus $b $w }
    logicdraw $plan
    finish
}
