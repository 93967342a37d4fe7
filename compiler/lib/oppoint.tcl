# Operating point of the SCS driver, recomputed from first principles, and
# unit-slice sizing for sky130_fd_pr at 1.8 V from the kit characterisation.
source [file join [file dirname [info script]] characterise.tcl]
namespace eval ::tst::op {
    # Instances the compiler builds (tst.tcl check-args); the shared bias and VDD/2 reference
    # are sized for the largest of them.
    variable limits {slices {2 16} lanes {1 4}}
    # The reference paper's figures (0.5 um); printed for comparison only.
    variable paper {
        vdd 1.8 vswing 0.35 rload 50 itot 7e-3 iref 1e-4
        ctop 2e-12 cbot 4e-12 vgate_swing 0.6 voff 1.5
        cm_loop_gain_db 34.11 cm_ugf_hz 110e6 cm_pm_deg 52.7 cm_settle_s 0.8e-6
        cmfb_clk_hz 10e6 c3 1.5e-12 c1 75e-15
    }
    # Design choices for 130 nm; each one-line reason sits in the sizing report.
    variable choice {
        slices_ref 4
        vds_tail_min 0.25
        lp 0.25  ln 0.25
        nf_src 35  nf_rep 8  nf_rep2 2
        vsg_on_tt 1.20
        vsg_off_max 0.60
        ctop_over_cg 2.5
        wn_tail_finger 2.0
        res_unit_target 600
        res_fixed_w 1.41
        data_rate 1e9
        transition_density 0.5
        cm_c1_side 8
        cm_settle_budget 0.4
        cm_clk_hz 10e6
        vcm_cc_side 30
        vcm_tau_per_phase 0.2
        ota_unit {win 8 nfin 2 lin 0.5 wld 4 lld 0.5 wt 4 lt 1 wb 2 lb 1 rb_l 50}
        vpon_recover_budget 0.25
        bgr {q pnp_05v5_W3p40L3p40 n 8 iq 10e-6 ru_l 20 r2_n 10 rd2_n 20 rd1_n 2
             mp_w 4 mp_l 1 mp_m 4 in_w 20 in_l 5 in_m 4 ld_w 8 ld_l 3 ld_m 2 tl_w 4 tl_l 2 rbi_l 50 cc 16 rz_l 20
             su_pw 0.42 su_pl 20 su_dw 2 su_dl 1 su_gw 1 su_gl 1}
        r_src 0.60
        r_unit_ref 16.2  r_unit_term 22.4
        vod_dyn_allow 0.0229
    }
    # bgr (tst_bgr, the reference of VX): Q1 one pnp_05v5_W3p40L3p40 (the kit's larger fixed PNP),
    #   Q2 n = 8 of them (a 3x3 array around Q1); R2 r2_n units of res_high_po_1p41 (ru_l), R1 set
    #   for zero TC (bgr_size), ~iq per branch; the divider rd2_n units under rd1_n trimmed ones
    #   (~12 uA). OTA: input pair 4 x 20/5 (400 um2 each: its offset, x(1+R2/R1) at VBG), loads
    #   2 x 8/3 (the loads' offset was 0.78 % of VX at 8/2; 8/4 halves it but starts in 0.66 us),
    #   a ~20 uA tail, CC 16 x 16 um Miller with RZ (one 1p41 unit) in series: without RZ the loop
    #   rang at 8/3 loads; CC 10 x 10 started in 0.51 us, 16 x 16 in 0.39 us, 24 x 24 rang again.
    #   Scratch runs of 2026-12-21, docs/bgr.md.
    # nf_rep: the replica MR (into Rref) has 8 of the slice's fingers: its mismatch was 75 % of the
    #   swing's variance with 2 (issue #26, bench/mc_groups.tcl); 4x the area halves it.
    # nf_rep2: MR2 (into the tail replica MTR) keeps 2, so VBREF and the tail are unchanged.
    # r_src: the slice's metal from the VDD rail to the current-source PMOS source strips (the
    #   replica's source sits on the bias cell's rail), measured on the R-C view of tst_tx_s4_l1
    #   (tt 27 C, static, 1.75 mA): the metal side of the 35 source contacts 1.04 mV below VDD
    #   (docs/swing_loss.md); tests/test_swing_hand.tcl holds the static swing it predicts to the
    #   extraction.
    # r_unit_ref, r_unit_term: the wiring each unit of Rref (4 strings of 18 joined head to head,
    #   11.6 ohm per link) and of the termination (12 units per half between the port and CT bars)
    #   adds on the R-C view of tst_tx_s4_l1 (tt 27 C, static): Rref 2701.5 -> 2774.3 ohm (+72.8),
    #   the half 49.88 -> 51.75 ohm (+1.87); they do not cancel: x1.0101 (docs/swing_loss.md).
    # vod_dyn_allow: the bit-centre swing of the transient bench below the static level (the
    #   on-gate lands above VPON after a turn-on and relaxes over about two bits), on the smaller
    #   data state. Measured at tt 27 C 1.8 V (docs/swing_loss.md, 2026-12-21): schematic 351.4 mV
    #   against 355.3 static (-1.10 %), R-C view 345.9 against 356.8 (-3.05 %: its high bits sit
    #   6.7 mV under its low bits, the schematic's 0.1 mV). The R-C view also carries r_src and
    #   the resistors' wiring (x0.9942 x1.0101), the schematic does not; the allowance puts the
    #   two views' bit-centre swings symmetric about the target:
    #   1 - ((1 - 0.0305) + (1 - 0.0110) / 1.0043) / 2 = 0.0229.
}

