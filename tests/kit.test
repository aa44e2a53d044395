source [file join [file dirname [file normalize [info script]]] preamble.tcl]

# Runs a deck of tests/cases with PDK_ROOT written in and returns the
# figures that it prints as "name = number".
proc run_case {deck} {
    global root
    set folder [makeDirectory kit_runs]
    set channel [open [file join $root tests cases $deck]]
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set path [makeFile $text $deck $folder]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $deck: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The body coefficients of res_xhigh_po (tc1 = -1.47e-3 - 5e-7 rs, tc2 =
# 2.7e-6, tnom = 25 C) give R(85 C)/R(27 C) = 0.866 at rs = 2000 ohm/sq.
test kit-xpo-temperature {res_xhigh_po falls by its temperature coefficient from 27 to 85 C} -body {
    set figures [run_case xpo_temperature.cir]
    set ratio [expr {[dict get $figures r85] / [dict get $figures r27]}]
    expr {$ratio > 0.85 && $ratio < 0.88}
} -result 1

cleanupTests
