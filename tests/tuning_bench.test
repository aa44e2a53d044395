source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design_path [file join $root designs sw2r.tcl]
set design [atisr::size::load_design $design_path]
set vdd [dict get $design corners tt vdd]
set settings $atisr::emit::tuning

# ROW LIMITS
set cutoff_limits {9.5 10.5}   ;# MHz
set reach 10.0                 ;# MHz, the top of fc_low and the bottom of fc_high
set span_min 1.4
set past 0.015                 ;# how far past or short of a limit the edge cases lie

# SIZES AND BENCH TEXTS
set sizes_path [file join [makeDirectory tuning_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
# The stand-ins have no op-amp nodes, which the benches start with
# nodesets, so those lines are left out.
proc standin_text {text} {
    return [regsub -all -line {^\.nodeset v\(xdut\.xamp\..*\n} $text {}]
}

set case_texts [dict create]
dict for {path text} [atisr::emit::tuning_texts $design $sizes] {
    dict set case_texts [file rootname [file tail $path]] [standin_text $text]
}
set tau_text [standin_text [atisr::emit::tau_text $design $sizes]]

set folder [makeDirectory tuning_bench]
set init [file join $folder init]
file mkdir $init
makeFile "set ngbehavior=hsa\nset norefvalue\nset ng_nomodcheck\nset numdgt=10" .spiceinit $init
set ::env(SPICE_USERINIT_DIR) $init

# STAND-INS
set farads 1e-12
set pi [expr {acos(-1)}]

proc ports {} {
    global sizes
    set trims {}
    for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
        lappend trims trim$bit
    }
    return "vin vout vcm clk iref [join $trims] vdd vss"
}

# A continuous lossy integrator for the tuning bench. Every case sets rin,
# rfb, cin, rpost and the drift source, so that a case deck depends on
# nothing but its own alters. The output pole (rpost, cpost) and the
# drift source lie outside the loop.
proc rc_standin {} {
    global farads
    return [join [list \
        ".subckt sw2r [ports]" \
        "rin vin vg 10k" \
        "cin vin vg 0" \
        "rfb vg o 10k" \
        "cfb vg o $farads" \
        "eamp o vcm vcm vg 1e6" \
        "rpost o x1 1e-3" \
        "cpost x1 vcm $farads" \
        "epost x2 vcm x1 vcm 1" \
        "vdrift vout x2 exp(0 0 0 1e-6 1 1e-6)" \
        "riref iref vss 10k" \
        ".ends"] \n]
}

# Feedback through r1 with the clock high and r2 with it low. ngspice 45
# treats an sw switch as open in an ac analysis whatever the operating
# point says, so each switch is a B-source conductance of 1 kS or 1 pS.
proc switch_standin {r1 r2} {
    global farads
    return [join [list \
        ".subckt sw2r [ports]" \
        "rin vin vg 10k" \
        "r1 vg x1 $r1" \
        "b1 x1 vout i = v(x1, vout) * (v(clk, vss) > {vdd/2} ? 1e3 : 1e-12)" \
        "r2 vg x2 $r2" \
        "b2 x2 vout i = v(x2, vout) * (v(clk, vss) > {vdd/2} ? 1e-12 : 1e3)" \
        "cfb vg vout $farads" \
        "eamp vout vcm vcm vg 1e6" \
        "riref iref vss 10k" \
        ".ends"] \n]
}

proc fmt {value} {
    return [format %.9g $value]
}

# The alter lines of one tuning case. A plain case is a first-order
# low-pass of gain G and cutoff fc. The faults:
#   rising  a zero at half the low tone and the pole at twice the high tone
#   steep   the loop's pole and the output pole both at 1.5 times the low tone
#   drift   an exponential of the tone amplitude, decaying over half the window
#   ramp    a ramp of one tone amplitude over the window
# Any two equal poles below 10 MHz fit no first-order low-pass through
# these tones. The steep pair sits at 7.5 MHz because at half the low
# tone its start tail is still unsettled after 200 ns, and the case then
# fails before the fit.
proc case_lines {spec} {
    global farads pi settings
    set fc [expr {1e6 * [dict get $spec fc]}]
    set gain [dict get $spec gain]
    set fault [expr {[dict exists $spec fault] ? [dict get $spec fault] : ""}]
    dict with settings {}
    set stop [expr {$settle + $window}]
    set rpost 1e-3
    set cin 0
    set drift [list 0 0 0 1e-6 1 1e-6]
    switch -- $fault {
        rising {
            set fc [expr {2 * $high}]
        }
        steep {
            set fc [expr {1.5 * $low}]
            set rpost [expr {1 / (2 * $pi * $fc * $farads)}]
        }
    }
    set rfb [expr {1 / (2 * $pi * $fc * $farads)}]
    set rin [expr {$rfb / $gain}]
    switch -- $fault {
        rising {
            set cin [expr {1 / ($pi * $low * $rin)}]
        }
        drift {
            set drift [list $amplitude 0 0 [expr {$window / 2}] 1 1]
        }
        ramp {
            # The start of an exponential a thousand runs long
            set tau [expr {1e3 * $stop}]
            set drift [list 0 [expr {$amplitude / $window * $tau}] 0 $tau 1 1]
        }
        "" - steep {}
        default {
            error "no fault named $fault"
        }
    }
    return [list \
        "alter @r.xdut.rfb\[resistance\] = [fmt $rfb]" \
        "alter @r.xdut.rin\[resistance\] = [fmt $rin]" \
        "alter @c.xdut.cin\[capacitance\] = [fmt $cin]" \
        "alter @r.xdut.rpost\[resistance\] = [fmt $rpost]" \
        "alter @v.xdut.vdrift\[exp\] = \[ [join [lmap value $drift {fmt $value}]] \]"]
}

# Lines after a case's transient that integrate the clock and each trim
# bit over the window. An integral is used because meas avg on these
# pulses reads 0.15 % high.
proc clock_lines {name} {
    global sizes settings
    dict with settings {}
    set span "from=[fmt $settle] to=[fmt [expr {$settle + $window}]]"
    set lines [list "meas tran duty_$name integ v(clk) $span"]
    for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
        lappend lines "meas tran bit${bit}_$name integ v(trim$bit) $span"
    }
    return $lines
}

# DECKS
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc line_of {lines pattern} {
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "the bench has no line that matches $pattern"
    }
    return $index
}

