#!/usr/bin/env tclsh
# The R-C view's capacitance and passivity (issue 'The R-C views are passive').
#   tclsh tests/test_rcx_cap.tcl ?CELL ..? ?-magic CMD?      (default tst_tx_s4_l1; make tile first)
# 1. Per net: the total capacitance of every net of build/views/<cell>/<cell>.rcx.spice (nets =
#    nodes joined by plain R; each capacitor counts for both its nets, none for a net with itself)
#    against Magic's C-only extraction of the same flattened cell (build/tile/<cell>/<cell>.mag,
#    flatten -nolabels -dotoplabels, extract do resistance as the view's extraction (without it
#    Magic gives a few nets a slightly different area capacitance: up to 1.24 fF on one net of
#    tst_tx_s4_l1), extract all, ext2spice cthresh 0: no extresist, no reduction) within ::tst::spec::rcx_cap_tol (2 % or 0.5 fF, whichever is larger); a net on
#    one side only fails unless its total is inside the limit of zero. A view node named
#    <stem>.n<k> / <stem>.t<k> (extresist) belongs to the net <stem> or, unnamed, <stem>#.
# 2. The judge on planted inputs (first cell): a capacitor added to TXP0 at 2.1 % of its total
#    fails TXP0 alone, 1.9 % passes, -2.1 % fails, -1.9 % passes; on the smallest named net
#    (where 0.5 fF is the larger limit) +-0.51 fF fail, +-0.49 fF pass; a net missing from the
#    reference or from the view fails; a garbled capacitor value, a missing view or reference,
#    and Magic that cannot run (-magic /nonexistent/magic) fail.
# 3. The view step's gate (compiler/tiler/build.tcl rcx_gate) on planted copies of the first
#    cell's views: a negative capacitor in a part file (rcx/<cell>.p2.spice) fails naming that
#    file and the element, one of 1e-24 F passes, a garbled value fails, a missing part fails,
#    the copy as built passes.
# Exit 1 on any failure (a real net outside the limit, or a planted case judged wrong).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cells {}; set magic magic
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-magic"} { set magic [lindex $argv [incr i]] } elseif {[regexp {^tst_tx_s\d+_l\d+$} $a]} { lappend cells $a } else { puts stderr "usage: tclsh tests/test_rcx_cap.tcl ?CELL ..? ?-magic CMD?"; exit 2 }
}
if {![llength $cells]} { set cells tst_tx_s4_l1 }
source spec/spec.tcl
source compiler/tiler/spice.tcl
set ::tst_build_lib 1
source compiler/tiler/build.tcl
cd $root
namespace eval ::tst::rcap {}
set fails 0; set t00 [clock milliseconds]
set passes 0
proc verdict {ok what} { global fails passes; if {!$ok} { incr fails } else { incr passes }; puts "[expr {$ok ? "ok  " : "FAIL"}]  $what" }

