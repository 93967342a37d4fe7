# THE specification table. Every checker, datasheet and CACE file reads it;
# nothing retypes a limit. Reasons for each limit: docs/milestone1.md.
# Fields: id name brief (the brief's / paper's figure, text, with the standard beside where
#         one applies) min max unit scale (display multiplier) bench key (result key)
#         cond (conditions) scope (lane: judged on every lane of a multi-lane instance;
#         instance: judged once per instance) revised (empty, or the written reason the limit
#         differs from the first hand figure) info (1 = reported, not a pass mark)
#         valid (optional: a comparison ">= X" that every measured value satisfies; a value that
#         does not is the analysis' "did not happen" mark, e.g. -1 = never settled, and fails)
#         key_max (optional: the result key the max limit is judged on, where the worse case of
#         the upper side is another figure than that of the lower: the swing's 385 mV is judged
#         on the larger data state vod_max, its 315 mV on the smaller, vod; ::tst::spec::judged)
# Limits derived from another figure are computed below by their written formula.
namespace eval ::tst::spec {
    # The brief's swing: 350 mV (7 mA into 50 ohm), held to +-10 %. Reason
    # (docs/milestone1.md): the brief demands that one tile of four at half PMOS width
    # (-12.5 % of the lane current) fails the swing row; TIA/EIA-644-A's 247..454 mV band
    # cannot see that, so the swing is judged against the brief's figure and the standard is
    # printed beside it.
    variable vod_brief 0.350
    variable vod_tol 0.10
    variable vod_lo [format %.6g [expr {$vod_brief * (1.0 - $vod_tol)}]]
    variable vod_hi [format %.6g [expr {$vod_brief * (1.0 + $vod_tol)}]]
    # eye height: both swing levels at their minimum, less 20 % for ISI and CM-to-DM conversion
    variable eye_h_min [format %.6g [expr {0.8 * 2.0 * $vod_lo}]]
    # the standard's band, printed beside the brief's (TIA/EIA-644-A |VOD|)
    variable vod_std "247..454 mV"
    # (the MC rows' cond is completed at the end of this file with the conditions each is judged at)
    variable rows [subst -nobackslashes -nocommands {
        {id swing name "Differential swing |VOD| (worse data state)" brief "350 mV +-10 % (7 mA into 50 ohm); TIA/EIA-644-A $vod_std"
         min $vod_lo max $vod_hi unit mV scale 1e3 bench tran key vod key_max vod_max
         cond "50 ohm per side on-die termination, 0.5 pF pad per side, PRBS7 1 Gb/s, bit centres; the lower limit on the smaller of |VOD(1)| and |VOD(0)|, the upper on the larger"
         scope lane revised "brief's 350 mV +-10 % restored (was TIA/EIA-644-A $vod_std, which one tile at half width cannot fail)" info 0}
        {id dvod name "Swing imbalance ||VOD(1)| - |VOD(0)||" brief "TIA/EIA-644-A: 50 mV"
         min {} max 0.050 unit mV scale 1e3 bench tran key dvod
         cond "bit-centre means of the two data states, PRBS7 1 Gb/s" scope lane revised "" info 0}
        {id vocm name "Output common mode |VOCM - VDD/2|" brief "VDD/2 = 900 mV"
         min -0.050 max 0.050 unit mV scale 1e3 bench tran key vocm_err
         cond "time average over PRBS7 window after settling" scope lane revised "" info 0}
        {id eye_h name "Eye height (differential)" brief "1 Gb/s PRBS7 (paper Fig. 3)"
         min $eye_h_min max {} unit mV scale 1e3 bench tran key eye_h
         cond "PRBS7 1 Gb/s, 381-bit window (three PRBS7 periods, ::tst::bench::nbits_window), +-5 % UI centre window; limit 0.8 x 2 x swing minimum"
         scope lane revised "0.8 x 2 x the restored swing minimum (was 0.8 x 2 x 247 mV = 400 mV)" info 0}
        {id eye_w name "Eye width" brief "1 Gb/s (UI 1000 ps)"
         min 0.700e-9 max {} unit ps scale 1e12 bench tran key eye_w
         cond "UI minus peak-to-peak zero-crossing jitter" scope lane revised "" info 0}
        {id trise name "Rise time 20-80 % (worst edge)" brief "slew 600 ps (paper)"
         min {} max 0.300e-9 unit ps scale 1e12 bench tran key trise
         cond "differential, every full transition" scope lane revised "" info 0}
        {id tfall name "Fall time 20-80 % (worst edge)" brief "slew 600 ps (paper)"
         min {} max 0.300e-9 unit ps scale 1e12 bench tran key tfall
         cond "differential, every full transition" scope lane revised "" info 0}
        {id cm_pm name "CMFB loop phase margin" brief "52.7 deg (paper, 0.5 um, comparison only)"
         min 45 max {} unit deg scale 1 bench stb key pm_deg
         cond "Tian probe at the tail gates, data static, clock static in evaluation phase" scope lane revised "" info 0}
        {id cm_gain name "CMFB loop gain (low frequency)" brief "34.11 dB (paper, comparison only)"
         min {} max {} unit dB scale 1 bench stb key gain_db cond "as phase margin" scope lane revised "" info 1}
        {id cm_ugf name "CMFB loop unity-gain frequency" brief "110 MHz (paper, comparison only)"
         min {} max {} unit MHz scale 1e-6 bench stb key ugf_hz cond "as phase margin" scope lane revised "" info 1}
        {id cm_settle name "CM settling after start-up" brief "0.8 us (paper, comparison only)"
         min {} max 1.0e-6 unit us scale 1e6 bench tran key settle valid {>= 0}
         cond "the start-up bench (bench/lib/benches.tcl), power-up: VDD ramped from 0 at t=0 (every node at 0 V, ::tst::bench::tramp), 10 MHz CMFB clock, data a DC-balanced square wave in the start-up window (::tst::bench::startup_half UI high and low, whole periods per clock period: the 1-clock CM average then holds no pattern wander, which under PRBS7 was +-5 mV, half the band); CM (1-clock average) within +-10 mV of its final value, the average over the window's last clock period; a lane whose last two clock averages differ by more than that has not settled and reads -1, which is not a measurement (valid) and fails"
         scope lane revised "" info 0}
        {id idd name "Supply current per lane = array total / lanes (incl. pre-driver, divider, bias share)" brief "7 mA core (paper)"
         min {} max 12e-3 unit mA scale 1e3 bench tran key idd_lane
         cond "PRBS7 1 Gb/s, average over the pattern; one VDD pin feeds every lane, so the array total divided by the lane count, judged once per instance"
         scope instance revised "" info 0}
        {id dyncm name "Dynamic common mode (peak-to-peak)" brief "TIA/EIA-644-A: 150 mV"
         min {} max 0.150 unit mV scale 1e3 bench tran key vcm_pp
         cond "PRBS7 1 Gb/s, (TXP+TXN)/2 peak-to-peak over the pattern" scope lane revised "" info 0}
        {id area name "Lane area" brief "(paper Fig. 7 layout)"
         min {} max 0.020 unit mm2 scale 1 bench area key area_mm2
         cond "read from the instance's GDS view by Magic (bench/area.tcl; KLayout's reading agrees within a grid step, tests/test_area.tcl): lane cell box width x the larger of its height and the lane pitch" scope instance revised "" info 0}
        {id mc_cm name "CM offset under mismatch |VOCM - VDD/2| (MC, worst run)" brief "TIA/EIA-644-A delta-VOS 50 mV"
         min -0.050 max 0.050 unit mV scale 1e3 bench mc key vocm_err
         cond "fixed-seed mismatch Monte Carlo at the mismatch section of each MC condition's corner (<corner>_mm), RUNS runs in make signoff, MC_CI in make signoff-short and make test (Makefile)" scope lane revised "" info 0}
        {id mc_dcd name "Duty-cycle distortion under mismatch (MC, worst run)" brief "(not in paper)"
         min {} max 50e-12 unit ps scale 1e12 bench mc key dcd
         cond "single-UI pulses of PRBS7, fixed-seed mismatch MC" scope lane revised "" info 0}
        {id mc_swing name "Swing under mismatch (MC, worst run, worse data state)" brief "350 mV +-10 %; TIA/EIA-644-A $vod_std"
         min $vod_lo max $vod_hi unit mV scale 1e3 bench mc key vod key_max vod_max
         cond "fixed-seed mismatch MC; the lower limit on the smaller data state, the upper on the larger" scope lane revised "as swing" info 0}
        {id farend name "Swing with far-end 100 ohm receiver (information)" brief "LVDS practice"
         min {} max {} unit mV scale 1e3 bench farend key vod_far
         cond "100 ohm receiver across the pads (lossless line: same settled levels)" scope lane revised "" info 1}
    }]
}

