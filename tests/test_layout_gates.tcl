#!/usr/bin/env tclsh
# Layout gates just past their limits (issue 15, item 1): each gate on a planted case that must
# FAIL for its reason (checked in the gate's output) and on an unplanted control that must PASS,
# through the gate itself (its proc or its step), never a second checker.
#   tclsh tests/test_layout_gates.tcl ?-only "views em drc fill"?      (make layout-gates-test)
#   views  the 50 KB view limit (view_oversize of compiler/tiler/build.tcl, and tests/test_views.tcl
#          on a folder): a 51,200-byte file fails, a 51,199-byte file passes.
#   em     the rail report's EM judge (rrow / em_gate of build.tcl): a segment whose margin is the
#          target x (1 - 1e-3) fails, named; one at target x (1 + 1e-3) passes.
#   drc    `build.tcl 4 1 -steps drc -work DIR` (Magic drc(full) + the kit's KLayout deck, as
#          `make drc` runs them) on a copy of the tiled tst_tx_s4_l1 (build/tile/, read only) under
#          build/test_drc/: two metal1 squares one manufacturing grid step closer than the kit's
#          m1.2 spacing must fail in both decks by rule name (Magic met1.2, KLayout m1.2) and only
#          there; the same squares at m1.2 exactly pass, and so does the unplanted copy (same copy
#          + GDS write). Needs `make tile` (4 1).
#   fill   bench/signoff_fill.tcl -gds on a small planted layout (build/test_fill/): stripes on
#          li1 and metal1..5, each layer's density one grid step over the kit's minimum window
#          density (read by signoff_fill's kit_limits) in the control, metal1 one step under it in
#          the planted case; the stripes leave no room for a fill square, so fill adds nothing.
# Library mode (`set ::layout_gates_lib 1; source tests/test_layout_gates.tcl`): kit_space only.
# Exit 1 when any case does not come out as it must.
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set tech $env(PDK_ROOT)/sky130A/libs.tech

# a spacing rule of the kit's KLayout deck (um), e.g. kit_space m1.2 -> 0.14
proc kit_space {rule} {
    set f $::tech/klayout/drc/sky130A_mr.drc
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp "\\.space\\((\[0-9.\]+)\[^\\n\]*\\.output\\(\"[string map {. \\.} $rule]\"" $t -> v]} { error "no space rule $rule in $f" }
    return $v
}
if {[info exists ::layout_gates_lib]} return

set only {views em drc fill}
foreach {k v} $argv { switch -- $k { -only { set only $v } default { puts "usage: test_layout_gates.tcl ?-only {views em drc fill}?"; exit 2 } } }
set ::tst_build_lib 1
source [file join $root compiler tiler build.tcl]   ;# cd root; view_oversize, rrow, em_gate, margin, magic
source [file join $root layout contract.tcl]
set ::structure_lib 1
source [file join $root compiler tiler structure.tcl]
set ::signoff_fill_lib 1
source [file join $root bench signoff_fill.tcl]      ;# kit_limits
set mfg [dict get $::tst::contract grid mfg]
set fails 0
proc verdict {case ok what} {
    global fails
    puts [format "%-4s %s: %s" [expr {$ok ? "ok" : "FAIL"}] $case $what]
    if {!$ok} { incr fails }
}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    list [expr {$rc ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1) : 0}] $out
}
# commands run side by side, two at a time (two cores); {rc out} each
proc runpar {cmds} {
    set res {}
    for {set k 0} {$k < [llength $cmds]} {incr k 2} {
        set fhs [lmap c [lrange $cmds $k $k+1] { open "|$c 2>@1" r }]
        foreach fh $fhs {
            set out [read $fh]
            set rc [expr {[catch {close $fh} e opts] ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1) : 0}]
            lappend res [list $rc $out]
        }
    }
    return $res
}
proc indent {t} { join [lmap l [split [string trim $t] \n] { string cat "      " $l }] \n }
set t00 [clock milliseconds]