# Magic's C-only extraction of the flattened cell -> its netlist file (error if none)
proc ::tst::rcap::reference {cell dir magic} {
    file delete -force $dir; file mkdir $dir/ext
    set mag [file join $::root build tile $cell $cell.mag]
    if {![file exists $mag]} { error "no $mag (make tile)" }
    spit $dir/c.tcl [string map [list @C@ $cell @R@ $::root @D@ $dir] {
addpath @R@/mag
addpath @R@/build/tile/@C@
cd @D@
load @C@ -silent
flatten -nolabels -dotoplabels @C@_rcflat
load @C@_rcflat
select top cell
extract path @D@/ext
extract do resistance
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p @D@/ext -o @D@/ref.spice
quit -noprompt
}]
    set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    if {[catch {exec $magic -dnull -noconsole -rcfile $rc $dir/c.tcl </dev/null >$dir/magic.log 2>@1} e] && ![file exists $dir/ref.spice]} {
        error "Magic C-only extraction of $cell did not run: [lindex [split $e \n] 0]"
    }
    if {![file exists $dir/ref.spice]} { error "Magic wrote no C-only netlist of $cell ($dir/magic.log)" }
    return $dir/ref.spice
}
# net totals (F) of the one subckt TOP in netlist text: dict net total. A C line that is not a
# plain capacitor with a readable value is an error (a garbled line is not skipped).
proc ::tst::rcap::totals {text top} {
    set text [regsub -all -line {\s+\$.*$} $text {}]
    set subs [::tst::sp::parse $text]
    set s [lsearch -inline -index 0 $subs $top]
    if {$s eq ""} { error "no subckt $top" }
    array set uf {}
    set caps {}
    foreach l [lindex $s 2] {
        if {[::tst::sp::plainr $l]} {
            lassign [regexp -all -inline {\S+} $l] - a b
            set ra [::tst::sp::fnd uf $a]; set rb [::tst::sp::fnd uf $b]
            if {$ra ne $rb} { set uf($rb) $ra }
        } elseif {[string match -nocase c* $l]} {
            if {![::tst::sp::plainc $l]} { error "not a plain capacitor: $l" }
            lassign [regexp -all -inline {\S+} $l] - a b v
            if {[catch {::tst::sp::val $v} c] || ![string is double -strict $c]} { error "capacitor value not readable: $l" }
            lappend caps [list $a $b $c]
        }
    }
    # each union's name: a member without an extresist suffix, else the suffix's stem + '#'
    set members [dict create]
    foreach c $caps { foreach n [lrange $c 0 1] { dict lappend members [::tst::sp::fnd uf $n] $n } }
    foreach n [array names uf] { dict lappend members [::tst::sp::fnd uf $n] $n }
    set name [dict create]
    dict for {r ms} $members {
        set plain [lsort [lmap m [lsort -unique $ms] { expr {[regexp {\.[nt]\d+$} $m] ? [continue] : $m} }]]
        if {[llength $plain]} { set nm [lindex [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $plain] 0] } else {
            regexp {^(.*)\.[nt]\d+$} [lindex [lsort $ms] 0] -> stem; set nm $stem#
        }
        dict set name $r $nm
    }
    set tot [dict create]
    foreach c $caps {
        lassign $c a b v
        set na [dict get $name [::tst::sp::fnd uf $a]]; set nb [dict get $name [::tst::sp::fnd uf $b]]
        if {$na eq $nb} continue
        foreach n [list $na $nb] { dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $v}] }
    }
    return $tot
}
# view totals against reference totals -> {failure lines} (one per net outside the limit)
proc ::tst::rcap::compare {view ref} {
    set tol [::tst::spec::rcx_cap_tol]
    set bad {}
    foreach n [lsort -unique [concat [dict keys $view] [dict keys $ref]]] {
        set a [expr {[dict exists $view $n] ? [dict get $view $n] : ""}]
        set b [expr {[dict exists $ref $n] ? [dict get $ref $n] : ""}]
        set lim [expr {max([dict get $tol rel]*abs($b eq "" ? 0 : $b), [dict get $tol abs])}]
        if {$a eq "" && abs($b) > $lim} { lappend bad [format "net %s: not in the R-C view (C extraction %.4g fF)" $n [expr {$b*1e15}]]; continue }
        if {$b eq "" && abs($a) > $lim} { lappend bad [format "net %s: not in the C extraction (R-C view %.4g fF)" $n [expr {$a*1e15}]]; continue }
        if {$a eq "" || $b eq ""} continue
        if {abs($a - $b) > $lim} { lappend bad [format "net %s: R-C view %.4g fF, C extraction %.4g fF (%+.2f %%, limit %.3g fF)" $n [expr {$a*1e15}] [expr {$b*1e15}] [expr {$b != 0 ? 100.0*($a-$b)/$b : 0}] [expr {$lim*1e15}]] }
    }
    return $bad
}
proc ::tst::rcap::worst {view ref} {
    set w 0.0; set at ""
    dict for {n b} $ref { if {[dict exists $view $n] && $b > 0} { set r [expr {abs([dict get $view $n]/$b - 1)}]; if {$r >= $w} { set w $r; set at $n } } }
    list $w $at
}

