#!/usr/bin/env tclsh
# The model sections the benches read (build/models/<corner>.lib.spice, written by
# compiler/lib/ngspice.tcl ::tst::ng::modellib) held against the kit's combined library (issue
# 'The resistor and capacitor process corners').
#   tclsh tests/test_models.tcl ?-dir DIR? ?-selftest 1?
# 1. Text, every corner of ::tst::spec::corners: the file holds `.lib NAME` .. `.endl NAME`; a kit
#    section's lines are the kit's (its includes made absolute); a MOS x R/C pair's include lines
#    are the kit's MOS section's with its res/cap lines (parameters_res_*, parameters_cap_*,
#    rescap/...) replaced by the R/C section's, in order, and its .param lines the MOS section's.
#    The kit is read here by this file's own reader, not by the one that wrote the sections.
# 2. Simulation at 27 C, every pair with its MOS and R/C sections and tt: a res_high_po_1p41
#    (L 10 um), a cap_mim_m3_1 (10 x 10 um) and an nfet_01v8 and pfet_01v8 (1/0.15 um, |Vgs| =
#    |Vds| = 1.8 V). In a pair the resistor and the capacitor move from the MOS section's value by
#    the ratio the R/C section moves them from tt, within ::tst::spec::model_tol; the R/C section
#    moves each by more than ten times that (else the check could not see a swapped half); the
#    nfet and pfet currents are the MOS section's, every written digit.
# 2b. The pairs' mismatch sections <mos>_<rc>_mm (the MC conditions' corners, ::tst::spec::mm_section):
#    text: the pair's include lines, the .param lines of the kit's <mos>_mm (MC_MM_SWITCH=1, and
#    =1 read in the file itself); simulation with a fixed seed: the resistor and capacitor move
#    from the kit's <mos>_mm's by the R/C section's ratio (as 2.), the nfet and pfet currents are
#    the kit's <mos>_mm's, every written digit, and differ from the pair's (a mismatch is drawn).
# 3. -selftest 1: planted copies of the folder (build/test_models/): sf_ll's R/C half from hh,
#    its MOS half from fs, its file missing, its .endl cut, an include of a file that is not
#    there: each fails naming sf_ll while every other pair passes; the judges on planted numbers
#    (a ratio 0.1 % + 1e-5 off fails on each side, - 1e-5 passes; an R/C section that does not
#    move fails; a MOS current off in the last digit fails); a missing kit library fails; the
#    first composed mismatch pair of spec planted without its mismatch lines (the pair's own
#    section: MC_MM_SWITCH=0) and with its R/C half from hh: each fails naming it alone.
# Exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root compiler lib ngspice.tcl]
source [file join $root spec spec.tcl]
namespace eval ::tst::tm {}
set fails 0
proc verdict {ok what} { global fails; if {!$ok} { incr fails }; puts "[expr {$ok ? "ok  " : "FAIL"}]  $what" }

