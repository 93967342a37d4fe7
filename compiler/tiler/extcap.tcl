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
            if {$s != 0} { lappend lines [list $r $sub [expr {$s*$wt*1e-18}]] }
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
