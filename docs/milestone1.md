# Milestone 1: limits and their reasons

The limits live in `spec/spec.tcl`; this page gives each one its reason. Figures in
the "hand" column are from `build/reports/oppoint.txt` (made by `make oppoint`) or
worked here. Measured figures come only from `build/reports/spec_check.md`.

## Operating point (recomputed by compiler/lib/oppoint.tcl)

* I_lane = Vswing / R = 0.350 V / 50 ohm = 7.0 mA; 4 slices of 1.75 mA.
* Paper divider: VDD * Ct/(Ct+Cb) = 1.8 * 2/6 = 0.600 V.
* sky130 pfet_01v8 (L = 0.25 um) needs |Vgs| ~ 1.2 V for 1.75 mA in 80 um
  (tt 27 C); its constant-current |Vt| is 0.77 V. With the on level at ~0.60 V the
  off level must exceed ~1.2 V (Vsg_off <= 0.6 V) -> gate step >= 0.6 V *with* the
  gate capacitance. Ct = Cb = 2.5 * Cg (Cg = 0.21 pF) gives 1.8 * Ct/(2Ct+Cg) = 0.75 V,
  off level 1.35 V. The paper's 1:2 ratio would give 0.6 - Cg loss = 0.55 V and an
  off level of 1.15 V, i.e. 0.65 V Vsg: the off source would still leak at ff 125 C.
* Divider supply current: 2 * Ceff * VDD * f_toggle / 2 = 0.28 mA per slice
  (1.1 mA per lane), the "order of 1 mA per lane" of the brief.
* Reference: Irep = 0.4 mA, 4 x the paper's 0.1 mA (issue #26: the replica's mismatch was 75 %
  of the swing's variance with 2 fingers; the tail replica MR2 keeps 2 fingers and 0.1 mA).
  Vx = 3/5 VDD = 1.08 V ~ the on-side drain voltage (VDD/2 + VOD/2 = 1.075 V) so the replica
  sees the slice's Vsd. Rref = 18 * 600 ohm / 4 strings = 2.7 kohm; Rterm = 600/12 = 50 ohm;
  finger ratio 35:8 = 4.375.
  Swing = 4 * 4.375 * Vx / (18/4*12) * (R_unit/R_unit) = 0.350 V at VDD 1.8, and
  scales with VDD only: 332 mV at 1.71 V, 368 mV at 1.89 V (hand).
* Headroom: table in oppoint.txt; swing grows with N up to N = 8 (VOD 700 mV),
  beyond which the on-side PMOS leaves saturation.

## Shared bias and VDD/2 reference: sized for the largest array (compiler/lib/oppoint.tcl)

One bias cell (replica loop, OTA driving VPON) and one VDD/2 divider serve every lane of an
array, so they are sized for the largest instance the compiler builds (16 slices x 4 lanes,
`::tst::op::limits`, which `check-args` also reads).

* VPON start-up kick. With the data static the keeper holds each off gate at VDD instead of
  the switching off level Voff = 1.35 V. The first turn-on of each slice then brings its gate
  node down to VDD - dV = 1.05 V and the reset switch dumps (VDD - Voff)(Ct + Cb + Cg) =
  0.45 V * 1.27 pF = 0.57 pC into VPON: 9.1 pC for 16 slices, 36.6 pC for 64. The 5T OTA sinks
  it with at most its tail current. The first OTA (37 uA tail) took ~0.45 us to pull VPON back
  with 16 slices (VPON 0.735 -> 0.600 V at tt), VBREF and the tail gates followed, and the
  four-lane array's CM settled in 0.81 us on the schematic and 1.30 us on the R-C view at
  fs -40 C 1.71 V (limit 1.0 us). The same kick reaches the running lanes whenever an idle lane
  starts, so it is an array problem, not only a start-up one.
* While the data switches, the keeper (PMOS 0.42/10 um, gate low while its side is off) feeds
  each off gate about 0.9 uA (tt 27 C, Vsd = VDD - Voff); the gate returns that charge to VPON
  at its next turn-on, so the OTA also sinks I_keep per slice in steady state. Measured on the
  s4_l4 schematic with VPON an ideal 0.6 V source (tt 27 C): 9.5 pC in the first 100 ns and
  15.3 uA steady for 16 slices; hand: 9.1 pC and 16 x 0.92 uA.
