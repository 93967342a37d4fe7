#!/usr/bin/env tclsh
# The layout structure check (compiler/tiler/structure.tcl) must fail on a layout that breaks one
# of its rules, for that rule's reason, and pass on the original (.mag and .gds).
#   tclsh tests/test_structure.tcl ?N L?     (default 4 1; builds the tile if missing)
# Copies the tiled top + lane .mag into build/structtest/<cell>/<case>/ and edits the copy's lane
# cell with Magic, which also writes the copy's GDS; the check runs on each .mag and each .gds:
#   nodummy    right edge dummy XDR deleted                     -> right edge dummy missing
#   nodummyl   left edge dummy XDL deleted                      -> left edge dummy missing
#   extra      one slice too many: everything right of the last slice (right dummy, termination,
#              CMFB, the ring's right side) stretched right by one slice pitch, a tst_slice put in
#              the opening                                       -> N+1 tst_slice instances
#   short      one slice too few: the last slice deleted, the same part stretched left by one
#              pitch                                             -> N-1 tst_slice instances
#   noring     the ring's left bar erased (diffusion and contacts) -> guard ring not closed
#   nocontact  the ring's right bar keeps its diffusion, its contacts erased -> no tap contacts on
#              its right side
#   gap        a cut through the ring's bottom bar as wide as the kit's minimum tap spacing
#              (difftap.3 of the KLayout deck)                   -> guard ring not closed
# The slice pitch comes from layout/contract.tcl, the spacing from the kit; geometry from the
# lane cell as the checker parses it.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign [expr {[llength $argv] ? $argv : {4 1}}] n l
set cell tst_tx_s${n}_l$l; set lane tst_lane_s$n
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set src build/tile/$cell
if {![file exists $src/$cell.mag] || ![file exists build/views/$cell/gds/$cell.gds]} {
    exec tclsh compiler/tiler/build.tcl $n $l -steps tile >@stdout 2>@stderr
}
source layout/contract.tcl
source layout/lib/checks.tcl
set ::structure_lib 1
source compiler/tiler/structure.tcl
set ::layout_gates_lib 1
source tests/test_layout_gates.tcl        ;# kit_space
set t00 [clock milliseconds]
set fails 0
proc check {what file want pattern} {
    global cell fails
    set rc [catch {exec tclsh compiler/tiler/structure.tcl $file $cell 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set ok [expr {$code == $want && [regexp -- $pattern $out]}]
    puts [format "%-5s %-58s exit %s (want %s)" [expr {$ok ? "ok" : "FAIL"}] $what $code $want]
    foreach line [split $out \n] { puts "      $line" }
    if {!$ok} { incr fails }
}
proc magic {dir script} {
    set fh [open $dir/edit.tcl w]; puts $fh "cd [list $dir]\n$script\nquit -noprompt"; close $fh
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $dir/edit.tcl </dev/null 2>@1} txt
    set fh [open $dir/edit.log w]; puts $fh $txt; close $fh
}

# lane geometry (internal units) as the checker reads it
set m [::tst::struct::parse $src/$lane.mag]
set sl {}; foreach u [dict get $m uses] { if {[dict get $u cell] eq "tst_slice"} { lappend sl [list [dict get $u inst] {*}[::tst::struct::xf [dict get $u tr] [dict get $u box]]] } }
set sl [lsort -integer -index 1 $sl]
lassign [lindex $sl end] lastinst lx1 ly1 lx2 ly2
set pitch [expr {$lx2 - $lx1}]
set unit [expr {[dict get $::tst::contract slice pitch]/double($pitch)}]   ;# um per internal unit
set ring {}; foreach ly {psubdiff psubdiffcont} { lappend ring {*}[dict get $m paint $ly] }
set X1 1e9; set Y1 1e9; set X2 -1e9; set Y2 -1e9
foreach r $ring { lassign $r a b c d; set X1 [expr {min($X1,$a)}]; set Y1 [expr {min($Y1,$b)}]; set X2 [expr {max($X2,$c)}]; set Y2 [expr {max($Y2,$d)}] }
# the ring's bars: its tall rects on the left / right, its wide rects at the bottom
set bl {}; set br {}; set bb {}
foreach r $ring {
    lassign $r a b c d
    if {$d-$b > ($Y2-$Y1)/2} { if {$a < ($X1+$X2)/2} { lappend bl $r } else { lappend br $r } }
    if {$c-$a > ($X2-$X1)/2 && $d < ($Y1+$Y2)/2} { lappend bb $r }
}
proc span {rs i} { list [tcl::mathfunc::min {*}[lmap r $rs {lindex $r $i}]] [tcl::mathfunc::max {*}[lmap r $rs {lindex $r $i+2}]] }
lassign [span $bl 0] blx1 blx2
lassign [span $br 0] brx1 brx2
lassign [span $bb 1] bby1 bby2
set tap [kit_space difftap.3]
set gapu [expr {round($tap/$unit)}]
set gx [expr {($X1+$X2)/2}]
# everything right of the last slice (with the ring's right bar and the ends of its top and bottom bars)
set right "::magic::box values ${lx2}i [expr {$Y1-100}]i [expr {$X2+100000}]i [expr {$Y2+100}]i\nselect area"

set cases [list \
    nodummy   "select cell XDR\ndelete" \
        "right edge dummy deleted" {right edge dummy missing} \
    nodummyl  "select cell XDL\ndelete" \
        "left edge dummy deleted" {left edge dummy missing} \
    extra     "$right\nstretch e ${pitch}i\nselect clear\n::magic::box values ${lx2}i ${ly1}i [expr {$lx2+$pitch}]i ${ly2}i\ngetcell tst_slice\nidentify XSX" \
        "one slice too many (row stretched, slice added)" "[expr {$n+1}] tst_slice instances, expected $n" \
    short     "select cell $lastinst\ndelete\nselect clear\n$right\nstretch w ${pitch}i" \
        "one slice too few (last slice deleted, row closed)" "[expr {$n-1}] tst_slice instances, expected $n" \
    noring    "::magic::box values ${blx1}i ${Y1}i ${blx2}i ${Y2}i\nerase psubdiff\nerase psubdiffcont" \
        "left side of guard ring cut" {guard ring not closed} \
    nocontact "::magic::box values ${brx1}i ${Y1}i ${brx2}i ${Y2}i\nerase psubdiffcont\npaint psubdiff" \
        "right side of guard ring without contacts" {guard ring has no tap contacts on its right side} \
    gap       "::magic::box values ${gx}i ${bby1}i [expr {$gx+$gapu}]i ${bby2}i\nerase psubdiff\nerase psubdiffcont" \
        [format "ring gap %.3f um (difftap.3) in the bottom bar" [expr {$gapu*$unit}]] {guard ring not closed} \
]
set base build/structtest/$cell
file delete -force $base
file mkdir $base/orig
foreach f [list $cell $lane] { file copy $src/$f.mag $base/orig/ }
foreach {c edit what want} $cases {
    file mkdir $base/$c
    foreach f [list $cell $lane] { file copy $src/$f.mag $base/$c/ }
    magic $base/$c "load $lane -silent\n$edit\nselect clear\nsave $lane\nload $cell -silent\ngds write $cell.gds"
}
check "original (.mag)"             $base/orig/$cell.mag 0 {: PASS}
check "original (.gds view)"        build/views/$cell/gds/$cell.gds 0 {: PASS}
foreach {c edit what want} $cases {
    # the plant must have happened (the copy's lane differs from the original)
    if {![file exists $base/$c/$cell.gds] || [::tst::chk::slurp $base/$c/$lane.mag] eq [::tst::chk::slurp $src/$lane.mag]} {
        puts "FAIL  $what: not planted (see $base/$c/edit.log)"; incr fails; continue
    }
    check "$what (.mag)" $base/$c/$cell.mag 1 $want
    check "$what (.gds)" $base/$c/$cell.gds 1 $want
}
set dt [format %.1f [expr {([clock milliseconds]-$t00)/1e3}]]
if {$fails} { puts "test_structure $cell: FAIL ($fails; $dt s)"; exit 1 }
puts "test_structure $cell: PASS ($dt s)"
