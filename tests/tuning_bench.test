source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design_path [file join $root designs sw2r.tcl]
set design [atisr::size::load_design $design_path]
set corner [dict get $design corners tt]
set vdd [dict get $corner vdd]
set clock [dict get $design clock_hz]
set period [expr {1.0 / $clock}]
set settings $atisr::emit::tuning
set pi [expr {acos(-1)}]
set farads 1e-12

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

proc fmt {value} {
    return [format %.9g $value]
}

proc value {spec key default} {
    expr {[dict exists $spec $key] ? [dict get $spec $key] : $default}
}

# ROW LIMITS
# The bounds of each figure in the limits file, by figure
proc row_limits {path} {
    set limits [dict create]
    set block {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set limits [with_block $limits $block]
            set block {}
        } elseif {[regexp {^figure\s*=\s*"([^"]*)"} $line -> figure]} {
            dict set block figure $figure
        } elseif {[regexp {^(min|max)\s*=\s*([-+0-9.eE]+)\s*$} $line -> bound number]} {
            dict set block $bound $number
        }
    }
    return [with_block $limits $block]
}

proc with_block {limits block} {
    if {[dict exists $block figure]} {
        dict set limits [dict get $block figure] [dict remove $block figure]
    }
    return $limits
}

set limits [row_limits [file join $root signoff sw2r.limits.toml]]
proc limit {figure bound} {
    global limits
    if {![dict exists $limits $figure $bound]} {
        error "the limits file gives $figure no $bound"
    }
    return [dict get $limits $figure $bound]
}
set cutoff_low [limit tuning.fc_mid_mhz min]
set cutoff_high [limit tuning.fc_mid_mhz max]
set reach_low [limit tuning.fc_low_mhz max]
set reach_high [limit tuning.fc_high_mhz min]
set span_min [limit tuning.span min]
set past 0.015

# SIZES AND EMITTED BENCHES
set build [makeDirectory tuning_build]
set sizes_path [file join $build sw2r sizes.tcl]
file mkdir [file dirname $sizes_path]
foreach command [list [list size $design_path -o $sizes_path] [list emit $design_path -o $build]] {
    exec [info nameofexecutable] [file join $root bin atisr] {*}$command
}
source $sizes_path
set G [dict get $sizes G]
set trims [atisr::emit::trim_ports $sizes trim]
set xdut "xdut vin out cm clk iref $trims vdd 0 sw2r"

set cases {mid span_low span_high low high}
set case_texts [dict create]
foreach case $cases {
    dict set case_texts $case [read_text [file join $build benches tuning $case.sp]]
}
set tau_text [read_text [file join $build benches tau.sp]]

set folder [makeDirectory tuning_bench]
set init [file join $folder init]
file mkdir $init
makeFile "set ngbehavior=hsa\nset norefvalue\nset ng_nomodcheck\nset numdgt=10" .spiceinit $init
set ::env(SPICE_USERINIT_DIR) $init

# STAND-INS
# Each stand-in holds every net that the benches' nodesets name.
set dut_nets {}
set amp_nets {}
foreach net [dict keys [atisr::emit::nodesets $sizes]] {
    if {[regexp {^xdut\.xamp\.(\w+)$} $net -> name]} {
        lappend amp_nets $name
    } elseif {[regexp {^xdut\.(\w+)$} $net -> name]} {
        lappend dut_nets $name
    }
}

proc ports {} {
    global trims
    return "vin vout vcm clk iref $trims vdd vss"
}

# Nets that a stand-in does not use, each held by a resistor
proc held_nets {nets used reference} {
    set lines {}
    foreach net $nets {
        if {$net ni $used} {
            lappend lines "r$net $net $reference 1e6"
        }
    }
    return $lines
}

proc amp_standin {nets} {
    return [list ".subckt standin_amp vcm vg vout iref vdd vss" \
        "eamp vout vcm vcm vg 1e6" \
        "riref iref vss 10e3" \
        {*}[held_nets $nets {} vss] \
        ".ends standin_amp"]
}

# A continuous first-order integrator: gain, and the pole 1/(2 pi ohms farads)
proc tuning_standin {amp_nets} {
    global dut_nets
    return "[join [list {*}[amp_standin $amp_nets] \
        ".subckt sw2r [ports] params: ohms=10e3 gain=0.5 farads=1e-12" \
        "rin vin vg {ohms/gain}" \
        "rfb vg vout {ohms}" \
        "cfb vg vout {farads}" \
        "xamp vcm vg vout iref vdd vss standin_amp" \
        {*}[held_nets $dut_nets vg vcm] \
        ".ends sw2r"] \n]\n"
}

# Feedback from x1 with the clock high and from x2 with it low, and an
# output level for each phase. ngspice 45 treats an sw switch as open in
# an ac analysis whatever the operating point says, so each switch is a
# B-source conductance of 1 kS or 1 pS.
proc tau_standin {} {
    global amp_nets dut_nets
    return "[join [list {*}[amp_standin $amp_nets] \
        ".subckt sw2r [ports] params: in1=20e3 fb1=10e3 in2=20e3 fb2=10e3 farads=1e-12 level1=0 level2=0" \
        "rin1 vin x1 {in1}" \
        "rfb1 x1 o {fb1}" \
        "b1 x1 vg i = v(x1, vg) * (v(clk, vss) > {vdd/2} ? 1e3 : 1e-12)" \
        "rin2 vin x2 {in2}" \
        "rfb2 x2 o {fb2}" \
        "b2 x2 vg i = v(x2, vg) * (v(clk, vss) > {vdd/2} ? 1e-12 : 1e3)" \
        "cfb vg o {farads}" \
        "xamp vcm vg o iref vdd vss standin_amp" \
        "bout vout vcm v = v(o, vcm) + (v(clk, vss) > {vdd/2} ? {level1} : {level2})" \
        {*}[held_nets $dut_nets {vg x1 x2} vcm] \
        ".ends sw2r"] \n]\n"
}

