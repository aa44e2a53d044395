source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design [atisr::size::load_design [file join $root designs sw2r.tcl]]
set tech [atisr::size::load_tech $root sky130]
set sizes [atisr::size::run $design $tech]
set trim [dict get $sizes trim]
set last [atisr::trim::last $trim]

# STEPS
test trim-step-limit {a step just over 10 % is refused and one just under is kept} -body {
    list [catch {atisr::trim::step_check {1.0 1.1001 1.2} 0.10} message] $message \
        [format %.4f [atisr::trim::step_check {1.0 1.0999 1.2} 0.10]]
} -result {1 {atisr: a trim step of 10.01 % is not under the limit of 10.00 %} 0.0999}

test trim-step-largest {the largest step is found wherever it lies} -body {
    list [format %.3f [atisr::trim::largest_step {1.0 1.05 1.2}]] \
        [format %.3f [atisr::trim::largest_step {1.0 1.15 1.2}]]
} -result {0.143 0.150}

test trim-step-falling {capacitances that do not rise with the code fail} -body {
    atisr::trim::largest_step {1.0 1.1 1.1}
} -returnCodes error -result {atisr: the trim capacitance does not rise with the code (1.1 then 1.1)}

test trim-step-sized {the sized trim steps under the design's limit and takes the first code as fixed plus lsb} -body {
    list [expr {[dict get $trim step_max] < [dict get $design trim_step_max]}] \
        [expr {abs([dict get $trim step_max] - double([dict get $trim lsb]) / [dict get $trim fixed]) < 1e-12}]
} -result {1 1}

# COVER
# Each end is a pick over corners, so both orders and a changed value must
# move the pick.
test trim-cover-order {the highest fc with every bit set and the lowest with none are picked in either order} -body {
    set lows {a 9.0e6 b 9.5e6}
    set highs {a 10.9e6 b 10.6e6}
    list [lindex [atisr::trim::cover $lows $highs 10e6 0.0 0.0] 1] \
        [lindex [atisr::trim::cover [dict create b 9.5e6 a 9.0e6] $highs 10e6 0.0 0.0] 1] \
        [lindex [atisr::trim::cover {a 9.6e6 b 9.5e6} $highs 10e6 0.0 0.0] 1] \
        [lindex [atisr::trim::cover {a 9.0e6 b 9.0e6} $highs 10e6 0.0 0.0] 1] \
        [lindex [atisr::trim::cover {a 9.0e6 b 9.0e6} [dict create b 10.6e6 a 10.9e6] 10e6 0.0 0.0] 1] \
        [lindex [atisr::trim::cover {a 9.0e6 b 9.0e6} {a 10.5e6 b 10.6e6} 10e6 0.0 0.0] 1]
} -result {b b a b b a}

test trim-cover-limit {each end must clear 10 MHz by half its step, and just past that it misses} -body {
    set low_end [expr {10e6 / 1.02}]
    set high_end [expr {10e6 * 1.045}]
    set result {}
    foreach top [list [expr {$low_end * 0.999}] [expr {$low_end * 1.001}]] \
            bottom [list [expr {$high_end * 1.001}] [expr {$high_end * 0.999}]] {
        lappend result [expr {[lindex [atisr::trim::cover [list a $top] [list a 20e6] 10e6 0.04 0.09] 0] >= 0}] \
            [expr {[lindex [atisr::trim::cover [list a 5e6] [list a $bottom] 10e6 0.04 0.09] 0] >= 0}]
    }
    set result
} -result {1 1 0 0}

test trim-cover-sized {some code puts fc at m = 0.5 within half a step of 10 MHz at every corner and crossing} -body {
    lassign [dict get $trim cover] margin key end
    expr {$margin >= 0 ? "ok" : "$margin at $key with the $end C"}
} -result ok

# TABLE
test trim-table-falls {fc at m = 0.5 falls with every code step at every corner in both models} -body {
    set rising {}
    dict for {name models} [dict get $trim table] {
        dict for {model rows} $models {
            foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
                if {[lindex $row 2] >= [lindex $previous 2]} {
                    lappend rising "$name $model [lindex $row 0]"
                }
            }
        }
    }
    set rising
} -result {}

test trim-table-nominal {tt takes the nominal code, which gives 10.0 MHz at m = 0.5} -body {
    set nominal [dict get $trim nominal]
    set fc [lindex [dict get $trim table tt ngspice] $nominal 2]
    list [expr {[dict get $trim given tt ngspice] == $nominal}] [expr {abs($fc / 10e6 - 1) < 0.005}]
} -result {1 1}

test trim-given {the code given at each corner lies within half a step of 10 MHz} -body {
    set off {}
    dict for {name models} [dict get $trim given] {
        dict for {model code} $models {
            set fc [lindex [dict get $trim table $name $model] $code 2]
            set step [expr {double([dict get $trim lsb]) / [atisr::trim::units $trim [expr {max(0, $code - 1)}]]}]
            if {abs(log($fc / 10e6)) > log(1 + $step / 2)} {
                lappend off "$name $model code $code [format %.3f [expr {$fc / 1e6}]] MHz"
            }
        }
    }
    set off
} -result {}

