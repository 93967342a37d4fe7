#!/usr/bin/env tclsh
# iverilog test of the behavioural Verilog view of every built instance (build/views/tst_tx_*/).
#   tclsh tests/verilog/tb_gen.tcl ?CELL ...?
# For each: a generated testbench (build/verilog/<cell>_tb.v) checks, per lane: outputs X while
# VDD is low; TXP = D and TXN = !D DELAY_PS after each edge of D and not before; X again when
# VDD drops. Fails on any mismatch or if iverilog/vvp reports an error.
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source layout/lib/checks.tcl
source compiler/lib/ports.tcl
set cells $argv
if {![llength $cells]} {
    foreach d [lsort [glob -nocomplain -type d build/views/tst_tx_s*_l*]] { if {[file exists $d/[file tail $d].v]} { lappend cells [file tail $d] } }
}
if {![llength $cells]} { puts "verilog: no built instance under build/views/ (make tile)"; exit 1 }
file mkdir build/verilog
set bad 0
foreach cell $cells {
    if {![regexp {^tst_tx_s(\d+)_l(\d+)$} $cell -> n l]} { puts "FAIL $cell: not an instance name"; incr bad; continue }
    set v build/views/$cell/$cell.v
    set fh [open $v]; set src [read $fh]; close $fh
    if {![regexp {DELAY_PS = (\d+)} $src -> d]} { puts "FAIL $cell: no DELAY_PS"; incr bad; continue }
    # the port order of the one proc that owns it (the tiler's lvs step checks it too)
    if {[catch {::tst::chk::verilog_ports $v $cell} got]} { puts "FAIL $cell: $got"; incr bad; continue }
    set m [::tst::ports::differ [::tst::ports::top $l] $got "$cell.v port order"]
    if {$m ne ""} { puts "FAIL $m"; incr bad; continue }
    set tb "`timescale 1ps/1ps\nmodule tb;\n  reg VDD, VSS, CKCM;\n  reg \[[expr {$l-1}]:0\] D;\n  wire \[[expr {$l-1}]:0\] P, N;\n  integer err = 0;\n"
    set conn ".VDD(VDD), .VSS(VSS), .CKCM(CKCM)"
    for {set k 0} {$k < $l} {incr k} { append conn ", .D$k\(D\[$k\])" }
    for {set k 0} {$k < $l} {incr k} { append conn ", .TXP$k\(P\[$k\]), .TXN$k\(N\[$k\])" }
    append tb "  $cell dut ($conn);\n"
    append tb "  task chk(input \[[expr {$l-1}]:0\] ep, input \[[expr {$l-1}]:0\] en, input \[255:0\] what);\n"
    append tb "    if (P !== ep || N !== en) begin err = err + 1; \$display(\"FAIL t=%0t %0s: P=%b N=%b want %b %b\", \$time, what, P, N, ep, en); end\n  endtask\n"
    set D $d; set X [string repeat x $l]
    append tb "  initial begin\n    VDD = 0; VSS = 0; CKCM = 0; D = 0;\n    #100 chk($l'b$X, $l'b$X, \"VDD low\");\n"
    append tb "    VDD = 1; #([expr {$D+10}]) chk($l'b[string repeat 0 $l], $l'b[string repeat 1 $l], \"powered, D=0\");\n"
    append tb "    D = \{$l\{1'b1\}\}; #([expr {$D-10}]) chk($l'b[string repeat 0 $l], $l'b[string repeat 1 $l], \"before the delay\");\n"
    append tb "    #20 chk($l'b[string repeat 1 $l], $l'b[string repeat 0 $l], \"after the delay, D=1\");\n"
    # lanes independent: toggle lane 0 only
    if {$l > 1} {
        set e [string repeat 1 [expr {$l-1}]]0; set en [string repeat 0 [expr {$l-1}]]1
        append tb "    D\[0\] = 0; #([expr {$D+10}]) chk($l'b$e, $l'b$en, \"lane 0 alone\");\n"
    }
    append tb "    VDD = 0; #1 chk($l'b$X, $l'b$X, \"VDD dropped\");\n"
    append tb "    if (err == 0) \$display(\"PASS\"); \$finish;\n  end\nendmodule\n"
    set tbf build/verilog/${cell}_tb.v
    set fh [open $tbf w]; puts -nonewline $fh $tb; close $fh
    if {[catch {exec iverilog -g2012 -o build/verilog/$cell.vvp $v $tbf 2>@1} e]} { puts "FAIL $cell: iverilog: $e"; incr bad; continue }
    catch {exec vvp -n build/verilog/$cell.vvp 2>@1} out
    if {[string match *PASS* $out] && ![string match *FAIL* $out]} { puts "ok   $cell (DELAY_PS $d, $l lane(s))" } else { puts "FAIL $cell:\n$out"; incr bad }
}
if {$bad} { puts "verilog: FAIL ($bad)"; exit 1 }
puts "verilog: PASS ([llength $cells] instances)"
