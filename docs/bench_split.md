# The transient bench as two benches: a start-up bench and a PRBS7 bench from its state

Issue "Post-layout benches at a quarter of today's cost". Every number below was measured by a
run named beside it: ngspice-45, one thread per run (`::tst::ng::command`, `.spiceinit` with
`num_threads=1`), one run folder per run. CPU seconds are those of the ngspice process and its
in-deck analysis (`::tst::ng::child_cpu`, bench/run.tcl). Unless said otherwise they come from
the 8-core machine on 2026-12-18, at most 8 runs at once on 8 cores. ngspice's transient iteration
counts are given beside the CPU seconds: they are exact and do not depend on the machine's load.

## What the benches are (bench/lib/benches.tcl)

* **Start-up bench** (`startup`; `startup_farend` with the far-end load): power-up (VDD ramped from
  0 V in 10 ns, every node uncharged), the CMFB clock, and on every lane a DC-balanced square wave
  of 25 UI high and 25 UI low until `tsettle` = 1.2 us (the 1.0 us settling limit plus two clock
  periods), at a largest step of 1 ns (`tmax_startup`). It judges CM settling and nothing else:
  the CM averaged over one clock period, last entry into +-10 mV of the window's last clock
  period (bench/lib/analyse.tcl `cm_settle`). At the state instant `trestore` = 1.1885 us it
  writes every node's voltage (`wrnodev`, as `.ic` lines): mid-bit in the middle of the square
  wave's last half period (no data edge within 11 UI), 88.5 ns into the 100 ns clock period (its
  low phase, 11.5 ns from its next edge). A PWL corner on a spare node puts a time point on the
  instant; the run stops there, writes, and resumes.