# The kit library read by this test: dict section -> lines (includes absolute), its own reader.
proc ::tst::tm::kit {lib} {
    set fh [open $lib]; set lines [split [read $fh] \n]; close $fh
    set S [dict create]; set cur ""
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        if {[lindex $w 0] eq ".lib" && [llength $w] == 2 && $cur eq ""} { set cur [lindex $w 1]; set body {}; continue }
        if {[lindex $w 0] eq ".endl" && $cur ne ""} { dict set S $cur $body; set cur ""; continue }
        if {$cur eq ""} continue
        if {[lindex $w 0] eq ".include"} { set l ".include [file normalize [file join [file dirname $lib] [lindex $w 1]]]" }
        lappend body $l
    }
    return $S
}
# {pair mos} of a composed mismatch section <mos>_<rc>_mm, or "" for any other section
proc ::tst::tm::mmpair {n} {
    if {![regexp {^(.+)_mm$} $n -> p] || [catch {::tst::spec::pair_parts $p} pp]} { return "" }
    return [list $p [lindex $pp 0]]
}
# The composed mismatch sections of spec's corners
proc ::tst::tm::mmpairs {} { lmap n [::tst::spec::corners] { expr {[mmpair $n] eq "" ? [continue] : $n} } }
# Kind of an include line: res/cap (parameters_res_*, parameters_cap_*, rescap/*) or other
proc ::tst::tm::rescap {line} {
    expr {[regexp {/continuous/parameters_(res|cap)_[a-z]+\.spice$} $line] || [regexp {/rescap/res_[a-z]+__cap_[a-z]+(__lin)?\.spice$} $line]}
}
# The section file's lines between `.lib NAME` and `.endl NAME`, or an error naming what is wrong
proc ::tst::tm::readsec {f name} {
    if {![file readable $f]} { error "$name: no section file $f" }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set a [lsearch -exact $lines ".lib $name"]; set b [lsearch -exact $lines ".endl $name"]
    if {$a < 0 || $b < $a} { error "$name: $f holds no `.lib $name` .. `.endl $name`" }
    return [lrange $lines [expr {$a + 1}] [expr {$b - 1}]]
}
proc ::tst::tm::incs {L} { lmap l $L { if {[string match ".include *" $l]} { set l } else continue } }
proc ::tst::tm::params {L} { lmap l $L { if {[string match ".param *" $l]} { set l } else continue } }
# 1. text check of every corner: list of failure lines (each names its section)
proc ::tst::tm::text {dir kitlib} {
    set K [kit $kitlib]; set F {}
    foreach n [::tst::spec::corners] {
        if {[catch {readsec [file join $dir $n.lib.spice] $n} L]} { lappend F $L; continue }
        if {[dict exists $K $n]} {
            if {[string trim [join $L \n]] ne [string trim [join [dict get $K $n] \n]]} { lappend F "$n: differs from the kit's section $n" }
            continue
        }
        # a pair's mismatch section: the pair's includes, the kit's <mos>_mm's .param lines
        set mp [mmpair $n]
        lassign [::tst::spec::pair_parts [expr {$mp ne "" ? [lindex $mp 0] : $n}]] m r
        set M [dict get $K $m]; set C [dict get $K $r]
        set PM [expr {$mp ne "" ? [dict get $K [::tst::spec::mm_section $m]] : $M}]
        set want {}; set rc [lmap l [incs $C] { if {[rescap $l]} { set l } else continue }]
        foreach l [incs $M] {
            if {[rescap $l]} { if {[llength $rc]} { lappend want [lindex $rc 0]; set rc [lrange $rc 1 end] } } else { lappend want $l }
        }
        if {[incs $L] ne $want} {
            set d [lmap a [incs $L] b $want { if {$a ne $b} { format "has '%s', the kit's %s with %s's res/cap: '%s'" $a $m $r $b } else continue }]
            lappend F "$n: include lines: [lindex $d 0]"
        }
        if {[params $L] ne [params $PM]} { lappend F "$n: .param lines are not the kit's [expr {$mp ne "" ? [::tst::spec::mm_section $m] : $m}]'s" }
        # the switch that draws the mismatch, read in the file itself: on in a mismatch section only
        set sw [expr {$mp ne "" ? 1 : 0}]
        if {[lsearch -exact $L ".param MC_MM_SWITCH=$sw"] < 0} { lappend F "$n: no `.param MC_MM_SWITCH=$sw`" }
    }
    return $F
}
# ngspice deck of the probe devices in one section; it writes probe.txt (r, idn, idp, c)
proc ::tst::tm::deck {dir sec} {
    return [join [list "* model probe, section $sec (tests/test_models.tcl)" [::tst::ng::libline $sec $dir] ".temp 27" \
        "vr r 0 dc 1" "xr r 0 0 sky130_fd_pr__res_high_po_1p41 l=10 mult=1 m=1" \
        "vc c 0 dc 0 ac 1" "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1" \
        "vn n 0 dc 1.8" "xn n n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1" \
        "vp p 0 dc 0" "vpp pp 0 dc 1.8" "xp p p pp pp sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1" \
        "* one seed for every deck: the mismatch sections draw the same devices in each" ".option seed=1" \
        ".control" "op" "let rres = -1/i(vr)" "let idn = -i(vn)" "let idp = i(vp)" "ac lin 1 1e6 1e6" \
        "let cmim = imag(-i(vc))/(2*pi*1e6)" "wrdata probe.txt op1.rres op1.idn op1.idp cmim" ".endc" ".end"] \n]
}
# Probe values of sections: dict sec -> {r idn idp c} as written (strings), or sec -> {error MSG}
proc ::tst::tm::probe {dir secs run} {
    set decks {}
    foreach s $secs {
        set d [file join $run $s]; file delete -force $d; file mkdir $d
        set fh [open [file join $d probe.sp] w]; puts $fh [deck $dir $s]; close $fh
        lappend decks [file join $d probe.sp]
    }
    # each deck on its own (run_parallel stops at the first that fails), JOBS at a time
    set n [::tst::ng::ncpu]
    for {set i 0} {$i < [llength $decks]} {incr i $n} {
        set fhs [lmap d [lrange $decks $i [expr {$i + $n - 1}]] { open |[concat [::tst::ng::command [file dirname $d] [file tail $d] ngspice.log] [list 2>@1]] r }]
        foreach fh $fhs { read $fh; catch {close $fh} }
    }
    set P [dict create]
    foreach s $secs {
        set f [file join $run $s probe.txt]
        set v {}
        if {[file readable $f]} { set fh [open $f]; set v [regexp -inline -all {\S+} [lindex [split [string trim [read $fh]] \n] end]]; close $fh }
        # wrdata: scale and value of each vector: 1 r, 1 idn, 1 idp, 1e6 c (the ac vector's scale)
        if {[llength $v] != 8 || ![string is double -strict [lindex $v 1]] || [lindex $v 1] <= 0} {
            dict set P $s [list error "no probe values (the deck failed or wrote nothing: [file join $run $s])"]; continue
        }
        dict set P $s [list [lindex $v 1] [lindex $v 3] [lindex $v 5] [lindex $v 7]]
    }
    return $P
}
# The ratio judge: |a/b - 1| <= tol
proc ::tst::tm::ratio_ok {a b tol} { expr {abs($a / $b - 1.0) <= $tol} }
# 2. simulation check of the pairs and of their mismatch sections: list of failure lines (each
# names its section)
proc ::tst::tm::sim {dir run {pairs ""} {mms ""}} {
    if {$pairs eq ""} { set pairs [lmap n [::tst::spec::corners] { if {[catch {::tst::spec::pair_parts $n}]} continue; set n }] }
    if {$mms eq ""} { set mms [mmpairs] }
    set secs {tt}
    foreach p $pairs { lappend secs $p {*}[::tst::spec::pair_parts $p] }
    foreach n $mms { lassign [mmpair $n] p m; lappend secs $n $p $m [::tst::spec::mm_section $m] {*}[::tst::spec::pair_parts $p] }
    set P [probe $dir [lsort -unique $secs] $run]
    return [concat [judge $P $pairs] [judge_mm $P $mms]]
}
# A pair's mismatch section against the kit's <mos>_mm (same seed): R and C by the R/C section's
# ratio from tt, the MOS currents the <mos>_mm's exactly and not the pair's (a mismatch drawn)
proc ::tst::tm::judge_mm {P mms} {
    set tol [::tst::spec::model_tol]; set F {}
    foreach n $mms {
        lassign [mmpair $n] p m
        set mm [::tst::spec::mm_section $m]; set r [lindex [::tst::spec::pair_parts $p] 1]
        set bad 0
        foreach s [list $n $p $mm $r tt] { if {[lindex [dict get $P $s] 0] eq "error"} { lappend F "$n: $s: [lindex [dict get $P $s] 1]"; set bad 1 } }
        if {$bad} continue
        lassign [dict get $P $n] rn nn pn cn; lassign [dict get $P $mm] rm nm pm cm; lassign [dict get $P $p] - np pp -
        lassign [dict get $P $r] rr - - cr; lassign [dict get $P tt] rt - - ct
        foreach {what xn xm xr xt} [list "res_high_po_1p41" $rn $rm $rr $rt "cap_mim_m3_1" $cn $cm $cr $ct] {
            if {![ratio_ok [expr {$xn / $xm}] [expr {$xr / $xt}] $tol]} {
                lappend F [format "%s: %s %s / %s's %s = %.6f, the kit's %s / tt = %.6f (%.3f %%, limit %.3f %%)" $n $what $xn $mm $xm \
                    [expr {$xn / $xm}] $r [expr {$xr / $xt}] [expr {100 * ($xn / $xm / ($xr / $xt) - 1)}] [expr {100 * $tol}]]
            }
        }
        foreach {what a b c} [list nfet $nn $nm $np pfet $pn $pm $pp] {
            if {$a ne $b} { lappend F "$n: $what current $a, the kit's $mm reads $b" }
            if {$a eq $c} { lappend F "$n: $what current $a, the pair $p's without mismatch: no mismatch drawn" }
        }
    }
    return $F
}
proc ::tst::tm::judge {P pairs} {
    set tol [::tst::spec::model_tol]; set F {}
    foreach p $pairs {
        lassign [::tst::spec::pair_parts $p] m r
        set bad 0
        foreach s [list $p $m $r tt] { if {[lindex [dict get $P $s] 0] eq "error"} { lappend F "$p: $s: [lindex [dict get $P $s] 1]"; set bad 1 } }
        if {$bad} continue
        lassign [dict get $P $p] rp np pp cp; lassign [dict get $P $m] rm nm pm cm
        lassign [dict get $P $r] rr nr pr cr; lassign [dict get $P tt] rt nt pt ct
        foreach {what xp xm xr xt} [list "res_high_po_1p41" $rp $rm $rr $rt "cap_mim_m3_1" $cp $cm $cr $ct] {
            if {abs($xr / $xt - 1.0) <= 10 * $tol} { lappend F "$p: the kit's $r does not move the $what from tt ($xr against $xt)"; continue }
            if {![ratio_ok [expr {$xp / $xm}] [expr {$xr / $xt}] $tol]} {
                lappend F [format "%s: %s %s / %s's %s = %.6f, the kit's %s / tt = %.6f (%.3f %%, limit %.3f %%)" $p $what $xp $m $xm \
                    [expr {$xp / $xm}] $r [expr {$xr / $xt}] [expr {100 * ($xp / $xm / ($xr / $xt) - 1)}] [expr {100 * $tol}]]
            }
        }
        foreach {what a b} [list nfet $np $nm pfet $pp $pm] {
            if {$a ne $b} { lappend F "$p: $what current $a, the kit's $m reads $b" }
        }
    }
    return $F
}