# Replaces whole lines, each by a list of lines (old and new pairs)
proc changed {lines changes} {
    foreach {old new} $changes {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "the deck holds [llength $found] lines \"$old\""
        }
        set lines [lreplace $lines [lindex $found 0] [lindex $found 0] {*}$new]
    }
    return $lines
}

# Copies of the case decks under decks/NAME with each case's alters
# ahead of its transient, the clock integrals after it and the line
# changes of its spec
proc case_folder {name cases} {
    global folder case_texts
    set here [file join $folder decks $name]
    file delete -force $here
    dict for {case text} $case_texts {
        set spec [dict get $cases $case]
        set lines [split [string trimright $text \n] \n]
        if {[dict exists $spec changes]} {
            set lines [changed $lines [dict get $spec changes]]
        }
        set run [line_of $lines {^tran }]
        set lines [linsert $lines $run+1 {*}[clock_lines $case]]
        set lines [linsert $lines $run {*}[case_lines $spec]]
        write_text [file join $here $case.sp] "[join $lines \n]\n"
    }
    return $here
}

# The source of a tone in a case deck, and the same source with its
# amplitude scaled
proc tone_change {case tone scale} {
    global case_texts settings
    set frequency [dict get $settings $tone]
    set changes {}
    foreach line [split [dict get $case_texts $case] \n] {
        if {[regexp {^(v\S+ \S+ \S+ \S+) sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)$} $line -> head offset amplitude found]
                && [string is double -strict $found] && $found == $frequency} {
            if {$scale == 0} {
                lappend changes $line [list $head]
            } else {
                lappend changes $line [list "$head sin($offset [fmt [expr {$scale * $amplitude}]] $found)"]
            }
        }
    }
    if {[llength $changes] != 2} {
        error "the $case deck has [expr {[llength $changes] / 2}] sources of the $tone tone"
    }
    return $changes
}

