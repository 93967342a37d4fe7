#!/usr/bin/env tclsh
# compiler/tiler/extcap.tcl on planted .ext / .res.ext texts (no Magic run):
#   ::tst::ext::caps   each net's substrate capacitance spread over its rnodes by their shares
#                      (a share below zero counts as none), on the net's node where it has no
#                      rnode; couplings between anchors (a killed net: its rnode of the largest
#                      share); a residue under 1e-3 aF reads as zero, a larger negative value, a
#                      merge/use/equiv line, an rnode of no net, a killed node without rnodes, a
#                      cap line naming an unknown node, no substrate line and garbled numbers are errors
#   ::tst::ext::owners each flat device to the cell instance it was drawn in, by position through
#                      the uses' transforms; a device at no position of the hierarchy, or a flat
#                      X line that is no device of the .res.ext, is an error
#   ::tst::sp::gather  (compiler/tiler/spice.tcl) each coupling below CMIN between two nets (nodes
#                      joined by plain R) added to the largest coupling of the same two nets;
#                      every net's total and every pair's total kept; capacitors on the substrate
#                      net and within one net untouched; a coupling at CMIN stays; the largest is
#                      the largest in either order of the input (the first of equals); device
#                      lines untouched; a garbled value is an error
# Exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root compiler tiler extcap.tcl]
source [file join $root compiler tiler spice.tcl]
set fail 0; set pass 0
proc check {what ok {detail ""}} {
    global fail pass
    if {$ok} { incr pass; puts "ok   $what" } else { incr fail; puts "FAIL $what $detail" }
}
proc err {script} { if {[catch {uplevel 1 $script} m]} { return $m }; return "" }
# C lines of a caps result as a dict "a b" -> farad (a, b sorted)
proc cmap {r} {
    set m [dict create]
    foreach l [dict get $r lines] {
        lassign $l a b v
        set k [lsort [list $a $b]]
        dict set m $k [expr {([dict exists $m $k] ? [dict get $m $k] : 0.0) + $v}]
    }
    return $m
}
proc near {a b} { expr {abs($a - $b) <= 1e-9*max(abs($a), abs($b)) + 1e-30} }

