source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tech sky130.tcl]

set corners {
    tt   {process tt vdd 1.80 temp 27}
    cold {process ss vdd 1.71 temp -40}
}

set gate_deck {Transmission gate on-resistance
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $FETS
.temp $TEMP
.param vdd = $VDD
.param vcm = {vdd/2}

vhigh high 0 {vdd}
vlow low 0 0
vdrain drain 0 {vcm+5m}
vsource source 0 {vcm-5m}
xn drain high source low sky130_fd_pr__nfet_01v8 w=$WN l=0.15
xp drain low source high sky130_fd_pr__pfet_01v8 w=$WP l=0.15

.control
set num_threads=1
op
let ron = 10m/(-i(vdrain))
echo "ron = $&ron"
.endc
.end
}

# Runs the gate at the bias of one corner, both ends at vdd/2 with 10 mV
# across, and returns its on-resistance in ohm.
proc gate_ron {bias wn wp} {
    global gate_deck env
    set folder [makeDirectory switch_runs]
    set name [string map {- m} "gate_[dict get $bias process]_[dict get $bias temp]_${wn}_$wp.cir"]
    set text [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$FETS} [dict get $bias process] \
        {$TEMP} [dict get $bias temp] {$VDD} [dict get $bias vdd] {$WN} $wn {$WP} $wp] $gate_deck]
    set path [makeFile $text $name $folder]

    # ngspice leaves bsim4v5.out in the working folder, so it runs from
    # the scratch folder.
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} output]
    cd $previous
    if {$failed} {
        error "ngspice failed on $name: $output"
    }
    if {![regexp -line {^ron = ([-+0-9.eE]+)$} $output -> ron] || $ron <= 0} {
        error "ngspice printed no on-resistance for $name: $output"
    }
    return $ron
}

# Returns nothing when atisr::size::ron lies within 10 % of the DC run.
proc compare_ron {corner wn wp} {
    global corners tech
    set measured [gate_ron [dict get $corners $corner] $wn $wp]
    set predicted [atisr::size::ron $tech [dict get $corners $corner] $wn $wp]
    set off [expr {$predicted / $measured - 1}]
    if {abs($off) <= 0.10} {
        return {}
    }
    format "%s %s/%s um: ngspice %.1f ohm, atisr %.1f ohm (%+.1f %%)" \
        $corner $wn $wp $measured $predicted [expr {100 * $off}]
}

# ON-RESISTANCE AGAINST NGSPICE
test switch-ron-tt-80-80 {an 80/80 um gate at tt matches its DC run} -body {
    compare_ron tt 80 80
} -result {}

test switch-ron-cold-80-80 {an 80/80 um gate at ss, -40 C, 1.71 V matches its DC run} -body {
    compare_ron cold 80 80
} -result {}

test switch-ron-tt-20-40 {a 20/40 um gate at tt matches its DC run} -body {
    compare_ron tt 20 40
} -result {}

test switch-ron-cold-20-40 {a 20/40 um gate at ss, -40 C, 1.71 V matches its DC run} -body {
    compare_ron cold 20 40
} -result {}

# THE SIZED SWITCH
# Drawn as 10 um fingers, which is how the sizing counts it.
set design [atisr::size::load_design [file join $root designs sw2r.tcl]]
set sized [atisr::size::run $design [atisr::size::load_tech $root sky130]]
set fingers [list [expr {int([dict get $sized switch wn] / 10)}] [expr {int([dict get $sized switch wp] / 10)}]]

proc finger_ron {bias fingers} {
    global gate_deck
    lassign $fingers n p
    set lines {}
    for {set index 1} {$index <= $n} {incr index} {
        lappend lines "xn$index drain high source low sky130_fd_pr__nfet_01v8 w=10 l=0.15"
    }
    for {set index 1} {$index <= $p} {incr index} {
        lappend lines "xp$index drain low source high sky130_fd_pr__pfet_01v8 w=10 l=0.15"
    }
    set saved $gate_deck
    regsub -line {^xn drain .*\nxp drain .*$} $gate_deck [join $lines \n] gate_deck
    set status [catch {gate_ron $bias fingers_$n $p} result]
    set gate_deck $saved
    if {$status} {
        error $result
    }
    return $result
}

test switch-ron-sized {the sized switch, as 10 um fingers, matches its DC run at tt and cold} -body {
    set off {}
    foreach corner {tt cold} {
        set measured [finger_ron [dict get $corners $corner] $fingers]
        set predicted [dict get $sized corners $corner ron]
        if {abs($predicted / $measured - 1) > 0.10} {
            lappend off $corner $measured $predicted
        }
    }
    set off
} -result {}

# FAILED RUNS
test switch-dc-nokit {a library section that the kit lacks raises an error} -body {
    gate_ron {process nokit vdd 1.80 temp 27} 20 40
} -returnCodes error -match glob -result {ngspice * gate_nokit_27_20_40.cir*}

cleanupTests
