source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design [atisr::size::load_design [file join $root designs sw2r.tcl]]
set tech [atisr::size::load_tech $root sky130]
set sizes [atisr::size::run $design $tech]
set opamp [dict get $sizes opamp]

# A design with some entries changed, sized in this process.
proc sized {changes} {
    global design tech
    return [dict get [atisr::size::run [dict merge $design $changes] $tech] opamp]
}

# SLEW NEED
test opamp-tone-slopes {two tones of 0.4 V at 5 and 6 MHz have a largest input slope of 2 pi A (f1 + f2)} -body {
    lassign [atisr::size::tone_slopes $design 1e12] ramp sine
    list [format %.3f [expr {$ramp / 1e6}]] [expr {abs($sine / $ramp - 1) < 1e-6}]
} -result {27.646 1}

test opamp-tone-sine {the sine slope carries |H| at each tone} -body {
    lassign [atisr::size::tone_slopes $design 10e6] ramp sine
    set hand [expr {2 * acos(-1) * 0.4 * (5e6 / sqrt(1.25) + 6e6 / sqrt(1.36))}]
    expr {abs($sine / $hand - 1) < 1e-12}
} -result 1

test opamp-need-order {the sine need lies under the ramp bound at m = 0.5, which lies under the need over the range} -body {
    dict with opamp {}
    list [expr {$slew_need_sine < $slew_need_ramp}] [expr {$slew_need_ramp < $slew_need_range}]
} -result {1 1}

test opamp-need-worst {the sine need is the largest of every corner and model} -body {
    set needs [dict get $opamp needs]
    expr {[dict get $opamp slew_need_sine] == [tcl::mathfunc::max {*}[dict values $needs]]}
} -result 1

# TAIL AGAINST THE NEED
test opamp-flag-limit {a tail just under the sine slew need is flagged and one just over is not} -body {
    set need 32.4e6
    set cc 1e-12
    list [atisr::size::slew_flag [expr {$need * $cc * 0.999}] $cc $need] \
        [atisr::size::slew_flag [expr {$need * $cc * 1.001}] $cc $need]
} -result {1 0}

test opamp-tail {the tail gives the bandwidth through gm1 = 2 pi GBW Cc and is not flagged} -body {
    dict with opamp {}
    list [format %.3f [expr {$gm1 * 1e3}]] [expr {$tail_amps > 60e-6 && $tail_amps < 200e-6}] $slew_flag
} -result {0.880 1 0}

# OUTPUT CURRENT
test opamp-peak-worst {the output peak is the largest of every corner and model} -body {
    set peaks [dict get $opamp peaks]
    set margin [expr {[dict get $opamp class_ab_peak_amps] / [dict get $opamp output_peak_amps]}]
    list [expr {[dict get $opamp output_peak_amps] == [tcl::mathfunc::max {*}[dict values $peaks]]}] \
        [expr {abs($margin / 1.5 - 1) < 1e-12}]
} -result {1 1}

test opamp-peak-order {the output peak corner follows the corners' values, whatever their order} -body {
    set reversed [dict create]
    foreach name [lreverse [dict keys [dict get $design corners]]] {
        dict set reversed $name [dict get $design corners $name]
    }
    set cooler [dict replace [dict get $design corners] fast {process ff vdd 1.89 temp -40 res low cap low}]
    list [dict get $opamp output_peak_corner] [dict get [sized [list corners $reversed]] output_peak_corner] \
        [dict get [sized [list corners $cooler]] output_peak_corner]
} -result {{fast silicon} {fast silicon} {slow silicon}}

# An output of G A |H| sin at one tone into a resistive load alone has a
# peak of that amplitude over the load and the feedback and open paths.
test opamp-peak-hand {with no capacitors and one tone the output peak is the resistive hand value} -body {
    set one [dict merge $design {tones_hz {5e6 5e6} tone_volts 0.2 cc_farads 0 load_farads 0}]
    set circuit [dict create clock 100e6 \
        resistors {tt {R1fb 4000.0 R1in 5000.0 R2fb 10000.0 R2in 12500.0}} \
        ron {tt 0.0} cint {tt 0.0}]
    set peak [atisr::size::output_peak $one $circuit tt 1e12 1.0]
    # vout = -0.8 vin with vin of 0.4 V: the closed set 1 draws 0.32/4000, the
    # open set 2 (0.32 + 0.4)/22500 and the load 0.32/10000.
    set hand [expr {0.32 / 4000 + 0.72 / 22500 + 0.32 / 10000}]
    expr {abs($peak / $hand - 1) < 1e-3 ? "ok" : "$peak against $hand"}
} -result ok

# MATCHING
test opamp-offset-target {the pair and mirror areas give the design's offset target} -body {
    format %.2f [dict get $opamp offset_3sigma_mv]
} -result 3.00

test opamp-offset-hand {the pair area is 2 Avt^2 / sigma^2 with sigma a third of the target} -body {
    set avt [dict get $tech opamp avt_mv_um nfet_01v8]
    expr {abs([dict get $opamp pair_area_um2] / (2 * $avt ** 2 / (3.0 / 3) ** 2) - 1) < 1e-12}
} -result 1

# SUPPLY
test opamp-supply {the supply estimate at every corner stays under 1 mA} -body {
    set over {}
    dict for {name amps} [dict get $opamp supply_amps] {
        if {$amps >= 1e-3} {
            lappend over $name $amps
        }
    }
    set over
} -result {}

# BAD INPUTS
test opamp-no-process {a process file without op-amp numbers stops the sizing} -body {
    catch {atisr::size::run $design [dict remove $tech opamp]} message
    set message
} -result {atisr: the process numbers have no op-amp devices (opamp)}

test opamp-bad-cc {a Cc that is not a number stops the design file} -body {
    set channel [open [file join $root designs sw2r.tcl]]
    set text [string map {{cc_farads             1e-12} {cc_farads one}} [read $channel]]
    close $channel
    set path [makeFile $text cc.tcl]
    catch {atisr::size::load_design $path} message
    set message
} -result {atisr: cc_farads "one" is not a number}

cleanupTests