proc ::tst::spec::rows {} { variable rows; return $rows }
# Is v a measurement of the row (1), or the analysis' "did not happen" mark (0)? A finite
# number that satisfies the row's `valid` comparison (if it has one).
proc ::tst::spec::measured {row v} {
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} { return 0 }
    if {![dict exists $row valid]} { return 1 }
    lassign [dict get $row valid] op x
    if {$op ne ">="} { error "row [dict get $row id]: valid '[dict get $row valid]' (only >= X)" }
    expr {$v >= $x}
}
# The figures a row is judged on: {key min max} for each, the min limit on `key`, the max limit
# on `key_max` where the row has one (else on `key` too). Limits left empty are not judged there.
proc ::tst::spec::judged {row} {
    set k [dict get $row key]
    if {[dict exists $row key_max] && [dict get $row key_max] ne $k} {
        return [list [list $k [dict get $row min] {}] [list [dict get $row key_max] {} [dict get $row max]]]
    }
    return [list [list $k [dict get $row min] [dict get $row max]]]
}
# The results a bench's pass-mark rows are judged on for an instance of l lanes, as CACE names them
# (cace/gen.tcl writes them, bench/cace_run.tcl expects each once): {name row key lo hi}, name
# <key>_<lane> for rows of lane scope and <key> for rows of instance scope, one per figure of
# ::tst::spec::judged.
proc ::tst::spec::results {bench l} {
    set out {}
    foreach row [rows] {
        if {[dict get $row bench] ne $bench || [dict get $row info]} continue
        foreach p [judged $row] {
            lassign $p k lo hi
            if {[dict get $row scope] eq "instance"} { lappend out [list $k $row $k $lo $hi]; continue }
            for {set i 0} {$i < $l} {incr i} { lappend out [list ${k}_$i $row $k $lo $hi] }
        }
    }
    return $out
}
proc ::tst::spec::row {id} {
    foreach r [rows] { if {[dict get $r id] eq $id} { return $r } }
    error "no spec row '$id'"
}
# Agreement of the split transient bench (the start-up bench, then the PRBS7 bench from its state;
# bench/lib/benches.tcl) with the single bench that runs start-up, warm-up and window in one
# transient, figure by figure, every lane (tests/test_bench_split.tcl): the largest |split -
# single|, absolute in the figure's unit (V, s) or relative (rel). Swing levels, imbalance and CM
# 1 mV; eye height and dynamic CM 5 mV (both the extreme of the simulator's time points: the CM
# dip that sets the dynamic CM is ~200 ps wide and sampled every 30-35 ps, and two runs whose
# steps fall differently read its bottom 2.2 mV apart, 1.87 mV in all on the R-C view of s4_l1
# at fs -40 C 1.71 V, docs/bench_split.md); edges, eye width, jitter and DCD 3 ps; supply current
# 0.5 %; CM settling one CMFB clock period (100 ns at ::tst::bench::fclk 10 MHz; the settling row
# reads the CM averaged over a clock period). Issue 'Post-layout benches at a quarter of today's cost'.
namespace eval ::tst::spec {
    variable split_tol {
        vod {abs 1e-3} vod_max {abs 1e-3} vod1 {abs 1e-3} vod0 {abs 1e-3} vod_min {abs 1e-3} dvod {abs 1e-3}
        vcm {abs 1e-3} vocm_err {abs 1e-3} vcm_pp {abs 5e-3} eye_h {abs 5e-3}
        eye_w {abs 3e-12} jitter {abs 3e-12} trise {abs 3e-12} tfall {abs 3e-12} dcd {abs 3e-12}
        idd {rel 5e-3} idd_lane {rel 5e-3} settle {abs 100e-9}
    }
    # the issue's target for the CPU of the split bench (start-up + PRBS7) against the single bench
    # of tst_tx_s4_l4 (tests/test_bench_split.tcl prints the measured ratio beside it)
    variable split_speedup_target 0.25
}
proc ::tst::spec::split_tol {} { variable split_tol; return $split_tol }
# Capacitance of every net of an R-C view against Magic's C-only extraction of the same flattened
# cell (tests/test_rcx_cap.tcl, issue 'The R-C views are passive'): within rel x the reference or
# abs, whichever is larger: the view's reduction moves capacitance between nodes of a net and
# removes none, so what remains is rounding (6 digits per element over up to ~10^4 elements)
namespace eval ::tst::spec { variable rcx_cap_tol {rel 0.02 abs 0.5e-15} }
proc ::tst::spec::rcx_cap_tol {} { variable rcx_cap_tol; return $rcx_cap_tol }

