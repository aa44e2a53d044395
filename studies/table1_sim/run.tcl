#!/usr/bin/env tclsh

# PATHS
set study_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $study_dir]] lib]
package require atisr

set run_root /tmp/table1_sim_runs
if {$argc > 0} {
    set run_root [file normalize [lindex $argv 0]]
}
set max_jobs 3

# TABLE I
set period [dict get $atisr::ramp::table1 T]
set capacitance [dict get $atisr::ramp::table1 C]
set duties $atisr::ramp::table1_duty
set figures {s1r s2r_low s2r_high}
set labels {s1r S-1R s2r_low {S-2R low-R} s2r_high {S-2R high-R}}
set paper_sim {
    s1r      {4.518 2.368 1.526}
    s2r_low  {1.520 1.330 1.160}
    s2r_high {0.867 0.755 0.656}
}
set tolerance 0.2 ;# percent

# VARIANTS
# Each row is a folder name, a table label and the deck options. The mean
# option is handled here and not by the deck, see mean_text.
set variants {
    base        {1000 steps, current max}           {}
    mean_50p    {window 0.05 ns, current mean}      {mean 0.05e-9}
    mean_100p   {window 0.1 ns, current mean}       {mean 0.1e-9}
    mean_200p   {window 0.2 ns, current mean}       {mean 0.2e-9}
    mean_500p   {window 0.5 ns, current mean}       {mean 0.5e-9}
    mean_1n     {window 1 ns, current mean}         {mean 1e-9}
    mean_2n     {window 2 ns, current mean}         {mean 2e-9}
    window_1n   {window 1 ns, output difference}    {window 1e-9}
    window_2n   {window 2 ns, output difference}    {window 2e-9}
    steps_10    {10 steps, current max}             {steps 10}
    steps_20    {20 steps, current max}             {steps 20}
    steps_50    {50 steps, current max}             {steps 50}
    steps_100   {100 steps, current max}            {steps 100}
    steps_200   {200 steps, current max}            {steps 200}
    gain_80db   {gain 80 dB}                        {gain 1e4}
    edge_100p   {edge 0.1 ns}                       {edge 0.1e-9}
    edge_500p   {edge 0.5 ns}                       {edge 0.5e-9}
    edge_1n     {edge 1 ns}                         {edge 1e-9}
    gain_mean_50p  {gain 80 dB, window 0.05 ns, current mean} {gain 1e4 mean 0.05e-9}
    gain_mean_1n   {gain 80 dB, window 1 ns, current mean} {gain 1e4 mean 1e-9}
    gain_steps_10  {gain 80 dB, 10 steps}           {gain 1e4 steps 10}
    gain_edge_1n   {gain 80 dB, edge 1 ns}          {gain 1e4 edge 1e-9}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice keeps a measured value to 7 digits. The window option takes the
# difference of two output voltages near 0.6 V, which resolves a 0.05 ns
# window to only 0.3 % of the high-R slope. Short windows are therefore
# measured as the mean capacitor current over the same window, which is the
# same mean slope with 7 digits of its own. ngspice ends an avg at the next
# time point past the window, so these decks take 1 ps steps.
proc mean_text {kind duty resistors options} {
    global period capacitance
    set window [dict get $options mean]
    set options [dict merge {steps 10000} [dict remove $options mean]]
    set settings [dict merge $atisr::deck::defaults $options]
    set last [expr {[dict get $settings settle] + 1}]
    set phases {}
    foreach number [list [expr {$last - 1}] $last] {
        lassign [atisr::deck::windows $duty $period [dict get $settings edge] $number] one two
        lassign $one from
        lassign $two - to
        lappend phases [list \
            [list $from [expr {$from + $window}]] \
            [list [expr {$to - $window}] $to]]
    }
    set text [atisr::deck::text $kind $duty $period $capacitance $resistors $options $phases]
    return [string map {" max slope " " avg slope "} $text]
}

proc deviation {value reference} {
    return [expr {100.0 * ($value / $reference - 1)}]
}

# ngspice skips the 1 ps switch edge in a few periods (the 48th and the 60th,
# which is the first measured one), and with a coarse step the switch then
# turns inside a long step. Such a deck prints no figure, so both periods are
# read from its measure lines and the second one is used.
proc read_figures {log names} {
    if {![catch {atisr::ngspice::figures $log $names} figures]} {
        return [list $figures {}]
    }
    set figures [dict create]
    set before [dict create]
    foreach name $names {
        if {![regexp -line "^peak_${name}_before\\s*=\\s*(\\S+)" $log -> first]
                || ![regexp -line "^peak_${name}\\s*=\\s*(\\S+)" $log -> second]} {
            error "no figure and no measure for $name: $figures"
        }
        dict set figures $name $second
        if {abs($second - $first) > [dict get $atisr::deck::defaults steady] * abs($second)} {
            dict set before $name $first
        }
    }
    return [list $figures $before]
}

# DECKS
set decks {}
set cases {}
foreach {name label options} $variants {
    set folder [file join $run_root $name]
    file mkdir $folder
    foreach duty $duties {
        foreach kind {1r 2r} resistors [list [dict get $atisr::ramp::table1 R0] \
                [dict values [dict filter $atisr::ramp::table1 key R1 R2]]] {
            if {[dict exists $options mean]} {
                set text [mean_text $kind $duty $resistors $options]
            } else {
                set text [atisr::deck::text $kind $duty $period $capacitance $resistors $options]
            }
            set path [file join $folder [format %s_m%s.sp $kind $duty]]
            write_file $path $text
            lappend decks $path
            dict set cases $path [list $name $kind $duty]
        }
    }
}

# RUNS
set logs [atisr::ngspice::run $decks $max_jobs]
set values [dict create]
set unsettled {}
dict for {path log} $logs {
    write_file "[file rootname $path].log" $log
    lassign [dict get $cases $path] name kind duty
    set names [expr {$kind eq "1r" ? {s1r} : {s2r_low s2r_high}}]
    lassign [read_figures $log $names] measured before
    dict for {figure value} $measured {
        dict set values $name $figure $duty $value
    }
    dict for {figure value} $before {
        lappend unsettled [list $name $figure $duty $value [dict get $measured $figure]]
    }
}

# ENGINE
foreach duty $duties {
    set slopes [atisr::ramp::table1 $duty]
    foreach figure {s1r s2r_low s2r_high} {
        dict set values engine $figure $duty [dict get $slopes $figure]
    }
}
set rows [linsert $variants 0 engine {engine (exact)} {}]

# VARIANT TABLE
set header "| Variant |"
set rule "|---|"
foreach figure $figures {
    foreach duty $duties {
        append header " [dict get $labels $figure] m=$duty |"
        append rule "---|"
    }
}
append header " Largest dev. (%) | Within $tolerance % |"
append rule "---|---|"
set lines [list $header $rule]
set fitting [dict create]
foreach {name label options} $rows {
    set line "| $label |"
    set largest 0.0
    set within {}
    foreach figure $figures {
        set row_fits 1
        foreach duty $duties reference [dict get $paper_sim $figure] {
            set value [dict get $values $name $figure $duty]
            set off [deviation $value $reference]
            if {abs($off) > abs($largest)} {
                set largest $off
            }
            if {abs($off) > $tolerance} {
                set row_fits 0
            }
            set mark [expr {[lsearch -glob $unsettled [list $name $figure $duty *]] >= 0 ? "*" : ""}]
            append line [format " %.4f%s |" $value $mark]
        }
        if {$row_fits} {
            lappend within [dict get $labels $figure]
            dict lappend fitting $figure $label
        }
    }
    if {[llength $within] == 0} {
        set within none
    } elseif {[llength $within] == 3} {
        set within all
    }
    append line [format " %+.2f | %s |" $largest [join $within {, }]]
    lappend lines $line
}

# ROW TABLE
lappend lines "" "| Row | Largest dev. at base (%) | Variants within $tolerance % |" "|---|---|---|"
foreach figure $figures {
    set largest 0.0
    foreach duty $duties reference [dict get $paper_sim $figure] {
        set off [deviation [dict get $values base $figure $duty] $reference]
        if {abs($off) > abs($largest)} {
            set largest $off
        }
    }
    set names none
    if {[dict exists $fitting $figure]} {
        set names [join [dict get $fitting $figure] {; }]
    }
    lappend lines [format "| %s | %+.2f | %s |" [dict get $labels $figure] $largest $names]
}

# UNSETTLED DECKS
if {[llength $unsettled] > 0} {
    lappend lines "" "Marked (*) figures differ between the two measured periods:" "" \
        "| Variant | Figure | m | First period | Second period |" "|---|---|---|---|---|"
    foreach {name label options} $variants {
        foreach figure $figures {
            foreach duty $duties {
                set index [lsearch -glob $unsettled [list $name $figure $duty *]]
                if {$index < 0} continue
                lassign [lindex $unsettled $index] - - - first second
                lappend lines [format "| %s | %s | %s | %.4f | %.4f |" \
                    $label [dict get $labels $figure] $duty $first $second]
            }
        }
    }
}

# REPORT
set report "[join $lines \n]\n"
write_file [file join $run_root results.md] $report
puts -nonewline $report
