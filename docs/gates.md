# Every gate and the planted cases that must fail it (issue 15)

Each gate of `make test` with the test that feeds it planted inputs: a case just past each limit
(must fail, for the reason named), one just inside (must pass), a case that fails one item of a
many-item check while the others pass, and missing or garbled input (must fail: a check that
cannot run fails). Planted inputs are written by the tests into their own folders under build/
(copies of the real views, replayed tool outputs, planted results files); nothing in the product
has a switch for them. A plant in a format that takes a comment carries as its first line that it
is a deliberate test bug: the planted SPICE netlists (tests/faults/sch.tcl, tests/test_lvs_gate.tcl),
the tiler copy of fault 1l, the compiler script of fault 3s and every Magic script that edits a
layout copy (tests/faults/*, tests/test_structure.tcl, tests/test_layout_gates.tcl). The copies
those scripts write (.mag, GDS) and the deliberately garbled inputs (cut reports, cut GDS, rail
reports) have no comment syntax or would no longer be the input under test; the test that writes
each names it. The make test stage that runs each test is named.

Run record (issue 'The swing holds under mismatch at every PVT corner', 2): the project's CI failed
on main 0c4113c at stage 'swing by hand, rcx' (make test 3198 s, exit 1): the R-C view's static swing
was +0.88..+0.90 % off the hand figure here (limit 1 %), the resistor units' wiring not in the hand
analysis (docs/swing_loss.md, last section). With it (main 456c2a1): `.ci/run` on a clean clone,
empty HOME, 2 cores (taskset -c 6,7) beside a 4-job R-C MC and two diagnosis runs, started
2026-12-21 06:03 UTC: swing by hand on the R-C view +0.01 % static (358.23 against 358.20 mV),
-0.76 % at the bit centres, the schematic -0.09 % / +1.13 %; make test 4950 s, exit 0, `unmet: 31`.
Then main 4c01d21 (the unmet list with the 30-run MC) on 4 cores (taskset -c 0-3), started 08:45 UTC:
make test 3036 s, exit 0, `unmet: 31` (swing by hand R-C -0.01 % static, -0.79 % bit centres); and
main 345dbc4 (docs only after it) on 4 other cores beside it, started 09:26 UTC: make test 2773 s,
exit 0, `unmet: 31` (R-C +0.04 % / -0.73 %; faults 11 caught, 3l XMISS). Three clean builds of the
R-C view read 358.15..358.34 mV static against 358.20 mV by hand.

Run record (issue 'The swing holds under mismatch at every PVT corner'): `.ci/run` on a clean clone
of main b7e8443, empty HOME, the 8-core machine beside the s4_l4 R-C sign-off, started 2026-12-21
04:00 UTC: layout and schematic groups 1159 s with every stage ok (fill PASS, bgr and its check
PASS, leafcheck nine cells), R-C stage rcx s4_l1 1148 s ok (tran at the ci form, stb, the 2-run MC at
sf_lh -40 C 1.71 V, check ok), swing by hand on the R-C view PASS; make test 3073 s, exit 0, `unmet: 30`. A clone of the commit before the fill fix failed its fill stage (tst_tx_s4_l1's metal4 at
62.0 % filled, 17 m4.pd.1d windows: the supply rails' wider metal4; bench/signoff_fill.rb now thins a
grid that would overshoot) and was stopped in its R-C stage.

Run record (issue 'The resistor and capacitor process corners'): `.ci/run` on clean clones, empty
HOME, all cores of the 8-core machine, 2026-12-20, beside make scan (lowest priority) and the R-C
sign-off: main fe97d3f make test 1952 s, exit 1 (stage pkg s4_l1: tests/test_pkg.tcl's selftest
expected the ci form of before, fs -40 C 1.71 V, in a bounce line; it now reads the ci form from
spec/spec.tcl); main 9f13679 make test 2124 s, exit 0, `unmet: 32` (layout and schematic groups
1003 s, schematic sim stage 220 s for 17 runs; in fe97d3f's run 838 s and 169 s: every deck reads
one model section's file instead of the kit's whole library, ~10 s less per deck).

Run record: `.ci/run` on clean clones, empty HOME, 2026-12-20 16:35-17:45 UTC: main 9d24dcc on 2
cores (taskset -c 0,1): make test 4003 s, exit 0, `unmet: 28` (layout and schematic groups 1653, R-C
s4_l1 1576, bench split 750, faults 1486 beside); main aa95a86 (9d24dcc plus docs) on 6 cores
(taskset -c 2-7) beside it: make test 2311 s, exit 0, `unmet: 28`. Both ran test_env's new case
(the schematic netlist replaced whole). Before the fix, main 266d983 failed CI (make test 2011 s on
the CI host, exit 1; the part of its output on record names no failed stage: make test now ends by
naming them), and 7985f74 (266d983 plus that listing) failed here on 8 cores (make test 2488 s: stages sim and check,
'stb: subckt tst_tx_s4_l1 not in the netlist'): two loop-gain runs that found the netlist stale (the
layout stages had written the schematics of s2_l1 and s16_l1) netlisted it at once and one read
the other's half-written file; the same tree passed on 2 cores here (3980 s).
Before: `.ci/run` on a clean clone of main 80af6cf (docs and datasheets beside 833bdcb), empty
HOME, 2 cores (taskset -c 0,1), nothing else running, 2026-12-20 03:47-04:53 UTC: make test 3959
s (66 min), exit 0, `unmet: 28`; every stage 10-25 % slower than in the run below (layout group
1540, both groups 1665, R-C s4_l1 1495, faults 1420 beside it): the host's speed, not the flow,
moved. make test is over the 60 min budget on such a host; the next cuts would be the R-C
transients at the two extremes (about 700 s) or the R-C split agreement (about 150 s).
Before it: `.ci/run` on a clean clone of main 833bdcb (issue 47: flat R-C views with gathered
couplings, the layout and schematic stage groups side by side, the faults and the package bench
beside the R-C stages), empty HOME, 2 cores (taskset -c 0,1), 2026-12-20 02:47-03:46 UTC, with
make signoff-short on four other cores until 03:20: make test 3483 s, exit 0, `unmet: 28`. Stage
times (s): layout group 1408 (layout-ci 1159 of it: builds 453, test_area 235, test_layout_gates
213, test_structure 134; leafcheck 124, fill 125), schematic group beside it (unit 48, gates 140,
check-sizing 61, sim 753, mc 152, rshunt 101 + 45, mc seed 138), both 1451; R-C s4_l1 1284 (CACE tran at three
conditions 1115, stb at tt 167) with the faults beside it (1218: 11 caught, 3l XMISS); bench split
721 with the package bench beside it (735); test_rcx_cap 22 cases, test_pkg selftest 98. The run
before it (main 9226c32, with the R-C loop gain at three conditions and the R-C 2-run MC, the faults
after the R-C stages) took 4329 s and failed on one stale unmet status line from test_pkg's
selftest (fixed in 833bdcb). Earlier: `.ci/run` on a clean clone of main 17e5050 in a folder whose path holds capital letters, empty HOME,
2 cores (taskset -c 2,3), 2026-12-18: make test 1598 s, exit 0, `unmet: 19` (the three area rows XFAIL); test_lvs_gate -tiler 46
cases on s4_l1 and s4_l4, test_area 95, test_checker 163, test_bench_split's selftest 183. Earlier:
`.ci/run` on a clean clone of main f073111, empty HOME, 2 cores (taskset -c 0,1),
2026-12-18: every test below passed in make test (2034 s, exit 0, `unmet: 16`), among them
test_checker 159 cases, test_signoff_exit 31, test_compiler 117, test_wave_map 296, test_lvs_gate
26, test_bench_split's selftest 179; faults 11 caught, 3l on the unmet list (XMISS).

| gate (what judges) | test (make test stage) | just past / just inside | one item of many | missing or garbled input |
|---|---|---|---|---|
| spec table (tests/check_spec.tcl) | tests/test_checker.tcl (gates) | every row's min and max at 1e-3 of the band, each side, on the figure that side is judged on (the swing's max on the larger data state `vod_max`, its min on the smaller `vod`); the MC rows, each judged at every MC condition of the form on its own (one condition just past fails its row alone; a condition without runs, a failed run there, runs at a condition the form does not judge fail; a planted MC unmet entry XFAIL / XPASS); the area row on a copy of the checker with a planted GDS view (tests/cases/area_plant.py): one lane 400.4 / 399.6 x 50 um; two lanes whose pitch is past while their box is inside, and the reverse (taking the smaller of the two passes one) | lane 3 of four (every lane row, MC rows too); one of the short form's five conditions (three seeds for MC), the failure naming that condition alone; the supply row judged once per instance | settle -1, NaN, Inf, text, a missing figure, a FAILED run, no results, no results file; for the area row no GDS view and one that is not GDS |
| min / typ / max columns | tests/test_checker.tcl (gates) | swing over two conditions in both orders: min = least `vod`, max = greatest `vod_max`, typ at tt 27 C 1.8 V (also with tt 27 C 1.89 V beside it) | | |
| unmet list (spec/unmet.tcl) | tests/test_checker.tcl (gates) | a listed failing condition XFAIL, a listed passing one XPASS (fails), an unlisted failure beside a listed one, another source or form not excused | | an entry without its reason, naming no spec row, a stale probe, a verdict on an id not listed |
| waveform analysis (bench/lib/wave.tcl, analyse.tcl) | tests/unit/test_wave.tcl, test_wave_map.tcl (unit) | rise != fall, VOD of each data state (the larger state D=0 on even lanes, D=1 on odd ones), VOCM sign, DCD, jitter, CM settling the last entry into the band, supply current sign and per-lane scaling through the bench's own control block in ngspice (the single deck and the PRBS7 deck); the same wave through the split decks (the PRBS7 deck's record from the state instant, the start-up deck's to tsettle) gives the same figures | four lanes with every figure different: each lane's keys, .data columns (single, start-up and PRBS7 decks) and check_spec rows carry that lane's figure | TXP/TXN swapped (carries NOT D), a lane carrying another lane's data: the analysis fails, no .data; the PRBS7 deck's state file of another instant (1 ns later), without its instant line, without nodes, or missing: no .data |
| split bench against the single bench (spec/spec.tcl split_tol) | tests/test_bench_split.tcl -selftest 1 (gates); the real comparison on the R-C view of s4_l1 at tt (stage bench split s4_l1; s4_l4 and both extremes in make bench-split) | every figure moved up and down by 0.999 and 1.001 of its tolerance, on the split side and on the single side; a figure without a tolerance is an error; the settling tolerance one CMFB period; the forms' decks the long form's text for text; the window whole PRBS7 periods, two clock periods or more, every pattern bit in both clock halves (254 bits fail it); the simulation copy of a netlist with '#' names (includes inlined, no '#' left), a netlist without '#' used as it is, a rename onto an existing name an error; a deck's CPU record and iterations read, a garbled or absent one empty, no CPU found above a process no ngspice runs; the CPU a deck records (::tst::ng::deck_cpu) against the CPU of its run measured from outside (children's cutime), within 15 % + 0.15 s, and planted figures at half and twice it fail; the start-up bench's own state-writing lines on a small deck write a state file that a deck reads back into a folder whose path holds capital letters (ngspice lower-cases a `wrnodev` path; a clone under such a folder lost its state before 2026-12-18) | four lanes, lane 2's eye height or lane 3's settling past, named alone | a figure missing on either side, NaN, text, settle -1, a results file garbled, missing or empty |
| CACE runner (bench/cace_run.tcl) | tests/test_signoff_exit.tcl (gates) | CACE Fail agreeing / disagreeing with the table; CACE reading another value | | a run without its analysis, no summary.md, a summary row cut short, an unknown status, a row deleted, a row twice, a run folder without .spiceinit or with 2 threads, a PRBS7 run without its start-up run, a result CACE skipped in every summary |
| MC report (bench/signoff_mc.tcl, one report per MC condition) | tests/test_signoff_exit.tcl (gates) | two seeds in both orders: min/max per column, the swing's upper limit on `vod_max` | | a NaN figure, a missing figure, a run without lanes, an entry that is not a run |
| sign-off driver (bench/signoff.tcl) | tests/test_signoff_exit.tcl (gates) | stub children's exit codes and CACE Fail against the check | | |
| CACE vs plain ngspice | tests/test_cace_vs_ngspice.tcl -selftest 1 (gates) | tolerance x 1.001 fails, x 0.999 passes, each side | | missing results, no tt result, missing netlist, garbled file, NaN or text figure |
| MC seed repeat | tests/test_mc_seed.tcl -selftest 1 (gates) | a 6th-digit difference fails; two seeds drawing alike fail | extra or missing seeds or figures in either run | missing or garbled reference, NaN, failed run, empty MC report |
| rshunt 1e12 vs 1e14 (bench/signoff_validate.tcl) | tests/test_rshunt.tcl -selftest 1 (gates); the real comparison on tran and stb (stages rshunt, rshunt stb) | each figure moved up and down just past / inside its tolerance, the moved figure the one named | | garbled reference, a figure missing in the reference, NaN, no lanes, an extra lane |
| netgen LVS (layout/lib/checks.tcl lvs_judge) | tests/test_lvs_gate.tcl (gates; real netgen runs on tst_predrv), tests/test_parsers.tcl (committed fixtures) | w +-2 %; w a 5 nm grid step each side of the kit's 1 % tolerance (5.050 passes, 5.055 fails, 4.955 / 4.950); l 0.15 -> 0.155 fails (no passing l step exists: 1 % of 0.15 um is under the grid) | open, short, pin swap, pin missing, extra pin, pin case | a non-JSON, empty, missing json or one cut 10 / 100 characters short; empty or missing netlists; a log cut before its final result |
| tiler LVS step (compiler/tiler/build.tcl lvs: netgen on both views, port order of every view) | tests/test_lvs_gate.tcl -tiler "tst_tx_s4_l1 tst_tx_s4_l4" (layout), on damaged copies of each whole instance | the W and the L of XxMB_1 in tst_bias (the one device netgen compares alone: it sums parallel devices' W) at 1 +- 1.5x the kit's 1 % tolerance fail (property), at 1 +- 0.5x pass; one device of the R-C view 10 % wider fails that view alone | TXPk/TXNk and Dk/CKCM exchanged in the top .subckt line of the LVS view, of the R-C view, TXPk/TXNk in the schematic's LVS netlist, Dk/CKCM in the Verilog header: netgen passes, the pin order fails naming the view and the two positions; a LEF pin dropped or added; every other verdict of each case must pass | the Verilog or LEF view missing, the module header garbled, a LEF PIN without its END, the R-C view without its top .subckt line |
| R-C view capacitors (compiler/tiler/build.tcl rcx_gate, run by every `tile`: no capacitor below zero, every value readable, in the top file and every part it includes) | tests/test_rcx_cap.tcl (layout), on copies of the s4_l1 views | a capacitor of -1e-18 F planted in the part rcx/<cell>.p2.spice fails naming that file and the element; one of 1e-24 F passes | the one planted capacitor among ~4600 | a value written `-1e-18x` fails (not readable); the part rcx/<cell>.p3.spice deleted fails (missing) |
| R-C view per-net capacitance (tests/test_rcx_cap.tcl: every net's total against Magic's C-only extraction of the same flattened cell, ::tst::spec::rcx_cap_tol 2 % or 0.5 fF) | tests/test_rcx_cap.tcl (layout): the real comparison on s4_l1 and s4_l4, then planted views of s4_l1 | TXP0 +-2.1 % of its total fails, +-1.9 % passes; CKCM (10.11 fF, where 0.5 fF is the larger limit) +-0.51 fF fails, +-0.49 fF passes | each plant fails its own net alone (VSS takes the same capacitor inside its limit) | a net missing from the reference or from the view fails; a garbled capacitor value, a missing view, an empty reference and Magic that cannot run (-magic /nonexistent/magic) fail |
| loop-gain probe on a flat view (bench/lib/stb.tcl flat_find, patch_netlist) | tests/test_stb_flat.tcl (gates), planted two-lane flat netlist | | lane 0's VB found beside a decoy plate joined to TXP alone; the CMFB's terminals moved, the tail gates and wiring left | two candidate VB nets, none, no tail gate on VB, PH2 switches on two nets, no PH2 switch, a top calling a subckt of its own netlist, a name clash with vbx<i> |
| area (bench/area.tcl: Magic's reading of the GDS view, the area row's figure; KLayout's second reading) | tests/test_area.tcl (layout), on every CI instance and on planted GDS files | the two readings agree within one manufacturing grid step: each term (lane width, height, pitch, macro width, height) a grid step apart passes, a grid step and 0.1 nm apart fails alone, either reading the larger; the macro box against the LEF SIZE the same | both readers on planted GDS: two lanes farther apart than their height (width x pitch) and closer (width x height); three lanes at unequal pitches in both orders (the largest taken); metal1 past the boundary on the right, and left of and below it (the union's larger and smaller edges) | GDS missing, empty, cut in half or 30 bytes short (Magic prints errors and goes on: they are read); no lane cell, no top cell, a lane instance too few or too many; the reader's output without its end, a garbled box, a box twice, a garbled instance line |
| DRC, Magic and KLayout (compiler/tiler/build.tcl drc) | tests/test_layout_gates.tcl drc (layout) | a copy of the tiled tst_tx_s4_l1 with one metal1 spacing a grid step under m1.2 fails in both decks by rule name (met1.2 / m1.2); at the rule passes | one deck failing while the other is clean, each way (replayed outputs) | Magic with no count, count 0 beside rule lines, an empty (not loaded) cell; KLayout report missing, cut short, garbled, an undeclared category (tests/test_parsers.tcl) |
| fill density (bench/signoff_fill.tcl) | tests/test_layout_gates.tcl fill (layout) | a layer a grid step under the kit minimum and one over the maximum fail, the control a step inside on every layer passes | the failing layer named alone; the density deck and the filled layout's DRC each failing alone | no GDS, a density report without a layer or garbled, the deck's or DRC's report cut, missing or garbage |
| EM margin and the rail report | tests/test_layout_gates.tcl em, tests/test_view_gates.tcl (layout) | target x (1 -/+ 1e-3); a rail row one step under its target | one row BELOW among the others | rails.txt missing, empty, without the worst-margin line |
| view size (50 KB) | tests/test_layout_gates.tcl views, tests/test_view_gates.tcl, tests/test_views.tcl -expect (layout) | 51,200 bytes fail, 51,199 pass, also in rcx/, lib/, a dot-file, a dot-folder and on a real view file | every CI instance present and in the library | no instance folder, a missing or empty folder |
| structure (compiler/tiler/structure.tcl) | tests/test_structure.tcl 4 1 and 4 4 -cases lane (layout) | left or right dummy missing, a slice too many or too few, a ring side cut, no contacts on one side, a ring gap of difftap.3 (.mag and .gds) | on tst_tx_s4_l4 one lane pointed at a variant lane cell: that lane named alone; a lane row too many or too few | missing .mag/.gds, a GDS cut or without its end record, random bytes, a cell the GDS lacks, a lane .mag missing, cut, empty or garbled |
| model sections (compiler/lib/ngspice.tcl modellib; issue 'The resistor and capacitor process corners'; the pairs' mismatch sections <mos>_<rc>_mm, issue 26) | tests/test_models.tcl and -selftest 1 (gates) | a pair's res_high_po or cap_mim ratio 0.1 % + 1e-5 off its R/C section's ratio fails, on each side, 0.1 % - 1e-5 passes; an nfet or pfet current off in its last digit fails; a pair's mismatch section (fixed seed) against the kit's <mos>_mm: R and C by the R/C ratio, MOS currents exact and not the pair's | sf_ll planted with its R/C half from hh, its MOS half from fs: the text and the simulation check each fail sf_ll alone while every other pair passes; the first mismatch section of a pair (ff_hl_mm today) planted without its mismatch lines (MC_MM_SWITCH=0) and with its R/C half from hh: each fails it alone | sf_ll's file missing, cut before `.endl`, an include of a file that is not there (each fails sf_ll alone); an R/C section that moves neither device; a missing kit (PDK=nokit): one error line, nothing written |
| conditions (spec/spec.tcl the one home; tests/test_conditions.tcl, end of make test) | tests/test_conditions.tcl -selftest 1 (gates) | a result at 126 C and at -41 C, at 1.9 V and 1.70 V; a condition of spec's sets that is not of the file's form (ss 27 C 1.8 V in a short-form file); an MC run outside the MC conditions (<corner>_mm of ::tst::spec::mc_conditions), a pair's mismatch section at a short condition that is no MC condition; every MC condition a condition of the short form (the real spec) | one result of a file, one run folder, one datasheet condition missing or extra, one source line (a stale pair name in a comment, 126 C in a source), each failing alone | an unknown corner (`xx`) and a pair spec does not have (`tt_ll`), a garbled results file, a result without a condition or not a dict, an empty or missing results folder, a garbled run-folder name, an unparseable datasheet, a check_corner or characterisation of its own |
| long-form extremes (bench/extremes.tcl -> spec/extremes.tcl, GENERATED in make scan; the MC conditions built from them, ::tst::spec::mc_conditions) | tests/test_extremes.tcl (gates: the committed file as the script writes it from its entries, every MC condition one of the short form) and -selftest 1 (gates) | planted long-form results with unequal figures at two short conditions in both orders: least swing, greatest swing, VOCM min / max / worst magnitude with its sign, supply current each at its own condition; a copy of the script with min and max swapped fails them; extremes with the least swing off the short form fail the MC check | the generated file with one value, one condition or one comment's figure edited by hand fails | results missing, empty, an empty list, garbled, a result not a dict, a failed run, a condition of the form without its result, a result off the form, a figure NaN, empty or missing, no lane figures: one `extremes: error:` line, exit 1, nothing written |
| environment | tests/test_env.tcl (gates), tests/test_ci_run.tcl (gates), tests/unit/test_compiler.tcl (unit) | one ngspice thread per run (read from the process; a planted 2-thread run fails), one folder per parallel deck; the schematic netlist replaced whole when a bench netlists it again (a reader beside three rewrites reads it whole every time; the in-place write of before, planted on a copy by tests/cases/dut_inplace.patch, is read half-written) | make deps: each of the ten tools missing, a klayout without Ruby or Python, python3 without venv/ensurepip; the exact tool set | missing kit (PDK=nokit, PDK_ROOT unset, empty, wrong) for tst.tcl, build.tcl, leafcheck, make layout, run.tcl, sweep, signoff, cace_run, cace/gen: one error line, nothing written; requirements.txt not pinned; .ci/run on stubs (install order, only what is absent, no root, HOME) |

## The supply-network bench (tests/test_pkg.tcl)

The package-model bench (bench/run.tcl pkg, docs/pkg.md) and its judge: the die supply's bounce
printed per condition, every transient row by tests/check_spec.tcl against the package bench's
entries of the unmet list. `tests/test_pkg.tcl -selftest 1` runs first in make test's stage
`pkg s4_l1` (no simulation, ~5 s; then the bench on the R-C view of s4_l1 at tt); planted cases:

* package values: the startup_pkg and pkg decks (one and four lanes) carry the R and L of
  `::tst::spec::package`, and two planted sets of values in the table reach the decks (nothing
  retyped in the bench); a model without a rail's r or l, without the VSS rail, with r < 0, l = 0
  or l in text is refused; `::tst::bench::package_lines` holds no number of its own;
* wiring: the DUT's VDD and VSS on vdd_die and vss_die (the transient bench's on vdd and 0), the
  two inductors the only elements on the die nodes, the pads and every source on the board
  ground, the decks without the package free of it, the rails written after the lanes for the
  pkg analysis, the pkg bench starting from the package start-up bench, and its state read
  without the package's four nodes (a state without one of them is an error);
* analysis (bench/analyse.tcl pkg on a planted record): dips of 30 mV (vdd_die) and 12 mV
  (vss_die) inside the window read 30 / 12 / 42 mV, dips of 200 / 100 mV before the window are
  left out, the transient figures and the .data columns (tran's, then the bounce) as planted; a
  record without the rails' columns or with one: no figures, the reason in .err;
* judge: each bounce figure of one condition of three missing, NaN, Inf, negative, empty or text
  fails naming it; a condition without a run, a failed run, no results, a garbled or missing
  results file fail; the swing a thousandth of its band past the limit at tt fails unlisted,
  is XFAIL with a package entry, fails with a plain row entry (which does not excuse it), and a
  thousandth inside with the entry is XPASS (fails); lane 2 of four past its eye height fails
  alone; a failing result of another bench in the file is not judged as the package bench's; a
  package entry is not read by the check of the bench without the package; the real list's
  package entries have the row fields and the list validates.

## Not covered, with the reason

* The netgen setup, the KLayout decks and CACE are the kit's and PyPI's: their own behaviour is
  read through their outputs (committed fixtures and replayed outputs), not tested.
* The R-C rshunt comparison is not in make test (CPU: unmet ci-rshunt-rcx; `make rshunt-rcx`).
* The split-against-single agreement on s4_l4 and at the two extreme corners is not in make test
  (CPU: unmet ci-split-corners; `make bench-split`); make test runs it on s4_l1 at tt.
* The R-C view of s4_l4 is not simulated in make test (its view is built, LVS-checked and its
  capacitance per net tested): CPU, unmet ci-rcx-s4l4-rest; `make signoff-ci-l4`, `make signoff-short`.
* On the R-C view of s4_l1 make test runs the transient at the ci form's three conditions, the
  loop gain at tt only and the 2-run mismatch MC at the ci form's MC condition (the least swing);
  the loop gain at the two extremes and the MC at the sign-off forms' other MC conditions are not
  in make test (CPU: unmet ci-rcx-s4l1-rest; `make signoff-ci-l1`, `make signoff-short`). The MC
  seed repeat runs in make test on the schematic at tt (stages mc and mc seed).
* The brief's fault 3 as written (Cbottom shrunk) is not caught (unmet fault3-shrunk; issue
  "Fault 3, Cbottom shrunk").
