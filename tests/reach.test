source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design_path [file join $root designs sw2r.tcl]
set design [atisr::size::load_design $design_path]
set corners [dict keys [dict get $design corners]]
lassign [dict get $design duty_range] m_low m_high
set limit 10.0        ;# MHz, reach_low at most and reach_high at least
set tolerance 0.015   ;# transient against 1/(2 pi Reff C)
set plain_limit 0.005 ;# the same with plain resistors

# SIZING
set sizes_path [file join [makeDirectory reach_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set last [atisr::trim::last [dict get $sizes trim]]
set nominal [dict get $sizes trim nominal]
set m_middle [dict get $design duty_middle]

# The rows the study must print: at every corner the reach rows' ends and
# the nominal code in the middle, and at tt the nominal code at both ends.
set expected {}
foreach corner $corners {
    lappend expected "$corner $m_low $last" "$corner $m_middle $nominal" "$corner $m_high 0"
}
lappend expected "tt $m_low $nominal" "tt $m_high $nominal"

# STUDY
# The study prints its progress as it goes. A failed run is kept to fail
# every case that reads its table.
set runs [makeDirectory reach_runs]
set env(REACH_RUNS) $runs
set run_failed [catch {
    exec [info nameofexecutable] [file join $root studies reach run.tcl] -sizes $sizes_path >@stdout 2>@stderr
} run_message]
unset env(REACH_RUNS)

proc report {} {
    global runs run_failed run_message
    if {$run_failed} {
        error "reach study failed: $run_message"
    }
    set channel [open [file join $runs results.md]]
    set text [read $channel]
    close $channel
    return $text
}

# Reads the results table of a report into a dict keyed by corner, duty
# cycle and code, each {transient hand plain} with the cutoffs in MHz.
# The table must hold exactly the expected rows, once each.
proc reach_rows {report} {
    global expected
    set header "| Corner | m | Code | G fit | fc transient (MHz) | fc hand (MHz) | fc plain R (MHz) | R1fb (kohm) | R2fb (kohm) | C (pF) |"
    set lines [split $report \n]
    set start [lsearch -exact $lines $header]
    if {$start < 0} {
        error "reach: the report has no results table"
    }
    set number {[0-9]+\.[0-9]+}
    set pattern "^\\| (\\w+) \\| ($number) \\| (\\d+) \\| $number \\| ($number) \\| ($number) \\| ($number) \\| $number \\| $number \\| $number \\|$"
    set rows [dict create]
    foreach line [lrange $lines $start+2 end] {
        if {![string match |* $line]} break
        if {![regexp $pattern $line -> corner m code transient hand plain]} {
            error "reach: cannot read the row \"$line\""
        }
        if {[dict exists $rows "$corner $m $code"]} {
            error "reach: the table has two rows for $corner at m = $m, code $code"
        }
        dict set rows "$corner $m $code" [list $transient $hand $plain]
    }
    foreach point $expected {
        if {![dict exists $rows $point]} {
            lassign $point corner m code
            error "reach: the table has no row for $corner at m = $m, code $code"
        }
    }
    if {[dict size $rows] != [llength $expected]} {
        error "reach: the table has [dict size $rows] rows, not [llength $expected]"
    }
    return $rows
}

# Rows of the named corners at duty cycle m and the code given whose
# transient cutoff lies past the limit (pick max: above it, pick min:
# below it), or that are missing, as corner and finding.
proc past_limit {rows names m code pick} {
    global limit
    set off {}
    foreach corner $names {
        if {![dict exists $rows "$corner $m $code"]} {
            lappend off $corner "no row at code $code"
            continue
        }
        set transient [lindex [dict get $rows "$corner $m $code"] 0]
        if {($pick eq "max" && $transient > $limit) || ($pick eq "min" && $transient < $limit)} {
            lappend off $corner $transient
        }
    }
    return $off
}

# Points whose cutoff from the transient (kind transient) or from the
# transient with plain resistors (kind plain) lies more than limit from
# the hand value.
proc off_hand {rows kind limit} {
    set off {}
    dict for {point row} $rows {
        lassign $row transient hand plain
        set fc [set $kind]
        if {abs($fc / $hand - 1) > $limit} {
            lappend off $point $fc $hand
        }
    }
    return $off
}

# Report with the line that starts with prefix replaced by text.
proc planted {prefix text} {
    set lines [split [report] \n]
    set index [lsearch -glob $lines "$prefix*"]
    if {$index < 0} {
        error "the report has no line starting \"$prefix\""
    }
    return [join [lreplace $lines $index $index {*}$text] \n]
}

# CUTOFF AT THE ENDS OF THE TRIM
test reach-slow-low {m = 0.2 with every trim bit set brings the cutoff to 10 MHz or below at the slow corner} -body {
    past_limit [reach_rows [report]] slow $m_low $last max
} -result {}

test reach-fast-low {m = 0.2 with every trim bit set brings the cutoff to 10 MHz or below at the fast corner} -body {
    past_limit [reach_rows [report]] fast $m_low $last max
} -result {}

test reach-low-every {m = 0.2 with every trim bit set gives 10 MHz or below at every corner} -body {
    past_limit [reach_rows [report]] $corners $m_low $last max
} -result {}

test reach-tt-span {at tt with the nominal code the duty cycle spans 10 MHz} -body {
    list [past_limit [reach_rows [report]] tt $m_low $nominal max] \
        [past_limit [reach_rows [report]] tt $m_high $nominal min]
} -result {{} {}}

test reach-high-every {m = 0.8 with no trim bit set gives 10 MHz or above at every corner} -body {
    past_limit [reach_rows [report]] $corners $m_high 0 min
} -result {}

test reach-fit-hand {the fitted cutoff lies within 1.5 % of 1/(2 pi Reff C) at every point} -body {
    off_hand [reach_rows [report]] transient $tolerance
} -result {}

test reach-fit-plain {with plain resistors the fitted cutoff lies within 0.5 % of 1/(2 pi Reff C) at every point} -body {
    off_hand [reach_rows [report]] plain $plain_limit
} -result {}

# LIMITS
test reach-limit-low {a low-end cutoff just above 10 MHz is reported, one at 10 MHz is not} -body {
    set rows [dict create "slow $m_low $last" {10.001 10.0 10.0} "fast $m_low $last" {10.000 10.0 10.0}]
    past_limit $rows {slow fast} $m_low $last max
} -result {slow 10.001}

test reach-limit-high {a high-end cutoff just below 10 MHz is reported, one at 10 MHz is not} -body {
    set rows [dict create "tt $m_high 0" {10.000 10.0 10.0} "cold $m_high 0" {9.999 10.0 10.0}]
    past_limit $rows {tt cold} $m_high 0 min
} -result {cold 9.999}

test reach-limit-code {a corner with a row only at another trim code is reported whatever its cutoff} -body {
    set rows [dict create "slow $m_low [expr {$last - 1}]" {9.0 9.0 9.0} "tt $m_high 1" {12.0 12.0 12.0}]
    list [past_limit $rows slow $m_low $last max] [past_limit $rows tt $m_high 0 min]
} -result [list [list slow "no row at code $last"] {tt {no row at code 0}}]

test reach-limit-hand {a transient 1.6 % off the hand value is reported either way, one 1.4 % off is not} -body {
    off_hand [dict create {tt 0.2 15} {10.16 10.0 10.0} {tt 0.5 6} {10.14 10.0 10.0} \
        {tt 0.8 0} {9.84 10.0 10.0} {slow 0.2 15} {9.86 10.0 10.0}] transient $tolerance
} -result {{tt 0.2 15} 10.16 10.0 {tt 0.8 0} 9.84 10.0}

test reach-limit-plain {a plain-resistor cutoff 0.6 % off the hand value is reported either way, one 0.4 % off is not} -body {
    off_hand [dict create {cold 0.2 15} {9.0 10.0 10.06} {cold 0.5 6} {9.0 10.0 10.04} \
        {cold 0.8 0} {9.0 10.0 9.94} {fast 0.2 15} {9.0 10.0 9.96}] plain $plain_limit
} -result {{cold 0.2 15} 10.06 10.0 {cold 0.8 0} 9.94 10.0}

# TABLE READER
test reach-table-rows {the study's table reads with the expected rows} -body {
    dict size [reach_rows [report]]
} -result [llength $expected]

test reach-table-garbled {a garbled row fails the reader} -body {
    reach_rows [planted "| slow | $m_low | $last |" [list "| slow | $m_low | $last | 0.750 | 9.1x2 | 9.100 | 9.100 | 1.0 | 1.0 | 1.0 |"]]
} -returnCodes error -match glob -result "reach: cannot read the row \"| slow | $m_low | $last | *"

test reach-table-missing {a missing row fails the reader} -body {
    reach_rows [planted "| fast | $m_high | 0 |" {}]
} -returnCodes error -result "reach: the table has no row for fast at m = $m_high, code 0"

test reach-table-twice {a row given twice fails the reader} -body {
    set row [lsearch -inline -glob [split [report] \n] "| cold | $m_low | $last |*"]
    reach_rows [planted "| cold | $m_low | $last |" [list $row $row]]
} -returnCodes error -result "reach: the table has two rows for cold at m = $m_low, code $last"

test reach-table-extra {a row of a corner the design does not have fails the reader} -body {
    set row [lsearch -inline -glob [split [report] \n] "| tt | $m_low | $last |*"]
    reach_rows [planted "| tt | $m_low | $last |" [list $row [string map {"| tt |" "| hot |"} $row]]]
} -returnCodes error -result [format "reach: the table has %d rows, not %d" \
    [expr {[llength $expected] + 1}] [llength $expected]]

test reach-table-none {a report without the table fails the reader} -body {
    reach_rows "written by studies/reach/run.tcl\n"
} -returnCodes error -result {reach: the report has no results table}

cleanupTests
