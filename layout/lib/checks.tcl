# Check helpers shared by layout/leafcheck.tcl (leaf cells) and compiler/tiler/build.tcl
# (tiled cells). Plain tclsh, no Magic.
#   ::tst::chk::slurp f / spit f t      read / write a file
#   ::tst::chk::lyrdb_cats f            KLayout report -> dict {category count}
#   ::tst::chk::lvs_judge log json      netgen result -> PASS or FAIL(reason)
namespace eval ::tst::chk { namespace export slurp spit lyrdb_cats lvs_judge }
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

# netgen's exit code is always 0: judge from the log's final result and the json
proc ::tst::chk::lvs_judge {logf jsonf} {
    set log [slurp $logf]
    set final [string range $log [string last "Final result:" $log] end]
    if {![string match "*Circuits match uniquely.*" $final]} { return "FAIL([lindex [split [string trim $final] \n] 0])" }
    if {[regexp -nocase {property errors|failed pin matching|do not match|mismatch} $final]} { return "FAIL(properties/pins)" }
    set js [slurp $jsonf]
    foreach key {badnets badelements} {
        if {[regexp "\"$key\":\\s*\\\[\\s*\[^\\\]\\s\]" $js]} { return "FAIL($key)" }
    }
    if {[regexp {"properties":} $js]} { return "FAIL(properties)" }
    # top cell pin lists: the last "pins" entry holds the two circuits' lists
    if {[regexp {"pins":\s*\[\s*\[([^\]]*)\]\s*,\s*\[([^\]]*)\]\s*\]} [lindex [regexp -all -inline {"pins":\s*\[\s*\[[^\]]*\]\s*,\s*\[[^\]]*\]\s*\]} $js] end] -> p1 p2]} {
        set p1 [lsort [regsub -all {[",\s]+} $p1 " "]]; set p2 [lsort [regsub -all {[",\s]+} $p2 " "]]
        if {$p1 ne $p2} { return "FAIL(pins $p1 / $p2)" }
    } else { return "FAIL(no pin list)" }
    return PASS
}
