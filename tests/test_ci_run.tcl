#!/usr/bin/env tclsh
# The CI entry .ci/run, on stubs: a copy of the script in a fake repository root
# (build/test_ci_run/<case>/root/.ci/run) runs with a PATH of stub id, sudo, apt-get, python3,
# iverilog, vvp and make (each logs its call) and links to the few programs the script needs
# besides (dirname, mkdir). Judged on the stubs' log and the script's output:
#   - apt-get update comes before apt-get install; only the absent packages are installed
#     (python3-venv when python3 cannot import venv and ensurepip, iverilog when iverilog or vvp
#     is missing); nothing is installed, and apt-get not called, when both are present
#   - root runs apt-get itself, a user with sudo runs `sudo -n apt-get`; without root and sudo
#     the script prints its line and still calls make test
#   - a failed apt-get update or install is reported and make test still runs
#   - HOME empty, unset or unwritable (a missing folder): make test runs with HOME=<root>/build/home
#     (created); a writable HOME is kept
#   - the exit code of make test is the script's
# Every judge is also run on planted copies of the script (install before update, every package
# installed, no HOME fallback, make's code dropped, no make test without sudo), which must FAIL.
#   tclsh tests/test_ci_run.tcl            (make gates)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pass 0; set fail 0
proc check {name ok {detail ""}} {
    if {$ok} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set out [file join $root build test_ci_run]
file delete -force $out
file mkdir $out
set script [slurp [file join $root .ci run]]

# The stubs: each appends "<name> <args>" to $STUB_LOG; make also logs HOME and whether it is a
# folder, and exits $STUB_MAKE_RC.
set stubs {
    id {case "$1" in -u) echo "$STUB_UID";; *) echo "uid=$STUB_UID";; esac}
    sudo {echo "sudo $*" >>"$STUB_LOG"; [ "$1" = -n ] && shift; exec "$@"}
    apt-get {echo "apt-get $*" >>"$STUB_LOG"; case "$1" in update) exit "$STUB_UPDATE_RC";; install) exit "$STUB_INSTALL_RC";; esac; exit 0}
    python3 {echo "python3 $*" >>"$STUB_LOG"; case "$*" in *venv*ensurepip*) exit "$STUB_VENV_RC";; esac; exit 0}
    iverilog {echo "iverilog $*" >>"$STUB_LOG"}
    vvp {echo "vvp $*" >>"$STUB_LOG"}
    make {h=absent; [ -d "$HOME" ] && h=dir; echo "make $* HOME=${HOME-unset} ($h) DEBIAN_FRONTEND=${DEBIAN_FRONTEND-unset}" >>"$STUB_LOG"; exit "$STUB_MAKE_RC"}
}
set n 0
# Run the script text in a fresh fake root. opts: uid, sudo (0|1), venv (1 = python3 imports
# venv+ensurepip), iverilog, vvp (0|1 present), home (a value, "unset" or "empty"), makerc,
# updaterc, installrc. Returns a dict: rc output log root.
proc ci {text args} {
    set o [dict merge {uid 0 sudo 1 venv 1 iverilog 1 vvp 1 home ok makerc 0 updaterc 0 installrc 0} $args]
    set d [file join $::out case[incr ::n]]
    spit [file join $d root .ci run] $text
    file attributes [file join $d root .ci run] -permissions 0755
    set bin [file join $d bin]
    file mkdir $bin
    foreach {name body} $::stubs {
        if {$name eq "sudo" && ![dict get $o sudo]} continue
        if {$name in {iverilog vvp} && ![dict get $o $name]} continue
        spit [file join $bin $name] "#!/bin/sh\n$body\n"
        file attributes [file join $bin $name] -permissions 0755
    }
    foreach t {dirname mkdir} { file link -symbolic [file join $bin $t] [lindex [auto_execok $t] 0] }
    set log [file join $d stub.log]
    spit $log ""
    set e [list PATH=$bin STUB_LOG=$log STUB_UID=[dict get $o uid] STUB_VENV_RC=[expr {[dict get $o venv] ? 0 : 1}] \
        STUB_MAKE_RC=[dict get $o makerc] STUB_UPDATE_RC=[dict get $o updaterc] STUB_INSTALL_RC=[dict get $o installrc]]
    switch -- [dict get $o home] {
        unset {}
        empty { lappend e HOME= }
        ok { file mkdir [file join $d home]; lappend e HOME=[file join $d home] }
        default { lappend e HOME=[dict get $o home] }
    }
    set rc [catch {exec env -i {*}$e /bin/bash [file join $d root .ci run] 2>@1} txt eo]
    set rc [expr {$rc ? ([lindex [dict get $eo -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $eo -errorcode] 2] : -1) : 0}]
    regsub {\n?child process exited abnormally$} $txt {} txt
    dict create rc $rc output $txt log [split [string trim [slurp $log]] \n] root [file join $d root] home [file join $d home]
}
# the stub log's lines of one program
proc calls {r prog} { lsearch -all -inline -glob [dict get $r log] "$prog *" }
# packages of the apt-get install call ("" when none)
proc installed {r} {
    set i [calls $r apt-get]
    set i [lsearch -inline -glob $i "apt-get install *"]
    if {$i eq ""} { return "" }
    lsort [lmap w [lrange $i 2 end] { expr {[string match -* $w] ? [continue] : $w} }]
}
proc make_calls {r} { calls $r make }

