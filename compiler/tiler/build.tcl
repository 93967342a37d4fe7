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

# --- rail report ------------------------------------------------------------------------------
# Current densities of everything that carries the DC supply or lane current, against the kit's
# limits (lef_limits), with the design margin. Every via count is MEASURED: the built top cell
# is written as CIF by Magic with the kit's cifoutput style (the rules that write the GDS), and
# the cuts in each junction's region are counted (cifcuts). A junction or width that is short
# is flagged in its row ("<- BELOW").
#   rails/straps: each row's VDD and VSS rails (leaf metal1 + metal2 || tiler metal4 || tiler
#     metal5 stripe) fed from both ends (strap columns, stripe pins); loads I_slice at each slice
#     centre (DC: VDD -> source -> TXP/TXN -> termination -> CT -> tail -> VSS, so both rails
#     carry it), the shared row's ::tst::size::ibias. With equal end potentials the left end supplies
#     sum I_j (1 - x_j/len). Straps (metal3) carry the rows above them; rail-strap (via2) and
#     metal4-strap (via3) junctions; a stripe at its pin alone; per-slice drops onto the metal4
#     rails (via2/via3 from the leaf rails, via4 from the stripes).
#   lane buses: static D (a legal idle state, the design case): the whole lane current
#     N x I_slice flows in TXP (or TXN) and in CT. Each bus is a metal2 bus || metal5 line joined
#     by a stack in every slice; the pair is solved as a resistor network (sheet and cut
#     resistances from the LEF, cut counts from the CIF) with the termination as the sink:
#     slice taps (via1 contacts found on the bus) inject I_slice; the termination takes the
#     metal2 bus through its bus junction and the line through its via4 field.
#   termination: unit current N x I_slice / term_par through every unit of the conducting side;
#     head via1 and mcon cuts, the risers joining the outer straps.
#   output pins: with a far-end receiver (bench rrx) a share Rs/(2 Rs + rrx) of the lane current
#     leaves through the TXP/TXN pins (metal5 line || metal2 bus to the cell edge).
proc cifcuts {} {
    global work cell root tech
    file mkdir $work/cif
    spit $work/cif/cif.tcl "addpath $root/mag\ncd $work\nload $cell -silent\ncif write $work/cif/$cell\nquit -noprompt\n"
    catch {exec magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc $work/cif/cif.tcl </dev/null >$work/cif/cif.log 2>@1}
    if {![file exists $work/cif/$cell.cif]} { error "rails: Magic wrote no CIF (see $work/cif/cif.log)" }
    set out [dict create]; set name ""; set sc 1.0; set keep 0
    set fh [open $work/cif/$cell.cif]
    while {[gets $fh line] >= 0} {
        if {[regexp {^DS (\d+) (\d+) (\d+);} $line -> num a b]} { set sc [expr {double($a)/$b/100.0}]; continue }
        if {[regexp {^9 (\S+);} $line -> name]} { set nm($num) $name; continue }
        if {[regexp {^\s*C (\d+)} $line -> k]} { lappend kid($name) $k; continue }
        if {[regexp {^L (\S+);} $line -> ly]} { set keep [expr {$ly in {MCON VIA1 VIA2 VIA3 VIA4 MET2}}]; continue }
        if {$keep && [regexp {^\s*B (\d+) (\d+) (-?\d+) (-?\d+)} $line -> bl bw cx cy]} {
            if {$ly eq "MET2"} {
                lappend A($name,MET2) [list [expr {($cx-$bl/2.0)*$sc}] [expr {($cy-$bw/2.0)*$sc}] [expr {($cx+$bl/2.0)*$sc}] [expr {($cy+$bw/2.0)*$sc}]]
            } else {
                lappend A($name,$ly) [list [expr {$cx*$sc}] [expr {$cy*$sc}]]
            }
        }
    }
    close $fh
    foreach k [array names A] { set i [string last , $k]; dict set out [string range $k 0 $i-1] [string range $k $i+1 end] $A($k) }
    # subcells of each cell: key _kids
    foreach c [array names kid] { dict set out $c _kids [lsort -unique [lmap k $kid($c) {set nm($k)}]] }
    return $out
}
# cut centres of cell c, layer ly, inside x1..x2 / y1..y2
proc cutsin {cuts c ly x1 y1 x2 y2} {
    set n 0
    if {![dict exists $cuts $c $ly]} { return 0 }
    foreach p [dict get $cuts $c $ly] { lassign $p x y; if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { incr n } }
    return $n
}
proc cutpts {cuts c ly x1 y1 x2 y2} {
    set o {}
    if {![dict exists $cuts $c $ly]} { return {} }
    foreach p [dict get $cuts $c $ly] { lassign $p x y; if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { lappend o $p } }
    return $o
}
# cut centres grouped into contacts: two cuts at most d apart in x and y are one contact
proc cutgroups {pts d} {
    set gs {}
    foreach p $pts {
        set hit {}; set rest {}
        foreach g $gs {
            set t 0
            foreach q $g { if {abs([lindex $q 0]-[lindex $p 0]) <= $d && abs([lindex $q 1]-[lindex $p 1]) <= $d} { set t 1; break } }
            if {$t} { lappend hit $g } else { lappend rest $g }
        }
        set new [list $p]; foreach g $hit { set new [concat $new $g] }
        set gs [concat $rest [list $new]]
    }
    return $gs
}
proc gmean {g i} { set s 0.0; foreach p $g { set s [expr {$s + [lindex $p $i]}] }; expr {$s / [llength $g]} }
# nodal solution: nodes 0..nn-1, ground -1; res {a b R}; inj {node I}. Returns node voltages.
proc nodal {nn res inj} {
    for {set i 0} {$i < $nn} {incr i} { set b($i) 0.0; for {set j 0} {$j < $nn} {incr j} { set G($i,$j) 0.0 } }
    foreach r $res {
        lassign $r a c R; set g [expr {1.0/$R}]
        if {$a >= 0} { set G($a,$a) [expr {$G($a,$a)+$g}] }
        if {$c >= 0} { set G($c,$c) [expr {$G($c,$c)+$g}] }
        if {$a >= 0 && $c >= 0} { set G($a,$c) [expr {$G($a,$c)-$g}]; set G($c,$a) [expr {$G($c,$a)-$g}] }
    }
    foreach j $inj { lassign $j a i; set b($a) [expr {$b($a)+$i}] }
    for {set k 0} {$k < $nn} {incr k} {
        set p $k
        for {set i [expr {$k+1}]} {$i < $nn} {incr i} { if {abs($G($i,$k)) > abs($G($p,$k))} { set p $i } }
        if {abs($G($p,$k)) < 1e-15} { error "rails: singular network (node $k floats)" }
        if {$p != $k} {
            for {set j 0} {$j < $nn} {incr j} { set tmp $G($k,$j); set G($k,$j) $G($p,$j); set G($p,$j) $tmp }
            set tmp $b($k); set b($k) $b($p); set b($p) $tmp
        }
        for {set i [expr {$k+1}]} {$i < $nn} {incr i} {
            set f [expr {$G($i,$k)/$G($k,$k)}]
            if {$f == 0} continue
            for {set j $k} {$j < $nn} {incr j} { set G($i,$j) [expr {$G($i,$j) - $f*$G($k,$j)}] }
            set b($i) [expr {$b($i) - $f*$b($k)}]
        }
    }
    for {set i [expr {$nn-1}]} {$i >= 0} {incr i -1} {
        set s $b($i)
        for {set j [expr {$i+1}]} {$j < $nn} {incr j} { set s [expr {$s - $G($i,$j)*$v($j)}] }
        set v($i) [expr {$s/$G($i,$i)}]
    }
    set o {}; for {set i 0} {$i < $nn} {incr i} { lappend o $v($i) }
    return $o
}
# EM judge, one home (every report row; tests/test_layout_gates.tcl): margin = limit / |I|, a
# row passes when its margin is at least the design margin
proc em_ok {m} { expr {$m >= $::margin} }
# one report row; returns the margin. A row below the target is flagged and kept in ::em_below
# (reset by rails), the gate: em_failures
proc rrow {outv name layer i what lim} {
    upvar $outv out
    global margin
    set m [expr {abs($i) > 1e-9 ? $lim/abs($i) : 1e9}]
    append out [format "  %-46s %-9s %8.2f %11s %9.2f %7s%s\n" $name $layer [expr {abs($i)}] $what $lim \
        [expr {$m > 999 ? "-" : [format %.2f $m]}] [expr {[em_ok $m] ? "" : "  <- BELOW"}]]
    if {![em_ok $m]} { lappend ::em_below [format "%s (%s, %.3f mA, limit %.3f mA): margin %.4f below target %.2f" $name $layer [expr {abs($i)}] $lim $m $margin] }
    return $m
}
# the EM gate on the last rail report: one `FAIL rails` line per segment below its target;
# 1 = pass. A failure fails the rails/tile step (exit 1; the views are still written).
set em_below {}
proc em_failures {} { return $::em_below }
proc em_gate {cell} {
    foreach f [em_failures] { puts "FAIL rails $cell: $f" }
    expr {![llength [em_failures]]}
}
# parallel layers {width J rsq}: capacity of the stack when the current divides by sheet
# conductance (the layers are joined by via arrays along their length)
proc shared {layers} {
    set gt 0.0; foreach l $layers { lassign $l w j r; set gt [expr {$gt + $w/$r}] }
    set cap 1e9; foreach l $layers { lassign $l w j r; set cap [expr {min($cap, $w*$j*$gt/($w/$r))}] }
    return $cap
}

