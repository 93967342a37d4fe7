#!/usr/bin/env tclsh
# The LVS gate must fail on each kind of mismatch and pass the unplanted cell, on real netgen
# runs through the gate itself: layout/lib/checks.tcl ::tst::chk::netgen_lvs (the invocation of
# the tiler, leafcheck and the planted faults: netgen -batch lvs with the kit's
# sky130A_setup.tcl, -json) and its judge ::tst::chk::lvs_judge.
#   tclsh tests/test_lvs_gate.tcl ?-fixtures DIR? ?-tiler "CELL ..."?
# The leaf cell tst_predrv (mag/, Magic ext2spice lvs, tests/faults/lib.tcl magic_check) against
# its xschem LVS netlist (xschem_lvs), in build/test_lvs/. Each case plants one mismatch into a
# copy of the extracted layout netlist (what Magic would write for that layout fault; every
# plant is checked to have changed the netlist) and runs the gate on it:
#   control            unplanted                                                      PASS
#   open               one device's gate cut off its net onto a new node               FAIL(topology
#   short              two internal nets merged                                        FAIL(topology
#   pin swap           the labels of ports DL and DLB exchanged                        FAIL(pins
#   pin missing        port D not a port (label missing)                               FAIL(pins
#   pin extra          an extra port on a floating node (netgen: "Circuits match uniquely")  FAIL(pins
#   pin case           port D labelled d (netgen compares names case-blind)            FAIL(pins
#   w +2 % / w -2 %    one device (unmerged, single finger) 2 % wider / narrower       FAIL(property: w
#   w up: past/inside  the first grid step above w whose netgen delta passes the kit's w tolerance
#                      / the last grid step within it                                 FAIL(property: w / PASS
#   w down: past/inside  the same below w                                             FAIL(property: w / PASS
#   l past tolerance   the first grid step above the device's l                       FAIL(property: l
#   l inside           the last grid step above l within the l tolerance (none for l = 0.15 um:
#                      1 % is 1.5 nm, under the 5 nm grid; the control is then the inside case)
# netgen's delta (netcmp.c, PropertyCheckMismatch): 2|a-b|/(a+b), a mismatch when above the
# tolerance; the tolerances come from the kit's netgen setup (the section listing the model), the
# grid from the kit's tech LEF (MANUFACTURINGGRID), neither typed here.
# Input the gate cannot judge must fail, for its reason:
#   layout netlist missing / empty, reference netlist missing / empty            FAIL(run
#   layout netlist cut in half (no .ends)                                         FAIL(run, topology or pins
#   the control's log with a json that is not JSON / empty / missing             FAIL(... json
#   the control's log cut before its final result                                 FAIL(run: no final result
# -tiler "CELL ..." (instead of the leaf cases; needs build/views/CELL, make tile): the tiler's
# LVS step, the real gate (compiler/tiler/build.tcl proc lvs: netgen of the LVS view and of the R-C
# view with parasitics stripped, each vs the xschem LVS netlist of CELL, and the port order of
# every view, proc pinorder) on damaged copies of the whole instance's views in
# build/test_lvs_tiler/CELL/. Each case names the step's three verdicts it wants; every verdict it
# does not name must pass (the damage fails its own term alone). L = the lane count, k = L-1:
#   control        unplanted                                               step PASS
#   w/l up/dn out  the lone device's W (L) at (1 +- 1.5 x the kit's tolerance), on the grid:
#                  LVS view FAIL(property: w (l) circuit1:, step FAIL
#   w/l up/dn in   the same at (1 +- 0.5 x the tolerance): step PASS
#                  The device (lone_device): a kit MOS in a Magic wrapper of one device line,
#                  instantiated once in a cell that stands once in the instance, with no other
#                  device of its model on the same nets in that cell, since netgen sums the W of
#                  parallel devices (one finger of a 12-finger device 1.5 % wider passes); the
#                  tolerances from the kit's netgen setup, the grid from the tech LEF
#   port swaps     TXPk/TXNk and Dk/CKCM exchanged in the top .subckt line of the LVS view, of the
#                  R-C view; TXPk/TXNk in the schematic's LVS netlist; Dk/CKCM in the Verilog
#                  module header: netgen PASS (it matches top-level pins by name), pin order FAIL
#                  naming the view and the two positions, step FAIL
#   LEF            PIN TXNk dropped, an extra PIN: pin order FAIL (the pin set), step FAIL
#   unreadable     the Verilog or LEF view missing, the module header garbled, a PIN without its
#                  END, the R-C view without its top .subckt line: pin order FAIL, step FAIL
#   rcx only       the first transistor of the flat R-C view (rcx/<cell>.p1.spice) 10 % wider: R-C view FAIL(property: w, step FAIL
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests faults lib.tcl]
namespace import ::tst::chk::slurp ::tst::chk::spit
set opts [dict create -fixtures "" -tiler ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "usage: test_lvs_gate.tcl ?-fixtures DIR? ?-tiler \"CELL ...\"?"; exit 2 }
    dict set opts $k $v
}
set t00 [clock milliseconds]
set nok 0; set nfail 0
# one case's verdict against what it wants: PASS, or FAIL(<kind>: ...) whose text matches re
proc verdict {name what v want {re ""}} {
    global nok nfail
    set ok [expr {$want eq "PASS" ? $v eq "PASS" : [regexp "^FAIL\\(($want):" $v] && [regexp -- $re $v]}]
    if {$ok} { incr nok } else { incr nfail }
    puts [format "%-5s %-9s %s\n      want %s; lvs_judge: %s" [expr {$ok ? "ok" : "FAIL"}] $name $what \
        [expr {$want eq "PASS" ? "PASS" : "FAIL($want: ...[expr {$re ne "" ? " $re" : ""}])"}] $v]
}

