source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design_path [file join $root designs sw2r.tcl]
set tech [atisr::size::load_tech $root sky130]
set folder [makeDirectory sizing]

# Runs atisr size on a design file and returns the exit status, the
# output and whether the sizes file was written.
proc size {design} {
    global root folder
    set sizes [file join $folder sizes.tcl]
    file delete $sizes
    set status [catch {exec tclsh [file join $root bin atisr] size $design -o $sizes 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output [file exists $sizes]]
}

# A copy of the design file with lines replaced (pattern and text pairs)
# or appended.
proc variant {name args} {
    global design_path folder
    set channel [open $design_path]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            append text "$replacement\n"
        }
    }
    return [makeFile $text $name.tcl $folder]
}

# THE PROOF BLOCK
lassign [size $design_path] status output written
set proof_output $output
set sizes {}
if {$written} {
    source [file join $folder sizes.tcl]
}

test size-runs {atisr size sizes the proof block and writes its sizes} -body {
    list $status $written [lindex [split [string trim $output] \n] end]
} -match glob -result {0 1 {wrote */sizes.tcl}}

test size-prints {the table names G, R2/R1, the segment, C and the switches} -body {
    set found {}
    foreach label {G R2/R1 segment C trim switches {tau ratio} R1fb R2in {tt           ngspice}
            {cold_high_rc silicon} {Trim table} {Code given}} {
        lappend found [expr {[string first $label $output] >= 0}]
    }
    lsort -unique $found
} -result 1

test size-cutoff-tt {the predicted cutoff at m = 0.5 and tt is 10.0 MHz} -body {
    set fc [dict get $sizes corners tt fc ngspice 0.5]
    expr {abs($fc / 10e6 - 1) < 0.005 ? "ok" : $fc}
} -result ok

test size-span-cold {the predicted span at the cold corner is at least 1.45 in both models} -body {
    list [expr {[dict get $sizes corners cold span ngspice] >= 1.45}] \
        [expr {[dict get $sizes corners cold span silicon] >= 1.45}]
} -result {1 1}

test size-gain {G lies under what the headroom allows and the two sets share it exactly} -body {
    set counts {}
    foreach key {R1fb R1in R2fb R2in} {
        lappend counts [dict get $sizes resistors $key series]
    }
    lassign $counts fb1 in1 fb2 in2
    set G [dict get $sizes G]
    list [expr {$G <= [lindex [dict get $sizes gain_limit] 0] && $G >= 0.5}] [expr {$fb1 * $in2 == $fb2 * $in1}]
} -result {1 1}

test size-sigma {the tau-ratio sigma with the switches meets the design target at every corner} -body {
    set over {}
    dict for {name values} [dict get $sizes corners] {
        if {[dict get $values tau_sigma] > 0.0025} {
            lappend over $name [dict get $values tau_sigma]
        }
    }
    list $over [expr {[dict get $sizes tau_ratio_sigma] <= 0.0025}]
} -result {{} 1}

test size-sigma-prints {the table prints the tau-ratio sigma with the switch term at each corner} -body {
    regexp {tau ratio +sigma [0-9.]+ % at worst \(\w+\).* with the switches tt [0-9.]+ %, slow [0-9.]+ %, cold [0-9.]+ %, fast [0-9.]+ %, cold_high_rc [0-9.]+ %} $output
} -result 1

test size-headroom-corner {the slow corner with the resistor temperature coefficient sets the gain} -body {
    lindex [dict get $sizes gain_limit] 1
} -result {slow silicon}

