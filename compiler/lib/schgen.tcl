# xschem schematic/symbol writer. A cell is described as a list of devices whose
# pins are tied to nets; each device pin gets a lab_pin at its exact pin location,
# so the drawing is an ordinary xschem schematic that netlists like one drawn in xschem's editor.
namespace eval ::tst::sch {
    variable pdksym sky130_fd_pr
    variable pincache [dict create]
    variable cell {}
}

# Pin offsets of a symbol, read from its .sym "B 5" boxes: dict pin -> {x y}.
proc ::tst::sch::sym_pins {symfile} {
    variable pincache
    if {[dict exists $pincache $symfile]} { return [dict get $pincache $symfile] }
    set fh [open $symfile r]; set txt [read $fh]; close $fh
    set pins [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 nm]} {
            dict set pins $nm [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
    }
    dict set pincache $symfile $pins
    return $pins
}

proc ::tst::sch::kitsym {name} {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr $name.sym]
    if {![file readable $f]} { error "kit symbol missing: $f" }
    return $f
}

# Start a new cell description.
proc ::tst::sch::begin {name ports} {
    variable cell
    set cell [dict create name $name ports $ports devs [list]]
}

# Add a device: kind, instance name, pin->net dict, attribute dict.
proc ::tst::sch::dev {kind inst pins attrs} {
    variable cell
    dict lappend cell devs [list $kind $inst $pins $attrs]
}

# vt: "" (standard) or "_lvt" (low-Vt flavour of the same kit device)
# geom: optional dict of ad as pd ps (the symbol's defaults assume one nf-finger instance)
proc ::tst::sch::nfet {inst d g s b w l {nf 1} {mult 1} {vt ""} {geom {}}} {
    dev nfet_01v8$vt $inst [dict create D $d G $g S $s B $b] \
        [dict merge [dict create L $l W $w nf $nf mult $mult model nfet_01v8$vt spiceprefix X] $geom]
}
proc ::tst::sch::pfet {inst d g s b w l {nf 1} {mult 1} {vt ""} {geom {}}} {
    dev pfet_01v8$vt $inst [dict create D $d G $g S $s B $b] \
        [dict merge [dict create L $l W $w nf $nf mult $mult model pfet_01v8$vt spiceprefix X] $geom]
}
proc ::tst::sch::mim {inst top bot side {mf 1}} {
    dev cap_mim_m3_1 $inst [dict create c0 $top c1 $bot] \
        [dict create model cap_mim_m3_1 W $side L $side MF $mf spiceprefix X]
}
# Vertical PNP of the kit's fixed sizes (model pnp_05v5_W3p40L3p40 or _W0p68L0p68; the collector
# is the substrate): m devices in parallel, each drawing its own mismatch (mult = m, the symbol's).
proc ::tst::sch::pnp {inst c b e model m} {
    dev pnp_05v5 $inst [dict create collector $c base $b emitter $e] [dict create model $model m $m spiceprefix X]
}
# res_high_po of fixed width (model name carries the width), one unit per instance.
proc ::tst::sch::rhp {inst p m b model l} {
    dev $model $inst [dict create P $p M $m B $b] \
        [dict create model $model L $l mult 1 spiceprefix X]
}
# Instance of a project cell (symbol in xschem/).
proc ::tst::sch::sub {inst cellname pins} {
    dev @$cellname $inst $pins [dict create]
}

# Symbol text for a cell: pins stacked on the left in port order.
proc ::tst::sch::symbol_text {name ports} {
    set n [llength $ports]
    set h [expr {20*$n + 20}]
    set L [list "v {xschem version=3.4.5 file_version=1.2}" "G {}"]
    lappend L "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend L "V {}" "S {}" "E {}"
    lappend L "B 4 0 -10 160 [expr {$h-10}] {}"
    set y 10
    set i 0
    foreach p $ports {
        lassign $p pn dir
        lappend L "B 5 -22.5 [expr {$y-2.5}] -17.5 [expr {$y+2.5}] {name=$pn dir=$dir pinnumber=[incr i]}"
        lappend L "L 4 -20 $y 0 $y {}"
        lappend L "T {$pn} 5 [expr {$y-6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    lappend L "T {@symname} 20 [expr {$h-5}] 0 0 0.25 0.25 {}"
    lappend L "T {@name} 20 -25 0 0 0.25 0.25 {}"
    return [join $L \n]
}

# Schematic text: port pins, then devices on a grid with a lab_pin on every pin.
proc ::tst::sch::schematic_text {symdir} {
    variable cell
    set L [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set y 0
    foreach p [dict get $cell ports] {
        lassign $p pn dir
        set s [dict get {in ipin out opin inout iopin} $dir]
        lappend L "C {devices/$s.sym} -200 $y 0 0 {name=p_$pn lab=$pn}"
        incr y 30
    }
    set col 0; set row 0; set k 0
    foreach d [dict get $cell devs] {
        lassign $d kind inst pins attrs
        set x [expr {200 + 200*$col}]
        set yy [expr {150*$row}]
        if {[string index $kind 0] eq "@"} {
            set cname [string range $kind 1 end]
            set symref $cname.sym
            set pinpos [sym_pins [file join $symdir $cname.sym]]
        } else {
            set symref sky130_fd_pr/$kind.sym
            set pinpos [sym_pins [kitsym $kind]]
        }
        set a "name=$inst"
        foreach {ak av} $attrs { append a "\n$ak=$av" }
        lappend L "C {$symref} $x $yy 0 0 {$a}"
        foreach {pn net} $pins {
            if {![dict exists $pinpos $pn]} { error "$kind has no pin $pn" }
            lassign [dict get $pinpos $pn] px py
            lappend L "C {devices/lab_pin.sym} [expr {$x+$px}] [expr {$yy+$py}] 0 0 {name=l[incr k] lab=$net}"
        }
        if {[incr col] >= 8} { set col 0; incr row }
    }
    return [join $L \n]
}

# Write xschem/<name>.sch and .sym for the current cell (only if changed).
proc ::tst::sch::finish {dir} {
    variable cell
    set name [dict get $cell name]
    write_if_changed [file join $dir $name.sym] [symbol_text $name [dict get $cell ports]]
    write_if_changed [file join $dir $name.sch] [schematic_text $dir]
    return $name
}

proc ::tst::sch::write_if_changed {path txt} {
    if {[file exists $path]} {
        set fh [open $path r]; set old [read $fh]; close $fh
        if {$old eq "$txt\n"} return
    }
    set fh [open $path.tmp w]; puts $fh $txt; close $fh
    file rename -force $path.tmp $path
}