set header [makeFile ".param vdd=$vdd rload=[dict get $design load_ohms] cload=[dict get $design load_farads]" header.sp $folder]
set netlist [write_text [file join $folder standin.sp] [tuning_standin $amp_nets]]
set no_tail [write_text [file join $folder standin_no_tail.sp] [tuning_standin [lsearch -all -inline -not -exact $amp_nets tail]]]
set tau_cells [write_text [file join $folder tau_standin.sp] [tau_standin]]

# DECKS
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

# Replaces the first of two or more equal lines, each by a list of lines.
# A case prints its figure in the fit's branch first and in the
# confirming tone's branch after it.
proc changed_first {lines changes} {
    foreach {old new} $changes {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] < 2} {
            error "the deck holds [llength $found] lines \"$old\", not two or more"
        }
        set lines [lreplace $lines [lindex $found 0] [lindex $found 0] {*}$new]
    }
    return $lines
}

# The two nets of a source line
proc source_nets {lines name} {
    set line [lsearch -inline -regexp $lines "^$name "]
    if {$line eq ""} {
        error "the deck has no source $name"
    }
    return [join [lrange $line 1 2] {, }]
}

# The stand-in of one tuning case in place of the deck's xdut line. The
# stand-in sits between two B-sources: one scales each tone on its way
# in (the bench reads both tones' gains against vin), the other adds an
# output offset and, once the step source is up, a growing exponential
# or a ring at half the clock rate. ngspice sets time to the swept value
# in a DC sweep, so the step source and not time opens the gate.
proc standin_lines {lines spec} {
    global G farads pi period settings trims
    set fc [expr {1e6 * [dict get $spec fc]}]
    set ohms [expr {1 / (2 * $pi * $fc * $farads)}]
    set gain [value $spec gain $G]
    set at [fmt [expr {[dict get $settings delay] + [dict get $settings step_period] * $period}]]
    set gate "v([source_nets $lines vstep]) > [fmt [expr {[dict get $settings step] / 2}]]"
    set output "v(core, cm) + [fmt [value $spec offset 0]]"
    if {[value $spec grow 0] != 0} {
        append output " + [fmt [dict get $spec grow]] * ($gate ? exp((time - $at) / [fmt $period]) - 1 : 0)"
    }
    if {[value $spec ring 0] != 0} {
        append output " + [fmt [dict get $spec ring]] * ($gate ? sin([fmt [expr {$pi / $period}]] * (time - $at)) : 0)"
    }
    set input "v(vin, cm)"
    foreach tone {high low confirm} {
        append input " + [fmt [expr {[value $spec $tone 1] - 1}]] * v([source_nets $lines v$tone])"
    }
    return [list \
        "xdut drive core cm clk iref $trims vdd 0 [value $spec cell sw2r] ohms=[fmt $ohms] gain=[fmt $gain] farads=$farads" \
        "bdrive drive cm v = $input" \
        "bout out cm v = $output"]
}

# Lines after the step's transient that integrate the clock and each
# trim bit over it. An integral is used because meas avg on these
# pulses reads 0.15 % high.
proc clock_lines {case} {
    global sizes settings period
    set span "from=[fmt [dict get $settings delay]] to=[fmt [expr {[dict get $settings delay] + [dict get $settings periods] * $period}]]"
    set lines [list "meas tran duty_$case integ v(clk) $span"]
    for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
        lappend lines "meas tran bit${bit}_$case integ v(trim$bit) $span"
    }
    return $lines
}

proc case_text {case spec} {
    global case_texts xdut
    set lines [split [string trimright [dict get $case_texts $case] \n] \n]
    set lines [changed $lines [list $xdut [standin_lines $lines $spec]]]
    if {[value $spec clock 0]} {
        set run [lsearch -regexp $lines {^tran }]
        set lines [linsert $lines $run+1 {*}[clock_lines $case]]
    }
    set lines [changed $lines [value $spec changes {}]]
    set lines [changed_first $lines [value $spec first_changes {}]]
    return "[join $lines \n]\n"
}

# Copies of the case decks under decks/NAME
proc case_folder {name specs} {
    global folder
    set here [file join $folder decks $name]
    file delete -force $here
    dict for {case spec} $specs {
        write_text [file join $here $case.sp] [case_text $case $spec]
    }
    return $here
}

# A deck in the runner's form: its first line, the header and the cells,
# then the rest
proc runnable {path text cells {head {}}} {
    if {$head eq ""} {
        set head $::header
    }
    set first [string first \n $text]
    return [write_text $path [join [list [string range $text 0 $first-1] \
        ".include \"[file normalize $head]\"" ".include \"[file normalize $cells]\"" \
        [string range $text $first+1 end]] \n]]
}

proc environment {name args} {
    global folder header netlist
    return [dict merge [dict create SIGNOFF_DIR [file join $folder runs $name] \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] $args]
}

# RUN LOGS
set run_calls {}
rename atisr::ngspice::run atisr::ngspice::run_unwatched
proc atisr::ngspice::run {decks {jobs 2} {label {}}} {
    lappend ::run_calls [list [llength $decks] $jobs $label]
    return [run_unwatched $decks $jobs $label]
}

# The runner's status and output or message for one folder of case decks,
# and the case logs by name
proc run_set {name folder_of_decks args} {
    global results logs
    set atisr::ngspice::logs {}
    set status [catch {atisr::runner::tuning $folder_of_decks [environment $name {*}$args]} output]
    dict set results $name [list $status $output]
    dict for {deck log} $atisr::ngspice::logs {
        dict set logs $name [file tail [file dirname $deck]] $log
    }
}

proc plain {fc} {
    return [dict create fc $fc]
}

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

# Every value printed under a name, in order
proc printed_all {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> number]
                    || ![string is double -strict $number]} {
                error "cannot read $name from \"[string trim $line]\""
            }
            lappend values $number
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

proc printed {name figure} {
    single [printed_all [output_of $name] $figure] "$figure from the runner on $name"
}