# CUTOFF TERMS
# Reads only the printed report. Returns a dict with the resistors at tt,
# C at tt, G, the clock, m, the cutoff table's column at m keyed by
# "corner model" with the Ron column, and the rows of the terms table.
proc printed_terms {output} {
    set lines [split $output \n]
    set printed [dict create]
    foreach line $lines {
        if {[regexp {^(R[12](?:fb|in)) +\d+ +\d+ +([0-9.]+) } $line - key ohms]} {
            dict set printed ohms $key $ohms
        }
        if {[regexp {^C +\d+ MiM units .*, ([0-9.]+) pF at tt$} $line - farads]} {
            dict set printed C [expr {$farads * 1e-12}]
        }
        if {[regexp {^G +([0-9.]+) } $line - gain]} {
            dict set printed G $gain
        }
        if {[regexp {^Cutoff terms at m = ([0-9.]+) and a ([0-9.]+) MHz clock} $line - m clock]} {
            dict set printed m $m
            dict set printed clock [expr {$clock * 1e6}]
        }
    }
    set header [lsearch -inline -regexp $lines {^corner +model +Ron +share }]
    set column [lsearch -exact $header "m=[dict get $printed m]"]
    set start [lsearch -exact $lines $header]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[llength $line] != [llength $header]} break
        dict set printed table "[lindex $line 0] [lindex $line 1]" \
            [dict create fc [expr {[lindex $line $column] * 1e6}] ron [lindex $line 2]]
    }
    set start [lsearch -regexp $lines {^corner +model +Reff \(ohm\)}]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[llength $line] != 14} break
        lassign $line name model reff farads rc gap cx1 cx2 dump \
            gap_share switch_share node_share opamp_share fc
        dict set printed terms "$name $model" [dict create reff $reff C [expr {$farads * 1e-12}] \
            rc [expr {$rc * 1e6}] gap [expr {$gap * 1e-12}] dump [expr {$dump * 1e-15}] \
            shares [list $gap_share $switch_share $node_share $opamp_share] fc [expr {$fc * 1e6}]]
    }
    return $printed
}

test size-terms-recompute {the printed cutoff at m = 0.5 follows from the printed resistors, C and the shares of its corrections within 0.1 %} -body {
    set printed [printed_terms $output]
    set pi [expr {acos(-1)}]
    set misses {}
    if {[dict size [dict get $printed terms]] != 10 || [dict size [dict get $printed table]] != 10} {
        lappend misses "rows [dict size [dict get $printed terms]] [dict size [dict get $printed table]]"
    }
    set m [dict get $printed m]
    set G [dict get $printed G]
    set f [dict get $printed clock]
    dict with printed ohms {}
    dict for {key row} [dict get $printed terms] {
        set fc [expr {[dict get $row rc] * (1 + [tcl::mathop::+ {*}[dict get $row shares]] / 100)}]
        set table [dict get $printed table $key fc]
        if {abs($fc / $table - 1) > 0.001 || abs([dict get $row fc] / $table - 1) > 1e-6} {
            lappend misses "$key fc $fc against $table"
        }
        set rc [expr {1 / (2 * $pi * [dict get $row reff] * [dict get $row C])}]
        if {abs($rc / [dict get $row rc] - 1) > 0.001} {
            lappend misses "$key RC $rc"
        }
        set node [expr {100 * $f * [dict get $row dump] / (1 + $G) * [dict get $row reff]}]
        if {abs($node - [lindex [dict get $row shares] 2]) > 0.02} {
            lappend misses "$key x node share $node"
        }
    }
    # TT FROM THE RESISTOR TABLE, THE C LINE AND RON
    set row [dict get $printed terms {tt ngspice}]
    set reff [expr {1 / ($m / $R1fb + (1 - $m) / $R2fb)}]
    set rc [expr {1 / (2 * $pi * $reff * [dict get $printed C])}]
    set fc [expr {$rc * (1 + [tcl::mathop::+ {*}[dict get $row shares]] / 100)}]
    if {abs($fc / [dict get $printed table {tt ngspice} fc] - 1) > 0.001} {
        lappend misses "tt fc from the resistor table $fc"
    }
    set gap [expr {-100 * $f * [dict get $row gap] * (1 / $R1fb + 1 / $R2fb) * $reff}]
    set on [dict get $printed table {tt ngspice} ron]
    set duty1 [expr {$m - $f * [dict get $row gap]}]
    set duty2 [expr {1 - $m - $f * [dict get $row gap]}]
    set switch [expr {100 * $reff * ($duty1 / ($R1fb + $on * (1 + $R1fb / $R1in)) - $duty1 / $R1fb
                                     + $duty2 / ($R2fb + $on * (1 + $R2fb / $R2in)) - $duty2 / $R2fb)}]
    foreach {name value index tolerance} [list gap $gap 0 0.02 switch $switch 1 0.03] {
        if {abs($value - [lindex [dict get $row shares] $index]) > $tolerance} {
            lappend misses "tt $name share $value"
        }
    }
    set misses
} -result {}

