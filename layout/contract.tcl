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
#   Shared cells (bias, vcmref, nonov) have no through-buses: their pins are metal2 squares
#   of pin.size centred on the grid (x = k*grid.x, y = k*grid.y).
# * Apart from rails and buses, drawn geometry keeps halo (nwell: halo.nwell) from the
#   cell boundary, so any two cells abut DRC-clean.
# * metal3/metal4 inside a cell belong to the cell (MIM caps); tiler straps use metal4/5
#   only outside cell MIM areas.
namespace eval ::tst {}
set ::tst::contract [dict create \
    version 1 \
    grid {mfg 0.005 x 0.46 y 0.34} \
    row {h 54.40} \
    slice {pitch 41.40} \
    rail {layers {metal1 metal2} via via1 w 2.04 VSS 0.0 VDD 52.36} \
    halo {all 0.50 nwell 0.70} \
    lane {cells {tst_slice tst_slice_dummy tst_term tst_cmfb tst_predrv}} \
    bus {
        CT   {layer metal2 y 3.40  w 1.20}
        TXP  {layer metal2 y 5.10  w 1.20}
        TXN  {layer metal2 y 6.80  w 1.20}
        DL   {layer metal2 y 47.94 w 0.48}
        DLB  {layer metal2 y 48.96 w 0.48}
        VPON {layer metal2 y 49.98 w 0.48}
        VB   {layer metal2 y 51.00 w 0.48}
    } \
    pin {layer metal2 size 0.46} \
]