proc logged {name case figure} {
    single [printed_all [log_of $name $case] $figure] "$figure in the $name $case log"
}

# The value of a meas line, which goes on to give its range
proc measured {log figure} {
    set found [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S+)" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "no single $figure measured"
    }
    return [lindex $found 1]
}

proc error_lines {log} {
    return [lsearch -all -inline -regexp [split $log \n] {(?i)^\s*error}]
}

# prints: one figure and no error line; refused: no figure and a single
# error line that matches the pattern; otherwise what was found
proc verdict {log figure pattern} {
    set count [llength [printed_all $log $figure]]
    set errors [error_lines $log]
    if {$count == 1 && [llength $errors] == 0} {
        return prints
    }
    if {$count == 0 && [llength $errors] == 1 && [regexp $pattern [lindex $errors 0]]} {
        return refused
    }
    return "$count $figure, errors: [join $errors {; }]"
}

proc refusal {name} {
    global results
    lassign [dict get $results $name] status output
    if {!$status} {
        return "the runner passed $name: [join [split $output \n] {, }]"
    }
    return $output
}

# RUNNER SETS
lassign [list [expr {1 + $past}] [expr {1 - $past}]] over under
set tuning_sets [dict create \
    outside [dict create \
        mid [plain [expr {$cutoff_low * $under}]] \
        span_low [plain 8] \
        span_high [plain [expr {8 * $span_min * $under}]] \
        low [plain [expr {$reach_low * $over}]] \
        high [plain [expr {$reach_high * $under}]]] \
    inside [dict create \
        mid [dict create fc [expr {$cutoff_low * $over}] clock 1] \
        span_low [dict create fc 7 clock 1] \
        span_high [dict create fc [expr {7 * $span_min * $over}] clock 1] \
        low [dict create fc [expr {$reach_low * $under}] clock 1] \
        high [dict create fc [expr {$reach_high * $over}] clock 1]] \
    outside_top [dict create \
        mid [plain [expr {$cutoff_high * $over}]] \
        span_low [plain 12] \
        span_high [plain 6] \
        low [plain 3] \
        high [plain 30]] \
    inside_top [dict create \
        mid [plain [expr {$cutoff_high * $under}]] \
        span_low [plain 5] \
        span_high [plain 20] \
        low [plain 25] \
        high [plain 4]]]
set edge_sets [dict keys $tuning_sets]
set plain_cases [dict create mid [plain 10] span_low [plain 8] span_high [plain 12] \
    low [plain 9] high [plain 11]]
dict set tuning_sets plain $plain_cases

proc with {cases case key value} {
    dict set cases $case $key $value
    return $cases
}
set runner_sets [dict create \
    twice [with $plain_cases mid first_changes {"print fc_mid_mhz" {"print fc_mid_mhz" "print fc_mid_mhz"}}] \
    no_figure [with $plain_cases span_high first_changes {"print fc_span_high_mhz" {}}] \
    garbled [with $plain_cases span_low first_changes {"print fc_span_low_mhz" {"echo \"fc_span_low_mhz = ten\""}}] \
    negative [with $plain_cases high first_changes {"print fc_high_mhz" {"echo \"fc_high_mhz = -11\""}}] \
    broken [with $plain_cases low cell no_such_cell]]

# RUNS
set started [clock milliseconds]
set results [dict create]
set logs [dict create]
dict for {name specs} [dict merge $tuning_sets $runner_sets] {
    run_set $name [case_folder $name $specs]
}
set plain_folder [file join $folder decks plain]
run_set no_tail $plain_folder SIGNOFF_NETLIST $no_tail

# GUARD DECKS
# The mid case alone, run three at a time outside the runner. The tones
# are shaped on a 10 MHz stand-in, whose step the plain set has read.
set level [dict get $settings level]
set gain_db [dict get $settings gain_db]
set under_low [dict get $settings under_low]
set under_high [dict get $settings under_high]
set agree [dict get $settings agree]
set volts_in [expr {$level - 0.05}]
set volts_out [expr {$level + 0.05}]
set db_in [expr {$gain_db - 0.1}]
set db_out [expr {$gain_db + 0.1}]

set guard_specs [dict create]
foreach sign {1 -1} side {high low} {
    foreach {where volts db} [list in $volts_in $db_in out $volts_out $db_out] {
        dict set guard_specs level_${where}_$side [dict create fc 10 offset [expr {$sign * $volts}]]
        dict set guard_specs flat_${where}_$side [dict create fc 10 gain [expr {$G * 10 ** ($sign * $db / 20.0)}]]
    }
}
# An output that moves with vin, so the flat gain is negative and its
# log cannot be taken
dict set guard_specs flat_negative [dict create fc 10 gain [expr {-$G}]]
dict set guard_specs step_grows {fc 10 grow 1e-3}
dict set guard_specs step_rings {fc 10 ring 0.05}
dict set guard_specs step_slow {fc 1}
dict set guard_specs step_fast {fc 45}
dict set guard_specs under_pole {fc 80}
# Poles either side of the step's early_rho, and a fast pole whose step
# carries a ring at half the clock rate of 2 mV
set early_rho [dict get $settings early_rho]
set early_fc [expr {-log($early_rho) / (2 * $pi * $period) / 1e6}]
dict set guard_specs rho_late_side [dict create fc [expr {0.94 * $early_fc}]]
dict set guard_specs rho_early_side [dict create fc [expr {1.1 * $early_fc}]]
dict set guard_specs fast_ripple {fc 37 ring 2e-3}

proc tones {fc} {
    global clock
    set n [expr {max(3, round($clock / (1e6 * $fc)))}]
    return [list [expr {$clock / $n}] [expr {$clock / $n / 2.0}]]
}

proc first_order {fc frequency} {
    global G
    expr {$G / sqrt(1 + ($frequency / (1e6 * $fc)) ** 2)}
}

