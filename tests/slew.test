source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests cases sw2r_fc.tcl]
source [file join $root tests cases sw2r_twotone.tcl]

set design_path [file join $root designs sw2r.tcl]
set corners {tt slow}
set tolerance 0.10

# SIZING
set sizes_path [file join [makeDirectory slew_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set design [atisr::size::load_design $design_path]
set tech [atisr::size::load_tech $root sky130]

# PREDICTIONS
# The decks' op-amp is an ideal VCVS without Cc, so the current is
# compared with output_peak for the same design at cc_farads = 0, with
# the cutoff and slope factor that the sizing used at that corner.
set bare [dict replace $design cc_farads 0]
set circuit [atisr::size::circuit $design $tech [dict get $sizes choice] ngspice]
set middle [dict get $design duty_middle]
set predicted [dict create]
foreach name $corners {
    set fc [dict get $sizes corners $name fc ngspice $middle]
    set factor [atisr::size::slope_factor $circuit $name $middle]
    dict set predicted $name slope [dict get $sizes opamp needs "$name ngspice"]
    dict set predicted $name current [atisr::size::output_peak $bare $circuit $name $fc $factor]
}

# TRANSIENTS
# Each deck runs in its own folder, because ngspice leaves bsim4v5.out in
# its working folder. A failed run is kept to fail every case below.
set decks [dict create]
foreach name $corners {
    set path [file join [makeDirectory slew_$name] sw2r_twotone_$name.sp]
    set channel [open $path w]
    puts -nonewline $channel [sw2r_twotone::deck $sizes $design $name]
    close $channel
    dict set decks $name $path
}
set run_failed [catch {atisr::ngspice::run [dict values $decks] 3} logs]

proc measured {logs name figure} {
    global decks run_failed
    if {$run_failed} {
        error $logs
    }
    return [dict get [sw2r_twotone::figures [dict get $logs [dict get $decks $name]]] $figure]
}

# Returns nothing when the figure (slope or current) of the transient at
# a corner lies within tolerance of the prediction.
proc compare {name figure} {
    global logs predicted tolerance
    set value [measured $logs $name $figure]
    set prediction [dict get $predicted $name $figure]
    set off [expr {$value / $prediction - 1}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    set unit [dict get {slope {1e6 V/us} current {1e-6 uA}} $figure]
    lassign $unit scale symbol
    format "%s %s: transient %.2f %s, atisr %.2f %s (%+.2f %%)" $name $figure \
        [expr {$value / $scale}] $symbol [expr {$prediction / $scale}] $symbol [expr {100 * $off}]
}

# Returns the logs with the figure line of the deck at a corner replaced
# by text.
proc planted {name figure text} {
    global logs decks run_failed
    if {$run_failed} {
        error $logs
    }
    set path [dict get $decks $name]
    set log [dict get $logs $path]
    if {![regsub -line "^$figure = .*\$" $log $text log]} {
        error "the log of [file tail $path] has no $figure line to replace"
    }
    return [dict replace $logs $path $log]
}

# FIGURES
foreach name $corners {
    foreach figure {slope current} scale {1e6 1e-6} symbol {V/us uA} {
        if {[catch {
            set value [measured $logs $name $figure]
            set prediction [dict get $predicted $name $figure]
            puts [format "slew: %s %s, transient %.2f %s, atisr %.2f %s (%+.2f %%)" $name $figure \
                [expr {$value / $scale}] $symbol [expr {$prediction / $scale}] $symbol \
                [expr {100 * ($value / $prediction - 1)}]]
        } message]} {
            puts "slew: $name $figure, $message"
        }
    }
}

# SLOPE AGAINST THE NEED
test slew-tt-slope {the largest output slope at tt lies within 10 % of the slew need} -body {
    compare tt slope
} -result {}

test slew-slow-slope {the largest output slope at the slow corner lies within 10 % of the slew need} -body {
    compare slow slope
} -result {}

# CURRENT AGAINST THE OUTPUT PEAK
test slew-tt-current {the largest op-amp current at tt lies within 10 % of the output peak without Cc} -body {
    compare tt current
} -result {}

test slew-slow-current {the largest op-amp current at the slow corner lies within 10 % of the output peak without Cc} -body {
    compare slow current
} -result {}

# PLANTED LOGS
test slew-slope-garbled {a garbled slope in a log fails} -body {
    measured [planted tt slope {slope = 2.9e+07x}] tt slope
} -returnCodes error -result {atisr: cannot read slope from "slope = 2.9e+07x"}

test slew-current-missing {a log without its current fails} -body {
    measured [planted slow current {}] slow current
} -returnCodes error -result {atisr: the deck printed no current}

test slew-current-garbled {a current with a unit after it fails} -body {
    measured [planted slow current {current = 3.0e-04 A}] slow current
} -returnCodes error -result {atisr: cannot read current from "current = 3.0e-04 A"}

test slew-current-nan {a current of nan, which Tcl reads as a number, fails} -body {
    measured [planted slow current {current = nan}] slow current
} -returnCodes error -result {atisr: cannot read current from "current = nan"}

test slew-slope-zero {a slope of 0, as ngspice gives for a measure over no points, fails} -body {
    measured [planted tt slope {slope = 0.000000e+00}] tt slope
} -returnCodes error -result {sw2r_twotone: the deck printed a slope of 0.000000e+00}

# DECKS
test slew-deck-input {the input is the two tones of 0.4 V in series about vcm, both rising through zero at 300 ns} -body {
    regexp -all -inline -line {^vin.*$} [sw2r_twotone::deck $sizes $design tt]
} -result {{vin vin vin_2 sin(0 0.4 5000000 0 0 180)} {vin_2 vin_2 vcm sin(0 0.4 6000000 0 0 72)}}

test slew-deck-run {the run stops at the end of the window and both figures are taken over it} -body {
    regexp -all -inline -line {^(?:tran|meas) .*$} [sw2r_twotone::deck $sizes $design tt]
} -result {{tran 1e-09 4.5e-07 0 1e-09} {meas tran rate_max max rate from=1.5e-07 to=4.5e-07} {meas tran drive_max max drive from=1.5e-07 to=4.5e-07}}

test slew-deck-slow {the slow deck takes the corner's supply, temperature and gap with gear integration} -body {
    set text [sw2r_twotone::deck $sizes $design slow]
    list [lindex [split $text \n] 0] {*}[regexp -all -inline -line {^(?:vdd |\.temp |\.option method|vphi1 ).*$} $text]
} -result [list {Switched-2R lossy integrator at slow, m = 0.5, tones 5000000, 6000000 Hz, in phase at 3e-07 s} {.temp 85} {.option method=gear} {vdd vdd 0 1.71} \
    [format {vphi1 phi1 0 pulse(0 1.71 %.9g 2e-11 2e-11 %.9g 1e-08)} \
        [expr {(5e-9 + [dict get $design gap_s slow]) / 2 - 1e-11}] [expr {5e-9 - [dict get $design gap_s slow] - 2e-11}]]]

test slew-deck-window {without a peak, a window that holds no whole number of periods of a tone fails} -body {
    sw2r_twotone::deck $sizes $design tt {peak {} window 0.5e-6}
} -returnCodes error -result {sw2r_fc: the window holds 2.5 periods of 5000000 Hz, not a whole number}

test slew-deck-peak-start {a peak at the start of the window fails} -body {
    sw2r_twotone::deck $sizes $design tt {peak 150e-9}
} -returnCodes error -result {sw2r_fc: the peak at 1.5e-07 s lies outside the window}

test slew-deck-peak-end {a peak at the end of the window fails} -body {
    sw2r_twotone::deck $sizes $design tt {peak 450e-9}
} -returnCodes error -result {sw2r_fc: the peak at 4.5e-07 s lies outside the window}

test slew-deck-peak-inside {a peak one clock period inside either end shifts both tones} -body {
    lmap peak {160e-9 440e-9} {
        regexp -all -inline -line {sin\(.*\)$} [sw2r_twotone::deck $sizes $design tt [list peak $peak]]
    }
} -result {{{sin(0 0.4 5000000 0 0 72)} {sin(0 0.4 6000000 0 0 14.4)}} {{sin(0 0.4 5000000 0 0 288)} {sin(0 0.4 6000000 0 0 129.6)}}}

test slew-deck-peak-clock {a peak between clock periods fails} -body {
    sw2r_twotone::deck $sizes $design tt {peak 305e-9}
} -returnCodes error -result {sw2r_fc: the peak at 3.05e-07 s falls between clock periods}

test slew-deck-peak-garbled {a garbled peak fails} -body {
    sw2r_twotone::deck $sizes $design tt {peak 3e-7x}
} -returnCodes error -result {atisr: peak "3e-7x" is not a number}

test slew-deck-guard {a guard that leaves nothing of a phase fails} -body {
    sw2r_twotone::deck $sizes $design slow {guard 2.4e-9}
} -returnCodes error -result {sw2r_fc: the guard leaves nothing of a phase at m = 0.5}

test slew-header-kit {the slow model lines follow the kit's ss section with the low resistor and capacitor files} -body {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set channel [open [file join $kit sky130.lib.spice]]
    set text [read $channel]
    close $channel
    regexp {\n\.lib ss\n(.*?)\n\.endl ss} $text -> section
    set expected [regexp -all -inline -line {^\.(?:param|include) .*$} \
        [string map {res_nom res_low cap_nom cap_low res_typical__cap_typical res_low__cap_low} $section]]
    set lines [split [string map [list "\"$kit/" "" "\"" ""] [sw2r_twotone::library [dict get $design corners slow]]] \n]
    list [llength $lines] [lmap line $lines reference $expected {
        if {$line eq $reference} continue
        list $line $reference
    }]
} -result {18 {}}

cleanupTests
