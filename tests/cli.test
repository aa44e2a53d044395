source [file join [file dirname [file normalize [info script]]] preamble.tcl]

proc atisr {args} {
    global root
    set status [catch {exec tclsh [file join $root bin atisr] {*}$args} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc row {output label} {
    set line [lsearch -inline -regexp [split $output \n] "^[string map {/ \\/ ( \\( ) \\)} $label] +\[-0-9\]"]
    return [string trim [string range $line [string length $label] end]]
}

set given {-T 10n -C 3p -R0 2.5k -R1 4k -R2 7k}

# HELP AND VERSION
test cli-help {atisr --help, -h and help print the usage of every command and exit 0} -body {
    set results {}
    foreach word {--help -h help} {
        lassign [atisr $word] status output
        set commands {}
        foreach line [lrange [split $output \n] 1 end] {
            if {[regexp {^  atisr (\w+)} $line -> command]} {
                lappend commands $command
            }
        }
        lappend results $status [lindex [split $output \n] 0] [lsort -unique $commands]
    }
    lsort -unique $results
} -result {0 {bench deck emit size slopes table1} usage:}

foreach command {slopes table1 deck size emit bench} {
    test cli-help-$command "atisr $command --help prints its own usage and exits 0" -body {
        lassign [atisr $command --help] status output
        set lines [lrange [split $output \n] 1 end]
        list $status [lindex [split $output \n] 0] \
            [llength [lsearch -all -inline -not -glob $lines "  atisr $command*"]] \
            [expr {[llength [lsearch -all -glob $lines "  atisr $command*"]] > 0}]
    } -result [list 0 usage: [expr {$command eq "slopes"}] 1]
}

test cli-help-among-options {--help after other options prints the usage and runs nothing} -body {
    lassign [atisr slopes -m 0.5 -T 10n --help] status output
    list $status [lindex [split $output \n] 0]
} -result {0 usage:}

test cli-version {atisr --version prints the package version and exits 0} -body {
    atisr --version
} -result [list 0 "atisr [package present atisr]"]

test cli-no-command {atisr with no command stops with the usage} -body {
    lassign [atisr] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] 1]
} -result {1 {atisr: unknown command ""} usage:}

# VALUES OUT OF RANGE
# 1e400 reads as inf and 1e-400 as 0, and each must stop on one line that
# shows the value as it was typed.
foreach {name option value} {
    T-huge       -T  1e400
    R2-huge      -R2 1e400
    T-underflow  -T  1e-400
    C-underflow  -C  1e-400
    R2-limit     -R2 1e300
    C-limit      -C  9e-301
    T-inf        -T  inf
} {
    test cli-range-$name "atisr slopes $option $value stops on one line naming the value" -body {
        atisr slopes -m 0.5 {*}[dict replace $given $option $value]
    } -result [list 1 "atisr: [string range $option 1 end] \"$value\" [expr {$value eq "inf" ? "is not a number" : "is out of range"}]"]
}

test cli-range-inside {R2 = 1e299 and C = 1e-300 lie inside the range and run} -body {
    list [lindex [atisr slopes -m 0.5 {*}[dict replace $given -R2 1e299]] 0] \
        [lindex [atisr slopes -m 0.5 {*}[dict replace $given -C 1e-300]] 0]
} -result {0 0}

test cli-overflow {slopes that overflow stop on one line with the inputs} -body {
    atisr slopes -m 0.5 {*}[dict replace $given -T 1e299 -C 1e-299]
} -result {1 {atisr: the Switched-1R slopes are out of range at m = 0.5, T = 1e+299, C = 1e-299, R0 = 2500.0, k = 1.0, G = 1.0}}

test cli-short-period {at T = 1e-30 s S-1R is k / m} -body {
    lassign [atisr slopes -m 0.25 {*}[dict replace $given -T 1e-30]] status output
    list $status [row $output {S-1R / k}] [row $output {a / k (ns)}]
} -result {0 4.0000 0.0000}

# SMALL DUTY CYCLE
test cli-small-m {at m = 1e-8 and 1e-12 a / k is T / 2} -body {
    set values {}
    foreach m {1e-8 1e-12} {
        lassign [atisr slopes -m $m {*}$given] status output
        lappend values $status [row $output {a / k (ns)}]
    }
    set values
} -result {0 5.0000 0 5.0000}

# UNITS
# The offsets scale with G k, so over k they are times in ns for any k, and
# two values of k in either order give the same offsets.
test cli-units {a, b and c over k are the same ns for k = 2 and k = 0.5 at G = 1.5} -body {
    set rows {}
    foreach k {2 0.5} {
        lassign [atisr slopes -m 0.5 {*}$given -k $k -G 1.5] status output
        lappend rows $status
        foreach label {{a / k (ns)} {b / k (ns)} {c / k (ns)} {S-1R / k}} {
            lappend rows [row $output $label]
        }
    }
    set rows
} -result {0 4.1636 1.0444 0.9843 3.5551 0 4.1636 1.0444 0.9843 3.5551}

test cli-units-gain {a / k at G = 1.5 is 1.5 times a / k at G = 1} -body {
    lassign [atisr slopes -m 0.5 {*}$given] - plain
    lassign [atisr slopes -m 0.5 {*}$given -G 1.5] - scaled
    format %.4f [expr {[row $scaled {a / k (ns)}] / [row $plain {a / k (ns)}]}]
} -result 1.5000

cleanupTests
