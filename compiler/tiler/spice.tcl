# SPICE helpers of the tiler views (plain Tcl; sourced by build.tcl and the tests).
#   ::tst::sp::parse TEXT            -> list of subckts {name ports lines}, lines joined (no '+')
#   ::tst::sp::reduce SUB RMIN       -> same subckt, its plain R network reduced (see below)
#   ::tst::sp::strip SUB             -> parasitics removed: nodes joined by plain R merged, C dropped
#   ::tst::sp::write SUBS TOP DIR SUBDIR HEADER -> top file text; every other subckt written to
#                                       DIR/SUBDIR/<name>.spice, .include'd by relative path
# Plain R/C elements (R<name> n1 n2 value, C<name> n1 n2 value) are the extracted parasitics;
# kit resistors and capacitors are X subcircuit calls and are never touched.
namespace eval ::tst::sp {}

proc ::tst::sp::parse {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $l 1 end]]"
        } else { lappend lines $l }
    }
    set subs {}; set cur ""
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> nm ports]} { set cur $nm; set cp $ports; set body {}; continue }
        if {[regexp -nocase {^\.ends} $t]} { if {$cur ne ""} { lappend subs [list $cur $cp $body] }; set cur ""; continue }
        if {$cur ne "" && $t ne "" && ![string match {\**} $t]} { lappend body $t }
    }
    return $subs
}
# nodes of an element line (R/C: 2 nodes; X: up to the subckt name, before any k=v)
proc ::tst::sp::nodes {l} {
    set w [regexp -all -inline {\S+} $l]
    switch -- [string toupper [string index $l 0]] {
        R - C { return [lrange $w 1 2] }
        X { set e [llength $w]; for {set k 1} {$k < [llength $w]} {incr k} { if {[string first = [lindex $w $k]] >= 0} { set e $k; break } }
            return [lrange $w 1 [expr {$e-2}]] }
        default { return [lrange $w 1 end-1] }
    }
}
proc ::tst::sp::val {s} {
    if {[string is double -strict $s]} { return $s }
    array set sc {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])} $s -> v u]} { return [expr {$v*$sc([string tolower $u])}] }
    error "bad value $s"
}
proc ::tst::sp::plainr {l} { expr {[string match -nocase r* $l] && [llength [regexp -all -inline {\S+} $l]] == 4} }
proc ::tst::sp::plainc {l} { expr {[string match -nocase c* $l] && [llength [regexp -all -inline {\S+} $l]] == 4} }

# union-find helpers on an array name
proc ::tst::sp::fnd {arr x} { upvar 1 $arr p; while {[info exists p($x)] && $p($x) ne $x} { set x $p($x) }; return $x }

