namespace eval phases {
    variable edge 20e-12 ;# clock rise and fall
    variable settle 3 ;# periods before the measured one
    variable separation_min 50e-12
    variable vg_hz 10e6
    variable bias_ohms 1e9
    variable balance_volts 0.01 ;# inn from vdd/2 with the loop closed at DC

    # Crossings at vdd/2 in the measured period, clk rising at its start
    variable crossings {
        phi1_rise phi1_fall phi1b_rise phi1b_fall
        phi2_rise phi2_fall phi2b_rise phi2b_fall
    }

    # The tolerances are tightened instead of limiting the step to a few
    # ps. This gives the crossings to within 0.5 ps of a 1 ps step run in
    # about a tenth of its time.
    variable tolerances {step 50e-12 options {trtol=1 reltol=1e-4}}
    variable reference {step 1e-12 options {}}

    # DECK PARTS
    proc include_cells {cells names} {
        set lines {}
        foreach name $names {
            set path [file join $cells $name.spice]
            if {![file readable $path]} {
                error "phases: no cell $name in $cells (run atisr size and atisr emit first)"
            }
            lappend lines ".include \"[file normalize $path]\""
        }
        return $lines
    }

    proc head {title pdk corner} {
        set lines [list $title "* written by tech/characterise/phases/decks.tcl"]
        lappend lines [atisr::ngspice::kit_library $pdk $corner]
        lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
        return $lines
    }

