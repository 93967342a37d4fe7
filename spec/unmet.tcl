# THE unmet list: every figure of spec/spec.tcl not yet met, and every part of the brief not
# yet built or not yet run (cell, bench, fault, sign-off run, check that make test leaves out),
# each with its best measured figure, the reason, and the attempts made so far. One list:
# tests/check_spec.tcl judges the row entries, tests/faults/faults.tcl the fault entries,
# and `make test` prints the whole list at its end (tclsh spec/unmet.tcl -report DIR), then
# "unmet: N". It is empty only when everything is built and met.
#
# An entry is a dict:
#   id kind what reason attempts {{tried figure} ..}, and by kind:
#   row    row (spec/spec.tcl id) dut source (schematic|rcx) form (short = the short/ci/typ
#          forms, long = the long form; the same 381-bit window in both since 2026-12-18, 127 and
#          254 bits before; mc for the Monte Carlo rows)
#          lanes (all | {lane0 ..}) at ({"corner temp vdd" ..}, "corner temp vdd seedN" for MC
#          runs, or * for every condition) figure (worst measured value with its condition)
#          measured (where and when). A failing sample is XFAIL only at a condition an entry
#          names; a named condition that is measured and passes makes the check fail (XPASS).
#   fault  fault (tests/faults/faults.tcl id) figure measured cpu: the fault is MISSED (or not
#          run in make test); faults.tcl fails when a listed fault is CAUGHT.
#   target figure measured: a target of an issue that is not a row of the specification table
#          (the split bench's CPU against the single bench's); the check that measures it records
#          XFAIL while it is not met and XPASS (the report fails) once it is.
#   build | run | ci | stale   probe: a Tcl script (in ::tst::unmet, $root = the repository)
#          that returns 1 while the entry holds; the report fails when it returns 0 (the gap
#          is closed: take the entry off). ci entries name a check make test leaves out for
#          time, with its measured cpu.
# The limit printed beside a row entry is the spec table's (never retyped here).
namespace eval ::tst::unmet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable entries {
        {id fault3-shrunk kind fault fault 3l
         what "fault 3 as the brief writes it (Cbottom shrunk) is not caught: the eye and the swing do not get worse"
         figure "swing 326.4 mV, eye 641.2 mV with both Cbottom MIMs of tst_slice cut to 25 % (unplanted: 320.8 / 622.1 mV): PASS"
         measured "faults.tcl -only 3l on the whole re-tiled flat R-C view, tt 27 C 1.8 V, 2026-12-18 (before the flat view: 349.8 / 688.6 mV against 348.6 / 676.3 mV, 2026-12-17)"
         cpu "in make test: 99-106 s tran (1 thread) + 2 re-tiles 40 s, measured 2026-12-17"
         reason "a smaller Cbottom makes the gate step VDD*Ct/(Ct+Cb+Cg) larger, so the off source is turned off harder (tests/faults/sch.tcl, plant_cbot_slip); the schematic form of the shrink (x0.25) read 348 / 683 mV (2026-12-16, tests/faults/sch.tcl), also a PASS. 3s plants a grown Cbottom (digit transposition, caught) instead. Issue 'Fault 3, Cbottom shrunk' decides the bench or row that sees it"
         attempts {{"3l short form: schematic top with the C-extracted shrunk slice (capm 25 %), 2026-12-16" "swing 348.4 mV, eye 676 mV: PASS"} {"3l on the whole R-C view, 2026-12-16 (before the bias and divider changes)" "swing 314.5 mV, eye 601 mV: PASS"}}}
        {id area-s4l1-sch kind row row area dut tst_tx_s4_l1 source schematic form short lanes all at *
         what "the lane area of tst_tx_s4_l1 read from its GDS view is over the limit (the check stage judges it beside the schematic's results)"
         figure "0.02051 mm2: lane cell tst_lane_s4 361.10 x 56.80 um (one lane; the macro 378.58 x 118.16 um = 0.04473 mm2)"
         measured "bench/area.tcl (Magic) on build/views/tst_tx_s4_l1/gds/tst_tx_s4_l1.gds, KLayout's reading the same to 0.1 nm, 2026-12-18 (tests/test_area.tcl)"
         reason "the lane cell's box is the prBoundary the tiler draws, 1.2 um below the VSS rail and 1.2 um above the 54.40 um row (the guard ring's bars and the rails' ends); the row judged the tiler's lane width x the row height (0.01964 mm2) until issue 'What the project reports is what it built (1)'. Issue 'The lane row under its area limit' brings it under 0.020 mm2"
         attempts {}}
        {id area-s4l1-rcx kind row row area dut tst_tx_s4_l1 source rcx form short lanes all at *
         what "the lane area of tst_tx_s4_l1 read from its GDS view is over the limit (the R-C sign-off judges it)"
         figure "0.02051 mm2: lane cell tst_lane_s4 361.10 x 56.80 um (one lane; the macro 378.58 x 118.16 um = 0.04473 mm2)"
         measured "bench/area.tcl (Magic) on build/views/tst_tx_s4_l1/gds/tst_tx_s4_l1.gds, KLayout's reading the same to 0.1 nm, 2026-12-18 (tests/test_area.tcl)"
         reason "as area-s4l1-sch (the same layout, judged by the R-C sign-off's check)"
         attempts {}}
        {id area-s4l4-rcx kind row row area dut tst_tx_s4_l4 source rcx form short lanes all at *
         what "the lane area of tst_tx_s4_l4 read from its GDS view is over the limit: four lanes at a pitch of 57.12 um"
         figure "0.02063 mm2: lane cell 361.10 x 56.80 um, lane pitch 57.12 um (the macro 379.50 x 289.52 um = 0.1099 mm2)"
         measured "bench/area.tcl (Magic) on build/views/tst_tx_s4_l4/gds/tst_tx_s4_l4.gds, KLayout's reading the same to 0.1 nm, 2026-12-18 (tests/test_area.tcl)"
         reason "the lane box (area-s4l1-sch) and the 0.32 um between stacked lane boxes; issue 'The lane row under its area limit' brings it under 0.020 mm2"
         attempts {}}
        {id dyncm-s4l4-rcx-ssll kind row row dyncm dut tst_tx_s4_l4 source rcx form short lanes {lane0} at {"ss_ll 125 1.71"}
         what "the dynamic common mode of lane 0 of the R-C view of tst_tx_s4_l4 is over 150 mV at ss_ll 125 C 1.71 V (lanes 1-3 read 137.1-141.6 mV)"
         figure "150.1 mV (lane 0; 141.6, 138.7, 137.1 mV on lanes 1-3); 129.1 mV before issue 'The swing holds under mismatch at every PVT corner' (the same view of 2026-12-20); s4_l1 at the same condition 140.1 mV (112.5 before)"
         measured "bench/signoff.tcl -form short -duts tst_tx_s4_l4 through CACE on the flat R-C view built 2026-12-21 from branch bgr (the 8-finger replica, tst_bgr, the metal5 supply stripes), 2026-12-21 (docs/mismatch.md)"
         reason "the issue's changes raised it: VX no longer falls with VDD, so at 1.71 V the lanes carry the full current (5 % more than before), and the supply stripes gave the slices back the current the rail drop took; the same worst condition of the schematic (dyncm-pairs-sch). Issue 'The swing holds under mismatch at every PVT corner' must bring the dynamic CM back within four fifths of its old margin, which this is far from"
         attempts {}}
        {id idd-pairs-sch kind row row idd dut tst_tx_s4_l1 source schematic form short lanes all at {"ss_lh -40 1.89" "sf_lh -40 1.89" "fs_lh -40 1.89"}
         what "the supply current per lane of the schematic of tst_tx_s4_l1 is over 12 mA with low resistors and high MIM capacitance (R/C corner lh) at -40 C 1.89 V, with the MOS corners ss, sf and fs (issue 'The resistor and capacitor process corners')"
         figure "12.016 mA at ss_lh -40 C 1.89 V with the 8-finger replica and tst_bgr (issue 'The swing holds under mismatch at every PVT corner'; tt 27 C 1.8 V 10.27 mA); before them 12.160 mA at ss_lh -40 C 1.89 V, 12.070 at sf_lh, 12.022 at fs_lh (ff_lh 11.960, ss_ll 11.952), tt 9.92 mA"
         measured "bench/run.tcl tran tst_tx_s4_l1 ss_lh -40 1.89 (schematic), branch bgr 23e4fb6, 2026-12-21; before: make search (bench/sweep.tcl -form search, schematic, split transient bench, 381 bits), main 3276c1b's work tree, 2026-12-20 (docs/rc_corners.md); sf_lh and fs_lh -40 C 1.89 V not re-run since"
         reason "the kit's R/C corners had never been run: res_high_po at -14.6 % (ll, lh) raises every current the replica and the bias set by V/R, and the MIM capacitors at +13.6 % (lh, hh) the charge the gate dividers and the CMFB switch each cycle; the MOS-only long form's largest was 10.62 mA (ss -40 C 1.89 V). Bringing it under the limit is design work (the divider's and the bias' current, or the limit's reason), not part of this issue, which runs the corners"
         attempts {}}
        {id dyncm-pairs-sch kind row row dyncm dut tst_tx_s4_l1 source schematic form short lanes all at {"ss_ll 125 1.71" "ss_ll 125 1.89" "ss_ll -40 1.71" "ss_ll -40 1.89" "sf_ll -40 1.71" "sf_ll -40 1.89" "sf_ll 125 1.71" "sf_ll 125 1.89" "ff_ll -40 1.89"}
         what "the dynamic common mode of the schematic of tst_tx_s4_l1 is over 150 mV with low resistors and low MIM capacitance (R/C corner ll) with the MOS corners ss and sf, and at ff_ll -40 C 1.89 V (issue 'The resistor and capacitor process corners')"
         figure "182.6 mV at ss_ll 125 C 1.71 V with the 8-finger replica and tst_bgr (bench/run.tcl tran tst_tx_s4_l1 ss_ll 125 1.71, schematic, branch bgr 23e4fb6, 2026-12-21: at 1.71 V the lane now carries the current it carries at 1.8 V, where VX and with it the current were 5 % lower before; the other conditions not re-run); before: 171.5 mV at ss_ll 125 C 1.71 V, 169.3 at sf_ll -40 C 1.71 V, 167.2 at ss_ll 125 C 1.89 V, 162.2 at ss_ll -40 C 1.71 V, 161.5 at sf_ll -40 C 1.89 V, 156.5 at sf_ll 125 C 1.71 V, 154.7 at ss_ll -40 C 1.89 V, 152.5 at sf_ll 125 C 1.89 V, 150.2 at ff_ll -40 C 1.89 V; with ss: 103.0 mV at hh, 130.7 at hl, 136.5 at lh (125 C 1.71 V)"
         measured "make search (bench/sweep.tcl -form search, schematic, split transient bench, 381 bits), main 3276c1b's work tree, 2026-12-20 (docs/rc_corners.md)"
         reason "the kit's R/C corners had never been run. Each of the two raises it by itself (ss at 125 C 1.71 V: low R +33 mV from hh to lh, low C +28 mV from hh to hl) and together +68 mV; which nodes carry it (the gate dividers' MIM steps, the CMFB's switched charge, the larger currents) was not measured. The R-C views read a lower dynamic CM than the schematic (s4_l1 71.9 against 110.8 mV at tt, 112.5 against 171.5 mV at ss_ll 125 C 1.71 V) and pass at every pair (docs/rc_corners.md). Bringing the schematic under the limit is design work, not part of this issue"
         attempts {}}
        {id idd-long-sch kind row row idd dut tst_tx_s4_l1 source schematic form long lanes all at {"ss_lh -40 1.89" "sf_lh -40 1.89" "lh -40 1.89" "ss_lh 27 1.89"}
         what "in the long form the supply current per lane of the schematic of tst_tx_s4_l1 is over 12 mA with low resistors and high MIM capacitance at -40 C 1.89 V (the pairs ss_lh and sf_lh and the kit's own R/C corner lh) and at ss_lh 27 C 1.89 V"
         figure "12.160 mA at ss_lh -40 C 1.89 V, 12.070 at sf_lh -40 C 1.89 V, 12.048 at lh -40 C 1.89 V, 12.032 at ss_lh 27 C 1.89 V; the MOS-only corners' largest 10.63 mA (ss -40 C 1.89 V)"
         measured "make scan (144 points, schematic, split transient bench, 381 bits), work tree of main 6a7c15f, 2026-12-20 (docs/rc_corners.md)"
         reason "as idd-pairs-sch: low R raises every current the replica and the bias set, high C the charge switched each cycle"
         attempts {}}
        {id dyncm-long-sch kind row row dyncm dut tst_tx_s4_l1 source schematic form long lanes all at {"ss_ll -40 1.71" "ss_ll -40 1.8" "ss_ll -40 1.89" "ss_ll 27 1.71" "ss_ll 27 1.8" "ss_ll 27 1.89" "ss_ll 125 1.71" "ss_ll 125 1.8" "ss_ll 125 1.89" "ff_ll -40 1.89"}
         what "in the long form the dynamic common mode of the schematic of tst_tx_s4_l1 is over 150 mV at every temperature and supply of the pair ss_ll, and at ff_ll -40 C 1.89 V"
         figure "171.5 mV at ss_ll 125 C 1.71 V, 168.0 at 125 C 1.8 V, 167.6 at 27 C 1.71 V, 167.2 at 125 C 1.89 V, 163.4 at 27 C 1.8 V, 162.2 at -40 C 1.71 V, 161.6 at 27 C 1.89 V, 158.9 at -40 C 1.8 V, 154.7 at -40 C 1.89 V; 150.2 at ff_ll -40 C 1.89 V; the kit's ll (MOS tt) 149.9 mV at -40 C 1.71 V; the MOS-only corners' largest 134.3 mV (sf -40 C 1.71 V)"
         measured "make scan (144 points, schematic, split transient bench, 381 bits), work tree of main 6a7c15f, 2026-12-20 (docs/rc_corners.md)"
         reason "as dyncm-pairs-sch: low R and low C each raise it, together by 68 mV at ss 125 C 1.71 V"
         attempts {}}
        {id next-deemph kind build
         what "de-emphasis slices (next phase of the brief)"
         reason "next phase: no schematic, leaf cell or bench exists"
         attempts {} probe {unbuilt {deemph|de-emph}}}
        {id next-pnp-bias kind build
         what "the pnp_05v5 bias reference's own specification rows (next phase of the brief): tst_bgr (compiler/cells/cells.tcl, layout/cells/tst_bgr.tcl) is built and gives the replica loop its VX, with its own bench (bench/bgr.tcl) judged against its hand analysis (tests/test_bgr.tcl), but the block has no rows in spec/spec.tcl (output spread over PVT, TC, line regulation, PSRR at 1 and 100 MHz, start-up time, MC sigma, supply current) and no PSRR bench"
         reason "issue 'The swing holds under mismatch at every PVT corner' built the reference for the swing; issue 'Next phase, block 1: a bias reference on pnp_05v5' writes its rows, limits and the PSRR bench"
         attempts {} probe {expr {![llength [lmap r [::tst::spec::rows] {expr {[dict get $r bench] eq "bgr" ? 1 : [continue]}}]]}}}
        {id next-rx-ctle kind build
         what "receiver termination + CTLE tile (next phase of the brief)"
         reason "next phase: no receiver cell exists (the far-end bench uses an ideal 100 ohm)"
         attempts {} probe {unbuilt {ctle}}}
        {id run-long-rcx-s4l1 kind run
         what "the long form (spec/spec.tcl: MOS, R/C and pair corners x -40/27/125 C x 1.71/1.8/1.89 V) on the R-C view of tst_tx_s4_l1"
         cpu "measured per run on the flat R-C view (2026-12-19, 8-core machine shared, split bench, 381 bits): R-C s4_l1 tran 154-258 s (start-up 34-43 s + PRBS7 187-216 s), stb 110-140 s; 45 conditions x (tran + stb) estimated ~13000 s (make signoff); the hierarchical view of before took 70-74 s and 42 s"
         reason "never run (make signoff); the committed datasheet will say 'tran: N run(s)' when it has, N the long form's count"
         attempts {} probe {expr {![regexp "tran: [llength [::tst::spec::conditions long]] run" [slurp docs/datasheets/tst_tx_s4_l1.md]]}}}
        {id run-long-rcx-s4l4 kind run
         what "the long form on the R-C view of tst_tx_s4_l4 (every lane)"
         cpu "measured per run on the flat R-C view (2026-12-19, 8-core machine shared, split bench, 381 bits): R-C s4_l4 tran about 1460 s (start-up 198-212 s + PRBS7 1170-1255 s), stb 550-620 s; 45 conditions x (tran + stb) estimated ~93000 s (make signoff); the hierarchical view of before took 309 s and 145 s"
         reason "never run (make signoff); the committed datasheet will say 'tran: N run(s)' when it has, N the long form's count"
         attempts {} probe {expr {![regexp "tran: [llength [::tst::spec::conditions long]] run" [slurp docs/datasheets/tst_tx_s4_l4.md]]}}}
        {id run-mc30-rcx-s4l1 kind run
         what "the fixed-seed 30-run mismatch Monte Carlo on the R-C view of tst_tx_s4_l1 at the long form's MC conditions (::tst::spec::mc_conditions long: tt 27 C 1.8 V, the least swing sf_lh -40 C 1.71 V, the greatest swing ff_ll 125 C 1.89 V, the worst VOCM ff_hl 125 C 1.89 V, from spec/extremes.tcl of 2026-12-20)"
         cpu "measured per run on the flat R-C view with its couplings gathered: start-up 81-84 s + PRBS7 350-364 s CPU at sf_lh_mm -40 C 1.71 V (2026-12-21, 8-core machine busy), 57 + 233-247 s at tt_mm (make signoff-short, 2026-12-20); 4 conditions x 30 runs estimated ~45000 s CPU (make signoff, or make mc RUNS=30 SOURCE=rcx AT=long)"
         reason "not run at tt_mm with 30 runs, and where it ran (attempt 3) the least swing misses 315 + 3 sigma and the sigma is over 1.5 % at the hot fast conditions; make test runs 2 (MC_CI) at the ci form's MC condition (the least swing), make signoff-short 2 at each of the four. Issue 'The swing holds under mismatch at every PVT corner' asks more of it than the mc_swing row: the minimum of the 30 runs at the least-swing condition at least 3 sigma above 315 mV, the maximum at the greatest-swing condition under 385 mV, the swing's mismatch sigma at most 1.5 %"
         attempts {{"2 runs (seeds 1-2) on the R-C view before the issue's changes (replica of 2 fingers, VX a divider of VDD), sf_lh_mm -40 C 1.71 V, 2026-12-21" "swing 302.1 / 301.4 mV (both under 315 mV; 294.9 mV without mismatch)"} {"2 runs (seeds 1-2) after the 8-finger replica, Rref 4x, tst_bgr and the metal5 supply stripes (branch bgr, view built 2026-12-21), make signoff-short's MC" "sf_lh_mm -40 C 1.71 V 333.1 / 322.3 mV, tt_mm 27 C 1.8 V 347.2 / 330.2 mV, ff_ll_mm 125 C 1.89 V larger state 348.9 mV (seed 1); 332.4 / 345.9 mV without mismatch; static deck (bench/mc_groups.tcl) sigma 1.38 % schematic, 30 seeds on the R-C view in docs/mismatch.md"} {"30 runs (seeds 1-30) on the R-C view of main 456c2a1 (the hand analysis with the resistors' wiring, VX 1.0992 V) at sf_lh_mm -40 C 1.71 V, ff_ll_mm and ff_hl_mm 125 C 1.89 V, bench/sweep.tcl -mc 30 -source rcx -at, 2026-12-21 (docs/mismatch.md)" "every MC row passes; sf_lh smaller state mean 332.3 mV, sigma 4.70 mV (1.41 %), least 322.8 mV, 6.3 mV under 315 + 3 sigma; ff_ll sigma 5.31 mV (1.54 %), larger state at most 359.6 mV; ff_hl sigma 5.64 mV (1.64 %), VOCM worst -26.3 mV"}} probe {expr {[makevar MC_CI] < [makevar RUNS] && [llength [lmap c [::tst::spec::mc_conditions long] { expr {[regexp "at [lindex $c 0] [lindex $c 1] C [lindex $c 2] V \\(section \\S+\\): [makevar RUNS] run" [slurp docs/datasheets/tst_tx_s4_l1.md]] ? [continue] : $c} }]]}}}
        {id bench-swing-vs-n kind run
         what "swing against the slice count: N = 2, 3, 8, 16 never simulated; the headroom limit (hand: N = 8 at tt, build/reports/oppoint.txt) never measured"
         cpu "not built; a schematic s4_l1 tran measured 65-157 s per run (2-core CI), per N one such run"
         reason "no bench sweeps N; docs/swing_vs_slices.md will hold the measured table"
         attempts {} probe {expr {![file exists [file join $root docs swing_vs_slices.md]]}}}
        {id ci-scan-schematic kind ci
         what "the long form on the schematic (make scan, 144 points since issue 'The resistor and capacitor process corners') is not in make test"
         cpu "measured 2026-12-20: 144 transient runs, 15,560 s CPU (108 s each: start-up + PRBS7 decks, 1 thread) and 144 loop-gain runs (make scan on the 8-core machine at the lowest priority beside two sign-off runs and a clean-clone make test: 7280 s wall); the 45-point scan of before: 3720 s summed per-run wall (2026-12-17)"
         reason "CI budget (60 min on 2 cores); make test runs the 5-condition short form"
         attempts {} probe {expr {![regexp {sweep.tcl -dut \S+ -form long} [recipe test]]}}}
        {id ci-rcx-s4l1-rest kind ci
         what "R-C tst_tx_s4_l1: the loop gain at sf_lh -40 C 1.71 V and ss_lh -40 C 1.89 V, the short form's other five conditions (fs_hl -40 C 1.71 V, ff_ll 125 C 1.89 V, ss_ll 125 C 1.71 V, ss_hh 125 C 1.71 V, ff_hl 125 C 1.89 V; tran and stb) and the mismatch MC at the sign-off forms' MC conditions other than the least swing (tt, the greatest swing, the worst VOCM) are not in make test (it runs the transient at the ci form's three conditions, the loop gain at tt and the MC_CI-run MC at the ci form's MC condition, the least swing)"
         cpu "measured per run on the flat R-C view with its couplings gathered (2026-12-20, 8-core machine busy): start-up + PRBS7 decks 65 + 309 s, stb 154 s wall; the MC at sf_lh_mm -40 C 1.71 V 81-84 + 350-364 s per run, make test's stage rcx s4_l1 with it 1119 s wall at JOBS=4 (CACE tran 536, stb 133, MC 445; 2026-12-21, 8-core machine busy); in the clean-clone run of main 9226c32 on 2 cores (make signoff-short beside it on four more cores) the stage with the MC and the loop gain at three conditions took 1418 s (CACE tran 724, stb 331, MC 358) and make test about 77 min"
         reason "CI budget (60 min on 2 cores); make signoff-short runs all of them (the MC with MC_CI runs at each MC condition), make signoff-ci-l1 the ci form with the loop gain at every condition"
         attempts {{"loop gain and 2-run MC in make test (clean clone of 9226c32, 2 cores, 2026-12-20)" "make test about 77 min"} {"the 2-run MC at the ci form's MC condition back in make test (issue 26, 2026-12-21)" "not timed in a clean-clone make test yet"}} probe {expr {[makevar RCX_CI_L1] eq "tran,stb@typ" || [llength [::tst::spec::mc_conditions ci]] < [llength [::tst::spec::mc_conditions short]]}}}
        {id ci-rcx-s4l4-rest kind ci
         what "the R-C view of tst_tx_s4_l4 is not simulated in make test: the ci form (tt 27 C 1.8 V, sf_lh -40 C 1.71 V, ss_lh -40 C 1.89 V; tran and stb, every lane) and the short form's other five conditions (make test builds the view, checks its LVS, its capacitance per net and its negative-capacitor gate)"
         cpu "measured per run on the flat R-C view (2026-12-18/19, 8-core machine shared): tran (start-up 198-212 s + PRBS7 1170-1255 s) about 1460 s CPU, stb 550-620 s. In the clean-clone run of main bab48fb on 2 cores the transient at tt took 1476 s in the background of make test, whose CPU then summed to about 7200 s: over 60 min on 2 cores. The hierarchical view of before took 309 s and 145 s, and make test ran its transient and loop gain at tt"
         reason "CI budget (60 min on 2 cores); make signoff-ci-l4 runs the ci form, make signoff-short the short form, make pkg the package bench"
         attempts {{"transient at tt in make test's background, loop gain left out (clean clone of bab48fb, 2 cores, 2026-12-19)" "1476 s; make test's stages summed past 60 min"} {"couplings below 0.5 fF moved to ground in the view" "a quarter less CPU on s4_l1, VSS's capacitance +10.8 %: not taken (docs/rcx_passive.md)"} {"couplings below 1 fF gathered onto their pair of nets' largest (landed 2026-12-20)" "a third less CPU on s4_l1's transient; s4_l4's PRBS7 decks took 1602-1831 s CPU in make signoff-short beside six other simulations on the 8-core machine: not timed alone"}} probe {expr {![regexp {duts tst_tx_s4_l4} [recipe test]]}}}
        {id ci-split-corners kind ci
         what "the split-against-single agreement test on the R-C view of tst_tx_s4_l4 at the ci form (tt, sf_lh -40 C 1.71 V, ss_lh -40 C 1.89 V since issue 'The resistor and capacitor process corners'; fs -40 C 1.71 V and fs 125 C 1.89 V before) and of tst_tx_s4_l1 at the ci form's two extremes is not in make test (it runs s4_l1 at tt: SPLIT_CI)"
         cpu "measured (one idle core, 2026-12-18): per condition single bench 96-107 s + split 70-74 s on s4_l1, 477-532 s + 268-415 s on s4_l4; the six runs ~2300 s (make bench-split). In the clean-clone CI runs of 2026-12-18 (2 cores) the single bench of s4_l4 at tt took 946 s CPU (main b76d368) and 1348 s wall beside make test's other stages (main 3a601a8). Run 2026-12-18 outside make test: every figure of every lane within tolerance at all three conditions of the ci form of then on both views (docs/bench_split.md); not run at the new ci form"
         reason "CI budget: the single bench, the agreement's reference, costs 1.4-1.5x the split bench it checks; on s4_l4 one single run costs as much as the transient and loop-gain benches of a condition"
         attempts {} probe {expr {[makevar SPLIT_CI] eq "typ" && ![regexp {test_bench_split.tcl -dut tst_tx_s4_l4} [recipe test]]}}}
        {id split-speedup-s4l4 kind target
         what "the split transient bench (start-up bench + PRBS7 bench) at a quarter of the single bench's CPU or less on the R-C view of tst_tx_s4_l4 (issue 'Post-layout benches at a quarter of today's cost', target 0.25): measured 0.647x"
         figure "0.647x CPU (309.0 s against 477.3 s), 0.713x iterations (108,195 against 151,691), R-C s4_l4 tt 27 C 1.8 V, 381-bit window"
         measured "tests/test_bench_split.tcl on one idle core of the 8-core machine, 2026-12-18 (make bench-split; make test does not run s4_l4's single bench: ci-split-corners)"
         reason "the PRBS7 bench is 84 % of the split bench's CPU: its 200 ns warm-up and 381-bit window at the 50 ps step the accuracy needs (163 iterations per ns on four lanes); device evaluation is 61 % of its analysis time and the R-C nodes add ~55 % per iteration against the schematic of the same instance. Against the bench of the day the issue was filed (PRBS7 from power-up, 127-bit window: 699.7 s, 216,062 iterations on the same machine) the split is 0.44x CPU, 0.50x iterations (docs/bench_split.md, 'Cost' and 'Where the time goes')"
         attempts {{"split alone, PRBS7 start-up restored at 1.0255 us, tmax 50 ps (prototype, 2026-12-17)" "1.01x iterations of the single bench"} {"square-wave start-up (10 UI halves) in the single bench (landed 2026-12-17)" "0.70x iterations of the PRBS7-start-up bench, schematic s4_l1"} {"split: square start-up with 25 UI halves at tmax 1 ns + PRBS7 bench (this issue)" "0.647x CPU, 0.713x iterations of the single bench, R-C s4_l4 tt"} {"ngspice options on the split, R-C s4_l1 tt: gear maxord 3 / 4; trap" "1.7-4.8 % more iterations; trap 9.6 % fewer but eye height -3.2 mV and edges -2.4 ps off gear (not taken)"} {"TICER threshold 10 ps instead of 1 ps on the R-C view of s4_l1" "nodes 726 -> 709, CPU 70.3 s against 72.3 s (within the run-to-run spread), every figure within 0.02 mV"} {"ngspice bypass=1 on the split, R-C s4_l1 tt, side by side" "12 % less CPU (102.4 s against 117.1 s), but VOCM 1.17 mV and the dynamic CM 3.3 mV away (not taken)"}}}
        {id ci-faults-extra kind ci
         what "faults 1a (schematic) and 1la (layout): fault 1 in all four slice tiles, beside the brief's one-tile forms 1s 1c 1l, are not in make test"
         cpu "measured for the one-tile forms (2-core CI, 2026-12-17): schematic tran 65 s (1s), re-tile ~20 s, R-C tran 105 s (1l); 1a and 1la cost the same (make faults)"
         reason "CI budget; extras beside the brief's one-tile fault"
         attempts {} probe {expr {![regexp {\m1a\M|\m1la\M} [makevar FAULTS_CI]]}}}
        {id ci-rshunt-rcx kind ci
         what "the rshunt comparison (1e12 against 1e14) on the R-C view of tst_tx_s4_l1 (tran and stb, tt 27 C 1.8 V, short form) is not in make test"
         cpu "measured 2026-12-18: tran 95 s wall per run, 182 s CPU for both; stb 112 s CPU for both; make test's R-C tran runs through CACE, so no run folder can stand in for the 1e12 run"
         reason "CI budget; make rshunt-rcx runs it (PASS 2026-12-18, largest move trise -0.26 ps against 5 ps; docs/rshunt.md)"
         attempts {} probe {expr {![regexp {test_rshunt.tcl [^\n]*-source rcx} [recipe test]]}}}
        {id ci-sweep kind ci
         what "make sweep (N 2 3 4 8 16 x L 1 2 4: tile, DRC, LVS, structure) is not in make test; layout-ci builds s4_l1, s4_l4, s2_l1, s16_l1"
         cpu "measured 2026-12-16: make sweep 443 s wall on 6 jobs for all 15 instances (72-194 s per instance under load); the 11 outside layout-ci were not timed alone"
         reason "CI budget"
         attempts {} probe {expr {![regexp {compiler/tiler/sweep.tcl|-s sweep\M} [recipe test]]}}}
        {id pkg-ci-form kind stale
         what "the package bench's entries (pkg-*) name the ci form of before issue 'The resistor and capacitor process corners' (tt 27 C 1.8 V, fs -40 C 1.71 V, fs 125 C 1.89 V); make pkg has not run at the new ci form (tt, sf_lh -40 C 1.71 V, ss_lh -40 C 1.89 V), so its figures at the R/C pairs are not measured"
         reason "the package bench at the ci form costs ~600 s CPU per run on s4_l1 and ~1500 s on s4_l4 (docs/pkg.md); make test runs it at tt 27 C 1.8 V on s4_l1 (stage pkg s4_l1), which this change leaves as it was. make pkg re-measures, and the entries then take the new conditions"
         attempts {} probe {expr {[llength [lmap e [entries] { expr {[string match pkg-*-rcx [dict get $e id]] && [llength [lmap c [dict get $e at] { expr {[lsearch -exact [lmap x [::tst::spec::conditions ci] { join $x { } }] $c] < 0 ? $c : [continue]} }]] ? 1 : [continue]} }]] > 0}}}
        {id pkg-swing-s4l1-rcx kind target bench pkg row swing dut tst_tx_s4_l1 source rcx form short lanes all at {"fs -40 1.71"}
         what "under the package model (spec/spec.tcl ::tst::spec::package; bench/run.tcl pkg; docs/pkg.md) the swing of the R-C view of tst_tx_s4_l1 is under 315 mV at fs -40 C 1.71 V (the package bench's entries are of kind target with a row entry's fields: tests/test_pkg.tcl judges them as row entries of that bench alone, which the checks without the package do not read)"
         figure "313.3 mV (smaller data state; the larger 319.5 mV) at fs -40 C 1.71 V, die supply 105.3 mV p-p; 334.0 mV at tt 27 C 1.8 V, 349.4 mV at fs 125 C 1.89 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:54 from the work tree on main dee0790, 2026-12-19; the same figures on the view of main 12f4e9d (docs/pkg.md)"
         reason "the view's swing was under the limit there without the package as well (301.0 mV, the rails' resistance; issue 26's rails lifted it, not re-measured under the package: pkg-ci-form); with the package it read 12 mV higher, the die supply's overshoot after each edge lifting the bit centres"
         attempts {}}
        {id pkg-dyncm-s4l1-rcx kind target bench pkg row dyncm dut tst_tx_s4_l1 source rcx form short lanes all at {"fs 125 1.89"}
         what "under the package model the dynamic common mode of the R-C view of tst_tx_s4_l1 is over 150 mV at fs 125 C 1.89 V"
         figure "166.9 mV at fs 125 C 1.89 V (89.5 mV without the package), die supply 158.9 mV p-p; 135.5 mV at tt 27 C 1.8 V (71.6 mV without), 121.5 mV at fs -40 C 1.71 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:54 from the work tree on main dee0790, 2026-12-19; the same figures on the view of main 12f4e9d (docs/pkg.md)"
         reason "the outputs ride on the die's rails: with no decoupling on the die beyond its devices and wiring, the 1 nH of each bond wire turns every data edge's supply current step into a die supply bounce of 105-159 mV p-p, and the common mode follows it. Decoupling on the die or more supply pins is design work on the macro; the bench adds none (the macro is judged as drawn)"
         attempts {}}
        {id pkg-swing-s4l4-rcx kind target bench pkg row swing dut tst_tx_s4_l4 source rcx form short lanes all at {"fs 125 1.89"}
         what "under the package model the swing of every lane of the R-C view of tst_tx_s4_l4 is over 385 mV at fs 125 C 1.89 V (the larger data state)"
         figure "lanes 0-3: 411.2, 411.1, 410.5, 402.5 mV (larger data state) at fs 125 C 1.89 V, die supply 308.4 mV p-p (341.5-348.8 mV without the package); 367.1-376.1 mV at tt 27 C 1.8 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:56 from the work tree on main dee0790, 2026-12-19 (docs/pkg.md)"
         reason "four lanes switch through one VDD and one VSS wire: the die supply bounces 182-308 mV p-p and overshoots after each edge, and the bit centres sit on that overshoot (+62 mV at fs 125 C 1.89 V). As pkg-dyncm-s4l1-rcx: no decoupling on the die"
         attempts {}}
        {id pkg-trise-s4l4-rcx kind target bench pkg row trise dut tst_tx_s4_l4 source rcx form short lanes all at {"tt 27 1.8" "fs -40 1.71" "fs 125 1.89"}
         what "under the package model the worst rise time of every lane of the R-C view of tst_tx_s4_l4 is over 300 ps at every ci condition"
         figure "lanes 0-3: 338.1, 324.5, 327.0, 335.6 ps at tt 27 C 1.8 V (188-191 ps without the package); 306.1-312.1 ps at fs -40 C 1.71 V; 375.0-385.3 ps at fs 125 C 1.89 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:56 from the work tree on main dee0790, 2026-12-19 (docs/pkg.md)"
         reason "the die supply collapses during the edges it powers (die supply 182-308 mV p-p, four lanes through one wire pair), so the worst 20-80 % edge of the pattern stretches; as pkg-dyncm-s4l1-rcx: no decoupling on the die"
         attempts {}}
        {id pkg-tfall-s4l4-rcx kind target bench pkg row tfall dut tst_tx_s4_l4 source rcx form short lanes all at {"tt 27 1.8" "fs -40 1.71" "fs 125 1.89"}
         what "under the package model the worst fall time of every lane of the R-C view of tst_tx_s4_l4 is over 300 ps at every ci condition"
         figure "lanes 0-3: 360.3, 363.1, 354.0, 375.1 ps at tt 27 C 1.8 V (189-194 ps without the package); 338.0-367.6 ps at fs -40 C 1.71 V; 397.9-405.8 ps at fs 125 C 1.89 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:56 from the work tree on main dee0790, 2026-12-19 (docs/pkg.md)"
         reason "as pkg-trise-s4l4-rcx"
         attempts {}}
        {id pkg-dyncm-s4l4-rcx kind target bench pkg row dyncm dut tst_tx_s4_l4 source rcx form short lanes all at {"tt 27 1.8" "fs -40 1.71" "fs 125 1.89"}
         what "under the package model the dynamic common mode of every lane of the R-C view of tst_tx_s4_l4 is over 150 mV at every ci condition"
         figure "lanes 0-3: 222.1, 215.0, 212.2, 212.5 mV at tt 27 C 1.8 V (76-83 mV without the package); 177.9-187.3 mV at fs -40 C 1.71 V; 276.7-293.7 mV at fs 125 C 1.89 V"
         measured "make pkg (tests/test_pkg.tcl -form ci), flat R-C view rebuilt 2026-12-19 00:56 from the work tree on main dee0790, 2026-12-19 (docs/pkg.md)"
         reason "as pkg-dyncm-s4l1-rcx, with four lanes through one VDD and one VSS wire: die supply 182-308 mV p-p"
         attempts {}}
    }
}

