# Splitting the tran bench: start-up bench + PRBS7 bench from a saved state (issue 16 prototype)

Summary (every number below is measured, tst_tx_s4_l1 unless said):

* **Save and restore works** with `wrnodev` (every node's voltage at the restore time, as `.ic` lines)
  and a restored deck **without `uic`** (the transient operating point holds every node and solves the
  BSIM4-internal ones). From a PRBS7 start-up, every figure of the brief is within tolerance from 1 ns
  after the restore (schematic tt, sf -40 C 1.89 V, fs 125 C 1.89 V; R-C tt; every lane of the s4_l4
  R-C view at tt). `snsave`/`snload` crash
  with KLU or rshunt; `uic` leaves the 1080 internal body nodes at 0 V (VOCM -0.61 mV at 5 ns).
* **Two traps**: `wrnodev` leaves out nodes whose name holds `#`, and the R-C view's Magic names do
  (the SC-CMFB plates `m1_978_7301#` ...): restored in the CMFB clock's low phase, the R-C view read
  VOCM +1.05 mV (long) / +1.80 mV (short) off today's bench; with `#` renamed, -0.004 / -0.014 mV.
  And the PRBS7 bench must measure today's window (restore at 1.2 us - W): 254-bit windows at other
  start times read VOCM up to 6.7 mV and the dynamic CM up to 8.3 mV apart in the same continuous run.
* **Warm-up**: 1 ns suffices after a PRBS7 start-up; after a square-wave start-up (16 UI high/low) the
  figures need 20 ns (schematic) / 50 ns (R-C s4_l1) / 100 ns (R-C s4_l4) to be within tolerance and
  150-200 ns for VOCM to be
  within 0.2 mV on a 127-bit window; with W = 174.5 ns both forms agree with today's bench (VOCM
  <= 0.122 mV, dynamic CM <= 0.221 mV, edges <= 0.53 ps, idd <= 0.006 %).
* **Cost**: the split alone saves nothing per condition (PRBS7 start-up to 1.2 us + PRBS7 bench =
  1.01x today's long-form iterations). A coarser start-up step gives the same restored figures but
  only 17-20 % fewer iterations (CPU -18 % R-C, none on the schematic). The square-wave start-up is what
  pays: 4.8x fewer start-up iterations; start-up + both forms from one state = 0.35x the iterations of
  today's two runs (schematic and R-C), 0.41x / 0.47x their CPU. s4_l4 R-C: square start-up + long form
  0.37x today's long-form CPU (842.8 s against 2251.7 s), 0.41x its iterations: not yet the issue's 1/4;
  the PRBS7 bench's 174.5 ns warm-up + 256 ns window is 75 % of it.

Status: measured prototype (final version of this session). Nothing of the project's benches is changed: the decks
are written by `bench/proto/split.tcl` (same stimulus, load, options and steps as
bench/lib/benches.tcl), the comparisons made by `bench/proto/compare.tcl`. ngspice-45, one thread per
run (`::tst::ng::command`, `.spiceinit` with `num_threads=1`), one run folder per run under
`build/proto/`, at most 3 prototype runs at once on a machine shared with a CI run (load average 7-11
on 8 cores). CPU seconds carry that noise (the same deck's analysis time per Newton iteration ranged
0.54-0.75 ms); ngspice's iteration and time-point counts are given beside them and are exact.

## Method

* **Continuous run** (`split.tcl cont`): today's tran deck (power-up ramp, CMFB clock, PRBS7 per lane
  from 1 ns, 0.5 pF pads, `.option klu method=gear rshunt=1e12`, `tran 20p 1.456u 0 50p` = long form,
  254 bits) plus a breakpoint source with a corner at the restore time TR, so that the transient lands on
  TR exactly; there `stop when time > TR`, `wrnodev tr.ic`, `delete all`, `resume`. Saved: TXP/TXN,
  i(vdd), VB, VPON and (schematic) the SC-CMFB plates T3/B3/T4/B4. Its figures at today's window equal
  today's bench (bench/run.tcl, no breakpoint source) to 0.001 ps and 0.002 % (idd: trapezoid mean
  against `meas avg`) at tt; at sf -40 C 1.89 V the extra
  breakpoint alone moves VOCM by 0.095 mV, the dynamic CM by 0.094 mV and tfall by 0.20 ps: the
  step-noise floor of any comparison below.
* **Start-up run** (`split.tcl startup`): the same deck to t = TR only, TXP/TXN saved, `wrnodev` at the
  end; `-tmax` sets the largest internal step; `-supattern "square 16"` replaces each lane's PRBS7 by a
  16 UI high / 16 UI low square wave (DC-balanced, 1/16 of the edges of a 1010 pattern).