proc ::tst::op::p {k} { variable paper; dict get $paper $k }
proc ::tst::op::limit {what} { variable limits; dict get $limits $what }
proc ::tst::op::max_slices_total {} { expr {[lindex [limit slices] 1] * [lindex [limit lanes] 1]} }
proc ::tst::op::c {k} { variable choice; dict get $choice $k }

# Paper relations: I = Vswing/R, Vgate = VDD*Ct/(Ct+Cb), mirror ratio, power.
proc ::tst::op::paper_relations {} {
    set i [expr {[p vswing] / [p rload]}]
    set vg [expr {[p vdd] * [p ctop] / ([p ctop] + [p cbot])}]
    return [dict create i_lane $i vgate_swing $vg mirror_ratio [expr {$i / [p iref]}] \
        p_core [expr {$i * [p vdd]}]]
}

# MIM capacitance of a square W=L=s um plate (kit: ~2 fF/um^2 area + ~0.19 fF/um... use area+perimeter fit).
proc ::tst::op::mim_c {w l} { expr {2.0e-15*$w*$l + 0.19e-15*2*($w+$l)} }

# Smallest square MIM side (um, 0.01 grid, 2..30) giving at least c farads.
proc ::tst::op::mim_side {c} {
    for {set s 2.0} {$s <= 30.0} {set s [expr {$s + 0.05}]} {
        if {[mim_c $s $s] >= $c} { return [format %.2f $s] }
    }
    error "capacitor of [expr {$c*1e12}] pF exceeds one 30x30 um MIM plate"
}

