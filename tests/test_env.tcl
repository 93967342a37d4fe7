#!/usr/bin/env tclsh
# Environment and resources (issue 15, item 4):
#   tclsh tests/test_env.tcl            (make gates)
# 1. One ngspice thread everywhere: no source file of the project starts ngspice except through
#    ::tst::ng::command (compiler/lib/ngspice.tcl), which runs the deck in its run folder after
#    ::tst::ng::spiceinit wrote that folder's .spiceinit; CACE's datasheets name a .spiceinit
#    written by that proc (CACE copies it into each run folder).
# 2. A tiny deck (two sky130 nfets, a transient) through the project's runner (::tst::ng::batch)
#    in build/test_env/threads/: ngspice's own output must show num_threads=1 (the variable as
#    ngspice read it from the run folder's .spiceinit) and 1 thread in the ngspice process after
#    the BSIM4 transient (printed from inside the run by ngspice's `shell`: the task count of
#    the ngspice process in /proc). The folder's .spiceinit must hold `set num_threads=1`.
# 3. Parallel decks have one folder each: ::tst::ng::run_parallel runs two tiny decks that write
#    the same file name into their own folders; it refuses decks that share a folder; the
#    characterisation (::tst::char::run) hands it one folder per corner.
# 4. .gitignore holds *.spef *.def *.log.
# 5. make deps names a missing tool in one line (each tool of the Makefile's DEPS_TOOLS left out
#    of PATH in turn), and passes with all of them; DEPS_TOOLS is exactly the project's tool set;
#    a klayout without Ruby or without Python and a python3 without venv or ensurepip (stubs on
#    PATH) each fail make deps with one line naming the missing piece.
# Every check is also run on planted wrong input (a raw ngspice call, a .spiceinit with 2
# threads, a shared folder, a .gitignore without *.def, a PATH without the tool), which must
# FAIL. Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root compiler lib ngspice.tcl]
set pass 0; set fail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set out [file join $root build test_env]
file delete -force $out
file mkdir $out