proc ::tst::unmet::entries {} { variable entries; return $entries }
proc ::tst::unmet::entry {id} {
    foreach e [entries] { if {[dict get $e id] eq $id} { return $e } }
    error "no unmet entry '$id'"
}

# Limit text of a spec row in its display unit ("315 .. 385", ">= 504", "<= 150").
proc ::tst::unmet::limit_text {row} {
    set k [dict get $row scale]
    set f {{v k} { format %.4g [expr {$v * $k}] }}
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne "" && $hi ne ""} { return "[apply $f $lo $k] .. [apply $f $hi $k]" }
    if {$lo ne ""} { return ">= [apply $f $lo $k]" }
    if {$hi ne ""} { return "<= [apply $f $hi $k]" }
    return "(info)"
}

# The measurement class of a check: the Monte Carlo rows are "mc"; the loop-gain and area
# rows do not depend on the pattern length ("any"); the transient rows "long" (the long form) or
# "short" (short, ci and typ forms).
proc ::tst::unmet::formclass {form bench} {
    if {$bench eq "mc"} { return mc }
    if {$bench in {stb area}} { return any }
    expr {$form eq "long" ? "long" : "short"}
}

# Row entries of spec row id for this instance, source, form and lane ("" = one-lane or
# instance scope: matches an entry of any lanes).
proc ::tst::unmet::row_entries {id dut src form lane} {
    set fc [formclass $form [dict get [::tst::spec::row $id] bench]]
    set out {}
    foreach e [entries] {
        if {[dict get $e kind] ne "row" || [dict get $e row] ne $id} continue
        if {[dict get $e dut] ne $dut || [dict get $e source] ne $src} continue
        if {$fc ne "any" && [dict get $e form] ne $fc} continue
        set ls [dict get $e lanes]
        if {$lane ne "" && $ls ne "all" && $lane ni $ls} continue
        lappend out $e
    }
    return $out
}
proc ::tst::unmet::covers {e cond} {
    set at [dict get $e at]
    expr {$at eq "*" || $cond in $at}
}