# The print line of a case's figure, replaced by other lines
proc print_change {case lines} {
    return [list "print low_gain high_gain fc_${case}_mhz" $lines]
}

# SIGNOFF FILES
set header [makeFile ".param vdd=$vdd rload=[dict get $design load_ohms] cload=[dict get $design load_farads]" header.sp $folder]
set netlist [makeFile [rc_standin] standin.sp $folder]

# A tau deck in the runner's form, with cells of its own
proc tau_deck {name bench standin} {
    global folder header
    set cells [write_text [file join $folder tau $name.cells] "$standin\n"]
    set lines [split [string trimright $bench \n] \n]
    set head [list [lindex $lines 0] ".include \"$header\"" ".include \"$cells\""]
    return [write_text [file join $folder tau $name.sp] "[join [concat $head [lrange $lines 1 end]] \n]\n"]
}

proc environment {name args} {
    global folder header netlist
    return [dict merge [dict create SIGNOFF_DIR [file join $folder runs $name] \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] $args]
}

# RUN LOGS
# The runner keeps no log after the first failed case, so every log of a
# run is taken from atisr::ngspice::run as it returns.
set run_calls {}
rename atisr::ngspice::run atisr::ngspice::run_unwatched
proc atisr::ngspice::run {decks {jobs 2} {label {}}} {
    lappend ::run_calls [list [llength $decks] $jobs]
    set ::last_logs [run_unwatched $decks $jobs $label]
    return $::last_logs
}

# The runner's status and output or message for one set of case decks,
# and the case logs by name
proc run_set {name folder_of_decks} {
    global results logs last_logs
    set last_logs {}
    set status [catch {atisr::runner::tuning $folder_of_decks [environment $name]} output]
    dict set results $name [list $status $output]
    dict for {deck log} $last_logs {
        dict set logs $name [file tail [file dirname $deck]] $log
    }
}

proc plain {fc gain} {
    return [dict create fc $fc gain $gain]
}

lassign $cutoff_limits cutoff_low cutoff_high
set over [expr {1 + $past}]
set under [expr {1 - $past}]
set tuning_sets [dict create \
    outside [dict create \
        mid [plain [expr {$cutoff_low * $under}] 1] \
        span_low [plain 8 2] \
        span_high [plain [expr {8 * $span_min * $under}] 0.5] \
        low [plain [expr {$reach * $over}] 4] \
        high [plain [expr {$reach * $under}] 1.5]] \
    inside [dict create \
        mid [plain [expr {$cutoff_low * $over}] 1.5] \
        span_low [plain 7 1] \
        span_high [plain [expr {7 * $span_min * $over}] 2] \
        low [plain [expr {$reach * $under}] 0.5] \
        high [plain [expr {$reach * $over}] 4]] \
    outside_top [dict create \
        mid [plain [expr {$cutoff_high * $over}] 2] \
        span_low [plain 12 1] \
        span_high [plain 6 1] \
        low [plain 3 1] \
        high [plain 30 0.5]] \
    inside_top [dict create \
        mid [plain [expr {$cutoff_high * $under}] 0.5] \
        span_low [plain 5 4] \
        span_high [plain 20 1] \
        low [plain 25 2] \
        high [plain 4 1]] \
    faults_a [dict create \
        mid {fc 10 gain 1 fault drift} \
        span_low {fc 10 gain 1 fault rising} \
        span_high [plain 14 1] \
        low [plain 9 1] \
        high [plain 11 1]] \
    faults_b [dict create \
        mid [plain 10 1] \
        span_low [plain 8 1] \
        span_high {fc 12 gain 1 fault drift} \
        low {fc 10 gain 1 fault steep} \
        high {fc 10 gain 1 fault rising}] \
    faults_c [dict create \
        mid {fc 10 gain 1 fault ramp} \
        span_low [dict create fc 8 gain 1 changes [tone_change span_low low 0.98]] \
        span_high [dict create fc 12 gain 1 changes [tone_change span_high high 1.02]] \
        low [dict create fc 9 gain 1 changes [tone_change low low 0.995]] \
        high [dict create fc 11 gain 1 changes [tone_change high high 1.005]]]]
