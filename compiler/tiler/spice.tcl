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

# Node elimination of the extracted R-C network of one subckt (after reduce):
#   ::tst::sp::eliminate SUB TAUMAX MAXDEG -> {SUB STATS}
# A candidate node is internal (not a port, not a terminal of any device or instance line) and
# touches at least one plain R. With G = sum of its conductances g_i to its R neighbours and
# c_k its capacitances to other nodes:
#  * no C at the node: Gaussian (star-mesh) elimination, g_ij += g_i g_j / G. Exact at every
#    frequency (the node stores no charge): dangling R dropped, series R merged, Y -> delta, ...
#  * C at the node and tau = sum|c_k| / G <= TAUMAX: TICER elimination of a fast node (Sheehan,
#    ICCAD 1999): the same g_ij, and each c_k moved onto the R neighbours in proportion
#    g_i / G (c_ik += c_k g_i / G; a share landing on k itself vanishes). Exact at DC, total
#    capacitance from every other node kept; the admittance seen at the neighbours matches to
#    first order in s, the error is second order in (2 pi f tau) <= (2 pi f TAUMAX).
# Nodes are taken lowest R-degree first; a node with more than MAXDEG R neighbours is kept
# (elimination fills in deg(deg-1)/2 resistors). Parallel R and C are merged as they appear.
# Device lines are never changed, so LVS of the stripped view is unaffected.
proc ::tst::sp::eliminate {sub taumax maxdeg} {
    lassign $sub name ports body
    set fixed [dict create]; foreach p $ports { dict set fixed $p 1 }
    set other {}
    array set gR {}; array set gC {}
    set nr0 0; set nc0 0
    foreach l $body {
        if {[plainr $l]} {
            lassign [regexp -all -inline {\S+} $l] - a b v
            incr nr0
            if {$a eq $b} continue
            set g [expr {1.0/[val $v]}]
            foreach {x y} [list $a $b $b $a] { if {[info exists gR($x)] && [dict exists $gR($x) $y]} { dict set gR($x) $y [expr {[dict get $gR($x) $y]+$g}] } else { dict set gR($x) $y $g } }
        } elseif {[plainc $l]} {
            lassign [regexp -all -inline {\S+} $l] - a b v
            incr nc0
            if {$a eq $b} continue
            set c [val $v]
            foreach {x y} [list $a $b $b $a] { if {[info exists gC($x)] && [dict exists $gC($x) $y]} { dict set gC($x) $y [expr {[dict get $gC($x) $y]+$c}] } else { dict set gC($x) $y $c } }
        } else {
            lappend other $l
            foreach n [nodes $l] { dict set fixed $n 1 }
        }
    }
    set nodes0 [llength [lsort -unique [concat [array names gR] [array names gC] [dict keys $fixed]]]]
    set exact 0; set ticer 0
    for {set deg 1} {$deg <= $maxdeg} {incr deg} {
        set again 1
        while {$again} {
            set again 0
            foreach n [lsort [array names gR]] {
                if {[dict exists $fixed $n] || ![info exists gR($n)]} continue
                set nb $gR($n)
                if {[dict size $nb] == 0 || [dict size $nb] > $deg} continue
                set G 0.0; dict for {k g} $nb { set G [expr {$G+$g}] }
                set cs [expr {[info exists gC($n)] ? $gC($n) : {}}]
                set ct 0.0; dict for {k c} $cs { set ct [expr {$ct+abs($c)}] }
                if {$ct > 0 && $ct/$G > $taumax} continue
                if {$ct > 0} { incr ticer } else { incr exact }
                # remove n from its neighbours
                dict for {k g} $nb { dict unset gR($k) $n; if {![dict size $gR($k)]} { unset gR($k) } }
                dict for {k c} $cs { dict unset gC($k) $n; if {![dict size $gC($k)]} { unset gC($k) } }
                unset gR($n); if {[info exists gC($n)]} { unset gC($n) }
                set ks [dict keys $nb]
                for {set i 0} {$i < [llength $ks]} {incr i} {
                    set a [lindex $ks $i]; set ga [dict get $nb $a]
                    for {set j [expr {$i+1}]} {$j < [llength $ks]} {incr j} {
                        set b [lindex $ks $j]
                        set g [expr {$ga*[dict get $nb $b]/$G}]
                        foreach {x y} [list $a $b $b $a] { if {[info exists gR($x)] && [dict exists $gR($x) $y]} { dict set gR($x) $y [expr {[dict get $gR($x) $y]+$g}] } else { dict set gR($x) $y $g } }
                    }
                    dict for {k c} $cs {
                        if {$k eq $a} continue
                        set cc [expr {$c*$ga/$G}]
                        foreach {x y} [list $a $k $k $a] { if {[info exists gC($x)] && [dict exists $gC($x) $y]} { dict set gC($x) $y [expr {[dict get $gC($x) $y]+$cc}] } else { dict set gC($x) $y $cc } }
                    }
                }
                set again 1
            }
        }
    }
    set out $other; set kr 0; set kc 0
    foreach a [lsort [array names gR]] { dict for {b g} $gR($a) { if {$a < $b} { lappend out [format "R%d %s %s %.6g" [incr kr] $a $b [expr {1.0/$g}]] } } }
    foreach a [lsort [array names gC]] { dict for {b c} $gC($a) { if {$a < $b && $c != 0} { lappend out [format "C%d %s %s %.6g" [incr kc] $a $b $c] } } }
    set nodes1 [llength [lsort -unique [concat [array names gR] [array names gC] [dict keys $fixed]]]]
    return [list [list $name $ports $out] [dict create nodes $nodes0 nodes_out $nodes1 r $nr0 r_out $kr c $nc0 c_out $kc exact $exact ticer $ticer]]
}

