#!/usr/bin/env tclsh
# Supply sag of an R-C view at a static state (issue 26): the static swing deck
# (bench/lib/static.tcl) at tt 27 C 1.8 V with every lane's CM held by its own ideal loop (the deck
# holds lane 0's; a lane whose VB floats draws no current), one `op` and every node voltage.
#   tclsh bench/rail_sag.tcl ?-dut tst_tx_s4_l1? ?-rundir DIR?
# Per lane: |VOD|, and per slice the most a node of the slice's own VDD / VSS rail (the leaf
# cells' metal1+metal2 rail band, where the slice's wiring starts) lies from the pin, and the
# median of all the slice's VDD / VSS nodes; then the lowest VDD and highest VSS node of the die
# (these include the slices' p+ source contacts, ~5.5 mV, docs/swing_loss.md). Node positions
# are the rnode coordinates of the tiler's flat extraction (build/tile/<dut>/ext2/, make tile).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root compiler lib sizing.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib dut.tcl]
source [file join $root compiler tiler spice.tcl]
source [file join $root bench lib stb.tcl]
source [file join $root bench lib static.tcl]
source [file join $root layout contract.tcl]
proc C {args} { dict get $::tst::contract {*}$args }
set o [dict create -dut tst_tx_s4_l1 -rundir ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "rail_sag: unknown option $k"; exit 2 }
    dict set o $k $v
}
set dut [dict get $o -dut]
lassign [::tst::dut::parse $dut] ns nl
set vdd [::tst::size::get vdd]
set net [::tst::dut::netlist $dut rcx]
set res [file join $root build tile $dut ext2 ${dut}_rcflat.res.ext]
set gf [file join $root build tile $dut geom.tcl]
foreach f [list $res $gf] { if {![file exists $f]} { puts stderr "rail_sag: no $f (make tile SLICES=.. LANES=..)"; exit 2 } }
set rd [dict get $o -rundir]
if {$rd eq ""} { set rd [file join $root build rail_sag $dut] }
file delete -force $rd; file mkdir $rd

# the deck, with lanes 1.. held as lane 0 and every lane's output printed
set L [::tst::static::deck $dut $net tt 27 $vdd]
if {$nl > 1} {
    foreach sub [::tst::sp::parse [::tst::sp::readinc $net]] {
        lassign $sub nm ports body
        if {$nm eq $dut} { set f [::tst::stb::flat_find $body [regexp -all -inline {\S+} $ports] $nl] }
    }
    set j [lsearch -glob $L "Bvb *"]
    for {set q [expr {$nl-1}]} {$q >= 1} {incr q -1} {
        set L [linsert $L [expr {$j+1}] "Bvb$q [string tolower x1.[dict get $f lanes $q y]] 0 V = 0.8 + 20*((v(txp$q)+v(txn$q))/2 - [expr {$vdd/2.0}])"]
    }
}
set e [lsearch -exact $L op]
set L [linsert $L [expr {$e+1}] "print all > [file join $rd nodes.txt]"]
set e [lsearch -glob $L "echo RESULT*"]
for {set q [expr {$nl-1}]} {$q >= 0} {incr q -1} { set L [linsert $L [expr {$e+1}] "echo LANE $q \$&v(txp$q) \$&v(txn$q)"] }
set fh [open [file join $rd sag.sp] w]; puts $fh [join $L \n]; close $fh
::tst::ng::batch $rd sag.sp sag.log
set fh [open [file join $rd sag.log]]; set lg [read $fh]; close $fh
if {![regexp {RESULT vod=\S+ vcm=\S+ idd=(\S+)} $lg -> idd]} { puts stderr "rail_sag: the operating point failed ($rd/sag.log)"; exit 1 }
set fh [open [file join $rd nodes.txt]]; set t [read $fh]; close $fh
foreach {- n v} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)$} $t] { set V([string tolower $n]) $v }
# node positions (internal units 5 nm)
set fh [open $res]; set t [read $fh]; close $fh
foreach {- n x y} [regexp -all -inline -line {^rnode "((?:VDD|VSS)[^"]*)" \S+ \S+ (-?\d+) (-?\d+)} $t] {
    set k x1.[string tolower $n]
    if {[info exists V($k)]} { lappend pts [list [string range [string tolower $n] 0 2] [expr {$x*0.005}] [expr {$y*0.005}] $V($k) $n] }
}
source $gf
array set lx [dict get $geom lx]
set ybase [dict get $geom ybase]; set lp [dict get $geom lp]; set xl [dict get $geom xl]; set SP [dict get $geom SP]
set rw [C rail w]
set band [dict create vdd [list [C rail VDD] [expr {[C rail VDD]+$rw}]] vss [list [C rail VSS] [expr {[C rail VSS]+$rw}]]]
proc med {l} { set l [lsort -real $l]; lindex $l [expr {[llength $l]/2}] }
# sag of a node: mV below VDD, mV above VSS
proc sag {p} { lassign $p nt x y v; expr {$nt eq "vdd" ? ($::vdd-$v)*1e3 : $v*1e3} }

puts [format "rail sag %s (static deck, tt 27 C %.2f V, every lane's CM held): supply %.3f mA" $dut $vdd [expr {$idd*1e3}]]
foreach {- q p n} [regexp -all -inline {LANE (\d+) (\S+) (\S+)} $lg] { set vod($q) [expr {abs($p-$n)*1e3}] }
for {set q 0} {$q < $nl} {incr q} {
    set y0 [expr {$ybase + $q*$lp}]
    set row(vdd) {}; set row(vss) {}; set all(vdd) {}; set all(vss) {}
    for {set s 0} {$s < $ns} {incr s} {
        set x0 [expr {$xl + $lx(s$s)}]
        foreach nt {vdd vss} { set r($nt) {}; set a($nt) {} }
        foreach p $pts {
            lassign $p nt x y
            if {$x < $x0 || $x > $x0+$SP || $y < $y0-10 || $y > $y0+[C row h]+1} continue
            lappend a($nt) [sag $p]
            lassign [dict get $band $nt] b1 b2
            if {$y >= $y0+$b1-0.05 && $y <= $y0+$b2+0.05} { lappend r($nt) [sag $p] }
        }
        foreach nt {vdd vss} {
            lappend row($nt) [expr {[llength $r($nt)] ? [format %.1f [tcl::mathfunc::max {*}$r($nt)]] : "-"}]
            lappend all($nt) [expr {[llength $a($nt)] ? [format %.1f [med $a($nt)]] : "-"}]
        }
    }
    puts [format "  lane %d |VOD| %.2f mV; rail at slices 0..%d: VDD %s, VSS %s mV; slice nodes' median: VDD %s, VSS %s mV" \
        $q $vod($q) [expr {$ns-1}] [join $row(vdd) /] [join $row(vss) /] [join $all(vdd) /] [join $all(vss) /]]
}
foreach nt {vdd vss} {
    set w ""; set m -1e9
    foreach p $pts { if {[lindex $p 0] eq $nt && [sag $p] > $m} { set m [sag $p]; set w $p } }
    lassign $w - x y - n
    puts [format "  die: %s %.2f mV from the pin at %s (%.1f, %.1f um)" [expr {$nt eq "vdd" ? "lowest VDD node" : "highest VSS node"}] $m $n $x $y]
}
