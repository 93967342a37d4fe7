# Transistor-level description of every block; sizes come from spec/sizing.tcl.
# Leaf cells are flat (primitives only) so that each matches one Magic leaf cell.
namespace eval ::tst::cells {
    variable xdir [file join $::tst::ng::root xschem]
}
source [file join [file dirname [info script]] .. lib ports.tcl]
proc ::tst::cells::S {k} { ::tst::size::get $k }

# --- primitive helpers (expanded flat into the calling cell) ---------------
proc ::tst::cells::inv {p a y vdd vss wn wp {l 0.15}} {
    ::tst::sch::nfet ${p}N $y $a $vss $vss $wn $l
    ::tst::sch::pfet ${p}P $y $a $vdd $vdd $wp $l
}
# Transmission gate between a and b; c=1 closes it. Low-Vt devices: the CMFB switches
# pass ~VDD/2, where standard-Vt devices (with body effect) are barely on at 1.71 V.
# sfx "" (tg.wn/tg.wp) or "_vb" (tg.wn_vb/tg.wp_vb: the switches onto VB, docs/dyncm.md).
proc ::tst::cells::tg {p a b c cb vdd vss {sfx ""}} {
    ::tst::sch::nfet ${p}N $a $c $b $vss [S tg.wn$sfx] [S tg.ln] 1 1 _lvt
    ::tst::sch::pfet ${p}P $a $cb $b $vdd [S tg.wp$sfx] [S tg.lp] 1 1 _lvt
}
# A device of nf fingers as the layout draws and extracts it: nf separate fingers of w/nf
# (nf=1, mult=nf), each with its share of the row's shared source/drain strips (the kit
# symbol's nf-instance formula divided by nf). The kit's model of one nf>1 instance gives a
# finger a corner-dependent current offset against nf=1 fingers (docs/dyncm.md), which the
# drawn mirror does not have. Returns the {W L nf mult vt geom} arguments of ::tst::sch::nfet / pfet.
proc ::tst::cells::fingers {w l nf} {
    set f [expr {double($w) / $nf}]
    set nd [expr {($nf + 1) / 2}]; set ns [expr {($nf + 2) / 2}]
    set g [dict create ad [expr {$nd * $f * 0.29 / $nf}] as [expr {$ns * $f * 0.29 / $nf}] \
        pd [expr {2.0 * $nd * ($f + 0.29) / $nf}] ps [expr {2.0 * $ns * ($f + 0.29) / $nf}]]
    list [format %.6g $f] $l 1 $nf "" [dict map {k v} $g { format %.6g $v }]
}
proc ::tst::cells::nor2 {p a b y vdd vss {wn ""} {wp ""}} {
    if {$wn eq ""} { set wn [S no.nor_wn]; set wp [S no.nor_wp] }
    ::tst::sch::nfet ${p}NA $y $a $vss $vss $wn 0.15
    ::tst::sch::nfet ${p}NB $y $b $vss $vss $wn 0.15
    ::tst::sch::pfet ${p}PA ${p}_m $a $vdd $vdd $wp 0.15
    ::tst::sch::pfet ${p}PB $y $b ${p}_m $vdd $wp 0.15
}
# Chain of unit res_high_po between a and b (n units in series).
proc ::tst::cells::rchain {p a b sub n model l} {
    for {set i 0} {$i < $n} {incr i} {
        set from [expr {$i == 0 ? $a : "${p}_$i"}]
        set to [expr {$i == $n-1 ? $b : "${p}_[expr {$i+1}]"}]
        ::tst::sch::rhp ${p}$i $from $to $sub $model $l
    }
}

# Series-parallel array of unit res_high_po between a and b: par strings of ser units each.
# Instances numbered p0..p<ser*par-1> string by string (one name pattern for every unit).
proc ::tst::cells::rarray {p a b sub ser par model l} {
    for {set j 0} {$j < $par} {incr j} {
        for {set i 0} {$i < $ser} {incr i} {
            set from [expr {$i == 0 ? $a : "${p}_${j}_$i"}]
            set to [expr {$i == $ser-1 ? $b : "${p}_${j}_[expr {$i+1}]"}]
            ::tst::sch::rhp ${p}[expr {$j*$ser + $i}] $from $to $sub $model $l
        }
    }
}

