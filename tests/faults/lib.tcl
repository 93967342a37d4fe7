# Helpers shared by the planted-fault procs (tests/faults/*.tcl). Plain tclsh.
#   ::tst::flt::root                     repository root
#   ::tst::flt::fdir name                fresh build/faults/<name>/ (deleted and re-made)
#   ::tst::flt::magic dir script log     run Magic batch (kit magicrc) on a script text, cwd dir
#   ::tst::flt::copy_mag dir             copy every mag/*.mag into dir/mag/ (the planted copy)
#   ::tst::flt::magic_check dir cell     extract (ext2spice lvs) + GDS + drc(full) of dir/mag/cell
#   ::tst::flt::klayout dir cell         kit sky130A_mr.drc (feol beol offgrid) -> {category count}
#   ::tst::flt::lvs dir cell ref         netgen with the kit setup -> dict (see lvs_class)
#   ::tst::flt::xschem_lvs dir cell      xschem LVS netlist of xschem/<cell>.sch into dir
#   ::tst::flt::spec_row file row        check_spec.tcl on one results file, one row -> dict
#   ::tst::flt::result fault check expected observed caught
source [file join [file dirname [file normalize [info script]]] .. .. layout lib checks.tcl]
namespace eval ::tst::flt {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tech [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/sky130A/libs.tech
}
proc ::tst::flt::slurp {f} { ::tst::chk::slurp $f }
proc ::tst::flt::spit {f t} { ::tst::chk::spit $f $t }

proc ::tst::flt::fdir {name} {
    variable root
    set d [file join $root build faults $name]
    file delete -force $d
    file mkdir $d
    return $d
}

proc ::tst::flt::result {fault check expected observed caught} {
    dict create fault $fault check $check expected $expected observed $observed \
        verdict [expr {$caught eq "PENDING" ? "PENDING" : ($caught ? "CAUGHT" : "MISSED")}]
}

proc ::tst::flt::magic {dir script log} {
    variable tech
    spit $log.tcl "cd [list $dir]\n$script\nquit -noprompt\n"
    catch {exec magic -dnull -noconsole -rcfile $tech/magic/sky130A.magicrc $log.tcl </dev/null 2>@1} txt
    spit $log $txt
    return $txt
}

proc ::tst::flt::copy_mag {dir} {
    variable root
    file mkdir $dir/mag
    foreach f [glob -directory $root/mag *.mag] { file copy -force $f $dir/mag/ }
}

# Magic side of a leaf-cell check on dir/mag/<cell>.mag: LVS netlist dir/<cell>.spice,
# GDS dir/<cell>.gds, drc(full) -> dict {count N why {rule count ...}}
proc ::tst::flt::magic_check {dir cell} {
    set txt [magic $dir/mag [string map [list @C@ $cell @D@ $dir] {
load @C@ -silent
select top cell
extract path @D@
extract all
ext2spice lvs
ext2spice -p @D@ -o @D@/@C@.spice
gds write @D@/@C@.gds
drc style drc(full)
drc check
drc catchup
puts "RESULT drc [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RESULT why [llength $boxes] :: $rule" }
}] $dir/$cell.magic.log]
    set n -1; regexp {RESULT drc (\d+)} $txt -> n
    set why {}
    foreach {- c r} [regexp -all -line -inline {^RESULT why (\d+) :: (.*)$} $txt] { dict set why $r $c }
    return [dict create count $n why $why]
}

proc ::tst::flt::klayout {dir cell} {
    variable tech
    file delete $dir/$cell.lyrdb
    catch {exec klayout -b -r $tech/klayout/drc/sky130A_mr.drc -rd input=$dir/$cell.gds -rd report=$dir/$cell.lyrdb \
        -rd top_cell=$cell -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >$dir/$cell.klayout.log 2>@1}
    if {![file exists $dir/$cell.lyrdb]} { error "klayout wrote no report ($dir/$cell.klayout.log)" }
    return [::tst::chk::lyrdb_cats $dir/$cell.lyrdb]
}

proc ::tst::flt::xschem_lvs {dir cell} {
    variable root
    file delete $dir/${cell}_lvs.spice
    catch {exec sh -c "cd [list $root/xschem] && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set lvs_netlist 1' -o [list $dir] -N ${cell}_lvs.spice $cell.sch" >$dir/xschem.log 2>@1}
    set f $dir/${cell}_lvs.spice
    if {![file exists $f] || [string match *IS\ MISSING* [slurp $f]]} { error "xschem: no LVS netlist of $cell" }
    return $f
}

