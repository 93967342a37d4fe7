#!/usr/bin/env tclsh
# Per-instance datasheet: docs/datasheets/<dut>.md (< 50 KB) from whatever results exist.
#   tclsh bench/datasheet.tcl -dut tst_tx_s4_l1 ?-source rcx? ?-results {FILE ...}? ?-mcreport {FILE.md|DIR ..}?
#       ?-out docs/datasheets/<dut>.md? ?-plots 1?
# -mcreport: the MC reports (bench/signoff_mc.tcl, one per MC condition), or folders holding them
# (<dut>_mc_<form>_*.md); default build/reports/signoff. Each MC condition of the form
# (::tst::spec::mc_conditions) without a report reads "not measured".
# Default results: build/results/<source>/<dut>_signoff_long{,_cace}.tcl if present, else the _short ones.
# The spec table is tests/check_spec.tcl's -md output (entries of spec/unmet.tcl as XFAIL); rows without a
# measurement read "not measured". Plots (eye, CM start-up, loop gain) are made under
# build/datasheets/<dut>/ with bench/plot/*.py (build/venv) from the tt 27 C 1.8 V run folders
# and linked; the paper's 0.5 um CMFB figures are taken from the spec table's brief texts.
# Nothing here invents a number: a figure without a measurement is printed as "not measured".
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib sizing.tcl]
source [file join $root compiler lib schgen.tcl]
source [file join $root spec spec.tcl]
source [file join $root bench lib benches.tcl]
source [file join $root bench lib wave.tcl]
source [file join $root bench lib analyse.tcl]
source [file join $root bench lib dut.tcl]
source [file join $root bench area.tcl]

namespace eval ::tst::ds {}

proc ::tst::ds::read_results {files} {
    set all {}
    foreach f $files {
        if {![file exists $f]} continue
        set results {}
        source $f
        lappend all {*}$results
    }
    return $all
}

# Value of key k on lane lk of the first result of bench b at condition c (or "").
proc ::tst::ds::at {results b c lk k} {
    lassign $c corner temp vdd
    foreach r $results {
        if {[dict get $r bench] ne $b || [dict exists $r failed]} continue
        if {[dict get $r corner] eq $corner && [dict get $r temp] eq $temp && [dict get $r vdd] eq $vdd} {
            if {$lk eq ""} { return [expr {[dict exists $r $k] ? [dict get $r $k] : ""}] }
            if {[dict exists $r $lk $k]} { return [dict get $r $lk $k] }
        }
    }
    return ""
}

# {min max worst-condition-of-max} of a top-level key over all results of bench b.
proc ::tst::ds::span {results b k} {
    set vs {}
    foreach r $results {
        if {[dict get $r bench] ne $b || [dict exists $r failed] || ![dict exists $r $k]} continue
        lappend vs [list [dict get $r $k] "[dict get $r corner] [dict get $r temp]C [dict get $r vdd]V"]
    }
    if {![llength $vs]} { return {} }
    set s [lsort -real -index 0 $vs]
    return [list [lindex $s 0 0] [lindex $s end 0] [lindex $s end 1]]
}

proc ::tst::ds::num {v scale fmt} {
    if {$v eq "" || ![string is double -strict $v]} { return "not measured" }
    return [format $fmt [expr {$v * $scale}]]
}

# A plot under build/ named as text, not linked: build/ is not in a clone (the committed copy
# beside the datasheet, img/, is what the datasheet shows).
proc ::tst::ds::buildref {png} {
    global root
    return "`[relpath $root $png]` (build output, not committed)"
}