* The OTA is now K unit OTAs in parallel (same current density, same operating point),
  K = ceil(Nmax ((VDD - Voff)(Ct + Cb + Cg) / t_budget + I_keep) / I_tail,unit), Nmax = 64,
  t_budget = 0.25 of the CM-settling limit, I_keep the largest characterised keeper current
  (1.11 uA) and I_tail,unit from the characterised reference branch (res_high_po_0p35
  L = 50 um into the 2/1 NMOS diode, 18.5 uA at tt 27 C, tail x2): K = 6, tail 222 uA; the
  64-slice kick is absorbed in 242 ns (hand) beside the 71 uA of keeper current. A first
  rule without the keeper term gave K = 4: on the 16 x 4 schematic at fs -40 C 1.71 V its VPON
  still took ~0.6 us (keepers ~60 uA of the 148 uA tail) and the CM settled in 0.91-0.94 us (with
  the one-lane VDD/2 divider); with K = 6 and the four-lane divider it settles in 0.65-0.67 us.
  The four-lane sign-off array (s4_l4) at the same corner: 0.73-0.81 us with the unit OTA,
  0.42-0.45 us now (schematic); 1.30 us (FAIL) and 0.53-0.59 us on the R-C view.
  Bias-loop stability over the load range: VPON carries 2.3 pF per slice (decap + the reset
  gate node), 6 pF (s2_l1) to 150 pF (s16_l4); the dominant pole is VPON itself, so a smaller
  array only raises the loop's bandwidth.
* VDD/2 divider: in PH1 the C3/C4 caps of every lane dump their charge into VCMREF. Sized
  for one lane, four lanes' 8 x 0.59 pF switched at 10 MHz (21 kohm) against the 3.6 kohm
  divider left 15 % of the CM error on VCMREF and slowed the array's CM settling. The
  divider is now sized as before but for four lanes, tau = (R/2)(Ccc + 2 Lmax C3) <= 10 ns.
  VCMREF's mismatch is the output CM offset one to one, and a short 0p35 resistor is poorly
  matched: a 200-run tt_mm Monte Carlo of the divider alone gave sigma(VCMREF) = 18.2 mV for
  2 x res_high_po_0p35 L = 2.5 um (3.5 kohm; one schematic MC seed then read -49.6 mV of CM
  offset against the +-50 mV limit), 10.6 mV for the one-lane L = 6 um, and 3.7 mV for
  res_high_po_1p41 of the same resistance. The divider is therefore 2 x res_high_po_1p41
  L = 11.9 um (3.0 kohm each, R(L) from the characterisation; tau 10.0 ns; 298 uA).
* Cost: 0.74 mA for the shared row (was ~0.34 mA), charged to lane 0 of a one-lane instance
  in the idd row.

## Limits