# Full sizing; tab is the characterisation dict. Returns {sizing report}.
proc ::tst::op::size {tab} {
    set vdd [p vdd]
    set rel [paper_relations]
    set i_lane [dict get $rel i_lane]
    set islice [expr {$i_lane / [c slices_ref]}]
    set vod [p vswing]
    set vcm [expr {$vdd/2.0}]
    set vhigh [expr {$vcm + $vod/2.0}]
    set vlow  [expr {$vcm - $vod/2.0}]
    set r {}
    # resistor unit: R(L) = a + b*L from two lengths, per corner/temp at 27 C tt
    set rr [::tst::char::row $tab tt 27 r]
    set b [expr {([dict get $rr r3] - [dict get $rr r1]) / 2.0}]
    set a [expr {[dict get $rr r1] - $b}]
    set m_term [expr {int(round([c res_unit_target] / [p rload]))}]
    set r_unit [expr {$m_term * [p rload]}]
    set lu [format %.2f [expr {($r_unit - $a) / $b}]]
    set r_unit_act [expr {$a + $b*$lu}]
    # replica currents: MR2 carries the paper's reference current into the tail replica, MR
    # nf_rep/nf_rep2 times it (same finger, same gate); each current ratio slice/replica as finger ratio
    set nf_src [c nf_src]
    set nf_rep [c nf_rep]
    set nf_rep2 [c nf_rep2]
    set irep2 [p iref]
    set irep [expr {$irep2 * double($nf_rep) / $nf_rep2}]
    set k [expr {$islice / $irep}]
    foreach {nf i} [list $nf_rep $irep $nf_rep2 $irep2] {
        set kk [expr {$islice / $i}]
        if {abs($kk - double($nf_src)/$nf) > 1e-6} { error "finger ratio $nf_src/$nf does not give k=$kk" }
    }
    # reference Rref: p_ref parallel strings of s_ref units, each string carrying irep2 (the current
    # of the one string of before, so the same series count puts VX ~ Vhigh across it: replica drain
    # = on-side drain); the array's area grows with MR's, its mismatch falls as MR's does
    if {$nf_rep % $nf_rep2} { error "nf_rep $nf_rep is not a multiple of nf_rep2 $nf_rep2: no whole number of Rref strings" }
    set p_ref [expr {$nf_rep / $nf_rep2}]
    set s_ref [expr {int(round($vhigh / ($irep / $p_ref * $r_unit_act)))}]
    # PMOS source width from Id/um at the chosen on Vsg, tt 27 C
    set idp [::tst::char::id_at $tab tt 27 p [expr {$vdd - [c vsg_on_tt]}]]
    set w_src [expr {$islice / $idp}]
    set wf_src [format %.2f [expr {$w_src / $nf_src}]]
    set w_src [expr {$wf_src * $nf_src}]
    # on-gate level needed at every corner/temp (VDD nominal): replica drives it there
    set von [dict create]
    foreach cr $::tst::char::corners {
        foreach t $::tst::char::temps {
            dict set von $cr,$t [::tst::char::vg_for $tab $cr $t p [expr {$islice / $w_src}]]
        }
    }
    # gate capacitance and divider
    set cgd [dict get [::tst::char::row $tab tt 27 c] cg_per_um2]
    set cg [expr {$cgd * $w_src * [c lp]}]
    set ct_min [expr {[c ctop_over_cg] * $cg}]
    set side [mim_side $ct_min]
    set ct [mim_c $side $side]
    set cb $ct
    set dv [expr {$vdd * $ct / ($ct + $cb + $cg)}]
    set dv_nocg [expr {$vdd * $ct / ($ct + $cb)}]
    set von_tt [dict get $von tt,27]
    set voff [expr {$von_tt + $dv}]
    # tail NMOS: same finger ratio, width from Id/um at Vgs where Vds = Vlow
    set wn_f [c wn_tail_finger]
    set w_tail [expr {$wn_f * $nf_src}]
    set vgs_tail [::tst::char::vg_for $tab tt 27 n [expr {$islice / $w_tail}]]
    set vbref_tt $vgs_tail
    # divider charge per transition -> supply current of the divider (both sides)
    set ceff [expr {$ct * ($cb + $cg) / ($ct + $cb + $cg)}]
    set f_tog [expr {[c data_rate] * [c transition_density]}]
    set i_div_slice [expr {2 * $ceff * $vdd * $f_tog / 2.0}]
    set sz [dict create \
        vdd $vdd vod_target $vod vcm_target $vcm i_lane $i_lane i_slice $islice irep $irep irep2 $irep2 k $k \
        slices_ref [c slices_ref] \
        res.model res_high_po_1p41 res.w [c res_fixed_w] res.l $lu res.r_unit $r_unit_act \
        res.term_par $m_term res.ref_ser $s_ref res.ref_par $p_ref \
        psrc.l [c lp] psrc.wf $wf_src psrc.nf $nf_src psrc.w $w_src prep.nf $nf_rep prep.w [expr {$wf_src*$nf_rep}] \
        prep2.nf $nf_rep2 prep2.w [expr {$wf_src*$nf_rep2}] \
        tail.l [c ln] tail.wf $wn_f tail.nf $nf_src tail.w $w_tail trep.nf $nf_rep2 trep.w [expr {$wn_f*$nf_rep2}] \
        ctop.side $side cbot.side $side \
        est.cg $cg est.ct $ct est.dv $dv est.von_tt $von_tt est.voff_tt $voff est.vgs_tail_tt $vgs_tail \
        est.i_div_slice $i_div_slice \
    ]
    set sz [dict merge $sz [cmfb $tab $sz] [bias_ota $tab $sz] [bgr_size $tab]]
    set sz [dict merge $sz [swing_trim $tab $sz]]
    set rep [report $rel $sz $von $dv_nocg]
    return [list $sz $rep $von]
}