# HAND VALUES
test size-segment-hand {a segment gives rs (l - 0.0592)/(w - 0.056) plus two heads at tt} -body {
    set ohms [atisr::size::segment_ohms $tech {res nom temp 25} 5.73 10.0 silicon]
    set hand [expr {2000.0 * 9.9408 / 5.674 + 2 * 188.2 / 7.084}]
    expr {abs($ohms - $hand) < 1e-6}
} -result 1

test size-segment-temperature {at 85 C the silicon body falls by its tc and the ngspice body does not} -body {
    set corner {res low temp 85}
    set silicon [atisr::size::segment_ohms $tech $corner 5.73 10.0 silicon]
    set ngspice [atisr::size::segment_ohms $tech $corner 5.73 10.0 ngspice]
    set tc1 [expr {-1.47e-3 - 5e-7 * 1700}]
    set body [expr {1700.0 * 9.9408 / 5.674}]
    set head [expr {2 * 188.2 / 7.084 * 0.875 * (1 - 4.3e-4 * 60 - 1.3e-5 * 3600)}]
    list [expr {abs($silicon - ($body * (1 + $tc1 * 60 + 2.7e-6 * 3600) + $head)) < 1e-6}] \
        [expr {abs($ngspice - ($body + $head)) < 1e-6}]
} -result {1 1}

test size-mim-hand {a 10 um MiM unit gives ca (10 + dw)^2 at each corner} -body {
    list [expr {abs([atisr::size::mim_farads $tech {cap nom} 10.0] / (2.0e-15 * 10.15 ** 2) - 1) < 1e-12}] \
        [expr {abs([atisr::size::mim_farads $tech {cap low} 10.0] / (1.78e-15 * 10.055 ** 2) - 1) < 1e-12}]
} -result {1 1}

test size-cutoff-hand {with no switch, gap or dump and an ideal op-amp the cutoff is 1/(2 pi Reff C)} -body {
    set circuit [dict create clock 100e6 gaps {tt 0} vg 0 \
        resistors {tt {R1fb 4000.0 R1in 5000.0 R2fb 7000.0 R2in 8750.0}} \
        ron {tt 0.0} cx {tt {1 0.0 2 0.0}} cj {tt 0.0} cint {tt 3e-12} \
        substrate {tt {R1fb 0.0 R1in 0.0 R2fb 0.0 R2in 0.0}}]
    set fc [atisr::size::cutoff $circuit tt 0.5 0]
    set hand [expr {(0.5 / 4000 + 0.5 / 7000) / (2 * acos(-1) * 3e-12)}]
    expr {abs($fc / $hand - 1) < 1e-12}
} -result 1

