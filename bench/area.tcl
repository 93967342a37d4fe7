# Lane area from the tiled layout: the lane row's bounding box (width from the
# tiler's geometry record, height = the contract's row height).
namespace eval ::tst::area {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Lane area in mm^2 of instance dut; errors if the instance has not been tiled.
proc ::tst::area::lane_mm2 {dut} {
    variable root
    set g [file join $root build tile $dut geom.tcl]
    if {![file readable $g]} { error "no layout for $dut ($g missing): run make tile" }
    source $g
    source [file join $root layout contract.tcl]
    set h [dict get $::tst::contract row h]
    return [expr {[dict get $geom laneW] * $h * 1e-6}]
}