# Human-readable report: our recomputed figures beside the paper's.
proc ::tst::op::report {rel sz von dv_nocg} {
    set L [list]
    lappend L "Operating point (recomputed)                      ours        paper (0.5 um)"
    lappend L [format "  lane current I = Vswing/R          %10.3f mA %10.3f mA" [expr {[dict get $rel i_lane]*1e3}] [expr {[p itot]*1e3}]]
    lappend L [format "  swing into 50 ohm                  %10.1f mV %10.1f mV" [expr {[dict get $sz i_lane]*[p rload]*1e3}] [expr {[p vswing]*1e3}]]
    lappend L [format "  Vgate = VDD*Ct/(Ct+Cb), paper caps %10.3f V  %10.3f V" [dict get $rel vgate_swing] [p vgate_swing]]
    lappend L [format "  gate step with our caps, no Cg     %10.3f V" $dv_nocg]
    lappend L [format "  gate step with Cg=%5.3f pF         %10.3f V" [expr {[dict get $sz est.cg]*1e12}] [dict get $sz est.dv]]
    lappend L [format "  on level (tt 27C) / off level      %6.3f / %5.3f V  %10.3f V off" [dict get $sz est.von_tt] [dict get $sz est.voff_tt] [p voff]]
    lappend L [format "  reference mirror ratio per lane    %10.1f     %10.1f" [expr {[dict get $sz i_lane]/[dict get $sz irep]}] [dict get $rel mirror_ratio]]
    lappend L [format "  replica MR %d fingers, %.0f uA into Rref (%d x %d units of %.0f ohm, %.0f ohm); MR2 %d fingers, %.0f uA into the tail replica" \
        [dict get $sz prep.nf] [expr {[dict get $sz irep]*1e6}] [dict get $sz res.ref_ser] [dict get $sz res.ref_par] [dict get $sz res.r_unit] \
        [expr {[dict get $sz res.r_unit]*[dict get $sz res.ref_ser]/[dict get $sz res.ref_par]}] [dict get $sz prep2.nf] [expr {[dict get $sz irep2]*1e6}]]
    lappend L [format "  core power (I*VDD)                 %10.2f mW %10.2f mW" [expr {[dict get $sz i_lane]*[dict get $sz vdd]*1e3}] [expr {[dict get $rel p_core]*1e3}]]
    lappend L [format "  divider supply current per slice   %10.3f mA (both sides, PRBS density 0.5)" [expr {[dict get $sz est.i_div_slice]*1e3}]]
    lappend L [format "  SC-CMFB C1/C3 sides %.2f/%.2f um (paper 75 fF/1.5 pF): tail gate Cp %.3f pF, error left per 100 ns %.3f, %.1f periods to the settling band" \
        [dict get $sz cm.c1] [dict get $sz cm.c3] [expr {[dict get $sz est.cm_cp]*1e12}] [dict get $sz est.cm_r] [dict get $sz est.cm_periods]]
    lappend L [format "  VDD/2 reference: 2 x res_high_po_1p41 L=%.2f um, tau %.1f ns after each PH1 kick of %d lanes, %.0f uA" \
        [dict get $sz bias.rcm_l] [expr {[dict get $sz est.vcm_tau]*1e9}] [lindex [limit lanes] 1] [expr {[dict get $sz est.vcm_idd]*1e6}]]
    lappend L [format "  CM sense divider: 2 x res_high_po_0p35 L=%.1f um (%.1f kohm each, %.2f %% of the 100 ohm load)" \
        [dict get $sz cm.rs_l] [expr {[dict get $sz est.cm_rs]/1e3}] [expr {100.0*100.0/(2.0*[dict get $sz est.cm_rs])}]]
    lappend L [format "  bias OTA: %d unit OTAs (tail %.0f uA, ref %.1f uA); %d slices: start-up kick %.1f pC, keepers %.0f uA, kick absorbed in %.0f ns" \
        [dict get $sz ota.k] [expr {[dict get $sz est.ota_itail]*1e6}] [expr {[dict get $sz est.ota_iref]*1e6}] [max_slices_total] \
        [expr {[dict get $sz est.vpon_q]*1e12}] [expr {[max_slices_total]*[dict get $sz est.ikeep_max]*1e6}] [expr {[dict get $sz est.vpon_trec]*1e9}]]
    lappend L [format "  bandgap (tst_bgr): R2/R1 %.3f for zero TC (R1 %.2f um), %.1f uA per branch, VBG %.4f V, %.0f uA in all" \
        [dict get $sz est.bgr_ratio] [dict get $sz bgr.r1_l] [expr {[dict get $sz est.bgr_iq]*1e6}] [dict get $sz est.bgr_vbg] [expr {[dict get $sz est.bgr_idd]*1e6}]]
    lappend L [format "  swing by hand (tt 27C): VX = %.4f V (divider %d x %.2f um over %d x %.2f um), gm/Id %.2f /V, gds/Id %.3f /V" \
        [dict get $sz est.vx] [dict get $sz bgr.rd1_n] [dict get $sz bgr.rd1_l] [dict get $sz bgr.rd2_n] [dict get $sz bgr.ru_l] \
        [dict get $sz est.gmid_src] [dict get $sz est.gdsid_src]]
    lappend L [format "    CM sense load x%.4f, slice source path (%.2f ohm) x%.4f, resistor wiring (%.1f / %.1f ohm per unit) x%.4f: static %.1f mV, bit centres %.1f mV (allowance %.2f %%); %.0f mV/V of VDD" \
        [dict get $sz est.f_cms] [c r_src] [dict get $sz est.f_src] [c r_unit_term] [c r_unit_ref] [dict get $sz est.f_res] [expr {[dict get $sz est.vod_static_tt]*1e3}] \
        [expr {[dict get $sz est.vod_tt]*1e3}] [expr {[c vod_dyn_allow]*100}] [expr {[dict get $sz est.vod_vdd_sens]*1e3}]]
    lappend L "  CMFB (paper, comparison only): loop gain [p cm_loop_gain_db] dB, UGF [expr {[p cm_ugf_hz]/1e6}] MHz, PM [p cm_pm_deg] deg, settling [format %.2f [expr {[p cm_settle_s]*1e6}]] us"
    lappend L "On-gate level the replica must produce (V, VDD=1.8):"
    foreach cr $::tst::char::corners {
        set row "  $cr"
        foreach t $::tst::char::temps { append row [format "  %4d C: %.3f" $t [dict get $von $cr,$t]] }
        lappend L $row
    }
    return [join $L \n]
}

