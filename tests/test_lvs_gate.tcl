#!/usr/bin/env tclsh
# The LVS gate must fail on each kind of mismatch and pass the unplanted cell, on real netgen
# runs through the gate itself: layout/lib/checks.tcl ::tst::chk::netgen_lvs (the invocation of
# the tiler, leafcheck and the planted faults: netgen -batch lvs with the kit's
# sky130A_setup.tcl, -json) and its judge ::tst::chk::lvs_judge.
#   tclsh tests/test_lvs_gate.tcl ?-fixtures DIR?
# The leaf cell tst_predrv (mag/, Magic ext2spice lvs, tests/faults/lib.tcl magic_check) against
# its xschem LVS netlist (xschem_lvs), in build/test_lvs/. Each case plants one mismatch into a
# copy of the extracted layout netlist (what Magic would write for that layout fault; every
# plant is checked to have changed the netlist) and runs the gate on it:
#   control            unplanted                                                      PASS
#   open               one device's gate cut off its net onto a new node               FAIL(topology
#   short              two internal nets merged                                        FAIL(topology
#   pin swap           the labels of ports DL and DLB exchanged                        FAIL(pins
#   pin missing        port D not a port (label missing)                               FAIL(pins
#   pin extra          an extra port on a floating node (netgen: "Circuits match uniquely")  FAIL(pins
#   pin case           port D labelled d (netgen compares names case-blind)            FAIL(pins
#   w +2 %             one device (unmerged, single finger) 2 % wider                  FAIL(property
#   w past tolerance   the first 5 nm width step past 1.1 x the kit's w tolerance      FAIL(property
#   w inside tolerance the last 5 nm width step within 0.9 x the kit's w tolerance     PASS
# The w tolerance is read from the kit's setup file (fet section), not typed here.
# -fixtures DIR: copy the logs and json of the cases tests/fixtures/README.md names into DIR.
# Exit 1 on any case that does not give its verdict.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests faults lib.tcl]
namespace import ::tst::chk::slurp ::tst::chk::spit
set opts [dict create -fixtures ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "usage: test_lvs_gate.tcl ?-fixtures DIR?"; exit 2 }
    dict set opts $k $v
}
set t00 [clock milliseconds]
set cell tst_predrv
set d [file join $root build test_lvs]
file delete -force $d; file mkdir $d
::tst::flt::copy_mag $d
set ref [::tst::flt::xschem_lvs $d $cell]
set drc [::tst::flt::magic_check $d $cell]
if {![file exists $d/$cell.spice]} { puts "FAIL  Magic wrote no extraction of $cell ($d/$cell.magic.log)"; exit 1 }
set sp [slurp $d/$cell.spice]

# --- what to plant, found in the extraction ------------------------------------------------
regexp -line "^\\.subckt $cell (.*)\$" $sp -> ports
set ports [string trim $ports]
set devs [regexp -all -line -inline {^X\S+ .*$} $sp]
# internal nets in order of appearance
set internal {}
foreach l $devs { foreach n [lrange $l 1 4] { if {$n ni $ports && $n ni $internal} { lappend internal $n } } }
# a device netgen does not merge with another (no other device on the same nets and model):
# its w is the schematic device's W
set groups {}
foreach l $devs {
    lassign $l - dr g s b m
    dict lappend groups [list [lsort [list $dr $s]] $g $b $m] $l
}
set one ""
dict for {k L} $groups { if {[llength $L] == 1 && [regexp {\mw=([0-9.]+)} [lindex $L 0] -> w0]} { set one [lindex $L 0]; break } }
if {$one eq "" || [llength $internal] < 2 || [llength $ports] < 3} { puts "FAIL  nothing to plant in $d/$cell.spice"; exit 1 }
set dev [lindex $one 0]; set model [lindex $one 5]

