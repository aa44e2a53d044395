#!/usr/bin/env tclsh
# Second methods for the cutoff that the tuning bench reads from the
# emitted Switched-2R integrator. Usage: run.tcl ?-jobs N?

set study tuning_methods
set study_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $study_dir] study.tcl]
set design_path [file join $root designs sw2r.tcl]
set started [clock milliseconds]

set jobs [jobs_argument $argv 3]

# SETTINGS
set reltol 1e-4
set max_step 1e-9
set fine_reltol 1e-5
set fine_max_step 0.25e-9
set settle 250e-9
set early_shift 100e-9
set low_tone 1e6
set fine_tone 10e6
set step_volts 0.1
set start_periods 20
set step_periods 20
set level_limit 0.05
set clocked_limit 0.3
set settled_limit 1e-3
set corner_db 3.0103
set agree 0.01
set predict_agree 0.03

# Tones a direct set places around the bench's figure, as ratios to it
set targets {0.85 0.91 0.96 1.01 1.06 1.12}
set largest_denominator 25

# Cases of the tuning bench that this study reads
set case_settings {
    mid  {m 0.5 code nominal}
    low  {m 0.2 code full}
    high {m 0.8 code 0}
}
set bench_runs {mid tt high tt high cold_high_rc low fast high fast low cold_high_rc}
set direct_runs {mid tt high tt high cold_high_rc}
set predict_runs {mid tt low fast high fast low cold_high_rc high cold_high_rc}

proc percent {value reference} {
    return [expr {100.0 * ($value / $reference - 1)}]
}

# Seconds of CPU of this process and of the ngspice runs it has reaped
proc cpu_seconds {} {
    set text [read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $text [string last ) $text]+1 end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / double($::clock_ticks)}]
}
if {[catch {exec getconf CLK_TCK} clock_ticks] || ![string is integer -strict $clock_ticks]} {
    fail "getconf CLK_TCK gives no clock tick rate"
}

# SIZES AND CELLS
set sizes_path [sized_run $design_path]
source $sizes_path
set design [atisr::size::load_design $design_path]
set tech [atisr::size::load_tech $atisr::size::root [dict get $design kit]]
set clock_hz [dict get $design clock_hz]
set period [expr {1.0 / $clock_hz}]
set tuning $atisr::emit::tuning
set amplitude [dict get $tuning amplitude]
set nominal [dict get $sizes trim nominal]
set full [atisr::emit::full_code $sizes]
set cells [file join $run_root cells]
set benches [file join $run_root benches]

proc case_code {case} {
    global case_settings nominal full
    set code [dict get $case_settings $case code]
    return [dict get [dict create nominal $nominal full $full 0 0] $code]
}

proc case_m {case} {
    return [dict get $::case_settings $case m]
}

# CPU OF A RUN
# ngspice's own analysis time counts the time spent waiting for a core,
# so each deck ends by reading its ngspice's user and system ticks from
# /proc through a shell.
set cpu_script [file join $run_root cpu.sh]
write_file $cpu_script {pid=$$
while [ "$pid" -gt 1 ]; do
    read -r line < /proc/$pid/stat
    set -- ${line##*) }
    case "$line" in
        *"(ngspice)"*) echo "cpu_ticks = $((${12} + ${13}))"; exit 0;;
    esac
    pid=$2
done
echo "error: no ngspice process above the shell"
}

proc closing_lines {} {
    return [list "rusage everything" "shell sh $::cpu_script"]
}

# HEADERS
# One a corner: the kit, the temperature, the supply, the bench's load
# parameters and every emitted cell.
set headers [dict create]
foreach corner_name [lsort -unique [concat tt [lmap {case corner} $bench_runs {set corner}]]] {
    set corner [dict get $design corners $corner_name]
    set lines [list \
        "* $corner_name: [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C" \
        [atisr::ngspice::kit_library $env(PDK_ROOT) $corner] \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] rload=[number [dict get $design load_ohms]] cload=[number [dict get $design load_farads]]"]
    foreach path [lsort [glob -directory $cells *.spice]] {
        lappend lines ".include \"$path\""
    }
    set path [file join $run_root headers $corner_name.sp]
    file mkdir [file dirname $path]
    write_file $path "[join $lines \n]\n"
    dict set headers $corner_name $path
}