set plain_cases [dict create mid [plain 10 1] span_low [plain 8 1] span_high [plain 12 1] \
    low [plain 9 1] high [plain 11 1]]

# Runner faults, each in one case of a plain set
proc with_changes {cases case changes} {
    dict set cases $case changes $changes
    return $cases
}
set runner_sets [dict create \
    twice [with_changes $plain_cases mid [print_change mid \
        {"print low_gain high_gain fc_mid_mhz" "print fc_mid_mhz"}]] \
    garbled [with_changes $plain_cases span_low [print_change span_low \
        {"print low_gain high_gain" "echo \"fc_span_low_mhz = ten\""}]] \
    negative [with_changes $plain_cases high [print_change high \
        {"print low_gain high_gain" "echo \"fc_high_mhz = -11\""}]] \
    broken [with_changes $plain_cases low [list \
        "xdut vin out cm clk iref [atisr::emit::trim_ports $sizes trim] vdd 0 sw2r" \
        [list "xdut vin out cm clk iref [atisr::emit::trim_ports $sizes trim] vdd 0 no_such_cell"]]]]

# RUNS
# One set at a time, so that no more than five ngspice run at once
set started [clock milliseconds]
set results [dict create]
set logs [dict create]
dict for {name cases} $tuning_sets {
    run_set $name [case_folder $name $cases]
}
foreach tone {low high} {
    set cases $plain_cases
    foreach case [dict keys $cases] {
        dict set cases $case changes [tone_change $case $tone 0]
    }
    run_set no_$tone [case_folder no_$tone $cases]
}
dict for {name cases} $runner_sets {
    run_set $name [case_folder $name $cases]
}
set plain_folder [case_folder plain $plain_cases]

# Clock-high and clock-low feedback resistors. With 1 ohm the corner
# lies near 160 GHz, far above the sweep.
set tau_decks [dict create \
    tau_up {20e3 10e3} \
    tau_down {7.5e3 15e3} \
    tau_no_high {1 10e3} \
    tau_no_low {10e3 1}]
# Flat gains 0.4 dB inside and 0.6 dB outside the bench's limit of 0.5 dB
# from G, on both sides.
foreach {name db} {tau_g_in_high 0.4 tau_g_in_low -0.4 tau_g_out_high 0.6 tau_g_out_low -0.6} {
    set ohms [expr {10e3 * [dict get $sizes G] * 10 ** ($db / 20.0)}]
    dict set tau_decks $name [list $ohms $ohms]
}
set tau_paths [dict create]
dict for {name resistors} $tau_decks {
    dict set tau_paths $name [tau_deck $name $tau_text [switch_standin {*}$resistors]]
}
# A failed run is kept, so that every tau case fails.
set tau_failed [catch {atisr::ngspice::run_unwatched [dict values $tau_paths] 4} tau_logs]
puts [format "tuning_bench: %d runner calls and %d tau decks in %.1f s" [llength $run_calls] \
    [dict size $tau_paths] [expr {([clock milliseconds] - $started) / 1e3}]]

# READING
proc output_of {name} {
    global results
    lassign [dict get $results $name] status output
    if {$status} {
        error "the runner failed on $name: $output"
    }
    return $output
}