| row | limit | reason |
|---|---|---|
| swing | 315..385 mV (350 mV +- 10 %, `vod_brief`, `vod_tol` in spec/spec.tcl), each limit on the worse data state for it: 315 mV on the smaller data state (`vod`), 385 mV on the larger (`vod_max`, since issue 15) | The brief's figure, 350 mV (7 mA into 50 ohm), restored (issue 12). The brief demands that halving the PMOS width of ONE tile of a four-slice lane fails the swing row: that tile then carries half its current, -1/8 = -12.5 % of the lane current and of the swing. TIA/EIA-644-A's 247..454 mV (the band used until 2026-12-17) is -29 %/+30 % around 350 mV and cannot see it: one tile of four at half width read 301.6 mV (-11 %) and passed. +-10 % is the widest symmetric band that still fails the -12.5 % fault with ~2.5 % left for process, temperature and VDD, which the replica loop holds to about 1 % (issue 13: 318.9..325.7 mV over tt/ss/ff and -40..125 C at 1.8 V on the R-C view); TIA/EIA-644-A stays printed beside as the standard. Judged on the worse data state: min(|VOD(1)|, |VOD(0)|), the bit-centre means of the high and the low bits, so a fault that weakens one side only (one of the tile's two alternating sources) is seen. The swing tracks VDD (197 mV/V by hand, compiler/lib/oppoint.tcl `swing_trim`): 332..368 mV over VDD 1.71..1.89 V for a 350 mV centre, so the centre must sit within a few mV of 350 mV for 10 mV of margin at both supply extremes; the compiler trims VX for it (docs/swing_loss.md). |
| dvod | <= 50 mV | TIA/EIA-644-A delta VOD: ||VOD(1)| - |VOD(0)||, the imbalance of the two data states (mismatch of the two alternating sources of a slice, pre-driver asymmetry). |
| vocm | VDD/2 +- 50 mV | TIA/EIA-644-A delta-VOS is 50 mV; the SC-CMFB equilibrium Vocm = Vcmref + (Vb_req - Vbref): replica-tail mismatch and switch charge injection, hand ~10-30 mV. |
| eye_h | >= 504 mV (differential p-p) | 0.8 x 2 x the swing minimum (`eye_h_min` in spec/spec.tcl, computed, not typed): both levels at the minimum swing less 20 % for ISI and CM-to-DM conversion. It was 0.8 x 2 x 247 = 400 mV while the swing band was TIA/EIA-644-A's; a receiver needs +-100 mV. |
| eye_w | >= 700 ps (0.7 UI) | leaves 0.3 UI for the channel and the receiver (LVDS practice). |
| trise/tfall | <= 300 ps (20-80 %) | TIA/EIA-644-A: transition <= 0.3 UI at 1 Gb/s. |
| cm_pm | >= 45 deg | usual stability margin of a feedback loop (no overshoot > ~25 %). |
| cm_settle | <= 1.0 us | A lane whose CM never settles inside the analysis window reads -1 (bench/lib/analyse.tcl): the row's `valid {>= 0}` marks that as no measurement, which fails (it passed the checker as margin 1e-6 - (-1) until issue 12; CACE gets the bound as its minimum). The limit: hand (compiler/lib/oppoint.tcl `cmfb`): in PH2 each refresh cap C3 shares charge with its sense cap C1 while the continuous-time path holds VB, and half the tail-gate capacitance (Cp = 2/3 Cox W L N = 0.31 pF at N = 4) loads each side, so one 100 ns period leaves r = (C1 + Cp/2)/(C1 + Cp/2 + C3) of the error. From a start-up error of VDD/2 to the 10 mV band in 4 periods (0.4 of the limit: the first period is spent in PH1 before any refresh) needs r <= 0.324: C1 = 8 um, C3 = 17.1 um sides (paper: C3 >> C1, 1.5 pF / 75 fF). The VDD/2 divider must absorb C3's PH1 kick within a phase: tau = (R/2)(Ccc + 2 C3) = 9.4 ns with 2 x res_high_po_0p35 L = 6 um (144 uA). The first design (C1 = C3 = 11 um, 2 x 40 um divider) settled in 1.03 us at ff 125 C: r was ~0.6 and each PH1 kicked VCMREF by up to +0.6 V (tau ~85 ns). Paper (0.8 us) for comparison only. |
| idd | <= 12 mA per lane | One VDD pin feeds every lane and the shared bias, so the row is the array total divided by the lane count, judged once per instance (not once per lane from the same number). 7 mA core + 1.1 mA divider + pre-driver ~1.5 mA + bias share 0.3 mA = 9.9 mA hand, +20 %. The shared row now takes 0.74 mA (bias OTA and VDD/2 divider sized for the largest array, above): 10.3 mA hand for a one-lane instance, inside the unchanged limit. |
| dyncm | <= 150 mV p-p | TIA/EIA-644-A dynamic VOS. Hand: the output CM is V(CT) + 12.5 ohm * (I_P + I_N); a full overlap of the two sources adds 12.5 ohm * 7 mA = 87 mV, a full gap removes it, so the DL/DLB skew must be a small part of the hand-over time. Measured skew of ~60 ps (DLB late: its first inverter was 1/2 um at fan-out 5) gave +115/-70 mV; with 3/6 um the CM is 85 mV p-p at tt. |
| area | <= 0.02 mm2 per lane | hand: 4 slices * 4 MIM plates (15 um)^2 + PMOS 2*80 um * 0.85 um + CMFB/term, x2.5 routing = 0.012 mm2. Read from the instance's GDS view (bench/area.tcl, Magic; KLayout agrees, tests/test_area.tcl, 2026-12-18): the lane cell's box (predrv, 2 dummies, N slices, term, CMFB, with the prBoundary 1.2 um past the row on both sides) is 361.10 um x 56.80 um = 0.02051 mm2 for N = 4, and the four lanes of tst_tx_s4_l4 stand at a 57.12 um pitch (0.02063 mm2 per lane): over the limit, on the unmet list. The shared row (bias, VDD/2, clock) is not part of a lane. |
| mc_cm / mc_dcd / mc_swing | as vocm / <= 50 ps (5 % UI) / as swing (315..385 mV, worse data state) | same standards under mismatch; DCD of 5 % UI keeps the eye width limit. |
| farend | information | with a 100 ohm far-end receiver the two terminations share the current: VOD = I * 25 ohm = 175 mV (hand). |
| cm_gain / cm_ugf | information | printed beside the paper's 34.11 dB / 110 MHz (0.5 um) for comparison only. |

## Bench load and stimulus

0.5 pF per output (pad + ESD); the termination is on die so the swing is set by it.
The far-end row puts 100 ohm across the pads: a lossless line only delays the
levels, so the settled bit-centre swing is the same as with the line.
PRBS7 (x^7+x^6+1, seed 0x7F) at 1 Gb/s, 50 ps data edges, lane i shifted 31*i bits.
CMFB clock 10 MHz. Transient, two benches since 2026-12-18 (bench/lib/benches.tcl; docs/bench_split.md): the start-up bench, power-up with VDD ramped from 0 V at t = 0 in 10 ns and every node uncharged (since 2026-12-17, docs/rshunt.md; VDD present at t = 0 before, and in the scan below), a start-up window of 1.2 us (the 1.0 us CM-settling limit plus two CMFB periods) in which D carries a square wave of 25 UI high and 25 UI low (10 UI until 2026-12-18), at a 1 ns largest step, writing every node's voltage at 1.1885 us (mid-bit, in the clock's low phase); then the PRBS7 bench from that state: a warm-up of two CMFB periods (to 1.4 us) and the measured window, 381 bits (three PRBS7 periods) in every form (127 bits short form and 254 long until 2026-12-18). The single bench that runs all of it in one transient is kept as the reference of the agreement test (tests/test_bench_split.tcl).