# --- unit slice ---------------------------------------------------------------
# Two alternating PMOS sources, each gate on a Ctop/Cbottom divider whose Cbottom
# node is tied to VPON by an NMOS switch while that source is on; tail share; VPON decap.
proc ::tst::cells::slice {{dummy 0}} {
    set name [expr {$dummy ? "tst_slice_dummy" : "tst_slice"}]
    if {$dummy} {
        # every device present and tied off: inverter inputs high (outputs low),
        # PMOS gates at VDD, NMOS gates at VSS, cap plates at VSS
        ::tst::sch::begin $name {{VDD inout} {VSS inout}}
        lassign {VDD VDD VSS VSS VSS VSS VDD VDD VDD VDD} dl dlb drp drn gps gns gp gn txp txn
        lassign {VDD VSS VSS VSS VDD VDD VDD VDD} vpon vb ct vps kgp kgn kdp kdn
    } else {
        ::tst::sch::begin $name {{VDD inout} {VSS inout} {DL in} {DLB in} {VPON in} {VB in} {TXP inout} {TXN inout} {CT inout}}
        lassign {DL DLB DRP DRN GP GN GP GN TXP TXN} dl dlb drp drn gps gns gp gn txp txn
        lassign {VPON VB CT VPON DRN DRP GP GN} vpon vb ct vps kgp kgn kdp kdn
    }
    # DR = NOR(D, D delayed): the turn-on edge is immediate, the turn-off edge waits
    # for the delay, so the two sources overlap at hand-over (limits the CM dip)
    set wn [S drv.wn]; set wp [S drv.wp]; set dn [S drv.dwn]; set dp [S drv.dwp]
    # delay inverters: in the dummy every input is at VDD and every output at VSS
    # (an output tied to VDD with its input high would be a crowbar through the NMOS)
    if {$dummy} {
        lassign {VSS VSS VSS VSS} dla dlda dlba dlbda
        lassign {VDD VDD} dlai dlbai
    } else {
        lassign {DLA DLD DLBA DLBD} dla dlda dlba dlbda
        lassign {DLA DLBA} dlai dlbai
    }
    inv XDA $dl $dla VDD VSS $dn $dp
    inv XDB $dlai $dlda VDD VSS $dn $dp
    inv XDC $dlb $dlba VDD VSS $dn $dp
    inv XDD $dlbai $dlbda VDD VSS $dn $dp
    nor2 XNP $dl $dlda $drp VDD VSS $wn $wp
    nor2 XNN $dlb $dlbda $drn VDD VSS $wn $wp
    set side [S ctop.side]
    ::tst::sch::mim CTP $drp $gps $side
    ::tst::sch::mim CBP $gps VSS [S cbot.side]
    ::tst::sch::nfet SWP $gps $drn $vps VSS [S sw.w] [S sw.l]
    ::tst::sch::pfet KPP $kdp $kgp VDD VDD [S keep.w] [S keep.l]
    ::tst::sch::pfet MPP $txp $gp VDD VDD {*}[fingers [S psrc.w] [S psrc.l] [S psrc.nf]]
    ::tst::sch::mim CTN $drn $gns $side
    ::tst::sch::mim CBN $gns VSS [S cbot.side]
    ::tst::sch::nfet SWN $gns $drp $vps VSS [S sw.w] [S sw.l]
    ::tst::sch::pfet KPN $kdn $kgn VDD VDD [S keep.w] [S keep.l]
    ::tst::sch::pfet MPN $txn $gn VDD VDD {*}[fingers [S psrc.w] [S psrc.l] [S psrc.nf]]
    ::tst::sch::nfet MT $ct $vb VSS VSS {*}[fingers [S tail.w] [S tail.l] [S tail.nf]]
    ::tst::sch::pfet MDEC VDD $vpon VDD VDD [S dec.w] [S dec.l] 1 [S dec.m]
    ::tst::sch::finish $::tst::cells::xdir
}

