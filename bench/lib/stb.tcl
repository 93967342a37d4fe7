# stb.tcl - CMFB loop gain of one lane by Tian's (Middlebrook) probe, since ngspice
# has no stb analysis on subcircuit nets. The loop is broken at the CMFB output VB, in a
# copy of the DUT netlist (includes expanded; schematic or R-C view, found by structure):
#   Vstb VB VBX   (series voltage injection; VB = tail-gate bus = loop input side y,
#                  VBX = the CMFB instance's VB port = driving side x)
#   Istb 0 VBX    (current injection into x)
# in the lane subckt of the hierarchical netlist; in the flat R-C view, per lane i at the top of
# the DUT subckt: Vstb<i> vby<i> vbx<i>, Istb<i> 0 vbx<i> (y = the tail gates, x = the VB net).
# run 1: Vstb ac 1, Istb ac 0; run 2: Vstb ac 0, Istb ac 1. With vx = v(x), iv = i(Vstb):
#   T = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) - vx1 - iv2))
# (sign chosen so negative feedback gives positive DC T; checked on a known RC loop by
# tests/unit/test_tian.tcl with tests/cases/tian_rc.sp).
# The DC point is a settled transient (clock running) frozen into the AC deck: clock
# static in PH2 (CKCM = 0), the net left floating in that phase (VB with B3/B4 through
# the PH2 switches) tied to its recorded value by a DC-only element (see ltie).
# All procs raise a Tcl error when a step fails; no figure is ever invented.
if {[info commands ::tst::ng::batch] eq ""} {
    source [file join [file dirname [info script]] .. .. compiler lib ngspice.tcl]
}
# the netlist reader with its includes expanded (the R-C view keeps every subckt in its own file
# and long bodies in included parts)
if {[info commands ::tst::sp::readinc] eq ""} { source [file join [file dirname [info script]] .. .. compiler tiler spice.tcl] }
namespace eval ::tst::stb {
    namespace export run tian bode margins read_ac
    variable fclk 10e6
    variable cload 0.5e-12
    # end of the settling transient: 9.9 clock periods, late in a PH2 (CK low) half; CM settling
    # measured <= 0.51 us over the 45-point scan and <= 0.46 us on the R-C view, and run() refuses
    # a point that has not settled (settle_tol), so a slower design fails rather than misleads.
    # 0.99 us read the same loop gain, UGF and phase margin as 1.99 us (R-C s4_l1 at tt 27 C 1.8 V,
    # fs -40 C 1.71 V, fs 125 C 1.89 V: within 2e-7 of each figure, 0.0004 deg) at 0.6x the wall
    # time (28-29 s against 47 s; issue 'Post-layout benches at a quarter of today's cost')
    variable t_end 0.99e-6
    # settled when VB and the output CM move less than this over the last clock period
    variable settle_tol 1e-3
    # the AC deck's operating point must reproduce the transient's output CM to this
    variable op_tol 1e-3
    # DC tie of a floating node: 1e15 H is a short at the op and > 6e15 ohm from 1 Hz up.
    # A 1e15 ohm resistor is not enough: the CMFB switch junction leakage through it moved
    # VB by 2 mV and the output CM by 43 mV from the settled point (tt 27 1.8).
    variable ltie 1e15
    variable ac_spec "dec 20 1 10g"
    # band for the low-frequency gain figure
    variable lf_band {10 1000}
}

# ---- complex arithmetic on {re im} pairs -----------------------------------
proc ::tst::stb::Csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc ::tst::stb::Cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc ::tst::stb::Cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "stb: complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

# Tian's formula at one frequency; each argument a {re im} pair.
proc ::tst::stb::tian {vx1 iv1 vx2 iv2} {
    set d [Csub [Csub [Cmul {2 0} [Csub [Cmul $iv1 $vx2] [Cmul $vx1 $iv2]]] $vx1] $iv2]
    set den [Csub {1 0} [Cdiv {1 0} $d]]
    return [Cdiv {-1 0} $den]
}

# Read a wrdata file of "f re(vx1) im(vx1) re(iv1) im(iv1) re(vx2) im(vx2) re(iv2) im(iv2)"
# -> dict f {..} T {{re im} ..}.
proc ::tst::stb::read_ac {file} {
    if {![file readable $file]} { error "stb: no AC data $file" }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set f {}; set T {}
    foreach ln $lines {
        set ln [string trim $ln]
        if {$ln eq "" || ![string is list $ln] || ![string is double -strict [lindex $ln 0]]} continue
        if {[llength $ln] != 9} { error "stb: $file: expected 9 columns, got: $ln" }
        lassign $ln fr a b c d e g h k
        lappend f $fr
        lappend T [tian [list $a $b] [list $c $d] [list $e $g] [list $h $k]]
    }
    if {[llength $f] < 2} { error "stb: $file has fewer than 2 frequency points" }
    return [dict create f $f T $T]
}

