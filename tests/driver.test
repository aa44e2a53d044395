source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set driver [file join $root tests all.tcl]

# Text of a test file with one case a NAME RESULT pair, each case's body
# giving 1. Tail goes between the cases and cleanupTests.
proc cases {pairs {tail {}}} {
    set text "package require tcltest 2.5\nnamespace import tcltest::*\n"
    foreach {name result} $pairs {
        append text "test $name {case} -body {expr 1} -result $result\n"
    }
    return "$text$tail\ncleanupTests\n"
}

# Runs the driver on a fresh folder holding the given files (NAME TEXT
# pairs, where the text none leaves the file out) and returns its exit
# status and output.
proc drive {files} {
    global driver
    set folder [makeDirectory driver_cases]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach {name text} $files {
        if {$text ne "none"} {
            makeFile $text $name $folder
        }
    }
    set ::env(ATISR_TESTS) $folder
    set status [catch {exec tclsh $driver 2>@1} output]
    unset ::env(ATISR_TESTS)
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# One file of cases with its misses, counted at count or at the cases
# given when count is empty. Returns the exit status and the last line.
proc run_driver {pairs misses {tail {}} {count {}}} {
    if {$count eq ""} {
        set count [expr {[llength $pairs] / 2}]
    }
    lassign [drive [list cases.test [cases $pairs $tail] misses $misses \
        counts "cases.test $count\n"]] status output
    return [list $status [lindex [split $output \n] end]]
}

# Lines of the output that start with tests:
proc notes {output} {
    lsearch -all -inline [split $output \n] "tests: *"
}

# FAILURES AND MISSES
test driver-pass {all cases pass} -body {
    run_driver {one 1 two 1} {}
} -result {0 {2 passed, 0 failed}}

test driver-unlisted {an unlisted failure fails the run} -body {
    run_driver {one 1 two 2} {}
} -result {1 {1 passed, 1 failed}}

test driver-listed {a listed failure is counted and does not fail the run} -body {
    run_driver {one 1 two 2} "two  reason\n"
} -result {0 {1 passed, 1 failed}}

test driver-listed-other {a miss listed under another name does not cover it} -body {
    run_driver {one 2 two 1} "two  reason\n"
} -result {1 {1 passed, 1 failed}}

test driver-two-listed {two listed failures are both known misses} -body {
    run_driver {one 2 two 2 three 1} "one  reason\ntwo  reason\n"
} -result {0 {1 passed, 2 failed}}

test driver-two-one-listed {of two failures, the unlisted one fails the run in either order} -body {
    list [run_driver {one 2 two 2} "one  reason\n"] [run_driver {one 2 two 2} "two  reason\n"]
} -result {{1 {0 passed, 2 failed}} {1 {0 passed, 2 failed}}}

test driver-no-misses {a missing list of misses fails the run} -body {
    run_driver {one 1} none
} -match glob -result {1 {tests: cannot read */misses: *}}

test driver-skipped {a case skipped for a missing constraint fails the run} -body {
    lassign [drive [list cases.test [cases {one 1} \
        "test two {case} -constraints nokit -body {expr 1} -result 1"] \
        misses {} counts "cases.test 2\n"]] status output
    list $status [notes $output]
} -result {1 {{tests: 1 cases did not run (a missing constraint)}}}

# FILE ERRORS
test driver-early-exit {a case file that exits before its totals fails the run} -body {
    run_driver {one 1} {} "exit 0\ntest two {case} -body {expr 1} -result 1" 1
} -result {1 {1 passed, 0 failed, 1 file error}}

test driver-file-error {a file that stops on an error after its cases fails the run with its count met} -body {
    lassign [drive [list cases.test [cases {one 1 two 1} {error "deck writer broken"}] \
        misses {} counts "cases.test 2\n"]] status output
    list $status [notes $output] [string match "*deck writer broken*" $output] \
        [lindex [split $output \n] end]
} -result {1 {{tests: cases.test exited with status 1 (file error)}} 1 {2 passed, 0 failed, 1 file error}}

test driver-file-error-order {a file error fails the run whether its file runs first or last} -body {
    set good [cases {one 1}]
    set bad [cases {two 1} {error "deck writer broken"}]
    set runs {}
    foreach files [list [list a.test $bad z.test $good] [list a.test $good z.test $bad]] {
        lassign [drive [list {*}$files misses {} counts "a.test 1\nz.test 1\n"]] status output
        lappend runs $status [notes $output]
    }
    set runs
} -result {1 {{tests: a.test exited with status 1 (file error)}} 1 {{tests: z.test exited with status 1 (file error)}}}

# CASES RUN AGAINST THE COUNTS
test driver-loop-cases {cases made in a loop are counted as they run} -body {
    set text [cases {} {foreach corner {tt ff ss} {
        test loop-$corner {case} -body {expr 1} -result 1
    }}]
    drive [list cases.test $text misses {} counts "cases.test 3\n"]
} -match glob -result {0 {cases.test              3 cases    0 failed      *.* s
3 passed, 0 failed}}

test driver-drop {one case fewer than the count fails the run} -body {
    lassign [drive [list cases.test [cases {one 1 two 1}] misses {} \
        counts "cases.test 3\n"]] status output
    list $status [notes $output] [lindex [split $output \n] end]
} -match glob -result {1 {{tests: to take this run's counts, cp */build/tests.counts */counts} {tests: cases.test ran 2 cases, */counts has 3}} {2 passed, 0 failed}}

test driver-drop-dead-file {a file that dies before its cases fails on the file error and the drop} -body {
    set dead [cases {one 1 two 1 three 1}]
    set dead [string map {"namespace import tcltest::*\n" "namespace import tcltest::*\nerror {no deck}\n"} $dead]
    lassign [drive [list a.test [cases {one 1}] b.test $dead misses {} \
        counts "a.test 1\nb.test 3\n"]] status output
    list $status [notes $output] [lindex [split $output \n] end]
} -match glob -result {1 {{tests: b.test exited with status 1 (file error)} {tests: b.test ran 0 cases, */counts has 3}} {1 passed, 0 failed, 1 file error}}

test driver-drop-gone {a counted file that is no longer there fails the run} -body {
    lassign [drive [list a.test [cases {one 1}] misses {} \
        counts "a.test 1\nb.test 4\n"]] status output
    list $status [notes $output]
} -match glob -result {1 {{tests: to take this run's counts, cp */build/tests.counts */counts} {tests: b.test ran 0 cases, */counts has 4}}}

test driver-rise {one case more than the count passes and prints the line to write} -body {
    set folder [makeDirectory driver_cases]
    lassign [drive [list cases.test [cases {one 1 two 1 three 1}] misses {} \
        counts "cases.test 2\n"]] status output
    set channel [open [file join $folder build tests.counts]]
    set written [read $channel]
    close $channel
    list $status [notes $output] [lrange [split [string trim $written] \n] 1 end]
} -match glob -result {0 {{tests: cases.test ran 3 cases, */counts has 2 (write: cases.test 3)} {tests: to take this run's counts, cp */build/tests.counts */counts}} {{cases.test 3}}}

test driver-uncounted {a file without a count passes and prints the line to write} -body {
    lassign [drive [list a.test [cases {one 1}] b.test [cases {two 1 three 1}] \
        misses {} counts "a.test 1\n"]] status output
    list $status [lindex [notes $output] 0]
} -match glob -result {0 {tests: b.test ran 2 cases and */counts has no count for it (write: b.test 2)}}

test driver-no-counts {a missing list of counts fails the run} -body {
    drive [list cases.test [cases {one 1}] misses {} counts none]
} -match glob -result {1 {tests: cannot read */counts: *}}

test driver-counts-garbled {a count that is not a whole number fails the run} -body {
    list [drive [list cases.test [cases {one 1}] misses {} counts "cases.test two\n"]] \
        [drive [list cases.test [cases {one 1}] misses {} counts "cases.test\n"]]
} -match glob -result {{1 {tests: */counts: expected FILE.test CASES, found 'cases.test two'}} {1 {tests: */counts: expected FILE.test CASES, found 'cases.test '}}}

test driver-listed-twice {a file counted twice or a miss listed twice fails the run} -body {
    list [drive [list cases.test [cases {one 1}] misses {} counts "cases.test 1\ncases.test 1\n"]] \
        [drive [list cases.test [cases {one 2}] misses "one  a\none  b\n" counts "cases.test 1\n"]]
} -match glob -result {{1 {tests: */counts:2: cases.test is listed twice}} {1 {tests: */misses:2: one is listed twice}}}

# PROGRESS
test driver-progress {each file's line is printed when the file ends, before the next file runs} -body {
    set folder [makeDirectory driver_cases]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    makeFile [cases {one 1}] a.test $folder
    makeFile [cases {two 1} "after 3000"] b.test $folder
    makeFile {} misses $folder
    makeFile "a.test 1\nb.test 1\n" counts $folder
    set ::env(ATISR_TESTS) $folder
    set start [clock milliseconds]
    set channel [open |[list tclsh $driver 2>@1]]
    gets $channel first
    set waited [expr {[clock milliseconds] - $start}]
    set rest [read $channel]
    catch {close $channel}
    unset ::env(ATISR_TESTS)
    list [expr {$waited < 2500}] $first [lindex [split [string trim $rest] \n] 0]
} -match glob -result {1 {a.test                  1 cases    0 failed *.* s} {b.test                  1 cases    0 failed      3.* s}}

test driver-arguments {an argument stops the driver} -body {
    set status [catch {exec tclsh $driver -match one 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {tests: all.tcl takes at most a folder of tests, run a single file as tclsh tests/NAME.test}}

cleanupTests
