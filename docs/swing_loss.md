# Swing loss budget: schematic to extracted layout (issue 13)

Where the differential swing of tst_tx_s4_l1 goes between the schematic and the R-C view,
measured at tt 27 C 1.8 V, and what was changed at each cause.

## How it was measured

* **Static**: a DC operating point of the view with D0 high and the switched-capacitor CMFB's
  VB driven by an ideal loop that holds the output CM at VDD/2 (bench only). A static level
  needs no 1.3 us transient (15 s instead of 100-900 s), and it is the level the slices settle
  to. `tests/test_swing_hand.tcl` runs this deck in `make test`.
* **Substitution**: the static deck on copies of the R-C view in which one part is changed:
  the extracted R of one cell scaled by 1e-4, one subckt replaced by its schematic, the
  contact resistors alone zeroed. The difference to the unmodified view is that part's share.
* **Probing**: node voltages of the unreduced R-C netlist of one slice
  (build/tile/<dut>/<dut>.rcx_raw.spice) in the same operating point.
* **Bit centres**: the transient bench (PRBS7, 127 bits after the CM start-up), the figure
  make test and the datasheets report (`vod`, the smaller data state, which the swing row's
  lower limit judges; its upper limit judges the larger, `vod_max`).

## Before (design of 2026-12-17, commit a29a4da)

| view | static | bit centres (tran) |
|---|---|---|
| schematic | 349.3 mV | 345.8 mV |
| R-C view | 323.6 mV | 317.8 mV (make test), 318.4 mV (issue 13) |
| loss | **-25.7 mV** | -28.0 mV |

Static loss by cause (substitution on the R-C view, static deck):

| part | how | share |
|---|---|---|
| slice: p+ source contacts of the current-source PMOS | contact R zeroed in the raw slice: 323.2 -> 336.0 mV | **-12.8 mV** |
| slice: metal from the VDD rail to the source strips | slice R x 1e-4 (349.0 mV) less the contact share | **-12.6 mV** |
| lane and top wiring (rails, TXP/TXN/CT buses and metal5 lines, termination wiring) | lane + top R x 1e-4: 323.6 -> 323.6 mV | 0.0 mV |
| replica and bias layout (tst_bias R-C vs schematic) | schematic tst_bias in the R-C view: 329.5 mV | -5.9 mV |
| the slices' extracted devices (nf=1 fingers, below) | remainder | +5.7 mV |
| **sum** | | **-25.6 mV** (measured -25.7) |

* **Contacts.** The kit's Magic tech gives a p+ diffusion contact 585 ohm per licon cut. A
  3.69 um source strip holds about 10 cuts: 59 ohm, plus 8.8 ohm of spreading per finger. The
  slice's source strips are shared by two fingers (100 uA each strip at 1.75 mA per slice), so
  the finger sources sit 10.8..11.8 mV below VDD, of which 5.5..6 mV across the contacts. The
  replica (MR, MR2 in tst_bias) was drawn as kit gencell units of nf=1 with a source column per
  finger: in silicon half the slice's contact drop, and in the R-C view none at all (a gencell
  is a subcell whose terminals carry no extracted R). The replica set VPON for a source without
  that drop.
* **Metal.** The slice's PMOS source strips reach the VDD rail at the top of the cell (y =
  52.4 um) through metal2 bands over the source rows (y 12.6..20.4 um) and two 0.9 um metal1
  columns at the cell's sides, 41 um long: the metal side of the contacts sat 5.4..5.8 mV
  below VDD.
* **Lane and top wiring: nothing.** The PMOS sources are current sources: resistance in
  series with their drains (the TXP/TXN buses and lines) or with the tail (CT) does not
  change the current, and no current flows to the measured pins. The rails between slices
  drop less than 0.1 mV in s4_l1.
