# Capacitances of the R-C view from Magic's flat extraction (plain Tcl; build.tcl, tests).
#   ::tst::ext::caps EXTTEXT RESEXTTEXT -> dict sub <substrate node> lines {{a b farad} ..}
#                                           nets <nets> rnets <nets with an R network> killed <n>
# Magic 8.3.629's extresist writes, for each net it splits into an R network, `rnode` lines
# whose capacitances add up to the net's COUPLING capacitance (its cap lines moved to ground,
# the timing model extresist was made for), and ext2spice writes them beside the net's own
# substrate capacitance and beside the coupling capacitors themselves: a net with an R network
# carried its coupling twice, and a net whose node extresist killed (an unnamed net) lost its
# substrate capacitance and its coupling capacitors (docs/rcx_passive.md, measured).
# Here every capacitance is Magic's C extraction of the same .ext: each net's substrate
# capacitance (its `node` line) spread over the nodes of its R network in proportion to the
# rnode values (extresist's area shares), or on the net's node where it has none; each `cap`
# line (coupling) between the two nets' anchor nodes (the net's own node, or for a killed net
# its rnode of the largest share). Per-net totals are the .ext's (tests/test_rcx_cap.tcl holds
# them against a C-only extraction). A flat .ext only: a `merge`, `use` or `equiv` line (an
# alias label, whose rnode ext2spice would merge into the net's node and so short the R
# network) is an error.
namespace eval ::tst::ext {}

