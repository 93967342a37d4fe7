# Splitting the tran bench: start-up bench + PRBS7 bench from a saved state (issue 16 prototype)

Status: measured prototype (second version). Nothing of the project's benches is changed: the decks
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
  today's bench (bench/run.tcl, no breakpoint source) to 0.001 ps at tt; at sf -40 C 1.89 V the extra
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
| sch tt: start-up, PRBS7, tmax 500 ps | 0-1.0255 us | 72.8 | | 67.2 | 92110 | 21335 |
| sch tt: start-up, square 16 UI, tmax 200 ps | 0-1.0255 us | 25.6 | 7.7 | 17.7 | 23651 | 7716 |
| sch tt: restored, uic | 1.0255-1.456 us | 38.8 | 6.9 | 31.9 | 48512 | 13639 |
| sch tt: restored, op | 1.0255-1.456 us | 39.6 | 7.1 | 36.4 | 48617 | 13646 |
| sch tt: snapshot continuation (SPARSE, no rshunt) | 1.0255-1.456 us | 51.5 | 9.0 | | | |
| sch sf -40 C 1.89 V: today's deck | 0-1.456 us | 121.1 | 5.9 | 116.7 | 177791 | 48271 |
| sch sf: start-up, PRBS7 200 ps / square 16 UI 200 ps | 0-1.0255 us | 74.4 / 24.0 | 7.0 / | 69.1 / 16.4 | 105607 / 25307 | 24281 / 7985 |
| sch sf: restored, op | 1.0255-1.456 us | 43.0 | 6.8 | 36.1 | 52631 | 14277 |
| sch fs 125 C 1.89 V: today's deck | 0-1.456 us | 125.4 | 8.2 | 119.5 | 161703 | 46255 |
| sch fs: start-up, PRBS7 200 ps | 0-1.0255 us | 73.1 | 7.1 | 66.3 | 96250 | 23117 |
| sch fs: restored, op | 1.0255-1.456 us | 43.8 | 7.9 | 36.0 | 47974 | 13693 |
| R-C tt: today's deck (proto cont) | 0-1.456 us | 234.3 | 8.6 | 234.8 | 153231 | 41633 |
| R-C tt: start-up, PRBS7, tmax 50 ps | 0-1.0255 us | 155.5 | 9.4 | 149.0 | 107880 | 29304 |
| R-C tt: start-up, PRBS7, tmax 200 ps | 0-1.0255 us | 126.8 | 8.4 | 120.4 | 89569 | 20472 |
| R-C tt: start-up, PRBS7, tmax 500 ps | 0-1.0255 us | 137.5 | 8.0 | 131.1 | 87585 | 19471 |
| R-C tt: start-up, square 16 UI, tmax 200 ps | 0-1.0255 us | 49.4 | | 40.4 | 22614 | 7369 |
| R-C tt: restored, op | 1.0255-1.456 us | 80.3 | 6.7 | 74.5 | 45367 | 12320 |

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
