# Post-layout sign-off status (issue 5), 2026-12-17, after the dynamic-CM fix (issue 14)

## Re-run 2026-12-19 on the flat R-C views (issue 'The R-C views are passive')

`make signoff-short JOBS=6 REBUILD=never` (2938 s wall on the 8-core machine, shared with the
package bench's runs) on the flat R-C views (docs/rcx_passive.md; main dee0790 with the work tree's
test and bench changes) regenerated docs/datasheets/. The stage lines: CACE tran s4_l1 370.1 s,
s4_l4 1638.1 s (5 conditions each, 6 at a time); stb 141.7 s, 558.2 s; 2-run MC 212.3 s. The
checks failed on the swing (below) until the unmet entries named it; tests/check_spec.tcl and
bench/datasheet.tcl were run again on the same results files then (s4_l1: 13 pass, 2 XFAIL;
s4_l4: 37 pass, 5 XFAIL). The datasheets name the views' build time 00:54 / 00:56 UTC: a run of
make test started during the sign-off rebuilt the views after the transient benches had copied
theirs (built 00:29 from the same code); the loop-gain runs read the rebuilt ones.

| row | limit | s4_l1 (min .. max, worst) | s4_l4 (every lane, min .. max) | hierarchical view of before |
|---|---|---|---|---|
| swing | 315 .. 385 mV | 298.5 .. 341.0 mV (sf -40/1.71): XFAIL | 302.4 .. 349.0 mV (lane 3, sf -40/1.71): XFAIL | 326.5 .. 368.2 / 326.6 .. 363.7 mV |
| VOCM - VDD/2 | +-50 mV | -20.6 .. -1.2 mV (fs 125/1.89) | -24.5 .. +7.7 mV (lane 3, fs 125/1.89) | -10.98 .. +8.69 / -17.97 .. +12.07 mV |
| eye height | >= 504 mV | 581.7 mV (sf -40/1.71) | 580.4 mV (lane 3, sf -40/1.71) | 638.9 / 632.8 mV |
| rise / fall | <= 300 ps | 201.2 ps (fall, fs 125/1.89) | 199.4 ps (fall, lane 3, fs 125/1.89) | about 180 ps |
| dynamic CM | <= 150 mV | 89.4 mV (fs 125/1.89) | 98.4 mV (lane 0, sf -40/1.71) | 77.66 / 85.82 mV |
| CMFB phase margin | >= 45 deg | 118.4 deg (sf -40/1.89) | 119.1 deg (lane 0, sf -40/1.89) | 131-134 deg |
| lane area | <= 0.020 mm2 | 0.02051 mm2: XFAIL | 0.02063 mm2: XFAIL | the same |

## Re-run 2026-12-18 (issue 'What the project reports is what it built (1)': area read from the GDS view)

`make signoff-short JOBS=6` (750 s wall on the 8-core machine; the working tree that was committed as
main 9e7b0cc, the views built 14:08 UTC from the same leaf cells) regenerated
docs/datasheets/. The lane area row now reads the GDS view (bench/area.tcl): 0.02051 mm2 for
tst_tx_s4_l1 (lane cell 361.10 x 56.80 um) and 0.02063 mm2 per lane for tst_tx_s4_l4 (pitch
57.12 um), over the 0.020 mm2 limit: XFAIL on the unmet list (area-s4l1-rcx, area-s4l4-rcx).
Every other row passes, within run-to-run amounts of the run below (s4_l1: swing 326.5 .. 368.2
mV, eye height 638.8 mV, dynamic CM 77.66 mV; s4_l4 every lane: swing 326.6 .. 363.7 mV, eye
height 632.8 mV at lane 3, dynamic CM 85.82 mV at lane 3, supply 9.83 mA per lane). Stage times:
CACE tran s4_l1 75.6 s, s4_l4 437.0 s; stb 26.0 s, 134.5 s; 2-run MC 61.7 s.

## Re-run 2026-12-18 with the split transient bench (issue 'Post-layout benches at a quarter of today's cost')

