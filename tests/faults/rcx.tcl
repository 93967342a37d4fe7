# Layout faults judged by simulation of the extracted layout (issue 6, faults 1-layout and
# 3-layout). For each fault, build/faults/<f>/ holds two source trees (compiler/ layout/
# spec/ mag/ copied from the repository):
#   tree/     the planted one: the tst_slice leaf cell redrawn by its own drawing code
#             (layout/cells/slice_common.tcl, Magic) with one sizing key changed in memory in
#             that Magic run only (spec/ of the copy and of the repository are untouched),
#             or edited by Magic Tcl (3l);
#   control/  unplanted, drawn by the same code with the sizing as it is.
# Both are re-tiled by their copy of the tiler (compiler/tiler/build.tcl 4 1 -steps tile),
# which writes <tree>/build/views/tst_tx_s4_l1/ (LVS view, flat R-C view). In 1la and
# 3l the slice leaf cell is shared by the lane's 4 slices, so the fault is in every slice tile
# of the instance, as a mistake in the leaf cell would be; 1l (the brief's fault 1) puts a
# variant leaf cell in ONE tile (plan_psrc_tile, below).
# Plant verification (error, i.e. not CAUGHT, if it fails): the LVS views of the two trees
# differ in tst_slice by exactly the intended devices (changed widths/sizes, same count),
# netgen matches the planted tst_slice to the control's uniquely with property errors only
# (same nets), and every other cell's LVS view is identical.
# Check: the tran bench at tt 27 C 1.8 V, judged by tests/check_spec.tcl. Two forms:
#   long   the whole R-C view of the planted instance (bench -source rcx -dutnet <view>);
#          ~45 min per run today (rail R meshes), so `make faults` only.
#   short  (CI) the schematic netlist of tst_tx_s4_l1 with every tst_slice instance replaced
#          by the tst_slice leaf cell of the planted tree extracted with its parasitic
#          capacitance (devices as drawn + C, no R: Magic ext2spice cthresh 0). The R-C slice
#          (<tree>/build/views/.../rcx/tst_slice.spice) in the same place was measured
#          too slow for CI (~1.6 us of tran in > 60 min under load: 4 x 1200 resistors).
#          Parallel fingers are merged (merge_fingers): same figures to 0.02 % (1l: swing
#          191.81 vs 191.84 mV, eye 370.97 vs 371.05 mV), 715 s instead of 2448 s (loaded).
# Measured 2026-12-17 (whole R-C view, tt 27 C 1.8 V, swing = the worse data state, band
# 315..385 mV): unplanted 317.8 mV / eye 616.5 mV; 1l (one tile of four a half-width variant)
# 283.4 mV: FAIL (CAUGHT, 107 s tran); 3l (Cbottom capm 25 %) 320.1 mV / eye 629.6 mV: PASS
# (MISSED, on the unmet list as fault3-shrunk).
# Measured before (tt 27 C 1.8 V, this machine under load, band 247..454 mV, mean of both states):
#   short-form control (unplanted slice): swing 344.9 mV, eye 667 mV (PASS)
#   1l short: swing 191.8 mV (FAIL < 247); 1l long (whole R-C view): swing 178.6 mV, eye 343 mV
#   (run outside faults.tcl), 175.4 mV through faults.tcl -only 1l -rcxform long (4113 s)
#   3l short (capm 25 %): swing 348.4 mV, eye 676 mV; 3l long: swing 314.5 mV, eye 601 mV
#   (5123 s): both PASS, as the physics says (fault MISSED; the unplanted R-C view gave
#   311 / 595 mV at stop 8)
namespace eval ::tst::flt::rcx {
    variable dut tst_tx_s4_l1
}

# committed sizing value (spec/sizing.tcl read in a child interpreter; nothing retyped)
proc ::tst::flt::rcx::S {k} {
    set i [interp create]
    $i eval [list namespace eval ::tst {}]
    $i eval [list source $::tst::flt::root/spec/sizing.tcl]
    set v [$i eval [list dict get [$i eval {set ::tst::sizing}] $k]]
    interp delete $i
    return $v
}

# copy the parts of the repository the leaf-cell drawing and the tiler read
proc ::tst::flt::rcx::tree {dst} {
    set r $::tst::flt::root
    file mkdir $dst
    foreach sub {compiler layout spec mag bench} { file copy -force $r/$sub $dst/$sub }
    return $dst
}