# --- bias: replica loop forcing VX (from tst_bgr) across Rref, tail replica for VBREF
proc ::tst::cells::bias {} {
    ::tst::sch::begin tst_bias {{VDD inout} {VSS inout} {VX in} {VPON out} {VBREF out}}
    # OTA bias current
    ::tst::sch::rhp RB VDD NB VSS res_high_po_0p35 [S bias.rb_l]
    ::tst::sch::nfet MB NB NB VSS VSS [S ota.wb] [S ota.lb]
    ::tst::sch::nfet MT TL NB VSS VSS [S ota.wt] [S ota.lt]
    # 5T OTA: the diode side follows X, output side sees VX; output is VPON
    ::tst::sch::nfet M1 M1D X TL VSS [S ota.win] [S ota.lin] [S ota.nfin]
    ::tst::sch::nfet M2 VPON VX TL VSS [S ota.win] [S ota.lin] [S ota.nfin]
    ::tst::sch::pfet M3 M1D M1D VDD VDD [S ota.wld] [S ota.lld]
    ::tst::sch::pfet M4 VPON M1D VDD VDD [S ota.wld] [S ota.lld]
    # replica of the slice PMOS (prep.nf fingers of the same finger) into Rref (res.ref_par
    # strings of res.ref_ser units)
    ::tst::sch::pfet MR X VPON VDD VDD {*}[fingers [S prep.w] [S psrc.l] [S prep.nf]]
    rarray RR X VSS VSS [S res.ref_ser] [S res.ref_par] [S res.model] [S res.l]
    # second replica (prep2.nf fingers) into the tail replica diode -> VBREF
    ::tst::sch::pfet MR2 VBREF VPON VDD VDD {*}[fingers [S prep2.w] [S psrc.l] [S prep2.nf]]
    ::tst::sch::nfet MTR VBREF VBREF VSS VSS {*}[fingers [S trep.w] [S tail.l] [S trep.nf]]
    ::tst::sch::mim CBR VBREF VSS [S bias.cbref]
    ::tst::sch::pfet MDEC VDD VPON VDD VDD [S dec.w] [S dec.l] 1 [S dec.m]
    ::tst::sch::finish $::tst::cells::xdir
}

# --- bandgap reference (voltage mode): the OTA holds A (Q1's emitter) and B (R1 over Q2, n x Q1)
# equal, so I = dVbe/R1 in both R2 branches and VBG = Vbe1 + (R2/R1) dVbe, near zero TC; VX is
# VBG divided by Rd1/Rd2 (the swing trim sets Rd1). The replica loop takes VX: the swing no longer
# follows VDD (issue 26). Start-up: SU (a long PMOS against S3, whose gate is VBG) pulls the output
# device's gate down while VBG is low.
proc ::tst::cells::bgr {} {
    ::tst::sch::begin tst_bgr {{VDD inout} {VSS inout} {VX out}}
    set q [S bgr.q]; set lu [S bgr.ru_l]
    ::tst::sch::pfet MP VBG G VDD VDD [S bgr.mp_w] [S bgr.mp_l] 1 [S bgr.mp_m]
    rchain RA VBG A VSS [S bgr.r2_n] res_high_po_1p41 $lu
    rchain RB VBG B VSS [S bgr.r2_n] res_high_po_1p41 $lu
    ::tst::sch::pnp Q1 VSS VSS A $q 1
    ::tst::sch::rhp R1 B E2 VSS res_high_po_1p41 [S bgr.r1_l]
    ::tst::sch::pnp Q2 VSS VSS E2 $q [S bgr.n]
    rchain RD1 VBG VX VSS [S bgr.rd1_n] res_high_po_1p41 [S bgr.rd1_l]
    rchain RD2 VX VSS VSS [S bgr.rd2_n] res_high_po_1p41 $lu
    # 5T OTA: B on the diode side (B moves more with VBG than A: the loop's sign), output G
    ::tst::sch::nfet N1 O1 B T VSS [S bgr.in_w] [S bgr.in_l] 1 [S bgr.in_m]
    ::tst::sch::nfet N2 G A T VSS [S bgr.in_w] [S bgr.in_l] 1 [S bgr.in_m]
    ::tst::sch::pfet P1 O1 O1 VDD VDD [S bgr.ld_w] [S bgr.ld_l] 1 [S bgr.ld_m]
    ::tst::sch::pfet P2 G O1 VDD VDD [S bgr.ld_w] [S bgr.ld_l] 1 [S bgr.ld_m]
    ::tst::sch::rhp RBI VDD NB VSS res_high_po_0p35 [S bgr.rbi_l]
    ::tst::sch::nfet NB NB NB VSS VSS [S bgr.tl_w] [S bgr.tl_l]
    ::tst::sch::nfet NT T NB VSS VSS [S bgr.tl_w] [S bgr.tl_l]
    # Miller capacitor with a series resistor (its zero cancels the OTA mirror's pole: without it the
    # loop rang at the longer loads that hold the load offset down)
    ::tst::sch::mim CC G CZ [S bgr.cc]
    ::tst::sch::rhp RZ CZ VBG VSS res_high_po_1p41 [S bgr.rz_l]
    ::tst::sch::pfet S2 SU VSS VDD VDD [S bgr.su_pw] [S bgr.su_pl]
    ::tst::sch::nfet S3 SU VBG VSS VSS [S bgr.su_dw] [S bgr.su_dl]
    ::tst::sch::nfet S1 G SU VSS VSS [S bgr.su_gw] [S bgr.su_gl]
    ::tst::sch::finish $::tst::cells::xdir
}