# Headroom for N slices: on-side PMOS needs Vsd > Vsg-|Vt| (approx. Vov), tail needs Vds > vds_tail_min.
proc ::tst::op::headroom {sz von_tt vt} {
    set vdd [dict get $sz vdd]
    set rows [list]
    set nmax 0
    for {set n 2} {$n <= 16} {incr n} {
        set vod [expr {$n * [dict get $sz i_slice] * 50.0}]
        set vhi [expr {$vdd/2 + $vod/2}]
        set vlo [expr {$vdd/2 - $vod/2}]
        set vsd [expr {$vdd - $vhi}]
        set vov [expr {$vdd - $von_tt - $vt}]
        set ok [expr {$vsd > $vov && $vlo > [c vds_tail_min]}]
        if {$ok} { set nmax $n }
        lappend rows [list $n $vod $vhi $vlo $vsd $vov $ok]
    }
    return [list $nmax $rows]
}

# SC-CMFB capacitors and the VDD/2 reference from the start-up requirement (spec row
# cm_settle and its tolerance). In PH2 each refresh cap C3 shares charge with its sense cap
# C1 while the continuous-time loop holds VB; half the tail-gate capacitance Cp loads each
# side, so one 10 MHz period leaves r = (C1 + Cp/2)/(C1 + Cp/2 + C3) of the error, and a
# start-up error of VDD/2 falls to tol in n periods when r^n <= tol/(VDD/2). n is the
# budget fraction of the limit (the first period is spent in PH1 before any refresh).
# In PH1 C3 and C4 of every lane dump their charge into the shared VCMREF: the divider must
# recover within a phase for the largest array, tau = (R/2)(Ccc + 2 Lmax C3) <= vcm_tau_per_phase * T/2
# (sized for one lane, the four-lane array's VCMREF kept 15 % of the CM error: 2 x 4 C3 switched
# at 10 MHz is 21 kohm against the divider's 3.6 kohm). VCMREF's mismatch is the output CM's
# offset one to one, so the divider uses the wide res_high_po_1p41 of the termination
# (R(L) = a + b L as characterised): at the ~3.1 kohm this needs, a 200-run tt_mm Monte Carlo of
# the divider alone gave sigma(VCMREF) = 3.7 mV, against 18.2 mV for res_high_po_0p35 of the same
# resistance (L = 2.5 um) and 10.6 mV for the one-lane 0p35 divider (L = 6 um).
proc ::tst::op::cmfb {tab sz} {
    if {![namespace exists ::tst::spec]} { source [file join $::tst::ng::root spec spec.tcl] }
    set vdd [dict get $sz vdd]
    set tlim [dict get [::tst::spec::row cm_settle] max]
    set tol [::tst::spec::settle_tol]
    set tclk [expr {1.0 / [c cm_clk_hz]}]
    set n [expr {int(floor([c cm_settle_budget] * $tlim / $tclk))}]
    set r [expr {pow($tol / ($vdd / 2.0), 1.0 / $n)}]
    # tail-gate capacitance of the reference lane, in saturation (2/3 of W L Cox)
    set cox [dict get [::tst::char::row $tab tt 27 c] cg_per_um2]
    set cp [expr {2.0/3.0 * $cox * [dict get $sz tail.w] * [dict get $sz tail.l] * [c slices_ref]}]
    set s1 [c cm_c1_side]
    set c1 [mim_c $s1 $s1]
    set s3 [mim_side [expr {($c1 + $cp/2.0) * (1.0/$r - 1.0)}]]
    set c3 [mim_c $s3 $s3]
    set r_act [expr {($c1 + $cp/2.0) / ($c1 + $cp/2.0 + $c3)}]
    # res_high_po_0p35 R per um (L = 20 um characterisation), for the CM sense divider
    set r_per_um [expr {[dict get [::tst::char::row $tab tt 27 r] rx20] / 20.0}]
    # VDD/2 divider: two res_high_po_1p41, R(L) = a + b L from the L = 1 / 3 um characterisation
    set rr [::tst::char::row $tab tt 27 r]
    set b [expr {([dict get $rr r3] - [dict get $rr r1]) / 2.0}]
    set a [expr {[dict get $rr r1] - $b}]
    set ccc [mim_c [c vcm_cc_side] [c vcm_cc_side]]
    set tau_max [expr {[c vcm_tau_per_phase] * $tclk / 2.0}]
    set cload [expr {$ccc + 2.0 * [lindex [limit lanes] 1] * $c3}]
    set l [expr {floor((2.0 * $tau_max / $cload - $a) / $b * 20.0) / 20.0}]
    set rcm [expr {$a + $b * $l}]
    set tau [expr {$rcm / 2.0 * $cload}]
    # CM sense divider TXP-CMS-TXN: C3 + C4 charge through R/2 within a phase as well
    set ls [expr {floor($tau_max / $c3 / $r_per_um * 2.0) / 2.0}]
    return [dict create cm.c1 $s1 cm.c3 $s3 bias.rcm_l $l bias.rcm_model res_high_po_1p41 bias.ccm [c vcm_cc_side] cm.rs_l $ls \
        est.cm_rs [expr {$ls * $r_per_um}] \
        est.cm_cp $cp est.cm_r $r_act est.cm_periods [expr {log($tol/($vdd/2.0))/log($r_act)}] \
        est.vcm_tau $tau est.vcm_idd [expr {$vdd / (2.0 * $rcm)}]]
}

