# Splitting the tran bench: start-up bench + PRBS7 bench from a saved state (issue 16 prototype)

Status: measured prototype, first version (schematic and R-C view of tst_tx_s4_l1 at tt 27 C 1.8 V).
Nothing of the project's benches is changed; the decks are written by `bench/proto/split.tcl`, the
comparisons by `bench/proto/compare.tcl`. ngspice-45, one thread per run (`::tst::ng::command`,
`.spiceinit` with `num_threads=1`), at most 3 prototype runs at once on a machine shared with a CI run
(load average 8-11 on 8 cores during the runs: CPU seconds carry that noise; iteration and time-point
counts are given beside them).

## Method

* **Continuous run** (`split.tcl cont`): today's tran deck (bench/lib/benches.tcl: power-up ramp,
  CMFB clock, PRBS7 per lane from 1 ns, 0.5 pF pads, `.option klu method=gear rshunt=1e12`,
  `tran 20p 1.456u 0 50p` = long form, 254 bits) plus a breakpoint source with a corner at the restore
  time TR, so the transient lands on TR exactly; there `stop when time > TR`, `wrnodev tr.ic`,
  `delete all`, `resume`. Saved: TXP/TXN, i(vdd), VB, VPON and (schematic) the SC-CMFB plates T3/B3/T4/B4.
  Its figures at today's window equal today's bench (bench/run.tcl) to 0.001 ps / 0.02 % (idd:
  trapezoid mean against `meas avg`).
* **Start-up run** (`split.tcl startup`): the same deck to t = TR only, TXP/TXN saved, `wrnodev` at
  the end; `-tmax` sets the largest internal step.
* **Restored run** (`split.tcl restore`): the same DUT, load and options; VDD a DC source; the CMFB clock
  and every lane's data as PWL sources equal to today's sources shifted by TR (value at t'+TR); every
  `.ic v(node)=...` line of the start-up run's `tr.ic`; `tran 20p (1.456u - TR) 0 50p`, with `uic`
  (`-icmode uic`) or without (`-icmode op`: ngspice's transient operating point holds every `.ic` node
  at its value and solves the rest).
* **TR = 1.0255 us**: mid-bit (data edges sit at whole ns) and mid high phase of the CMFB clock (25.5 ns
  into the 100 ns period), after settling (CM settling 0.349 us at tt).
* **Glitch** (`compare.tcl glitch`): max |restored - continuous| per 10 ns after the restore, of CM,
  VD = TXP-TXN, i(vdd) and the probe nodes, sampled at the bit centres (at the data edges a 1 ps
  difference of the time steps already moves VD by ~7 mV; every-sample maxima are step noise there).
* **Warm-up** (`compare.tcl warmup`): today's figures (bench/lib/analyse.tcl procs: eye, bit-centre levels,
  CM mean and p-p, edges, DCD; mean supply current) over [TR+W, TR+W+254 UI] of the restored run against
  the continuous run's same window, for warm-up W. Tolerances of the brief: swing (vod1, vod0, vod_min),
  dvod, VOCM 1 mV; dynamic CM 2 mV; eye height 5 mV; edges, eye width, jitter, DCD 3 ps; idd 0.5 %.

## 1. Saving and restoring the settled state

### (a) `snsave` / `snload`: not usable with the bench options

ngspice-45 has both commands (`help snsave`: "Save a snapshot"). A snapshot saved at a `stop` and
loaded in a new process (`remcirc`, `snload circuit snapshot`, `resume`) continued a tiny RC deck
bit-identically (v(b) at the end 1.406139e-01 in both). But:

