#!/usr/bin/env tclsh
# Planted faults (issue 6): each fault is planted into a copy under build/faults/<fault>/
# (never into the sources), the plant is verified (error = the fault line says ERROR, and
# counts as MISSED), the check that must catch it runs, and the fault is CAUGHT only if the
# check fails for the expected reason. One line per fault:
#   fault | check | expected | observed | CAUGHT / MISSED / PENDING
# Exit 1 on any MISSED (or ERROR); PENDING faults (need parts of the flow that do not exist
# yet) are listed and do not fail the run.
#   tclsh tests/faults/faults.tcl ?-only {ids}? ?-jobs 3? ?-rcxform short|long?
# ids: 4 5 6 2l 1s 2s 3s 1l 3l 7d 7g (default: all). The schematic faults (1s 2s 3s) and the
# extracted-layout faults (1l 3l) run the tran bench at tt 27 C 1.8 V on the faulted netlist,
# at most -jobs at a time (longest first), and are judged by tests/check_spec.tcl (limits of
# spec/spec.tcl). -rcxform (1l, 3l; see rcx.tcl): long = the whole R-C view of the re-tiled
# instance (~45 min per run today), short = schematic top with the extracted planted slice.
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
foreach f {drc_spacing lvs_size lvs_short lvs_open sch rcx structure pending} { source $here/$f.tcl }
source $::tst::flt::root/spec/spec.tcl
source $::tst::flt::root/spec/unmet.tcl
cd $::tst::flt::root

set opts [dict create -only {4 5 6 2l 1s 1c 1a 2s 3s 1l 1la 3l 7d 7g} -jobs 3 -rcxform long]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "unknown option $k ($argv); usage: faults.tcl ?-only {ids}? ?-jobs N? ?-rcxform short|long?"; exit 2 }
    dict set opts $k $v
}
set only [dict get $opts -only]
set t00 [clock milliseconds]
set lines {}

# A fault the unmet list names as missed: MISSED -> XMISS (listed), CAUGHT -> stays CAUGHT but
# the list is stale (recorded; the run fails).
proc listed {id x} {
    set e [lmap e [::tst::unmet::entries] {expr {[dict get $e kind] eq "fault" && [dict get $e fault] eq $id ? $e : [continue]}}]
    # a plant or bench that did not run is never excused by the list
    if {![llength $e] || [regexp {^(ERROR|bench did not finish)} [dict get $x observed]]} { return $x }
    set eid [dict get [lindex $e 0] id]
    if {[dict get $x verdict] eq "MISSED"} {
        dict set x verdict XMISS
        ::tst::unmet::record $eid XMISS "[dict get $x observed]"
    } elseif {[dict get $x verdict] eq "CAUGHT"} {
        dict set x stale $eid
        dict set x observed "[dict get $x observed] -- on the unmet list as missed ($eid): update spec/unmet.tcl"
        ::tst::unmet::record $eid CAUGHT "[dict get $x observed]"
    }
    return $x
}
proc guarded {id name check expected body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} r]} {
        set r [list [::tst::flt::result $name $check $expected "ERROR (plant or check did not run): [lindex [split $r \n] 0]" 0]]
    }
    foreach x $r { set x [listed $id $x]; dict set x secs [format %.0f [expr {([clock milliseconds]-$t0)/1e3}]]; lappend ::lines $x; show $x }
}
proc show {x} {
    puts [format "%-8s %-44s | %s | expected: %s | observed: %s (%ss)" [dict get $x verdict] [dict get $x fault] \
        [dict get $x check] [dict get $x expected] [dict get $x observed] [expr {[dict exists $x secs] ? [dict get $x secs] : "-"}]]
    flush stdout
}

# --- layout faults (seconds each) ---------------------------------------------------------
if {"4" in $only} {
    guarded 4 "4 metal1 spacing cut" "Magic drc(full) + KLayout" "met1.2 / m1.2" { ::tst::flt::drc::run f4_drc_spacing tst_predrv }
}
if {"5" in $only} {
    guarded 5 "5 MT mis-sized in layout" "netgen LVS" "property error" { ::tst::flt::size::run f5_lvs_size tst_slice tail.w 1.5 }
}
if {"6" in $only} {
    guarded 6 "6 TXP-TXN short in layout" "netgen LVS" "net/pin mismatch" { ::tst::flt::short::run f6_lvs_short tst_slice TXP TXN }
}
if {"2l" in $only} {
    guarded 2l "2-layout VB opened" "netgen LVS" "net/pin mismatch" { ::tst::flt::open::run f2l_lvs_vbopen tst_cmfb VB }
}

