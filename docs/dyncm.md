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


## Cause found (2026-12-17, branch i14, not landed yet)

Each contribution below comes from changing one thing, measured at the worst corner with the current bench (square-wave start-up, window from 1.4 us). The schematic runs used the long form (254 bits, sf -40 C 1.89 V) and the netlist of main aa5f9ac. The R-C runs used the short form (127 bits) on the R-C view of tst_tx_s4_l1 at sf -40 C 1.89 V.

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

**The CMFB switches.** The 10 MHz kick comes from charge injection by the SC-CMFB's transmission gates, not from the size of C3/C4:
- With 1 um switches the wander falls by 26 mV and the peak by 25 mV. That is nearly as much as stopping the clock (26 mV).
- VOCM moves towards VDD/2 at every corner: the injected charge had been raising VB. At fs 125 C 1.89 V VOCM goes from -33.0 to -10.5 mV, at sf -40 C 1.89 V from +17.4 to +6.6 mV, and at tt from -6.1 to 0.0 mV.
- The C3 charge-sharing time stays far below the 50 ns phase. At 1 um an LVT TG is a few kOhm, against 0.6 pF.

**Effect on the rows.** The 45-point scan with 1 um switches (sizing aux tg.wn/tg.wp 1, tst_cmfb redrawn, DRC/LVS clean) passes every row. The change against the scan of aa5f9ac:

| row | after | before |
|---|---|---|
| dynamic CM | 89.1..131.7 mV (worst sf -40 C 1.71 V), 18.3 mV margin | 110.0..149.2 mV |
| VOCM | -10.5..+10.2 mV, 39.5 mV margin | -33.0..+17.4 mV, 17.0 mV margin |
| swing | 328.7..374.2 mV, 10.8 mV margin | 329.8..373.6 mV, 11.4 mV margin |
| eye height | 136.3 mV margin | 137.2 mV margin |
| CM settling | 0.350..0.412 us (ss -40 C 1.71 V: slower switches) | 0.345..0.368 us |

The swing's spread grows because the VOCM error had partly cancelled the swing's VDD term:
- at fs -40 C 1.71 V, VOCM had been 8.5 mV low, which gave the on-source more Vsd;
- at sf -40 C 1.89 V, VOCM had been 17.4 mV high.

**Still to do before this lands:**
- Keep the swing margin above 11.4 mV, for example with the VX trim aimed at the band's centre (351.5 mV now) rather than at tt.
- Weigh 2 um switches for the CM settling at ss -40 C 1.71 V.
- Run the R-C short forms of both sign-off instances and regenerate the datasheets.
- Run `.ci/run`.

The gate strap was tried and not kept: on its own it makes the R-C view's peak larger.