# Couplings gathered (after eliminate):
#   ::tst::sp::gather SUB CMIN SUBNET -> {SUB STATS}
# The view places each coupling of the extraction between the two nets' anchor nodes
# (::tst::ext::caps); TICER then spreads it, node by node, over the R neighbours of each node
# it removes. On tst_tx_s4_l1 4180 of 4951 couplings ended below 0.1 fF (sum 1260 fF over all
# 4951), and they cost about a third of the transient's CPU (matrix fill-in). Each coupling below
# CMIN between two nets (net = nodes joined by plain R) is added to the largest coupling of the
# same two nets, on that one's nodes: every net's total and every pair of nets' total are kept;
# a fragment moves along its own net's R network only. Capacitors with an end on the substrate
# net SUBNET (the distributed capacitance to ground) and within one net are left where they are.
# STATS: couplings in, gathered, pairs gathered, couplings out.
proc ::tst::sp::gather {sub cmin subnet} {
    lassign $sub name ports body
    array set uf {}
    foreach l $body {
        if {[plainr $l]} {
            lassign [regexp -all -inline {\S+} $l] - a b
            set ra [fnd uf $a]; set rb [fnd uf $b]
            if {$ra ne $rb} { set uf($rb) $ra }
        }
    }
    set sn [fnd uf $subnet]
    # per pair of nets: the index of its largest coupling (first of equals) and the sum below CMIN
    set big [dict create]; set small [dict create]; set gone [dict create]; set nin 0
    set k -1
    foreach l $body {
        incr k
        if {![plainc $l]} continue
        lassign [regexp -all -inline {\S+} $l] - a b v
        set na [fnd uf $a]; set nb [fnd uf $b]
        if {$na eq $nb || $na eq $sn || $nb eq $sn} continue
        incr nin
        set v [val $v]
        set key [lsort [list $na $nb]]
        if {![dict exists $big $key] || $v > [lindex [dict get $big $key] 1]} { dict set big $key [list $k $v] }
        if {$v < $cmin} { dict set gone $k 1; dict set small $key [expr {([dict exists $small $key] ? [dict get $small $key] : 0.0) + $v}] }
    }
    # the largest of a pair keeps its line: its value plus the gathered ones (itself excluded)
    set into [dict create]
    dict for {key s} $small {
        lassign [dict get $big $key] kb vb
        if {[dict exists $gone $kb]} { dict unset gone $kb; set s [expr {$s - $vb}] }
        dict set into $kb [expr {$vb + $s}]
    }
    set out {}; set k -1; set nout 0
    foreach l $body {
        incr k
        if {[dict exists $gone $k]} continue
        if {[dict exists $into $k]} {
            lassign [regexp -all -inline {\S+} $l] nm a b
            set l [format "%s %s %s %.6g" $nm $a $b [dict get $into $k]]
        }
        lappend out $l
    }
    set nout [expr {$nin - [dict size $gone]}]
    return [list [list $name $ports $out] [dict create couplings $nin gathered [dict size $gone] pairs [dict size $small] couplings_out $nout]]
}