# a deliberate test input: the planted flat extraction of three nets besides the substrate VSS:
#   N (named, split: rnodes N 10, N.n1 30, N.t1 60, N.t2 -5 -> shares 0.1 0.3 0.6 0), S 200 aF
#   a_1_2# (unnamed, killed: rnodes a_1_2.t1 20, a_1_2.n1 80), S 50 aF
#   M (not split), S 7 aF; couplings N-M 4 aF, a_1_2#-M 2 aF, N-a_1_2# -0.0002 aF (a residue)
set ext {* deliberate test input (tests/unit/test_extcap.tcl): a planted flat .ext
scale 1000 1 500000
substrate "VSS" 0 0 0 0 m1 0 0
node "N" 10 200 0 0 m1 0 0
node "a_1_2#" 10 50 5 5 m1 0 0
node "M" 10 7 9 9 m1 0 0
cap "N" "M" 4
cap "a_1_2#" "M" 2
cap "N" "a_1_2#" -0.0002
}
set res {* deliberate test input: a planted .res.ext
killnode "a_1_2#"
rnode "N" 0 10 0 0 0
rnode "N.n1" 0 30 1 0 0
rnode "N.t1" 0 60 2 0 0
rnode "N.t2" 0 -5 3 0 0
rnode "a_1_2.t1" 0 20 5 5 0
rnode "a_1_2.n1" 0 80 6 5 0
resist "N" "N.n1" 10
}
if {[set e [err {set r [::tst::ext::caps $ext $res]}]] ne ""} { check "caps on the planted extraction" 0 $e } else {
    set m [cmap $r]
    check "substrate node" [expr {[dict get $r sub] eq "VSS"}] [dict get $r sub]
    foreach {n share} {N 0.1 N.n1 0.3 N.t1 0.6} {
        check "N's 200 aF on $n by its share $share" [near [dict get $m [lsort [list $n VSS]]] [expr {200e-18*$share}]] [dict get $m [lsort [list $n VSS]]]
    }
    check "a share below zero counts as none (N.t2 has no capacitor)" [expr {![dict exists $m [lsort {N.t2 VSS}]]}]
    check "killed net's 50 aF on its rnodes 20:80" [expr {[near [dict get $m {VSS a_1_2.t1}] 10e-18] && [near [dict get $m {VSS a_1_2.n1}] 40e-18]}] $m
    check "unsplit net M: 7 aF on M" [near [dict get $m {M VSS}] 7e-18]
    check "coupling N-M on N's own node" [near [dict get $m {M N}] 4e-18] $m
    check "coupling of the killed net on its rnode of the largest share" [near [dict get $m {M a_1_2.n1}] 2e-18] $m
    check "a residue of -2e-4 aF reads as zero (no capacitor)" [expr {![dict exists $m {N a_1_2.n1}]}] $m
    set tot 0.0; dict for {k v} $m { set tot [expr {$tot + $v}] }
    check "every aF of the .ext placed once (263 aF)" [near $tot 263e-18] $tot
    check "nothing below zero" [expr {[llength [lmap l [dict get $r lines] { expr {[lindex $l 2] < 0 ? 1 : [continue]} }]] == 0}]
}
foreach {what e r pat} [list \
    "a coupling of -0.002 aF" [string map {"-0.0002" "-0.002"} $ext] $res "*negative capacitance*" \
    "a substrate capacitance below zero" [string map {{"M" 10 7} {"M" 10 -7}} $ext] $res "*negative capacitance*" \
    "a merge line" "$ext\nmerge \"N\" \"M\" -1" $res "*'merge'*" \
    "an equiv line (an alias label)" "$ext\nequiv \"N\" \"N2\"" $res "*'equiv'*" \
    "a use line" "$ext\nuse cell X1 1 0 0 0 1 0" $res "*'use'*" \
    "an rnode of no net" $ext "$res\nrnode \"Q.n1\" 0 1 0 0 0" "*rnode Q.n1 belongs to no net*" \
    "a killed node without rnodes" "$ext\nnode \"b_3_4#\" 1 1 0 0 m1" "$res\nkillnode \"b_3_4#\"" "*killed node b_3_4# has no rnode*" \
    "a cap line naming an unknown node" "$ext\ncap \"N\" \"Z\" 1" $res "*names Z*" \
    "no substrate line" [regsub -line {^substrate.*$} $ext ""] $res "*no substrate line*" \
    "a garbled node capacitance" [string map {{"N" 10 200} {"N" 10 2x0}} $ext] $res "*not a number*" \
    "a garbled rnode value" $ext [string map {{"N.n1" 0 30} {"N.n1" 0 3o}} $res] "*not a number*" \
    "a cut node line" "$ext\nnode \"P\" 1" $res "*cut short*"] {
    set m [err {::tst::ext::caps $e $r}]
    check "$what -> error" [string match $pat $m] "got: [expr {$m eq "" ? "no error" : $m}]"
}

# owners: a top with a cell A used twice (X1 at x 100, X2 mirrored at x 300), a device in each
# and one in the top; the flat .res.ext places them at the transformed points
set d [file join $root build test_extcap]
file delete -force $d; file mkdir $d
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
spit $d/top.ext "* deliberate test input (tests/unit/test_extcap.tcl)\nuse A X1 1 0 100 0 1 0\nuse A X2 -1 0 300 0 1 10\ndevice msubckt sky130_fd_pr__nfet_01v8 5 5 6 6 l=30 w=200 \"VSS\" \"g0\" 30 0 \"s0\" 200 0 \"d0\" 200 0\n"
spit $d/A.ext "* deliberate test input\ndevice msubckt sky130_fd_pr__nfet_01v8 10 20 11 21 l=30 w=200 \"VSS\" \"g\" 30 0 \"s\" 200 0 \"d\" 200 0\n"
set fres {* deliberate test input
device msubckt sky130_fd_pr__nfet_01v8 110 20 111 21  "VSS.t1" "g.t1" 30 0 "s.t1" 200 0 "d.t1" 200 0
device msubckt sky130_fd_pr__nfet_01v8 290 30 291 31  "VSS.t2" "g.t2" 30 0 "s.t2" 200 0 "d.t2" 200 0
device msubckt sky130_fd_pr__nfet_01v8 5 5 6 6  "VSS.t3" "g0" 30 0 "s0" 200 0 "d0" 200 0
}
set sub [list top {VSS} [list "X7 d.t2 g.t2 s.t2 VSS.t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15" "X8 s.t1 g.t1 d.t1 VSS.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
    "X9 d0 g0 s0 VSS.t3 sky130_fd_pr__nfet_01v8 w=1 l=0.15" "R1 d.t1 d.t2 5"]]
