# The static swing deck (docs/swing_loss.md, 'How it was measured'): a DC operating point of a
# view with lane 0's data high and every other lane's low, the SC CMFB's VB of lane 0 driven by an
# ideal loop (bench only) that holds lane 0's output CM at VDD/2. A static level needs no 1.3 us
# transient, and it is the level the slices settle to. tests/test_swing_hand.tcl (the hand
# analysis at tt) and bench/mc_groups.tcl (the swing's mismatch by group) build it here.
namespace eval ::tst::static {}
if {[info commands ::tst::sp::parse] eq ""} { source [file join $::tst::ng::root compiler tiler spice.tcl] }
if {[info commands ::tst::stb::flat_find] eq ""} { source [file join $::tst::ng::root bench lib stb.tcl] }

# every subckt of a netlist and the files it .includes (::tst::sp::parse, the tiler's reader)
proc ::tst::static::subckts {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set s [dict create]
    foreach sub [::tst::sp::parse $txt] { lassign $sub nm ports body; dict set s $nm [list [regexp -all -inline {\S+} $ports] $body] }
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} [string trim $l] -> inc]} {
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $f] $inc] }
            set s [dict merge $s [subckts $inc]]
        }
    }
    return $s
}
# Node of lane 0's VB in the flattened netlist. Hierarchical netlist (schematic): the lane instance
# of the top subckt, the net on its CMFB instance's VB pin. Flat R-C view (no tst_cmfb subckt): the
# net joined to TXP0 and TXN0 by the CMFB's sense MIM capacitors, at the plate of the one to TXP0
# (bench/lib/stb.tcl flat_find, the loop-gain bench's finder; a source on any node of the net
# gives the same operating point: no DC current flows in VB).
proc ::tst::static::vbnode {net dut} {
    set s [subckts $net]
    if {![dict exists $s tst_cmfb]} {
        foreach sub [::tst::sp::parse [::tst::sp::readinc $net]] {
            lassign $sub nm ports body
            if {$nm ne $dut} continue
            set f [::tst::stb::flat_find $body [regexp -all -inline {\S+} $ports] 1]
            return [string tolower "x1.[dict get $f lanes 0 y]"]
        }
        error "no subckt $dut in $net"
    }
    foreach l [lindex [dict get $s $dut] 1] {
        if {![string match -nocase x* $l]} continue
        set sub [lindex [regexp -all -inline {\S+} [lindex [split $l =] 0]] end]
        if {![string match tst_lane_s* $sub]} continue
        foreach j [lindex [dict get $s $sub] 1] {
            if {![string match -nocase x* $j] || [lindex [regexp -all -inline {\S+} [lindex [split $j =] 0]] end] ne "tst_cmfb"} continue
            set k [lsearch -exact [lindex [dict get $s tst_cmfb] 0] VB]
            return [string tolower "x1.[lindex $l 0].[lindex [::tst::sp::nodes $j] $k]"]
        }
    }
    error "no lane/CMFB VB net found in $net"
}
# The deck's lines for dut (netlist net, which may be a copy of the view; vbnet: the view the VB
# node is found in, default net) at a condition: lib lines (::tst::ng::libline, or libs given),
# the lines of `extra` after them (a seed, a parameter), then the circuit. Its control block prints
# `RESULT vod=.. vcm=.. idd=..`: lane 0's differential output, its CM and the supply current.
proc ::tst::static::deck {dut net corner temp vdd {extra {}} {vbnet ""}} {
    lassign [::tst::dut::parse $dut] - nl
    if {$vbnet eq ""} { set vbnet $net }
    set ports [::tst::bench::dut_ports $nl]
    set L [list "* static swing, $dut: D0 high, CMFB VB of lane 0 by an ideal loop (bench only)" \
        [::tst::ng::libline $corner] {*}$extra ".include $net" ".temp $temp" ".option klu rshunt=[::tst::bench::rshunt]" \
        "Vdd vdd 0 $vdd" "Vck ckcm 0 0"]
    for {set i 0} {$i < $nl} {incr i} { lappend L "Vd$i d$i 0 [expr {$i == 0 ? $vdd : 0}]" }
    lappend L "X1 [lmap p $ports {::tst::bench::port_net $p}] $dut"
    lappend L "Bvb [vbnode $vbnet $dut] 0 V = 0.8 + 20*((v(txp0)+v(txn0))/2 - [expr {$vdd/2.0}])" \
        ".control" "op" "let vod = v(txp0)-v(txn0)" "let vcm = (v(txp0)+v(txn0))/2" "let idd = -i(vdd)" \
        "echo RESULT vod=\$&vod vcm=\$&vcm idd=\$&idd" ".endc" ".end"
    return $L
}
