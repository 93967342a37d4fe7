# Abutment contract of the TransmitSliceTiler leaf cells (layout/cells/*.tcl draw to it,
# the tiler reads it). Plain Tcl: `source layout/contract.tcl` sets ::tst::contract.
# All values in um; origin = lower-left corner of the cell (FIXED_BBOX property).
#
# Rules the dict encodes:
# * Every leaf cell is row.h tall and a multiple of grid.x wide; width is the cell's own
#   (the tiler reads FIXED_BBOX), except the slice and its edge dummy which are slice.pitch.
# * Rails span the full cell width: VSS at the bottom, VDD at the top, each drawn on every
#   layer of rail.layers with a via strip between them. Side-by-side cells join by abutment.
#   Rows stack mirrored in y (VDD on VDD, VSS on VSS), so wells at the VDD edge merge.
# * Lane cells (lane.cells) carry the lane through-buses on metal2 at the y-centres below,
#   across their full width, labelled as ports; they join by abutment like the rails.
#   Shared cells (shared.cells, the cells of the tiler's shared row) have no through-buses:
#   their pins are metal2 squares of pin.size centred on the grid (x = k*grid.x, y = k*grid.y).
# * Apart from rails and buses, drawn geometry keeps halo (nwell: halo.nwell) from the
#   cell boundary, so any two cells abut DRC-clean.
# * metal3/metal4 inside a cell belong to the cell (MIM caps); tiler straps use metal4/5
#   only outside cell MIM areas.
# * Lane lines (line): at the termination end the CT/TXP/TXN buses carry the whole lane
#   current (N x I_slice, static D), more than 1.2 um of metal2 can, so each has a parallel
#   metal5 line (tiler-drawn, w wide, centred at y) along the lane row. w is the same for
#   every N (sized for N = 16; the tiler checks it): a leaf cell's hierarchical R-C extraction
#   depends on the metal drawn over it, and the view library needs one R-C subckt per leaf
#   cell. Every tst_slice joins its bus to the line by a stack at x (slice coordinates):
#   via2 + via3 on the bus (riser wide), a metal4 riser from the bus up to y (between the
#   MIM caps), via4 (v4 contact, 2 cuts) and a metal5 pad. tst_term carries the three lines
#   as metal5 bands over its resistor rows. Line centres are at least 1.6 + (w_a + w_b)/2
#   apart.
# * Termination (term): 4 rows of res.term_par/2 units, row k's units on the net rows(k)
#   (common centroid in y), row k centred at r0 + k x (unit length + gap); facing heads of
#   neighbouring rows share one strap: TXN, CT, TXP, CT, TXN from the bottom. strip: riser
#   widths (TXN: L0..L4 on metal2+3+4; CT: L1..L3 on metal2+3; TXP: bus to L2 on metal4).
namespace eval ::tst {}
set ::tst::contract [dict create \
    version 1 \
    grid {mfg 0.005 x 0.46 y 0.34} \
    row {h 54.40} \
    slice {pitch 41.40} \
    rail {layers {metal1 metal2} via via1 w 2.04 VSS 0.0 VDD 52.36} \
    halo {all 0.50 nwell 0.70} \
    lane {cells {tst_slice tst_slice_dummy tst_term tst_cmfb tst_predrv}} \
    shared {cells {tst_vcmref tst_bias tst_bgr tst_nonov}} \
    bus {
        CT   {layer metal2 y 3.20  w 1.60}
        TXP  {layer metal2 y 5.10  w 1.20}
        TXN  {layer metal2 y 6.80  w 1.60}
        DL   {layer metal2 y 47.94 w 0.48}
        DLB  {layer metal2 y 48.96 w 0.48}
        VPON {layer metal2 y 49.98 w 0.48}
        VB   {layer metal2 y 51.00 w 0.48}
    } \
    line {
        layer metal5 via via4 riser 1.20 v4 {1.18 2.80} pad {2.00 3.10}
        TXN {y 6.30  x 18.90 w 4.20}
        CT  {y 12.28 x 22.10 w 4.20}
        TXP {y 18.84 x 20.50 w 4.60}
    } \
    term {rows {TXN TXP TXP TXN} r0 9.00 gap 1.00 strip {TXN 1.20 CT 2.20 TXP 0.80}} \
    pin {layer metal2 size 0.46} \
]
