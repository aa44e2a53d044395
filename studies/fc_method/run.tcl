#!/usr/bin/env tclsh
# Runs the tt transient cutoff at m = 0.2 with the single-tone decks that
# tests/fc.test ran before and with the two-tone decks it runs now, and
# prints each deck's gains and the fitted G and fc. Usage: run.tcl ?-jobs N?

set study fc_method
set study_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $study_dir] study.tcl]
source [file join $root tests cases sw2r_fc.tcl]
set jobs [jobs_argument $argv 3]

# SIZES
file mkdir $run_root
set sizes_path [file join $run_root sizes.tcl]
set design_path [file join $root designs sw2r.tcl]
if {[catch {exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path} output]} {
    fail "atisr size failed: $output"
}
source $sizes_path
set design [atisr::size::load_design $design_path]
set gap [dict get $design gap_s tt]
set m 0.2

# DECKS
# Each entry: name, low tone, the low tone's deck settings, high tone and
# its settings. A high tone of {} shares the low tone's deck.
set methods {
    single_10mv   1e6 {window 2e-6}  20e6 {window 2e-7}
    single_50mv   1e6 {window 2e-6 amplitude 50e-3}  20e6 {window 2e-7 amplitude 50e-3}
    twotone_1meg  1e6 {tones 20e6 window 2e-6 amplitude 50e-3} {} {}
    twotone_2meg  2e6 {tones 20e6 window 1e-6 settle 150e-9 amplitude 50e-3} {} {}
    twotone_5meg  5e6 {tones 20e6 window 0.4e-6 settle 150e-9 amplitude 50e-3} {} {}
}
# The 20 MHz gain alone at a tenth of the step and reltol 1e-5, as the
# silicon study runs its decks, at both amplitudes.
set references {
    fine_10mv {window 2e-7 max_step 1e-10 reltol 1e-5}
    fine_50mv {window 2e-7 max_step 1e-10 reltol 1e-5 amplitude 50e-3}
}
set paths {}
set where [dict create]
dict for {name options} $references {
    set folder [file join $run_root $name]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts -nonewline $channel [sw2r_fc::deck $sizes $m 20e6 $gap $options]
    close $channel
    lappend paths $path
    dict set where $name high $path
}
foreach {name low low_options high high_options} $methods {
    set parts [list low $low $low_options]
    if {$high ne ""} {
        lappend parts high $high $high_options
    }
    foreach {part frequency options} $parts {
        set folder [file join $run_root ${name}_$part]
        file mkdir $folder
        set path [file join $folder deck.sp]
        set channel [open $path w]
        puts -nonewline $channel [sw2r_fc::deck $sizes $m $frequency $gap $options]
        close $channel
        lappend paths $path
        dict set where $name $part $path
    }
}

puts "fc_method: running [llength $paths] decks, $jobs at a time, in $run_root"
flush stdout
if {[catch {atisr::ngspice::run $paths $jobs fc_method} logs]} {
    fail $logs
}

# FITS
foreach name [dict keys $references] {
    puts [format "%-13s 20 MHz gain %.6f" $name [sw2r_fc::gain [dict get $logs [dict get $where $name high]]]]
}
puts [format "%-13s %-10s %-10s %-7s %-8s %s" method "low gain" "high gain" G "fc (MHz)" "off atisr"]
set predicted [dict get $sizes fc_ideal_opamp_tt $m]
foreach {name low low_options high high_options} $methods {
    set low_log [dict get $logs [dict get $where $name low]]
    if {$high eq ""} {
        set high [lindex [dict get $low_options tones] 0]
        set low_gain [sw2r_fc::gain $low_log gain1]
        set high_gain [sw2r_fc::gain $low_log gain2]
    } else {
        set low_gain [sw2r_fc::gain $low_log]
        set high_gain [sw2r_fc::gain [dict get $logs [dict get $where $name high]]]
    }
    lassign [sw2r_fc::fit $low $low_gain $high $high_gain] G fc
    puts [format "%-13s %-10.6f %-10.6f %-7.4f %-8.3f %+.2f %%" $name $low_gain $high_gain $G \
        [expr {$fc / 1e6}] [expr {100 * ($fc / $predicted - 1)}]]
}