`make signoff-short JOBS=5` (1053 s wall on 6 cores of the 8-core machine, shared with other
runs; clean clone of main 20cbcfa, views re-extracted; that commit wrote '#' node names as '_h' in
the views themselves, which the benches now do in a simulation copy instead) regenerated
docs/datasheets/ with the two-deck transient bench (start-up bench + PRBS7 bench from its state,
docs/bench_split.md) and its 381-bit window (every form; 127 bits before). Every row passes on
both instances (s4_l1 15 rows, s4_l4 42 rows, 0 XFAIL). Stage times: CACE tran s4_l1 84.7 s,
s4_l4 613.8 s (5 conditions, start-up then PRBS7 parameters); stb s4_l1 31.1 s, s4_l4 199.0 s;
2-run MC 75.3 s.

| row | limit | s4_l1 (min .. max, worst) | s4_l4 (every lane, min .. max) | before (127 bits) |
|---|---|---|---|---|
| swing | 315 .. 385 mV | 326.5 .. 368.2 mV (sf -40/1.71 .. sf -40/1.89) | 326.6 .. 363.7 mV | s4_l1 326.4 .. 368.3 mV |
| VOCM - VDD/2 | +-50 mV | -10.98 .. +8.69 mV (fs 125/1.89) | -17.97 .. +12.07 mV | -11.9 .. +9.7 mV |
| eye height | >= 504 mV | 638.9 mV (fs -40/1.71) | 632.8 mV (lane 3, sf -40/1.71) | 639.6 mV |
| CM settling | <= 1.0 us | 0.391 us (fs -40/1.71) | 0.419 us (fs -40/1.71, every lane) | 0.391 / 0.424 us |
| dynamic CM | <= 150 mV | 78.98 mV (sf -40/1.89) | 85.74 mV (lane 3, sf -40/1.89) | 75.6 / 80.5 mV |
| supply per lane | <= 12 mA | 10.50 mA (sf -40/1.89) | 9.83 mA (sf -40/1.89) | 10.48 mA |
| CMFB PM | >= 45 deg | 125.1 deg | 125.2 deg, every lane | 125.1 / 125.2 deg |

