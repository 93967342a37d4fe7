# xschem testbench templates (CACE-style CACE\{name\} placeholders) for the
# transmitter. The same template is run by CACE and, after placeholder
# substitution by bench/run.tcl, by plain ngspice.
source [file join [file dirname [info script]] prbs7.tcl]
source [file join [file dirname [info script]] .. .. compiler lib ports.tcl]
if {[info commands ::tst::spec::row] eq ""} { source [file join [file dirname [info script]] .. .. spec spec.tcl] }
namespace eval ::tst::bench {
    # Bench load and stimulus constants; reasons in docs/milestone1.md.
    variable ui 1e-9
    variable tr_data 50e-12
    # the data pattern's edge k (between bits k-1 and k) sits at tdata + k UI
    variable tdata $ui
    variable cpad 0.5e-12
    variable fclk 10e6
    # power-up: the supply ramps 0 -> VDD in tramp from t = 0, so the transient starts from the
    # unpowered circuit (the operating point at t = 0 has every node at 0 V and every capacitor
    # uncharged). Starting from an operating point with VDD already on left the floating SC-CMFB
    # nodes wherever rshunt put them, and the CM settling time moved with it (424 ns at rshunt
    # 1e12, 315 ns at 1e14, docs/rshunt.md); from power-up it is 355.6 / 355.5 ns. 10 ns is a
    # tenth of a CMFB clock period and 1 % of the settling limit.
    variable tramp 10e-9
    # start-up window: the CM-settling limit (spec row cm_settle, 1.0 us) plus two CMFB clock
    # periods = 1.2 us, so a settling time up to 1.2 us is still resolved (then judged FAIL)
    variable tsettle [expr {[dict get [::tst::spec::row cm_settle] max] + 2.0/$fclk}]
    # data during the start-up window: a square wave of startup_half UI high, startup_half UI low.
    # DC-balanced, and 2 whole periods in each CMFB clock period (one in each of its 50 ns phases),
    # so the 1-clock CM average the settling row reads holds neither the pattern's wander nor the
    # clock ripple and the row measures the loop: under PRBS7 that average wanders by +-5 mV
    # (R-C s4_l4, sf -40 C 1.89 V, 960-973 mV from 0.5 us on), the level of the row's +-10 mV
    # band. Its time steps are set by its edges: 25 UI halves (4 edges per clock period) cost the
    # start-up bench 14,452 transient iterations against 34,231 with 10 UI halves (schematic
    # s4_l1, tt 27 C 1.8 V, tmax_startup 1 ns / 200 ps; the same CM settling within 1 ns and the
    # same PRBS7 figures; docs/bench_split.md), and 4.8x fewer than PRBS7 did.
    variable startup_half 25
    # PRBS7 warm-up between the start-up window and the measured window: two CMFB clock periods;
    # after the square wave every figure was within its agreement tolerance from 20 ns (schematic),
    # 50 ns (R-C s4_l1) and 100 ns (R-C s4_l4) on (docs/bench_split.md)
    variable twarm [expr {2.0/$fclk}]
    # the measured PRBS7 window, every form alike (the forms differ in their conditions only,
    # ::tst::bench::nbits): three whole PRBS7 periods, 381 UI. They hold three whole CMFB clock
    # periods, and every bit of the pattern falls once in each half of the CMFB clock (a period
    # later the pattern sits 27 ns later in the 100 ns clock: 0, 27, 54 ns). A 127-bit window read
    # the dynamic CM 10 mV lower than 254 bits (R-C, sf -40 C 1.89 V, 143.1 against 153.0 mV). On
    # the schematic of s4_l1 (sf -40 C 1.89 V, one continuous run from the square start-up, windows
    # every 10 ns over 1.4-2.4 us) the window mean CM spread over 2.49 mV (254 UI), 2.21 mV (300 UI,
    # three clock periods alone), 1.69 mV (381 UI), 0.89 mV (508 UI) and its peak-to-peak over 7.73,
    # 7.98, 5.62 and 2.83 mV (docs/bench_split.md, 'The window')
    variable nbits_window 381
    variable zline 50
    variable tdline 0.25e-9
    variable rrx 100
}

# PRBS7 bits of the measured window of a form (every form: nbits_window)
proc ::tst::bench::nbits {form} {
    variable nbits_window
    if {$form ni [::tst::spec::forms]} { error "unknown form '$form' ([join [::tst::spec::forms] { | }])" }
    return $nbits_window
}