# DECKS
# Every deck sits in a folder of its own and is known by its name.
set decks [dict create]

proc add_deck {name kind text attributes} {
    global run_root decks
    set folder [file join $run_root decks $name]
    file mkdir $folder
    set path [file join $folder $name.sp]
    write_file $path $text
    dict set decks $name [dict merge $attributes [dict create kind $kind path $path]]
}

proc before_endc {text lines what} {
    set count [regexp -all -line {^\.endc$} $text]
    if {$count != 1} {
        fail "$what holds $count .endc lines, not one"
    }
    set at [string first "\n.endc\n" $text]
    return "[string range $text 0 $at][join $lines \n][string range $text $at end]"
}

# The bench's own deck with the corner's header after its first line, as
# the runner writes it. The held decks hold the clock at one level with
# the bench's lines otherwise untouched. The lines added before .endc
# read the output's mean over the last tone window, from its start to the
# end of the last transient, whether or not the confirming tone ran.
proc bench_text {case corner_name {held {}}} {
    global benches headers
    set text [read_text [file join $benches tuning $case.sp]]
    set first [string first \n $text]
    set text "[string range $text 0 $first].include \"[dict get $headers $corner_name]\"\n[string range $text $first+1 end]"
    if {$held ne ""} {
        set count [regsub -line {^(alter @vunit\[pulse\] = \[ )0 1 } $text "\\1$held $held " text]
        if {$count != 1} {
            fail "the $case deck holds $count clock alters, not one"
        }
    }
    set checks [list \
        "let out_ac = v(out) - v(cm)" \
        "let window_end = vecmax(time)" \
        "meas tran window_mean avg out_ac from=\$&t1 to=\$&window_end" \
        "let window_level = window_mean" \
        "print window_level" \
        {*}[closing_lines]]
    return [before_endc $text $checks "the $case deck"]
}

proc source_lines {corner_name case} {
    global design sizes tuning clock_hz
    set pulse [string trim [atisr::emit::clock_pulse [case_m $case] $clock_hz \
        [dict get $tuning edge] [dict get $tuning delay]] {[] }]
    return [list \
        ".include \"[dict get $::headers $corner_name]\"" \
        {*}[atisr::emit::sw2r_supply_lines $design $sizes] \
        "vunit unit 0 pulse($pulse)"]
}

# One tone at vin over settle and a window of whole tone and clock
# periods, read by a single-bin DFT of vin and vout over the window and
# over the same window 100 ns earlier.
proc tone_text {corner_name case frequency window tolerance step} {
    global amplitude settle early_shift sizes
    set to [expr {$settle + $window}]
    set lines [list "* $case case at $corner_name: m = [case_m $case], trim code [case_code $case], one tone at [number $frequency] Hz" \
        {*}[source_lines $corner_name $case] \
        "vtone vin cm dc 0 sin(0 [number $amplitude] [number $frequency])" \
        ".option reltol=[number $tolerance] method=gear" \
        ".control" "set num_threads=1" \
        {*}[atisr::emit::code_lines $sizes [case_code $case]] \
        "tran [number $step] [number $to] 0 [number $step]" \
        [atisr::emit::nodeset_check $sizes] \
        "let tone_hz = [number $frequency]" \
        {*}[atisr::emit::tone_gain_lines tone [list \
            main [number $settle] [number $to] \
            early [number [expr {$settle - $early_shift}]] [number [expr {$to - $early_shift}]]]] \
        "let out_ac = v(out) - v(cm)" \
        "let op_level = out_ac\[0\]" \
        "meas tran window_mean avg out_ac from=[number $settle] to=[number $to]" \
        "let window_level = window_mean" \
        "print gain_main gain_early op_level window_level" \
        {*}[closing_lines] ".endc" ".end"]
    return "[join $lines \n]\n"
}

# A held step at vin at a clock edge. The output falls by about 100 mV
# once the clock starts, so the step waits start_periods for that to die
# away. The means of vout over the period before the step and the last of
# step_periods after it give the gain of the periodic circuit at DC, and
# the bench's ratio of differences, read on this settled start, its pole.
proc step_text {corner_name case} {
    global step_volts start_periods step_periods period tuning reltol max_step sizes
    set delay [dict get $tuning delay]
    set edge [dict get $tuning edge]
    set at [expr {$delay + $start_periods * $period}]
    set to [expr {$at + $step_periods * $period}]
    set lines [list "* $case case at $corner_name: m = [case_m $case], trim code [case_code $case], step of [number $step_volts] V" \
        {*}[source_lines $corner_name $case] \
        "vstep vin cm pwl(0 0 [number $at] 0 [number [expr {$at + $edge}]] [number $step_volts])" \
        ".option reltol=[number $reltol] method=gear" \
        ".control" "set num_threads=1" \
        {*}[atisr::emit::code_lines $sizes [case_code $case]] \
        "tran [number $max_step] [number $to] 0 [number $max_step]" \
        [atisr::emit::nodeset_check $sizes]]
    foreach name {before_early before after_early after} end [list \
            [expr {$at - $period}] $at [expr {$to - $period}] $to] {
        lappend lines "meas tran $name avg v(out) from=[number [expr {$end - $period}]] to=[number $end]"
    }
    for {set k 1} {$k <= 5} {incr k} {
        set from [expr {$at + $k * $period}]
        lappend lines "meas tran y$k avg v(out) from=[number $from] to=[number [expr {$from + $period}]]"
    }
    lappend lines \
        "let dc_gain = (before - after) / [number $step_volts]" \
        "let before_drift = (before - before_early) / [number $step_volts]" \
        "let after_drift = (after - after_early) / [number $step_volts]" \
        "let settled_rho = (y5 - y2) / (y4 - y1)" \
        "let settled_step_mhz = -ln(settled_rho) / (2 * pi * [number $period]) / 1e6" \
        "let out_ac = v(out) - v(cm)" \
        "let op_level = out_ac\[0\]" \
        "meas tran window_mean avg out_ac from=[number [expr {$at - $period}]] to=[number $at]" \
        "let window_level = window_mean" \
        "print dc_gain before_drift after_drift settled_rho settled_step_mhz op_level window_level" \
        {*}[closing_lines] ".endc" ".end"
    return "[join $lines \n]\n"
}

proc tau_text {} {
    global benches headers
    set text [read_text [file join $benches tau.sp]]
    set first [string first \n $text]
    set text "[string range $text 0 $first].include \"[dict get $headers tt]\"\n[string range $text $first+1 end]"
    return [before_endc $text [closing_lines] tau.sp]
}

# Tones at p/q of the clock, whose window is q clock periods and p tone
# periods
proc tone_candidates {} {
    global largest_denominator clock_hz
    set candidates {}
    for {set q 3} {$q <= $largest_denominator} {incr q} {
        for {set p 1} {3 * $p < $q && $p <= 4} {incr p} {
            if {[atisr::size::gcd $p $q] == 1} {
                lappend candidates [list [expr {$clock_hz * $p / $q}] $q]
            }
        }
    }
    return $candidates
}

proc tone_name {case corner_name frequency} {
    return [format "tone_%s_%s_%dk" $case $corner_name [expr {round($frequency / 1e3)}]]
}

proc add_tone {case corner_name frequency periods} {
    global decks period reltol max_step
    set name [tone_name $case $corner_name $frequency]
    if {![dict exists $decks $name]} {
        add_deck $name tone [tone_text $corner_name $case $frequency [expr {$periods * $period}] $reltol $max_step] \
            [dict create case $case corner $corner_name frequency $frequency]
    }
    return $name
}

# RUNS
# Each deck's end prints a line, and while decks run a line a minute
# names them.
set finished [dict create]
set logs [dict create]
rename atisr::ngspice::collect atisr::ngspice::collect_quietly
proc atisr::ngspice::collect {channel deck} {
    collect_quietly $channel $deck
    if {$channel ni [chan names]} {
        ::deck_ended $deck
    }
}

proc deck_name {path} {
    return [file rootname [file tail $path]]
}

proc deck_ended {path} {
    global finished study stage_count
    set log [dict get $atisr::ngspice::logs $path]
    dict set finished [deck_name $path] 1
    set cpu ?
    if {[regexp -line {^cpu_ticks = (\d+)$} $log -> ticks]} {
        set cpu [format %.1f [expr {$ticks / double($::clock_ticks)}]]
    }
    puts [format "%s: %s ended, %s s CPU (%d of %d)" $study [deck_name $path] $cpu \
        [dict size $finished] $stage_count]
    flush stdout
}

proc heartbeat {} {
    global study started finished
    set running {}
    foreach path [dict keys $atisr::ngspice::logs] {
        if {![dict exists $finished [deck_name $path]]} {
            lappend running [deck_name $path]
        }
    }
    puts [format "%s: %.1f min, running %s" $study [expr {([clock milliseconds] - $started) / 60000.0}] [join $running {, }]]
    flush stdout
    set ::heartbeat_event [after 60000 heartbeat]
}

proc run_stage {label names} {
    global decks jobs study logs finished stage_count run_root
    set paths [lmap name $names {dict get $decks $name path}]
    set finished [dict create]
    set stage_count [llength $paths]
    puts "$study: $label, [llength $paths] decks, $jobs at a time, in [file join $run_root decks]"
    flush stdout
    set ::heartbeat_event [after 60000 heartbeat]
    set failed [catch {atisr::ngspice::run $paths $jobs} message]
    after cancel $::heartbeat_event
    foreach name $names path $paths {
        set log ""
        if {[dict exists $atisr::ngspice::logs $path]} {
            set log [dict get $atisr::ngspice::logs $path]
        }
        write_file [file join [file dirname $path] ngspice.log] $log
        dict set logs $name $log
    }
    if {$failed} {
        fail $message
    }
}

# FIGURES
# Every figure a deck owes, its CPU time and its output levels. Any error
# line, missing or unreadable figure or missing time fails the study.
#
# The operating point, with the clock still, must sit within level_limit
# of vcm. Once the clock runs, the output's mean falls by 70 to 100 mV
# in every deck, the bench's own included, so the clocked mean is
# recorded and held only to the bench's own 0.3 V.
set cpu [dict create]
set wall [dict create]
set levels [dict create]

proc figures {name expected} {
    global logs cpu wall levels level_limit clocked_limit
    set log [dict get $logs $name]
    if {[string trim $log] eq ""} {
        fail "$name left no output"
    }
    if {[regexp -line {^.*Nodeset on non-existent node.*$} $log line]} {
        fail "$name starts from a nodeset on a missing net: [string trim $line]"
    }
    if {[catch {atisr::ngspice::figures $log $expected} found]} {
        fail "$name: $found"
    }
    if {![regexp -line {^cpu_ticks = (\d+)$} $log -> ticks]} {
        fail "$name: the log holds no CPU ticks"
    }
    dict set cpu $name [expr {$ticks / double($::clock_ticks)}]
    if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $log -> seconds]
            || ![string is double -strict $seconds]} {
        fail "$name: the log holds no elapsed time"
    }
    dict set wall $name $seconds
    set read {}
    foreach {kind level limit} [list still level $level_limit still op_level $level_limit \
            still level1 $level_limit still level2 $level_limit clocked window_level $clocked_limit] {
        if {![dict exists $found $level]} continue
        set value [dict get $found $level]
        if {abs($value) > $limit} {
            fail [format "%s: the output sits %.1f mV from vcm (%s)" $name [expr {1e3 * $value}] $level]
        }
        if {![dict exists $read $kind] || abs($value) > abs([dict get $read $kind])} {
            dict set read $kind $value
        }
    }
    if {![dict exists $read still]} {
        fail "$name: no operating point level was read"
    }
    dict set levels $name $read
    return $found
}

