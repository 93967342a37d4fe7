# TransmitSliceTiler: one Makefile drives everything.
#   make            deps + operating point check + schematics + netlists of the default instance
#   make test       what CI runs: unit tests, sizing/schematic consistency, short-form benches + checker
#   make sim        short-form benches (tt + extreme corners) on the schematic
#   make scan       long form: MOS, R/C and MOS x R/C pair corners x 3 temps x 3 VDD (spec/spec.tcl)
#   make search     the MOS x R/C pair search that chose the pairs (docs/rc_corners.md)
#   make mc RUNS=N [SEED=S] [SOURCE=rcx] [AT="corner temp vdd"|AT=form]   fixed-seed mismatch Monte Carlo (+ report, histogram)
#   make cace [FORM=short]   CACE run of the instance's datasheet on the schematic (build/venv)
SHELL    := /bin/bash
SLICES   ?= 4
LANES    ?= 1
DUT      := tst_tx_s$(SLICES)_l$(LANES)
RUNS     ?= 30
SEED     ?= 1
MC_CI    ?= 2
# make test's bench sets (CI budget: 60 min on 2 cores). The transient bench is two decks
# (bench/lib/benches.tcl): the start-up bench (power-up, square wave, CM settling, state written)
# and the PRBS7 bench from that state (warm-up and a 381-bit window). Schematic short form (the
# far-end information row runs in `make sim` and the long forms); R-C view of s4_l1 at the ci
# form's conditions (tt, the least swing and the largest supply current of the long form; spec/spec.tcl), transient and loop-gain benches. CPU per
# run of the flat R-C view of s4_l1 (issue 47; couplings gathered; docs/rcx_passive.md): PRBS7
# deck 240-310 s, start-up deck ~65 s, loop gain ~150 s wall, on a busy 8-core machine 2026-12-20. The R-C
# view of s4_l4 is simulated outside make test (make signoff-ci-l4, unmet ci-rcx-s4l4-rest): its
# transient at tt cost 1460 s CPU and its loop gain 600 s before the gathering
SIM_CI    ?= tran,stb,farend@typ
# R-C s4_l1 in make test: the transient at the three conditions, the loop gain at tt (its phase
# margin is 122-123 deg at all three, limit 45; unmet ci-rcx-s4l1-rest: the flat view's runs cost
# three times the hierarchical view's, and make test ran 77 min on 2 cores), and the MC_CI-run
# mismatch MC at the ci form's MC condition, the least swing (::tst::spec::mc_conditions ci)
RCX_CI_L1 ?= tran,stb@typ
# the split-against-single agreement test in make test: the R-C view of s4_l1 at tt (s4_l4 and the
# two extremes: make bench-split, unmet ci-split-corners)
SPLIT_CI  ?= typ
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
VENV     := build/venv
RES      := build/results/schematic
TCLSH    := tclsh

.PHONY: gates all deps deps-tools check-args rshunt-test oppoint schematics netlist sim scan search mc cace test unit check-sizing clean layout leafcheck tile views drc lvs structure structure-test layout-gates-test views-test verilog-test sweep layout-ci signoff-ci-l4 signoff-ci-l1 rshunt-rcx bgr mc-groups

all: deps check-args schematics netlist views
	@echo "built $(DUT): schematics in xschem/, netlists in build/net/, layout and views in build/views/$(DUT)/"

# Tools the project calls; make deps checks each (one line naming a missing one; .ci/run installs
# iverilog and python3-venv where a clean machine lacks them), KLayout's Ruby and Python (the DRC
# decks and bench/signoff_fill.rb are Ruby, layout/leafpng.py is Python), the venv module and the
# kit (compiler/tst.tcl check-kit). Python packages (requirements.txt, pinned) in a venv under build/.
DEPS_TOOLS := ngspice xschem magic netgen klayout tclsh iverilog vvp git python3
deps: deps-tools $(VENV)/.done
deps-tools:
	@for t in $(DEPS_TOOLS); do command -v $$t >/dev/null || { echo "make deps: missing tool: $$t"; exit 1; }; done
	@$(TCLSH) compiler/tst.tcl check-kit
	@python3 -c 'import venv, ensurepip' 2>/dev/null || { echo "make deps: missing tool: python3-venv (python3 -m venv)"; exit 1; }
	@mkdir -p build/deps; echo 'puts "klayout ruby ok"' >build/deps/ruby.rb; echo 'print("klayout python ok")' >build/deps/python.py
	@klayout -b -r build/deps/ruby.rb 2>&1 | grep -qx 'klayout ruby ok' || { echo "make deps: missing tool: klayout with Ruby (klayout -b -r build/deps/ruby.rb fails)"; exit 1; }
	@klayout -b -r build/deps/python.py 2>&1 | grep -qx 'klayout python ok' || { echo "make deps: missing tool: klayout with Python (klayout -b -r build/deps/python.py fails)"; exit 1; }
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