* **Replica layout vs devices.** The kit models give a finger of an nf=1 instance 1.9 % more
  current than a finger of an nf=2 or nf=35 instance of the same finger (single devices, tt,
  Vsg 1.208 V, Vsd 0.72 V: 99.98 vs 98.10 uA for two fingers, 1749.6 vs 1716.8 uA for 35).
  The schematic draws MR with nf=2 and the slice with nf=35, the extraction yields nf=1
  fingers for both, so the replica's VPON rises 3.4 mV and the slices' devices gain as much:
  the two cancel (-5.9 + 5.7 mV). This is a property of the model, not of the layout. At tt
  the two offsets cancel; at the skewed corners they do not (a source finger carried 17.81 x
  the replica's finger current at sf -40 C 1.89 V and 17.31 x at fs, design 17.5), which
  widened the schematic's swing spread. Since issue 14 the schematic writes these devices as
  the layout has them, nf=1 fingers with mult (compiler/cells/cells.tcl `fingers`;
  docs/dyncm.md). The static swing at tt stays 355.6 mV.
* **Dynamic (bit centres below the static level).** Schematic -3.5 mV, R-C view -5.8 mV. The
  gate of a source that has just turned on lands 3..5 mV (first bit) above VPON and relaxes
  over about two bits (on-gate minus VPON at the bit centre: 3.4 mV first bit, 1.0 mV second,
  0.6 mV third, schematic tt). A 4x wider reset switch (sw.w 2 -> 8 um) moved the swing by
  0.4 mV only (345.8 -> 346.2 mV), so the switch's resistance does not set it.

## Changes at each cause

Static swing of the R-C view after each step (tt 27 C 1.8 V; schematic alongside):

| step | R-C view | schematic | loss |
|---|---|---|---|
| before | 323.6 mV | 349.3 mV | -25.7 mV |
| 1. replica drawn as the slice's finger (tst_bias) | 337.9 mV | 349.3 mV | -11.4 mV |
| 2. + slice VDD path (tst_slice) | 348.8 mV | 349.9 mV (VX trim for the CM-sense load) | -1.1 mV |
| 3. + VX trim centring the bit-centre swing | 354.4 mV | 355.5 mV | -1.1 mV |

1. **Contacts: the replica is a copy of the slice's finger** (layout/cells/tst_bias.tcl). MR
   and MR2 are one flat block drawn by the slice's own `sfet` (same 3.69 um finger, L, contact
   column), four fingers on strips X VDD VBREF VDD X: every VDD strip is shared by one finger
   of MR and one of MR2, as the slice's inner source strips are shared by two fingers, so each
   carries 2 x 50 uA through the same ~58 ohm licon column. The extraction now sees the
   replica's contacts (11 R in its R-C subckt, 58 ohm per strip) and VPON drops 8.3 mV
   (0.5917 -> 0.5834 V) to give the slices back the current their contacts take. +14.3 mV.
2. **Metal: the slice's VDD path** (layout/cells/slice_common.tcl). The metal1 columns are
   1.3 um wide and widen to 2.6..4.8 um where the cell leaves room, metal2 runs in parallel
   over them wherever no metal2 crosses, with via1 rows at the ends of each metal2 run (a long
   via strip conducts poorly in Magic's extraction), and each source strip has 4 via1 cuts to
   its band instead of 1. The metal side of the source contacts now sits 1.04 mV below VDD
   (was 5.61 mV): 0.40..0.50 mV in the metal2 bands (their height is the finger's), 0.4 mV in
   the columns, 0.2 mV at the rail. +9.7 mV on its own.
3. **What is left is counted, not hidden**: the hand analysis (compiler/lib/oppoint.tcl
   `swing_trim`) carries the remaining source path as `r_src` = 0.60 ohm (1.04 mV / 1.75 mA,
   x0.9942), the CM-sense resistors across the outputs (x0.9970), the replica's drain at VX
   against the slices' at VCM + VOD/2 (gds/Id 0.206 /V from the kit characterisation) and the
   bit-centre allowance (1.05 %, below), and sets the VX divider's top unit (bias.rdiv_lt,
   19.21 um over 20 um) so that the bit-centre swing is 350 mV. Static by hand 353.7 mV; the
   R-C view 354.4 mV (+0.19 %), the schematic 355.5 mV against 355.8 mV by hand without the
   source path (-0.09 %): tests/test_swing_hand.tcl holds both within 1 % in make test, and the
   transient's swing within 2 %.

The lane and top wiring and the device model's nf offset needed nothing (above).

## After (2026-12-17)

| view | static | bit centres, tt 27 C 1.8 V | hand (oppoint) |
|---|---|---|---|
| schematic | 355.5 mV | 352.0 mV (scan, 254 bits) | 355.8 / 352.0 mV without the source path |
| R-C view, s4_l1 | 354.4 mV | 348.6 mV (short form, CACE) | 353.7 / 350.0 mV |
| R-C view, s4_l4, every lane | | 345.5..345.7 mV | |
| loss schematic -> R-C | **-1.1 mV** (was -25.7) | -3.4 mV (was -28.0) | |

The hand analysis predicts the R-C view's swing at tt within 0.4 % (s4_l1) and 1.3 % (every
lane of s4_l4, whose shared rails and longer VPON/VBREF routing take 3 mV more).

