# Characterisation of the kit models by ngspice sweeps, run by the compiler.
# Results: Id per um of the source PMOS and tail NMOS at the operating drain
# voltages (the PMOS also at a drain 50 mV higher: its output conductance),
# res_high_po_1p41 and res_high_po_0p35 R(L), the PMOS gate capacitance per um^2, and the current
# of the bias OTA's reference branch (res_high_po_0p35 into an NMOS diode, as drawn) and
# the slice's gate keeper (PMOS, gate low) against its drain voltage, and the bandgap's PNP: the
# base-emitter voltage of one device at the reference's branch current and at 1/n of it (n the
# emitter ratio: n devices at the current have the second's density).
source [file join [file dirname [info script]] ngspice.tcl]
# the kit's MOS corners and the temperatures of the specification (spec/spec.tcl)
namespace eval ::tst::char {
    variable corners [::tst::spec::mos_corners]
    variable temps [::tst::spec::temps]
}

# Deck text for one corner; W=10 per device so currents are well above leakage.
# ob: the OTA reference branch {rb_l L of the 0p35 resistor, wb lb of the diode} and the
# keeper {kw kl}; the bandgap's PNP {qmodel iq qn}.
proc ::tst::char::deck {corner vdd lp ln vd_p vd_n ob} {
    dict with ob {}
    set vd_p2 [expr {$vd_p + 0.05}]
    set iqn [expr {$iq / $qn}]
    set lib [::tst::ng::libline $corner]
    set vgp [list]; for {set v 0.00} {$v <= 1.201} {set v [expr {$v + 0.05}]} { lappend vgp [format %.2f $v] }
    set vgn [list]; for {set v 0.60} {$v <= 1.201} {set v [expr {$v + 0.05}]} { lappend vgn [format %.2f $v] }
    set vdk [list]; for {set v 1.00} {$v <= 1.701} {set v [expr {$v + 0.05}]} { lappend vdk [format %.2f $v] }
    return [subst -nocommands {* characterisation $corner
$lib
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=$lp nf=4 m=1
XMP2 dp2 gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=$lp nf=4 m=1
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=$ln nf=4 m=1
XMC 0 gc vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=$lp nf=4 m=1
XR1 r1 0 0 sky130_fd_pr__res_high_po_1p41 L=1 mult=1 m=1
XR2 r2 0 0 sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XR3 r3 0 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XR4 r4 0 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
Vob vdd vob 0
XRB vob nb 0 sky130_fd_pr__res_high_po_0p35 L=$rb_l mult=1 m=1
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=$wb L=$lb nf=1 m=1
XMK dk 0 vdd vdd sky130_fd_pr__pfet_01v8 W=$kw L=$kl nf=1 m=1
Iqa 0 qa $iq
XQA 0 0 qa sky130_fd_pr__$qmodel m=1 mult=1
Iqb 0 qb $iqn
XQB 0 0 qb sky130_fd_pr__$qmodel m=1 mult=1
Vdk dk 0 1.35
Vdd vdd 0 $vdd
Vdp dp 0 $vd_p
Vdp2 dp2 0 $vd_p2
Vdn dn 0 $vd_n
Vgp gp 0 0.5
Vgn gn 0 0.9
Vgc gc 0 dc 0.5 ac 1
Vr1 r1 0 1
Vr2 r2 0 1
Vr3 r3 0 1
Vr4 r4 0 1
.control
foreach t $::tst::char::temps
  option temp=\$t
  foreach vg $vgp
    alter vgp = \$vg
    op
    let idp = i(vdp)/10
    let idp2 = i(vdp2)/10
    echo "RESULT dev=p t=\$t vg=\$vg id=\$&idp id2=\$&idp2"
  end
  foreach vg $vgn
    alter vgn = \$vg
    op
    let idn = -i(vdn)/10
    echo "RESULT dev=n t=\$t vg=\$vg id=\$&idn"
  end
  op
  let ra = -1/i(vr1)
  let rb = -1/i(vr2)
  let rc = -1/i(vr3)
  let rd = -1/i(vr4)
  echo "RESULT dev=r t=\$t r1=\$&ra r3=\$&rb rx20=\$&rc rx10=\$&rd"
  let vqa = v(qa)
  let vqb = v(qb)
  echo "RESULT dev=q t=\$t vbe=\$&vqa vbe_n=\$&vqb"
  let iob = i(vob)
  echo "RESULT dev=ob t=\$t iref=\$&iob"
  foreach vk $vdk
    alter vdk = \$vk
    op
    let ik = i(vdk)
    echo "RESULT dev=k t=\$t vd=\$vk ik=\$&ik"
  end
  ac lin 1 1e6 1e6
  let cg = abs(i(vgc))/(2*3.14159265*1e6)/(10*$lp)
  echo "RESULT dev=c t=\$t cg_per_um2=\$&cg"
end
.endc
.end
}]
}