# CM settling tolerance: a fifth of the CM band (one-fifth keeps settling meaningful).
proc ::tst::spec::settle_tol {} {
    return [expr {[dict get [row vocm] max] / 5.0}]
}
# Process corners. The kit's sections (its combined library) are the MOS corners, each with the
# resistors and MIM capacitors at their nominal values, and the R/C corners hh ll hl lh (the first
# letter the resistors, the second the capacitors, high or low; MOS at tt). A MOS x R/C pair is a
# section the kit does not have: the MOS corner's fet parameters and corner includes with the R/C
# corner's res/cap parameters and rescap includes, composed under build/models/ from the kit's own
# files (::tst::ng::modellib; issue 'The resistor and capacitor process corners'). Its name is
# <mos>_<rc>. The pairs signed off are those that bind a row in the pair search (form `search`:
# every MOS corner but tt with every R/C corner at the four temperature-supply extremes;
# docs/rc_corners.md); each names the row it binds and why.
namespace eval ::tst::spec {
    variable mos_corners {tt ss ff sf fs}
    variable rc_corners {hh ll hl lh}
    variable temps {-40 27 125}
    variable vdds {1.71 1.8 1.89}
    variable pairs {
        {name sf_lh rows swing why "least swing: 330.8 mV at -40 C 1.71 V (search and long form, schematic); the R-C views' least too (294.9 mV on s4_l1, make signoff-short 2026-12-20)"}
        {name fs_hl rows eye_h why "least eye height: 645.5 mV at -40 C 1.71 V (search and long form, schematic)"}
        {name ff_ll rows {swing trise tfall cm_pm} why "greatest swing: 370.7 mV at 125 C 1.89 V, fastest edges at -40 C 1.89 V (search, schematic); low R and fast MOS at the high supply; the CMFB loop at low C (its largest phase margin, 121.5 deg at 125 C 1.71 V)"}
        {name ss_lh rows idd why "largest supply current: 12.16 mA per lane at -40 C 1.89 V (search, schematic; limit 12 mA); low R raises every current the replica sets (V/R) and high C the charge the MIM divider and the CMFB capacitors switch each cycle"}
        {name ss_ll rows {dyncm vocm} why "largest dynamic common mode: 171.5 mV at 125 C 1.71 V (search, schematic; limit 150 mV), and the highest VOCM, +10.3 mV at -40 C 1.71 V; low R and low C"}
        {name ss_hh rows {trise tfall cm_pm} why "slowest edges: 126.1 / 125.9 ps at 125 C 1.71 V (search, schematic): high R and high C with slow MOS at the low supply; the CMFB loop at high C (its least phase margin, 107.4 deg at -40 C 1.71 V)"}
        {name ff_hl rows vocm why "lowest VOCM: -11.1 mV at 125 C 1.89 V (search, schematic); high R, low C"}
    }
}
proc ::tst::spec::mos_corners {} { variable mos_corners; return $mos_corners }
proc ::tst::spec::rc_corners {} { variable rc_corners; return $rc_corners }
# A pair's resistor and capacitor against the kit (tests/test_models.tcl): the pair moves each from
# its MOS section's value by the ratio the R/C section moves it from tt, within this (relative;
# the issue's 0.1 %; the composition is exact, what remains is the simulator's rounding)
namespace eval ::tst::spec { variable model_tol 1e-3 }
proc ::tst::spec::model_tol {} { variable model_tol; return $model_tol }
proc ::tst::spec::temps {} { variable temps; return $temps }
proc ::tst::spec::vdds {} { variable vdds; return $vdds }
# the pairs signed off: {name NAME rows ROWS why TEXT}, NAME <mos>_<rc>
proc ::tst::spec::pairs {} { variable pairs; return $pairs }
proc ::tst::spec::pair_names {} { lmap p [pairs] { dict get $p name } }
# {mos rc} of a pair name <mos>_<rc> (any MOS corner with any R/C corner); an error for anything else
proc ::tst::spec::pair_parts {name} {
    if {![regexp {^([a-z]+)_([a-z]+)$} $name -> m r] || $m ni [mos_corners] || $r ni [rc_corners]} {
        error "'$name' is not a MOS x R/C pair (<mos>_<rc>: [join [mos_corners] |] with [join [rc_corners] |])"
    }
    return [list $m $r]
}
# Every corner (model section) a bench of the project runs: the kit's MOS and R/C corners, the pairs
# signed off, the pairs of the search form, the kit's mismatch sections of the MOS corners, and the
# mismatch section of every MC condition's corner (mm_section; a pair's is composed,
# compiler/lib/ngspice.tcl).
proc ::tst::spec::corners {} {
    set c [concat [mos_corners] [rc_corners] [pair_names]]
    foreach m [mos_corners] { if {$m eq "tt"} continue; foreach r [rc_corners] { lappend c ${m}_$r } }
    foreach m [mos_corners] { lappend c [mm_section $m] }
    foreach f [mc_forms] { foreach x [mc_conditions $f] { lappend c [mm_section [lindex $x 0]] } }
    return [lsort -unique $c]
}
# The mismatch section of a corner (the kit's <mos>_mm, or a pair's composed <mos>_<rc>_mm): the
# Monte Carlo runs of a condition {corner temp vdd} run at {<corner>_mm temp vdd}
proc ::tst::spec::mm_section {corner} { return ${corner}_mm }
# The condition {corner temp vdd} of an MC run at {section temp vdd}, section <corner>_mm; "" for a
# section that is not a mismatch section
proc ::tst::spec::mm_condition {section temp vdd} {
    if {![regexp {^(.+)_mm$} $section -> k]} { return "" }
    return [list $k $temp $vdd]
}
# Conditions of each form. The short form is tt 27 C 1.8 V and the extreme of each row found by
# the pair search and confirmed by the 144-point long form on the schematic (docs/rc_corners.md),
# every one at a pair: sf_lh -40 C 1.71 V (least swing), fs_hl -40 C 1.71 V (least eye height),
# ff_ll 125 C 1.89 V (greatest swing), ss_lh -40 C 1.89 V (largest supply current), ss_ll 125 C
# 1.71 V (largest dynamic CM), ss_hh 125 C 1.71 V (slowest edges), ff_hl 125 C 1.89 V (lowest
# VOCM). Until issue 'The resistor and capacitor process corners' it was tt and four MOS-only
# corners (fs and sf -40 C 1.71 V, sf -40 C 1.89 V, fs 125 C 1.89 V), each less extreme on its row
# than its pair. The ci form (R-C views in make test, where one run costs as much as the
# schematic's) keeps tt, the least swing (sf_lh -40 C 1.71 V, where the R-C views fail the swing)
# and the largest supply current (ss_lh -40 C 1.89 V, the row with the least margin on the
# schematic). The typ form (tt 27 C 1.8 V alone) is the four-lane array's R-C run in make test.
# The long form: every MOS corner (R/C nominal), every R/C corner (MOS tt) and every pair signed
# off, over every temperature and supply. The search form: every MOS corner but tt with every R/C
# corner, at the four temperature-supply extremes.
proc ::tst::spec::forms {} { return {short ci typ long search} }
proc ::tst::spec::conditions {form} {
    variable temps; variable vdds
    switch -- $form {
        short { return {{tt 27 1.8} {sf_lh -40 1.71} {fs_hl -40 1.71} {ff_ll 125 1.89} {ss_lh -40 1.89} {ss_ll 125 1.71} {ss_hh 125 1.71} {ff_hl 125 1.89}} }
        ci    { return {{tt 27 1.8} {sf_lh -40 1.71} {ss_lh -40 1.89}} }
        typ   { return {{tt 27 1.8}} }
        long {
            set c {}
            foreach k [concat [mos_corners] [rc_corners] [pair_names]] { foreach t $temps { foreach v $vdds { lappend c [list $k $t $v] } } }
            return $c
        }
        search {
            set c {}
            foreach m [mos_corners] {
                if {$m eq "tt"} continue
                foreach r [rc_corners] { foreach t [list [lindex $temps 0] [lindex $temps end]] { foreach v [list [lindex $vdds 0] [lindex $vdds end]] {
                    lappend c [list ${m}_$r $t $v] } } }
            }
            return $c
        }
        default { error "unknown form '$form' ([join [forms] { | }])" }
    }
}