# At m = 0.4 set 1 is open for 6 ns and set 2 for 4 ns, each x node
# charging through Rin || Rfb = 5 k. Set 1 has only the junction, which
# empties at once. Set 2's strings give up their charge with their slowest
# mode, 10 k 1 pF / pi^2, over its 6 ns closed.
test size-cutoff-dump {a floating x node dumps only the charge that it reaches in its phases} -body {
    set pi [expr {acos(-1)}]
    set circuit [dict create clock 100e6 gaps {tt 0} vg 0 \
        resistors {tt {R1fb 10000.0 R1in 10000.0 R2fb 10000.0 R2in 10000.0}} \
        ron {tt 0.0} cj {tt 0.2e-12} cx {tt {1 0.2e-12 2 0.8e-12}} cint {tt 3e-12} \
        substrate {tt {R1fb 0.0 R1in 0.0 R2fb 1e-12 R2in 0.8e-12}}]
    set one [expr {0.2e-12 * (1 - exp(-6e-9 / (0.2e-12 * 5000)))}]
    set a [expr {exp(-4e-9 / (0.8e-12 * 5000))}]
    set b [expr {exp(-6e-9 / (10000 * 1e-12 / $pi ** 2))}]
    set two [expr {0.2e-12 * (1 - $a) + 0.6e-12 * (1 - $a) * (1 - $b) / (1 - $a * $b)}]
    set hand [expr {(0.4 / 10000 + 0.6 / 10000 + 100e6 * ($one + $two) / 2) / (2 * $pi * 3e-12)}]
    expr {abs([atisr::size::cutoff $circuit tt 0.4 0] / $hand - 1) < 1e-12}
} -result 1

# With a one-pole op-amp the denominator is Gf (1 + s b + s^2 a), where
# tau = C / Gf, a = tau / wt and b = tau + (1 + G) / wt, and |D| = sqrt 2 Gf
# is a quadratic in w^2.
test size-cutoff-opamp {a 70 MHz op-amp at G = 0.8 lowers a 9.95 MHz cutoff to the quadratic's root} -body {
    set pi [expr {acos(-1)}]
    set R [expr {1 / (2 * $pi * 3e-12 * 9.95e6)}]
    set circuit [dict create clock 100e6 gaps {tt 0} vg 0 \
        resistors [list tt [list R1fb $R R1in [expr {$R / 0.8}] R2fb $R R2in [expr {$R / 0.8}]]] \
        ron {tt 0.0} cx {tt {1 0.0 2 0.0}} cj {tt 0.0} cint {tt 3e-12} \
        substrate {tt {R1fb 0.0 R1in 0.0 R2fb 0.0 R2in 0.0}}]
    set fc [atisr::size::cutoff $circuit tt 0.5 70e6]
    set tau [expr {3e-12 * $R}]
    set wt [expr {2 * $pi * 70e6}]
    set a [expr {$tau / $wt}]
    set b [expr {$tau + 1.8 / $wt}]
    set p [expr {$b ** 2 - 2 * $a}]
    set x [expr {(-$p + sqrt($p ** 2 + 4 * $a ** 2)) / (2 * $a ** 2)}]
    set hand [expr {sqrt($x) / (2 * $pi)}]
    list [format %.2f [expr {$fc / 1e6}]] [expr {abs($fc / $hand - 1) < 1e-9}]
} -result {8.70 1}

# The op-amp sees C plus the virtual ground's own capacitance and that of
# the trim's open groups, so a = (C + Cvg) tau / (C wt).
test size-cutoff-opamp-vg {0.67 pF at vg and 0.2 pF of open trim groups raise the 70 MHz op-amp's cutoff to the quadratic's root} -body {
    set pi [expr {acos(-1)}]
    set R [expr {1 / (2 * $pi * 3e-12 * 9.95e6)}]
    set circuit [dict create clock 100e6 gaps {tt 0} vg 0.67e-12 vg_trim {tt 0.2e-12} \
        resistors [list tt [list R1fb $R R1in [expr {$R / 0.8}] R2fb $R R2in [expr {$R / 0.8}]]] \
        ron {tt 0.0} cx {tt {1 0.0 2 0.0}} cj {tt 0.0} cint {tt 3e-12} \
        substrate {tt {R1fb 0.0 R1in 0.0 R2fb 0.0 R2in 0.0}}]
    set fc [atisr::size::cutoff $circuit tt 0.5 70e6]
    set tau [expr {3e-12 * $R}]
    set wt [expr {2 * $pi * 70e6}]
    set a [expr {(3e-12 + 0.87e-12) * $R / $wt}]
    set b [expr {$tau + 1.8 / $wt}]
    set p [expr {$b ** 2 - 2 * $a}]
    set x [expr {(-$p + sqrt($p ** 2 + 4 * $a ** 2)) / (2 * $a ** 2)}]
    set hand [expr {sqrt($x) / (2 * $pi)}]
    list [format %.2f [expr {$fc / 1e6}]] [expr {abs($fc / $hand - 1) < 1e-9}]
} -result {8.94 1}

