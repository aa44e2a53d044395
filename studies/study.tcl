# The start that every study's run.tcl shares: the atisr library, the
# kit and the run folder. The caller sets study (its name) and study_dir;
# this sets root and run_root, which NAME_RUNS in the environment moves
# from /tmp/NAME_runs, and defines fail, jobs_argument, write_file,
# read_text, number and sized_run.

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

# The decks run at a time: the run's only arguments may be -jobs N, and
# given is the count without them.
proc jobs_argument {arguments given} {
    if {[llength $arguments] == 0} {
        return $given
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-jobs"} {
        set jobs [lindex $arguments 1]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "-jobs takes a whole number of at least 1, not \"$jobs\""
        }
        return $jobs
    }
    fail "usage: run.tcl ?-jobs N?"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value} {
    return [format %.9g $value]
}

# Sizes and emits the design into the run folder, where atisr emit reads
# the sizes from the folder named after the design, and returns the sizes
# file's path.
proc sized_run {design_path} {
    global root run_root
    set sizes_path [file join $run_root [file rootname [file tail $design_path]] sizes.tcl]
    file mkdir [file dirname $sizes_path]
    foreach command [list [list size $design_path -o $sizes_path] [list emit $design_path -o $run_root]] {
        if {[catch {exec [info nameofexecutable] [file join $root bin atisr] {*}$command} output]} {
            fail "atisr [lindex $command 0] failed: $output"
        }
    }
    return $sizes_path
}
