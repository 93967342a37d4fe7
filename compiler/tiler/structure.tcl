#!/usr/bin/env tclsh
# Layout structure check of a tiled transmitter (issue 4): what R-C extraction cannot see.
#
#   tclsh compiler/tiler/structure.tcl LAYOUT CELL ?-n N? ?-l L?
#     LAYOUT  a .mag (the top cell's file; child cells are found as Magic finds them: the path
#             on the `use` line, else the directory of the parent file, else <repo>/mag) or a
#             .gds (read by Magic into a scratch dir under build/tile/, then the same check)
#     CELL    top cell name; N and L default from tst_tx_s<N>_l<L>
#   exit 0: PASS, 1: FAIL (one `FAIL ...` line per finding, then one line per lane row),
#   2: usage or read error (one `structure: error:` line): a missing file, a .gds that is not one
#   whole stream holding CELL, a .mag that is not one whole Magic layout or has an unparsed or
#   garbled line, a child cell (lane) whose .mag cannot be found.
#
# Checks, per lane row (an instance of a cell that instantiates tst_slice directly; findings name
# the instance path and its cell, `lane XL2 (tst_lane_s4): ...`, so one bad row among L is named):
#   * slices: exactly N tst_slice instances, abutted in one row;
#   * edge dummies: a tst_slice_dummy abutting the first slice on the left and one abutting the
#     last slice on the right, same y span;
#   * guard ring: the lane cell's own p-tap diffusion (psubdiff) encloses the row dummy..dummy
#     as a closed ring (flood fill from the row over the compressed grid of psubdiff rects must
#     not escape), with tap contacts (psubdiffcont) on all four sides.
#   * the top holds exactly L lane rows.
# Also usable as a library: `source structure.tcl` with ::structure_lib set defines
# ::tst::struct::check {magfile cell n l} -> list of findings (empty = pass; errors as Tcl errors),
# the lane rows it found in ::tst::struct::lanes.
namespace eval ::tst::struct {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cache [dict create]
    variable lanes {}
}
source [file join $::tst::struct::root layout contract.tcl]

