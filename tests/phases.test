source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tech characterise phases decks.tcl]

set pdk $env(PDK_ROOT)
set design_path [file join $root designs sw2r.tcl]
set design [atisr::size::load_design $design_path]
set conditions [atisr::size::conditions $design]
set corners [dict get $design corners]
set clock_hz [dict get $design clock_hz]

# A gap deck's log, crossings in ns from the start of the measured
# period (30 ns). Set 2 turns off by 0.20, set 1 on at 0.35, set 1 off by
# 5.20 and set 2 on at 5.38.
proc gap_log {args} {
    set times [dict merge {
        phi2_fall 0.20 phi2b_rise 0.15 phi1_rise 0.40 phi1b_fall 0.35
        phi1_fall 5.20 phi1b_rise 5.15 phi2_rise 5.40 phi2b_fall 5.38
    } $args]
    set lines {}
    dict for {name time} $times {
        lappend lines [format "%-20s=  %e" $name [expr {30e-9 + 1e-9 * $time}]]
    }
    lappend lines [format "%-20s=  %e" supply 2.4e-4]
    return [join $lines \n]
}

proc gap {args} {
    global clock_hz
    phases::gap_figures [gap_log {*}$args] $clock_hz 0.5
}

proc ps {figures keys} {
    lmap key $keys {format %.1f [expr {1e12 * [dict get $figures $key]}]}
}

proc vg_log {volts imag} {
    return "inn_volts = $volts\nvg_imag = $imag"
}

# GAP FIGURES
test phases-gap {on times, gap and both separations of a clean period} -body {
    set figures [gap]
    list [ps $figures {on1 on2 gap to_1 to_2 separation}] [dict get $figures tightest]
} -result {{4800.0 4800.0 200.0 150.0 180.0 150.0} to_1}

test phases-gap-tightest-second {the second transition is the least when it is the shorter} -body {
    set figures [gap phi1b_fall 0.39]
    list [ps $figures {to_1 to_2 separation}] [dict get $figures tightest]
} -result {{190.0 180.0 180.0} to_2}

test phases-off-phi-last {a set is off at its phi falling when phib rises first} -body {
    ps [gap phi2_fall 0.20 phi2b_rise 0.15] to_1
} -result 150.0

test phases-off-phib-last {a set is off at its phib rising when phi falls first} -body {
    ps [gap phi2_fall 0.15 phi2b_rise 0.25] to_1
} -result 100.0

test phases-on-phib-first {a set is on at its phib falling when that comes first} -body {
    ps [gap phi1_rise 0.40 phi1b_fall 0.35] to_1
} -result 150.0

test phases-on-phi-first {a set is on at its phi rising when that comes first} -body {
    ps [gap phi1_rise 0.30 phi1b_fall 0.36] to_1
} -result 100.0

test phases-second-off-order {at the second transition the later of phi1 falling and phi1b rising counts, in either order} -body {
    list [ps [gap phi1_fall 5.20 phi1b_rise 5.25] to_2] [ps [gap phi1_fall 5.25 phi1b_rise 5.20] to_2]
} -result {130.0 130.0}

test phases-second-on-order {at the second transition the earlier of phi2 rising and phi2b falling counts, in either order} -body {
    list [ps [gap phi2_rise 5.30 phi2b_fall 5.38] to_2] [ps [gap phi2_rise 5.38 phi2b_fall 5.30] to_2]
} -result {100.0 100.0}

test phases-overlap {phi1 rising before phi2 falls gives a negative separation} -body {
    set figures [gap phi1_rise 0.10 phi1b_fall 0.12]
    list [ps $figures {to_1 separation}] [dict get $figures tightest]
} -result {{-100.0 -100.0} to_1}

test phases-on-unequal {phi1 high longer than phi2 moves the gap, not the sum} -body {
    ps [gap phi1_fall 5.25 phi1b_rise 5.20] {on1 on2 gap}
} -result {4850.0 4800.0 175.0}

# READING
test phases-missing-crossing {a crossing the log does not give fails} -body {
    phases::gap_figures [join [lrange [split [gap_log] \n] 0 end-2] \n]\nsupply=2.4e-4 $clock_hz 0.5
} -returnCodes error -result {atisr: the deck printed no phi2b_fall}

test phases-failed-measure {a measurement that ngspice could not make fails} -body {
    set log [string map {"phi2b_fall" "Error: measure  phi2b_fall  when(WHEN) : out of interval\nx"} [gap_log]]
    phases::gap_figures $log $clock_hz 0.5
} -returnCodes error -result {atisr: the deck reports: Error: measure  phi2b_fall  when(WHEN) : out of interval}

test phases-garbled {a garbled crossing fails} -body {
    phases::gap_figures [string map {e-08 e-08x} [gap_log]] $clock_hz 0.5
} -returnCodes error -match glob -result {atisr: cannot read phi2_fall from "phi2_fall*=*3.020000e-08x"}

test phases-unparsed {a crossing line with more after its value fails} -body {
    phases::gap_figures "[gap_log]\nphi1_rise = 3.04e-08 at= 3.04e-08" $clock_hz 0.5
} -returnCodes error -result {atisr: cannot read phi1_rise from "phi1_rise = 3.04e-08 at= 3.04e-08"}