# Magnitude (dB) and unwrapped phase (deg) of a list of complex T -> {db ph}.
proc ::tst::stb::bode {T} {
    set db {}; set ph {}; set prev {}
    foreach t $T {
        lassign $t re im
        set m [expr {hypot($re, $im)}]
        if {$m == 0} { error "stb: |T| = 0, no loop seen by the probe" }
        lappend db [expr {20*log10($m)}]
        set p [expr {atan2($im, $re)*180/acos(-1)}]
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev < -180} { set p [expr {$p + 360}] }
        }
        lappend ph $p; set prev $p
    }
    return [list $db $ph]
}

# Low-frequency gain (mean dB over band), first unity-gain crossing (log-f
# interpolation) and phase margin 180 + phase(T) there -> dict gain_db ugf_hz pm_deg.
proc ::tst::stb::margins {f db ph {band {10 1000}}} {
    lassign $band flo fhi
    set lf {}
    foreach x $f y $db { if {$x >= $flo && $x <= $fhi} { lappend lf $y } }
    if {![llength $lf]} { error "stb: no points in the low-frequency band $flo..$fhi Hz" }
    set g [expr {[tcl::mathop::+ {*}$lf]/double([llength $lf])}]
    if {$g <= 0} { error "stb: low-frequency loop gain $g dB <= 0, no unity-gain crossing" }
    for {set i 0} {$i < [llength $f]-1} {incr i} {
        set d0 [lindex $db $i]; set d1 [lindex $db $i+1]
        if {$d0 >= 0 && $d1 < 0} {
            set a [expr {$d0/($d0 - $d1)}]
            set l0 [expr {log10([lindex $f $i])}]; set l1 [expr {log10([lindex $f $i+1])}]
            set ugf [expr {10**($l0 + $a*($l1 - $l0))}]
            set p [expr {[lindex $ph $i] + $a*([lindex $ph $i+1] - [lindex $ph $i])}]
            return [dict create gain_db $g ugf_hz $ugf pm_deg [expr {180 + $p}]]
        }
    }
    error "stb: |T| never crosses 1 in [lindex $f 0]..[lindex $f end] Hz"
}

proc ::tst::stb::write_bode {file f db ph} {
    set fh [open $file w]
    puts $fh "# f gain_db phase_deg  (CMFB loop gain T, Tian probe)"
    foreach x $f y $db z $ph { puts $fh [format "%.6e %.6f %.4f" $x $y $z] }
    close $fh
}

# ---- netlist edit -------------------------------------------------------
# Text lines of a netlist with '+' continuations joined.
proc ::tst::stb::Lines {txt} {
    set out {}
    foreach ln [split $txt \n] {
        if {[string match "+*" $ln] && [llength $out]} {
            lset out end "[lindex $out end] [string range $ln 1 end]"
        } else { lappend out $ln }
    }
    return $out
}

# Port list of subckt $name in netlist lines (error if absent).
proc ::tst::stb::Ports {lines name} {
    foreach ln $lines {
        set t [Tok $ln]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $name]} {
            return [lrange $t 2 end]
        }
    }
    error "stb: subckt $name not in the netlist"
}