# the DUT line's port order: the top cell's (compiler/lib/ports.tcl)
proc ::tst::bench::dut_ports {l} { ::tst::ports::top $l }

# Net each DUT port connects to in the bench of kind (VSS is ground; in the package benches,
# ::tst::bench::pkg_kinds, VDD and VSS are the die's rails behind the package model).
proc ::tst::bench::port_net {p {kind ""}} {
    if {$kind in [pkg_kinds] && $p in {VDD VSS}} { return [pkg_die $p] }
    if {$p eq "VSS"} { return 0 }
    return [string tolower $p]
}

# Data bits lane i's D pin carries (PRBS7 from bit 31*i of the sequence), and the index of
# the bit on the pin at time t (bench/lib/analyse.tcl compares TXP-TXN with it).
proc ::tst::bench::lane_bits {i n} { ::tst::prbs::bits $n 0x7F [expr {31*$i}] }
proc ::tst::bench::data_bit {t} { variable ui; variable tdata; expr {int(floor(($t - $tdata)/$ui))} }
# Start of the measured PRBS7 window (a whole UI): the start-up window, then the warm-up.
proc ::tst::bench::twindow {} { variable tsettle; variable twarm; variable ui; expr {ceil(($tsettle + $twarm)/$ui)*$ui} }
# Bits on lane i's D pin, n in all: the start-up square wave for the bits that begin before
# tsettle, then lane_bits (so the bits of the measured window are lane_bits' own).
proc ::tst::bench::stimulus_bits {i n} {
    variable ui; variable tdata; variable tsettle; variable startup_half; variable fclk
    # whole square-wave periods in a CMFB clock period (the reason for startup_half above)
    set per [expr {round(1.0/$fclk/$ui)}]
    if {$per % (2*$startup_half)} { error "start-up square wave ($startup_half UI) not a divisor of the CMFB period ($per UI)" }
    set k0 [expr {int(ceil(($tsettle - $tdata)/$ui))}]
    set b [lane_bits $i $n]
    for {set k 0} {$k < min($k0, $n)} {incr k} { lset b $k [expr {($k / $startup_half) % 2}] }
    return $b
}

# Stimulus common to all benches: supply, CMFB clock, PRBS7 per lane (lane i
# starts 31*i bits into the sequence, so neighbours carry different phases).
proc ::tst::bench::stimulus {l nbits {static ""}} {
    variable ui; variable tr_data; variable fclk; variable tdata; variable tramp
    set L [list]
    lappend L [format "Vdd vdd 0 PWL(0 0 %g CACE\\{vdd\\})" $tramp]
    set per [expr {1.0/$fclk}]
    lappend L [format "Vck ckcm 0 PULSE(0 CACE\\{vdd\\} 0 200p 200p %g %g)" [expr {$per/2 - 200e-12}] $per]
    # the start-up square wave, then PRBS7 through the warm-up and the measured window
    set ntot [expr {int(ceil([twindow]/$ui)) + $nbits + 4}]
    for {set i 0} {$i < $l} {incr i} {
        if {$static ne ""} {
            lappend L "Vd$i d$i 0 [expr {$static ? "CACE\\{vdd\\}" : 0}]"
            continue
        }
        set pwl [::tst::prbs::pwl [stimulus_bits $i $ntot] $ui $tr_data 0 1.8 $tdata]
        # scale the 1.8 V PWL to the bench supply
        lappend L "Vd$i d${i}x 0 $pwl"
        lappend L "Ed$i d$i 0 d${i}x 0 'CACE\\{vdd\\}/1.8'"
    }
    return $L
}

proc ::tst::bench::header {dut} {
    return [list \
        [::tst::ng::libline "CACE\\{corner\\}" "CACE\\{root\\}/[::tst::ng::modelrel]"] \
        ".include CACE\\{DUT_path\\}" \
        ".temp CACE\\{temperature\\}" \
        ".option [join $::tst::bench::options]" ]
}

# Pad/ESD capacitance at each output (the load model; the 50 ohm termination is on die).
proc ::tst::bench::pads {l} {
    variable cpad
    set L [list]
    for {set i 0} {$i < $l} {incr i} {
        lappend L "Cpp$i txp$i 0 $cpad" "Cpn$i txn$i 0 $cpad"
    }
    return $L
}