# redraw the slice drawing (layout/cells/slice_common.tcl) in <tree>/mag as cell `cell`
# (tst_slice, or a variant leaf cell for one tile) with sizing key x factor (factor 1: control)
proc ::tst::flt::rcx::redraw {key factor t {cell tst_slice}} {
    # factor 1 redraws the control; any other factor is a plant and is marked as one
    set run [expr {$factor == 1 ? [list ::tst::flt::magic] : [list ::tst::flt::plant]}]
    set txt [{*}$run $t/mag [string map [list @T@ $t @K@ $key @F@ $factor @C@ $cell] {
source @T@/layout/cells/slice_common.tcl
::tst::size::load
set old [dict get $::tst::sizing @K@]
dict set ::tst::sizing @K@ [expr {$old * @F@}]
if {[catch {::tst::lay::slice @C@ 0} e]} { puts "PLANTERROR $e" }
puts "PLANT @K@ $old -> [dict get $::tst::sizing @K@]"
}] $t/redraw.log {*}[expr {$factor == 1 ? {} : [list "$cell redrawn with $key x$factor"]}]]
    if {[regexp {PLANTERROR ([^\n]*)} $txt -> e]} { error "redraw $cell ($key x$factor) failed: $e" }
    if {![regexp {PLANT (\S+ \S+ -> \S+)} $txt -> chg]} { error "redraw $cell: no PLANT line ($t/redraw.log)" }
    if {![file exists $t/mag/$cell.mag]} { error "redraw wrote no $t/mag/$cell.mag" }
    return [expr {$cell eq "tst_slice" ? $chg : "$cell: $chg"}]
}

proc ::tst::flt::rcx::retile {t} {
    variable dut
    lassign [::tst::flt::rcx::nl $dut] n l
    if {[catch {exec tclsh $t/compiler/tiler/build.tcl $n $l -steps tile >$t/tile.log 2>@1} e]} {
        error "re-tile of $t failed: [lindex [split $e \n] 0] (see $t/tile.log)"
    }
    set v $t/build/views/$dut
    foreach f [list $v/$dut.rcx.spice $v/lvs/tst_slice.spice $v/rcx/$dut.p1.spice] {
        if {![file exists $f]} { error "re-tile wrote no $f" }
    }
    return $v
}
proc ::tst::flt::rcx::nl {dut} {
    if {![regexp {^tst_tx_s(\d+)_l(\d+)$} $dut -> n l]} { error "bad dut $dut" }
    list $n $l
}

# devices of one subckt file as "model w=.. l=.." strings (continuations joined)
proc ::tst::flt::rcx::devices {f} {
    set t [regsub -all {\n\+} [::tst::flt::slurp $f] { }]
    set out {}
    foreach line [split $t \n] {
        if {![regexp {^X\S+ .*\m(sky130_fd_pr__\w+)\M(.*)$} $line -> m p]} continue
        set w ?; set l ?
        regexp -nocase {\mw=([0-9.eE+-]+)} $p -> w
        regexp -nocase {\ml=([0-9.eE+-]+)} $p -> l
        lappend out "$m w=$w l=$l"
    }
    return $out
}
# multiset difference a - b of device strings -> {dev count ...}
proc ::tst::flt::rcx::diff {a b} {
    set n {}
    foreach x $a { dict incr n $x }
    foreach x $b { dict incr n $x -1 }
    dict filter $n script {k v} { expr {$v > 0} }
}

