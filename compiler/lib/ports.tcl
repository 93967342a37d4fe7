# The top cell's port order, one home: every view of an instance tst_tx_s<N>_l<L> lists its
# ports in this order (the schematic's symbol and netlist, compiler/cells/cells.tcl; the tiler's
# port numbers, hence the LVS and R-C netlists and the LEF, compiler/tiler/tiler.tcl; the
# Verilog module and the view datasheet, compiler/tiler/build.tcl; the benches' DUT line,
# bench/lib/benches.tcl) and the tiler's lvs step checks each view against it
# (::tst::ports::differ).
#   ::tst::ports::top L          VDD VSS CKCM D0 .. D<L-1> TXP0 TXN0 .. TXP<L-1> TXN<L-1>
#   ::tst::ports::dirs L         the same as {name direction} pairs (inout / in), the schematic's
#   ::tst::ports::index NAME L   1-based position of NAME (the tiler's port number)
#   ::tst::ports::differ WANT GOT WHAT   "" when GOT is WANT, else one line naming the positions
namespace eval ::tst::ports {}
proc ::tst::ports::top {l} {
    if {![string is integer -strict $l] || $l < 1} { error "ports: lane count '$l' is not a positive integer" }
    set p {VDD VSS CKCM}
    for {set k 0} {$k < $l} {incr k} { lappend p D$k }
    for {set k 0} {$k < $l} {incr k} { lappend p TXP$k TXN$k }
    return $p
}
# supplies and the outputs are inout (the outputs are driven and terminated on the cell), the
# clock and the data inputs in
proc ::tst::ports::dirs {l} {
    lmap p [top $l] { list $p [expr {[regexp {^(CKCM|D[0-9]+)$} $p] ? "in" : "inout"}] }
}
proc ::tst::ports::index {name l} {
    set i [lsearch -exact [top $l] $name]
    if {$i < 0} { error "ports: $name is not a port of a $l-lane instance" }
    return [expr {$i + 1}]
}
# GOT (an ordered port list read from a view) against WANT (::tst::ports::top): "" when equal,
# else "<what>: ..." naming the first two positions (1-based) whose names differ, or the ports
# one list has and the other lacks. A list whose members are WANT's in another order names the
# first position that differs and the position where that port stands instead.
proc ::tst::ports::differ {want got what} {
    if {$got eq $want} { return "" }
    set miss [lmap p $want { expr {$p in $got ? [continue] : $p} }]
    set extra [lmap p $got { expr {$p in $want ? [continue] : $p} }]
    set dup [lmap p [lsort -unique $got] { expr {[llength [lsearch -all -exact $got $p]] > 1 ? $p : [continue]} }]
    set m {}
    if {[llength $miss]} { lappend m "lacks [join $miss { }]" }
    if {[llength $extra]} { lappend m "has [join $extra { }], which the port order does not" }
    if {[llength $dup]} { lappend m "lists [join $dup { }] twice" }
    if {![llength $m]} {
        set pos {}
        for {set i 0} {$i < [llength $want]} {incr i} { if {[lindex $got $i] ne [lindex $want $i]} { lappend pos $i } }
        set i [lindex $pos 0]; set j [lsearch -exact $got [lindex $want $i]]
        lappend m [format "position %d is %s and position %d is %s, where the port order has %s and %s (%d position(s) differ)" \
            [expr {$i+1}] [lindex $got $i] [expr {$j+1}] [lindex $got $j] [lindex $want $i] [lindex $want $j] [llength $pos]]
    }
    return "$what: [join $m {; }] (wanted: [join $want { }]; read: [join $got { }])"
}
