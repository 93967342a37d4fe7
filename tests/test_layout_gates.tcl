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
#          + GDS write). Then the same step on those runs' outputs, replayed by stand-in magic and
#          klayout commands first on PATH: one deck failing while the other is clean (each way),
#          Magic printing no count, Magic's count 0 beside its rule lines, KLayout's report cut
#          inside <items>, no KLayout report: each must exit non-zero with one FAIL line naming
#          that deck; the clean replay passes. Needs `make tile` (4 1).
#   fill   bench/signoff_fill.tcl -gds on small planted layouts (build/test_fill/): stripes on li1
#          and metal1..5, each layer one grid step inside its kit window (read by signoff_fill's
#          kit_limits; li1, met1, met3 at the minimum side, met2, met4, met5 at the maximum side)
#          in the control; metal1 one step under its minimum (window check fails on met1 alone),
#          metal2 one step over its maximum (window check on met2 and the kit density deck's
#          m2.pd.1d alone), a 0.10 um poly square (the filled layout's DRC alone, poly.1a); the
#          stripes leave no room for a fill square, so fill adds nothing. Missing or garbled
#          input: no GDS, and signoff_fill's judge on copies of the control's results with a
#          layer's line removed, a density file garbled or missing, the density deck's report cut
#          or missing, the DRC report garbage: that check alone must fail.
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
        lassign [run tclsh [file join $root tests test_views.tcl] $d/$case -sizes-only] rc out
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
        spit $d/plant.tcl "[expr {$case eq "planted" ? "# deliberate test bug (tests/test_layout_gates.tcl): a metal1 gap a grid step under m1.2, planted into a copy under build/, never into the product\n" : ""}]addpath $root/mag\ncd [list $d]\nload $cell -silent\n$p\nsave $cell\ngds write [list $d/gds/$cell.gds]\nquit -noprompt\n"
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
    # the same step on the tools' outputs of the runs above, replayed by stand-ins for magic and
    # klayout (build/test_drc/<case>/bin/, first on PATH): one deck fails while the other is
    # clean, Magic printed no count or a count of 0 beside its rule lines, the KLayout report is
    # cut inside <items> or not written. Each must fail naming that deck alone; the replay of the
    # two clean outputs must pass.
    set D [file join $root build test_drc]
    set mclean [slurp $D/control/drc.log]; set mbad [slurp $D/planted/drc.log]
    set kclean [slurp $D/control/$cell.lyrdb]; set kbad [slurp $D/planted/$cell.lyrdb]
    set replays [list \
        replay_clean   $mclean $kclean    0 {}       {} "both decks' clean outputs replayed" \
        klayout_only   $mclean $kbad      1 KLayout {KLayout sky130A_mr.drc: * item(s) (m1.2 *)} "Magic clean, KLayout's report with the m1.2 item" \
        magic_only     $mbad   $kclean    1 Magic   {Magic drc(full): * error tile(s), 1 rule(s)} "Magic's output with met1.2, KLayout clean" \
        magic_nocount  [regsub -line {^RESULT drc .*$} $mclean {}] $kclean 1 Magic {Magic drc(full): printed no count*} "Magic's clean output without its RESULT drc line" \
        magic_count0   [regsub -line {^RESULT drc .*$} $mbad {RESULT drc 0}] $kclean 1 Magic {Magic drc(full): count 0 but * box(es) under 1 rule(s)*} "Magic's met1.2 output with its count set to 0" \
        klayout_cut    $mclean [string range $kclean 0 [expr {[string first <items> $kclean]+7}]] 1 KLayout {KLayout sky130A_mr.drc: KLayout report $cell.lyrdb: cut short*} "KLayout's clean report cut inside <items>" \
        klayout_none   $mclean ""         1 KLayout {KLayout sky130A_mr.drc: KLayout report $cell.lyrdb: missing} "KLayout wrote no report" \
    ]
    set cmds {}
    foreach {case mo ko want deck pat why} $replays {
        set d $D/$case
        file delete -force $d; file mkdir $d/gds $d/bin
        file copy $D/control/$cell.mag $d/; file copy $D/control/gds/$cell.gds $d/gds/
        spit $d/magic.out $mo
        spit $d/bin/magic "#!/bin/sh\ncat '$d/magic.out'\n"
        if {$ko ne ""} {
            spit $d/klayout.out $ko
            spit $d/bin/klayout "#!/bin/sh\nfor a in \"\$@\"; do case \"\$a\" in report=*) cp '$d/klayout.out' \"\${a#report=}\";; esac; done\n"
        } else { spit $d/bin/klayout "#!/bin/sh\nexit 0\n" }
        file attributes $d/bin/magic -permissions 0755; file attributes $d/bin/klayout -permissions 0755
        lappend cmds [list env PATH=$d/bin:$::env(PATH) tclsh [file join $root compiler tiler build.tcl] 4 1 -steps drc -work $d]
    }
    set t0 [clock milliseconds]
    set res [runpar $cmds]
    puts [format "drc: %d replays in %.1f s" [llength $cmds] [expr {([clock milliseconds]-$t0)/1e3}]]
    foreach {case mo ko want deck pat why} $replays r $res {
        lassign $r rc out
        set fl [lmap {- f} [regexp -all -inline -line "^FAIL drc $cell: (.*)\$" $out] {set f}]
        set pat [subst -nocommands $pat]
        set ok [expr {$want ? ($rc != 0 && [llength $fl] == 1 && [string match $pat [lindex $fl 0]]) : ($rc == 0 && ![llength $fl])}]
        verdict "drc $case ($why)" $ok "exit $rc (want [expr {$want ? "non-zero, $deck named alone" : 0}])[expr {[llength $fl] ? "; [join $fl { | }]" : ""}]"
        if {!$ok} { puts [indent $out] }
    }
}