# Whitespace tokens of a netlist line ('..' expressions removed, they may hold spaces).
proc ::tst::stb::Tok {ln} { regexp -all -inline {\S+} [regsub -all {'[^']*'} $ln ''] }

# Subckt an instance line calls: last token that is not a param=value.
proc ::tst::stb::Model {ln} {
    set t [Tok $ln]
    for {set i [expr {[llength $t]-1}]} {$i > 0} {incr i -1} {
        if {![string match *=* [lindex $t $i]]} { return [lindex $t $i] }
    }
    return ""
}

# Line ranges of the subckts of a line list -> dict name {first last ports} (first = .subckt line)
proc ::tst::stb::Subckts {lines} {
    set d [dict create]; set cur ""
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set t [Tok [lindex $lines $k]]
        set w [string tolower [lindex $t 0]]
        if {$w eq ".subckt"} { set cur [lindex $t 1]; set first $k; set ports [lrange $t 2 end]
        } elseif {$w eq ".ends" && $cur ne ""} { dict set d [string tolower $cur] [list $first $k $ports]; set cur "" }
    }
    return $d
}

# Node tokens of an instance line: between the name and the subckt name.
proc ::tst::stb::InstNodes {ln} {
    set t [Tok $ln]; set m [Model $ln]
    set e [lsearch -exact $t $m]
    return [lrange $t 1 [expr {$e-1}]]
}

# Node of port $p on instance line $ln of subckt with ports $ports ("" if no such port).
proc ::tst::stb::PortNode {ln ports p} {
    set i [lsearch -exact -nocase $ports $p]
    if {$i < 0} { return "" }
    lindex [InstNodes $ln] $i
}

# Replace whole tokens equal to $old by $new in a line.
proc ::tst::stb::RenTok {ln old new} {
    join [lmap w [regexp -all -inline {\S+} $ln] { expr {$w eq $old ? $new : $w} }]
}

# Copy of the DUT netlist src (includes expanded) to dst with the Tian probe on each lane's CMFB
# output VB, found by structure, not by node names: the hierarchical netlist (schematic) by
# PatchHier, the flat R-C view (one subckt of kit devices and plain R/C; no tst_cmfb subckt) by
# PatchFlat. Returns a dict the decks take every name from, so one code path serves both views:
#   view hier|flat, ph2 (node of the PH2 clock in the deck: xdut.ph2),
#   lanes {<i> {v <Vstb vector> i <Istb vector> x <x node> rec <nodes recorded by the settling
#   transient: x first>} ..}, and per view: lane cm named (hier), flat (PatchFlat's finding).
proc ::tst::stb::patch_netlist {src dst dut nlanes} {
    set lines [Lines [::tst::sp::readinc $src]]
    set subs [Subckts $lines]
    if {![dict exists $subs [string tolower $dut]]} { error "stb: subckt $dut not in the netlist $src" }
    if {[dict exists $subs tst_cmfb]} { return [PatchHier $lines $subs $src $dst $dut $nlanes] }
    return [PatchFlat $lines $subs $src $dst $dut $nlanes]
}

# The hierarchical netlist (schematic): the probe in the lane subckt.
#  * each lane instance of the top subckt $dut is renamed XL<i> (lane i = the one whose D port
#    is on the top port D<i>); the top net on the lanes' PH2 port is renamed PH2;
#  * in the lane subckt the CMFB instance's VB port goes to a new node VBX (x, the CMFB output
#    side) and Vstb <bus> VBX / Istb 0 VBX are added; the bus (y) must be the net on every
#    tst_slice VB port (tail gates).
# lane (subckt), x (node name of x inside a lane: vbx), cm (CMFB instance name), named
# (CMFB-internal cap nodes with schematic names T3 B3 T4 B4 found, recorded only).
proc ::tst::stb::PatchHier {lines subs src dst dut nlanes} {
    foreach need [list tst_slice tst_cmfb] {
        if {![dict exists $subs [string tolower $need]]} { error "stb: subckt $need not in the netlist $src" }
    }
    lassign [dict get $subs [string tolower $dut]] tf tl tports
    # lane instances of the top, by their D port
    set lane ""
    for {set k [expr {$tf+1}]} {$k < $tl} {incr k} {
        set m [Model [lindex $lines $k]]
        if {[string match -nocase {[xX]*} [lindex $lines $k]] && [string match -nocase tst_lane_s* $m]} {
            if {$lane ne "" && ![string equal -nocase $lane $m]} { error "stb: more than one lane subckt ($lane, $m)" }
            set lane $m; lappend linst $k
        }
    }
    if {$lane eq ""} { error "stb: no tst_lane_s* instance in $dut" }
    lassign [dict get $subs [string tolower $lane]] lf ll lports
    if {[llength $linst] != $nlanes} { error "stb: $dut has [llength $linst] lane instances, expected $nlanes" }
    set ph2 ""
    foreach k $linst {
        set ln [lindex $lines $k]
        set dnet [PortNode $ln $lports D]
        if {![regexp -nocase {^D(\d+)$} $dnet -> i] || $i >= $nlanes} { error "stb: lane instance [lindex [Tok $ln] 0] has D on $dnet, not on a top port D<i>" }
        set p [PortNode $ln $lports PH2]
        if {$ph2 eq ""} { set ph2 $p } elseif {$p ne $ph2} { error "stb: lanes on different PH2 nets ($ph2, $p)" }
        lset lines $k [join [lreplace [regexp -all -inline {\S+} $ln] 0 0 XL$i]]
    }
    if {$ph2 eq ""} { error "stb: lane subckt $lane has no PH2 port" }
    if {![string equal -nocase $ph2 PH2]} {
        for {set k [expr {$tf+1}]} {$k < $tl} {incr k} {
            if {"PH2" in [regexp -all -inline {\S+} [lindex $lines $k]]} { error "stb: top subckt already has a net PH2 besides $ph2" }
        }
        for {set k [expr {$tf+1}]} {$k < $tl} {incr k} { lset lines $k [RenTok [lindex $lines $k] $ph2 PH2] }
    }
    # the CMFB instance and the tail-gate bus in the lane
    set sports [lindex [dict get $subs tst_slice] 2]
    lassign [dict get $subs tst_cmfb] cf cl cports
    set bus ""; set cm ""; set slices {}
    for {set k [expr {$lf+1}]} {$k < $ll} {incr k} {
        set ln [lindex $lines $k]
        if {![string match -nocase {[xX]*} $ln]} continue
        set m [Model $ln]
        if {[string equal -nocase $m tst_cmfb]} {
            if {$cm ne ""} { error "stb: more than one tst_cmfb in $lane" }
            set cm [string tolower [lindex [Tok $ln] 0]]; set ck $k
            set bus [PortNode $ln $cports VB]
        } elseif {[string equal -nocase $m tst_slice]} {
            lappend slices [lindex [Tok $ln] 0] [PortNode $ln $sports VB]
        }
    }
    if {$cm eq "" || ![llength $slices]} { error "stb: lane $lane has no tst_cmfb or no tst_slice" }
    if {$bus eq ""} { error "stb: tst_cmfb has no VB port" }
    foreach {name net} $slices {
        if {![string equal $net $bus]} { error "stb: slice $name tail gate on $net, not on the CMFB output $bus" }
    }
    for {set k [expr {$lf+1}]} {$k < $ll} {incr k} {
        if {"VBX" in [regexp -all -inline {\S+} [lindex $lines $k]]} { error "stb: lane $lane already has a net VBX" }
    }
    set t [Tok [lindex $lines $ck]]
    set vi [expr {[lsearch -exact -nocase $cports VB] + 1}]
    lset lines $ck [join [lreplace [regexp -all -inline {\S+} [lindex $lines $ck]] $vi $vi VBX]]
    set probe [list "* Tian probe (bench/lib/stb.tcl): y = $bus (tail gates), x = VBX (CMFB output $cm VB)" \
        "Vstb $bus VBX dc 0 ac 0" "Istb 0 VBX dc 0 ac 0"]
    set lines [linsert $lines $ll {*}$probe]
    # CMFB cap nodes with schematic names (recorded only)
    set named {}
    set body [join [lrange $lines [expr {$cf+1}] [expr {$cl-1}]] " "]
    foreach n {T3 B3 T4 B4} { if {$n in [regexp -all -inline {\S+} $body]} { lappend named [string tolower $n] } }
    set fh [open $dst w]; puts $fh [join $lines \n]; close $fh
    # deck names: x (VB, CMFB output) and the CMFB's floating cap nodes where the netlist names
    # them (schematic) are recorded at the end of the settling transient
    set pl [dict create]
    for {set i 0} {$i < $nlanes} {incr i} {
        set p xdut.xl$i
        dict set pl $i [dict create v v.$p.vstb i i.$p.istb x $p.vbx \
            rec [concat [list $p.vbx] [lmap n $named {format %s.%s.%s $p $cm $n}]]]
    }
    return [dict create view hier ph2 xdut.ph2 lanes $pl lane $lane x vbx cm $cm named $named]
}

# The flat R-C view (one subckt: kit devices, plain R = wiring, plain C): the probe at the top of
# the dut subckt, per lane i (::tst::stb::flat_find finds the nets):
#  * every MOS gate terminal on the net VB_i (the tail gates) moves to a new node vby<i> (y);
#  * the node of VB_i that carries the most of those gate terminals is renamed vbx<i> (x; the VB
#    wiring and the CMFB stay on it) and Vstb<i> vby<i> vbx<i> / Istb<i> 0 vbx<i> are added;
#  * one node of the PH2 net (gate of the CMFB's NMOS switches on VB) is renamed ph2.
# Lumping the gates behind one probe node drops the wiring R between gate nodes of VB_i from the
# loop; the probe comment gives that RC per lane (sum over the other gate nodes of the R path to
# x times their gate capacitance). The views of 2026-12-18 (s4_l1, s4_l4) hold each lane's tail
# gates as one merged instance (m=140, w 2 l 0.25 um: ~0.58 pF) on one node, so it is 0 s there;
# the 143.8 ohm from the sense-cap node to that gate node (84 ps, 1.9 GHz) stays in the loop, on x.
proc ::tst::stb::PatchFlat {lines subs src dst dut nlanes} {
    lassign [dict get $subs [string tolower $dut]] tf tl tports
    for {set k [expr {$tf+1}]} {$k < $tl} {incr k} {
        set ln [lindex $lines $k]
        if {![string match -nocase {[xX]*} $ln]} continue
        set m [string tolower [Model $ln]]
        if {[dict exists $subs $m]} {
            error "stb: $dut in $src is neither the hierarchical netlist (no subckt tst_cmfb) nor flat ([lindex [Tok $ln] 0] calls subckt $m of the netlist)"
        }
    }
    set body [lrange $lines [expr {$tf+1}] [expr {$tl-1}]]
    set f [flat_find $body $tports $nlanes]
    set toks [dict create]
    foreach ln $body { foreach w [regexp -all -inline {\S+} $ln] { dict set toks [string tolower $w] 1 } }
    set new {ph2}
    for {set i 0} {$i < $nlanes} {incr i} { lappend new vbx$i vstb$i istb$i }
    foreach n $new { if {[dict exists $toks $n]} { error "stb: $dut already has a node or element $n" } }
    # the loop broken where the hierarchical view and the schematic break it, at the CMFB's output:
    # x = vbx<i> carries the CMFB's own terminals on VB (the sense plates of C1/C2 and the switches'
    # source/drain, within the CMFB cell), y = the VB wiring of the lane with the tail gates, at
    # the node of C1's plate; one pass over the body moves the terminals and renames PH2
    set tmove [dict create]
    set probe {}
    for {set i 0} {$i < $nlanes} {incr i} {
        set L [dict get $f lanes $i]
        foreach t [dict get $L cmfb] { lassign $t k j n; dict lappend tmove $k [list $j $n vbx$i] }
        lappend probe [format "* Tian probe lane %d (bench/lib/stb.tcl): x = vbx%d (%d CMFB terminals moved off the VB net %s), y = %s (the VB wiring and %d tail-gate fingers)" \
            $i $i [llength [dict get $L cmfb]] [dict get $L vb] [dict get $L y] [dict get $L fingers]] \
            "Vstb$i [dict get $L y] vbx$i dc 0 ac 0" "Istb$i 0 vbx$i dc 0 ac 0"
    }
    set ph2 [dict get $f ph2]
    set out {}
    set k 0
    foreach ln $body {
        set w [regexp -all -inline {\S+} $ln]
        if {[string match {\**} $ln] || ![llength $w]} { lappend out $ln; incr k; continue }
        if {[dict exists $tmove $k]} {
            foreach t [dict get $tmove $k] {
                lassign $t j n x
                if {[lindex $w $j] ne $n} { error "stb: terminal $j of [lindex $w 0] is not $n: $ln" }
                lset w $j $x
            }
        }
        set w [lmap x $w { expr {$x eq $ph2 ? "ph2" : $x} }]
        lappend out [join $w]
        incr k
    }
    set lines [concat [lrange $lines 0 $tf] $out $probe [lrange $lines $tl end]]
    set fh [open $dst w]; puts $fh [join $lines \n]; close $fh
    set pl [dict create]
    for {set i 0} {$i < $nlanes} {incr i} {
        dict set pl $i [dict create v v.xdut.vstb$i i i.xdut.istb$i x xdut.vbx$i rec [list xdut.vbx$i]]
    }
    return [dict create view flat ph2 xdut.ph2 lanes $pl flat $f]
}

# Kind of a kit device an X line calls: mos (d g s b), mim (c0 c1) or "" (anything else).
proc ::tst::stb::Kit {model} {
    set m [string tolower $model]
    if {[regexp {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$} $m]} { return mos }
    if {$m eq "sky130_fd_pr__cap_mim_m3_1"} { return mim }
    return ""
}

# Union-find root with path compression (array name arr: node -> parent; absent = own root).
proc ::tst::stb::Root {arr x} {
    upvar 1 $arr p
    set r $x
    while {[info exists p($r)] && $p($r) ne $r} { set r $p($r) }
    while {$x ne $r} { set n $p($x); set p($x) $r; set x $n }
    return $r
}

# The CMFB output VB_i of each lane of a flat subckt body (element lines, '+' joined) with ports
# $ports, by structure. Nets: nodes joined by plain R elements. VB_i is the one net that is the
# other terminal of a cap_mim_m3_1 with one terminal on the net of port TXP<i> and of one with a
# terminal on the net of TXN<i> (the CMFB's sense capacitors C1 VB-TXP, C2 VB-TXN); any other
# count is an error. Per lane -> dict lanes <i> {vb <a node of the net, for messages> fingers
# <tail-gate fingers on VB_i, at least one> cmfb {{<body line index> <word index> <node>} ..}
# (the source/drain terminals of MOS and the MIM plates on VB_i: the CMFB's) y <the VB node of
# the plate of the MIM to TXP<i>>}; ph2 <a gate node of the PH2 net: the NMOS with drain or
# source on a VB_i, the CMFB's PH2 switches, one net for every lane, else an error>.
proc ::tst::stb::flat_find {body ports nlanes} {
    array set uf {}
    set rs {}; set mims {}; set mimk {}; set mos {}
    set k 0
    foreach ln $body {
        set c [string toupper [string index $ln 0]]
        if {$c eq "R" && [::tst::sp::plainr $ln]} {
            lassign [::tst::sp::nodes $ln] a b
            lappend rs [list $a $b [::tst::sp::val [lindex [regexp -all -inline {\S+} $ln] 3]]]
            set ra [Root uf $a]; set rb [Root uf $b]
            if {$ra ne $rb} { set uf($ra) $rb }
        } elseif {$c eq "X"} {
            switch -- [Kit [Model $ln]] {
                mim { lappend mims [::tst::sp::nodes $ln]; lappend mimk [list $k [::tst::sp::nodes $ln]] }
                mos {
                    set nd [::tst::sp::nodes $ln]
                    if {[llength $nd] != 4} { error "stb: MOS line without 4 nodes: $ln" }
                    set pr [dict create]
                    foreach {- p v} [regexp -all -inline {(\S+)=(\S+)} $ln] { dict set pr [string tolower $p] $v }
                    lappend mos [list $k $nd $pr [string tolower [Model $ln]]]
                }
            }
        }
        incr k
    }
    set out [dict create]
    set ph2 {}; set vbs {}
    for {set i 0} {$i < $nlanes} {incr i} {
        foreach p [list TXP$i TXN$i] {
            if {[lsearch -exact -nocase $ports $p] < 0} { error "stb: the flat subckt has no port $p" }
        }
        set tp [Root uf TXP$i]; set tn [Root uf TXN$i]
        set side [dict create]
        foreach nd $mims {
            if {[llength $nd] != 2} { error "stb: cap_mim_m3_1 line without 2 nodes ($nd)" }
            lassign [lmap n $nd {Root uf $n}] r0 r1
            foreach {a b} [list $r0 $r1 $r1 $r0] {
                if {$a eq $tp && $b ne $tp} { dict set side $b p 1 }
                if {$a eq $tn && $b ne $tn} { dict set side $b n 1 }
            }
        }
        set cand {}
        dict for {r s} $side { if {[dict exists $s p] && [dict exists $s n]} { lappend cand $r } }
        if {[llength $cand] != 1} {
            error "stb: lane $i: [llength $cand] nets joined by a cap_mim_m3_1 to both TXP$i and TXN$i (the CMFB's C1/C2), expected one[expr {[llength $cand] ? ": nets of [join [lsort $cand] {, }]" : ""}]"
        }
        set vb [lindex $cand 0]
        foreach p $ports { if {[Root uf $p] eq $vb} { error "stb: lane $i: the VB net found is the net of port $p" } }
        if {[dict exists $vbs $vb]} { error "stb: lanes [dict get $vbs $vb] and $i share the VB net $vb" }
        dict set vbs $vb $i
        # tail gates on VB_i (a check: the CMFB drives them); the CMFB's own terminals on VB_i
        # (source/drain of its switches, plates of its sense MIMs); PH2 from the NMOS switches
        set nf 0; set cm {}
        foreach e $mos {
            lassign $e k nd pr model
            lassign $nd d g s b
            if {[Root uf $g] eq $vb} {
                set m 1
                foreach key {m mult} { if {[dict exists $pr $key]} { set m [::tst::sp::val [dict get $pr $key]]; break } }
                incr nf [expr {int(round($m))}]
            }
            foreach {j n} [list 1 $d 3 $s] { if {[Root uf $n] eq $vb} { lappend cm [list $k $j $n] } }
            if {[string match *nfet* $model] && ([Root uf $d] eq $vb || [Root uf $s] eq $vb)} {
                lappend ph2 $g
            }
        }
        if {!$nf} { error "stb: lane $i: no MOS gate on the VB net $vb (no tail transistor found)" }
        set y ""
        foreach e $mimk {
            lassign $e k nd
            lassign [lmap n $nd {Root uf $n}] r0 r1
            foreach j {1 2} r [list $r0 $r1] o [list $r1 $r0] {
                if {$r ne $vb} continue
                lappend cm [list $k $j [lindex $nd $j-1]]
                if {$o eq $tp && $y eq ""} { set y [lindex $nd $j-1] }
            }
        }
        dict set out lanes $i [dict create vb $vb fingers $nf cmfb $cm y $y]
    }
    if {![llength $ph2]} { error "stb: no NMOS switch with drain or source on a VB net (the CMFB's PH2 switches)" }
    set r2 [lsort -unique [lmap g $ph2 {Root uf $g}]]
    if {[llength $r2] != 1} { error "stb: the NMOS switches on the VB nets have their gates on [llength $r2] nets, expected one PH2 net" }
    foreach p $ports { if {[Root uf $p] eq $r2} { error "stb: the PH2 net found is the net of port $p" } }
    dict set out ph2 [lindex [lsort $ph2] 0]
    return $out
}

# ---- decks ------------------------------------------------------------------
# Bench net of a DUT port (VSS is ground).
proc ::tst::stb::Net {p} { expr {[string equal -nocase $p VSS] ? 0 : [string tolower $p]} }

# Deck lines shared by both decks: models, DUT, supply, static data high, loads.
proc ::tst::stb::Common {net dut nlanes corner temp vdd {options {}}} {
    variable cload
    set fh [open $net r]; set ports [Ports [Lines [read $fh]] $dut]; close $fh
    set L [list "* stb bench $dut $corner $temp $vdd" \
        [::tst::ng::libline $corner] ".include [file normalize $net]" ".temp $temp" \
        ".option klu method=gear" {*}[lmap o $options {format ".option %s" $o}] "Vdd vdd 0 $vdd" \
        "xdut [join [lmap p $ports {Net $p}]] $dut"]
    for {set i 0} {$i < $nlanes} {incr i} {
        lappend L "Vd$i d$i 0 $vdd" "Clp$i txp$i 0 $cload" "Cln$i txn$i 0 $cload"
    }
    return $L
}

proc ::tst::stb::tran_deck {file common nlanes vdd pinfo} {
    variable fclk; variable t_end
    set per [expr {1.0/$fclk}]
    set tp [expr {$t_end - $per}]
    set L $common
    lappend L [format "Vck ckcm 0 PULSE(0 %s 0 200p 200p %g %g)" $vdd [expr {$per/2 - 200e-12}] $per]
    set nodes [list [dict get $pinfo ph2]]
    for {set i 0} {$i < $nlanes} {incr i} { lappend nodes {*}[dict get $pinfo lanes $i rec] txp$i txn$i }
    lappend L ".save [join [lmap n $nodes {format v(%s) $n}]]" ".control" [format "tran 100p %g" $t_end]
    set names {}; set k 0
    foreach n $nodes {
        foreach {tag t} [list e $t_end p $tp] {
            lappend L [format "meas tran %s%d find v(%s) at=%g" $tag $k $n $t]
            lappend names $tag$k
        }
        incr k
    }
    lappend L "print [join $names] > tran_end.txt" ".endc" ".end"
    Write $file $L
    return $nodes
}

proc ::tst::stb::ac_deck {file common nlanes lane held pinfo} {
    variable ltie; variable ac_spec
    # outputs op<sfx>.txt, ac<sfx>.data for deck ac<sfx>.sp
    set sfx [string range [file rootname [file tail $file]] 2 end]
    set L $common
    # CK low holds PH2 (evaluation: C3/C4 across outputs and VB), PH1 off
    lappend L "Vck ckcm 0 0"
    set k 0
    dict for {n v} $held {
        lappend L "Lh$k $n h$k $ltie" "Vh$k h$k 0 $v"
        incr k
    }
    # the probe's names: v (Vstb), i (Istb), x (the CMFB side)
    foreach k {v i x} { set $k [dict get $pinfo lanes $lane $k] }
    set ops [list v([dict get $pinfo ph2])]
    for {set j 0} {$j < $nlanes} {incr j} { lappend ops v(txp$j) v(txn$j) }
    lappend L ".control" "set wr_singlescale" "op" "print [join $ops] > op$sfx.txt" \
        "alter @$v\[acmag\]=1" "ac $ac_spec" \
        "alter @$v\[acmag\]=0" "alter @$i\[acmag\]=1" "ac $ac_spec" \
        "wrdata ac$sfx.data [join [lmap s {ac1.v(X) ac1.i(V) ac2.v(X) ac2.i(V)} {
            set s [string map [list X $x V $v] $s]; format "real(%s) imag(%s)" $s $s}]]" \
        ".endc" ".end"
    Write $file $L
}

