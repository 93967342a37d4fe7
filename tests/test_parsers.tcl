#!/usr/bin/env tclsh
# The project's parsers of tool output on fixed, real outputs (tests/fixtures/, see its
# README.md; the KLayout reports are made here by the kit deck, not committed): each fixture read through the project's own proc, the gate's verdict asserted,
# and planted variants of the fixtures (written under build/test_parsers/) that must turn the
# verdict:
#   netgen LVS log + json   layout/lib/checks.tcl ::tst::chk::lvs_judge   (tiler, leafcheck, faults)
#   KLayout lyrdb           ::tst::chk::lyrdb_cats, gate: no item; an error on a report that is
#                           not whole and well formed                 (tiler, leafcheck, faults, fill)
#   Magic DRC output        ::tst::chk::magic_drc, gate: count == 0       (tiler, leafcheck, faults)
#   CACE summary.md         bench/cace_run.tcl ::tst::cr::verdicts        (cace_run, sign-off)
#   tclsh tests/test_parsers.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib checks.tcl]
namespace import ::tst::chk::slurp ::tst::chk::spit
set fx [file join $root tests fixtures]
set tmp [file join $root build test_parsers]
file delete -force $tmp; file mkdir $tmp
set t00 [clock milliseconds]
set nok 0; set nfail 0
proc check {name ok got} {
    global nok nfail
    if {$ok} { incr nok; puts "ok    $name\n      $got" } else { incr nfail; puts "FAIL  $name\n      got: $got" }
}
# a planted copy of a fixture under build/test_parsers/
proc plant {name text} { set f [file join $::tmp $name]; spit $f $text; return $f }

# ---- netgen LVS: lvs_judge -----------------------------------------------------------------
set N [file join $fx netgen]
proc judge {f} { ::tst::chk::lvs_judge $::N/$f.lvs.txt $::N/$f.lvs.json }
foreach {f want pat why} {
    match             PASS     {}                        "leaf cell matches"
    tile_s4_l1_match  PASS     {}                        "tiled cell matches (its subcells' Magic-named ports unmatched)"
    net_open          topology {nets layout 10 / schematic 9} "a gate cut off its net"
    net_short         topology {nets layout 8 / schematic 9}  "two internal nets merged"
    pin_swap          pins     {failed pin matching}     "port labels DL/DLB exchanged"
    pin_extra         pins     {EXTRA}                   "extra floating port (netgen: Circuits match uniquely)"
    property_w2pct    property {delta=1.98%}             "one device's w 2 % off"
} {
    set v [judge $f]
    set ok [expr {$want eq "PASS" ? $v eq "PASS" : [string match "FAIL($want:*" $v] && [string first $pat $v] >= 0}]
    check "lvs $f ($why): want [expr {$want eq "PASS" ? "PASS" : "FAIL($want: ...$pat...)"}]" $ok $v
}
# the fixtures hold what the verdicts rest on
set ex [slurp $N/pin_extra.lvs.txt]
check "lvs pin_extra: netgen's own final result is a match (only the judge fails it)" \
    [expr {[string match "*Final result: Circuits match uniquely.*" $ex] && [string match "*with port errors*" $ex]}] \
    [lindex [regexp -inline -line {^Final result:.*$} $ex] 0]