# --- 50 KB view limit ------------------------------------------------------------------------
if {"views" in $only} {
    set d [file join $root build test_views]
    file delete -force $d
    foreach {case size want} [list over $viewmax 1 under [expr {$viewmax-1}] 0] {
        file mkdir $d/$case
        set fh [open $d/$case/view.txt w]; fconfigure $fh -translation binary; puts -nonewline $fh [string repeat x $size]; close $fh
        set big [view_oversize $d/$case/view.txt]
        lassign [run tclsh [file join $root tests test_views.tcl] $d/$case] rc out
        set reason [expr {[regexp -line {^FAIL >= 50 KB: .*$} $out m] ? $m : ""}]
        set ok [expr {$big == $want && $rc == $want && ($want ? $reason ne "" : $reason eq "")}]
        verdict "views $case: [file size $d/$case/view.txt] bytes" $ok "view_oversize $big, test_views exit $rc (want $want)[expr {$reason ne "" ? "; $reason" : ""}]"
    }
}

# --- EM margin ---------------------------------------------------------------------------------
if {"em" in $only} {
    foreach {case f want} {under 1-1e-3 1 over 1+1e-3 0} {
        set ::em_below {}
        set out ""
        set i 3.5                                 ;# mA, planted segment current
        set lim [expr {$margin*[expr $f]*$i}]      ;# its limit: margin = target x f
        set m [rrow out "planted segment $case" metal2 $i 1.20 $lim]
        set gate [em_gate tst_planted]
        set flag [regexp {<- BELOW} $out]
        set named [expr {[lsearch -glob [em_failures] "planted segment $case *"] >= 0}]
        set ok [expr {$want ? (!$gate && $flag && $named) : ($gate && !$flag && !$named)}]
        verdict "em $case: margin [format %.5f $m] (target $margin)" $ok "gate [expr {$gate ? "PASS" : "FAIL"}] (want [expr {$want ? "FAIL" : "PASS"}]); row: [string trim $out][expr {[llength [em_failures]] ? "; gate: [join [em_failures] {; }]" : ""}]"
    }
}

