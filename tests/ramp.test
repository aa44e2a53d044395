source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set T [dict get $atisr::ramp::table1 T]
set C [dict get $atisr::ramp::table1 C]

# TABLE I FIXTURE
set table [dict create]
set channel [open [file join $root tests fixtures table1.tsv]]
foreach line [lrange [split [read $channel] \n] 3 end] {
    if {$line eq ""} continue
    lassign [split $line \t] slope column index value
    dict set table $column $slope $index $value
}
close $channel
if {[dict size [dict get $table math]] != 3} {
    error "ramp.test: the Table I fixture does not hold three math rows"
}

proc engine {m {digits {}}} {
    set slopes [atisr::ramp::table1 $m $digits]
    return [dict create S-1R [dict get $slopes s1r] S-2R_low [dict get $slopes s2r_low] \
        S-2R_high [dict get $slopes s2r_high]]
}

proc atisr {args} {
    global root
    set status [catch {exec tclsh [file join $root bin atisr] {*}$args} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# TABLE I MATH COLUMN
test ramp-table1-conditions {the engine holds the conditions of Table I} -body {
    list $atisr::ramp::table1 $atisr::ramp::table1_duty
} -result {{T 10e-9 C 3e-12 R0 2500 R1 4000 R2 7000 k 1.0 G 1.0} {0.25 0.5 0.75}}

foreach slope {S-1R S-2R_low S-2R_high} {
    foreach index {1 2 3} m $atisr::ramp::table1_duty {
        test ramp-table1-$slope-$index "$slope at m = $m lies within 0.0005 of Table I" -body {
            set value [dict get [engine $m] $slope]
            set expected [dict get $table math $slope $index]
            expr {abs($value - $expected) <= 0.0005 ? "ok" : "$value against $expected"}
        } -result ok
    }
}

test ramp-table1-four-decimals {with decay factors at four decimals all nine entries lie within 0.0005} -body {
    set off {}
    foreach index {1 2 3} m $atisr::ramp::table1_duty {
        dict for {slope value} [engine $m 4] {
            set expected [dict get $table math $slope $index]
            if {abs($value - $expected) > 0.0005} {
                lappend off $slope $m $value
            }
        }
    }
    set off
} -result {}

test ramp-table1-command {atisr table1 prints the math column to three decimals} -body {
    lassign [atisr table1] status output
    set rows [lsearch -all -inline -regexp [split $output \n] {^S-.* [0-9]+\.[0-9]{3}( |$)}]
    list $status [join $rows \n]
} -result {0 {S-1R            4.527    2.370    1.527
S-2R low-R      1.521    1.331    1.160
S-2R high-R     0.869    0.760    0.663}}

# THE PRINTED FORMS
test ramp-printed-a {the printed a gives S-1R = 2.315 at m = 0.5 and goes negative at m = 0.25} -body {
    set a [atisr::ramp::printed_a 0.5 $T $C 2500]
    set slope [expr {(5000 * $C + $a) / (2500 * $C)}]
    list [format %.3f $slope] [expr {[atisr::ramp::printed_a 0.25 $T $C 2500] < 0}]
} -result {2.315 1}

# SHAPE OF THE SLOPES
test ramp-low-above-high {S-2R low-R lies above high-R from m = 0.05 to 0.95} -body {
    set below {}
    for {set step 1} {$step <= 19} {incr step} {
        set m [expr {$step * 0.05}]
        set slopes [engine $m]
        if {[dict get $slopes S-2R_low] <= [dict get $slopes S-2R_high]} {
            lappend below $m
        }
    }
    set below
} -result {}

test ramp-falling {both S-2R slopes fall as m rises} -body {
    set rising {}
    set last [engine 0.05]
    for {set step 2} {$step <= 19} {incr step} {
        set m [expr {$step * 0.05}]
        set slopes [engine $m]
        foreach slope {S-2R_low S-2R_high} {
            if {[dict get $slopes $slope] >= [dict get $last $slope]} {
                lappend rising $slope $m
            }
        }
        set last $slopes
    }
    set rising
} -result {}

# LIMITS
# With T far above R0 C the hold dominates and S-1R tends to
# k (1 + (1 - m) T / (R0 C)). With T far below it the output tracks the
# continuous one and S-1R tends to k / m.
test ramp-long-period {S-1R at T = 1 ms matches k (1 + (1 - m) T / (R0 C))} -body {
    set slope [dict get [atisr::ramp::one_r 0.5 1e-3 $C 2500] s1r]
    set hand [expr {1 + 0.5 * 1e-3 / (2500 * $C)}]
    expr {abs($slope / $hand - 1) < 1e-9}
} -result 1

test ramp-short-period {S-1R at T = 1 fs matches k / m} -body {
    set slope [dict get [atisr::ramp::one_r 0.25 1e-15 $C 2500] s1r]
    expr {abs($slope / 4.0 - 1) < 1e-6}
} -result 1

# For x = m T / (R0 C) near 0, a / k tends to (1 - m) T (1/2 + x/12), and the
# Switched-2R slopes tend to R2 / R1 and 1.
test ramp-small-m {at m = 1e-8 and 1e-12 a lies within 1e-12 of its series limit} -body {
    set off {}
    foreach m {1e-8 1e-12} {
        set a [dict get [atisr::ramp::one_r $m $T $C 2500] a]
        set x [expr {$m * $T / (2500 * $C)}]
        set limit [expr {(1 - $m) * $T * (0.5 + $x / 12)}]
        if {abs($a / $limit - 1) > 1e-12} {
            lappend off $m $a
        }
    }
    set off
} -result {}

test ramp-small-m-2r {at m = 1e-8 the Switched-2R slopes lie within 1e-7 of R2 / R1 and 1} -body {
    set two [atisr::ramp::two_r 1e-8 $T $C 4000 7000]
    list [expr {abs([dict get $two s2r_low] / 1.75 - 1) < 1e-7}] \
        [expr {abs([dict get $two s2r_high] - 1) < 1e-7}]
} -result {1 1}

# Reference values from the series summed in exact fractions to 80 terms
test ramp-series-limit {each side of x = 0.1 the excess lies within 1e-14 of its exact value} -body {
    set off {}
    foreach x {0.0999999999999 0.1000000000001} exact {0.5083319447750413 0.5083319447750579} {
        set value [atisr::ramp::excess $x]
        if {abs($value / $exact - 1) > 1e-14} {
            lappend off $x $value
        }
    }
    list $atisr::ramp::series_limit $off
} -result {0.1 {}}

test ramp-short-period-2r {at T = 1e-30 s the slopes are k / m, R / R1 and R / R2} -body {
    set one [atisr::ramp::one_r 0.5 1e-30 $C 2500]
    set two [atisr::ramp::two_r 0.5 1e-30 $C 4000 7000]
    set R [expr {1.0 / (0.5 / 4000 + 0.5 / 7000)}]
    list [format %.12f [dict get $one s1r]] \
        [expr {abs([dict get $two s2r_low] / ($R / 4000) - 1) < 1e-12}] \
        [expr {abs([dict get $two s2r_high] / ($R / 7000) - 1) < 1e-12}]
} -result {2.000000000000 1 1}

test ramp-overflow {slopes that overflow stop with the inputs} -body {
    list [catch {atisr::ramp::one_r 0.5 1e299 1e-299 2500} message] $message
} -result {1 {atisr: the Switched-1R slopes are out of range at m = 0.5, T = 1e299, C = 1e-299, R0 = 2500, k = 1.0, G = 1.0}}

test ramp-not-finite {an input of inf or nan stops with its name} -body {
    list [catch {atisr::ramp::one_r 0.5 Inf $C 2500} first] $first \
        [catch {atisr::ramp::two_r 0.5 $T $C 4000 NaN} second] $second \
        [catch {atisr::ramp::one_r 0.5 $T $C 2500 -Inf} third] $third
} -result {1 {atisr: T = Inf is out of range} 1 {atisr: R2 = NaN is out of range} 1 {atisr: k = -Inf is out of range}}

test ramp-equal-resistors {with R1 = R2 both S-2R slopes are the continuous slope k} -body {
    set two [atisr::ramp::two_r 0.3 $T $C 5000 5000 2.0]
    list [format %.9f [dict get $two s2r_low]] [format %.9f [dict get $two s2r_high]] \
        [expr {abs([dict get $two b]) < 1e-24}] [expr {abs([dict get $two c]) < 1e-24}]
} -result {2.000000000 2.000000000 1 1}

test ramp-gain {the output slopes scale with G} -body {
    set plain [atisr::ramp::two_r 0.5 $T $C 4000 7000 1.0 1.0]
    set scaled [atisr::ramp::two_r 0.5 $T $C 4000 7000 1.0 0.8]
    set one [atisr::ramp::one_r 0.5 $T $C 2500 1.0 0.8]
    list [format %.6f [expr {[dict get $scaled s2r_low] / [dict get $plain s2r_low]}]] \
        [format %.6f [expr {[dict get $scaled s2r_high] / [dict get $plain s2r_high]}]] \
        [format %.4f [expr {[dict get $one s1r] / 0.8}]]
} -result {0.800000 0.800000 2.3701}

# COMMAND LINE
set given {-T 10n -C 3p -R0 2.5k -R1 4k -R2 7k}

test ramp-command {atisr slopes prints the offsets and the slopes} -body {
    lassign [atisr slopes -m 0.5 {*}$given] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^(a|S-2R low-R)}]
} -result {0 {{a / k (ns)               2.7757} {S-2R low-R / k           1.3308}}}

