# rshunt: do the bench figures depend on it? (issue 15, item 5)

Every bench deck carries `.option rshunt=1e12` (bench/lib/benches.tcl, `::tst::bench::options`,
read and overridden through `::tst::bench::rshunt`; `bench/run.tcl -rshunt R` runs a bench with
another value). The reason is in benches.tcl: the SC-CMFB nodes (VB, the C3/C4 plates) touch only
MIM plates, gates and switch source/drains, so at DC they float, and without rshunt the operating
point failed on the R-C views and on the s4_l4 schematic.

## The comparison

`make rshunt-test` (tests/test_rshunt.tcl): the schematic transient bench of tst_tx_s4_l1 at tt
27 C 1.8 V in the short form (127 PRBS7 bits, the run `make test`'s sim stage makes at these
conditions), once with rshunt=1e12 and once with 1e14, side by side (one ngspice thread each).
bench/signoff_validate.tcl judges every figure of the result dict against its tolerances for a
change of simulator setting. `-bench stb` compares the loop-gain bench instead (below) and
`-source rcx` runs either bench on the R-C view; the table goes to
build/rshunt/<source>/<bench>/compare.md. Before this comparison it had no tolerance for vod1, vod0, vod_min,
vcm and idd. They now take the tolerance of the figure each one derives from (vod, vocm_err,
idd_lane).

Measured 2026-12-17 on this machine (`make rshunt-test`, JOBS=2), with the start the benches had then (VDD present at t = 0, the operating point at full supply):

| figure | tolerance | rshunt=1e12 | rshunt=1e14 | difference |
|---|---|---|---|---|
| idd | 0.5 % | 9.947 mA | 9.947 mA | -0.00002 mA |
| idd_lane | 0.5 % | 9.947 mA | 9.947 mA | -0.00002 mA |
| vod | 1 mV | 352.1 mV | 352.1 mV | -0.00004 mV |
| vod1 | 1 mV | 352.2 mV | 352.2 mV | +0.000004 mV |
| vod0 | 1 mV | 352.1 mV | 352.1 mV | -0.00004 mV |
| vod_min | 1 mV | 343.6 mV | 343.6 mV | -0.00008 mV |
| dvod | 1 mV | 0.1303 mV | 0.1303 mV | +0.00004 mV |
| vcm | 1 mV | 893.5 mV | 893.5 mV | +0.0009 mV |
| vocm_err | 1 mV | -6.474 mV | -6.474 mV | +0.0009 mV |
| vcm_pp | 5 mV | 113.9 mV | 114.1 mV | +0.123 mV |
| eye_h | 5 mV | 687.2 mV | 687.2 mV | +0.00001 mV |
| eye_w | 5 ps | 991.0 ps | 991.0 ps | +0.009 ps |
| jitter | 5 ps | 9.049 ps | 9.040 ps | -0.009 ps |
| trise | 5 ps | 95.79 ps | 95.79 ps | -0.002 ps |
| tfall | 5 ps | 96.07 ps | 95.74 ps | -0.332 ps |
| dcd | 2 ps | 3.413 ps | 3.452 ps | +0.039 ps |
| **settle** (CM settling) | 20 ns | **424.0 ns** | **314.6 ns** | **-109.4 ns: FAIL** |

Runtimes: 93 s CPU / 93 s wall at 1e12 and 105 s CPU / 106 s wall at 1e14 (one thread each, two
runs side by side on a machine that other work also loaded). On a later run they took 101 s and
103 s wall. The whole `make rshunt-test` took 103 s wall and 203 s CPU, so about 3.5 min on one
core.