# parse a .mag: {scale paint {layer {rects}} uses {{cell inst dir transform box} ..}}. Strict: a
# file that is not a whole Magic layout (first line `magic`, last `<< end >>`), an unparsed or
# garbled line and an arrayed use are errors (the check cannot judge what it cannot read)
proc ::tst::struct::parse {file} {
    variable cache
    if {[dict exists $cache $file]} { return [dict get $cache $file] }
    set tail [file tail $file]
    if {![file isfile $file] || ![file readable $file]} { error "$tail: cannot read $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    set lines [split [string trimright $t \n] \n]
    if {[lindex $lines 0] ne "magic"} { error "$tail: not a Magic layout (first line '[string range [lindex $lines 0] 0 39]', want 'magic')" }
    if {[lindex $lines end] ne "<< end >>"} { error "$tail: truncated Magic layout (last line '[string range [lindex $lines end] 0 39]', want '<< end >>')" }
    set k [expr {[regexp -line {^magscale 1 2$} $t] ? 1 : 2}]
    set paint [dict create]; set uses {}; set layer ""; set cur ""; set ln 0
    foreach line $lines {
        incr ln
        set bad "$tail line $ln: garbled '[string range $line 0 59]'"
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$cur ne ""} { error "$tail line $ln: use [dict get $cur inst] has no box line" }
            continue
        }
        if {$cur ne ""} {
            # a use block: timestamp, transform, box (which ends it)
            if {[regexp {^timestamp \d+$} $line]} continue
            if {[regexp {^array } $line]} { error "$tail line $ln: arrayed use [dict get $cur inst] (the check counts single instances)" }
            if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> ta tb tc td te tf]} {
                dict set cur tr [list $ta $tb $tc $td $te $tf]; continue
            }
            if {![regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d] || ![dict exists $cur tr]} { error $bad }
            dict set cur box [list [expr {$a*$k}] [expr {$b*$k}] [expr {$c*$k}] [expr {$d*$k}]]
            lassign [dict get $cur tr] ta tb tc td te tf
            dict set cur tr [list $ta $tb [expr {$tc*$k}] $td $te [expr {$tf*$k}]]
            lappend uses $cur; set cur ""
            continue
        }
        switch -- [lindex [split $line] 0] {
            use {
                if {![regexp {^use (\S+)\s+(\S+)(?:\s+(\S+))?$} $line -> c nm p]} { error $bad }
                set cur [dict create cell $c inst $nm path $p]; set layer ""
            }
            rect {
                if {$layer eq "" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} { error $bad }
                dict lappend paint $layer [list [expr {$a*$k}] [expr {$b*$k}] [expr {$c*$k}] [expr {$d*$k}]]
            }
            magic - tech - magscale - timestamp - string - flabel - rlabel - label - port {}
            default { error "$tail line $ln: unparsed line '[string range $line 0 59]'" }
        }
    }
    set r [dict create paint $paint uses $uses dir [file dirname [file normalize $file]]]
    dict set cache $file $r
    return $r
}
proc ::tst::struct::find {c usepath pdir} {
    variable root
    foreach d [list $usepath $pdir [file join $root mag]] {
        if {$d ne "" && [file exists [file join $d $c.mag]]} { return [file normalize [file join $d $c.mag]] }
    }
    return ""
}
proc ::tst::struct::xf {tr r} {
    lassign $tr a b c d e f; lassign $r x1 y1 x2 y2
    set p1x [expr {$a*$x1+$b*$y1+$c}]; set p1y [expr {$d*$x1+$e*$y1+$f}]
    set p2x [expr {$a*$x2+$b*$y2+$c}]; set p2y [expr {$d*$x2+$e*$y2+$f}]
    list [expr {min($p1x,$p2x)}] [expr {min($p1y,$p2y)}] [expr {max($p1x,$p2x)}] [expr {max($p1y,$p2y)}]
}
# the same union in fewer rects: touching rects of one y span joined in x, of one x span in y,
# until nothing joins (a ring read back from GDS comes as thousands of rects split at each
# contact cut; the fill below visits every cell of their grid)
proc ::tst::struct::merge {rects} {
    set n -1
    while {[llength $rects] != $n} {
        set n [llength $rects]
        foreach {lo hi} {0 2 1 3} {
            set o {}; set g [dict create]
            foreach r $rects {
                set r [expr {$lo == 0 ? $r : [list {*}[lrange $r 1 1] {*}[lrange $r 0 0] {*}[lrange $r 3 3] {*}[lrange $r 2 2]]}]
                dict lappend g [list [lindex $r 1] [lindex $r 3]] $r
            }
            dict for {k rs} $g {
                set cur ""
                foreach r [lsort -integer -index 0 $rs] {
                    if {$cur ne "" && [lindex $r 0] <= [lindex $cur 2]} { lset cur 2 [expr {max([lindex $cur 2], [lindex $r 2])}]; continue }
                    if {$cur ne ""} { lappend o $cur }
                    set cur $r
                }
                lappend o $cur
            }
            set rects [expr {$lo == 0 ? $o : [lmap r $o { list [lindex $r 1] [lindex $r 0] [lindex $r 3] [lindex $r 2] }]}]
        }
    }
    return $rects
}
# closed-ring test: rects of the ring layer, region R inside; 1 if R cannot reach the outside
proc ::tst::struct::encloses {rects R} {
    lassign $R rx1 ry1 rx2 ry2
    set xs [list $rx1 $rx2]; set ys [list $ry1 $ry2]
    foreach r $rects { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs]+1}]; set ny [expr {[llength $ys]+1}]
    set k 0; foreach v $xs { set ix($v) [incr k] }
    set k 0; foreach v $ys { set iy($v) [incr k] }
    # cell (i,j) spans xs(i-1)..xs(i); i=0 / i=nx-1 (j likewise) are the unbounded outside
    array set blk {}
    foreach r $rects {
        lassign $r a b c d
        for {set i [expr {$ix($a)+0}]} {$i < $ix($c)} {incr i} { for {set j $iy($b)} {$j < $iy($d)} {incr j} { set blk([expr {$i+1}],[expr {$j+1}]) 1 } }
    }
    # R's cells count as reached; the fill starts from the cells just outside R
    set i1 [expr {$ix($rx1)+1}]; set i2 $ix($rx2); set j1 [expr {$iy($ry1)+1}]; set j2 $iy($ry2)
    array set seen {}
    set todo {}
    for {set i $i1} {$i <= $i2} {incr i} {
        set seen($i,$j1) 1; set seen($i,$j2) 1
        foreach j [list [expr {$j1-1}] [expr {$j2+1}]] { if {![info exists blk($i,$j)]} { set seen($i,$j) 1; lappend todo $i $j } }
    }
    for {set j $j1} {$j <= $j2} {incr j} {
        set seen($i1,$j) 1; set seen($i2,$j) 1
        foreach i [list [expr {$i1-1}] [expr {$i2+1}]] { if {![info exists blk($i,$j)]} { set seen($i,$j) 1; lappend todo $i $j } }
    }
    # depth-first: an open ring is found as soon as the fill reaches the outside
    while {[llength $todo]} {
        set j [lindex $todo end]; set i [lindex $todo end-1]; set todo [lreplace $todo[set todo {}] end-1 end]
        if {$i <= 0 || $j <= 0 || $i >= $nx-1 || $j >= $ny-1} { return 0 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {$a >= $i1 && $a <= $i2 && $b >= $j1 && $b <= $j2} continue
            if {![info exists seen($a,$b)] && ![info exists blk($a,$b)]} { set seen($a,$b) 1; lappend todo $a $b }
        }
    }
    return 1
}
# one lane cell: its findings (check names the lane instance)
proc ::tst::struct::lane {m n} {
    set out {}
    set sl {}; set du {}
    foreach u [dict get $m uses] {
        set b [xf [dict get $u tr] [dict get $u box]]
        if {[dict get $u cell] eq "tst_slice"} { lappend sl $b }
        if {[dict get $u cell] eq "tst_slice_dummy"} { lappend du [list $b [dict get $u inst]] }
    }
    if {[llength $sl] != $n} { lappend out "[llength $sl] tst_slice instances, expected $n" }
    if {![llength $sl]} { return $out }
    set sl [lsort -integer -index 0 $sl]
    for {set k 1} {$k < [llength $sl]} {incr k} {
        if {[lindex $sl $k 0] != [lindex $sl $k-1 2] || [lindex $sl $k 1] != [lindex $sl 0 1]} { lappend out "slices not abutted in one row (slice $k)" }
    }
    set first [lindex $sl 0]; set last [lindex $sl end]
    set L ""; set R ""
    foreach d $du {
        lassign $d b nm
        if {[lindex $b 1] != [lindex $first 1] || [lindex $b 3] != [lindex $first 3]} continue
        if {[lindex $b 2] == [lindex $first 0]} { set L $b }
        if {[lindex $b 0] == [lindex $last 2]} { set R $b }
    }
    if {$L eq ""} { lappend out "no tst_slice_dummy abutting the first slice (left edge dummy missing)" }
    if {$R eq ""} { lappend out "no tst_slice_dummy abutting the last slice (right edge dummy missing)" }
    if {[llength $du] != 2} { lappend out "[llength $du] tst_slice_dummy instances, expected 2" }
    # the row to enclose: dummy..dummy (slices only if a dummy is missing)
    set x1 [expr {$L ne "" ? [lindex $L 0] : [lindex $first 0]}]
    set x2 [expr {$R ne "" ? [lindex $R 2] : [lindex $last 2]}]
    set row [list $x1 [lindex $first 1] $x2 [lindex $first 3]]
    set p [dict get $m paint]
    set diff {}; foreach l {psubdiff psubdiffcont} { if {[dict exists $p $l]} { lappend diff {*}[dict get $p $l] } }
    if {![llength $diff]} {
        lappend out "guard ring missing (no p-tap diffusion in the lane cell)"
    } elseif {![encloses [merge $diff] $row]} {
        lappend out "guard ring not closed around the slice row dummy..dummy"
    }
    set ct [expr {[dict exists $p psubdiffcont] ? [dict get $p psubdiffcont] : {}}]
    lassign $row rx1 ry1 rx2 ry2
    foreach {side test} {
        bottom {$d <= $ry1 && $c > $rx1 && $a < $rx2}
        top    {$b >= $ry2 && $c > $rx1 && $a < $rx2}
        left   {$c <= $rx1 && $d > $ry1 && $b < $ry2}
        right  {$a >= $rx2 && $d > $ry1 && $b < $ry2}
    } {
        set ok 0
        foreach r $ct { lassign $r a b c d; if $test { set ok 1; break } }
        if {!$ok} { lappend out "guard ring has no tap contacts on its $side side" }
    }
    return $out
}
# a whole GDS stream holding structure CELL, or an error: every record's length read from its
# header (4 bytes: length, type), HEADER first, ENDLIB (type 4) last at the end of the file
# (zero padding after it allowed); Magic reads a truncated stream as far as it goes and writes
# what it got without complaint
proc ::tst::struct::gdscheck {file cell} {
    set tail [file tail $file]
    if {![file isfile $file] || ![file readable $file]} { error "$tail: cannot read $file" }
    set fh [open $file rb]; set d [read $fh]; close $fh
    set sz [string length $d]; set off 0; set names {}; set end 0
    while {$off + 4 <= $sz} {
        binary scan $d @${off}Sucu len type
        if {$off == 0 && $type != 0} { error "$tail: not a GDS stream (first record type $type, want HEADER)" }
        if {$len < 4 || $len % 2 || $off + $len > $sz} { error "$tail: truncated or garbled GDS (record of length $len at byte $off of $sz)" }
        if {$type == 6} { binary scan $d @[expr {$off+4}]a[expr {$len-4}] nm; lappend names [string trimright $nm \0] }
        incr off $len
        if {$type == 4} { set end 1; break }
    }
    if {!$end} { error "$tail: truncated GDS (no ENDLIB record; $sz bytes)" }
    if {[string trim [string range $d $off end] \0] ne ""} { error "$tail: garbled GDS ([expr {$sz-$off}] bytes after ENDLIB)" }
    if {$cell ni $names} { error "$tail: no structure $cell in the GDS ([llength $names] structures)" }
}
# findings of the layout FILE (top CELL, N slices, L lanes); every lane row found is kept in
# ::tst::struct::lanes as {instance-path lane-cell findings} (a lane cell used by several rows
# is judged once). A child cell that cannot be found or read is an error.
proc ::tst::struct::check {file cell n l} {
    variable lanes
    set out {}; set lanes {}; set judged [dict create]
    set stack [list [list [file normalize $file] ""]]
    while {[llength $stack]} {
        set stack [lassign $stack e]; lassign $e f path
        set m [parse $f]
        set lc [file rootname [file tail $f]]
        set haslice 0
        foreach u [dict get $m uses] { if {[dict get $u cell] eq "tst_slice"} { set haslice 1 } }
        if {$haslice} {
            if {![dict exists $judged $f]} { dict set judged $f [lane $m $n] }
            lappend lanes [list [expr {$path eq "" ? $lc : $path}] $lc [dict get $judged $f]]
            continue
        }
        foreach u [dict get $m uses] {
            set c [dict get $u cell]
            # the tiler's leaf cells but the slice are not descended (tst_bgr refers to the kit's PNP by path)
            if {$c ne "tst_slice" && $c in [concat [dict get $::tst::contract lane cells] [dict get $::tst::contract shared cells]]} continue
            set cf [find $c [dict get $u path] [dict get $m dir]]
            if {$cf eq ""} { error "cannot find $c.mag (instance [dict get $u inst] in [file tail $f])" }
            lappend stack [list $cf [string trimleft "$path/[dict get $u inst]" /]]
        }
    }
    set lanes [lsort -dictionary -index 0 $lanes]
    if {[llength $lanes] != $l} { lappend out "$cell: [llength $lanes] lane rows, expected $l" }
    foreach ln $lanes { lassign $ln p c fs; foreach x $fs { lappend out "lane $p ($c): $x" } }
    return $out
}

