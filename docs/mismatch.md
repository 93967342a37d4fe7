# What sets the swing's mismatch sigma (issue 'The swing holds under mismatch at every PVT corner')

## How it was measured

`bench/mc_groups.tcl` runs the static swing deck (`bench/lib/static.tcl`: a DC operating point
with lane 0's data high and its CMFB's VB held by an ideal loop, bench only) with the kit's
mismatch sections (`MC_MM_SWITCH=1` after the condition's section) over fixed seeds. The kit draws
each device's mismatch as `AGAUSS(0,1,1)/sqrt(w*l*mult)` (MOS threshold, resistor sheet and head,
MIM area), and `mult` scales nothing else (`m` is the multiplier). A group carries mismatch alone
when every device outside it gets `mult=1e12` in a copy of the netlist: the devices and the
operating point stay those of the view. `all` is the view as it is, `none` no device (its sigma
is zero, the check that nothing else moves). The groups are the schematic's subckt and instance
names (compiler/cells/cells.tcl); the flat R-C view has only `all` and `none`.

The static deck reads the level the slices settle to; the transient bench's bit-centre swing sits
1-2 % under it at every seed, so a static sigma in % is the swing's sigma in %. 60 seeds give a
sigma within about +-9 % of itself (one standard error), 30 seeds +-13 %.

## Before: the replica of 2 fingers, VX a divider of VDD (main ebd77b8, 2026-12-21)

`bench/mc_groups.tcl -runs 60`, schematic of tst_tx_s4_l1, swing sigma in % of the mean:

| group | tt 27 C 1.8 V | sf_lh -40 C 1.71 V (least swing) |
|---|---|---|
| all (every device) | **2.420 %** | **2.285 %** |
| replica MR (2 fingers of 3.69 x 0.25 um against 35 per slice source) | 2.099 % (75 % of the variance) | 2.000 % (77 %) |
| termination (24 res_high_po_1p41 units) | 0.702 % | 0.718 % |
| Rref (18 units in series) | 0.559 % | 0.515 % |
| VX divider (5 res_high_po_0p35 units) | 0.329 % | 0.245 % |
| slice sources MPP/MPN | 0.239 % | 0.254 % |
| bias OTA (pair, loads, tail, its resistor) | 0.182 % | 0.187 % |
| tail, CMFB, VDD/2 reference, slice gate network, the rest | < 0.01 % each | < 0.01 % each |

The R-C view (`-source rcx -groups "all none" -runs 30`): 1.964 % at tt, 1.880 % at sf_lh -40 C
1.71 V; the same design measured with 100 seeds on the R-C view: 2.023 % (branch replica's check).
The replica's share matches the kit's PMOS threshold mismatch (5.856 mV um): 2 fingers of
0.92 um^2 give 4.3 mV, times gm/Id 5.5 /V of the source PMOS: 2.4 %.

## The changes at the causes

1. **Replica MR of 8 fingers** (compiler/lib/oppoint.tcl `nf_rep`; tst_bias drawn as three blocks
   MR/2 | MR2 | MR/2, each VDD strip shared by two fingers as in the slice): 4x the area, half the
   sigma; MR carries 400 uA. Rref became 4 strings of 18 units (`res.ref_par`): the same VX over
   the same series count, 4x the units, half its sigma. MR2 (into the tail replica) keeps 2
   fingers: VBREF and the tail are unchanged.
2. **VX from a bandgap** (tst_bgr, docs/bgr.md) in place of the divider of VDD: this removes the
   swing's VDD term (the reason of the issue's spread), and it adds the bandgap's own mismatch,
   held to ~0.6 % of VX by the OTA's device areas.

