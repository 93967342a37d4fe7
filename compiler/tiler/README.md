# Tiler (issue 4, first part)

    make tile SLICES=N LANES=L     # lane + top cell, views in build/views/tst_tx_s<N>_l<L>/
    make drc  SLICES=N LANES=L     # Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid)
    make lvs  SLICES=N LANES=L     # netgen vs build/net/<cell>_lvs.spice (make netlist)
    tclsh compiler/tiler/build.tcl N L ?-steps {tile drc lvs}? ?-noslice 1?

`tiler.tcl` (Magic Tcl) draws; `build.tcl` (tclsh) validates the request, runs Magic,
writes the views through a temp dir (nothing left in build/views/<cell>/ on error), the
rail report, and runs the checks (helpers shared with layout/leafcheck.tcl in
layout/lib/checks.tcl). The floorplan is described at the top of tiler.tcl.

Views per instance, build/views/<cell>/ (every file < 50 KB, `make views-test`):

| file | what |
|---|---|
| `<cell>.lvs.spice` | LVS netlist (ext2spice lvs, hierarchical); `.include`s `lvs/<subckt>.spice` |
| `<cell>.rcx.spice` | R-C netlist (what bench/lib/dut.tcl reads for `-source rcx`): hierarchical extresist, each cell's subckt holds its own routing's R-C (leaf cells, lane, top); `.include`s `rcx/<subckt>.spice` by relative path; a body > 45 KB continues in `rcx/<subckt>.p<k>.spice` included inside the `.subckt`. R network reduced exactly (self loops, series, parallel; compiler/tiler/spice.tcl) |
| `<cell>.lef` | `lef write -hide` (pins, obstruction) |
| `<cell>.v` | behavioural model, ports VDD VSS CKCM D0.. TXP0 TXN0 ..; DELAY_PS parameter (hand value 250 ps until the bench writes a measured `tpd`); outputs X unless VDD=1, VSS=0 |
| `<cell>.md` | datasheet skeleton: parameters, operating point (spec/sizing.tcl), area (bbox), rail report; measured-spec include point `MEASURED-SPEC-TABLE` left for the bench/checker |
| `rails.txt` | rail report |
| `gds/<cell>.gds` | layout stream: not a view, excluded from the size test |

Build intermediates (raw extractions, .ext, logs, resolved/stripped netlists) stay in build/tile/<cell>/.
`make lvs` checks the LVS view and the R-C view with parasitics stripped (plain R shorted, C
dropped) against the schematic. `make views` also merges all built instances into
build/views/lib/ (tst_tx.lef, tst_tx.v, tst_tx.spice).

Structure check (`make structure`; `make structure-test` proves it fails on a copy without an
edge dummy and on one with the ring's left side erased):

    tclsh compiler/tiler/structure.tcl LAYOUT.mag|LAYOUT.gds CELL [-n N -l L]   # exit 0 pass, 1 fail, 2 error

It reads the .mag hierarchy (a .gds is read by Magic into a scratch dir first) and checks per lane
row: N tst_slice abutted, a tst_slice_dummy abutting each end, the lane's p-tap diffusion a
closed ring around dummy..dummy (flood fill) with tap contacts on all four sides; L lane rows.

Sweep: `make sweep` (compiler/tiler/sweep.tcl) builds N {2 3 4 8 16} x L {1 2 4}, DRC + LVS + structure.

Rails: limits and sheet resistances from sky130_fd_sc_hd__nom.tlef (DCCURRENTDENSITY at Tj =
90 C, RESISTANCE RPERSQ). The tiler sizes the metal3 strap columns, the rail-to-strap via2 arrays
and draws metal4 rails along every lane row (VSS 2.28 um below the row, dropping by via3 onto
the slices' MIM bottom plates, which are VSS and tied to the VSS rail by the slice's own via2
strip; VDD 2.94 um over the VDD band with via2+via3 pads in every slice and dummy), joined to
the straps by via3 arrays. The row current divides between metal1, metal2 (leaf cells, 2.04 um)
and metal4 by sheet conductance (17/17/66 % VDD, 20/20/60 % VSS); the report's margin is the
smallest layer margin. Worst rail margin at N = 16: 1.78 (VSS, strap..slice0; was 0.76 with
the leaf rails alone); target 1.25. The split ignores the drop vias' resistance (idealised).

Still below target, not fixable by the tiler (open, see issue 4): the lane buses CT/TXP/TXN
(metal2, 1.2 um, 3.36 mA, contract `bus`) carry N x 1.75 mA at the termination end: margin
0.96 at N = 2, 0.48 at N = 4, 0.12 at N = 16 (static D; x2 with random data). Over the slices
metal3/metal4 belong to the MIM caps, so the tiler cannot add a parallel layer; needs wider or
stacked buses in the contract and the leaf cells, or a termination split along the row.

Rail report for every N (`tclsh compiler/tiler/build.tcl N L -steps rails`: tiler + report, no
views), worst margin of rails + straps + vias (target 1.25) / lane buses at static D:

| N | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L=1 rails | 2.01 | 1.37 | 1.40 | 1.42 | 1.44 | 1.45 | 1.47 | 1.48 | 1.49 | 1.50 | 1.38 | 1.40 | 1.41 | 1.43 | 1.44 |
| L=4 rails | 1.90 | 1.37 | 1.33 | 1.42 | 1.33 | 1.27 | 1.33 | 1.28 | 1.33 | 1.29 | 1.26 | 1.30 | 1.27 | 1.31 | 1.28 |
| buses | 0.96 | 0.64 | 0.48 | 0.38 | 0.32 | 0.27 | 0.24 | 0.21 | 0.19 | 0.17 | 0.16 | 0.15 | 0.14 | 0.13 | 0.12 |

(the rails/straps minimum is the tiler-sized rail-strap via2 array, sized to >= 1.25.)

Sweep, 8-core machine, 6 jobs in parallel (so the per-step times are under load), 2026-12-16:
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
