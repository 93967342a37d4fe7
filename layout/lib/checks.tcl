# Check helpers shared by layout/leafcheck.tcl (leaf cells) and compiler/tiler/build.tcl
# (tiled cells). Plain tclsh, no Magic.
#   ::tst::chk::slurp f / spit f t      read / write a file
#   ::tst::chk::lyrdb_cats f            KLayout report -> dict {category count}
#   ::tst::chk::netgen_lvs lay ref cell log out   netgen LVS with the kit setup -> lvs_judge
#   ::tst::chk::lvs_judge log json      netgen result -> PASS or FAIL(kind: reason)
#   ::tst::chk::magic_drc txt           Magic DRC lines (RESULT drc / why) -> dict {count N why {rule n}}
namespace eval ::tst::chk { namespace export slurp spit lyrdb_cats netgen_lvs lvs_judge magic_drc }
proc ::tst::chk::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::tst::chk::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# each violation is an <item> with its <category>; the <categories> list is not counted
proc ::tst::chk::lyrdb_cats {f} {
    set t [slurp $f]
    set cats {}
    foreach {- c} [regexp -all -inline {<item>\s*<tags>[^<]*</tags>\s*<category>([^<]*)</category>} $t] { dict incr cats [string trim $c {'"}] }
    if {![dict size $cats]} {
        foreach {- c} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $t] { dict incr cats [string trim $c {'"}] }
    }
    return $cats
}

# netgen (kit setup file) of "lay cell" against "ref cell": log <log>, json beside it
# (<log> minus .log plus .json), netgen's stdout in <out>; -> lvs_judge's verdict. The one
# invocation of the LVS gate (tiler, leafcheck, planted faults, tests/test_lvs_gate.tcl).
proc ::tst::chk::netgen_lvs {lay ref cell log out} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set json [file rootname $log].json
    file delete $log $json
    catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl $log -json >$out 2>@1}
    lvs_judge $log $json
}

# netgen's exit code is always 0: judge from the log and the json. PASS, or FAIL(kind: reason)
# with kind
#   run       no log / no final result / no json (netgen did not finish)
#   topology  the netlists do not match (nets, devices; detail: net counts, first unmatched net)
#   pins      pin matching failed, or a named pin of one side has no pin on the other side
#             (netgen reports that "with port errors" and still ends "Circuits match
#             uniquely"), or the top cell's pin lists differ in the json (names, case)
#   property  matched uniquely with property errors (w, l, nf ... outside the kit tolerance)
# Pins named by Magic (<layer>_<x>_<y>#: a subcell's port for wiring of its parent that runs
# over it, hierarchical tiled views) are not design pins: they may stay unmatched.
proc ::tst::chk::lvs_judge {logf jsonf} {
    if {![file exists $logf]} { return "FAIL(run: no netgen log [file tail $logf])" }
    set log [slurp $logf]
    set at [string last "Final result:" $log]
    if {$at < 0} { return "FAIL(run: no final result in [file tail $logf])" }
    set final [string trim [string range $log $at end]]
    set first [string trim [string range [lindex [split $final \n] 0] [string length "Final result:"] end]]
    if {![string match "*Circuits match uniquely.*" $final] || [regexp -nocase {failed pin matching|do not match|mismatch} $final]} {
        set kind [expr {[regexp -nocase {pin} $first] ? "pins" : "topology"}]
        return "FAIL($kind: $first[lvs_detail $log])"
    }
    set up [lvs_unmatched_pins $log]
    if {[llength $up]} { return "FAIL(pins: [llength $up] named pin(s) without a match: [join [lrange $up 0 2] {; }])" }
    if {[regexp -nocase {property errors} $final]} {
        set n [regexp -all -line {^\S+ vs\. \S+:\s*$} $log]
        set e ""; regexp -line {^(\S+ vs\. \S+):\s*\n\s*(\S[^\n]*)} $log -> dev e
        return "FAIL(property: $n device(s) with property errors[expr {$e ne "" ? ", first $dev [regsub -all {\s+} $e { }]" : ""}])"
    }
    if {![file exists $jsonf]} { return "FAIL(run: no netgen json [file tail $jsonf])" }
    set js [slurp $jsonf]
    foreach key {badnets badelements} {
        if {[regexp "\"$key\":\\s*\\\[\\s*\[^\\\]\\s\]" $js]} { return "FAIL(topology: $key in the json)" }
    }
    if {[regexp {"properties":} $js]} { return "FAIL(property: properties in the json)" }
    # top cell pin lists: the last "pins" entry holds the two circuits' lists
    if {[regexp {"pins":\s*\[\s*\[([^\]]*)\]\s*,\s*\[([^\]]*)\]\s*\]} [lindex [regexp -all -inline {"pins":\s*\[\s*\[[^\]]*\]\s*,\s*\[[^\]]*\]\s*\]} $js] end] -> p1 p2]} {
        set p1 [lsort [regsub -all {[",\s]+} $p1 " "]]; set p2 [lsort [regsub -all {[",\s]+} $p2 " "]]
        if {$p1 ne $p2} { return "FAIL(pins: json pin lists differ: $p1 / $p2)" }
    } else { return "FAIL(pins: no pin list in the json)" }
    return PASS
}

