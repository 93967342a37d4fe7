# Leaf-cell check: for each leaf cell with a layout script (layout/cells/<cell>.tcl):
#   (a) run the script in Magic batch -> mag/<cell>.mag (committed source) + device subcells
#   (b) reload mag/<cell>.mag, Magic drc(full): error count must be 0 (rules from listall why)
#   (c) GDS -> build/leaf/<cell>.gds, kit KLayout deck sky130A_mr.drc (feol beol offgrid): 0 items
#   (d) Magic ext2spice lvs vs the xschem LVS netlist of xschem/<cell>.sch, netgen with the kit
#       setup: "Circuits match uniquely", no property errors, equal pin lists (log + json)
#   (e) device sizes: the schematic is generated from spec/sizing.tcl (tests/check_generated.tcl
#       checks the committed schematics equal the generated ones), so netgen's property check
#       (w, l, nf, m of every device) against it IS the drawn-size vs sizing check.
#   (f) PNG of the cell -> build/leaf/<cell>.png (KLayout, headless)
#   (g) one line per cell; exit 1 if any cell fails or (without -only) has no script.
# Usage: tclsh layout/leafcheck.tcl ?-only {cell ...}? ?-noscript 1? ?-drawonly 1?
#   -noscript 1: check the committed mag/<cell>.mag without re-running the script.
#   -drawonly 1: only (a), for every leaf cell (::tst::cells::leaf_names, or -only) (make layout);
#       layout/cells/ also holds drawing code shared by several cells (slice_common.tcl), no cell.
# The kit is $PDK_ROOT/$PDK (::tst::ng::kit); a missing kit, or one without the Magic, KLayout or
# netgen files used here: one `leafcheck: error:` line, exit 2, before anything is drawn or written
# (Magic without the kit's device generators deleted committed mag/ files).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source compiler/lib/sizing.tcl
source compiler/cells/cells.tcl
source layout/lib/checks.tcl
proc die {msg} { puts stderr "leafcheck: error: $msg"; exit 2 }

set only {}; set runscript 1; set drawonly 0
foreach {k v} $argv {
    switch -- $k {
        -only { set only $v }
        -noscript { set runscript [expr {!$v}] }
        -drawonly { set drawonly $v }
        default { puts stderr "usage: leafcheck.tcl ?-only {cells}? ?-noscript 1? ?-drawonly 1?"; exit 2 }
    }
}
set cells [expr {[llength $only] ? $only : [::tst::cells::leaf_names]}]

if {[catch {::tst::ng::kit} kit]} { die $kit }
set pdk [file tail $kit]
set tech [file join $kit libs.tech]
foreach f [list magic/$pdk.magicrc klayout/drc/${pdk}_mr.drc klayout/tech/$pdk.lyp netgen/${pdk}_setup.tcl] {
    if {![file readable [file join $tech $f]]} { die "kit file not found: [file join $tech $f] (PDK_ROOT=$env(PDK_ROOT), PDK=$pdk)" }
}
set out [file join $root build leaf]
file mkdir $out

proc now {} { clock milliseconds }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# Run a command; return {rc output}. Output also saved to $log.
proc run {log args} {
    set rc [catch {exec {*}$args 2>@1} txt]
    spit $log $txt
    return [list $rc $txt]
}
proc magic {script log} {
    global tech pdk
    run $log magic -dnull -noconsole -rcfile $tech/magic/$pdk.magicrc $script </dev/null
}

# (a) run the cell script; it writes mag/<cell>.mag and its device subcells. A draw that fails
# leaves mag/ as it was: its .mag files are copied aside first and put back (files the failed
# draw added are removed), so a failing script never leaves a committed cell deleted or half-written.
proc draw {cell} {
    global root out
    set keep [file join $out mag_before_$cell]
    file delete -force $keep; file mkdir $keep
    set before [glob -nocomplain -directory $root/mag -tails *.mag]
    foreach f $before { file copy -force $root/mag/$f $keep/$f }
    spit $out/$cell.draw.tcl "if {\[catch {source $root/layout/cells/$cell.tcl} e\]} { puts \"DRAWERROR \$e \$::errorInfo\" }\nquit -noprompt\n"
    lassign [magic $out/$cell.draw.tcl $out/$cell.draw.log] rc txt
    set err ""
    if {[regexp {DRAWERROR (.*)} $txt -> e]} { set err "draw: [string range $e 0 300]" } \
    elseif {![file exists $root/mag/$cell.mag]} { set err "draw: no mag/$cell.mag" }
    if {$err ne ""} {
        foreach f [glob -nocomplain -directory $root/mag -tails *.mag] { if {$f ni $before} { file delete $root/mag/$f } }
        foreach f $before { file copy -force $keep/$f $root/mag/$f }
        file delete -force $keep
        error "$err (mag/ left as it was)"
    }
    # a cell drawn the same keeps its time: views built from it are not taken for stale
    foreach f $before {
        if {[file exists $root/mag/$f] && [slurp $root/mag/$f] eq [slurp $keep/$f]} { file mtime $root/mag/$f [file mtime $keep/$f] }
    }
    file delete -force $keep
}

