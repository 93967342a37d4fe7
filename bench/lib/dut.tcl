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
                # benches run side by side and each may find the netlist stale: each writes its
                # own copy and moves it into place whole, so none reads another's half-written file
                set tmp [file join [file dirname $out] .tmp.[pid].[clock microseconds]]
                file mkdir $tmp
                catch {exec sh -c "cd [list [file join $root xschem]] && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set top_is_subckt 1' -o [list $tmp] -N $dut.spice $dut.sch >/dev/null 2>&1"}
                set ok [expr {[file exists $tmp/$dut.spice] && [file size $tmp/$dut.spice] > 0}]
                if {$ok} { file rename -force $tmp/$dut.spice $out }
                file delete -force $tmp
                if {!$ok} { error "xschem failed to netlist $sch" }
            }
            return $out
        }
        rcx {
            set out [file join $root build views $dut $dut.rcx.spice]
            if {![file exists $out]} { error "no extracted netlist $out (run: make views)" }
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

# The netlist a bench simulates: net itself, or, where net (with the files it includes) names a
# node with '#', a copy in dir with every include inlined and each '#' written '_h' (returned).
# Magic names an unlabelled net after its position and a '#' (m1_978_7301#: among them the SC-CMFB
# capacitor plates of the R-C view), and ngspice's `wrnodev` leaves out every node whose name holds
# '#' (its mark of a device-internal node), so the start-up bench's state would lack those plates
# and the PRBS7 bench would start them from DC (VOCM 1.05-1.80 mV off, docs/bench_split.md). The
# views keep Magic's names (LVS reads them); a renamed node that meets a name already there is an
# error.
proc ::tst::dut::simnet {net dir} {
    # the netlist reader with its includes expanded (the tiler's)
    if {[info commands ::tst::sp::readinc] eq ""} { source [file join $::tst::ng::root compiler tiler spice.tcl] }
    set txt [::tst::sp::readinc $net]
    if {[string first # [regsub -all -line {^\*.*$} $txt ""]] < 0} { return $net }
    set out {}
    set toks [dict create]
    foreach ln [split $txt \n] { foreach w [regexp -all -inline {[^\s=()]+} $ln] { dict set toks $w 1 } }
    foreach ln [split $txt \n] {
        if {[string match {\**} $ln]} { lappend out $ln; continue }
        foreach w [regexp -all -inline {[^\s=()]*#[^\s=()]*} $ln] {
            set m [string map {# _h} $w]
            if {[dict exists $toks $m]} { error "simnet: renaming node $w of $net meets the name $m already there" }
        }
        lappend out [string map {# _h} $ln]
    }
    file mkdir $dir
    set f [file join $dir [file rootname [file tail $net]].sim.spice]
    set fh [open $f w]
    puts $fh "* [file tail $net] for simulation: includes inlined, '#' in node names written '_h' (bench/lib/dut.tcl simnet)"
    puts -nonewline $fh [join $out \n]
    close $fh
    return $f
}