# --- 1. every net of each cell ------------------------------------------------------------
set first {}
foreach cell $cells {
    set d [file join $root build test_rcx_cap $cell]
    set vf [file join $root build views $cell $cell.rcx.spice]
    if {[catch {
        if {![file exists $vf]} { error "no R-C view $vf (make tile)" }
        set vtext [::tst::sp::readinc $vf]
        set view [::tst::rcap::totals $vtext $cell]
        set rtext [slurp [::tst::rcap::reference $cell $d/ref $magic]]
        set ref [::tst::rcap::totals $rtext ${cell}_rcflat]
    } e]} { verdict 0 "$cell: per-net capacitance: cannot run: $e"; continue }
    set bad [::tst::rcap::compare $view $ref]
    lassign [::tst::rcap::worst $view $ref] w at
    foreach b $bad { puts "      $cell $b" }
    set tv 0.0; dict for {n v} $view { set tv [expr {$tv + $v}] }
    set tr 0.0; dict for {n v} $ref { set tr [expr {$tr + $v}] }
    verdict [expr {![llength $bad] && [dict size $ref] > 0}] [format "%s: %d nets of the R-C view against the C-only extraction (%d nets): %d outside the limit; largest deviation %.3f %% (%s); sum over nets %.2f pF / %.2f pF; %s" \
        $cell [dict size $view] [dict size $ref] [llength $bad] [expr {100*$w}] $at [expr {$tv*1e12}] [expr {$tr*1e12}] \
        [join [lmap p {VDD VSS TXP0 TXN0} { format "%s %.1f/%.1f fF" $p [expr {[dict get $view $p]*1e15}] [expr {[dict get $ref $p]*1e15}] }] {, }]]
    if {![llength $first]} { set first [list $cell $vtext $view $ref $rtext] }
}
if {![llength $first]} { puts "test_rcx_cap: no cell could be compared"; puts "test_rcx_cap: $passes passed, $fails failed"; exit 1 }