CM settling is judged by the start-up bench alone, against the CM averaged over its last clock period (1.1-1.2 us). The square wave is DC-balanced and holds two whole periods in each clock period (one in each 50 ns phase), so the 1-clock CM average has neither the pattern's wander nor the clock ripple: under PRBS7 that average wandered by +-5 mV (R-C s4_l4, sf -40 C 1.89 V: 960-973 mV on every lane from 0.5 us on), half the row's +-10 mV band, and the row read the pattern against one window's mean (1.13 / 1.18 us on lanes 0 / 3) rather than the loop. This is the choice the issue 'Post-layout benches at a quarter of today's cost' asks for (a DC-balanced start-up pattern; the 1.0 us limit and the 10 mV band are unchanged). The square wave also costs far fewer time steps than PRBS7 (docs/bench_split.md). Before 2026-12-17 the data was PRBS7 from t = 0, the settling reference the mean of the measured window and the window began at 1.2 us.

## Corner scan

Since issue 'The resistor and capacitor process corners' the long form is 144 points: the MOS
corners tt ss ff sf fs (R and C nominal), the kit's R/C corners hh ll hl lh (MOS tt) and seven
MOS x R/C pairs (spec/spec.tcl `pairs`, each with the row it binds), each at -40/27/125 C x
1.71/1.8/1.89 V. `make scan` runs the transient and the loop-gain bench there on the schematic
and checks every row (build/reports/scan.md); the pairs were chosen by `make search` (every MOS
corner but tt with every R/C corner at the four temperature-supply extremes, 64 points). Both,
the short and ci forms derived from them and the R-C views at the short form: docs/rc_corners.md.
The tables below are the 45-point MOS-only scans of before.

