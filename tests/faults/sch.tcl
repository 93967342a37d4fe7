# Schematic-level planted faults (text edits on a copy of the simulation netlist of
# tst_tx_s4_l1, or a regeneration of the schematics from a mistaken sizing into a scratch
# folder). Each plant proc writes build/faults/<fault>/dut.spice, checks that the copy
# differs from the original where intended (error otherwise), and returns the check to run:
#   {rows {spec rows} why "..."} ; the driver runs the tran bench on it (tt 27 1.8) and
#   judges with tests/check_spec.tcl.
namespace eval ::tst::flt::sch {
    variable dut tst_tx_s4_l1
}

proc ::tst::flt::sch::orig {} {
    variable dut
    set f [file join $::tst::flt::root build net $dut.spice]
    if {![file exists $f]} { error "no $f (make netlist)" }
    return $f
}

# text of one .subckt block (from ".subckt name" to its ".ends"), continuation lines included
proc ::tst::flt::sch::block {txt name} {
    if {![regexp -line -indices "^\\.subckt $name .*\$" $txt r]} { error "no .subckt $name" }
    set a [lindex $r 0]
    set e [string first "\n.ends" $txt $a]
    return [string range $txt $a [expr {$e + 5}]]
}

# (1-sch) the brief's fault 1: ONE slice tile's PMOS current sources at half width. A copy
# of the tst_slice subcircuit (tst_slice_f1) with the sources of `which` (XMPP: the TXP side,
# XMPN: the TXN side) at half of their netlist width; slice instance `inst` of the lane is
# bound to it, the other slices keep tst_slice. which = {XMPP XMPN} halves both alternating
# sources of the tile (1s), {XMPP} only one of them (1c, one data state weaker). With
# inst = * every slice instance takes the copy (1a: the fault in the shared slice cell).
# Physics: the on-gate level VPON comes from the bias replica (a separate device), so a
# half-width source at the same Vsg carries about half its current: one tile of four at
# half width takes 1/8 of the lane current away, -12.5 % of the swing. Measured 2026-12-17
# (tt 27 C 1.8 V, unplanted 345.7 mV): 1s 307.8 mV, 1c 308.4 mV (the worse data state), both
# below the restored 315 mV (CAUGHT); under the old 247..454 mV band 1s read 301.6 mV (stop 8)
# and passed, which is why the band was restored (docs/milestone1.md).
proc ::tst::flt::sch::plant_psrc_half {d {which {XMPP XMPN}} {inst XS1}} {
    variable dut
    set o [::tst::flt::slurp [orig]]
    set b [block $o tst_slice]
    set nb [string map {".subckt tst_slice " ".subckt tst_slice_f1 "} $b]
    set hws {}
    foreach m $which {
        if {![regexp -line "^$m .* W=(\[0-9.eE+-\]+) " $nb -> w]} { error "no $m W in tst_slice" }
        set hw [format %.6g [expr {$w/2.0}]]
        set nb [regsub -line "^($m .* W=)$w " $nb "\\1$hw "]
        lappend hws "$m W $w -> $hw"
    }
    # the lane: the chosen slice instance(s) bound to the copy
    set lane [block $o tst_lane_s4]
    set pat [expr {$inst eq "*" ? {^(XS\d+ .*) tst_slice$} : "^($inst .*) tst_slice\$"}]
    set nlane [regsub -all -line $pat $lane {\1 tst_slice_f1}]
    set t [string map [list $lane $nlane] $o]
    append t "\n$nb\n"
    ::tst::flt::spit $d/dut.spice [::tst::flt::mark * "fault 1, slice instance(s) $inst bound to tst_slice_f1 with halved PMOS sources" $t]
    # verify: the copy differs from tst_slice in exactly the halved sources, the lane in exactly
    # the rebound instance(s), nothing else changed (beside its mark line)
    set ft [::tst::flt::unmark [::tst::flt::slurp $d/dut.spice]]
    set fb [block $ft tst_slice_f1]
    set got [llength [lmap m $which { expr {[regexp -line "^$m .* W=$hw " $fb] ? 1 : [continue]} }]]
    set kept [regexp -all -line "^XMP\[PN\] .* W=$w " $fb]
    set dl [lmap a [split [block $ft tst_lane_s4] \n] b [split $lane \n] { expr {$a ne $b ? $a : [continue]} }]
    set users [llength [lsearch -all -regexp [split [block $ft tst_lane_s4] \n] {tst_slice_f1$}]]
    set nslices [regexp -all -line {^XS\d+ } $lane]
    set want [expr {$inst eq "*" ? $nslices : 1}]
    if {$got != [llength $which] || $kept != 2 - [llength $which] || $users != $want || [llength $dl] != $want
        || [string map [list $nlane $lane "\n$nb\n" ""] $ft] ne $o} {
        error "plant psrc_half: halved $got of [llength $which], kept $kept, slice instances on the copy $users (want $want)"
    }
    return [dict create rows swing applied "[join $hws {, }] in tst_slice_f1, bound to [join [lmap l $dl {lindex $l 0}] {, }] of $nslices slice instances"]
}

