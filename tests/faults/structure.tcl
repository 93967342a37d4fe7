# (7) Layout structure check of the tiler (compiler/tiler/structure.tcl): on a copy of the
# tiled tst_tx_s4_l1 (build/tile/<cell>/<cell>.mag + its lane cell, leaf cells read from
# mag/) under build/faults/<f>/, Magic Tcl removes either the right edge dummy XDR of the
# lane (7d) or the left side of the lane's p-tap guard ring (7g: psubdiff and its contacts
# erased over the ring's left bar). Each must make the structure check FAIL on its own; the
# unplanted copy must PASS (control). Needs `make tile` (build/tile/tst_tx_s4_l1/).
namespace eval ::tst::flt::struct {}

proc ::tst::flt::struct::available {} {
    set r $::tst::flt::root
    expr {[file exists $r/compiler/tiler/structure.tcl] && [file exists $r/build/tile/tst_tx_s4_l1/tst_lane_s4.mag]}
}
proc ::tst::flt::struct::check {mag cell} {
    set rc [catch {exec tclsh $::tst::flt::root/compiler/tiler/structure.tcl $mag $cell 2>@1} out]
    return [list [expr {$rc ? [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 2 : 0}] [string trim $out]]
}
proc ::tst::flt::struct::run {fault what} {
    set cell tst_tx_s4_l1; set lane tst_lane_s4
    set src [file join $::tst::flt::root build tile $cell]
    set d [::tst::flt::fdir $fault]
    set ctl [file join $d control]; file mkdir $ctl
    foreach c [list $cell $lane] { file copy $src/$c.mag $d/; file copy $src/$c.mag $ctl/ }
    set before [::tst::flt::slurp $d/$lane.mag]
    if {$what eq "dummy"} {
        if {![regexp -line {^use tst_slice_dummy\s+XDR} $before]} { error "plant: no XDR in $lane" }
        set s "addpath $::tst::flt::root/mag\nload $lane -silent\nselect cell XDR\ndelete\nsave $lane"
        set applied "XDR (right edge dummy) deleted from $lane"
    } else {
        set R [::tst::flt::magrects $d/$lane.mag psubdiff]
        set hmax 0; foreach r $R { lassign $r a b c e; set hmax [expr {max($hmax, $e-$b)}] }
        set tall [lmap r $R { lassign $r a b c e; expr {$e-$b > $hmax/2 ? $r : [continue]}}]
        set x1 [tcl::mathfunc::min {*}[lmap r $tall {lindex $r 0}]]
        set bar [lmap r $tall { expr {[lindex $r 0] < $x1 + 200 ? $r : [continue]} }]
        set x2 [tcl::mathfunc::max {*}[lmap r $bar {lindex $r 2}]]
        set y1 [tcl::mathfunc::min {*}[lmap r $bar {lindex $r 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap r $bar {lindex $r 3}]]
        set s "addpath $::tst::flt::root/mag\nload $lane -silent\n::magic::box values ${x1}i ${y1}i ${x2}i ${y2}i\nerase psubdiff\nerase psubdiffcont\nsave $lane"
        set applied "guard-ring left bar erased ([expr {$x1/200.0}]..[expr {$x2/200.0}] x [expr {$y1/200.0}]..[expr {$y2/200.0}] um)"
    }
    ::tst::flt::plant $d $s $d/plant.log "fault $fault, $what of $lane"
    set after [::tst::flt::slurp $d/$lane.mag]
    if {$what eq "dummy" && [regexp -line {^use tst_slice_dummy\s+XDR} $after]} { error "plant: XDR still in $lane" }
    if {$what ne "dummy" && [llength [::tst::flt::magrects $d/$lane.mag psubdiff]] >= [llength [::tst::flt::magrects $ctl/$lane.mag psubdiff]]} { error "plant: psubdiff not reduced" }
    lassign [check $ctl/$cell.mag $cell] rc0 o0
    lassign [check $d/$cell.mag $cell] rc1 o1
    set fails [regexp -all -line -inline {^FAIL .*$} $o1]
    set want [expr {$what eq "dummy" ? "dummy" : "ring|guard"}]
    set caught [expr {$rc0 == 0 && $rc1 == 1 && [regexp -nocase $want [join $fails]]}]
    ::tst::flt::result "7 [expr {$what eq "dummy" ? "edge dummy removed" : "guard-ring side deleted"}] (s4_l1 lane)" \
        "compiler/tiler/structure.tcl" "structure FAIL naming the [expr {$what eq "dummy" ? "edge dummy" : "guard ring"}]; control PASS" \
        "control rc $rc0 [lindex [split $o0 \n] end]; planted ($applied): rc $rc1 [join $fails {; }]" $caught
}