# A 10 MHz stand-in whose tones read the gains given
proc toned {high_gain low_gain} {
    lassign [tones 10] high low
    return [dict create fc 10 high [expr {$high_gain / [first_order 10 $high]}] \
        low [expr {$low_gain / [first_order 10 $low]}]]
}

# Tones under the flat gain by db, their ratio that of the stand-in
proc under_by {db} {
    global G
    lassign [tones 10] high
    set scale [expr {$G * 10 ** (-$db / 20.0) / [first_order 10 $high]}]
    return [dict create fc 10 high $scale low $scale]
}

dict set guard_specs under_low_out [under_by [expr {$under_low - 0.1}]]
dict set guard_specs under_low_in [under_by [expr {$under_low + 0.1}]]
dict set guard_specs under_high_in [under_by [expr {$under_high - 0.1}]]
dict set guard_specs under_high_out [under_by [expr {$under_high + 0.1}]]
lassign [tones 10] high_hz low_hz
dict set guard_specs under_crossed [toned [first_order 10 $high_hz] [expr {0.98 * [first_order 10 $high_hz]}]]

# Tones of a first-order response whose cutoff lies off the step's pole
# by the agree limit, 1.5 % past it or short of it
set agree_problem ""
if {[catch {logged plain mid fc_step_mhz} step_mhz]} {
    set agree_problem $step_mhz
} else {
    foreach {name ratio} [list \
            agree_out_high [expr {(1 + $agree) * $over}] agree_in_high [expr {(1 + $agree) * $under}] \
            agree_out_low [expr {(1 - $agree) * $under}] agree_in_low [expr {(1 - $agree) * $over}]] {
        set fit [expr {$step_mhz * $ratio}]
        dict set guard_specs $name [toned [first_order $fit $high_hz] [first_order $fit $low_hz]]
    }
    # Tones whose fit lies off the step's pole by the confirm limit, 1.5 %
    # short of it or past it, and past it with the confirming tone's gain
    # scaled 4 dB down. The confirming tone is not scaled otherwise, so it
    # reads the stand-in's own 10 MHz.
    set confirm [dict get $settings confirm]
    foreach {name ratio} [list confirm_skip [expr {(1 + $confirm) * $under}] \
            confirm_run [expr {(1 + $confirm) * $over}] confirm_far [expr {(1 + $confirm) * $over}]] {
        set fit [expr {$step_mhz * $ratio}]
        dict set guard_specs $name [toned [first_order $fit $high_hz] [first_order $fit $low_hz]]
    }
    dict set guard_specs confirm_far confirm [expr {10 ** (-4 / 20.0)}]
}

set guard_paths [dict create]
dict for {name spec} $guard_specs {
    dict set guard_paths $name [runnable [file join $folder guards $name run.sp] [case_text mid $spec] $netlist]
}

# Tau decks: feedback, flat gain off G in dB and output level, each for
# the clock high and the clock low. With 1 ohm the corner lies near
# 160 GHz, far above the sweep.
proc tau_spec {fb1 fb2 {db1 0} {db2 0} {level1 0} {level2 0}} {
    global G
    return [dict create in1 [expr {$fb1 / ($G * 10 ** ($db1 / 20.0))}] fb1 $fb1 \
        in2 [expr {$fb2 / ($G * 10 ** ($db2 / 20.0))}] fb2 $fb2 level1 $level1 level2 $level2]
}
set tau_specs [dict create \
    tau_up [tau_spec 20e3 10e3] \
    tau_down [tau_spec 7.5e3 15e3] \
    tau_no_high [tau_spec 1 10e3] \
    tau_no_low [tau_spec 10e3 1] \
    level_in_a [tau_spec 10e3 10e3 0 0 $volts_in -$volts_in] \
    level_in_b [tau_spec 10e3 10e3 0 0 -$volts_in $volts_in] \
    level_out_1_high [tau_spec 10e3 10e3 0 0 $volts_out 0] \
    level_out_1_low [tau_spec 10e3 10e3 0 0 -$volts_out 0] \
    level_out_2_high [tau_spec 10e3 10e3 0 0 0 $volts_out] \
    level_out_2_low [tau_spec 10e3 10e3 0 0 0 -$volts_out] \
    flat_in_a [tau_spec 10e3 10e3 $db_in -$db_in] \
    flat_in_b [tau_spec 10e3 10e3 -$db_in $db_in] \
    flat_out_1_high [tau_spec 10e3 10e3 $db_out 0] \
    flat_out_1_low [tau_spec 10e3 10e3 -$db_out 0] \
    flat_out_2_high [tau_spec 10e3 10e3 0 $db_out] \
    flat_out_2_low [tau_spec 10e3 10e3 0 -$db_out]]
dict for {name spec} $tau_specs {
    set parameters [join [lmap {key number} $spec {format %s=%s $key [fmt $number]}]]
    set text [join [changed [split [string trimright $tau_text \n] \n] \
        [list $xdut [list "$xdut $parameters farads=$farads"]]] \n]
    dict set guard_paths $name [runnable [file join $folder tau $name run.sp] $text\n $tau_cells]
}