check-args:
	@$(TCLSH) compiler/tst.tcl check-args $(SLICES) $(LANES)

# Re-characterise the kit and rewrite spec/sizing.tcl (committed).
oppoint:
	$(TCLSH) compiler/tst.tcl oppoint

schematics: check-args
	$(TCLSH) compiler/tst.tcl schematics $(SLICES) $(LANES)

# Written into a folder of its own and moved into build/net/ whole: benches running beside it
# (make test runs the layout stages, which netlist each instance, beside the schematic benches)
# never read a half-written netlist.
netlist: schematics
	@mkdir -p build/net; t=$$(mktemp -d build/net/.tmp.XXXXXX); \
	( cd xschem && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set lvs_netlist 1' -o ../$$t -N $(DUT)_lvs.spice $(DUT).sch >/dev/null 2>&1 ); \
	( cd xschem && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set top_is_subckt 1' -o ../$$t -N $(DUT).spice $(DUT).sch >/dev/null 2>&1 ); \
	ok=1; for f in $(DUT)_lvs.spice $(DUT).spice; do test -s $$t/$$f && mv -f $$t/$$f build/net/$$f || { echo "netlist: error: xschem wrote no $$f (xschem/$(DUT).sch)"; ok=0; }; done; \
	rm -rf $$t; test $$ok = 1

sim: netlist
	$(TCLSH) bench/sweep.tcl -dut $(DUT) -form short -benches tran,farend,stb

# the long form (spec/spec.tcl: MOS corners, R/C corners and the pairs signed off, each over every
# temperature and supply) on the schematic, transient and loop-gain benches; the table of every row;
# on the first sign-off instance (the MC's) the extremes of every row, spec/extremes.tcl (GENERATED,
# committed): the MC conditions are built from them (::tst::spec::mc_conditions)
scan: netlist
	$(TCLSH) bench/sweep.tcl -dut $(DUT) -form long -benches tran,stb
	$(TCLSH) tests/check_spec.tcl -dut $(DUT) -form long -results $(RES)/$(DUT)_long.tcl -rows "swing dvod vocm eye_h eye_w trise tfall cm_settle idd dyncm cm_pm" -md build/reports/scan.md
	test "$(DUT)" != "$(firstword $(SIGNOFF_DUTS))" || $(TCLSH) bench/extremes.tcl -results $(RES)/$(DUT)_long.tcl
# the pair search (form search: every MOS corner but tt with every R/C corner at the four
# temperature-supply extremes) that chose the pairs of spec/spec.tcl (docs/rc_corners.md)
search: netlist
	$(TCLSH) bench/sweep.tcl -dut $(DUT) -form search -benches tran,stb
	$(TCLSH) tests/check_spec.tcl -dut $(DUT) -form search -results $(RES)/$(DUT)_search.tcl -rows "swing dvod vocm eye_h eye_w trise tfall cm_settle idd dyncm cm_pm" -md build/reports/search.md

# mismatch MC on the schematic, or on the tiler's R-C view with SOURCE=rcx (make tile first), at
# AT: one MC condition ("corner temp vdd" of ::tst::spec::mc_conditions), or a form (every MC
# condition of it); empty: the typ form's. One report per condition with mean/sigma/min/max/margin
# in sigma and histogram: build/reports/mc_<source>_<dut>_<corner>_<temp>_<vdd>.md
SOURCE ?= schematic
AT     ?=
mc: netlist
	$(TCLSH) bench/sweep.tcl -dut $(DUT) -mc $(RUNS) -seed $(SEED) -source $(SOURCE) $(if $(AT),$(if $(word 2,$(AT)),-at "$(AT)",-form $(AT)))
	$(TCLSH) bench/signoff_mc.tcl -results build/results/$(SOURCE)/$(DUT)_mc.tcl -dut $(DUT) -out build/reports/mc_$(SOURCE)_$(DUT)
	$(TCLSH) tests/check_spec.tcl -dut $(DUT) -source $(SOURCE) -form mc -results build/results/$(SOURCE)/$(DUT)_mc.tcl -rows mc_cm,mc_dcd,mc_swing

