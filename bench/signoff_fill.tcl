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
# One line per instance and check; wall time per instance; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pdk [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]

proc items {lyrdb} {
    if {![file exists $lyrdb]} { return -1 }
    set fh [open $lyrdb]; set t [read $fh]; close $fh
    return [regexp -all {<item>} $t]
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
    return $L
}
proc readdens {f} {
    set d [dict create]
    set fh [open $f]
    foreach ln [split [read $fh] \n] {
        if {[string match #* $ln] || [llength $ln] != 3} continue
        dict set d [lindex $ln 0] [lrange $ln 1 2]
    }
    close $fh
    return $d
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
set lim [kit_limits $pdk]
set map {li1 LI met1 MET1 met2 MET2 met3 MET3 met4 MET4 met5 MET5}
set nfail 0
foreach dut $duts {
    set t0 [::tcl::clock::milliseconds]
    set d [file join $outdir $dut]
    file delete -force $d; file mkdir $d
    set gds [expr {$gdsin ne "" ? $gdsin : [file join $root build views $dut gds $dut.gds]}]
    if {![file exists $gds]} { puts "FAIL $dut: no $gds (make tile SLICES=.. LANES=..)"; incr nfail; continue }
    file copy $gds [file join $d in.gds]
    set rb [file join $here signoff_fill.rb]
    exec klayout -b -r $rb -rd input=[file join $d in.gds] -rd output=[file join $d nofill.gds] -rd top=$dut \
        -rd report=[file join $d density_nofill.txt] -rd fill=0 >& [file join $d fill.log]
    exec klayout -b -r $rb -rd input=[file join $d in.gds] -rd output=[file join $d ${dut}_fill.gds] -rd top=$dut \
        -rd report=[file join $d density.txt] -rd merged=[file join $d ${dut}_fill_drc.gds] >>& [file join $d fill.log]
    set d0 [readdens [file join $d density_nofill.txt]]
    set d1 [readdens [file join $d density.txt]]
    # 1. kit density deck
    set rep [file join $d density.lyrdb]
    catch {exec klayout -b -r [file join $pdk libs.tech klayout drc met_min_ca_density.lydrc] \
        -rd input=[file join $d ${dut}_fill.gds] -rd top_cell=$dut -rd report=$rep >& [file join $d density.log]}
    set n [items $rep]
    set ok [expr {$n == 0}]
    puts [format "%-14s kit density deck (met_min_ca_density.lydrc) on filled GDS (fill as drawn metal): %s items -> %s" $dut $n [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr nfail }
    # 2. window limits
    foreach {l k} $map {
        lassign [dict get $d0 $l] dr -
        lassign [dict get $d1 $l] - fd
        set mn [dict get $lim $k min]; set mx [dict get $lim $k max]
        set ok [expr {$fd >= $mn && $fd <= $mx}]
        if {!$ok} { incr nfail }
        puts [format "%-14s %-5s density %6.2f %% unfilled, %6.2f %% filled (kit window %g..%g %%) -> %s" $dut $l \
            [expr {100*$dr}] [expr {100*$fd}] [expr {100*$mn}] [expr {100*$mx}] [expr {$ok ? "PASS" : "FAIL"}]]
    }
    puts [format "%-14s FOM/poly: no fill generated (kit window FOM %g..%g %%; chip-level fill, not judged here)" $dut \
        [expr {100*[dict get $lim FOM min]}] [expr {100*[dict get $lim FOM max]}]]
    # 3. DRC of the filled layout
    if {$drc} {
        set rep [file join $d drc_fill.lyrdb]
        # on the copy with the fill also on the drawing datatype: the deck reads only X/20 metal
        catch {exec klayout -b -r [file join $pdk libs.tech klayout drc sky130A_mr.drc] -rd input=[file join $d ${dut}_fill_drc.gds] \
            -rd top_cell=$dut -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& [file join $d drc_fill.log]}
        set n [items $rep]
        set ok [expr {$n == 0}]
        if {!$ok} { incr nfail }
        puts [format "%-14s KLayout sky130A_mr.drc (feol beol offgrid) on filled GDS (fill as drawn metal): %s items -> %s" $dut $n [expr {$ok ? "PASS" : "FAIL"}]]
    }
    puts [format "%-14s fill-check wall %.1f s (%s/)" $dut [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] [string range $d [string length $root]+1 end]]
}
puts "fill-check: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail > 0}]
