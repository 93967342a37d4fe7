# Dynamic common mode: what sets the peak (issue 14)

The dynamic CM row is the peak-to-peak of (TXP + TXN)/2 over the PRBS7 window (TIA/EIA-644-A
dynamic VOS, <= 150 mV). Measured at the worst corner of the 45-point scan, sf -40 C 1.8 V, on
the schematic of tst_tx_s4_l1 (short form, 127 bits, unless said otherwise).

## Where the peak comes from

The CM waveform splits into a slow part (the CM at the bit centres) and a glitch at each data
transition (the CM within +-0.3 UI of the crossing, against the mean of the two neighbouring
bit-centre values). Before the fix (drv.wp = 24 um):

| part | measured |
|---|---|
| dynamic CM (p-p) | 143.6 mV (long form, 254 bits: 154.3 mV) |
| bit-centre CM wander | 33.2 mV p-p |
| glitch up at a transition | +98.0 mV mean, +106.2 mV largest (62 transitions) |
| glitch down at a transition | -13.7 mV mean, -17.0 mV largest |

One transition (P side turning on, N side turning off), schematic, sf -40 C 1.8 V:

| t - crossing | TXP | TXN | CM |
|---|---|---|---|
| -90 ps | 0.700 V (pulled down 36 mV before it rises) | 1.102 V | 901 mV |
| -30 ps | 0.901 | 1.055 | 978 |
| 0 | 1.017 | 1.004 | 1011 |
| +30 ps | 1.080 | 0.948 | 1014 |
| +90 ps | 1.119 | 0.851 | 985 |
| +150 ps | 1.114 | 0.793 | 954 |
| +300 ps | 1.093 | 0.744 | 919 |

The rising output is up in about 100 ps; the falling one takes about 300 ps. The turn-off of a
source is the gate step up through Ctop, driven by the driver NOR's pull-up, two PMOS in series
(W = 24 um each): several times weaker than the single 12 um NMOS that drives the turn-on step.
While the off-going source lags, both sources are on and the output CM rises (hand: a full
overlap adds 12.5 ohm x 7 mA = 87 mV).

Contributions at the worst corner (schematic, sf -40 C 1.8 V, short form), each by changing
one thing in a copy of the netlist or the bench:

| experiment | dynamic CM | bit-centre wander | glitch up / down (mean) | reads as |
|---|---|---|---|---|
| as designed | 143.6 mV | 33.2 mV | +98.0 / -13.7 mV | |
| CMFB clock stopped after start-up (CKCM held after 1.2 us) | 122.4 mV | 13.4 mV | +96.7 / -11.8 mV | the 10 MHz refresh kick: ~20 mV of the wander, 21 mV of the peak |
| ideal complementary DL/DLB (pre-driver replaced by two ideal sources, 50 ps edges) | 177.2 mV | 35.5 mV | +134.0 / -15.6 mV | the pre-driver's own DL/DLB skew shortens the overlap: -34 mV |
| driver NOR pull-up 24 -> 40 um (turn-off edge as fast as turn-on) | 91.5 mV | | | the source overlap: 52 mV of the peak |
| 40 um and the clock stopped | 67.0 mV | 10.9 mV | +42.8 / -11.9 mV | |
| delay inverters of the NOR 2x / 4x stronger (less overlap) | 133.9 / 139.7 mV | 32.9 / 33.0 mV | +73.3 / -26.0, +61.9 / -42.1 mV | a shorter delay turns the bump into a dip before it removes it |
| NOR pull-up 36 / 48 / 60 um | 102.0 / 79.3 / 72.2 mV | | | |
| NOR pull-down 12 -> 8 / 6 um (turn-on slowed to match) | 112.7 / 127.8 mV | | | |

* The divider step through the PMOS Cgd: the gate of the on-going source falls 0.75 V and pulls
  its drain down 36 mV before the channel turns on (TXP at -90 ps above): the -13.7 mV CM dip that
  precedes every bump.
* The supply-current step: the schematic's supply is ideal (0 mV by construction).

## The R-C view disagrees