proc rails {geom lim} {
    global n l margin cell root
    set cuts [cifcuts]
    set C $::tst::contract
    set is [expr {[::tst::size::get i_slice]*1e3}]
    # shared row: the two replica branches, the bias OTA (tail + reference) and the VDD/2 divider
    set ib [expr {[::tst::size::ibias]*1e3}]
    foreach k {met1 met2 met3 met4 met5 mcon via via2 via3 via4} { set J($k) [dict get $lim $k] }
    foreach k {met1 met2 met3 met4 met5} { set RS($k) [dict get $lim rsq.$k] }
    foreach k {via via2 via3 via4} { set RC($k) [dict get $lim rcut.$k] }
    set rw [dict get $C rail w]
    set totW [dict get $geom totW]; set xl [dict get $geom xl]; set lane [dict get $geom lane]
    array set lx [dict get $geom lx]; array set W [dict get $geom W]; set SP [dict get $geom SP]
    array set sx [dict get $geom sx]; array set m4 [dict get $geom m4]
    set ybase [dict get $geom ybase]; set lp [dict get $geom lp]
    set lines [dict get $geom lines]
    set worst 1e9; set ::em_below {}
    set out "rail report $cell (DC; limits from [file tail [dict get $lim file]]: [dict get $lim note]; design margin $margin)\n"
    append out "  temperature: the kit LEF gives Iavg_max at Tj = 90 C; no extra derating applied here -- at Tj = 125 C\n"
    append out "  the EM limit is lower (Black's law), so margins below 2 are not enough for a 125 C mission profile.\n"
    append out "  cuts: counted in Magic's CIF of the built cell (kit cifoutput style, as in the GDS); min over all instances.\n"
    append out [format "  %-46s %-9s %8s %11s %9s %7s\n" segment layer I_mA width/cuts limit_mA margin]

    # ---- row rails, straps, junctions --------------------------------------------------------
    set loads {}
    if {$SP > 0} { for {set k 0} {$k < $n} {incr k} { lappend loads [list [expr {$xl + $lx(s$k) + $SP/2.0}] $is] } }
    set il 0.0; set tot 0.0
    foreach ld $loads { lassign $ld x i; set il [expr {$il + $i*(1.0 - $x/$totW)}]; set tot [expr {$tot + $i}] }
    set ilane $tot
    set cur $il; set segs [list [list "strapL..slice0" $cur]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set cur [expr {$cur - [lindex $loads $k 1]}]
        lappend segs [list [expr {$k == [llength $loads]-1 ? "slice$k..strapR" : "slice$k..slice[expr {$k+1}]"}] $cur]
    }
    array set sm5 [dict get $geom m5]
    foreach net {VDD VSS} {
        lassign $m4($net) b t; set w4($net) [expr {$t-$b}]
        lassign $sm5($net) b t; set ws5($net) [expr {$t-$b}]
        set cap($net) [shared [list [list $rw $J(met1) $RS(met1)] [list $rw $J(met2) $RS(met2)] [list $w4($net) $J(met4) $RS(met4)] [list $ws5($net) $J(met5) $RS(met5)]]]
    }
    append out "  row rails: metal1 + metal2 2x$rw um (leaf cells) || metal4 VDD [format %.2f $w4(VDD)] um, VSS [format %.2f $w4(VSS)] um || metal5 stripe VDD [format %.2f $ws5(VDD)] um, VSS [format %.2f $ws5(VSS)] um (tiler), current divided by sheet conductance\n"
    append out "  supply pins: the left metal3 straps and both ends of every metal5 stripe; each strap or pin row below assumes it alone feeds its side\n"
    set mx 0.0; set where ""
    foreach s $segs { lassign $s nm c; if {abs($c) > $mx} { set mx [expr {abs($c)}]; set where $nm } }
    foreach net {VDD VSS} {
        set worst [expr {min($worst, [rrow out "$net rail, worst segment ($where)" m1+m2+m4+m5 $mx "[format %.2f $w4($net)]+[format %.2f $ws5($net)]+2x$rw" $cap($net)])}]
    }
    # a stripe's pin end alone takes its side's share of the row (the chip feeding metal5 only)
    foreach net {VDD VSS} {
        set worst [expr {min($worst, [rrow out "$net metal5 stripe at its pin, alone" metal5 $mx [format %.2f $ws5($net)] [expr {$ws5($net)*$J(met5)}]])}]
    }
    # straps: each side carries half of everything above the shared row's top, plus bias
    set ws [dict get $geom wstrap]
    for {set k 0} {$k <= $l} {incr k} {
        set c [expr {$k == 0 ? ($l*$ilane/2.0 + $ib/2.0) : ($l-$k+1)*$ilane/2.0}]
        set worst [expr {min($worst, [rrow out "VDD/VSS strap [expr {$k == 0 ? "at the shared row" : "at lane [expr {$k-1}]"}]" metal3 $c [format %.2f $ws] [expr {$ws*$J(met3)}]])}]
    }
    # junctions (cuts counted per junction, minimum over sides, nets and rows)
    set cend [expr {max($il, $tot-$il)}]
    set rows [list 0]; for {set k 0} {$k < $l} {incr k} { lappend rows [expr {$ybase + $k*$lp}] }
    set n2 1e9; set n3 1e9
    foreach side {L R} {
        foreach net {VSS VDD} {
            lassign $sx($side,$net) a b
            foreach y0 $rows {
                set y [expr {$y0 + [dict get $C rail $net]}]
                set n2 [expr {min($n2, [cutsin $cuts $cell VIA2 $a $y $b [expr {$y+$rw}]])}]
            }
            foreach y0 [lrange $rows 1 end] {
                lassign $m4($net) bb tt
                set n3 [expr {min($n3, [cutsin $cuts $cell VIA3 $a [expr {$y0+$bb}] $b [expr {$y0+$tt}]])}]
            }
        }
    }
    set worst [expr {min($worst, [rrow out "rail-strap junction" via2 $cend "$n2 cuts" [expr {$n2*$J(via2)}]])}]
    set worst [expr {min($worst, [rrow out "metal4 rail-strap junction" via3 $cend "$n3 cuts" [expr {$n3*$J(via3)}]])}]
    # per-slice drops onto the metal4 rails (VSS: via3 onto the MIM bottom plates; VDD: via2 + via3 pads)
    if {$SP > 0} {
        set dv 1e9; set d2 1e9; set d3 1e9
        foreach y0 [lrange $rows 1 end] {
            for {set k 0} {$k < $n} {incr k} {
                set x0 [expr {$xl + $lx(s$k)}]; set x1 [expr {$x0 + $SP}]
                set dv [expr {min($dv, [cutsin $cuts $cell VIA3 $x0 [expr {$y0+0.3}] $x1 [expr {$y0+0.9}]])}]
                set yv [expr {$y0 + [dict get $C rail VDD]}]
                set d2 [expr {min($d2, [cutsin $cuts $cell VIA2 $x0 $yv $x1 [expr {$yv+$rw}]])}]
                set d3 [expr {min($d3, [cutsin $cuts $cell VIA3 $x0 $yv $x1 [expr {$yv+$rw}]])}]
            }
        }
        set worst [expr {min($worst, [rrow out "VSS drop per slice (metal4 -> MIM bottom plates)" via3 $is "$dv cuts" [expr {$dv*$J(via3)}]])}]
        set worst [expr {min($worst, [rrow out "VDD drop per slice (metal4 -> metal2 rail)" via2 $is "$d2 cuts" [expr {$d2*$J(via2)}]])}]
        set worst [expr {min($worst, [rrow out "VDD drop per slice (metal4 -> metal2 rail)" via3 $is "$d3 cuts" [expr {$d3*$J(via3)}]])}]
        # via4 patches joining each stripe to its metal4 rail over a slice (the stripe alone feeding it)
        foreach net {VSS VDD} {
            set d4 1e9
            lassign $m4($net) mb mt
            foreach y0 [lrange $rows 1 end] {
                for {set k 0} {$k < $n} {incr k} {
                    set x0 [expr {$xl + $lx(s$k)}]
                    set d4 [expr {min($d4, [cutsin $cuts $cell VIA4 $x0 [expr {$y0+$mb}] [expr {$x0+$SP}] [expr {$y0+$mt}]])}]
                }
            }
            set worst [expr {min($worst, [rrow out "$net drop per slice (metal5 stripe -> metal4 rail)" via4 $is "$d4 cuts" [expr {$d4*$J(via4)}]])}]
        }
    }

    # ---- lane buses: metal2 bus || metal5 line, solved ----------------------------------------
    if {$SP > 0} {
        append out "  lane buses, static D (N x I_slice = [format %.2f $ilane] mA in CT and in TXP or TXN): metal2 bus || metal5 line, network solution\n"
        set tw $W(tst_term); set xt $lx(term)
        foreach net {CT TXP TXN} {
            set yb [dict get $C bus $net y]; set bw [dict get $C bus $net w]
            set by1 [expr {$yb-$bw/2.0}]; set by2 [expr {$yb+$bw/2.0}]
            set xs [dict get $C line $net x]; set y5 [dict get $C line $net y]; set hw [expr {[dict get $C line riser]/2.0}]
            set w5 [dict get $lines $net w]
            # slice stack (cuts in tst_slice)
            set s2 [cutsin $cuts tst_slice VIA2 [expr {$xs-$hw-0.1}] $by1 [expr {$xs+$hw+0.1}] $by2]
            set s3 [cutsin $cuts tst_slice VIA3 [expr {$xs-$hw-0.1}] $by1 [expr {$xs+$hw+0.1}] $by2]
            set s4 [cutsin $cuts tst_slice VIA4 [expr {$xs-1.0}] [expr {$y5-2.0}] [expr {$xs+1.0}] [expr {$y5+2.0}]]
            if {!$s2 || !$s3 || !$s4} { error "rails: tst_slice has no $net stack at x=$xs (via2/3/4 cuts $s2/$s3/$s4)" }
            set rstack [expr {$RC(via2)/$s2 + $RC(via3)/$s3 + $RC(via4)/$s4 + $RS(met4)*abs($y5-$yb)/(2*$hw)}]
            # slice taps: via1 contacts on the bus
            set taps {}
            foreach g [cutgroups [cutpts $cuts tst_slice VIA1 0 $by1 $SP $by2] 0.5] { lappend taps [list [gmean $g 0] [llength $g] $g] }
            if {![llength $taps]} { error "rails: tst_slice has no via1 contact on the $net bus" }
            # termination: bus junction (metal2 merged into a plate, else via2 [+ via3]) and via4 field
            set merge ""
            if {[dict exists $cuts tst_term MET2]} {
                foreach r [dict get $cuts tst_term MET2] { lassign $r a b c d; if {$b <= $by2 + 0.01 && $d > $by2 + 0.5 && $b >= $by1 - 0.01} { set merge $a } }
            }
            set tj2 [cutpts $cuts tst_term VIA2 0 $by1 $tw $by2]; set tj3 [cutsin $cuts tst_term VIA3 0 $by1 $tw $by2]
            if {$merge ne ""} {
                set xj [expr {$xt + $merge}]; set rj 1e-4; set jdesc "metal2 bus merges into the strap"
            } else {
                if {![llength $tj2]} { error "rails: tst_term has no junction on the $net bus" }
                set xj [expr {$xt + [gmean $tj2 0]}]
                set rj [expr {$RC(via2)/[llength $tj2] + ($tj3 ? $RC(via3)/$tj3 : 0)}]
                set jdesc "[llength $tj2] via2[expr {$tj3 ? " + $tj3 via3" : ""}]"
            }
            set wm [dict get $C line $net w]
            set f4 [cutpts $cuts tst_term VIA4 0 [expr {$y5-$wm/2.0}] $tw [expr {$y5+$wm/2.0}]]
            if {![llength $f4]} { error "rails: tst_term has no via4 field under the $net line" }
            set xf $tw; foreach p $f4 { set xf [expr {min($xf, [lindex $p 0])}] }
            set xf [expr {$xt + $xf}]; set nf [llength $f4]
            # network: metal2 nodes (taps, stacks, junction) and metal5 nodes (stacks, field), by x
            set m2x {}; set inj {}
            for {set k 0} {$k < $n} {incr k} {
                foreach tp $taps { lappend m2x [list [expr {$lx(s$k) + [lindex $tp 0]}] tap [expr {$is/[llength $taps]}] $k] }
                lappend m2x [list [expr {$lx(s$k) + $xs}] stack 0 $k]
            }
            lappend m2x [list $xj junction 0 -]
            set m2x [lsort -real -index 0 $m2x]
            set nn 0; set res {}; set segs2 {}; set segs5 {}; set stk {}
            foreach e $m2x { lappend inj [list $nn [lindex $e 2]]; incr nn }
            for {set a 0} {$a < [llength $m2x]-1} {incr a} {
                set dx [expr {[lindex $m2x $a+1 0] - [lindex $m2x $a 0]}]
                lappend res [list $a [expr {$a+1}] [expr {max(1e-6, $RS(met2)*$dx/$bw)}]]; lappend segs2 [list [llength $res] $a]
            }
            set jn [lsearch -index 1 $m2x junction]
            lappend res [list $jn -1 $rj]; set jres [llength $res]
            # metal5 nodes at the stacks, then the field
            set m5 {}
            for {set a 0} {$a < [llength $m2x]} {incr a} { if {[lindex $m2x $a 1] eq "stack"} { lappend m5 [list [lindex $m2x $a 0] $nn $a]; incr nn } }
            lappend m5 [list $xf $nn -]; set fnode $nn; incr nn
            foreach e $m5 { lassign $e x5 node a; if {$a ne "-"} { lappend res [list $a $node $rstack]; lappend stk [llength $res] } }
            for {set a 0} {$a < [llength $m5]-1} {incr a} {
                set dx [expr {[lindex $m5 $a+1 0] - [lindex $m5 $a 0]}]
                lappend res [list [lindex $m5 $a 1] [lindex $m5 $a+1 1] [expr {max(1e-6, $RS(met5)*$dx/$w5)}]]; lappend segs5 [llength $res]
            }
            lappend res [list $fnode -1 [expr {$RC(via4)/$nf}]]; set fres [llength $res]
            set v [nodal $nn $res $inj]
            set icur {}
            foreach r $res { lassign $r a c R; set va [expr {$a >= 0 ? [lindex $v $a] : 0.0}]; set vc [expr {$c >= 0 ? [lindex $v $c] : 0.0}]; lappend icur [expr {($va-$vc)/$R}] }
            set mx2 0.0; set at2 ""
            foreach s $segs2 {
                lassign $s ri a
                set c [expr {abs([lindex $icur $ri-1])}]
                if {$c > $mx2} { set mx2 $c; set at2 [format "x %.1f-%.1f" [lindex $m2x $a 0] [lindex $m2x $a+1 0]] }
            }
            set mx5 0.0; foreach s $segs5 { set mx5 [expr {max($mx5, abs([lindex $icur $s-1]))}] }
            set mxs 0.0; foreach s $stk { set mxs [expr {max($mxs, abs([lindex $icur $s-1]))}] }
            set ij [lindex $icur $jres-1]; set iff [lindex $icur $fres-1]
            set what [expr {$net eq "CT" ? "always" : "static D"}]
            set worst [expr {min($worst, [rrow out "$net bus, worst segment ($what, $at2)" metal2 $mx2 $bw [expr {$bw*$J(met2)}]])}]
            set worst [expr {min($worst, [rrow out "$net line, worst segment (N=$n needs [format %.2f [dict get $lines $net need]])" metal5 $mx5 [format %.2f $w5] [expr {$w5*$J(met5)}]])}]
            foreach {ly nc jj} [list via2 $s2 $J(via2) via3 $s3 $J(via3) via4 $s4 $J(via4)] {
                set worst [expr {min($worst, [rrow out "$net bus-line stack per slice, worst" $ly $mxs "$nc cuts" [expr {$nc*$jj}]])}]
            }
            set worst [expr {min($worst, [rrow out "$net bus-line stack riser" metal4 $mxs [format %.2f [expr {2*$hw}]] [expr {2*$hw*$J(met4)}]])}]
            if {$merge ne ""} {
                append out [format "  %-46s %-9s %8.2f %11s\n" "$net bus -> termination ($jdesc)" metal2 [expr {abs($ij)}] -]
            } else {
                set worst [expr {min($worst, [rrow out "$net bus -> termination junction" via2 $ij "[llength $tj2] cuts" [expr {[llength $tj2]*$J(via2)}]])}]
                if {$tj3} { set worst [expr {min($worst, [rrow out "$net bus -> termination junction" via3 $ij "$tj3 cuts" [expr {$tj3*$J(via3)}]])}] }
            }
            set worst [expr {min($worst, [rrow out "$net line -> termination via4 field" via4 $iff "$nf cuts" [expr {$nf*$J(via4)}]])}]
            # slice-to-bus contacts (each tap takes its share of I_slice); TXP/TXN: the column's drain-band contact too
            set mn 1e9; foreach tp $taps { set mn [expr {min($mn, [lindex $tp 1])}] }
            set itap [expr {$is/[llength $taps]}]
            set worst [expr {min($worst, [rrow out "$net slice-to-bus contact ([llength $taps] per slice)" via1 $itap "$mn cuts" [expr {$mn*$J(via)}]])}]
            if {$net ne "CT"} {
                set nb 1e9
                foreach tp $taps {
                    set g [lindex $tp 2]; set xa 1e9; set xb -1e9
                    foreach p $g { set xa [expr {min($xa,[lindex $p 0])}]; set xb [expr {max($xb,[lindex $p 0])}] }
                    set up [lsort -real -index 1 [cutpts $cuts tst_slice VIA1 [expr {$xa-0.01}] [expr {$by2+0.3}] [expr {$xb+0.01}] [expr {$by2+40}]]]
                    if {![llength $up]} { error "rails: no drain-band contact above the $net column at x=$xa" }
                    set first [lindex [cutgroups $up 0.5] 0]
                    foreach g [cutgroups $up 0.5] { if {[gmean $g 1] < [gmean $first 1]} { set first $g } }
                    set nb [expr {min($nb, [llength $first])}]
                }
                set worst [expr {min($worst, [rrow out "$net drain band -> column contact" via1 $itap "$nb cuts" [expr {$nb*$J(via)}]])}]
            }
            set IB($net) [list $w5 $bw]
        }

        # ---- termination internals ------------------------------------------------------------
        set np [::tst::size::get res.term_par]
        set iu [expr {$ilane/$np}]
        # heads: via1 arrays between the rails (not the rails' own via1 strips)
        set heads [cutgroups [cutpts $cuts tst_term VIA1 0 [expr {[dict get $C rail VSS] + $rw + 0.1}] $tw [dict get $C rail VDD]] 0.4]
        set hmin 1e9; foreach g $heads { set hmin [expr {min($hmin,[llength $g])}] }
        set mc 1e9; set nh 0
        foreach c [dict get $cuts tst_term _kids] {
            set d [dict get $cuts $c]
            if {[string match sky130_fd_pr__res_high_po* $c] && [dict exists $d MCON]} {
                foreach g [cutgroups [dict get $d MCON] 0.4] { set mc [expr {min($mc,[llength $g])}]; incr nh }
            }
        }
        append out "  termination: [expr {2*$np}] units, static D: N x I_slice / $np = [format %.3f $iu] mA in each unit of the conducting side\n"
        set worst [expr {min($worst, [rrow out "unit head -> strap ([llength $heads] heads)" via1 $iu "$hmin cuts" [expr {$hmin*$J(via)}]])}]
        if {$mc < 1e9} { set worst [expr {min($worst, [rrow out "unit head li -> metal1 (kit head)" mcon $iu "$mc cuts" [expr {$mc*$J(mcon)}]])}] }
        set sw [dict get $C term strip]; set trows [dict get $C term rows]
        set iouter [expr {$ilane/2.0}]
        set wn [dict get $sw [lindex $trows 0]]
        set worst [expr {min($worst, [rrow out "[lindex $trows 0] riser, outer strap -> L0 (half the units)" m2+m3+m4 $iouter $wn \
            [shared [list [list $wn $J(met2) $RS(met2)] [list $wn $J(met3) $RS(met3)] [list $wn $J(met4) $RS(met4)]]]])}]
        set wc [dict get $sw CT]
        set worst [expr {min($worst, [rrow out "CT riser, upper CT strap -> L1 (half the units)" m2+m3 $iouter $wc \
            [shared [list [list $wc $J(met2) $RS(met2)] [list $wc $J(met3) $RS(met3)]]]])}]

        # ---- output pins with a far-end receiver -------------------------------------------------
        set rrx ""
        regexp {variable rrx ([0-9.]+)} [slurp $root/bench/lib/benches.tcl] -> rrx
        if {$rrx ne ""} {
            set rs [expr {[::tst::size::get res.r_unit]/$np}]
            set f [expr {$rs/(2*$rs + $rrx)}]
            lassign $IB(TXP) w5 bw
            set capp [shared [list [list $w5 $J(met5) $RS(met5)] [list $bw $J(met2) $RS(met2)]]]
            set worst [expr {min($worst, [rrow out "TXP/TXN to the pins, far-end $rrx ohm ([format %.0f [expr {100*$f}]] %)" m5+m2 [expr {$f*$ilane}] "[format %.2f $w5]+$bw" $capp])}]
        }
    }
    append out [format "  lane current %.2f mA (N=%d x %.3f mA), bias %.2f mA; worst margin %.2f (target %.2f)%s\n" \
        $ilane $n $is $ib $worst $margin [expr {[em_ok $worst] ? "" : "  BELOW TARGET"}]]
    return $out
}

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