# WORST CORNER
test size-worst-order {the worst pick follows the values in either order} -body {
    list [atisr::size::worst {a 1.0 b 2.0} max] [atisr::size::worst {a 2.0 b 1.0} max] \
        [atisr::size::worst {a 1.0 b 2.0} min] [atisr::size::worst {a 2.0 b 1.0} min]
} -result {b a a b}

test size-worst-empty {a pick over no values fails} -body {
    catch {atisr::size::worst {} max} message
    set message
} -result {atisr: no values to pick the max of}

# The device figures are kept and only their supplies are exchanged, so
# that the hot corners differ in nothing else.
test size-headroom-swapped {with the supplies of the hot ss and ff corners exchanged the fast corner sets the gain} -body {
    set design [atisr::size::load_design $design_path]
    set swapped $tech
    dict set swapped conditions ss_hot vdd 1.89
    dict set swapped conditions ff_hot vdd 1.71
    foreach {name vdd} {slow 1.89 fast 1.71} {
        dict set design corners $name vdd $vdd
    }
    foreach {name vdd} {ss_hot_high 1.89 ff_hot_high 1.71} {
        dict set design crossings $name vdd $vdd
    }
    lindex [dict get [atisr::size::run $design $swapped] gain_limit] 1
} -result {fast silicon}

# LIMITS
test size-span-limit {the span check fails just past the reachable span and passes just inside} -body {
    set spans {tt 1.50 cold 1.4200}
    list [catch {atisr::size::span_reach $spans 1.4201 4} message] $message \
        [catch {atisr::size::span_reach $spans 1.4199 4}]
} -result {1 {atisr: the span target 1.4201 is out of reach, R2/R1 = 4 gives 1.4200 at cold} 0}

# A span exactly at its target reaches it. The least span is picked with
# the corners in either order.
test size-span-equal {the span check passes a span equal to its target and fails one just under in either order} -body {
    list [catch {atisr::size::span_reach {tt 1.50 cold 1.45} 1.45 4}] \
        [catch {atisr::size::span_reach {tt 1.50 cold 1.4499} 1.45 4} one] $one \
        [catch {atisr::size::span_reach {tt 1.4499 cold 1.50} 1.45 4} two] $two
} -result {0 1 {atisr: the span target 1.45 is out of reach, R2/R1 = 4 gives 1.4499 at cold} 1 {atisr: the span target 1.45 is out of reach, R2/R1 = 4 gives 1.4499 at tt}}

test size-gain-limit {the headroom check fails just under the minimum gain and passes just above} -body {
    list [catch {atisr::size::gain_floor {slow 0.4999 tt 0.9} 0.5} message] $message \
        [atisr::size::gain_floor {slow 0.5001 tt 0.9} 0.5]
} -result {1 {atisr: the output headroom allows G = 0.500 at slow, under the minimum 0.5} {0.5001 slow}}

test size-span-unreachable {a span target past what m = 0.2 to 0.8 allows stops the sizing and writes nothing} -body {
    lassign [size [variant span {^dict set design span_target .*$} {dict set design span_target 3.9}]] status output written
    list $status [string match "atisr: the span target 3.9 is out of reach*" $output] $written
} -result {1 1 0}

