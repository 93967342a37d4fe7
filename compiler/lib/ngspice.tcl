# Thin ngspice runner shared by the compiler and the benches.
namespace eval ::tst::ng {}

# Root of the repository (two levels above this file).
set ::tst::ng::root [file normalize [file join [file dirname [info script]] .. ..]]

# The kit folder $PDK_ROOT/$PDK (PDK defaults to sky130A, the one kit the compiler knows); a
# one-line error when PDK_ROOT is not set or the folder is missing (PDK=nokit, a wrong PDK_ROOT).
proc ::tst::ng::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the sky130A kit is required"
    }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set k [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $k]} { error "kit not found: $k (PDK_ROOT=$::env(PDK_ROOT), PDK=$pdk; the sky130A kit is required)" }
    return $k
}

# The kit's combined model library; fail loudly if the kit is missing.
proc ::tst::ng::kitlib {} {
    set lib [file join [kit] libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "kit model library not found: $lib" }
    return $lib
}
# The corner names (spec/spec.tcl, the one home of the corners) come with the model sections
if {[info commands ::tst::spec::corners] eq ""} { source [file join $::tst::ng::root spec spec.tcl] }

# The kit library's sections: dict name -> lines between `.lib name` and `.endl name`, each
# `.include` made absolute (the kit names its files relative to the library's folder).
proc ::tst::ng::kitsections {} {
    variable kitsec
    set lib [kitlib]
    if {[info exists kitsec] && [dict get $kitsec file] eq $lib} { return [dict get $kitsec sections] }
    set fh [open $lib]; set txt [read $fh]; close $fh
    set secs [dict create]; set cur ""
    foreach line [split $txt \n] {
        if {$cur eq "" && [regexp {^\.lib\s+(\S+)\s*$} $line -> cur]} { set body {}; continue }
        if {$cur eq ""} continue
        if {[regexp {^\.endl\s+(\S+)\s*$} $line -> e]} {
            if {$e ne $cur} { error "kit library $lib: section $cur ends with .endl $e" }
            dict set secs $cur $body; set cur ""; continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> f] && [file pathtype $f] eq "relative"} {
            set line ".include [file join [file dirname $lib] $f]"
        }
        lappend body $line
    }
    if {$cur ne ""} { error "kit library $lib: section $cur has no .endl" }
    set kitsec [dict create file $lib sections $secs]
    return $secs
}
# The lines of one model section: a kit section as the kit writes it, or a MOS x R/C pair
# <mos>_<rc> (spec/spec.tcl): the kit's MOS section with each line in which the kit's R/C section
# differs from tt (the res/cap parameters and the rescap includes) taken from the R/C section, or a
# pair's mismatch section <mos>_<rc>_mm (::tst::spec::mm_section): the pair with each line in which
# the kit's <mos>_mm differs from <mos> (MC_MM_SWITCH) taken from <mos>_mm. Nothing of a section is
# typed here. rc overrides the R/C half (tests/test_models.tcl plants a pair with the wrong one).
proc ::tst::ng::section {name {rc ""}} {
    set secs [kitsections]
    if {$rc eq "" && [dict exists $secs $name]} { return [dict get $secs $name] }
    if {[regexp {^(.+)_mm$} $name -> p] && ![catch {::tst::spec::pair_parts $p} pp]} {
        set m [lindex $pp 0]; set mm [::tst::spec::mm_section $m]
        foreach s [list $m $mm] { if {![dict exists $secs $s]} { error "kit library [kitlib]: no section $s" } }
        set P [section $p $rc]; set M [dict get $secs $m]; set X [dict get $secs $mm]
        if {[llength $X] != [llength $M] || [llength $P] != [llength $M]} { error "kit sections $m and $mm are not line for line alike: no section $name" }
        set out {}
        foreach a $P x $M y $X {
            if {$y ne $x} {
                if {$a ne $x} { error "the pair $p differs from $m where $mm does (\"$a\"): no section $name" }
                set a $y
            }
            lappend out $a
        }
        return $out
    }
    lassign [::tst::spec::pair_parts $name] m r
    if {$rc ne ""} { set r $rc }
    foreach s [list tt $m $r] { if {![dict exists $secs $s]} { error "kit library [kitlib]: no section $s" } }
    set T [dict get $secs tt]; set M [dict get $secs $m]; set C [dict get $secs $r]
    if {[llength $M] != [llength $T] || [llength $C] != [llength $T]} {
        error "kit sections tt, $m and $r are not line for line alike: no pair $name"
    }
    set out {}
    foreach t $T x $M y $C {
        if {$y ne $t} {
            if {$x ne $t} { error "kit section $m differs from tt where $r does (\"$x\"): no pair $name" }
            set x $y
        }
        lappend out $x
    }
    return $out
}
# The folder of the model sections the benches read: build/models/<corner>.lib.spice, one section
# per file (modelrel: the folder relative to the repository root, as CACE templates name it from
# CACE\{root\}). One file per section because ngspice reads every section of a library file, includes
# and all, whichever it uses: the kit's library costs ~10 s per deck, one section ~0.4 s.
proc ::tst::ng::modelrel {} { return build/models }
proc ::tst::ng::modeldir {} { file join $::tst::ng::root [modelrel] }
# Write (or leave as it is, when the same) every corner's section file under dir (default
# modeldir); returns dir. A missing kit is an error before anything is written. Files are
# written whole (a temporary file renamed): benches running side by side call this at once.
proc ::tst::ng::modellib {{dir ""}} {
    kitlib
    if {$dir eq ""} { set dir [modeldir] }
    file mkdir $dir
    foreach n [::tst::spec::corners] {
        if {[dict exists [kitsections] $n]} { set what "the kit's section"
        } elseif {[regexp {^(.+)_mm$} $n -> p]} { set what "MOS [join [::tst::spec::pair_parts $p] { x R/C }] with the mismatch lines of [::tst::spec::mm_section [lindex [::tst::spec::pair_parts $p] 0]], composed"
        } else { set what "MOS [join [::tst::spec::pair_parts $n] { x R/C }], composed" }
        set txt "* model section $n: $what from [kitlib] by compiler/lib/ngspice.tcl\n.lib $n\n[join [section $n] \n]\n.endl $n\n"
        set f [file join $dir $n.lib.spice]
        if {[file exists $f]} { set fh [open $f]; set old [read $fh]; close $fh; if {$old eq $txt} continue }
        set tmp $f.[pid].tmp
        set fh [open $tmp w]; puts -nonewline $fh $txt; close $fh
        file rename -force $tmp $f
    }
    return $dir
}
# The library line of a deck at a corner: `.lib <dir>/<corner>.lib.spice <corner>`; dir is the
# model folder (the corner checked, the folder written first), or the folder as a CACE template
# names it (CACE\{root\}/build/models, the corner CACE\{corner\}).
proc ::tst::ng::libline {corner {dir ""}} {
    if {$dir eq ""} { check_corner $corner; set dir [modellib] }
    return ".lib $dir/$corner.lib.spice $corner"
}