Until then `make scan` ran the transient bench at tt ss ff sf fs x -40/27/125 C x 1.71/1.8/1.89 V
(45 points) on the schematic and checked every transient row (build/reports/scan_tran.md).
Measured on the design of issue 14 (2026-12-17, the square-wave start-up bench, window from
1.4 us, 254 bits). That design puts the CMFB switches onto VB at 1 um, and the schematic writes
the mirror devices as the layout draws them (nf=1 fingers with mult; docs/dyncm.md). The scan is
judged against the restored table, with the swing taken on the worse data state, and every row
passes at every point. 45 runs, 1029 s wall at 4 jobs on the 8-core machine, with a sign-off
run alongside.

| row | limit | min | typ (tt 27 C 1.8 V) | max | worst margin at |
|---|---|---|---|---|---|
| swing | 315..385 mV | 332.1 (fs 125 C 1.71 V) | 351.6 | 370.3 (ff 125 C 1.89 V) | 14.7 mV, ff 125 C 1.89 V (17.1 mV at fs 125 C 1.71 V) |
| delta VOD | <= 50 mV | 0.002 | 0.09 | 0.24 (ss 125 C 1.71 V) | 49.8 mV |
| vocm | +-50 mV | -10.3 (ff 125 C 1.89 V) | +1.5 | +9.1 (ss -40 C 1.71 V) | 39.7 mV, ff 125 C 1.89 V |
| eye height | >= 504 mV | 648.5 (fs -40 C 1.71 V) | 686.6 | 727.9 (ff 125 C 1.89 V) | 144.5 mV |
| eye width | >= 700 ps | 988.5 (sf -40 C 1.71 V) | 993.7 | 997.0 | 288.5 ps |
| rise / fall 20-80 % | <= 300 ps | 82.5 / 80.3 (ff -40 C 1.89 V) | 97.1 / 96.9 | 121.7 / 123.0 (ss 125 C 1.71 V) | 177.0 ps |
| CM settling | <= 1.0 us | 0.347 (sf 125 C 1.89 V) | 0.357 | 0.370 (fs -40 C 1.71 V) | 0.63 us |
| supply per lane | <= 12 mA | 9.12 (ff 125 C 1.71 V) | 9.92 | 10.62 (ss -40 C 1.89 V) | 1.38 mA |
| dynamic CM | <= 150 mV | 97.1 (ff 125 C 1.71 V) | 110.5 | 131.9 (sf -40 C 1.71 V) | 18.1 mV |

The same scan on main aa5f9ac, before issue 14 (772 s wall at 4 jobs):

| row | min | typ | max | worst margin |
|---|---|---|---|---|
| swing | 329.8 (fs -40 C 1.71 V) | 352.1 | 373.6 (sf 125 C 1.89 V) | 11.4 mV |
| delta VOD | 0.0001 | 0.09 | 0.24 (ss 125 C 1.71 V) | 49.8 mV |
| vocm | -33.0 (fs 125 C 1.89 V) | -6.1 | +17.4 (sf -40 C 1.89 V) | 17.0 mV |
| eye height | 641.2 (fs -40 C 1.71 V) | 688.2 | 733.3 | 137.2 mV |
| eye width | 988.6 (sf -40 C 1.71 V) | 993.6 | 996.8 | 288.6 ps |
| rise / fall | 82.8 / 81.0 | 96.6 / 96.9 | 121.9 / 121.7 (ss 125 C 1.71 V) | 178.1 ps |
| CM settling | 0.345 | 0.353 | 0.368 (fs 27 C 1.71 V) | 0.63 us |
| supply per lane | 9.12 | 9.93 | 10.65 (ss -40 C 1.89 V) | 1.35 mA |
| dynamic CM | 110.0 | 115.2 | 149.2 (sf -40 C 1.89 V) | 0.8 mV |