| group | tt, replica 8 (branch replica) | tt, replica 8 + tst_bgr | sf_lh -40 C 1.71 V, replica 8 + tst_bgr |
|---|---|---|---|
| all | 1.311 % | **1.381 %** | **1.056 %** |
| replica MR | 1.049 % | 0.923 % | 0.761 % |
| tst_bgr | (VX divider 0.329 %) | 0.689 % | 0.293 % |
| termination | 0.636 % | 0.546 % | 0.559 % |
| slice sources | 0.255 % | 0.279 % | 0.289 % |
| Rref | 0.261 % | 0.259 % | 0.210 % |
| bias OTA | 0.182 % | 0.171 % | 0.251 % |

Runs: `bench/mc_groups.tcl -runs 60` on branch bgr's schematic (the bandgap with OTA loads 8/3
and RZ, before its Miller capacitor went from 10 x 10 to 16 x 16 um, which does not enter a DC
operating point), 2026-12-21; the replica-only column from branch replica (e871d42), 2026-12-21.
The termination is now the second term: its 24 units of 1.41 x 1.4 um are mostly head
resistance (221 of ~600 ohm per unit, head mismatch 6.3 %/sqrt(w)); making it smaller needs wider
units and a larger lane, which the lane's area row (already over its limit) does not allow.

Supply current (static deck, schematic, tt 27 C 1.8 V): 7.898 mA before, 8.202 mA with the
8-finger replica, 8.246 mA with the bandgap (+0.348 mA; the issue allows +0.5 mA per lane); the
transient bench's average per lane at tt 27 C 1.8 V: 10.27 mA (branch bgr, schematic short form,
2026-12-21) against 9.92 mA before.

## The R-C view of tst_tx_s4_l1 with the three changes (short form)

`bench/signoff.tcl -form short -duts tst_tx_s4_l1 -mc 2` (transient through CACE) on the flat R-C
view built 2026-12-21 from branch bgr (the 8-finger replica, tst_bgr, and the metal5 supply
stripes of branch rails), on the 8-core machine beside other work:

| condition | swing, smaller / larger state (mV) | eye height (mV) | VOCM (mV) | dynamic CM (mV) | rise / fall (ps) | CM settling (us) | supply per lane (mA) |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 345.9 / 352.6 | 677.2 | -2.4 | 74.8 | 181.2 / 183.0 | 0.441 | 10.14 |
| sf_lh -40 C 1.71 V | 332.4 / 340.6 | 655.5 | +5.3 | 106.4 | 197.1 / 191.5 | 0.444 | 11.19 |
| fs_hl -40 C 1.71 V | 346.4 / 355.1 | 676.2 | +2.8 | 71.6 | 183.3 / 182.1 | 0.410 | 9.10 |
| ff_ll 125 C 1.89 V | 345.3 / 348.5 | 676.0 | -11.9 | 81.5 | 169.3 / 173.0 | 0.373 | 11.08 |
| ss_lh -40 C 1.89 V | 341.0 / 350.3 | 669.7 | +0.4 | 72.6 | 175.8 / 173.6 | 0.374 | 11.72 |
| ss_ll 125 C 1.71 V | 348.9 / 353.0 | 681.1 | +6.5 | 140.1 | 205.6 / 202.9 | 0.521 | 11.18 |
| ss_hh 125 C 1.71 V | 345.2 / 349.3 | 670.2 | +0.8 | 95.1 | 216.3 / 217.4 | 0.544 | 9.11 |
| ff_hl 125 C 1.89 V | 343.0 / 345.2 | 667.0 | -14.5 | 84.4 | 184.8 / 188.4 | 0.377 | 8.99 |