proc bench_figures {name case} {
    set found [figures $name [list level flat rho fc_step_mhz high_hz gain_high gain_low under_db fit_mhz \
        fc_${case}_mhz window_level]]
    if {[catch {atisr::runner::case_figure $case [dict get $::logs $name]} message]} {
        fail "$name: $message"
    }
    return $found
}

proc tone_gain {name} {
    global settled_limit
    set found [figures $name {gain_main gain_early op_level window_level}]
    dict with found {}
    if {abs($gain_early / $gain_main - 1) > $settled_limit} {
        fail [format "%s: the gain moved %.3f %% from the earlier window, so the tone has not settled" \
            $name [percent $gain_early $gain_main]]
    }
    return $gain_main
}

# First-order fit through two gains, eliminating the flat gain
proc fit_hz {low low_gain high high_gain} {
    return [expr {sqrt(($high_gain ** 2 * $high ** 2 - $low_gain ** 2 * $low ** 2)
        / ($low_gain ** 2 - $high_gain ** 2))}]
}

# The -3 dB point by interpolation of dB against log f between the two
# tones that bracket it
proc corner_hz {points flat} {
    global corner_db
    set points [lsort -real -index 0 $points]
    set below [expr {-$corner_db}]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f1 g1
        lassign $second f2 g2
        set d1 [expr {20 * log10($g1 / $flat)}]
        set d2 [expr {20 * log10($g2 / $flat)}]
        if {$d1 >= $below && $d2 < $below} {
            return [expr {exp(log($f1) + ($below - $d1) / ($d2 - $d1) * (log($f2) - log($f1)))}]
        }
    }
    error "no two tones bracket the -3 dB point: [join [lmap point $points {format %.4g/%.4f {*}$point}] {, }]"
}