# Simulator settings of the transient benches (not stimulus or load): output step tstep,
# largest internal step tmax ("" = ngspice default min(tstep, tstop/50) = tstep). Measured
# against tmax = tstep (README, "Post-layout sign-off"; tolerances of bench/signoff_validate.tcl):
# 50 ps keeps every figure within tolerance on the R-C view (1.44x less CPU); 100 ps does on the
# schematic (1.75x) but not on the R-C view (edges +6 ps, eye +6.7 mV).
namespace eval ::tst::bench {
    variable tstep 20e-12
    variable tmax 50e-12
    # largest internal step of the start-up bench (the square wave, ::tst::bench::startup_half):
    # between the square wave's edges tmax sets the step; 1 ns gave the same CM settling (within
    # 0.2 ns) and the same PRBS7 figures after the warm-up as 200 ps and 50 ps on the schematic and
    # the R-C view of s4_l1 (docs/bench_split.md)
    variable tmax_startup 1e-9
    # .option card of every bench deck. rshunt: the SC-CMFB nodes (VB, the C3/C4 plates T3/B3/
    # T4/B4) connect only to MIM plates, gates and switch source/drains, so at DC they float and
    # the operating point is singular: on the R-C view gmin and source stepping failed ("Transient
    # op failed, timestep too small"); on the s4_l4 schematic at tt they failed and the transient op
    # ran > 20 min where the op with rshunt takes 8 s. 1e12 ohm to ground at every node (1.8 pA at
    # 1.8 V) defines them; over a 50 ns hold phase on 0.2 pF that moves a node by < 1 uV.
    # The rshunt value lives here only (::tst::bench::rshunt reads and overrides it; bench/run.tcl
    # -rshunt). With the transient starting at full supply, rshunt set the t=0 state of the
    # floating nodes and the CM settling time moved with it (424 -> 315 ns at 1e14); from power-up
    # (tramp) every figure holds at 1e14 (docs/rshunt.md, make rshunt-test, make test).
    variable options {klu method=gear rshunt=1e12}
}
# The rshunt value of the bench decks; with a value, set it (an experiment: bench/run.tcl -rshunt).
proc ::tst::bench::rshunt {{value ""}} {
    variable options
    set i [lsearch -glob $options rshunt=*]
    if {$value ne ""} {
        if {![string is double -strict $value] || $value <= 0} { error "rshunt must be a resistance > 0, got '$value'" }
        lset options $i rshunt=$value
    }
    return [string range [lindex $options $i] [string length rshunt=] end]
}
proc ::tst::bench::tran_line {tstop {tmax_ ""}} {
    variable tstep; variable tmax
    if {$tmax_ eq ""} { set tmax_ $tmax }
    if {$tmax_ eq ""} { return [format "tran %g %.12g" $tstep $tstop] }
    return [format "tran %g %.12g 0 %g" $tstep $tstop $tmax_]
}

# Transient bench: power-up (VDD ramped from 0 at t=0, ::tst::bench::tramp) with the start-up
# square wave, CM settling (to tsettle), PRBS7 warm-up (twarm), then the measured PRBS7 window.
proc ::tst::bench::tran_control {l nbits} {
    variable ui
    set tw [twindow]
    set tstop [expr {$tw + ($nbits+2)*$ui}]
    set vecs [list]
    for {set i 0} {$i < $l} {incr i} { lappend vecs v(txp$i) v(txn$i) }
    # only the analysed vectors are kept (ngspice keeps every node by default: the unreduced
    # R-C view of s4_l1 reached 8.9 GB at 1.29 us and was killed)
    set L [list [format ".save %s i(vdd)" [join $vecs]] ".control" "set wr_singlescale" "set wr_vecnames" \
        [tran_line $tstop] \
        [format "meas tran idd avg i(vdd) from=%g to=%g" $tw $tstop] \
        "let iddp = -idd" \
        "echo \$&iddp > [run_base].idd" \
        "rusage all" "wrdata [run_base].wave [join $vecs]" \
        [analyse_line single $l $nbits] \
        ".endc"]
    return $L
}

# Base name of a run's output files (CACE fills in the run folder and index).
proc ::tst::bench::run_base {} { return "CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}" }

# Control-block line that analyses the run's waveform when the simulation ends
# (bench/analyse.tcl writes <base>.data, the columns CACE reads, and <base>.res.tcl).
# The PRBS7 decks name the state file they started from (the analysis checks its instant).
proc ::tst::bench::analyse_line {bench l nbits} {
    set st [expr {$bench in {tran farend pkg} ? " CACE\\{state\\}" : ""}]
    return "shell tclsh CACE\\{root\\}/bench/analyse.tcl $bench [run_base] $l $nbits CACE\\{vdd\\}$st"
}