Against the same view before (docs/rc_corners.md, 2026-12-20): the swing 294.9..343.2 mV (under
315 mV at every 1.71 V condition) is now 332.4..355.1 mV; the eye height's least 575.4 mV is now
655.5 mV; VOCM -20.8..+2.4 mV is now -14.5..+6.5 mV; the slowest edges 225.4 / 228.7 ps are now
216.3 / 217.4 ps. Two rows lost more than a fifth of their margin, which the issue does not allow:
the dynamic CM at ss_ll 125 C 1.71 V (112.5 -> 140.1 mV, limit 150 mV: at 1.71 V the lane now
carries its full current, where VX and the current followed VDD down by 5 % before) and the CM
settling at ss_hh and ss_ll 125 C 1.71 V (0.392 -> 0.544 us, limit 1 us: the bandgap and the
replica loop behind it settle after the supply's ramp). The supply current per lane rose by 1.02 mA
at tt (9.12 -> 10.14 mA) and by 0.80 mA at ss_lh -40 C 1.89 V (10.92 -> 11.72 mA): +0.35 mA is the
replica and the bandgap (the schematic's static current, above), the rest the slices' current that
the flat view's rail drop took before (the R-C view drew 7.20 mA static at tt where the schematic
drew 7.90 mA, docs/swing_loss.md). The issue allows +0.5 mA per lane; on the schematic the rise is
+0.35 mA at tt and -0.14 mA at ss_lh -40 C 1.89 V (12.16 -> 12.02 mA).

## The R-C view of tst_tx_s4_l4 (short form, every lane)

`bench/signoff.tcl -form short -duts tst_tx_s4_l4` through CACE on the view built 2026-12-21 from
branch bgr: the swing of every lane 332.7 (lane 2 and 3, sf_lh -40 C 1.71 V) .. 351.0 mV (larger
state), lanes within 0.6 mV of each other at every condition (lane 3 sat 6-9 mV under the others
before the supply stripes); before, 299.2 mV (lane 3, sf_lh -40 C 1.71 V) .. 352.3 mV with every
lane under 315 mV at three 1.71 V conditions. The least eye height 647.0 mV (575.8 before); VOCM
-24.7..+2.7 mV (-22.5..+8.7 before); slowest edges 216.6 / 218.1 ps (222.9 / 226.5 before). The
dynamic CM of lane 0 at ss_ll 125 C 1.71 V is 150.1 mV, over its 150 mV limit (129.1 mV before;
unmet dyncm-s4l4-rcx-ssll), and the CM settling at ss_hh 125 C 1.71 V 0.598 us (limit 1 us).
Supply current per lane 8.25..10.66 mA (7.49..10.43 before).

## The 30-run MC on the R-C view of tst_tx_s4_l1 at the three conditions of the issue

Main 456c2a1 (the hand analysis with the resistors' wiring, VX 1.0992 V; view built 2026-12-21
06:00 UTC), `bench/sweep.tcl -dut tst_tx_s4_l1 -mc 30 -seed 1 -source rcx -at ...` (seeds 1-30 at
each condition's mismatch section, the short form's transient through plain ngspice, 4 + 3 jobs on
the 8-core machine, 06:15-08:42 UTC), reports by `bench/signoff_mc.tcl -at` (mean, sample sigma):

| condition (section) | smaller state: mean / sigma / min (mV) | sigma % | larger state max (mV) | VOCM mean / worst (mV) | DCD max (ps) |
|---|---|---|---|---|---|
| sf_lh -40 C 1.71 V (least swing) | 332.3 / 4.70 / 322.8 | 1.41 | 348.8 | +5.4 / +19.3 | 8.8 |
| ff_ll 125 C 1.89 V (greatest swing) | 345.8 / 5.31 / 330.5 | 1.54 | 359.6 | -11.9 / -23.7 | 5.0 |
| ff_hl 125 C 1.89 V (worst VOCM) | 343.3 / 5.64 / 327.3 | 1.64 | 357.1 | -14.4 / -26.3 | 6.0 |

Every MC row of the specification passes at the three (mc_swing 315..385 mV, mc_cm +-50 mV,
mc_dcd 50 ps). The issue's margins do not hold yet: at sf_lh the least of 30 runs is 322.8 mV,
6.3 mV under 315 + 3 sigma = 329.1 mV; the sigma is 1.41 % there but 1.54 % and 1.64 % at the hot
fast conditions (at most 1.5 %). The greatest swing's largest run, 359.6 mV, is 25.4 mV under
385 mV. At sf_lh the mean of the two states has sigma 4.06 mV (1.20 %); the smaller state's is
larger because the two states differ by 8.6 mV on average (sigma 2.85 mV, seed by seed): each
state drives its own termination half and its own sources (the termination's 0.55 % and the
sources' 0.28 % above, x sqrt 2 for the difference), and the R-C view's systematic difference of
the two states (docs/swing_loss.md, last section) adds to it.

Before the issue (the issue's text, main b83d5b0): sigma 9.5 mV (2.7 %) at tt_mm, and at
sf_mm -40 C 1.71 V 10.3 mV with 3 of 20 runs under 315 mV (303.3 mV least).

Supply current per lane on the R-C view at tt 27 C 1.8 V: 9.913 mA at the issue's start (the
datasheet of main b83d5b0), 10.161 mA now (`bench/run.tcl tran tst_tx_s4_l1 tt 27 1.8 -source
rcx` on an export of main 649d3d7, the same design, 2026-12-21): +0.25 mA; the 9.12 mA above
(main ebd77b8) was the R-C view whose rail drop had taken 8 % of the swing.

The groups at the two ends (`bench/mc_groups.tcl -source schematic -at ... -runs 60`, main
4c01d21's design, static deck, 2026-12-21), sigma in % of the swing:

| condition | all | replica | bandgap | termination | sources | Rref | OTA |
|---|---|---|---|---|---|---|---|
| sf_lh -40 C 1.71 V | 1.050 | 0.756 | 0.285 | 0.559 | 0.289 | 0.209 | 0.254 |
| ff_ll 125 C 1.89 V | 1.370 | 0.776 | 0.835 | 0.538 | 0.234 | 0.255 | 0.170 |

Hot, the bandgap's VX spread (0.62 % at tt, 30 seeds of bench/bgr.tcl) is the largest share
(37 % of the variance), with the replica (32 %); cold, the replica (52 %) and the termination
(28 %). The transient's smaller state adds the two states' difference to these static figures.

What the next attempt needs (measured one change at a time, scratch runs of 2026-12-21):
- The VDD shield between the DLB and VPON buses (branch shield, 335afff; docs/swing_loss.md
  there): the smaller state +2.4 mV at tt, +2.8 mV at sf_lh (the two states within 1.6 mV); it
  shows an edge skew the kick had hidden (DCD 1.0 -> 6.6 ps at tt, 3.6 -> 13.0 ps at sf_lh, dynamic
  CM +4..6 mV): the pre-driver's first inverter sees the D pin through 1.0-1.6 kohm of gate poly
  (DLB 12.4 ps after DL on the R-C view, 4.3 ps on the schematic), and the TXP line couples
  36 fF to the slices' DRP/DRN plates, 0.2 fF to TXN. On that branch (01b576a) the first inverter
  is drawn as 2 fingers with its gate contacted at both ends (pin to gate 1295 -> 413 ohm PMOS,
  812 -> 290 ohm NMOS): DCD 4.9 ps at tt, 11.1 ps at sf_lh, dynamic CM 78.3 / 108.8 mV, the two
  states 348.9 / 351.3 and 335.1 / 337.0 mV (R-C transients of 2026-12-21). Moving the lane lines
  off the plates cut DRP/DRN -> TXP0 35.4 -> 10.0 fF but raised GP/GN -> TXP0 43.2 -> 65.9 fF and
  gained nothing (no line position in the slice is free of switched plates); not kept. The branch
  is not merged: its DCD and dynamic CM are still above main's, and one case of
  tests/test_lvs_gate.tcl (a transistor of the s4_l4 R-C view 10 % wide) is reported there as a pin
  mismatch of lanes D0 / D3 (netgen's symmetry resolution) instead of the property error.
- With the shield the least swing at sf_lh is about 335 mV; 315 + 3 sigma + the 30-run spread
  (about 2 sigma) needs about 339 mV: a centre 1.5 % higher at tt (+0.15 mA per lane), or a
  smaller sigma (the termination's units, whose heads carry 221 of their 600 ohm).