test ramp-sweep-m {the m sweep runs from 0.05 to 0.95 at the given T} -body {
    lassign [atisr slopes --sweep m {*}$given] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 10]
} -result {0 20 {0.5          2.3701       1.3308       0.7604}}

test ramp-sweep-T {the T sweep runs from 1 to 40 ns at the given m} -body {
    lassign [atisr slopes --sweep T -m 0.5 -C 3p -R0 2.5k -R1 4k -R2 7k] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 10]
} -result {0 41 {10           2.3701       1.3308       0.7604}}

# BAD INPUTS
foreach {name arguments message} {
    m-zero      {-m 0 -T 10n}          {m = 0.0 must lie between 0 and 1}
    m-one       {-m 1 -T 10n}          {m = 1.0 must lie between 0 and 1}
    m-below     {-m -0.01 -T 10n}      {m = -0.01 must lie between 0 and 1}
    m-above     {-m 1.0001 -T 10n}     {m = 1.0001 must lie between 0 and 1}
    T-zero      {-m 0.5 -T 0}          {T = 0.0 must be above 0}
    T-negative  {-m 0.5 -T -1n}        {T = -1e-9 must be above 0}
    T-garbled   {-m 0.5 -T ten}        {T "ten" is not a number}
    T-suffix    {-m 0.5 -T 10x}        {T "10x" is not a number}
    T-no-value  {-m 0.5 -T}            {-T has no value}
    m-missing   {-T 10n}               {-m is missing}
    unknown     {-m 0.5 -T 10n -L 1}   {unknown option -L}
} {
    test ramp-bad-$name "atisr slopes stops with a message: $message" -body {
        set full [concat $arguments [lrange $given 2 end]]
        if {$name in {T-no-value}} {
            set full [concat [lrange $given 2 end] $arguments]
        }
        atisr slopes {*}$full
    } -result [list 1 "atisr: $message"]
}

test ramp-bad-R1-above-R2 {R1 just above R2 stops the command, R1 = R2 does not} -body {
    list [atisr slopes -m 0.5 -T 10n -C 3p -R0 2.5k -R1 7.001k -R2 7k] \
        [lindex [atisr slopes -m 0.5 -T 10n -C 3p -R0 2.5k -R1 7k -R2 7k] 0]
} -result {{1 {atisr: R1 = 7001.0 must not exceed R2 = 7000.0}} 0}

test ramp-bad-command {an unknown command stops with the usage} -body {
    lassign [atisr slope] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {atisr: unknown command "slope"}}

test ramp-bad-table1 {atisr table1 takes no arguments} -body {
    atisr table1 -m 0.5
} -result {1 {atisr: table1 takes no arguments}}

test ramp-bad-table1-one {atisr table1 stops on a single unexpected argument} -body {
    atisr table1 extra
} -result {1 {atisr: table1 takes no arguments}}

cleanupTests
