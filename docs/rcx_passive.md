# The R-C views are passive (issue 'The R-C views are passive')

The R-C view of an instance (`build/views/<cell>/<cell>.rcx.spice`, written by
compiler/tiler/build.tcl `tile`) is what every post-layout figure is measured on. Until this
issue it was a hierarchical netlist with negative capacitors; it is now a flat netlist with none.

## What was wrong, and where it came from

Read on the views of main 18f097c (the state before this issue), rebuilt in a clean work tree on
2026-12-18 (`make`, `make SLICES=4 LANES=4 netlist tile`):

| view | capacitors | below zero | their sum |
|---|---|---|---|
| tst_tx_s4_l1 (old) | 477 | 43 (16 top cell, 19 tst_lane_s4, 7 tst_nonov, 1 tst_bias) | -127.5 fF |
| tst_tx_s4_l4 (old) | 659 | 74 | -286.4 fF |

The old flow extracted each cell on its own (`extract all` with `extract do resistance`,
`extresist all`), then `ext2spice hierarchy on`. Three mechanisms of Magic 8.3.629 met there:

1. **Hierarchical corrections on the wrong node (the negative capacitors).** A parent's .ext
   corrects its children's capacitance where the parent's paint or a sibling overlaps them
   (`merge` lines with negative capacitance and area: the substrate capacitance that the
   overlap shields). In hierarchical SPICE these corrections become capacitors of the parent's
   subckt, to ground, on the port node by which the parent reaches the child net (for example
   `C63 TXP0 VSS -21.7f` in the top cell, `C44 VDD VSS -7.4f` in the lane). The capacitance they
   correct sits in the child's subckt, spread over the child's own R network by extresist. A
   negative capacitor and the positive ones it offsets, joined through resistors, make a growing
   mode: the issue's 0.5 ohm rail deck ran away at 1.23 ns and stopped ngspice; with the 43
   negative capacitors deleted from a copy it ran to 60 ns.
2. **Corrections on nodes nobody connects.** 18 capacitor ends of the old s4_l1 view (sum
   -46.9 fF) named a child's internal node (`XL0/XS3/VB`, `XCM/CMS`, `XB/m1_1281_3769#`, ...)
   that the child's subckt does not export: in SPICE each was a floating node of its own.
3. **Coupling counted twice (found by this issue's per-net test).** extresist distributes, as
   capacitance to ground over the nodes of a net's R network (its `rnode` lines), the sum of the
   net's coupling capacitors (the timing model it was made for; measured: tst_nonov PH1, rnodes
   2440.7 aF, its eight `cap` lines 2440.7 aF, its substrate capacitance 2295.75 aF), and
   ext2spice writes them beside the net's substrate capacitance and beside the coupling
   capacitors themselves. A net with an R network carried its coupling twice; a net extresist
   killed (an unnamed net) lost its substrate capacitance and its coupling capacitors instead.
   TXP0 of s4_l1 read 564.7 fF where Magic's C extraction of the same layout gives 483.1 fF.

Totals per net, old view against Magic's C-only extraction of the flattened cell (the reference
below), s4_l1:

| net | old view | C extraction | new view |
|---|---|---|---|
| TXP0 | 564.7 fF | 483.1 fF | 483.1 fF |
| TXN0 | 557.7 fF | 479.4 fF | 479.4 fF |
| VDD | 2262 fF | 2192.4 fF | 2192.4 fF |
| VSS | 4400 fF | 2716.9 fF | 2716.9 fF |
| CKCM | 10.03 fF | 10.11 fF | 10.11 fF |

(old: the per-net sums of the old view with a parent's `X/node` reference read as the child's
node; the C extraction and the new view: tests/test_rcx_cap.tcl, 2026-12-18.) A hierarchical
C-only extraction (no extresist) differs from the flat one by up to 8 % on some nets (VPON
226.7 against 246.2 fF): Magic's hierarchical corrections are themselves approximate.

## What the extraction does now