On the R-C view of tst_tx_s4_l1 (tt 27 C 1.8 V) the dynamic CM is 71.2 mV, made of a dip
(-33.0 mV mean, -51.6 mV largest) and almost no bump (+3.6 mV): the rising output there takes
~300 ps (rise time 177 ps against 96 ps on the schematic). The extracted gate of each 35-finger
source is a poly ladder (the bar is contacted at one point; ~1.4 kOhm to the far finger), so its
step is an RC ramp; a source's current stops early in the rising ramp (Vsg falls below |Vt|
after ~60 % of the step) but reaches full current only at the end of the falling one. There the
turn-on lags, the two sources leave a gap, and the CM dips.

## Attempt 1 (2026-12-17): driver NOR pull-up 24 -> 40 um, reverted

drv.wp = 40 um with 5 um fingers (the widest that fits the slice's logic row; DRC/LVS/structure
clean on s4_l1, s4_l4, s2_l1, s16_l1):
* schematic, short form: sf -40 C 1.8 V 143.6 -> 91.5 mV, sf -40 C 1.89 V 144.7 -> 96.4 mV,
  tt 113.9 -> 65.3 mV, fs -40 C 1.71 V 109.4 -> 62.8 mV, fs 125 C 1.89 V 128.0 -> 83.1 mV; eye
  +5 mV everywhere, rise/fall 94 -> 85 ps; VOCM 2..3 mV lower at every corner (the bump had
  raised the mean CM), fs 125 C 1.89 V -33.1 -> -36.3 mV (margin 16.9 -> 13.7 mV);
* R-C view, tt 27 C 1.8 V: 71.2 -> **120.2 mV** (the dip grows to -76.4 mV mean, -98.4 mV
  largest): the faster turn-off widens the R-C view's gap. The sign-off view gets worse, so the
  change was reverted (the slice's logic-row drawing keeps the per-device finger limit it
  needed; at 24 um it draws the committed cells bit for bit).