# --- 2. the judge on planted inputs -------------------------------------------------------
lassign $first cell vtext view ref rtext
# view text with one element added inside the top subckt (a deliberate test input)
proc plantc {vtext cell line} {
    set i [string last ".ends" $vtext]
    return "* deliberate test input (tests/test_rcx_cap.tcl): $line\n[string range $vtext 0 $i-1]$line\n[string range $vtext $i end]"
}
proc judged {what vtext ref want {only ""}} {
    global cell
    if {[catch {::tst::rcap::totals $vtext $cell} v]} { set bad [list "cannot read: $v"] } else { set bad [::tst::rcap::compare $v $ref] }
    set got [expr {[llength $bad] ? "FAIL" : "PASS"}]
    set ok [expr {$got eq $want}]
    if {$ok && $want eq "FAIL" && $only ne ""} { set ok [expr {[llength $bad] == 1 && [regexp -- $only [lindex $bad 0]]}] }
    verdict $ok "planted: $what -> $got (want $want[expr {$only ne "" ? ", $only alone" : ""}])[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
}
set ctl [dict get $view TXP0]
foreach {k want} {0.021 FAIL 0.019 PASS -0.021 FAIL -0.019 PASS} {
    set x [format %.6g [expr {$k*[dict get $ref TXP0]}]]
    judged "TXP0 [format %+.1f [expr {100*$k}]] % ($x F to VSS)" [plantc $vtext $cell "Cplant TXP0 VSS $x"] $ref $want {^net TXP0: }
}
# the smallest named net, where the absolute limit is the larger
set small ""; dict for {n b} $ref { if {![string match *# $n] && $b > 0 && ($small eq "" || $b < [dict get $ref $small])} { set small $n } }
if {[dict get $ref $small]*[dict get [::tst::spec::rcx_cap_tol] rel] >= [dict get [::tst::spec::rcx_cap_tol] abs]} { verdict 0 "planted: no named net small enough for the absolute limit ($small)" } else {
    foreach {x want} {0.51e-15 FAIL 0.49e-15 PASS -0.51e-15 FAIL -0.49e-15 PASS} {
        judged "$small ([format %.2f [expr {[dict get $ref $small]*1e15}]] fF) [format %+.2f [expr {$x*1e15}]] fF" [plantc $vtext $cell "Cplant $small VSS $x"] $ref $want "^net $small: "
    }
}
judged "the reference without TXN0" $vtext [dict remove $ref TXN0] FAIL {^net TXN0: not in the C extraction}
judged "the view without TXN0 (its capacitors renamed onto a fresh node)" [regsub -all -line {^(C\S+ )TXN0 } $vtext {\1TXN0_gone }] $ref FAIL ""
judged "a garbled capacitor value" [plantc $vtext $cell "Cplant TXP0 VSS 1.2.3f"] $ref FAIL {^cannot read: capacitor value not readable}
judged "the view as it is" $vtext $ref PASS
if {[catch {::tst::rcap::reference $cell [file join $root build test_rcx_cap missing ref] /nonexistent/magic} e]} { verdict 1 "planted: Magic that cannot run -> FAIL ($e)" } else { verdict 0 "planted: Magic that cannot run gave a reference" }
if {[catch {::tst::sp::readinc [file join $root build test_rcx_cap none.rcx.spice]} e]} { verdict 1 "planted: a missing R-C view -> FAIL" } else { verdict 0 "planted: a missing R-C view was read" }
if {[catch {::tst::rcap::totals "* empty\n" ${cell}_rcflat} e]} { verdict 1 "planted: an empty reference -> FAIL ($e)" } else { verdict 0 "planted: an empty reference was read" }

# --- 3. the view step's gate on planted copies ----------------------------------------------
set src [file join $root build views $cell]
set part rcx/$cell.p2.spice
proc viewcopy {c} {
    global src root
    set d [file join $root build test_rcx_cap gate $c]; file delete -force $d; file mkdir $d
    foreach f [glob -directory $src *] { if {[file tail $f] ne "gds"} { file copy $f $d/ } }
    return $d
}
proc plantpart {f line why} {
    set t [slurp $f]
    spit $f "* deliberate test bug (tests/test_rcx_cap.tcl): $why\n$t$line\n"
}
set node [lindex [regexp -all -inline {\S+} [lindex [regexp -inline -line {^R\S+ \S+ \S+ \S+$} [slurp $src/$part]] 0]] 1]
if {$node eq ""} { verdict 0 "gate: no R element in $src/$part to plant beside"; set node VDD }
foreach {c line want re} [list \
        negative "Cplant $node VSS -1e-18" 0 "^FAIL views $cell: $part: negative capacitor: Cplant " \
        above "Cplant $node VSS 1e-24" 1 "" \
        garbled "Cplant $node VSS -1e-18x" 0 "^FAIL views $cell: $part: capacitor value not readable: Cplant " \
        control "" 1 ""] {
    set d [viewcopy $c]
    if {$line ne ""} { plantpart $d/$part $line "$c capacitor" }
    set out [exec tclsh << "set ::tst_build_lib 1; source [file join $root compiler tiler build.tcl]; puts \[rcx_gate $d $cell\]"]
    set got [lindex [split [string trim $out] \n] end]
    set fl [lsearch -all -inline [split $out \n] "FAIL *"]
    set ok [expr {$got == $want && ($want || ([llength $fl] == 1 && [regexp -- $re [lindex $fl 0]]))}]
    verdict $ok "gate: $c ([expr {$line eq "" ? "as built" : $line}] in $part) -> [expr {$got ? "PASS" : "FAIL"}] (want [expr {$want ? "PASS" : "FAIL"}])[expr {[llength $fl] ? ": [lindex $fl 0]" : ""}]"
}
set d [viewcopy nopart]; file delete $d/rcx/$cell.p3.spice
set out [exec tclsh << "set ::tst_build_lib 1; source [file join $root compiler tiler build.tcl]; puts \[rcx_gate $d $cell\]"]
verdict [expr {[lindex [split [string trim $out] \n] end] == 0 && [regexp "FAIL views $cell: R-C view file rcx/$cell.p3.spice: missing" $out]}] "gate: part rcx/$cell.p3.spice missing -> [expr {[lindex [split [string trim $out] \n] end] ? "PASS" : "FAIL"}] (want FAIL)"

puts [format "test_rcx_cap: %.1f s" [expr {([clock milliseconds]-$t00)/1e3}]]
puts "test_rcx_cap: $passes passed, $fails failed"
exit [expr {$fails > 0}]
