#!/usr/bin/env tclsh
# Fill and density check of tiled instances (issue 5), everything under build/fill/<dut>/.
#   tclsh bench/signoff_fill.tcl ?-drc 1? ?-gds FILE? ?-out DIR? DUT ...
#   -gds FILE  the GDS of the (one) DUT instead of build/views/<dut>/gds/<dut>.gds; -out DIR: results
#   in DIR/<dut>/ instead of build/fill/<dut>/ (tests/test_layout_gates.tcl runs planted layouts so).
#   Library mode: `set ::signoff_fill_lib 1; source bench/signoff_fill.tcl` defines the procs only.
# Per instance: copy of build/views/<dut>/gds/<dut>.gds; KLayout fill (bench/signoff_fill.rb:
# li1, met1..met5 fill squares on the kit's fill datatypes, boundary 235/4); then
#  1. the kit density deck (libs.tech/klayout/drc/met_min_ca_density.lydrc) on the filled GDS: 0 items;
#  2. the kit's window density limits (min and max per layer, parsed from libs.tech/magic/check_density.py,
#     whose 700 um windows are larger than these cells, so the whole cell is the one window): inside;
#  3. (-drc 1, default) KLayout sky130A_mr.drc feol/beol/offgrid on a copy with the fill squares also on
#     the drawing datatypes (the deck reads only X/20 for metals, so the fill datatype alone is unchecked): 0 items.
# The unfilled densities are printed beside (the kit deck has no minimum-density rule, so it passes
# unfilled cells; the minimum of check_density.py is what fill fixes). FOM/poly fill is not generated
# (printed, not judged: diffusion/poly fill goes with the chip-level fill around the macro).
# One line per instance and check (judge: "-> PASS" / "-> FAIL"); wall time per instance; exit 1 on
# any failure. A check whose input is missing or not readable fails: no GDS, KLayout fill not run, a
# KLayout report missing, cut short or garbled (::tst::chk::lyrdb_cats), a density file missing, a
# garbled line in it or a layer not in it.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout lib checks.tcl]
source [file join $root compiler lib ngspice.tcl]
# the kit ($PDK_ROOT/$PDK, ::tst::ng::kit): a missing one is one error line, exit 2
if {[catch {::tst::ng::kit} pdk]} { puts stderr "signoff_fill: error: $pdk"; exit 2 }
foreach f [list magic/check_density.py klayout/drc/met_min_ca_density.lydrc klayout/drc/[file tail $pdk]_mr.drc] {
    if {![file readable [file join $pdk libs.tech $f]]} { puts stderr "signoff_fill: error: kit file not found: [file join $pdk libs.tech $f]"; exit 2 }
}
# a KLayout report -> {items {category count ...}}; an error when it is missing, cut short or
# garbled (::tst::chk::lyrdb_cats)
proc items {lyrdb} {
    set cats [::tst::chk::lyrdb_cats $lyrdb]
    set n 0; dict for {k c} $cats { incr n $c }
    return [list $n $cats]
}
# {LAYER {min max}} from check_density.py's "***Error:  MET1 Density < 35%" lines
proc kit_limits {pdk} {
    set f [file join $pdk libs.tech magic check_density.py]
    set fh [open $f]; set t [read $fh]; close $fh
    set L [dict create]
    foreach {- lay op pct} [regexp -all -inline {Error:\s+(\w+) Density ([<>]) ([0-9.]+)%} $t] {
        dict set L $lay [expr {$op eq "<" ? "min" : "max"}] [expr {$pct/100.0}]
    }
    if {![dict size $L]} { error "no density limits found in $f" }
    foreach k {FOM LI MET1 MET2 MET3 MET4 MET5} {
        foreach m {min max} { if {![dict exists $L $k $m]} { error "no $k $m density limit in $f" } }
    }
    return $L
}
# signoff_fill.rb's density report -> {layer {drawn filled}}; an error when the file is missing or
# a line is not "layer drawn filled" with both densities in 0..1
proc readdens {f} {
    if {![file isfile $f]} { error "no density report [file tail $f]" }
    set d [dict create]
    set fh [open $f]; set t [read $fh]; close $fh
    set i 0
    foreach ln [split $t \n] {
        incr i
        if {[string match #* $ln] || [string trim $ln] eq ""} continue
        if {[catch {llength $ln} n] || $n != 3 || ![string is double -strict [lindex $ln 1]] || ![string is double -strict [lindex $ln 2]]
            || [lindex $ln 1] < 0 || [lindex $ln 1] > 1 || [lindex $ln 2] < 0 || [lindex $ln 2] > 1} {
            error "density report [file tail $f]: garbled line $i: [string range $ln 0 60]"
        }
        if {[dict exists $d [lindex $ln 0]]} { error "density report [file tail $f]: [lindex $ln 0] twice" }
        dict set d [lindex $ln 0] [lrange $ln 1 2]
    }
    return $d
}
set map {li1 LI met1 MET1 met2 MET2 met3 MET3 met4 MET4 met5 MET5}
# The verdict on one instance's results in d/ (density_nofill.txt, density.txt, density.lyrdb,
# drc_fill.lyrdb with drc): -> its lines, one per check ending "-> PASS" or "-> FAIL" (and the
# FOM/poly note, not judged). A report that is missing, cut short or garbled fails its check; a
# layer missing from a density report fails that layer.
proc judge {dut d lim drc} {
    global map
    set out {}
    # 1. kit density deck
    if {[catch {items [file join $d density.lyrdb]} r]} {
        set ok 0; set what "report not readable: $r"
    } else {
        lassign $r n cats; set ok [expr {$n == 0}]; set what "$n items[expr {$n ? " ($cats)" : ""}]"
    }
    lappend out [format "%-14s kit density deck (met_min_ca_density.lydrc) on filled GDS (fill as drawn metal): %s -> %s" $dut $what [expr {$ok ? "PASS" : "FAIL"}]]
    # 2. window limits
    set dd {}
    foreach f {density_nofill.txt density.txt} {
        if {[catch {readdens [file join $d $f]} r]} { lappend out [format "%-14s window density: %s -> FAIL" $dut $r]; set r {} }
        lappend dd $r
    }
    lassign $dd d0 d1
    if {[dict size $d0] && [dict size $d1]} {
        foreach {l k} $map {
            set mn [dict get $lim $k min]; set mx [dict get $lim $k max]
            if {![dict exists $d0 $l] || ![dict exists $d1 $l]} {
                set miss [lmap f {density_nofill.txt density.txt} x [list $d0 $d1] { if {[dict exists $x $l]} continue; set f }]
                lappend out [format "%-14s %-5s density not in %s (kit window %g..%g %%) -> FAIL" $dut $l [join $miss " and "] [expr {100*$mn}] [expr {100*$mx}]]
                continue
            }
            lassign [dict get $d0 $l] dr -
            lassign [dict get $d1 $l] - fd
            set ok [expr {$fd >= $mn && $fd <= $mx}]
            lappend out [format "%-14s %-5s density %6.2f %% unfilled, %6.2f %% filled (kit window %g..%g %%) -> %s" $dut $l \
                [expr {100*$dr}] [expr {100*$fd}] [expr {100*$mn}] [expr {100*$mx}] [expr {$ok ? "PASS" : "FAIL"}]]
        }
    }
    lappend out [format "%-14s FOM/poly: no fill generated (kit window FOM %g..%g %%; chip-level fill, not judged here)" $dut \
        [expr {100*[dict get $lim FOM min]}] [expr {100*[dict get $lim FOM max]}]]
    # 3. DRC of the filled layout
    if {$drc} {
        if {[catch {items [file join $d drc_fill.lyrdb]} r]} {
            set ok 0; set what "report not readable: $r"
        } else {
            lassign $r n cats; set ok [expr {$n == 0}]; set what "$n items[expr {$n ? " ($cats)" : ""}]"
        }
        lappend out [format "%-14s KLayout sky130A_mr.drc (feol beol offgrid) on filled GDS (fill as drawn metal): %s -> %s" $dut $what [expr {$ok ? "PASS" : "FAIL"}]]
    }
    return $out
}

if {[info exists ::signoff_fill_lib]} return
set drc 1; set gdsin ""; set outdir [file join $root build fill]
set duts {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -drc { set drc [lindex $argv [incr i]] }
        -gds { set gdsin [file normalize [lindex $argv [incr i]]] }
        -out { set outdir [file normalize [lindex $argv [incr i]]] }
        default { lappend duts [lindex $argv $i] }
    }
}
if {![llength $duts]} { set duts {tst_tx_s4_l1 tst_tx_s4_l4} }
if {$gdsin ne "" && [llength $duts] != 1} { puts "signoff_fill: -gds takes one DUT"; exit 2 }
if {[catch {kit_limits $pdk} lim]} { puts stderr "signoff_fill: error: $lim"; exit 2 }
set nfail 0
foreach dut $duts {
    set t0 [::tcl::clock::milliseconds]
    set d [file join $outdir $dut]
    file delete -force $d; file mkdir $d
    set gds [expr {$gdsin ne "" ? $gdsin : [file join $root build views $dut gds $dut.gds]}]
    if {![file exists $gds]} { puts "FAIL $dut: no $gds (make tile SLICES=.. LANES=..)"; incr nfail; continue }
    file copy $gds [file join $d in.gds]
    set rb [file join $here signoff_fill.rb]
    if {[catch {
        exec klayout -b -r $rb -rd input=[file join $d in.gds] -rd output=[file join $d nofill.gds] -rd top=$dut \
            -rd report=[file join $d density_nofill.txt] -rd fill=0 >& [file join $d fill.log]
        exec klayout -b -r $rb -rd input=[file join $d in.gds] -rd output=[file join $d ${dut}_fill.gds] -rd top=$dut \
            -rd report=[file join $d density.txt] -rd merged=[file join $d ${dut}_fill_drc.gds] >>& [file join $d fill.log]
    } e]} {
        puts "FAIL $dut: KLayout fill (bench/signoff_fill.rb) did not run: [lindex [split $e \n] 0] (see [file join $d fill.log])"
        incr nfail; continue
    }
    # 1. kit density deck (report judged in judge)
    catch {exec klayout -b -r [file join $pdk libs.tech klayout drc met_min_ca_density.lydrc] \
        -rd input=[file join $d ${dut}_fill.gds] -rd top_cell=$dut -rd report=[file join $d density.lyrdb] >& [file join $d density.log]}
    # 3. DRC of the filled layout, on the copy with the fill also on the drawing datatype: the deck reads only X/20 metal
    if {$drc} {
        catch {exec klayout -b -r [file join $pdk libs.tech klayout drc [file tail $pdk]_mr.drc] -rd input=[file join $d ${dut}_fill_drc.gds] \
            -rd top_cell=$dut -rd report=[file join $d drc_fill.lyrdb] -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& [file join $d drc_fill.log]}
    }
    foreach ln [judge $dut $d $lim $drc] { puts $ln; if {[string match "*-> FAIL" $ln]} { incr nfail } }
    puts [format "%-14s fill-check wall %.1f s (%s/)" $dut [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] [string range $d [string length $root]+1 end]]
}
puts "fill-check: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail > 0}]