# rows of netgen's "Subcircuit pins:" tables where one side's named pin has no pin on the
# other side: "cell: PIN | (no matching pin)" (Magic's <layer>_<x>_<y># ports excepted)
proc ::tst::chk::lvs_unmatched_pins {log} {
    set un {}; set cell ""
    foreach line [split $log \n] {
        if {[regexp {^Circuit 1: (\S+)\s*\|} $line -> cell]} continue
        if {[llength [set c [split $line |]]] != 2} continue
        lassign [lmap s $c {string trim $s}] a b
        foreach {x y} [list $a $b $b $a] {
            if {[regexp {^\(no (matching )?pin} $x] && $y ne "" && ![string match "(no*" $y] && ![string match *# $y]} { lappend un "$cell: $y | $x" }
        }
    }
    return $un
}

# what the log says about a topology mismatch: net counts that differ, the first unmatched
# net and pin, the first disconnected node ("; "-separated, empty when none)
proc ::tst::chk::lvs_detail {log} {
    set d ""
    # the last cell compared whose net counts differ (the top cell is compared last)
    foreach {- a b} [regexp -all -line -inline {^Number of nets: (\d+)[^|]*\|Number of nets: (\d+)} $log] { if {$a != $b} { lassign [list $a $b] na nb } }
    if {[info exists na]} { append d "; nets layout $na / schematic $nb" }
    foreach {re what} {{\(no matching net\)} "unmatched net(s)" {no matching pin|\(no pin,} "unmatched pin(s)"} {
        set L [regexp -all -line -inline "^.*($re).*\$" $log]
        if {[llength $L]} { append d "; [expr {[llength $L]/2}] $what: [string trim [regsub -all {\s+} [lindex $L 0] { }]]" }
    }
    if {[regexp -line {^.*disconnected node.*$} $log m]} { append d "; [string trim $m]" }
    return $d
}

# Magic's drc(full) result as the DRC scripts print it (tiler, leafcheck, planted faults):
#   RESULT drc <drc list count total>
#   RESULT why <boxes> <rule>[ :: <first boxes>]      one line per rule of `drc listall why`
# -> dict count N (-1 when Magic printed no count) why {rule boxes ...}. Counts are Magic's
# error tiles; the gate is count == 0, the rules say why.
proc ::tst::chk::magic_drc {txt} {
    set n -1; regexp -line {^RESULT drc (\d+)} $txt -> n
    set why {}
    foreach {- c r} [regexp -all -line -inline {^RESULT why (\d+) (.*?)(?: :: .*)?$} $txt] { dict incr why [string trim $r] $c }
    return [dict create count $n why $why]
}