# Where the mismatch MC runs and its rows are judged (issue 26): where the swing and the VOCM bind
# in the long form (spec/extremes.tcl, GENERATED by make scan), not typed. Sign-off forms: tt, the
# least and greatest swing, the worst VOCM; ci (make test): the least swing, the least margin; typ:
# tt. ex: an extremes dict instead of spec/extremes.tcl's (the tests' plants).
namespace eval ::tst::spec {
    variable extremes_file [file join [file dirname [file normalize [info script]]] extremes.tcl]
    # what each MC condition of the sign-off forms is, by the extreme it comes from
    variable mc_extremes {swing.min "least swing" swing.max "greatest swing" vocm.worst "worst VOCM"}
}
if {[file exists $::tst::spec::extremes_file]} { source $::tst::spec::extremes_file }
proc ::tst::spec::extremes {} {
    variable extremes; variable extremes_file
    if {![info exists extremes] || ![dict size $extremes]} { error "no extremes of the long form: $extremes_file is missing or empty (make scan writes it, or tclsh bench/extremes.tcl -results <the long form's results>)" }
    return $extremes
}
proc ::tst::spec::mc_forms {} { return {short ci typ long} }
# {{condition what} ..} of a form, in order, each condition once (the first of its names kept)
proc ::tst::spec::mc_points {form {ex ""}} {
    variable mc_extremes
    if {$ex eq ""} { set ex [extremes] }
    set at {}
    foreach {name what} $mc_extremes {
        if {![dict exists $ex $name at]} { error "the extremes have no $name (spec/extremes.tcl; make scan writes it)" }
        dict set at $name [list [dict get $ex $name at] "$what, [format %.4g [expr {[dict get $ex $name value] * [dict get [row [dict get $ex $name row]] scale]}]] [dict get [row [dict get $ex $name row]] unit] in the long form"]
    }
    set typ [list [list [lindex [conditions typ] 0] typical]]
    switch -- $form {
        typ     { set P $typ }
        ci      { set P [list [dict get $at swing.min]] }
        short - long { set P [concat $typ [lmap {name -} $mc_extremes { dict get $at $name }]] }
        default { error "the $form form runs no Monte Carlo (MC forms: [join [mc_forms] {, }])" }
    }
    set out {}
    foreach p $P { if {[lsearch -exact -index 0 $out [lindex $p 0]] < 0} { lappend out $p } }
    return $out
}
proc ::tst::spec::mc_conditions {form {ex ""}} { lmap p [mc_points $form $ex] { lindex $p 0 } }
# The text of the MC rows' cond: the conditions of every MC form
proc ::tst::spec::mc_where {} {
    set by {}
    foreach f [mc_forms] {
        set t [join [lmap p [mc_points $f] { lassign $p c w; lassign $c k tc v; format "%s %s C %s V (%s)" $k $tc $v $w }] ", "]
        dict lappend by $t $f
    }
    return "judged at each MC condition (::tst::spec::mc_conditions), worst over runs and lanes: [join [lmap {t f} $by { format "%s form%s: %s" [join $f { and }] [expr {[llength $f] > 1 ? "s" : ""}] $t }] {; }]"
}