What a fix has to do: make the two views agree first (the gate's RC: strap the PMOS gate bar so
the extracted step is as fast as the schematic's), then balance the turn-off against the
turn-on (the NOR pull-up) on both.

## Attempt 2 (2026-12-17): driver NOR pull-up 24 -> 30 um, not landed

drv.wp = 30 um (8 fingers of 3.75 um; the slice's logic row folds the NOR pair taller only when
the row would not fit; DRC/LVS clean on s4_l1). It splits the difference between the two views:
* schematic, long form (254 bits), sf -40 C 1.8 V: 154.3 -> **129.1 mV** (21 mV margin);
  VOCM +15.2 mV there;
* R-C view of s4_l1: tt 27 C 1.8 V 71.2 -> 94.1 mV, sf -40 C 1.89 V 98.1 -> 119.2 mV (31 mV
  margin), swing 349.4 / 364.3 mV;
* but the R-C view's **CM settling at sf -40 C 1.89 V goes 0.918 -> 1.029 us**, past the 1.0 us
  limit: the settling row of s4_l1 had 82 ns of margin and the one-clock CM average has the slow
  ~10 mV tail that already fails lanes 0 and 3 of s4_l4 (unmet list: settle-rcx-s4l4). A fix of
  the dynamic CM that makes another row fail is not a fix, so the change was not landed.

Next: the CM start-up tail (issue 5's settle-rcx-s4l4) has to be understood first; with it
gone, drv.wp = 30 um meets this issue on the schematic and on the R-C view of s4_l1 at the
two conditions measured. The 45-point scan and s4_l4 at the short form are not measured at 30 um.

2026-12-17: the tail is understood and gone. It was the settling row reading the PRBS7 wander
(+-5 mV of the 1-clock CM average) against one window's mean; the bench's start-up window now
carries a DC-balanced square wave (docs/milestone1.md) and every lane of the R-C s4_l4 settles
at 0.39-0.40 us. The 0.918 -> 1.029 us of drv.wp = 30 um above was measured with the old row and
has to be measured again before that change is weighed; not done yet.

`make scan` after the square-wave start-up window moved the measured window to 1.4 us
(2026-12-17, 45 points, 254 bits): every transient row passes; dynamic CM 110.0..149.2 mV,
worst sf -40 C 1.89 V (146.9 mV at 1.8 V, 145.8 mV at 1.71 V), so the unmet entry
dyncm-scan-schematic is closed. The margin is 0.8 mV, not the 15 mV this issue asks for: the
cause above (the NOR turn-off lag) is unchanged, and the move of the window by 200 bits shifted
the peak by several mV (short form 144.7 -> 149.2 mV at sf -40 C 1.89 V), which is the window
representativeness of issue 16 item 3.


## Cause and fix (issue 14, 2026-12-17)

### Contributions at the worst corner

Each contribution below comes from changing one thing, measured at the worst corner with the current bench (square-wave start-up, window from 1.4 us). The schematic runs used the long form (254 bits, sf -40 C 1.89 V) and the netlist of main aa5f9ac. The R-C runs used the short form (127 bits) on the R-C view of tst_tx_s4_l1 at sf -40 C 1.89 V (`tclsh bench/run.tcl tran tst_tx_s4_l1 sf -40 1.89 -source rcx -form short`, with `-dutnet` for a changed copy of the view).

Each run's CM is split three ways:
- **wander**: the bit-centre wander;
- **glitch up**: the largest CM within +-0.3 UI of each crossing, against the mean of the two neighbouring bit centres;
- **glitch down**: the smallest CM in the same window, against the same reference.

The split was made by an experiment script that is not in the repository.

| view | change | dynamic CM | wander | glitch up / down (mean) | VOCM - VDD/2 |
|---|---|---|---|---|---|
| schematic | as designed | 149.2 mV | 47.9 mV | +91.4 / -14.4 mV | +17.4 mV |
| schematic | CMFB clock held low after 1.35 us (14 pulses) | 123.1 | 15.9 | +93.2 / -13.8 | +4.5 |
| schematic | CMFB switches (TGs) 4 -> 1 um | 123.9 | 21.8 | +91.2 / -14.3 | +6.6 |
| schematic | CMFB switches 4 -> 0.5 um | 122.5 | 17.9 | +90.9 / -14.3 | +6.2 |
| schematic | C3/C4 17.1 -> 12 um | 146.4 | 46.3 | +91.3 / -14.5 | |
| schematic | driver NOR pull-up 24 -> 30 um | 123.7 | 46.8 | +65.8 / -14.7 | +16.4 |
| schematic | driver NOR pull-up 24 -> 40 um | 97.2 | 44.5 | +36.2 / -17.2 | +15.3 |
| schematic | NOR 30 um and the clock held | 96.4 | 14.5 | +67.0 / -14.2 | |
| schematic | tail and its replica at L 0.5 (W x2) | 180.1 | 57.7 | +111.7 / -18.3 | +13.8 |
| R-C s4_l1 | as designed | 95.3 | 52.6 | +6.0 / -38.8 | +17.4 |
| R-C s4_l1 | current-source gate bars strapped (metal1 over a poly contact in every finger gap) | 111.0 | 53.6 | +32.2 / -26.3 | +20.9 |
| R-C s4_l1 | strap + NOR 30 um | 99.1 | 51.8 | +13.8 / -35.9 | +19.3 |
| R-C s4_l1 | CMFB switches 4 -> 1 um | 75.4 | 32.1 | +5.8 / -38.8 | +5.9 |
| R-C s4_l1, after the fix | as built (VB switches 1 um, the other six 4 um) | 71.4 | 28.7 | +5.4 / -38.7 | +6.2 |
| R-C s4_l1, after the fix | CMFB clock held low after 1.35 us | 72.8 | 32.1 | +6.9 / -38.9 | +3.5 |
| R-C s4_l1, after the fix | rails ideal (bench/signoff_idealrails.tcl: the VDD/VSS rail resistance of the view removed, every C kept) | 63.7 | 29.6 | +6.3 / -30.0 | +1.4 |
| R-C s4_l1, after the fix | the two VB switches' devices put back to 4 um in a copy of the extracted view | 95.5 | | | +17.3 |

What each candidate of the issue contributes, in mV of the peak at the worst corner:

| cause | schematic (sf -40 C 1.89 V, long form) | R-C s4_l1 (sf -40 C 1.89 V, short form) |
|---|---|---|
| CMFB clock kick: charge injection of the switches onto VB | 26 (clock held: 149.2 -> 123.1; switches 1 um: -> 123.9) | 24 before the fix (95.3 -> 75.4 with 1 um switches); after it, holding the clock changes nothing (71.4 -> 72.8) |
| turn-off lag of the source gate (the NOR pull-up) against the turn-on: the two sources overlap | 26 at 30 um, 52 at 40 um (bump +91 -> +36 mV) | the R-C view has a gap instead (dip -38.8 mV): a faster turn-off makes it larger (attempt 1) |
| pre-driver DL/DLB skew | -34 (ideal complementary DL/DLB makes the peak larger, earlier bench above) | not measured |
| divider step through the PMOS Cgd | the -14 mV dip before every bump | part of the -38.8 mV dip (not separated) |
| supply-current step through the rails | 0 (ideal supply by construction) | 7.7 (ideal rails: 71.4 -> 63.7 mV, the dip -38.7 -> -30.0 mV) |

**The CMFB switches.** The 10 MHz kick comes from charge injection by the SC-CMFB's transmission gates, not from the size of C3/C4:
- With 1 um switches the wander falls by 26 mV and the peak by 25 mV. That is nearly as much as stopping the clock (26 mV).
- The injected charge also moved VOCM, in both directions depending on the corner: at fs 125 C 1.89 V from -10.5 to -33.0 mV, at sf -40 C 1.89 V from +6.6 to +17.4 mV (schematic, 1 um against 4 um).
- Only the two switches onto VB matter. VB is the high-impedance node (the tail gates and C1/C2); the other six switches end on VCMREF, VBREF (low-impedance dividers) and CMS. With the VB pair at 1 um and the other six at 4 um the peak is that of all eight at 1 um.

### The fix: the two switches onto VB at 1 um

compiler/lib/sizing.tcl `tg.wn_vb` / `tg.wp_vb` = 1 um (TG4 and TG8 of tst_cmfb, PH2, C3/C4 bottom plate to VB); `tg.wn` / `tg.wp` stay 4 um for the other six. xschem/tst_cmfb.sch and mag/tst_cmfb.mag are regenerated (layout/cells/tst_cmfb.tcl gives each switch column its own width).

The alternatives, each by changing the switch widths in a copy of the schematic netlist, long form (254 bits). The netlist was that of the switches alone, before the mirror change below:

| switches (VB pair / other six) | dynamic CM sf -40 C 1.71 V | sf -40 C 1.89 V | fs 125 C 1.89 V | CM settling ss -40 C 1.71 V | fs -40 C 1.71 V | swing fs -40 C 1.71 V |
|---|---|---|---|---|---|---|
| 4 / 4 um (before) | 145.8 mV | 149.2 mV | not run | 0.363 us | 0.366 us | 329.8 mV |
| 1 / 1 um | 131.7 | 123.9 | 101.3 | **0.412** | 0.389 | 329.3 |
| 1.5 / 1.5 um | 133.6 | 125.9 | 105.1 | 0.380 | 0.373 | 329.4 |
| 2 / 2 um | 135.9 | 130.5 | 109.5 | 0.371 | 0.370 | 329.5 |
| 1 / 2 um | 131.5 | 123.4 | 102.8 | 0.372 | 0.371 | 329.3 |
| **1 / 4 um (chosen)** | 131.9 | 124.9 | 110.1 | 0.367 | 0.369 | 329.3 |
| 1 / 8 um | 133.0 | 129.2 | 121.6 | 0.366 | 0.367 | 329.1 |

(The 4 / 4 um figures at sf -40 C are the scan of main aa5f9ac; the others are single runs.)

All eight at 1 um slowed the CM settling at ss -40 C 1.71 V by 49 ns: at 1.71 V and -40 C a 1 um LVT transmission gate near mid-rail is weak, and the refresh of C3/C4 in PH1 and their transfer to CMS no longer finished within a phase. The VB pair does not set that time, so it can be small while the other six stay at 4 um. 8 um for the six moves the peak up again (the PH1 kick on VCMREF and VBREF).

### The schematic's mirrors drawn as the layout draws them

The schematic scan's swing spread was wider than the R-C view's: 329.8..373.6 mV on the schematic, 330.4..363.4 mV on the R-C view of s4_l1. The kit's model of one instance with nf fingers is the cause. It gives a finger of an nf=35 instance (the slice's sources) and a finger of an nf=2 instance (the replica MR/MR2) different currents, and the difference depends on the corner. The layout draws every finger as its own device, and the extraction gives nf=1 fingers for both.

Static swing (schematic, lane 0 high, CM held at VDD/2 by an ideal loop: the deck of tests/test_swing_hand.tcl at other corners):

| corner | nf=35 / nf=2 instances (before) | nf=1 fingers with mult (after) |
|---|---|---|
| tt 27 C 1.8 V | 355.6 mV | 355.6 mV |
| tt -40 C 1.71 / 1.89 V | 337.7 / 373.3 | 337.7 / 373.3 |
| sf -40 C 1.71 / 1.89 V | 341.9 / 378.6 | 336.5 / 373.2 |
| fs -40 C 1.71 / 1.89 V | 332.9 / 368.2 | 337.6 / 373.2 |
| sf 125 C 1.89 V | 377.9 | 373.5 |
| fs 125 C 1.71 V | 334.1 | 337.8 |

At sf -40 C 1.89 V one source finger carried 17.81 times the replica's finger current, at fs 17.31 times; the design ratio k is 17.5. With nf=1 fingers both corners give 17.55.

compiler/cells/cells.tcl `fingers` now writes the slice's sources MPP/MPN and tail MT, and the bias's replicas MR/MR2 and MTR, as nf=1 devices with mult = fingers. Each finger carries its share of the row's shared source/drain strips (ad/as/pd/ps of the kit's nf formula divided by nf). Without that share the first scan with the change read rise/fall times 5 ps slower (101.9 against 96.6 ps typ): every finger had its own full drain. LVS (netgen merges parallel devices) is unchanged in outcome, and so is the R-C view: its devices were nf=1 fingers before.

