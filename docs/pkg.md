# The supply-network bench: the package model (issue 47, 'The R-C views are passive')

The transient benches feed the macro from an ideal supply: VDD is a voltage source on the VDD pin
and VSS is the simulator's ground. A packaged die sees its supply through the package: a bond wire
per rail. This bench puts that wire in series with each rail and asks what the macro, as drawn, does
with it: how far its own supply moves under PRBS7 at 1 Gb/s, and which rows of the specification
table it still meets.

## The model and its reason

`spec/spec.tcl`, `::tst::spec::package` (the one home of the values; the bench reads them, the
gate proves it):

| rail | series R | series L |
|---|---|---|
| VDD | 0.1 ohm | 1 nH |
| VSS | 0.1 ohm | 1 nH |

Reason: one bond wire per rail of a QFN-style package. The usual figure for a 25 um wire is
1 nH per mm, so a 1 mm wire gives 1 nH; the wire's resistance (about 0.05 ohm per mm of 25 um gold)
with its two bonds and the lead frame gives about 0.1 ohm. One pin per rail, the worst case of a
macro that shares no supply pins. Behind the pins the board supply is ideal (its own decoupling).
Nothing is added on the die: the macro is judged as drawn, with whatever capacitance between its
rails the view holds. The issue's first attempt (0.5 ohm per rail and 0.1 ohm source resistance,
no L, around the old R-C view) diverged; this model has the L and a smaller R.

## The bench

`bench/run.tcl pkg DUT CORNER TEMP VDD` (bench/lib/benches.tcl, kinds `startup_pkg` and `pkg`) is
the split transient bench with the package added and nothing else changed: the same sources, pads,
steps, state instant, warm-up, 381-bit PRBS7 window and in-deck analysis (bench/analyse.tcl).

* The DUT's VDD and VSS pins are the nodes `vdd_die` and `vss_die`. Each reaches the board through
  its rail's L then R: `vdd_die - L - vdd_pkg - R - vdd` (the ideal supply `Vdd vdd 0`) and
  `vss_die - L - vss_pkg - R - 0`.
* The pads' capacitance (0.5 pF per output) and the sources of D and CKCM stay on the board ground
  0, as in a package, where the pad load returns on the board and only the die's own return current
  flows through the VSS wire. The supply current (`idd`) is read at the board source.
* The start-up bench (`startup_pkg`) powers the die up through the package, judges CM settling and
  writes the state. The PRBS7 deck (`pkg`) reads that state without the package's four nodes
  (`::tst::bench::pkg_state`): its operating point solves them with the inductors as shorts. Held
  at the state's 6-digit values the ends of an inductor differed by microvolts, the operating point
  drove a large current through it and the transient crept on at 1e-15 s steps (schematic s4_l1,
  tt: 1e-14 s after 2 min); without those lines the deck runs as fast as the transient bench's.
* The PRBS7 deck writes v(vdd_die) and v(vss_die) after the lanes' outputs. `::tst::an::run_pkg`
  (bench/lib/analyse.tcl) runs the transient bench's own analysis on the lanes (every figure of
  tran, the same .data columns) and adds, over the measured window, the peak-to-peak of the die
  supply v(vdd_die) - v(vss_die) (`vdie_pp`) and of each rail against the board ground (`vdd_pp`,
  `vss_pp`). bench/run.tcl prints them on a `SUPPLY` line.

`tests/test_pkg.tcl -dut DUT -source rcx -form ci -run 1` runs the bench at the form's conditions
(JOBS at a time, one ngspice thread each, run folders `build/pkg/<source>/<dut>/<condition>/`),
prints one `BOUNCE` line per condition and judges every transient row (the rows of bench tran) with
tests/check_spec.tcl, per lane on the four-lane instance. A condition without a run, a failed run or
a bounce figure that is missing or not a number >= 0 fails.

The unmet list: a row that fails under the package stands on spec/unmet.tcl as an entry with
`bench pkg` and the row fields of a row entry (row, dut, source, form, lanes, at, figure). It is of
kind `target`: the checks of the benches without the package (which judge row entries by row,
instance, source and form, and would find the same row passing there: XPASS) do not read it;
tests/test_pkg.tcl hands the package entries, and only those, to check_spec as row entries. A row
that also fails without the package needs a package entry of its own.

    make pkg        # both sign-off instances, R-C views, ci conditions (tt 27/1.8, fs -40/1.71, fs 125/1.89)
    make test       # stage "pkg s4_l1": the gate (test_pkg -selftest), then s4_l1 R-C at tt 27 C 1.8 V

## Figures

All runs on this machine (8 cores, shared with other simulations), one ngspice thread per run, the
bench's fixed PRBS7 pattern (no random element), run folders under build/pkg/.