# The package model of the supply-network bench (issue 47; bench/lib/benches.tcl startup_pkg and
# pkg, docs/pkg.md): a series R and L in each rail between the ideal board supply and the die's
# VDD and VSS pins; the reason of the figures is `why`.
namespace eval ::tst::spec {
    variable package {
        VDD {r 0.1 l 1.0e-9}
        VSS {r 0.1 l 1.0e-9}
        why "one bond wire per rail of a QFN-style package: ~1 nH (1 nH/mm, 1 mm of 25 um wire) and ~0.1 ohm (wire, bonds, lead); no decoupling added on die (the macro as drawn), an ideal board supply behind the pins"
    }
}
# The package model: {VDD {r OHM l HENRY} VSS {r OHM l HENRY} why TEXT}; each rail's r >= 0, l > 0.
proc ::tst::spec::package {} {
    variable package
    foreach rail {VDD VSS} {
        if {![dict exists $package $rail r] || ![dict exists $package $rail l]} { error "package model: no r or l for $rail" }
        lassign [list [dict get $package $rail r] [dict get $package $rail l]] r l
        if {![string is double -strict $r] || $r < 0 || ![string is double -strict $l] || $l <= 0} {
            error "package model: $rail r '$r' l '$l' (r >= 0 ohm, l > 0 H)"
        }
    }
    return $package
}

# The MC rows' cond names the conditions each is judged at, made from ::tst::spec::mc_conditions
# (the extremes), not typed; without the extremes the text says why and mc_conditions fails.
namespace eval ::tst::spec {
    variable rows
    variable mc_at
    if {[catch {mc_where} mc_at]} { set mc_at "judged at the MC conditions, not known: $mc_at" }
    set rows [lmap r $rows { if {[dict get $r bench] eq "mc"} { dict set r cond "[dict get $r cond]; $mc_at" }; set r }]
}