test phases-outside {a crossing past the measured period fails} -body {
    gap phi2_rise 10.05
} -returnCodes error -result {phases: phi2_rise at 4.005000e-08 s lies outside the measured period}

test phases-before {a crossing before the measured period fails} -body {
    gap phi2b_rise -0.05
} -returnCodes error -match glob -result {phases: phi2b_rise at * s lies outside the measured period}

test phases-order {a phase that falls before it rises fails} -body {
    gap phi1_rise 5.30
} -returnCodes error -result {phases: phi1_fall comes before phi1_rise}

test phases-no-supply {a generator that draws nothing fails} -body {
    phases::gap_figures [string map {2.400000e-04 0.0} [gap_log]] $clock_hz 0.5
} -returnCodes error -result {phases: the generator draws 0.0 A}

# VG FIGURE
test phases-vg {C from the imaginary part of v(inn) at 10 MHz} -body {
    format %.2f [expr {1e15 * [phases::vg_farads [vg_log 0.9003 -2.51801e+04] 1.8]}]
} -result 632.07

test phases-vg-unbalanced {inn more than 10 mV from vdd/2 fails, unless out is held} -body {
    list [catch {phases::vg_farads [vg_log 0.8675 -2.874e+04] 1.8} message] $message \
        [format %.1f [expr {1e15 * [phases::vg_farads [vg_log 0.8675 -2.874e+04] 1.8 0]}]]
} -result {1 {phases: inn sits -32.5 mV from vdd/2} 553.8}

test phases-vg-sign {an imaginary part that is not negative fails} -body {
    phases::vg_farads [vg_log 0.9 2.5e+04] 1.8
} -returnCodes error -result {phases: v(inn) has an imaginary part of 2.5e+04 V, not that of a capacitance}

test phases-vg-missing {a log without the AC figure fails} -body {
    phases::vg_farads "inn_volts = 0.9" 1.8
} -returnCodes error -result {atisr: the deck printed no vg_imag}

# PICKS
test phases-greatest-order {the greatest value wins in either order} -body {
    list [phases::greatest {tt 632e-15 cold 685e-15}] [phases::greatest {cold 685e-15 tt 632e-15}]
} -result {cold cold}

test phases-least-order {the least value wins in either order} -body {
    list [phases::least {fast 78e-12 ff_cold_low 74e-12}] [phases::least {ff_cold_low 74e-12 fast 78e-12}]
} -result {ff_cold_low ff_cold_low}

test phases-pick-empty {no values fails} -body {
    phases::least {}
} -returnCodes error -result {phases: no values to compare}

test phases-pick-nan {a value that is not a number fails} -body {
    phases::greatest {tt 632e-15 cold nan}
} -returnCodes error -result {phases: cold "nan" is not a number}

test phases-choice-order {the smallest passing chain is chosen whatever order the counts come in} -body {
    list [phases::stage_choice {1 {tt {separation 40e-12}} 3 {tt {separation 60e-12}} 5 {tt {separation 90e-12}}}] \
        [phases::stage_choice {5 {tt {separation 90e-12}} 3 {tt {separation 60e-12}} 1 {tt {separation 40e-12}}}]
} -result {3 3}

test phases-choice-worst-run {a chain passes only if its least separation does, in either order of its runs} -body {
    list [phases::stage_choice {3 {tt {separation 60e-12} fast {separation 45e-12}} 5 {tt {separation 90e-12}}}] \
        [phases::stage_choice {3 {fast {separation 45e-12} tt {separation 60e-12}} 5 {tt {separation 90e-12}}}]
} -result {5 5}

test phases-choice-limit {a separation of exactly 50 ps passes} -body {
    phases::stage_choice {1 {tt {separation 49.9e-12}} 3 {tt {separation 50e-12}}}
} -result 3

test phases-choice-none {no passing chain fails} -body {
    phases::stage_choice {1 {tt {separation 40e-12}} 3 {tt {separation -10e-12}}}
} -returnCodes error -result {phases: no delay chain separates the sets by 50 ps everywhere}

# SCRATCH BUILD
# The design is sized and emitted once into a scratch build, so that the
# runs do not hang on what make last built.
proc live_build {} {
    global root design_path live_build
    if {![info exists live_build]} {
        set folder [makeDirectory phases_build]
        set atisr [file join $root bin atisr]
        exec tclsh $atisr size $design_path -o [file join $folder sw2r sizes.tcl] 2>@1
        exec tclsh $atisr emit $design_path -o $folder 2>@1
        set live_build $folder
    }
    return $live_build
}