# --- DRC count in the tiled cell, both decks ----------------------------------------------------
if {"drc" in $only} {
    set cell tst_tx_s4_l1; set lane tst_lane_s4
    set src [file join $root build tile $cell]
    if {![file exists $src/$cell.mag] || ![file exists $src/$lane.mag]} { puts "test_layout_gates: no $src/$cell.mag (make tile)"; exit 1 }
    set sp [kit_space m1.2]
    set top [::tst::struct::parse $src/$cell.mag]
    # internal unit (um): the contract's slice pitch over tst_slice's box in the lane cell
    foreach u [dict get [::tst::struct::parse $src/$lane.mag] uses] {
        if {[dict get $u cell] eq "tst_slice"} { set unit [expr {[dict get $::tst::contract slice pitch]/double([lindex [dict get $u box] 2]-[lindex [dict get $u box] 0])}] }
    }
    # the plant: two 0.5 um metal1 squares a gap apart (one grid step under m1.2; at m1.2 exactly in
    # the copy that must pass at the limit), at a spot of the top cell 1 um clear of every instance
    # box and every shape the top cell draws itself
    set a 0.5; set clr 1.0
    set obst {}
    foreach u [dict get $top uses] { lappend obst [::tst::struct::xf [dict get $u tr] [dict get $u box]] }
    dict for {ly rs} [dict get $top paint] { if {$ly ni {checkpaint labels}} { lappend obst {*}$rs } }
    set bx1 1e18; set by1 1e18; set bx2 -1e18; set by2 -1e18
    foreach r $obst { lassign $r p q s t; set bx1 [expr {min($bx1,$p)}]; set by1 [expr {min($by1,$q)}]; set bx2 [expr {max($bx2,$s)}]; set by2 [expr {max($by2,$t)}] }
    set spot ""
    for {set y [expr {ceil($by1*$unit)+$clr}]} {$spot eq "" && $y + $a + $clr < $by2*$unit} {set y [expr {$y+1.0}]} {
        for {set x [expr {ceil($bx1*$unit)+$clr}]} {$x + 2*$a + $sp + $clr < $bx2*$unit} {set x [expr {$x+1.0}]} {
            set f [list [expr {($x-$clr)/$unit}] [expr {($y-$clr)/$unit}] [expr {($x+2*$a+$sp+$clr)/$unit}] [expr {($y+$a+$clr)/$unit}]]
            set free 1
            foreach r $obst { if {[lindex $r 0] < [lindex $f 2] && [lindex $r 2] > [lindex $f 0] && [lindex $r 1] < [lindex $f 3] && [lindex $r 3] > [lindex $f 1]} { set free 0; break } }
            if {$free} { set spot [list $x $y]; break }
        }
    }
    if {$spot eq ""} { puts "test_layout_gates: no free spot for the DRC plant in $cell"; exit 1 }
    lassign $spot x y
    proc pair {x y a gap} {
        set x2 [expr {$x+$a+$gap}]
        format "box %.3fum %.3fum %.3fum %.3fum\npaint metal1\nbox %.3fum %.3fum %.3fum %.3fum\npaint metal1" \
            $x $y [expr {$x+$a}] [expr {$y+$a}] $x2 $y [expr {$x2+$a}] [expr {$y+$a}]
    }
    set what [format "two %.2f um metal1 squares at (%.2f, %.2f) um" $a $x $y]
    set cases [list planted [pair $x $y $a [expr {$sp-$mfg}]] limit [pair $x $y $a $sp] control ""]
    set cmds {}
    foreach {case p} $cases {
        set d [file join $root build test_drc $case]
        file delete -force $d; file mkdir $d/gds
        foreach c [list $cell $lane] { file copy $src/$c.mag $d/ }
        spit $d/plant.tcl "addpath $root/mag\ncd [list $d]\nload $cell -silent\n$p\nsave $cell\ngds write [list $d/gds/$cell.gds]\nquit -noprompt\n"
        magic $d/plant.tcl $d/plant.log
        if {![file exists $d/gds/$cell.gds]} { puts "test_layout_gates: no GDS written (see $d/plant.log)"; exit 1 }
        lappend cmds [list tclsh [file join $root compiler tiler build.tcl] 4 1 -steps drc -work $d]
    }
    set t0 [clock milliseconds]
    set res [runpar $cmds]
    puts [format "drc: 3 copies checked in %.1f s (two at a time)" [expr {([clock milliseconds]-$t0)/1e3}]]
    foreach {case -} $cases r $res {
        lassign $r rc out
        set nm -1; regexp -line "^magic drc $cell: (\\d+)" $out -> nm
        set nk -1; set cats {}; regexp -line "^klayout drc $cell: (\\d+)\\s+\\(\[^)\]*\\) ?(.*)$" $out -> nk cats
        set rules [lmap {- r} [regexp -all -inline -line {^\s+\d+ (.*?) :: } $out] {set r}]
        if {$case eq "planted"} {
            set magic_ok [expr {$nm > 0 && [llength $rules] && [llength [lsearch -all -inline -not -glob $rules "*(met1.2)*"]] == 0}]
            set kl_ok [expr {$nk > 0 && [dict keys $cats] eq "m1.2"}]
            set ok [expr {$rc == 1 && $magic_ok && $kl_ok}]
            verdict [format "drc planted: %s, %.3f um apart (m1.2 %.3f - grid %.3f)" $what [expr {$sp-$mfg}] $sp $mfg] $ok "exit $rc (want 1), Magic $nm [join $rules {; }], KLayout $nk $cats"
        } else {
            set ok [expr {$rc == 0 && $nm == 0 && $nk == 0}]
            verdict [expr {$case eq "limit" ? [format "drc at the limit: %s, %.3f um apart (m1.2)" $what $sp] : "drc control (unplanted copy, same GDS write)"}] $ok "exit $rc (want 0), Magic $nm, KLayout $nk"
        }
        if {!$ok} { puts [indent $out] }
    }
}