# Parallel-finger merge of one subckt (before reduce/eliminate):
#   ::tst::sp::mergefingers SUB RSPAN -> {SUB STATS}
# Magic extracts every finger of a multi-finger transistor as its own kit-model instance, each
# terminal on its own node of the extresist network. In ngspice every kit instance carries its
# own copy of the binned model set (~0.7 MB), which makes finger count the dominant cost of the
# R-C view. Fingers of the same model, W and L whose four terminals are on the same four nets
# (net = nodes joined by plain R) are merged into one instance with mult = m = count (per-finger
# ad/as/pd/ps averaged: m scales them back; the mismatch draw is then one with sigma/sqrt(count),
# as for one device of the summed area):
#  * inert fingers (all four terminals on one net: dummies tied to a rail) are merged whole and
#    placed on the first finger's nodes; the rail's R network is left as it is (such a finger
#    carries only junction leakage and sees at most the rail's own IR drop across its terminals);
#  * the other fingers are ordered along their gate network (R distance d from the farthest
#    finger gate) and merged in runs whose gate distances differ by at most RSPAN ohm (RSPAN = 0:
#    only fingers on identical gate nodes; 1e9: every finger of a device in one run).
#    - drains, sources, bodies: the run's nodes are joined (the R between them shorted). These
#      are combs (every finger has its own path to the bus), symmetric between fingers, so
#      little current flows between the joined nodes;
#    - gates, when each finger's gate node is a stub (one plain R, R_k, to an attachment node
#      a_k, nothing else but capacitors and the run's own fingers), i.e. a distributed poly
#      gate: a run holding every finger of the device becomes one node behind R_eq (below) from
#      the gate net's feed, which matches the distributed gate's input admittance to first
#      order in s; a partial run is attached at the a_k closest to the run's mean d through
#      1/sum(1/R_k) (its charge at its centroid: Elmore delay beyond the run kept to within
#      |d(a) - mean d| x C of the run). Other gates: joined as above.
#    Measured on tst_tx_s4_l1 (README, "Post-layout sign-off"): joining every gate of a
#    35-finger driver shunted its 1.4 kOhm poly ladder (edges 29 ps fast), a centroid stub on
#    the drain comb put the whole current through one 59 ohm path (swing 199 mV).
# STATS: fingers in, instances out, inert merged, largest run, largest gate span (ohm), partial
# runs with a centroid stub, whole-device gate lumps, largest centroid offset (ohm).
# OWNER (optional, a flat view): dict instance line name -> the cell instance it was drawn in
# (::tst::ext::owners); fingers merge within one cell instance only.
proc ::tst::sp::mergefingers {sub rspan {owner {}}} {
    lassign $sub name ports body
    set isport [dict create]; foreach p $ports { dict set isport $p 1 }
    # nets, the R graph, R lines per node, device/instance uses per node
    array set uf {}; array set adj {}; array set rl {}; array set use {}
    set k -1
    foreach l $body {
        incr k
        if {[plainr $l]} {
            lassign [regexp -all -inline {\S+} $l] - a b v
            set ra [fnd uf $a]; set rb [fnd uf $b]
            if {$ra ne $rb} { set uf($rb) $ra }
            if {$a eq $b} continue
            set r [val $v]
            lappend adj($a) $b $r; lappend adj($b) $a $r
            lappend rl($a) $k; lappend rl($b) $k
        } elseif {![plainc $l]} {
            foreach n [nodes $l] { incr use($n) }
        }
    }
    set groups [dict create]; set nf 0; set isf [dict create]
    set k -1
    foreach l $body {
        incr k
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* $l] || [llength $w] < 6 || ![regexp {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$} [lindex $w 5]]} continue
        set pars [dict create]
        foreach kv [lrange $w 6 end] { if {[regexp {^([^=]+)=(.*)$} $kv -> q v]} { dict set pars [string tolower $q] $v } else { set pars BAD } }
        if {$pars eq "BAD" || [lsort [dict keys $pars]] ne {ad as l pd ps w}} continue
        incr nf; dict set isf $k 1
        lassign $w inst d g s b model
        set nd [fnd uf $d]; set ns [fnd uf $s]
        if {$nd > $ns} {
            lassign [list $s $d $ns $nd] d s nd ns
            set pars [dict merge $pars [dict create ad [dict get $pars as] as [dict get $pars ad] pd [dict get $pars ps] ps [dict get $pars pd]]]
        }
        set key [list $model [dict get $pars w] [dict get $pars l] $nd [fnd uf $g] $ns [fnd uf $b] [expr {[dict exists $owner $inst] ? [dict get $owner $inst] : ""}]]
        dict lappend groups $key [list $inst $d $g $s $b $pars]
    }
    set portnet [dict create]; foreach p $ports { dict set portnet [fnd uf $p] 1 }
    # runs
    set runs {}; set inert 0; set maxrun 1; set maxspan 0.0
    dict for {key fl} $groups {
        lassign $key model - - nd ng ns nb
        if {[llength $fl] == 1} { lappend runs [list $model $fl {} 0.0]; continue }
        if {$nd eq $ng && $ng eq $ns && $ns eq $nb} {
            incr inert [llength $fl]; lappend runs [list $model $fl inert 0.0]; set maxrun [expr {max($maxrun,[llength $fl])}]; continue
        }
        # gates on a port's net (rail-tied dummies in a flat view): no gate network to keep, one run
        if {[dict exists $portnet $ng]} { lappend runs [list $model $fl railgate 0.0 [llength $fl]]; continue }
        set gs [lmap f $fl {lindex $f 2}]
        set d0 [dijkstra adj [lindex $gs 0] $gs]
        set far [lindex $gs 0]; foreach x $gs { if {[dict get $d0 $x] > [dict get $d0 $far]} { set far $x } }
        set dd [dijkstra adj $far $gs]
        set ord [lsort -real -index 0 [lmap f $fl {list [dict get $dd [lindex $f 2]] $f}]]
        set run {}; set r0 ""
        foreach e $ord {
            lassign $e x f
            if {$r0 ne "" && $x - $r0 > $rspan} { lappend runs [list $model $run {} $far [llength $fl]]; set run {}; set r0 "" }
            if {$r0 eq ""} { set r0 $x }
            lappend run $f
            set maxspan [expr {max($maxspan, $x - $r0)}]
        }
        lappend runs [list $model $run {} $far [llength $fl]]
    }
    # merged terminals of each run, per role
    array set sh {}; set drop [dict create]; set add {}; set nstub 0; set nlump 0; set maxoff 0.0; set kn 0
    # gate nodes of the lumped runs -> the feed their lump hangs on
    set lumped [dict create]
    foreach rn $runs {
        lassign $rn model fl tag far gsize
        set whole [expr {$gsize ne "" && [llength $fl] == $gsize}]
        if {$tag eq "inert" || [llength $fl] < 2} continue
        set maxrun [expr {max($maxrun,[llength $fl])}]
        foreach role {1 2 3 4} {
            set ts [lsort -unique [lmap f $fl {lindex $f $role}]]
            if {[llength $ts] < 2} continue
            # uses of each node by the run's own fingers
            array unset own; foreach f $fl { incr own([lindex $f $role]) }
            foreach f $fl { foreach rr {1 2 3 4} { if {$rr != $role} { set x [lindex $f $rr]; if {[info exists own($x)]} { incr own($x) } } } }
            # centroid stub for gates only: drains, sources and bodies are combs with a path of
            # their own from every finger to the bus (one attachment would carry all the current)
            set stub [expr {$role == 2 && $tag ne "railgate"}]; set att {}
            foreach x $ts {
                if {!$stub || [dict exists $isport $x] || ![info exists rl($x)] || [llength $rl($x)] != 1 || $use($x) != $own($x)} { set stub 0; break }
                set ri [lindex $rl($x) 0]
                lassign [regexp -all -inline {\S+} [lindex $body $ri]] - a b v
                set n [expr {$a eq $x ? $b : $a}]
                if {$n in $ts} { set stub 0; break }
                lappend att [list $x $n [val $v] $ri]
            }
            if {$stub && $role == 2 && $whole} {
                # the run is every finger of the device: one lump whose input admittance matches the
                # distributed gate to first order in s. With equal finger gate capacitance C and
                # Elmore delays T_k from the feed (where the rest of the circuit drives the gate
                # network), Y(s) = s N C - s^2 C sum_k T_k + ..., so one node of N C behind
                # R_eq = sum_k T_k / (N^2 C) = (1/N^2) (sum_{k,j} R_shared(k,j) + sum_k R_stub,k),
                # attached at the feed node nearest to the run. On a tree the shared path of k
                # and j from the feed is (d_k + d_j - d(k,j)) / 2 (d: R distances; exact on
                # trees, on meshes the shortest paths make it approximate; other feeds of the
                # same net are not used). A uniform line of
                # resistance R gives R/3, the textbook lumped gate resistance.
                set ns [lsort -unique [lmap e $att {lindex $e 1}]]
                set net [fnd uf [lindex $ns 0]]
                set feeds {}
                if {![info exists netnodes]} {
                    # each net's device nodes, once (in the order of array names use, which the
                    # feed search below walks; a scan of every node per lump cost 2 min on s4_l4)
                    set netnodes [dict create]
                    foreach n [array names use] { dict lappend netnodes [fnd uf $n] $n }
                }
                foreach n [expr {[dict exists $netnodes $net] ? [dict get $netnodes $net] : {}}] {
                    set o 0; foreach f $fl { foreach rr {1 2 3 4} { if {[lindex $f $rr] eq $n} { incr o } } }
                    # no feed: a gate node of a run lumped before whose lump hangs on this run (its
                    # stub is gone; two common-gate devices would hang on each other, an island)
                    set x $n; set seen {}
                    while {[dict exists $lumped $x] && $x ni $seen} { lappend seen $x; set x [dict get $lumped $x] }
                    if {$x ne $n && [lsearch -exact [concat {*}[lmap f $fl {lrange $f 1 4}]] $x] >= 0} continue
                    if {[dict exists $isport $n] || $use($n) > $o} { lappend feeds $n }
                }
                foreach p $ports { if {[fnd uf $p] eq $net && $p ni $feeds} { lappend feeds $p } }
                if {[llength $feeds]} {
                    # the feed nearest to the run's attachments; distances from it
                    set first ""; set df 1e30
                    foreach s $feeds {
                        # a search from a feed stops beyond the nearest distance found so far (it
                        # cannot win from there): s16_l1 has gate nets of hundreds of feeds
                        set ds [dijkstra adj $s $ns $df]
                        foreach n $ns { if {[dict get $ds $n] < $df} { set df [dict get $ds $n]; set first $s } }
                    }
                    if {$first ne ""} { set dd [dijkstra adj $first $ns] }
                    if {$df < 1e29} {
                        set wt [dict create]; foreach f $fl { dict incr wt [lindex $f 2] }
                        set pd [dict create]; foreach n $ns { dict set pd $n [dijkstra adj $n $ns] }
                        set N [llength $fl]; set s 0.0
                        foreach e $att {
                            lassign $e t a r
                            set w [dict get $wt $t]
                            set s [expr {$s + $w*$w*$r}]
                            foreach e2 $att {
                                set w2 [dict get $wt [lindex $e2 0]]
                                set a2 [lindex $e2 1]
                                set sharedk [expr {([dict get $dd $a] + [dict get $dd $a2] - [dict get $pd $a $a2])/2.0}]
                                set s [expr {$s + $w*$w2*max(0.0, $sharedk)}]
                            }
                        }
                        set req [expr {$s/($N*$N)}]
                        set rep [lindex $ts 0]
                        foreach e $att { dict set drop [lindex $e 3] 1 }
                        lappend add [format "RM%d %s %s %.6g" [incr kn] $rep $first $req]
                        foreach x [lrange $ts 1 end] { set sh($x) $rep }
                        foreach x $ts { dict set lumped $x $first }
                        incr nlump
                        continue
                    }
                }
            }
            if {$stub} {
                set ns [lsort -unique [lmap e $att {lindex $e 1}]]
                # distances along this role's net, from its attachment node farthest from the first
                set d0 [dijkstra adj [lindex $ns 0] $ns]
                set ref [lindex $ns 0]; foreach n $ns { if {[dict get $d0 $n] > [dict get $d0 $ref]} { set ref $n } }
                set dd [dijkstra adj $ref $ns]
                set g 0.0; set m 0.0
                foreach e $att { set g [expr {$g + 1.0/[lindex $e 2]}]; set m [expr {$m + [dict get $dd [lindex $e 1]]}] }
                set m [expr {$m/[llength $att]}]
                set best [lindex $ns 0]; foreach n $ns { if {abs([dict get $dd $n]-$m) < abs([dict get $dd $best]-$m)} { set best $n } }
                set maxoff [expr {max($maxoff, abs([dict get $dd $best]-$m))}]
                set rep [lindex $ts 0]
                foreach e $att { dict set drop [lindex $e 3] 1 }
                lappend add [format "RM%d %s %s %.6g" [incr kn] $rep $best [expr {1.0/$g}]]
                foreach x [lrange $ts 1 end] { set sh($x) $rep }
                incr nstub
            } else {
                set rep [fnd sh [lindex $ts 0]]
                foreach x [lrange $ts 1 end] {
                    set b [fnd sh $x]
                    if {$rep eq $b} continue
                    if {[dict exists $isport $b]} { set sh($rep) $b; set rep $b } else { set sh($b) $rep }
                }
            }
        }
    }
    set map [dict create]; foreach q [array names sh] { dict set map $q [fnd sh $q] }
    set out {}
    set k -1
    foreach l [concat $body $add] {
        incr k
        if {[dict exists $drop $k] || [dict exists $isf $k]} continue
        set l2 [renline $l $map]
        if {[plainr $l2] || [plainc $l2]} { lassign [regexp -all -inline {\S+} $l2] - a b; if {$a eq $b} continue }
        lappend out $l2
    }
    set nout 0
    foreach rn $runs {
        lassign $rn model fl
        set n [llength $fl]
        lassign [lindex $fl 0] inst d g s b pars
        set nodes [lmap x [list $d $g $s $b] { expr {[dict exists $map $x] ? [dict get $map $x] : $x} }]
        set p {}
        foreach q {ad pd as ps} { set t 0.0; foreach f $fl { set t [expr {$t + [val [dict get [lindex $f 5] $q]]}] }; lappend p "$q=[format %.6g [expr {$t/$n}]]" }
        lappend p "w=[dict get $pars w]" "l=[dict get $pars l]"
        if {$n > 1} { lappend p "mult=$n" "m=$n" }
        lappend out "$inst [join $nodes] $model [join $p]"
        incr nout
    }
    return [list [list $name $ports $out] [dict create fingers $nf instances $nout inert $inert maxrun $maxrun maxspan [format %.1f $maxspan] stubruns $nstub lumps $nlump maxoffset [format %.1f $maxoff]]]
}
# R distances from node SRC over the R graph (array name ADJ: node -> {nbr r nbr r ...}) until
# every node of TARGETS is reached -> dict node dist. Binary heap of {dist node} (a flat R-C view
# has rail nets of thousands of nodes, where a linear scan of the front is quadratic). BOUND: the
# search stops past that distance (targets not settled by then read 1e30).
proc ::tst::sp::dijkstra {adjname src targets {bound 1e30}} {
    upvar 1 $adjname adj
    set dist [dict create $src 0.0]; set done [dict create]
    set need [dict create]; foreach t $targets { dict set need $t 1 }
    set heap [list [list 0.0 $src]]
    while {[llength $heap]} {
        lassign [hpop heap] du u
        if {[dict exists $done $u]} continue
        if {$du > $bound} break
        dict set done $u 1; dict unset need $u
        if {![dict size $need]} break
        if {![info exists adj($u)]} continue
        foreach {x r} $adj($u) {
            if {[dict exists $done $x]} continue
            set nd [expr {$du + $r}]
            if {![dict exists $dist $x] || $nd < [dict get $dist $x]} { dict set dist $x $nd; hpush heap [list $nd $x] }
        }
    }
    # a target not settled (unreached, or beyond BOUND) reads 1e30
    foreach t $targets { if {![dict exists $done $t]} { dict set dist $t 1e30 } }
    return $dist
}
proc ::tst::sp::hpush {hname e} {
    upvar 1 $hname h
    lappend h $e; set i [expr {[llength $h]-1}]
    while {$i > 0} {
        set p [expr {($i-1)/2}]
        if {[lindex $h $p 0] <= [lindex $e 0]} break
        lset h $i [lindex $h $p]; set i $p
    }
    lset h $i $e
}
proc ::tst::sp::hpop {hname} {
    upvar 1 $hname h
    set top [lindex $h 0]; set last [lindex $h end]; set h [lrange $h 0 end-1]
    set n [llength $h]
    if {!$n} { return $top }
    set i 0
    while {1} {
        set c [expr {2*$i+1}]
        if {$c >= $n} break
        if {$c+1 < $n && [lindex $h $c+1 0] < [lindex $h $c 0]} { incr c }
        if {[lindex $h $c 0] >= [lindex $last 0]} break
        lset h $i [lindex $h $c]; set i $c
    }
    lset h $i $last
    return $top
}