# --- the split transient benches (issue 'Post-layout benches at a quarter of today's cost') --------
# Start-up bench (startup): the single bench's power-up and start-up window (VDD ramped from 0,
# CMFB clock, the square wave on every lane) to tsettle, at the coarser step tmax_startup; judges
# CM settling and nothing else, and writes the circuit's state (`wrnodev`: every node's voltage as
# .ic lines) at trestore. PRBS7 benches (tran, farend): from that state (.ic lines, no `uic`:
# ngspice's transient operating point holds every written node and solves the device-internal
# ones), VDD a DC source, the CMFB clock and each lane's data the single bench's sources from
# trestore on; the warm-up (twarm) and the measured window are the single bench's, on the same
# bits and CMFB phase. Measured on restore: docs/bench_split.md.

# The state instant: the middle of the last run of equal data bits before tsettle (the square
# wave's last half period; no data edge within 4 UI on either side), in the CMFB clock's low
# phase, away from its edges. Restoring on an edge loses the capacitor currents of that edge.
proc ::tst::bench::trestore {} {
    variable ui; variable tdata; variable tsettle; variable fclk; variable tr_data
    set k0 [expr {int(ceil(($tsettle - $tdata)/$ui))}]
    set b [stimulus_bits 0 $k0]
    set k [expr {$k0 - 1}]
    while {$k > 0 && [lindex $b $k] == [lindex $b [expr {$k - 1}]]} { incr k -1 }
    set tr [expr {$tdata + (floor(($k + $k0) / 2.0) + 0.5) * $ui}]
    if {($k0 - $k) * $ui < 4 * $ui} { error "trestore: the last constant run before tsettle is [expr {$k0 - $k}] UI (< 4 UI)" }
    if {abs(($tr - $tdata)/$ui - floor(($tr - $tdata)/$ui) - 0.5) > 1e-6} { error "trestore $tr is not mid-bit" }
    set per [expr {1.0/$fclk}]
    set ph [expr {$tr - $per * floor($tr/$per)}]
    if {$ph < $per/2 + 1e-9 || $ph > $per - 1e-9} { error "trestore $tr: CMFB clock phase [expr {$ph*1e9}] ns is not inside its low phase" }
    return $tr
}

# Value of a PWL point list {t v ..} at time t (linear; the last value after the end).
proc ::tst::bench::pwl_at {pts t} {
    set tp ""; set vp ""
    foreach {a v} $pts {
        if {$a >= $t} {
            if {$tp eq "" || $a == $tp} { return $v }
            return [expr {$vp + ($v - $vp) * ($t - $tp) / ($a - $tp)}]
        }
        set tp $a; set vp $v
    }
    return $vp
}

# Stimulus of the PRBS7 benches: the single bench's sources seen from trestore (t' = t - trestore).
proc ::tst::bench::stimulus_restored {l nbits} {
    variable ui; variable tr_data; variable fclk; variable tdata
    set t0 [trestore]
    set per [expr {1.0/$fclk}]
    set L [list "Vdd vdd 0 CACE\\{vdd\\}"]
    # the clock is low at trestore (::tst::bench::trestore); its next rising edge per - phase later
    set ph [expr {$t0 - $per * floor($t0/$per)}]
    lappend L [format "Vck ckcm 0 PULSE(0 CACE\\{vdd\\} %.12g 200p 200p %g %g)" [expr {$per - $ph}] [expr {$per/2 - 200e-12}] $per]
    set ntot [expr {int(ceil([twindow]/$ui)) + $nbits + 4}]
    for {set i 0} {$i < $l} {incr i} {
        set pwl [::tst::prbs::pwl [stimulus_bits $i $ntot] $ui $tr_data 0 1.8 $tdata]
        regexp {PWL\(([^)]*)\)} $pwl -> pts
        set out [list 0 [pwl_at $pts $t0]]
        foreach {a v} $pts { if {$a > $t0} { lappend out [expr {$a - $t0}] $v } }
        lappend L "Vd$i d${i}x 0 PWL([join [lmap x $out {format %.12g $x}] { }])"
        lappend L "Ed$i d$i 0 d${i}x 0 'CACE\\{vdd\\}/1.8'"
    }
    # the start-up bench's breakpoint node (its state holds v(vtr))
    lappend L "Vtr vtr 0 0"
    return $L
}