proc log_of {name case} {
    global logs results
    if {![dict exists $logs $name $case]} {
        error "no log of $name $case: [lindex [dict get $results $name] 1]"
    }
    return [dict get $logs $name $case]
}

proc tau_log {name} {
    global tau_logs tau_paths tau_failed
    if {$tau_failed} {
        error $tau_logs
    }
    return [dict get $tau_logs [dict get $tau_paths $name]]
}

# Every value printed under a name, in order
proc printed_all {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
                    || ![string is double -strict $value]} {
                error "cannot read $name from \"[string trim $line]\""
            }
            lappend values $value
        }
    }
    return $values
}

proc single {values what} {
    if {[llength $values] != 1} {
        error "[llength $values] values of $what"
    }
    return [lindex $values 0]
}

# A figure the runner returned for a set
proc printed {name figure} {
    single [printed_all [output_of $name] $figure] "$figure from the runner on $name"
}

# A figure in one case's log
proc logged {name case figure} {
    single [printed_all [log_of $name $case] $figure] "$figure in the $name $case log"
}

# The value of a meas line, which goes on to give its range
proc measured {name case figure} {
    set found [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S+)" [log_of $name $case]]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$name $case measured no single $figure"
    }
    return [lindex $found 1]
}

proc error_lines {log} {
    return [lsearch -all -inline -regexp [split $log \n] {(?i)^\s*error}]
}

# The runner's message for a set that should fail, or a note that it
# did not
proc refusal {name} {
    global results
    lassign [dict get $results $name] status output
    if {!$status} {
        return "the runner passed $name: [join [split $output \n] {, }]"
    }
    return $output
}

# HAND VALUES
set cases {mid span_low span_high low high}

proc hand_fc {name case} {
    global tuning_sets
    return [dict get $tuning_sets $name $case fc]
}

proc hand_span {name} {
    expr {double([hand_fc $name span_high]) / [hand_fc $name span_low]}
}

# Relative error of a printed figure, or a message when it lies further
# from the hand value than the tolerance
proc off_by {label measured hand tolerance} {
    set off [expr {$measured / $hand - 1}]
    if {abs($off) > $tolerance} {
        return [format "%s: %.6g against %.6g (%+.3f %%)" $label $measured $hand [expr {100 * $off}]]
    }
    return $off
}

# Largest error over the checks, printed, or the checks that failed
proc worst {label checks} {
    set misses [lsearch -all -inline -not -regexp $checks {^[-+0-9.e]+$}]
    if {[llength $misses] > 0} {
        return $misses
    }
    set largest [tcl::mathfunc::max {*}[lmap off $checks {expr {abs($off)}}]]
    puts [format "tuning_bench: %s, largest error %.3f %%" $label [expr {100 * $largest}]]
    return 1
}

set edge_sets {outside inside outside_top inside_top}

# TUNING
test tuning-fit-hand {every fc the runner returns for the edge sets lies within 1 % of 1/(2 pi Rfb C) (the largest error is printed)} -body {
    set checks {}
    foreach name $edge_sets {
        foreach case $cases {
            lappend checks [off_by "$name $case" [printed $name fc_${case}_mhz] [hand_fc $name $case] 0.01]
        }
    }
    worst "fc against 1/(2 pi Rfb C) on 20 cases" $checks
} -result 1

test tuning-fit-clean {for the edge sets the runner returns one line a case and the span, and no case log holds an error line} -body {
    lmap name $edge_sets {
        set errors 0
        foreach case $cases {
            incr errors [llength [error_lines [log_of $name $case]]]
        }
        list $errors [lsort [lmap line [split [output_of $name] \n] {lindex $line 0}]]
    }
} -result [lrepeat 4 {0 {fc_high_mhz fc_low_mhz fc_mid_mhz fc_span_high_mhz fc_span_low_mhz span}}]

