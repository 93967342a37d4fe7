#!/usr/bin/env tclsh
# The LVS gate must fail on each kind of mismatch and pass the unplanted cell, on real netgen
# runs through the gate itself: layout/lib/checks.tcl ::tst::chk::netgen_lvs (the invocation of
# the tiler, leafcheck and the planted faults: netgen -batch lvs with the kit's
# sky130A_setup.tcl, -json) and its judge ::tst::chk::lvs_judge.
#   tclsh tests/test_lvs_gate.tcl ?-fixtures DIR? ?-tiler CELL?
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
#   w +2 % / w -2 %    one device (unmerged, single finger) 2 % wider / narrower       FAIL(property: w
#   w up: past/inside  the first grid step above w whose netgen delta passes the kit's w tolerance
#                      / the last grid step within it                                 FAIL(property: w / PASS
#   w down: past/inside  the same below w                                             FAIL(property: w / PASS
#   l past tolerance   the first grid step above the device's l                       FAIL(property: l
#   l inside           the last grid step above l within the l tolerance (none for l = 0.15 um:
#                      1 % is 1.5 nm, under the 5 nm grid; the control is then the inside case)
# netgen's delta (netcmp.c, PropertyCheckMismatch): 2|a-b|/(a+b), a mismatch when above the
# tolerance; the tolerances come from the kit's netgen setup (the section listing the model), the
# grid from the kit's tech LEF (MANUFACTURINGGRID), neither typed here.
# Input the gate cannot judge must fail, for its reason:
#   layout netlist missing / empty, reference netlist missing / empty            FAIL(run
#   layout netlist cut in half (no .ends)                                         FAIL(run, topology or pins
#   the control's log with a json that is not JSON / empty / missing             FAIL(... json
#   the control's log cut before its final result                                 FAIL(run: no final result
# -tiler CELL (instead of the leaf cases; needs build/views/CELL, make tile): the tiler's LVS step
# (compiler/tiler/build.tcl proc lvs, LVS view and R-C view with parasitics stripped, each vs
# the xschem LVS netlist of CELL) on copies of the views in build/test_lvs/tiler/:
#   tiler control      unplanted                                                both PASS, step passes
#   tiler rcx only     one device of rcx/tst_predrv.spice 10 % wider (the R-C view only)
#                      LVS view PASS, R-C view FAIL(property: w, step fails
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests faults lib.tcl]
namespace import ::tst::chk::slurp ::tst::chk::spit
set opts [dict create -fixtures "" -tiler ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "usage: test_lvs_gate.tcl ?-fixtures DIR? ?-tiler CELL?"; exit 2 }
    dict set opts $k $v
}
set t00 [clock milliseconds]
set nok 0; set nfail 0
# one case's verdict against what it wants: PASS, or FAIL(<kind>: ...) whose text matches re
proc verdict {name what v want {re ""}} {
    global nok nfail
    set ok [expr {$want eq "PASS" ? $v eq "PASS" : [regexp "^FAIL\\(($want):" $v] && [regexp -- $re $v]}]
    if {$ok} { incr nok } else { incr nfail }
    puts [format "%-5s %-9s %s\n      want %s; lvs_judge: %s" [expr {$ok ? "ok" : "FAIL"}] $name $what \
        [expr {$want eq "PASS" ? "PASS" : "FAIL($want: ...[expr {$re ne "" ? " $re" : ""}])"}] $v]
}

