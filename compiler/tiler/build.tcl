#!/usr/bin/env tclsh
# Tiler driver: tclsh compiler/tiler/build.tcl N L ?-steps {tile drc lvs | rails}? ?-noslice 1? ?-work DIR?
#   rails  the tiler alone and the rail report, no views (rails and tile exit 1 on a segment below
#          its EM margin, each as `FAIL rails <cell>: ...`)
#   tile   tiler.tcl in Magic -> build/tile/<cell>/, then the views into build/views/<cell>/ (temp
#          dir renamed at the end): GDS, LVS netlist, flat R-C netlist, LEF, rails.txt
#   drc    Magic drc(full) + KLayout sky130A_mr.drc (feol, beol, offgrid) on the view GDS; a
#          `FAIL drc <cell>: <deck>: <why>` line per deck that fails or cannot be read, exit 1;
#          -work DIR: on a copy in DIR (see below)
#   lvs    netgen of the LVS view and the stripped R-C view vs build/net/<cell>_lvs.spice, and the
#          port order of every view (pinorder); a `FAIL lvs <cell>: ...` line each
# Bad input (N not 2..16, L not 1..4, non-integer, no $PDK_ROOT kit, missing tool): one
# `tst: error:` line, exit 2, nothing written under build/views/. Each step prints its time.
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source layout/lib/checks.tcl
source compiler/lib/ports.tcl
source bench/area.tcl
namespace import ::tst::chk::slurp ::tst::chk::spit

proc die {msg} { puts stderr "tst: error: $msg"; exit 2 }
# Library mode: `set ::tst_build_lib 1; source compiler/tiler/build.tcl` defines the procs (the
# judges view_oversize, rrow/em_ok/em_failures included) and runs nothing (tests/test_views.tcl,
# tests/test_layout_gates.tcl).
set lib [info exists ::tst_build_lib]
if {!$lib} {
    lassign $argv n l
    set steps {tile drc lvs}; set noslice 0; set altwork ""
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k { -steps { set steps $v } -noslice { set noslice $v } -work { set altwork $v } default { die "unknown option '$k'" } }
    }
    # the request and the kit (PDK_ROOT, PDK): the compiler's own check, whose limits are
    # ::tst::op::limits and whose kit check is ::tst::ng::kit; its one error line is passed on
    if {[catch {exec [info nameofexecutable] [file join $root compiler tst.tcl] check-args $n $l 2>@1} e]} {
        regsub {\n?child process exited abnormally$} $e {} e
        puts stderr [string trim $e]; exit 2
    }
    set tech $env(PDK_ROOT)/sky130A/libs.tech
    if {![file readable $tech/magic/sky130A.magicrc]} { die "sky130A kit not found under PDK_ROOT=$env(PDK_ROOT)" }
    foreach t {magic netgen klayout} { if {[auto_execok $t] eq ""} { die "missing tool: $t" } }

    set cell tst_tx_s${n}_l$l
    set lane tst_lane_s$n
    set work [file join $root build tile $cell]
    set views [file join $root build views $cell]
    # -work DIR (drc step only): check a copy of the tiled cell, DIR/<cell>.mag (its lane cell beside
    # it, leaf cells from mag/) and DIR/gds/<cell>.gds, reports and logs into DIR
    # (tests/test_layout_gates.tcl plants a violation into one)
    if {$altwork ne ""} {
        if {$steps ne "drc"} { die "-work is for -steps drc only" }
        set work [file normalize $altwork]; set views $work
    }
}
proc now {} { clock milliseconds }
proc secs {t0} { format %.1f [expr {([now]-$t0)/1e3}] }
proc magic {script log} {
    global tech
    set rc [catch {exec magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc $script </dev/null 2>@1} txt]
    spit $log $txt
    return $txt
}