# REAL CELLS
# The emitted mid deck on the drawn cells at tt, once with iref at 0 and
# once as emitted but cut off before the step.
set real_problem ""
if {![info exists env(PDK_ROOT)]} {
    set real_problem "PDK_ROOT is not set, so the kit models cannot be read"
} elseif {[catch {
    set real_header [write_text [file join $folder real header.sp] [join [list \
        [atisr::ngspice::kit_library $env(PDK_ROOT) $corner] \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd rload=[dict get $design load_ohms] cload=[dict get $design load_farads]"] \n]\n]
    set real_cells [write_text [file join $folder real cells.sp] [join [lmap path \
        [lsort [glob -directory [file join $build cells] *.spice]] {format ".include \"%s\"" $path}] \n]\n]
    set real_lines [split [string trimright [dict get $case_texts mid] \n] \n]
    set iref_line [lsearch -inline -regexp $real_lines {^iref vdd iref }]
    set unbiased [changed $real_lines [list $iref_line [list "iref vdd iref 0"]]]
    set cut [lsearch -exact $real_lines "* STEP"]
    if {$cut < 0} {
        error "the mid deck has no * STEP line"
    }
    set held [concat [lrange $real_lines 0 $cut-1] \
        [list "echo \"operating points held\"" end end .endc .end]]
    foreach {name lines} [list real_unbiased $unbiased real_held $held] {
        dict set guard_paths $name [runnable [file join $folder real $name run.sp] [join $lines \n]\n \
            $real_cells $real_header]
    }
} message]} {
    set real_problem $message
}

set guard_failed [catch {atisr::ngspice::run_unwatched [dict values $guard_paths] 3} guard_logs]
if {$guard_failed} {
    set guard_logs $atisr::ngspice::logs
}
dict for {deck log} $guard_logs {
    write_text [file rootname $deck].log $log
}
puts [format "tuning_bench: %d runner calls and %d guard decks in %.1f s" [llength $run_calls] \
    [dict size $guard_paths] [expr {([clock milliseconds] - $started) / 1e3}]]

proc guard_log {name} {
    global guard_logs guard_paths
    if {![dict exists $guard_paths $name]} {
        error "no guard deck $name"
    }
    set path [dict get $guard_paths $name]
    if {![dict exists $guard_logs $path] || [string trim [dict get $guard_logs $path]] eq ""} {
        error "the $name deck left no output"
    }
    return [dict get $guard_logs $path]
}

proc guard_verdict {name pattern} {
    verdict [guard_log $name] fc_mid_mhz $pattern
}

proc guard_figure {name figure} {
    single [printed_all [guard_log $name] $figure] "$figure in $name"
}

# HAND VALUES
proc hand_fc {name case} {
    global tuning_sets
    return [dict get $tuning_sets $name $case fc]
}

proc hand_span {name} {
    expr {double([hand_fc $name span_high]) / [hand_fc $name span_low]}
}

# Relative error of a figure, or a message when it lies further from the
# hand value than the tolerance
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

test tuning-cutoff-edges {a cutoff 1.5 % past and 1.5 % short of either cutoff limit lands on its own side} -body {
    list [expr {[printed outside fc_mid_mhz] < $cutoff_low}] \
        [expr {[printed inside fc_mid_mhz] >= $cutoff_low}] \
        [expr {[printed inside_top fc_mid_mhz] <= $cutoff_high}] \
        [expr {[printed outside_top fc_mid_mhz] > $cutoff_high}]
} -result {1 1 1 1}

test tuning-reach-edges {fc_low and fc_high 1.5 % either side of their limits land on their own side} -body {
    list [expr {[printed outside fc_low_mhz] > $reach_low}] \
        [expr {[printed inside fc_low_mhz] <= $reach_low}] \
        [expr {[printed outside fc_high_mhz] < $reach_high}] \
        [expr {[printed inside fc_high_mhz] >= $reach_high}]
} -result {1 1 1 1}

test tuning-span-edges {a span 1.5 % short of and 1.5 % past its limit lands on its own side} -body {
    list [expr {[printed outside span] < $span_min}] [expr {[printed inside span] >= $span_min}]
} -result {1 1}

test tuning-span-order {the span is fc(span_high) over fc(span_low), within 1 % of the hand ratio, with the larger fc in either case} -body {
    set checks {}
    set exact {}
    foreach name $edge_sets {
        lappend checks [off_by "$name span" [printed $name span] [hand_span $name] 0.01]
        set ratio [expr {[printed $name fc_span_high_mhz] / [printed $name fc_span_low_mhz]}]
        lappend exact [expr {abs([printed $name span] / $ratio - 1) < 1e-8}]
    }
    list [worst "span against the hand ratio" $checks] $exact \
        [expr {[printed outside_top span] < 1}] [expr {[printed inside_top span] > 1}]
} -result {1 {1 1 1 1} 1 1}

test tuning-case-clock {each case runs at its own duty cycle and trim code} -body {
    set found {}
    set full [expr {$vdd * [dict get $settings periods] * $period}]
    foreach {case m code} [atisr::emit::tuning_cases $design $sizes] {
        set log [log_of inside $case]
        set duty [expr {[measured $log duty_$case] / $full}]
        set read 0
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            set share [expr {[measured $log bit${bit}_$case] / $full}]
            if {abs($share - round($share)) > 1e-3} {
                error "$case: trim bit $bit sits at [expr {$share * $vdd}] V"
            }
            incr read [expr {round($share) << $bit}]
        }
        if {abs($duty - $m) > 1e-3 || $read != $code} {
            lappend found "$case: duty [format %.5f $duty] code $read against $m and $code"
        }
    }
    set found
} -result {}

# GUARDS
# 1 when a figure lies within tolerance of the value intended, or the figure
proc near {figure intended tolerance} {
    expr {abs($figure - $intended) <= $tolerance ? 1 : $figure}
}

test tuning-level-guard {an output 0.05 V inside the level limit prints its figure and one 0.05 V past it prints none, on either side} -body {
    lmap name {level_in_high level_in_low level_out_high level_out_low} intended \
            [list $volts_in -$volts_in $volts_out -$volts_out] {
        list [near [guard_figure $name level] $intended 1e-3] [guard_verdict $name {sits .* from mid-supply}]
    }
} -result {{1 prints} {1 prints} {1 refused} {1 refused}}

test tuning-flat-guard {a flat gain 0.1 dB inside the limit from G prints its figure and one 0.1 dB past it prints none, above and below G} -body {
    lmap name {flat_in_high flat_in_low flat_out_high flat_out_low} intended \
            [list $db_in -$db_in $db_out -$db_out] {
        list [near [expr {20 * log10([guard_figure $name flat] / $G)}] $intended 0.01] \
            [guard_verdict $name {flat gain .* is not G}]
    }
} -result {{1 prints} {1 prints} {1 refused} {1 refused}}

test tuning-flat-negative {a flat gain of -G, whose dB ngspice cannot take, prints ngspice's error and the bench's and no figure} -body {
    set log [guard_log flat_negative]
    list [expr {[guard_figure flat_negative flat] < 0}] [llength [printed_all $log fc_mid_mhz]] \
        [llength [lsearch -all -regexp [error_lines $log] {flat gain .* is not G}]] \
        [llength [lsearch -all -regexp [error_lines $log] {out of range for log10}]]
} -result {1 0 1 1}

test tuning-step-guard {a step that grows or rings prints no figure, and steps whose ratio lies near 1 (a 1 MHz pole) or near 0 (45 MHz) print theirs} -body {
    puts [format "tuning_bench: the 45 MHz pole reads %+.2f %%" \
        [expr {100 * ([guard_figure step_fast fc_mid_mhz] / 45.0 - 1)}]]
    list [expr {[guard_figure step_grows rho] >= 1}] [guard_verdict step_grows {does not decay}] \
        [expr {[guard_figure step_rings rho] <= 0}] [guard_verdict step_rings {does not decay}] \
        [expr {[guard_figure step_slow rho] > 0.9}] [guard_verdict step_slow {}] \
        [off_by "1 MHz" [guard_figure step_slow fc_mid_mhz] 1 0.01] \
        [expr {[guard_figure step_fast rho] < 0.1}] [guard_verdict step_fast {}]
} -match regexp -result {^1 refused 1 refused 1 prints [-+0-9.e]+ 1 prints$}

test tuning-step-early {a pole 10 % above the one where the early ratio reaches early_rho takes the early ratio, one 6 % below takes the late one, each reading its pole within 5 %, and a 37 MHz pole whose step rings at half the clock rate prints its figure within 3 %} -body {
    list [expr {[guard_figure rho_early_side rho] == [guard_figure rho_early_side rho_early]}] \
        [expr {[guard_figure rho_early_side rho_early] < $early_rho}] \
        [off_by early [guard_figure rho_early_side fc_step_mhz] [expr {1.1 * $early_fc}] 0.05] \
        [expr {[guard_figure rho_late_side rho] == [guard_figure rho_late_side rho_late]}] \
        [expr {[guard_figure rho_late_side rho_early] > $early_rho}] \
        [off_by late [guard_figure rho_late_side fc_step_mhz] [expr {0.94 * $early_fc}] 0.05] \
        [expr {[guard_figure fast_ripple rho_late] <= 0 || [guard_figure fast_ripple rho_late] >= 1}] \
        [guard_verdict fast_ripple {}] \
        [off_by ripple [guard_figure fast_ripple fc_mid_mhz] 37 0.03]
} -match regexp -result {^1 1 [-+0-9.e]+ 1 1 [-+0-9.e]+ 1 prints [-+0-9.e]+$}

test tuning-under-low {a high tone 0.1 dB short of under_low under the flat gain prints no figure and one 0.1 dB past it prints, and a pole at 80 MHz prints none} -body {
    list [expr {[guard_figure under_low_out high_hz] == $high_hz}] \
        [near [guard_figure under_low_out under_db] [expr {$under_low - 0.1}] 0.02] \
        [guard_verdict under_low_out {too far from the -3 dB point}] \
        [near [guard_figure under_low_in under_db] [expr {$under_low + 0.1}] 0.02] \
        [guard_verdict under_low_in {too far from the -3 dB point}] \
        [expr {[guard_figure under_pole under_db] < $under_low}] \
        [guard_verdict under_pole {too far from the -3 dB point}]
} -result {1 1 refused 1 prints 1 refused}

test tuning-under-high {a high tone 0.1 dB short of under_high under the flat gain prints its figure and one 0.1 dB past it prints none} -body {
    lmap name {under_high_in under_high_out} intended [list [expr {$under_high - 0.1}] [expr {$under_high + 0.1}]] {
        list [near [guard_figure $name under_db] $intended 0.02] [guard_verdict $name {too far from the -3 dB point}]
    }
} -result {{1 prints} {1 refused}}

test tuning-under-crossed {a low tone whose gain lies under the high tone's prints no figure} -body {
    list [expr {[guard_figure under_crossed gain_low] < [guard_figure under_crossed gain_high]}] \
        [expr {[guard_figure under_crossed under_db] > $under_low && [guard_figure under_crossed under_db] < $under_high}] \
        [guard_verdict under_crossed {too far from the -3 dB point}]
} -result {1 1 refused}

test tuning-agree-guard {tones whose fit lies 1.5 % past the agree limit from the step's pole print no figure, and 1.5 % short print theirs, above and below} -body {
    if {$agree_problem ne ""} {
        error $agree_problem
    }
    lmap name {agree_out_high agree_in_high agree_out_low agree_in_low} {
        set off [expr {[guard_figure $name fit_mhz] / [guard_figure $name fc_step_mhz] - 1}]
        list [expr {abs($off) > $agree}] [guard_verdict $name {disagree}]
    }
} -result {{1 refused} {0 prints} {1 refused} {0 prints}}

test tuning-confirm {a fit 1.5 % short of the confirm limit from the step's pole is the figure, one 1.5 % past it runs a confirming tone that reads the 10 MHz pole within 1 %, and a confirming tone 4 dB lower prints no figure} -body {
    if {$agree_problem ne ""} {
        error $agree_problem
    }
    set skip_off [expr {[guard_figure confirm_skip fit_mhz] / [guard_figure confirm_skip fc_step_mhz] - 1}]
    set run_off [expr {[guard_figure confirm_run fit_mhz] / [guard_figure confirm_run fc_step_mhz] - 1}]
    list [expr {$skip_off < $confirm}] [guard_verdict confirm_skip {}] \
        [expr {[guard_figure confirm_skip fc_mid_mhz] == [guard_figure confirm_skip fit_mhz]}] \
        [llength [printed_all [guard_log confirm_skip] confirm_hz]] \
        [expr {$run_off > $confirm}] [guard_verdict confirm_run {}] \
        [off_by confirm [guard_figure confirm_run fc_mid_mhz] 10 0.01] \
        [guard_verdict confirm_far {confirming tone .* too far}]
} -match regexp -result {^1 prints 1 0 1 prints [-+0-9.e]+ refused$}

# NODESETS
# The nets of a deck's nodeset line and of each line that reads them
proc nodeset_nets {lines} {
    set nodeset [lsearch -inline -regexp $lines {^\.nodeset }]
    set nets [list [lmap {whole net} [regexp -all -inline {v\(([^)]*)\)=} $nodeset] {set net}]]
    foreach line [lsearch -all -inline -regexp $lines {^let started = }] {
        lappend nets [lmap {whole net} [regexp -all -inline {v\(([^)]*)\)} $line] {set net}]
    }
    return $nets
}