# --- simulated faults: plant all (schematic netlist copies; layout copies re-tiled and
# extracted), then the tran benches in parallel -------------------------------------------
set schf {
    1s sch1_psrc_tile  {plant_psrc_half {XMPP XMPN} XS1} "1-sch ONE slice tile (XS1 of 4) with both PMOS sources at half width"
    1c sch1c_psrc_one  {plant_psrc_half XMPP XS1}        "1-sch ONE slice tile (XS1 of 4), only its TXP-side PMOS source at half width"
    1a sch1a_psrc_all  {plant_psrc_half {XMPP XMPN} *}   "1-sch all 4 slice tiles' PMOS sources at half width (extra)"
    2s sch2_vb_open    plant_vb_open    "2-sch CMFB feedback net VB opened"
    3s sch3_cbot       plant_cbot_slip  "3-sch Cbottom digit transposition in the compiler's sizing"
}
set bench0 {tran tst_tx_s4_l1 tt 27 1.8}
set jobs {}
foreach {id f p name} $schf {
    if {$id ni $only} continue
    set d [::tst::flt::fdir $f]
    if {[catch {::tst::flt::sch::[lindex $p 0] $d {*}[lrange $p 1 end]} plan]} {
        set x [::tst::flt::result $name "tran tt 27 1.8 + check_spec" "-" "ERROR (plant): [lindex [split $plan \n] 0]" 0]
        lappend lines $x; show $x; continue
    }
    lappend jobs [list $id $f $name $d $plan [concat $bench0 -dutnet $d/dut.spice -rundir $d/sim] 0]
}
set rform [dict get $opts -rcxform]
if {$rform ni {short long}} { puts stderr "-rcxform short|long, got $rform"; exit 2 }
set layf {
    1l  lay1_psrc_tile psrc_tile "1-layout ONE slice tile (XS1 of 4) a half-width PMOS variant leaf cell (s4_l1)"
    1la lay1_psrc_half psrc_half "1-layout tst_slice PMOS sources at half width (s4_l1, all 4 slice tiles, extra)"
    3l  lay3_cbot      cbot      "3-layout Cbottom mis-sized in the tst_slice layout (s4_l1)"
}
foreach {id f p name} $layf {
    if {$id ni $only} continue
    set tp0 [clock milliseconds]
    # the one-tile fault is in the lane, not in the shared slice cell: whole R-C view only
    set rform [expr {$id eq "1l" ? "long" : [dict get $opts -rcxform]}]
    if {[catch {
        set d [::tst::flt::fdir $f]
        set plan [::tst::flt::rcx::plan_$p $d]
        if {$rform eq "long"} {
            set args [concat $bench0 -source rcx -dutnet [dict get $plan views]/tst_tx_s4_l1.rcx.spice -rundir $d/sim]
            dict append plan applied "; bench on the whole R-C view (long form)"
            dict set plan check "re-tile, whole R-C view, tran tt 27 1.8"
        } else {
            set cx [::tst::flt::rcx::cextract $d/tree $d/tree]
            # the C-extracted slice holds the same devices as the planted tile's LVS view
            if {[lsort [::tst::flt::rcx::devices $cx]] ne [lsort [::tst::flt::rcx::devices [dict get $plan views]/lvs/tst_slice.spice]]} {
                error "C-extracted tst_slice ($cx) differs in devices from the re-tiled view"
            }
            set users [::tst::flt::rcx::mixed $cx $d/dut.spice]
            set args [concat $bench0 -dutnet $d/dut.spice -rundir $d/sim]
            dict append plan applied "; bench on the schematic top with the planted slice C-extracted in its $users slice instance(s) (short form)"
            dict set plan check "re-tile, slice C-extracted in the schematic top, tran tt 27 1.8"
        }
    } e]} {
        set x [::tst::flt::result "$name \[$rform\]" "re-tile + extract + tran + check_spec" "-" "ERROR (plant): [lindex [split $e \n] 0]" 0]
        lappend lines $x; show $x; continue
    }
    puts "planted $id in [format %.0f [expr {([clock milliseconds]-$tp0)/1e3}]] s: [dict get $plan applied]"; flush stdout
    lappend jobs [list $id $f "$name \[$rform\]" $d $plan $args [expr {$rform eq "long" ? 2 : 1}]]
}
# longest first (whole R-C view, then the extracted-slice runs), then the rest in order
set jobs [lsort -integer -decreasing -index 6 $jobs]
# expected failure per row: swing must fail below its minimum; vocm out of its band;
# eye_h below its minimum
proc sch_judge {name d plan} {
    set res $d/sim/results.tcl
    set rows [dict get $plan rows]
    set check "[expr {[dict exists $plan check] ? [dict get $plan check] : "tran tt 27 1.8"}] + check_spec rows [join $rows /]"
    set exp [join [lmap r $rows { set s [::tst::spec::row $r]; format "%s FAIL (limit %s)" $r [::tst::flt::limtext $s] }] " or "]
    if {![file exists $res]} {
        return [::tst::flt::result $name $check $exp "bench did not finish ([lindex [split [string trim [::tst::flt::tail $d/bench.log]] \n] end])" 0]
    }
    source $res
    set obs {}; set caught 0
    foreach r $rows {
        set s [::tst::spec::row $r]
        set v [dict get $result lane0 [dict get $s key]]
        set c [::tst::flt::spec_row $res $r]
        set dir [expr {[dict get $s min] ne "" && $v < [dict get $s min] ? "below min" : ([dict get $s max] ne "" && $v > [dict get $s max] ? "above max" : "inside")}]
        lappend obs [format "%s %.4g %s (%s) -> check_spec %s" $r [expr {$v*[dict get $s scale]}] [dict get $s unit] $dir [dict get $c status]]
        set want [expr {$r eq "vocm" ? ($dir ne "inside") : ($dir eq "below min")}]
        if {[dict get $c status] eq "FAIL" && $want} { set caught 1 }
    }
    return [::tst::flt::result $name $check $exp "[dict get $plan applied]; [join $obs {; }]" $caught]
}
proc ::tst::flt::limtext {s} { return "[::tst::unmet::limit_text $s] [dict get $s unit]" }
proc ::tst::flt::tail {f} { if {[file exists $f]} { string range [::tst::flt::slurp $f] end-300 end } else { return "" } }