# The bandgap tst_bgr on its own (docs/bgr.md): VX over the long form against the hand figure, TC,
# line regulation, start-up at the TX benches' ramp and at 1 us, a RUNS-run mismatch MC, judged by
# tests/test_bgr.tcl; build/reports/bgr/tst_bgr_long.md (~80 s at 8 jobs, 30 runs)
bgr: netlist
	$(TCLSH) bench/bgr.tcl -dut $(DUT) -form long -runs $(RUNS) -seed $(SEED)
	$(TCLSH) tests/test_bgr.tcl -results build/reports/bgr/tst_bgr_long.tcl

# the swing's mismatch sigma with one matched group carrying mismatch at a time (docs/mismatch.md)
mc-groups: netlist
	$(TCLSH) bench/mc_groups.tcl -dut $(DUT) -runs 60 -seed $(SEED) $(if $(AT),-at "$(AT)")

# CACE run of the instance's datasheet (cace/gen.tcl) on the schematic, FORM short|ci|typ|long
FORM ?= short
cace: deps netlist
	$(TCLSH) bench/cace_run.tcl -dut $(DUT) -form $(FORM) -source schematic

# unit and gates: every test runs even when an earlier one fails; the failed ones are named and
# the target exits 1
STEP := rc=0; step() { "$$@" || { echo "FAILED: $$*"; rc=1; test -z "$${TST_FAILED:-}" || echo "  $$*" >>"$$TST_FAILED"; }; }
unit:
	@$(STEP); \
	step $(TCLSH) tests/unit/test_prbs7.tcl; \
	step $(TCLSH) tests/unit/test_wave.tcl; \
	step $(TCLSH) tests/unit/test_wave_map.tcl; \
	step $(TCLSH) tests/unit/test_tian.tcl; \
	step $(TCLSH) tests/unit/test_extcap.tcl; \
	step $(TCLSH) tests/unit/test_compiler.tcl; \
	exit $$rc

# The committed sizing and schematics must be what the compiler generates now.
check-sizing: deps
	$(TCLSH) tests/check_generated.tcl