# STAGE ONE
# The bench's decks, the held-clock decks, and for each direct set its
# low tone and step, with the tones at 5 and 10 MHz at the mid case.
set stage_one {}
set direct_tones [dict create]
foreach {case corner_name} $bench_runs {
    add_deck bench_${case}_$corner_name bench [bench_text $case $corner_name] \
        [dict create case $case corner $corner_name]
    lappend stage_one bench_${case}_$corner_name
}
foreach held {high low} level {1 0} {
    add_deck held_$held held [bench_text mid tt $level] [dict create held $held]
    lappend stage_one held_$held
}
add_deck held_ac ac [tau_text] {}
lappend stage_one held_ac
foreach {case corner_name} $direct_runs {
    lappend stage_one [add_tone $case $corner_name $low_tone [expr {round($clock_hz / $low_tone)}]]
    add_deck step_${case}_$corner_name step [step_text $corner_name $case] [dict create case $case corner $corner_name]
    lappend stage_one step_${case}_$corner_name
}
foreach periods {20 10} {
    set name [add_tone mid tt [expr {$clock_hz / $periods}] $periods]
    lappend stage_one $name
    dict lappend direct_tones "mid tt" $name
}
set fine_name fine_mid_tt_[expr {round($fine_tone / 1e3)}]k
add_deck $fine_name fine [tone_text tt mid $fine_tone [expr {round($clock_hz / $fine_tone) * $period}] \
    $fine_reltol $fine_max_step] [dict create case mid corner tt frequency $fine_tone]
