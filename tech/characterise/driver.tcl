set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require atisr

namespace eval driver {
    variable clock_hz 100e6 ;# as driver.cir's period
    variable length 0.15
    variable first {wn 1.0 wp 2.0} ;# um
    variable ratio 2.0 ;# pfet over nfet width in every stage
    variable finger 10.0 ;# widest finger (um)
    variable settle 2e-3
    variable balance 1e-2
    variable edge_limit 100e-12

    variable conditions {
        tt      {process tt vdd 1.80 temp 27}
        ss_hot  {process ss vdd 1.71 temp 85}
        ss_cold {process ss vdd 1.71 temp -40}
        ff_hot  {process ff vdd 1.89 temp 85}
        ff_cold {process ff vdd 1.89 temp -40}
    }

    # The pfet chain runs from the inverted clock, so its gate is the
    # complement of the nfet gates.
    variable cases {
        n300 {device nfet_01v8 w 300 stages 4 input clock}
        n120 {device nfet_01v8 w 120 stages 3 input clock}
        p40  {device pfet_01v8 w 40 stages 2 input clockb}
    }

    # GATE CAPACITANCE
    proc gate_farads {cgg device w} {
        variable length
        if {![dict exists $cgg $device]} {
            error "driver: no cgg for $device"
        }
        return [expr {$w * $length * [dict get $cgg $device]}]
    }

    proc inverter_farads {cgg wn wp} {
        expr {[gate_farads $cgg nfet_01v8 $wn] + [gate_farads $cgg pfet_01v8 $wp]}
    }

    # TAPERED CHAIN
    # Returns the taper and a {wn wp} pair for each stage, from the first
    # inverter to the one that drives the load.
    proc chain {cgg load stages} {
        variable first
        variable ratio
        if {![string is integer -strict $stages] || $stages < 1} {
            error "driver: a chain needs one stage or more, not \"$stages\""
        }
        set input [inverter_farads $cgg [dict get $first wn] [dict get $first wp]]
        if {!($load > $input)} {
            error "driver: a load of $load F is no larger than the first inverter"
        }
        set taper [expr {($load / $input) ** (1.0 / $stages)}]
        set widths {}
        for {set stage 0} {$stage < $stages} {incr stage} {
            set wn [expr {[dict get $first wn] * $taper ** $stage}]
            lappend widths [list [format %.2f $wn] [format %.2f [expr {$ratio * $wn}]]]
        }
        return [list $taper $widths]
    }

    proc fingers {wn wp} {
        variable finger
        set count [expr {max(1, int(ceil(max($wn, $wp) / $finger - 1e-9)))}]
        list $count [format %.3f [expr {double($wn) / $count}]] [format %.3f [expr {double($wp) / $count}]]
    }

    # DECK
    proc netlist {name case cgg} {
        variable finger
        dict with case {}
        set load [gate_farads $cgg $device $w]
        lassign [chain $cgg $load $stages] taper widths
        set lines [list "* [string toupper $name], $stages STAGES OF TAPER [format %.2f $taper]" \
            "vsupply_$name high_$name 0 {vdd}"]
        set node $input
        set stage 0
        foreach pair $widths {
            incr stage
            lassign [fingers {*}$pair] count wn wp
            set out ${name}_$stage
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines "x${name}_${stage}_$index $node $out high_$name 0 finger wn=$wn wp=$wp"
            }
            set node $out
        }
        lappend lines "vsense_$name $node gate_$name 0"