# --- -tiler CELL: the tiler's LVS step on copies of the views -----------------------------------
if {[set tcell [dict get $opts -tiler]] ne ""} {
    set d [file join $root build test_lvs_tiler]
    file delete -force $d; file mkdir $d
    set src [file join $root build views $tcell]
    if {![file exists $src/$tcell.rcx.spice] || ![file exists $src/rcx/tst_predrv.spice]} { puts "FAIL  no views of $tcell in $src (make tile)"; exit 1 }
    set ref [::tst::flt::xschem_lvs $d $tcell]
    if {![file exists $ref] || ![file size $ref]} { puts "FAIL  xschem wrote no LVS netlist of $tcell ($d/xschem.log)"; exit 1 }
    # the tiler's procs (library mode); its globals pointed at the copy: views, work, and a root
    # whose build/net/ holds the reference
    set keep $root
    set ::tst_build_lib 1
    source [file join $root compiler tiler build.tcl]
    source [file join $keep compiler tiler spice.tcl]
    set cell $tcell
    foreach {c what} {control "unplanted" rcxonly "one device of rcx/tst_predrv.spice 10 % wider (R-C view only)"} {
        set cd $d/$c
        file mkdir $cd/views $cd/work $cd/root/build/net
        foreach f [glob -directory $src *] { if {[file tail $f] ne "gds"} { file copy $f $cd/views/ } }
        file copy $ref $cd/root/build/net/
        if {$c eq "rcxonly"} {
            set f $cd/views/rcx/tst_predrv.spice
            set t [slurp $f]
            if {![regexp -line -indices {^X\S+ } $t xi] || ![regexp -start [lindex $xi 0] -indices {\mw=([0-9.]+)} $t - wi]} { puts "FAIL  no device w in $f"; exit 1 }
            set w [string range $t {*}$wi]
            spit $f "* deliberate test bug (tests/test_lvs_gate.tcl): one device 10 % wider in a copy of the R-C view\n[string replace $t {*}$wi [format %.3f [expr {$w*1.10}]]]"
            append what " ([string range $t [lindex $xi 0] [lindex $xi 1]]w $w -> [format %.3f [expr {$w*1.10}]])"
        }
        set views $cd/views; set work $cd/work; set root $cd/root
        set step [lvs]
        set root $keep
        set v1 [::tst::chk::lvs_judge $work/lvs.log $work/lvs.json]
        set v2 [::tst::chk::lvs_judge $work/lvs_rcx.log $work/lvs_rcx.json]
        if {$c eq "control"} {
            verdict "tiler" "$what: LVS view" $v1 PASS
            verdict "tiler" "$what: R-C view" $v2 PASS
            verdict "tiler" "$what: LVS step" [expr {$step ? "PASS" : "FAIL(step: lvs returned 0)"}] PASS
        } else {
            verdict "tiler" "$what: LVS view" $v1 PASS
            verdict "tiler" "$what: R-C view" $v2 property {\mw circuit1: }
            verdict "tiler" "$what: LVS step" [expr {$step ? "PASS" : "FAIL(step: lvs returned 0)"}] step
        }
    }
    puts [format "test_lvs_gate -tiler %s: %.1f s" $tcell [expr {([clock milliseconds]-$t00)/1e3}]]
    puts "test_lvs_gate: $nok passed, $nfail failed"
    exit [expr {$nfail > 0}]
}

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
dict for {k L} $groups { if {[llength $L] == 1 && [regexp {\mw=([0-9.]+)} [lindex $L 0] -> w0] && [regexp {\ml=([0-9.]+)} [lindex $L 0] -> l0]} { set one [lindex $L 0]; break } }
if {$one eq "" || [llength $internal] < 2 || [llength $ports] < 3} { puts "FAIL  nothing to plant in $d/$cell.spice"; exit 1 }
set dev [lindex $one 0]; set model [lindex $one 5]