**VDD sensitivity**: 197 mV/V by hand (the swing is k x VX x R_term/R_ref with VX a fixed
fraction of VDD: 350 mV / 1.8 V, plus the drain-voltage term); the schematic's bit-centre swing
at tt 27 C moves 196 mV/V (334.3 mV at 1.71 V, 369.7 mV at 1.89 V), the R-C view's static swing
198 mV/V (336.6 / 372.2 mV). Over the spec's +-5 % supply this is +-17.7 mV of the band's
+-35 mV; process, temperature and mismatch take what is left (below), so the band holds with
more than 10 mV each side without a VDD-independent reference; the next phase's pnp_05v5
reference is where the sensitivity would go.

**Proof** (restored band 315..385 mV on the worse data state, delta VOD <= 50 mV), measured
again on main aa5f9ac (2026-12-17, the square-wave start-up bench with the window from 1.4 us;
the first measurement, on 13e73b7 with the earlier bench, differed by 0.1..0.2 mV):

| where (run) | swing min (corner) | max (corner) | margin | delta VOD max |
|---|---|---|---|---|
| schematic, 45 points (`make scan`, 254 bits) | 329.8 mV (fs -40 C 1.71 V) | 373.6 mV (sf 125 C 1.89 V) | 14.8 / 11.4 mV | 0.24 mV (ss 125 C 1.71 V) |
| R-C s4_l1, short form (`bench/signoff.tcl -form short -benches tran`, through CACE) | 330.4 mV (fs -40 C 1.71 V) | 363.4 mV (sf -40 C 1.89 V) | 15.4 / 21.6 mV | 4.1 mV (fs 125 C 1.89 V) |
| R-C s4_l4, short form, every lane (same run) | 328.8 mV (fs -40 C 1.71 V, lanes 0, 2, 3) | 362.3 mV (sf -40 C 1.89 V, lane 1) | 13.8 / 22.7 mV | 2.1 mV (fs 125 C 1.89 V, lanes 2, 3) |
| schematic, 30-run mismatch MC (`make mc RUNS=30`: tt_mm 27 C 1.8 V, seeds 1..30) | 333.1 mV (seed 4) | 364.3 mV | 18.1 / 20.7 mV | |

The MC's swing: mean 350.5 mV, sigma 8.45 mV (4.20 / 4.09 sigma to the band's edges); CM offset
-5.4 +- 6.1 mV (worst -18.9 mV, seed 5), DCD 3.2 +- 1.0 ps (same run).

VDD sensitivity of the same scan, (swing at 1.89 V - swing at 1.71 V) / 0.18 V at each of the 15
corner-temperature pairs: 193..200 mV/V (tt 27 C 196 mV/V).

Fault 1 (one tile of four at half width) is still caught at tt (make test, faults.tcl, clean
clone of aa5f9ac on 2 cores, 2026-12-17): schematic 313.4 mV (both sources of the tile), 314.0
mV (only its TXP-side source), R-C view with the variant leaf cell in tile XS1 310.5 mV; the
limit is 315 mV. The fault takes 11 % (not 12.5 %: the half-width
device carries a little more than half), so its margin below the band is 1.6..4.6 mV: the band
is the widest that still sees it, and the centring leaves no room above 352 mV on the schematic.