**Result with VDD present at t = 0: every steady-state figure holds at 1e14, but the CM settling
time does not.** The swing,
eye, edges, CM, ripple and supply current agree to far better than the tolerances. The largest
steady-state move is tfall, by 0.33 ps against 5 ps. The CM settling time moves by 109 ns against
a 20 ns tolerance. Both values are well inside the 1.0 us limit (spec row cm_settle). Because of
this, `make rshunt-test` failed with that start, and the start was changed (below). `make gates` runs
`tests/test_rshunt.tcl -selftest 1`: the `-rshunt` plumbing (transient and loop-gain decks) and
the judge on planted results of both benches, where each figure moved up or down just inside its
tolerance passes and just past it fails with a FAIL line that names that figure and no other; a
garbled reference, a reference or run without a figure, lane or bench, and a NaN or text figure
each fail with a line naming the file or the figure (bench/signoff_validate.tcl exits 1 with
`FAIL: <figure>: <reason>`, no traceback).

## Why settle moves: rshunt sets the start state

The transient bench starts from the DC operating point (VDD present at t = 0). At that point the
floating SC-CMFB nodes take whatever value the ratio of rshunt to the device leakages gives them.
Operating points of the same deck (`op` in place of the transient control block, build/rshunt/op_*):

| rshunt | VB (lane 0) | CT | TXP0 | TXN0 | CM sense (cms) | settle (tran) |
|---|---|---|---|---|---|---|
| 1e11 | 0.070 V | 1.800 V | 1.800 V | 1.800 V | 1.800 V | 440.5 ns |
| 1e12 | 0.399 V | 1.800 V | 1.800 V | 1.800 V | 1.800 V | 424.0 ns |
| 1e13 | 0.798 V | 1.564 V | 1.564 V | 1.709 V | 1.637 V | 364.2 ns |
| 1e14 | 0.887 V | 1.078 V | 1.078 V | 1.405 V | 1.242 V | 314.6 ns |

(Each operating point took about 7 s. The 1e11 and 1e13 transients took 112 s and 113 s wall.)
From 1e12 to 1e14, 40 of the 808 node voltages move by more than 1 mV, by up to 0.72 V. The settled
figures are the same because the CMFB loop forgets its start. The settling time measures the way
from a start state that rshunt chose, and that state is not a physical one. A DC comparison of
node voltages at 1e12 and 1e14 would therefore fail too, so it cannot stand in for the transient
comparison in `make test`.

## The fix: the transient starts from power-up (2026-12-17)

The start state is now the physical one: the bench's supply ramps from 0 V at t = 0 to VDD in
10 ns (`::tst::bench::tramp`, bench/lib/benches.tcl). The operating point at t = 0 is then the
unpowered circuit: every node at 0 V and every capacitor uncharged, whatever rshunt is (all
sources are 0, so 0 V everywhere is the solution). rshunt stays for the convergence reason above;
during the transient it only leaks 1.8 pA per node.