# the kit's w and l tolerances of this model (netgen setup file, the section that lists the model)
set setup [slurp [file join $::tst::flt::tech netgen sky130A_setup.tcl]]
foreach p {w l} {
    set tol($p) ""
    regexp "lappend devices $model\\n.*?tolerance \[^\\n\]*\\{$p (\[0-9.\]+)\\}" $setup -> tol($p)
    if {![string is double -strict $tol($p)]} { puts "FAIL  no $p tolerance for $model in the kit's netgen setup"; exit 1 }
}
# the kit's manufacturing grid (um): what a layout can draw a w or l on
set tlef [file join [file dirname $::tst::flt::tech] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
if {![file exists $tlef] || ![regexp -line {^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;} [slurp $tlef] -> grid]} { puts "FAIL  no MANUFACTURINGGRID in $tlef"; exit 1 }
set gnm [expr {round($grid*1000)}]
# netgen's delta (netcmp.c PropertyCheckMismatch): 2|a-b|/(a+b); a mismatch when delta > tolerance
proc delta {a b} { expr {2.0*abs($a-$b) / ($a+$b)} }
# from v0 (nm) in grid steps of sign sgn: the last value netgen passes and the first it fails
# (an edge within 1e-9 of the tolerance would be netgen's rounding to call: an error here)
proc edge {v0 sgn tol} {
    global gnm
    set in $v0
    while {1} {
        set nx [expr {$in + $sgn*$gnm}]
        set dl [delta $nx $v0]
        if {abs($dl - $tol) < 1e-9} { error "grid step [expr {$nx/1000.0}] um sits on the tolerance edge" }
        if {$dl > $tol} break
        set in $nx
    }
    list [format %.3f [expr {$in/1000.0}]] [format %.3f [expr {$nx/1000.0}]]
}
set wnm [expr {round($w0*1000)}]; set lnm [expr {round($l0*1000)}]
lassign [edge $wnm 1 $tol(w)] wup_in wup_out
lassign [edge $wnm -1 $tol(w)] wdn_in wdn_out
lassign [edge $lnm 1 $tol(l)] lup_in lup_out
proc pset {sp dev p v} { regsub -line "^($dev .*\\m$p=)\[0-9.\]+" $sp "\\1[format %.3f $v]" }
proc pct {v v0} { format "%.3f %%" [expr {100*[delta $v $v0]}] }
proc wcase {w} { return "$::dev w $::w0 -> [format %.3f $w] (netgen delta [pct $w $::w0], kit tolerance [expr {100*$::tol(w)}] %, grid $::grid um)" }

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
    control  {} PASS "unplanted" {} \
    open     [regate $sp $dev open_node] topology "gate of $dev ($model w=$w0) cut off $gate onto a new node" {} \
    short    [rename $sp [list $n2 $n1]] topology "internal nets $n1 and $n2 merged" {} \
    pinswap  [rename $sp {DL DLB DLB DL}] pins "port labels DL and DLB exchanged" {} \
    pinmiss  [regsub -line "^(\\.subckt $cell .*) D(\\M.*)\$" $sp {\1\2}] pins "port D not a port" {} \
    pinextra [regsub -line "^(\\.subckt $cell .*)\$" $sp {\1 EXTRA}] pins "extra port EXTRA on a floating node" {} \
    pincase  [rename $sp {D d}] pins "port D labelled d" {} \
    w2pct    [pset $sp $dev w [expr {$w0*1.02}]] property "[wcase [expr {$w0*1.02}]] (+2 %)" {\mw circuit1: } \
    wm2pct   [pset $sp $dev w [expr {$w0*0.98}]] property "[wcase [expr {$w0*0.98}]] (-2 %)" {\mw circuit1: } \
    wupout   [pset $sp $dev w $wup_out] property "[wcase $wup_out] (up, first step past)" {\mw circuit1: } \
    wupin    [pset $sp $dev w $wup_in] PASS "[wcase $wup_in] (up, last step inside)" {} \
    wdnout   [pset $sp $dev w $wdn_out] property "[wcase $wdn_out] (down, first step past)" {\mw circuit1: } \
    wdnin    [pset $sp $dev w $wdn_in] PASS "[wcase $wdn_in] (down, last step inside)" {} \
    lout     [pset $sp $dev l $lup_out] property "$dev l $l0 -> $lup_out (netgen delta [pct $lup_out $l0], kit tolerance [expr {100*$tol(l)}] %, first grid step past)" {\ml circuit1: } \
]
if {$lup_in != $l0} {
    lappend cases lin [pset $sp $dev l $lup_in] PASS "$dev l $l0 -> $lup_in (netgen delta [pct $lup_in $l0], last grid step inside)" {}
} else {
    puts "note  l inside: no grid step within the l tolerance of l = $l0 ([expr {100*$tol(l)}] % is [format %.2f [expr {$l0*$tol(l)*1000}]] nm, grid [expr {$grid*1000}] nm); the control is the inside case"
}
# the edge cases must be the closest steps: one grid step apart
foreach {a b} [list $wup_in $wup_out $wdn_out $wdn_in] {
    if {abs(($b-$a) - $grid) > 1e-9} { puts "FAIL  edge cases $a / $b not one grid step apart"; incr nfail }
}

