# (4) Metal spacing cut in one leaf cell. On a copy of mag/ under build/faults/<f>/, the
# first pair of facing metal1 shapes of the (flat) cell that are 0.3..2 um apart with
# nothing between them is found in the .mag text; Magic Tcl then paints metal1 onto the
# first shape up to 0.07 um from the second (rule met1.2 / m1.2: 0.14 um). Both Magic
# drc(full) and the kit KLayout deck must name the spacing rule; the unplanted copy must
# be clean in both (control).
namespace eval ::tst::flt::drc {}

# metal1-bearing rects of a .mag (metal1 and the contacts that carry metal1), internal units
proc ::tst::flt::drc::m1rects {magfile} {
    set R {}; set on 0
    foreach line [split [::tst::flt::slurp $magfile] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} { set on [expr {$sec in {metal1 viali via1}}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend R [list $a $b $c $d] }
    }
    return $R
}

# first pair A|gap|B along x: gap 60..400 units (0.3..2 um), y overlap >= 60, gap region empty
proc ::tst::flt::drc::find_pair {R} {
    set S [lsort -integer -index 0 [lsort -integer -index 1 $R]]
    foreach A $S {
        lassign $A ax1 ay1 ax2 ay2
        foreach B $S {
            lassign $B bx1 by1 bx2 by2
            set g [expr {$bx1 - $ax2}]
            if {$g < 60 || $g > 400} continue
            set y1 [expr {max($ay1,$by1)}]; set y2 [expr {min($ay2,$by2)}]
            if {$y2 - $y1 < 60} continue
            # the strip [ax2, bx1] x [y1-40, y2+40] must hold no metal1 (0.2 um margin around)
            set clear 1
            foreach C $R {
                lassign $C cx1 cy1 cx2 cy2
                if {$cx2 > $ax2 && $cx1 < $bx1 && $cy2 > $y1-40 && $cy1 < $y2+40} { set clear 0; break }
            }
            if {$clear} { return [list $ax2 $y1 [expr {$bx1 - 14}] $y2 $g] }
        }
    }
    error "no facing metal1 pair found"
}

proc ::tst::flt::drc::run {fault cell} {
    lassign [::tst::flt::layout_setup $fault] d ctl
    set orig $d/mag/$cell.mag
    lassign [find_pair [m1rects $orig]] x1 y1 x2 y2 g
    ::tst::flt::plant $d/mag "load $cell -silent\n::magic::box values ${x1}i ${y1}i ${x2}i ${y2}i\npaint metal1\nsave $cell" $d/plant.log "fault 4, metal1 spacing cut in $cell"
    # verify the plant: the copy differs from the source and now holds the narrow gap
    if {[::tst::flt::slurp $orig] eq [::tst::flt::slurp $::tst::flt::root/mag/$cell.mag]} { error "plant: $cell.mag unchanged" }
    set um [format %.3f [expr {($x2-$x1)/200.0}]]
    set applied "metal1 +${um} um at ([expr {$x1/200.0}],[expr {$y1/200.0}]): gap [expr {$g/200.0}] -> 0.07 um"
    set c0 [::tst::flt::magic_check $ctl $cell]; set k0 [::tst::flt::klayout $ctl $cell]
    set c1 [::tst::flt::magic_check $d $cell];   set k1 [::tst::flt::klayout $d $cell]
    set mrule ""; dict for {r n} [dict get $c1 why] { if {[regexp {met1\.2\M} $r]} { set mrule "$r x$n" } }
    set krule [expr {[dict exists $k1 m1.2] ? "m1.2 x[dict get $k1 m1.2]" : ""}]
    set ctl_clean [expr {[dict get $c0 count] == 0 && [dict size $k0] == 0}]
    set obs "control magic [dict get $c0 count]/klayout [dict size $k0]; planted ($applied): magic [dict get $c1 count] {[join [lmap {r n} [dict get $c1 why] {format "%s x%s" $r $n}] {; }]}, klayout {$k1}"
    set caught [expr {$ctl_clean && $mrule ne "" && $krule ne ""}]
    return [list [::tst::flt::result "4 metal1 spacing cut ($cell)" "Magic drc(full) + KLayout sky130A_mr.drc" \
        "met1.2 (Magic) and m1.2 (KLayout); control clean" $obs $caught]]
}