lappend stage_one $fine_name

# The longest decks first
set order {tone_*_1000k fine_* bench_low_* bench_* held_* step_* tone_* *}
set sorted {}
foreach pattern $order {
    foreach name $stage_one {
        if {[string match $pattern $name] && $name ni $sorted} {
            lappend sorted $name
        }
    }
}
run_stage "stage one" $sorted

set bench [dict create]
foreach {case corner_name} $bench_runs {
    dict set bench $case $corner_name [bench_figures bench_${case}_$corner_name $case]
}

# STAGE TWO
# The tones of each direct set, around the bench's figure for that case,
# and the bench's own two tones of the mid case at tt one at a time
set candidates [tone_candidates]
set stage_two {}
set bench_periods [expr {round($clock_hz / [dict get $bench mid tt high_hz])}]
foreach periods [list $bench_periods [expr {2 * $bench_periods}]] {
    set name [add_tone mid tt [expr {$clock_hz / $periods}] $periods]
    dict lappend direct_tones "mid tt" $name
    if {$name ni $stage_one} {
        lappend stage_two $name
    }
}
foreach {case corner_name} $direct_runs {
    set center [expr {1e6 * [dict get $bench $case $corner_name fc_${case}_mhz]}]
    set chosen {}
    foreach target $targets {
        set goal [expr {$target * $center}]
        set ranked [lsort -real -index 0 [lmap candidate $candidates {
            list [expr {abs(log([lindex $candidate 0] / $goal))}] {*}$candidate
        }]]
        foreach entry $ranked {
            lassign $entry distance frequency periods
            if {$frequency ni $chosen} {
                lappend chosen $frequency
                set name [add_tone $case $corner_name $frequency $periods]
                dict lappend direct_tones "$case $corner_name" $name
                if {$name ni $stage_one && $name ni $stage_two} {
                    lappend stage_two $name
                }
                break
            }
        }
    }
}
run_stage "stage two" $stage_two