test tuning-drift-margin {the start tail of the 3 MHz first-order case stays under the drift limit (the fraction is printed)} -body {
    set half [expr {[dict get $settings window] / 2}]
    set limit [expr {2 * [dict get $settings steady] * $pi * [dict get $settings low] * $half ** 2
        * [dict get $settings amplitude] * [logged outside_top low low_gain]}]
    set drift [expr {abs([measured outside_top low mean_b] - [measured outside_top low mean_a])}]
    puts [format "tuning_bench: start tail of the 3 MHz case at %.2f of the drift limit" [expr {$drift / $limit}]]
    expr {$drift < $limit}
} -result 1

test tuning-cutoff-edges {a cutoff 1.5 % past and 1.5 % short of 9.5 and 10.5 MHz lands on its own side} -body {
    list [expr {[printed outside fc_mid_mhz] < $cutoff_low}] \
        [expr {[printed inside fc_mid_mhz] >= $cutoff_low}] \
        [expr {[printed inside_top fc_mid_mhz] <= $cutoff_high}] \
        [expr {[printed outside_top fc_mid_mhz] > $cutoff_high}]
} -result {1 1 1 1}

test tuning-reach-edges {fc_low and fc_high 1.5 % either side of 10 MHz land on their own side} -body {
    list [expr {[printed outside fc_low_mhz] > $reach}] \
        [expr {[printed inside fc_low_mhz] <= $reach}] \
        [expr {[printed outside fc_high_mhz] < $reach}] \
        [expr {[printed inside fc_high_mhz] >= $reach}]
} -result {1 1 1 1}

test tuning-span-edges {a span 1.5 % short of and 1.5 % past 1.4 lands on its own side} -body {
    list [expr {[printed outside span] < $span_min}] [expr {[printed inside span] >= $span_min}]
} -result {1 1}

test tuning-span-order {the span is fc(span_high) over fc(span_low) within 1 %, with the larger fc in either case} -body {
    set checks {}
    foreach name $edge_sets {
        lappend checks [off_by "$name span" [printed $name span] [hand_span $name] 0.01]
    }
    list [worst "span against the hand ratio" $checks] \
        [expr {[printed outside_top span] < 1}] [expr {[printed inside_top span] > 1}]
} -result {1 1 1}

test tuning-case-clock {each case runs at its own duty cycle and trim code} -body {
    set found {}
    set full [expr {$vdd * [dict get $settings window]}]
    foreach {case m code} [atisr::emit::tuning_cases $design $sizes] {
        set duty [expr {[measured inside $case duty_$case] / $full}]
        set read 0
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            set level [expr {[measured inside $case bit${bit}_$case] / $full}]
            if {abs($level - round($level)) > 1e-3} {
                error "$case: trim bit $bit sits at [expr {$level * $vdd}] V"
            }
            incr read [expr {round($level) << $bit}]
        }
        if {abs($duty - $m) > 1e-3 || $read != $code} {
            lappend found "$case: duty [format %.5f $duty] code $read against $m and $code"
        }
    }
    set found
} -result {}

# FAULTS
# The figures that failed cases printed and the cases whose log has no
# error line naming them with the expected words
proc failed_cleanly {name cases words} {
    set wrong {}
    foreach case $cases {
        set log [log_of $name $case]
        if {[llength [printed_all $log fc_${case}_mhz]] > 0} {
            lappend wrong "$name printed fc_${case}_mhz"
        }
        if {[lsearch -regexp [error_lines $log] "\\m$case\\M.*$words"] < 0} {
            lappend wrong "$name has no error line that $case $words"
        }
    }
    return $wrong
}

# Whether the runner failed on a set, naming a case of its own log
proc refused {name} {
    set message [refusal $name]
    if {![regexp {the (\w+) case failed} $message -> case]} {
        return $message
    }
    return [expr {[llength [error_lines [log_of $name $case]]] > 0}]
}

test tuning-no-low-tone {with the low tone removed every case reports a missing tone and no figure, and the runner fails} -body {
    list [failed_cleanly no_low $cases "lacks a tone"] [refused no_low]
} -result {{} 1}