* **PRBS7 bench** (`tran`; `farend`): the same DUT, load and options; VDD a DC source; the CMFB
  clock and each lane's data are the sources of the start-up bench seen from `trestore` on
  (t' = t - trestore); every `.ic` line of the state, **without `uic`** (ngspice's transient
  operating point holds every written node and solves the device-internal ones). It warms up for
  two CMFB clock periods (to 1.4 us on the start-up bench's time axis) and measures the window of
  381 bits, three PRBS7 periods: swing of both data states, delta-VOD, VOCM, eye height and width,
  jitter, edges, DCD, dynamic CM and supply current (the analysis adds `trestore` to its time
  axis, so the window is the single bench's, on the same bits and clock phase). Its analysis
  refuses a state file of another instant, one without nodes, or none (no figures, the run fails).
* **Single bench** (`single`): start-up window, warm-up and window in one transient at the 50 ps
  step: what the project ran before, kept as the reference of the agreement test
  (tests/test_bench_split.tcl) and nowhere else.
* bench/run.tcl `tran` runs the start-up bench in `<rundir>/startup/` and then the PRBS7 bench in
  `<rundir>`, and merges their figures into the one result the checker, the MC report, the faults
  and the datasheets read (with `cpu` and `iterations` of each deck). CACE: the datasheet has a
  start-up and a PRBS7 parameter per condition (cace/gen.tcl); bench/cace_run.tcl runs CACE on the
  start-up parameters, then on the PRBS7 parameters, whose template includes the state file of its
  condition (build/cace/<dut>/state_<form>/, emptied before each run), and merges the two runs of
  each condition.
* The transient benches simulate a copy of an R-C view with its includes inlined and every '#'
  of Magic's node names written '_h' (bench/lib/dut.tcl `simnet`: in the run folder for
  bench/run.tcl, as CACE's rcx netlist for bench/cace_run.tcl; see "How the state is carried").
  The views keep Magic's names: the tiler's LVS of the R-C view excuses unmatched Magic-named
  subcell ports by their '#' (layout/lib/checks.tcl), and renaming them in the view failed that
  step (first clean-clone run of this issue).

## 1. How the state is carried (prototype, 2026-12-17)

* `snsave` / `snload`: ngspice-45 segfaults on `snload` + `resume` with `.option klu` (any deck)
  and with `rshunt=1e12` (even one nfet); KLU is every bench's solver and rshunt is what lets the
  R-C view's operating point converge. A snapshot also only continues the same transient.
* `wrnodev` + `.ic` with `uic`: the kit's BSIM4 models have `rbodymod = 1`, so every device has
  internal body nodes that `wrnodev` does not write (1245 equations for 160 written nodes on the
  s4_l1 schematic); with `uic` they start at 0 V: VOCM -0.61 mV at 5 ns, still -0.05 mV at 170 ns.
* `wrnodev` + `.ic` without `uic`: the operating point holds the written nodes and solves the
  rest; CM within 0.34 mV at once and within 2 uV after 20 ns (s4_l1 schematic, tt).
* `wrnodev` leaves out every node whose name holds '#' (ngspice's mark of a device-internal node).
  Magic names unlabelled nets that way, among them the SC-CMFB capacitor plates of the R-C view
  (`m1_978_7301#` ...): restored in the clock's low phase they were set from DC, and VOCM read
  1.05 mV (254 bits) / 1.80 mV (127 bits) off; with the names changed, 0.004 / 0.014 mV. Hence
  the simulation copy (`simnet`).

## 2. The window (every form: 381 bits)

The window holds whole PRBS7 periods (3 x 127 UI) and three whole CMFB clock periods, and a
period later the pattern sits 27 ns later in the 100 ns clock (0, 27, 54 ns), so every bit of the
pattern falls in both halves of the clock at least once; with 254 bits 69 of the 127 bits fall in
one half only (tests/test_bench_split.tcl -selftest checks all three on the bench's constants).
The forms (short, ci, typ, long) differ in their conditions only: their start-up and PRBS7 decks
are the same text (checked by the same selftest), so no form reads a row better than the long
form. Before, the 127-bit short form read the dynamic CM 10 mV lower than the 254-bit long form
(143.1 against 153.0 mV, R-C, sf -40 C 1.89 V).

How much the window's place moves a figure: one continuous single-bench run of 1000 bits from
1.4 us (schematic s4_l1 sf -40 C 1.89 V; R-C s4_l1 tt 27 C 1.8 V), windows of each length
starting every 10 ns over 1.4-2.4 us; spread = largest - least over the starts:

| window | schematic sf -40 C 1.89 V: VOCM spread | dynamic CM spread | R-C tt: VOCM spread | dynamic CM spread |
|---|---|---|---|---|
| 254 UI (two PRBS7 periods) | 2.49 mV | 7.73 mV (119.8-127.5) | 8.79 mV | 8.69 mV (60.4-69.1) |
| 300 UI (three clock periods alone) | 2.21 mV | 7.98 mV | 6.81 mV | 8.69 mV |
| 381 UI (three PRBS7 periods) | 1.69 mV | 5.62 mV (122.2-127.8) | 7.02 mV | 8.49 mV (61.2-69.7) |
| 508 UI (four PRBS7 periods) | 0.89 mV | 2.83 mV | 5.06 mV | 7.78 mV |

The CM of the R-C view wanders slowly (100 ns block means 888.8-902.4 mV over 1.0-2.4 us, tt), so
no affordable window pins its mean to better than several mV; the dynamic CM over 1000 bits reached
129.2 mV on the schematic at sf -40 C 1.89 V against 122.7 mV over the 381-bit window. Both rows
keep wide margins (VOCM +-50 mV, dynamic CM 150 mV), and the datasheets state the window.

## 3. Settling measures settling

The start-up bench's data is a DC-balanced square wave with two whole periods in each clock
period (one in each 50 ns phase): the 1-clock CM average holds neither the pattern's wander nor
the clock ripple. Under PRBS7 that average wandered by +-5 mV (R-C s4_l4, sf -40 C 1.89 V), half
the +-10 mV band, and lane 1 once read 1.11 us "settled" only because of a -10 mV excursion. The
choice and its reason are in spec/spec.tcl (row cm_settle) and docs/milestone1.md; the limit
(1.0 us) is unchanged.

Start-up bench step and pattern (schematic s4_l1, tt 27 C 1.8 V; CM settling; the PRBS7 bench's
figures from each start-up against the single bench):

| start-up | iterations | CPU s | CM settling | VOCM of the window |
|---|---|---|---|---|
| 10 UI halves, tmax 200 ps | 34,231 | 21.4 | 357.6 ns | 901.444 mV |
| 10 UI halves, tmax 500 ps | 28,367 | 16.6 | 357.1 ns | 901.430 mV |
| 10 UI halves, tmax 1 ns | 26,681 | 15.5 | 357.8 ns | 901.461 mV |
| 25 UI halves, tmax 1 ns (taken) | 14,452 | 11.2 | 356.6 ns | 901.458 mV |
| single bench, 10 UI halves at 50 ps (reference) | | | 356.6 ns | 901.465 mV |

## 4. Warm-up: two CMFB clock periods (200 ns)

After the square wave the CMFB has to move from the square wave's CM to PRBS7's. The prototype
restored a square-wave state into a PRBS7 window and compared every figure with a continuous
PRBS7 run over the same window, for warm-ups W of 1 to 170 ns: within every tolerance from
W = 20 ns (schematic), 50 ns (R-C s4_l1) and 100 ns (every lane of R-C s4_l4; VOCM 0.664 mV off
at 100 ns, 0.244 mV at 174.5 ns, the slowest figure). Two clock periods leave margin over the
measured 100 ns; the agreement test below holds the result at every condition it runs.

## 5. Agreement with the single bench (tests/test_bench_split.tcl)

Tolerances (spec/spec.tcl `::tst::spec::split_tol`): swing levels, delta-VOD and VOCM 1 mV; eye
height and dynamic CM 5 mV; edges, eye width, jitter and DCD 3 ps; supply current 0.5 %; CM
settling one CMFB period (100 ns). The dynamic CM's 5 mV: it is the extreme of the simulator's
time points like the eye height; the CM dip that sets it is ~200 ps wide and sampled every
30-35 ps, and the two benches (different step sequences) read its bottom 2.2 mV apart at
1546.5 ns (R-C s4_l1 fs -40 C 1.71 V: 813.09 against 815.25 mV), 1.87 mV on the figure.

Largest |split - single| as a fraction of its tolerance, every figure of every lane (R-C views,
2026-12-18; the tables are written to build/bench_split/rcx/<dut>/compare.md):

| instance, conditions | largest fraction | next |
|---|---|---|
| s4_l1 tt 27 C 1.8 V, fs -40 C 1.71 V, fs 125 C 1.89 V | dynamic CM 0.37 (1.87 mV, fs -40 C 1.71 V) | eye width and jitter 0.19 (0.58 ps) |
| s4_l4 tt 27 C 1.8 V, fs -40 C 1.71 V, fs 125 C 1.89 V, four lanes | fall time 0.46 (1.38 ps, fs -40 C 1.71 V, lane 3) | eye width and jitter 0.43 (1.29 ps, same lane); rise time 0.27; dynamic CM 0.26 (1.31 mV, lane 2) |

Each run's CPU is the CPU seconds of the ngspice process that ran the deck, read by the deck's
own analysis when the transient is done (compiler/lib/ngspice.tcl `deck_cpu`, written to
BASE.cpu), so a plain run and a CACE run are measured alike; the iterations are ngspice's
`rusage` count in its log. The host's speed drifts within minutes (the PRBS7 deck of R-C s4_l1 at
tt took 81 s alone on one core, then 50 s and 72-77 s two at a time, 2026-12-18), so a CPU ratio
holds only between runs side by side: the test runs the two benches of a condition at once.

The s4_l4 table at its three conditions comes from `tclsh tests/test_bench_split.tcl -dut
tst_tx_s4_l4 -form ci -jobs 4` (2026-12-18, 1044 s wall) on 6 cores that a sign-off run shared:
its iteration ratios were 0.713x, 0.717x and 0.702x, but its CPU ratios 0.802x, 0.780x and 0.510x
(the same tt runs read 0.647x on an idle core): CPU seconds of runs that share cores carry that
noise, the iteration counts do not.

## 6. Cost

Split bench (start-up + PRBS7) against the single bench over the same 381-bit window, side by
side (tests/test_bench_split.tcl), CPU s / ngspice transient iterations:

| instance, condition | start-up | PRBS7 | split | single | ratio CPU | ratio iterations |
|---|---|---|---|---|---|---|
| R-C s4_l1 tt 27 C 1.8 V | 15.5 / 12,827 | 56.8 / 61,938 | 72.4 / 74,765 | 100.9 / 117,488 | 0.717 | 0.636 |
| R-C s4_l1 fs -40 C 1.71 V | 17.3 / 12,977 | 56.5 / 62,645 | 73.8 / 75,622 | 106.5 / 118,207 | 0.693 | 0.640 |
| R-C s4_l1 fs 125 C 1.89 V | 15.5 / 12,372 | 54.2 / 58,088 | 69.8 / 70,460 | 95.8 / 113,030 | 0.728 | 0.623 |
| R-C s4_l4 tt 27 C 1.8 V | 50.3 / 13,332 | 258.7 / 94,863 | 309.0 / 108,195 | 477.3 / 151,691 | **0.647** | 0.713 |

The bench of the day the issue was filed (PRBS7 from power-up, the 127-bit window at 1.2 us,
1.33 us at the 50 ps step; the single deck with those constants) on the same machine: R-C s4_l1
tt 115.5 s / 139,347 iterations, R-C s4_l4 tt 699.7 s / 216,062 iterations. The split, with three
times that window, costs 0.63x its CPU and 0.54x its iterations on s4_l1, **0.44x** its CPU and
0.50x its iterations on s4_l4. The issue's target, a quarter for s4_l4, is not met against either
bench: on the unmet list as split-speedup-s4l4 with these figures and the attempts.

The schematic with the mismatch models (tt_mm, seed 3, s4_l1): split 42.0 s / 83,158 iterations
against single 54.7 s / 125,330 (0.77x / 0.66x), and the two decks draw the same devices: swing
0.351274 V in both, VOCM 0.011 mV apart.

### Where the time goes

* The PRBS7 bench is 84 % of the split's CPU on s4_l4: its 200 ns warm-up and 381-bit window at
  the 50 ps largest step (the R-C view's edges and eye need it: 100 ps moved the edges by 6 ps
  and the eye by 6.7 mV). On s4_l4 it takes 25,625 time points (21,638 accepted, 3,987 rejected)
  and 94,863 iterations for 583 ns: 37 accepted points and 163 iterations per ns (s4_l1: 29 and
  106). The start-up bench, at 4 data edges per clock period and a 1 ns step, is 16 %.
* Devices against R-C nodes, s4_l4 PRBS7 bench: of 249.9 s of transient analysis, device
  evaluation (load) 153.0 s (61 %), matrix factorisation 56.9 s (23 %), solve 12.1 s (5 %). The
  schematic of the same instance (no R-C network) runs the same split bench in 219.7 s (start-up
  32.3 s + PRBS7 187.4 s) and 118,768 iterations: 1.85 ms per iteration against 2.86 ms for the
  R-C view, so the R-C nodes add about 55 % per iteration; the devices (with their internal body
  nodes) cost the rest.
* ngspice options on the split bench, R-C s4_l1 tt (reltol kept at its value): `gear maxord=3`
  1.7 % more iterations, `maxord=4` 4.8 % more, same figures; `method=trap` 9.6 % fewer
  iterations but the eye height 3.2 mV and the edges 2.4 ps away from gear's, the swing 0.5 mV:
  not taken. `bypass=1` (device evaluation skipped where the terminal voltages moved less than
  the tolerances): 12 % less CPU (the two runs side by side, 102.4 s against 117.1 s) at 0.4 %
  more iterations, but VOCM 1.17 mV, the dynamic CM 3.3 mV and delta-VOD 0.2 mV away from the
  run without it (2026-12-18): outside the agreement tolerances, not taken. KLU is every bench's
  solver already.
* A further reduction of the R-C view: TICER threshold 10 ps instead of 1 ps (compiler/tiler/build.tcl
  `tau`) on s4_l1: nodes 726 -> 709, split 70.3 s against 72.3 s CPU (within the run-to-run
  spread), every figure within 0.02 mV / 0.3 ps of the 1 ps view's. Parallel R and R-only
  nodes are already merged exactly; the view is near what its devices need.
* The loop-gain bench's settling transient: 0.99 us instead of 1.99 us (bench/lib/stb.tcl) read
  the same gain, UGF and phase margin (R-C s4_l1 at tt, fs -40 C 1.71 V, fs 125 C 1.89 V and R-C
  s4_l4 tt, every lane: within 6e-6 dB and 1e-4 deg) at 28-29 s against 47 s wall (s4_l1) and
  145 s against 236 s (s4_l4); the bench still refuses a point that has not settled.

## 7. CI with the savings

make test runs on the R-C views: s4_l1 at the ci form (tt, fs -40 C 1.71 V, fs 125 C 1.89 V;
tran through CACE and stb) with the 2-run MC; s4_l4 at tt (L4_FORM typ: tran through CACE and
stb, every lane; in the background from the end of the layout stage); the brief's faults in their
short forms (1l and 3l on the R-C view of s4_l1); the far-end bench (schematic, tt); the schematic
short form with its 2-run MC; the agreement test on s4_l1 at tt with the CPU and iterations of
each bench (the SPEEDUP lines); and the CACE-vs-plain comparison on the agreement test's s4_l1
run. bench/cace_run.tcl prints each condition's CPU and iterations per deck (the CPU lines), so
the split bench's cost on s4_l4 is in make test's output too, without a ratio: the single bench
it would be held against does not run there.

What does not fit stays on the unmet list with its CPU: s4_l4 at the ci form's two extremes and
the short form's sf corners (ci-rcx-s4l4-rest; `make signoff-ci-l4`, `make signoff-short`), the
agreement on s4_l4 and at the two extremes (ci-split-corners, `make bench-split`; run outside
make test, section 5; the s4_l4 speed-up, split-speedup-s4l4, from that run), s4_l1's sf
corners (ci-rcx-s4l1-rest).

Why these went:

* A clean-clone run with s4_l4 at the ci form and its agreement at tt (2026-12-18, main b76d368,
  `taskset -c 0,1`, nothing else on the machine's other cores but short runs) took 3803 s for
  make test (63.4 min), every stage green: the background CACE tran of s4_l4 at three conditions
  1995 s, its stb at three conditions 398 s, the agreement test on s4_l4 957 s (single 946.4 s CPU,
  split 756.8 s: that day's host ran the decks at about twice the CPU of the idle-core figures
  above). The two extremes cost about 1.6 times the whole tt run of s4_l4 (tran + stb).
* The next run (main 3a601a8: s4_l4 at tt, its agreement's single bench beside the CACE run,
  judged against it) was stopped at 1680 s after the rshunt stages, 680 s behind the first: with
  two background decks beside the foreground's two, each stage ran slower (schematic short form
  608 s against 389 s), and the single bench alone took 1348 s wall (CACE tran of s4_l4 at tt:
  735 s CPU, start-up 69.8 + PRBS7 665.4). The agreement on s4_l4 costs one single run, as much
  as the transient and loop-gain benches of a condition together: it went to make bench-split.

## Run record

`.ci/run` on a clean clone of main f073111, empty HOME, `taskset -c 0,1`, 2026-12-18 11:29-12:04
UTC (the machine's other six cores idle but for short runs): 2065 s (34.4 min), make test 2034 s,
exit 0, `unmet: 16`. Stage times (s): layout 301 (unit 30 and gates 56 beside it), check-sizing
34, leafcheck 62, fill 46, schematic short form 466, MC 103, rshunt 49 + 22, MC seed 77, R-C
s4_l1 351 (CACE tran at three conditions 134, stb 84, 2-run MC 131), swing by hand 7 + 9, bench
split s4_l1 130, CACE vs ngspice 0, faults 377; R-C s4_l4 in the background from the end of the
layout stage: CACE tran 663, stb 195 (done before the foreground's faults stage).

The host's speed in that run, from its own CPU lines against the idle-core figures of section 6:
R-C s4_l4 tran at tt 599 s CPU (start-up 73.0 + PRBS7 525.9; 1.9x the 309 s of the morning),
R-C s4_l1 split 91.2 s and single 129.3 s (1.26x and 1.28x), their ratio 0.705x CPU and 0.636x
iterations (74,722 against 117,574).

## Reproduce

```
tclsh bench/run.tcl tran   tst_tx_s4_l4 tt 27 1.8 -source rcx -rundir build/x/split     ;# start-up + PRBS7
tclsh bench/run.tcl single tst_tx_s4_l4 tt 27 1.8 -source rcx -rundir build/x/single    ;# one deck
tclsh tests/test_bench_split.tcl -dut tst_tx_s4_l4 -form ci          ;# both, every condition, judged
make bench-split                                                      ;# both instances, ci form
```