set o [dict create -dir [::tst::ng::modeldir] -selftest 0]
foreach {k v} $argv { if {![dict exists $o $k]} { puts stderr "usage: tclsh tests/test_models.tcl ?-dir DIR? ?-selftest 1?"; exit 2 }; dict set o $k $v }
set t0 [clock milliseconds]
if {[catch {::tst::ng::kitlib} kitlib]} { puts stderr "test_models: error: $kitlib"; exit 1 }
set run [file join $root build test_models]

if {![dict get $o -selftest]} {
    set dir [dict get $o -dir]
    # the folder the benches read, as they write it
    if {$dir eq [::tst::ng::modeldir]} { ::tst::ng::modellib }
    set F [::tst::tm::text $dir $kitlib]
    set npairs [llength [lmap n [::tst::spec::corners] { if {[catch {::tst::spec::pair_parts $n}]} continue; set n }]]
    verdict [expr {![llength $F]}] "text: [llength [::tst::spec::corners]] sections of $dir against the kit's library ([llength $F] failed)"
    foreach f $F { puts "      $f" }
    set F [::tst::tm::sim $dir [file join $run real]]
    verdict [expr {![llength $F]}] "simulation: $npairs pairs and [llength [::tst::tm::mmpairs]] mismatch sections of pairs ([join [::tst::tm::mmpairs] {, }]), res_high_po and cap_mim ratio within [expr {100 * [::tst::spec::model_tol]}] %, nfet and pfet exact ([llength $F] failed)"
    foreach f $F { puts "      $f" }
    # the figures, for the record (docs/rc_corners.md)
    set P [::tst::tm::probe $dir {tt ll hh hl lh ss ff sf fs ss_hh sf_ll ff_ll} [file join $run real]]
    foreach s [dict keys $P] { lassign [dict get $P $s] r n p c; puts [format "      %-6s res_high_po_1p41 L 10 um %s ohm, cap_mim_m3_1 10x10 um %s F, nfet %s A, pfet %s A" $s $r $c $n $p] }
    puts [format "test_models: %s, %.1f s" [expr {$fails ? "FAIL" : "PASS"}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    exit [expr {$fails > 0}]
}

# --- selftest -------------------------------------------------------------------------------
set good [file join $run good]
file delete -force $good
::tst::ng::modellib $good
set pairs [::tst::spec::pair_names]
if {"sf_ll" ni $pairs} { lappend pairs sf_ll }
# a planted copy: the good folder with sec's file (sf_ll) replaced by text (or removed: text "")
proc plant {name text {sec sf_ll}} {
    global good run
    set d [file join $run plant_$name]; file delete -force $d; file copy $good $d
    set f [file join $d $sec.lib.spice]
    if {$text eq ""} { file delete $f } else { set fh [open $f w]; puts -nonewline $fh $text; close $fh }
    return $d
}
# a planted section file; its first line says what was planted
proc sectext {name lines what} { return "* deliberate test bug (tests/test_models.tcl -selftest): $name with $what\n.lib $name\n[join $lines \n]\n.endl $name\n" }
# only the named pair fails (every failure line names it) and at least one line does
proc only {F name} { expr {[llength $F] > 0 && [llength [lsearch -all -inline -not -glob $F "$name:*"]] == 0} }
# the first composed mismatch section of a pair in spec's corners (an MC condition's)
set mmp [lindex [::tst::tm::mmpairs] 0]
if {$mmp eq ""} { verdict 0 "spec has a composed mismatch section of a pair to plant"; exit 1 }
lassign [::tst::tm::mmpair $mmp] mmbase mmmos
set F [::tst::tm::text $good $kitlib]
verdict [expr {![llength $F]}] "the folder as written passes the text check ([join $F {; }])"
set F [::tst::tm::sim $good [file join $run sgood] $pairs [list $mmp]]
verdict [expr {![llength $F]}] "the folder as written passes the simulation check ([join $F {; }])"

set cases [list \
    swapped [sectext sf_ll [::tst::ng::section sf_ll hh] "its R/C half from hh"] "R/C half from hh" \
    mos [sectext sf_ll [::tst::ng::section fs_ll] "its MOS half from fs"] "MOS half from fs" \
    missing "" "file missing" \
    cut [string map {".endl sf_ll" ""} [sectext sf_ll [::tst::ng::section sf_ll] "its .endl cut"]] ".endl cut" \
    badinc [sectext sf_ll [lmap l [::tst::ng::section sf_ll] { string map {parameters_res_low.spice parameters_res_none.spice} $l }] "an include of a file that is not there"] "an include of a file that is not there" \
]
foreach {name text what} $cases {
    set d [plant $name $text]
    set Ft [::tst::tm::text $d $kitlib]
    set Fs [::tst::tm::sim $d [file join $run s$name] $pairs [list $mmp]]
    verdict [only $Ft sf_ll] "planted sf_ll, $what: the text check fails sf_ll alone ([join $Ft {; }])"
    # the simulation check: the swapped halves read other values; a missing, cut or broken section does not run
    verdict [only $Fs sf_ll] "planted sf_ll, $what: the simulation check fails sf_ll alone ([join $Fs {; }])"
}
# the pair's mismatch section planted: without its mismatch lines (the pair's own lines), and with
# the R/C half from hh (the pair's MOS half, mismatch lines kept)
foreach {name lines what} [list \
    nomm [::tst::ng::section $mmbase] "the pair's lines (MC_MM_SWITCH=0)" \
    mmhh [::tst::ng::section [::tst::spec::mm_section ${mmmos}_hh]] "its R/C half from hh"] {
    set d [plant $name [sectext $mmp $lines $what] $mmp]
    set Ft [::tst::tm::text $d $kitlib]
    set Fs [::tst::tm::sim $d [file join $run s$name] $pairs [list $mmp]]
    verdict [only $Ft $mmp] "planted $mmp, $what: the text check fails $mmp alone ([join $Ft {; }])"
    verdict [only $Fs $mmp] "planted $mmp, $what: the simulation check fails $mmp alone ([join $Fs {; }])"
}

# the judges on planted probe values
set tol [::tst::spec::model_tol]
set base [dict create tt {1000.0 1.00000000e-04 5.00000000e-05 2e-13} sf {1000.0 2.00000000e-04 4.00000000e-05 2e-13} ll {850.0 1.00000000e-04 5.00000000e-05 1.8e-13}]
foreach {d what ok} [list [expr {$tol - 1e-5}] "+0.1 % - 1e-5" 1 [expr {$tol + 1e-5}] "+0.1 % + 1e-5" 0 \
        [expr {-$tol + 1e-5}] "-0.1 % + 1e-5" 1 [expr {-$tol - 1e-5}] "-0.1 % - 1e-5" 0] {
    foreach k {0 3} dev {resistor capacitor} {
        set v [lindex [dict get $base ll] $k]
        set P [dict merge $base [dict create sf_ll [lreplace [dict get $base sf] $k $k [expr {$v * (1.0 + $d)}]]]]
        # the R/C ratio in the pair: the other device as ll moves it
        set o [expr {3 - $k}]; dict set P sf_ll [lreplace [dict get $P sf_ll] $o $o [lindex [dict get $base ll] $o]]
        set F [::tst::tm::judge $P sf_ll]
        verdict [expr {$ok ? ![llength $F] : [only $F sf_ll]}] "judge: $dev ratio $what [expr {$ok ? "passes" : "fails"}] ([join $F {; }])"
    }
}
set P [dict merge $base [dict create ll {1000.0 1e-4 5e-5 2e-13} sf_ll {1000.0 2e-4 4e-5 2e-13}]]
set F [::tst::tm::judge $P sf_ll]
verdict [only $F sf_ll] "judge: an R/C section that moves neither device fails ([join $F {; }])"
foreach k {1 2} dev {nfet pfet} {
    set P [dict merge $base [dict create sf_ll [list 850.0 {*}[lrange [dict get $base sf] 1 2] 1.8e-13]]]
    dict set P sf_ll [lreplace [dict get $P sf_ll] $k $k [string map {0e- 1e-} [lindex [dict get $base sf] $k]]]
    set F [::tst::tm::judge $P sf_ll]
    verdict [only $F sf_ll] "judge: the $dev current off in its last digit fails ([join $F {; }])"
}
set P [dict merge $base [dict create sf_ll [list 850.0 {*}[lrange [dict get $base sf] 1 2] 1.8e-13]]]
verdict [expr {![llength [::tst::tm::judge $P sf_ll]]}] "judge: the planted pair as composed passes"
# a missing kit: one line, no folder written
set nk [file join $run nokit]; file delete -force $nk
set rc [catch {exec env PDK=nokit tclsh [file join $root tests test_models.tcl] -dir $nk 2>@1} out]
verdict [expr {$rc && ![file exists $nk] && [string match "*kit not found*" $out]}] "a missing kit (PDK=nokit) fails before anything is written ([lindex [split $out \n] 0])"
puts [format "test_models selftest: %s, %.1f s" [expr {$fails ? "FAIL" : "PASS"}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit [expr {$fails > 0}]