The longer window reads the dynamic CM 3-5 mV higher (more of the pattern's extremes in it); the
other rows moved by run-to-run amounts.

## Re-run 2026-12-18 (issue 15: the swing's upper limit on the larger data state)

`make signoff-short` (JOBS=3, 2028 s wall; clean clone of main 87deed7 with the schematics step
of bench/signoff.tcl, same design and bench as below, views re-extracted) regenerated
docs/datasheets/. Every row passes on both instances (s4_l1 15 rows, s4_l4 42 rows, 0 XFAIL).
What changed is the swing row's max column: it is now the larger data state (`vod_max`) against
385 mV, where it was the smaller:

| instance | swing min (smaller state) | swing max (larger state) | max before (smaller state) |
|---|---|---|---|
| s4_l1 | 326.4 mV (sf -40/1.71) | 368.3 mV (sf -40/1.89), 16.7 mV to 385 | 364.2 mV |
| s4_l4, every lane | 326.4..326.6 mV (sf -40/1.71) | 363.5..363.6 mV (sf -40/1.89) | 362.7..363.3 mV |

The other rows of the table below moved by run-to-run amounts between the two extractions:
at most 0.05 mV of VOCM, 0.1 mV of eye height, 1.9 mV of dynamic CM (s4_l4 lane 0, max
79.3 -> 77.4 mV), 1.8 ps of rise/fall and 1 ps of eye width; CM settling within 0.1 ns; MC
swing 341.9 -> 342.4 mV (its max column now the larger state too).


Measured by `make signoff-short` on the R-C extracted views (the tiler's reduced extresist
netlists) of the design of issue 14: the CMFB switches onto VB at 1 um (docs/dyncm.md). The
table is that of issue 12: swing 315..385 mV on the worse data state, eye height >= 504 mV,
delta VOD <= 50 mV. The short form now has five conditions, sf -40 C 1.71 V having been added in
issue 14: tt 27 C 1.8 V, fs -40 C 1.71 V, sf -40 C 1.71 V, sf -40 C 1.89 V and fs 125 C 1.89 V.
It runs tran through CACE with 127 bits, stb, and a 2-run MC on s4_l1. The same run wrote
docs/datasheets/. Full tables are in build/reports/signoff/<dut>_short.md (not committed).
Anything that fails goes on the unmet list (spec/unmet.tcl), which `make test` prints; this page
only records the run.

| row | limit | s4_l1 worst (corner) | s4_l4 worst over 4 lanes (corner) |
|---|---|---|---|
| swing | 315..385 mV | 326.4 mV (sf -40/1.71) .. 364.2 mV (sf -40/1.89); tt 348.5 | 326.4 mV (sf -40/1.71, lane 2) .. 363.3 mV (sf -40/1.89, lane 1); tt 345.8..346.1 |
| delta VOD | <= 50 mV | 4.9 mV (sf -40/1.71) | 2.1 mV (fs 125/1.89, lane 3) |
| VOCM - VDD/2 | +-50 mV | -11.9 mV (fs 125/1.89) .. +9.7 mV (sf -40/1.71) | -18.0 mV (fs 125/1.89, lane 1) .. +15.4 mV (sf -40/1.89, lane 3) |
| eye height | >= 504 mV | 639.6 mV (sf -40/1.71) | 632.8 mV (sf -40/1.71, lane 3) |
| eye width | >= 700 ps | 985.7 ps (sf -40/1.71) | 979.6 ps (sf -40/1.71, lane 2) |
| rise / fall | <= 300 ps | 186.4 / 182.0 ps (sf -40/1.71) | 185.1 / 185.1 ps (sf -40/1.71) |
| CM settling | <= 1.0 us | 0.391 us (fs -40/1.71) | 0.424 us (fs -40/1.71, every lane) |
| supply current per lane (total / lanes) | <= 12 mA | 10.48 mA (sf -40/1.89) | 9.82 mA (sf -40/1.89) |
| dynamic CM | <= 150 mV | 75.5 mV (fs 125/1.89) | 80.5 mV (sf -40/1.89, lane 3) |
| CMFB PM (stb) | >= 45 deg | 125.1 deg (gain 17.7-18.4 dB, UGF 0.34-0.52 GHz) | 125.2 deg, every lane |
| MC swing (2 runs) | 315..385 mV | 336.3 mV (seed 2; seed 1 341.9) | (MC on s4_l1 only) |

The same run before issue 14 (main aa5f9ac, same bench, four conditions without sf -40/1.71):
dynamic CM 94.5 mV (s4_l1) and 106.2 mV (s4_l4, lane 3, sf -40/1.89); VOCM -27.5..+17.4 mV
and -21.4..+27.6 mV; swing 330.4..363.4 mV and 328.8..362.3 mV; eye height 642.5 and 634.7
mV; CM settling 0.386 and 0.420 us. At sf -40/1.71 that design gives 326.1 / 325.7 mV swing
(single runs). docs/dyncm.md gives every row's margin before and after.

History:

The four-lane array's CM start-up failure of 2026-12-16 (1.30 us at fs -40 C 1.71 V) is gone
with the bias OTA of K = 6 unit OTAs (0.53-0.58 us there now). Lane 0 at sf -40 C 1.89 V is a
different effect: its 1-clock CM average is inside the +-10 mV band at 0.55 us and then drifts
down by ~10 mV until 1.15 us; since the swing was centred lane 3 (the other outer lane) does
the same, 1.177 us (then on the unmet list as settle-rcx-s4l4). Measured 2026-12-17: not a slow
loop but the row. Under PRBS7 the 100 ns CM average of every lane wanders by +-5 mV (960-973 mV
from 0.5 us on) and the row compared it with the mean of one 127 ns window. With the start-up
window's DC-balanced square wave (bench/lib/benches.tcl, docs/milestone1.md) every lane of the
R-C s4_l4 settles at 0.389 us at sf -40 C 1.89 V and 0.403 us at tt (plain ngspice, short form);
the entry is closed.

CPU of this run (8-core machine, JOBS=5, one other R-C run beside it): 1080 s wall; CACE
s4_l1 5 conditions 94 s wall, s4_l1 stb 45 s, CACE s4_l4 5 conditions 585 s wall, s4_l4 stb
250 s, MC 2 runs 85 s.