compiler/tiler/build.tcl `tile`, the R-C Magic run (`rcx.tcl` in build/tile/<cell>/):

* `flatten -nolabels -dotoplabels <cell>_rcflat`: the tiled cell flattened into one cell that
  keeps its own labels (the ports) and drops the subcells'. One extraction, no hierarchy: no
  correction of one cell by another exists. A subcell label left in the flat cell would be an
  alias of its net; extresist puts an rnode at each label and ext2spice merges every alias into
  the net's one node, which shorted the R network between the labels (measured on a flat
  extraction with labels: PH1 of the non-overlap clock generator and of the CMFB 35 um apart
  on one node).
* `extract do resistance`, `extract all`, `extresist tolerance 10`, `extresist all`,
  `ext2spice lvs` (no capacitors), `ext2spice extresist on`: devices and R networks.
* The capacitors come from the same .ext (compiler/tiler/extcap.tcl `::tst::ext::caps`): each
  net's substrate capacitance (its `node` line) spread over the nodes of its R network in
  proportion to extresist's `rnode` values (its area shares; a share below zero, one VDD rnode of
  s4_l1 at -219.5 of 833862 aF, counts as none), or on the net's node where it has no network;
  each `cap` line between the two nets' anchor nodes (the net's own node, or for a net extresist
  killed its rnode of the largest share). A negative value in the .ext stops the view; a residue
  of Magic's subtraction below 1e-3 aF (one coupling of -1.02e-18 aF in s4_l1) reads as zero.
* The reduction (compiler/tiler/spice.tcl) runs on the one flat subckt: finger merge (now also
  fingers whose gates sit on a port's net, the rail-tied dummies, in one run without a gate
  network: in a flat view the rail is one net of thousands of nodes), exact elimination of
  R-only nodes, TICER below 1 ps, then the couplings gathered (`::tst::sp::gather`, below).

The view is one `.subckt <cell> <ports>` whose body continues in `rcx/<cell>.p<k>.spice` parts
(45 KB each). LVS of the stripped view against the schematic passes on both sign-off instances.

| instance | fingers -> instances | nodes | R | C | couplings gathered | files |
|---|---|---|---|---|---|---|
| tst_tx_s4_l1 | 1164 -> 232 | 5530 -> 1313 | 6804 -> 3245 | 7380 -> 1831 | 5120 -> 861 | top + 6 parts |
| tst_tx_s4_l4 | 4392 -> 682 | 19875 -> 3807 | 24901 -> 9497 | 27141 -> 5557 | 10730 -> 2737 | top + 16 parts |

(build/tile/<cell>/rcx_reduction.txt of the builds of main a8cd1b7 plus the gathering, 2026-12-20;
the R count moves by a few between builds, last paragraph.)

**Couplings gathered.** The view places each coupling of the .ext between the two nets' anchor
nodes; TICER then spreads it over the R neighbours of each node it removes, so that on s4_l1
4180 of the 4951 couplings between signal nets ended below 0.1 fF. They cost about a third of the
transient's CPU (matrix fill-in). `::tst::sp::gather` adds each coupling below 1 fF between two
nets (nodes joined by R) to the largest coupling of the same two nets, on that one's nodes: every
net's total and every pair's total stay as they were, a fragment moves along its own net's R
network only; capacitance to the substrate net (VSS) and within one net stays where it is
(tests/unit/test_extcap.tcl). Measured 2026-12-20 on s4_l1 at tt 27 C 1.8 V: one build of the
view (main a8cd1b7's extraction, this build's R network) reduced without and with the gathering,
`bench/run.tcl tran` and `bench/run.tcl stb` on each (`-dutnet`), one ngspice thread per run,
side by side on an otherwise busy 8-core machine:

