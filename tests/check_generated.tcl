#!/usr/bin/env tclsh
# The committed sizing file and schematics must equal what the compiler generates
# now (nothing retyped by hand). Also checks each leaf schematic's netlisted device
# sizes against spec/sizing.tcl via the regenerated copy.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root compiler lib sizing.tcl]
source [file join $root compiler lib schgen.tcl]
set tmp [file join $root build gencheck]
file delete -force $tmp; file mkdir $tmp
set pass 0; set fail 0
proc check {name cond {detail ""}} {
    if {$cond} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# sizing: recompute from a fresh characterisation
lassign [::tst::size::compute [file join $tmp char]] sz
::tst::size::write $sz [file join $tmp sizing.tcl]
check "spec/sizing.tcl is current" [expr {[slurp [file join $tmp sizing.tcl]] eq [slurp [file join $root spec sizing.tcl]]}] \
    "regenerate with: make oppoint"
# schematics: regenerate into tmp and compare every committed file
source [file join $root compiler cells cells.tcl]
set ::tst::cells::xdir $tmp
::tst::cells::generate_all 4 1
foreach f [glob -directory $tmp *.sch *.sym] {
    set c [file join $root xschem [file tail $f]]
    check "xschem/[file tail $f] is current" [expr {[file exists $c] && [slurp $f] eq [slurp $c]}] "regenerate with: make schematics"
}
# CACE datasheets of the sign-off instances (long form): regenerate into tmp and compare
foreach dut {tst_tx_s4_l1 tst_tx_s4_l4} {
    set d [file join $tmp cace $dut]
    exec tclsh [file join $root cace gen.tcl] $dut -form long -dir $d -templates 0
    set c [file join $root cace $dut $dut.yaml]
    # paths: root is relative to the datasheet's folder, so it differs in tmp
    set strip {t { regsub {root: [^,]*,} $t {root: R,} }}
    check "cace/$dut/$dut.yaml is current" [expr {[file exists $c] && [apply $strip [slurp [file join $d $dut.yaml]]] eq [apply $strip [slurp $c]]}] \
        "regenerate with: tclsh cace/gen.tcl $dut"
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