* **Restored run** (`split.tcl restore`): the same DUT, load and options; VDD a DC source; the CMFB clock
  and every lane's data as PWL sources equal to today's sources shifted by TR (value at t'+TR); every
  `.ic v(node)=...` line of `tr.ic`; `tran 20p (tstop - TR) 0 50p`, with `uic` (`-icmode uic`) or without
  (`-icmode op`: ngspice's transient operating point holds every `.ic` node at its value and solves the
  rest, then releases them).
* **TR = 1.0255 us** for the warm-up study: mid-bit (data edges sit at whole ns), 25.5 ns into the CMFB
  clock's high phase, after settling (CM settling 0.349 us at tt, schematic).
* **Glitch** (`compare.tcl glitch`): max |restored - continuous| per time bin after the restore, of CM,
  VD = TXP-TXN, i(vdd) and the probe nodes, at the bit centres (at a data edge a 1 ps difference of the
  time steps already moves VD by ~7 mV: every-sample maxima there are step noise).
* **Warm-up** (`compare.tcl warmup`): today's figures (the bench/lib/analyse.tcl and wave.tcl procs:
  eye, bit-centre levels, CM mean and p-p, edges, DCD; mean supply current over the window + 2 UI)
  over [TR+W, TR+W+254 UI] of the restored run against the continuous run's same window, for warm-up W.
  Tolerances of the brief: swing (vod1, vod0, vod_min), dvod and VOCM 1 mV; dynamic CM 2 mV; eye height
  5 mV; edges, eye width, jitter, DCD 3 ps; idd 0.5 %.
* **Agreement with today's bench** (`compare.tcl agree`): a bench/run.tcl run (its results.tcl) against
  a restored run over today's window (1.2 us + 127 or 254 UI).

## 1. Can the settled state be saved and restored?

### (a) `snsave` / `snload`: only without KLU and without rshunt

ngspice-45 has both commands. A snapshot saved at a `stop` and loaded in a new process (`remcirc`,
`snload circuit snapshot`, `resume`) continues the same transient:

| deck | options | snsave | snload + resume |
|---|---|---|---|
| RC, 3 elements | none (SPARSE) | ok | ok, end value identical (1.406139e-01) |
| RC | `klu` / `klu method=gear` | ok | **segfault** |
| one sky130 nfet + R + C | none | ok | ok, identical |
| one sky130 nfet + R + C | `rshunt=1e12` | ok | **segfault** |
| s4_l1 schematic | `klu method=gear rshunt=1e12` (today's) | ok (273 KB) | **segfault** (signal 11) |
| s4_l1 schematic | `method=gear rshunt=1e12` | ok | **segfault** (signal 11) |
| s4_l1 schematic | `method=gear` (SPARSE, no rshunt) | ok | ok: every figure within 0.002 mV / 0.06 ps of the KLU continuous run for every W (the deck-less restore deck makes ngspice exit 1: "no simulations run") |

Not usable for the benches: KLU is the solver of every bench, rshunt is what lets the R-C view's
operating point converge (bench/lib/benches.tcl), and a snapshot fixes the transient itself (tstop,
tmax, the sources): the restored run can only continue the same run, not start a different window.

### (b) `wrnodev` + `.ic`: works, without `uic`

`wrnodev FILE` writes `.ic v(node) = value` for every circuit node at the present time (6 significant
digits), with full hierarchical names (`x1.xl0.xcm.t3` on the schematic, `x1.xxl0.xs3/vb` on the R-C
view): 160 nodes on the s4_l1 schematic, 918 on its R-C view, "Recorded at simulation time: 1.0255e-06".
It does **not** write device-internal nodes: the schematic has 1245 circuit equations, because the kit's
BSIM4 models set `rbodymod = 1` (internal body nodes in every device).

Glitch after the restore, s4_l1 schematic tt 27 C 1.8 V, max |restored - continuous| at bit centres:

| t after restore | CM, uic, source nodes left out (every sample) | CM, uic | VB, uic | VPON, uic | CM, op | VB, op | VPON, op |
|---|---|---|---|---|---|---|---|
| 0-10 ns | 702 mV | 3.18 mV | 0.48 mV | 0.33 mV | 0.27 mV | 0.10 mV | 2.2 uV |
| 10-20 ns | 670 mV | 3.44 mV | 0.24 mV | 33 uV | 0.34 mV | 0.12 mV | 3.4 uV |
| 20-30 ns | 359 mV | 3.14 mV | 0.23 mV | 4.9 uV | 2.0 uV | 0.6 uV | 0.2 uV |
| 30-100 ns | <= 49 mV | <= 1.31 mV | <= 0.34 mV | <= 6 uV | <= 2.0 uV | <= 0.6 uV | <= 0.03 uV |
| 100-200 ns | <= 40 mV | <= 0.88 mV | <= 0.31 mV | <= 6 uV | <= 1.9 uV | <= 0.6 uV | <= 0.02 uV |

* `uic` with only the DUT's nodes (first try; the source nodes vdd, ckcm, d0, d0x left out): every node
  without `.ic` starts at 0 V, so VDD stepped 0 -> 1.8 V in the first step: i(vdd) -4.8 A, VPON +1.78 V,
  the CMFB plates +1.085 V, CM still 40 mV off after 100 ns.
* `uic` with every node: the ~1080 internal body nodes still start at 0 V; CM 3.4 mV off for 30 ns,
  VOCM of the window -0.61 mV at W = 5 ns, -0.15 mV at 100 ns (section 2).
* `.ic` without `uic` ("op", recommended): the operating point solves the internal nodes with every
  circuit node held. CM within 0.34 mV at once and within 2 uV after 20 ns (tt schematic; the plates and
  VPON within 1 uV). The only other difference is i(vdd) at t = 0 (7.9 mA: the operating point's
  current with the nodes held), a sample outside every window.
* **`wrnodev` leaves out every node whose name holds `#`** (ngspice names device-internal nodes that
  way). The R-C view's unlabelled nets are Magic names ending in `#` (175 of them on s4_l1, among them
  the SC-CMFB capacitor plates `XCM/m1_978_7301#`, `XCM/m1_7337_6038#` ...): 918 nodes written, the
  plates not. The op restore then sets them from DC: right while the plates are switched to the
  references (restore at 1.0255 us, CMFB clock high), wrong in the other phase (restore at 1.1805 us,
  clock low): CM 3.7-4.4 mV off for 80 ns, VOCM +1.05 mV (long form) and +1.80 mV (short form), dynamic
  CM -2.15 mV against today's bench. With the same view's `#` replaced by `_h`
  (`bench/proto/hashfree.tcl`; same iteration count to the last, 126152, so the same circuit) 955
  nodes are written and the same restore agrees within 0.014 mV (section 3, design runs).