# --- 1. every ngspice start goes through ::tst::ng::command --------------------------------------
# Lines of text (file name for the report) that start ngspice: `ngspice -b ..`, `exec ngspice`,
# `&& ngspice`, `{*}ngspice`, `"|ngspice`, `[list ngspice ..]`, "ngspice" as a list word, or
# `ngspice deck.sp`. Comment lines are left out. Returns {lineno line} pairs.
proc ng_calls {text} {
    set hits {}
    set n 0
    set res {
        {\mngspice\s+-}
        {(exec|&&|;|\{\*\}|\(|"\|)\s*ngspice\M}
        {\[list\s+ngspice\M}
        {["']ngspice["']}
        {\mngspice\s+\S+\.(sp|spice|cir|net)\M}
    }
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        foreach re $res { if {[regexp $re $line]} { lappend hits [list $n [string trim $line]]; break } }
    }
    return $hits
}
# Offending calls in a file: any call, except the one inside proc ::tst::ng::command of
# compiler/lib/ngspice.tcl (which must exist, once).
proc ng_offences {rel text} {
    set hits [ng_calls $text]
    if {$rel ne "compiler/lib/ngspice.tcl"} { return [lmap h $hits { list $rel {*}$h }] }
    set lines [split $text \n]
    set a [lsearch -regexp $lines {^proc ::tst::ng::command }]
    set b [expr {$a < 0 ? -1 : $a + [lsearch -regexp [lrange $lines $a end] {^\}}]}]
    set bad {}; set inside 0
    foreach h $hits {
        set ln [expr {[lindex $h 0] - 1}]
        if {$ln > $a && $ln < $b && $a >= 0} { incr inside } else { lappend bad [list $rel {*}$h] }
    }
    if {$inside != 1} { lappend bad [list $rel 0 "$inside ngspice calls inside proc ::tst::ng::command (must be 1)"] }
    return $bad
}
set files [lsort [split [string trim [exec git -C $root ls-files --cached --others --exclude-standard]] \n]]
set scanned {}
set offences {}
foreach f $files {
    if {![regexp {\.(tcl|py|rb|sh|mk)$|(^|/)Makefile$|^\.ci/run$} $f]} continue
    set p [file join $root $f]
    if {![file isfile $p]} continue
    lappend scanned $f
    lappend offences {*}[ng_offences $f [slurp $p]]
}
check "ngspice started only by ::tst::ng::command ([llength $scanned] files scanned)" \
    [expr {[llength $offences] == 0 && "compiler/lib/ngspice.tcl" in $scanned}] [join [lmap o $offences {join $o :}] \n]
# planted: each form of a raw call is found; prose and the project's own procs are not (@NG@
# stands for the program's name, so that these lines are no calls of this file)
set planted [string map {@NG@ ngspice} {
    {exec sh -c "cd [list $d] && @NG@ -b deck.sp"} 1
    {set fh [open "|@NG@ -b x.sp" r]} 1
    {exec @NG@ $deck} 1
    {exec {*}[list @NG@ --batch $deck]} 1
    {subprocess.run(["@NG@", "-b", deck])} 1
    {	@NG@ -b tb.spice >tb.log} 1
    {puts "plain @NG@ run failed"} 0
    {    @NG@ $rundir $net} 0
    {| Transient rows | @NG@   | x |} 0
    {    # exec @NG@ -b deck.sp (a comment)} 0
}]
foreach {line want} $planted {
    set got [expr {[llength [ng_calls $line]] > 0}]
    check "scanner on planted line: [expr {$want ? "raw call found" : "no call"}]: $line" [expr {$got == $want}]
}
set np [ng_offences compiler/lib/ngspice.tcl [string map {"proc ::tst::ng::command " "proc ::tst::ng::kommand "} [slurp [file join $root compiler lib ngspice.tcl]]]]
check "scanner on planted ngspice.tcl without proc ::tst::ng::command: offence" [expr {[llength $np] > 0}] $np
# CACE runs ngspice itself: every datasheet names a .spiceinit, which cace/gen.tcl writes with
# ::tst::ng::spiceinit
set gen [slurp [file join $root cace gen.tcl]]
check "cace/gen.tcl writes the datasheets' spiceinit_path with ::tst::ng::spiceinit" \
    [expr {[regexp {::tst::ng::spiceinit} $gen] && [regexp {spiceinit_path: \$::tst::cace::spiceinit} $gen]}]
foreach y [glob -nocomplain [file join $root cace * *.yaml]] {
    set t [slurp $y]
    set nt [regexp -all {\mngspice:} $t]; set ns [regexp -all {ngspice: \{[^\n]*spiceinit_path: build/cace/[^/]+/\.spiceinit} $t]
    check "[file tail $y]: each ngspice tool entry names the project .spiceinit ($ns of $nt)" [expr {$nt > 0 && $ns == $nt}]
}

# --- 2. one thread, from ngspice's own output ---------------------------------------------------
# The deck prints num_threads as ngspice read it, runs a BSIM4 transient, then (through `shell`)
# the task count of its own ngspice process. Returns {num_threads tasks}.
proc thread_deck {dir} {
    spit [file join $dir tasks.sh] {p=$PPID
while [ "$(cat /proc/$p/comm 2>/dev/null)" != ngspice ] && [ "$p" -gt 1 ]; do p=$(awk '{print $4}' /proc/$p/stat); done
echo "RESULT tasks=$(ls /proc/$p/task | wc -l) comm=$(cat /proc/$p/comm)"
}
    spit [file join $dir t.sp] "* one-thread check (tests/test_env.tcl)
[::tst::ng::libline tt]
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
R1 d vdd 1k
Vdd vdd 0 1.8
Vg g 0 PULSE(0 1.8 0 1n 1n 5n 10n)
.control
echo RESULT num_threads=\$num_threads
tran 0.1n 20n
shell sh tasks.sh
.endc
.end
"
}
proc thread_read {log} {
    set t [slurp $log]
    set nt [expr {[regexp {RESULT num_threads=(\S*)} $t -> v] ? $v : "none"}]
    set tk [expr {[regexp {RESULT tasks=(\d+) comm=ngspice} $t -> v] ? $v : "none"}]
    list $nt $tk
}
set td [file join $out threads]
thread_deck $td
set rc [::tst::ng::batch $td t.sp ngspice.log]
lassign [thread_read [file join $td ngspice.log]] nt tk
check "runner: ngspice exit 0" $rc [file join $td ngspice.log]
check "runner: ngspice read num_threads=1 from the run folder's .spiceinit" [expr {$nt eq "1"}] "num_threads=$nt"
check "runner: 1 thread in the ngspice process after a BSIM4 transient" [expr {$tk eq "1"}] "tasks=$tk"
check "runner: run folder .spiceinit holds set num_threads=1" [regexp -line {^set num_threads=1$} [slurp [file join $td .spiceinit]]]
# planted: the same deck with a second thread set after the project's line (the later one wins)
set pd [file join $out threads_planted]
thread_deck $pd
set cmd [::tst::ng::command $pd t.sp ngspice.log]
set fh [open [file join $pd .spiceinit] a]; puts $fh "set num_threads=2"; close $fh
catch {exec {*}$cmd}
lassign [thread_read [file join $pd ngspice.log]] nt2 tk2
check "planted .spiceinit with num_threads=2: the check reads 2 and 2 threads" [expr {$nt2 eq "2" && $tk2 eq "2"}] "num_threads=$nt2 tasks=$tk2"

# --- 3. one folder per parallel deck ----------------------------------------------------------------
set pdecks {}
foreach k {a b} {
    set d [file join $out par $k]
    spit [file join $d same.sp] "* $k\nR1 x 0 1k\nV1 x 0 1\n.control\nop\necho $k > same.txt\necho RESULT deck=$k\n.endc\n.end\n"
    lappend pdecks [file join $d same.sp]
}
set outs [::tst::ng::run_parallel $pdecks 2]
set okp 1
foreach k {a b} txt $outs {
    set d [file join $out par $k]
    if {![string match "*RESULT deck=$k*" $txt] || ![file exists [file join $d same.txt]] || [string trim [slurp [file join $d same.txt]]] ne $k \
        || ![regexp -line {^set num_threads=1$} [slurp [file join $d .spiceinit]]]} { set okp 0 }
}
check "run_parallel: each deck in its own folder (own .spiceinit with 1 thread, own output file)" $okp
set shared [list [file join $out par a same.sp] [file join $out par a other.sp]]
check "run_parallel refuses planted decks that share a folder" [catch {::tst::ng::run_parallel $shared 2} e] $e
# characterisation: the decks ::tst::char::run hands to run_parallel (stubbed: no simulation)
source [file join $root compiler lib characterise.tcl]
rename ::tst::ng::run_parallel ::tst::ng::run_parallel_real
proc ::tst::ng::run_parallel {decks {jobs 0}} {
    set ::char_decks $decks
    lmap d $decks { string cat "RESULT dev=x t=27" }
}
::tst::char::run [file join $out char] 1.8 0.5 0.5 1.0 0.7 {rb_l 10 wb 1 lb 1 kw 1 kl 1 qmodel pnp_05v5_W3p40L3p40 iq 1e-5 qn 8}
rename ::tst::ng::run_parallel {}
rename ::tst::ng::run_parallel_real ::tst::ng::run_parallel
set cd [lmap d $::char_decks { file dirname $d }]
check "characterisation: one run folder per corner deck ([llength $cd] decks)" \
    [expr {[llength $cd] == [llength $::tst::char::corners] && [llength [lsort -unique $cd]] == [llength $cd]}] $::char_decks

# --- 3b. the schematic netlist is replaced whole --------------------------------------------------
# make test netlists instances in its layout stages beside the schematic benches; each new
# schematic makes the netlist of tst_tx_s4_l1 stale, and each bench that finds it stale netlists it
# again (::tst::dut::netlist). A bench once read it half-written ("subckt tst_tx_s4_l1 not in the
# netlist"). On a copy of xschem/ (build/test_env/nettree): the netlist made stale, another process
# netlists it while this one reads it in a loop; every read must be the whole netlist. The same
# with a copy of bench/lib/dut.tcl patched to write in place (tests/cases/dut_inplace.patch, a
# deliberate test bug) must see a read that is not.
proc net_race {dutlib} {
    set tree [file join $::out nettree]
    file delete -force $tree; file mkdir $tree
    file copy [file join $::root xschem] [file join $tree xschem]
    set sf [file join $::out nettree.tcl]
    spit $sf "source [list [file join $::root compiler lib ngspice.tcl]]\nsource [list $dutlib]\nset ::tst::ng::root [list $tree]\nputs \[::tst::dut::netlist tst_tx_s4_l1 schematic\]\n"
    if {[catch {exec tclsh $sf} net]} { return "first netlist: $net" }
    set whole [slurp $net]
    if {![regexp -line {^\.subckt tst_tx_s4_l1 } $whole]} { return "first netlist without its top subckt" }
    set reads 0; set bad 0
    # three rewrites, each read from outside until its process ends
    for {set k 0} {$k < 3} {incr k} {
        file mtime $net 0
        set ch [open |[list tclsh $sf 2>@1] r]
        fconfigure $ch -blocking 0
        while {![eof $ch]} {
            read $ch
            incr reads
            if {[catch {slurp $net} t] || $t ne $whole} { incr bad }
        }
        catch {close $ch}
        if {[file mtime $net] == 0} { return "the netlist was not written again" }
    }
    return [list $reads $bad]
}
set nr [net_race [file join $root bench lib dut.tcl]]
check "a netlist rewritten beside a reader: every read whole" [expr {[llength $nr] == 2 && [lindex $nr 0] >= 30 && [lindex $nr 1] == 0}] \
    "reads / partial reads: $nr"
set pd [file join $out netplant]; file mkdir $pd
file copy -force [file join $root bench lib dut.tcl] [file join $pd dut.tcl]
if {[catch {exec patch -s -p1 -d $pd -i [file join $root tests cases dut_inplace.patch]} e]} {
    check "planted in-place netlist write (tests/cases/dut_inplace.patch) applies" 0 $e
} else {
    set nr [net_race [file join $pd dut.tcl]]
    check "planted in-place netlist write: a partial read seen" [expr {[llength $nr] == 2 && [lindex $nr 1] > 0}] "reads / partial reads: $nr"
}

# --- 4. .gitignore -------------------------------------------------------------------------------
proc ignores_missing {text} {
    set lines [lmap l [split $text \n] { string trim $l }]
    lmap p {*.spef *.def *.log} { expr {$p in $lines ? [continue] : $p} }
}
set miss [ignores_missing [slurp [file join $root .gitignore]]]
check ".gitignore holds *.spef *.def *.log" [expr {[llength $miss] == 0}] "missing: $miss"
check "planted .gitignore without *.def: named" [expr {[ignores_missing "*.spef\n*.log\n"] eq "*.def"}]

# --- 5. make deps names a missing tool ----------------------------------------------------------
set make [auto_execok make]
set tools [exec $make -s -C $root --no-print-directory --eval {print-deps-tools: ; @echo $(DEPS_TOOLS)} print-deps-tools]
# exactly the tools the project calls: the EDA tools, tclsh, iverilog + vvp (tests/verilog), git,
# python3 (build/venv, layout/leafpng.py's KLayout aside); the same list as the Makefile's text
set want {ngspice xschem magic netgen klayout tclsh iverilog vvp git python3}
set parsed [expr {[regexp -line {^DEPS_TOOLS\s*:?=\s*(.*)$} [slurp [file join $root Makefile]] -> v] ? $v : ""}]
proc same_set {a b} { expr {[lsort $a] eq [lsort $b] && [llength [lsort -unique $a]] == [llength $a]} }
check "Makefile DEPS_TOOLS is exactly {$want}" [expr {[same_set $tools $want] && [same_set $parsed $want]}] "make: $tools; text: $parsed"
check "planted DEPS_TOOLS without vvp / with a tool twice: not the set" \
    [expr {![same_set [lsearch -all -inline -not $want vvp] $want] && ![same_set [concat $want git] $want]}]
# a PATH of links to every tool but one (and to nothing else the tool loop needs)
proc pathwithout {skip} {
    set d [file join $::out path_no_$skip]
    file mkdir $d
    foreach t $::tools {
        if {$t eq $skip} continue
        set x [auto_execok $t]
        if {$x ne ""} { file link -symbolic [file join $d $t] [lindex $x 0] }
    }
    return $d
}
proc deps_tools {path} {
    set rc [catch {exec env PATH=$path $::make -s -C $::root --no-print-directory deps-tools 2>@1} txt]
    regsub {\n?child process exited abnormally$} $txt {} txt
    # make's own report of a failed recipe is make's, not the project's
    set lines [lsearch -all -inline -not -regexp [split [string trim $txt] \n] {^make(\[\d+\])?: \*\*\*}]
    list $rc $lines
}
foreach t $tools {
    lassign [deps_tools [pathwithout $t]] rc lines
    check "make deps-tools without $t: one line naming it, exit != 0" \
        [expr {$rc != 0 && [llength $lines] == 1 && [string match "*missing tool: $t*" [lindex $lines 0]]}] "rc $rc: [join $lines \n]"
}
lassign [deps_tools $::env(PATH)] rc lines
check "make deps-tools with every tool: exit 0" [expr {$rc == 0}] [join $lines \n]
# A tool that is there but lacks a piece: stubs in front of the full PATH, make deps-tools (deps'
# first prerequisite: a check that failed to fail would go on to build build/venv). KLayout without Ruby (a
# klayout that prints nothing, one that fails), with Ruby but without Python (answers only the .rb
# probe); python3 without venv or ensurepip (the real python3 with a module of that name that fails
# to import in front of the standard library, as on Debian without python3-venv). make deps must
# fail with one line naming the missing piece.
set py [exec python3 -c {import sys; print(sys.executable)}]
set stubs [list \
    "klayout printing nothing" klayout "#!/bin/sh\nexit 0\n" "*missing tool: klayout with Ruby*" \
    "klayout failing" klayout "#!/bin/sh\necho 'klayout: no such file' >&2\nexit 1\n" "*missing tool: klayout with Ruby*" \
    "klayout without Python" klayout "#!/bin/sh\ncase \"\$3\" in *.rb) echo 'klayout ruby ok';; *) echo 'ERROR: no Python support' >&2; exit 1;; esac\n" \
        "*missing tool: klayout with Python*" \
    "python3 without venv" python3 "#!/bin/sh\nPYTHONPATH=@NOMOD@ exec @PY@ \"\$@\"\n" "*missing tool: python3-venv*" \
    "python3 without ensurepip" python3 "#!/bin/sh\nPYTHONPATH=@NOMOD@ exec @PY@ \"\$@\"\n" "*missing tool: python3-venv*"]
foreach {what tool text want} $stubs {
    set d [file join $out stub_[string map {" " _} $what]]
    set mod [expr {[string match "*ensurepip" $what] ? "ensurepip" : "venv"}]
    spit [file join $d nomod $mod __init__.py] "raise ModuleNotFoundError('No module named $mod (planted)')\n"
    spit [file join $d bin $tool] [string map [list @NOMOD@ [file join $d nomod] @PY@ $py] $text]
    file attributes [file join $d bin $tool] -permissions 0755
    set rc [catch {exec env PATH=[file join $d bin]:$::env(PATH) $make -s -C $root --no-print-directory deps-tools 2>@1} txt]
    regsub {\n?child process exited abnormally$} $txt {} txt
    set lines [lsearch -all -inline -not -regexp [split [string trim $txt] \n] {^make(\[\d+\])?: \*\*\*}]
    check "make deps(-tools) with $what: one line naming it, exit != 0" \
        [expr {$rc != 0 && [llength $lines] == 1 && [string match $want [lindex $lines 0]]}] "rc $rc: $txt"
}
check "make deps runs deps-tools first" [regexp -line {^deps:\s+deps-tools\M} [slurp [file join $root Makefile]]]
# control: the python3 stub without a planted module imports venv and ensurepip
set d [file join $out stub_python3_control]
spit [file join $d bin python3] "#!/bin/sh\nPYTHONPATH=[file join $d nomod] exec $py \"\$@\"\n"
file attributes [file join $d bin python3] -permissions 0755
check "control: the python3 stub without a planted module imports venv, ensurepip" \
    [expr {![catch {exec [file join $d bin python3] -c {import venv, ensurepip}} e]}] $e

# --- 6. requirements.txt: pinned, and it covers what the project takes from Python ---------------
# Every requirement line is `name==version`. The project's Python packages: the top-level modules
# every tracked .py file imports, less the standard library (python3's sys.stdlib_module_names) and
# pya (KLayout's own module: layout/leafpng.py runs inside klayout), and the programs the Tcl flow
# runs from build/venv/bin (cace). Names compared as pip does (case, - _ . alike).
proc pipname {n} { string tolower [regsub -all {[-_.]+} $n -] }
# requirement text -> {pinned {name ..} unpinned {line ..}}
proc reqs {text} {
    set pinned {}; set bad {}
    foreach l [split $text \n] {
        set l [string trim [regsub {#.*$} $l ""]]
        if {$l eq ""} continue
        if {[regexp {^([A-Za-z0-9][A-Za-z0-9._-]*)(\[[^]]*\])?==[0-9][0-9A-Za-z.+!-]*$} $l -> n]} { lappend pinned [pipname $n] } else { lappend bad $l }
    }
    list pinned $pinned unpinned $bad
}
# top-level modules a Python text imports
proc py_imports {text} {
    set m {}
    foreach l [split $text \n] {
        if {[regexp {^\s*from\s+([A-Za-z_]\w*)[\w.]*\s+import\M} $l -> n]} { lappend m $n; continue }
        if {[regexp {^\s*import\s+([^#]+)} $l -> list]} {
            foreach x [split $list ,] { lappend m [lindex [split [lindex [string trim $x] 0] .] 0] }
        }
    }
    lsort -unique $m
}
# programs run from the venv: `build venv bin X` (file join) or build/venv/bin/X; comment lines aside
proc venv_programs {text} {
    set p {}
    set code [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    foreach {- x} [regexp -all -inline {venv(?:\s+bin\s+|/bin/)([A-Za-z][\w-]*)} $code] {
        if {$x ni {python python3 pip pip3}} { lappend p $x }
    }
    lsort -unique $p
}
set stdlib [concat [exec python3 -c {import sys; print(" ".join(sorted(sys.stdlib_module_names)))}] pya]
set needed {}
foreach f $files {
    set p [file join $root $f]
    if {![file isfile $p]} continue
    if {[string match *.py $f]} {
        foreach n [py_imports [slurp $p]] { if {$n ni $stdlib} { lappend needed [pipname $n] } }
    } elseif {[regexp {\.tcl$|(^|/)Makefile$} $f] && $f ne "tests/test_env.tcl"} {
        # (this file's planted lines name programs that are no part of the flow)
        lappend needed {*}[venv_programs [slurp $p]]
    }
}
set needed [lsort -unique $needed]
set r [reqs [slurp [file join $root requirements.txt]]]
check "requirements.txt: every line pinned with ==" [expr {[llength [dict get $r unpinned]] == 0 && [llength [dict get $r pinned]]}] \
    "not pinned: [dict get $r unpinned]"
set miss [lmap n $needed { expr {$n in [dict get $r pinned] ? [continue] : $n} }]
check "requirements.txt covers the project's Python packages ($needed)" \
    [expr {[llength $miss] == 0 && [llength $needed] >= 3}] "missing: $miss"
foreach n {cace matplotlib numpy} { check "the scan finds $n" [expr {$n in $needed}] $needed }
# planted: an unpinned or loose line, a package imported but not listed, a venv program not listed
foreach l {numpy matplotlib>=3.11 cace~=2.13 {numpy == 2.4.6}} {
    check "planted requirement '$l': not pinned" [expr {[dict get [reqs "cace==2.13.0\n$l\n"] unpinned] eq [list $l]}]
}
check "planted imports: scipy (from), yaml (import a, b), not os" \
    [expr {[py_imports "import os, yaml.x as y\nfrom scipy.signal import welch\n# import nope\n"] eq {os scipy yaml}}]
check "planted venv program: build/venv/bin/volare, not pip, not in a comment" \
    [expr {[venv_programs "exec build/venv/bin/volare; \[file join \$root build venv bin pip\]\n  # build/venv/bin/nope\n"] eq {volare}}]

# --- 7. committed docs link no build output (build/ is not in a clone) ------------------------
# markdown links and images whose target lies under build/: "file:line" of each
proc buildlinks {name text} {
    set out {}; set n 0
    foreach ln [split $text \n] {
        incr n
        if {[regexp {\]\((?:\.\./)*build/[^)]*\)} $ln]} { lappend out $name:$n }
    }
    return $out
}
set bl {}
foreach f [split [exec git -C $root ls-files -- *.md] \n] {
    if {$f ne ""} { lappend bl {*}[buildlinks $f [slurp [file join $root $f]]] }
}
check "committed .md files link nothing under build/" [expr {![llength $bl]}] [join $bl ", "]
check "planted: a link ../../build/x.png is found, a text mention `build/x.png` is not" \
    [expr {[buildlinks p.md "a\n\[x\](../../build/x.png)\nsee `build/x.png`\n!\[y\](img/y.png)"] eq {p.md:2}}]

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