set tl [slurp $N/tile_s4_l1_match.lvs.txt]
set auto [regexp -all -line {^\S+#\s+\|\(no matching pin\)} $tl]
check "lvs tile_s4_l1_match: holds unmatched Magic-named subcell ports" [expr {$auto > 0}] "$auto rows"
# planted: one of those ports given a design name must fail; a truncated log, no json, no log
regexp -line {^(\S+#)(\s+\|\(no matching pin\))} $tl -> pn rest
set f [plant tile_stray.lvs.txt [regsub -line "^[string map {# \\#} $pn]\\s+\\|\\(no matching pin\\)" $tl "STRAY[string repeat " " [expr {[string length $pn] - 5}]]$rest"]]
set v [::tst::chk::lvs_judge $f $N/tile_s4_l1_match.lvs.json]
check "lvs planted: tiled log with a named subcell pin unmatched: FAIL(pins: ...STRAY...)" [string match "FAIL(pins:*STRAY*" $v] $v
set m [slurp $N/match.lvs.txt]
set f [plant cut.lvs.txt [string range $m 0 [expr {[string first "Final result:" $m] - 1}]]]
set v [::tst::chk::lvs_judge $f $N/match.lvs.json]
check "lvs planted: log cut before its final result: FAIL(run: ...)" [string match "FAIL(run:*" $v] $v
set v [::tst::chk::lvs_judge $N/match.lvs.txt $tmp/none.json]
check "lvs planted: matching log without its json: FAIL(run: ...)" [string match "FAIL(run:*" $v] $v
set v [::tst::chk::lvs_judge $tmp/none.log $N/match.lvs.json]
check "lvs planted: no log: FAIL(run: ...)" [string match "FAIL(run:*" $v] $v
set f [plant badnet.lvs.json [regsub {"badnets": \[\s*\]} [slurp $N/match.lvs.json] {"badnets": [ ["x"] ]}]]
set v [::tst::chk::lvs_judge $N/match.lvs.txt $f]
check "lvs planted: matching log, json with a bad net: FAIL(topology: ...)" [string match "FAIL(topology:*" $v] $v

# ---- KLayout lyrdb: lyrdb_cats, the gate counts every item --------------------------------
# KLayout's report databases are tool output and are not committed: the kit deck is run here on
# tst_predrv through fault 4's own plant (tests/faults/drc_spacing.tcl, ~12 s): the unplanted
# copy's report and the report of the copy with metal1 planted 0.07 um from its neighbour.
source [file join $root tests faults lib.tcl]
source [file join $root tests faults drc_spacing.tcl]
::tst::flt::drc::run test_parsers_klayout tst_predrv
set K [file join $root build faults test_parsers_klayout]
proc items {cats} { set n 0; dict for {k c} $cats { incr n $c }; return $n }
set c [::tst::chk::lyrdb_cats $K/control/tst_predrv.lyrdb]
check "klayout unplanted tst_predrv: no item (its rule categories are not counted)" [expr {[items $c] == 0 && [regexp -all {<category>} [slurp $K/control/tst_predrv.lyrdb]] > 0}] "{$c}"
set c [::tst::chk::lyrdb_cats $K/tst_predrv.lyrdb]
check "klayout planted tst_predrv: NOT clean, one m1.2 item" [expr {[items $c] == 1 && [dict exists $c m1.2]}] "{$c}"
set t [slurp $K/tst_predrv.lyrdb]
regexp {\n  <item>.*?</item>} $t it
set f [plant two.lyrdb [string map [list $it "$it$it"] $t]]
set c [::tst::chk::lyrdb_cats $f]
check "klayout planted: the m1.2 item twice: 2 items" [expr {[items $c] == 2}] "{$c}"
# planted: reports that are not whole and well formed must raise an error naming what is wrong
# (the callers fail on it), never count as 0 items; the whole report cut right after
# </report-database> (just inside) still reads
set t0 [slurp $K/control/tst_predrv.lyrdb]
set t1 [slurp $K/tst_predrv.lyrdb]
set end [expr {[string last "</report-database>" $t1] + [string length "</report-database>"]}]
foreach {name text pat why} [list \
    empty.lyrdb    ""                                                         {not a report database*the file is empty*} "an empty file" \
    cut.lyrdb      [string range $t0 0 [expr {[string first "<items>" $t0] + 7}]]   {cut short (*<items> not closed*} "the clean report cut inside <items>" \
    cutitem.lyrdb  [string range $t1 0 [expr {[string first "<category>'m1.2'" $t1] + 9}]] {cut short (*<item>*} "the m1.2 report cut inside its <item>" \
    cutend.lyrdb   [string range $t1 0 $end-2]                                {cut short (<report-database> not closed*} "the m1.2 report one character short of </report-database>" \
    garbage.lyrdb  "\x00\x13garbage \x7f<<\n[string repeat {#@!} 40]\n"     {not a report database*} "garbage" \
    nocat.lyrdb    [regsub {<category>'m1.2'</category>} $t1 {}]              {an <item> with no <category>*} "an <item> without its <category>" \
    undecl.lyrdb   [regsub {<category>'m1.2'</category>} $t1 {<category>'m9.9'</category>}] {*category 'm9.9' that <categories> does not declare*} "an <item> of a category not declared" \
    noitems.lyrdb  [regsub {<items>.*</items>} $t0 {}]                        {no <items> section}    "the clean report without <items>" \
    nocats.lyrdb   [regsub {<categories>.*</categories>} $t0 {}]              {no <categories> section} "the clean report without <categories>" \
    stray.lyrdb    [regsub {<cell>tst_predrv</cell>} $t1 {<cell>tst_pre<drv</cell>}] {garbled near line*} "a stray '<' inside the report" \
] {
    set rc [catch {::tst::chk::lyrdb_cats [plant $name $text]} e]
    check "klayout planted: $why: error \"...$pat...\"" [expr {$rc == 1 && [string match "KLayout report $name: $pat" $e]}] [expr {$rc ? $e : "no error, {$e}"}]
}
set rc [catch {::tst::chk::lyrdb_cats $tmp/none.lyrdb} e]
check "klayout planted: no report file: error \"...missing\"" [expr {$rc == 1 && $e eq "KLayout report none.lyrdb: missing"}] [expr {$rc ? $e : "no error, {$e}"}]
set rc [catch {::tst::chk::lyrdb_cats [plant whole.lyrdb [string range $t1 0 $end-1]]} c]
check "klayout planted: the m1.2 report cut right after </report-database> (just inside): one m1.2 item" [expr {$rc == 0 && [items $c] == 1 && [dict exists $c m1.2]}] "{$c}"

# ---- Magic DRC output: magic_drc, the gate is count == 0 -----------------------------------
foreach f {drc_clean leafcheck_clean tile_s4_l1_clean} {
    set r [::tst::chk::magic_drc [slurp $fx/magic/$f.txt]]
    check "magic $f: count 0, no rule" [expr {[dict get $r count] == 0 && [dict size [dict get $r why]] == 0}] $r
}
set r [::tst::chk::magic_drc [slurp $fx/magic/drc_met1_2.txt]]
set rule [lsearch -inline [dict keys [dict get $r why]] *(met1.2)]
check "magic drc_met1_2: NOT clean, rule met1.2 with its boxes (not the boxes in the rule name)" \
    [expr {[dict get $r count] > 0 && $rule eq "Metal1 spacing < 0.14um (met1.2)" && [dict get $r why $rule] == 7}] $r
set r [::tst::chk::magic_drc [regsub -line {^RESULT drc .*$} [slurp $fx/magic/drc_clean.txt] {}]]
check "magic planted: output without its count line (Magic stopped): count -1, not clean" [expr {[dict get $r count] == -1 && [dict get $r problem] eq "printed no count"}] $r
# count 0 beside rule lines that list boxes: no verdict (the tiler's DRC step, leafcheck, faults)
set met [slurp $fx/magic/drc_met1_2.txt]
set r [::tst::chk::magic_drc [regsub -line {^RESULT drc .*$} $met {RESULT drc 0}]]
check "magic planted: count 0 beside the met1.2 rule lines: count -1 (\"count 0 but 7 box(es)\")" \
    [expr {[dict get $r count] == -1 && [string match "count 0 but 7 box(es)*" [dict get $r problem]]}] $r
# the loaded cell's box: empty (Magic could not read the cell and loaded an empty one) is no
# verdict; a cell with area, clean, passes
set clean [slurp $fx/magic/drc_clean.txt]
foreach bx {{0 0 0 0} {0 0 1 1}} {
    set r [::tst::chk::magic_drc "RESULT cellbox $bx\n$clean"]
    check "magic planted: clean count on an empty cell (cellbox $bx, Magic's box of a new cell): count -1, not clean" \
        [expr {[dict get $r count] == -1 && [string match "the checked cell is empty*" [dict get $r problem]]}] $r
}
set r [::tst::chk::magic_drc "RESULT cellbox 0 0 1 2\n$clean"]
check "magic planted: clean count on a cell of 1 x 2 units (just inside): count 0" [expr {[dict get $r count] == 0 && [dict get $r problem] eq ""}] $r

# ---- CACE summary.md: bench/cace_run.tcl ::tst::cr::verdicts -------------------------------
namespace eval ::tst::cr { variable lib 1 }
source [file join $root bench cace_run.tcl]
set S $fx/cace/summary_ci.md
set v [::tst::cr::verdicts $S]
set st {}; foreach x $v { dict incr st [lindex $x 2] }
set conds [lsort -unique [lmap x $v {lindex $x 0}]]
check "cace summary_ci.md: 27 results at 3 conditions, all Pass" [expr {[llength $v] == 27 && [llength $conds] == 3 && $st eq {Pass 27}}] "[llength $v] results, {$st}, [llength $conds] conditions"
set tt [lsearch -inline -index 1 [lsearch -all -inline -index 0 $v {Transient rows at tt 27 C 1.8 V}] vod_0]
check "cace summary_ci.md: tt vod_0 values (min typ max) 0.318443 each" [expr {[lrange $tt 3 5] eq {0.318443 0.318443 0.318443}}] $tt
set eh [lsearch -inline -index 1 $v eye_h_0]
check "cace summary_ci.md: eye_h_0 has no max value (zero-width-space cell -> blank)" [expr {[lindex $eh 5] eq "" && [lindex $eh 3] ne ""}] $eh
# planted: one result Fail, one result Error (CACE's status when it could not compute it)
set t [slurp $S]
set lines [split $t \n]
set i [lsearch -regexp $lines {\| settle_0 .*Pass}]
set j [lsearch -regexp $lines {\| eye_w_0 .*Pass}]
foreach {k to} [list $i "Fail ❌" $j "Error ❗"] { lset lines $k [regsub {Pass ✅} [lindex $lines $k] $to] }
set v [::tst::cr::verdicts [plant summary.md [join $lines \n]]]
set st {}; foreach x $v { dict incr st [lindex $x 2] }
check "cace planted: one row Fail, one row Error: both kept (27 results: 25 Pass, 1 Fail, 1 Error)" \
    [expr {[llength $v] == 27 && [dict get $st Pass] == 25 && [dict exists $st Fail] && [dict exists $st Error]}] "{$st}"

puts [format "test_parsers: %.1f s" [expr {([clock milliseconds]-$t00)/1e3}]]
puts "test_parsers: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
