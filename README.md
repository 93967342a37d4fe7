# TransmitSliceTiler

A compiler, written in Tcl, that builds low-voltage LVDS-style transmitters on
SKY130 (sky130_fd_pr, 1.8 V) from unit slices: the switchable-current-source (SCS)
driver of the reference paper (Lee & Li, "Low-Voltage Low-Power SCS LVDS driver
for 1 Gb/s"), re-sized for 130 nm. Milestone 1 (this state): the operating point
recomputed in code, the sizing generated from kit characterisation, transistor-level
xschem schematics of every block, ngspice benches, the specification table and its
checker. Layout: nine Magic leaf cells (drawn by Magic Tcl scripts, layout/cells/, to one
abutment contract, each DRC-clean in Magic and the KLayout deck and LVS-clean; tst_bgr's PNPs
are the kit's fixed cell, referred to in the kit, not copied), and the Magic Tcl tiler that
builds any N x L instance with its views (R-C and LVS netlists, LEF, Verilog, datasheet skeleton).

## Set-up on a fresh machine

    make          # deps (venv with cace under build/), schematics, netlists, layout and views of tst_tx_s4_l1
    make test     # CI: unit tests, the gates' negative tests (checker, sign-off exit codes),
                  # generated-file checks, leafcheck, layout of s4_l1/s4_l4/s2_l1/s16_l1
                  # (DRC, LVS with the port order of every view, structure, views; the LVS step
                  # on damaged copies of s4_l1 and s4_l4; lane and macro area read from each GDS
                  # view by Magic and by KLayout), fill/density, schematic short form (tran + stb at
                  # 8 conditions, 2-run MC, same-seed repeat) + checker, R-C views through CACE
                  # (s4_l1 at tt and two extreme corners, tran, stb at tt; s4_l4's R-C
                  # view built and checked, simulated by make signoff-ci-l4), the split bench against the single bench (R-C s4_l1 at
                  # tt; CPU and iterations of each), CACE vs plain ngspice on every
                  # transient row (R-C s4_l1 tt), the package-model bench (R-C s4_l1 tt: die
                  # supply bounce, every transient row), every net's capacitance of both R-C
                  # views against Magic's C-only extraction, planted faults (FAULTS_CI), the model
                  # sections against the kit and every condition run against spec/spec.tcl; wall time
                  # printed per stage; at the end the unmet list (spec/unmet.tcl) and "unmet: N"

`make SLICES=N LANES=L` picks another instance (N 2..16, L 1..4); bad values stop
with one error line and a non-zero exit.

Other targets: `make oppoint` (re-characterise the kit, rewrite `spec/sizing.tcl`),
`make sim` (short benches), `make scan` (the long form, 144 points: the MOS corners tt ss ff sf
fs with R/C nominal, the kit's R/C corners hh ll hl lh with MOS tt and seven MOS x R/C pairs, each
x -40/27/125 C x 1.71/1.8/1.89 V; tran + stb; docs/rc_corners.md), `make search` (the 64-point pair
search that chose the pairs), `make mc RUNS=N [SEED=S] [SOURCE=rcx]` (mismatch Monte Carlo on the schematic or the R-C view, report with histogram),
`make cace [FORM=short]` (CACE run of the instance's datasheet on the schematic).
Layout: `make layout` (redraw mag/ leaf cells), `make leafcheck` (per leaf cell: Magic
drc(full), KLayout sky130A_mr.drc feol/beol/offgrid, netgen LVS, PNG in build/leaf/),
`make tile drc lvs structure` (one instance; `make lvs` runs netgen on the LVS view and on the
R-C view with parasitics stripped, and fails when the top `.subckt` line of the schematic's, the
LVS and the R-C netlist or the Verilog module lists the ports in another order than
`::tst::ports::top`, or the LEF's pin set differs: netgen matches top-level pins by name, every
user of the views by position), `make views` (view library in
build/views/lib/), `make sweep` (N 2,3,4,8,16 x L 1,2,4), `make faults` (planted faults),
`make signoff` / `make signoff-short` (benches on the extracted views), `make pkg` (the transient
bench with a package model, 1 nH + 0.1 ohm per rail, around the R-C views of both sign-off
instances at the ci conditions: docs/pkg.md), `make bench-split` (the
split transient bench against the single bench on both sign-off instances at the ci conditions).

## Layout of the repository

| folder | what |
|---|---|
| `compiler/` | Tcl compiler: `tst.tcl` (CLI), `lib/characterise.tcl` (ngspice sweeps of the kit), `lib/oppoint.tcl` (paper relations, sizing, headroom), `lib/sizing.tcl` (writes `spec/sizing.tcl`), `lib/schgen.tcl` (xschem writer), `cells/cells.tcl` (transistor-level description of every block) |
| `spec/` | `spec.tcl` (THE specification table), `unmet.tcl` (THE unmet list: every figure not met, every part of the brief not built or not run, with best figure, reason and attempts), `sizing.tcl` (generated sizing; do not edit) |
| `xschem/` | generated schematics and symbols of every block, the lane and the top; `xschemrc` |
| `bench/` | bench templates (`lib/benches.tcl`), plain-ngspice runner (`run.tcl`), CACE runner (`cace_run.tcl`), parallel sweeps (`sweep.tcl`), waveform analysis called by every transient deck (`analyse.tcl`, `lib/analyse.tcl`, `lib/wave.tcl`), PRBS7 (`lib/prbs7.tcl`), loop-gain probe (`lib/stb.tcl`), sign-off driver (`signoff.tcl`), MC report (`signoff_mc.tcl`), datasheets (`datasheet.tcl`), plots (`plot/`) |
| `cace/` | `gen.tcl` (CACE datasheet writer) and the committed long-form datasheets of the sign-off instances |
| `tests/` | checker (`check_spec.tcl`) and its negative tests (`test_checker.tcl`, `test_signoff_exit.tcl`), unit tests, planted faults (`faults/`), `cases/` (inputs the project writes), `fixtures/` (inputs from elsewhere: CACE output format) |
| `layout/` | `contract.tcl` (abutment contract: row height, rails, lane buses, pin grid), `lib/draw.tcl` (drawing library), `lib/checks.tcl`, `cells/<cell>.tcl` (one script per leaf cell), `leafcheck.tcl` |
| `mag/` | the leaf cells (committed source, written by `layout/cells/*.tcl`; leafcheck fails if they differ) |
| `compiler/tiler/` | the tiler (`tiler.tcl`, Magic Tcl), driver `build.tcl`, `structure.tcl`, `viewlib.tcl`, `sweep.tcl`; README with figures |
| `docs/` | `milestone1.md`: reasons of every limit, hand analysis, scan; `gates.md`: every gate of make test and the planted cases that must fail it; `datasheets/` |

## Interpretation recorded here (issue 2)

* A lane is N unit slices; each slice carries Itot/4 = 1.75 mA so that a 4-slice
  lane gives the paper's 7 mA and 350 mV into 50 ohm. Swing scales with N until
  headroom runs out: `build/reports/oppoint.txt` reports the limit (N = 8 at tt).
  The brief's "16-slice four-lane array" is 4 lanes of 4 slices sharing one bias.
* The 50 ohm-per-side termination (centre tap CT) is on die, res_high_po_1p41
  units; the NMOS tail sinks the lane current from CT; the SC-CMFB drives the tail
  gate. The bench adds only 0.5 pF pad/ESD capacitance per output; the far-end
  row adds a 100 ohm receiver.
* The PMOS on-level comes from a replica loop: an OTA forces VX (about 0.61 VDD, a
  divider of res_high_po_0p35 units, the top unit's length the compiler's trim) across
  Rref (4 parallel strings of 18 units of the same res_high_po unit as the termination)
  through a replica PMOS (8 of the slice's 35 fingers, drawn flat as the slice's own finger
  with the same shared source strip, so its p+ source contacts drop what the slices' do), so
  I_slice * R_term = (35/8) * VX * R_unit/12 / (18 R_unit / 4) -- resistor and transistor
  spreads cancel and the swing tracks VDD, about 197 mV/V (compiler/lib/oppoint.tcl
  `swing_trim`, the hand analysis that sets the trim; docs/swing_loss.md, where the
  extracted view's swing went and what was changed). Each divider gate node is tied to
  that level (VPON) by an NMOS
  switch while its source is on; a weak keeper PMOS defines the off level when
  data is idle. The paper's 2 pF/4 pF (0.6 V step) is printed beside our
  Ct = Cb = 0.33 pF (0.75 V step with Cg): sky130's |Vtp| of ~0.77 V needs a larger
  step than 0.6 V to turn the source off (docs/milestone1.md).

## Tools and versions

ngspice-45, xschem 3.4.x, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 (with Ruby and
Python), tclsh 8.6, Icarus Verilog (iverilog, vvp), git, python3 with venv, kit sky130A
(open_pdks) at `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A). Python only inside `build/venv`
(cace, matplotlib, numpy, pinned in `requirements.txt`). `make deps` checks every tool (the
Makefile's `DEPS_TOOLS`), KLayout's Ruby and Python, the venv module and the kit, and names a
missing one in one line; `.ci/run` installs python3-venv and, where absent, iverilog (Debian
packages) before `make test`. A missing kit (`PDK=nokit`, `PDK_ROOT` unset or wrong) stops the
compiler with one `tst: error:` line before anything is written (tests/unit/test_compiler.tcl).

## Notes and gotchas

* ngspice ignores `m=`/`mult=` on the res_high_po_* subcircuits (measured: m=12
  still 600 ohm), so parallel and series resistor units are separate instances.
* The transient benches use `.option klu method=gear`; the default trapezoidal
  integration aborts ("timestep too small") on this circuit with a 20 ps step.
* CACE: `cace/gen.tcl` writes each instance's datasheet (cace_format 5.2; the long-form
  ones of the sign-off instances are committed as `cace/<dut>/<dut>.yaml`) with every
  transient row of the spec table, per lane, as a result of the transient bench. The bench's
  control block runs `bench/analyse.tcl` through ngspice's `shell` when the simulation ends,
  so CACE and plain ngspice (`bench/run.tcl`) report the same figures from the same code.
  `bench/cace_run.tcl` runs a form through CACE and collects the runs; it also checks that
  CACE's Pass/Fail and the values it read equal the analysis' and the spec table's. The sign-off
  transient runs go through CACE; the loop-gain bench (a probe edit of the DUT netlist that a
  CACE template cannot express), the far-end information bench and the mismatch MC run on the
  plain path. `make cace [FORM=short]` runs the schematic.
* Model sections: every deck reads its corner from `build/models/<corner>.lib.spice`, one
  section per file, written by `::tst::ng::modellib` (compiler/lib/ngspice.tcl) from the kit's
  `libs.tech/combined/sky130.lib.spice`: the kit's own sections (MOS corners, R/C corners hh ll
  hl lh, mismatch sections) as the kit writes them, and the MOS x R/C pairs of spec/spec.tcl
  (`<mos>_<rc>`, e.g. `ss_lh`) composed from the MOS section with the R/C section's res/cap lines.
  ngspice reads every section of a library file with all its includes whichever it uses, so one
  section per file costs ~0.4 s per deck where the kit's library costs ~10 s.
  `tests/test_models.tcl` holds the sections against the kit (docs/rc_corners.md).
* ngspice-45 runs BSIM4 device loading on `num_threads` OpenMP threads, 2 unless set in
  `.spiceinit`; `OMP_NUM_THREADS` does not change it. Every ngspice run (benches, CACE,
  characterisation, tests, faults) runs in its own run folder whose `.spiceinit` sets
  `num_threads=1`, always: `::tst::ng::command`/`::tst::ng::batch` write it through
  `::tst::ng::spiceinit` (compiler/lib/ngspice.tcl), and `tests/test_env.tcl` fails on an
  ngspice call that bypasses them and reads the thread count of a run's ngspice process. The
  runners put `JOBS` runs side by side instead (a second thread measured 110 s CPU / 57 s wall
  against 78 s / 79 s on the s4_l1 schematic tran).
* Every bench deck carries `.option rshunt=1e12`: the SC-CMFB nodes float at DC, and without it
  the operating point failed on the R-C views and on the s4_l4 schematic at tt (bench/lib/benches.tcl).
  The transient benches start from power-up (VDD ramped from 0 V at t = 0, every node uncharged),
  so rshunt does not set their start: every figure, the CM settling time included, holds at 1e14
  (352.9 / 352.0 ns, s4_l1 schematic, tt; docs/rshunt.md; `make rshunt-test`, run in make test).
  Started at full supply, the settling time had depended on it (424 ns at 1e12, 315 ns at 1e14).
  The loop-gain bench is compared the same way in make test (schematic, tt), and `make
  rshunt-rcx` compares both benches on the R-C view of s4_l1 (not in make test for time: unmet
  ci-rshunt-rcx; docs/rshunt.md has its figures).
* The swing row is judged on the worse data state for each of its limits: 315 mV on the smaller
  of |VOD(1)|, |VOD(0)| (`vod`), 385 mV on the larger (`vod_max`; spec/spec.tcl `key_max`,
  `::tst::spec::judged`). The checker's min and typ columns are of `vod`, its max column of
  `vod_max`; CACE judges the two as separate results (`vod_<lane>`, `vod_max_<lane>`).
* `spec/unmet.tcl` is the one unmet list: every spec figure not yet met (row, instance, source,
  form, lanes, the conditions it fails at, best measured figure, reason, attempts) and every
  part of the brief not built or not run (cells, benches, faults, sign-off runs, checks make
  test leaves out for time, with their measured CPU). The checker prints a listed failure as
  XFAIL and fails on a failure the list does not name and on a listed condition that passes
  (XPASS); faults.tcl prints a listed missed fault as XMISS and fails when it is caught; the
  other entries carry a probe that fails make test once the gap is closed. `make test` prints
  the list at its end, then `unmet: N`. Entries are open design work, not waivers: no limit
  was changed for them.

## Post-layout sign-off (issue 5)

    make signoff-short     # rcx, s4_l1 + s4_l4 at the 8 short-form conditions (tran via CACE, stb), MC_CI-run MC on s4_l1
    make signoff           # long form: 144 PVT points on both (tran via CACE, stb; farend at tt 27/1.8),
                           # RUNS-run (30) fixed-seed MC on s4_l1; REUSE=1 resumes an interrupted run
    make datasheet         # docs/datasheets/<dut>.md from whatever sign-off results exist
    make fill-check        # KLayout fill of s4_l1 and s4_l4 under build/fill/, kit density checks, DRC of the fill
    tclsh tests/test_mc_seed.tcl          # same seed twice -> same figures (2-run MC)
    tclsh tests/test_cace_vs_ngspice.tcl  # CACE vs plain ngspice on every transient row, same netlist

`bench/signoff.tcl` prints one line per stage with its wall time (views, sim per instance,
MC, MC report, check per instance, datasheets) and writes build/reports/signoff/ (check
tables, MC report + histogram, summary_<form>.txt). Conditions come from
`::tst::spec::conditions`; parallel ngspice runs are capped by `$JOBS`. `REBUILD=auto`
rebuilds a view that is missing or older than mag/; `REBUILD=never` signs off the views as built.
An instance without its xschem symbol (every one but s4_l1 in a clean clone) gets its schematics
and netlists first (`make netlist SLICES=.. LANES=..`).
The checker judges each lane of a multi-lane instance as its own row (`swing/lane2` ...); the
MC rows are judged on the first sign-off instance only.

Notes:
* R-C view (issue 'The R-C views are passive', docs/rcx_passive.md): the tiled cell is flattened
  (its own labels kept, the subcells' dropped) and extracted as one cell with `extresist`; the
  capacitors are the flat .ext's (each net's substrate capacitance over its R nodes by extresist's
  shares, couplings between nets), not Magic's extresist output, which carried each coupling twice.
  No capacitor below zero (the view step fails on one); every net's total equals Magic's C-only
  extraction within 2 % or 0.5 fF (tests/test_rcx_cap.tcl, 0.081 % at most on both sign-off
  instances). The tiler reduces the netlist (compiler/tiler/spice.tcl: parallel fingers of one cell
  instance merged, R-only nodes eliminated exactly, TICER below 1 ps, couplings below 1 fF gathered
  onto the largest coupling of their pair of nets): tst_tx_s4_l1 1164 fingers -> 232 MOS, R 6804 ->
  3245, couplings 5120 -> 861; s4_l4 4392 -> 682, R 24901 -> 9497, couplings 10730 -> 2737; the
  stripped view passes LVS. The reduced s4_l1 view against the unreduced one at tt (2026-12-18,
  before the gathering): swing 320.8 / 320.3 mV, eye 622.1 / 618.4 mV, rise 193.8 / 200.7 ps, CPU
  154 s / 724 s; with the gathering against without (2026-12-20): CPU 374.5 s / 580.7 s on a busy
  machine, every figure within 0.6 ps and 0.3 mV (docs/rcx_passive.md).
* The transient bench is two decks (bench/lib/benches.tcl; docs/bench_split.md). The start-up
  bench: power-up and a 1.2 us start-up window in which D carries a DC-balanced square wave (25 UI
  high, 25 UI low) at a 1 ns largest step; CM settling is judged against the window's last clock
  period, and every node's voltage is written (`wrnodev`) at 1.1885 us. The PRBS7 bench starts
  from that state (.ic lines, no `uic`): two CMFB periods of PRBS7 warm-up, then the measured
  window of 381 bits (three PRBS7 periods, every form) from 1.4 us. Measured on one idle core,
  2026-12-18 (tests/test_bench_split.tcl): R-C s4_l1 72 s CPU against 101 s for the same window in
  one deck (0.72x), R-C s4_l4 309 s against 477 s (0.65x); every figure within the tolerances of
  `::tst::spec::split_tol`. The benches simulate a copy of an R-C view whose Magic '#' node
  names are written '_h' (`wrnodev` leaves '#' nodes out; bench/lib/dut.tcl `simnet`). CACE
  runs the start-up parameters first, then the PRBS7 parameters (bench/cace_run.tcl).
* Loop gain (`stb`) runs on the R-C view. The probe breaks the loop at the CMFB's output, found by
  structure: in the hierarchical schematic between the CMFB instance's VB port and the lane's bus;
  in the flat R-C view VB is the net joined to TXP<i> and TXN<i> by the CMFB's sense MIM capacitors,
  the CMFB's own terminals on it (the plates of those capacitors, its switches' source/drain) move
  to the probe's x node and the lane's VB wiring with the tail gates stays on y
  (bench/lib/stb.tcl `flat_find`, tests/test_stb_flat.tcl).
* make test (CI, 2 cores): R-C s4_l1 at the ci form's tt, sf_lh -40/1.71 (least swing) and ss_lh
  -40/1.89 (largest supply current) (tran through CACE), its loop
  gain at tt (the other two conditions and the 2-run MC: unmet ci-rcx-s4l1-rest, `make
  signoff-ci-l1`); the R-C view of s4_l4 is built and checked (LVS, capacitance per net)
  but simulated outside make test (unmet ci-rcx-s4l4-rest, `make signoff-ci-l4`); the split-against-single
  agreement on s4_l1 at tt (s4_l4 and the extremes in `make bench-split`) with the CPU and
  iterations of each bench (the SPEEDUP lines; the CPU lines of s4_l4's CACE run), and the
  CACE-vs-plain comparison at tt; `make signoff-short` runs both instances at the 8 short-form
  conditions (tran + stb) and `make signoff` the 144-point long form. CPU per run at 1 ngspice
  thread on the flat R-C views, 8-core machine shared, 2026-12-19 (before the couplings were
  gathered, which took a third off s4_l1's transient): s4_l1 tran 154-258 s, stb 110-140 s; s4_l4
  tran about 1460 s, stb 550-620 s (the hierarchical views of before: 70-74 s, 28-42 s, 309 s, 145
  s; docs/rcx_passive.md, 'What moved'). The host's speed varies (the same decks took 1.3-2x that
  CPU in the clean-clone runs): docs/bench_split.md, 'Run record'. make test runs its layout
  stages beside its schematic stages, and the package bench beside the split test.
* CACE 2.13 (`build/venv`): its log prints xschem's "undriven node"/"open net" lines as ERROR
  (the bench nets are driven from the code block): harmless. bench/cace_run.tcl reads every
  run's analysis and CACE's summary.md, and exits 1 on a missing run, a verdict or value that
  differs from the analysis', or a CACE exit code that disagrees with CACE's verdicts (CACE exits
  2 when a result fails), a summary.md row it cannot read or a judged result without exactly one
  verdict per condition, or a run folder whose .spiceinit does not set one ngspice thread; it
  exits 2 when CACE judged a result Fail, and bench/signoff.tcl then
  requires the spec check of the same results to show that row failing (or on the unmet list). `-source rcx` copies the tiler's
  R-C view to build/cace/<dut>/netlist/rcx/ and the tiler's GDS to build/cace/<dut>/gds/ (CACE's
  rcx source refuses to run without a layout, and re-extracts when the layout is newer than the
  netlist, so the GDS is dated before the copied view). CACE is started in the repository root
  (the datasheet names the project .spiceinit relative to it).
* Density: the kit deck `met_min_ca_density.lydrc` checks only a *maximum* density (clear area
  >= 40 %) over the boundary layer 235/4, so it passes these cells with or without fill; the
  minimum densities (35 % li/met1-4, 45 % met5, from `libs.tech/magic/check_density.py`, 700 um
  windows, larger than these cells) are what fill fixes: unfilled met1 is 17-20 %, met5 0 %.
  `make fill-check` applies both to the whole cell as one window. The DRC deck reads only the
  drawing datatype of the metals, so the fill is checked as a copy drawn on it (a planted 0.05 um
  gap is caught as m1.2). FOM/poly fill is not generated (chip-level).