test tuning-no-high-tone {with the high tone removed every case reports a missing tone and no figure, and the runner fails} -body {
    list [failed_cleanly no_high $cases "lacks a tone"] [refused no_high]
} -result {{} 1}

test tuning-short-tone {a tone 2 % off its amplitude reads as missing, one 0.5 % off leaves fc within 1 %} -body {
    list [failed_cleanly faults_c {span_low span_high} "lacks a tone"] \
        [worst "fc with a tone 0.5 % off" [lmap case {low high} {
            off_by "faults_c $case" [logged faults_c $case fc_${case}_mhz] [hand_fc faults_c $case] 0.01
        }]]
} -result {{} 1}

test tuning-unsettled {an exponential added at the output leaves its case unsettled with no figure} -body {
    concat [failed_cleanly faults_a mid "not settled"] [failed_cleanly faults_b span_high "not settled"] \
        [refused faults_a] [refused faults_b]
} -result {1 1}

test tuning-ramp {a ramp added at the output leaves its case unsettled with no figure} -body {
    list [failed_cleanly faults_c mid "not settled"] [refused faults_c]
} -result {{} 1}

test tuning-no-fit {a gain that rises, or falls faster than first order, leaves its case with no fit and no figure} -body {
    concat [failed_cleanly faults_a span_low "fit no first-order"] \
        [failed_cleanly faults_b {low high} "fit no first-order"]
} -result {}

test tuning-span-failed {the runner returns nothing when either span case failed, and the other case logs still print within 1 %} -body {
    set checks {}
    foreach {name case} {faults_a low faults_a high faults_a span_high faults_b mid faults_b span_low} {
        lappend checks [off_by "$name $case" [logged $name $case fc_${case}_mhz] [hand_fc $name $case] 0.01]
    }
    list [lindex [dict get $results faults_a] 0] [lindex [dict get $results faults_b] 0] \
        [worst "fc beside the failed cases" $checks]
} -result {1 1 1}

# RUNNER
test tuning-runner-decks {each case runs as SIGNOFF_DIR/CASE/run.sp, the title, the header and the netlist first, then the rest of its deck} -body {
    set wrong {}
    foreach case $cases {
        set deck [read_text [file join $folder runs outside $case run.sp]]
        set source [split [read_text [file join $folder decks outside $case.sp]] \n]
        set expected [linsert $source 1 ".include \"[file normalize $header]\"" \
            ".include \"[file normalize $netlist]\""]
        if {$deck ne [join $expected \n]} {
            lappend wrong $case
        }
    }
    set wrong
} -result {}

test tuning-runner-span {the span is the returned fc_span_high_mhz over fc_span_low_mhz, above 1 or below it} -body {
    lmap name $edge_sets {
        set ratio [expr {[printed $name fc_span_high_mhz] / [printed $name fc_span_low_mhz]}]
        list [expr {abs([printed $name span] / $ratio - 1) < 1e-8}] [expr {[printed $name span] > 1}]
    }
} -result {{1 1} {1 1} {1 0} {1 1}}

# Message of a runner call that should fail before ngspice runs, or
# what went wrong instead
proc refused_early {folder_of_decks environment} {
    global run_calls
    set before [llength $run_calls]
    if {![catch {atisr::runner::tuning $folder_of_decks $environment} message]} {
        return "passed"
    }
    if {[llength $run_calls] != $before} {
        return "ran ngspice, then: $message"
    }
    return $message
}

test tuning-runner-unset {the runner fails with SIGNOFF_HEADER or SIGNOFF_NETLIST unset or empty} -body {
    set found {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set environment [environment unset]
        lappend found [regexp "$name is not set" [refused_early $plain_folder [dict remove $environment $name]]] \
            [regexp "$name is not set" [refused_early $plain_folder [dict replace $environment $name ""]]]
    }
    set found
} -result {1 1 1 1}