if {[info exists ::structure_lib]} return
proc usage {m} { puts stderr "structure: error: $m\nusage: tclsh compiler/tiler/structure.tcl LAYOUT.mag|LAYOUT.gds CELL ?-n N? ?-l L?"; exit 2 }
if {[llength $argv] < 2} { usage "need a layout file and a cell name" }
set argv [lassign $argv file cell]
set n ""; set l ""
regexp {^tst_tx_s(\d+)_l(\d+)$} $cell -> n l
foreach {k v} $argv { switch -- $k { -n { set n $v } -l { set l $v } default { usage "unknown option $k" } } }
if {![string is integer -strict $n] || ![string is integer -strict $l]} { usage "N and L: give -n/-l or a tst_tx_s<N>_l<L> cell" }
# a file that cannot be read whole: one error line, exit 2
set tmp ""
proc readerr {m} { global tmp; if {$tmp ne ""} { file delete -force $tmp }; puts stderr "structure: error: $m"; exit 2 }
if {![file exists $file]} { readerr "no file $file" }
set t0 [clock milliseconds]
switch -- [file extension $file] {
    .mag { set mag $file }
    .gds {
        if {[catch {::tst::struct::gdscheck $file $cell} e]} { readerr $e }
        if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
        set tmp [file join $::tst::struct::root build tile .struct.[pid]]
        file delete -force $tmp; file mkdir $tmp
        set fh [open $tmp/read.tcl w]
        puts $fh "cd [list $tmp]\ngds readonly false\ngds read [list [file normalize $file]]\nload [list $cell] -silent\nwriteall force\nquit -noprompt"
        close $fh
        catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $tmp/read.tcl </dev/null 2>@1} txt
        set mag $tmp/$cell.mag
        if {![file exists $mag]} { readerr "Magic could not read $cell from $file" }
    }
    default { usage "layout must be .mag or .gds" }
}
if {[catch {::tst::struct::check $mag $cell $n $l} res]} { readerr $res }
if {$tmp ne ""} { file delete -force $tmp }
set dt [format %.1f [expr {([clock milliseconds]-$t0)/1e3}]]
foreach r $res { puts "FAIL $r" }
# one line per lane row: the rows without a finding pass
foreach ln $::tst::struct::lanes {
    lassign $ln p c fs
    puts [format "  lane %-8s %-16s %s" $p $c [expr {[llength $fs] ? "FAIL ([llength $fs] findings)" : "PASS"}]]
}
if {[llength $res]} { puts "structure $cell: FAIL ([llength $res] findings, $dt s)"; exit 1 }
puts "structure $cell: PASS ($l lane rows x $n slices, both edge dummies, guard ring closed with contacts on 4 sides; $dt s)"
exit 0
