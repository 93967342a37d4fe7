# tst_bgr: the bandgap that gives the replica loop its VX (issue 'The swing holds under mismatch at every PVT corner')

## Why

The replica loop forces VX across Rref (matched to the termination), so the swing is N k VX / (Rref
units / termination units): it is VX. VX was a res_high_po divider of VDD (0.609 VDD), so the
swing followed VDD at 197 mV/V by hand (spec/sizing.tcl est.vod_vdd_sens of main c1bc4a6): over
1.71..1.89 V, 35 of the 40 mV of the schematic's long-form swing spread (330.8..370.7 mV,
docs/rc_corners.md). A scratch deck with VX from an ideal source (bench only, 1.0965 V) read the
static swing 346.5..359.1 mV over the short form's conditions and tt at 1.71/1.89 V (schematic,
2026-12-21): the spread is VDD's. The issue's window for the 30-run MC (the least-swing corner's
minimum 3 sigma above 315 mV, the greatest-swing corner's maximum under 385 mV) leaves less room
than the VDD term alone takes.

## The circuit (compiler/cells/cells.tcl `bgr`, layout/cells/tst_bgr.tcl)

Voltage mode: the OTA holds A (the emitter of Q1, one sky130_fd_pr__pnp_05v5_W3p40L3p40) and B
(R1 over Q2, 8 of the same PNP) equal under two equal R2 chains from VBG, so each branch carries
I = dVbe/R1 and VBG = Vbe1 + (R2/R1) dVbe, about 1.23 V; VX = VBG Rd2/(Rd1 + Rd2). The output
device MP drives VBG; a 5T OTA (nfet input pair 4 x 20/5 um with gates B and A, pfet loads 2 x 8/3,
a ~20 uA tail from a res_high_po_0p35 reference) drives MP's gate G; CC (16 x 16 um MIM) with RZ
(one 1p41 unit) in series is the Miller compensation. Start-up: a long PMOS holds SU high and an
NMOS whose gate is VBG pulls it low; while SU is high, S1 pulls G down. No ideal element. Every
resistor is a res_high_po_1p41 unit of 20 um but R1 and the divider's trimmed top. Layout: the 9
PNPs a 3 x 3 array with Q1 at the centre (the kit's fixed device cell, referred to, not copied),
RA/RB interdigitated X Y Y X, the input pair a cross-coupled quad; 103.96 x 54.40 um in the shared
row (vcmref | bias | gap | bgr | nonov), VX one metal2 line to tst_bias.

## Sizing in code (compiler/lib/oppoint.tcl `bgr_size`, `swing_trim`)

The characterisation (compiler/lib/characterise.tcl) measures Vbe of one PNP at the branch
current and at 1/8 of it at each temperature of the spec, and the res_high_po_1p41 body's R(L) per
temperature. Zero TC: R2/R1 = -(Vbe1(125) - Vbe1(-40)) / (dVbe(125) - dVbe(-40)), with Vbe1 at the
branch current I(T) = dVbe(T)/R1(T) (R1 following the body's TC), iterated: R2/R1 = 8.95, R1 =
22.50 um (10 units of 20 um for R2), 10.1 uA per branch, VBG 1.2313 V by hand. The swing trim then
sets the divider's top (bgr.rd1_l) for the VX that centres the hand swing on 350 mV at the bit
centres: VX 1.0965 V (1.0992 V since the hand analysis carries the resistor units' wiring, docs/swing_loss.md, bgr.rd1_l 24.87 -> 24.28 um). The hand VDD sensitivity of the swing is now -36 mV/V (the replica drain at
VX, the slice drain at VDD/2 + VOD/2), against +197 mV/V before.

## Measured (bench/bgr.tcl, schematic; branch bgr 23e4fb6, 2026-12-21)

| figure | value | run |
|---|---|---|
| VX over the 144-point long form | 1.0885 (sf 125 C 1.71 V) .. 1.0971 V (fs_hl 27 C 1.89 V); hand 1.0965 V: -0.72 .. +0.06 %. With bgr.rd1_l 24.28 um (main 456c2a1, `make bgr RUNS=30`, 2026-12-21): 1.0913 .. 1.0998 V against 1.0992 V by hand, -0.72 .. +0.06 %; TC, line regulation and supply current as below to the digits printed; start-up to 1 % in 0.386 us or less (10 ns ramp), 1.179 us or less (1 us ramp); MC sigma 6.81 mV (0.62 %) at tt, 6.17 mV (0.56 %) at sf_lh -40 C 1.71 V | `bench/bgr.tcl -form long` |
| temperature coefficient, worst corner and supply | 32.6 ppm/C (fs_hl, 1.71 V) | same |
| line regulation, worst | +4.50 mV/V (sf_lh, 27 C) | same |
| supply current | up to 79.4 uA (hand 73 uA) | same |
| start-up, VDD ramp of the TX benches (10 ns) | VX within 1 % in 0.39 us or less over 30 conditions (5 MOS corners x 3 temperatures x 1.71/1.89 V) | scratch deck of the same devices, 2026-12-21 |
| start-up, 1 us ramp | 1.19 us or less from t = 0 | same |
| mismatch, 30 seeds at tt 27 C 1.8 V | sigma 6.79 mV (0.62 %) | `bench/bgr.tcl -form long -runs 30` (CC 10 x 10) |

`tests/test_bgr.tcl` holds VX within 1 % of the hand figure at every condition of a run, every
start-up started (VX at the window's end within 0.5 % of the DC point) and within the ramp plus the
CM settling limit of the specification; make test runs the ci form with a 2-run MC.

## The TX with it (schematic of tst_tx_s4_l1, short form, transient through bench/sweep.tcl)

| condition | swing, smaller state (mV) | CM settling (us) | supply per lane (mA) | dynamic CM (mV) |
|---|---|---|---|---|
| tt 27 C 1.8 V | 351.4 | 0.346 | 10.27 | 111.8 |
| sf_lh -40 C 1.71 V | 342.3 | 0.447 | 11.60 | 145.3 |
| fs_hl -40 C 1.71 V | 354.0 | 0.354 | 9.22 | 116.8 |
| ff_ll 125 C 1.89 V | 348.0 | 0.405 | 11.17 | 118.4 |
| ss_lh -40 C 1.89 V | 347.2 | 0.437 | 12.02 | 111.5 |
| ss_ll 125 C 1.71 V | 352.4 | 0.496 | 11.31 | 182.7 |
| ss_hh 125 C 1.71 V | 350.7 | 0.548 | 9.15 | 110.0 |
| ff_hl 125 C 1.89 V | 347.1 | 0.502 | 8.93 | 98.3 |

(bench/sweep.tcl -form short -benches tran on branch bgr with CC 10 x 10, 2026-12-21.) The swing's
spread over the short form is 342.3..354.1 mV, against 330.8..370.7 mV over the long form before.
The CM settling rose from 0.35-0.38 us (the long-form scan of 2026-12-20) to up to 0.55 us with CC
10 x 10, because the reference settles with the replica loop behind it; CC 16 x 16 starts the
bandgap in 0.39 us instead of 0.51 us. The supply current at ss_lh -40 C 1.89 V is 12.02 mA (the
listed miss idd-pairs-sch read 12.16 mA there before: VX no longer rises with VDD) and the dynamic
CM at ss_ll 125 C 1.71 V 182.7 mV (171.5 mV before, listed dyncm-pairs-sch: at 1.71 V the lane now
carries the full current where it carried 95 %).

## Attempts that were not kept (scratch decks under build/exp/bgr, 2026-12-21)

| variant | VX sigma (30 seeds, tt) | start-up to 1 % (10 ns ramp, worst) | why not |
|---|---|---|---|
| current-mode (Banba), PMOS mirror 8/4 x 12 | 0.92 % | - | the PMOS mirror's mismatch (0.84 % alone); a second operating point needed a start-up on VREF |
| voltage mode, OTA loads 4 x 4/8 | 0.41 % | 1.1 us, rang | the load mirror's pole under the loop's unity gain |
| loads 2 x 8/2, CC 10 x 10 | 0.84 % | 0.45 us | the loads' offset (0.78 % alone) |
| loads 2 x 8/4, CC 10 x 10 | 0.50 % | 0.62-0.67 us | slow |
| loads 2 x 8/3, CC 10 x 10, RZ | 0.62 % | 0.51 us | kept, CC then 16 x 16 (0.39 us) |
| Q2 = 24 PNPs (5 x 5), loads 8/3 | 0.43 % | 1.6-1.8 us | the 24 emitters' capacitance on R1 rang at ~1 MHz |
| 4x the OTA current, loads 8 x 8/2 | 0.62 % | oscillated with CC 10, 0.52 us with 16 | +75 uA for nothing |
