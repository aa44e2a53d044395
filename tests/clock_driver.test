source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tech characterise driver.tcl]
source [file join $root tech sky130.tcl]
set cgg [dict get $tech opamp cgg_f_per_um2]

# Round numbers, so that a 1/2 um inverter has 4.5 fF of gate.
set flat {nfet_01v8 1e-14 pfet_01v8 1e-14}
set case {device nfet_01v8 w 120 stages 3 input clock}

# Figures of a case named n120 with a load of 120 um at cgg 1e-14 F/um2
# (C = 1.8e-13 F), where vdd = 1.8 V and the clock is 100 MHz.
proc figures {args} {
    dict merge {
        supply_first_n120 -3.24e-05 supply_n120 -3.24e-05
        charge_a_n120 1.62e-13 charge_b_n120 -1.62e-13
        rise_n120 6.0e-11 fall_n120 4.0e-11
    } $args
}

proc rounded {entry} {
    set out {}
    dict for {key value} $entry {
        lappend out $key [format %.4g $value]
    }
    return $out
}

# CHAIN
test clock-driver-chain {a load of 64 first inverters over three stages tapers by 4} -body {
    lassign [driver::chain $flat [expr {64 * 4.5e-15}] 3] taper widths
    list [format %.4f $taper] $widths
} -result {4.0000 {{1.00 2.00} {4.00 8.00} {16.00 32.00}}}

test clock-driver-chain-none {a chain of no stages fails} -body {
    driver::chain $flat 1e-13 0
} -returnCodes error -result {driver: a chain needs one stage or more, not "0"}

test clock-driver-chain-garbled {a stage count that is not a number fails} -body {
    driver::chain $flat 1e-13 two
} -returnCodes error -result {driver: a chain needs one stage or more, not "two"}

test clock-driver-chain-at-input {a load equal to the first inverter fails} -body {
    driver::chain $flat 4.5e-15 1
} -returnCodes error -match glob -result {driver: a load of * is no larger than the first inverter}

test clock-driver-chain-past-input {a load just above the first inverter passes} -body {
    format %.3f [lindex [driver::chain $flat 4.51e-15 1] 0]
} -result 1.002

test clock-driver-chain-no-cgg {a device without cgg fails} -body {
    driver::chain {nfet_01v8 1e-14} 1e-13 2
} -returnCodes error -result {driver: no cgg for pfet_01v8}

# FINGERS
test clock-driver-fingers-at-limit {a 10 um pfet is one finger} -body {
    driver::fingers 5 10
} -result {1 5.000 10.000}

test clock-driver-fingers-past-limit {a 10.01 um pfet is two fingers} -body {
    driver::fingers 5 10.01
} -result {2 2.500 5.005}

# NETLIST
test clock-driver-netlist-load {a 300 um load is 30 fingers of 10 um} -body {
    set text [driver::netlist n300 {device nfet_01v8 w 300 stages 4 input clock} $cgg]
    list [regexp -all -line {^xload_n300_\d+ mid gate_n300 mid body_n sky130_fd_pr__nfet_01v8 w=10.0 l=0.15$} $text] \
        [regexp -all -line {^vsense_n300 n300_4 gate_n300 0$} $text]
} -result {30 1}

test clock-driver-netlist-part-finger {a load that is not whole fingers fails} -body {
    driver::netlist n305 {device nfet_01v8 w 305 stages 4 input clock} $cgg
} -returnCodes error -result {driver: a 305 um load is not a whole number of 10.0 um fingers}

test clock-driver-deck-title {a deck keeps its title line and says what wrote it} -body {
    set text [driver::deck "Title\n\$CHAINS\n" /opt/pdk {process tt vdd 1.80 temp 27} \
        {p40 {device pfet_01v8 w 40 stages 2 input clockb}} $cgg]
    lrange [split $text \n] 0 2
} -result {Title {* written by tech/characterise/driver.tcl} {* P40, 2 STAGES OF TAPER 3.58}}