# (2-sch) CMFB feedback net opened: XCM's VB output renamed VB_CMFB_OPEN, so the slices'
# tail gates (VB) no longer see the CMFB. The cut-off VB net is held by 1 Tohm to VSS (the
# gate leakage of an open node; ngspice needs a DC path on every node).
proc ::tst::flt::sch::plant_vb_open {d} {
    set t [::tst::flt::slurp [orig]]
    set lane [block $t tst_lane_s4]
    if {![regexp -line {^XCM (\S+ \S+ \S+ \S+) VB (.*tst_cmfb)$} $lane -> a b]} { error "no XCM ... VB ... tst_cmfb line" }
    set nl [regsub -line {^XCM (\S+ \S+ \S+ \S+) VB (.*tst_cmfb)$} $lane {XCM \1 VB_CMFB_OPEN \2}]
    set nl [string map [list "\n.ends" "\nRFAULT_VBLEAK VB VSS 1e12\n.ends"] $nl]
    set t [string map [list $lane $nl] $t]
    ::tst::flt::spit $d/dut.spice [::tst::flt::mark * "fault 2, the CMFB feedback net VB opened at XCM" $t]
    set ft [::tst::flt::unmark [::tst::flt::slurp $d/dut.spice]]
    set nlane [block $ft tst_lane_s4]
    set vbusers [regexp -all -line {^X\S+ .*\mVB\M.*$} $nlane]
    if {![regexp -line {^XCM .*VB_CMFB_OPEN} $nlane] || [regexp -line {^XCM .*\mVB\M} $nlane]} { error "plant vb_open: XCM still on VB" }
    return [dict create rows vocm applied "XCM VB -> VB_CMFB_OPEN; VB left on $vbusers slice instance(s) (+1 Tohm leak)"]
}

