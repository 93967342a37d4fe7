# Tiler (issue 4, first part)

    make tile SLICES=N LANES=L     # lane + top cell, views in build/views/tst_tx_s<N>_l<L>/
    make drc  SLICES=N LANES=L     # Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid)
    make lvs  SLICES=N LANES=L     # netgen vs build/net/<cell>_lvs.spice (make netlist)
    tclsh compiler/tiler/build.tcl N L ?-steps {tile drc lvs}? ?-noslice 1?

`tiler.tcl` (Magic Tcl) draws; `build.tcl` (tclsh) validates the request, runs Magic,
writes the views through a temp dir (nothing left in build/views/<cell>/ on error), the
rail report, and runs the checks (helpers shared with layout/leafcheck.tcl in
layout/lib/checks.tcl). The floorplan is described at the top of tiler.tcl.

Views per instance: `<cell>.gds` (build only), `<cell>.lvs.spice` (ext2spice lvs,
hierarchical), `<cell>.rc.spice` (flattened, extresist), `<cell>.lef` (`lef write -hide`),
`rails.txt`. The GDS and the flat R-C netlist exceed 50 KB (s4_l1: 3.7 MB, 343 KB).

Measured (8-core machine, 2026-12-16):

| instance | compile | views | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|
| s4_l1  | 0.5 s | 6.4 s  | 0 (2.5 s) | 0 (8.7 s)  | clean (0.1 s) |
| s4_l4  | 0.6 s | 13.3 s | 0 (4.9 s) | 0 (13.3 s) | clean (0.1 s) |
| s2_l1  | 0.6 s | 4.6 s  | 0 (2.2 s) | 0 (8.5 s)  | clean (0.1 s) |
| s16_l1 | 0.5 s | 16.9 s | 0 (4.8 s) | 0 (18.5 s) | clean (0.1 s) |

Rails: limits are read from sky130_fd_sc_hd__nom.tlef (DCCURRENTDENSITY, Tj = 90 C). The
tiler sizes the metal3 strap columns and the rail-to-strap via2 arrays (margin 1.25); the
leaf-cell rails (metal1 + metal2, 2.04 um each, contract) are fixed: fed from both ends they
hold 11.4 mA; s4 needs 4.1 mA at the lane ends (margin 2.8), s16 15 mA (margin 0.76,
below the 1.25 target: a contract change, wider rails or more rail layers, is needed for N > ~9).