## Replica of 8 fingers (issue #26, 2026-12-21)

The swing's mismatch sigma was 2.42 % (bench/mc_groups.tcl, schematic, 60 seeds, tt 27 C 1.8 V),
75 % of its variance from the replica MR (2 fingers against 35 per slice source). MR now has 8 of
the slice's fingers (400 uA, k = 35/8; `nf_rep`), MR2 keeps 2 (`prep2.*`, VBREF unchanged), and
Rref is 4 strings of 18 units (`res.ref_par`, 2.7 kohm): Rref and k scale together, so VX, the trim
(bias.rdiv_lt 19.21 um) and every hand figure but est.irep_x stay. Layout (tst_bias, 71.30 ->
81.42 um wide): the replica row is three blocks X..X | VBREF..VBREF | X..X (MR's halves around
MR2), each from drain strip to drain strip so every VDD strip carries two fingers as the slice's
do; Rref is two rows of two strings, X at the centre, VSS at the ends. At 400 uA the X path from
the replica to Rref (metal2 line, riser, single vias) put 10 mV between the OTA's gate and Rref
(R-C static swing 332.4 mV): X now has a 1.0 um current path with via rows and the OTA senses
Rref's head on its own line (riser XS, Kelvin).

| tt 27 C 1.8 V | before (ebd77b8) | after |
|---|---|---|
| static swing, schematic / R-C s4_l1 | 355.47 / 334.09 mV | 355.47 / 335.74 mV |
| bit centres, R-C s4_l1 (ci form, CACE) | 320.8 mV | 321.7 mV |
| supply current, static deck, schematic / R-C | 7.898 / 7.201 mA | 8.202 / 7.529 mA |
| swing sigma, schematic (60 seeds): all | 2.420 % | 1.311 % |
| replica / term / Rref / VX divider / sources / OTA | 2.099 / 0.702 / 0.559 / 0.329 / 0.239 / 0.182 % | 1.049 / 0.636 / 0.261 / 0.329 / 0.255 / 0.182 % |
| swing sigma, R-C s4_l1, all: 30 / 100 seeds | 1.963 / 2.023 % | 1.543 / 1.304 % |

The termination (0.64 %) is now the largest share after the replica (1.05 %).

## The supply rails (issue 26, 2026-12-21)

The flat R-C view (docs/rcx_passive.md) holds the rails' resistance, which the hierarchical view
had left out: the static swing of tst_tx_s4_l1 read 334.1 mV against 355.5 mV on the schematic.
The replica in tst_bias sits by the supply pins, the slices 100-180 um along their row: their
PMOS sources saw 10-15 mV less source-gate voltage than the replica's and lost ~6 % of their
current.

