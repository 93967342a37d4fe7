#!/usr/bin/env tclsh
# What sets the swing's mismatch sigma: a fixed-seed Monte Carlo of the static swing deck
# (bench/lib/static.tcl) in which only one matched group of devices carries mismatch.
#   tclsh bench/mc_groups.tcl ?-dut tst_tx_s4_l1? ?-source schematic|rcx? ?-at {tt 27 1.8}?
#       ?-runs 30? ?-seed 1? ?-groups {all replica ...}? ?-out build/reports/mc_groups?
# The kit draws a device's mismatch as AGAUSS(0,1,1)/sqrt(w*l*mult) (MOS threshold, resistor sheet
# and head, MIM area); `mult` scales nothing else (`m` is the multiplier). A group is left without
# mismatch by writing mult=1e12 on every device outside it in a copy of the netlist (m kept), so the
# devices and the operating point are those of the view. The mismatch models are the condition's
# section with MC_MM_SWITCH=1 after it (the kit's *_mm sections do the same).
# Groups (the schematic's subckt and instance names, compiler/cells/cells.tcl): `all` (every device,
# the view as it is) and `none` (no device: the spread must be zero); on the flat R-C view only these
# two (its devices carry no names of their roles).
# Writes OUT/<dut>_<source>_<condition>.md (per group: runs, mean, sigma in mV and %, share of the
# all-group variance) and .dat (one line per run); exit 1 when a run fails or prints no figure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
source [file join $root compiler lib sizing.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib dut.tcl]
source [file join $root bench lib static.tcl]

namespace eval ::tst::mcg {
    # group -> {subckt instance-regexp ..}
    variable groups {
        replica {tst_bias {^XMR$}}
        replica_vbref {tst_bias {^XMR2$}}
        rref {tst_bias {^XRR\d+$}}
        vxdiv {tst_bias {^XRX[TB]\d+$}}
        bgr {tst_bgr {.}}
        ota {tst_bias {^XM[1-4]$|^XMT$|^XMB$|^XRB$}}
        tailref {tst_bias {^XMTR$|^XCBR$}}
        src {tst_slice {^XMP[PN]$}}
        tail {tst_slice {^XMT$}}
        slice_gate {tst_slice {^XSW[PN]$|^XC[TB][PN]$|^XKP[PN]$}}
        term {tst_term {.}}
        cmfb {tst_cmfb {.}}
        vcmref {tst_vcmref {.}}
    }
}
# Does device inst of subckt sub belong to group g? (`other`: no named group holds it)
proc ::tst::mcg::member {g sub inst} {
    variable groups
    if {$g eq "all"} { return 1 }
    if {$g eq "none"} { return 0 }
    if {$g eq "other"} {
        dict for {n d} $groups { if {[member $n $sub $inst]} { return 0 } }
        return 1
    }
    foreach {s re} [dict get $groups $g] { if {$s eq $sub && [regexp -- $re $inst]} { return 1 } }
    return 0
}
# The netlist text with mult=1e12 on every kit device outside group g; returns {text nkept nkilled}.
proc ::tst::mcg::isolate {txt g} {
    set txt [regsub -all {\n\+} $txt " "]
    set out {}; set sub ""; set nk 0; set nx 0
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> sub]} { lappend out $l; continue }
        if {[regexp -nocase {^\.ends} $l]} { set sub ""; lappend out $l; continue }
        if {[regexp -nocase {^(x\S+)\s.*sky130_fd_pr__} $l -> inst]} {
            # a MIM capacitor's line has no mult= (its subckt's default is 1)
            if {[member $g $sub $inst]} { incr nk } elseif {[regexp {\smult=\S+} $l]} { regsub {\smult=\S+} $l { mult=1e12} l; incr nx } \
            else { append l " mult=1e12"; incr nx }
        }
        lappend out $l
    }
    list [join $out \n] $nk $nx
}
proc ::tst::mcg::stats {vs} {
    set n [llength $vs]
    set m [expr {[::tcl::mathop::+ 0.0 {*}$vs]/$n}]
    set s 0.0
    foreach v $vs { set s [expr {$s + ($v-$m)**2}] }
    list $n $m [expr {$n > 1 ? sqrt($s/($n-1)) : 0.0}] [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs]
}