`make pkg` with JOBS=3: started 2026-12-19 01:00:56, ended 01:27:23 UTC (1587 s wall; s4_l1 296 s,
s4_l4 1286 s), exit 0, every failing row XFAIL on the entries below. The views: the flat R-C views
('The R-C views are passive'; one `.subckt` whose body continues in `rcx/<cell>.p<k>.spice` parts,
no negative capacitor), rebuilt at 00:54:23 (s4_l1, md5 of the top file and its parts
371a91d144cd) and 00:56:34 (s4_l4, b8d6c52874be) from the work tree on main dee0790, unchanged
through the run. The first `make pkg` (00:20:08-00:44:06, before the entries: exit 2) ran s4_l1 on
the view of main 12f4e9d (built 2026-12-18 23:27) with the same figures to 0.1 mV, and s4_l4 on a
view built at 00:23:39 with small couplings grounded, which the extraction's author then dropped;
its figures were within 5 mV and 3 ps of these (dynamic CM and VOCM the most apart).

### tst_tx_s4_l1, R-C view (make pkg, ci conditions)

Figures in mV unless marked; "without" is the transient bench without the package on the view of
12f4e9d (make signoff's ci form through CACE, build/results/rcx/tst_tx_s4_l1_signoff_ci_cace.tcl,
2026-12-18 23:37; at tt bench/run.tcl tran gave the same figures).

| condition | die supply p-p | vdd_die p-p | vss_die p-p | swing (smaller / larger) | without | eye height | trise / tfall ps | dyn. CM | without | VOCM err | settle ns | idd/lane mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.8 | 125.2 | 95.1 | 92.2 | 334.0 / 337.3 | 320.8 / 325.4 | 636.6 | 184.3 / 185.4 | 135.5 | 71.6 | -6.2 | 366.1 | 9.29 |
| fs -40 1.71 | 105.3 | 86.6 | 83.8 | **313.3** / 319.5 | 301.0 / 307.8 | 592.9 | 178.5 / 179.9 | 121.5 | 69.7 | 0.3 | 383.0 | 8.84 |
| fs 125 1.89 | 158.9 | 102.4 | 103.1 | 349.4 / 350.4 | 338.9 / 339.0 | 670.2 | 189.3 / 193.8 | **166.9** | 89.5 | -16.0 | 365.4 | 9.53 |

Eye width 992.1-996.1 ps, swing imbalance 1.0-6.2 mV, every condition. Fails: the swing at fs -40
C 1.71 V (as without the package: unmet swing-s4l1-rcx; with it pkg-swing-s4l1-rcx) and the
dynamic CM at fs 125 C 1.89 V (pkg-dyncm-s4l1-rcx). CPU per run 293-295 s (start-up 65-72 s,
PRBS7 221-230 s; 223-240 s in the first make pkg), 3 side by side.

### tst_tx_s4_l4, R-C view (make pkg, ci conditions), every lane

| condition | die supply p-p | vdd_die p-p | vss_die p-p | swing, larger state, lanes 0-3 | without | trise ps, lanes 0-3 | tfall ps, lanes 0-3 | dyn. CM, lanes 0-3 | without |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.8 | 230.4 | 174.0 | 168.8 | 376.1 375.9 375.2 367.1 | 324.4-332.1 | **338.1 324.5 327.0 335.6** | **360.3 363.1 354.0 375.1** | **222.1 215.0 212.2 212.5** | 76.3-82.6 |
| fs -40 1.71 | 181.8 | 146.7 | 142.8 | 350.4 350.1 349.5 341.3 | 306.0-313.8 | **308.2 306.6 312.1 306.1** | **344.9 345.0 338.0 367.6** | **187.3 181.2 180.8 177.9** | 71.6-77.4 |
| fs 125 1.89 | 308.4 | 214.2 | 212.5 | **411.2 411.1 410.5 402.5** | 341.5-348.8 | **378.0 375.0 377.8 385.3** | **399.2 399.0 397.9 405.8** | **293.7 279.6 278.4 276.7** | 90.0-94.3 |

"Without": make signoff's ci form through CACE on the view of 12f4e9d (2026-12-19 00:03). The
smaller data state (the swing's lower limit): 338.9-348.9 mV at fs -40 C 1.71 V (303.7-312.4
without the package: the swing passes there under the package), 364.8-374.9 mV at tt. Eye height
574.2-660.4 mV, eye width 950.7-972.6 ps, swing imbalance <= 2.4 mV, VOCM error -28.6..-0.8 mV,
CM settling 336.7-424.5 ns, idd 8.28 / 8.67 / 8.95 mA per lane (fs -40 / tt / fs 125): all pass.
Without the package: trise 184.4-194.2 ps, tfall 188.6-199.4 ps. Fails: pkg-swing-s4l4-rcx,
pkg-trise-s4l4-rcx, pkg-tfall-s4l4-rcx, pkg-dyncm-s4l4-rcx. CPU per run 1122-1283 s (start-up
170-211 s, PRBS7 952-1072 s), 3 side by side.

### make test's stage (s4_l1 at tt)

