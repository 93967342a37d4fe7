# DUT naming and netlists (schematic from xschem; rcx from the layout flow, later).
namespace eval ::tst::dut {}

# tst_tx_s<N>_l<L> -> {N L}; anything else is an error.
proc ::tst::dut::parse {dut} {
    if {![regexp {^tst_tx_s(\d+)_l(\d+)$} $dut -> n l]} { error "not a transmitter cell name: $dut" }
    return [list $n $l]
}

# Path of the DUT's simulation netlist for a source view; builds the schematic one.
proc ::tst::dut::netlist {dut src} {
    set root $::tst::ng::root
    switch -- $src {
        schematic {
            set out [file join $root build net $dut.spice]
            set sch [file join $root xschem $dut.sch]
            if {![file exists $sch]} { error "no schematic $sch (run: make schematics SLICES=.. LANES=..)" }
            file mkdir [file dirname $out]
            if {![file exists $out] || [file mtime $out] < [newest_sch]} {
                catch {exec sh -c "cd [list [file join $root xschem]] && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set top_is_subckt 1' -o [list [file dirname $out]] -N $dut.spice $dut.sch >/dev/null 2>&1"}
                if {![file exists $out]} { error "xschem failed to netlist $sch" }
            }
            return $out
        }
        rcx {
            set out [file join $root build views $dut $dut.rcx.spice]
            if {![file exists $out]} { error "no extracted netlist $out (run: make views)" }
            hashfree $out
            return $out
        }
        default { error "unknown netlist source '$src' (schematic | rcx)" }
    }
}

proc ::tst::dut::newest_sch {} {
    set m 0
    foreach f [glob -nocomplain [file join $::tst::ng::root xschem *.sch]] { set m [expr {max($m, [file mtime $f])}] }
    return $m
}

# An R-C view whose node names hold '#' (Magic's unlabelled nets) cannot be restored: ngspice's
# wrnodev leaves those nodes out of the start-up bench's state (compiler/tiler/spice.tcl
# ::tst::sp::hashfree). Checks the view file and the files it includes (element lines).
proc ::tst::dut::hashfree {net} {
    set todo [list $net]; set seen {}
    while {[llength $todo]} {
        set f [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$f in $seen} continue
        lappend seen $f
        set fh [open $f]; set t [read $fh]; close $fh
        foreach ln [split $t \n] {
            if {[string match {\**} $ln]} continue
            if {[regexp -nocase {^\.include\s+(\S+)} $ln -> inc]} { lappend todo [file join [file dirname $f] [string trim $inc {"'}]]; continue }
            if {[string first # $ln] >= 0} { error "R-C view $net: a node name holds '#' ([file tail $f]: [string range $ln 0 80]); rebuild the view (make tile): the benches' start-up state would leave it out" }
        }
    }
}