test tuning-nodeset-nets {every emitted deck starts from nodesets on out, vg, the x nodes, the top plates and four op-amp nets, and reads them all after its first analysis, and the tau deck after each held phase's} -body {
    set plates {}
    for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
        lappend plates xdut.top$bit
    }
    set expected [concat {out xdut.vg xdut.x1 xdut.x2} $plates \
        {xdut.xamp.pgate xdut.xamp.ngate xdut.xamp.diode xdut.xamp.tail}]
    set found {}
    foreach text [concat [dict values $case_texts] [list $tau_text]] {
        set lines [split $text \n]
        set first [lsearch -regexp $lines {^(op|dc|tran|ac)( |$)}]
        lappend found [lsort -unique [lmap nets [nodeset_nets $lines] {expr {$nets eq $expected}}]] \
            [llength [nodeset_nets $lines]] [string match "let started = *" [lindex $lines $first+1]]
    }
    set found
} -result [concat [lrepeat 5 1 2 1] {1 3 1}]

test tuning-nodeset-missing {a stand-in without xamp.tail fails every case with ngspice's error and the nodeset warning, and the runner returns nothing} -body {
    set found {}
    foreach case $cases {
        set log [log_of no_tail $case]
        lappend found [regexp {Nodeset on non-existent node - xdut\.xamp\.tail} $log] \
            [expr {[llength [error_lines $log]] > 0}]
    }
    list [lsort -unique $found] [lindex [dict get $results no_tail] 0] \
        [regexp -all {starts from a nodeset on a missing net} [refusal no_tail]]
} -result {1 1 5}