### Result

Every figure below comes from the design of this issue (branch i14, 2026-12-17). The schematic figures come from `make scan`. The R-C figures come from `make signoff-short`, whose short form is tt 27 C 1.8 V, fs -40 C 1.71 V, sf -40 C 1.71 V, sf -40 C 1.89 V and fs 125 C 1.89 V, run through CACE with 127 bits, plus stb and a 2-run MC on s4_l1. sf -40 C 1.71 V joined the short form in this issue (below).

"Before" is main aa5f9ac:
- on the schematic, its `make scan`;
- on the R-C views at the four older conditions, the committed datasheets of that design;
- on the R-C views at sf -40 C 1.71 V, single runs of the new extracted views with the two VB switches put back to 4 um. That swap, run at fs -40 C 1.71 V and sf -40 C 1.89 V on s4_l1, reproduces the old datasheet's swing and VOCM within 0.1 mV (330.4 / 363.4 mV, -8.4 / +17.3 mV) and its dynamic CM within 1.0 mV (95.5 against 94.5 mV).

A margin is the distance of the worst value to its limit.

**Dynamic CM** (limit 150 mV; this issue asks for at most 135 mV):

| view | before: min..max (worst) | after: min..max (worst) |
|---|---|---|
| schematic, 45 points, 254 bits | 110.0..149.2 mV (sf -40 C 1.89 V) | 97.1..131.9 mV (sf -40 C 1.71 V); 121.8 mV at sf -40 C 1.89 V |
| R-C s4_l1, short form | 63.4..94.5 mV (sf -40 C 1.89 V) | 59.4..75.5 mV (fs 125 C 1.89 V) |
| R-C s4_l4, short form, every lane | 65.7..106.2 mV (sf -40 C 1.89 V, lane 3) | 54.5..80.5 mV (sf -40 C 1.89 V, lane 3) |