`tclsh tests/test_pkg.tcl -selftest 1 -dut tst_tx_s4_l1 -source rcx -form typ -run 1` run by
hand 2026-12-19 00:46:33 on the view of 00:26:42, beside four other simulations: selftest 92 ok;
die supply 125.24 mV p-p (vdd_die 95.06, vss_die 92.20); swing 333.5 / 337.3 mV, eye 636.2 mV,
trise / tfall 184.3 / 185.4 ps, dyn. CM 135.4 mV, VOCM error -6.2 mV, settle 366.0 ns, idd 9.29
mA: every row PASS, exit 0; 388 s wall (382 s CPU on the loaded machine; the same run took 233 s CPU in the first make pkg).

In make test: `.ci/run` on a clean clone of main 833bdcb (2 cores, 2026-12-20 02:47-03:46 UTC), on
the flat view with its couplings gathered (docs/rcx_passive.md), beside the split-bench test:
selftest 98 ok; die supply 125.41 mV p-p (vdd_die 94.55, vss_die 93.87); swing 333.9 / 337.0 mV,
eye height 636.3 mV, eye width 992.2 ps, trise / tfall 184.6 / 186.7 ps, dyn. CM 135.4 mV, VOCM
error -3.5 mV, settle 365.4 ns, idd 9.28 mA: every row PASS; 735 s wall (CPU start-up 82.8 s +
PRBS7 332.2 s). The ci-condition figures above (make pkg) were not rerun on the gathered view.

### Schematic and LVS view (development runs, tst_tx_s4_l1 and s4_l4, 2026-12-18)

| netlist | condition | die supply p-p | vdd_die / vss_die p-p | swing | without | dyn. CM | without | trise / tfall ps |
|---|---|---|---|---|---|---|---|---|
| s4_l1 schematic | tt 27 1.8 | 203.5 | 116.3 / 102.6 | 373.5 | 351.6 | 222.1 | 110.8 | 98.2 / 96.3 |
| s4_l1 schematic | fs -40 1.71 | 169.2 | 98.7 / 87.2 | 358.5 | - | 193.0 | - | 95.7 / 95.0 |
| s4_l1 schematic | fs 125 1.89 | 243.3 | 132.7 / 123.3 | 382.9 | - | 238.7 | - | 95.9 / 97.4 |
| s4_l1 LVS view | tt 27 1.8 | 212.3 | 126.6 / 107.3 | 372.6 | 351.7 | 219.9 | 106.8 | 98.4 / 97.5 |
| s4_l4 schematic | tt 27 1.8 | 301.2 | 183.2 / 184.9 | 405.1-405.2 | 349.5 | 274.3-285.2 | 111.3-113.5 | 278.3-292.0 / 283.7-288.6 |
| s4_l4 schematic | fs 125 1.89 | 372.3 | 213.5 / 213.8 | 435.4-435.8 | - | 352.4-363.2 | - | 294.7-301.3 / 294.6-298.0 |

Without the wiring's capacitance between the rails (schematic, LVS view) the die bounces further
than on the R-C view (203 against 125 mV at tt on s4_l1).

Step: the PRBS7 deck's largest step (`::tst::bench::tmax`, 50 ps) against 20 ps and 10 ps, s4_l1
schematic at tt: die supply p-p 203.5 / 201.7 / 201.7 mV, vdd_die 116.3 / 113.9 / 113.6, vss_die
102.6 / 102.6 / 104.7, swing 373.5 / 373.0 / 372.9, dyn. CM 222.1 / 216.6 / 217.9 mV. The 10 ps
run's simulator exited non-zero after its window ("tran simulation(s) aborted" at the end; its
analysis had run), so bench/run.tcl called it failed; its figures were read from its files.

What happens: each data edge draws a step of supply current (pre-driver, the switching slices),
which the 2 nH of the two wires meet with a dip of the die supply (-130 mV within 200 ps on the
schematic at tt) and an overshoot after it (+65 mV); the outputs, driven from the die's rails,
carry it as common mode, and the differential swing rides on the overshoot at the bit centres.
On s4_l4 four lanes switch through the same pair of wires.

The old (hierarchical) R-C view: the start-up deck of s4_l1 at tt diverged at 0.366 ns (outputs at
-427 V, the simulator stopped), as the issue found with its 0.5 ohm deck; the view's negative
capacitors (docs/rcx_passive.md).

## Not run

* The package bench at the short form's sf corners, the long form and under mismatch (MC): not run
  (`tests/test_pkg.tcl -form short|long` runs the first two).
* Through CACE: the package bench is a plain-ngspice bench (bench/run.tcl); cace/gen.tcl writes no
  datasheet for it.
* The loop-gain and far-end benches with the package: not built.
* The views of make pkg were built from a work tree with the extraction's author's uncommitted
  change (compiler/tiler/extcap.tcl); make pkg was not repeated on a committed view of s4_l4.
* make pkg on the views with their couplings gathered: not run (make test's stage at tt was).
* A decoupling study (how much on-die capacitance between VDD and VSS brings the failing rows
  back): not done; the bench adds none by design.