# Bias OTA (5T, drives VPON, which every slice of the array shares). Two currents reach VPON
# through the slices' reset switches, and the OTA sinks them with at most its tail current:
# * the start-up kick: with the data static the keeper holds each off gate at VDD instead of
#   Voff, so the first turn-on of each slice dumps (VDD - Voff)(Ct + Cb + Cg) into VPON;
# * while switching, the keeper's current into each off gate (half of the time on each side,
#   so I_keep per slice at Vsd = VDD - Voff) returns through the switch at the next turn-on.
# (Schematic s4_l4, tt 27 C, VPON an ideal 0.6 V source: 9.5 pC in the first 100 ns and
# 15.3 uA steady for 16 slices; hand: 9.1 pC and 16 x 0.92 uA.) The unit OTA (ota_unit, 37 uA
# tail) took ~0.45 us to absorb the 16-slice kick, and the array's CM settled late with it. The
# OTA is K unit OTAs in parallel (same current density, same operating point), K so that the
# largest array's kick is absorbed within vpon_recover_budget of the CM-settling limit on top
# of its keeper current (worst characterised corner and temperature):
#   K = ceil(Nmax ((VDD - Voff)(Ct + Cb + Cg) / t_budget + I_keep) / I_tail,unit)
# with I_tail,unit = (wt/wb)(lb/lt) I_ref, I_ref the characterised reference branch (tt 27 C).
proc ::tst::op::bias_ota {tab sz} {
    if {![namespace exists ::tst::spec]} { source [file join $::tst::ng::root spec spec.tcl] }
    set u [c ota_unit]
    set vdd [dict get $sz vdd]
    set voff [dict get $sz est.voff_tt]
    set cnode [expr {[dict get $sz est.ct] * 2.0 + [dict get $sz est.cg]}]
    set nmax [max_slices_total]
    set q [expr {($vdd - $voff) * $cnode * $nmax}]
    set ik 0
    foreach cr $::tst::char::corners { foreach t $::tst::char::temps { set ik [expr {max($ik, [::tst::char::ikeep $tab $cr $t $voff])}] } }
    set tb [expr {[c vpon_recover_budget] * [dict get [::tst::spec::row cm_settle] max]}]
    set iref [dict get [::tst::char::row $tab tt 27 ob] iref]
    set iunit [expr {[dict get $u wt] / [dict get $u wb] * [dict get $u lb] / [dict get $u lt] * $iref}]
    set k [expr {int(ceil(($q / $tb + $nmax * $ik) / $iunit - 1e-9))}]
    return [dict create ota.k $k \
        ota.win [expr {$k * [dict get $u win]}] ota.nfin [expr {$k * [dict get $u nfin]}] ota.lin [dict get $u lin] \
        ota.wld [expr {$k * [dict get $u wld]}] ota.lld [dict get $u lld] \
        ota.wt [expr {$k * [dict get $u wt]}] ota.lt [dict get $u lt] ota.wb [dict get $u wb] ota.lb [dict get $u lb] \
        bias.rb_l [dict get $u rb_l] \
        est.vpon_q $q est.ikeep_max $ik est.ota_iref $iref est.ota_itail [expr {$k * $iunit}] \
        est.vpon_trec [expr {$q / ($k * $iunit - $nmax * $ik)}]]
}