# --- fill: density one grid step past the kit's window, each side; the other sub-checks ------------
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
    # a layer's stripe width (grid steps of W) one step past or inside a side of its window:
    # min- under the minimum, min+ over it, max- under the maximum, max+ over it
    proc level {k lv} {
        global lim nw
        set at [expr {[dict get $lim $k [string range $lv 0 2]]*$nw}]
        expr {[string index $lv 3] eq "+" ? int(floor($at+1e-9))+1 : int(ceil($at-1e-9))-1}
    }
    # the control: every layer one step inside its window, li1, met1, met3 at the minimum side,
    # met2, met4, met5 at the maximum side; each planted case moves one layer one step out, or adds
    # a 0.10 um poly square (poly.1a, width 0.15 um) for the DRC of the filled layout. Per case the
    # lines that must fail (signoff_fill's "-> FAIL" lines; every other judged line must pass).
    set base {LI min+ MET1 min+ MET2 max- MET3 min+ MET4 max- MET5 max-}
    set fcases [list \
        under   [dict replace $base MET1 min-] "" {{* met1  density *}} \
        over    [dict replace $base MET2 max+] "" {{* met2  density *} {* kit density deck *: 1 items (m2.pd.1d 1) -> FAIL}} \
        control $base "" {} \
        drc     $base "box 1um 1um 1.1um 1.1um\npaint poly\n" {{* KLayout sky130A_mr.drc *: * items (poly.1a *) -> FAIL}} \
    ]
    set cmds {}; set plans {}
    foreach {case lv extra -} $fcases {
        set dut tst_fill_$case
        set sc "cd [list $d]\nload $dut -silent\n"
        set plan {}
        foreach {k ly} $layers {
            set s [level $k [dict get $lv $k]]
            lappend plan [format "%s %.4f%%" [string tolower $k] [expr {100.0*$s/$nw}]]
            foreach b [stripes $s] { append sc "$b\npaint $ly\n" }
        }
        if {$extra ne ""} { append sc $extra; lappend plan "poly 0.10 um square" }
        append sc "gds write [list $d/$dut.gds]\nquit -noprompt\n"
        spit $d/$dut.tcl $sc
        magic $d/$dut.tcl $d/$dut.log
        if {![file exists $d/$dut.gds]} { puts "test_layout_gates: no GDS written (see $d/$dut.log)"; exit 1 }
        lappend cmds [list tclsh [file join $root bench signoff_fill.tcl] -gds $d/$dut.gds -out $d $dut]
        lappend plans $plan
    }
    set t0 [clock milliseconds]
    set res [runpar $cmds]
    puts [format "fill: %d layouts checked in %.1f s (two at a time)" [llength $cmds] [expr {([clock milliseconds]-$t0)/1e3}]]
    # exactly the expected lines fail (each matching its pattern), all the other judged lines pass:
    # 8 judged lines (density deck, 6 layers, DRC), 3 when a density file cannot be read (one
    # window line instead of the 6 layers)
    proc fails_as {lines want} {
        set failed [lsearch -all -inline $lines "*-> FAIL"]
        set npass [llength [lsearch -all -inline $lines "*-> PASS"]]
        if {[llength $failed] != [llength $want]} { return 0 }
        foreach p $want { if {[llength [lsearch -all -inline $failed $p]] != 1} { return 0 } }
        return [expr {[llength $failed] + $npass == ([llength [lsearch -all -inline $want "* window density: *"]] ? 3 : 8)}]
    }
    foreach {case lv extra want} $fcases plan $plans r $res {
        set dut tst_fill_$case
        lassign $r rc out
        set lines [split $out \n]
        # signoff_fill's own density files: drawn = filled on every layer
        set nofill 0
        if {![catch {list [readdens $d/$dut/density_nofill.txt] [readdens $d/$dut/density.txt]} dd]} {
            lassign $dd d0 d1
            set nofill [expr {[dict size $d1] == 6}]
            dict for {k v} $d1 { if {[lindex $v 1] != [lindex [dict get $d0 $k] 0]} { set nofill 0 } }
        }
        set ok [expr {$rc == ([llength $want] ? 1 : 0) && $nofill && [fails_as $lines $want]}]
        set failed [lsearch -all -inline $lines "*-> FAIL"]
        verdict "fill $case ([join $plan {, }])" $ok "signoff_fill exit $rc (want [expr {[llength $want] ? 1 : 0}]), fill added nothing: $nofill; [expr {[llength $failed] ? [join $failed {; }] : "all 8 checks PASS"}]"
        if {!$ok} { puts [indent $out] }
    }
    # missing or garbled input: signoff_fill without its GDS (exit 1, named), and signoff_fill's
    # judge (the proc that reads the reports) on copies of the control's results with one file
    # removed, cut or garbled: that check alone fails. The unchanged copy must pass.
    lassign [run tclsh [file join $root bench signoff_fill.tcl] -gds $d/none.gds -out $d tst_fill_nogds] rc out
    set ok [expr {$rc == 1 && [regexp -line {^FAIL tst_fill_nogds: no \S+none.gds} $out]}]
    verdict "fill no GDS (-gds of a missing file)" $ok "signoff_fill exit $rc (want 1); [string trim [lindex [regexp -inline -line {^FAIL.*$} $out] 0]]"
    set C $d/tst_fill_control
    set kcut [slurp $C/density.lyrdb]
    set jcases [list \
        copy         {}                                                   {} "the control's results unchanged" \
        dens_noline  {density.txt {regsub -line {^met3 .*\n} $t {}}}      {{* met3  density not in density.txt *}} "density.txt without its met3 line" \
        dens_garbled {density_nofill.txt {regsub -line {^(met1 \S+)3} $t {\1O}}} {{* window density: density report density_nofill.txt: garbled line 3: met1 *}} "density_nofill.txt with a letter O in met1's value" \
        dens_none    {density.txt {}}                                     {{* window density: no density report density.txt -> FAIL}} "no density.txt" \
        deck_cut     {density.lyrdb {string range $t 0 [expr {[string first <items> $t]+7}]}} {{* kit density deck *: report not readable: KLayout report density.lyrdb: cut short*}} "the density deck's report cut inside <items>" \
        deck_none    {density.lyrdb {}}                                   {{* kit density deck *: report not readable: KLayout report density.lyrdb: missing -> FAIL}} "no density deck report" \
        drc_garbage  {drc_fill.lyrdb {string cat "garbage\n"}}            {{* KLayout sky130A_mr.drc *: report not readable: KLayout report drc_fill.lyrdb: not a report database*}} "the filled layout's DRC report replaced by garbage" \
    ]
    foreach {case edit want why} $jcases {
        set jd $d/judge_$case
        file delete -force $jd; file copy $C $jd
        if {[llength $edit]} {
            lassign $edit f body
            if {$body eq ""} { file delete $jd/$f } else { set t [slurp $jd/$f]; spit $jd/$f [eval $body] }
        }
        set lines [judge tst_fill_$case $jd $lim 1]
        set failed [lsearch -all -inline $lines "*-> FAIL"]
        set ok [fails_as $lines $want]
        verdict "fill judge $case ($why)" $ok "[llength $failed] check(s) FAIL (want [llength $want])[expr {[llength $failed] ? ": [join $failed {; }]" : ""}]"
        if {!$ok} { puts [indent [join $lines \n]] }
    }
}

puts [format "test_layout_gates (%s): %s (%.1f s)" $only [expr {$fails ? "FAIL ($fails)" : "PASS"}] [expr {([clock milliseconds]-$t00)/1e3}]]
exit [expr {$fails ? 1 : 0}]