# Plant + control: returns dict {views ctlviews applied}; errors when the plant is not
# where intended. how: command prefix planting into a tree (called with the tree appended,
# returns a text naming the change); want: proc checking the device difference (below).
proc ::tst::flt::rcx::plant {d how want} {
    variable dut
    set t [tree $d/tree]; set c [tree $d/control]
    set chg [{*}$how $t]
    redraw psrc.w 1 $c
    # the control redraw must reproduce the committed leaf cell (same drawing code)
    if {[::tst::flt::slurp $c/mag/tst_slice.mag] ne [::tst::flt::slurp $::tst::flt::root/mag/tst_slice.mag]} {
        error "control redraw of tst_slice differs from mag/tst_slice.mag (drawing code and mag/ out of step: make layout)"
    }
    if {[::tst::flt::slurp $t/mag/tst_slice.mag] eq [::tst::flt::slurp $c/mag/tst_slice.mag]} { error "plant: tst_slice.mag unchanged ($chg)" }
    set v [retile $t]; set cv [retile $c]
    # every LVS view file other than tst_slice's identical; tst_slice's differs as wanted
    foreach f [glob -directory $cv/lvs *.spice] {
        set g $v/lvs/[file tail $f]
        if {[file tail $f] eq "tst_slice.spice"} continue
        if {![file exists $g] || [::tst::flt::slurp $g] ne [::tst::flt::slurp $f]} { error "plant: LVS view [file tail $f] changed too" }
    }
    set d1 [devices $v/lvs/tst_slice.spice]; set d0 [devices $cv/lvs/tst_slice.spice]
    if {[llength $d1] != [llength $d0]} { error "plant: tst_slice device count [llength $d0] -> [llength $d1]" }
    set gone [diff $d0 $d1]; set new [diff $d1 $d0]
    set how [$want $gone $new]
    # same connectivity: netgen of the planted slice against the control's must match
    # uniquely with property errors only (a redraw that moved a plate onto another net, as
    # slice_common.tcl did at cbot.side x0.5, is a different fault and is refused here)
    file mkdir $d/topo
    set l [::tst::flt::lvs $d/topo $v/lvs/tst_slice.spice tst_slice $cv/lvs/tst_slice.spice]
    if {[dict get $l class] ne "property"} {
        error "plant: planted tst_slice does not match the control's connectivity ([dict get $l class]: [dict get $l detail])"
    }
    return [dict create views $v ctlviews $cv applied "$chg; extracted tst_slice: $how"]
}

# 1l: exactly the 70 MPP/MPN fingers (2 x psrc.nf) change width to half, length kept
proc ::tst::flt::rcx::want_psrc_half {gone new} {
    set nf [::tst::flt::rcx::S psrc.nf]
    if {[dict size $gone] != 1 || [dict size $new] != 1} { error "plant psrc: changed device kinds: -[dict keys $gone] +[dict keys $new]" }
    lassign [dict keys $gone] a; lassign [dict keys $new] b
    if {[dict get $gone $a] != 2*$nf || [dict get $new $b] != 2*$nf} { error "plant psrc: [dict get $gone $a] fingers changed, expected [expr {2*$nf}]" }
    regexp {^(\S+) w=(\S+) l=(\S+)$} $a -> ma wa la
    regexp {^(\S+) w=(\S+) l=(\S+)$} $b -> mb wb lb
    if {$ma ne "sky130_fd_pr__pfet_01v8" || $mb ne $ma || $la ne $lb || abs($wb/$wa - 0.5) > 0.01} { error "plant psrc: $a -> $b is not a pfet at half width" }
    return "[dict get $gone $a] x $ma w=$wa -> w=$wb (l=$la)"
}
# 3l: exactly the 2 Cbottom MIMs (CBP, CBN) change size, the 2 Ctop MIMs kept
proc ::tst::flt::rcx::want_cbot {gone new} {
    set cb [::tst::flt::rcx::S cbot.side]
    set key "sky130_fd_pr__cap_mim_m3_1 w=$cb l=$cb"
    if {[dict keys $gone] ne [list $key] || [dict get $gone $key] != 2} { error "plant cbot: removed devices [dict keys $gone] ([dict values $gone]), expected 2 x $key" }
    if {[dict size $new] != 1 || [lindex [dict values $new] 0] != 2 || ![string match sky130_fd_pr__cap_mim_m3_1* [lindex [dict keys $new] 0]]} { error "plant cbot: new devices $new" }
    return "2 x $key -> 2 x [lindex [dict keys $new] 0] (Ctop MIMs unchanged)"
}

# C-extraction of <tree>/mag/tst_slice.mag (the planted leaf cell the re-tile used) into
# <dir>/cx/tst_slice.spice; returns that file
proc ::tst::flt::rcx::cextract {t dir} {
    set cx $dir/cx; file delete -force $cx; file mkdir $cx
    ::tst::flt::magic $t/mag [string map [list @X@ $cx] {
load tst_slice -silent
select top cell
extract path @X@
extract all
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice extresist off
ext2spice subcircuit top on
ext2spice -p @X@ -o @X@/tst_slice.spice
}] $cx/extract.log
    if {![file exists $cx/tst_slice.spice]} { error "C-extraction of tst_slice wrote nothing ($cx/extract.log)" }
    return $cx/tst_slice.spice
}

