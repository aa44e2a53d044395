package require tcltest 2.5
namespace import tcltest::*

set driver [file join [file dirname [file normalize [info script]]] all.tcl]

# Writes a folder of cases with the given bodies and misses list, runs the
# driver on it and returns its exit status and closing line.
proc run_driver {cases misses {tail {}}} {
    global driver
    set folder [makeDirectory driver_cases]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set text "package require tcltest 2.5\nnamespace import tcltest::*\n"
    foreach {name result} $cases {
        append text "test $name {case} -body {expr 1} -result $result\n"
    }
    append text $tail "cleanupTests\n"
    makeFile $text cases.test $folder
    if {$misses ne "none"} {
        makeFile $misses misses $folder
    }
    set ::env(ATISR_TESTS) $folder
    set status [catch {exec tclsh $driver 2>@1} output]
    unset ::env(ATISR_TESTS)
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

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
} -match glob -result {1 {tests: no list of misses*}}

test driver-early-exit {a case file that exits before its totals fails the run} -body {
    run_driver {one 1} {} "exit 0\ntest two {case} -body {expr 1} -result 1\n"
} -result {1 {tests: 0 cases ran of the 2 written}}

cleanupTests