* Other conditions, op restore, max |CM| difference at bit centres per 100 ns: R-C tt 0.70, 1.00, 0.63,
  0.85, 0.93 mV; schematic sf -40 C 1.89 V 0.54, 0.76, 0.89, 0.66, 0.51 mV; fs 125 C 1.89 V 1.33, 0.73,
  1.25, 0.43, 0.005 mV. These do not decay with time: they come and go with the step sequence (the
  step-noise floor above), not from the restore.

## 2. Warm-up

Largest |restored - continuous| over all W >= W0 of the grid W = 1, 2, 5, 10, 20, 30, 50, 100, 150,
170 ns; window [TR+W, TR+W+254 UI]; every figure of the brief (vod = vod1, vod0, vod_min):

| view, condition, start-up, restore | W0 | vod1 / vod0 / vod_min | dvod | VOCM | dyn. CM | eye h | eye w | trise / tfall | DCD | idd | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sch tt, PRBS7 50 ps, uic | 5 | 0.049 mV | 0.011 mV | -0.611 mV | +0.514 mV | 0.005 mV | 0.06 ps | -0.56 ps | 0.02 ps | +0.010 % | within |
| sch tt, PRBS7 50 ps, op | 1 | 0.000 mV | 0.000 mV | +0.002 mV | 0.000 mV | 0.000 mV | 0.00 ps | +0.77 ps | 0.01 ps | 0.000 % | within |
| sch tt, PRBS7 200 ps, op | 1 | 0.002 mV | 0.001 mV | +0.023 mV | -0.018 mV | 0.000 mV | 0.06 ps | +0.81 ps | 0.03 ps | 0.000 % | within |
| sch tt, PRBS7 500 ps, op | 1 | 0.000 mV | 0.001 mV | +0.002 mV | 0.000 mV | 0.000 mV | 0.00 ps | +0.81 ps | 0.01 ps | 0.001 % | within |
| sch sf -40 C 1.89 V, PRBS7 50 ps, op | 1 | 0.014 mV | 0.004 mV | +0.161 mV | -1.567 mV | 0.024 mV | 0.26 ps | +0.49 ps | 0.07 ps | 0.004 % | within |
| sch sf -40 C 1.89 V, PRBS7 200 ps, op | 1 | 0.021 mV | 0.004 mV | +0.097 mV | -1.538 mV | 0.036 mV | 0.26 ps | +0.49 ps | 0.10 ps | 0.004 % | within |
| sch fs 125 C 1.89 V, PRBS7 50 ps, op | 1 | 0.004 mV | 0.001 mV | -0.012 mV | -0.129 mV | 0.010 mV | 0.33 ps | +0.57 ps | 0.03 ps | 0.002 % | within |
| sch fs 125 C 1.89 V, PRBS7 200 ps, op | 1 | 0.004 mV | 0.001 mV | -0.013 mV | -0.130 mV | 0.010 mV | 0.33 ps | +0.22 ps | 0.03 ps | 0.001 % | within |
| R-C tt, PRBS7 50 ps, op | 1 | 0.031 mV | 0.031 mV | -0.012 mV | -0.101 mV | 0.085 mV | 0.62 ps | -0.58 ps | 0.10 ps | 0.004 % | within |
| R-C tt, PRBS7 200 ps, op | 1 | 0.028 mV | 0.031 mV | -0.016 mV | -0.065 mV | 0.055 mV | 0.58 ps | -0.35 ps | 0.04 ps | 0.006 % | within |
| R-C tt, PRBS7 500 ps, op | 1 | 0.032 mV | 0.033 mV | +0.015 mV | +0.069 mV | 0.079 mV | 0.59 ps | -0.47 ps | 0.06 ps | 0.006 % | within |

* With the `.ic` + op restore of a PRBS7 start-up every figure is within tolerance from W = 1 ns, at every
  condition and step measured; the largest use of a tolerance is the dynamic CM at sf -40 C (1.57 of
  2 mV, a p-p of single CM spikes; the continuous runs with and without one breakpoint differ there by
  0.094 mV). The edges of the first few ns carry up to 0.8 ps.
* The sf -40 C VOCM difference grows with W (+0.039 mV at W = 1 ns, +0.161 mV at 170 ns): drift between
  two step sequences, not a decaying restore error.