# Parallel fingers merged for simulation speed: MOS lines with the same gate, bulk, model,
# w and l and the same {drain source} pair (either order: a finger's drain and source swap
# from one finger to the next) become one line with m=<count> and the mean ad/as/pd/ps; other
# lines unchanged. The device count (and ngspice time) of the C-extracted slice drops from
# ~180 to the schematic's ~30 per slice.
proc ::tst::flt::rcx::merge_fingers {txt} {
    set out {}; set groups {}; set order {}
    foreach line [split $txt \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\w*) (.*)$} $line -> n d g s b m p]
            && ![regexp -nocase {\m(m|mult|nf)=} $p]} {
            set pd {}
            foreach {k v} [regsub -all {=} $p { }] { dict set pd [string tolower $k] $v }
            if {![dict exists $pd w] || ![dict exists $pd l]} { lappend out $line; continue }
            set key [list [lsort [list $d $s]] $g $b $m [dict get $pd w] [dict get $pd l]]
            if {![dict exists $groups $key]} { lappend order $key; lappend out "@@[llength $order]" }
            dict lappend groups $key [list $n $d $s $pd]
            continue
        }
        lappend out $line
    }
    set k 0
    foreach key $order {
        incr k
        set fs [dict get $groups $key]
        lassign [lindex $fs 0] n d s pd
        lassign $key - g b m w l
        set line "$n $d $g $s $b $m"
        foreach q {ad as pd ps} {
            set sum 0.0; set c 0
            foreach f $fs { set x [lindex $f 3]; if {[dict exists $x $q]} { set sum [expr {$sum + [dict get $x $q]}]; incr c } }
            if {$c} { append line " $q=[format %.6g [expr {$sum/$c}]]" }
        }
        append line " w=$w l=$l m=[llength $fs]"
        set i [lsearch -exact $out "@@$k"]
        set out [lreplace $out $i $i $line]
    }
    return [join $out \n]
}

# short-form DUT netlist: the schematic top with an extracted tst_slice in every slice;
# sub: a file holding ".subckt tst_slice ..." (the R-C view's or the C-extraction's)
proc ::tst::flt::rcx::mixed {sub out {merge 1}} {
    variable dut
    set t [::tst::flt::slurp [::tst::flt::sch::orig]]
    set b [::tst::flt::sch::block $t tst_slice]
    if {![regexp -line {^\.subckt tst_slice (.*)$} $b -> schports]} { error "no tst_slice ports" }
    # continuations joined; Magic's "**FLOATING" remark after substrate caps dropped (ngspice
    # reads it as a parameter)
    set r [regsub -all -line {\s+\*\*\S*$} [regsub -all {\n\+} [::tst::flt::slurp $sub] { }] {}]
    if {$merge} { set r [merge_fingers $r] }
    if {![regexp -line {^\.subckt tst_slice (.*)$} $r -> rcxports]} { error "no .subckt tst_slice in $sub" }
    # every schematic pin must be a pin of the extracted cell; the extracted cell may export
    # more (internal nodes Magic exports for the lane's coupling caps to them): those stay
    # local nodes of the wrapper, connected inside the slice only
    foreach p $schports { if {$p ni $rcxports} { error "tst_slice pin $p not in the extracted cell ({$rcxports})" } }
    # the schematic subckt name becomes a wrapper around the extracted one (pins by name)
    set wrap ".subckt tst_slice $schports\nXRCX $rcxports tst_slice_rcx\n.ends\n"
    set inc "* extracted tst_slice ($sub), renamed tst_slice_rcx\n"
    append inc [string map [list ".subckt tst_slice " ".subckt tst_slice_rcx " "\n.include " "\n.include [file dirname $sub]/"] \
        [regsub -all -line {^\.ends.*$} $r ".ends"]]
    set t [string map [list $b "$inc\n$wrap"] $t]
    ::tst::flt::spit $out $t
    set users [regexp -all -line {^X\S+ .* tst_slice$} $t]
    if {$users < 1 || [regexp -all -line {^\.subckt tst_slice_rcx } $t] != 1} { error "mixed netlist: $users tst_slice users" }
    return $users
}