**Every other row, margin before -> after:**

| row (limit) | schematic, 45 points | R-C s4_l1, 5 conditions | R-C s4_l4, 5 conditions, worst lane |
|---|---|---|---|
| swing (315..385 mV) | 11.4 -> **14.7** (332.1..370.3 mV) | 11.1 -> **11.4** (326.4..364.2 mV; least at sf -40 C 1.71 V) | 10.7 -> **11.4** (326.4..363.3 mV; sf -40 C 1.71 V) |
| delta VOD (<= 50 mV) | 49.8 -> 49.8 | 45.18 -> 45.09 | 47.89 -> 47.93 |
| VOCM (+-50 mV) | 17.0 -> **39.7** (-10.3..+9.1 mV) | 22.5 -> **38.1** (-11.9..+9.7 mV) | 22.4 -> **32.0** (-18.0..+15.4 mV) |
| eye height (>= 504 mV) | 137.2 -> **144.5** | 134.2 -> **135.6** (sf -40 C 1.71 V) | 126.8 -> **128.8** (sf -40 C 1.71 V, lane 3) |
| eye width (>= 700 ps) | 288.6 -> 288.5 | 285.8 -> 285.7 | 280.9 -> 279.6 |
| rise time (<= 300 ps) | 178.1 -> 178.3 | 113.4 -> 113.6 (sf -40 C 1.71 V) | 115.0 -> 114.9 |
| fall time (<= 300 ps) | 178.3 -> 177.0 | 118.1 -> 118.0 | 114.4 -> 114.9 |
| CM settling (<= 1.0 us) | 0.632 -> 0.630 us | 0.614 -> 0.609 us (fs -40 C 1.71 V) | 0.580 -> 0.576 us (fs -40 C 1.71 V) |
| supply per lane (<= 12 mA) | 1.35 -> 1.38 mA | 1.54 -> 1.52 mA | 2.20 -> 2.18 mA |
| CMFB phase margin (>= 45 deg) | (stb not in the scan) | 78.0 -> 80.1 deg | 77.8 -> 80.2 deg |
| MC swing, 2 runs (315..385 mV) | | 21.5 -> 21.3 | (MC on s4_l1 only) |
| MC CM offset, 2 runs (+-50 mV) | | 41.0 -> 43.6 | |