# The placeholders of a state file's path: {statedir DIR statename NAME}; NAME must be lower case
# (startup_control; CACE's condition placeholders in it stand for lower-case corners and numbers)
proc ::tst::bench::statename {state} {
    set n [file tail $state]
    set bare [regsub -all {CACE\\\{[a-z_]+\\\}} $n ""]
    if {[string tolower $bare] ne $bare} { error "state file name '$n' is not lower case (the simulator's wrnodev command lower-cases it)" }
    list statedir [file dirname $state] statename $n
}

# Control block of the start-up bench: to tsettle at tmax_startup; the state written at trestore
# (a PWL corner there puts a time point on it; the run stops on it, writes, resumes). The state
# file is CACE{statedir}/CACE{statename}, written after a `cd` into its folder: ngspice lower-cases
# every control line but a few (`cd`, `wrdata`, `shell`, `echo`, `.include` among them; not
# `wrnodev`), so an absolute path with a capital letter in it (a clone under /home/Name/) named a
# folder that does not exist; the file's own name (::tst::bench::statename) is lower case.
proc ::tst::bench::startup_control {kind l} {
    variable tsettle; variable tmax_startup
    set t0 [trestore]
    set vecs [list]
    for {set i 0} {$i < $l} {incr i} { lappend vecs v(txp$i) v(txn$i) }
    return [list [format "Vtr vtr 0 PWL(0 0 %.12g 0 %.12g 1)" $t0 $tsettle] \
        ".save [join $vecs]" ".control" "set wr_singlescale" "set wr_vecnames" \
        [format "stop when time > %.12g" [expr {$t0 - 1e-15}]] \
        [tran_line $tsettle $tmax_startup] \
        "cd CACE\\{statedir\\}" "wrnodev CACE\\{statename\\}" "delete all" "resume" \
        "rusage all" "wrdata [run_base].wave [join $vecs]" \
        [analyse_line $kind $l 0] ".endc"]
}

# Control block of a PRBS7 bench from the start-up state: warm-up and window as the single bench.
proc ::tst::bench::prbs_control {kind l nbits} {
    variable ui
    set t0 [trestore]
    set tw [twindow]
    set tstop [expr {$tw + ($nbits+2)*$ui}]
    set vecs [list]
    for {set i 0} {$i < $l} {incr i} { lappend vecs v(txp$i) v(txn$i) }
    set L [list ".include CACE\\{state\\}"]
    # the package bench records the die's rails after the lanes' outputs (bench/lib/analyse.tcl run_pkg)
    if {$kind eq "pkg"} { lappend vecs {*}[lmap p {VDD VSS} {format v(%s) [pkg_die $p]}] }
    if {$kind in {tran pkg}} {
        lappend L [format ".save %s i(vdd)" [join $vecs]] ".control" "set wr_singlescale" "set wr_vecnames" \
            [tran_line [expr {$tstop - $t0}]] \
            [format "meas tran idd avg i(vdd) from=%.12g to=%.12g" [expr {$tw - $t0}] [expr {$tstop - $t0}]] \
            "let iddp = -idd" "echo \$&iddp > [run_base].idd"
    } else {
        lappend L ".save [join $vecs]" ".control" "set wr_singlescale" "set wr_vecnames" [tran_line [expr {$tstop - $t0}]]
    }
    lappend L "rusage all" "wrdata [run_base].wave [join $vecs]" [analyse_line $kind $l $nbits] ".endc"
    return $L
}

# Far-end bench: a 100 ohm receiver across the pads. A lossless line only delays
# the levels, so the settled bit-centre swing equals this lumped case (docs/milestone1.md).
proc ::tst::bench::farend_loads {l} {
    variable rrx
    set L [pads $l]
    for {set i 0} {$i < $l} {incr i} {
        lappend L "Rrx$i txp$i txn$i $rrx"
    }
    return $L
}

# Code block lines of bench $kind for a DUT with l lanes: the start-up benches (startup with the
# transient bench's load, startup_farend with the far-end bench's), the PRBS7 benches that start
# from their state (tran, farend; CACE\{state\} names the state file), and the single bench
# (single: start-up, warm-up and window in one run; the reference of tests/test_bench_split.tcl).
proc ::tst::bench::code {kind dut l nbits} {
    set L [header $dut]
    switch -- $kind {
        startup        { lappend L {*}[stimulus $l $nbits] {*}[pads $l] {*}[startup_control startup $l] }
        startup_farend { lappend L {*}[stimulus $l $nbits] {*}[farend_loads $l] {*}[startup_control startup $l] }
        tran   { lappend L {*}[stimulus_restored $l $nbits] {*}[pads $l] {*}[prbs_control tran $l $nbits] }
        farend { lappend L {*}[stimulus_restored $l $nbits] {*}[farend_loads $l] {*}[prbs_control farend $l $nbits] }
        single { lappend L {*}[stimulus $l $nbits] {*}[pads $l] {*}[tran_control $l $nbits] }
        startup_pkg { lappend L {*}[stimulus $l $nbits] {*}[pads $l] {*}[package_lines] {*}[startup_control startup $l] }
        pkg    { lappend L {*}[stimulus_restored $l $nbits] {*}[pads $l] {*}[package_lines] {*}[prbs_control pkg $l $nbits] }
        default { error "unknown bench kind $kind" }
    }
    return [join $L \n]
}
# The start-up bench a bench kind reads its state from ("" = none)
proc ::tst::bench::startup_of {kind} {
    switch -- $kind { tran { return startup } farend { return startup_farend } pkg { return startup_pkg } default { return "" } }
}