# Corners the project runs (spec/spec.tcl ::tst::spec::corners); anything else is a user error.
proc ::tst::ng::check_corner {c} {
    set known [::tst::spec::corners]
    if {$c ni $known} { error "unknown corner '$c' (known: [join $known {, }])" }
    return $c
}

# The .spiceinit of a run folder: the kit's spinit (CACE copies the same) and one ngspice thread.
# ngspice-45 (built with OpenMP) loads BSIM4 devices on `num_threads` threads, 2 unless set;
# OMP_NUM_THREADS does not change it. One thread per run, always: the project's runners put JOBS
# runs side by side, and a second thread costs CPU (measured on the s4_l1 schematic tran deck:
# 1 thread 78 s CPU / 79 s wall, 2 threads 110 s CPU / 57 s wall). tests/test_env.tcl reads the
# thread count of a run's ngspice process.
proc ::tst::ng::spiceinit {dir} {
    set src [file join [kit] libs.tech ngspice spinit]
    file mkdir $dir
    file copy -force $src [file join $dir .spiceinit]
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "set num_threads=1"
    close $fh
}

# The one way the project starts ngspice (tests/test_env.tcl fails on any other): the command
# (a list for exec or open |) that runs deck (relative to rundir, or absolute) in batch mode with
# rundir as its working folder, after writing rundir's .spiceinit. Each run needs its own rundir:
# ngspice reads .spiceinit and writes its output files there. With log, stdout and stderr go to
# that file (relative to rundir).
proc ::tst::ng::command {rundir deck {log ""}} {
    spiceinit $rundir
    set c "cd [list $rundir] && exec ngspice -b [list $deck]"
    if {$log ne ""} { append c " >[list $log] 2>&1" }
    return [list sh -c $c]
}

