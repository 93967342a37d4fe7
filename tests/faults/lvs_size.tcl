# (5) A key device mis-sized in the layout only: the tail NMOS MT of tst_slice redrawn at
# tail.w x factor by the cell's own drawing code, into a copy of mag/ under
# build/faults/<f>/ (the sizing is changed in memory in that Magic run only; spec/ and mag/
# are untouched). netgen LVS against the unchanged xschem LVS netlist must report a
# property error and no topology mismatch; the unplanted copy must be clean (control).
namespace eval ::tst::flt::size {}

# widths (w=) of the extracted devices of one model, as a sorted list
proc ::tst::flt::size::widths {spice model} {
    set W {}
    foreach {- w} [regexp -all -line -inline "^X\\S+ .* $model .*\\mw=(\[0-9.\]+)" [::tst::flt::slurp $spice]] { lappend W $w }
    return [lsort -real $W]
}

proc ::tst::flt::size::run {fault cell key factor} {
    set root $::tst::flt::root
    lassign [::tst::flt::layout_setup $fault] d ctl
    set txt [::tst::flt::plant $d/mag [string map [list @R@ $root @D@ $d @K@ $key @F@ $factor @C@ $cell] {
source @R@/layout/cells/slice_common.tcl
::tst::size::load
set old [dict get $::tst::sizing @K@]
dict set ::tst::sizing @K@ [expr {$old * @F@}]
set ::tst::lay::root @D@
if {[catch {::tst::lay::slice @C@ 0} e]} { puts "PLANTERROR $e" }
puts "PLANT @K@ $old -> [dict get $::tst::sizing @K@]"
}] $d/plant.log "fault $fault, $cell redrawn with $key x$factor"]
    if {[regexp {PLANTERROR ([^\n]*)} $txt -> e]} { error "plant: redraw failed: $e" }
    regexp {PLANT (\S+ \S+ -> \S+)} $txt -> chg
    set ref [lindex [::tst::flt::extract_both $d $ctl $cell] 0]
    # verify the plant: the redrawn copy's nfet widths differ from the control's
    set w0 [widths $ctl/$cell.spice sky130_fd_pr__nfet_01v8]
    set w1 [widths $d/$cell.spice sky130_fd_pr__nfet_01v8]
    if {$w0 eq $w1} { error "plant: extracted nfet widths unchanged ($chg)" }
    set n0 {}; foreach w $w0 { dict incr n0 $w }
    set n1 {}; foreach w $w1 { dict incr n1 $w }
    set dw {}
    foreach w [lsort -real -unique [concat $w0 $w1]] {
        set a [expr {[dict exists $n0 $w] ? [dict get $n0 $w] : 0}]; set b [expr {[dict exists $n1 $w] ? [dict get $n1 $w] : 0}]
        if {$a != $b} { lappend dw "w=$w x$a->x$b" }
    }
    set applied "$chg, extracted nfet [join $dw {, }]"
    return [list [::tst::flt::lvs_verdict "5 MT mis-sized in layout ($cell $key x$factor)" $d $ctl $cell $ref $applied property]]
}
