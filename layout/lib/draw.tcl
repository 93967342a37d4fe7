# Drawing library for the TransmitSliceTiler leaf cells (Magic Tcl, sky130A).
# A cell script (layout/cells/<cell>.tcl) runs inside
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <script>
# and does:   source <repo>/layout/lib/draw.tcl ; L::begin <cell> <width> ... ; L::finish
# (namespace ::tst::lay; scripts usually `namespace eval ::tst::lay { ... }` or call with the
# full name). All coordinates are um in the cell (origin lower-left), snapped to 0.005 um.
#
# API
#   begin cell w            new empty cell w x row.h, FIXED_BBOX set, cwd = mag/
#   finish                  save the cell and its device subcells into mag/
#   S key                   sizing value from spec/sizing.tcl (::tst::size::get)
#   C key ?key..?           contract value from layout/contract.tcl
#   place dev name x y {params}
#                           kit device via magic::gencell (dev: nfet_01v8 pfet_01v8
#                           cap_mim_m3_1 res_high_po_0p35 res_high_po_1p41 ...), FIXED_BBOX
#                           lower-left at (x,y), orientation N. FET w is PER FINGER
#                           (xschem W / nf). Returns a dict:
#                             bbox {x1 y1 x2 y2}  drawn extent (wider than FIXED_BBOX)
#                             fbox {x1 y1 x2 y2}  FIXED_BBOX in the cell
#                             res: r {{bot top} ...}  metal1 terminal rects, left to right
#                             cap: top (metal4 over the cap)  bot (metal3 plate)
#                             fet: sd {rect ...} diffusion contact columns, left to right
#                                  (generator order: even index source, odd drain)
#                                  g {rect ...} poly contacts
#   rplace dev name x y {params}
#                           a resistor gencell turned horizontal; bbox, r: per unit {left right}
#   fixed dev name x y      a fixed-layout kit device (magic::gencell, e.g. pnp_05v5_W3p40L3p40),
#                           lower-left at (x,y); bbox, layers {layer {rect ..}} from the kit's .mag
#                           (read only: finish never writes a kit cell, the cell refers to its path)
#   rect layer x1 y1 x2 y2  paint a rectangle (layer: any Magic type, e.g. metal2)
#   hwire layer x1 x2 y w   horizontal wire, centre y;   vwire layer y1 y2 x w  vertical
#   via from to x1 y1 x2 y2 contact stack between conductors (locali metal1..metal4) over
#                           the rect (grown to each cut's minimum); metal1..4 pads enclose
#                           each cut by 0.065 (li by 0), so keep 0.2 um from other metal
#   ptap_ring x1 y1 x2 y2 ?m1?  p+ substrate tap ring on the centre-line box, li
#                           (+ mcon/metal1 when m1=1); ntap_ring adds n-well and n+ taps
#   ptap x1 y1 x2 y2 ?m1?   straight p+ tap strip (box = contact area); ntap likewise
#   pin name layer x1 y1 x2 y2 ?use?  paint + label + port (use: signal power ground)
#   rails w ?ports?         VSS/VDD rails of the contract over [0,w]; the nets in ports
#                           (default both) are labelled ports, the other is a feed-through
#   railstub net x1 x2      connect metal1 [x1,x2] vertically onto the rail of net (helper
#                           for taps/terminals: caller draws the metal1 stripe itself)
#   bus name w ?port?       a lane through-bus of the contract over [0,w], port unless 0
#   rel r dx1 dy1 dx2 dy2   rect r grown by the given amounts (negative shrinks)
#   mid r                   {cx cy} of rect r
#   logicplan stages opts   plan of a logic cell drawn FET by FET (flat FETs in an NMOS row over a
#                           p-tap strip and a PMOS row under an n-tap strip, metal2 routing
#                           channels, metal3 risers); dict with w (cell width). See its proc.
#   logicdraw plan          draw a plan into the current cell (after begin/rails/bus)
namespace eval ::tst::lay {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cell ""
    variable nport 0
    # smallest cut of each contact type (Magic drawn size) and metal enclosure we add
    variable cutmin {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    variable enc 0.065
    variable stack {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4}
}
source [file join $::tst::lay::root compiler lib sizing.tcl]
source [file join $::tst::lay::root layout contract.tcl]

proc ::tst::lay::S {k} { ::tst::size::get $k }
proc ::tst::lay::C {args} { dict get $::tst::contract {*}$args }
# um -> Magic internal units (5 nm, magscale 1 2)
proc ::tst::lay::i {x} { expr {int(round($x * 200.0))} }
proc ::tst::lay::u {n} { format %.3f [expr {$n / 200.0}] }
proc ::tst::lay::snap {x} { u [i $x] }
# Magic's global `box` wrapper fails in -dnull batch mode; ::magic::box works ("i" = internal units)
proc ::tst::lay::setbox {x1 y1 x2 y2} {
    ::magic::box values [i [expr {min($x1,$x2)}]]i [i [expr {min($y1,$y2)}]]i [i [expr {max($x1,$x2)}]]i [i [expr {max($y1,$y2)}]]i
}
proc ::tst::lay::rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc ::tst::lay::hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc ::tst::lay::vwire {layer y1 y2 x w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc ::tst::lay::rel {r dx1 dy1 dx2 dy2} {
    lassign $r x1 y1 x2 y2
    list [expr {$x1-$dx1}] [expr {$y1-$dy1}] [expr {$x2+$dx2}] [expr {$y2+$dy2}]
}
proc ::tst::lay::mid {r} { lassign $r x1 y1 x2 y2; list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] }

# --- cell ----------------------------------------------------------------------
proc ::tst::lay::begin {name w} {
    variable cell $name
    variable nport 0
    variable root
    file mkdir [file join $root mag]
    cd [file join $root mag]
    # start from nothing: an old mag/<cell>.mag would bring back its instances
    file delete $name.mag
    load $name -silent
    select top cell; erase *
    set h [C row h]
    if {abs($w/[C grid x] - round($w/[C grid x])) > 1e-6} { error "$name: width $w is not a multiple of grid.x" }
    # the property is taken in lambda (2 internal units) and saved in internal units
    property FIXED_BBOX "0 0 [expr {[i $w]/2}] [expr {[i $h]/2}]"
    return $h
}
# a subcell read from the kit's libraries (a fixed-layout device such as the PNP): its file is
# the kit's, never written (the cell refers to it by the kit path)
# (`cellname list filepath`: "default" for a new cell, the name for one in mag/, the kit's path
# without .mag for a kit cell)
proc ::tst::lay::kitcell {c} {
    set p [cellname list filepath $c]
    expr {[file pathtype $p] eq "absolute" && [file normalize [file dirname $p]] ne [file normalize [pwd]]}
}
proc ::tst::lay::finish {} {
    variable cell
    select top cell
    # subcells first (writeall), then the cell itself under its own name
    set kids [lmap c [cellname list children $cell] { if {[kitcell $c]} continue; set c }]
    foreach c $kids { writeall force $c }
    save $cell
    # timestamps -> 0 (Magic: unchecked) so a re-run rewrites identical files
    foreach c [concat $kids [list $cell]] {
        set fh [open $c.mag]; set t [read $fh]; close $fh
        set fh [open $c.mag w]; puts -nonewline $fh [regsub -all -line {^timestamp \d+$} $t {timestamp 0}]; close $fh
    }
}

# --- devices -------------------------------------------------------------------
# Rects per layer of a device subcell, read from its .mag (written to cwd): {layer {r..}}
proc ::tst::lay::magrects {def} {
    writeall force $def
    magfile $def.mag
}
# Rects per layer of a .mag file (internal units): {layer {r..}}
proc ::tst::lay::magfile {fn} {
    set fh [open $fn]; set txt [read $fh]; close $fh
    set out [dict create]; set layer ""
    # a .mag without "magscale 1 2" is in lambda (2 internal units): scale it
    set k [expr {[regexp -line {^magscale 1 2$} $txt] ? 1 : 2}]
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { dict lappend out $layer [list [expr {$a*$k}] [expr {$b*$k}] [expr {$c*$k}] [expr {$d*$k}]] }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> fb]} { set fb [lmap v $fb {expr {$v*$k}}]; dict set out FIXED_BBOX [list $fb] }
    }
    return $out
}
proc ::tst::lay::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc ::tst::lay::union {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs { lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    list $x1 $y1 $x2 $y2
}
# Touching rects of one layer merged into connected groups (for per-terminal bboxes).
proc ::tst::lay::groups {rs} {
    set gs {}
    foreach r $rs {
        set hit {}; set rest {}
        foreach g $gs { if {[overlaps [union $g] $r] && [lsearch -exact $hit $g] < 0 && [touches $g $r]} { lappend hit $g } else { lappend rest $g } }
        set new [list $r]; foreach g $hit { set new [concat $new $g] }
        set gs [concat $rest [list $new]]
    }
    return $gs
}
proc ::tst::lay::touches {g r} { foreach q $g { if {[overlaps $q $r]} { return 1 } }; return 0 }
# child internal rect -> parent um rect (translation only: orientation N)
proc ::tst::lay::tr {r ox oy} {
    lassign $r a b c d
    list [u [expr {$a+$ox}]] [u [expr {$b+$oy}]] [u [expr {$c+$ox}]] [u [expr {$d+$oy}]]
}
proc ::tst::lay::sortx {rs} { lsort -real -index 0 $rs }

proc ::tst::lay::place {dev name x y params} {
    setbox $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$params
    select cell $name
    set bb [::magic::box values]
    set def [instance list celldef $name]
    set g [magrects $def]
    # translation child -> cell from the drawn extent (FIXED_BBOX only exists with a guard ring)
    set all {}
    dict for {l rs} $g { if {$l ni {checkpaint FIXED_BBOX}} { lappend all {*}$rs } }
    lassign [union $all] c1 c2
    set ox [expr {[lindex $bb 0] - $c1}]; set oy [expr {[lindex $bb 1] - $c2}]
    set bbu [list [u [lindex $bb 0]] [u [lindex $bb 1]] [u [lindex $bb 2]] [u [lindex $bb 3]]]
    set fb $bbu
    if {[dict exists $g FIXED_BBOX]} { set fb [tr [lindex [dict get $g FIXED_BBOX] 0] $ox $oy] }
    set d [dict create bbox $bbu fbox $fb def $def]
    switch -glob $dev {
        res_* {
            # each poly contact head: the metal1 rects over it form the terminal
            set heads {}
            foreach c [dict get $g xpolycontact] {
                set m {}; foreach r [dict get $g metal1] { if {[overlaps $r $c]} { lappend m $r } }
                lappend heads [tr [union $m] $ox $oy]
            }
            set rs {}
            foreach h [sortx $heads] { lappend rs $h }
            set pairs {}
            foreach {a b} $rs { lappend pairs [lsort -real -index 1 [list $a $b]] }
            dict set d r $pairs
        }
        cap_mim* {
            dict set d top [tr [union [dict get $g mimcapcontact]] $ox $oy]
            dict set d bot [tr [union [dict get $g metal3]] $ox $oy]
        }
        *fet* {
            set ct [expr {[dict exists $g ndiffc] ? "ndiffc" : "pdiffc"}]
            set sd {}; foreach r [dict get $g $ct] { lappend sd [tr $r $ox $oy] }
            set gs {}; foreach r [dict get $g polycont] { lappend gs [tr $r $ox $oy] }
            dict set d sd [sortx $sd]; dict set d g [sortx $gs]
        }
    }
    return $d
}

# place a resistor gencell and turn it horizontal (90 deg about its lower-left);
# returns bbox and r: per unit {left right} head rects, units by increasing y
proc ::tst::lay::rplace {dev name x y params} {
    set d [place $dev $name $x $y $params]
    lassign [dict get $d bbox] X1 Y1 X2 Y2
    select cell $name
    rotate 90
    set rs {}
    foreach pr [dict get $d r] {
        set hs {}
        foreach r $pr { lassign $r a b c e
            lappend hs [list [expr {$X1+$b-$Y1}] [expr {$Y1+$X2-$c}] [expr {$X1+$e-$Y1}] [expr {$Y1+$X2-$a}]] }
        lappend rs [lsort -real -index 0 $hs]
    }
    set bb [list $X1 $Y1 [expr {$X1+$Y2-$Y1}] [expr {$Y1+$X2-$X1}]]
    dict create bbox $bb r [lsort -real -index {0 1} $rs]
}

# A fixed-layout kit device (magic::gencell of a cell the kit ships, e.g. pnp_05v5_W3p40L3p40):
# placed with its lower-left at (x,y), orientation N. Its rects are read from the kit's own .mag
# (never written: finish skips kit cells). Returns bbox and layers: {layer {rect ..}} in the cell, um.
proc ::tst::lay::fixed {dev name x y} {
    setbox $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$dev $name nx 1
    select cell $name
    set bb [::magic::box values]
    set def [instance list celldef $name]
    if {![kitcell $def]} { error "fixed: $dev is not a cell of the kit's libraries" }
    set g [magfile [cellname list filepath $def].mag]
    set all {}
    dict for {l rs} $g { if {$l ni {checkpaint FIXED_BBOX}} { lappend all {*}$rs } }
    lassign [union $all] c1 c2
    set ox [expr {[lindex $bb 0] - $c1}]; set oy [expr {[lindex $bb 1] - $c2}]
    set ls [dict create]
    dict for {l rs} $g { if {$l ni {checkpaint FIXED_BBOX}} { dict set ls $l [lmap r $rs { tr $r $ox $oy }] } }
    dict create bbox [list [u [lindex $bb 0]] [u [lindex $bb 1]] [u [lindex $bb 2]] [u [lindex $bb 3]]] layers $ls def $def
}

# --- wiring --------------------------------------------------------------------
proc ::tst::lay::via {from to x1 y1 x2 y2} {
    variable stack; variable cutmin; variable enc
    set a [lsearch $stack $from]; set b [lsearch $stack $to]
    if {$a < 0 || $b < 0 || $a == $b} { error "via: bad layers $from $to" }
    if {$a > $b} { lassign [list $a $b] b a }
    lassign [mid [list $x1 $y1 $x2 $y2]] cx cy
    for {set k [expr {$a+1}]} {$k < $b} {incr k 2} {
        set cut [lindex $stack $k]
        set m [dict get $cutmin $cut]
        set hw [expr {max(($x2-$x1)/2.0, $m/2.0)}]; set hh [expr {max(($y2-$y1)/2.0, $m/2.0)}]
        set lo [lindex $stack [expr {$k-1}]]; set hi [lindex $stack [expr {$k+1}]]
        # li needs no enclosure of mcon; metals get enc (covers the one-direction rules)
        foreach l [list $lo $hi] {
            set e [expr {$l eq "locali" ? 0 : $enc}]
            rect $l [expr {$cx-$hw-$e}] [expr {$cy-$hh-$e}] [expr {$cx+$hw+$e}] [expr {$cy+$hh+$e}]
        }
        rect $cut [expr {$cx-$hw}] [expr {$cy-$hh}] [expr {$cx+$hw}] [expr {$cy+$hh}]
    }
}

# flat multi-finger FET, fingers vertical, orientation N.
#   t n|p, x0 left edge of the diffusion, yd bottom, fw finger width, L, nf fingers,
#   bar t|b (poly bar joining the fingers above/below the diffusion), cs l|r (gate
#   contact beyond the left/right end of the bar). Returns a dict:
#   x1 x2 y1 y2 (diffusion), sx {strip centres}, xc yc (gate contact), b1 b2 (bar).
proc ::tst::lay::sfet {t x0 yd fw L nf bar cs} {
    set p [expr {$L + 0.33}]
    set bw [expr {$nf*$p + 0.33}]
    set x2 [expr {$x0+$bw}]
    set y2 [expr {$yd+$fw}]
    set dt [expr {$t eq "n" ? "ndiff" : "pdiff"}]
    set ct [expr {$t eq "n" ? "ndiffc" : "pdiffc"}]
    rect $dt $x0 $yd $x2 $y2
    set b1 [expr {$bar eq "t" ? $y2+0.13 : $yd-0.46}]
    set b2 [expr {$b1+0.33}]
    set xc [expr {$cs eq "r" ? $x2+0.35 : $x0-0.35}]
    rect poly [expr {min($x0+0.33,$xc-0.165)}] $b1 [expr {max($x2-0.33,$xc+0.165)}] $b2
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x0+0.33+$k*$p}]
        rect poly $xf [expr {min($yd-0.13,$b1)}] [expr {$xf+$L}] [expr {max($y2+0.13,$b2)}]
    }
    set yc [expr {($b1+$b2)/2.0}]
    rect polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect locali [expr {$xc-0.085}] $b1 [expr {$xc+0.085}] $b2
    via locali metal1 [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0+0.165+$k*$p}]
        lappend sx $xs
        rect $ct [expr {$xs-0.085}] [expr {$yd+0.06}] [expr {$xs+0.085}] [expr {$y2-0.06}]
        rect locali [expr {$xs-0.085}] [expr {$yd-0.02}] [expr {$xs+0.085}] [expr {$y2+0.02}]
        rect mcon [expr {$xs-0.085}] [expr {$yd+0.06}] [expr {$xs+0.085}] [expr {$y2-0.06}]
        rect metal1 [expr {$xs-0.115}] $yd [expr {$xs+0.115}] $y2
    }
    dict create x1 $x0 x2 $x2 y1 $yd y2 $y2 sx $sx xc $xc yc $yc b1 $b1 b2 $b2 bw $bw
}
# diffusion width of a FET drawn by sfet
proc ::tst::lay::sfw {L nf} { expr {$nf*($L+0.33) + 0.33} }

