# Lane and macro area read from what was built: the instance's GDS view
# (build/views/<dut>/gds/<dut>.gds, written by the tiler's views step), never from the tiler's
# own record. Plain tclsh; runs Magic (the reading the area row judges) or KLayout
# (bench/area_klayout.py, the second reading tests/test_area.tcl holds it against).
#   ::tst::area::read DUT ?-gds FILE? ?-tool magic|klayout?   -> dict (below); an error naming
#       the file and what is wrong when the GDS is missing or unreadable, the lane cell or the top
#       cell is absent, or the lane instances are not the instance's lane count
#   ::tst::area::lane_mm2 DUT   the judged lane area (mm2) of the Magic reading (the area row)
# The dict, lengths in um: tool gds lanes L lane {cell w h} (the lane cell's box: its paint and
# its FIXED_BBOX, the prBoundary the tiler draws) pitch (the largest distance between the
# bottoms of neighbouring lane instances in the top cell, "" for one lane) lane_mm2 (lane width x
# the larger of the lane box's height and the pitch: a lane takes its pitch of the macro when
# the lanes stand further apart than their boxes) macro {w h} (the top cell's box, what the LEF
# SIZE says) macro_mm2.
namespace eval ::tst::area {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
if {[info commands ::tst::spec::row] eq ""} { source [file join $::tst::area::root spec spec.tcl] }
if {[info commands ::tst::ng::kit] eq ""} { source [file join $::tst::area::root compiler lib ngspice.tcl] }

proc ::tst::area::gds {dut} {
    variable root
    file join $root build views $dut gds $dut.gds
}

proc ::tst::area::read {dut args} {
    variable root
    set o [dict merge [dict create -gds [gds $dut] -tool magic] $args]
    if {[dict size $o] != 2} { error "area: unknown option in '$args' (-gds FILE -tool magic|klayout)" }
    if {![regexp {^tst_tx_s(\d+)_l(\d+)$} $dut -> n l]} { error "area: '$dut' is not an instance name" }
    set lane tst_lane_s$n
    set f [file normalize [dict get $o -gds]]
    if {![file isfile $f]} { error "area: no GDS view of $dut ($f missing): run make tile" }
    switch -- [dict get $o -tool] {
        magic { set txt [magic_read $f $dut $lane] }
        klayout { set txt [klayout_read $f $dut $lane] }
        default { error "area: unknown tool '[dict get $o -tool]' (magic | klayout)" }
    }
    # Magic's gds read does not fail on a damaged file: it prints "Error while reading cell ..."
    # (a cut file: "Unexpected EOF") and goes on with what it read
    if {[regexp -line {^(Error while reading[^\n]*|[^\n]*Unexpected EOF[^\n]*)$} $txt e]} { error "area: [dict get $o -tool] reading [file tail $f]: $e" }
    if {[regexp -line {^ERROR (.*)$} $txt -> e]} { error "area: [dict get $o -tool]: $e" }
    if {![regexp -line {^RESULT end$} $txt]} { error "area: [dict get $o -tool] stopped before its end reading [file tail $f]: [lindex [split [string trim $txt] \n] end]" }
    set num {(-?[0-9]+(?:\.[0-9]+)?)}
    foreach k {lane top} {
        if {[regexp -all -line "^RESULT $k " $txt] != 1 || ![regexp -line "^RESULT $k $num $num $num $num\$" $txt -> x1 y1 x2 y2]} {
            error "area: [dict get $o -tool] printed no box (or a garbled one) of the [expr {$k eq "lane" ? "lane cell $lane" : "top cell $dut"}] in [file tail $f]"
        }
        set B($k) [list $x1 $y1 $x2 $y2]
    }
    set ys {}
    foreach ln [regexp -all -line -inline {^RESULT inst .*$} $txt] {
        if {![regexp "^RESULT inst $num $num $num $num\$" $ln -> x1 y1 x2 y2]} { error "area: garbled instance line '$ln'" }
        lappend ys $y1
    }
    if {[llength $ys] != $l} { error "area: [llength $ys] instance(s) of $lane in $dut of [file tail $f], the instance has $l lane(s)" }
    lassign $B(lane) x1 y1 x2 y2
    set w [r4 [expr {$x2 - $x1}]]; set h [r4 [expr {$y2 - $y1}]]
    if {$w <= 0 || $h <= 0} { error "area: the lane cell $lane of [file tail $f] is empty (box $B(lane))" }
    set pitch ""
    set ys [lsort -real $ys]
    for {set i 1} {$i < $l} {incr i} {
        set d [r4 [expr {[lindex $ys $i] - [lindex $ys $i-1]}]]
        if {$pitch eq "" || $d > $pitch} { set pitch $d }
    }
    set hj [expr {$pitch ne "" && $pitch > $h ? $pitch : $h}]
    lassign $B(top) a b c d
    set mw [r4 [expr {$c - $a}]]; set mh [r4 [expr {$d - $b}]]
    dict create tool [dict get $o -tool] gds $f lanes $l lane [list $lane $w $h] pitch $pitch \
        lane_mm2 [expr {$w * $hj * 1e-6}] macro [list $mw $mh] macro_mm2 [expr {$mw * $mh * 1e-6}]
}

proc ::tst::area::lane_mm2 {dut} { dict get [read $dut] lane_mm2 }

# The datasheets' area lines (bench/datasheet.tcl, the tiler's view datasheet) from one reading:
# the lane (judged by the area row) and the whole macro (the top cell's box, the LEF SIZE).
proc ::tst::area::lines {A} {
    lassign [dict get $A lane] lc w h
    set l [dict get $A lanes]; set p [dict get $A pitch]
    set src "read from [file tail [dict get $A gds]] by [string totitle [dict get $A tool]] (bench/area.tcl)"
    set L [list [format "* lane cell %s: %.2f um x %.2f um%s, %s" $lc $w $h \
        [expr {$p ne "" ? [format ", %d lanes at a pitch of %.2f um" $l $p] : ""}] $src]]
    set a [dict get $A lane_mm2]
    set row [::tst::spec::row area]
    set lim [dict get $row max]
    lappend L [format "* lane area (the area row: lane width x the larger of its height and the lane pitch): %.5f mm2 per lane; limit <= %s mm2 (spec/spec.tcl; brief: %s; the verdict is the spec check's)" \
        $a $lim [dict get $row brief]]
    lassign [dict get $A macro] mw mh
    lappend L [format "* macro (top cell box, the LEF SIZE): %.2f um x %.2f um = %.4f mm2 (%d lane(s) + the shared bias, VDD/2 and clock row)" $mw $mh [dict get $A macro_mm2] $l]
    return $L
}
# Two readings of one instance (Magic's and KLayout's) agree when the lane count is the same and
# the lane cell's width and height, the lane pitch and the macro's width and height each differ
# by one grid step (um) or less (1e-6 um of float rounding allowed). -> "" or the terms that
# differ, each with both figures
proc ::tst::area::agree {A B grid} {
    set bad {}
    if {[dict get $A lanes] != [dict get $B lanes]} { lappend bad "lanes [dict get $A lanes] / [dict get $B lanes]" }
    lassign [dict get $A lane] - aw ah; lassign [dict get $B lane] - bw bh
    lassign [dict get $A macro] amw amh; lassign [dict get $B macro] bmw bmh
    set ap [dict get $A pitch]; set bp [dict get $B pitch]
    if {($ap eq "") != ($bp eq "")} { lappend bad "lane pitch '$ap' / '$bp'" ; set ap 0; set bp 0 }
    if {$ap eq ""} { set ap 0; set bp 0 }
    foreach {t a b} [list "lane width" $aw $bw "lane height" $ah $bh "lane pitch" $ap $bp "macro width" $amw $bmw "macro height" $amh $bmh] {
        if {abs($a - $b) > $grid + 1e-6} { lappend bad [format "%s %.4f / %.4f um (%.4f um apart, grid %s um)" $t $a $b [expr {abs($a-$b)}] $grid] }
    }
    join $bad "; "
}

# The macro box of a reading against the LEF view's SIZE {w h}: "" when each is within a grid step
proc ::tst::area::lef_agree {A wh grid} {
    set bad {}
    foreach t {width height} a [dict get $A macro] b $wh {
        if {abs($a - $b) > $grid + 1e-6} { lappend bad [format "macro %s %.4f um in the GDS, %.4f um in the LEF SIZE (grid %s um)" $t $a $b $grid] }
    }
    join $bad "; "
}

# a length to 0.1 nm (both readers print 4 decimals of um; the kit's grid is 5 nm)
proc ::tst::area::r4 {x} { expr {round($x * 1e4) / 1e4} }

# Magic (kit magicrc): gds read, then the lane cell's and the top cell's box (the union of the
# paint box and the FIXED_BBOX that the GDS prBoundary sets) and each lane instance's box, in um
# (internal units x `cif scale out`). A cell the GDS lacks is reported as such (Magic would load
# it as a new empty cell).
proc ::tst::area::magic_read {f dut lane} {
    set k [::tst::ng::kit]
    set rc [file join $k libs.tech magic [file tail $k].magicrc]
    if {![file readable $rc]} { error "area: no kit magicrc ($rc)" }
    if {[auto_execok magic] eq ""} { error "area: missing tool: magic" }
    set fh [file tempfile script area_read.tcl]
    puts $fh [string map [list @F@ $f @T@ $dut @L@ $lane] {
proc cbox {c} {
    load $c -silent
    select top cell
    set b [box values]
    if {![catch {property FIXED_BBOX} fb] && [llength $fb] == 4} {
        lassign $b a1 b1 c1 d1; lassign $fb a2 b2 c2 d2
        set b [list [expr {min($a1,$a2)}] [expr {min($b1,$b2)}] [expr {max($c1,$c2)}] [expr {max($d1,$d2)}]]
    }
    return $b
}
proc um {b} { set s [cif scale out]; join [lmap v $b { format %.4f [expr {$v*$s}] }] " " }
if {[catch {gds read @F@} e]} { puts "ERROR @F@: Magic cannot read it: $e"; quit -noprompt }
foreach c {@L@ @T@} {
    if {[cellname list exists $c] eq "0"} { puts "ERROR [file tail @F@]: no cell $c"; quit -noprompt }
}
puts "RESULT lane [um [cbox @L@]]"
puts "RESULT top [um [cbox @T@]]"
foreach u [cellname list childinst @T@] {
    select cell $u
    if {[instance list celldef] eq "@L@"} { puts "RESULT inst [um [box values]]" }
}
puts "RESULT end"
quit -noprompt
}]
    close $fh
    catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} txt
    file delete $script
    return $txt
}

proc ::tst::area::klayout_read {f dut lane} {
    variable root
    if {[auto_execok klayout] eq ""} { error "area: missing tool: klayout" }
    catch {exec klayout -b -r [file join $root bench area_klayout.py] -rd gds=$f -rd top=$dut -rd lane=$lane 2>@1} txt
    return $txt
}
