source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests cases sw2r_tau.tcl]

set design_path [file join $root designs sw2r.tcl]
set samples 40
set tolerance 0.25

# SIZING
set sizes_path [file join [makeDirectory tau_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set corner [dict get [atisr::size::load_design $design_path] corners cold]

# MONTE CARLO AT COLD
set folder [makeDirectory tau_decks]
set decks [dict create]
set texts [dict create]
foreach name {switches shorted} switches {1 0} {
    set path [file join $folder sw2r_tau_cold_$name.sp]
    set text [sw2r_tau::deck $sizes $corner [list switches $switches samples $samples]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    dict set decks $name $path
    dict set texts $name $text
}

# A failed run is kept to fail every case below.
set started [clock milliseconds]
set run_failed [catch {atisr::ngspice::run [dict values $decks] 2} logs]
puts [format "tau: two decks of %d samples at cold ran in %.1f s" \
    $samples [expr {([clock milliseconds] - $started) / 1e3}]]

proc log_of {name} {
    global logs decks run_failed
    if {$run_failed} {
        error $logs
    }
    return [dict get $logs [dict get $decks $name]]
}

# Returns nothing when measured lies within tolerance of predicted, either
# side, and otherwise both figures.
proc compare_sigma {label measured predicted} {
    global tolerance
    foreach value [list $measured $predicted] {
        if {![atisr::ramp::finite $value] || $value <= 0} {
            error "tau: $label sigma \"$value\" is not a number above 0"
        }
    }
    set off [expr {$measured / $predicted - 1}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    format "%s: Monte Carlo %.4f %%, sizing %.4f %% (%+.1f %%)" \
        $label [expr {100 * $measured}] [expr {100 * $predicted}] [expr {100 * $off}]
}

proc measured {label name predicted} {
    global samples
    set measured [sw2r_tau::ratio_sigma [log_of $name] $samples]
    puts [format "tau: %s, sigma of tau1/tau2 %.4f %% from %d samples, sizing %.4f %%" \
        $label [expr {100 * $measured}] $samples [expr {100 * $predicted}]]
    compare_sigma $label $measured $predicted
}

# Returns the log of the switched deck with the line of a sample replaced
# by text.
proc planted {sample text} {
    set log [log_of switches]
    if {![regsub -line "^sample $sample g1 = .*\$" $log $text log]} {
        error "the log has no line of sample $sample to replace"
    }
    return $log
}

# SIGMA AGAINST THE SIZING
test tau-cold-switches {sigma of tau1/tau2 with the switches at cold lies within 25 % of the sizing's tau_sigma} -body {
    measured "cold with switches" switches [dict get $sizes corners cold tau_sigma]
} -result {}

test tau-cold-resistors {sigma of tau1/tau2 with the switches shorted lies within 25 % of the resistors' part} -body {
    measured "cold, switches shorted" shorted [dict get $sizes tau_ratio_sigma_resistors]
} -result {}

test tau-mc-redrawn {each of the 40 samples draws its own mismatch} -body {
    llength [lsort -unique -real [lmap pair [sw2r_tau::samples [log_of switches] $samples] {
        expr {[lindex $pair 1] / [lindex $pair 0]}
    }]]
} -result 40

# COMPARISON
test tau-band-above-out {a sigma 25.1 % above the sizing fails} -body {
    compare_sigma test [expr {1.251 * 0.002}] 0.002
} -result {test: Monte Carlo 0.2502 %, sizing 0.2000 % (+25.1 %)}

test tau-band-below-out {a sigma 25.1 % below the sizing fails} -body {
    compare_sigma test [expr {0.749 * 0.002}] 0.002
} -result {test: Monte Carlo 0.1498 %, sizing 0.2000 % (-25.1 %)}

test tau-band-above-in {a sigma 24.9 % above the sizing passes} -body {
    compare_sigma test [expr {1.249 * 0.002}] 0.002
} -result {}

test tau-band-below-in {a sigma 24.9 % below the sizing passes} -body {
    compare_sigma test [expr {0.751 * 0.002}] 0.002
} -result {}

test tau-band-garbled {a predicted sigma that is not a number fails} -body {
    compare_sigma test 0.002 0.002x
} -returnCodes error -result {tau: test sigma "0.002x" is not a number above 0}

# DECKS
test tau-deck-instances {every segment and every finger is its own instance, with no m=} -body {
    set text [dict get $texts switches]
    set segments 0
    dict for {name resistor} [dict get $sizes resistors] {
        incr segments [expr {[dict get $resistor series] * [dict get $resistor parallel]}]
    }
    set fingers [expr {round(2 * ([dict get $sizes switch wn] + [dict get $sizes switch wp]) / 10.0)}]
    list [expr {[regexp -all -line {^x\S+ .* sky130_fd_pr__res_xhigh_po_5p73 } $text] == $segments}] \
        [expr {[regexp -all -line {^xs[12][np]_\d+ .* sky130_fd_pr__[np]fet_01v8 w=10.0 } $text] == $fingers}] \
        [regexp -all -nocase {\sm\s*=} $text]
} -result {1 1 0}

test tau-deck-shorted {the shorted deck holds two 0 V sources and no fets} -body {
    set text [dict get $texts shorted]
    list [regexp -all -line {^vs[12] x[12] vg[12] 0$} $text] [regexp -all {fet_01v8} $text]
} -result {2 0}

test tau-deck-fingers {a switch width that is not whole fingers fails} -body {
    set uneven $sizes
    dict set uneven switch wn 245.0
    sw2r_tau::deck $uneven $corner
} -returnCodes error -result {sw2r_tau: wn = 245.0 um is not a whole number of 10.0 um fingers}

# READER
test tau-sigma-value {ratios of 1.01 and 0.99 in turn give the sample sigma over 40} -body {
    set lines {}
    for {set sample 1} {$sample <= 40} {incr sample} {
        lappend lines "sample $sample g1 = 1e-04 g2 = [expr {$sample % 2 ? 1.01e-04 : 0.99e-04}]"
    }
    format %.6f [sw2r_tau::ratio_sigma [join $lines \n]]
} -result [format %.6f [expr {0.01 * sqrt(40 / 39.0)}]]

test tau-log-empty {a log without samples fails the reader} -body {
    sw2r_tau::ratio_sigma "ngspice-45 done\n"
} -returnCodes error -result {sw2r_tau: the log holds 0 samples of 40}

# PLANTED LOGS
test tau-log-garbled {a garbled sample line fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 7 {sample 7 g1 = 2.5e-04x g2 = 8.0e-05}]
} -returnCodes error -result {sw2r_tau: cannot read "sample 7 g1 = 2.5e-04x g2 = 8.0e-05"}

test tau-log-missing {a missing sample fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 12 {}]
} -returnCodes error -result {sw2r_tau: sample 13 where sample 12 was due}

test tau-log-last-missing {a log that ends one sample short fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 40 {}]
} -returnCodes error -result {sw2r_tau: the log holds 39 samples of 40}

test tau-log-error {an ngspice error line fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 20 "Error: no such vector i(vg1)\nsample 20 g1 = 2.5e-04 g2 = 8.0e-05"]
} -returnCodes error -result {sw2r_tau: ngspice reports: Error: no such vector i(vg1)}

test tau-log-repeated {a repeated sample fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 5 "sample 4 g1 = 2.5e-04 g2 = 8.0e-05\nsample 5 g1 = 2.5e-04 g2 = 8.0e-05"]
} -returnCodes error -result {sw2r_tau: sample 4 where sample 5 was due}

test tau-log-negative {a conductance below 0 fails the reader} -body {
    sw2r_tau::ratio_sigma [planted 30 {sample 30 g1 = 2.5e-04 g2 = -8.0e-05}]
} -returnCodes error -result {sw2r_tau: sample 30 has g1 = 2.5e-04 and g2 = -8.0e-05}

test tau-log-extra {a log with 41 samples fails a reader that expects 40} -body {
    sw2r_tau::ratio_sigma [planted 40 "sample 40 g1 = 2.5e-04 g2 = 8.0e-05\nsample 41 g1 = 2.5e-04 g2 = 8.0e-05"]
} -returnCodes error -result {sw2r_tau: the log holds 41 samples of 40}

cleanupTests