# (b)+(c)+(d) magic side: DRC, GDS, LVS netlist, size
proc magic_side {cell} {
    global root out
    spit $out/$cell.check.tcl [string map [list @CELL@ $cell @MAG@ $root/mag @OUT@ $out] {
cd @MAG@
load @CELL@ -silent
select top cell
puts "RESULT cellbox [box values]"
# extract before DRC: after `drc style drc(full)` the extraction found no devices
extract path @OUT@/ext
extract all
ext2spice lvs
ext2spice -p @OUT@/ext -o @OUT@/@CELL@.spice
gds write @OUT@/@CELL@.gds
drc style drc(full)
drc check
drc catchup
puts "RESULT drc [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RESULT why [llength $boxes] $rule"; puts "RESULT at [lrange $boxes 0 3]" }
set fb [property FIXED_BBOX]
if {$fb eq ""} { set fb [box values] }
puts "RESULT fbox $fb"
quit -noprompt
}]
    lassign [magic $out/$cell.check.tcl $out/$cell.check.log] rc txt
    set m [::tst::chk::magic_drc $txt]
    set drc [dict get $m count]; set why [lmap {r n} [dict get $m why] {format "%s x%s" $r $n}]; set area 0
    foreach line [split $txt \n] {
        if {[regexp {^RESULT fbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set area [expr {($c-$a)*($d-$b)/40000.0}]
        }
    }
    if {![file exists $out/$cell.gds] || ![file exists $out/$cell.spice]} { error "magic: no GDS/netlist (see $out/$cell.check.log)" }
    return [list $drc $why $area]
}

proc klayout_drc {cell} {
    global tech pdk out
    file delete $out/$cell.lyrdb
    run $out/$cell.klayout.log klayout -b -r $tech/klayout/drc/${pdk}_mr.drc \
        -rd input=$out/$cell.gds -rd report=$out/$cell.lyrdb -rd top_cell=$cell \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=4
    if {![file exists $out/$cell.lyrdb]} { error "klayout: no report" }
    set cats [::tst::chk::lyrdb_cats $out/$cell.lyrdb]
    set n 0; dict for {k v} $cats { incr n $v }
    return [list $n $cats]
}

proc lvs {cell} {
    global root out
    file delete $out/${cell}_lvs.spice
    catch {exec sh -c "cd $root/xschem && xschem -n -s -q -x -r --rcfile xschemrc --tcl 'set lvs_netlist 1' -o $out -N ${cell}_lvs.spice $cell.sch" >$out/$cell.xschem.log 2>@1}
    if {![file exists $out/${cell}_lvs.spice] || [regexp {IS MISSING} [slurp $out/${cell}_lvs.spice]]} { error "xschem: no LVS netlist" }
    return [::tst::chk::netgen_lvs $out/$cell.spice $out/${cell}_lvs.spice $cell $out/$cell.lvs.log $out/$cell.netgen.log]
}

proc png {cell} {
    global root out tech pdk
    run $out/$cell.png.log klayout -zz -r $root/layout/leafpng.py -rd input=$out/$cell.gds \
        -rd output=$out/$cell.png -rd lyp=$tech/klayout/tech/$pdk.lyp
    return [file exists $out/$cell.png]
}

if {$drawonly} {
    set rc 0
    foreach cell $cells {
        if {![file exists layout/cells/$cell.tcl]} { puts "$cell: no layout/cells/$cell.tcl"; set rc 1; continue }
        if {[catch {draw $cell} e]} { puts "$cell: $e"; set rc 1 } else { puts "$cell: mag/$cell.mag" }
    }
    exit $rc
}

set fails 0
puts [format "%-16s %10s %6s %9s %-10s %s" cell area_um2 magic klayout LVS times]
foreach cell $cells {
    if {![file exists layout/cells/$cell.tcl]} {
        puts [format "%-16s MISSING (no layout/cells/%s.tcl)" $cell $cell]; incr fails; continue
    }
    set t0 [now]; set line ""
    if {[catch {
        if {$runscript} { draw $cell }
        set t1 [now]
        lassign [magic_side $cell] drc why area
        set t2 [now]
        lassign [klayout_drc $cell] kn kcats
        set t3 [now]
        set lvsr [lvs $cell]
        set t4 [now]
        set pngok [png $cell]
        set t5 [now]
        set ok [expr {$drc == 0 && $kn == 0 && $lvsr eq "PASS" && $pngok}]
        set line [format "%-16s %10.1f %6s %9s %-10s draw %.1fs magic %.1fs klayout %.1fs lvs %.1fs png %.1fs  %s" \
            $cell $area $drc $kn $lvsr [expr {($t1-$t0)/1e3}] [expr {($t2-$t1)/1e3}] [expr {($t3-$t2)/1e3}] \
            [expr {($t4-$t3)/1e3}] [expr {($t5-$t4)/1e3}] [expr {$ok ? "OK" : "FAIL"}]]
        if {$drc != 0} { append line "\n    magic drc: [join $why {; }]" }
        if {$kn != 0} { append line "\n    klayout drc: $kcats" }
        if {!$pngok} { append line "\n    png: not written (build/leaf/$cell.png.log)" }
        if {!$ok} { incr fails }
    } e]} {
        set line [format "%-16s ERROR %s" $cell $e]; incr fails
    }
    puts $line
}
exit [expr {$fails ? 1 : 0}]
