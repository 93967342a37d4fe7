# Resistor and capacitor process corners

Issue 'The resistor and capacitor process corners'. Until this issue every bench ran the kit's
MOS sections (tt ss ff sf fs), each of which holds the resistors and the MIM capacitors at their
nominal values (`parameters_res_nom`, `parameters_cap_nom`). The kit's R/C corners (its sections
hh, ll, hl, lh: first letter res, second cap, high or low; MOS at tt) had never been run, nor a
MOS corner together with an R/C corner, which the kit has no section for.

## Model sections (compiler/lib/ngspice.tcl)

Every deck's library line is `::tst::ng::libline CORNER`: `.lib build/models/CORNER.lib.spice
CORNER`. `::tst::ng::modellib` writes one file per corner of `::tst::spec::corners` from the
kit's `libs.tech/combined/sky130.lib.spice`:

* a kit section (tt ss ff sf fs, hh ll hl lh, the mismatch sections tt_mm ...) as the kit writes
  it, its `.include` paths made absolute;
* a MOS x R/C pair `<mos>_<rc>`: the kit's MOS section with each line in which the kit's R/C
  section differs from tt taken from the R/C section. Those lines are the res/cap parameter
  includes (`parameters_res_*`, `parameters_cap_*`) and the rescap includes
  (`rescap/res_*__cap_*`, `__lin`); the composition stops with an error when the MOS section
  differs from tt on one of them, or when the sections are not line for line alike;
* a pair's mismatch section `<mos>_<rc>_mm` (the Monte Carlo at an MC condition on a pair,
  `::tst::spec::mc_conditions`, issue 26): the pair with each line in which the kit's `<mos>_mm`
  differs from `<mos>` taken from `<mos>_mm` (today the one line `.param MC_MM_SWITCH=1`). With one
  seed, `tests/test_models.tcl` reads its resistor and capacitor moved from the kit's `<mos>_mm`'s by
  the R/C section's ratio (sf_lh_mm against sf_mm, seed 7: res_high_po 0.854170 against lh/tt
  0.854251, cap_mim 1.135960 against 1.135970) and its MOS currents equal to `<mos>_mm`'s.

One file per section: ngspice reads every section of a library file, with all its includes,
whichever section the `.lib` line names. A deck on the kit's whole library spent ~10 s reading it
(9.2 s for a three-device deck, against 0.4 s for the same deck on one section's file), so every
bench now also starts ~10 s sooner. The figures are the same (the deck read 2275.610 ohm for a
res_high_po_1p41 at ss through either).

`tests/test_models.tcl` (in make test, gates) holds the folder against the kit with its own
reader of the kit's library: the include lines of every pair are the MOS section's with the
res/cap lines replaced by the R/C section's, in order, and its `.param` lines are the MOS
section's; every kit section is the kit's. It then simulates a res_high_po_1p41 (L 10 um), a
cap_mim_m3_1 (10 x 10 um), an nfet_01v8 and a pfet_01v8 (1/0.15 um at 1.8 V) at 27 C in every
pair, its MOS and R/C sections and tt: the resistor and the capacitor move from the MOS section's
value by the ratio the R/C section moves them from tt within 0.1 % (`::tst::spec::model_tol`),
and the nfet and pfet read the MOS section's currents to every written digit. `-selftest 1`
plants sf_ll with its R/C half from hh, with its MOS half from fs, missing, cut before `.endl`
and with an include of a file that is not there: each fails naming sf_ll while the other pairs
pass; the ratio judge fails 0.1 % + 1e-5 off on each side and passes 0.1 % - 1e-5.

Probe figures (tests/test_models.tcl, 2026-12-20, 27 C):

| section | res_high_po_1p41 L 10 um (ohm) | cap_mim_m3_1 10 x 10 um (fF) | nfet 1/0.15 (uA) | pfet 1/0.15 (uA) |
|---|---|---|---|---|
| tt | 2580.96 | 206.045 | 475.551 | 183.327 |
| ll | 2204.79 (-14.6 %) | 179.963 (-12.7 %) | 475.551 | 183.327 |
| hh | 2935.35 (+13.7 %) | 234.061 (+13.6 %) | 475.551 | 183.327 |
| ss | 2561.14 | 206.045 | 408.977 | 156.971 |
| ss_hh | 2912.80 (ss x 1.13731) | 234.061 | 408.977 | 156.971 |
| ff | 2601.10 | 206.045 | 552.512 | 196.449 |
| ff_ll | 2221.98 (ff x 0.85425) | 179.963 | 552.512 | 196.449 |
| sf | 2580.96 | 206.045 | 513.776 | 158.938 |
| sf_ll | 2204.79 | 179.963 | 513.776 | 158.938 |

The MOS sections move the resistor too (ss -0.8 %, ff +0.8 %), and a pair multiplies the two.

## The pair search (`make search`, form `search`)

Every MOS corner but tt with every R/C corner (16 pairs) at the four temperature-supply extremes
(-40 / 125 C x 1.71 / 1.89 V): 64 points, transient and loop-gain benches, schematic of
tst_tx_s4_l1 (split transient bench, 381 bits). Run 2026-12-20 on main 3276c1b's work tree, 8 jobs
on the 8-core machine: 128 runs, 1283 s wall. Per pair, the extreme of each row and its
temperature / supply (read off build/results/schematic/tst_tx_s4_l1_search.tcl by a one-off script;
each column's extreme over all pairs is the min or max tests/check_spec.tcl prints for the row):

| corner | least swing (mV) | greatest swing, larger state (mV) | largest supply per lane (mA) | largest dynamic CM (mV) | slowest rise / fall (ps) | VOCM low / high (mV) | least PM (deg) |
|---|---|---|---|---|---|---|---|
| ff_hh | 333.7 (125/1.71) | 369.9 (125/1.89) | 9.56 (-40/1.89) | 97.0 (-40/1.89) | 106.9 (125/1.71) / 106.3 (125/1.71) | -10.4 (125/1.89) / +1.2 (-40/1.71) | 109.9 (-40/1.71) |
| ff_hl | 334.1 (125/1.71) | 370.3 (125/1.89) | 9.34 (-40/1.89) | 120.4 (-40/1.89) | 103.3 (125/1.71) / 101.3 (125/1.71) | -11.1 (125/1.89) / +1.6 (-40/1.71) | 117.7 (-40/1.89) |
| ff_lh | 334.3 (125/1.71) | 370.4 (125/1.89) | 11.96 (-40/1.89) | 120.8 (-40/1.89) | 101.0 (125/1.71) / 98.2 (125/1.71) | -8.1 (125/1.89) / +3.2 (-40/1.71) | 110.6 (-40/1.71) |
| ff_ll | 334.7 (125/1.71) | 370.7 (125/1.89) | 11.74 (-40/1.89) | 150.2 (-40/1.89) | 96.7 (125/1.71) / 94.5 (125/1.71) | -8.6 (125/1.89) / +3.6 (-40/1.71) | 118.9 (-40/1.89) |
| fs_hh | 331.0 (125/1.71) | 368.0 (-40/1.89) | 9.61 (-40/1.89) | 95.5 (125/1.89) | 110.7 (125/1.71) / 110.5 (125/1.71) | -6.4 (125/1.89) / +3.6 (-40/1.71) | 108.2 (-40/1.71) |
| fs_hl | 331.5 (125/1.71) | 368.4 (-40/1.89) | 9.39 (-40/1.89) | 117.6 (125/1.89) | 107.1 (125/1.71) / 106.5 (125/1.71) | -6.9 (125/1.89) / +4.0 (-40/1.71) | 116.2 (-40/1.71) |
| fs_lh | 332.5 (125/1.71) | 369.0 (-40/1.89) | 12.02 (-40/1.89) | 114.8 (125/1.89) | 105.5 (125/1.71) / 105.7 (125/1.71) | -3.5 (125/1.89) / +5.3 (-40/1.71) | 109.2 (-40/1.71) |
| fs_ll | 333.0 (125/1.71) | 369.3 (-40/1.89) | 11.81 (-40/1.89) | 144.8 (125/1.71) | 102.6 (125/1.71) / 102.2 (125/1.71) | -3.8 (125/1.89) / +5.6 (-40/1.71) | 117.3 (-40/1.71) |
| sf_hh | 333.2 (-40/1.71) | 369.4 (125/1.89) | 9.63 (-40/1.89) | 111.1 (-40/1.71) | 117.8 (125/1.71) / 119.0 (125/1.71) | -4.3 (125/1.89) / +5.4 (-40/1.71) | 108.8 (-40/1.71) |
| sf_hl | 333.9 (-40/1.71) | 369.9 (125/1.89) | 9.41 (-40/1.89) | 135.3 (-40/1.71) | 115.9 (125/1.71) / 115.1 (125/1.71) | -3.9 (125/1.89) / +6.7 (-40/1.71) | 116.2 (-40/1.89) |
| sf_lh | 330.8 (-40/1.71) | 369.9 (125/1.89) | 12.07 (-40/1.89) | 137.8 (-40/1.71) | 118.2 (125/1.71) / 117.0 (125/1.71) | -2.0 (125/1.89) / +7.5 (-40/1.71) | 109.6 (-40/1.71) |
| sf_ll | 331.4 (-40/1.71) | 370.3 (125/1.89) | 11.85 (-40/1.89) | 169.3 (-40/1.71) | 114.1 (125/1.71) / 112.2 (125/1.71) | -1.5 (125/1.89) / +8.7 (-40/1.71) | 117.4 (-40/1.89) |
| ss_hh | 332.0 (125/1.71) | 368.1 (125/1.89) | 9.70 (-40/1.89) | 103.0 (125/1.71) | 126.1 (125/1.71) / 125.9 (125/1.71) | -1.6 (125/1.89) / +7.2 (-40/1.71) | 107.4 (-40/1.71) |
| ss_hl | 332.6 (125/1.71) | 368.5 (125/1.89) | 9.49 (-40/1.89) | 130.7 (125/1.71) | 122.3 (125/1.71) / 122.5 (125/1.71) | -1.1 (125/1.89) / +8.3 (-40/1.71) | 114.9 (-40/1.71) |
| ss_lh | 332.8 (125/1.71) | 368.9 (125/1.89) | 12.16 (-40/1.89) | 136.5 (125/1.71) | 124.9 (125/1.71) / 124.6 (125/1.71) | +1.3 (125/1.89) / +9.4 (-40/1.71) | 108.3 (-40/1.71) |
| ss_ll | 333.4 (125/1.71) | 369.3 (125/1.89) | 11.95 (-40/1.89) | 171.5 (125/1.71) | 121.3 (125/1.71) / 121.2 (125/1.71) | +1.9 (125/1.89) / +10.3 (-40/1.71) | 116.0 (-40/1.71) |

What the R/C corners do (schematic): the swing hardly moves with them (the termination and the
replica's reference are the same res_high_po, so V/R cancels; 330.8..370.7 mV against the MOS-only
scan's 332.1..370.3 mV), but the supply current and the dynamic common mode do. Low R raises every
current the replica and the bias set (V/R): the lh and ll pairs draw 11.7..12.2 mA per lane at -40 C
1.89 V against 9.3..9.7 mA for hl and hh, and high C adds the charge the gate dividers and the CMFB
switch each cycle (lh above ll by 0.2 mA). The dynamic common mode rises with low R and with low C,
each by itself (ss at 125 C 1.71 V: hh 103.0, lh 136.5, hl 130.7, ll 171.5 mV). The edges are
slowest with high R and high C (ss_hh 125 C 1.71 V, 126 ps), the loop's phase margin least with
high C (ss_hh -40 C 1.71 V, 107.4 deg; limit 45).

Rows that fail on the schematic (unmet list): the supply current at ss_lh, sf_lh and fs_lh -40 C
1.89 V (12.160, 12.070, 12.022 mA; limit 12 mA; `idd-pairs-sch`) and the dynamic common mode at
every ss_ll and sf_ll extreme and at ff_ll -40 C 1.89 V (150.2..171.5 mV; limit 150 mV;
`dyncm-pairs-sch`).

## The pairs signed off (spec/spec.tcl `pairs`)

Each pair binds a row of the search; spec/spec.tcl gives each its reason.

| pair | row it binds (search, schematic) |
|---|---|
| sf_lh | least swing, 330.8 mV at -40 C 1.71 V |
| fs_hl | least eye height, 645.5 mV at -40 C 1.71 V |
| ff_ll | greatest swing, 370.7 mV at 125 C 1.89 V; fastest edges; the CMFB loop at low C (largest phase margin) |
| ss_lh | largest supply current, 12.16 mA per lane at -40 C 1.89 V |
| ss_ll | largest dynamic CM, 171.5 mV at 125 C 1.71 V; highest VOCM, +10.3 mV at -40 C 1.71 V |
| ss_hh | slowest edges, 126.1 / 125.9 ps at 125 C 1.71 V; the CMFB loop at high C (least phase margin, 107.4 deg) |
| ff_hl | lowest VOCM, -11.1 mV at 125 C 1.89 V |

sf_ll (169.3 mV dynamic CM at -40 C 1.71 V) and fs_ll (slowest CM settling, 0.386 us at 125 C 1.71
V; limit 1.0 us) come within a few percent of a binding pair on the rows they lead and are left to
the search.

## The forms (spec/spec.tcl `conditions`)

* long: the 5 MOS corners (R/C nominal), the 4 R/C corners (MOS tt) and the 7 pairs, each at -40 /
  27 / 125 C x 1.71 / 1.8 / 1.89 V: 16 x 9 = 144 points (45 before).
* short: tt 27 C 1.8 V and the extreme of each row in the search: sf_lh -40 C 1.71 V (least
  swing), fs_hl -40 C 1.71 V (least eye height), ff_ll 125 C 1.89 V (greatest swing), ss_lh -40 C
  1.89 V (largest supply current), ss_ll 125 C 1.71 V (largest dynamic CM), ss_hh 125 C 1.71 V
  (slowest edges), ff_hl 125 C 1.89 V (lowest VOCM): 8 conditions. The long-form scan below
  finds the same extremes at the same conditions. The MOS-only conditions of before (fs and sf
  -40 C 1.71 V, sf -40 C 1.89 V, fs 125 C 1.89 V) are left out: over the long form each row's
  MOS-only extreme is less extreme than its pair's (least swing 332.1 mV at fs 125 C 1.71 V against
  330.8 at sf_lh; dynamic CM 134.3 mV at sf -40 C 1.71 V against 171.5 at ss_ll; VOCM -9.7 mV at ff
  125 C 1.89 V against -11.1 at ff_hl). On the R-C view of s4_l1 the least swing moved from 298.9 mV
  (sf -40 C 1.71 V) to 294.9 mV (sf_lh -40 C 1.71 V); fs_hl -40 C 1.71 V read 301.8 mV there, about
  what fs -40 C 1.71 V read before (300.9 mV).
* ci (R-C s4_l1 in make test): tt 27 C 1.8 V, sf_lh -40 C 1.71 V (least swing) and ss_lh -40 C
  1.89 V (largest supply current, the row with the least margin on the schematic).

## The long form on the schematic (`make scan`)

144 points (16 corners x 3 temperatures x 3 supplies), transient and loop-gain benches, schematic
of tst_tx_s4_l1, run 2026-12-20 on the work tree of main 6a7c15f: 288 runs, 144 transient runs
15,560 s CPU (108 s each, start-up + PRBS7 decks at 1 thread); 7280 s wall at the lowest priority
beside the two R-C sign-off runs and a clean-clone make test on the 8-core machine. The table of
every row: build/reports/scan.md (tests/check_spec.tcl -form long). Per corner, the extreme of each
row and its temperature / supply (read off the results file by the same one-off script, its
extremes over all corners those of the checker's table):

| corner | least swing (mV) | greatest swing, larger state (mV) | largest supply per lane (mA) | largest dynamic CM (mV) | slowest rise / fall (ps) | VOCM low / high (mV) | least PM (deg) |
|---|---|---|---|---|---|---|---|
| ff | 334.2 (125/1.71) | 370.3 (125/1.89) | 10.45 (-40/1.89) | 118.3 (-40/1.89) | 101.4 (125/1.71) / 99.5 (125/1.71) | -9.7 (125/1.89) / +2.2 (-40/1.71) | 113.9 (-40/1.71) |
| ff_hl | 334.1 (125/1.71) | 370.3 (125/1.89) | 9.34 (-40/1.89) | 120.4 (-40/1.89) | 103.3 (125/1.71) / 101.3 (125/1.71) | -11.1 (125/1.89) / +1.6 (-40/1.71) | 117.7 (-40/1.89) |
| ff_ll | 334.7 (125/1.71) | 370.7 (125/1.89) | 11.74 (-40/1.89) | 150.2 (-40/1.89) | 96.7 (125/1.71) / 94.5 (125/1.71) | -8.6 (125/1.89) / +3.6 (-40/1.71) | 118.9 (-40/1.89) |
| fs | 332.1 (125/1.71) | 368.7 (-40/1.89) | 10.51 (-40/1.89) | 113.5 (125/1.89) | 105.1 (125/1.71) / 105.4 (125/1.71) | -5.4 (125/1.89) / +4.4 (-40/1.71) | 112.2 (-40/1.71) |
| fs_hl | 331.5 (125/1.71) | 368.4 (-40/1.89) | 9.39 (-40/1.89) | 117.6 (125/1.89) | 107.1 (125/1.71) / 106.5 (125/1.71) | -6.9 (125/1.89) / +4.0 (-40/1.71) | 116.2 (-40/1.71) |
| hh | 332.8 (125/1.71) | 368.9 (125/1.89) | 9.62 (-40/1.89) | 92.9 (125/1.89) | 112.6 (125/1.71) / 114.5 (125/1.71) | -5.6 (125/1.89) / +4.6 (-40/1.71) | 108.6 (-40/1.71) |
| hl | 333.4 (125/1.71) | 369.3 (125/1.89) | 9.40 (-40/1.89) | 117.1 (125/1.71) | 111.7 (125/1.71) / 111.3 (125/1.71) | -5.6 (125/1.89) / +5.5 (-40/1.71) | 116.5 (-40/1.71) |
| lh | 333.6 (125/1.71) | 369.6 (125/1.89) | 12.05 (-40/1.89) | 120.0 (125/1.71) | 111.1 (125/1.71) / 110.7 (125/1.71) | -3.0 (125/1.89) / +6.6 (-40/1.71) | 109.4 (-40/1.71) |
| ll | 334.0 (125/1.71) | 370.0 (125/1.89) | 11.83 (-40/1.89) | 149.9 (-40/1.71) | 106.9 (125/1.71) / 106.7 (125/1.71) | -2.9 (125/1.89) / +7.4 (-40/1.71) | 117.5 (-40/1.71) |
| sf | 333.0 (-40/1.71) | 369.9 (125/1.89) | 10.54 (-40/1.89) | 134.3 (-40/1.71) | 116.2 (125/1.71) / 115.2 (125/1.71) | -3.2 (125/1.89) / +6.9 (-40/1.71) | 112.6 (-40/1.71) |
| sf_lh | 330.8 (-40/1.71) | 369.9 (125/1.89) | 12.07 (-40/1.89) | 137.8 (-40/1.71) | 118.2 (125/1.71) / 117.0 (125/1.71) | -2.0 (125/1.89) / +7.5 (-40/1.71) | 109.6 (-40/1.71) |
| ss | 332.8 (125/1.71) | 368.8 (27/1.89) | 10.63 (-40/1.89) | 129.6 (125/1.71) | 122.5 (125/1.71) / 123.0 (125/1.71) | -0.1 (125/1.89) / +8.5 (-40/1.71) | 111.2 (-40/1.71) |
| ss_hh | 332.0 (125/1.71) | 368.2 (27/1.89) | 9.70 (-40/1.89) | 103.0 (125/1.71) | 126.1 (125/1.71) / 125.9 (125/1.71) | -1.6 (125/1.89) / +7.2 (-40/1.71) | 107.4 (-40/1.71) |
| ss_lh | 332.8 (125/1.71) | 369.0 (27/1.89) | 12.16 (-40/1.89) | 136.5 (125/1.71) | 124.9 (125/1.71) / 124.6 (125/1.71) | +1.3 (125/1.89) / +9.4 (-40/1.71) | 108.3 (-40/1.71) |
| ss_ll | 333.4 (125/1.71) | 369.4 (27/1.89) | 11.95 (-40/1.89) | 171.5 (125/1.71) | 121.3 (125/1.71) / 121.2 (125/1.71) | +1.9 (125/1.89) / +10.3 (-40/1.71) | 116.0 (-40/1.71) |
| tt | 333.5 (125/1.71) | 369.5 (125/1.89) | 10.53 (-40/1.89) | 116.0 (125/1.71) | 109.9 (125/1.71) / 109.3 (125/1.71) | -4.5 (125/1.89) / +5.8 (-40/1.71) | 112.5 (-40/1.71) |

Every extreme lies where the search put it; the 27 C and 1.8 V points extend two failures
(unmet `idd-long-sch`, `dyncm-long-sch`): the supply current is over 12 mA at ss_lh 27 C 1.89 V
(12.032 mA) and at the kit's own R/C corner lh -40 C 1.89 V (12.048 mA), and the dynamic CM over
150 mV at all nine points of ss_ll (154.7..171.5 mV). The kit's ll with MOS tt
reads 149.9 mV at -40 C 1.71 V. The slowest CM settling is 0.383 us (ss_ll -40 C 1.71 V; limit 1.0
us).

Before and after on the schematic (the 45-point MOS-only scan of issue 14, docs/milestone1.md,
against this scan):

| figure | 45-point scan (MOS corners, R/C nominal) | 144-point scan |
|---|---|---|
| least swing (smaller state) | 332.1 mV, fs 125 C 1.71 V | 330.8 mV, sf_lh -40 C 1.71 V |
| greatest swing (larger state) | 370.3 mV, ff 125 C 1.89 V | 370.7 mV, ff_ll 125 C 1.89 V |
| supply current per lane | 9.12..10.62 mA, largest at ss -40 C 1.89 V | 8.16..12.16 mA, largest at ss_lh -40 C 1.89 V (over the 12 mA limit) |
| slowest rise / fall | 121.7 / 123.0 ps, ss 125 C 1.71 V | 126.1 / 125.9 ps, ss_hh 125 C 1.71 V |
| largest dynamic CM | 131.9 mV, sf -40 C 1.71 V | 171.5 mV, ss_ll 125 C 1.71 V (over the 150 mV limit) |

The MOS-only points of this scan read about what the 45-point scan read: swing 332.1..370.3 mV
(the same), supply current up to 10.63 mA (+0.01), edges 122.5 / 123.0 ps (+0.8 / 0), dynamic CM up
to 134.3 mV at sf -40 C 1.71 V (+2.4 mV; the window holds 381 bits now against 254 then).

## R-C view of tst_tx_s4_l1 at the short form

`make signoff-short` (bench/signoff.tcl -form short -duts tst_tx_s4_l1 -mc 2, transient through
CACE), flat R-C view built 2026-12-20 from main 29e1c27's tiler, run 2026-12-20 beside the s4_l4
sign-off and the schematic scan on the 8-core machine:

| condition | swing, smaller / larger state (mV) | eye height (mV) | VOCM (mV) | dynamic CM (mV) | rise / fall (ps) | CM settling (us) | supply per lane (mA) |
|---|---|---|---|---|---|---|---|
| ff_hl 125 C 1.89 V | 342.1 / 342.9 | 661.8 | -20.8 | 94.3 | 196.8 / 204.5 | 0.360 | 8.52 |
| ff_ll 125 C 1.89 V | 341.6 / 343.2 | 665.1 | -18.0 | 85.7 | 181.3 / 186.2 | 0.370 | 10.42 |
| fs_hl -40 C 1.71 V | 301.8 / 307.9 | 582.7 | -2.1 | 73.4 | 194.6 / 197.8 | 0.392 | 7.83 |
| sf_lh -40 C 1.71 V | 294.9 / 303.3 | 575.4 | +2.4 | 93.1 | 203.8 / 200.0 | 0.361 | 9.79 |
| ss_hh 125 C 1.71 V | 304.7 / 305.5 | 582.9 | -5.5 | 81.0 | 225.4 / 228.7 | 0.359 | 7.95 |
| ss_lh -40 C 1.89 V | 330.0 / 339.1 | 642.1 | -2.8 | 69.4 | 187.1 / 185.4 | 0.360 | 10.92 |
| ss_ll 125 C 1.71 V | 306.4 / 309.1 | 594.2 | -0.2 | 112.5 | 210.6 / 212.5 | 0.392 | 9.63 |
| tt 27 C 1.8 V | 320.2 / 325.1 | 621.2 | -7.7 | 71.9 | 194.4 / 195.2 | 0.365 | 9.12 |

Against the datasheet of before (the view built from main 9226c32, the five MOS-only short-form conditions,
make signoff-short 2026-12-20): the least swing 298.9 mV at sf -40 C 1.71 V is now 294.9 mV at sf_lh -40 C 1.71 V;
the greatest (larger state) 340.2 mV is now 343.2 mV at ff_ll 125 C 1.89 V; the supply current
8.67..9.60 mA (largest at sf -40 C 1.89 V) is now 7.83..10.92 mA (largest at ss_lh -40 C 1.89 V,
1.08 mA under the limit); the slowest edges 199.5 / 201.1 ps (sf -40 C 1.71 V / fs 125 C 1.89 V)
are now 225.4 / 228.7 ps at ss_hh 125 C 1.71 V; the dynamic CM 89.4 mV (fs 125 C 1.89 V) is now
112.5 mV at ss_ll 125 C 1.71 V. The swing fails at every 1.71 V condition (unmet
`swing-s4l1-rcx`); every other row passes. The R-C view draws less current than the schematic
(10.92 against 12.16 mA at ss_lh -40 C 1.89 V) and shows less dynamic CM (112.5 against 171.5 mV at
ss_ll 125 C 1.71 V), so the two schematic failures do not appear on it.

## R-C view of tst_tx_s4_l4 at the short form

`make signoff-short`'s s4_l4 half (bench/signoff.tcl -form short -duts tst_tx_s4_l4 -mc 0,
transient through CACE), flat R-C view built 2026-12-20 from main 29e1c27's tiler, run
2026-12-20 beside the s4_l1 sign-off and the schematic scan on the 8-core machine (CACE transient
stage 2486 s wall). Every lane is judged on its own; the table gives each lane's smaller-state
swing and the worst lane of the other rows:

| condition | swing, smaller state, lanes 0-3 (mV) | larger state, greatest lane (mV) | eye height, least lane (mV) | dynamic CM, greatest lane (mV) | rise / fall, slowest lane (ps) | VOCM, lanes (mV) | supply per lane (mA) |
|---|---|---|---|---|---|---|---|
| ff_hl 125 C 1.89 V | 351.0, 350.2, 350.0, 343.6 | 351.5 | 663.5 | 93.6 | 195.6 / 200.9 | -22.5..-17.5 | 8.16 |
| ff_ll 125 C 1.89 V | 351.0, 350.1, 349.9, 343.0 | 352.3 | 666.7 | 90.9 | 179.6 / 183.7 | -20.4..-14.5 | 9.96 |
| fs_hl -40 C 1.71 V | 312.3, 311.5, 311.1, 304.4 | 314.0 | 581.8 | 82.5 | 191.4 / 194.4 | -6.3..-0.2 | 7.49 |
| sf_lh -40 C 1.71 V | 308.2, 307.2, 306.8, 299.2 | 310.0 | 575.8 | 106.3 | 201.1 / 199.3 | +4.9..+8.7 | 9.37 |
| ss_hh 125 C 1.71 V | 314.4, 313.6, 313.3, 307.5 | 314.6 | 586.1 | 92.1 | 222.9 / 226.5 | -7.1..-2.7 | 7.64 |
| ss_lh -40 C 1.89 V | 344.4, 343.3, 342.9, 334.3 | 346.4 | 641.3 | 83.9 | 184.0 / 186.7 | -2.3..+2.6 | 10.43 |
| ss_ll 125 C 1.71 V | 315.9, 315.1, 314.9, 308.8 | 317.1 | 595.2 | 129.1 | 209.2 / 210.8 | -1.9..+3.6 | 9.22 |
| tt 27 C 1.8 V | 330.9, 330.1, 329.7, 322.7 | 332.3 | 620.7 | 82.6 | 190.4 / 193.9 | -8.9..-4.1 | 8.72 |

The swing fails on every lane at sf_lh -40 C 1.71 V, fs_hl -40 C 1.71 V and ss_hh 125 C 1.71 V,
and on lanes 2 and 3 at ss_ll 125 C 1.71 V (lane 1 passes there by 0.1 mV; unmet `swing-s4l4-rcx`,
`swing-s4l4-rcx-ssll`); lane 3, the farthest from the supply straps, is 6-9 mV under the others at
every condition. Every other row passes on every lane.

Before and after (the datasheet of before: the view built from main 9226c32 at the five MOS-only short-form conditions,
make signoff-short 2026-12-20):

| figure | before (MOS corners, R/C nominal) | after (with the R/C pairs) |
|---|---|---|
| least swing (smaller state) | 302.5 mV, lane 3, sf -40 C 1.71 V | 299.2 mV, lane 3, sf_lh -40 C 1.71 V |
| greatest swing (larger state) | 348.8 mV, lane 0 | 352.3 mV, ff_ll 125 C 1.89 V |
| supply current per lane | 8.30..9.16 mA, largest at sf -40 C 1.89 V | 7.49..10.43 mA, largest at ss_lh -40 C 1.89 V |
| slowest rise / fall | 197.1 ps (lane 3, sf -40 C 1.71 V) / 199.5 ps (lane 3, fs 125 C 1.89 V) | 222.9 / 226.5 ps, ss_hh 125 C 1.71 V |
| largest dynamic CM | 100.2 mV, lane 0, sf -40 C 1.71 V | 129.1 mV, ss_ll 125 C 1.71 V |
