# tst_nonov: non-overlap clock generator (shared cell). CK -> XI0 -> CKB; two NOR2
# (XNO1: CKB,D2D -> P1; XNO2: CK,D1D -> P2) cross-coupled through four-inverter delays
# (XD1-4 from P1, XD5-8 from P2) and buffered (XB1/2 -> PH1B/PH1, XB3/4 -> PH2B/PH2).
# Drawn as two mirrored halves around XI0 (phase-1 path left, phase-2 path right), all
# devices flat and in one orientation (draw.tcl logicplan/logicdraw); pins are metal2
# grid squares on the routing tracks.
source [file join [file dirname [info script]] .. lib draw.tcl]
namespace eval ::tst::lay {
    set wn [S no.wn]; set wp [S no.wp]; set dn [S no.wnd]; set dp [S no.wpd]
    set nn [S no.nor_wn]; set np [S no.nor_wp]
    proc inv {p a y wn wp} { list [list ${p}N n $wn 0.15 $a VSS $y] [list ${p}P p $wp 0.15 $a VDD $y] }
    proc nor {p a b y wn wp} {
        list [list ${p}NA n $wn 0.15 $a VSS $y] [list ${p}NB n $wn 0.15 $b VSS $y] \
             [list ${p}PA p $wp 0.15 $a VDD ${p}_m] [list ${p}PB p $wp 0.15 $b ${p}_m $y]
    }
    set stages [list \
        [inv XB2 PH1B PH1 $wn $wp] [inv XB1 P1 PH1B $wn $wp] [nor XNO1 CKB D2D P1 $nn $np] \
        [inv XD1 P1 D1A $dn $dp] [inv XD2 D1A D1B $dn $dp] [inv XD3 D1B D1C $dn $dp] [inv XD4 D1C D1D $dn $dp] \
        [inv XI0 CK CKB $wn $wp] \
        [inv XD8 D2C D2D $dn $dp] [inv XD7 D2B D2C $dn $dp] [inv XD6 D2A D2B $dn $dp] [inv XD5 P2 D2A $dn $dp] \
        [nor XNO2 CK D1D P2 $nn $np] [inv XB3 P2 PH2B $wn $wp] [inv XB4 PH2B PH2 $wn $wp]]
    set plan [logicplan $stages {wf 3.0 pins {CK PH1 PH1B PH2 PH2B}}]
    set w [dict get $plan w]
    begin tst_nonov $w
    rails $w
    logicdraw $plan
    finish
}
