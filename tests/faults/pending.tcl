# Layout faults that need parts of the tiler flow (issue 4) that do not exist yet. Each
# hook names what it waits for and looks for it; while missing, the fault is PENDING
# (listed, not a failure). When the prerequisite appears the line says so: write the fault.
#   1l, 3l (extracted-layout simulation faults) are written: rcx.tcl, run by faults.tcl.
#   7d, 7g run from structure.tcl when the tiler's check and a tiled s4_l1 exist:
#   7d  edge dummy removed from one lane: the layout structure check fails
#   7g  one side of a guard ring deleted: the layout structure check fails
namespace eval ::tst::flt::pending {}

proc ::tst::flt::pending::have_rcx {} {
    set v [file join $::tst::flt::root build views tst_tx_s4_l1 tst_tx_s4_l1.rcx.spice]
    return [file exists $v]
}
proc ::tst::flt::pending::have_structure {} {
    set r $::tst::flt::root
    expr {[llength [glob -nocomplain $r/compiler/tiler/*struct*]] > 0 ||
          [regexp {structure} [::tst::flt::slurp $r/compiler/tiler/build.tcl]]}
}

proc ::tst::flt::pending::run {only} {
    set out {}
    set rcx [have_rcx]; set st [have_structure]
    set rcxmsg [expr {$rcx ? "prerequisite now present (build/views/tst_tx_s4_l1/*.rcx.spice): write this fault" : "needs tiler: no simulatable extracted view (bench -source rcx) and no per-tile variant"}]
    set stmsg "needs tiler: compiler/tiler/structure.tcl and build/tile/tst_tx_s4_l1/ (make tile)"
    foreach {id name check expected have msg} [list \
        1l "1-layout one tile's PMOS at half width (s4_l1)" "extracted tran + check_spec swing" "swing FAIL below min" $rcx $rcxmsg \
        3l "3-layout Cbottom shrunk in one slice (s4_l1)" "extracted tran + check_spec eye_h/swing" "eye_h or swing FAIL" $rcx $rcxmsg \
        7d "7 edge dummy removed from one lane" "tiler structure check" "structure check fails (dummy)" $st $stmsg \
        7g "7 one guard-ring side deleted" "tiler structure check" "structure check fails (ring open)" $st $stmsg] {
        # 1l and 3l are written (rcx.tcl, run by faults.tcl); no longer pending
        if {$id ni $only || $id in {1l 3l}} continue
        if {$id in {7d 7g} && [::tst::flt::struct::available]} {
            lappend out [::tst::flt::struct::run f$id [expr {$id eq "7d" ? "dummy" : "ring"}]]
            continue
        }
        lappend out [::tst::flt::result $name $check $expected $msg PENDING]
    }
    return $out
}