# --- DC current-density limits from the kit's tech LEF (mA/um, mA per via) -------------------
proc lef_limits {} {
    set f [lindex [lsort [glob -nocomplain $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]] 0]
    if {$f eq ""} { die "tech LEF not found under $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef" }
    set t [slurp $f]; set lim [dict create file $f]
    set layer ""
    foreach line [split $t \n] {
        if {[regexp {^\s*LAYER (\S+)} $line -> layer]} continue
        if {$layer ne "" && [regexp {RESISTANCE RPERSQ ([0-9.]+)} $line -> v]} { dict set lim rsq.$layer $v }
        if {$layer ne "" && [regexp {^\s*RESISTANCE ([0-9.]+)\s*;} $line -> v]} { dict set lim rcut.$layer $v }
        if {$layer ne "" && [regexp {DCCURRENTDENSITY AVERAGE ([0-9.]+)\s*;\s*#\s*(.*)$} $line -> v note]} {
            dict set lim $layer $v; dict set lim note [string trim $note]
        }
    }
    foreach k {met1 met2 met3 met4 met5 mcon via via2 via3 via4} { if {![dict exists $lim $k]} { die "tech LEF $f: no DCCURRENTDENSITY for $k" } }
    foreach k {rsq.met1 rsq.met2 rsq.met3 rsq.met4 rsq.met5 rcut.via rcut.via2 rcut.via3 rcut.via4} { if {![dict exists $lim $k]} { die "tech LEF $f: no RESISTANCE for [string range $k [string first . $k]+1 end]" } }
    return $lim
}
set margin 1.25   ;# design margin: limit / current >= margin on tiler-sized straps

# --- tile -----------------------------------------------------------------------------------
# rails only: the tiler (no views) in a scratch dir, then the rail report (for N/L tables)
proc railsonly {} {
    global work
    set keep $work; set work [file join [file dirname $keep] .rails.[file tail $keep]]
    set lim [compile]
    source $work/geom.tcl
    puts [rails $geom $lim]
    file delete -force $work; set work $keep
}
proc compile {} {
    global root work views cell lane n l noslice tech margin
    set lim [lef_limits]
    file delete -force $work; file mkdir $work
    spit $work/run.tcl [string map [list @N@ $n @L@ $l @W@ $work @NS@ $noslice @J3@ [dict get $lim met3] @JV2@ [dict get $lim via2] @J5@ [dict get $lim met5] @J2@ [dict get $lim met2] @R2@ [dict get $lim rsq.met2] @R5@ [dict get $lim rsq.met5] @M@ $margin @R@ $root] {
array set ::tile {n @N@ l @L@ work @W@ noslice @NS@ j_met3 @J3@ j_via2 @JV2@ j_met5 @J5@ j_met2 @J2@ rsq_met2 @R2@ rsq_met5 @R5@ margin @M@}
if {[catch {source @R@/compiler/tiler/tiler.tcl} e]} { puts "TILERERROR $e\n$::errorInfo" }
quit -noprompt
}]
    set t0 [now]
    set txt [magic $work/run.tcl $work/tile.log]
    if {[regexp {TILERERROR ([^\n]*)} $txt -> e]} { error "tiler: $e (see $work/tile.log)" }
    if {![file exists $work/$cell.mag]} { error "tiler: no $cell.mag (see $work/tile.log)" }
    puts "compile $cell: [secs $t0] s  ([regexp -inline {TILER size [^\n]*} $txt])"
    return $lim
}
proc tile {} {
    global root work views cell lane n l noslice tech margin
    set lim [compile]
    # views into a temp dir
    set tmp [file join [file dirname $views] .tmp.$cell.[pid]]
    file delete -force $tmp; file mkdir $tmp
    if {[catch {
    file mkdir $tmp/gds
    spit $work/views.tcl [string map [list @C@ $cell @W@ $work @T@ $tmp @R@ $root] {
addpath @R@/mag
cd @W@
load @C@ -silent
select top cell
extract path @W@/ext
extract all
ext2spice lvs
ext2spice -p @W@/ext -o @W@/@C@.lvs_raw.spice
gds write @T@/gds/@C@.gds
lef write @T@/@C@.lef -hide
quit -noprompt
}]
    # R-C in its own Magic process (run after an LVS extraction in the same process,
    # ext2spice skipped cells it had written before).
    # Flat (own labels kept: a subcell label is an alias rnode that shorts the network), then
    # extresist. A hierarchical extraction put negative corrections elsewhere than
    # what they correct: non-passive (docs/rcx_passive.md). Capacitors come
    # from the same .ext (::tst::ext::caps, write_netlists); ext2spice lvs writes none.
    spit $work/rcx.tcl [string map [list @C@ $cell @W@ $work @T@ $tmp @R@ $root] {
addpath @R@/mag
cd @W@
load @C@ -silent
flatten -nolabels -dotoplabels @C@_rcflat
load @C@_rcflat
select top cell
extract path @W@/ext2
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice subcircuit top on
ext2spice rthresh 1
ext2spice extresist on
ext2spice -p @W@/ext2 -o @W@/@C@.rcx_raw.spice
quit -noprompt
}]
    set t0 [now]
    set mrc [list magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc]
    catch {exec sh -c "[join $mrc] $work/views.tcl </dev/null >$work/views.log 2>&1 & [join $mrc] $work/rcx.tcl </dev/null >$work/rcx.log 2>&1 & wait"}
    foreach f [list $work/$cell.lvs_raw.spice $tmp/gds/$cell.gds $tmp/$cell.lef $work/$cell.rcx_raw.spice] {
        if {![file exists $f]} { error "views: no $f (see $work/views.log, rcx.log)" }
    }
    puts "extract/gds/lef $cell: [secs $t0] s"
    set t0 [now]
    write_netlists $tmp
    source $work/geom.tcl
    spit $tmp/rails.txt [rails $geom $lim]
    puts [slurp $tmp/rails.txt]
    spit $tmp/$cell.v [verilog]
    spit $tmp/$cell.md [datasheet [slurp $tmp/rails.txt] $tmp/gds/$cell.gds]
    puts "netlists/verilog/datasheet $cell: [secs $t0] s"
    } e]} { file delete -force $tmp; error $e }
    file delete -force $views
    file rename $tmp $views
    if {![rcx_gate $views $cell]} { set ::viewfail 1 }
    set big {}
    foreach f [lsort [exec find $views -type f -not -path */gds/*]] {
        if {[view_oversize $f]} { lappend big [string range $f [string length $root]+1 end] }
    }
    set nf [llength [exec find $views -type f -not -path */gds/*]]
    puts "views $cell: $nf files in build/views/$cell/ (gds/ excluded), largest [largest $views] [expr {[llength $big] ? "; >= 50 KB: $big" : ""}]"
}
# The R-C view must be passive: no capacitor below zero and every value readable, in the top
# file and every file it includes (::tst::chk::rcx_caps); a `FAIL views <cell>:` line naming
# the file and the element for each, 1 = pass (tests/test_rcx_cap.tcl plants the cases)
proc rcx_gate {views cell} {
    set neg [::tst::chk::rcx_caps $views/$cell.rcx.spice]
    foreach m $neg { puts "FAIL views $cell: $m" }
    puts "rcx capacitors $cell: [expr {[llength $neg] ? "FAIL ([llength $neg])" : "PASS (none below zero)"}]"
    expr {![llength $neg]}
}
# the view size limit, one home (this summary and tests/test_views.tcl): a view file must be
# below 50 KB; 1 if file f is not
set viewmax [expr {50*1024}]
proc view_oversize {f} { expr {[file size $f] >= $::viewmax} }
proc largest {d} {
    set m 0; set mf ""
    foreach f [exec find $d -type f -not -path */gds/*] { if {[file size $f] > $m} { set m [file size $f]; set mf [file tail $f] } }
    format "%s %.1f KB" $mf [expr {$m/1024.0}]
}

# --- netlist views ------------------------------------------------------------------------------
#   <cell>.lvs.spice  hierarchical LVS netlist: top subckt, .include lvs/<subckt>.spice
#   <cell>.rcx.spice  flat R-C netlist: the top subckt holds every device, the R networks and
#                     the capacitors of the flattened cell (rcx.tcl above); a body above 45 KB
#                     continues in rcx/<cell>.p<k>.spice files included inside the .subckt.
#                     Reduced (compiler/tiler/spice.tcl): parallel fingers merged, R-only nodes
#                     eliminated exactly, nodes faster than 1 ps by TICER; devices and ports
#                     unchanged otherwise (LVS of the stripped view). No capacitor below zero
#                     (rcx_caps, the view step's gate).
proc write_netlists {tmp} {
    global work cell
    set raw [::tst::sp::parse [slurp $work/$cell.lvs_raw.spice]]
    spit $tmp/$cell.lvs.spice [::tst::sp::write $raw $cell $tmp lvs "LVS netlist, Magic ext2spice lvs; tiler"]
    # R-C view reduction (compiler/tiler/spice.tcl; docs/rcx_passive.md): fingers merged in runs
    # within RSPAN ohm of gate R, exact series/parallel and R-only node elimination, TICER below
    # TAU (max R degree MAXDEG), couplings below CMIN gathered onto their pair of nets' largest
    lassign {1e9 1e-12 8 1e-15} rspan tau maxdeg cmin
    set subs {}; set tot [dict create]
    set rep "R-C view reduction of $cell: finger runs within $rspan ohm of gate R, TICER tau <= $tau s, max degree $maxdeg, couplings below $cmin F gathered\n"
    # the flat cell's devices and R networks (ext2spice), its capacitors from its .ext
    set raw [::tst::sp::parse [slurp $work/$cell.rcx_raw.spice]]
    if {[llength $raw] != 1 || [lindex $raw 0 0] ne "${cell}_rcflat"} { error "R-C view: $work/$cell.rcx_raw.spice is not the one flat subckt ${cell}_rcflat" }
    set cx [::tst::ext::caps [slurp $work/ext2/${cell}_rcflat.ext] [slurp $work/ext2/${cell}_rcflat.res.ext]]
    set k 0; set body [lindex $raw 0 2]
    foreach c [dict get $cx lines] { lassign $c a b v; lappend body [format "C%d %s %s %.6g" [incr k] $a $b $v] }
    set raw [list [list $cell [lindex $raw 0 1] $body]]
    puts "rcx capacitors $cell: [llength [dict get $cx lines]] from the .ext ([dict get $cx nets] nets, [dict get $cx rnets] with an R network, substrate [dict get $cx sub])"
    # the cell instance of each device (the LVS extraction's hierarchy): fingers merge within one
    set own [::tst::ext::owners $work/ext $cell [slurp $work/ext2/${cell}_rcflat.res.ext] [lindex $raw 0]]
    foreach s $raw {
        lassign [::tst::sp::mergefingers $s $rspan $own] s mst
        set s [::tst::sp::reduce $s 0]
        lassign [::tst::sp::eliminate $s $tau $maxdeg] s est
        lassign [::tst::sp::gather $s $cmin [dict get $cx sub]] s gst
        lappend subs $s
        append rep "  [lindex $s 0]: $mst; $est; $gst\n"
        foreach {k v} [list fingers [dict get $mst fingers] instances [dict get $mst instances] nodes [dict get $est nodes] nodes_out [dict get $est nodes_out] r [dict get $est r] r_out [dict get $est r_out] \
                cc [dict get $gst couplings] cc_out [dict get $gst couplings_out]] { dict incr tot $k $v }
    }
    spit $work/rcx_reduction.txt $rep
    puts "rcx reduction $cell: [dict get $tot fingers] fingers -> [dict get $tot instances] instances, nodes [dict get $tot nodes] -> [dict get $tot nodes_out], R [dict get $tot r] -> [dict get $tot r_out], couplings [dict get $tot cc] -> [dict get $tot cc_out] (build/tile/$cell/rcx_reduction.txt)"
    set subs [::tst::sp::canonports $subs $cell]
    spit $tmp/$cell.rcx.spice [::tst::sp::write $subs $cell $tmp rcx "R-C netlist, Magic extresist, flat, reduced; tiler"]
}

# --- behavioural Verilog -----------------------------------------------------------------------
# Delay D -> TXP/TXN: measured `tpd` (s) from build/results/schematic/<cell>_short.tcl when the
# bench writes one, else the hand value: pre-driver (3 stages, ~30 ps each at 1.8 V) + the
# output's 50 % point, half the 20-80 % rise-time limit (300 ps) -> 250 ps.
proc delay_ps {} {
    global root cell
    set f $root/build/results/schematic/${cell}_short.tcl
    if {[file exists $f] && ![catch {source $f}] && [info exists results]} {
        foreach r $results { if {[dict exists $r tpd] && [dict get $r tpd] ne ""} { return [list [expr {round([dict get $r tpd]*1e12)}] "measured, $f"] } }
    }
    return {250 "hand value (no measured tpd in build/results yet)"}
}
proc verilog {} {
    global cell l n
    lassign [delay_ps] d src
    set ports [portlist]
    set t "// $cell: behavioural model (TransmitSliceTiler, generated by compiler/tiler/build.tcl)\n"
    append t "// $l lane(s) x $n slices. TXP<k> = D<k>, TXN<k> = !D<k> after DELAY_PS ($src);\n"
    append t "// all outputs X unless VDD = 1 and VSS = 0. CKCM (SC-CMFB clock) has no logic effect.\n"
    append t "`timescale 1ps/1ps\nmodule $cell #(parameter integer DELAY_PS = $d) (\n    [join $ports {, }]\n);\n"
    append t "    input VDD, VSS;\n    input CKCM;\n"
    for {set k 0} {$k < $l} {incr k} { append t "    input D$k;\n    output TXP$k, TXN$k;\n" }
    append t "    wire pwr = (VDD === 1'b1) && (VSS === 1'b0);\n"
    for {set k 0} {$k < $l} {incr k} {
        append t "    reg p$k, n$k;\n"
        append t "    always @(D$k or pwr) begin\n"
        append t "        if (!pwr) begin p$k = 1'bx; n$k = 1'bx; end\n"
        append t "        else begin p$k <= #(DELAY_PS) D$k; n$k <= #(DELAY_PS) ((D$k === 1'b0) ? 1'b1 : (D$k === 1'b1) ? 1'b0 : 1'bx); end\n"
        append t "    end\n    assign TXP$k = p$k;\n    assign TXN$k = n$k;\n"
    }
    append t "endmodule\n"
}

# --- datasheet skeleton ---------------------------------------------------------------------
proc datasheet {railtxt gds} {
    global cell n l root
    set t "# $cell\n\nTransmitSliceTiler instance: $l lane(s) x $n unit slices (SCS LVDS-style driver, sky130A, 1.8 V).\n"
    append t "Generated by compiler/tiler/build.tcl; numbers below come from spec/sizing.tcl and the layout.\n\n"
    append t "## Parameters\n\n| parameter | value |\n|---|---|\n| slices per lane N | $n |\n| lanes L | $l |\n"
    append t "| ports (order) | [join [portlist] { }] |\n| behavioural delay D->TX (Verilog DELAY_PS) | [lindex [delay_ps] 0] ps ([lindex [delay_ps] 1]) |\n\n"
    append t "## Operating point (spec/sizing.tcl)\n\n| figure | value |\n|---|---|\n"
    set is [::tst::size::get i_slice]
    append t "| slice current | [format %.3f [expr {$is*1e3}]] mA |\n"
    append t "| lane current N x I_slice | [format %.2f [expr {$n*$is*1e3}]] mA |\n"
    append t "| ideal swing into 2 x 50 ohm (N x I_slice x 50 ohm) | [format %.0f [expr {$n*$is*50*1e3}]] mV |\n"
    foreach k {est.von_tt est.voff_tt est.vx est.vtp_tt est.n_headroom_max res.r_unit irep irep2} {
        append t "| $k | [::tst::size::get $k] |\n"
    }
    if {$n > [::tst::size::get est.n_headroom_max]} { append t "\nNote: N = $n is above the headroom limit est.n_headroom_max; the swing saturates.\n" }
    # lane and macro area from one reading of the GDS view just written (bench/area.tcl)
    append t "\n## Area\n\n[join [::tst::area::lines [::tst::area::read $cell -gds $gds]] \n]\n\n"
    append t "## Rails\n\n```\n$railtxt```\n\n"
    append t "## Pictures\n\n(PNG written by the layout/bench flows under build/; paths only, not views)\n\n"
    append t "- layout: build/views/$cell/gds/$cell.png (when rendered)\n- eye: build/plots/${cell}_eye.png (bench, when run)\n\n"
    append t "## Measured specification\n\n<!-- MEASURED-SPEC-TABLE: filled by the bench/checker from build/results/schematic/${cell}_short.tcl and build/results/rcx/${cell}_short.tcl; nothing here is invented -->\n\n"
    append t "_Not measured yet: run the benches (`make sim`, source schematic or rcx), then the checker fills this table._\n"
}
# the instance's ports in their order (::tst::ports::top); empty for a name that is no instance
proc portlist {{c ""}} {
    global cell
    if {$c eq ""} { set c $cell }
    if {[regexp {_l(\d+)$} $c -> nl]} { ::tst::ports::top $nl }
}

# --- rail report: compiler/tiler/rails.tcl ----------------------------------------------------
source [file join $root compiler tiler rails.tcl]

# --- checks -----------------------------------------------------------------------------------
proc drc {} {
    global work views cell tech root
    if {![file exists $work/$cell.mag] || ![file exists $views/gds/$cell.gds]} { error "drc: build first (make tile)" }
    spit $work/drc.tcl [string map [list @C@ $cell @W@ $work @R@ $root] {
addpath @R@/mag
cd @W@
load @C@ -silent
select top cell
puts "RESULT cellbox [box values]"
drc style drc(full)
drc check
drc catchup
puts "RESULT drc [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RESULT why [llength $boxes] $rule :: [lrange $boxes 0 2]" }
quit -noprompt
}]
    set t0 [now]
    set txt [magic $work/drc.tcl $work/drc.log]
    set m [::tst::chk::magic_drc $txt]
    set nd [dict get $m count]
    puts "magic drc $cell: $nd  ([secs $t0] s)"
    foreach {- w} [regexp -all -inline -line {^RESULT why (.*)$} $txt] { puts "    $w" }
    # the verdict: one FAIL line per deck that fails or could not be read, naming the deck
    set bad {}
    if {$nd < 0} {
        lappend bad "Magic drc(full): [dict get $m problem] (see $work/drc.log)"
    } elseif {$nd > 0} {
        lappend bad "Magic drc(full): $nd error tile(s), [dict size [dict get $m why]] rule(s)"
    }
    set t0 [now]
    file delete $work/$cell.lyrdb
    catch {exec klayout -b -r $tech/klayout/drc/sky130A_mr.drc -rd input=$views/gds/$cell.gds -rd report=$work/$cell.lyrdb \
        -rd top_cell=$cell -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=8 >$work/klayout.log 2>@1}
    if {[catch {::tst::chk::lyrdb_cats $work/$cell.lyrdb} cats]} {
        puts "klayout drc $cell: no count  ([secs $t0] s) $cats (see $work/klayout.log)"
        lappend bad "KLayout sky130A_mr.drc: $cats"
    } else {
        set nk 0; dict for {k v} $cats { incr nk $v }
        puts "klayout drc $cell: $nk  ([secs $t0] s) $cats"
        if {$nk > 0} { lappend bad "KLayout sky130A_mr.drc: $nk item(s) ($cats)" }
    }
    foreach b $bad { puts "FAIL drc $cell: $b" }
    return [expr {![llength $bad]}]
}
proc netgen_lvs {lay ref tag} {
    global work cell
    ::tst::chk::netgen_lvs $lay $ref $cell $work/$tag.log $work/$tag.out
}
# The port order of every view against the one proc that owns it (::tst::ports::top): the
# ordered ports of the top .subckt line of the schematic's LVS netlist (ref), of the LVS view and
# of the R-C view, and of the Verilog module, and the LEF's pin set. netgen matches top-level pins
# by name ("Cell pin lists are equivalent" with TXP0 and TXN0 exchanged in the .subckt line),
# while every user of the views instantiates them by position. -> failure lines (none = PASS),
# each naming the view and the two positions that differ (::tst::ports::differ); a view that
# cannot be read fails for that reason.
proc pinorder {ref} {
    global views cell
    set want [portlist $cell]
    if {![llength $want]} { return [list "pin order: $cell is not an instance name"] }
    set bad {}
    foreach {what f rd} [list "schematic (LVS reference)" $ref subckt_ports "LVS view" $views/$cell.lvs.spice subckt_ports \
            "R-C view" $views/$cell.rcx.spice subckt_ports "Verilog view" $views/$cell.v verilog_ports] {
        if {[catch {::tst::chk::$rd $f $cell} got]} { lappend bad "$what: $got"; continue }
        set m [::tst::ports::differ $want $got "$what [file tail $f] port order"]
        if {$m ne ""} { lappend bad $m }
    }
    if {[catch {::tst::chk::lef_pins $views/$cell.lef $cell} got]} {
        lappend bad "LEF view: $got"
    } elseif {[lsort $got] ne [lsort $want]} {
        lappend bad [::tst::ports::differ [lsort $want] [lsort $got] "LEF view [file tail $views/$cell.lef] pin set"]
    }
    return $bad
}
# LVS of the hierarchical LVS view (includes resolved into build/tile/<cell>/) and of the R-C
# view with its parasitics stripped (plain R shorted, plain C dropped), both vs the schematic,
# and the port order of every view (pinorder). The step passes when all three do.
proc lvs {} {
    global work views cell tech root
    set ref $root/build/net/${cell}_lvs.spice
    if {![file exists $ref]} { error "lvs: no $ref (make netlist SLICES=.. LANES=..)" }
    if {![file exists $views/$cell.lvs.spice]} { error "lvs: build first (make tile)" }
    set t0 [now]
    set po [pinorder $ref]
    puts "pin order $cell: [expr {[llength $po] ? "FAIL ([llength $po] view(s))" : "PASS"}] (schematic, LVS, R-C netlists and Verilog module in the order [join [portlist $cell] { }]; LEF pin set)"
    foreach m $po { puts "FAIL lvs $cell: $m" }
    spit $work/$cell.lvs_view.spice [::tst::sp::readinc $views/$cell.lvs.spice]
    set r [netgen_lvs $work/$cell.lvs_view.spice $ref lvs]
    puts "lvs $cell: $r  ([secs $t0] s; build/tile/$cell/lvs.log)"
    set t0 [now]
    set o ""
    foreach s [::tst::sp::parse [::tst::sp::readinc $views/$cell.rcx.spice]] { append o [::tst::sp::fmt [::tst::sp::strip $s]] }
    spit $work/$cell.rcx_stripped.spice $o
    set r2 [netgen_lvs $work/$cell.rcx_stripped.spice $ref lvs_rcx]
    puts "lvs $cell R-C view (parasitics stripped): $r2  ([secs $t0] s; build/tile/$cell/lvs_rcx.log)"
    # the three verdicts of the last run (tests/test_lvs_gate.tcl reads them)
    set ::lvs_last [dict create lvs $r rcx $r2 pinorder $po]
    return [expr {$r eq "PASS" && $r2 eq "PASS" && ![llength $po]}]
}

if {$lib} return
source compiler/lib/sizing.tcl
source layout/contract.tcl
source compiler/tiler/spice.tcl
source compiler/tiler/extcap.tcl
namespace eval ::tst::lay {}
proc ::tst::lay::C {args} { dict get $::tst::contract {*}$args }
set ok 1
if {[catch {
    if {"rails" in $steps} { railsonly; if {![em_gate $cell]} { set ok 0 } }
    if {"tile" in $steps} { tile; if {![em_gate $cell] || [info exists ::viewfail]} { set ok 0 } }
    if {"drc" in $steps} { if {![drc]} { set ok 0 } }
    if {"lvs" in $steps} { if {![lvs]} { set ok 0 } }
} e]} { die $e }
exit [expr {$ok ? 0 : 1}]