test size-headroom-short {a headroom that leaves no gain stops the sizing and writes nothing} -body {
    lassign [size [variant headroom {^dict set design headroom .*$} {dict set design headroom 0.7}]] status output written
    list $status [string match "atisr: the output headroom allows G = *under the minimum 0.5" $output] $written
} -result {1 1 0}

# PASSES
# The proof block settles in its seventh pass.
test size-no-settle {a sizing allowed one pass fewer than it needs fails with its message, and one that is allowed them all settles} -body {
    set design [atisr::size::load_design $design_path]
    list [catch {atisr::size::run $design $tech 6} message] $message \
        [dict get [atisr::size::run $design $tech 7] choice gain]
} -result {1 {atisr: the sizing did not settle in 6 passes} {1 2}}

test size-passes-bad {a pass count that is not a whole number from 1 stops the sizing} -body {
    set design [atisr::size::load_design $design_path]
    set messages {}
    foreach passes {0 ten 2.5} {
        catch {atisr::size::run $design $tech $passes} message
        lappend messages $message
    }
    set messages
} -result {{atisr: the sizing takes a whole number of passes from 1, not "0"} {atisr: the sizing takes a whole number of passes from 1, not "ten"} {atisr: the sizing takes a whole number of passes from 1, not "2.5"}}

# FEWEST SEGMENTS
test size-segments-printed {the proof block takes G = 1/2 and R2/R1 = 3, 48 segments, and prints the count} -body {
    list [dict get $sizes choice gain] [dict get $sizes choice ratio] [dict get $sizes segments total] \
        [regexp -line {^segments +48, 12 a string of R1in, R1fb, R2in and R2fb, 4 strings$} $proof_output]
} -result {{1 2} {3 1} 48 1}

test size-segments-total {the printed count is the strings' series segments times the strings in parallel} -body {
    set total 0
    foreach key {R1fb R1in R2fb R2in} {
        incr total [expr {[dict get $sizes resistors $key series] * [dict get $sizes resistors $key parallel]}]
    }
    expr {$total == [dict get $sizes segments total] && $total <= 60}
} -result 1

test size-fewest-order {of two pairs the one with fewer segments a string is taken in either order} -body {
    set fewer {{1 2} {3 1}}
    set more {{4 5} {9 4}}
    list [atisr::size::fewest [list $fewer $more]] [atisr::size::fewest [list $more $fewer]] \
        [atisr::size::string_segments {*}$fewer] [atisr::size::string_segments {*}$more]
} -result {{{1 2} {3 1}} {{1 2} {3 1}} 12 117}

test size-fewest-tie {between pairs of equal count the higher gain, then the lower ratio, is taken in either order} -body {
    set high {{1 2} {3 1}}
    set low {{1 3} {2 1}}
    set steep {{1 2} {4 1}}
    set shallow {{1 2} {3 2}}
    list [atisr::size::string_segments {*}$high] [atisr::size::string_segments {*}$low] \
        [atisr::size::fewest [list $low $high]] [atisr::size::fewest [list $high $low]] \
        [atisr::size::string_segments {*}$steep] [atisr::size::string_segments {*}$shallow] \
        [atisr::size::fewest [list $steep $shallow]] [atisr::size::fewest [list $shallow $steep]]
} -result {12 12 {{1 2} {3 1}} {{1 2} {3 1}} 15 15 {{1 2} {3 2}} {{1 2} {3 2}}}

test size-fewest-empty {a choice among no pairs fails} -body {
    catch {atisr::size::fewest {}} message
    set message
} -result {atisr: no fractions of G and R2/R1 to choose from}

# A ratio just past the span's need drops 3/1, and the next fewest pair
# with G = 1/2 is taken.
test size-fractions-span {a span that needs R2/R1 just past 3 leaves out 3/1, and one just under keeps it} -body {
    set past [atisr::size::fewest [atisr::size::fraction_pairs 0.5 0.81 3.0001 4.0]]
    set under [atisr::size::fewest [atisr::size::fraction_pairs 0.5 0.81 2.9999 4.0]]
    list $past $under
} -result {{{1 2} {4 1}} {{1 2} {3 1}}}