Rows that lose margin, and why:
- **CM settling**: -2 ns (schematic), -4.4 ns (R-C s4_l1) and -3.5 ns (R-C s4_l4), all at fs -40 C 1.71 V, out of margins near 600 ns. This is measured by one change on the same extracted view of s4_l1 at fs -40 C 1.71 V:
  - VB switches put back to 4 um: settling 0.386 us, VOCM -8.4 mV, swing 330.4 mV, eye 642.4 mV (the figures before the fix);
  - VB switches at 1 um: 0.391 us, VOCM +5.3 mV, 329.4 mV, 640.0 mV.

  The charge the 4 um switches injected held VOCM 14 mV low at that corner. With it gone, the start-up trajectory reaches the +-10 mV band around the higher settled CM a few ns later. The injection also gave the on-sources more Vsd there (-0.07 mV of swing per mV of VOCM), so fs -40 C 1.71 V loses 1.0 mV of swing and 2.4 mV of eye. That corner no longer sets either row. At sf -40 C 1.71 V, which does, the fix gains (s4_l1 swing 326.1 -> 326.4 mV, eye 638.2 -> 639.6 mV; s4_l4 325.7 -> 326.4 mV, 630.8 -> 632.8 mV).
- **Differences of a few tenths**, each of the order of the differences between the four lanes of s4_l4 within one run: eye width (-0.1 ps schematic and R-C s4_l1, -1.3 ps R-C s4_l4 lane 2), fall time (-1.3 ps schematic, -0.1 ps R-C s4_l1), rise time (-0.1 ps R-C s4_l4), delta VOD (-0.09 mV, R-C s4_l1), supply current (-0.02 mA, R-C) and the MC swing (2 runs, -0.2 mV). They are listed so that nothing is hidden.

**The short form gains sf -40 C 1.71 V.** Single R-C runs of s4_l1 at the cold 1.71 V corners found the view's least swing outside the old short form:

| corner | swing |
|---|---|
| sf -40 C 1.71 V | 326.4 mV |
| ss -40 C 1.71 V | 327.9 mV |
| fs -40 C 1.71 V | 329.4 mV |
| sf 27 C 1.71 V | 329.8 mV |
| sf 125 C 1.71 V | 330.2 mV |

