#!/usr/bin/env tclsh
# Merge the per-instance views of every instance built (build/views/tst_tx_s<N>_l<L>/) into
# library files under build/views/lib/:
#   tst_tx.lef    one LEF: one header, every instance's MACRO (volumes tst_tx.<k>.lef past 45 KB)
#   tst_tx.v      one Verilog file: every instance's module
#   tst_tx.spice  one SPICE include (R-C views): each shared subckt file (leaf cells, lanes, kit
#                 device wrappers) included once by relative path, then every instance's top
#                 subckt (written to <cell>.top.spice beside it, so no file reaches 50 KB).
#                 A shared subckt that differs between instances (beyond Magic's node
#                 numbering, see fingerprint) is an error.
#   tclsh compiler/tiler/viewlib.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# Magic numbers the nodes of extresist networks differently from run to run: two extractions
# of the same cell are the same when their sorted R values, C values (3 digits), device lines (model, w l nf m;
# nodes and ad/as dropped) and subckt ports are equal
proc rnd {v} { if {[regexp {^([-+0-9.eE]+)(.*)$} $v -> a u] && [string is double -strict $a]} { return [format %.3g $a]$u }; return $v }
proc fingerprint {t} {
    set r {}; set c {}; set x {}; set h {}
    foreach l [split [regsub -all {\n\+} $t " "] \n] {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- $l {
            .subckt* { set h $w }
            R* { lappend r [rnd [lindex $w 3]] }
            C* { lappend c [rnd [lindex $w 3]] }
            X* { set k [lsearch -glob $w *=*]; if {$k < 0} { set k [llength $w] }; lappend x [concat [lindex $w $k-1] [lsearch -all -inline -regexp [lrange $w $k end] {^(w|l|nf|m|mult)=}]] }
        }
    }
    list $h [lsort $r] [lsort $c] [lsort $x]
}
source [file join $root compiler tiler spice.tcl]
# TEXT with each ".include FILE" whose FILE is in DIR replaced by that file's text
proc inlined {dir text} {
    set out ""
    foreach l [split $text \n] {
        if {[regexp {^\.include (\S+)$} $l -> f] && [file exists [file join $dir [file tail $f]]]} { append out [slurp [file join $dir [file tail $f]]] \n } else { append out $l \n }
    }
    return $out
}
# parsed subckt with every X call of a subckt named in MAP (old -> new) renamed
proc renrefs {sub map} {
    if {![dict size $map]} { return $sub }
    lassign $sub nm ports body
    set nb {}
    foreach l $body {
        if {[string match -nocase x* $l]} {
            set w [regexp -all -inline {\S+} $l]
            set k [llength [::tst::sp::nodes $l]]
            set sn [lindex $w $k+1]
            if {[dict exists $map $sn]} { set l [join [lreplace $w $k+1 $k+1 [dict get $map $sn]] " "] }
        }
        lappend nb $l
    }
    list $nm $ports $nb
}
set cells {}
foreach d [lsort -dictionary [glob -nocomplain -type d build/views/tst_tx_s*_l*]] {
    set c [file tail $d]
    if {[file exists $d/$c.lef] && [file exists $d/$c.v] && [file exists $d/$c.rcx.spice]} { lappend cells $c }
}
if {![llength $cells]} { puts stderr "viewlib: no built instance under build/views/ (make tile)"; exit 1 }
set lib build/views/lib
file delete -force $lib.tmp; file mkdir $lib.tmp
if {[catch {
    # LEF (and the per-subckt comparison below, see fingerprint)
    set head ""; set macros {}
    foreach c $cells {
        set t [slurp build/views/$c/$c.lef]
        set i [string first "MACRO $c" $t]; set j [string first "END $c" $t]
        if {$i < 0 || $j < 0} { error "$c.lef: no MACRO $c" }
        if {$head eq ""} { set head [string range $t 0 $i-1] }
        lappend macros [list $c "[string range $t $i [expr {$j + [string length "END $c"]}]]\n\n"]
    }
    # one LEF file while it stays below 45 KB; a larger library (the 15-instance sweep: 68 KB)
    # goes on in volumes tst_tx.2.lef ... (same header, whole MACROs; every view file < 50 KB)
    set vol 1; set cur ""; set names {}
    foreach cm $macros {
        lassign $cm mc m
        if {$cur ne "" && [string length $head$cur$m] > 45000} {
            spit $lib.tmp/[expr {$vol == 1 ? "tst_tx.lef" : "tst_tx.$vol.lef"}] "# TransmitSliceTiler LEF library (volume $vol): [join $names { }]\n$head$cur\nEND LIBRARY\n"
            incr vol; set cur ""; set names {}
        }
        append cur $m; lappend names $mc
    }
    spit $lib.tmp/[expr {$vol == 1 ? "tst_tx.lef" : "tst_tx.$vol.lef"}] "# TransmitSliceTiler LEF library[expr {$vol > 1 ? " (volume $vol)" : ""}]: [join $names { }]\n$head$cur\nEND LIBRARY\n"
    # Verilog
    set v "// TransmitSliceTiler behavioural models: [join $cells { }]\n"
    foreach c $cells { append v [slurp build/views/$c/$c.v] \n }
    spit $lib.tmp/tst_tx.v $v
    # SPICE. A subckt file of one name can differ between instances (Magic exports an internal
    # node as a port only where the parent's wiring touches it, so a leaf extracted inside an
    # 8-slice lane has other ports than inside a 4-slice one): every distinct version is kept,
    # the first under its own name, later ones as <name>__<instance>, and each instance's
    # references (lanes, top) are rewritten to the versions it was built with.
    file mkdir $lib.tmp/rcx
    set variants [dict create]; set inc ""; set tops ""
    foreach c $cells {
        set t [slurp build/views/$c/$c.rcx.spice]
        set pre [string range $t 0 [string first ".subckt" $t]-1]
        set ren [dict create]
        foreach {- f} [regexp -all -inline -line {^\.include (rcx/\S+)$} $pre] {
            set nm [file rootname [file tail $f]]
            set sub [lindex [::tst::sp::parse [inlined build/views/$c/rcx [slurp build/views/$c/$f]]] 0]
            if {[lindex $sub 0] ne $nm} { error "$c: $f holds subckt [lindex $sub 0], not $nm" }
            set sub2 [renrefs $sub $ren]
            set fp [fingerprint [::tst::sp::fmt $sub2]]
            set hit ""
            if {[dict exists $variants $nm]} { foreach v [dict get $variants $nm] { if {[lindex $v 0] eq $fp} { set hit [lindex $v 1]; break } } }
            if {$hit eq ""} {
                set hit [expr {[dict exists $variants $nm] ? "${nm}__$c" : $nm}]
                dict lappend variants $nm [list $fp $hit]
                if {$hit eq $nm && $sub2 eq $sub} {
                    append inc ".include ../$c/$f\n"
                } else {
                    spit $lib.tmp/rcx/$hit.spice "* $hit (version of $nm in $c)\n[::tst::sp::chunked [lreplace $sub2 0 0 $hit] $lib.tmp/rcx {} {view library} 45000]"
                    append inc ".include rcx/$hit.spice\n"
                }
            }
            if {$hit ne $nm} { dict set ren $nm $hit }
        }
        # each top in its own file beside the library (the merged file would pass 50 KB)
        set top [renrefs [lindex [::tst::sp::parse [inlined build/views/$c/rcx [string range $t [string first ".subckt" $t] end]]] 0] $ren]
        spit $lib.tmp/$c.top.spice "* $c top (R-C view), included by tst_tx.spice\n[::tst::sp::chunked $top $lib.tmp/rcx rcx/ {view library} 45000]"
        append tops ".include $c.top.spice\n"
        if {[dict size $ren]} { puts "  $c: [join [lmap {a b} $ren {string cat $a -> $b}] {, }]" }
    }
    spit $lib.tmp/tst_tx.spice "* TransmitSliceTiler R-C netlists: [join $cells { }]\n* (include this file; subckt names = cell names, ports as in the schematic)\n$inc$tops"
} e]} { file delete -force $lib.tmp; puts stderr "viewlib: error: $e"; exit 1 }
file delete -force $lib; file rename $lib.tmp $lib
foreach f [lsort [glob $lib/*]] { puts [format "  %-32s %6.1f KB" $f [expr {[file size $f]/1024.0}]] }
puts "viewlib: [llength $cells] instances merged: [join $cells { }]"
