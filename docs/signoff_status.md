# Post-layout sign-off status (issue 5), 2026-12-16

Measured on the R-C extracted views (tiler's reduced extresist netlists), short form
(tt 27 C 1.8 V, fs -40 C 1.71 V, sf -40 C 1.89 V, fs 125 C 1.89 V; tran + stb; start-up
window 1.5 us in these runs). Full tables: docs/datasheets/tst_tx_s4_l1.md, tst_tx_s4_l4.md.

| row | limit | s4_l1 worst (corner) | s4_l4 worst over 4 lanes (corner) |
|---|---|---|---|
| swing | 247..454 mV | 297.5 mV (fs -40/1.71) | 283.0 mV (fs -40/1.71, lane 3) |
| VOCM - VDD/2 | +-50 mV | -41.5 mV (fs 125/1.89) | -33.8 mV (fs 125/1.89, lane 1) |
| eye height | >= 400 mV | 577.4 mV | 544.6 mV |
| eye width | >= 700 ps | 986.5 ps | 984.1 ps |
| rise / fall | <= 300 ps | 176.4 / 176.3 ps | 177.2 / 177.3 ps |
| CM settling | <= 1.0 us | 0.46 us (fs 125/1.89) | **1.30 us (fs -40/1.71, lane 1): FAIL** |
| supply current per lane | <= 12 mA | 9.26 mA | 8.65 mA |
| dynamic CM | <= 150 mV | 95.4 mV (sf -40/1.89) | 107.0 mV (sf -40/1.89, lane 3) |
| CMFB PM (stb) | >= 45 deg | 121.8 deg (gain 17.9-18.7 dB, UGF 0.34-0.52 GHz) | (stb rows of s4_l4 not re-checked) |

## The open failure: CM start-up of the four-lane array

Schematic runs of tst_tx_s4_l4 with the shared nets saved (tt 27 C 1.8 V, 50 ns averages):
the replica loop's output VPON, shared by all 16 slices (their gate nodes are reset to it),
takes ~0.45 us to settle (0.71 -> 0.60 V) against < 0.05 us in the single lane; VBREF (the
CMFB's tail reference, mirrored from VPON) follows it, and VCMREF is kicked by four lanes'
C3 capacitors each PH1 until the outputs settle. The output CM therefore starts falling only
after ~0.2 us and the array settles in 0.71-0.85 us at tt (s4_l1: 0.44 us); on the R-C view at
fs -40 C 1.71 V one lane's 1-clock CM average stays 10-12 mV off its pattern-window value
until 1.3 us.

Experiment (schematic, not committed): the bias OTA's tail current x4 (RB L 50 -> 12.5 um, +~40 uA)
makes VPON settle in ~0.15 us at tt and fs -40/1.71 and moves the array's CM settling about
0.1 us earlier; it does not remove the slow tail by itself. Next step: the OTA tail and the VPON
decoupling sized for L lanes, then the R-C re-run of s4_l4 at fs -40 C 1.71 V.