foreach {name text want what re} $cases {
    set cd [file join $d $name]; file mkdir $cd
    if {$name ne "control" && $text eq $sp} { incr nfail; puts "FAIL  $name: plant left the netlist unchanged ($what)"; continue }
    spit $cd/$cell.spice [expr {$name eq "control" ? $sp : "* deliberate test bug (tests/test_lvs_gate.tcl, case $name): $what\n$text"}]
    verdict $name $what [::tst::chk::netgen_lvs $cd/$cell.spice $ref $cell $cd/$cell.lvs.log $cd/$cell.netgen.out] $want $re
}

# --- input the gate cannot judge -----------------------------------------------------------
set gd [file join $d input]; file mkdir $gd
spit $gd/empty.spice ""
spit $gd/half.spice [string range $sp 0 [expr {[string length $sp]/2}]]
foreach {name lay rf want what} [list \
    laymiss $gd/none.spice $ref run "layout netlist missing" \
    layempty $gd/empty.spice $ref run "layout netlist empty" \
    layhalf $gd/half.spice $ref run|topology|pins "layout netlist cut in half (no .ends; the gate judges what netgen made of it)" \
    refmiss $d/$cell.spice $gd/none.spice run "reference netlist missing" \
    refempty $d/$cell.spice $gd/empty.spice run "reference netlist empty" \
] {
    verdict $name $what [::tst::chk::netgen_lvs $lay $rf $cell $gd/$name.lvs.log $gd/$name.netgen.out] $want
}
# the control's log and json, one of them spoilt (lvs_judge as netgen_lvs calls it)
set clog [slurp $d/control/$cell.lvs.log]
set at [string last "Final result:" $clog]
foreach {name log json what} [list \
    nonjson $clog "netgen json \{ \"pins\": \[ not json" "json not JSON" \
    emptyjson $clog "" "json empty" \
    nojson $clog - "json missing" \
    logcut [string range $clog 0 [expr {$at-1}]] [slurp $d/control/$cell.lvs.json] "log cut before its final result" \
    jsoncut10 $clog [string range [set cjs [slurp $d/control/$cell.lvs.json]] 0 end-10] "json cut 10 characters before its end" \
    jsoncut100 $clog [string range $cjs 0 end-100] "json cut 100 characters before its end" \
] {
    spit $gd/$name.lvs.log $log
    if {$json ne "-"} { spit $gd/$name.lvs.json $json }
    verdict $name $what [::tst::chk::lvs_judge $gd/$name.lvs.log $gd/$name.lvs.json] [expr {$name in {logcut nojson} || [string match *json* $name] ? "run" : "run|pins|topology|property"}] \
        [expr {$name eq "logcut" ? "no final result" : "json"}]
}
# the control's json whole, trailing white space dropped (just inside): PASS
spit $gd/jsonwhole.lvs.log $clog; spit $gd/jsonwhole.lvs.json [string trimright $cjs]
verdict jsonwhole "json whole, trailing white space dropped" [::tst::chk::lvs_judge $gd/jsonwhole.lvs.log $gd/jsonwhole.lvs.json] PASS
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