sf -40 C 1.71 V is also the schematic's dynamic-CM corner now, so it joins the short form (spec/spec.tcl `conditions short`). The old short form had been chosen from the schematic scan, whose nf-instance offset made the sf corners look 5 mV higher than the layout is. The 45-point long form on the R-C views is still not run (unmet list: run-long-rcx-s4l1, run-long-rcx-s4l4).

Compared with the design this issue was written against (a29a4da, before the swing was centred), every row has more margin. The R-C swing there was 317.8 mV at tt, and lanes 0 and 3 of s4_l4 did not settle.

The peak that is left differs by view:
- On the schematic it is still the source overlap at turn-off. At sf -40 C 1.71 V the glitch up is +103 mV mean and the bit-centre wander 16 mV; at 1.89 V they are +89 and 23 mV.
- On the R-C view it is the gap at turn-on (dip -38.7 mV mean): the extracted gate bar of each 35-finger source is a poly ladder, so its step is an RC ramp.

Balancing the two needs the views to agree first (attempts 1 and 2 above); this issue does not need that margin.

One finding while reading the R-C results, not changed in issue 14 (since issue 15 the row judges its 385 mV limit on the larger state, `vod_max`, and its 315 mV limit on the smaller, `vod`; spec/spec.tcl `key_max`): the swing row took `vod` = the smaller of the two data states (bench/lib/wave.tcl) for both of its limits. For the 385 mV limit the worse state is the larger one. At sf -40 C 1.89 V on R-C s4_l1 the states are 364.2 / 368.3 mV: the row prints 364.2 mV against 385 mV, where 368.3 mV is the figure it should judge. Both pass. The static states agree within 0.08 mV (static deck, four corners), so the 4 mV difference arises in the transient. Issue 15 (the waveform-analysis mapping tests, "VOD of each data state") is where the row's upper side gets its own key; until then it stands on the unmet list (swing-upper-state).

## The dynamic CM at ss_ll 125 C 1.71 V after tst_bgr (issue 26, scratch runs of 2026-12-21)

tst_bgr holds VX where the divider of VDD had lowered it 5 % at 1.71 V, so the lane carries its
full current there, and the dynamic CM rose with it (R-C s4_l1 112.5 -> 140.1 mV, s4_l4 lane 0
129.1 -> 150.1 mV, docs/mismatch.md). Measured by one change each on the schematic of
tst_tx_s4_l1 of main 456c2a1 at ss_ll 125 C 1.71 V (`bench/run.tcl tran ... -dutnet` a copy of the
netlist, build/exp/dyncm; bench-only ideal elements):

| change | swing (mV) | dynamic CM (mV) | CM settling (us) |
|---|---|---|---|
| none (tst_bgr) | 353.5 | 183.3 | 0.482 |
| tst_bgr replaced by an ideal VX 1.0992 V | 355.6 | 184.4 | 0.383 |
| ideal VX 1.0442 V (1.0992 x 1.71 / 1.8: the old divider's level) | 334.5 | 171.8 | 0.380 |
| 1 pF from CT to VSS (with tst_bgr) | 353.4 | 162.7 | 0.482 |
| 4 pF from CT to VSS (with tst_bgr) | 353.0 | 134.2 | 0.482 |

The peak follows the lane current (+12.6 mV for +6 %), and a capacitor on the termination's centre
tap CT, where the lane's tails sit, takes it down without moving the swing or the settling: 4 pF
(a cap_mim_m3_1 of about 2000 um2) -49.1 mV. The CMFB loop (`bench/run.tcl stb`, same copies) at
ss_ll 125 C 1.71 V: unity-gain 1025 -> 294 MHz, phase margin 120.5 -> 115.8 deg, gain 17.0 dB
unchanged (the limit is 45 deg; the paper's UGF 110 MHz). Not built: the lane has no free
metal3/metal4 for it (layout/contract.tcl) and the lane area row is already over its limit; it is
the lever for the lost margin (unmet dyncm-s4l4-rcx-ssll).