# Cbottom re-sized in the compiler's sizing (cbot.side x factor; used by plant_cbot_slip
# below and for the sensitivity runs quoted there): the schematics are regenerated by the compiler into build/faults/<f>/xschem/ (not xschem/)
# and netlisted there.
proc ::tst::flt::sch::plant_cbot_small {d {factor 0.25}} {
    variable dut
    set root $::tst::flt::root
    set x [file join $d xschem]
    file mkdir $x
    file copy -force [file join $root xschem xschemrc] $x/xschemrc
    set gen [string map [list @R@ $root @X@ $x @F@ $factor] {
source @R@/compiler/lib/sizing.tcl
source @R@/compiler/lib/schgen.tcl
source @R@/compiler/cells/cells.tcl
::tst::size::load
set old [dict get $::tst::sizing cbot.side]
dict set ::tst::sizing cbot.side [format %.3f [expr {$old * @F@}]]
set ::tst::cells::xdir @X@
::tst::cells::generate_all 4 1
puts "CBOT $old [dict get $::tst::sizing cbot.side]"
}]
    ::tst::flt::spit $d/gen.tcl [::tst::flt::mark # "fault 3s, cbot.side scaled by the compiler's sizing" $gen]
    set out [exec tclsh $d/gen.tcl]
    if {![regexp {CBOT (\S+) (\S+)} $out -> old new]} { error "plant cbot: generator said: $out" }
    catch {exec sh -c "cd [list $x] && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set top_is_subckt 1' -o [list $d] -N dut.spice $dut.sch" >$d/xschem.log 2>@1}
    if {![file exists $d/dut.spice]} { error "plant cbot: xschem wrote no netlist" }
    # verify: XCBP/XCBN at the new side, everything else as the original
    set ft [::tst::flt::slurp $d/dut.spice]
    set ot [::tst::flt::slurp [orig]]
    set nc [regexp -all -line "^XCB\[PN\] \\S+ VSS sky130_fd_pr__cap_mim_m3_1 W=$new L=$new " $ft]
    set oc [regexp -all -line "^XCB\[PN\] \\S+ VSS sky130_fd_pr__cap_mim_m3_1 W=$old L=$old " $ot]
    set strip {{t} { regsub -all -line {^\*\*.*$} [regsub -all -line "^(XCB\[PN\] .*) W=\\S+ L=\\S+ " $t {\1 W=* L=* }] {} }}
    if {$nc < 2 || $nc != $oc} { error "plant cbot: Cbottom instances new $nc / old $oc" }
    if {[apply $strip $ft] ne [apply $strip $ot]} { error "plant cbot: regenerated netlist differs elsewhere" }
    return [dict create rows {eye_h swing} applied "cbot.side $old -> $new um (sizing copy, regenerated; $nc XCBP/XCBN lines changed, nothing else)"]
}

# (3-sch) the fault chosen by simulation: a digit transposition in the generated value of
# cbot.side (16.1 -> 61.1 um, the first two digits swapped; the compiler netlists what it
# is given). Measured, schematic tran tt 27 C 1.8 V, swing / eye height against the
# nominal 339 / 656 mV, cbot.side factor:
#   x0.1 (Cb /100) 349.5 / 687; x0.25 348 / 683; x1.414 (Cb x2) 337 / 649; x1.8 330 / 638;
#   x2 (Cb x4) 321 / 605; x3.795 (the transposition, Cb x14) 166 / 290 (both rows FAIL);
#   x10 (161 um, a decimal slip) the outputs never cross (bench: "no threshold crossings").
# Physics: the divider CT (DRP->GP) / CB (GP->VSS) sets how far the PMOS gate GP jumps
# when the pre-driver turns its source off: dV = VDD*Ct/(Ct+Cb+Cg) (Ct 0.53 pF, Cg 0.21 pF).
# The on-level is restored each cycle by the switch to VPON (0.60 V), so Cbottom only sets
# the off-level VPON+dV; the keeper (L=10 um) is too weak to pull GP to VDD within a bit.
# A SMALLER Cbottom makes dV larger (0.75 V nominal -> 1.29 V at Cb = 0): the off source is
# turned off harder and the swing/eye get slightly better, so a shrunk Cbottom cannot fail
# the eye or swing row. A LARGER Cbottom shrinks dV: at Cb x14 dV = 0.12 V, the "off"
# source keeps Vsg = VDD-VPON-dV = 1.08 V > |Vtp| 0.77 V and steers current into the side
# that should be low, so the differential swing and the eye collapse (and idd rises).
proc ::tst::flt::sch::plant_cbot_slip {d} {
    set i [interp create]; $i eval {namespace eval ::tst {}}
    $i eval [list source [file join $::tst::flt::root spec sizing.tcl]]
    set old [dict get [$i eval {set ::tst::sizing}] cbot.side]; interp delete $i
    if {![regexp {^(\d)(\d)(\.\d+)?$} $old -> a b frac]} { error "cbot.side $old: not two integer digits (transposition undefined)" }
    if {$a eq $b} { error "cbot.side $old: equal digits, a transposition changes nothing" }
    set new "$b$a$frac"
    set p [plant_cbot_small $d [expr {double($new)/$old}]]
    dict set p applied "digit transposition: [dict get $p applied]"
    return $p
}