# res_high_po_1p41 R(L) = a + b L at tt 27 C (the kit's model is linear in L: head + body), from
# the characterised L = 1 and 3 um units; returns {a b}.
proc ::tst::op::r141 {tab} {
    set rr [::tst::char::row $tab tt 27 r]
    set b [expr {([dict get $rr r3] - [dict get $rr r1]) / 2.0}]
    list [expr {[dict get $rr r1] - $b}] $b
}
# The bandgap (tst_bgr, compiler/cells/cells.tcl) by hand, from the characterised PNP: VBG = Vbe1 +
# (R2/R1) dVbe, dVbe = Vbe(iq) - Vbe(iq/n) of one device (n devices at iq have its density), Vbe1 at
# the branch current I(T) = dVbe(T)/R1(T): Vbe(iq, T) + (kT/q) ln(I/iq), R1(T) following the unit
# body's characterised TC. Zero TC over the spec's temperatures: R2/R1 = -(Vbe1(Thi) - Vbe1(Tlo)) /
# (dVbe(Thi) - dVbe(Tlo)), iterated with I(T). R2 is r2_n units of ru_l; R1 (one unit) is set to that
# ratio (0.01 um grid).
proc ::tst::op::bgr_size {tab} {
    set B [c bgr]
    lassign [r141 $tab] a b
    set ru [expr {$a + $b * [dict get $B ru_l]}]
    set r2 [expr {[dict get $B r2_n] * $ru}]
    set T [::tst::spec::temps]
    set iqc [dict get $B iq]
    foreach t $T {
        set q [::tst::char::row $tab tt $t q]
        set vbe($t) [dict get $q vbe]
        set dvbe($t) [expr {[dict get $q vbe] - [dict get $q vbe_n]}]
        set rr [::tst::char::row $tab tt $t r]
        set body($t) [expr {([dict get $rr r3] - [dict get $rr r1]) / 2.0}]
        set vt($t) [expr {1.380649e-23 * ($t + 273.15) / 1.602176634e-19}]
    }
    set tl [lindex $T 0]; set th [lindex $T end]
    set ratio [expr {-($vbe($th) - $vbe($tl)) / ($dvbe($th) - $dvbe($tl))}]
    for {set i 0} {$i < 20} {incr i} {
        set r1 [expr {$r2 / $ratio}]
        foreach t [list $tl $th] {
            set it [expr {$dvbe($t) / ($r1 * $body($t) / $body(27))}]
            set v1($t) [expr {$vbe($t) + $vt($t) * log($it / $iqc)}]
        }
        set ratio [expr {-($v1($th) - $v1($tl)) / ($dvbe($th) - $dvbe($tl))}]
    }
    set l1 [format %.2f [expr {($r2 / $ratio - $a) / $b}]]
    set r1 [expr {$a + $b * $l1}]
    set iq [expr {$dvbe(27) / $r1}]
    set vbg [expr {$vbe(27) + $vt(27) * log($iq / $iqc) + $iq * $r2}]
    set sz [dict create bgr.r1_l $l1 est.bgr_ratio [expr {$r2 / $r1}] est.bgr_iq $iq est.bgr_vbg $vbg est.bgr_ru $ru]
    foreach k [dict keys $B] { if {$k ne "iq"} { dict set sz bgr.$k [dict get $B $k] } }
    return $sz
}