# make test (CI). Every stage runs even when an earlier one fails (a failure does not hide
# the later ones); the time of each is printed. The checks judge failures against the one
# unmet list (spec/unmet.tcl; their verdicts on its entries go to $(UNMET)), and the list is
# printed at the end with "unmet: N". Exit 1 on any failure not on the list and on any listed
# entry that passes (or is built, run or caught) now.
# Two stage groups run side by side (the layout stages are one Magic or KLayout process at a
# time, so one core idled through them): the layout group (layout-ci, leafcheck, fill) and the
# schematic group (unit, gates, check-sizing, the schematic benches and their checks; its output
# follows the layout group's). The netlist stage runs before both: layout-ci netlists s4_l1 again
# as its first step, while the schematic group's first simulation starts after unit, gates and
# check-sizing (~170 s). In the R-C part the faults run beside the R-C stages, and the package
# bench (one ngspice run) beside the split-bench test and the CACE comparison.
# The host's speed varies from day to day and within a day (the PRBS7 deck of R-C s4_l1 at tt:
# 50-81 s CPU within ten minutes, 2026-12-18; 316 s against 100-113 s on 2026-12-17): the stage
# times printed are that run's. Clean-clone runs on 2 cores: docs/gates.md, 'Run record'.
UNMET := build/reports/unmet
test: deps
	@rm -rf $(UNMET) build/reports/schematic.rc build/reports/pkg.rc build/reports/faults.rc build/reports/failed.txt; mkdir -p $(UNMET) build/reports; export TST_UNMET_STATUS=$(CURDIR)/$(UNMET) TST_FAILED=$(CURDIR)/build/reports/failed.txt; rc=0; t00=$$(date +%s); \
	stage() { local n=$$1 t0=$$(date +%s); shift; "$$@" || { echo "stage $$n: FAILED"; echo "stage $$n" >>"$$TST_FAILED"; rc=1; }; echo "stage $$n: $$(( $$(date +%s)-t0 )) s"; }; \
	beside() { local g=$$1; wait $$2; cat build/reports/$$g.log; read c <build/reports/$$g.rc || c=none; \
	  test "$$c" = 0 || { echo "group $$g: FAILED"; rc=1; }; }; \
	stage netlist $(MAKE) -s netlist; \
	( rc=0; stage unit $(MAKE) -s unit; stage gates $(MAKE) -s gates; stage check-sizing $(MAKE) -s check-sizing; \
	  stage sim $(TCLSH) bench/sweep.tcl -dut $(DUT) -form short -benches $(SIM_CI); \
	  stage mc $(TCLSH) bench/sweep.tcl -dut $(DUT) -mc $(MC_CI) -seed $(SEED); \
	  stage check $(TCLSH) tests/check_spec.tcl -dut $(DUT) -form short -mcform typ -results "$(RES)/$(DUT)_short.tcl $(RES)/$(DUT)_mc.tcl" -md build/reports/spec_check.md; \
	  stage rshunt $(TCLSH) tests/test_rshunt.tcl -dut $(DUT) -alt 1e14 -reference build/sim/schematic/$(DUT)/tran/tt_27_1.8; \
	  stage "rshunt stb" $(TCLSH) tests/test_rshunt.tcl -dut $(DUT) -bench stb -alt 1e14 -reference build/sim/schematic/$(DUT)/stb/tt_27_1.8; \
	  stage "mc seed" $(TCLSH) tests/test_mc_seed.tcl -dut $(DUT) -seed $(SEED) -runs $(MC_CI) -reference $(RES)/$(DUT)_mc.tcl; \
	  stage "swing by hand, schematic" $(TCLSH) tests/test_swing_hand.tcl -dut $(DUT) -source schematic -results $(RES)/$(DUT)_short.tcl; \
	  stage bgr $(TCLSH) bench/bgr.tcl -dut $(DUT) -form ci -runs $(MC_CI) -seed $(SEED); \
	  stage "bgr check" $(TCLSH) tests/test_bgr.tcl -results build/reports/bgr/tst_bgr_ci.tcl; \
	  echo $$rc >build/reports/schematic.rc ) >build/reports/schematic.log 2>&1 & gs=$$!; \
	stage layout $(MAKE) -s layout-ci; \
	stage leafcheck $(MAKE) -s leafcheck; \
	stage fill $(MAKE) -s fill-check; \
	echo "layout group: $$(( $$(date +%s)-t00 )) s; the schematic group's output:"; beside schematic $$gs; \
	echo "layout and schematic groups: $$(( $$(date +%s)-t00 )) s"; \
	( rc=0; stage faults $(TCLSH) tests/faults/faults.tcl $(FAULTS_CI); echo $$rc >build/reports/faults.rc ) >build/reports/faults.log 2>&1 & gf=$$!; \
	stage "rcx s4_l1" $(TCLSH) bench/signoff.tcl -form ci -duts tst_tx_s4_l1 -benches $(RCX_CI_L1) -mc $(MC_CI) -seed $(SEED) -rebuild never; \
	stage "swing by hand, rcx" $(TCLSH) tests/test_swing_hand.tcl -dut tst_tx_s4_l1 -source rcx -results build/results/rcx/tst_tx_s4_l1_signoff_ci_cace.tcl; \
	( rc=0; stage "pkg s4_l1" $(TCLSH) tests/test_pkg.tcl -selftest 1 -dut tst_tx_s4_l1 -source rcx -form typ -run 1; \
	  echo $$rc >build/reports/pkg.rc ) >build/reports/pkg.log 2>&1 & gp=$$!; \
	stage "bench split s4_l1" $(TCLSH) tests/test_bench_split.tcl -dut tst_tx_s4_l1 -form $(SPLIT_CI) -dutnet build/cace/tst_tx_s4_l1/netlist/rcx/tst_tx_s4_l1.spice; \
	stage "cace vs ngspice" $(TCLSH) tests/test_cace_vs_ngspice.tcl -dut tst_tx_s4_l1 -source rcx -results build/results/rcx/tst_tx_s4_l1_signoff_ci_cace.tcl \
	  -plain build/bench_split/rcx/tst_tx_s4_l1/tt_27_1.8/tran; \
	echo "the package bench's output (beside the split test):"; beside pkg $$gp; \
	echo "the faults' output (beside the R-C stages):"; beside faults $$gf; \
	stage conditions $(TCLSH) tests/test_conditions.tcl; \
	$(TCLSH) spec/unmet.tcl -report $(UNMET) || { rc=1; echo "stage unmet list" >>"$$TST_FAILED"; }; \
	test ! -s "$$TST_FAILED" || { echo "what failed (stages, and the steps inside them that failed):"; cat "$$TST_FAILED"; }; \
	echo "make test: $$(( $$(date +%s)-t00 )) s, exit $$rc"; exit $$rc