# Reduction of the extracted R network of one subckt (exact, plus one stated approximation):
#  * R between one node (self loops) dropped; parallel R merged (1/sum 1/R)
#  * series: an internal node touched by exactly two R and nothing else merged away (R1+R2)
#  * R below RMIN ohm shorted (the approximation; ports and named nets keep their names)
# Capacitors stay on their nodes; a node with a C or a device terminal is never removed.
proc ::tst::sp::reduce {sub rmin} {
    lassign $sub name ports body
    set isport [dict create]; foreach p $ports { dict set isport $p 1 }
    set rs {}; set other {}
    foreach l $body {
        if {[plainr $l]} { lassign [regexp -all -inline {\S+} $l] - a b v; lappend rs [list $a $b [val $v]] } else { lappend other $l }
    }
    # short tiny R first (union-find), prefer ports, then names without .n/.t suffix
    array set uf {}
    foreach r $rs {
        lassign $r a b v
        if {$v >= $rmin} continue
        set ra [fnd uf $a]; set rb [fnd uf $b]
        if {$ra eq $rb} continue
        set ka [expr {[dict exists $isport $ra] ? 0 : ([regexp {\.[nt]\d+$|^a_} $ra] ? 2 : 1)}]
        set kb [expr {[dict exists $isport $rb] ? 0 : ([regexp {\.[nt]\d+$|^a_} $rb] ? 2 : 1)}]
        if {$kb < $ka} { set uf($ra) $rb } else { set uf($rb) $ra }
    }
    set map [dict create]
    foreach k [array names uf] { dict set map $k [fnd uf $k] }
    set ren [lambda1 $map]
    set nr {}
    foreach r $rs { lassign $r a b v; if {$v < $rmin} continue; lappend nr [list [{*}$ren $a] [{*}$ren $b] $v] }
    set no {}
    foreach l $other { lappend no [renline $l $map] }
    # fixed node references (devices, C, instances, ports)
    set fixed $isport
    foreach l $no { foreach n [nodes $l] { dict set fixed $n 1 } }
    set changed 1
    while {$changed} {
        set changed 0
        # parallel + self loops
        set pr [dict create]
        foreach r $nr {
            lassign $r a b v
            if {$a eq $b} { set changed 1; continue }
            set k [expr {$a < $b ? [list $a $b] : [list $b $a]}]
            if {[dict exists $pr $k]} { set o [dict get $pr $k]; dict set pr $k [expr {$o*$v/($o+$v)}]; set changed 1 } else { dict set pr $k $v }
        }
        set nr {}; dict for {k v} $pr { lappend nr [list {*}$k $v] }
        # series
        set deg [dict create]
        foreach r $nr { lassign $r a b; dict lappend deg $a $r; dict lappend deg $b $r }
        set gone [dict create]; set out {}
        dict for {n rl} $deg {
            if {[llength $rl] != 2 || [dict exists $fixed $n]} continue
            lassign $rl r1 r2
            if {[dict exists $gone $r1] || [dict exists $gone $r2]} continue
            set x [expr {[lindex $r1 0] eq $n ? [lindex $r1 1] : [lindex $r1 0]}]
            set y [expr {[lindex $r2 0] eq $n ? [lindex $r2 1] : [lindex $r2 0]}]
            dict set gone $r1 1; dict set gone $r2 1
            lappend out [list $x $y [expr {[lindex $r1 2]+[lindex $r2 2]}]]
            set changed 1
        }
        foreach r $nr { if {![dict exists $gone $r]} { lappend out $r } }
        set nr $out
    }
    set body $no; set k 0
    foreach r $nr { lassign $r a b v; lappend body [format "R%d %s %s %.4g" [incr k] $a $b $v] }
    return [list $name $ports $body]
}
proc ::tst::sp::lambda1 {map} { list apply {{map n} { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }} $map }
proc ::tst::sp::renline {l map} {
    set ns [nodes $l]
    if {![llength $ns]} { return $l }
    set w [regexp -all -inline {\S+} $l]
    for {set k 1} {$k <= [llength $ns]} {incr k} { set n [lindex $w $k]; if {[dict exists $map $n]} { lset w $k [dict get $map $n] } }
    return [join $w " "]
}
# parasitics stripped: every plain R shorts its nodes, plain C dropped
proc ::tst::sp::strip {sub} {
    lassign $sub name ports body
    set isport [dict create]; foreach q $ports { dict set isport $q 1 }
    array set uf {}
    foreach l $body {
        if {![plainr $l]} continue
        lassign [regexp -all -inline {\S+} $l] - a b
        set ra [fnd uf $a]; set rb [fnd uf $b]
        if {$ra eq $rb} continue
        if {[dict exists $isport $rb]} { set uf($ra) $rb } else { set uf($rb) $ra }
    }
    set map [dict create]; foreach k [array names uf] { dict set map $k [fnd uf $k] }
    set out {}
    foreach l $body { if {[plainr $l] || [plainc $l]} continue; lappend out [renline $l $map] }
    # two ports shorted by R would be lost: keep them apart only by name (caller checks)
    return [list $name $ports $out]
}
proc ::tst::sp::fmt {sub} {
    lassign $sub name ports body
    set t ".subckt $name $ports\n"
    foreach l $body {
        # wrap long lines at 100 columns
        set w [regexp -all -inline {\S+} $l]; set line ""
        foreach x $w {
            if {[string length $line] + [string length $x] > 100} { append t "$line\n"; set line "+ $x" } else { append line [expr {$line eq "" ? "" : " "}] $x }
        }
        append t "$line\n"
    }
    append t ".ends $name\n"
}
# Writes every subckt but TOP to DIR/SUBDIR/<name>.spice (a body above CHUNK bytes goes on in
# <name>.p<k>.spice files .include'd inside the .subckt: SPICE expands includes textually);
# returns the top file text, which .includes the others by path relative to DIR.
proc ::tst::sp::write {subs top dir subdir header {chunk 45000}} {
    file mkdir [file join $dir $subdir]
    set inc ""; set topsub ""
    foreach s $subs {
        set nm [lindex $s 0]
        if {$nm eq $top} { set topsub $s; continue }
        spit1 [file join $dir $subdir $nm.spice] "* $nm ($header)\n[chunked $s [file join $dir $subdir] "" $header $chunk]"
        append inc ".include $subdir/$nm.spice\n"
    }
    if {$topsub eq ""} { error "no subckt $top" }
    return "* $top ($header)\n$inc[chunked $topsub [file join $dir $subdir] $subdir/ $header $chunk]"
}
# subckt text; a body above CHUNK bytes is written to PDIR/<name>.p<k>.spice and included
# (as PREFIX<name>.p<k>.spice, relative to the file the text goes in)
proc ::tst::sp::chunked {s pdir prefix header chunk} {
    lassign $s nm ports body
    set txt [fmt $s]
    if {[string length $txt] <= $chunk} { return $txt }
    set parts {}; set cur ""
    foreach l [lrange [split $txt \n] 1 end-2] {
        if {[string length $cur] + [string length $l] > $chunk && ![string match +* $l]} { lappend parts $cur; set cur "" }
        append cur $l\n
    }
    lappend parts $cur
    set txt ".subckt $nm $ports\n"
    set k 0
    foreach pt $parts {
        incr k
        spit1 [file join $pdir $nm.p$k.spice] "* $nm part $k ($header)\n$pt"
        append txt ".include $prefix$nm.p$k.spice\n"
    }
    append txt ".ends $nm\n"
}
proc ::tst::sp::spit1 {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# text of a SPICE file with every .include expanded (paths relative to the including file)
proc ::tst::sp::readinc {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set out ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $l -> p]} {
            if {[file pathtype $p] ne "absolute"} { set p [file join [file dirname $f] $p] }
            append out [readinc $p]\n
        } else { append out $l\n }
    }
    return $out
}