test trim-reach {the model holds both reach rows at every corner in both models} -body {
    set off {}
    dict for {name models} [dict get $trim table] {
        dict for {model rows} $models {
            set low [lindex $rows end 1]
            set high [lindex $rows 0 3]
            if {$low > 10e6 || $high < 10e6} {
                lappend off "$name $model $low $high"
            }
        }
    }
    set off
} -result {}

# JOINING GATES
test trim-join-hand {each joining nfet gives its group a zero near 250 MHz at the weakest corner} -body {
    set corner [dict get $design corners cold_high_rc]
    set g [atisr::size::device $tech $corner nfet_01v8 g_per_um]
    set unit [atisr::size::mim_farads $tech $corner [dict get $trim side_um]]
    set off {}
    set bit 0
    foreach width [dict get $trim join_wn] {
        set group [expr {(1 << $bit) * [dict get $trim lsb] * $unit}]
        set zero [expr {$g * $width / (2 * acos(-1) * $group)}]
        # Whole 10 um fingers keep the zero within half a finger of the aim.
        set fingers [expr {$width / 10.0}]
        if {abs($zero / 250e6 - 1) > 0.5 / $fingers + 1e-9} {
            lappend off "bit $bit [format %.0f [expr {$zero / 1e6}]] MHz"
        }
        incr bit
    }
    set off
} -result {}

test trim-vg-hand {a set bit puts its gate's on capacitance on vg, a clear bit its junction} -body {
    set corner [dict get $design corners tt]
    set widths {10.0 20.0 40.0 80.0}
    set on [atisr::size::device $tech $corner nfet_01v8 c_on_per_um]
    set off [atisr::size::device $tech $corner nfet_01v8 c_off_per_um]
    set hand [expr {$on * (10.0 + 40.0) + $off * (20.0 + 80.0)}]
    expr {abs([atisr::trim::vg_farads $tech $corner $widths 5] / $hand - 1) < 1e-12}
} -result 1

test trim-code-range {a code outside the trim fails} -body {
    list [catch {atisr::size::predict $design $tech $sizes tt [expr {$last + 1}] 0.5 ngspice} message] $message
} -result [list 1 "atisr: trim code [expr {$last + 1}] is outside 0 to $last"]

# PREDICTION
test trim-predict-nominal {the prediction at tt and the nominal code with the cutoff model's op-amp is the table's} -body {
    set fc [atisr::size::predict $design $tech $sizes tt [dict get $trim nominal] 0.5 ngspice [dict get $design cutoff_gbw_hz]]
    expr {abs($fc / [lindex [dict get $trim table tt ngspice] [dict get $trim nominal] 2] - 1) < 1e-9}
} -result 1

test trim-predict-bad {an unknown model or corner fails} -body {
    list [catch {atisr::size::predict $design $tech $sizes tt 0 0.5 measured} one] $one \
        [catch {atisr::size::predict $design $tech $sizes hot 0 0.5 ngspice} two] $two
} -result {1 {atisr: model measured is neither ngspice nor silicon} 1 {atisr: no corner or crossing hot in the design}}

# SHORT TRIM
test trim-three-bits {three bits cannot cover the spread and the sizing names the corner} -body {
    catch {atisr::size::run [dict replace $design trim_bits 3] $tech} message
    regexp {^atisr: 3 trim bits cannot cover 10 MHz at every corner and crossing, .* at (\w+) \((\w+) model\)} \
        $message -> corner model
    list [info exists corner] [expr {[info exists corner] && $corner in [dict keys [atisr::size::conditions $design]]}]
} -result {1 1}

# SWITCH MISMATCH
test trim-switch-sigma-hand {the switch sigma of n equal nfet fingers is a finger's over sqrt n} -body {
    set corner [dict get $design corners cold]
    set finger [atisr::size::device $tech $corner nfet_01v8 g_sigma_finger]
    expr {abs([atisr::size::switch_sigma $tech $corner 90.0 0.0] / ($finger / 3.0) - 1) < 1e-12}
} -result 1

test trim-switch-term-hand {each set's switch enters with the share of Ron (1 + Rfb/Rin) in the set} -body {
    set corner [dict merge [dict get $design corners cold] {name cold}]
    set circuit [dict create ron {cold 400.0} \
        resistors {cold {R1fb 4000.0 R1in 5000.0 R2fb 10000.0 R2in 12500.0}}]
    set sigma [atisr::size::switch_sigma $tech $corner 100.0 20.0]
    set one [expr {400.0 * 1.8 / (4000.0 + 400.0 * 1.8)}]
    set two [expr {400.0 * 1.8 / (10000.0 + 400.0 * 1.8)}]
    set hand [expr {$sigma * hypot($one, $two)}]
    expr {abs([atisr::size::switch_term $circuit $tech $corner cold 100.0 20.0] / $hand - 1) < 1e-12}
} -result 1

cleanupTests