# The gates cannot pass what did not happen: the checker on planted results (every limit
# just past on each side, never-settled/NaN/missing/failed runs, per-lane and per-instance
# rows, the unmet list's XFAIL/XPASS), the sign-off driver's and CACE runner's exit codes, and
# the swing-by-hand judge (tests/test_swing_hand.tcl) on planted values each side of its limits,
# the MC seed-repeat judge and the CACE-vs-ngspice tolerance on planted figures,
# the tool-output parsers on the real outputs of tests/fixtures/ (test_parsers) and the LVS gate
# on real netgen runs of a leaf cell (test_lvs_gate: open, short, pins, w +-2 %, w and l a grid
# step each side of the kit's tolerance, garbled or missing netlists and json, ~2 s),
# the environment (tests/test_env.tcl: one ngspice thread per run through ::tst::ng::command, one
# folder per parallel deck, .gitignore, make deps naming a missing tool or a klayout without
# Ruby/Python, the exact tool set, requirements.txt pinned), the CI entry .ci/run on stubs
# (tests/test_ci_run.tcl), the rshunt judge on planted results (tests/test_rshunt.tcl -selftest 1),
# the model sections against the kit and on planted copies (tests/test_models.tcl: include lines,
# res_high_po and cap_mim ratios, MOS currents exact; 3-4 s + 9-16 s) and the condition check on
# planted trees (tests/test_conditions.tcl -selftest 1; the check itself runs at the end of make test),
# the long form's extremes (tests/test_extremes.tcl: spec/extremes.tcl read as generated, every MC
# condition one of the short form; -selftest 1: bench/extremes.tcl on planted results).
gates:
	@$(STEP); \
	step $(TCLSH) tests/test_checker.tcl; \
	step $(TCLSH) tests/test_signoff_exit.tcl; \
	step $(TCLSH) tests/test_swing_hand.tcl -selftest 1; \
	step $(TCLSH) tests/test_mc_seed.tcl -selftest 1; \
	step $(TCLSH) tests/test_cace_vs_ngspice.tcl -selftest 1; \
	step $(TCLSH) tests/test_parsers.tcl; \
	step $(TCLSH) tests/test_lvs_gate.tcl; \
	step $(TCLSH) tests/test_env.tcl; \
	step $(TCLSH) tests/test_ci_run.tcl; \
	step $(TCLSH) tests/test_rshunt.tcl -selftest 1; \
	step $(TCLSH) tests/test_bench_split.tcl -selftest 1; \
	step $(TCLSH) tests/test_stb_flat.tcl; \
	step $(TCLSH) tests/test_models.tcl; \
	step $(TCLSH) tests/test_models.tcl -selftest 1; \
	step $(TCLSH) tests/test_conditions.tcl -selftest 1; \
	step $(TCLSH) tests/test_extremes.tcl; \
	step $(TCLSH) tests/test_extremes.tcl -selftest 1; \
	step $(TCLSH) tests/test_bgr.tcl -selftest 1; \
	exit $$rc

# rshunt 1e12 (the benches') against 1e14: the schematic tran bench of tst_tx_s4_l1 at tt 27 C
# 1.8 V, short form, every figure judged by bench/signoff_validate.tcl (docs/rshunt.md). make test
# runs it with its sim stage's run as the 1e12 run (-reference; one extra run, ~105 s).
rshunt-test: netlist
	$(TCLSH) tests/test_rshunt.tcl -dut tst_tx_s4_l1 -alt 1e14