    # Delay chain length of an emitted phases cell
    proc stages_of {cells} {
        set path [file join $cells phases.spice]
        if {![file readable $path]} {
            error "phases: no cell phases in $cells (run atisr size and atisr emit first)"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set count [regexp -all -line {^xd1_\d+ } $text]
        if {$count == 0} {
            error "phases: $path has no delay chain"
        }
        return $count
    }

    # GAP DECK
    # The phases cell has a supply of its own, so that vsupply carries
    # only the generator's and the drivers' current. The switch bodies sit
    # on a separate rail.
    proc gap_deck {pdk corner cells clock_hz m {accuracy {}}} {
        variable edge
        variable settle
        variable crossings
        variable tolerances
        if {$accuracy eq ""} {
            set accuracy $tolerances
        }
        if {!($m > 0 && $m < 1)} {
            error "phases: duty cycle $m is not between 0 and 1"
        }
        set period [expr {1.0 / $clock_hz}]
        set start [format %.6g [expr {$settle * $period}]]
        set stop [format %.6g [expr {($settle + 1) * $period}]]
        set width [format %.6g [expr {$m * $period - $edge}]]
        set period [format %.6g $period]
        set lines [head "* phase generator at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, m = $m" \
            $pdk $corner]
        lappend lines {*}[include_cells $cells {inv nand2 phases tgate}]
        lappend lines \
            "vsupply vdd 0 {vdd}" \
            "vrail rail 0 {vdd}" \
            "vmid mid 0 {vdd/2}" \
            "vclk clk 0 pulse(0 {vdd} 0 $edge $edge $width $period)" \
            "xphases clk phi1 phi1b phi2 phi2b vdd 0 phases" \
            "xs1 mid mid phi1 phi1b rail 0 tgate" \
            "xs2 mid mid phi2 phi2b rail 0 tgate" \
            ".control" "set num_threads=1"
        foreach option [dict get $accuracy options] {
            lappend lines "option $option"
        }
        lappend lines "tran 1p $stop 0 [dict get $accuracy step]"
        foreach name $crossings {
            lassign [split $name _] node edge_type
            lappend lines "meas tran $name when v($node)=[expr {[dict get $corner vdd] / 2.0}] $edge_type=1 td=$start"
        }
        lappend lines "meas tran mean_current avg i(vsupply) from=$start to=$stop" \
            "let supply = -mean_current" "print supply" ".endc" ".end"
        return [join $lines \n]\n
    }

    # VG DECK
    # inn is fed back from out through 1 Gohm and out is held at AC ground
    # by 1 F, so the op-amp balances its own pair at DC. With out on a DC
    # source instead (the state held), the offset and the switch leakage
    # through 1 Gohm drive the op-amp to a rail and the pair leaves its
    # operating point. In the closed state S1 conducts and its x end is
    # biased through 1 Gohm, so that its channel adds to vg.
    proc vg_deck {pdk corner cells state} {
        variable bias_ohms
        variable vg_hz
        set lines [head "* virtual-ground capacitance at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, switches $state" \
            $pdk $corner]
        lappend lines {*}[include_cells $cells {res_seg res_null mim_unit pair opamp tgate}]
        lappend lines \
            "vsupply vdd 0 {vdd}" \
            "vmid mid 0 {vdd/2}" \
            "iref vdd iref 10e-6" \
            "xamp mid inn out iref vdd 0 opamp" \
            "iinj 0 inn dc 0 ac 1"
        switch -- $state {
            open {
                lappend lines "cout out mid 1" "rbias inn out $bias_ohms" \
                    "xs1 mid inn 0 vdd vdd 0 tgate"
            }
            closed {
                lappend lines "cout out mid 1" "rbias inn out $bias_ohms" \
                    "xs1 x1 inn vdd 0 vdd 0 tgate" "rx1 x1 mid $bias_ohms"
            }
            held {
                lappend lines "vout out 0 {vdd/2}" "rbias inn mid $bias_ohms" \
                    "xs1 mid inn 0 vdd vdd 0 tgate"
            }
            default {
                error "phases: switch state $state is not open, closed or held"
            }
        }
        lappend lines "xs2 mid inn 0 vdd vdd 0 tgate" \
            ".control" "set num_threads=1" \
            "op" "let inn_volts = v(inn)" "print inn_volts" \
            "ac lin 1 $vg_hz $vg_hz" "let vg_imag = imag(v(inn))" "print vg_imag" \
            ".endc" ".end"
        return [join $lines \n]\n
    }

    # GAP FIGURES
    # Times in s from the log of a gap deck. Every crossing must lie in
    # the measured period and each phase must switch in the order that
    # clk rising at its start asks for.
    proc gap_figures {log clock_hz m} {
        variable settle
        variable crossings
        set read [atisr::ngspice::figures $log [list {*}$crossings supply]]
        dict with read {}
        set period [expr {1.0 / $clock_hz}]
        set start [expr {$settle * $period}]
        foreach name $crossings {
            set time [dict get $read $name]
            if {$time <= $start || $time >= $start + $period} {
                error "phases: $name at $time s lies outside the measured period"
            }
        }
        foreach {first then} {phi1_rise phi1_fall phi1b_fall phi1b_rise phi2_fall phi2_rise phi2b_rise phi2b_fall} {
            if {[dict get $read $first] >= [dict get $read $then]} {
                error "phases: $then comes before $first"
            }
        }
        if {!($supply > 0)} {
            error "phases: the generator draws $supply A"
        }

        set on1 [expr {$phi1_fall - $phi1_rise}]
        set on2 [expr {$period - ($phi2_rise - $phi2_fall)}]

        # SEPARATION
        # A set is off once both its gates are, and on once either is.
        set second [dict create \
            to_1 [expr {min($phi1_rise, $phi1b_fall) - max($phi2_fall, $phi2b_rise)}] \
            to_2 [expr {min($phi2_rise, $phi2b_fall) - max($phi1_fall, $phi1b_rise)}]]
        set tightest [least $second]
        dict create m $m on1 $on1 on2 $on2 gap [expr {($period - $on1 - $on2) / 2}] \
            to_1 [dict get $second to_1] to_2 [dict get $second to_2] \
            separation [dict get $second $tightest] tightest $tightest supply $supply
    }

    # VG FIGURE
    # C in F from the imaginary part of v(inn) for 1 A into inn. With the
    # loop closed at DC, inn must sit at vdd/2 within balance_volts.
    proc vg_farads {log vdd {balanced 1}} {
        variable vg_hz
        variable balance_volts
        set read [atisr::ngspice::figures $log {inn_volts vg_imag}]
        set offset [expr {[dict get $read inn_volts] - $vdd / 2.0}]
        if {$balanced && abs($offset) > $balance_volts} {
            error "phases: inn sits [format %+.1f [expr {1e3 * $offset}]] mV from vdd/2"
        }
        set imag [dict get $read vg_imag]
        if {!($imag < 0)} {
            error "phases: v(inn) has an imaginary part of $imag V, not that of a capacitance"
        }
        expr {-1.0 / (2 * acos(-1) * $vg_hz * $imag)}
    }

    # PICKS
    proc pick {values sense} {
        if {[dict size $values] == 0} {
            error "phases: no values to compare"
        }
        set best {}
        dict for {name value} $values {
            if {![atisr::ramp::finite $value]} {
                error "phases: $name \"$value\" is not a number"
            }
            if {$best eq "" || ($sense eq "least" ? $value < [dict get $values $best]
                                                 : $value > [dict get $values $best])} {
                set best $name
            }
        }
        return $best
    }

    proc least {values} {
        pick $values least
    }

    proc greatest {values} {
        pick $values greatest
    }

    # The smallest delay chain whose least separation over its runs is at
    # least separation_min. results maps a stage count to a dict of runs
    # and their figures.
    proc stage_choice {results} {
        variable separation_min
        set passing {}
        dict for {stages runs} $results {
            set separations [dict create]
            dict for {run figures} $runs {
                dict set separations $run [dict get $figures separation]
            }
            if {[dict get $separations [least $separations]] >= $separation_min} {
                dict set passing $stages $stages
            }
        }
        if {[dict size $passing] == 0} {
            error "phases: no delay chain separates the sets by [expr {round(1e12 * $separation_min)}] ps everywhere"
        }
        return [least $passing]
    }
}