test size-fractions-gain {a headroom just under 1/2 leaves no gain, and the gain limits hold at their ends} -body {
    list [llength [atisr::size::fraction_pairs 0.5 0.4999 2.0 4.0]] \
        [lsort -unique [lmap pair [atisr::size::fraction_pairs 0.5 0.81 2.0 4.0] {
            lassign [lindex $pair 0] fb in
            expr {$fb >= 0.5 * $in && $fb <= 0.81 * $in}
        }]] \
        [expr {{{4 5} {2 1}} in [atisr::size::fraction_pairs 0.5 0.8 2.0 4.0]}] \
        [expr {{{4 5} {2 1}} in [atisr::size::fraction_pairs 0.5 0.7999 2.0 4.0]}]
} -result {0 1 1 0}

# BAD INPUTS
foreach {name changes message} {
    kit         {{^dict set design kit .*$} {dict set design kit nokit}} {atisr: no process numbers for kit nokit (no tech/nokit.tcl)}
    missing-key {{^dict set design fc_hz .*$} {}} {atisr: the design file * has no fc_hz}
    unknown-key {{^$} {dict set design colour blue}} {atisr: the design file * has an unknown key colour}
    garbled     {{^dict set design clock_hz .*$} {dict set design clock_hz 100MHz}} {atisr: clock_hz "100MHz" is not a number}
    syntax      {{^dict set design clock_hz .*$} {dict set design clock_hz "100e6}} {atisr: the design file * does not read*}
    duty        {{^dict set design duty_range .*$} {dict set design duty_range {0.2 1.0}}} {atisr: duty range high end = 1.0 must lie between 0.2 and 1}
    corner      {{^(    tt \S+ )} {\1hot 1e-10 }} {atisr: gap given for an unknown corner hot}
    process     {{^(    cold +\{process )ss} {\1xx}} {atisr: corner cold has an unknown process xx}
    crossing    {{^(    tt_low_high +\{process tt vdd 1.80 temp 27 +res )low} {\1medium}} {atisr: corner tt_low_high has an unknown res corner medium}
    corner-res  {{^(    slow +\{process ss vdd 1.71 temp 85 +res )low} {\1medium}} {atisr: corner slow has an unknown res corner medium}
    corner-cap  {{^(    cold_high_rc +\{process ss vdd 1.71 temp -40 +res high +cap )high} {\1medium}} {atisr: corner cold_high_rc has an unknown cap corner medium}
    duty-low    {{^dict set design duty_range .*$} {dict set design duty_range {1.5 0.8}}} {atisr: duty range low end = 1.5 must lie between 0 and 1}
    duty-zero   {{^dict set design duty_range .*$} {dict set design duty_range {0 0.8}}} {atisr: duty range low end = 0 must lie between 0 and 1}
    twin        {{^    ff_hot_high } {    cold }} {atisr: crossing cold has the name of a corner}
    no-gap      {{^(    tt_low_high \S+ )} {}} {atisr: the design gives no gap for corner tt_low_high}
    conditions  {{^(    fast +\{process ff vdd )1\.89} {\11.80}} {atisr: the process numbers have no device figures for ff at 1.8 V and 85 C}
    no-trim     {{^dict set design trim_bits .*$} {}} {atisr: the design file * has no trim_bits}
    trim-bits   {{^dict set design trim_bits .*$} {dict set design trim_bits 4.5}} {atisr: trim_bits = 4.5 must be a whole number from 1 to 8}
    trim-step   {{^dict set design trim_step_max .*$} {dict set design trim_step_max ten}} {atisr: trim_step_max "ten" is not a number}
    no-zero     {{^dict set design trim_zero_hz .*$} {}} {atisr: the design file * has no trim_zero_hz}
    no-fraction {{^dict set design tau_switch_fraction .*$} {}} {atisr: the design file * has no tau_switch_fraction}
    no-mirror   {{^    mirror   \{.*$} {}} {atisr: the design's opamp_devices has no mirror}
    device-l    {{^(    cascode  \{device nfet_01v8_lvt w 20 )l 0.3} {\1length 0.3}} {atisr: opamp_devices cascode needs a device and an l}
    device-w    {{^(    float_n  \{device nfet_01v8_lvt w )8 } {\1eight }} {atisr: opamp_devices float_n w "eight" is not a number}
    nulling     {{^dict set design nulling_segments .*$} {dict set design nulling_segments 1.5}} {atisr: nulling_segments = 1.5 must be a whole number}
    floating    {{^dict set design float_units .*$} {dict set design float_units 1.5}} {atisr: float_units = 1.5 must be a whole number}
    stack       {{^dict set design stack_units .*$} {dict set design stack_units 2.5}} {atisr: stack_units = 2.5 must be a whole number}
    no-iref     {{^dict set design iref_amps .*$} {}} {atisr: the design file * has no iref_amps}
} {
    test size-bad-$name "a bad design ($name) stops the sizing with a message and writes nothing" -body {
        lassign [size [variant bad_$name {*}$changes]] status output written
        list $status [string match $message $output] $written
    } -result {1 1 0}
}

# A copy of tech/sky130.tcl with one line replaced, read from its own
# root. Returns the process numbers, or the error of load_tech.
proc tech_variant {name pattern replacement} {
    global root
    set channel [open [file join $root tech sky130.tcl]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern in tech/sky130.tcl"
    }
    set top [makeDirectory tech_$name]
    makeFile $text sky130.tcl [makeDirectory tech $top]
    catch {atisr::size::load_tech $top sky130} result
    return $result
}

test size-tech-segment {a process file without a segment width or extract_add, or with a width the kit does not model, is refused} -body {
    list [tech_variant no_width {^\s*segment_width .*$} {}] \
        [tech_variant no_extract {^\s*extract_add .*$} {}] \
        [tech_variant odd_width {^(\s*segment_width) .*$} {\1 5.74}] \
        [tech_variant garbled_extract {^(\s*extract_add) .*$} {\1 0.16um}] \
        [tech_variant negative_extract {^(\s*extract_add) .*$} {\1 -0.16}]
} -result {{atisr: tech/sky130.tcl has no res_xhigh_po segment_width} {atisr: tech/sky130.tcl has no res_xhigh_po extract_add} {atisr: tech/sky130.tcl gives a segment width of 5.74 um, which is not one of its res_xhigh_po widths} {atisr: res_xhigh_po extract_add "0.16um" is not a number} {atisr: res_xhigh_po extract_add = -0.16 must be above 0}}

test size-segment-tech {the strings take the segment width from the process file, and the body is the length less extract_add} -body {
    set narrow [tech_variant narrow {^(\s*segment_width) .*$} {\1 2.85}]
    set design [atisr::size::load_design $design_path]
    set choice [dict get $sizes choice]
    set circuit [atisr::size::circuit $design $narrow $choice ngspice]
    set segment [atisr::size::segment_ohms $tech {res nom temp 27} 2.85 [dict get $choice length] ngspice]
    set hand [expr {$segment * [dict get $circuit counts R1fb] / [dict get $choice parallel]}]
    list [expr {abs([dict get $circuit resistors tt R1fb] / $hand - 1) < 1e-12}] \
        [dict get $sizes segment width] \
        [format %.3f [expr {[dict get $sizes segment length] - [dict get $sizes segment body_length]}]]
} -result {1 5.73 0.160}

test size-no-file {a missing design file stops the sizing and writes nothing} -body {
    lassign [size [file join $folder nofile.tcl]] status output written
    list $status $output $written
} -match glob -result {1 {atisr: cannot read the design file */nofile.tcl} 0}

cleanupTests
