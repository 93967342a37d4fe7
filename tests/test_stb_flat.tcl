#!/usr/bin/env tclsh
# The loop-gain bench's probe on a flat R-C view (bench/lib/stb.tcl flat_find / patch_netlist) and
# the simulation copy of a flat view (bench/lib/dut.tcl simnet), on planted netlists, no simulation:
#   tclsh tests/test_stb_flat.tcl
# 1. a two-lane flat netlist: each lane's VB is the net joined to TXP<i> and to TXN<i> by a
#    cap_mim_m3_1 (a decoy plate joined to TXP alone must not count); the CMFB's terminals on VB
#    (MIM plates, switch sources/drains) move to vbx<i> and the probe sits between the node of
#    C1's plate (y) and vbx<i>, tail gates and wiring stay; PH2 is the gate net of the NMOS
#    switches on VB (a PMOS switch's gate, PH2B, must not count); the patched copy and the names
#    the decks use (returned dict) agree;
# 2. errors: two candidate VB nets, none, no gate on VB, switches on two gate nets, a top that
#    calls a subckt of its own netlist without being the hierarchical netlist;
# 3. simnet on a flat view whose body continues in an included part (inside .subckt) with a '#'
#    node: one file, the part inlined, '#' written '_h'.
# Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root bench lib stb.tcl]
source [file join $root bench lib dut.tcl]
set tmp [file join $root build test_stb_flat]
file delete -force $tmp; file mkdir $tmp
set fail 0
proc check {what ok {detail ""}} {
    if {$ok} { puts "ok $what" } else { incr ::fail; puts "FAIL: $what $detail" }
}
# the error of a script, "" when it returns
proc err {script} { if {[catch {uplevel 1 $script} m]} { return $m }; return "" }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Planted flat netlist of two lanes. Lane 0: VB = vb0a-vb0b-vb0c (R 2 and 3 ohm); C1 on vb0a,
# C2 on vb0b (terminals in the other order); tail gates 2+2 fingers on vb0c, 1 finger on vb0b (a
# wrapped line); NMOS PH2 switch on vb0a, PMOS switch (gate ph2b) on vb0a; decoy plate p0 joined
# to TXP0 by a MIM and to q0. Lane 1: one gate node. Extra lines are substituted by name.
proc planted {{extra {}} {drop {}}} {
    set L {
        "* deliberate test input (tests/test_stb_flat.tcl): a planted flat netlist, not a circuit of the project"
        ".subckt tst_tx_s4_l2 VDD VSS CKCM D0 D1 TXP0 TXN0 TXP1 TXN1"
        "R1 TXP0 TXP0.t1 1.5"
        "R2 TXN0 TXN0.t1 1.5"
        "R3 vb0a vb0b 2.0"
        "R4 vb0b vb0c 3.0"
        "XC1 TXP0.t1 vb0a sky130_fd_pr__cap_mim_m3_1 l=8 w=8"
        "XC2 vb0b TXN0.t1 sky130_fd_pr__cap_mim_m3_1 l=8 w=8"
        "XC3 TXP0.t1 p0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4"
        "XC4 p0 q0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4"
        "XT1 tl0 vb0c VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2 ps=2 w=2 l=0.25 mult=2 m=2"
        "XT2 tl0 vb0c VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2 ps=2 w=2 l=0.25 mult=2 m=2"
        "XT3 tl0 vb0b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3"
        "+ as=0.3 pd=2 ps=2 w=2 l=0.25"
        "XS1 vb0a ph2n.t1 q0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.35"
        "XS2 vb0a ph2b q0 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.35"
        "R5 ph2n ph2n.t1 100"
        "R6 ph2n ph2n.t2 100"
        "C1 vb0c VSS 1e-15"
        "R11 TXP1 TXP1.t1 1.5"
        "R12 TXN1 TXN1.t1 1.5"
        "R13 vb1a vb1b 2.0"
        "XC11 TXP1.t1 vb1a sky130_fd_pr__cap_mim_m3_1 l=8 w=8"
        "XC12 TXN1.t1 vb1b sky130_fd_pr__cap_mim_m3_1 l=8 w=8"
        "XT11 tl1 vb1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 mult=4 m=4"
        "XS11 q1 ph2n.t2 vb1a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35"
        "XR1 TXP1.t1 TXN1.t1 VSS sky130_fd_pr__res_high_po_0p35 l=20"
    }
    set out {}
    foreach l $L {
        set n [lindex [regexp -all -inline {\S+} $l] 0]
        if {$n in $drop} continue
        lappend out $l
    }
    return [join [concat $out $extra [list ".ends tst_tx_s4_l2"]] \n]
}