# PART 1 AND PART 3: DIRECT -3 dB POINTS
set direct [dict create]
foreach {case corner_name} $direct_runs {
    set key "$case $corner_name"
    set names [dict get $direct_tones $key]
    set points {}
    foreach name [lsort -unique $names] {
        lappend points [list [dict get $decks $name frequency] [tone_gain $name]]
    }
    set low_gain [tone_gain [tone_name $case $corner_name $low_tone]]
    set step [figures step_${case}_$corner_name {dc_gain before_drift after_drift settled_rho settled_step_mhz \
        op_level window_level}]
    foreach drift {before_drift after_drift} {
        if {abs([dict get $step $drift]) > $settled_limit * [dict get $step dc_gain]} {
            fail "step_${case}_$corner_name: the output moved [dict get $step $drift] of the step over the last period ($drift)"
        }
    }

    # The low tone sits on the first-order slope, so its gain is raised by
    # sqrt(1 + (f/fc)^2) at the -3 dB point that it gives, to a fixed point.
    if {[catch {
        set raw [corner_hz $points $low_gain]
        set at_dc [corner_hz $points [dict get $step dc_gain]]
        set fc $raw
        for {set pass 0} {$pass < 8} {incr pass} {
            set flat [expr {$low_gain * sqrt(1 + ($low_tone / $fc) ** 2)}]
            set fc [corner_hz $points $flat]
        }
    } message]} {
        fail "$case at $corner_name: $message"
    }
    dict set direct $key [dict create points $points low_gain $low_gain flat $flat dc_gain [dict get $step dc_gain] \
        fc $fc raw $raw at_dc $at_dc settled_step [dict get $step settled_step_mhz]]
}

set report {}
proc note {line} {
    lappend ::report $line
}

proc judged {value reference limit} {
    set off [percent $value $reference]
    return [list $off [expr {abs($off) <= 100 * $limit ? "yes" : "no"}]]
}

note "## Part 1: mid case at tt (m = 0.5, code $nominal)"
note ""
note "| Tone (MHz) | Gain | Under flat (dB) | CPU (s) |"
note "|---|---|---|---|"
set mid [dict get $direct "mid tt"]
note [format "| %.4f (low) | %.6f | %.4f | %.1f |" [expr {$low_tone / 1e6}] [dict get $mid low_gain] \
    [expr {20 * log10([dict get $mid low_gain] / [dict get $mid flat])}] \
    [dict get $cpu [tone_name mid tt $low_tone]]]
foreach point [lsort -real -index 0 [dict get $mid points]] {
    lassign $point frequency gain
    note [format "| %.4f | %.6f | %.4f | %.1f |" [expr {$frequency / 1e6}] $gain \
        [expr {20 * log10($gain / [dict get $mid flat])}] [dict get $cpu [tone_name mid tt $frequency]]]
}
set fine_gain [tone_gain $fine_name]
set coarse_gain [tone_gain [tone_name mid tt $fine_tone]]
note ""
note [format "Flat gain %.6f from the %.1f MHz tone raised by the first-order slope (%.6f as read), the step's DC gain %.6f." \
    [dict get $mid flat] [expr {$low_tone / 1e6}] [dict get $mid low_gain] [dict get $mid dc_gain]]
note [format "-3 dB point %.4f MHz, %.4f MHz on the low tone as read, %.4f MHz on the step's DC gain." \
    [expr {[dict get $mid fc] / 1e6}] [expr {[dict get $mid raw] / 1e6}] [expr {[dict get $mid at_dc] / 1e6}]]
note [format "The %.0f MHz tone at reltol %g and a %g ns step reads %.6f, %+.3f %% from reltol %g (%.1f s CPU)." \
    [expr {$fine_tone / 1e6}] $fine_reltol [expr {1e9 * $fine_max_step}] $fine_gain \
    [percent $fine_gain $coarse_gain] $reltol [dict get $cpu $fine_name]]
note ""

proc gain_at {case corner_name frequency} {
    foreach point [dict get $::direct "$case $corner_name" points] {
        if {abs([lindex $point 0] / $frequency - 1) < 1e-6} {
            return [lindex $point 1]
        }
    }
    fail "the $case set at $corner_name has no tone at $frequency Hz"
}