# --- judges: "" when the run is right, else why ---------------------------------------------------
# install: the packages expected ({} = no apt-get call at all); via: "apt-get" or "sudo -n apt-get"
proc judge_install {r want via} {
    set a [calls $r apt-get]
    if {![llength $want]} {
        if {[llength $a] || [llength [calls $r sudo]]} { return "apt-get called with nothing to install: [join $a {; }]" }
        return ""
    }
    set iu [lsearch -glob $a "apt-get update*"]; set ii [lsearch -glob $a "apt-get install*"]
    if {$iu < 0 || $ii < 0} { return "apt-get update / install not both called: [join $a {; }]" }
    if {$iu > $ii} { return "apt-get install before apt-get update: [join $a {; }]" }
    if {[installed $r] ne [lsort $want]} { return "installed '[installed $r]', expected '[lsort $want]'" }
    if {$via eq "sudo -n apt-get"} {
        set s [calls $r sudo]
        if {[llength $s] != 2 || [lsearch -glob $s "sudo -n apt-get update*"] < 0 || [lsearch -glob $s "sudo -n apt-get install*"] < 0} {
            return "apt-get not run through sudo -n: [join $s {; }]"
        }
    } elseif {[llength [calls $r sudo]]} { return "sudo called as root: [join [calls $r sudo] {; }]" }
    return ""
}
# make test called once (with HOME = home, a folder) and the script's exit code is rc
proc judge_make {r {home ""} {rc 0}} {
    set m [make_calls $r]
    if {[llength $m] != 1 || ![string match "make test HOME=*" [lindex $m 0]]} { return "make test not called once: [join $m {; }]" }
    if {$home ne "" && ![string match "make test HOME=$home (dir) *" [lindex $m 0]]} { return "HOME: [lindex $m 0], expected $home (a folder)" }
    if {[dict get $r rc] != $rc} { return "exit [dict get $r rc], make test exited $rc" }
    return ""
}
proc judge {name r install via {home ""} {rc 0} {line ""}} {
    set why [lsearch -all -inline -not [list [judge_install $r $install $via] [judge_make $r $home $rc]] ""]
    if {$line ne "" && ![string match "*$line*" [dict get $r output]]} { lappend why "no line '$line'" }
    check $name [expr {![llength $why]}] "[join $why {; }]\noutput: [dict get $r output]\nlog: [join [dict get $r log] {; }]"
}

