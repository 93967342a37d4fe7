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
    set d [::tst::flt::fdir $fault]
    set ctl [file join $d control]; file mkdir $ctl
    ::tst::flt::copy_mag $ctl
    ::tst::flt::copy_mag $d
    set txt [::tst::flt::magic $d/mag [string map [list @R@ $root @D@ $d @K@ $key @F@ $factor @C@ $cell] {
source @R@/layout/cells/slice_common.tcl
::tst::size::load
set old [dict get $::tst::sizing @K@]
dict set ::tst::sizing @K@ [expr {$old * @F@}]
set ::tst::lay::root @D@
if {[catch {::tst::lay::slice @C@ 0} e]} { puts "PLANTERROR $e" }
puts "PLANT @K@ $old -> [dict get $::tst::sizing @K@]"
}] $d/plant.log]
    if {[regexp {PLANTERROR ([^\n]*)} $txt -> e]} { error "plant: redraw failed: $e" }
    regexp {PLANT (\S+ \S+ -> \S+)} $txt -> chg
    set ref [::tst::flt::xschem_lvs $d $cell]
    set c0 [::tst::flt::magic_check $ctl $cell]
    set c1 [::tst::flt::magic_check $d $cell]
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
    set l0 [::tst::flt::lvs $ctl $ctl/$cell.spice $cell $ref]
    set l1 [::tst::flt::lvs $d $d/$cell.spice $cell $ref]
    set obs "control LVS [dict get $l0 class]; planted ($chg, extracted nfet [join $dw {, }]): [dict get $l1 class]: [dict get $l1 detail]"
    set caught [expr {[dict get $l0 class] eq "clean" && [dict get $l1 class] eq "property"}]
    return [list [::tst::flt::result "5 MT mis-sized in layout ($cell $key x$factor)" "netgen LVS vs xschem" \
        "property error (w), no topology mismatch; control clean" $obs $caught]]
}