test tuning-nodeset-warning {case_figure fails on a log that warns of a nodeset on a missing net, and reads the same log without it} -body {
    set log "level = 0.001\nfc_mid_mhz = 10.0\n"
    set warned "Warning : Nodeset on non-existent node - xdut.xamp.tail, ignored\n$log"
    list [catch {atisr::runner::case_figure mid $warned} message] \
        [regexp {starts from a nodeset on a missing net} $message] \
        [atisr::runner::case_figure mid $log]
} -result {1 1 10.0}

# REAL CELLS
test tuning-real-unbiased {the mid deck on the drawn cells with iref at 0 fails an operating-point guard, prints no figure and runs no transient} -body {
    if {$real_problem ne ""} {
        error $real_problem
    }
    set log [guard_log real_unbiased]
    list [guard_verdict real_unbiased {false operating point}] \
        [llength [regexp -all -inline -line {^\s*(y0|rho)\s*=} $log]] \
        [catch {atisr::runner::case_figure mid $log}]
} -result {refused 0 1}

test tuning-real-held {the mid deck on the drawn cells as emitted passes both operating-point guards} -body {
    if {$real_problem ne ""} {
        error $real_problem
    }
    set log [guard_log real_held]
    list [regexp -line {^operating points held$} $log] [error_lines $log] \
        [expr {abs([guard_figure real_held level]) < [dict get $settings level]}] \
        [expr {abs(20 * log10([guard_figure real_held flat] / $G)) < [dict get $settings gain_db]}]
} -result {1 {} 1 1}

# RUNNER
test tuning-runner-serial {the runner runs the five cases one after another unless told otherwise} -body {
    lsort -unique $run_calls
} -result {{5 1 tuning}}

test tuning-runner-decks {each case runs as SIGNOFF_DIR/CASE/run.sp, the title, the header and the netlist first, then the rest of its deck} -body {
    set wrong {}
    foreach case $cases {
        set deck [read_text [file join $folder runs plain $case run.sp]]
        set source [split [read_text [file join $plain_folder $case.sp]] \n]
        set expected [linsert $source 1 ".include \"[file normalize $header]\"" \
            ".include \"[file normalize $netlist]\""]
        if {$deck ne [join $expected \n]} {
            lappend wrong $case
        }
    }
    set wrong
} -result {}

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

test tuning-runner-unset {the runner fails with SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST unset or empty} -body {
    set found {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set environment [environment unset]
        lappend found [regexp "$name is not set" [refused_early $plain_folder [dict remove $environment $name]]] \
            [regexp "$name is not set" [refused_early $plain_folder [dict replace $environment $name ""]]]
    }
    set found
} -result {1 1 1 1 1 1}

test tuning-runner-unreadable {the runner fails with SIGNOFF_HEADER or SIGNOFF_NETLIST naming no file, or SIGNOFF_DIR naming a file} -body {
    set missing [file join $folder no_such_file.sp]
    set found [lmap name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        regexp "cannot read $name" [refused_early $plain_folder [environment unreadable $name $missing]]
    }]
    set message [refused_early $plain_folder [environment unreadable SIGNOFF_DIR $header]]
    lappend found [expr {$message ne "passed" && ![string match "ran ngspice*" $message]}]
} -result {1 1 1}

test tuning-runner-missing-deck {the runner fails when the folder lacks any one case deck} -body {
    lmap case $cases {
        set partial [file join $folder decks without_$case]
        file delete -force $partial
        file copy $plain_folder $partial
        file delete [file join $partial $case.sp]
        regexp "has no $case.sp" [refused_early $partial [environment without_$case]]
    }
} -result {1 1 1 1 1}