# the kit's w tolerance of this model (netgen setup file, the section that lists the model)
set setup [slurp [file join $::tst::flt::tech netgen sky130A_setup.tcl]]
set tol ""
regexp "lappend devices $model\\n.*?tolerance \[^\\n\]*\\{w (\[0-9.\]+)\\}" $setup -> tol
if {![string is double -strict $tol]} { puts "FAIL  no w tolerance for $model in the kit's netgen setup"; exit 1 }
# netgen's delta: |a-b| over their mean; widths on the 5 nm grid a layout can draw
proc delta {a b} { expr {abs($a-$b) / (($a+$b)/2.0)} }
set nm0 [expr {round($w0*1000)}]; set win $nm0; set wout $nm0
while {[delta [expr {$win + 5}] $nm0] <= 0.9*$tol} { incr win 5 }
while {[delta $wout $nm0] < 1.1*$tol} { incr wout 5 }
set win [format %.3f [expr {$win/1000.0}]]; set wout [format %.3f [expr {$wout/1000.0}]]
proc wset {sp dev w} { regsub -line "^($dev .*\\mw=)\[0-9.\]+" $sp "\\1[format %.3f $w]" }
proc pct {w} { format "%.2f %%" [expr {100*[delta $w $::w0]}] }

# line of device dev with its gate (3rd field) replaced
proc regate {sp dev net} {
    set L {}
    foreach l [split $sp \n] { if {[lindex $l 0] eq $dev} { set l [join [lreplace [split $l] 2 2 $net]] }; lappend L $l }
    join $L \n
}
proc rename {sp map} {
    # word-exact renames, all at once (a swap maps a->b and b->a)
    set out {}
    foreach l [split $sp \n] { lappend out [join [lmap w [split $l] { expr {[dict exists $map $w] ? [dict get $map $w] : $w} }]] }
    join $out \n
}
lassign $internal n1 n2
set gate [lindex $one 2]
set cases [list \
    control  {} PASS "unplanted" \
    open     [regate $sp $dev open_node] topology "gate of $dev ($model w=$w0) cut off $gate onto a new node" \
    short    [rename $sp [list $n2 $n1]] topology "internal nets $n1 and $n2 merged" \
    pinswap  [rename $sp {DL DLB DLB DL}] pins "port labels DL and DLB exchanged" \
    pinmiss  [regsub -line "^(\\.subckt $cell .*) D(\\M.*)\$" $sp {\1\2}] pins "port D not a port" \
    pinextra [regsub -line "^(\\.subckt $cell .*)\$" $sp {\1 EXTRA}] pins "extra port EXTRA on a floating node" \
    pincase  [rename $sp {D d}] pins "port D labelled d" \
    w2pct    [wset $sp $dev [expr {$w0*1.02}]] property "$dev w $w0 -> [format %.3f [expr {$w0*1.02}]] (+2 %, netgen delta [pct [expr {$w0*1.02}]])" \
    wout     [wset $sp $dev $wout] property "$dev w $w0 -> $wout (netgen delta [pct $wout], kit tolerance [expr {100*$tol}] %)" \
    win      [wset $sp $dev $win] PASS "$dev w $w0 -> $win (netgen delta [pct $win], kit tolerance [expr {100*$tol}] %)" \
]

set nok 0; set nfail 0
foreach {name text want what} $cases {
    set cd [file join $d $name]; file mkdir $cd
    if {$name ne "control" && $text eq $sp} { incr nfail; puts "FAIL  $name: plant left the netlist unchanged ($what)"; continue }
    spit $cd/$cell.spice [expr {$name eq "control" ? $sp : $text}]
    set v [::tst::chk::netgen_lvs $cd/$cell.spice $ref $cell $cd/$cell.lvs.log $cd/$cell.netgen.out]
    set ok [expr {$want eq "PASS" ? $v eq "PASS" : [string match "FAIL($want:*" $v]}]
    if {$ok} { incr nok } else { incr nfail }
    puts [format "%-5s %-8s %s\n      want %s; lvs_judge: %s" [expr {$ok ? "ok" : "FAIL"}] $name $what \
        [expr {$want eq "PASS" ? "PASS" : "FAIL($want: ...)"}] $v]
}
# the committed fixtures (tests/fixtures/README.md): logs renamed .txt (*.log is ignored)
if {[set fx [dict get $opts -fixtures]] ne ""} {
    file mkdir $fx
    foreach {name f} {control match pinextra pin_extra pinswap pin_swap open net_open short net_short w2pct property_w2pct} {
        file copy -force $d/$name/$cell.lvs.log $fx/$f.lvs.txt
        file copy -force $d/$name/$cell.lvs.json $fx/$f.lvs.json
    }
    puts "fixtures written to $fx"
}
puts [format "test_lvs_gate: %.1f s" [expr {([clock milliseconds]-$t00)/1e3}]]
puts "test_lvs_gate: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
