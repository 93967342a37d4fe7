# Tiler (issue 4, first part)

    make tile SLICES=N LANES=L     # lane + top cell, views in build/views/tst_tx_s<N>_l<L>/
    make drc  SLICES=N LANES=L     # Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid)
    make lvs  SLICES=N LANES=L     # netgen vs build/net/<cell>_lvs.spice (make netlist)
    tclsh compiler/tiler/build.tcl N L ?-steps {tile drc lvs}? ?-noslice 1?

`tiler.tcl` (Magic Tcl) draws; `build.tcl` (tclsh) validates the request, runs Magic,
writes the views through a temp dir (nothing left in build/views/<cell>/ on error), the
rail report (its procs in `rails.tcl`), and runs the checks (helpers shared with layout/leafcheck.tcl in
layout/lib/checks.tcl). The floorplan is described at the top of tiler.tcl.

Views per instance, build/views/<cell>/ (every file < 50 KB, `make views-test`):

| file | what |
|---|---|
| `<cell>.lvs.spice` | LVS netlist (ext2spice lvs, hierarchical); `.include`s `lvs/<subckt>.spice` |
| `<cell>.rcx.spice` | R-C netlist (what bench/lib/dut.tcl reads for `-source rcx`): flat (docs/rcx_passive.md): one `.subckt <cell> <ports>` with every device, the extresist R networks of the flattened cell and its capacitors from the flat .ext (compiler/tiler/extcap.tcl); the body continues in `rcx/<cell>.p<k>.spice` parts (45 KB) included inside the `.subckt`. Reduced (compiler/tiler/spice.tcl): fingers of one cell instance merged, exact series/parallel and R-only node elimination, TICER below 1 ps. No capacitor below zero (`rcx_gate`, the tile step fails on one) |
| `<cell>.lef` | `lef write -hide` (pins, obstruction); D<k>, CKCM on metal4 at the cell edge, TXP<k>/TXN<k> on metal2 + metal5 at the right edge |
| `<cell>.v` | behavioural model, ports in the order of `::tst::ports::top` (compiler/lib/ports.tcl: VDD VSS CKCM D0.. TXP0 TXN0 ..); DELAY_PS parameter (hand value 250 ps until the bench writes a measured `tpd`); outputs X unless VDD=1, VSS=0 |
| `<cell>.md` | datasheet skeleton: parameters, operating point (spec/sizing.tcl), lane and macro area read from the GDS view just written (bench/area.tcl), rail report; measured-spec include point `MEASURED-SPEC-TABLE` left for the bench/checker |
| `rails.txt` | rail report |
| `gds/<cell>.gds` | layout stream: not a view, excluded from the size test |