| figure | without | with |
|---|---|---|
| CPU: start-up deck + PRBS7 deck | 99.8 + 480.9 s | 65.3 + 309.2 s |
| swing, smaller / larger state | 320.59 / 324.82 mV | 320.66 / 324.68 mV |
| eye height / width | 621.38 mV / 987.9 ps | 621.22 mV / 987.6 ps |
| dynamic CM | 71.69 mV | 71.99 mV |
| VOCM - VDD/2 | -7.66 mV | -7.66 mV |
| rise / fall | 193.79 / 195.28 ps | 194.36 / 195.24 ps |
| jitter | 12.10 ps | 12.45 ps |
| CM settling | 364.4 ns | 364.9 ns |
| loop gain, UGF, phase margin | 17.43 dB, 436.5 MHz, 122.28 deg (227.6 s wall) | 17.43 dB, 436.7 MHz, 122.27 deg (154.4 s wall) |

The CACE PRBS7 deck of the clean-clone run of main d9b9aa8 (another build's view) with its couplings
gathered by a prototype of the same rule: 333.7 s against 238.1 s CPU, swing 320.75 / 320.82 mV,
eye 622.10 / 621.94 mV, rise 193.8 / 194.4 ps. On a 1/5 window of the same deck: 51.2 s without, 37.1 s with the 1 fF threshold, 40.7 s with
0.1 fF, 28.0 s with no capacitor at all. The per-net test passes unchanged (largest deviation
0.081 % on both instances).

## The gates

* The view step (build.tcl `rcx_gate`, run by every `tile`) fails on a capacitor below zero or
  one whose value it cannot read, in the top file or any part, naming the file and the element.
* tests/test_rcx_cap.tcl (make test, layout stage; both sign-off instances): every net's total
  against Magic's C-only extraction of the same flattened cell within `::tst::spec::rcx_cap_tol`
  (2 % or 0.5 fF, whichever is larger). Measured 2026-12-18: s4_l1 108 nets, largest deviation
  0.081 %; s4_l4 288 nets, 0.081 %. The reference runs `extract do resistance` as the view does:
  without it Magic gives a few nets another area capacitance (up to 1.24 fF on one net of s4_l1).
  Planted cases: docs/gates.md.

## What moved

Each cell: the old hierarchical view / the flat view. Old: `bench/signoff.tcl -form ci` (tran
through CACE, stb) on the views of main 18f097c, built and run 2026-12-18 in a work tree of that
commit (737 s wall, JOBS=4). Flat: `make signoff-short JOBS=6` on the flat views, 2026-12-19 (2938 s
wall; its ci conditions below, the sf ones in the datasheets). Limits: swing 315 .. 385 mV, eye
height >= 504 mV, VOCM +-50 mV, dynamic CM <= 150 mV, rise/fall <= 300 ps, settling <= 1 us, supply
<= 12 mA per lane, phase margin >= 45 deg (spec/spec.tcl).

tst_tx_s4_l1:

| condition | lane | swing, smaller state mV | swing, larger state mV | eye height mV | VOCM - VDD/2 mV | dynamic CM mV | rise ps | fall ps | jitter ps | CM settling ns | supply per lane mA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.8 | 0 | 348.5 / 320.3 | 348.9 / 325.4 | 675.8 / 621.7 | -0.4 / -10.4 | 61.3 / 71.5 | 177.6 / 193.8 | 176.5 / 195.3 | 9.0 / 11.8 | 371.4 / 365.6 | 9.93 / 9.12 |
| fs -40 1.71 | 0 | 329.4 / 300.6 | 332.0 / 307.8 | 638.9 / 583.5 | 5.2 / -4.0 | 64.9 / 69.7 | 175.4 / 191.3 | 173.9 / 193.1 | 9.0 / 9.9 | 390.7 / 382.7 | 9.47 / 8.67 |
| fs 125 1.89 | 0 | 362.1 / 338.5 | 366.2 / 339.0 | 706.9 / 653.4 | -11.0 / -20.6 | 76.2 / 89.4 | 177.1 / 195.4 | 179.3 / 201.2 | 6.6 / 7.0 | 373.2 / 364.9 | 10.19 / 9.41 |

| condition | lane | loop gain dB | UGF MHz | phase margin deg |
|---|---|---|---|---|
| tt 27 1.8 | 0 | 17.96 / 17.43 | 398 / 437 | 131.2 / 122.3 |
| fs -40 1.71 | 0 | 18.30 / 17.72 | 431 / 491 | 134.2 / 122.9 |
| fs 125 1.89 | 0 | 17.66 / 17.16 | 337 / 384 | 133.1 / 123.4 |

tst_tx_s4_l4 (every lane):

| condition | lane | swing, smaller state mV | swing, larger state mV | eye height mV | VOCM - VDD/2 mV | dynamic CM mV | rise ps | fall ps | jitter ps | CM settling ns | supply per lane mA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.8 | 0 | 345.9 / 330.9 | 346.7 / 332.4 | 672.7 / 638.3 | 0.7 / -4.2 | 58.2 / 82.6 | 176.4 / 188.4 | 175.8 / 189.8 | 11.1 / 13.3 | 393.9 / 391.9 | 9.32 / 8.72 |
| tt 27 1.8 | 1 | 346.1 / 330.5 | 346.7 / 331.7 | 673.4 / 639.0 | -2.0 / -5.9 | 63.0 / 79.6 | 176.3 / 188.7 | 175.9 / 189.0 | 9.7 / 13.0 | 393.9 / 391.8 | 9.32 / 8.72 |
| tt 27 1.8 | 2 | 346.0 / 329.7 | 346.6 / 331.5 | 670.8 / 635.9 | -1.3 / -5.2 | 57.8 / 76.6 | 177.1 / 188.9 | 176.5 / 190.0 | 9.8 / 13.0 | 393.9 / 391.8 | 9.32 / 8.72 |
| tt 27 1.8 | 3 | 345.9 / 322.7 | 346.7 / 324.3 | 671.1 / 620.7 | -0.5 / -8.9 | 60.4 / 78.0 | 176.8 / 190.6 | 176.6 / 194.1 | 10.7 / 14.0 | 393.9 / 391.3 | 9.32 / 8.72 |
| fs -40 1.71 | 0 | 328.2 / 312.2 | 328.6 / 314.0 | 636.2 / 600.4 | 5.2 / 1.7 | 61.1 / 77.4 | 173.4 / 186.6 | 172.5 / 188.9 | 10.2 / 13.8 | 419.4 / 422.7 | 8.90 / 8.30 |
| fs -40 1.71 | 1 | 328.4 / 311.8 | 328.7 / 313.3 | 637.3 / 602.0 | 2.4 / 0.3 | 59.6 / 72.5 | 173.6 / 185.3 | 172.7 / 188.8 | 9.1 / 12.8 | 419.4 / 422.7 | 8.90 / 8.30 |
| fs -40 1.71 | 2 | 328.3 / 311.0 | 328.5 / 313.2 | 634.2 / 598.7 | 3.2 / 0.6 | 60.6 / 71.6 | 175.3 / 186.7 | 174.3 / 188.5 | 9.9 / 13.8 | 419.4 / 422.8 | 8.90 / 8.30 |
| fs -40 1.71 | 3 | 328.4 / 303.9 | 328.8 / 305.9 | 634.8 / 582.8 | 1.0 / -4.8 | 61.9 / 78.3 | 174.8 / 188.5 | 173.3 / 191.9 | 9.3 / 13.7 | 419.4 / 422.5 | 8.90 / 8.30 |
| fs 125 1.89 | 0 | 361.5 / 348.6 | 363.5 / 349.0 | 705.4 / 673.1 | -15.2 / -18.5 | 81.0 / 91.1 | 176.9 / 192.1 | 178.7 / 196.7 | 6.1 / 6.3 | 339.2 / 335.5 | 9.59 / 9.02 |
| fs 125 1.89 | 1 | 361.7 / 348.3 | 363.6 / 348.4 | 705.6 / 673.2 | -18.0 / -20.5 | 82.6 / 94.4 | 177.3 / 190.2 | 178.2 / 196.6 | 6.8 / 6.1 | 339.2 / 335.1 | 9.59 / 9.02 |
| fs 125 1.89 | 2 | 361.6 / 347.6 | 363.6 / 348.2 | 704.7 / 671.2 | -17.5 / -20.0 | 80.1 / 91.5 | 178.5 / 192.4 | 178.5 / 196.4 | 7.1 / 6.9 | 339.2 / 334.9 | 9.59 / 9.02 |
| fs 125 1.89 | 3 | 361.6 / 340.9 | 363.7 / 341.4 | 704.1 / 657.6 | -17.2 / -24.5 | 79.0 / 90.2 | 178.7 / 194.0 | 178.5 / 199.4 | 7.5 / 7.1 | 339.2 / 334.3 | 9.59 / 9.02 |

| condition | lane | loop gain dB | UGF MHz | phase margin deg |
|---|---|---|---|---|
| tt 27 1.8 | 0 | 17.96 / 17.30 | 395 / 430 | 131.2 / 123.0 |
| tt 27 1.8 | 1 | 17.96 / 17.32 | 395 / 370 | 131.2 / 126.4 |
| tt 27 1.8 | 2 | 17.96 / 17.32 | 395 / 370 | 131.2 / 126.4 |
| tt 27 1.8 | 3 | 17.96 / 17.41 | 395 / 371 | 131.2 / 126.0 |
| fs -40 1.71 | 0 | 18.30 / 17.60 | 426 / 485 | 134.3 / 123.7 |
| fs -40 1.71 | 1 | 18.30 / 17.61 | 427 / 400 | 134.3 / 129.0 |
| fs -40 1.71 | 2 | 18.30 / 17.62 | 427 / 399 | 134.3 / 129.0 |
| fs -40 1.71 | 3 | 18.30 / 17.71 | 427 / 399 | 134.3 / 128.7 |
| fs 125 1.89 | 0 | 17.66 / 17.03 | 336 / 381 | 133.1 / 124.0 |
| fs 125 1.89 | 1 | 17.66 / 17.04 | 336 / 324 | 133.1 / 127.5 |
| fs 125 1.89 | 2 | 17.66 / 17.05 | 336 / 324 | 133.1 / 127.5 |
| fs 125 1.89 | 3 | 17.66 / 17.14 | 336 / 325 | 133.1 / 127.1 |

Where it comes from, each part measured by one change (s4_l1, tt 27 C 1.8 V unless named):

* **The rails and straps.** At a static data state (DC, the CMFB's VB driven by an ideal loop that
  holds the CM at VDD/2, tests/test_swing_hand.tcl's deck) the old view gives |VOD| 354.4 mV and
  draws 7.86 mA, the flat view 334.1 mV and 7.20 mA, the flat view before reduction 333.7 mV. In
  the flat view the die's VDD reaches 1.781 V at the far slices and VSS 12 mV (the metal3 straps
  from the pins down to the lane, 2.46 um wide over about 118 um: about 2.3 ohm, and the rails
  along the row). The old view joined each cell's wiring to its parent at one port node and did
  not hold that drop. The hand analysis of the swing has no rail term: unmet swing-hand-s4l1-rcx.
* **The capacitance.** The old view carried the coupling of every net with an R network twice
  (TXP0 564.7 fF against 483.1 fF): its edges were slower for capacitance that is not there, and
  its output CM moved less. The flat view's rise and fall times are nonetheless 16-18 ps longer
  (unreduced 200.7 / 203.2 ps, reduced 193.8 / 195.3 ps at tt): what the flat wiring's R adds is
  not separated from what the capacitance takes away by a run of its own.
* **The loop-gain probe.** The flat view is broken at the CMFB's own terminals on VB, as the
  hierarchical view and the schematic break it at the CMFB instance's port. Broken at the tail
  gates instead (the lane's VB wiring inside the loop) s4_l1 read 18.84 dB, 587 MHz, 109.4 deg:
  the place moves the figures by about 1.5 dB, 130 MHz and 11 deg; the view itself moves them by
  0.5 dB, +40 MHz and -9 deg.
* **Reduction.** Merging the fingers of a flat group across instances (the tails of four slices
  joined, the rail-tied dummies at both lane ends joined) shorted the rails and gave the two data
  states 318.5 and 338.4 mV; merging within one cell instance (::tst::ext::owners) gives 320.8 /
  325.4 mV against the unreduced view's 320.3 / 323.5 mV (eye 622.1 / 618.4 mV, rise 193.8 / 200.7
  ps, dynamic CM 71.6 / 72.8 mV, VOCM -10.4 / -7.6 mV).

Rows that fail on the flat view stand on the unmet list: the swing of s4_l1 and of every lane of
s4_l4 at fs -40 C 1.71 V and sf -40 C 1.71 V (swing-s4l1-rcx, swing-s4l4-rcx; 298.5 and 302.4 mV
at the worst). Every other row passes on both instances; the 2-run MC on s4_l1 passes (swing
327.2 mV at the worst seed).

The committed datasheets (docs/datasheets/) come from a later run: `make signoff-short JOBS=4` on
the flat views with their couplings gathered (built 2026-12-20 01:13 and 01:17 UTC from main
9226c32's tiler; 6239 s wall beside a clean-clone make test and other simulations). Against the run
above: s4_l1 swing worst 298.9 mV (sf -40 C 1.71 V), 320.7 mV at tt; eye 581.4-653.0 mV; rise
184.2-199.5 ps; dynamic CM 70.4-89.4 mV; phase margin 118.4-123.3 deg; MC swing 326.5 mV at the
worst seed; s4_l4 lane 3 302.5 mV at sf -40 C 1.71 V. The same rows pass and fail.

Cost: the flat views are dearer to simulate. PRBS7 deck CPU per condition, one ngspice thread:
s4_l1 187-216 s (the old view 47-53 s), s4_l4 1170-1255 s (383-392 s); the start-up deck 34-43 s
and 198-212 s. The iterations are the same (s4_l1 57,328 against 61,894 at tt); per iteration the
load time is 2.3x (232 MOS against 202, and 3234 R and ~6000 C against 1841 R and 477 C) and the
factor time 5.5x (the rails' R meshes, ~330 nodes each on s4_l1, ~1000 on s4_l4). make test
no longer simulates s4_l4 (unmet ci-rcx-s4l4-rest): with its transient at tt in the background
(1476 s in the clean-clone run of bab48fb on 2 cores) the stages summed past 60 min. Tried: coupling capacitors below 0.5 fF moved to ground (TICER's fragments,
4669 of 5120 on s4_l1) cut s4_l1's CPU by about a quarter but add twice their capacitance to VSS
(the per-net test failed VSS by 10.8 %): not taken. Bodies joined to their source node (168 on
s4_l1): CPU 86 s, but the dynamic CM moved 8.5 mV: not taken.

Magic 8.3.629's extresist numbers the nodes of a net in an order that changes from run to run, so
two builds of one layout give views that differ in names and by a few elements after reduction
(s4_l1: R 3242 / 3234 / 3244 in three builds); their figures agree within the reduction's amounts.
Measured 2026-12-20 on two clean clones of main 266d983 (the views of s4_l1 built by make test's
layout stage and by `build.tcl 4 1 -steps tile`; the ci form's three conditions by bench/sweep.tcl
-source rcx, plain ngspice): swing 320.66 / 320.41 mV at tt 27 C 1.8 V, 300.89 / 300.66 mV at fs
-40 C 1.71 V, 338.68 / 338.58 mV at fs 125 C 1.89 V; VOCM error -7.66 / -10.38, -1.27 / -3.99,
-17.88 / -20.60 mV; eye, edges and settling within 0.1 mV and 1 ps. The two flat .ext files hold
the same lines in another order (the coupling lines, which Magic keeps in a table hashed on
addresses); extresist run twice on one and the same .ext, with address randomisation off
(setarch -R), still wrote two different .res.ext files, so no ordering of its input would make
the build repeatable.