        # The load is the switch device itself in 10 um fingers, both ends
        # at vdd/2.
        set count [expr {int(round($w / $finger))}]
        if {abs($count * $finger - $w) > 1e-9} {
            error "driver: a $w um load is not a whole number of $finger um fingers"
        }
        set body [expr {$device eq "nfet_01v8" ? "body_n" : "body_p"}]
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "xload_${name}_$index mid gate_$name mid $body sky130_fd_pr__$device w=$finger l=0.15"
        }
        return [join $lines \n]
    }

    proc deck {template pdk bias cases cgg} {
        set blocks {}
        dict for {name case} $cases {
            lappend blocks [netlist $name $case $cgg]
        }
        set text [string map [list {$PDK_ROOT} $pdk {$PROCESS} [dict get $bias process] \
            {$TEMP} [dict get $bias temp] {$VDD} [dict get $bias vdd] \
            {$CHAINS} [join $blocks \n\n] {$CASES} [dict keys $cases]] $template]
        set title [string first \n $text]
        string replace $text $title $title "\n* written by tech/characterise/driver.tcl\n"
    }

    # FIGURES
    proc figure {figures name} {
        if {![dict exists $figures $name]} {
            error "driver: no $name in the ngspice output"
        }
        set value [dict get $figures $name]
        if {![atisr::ramp::finite $value]} {
            error "driver: $name \"$value\" is not a number"
        }
        return $value
    }

    # Returns supply (A), factor, share, rise and fall (s) of one case. The
    # supply current of period 2 must agree with that of periods 3 and 4,
    # and the charge into the gate in one half period must leave it in
    # the other.
    proc result {figures name case cgg vdd} {
        variable clock_hz
        variable settle
        variable balance
        set supply [expr {-[figure $figures supply_$name]}]
        set before [expr {-[figure $figures supply_first_$name]}]
        if {!($supply > 0) || abs($before / $supply - 1) > $settle} {
            error "driver: $name draws $before A in period 2 and $supply A later"
        }
        set one [figure $figures charge_a_$name]
        set two [figure $figures charge_b_$name]
        set charge [expr {max($one, $two)}]
        if {!($charge > 0) || abs($one + $two) > $balance * $charge} {
            error "driver: $name gate takes $one C and $two C in the two halves"
        }
        set load [gate_farads $cgg [dict get $case device] [dict get $case w]]
        dict create supply $supply \
            factor [expr {$supply / ($load * $vdd * $clock_hz)}] \
            share [expr {$charge / ($load * $vdd)}] \
            rise [figure $figures rise_$name] fall [figure $figures fall_$name]
    }

    # Factor of a transmission gate whose nfet and pfet are the loads of
    # the cases named.
    proc gate_factor {results cases cgg vdd nfet pfet} {
        variable clock_hz
        set supply 0.0
        set load 0.0
        foreach name [list $nfet $pfet] {
            set supply [expr {$supply + [dict get $results $name supply]}]
            set load [expr {$load + [gate_farads $cgg [dict get $cases $name device] \
                [dict get $cases $name w]]}]
        }
        expr {$supply / ($load * $vdd * $clock_hz)}
    }

    # Name of the greatest value of a dict of name and value.
    proc greatest {values} {
        if {[dict size $values] == 0} {
            error "driver: no values to compare"
        }
        set best {}
        dict for {name value} $values {
            if {![atisr::ramp::finite $value]} {
                error "driver: $name \"$value\" is not a number"
            }
            if {$best eq "" || $value > [dict get $values $best]} {
                set best $name
            }
        }
        return $best
    }

    # Edges of the results over the limit, as "condition case edge seconds".
    proc slow_edges {table} {
        variable edge_limit
        set slow {}
        dict for {condition results} $table {
            dict for {name entry} $results {
                foreach edge {rise fall} {
                    if {[dict get $entry $edge] > $edge_limit} {
                        lappend slow "$condition $name $edge [dict get $entry $edge]"
                    }
                }
            }
        }
        return $slow
    }
}

if {[info script] ne $::argv0} {
    return
}

# SETTINGS
set root [file dirname [file dirname $here]]
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "/tmp/driver_runs"}]
set jobs 3
source [file join $root tech sky130.tcl]
set cgg [dict get $tech opamp cgg_f_per_um2]