proc ::tst::stb::Write {file lines} {
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
}

# Run a deck in its folder; the named output files must appear.
proc ::tst::stb::ngspice {rundir deck log outs} {
    foreach o $outs { file delete -force [file join $rundir $o] }
    ::tst::ng::batch $rundir $deck $log
    foreach o $outs {
        if {![file exists [file join $rundir $o]]} {
            error "stb: ngspice ($deck) wrote no $o; see [file join $rundir $log]"
        }
    }
}

# "name = value" lines of an ngspice print -> dict (lower-case names).
proc ::tst::stb::read_print {file} {
    set fh [open $file r]; set txt [read $fh]; close $fh
    set d [dict create]
    foreach ln [split $txt \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $ln -> n v] && [string is double -strict $v]} {
            dict set d [string tolower $n] $v
        }
    }
    return $d
}

# Value of a key in a print dict, error when missing.
proc ::tst::stb::Get {d k file} {
    if {![dict exists $d $k]} { error "stb: $k missing in $file" }
    dict get $d $k
}

# ---- the bench -----------------------------------------------------------------
# Loop gain of lane $lane: dict gain_db ugf_hz pm_deg lane; writes loopgain.txt in rundir.
# lane "all": every lane probed after one settling transient -> dict lane<i> {gain_db ..};
# loopgain.txt (lane 0), loopgain_lane<i>.txt.
# options: extra .option cards (the R-C view needs rshunt, see bench/run.tcl).
proc ::tst::stb::run {rundir dutnet dut nlanes corner temp vdd {lane 0} {options {}}} {
    variable settle_tol; variable op_tol; variable lf_band
    ::tst::ng::check_corner $corner
    set lanes [expr {$lane eq "all" ? [lsearch -all [lrepeat $nlanes x] x] : [list $lane]}]
    foreach ln $lanes { if {![string is integer -strict $ln] || $ln < 0 || $ln >= $nlanes} { error "stb: lane $ln outside 0..[expr {$nlanes-1}]" } }
    file mkdir $rundir
    set net [file join $rundir $dut.stb.spice]
    set pinfo [patch_netlist $dutnet $net $dut $nlanes]
    set common [Common $net $dut $nlanes $corner $temp $vdd $options]
    set ph2 [dict get $pinfo ph2]

    # 1. settle with the clock running, record the floating nodes
    set nodes [tran_deck [file join $rundir tran.sp] $common $nlanes $vdd $pinfo]
    ngspice $rundir tran.sp tran.log tran_end.txt
    set tf [file join $rundir tran_end.txt]
    set te [read_print $tf]
    set fin [dict create]; set k 0
    foreach n $nodes {
        dict set fin $n [Get $te e$k $tf]
        dict set prv $n [Get $te p$k $tf]
        incr k
    }
    if {[dict get $fin $ph2] < 0.9*$vdd} { error "stb: transient did not end in PH2" }
    for {set i 0} {$i < $nlanes} {incr i} {
        set x [dict get $pinfo lanes $i x]
        set dvb [expr {abs([dict get $fin $x] - [dict get $prv $x])}]
        set cm [expr {([dict get $fin txp$i] + [dict get $fin txn$i])/2}]
        set dcm [expr {abs($cm - ([dict get $prv txp$i] + [dict get $prv txn$i])/2)}]
        if {$dvb > $settle_tol || $dcm > $settle_tol} {
            error "stb: lane $i not settled at the end of the transient (dVB $dvb, dCM $dcm per period)"
        }
        set cmt($i) $cm
    }
    set fh [open [file join $rundir settled.txt] w]
    dict for {n v} $fin { puts $fh "$n $v" }
    close $fh
    # in PH2 T3/T4 sit on the outputs and B3/B4 on VB (x), so x is the one net left floating
    set held [dict create]
    for {set i 0} {$i < $nlanes} {incr i} { set x [dict get $pinfo lanes $i x]; dict set held $x [dict get $fin $x] }

    # 2. AC deck at the frozen point, both probe runs, per probed lane (the transient
    # above settled every lane at once); 3. loop gain
    set out [dict create]
    foreach ln $lanes {
        set sfx [expr {$ln == 0 ? "" : "_lane$ln"}]
        ac_deck [file join $rundir ac$sfx.sp] $common $nlanes $ln $held $pinfo
        ngspice $rundir ac$sfx.sp ac$sfx.log [list op$sfx.txt ac$sfx.data]
        set of [file join $rundir op$sfx.txt]
        set op [read_print $of]
        if {[Get $op v($ph2) $of] < 0.9*$vdd} { error "stb: AC deck not held in PH2" }
        for {set i 0} {$i < $nlanes} {incr i} {
            set cm [expr {([Get $op v(txp$i) $of] + [Get $op v(txn$i) $of])/2}]
            if {abs($cm - $cmt($i)) > $op_tol} {
                error "stb: AC operating point CM $cm differs from the settled $cmt($i) (lane $i)"
            }
        }
        set a [read_ac [file join $rundir ac$sfx.data]]
        lassign [bode [dict get $a T]] db ph
        write_bode [file join $rundir loopgain$sfx.txt] [dict get $a f] $db $ph
        set m [margins [dict get $a f] $db $ph $lf_band]
        dict set m lane $ln
        dict set out lane$ln $m
    }
    if {$lane ne "all"} { return [dict get $out lane$lane] }
    return $out
}