# --- fill density just under the kit's minimum window density --------------------------------
if {"fill" in $only} {
    set lim [kit_limits $pdk]
    set d [file join $root build test_fill]
    file delete -force $d; file mkdir $d
    set W 20.0; set H 10.0                       ;# um, cell = the stripes' extent
    set layers {LI locali MET1 metal1 MET2 metal2 MET3 metal3 MET4 metal4 MET5 metal5}
    set nw [expr {round($W/$mfg)}]
    # stripes of total width s (grid steps) across W, full height, gaps < 2.8 um (no fill square fits:
    # the smallest square + 2 clearances of bench/signoff_fill.rb is li1's 3.0 um)
    proc stripes {s} {
        global nw mfg H
        set free [expr {$nw - $s}]
        set k [expr {int(ceil($free*$mfg/2.8))}]; set n [expr {$k+1}]
        set o {}; set x 0
        for {set i 0} {$i < $n} {incr i} {
            set w [expr {$s/$n + ($i < $s%$n)}]
            lappend o [format "box %.3fum 0um %.3fum %.3fum" [expr {$x*$mfg}] [expr {($x+$w)*$mfg}] $H]
            set x [expr {$x+$w}]
            if {$i < $k} { set x [expr {$x + $free/$k + ($i < $free%$k)}] }
        }
        return $o
    }
    set cmds {}; set plans {}
    foreach {case under} {planted MET1 control ""} {
        set dut tst_fill_$case
        set sc "cd [list $d]\nload $dut -silent\n"
        set plan {}
        foreach {k ly} $layers {
            set at [expr {[dict get $lim $k min]*$nw}]   ;# the minimum, in grid steps of the width
            set s [expr {$k eq $under ? int(ceil($at-1e-9))-1 : int(floor($at+1e-9))+1}]
            lappend plan [format "%s %.4f%%" [string tolower $k] [expr {100.0*$s/$nw}]]
            foreach b [stripes $s] { append sc "$b\npaint $ly\n" }
        }
        append sc "gds write [list $d/$dut.gds]\nquit -noprompt\n"
        spit $d/$dut.tcl $sc
        magic $d/$dut.tcl $d/$dut.log
        if {![file exists $d/$dut.gds]} { puts "test_layout_gates: no GDS written (see $d/$dut.log)"; exit 1 }
        lappend cmds [list tclsh [file join $root bench signoff_fill.tcl] -gds $d/$dut.gds -out $d $dut]
        lappend plans $plan
    }
    set t0 [clock milliseconds]
    set res [runpar $cmds]
    set dt [format %.1f [expr {([clock milliseconds]-$t0)/1e3}]]
    foreach case {planted control} want {1 0} plan $plans r $res {
        set dut tst_fill_$case
        lassign $r rc out
        set failed [regexp -all -inline -line {^.*-> FAIL$} $out]
        set m1 [regexp -inline -line {^\S+\s+met1\s+density.*$} $out]
        # signoff_fill's own density files: drawn = filled on every layer
        set nofill 0
        if {![catch {list [readdens $d/$dut/density_nofill.txt] [readdens $d/$dut/density.txt]} dd]} {
            lassign $dd d0 d1
            set nofill [expr {[dict size $d1] == 6}]
            dict for {k v} $d1 { if {[lindex $v 1] != [lindex [dict get $d0 $k] 0]} { set nofill 0 } }
        }
        if {$want} {
            set ok [expr {$rc == 1 && $nofill && [llength $failed] == 1 && [string match "* met1 *" [lindex $failed 0]]}]
        } else {
            set ok [expr {$rc == 0 && $nofill && ![llength $failed]}]
        }
        verdict "fill $case ([join $plan {, }])" $ok "signoff_fill exit $rc (want $want), fill added nothing: $nofill; [expr {$want ? [join $failed {; }] : [string trim [lindex $m1 0]]}] ($dt s)"
        if {!$ok} { puts [indent $out] }
    }
}

puts [format "test_layout_gates (%s): %s (%.1f s)" $only [expr {$fails ? "FAIL ($fails)" : "PASS"}] [expr {([clock milliseconds]-$t00)/1e3}]]
exit [expr {$fails ? 1 : 0}]