# --- VDD/2 reference -------------------------------------------------------------
proc ::tst::cells::vcmref {} {
    ::tst::sch::begin tst_vcmref {{VDD inout} {VSS inout} {VCMREF out}}
    ::tst::sch::rhp RT VDD VCMREF VSS [S bias.rcm_model] [S bias.rcm_l]
    ::tst::sch::rhp RB VCMREF VSS VSS [S bias.rcm_model] [S bias.rcm_l]
    ::tst::sch::mim CC VCMREF VSS [S bias.ccm]
    ::tst::sch::finish $::tst::cells::xdir
}

# --- termination: 50 ohm per side as term_par parallel units, centre tap CT -------
proc ::tst::cells::term {} {
    ::tst::sch::begin tst_term {{VSS inout} {TXP inout} {TXN inout} {CT inout}}
    for {set i 0} {$i < [S res.term_par]} {incr i} {
        ::tst::sch::rhp RP$i TXP CT VSS [S res.model] [S res.l]
        ::tst::sch::rhp RN$i TXN CT VSS [S res.model] [S res.l]
    }
    ::tst::sch::finish $::tst::cells::xdir
}

# --- non-overlapping two-phase clock from CK ------------------------------------
proc ::tst::cells::nonov {} {
    ::tst::sch::begin tst_nonov {{VDD inout} {VSS inout} {CK in} {PH1 out} {PH1B out} {PH2 out} {PH2B out}}
    set wn [S no.wn]; set wp [S no.wp]; set dn [S no.wnd]; set dp [S no.wpd]
    inv XI0 CK CKB VDD VSS $wn $wp
    nor2 XNO1 CKB D2D P1 VDD VSS
    nor2 XNO2 CK D1D P2 VDD VSS
    # four-inverter delays set the non-overlap gap
    inv XD1 P1 D1A VDD VSS $dn $dp
    inv XD2 D1A D1B VDD VSS $dn $dp
    inv XD3 D1B D1C VDD VSS $dn $dp
    inv XD4 D1C D1D VDD VSS $dn $dp
    inv XD5 P2 D2A VDD VSS $dn $dp
    inv XD6 D2A D2B VDD VSS $dn $dp
    inv XD7 D2B D2C VDD VSS $dn $dp
    inv XD8 D2C D2D VDD VSS $dn $dp
    inv XB1 P1 PH1B VDD VSS $wn $wp
    inv XB2 PH1B PH1 VDD VSS $wn $wp
    inv XB3 P2 PH2B VDD VSS $wn $wp
    inv XB4 PH2B PH2 VDD VSS $wn $wp
    ::tst::sch::finish $::tst::cells::xdir
}

# --- switched-capacitor CMFB: C1/C2 sense, C3/C4 refreshed to VCMREF-VBREF ------
# C3/C4 read the output CM from the midpoint CMS of two equal resistors (RSP, RSN)
# rather than from TXP/TXN: a switch whose conductance depends on its voltage,
# driven by the 1 Gb/s swing, rectifies it (measured +37 mV CM offset at ss -40 C).
proc ::tst::cells::cmfb {} {
    ::tst::sch::begin tst_cmfb {{VDD inout} {VSS inout} {TXP in} {TXN in} {VB out} {VCMREF in} {VBREF in} {PH1 in} {PH1B in} {PH2 in} {PH2B in}}
    set c1 [S cm.c1]; set c3 [S cm.c3]
    ::tst::sch::mim C1 TXP VB $c1
    ::tst::sch::mim C2 TXN VB $c1
    ::tst::sch::mim C3 T3 B3 $c3
    ::tst::sch::mim C4 T4 B4 $c3
    ::tst::sch::rhp RSP TXP CMS VSS res_high_po_0p35 [S cm.rs_l]
    ::tst::sch::rhp RSN TXN CMS VSS res_high_po_0p35 [S cm.rs_l]
    tg XT1 T3 VCMREF PH1 PH1B VDD VSS
    tg XT2 B3 VBREF PH1 PH1B VDD VSS
    tg XT3 T3 CMS PH2 PH2B VDD VSS
    tg XT4 B3 VB PH2 PH2B VDD VSS _vb
    tg XT5 T4 VCMREF PH1 PH1B VDD VSS
    tg XT6 B4 VBREF PH1 PH1B VDD VSS
    tg XT7 T4 CMS PH2 PH2B VDD VSS
    tg XT8 B4 VB PH2 PH2B VDD VSS _vb
    ::tst::sch::finish $::tst::cells::xdir
}

