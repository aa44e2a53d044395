source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests cases sw2r_fc.tcl]

set design_path [file join $root designs sw2r.tcl]
set duties {0.2 0.5 0.8}
set tolerance 0.03

# Both tones run in one deck and each has its own DFT. Half the 1 us
# window holds one period of 2 MHz and ten of 20 MHz, and the integrator
# settles within 150 ns (eight time constants at m = 0.2).
#
# Each tone is 50 mV rather than the deck's default 10 mV: at a 1 ns step
# and reltol 1e-4 the 20 MHz gain of a 10 mV tone lies 0.66 % above that
# of a 50 mV tone at m = 0.2, which moved the fitted cutoff by 0.8 %.
# studies/fc_method compares these decks with the single-tone ones.
set low 2e6
set high 20e6
set settings [dict create tones [list $high] window 1e-6 settle 150e-9 amplitude 50e-3]

# SIZING
set sizes_path [file join [makeDirectory fc_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set gap [dict get [atisr::size::load_design $design_path] gap_s tt]

# TRANSIENTS
set folder [makeDirectory fc_decks]
set decks [dict create]
foreach m $duties {
    set path [file join $folder [format "sw2r_m%02d.sp" [expr {round(100 * $m)}]]]
    set channel [open $path w]
    puts -nonewline $channel [sw2r_fc::deck $sizes $m $low $gap $settings]
    close $channel
    dict set decks $m $path
}

# ngspice leaves bsim4v5.out in its working folder, so the decks run from
# the scratch folder. A failed run is kept to fail every case below.
set previous [pwd]
cd $folder
set run_failed [catch {atisr::ngspice::run [dict values $decks] 3} logs]
cd $previous

# Fits the first-order model to the two gains of the deck at duty cycle
# m and returns {G fc}.
proc transient_fit {logs m} {
    global decks run_failed low high
    if {$run_failed} {
        error $logs
    }
    set log [dict get $logs [dict get $decks $m]]
    return [sw2r_fc::fit $low [sw2r_fc::gain $log gain1] $high [sw2r_fc::gain $log gain2]]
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

# Returns the logs with the line of the named gain in the deck at duty
# cycle m replaced by text.
proc planted {m name text} {
    global logs decks run_failed
    if {$run_failed} {
        error $logs
    }
    set path [dict get $decks $m]
    set log [dict get $logs $path]
    if {![regsub -line "^$name = .*\$" $log $text log]} {
        error "the log of [file tail $path] has no $name line to replace"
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
    transient_fit [planted 0.5 gain2 {gain2 = 4.1e-01x}] 0.5
} -returnCodes error -result {atisr: cannot read gain2 from "gain2 = 4.1e-01x"}

test fc-gain-missing {a log without the gain of its low tone fails the fit} -body {
    transient_fit [planted 0.5 gain1 {}] 0.5
} -returnCodes error -result {atisr: the deck printed no gain1}

test fc-gain-unsettled {a deck that reports an unsettled gain fails the fit} -body {
    transient_fit [planted 0.2 gain1 {error: the gain has not settled}] 0.2
} -returnCodes error -result {atisr: the deck reports: error: the gain has not settled}

test fc-gain-negative {a negative gain fails the fit} -body {
    transient_fit [planted 0.8 gain2 {gain2 = -4.1e-01}] 0.8
} -returnCodes error -result {sw2r_fc: the deck printed a gain of -4.1e-01}

# DECKS
test fc-deck-bins {each tone has its own bins, and either tone's halves apart fail the deck} -body {
    set text [sw2r_fc::deck $sizes 0.5 $low $gap $settings]
    list [regexp -all -inline -line {^b\S+ \S+ 0 v=\(v\(vout\).*$} $text] \
        [regexp -all -inline -line {^let unsettled .*$} $text] \
        [regexp -all -inline -line {^print .*$} $text]
} -result {{{bout1_sin out1_sin 0 v=(v(vout)-v(vcm))*sin(2*pi*2000000*time)} {bout1_cos out1_cos 0 v=(v(vout)-v(vcm))*cos(2*pi*2000000*time)} {bout2_sin out2_sin 0 v=(v(vout)-v(vcm))*sin(2*pi*20000000*time)} {bout2_cos out2_cos 0 v=(v(vout)-v(vcm))*cos(2*pi*20000000*time)}} {{let unsettled = (abs(gain1_second - gain1_first) gt 0.002 * gain1) or (abs(gain2_second - gain2_first) gt 0.002 * gain2)}} {{print gain1_first} {print gain1_second} {print gain1} {print gain2_first} {print gain2_second} {print gain2}}}

test fc-deck-half {a second tone with no whole number of periods in half the window fails} -body {
    sw2r_fc::deck $sizes 0.5 $low $gap [dict replace $settings tones 20.001e6]
} -returnCodes error -result {sw2r_fc: half the window holds 10.0005 periods of 20001000 Hz, not a whole number}

test fc-deck-single {a single tone keeps the unnumbered gain} -body {
    regexp -all -inline -line {^print .*$} [sw2r_fc::deck $sizes 0.5 $low $gap [dict replace $settings tones {}]]
} -result {{print gain_first} {print gain_second} {print gain}}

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