# rshunt 1e12 against 1e14 on the R-C view of tst_tx_s4_l1 at tt 27 C 1.8 V, tran and stb
# (docs/rshunt.md; ~180 s + ~110 s CPU, not in make test: unmet ci-rshunt-rcx)
rshunt-rcx: views
	$(TCLSH) tests/test_rshunt.tcl -dut $(DUT) -bench tran -source rcx -alt 1e14
	$(TCLSH) tests/test_rshunt.tcl -dut $(DUT) -bench stb -source rcx -alt 1e14

# The four-lane array's R-C run at the ci form (tt, sf_lh -40 C 1.71 V, ss_lh -40 C 1.89 V): the transient bench
# through CACE and the loop-gain bench (not in make test: unmet ci-rcx-s4l4-rest);
# the short form's other corners run in make signoff-short / signoff.
signoff-ci-l4: deps
	$(TCLSH) bench/signoff.tcl -form ci -duts tst_tx_s4_l4 -benches tran,stb -mc 0 -rebuild $(REBUILD)
# s4_l1's R-C run at the ci form with the loop gain at every condition and the MC_CI-run MC at the
# ci form's MC condition (make test runs the transient at the three conditions, the loop gain at tt
# and the MC: unmet ci-rcx-s4l1-rest)
signoff-ci-l1: deps
	$(TCLSH) bench/signoff.tcl -form ci -duts tst_tx_s4_l1 -benches tran,stb -mc $(MC_CI) -seed $(SEED) -rebuild $(REBUILD)

# The split transient bench (start-up bench + PRBS7 bench from its state) against the single bench
# on the R-C views of both sign-off instances at the ci form's conditions, every figure, every lane,
# with the CPU of each (tests/test_bench_split.tcl; make test runs s4_l1 at tt: unmet
# ci-split-corners). Needs the views (make tile SLICES=4 LANES=1 / LANES=4).
.PHONY: bench-split
bench-split: deps
	$(TCLSH) tests/test_bench_split.tcl -dut tst_tx_s4_l1 -form ci
	$(TCLSH) tests/test_bench_split.tcl -dut tst_tx_s4_l4 -form ci

# The supply-network bench (issue 47; docs/pkg.md): the transient bench with the package model of
# spec/spec.tcl (::tst::spec::package, R + L in each rail) around the R-C views of both sign-off
# instances at the ci form's conditions, JOBS runs at a time, run folders build/pkg/rcx/<dut>/:
# every transient row judged per lane (tests/check_spec.tcl, the package bench's unmet entries),
# the die supply's bounce printed (tests/test_pkg.tcl). make test runs s4_l1 at tt (stage pkg s4_l1).
.PHONY: pkg
pkg: deps
	@rc=0; for d in $(SIGNOFF_DUTS); do $(TCLSH) tests/test_pkg.tcl -dut $$d -source rcx -form ci -run 1 || rc=1; done; exit $$rc

# Leaf-cell layouts: mag/<cell>.mag (committed) from layout/cells/<cell>.tcl, Magic batch.
layout:
	$(TCLSH) layout/leafcheck.tcl -drawonly 1

# Per leaf cell: redraw, Magic + KLayout DRC, netgen LVS, PNG; one line per cell (build/leaf/).
leafcheck:
	$(TCLSH) layout/leafcheck.tcl
	@test -z "$$(git status --porcelain -- mag/ 2>/dev/null)" || { echo "leafcheck: mag/ differs from what layout/cells/*.tcl draw (commit the regenerated cells)"; git status --short -- mag/; exit 1; }

# Tiler (issue 4): lane + top cell of $(DUT) from the leaf cells (build/tile/$(DUT)/) and its
# views in build/views/$(DUT)/ (GDS, LVS + R-C netlists, LEF, rails.txt); compile time printed.
TILER := $(TCLSH) compiler/tiler/build.tcl $(SLICES) $(LANES)
tile:
	$(TILER) -steps tile
# views of this instance (make tile), then the library of all built instances in build/views/lib/
views: tile
	$(TCLSH) compiler/tiler/viewlib.tcl
# every view file < 50 KB (gds/ excluded); iverilog test of every built instance's Verilog model
views-test:
	$(TCLSH) tests/test_views.tcl
verilog-test:
	$(TCLSH) tests/verilog/tb_gen.tcl