set mid_bench [dict get $bench mid tt]
set fits [dict create]
foreach {label periods} [list "5 and 10 MHz" 10 "the bench's tones" $bench_periods] {
    set high [expr {$clock_hz / $periods}]
    set low [expr {$high / 2}]
    dict set fits $label [fit_hz $low [gain_at mid tt $low] $high [gain_at mid tt $high]]
}
note "| Method | fc (MHz) | Against the -3 dB point (%) | Within 1 % | CPU (s) |"
note "|---|---|---|---|---|"
set reference [expr {[dict get $mid fc] / 1e6}]
note [format "| -3 dB point, single tones | %.4f | | | %.1f |" $reference \
    [tcl::mathop::+ {*}[lmap name [lsort -unique [concat [dict get $direct_tones "mid tt"] \
        [tone_name mid tt $low_tone]]] {dict get $cpu $name}]]]
foreach {label value seconds} [list \
        "bench, step (fc_step)" [dict get $mid_bench fc_step_mhz] [dict get $cpu bench_mid_tt] \
        "step on a settled start, reltol $reltol" [dict get $mid settled_step] [dict get $cpu step_mid_tt] \
        "bench figure (fc_mid)" [dict get $mid_bench fc_mid_mhz] {} \
        "single-tone fit at 5 and 10 MHz" [expr {[dict get $fits "5 and 10 MHz"] / 1e6}] {} \
        [format "single-tone fit at %.4f and %.4f MHz" [expr {[dict get $mid_bench high_hz] / 2e6}] [expr {[dict get $mid_bench high_hz] / 1e6}]] \
            [expr {[dict get $fits "the bench's tones"] / 1e6}] {}] {
    lassign [judged $value $reference $agree] off within
    note [format "| %s | %.4f | %+.2f | %s | %s |" $label $value $off $within \
        [expr {$seconds eq "" ? "" : [format %.1f $seconds]}]]
}
note [format "The bench placed its tones at %.4f and %.4f MHz (flat %.6f from its operating points, rho %.6f)." \
    [expr {[dict get $mid_bench high_hz] / 1e6}] [expr {[dict get $mid_bench high_hz] / 2e6}] \
    [dict get $mid_bench flat] [dict get $mid_bench rho]]
note ""

# PART 2: HELD CLOCK
set ac [figures held_ac {level1 level2 flat1 flat2 tau1_ns tau2_ns}]
note "## Part 2: clock held at tt (code $nominal)"
note ""
note "| Clock | AC -3 dB (MHz) | Step (MHz) | Off (%) | Bench figure (MHz) | Off (%) | Tones (MHz) | Within 1 % | CPU (s) |"
note "|---|---|---|---|---|---|---|---|---|"
foreach held {high low} phase {1 2} {
    set found [bench_figures held_$held mid]
    set reference [expr {1e3 / (2 * acos(-1) * [dict get $ac tau${phase}_ns])}]
    lassign [judged [dict get $found fc_step_mhz] $reference $agree] step_off step_within
    lassign [judged [dict get $found fc_mid_mhz] $reference $agree] fit_off fit_within
    note [format "| %s | %.4f | %.4f | %+.2f | %.4f | %+.2f | %.4f, %.4f | step %s, fit %s | %.1f |" $held $reference \
        [dict get $found fc_step_mhz] $step_off [dict get $found fc_mid_mhz] $fit_off \
        [expr {[dict get $found high_hz] / 1e6}] [expr {[dict get $found high_hz] / 2e6}] \
        $step_within $fit_within [dict get $cpu held_$held]]
}
note [format "The AC deck (%.1f s CPU) reads a flat gain of %.4f dB held high and %.4f dB held low." \
    [dict get $cpu held_ac] [dict get $ac flat1] [dict get $ac flat2]]
note ""