| deck | options | snsave | snload + resume |
|---|---|---|---|
| RC (3 elements) | none (SPARSE) | ok | ok, identical |
| RC | `klu` / `klu method=gear` | ok | **segfault** (rc 1, no output) |
| one sky130 nfet + R + C | none | ok | ok, identical (v(b) at 190.5 ns) |
| one sky130 nfet + R + C | `rshunt=1e12` | ok | **segfault** |
| s4_l1 schematic | `klu method=gear rshunt=1e12` (today's) | ok (273 KB) | **segfault** (signal 11) |
| s4_l1 schematic | `method=gear rshunt=1e12` (SPARSE) | ok | **segfault** (signal 11) |
| s4_l1 schematic | `method=gear` (SPARSE, no rshunt) | ok | see below |

A snapshot also fixes the transient's own parameters (tstop, tmax) and the stimulus: the restored
run is the same transient continued, so it cannot start a different pattern or window.

### (b) `wrnodev` + `.ic`: works, without `uic`

`wrnodev FILE` writes `.ic v(node) = value` for every circuit node at the present time (6 significant
digits), with full hierarchical names (`x1.xl0.xcm.t3`, `x1.xxl0.xs3/vb` on the R-C view): 160 nodes on
the s4_l1 schematic, TR written as "Recorded at simulation time: 1.0255e-06". It does **not** write the
device-internal nodes: the schematic has 1245 circuit equations, because the kit's BSIM4 models set
`rbodymod = 1` (internal body nodes per device).

Glitch after the restore, schematic tt, max |restored - continuous| at bit centres:

| t after restore | CM, uic without the source nodes' .ic (every sample) | CM, uic | VB, uic | VPON, uic | CM, `.ic` + op | VB, op | VPON, op |
|---|---|---|---|---|---|---|---|
| 0-10 ns | 702 mV | 3.18 mV | 0.48 mV | 0.33 mV | 0.27 mV | 0.10 mV | 2.2 uV |
| 10-20 ns | 670 mV | 3.44 mV | 0.24 mV | 33 uV | 0.34 mV | 0.12 mV | 3.4 uV |
| 20-30 ns | 359 mV | 3.14 mV | 0.23 mV | 4.9 uV | 2.0 uV | 0.6 uV | 0.2 uV |
| 30-100 ns | <= 49 mV | <= 1.31 mV | <= 0.34 mV | <= 6 uV | <= 2.0 uV | <= 0.6 uV | <= 0.03 uV |
| 100-200 ns | <= 40 mV | <= 0.88 mV | <= 0.31 mV | <= 6 uV | <= 1.9 uV | <= 0.6 uV | <= 0.02 uV |

* `uic` with only the DUT's nodes (first try: the source nodes vdd, ckcm, d0, d0x left out): every node
  without `.ic` starts at 0 V, so VDD stepped 0 -> 1.8 V in the first step: i(vdd) -4.8 A, VPON +1.78 V,
  the CMFB plates +1.085 V, CM still 40 mV off after 100 ns.
* `uic` with every node: the ~1080 internal body nodes still start at 0 V; CM 3.4 mV off for 30 ns,
  VOCM of the window -0.61 mV at W = 5 ns, -0.15 mV at 100 ns (table 2).
* `.ic` without `uic` (recommended): the transient operating point solves the internal nodes with
  every circuit node held; CM within 0.34 mV at once and within 2 uV after 20 ns. The only visible
  difference is i(vdd) at t = 0 (7.9 mA, the operating point's current with the nodes held; the
  sample at t = 0 is outside every window).

## 2. Warm-up

Restored minus continuous, window [TR+W, TR+W+254 UI], tt 27 C 1.8 V (largest |difference| over the W
of the row; every figure of the brief; all within tolerance unless marked):

| view, restore | W (ns) | vod1/vod0/dvod/vod_min | VOCM | dyn. CM | eye h | eye w / jitter | trise / tfall | DCD | idd |
|---|---|---|---|---|---|---|---|---|---|
| schematic, uic | 5 | 0.049 mV | -0.611 mV | +0.514 mV | 0.005 mV | 0.05 ps | -0.56 ps | 0.02 ps | +0.010 % |
| schematic, uic | 30 | 0.024 mV | -0.333 mV | +0.514 mV | 0.005 mV | 0.05 ps | 0.01 ps | 0.02 ps | +0.005 % |
| schematic, uic | 100 | 0.010 mV | -0.145 mV | +0.514 mV | 0.005 mV | 0.06 ps | 0.02 ps | 0.02 ps | +0.002 % |
| schematic, uic | 170 | 0.004 mV | -0.048 mV | -0.006 mV | 0.003 mV | 0.06 ps | 0.01 ps | 0.00 ps | +0.001 % |
| schematic, op | 1, 2 | 0.000 mV | +0.001 mV | 0.000 mV | 0.000 mV | 0.00 ps | +0.77 ps | 0.01 ps | 0.000 % |
| schematic, op | 5 | 0.000 mV | +0.002 mV | 0.000 mV | 0.000 mV | 0.00 ps | -0.12 ps | 0.01 ps | 0.000 % |
| schematic, op | 10-170 | 0.000 mV | <= 0.001 mV | 0.000 mV | 0.000 mV | 0.00 ps | <= 0.01 ps | 0.00 ps | 0.000 % |
| R-C, op | 1, 2 | 0.031 mV | +0.011 mV | -0.041 mV | 0.085 mV | 0.62 ps | -0.46 ps | 0.10 ps | +0.003 % |
| R-C, op | 5, 10 | 0.016 mV | +0.003 mV | -0.041 mV | 0.084 mV | 0.62 ps | -0.58 ps | 0.10 ps | +0.004 % |
| R-C, op | 20-170 | 0.024 mV | -0.012 mV | -0.101 mV | 0.036 mV | 0.62 ps | 0.15 ps | 0.04 ps | 0.001 % |

With `.ic` + op every figure is within tolerance from W = 1 ns on both views; the first edges after the
restore carry up to 0.8 ps (edges), and nothing moves by more than 0.1 mV after 20 ns.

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

The VOCM of a 254-bit window moves by 6.7 mV on the R-C view and the dynamic CM by 8.3 mV on the
schematic with the window's start (its PRBS7 and CMFB-clock phase), 10-100 times the restore error.
So the PRBS7 bench must measure today's window (same bits, same clock phase: restore at 1.2 us - W),
or the agreement test compares placement, not restoring.

## 3. Cost

CPU (user s, /usr/bin/time of the ngspice process; ngspice's own `Total analysis time` and counts in
the columns after), tst_tx_s4_l1, tt 27 C 1.8 V:

| run | simulated | CPU s | load s | analysis s | iterations | accepted points |
|---|---|---|---|---|---|---|
| schematic: today's bench, long form (bench/run.tcl, with xschem and the analysis) | 0-1.456 us | 106.2 | | | | |
| schematic: continuous (proto, + probes) | 0-1.456 us | 111.6 | 4.9 | 106.9 | 164205 | 46131 |
| schematic: start-up, tmax 50 ps | 0-1.0255 us | 70.0 | 7.5 | 62.5 | 115551 | 32470 |
| schematic: start-up, tmax 200 ps | 0-1.0255 us | 76.8 | 7.9 | 72.5 | 94183 | 22390 |
| schematic: start-up, tmax 500 ps | 0-1.0255 us | 72.8 | | 67.2 | 92110 | 21335 |
| schematic: restored, uic | 1.0255-1.456 us | 38.8 | 6.9 | 31.9 | 48512 | 13639 |
| schematic: restored, op | 1.0255-1.456 us | 39.6 | 7.1 | 36.4 | 48617 | 13646 |
| R-C: continuous (proto) | 0-1.456 us | 234.3 | 8.6 | 234.8 | 153231 | 41633 |
| R-C: start-up, tmax 50 ps | 0-1.0255 us | 155.5 | 9.4 | 149.0 | 107880 | 29304 |
| R-C: restored, op | 1.0255-1.456 us | 80.3 | 6.7 | 74.5 | 45367 | 12320 |

### Coarser step in the start-up run

| start-up tmax | nodes > 1 mV from tmax 50 ps | largest difference | slow nodes (VB, plates, CM sense) | restored run's figures (op) against the continuous run |
|---|---|---|---|---|
| 200 ps (schematic) | 12 of 160 | 2.54 mV (slice `drp`, `xnp_m`, `gp`: driven predriver/slice nodes) | <= 0.13 mV (`xcm.cms`) | within 0.023 mV (VOCM), 0.81 ps (trise, W = 1 ns) |
| 500 ps (schematic) | 16 of 160 | 2.56 mV (same nodes) | | within 0.002 mV, 0.81 ps (W = 1 ns) |

The coarse start-up gives the same restored figures, but it is not cheaper: 31-34 % fewer accepted
points and 18-20 % fewer iterations, and the CPU did not fall (70.0 s at 50 ps, 76.8 s at 200 ps,
72.8 s at 500 ps, runs side by side with the CI run). The step is set by the data edges (one every
~2 ns, 50 ps rise) and the truncation error there, not by tmax.