# netgen's delta (netcmp.c PropertyCheckMismatch): 2|a-b|/(a+b); a mismatch when delta > tolerance
proc delta {a b} { expr {2.0*abs($a-$b) / ($a+$b)} }
# plants used by the -tiler cases (each file gets a first line saying it is a deliberate test bug)
proc vswap {f a b} {
    set t [slurp $f]
    if {![regexp -indices {\mmodule\s+\S+\s*#\s*\([^()]*\)\s*\(([^()]*)\)} $t - pi]} { error "no module header in $f" }
    set pl [string range $t {*}$pi]
    set np [regsub -all "\\m$a\\M" [regsub -all "\\m$b\\M" $pl "@B@"] $b]
    set np [string map [list @B@ $a] $np]
    spit $f "// deliberate test bug (tests/test_lvs_gate.tcl): ports $a and $b exchanged in the module header\n[string replace $t {*}$pi $np]"
}
proc lefdrop {f pin} {
    set t [slurp $f]
    if {![regsub "\\n\\s*PIN $pin\\n.*?\\n\\s*END $pin\\n" $t "\n" n]} { error "no PIN $pin in $f" }
    spit $f "# deliberate test bug (tests/test_lvs_gate.tcl): PIN $pin dropped\n$n"
}
proc lefextra {f} {
    set t [slurp $f]
    if {![regsub {\n(\s*)OBS\n} $t "\n  PIN EXTRA\n    DIRECTION INPUT ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 0.000 0.460 0.460 ;\n    END\n  END EXTRA\n\\1OBS\n" n]} { error "no OBS in $f" }
    spit $f "# deliberate test bug (tests/test_lvs_gate.tcl): an extra PIN EXTRA\n$n"
}
proc vgarble {f} {
    set t [slurp $f]
    if {![regsub {\n\);\n} $t "\n;\n" n]} { error "no ');' line in $f" }
    spit $f "// deliberate test bug (tests/test_lvs_gate.tcl): the module header's closing parenthesis dropped\n$n"
}
proc lefnoend {f pin} {
    set t [slurp $f]
    if {![regsub "\n\\s*END $pin\n" $t "\n" n]} { error "no END $pin in $f" }
    spit $f "# deliberate test bug (tests/test_lvs_gate.tcl): END $pin dropped\n$n"
}
proc nosubckt {f cell} {
    set t [slurp $f]
    if {![regsub -line "^\\.subckt $cell .*\n" $t "" n]} { error "no .subckt $cell line in $f" }
    spit $f "* deliberate test bug (tests/test_lvs_gate.tcl): the .subckt $cell line dropped\n$n"
}
proc rcxwide {f} {
    set t [slurp $f]
    if {![regexp -line -indices {^X\S+ .*\msky130_fd_pr__[np]fet_01v8} $t xi] || ![regexp -start [lindex $xi 0] -indices {\mw=([0-9.]+)} $t - wi]} { error "no transistor w in $f" }
    set w [string range $t {*}$wi]
    spit $f "* deliberate test bug (tests/test_lvs_gate.tcl): one device 10 % wider in a copy of the R-C view\n[string replace $t {*}$wi [format %.3f [expr {$w*1.10}]]]"
}

# --- -tiler CELLS: the tiler's LVS step on damaged copies of whole instances ----------------------
if {[set tcells [dict get $opts -tiler]] ne ""} {
    set keep $root
    set ::tst_build_lib 1
    source [file join $root compiler tiler build.tcl]
    source [file join $keep compiler tiler spice.tcl]
    set root $keep
    if {[catch {::tst::chk::mfg_grid} grid]} { puts "FAIL  $grid"; exit 1 }
    # The device whose W and L are damaged: a kit MOS that stands alone, i.e. a Magic device
    # wrapper of one device line, instantiated once in a cell that stands once in the instance,
    # with no other single-device wrapper of the same model in that cell on the same drain/source
    # pair, gate and bulk (netgen merges parallel devices and compares their summed W: one finger
    # of a 12-finger device 1.5 % wider passes). -> {wrapper parent inst model w l nets} or an error
    proc lone_device {f top} {
        set S [dict create]
        foreach s [::tst::sp::parse [::tst::sp::readinc $f]] { dict set S [lindex $s 0] [lrange $s 1 2] }
        if {![dict exists $S $top]} { error "no .subckt $top in $f" }
        # X lines of a body -> {inst subckt nodes}
        set xs {{body} {
            set o {}
            foreach l $body { if {[string match -nocase x* $l]} { set nd [::tst::sp::nodes $l]; lappend o [list [lindex $l 0] [lindex $l [llength $nd]+1] $nd] } }
            return $o
        }}
        # multiplicity of every subckt in the instance
        set mult [dict create $top 1]; set todo [list $top]
        while {[llength $todo]} {
            set c [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach x [apply $xs [lindex [dict get $S $c] 1]] {
                set sc [lindex $x 1]
                if {![dict exists $S $sc]} continue
                dict incr mult $sc [dict get $mult $c]
                if {$sc ni $todo} { lappend todo $sc }
            }
        }
        # single-device MOS wrappers: {model nets-by-port-index w l}
        set wr [dict create]
        dict for {nm pb} $S {
            lassign $pb ports body
            if {[llength $body] != 1 || ![string match -nocase x* [lindex $body 0]]} continue
            set l [lindex $body 0]; set nd [::tst::sp::nodes $l]
            set model [lindex $l [llength $nd]+1]
            if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [llength $nd] != 4} continue
            if {![regexp {\mw=([0-9.]+)} $l -> w] || ![regexp {\ml=([0-9.]+)} $l -> ll]} continue
            set P [regexp -all -inline {\S+} $ports]
            dict set wr $nm [list $model [lmap n $nd { lsearch -exact $P $n }] $w $ll]
        }
        # a device's nets in its parent: {{d s sorted} g b}
        set netsof {{wrx x} {
            lassign $wrx - idx; lassign $idx d g s b
            set nd [lindex $x 2]
            list [lsort [list [lindex $nd $d] [lindex $nd $s]]] [lindex $nd $g] [lindex $nd $b]
        }}
        foreach parent [lsort [dict keys $S]] {
            if {![dict exists $mult $parent] || [dict get $mult $parent] != 1} continue
            set X [apply $xs [lindex [dict get $S $parent] 1]]
            foreach x $X {
                set sc [lindex $x 1]
                if {![dict exists $wr $sc] || [dict get $mult $sc] != 1} continue
                set me [apply $netsof [dict get $wr $sc] $x]
                set par 0
                foreach y $X {
                    if {$y eq $x || ![dict exists $wr [lindex $y 1]] || [lindex [dict get $wr [lindex $y 1]] 0] ne [lindex [dict get $wr $sc] 0]} continue
                    if {[apply $netsof [dict get $wr [lindex $y 1]] $y] eq $me} { set par 1; break }
                }
                if {$par} continue
                lassign [dict get $wr $sc] model - w ll
                return [list $sc $parent [lindex $x 0] $model $w $ll $me]
            }
        }
        error "no kit MOS of $top stands alone (every one is parallel to another or repeated)"
    }
    # v0 x (1 + k x tol) on the grid; checked to be past (k > 1) or inside (k < 1) the tolerance
    proc scaled {v0 k tol} {
        global grid
        set v [expr {round($v0 * (1 + $k*$tol) / $grid) * $grid}]
        set dl [delta $v $v0]
        if {abs($k) > 1 ? $dl <= $tol : ($dl >= $tol || $v == $v0)} { error "$v0 x (1 + $k x $tol) on the $grid um grid is $v: delta $dl does not fall where wanted" }
        format %.3f $v
    }
    proc swapline {f cell a b} {
        set t [slurp $f]
        if {![regexp -line -indices "^\\.subckt $cell \[^\\n\]*\$" $t li]} { error "no .subckt $cell line in $f" }
        set ln [string range $t {*}$li]
        set nl [join [lmap w [split $ln] { expr {$w eq $a ? $b : $w eq $b ? $a : $w} }]]
        if {$nl eq $ln} { error "$a / $b not in the .subckt line of $f" }
        spit $f "* deliberate test bug (tests/test_lvs_gate.tcl): ports $a and $b exchanged in the .subckt line\n[string replace $t {*}$li $nl]"
    }
    proc setprop {f p v} {
        set t [slurp $f]
        if {![regsub "\\m$p=\[0-9.\]+" $t "$p=$v" n]} { error "no $p= in $f" }
        spit $f "* deliberate test bug (tests/test_lvs_gate.tcl): the device's $p set to $v\n$n"
    }
    foreach tcell $tcells {
        if {![regexp {_l(\d+)$} $tcell -> nl]} { puts "FAIL  -tiler $tcell: not an instance name"; incr nfail; continue }
        set k [expr {$nl - 1}]
        set d [file join $root build test_lvs_tiler $tcell]
        file delete -force $d; file mkdir $d
        set src [file join $root build views $tcell]
        if {![file exists $src/$tcell.rcx.spice] || ![file exists $src/rcx/$tcell.p1.spice]} { puts "FAIL  no views of $tcell in $src (make tile)"; incr nfail; continue }
        set ref [::tst::flt::xschem_lvs $d $tcell]
        if {![file exists $ref] || ![file size $ref]} { puts "FAIL  xschem wrote no LVS netlist of $tcell ($d/xschem.log)"; incr nfail; continue }
        if {[catch {lone_device $src/$tcell.lvs.spice $tcell} dev]} { puts "FAIL  $tcell: $dev"; incr nfail; continue }
        lassign $dev wrap parent inst model w0 l0 nets
        foreach p {w l} { if {[catch {::tst::chk::netgen_tol $model $p} tol($p)]} { puts "FAIL  $tol($p)"; exit 1 } }
        puts "note  $tcell: W and L damaged on $inst of $parent ($wrap: one $model w=$w0 l=$l0, nets d/s [lindex $nets 0] g [lindex $nets 1] b [lindex $nets 2]): $parent stands once in $tcell and no other $model of it is on the same nets, so netgen compares this device's W alone (it sums the W of parallel devices); kit tolerance w $tol(w), l $tol(l), grid $grid um"
        set wf "views/lvs/$wrap.spice"
        set cases {}
        foreach p {w l} v0 [list $w0 $l0] {
            foreach {kk want} {1.5 FAIL -1.5 FAIL 0.5 PASS -0.5 PASS} {
                set v [scaled $v0 $kk $tol($p)]
                lappend cases ${p}[expr {$kk > 0 ? "up" : "dn"}][expr {abs($kk) > 1 ? "out" : "in"}] \
                    "$inst ($wrap) $p $v0 -> $v ([format %+.1f $kk] x the kit's $p tolerance [expr {100*$tol($p)}] %: netgen delta [format %.3f [expr {100*[delta $v $v0]}]] %)" \
                    [list setprop $wf $p $v] [expr {$want eq "FAIL" ? [list lvs "property" lvsre "\\m$p circuit1: " step FAIL] : {step PASS}}]
            }
        }
        lappend cases \
            txlvs "TXP$k and TXN$k exchanged in the top .subckt line of the LVS view" [list swapline views/$tcell.lvs.spice $tcell TXP$k TXN$k] \
                [list po "^LVS view .*position [expr {$nl+4+2*$k}] is TXN$k and position [expr {$nl+5+2*$k}] is TXP$k" step FAIL] \
            dcklvs "D$k and CKCM exchanged in the top .subckt line of the LVS view" [list swapline views/$tcell.lvs.spice $tcell D$k CKCM] \
                [list po "^LVS view .*position 3 is D$k and position [expr {4+$k}] is CKCM" step FAIL] \
            txrcx "TXP$k and TXN$k exchanged in the top .subckt line of the R-C view" [list swapline views/$tcell.rcx.spice $tcell TXP$k TXN$k] \
                [list po "^R-C view .*position [expr {$nl+4+2*$k}] is TXN$k" step FAIL] \
            dckrcx "D$k and CKCM exchanged in the top .subckt line of the R-C view" [list swapline views/$tcell.rcx.spice $tcell D$k CKCM] \
                [list po "^R-C view .*position 3 is D$k and position [expr {4+$k}] is CKCM" step FAIL] \
            txsch "TXP$k and TXN$k exchanged in the top .subckt line of the schematic's LVS netlist" [list swapline root/build/net/[file tail $ref] $tcell TXP$k TXN$k] \
                [list po "^schematic .*position [expr {$nl+4+2*$k}] is TXN$k" step FAIL] \
            dckv "D$k and CKCM exchanged in the Verilog module header" [list vswap views/$tcell.v D$k CKCM] \
                [list po "^Verilog view .*position 3 is D$k and position [expr {4+$k}] is CKCM" step FAIL] \
            lefmiss "the LEF without PIN TXN$k" [list lefdrop views/$tcell.lef TXN$k] [list po "^LEF view .*lacks TXN$k" step FAIL] \
            lefextra "the LEF with an extra PIN EXTRA" [list lefextra views/$tcell.lef] [list po "^LEF view .*has EXTRA" step FAIL] \
            vnone "the Verilog view missing" [list file delete views/$tcell.v] [list po "^Verilog view: $tcell.v: missing" step FAIL] \
            lefnone "the LEF view missing" [list file delete views/$tcell.lef] [list po "^LEF view: $tcell.lef: missing" step FAIL] \
            vgarbled "the Verilog module header without its closing parenthesis" [list vgarble views/$tcell.v] [list po "^Verilog view: .*no port list it can read" step FAIL] \
            lefgarbled "the LEF's PIN TXP$k without its END" [list lefnoend views/$tcell.lef TXP$k] [list po "^LEF view: .*PIN TXP$k has no END" step FAIL] \
            rcxnosub "the R-C view without its top .subckt line" [list nosubckt views/$tcell.rcx.spice $tcell] \
                [list rcx "run|topology|pins" po "^R-C view: .*no .subckt $tcell line" step FAIL] \
            rcxonly "the first transistor of rcx/$tcell.p1.spice 10 % wider (the R-C view only)" [list rcxwide views/rcx/$tcell.p1.spice] \
                [list rcx property rcxre {\mw circuit1: } step FAIL]
        set cases [linsert $cases 0 control "unplanted" {} {step PASS}]
        foreach {c what plant want} $cases {
            set cd $d/$c
            file mkdir $cd/views $cd/work $cd/root/build/net
            foreach f [glob -directory $src *] { if {[file tail $f] ne "gds"} { file copy $f $cd/views/ } }
            file copy $ref $cd/root/build/net/
            if {[llength $plant]} {
                set here [pwd]; cd $cd
                if {[catch {{*}$plant} e]} { cd $here; puts "FAIL  $tcell $c: plant: $e"; incr nfail; continue }
                cd $here
            }
            set views $cd/views; set work $cd/work; set root $cd/root; set cell $tcell
            unset -nocomplain ::lvs_last
            if {[catch {lvs} step]} { set step 0; set ::lvs_last [dict create lvs "FAIL(run: $step)" rcx "FAIL(run: $step)" pinorder [list "step: $step"]] }
            set root $keep
            set L $::lvs_last
            set po [dict get $L pinorder]
            # every term the case does not name must pass: the damage fails its own term alone
            set exp [dict merge {lvs PASS rcx PASS po "" step PASS} $want]
            set ok 1; set why {}
            foreach t {lvs rcx} {
                set v [dict get $L $t]; set e [dict get $exp $t]
                set re [expr {[dict exists $exp ${t}re] ? [dict get $exp ${t}re] : ""}]
                if {$e eq "PASS" ? $v ne "PASS" : !([regexp "^FAIL\\(($e):" $v] && [regexp -- $re $v])} { set ok 0; lappend why "$t: $v (want $e)" }
            }
            set pe [dict get $exp po]
            if {$pe eq "" ? [llength $po] : !([llength $po] == 1 && [regexp -- $pe [lindex $po 0]])} { set ok 0; lappend why "pin order: [expr {[llength $po] ? [join $po { | }] : "PASS"}] (want [expr {$pe eq "" ? "PASS" : $pe}])" }
            set sv [expr {$step ? "PASS" : "FAIL"}]
            if {$sv ne [dict get $exp step]} { set ok 0; lappend why "step $sv (want [dict get $exp step])" }
            if {$ok} { incr nok } else { incr nfail }
            puts [format "%-5s %-22s %s\n      step %s; LVS view %s; R-C view %s; pin order %s%s" [expr {$ok ? "ok" : "FAIL"}] "$tcell $c" $what $sv \
                [dict get $L lvs] [dict get $L rcx] [expr {[llength $po] ? [join $po { | }] : "PASS"}] [expr {$ok ? "" : "\n      WRONG: [join $why {; }]"}]]
        }
    }
    puts [format "test_lvs_gate -tiler %s: %.1f s" $tcells [expr {([clock milliseconds]-$t00)/1e3}]]
    puts "test_lvs_gate: $nok passed, $nfail failed"
    exit [expr {$nfail > 0}]
}
set cell tst_predrv
set d [file join $root build test_lvs]
file delete -force $d; file mkdir $d
::tst::flt::copy_mag $d
set ref [::tst::flt::xschem_lvs $d $cell]
set drc [::tst::flt::magic_check $d $cell]
if {![file exists $d/$cell.spice]} { puts "FAIL  Magic wrote no extraction of $cell ($d/$cell.magic.log)"; exit 1 }
set sp [slurp $d/$cell.spice]

# --- what to plant, found in the extraction ------------------------------------------------
regexp -line "^\\.subckt $cell (.*)\$" $sp -> ports
set ports [string trim $ports]
set devs [regexp -all -line -inline {^X\S+ .*$} $sp]
# internal nets in order of appearance
set internal {}
foreach l $devs { foreach n [lrange $l 1 4] { if {$n ni $ports && $n ni $internal} { lappend internal $n } } }
# a device netgen does not merge with another (no other device on the same nets and model):
# its w is the schematic device's W
set groups {}
foreach l $devs {
    lassign $l - dr g s b m
    dict lappend groups [list [lsort [list $dr $s]] $g $b $m] $l
}
set one ""
dict for {k L} $groups { if {[llength $L] == 1 && [regexp {\mw=([0-9.]+)} [lindex $L 0] -> w0] && [regexp {\ml=([0-9.]+)} [lindex $L 0] -> l0]} { set one [lindex $L 0]; break } }
if {$one eq "" || [llength $internal] < 2 || [llength $ports] < 3} { puts "FAIL  nothing to plant in $d/$cell.spice"; exit 1 }
set dev [lindex $one 0]; set model [lindex $one 5]

# the kit's w and l tolerances of this model (netgen setup file, the section that lists the model)
foreach p {w l} {
    if {[catch {::tst::chk::netgen_tol $model $p} tol($p)]} { puts "FAIL  $tol($p)"; exit 1 }
}
# the kit's manufacturing grid (um): what a layout can draw a w or l on
if {[catch {::tst::chk::mfg_grid} grid]} { puts "FAIL  $grid"; exit 1 }
set gnm [expr {round($grid*1000)}]
# from v0 (nm) in grid steps of sign sgn: the last value netgen passes and the first it fails
# (an edge within 1e-9 of the tolerance would be netgen's rounding to call: an error here)
proc edge {v0 sgn tol} {
    global gnm
    set in $v0
    while {1} {
        set nx [expr {$in + $sgn*$gnm}]
        set dl [delta $nx $v0]
        if {abs($dl - $tol) < 1e-9} { error "grid step [expr {$nx/1000.0}] um sits on the tolerance edge" }
        if {$dl > $tol} break
        set in $nx
    }
    list [format %.3f [expr {$in/1000.0}]] [format %.3f [expr {$nx/1000.0}]]
}
set wnm [expr {round($w0*1000)}]; set lnm [expr {round($l0*1000)}]
lassign [edge $wnm 1 $tol(w)] wup_in wup_out
lassign [edge $wnm -1 $tol(w)] wdn_in wdn_out
lassign [edge $lnm 1 $tol(l)] lup_in lup_out
proc pset {sp dev p v} { regsub -line "^($dev .*\\m$p=)\[0-9.\]+" $sp "\\1[format %.3f $v]" }
proc pct {v v0} { format "%.3f %%" [expr {100*[delta $v $v0]}] }
proc wcase {w} { return "$::dev w $::w0 -> [format %.3f $w] (netgen delta [pct $w $::w0], kit tolerance [expr {100*$::tol(w)}] %, grid $::grid um)" }

# line of device dev with its gate (3rd field) replaced
proc regate {sp dev net} {
    set L {}
    foreach l [split $sp \n] { if {[lindex $l 0] eq $dev} { set l [join [lreplace [split $l] 2 2 $net]] }; lappend L $l }
    join $L \n
}
proc rename {sp map} {
    # word-exact renames, all at once (a swap maps a->b and b->a)
    set out {}
    foreach l [split $sp \n] { lappend out [join [lmap w [split $l] { expr {[dict exists $map $w] ? [dict get $map $w] : $w} }]] }
    join $out \n
}
lassign $internal n1 n2
set gate [lindex $one 2]
set cases [list \
    control  {} PASS "unplanted" {} \
    open     [regate $sp $dev open_node] topology "gate of $dev ($model w=$w0) cut off $gate onto a new node" {} \
    short    [rename $sp [list $n2 $n1]] topology "internal nets $n1 and $n2 merged" {} \
    pinswap  [rename $sp {DL DLB DLB DL}] pins "port labels DL and DLB exchanged" {} \
    pinmiss  [regsub -line "^(\\.subckt $cell .*) D(\\M.*)\$" $sp {\1\2}] pins "port D not a port" {} \
    pinextra [regsub -line "^(\\.subckt $cell .*)\$" $sp {\1 EXTRA}] pins "extra port EXTRA on a floating node" {} \
    pincase  [rename $sp {D d}] pins "port D labelled d" {} \
    w2pct    [pset $sp $dev w [expr {$w0*1.02}]] property "[wcase [expr {$w0*1.02}]] (+2 %)" {\mw circuit1: } \
    wm2pct   [pset $sp $dev w [expr {$w0*0.98}]] property "[wcase [expr {$w0*0.98}]] (-2 %)" {\mw circuit1: } \
    wupout   [pset $sp $dev w $wup_out] property "[wcase $wup_out] (up, first step past)" {\mw circuit1: } \
    wupin    [pset $sp $dev w $wup_in] PASS "[wcase $wup_in] (up, last step inside)" {} \
    wdnout   [pset $sp $dev w $wdn_out] property "[wcase $wdn_out] (down, first step past)" {\mw circuit1: } \
    wdnin    [pset $sp $dev w $wdn_in] PASS "[wcase $wdn_in] (down, last step inside)" {} \
    lout     [pset $sp $dev l $lup_out] property "$dev l $l0 -> $lup_out (netgen delta [pct $lup_out $l0], kit tolerance [expr {100*$tol(l)}] %, first grid step past)" {\ml circuit1: } \
]
if {$lup_in != $l0} {
    lappend cases lin [pset $sp $dev l $lup_in] PASS "$dev l $l0 -> $lup_in (netgen delta [pct $lup_in $l0], last grid step inside)" {}
} else {
    puts "note  l inside: no grid step within the l tolerance of l = $l0 ([expr {100*$tol(l)}] % is [format %.2f [expr {$l0*$tol(l)*1000}]] nm, grid [expr {$grid*1000}] nm); the control is the inside case"
}
# the edge cases must be the closest steps: one grid step apart
foreach {a b} [list $wup_in $wup_out $wdn_out $wdn_in] {
    if {abs(($b-$a) - $grid) > 1e-9} { puts "FAIL  edge cases $a / $b not one grid step apart"; incr nfail }
}

foreach {name text want what re} $cases {
    set cd [file join $d $name]; file mkdir $cd
    if {$name ne "control" && $text eq $sp} { incr nfail; puts "FAIL  $name: plant left the netlist unchanged ($what)"; continue }
    spit $cd/$cell.spice [expr {$name eq "control" ? $sp : "* deliberate test bug (tests/test_lvs_gate.tcl, case $name): $what\n$text"}]
    verdict $name $what [::tst::chk::netgen_lvs $cd/$cell.spice $ref $cell $cd/$cell.lvs.log $cd/$cell.netgen.out] $want $re
}

# --- input the gate cannot judge -----------------------------------------------------------
set gd [file join $d input]; file mkdir $gd
spit $gd/empty.spice ""
spit $gd/half.spice [string range $sp 0 [expr {[string length $sp]/2}]]
foreach {name lay rf want what} [list \
    laymiss $gd/none.spice $ref run "layout netlist missing" \
    layempty $gd/empty.spice $ref run "layout netlist empty" \
    layhalf $gd/half.spice $ref run|topology|pins "layout netlist cut in half (no .ends; the gate judges what netgen made of it)" \
    refmiss $d/$cell.spice $gd/none.spice run "reference netlist missing" \
    refempty $d/$cell.spice $gd/empty.spice run "reference netlist empty" \
] {
    verdict $name $what [::tst::chk::netgen_lvs $lay $rf $cell $gd/$name.lvs.log $gd/$name.netgen.out] $want
}
# the control's log and json, one of them spoilt (lvs_judge as netgen_lvs calls it)
set clog [slurp $d/control/$cell.lvs.log]
set at [string last "Final result:" $clog]
foreach {name log json what} [list \
    nonjson $clog "netgen json \{ \"pins\": \[ not json" "json not JSON" \
    emptyjson $clog "" "json empty" \
    nojson $clog - "json missing" \
    logcut [string range $clog 0 [expr {$at-1}]] [slurp $d/control/$cell.lvs.json] "log cut before its final result" \
    jsoncut10 $clog [string range [set cjs [slurp $d/control/$cell.lvs.json]] 0 end-10] "json cut 10 characters before its end" \
    jsoncut100 $clog [string range $cjs 0 end-100] "json cut 100 characters before its end" \
] {
    spit $gd/$name.lvs.log $log
    if {$json ne "-"} { spit $gd/$name.lvs.json $json }
    verdict $name $what [::tst::chk::lvs_judge $gd/$name.lvs.log $gd/$name.lvs.json] [expr {$name in {logcut nojson} || [string match *json* $name] ? "run" : "run|pins|topology|property"}] \
        [expr {$name eq "logcut" ? "no final result" : "json"}]
}
# the control's json whole, trailing white space dropped (just inside): PASS
spit $gd/jsonwhole.lvs.log $clog; spit $gd/jsonwhole.lvs.json [string trimright $cjs]
verdict jsonwhole "json whole, trailing white space dropped" [::tst::chk::lvs_judge $gd/jsonwhole.lvs.log $gd/jsonwhole.lvs.json] PASS
# the committed fixtures (tests/fixtures/README.md): logs renamed .txt (*.log is ignored)
if {[set fx [dict get $opts -fixtures]] ne ""} {
    file mkdir $fx
    foreach {name f} {control match pinextra pin_extra pinswap pin_swap open net_open short net_short w2pct property_w2pct} {
        file copy -force $d/$name/$cell.lvs.log $fx/$f.lvs.txt
        file copy -force $d/$name/$cell.lvs.json $fx/$f.lvs.json
    }
    puts "fixtures written to $fx"
}
puts [format "test_lvs_gate: %.1f s" [expr {([clock milliseconds]-$t00)/1e3}]]
puts "test_lvs_gate: $nok passed, $nfail failed"
exit [expr {$nfail > 0}]