test tuning-runner-unreadable {the runner fails with SIGNOFF_HEADER or SIGNOFF_NETLIST naming no file} -body {
    set missing [file join $folder no_such_file.sp]
    lmap name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        regexp "cannot read $name" [refused_early $plain_folder [environment unreadable $name $missing]]
    }
} -result {1 1}

test tuning-runner-missing-deck {the runner fails when the folder lacks any one case deck} -body {
    lmap case $cases {
        set partial [file join $folder decks without_$case]
        file delete -force $partial
        file copy $plain_folder $partial
        file delete [file join $partial $case.sp]
        regexp "has no $case.sp" [refused_early $partial [environment without_$case]]
    }
} -result {1 1 1 1 1}

test tuning-runner-twice {the runner fails when a case prints its figure twice} -body {
    list [llength [printed_all [log_of twice mid] fc_mid_mhz]] \
        [regexp {the mid case printed fc_mid_mhz more than once} [refusal twice]]
} -result {2 1}

test tuning-runner-garbled {the runner fails on a figure line it cannot read} -body {
    regexp {the span_low case failed: cannot read fc_span_low_mhz} [refusal garbled]
} -result 1

test tuning-runner-negative {the runner fails on a figure below zero} -body {
    regexp {the high case printed fc_high_mhz = -11} [refusal negative]
} -result 1

test tuning-runner-ngspice-failed {the runner fails when an ngspice run exits with an error, and returns nothing} -body {
    regexp {the \w+ case (failed|left no output)|ngspice failed} [refusal broken]
} -result 1

test tuning-runner-jobs {each runner call ran its five cases at once} -body {
    lsort -unique $run_calls
} -result {{5 5}}

# TIME CONSTANTS
proc hand_tau {name phase} {
    global tau_decks farads
    expr {1e9 * [lindex [dict get $tau_decks $name] $phase-1] * $farads}
}

proc tau_printed {name figure} {
    single [printed_all [tau_log $name] $figure] "$figure in $name"
}

test tau-bench-hand {tau1 and tau2 lie within 0.2 % of R1 C and R2 C (the largest error is printed)} -body {
    set checks {}
    foreach name {tau_up tau_down} {
        foreach phase {1 2} {
            lappend checks [off_by "$name tau$phase" [tau_printed $name tau${phase}_ns] [hand_tau $name $phase] 0.002]
        }
    }
    worst "tau against R C" $checks
} -result 1

test tau-bench-ratio {tau_ratio is tau1 over tau2, with tau1 from the clock-high sweep, above and below 1} -body {
    set found {}
    foreach name {tau_up tau_down} {
        set ratio [expr {[tau_printed $name tau1_ns] / [tau_printed $name tau2_ns]}]
        lappend found [expr {abs([tau_printed $name tau_ratio] / $ratio - 1) < 1e-4}]
    }
    lappend found [expr {[tau_printed tau_up tau_ratio] > 1}] [expr {[tau_printed tau_down tau_ratio] < 1}]
} -result {1 1 1 1}

test tau-bench-no-crossing {a sweep with no -3 dB crossing prints an error line and no tau of its own, and no ratio} -body {
    set found {}
    foreach {name missing kept phase} {tau_no_high tau1_ns tau2_ns 2 tau_no_low tau2_ns tau1_ns 1} {
        lappend found [expr {[llength [error_lines [tau_log $name]]] > 0}] \
            [llength [printed_all [tau_log $name] $missing]] \
            [llength [printed_all [tau_log $name] tau_ratio]] \
            [expr {abs([tau_printed $name $kept] / [hand_tau $name $phase] - 1) < 0.002}]
    }
    set found
} -result {1 0 0 1 1 0 0 1}

test tau-bench-false-point {a flat gain more than 0.5 dB from G, above or below, prints an error line, and one within it none} -body {
    lmap name {tau_g_in_high tau_g_in_low tau_g_out_high tau_g_out_low} {
        expr {[llength [error_lines [tau_log $name]]] > 0}
    }
} -result {0 0 1 1}

cleanupTests