# --- the two faults -------------------------------------------------------------------------
# 1l: psrc.w x0.5 in the tst_slice drawing (finger width halved, 35 fingers kept): every
# slice tile of s4_l1 carries half its current at the replica's gate level -> swing ~ half.
proc ::tst::flt::rcx::plan_psrc_half {d} {
    set p [plant $d {::tst::flt::rcx::redraw psrc.w 0.5} ::tst::flt::rcx::want_psrc_half]
    dict set p rows swing
    return $p
}

# 1l: the brief's fault 1 in the layout: ONE tile of the tiled lane at half PMOS width. A
# variant leaf cell tst_slice_f1 is drawn by the slice's own drawing code (slice_common.tcl)
# with psrc.w x0.5 (finger width halved, 35 fingers kept) into the tree's mag/; the tree's copy
# of the tiler places it as slice tile XS<tile> (the one `put tst_slice XS$k` line rewritten),
# the other tiles keep tst_slice; the instance is re-tiled and re-extracted (LVS and R-C views).
# Plant verification: tst_slice.mag of the tree is the committed one; the variant's LVS view
# differs from tst_slice's by exactly the 2 x psrc.nf source fingers at half width and matches
# its connectivity (netgen: property errors only); the lane's LVS view binds exactly one slice
# instance to the variant; every other LVS view file equals the repository's own view
# (build/views/tst_tx_s4_l1, made by the same tiler before: make tile / layout-ci).
proc ::tst::flt::rcx::plan_psrc_tile {d {tile 1}} {
    variable dut
    set r $::tst::flt::root
    set ref $r/build/views/$dut
    if {![file exists $ref/lvs/tst_slice.spice]} { error "no $ref/lvs (make tile first)" }
    set t [tree $d/tree]
    set chg [redraw psrc.w 0.5 $t tst_slice_f1]
    if {[::tst::flt::slurp $t/mag/tst_slice.mag] ne [::tst::flt::slurp $r/mag/tst_slice.mag]} { error "plant: the tree's tst_slice.mag changed" }
    set tf $t/compiler/tiler/tiler.tcl
    set tx [::tst::flt::slurp $tf]
    set old {put tst_slice XS$k $lx(s$k) 0}
    set i [string first $old $tx]
    if {$i < 0 || [string first $old $tx [expr {$i + 1}]] >= 0} { error "plant: tiler.tcl has not exactly one '$old'" }
    ::tst::flt::spit $tf [::tst::flt::mark # "fault 1l, tile XS$tile placed as the variant leaf cell tst_slice_f1" [string map [list $old "put \[expr {\$k == $tile ? \"tst_slice_f1\" : \"tst_slice\"}\] XS\$k \$lx(s\$k) 0"] $tx]]
    set v [retile $t]
    set lf $v/lvs/tst_slice_f1.spice
    if {![file exists $lf]} { error "plant: re-tile wrote no $lf" }
    # every LVS view file but the lane's and the variant's equals the repository's
    foreach f [glob -directory $ref/lvs *.spice] {
        set g $v/lvs/[file tail $f]
        if {[file tail $f] eq "tst_lane_s4.spice"} continue
        if {![file exists $g] || [::tst::flt::slurp $g] ne [::tst::flt::slurp $f]} { error "plant: LVS view [file tail $f] changed too" }
    }
    set lane [regsub -all {\n\+} [::tst::flt::slurp $v/lvs/tst_lane_s4.spice] { }]
    set users [regexp -all -inline -line {^X\S+ .*\mtst_slice_f1$} $lane]
    if {[llength $users] != 1} { error "plant: [llength $users] lane instance(s) of tst_slice_f1 (want 1)" }
    set rl [regsub -all {\n\+} [::tst::flt::slurp $ref/lvs/tst_lane_s4.spice] { }]
    set dl [lmap a [split $lane \n] b [split $rl \n] { expr {$a ne $b ? $a : [continue]} }]
    if {[llength $dl] != 1} { error "plant: the lane's LVS view differs in [llength $dl] lines (want the one rebound tile)" }
    set d1 [devices $lf]; set d0 [devices $ref/lvs/tst_slice.spice]
    if {[llength $d1] != [llength $d0]} { error "plant: tst_slice_f1 has [llength $d1] devices, tst_slice [llength $d0]" }
    set how [want_psrc_half [diff $d0 $d1] [diff $d1 $d0]]
    # same connectivity as tst_slice: netgen with property errors only (cell names differ)
    file mkdir $d/topo
    ::tst::flt::spit $d/topo/f1.spice [string map {tst_slice_f1 tst_slice} [::tst::flt::slurp $lf]]
    set l [::tst::flt::lvs $d/topo $d/topo/f1.spice tst_slice $ref/lvs/tst_slice.spice]
    if {[dict get $l class] ne "property"} {
        error "plant: tst_slice_f1 does not match tst_slice's connectivity ([dict get $l class]: [dict get $l detail])"
    }
    return [dict create views $v rows swing applied "$chg; variant leaf cell tst_slice_f1 placed as tile [string range [lindex $users 0 0] 1 end] of 4 (re-tiled, re-extracted); extracted tst_slice_f1: $how"]
}
# 3l: the two Cbottom MIMs (CBP, CBN) of tst_slice shrunk to KEEP of their height by a Magic
# edit of the copied tst_slice.mag: capm (mimcap) and its contact erased above the kept part,
# the capm edge repainted around the shortened contact; both plates (metal3, metal4) and all
# wiring left as drawn, so only the capacitance changes.
# Why not the drawing code with a smaller cbot.side: slice_common.tcl places the cap wiring
# for the committed size only; redrawn at cbot.side x0.5 or x0.9 the slice's nets change
# (netgen against the control: TXN / the gate node split or merged), and at x1.1 it stops
# ("caps leave no centre column"). That redraw is a different fault; the plant check refuses it.
# Expected from the physics (sch.tcl, plant_cbot_slip): a smaller Cbottom makes the PMOS gate's
# off-step larger, so the eye and the swing do not get worse; this fault states what the
# extracted layout gives (see the fault line).
set ::tst::flt::rcx::keep 0.25
proc ::tst::flt::rcx::shrink_capm {keep t} {
    set mag $t/mag/tst_slice.mag
    set C [lsort -integer -index 1 [::tst::flt::magrects $mag mimcapcontact]]
    if {[llength $C] != 4} { error "shrink capm: [llength $C] mimcapcontact rects in tst_slice, expected 4" }
    # the two lowest contacts are the Cbottom caps (CBP left, CBN right: y 0.9 um, below CT*)
    set y0 [lindex $C 0 1]
    set B [lmap r $C { expr {[lindex $r 1] == $y0 ? $r : [continue]} }]
    if {[llength $B] != 2} { error "shrink capm: no pair of Cbottom contacts at the lowest y" }
    set s "load tst_slice -silent\n"
    foreach r $B {
        lassign $r x1 y1 x2 y2
        # capm ring 0.2 um (40 units) around the contact; new capm top on the 0.05 um grid
        set X1 [expr {$x1-40}]; set X2 [expr {$x2+40}]; set Y1 [expr {$y1-40}]; set Y2 [expr {$y2+40}]
        set yn [expr {$Y1 + 10*round($keep*($Y2-$Y1)/10.0)}]
        append s "::magic::box values ${X1}i [expr {$yn-40}]i ${X2}i ${Y2}i\nerase mimcapcontact\n"
        append s "::magic::box values ${X1}i ${yn}i ${X2}i ${Y2}i\nerase mimcap\n"
        append s "::magic::box values ${X1}i [expr {$yn-40}]i ${X2}i ${yn}i\npaint mimcap\n"
    }
    append s "save tst_slice\n"
    ::tst::flt::plant $t/mag $s $t/plant.log "fault 3l, Cbottom MIMs of tst_slice shrunk"
    set C1 [::tst::flt::magrects $mag mimcapcontact]
    if {$C1 eq $C} { error "shrink capm: tst_slice.mag contacts unchanged (see $t/plant.log)" }
    return "Cbottom capm (CBP, CBN) cut to [expr {$keep*100}] % of its height by a Magic edit"
}
proc ::tst::flt::rcx::plan_cbot {d} {
    variable keep
    set p [plant $d [list ::tst::flt::rcx::shrink_capm $keep] ::tst::flt::rcx::want_cbot]
    dict set p rows {eye_h swing}
    return $p
}