The same scan before the bench's start-up window changed (2026-12-17, 13e73b7, 1779 s wall at 4
jobs) read the same swing (329.8..373.5 mV) and failed the dynamic CM at sf -40 C (154.3 mV at
1.8 V, 154.25 mV at 1.89 V, 151.8 mV at 1.71 V); the peak depends on which 254 bits the window
holds (docs/dyncm.md).

Before the centring (same day) the scan read swing 323.8..366.9 mV (typ 345.7) and dynamic CM
153.0 mV at sf -40 C 1.89 V, 152.1 mV at 1.8 V (149.98 mV at 1.71 V): the 1.8 % larger swing
carries a larger dynamic CM with it (typ 113.4 -> 117.3 mV).
The 2026-12-16 scan (before those changes, old band) read swing 319.3..362.8 mV and dynamic CM
147.1 mV at sf -40 C 1.89 V (2.9 mV margin). The short form's 127 bits read the dynamic CM at
sf -40 C 1.89 V as 143.1 mV: fewer long runs of equal bits than the long form's 254.

The scan contradicts the first guess (ss cold / ff hot as the extremes). The replica loop
cancels what the PMOS sources and the resistors share, so what is left are n/p skew
effects (pre-driver edge balance between the DL and DLB paths, tail against its replica):
the worst corners are the skewed ones (sky130 names the NMOS first: fs = fast NMOS, slow
PMOS). fs -40 C 1.71 V has the lowest swing and eye, sf -40 C 1.89 V the largest dynamic
CM (and the highest VOCM), fs 125 C 1.89 V the lowest VOCM and the slowest CM settling.
The short form (CI) is therefore tt 27 C 1.8 V plus
these three (spec/spec.tcl `conditions short`). Dynamic CM at sf -40 C was the tightest row
(4.3 mV over the limit in the long form, 0.8 mV under it after the window moved).

After issue 14 (docs/dyncm.md) two of these readings changed. Part of the schematic's n/p skew in
the swing was the kit model's nf-instance offset: a finger of the nf=35 sources carried 17.81 (sf)
or 17.31 (fs) times the nf=2 replica's finger current, against the design ratio 17.5. The layout
has no such offset, because every finger is extracted as its own device. With the mirrors written
as nf=1 fingers, the schematic's swing extremes are fs 125 C 1.71 V and ff 125 C 1.89 V, 38 mV
apart (44 mV before). Its dynamic CM now peaks at sf -40 C 1.71 V (131.9 mV; 121.8 mV at
1.89 V).

Single R-C runs of s4_l1 at the cold 1.71 V corners found the view's least swing outside the
short form: sf -40 C 1.71 V gives 326.4 mV (eye 639.6 mV), ss -40 C 1.71 V 327.9 mV, against
329.4 mV at fs -40 C 1.71 V (2026-12-17, branch i14, short form, one run each). The schematic's
largest dynamic CM is at sf -40 C 1.71 V too. The short form therefore gains sf -40 C 1.71 V
(spec/spec.tcl `conditions short`, five conditions); the others stay. The R-C views' long form
is on the unmet list (not run).

Since issue 'The resistor and capacitor process corners' the short form is tt 27 C 1.8 V and the
extreme of each row in the pair search, every one at a MOS x R/C pair: sf_lh -40 C 1.71 V (least
swing), fs_hl -40 C 1.71 V (least eye height), ff_ll 125 C 1.89 V (greatest swing), ss_lh -40 C
1.89 V (largest supply current), ss_ll 125 C 1.71 V (largest dynamic CM), ss_hh 125 C 1.71 V
(slowest edges) and ff_hl 125 C 1.89 V (lowest VOCM); eight conditions (the MOS-only ones of
before: docs/rc_corners.md, 'The forms'). The ci form is tt, sf_lh -40 C 1.71 V and ss_lh -40 C 1.89 V (docs/rc_corners.md).
