# (6) Two nets shorted in a layout copy: a metal2 bridge painted (Magic Tcl) between the
# TXP and TXN lane buses of tst_slice (bus positions from layout/contract.tcl), at the
# first x from the cell centre where the gap between the buses holds no metal2. The plant
# is verified on the extraction (one net fewer, TXP and TXN on one net); netgen LVS must
# fail with a net/pin mismatch; the unplanted copy must be clean (control).
namespace eval ::tst::flt::short {}

# rects of the given .mag sections (internal units)
proc ::tst::flt::magrects {magfile secs} {
    set R {}; set on 0
    foreach line [split [::tst::flt::slurp $magfile] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} { set on [expr {$sec in $secs}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend R [list $a $b $c $d] }
    }
    return $R
}
# distinct nets on device lines of an ext2spice netlist; nets of devices touching net n
proc ::tst::flt::nets {spice} {
    set N {}
    foreach line [split [::tst::flt::slurp $spice] \n] {
        if {[regexp {^X\S+ (.*?) sky130_fd_pr__} $line -> ns]} { foreach n $ns { dict set N $n 1 } }
    }
    return [dict keys $N]
}
proc ::tst::flt::devs_on {spice net} {
    regexp -all -line "^X\\S+ (\[^=\]* )?$net .*sky130_fd_pr__" [::tst::flt::slurp $spice]
}

proc ::tst::flt::short::run {fault cell a b} {
    set root $::tst::flt::root
    source $root/layout/contract.tcl
    lassign [::tst::flt::layout_setup $fault] d ctl
    set ya [dict get $::tst::contract bus $a y]; set wa [dict get $::tst::contract bus $a w]
    set yb [dict get $::tst::contract bus $b y]; set wb [dict get $::tst::contract bus $b w]
    set i {{x} { expr {int(round($x*200))} }}
    set y1 [apply $i [expr {min($ya,$yb) + ($ya < $yb ? $wa : $wb)/2.0}]]
    set y2 [apply $i [expr {max($ya,$yb) - ($ya < $yb ? $wb : $wa)/2.0}]]
    set R [::tst::flt::magrects $d/mag/$cell.mag {metal2 via1 via2}]
    set cw [apply $i [dict get $::tst::contract slice pitch]]
    set x ""
    for {set k 0} {$k < 40} {incr k} {
        set xc [expr {$cw/2 + (($k % 2) ? 1 : -1) * ($k/2) * 200}]
        set ok 1
        foreach r $R { lassign $r rx1 ry1 rx2 ry2; if {$rx2 > $xc-100 && $rx1 < $xc+100 && $ry2 > $y1 && $ry1 < $y2} { set ok 0; break } }
        if {$ok} { set x $xc; break }
    }
    if {$x eq ""} { error "plant: no free x between the $a and $b buses" }
    ::tst::flt::plant $d/mag "load $cell -silent\n::magic::box values [expr {$x-50}]i ${y1}i [expr {$x+50}]i ${y2}i\npaint metal2\nsave $cell" $d/plant.log "fault $fault, TXP-TXN short in $cell"
    set ref [lindex [::tst::flt::extract_both $d $ctl $cell] 0]
    # verify the plant on the extraction: one net fewer, and one of the two names gone from devices
    set n0 [llength [::tst::flt::nets $ctl/$cell.spice]]; set n1 [llength [::tst::flt::nets $d/$cell.spice]]
    set da0 [::tst::flt::devs_on $ctl/$cell.spice $a]; set db0 [::tst::flt::devs_on $ctl/$cell.spice $b]
    set da1 [::tst::flt::devs_on $d/$cell.spice $a];   set db1 [::tst::flt::devs_on $d/$cell.spice $b]
    if {$n1 != $n0 - 1 || !($da1 == 0 || $db1 == 0)} { error "plant: short not seen in extraction (nets $n0 -> $n1, $a $da0->$da1, $b $db0->$db1 devices)" }
    set applied "metal2 0.5 x [expr {($y2-$y1)/200.0}] um at x=[expr {$x/200.0}]: extracted nets $n0 -> $n1, devices on $a/$b $da0/$db0 -> $da1/$db1"
    return [list [::tst::flt::lvs_verdict "6 $a-$b short in layout ($cell)" $d $ctl $cell $ref $applied topology]]
}