# long form: N {2 3 4 8 16} x L {1 2 4}: tile, views, DRC, LVS, structure (4 jobs), then the
# view library, views-test, verilog-test; one line of times per instance
sweep:
	$(TCLSH) compiler/tiler/sweep.tcl
# Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid) on the tiled cell: both 0.
drc: tile
	$(TILER) -steps drc
# netgen LVS of the extracted tiled cell (LVS view and R-C view) against the xschem LVS netlist of
# the same instance, and the port order of every view (schematic, LVS and R-C netlists, Verilog,
# LEF pin set) against ::tst::ports::top.
lvs: netlist tile
	$(TILER) -steps lvs
# Structure check on the written layout of $(DUT) (make tile first) (guard ring closed with contacts on 4 sides around each
# lane's slice row, both edge dummies, N slices, L lanes): compiler/tiler/structure.tcl FILE CELL
structure:
	$(TCLSH) compiler/tiler/structure.tcl build/tile/$(DUT)/$(DUT).mag $(DUT)
	$(TCLSH) compiler/tiler/structure.tcl build/views/$(DUT)/gds/$(DUT).gds $(DUT)
# The check fails on a copy (.mag and its GDS) without the left or the right edge dummy, with one
# slice too many or too few, with one ring side cut, without contacts on one ring side and with a
# ring gap of the kit's minimum tap spacing, each for its reason; passes on the original.
structure-test:
	$(TCLSH) tests/test_structure.tcl $(SLICES) $(LANES)
# The other layout gates just past their limits (issue 15): 50 KB view limit (51,200 bytes fail,
# 51,199 pass), EM margin (target x (1 -/+ 1e-3)), DRC of a copy of the tiled tst_tx_s4_l1 with
# one metal1 spacing a grid step under m1.2 (both decks, by rule name; make tile first), each deck
# failing alone and its report missing, cut short or garbled (replayed tool outputs), and fill
# density a grid step past the kit window on each side, the density deck, the DRC of the filled
# layout and missing or garbled reports (bench/signoff_fill.tcl on planted layouts).
layout-gates-test:
	$(TCLSH) tests/test_layout_gates.tcl