# FIGURES
test clock-driver-result {factor and share of a case} -body {
    rounded [driver::result [figures] n120 $case $flat 1.8]
} -result {supply 3.24e-05 factor 1 share 0.5 rise 6e-11 fall 4e-11}

test clock-driver-result-order {the gate may charge in either half} -body {
    rounded [driver::result [figures charge_a_n120 -1.62e-13 charge_b_n120 1.62e-13] n120 $case $flat 1.8]
} -result {supply 3.24e-05 factor 1 share 0.5 rise 6e-11 fall 4e-11}

test clock-driver-settle-within {period 2 within 0.2 % of periods 3 and 4 passes} -body {
    format %.4g [dict get [driver::result [figures supply_first_n120 -3.24615e-05] n120 $case $flat 1.8] supply]
} -result 3.24e-05

test clock-driver-settle-past {period 2 just over 0.2 % from periods 3 and 4 fails} -body {
    driver::result [figures supply_first_n120 -3.24685e-05] n120 $case $flat 1.8
} -returnCodes error -match glob -result {driver: n120 draws * A in period 2 and * A later}

test clock-driver-settle-past-low {period 2 just under 0.2 % below fails} -body {
    driver::result [figures supply_first_n120 -3.23315e-05] n120 $case $flat 1.8
} -returnCodes error -match glob -result {driver: n120 draws *}

test clock-driver-no-supply {a chain that draws nothing fails} -body {
    driver::result [figures supply_first_n120 0 supply_n120 0] n120 $case $flat 1.8
} -returnCodes error -match glob -result {driver: n120 draws *}

test clock-driver-balance-within {charge out within 1 % of charge in passes} -body {
    format %.4g [dict get [driver::result [figures charge_b_n120 -1.6039e-13] n120 $case $flat 1.8] share]
} -result 0.5

test clock-driver-balance-past {charge out just over 1 % from charge in fails} -body {
    driver::result [figures charge_b_n120 -1.6035e-13] n120 $case $flat 1.8
} -returnCodes error -match glob -result {driver: n120 gate takes * C and * C in the two halves}

test clock-driver-balance-same-sign {charge in both halves fails} -body {
    driver::result [figures charge_b_n120 1.62e-13] n120 $case $flat 1.8
} -returnCodes error -match glob -result {driver: n120 gate takes *}

test clock-driver-missing {a figure that the deck did not print fails} -body {
    set values [figures]
    dict unset values rise_n120
    driver::result $values n120 $case $flat 1.8
} -returnCodes error -result {driver: no rise_n120 in the ngspice output}

test clock-driver-garbled {a figure that is not a number fails} -body {
    driver::result [figures fall_n120 1.2.3e-11] n120 $case $flat 1.8
} -returnCodes error -result {driver: fall_n120 "1.2.3e-11" is not a number}

test clock-driver-gate-factor {a transmission gate counts both chains over both loads} -body {
    set cases {n120 {device nfet_01v8 w 120} p40 {device pfet_01v8 w 40}}
    format %.4f [driver::gate_factor {n120 {supply 3.24e-5} p40 {supply 5.4e-6}} $cases $flat 1.8 n120 p40]
} -result 0.8750

# GREATEST AND EDGES
test clock-driver-greatest-first {the greater value first} -body {
    driver::greatest {ff_hot 1.28 tt 1.19}
} -result ff_hot

test clock-driver-greatest-last {the greater value last} -body {
    driver::greatest {tt 1.19 ff_hot 1.28}
} -result ff_hot

test clock-driver-greatest-empty {no values fails} -body {
    driver::greatest {}
} -returnCodes error -result {driver: no values to compare}

test clock-driver-greatest-nan {a value that is not a number fails} -body {
    driver::greatest {tt 1.19 ff_hot nan}
} -returnCodes error -result {driver: ff_hot "nan" is not a number}