test tuning-runner-ngspice-failed {the runner fails when ngspice exits with an error on one case, after the other four have printed} -body {
    set printed [lmap case {mid span_low span_high high} {llength [printed_all [log_of broken $case] fc_${case}_mhz]}]
    list [regexp {the low case (failed|left no output)|ngspice failed} [refusal broken]] $printed
} -result {1 {1 1 1 1}}

test tuning-runner-twice {the runner fails when a case prints its figure twice} -body {
    list [llength [printed_all [log_of twice mid] fc_mid_mhz]] \
        [regexp {the mid case printed fc_mid_mhz more than once} [refusal twice]]
} -result {2 1}

test tuning-runner-no-figure {the runner fails when a case prints no figure} -body {
    list [llength [printed_all [log_of no_figure span_high] fc_span_high_mhz]] \
        [regexp {the span_high case failed: the deck printed no fc_span_high_mhz} [refusal no_figure]]
} -result {0 1}

test tuning-runner-garbled {the runner fails on a figure line it cannot read} -body {
    regexp {the span_low case failed: cannot read fc_span_low_mhz} [refusal garbled]
} -result 1

test tuning-runner-negative {the runner fails on a figure below zero} -body {
    regexp {the high case printed fc_high_mhz = -11} [refusal negative]
} -result 1

test tuning-runner-logs {a failed set leaves every case's log at SIGNOFF_DIR/CASE/run.log} -body {
    lmap case $cases {
        set path [file join $folder runs broken $case run.log]
        expr {[file exists $path] && [read_text $path] eq [log_of broken $case]}
    }
} -result {1 1 1 1 1}

test tuning-runner-stdout {the bench command prints its figures alone on stdout and a line a case on stderr} -body {
    set errors [file join $folder runs stdout.err]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [environment stdout]
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin atisr] bench tuning $plain_folder 2> $errors} output]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set lines [split [string trim $output] \n]
    list $status [llength $lines] [llength [lsearch -all -regexp $lines {^\w+ = [-+0-9.eE]+$}]] \
        [llength [split [string trim [read_text $errors]] \n]]
} -result {0 6 6 5}

# TIME CONSTANTS
proc tau_log {name} {
    guard_log $name
}

proc tau_printed {name figure} {
    single [printed_all [tau_log $name] $figure] "$figure in $name"
}

proc hand_tau {name phase} {
    global tau_specs farads
    expr {1e9 * [dict get $tau_specs $name fb$phase] * $farads}
}

proc tau_verdict {name pattern} {
    verdict [tau_log $name] tau_ratio $pattern
}

test tuning-tau-hand {tau1 and tau2 lie within 0.2 % of R1 C and R2 C (the largest error is printed)} -body {
    set checks {}
    foreach name {tau_up tau_down} {
        foreach phase {1 2} {
            lappend checks [off_by "$name tau$phase" [tau_printed $name tau${phase}_ns] [hand_tau $name $phase] 0.002]
        }
    }
    worst "tau against R C" $checks
} -result 1

test tuning-tau-ratio {tau_ratio is tau1 over tau2, with tau1 from the clock-high sweep, above and below 1} -body {
    set found {}
    foreach name {tau_up tau_down} {
        set ratio [expr {[tau_printed $name tau1_ns] / [tau_printed $name tau2_ns]}]
        lappend found [expr {abs([tau_printed $name tau_ratio] / $ratio - 1) < 1e-4}]
    }
    lappend found [expr {[tau_printed tau_up tau_ratio] > 1}] [expr {[tau_printed tau_down tau_ratio] < 1}]
} -result {1 1 1 1}

test tuning-tau-level {outputs 0.05 V inside the level limit with the clock held print the time constants, and 0.05 V past it in either phase, on either side, print none} -body {
    lmap name {level_in_a level_in_b level_out_1_high level_out_1_low level_out_2_high level_out_2_low} {
        list [near [tau_printed $name level1] [dict get $tau_specs $name level1] 1e-3] \
            [near [tau_printed $name level2] [dict get $tau_specs $name level2] 1e-3] \
            [tau_verdict $name {sits .* from mid-supply}]
    }
} -result {{1 1 prints} {1 1 prints} {1 1 refused} {1 1 refused} {1 1 refused} {1 1 refused}}

test tuning-tau-retry {an output inside the level limit is taken once, and one past it in one phase is taken again by gmin stepping in that phase alone} -body {
    lmap name {level_in_a level_out_1_high level_out_2_low} {
        list [expr {int([tau_printed $name retried1])}] [expr {int([tau_printed $name retried2])}]
    }
} -result {{0 0} {1 0} {0 1}}

test tuning-tau-flat {flat gains 0.1 dB inside the limit from G with the clock held print the time constants, and 0.1 dB past it in either phase, above or below, print none} -body {
    set db [expr {20 * log10($G)}]
    lmap name {flat_in_a flat_in_b flat_out_1_high flat_out_1_low flat_out_2_high flat_out_2_low} {
        set gains [lmap phase {1 2} {
            expr {20 * log10([dict get $tau_specs $name fb$phase] / [dict get $tau_specs $name in$phase])}
        }]
        list [near [tau_printed $name flat1] [lindex $gains 0] 0.01] \
            [near [tau_printed $name flat2] [lindex $gains 1] 0.01] \
            [expr {abs([lindex $gains 0] - $db) > $gain_db || abs([lindex $gains 1] - $db) > $gain_db}] \
            [tau_verdict $name {gain .* is not G}]
    }
} -result {{1 1 0 prints} {1 1 0 prints} {1 1 1 refused} {1 1 1 refused} {1 1 1 refused} {1 1 1 refused}}

test tuning-tau-no-crossing {a sweep with no -3 dB crossing prints an error line and no ratio} -body {
    lmap name {tau_no_high tau_no_low} {
        set log [tau_log $name]
        list [expr {[llength [error_lines $log]] > 0}] [llength [printed_all $log tau_ratio]]
    }
} -result {{1 0} {1 0}}

cleanupTests