proc ::tst::ds::relpath {from to} {
    set a [file split [file normalize $from]]; set b [file split [file normalize $to]]
    set i 0
    while {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    return [file join {*}[lrepeat [expr {[llength $a]-$i}] ..] {*}[lrange $b $i end]]
}

# Plots of the tt 27 C 1.8 V runs; returns a list of markdown lines.
# The paper's CMFB loop figures {gain_dB ugf_Hz pm_deg}, read from the spec rows' brief texts.
proc ::tst::ds::paper_loop {} {
    set out {}
    foreach {id scale} {cm_gain 1 cm_ugf 1e6 cm_pm 1} {
        if {![regexp {^([-0-9.]+)} [dict get [::tst::spec::row $id] brief] -> v]} { error "no paper figure in the brief of $id" }
        lappend out [expr {$v * $scale}]
    }
    return $out
}

# A small copy of a plot beside the datasheet (img/<dut>_<name>.png, committed with it) when the
# PNG is below the 50 KB file limit; returns the markdown line that shows it, or "".
proc ::tst::ds::keep_png {png mddir dut name} {
    set dst [file join $mddir img ${dut}_$name.png]
    # a plot that is not kept leaves no older copy behind
    if {![file exists $png] || [file size $png] >= 50000} { file delete -force $dst; return "" }
    file mkdir [file join $mddir img]
    file copy -force $png $dst
    return "  !\[$name\](img/[file tail $dst])"
}

# The tt 27 C 1.8 V waveform of the transient bench's deck `which` (prbs: the PRBS7 bench, for the
# eye; startup: the start-up bench, for the CM start-up): the run folders a result names (CACE
# runs: rundir, startup_rundir), else the plain-ngspice run folder (its startup/ folder).
proc ::tst::ds::tt_wave {dut src results which} {
    global root
    foreach r $results {
        if {[dict get $r bench] ne "tran" || [dict exists $r failed] || ![dict exists $r rundir]} continue
        if {"[dict get $r corner] [dict get $r temp] [dict get $r vdd]" ne "tt 27 1.8"} continue
        set d [expr {$which eq "prbs" ? [dict get $r rundir] : ([dict exists $r startup_rundir] ? [dict get $r startup_rundir] : [file join [dict get $r rundir] startup])}]
        set w [glob -nocomplain [file join $d *.wave]]
        if {[llength $w] == 1} { return [lindex $w 0] }
    }
    set d [file join $root build sim $src $dut tran tt_27_1.8]
    return [expr {$which eq "prbs" ? [file join $d tb_0.wave] : [file join $d startup su_0.wave]}]
}

# Run a plot command (its last arguments "--dpi D") at 80 dpi, and at lower resolutions while the
# PNG reaches the 50 KB file limit (a busier wave, e.g. the start-up square wave, draws more ink).
proc ::tst::ds::plot_fit {cmd png} {
    foreach dpi {80 72 64 56} {
        exec {*}$cmd --dpi $dpi 2>@1
        if {[file exists $png] && [file size $png] < 50000} break
    }
}

proc ::tst::ds::plots {dut src l outdir mddir results} {
    global root
    set py [file join $root build venv bin python]
    set pd [file join $root build datasheets $dut]
    file mkdir $pd
    set tag tt_27_1.8
    set L {}
    set have_py [file executable $py]
    # eye from the PRBS7 bench's waveform, CM start-up from the start-up bench's
    set wfs [dict create eye [tt_wave $dut $src $results prbs] cm [tt_wave $dut $src $results startup]]
    for {set i 0} {$i < $l} {incr i} {
        foreach what {eye cm} {
            set wf [dict get $wfs $what]
            set png [file join $pd ${what}_lane$i.png]
            set label [expr {$what eq "eye" ? "Eye diagram" : "CM start-up"}]
            if {![file exists $wf]} { lappend L "* $label, lane $i: not generated (no tt 27 C 1.8 V tran waveform)"; continue }
            if {!$have_py} { lappend L "* $label, lane $i: not generated (no build/venv; make deps)"; continue }
            if {[catch {
                set w [::tst::an::wave $wf [expr {$what eq "eye" ? "tran" : "startup"}]]
                set vp [lindex [dict get $w cols] [expr {2*$i}]]; set vn [lindex [dict get $w cols] [expr {2*$i+1}]]
                if {$what eq "eye"} {
                    set vd [lmap a $vp b $vn {expr {$a - $b}}]
                    set ui $::tst::bench::ui
                    set t0 [::tst::bench::twindow]
                    set tf [file join $pd eye_lane$i.txt]
                    ::tst::wave::eye_traces $tf [dict get $w t] $vd $t0 $ui [::tst::bench::nbits short]
                    plot_fit [list $py [file join $root bench plot eye_plot.py] $tf $png "$dut lane $i eye ($src, tt 27 C 1.8 V)"] $png
                } else {
                    # t TXP TXN CM without the wrdata header line (cm_plot reads plain numbers)
                    set tf [file join $pd cm_lane$i.txt]
                    set fh [open $tf w]
                    foreach t [dict get $w t] a $vp b $vn { puts $fh [format "%.6e %.6f %.6f %.6f" $t $a $b [expr {($a+$b)/2}]] }
                    close $fh
                    plot_fit [list $py [file join $root bench plot cm_plot.py] $tf $png "$dut start-up ($src, tt 27 C 1.8 V)" \
                        --plain --cols 0,1,2 --labels TXP$i,TXN$i,CM] $png
                }
            } e]} { lappend L "* $label, lane $i: not generated ([lindex [split [string trim $e] \n] end])"; continue }
            lappend L "* $label, lane $i: [buildref $png]"
            # the edge lanes (first and last) are kept beside the datasheet
            if {$i == 0 || $i == $l - 1} {
                set k [keep_png $png $mddir $dut ${what}_lane$i]
                if {$k ne ""} { lappend L $k }
            }
        }
    }
    set lg [file join $root build sim $src $dut stb $tag loopgain.txt]
    set png [file join $pd loopgain.png]
    if {![file exists $lg]} {
        lappend L "* CMFB loop gain/phase: not generated (no loop-gain run at tt 27 C 1.8 V on $src)"
    } elseif {!$have_py} {
        lappend L "* CMFB loop gain/phase: not generated (no build/venv)"
    } elseif {[catch {exec $py [file join $root bench plot cm_plot.py] $lg $png "$dut CMFB loop gain ($src, tt 27 C 1.8 V)" --mode xy --dpi 80 \
            --ref=[join [paper_loop] ,] "--ref-label=paper (0.5 um)" 2>@1} e]} {
        lappend L "* CMFB loop gain/phase: not generated ([lindex [split [string trim $e] \n] end])"
    } else {
        lappend L "* CMFB loop gain/phase: [buildref $png]"
        set k [keep_png $png $mddir $dut loopgain]
        if {$k ne ""} { lappend L $k }
    }
    return $L
}

# The MC report of condition c among the reports mrs (<dut>_mc_<form>_<corner>_<temp>_<vdd>.md,
# bench/signoff_mc.tcl), or ""
proc ::tst::ds::mc_report {mrs c} {
    set re "_mc_\[a-z\]+_[string map {. \\.} [join $c _]]\\.md\$"
    foreach m $mrs { if {[regexp -- $re [file tail $m]]} { return $m } }
    return ""
}

proc ::tst::ds::main {argv} {
    global root here
    set o [dict create -dut tst_tx_s4_l1 -source rcx -results {} -mcreport "" -out "" -plots 1 -form ""]
    foreach {k v} $argv { dict set o $k $v }
    set dut [dict get $o -dut]; set src [dict get $o -source]
    lassign [::tst::dut::parse $dut] n l
    set files [dict get $o -results]
    if {![llength $files]} {
        foreach form {long short} {
            # the plain-ngspice benches and the CACE-run transient bench of the form
            set fs [lmap x [list signoff_$form signoff_${form}_cace] {
                set f [file join $root build results $src ${dut}_$x.tcl]; expr {[file exists $f] ? $f : [continue]} }]
            if {[llength $fs]} { set files $fs; break }
        }
        set mf [file join $root build results $src ${dut}_signoff_mc_long.tcl]
        if {![file exists $mf]} { set mf [file join $root build results $src ${dut}_signoff_mc_short.tcl] }
        if {[file exists $mf]} { lappend files $mf }
    }
    set files [lmap f $files {expr {[file exists $f] ? $f : [continue]}}]
    # the form the results are of (the unmet list names conditions per form)
    set form [dict get $o -form]
    if {$form eq ""} { set form [expr {[lsearch -glob $files *_long*] >= 0 ? "long" : "short"}] }
    set results [read_results $files]
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $root docs datasheets $dut.md] }
    file mkdir [file dirname $out]
    set mddir [file dirname $out]

    # spec table: the checker's markdown
    set tmp [file join $root build datasheets $dut spec.md]
    file mkdir [file dirname $tmp]
    set empty [file join $root build datasheets $dut empty.tcl]
    set fh [open $empty w]; puts $fh "set results {}"; close $fh
    set rf [expr {[llength $files] ? $files : [list $empty]}]
    catch {exec tclsh [file join $root tests check_spec.tcl] -dut $dut -source $src -form $form -results $rf \
        -md $tmp} chk
    set tbl "(spec check did not run: [string range $chk 0 300])"
    if {[file exists $tmp]} {
        set fh [open $tmp]; set tbl [read $fh]; close $fh
        set tbl [string map {"| FAIL no measurement |" "| not measured |"} $tbl]
        # an MC condition without runs (tests/check_spec.tcl: "no MC run at <condition> (no measurement)")
        regsub -all {\| FAIL no MC run at [^|]*\(no measurement\) \|} $tbl {| not measured |} tbl
    }

    set L {}
    lappend L "# Datasheet: $dut" "" \
        "SCS LVDS transmitter, $n unit slices per lane, $l lane(s), sky130A 1.8 V. Generated by \`bench/datasheet.tcl\`\
         from the results listed below; measured figures are on the **$src** netlist. Limits: spec/spec.tcl\
         (reasons: docs/milestone1.md). A row without a measurement reads \"not measured\"." ""
    lappend L "Results used: [expr {[llength $files] ? [join [lmap f $files {format `%s` [relpath $root $f]}] {, }] : "none (nothing measured yet)"}]"
    if {$src eq "rcx"} {
        set v [file join $root build views $dut $dut.rcx.spice]
        lappend L "" "Extracted view: `build/views/$dut/$dut.rcx.spice`[expr {[file exists $v] ? ", built [clock format [file mtime $v] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" : " (not built)"}]"
    }
    # coverage: which conditions each bench has results for, against the short and long forms
    set cov {}
    foreach b {tran farend stb mc} {
        set cs [lsort -unique [lmap r $results {expr {[dict get $r bench] eq $b && ![dict exists $r failed] ? "[dict get $r corner] [dict get $r temp] [dict get $r vdd]" : [continue]}}]]
        set nf [llength [lmap r $results {expr {[dict get $r bench] eq $b && [dict exists $r failed] ? 1 : [continue]}}]]
        set runs [llength [lmap r $results {expr {[dict get $r bench] eq $b && ![dict exists $r failed] ? 1 : [continue]}}]]
        set nc [llength [lmap r $results {expr {[dict get $r bench] eq $b && [dict exists $r via] ? 1 : [continue]}}]]
        lappend cov "* $b: $runs run(s) at [llength $cs] condition(s)[expr {$nf ? ", $nf failed run(s)" : ""}][expr {[llength $cs] && [llength $cs] <= 12 ? " ([join $cs {; }])" : ""}][expr {$nc ? ", $nc of them through CACE (cace/$dut/$dut.yaml, bench/cace_run.tcl)" : ""}]"
    }
    lappend L "" "## Coverage" "" "Short form: [llength [::tst::spec::conditions short]] conditions, long form: [llength [::tst::spec::conditions long]]\
        (spec/spec.tcl). Measured here:" {*}$cov
    # the process corners by kind: the kit's MOS and R/C sections, the MOS x R/C pairs (composed
    # from the kit's files, compiler/lib/ngspice.tcl) with the rows each binds; those of the long
    # form, and those measured here
    set ks [lsort -unique [lmap r $results { dict get $r corner }]]
    set kind [dict create "MOS (R and C nominal)" {} "R/C (MOS tt; res_high_po then cap_mim, high or low)" {} "MOS x R/C pairs" {} "mismatch Monte Carlo" {} other {}]
    foreach k $ks {
        if {$k in [::tst::spec::mos_corners]} { dict lappend kind "MOS (R and C nominal)" $k
        } elseif {$k in [::tst::spec::rc_corners]} { dict lappend kind "R/C (MOS tt; res_high_po then cap_mim, high or low)" $k
        } elseif {![catch {::tst::spec::pair_parts $k} pp]} {
            set why [lmap p [::tst::spec::pairs] { expr {[dict get $p name] eq $k ? "binds [join [dict get $p rows] {, }]" : [continue]} }]
            dict lappend kind "MOS x R/C pairs" "$k (MOS [lindex $pp 0] with R/C [lindex $pp 1][expr {[llength $why] ? ", [lindex $why 0]" : ""}])"
        } elseif {[::tst::spec::mm_condition $k 0 0] ne ""} { dict lappend kind "mismatch Monte Carlo" $k
        } else { dict lappend kind "other" $k }
    }
    lappend L "" "Process corners of the long form (spec/spec.tcl): MOS [join [::tst::spec::mos_corners] {, }] (R and C nominal); R/C [join [::tst::spec::rc_corners] {, }] (MOS tt); MOS x R/C pairs [join [::tst::spec::pair_names] {, }]; each at [join [::tst::spec::temps] /] C x [join [::tst::spec::vdds] /] V."
    lappend L "" "Process corners measured here: [join [lmap {k v} $kind {expr {[llength $v] ? [format "%s: %s" $k [join $v {, }]] : [continue]}}] {; }]."
    # row counts by status, from the table (the checker counts a row without a value as failed)
    set cnt [dict create PASS 0 FAIL 0 XFAIL 0 INFO 0 {not measured} 0]
    foreach ln [split $tbl \n] {
        set st [string trim [lindex [split $ln |] end-1]]
        foreach k [dict keys $cnt] { if {[string match "$k*" $st]} { dict incr cnt $k; break } }
    }
    set cs [join [lmap {k v} $cnt {expr {$v ? "$v [string tolower $k]" : [continue]}}] ", "]
    lappend L "" "## Specification table" "" "Rows: [expr {$cs ne "" ? $cs : "see table"}] (XFAIL = on the unmet list, spec/unmet.tcl; rows of lane scope are judged on every lane of a multi-lane instance, the supply current once per instance; information rows are not pass marks)." "" $tbl

    # CMFB comparison with the paper (figures from the spec rows' brief texts)
    set tt {tt 27 1.8}
    lappend L "" "## CMFB loop: ours beside the paper's 0.5 um figures (comparison only)" "" \
        "| figure | paper (0.5 um CMOS) | this instance, lane 0, tt 27 C 1.8 V ($src) |" "|---|---|---|"
    foreach {id b k} {cm_gain stb gain_db cm_ugf stb ugf_hz cm_pm stb pm_deg cm_settle tran settle} {
        set row [::tst::spec::row $id]
        regexp {^([-0-9.]+ \S+)} [dict get $row brief] -> paper
        set v [at $results $b $tt lane0 $k]
        lappend L "| [dict get $row name] | $paper | [num $v [dict get $row scale] %.4g] [expr {$v ne "" ? [dict get $row unit] : ""}] |"
    }

    # area: the lane and the macro from one reading of the GDS view (bench/area.tcl)
    lappend L "" "## Area" ""
    if {[catch {::tst::area::read $dut} A]} {
        lappend L "* lane and macro area: not measured ($A)"
    } else {
        lappend L {*}[::tst::area::lines $A]
    }

    # supply current and energy per bit
    set br [expr {1.0/$::tst::bench::ui}]
    lappend L "" "## Supply current and energy per bit" "" \
        [format "Average VDD current over the PRBS7 pattern (tran bench, all %d lane(s), incl. pre-driver, divider, bias); energy per bit = I x VDD / %.3g b/s per lane." $l $br] "" \
        "| condition | I(VDD) all lanes (mA) | per lane (mA) | energy per bit per lane (pJ) |" "|---|---|---|---|"
    foreach c [::tst::spec::conditions short] {
        set i [at $results tran $c "" idd]
        set vdd [lindex $c 2]
        set e [expr {[string is double -strict $i] ? $i/$l*$vdd/$br : ""}]
        lappend L "| [lindex $c 0] [lindex $c 1] C $vdd V | [num $i 1e3 %.3f] | [num [expr {$i ne "" ? $i/$l : ""}] 1e3 %.3f] | [num $e 1e12 %.2f] |"
    }
    set sp [span $results tran idd]
    if {[llength $sp]} {
        lassign $sp mn mx wc
        lappend L "" [format "Over all measured conditions: %.3f .. %.3f mA (all lanes), highest at %s." [expr {$mn*1e3}] [expr {$mx*1e3}] $wc]
    }

    # Monte Carlo: one report per MC condition of the form (bench/signoff_mc.tcl), each condition
    # without one "not measured"
    lappend L "" "## Mismatch Monte Carlo" ""
    set mform [expr {$form in [::tst::spec::mc_forms] ? $form : "short"}]
    set mrs {}
    set given [dict get $o -mcreport]
    if {![llength $given]} {
        foreach f {long short} {
            set g [lsort [glob -nocomplain -directory [file join $root build reports signoff] *_mc_${f}_*.md]]
            if {[llength $g]} { set mform $f; set given $g; break }
        }
    }
    foreach x $given {
        if {[file isdirectory $x]} { lappend mrs {*}[lsort [glob -nocomplain -directory $x *_mc_${mform}_*.md]] } else { lappend mrs $x }
    }
    set mconds [::tst::spec::mc_conditions $mform]
    lappend L "The fixed-seed mismatch Monte Carlo runs on the first sign-off instance at each MC condition of the $mform form\
        (spec/spec.tcl ::tst::spec::mc_conditions: [join [lmap p [::tst::spec::mc_points $mform] { format "%s %s C %s V, %s" {*}[lindex $p 0] [lindex $p 1] }] {; }])."
    foreach c $mconds {
        set mr [mc_report $mrs $c]
        lappend L ""
        if {$mr eq "" || ![file exists $mr]} { lappend L "MC at [format "%s %s C %s V" {*}$c]: not measured"; continue }
        set fh [open $mr]; set t [read $fh]; close $fh
        # the sign-off MC runs on the first sign-off instance: another instance's datasheet shows
        # that run under its own name and says so
        set mcd [expr {[regexp {^(tst_tx_s\d+_l\d+)_mc} [file tail $mr] -> x] ? $x : $dut}]
        if {$mcd ne $dut} { lappend L "Not measured on $dut: the sign-off Monte Carlo runs on $mcd, shown here." "" }
        lappend L [string trim $t]
        set png [file rootname $mr]_hist.png
        if {[file exists $png]} {
            lappend L "" "Histogram: [buildref $png]"
            set k [keep_png $png $mddir $mcd mc_hist_[join $c _]]
            if {$k ne ""} { lappend L "" [string trim $k] }
        }
    }
    set other [lmap m $mrs { expr {[lsearch -exact [lmap c $mconds { mc_report [list $m] $c }] $m] >= 0 ? [continue] : $m} }]
    foreach m $other { lappend L "" "(MC report [file tail $m] is of no MC condition of the $mform form: not shown)" }

    lappend L "" "## Plots" "" "Generated under build/datasheets/$dut/ (tt 27 C 1.8 V); the first and last lane's eye and\
        CM start-up and the loop gain are kept beside this datasheet (img/)." ""
    if {[dict get $o -plots]} { lappend L {*}[plots $dut $src $l $out $mddir $results] } else { lappend L "not generated (-plots 0)" }

    set txt [join $L \n]
    if {[string length $txt] >= 50000} { error "datasheet $out would be [string length $txt] bytes (limit 50 KB)" }
    set fh [open $out w]; puts $fh $txt; close $fh
    puts "datasheet $dut -> $out ([string length $txt] bytes)"
}
::tst::ds::main $argv