# Record the verdict on an entry for the list printed at the end of make test (when
# TST_UNMET_STATUS names a folder): one file per process, lines {id status detail}.
proc ::tst::unmet::record {id status detail} {
    if {![info exists ::env(TST_UNMET_STATUS)] || $::env(TST_UNMET_STATUS) eq ""} return
    set d $::env(TST_UNMET_STATUS)
    file mkdir $d
    set fh [open [file join $d [pid].tcl] a]
    puts $fh [list $id $status $detail]
    close $fh
}
proc ::tst::unmet::recorded {dir} {
    set st [dict create]
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        set fh [open $f]; set t [read $fh]; close $fh
        foreach ln [split $t \n] {
            if {[string trim $ln] eq ""} continue
            lassign $ln id s d
            dict lappend st $id [list $s $d]
        }
    }
    return $st
}

# --- probe helpers (a probe returns 1 while its entry holds) ---------------------------------
proc ::tst::unmet::slurp {f} {
    variable root
    set p [file join $root $f]
    if {![file exists $p]} { return "" }
    set fh [open $p]; set t [read $fh]; close $fh; return $t
}
# value of `NAME ?= value` in the Makefile
proc ::tst::unmet::makevar {name} {
    if {![regexp -line "^$name\\s*\\?=\\s*(.*)\$" [slurp Makefile] -> v]} { error "Makefile has no $name ?=" }
    return [string trim $v]
}
# the recipe of a Makefile target (its tab-indented lines)
proc ::tst::unmet::recipe {target} {
    set out {}; set in 0
    foreach ln [split [slurp Makefile] \n] {
        if {[regexp "^$target:" $ln]} { set in 1; continue }
        if {$in} { if {[string match "\t*" $ln]} { lappend out $ln } else { break } }
    }
    if {!$in} { error "Makefile has no target $target" }
    return [join $out \n]
}
# 1 while no drawing script, schematic or cell description of the project names re
proc ::tst::unmet::unbuilt {re} {
    variable root
    foreach f [concat [glob -nocomplain $root/layout/cells/*.tcl $root/xschem/*.sch] [list $root/compiler/cells/cells.tcl]] {
        if {[regexp -nocase -- $re [file tail $f]]} { return 0 }
        set fh [open $f]; set t [read $fh]; close $fh
        if {[regexp -nocase -- $re $t]} { return 0 }
    }
    return 1
}

# Does a probe entry still hold? (1 = open)
proc ::tst::unmet::probe {e} {
    variable root
    namespace eval ::tst::unmet [list set root $root]
    set r [namespace eval ::tst::unmet [dict get $e probe]]
    if {$r ni {0 1}} { error "probe of [dict get $e id] returned '$r' (want 0 or 1)" }
    return $r
}

# Validate the list: fields by kind, rows and ids that exist, no duplicates.
proc ::tst::unmet::validate {} {
    set ids {}; set errs {}
    set need {row {row dut source form lanes at figure measured} fault {fault figure measured cpu} target {figure measured}
        build probe run probe ci {probe cpu} stale probe}
    foreach e [entries] {
        foreach k {id kind what reason attempts} { if {![dict exists $e $k]} { lappend errs "entry [expr {[dict exists $e id] ? [dict get $e id] : "?"}]: no $k" } }
        if {![dict exists $e id] || ![dict exists $e kind]} continue
        set id [dict get $e id]
        if {$id in $ids} { lappend errs "duplicate id $id" }
        lappend ids $id
        if {![dict exists $need [dict get $e kind]]} { lappend errs "$id: unknown kind [dict get $e kind]"; continue }
        foreach k [dict get $need [dict get $e kind]] { if {![dict exists $e $k]} { lappend errs "$id: no $k" } }
        if {[dict get $e kind] eq "row" && [dict exists $e row]} {
            if {[catch {::tst::spec::row [dict get $e row]}]} { lappend errs "$id: no spec row [dict get $e row]" }
            if {[dict exists $e form] && [dict get $e form] ni {short long mc}} { lappend errs "$id: form [dict get $e form]" }
            if {[dict exists $e source] && [dict get $e source] ni {schematic rcx}} { lappend errs "$id: source [dict get $e source]" }
        }
        foreach a [expr {[dict exists $e attempts] ? [dict get $e attempts] : {}}] {
            if {[llength $a] != 2} { lappend errs "$id: attempt '$a' is not {tried figure}" }
        }
    }
    return $errs
}

# The list as printed at the end of make test: a table (one line per entry: id, kind, instance
# source form, condition, limit, best measured figure, this run's verdict), then each entry's
# text, reason and attempts. Returns the number of stale entries (a probe that no longer
# holds, a listed row that passes, a listed fault that is caught) and invalid ones.
proc ::tst::unmet::report {dir} {
    set st [expr {$dir ne "" && [file isdirectory $dir] ? [recorded $dir] : [dict create]}]
    set errs [validate]
    if {[llength $errs]} {
        foreach x $errs { puts "unmet list invalid: $x" }
        puts "unmet: [llength [entries]] (the list is invalid)"
        return [llength $errs]
    }
    set stale 0
    set tbl {}; set det {}
    foreach e [entries] {
        set id [dict get $e id]; set kind [dict get $e kind]
        set lim "-"; set inst "-"; set cond "-"
        set best [expr {[dict exists $e figure] ? [dict get $e figure] : ([dict exists $e cpu] ? "cpu [dict get $e cpu]" : "-")}]
        if {$kind eq "row"} {
            set row [::tst::spec::row [dict get $e row]]
            set lim "[dict get $row id] [limit_text $row] [dict get $row unit]"
            set inst "[dict get $e dut] [dict get $e source] [dict get $e form][expr {[dict get $e lanes] ne "all" ? " [join [dict get $e lanes] ,]" : ""}]"
            set cond [expr {[dict get $e at] eq "*" ? "every condition" : [join [dict get $e at] {; }]}]
        }
        set now "not re-measured here"
        if {[dict exists $st $id]} {
            set ss [dict get $st $id]
            set bad [lsearch -all -inline -index 0 -regexp $ss {^(XPASS|CAUGHT)$}]
            if {[llength $bad]} {
                incr stale; set now "STALE: [lindex $bad 0 0] [lindex $bad 0 1]"
            } else { set now "[lindex $ss 0 0]: [lindex $ss 0 1]" }
        } elseif {[dict exists $e probe]} {
            if {[catch {probe $e} open]} {
                incr stale; set now "STALE: probe error: $open"
            } elseif {!$open} {
                incr stale; set now "STALE: done (probe), take the entry off"
            } else { set now "open (probe)" }
        } elseif {$kind eq "fault"} {
            set now "not run here"
        }
        lappend tbl [list $id $kind $inst $cond $lim $best $now]
        lappend det "$id: [dict get $e what]" "    why: [dict get $e reason]"
        if {[dict exists $e measured]} { lappend det "    measured: [dict get $e measured]" }
        if {[dict exists $e cpu] && [dict exists $e figure]} { lappend det "    cpu: [dict get $e cpu]" }
        foreach a [dict get $e attempts] { lappend det "    tried: [lindex $a 0] -> [lindex $a 1]" }
    }
    puts "Unmet list (spec/unmet.tcl): not built, not run or not met"
    set f "%-26s %-6s %-30s %-22s %-20s %-44s %s"
    puts [format $f id kind "instance source form" condition limit "best measured" "this run"]
    foreach r $tbl { puts [format $f {*}$r] }
    puts ""
    foreach l $det { puts $l }
    # a recorded verdict on an id the list does not have
    dict for {id ss} $st {
        if {[catch {entry $id}]} { incr stale; puts "STALE: verdict recorded for '$id', which is not on the list" }
    }
    puts "unmet: [llength [entries]]"
    return $stale
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[info commands ::tst::spec::row] eq ""} { source [file join [file dirname [info script]] spec.tcl] }
    set dir ""
    foreach {k v} $argv {
        switch -- $k {
            -report { set dir $v }
            -unmet { source $v }
            default { puts stderr "usage: tclsh spec/unmet.tcl -report STATUSDIR ?-unmet FILE?"; exit 2 }
        }
    }
    set n [::tst::unmet::report $dir]
    if {$n} { puts "unmet list: $n stale or invalid entr[expr {$n == 1 ? "y" : "ies"}] (fails make test)" }
    exit [expr {$n > 0}]
}
