# Post-layout sign-off status (issue 5), 2026-12-17, after the swing was centred (issue 13)

Measured by `make signoff-short` on the R-C extracted views (tiler's reduced extresist
netlists) of the current design, against the table of issue 12 (swing 315..385 mV on the worse
data state, eye height >= 504 mV, delta VOD <= 50 mV): tt 27 C 1.8 V, fs -40 C 1.71 V,
sf -40 C 1.89 V, fs 125 C 1.89 V (tran through CACE, 127 bits; stb), 2-run MC on s4_l1.
Full tables: build/reports/signoff/<dut>_short.md (not committed). What fails is on the unmet
list (spec/unmet.tcl), which `make test` prints; this page only records the run.

| row | limit | s4_l1 worst (corner) | s4_l4 worst over 4 lanes (corner) |
|---|---|---|---|
| swing | 315..385 mV | 330.5 mV (fs -40/1.71) .. 363.2 mV (sf -40/1.89); tt 348.6 | 328.8 mV (fs -40/1.71, lane 0) .. 362.1 mV (sf -40/1.89); tt 345.5..345.7 |
| delta VOD | <= 50 mV | 4.2 mV (sf -40/1.89) | 2.1 mV (fs 125/1.89, lane 3) |
| VOCM - VDD/2 | +-50 mV | -26.4 mV (fs 125/1.89) .. +19.2 mV | -19.5 mV (fs 125/1.89) .. +28.6 mV (sf -40/1.89) |
| eye height | >= 504 mV | 640.1 mV (fs -40/1.71) | 637.3 mV (fs -40/1.71, lane 2) |
| eye width | >= 700 ps | 984.9 ps | 982.5 ps |
| rise / fall | <= 300 ps | 177.3 / 179.6 ps | 178.4 / 178.4 ps |
| CM settling | <= 1.0 us | 0.92 us (sf -40/1.89) | **1.131 us (lane 0), 1.177 us (lane 3), sf -40/1.89: FAIL** (listed); lanes 1-2 <= 0.53 us |
| supply current per lane (total / lanes) | <= 12 mA | 10.5 mA (sf -40/1.89) | 9.82 mA (sf -40/1.89) |
| dynamic CM | <= 150 mV | 98.1 mV (sf -40/1.89) | 104.9 mV (sf -40/1.89, lane 1) |
| CMFB PM (stb) | >= 45 deg | 123.0 deg (gain 17.6-18.4 dB, UGF 0.33-0.52 GHz) | every lane >= 45 deg |
| MC swing (2 runs) | 315..385 mV | 336.3 mV (seed 2; seed 1 342.0) | (MC on s4_l1 only) |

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

CPU of this run (8-core machine, JOBS=4, a 45-point schematic scan and a 30-run MC beside it):
3210 s wall; CACE s4_l1 4 conditions 303 s wall, s4_l1 stb 108 s, CACE s4_l4 4 conditions
1988 s wall, s4_l4 stb 585 s, MC 2 runs 197 s.