Build intermediates (raw extractions, .ext, logs, resolved/stripped netlists) stay in build/tile/<cell>/.
`make lvs` (proc `lvs`) checks three things, and fails when any does not pass:
* netgen (the kit's setup, `::tst::chk::netgen_lvs` + `lvs_judge`) of the LVS view against the
  schematic's LVS netlist (build/net/<cell>_lvs.spice);
* netgen of the R-C view with parasitics stripped (plain R shorted, C dropped) against it;
* the port order (proc `pinorder`): the ordered ports of the top `.subckt` line of the schematic's
  LVS netlist, of the LVS view and of the R-C view, and of the Verilog module, each against
  `::tst::ports::top` (compiler/lib/ports.tcl, the one home of the order, which the schematic
  generator, the tiler's port numbers, the Verilog writer and the benches' DUT line also use), and
  the LEF's pin set. netgen matches top-level pins by name: with TXP0 and TXN0 exchanged in the
  top `.subckt` line it reports "Cell pin lists are equivalent" and "Circuits match uniquely",
  while every user of the views connects them by position. A `FAIL lvs <cell>:` line names the
  view and the two positions that differ (`position 5 is TXN0 and position 6 is TXP0, where the
  port order has TXP0 and TXN0`), or what the view lacks or cannot be read for.

tests/test_lvs_gate.tcl -tiler (in make test on tst_tx_s4_l1 and tst_tx_s4_l4) runs this step on
damaged copies of the whole instances: the W and L of a device netgen compares alone (XxMB_1 of
tst_bias, w = 2 l = 1: its wrapper holds one device, tst_bias stands once, nothing parallel to
it) at 1.5x the kit's 1 % tolerance above and below (fail, `property`) and at 0.5x (pass); ports
exchanged in each view's top line (fail, netgen passing); a LEF pin dropped or added; the Verilog
or LEF view missing or garbled; the R-C view alone damaged; the unchanged copy passes. `make views` also merges all built instances into
build/views/lib/ (tst_tx.lef, tst_tx.v, tst_tx.spice).

Structure check (`make structure`; `make structure-test` proves it fails, .mag and .gds, on a
copy without the left or the right edge dummy, with one slice too many or too few, with the
ring's left side erased, with no contacts on its right side, and with a gap of the kit's minimum
tap spacing in it; `make layout-gates-test` does the same for DRC, EM margin, the 50 KB view
limit and fill density, tests/test_layout_gates.tcl):

    tclsh compiler/tiler/structure.tcl LAYOUT.mag|LAYOUT.gds CELL [-n N -l L]   # exit 0 pass, 1 fail, 2 error

It reads the .mag hierarchy (a .gds is read by Magic into a scratch dir first) and checks per lane
row: N tst_slice abutted, a tst_slice_dummy abutting each end, the lane's p-tap diffusion a
closed ring around dummy..dummy (flood fill) with tap contacts on all four sides; L lane rows.

Sweep: `make sweep` (compiler/tiler/sweep.tcl) builds N {2 3 4 8 16} x L {1 2 4}, DRC + LVS + structure.

Rails: limits and sheet/cut resistances from sky130_fd_sc_hd__nom.tlef (DCCURRENTDENSITY at Tj =
90 C, RESISTANCE), proc `lef_limits`. The tiler sizes the metal3 strap columns, the rail-to-strap
via2 arrays and draws metal4 rails along every lane row (VSS 2.28 um below the row, dropping by
via3 onto the slices' MIM bottom plates, which are VSS and tied to the VSS rail by the slice's own
via2 strip; VDD 17.90 um, y 37.40..55.30 of the row, down over the VDD band to 0.4 um above the
highest leaf metal4 under it, with via2+via3 pads in every slice and dummy), joined to the straps
by via3 arrays, and metal5 supply stripes edge to edge over every row (issue 26; docs/swing_loss.md,
'The supply rails'): VSS 10.00 um (y -9.55..0.45, just over its via4 cuts, 3.75 um from the
row's TXN line so that TXN and TXP see the same metal5 around them; over the row below or the
shared row), VDD 10.67 um (y 35.30..45.97, clear of the slices' MIM plates and 1.6 um below the
next row's VSS stripe), each joined to its metal4 rail by via4 patches (2 cuts every 4.6 um:
Magic's R extraction joins a long via strip at one point). Both ends of every stripe are
VDD/VSS pins (LEF metal5 rects besides the metal3 straps): the chip's metal5 grid feeds each row
from both ends; the views treat every pin rect of a net as one node. The row current divides
between metal1, metal2 (leaf cells, 2.04 um), metal4 and metal5 by sheet conductance; the strap
rows assume the straps alone feed the lanes and the stripe rows that the stripe's pin alone does.
Temperature: no derating beyond the LEF's 90 C figures (stated in the report: at Tj = 125 C
margins below 2 are not enough).

Lane buses (issue 4, fixed): at the termination end CT and TXP (or TXN) carry the whole lane
current N x 1.75 mA at a static D (a legal idle state, the design case), 28 mA at N = 16, which
1.2 um of metal2 (3.36 mA) could not. Now (layout/contract.tcl `line`, `term`):
* each bus has a parallel metal5 line over the lane row (metal5 is unused by the leaf cells;
  metal3/metal4 over the slices stay the MIM caps'): TXN 4.20 um at y 6.30, CT 4.20 um at
  y 12.28, TXP 4.60 um at y 18.84. The width is the same for every N (sized for N = 16, the
  tiler checks the N in hand): the hierarchical R-C extraction of a leaf cell (the R-C view until issue 47; flat since) depended on the
  metal drawn over it, and `make views` needs one R-C subckt per leaf cell (N-dependent widths
  made tst_slice/tst_cmfb differ between instances). TXP/TXN lines run on over the CMFB to the
  cell's right edge; the output pins have a metal2 and a metal5 shape.
* every tst_slice joins each bus to its line by a stack in the gap between its MIM caps:
  via2 3x3 / 3x4 (CT, TXN) on the bus, via3 likewise, a 1.2 um metal4 riser, 2 via4 cuts and
  a metal5 pad. The edge dummies have none (their centre column is VSS metal3).
* CT and TXN buses are 1.6 um (TXP stays 1.2 um between them).
* the slice's TX columns reach the buses by 2x3 via1 (was 1x2: 0.58 mA for 0.875 mA) and their
  drain bands by 2x4.
* tst_term redrawn for 28 mA: 4 rows x 6 units (TXN TXP TXP TXN, common centroid in y), facing
  heads of neighbouring rows share a strap (TXN, CT, TXP, CT, TXN), full-head via1 (24 cuts),
  metal2+3+4 straps, via4 fields under the three lines, a TXN riser (metal2+3+4) joining the
  outer TXN straps, a CT riser (metal2+3) joining the CT straps, TXP bus junction on a metal4
  riser; 17.48 um wide (was 14.72).

Rail report (build/views/<cell>/rails.txt, proc `rails`): every via count is measured, from
Magic's CIF of the built cell (kit cifoutput style, the rules that write the GDS; checked equal
to the GDS cut count), in each junction's region; a row below the margin is flagged `<- BELOW`
and fails the tile (and rails) step, exit 1, with a `FAIL rails <cell>: <segment> ...` line per
such row (em_gate); tests/test_views.tcl also fails on such a report. The bus || line pair of each net is solved as a
resistor network (sheet and cut resistances from the LEF): slice taps (the via1 contacts found
on the bus) inject I_slice, every slice stack joins the layers, the termination takes the bus
through its junction and the line through its via4 field. Rows: row rails, straps, rail-strap
and metal4-strap junctions, per-slice drops; per bus: worst metal2 and metal5 segment, stack
via2/via3/via4/riser, bus-to-termination junction, line-to-termination via4 field, slice-to-bus
via1, drain-band via1; termination: head via1, head mcon (kit), TXN and CT risers; output pins
with the bench's far-end 100 ohm receiver (25 % of the lane current).

Worst margin per group for every N (`tclsh compiler/tiler/build.tcl N L -steps rails`: tiler +
report, no views), target 1.25, 2026-12-16:

| N | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L=1 rails, straps, junctions, drops | 7.16 | 4.90 | 4.58 | 5.08 | 4.30 | 3.73 | 3.29 | 2.95 | 2.68 | 2.45 | 2.26 | 2.09 | 1.95 | 1.83 | 1.72 |
| L=4 rails, straps, junctions, drops | 1.90 | 1.47 | 1.33 | 1.42 | 1.33 | 1.27 | 1.33 | 1.28 | 1.33 | 1.29 | 1.26 | 1.30 | 1.27 | 1.31 | 1.28 |
| lane buses (any L) | 3.18 | 2.90 | 2.68 | 2.49 | 2.33 | 2.19 | 2.06 | 1.95 | 1.85 | 1.76 | 1.67 | 1.60 | 1.53 | 1.47 | 1.41 |
| termination, pins (any L) | 11.08 | 7.39 | 5.54 | 4.43 | 3.69 | 3.17 | 2.77 | 2.46 | 2.22 | 2.01 | 1.85 | 1.70 | 1.58 | 1.48 | 1.38 |

(was: lane buses 0.96 at N = 2 down to 0.12 at N = 16.) Limiting rows at N = 16: L=4 the metal3
strap at the shared row (1.28), buses the TXP metal2 bus inside the last slice between its tap
and its stack (1.41; line 1.73, stacks >= 2.5), termination the TXN riser (1.38). The L=1 rails
row is higher than before because the rail-strap via2 junction is now counted (20 cuts at N = 4)
instead of estimated.

Pins: D<k> and CKCM are at the cell edge (LEF): D<k> rises by via3 from the predrv's D riser and
runs on metal4 to x = 0, CKCM rises from the nonov's CK line (via2+via3) and runs on metal4 to
y = 0 (tests/test_views.tcl checks it in every LEF).

Lane area, read from the GDS view (bench/area.tcl: Magic, the reading the area row judges;
KLayout's reading agrees, tests/test_area.tcl), 2026-12-18: the lane cell tst_lane_s4 is
361.10 um x 56.80 um (its prBoundary runs 1.2 um below the VSS rail and above the 54.40 um row) =
0.02051 mm2 in tst_tx_s4_l1; the four lanes of tst_tx_s4_l4 stand at a pitch of 57.12 um:
361.10 x 57.12 = 0.02063 mm2 per lane. Both are over the 0.020 mm2 limit (unmet list,
area-s4l1-sch, area-s4l1-rcx, area-s4l4-rcx; issue 'The lane row under its area limit'). Until
2026-12-18 the row judged the tiler's lane width x the row height (0.01964 mm2), a figure the
layout does not have. Macros (top cell box = LEF SIZE): s4_l1 378.58 x 118.16 um = 0.0447 mm2,
s4_l4 379.50 x 289.52 um = 0.1099 mm2. With tst_bgr in the shared row (vcmref | bias | riser gap |
bgr | nonov, Ls + 265.42 um against the lane's Ls + 362.02 um) both stay as they were (2026-12-21).

Build times, 2026-12-16, 8-core machine shared with other helpers' ngspice runs (6 busy), one
build at a time (`make tile drc lvs structure`); views = extraction/GDS/LEF + netlists, Verilog,
datasheet and rail report (with its CIF write):

| instance | compile s | views s | Magic DRC s | KLayout DRC s | LVS s (view + R-C view) | make total s |
|---|---|---|---|---|---|---|
| s4_l1 | 0.7 | 10.1 + 2.2 | 2.7 | 13.9 | 0.1 + 0.3 | 33 |
| s4_l4 | 0.7 | 22.2 + 4.1 | 6.5 | 28.6 | 0.2 + 0.6 | 67 |
| s16_l4 | 0.8 | 60.9 + 9.7 | 15.8 | 46.0 | 0.2 + 0.5 | 144 |

s2_l1 and s16_l1 built the same way: Magic DRC 0, KLayout DRC 0, LVS pass (both views),
structure pass; `make views` merges all five.

Earlier sweep, of the layout before the lane-bus fix (not re-run since), 8-core machine, 6 jobs in
parallel (so the per-step times are under load), 2026-12-16:
all 15 instances Magic DRC 0, KLayout DRC 0, LVS clean (LVS view and R-C view stripped),
structure PASS; wall 443 s, then view library 2.4 s, views-test 0.0 s, verilog-test 0.7 s.

| instance | compile s | views s | Magic DRC s | KLayout DRC s | per-instance total s |
|---|---|---|---|---|---|
| s2_l1 | 2.1 | 24.8 | 5.9 | 36.7 | 72 |
| s4_l1 | 2.0 | 28.8 | 13.2 | 52.2 | 99 |
| s4_l4 | 2.2 | 68.1 | 27.3 | 86.9 | 188 |
| s16_l1 | 1.9 | 85.6 | 18.7 | 41.0 | 148 |
| s16_l4 | 3.1 | 98.7 | 21.9 | 68.0 | 194 |

The R-C view loads in ngspice: `op` of tst_tx_s4_l1.rcx.spice with an ideal 1.8 V VDD, CKCM low,
D0 high converges (2 min 10 s under load; the schematic netlist 30 s). With CKCM static the
SC-CMFB's tail gate has no DC definition, so the op points of the two netlists differ
(TXP/TXN 1.350/1.047 V, 6.31 mA vs 1.116/0.769 V, 7.24 mA): a load check, not a comparison.