# --- pre-driver: D -> DL (true), DLB (complement); the TG matches one inverter delay
proc ::tst::cells::predrv {} {
    ::tst::sch::begin tst_predrv {{VDD inout} {VSS inout} {D in} {DL out} {DLB out}}
    inv XI1 D N1 VDD VSS [S pd.wn1] [S pd.wp1]
    inv XI2 N1 N2 VDD VSS [S pd.wn2] [S pd.wp2]
    inv XI3 N2 DLB VDD VSS [S pd.wn3] [S pd.wp3]
    ::tst::sch::nfet XTN D VDD M1 VSS [S pd.tgn] 0.15
    ::tst::sch::pfet XTP D VSS M1 VDD [S pd.tgp] 0.15
    inv XI4 M1 M2 VDD VSS [S pd.wn2] [S pd.wp2]
    inv XI5 M2 DL VDD VSS [S pd.wn3] [S pd.wp3]
    ::tst::sch::finish $::tst::cells::xdir
}

# --- lane: edge dummy, N slices, edge dummy, termination, CMFB, pre-driver --------
proc ::tst::cells::lane {n} {
    set name tst_lane_s$n
    ::tst::sch::begin $name {{VDD inout} {VSS inout} {D in} {PH1 in} {PH1B in} {PH2 in} {PH2B in} {VPON in} {VBREF in} {VCMREF in} {TXP inout} {TXN inout}}
    ::tst::sch::sub XPD tst_predrv {VDD VDD VSS VSS D D DL DL DLB DLB}
    ::tst::sch::sub XDL tst_slice_dummy {VDD VDD VSS VSS}
    for {set i 0} {$i < $n} {incr i} {
        ::tst::sch::sub XS$i tst_slice {VDD VDD VSS VSS DL DL DLB DLB VPON VPON VB VB TXP TXP TXN TXN CT CT}
    }
    ::tst::sch::sub XDR tst_slice_dummy {VDD VDD VSS VSS}
    ::tst::sch::sub XT tst_term {VSS VSS TXP TXP TXN TXN CT CT}
    ::tst::sch::sub XCM tst_cmfb {VDD VDD VSS VSS TXP TXP TXN TXN VB VB VCMREF VCMREF VBREF VBREF PH1 PH1 PH1B PH1B PH2 PH2 PH2B PH2B}
    ::tst::sch::finish $::tst::cells::xdir
}

# --- top: tst_tx_s<N>_l<L>; ports in the order of ::tst::ports::top (compiler/lib/ports.tcl) ----
proc ::tst::cells::top {n l} {
    set name tst_tx_s${n}_l$l
    ::tst::sch::begin $name [::tst::ports::dirs $l]
    ::tst::sch::sub XG tst_bgr {VDD VDD VSS VSS VX VX}
    ::tst::sch::sub XB tst_bias {VDD VDD VSS VSS VX VX VPON VPON VBREF VBREF}
    ::tst::sch::sub XR tst_vcmref {VDD VDD VSS VSS VCMREF VCMREF}
    ::tst::sch::sub XNO tst_nonov {VDD VDD VSS VSS CK CKCM PH1 PH1 PH1B PH1B PH2 PH2 PH2B PH2B}
    for {set i 0} {$i < $l} {incr i} {
        ::tst::sch::sub XL$i tst_lane_s$n [list VDD VDD VSS VSS D D$i PH1 PH1 PH1B PH1B PH2 PH2 PH2B PH2B \
            VPON VPON VBREF VBREF VCMREF VCMREF TXP TXP$i TXN TXN$i]
    }
    ::tst::sch::finish $::tst::cells::xdir
}

proc ::tst::cells::leaf_names {} {
    return {tst_slice tst_slice_dummy tst_bgr tst_bias tst_vcmref tst_term tst_nonov tst_cmfb tst_predrv}
}

# Generate leaf cells plus the lane/top for each "N L" pair given (default 4 1).
proc ::tst::cells::generate_all {args} {
    if {[llength $args] == 0} { set args {4 1} }
    file mkdir $::tst::cells::xdir
    slice 0; slice 1; bgr; bias; vcmref; term; nonov; cmfb; predrv
    foreach {n l} $args {
        lane $n
        top $n $l
    }
}