# Canonical port order of every subckt but TOP: Magic orders the ports of a cell by the context
# it was extracted in (a net exported only because a parent touches it lands anywhere), so the
# same leaf differs between instances. Named ports first, then Magic's generated names, each
# sorted; every X call of the subckt is permuted to match.
proc ::tst::sp::canonports {subs top} {
    set perm [dict create]
    set out {}
    foreach s $subs {
        lassign $s nm ports body
        if {$nm ne $top} {
            set p [regexp -all -inline {\S+} $ports]
            set named [lsort -dictionary [lsearch -all -inline -not -glob $p *#*]]
            set gen [lsort -dictionary [lsearch -all -inline -glob $p *#*]]
            set np [concat $named $gen]
            if {[llength [lsort -unique $p]] != [llength $p]} { error "canonports: $nm has a repeated port" }
            dict set perm $nm [lmap x $np { lsearch -exact $p $x }]
            set s [list $nm [join $np " "] $body]
        }
        lappend out $s
    }
    set res {}
    foreach s $out {
        lassign $s nm ports body
        set nb {}
        foreach l $body {
            if {[string match -nocase x* $l]} {
                set w [regexp -all -inline {\S+} $l]
                set nd [nodes $l]; set k [llength $nd]
                set sub [lindex $w $k+1]
                if {[dict exists $perm $sub]} {
                    set nn [lmap i [dict get $perm $sub] { lindex $nd $i }]
                    set l [join [concat [lindex $w 0] $nn [lrange $w $k+1 end]] " "]
                }
            }
            lappend nb $l
        }
        lappend res [list $nm $ports $nb]
    }
    return $res
}