# one ngspice thread per deck (::tst::ng::spiceinit): the benches run side by side
set running 0; set queue $jobs; set done 0
proc start_next {} {
    global queue running
    if {![llength $queue]} return
    set queue [lassign $queue j]
    lassign $j id f name d plan args
    set ::t0($id) [clock milliseconds]
    set fh [open "|tclsh bench/run.tcl $args 2>@1" r]
    set ::log($id) [open $d/bench.log w]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list job_event $fh $j]
    incr running
}
proc job_event {fh j} {
    lassign $j id f name d plan args
    puts -nonewline $::log($id) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    close $::log($id)
    set x [listed $id [sch_judge $name $d $plan]]
    dict set x secs [format %.0f [expr {([clock milliseconds]-$::t0($id))/1e3}]]
    lappend ::lines $x; show $x
    incr ::running -1; incr ::done
    start_next
    if {$::done == [llength $::jobs]} { set ::alldone 1 }
}
if {[llength $jobs]} {
    for {set k 0} {$k < [dict get $opts -jobs]} {incr k} { start_next }
    vwait ::alldone
}

# --- layout faults that need the tiler's later parts --------------------------------------
foreach x [::tst::flt::pending::run $only] { lappend lines $x; show $x }

set n [dict create CAUGHT 0 MISSED 0 XMISS 0 PENDING 0]
set nstale 0
foreach x $lines { dict incr n [dict get $x verdict]; if {[dict exists $x stale]} { incr nstale } }
puts [format "faults: %d caught, %d missed, %d missed and on the unmet list (XMISS), %d pending, %d caught but listed as missed; %.0f s" \
    [dict get $n CAUGHT] [dict get $n MISSED] [dict get $n XMISS] [dict get $n PENDING] $nstale [expr {([clock milliseconds]-$t00)/1e3}]]
exit [expr {[dict get $n MISSED] + $nstale > 0}]
