# (2-layout) The CMFB feedback net VB opened in a layout copy of tst_cmfb: every metal3
# riser (<= 1 um wide) that runs up to within 1 um of the VB lane bus (contract y) is cut (Magic Tcl
# `erase metal3` over 0.5 um of it, 1 um below the bus), so the VB port no longer reaches
# the C1/C2 bottom plates and switches. The plant is verified on the extraction (devices on
# VB: control > 0, planted 0); netgen LVS must fail with a net/pin mismatch, not a property
# error; the unplanted copy must be clean (control).
namespace eval ::tst::flt::open {}

proc ::tst::flt::open::run {fault cell net} {
    set root $::tst::flt::root
    source $root/layout/contract.tcl
    lassign [::tst::flt::layout_setup $fault] d ctl
    set yb [expr {int(round([dict get $::tst::contract bus $net y]*200))}]
    set cuts {}
    foreach r [::tst::flt::magrects $d/mag/$cell.mag metal3] {
        lassign $r x1 y1 x2 y2
        if {$y2 >= $yb - 200 && $y1 <= $yb - 300 && $x2 - $x1 <= 200} { lappend cuts [list $x1 [expr {$yb-300}] $x2 [expr {$yb-200}]] }
    }
    if {![llength $cuts]} { error "plant: no metal3 riser onto the $net bus" }
    set s "load $cell -silent\n"
    foreach c $cuts { lassign $c a b e f; append s "::magic::box values ${a}i ${b}i ${e}i ${f}i\nerase metal3\n" }
    append s "save $cell"
    ::tst::flt::plant $d/mag $s $d/plant.log "fault $fault, net $net opened in $cell"
    set ref [lindex [::tst::flt::extract_both $d $ctl $cell] 0]
    set v0 [::tst::flt::devs_on $ctl/$cell.spice $net]; set v1 [::tst::flt::devs_on $d/$cell.spice $net]
    if {$v0 == 0 || $v1 != 0} { error "plant: $net not cut in the extraction (devices on $net $v0 -> $v1)" }
    set applied "[llength $cuts] metal3 riser(s) cut: devices on $net $v0 -> $v1, nets [llength [::tst::flt::nets $ctl/$cell.spice]] -> [llength [::tst::flt::nets $d/$cell.spice]]"
    return [list [::tst::flt::lvs_verdict "2-layout $net (CMFB feedback) opened ($cell)" $d $ctl $cell $ref $applied topology]]
}