# --- taps ----------------------------------------------------------------------
# A tap bar on the centre-line box: li and diffusion over the full bar, the contact
# (and mcon when m1) 0.4 um short of each end so that crossing bars of a ring
# never stack contacts (li/met1 end enclosure rules).
proc ::tst::lay::tapbar {ctype dtype x1 y1 x2 y2 m1} {
    set hz [expr {($x2-$x1) >= ($y2-$y1)}]
    set e 0.4
    lassign [expr {$hz ? [list $e 0] : [list 0 $e]}] ex ey
    rect $dtype [expr {$x1-0.12}] [expr {$y1-0.12}] [expr {$x2+0.12}] [expr {$y2+0.12}]
    rect locali $x1 $y1 $x2 $y2
    rect $ctype [expr {$x1+$ex}] [expr {$y1+$ey}] [expr {$x2-$ex}] [expr {$y2-$ey}]
    if {$m1} {
        rect metal1 [expr {$x1-0.03}] [expr {$y1-0.03}] [expr {$x2+0.03}] [expr {$y2+0.03}]
        rect mcon [expr {$x1+$ex}] [expr {$y1+$ey}] [expr {$x2-$ex}] [expr {$y2-$ey}]
    }
}
proc ::tst::lay::ring {ctype dtype x1 y1 x2 y2 m1} {
    set h 0.085
    foreach r [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] { lassign $r a b c d
        tapbar $ctype $dtype [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}] $m1 }
    foreach r [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] { lassign $r a b c d
        tapbar $ctype $dtype [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}] $m1 }
}
proc ::tst::lay::ptap_ring {x1 y1 x2 y2 {m1 1}} { ring psc psd $x1 $y1 $x2 $y2 $m1 }
proc ::tst::lay::ntap_ring {x1 y1 x2 y2 {m1 1}} {
    # n-well 0.18 beyond the n+ tap diffusion (nwell enclosure of nsd)
    set g [expr {0.085 + 0.12 + 0.18}]
    rect nwell [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    ring nsc nsd $x1 $y1 $x2 $y2 $m1
}
proc ::tst::lay::ptap {x1 y1 x2 y2 {m1 1}} { tapbar psc psd $x1 $y1 $x2 $y2 $m1 }
proc ::tst::lay::ntap {x1 y1 x2 y2 {m1 1}} {
    set g 0.30
    rect nwell [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    tapbar nsc nsd $x1 $y1 $x2 $y2 $m1
}

# --- pins, rails, buses --------------------------------------------------------
proc ::tst::lay::pin {name layer x1 y1 x2 y2 {use signal}} {
    variable nport
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make [incr nport]
    port use $use
    port class inout
}
proc ::tst::lay::rails {w {ports {VSS VDD}}} {
    set rw [C rail w]
    foreach {net use} {VSS ground VDD power} {
        set y [C rail $net]
        foreach l [C rail layers] { rect $l 0 $y $w [expr {$y+$rw}] }
        # via strip along the centre, 0.3 um from the cell ends (abutment-safe)
        rect [C rail via] 0.30 [expr {$y+0.3}] [expr {$w-0.30}] [expr {$y+$rw-0.3}]
        # a rail the cell does not use is a feed-through: drawn, not a port
        if {$net in $ports} { pin $net [lindex [C rail layers] 0] 0 $y $w [expr {$y+$rw}] $use }
    }
}
proc ::tst::lay::railstub {net x1 x2} {
    set y [C rail $net]
    rect metal1 $x1 $y $x2 [expr {$y+[C rail w]}]
}
proc ::tst::lay::bus {name w {port 1}} {
    set b [C bus $name]
    set y [dict get $b y]; set hw [expr {[dict get $b w]/2.0}]
    if {$port} { pin $name [dict get $b layer] 0 [expr {$y-$hw}] $w [expr {$y+$hw}]
    } else { rect [dict get $b layer] 0 [expr {$y-$hw}] $w [expr {$y+$hw}] }
}

# --- logic rows drawn FET by FET (appended; used by tst_nonov, tst_predrv) -------------
# logicplan stages opts -> plan dict (pure computation, no drawing; gives the width)
# logicdraw plan          draw it into the current cell (after begin/rails/bus)
#   stages: list of stages, each a list of devices {name n|p W L g s d} (W total, um).
#   A stage's NMOS go left to right in the NMOS row (p-tap strip below, VSS side),
#   its PMOS in the PMOS row (n-well, n-tap strip above, VDD side); every device is
#   drawn flat (diffusion + poly fingers, orientation N), nf = ceil(W/wf) fingers of
#   W/nf, fingers joined by a poly bar on the channel side with one gate contact at
#   the right. Strips on the row's own rail net go straight to the rail on metal1;
#   every other terminal (and each gate) goes on metal1 into a routing channel next to
#   its row: metal2 tracks (0.68 pitch, y on the pin grid), one metal3 riser per net
#   joins the NMOS and PMOS channels, or goes to a rail / lane bus.
#   opts: wf (max finger width)  pins {net ..} (metal2 grid squares on the net's track)
#         buses {net bus ..} (riser onto that lane bus)  x0 (first diffusion x)
proc ::tst::lay::logicplan {stages opts} {
    set wf [dict get $opts wf]
    set x [expr {[dict exists $opts x0] ? [dict get $opts x0] : 1.30}]
    set devs {}
    set xn $x; set xp $x
    foreach st $stages {
        set xs [expr {max($xn,$xp)}]; set xn $xs; set xp $xs
        foreach dv $st {
            lassign $dv name t W L g s d
            set nf [expr {int(ceil($W/$wf - 1e-9))}]
            set best ""
            for {set k $nf} {$k < $nf+6} {incr k} {
                set v [expr {$W/$k*200.0}]
                if {abs($v-round($v)) < 1e-6} { set best $k; break }
            }
            if {$best ne ""} { set nf $best }
            set fw [snap [expr {$W/$nf}]]
            set pitch [expr {$L + 0.33}]
            set x0 [expr {$t eq "n" ? $xn : $xp}]
            set bw [expr {$nf*$pitch + 0.33}]
            set xc [expr {$x0 + $bw + 0.35}]
            set strips {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [list [expr {$x0 + 0.165 + $k*$pitch}] [expr {$k % 2 ? $d : $s}]]
            }
            lappend devs [dict create name $name t $t fw $fw L $L nf $nf x0 $x0 bw $bw xc $xc g $g strips $strips]
            set nx [expr {$xc + 0.165 + 0.30}]
            if {$t eq "n"} { set xn $nx } else { set xp $nx }
        }
    }
    set gx [C grid x]
    set width [expr {$gx * ceil((max($xn,$xp) + 1.0) / $gx)}]
    dict create devs $devs w $width opts $opts
}

proc ::tst::lay::logicdraw {plan} {
    set devs [dict get $plan devs]; set w [dict get $plan w]; set opts [dict get $plan opts]
    set pins [expr {[dict exists $opts pins] ? [dict get $opts pins] : {}}]
    set buses [expr {[dict exists $opts buses] ? [dict get $opts buses] : {}}]
    set gy [C grid y]; set gx [C grid x]; set tp [expr {2*$gy}]
    set rw [C rail w]
    # rows: NMOS bottoms at yn (above the lowest lane bus), PMOS tops at yp
    set ytap1 [expr {[dict get [C bus TXN] y] + 1.0}]
    set yn [expr {$ytap1 + 0.30 + 0.12 + 0.45}]
    set ytap2 [expr {[dict get [C bus DL] y] - 1.0}]
    set yp [expr {$ytap2 - 0.30 - 0.12 - 0.45}]
    ptap 0.80 $ytap1 [expr {$w-0.80}] [expr {$ytap1+0.30}]
    ntap 1.10 [expr {$ytap2-0.30}] [expr {$w-1.10}] $ytap2
    set nb 0; set pb 1e9
    set term {}
    set ymin $yp
    foreach dv $devs {
        dict with dv {
            set dt [expr {$t eq "n" ? "ndiff" : "pdiff"}]
            set yd [expr {$t eq "n" ? $yn : $yp - $fw}]
            if {$t eq "p"} { set ymin [expr {min($ymin,$yd)}] }
            rect $dt $x0 $yd [expr {$x0+$bw}] [expr {$yd+$fw}]
            # poly bar on the channel side, gate contact at its right end
            if {$t eq "n"} { set b1 [expr {$yd+$fw+0.13}] } else { set b1 [expr {$yd-0.46}] }
            set b2 [expr {$b1+0.33}]
            rect poly [expr {$x0+0.33}] $b1 [expr {$xc+0.165}] $b2
            for {set k 0} {$k < $nf} {incr k} {
                set xf [expr {$x0+0.33+$k*($L+0.33)}]
                rect poly $xf [expr {min($yd-0.13,$b1)}] [expr {$xf+$L}] [expr {max($yd+$fw+0.13,$b2)}]
            }
            set yc [expr {($b1+$b2)/2.0}]
            rect polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
            rect locali [expr {$xc-0.085}] $b1 [expr {$xc+0.085}] $b2
            via locali metal1 [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
            lappend term [list $g $t $xc $yc]
            if {$t eq "n"} { set nb [expr {max($nb,$b2)}] } else { set pb [expr {min($pb,$b1)}] }
            set ct [expr {$t eq "n" ? "ndiffc" : "pdiffc"}]
            set own [expr {$t eq "n" ? "VSS" : "VDD"}]
            foreach sp $strips {
                lassign $sp xs net
                rect $ct [expr {$xs-0.085}] [expr {$yd+0.06}] [expr {$xs+0.085}] [expr {$yd+$fw-0.06}]
                rect locali [expr {$xs-0.085}] [expr {$yd-0.02}] [expr {$xs+0.085}] [expr {$yd+$fw+0.02}]
                rect mcon [expr {$xs-0.085}] [expr {$yd+0.06}] [expr {$xs+0.085}] [expr {$yd+$fw-0.06}]
                rect metal1 [expr {$xs-0.115}] $yd [expr {$xs+0.115}] [expr {$yd+$fw}]
                if {$net eq $own} {
                    set yr [expr {$own eq "VSS" ? [C rail VSS] + 0.5 : [C rail VDD] + $rw - 0.5}]
                    vwire metal1 $yr [expr {$yd+$fw/2.0}] $xs 0.23
                } else {
                    lappend term [list $net $t $xs [expr {$t eq "n" ? $yd+$fw : $yd}]]
                }
            }
        }
    }
    # n-well over the PMOS row and the n-tap strip
    set hn [C halo nwell]
    rect nwell $hn [expr {$ymin-0.40}] [expr {$w-$hn}] [expr {$ytap2+0.42}]
    # nets: terminals per channel, risers, pins
    set nets [dict create]
    foreach tm $term { lassign $tm net t x y; dict lappend nets $net [list $t $x $y] }
    foreach {net -} $buses { if {![dict exists $nets $net]} { error "logic: bus net $net has no terminal" } }
    set risers {}
    set plan {}
    dict for {net tl} $nets {
        set xs {n {} p {}}
        foreach tm $tl { lassign $tm t x; dict lappend xs $t $x }
        set ext ""
        if {$net in {VDD VSS}} { set ext $net }
        if {[dict exists $buses $net]} { set ext bus }
        set need [expr {([llength [dict get $xs n]] && [llength [dict get $xs p]]) || $ext ne ""}]
        set rx ""
        if {$need} {
            set all [concat [dict get $xs n] [dict get $xs p]]
            set c [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all])/2.0}]
            set cands [lsort -real -command [list apply {{c a b} {expr {abs($a-$c) < abs($b-$c) ? -1 : 1}}} $c] $all]
            for {set k 1} {$k < 200} {incr k} { lappend cands [expr {$c + ($k % 2 ? 1 : -1) * ($k/2) * 0.23}] }
            foreach cx $cands {
                if {$cx < 1.0 || $cx > $w-1.0} continue
                set ok 1
                foreach r $risers { if {abs($r-$cx) < 0.92} { set ok 0; break } }
                if {$ok} { set rx $cx; break }
            }
            if {$rx eq ""} { error "logic: no riser column for $net" }
            lappend risers $rx
        }
        foreach t {n p} {
            set l [dict get $xs $t]
            if {![llength $l]} continue
            if {$rx ne ""} { lappend l $rx }
            dict set plan $net $t [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
        }
        dict set plan $net rx $rx
        dict set plan $net ext $ext
        # grid pin on the NMOS-channel track when there is one
        if {$net in $pins} {
            set t [expr {[dict exists $plan $net n] ? "n" : "p"}]
            lassign [dict get $plan $net $t] a b
            # on the grid, clear of the track's via pads (no metal2 notches)
            set vx [dict get $xs $t]; if {$rx ne ""} { lappend vx $rx }
            set c [expr {$gx * round(($a+$b)/2.0/$gx)}]
            set px ""
            for {set k 0} {$k < 400 && $px eq ""} {incr k} {
                set q [expr {$c + ($k % 2 ? 1 : -1) * (($k+1)/2) * $gx}]
                if {$q < 1.0 || $q > $w-1.0} continue
                set ok 1
                foreach v $vx { if {abs($v-$q) < 0.60} { set ok 0 } }
                if {$ok} { set px $q }
            }
            if {$px eq ""} { error "logic: no grid place for pin $net" }
            dict set plan $net pin [list $t $px]
            dict set plan $net $t [list [expr {min($a,$px)}] [expr {max($b,$px)}]]
        }
    }
    # track packing per channel (interval greedy, 0.8 um end-to-end)
    set ty {}
    foreach t {n p} {
        set iv {}
        dict for {net d} $plan { if {[dict exists $d $t]} { lappend iv [concat [dict get $d $t] [list $net]] } }
        set ends {}
        foreach it [lsort -real -index 0 $iv] {
            lassign $it a b net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 0.8 + 0.5 > $a} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
            if {$t eq "n"} {
                set y0 [expr {$tp * ceil(($nb + 0.55) / $tp)}]
                dict set ty $net $t [expr {$y0 + $k*$tp}]
            } else {
                set y0 [expr {$tp * floor(($pb - 0.55) / $tp)}]
                dict set ty $net $t [expr {$y0 - $k*$tp}]
            }
        }
    }
    set ntop -1e9; set pbot 1e9
    dict for {net d} $ty {
        if {[dict exists $d n]} { set ntop [expr {max($ntop, [dict get $d n])}] }
        if {[dict exists $d p]} { set pbot [expr {min($pbot, [dict get $d p])}] }
    }
    if {$ntop + $tp > $pbot} { error "logic: routing channels overlap ($ntop / $pbot): lower wf" }
    # terminals -> tracks
    foreach tm $term {
        lassign $tm net t x y
        set yt [dict get $ty $net $t]
        vwire metal1 $y [expr {$yt + ($t eq "n" ? 0.2 : -0.2)}] $x 0.23
        via metal1 metal2 [expr {$x-0.13}] [expr {$yt-0.13}] [expr {$x+0.13}] [expr {$yt+0.13}]
    }
    dict for {net d} $plan {
        foreach t {n p} {
            if {![dict exists $d $t]} continue
            lassign [dict get $d $t] a b
            hwire metal2 [expr {$a-0.195}] [expr {$b+0.195}] [dict get $ty $net $t] 0.39
        }
        set rx [dict get $d rx]
        if {$rx ne ""} {
            set ys {}
            foreach t {n p} { if {[dict exists $ty $net $t]} { lappend ys [dict get $ty $net $t] } }
            switch -- [dict get $d ext] {
                VSS { lappend ys [expr {[C rail VSS] + $rw/2.0}] }
                VDD { lappend ys [expr {[C rail VDD] + $rw/2.0}] }
                bus { lappend ys [dict get [C bus [dict get $buses $net]] y] }
            }
            set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
            vwire metal3 [expr {$y1-0.205}] [expr {$y2+0.205}] $rx 0.30
            foreach y $ys { via metal2 metal3 [expr {$rx-0.14}] [expr {$y-0.14}] [expr {$rx+0.14}] [expr {$y+0.14}] }
        }
        if {[dict exists $d pin]} {
            lassign [dict get $d pin] t px
            set yt [dict get $ty $net $t]
            pin $net [C pin layer] [expr {$px-0.23}] [expr {$yt-0.23}] [expr {$px+0.23}] [expr {$yt+0.23}]
        }
    }
    return $ty
}