test clock-driver-edges {an edge just over 100 ps is listed and one just under is not} -body {
    driver::slow_edges {ss_cold {n300 {rise 100.1e-12 fall 99.9e-12}}}
} -result {{ss_cold n300 rise 100.1e-12}}

# RUNS
proc tt_run {cases bias} {
    global root env cgg
    set folder [makeDirectory clock_driver_runs]
    set channel [open [file join $root tech characterise driver.cir]]
    set template [read $channel]
    close $channel
    set deck [file join $folder [dict get $bias process].cir]
    set channel [open $deck w]
    puts -nonewline $channel [driver::deck $template $env(PDK_ROOT) $bias $cases $cgg]
    close $channel
    set figures [atisr::ngspice::printed [dict get [atisr::ngspice::run [list $deck] 1] $deck]]
    set results {}
    dict for {name case} $cases {
        dict set results $name [driver::result $figures $name $case $cgg [dict get $bias vdd]]
    }
    return $results
}

# The gate charge of one 10 um finger from 0 to vdd, with both ends at
# vdd/2, as the integral of its small-signal gate capacitance over the
# swing, over C vdd.
proc ac_share {device bias} {
    global root env cgg
    set folder [makeDirectory clock_driver_runs]
    set vdd [dict get $bias vdd]
    set points {}
    for {set index 0} {$index <= 36} {incr index} {
        lappend points [format %.4f [expr {$vdd * $index / 36.0}]]
    }
    set body [expr {$device eq "nfet_01v8" ? 0 : "{vdd}"}]
    set text [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$PROCESS} [dict get $bias process] \
        {$TEMP} [dict get $bias temp] {$VDD} $vdd {$DEVICE} $device {$BODY} $body \
        {$POINTS} $points {$STEP} [expr {$vdd / 36.0}]] {Gate charge of one finger from its capacitance
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $PROCESS
.temp $TEMP
.param vdd = $VDD
.param gate = 0
vgate g 0 dc {gate} ac 1
vmid mid 0 {vdd/2}
vbody body 0 $BODY
xm mid g mid body sky130_fd_pr__$DEVICE w=10 l=0.15
.control
set num_threads=1
let charge = 0
let last = 0
let count = 0
foreach value $POINTS
  alterparam gate = $value
  reset
  ac lin 1 1meg 1meg
  let c = -imag(i(vgate))/(2*pi*1meg)
  if count gt 0
    let charge = charge + $STEP*(c + last)/2
  end
  let last = c
  let count = count + 1
end
print charge
.endc
.end
}]
    set deck [file join $folder ac_$device.cir]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set figures [atisr::ngspice::printed [dict get [atisr::ngspice::run [list $deck] 1] $deck]]
    set charge [driver::figure $figures charge]
    expr {$charge / ([driver::gate_farads $cgg $device 10] * $vdd)}
}

set tt {process tt vdd 1.80 temp 27}
set run_cases {
    n120 {device nfet_01v8 w 120 stages 3 input clock}
    p40  {device pfet_01v8 w 40 stages 2 input clockb}
}

test clock-driver-tt-share {the gate charge of each load matches its small-signal capacitance within 1 %} -body {
    set results [tt_run $run_cases $tt]
    set off {}
    foreach name {n120 p40} device {nfet_01v8 pfet_01v8} {
        set share [dict get $results $name share]
        set expected [ac_share $device $tt]
        if {abs($share / $expected - 1) > 0.01} {
            lappend off $name $share $expected
        }
        if {[dict get $results $name factor] <= $share} {
            lappend off $name factor [dict get $results $name factor]
        }
        foreach edge {rise fall} {
            if {[dict get $results $name $edge] > $driver::edge_limit} {
                lappend off $name $edge [dict get $results $name $edge]
            }
        }
    }
    return $off
} -result {}

test clock-driver-nokit {a library section that the kit lacks fails} -body {
    tt_run $run_cases {process nokit vdd 1.80 temp 27}
} -returnCodes error -result {atisr: ngspice failed on nokit.cir}

cleanupTests
