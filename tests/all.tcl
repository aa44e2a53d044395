# A folder of test files with its own counts and misses may be given,
# as for tests/after, which runs once the sign-off has.
if {[llength $argv] > 1} {
    puts "tests: all.tcl takes at most a folder of tests, run a single file as tclsh tests/NAME.test"
    exit 1
}

set runs tests
if {[info exists env(ATISR_TESTS)]} {
    set here [file normalize $env(ATISR_TESTS)]
    set build [file join $here build]
} elseif {[llength $argv] == 1} {
    set here [file normalize [lindex $argv 0]]
    set build [file join [pwd] build]
    set runs [file tail $here]
} else {
    set here [file dirname [file normalize [info script]]]
    set build [file join [pwd] build]
}
set log [file join $build $runs.out]
set new_counts [file join $build $runs.counts]
set scratch [file join $build scratch]
file mkdir $scratch
file delete $log $new_counts

proc shown {path} {
    set prefix [pwd]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc stop {message} {
    puts "tests: $message"
    exit 1
}

proc read_list {path} {
    if {[catch {open $path} channel options]} {
        stop "cannot read [shown $path]: [lindex [dict get $options -errorcode] end]"
    }
    set lines [split [read $channel] \n]
    close $channel
    set entries {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name value
        if {[dict exists $entries $name]} {
            stop "[shown $path]:$number: $name is listed twice"
        }
        dict set entries $name $value
    }
    return $entries
}

# LISTS
set misses [read_list [file join $here misses]]
set counts_path [file join $here counts]
set counts [read_list $counts_path]
dict for {name count} $counts {
    if {![string match *.test $name] || ![string is digit -strict $count]} {
        stop "[shown $counts_path]: expected FILE.test CASES, found '$name $count'"
    }
}

# RUN EACH FILE
set files [lsort [glob -nocomplain -tails -directory $here *.test]]
if {[llength $files] == 0} {
    stop "no test files in [shown $here]"
}

set problems {}
set broken {}
set failures {}
set ran {}
set totals {passed 0 failed 0 skipped 0}
set log_channel [open $log w]
foreach file $files {
    set start [clock milliseconds]
    set command [list | [info nameofexecutable] [file join $here $file] \
        -tmpdir $scratch -verbose {pass skip body error} </dev/null 2>@1]
    if {[catch {open $command} channel options]} {
        set output $channel
        set status 1
    } else {
        set output [read $channel]
        set status [catch {close $channel} message options]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $log_channel "---- $file\n$output"
    flush $log_channel

    set passed [regexp -all -line {^\+\+\+\+ \S+ PASSED$} $output]
    set skipped [regexp -all -line {^\+\+\+\+ \S+ SKIPPED: } $output]
    set names {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $name
    }
    set cases [expr {$passed + $skipped + [llength $names]}]
    dict set ran $file $cases
    lappend failures {*}$names
    dict incr totals passed $passed
    dict incr totals failed [llength $names]
    dict incr totals skipped $skipped

    # A file that stops early prints no totals line, and one that fails
    # after its totals exits non-zero. Either is a file error.
    set error ""
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set error "exited with status [lindex $code 2]"
        } else {
            set error "could not be run"
        }
    } elseif {![regexp -line {\tTotal\t(\d+)\tPassed\t\d+\tSkipped\t\d+\tFailed\t(\d+)$} \
            $output -> total failed]} {
        set error "stopped before its totals line"
    } elseif {$total != $cases || $failed != [llength $names]} {
        set error "tcltest counts $total cases and $failed failures, the output names $cases and [llength $names]"
    }
    if {$error ne ""} {
        lappend broken $file
        lappend problems "$file $error (file error)"
    }

    set line [format "%-20s %4d cases %4d failed %8.1f s" $file $cases [llength $names] $seconds]
    if {$error ne ""} {
        append line "  file error"
    }
    puts $line
    if {$error ne "" || [llength $names] > 0 || $skipped > 0} {
        set kept {}
        foreach text [split $output \n] {
            if {![regexp {^\+\+\+\+ \S+ PASSED$|\tTotal\t\d+\t} $text]} {
                lappend kept $text
            }
        }
        puts [string trim [join $kept \n] \n]
    }
}
close $log_channel

# CASES RUN AGAINST THE COUNTS
set changed 0
foreach file [lsort -unique [concat [dict keys $counts] [dict keys $ran]]] {
    set cases [expr {[dict exists $ran $file] ? [dict get $ran $file] : 0}]
    if {![dict exists $counts $file]} {
        if {$file in $broken} continue
        puts "tests: $file ran $cases cases and [shown $counts_path] has no count for it (write: $file $cases)"
        set changed 1
        continue
    }
    set count [dict get $counts $file]
    if {$cases < $count} {
        lappend problems "$file ran $cases cases, [shown $counts_path] has $count"
        set changed 1
    } elseif {$cases > $count && $file ni $broken} {
        puts "tests: $file ran $cases cases, [shown $counts_path] has $count (write: $file $cases)"
        set changed 1
    }
}
if {[llength $broken] == 0} {
    set channel [open $new_counts w]
    puts $channel "# Written by tests/all.tcl: the cases each test file ran"
    dict for {file cases} $ran {
        puts $channel "$file $cases"
    }
    close $channel
    if {$changed} {
        puts "tests: to take this run's counts, cp [shown $new_counts] [shown $counts_path]"
    }
}

if {[dict get $totals skipped] > 0} {
    lappend problems "[dict get $totals skipped] cases did not run (a missing constraint)"
}

# LISTED MISSES
foreach name [lsort -unique $failures] {
    if {[dict exists $misses $name]} {
        puts "known miss: $name"
    } else {
        lappend problems "$name failed and [shown [file join $here misses]] does not list it"
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        puts "listed miss now passes: $name"
    }
}

foreach problem $problems {
    puts "tests: $problem"
}
set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
set errors [llength $broken]
if {$errors > 0} {
    append summary ", $errors file [expr {$errors > 1 ? "errors" : "error"}]"
}
puts $summary
exit [expr {[llength $problems] > 0}]
