package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require atisr
source [file join $root tests cases sw2r_fc.tcl]

set design_path [file join $root designs sw2r.tcl]
set duties {0.2 0.5 0.8}
set windows {1e6 2e-6 20e6 2e-7}   ;# input frequency and DFT window
set tolerance 0.03

# SIZING
set sizes_path [file join [makeDirectory fc_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set gap [dict get [atisr::size::load_design $design_path] gap_s tt]

# TRANSIENTS
# The 1 MHz decks take five times as long as the 20 MHz ones, so they
# are started first.
set folder [makeDirectory fc_decks]
set decks [dict create]
set paths {}
dict for {frequency window} $windows {
    foreach m $duties {
        set path [file join $folder [format "sw2r_m%02d_%gmeg.sp" [expr {round(100 * $m)}] [expr {$frequency / 1e6}]]]
        set channel [open $path w]
        puts -nonewline $channel [sw2r_fc::deck $sizes $m $frequency $gap [list window $window]]
        close $channel
        dict set decks $m $frequency $path
        lappend paths $path
    }
}

# ngspice leaves bsim4v5.out in its working folder, so the decks run from
# the scratch folder. A failed run is kept to fail every case below.
set previous [pwd]
cd $folder
set run_failed [catch {atisr::deck::run $paths 3} logs]
cd $previous

# Fits the first-order model to the gains of the two decks at duty cycle m
# and returns {G fc}.
proc transient_fit {logs m} {
    global decks run_failed
    if {$run_failed} {
        error $logs
    }
    set points {}
    dict for {frequency path} [dict get $decks $m] {
        lappend points $frequency [sw2r_fc::gain [dict get $logs $path]]
    }
    return [sw2r_fc::fit {*}$points]
}

# Returns nothing when the transient cutoff at duty cycle m lies within
# tolerance of the ideal op-amp prediction.
proc compare_fc {m} {
    global logs sizes tolerance
    set measured [lindex [transient_fit $logs $m] 1]
    set predicted [dict get $sizes fc_ideal_opamp_tt $m]
    set off [expr {$measured / $predicted - 1}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    format "m = %s: transient %.3f MHz, atisr %.3f MHz (%+.2f %%)" \
        $m [expr {$measured / 1e6}] [expr {$predicted / 1e6}] [expr {100 * $off}]
}

# Returns the logs with the gain line of the deck at duty cycle m and
# frequency replaced by text.
proc planted {m frequency text} {
    global logs decks run_failed
    if {$run_failed} {
        error $logs
    }
    set path [dict get $decks $m $frequency]
    set log [dict get $logs $path]
    if {![regsub -line {^gain = .*$} $log $text log]} {
        error "the log of [file tail $path] has no gain line to replace"
    }
    return [dict replace $logs $path $log]
}

# FIGURES
foreach m $duties {
    if {[catch {
        lassign [transient_fit $logs $m] gain measured
        set predicted [dict get $sizes fc_ideal_opamp_tt $m]
        puts [format "fc: m = %s, G %.4f, transient %.3f MHz, atisr %.3f MHz (%+.2f %%)" $m $gain \
            [expr {$measured / 1e6}] [expr {$predicted / 1e6}] [expr {100 * ($measured / $predicted - 1)}]]
    } message]} {
        puts "fc: m = $m, $message"
    }
}

# CUTOFF AGAINST ATISR
test fc-tt-20 {the transient cutoff at m = 0.2 lies within 3 % of the ideal op-amp prediction} -body {
    compare_fc 0.2
} -result {}

test fc-tt-50 {the transient cutoff at m = 0.5 lies within 3 % of the ideal op-amp prediction} -body {
    compare_fc 0.5
} -result {}

test fc-tt-80 {the transient cutoff at m = 0.8 lies within 3 % of the ideal op-amp prediction} -body {
    compare_fc 0.8
} -result {}

# PLANTED LOGS
test fc-gain-garbled {a garbled gain in a log fails the fit} -body {
    transient_fit [planted 0.5 20e6 {gain = 4.1e-01x}] 0.5
} -returnCodes error -result {atisr: cannot read gain from "gain = 4.1e-01x"}

test fc-gain-missing {a log without its gain fails the fit} -body {
    transient_fit [planted 0.5 1e6 {}] 0.5
} -returnCodes error -result {atisr: the deck printed no gain}

test fc-gain-unsettled {a deck that reports an unsettled gain fails the fit} -body {
    transient_fit [planted 0.2 1e6 {error: the gain has not settled}] 0.2
} -returnCodes error -result {atisr: the deck reports: error: the gain has not settled}

test fc-gain-negative {a negative gain fails the fit} -body {
    transient_fit [planted 0.8 20e6 {gain = -4.1e-01}] 0.8
} -returnCodes error -result {sw2r_fc: the deck printed a gain of -4.1e-01}

# FIT
test fc-fit-exact {the fit returns G and fc of a first-order low-pass} -body {
    set G 0.8
    set fc 10e6
    set points {}
    foreach frequency {1e6 20e6} {
        lappend points $frequency [expr {$G / sqrt(1 + ($frequency / $fc) ** 2)}]
    }
    lmap value [sw2r_fc::fit {*}$points] {format %.6g $value}
} -result {0.8 1e+07}

test fc-fit-rising {gains that rise with frequency fail the fit} -body {
    sw2r_fc::fit 1e6 0.5 20e6 0.6
} -returnCodes error -result {sw2r_fc: gains 0.5 at 1e6 Hz and 0.6 at 20e6 Hz fit no first-order low-pass}

cleanupTests