### Square-wave start-up (16 UI, tmax 200 ps), op restore into PRBS7

The start-up's data state differs from the PRBS7 bit at TR (the data-path nodes by up to 1.8 V, 113 of
160 nodes > 1 mV) and its CMFB state carries the square wave's CM, so the PRBS7 run needs a warm-up:

| view, condition | W0 = 1 | 5 | 10 | 20 | 50 | 100 | 150 ns |
|---|---|---|---|---|---|---|---|
| sch tt: VOCM | +0.622 | +0.622 | +0.580 | +0.502 | +0.332 | +0.176 | +0.072 mV |
| sch tt: worst figure out of tolerance | eye h -11.1 mV, vod_min -9.2 mV | eye h -5.4 mV | eye h -5.4 mV | none | none | none | none |
| sch sf -40 C 1.89 V: VOCM | +0.166 | +0.166 | +0.166 | +0.166 | +0.142 | +0.128 | +0.111 mV |
| sch sf -40 C 1.89 V: worst out | eye h -15.1 mV, trise +5.6 ps | eye h -6.0 mV | eye h -6.0 mV | none | none | none | none |
| R-C tt: VOCM | -1.213 | -1.090 | -0.954 | -0.696 | -0.436 | -0.232 | -0.097 mV |
| R-C tt: worst out | eye h -9.1 mV, dyn. CM +4.0 mV | dyn. CM +4.0 mV | dyn. CM +4.0 mV | dyn. CM +4.0 mV | none | none | none |

Within every tolerance from W = 20 ns (schematic) and W = 50 ns (R-C view); VOCM is within 0.25 mV
from W = 100 ns (one CMFB period) at all three.

### The window, not the restore, is what moves the figures

The same continuous run, 254-bit windows starting at different times after settling (tt 27 C 1.8 V):

| window start (us) | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|
| schematic VOCM (mV) | 894.119 | 893.212 | 893.243 | 893.482 | 893.718 | 894.197 | 893.866 | 893.598 | 894.258 |
| schematic dyn. CM (mV) | 113.822 | 115.629 | 121.962 | 122.067 | 122.067 | 118.023 | 118.150 | 119.199 | 117.196 |
| schematic idd (mA) | 9.9620 | 9.9633 | 9.9306 | 9.9308 | 9.9467 | 9.9300 | 9.9464 | 9.9467 | 9.9453 |
| R-C VOCM (mV) | 893.405 | 896.574 | 896.577 | 893.902 | 891.914 | 893.081 | 894.808 | 897.129 | 898.624 |
| R-C dyn. CM (mV) | 79.777 | 70.534 | 73.715 | 68.351 | 64.698 | 72.025 | 72.052 | 69.900 | 71.852 |
| R-C eye h (mV) | 677.017 | 676.875 | 676.288 | 676.285 | 676.717 | 677.448 | 677.351 | 676.337 | 675.931 |

VOCM moves by 6.7 mV on the R-C view and the dynamic CM by 8.3 mV on the schematic with the window's
start (its PRBS7 and CMFB-clock phase), 10-100 times the restore error. The PRBS7 bench must therefore
measure today's window (the same bits and clock phase: restore at 1.2 us - W and measure from 1.2 us),
or an agreement test compares window placement, not the restore.

## 3. Cost

CPU (user s of the ngspice process, /usr/bin/time) and ngspice's counts (`rusage all`), s4_l1:

| run | simulated | CPU s | load s | analysis s | iterations | accepted points |
|---|---|---|---|---|---|---|
| sch tt: today's deck (proto cont, long form) | 0-1.456 us | 111.6 | 4.9 | 106.9 | 164205 | 46131 |
| sch tt: start-up, PRBS7, tmax 50 ps | 0-1.0255 us | 70.0 | 7.5 | 62.5 | 115551 | 32470 |
| sch tt: start-up, PRBS7, tmax 200 ps | 0-1.0255 us | 76.8 | 7.9 | 72.5 | 94183 | 22390 |
| sch tt: start-up, PRBS7, tmax 500 ps | 0-1.0255 us | 72.8 | 7.7 | 67.2 | 92110 | 21335 |
| sch tt: start-up, square 16 UI, tmax 200 ps | 0-1.0255 us | 25.6 | 7.7 | 17.7 | 23651 | 7716 |
| sch tt: restored, uic | 1.0255-1.456 us | 38.8 | 6.9 | 31.9 | 48512 | 13639 |
| sch tt: restored, op | 1.0255-1.456 us | 39.6 | 7.1 | 36.4 | 48617 | 13646 |
| sch tt: snapshot continuation (SPARSE, no rshunt) | 1.0255-1.456 us | 51.5 | 9.0 | (counters include the run before the snapshot) | | |
| sch sf -40 C 1.89 V: today's deck | 0-1.456 us | 121.1 | 5.9 | 116.7 | 177791 | 48271 |
| sch sf: start-up, PRBS7 200 ps / square 16 UI 200 ps | 0-1.0255 us | 74.4 / 24.0 | 7.0 / 7.6 | 69.1 / 16.4 | 105607 / 25307 | 24281 / 7985 |
| sch sf: restored, op | 1.0255-1.456 us | 43.0 | 6.8 | 36.1 | 52631 | 14277 |
| sch fs 125 C 1.89 V: today's deck | 0-1.456 us | 125.4 | 8.2 | 119.5 | 161703 | 46255 |
| sch fs: start-up, PRBS7 200 ps | 0-1.0255 us | 73.1 | 7.1 | 66.3 | 96250 | 23117 |
| sch fs: restored, op | 1.0255-1.456 us | 43.8 | 7.9 | 36.0 | 47974 | 13693 |
| R-C tt: today's deck (proto cont) | 0-1.456 us | 234.3 | 8.6 | 234.8 | 153231 | 41633 |
| R-C tt: start-up, PRBS7, tmax 50 ps | 0-1.0255 us | 155.5 | 9.4 | 149.0 | 107880 | 29304 |
| R-C tt: start-up, PRBS7, tmax 200 ps | 0-1.0255 us | 126.8 | 8.4 | 120.4 | 89569 | 20472 |
| R-C tt: start-up, PRBS7, tmax 500 ps | 0-1.0255 us | 137.5 | 8.0 | 131.1 | 87585 | 19471 |
| R-C tt: start-up, square 16 UI, tmax 200 ps | 0-1.0255 us | 49.4 | 9.2 | 40.4 | 22614 | 7369 |
| R-C tt: restored, op | 1.0255-1.456 us | 80.3 | 6.7 | 74.5 | 45367 | 12320 |
| sch tt: today's deck, short form (127 bits) | 0-1.329 us | 115.7 | 7.8 | 108.2 | 149680 | 42063 |
| R-C tt: today's deck, short form | 0-1.329 us | 206.8 | 8.8 | 198.8 | 139697 | 37979 |
| today's bench/run.tcl (xschem + ngspice + analysis; analysis alone 1.3-1.5 s): sch long / short, R-C long / short | | 106.2 / 111.7, 224.5 / 233.0 | | | | |

### Coarser step in the start-up run

| start-up tmax | nodes > 1 mV from tmax 50 ps | largest difference | CM-loop nodes | restored figures (op) |
|---|---|---|---|---|
| 200 ps, sch tt | 12 of 160 | 2.54 mV (slice `drp`, `xnp_m`, `gp`: driven slice nodes) | <= 0.13 mV (`xcm.cms`) | within tolerance from W = 1 ns |
| 500 ps, sch tt | 16 of 160 | 2.56 mV (same nodes) | | within tolerance from W = 1 ns |
| 200 ps, sch sf -40 C 1.89 V | 16 of 160 | 4.53 mV (`xnn_m`) | | within tolerance from W = 1 ns |
| 200 ps, sch fs 125 C 1.89 V | 4 of 160 | 3.33 mV (`xnn_m`) | | within tolerance from W = 1 ns |
| 200 ps, R-C tt | 94 of 918 | 7.59 mV (slice resistor taps `a_1500_6474.t17`) | <= 0.42 mV (`xxcm.cms`) | within tolerance from W = 1 ns |
| 500 ps, R-C tt | 94 of 918 | 10.27 mV (same) | | within tolerance from W = 1 ns |

Not within 1 mV on every node (the driven slice nodes are caught at another point of their ringing),
but the restored figures are the same. It buys little: 17-20 % fewer iterations and 30-34 % fewer
accepted points; CPU -18 % (R-C, 200 ps), +10 % and +4 % (schematic 200 / 500 ps). The step is set by the
data edges (one every ~2 ns, 50 ps rise), not by tmax. Fewer data edges is what pays: the square wave
(16 UI) cuts the start-up's iterations 4.9x (schematic) and 4.8x (R-C), its analysis time 3.5x and 3.7x.

### Design runs against today's bench (tt 27 C 1.8 V)

Each: a start-up run to 1.2 us that writes the state at TR (stop, `wrnodev`, resume), then the PRBS7
bench from TR to today's end (long: 1.456 us, short: 1.329 us), its figures over today's window
(1.2 us + 254 or 127 UI) against a bench/run.tcl run of today's bench (`compare.tcl agree`):

