# The start that every study's run.tcl shares: the atisr library, the
# kit and the run folder. The caller sets study (its name) and study_dir;
# this sets root and run_root, which NAME_RUNS in the environment moves
# from /tmp/NAME_runs, and defines fail.

set root [file dirname [file dirname $study_dir]]
lappend auto_path [file join $root lib]
package require atisr

proc fail {message} {
    puts stderr "$::study: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT must name the folder that holds sky130A"
}
set run_root [file join /tmp ${study}_runs]
if {[info exists env([string toupper $study]_RUNS)]} {
    set run_root $env([string toupper $study]_RUNS)
}