# CI layout stage: the four instances issue 4 names (tile + views + DRC + LVS + structure), the
# structure check's negative tests (s4_l1; on s4_l4 one lane planted while the others pass, lane
# rows +-1, garbled .mag/.gds), the other layout gates' just-past-limit cases
# (layout-gates-test), the tiler's LVS step on damaged copies of both sign-off instances
# (test_lvs_gate -tiler: the lone device's W and L at 1.5x and 0.5x the kit's tolerance, ports
# exchanged in the top .subckt line of each view, LEF pins, unreadable views; ~15 s), the lane and
# macro area read by Magic and by KLayout from each CI instance's GDS view and from planted GDS
# files (test_area, ~50 s), every net's capacitance of both sign-off instances' R-C views against
# Magic's C-only extraction of the same flattened cell and the view step's negative-capacitor gate
# on planted copies (test_rcx_cap, ~11 s), the view library, view sizes with every CI instance present, the view and rail-report gates on
# planted copies (test_view_gates) and the Verilog models.
CI_INSTANCES := 4_1 4_4 2_1 16_1
# Every step runs even when an earlier one fails (a failure does not hide the later ones); the
# failed steps are named and the target exits 1.
layout-ci:
	@t0=$$(date +%s); $(STEP); \
	for nl in $(CI_INSTANCES); do n=$${nl%_*}; l=$${nl#*_}; \
	  step $(MAKE) -s netlist SLICES=$$n LANES=$$l; \
	  step $(TCLSH) compiler/tiler/build.tcl $$n $$l; \
	  step $(TCLSH) compiler/tiler/structure.tcl build/tile/tst_tx_s$${n}_l$$l/tst_tx_s$${n}_l$$l.mag tst_tx_s$${n}_l$$l; \
	done; echo "stage layout: $$(( $$(date +%s)-t0 )) s"; \
	step $(TCLSH) tests/test_structure.tcl 4 1; \
	step $(TCLSH) tests/test_structure.tcl 4 4 -cases lane; \
	step $(TCLSH) tests/test_layout_gates.tcl; \
	step $(TCLSH) tests/test_lvs_gate.tcl -tiler "tst_tx_s4_l1 tst_tx_s4_l4"; \
	step $(TCLSH) tests/test_rcx_cap.tcl tst_tx_s4_l1 tst_tx_s4_l4; \
	step $(TCLSH) tests/test_area.tcl $(foreach i,$(CI_INSTANCES),tst_tx_s$(subst _,_l,$(i))); \
	step $(TCLSH) compiler/tiler/viewlib.tcl; \
	step $(TCLSH) tests/test_views.tcl -expect "$(CI_INSTANCES)"; \
	step $(TCLSH) tests/test_view_gates.tcl; \
	step $(TCLSH) tests/verilog/tb_gen.tcl; \
	exit $$rc

clean:
	rm -rf build/sim build/results build/net build/char

# Planted faults (issue 6, issue 12): each fault in a copy under build/faults/, the check that
# must catch it, one line per fault (CAUGHT/MISSED/XMISS/PENDING); exit 1 on any MISSED and on
# a fault the unmet list names as missed that is caught. The schematic faults and the
# extracted-layout faults run the tran bench (tt 27 C 1.8 V) in parallel (FAULT_JOBS at a time);
# 7d/7g and 1l need `make tile` first. The brief's fault 1 (ONE tile's PMOS at half width) runs
# as 1s (schematic), 1c (schematic, one of the tile's two sources) and 1l (layout: a variant leaf
# cell in one tile, re-tiled, whole R-C view); 1a/1la put it in all four tiles (extras).
# make test runs FAULTS_CI: every LVS, DRC and structure fault, 1s 1c 1l 2s 3s and 3l (fault 3 as
# the brief writes it, a shrunk Cbottom, is MISSED: on the unmet list as fault3-shrunk).
# Measured 2026-12-17, 2 jobs: FAULTS_CI 337 s wall on the 8-core machine, 291-298 s in CI on 2 cores.
FAULTS_RCX ?= long
FAULT_JOBS ?= 3
FAULTS_CI  ?= -only "4 5 6 2l 1s 1c 1l 2s 3s 3l 7d 7g" -jobs 2
.PHONY: faults
faults: netlist
	$(TCLSH) tests/faults/faults.tcl -rcxform $(FAULTS_RCX) -jobs $(FAULT_JOBS)

# Post-layout sign-off (issue 5; bench/signoff.tcl): benches on the R-C extracted views of the
# sign-off instances, fixed-seed mismatch MC on the first at every MC condition of the form
# (::tst::spec::mc_conditions: tt, the long form's least and greatest swing and worst VOCM),
# per-lane spec check (the MC rows at each MC condition), one MC report per condition
# (mean/sigma/min/max/margin in sigma, histogram), datasheets; wall time of every stage.
# Parallel ngspice runs: $$JOBS (default nproc). REBUILD=auto rebuilds a missing/stale view.
# REUSE=1 keeps the results of an earlier run of the form that are newer than the views.
SIGNOFF_DUTS ?= tst_tx_s4_l1 tst_tx_s4_l4
REBUILD      ?= auto
REUSE        ?= 0
.PHONY: signoff signoff-short fill-check datasheet cace-rcx-test
signoff: deps
	$(TCLSH) bench/signoff.tcl -form long -duts "$(SIGNOFF_DUTS)" -mc $(RUNS) -seed $(SEED) -rebuild $(REBUILD) -reuse $(REUSE)
signoff-short: deps
	$(TCLSH) bench/signoff.tcl -form short -duts "$(SIGNOFF_DUTS)" -mc $(MC_CI) -seed $(SEED) -rebuild $(REBUILD) -reuse $(REUSE)
# CACE and plain ngspice on the same R-C view agree on every transient row (tests/test_cace_vs_ngspice.tcl)
cace-rcx-test: deps
	$(TCLSH) tests/test_cace_vs_ngspice.tcl -dut tst_tx_s4_l1 -source rcx
# datasheets docs/datasheets/<dut>.md from whatever sign-off results exist (missing = "not measured")
datasheet: deps
	@for d in $(SIGNOFF_DUTS); do $(TCLSH) bench/datasheet.tcl -dut $$d -source rcx || exit 1; done
# KLayout fill of the sign-off instances under build/fill/, kit density deck + window limits + DRC
fill-check:
	$(TCLSH) bench/signoff_fill.tcl $(SIGNOFF_DUTS)