# netgen LVS, then the kind of failure:
#   class clean | property (matched uniquely, property errors only) | topology (nets/devices
#   or pins differ) ; summary: the final result line plus the first property / pin / net lines
proc ::tst::flt::lvs {dir lay cell ref} {
    variable tech
    set log $dir/$cell.lvs.log
    file delete $log $dir/$cell.lvs.json
    catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $tech/netgen/sky130A_setup.tcl $log -json >$dir/$cell.netgen.out 2>@1}
    if {![file exists $log]} { error "netgen wrote no log ($dir/$cell.netgen.out)" }
    return [lvs_class $log]
}
proc ::tst::flt::lvs_class {log} {
    set t [slurp $log]
    set final [string trim [string range $t [string last "Final result:" $t] end]]
    set first [lindex [split $final \n] 0]
    set props [regexp -all -line -inline {^.*\(delta=.*$} $t]
    set disc [regexp -all -line -inline {^.*disconnected node.*$} $t]
    set nopin [regexp -all -line -inline {^.*(no matching pin|\(no pin,).*$} $t]
    set nonet [regexp -all -line -inline {^.*\(no matching net\).*$} $t]
    set nnets ""; regexp -line {^Number of nets: (\d+)[^|]*\|Number of nets: (\d+)} $t -> na nb
    set topo [regexp -nocase {do not match|failed pin matching|mismatch} $final]
    set uniq [string match "*Circuits match uniquely.*" $final]
    if {$uniq && !$topo && [regexp -nocase {property errors} $final]} {
        set class property
    } elseif {$uniq && !$topo} {
        set class clean
    } else {
        set class topology
    }
    set detail $first
    if {[llength $props]} { append detail "; [string trim [lindex $props 0]]" }
    if {[info exists na] && $na != $nb} { append detail "; nets layout $na / schematic $nb" }
    if {[llength $nonet]} { append detail "; [llength $nonet] unmatched net(s): [string trim [regsub -all {\s+} [lindex $nonet 0] { }]]" }
    if {[llength $nopin]} { append detail "; [llength $nopin] unmatched pin(s): [string trim [regsub -all {\s+} [lindex $nopin 0] { }]]" }
    if {[llength $disc]} { append detail "; [string trim [lindex $disc 0]]" }
    return [dict create class $class detail $detail props [llength $props]]
}

# One spec row of tests/check_spec.tcl on one bench result: the row's limit text, measured
# value and status come from the checker itself (limits of spec/spec.tcl, nothing retyped).
proc ::tst::flt::spec_row {resfile row {dut tst_tx_s4_l1}} {
    variable root
    set res [file rootname $resfile].list.tcl
    source $resfile
    spit $res [list set results [list $result]]
    # source "fault": a planted copy is judged by the table alone, never by the unmet list
    catch {exec tclsh $root/tests/check_spec.tcl -dut $dut -source fault -results $res -rows $row} out
    foreach line [split $out \n] {
        if {[lindex $line 0] eq $row} {
            # columns: id name... limit min typ max margin worst status
            set status [expr {[regexp {\m(PASS|FAIL|INFO)\M} $line -> s] ? $s : "?"}]
            return [dict create line [regsub -all {\s+} [string trim $line] " "] status $status]
        }
    }
    return [dict create line "checker printed no row $row: [string range $out 0 200]" status ?]
}

# Layout faults: build/faults/<fault>/ (planted copy of mag/) and .../control/ (unplanted copy)
proc ::tst::flt::layout_setup {fault} {
    set d [fdir $fault]
    set ctl [file join $d control]; file mkdir $ctl
    copy_mag $ctl
    copy_mag $d
    return [list $d $ctl]
}
# schematic LVS reference + Magic extraction (and DRC) of both copies; returns the reference
proc ::tst::flt::extract_both {d ctl cell} {
    set ref [xschem_lvs $d $cell]
    set c0 [magic_check $ctl $cell]
    set c1 [magic_check $d $cell]
    return [list $ref $c0 $c1]
}
# LVS of both copies against ref: a layout fault is CAUGHT when the control is clean and
# the planted copy fails in the expected class (property | topology)
proc ::tst::flt::lvs_verdict {name d ctl cell ref applied want} {
    set l0 [lvs $ctl $ctl/$cell.spice $cell $ref]
    set l1 [lvs $d $d/$cell.spice $cell $ref]
    set exp [dict get {property "property error (w), no topology mismatch" topology "net/pin mismatch (topology), not a property error"} $want]
    result $name "netgen LVS vs xschem" "$exp; control clean" \
        "control LVS [dict get $l0 class]; planted ($applied): [dict get $l1 class]: [dict get $l1 detail]" \
        [expr {[dict get $l0 class] eq "clean" && [dict get $l1 class] eq $want}]
}
