# Swing loss budget: schematic to extracted layout (issue 13)

Where the differential swing of tst_tx_s4_l1 goes between the schematic and the R-C view,
measured at tt 27 C 1.8 V, and what was changed at each cause.

## How it was measured

* **Static**: a DC operating point of the view with D0 high and the switched-capacitor CMFB's
  VB driven by an ideal loop that holds the output CM at VDD/2 (bench only). A static level
  needs no 1.3 us transient (15 s instead of 100-900 s), and it is the level the slices settle
  to. `tests/test_swing_hand.tcl` runs this deck in `make test`.
* **Substitution**: the static deck on copies of the R-C view in which one part is changed:
  the extracted R of one cell scaled by 1e-4, one subckt replaced by its schematic, the
  contact resistors alone zeroed. The difference to the unmodified view is that part's share.
* **Probing**: node voltages of the unreduced R-C netlist of one slice
  (build/tile/<dut>/<dut>.rcx_raw.spice) in the same operating point.
* **Bit centres**: the transient bench (PRBS7, 127 bits after the CM start-up), the figure
  make test and the datasheets report (`vod`, the worse data state).

## Before (design of 2026-12-17, commit a29a4da)

| view | static | bit centres (tran) |
|---|---|---|
| schematic | 349.3 mV | 345.8 mV |
| R-C view | 323.6 mV | 317.8 mV (make test), 318.4 mV (issue 13) |
| loss | **-25.7 mV** | -28.0 mV |

Static loss by cause (substitution on the R-C view, static deck):

| part | how | share |
|---|---|---|
| slice: p+ source contacts of the current-source PMOS | contact R zeroed in the raw slice: 323.2 -> 336.0 mV | **-12.8 mV** |
| slice: metal from the VDD rail to the source strips | slice R x 1e-4 (349.0 mV) less the contact share | **-12.6 mV** |
| lane and top wiring (rails, TXP/TXN/CT buses and metal5 lines, termination wiring) | lane + top R x 1e-4: 323.6 -> 323.6 mV | 0.0 mV |
| replica and bias layout (tst_bias R-C vs schematic) | schematic tst_bias in the R-C view: 329.5 mV | -5.9 mV |
| the slices' extracted devices (nf=1 fingers, below) | remainder | +5.7 mV |
| **sum** | | **-25.6 mV** (measured -25.7) |

* **Contacts.** The kit's Magic tech gives a p+ diffusion contact 585 ohm per licon cut. A
  3.69 um source strip holds about 10 cuts: 59 ohm, plus 8.8 ohm of spreading per finger. The
  slice's source strips are shared by two fingers (100 uA each strip at 1.75 mA per slice), so
  the finger sources sit 10.8..11.8 mV below VDD, of which 5.5..6 mV across the contacts. The
  replica (MR, MR2 in tst_bias) was drawn as kit gencell units of nf=1 with a source column per
  finger: in silicon half the slice's contact drop, and in the R-C view none at all (a gencell
  is a subcell whose terminals carry no extracted R). The replica set VPON for a source without
  that drop.
* **Metal.** The slice's PMOS source strips reach the VDD rail at the top of the cell (y =
  52.4 um) through metal2 bands over the source rows (y 12.6..20.4 um) and two 0.9 um metal1
  columns at the cell's sides, 41 um long: the metal side of the contacts sat 5.4..5.8 mV
  below VDD.
* **Lane and top wiring: nothing.** The PMOS sources are current sources: resistance in
  series with their drains (the TXP/TXN buses and lines) or with the tail (CT) does not
  change the current, and no current flows to the measured pins. The rails between slices
  drop less than 0.1 mV in s4_l1.
* **Replica layout vs devices.** The kit models give a finger of an nf=1 instance 1.9 % more
  current than a finger of an nf=2 or nf=35 instance of the same finger (single devices, tt,
  Vsg 1.208 V, Vsd 0.72 V: 99.98 vs 98.10 uA for two fingers, 1749.6 vs 1716.8 uA for 35).
  The schematic draws MR with nf=2 and the slice with nf=35, the extraction yields nf=1
  fingers for both, so the replica's VPON rises 3.4 mV and the slices' devices gain as much:
  the two cancel (-5.9 + 5.7 mV). This is a property of the model, not of the layout.
* **Dynamic (bit centres below the static level).** Schematic -3.5 mV, R-C view -5.8 mV. The
  gate of a source that has just turned on lands 3..5 mV (first bit) above VPON and relaxes
  over about two bits (on-gate minus VPON at the bit centre: 3.4 mV first bit, 1.0 mV second,
  0.6 mV third, schematic tt). A 4x wider reset switch (sw.w 2 -> 8 um) moved the swing by
  0.4 mV only (345.8 -> 346.2 mV), so the switch's resistance does not set it.

## Changes at each cause

(filled in below with the measured figures after the change)