# 1. the planted netlist
set src [file join $tmp flat.spice]; set dst [file join $tmp flat.stb.spice]
spit $src [planted]
if {[set e [err {set p [::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2]}]] ne ""} {
    check "patch of the planted flat netlist" 0 $e
} else {
    set f [dict get $p flat]
    check "lane 0 VB net" [expr {[dict get $f lanes 0 vb] in {vb0a vb0b vb0c}}] [dict get $f lanes 0 vb]
    check "lane 1 VB net" [expr {[dict get $f lanes 1 vb] in {vb1a vb1b}}] [dict get $f lanes 1 vb]
    check "lane 0 y = C1's plate" [expr {[dict get $f lanes 0 y] eq "vb0a"}] [dict get $f lanes 0 y]
    check "lane 0 tail fingers 5" [expr {[dict get $f lanes 0 fingers] == 5}] [dict get $f lanes 0]
    check "lane 0 CMFB terminals: XC1, XC2 plates, XS1, XS2 drains" [expr {[llength [dict get $f lanes 0 cmfb]] == 4}] [dict get $f lanes 0 cmfb]
    check "lane 1 y" [expr {[dict get $f lanes 1 y] eq "vb1a"}] [dict get $f lanes 1 y]
    check "PH2 from the NMOS switches" [expr {[dict get $f ph2] eq "ph2n.t1"}] [dict get $f ph2]
    check "deck names" [expr {[dict get $p ph2] eq "xdut.ph2" && [dict get $p lanes 1 v] eq "v.xdut.vstb1"
        && [dict get $p lanes 1 i] eq "i.xdut.istb1" && [dict get $p lanes 0 x] eq "xdut.vbx0" && [dict get $p lanes 0 rec] eq "xdut.vbx0"}] $p
    set out [::tst::stb::Lines [slurp $dst]]
    proc line {out name} { foreach l $out { if {[lindex [regexp -all -inline {\S+} $l] 0] eq $name} { return [regexp -all -inline {\S+} $l] } }; return "" }
    foreach {n j want} {XT1 2 vb0c XT3 2 vb0b XT11 2 vb1b XC1 2 vbx0 XC2 1 vbx0 XS1 1 vbx0 XS2 1 vbx0 XC11 2 vbx1 XC12 2 vbx1 XS11 3 vbx1 XC3 2 p0} {
        check "$n terminal $j on $want" [expr {[lindex [line $out $n] $j] eq $want}] [line $out $n]
    }
    check "wiring untouched" [expr {[line $out R4] eq {R4 vb0b vb0c 3.0} && [line $out C1] eq {C1 vb0c VSS 1e-15}}] "[line $out R4] / [line $out C1]"
    check "PH2 renamed" [expr {[lindex [line $out XS1] 2] eq "ph2" && [line $out R5] eq {R5 ph2n ph2 100}}] [line $out XS1]
    check "probe lines" [expr {[line $out Vstb0] eq {Vstb0 vb0a vbx0 dc 0 ac 0} && [line $out Istb1] eq {Istb1 0 vbx1 dc 0 ac 0}}]
    check "probe inside the subckt" [expr {[lsearch -exact $out "Istb1 0 vbx1 dc 0 ac 0"] < [lsearch -glob $out ".ends*"]}]
}

# 2. errors
proc fails {what pat script} {
    set e [uplevel 1 [list err $script]]
    check "$what -> error" [expr {$e ne "" && [string match $pat $e]}] "got: [expr {$e eq "" ? "no error" : $e}]"
    if {$e ne ""} { puts "   ($e)" }
}
spit $src [planted {"XC5 TXP0.t1 w0 sky130_fd_pr__cap_mim_m3_1 l=8 w=8" "XC6 w0 TXN0 sky130_fd_pr__cap_mim_m3_1 l=8 w=8"}]
fails "two candidate VB nets" "*lane 0: 2 nets*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [planted {} {XC2}]
fails "no VB net (C2 missing)" "*lane 0: 0 nets*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [planted {} {XT11}]
fails "no gate on VB" "*lane 1: no MOS gate*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [planted {} {R6}]
fails "PH2 switches on two nets" "*2 nets, expected one PH2*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [planted {} {XS1 XS11}]
fails "no PH2 switch" "*no NMOS switch*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [string map [list ".ends tst_tx_s4_l2" ".ends tst_tx_s4_l2\n.subckt blk a b\nR1 a b 1\n.ends blk"] [planted {"XB1 vb0a VSS blk"}]]
fails "neither hierarchical nor flat" "*neither the hierarchical netlist*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }
spit $src [planted {"R99 vbx1 VSS 1"}]
fails "a node vbx<i> already there" "*already has a node or element vbx1*" { ::tst::stb::patch_netlist $src $dst tst_tx_s4_l2 2 }

# 3. simnet: the body continues in an included part inside .subckt, with a '#' node
file mkdir [file join $tmp view rcx]
spit [file join $tmp view rcx flat.p1.spice] "* part 1 (deliberate test input)\nR1 a m1_978_7301# 2\nC1 m1_978_7301# VSS 1e-15\n"
spit [file join $tmp view flat.rcx.spice] "* deliberate test input (tests/test_stb_flat.tcl)\n.subckt flat a VSS\n.include rcx/flat.p1.spice\n.ends flat\n"
if {[set e [err {set s [::tst::dut::simnet [file join $tmp view flat.rcx.spice] [file join $tmp sim]]}]] ne ""} {
    check "simnet on a flat view" 0 $e
} else {
    set t [slurp $s]
    check "simnet: a copy" [expr {$s ne [file join $tmp view flat.rcx.spice]}] $s
    check "simnet: part inlined inside the subckt" [regexp {\.subckt flat a VSS\n(\*[^\n]*\n)?R1 a m1_978_7301_h 2\nC1 m1_978_7301_h VSS 1e-15} $t] $t
    check "simnet: no include, no '#' outside comments" [expr {![regexp -nocase {\.include} $t] && [string first # [regsub -all -line {^\*.*$} $t ""]] < 0}] $t
}
puts "test_stb_flat: [expr {$fail ? "FAIL" : "PASS"}]"
exit [expr {$fail > 0}]