proc ::tst::mcg::main {argv} {
    global root
    variable groups
    set o [dict create -dut tst_tx_s4_l1 -source schematic -at {tt 27 1.8} -runs 30 -seed 1 -groups "" \
        -out [file join $root build reports mc_groups]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "mc_groups: error: unknown option $k"; exit 2 }
        dict set o $k $v
    }
    set dut [dict get $o -dut]; set src [dict get $o -source]
    lassign [dict get $o -at] corner temp vdd
    if {[catch {::tst::ng::check_corner $corner; ::tst::ng::modellib; ::tst::dut::netlist $dut $src} net]} {
        puts stderr "mc_groups: error: $net"; exit 1
    }
    set G [dict get $o -groups]
    if {$G eq ""} { set G [expr {$src eq "rcx" ? {all none} : [concat all none [dict keys $groups] other]}] }
    foreach g $G { if {$g ni [concat all none other [dict keys $groups]]} { puts stderr "mc_groups: error: unknown group $g"; exit 2 } }
    # a group the design does not have (the VX divider before tst_bgr, tst_bgr before it) is left out
    # of the default list; named on the command line it fails below
    if {[dict get $o -groups] eq ""} {
        set txt0 [::tst::sp::readinc $net]
        set G [lmap g $G {expr {$g in {all none other} || [lindex [isolate $txt0 $g] 1] > 0 ? $g : [continue]}}]
    }
    if {$src eq "rcx" && [llength [lsearch -all -inline -not -regexp $G {^(all|none)$}]]} {
        puts stderr "mc_groups: error: the flat R-C view has only the groups all and none"; exit 2
    }
    set cond [join [list $corner $temp $vdd] _]
    set base [file join $root build mc_groups $dut $src $cond]
    set txt [::tst::sp::readinc $net]
    set decks {}; set jobs {}
    foreach g $G {
        lassign [isolate $txt $g] gt nk nx
        if {$g ni {none other} && $nk == 0} { puts stderr "mc_groups: error: group $g holds no device of $dut"; exit 1 }
        set gd [file join $base $g]
        file mkdir $gd
        set fh [open [file join $gd dut.spice] w]; puts $fh $gt; close $fh
        dict set counts $g [list $nk $nx]
        for {set i 0} {$i < [dict get $o -runs]} {incr i} {
            set seed [expr {[dict get $o -seed] + $i}]
            set rd [file join $gd seed$seed]; file mkdir $rd
            set L [::tst::static::deck $dut [file join $gd dut.spice] $corner $temp $vdd \
                [list ".param MC_MM_SWITCH=1" ".option seed=$seed"] $net]
            set fh [open [file join $rd static.sp] w]; puts $fh [join $L \n]; close $fh
            lappend decks [file join $rd static.sp]; lappend jobs [list $g $seed]
        }
    }
    set t0 [clock milliseconds]
    if {[catch {::tst::ng::run_parallel $decks} outs]} { puts stderr "mc_groups: error: $outs"; exit 1 }
    set bad 0; set data [dict create]; set dat {}
    foreach j $jobs d $decks lg $outs {
        lassign $j g seed
        if {![regexp {RESULT vod=(\S+) vcm=(\S+) idd=(\S+)} $lg -> vod vcm idd] || ![string is double -strict $vod]} {
            incr bad; puts "mc_groups: run $g seed $seed printed no figure ([file dirname $d])"; continue
        }
        dict lappend data $g [list $vod $vcm $idd]
        lappend dat "$g $seed $vod $vcm $idd"
    }
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    file mkdir [dict get $o -out]
    set pre [file join [dict get $o -out] ${dut}_${src}_$cond]
    set fh [open $pre.dat w]; puts $fh "# group seed vod vcm idd (V, V, A): $dut $src $corner $temp C $vdd V"; puts $fh [join $dat \n]; close $fh
    set all ""
    if {[dict exists $data all]} { lassign [stats [lmap r [dict get $data all] {lindex $r 0}]] - - all }
    set md [list "Swing mismatch by group, $dut $src, $corner $temp C $vdd V: static deck (bench/lib/static.tcl), [dict get $o -runs] runs per group, seeds [dict get $o -seed].., [clock format [clock seconds] -format %Y-%m-%d -gmt 1], $dt s wall" "" \
        "| group | devices with mismatch | runs | swing mean (mV) | sigma (mV) | sigma (% of mean) | share of the all-group variance | VOCM sigma (mV) | supply sigma (uA) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set sumv 0.0
    foreach g $G {
        if {![dict exists $data $g]} { lappend md "| $g | | 0 | no run | | | | | |"; continue }
        set R [dict get $data $g]
        lassign [stats [lmap r $R {lindex $r 0}]] n m s
        lassign [stats [lmap r $R {lindex $r 1}]] - - sc
        lassign [stats [lmap r $R {lindex $r 2}]] - - si
        set share [expr {$all ne "" && $all > 0 ? [format %.1f%% [expr {100.0*$s*$s/($all*$all)}]] : "-"}]
        if {$g ni {all none}} { set sumv [expr {$sumv + $s*$s}] }
        lappend md [format "| %s | %d | %d | %.2f | %.3f | %.3f | %s | %.3f | %.2f |" $g [lindex [dict get $counts $g] 0] $n \
            [expr {$m*1e3}] [expr {$s*1e3}] [expr {100.0*$s/$m}] $share [expr {$sc*1e3}] [expr {$si*1e6}]]
        puts [format "MCG %s n=%d mean=%.2fmV sigma=%.3fmV (%.3f%%) share=%s" $g $n [expr {$m*1e3}] [expr {$s*1e3}] [expr {100.0*$s/$m}] $share]
    }
    if {$all ne "" && [llength $G] > 2} {
        lappend md "" [format "Root of the sum of the single-group variances: %.3f mV against %.3f mV with every group at once." [expr {sqrt($sumv)*1e3}] [expr {$all*1e3}]]
    }
    set fh [open $pre.md w]; puts $fh [join $md \n]; close $fh
    puts "mc_groups -> $pre.md ($bad failed)"
    exit [expr {$bad > 0}]
}
::tst::mcg::main $argv