| design | view | form | vod1 | vod0 | dvod | vod_min | VOCM | dyn. CM | eye h | eye w | trise | tfall | DCD | idd | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A: PRBS7 start-up, W = 19.5 ns | sch | long | +0.000 | +0.001 | -0.000 | +0.000 | -0.005 | -0.001 | +0.000 | -0.01 | +0.00 | +0.00 | -0.01 | -0.001 % | within |
| A | sch | short | +0.001 | +0.001 | -0.001 | +0.001 | -0.008 | +0.019 | +0.001 | -0.00 | -0.01 | +0.01 | -0.03 | -0.005 % | within |
| A, R-C view as extracted (`#` names) | R-C | long | -0.074 | -0.074 | +0.000 | -0.019 | **+1.049** | **-2.150** | -0.055 | -0.09 | -0.02 | -0.17 | -0.04 | -0.015 % | OUT |
| A, R-C view as extracted | R-C | short | -0.125 | -0.131 | -0.007 | -0.033 | **+1.796** | -0.194 | -0.113 | +0.09 | +0.23 | -0.21 | -0.02 | -0.029 % | OUT |
| A, R-C view with `#` -> `_h` | R-C | long | -0.000 | -0.002 | -0.002 | +0.001 | -0.004 | +0.052 | -0.012 | +0.03 | +0.01 | -0.04 | +0.02 | -0.003 % | within |
| A, R-C view with `#` -> `_h` | R-C | short | +0.001 | -0.005 | -0.007 | -0.009 | -0.014 | +0.022 | +0.018 | +0.35 | +0.04 | -0.03 | -0.03 | -0.008 % | within |
| B: square start-up, W = 74.5 ns | sch | long | -0.020 | -0.020 | -0.000 | -0.007 | +0.290 | +0.054 | -0.021 | +0.06 | -0.01 | +1.15 | +0.00 | -0.005 % | within |
| B, W = 74.5 ns | sch | short | -0.035 | -0.033 | -0.002 | -0.013 | +0.503 | -0.741 | -0.025 | -0.23 | -0.02 | +0.32 | -0.09 | -0.012 % | within |
| B, W = 74.5 ns | R-C | long | +0.042 | +0.044 | +0.002 | +0.001 | -0.603 | +1.872 | +0.038 | +0.12 | -0.28 | -0.21 | +0.01 | +0.005 % | within |
| B, W = 74.5 ns | R-C | short | +0.075 | +0.072 | -0.003 | +0.028 | **-1.052** | +0.154 | +0.085 | +0.29 | -0.18 | -0.18 | -0.11 | +0.004 % | OUT |
| B, W = 174.5 ns | sch | long | -0.004 | -0.003 | -0.001 | +0.001 | +0.054 | +0.014 | -0.005 | +0.44 | -0.00 | -0.00 | -0.00 | -0.002 % | within |
| B, W = 174.5 ns | sch | short | -0.007 | -0.006 | -0.001 | -0.003 | +0.098 | -0.195 | -0.006 | +0.19 | -0.01 | +0.32 | -0.07 | -0.006 % | within |
| B, W = 174.5 ns | R-C | long | +0.003 | +0.009 | +0.007 | +0.001 | -0.061 | +0.221 | -0.007 | +0.07 | -0.00 | -0.15 | -0.06 | -0.002 % | within |
| B, W = 174.5 ns | R-C | short | +0.006 | +0.009 | +0.004 | -0.004 | -0.122 | +0.003 | -0.057 | +0.39 | +0.53 | -0.14 | -0.12 | -0.006 % | within |
| B, W = 174.5 ns, sf -40 C 1.89 V | sch | long | -0.001 | -0.002 | +0.001 | -0.001 | +0.016 | -0.032 | -0.002 | -0.35 | -0.00 | +0.01 | +0.02 | -0.002 % | within |