**How it was measured.** `tclsh bench/rail_sag.tcl -dut <dut>`: the static deck (D0 high, the
CMFB's VB by an ideal loop; for s4_l4 every lane's CM held by its own loop, since a lane whose VB
floats draws nothing), one operating point at tt 27 C 1.8 V, every node's voltage placed by its
rnode in the tiler's flat extraction. Per slice: the most a node of the slice's own metal1+metal2
rail lies from the pin (where the slice's wiring starts), and the median of all its VDD/VSS
nodes; the die's extremes include the p+ source contacts (~5.5 mV) and the slice's own metal
(~1 mV, above), which no rail changes. Before: the tiler of main ebd77b8, views built the same day.

Where it went (s4_l1, before): VDD 7-8 mV in the 2.46 um metal3 strap, from the pin's label at
the shared row up 60 um to lane 0's rail, then ~7 mV along the row (metal1+metal2 2x2.04 um ||
metal4 2.94 um, fed from the left end: the right strap has no pin); VSS (its pin label at lane
0's junction) ~10 mV along the row. In s4_l4 every lane has a strap label at its junction but the
top one's VDD: lane 3 sat 3-4 mV lower and swung 6.5 mV less.

Levers, s4_l1 static (swing / most a slice's rail lies from the pin, VDD, VSS):

| layout | static swing | VDD | VSS |
|---|---|---|---|
| before | 334.1 mV | 14.8 mV | 10.6 mV |
| VDD metal4 rail 17.90 um (down over the VDD band) + metal5 stripes, pins as before | 342.5 mV | 8.9 mV | 4.2 mV |
| + the stripes' left ends VDD/VSS pins | 352.9 mV | 2.7 mV | 2.9 mV |
| + both ends pins (taken) | 353.6 mV | 2.1 mV | 2.0 mV |

(The last two rows and the stripes-only row with the first stripe geometry, VSS 12 um 1.6 um under
the TXN line; the one taken, VSS 10 um 3.75 um under it, reads the same within 0.1 mV.) The rails
alone leave the VDD strap's 7 mV: the lanes' current has to enter where the row is, so the
stripes run edge to edge and their ends are pins for the chip's metal5 grid (the views treat
every pin rect of a net as one node, as the LEF's one PIN declares). A centre strap has no room:
metal3 and metal4 over the slices are the MIM caps' (layout/contract.tcl), metal5 carries the
three lane lines from slice 0 to the lane's end. A VSS plane joined to its rail by one long via4
strip changed nothing: Magic's R extraction joins a contact region at one point, so the stripes
join their rails by 2-cut patches every 4.6 um.

What was built (compiler/tiler/tiler.tcl, README 'Rails'): the VDD metal4 rail from y 37.40 of
the row (0.4 um over the cmfb's risers, the highest leaf metal4 under it) to H + 0.90, 6x its
metal4; per lane row a VSS metal5 stripe 10.00 um under the row and a VDD stripe 10.67 um over its
VDD band (from 35.30, clear of the slices' MIM plates, so the switched cap nodes get no new
capacitance), both edge to edge, via4 patches onto their metal4 rails, both ends pins. The lane
cell, its devices and every leaf cell are untouched; lane 361.10 x 56.80 um, macros 378.58 x
118.16 um (s4_l1) and 379.50 x 289.52 um (s4_l4), as before. Per-net capacitance (s4_l1): TXP0
483.1 -> 483.2 fF, TXN0 479.4 -> 482.6 fF (the first stripe geometry, 1.6 um from the TXN line,
gave 490.8 fF), VDD 2192 -> 2378 fF, VSS 2717 -> 2801 fF; the four lane buses under the metal4
rail DL 110.5 -> 127.4, DLB 105.8 -> 119.5, VPON 246.7 -> 259.8, VB 154.7 -> 168.9 fF.

Static, tt 27 C 1.8 V (`bench/rail_sag.tcl`):

| | s4_l1 before | s4_l1 after | s4_l4 before | s4_l4 after |
|---|---|---|---|---|
| static swing | 334.09 mV | 353.64 mV | lanes 0-3 343.37, 343.17, 343.19, 336.69 mV | 353.67, 354.27, 354.27, 354.20 mV |
| supply current | 7.201 mA | 7.579 mA | 27.131 mA | 28.089 mA |
| slices' rail from the pin, VDD | 11.1-14.8 mV | 1.3-2.1 mV | 5.1-10.2 mV (lane 3 10.1-13.2) | 0.6-2.1 mV |
| slices' rail from the pin, VSS | 8.1-10.6 mV | 1.7-2.0 mV | 7.6-11.8 mV | 1.2-2.0 mV |
| slices' nodes, median, VDD / VSS | 12.7-15.0 / 7.0-10.3 mV | 2.0-2.3 / 1.4-1.9 mV | 6.8-13.3 / 7.3-11.7 mV | 1.8-2.3 / 1.4-2.0 mV |
| die: lowest VDD / highest VSS node | 21.16 / 14.26 mV | 8.93 / 5.80 mV | 19.56 / 15.50 mV | 8.92 / 5.81 mV |

The hand analysis (est.vod_static_tt 353.73 mV, no rail term) holds again: -0.03 %
(tests/test_swing_hand.tcl; unmet swing-hand-s4l1-rcx taken off).

Transient, smaller data state, before (docs/rc_corners.md: views of main 29e1c27's tiler, make
signoff-short) and after (2026-12-21: the ci form through CACE, `bench/signoff.tcl -form ci`,
as make test runs it; the other short-form conditions by `bench/sweep.tcl -source rcx`):

| condition | s4_l1 before | s4_l1 after | s4_l4 lanes 0-3 before | s4_l4 lanes 0-3 after |
|---|---|---|---|---|
| tt 27 C 1.8 V | 320.2 mV | 344.1 mV | 330.9, 330.1, 329.7, 322.7 | not run (static: above) |
| sf_lh -40 C 1.71 V | 294.9 | 320.9 | 308.2, 307.2, 306.8, 299.2 | 321.1, 320.9, 320.5, 320.6 |
| fs_hl -40 C 1.71 V | 301.8 | 324.8 | 312.3, 311.5, 311.1, 304.4 | 323.0, 322.8, 322.5, 322.7 |
| ss_hh 125 C 1.71 V | 304.7 | 325.4 | 314.4, 313.6, 313.3, 307.5 | 323.8, 323.6, 323.4, 323.5 |
| ss_ll 125 C 1.71 V | 306.4 | 327.5 | 315.9, 315.1, 314.9, 308.8 | 325.8, 325.6, 325.3, 325.5 |
| ss_lh -40 C 1.89 V | 330.0 | 359.1 | 344.4, 343.3, 342.9, 334.3 | not run |
| ff_ll 125 C 1.89 V | 341.6 | 365.3 | 351.0, 350.1, 349.9, 343.0 | not run |
| ff_hl 125 C 1.89 V | 342.1 | 363.7 | 351.0, 350.2, 350.0, 343.6 | not run |

Every swing passes on both instances where it was measured (unmet swing-s4l1-rcx, swing-s4l4-rcx,
swing-s4l4-rcx-ssll taken off); lane 3 is no longer under the others. The bit centres at tt sit
-1.68 % from the hand figure (344.1 against 350.0 mV; tests/test_swing_hand.tcl). The other rows
moved with the current the slices now get (s4_l1, tt): eye 621.2 -> 671.5 mV, dynamic CM 71.9 ->
77.3 mV, VOCM -7.7 -> -7.4 mV, rise/fall 194.4/195.2 -> 180.7/183.4 ps, supply per lane 9.12 ->
9.74 mA, loop gain 17.43 -> 17.26 dB, UGF 437 -> 427 MHz, phase margin 122.3 -> 123.5 deg.
Margins that shrank: the supply current at ss_lh -40 C 1.89 V 10.92 -> 11.76 mA (limit 12; the
schematic's 12.16 mA is unmet idd-pairs-sch), the dynamic CM at ss_ll 125 C 1.71 V 112.5 -> 132.5
mV (s4_l4 lane 0 129.1 -> 140.4 mV; limit 150): the R-C view now carries the current the
schematic does, and moves toward the schematic's 171.5 mV there (the stripe 1.6 um from the TXN
line read 133.1 mV, the one taken 132.5 mV: not the outputs' capacitance). With the package
model (tests/test_pkg.tcl, s4_l1, tt, make test's pkg stage) the dynamic CM reads 148.5 mV, die
supply 136.4 mV p-p (135.5 mV and 125.2 mV before; limit 150; the schematic 222.1 mV): it passes
by 1.5 mV, about the spread between two extractions of one layout (docs/rcx_passive.md), so that
stage of make test may fail on a rebuild. The rails take no current step off the bond wires;
decoupling on the die is the cure (pkg-dyncm-s4l1-rcx).

## The resistors' wiring and the two data states (issue 26, 2026-12-21)

With the 8-finger replica, Rref of 4 strings and tst_bgr, the R-C view's static swing at tt 27 C
1.8 V read 356.8 mV against 353.7 mV by hand (+0.88 %, inside the 1 % of tests/test_swing_hand.tcl
by 0.1 %; a clean clone of main 0c4113c read +0.90 %, and the project's CI run on it failed the
stage). Split by the static deck's device currents (`.save @m...[id]` of the replica and the four
on-sources) and node voltages, R-C against schematic (the view built from branch bgr 2026-12-21
02:10, tt 27 C 1.8 V, D0 high):

| term | schematic | R-C view | R-C / schematic |
|---|---|---|---|
| replica current (MR, 8 fingers) | 405.9 uA | 395.3 uA | 0.9738 |
| Rref's voltage (the OTA's sense point to its VSS end) | 1.0965 V | 1.0966 V | 1.0001 |
| Rref (voltage / current) | 2701.5 ohm | 2774.3 ohm | 1.0270 |
| slice / replica current | 4.387 | 4.361 | 0.9940 (r_src: 0.9942) |
| swing / lane current (one termination half, with the CM sense) | 49.88 ohm | 51.75 ohm | 1.0375 |
| static swing | 355.31 mV | 356.81 mV | 1.0042 |

Rref's 18 units per string are joined head to head (11.6 ohm per link in the extraction) and fed
at both ends: +16.2 ohm per unit. The termination's 12 units per half sit between the port and
CT bars: +22.4 ohm per unit. The ratio Rterm / Rref that sets the swing is therefore 1.0101 of the
units' alone; the hand analysis now carries it (`r_unit_ref`, `r_unit_term` in
compiler/lib/oppoint.tcl, `est.f_res`), and tests/test_swing_hand.tcl holds it with the rest.
tst_bgr's VX itself read 1.1008 V on the R-C view against 1.0961 V on the schematic, but its VSS
sits 2.5 mV and Rref's VSS end 4.0 mV above the pin (the lane's current in the VSS rail), so
Rref sees the schematic's voltage to 0.01 %.

The transient's bit centres: the R-C view's two data states differ, the schematic's do not
(`vod0` / `vod1`, the low and high bits, make signoff-short's results of the same view):

| condition | schematic | R-C view |
|---|---|---|
| tt 27 C 1.8 V | 351.4 / 351.5 mV | 352.6 / 345.9 mV |
| sf_lh -40 C 1.71 V | 342.3 / 342.4 mV | 340.6 / 332.4 mV |
| fs_hl -40 C 1.71 V | 354.0 / 354.1 mV | 355.1 / 346.4 mV |
| ss_lh -40 C 1.89 V | 347.2 / 347.3 mV | 350.3 / 341.0 mV |

The static states are equal (356.81 / 356.97 mV), so the difference is dynamic; the bit-centre
allowance `vod_dyn_allow` (the smaller state under the static level) is now 2.29 %, from the
schematic's -1.10 % and the R-C view's -3.05 % (compiler/lib/oppoint.tcl). The trim moved VX
1.0965 -> 1.0992 V (bgr.rd1_l 24.87 -> 24.28 um): static by hand 358.2 mV, bit centres 350.0 mV.

What makes the high bits smaller (netlist experiments on a copy of the R-C view of branch bgr,
scratch runs of 2026-12-21 in build/exp/asym of that work tree, node values at the bit centres):
the lane's metal2 through-buses are stacked DL, DLB, VPON, VB (layout/contract.tcl `bus`), so
VPON's one data neighbour is DLB: 22 fF DLB -> VPON against 0.5 fF DL -> VPON. Each data edge
kicks VPON one way (-20 mV at 0 -> 1, +12 mV at 1 -> 0, tt); the off source's gate samples the
kick through its still-closed switch and carries it to its next turn-on, which the switch relaxes
only over about two bits. The P-side on-gate lands 2.9 mV (tt) / 4.2 mV (sf_lh -40 C 1.71 V)
above the N side's; the schematic's two agree to 0.03 mV. Total gate capacitance (GP 110.99 /
GN 110.89 fF), the gates' R networks, the sources' VDD paths (4.44 / 4.43 ohm) and VPON's path to
each switch (0.26 ohm apart) are equal. Taking the DLB -> VPON capacitance to VDD, as a shield
would: 348.6 / 348.3 mV at tt (was 345.9 / 352.6), 335.7 / 335.0 mV at sf_lh (was 332.4 / 340.6).
A second, smaller path: the slice's centre metal3 columns put VB beside DRP (9.0 fF) and farther
from DRN (2.4 fF): 0.3 mV at tt. Swapping VPON and VB on the bus made it worse (dynamic CM 75 ->
183 mV at tt): VB is the more sensitive net.
