# Thin ngspice runner shared by the compiler and the benches.
namespace eval ::tst::ng {}

# Root of the repository (two levels above this file).
set ::tst::ng::root [file normalize [file join [file dirname [info script]] .. ..]]

# Kit model library; fail loudly if the kit is missing.
proc ::tst::ng::modellib {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the sky130A kit is required"
    }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set lib [file join $::env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "kit model library not found: $lib" }
    return $lib
}

# Corners the kit knows; anything else is a user error.
proc ::tst::ng::check_corner {c} {
    set known {tt ss ff sf fs tt_mm ss_mm ff_mm sf_mm fs_mm}
    if {$c ni $known} { error "unknown corner '$c' (known: [join $known {, }])" }
    return $c
}

# Copy the kit's spinit beside a deck (CACE does the same), plus the OpenMP thread count.
# ngspice-45 (built with OpenMP) loads BSIM4 devices on `num_threads` threads, 2 unless set;
# OMP_NUM_THREADS does not change it. Measured on the s4_l1 schematic tran deck: 1 thread
# 78 s CPU / 79 s wall, 2 threads 110 s CPU / 57 s wall. A sweep that keeps every core busy
# therefore runs 1 thread per deck (1.4x the throughput); see threads.
proc ::tst::ng::spiceinit {dir} {
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set src [file join $::env(PDK_ROOT) $pdk libs.tech ngspice spinit]
    file mkdir $dir
    file copy -force $src [file join $dir .spiceinit]
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "set num_threads=[threads]"
    close $fh
}

# ngspice threads per deck: $TST_NG_THREADS (set by a sweep from its job count), else 1.
proc ::tst::ng::threads {} {
    if {[info exists ::env(TST_NG_THREADS)] && [string is integer -strict $::env(TST_NG_THREADS)] \
        && $::env(TST_NG_THREADS) >= 1} { return $::env(TST_NG_THREADS) }
    return 1
}

# Threads per deck for njobs decks run JOBS at a time: spare cores go to the decks (at most 2,
# the measured case) when there are fewer decks than cores.
proc ::tst::ng::threads_for {njobs} {
    set c [ncpu]
    expr {max(1, min(2, $c / max(1, min($njobs, $c))))}
}

# Run several decks in parallel (one ngspice process each, at most $jobs at once);
# returns a list of stdout texts in deck order. A deck that exits non-zero is an error.
proc ::tst::ng::run_parallel {decks {jobs 0}} {
    if {$jobs <= 0} { set jobs [::tst::ng::ncpu] }
    set out [lrepeat [llength $decks] ""]
    set pending [list]
    set idx 0
    set n [llength $decks]
    set running [dict create]
    while {$idx < $n || [dict size $running] > 0} {
        while {$idx < $n && [dict size $running] < $jobs} {
            set deck [lindex $decks $idx]
            set dir [file dirname $deck]
            set fh [open "|sh -c {cd [list $dir] && exec ngspice -b [list [file tail $deck]] 2>&1}" r]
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