(mV, ps; restored minus today's.) Design B's W = 74.5 ns runs restore at 1.1255 us, its W = 174.5 ns runs at
1.0255 us (both in the CMFB clock's high phase, where the `#`-named plates are driven, so the R-C view
as extracted restores right there). The W = 174.5 ns state comes from the 1.0255 us start-up run; the
start-up bench to 1.2 us writes the same state (the state written by a run that goes on and by one that
ends there differ by <= 6e-11 V, schematic tt).

Cost of the design runs (CPU s / ngspice iterations):

| | schematic tt | R-C tt |
|---|---|---|
| today's deck, long form | 111.6 / 164205 | 234.3 / 153231 |
| today's deck, short form | 115.7 / 149680 | 206.8 / 139697 |
| A: start-up to 1.2 us, PRBS7, tmax 50 ps | 103.5 / 135152 | 205.9 / 126152 (`_h` view: 215.6 / 126152) |
| A: PRBS7 bench long / short, W = 19.5 ns | 30.5 / 31288, 21.0 / 16810 | 48.4 / 29135, 32.5 / 15690 (`_h` view) |
| B: start-up to 1.2 us, square 16 UI, tmax 200 ps | 21.5 / 27504 | 61.4 / 26312 |
| B: PRBS7 bench long / short, W = 74.5 ns | 33.6 / 37117, 23.4 / 22693 | 76.4 / 34758, 54.2 / 21314 |
| B: PRBS7 bench long / short, W = 174.5 ns | 40.8 / 48585, 30.2 / 34116 | 82.1 / 45493, 66.0 / 32026 |
| A: start-up + long, against today's long | 1.20x / 1.01x | 1.13x / 1.01x (`_h` view) |
| B (W = 174.5 ns): start-up + long, against today's long | 0.56x / 0.46x | 0.61x / 0.47x |
| B (W = 174.5 ns): start-up + short, against today's short | 0.45x / 0.41x | 0.62x / 0.42x |
| B (W = 174.5 ns): start-up + long + short, against today's long + short | 0.41x / 0.35x | 0.47x / 0.35x |

Every ngspice run also pays 5-9 s of netlist loading (the kit's model library), a quarter of a schematic
PRBS7 bench's CPU.


### CM settling read from the square-wave start-up bench

Today's `cm_settle` (bench/lib/analyse.tcl: CM averaged over a CMFB period, last entry into the
10 mV band) on the square-wave start-up bench's TXP/TXN (design B runs, to 1.2 us), lane 0, tt:

| view | today's bench | square start-up, final = today's VOCM | square start-up, final = its own last-period CM |
|---|---|---|---|
| schematic s4_l1 | 349.4 ns | 344.7 ns (894.258 mV) | 352.4 ns (892.308 mV) |
| R-C s4_l1 | 348.5 ns | 347.5 ns (898.608 mV) | 370.1 ns (894.895 mV) |
| R-C s4_l4 | 374.7 ns (proto cont) | 366.6 ns (908.442 mV) | 400.1 ns (904.182 mV) |

All within one CMFB period (100 ns) of today's figure. The start-up bench has no PRBS7 window of its own,
so its final value must be its own (last period's mean CM) or the PRBS7 bench's VOCM; the two differ
by 2-4 mV here (the square wave's CM against PRBS7's).

## Recommended design

**Start-up bench** (one per view, corner, temperature and VDD; judges CM settling):
* Today's deck (power-up from 0 V, CMFB clock, today's options and steps) to tsettle = 1.2 us, saving
  only TXP/TXN (CM) and i(vdd).
* Data during start-up: a DC-balanced square wave (16 UI high, 16 UI low) instead of PRBS7: 4.8x fewer
  iterations, 3.5-3.7x less analysis time (measured); it is also the DC-balanced start-up pattern the
  issue suggests for the settling row (its CM settling time is within 10 ns of today's with today's
  final value, within 26 ns with its own). Keep tmax at 50 ps or 200 ps: a coarser step gives the same
  state for the restore but saves at most 18 %.
* A PWL corner at TR = 1.2 us - W (mid-bit, not on a CMFB clock edge), `stop when time > TR-`,
  `wrnodev <run>/state.ic`, `delete all`, `resume`: the state file is the bench's output for the
  PRBS7 benches.
* The R-C netlists must have no `#` in node names (rename when the view is written, as
  bench/proto/hashfree.tcl does on a copy), or `wrnodev` leaves out the SC-CMFB plates; a bench should
  also check that every node of the deck is in the state file (count 955 on the renamed s4_l1 view).

**PRBS7 bench** (short and long forms and any further PRBS7 window read the same state):
* Same DUT, load and options; VDD a DC source; CMFB clock and each lane's data as PWL sources equal to
  today's shifted by TR; every `.ic` line of the state file, **no `uic`**; `tran 20p (W + (nbits+2) UI)
  0 50p`.
* Analysis over [W, W + nbits UI] of the restored run, which is today's window (1.2 us + nbits UI): the
  same bits of every lane and the same CMFB clock phase. The figures' procs are today's with the window
  origin at W.
* **W = 200 ns (2 CMFB periods, 200 UI) after the square-wave start-up**: measured within every
  tolerance from 20 ns (schematic) / 50 ns (R-C s4_l1) / 100 ns (every lane of R-C s4_l4); VOCM, the
  slowest figure, within 0.2 mV from 150 ns on a 127-bit window (schematic tt, sf -40 C, R-C s4_l1 tt),
  0.122 mV (s4_l1) and 0.398 mV (s4_l4) at 174.5 ns. 200 ns leaves margin over the measured 100 ns.
  After a PRBS7 start-up 1 ns would do (within tolerance from 1 ns at every condition measured); 20 ns
  (design A) reads today's figures within 0.014 mV.
* Cost measured on s4_l1 at tt (W = 174.5 ns): start-up + long form 0.46-0.47x today's long-form
  iterations (0.56x / 0.61x CPU), start-up + both forms 0.35x the iterations of today's two runs (0.41x /
  0.47x CPU). A split with today's PRBS7 start-up costs as much as today's bench (1.01x) and only pays
  when several PRBS7 windows read one start-up.
* Agreement test: the PRBS7 bench against today's bench at the same window; restore errors measured
  here (<= 0.122 mV VOCM, <= 0.221 mV dynamic CM, <= 0.53 ps edges, <= 0.006 % idd with W = 174.5 ns)
  sit at the step-noise floor (a single extra breakpoint moves VOCM 0.095 mV, the dynamic CM 0.094 mV
  and tfall 0.2 ps at sf -40 C).

## What did not work

* `snsave`/`snload`: segfault on `snload`/`resume` with `.option klu` (any deck) and with
  `rshunt=1e12` (even one nfet); with SPARSE and no rshunt the s4_l1 schematic continued exactly, but a
  snapshot can only continue the same transient (no other window, step or pattern).
* `uic`: the BSIM4 internal body nodes (rbodymod = 1; 1245 equations for 160 written nodes on the
  schematic) start at 0 V: VOCM -0.61 mV at 5 ns, still -0.05 mV at 170 ns. Leaving the sources'
  nodes out of the `.ic` lines: VDD stepped 0 -> 1.8 V in one step (-4.8 A, CM 0.7 V off).
* `wrnodev` on the R-C view as extracted: no `#` nodes (the SC-CMFB plates): VOCM 1.05-1.80 mV off
  when restored in the CMFB clock's low phase.
* A coarser start-up step (200/500 ps): the same restored figures, but 17-20 % fewer iterations and no
  CPU gain on the schematic (the data edges set the step).
* Square-wave start-up with a short warm-up: W = 74.5 ns read VOCM -1.05 mV on the R-C short form (out).
* The design runs' CPU comparisons carry +-15 % noise from the shared machine (today's short form read
  115.7 s against 111.6 s for the long form); the iteration counts do not.

