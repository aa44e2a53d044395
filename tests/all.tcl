# Runs every tests/*.test file and prints "N passed, N failed". Exits 1
# when a case fails that tests/misses does not list. ATISR_TESTS points it
# at another folder of cases and misses, for the driver's own tests.
package require tcltest 2.5

if {[info exists env(ATISR_TESTS)]} {
    set here [file normalize $env(ATISR_TESTS)]
    set log [file join $here build tests.out]
} else {
    set here [file dirname [file normalize [info script]]]
    set log [file join [pwd] build tests.out]
}
file mkdir [file dirname $log]
file delete $log

set scratch [file join [file dirname $log] scratch]
file mkdir $scratch
tcltest::configure -testdir $here -file *.test -singleproc 0 \
    -tmpdir $scratch -outfile $log -verbose {body error} {*}$argv
tcltest::runAllTests

# COUNT CASES
set channel [open $log]
set text [read $channel]
close $channel
puts -nonewline $text

set names {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    lappend names $name
}
set names [lsort -unique $names]
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $text -> total passed skipped failures]} {
    puts "tests: no totals line in the tcltest output"
    exit 1
}
if {$failures != [llength $names]} {
    puts "tests: tcltest counts $failures failures but names [llength $names]"
    exit 1
}
# A file that exits early reports no cases at all, so every case written
# at the start of a line must have been counted.
set written 0
foreach file [glob -nocomplain -directory $here *.test] {
    set channel [open $file]
    incr written [llength [regexp -all -line -inline {^test } [read $channel]]]
    close $channel
}
if {$total < $written} {
    puts "tests: $total cases ran of the $written written"
    exit 1
}
if {$skipped > 0} {
    puts "tests: $skipped cases did not run (a missing constraint)"
}

# LISTED MISSES
set listed {}
if {[catch {open [file join $here misses]} channel]} {
    puts "tests: no list of misses: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    regexp {^(\S+)} $line -> name
    lappend listed $name
}
close $channel

set unlisted {}
foreach name $names {
    if {$name in $listed} {
        puts "known miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $listed {
    if {$name ni $names} {
        puts "listed miss now passes: $name"
    }
}

puts "$passed passed, $failures failed"
exit [expr {[llength $unlisted] > 0 || $skipped > 0}]