Measured with `make rshunt-test` on the power-up deck (schematic, tst_tx_s4_l1, tt 27 C 1.8 V,
short form; the first run is make test's sim-stage run, `-reference`):

| figure | rshunt=1e12 | rshunt=1e14 | difference | tolerance |
|---|---|---|---|---|
| settle | 355.5 ns | 355.6 ns | +0.04 ns | 20 ns |
| vcm_pp | 113.9 mV | 113.8 mV | -0.06 mV | 5 mV |
| tfall | 95.75 ps | 95.87 ps | +0.12 ps | 5 ps |
| every other figure | | | < 0.06 ps / 0.002 mV / 0.004 % | |

The settling time from power-up at the short form's four conditions (schematic): tt 27 C 1.8 V
355.5 ns, fs 125 C 1.89 V 390.7 ns, sf -40 C 1.89 V 337.8 ns, fs -40 C 1.71 V 375.0 ns (with
VDD present at t = 0 and rshunt 1e12 the tt figure was 423.4 ns). The steady-state figures did not
move with the change of start (swing 352.06 mV, eye 687.2 mV, VOCM -6.40 mV at tt, before and
after).

With the later start-up window of the bench (a square wave on D until 1.2 us, docs/milestone1.md),
make test's comparison on a clean clone (2026-12-17, commit 0f6b00b) gave: settle 352.9 ns at 1e12,
352.0 ns at 1e14 (-0.9 ns against 20 ns); the largest other move dcd -0.022 ps; vcm_pp +0.0003 mV.

The judge catches a wrong reference: given the old deck's tt run (VDD present at t = 0) as the
first run, `make rshunt-test` fails on settle (423.4 ns against 355.6 ns) and names the deck
line that differs (the `Vdd` source). `make test` runs the comparison after its sim stage
(one extra schematic run, about 105 s on one core).

## The loop-gain bench (stb)

The loop-gain decks (bench/lib/stb.tcl: the settling transient and the AC deck of each lane) take
the same `.option rshunt` card (bench/run.tcl `::tst::run::view_options`, `-rshunt` overrides it).
Its settling transient starts at full supply, so rshunt sets its start state too; the loop gain is
taken at the settled point. bench/signoff_validate.tcl judges the three figures with 0.5 deg
(phase margin), 0.2 dB (low-frequency gain) and 2 % (unity-gain frequency, relative): the phase
margin limit is 45 deg (spec row cm_pm), gain and UGF are information rows.

Measured 2026-12-18, clone of commit 87e0922 with this comparison's test files, tt 27 C 1.8 V,
lane 0, one ngspice thread per run, two runs side by side
(`tclsh tests/test_rshunt.tcl -bench stb [-source rcx] -alt 1e14`):

| view | figure | tolerance | rshunt=1e12 | rshunt=1e14 | difference |
|---|---|---|---|---|---|
| schematic | pm_deg | 0.5 deg | 113.983 deg | 113.982 deg | -0.0006 deg |
| schematic | gain_db | 0.2 dB | 18.8017 dB | 18.8017 dB | -0.000002 dB |
| schematic | ugf_hz | 2 % | 1329.72 MHz | 1329.74 MHz | +0.011 MHz (+0.0008 %) |
| R-C | pm_deg | 0.5 deg | 131.2 deg | 131.2 deg | -0.0002 deg |
| R-C | gain_db | 0.2 dB | 17.96 dB | 17.96 dB | -0.00001 dB |
| R-C | ugf_hz | 2 % | 398.2 MHz | 398.2 MHz | +0.003 MHz |

Every loop-gain figure holds at 1e14. Runtimes: schematic 33 s and 34 s wall per run, 65 s CPU for
both; with `-reference build/sim/schematic/tst_tx_s4_l1/stb/tt_27_1.8` (the run make test's sim
stage makes) only the second run: 35 s wall, 34 s CPU; make test runs it that way (stage
`rshunt stb`). R-C view: 59 s and 57 s wall, 112 s CPU for
both. A reference's decks must equal the second run's but for rshunt, the run folder and the AC
deck's held value of the floating node (`Vh<k>`, measured by the settling transient: 0.9045673 V
at 1e12, 0.9045674 V at 1e14).

## The R-C view (tran)

Measured 2026-12-18, same clone, `tclsh tests/test_rshunt.tcl -bench tran -source rcx -alt 1e14`
(R-C view of tst_tx_s4_l1 from `make netlist views`, tt 27 C 1.8 V, short form, power-up deck):
PASS, every figure within tolerance.

| figure | tolerance | rshunt=1e12 | rshunt=1e14 | difference |
|---|---|---|---|---|
| settle | 20 ns | 372.80 ns | 372.83 ns | +0.03 ns |
| trise | 5 ps | 177.37 ps | 177.11 ps | -0.26 ps |
| vcm_pp | 5 mV | 58.69 mV | 58.89 mV | +0.20 mV |
| eye_w | 5 ps | 991.12 ps | 991.31 ps | +0.19 ps |
| jitter | 5 ps | 8.879 ps | 8.687 ps | -0.19 ps |
| vod | 1 mV | 348.5 mV | 348.5 mV | +0.001 mV |
| idd | 0.5 % | 9.910 mA | 9.909 mA | -0.0011 % |
| every other figure | | | | <= 0.036 mV, 0.05 ps |

The largest move is trise, 0.26 ps against 5 ps (5 % of the tolerance). Runtimes: 95 s wall
each, 182 s CPU for both (one thread each, side by side). This comparison is not in `make test`
(CI budget): `make rshunt-rcx` runs it, and the unmet list (spec/unmet.tcl) carries it as
ci-rshunt-rcx.