## s4_l4 R-C view (tt 27 C 1.8 V, 4 lanes; 6571 circuit equations, 3089 nodes written by `wrnodev`)

| run | simulated | CPU s | load s | analysis s | iterations | accepted points |
|---|---|---|---|---|---|---|
| today's deck (proto cont, long form) | 0-1.456 us | 2251.7 | 7.1 | 2260.3 | 237272 | 53599 |
| start-up bench, square 16 UI, tmax 200 ps (state at 1.0255 us) | 0-1.2 us | 210.2 | 6.6 | 202.8 | 26429 | 8593 |
| PRBS7 bench long, W = 174.5 ns, from the square start-up | 1.0255-1.456 us | 632.6 | 5.7 | 627.2 | 70517 | 15898 |
| PRBS7 bench long, W = 174.5 ns, from today's deck's state | 1.0255-1.456 us | 612.4 | 6.7 | 606.1 | 70392 | 15888 |
| PRBS7 bench short, W = 174.5 ns, from today's deck's state | 1.0255-1.329 us | 457.0 | 8.6 | 448.6 | 49726 | 11214 |

* From today's deck's (PRBS7) state at 1.0255 us (CMFB clock high phase, so the `#`-named plates are
  driven and the view as extracted restores right): every figure of every lane within tolerance from
  W = 1 ns; over W = 1-174.5 ns the largest differences are VOCM 0.027 mV, dynamic CM 0.72 mV, eye height
  0.059 mV, edges 1.42 ps (tfall, lane 3, short window), eye width 0.91 ps, idd 0.005 %.
* From the square-wave start-up (all four lanes' squares in phase): lanes 1 and 2 out at W = 20 ns (VOCM
  -1.33 / -1.82 mV, dynamic CM +2.86 / -6.95 mV), lane 2 at 50 ns (VOCM -1.18 mV); every lane within
  from W = 100 ns (VOCM <= 0.664 mV); at W = 174.5 ns VOCM <= 0.244 mV (long) / 0.398 mV (short), dynamic
  CM <= 0.713 mV, edges <= 0.96 ps, eye width <= 0.97 ps, idd <= 0.001 %.
* Cost, square start-up bench + long PRBS7 bench (W = 174.5 ns) against today's long form: 842.8 s
  against 2251.7 s CPU = 0.37x; 96946 against 237272 iterations = 0.41x. Today's short form was not run
  on s4_l4; its PRBS7 bench costs 457.0 s here. The PRBS7 bench is 75 % of the split's cost: its 174.5 ns
  warm-up plus 256 ns window run at 8.9 ms per iteration (today's deck: 9.5 ms).
## Reproduce

```
tclsh bench/proto/split.tcl cont    tst_tx_s4_l1 tt 27 1.8 -source rcx -tr 1.0255e-6 -rundir build/proto/rcx_tt_cont
tclsh bench/proto/split.tcl startup tst_tx_s4_l1 tt 27 1.8 -source rcx -tr 1.0255e-6 [-tmax 200e-12] [-supattern "square 16"] -rundir build/proto/rcx_tt_su
tclsh bench/proto/split.tcl restore tst_tx_s4_l1 tt 27 1.8 -source rcx -tr 1.0255e-6 -ic build/proto/rcx_tt_su/tr.ic -icmode op [-nbits 127] -rundir build/proto/rcx_tt_rest
tclsh bench/proto/compare.tcl warmup build/proto/rcx_tt_cont build/proto/rcx_tt_rest 1.0255e-6 254 1 5 20 100
tclsh bench/proto/compare.tcl glitch build/proto/rcx_tt_cont build/proto/rcx_tt_rest 1.0255e-6 10e-9 centre
tclsh bench/proto/compare.tcl agree  build/sim/... build/proto/rcx_tt_rest 1.0255e-6 254     ;# a bench/run.tcl folder
tclsh bench/proto/hashfree.tcl tst_tx_s4_l1 build/proto/rcxh_l1     ;# then -dutnet build/proto/rcxh_l1/tst_tx_s4_l1.rcx.spice
```
The design runs: `cont ... -tr 1.1805e-6 -tstop 1.2e-6` (start-up bench, state at 1.1805 us), then
`restore ... -tr 1.1805e-6 -ic <that run>/tr.ic -icmode op -nbits 254|127`.

## What landed (2026-12-17)

The single transient bench took the square-wave start-up, not the split: a 1.2 us start-up window
with D a square wave of 10 UI high and 10 UI low (five whole periods per CMFB clock period, so
the 1-clock CM average is free of pattern and clock ripple), CM settling judged inside it against
its last clock period, then two CMFB periods of PRBS7 warm-up and the measured window. Measured:
schematic s4_l1 tt short form 105,050 transient iterations against 149,680 (0.70x; the 50 ps
largest step caps the start-up's saving in one deck: 39,991 against 47,817 time points); R-C
s4_l4 tt short form 964 s wall against 1,716 s for the PRBS7 start-up the same day (different
machine load, not a clean ratio). The split with a coarse-step start-up and a restored state,
which this report measures at 0.37x for s4_l4, is not built: the R-C views' `#` node names
(wrnodev) and CACE running two decks per condition are open.
