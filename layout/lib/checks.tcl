# Check helpers shared by layout/leafcheck.tcl (leaf cells) and compiler/tiler/build.tcl
# (tiled cells). Plain tclsh, no Magic.
#   ::tst::chk::slurp f / spit f t      read / write a file
#   ::tst::chk::lyrdb_cats f            KLayout report -> dict {category count}; error if not whole
#   ::tst::chk::netgen_lvs lay ref cell log out   netgen LVS with the kit setup -> lvs_judge
#   ::tst::chk::lvs_judge log json      netgen result -> PASS or FAIL(kind: reason)
#   ::tst::chk::magic_drc txt           Magic DRC lines (RESULT drc / why / cellbox) -> dict {count N why {rule n} problem TEXT}
#   ::tst::chk::netgen_tol model p      the kit netgen setup's tolerance of property p (w, l) of a device model
#   ::tst::chk::subckt_ports f cell     ordered ports of the .subckt line of cell in SPICE file f
#   ::tst::chk::verilog_ports f module  ordered ports of a Verilog module header
#   ::tst::chk::lef_pins f macro        the PIN names of a LEF macro (in file order)
#   ::tst::chk::lef_size f macro        the SIZE of a LEF macro {w h} (um)
#   ::tst::chk::mfg_grid                the kit's manufacturing grid (um, tech LEF MANUFACTURINGGRID)
#   (the three readers raise an error naming the file and what is wrong: missing, no such
#   subckt / module / macro, two of them, a garbled header)
namespace eval ::tst::chk { namespace export slurp spit lyrdb_cats netgen_lvs lvs_judge magic_drc }
# tcllib json: the netgen json must parse before it is read (lvs_judge)
package require json
# the kit folder, one home: ::tst::ng::kit ($PDK_ROOT/$PDK, a one-line error without it)
if {[info commands ::tst::ng::kit] eq ""} { source [file join [file dirname [info script]] .. .. compiler lib ngspice.tcl] }
proc ::tst::chk::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::tst::chk::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# each violation is an <item> with its <category>; the <categories> list is not counted.
# The report must be whole and well formed, else an error naming the report and what is wrong
# (every caller fails on it): the file exists; it opens with <report-database> (after the xml
# declaration) and closes with </report-database>; every tag is closed in order; no stray '<';
# one <categories> and one <items> section in <report-database>; each <item> of <items> has
# one non-empty <category> that <categories> declares (nested ones as parent.child).
proc ::tst::chk::lyrdb_cats {f} {
    set w "KLayout report [file tail $f]"
    if {![file isfile $f]} { error "$w: missing" }
    set t [slurp $f]
    set body [regsub {^\s*<\?xml[^<>]*\?>} $t {}]
    set off [expr {[string length $t] - [string length $body]}]
    if {![regexp {^\s*<report-database>} $body]} {
        error "$w: not a report database (no <report-database> at its start[expr {[string trim $t] eq "" ? ", the file is empty" : ""}])"
    }
    set stack {}; set at $off; set done 0
    set sec {}; set decl {}; set cats {}; set icat {}; set catpath {}
    foreach m [regexp -all -inline -indices -start $off {<[^<>]*>} $t] {
        lassign $m a b
        set gap [string range $t $at [expr {$a-1}]]
        if {[string first < $gap] >= 0} { error "$w: garbled near line [line_of $t $at] (stray '<')" }
        set at [expr {$b+1}]
        set tag [string range $t [expr {$a+1}] [expr {$b-1}]]
        if {$done} { error "$w: content after </report-database> (line [line_of $t $a])" }
        set path [join $stack /]
        if {[regexp {^/([A-Za-z][\w.:-]*)\s*$} $tag -> name]} {
            if {[lindex $stack end] ne $name} {
                error "$w: </$name> at line [line_of $t $a] closes [expr {[llength $stack] ? "<[lindex $stack end]>" : "nothing"}]"
            }
            set stack [lrange $stack 0 end-1]
            set txt [string trim $gap]
            if {[regexp {^report-database/categories(/category/categories)*/category/name$} $path]} {
                if {$txt eq ""} { error "$w: a category without a name (line [line_of $t $a])" }
                lset catpath end $txt
                dict set decl [join $catpath .] 1
            } elseif {$path eq "report-database/items/item/category"} {
                lappend icat $txt
            } elseif {$path eq "report-database/items/item"} { close_item $w $t $a $icat $decl cats }
            if {[regexp {^report-database/categories(/category/categories)*/category$} $path]} { set catpath [lrange $catpath 0 end-1] }
            if {![llength $stack]} { set done 1 }
        } elseif {[regexp {^([A-Za-z][\w.:-]*)(?:\s+[A-Za-z][\w.:-]*\s*=\s*(?:"[^"<]*"|'[^'<]*'))*\s*(/?)$} $tag -> name self]} {
            if {![llength $stack] && $name ne "report-database"} { error "$w: <$name> outside <report-database>" }
            if {$path eq "report-database" && $name in {categories items}} {
                if {[dict exists $sec $name]} { error "$w: two <$name> sections" }
                dict set sec $name 1
            }
            if {$path eq "report-database/items" && $name ne "item"} { error "$w: <$name> in <items> (line [line_of $t $a])" }
            set inner [expr {$path eq "" ? $name : "$path/$name"}]
            if {$inner eq "report-database/items/item"} {
                set icat {}
                if {$self ne ""} { close_item $w $t $a $icat $decl cats }
            }
            if {[regexp {^report-database/categories(/category/categories)*/category$} $inner] && $self eq ""} { lappend catpath "" }
            if {$self eq ""} { lappend stack $name } elseif {![llength $stack]} { set done 1 }
        } else {
            error "$w: garbled tag <[string range $tag 0 40]> at line [line_of $t $a]"
        }
    }
    if {[llength $stack]} { error "$w: cut short (<[join $stack {> <}]> not closed, no </report-database>)" }
    if {[string trim [string range $t $at end]] ne ""} { error "$w: content after </report-database>" }
    foreach s {categories items} { if {![dict exists $sec $s]} { error "$w: no <$s> section" } }
    return $cats
}
proc ::tst::chk::line_of {t i} { expr {[regexp -all \n [string range $t 0 $i]] + 1} }
# one <item> closed at index a of t: exactly one non-empty category, declared
proc ::tst::chk::close_item {w t a icat decl catsvar} {
    upvar 1 $catsvar cats
    if {[llength $icat] != 1} { error "$w: an <item> with [expr {[llength $icat] ? [llength $icat] : "no"}] <category> (line [line_of $t $a])" }
    set c [string map {' "" \" ""} [lindex $icat 0]]
    if {$c eq ""} { error "$w: an <item> with an empty <category> (line [line_of $t $a])" }
    if {![dict exists $decl $c]} { error "$w: an <item> of category '$c' that <categories> does not declare (line [line_of $t $a])" }
    dict incr cats $c
}

# netgen (kit setup file) of "lay cell" against "ref cell": log <log>, json beside it
# (<log> minus .log plus .json), netgen's stdout in <out>; -> lvs_judge's verdict. The one
# invocation of the LVS gate (tiler, leafcheck, planted faults, tests/test_lvs_gate.tcl).
proc ::tst::chk::netgen_lvs {lay ref cell log out} {
    set json [file rootname $log].json
    file delete $log $json
    catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" [netgen_setup] $log -json >$out 2>@1}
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
    # a json cut short or garbled (netgen stopped while writing it) is no verdict: it must parse
    if {[string trim $js] eq "" || [catch {::json::json2dict $js} jerr]} {
        return "FAIL(run: netgen json [file tail $jsonf] does not parse[expr {[string trim $js] eq "" ? " (empty)" : ": [lindex [split $jerr \n] 0]"}])"
    }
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
# The count is -1 (no verdict: every gate's count == 0 fails) when Magic printed none, when it
# printed 0 beside rule lines that list error boxes, or when the script printed the loaded cell's
# box (RESULT cellbox llx lly urx ury) and it is empty: a cell Magic could not read loads as a
# new empty cell, whose box is the 1 x 1 unit default (measured: `load nosuchcell -silent; select
# top cell; box values` gives 0 0 1 1), and an empty cell has no DRC errors; `problem` says which.
proc ::tst::chk::magic_drc {txt} {
    set n -1; regexp -line {^RESULT drc (\d+)} $txt -> n
    set why {}; set nw 0
    foreach {- c r} [regexp -all -line -inline {^RESULT why (\d+) (.*?)(?: :: .*)?$} $txt] { dict incr why [string trim $r] $c; incr nw $c }
    set problem ""
    if {$n < 0} {
        set problem "printed no count"
    } elseif {$n == 0 && $nw > 0} {
        set problem "count 0 but $nw box(es) under [dict size $why] rule(s)"
    } elseif {[regexp -line {^RESULT cellbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $txt -> a b c d] && ($c - $a) * ($d - $b) <= 1} {
        set problem "the checked cell is empty (box $a $b $c $d: not loaded?)"
    }
    if {$problem ne ""} { set n -1 }
    return [dict create count $n why $why problem $problem]
}

# The kit's netgen setup, the file ::tst::chk::netgen_lvs passes to netgen
# The capacitors of an R-C view (the file F and every file it .includes, relative paths): one
# failure line per capacitor element (C...) whose value is below zero or cannot be read as a
# SPICE number, naming the file (relative to F's folder) and the element; an include that is
# missing fails too. {} = every capacitor is zero or above.
proc ::tst::chk::rcx_caps {f {base ""}} {
    if {$base eq ""} { set base [file dirname $f] }
    set rel [string range $f [string length $base]+1 end]
    if {![file readable $f]} { return [list "R-C view file $rel: missing"] }
    set bad {}
    set lines {}
    foreach l [split [slurp $f] \n] {
        if {[string match +* $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $t -> p]} {
            if {[file pathtype $p] ne "absolute"} { set p [file join [file dirname $f] $p] }
            lappend bad {*}[rcx_caps $p $base]
            continue
        }
        if {![regexp -nocase {^c} $t]} continue
        set w [regexp -all -inline {\S+} $t]
        set v [lindex $w 3]
        if {[llength $w] < 4 || ![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $v -> x]} {
            lappend bad "$rel: capacitor value not readable: $t"
        } elseif {$x < 0} {
            lappend bad "$rel: negative capacitor: $t"
        }
    }
    return $bad
}
proc ::tst::chk::netgen_setup {} {
    set k [::tst::ng::kit]
    file join $k libs.tech netgen [file tail $k]_setup.tcl
}
# The tolerance of property p of device model in the kit's netgen setup, from the section that
# lists the model (`lappend devices MODEL` ... `property "-circuit1 $dev" tolerance {w 0.01}
# {l 0.01}`); an error when there is none.
proc ::tst::chk::netgen_tol {model p} {
    set f [netgen_setup]
    if {![file readable $f]} { error "no netgen setup file $f" }
    set tol ""
    regexp "lappend devices $model\\n.*?tolerance \[^\\n\]*\\{$p (\[0-9.\]+)\\}" [slurp $f] -> tol
    if {![string is double -strict $tol]} { error "no $p tolerance for $model in the kit's netgen setup ($f)" }
    return $tol
}

# Ordered port list of the `.subckt <cell>` line (with its `+` continuation lines) of SPICE file f.
proc ::tst::chk::subckt_ports {f cell} {
    if {![file isfile $f]} { error "[file tail $f]: missing" }
    set L [split [slurp $f] \n]
    set hits [lsearch -all -regexp $L "^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)"]
    if {![llength $hits]} { error "[file tail $f]: no .subckt $cell line" }
    if {[llength $hits] > 1} { error "[file tail $f]: [llength $hits] .subckt $cell lines" }
    set i [lindex $hits 0]
    set w [lrange [regexp -all -inline {\S+} [lindex $L $i]] 2 end]
    while {[regexp {^\s*\+(.*)$} [lindex $L [incr i]] -> more]} { lappend w {*}[regexp -all -inline {\S+} $more] }
    # parameters (name=value) are not ports
    set p [lmap x $w { expr {[string first = $x] >= 0 ? [continue] : $x} }]
    if {![llength $p]} { error "[file tail $f]: .subckt $cell has no ports" }
    return $p
}

# Ordered ports of `module <name> [#( ... )] ( ports );` in Verilog file f (comments dropped;
# an ANSI header's directions and types are dropped, the last word of each entry is the port).
proc ::tst::chk::verilog_ports {f name} {
    if {![file isfile $f]} { error "[file tail $f]: missing" }
    set t [regsub -all {/\*.*?\*/} [slurp $f] " "]
    set t [regsub -all -line {//.*$} $t ""]
    set n [regexp -all "\\mmodule\\s+$name\\M" $t]
    if {!$n} { error "[file tail $f]: no module $name" }
    if {$n > 1} { error "[file tail $f]: $n modules $name" }
    if {![regexp "\\mmodule\\s+$name\\s*(?:#\\s*\\((?:\[^()\]|\\(\[^()\]*\\))*\\)\\s*)?\\((\[^()\]*)\\)\\s*;" $t -> pl]} {
        error "[file tail $f]: module $name has no port list it can read (module NAME #(...) (ports);)"
    }
    set p {}
    foreach e [split $pl ,] {
        set w [regexp -all -inline {\S+} $e]
        if {![llength $w] || ![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} [lindex $w end]]} { error "[file tail $f]: module $name: garbled port entry '[string trim $e]'" }
        lappend p [lindex $w end]
    }
    return $p
}

# PIN names of `MACRO <macro>` ... `END <macro>` in LEF file f, in file order.
proc ::tst::chk::lef_pins {f macro} {
    if {![file isfile $f]} { error "[file tail $f]: missing" }
    set t [slurp $f]
    set n [regexp -all -line "^\\s*MACRO\\s+$macro\\s*\$" $t]
    if {!$n} { error "[file tail $f]: no MACRO $macro" }
    if {$n > 1} { error "[file tail $f]: $n MACRO $macro" }
    if {![regexp -line -indices "^\\s*MACRO\\s+$macro\\s*\$" $t mi] || ![regexp -line -indices "^\\s*END\\s+$macro\\s*\$" $t ei] || [lindex $ei 0] < [lindex $mi 1]} {
        error "[file tail $f]: MACRO $macro has no END $macro"
    }
    set body [string range $t [lindex $mi 1] [lindex $ei 0]]
    set p {}
    foreach {- pin} [regexp -all -line -inline {^\s*PIN\s+(\S+)\s*$} $body] {
        if {![regexp -line "^\\s*END\\s+[string map {[ \\[ ] \\]} $pin]\\s*\$" $body]} { error "[file tail $f]: PIN $pin has no END $pin" }
        lappend p $pin
    }
    if {![llength $p]} { error "[file tail $f]: MACRO $macro has no PIN" }
    return $p
}

# SIZE w BY h of MACRO macro in LEF file f -> {w h} (um)
proc ::tst::chk::lef_size {f macro} {
    lef_pins $f $macro
    set t [slurp $f]
    regexp -line -indices "^\\s*MACRO\\s+$macro\\s*\$" $t mi
    set body [string range $t [lindex $mi 1] end]
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $body -> w h]} { error "[file tail $f]: MACRO $macro has no SIZE w BY h" }
    list $w $h
}

# The kit's manufacturing grid (um): what a layout can draw a coordinate on (the standard cells'
# tech LEF, MANUFACTURINGGRID)
proc ::tst::chk::mfg_grid {} {
    set tlef [file join [::tst::ng::kit] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file exists $tlef] || ![regexp -line {^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;} [slurp $tlef] -> grid]} { error "no MANUFACTURINGGRID in $tlef" }
    return $grid
}