# Run all corners in parallel, each deck in its own run folder builddir/<corner>/ (its own
# .spiceinit, cwd and output; ::tst::ng::run_parallel writes the .spiceinit and refuses decks
# that share a folder); returns a dict corner -> list of RESULT dicts.
proc ::tst::char::run {builddir vdd lp ln vd_p vd_n ob} {
    variable corners
    set decks [list]
    foreach c $corners {
        set d [file join $builddir $c]
        file delete -force $d
        file mkdir $d
        set f [file join $d char_$c.sp]
        set fh [open $f w]; puts $fh [deck $c $vdd $lp $ln $vd_p $vd_n $ob]; close $fh
        lappend decks $f
    }
    set outs [::tst::ng::run_parallel $decks]
    set res [dict create]
    foreach c $corners txt $outs {
        set rows [::tst::ng::results $txt]
        if {[llength $rows] == 0} { error "characterisation at $c produced no results" }
        dict set res $c $rows
    }
    return $res
}

# Id per um (A/um) of device p|n at gate voltage vg (linear interpolation in the table);
# field id2: the PMOS at its second drain voltage (vd_p + 50 mV).
proc ::tst::char::id_at {tab corner temp dev vg {field id}} {
    set pts [list]
    foreach r [dict get $tab $corner] {
        if {[dict get $r dev] eq $dev && [dict get $r t] == $temp} {
            lappend pts [list [dict get $r vg] [dict get $r $field]]
        }
    }
    set pts [lsort -real -index 0 $pts]
    return [interp $pts $vg]
}

# Gate voltage at which device carries id per um (inverse interpolation; id monotonic in vg).
proc ::tst::char::vg_for {tab corner temp dev id} {
    set pts [list]
    foreach r [dict get $tab $corner] {
        if {[dict get $r dev] eq $dev && [dict get $r t] == $temp} {
            lappend pts [list [dict get $r id] [dict get $r vg]]
        }
    }
    set pts [lsort -real -index 0 $pts]
    return [interp $pts $id]
}

# Generic record lookup (first row of dev at temp).
proc ::tst::char::row {tab corner temp dev} {
    foreach r [dict get $tab $corner] {
        if {[dict get $r dev] eq $dev && [dict get $r t] == $temp} { return $r }
    }
    error "no $dev row at $corner $temp"
}

# Piecewise-linear interpolation on sorted {x y} pairs; errors outside the table.
proc ::tst::char::interp {pts x} {
    set n [llength $pts]
    if {$n < 2} { error "interpolation table too short" }
    lassign [lindex $pts 0] x0 y0
    lassign [lindex $pts end] x1 y1
    if {$x < $x0 || $x > $x1} { error "value $x outside characterised range $x0..$x1" }
    for {set i 1} {$i < $n} {incr i} {
        lassign [lindex $pts [expr {$i-1}]] xa ya
        lassign [lindex $pts $i] xb yb
        if {$x <= $xb} {
            if {$xb == $xa} { return $ya }
            return [expr {$ya + ($yb-$ya)*($x-$xa)/($xb-$xa)}]
        }
    }
    return $y1
}

# Keeper current (A) at drain voltage vd (linear interpolation in the table).
proc ::tst::char::ikeep {tab corner temp vd} {
    set pts [list]
    foreach r [dict get $tab $corner] {
        if {[dict get $r dev] eq "k" && [dict get $r t] == $temp} { lappend pts [list [dict get $r vd] [dict get $r ik]] }
    }
    return [interp [lsort -real -index 0 $pts] $vd]
}

# Constant-current threshold |Vt| (Id = 0.1 uA/um) of device p|n.
proc ::tst::char::vt {tab corner temp dev vdd} {
    set vg [vg_for $tab $corner $temp $dev 1e-7]
    if {$dev eq "p"} { return [expr {$vdd - $vg}] }
    return $vg
}