# one .ext/.res.ext line -> its words, quotes removed
proc ::tst::ext::words {l} {
    set w {}
    foreach x [regexp -all -inline {"[^"]*"|\S+} $l] { lappend w [string trim $x \"] }
    return $w
}
proc ::tst::ext::num {s what} {
    if {![string is double -strict $s]} { error "extcap: $what: '$s' is not a number" }
    return $s
}
# a capacitance (aF) of the .ext: Magic computes couplings as differences, and a flat .ext of
# tst_tx_s4_l1 holds one coupling of -1.02e-18 aF (1e-36 F): a residue below 1e-3 aF (1e-21 F,
# under the 6 digits Magic prints of any real value here) reads as zero; a larger negative
# value is an extraction fault and stops the view
proc ::tst::ext::cap {s what} {
    set v [num $s $what]
    if {$v < 0 && $v > -1e-3} { return 0.0 }
    if {$v < 0} { error "extcap: $what: negative capacitance $s aF" }
    return $v
}

proc ::tst::ext::caps {ext resext} {
    set sub ""; set S [dict create]; set cpl {}
    set ln 0
    foreach l [split $ext \n] {
        incr ln
        set w [words $l]
        switch -- [lindex $w 0] {
            substrate { set sub [lindex $w 1]; dict set S $sub 0.0 }
            node {
                if {[llength $w] < 7} { error "extcap: .ext line $ln: node line cut short" }
                dict set S [lindex $w 1] [cap [lindex $w 3] ".ext line $ln node [lindex $w 1] capacitance"]
            }
            cap {
                if {[llength $w] != 4} { error "extcap: .ext line $ln: cap line without 3 fields" }
                lappend cpl [list [lindex $w 1] [lindex $w 2] [cap [lindex $w 3] ".ext line $ln cap"]]
            }
            merge - use - equiv { error "extcap: .ext line $ln: '[lindex $w 0]' in what must be a flat extraction without alias labels" }
        }
    }
    if {$sub eq ""} { error "extcap: the .ext has no substrate line" }
    foreach c $cpl { foreach n [lrange $c 0 1] { if {![dict exists $S $n]} { error "extcap: cap line names $n, which has no node line" } } }
    set killed [dict create]; set rn [dict create]; set ln 0
    foreach l [split $resext \n] {
        incr ln
        set w [words $l]
        switch -- [lindex $w 0] {
            killnode { dict set killed [lindex $w 1] 1 }
            rnode {
                if {[llength $w] < 6} { error "extcap: .res.ext line $ln: rnode line cut short" }
                # a weight, not a capacitor of the view: extresist's share of the net (one VDD rnode of
                # tst_tx_s4_l1 reads -219.5 aF of 833862 aF); a share below zero counts as none
                dict set rn [lindex $w 1] [expr {max(0.0, [num [lindex $w 3] ".res.ext line $ln rnode [lindex $w 1]"])}]
            }
        }
    }
    # rnodes of each net: <net>, <net>.n<k>, <net>.t<k>; a killed node <stem># keeps only rnodes <stem>...
    set of [dict create]
    dict for {r c} $rn {
        set stem [expr {[regexp {^(.*)\.[nt]\d+$} $r -> s] ? $s : $r}]
        if {[dict exists $killed $stem#]} { set net $stem# } elseif {[dict exists $S $stem] && ![dict exists $killed $stem]} { set net $stem } else { error "extcap: rnode $r belongs to no net of the .ext" }
        dict lappend of $net $r
    }
    dict for {k -} $killed { if {![dict exists $of $k]} { error "extcap: killed node $k has no rnode" } }
    set anchor [dict create]; set lines {}
    dict for {net s} $S {
        if {$net eq $sub} { dict set anchor $net $sub; continue }
        if {![dict exists $of $net]} {
            if {[dict exists $killed $net]} { error "extcap: killed node $net has no rnode" }
            dict set anchor $net $net
            if {$s != 0} { lappend lines [list $net $sub [expr {$s*1e-18}]] }
            continue
        }
        set rs [lsort [dict get $of $net]]
        set tot 0.0; foreach r $rs { set tot [expr {$tot + [dict get $rn $r]}] }
        set best ""
        foreach r $rs {
            set wt [expr {$tot > 0 ? [dict get $rn $r]/$tot : 1.0/[llength $rs]}]
            if {$best eq "" || $wt > $bw} { set best $r; set bw $wt }
            if {$s != 0 && $wt > 0} { lappend lines [list $r $sub [expr {$s*$wt*1e-18}]] }
        }
        dict set anchor $net [expr {[dict exists $killed $net] ? $best : $net}]
    }
    foreach c $cpl {
        lassign $c a b v
        if {$v == 0} continue
        lappend lines [list [dict get $anchor $a] [dict get $anchor $b] [expr {$v*1e-18}]]
    }
    return [dict create sub $sub lines $lines nets [dict size $S] rnets [dict size $of] killed [dict size $killed]]
}

# The cell instance each device of the flat view was drawn in, from the hierarchical extraction
# of the same layout (the LVS view's .ext files in EXTDIR, top cell TOP) and the flat .res.ext:
#   ::tst::ext::owners EXTDIR TOP RESEXTTEXT SUB -> dict <X line name of SUB> <instance path>
# A device's path is the chain of use ids down to the cell whose .ext holds it (XL0/XS1 for a
# finger of a slice, XB/xMB_1 for a kit device cell of the bias), found by its position: the
# device's point (the first corner of its `device` line) carried through each use's transform.
# A flat device is the X line of SUB with the same gate, source/drain and body nodes (extresist
# names every terminal of a split net apart; devices left on identical unsplit nodes are
# interchangeable). The finger merge (::tst::sp::mergefingers) joins fingers of one instance
# only: a flat group of one W, L and nets spans instances far apart (the tails of four slices,
# the rail-tied dummies at both ends of a lane), and joining their terminals shorted the rails.
proc ::tst::ext::owners {extdir top resext sub} {
    set at [dict create]
    proc walk {extdir cell path a b c d e f atv} {
        upvar 1 $atv at
        set fn [file join $extdir $cell.ext]
        if {![file readable $fn]} { error "extcap: no $fn (the hierarchical extraction of $cell)" }
        set fh [open $fn]; set t [read $fh]; close $fh
        foreach l [split $t \n] {
            set w [words $l]
            switch -- [lindex $w 0] {
                device {
                    lassign [lrange $w 3 4] x y
                    if {![string is integer -strict $x] || ![string is integer -strict $y]} { error "extcap: $fn: device line without a position: $l" }
                    set k "[lindex $w 2] [expr {$a*$x + $b*$y + $c}] [expr {$d*$x + $e*$y + $f}]"
                    if {[dict exists $at $k]} { error "extcap: two devices of [lindex $w 2] at one point ($k): [dict get $at $k] and $path" }
                    dict set at $k $path
                }
                use {
                    lassign $w - def id ta tb tc td te tf
                    if {[string first {[} $id] >= 0} { error "extcap: $fn: arrayed use $id is not read" }
                    walk $extdir $def [expr {$path eq "" ? $id : "$path/$id"}] \
                        [expr {$a*$ta + $b*$td}] [expr {$a*$tb + $b*$te}] [expr {$a*$tc + $b*$tf + $c}] \
                        [expr {$d*$ta + $e*$td}] [expr {$d*$tb + $e*$te}] [expr {$d*$tc + $e*$tf + $f}] at
                }
            }
        }
    }
    walk $extdir $top "" 1 0 0 0 1 0 at
    # flat devices: terminal key -> paths
    set bykey [dict create]
    foreach l [split $resext \n] {
        set w [words $l]
        if {[lindex $w 0] ne "device" || [lindex $w 1] ne "msubckt"} continue
        set k "[lindex $w 2] [lindex $w 3] [lindex $w 4]"
        if {![dict exists $at $k]} { error "extcap: flat device [lindex $w 2] at [lrange $w 3 4] is in no cell of the hierarchical extraction" }
        # msubckt: subs gate l - src w attrs drn w attrs (after the 4 coordinates and parameters)
        set i 7; while {$i < [llength $w] && [string first = [lindex $w $i]] >= 0} { incr i }
        set subs [lindex $w $i]; set gate [lindex $w $i+1]; set src [lindex $w $i+4]; set drn [lindex $w $i+7]
        dict lappend bykey [list [lindex $w 2] $gate {*}[lsort [list $src $drn]] $subs] [dict get $at $k]
    }
    set own [dict create]
    foreach l [lindex $sub 2] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* $l] || ![regexp {^sky130_fd_pr__[np]fet} [lindex $w 5]]} continue
        lassign $w inst dn g s b model
        set k [list $model $g {*}[lsort [list $dn $s]] $b]
        if {![dict exists $bykey $k] || ![llength [dict get $bykey $k]]} { error "extcap: the flat view's $inst ($model on $g $dn $s $b) is no device of the .res.ext" }
        set ps [dict get $bykey $k]
        dict set own $inst [lindex $ps 0]
        dict set bykey $k [lrange $ps 1 end]
    }
    return $own
}
