#!/usr/bin/env tclsh
# Tiler driver: tclsh compiler/tiler/build.tcl N L ?-steps {tile drc lvs | rails}? ?-noslice 1?
#   rails  the tiler alone (scratch dir) and the rail report, no views
#   tile  Magic batch on compiler/tiler/tiler.tcl -> lane + top cells (build/tile/<cell>/),
#         then the views into build/views/<cell>/ (written into a temp dir, renamed at the end):
#           <cell>.gds  <cell>.lvs.spice (ext2spice lvs)  <cell>.rc.spice (flatten + extresist)
#           <cell>.lef (lef write)  rails.txt (rail report)
#   drc   Magic drc(full) on the tiled top cell (count 0) + KLayout sky130A_mr.drc with feol,
#         beol, offgrid on the view GDS (0 items)
#   lvs   netgen (kit setup) of <cell>.lvs.spice vs build/net/<cell>_lvs.spice (make netlist)
# Bad input (N not 2..16, L not 1..4, non-integer, no $PDK_ROOT kit, missing tool): one
# `tst: error:` line, exit 2, nothing written under build/views/.
# Times: compile (tiler), views, and each check are printed.
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source layout/lib/checks.tcl
namespace import ::tst::chk::slurp ::tst::chk::spit

proc die {msg} { puts stderr "tst: error: $msg"; exit 2 }
lassign $argv n l
set steps {tile drc lvs}; set noslice 0
foreach {k v} [lrange $argv 2 end] {
    switch -- $k { -steps { set steps $v } -noslice { set noslice $v } default { die "unknown option '$k'" } }
}
if {![string is integer -strict $n]} { die "SLICES must be an integer 2..16, got '$n'" }
if {![string is integer -strict $l]} { die "LANES must be an integer 1..4, got '$l'" }
if {$n < 2 || $n > 16} { die "SLICES=$n out of range 2..16" }
if {$l < 1 || $l > 4} { die "LANES=$l out of range 1..4" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set: the sky130A kit is required" }
set tech $env(PDK_ROOT)/sky130A/libs.tech
if {![file readable $tech/magic/sky130A.magicrc]} { die "sky130A kit not found under PDK_ROOT=$env(PDK_ROOT)" }
foreach t {magic netgen klayout} { if {[auto_execok $t] eq ""} { die "missing tool: $t" } }

set cell tst_tx_s${n}_l$l
set lane tst_lane_s$n
set work [file join $root build tile $cell]
set views [file join $root build views $cell]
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
        if {$layer ne "" && [regexp {DCCURRENTDENSITY AVERAGE ([0-9.]+)\s*;\s*#\s*(.*)$} $line -> v note]} {
            dict set lim $layer $v; dict set lim note [string trim $note]
        }
    }
    foreach k {met1 met2 met3 met4 via via2 via3 rsq.met1 rsq.met2 rsq.met4} { if {![dict exists $lim $k]} { die "tech LEF $f: no DCCURRENTDENSITY for $k" } }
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
    spit $work/run.tcl [string map [list @N@ $n @L@ $l @W@ $work @NS@ $noslice @J3@ [dict get $lim met3] @JV2@ [dict get $lim via2] @M@ $margin @R@ $root] {
array set ::tile {n @N@ l @L@ work @W@ noslice @NS@ j_met3 @J3@ j_via2 @JV2@ margin @M@}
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
    # ext2spice skipped cells it had written before: tst_term went missing)
    spit $work/rcx.tcl [string map [list @C@ $cell @W@ $work @T@ $tmp @R@ $root] {
addpath @R@/mag
cd @W@
load @C@ -silent
select top cell
# R-C, hierarchical: resistance extraction of every cell (leaf cells, lane, top), each cell's
# subckt holds its own routing's R-C
extract path @W@/ext2
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy on
ext2spice cthresh 0.5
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
    spit $tmp/$cell.md [datasheet $geom [slurp $tmp/rails.txt]]
    puts "netlists/verilog/datasheet $cell: [secs $t0] s"
    } e]} { file delete -force $tmp; error $e }
    file delete -force $views
    file rename $tmp $views
    set big {}
    foreach f [lsort [exec find $views -type f -not -path */gds/*]] {
        if {[file size $f] >= 50*1024} { lappend big [string range $f [string length $root]+1 end] }
    }
    set nf [llength [exec find $views -type f -not -path */gds/*]]
    puts "views $cell: $nf files in build/views/$cell/ (gds/ excluded), largest [largest $views] [expr {[llength $big] ? "; >= 50 KB: $big" : ""}]"
}
proc largest {d} {
    set m 0; set mf ""
    foreach f [exec find $d -type f -not -path */gds/*] { if {[file size $f] > $m} { set m [file size $f]; set mf [file tail $f] } }
    format "%s %.1f KB" $mf [expr {$m/1024.0}]
}

# --- netlist views ------------------------------------------------------------------------------
#   <cell>.lvs.spice  hierarchical LVS netlist: top subckt, .include lvs/<subckt>.spice
#   <cell>.rcx.spice  hierarchical R-C netlist: top subckt (instances + the top cell's own
#                     routing R-C), .include rcx/<subckt>.spice (one per cell: leaf cells, lane,
#                     kit device wrappers); bodies above 45 KB continue in rcx/<subckt>.p<k>.spice
#                     included inside the .subckt. Exact R network reduction (self loops, series,
#                     parallel; see compiler/tiler/spice.tcl), threshold RMIN = 0 ohm.
proc write_netlists {tmp} {
    global work cell
    set raw [::tst::sp::parse [slurp $work/$cell.lvs_raw.spice]]
    spit $tmp/$cell.lvs.spice [::tst::sp::write $raw $cell $tmp lvs "LVS netlist, Magic ext2spice lvs; tiler"]
    set subs {}
    foreach s [::tst::sp::parse [slurp $work/$cell.rcx_raw.spice]] { lappend subs [::tst::sp::reduce $s 0] }
    spit $tmp/$cell.rcx.spice [::tst::sp::write $subs $cell $tmp rcx "R-C netlist, Magic extresist, hierarchical; tiler"]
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
    set ports {VDD VSS CKCM}
    for {set k 0} {$k < $l} {incr k} { lappend ports D$k }
    for {set k 0} {$k < $l} {incr k} { lappend ports TXP$k TXN$k }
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
proc datasheet {geom railtxt} {
    global cell n l root
    set w [dict get $geom totW]; set h [expr {[dict get $geom ytop]+1.2}]
    set lw [dict get $geom laneW]
    set t "# $cell\n\nTransmitSliceTiler instance: $l lane(s) x $n unit slices (SCS LVDS-style driver, sky130A, 1.8 V).\n"
    append t "Generated by compiler/tiler/build.tcl; numbers below come from spec/sizing.tcl and the layout.\n\n"
    append t "## Parameters\n\n| parameter | value |\n|---|---|\n| slices per lane N | $n |\n| lanes L | $l |\n"
    append t "| ports (order) | [join [portlist] { }] |\n| behavioural delay D->TX (Verilog DELAY_PS) | [lindex [delay_ps] 0] ps ([lindex [delay_ps] 1]) |\n\n"
    append t "## Operating point (spec/sizing.tcl)\n\n| figure | value |\n|---|---|\n"
    set is [::tst::size::get i_slice]
    append t "| slice current | [format %.3f [expr {$is*1e3}]] mA |\n"
    append t "| lane current N x I_slice | [format %.2f [expr {$n*$is*1e3}]] mA |\n"
    append t "| ideal swing into 2 x 50 ohm (N x I_slice x 50 ohm) | [format %.0f [expr {$n*$is*50*1e3}]] mV |\n"
    foreach k {est.von_tt est.voff_tt est.vx est.vtp_tt est.n_headroom_max res.r_unit irep} {
        append t "| $k | [::tst::size::get $k] |\n"
    }
    if {$n > [::tst::size::get est.n_headroom_max]} { append t "\nNote: N = $n is above the headroom limit est.n_headroom_max; the swing saturates.\n" }
    append t "\n## Area (layout bounding box)\n\n| | |\n|---|---|\n"
    append t "| cell | [format %.2f $w] um x [format %.2f $h] um = [format %.4f [expr {$w*$h*1e-6}]] mm2 |\n"
    append t "| lane row | [format %.2f $lw] um x [::tst::lay::C row h] um = [format %.4f [expr {$lw*[::tst::lay::C row h]*1e-6}]] mm2 |\n\n"
    append t "## Rails\n\n```\n$railtxt```\n\n"
    append t "## Pictures\n\n(PNG written by the layout/bench flows under build/; paths only, not views)\n\n"
    append t "- layout: build/views/$cell/gds/$cell.png (when rendered)\n- eye: build/plots/${cell}_eye.png (bench, when run)\n\n"
    append t "## Measured specification\n\n<!-- MEASURED-SPEC-TABLE: filled by the bench/checker from build/results/schematic/${cell}_short.tcl and build/results/rcx/${cell}_short.tcl; nothing here is invented -->\n\n"
    append t "_Not measured yet: run the benches (`make sim`, source schematic or rcx), then the checker fills this table._\n"
}
proc portlist {} {
    global l
    set p {VDD VSS CKCM}
    for {set k 0} {$k < $l} {incr k} { lappend p D$k }
    for {set k 0} {$k < $l} {incr k} { lappend p TXP$k TXN$k }
    return $p
}

# --- rail report ------------------------------------------------------------------------------
# Each row's VDD and VSS rails (metal1 + metal2, contract width each, via1 strip) are fed from
# both ends (strap columns). Loads: i_slice at each slice centre (DC: the slice current flows
# VDD -> source -> TXP/TXN -> termination -> CT -> tail -> VSS, so both rails carry it), the
# shared row's bias 3*irep. With equal end potentials the left end supplies
# sum I_j (1 - x_j/len); segment current = left supply - loads passed. Straps (metal3) carry
# the rows above/below them; each rail-strap junction has a via2 array.
proc rails {geom lim} {
    global n l margin cell
    set is [expr {[::tst::size::get i_slice]*1e3}]
    set ib [expr {3*[::tst::size::get irep]*1e3}]
    set j1 [dict get $lim met1]; set j2 [dict get $lim met2]; set j3 [dict get $lim met3]; set jv2 [dict get $lim via2]
    set rw [dict get $::tst::contract rail w]
    set rlim [expr {$rw*$j1 + $rw*$j2}]
    set totW [dict get $geom totW]; set xl [dict get $geom xl]
    array set lx [dict get $geom lx]; set SP [dict get $geom SP]
    set loads {}
    if {$SP > 0} { for {set k 0} {$k < $n} {incr k} { lappend loads [list [expr {$xl + $lx(s$k) + $SP/2.0}] $is] } }
    set out "rail report $cell (DC; limits from [file tail [dict get $lim file]]: [dict get $lim note])\n"
    append out "  temperature: the kit LEF gives Iavg_max at Tj = 90 C; no extra derating applied here -- at Tj = 125 C\n"
    append out "  the EM limit is lower (Black's law), so margins below 2 are not enough for a 125 C mission profile.\n"
    append out [format "  %-34s %-14s %9s %9s %10s %7s\n" segment layer I_mA width_um limit_mA margin]
    set worst 1e9
    set len $totW
    set il 0.0; foreach ld $loads { lassign $ld x i; set il [expr {$il + $i*(1.0 - $x/$len)}] }
    set tot 0.0; foreach ld $loads { set tot [expr {$tot + [lindex $ld 1]}] }
    # segments: strap->first slice, then between slices (left of slice k), last slice->strap
    set cur $il; set segs {}
    lappend segs [list "lane strapL..slice0" $cur]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set cur [expr {$cur - [lindex $loads $k 1]}]
        set nm [expr {$k == [llength $loads]-1 ? "lane slice$k..strapR" : "lane slice$k..slice[expr {$k+1}]"}]
        lappend segs [list $nm $cur]
    }
    # the row's rails: leaf metal1 + metal2 (contract width) in parallel with the tiler's metal4
    # rail (geom m4: y range per net); the current divides by sheet conductance (w / R_sq from
    # the LEF); margin = min over layers of (w_layer x J_layer) / I_layer
    array set m4 [dict get $geom m4]
    set j4 [dict get $lim met4]
    foreach net {VDD VSS} {
        lassign $m4($net) b t; set w4($net) [expr {$t-$b}]
        set g1 [expr {$rw/[dict get $lim rsq.met1]}]; set g2 [expr {$rw/[dict get $lim rsq.met2]}]
        set g4 [expr {$w4($net)/[dict get $lim rsq.met4]}]; set gt [expr {$g1+$g2+$g4}]
        set cap($net) [expr {min($rw*$j1*$gt/$g1, $rw*$j2*$gt/$g2, $w4($net)*$j4*$gt/$g4)}]
        set sh($net) [format "m1/m2/m4 %.0f/%.0f/%.0f%%" [expr {100*$g1/$gt}] [expr {100*$g2/$gt}] [expr {100*$g4/$gt}]]
    }
    append out "  row rails: metal1 + metal2 2x$rw um (leaf cells) || metal4 VDD [format %.2f $w4(VDD)] um, VSS [format %.2f $w4(VSS)] um (tiler); current split by conductance: VDD $sh(VDD), VSS $sh(VSS)\n"
    foreach s $segs {
        lassign $s nm c
        foreach net {VDD VSS} {
            set m [expr {abs($c) > 1e-9 ? $cap($net)/abs($c) : 1e9}]
            set worst [expr {min($worst,$m)}]
            append out [format "  %-34s %-14s %9.2f %9s %10.2f %7s\n" "$net $nm" m1+m2+m4 [expr {abs($c)}] "[format %.2f $w4($net)]+2x$rw" $cap($net) [expr {$m > 999 ? "-" : [format %.2f $m]}]]
        }
    }
    # drops: via3 per slice (VSS, onto the MIM bottom plates), via2/via3 pads (VDD): each slice takes I_slice
    append out [format "  %-34s %-14s %9.2f %9s %10s %7s\n" "per-slice drops (VSS via3, VDD via2+via3)" via2/via3 $is - ">= 30 cuts" [format %.0f [expr {30*[dict get $lim via3]/$is}]]]
    # straps: each side carries half of everything above the shared row's top, plus bias
    set ws [dict get $geom wstrap]
    set ilane [expr {$tot/2.0}]
    for {set k 0} {$k <= $l} {incr k} {
        set c [expr {$k == 0 ? ($l*$ilane + $ib/2.0) : ($l-$k+1)*$ilane}]
        set nm [expr {$k == 0 ? "strap shared row" : "strap at lane [expr {$k-1}]"}]
        set m [expr {$c > 0 ? $ws*$j3/$c : 1e9}]
        set worst [expr {min($worst,$m)}]
        append out [format "  %-34s %-14s %9.2f %9.2f %10.2f %7.2f\n" "VDD/VSS $nm" metal3 $c $ws [expr {$ws*$j3}] $m]
    }
    # lane buses (metal2, contract width): every slice's current runs along them to/from the
    # termination at the row's right end, so the bus next to the termination carries N x I_slice.
    # CT: the tail current back to the centre tap, always. TXP/TXN: the slice current leaves on
    # one of them; with the line idle at a static D it is all on one bus (DC), with random data
    # half on each on average. The DC limit applies to the average: both rows are printed, the
    # static-D row counts for the worst margin (an idle line is a DC case).
    set jb $j2
    foreach {b f what} {CT 1.0 "always" TXP 1.0 "static D" TXP 0.5 "random data, average" TXN 1.0 "static D" TXN 0.5 "random data, average"} {
        set bw [dict get $::tst::contract bus $b w]
        set c [expr {$f*$tot}]
        set m [expr {$bw*$jb/$c}]
        if {$f == 1.0} { set worst [expr {min($worst,$m)}] }
        append out [format "  %-34s %-14s %9.2f %9.2f %10.2f %7.2f\n" "bus $b at term ($what)" metal2 $c $bw [expr {$bw*$jb}] $m]
    }
    # metal4 rail to strap via3 arrays (strap width x rail height), carrying the metal4 share
    foreach net {VDD VSS} {
        set nx [expr {int(([dict get $geom wstrap]-0.4+0.4)/0.4)}]; set ny [expr {int(($w4($net)-0.4+0.4)/0.4)}]
        set c3 [expr {max($il, $tot-$il)}]
        set m [expr {$nx*$ny*[dict get $lim via3]/$c3}]
        set worst [expr {min($worst,$m)}]
        append out [format "  %-34s %-14s %9.2f %9s %10.2f %7.2f\n" "$net metal4-strap junction ([expr {$nx*$ny}] cuts)" via3 $c3 - [expr {$nx*$ny*[dict get $lim via3]}] $m]
    }
    set nv [dict get $geom nvia]
    set cv [expr {max($il, $tot-$il)}]
    set m [expr {$cv > 0 ? $nv*$jv2/$cv : 1e9}]
    set worst [expr {min($worst,$m)}]
    append out [format "  %-34s %-14s %9.2f %9s %10.2f %7.2f\n" "rail-strap junction ($nv cuts)" via2 $cv - [expr {$nv*$jv2}] $m]
    append out [format "  lane current %.2f mA (N=%d x %.3f mA), bias %.2f mA; worst margin %.2f (target %.2f)%s\n" \
        $tot $n $is $ib $worst $margin [expr {$worst < $margin ? "  BELOW TARGET (leaf-cell rails and buses are fixed by layout/contract.tcl rail/bus widths; straps/vias are sized by the tiler)" : ""}]]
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
drc style drc(full)
drc check
drc catchup
puts "RESULT drc [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RESULT why [llength $boxes] $rule :: [lrange $boxes 0 2]" }
quit -noprompt
}]
    set t0 [now]
    set txt [magic $work/drc.tcl $work/drc.log]
    set nd -1; regexp {RESULT drc (\d+)} $txt -> nd
    puts "magic drc $cell: $nd  ([secs $t0] s)"
    foreach {- w} [regexp -all -inline -line {^RESULT why (.*)$} $txt] { puts "    $w" }
    set t0 [now]
    file delete $work/$cell.lyrdb
    catch {exec klayout -b -r $tech/klayout/drc/sky130A_mr.drc -rd input=$views/gds/$cell.gds -rd report=$work/$cell.lyrdb \
        -rd top_cell=$cell -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=8 >$work/klayout.log 2>@1}
    if {![file exists $work/$cell.lyrdb]} { error "klayout: no report (see $work/klayout.log)" }
    set cats [::tst::chk::lyrdb_cats $work/$cell.lyrdb]
    set nk 0; dict for {k v} $cats { incr nk $v }
    puts "klayout drc $cell: $nk  ([secs $t0] s) $cats"
    return [expr {$nd == 0 && $nk == 0}]
}
proc netgen_lvs {lay ref tag} {
    global work cell tech
    file delete $work/$tag.log $work/$tag.json
    catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $tech/netgen/sky130A_setup.tcl $work/$tag.log -json >$work/$tag.out 2>@1}
    ::tst::chk::lvs_judge $work/$tag.log $work/$tag.json
}
# LVS of the hierarchical LVS view (includes resolved into build/tile/<cell>/) and of the R-C
# view with its parasitics stripped (plain R shorted, plain C dropped), both vs the schematic.
proc lvs {} {
    global work views cell tech root
    set ref $root/build/net/${cell}_lvs.spice
    if {![file exists $ref]} { error "lvs: no $ref (make netlist SLICES=.. LANES=..)" }
    if {![file exists $views/$cell.lvs.spice]} { error "lvs: build first (make tile)" }
    set t0 [now]
    spit $work/$cell.lvs_view.spice [::tst::sp::readinc $views/$cell.lvs.spice]
    set r [netgen_lvs $work/$cell.lvs_view.spice $ref lvs]
    puts "lvs $cell: $r  ([secs $t0] s; build/tile/$cell/lvs.log)"
    set t0 [now]
    set o ""
    foreach s [::tst::sp::parse [::tst::sp::readinc $views/$cell.rcx.spice]] { append o [::tst::sp::fmt [::tst::sp::strip $s]] }
    spit $work/$cell.rcx_stripped.spice $o
    set r2 [netgen_lvs $work/$cell.rcx_stripped.spice $ref lvs_rcx]
    puts "lvs $cell R-C view (parasitics stripped): $r2  ([secs $t0] s; build/tile/$cell/lvs_rcx.log)"
    return [expr {$r eq "PASS" && $r2 eq "PASS"}]
}

source compiler/lib/sizing.tcl
source layout/contract.tcl
source compiler/tiler/spice.tcl
namespace eval ::tst::lay {}
proc ::tst::lay::C {args} { dict get $::tst::contract {*}$args }
set ok 1
if {[catch {
    if {"rails" in $steps} { railsonly }
    if {"tile" in $steps} { tile }
    if {"drc" in $steps} { if {![drc]} { set ok 0 } }
    if {"lvs" in $steps} { if {![lvs]} { set ok 0 } }
} e]} { die $e }
exit [expr {$ok ? 0 : 1}]
