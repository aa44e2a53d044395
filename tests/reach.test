package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the reach study once and returns its table rows as a dict keyed by
# corner and duty cycle, each a list of fc from the transient and from
# 1/(2 pi Reff C) with the R and C measured at that corner.
proc reach_rows {} {
    global root
    set runs [makeDirectory reach_runs]
    set ::env(REACH_RUNS) $runs
    set status [catch {exec tclsh [file join $root studies reach run.tcl] 2>@1} output]
    unset ::env(REACH_RUNS)
    if {$status} {
        error "reach study failed: $output"
    }
    set rows [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\| (\w+) \| ([0-9.]+) \| [0-9.]+ \| ([0-9.]+) \| ([0-9.]+) \|} \
                $line -> corner duty transient hand]} {
            dict set rows "$corner $duty" [list $transient $hand]
        }
    }
    if {[dict size $rows] != 7} {
        error "reach study printed [dict size $rows] rows, not 7"
    }
    return $rows
}
set reach [reach_rows]

test reach-fit-hand {the fitted cutoff lies within 1.5 % of 1/(2 pi Reff C) at every point} -body {
    set off {}
    dict for {point pair} $reach {
        lassign $pair transient hand
        if {abs($transient / $hand - 1) > 0.015} {
            lappend off $point $transient $hand
        }
    }
    set off
} -result {}

test reach-tt-span {at tt the duty cycle spans 10 MHz} -body {
    list [expr {[lindex [dict get $reach "tt 0.2"] 0] <= 10.0}] \
        [expr {[lindex [dict get $reach "tt 0.8"] 0] >= 10.0}]
} -result {1 1}

test reach-slow-low {m = 0.2 brings the cutoff to 10 MHz or below at the slow corner} -body {
    expr {[lindex [dict get $reach "slow 0.2"] 0] <= 10.0}
} -result 1

test reach-fast-low {m = 0.2 brings the cutoff to 10 MHz or below at the fast corner} -body {
    expr {[lindex [dict get $reach "fast 0.2"] 0] <= 10.0}
} -result 1

cleanupTests