# DECKS
test phases-deck-gap {the gap deck measures the fourth period from a clock of 20 ps edges} -body {
    set text [phases::gap_deck $pdk [dict get $conditions tt] [file join [live_build] cells] $clock_hz 0.2]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -inline $lines vclk*] [lsearch -inline $lines {meas tran phi1_rise *}] \
        [lsearch -inline $lines tran*] [expr {[lsearch -exact $lines "set num_threads=1"] >= 0}]
} -result {{* phase generator at tt, 1.80 V, 27 C, m = 0.2} {vclk clk 0 pulse(0 {vdd} 0 20e-12 20e-12 1.98e-09 1e-08)} {meas tran phi1_rise when v(phi1)=0.9 rise=1 td=3e-08} {tran 1p 4e-08 0 50e-12} 1}

test phases-deck-duty {a duty cycle outside 0 to 1 fails} -body {
    phases::gap_deck $pdk [dict get $conditions tt] [file join [live_build] cells] $clock_hz 1.0
} -returnCodes error -result {phases: duty cycle 1.0 is not between 0 and 1}

test phases-deck-state {an unknown switch state fails} -body {
    phases::vg_deck $pdk [dict get $corners tt] [file join [live_build] cells] shut
} -returnCodes error -result {phases: switch state shut is not open, closed or held}

test phases-deck-cells {a folder without the cells fails} -body {
    phases::gap_deck $pdk [dict get $conditions tt] [makeDirectory phases_empty] $clock_hz 0.5
} -returnCodes error -match glob -result {phases: no cell inv in *phases_empty (run atisr size and atisr emit first)}

test phases-deck-kit {a kit section that does not exist fails} -body {
    phases::vg_deck $pdk {process nokit vdd 1.80 temp 27 res nom cap nom} [file join [live_build] cells] open
} -returnCodes error -result {atisr: no kit models for corner nokit, res nom, cap nom}

# LIVE RUNS
proc write_deck {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Every gap deck at m = 0.5 and every open vg deck, in one parallel run.
# A run that fails fails every case that reads it.
proc live {} {
    global pdk conditions corners clock_hz live
    if {![info exists live]} {
        set live [catch {
            set cells [file join [live_build] cells]
            set folder [makeDirectory phases_runs]
            set decks [dict create]
            dict for {name corner} $conditions {
                dict set decks [write_deck [file join $folder gap_$name.cir] \
                    [phases::gap_deck $pdk $corner $cells $clock_hz 0.5]] [list gap $name]
            }
            dict for {name corner} $corners {
                dict set decks [write_deck [file join $folder vg_$name.cir] \
                    [phases::vg_deck $pdk $corner $cells open]] [list vg $name]
            }
            set logs [atisr::ngspice::run [dict keys $decks] 4]
            set figures [dict create]
            dict for {deck run} $decks {
                lassign $run kind name
                if {$kind eq "gap"} {
                    dict set figures gap $name [phases::gap_figures [dict get $logs $deck] $clock_hz 0.5]
                } else {
                    dict set figures vg $name [phases::vg_farads [dict get $logs $deck] \
                        [dict get $corners $name vdd]]
                }
            }
            set figures
        } result options]
        lappend live $result $options
    }
    lassign $live status result options
    if {$status} {
        return -options $options $result
    }
    return $result
}

dict for {name corner} $conditions {
    test phases-live-gap-$name "the gap at $name lies within 3 ps of the design's gap_s" -body {
        set measured [dict get [live] gap $name gap]
        set budget [dict get $design gap_s $name]
        if {abs($measured - $budget) > 3e-12} {
            return "[format %.1f [expr {1e12 * $measured}]] ps against [format %.0f [expr {1e12 * $budget}]]"
        }
    } -result {}
}

test phases-live-separation {the sets are apart by 50 ps or more at every condition} -body {
    set short {}
    dict for {name figures} [dict get [live] gap] {
        if {[dict get $figures separation] < $phases::separation_min} {
            lappend short $name [format %.1f [expr {1e12 * [dict get $figures separation]}]]
        }
    }
    set short
} -result {}

dict for {name corner} $corners {
    test phases-live-vg-$name "the open-switch capacitance at vg at $name is no more than vg_farads" -body {
        set measured [dict get [live] vg $name]
        if {$measured > [dict get $design vg_farads]} {
            return "[format %.1f [expr {1e15 * $measured}]] fF"
        }
    } -result {}
}

test phases-live-clock {the tt clock and driver current lies within 20 % of the sizing's clock term} -body {
    set sizes [atisr::emit::load_sizes [file join [live_build] sw2r sizes.tcl] $design $design_path]
    set term [expr {[dict get $sizes opamp supply_amps tt] - [dict get $sizes opamp opamp_amps]}]
    set measured [dict get [live] gap tt supply]
    if {abs($measured / $term - 1) > 0.2} {
        return "[format %.1f [expr {1e6 * $measured}]] uA against [format %.1f [expr {1e6 * $term}]] uA"
    }
} -result {}

test phases-live-nokit {a run whose models cannot be read fails} -body {
    set folder [makeDirectory phases_runs]
    set deck [write_deck [file join $folder nokit.cir] [phases::gap_deck [file join $pdk nokit] \
        [dict get $conditions tt] [file join [live_build] cells] $clock_hz 0.5]]
    atisr::ngspice::run [list $deck] 1
} -returnCodes error -result {atisr: ngspice failed on nokit.cir}

cleanupTests