# PART 3: STEP BIAS IN THE HIGH CASE
note "## Part 3: high case (m = 0.8, code 0)"
note ""
note "| Corner | -3 dB (MHz) | Step (MHz) | Step bias (%) | Settled step (MHz) | Its bias (%) | Bench fit (MHz) | Fit bias (%) | Bench figure (MHz) | Figure bias (%) | Figure within 1 % | Flat | DC gain |"
note "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner_name {tt cold_high_rc} {
    set set [dict get $direct "high $corner_name"]
    set found [dict get $bench high $corner_name]
    set reference [expr {[dict get $set fc] / 1e6}]
    lassign [judged [dict get $found fc_step_mhz] $reference $agree] step_off
    lassign [judged [dict get $set settled_step] $reference $agree] settled_off
    lassign [judged [dict get $found fit_mhz] $reference $agree] fit_off
    lassign [judged [dict get $found fc_high_mhz] $reference $agree] figure_off figure_within
    note [format "| %s | %.4f | %.4f | %+.2f | %.4f | %+.2f | %.4f | %+.2f | %.4f | %+.2f | %s | %.6f | %.6f |" $corner_name $reference \
        [dict get $found fc_step_mhz] $step_off [dict get $set settled_step] $settled_off \
        [dict get $found fit_mhz] $fit_off [dict get $found fc_high_mhz] $figure_off $figure_within \
        [dict get $set flat] [dict get $set dc_gain]]
}
note ""
note "| Corner | Tone (MHz) | Gain | Under flat (dB) | CPU (s) |"
note "|---|---|---|---|---|"
foreach corner_name {tt cold_high_rc} {
    set set [dict get $direct "high $corner_name"]
    foreach point [concat [list [list $low_tone [dict get $set low_gain]]] [lsort -real -index 0 [dict get $set points]]] {
        lassign $point frequency gain
        note [format "| %s | %.4f | %.6f | %.4f | %.1f |" $corner_name [expr {$frequency / 1e6}] $gain \
            [expr {20 * log10($gain / [dict get $set flat])}] [dict get $cpu [tone_name high $corner_name $frequency]]]
    }
    note [format "| %s | -3 dB point | %.4f MHz | as read %.4f, on the DC gain %.4f | |" $corner_name \
        [expr {[dict get $set fc] / 1e6}] [expr {[dict get $set raw] / 1e6}] [expr {[dict get $set at_dc] / 1e6}]]
}
note ""

# PART 4: SIZING AGAINST THE BENCH
note "## Part 4: the sizing's prediction against the bench"
note ""
note "| Case | Corner | m | Code | Predicted (MHz) | Bench step (MHz) | Bench figure (MHz) | Off (%) | Within 3 % | CPU (s) |"
note "|---|---|---|---|---|---|---|---|---|---|"
foreach {case corner_name} $predict_runs {
    set code [case_code $case]
    set m [case_m $case]
    set predicted [expr {[atisr::size::predict $design $tech $sizes $corner_name $code $m ngspice 0] / 1e6}]
    set column [dict get {0.2 1 0.5 2 0.8 3} $m]
    set tabled {}
    foreach entry [dict get $sizes trim table $corner_name ngspice] {
        if {[lindex $entry 0] == $code} {
            set tabled [expr {[lindex $entry $column] / 1e6}]
        }
    }
    if {$tabled eq "" || abs($tabled / $predicted - 1) > 1e-9} {
        fail "the trim table's $case figure at $corner_name ($tabled) is not the prediction ($predicted)"
    }
    set found [dict get $bench $case $corner_name]
    lassign [judged [dict get $found fc_${case}_mhz] $predicted $predict_agree] off within
    note [format "| %s | %s | %s | %d | %.4f | %.4f | %.4f | %+.2f | %s | %.1f |" $case $corner_name $m $code \
        $predicted [dict get $found fc_step_mhz] [dict get $found fc_${case}_mhz] $off $within \
        [dict get $cpu bench_${case}_$corner_name]]
}
note ""

# DECKS
note "## Decks"
note ""
note "| Deck | CPU (s) | Wall (s) | Still level (mV) | Transient mean (mV) |"
note "|---|---|---|---|---|"
foreach name [lsort [dict keys $decks]] {
    if {![dict exists $levels $name]} {
        fail "$name ran but its figures were never read"
    }
    set read [dict get $levels $name]
    note [format "| %s | %.1f | %.1f | %.2f | %s |" $name [dict get $cpu $name] [dict get $wall $name] \
        [expr {1e3 * [dict get $read still]}] \
        [expr {[dict exists $read clocked] ? [format %.1f [expr {1e3 * [dict get $read clocked]}]] : "none"}]]
}
set total_cpu [tcl::mathop::+ {*}[dict values $cpu]]
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
note ""
note [format "%d decks, %.0f s of ngspice CPU, %.0f s CPU of the whole run, %.1f min of wall." \
    [dict size $decks] $total_cpu [cpu_seconds] $minutes]

set text "[join $report \n]\n"
write_file [file join $run_root results.md] $text
puts -nonewline $text
