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
  R-only nodes, TICER below 1 ps.

The view is one `.subckt <cell> <ports>` whose body continues in `rcx/<cell>.p<k>.spice` parts
(45 KB each). LVS of the stripped view against the schematic passes on both sign-off instances.

| instance | fingers -> instances | nodes | R | C | files |
|---|---|---|---|---|---|
| tst_tx_s4_l1 | 1164 -> 178 | 5336 -> 1081 | 6715 -> 2660 | 7382 -> 4605 | top + 8 parts |
| tst_tx_s4_l4 | 4392 -> 553 | 19510 -> 3262 | 24737 -> 8168 | 27142 -> 13115 | top + 23 parts |

## The gates

* The view step (build.tcl `rcx_gate`, run by every `tile`) fails on a capacitor below zero or
  one whose value it cannot read, in the top file or any part, naming the file and the element.
* tests/test_rcx_cap.tcl (make test, layout stage; both sign-off instances): every net's total
  against Magic's C-only extraction of the same flattened cell within `::tst::spec::rcx_cap_tol`
  (2 % or 0.5 fF, whichever is larger). Measured 2026-12-18: s4_l1 108 nets, largest deviation
  0.081 %; s4_l4 288 nets, 0.081 %. The reference runs `extract do resistance` as the view does:
  without it Magic gives a few nets another area capacitance (up to 1.24 fF on one net of s4_l1).
  Planted cases: docs/gates.md.