# xschem testbench: DUT symbol with a lab_pin on each pin, plus the code block.
proc ::tst::bench::template {kind dut l nbits symfile} {
    set pins [::tst::sch::sym_pins $symfile]
    set T [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend T "C {$dut.sym} 0 0 0 0 {name=x1}"
    set k 0
    foreach p [dut_ports $l] {
        lassign [dict get $pins $p] px py
        lappend T "C {devices/lab_pin.sym} $px $py 0 0 {name=l[incr k] lab=[port_net $p $kind]}"
    }
    set code [string map {\" \\\"} [code $kind $dut $l $nbits]]
    lappend T "C {devices/code_shown.sym} 300 -200 0 0 {name=BENCH only_toplevel=false value=\"\n$code\n\"}"
    return [join $T \n]
}

# --- the supply-network bench (issue 47 'The R-C views are passive'; docs/pkg.md) ---------------
# startup_pkg and pkg: the transient bench's start-up and PRBS7 decks (the same sources, load,
# steps, state and analysis) with the package model of spec/spec.tcl (::tst::spec::package, the
# one home of its values) in series with each rail: the DUT's VDD and VSS pins are the die nodes
# vdd_die and vss_die, each reaching the ideal supply (vdd) or the board ground (0) through the
# rail's L and R. The pads' capacitance and the sources of D and CKCM stay on the board ground 0,
# as in a package, where only the die's own return current flows through the VSS wire. Nothing is
# added on the die: no decoupling beyond what the view holds.
proc ::tst::bench::pkg_kinds {} { return {startup_pkg pkg} }
# the die node of a supply pin (VDD, VSS) in the package benches
proc ::tst::bench::pkg_die {p} {
    if {$p ni {VDD VSS}} { error "pkg_die: $p is not a supply pin (VDD | VSS)" }
    return [string tolower $p]_die
}
# the node between a supply pin's package R and L
proc ::tst::bench::pkg_mid {p} { return [string tolower $p]_pkg }
# The package: per rail the R from the board node, then the L to the die node.
proc ::tst::bench::package_lines {} {
    set pk [::tst::spec::package]
    set L [list]
    foreach p {VDD VSS} board {vdd 0} {
        set r [dict get $pk $p r]; set l [dict get $pk $p l]
        lappend L [format "Rpkg_%s %s %s %.12g" [string tolower $p] $board [pkg_mid $p] $r] \
            [format "Lpkg_%s %s %s %.12g" [string tolower $p] [pkg_mid $p] [pkg_die $p] $l]
    }
    return $L
}
# The start-up state as the package bench's PRBS7 deck reads it: without the package's nodes (the
# die rails and the nodes between R and L), which its operating point solves with the inductors
# as shorts. Held at the state's values (6 digits) the two ends of an inductor differed by a few
# microvolts, the operating point drove a large current through it and the transient crept on at
# 1e-15 s steps (schematic s4_l1 at tt: 1e-14 s after 2 min). Rewrites state file f (bench/run.tcl,
# after the start-up deck); returns the number of lines left out (an error if not all four).
proc ::tst::bench::pkg_state {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set nodes [concat {*}[lmap p {VDD VSS} {list [pkg_mid $p] [pkg_die $p]}]]
    set out {}; set gone {}
    foreach ln [split $t \n] {
        if {[regexp {^\.ic v\(([^)]+)\)} $ln -> n] && $n in $nodes} { lappend gone $n; continue }
        lappend out $ln
    }
    if {[lsort $gone] ne [lsort $nodes]} { error "pkg_state: $f holds the package nodes {$gone}, not {$nodes}" }
    set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
    return [llength $gone]
}