# CPU seconds (user + system) that the ngspice process running this one has used so far: the
# nearest ancestor named ngspice (/proc/<pid>/stat; ngspice `shell` starts sh, sh this tclsh).
# The in-deck analysis (bench/analyse.tcl) calls it when the deck's transient is done, so every
# run records its own CPU, plain ngspice and CACE alike, free of what runs beside it. An error
# when no ngspice runs this process (Linux /proc only).
proc ::tst::ng::deck_cpu {} {
    variable clk_tck
    if {![info exists clk_tck]} { set clk_tck [exec getconf CLK_TCK] }
    set pid [pid]
    for {set n 0} {$n < 8 && $pid > 1} {incr n} {
        set fh [open /proc/$pid/stat]; set s [read $fh]; close $fh
        # the command name, in parentheses, may hold spaces; the fields after it: state ppid ..
        set comm [string range $s [expr {[string first "(" $s] + 1}] [expr {[string last ")" $s] - 1}]]
        set f [split [string trim [string range $s [expr {[string last ")" $s] + 2}] end]]]
        if {[string equal $comm ngspice]} { return [expr {([lindex $f 11] + [lindex $f 12]) / double($clk_tck)}] }
        set pid [lindex $f 1]
    }
    error "no ngspice process above [pid]"
}

# Run one deck in its run folder (command); output to log in rundir. Returns 1 when ngspice
# exited 0 (callers that judge by the files the deck writes may ignore it). A missing kit is an
# error (from spiceinit, outside the catch): it is not an ngspice failure with no log to see.
proc ::tst::ng::batch {rundir deck {log ngspice.log}} {
    set c [command $rundir $deck $log]
    expr {![catch {exec {*}$c}]}
}

# Run several decks in parallel (one ngspice process each, at most $jobs at once), each in its
# own folder (the deck's; two decks in one folder are an error: they would share .spiceinit and
# output files); returns a list of stdout texts in deck order. A deck that exits non-zero is an
# error.
proc ::tst::ng::run_parallel {decks {jobs 0}} {
    if {$jobs <= 0} { set jobs [::tst::ng::ncpu] }
    set dirs [lmap d $decks {file normalize [file dirname $d]}]
    if {[llength [lsort -unique $dirs]] != [llength $dirs]} { error "run_parallel: decks share a run folder: $decks" }
    set out [lrepeat [llength $decks] ""]
    set pending [list]
    set idx 0
    set n [llength $decks]
    set running [dict create]
    while {$idx < $n || [dict size $running] > 0} {
        while {$idx < $n && [dict size $running] < $jobs} {
            set deck [lindex $decks $idx]
            set fh [open |[concat [command [file dirname $deck] [file tail $deck]] [list 2>@1]] r]
            fconfigure $fh -blocking 1
            dict set running $fh $idx
            incr idx
        }
        # Read the oldest running job to completion (simple, deterministic).
        set fh [lindex [dict keys $running] 0]
        set i [dict get $running $fh]
        set txt [read $fh]
        if {[catch {close $fh} err]} {
            # ngspice prints warnings on stderr; only a non-zero exit counts
            if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
                error "ngspice failed on [lindex $decks $i]:\n[string range $txt end-2000 end]"
            }
        }
        lset out $i $txt
        dict unset running $fh
    }
    return $out
}

proc ::tst::ng::ncpu {} {
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)]} { return $::env(JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}

# Pull "RESULT key=value key=value" lines out of ngspice output into a list of dicts.
proc ::tst::ng::results {txt} {
    set rows [list]
    foreach line [split $txt \n] {
        if {![string match "RESULT *" $line]} continue
        set d [dict create]
        foreach kv [lrange $line 1 end] {
            lassign [split $kv =] k v
            dict set d $k $v
        }
        lappend rows $d
    }
    return $rows
}