if {[set e [err {set o [::tst::ext::owners $d top $fres $sub]}]] ne ""} { check "owners on the planted hierarchy" 0 $e } else {
    check "device of X1 (translated)" [expr {[dict get $o X8] eq "X1"}] $o
    check "device of X2 (mirrored and moved)" [expr {[dict get $o X7] eq "X2"}] $o
    check "device of the top" [expr {[dict get $o X9] eq ""}] $o
}
set m [err {::tst::ext::owners $d top [string map {"290 30 291 31" "291 30 292 31"} $fres] $sub]}]
check "a flat device at no position of the hierarchy -> error" [string match "*is in no cell*" $m] $m
set m [err {::tst::ext::owners $d top $fres [list top {VSS} [list "X5 q g.t1 s.t1 VSS.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]]}]
check "an X line that is no device of the .res.ext -> error" [string match "*is no device of the .res.ext*" $m] $m
set m [err {::tst::ext::owners $d nocell $fres $sub]}]
check "a missing .ext of the hierarchy -> error" [string match "*no *nocell.ext*" $m] $m
# the C lines of a body: name -> {a b farad}
proc clines {body} {
    set m [dict create]
    foreach l $body { if {[::tst::sp::plainc $l]} { lassign [regexp -all -inline {\S+} $l] n a b v; dict set m $n [list $a $b [::tst::sp::val $v]] } }
    return $m
}
# each net's total (net: its name before the first '.', as planted) and each pair's total
proc totals {body} {
    set t [dict create]
    dict for {n e} [clines $body] {
        lassign $e a b v
        set na [lindex [split $a .] 0]; set nb [lindex [split $b .] 0]
        foreach x [lsort -unique [list $na $nb]] { dict set t $x [expr {([dict exists $t $x] ? [dict get $t $x] : 0.0) + $v}] }
        if {$na ne $nb} { set k pair:[join [lsort [list $na $nb]] -]; dict set t $k [expr {([dict exists $t $k] ? [dict get $t $k] : 0.0) + $v}] }
    }
    return $t
}

# ::tst::sp::gather. A deliberate test input: nets A (A, A.n1, A.n2), B (B, B.n1), C, substrate VSS (VSS, VSS.n1)
set body {
    {R1 A A.n1 10}
    {R2 A.n1 A.n2 20}
    {R3 B B.n1 5}
    {R4 VSS VSS.n1 0.1}
    {X1 A.n2 B.n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15}
    {C1 A.n1 B 2f}
    {C2 A.n2 B.n1 0.3f}
    {C3 A B 2e-16}
    {C4 A.n1 VSS 0.1f}
    {C5 A.n2 VSS.n1 0.05f}
    {C6 A A.n1 0.1f}
    {C7 A C 0.4f}
    {C8 A.n2 C 0.6f}
    {C9 B.n1 C 1e-15}
    {C10 B C 0.999e-15}
}
set sub [list t {A B C VSS} $body]
lassign [::tst::sp::gather $sub 1e-15 VSS] out st
set ob [lindex $out 2]; set cl [clines $ob]
set t0 [totals $body]; set t1 [totals $ob]
set same 1; dict for {k v} $t0 { if {![dict exists $t1 $k] || ![near $v [dict get $t1 $k]]} { set same 0; puts "  $k $v -> [expr {[dict exists $t1 $k] ? [dict get $t1 $k] : "none"}]" } }
check "every net's total and every pair's total kept" [expr {$same && [dict size $t0] == [dict size $t1]}]
check "A-B: 0.3 fF and 0.2 fF added to the largest (C1 A.n1 B 2.5 fF), their lines gone" \
    [expr {[dict exists $cl C1] && [lrange [dict get $cl C1] 0 1] eq {A.n1 B} && [near [lindex [dict get $cl C1] 2] 2.5e-15] && ![dict exists $cl C2] && ![dict exists $cl C3]}] $cl
check "A-C all below CMIN: the sum on the larger one's nodes (C8 A.n2 C 1.0 fF), C7 gone" \
    [expr {[dict exists $cl C8] && [lrange [dict get $cl C8] 0 1] eq {A.n2 C} && [near [lindex [dict get $cl C8] 2] 1e-15] && ![dict exists $cl C7]}] $cl
check "B-C: a coupling at CMIN stays and takes the one just below it (C9 1.999 fF, C10 gone)" \
    [expr {[dict exists $cl C9] && [near [lindex [dict get $cl C9] 2] 1.999e-15] && ![dict exists $cl C10]}] $cl
check "substrate (C4 on VSS, C5 on VSS.n1 through R4) and within one net (C6) untouched" \
    [expr {[llength [lsearch -all -exact $ob {C4 A.n1 VSS 0.1f}]] == 1 && [llength [lsearch -all -exact $ob {C5 A.n2 VSS.n1 0.05f}]] == 1 && [llength [lsearch -all -exact $ob {C6 A A.n1 0.1f}]] == 1}] $ob
check "R and device lines unchanged, in order" [expr {[lrange $ob 0 4] eq [lrange $body 0 4]}]
check "stats: 7 couplings, 4 gathered, 3 pairs, 3 out" [expr {[dict get $st couplings] == 7 && [dict get $st gathered] == 4 && [dict get $st pairs] == 3 && [dict get $st couplings_out] == 3}] $st

# the largest of a pair, both orders of two unequal values, and the first of equals
foreach {what b want} {
    "larger second" {{C1 P Q 0.2f} {C2 P.n1 Q.n1 0.7f}} {C2 P.n1 Q.n1}
    "larger first" {{C1 P.n1 Q.n1 0.7f} {C2 P Q 0.2f}} {C1 P.n1 Q.n1}
    "equal: the first" {{C1 P Q 0.3f} {C2 P.n1 Q.n1 0.3f}} {C1 P Q}
} {
    set b [concat {{R1 P P.n1 1} {R2 Q Q.n1 1}} $b]
    set ob [lindex [::tst::sp::gather [list t {P Q VSS} $b] 1e-15 VSS] 0 2]
    set cl [clines $ob]
    lassign $want n a bb
    check "largest of a pair, $what: $n keeps its nodes with the pair's sum" \
        [expr {[dict size $cl] == 1 && [dict exists $cl $n] && [lrange [dict get $cl $n] 0 1] eq [list $a $bb] && [near [lindex [dict get $cl $n] 2] [expr {[string match equal* $what] ? 0.6e-15 : 0.9e-15}]]}] $cl
}
# none below CMIN: the body as it was
set b {{R1 P P.n1 1} {C1 P Q 2f} {C2 P.n1 Q 3f}}
check "no coupling below CMIN: body unchanged" [expr {[lindex [::tst::sp::gather [list t {P Q VSS} $b] 1e-15 VSS] 0 2] eq $b}]
# a garbled value is an error, not a zero
check "garbled capacitor value: error" [catch {::tst::sp::gather [list t {P Q VSS} {{C1 P Q 0.2x}}] 1e-15 VSS}]

# ::tst::sp::dijkstra with a bound (the feed search of the finger merge): a path a-b-c-d of 1, 2, 4
# ohm; unbounded every distance exact; bound 3 settles a, b, c (3 exactly) and reads d as 1e30
array set adj {a {b 1} b {a 1 c 2} c {b 2 d 4} d {c 4}}
set d0 [::tst::sp::dijkstra adj a {b c d}]
check "dijkstra unbounded: b 1, c 3, d 7" [expr {[dict get $d0 b] == 1 && [dict get $d0 c] == 3 && [dict get $d0 d] == 7}] $d0
set d1 [::tst::sp::dijkstra adj a {b c d} 3]
check "dijkstra bound 3: c at the bound settled (3), d past it 1e30" [expr {[dict get $d1 b] == 1 && [dict get $d1 c] == 3 && [dict get $d1 d] == 1e30}] $d1
set d2 [::tst::sp::dijkstra adj a {b c d} 2.9]
check "dijkstra bound 2.9: c past it 1e30" [expr {[dict get $d2 b] == 1 && [dict get $d2 c] == 1e30}] $d2
puts "test_extcap: $pass passed, $fail failed"
exit [expr {$fail > 0}]
