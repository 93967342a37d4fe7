#!/usr/bin/env tclsh
# The layout structure check (compiler/tiler/structure.tcl) must fail on a layout that breaks one
# of its rules, for that rule's reason, and pass on the original (.mag and .gds).
#   tclsh tests/test_structure.tcl ?N L? ?-cases {row lane input}?
#     (default 4 1 and every set that applies: lane needs L >= 2; builds the tile if missing)
# Copies the tiled top + lane .mag into build/structtest/<cell>/<case>/ and edits the copy with
# Magic, which also writes the copy's GDS; the check runs on each .mag and each .gds. Every FAIL
# line of a planted case must be one the case allows (its own finding, not a side effect).
# row (the lane cell, every lane row):
#   nodummy   right edge dummy XDR deleted                     -> right edge dummy missing
#   nodummyl  left edge dummy XDL deleted                      -> left edge dummy missing
#   extra     one slice too many: everything right of the last slice (right dummy, termination,
#             CMFB, the ring's right side) stretched right by one slice pitch, a tst_slice put in
#             the opening                                       -> N+1 tst_slice instances
#   short     one slice too few: the last slice deleted, the same part stretched left by one
#             pitch                                             -> N-1 tst_slice instances
#   noring    the ring's left bar erased (diffusion and contacts) -> guard ring not closed
#   nocontact the ring's right bar keeps its diffusion, its contacts erased -> no tap contacts on
#             its right side
#   gap       a cut through the ring's bottom bar as wide as the kit's minimum tap spacing
#             (difftap.3 of the KLayout deck)                   -> guard ring not closed
# lane (L >= 2; the top cell): one lane row points at a variant of the lane cell, the other rows
# keep the original and must pass (their lane lines PASS, no finding names them):
#   lanedummy the variant (lane XL<L-2>) without its right edge dummy -> only that lane named
#   laneshort the variant (lane XL1) one slice too few (as short) -> only that lane named
#   lanemiss  the last lane row deleted                          -> L-1 lane rows, the only finding
#   laneextra a copy of the last lane row one lane pitch above it -> L+1 lane rows, the only finding
# input (a check that cannot read its input fails, exit 2, one line naming the reason):
#   a missing .mag / .gds; a GDS cut in half, one without its last record (ENDLIB, 4 bytes),
#   random bytes named .gds, the view GDS read for a cell it does not hold; the top .mag without
#   its lane's .mag; the lane .mag without its last line (`<< end >>`), cut in half, empty, with
#   one rect line garbled (a letter in a number), with an unknown line; inside: the view GDS
#   padded with zeros to a 2048-byte block after ENDLIB (allowed by the format) passes.
# The slice pitch comes from layout/contract.tcl, the spacing from the kit; geometry from the
# lane cell as the checker parses it.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set pos {}; set sets {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-cases"} { set sets [lindex $argv [incr i]]; continue }
    lappend pos $a
}
lassign [expr {[llength $pos] ? $pos : {4 1}}] n l
if {![string is integer -strict $n] || ![string is integer -strict $l] || [llength $pos] ni {0 2} || [llength [lmap s $sets {expr {$s in {row lane input} ? [continue] : $s}}]]} {
    puts stderr "usage: tclsh tests/test_structure.tcl ?N L? ?-cases {row lane input}?"; exit 2
}
if {![llength $sets]} { set sets [expr {$l >= 2 ? {row lane input} : {row input}}] }
if {"lane" in $sets && $l < 2} { puts stderr "test_structure: error: lane cases need L >= 2 (got $l)"; exit 2 }
set cell tst_tx_s${n}_l$l; set lane tst_lane_s$n
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set src build/tile/$cell
set gds build/views/$cell/gds/$cell.gds
if {![file exists $src/$cell.mag] || ![file exists $gds]} {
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
# run the check on FILE (as CELL): exit code WANT, output matching PATTERN; every FAIL line must
# match ONLY (when given); the lane rows in PASS must have a PASS lane line and no FAIL line
proc check {what file want pattern {only ""} {pass {}} {as ""}} {
    global cell fails
    set rc [catch {exec tclsh compiler/tiler/structure.tcl $file [expr {$as eq "" ? $cell : $as}] 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $out {} out
    set why {}
    if {$code != $want} { lappend why "exit $code" }
    if {![regexp -- $pattern $out]} { lappend why "no '$pattern'" }
    foreach f [regexp -all -line -inline {^FAIL .*$} $out] {
        if {$only ne "" && ![regexp -- $only $f]} { lappend why "unexpected finding: $f" }
        foreach p $pass { if {[string match "*lane $p (*" $f]} { lappend why "lane $p named: $f" } }
    }
    foreach p $pass { if {![regexp -line "^  lane $p +\\S+ +PASS\$" $out]} { lappend why "lane $p not PASS" } }
    if {$code == 2 && [llength [split [string trim $out] \n]] != 1} { lappend why "not one error line" }
    set ok [expr {![llength $why]}]
    puts [format "%-5s %-62s exit %s (want %s)%s" [expr {$ok ? "ok" : "FAIL"}] $what $code $want [expr {$ok ? "" : " -- [join $why {; }]"}]]
    foreach line [split $out \n] { puts "      $line" }
    if {!$ok} { incr fails }
}
proc magic {dir script} {
    set fh [open $dir/edit.tcl w]
    puts $fh "# deliberate test bug (tests/test_structure.tcl): an edit planted into a copy under build/, never into the product\ncd [list $dir]\n$script\nquit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $dir/edit.tcl </dev/null 2>@1} txt
    set fh [open $dir/edit.log w]; puts $fh $txt; close $fh
}
proc spitb {f d} { set fh [open $f wb]; puts -nonewline $fh $d; close $fh }
proc slurpb {f} { set fh [open $f rb]; set d [read $fh]; close $fh; return $d }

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
set edit(nodummy) "select cell XDR\ndelete"
set edit(short) "select cell $lastinst\ndelete\nselect clear\n$right\nstretch w ${pitch}i"

# row cases: edit of the lane cell, what, the finding, the findings allowed
set cases [list \
    nodummy   $edit(nodummy) \
        "right edge dummy deleted" {right edge dummy missing} {right edge dummy missing|: 1 tst_slice_dummy instances, expected 2} \
    nodummyl  "select cell XDL\ndelete" \
        "left edge dummy deleted" {left edge dummy missing} {left edge dummy missing|: 1 tst_slice_dummy instances, expected 2} \
    extra     "$right\nstretch e ${pitch}i\nselect clear\n::magic::box values ${lx2}i ${ly1}i [expr {$lx2+$pitch}]i ${ly2}i\ngetcell tst_slice\nidentify XSX" \
        "one slice too many (row stretched, slice added)" "[expr {$n+1}] tst_slice instances, expected $n" "[expr {$n+1}] tst_slice instances, expected $n\$" \
    short     $edit(short) \
        "one slice too few (last slice deleted, row closed)" "[expr {$n-1}] tst_slice instances, expected $n" "[expr {$n-1}] tst_slice instances, expected $n\$" \
    noring    "::magic::box values ${blx1}i ${Y1}i ${blx2}i ${Y2}i\nerase psubdiff\nerase psubdiffcont" \
        "left side of guard ring cut" {guard ring not closed} {guard ring not closed around the slice row dummy..dummy$|no tap contacts on its left side$} \
    nocontact "::magic::box values ${brx1}i ${Y1}i ${brx2}i ${Y2}i\nerase psubdiffcont\npaint psubdiff" \
        "right side of guard ring without contacts" {guard ring has no tap contacts on its right side} {guard ring has no tap contacts on its right side$} \
    gap       "::magic::box values ${gx}i ${bby1}i [expr {$gx+$gapu}]i ${bby2}i\nerase psubdiff\nerase psubdiffcont" \
        [format "ring gap %.3f um (difftap.3) in the bottom bar" [expr {$gapu*$unit}]] {guard ring not closed} {guard ring not closed around the slice row dummy..dummy$} \
]
set base build/structtest/$cell
file delete -force $base
file mkdir $base/orig
foreach f [list $cell $lane] { file copy $src/$f.mag $base/orig/ }
check "original (.mag)"             $base/orig/$cell.mag 0 {: PASS}
check "original (.gds view)"        $gds 0 {: PASS}

if {"row" in $sets} {
    foreach {c ed what want only} $cases {
        file mkdir $base/$c
        foreach f [list $cell $lane] { file copy $src/$f.mag $base/$c/ }
        magic $base/$c "load $lane -silent\n$ed\nselect clear\nsave $lane\nload $cell -silent\ngds write $cell.gds"
    }
    foreach {c ed what want only} $cases {
        # the plant must have happened (the copy's lane differs from the original)
        if {![file exists $base/$c/$cell.gds] || [::tst::chk::slurp $base/$c/$lane.mag] eq [::tst::chk::slurp $src/$lane.mag]} {
            puts "FAIL  $what: not planted (see $base/$c/edit.log)"; incr fails; continue
        }
        check "$what (.mag)" $base/$c/$cell.mag 1 $want $only
        check "$what (.gds)" $base/$c/$cell.gds 1 $want $only
    }
}

if {"lane" in $sets} {
    # the lane rows of the top as the checker reads them: XL<k> -> bbox in the top
    set top [::tst::struct::parse $src/$cell.mag]
    set rows {}
    foreach u [dict get $top uses] { if {[dict get $u cell] eq $lane} { dict set rows [dict get $u inst] [::tst::struct::xf [dict get $u tr] [dict get $u box]] } }
    set names [lsort -dictionary [dict keys $rows]]
    if {[llength $names] != $l} { puts "FAIL  $cell has [llength $names] $lane rows, not $l"; incr fails; set names {} }
    if {[llength $names]} {
        set lastrow [lindex $names end]
        lassign [dict get $rows $lastrow] rx1 ry1
        set lpitch [expr {$ry1 - [lindex [dict get $rows [lindex $names end-1]] 1]}]
        # the last row's origin in the top (its transform's offsets)
        foreach u [dict get $top uses] { if {[dict get $u inst] eq $lastrow} { lassign [dict get $u tr] - - ox - - oy } }
        # case, variant lane row (or ""), edit of the variant lane, edit of the top, what, finding, findings allowed
        set vd [lindex $names end-1]; set vs XL1
        set lcases [list \
            lanedummy $vd $edit(nodummy) "" \
                "lane $vd -> variant without its right edge dummy" "lane $vd \\(${lane}v\\): .*right edge dummy missing" "lane $vd \\(${lane}v\\): " \
            laneshort $vs $edit(short) "" \
                "lane $vs -> variant one slice too few" "lane $vs \\(${lane}v\\): [expr {$n-1}] tst_slice instances, expected $n" "lane $vs \\(${lane}v\\): [expr {$n-1}] tst_slice instances, expected $n\$" \
            lanemiss "" "" "select cell $lastrow\ndelete" \
                "last lane row $lastrow deleted" "$cell: [expr {$l-1}] lane rows, expected $l" "$cell: [expr {$l-1}] lane rows, expected $l\$" \
            laneextra "" "" "getcell $lane child 0 0 parent ${ox}i [expr {$oy+$lpitch}]i\nidentify XLX" \
                "one lane row too many (a copy of $lastrow one pitch above it)" "$cell: [expr {$l+1}] lane rows, expected $l" "$cell: [expr {$l+1}] lane rows, expected $l\$" \
        ]
        foreach {c v led ted what want only} $lcases {
            set d $base/$c
            file mkdir $d
            foreach f [list $cell $lane] { file copy $src/$f.mag $d/ }
            set s ""
            if {$v ne ""} {
                # the variant lane cell: a copy of the lane under another name, edited; the row's
                # use line in the top pointed at it
                file copy $src/$lane.mag $d/${lane}v.mag
                append s "load ${lane}v -silent\n$led\nselect clear\nsave ${lane}v\n"
                set t [::tst::chk::slurp $d/$cell.mag]
                ::tst::chk::spit $d/$cell.mag [regsub -line "^use $lane +$v\$" $t "use ${lane}v  $v"]
            }
            if {$ted ne ""} { append s "load $cell -silent\n$ted\nselect clear\nsave $cell\n" }
            magic $d "${s}load $cell -silent\ngds write $cell.gds"
            set t [::tst::chk::slurp $d/$cell.mag]
            set planted [expr {[file exists $d/$cell.gds] && ($v eq "" ? $t ne [::tst::chk::slurp $src/$cell.mag] : [regexp -line "^use ${lane}v +$v\$" $t] && [::tst::chk::slurp $d/${lane}v.mag] ne [::tst::chk::slurp $src/$lane.mag])}]
            if {!$planted} { puts "FAIL  $what: not planted (see $d/edit.log)"; incr fails; continue }
            # the other rows must pass: all of them for a variant, the remaining ones otherwise
            set pass [lmap k $names { expr {$k eq $v || ($c eq "lanemiss" && $k eq $lastrow) ? [continue] : $k} }]
            check "$what (.mag)" $d/$cell.mag 1 $want $only $pass
            check "$what (.gds)" $d/$cell.gds 1 $want $only $pass
        }
    }
}

if {"input" in $sets} {
    set d $base/input; file mkdir $d
    set g [slurpb $gds]; set gl [string length $g]
    spitb $d/half.gds [string range $g 0 [expr {$gl/2-1}]]
    spitb $d/noend.gds [string range $g 0 end-4]
    # random bytes (fixed seed) with a first record that is not a HEADER
    expr {srand(7)}
    set junk ""; for {set k 0} {$k < 4096} {incr k} { append junk [binary format c [expr {int(rand()*256)-128}]] }
    spitb $d/junk.gds "\x00\x08\x05\x02[string range $junk 4 end]"
    spitb $d/padded.gds "$g[string repeat \x00 [expr {(2048 - $gl % 2048) % 2048}]]"
    # .mag: the top alone (no lane beside it); the lane cut, emptied, garbled
    set lt [::tst::chk::slurp $src/$lane.mag]
    set lines [split [string trimright $lt \n] \n]
    set rk [lsearch -regexp $lines {^rect -?\d+ -?\d+ (-?\d+) -?\d+$}]
    set garbled [lreplace $lines $rk $rk [regsub {(\d)(\d*)$} [lindex $lines $rk] {\1O}]]
    set unknown [linsert $lines $rk "frobnicate 1 2 3"]
    foreach {c text} [list noend [join [lrange $lines 0 end-1] \n]\n half [string range $lt 0 [expr {[string length $lt]/2}]] \
            empty "" garbled [join $garbled \n]\n unknown [join $unknown \n]\n] {
        file mkdir $d/$c; file copy -force $src/$cell.mag $d/$c/; ::tst::chk::spit $d/$c/$lane.mag $text
    }
    file mkdir $d/nolane; file copy -force $src/$cell.mag $d/nolane/
    check "missing .mag"                                   $d/none.mag 2 {structure: error: no file}
    check "missing .gds"                                   $d/none.gds 2 {structure: error: no file}
    check "GDS cut in half"                                $d/half.gds 2 {structure: error: half.gds: truncated or garbled GDS}
    check "GDS without its last record (ENDLIB)"           $d/noend.gds 2 {structure: error: noend.gds: truncated GDS \(no ENDLIB}
    check "random bytes named .gds"                        $d/junk.gds 2 {structure: error: junk.gds: not a GDS stream}
    check "view GDS read as a cell it does not hold"       $gds 2 "structure: error: $cell.gds: no structure tst_tx_s${n}_l[expr {$l+1}]" {} {} tst_tx_s${n}_l[expr {$l+1}]
    check "top .mag without its lane .mag"                 $d/nolane/$cell.mag 2 "structure: error: cannot find $lane.mag \\(instance XL0 in $cell.mag\\)"
    check "lane .mag without its last line (<< end >>)"   $d/noend/$cell.mag 2 "structure: error: $lane.mag: truncated Magic layout"
    check "lane .mag cut in half"                          $d/half/$cell.mag 2 "structure: error: $lane.mag: truncated Magic layout"
    check "lane .mag empty"                                $d/empty/$cell.mag 2 "structure: error: $lane.mag: not a Magic layout"
    check "lane .mag with a garbled rect line"             $d/garbled/$cell.mag 2 "structure: error: $lane.mag line [expr {$rk+1}]: garbled 'rect "
    check "lane .mag with an unknown line"                 $d/unknown/$cell.mag 2 "structure: error: $lane.mag line [expr {$rk+1}]: unparsed line 'frobnicate"
    check "inside: view GDS zero-padded to a 2048-byte block" $d/padded.gds 0 {: PASS}
}
set dt [format %.1f [expr {([clock milliseconds]-$t00)/1e3}]]
if {$fails} { puts "test_structure $cell: FAIL ($fails; $dt s)"; exit 1 }
puts "test_structure $cell: PASS ($dt s)"