# Swing at tt 27 C, VDD nominal, by hand, and the VX trim that centres it on the target.
# The replica loop sets Irep = VX/Rref (Rref = ref_ser/ref_par units: ref_par strings of ref_ser)
# and each slice carries k Irep, so into the term_par-unit termination (R_unit cancels):
#   VOD = N k VX ref_par / (ref_ser term_par) * f_cms * f_src * f_res * f_vds
#   VX     = VBG Rd2 / (Rd1 + Rd2): the bandgap's divider (bgr_size), rd1_n units of bgr.rd1_l
#            over rd2_n units of bgr.ru_l; VX does not follow VDD
#   f_cms  = 1 / (1 + Rload / Rs): the CM sense resistors RSP + RSN (Rs each) across the outputs
#   f_src  = exp(-gm/Id * I_slice * r_src): the slice's source path (metal from the VDD rail to
#            the source strips; choice r_src, held against the R-C view) that the replica's source
#            does not have; gm/Id of the source PMOS at its on level (tt 27 C, characterised)
#   f_res  = (R_unit + r_unit_term) / (R_unit + r_unit_ref): the wiring of the termination's and
#            Rref's units (choices, held against the R-C view)
#   f_vds  = exp(g_ds/Id * (VX - Vhigh)): replica drain at VX, slice drain at Vhigh = VCM + VOD/2
#            (g_ds/Id from the PMOS characterised at two drain voltages); the one VDD term left:
#            Vhigh follows VDD/2
# The p+ source contacts (585 ohm per licon cut) are not in the sum: the replica is drawn as the
# slice's finger with the same shared source strip, so its source sees the same contact drop.
# The transient bench reads the swing at the bit centres, vod_dyn_allow below the static level
# (choice, measured); the trim sets bgr.rd1_l (0.01 um grid) so that the static swing is
# vod_target / (1 - vod_dyn_allow).
proc ::tst::op::swing_trim {tab sz} {
    set vdd [dict get $sz vdd]
    set n [dict get $sz slices_ref]; set k [dict get $sz k]
    # sref: Rref in units (ref_ser in series, ref_par strings in parallel)
    set sref [expr {double([dict get $sz res.ref_ser]) / [dict get $sz res.ref_par]}]; set mterm [dict get $sz res.term_par]
    set islice [dict get $sz i_slice]
    set von [dict get $sz est.von_tt]
    set ida [::tst::char::id_at $tab tt 27 p [expr {$von - 0.025}]]
    set idb [::tst::char::id_at $tab tt 27 p [expr {$von + 0.025}]]
    set gmid [expr {log($ida / $idb) / 0.05}]
    set id1 [::tst::char::id_at $tab tt 27 p $von]
    set id2 [::tst::char::id_at $tab tt 27 p $von id2]
    set gdsid [expr {log($id1 / $id2) / 0.05}]
    set rs [dict get $sz est.cm_rs]
    set f_cms [expr {1.0 / (1.0 + [p rload] / $rs)}]
    set f_src [expr {exp(-$gmid * $islice * [c r_src])}]
    set ru [dict get $sz res.r_unit]
    set f_res [expr {($ru + [c r_unit_term]) / ($ru + [c r_unit_ref])}]
    set target [expr {[dict get $sz vod_target] / (1.0 - [c vod_dyn_allow])}]
    set pars [dict create n $n k $k vdd $vdd sref $sref mterm $mterm f [expr {$f_cms * $f_src * $f_res}] gdsid $gdsid]
    set vx 1.0
    for {set i 0} {$i < 20} {incr i} { set vx [expr {$vx * $target / [vod_hand $pars $vx]}] }
    lassign [r141 $tab] a b
    set vbg [dict get $sz est.bgr_vbg]
    set rd2 [expr {[dict get $sz bgr.rd2_n] * [dict get $sz est.bgr_ru]}]
    set nd1 [dict get $sz bgr.rd1_n]
    set ld1 [format %.2f [expr {($rd2 * ($vbg / $vx - 1.0) / $nd1 - $a) / $b}]]
    set rd1 [expr {$nd1 * ($a + $b * $ld1)}]
    set vx [expr {$vbg * $rd2 / ($rd1 + $rd2)}]
    set vod [vod_hand $pars $vx]
    # VDD sensitivity (V/V) over the spec's supply range, VX fixed
    set p1 $pars; dict set p1 vdd [expr {0.95 * $vdd}]
    set p2 $pars; dict set p2 vdd [expr {1.05 * $vdd}]
    set sens [expr {([vod_hand $p2 $vx] - [vod_hand $p1 $vx]) / (0.1 * $vdd)}]
    # the bandgap's supply current: both R2 branches, the divider, the OTA's reference and tail
    # (equal devices) through RBI (res_high_po_0p35, R(L) from L = 10 / 20 um) at a ~0.75 V diode
    set rr [::tst::char::row $tab tt 27 r]
    set b35 [expr {([dict get $rr rx20] - [dict get $rr rx10]) / 10.0}]
    set rbi [expr {[dict get $rr rx10] + $b35 * ([dict get $sz bgr.rbi_l] - 10.0)}]
    set idd [expr {2.0 * [dict get $sz est.bgr_iq] + $vbg / ($rd1 + $rd2) + 2.0 * ($vdd - 0.75) / $rbi}]
    return [dict create bgr.rd1_l $ld1 est.vx $vx est.irep_x [expr {$vx / ($sref * [dict get $sz res.r_unit])}] \
        est.vod_static_tt $vod est.vod_tt [expr {$vod * (1.0 - [c vod_dyn_allow])}] \
        est.gmid_src $gmid est.gdsid_src $gdsid est.f_cms $f_cms est.f_src $f_src est.f_res $f_res \
        est.vod_vdd_sens $sens est.bgr_idd $idd]
}

# Static swing of the hand model above for a given VX (pars from swing_trim).
proc ::tst::op::vod_hand {pars vx} {
    dict with pars {}
    set vod [expr {$n * $k * $vx / ($sref * $mterm) * $f}]
    set vhigh [expr {$vdd / 2.0 + $vod / 2.0}]
    return [expr {$vod * exp($gdsid * ($vx - $vhigh))}]
}
