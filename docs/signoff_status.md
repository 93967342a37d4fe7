# Post-layout sign-off status (issue 5), 2026-12-17

Measured by `make signoff-short` on the R-C extracted views (tiler's reduced extresist
netlists) of the current design, against the table of issue 12 (swing 315..385 mV on the worse
data state, eye height >= 504 mV, delta VOD <= 50 mV): tt 27 C 1.8 V, fs -40 C 1.71 V,
sf -40 C 1.89 V, fs 125 C 1.89 V (tran through CACE, 127 bits; stb), 2-run MC on s4_l1.
Full tables: build/reports/signoff/<dut>_short.md (not committed). What fails is on the unmet
list (spec/unmet.tcl), which `make test` prints; this page only records the run.

| row | limit | s4_l1 worst (corner) | s4_l4 worst over 4 lanes (corner) |
|---|---|---|---|
| swing | 315..385 mV | **299.7 mV (fs -40/1.71): FAIL** (tt 317.8) | **299.0 mV (fs -40/1.71, lanes 0 and 3): FAIL** (tt 315.7) |
| delta VOD | <= 50 mV | 4.9 mV (sf -40/1.89) | 1.8 mV |
| VOCM - VDD/2 | +-50 mV | -36.6 mV (fs 125/1.89) | -29.1 mV (fs 125/1.89) |
| eye height | >= 504 mV | 580.1 mV (fs -40/1.71) | 578.1 mV (fs -40/1.71) |
| eye width | >= 700 ps | 986.9 ps | 982.6 ps |
| rise / fall | <= 300 ps | 177.7 / 179.3 ps | 177.4 / 177.9 ps |
| CM settling | <= 1.0 us | 0.51 us (sf -40/1.89) | **1.110 us (sf -40/1.89, lane 0): FAIL**; lanes 1-3 <= 0.63 us |
| supply current per lane (total / lanes) | <= 12 mA | 9.75 mA | 9.09 mA |
| dynamic CM | <= 150 mV | 103.5 mV (sf -40/1.89) | 110.4 mV (sf -40/1.89, lane 1) |
| CMFB PM (stb) | >= 45 deg | 121.8 deg (gain 17.9-18.7 dB, UGF 0.34-0.52 GHz) | 121.6 deg, every lane |
| MC swing (2 runs) | 315..385 mV | **301.5 mV (seed 2): FAIL** | (MC on s4_l1 only) |

The four-lane array's CM start-up failure of 2026-12-16 (1.30 us at fs -40 C 1.71 V) is gone
with the bias OTA of K = 6 unit OTAs (0.53-0.58 us there now). Lane 0 at sf -40 C 1.89 V is a
different effect: its 1-clock CM average is inside the +-10 mV band at 0.55 us and then drifts
down by ~10 mV until 1.15 us (unmet list: settle-rcx-s4l4-lane0).

CPU of this run (8-core machine, JOBS=4, a 45-point schematic scan beside it): 1608 s wall;
CACE s4_l4 4 conditions 1012 s wall, s4_l4 stb 274 s, s4_l1 tran 132 s, stb 49 s, MC 120 s.