# --- the script ----------------------------------------------------------------------------------
set r [ci $script venv 0 iverilog 0 vvp 0]
judge "root, python3-venv and iverilog absent: update, then install both; make test" $r {python3-venv iverilog} apt-get
set r [ci $script iverilog 0]
judge "root, iverilog absent: only iverilog installed" $r iverilog apt-get
set r [ci $script vvp 0]
judge "root, vvp absent: iverilog installed" $r iverilog apt-get
set r [ci $script venv 0]
judge "root, python3-venv absent: only python3-venv installed" $r python3-venv apt-get
set r [ci $script]
judge "root, all present: nothing installed, apt-get not called" $r {} apt-get "" 0 "nothing to install"
set r [ci $script uid 1000 venv 0]
judge "user with sudo, python3-venv absent: sudo -n apt-get update, install" $r python3-venv "sudo -n apt-get"
set r [ci $script uid 1000 sudo 0 iverilog 0]
judge "user without sudo, iverilog absent: its line, no apt-get, make test" $r {} apt-get "" 0 "not root and no sudo: cannot install iverilog"
set r [ci $script iverilog 0 updaterc 100 installrc 100]
judge "apt-get update and install failing: reported, make test still runs" $r iverilog apt-get "" 0 "apt-get install iverilog failed"
set r [ci $script home empty]
judge "HOME empty: make test with HOME=<root>/build/home" $r {} apt-get [file join [dict get $r root] build home]
set r [ci $script home unset]
judge "HOME unset: make test with HOME=<root>/build/home" $r {} apt-get [file join [dict get $r root] build home]
set r [ci $script home /nonexistent/test_ci_run]
judge "HOME unwritable (missing folder): make test with HOME=<root>/build/home" $r {} apt-get [file join [dict get $r root] build home]
set r [ci $script]
judge "HOME writable: kept" $r {} apt-get [dict get $r home]
set r [ci $script makerc 3]
judge "make test exits 3: the script exits 3" $r {} apt-get "" 3
set r [ci $script makerc 2 uid 1000 sudo 0 venv 0]
judge "make test exits 2 without root and sudo: the script exits 2" $r {} apt-get "" 2

# --- planted copies: each judge must fail --------------------------------------------------------
proc planted {name from to opts install via {home ""} {rc 0}} {
    if {[string first $from $::script] < 0} { check "planted $name: text found in .ci/run" 0 $from; return }
    set r [ci [string map [list $from $to] $::script] {*}$opts]
    set why [lsearch -all -inline -not [list [judge_install $r $install $via] [judge_make $r $home $rc]] ""]
    check "planted $name: caught ([join $why {; }])" [expr {[llength $why] > 0}] [dict get $r log]
}
set upd {    $apt update -qq || echo ".ci/run: apt-get update failed"}
set ins {    $apt install -y -qq --no-install-recommends "${need[@]}" || echo ".ci/run: apt-get install ${need[*]} failed"}
planted "install before update" "$upd\n$ins" "$ins\n$upd" {iverilog 0} iverilog apt-get
planted "every package installed" {need=()} {need=(python3-venv)} {iverilog 0} iverilog apt-get
planted "installs when all present" {if [ ${#need[@]} -gt 0 ] && [ -n "$apt" ]} {if [ -n "$apt" ]} {} {} apt-get
planted "no HOME fallback" {export HOME="$PWD/build/home"; mkdir -p "$HOME"} {:} {home empty} {} apt-get */build/home
planted "make test's code dropped" "\nmake test" "\nmake test || true" {makerc 3} {} apt-get "" 3
planted "no make test without sudo" {(make deps will name what is missing)"} {(make deps will name what is missing)"; exit 0} \
    {uid 1000 sudo 0 iverilog 0} {} apt-get
planted "sudo without -n" {apt="sudo -n apt-get"} {apt="sudo apt-get"} {uid 1000 venv 0} python3-venv "sudo -n apt-get"

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
