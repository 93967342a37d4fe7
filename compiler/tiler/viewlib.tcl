#!/usr/bin/env tclsh
# Merge the per-instance views of every instance built (build/views/tst_tx_s<N>_l<L>/) into
# library files under build/views/lib/:
#   tst_tx.lef    one LEF: one header, every instance's MACRO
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
    set head ""; set macros ""
    foreach c $cells {
        set t [slurp build/views/$c/$c.lef]
        set i [string first "MACRO $c" $t]; set j [string first "END $c" $t]
        if {$i < 0 || $j < 0} { error "$c.lef: no MACRO $c" }
        if {$head eq ""} { set head [string range $t 0 $i-1] }
        append macros [string range $t $i [expr {$j + [string length "END $c"]}]] \n\n
    }
    spit $lib.tmp/tst_tx.lef "# TransmitSliceTiler LEF library: [join $cells { }]\n$head$macros\nEND LIBRARY\n"
    # Verilog
    set v "// TransmitSliceTiler behavioural models: [join $cells { }]\n"
    foreach c $cells { append v [slurp build/views/$c/$c.v] \n }
    spit $lib.tmp/tst_tx.v $v
    # SPICE
    set seen [dict create]; set inc ""; set tops ""; set rename [dict create]
    foreach c $cells {
        set t [slurp build/views/$c/$c.rcx.spice]
        set pre [string range $t 0 [string first ".subckt" $t]-1]
        foreach {- f} [regexp -all -inline -line {^\.include (rcx/\S+)$} $pre] {
            set nm [file tail $f]
            # the subckt text with its parts
            set body [slurp build/views/$c/$f]
            foreach {- p} [regexp -all -inline -line {^\.include (\S+)$} $body] { append body [slurp build/views/$c/rcx/$p] }
            set body [fingerprint $body]
            if {[dict exists $seen $nm]} {
                if {[dict get $seen $nm] eq $body} continue
                # differs (e.g. a lane extracted in another context: Magic ordered its ports
                # differently): a renamed copy for this instance, referenced only from its top
                set sub [file rootname $nm]; set new ${sub}__$c
                foreach g [glob -directory build/views/$c/rcx *.spice] {
                    if {[string match $sub.* [file tail $g]] || [file tail $g] eq "$c.spice" || [string match $c.p*.spice [file tail $g]]} continue
                    if {[regexp -line "^X.*\\s$sub\\s*\$" [regsub -all {\n\+} [slurp $g] " "]]} { error "$sub differs between instances and is used by [file tail $g] of $c (builds of different leaf-cell versions? rebuild them: make sweep, or make tile for each)" }
                }
                file mkdir $lib.tmp/rcx
                foreach g [glob -directory build/views/$c/rcx $sub.spice $sub.p*.spice] {
                    set t2 [regsub -all -line "^(\\.subckt|\\.ends) $sub\\M" [slurp $g] "\\1 $new"]
                    set t2 [regsub -all -line "^\\.include $sub\\.p" $t2 ".include $new.p"]
                    spit $lib.tmp/rcx/[string map [list $sub $new] [file tail $g]] $t2
                }
                dict set rename $c $sub $new
                append inc ".include rcx/$new.spice\n"
                continue
            }
            dict set seen $nm $body; dict set seen $nm.from $c
            append inc ".include ../$c/$f\n"
        }
        set top [string range $t [string first ".subckt" $t] end]
        if {[dict exists $rename $c]} {
            # references to renamed subckts: X lines of the top (and its parts, copied here)
            dict for {a b} [dict get $rename $c] { set top [regsub -all "(\\s)${a}(\\s*\n)" $top "\\1$b\\2"] }
            foreach {- pf} [regexp -all -inline -line {^\.include rcx/(\S+)$} $top] {
                set t3 [slurp build/views/$c/rcx/$pf]
                dict for {a b} [dict get $rename $c] { set t3 [regsub -all "(\\s)${a}(\\s*\n)" $t3 "\\1$b\\2"] }
                file mkdir $lib.tmp/rcx; spit $lib.tmp/rcx/$pf $t3
            }
            set top [regsub -all -line {^\.include rcx/} $top ".include @LIBRCX@"]
        }
        # each top in its own file beside the library (the merged file would pass 50 KB)
        spit $lib.tmp/$c.top.spice "* $c top (R-C view), included by tst_tx.spice\n[string map {@LIBRCX@ rcx/} [regsub -all -line {^\.include rcx/} $top ".include ../$c/rcx/"]]\n"
        append tops ".include $c.top.spice\n"
    }
    spit $lib.tmp/tst_tx.spice "* TransmitSliceTiler R-C netlists: [join $cells { }]\n* (include this file; subckt names = cell names, ports as in the schematic)\n$inc$tops"
} e]} { file delete -force $lib.tmp; puts stderr "viewlib: error: $e"; exit 1 }
file delete -force $lib; file rename $lib.tmp $lib
foreach f [lsort [glob $lib/*]] { puts [format "  %-32s %6.1f KB" $f [expr {[file size $f]/1024.0}]] }
puts "viewlib: [llength $cells] instances merged: [join $cells { }]"