# DECKS
file mkdir $folder
set channel [open [file join $here driver.cir]]
set template [read $channel]
close $channel
set decks {}
dict for {condition bias} $driver::conditions {
    set deck [file join $folder $condition.cir]
    set channel [open $deck w]
    puts -nonewline $channel [driver::deck $template $pdk $bias $driver::cases $cgg]
    close $channel
    lappend decks $condition $deck
}

set logs [atisr::ngspice::run [dict values $decks] $jobs]
set table [dict create]
set gates [dict create]
dict for {condition deck} $decks {
    set log [dict get $logs $deck]
    set channel [open [file join $folder $condition.log] w]
    puts -nonewline $channel $log
    close $channel
    set figures [atisr::ngspice::printed $log]
    set vdd [dict get $driver::conditions $condition vdd]
    dict for {name case} $driver::cases {
        dict set table $condition $name [driver::result $figures $name $case $cgg $vdd]
    }
    foreach nfet {n300 n120} {
        dict set gates $condition ${nfet}_p40 [driver::gate_factor [dict get $table $condition] \
            $driver::cases $cgg $vdd $nfet p40]
    }
}

# FIGURES
dict for {condition results} $table {
    dict for {name entry} $results {
        foreach key {supply factor share rise fall} {
            puts "${key}_${name}_$condition = [format %.5g [dict get $entry $key]]"
        }
    }
    dict for {gate value} [dict get $gates $condition] {
        puts "factor_${gate}_$condition = [format %.5g $value]"
    }
}
dict for {gate value} [dict get $gates tt] {
    set values [dict create]
    dict for {condition entry} $gates {
        dict set values $condition [dict get $entry $gate]
    }
    set worst [driver::greatest $values]
    puts "factor_${gate}_greatest = [format %.5g [dict get $values $worst]]"
    puts "factor_${gate}_greatest_at = $worst"
}
puts ""

# CHAINS
puts [format "%-5s %-10s %6s %6s %6s  %s" case device load_um stages taper "stage wn/wp (um)"]
dict for {name case} $driver::cases {
    dict with case {}
    lassign [driver::chain $cgg [driver::gate_farads $cgg $device $w] $stages] taper widths
    set sizes {}
    foreach pair $widths {
        lappend sizes [join $pair /]
    }
    puts [format "%-5s %-10s %6s %6s %6.2f  %s" $name $device $w $stages $taper [join $sizes {, }]]
}
puts ""

# TABLE
set format "%-8s %-5s %5s %9s %7s %7s %8s %8s"
puts [format $format condition case vdd supply_uA factor share rise_ps fall_ps]
dict for {condition results} $table {
    dict for {name entry} $results {
        puts [format $format $condition $name [dict get $driver::conditions $condition vdd] \
            [format %.1f [expr {1e6 * [dict get $entry supply]}]] \
            [format %.3f [dict get $entry factor]] [format %.3f [dict get $entry share]] \
            [format %.1f [expr {1e12 * [dict get $entry rise]}]] \
            [format %.1f [expr {1e12 * [dict get $entry fall]}]]]
    }
}
puts "factor is the chain's mean supply current over C vdd f, share the charge"
puts "into the gate in one rise over C vdd, with C = W 0.15 um cgg_f_per_um2."
puts "Edges are 10 to 90 % at the switch gate."
puts ""
puts [format "%-8s %9s %9s" condition 300/40 120/40]
dict for {condition entry} $gates {
    puts [format "%-8s %9.3f %9.3f" $condition [dict get $entry n300_p40] [dict get $entry n120_p40]]
}
puts "Factor of a transmission gate, both chains over both gate loads."

set slow [driver::slow_edges $table]
if {[llength $slow] > 0} {
    puts ""
    puts "Gate edges over [expr {round(1e12 * $driver::edge_limit)}] ps:"
    foreach line $slow {
        puts "  $line"
    }
    exit 1
}
