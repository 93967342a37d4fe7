# Helpers shared by the planted-fault procs (tests/faults/*.tcl). Plain tclsh.
#   ::tst::flt::root                     repository root
#   ::tst::flt::fdir name                fresh build/faults/<name>/ (deleted and re-made)
#   ::tst::flt::magic dir script log     run Magic batch (kit magicrc) on a script text, cwd dir
#   ::tst::flt::mark c what text         text with a first line saying it is a deliberate test bug
#   ::tst::flt::plant dir script log what  ::tst::flt::magic on a plant script, marked (mark #)
#   ::tst::flt::copy_mag dir             copy every mag/*.mag into dir/mag/ (the planted copy)
#   ::tst::flt::magic_check dir cell     extract (ext2spice lvs) + GDS + drc(full) of dir/mag/cell
#   ::tst::flt::klayout dir cell         kit sky130A_mr.drc (feol beol offgrid) -> {category count}
#   ::tst::flt::lvs dir lay cell ref     the LVS gate (netgen, kit setup, lvs_judge) -> dict (see lvs_class)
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

# Every plant (a patch applied to a copy) says in its first line that it is a deliberate test bug:
# c is the comment leader of the text's format (# Tcl, * SPICE).
proc ::tst::flt::mark {c what text} {
    return "$c deliberate test bug (tests/faults): $what -- planted into a copy under build/faults/, never into the product\n$text"
}
# the text without its mark line (to compare a plant with what it was made from)
proc ::tst::flt::unmark {text} {
    if {![string match "? deliberate test bug (tests/faults)*" $text]} { error "unmark: the plant has no mark line" }
    return [string range $text [expr {[string first \n $text] + 1}] end]
}
proc ::tst::flt::plant {dir script log what} { magic $dir [mark # $what $script] $log }
proc ::tst::flt::magic {dir script log} {
    variable tech
    # a marked plant script keeps its mark as the first line
    set head ""
    if {[string match "# deliberate test bug*" $script]} { set i [string first \n $script]; set head [string range $script 0 $i]; set script [string range $script $i+1 end] }
    spit $log.tcl "${head}cd [list $dir]\n$script\nquit -noprompt\n"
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
puts "RESULT cellbox [box values]"
extract path @D@
extract all
ext2spice lvs
ext2spice -p @D@ -o @D@/@C@.spice
gds write @D@/@C@.gds
drc style drc(full)
drc check
drc catchup
puts "RESULT drc [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RESULT why [llength $boxes] $rule :: [lrange $boxes 0 2]" }
}] $dir/$cell.magic.log]
    return [::tst::chk::magic_drc $txt]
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

# netgen LVS through the gate's own invocation and judge (layout/lib/checks.tcl
# ::tst::chk::netgen_lvs / lvs_judge) -> dict judge (PASS or FAIL(kind: reason)) class
#   clean (judge PASS) | property (matched uniquely, property errors only) | topology (nets,
#   devices or pins differ) | run (netgen did not finish) ; detail: the judge's reason
proc ::tst::flt::lvs {dir lay cell ref} {
    set log $dir/$cell.lvs.log
    return [lvs_class [::tst::chk::netgen_lvs $lay $ref $cell $log $dir/$cell.netgen.out]]
}
proc ::tst::flt::lvs_class {judge} {
    if {$judge eq "PASS"} { set class clean } elseif {![regexp {^FAIL\((\w+):} $judge -> k]} { set class run } else {
        set class [dict get {property property topology topology pins topology run run} $k]
    }
    return [dict create judge $judge class $class detail $judge]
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
# LVS of both copies against ref, judged by the LVS gate (lvs_judge): a layout fault is
# CAUGHT when the control PASSes and the planted copy FAILs with the expected kind
# (property | topology, where topology takes the judge's topology and pins kinds)
proc ::tst::flt::lvs_verdict {name d ctl cell ref applied want} {
    set l0 [lvs $ctl $ctl/$cell.spice $cell $ref]
    set l1 [lvs $d $d/$cell.spice $cell $ref]
    set exp [dict get {property "property error (w), no topology mismatch" topology "net/pin mismatch (topology), not a property error"} $want]
    result $name "netgen LVS vs xschem (lvs_judge)" "FAIL: $exp; control PASS" \
        "control [dict get $l0 judge]; planted ($applied): [dict get $l1 judge]" \
        [expr {[dict get $l0 judge] eq "PASS" && [string match FAIL* [dict get $l1 judge]] && [dict get $l1 class] eq $want}]
}
