source [file join [file dirname [file normalize [info script]]] preamble.tcl]

# TABLE I SIM COLUMN
set sim [dict create]
set channel [open [file join $root tests fixtures table1.tsv]]
foreach line [lrange [split [read $channel] \n] 3 end] {
    if {$line eq ""} continue
    lassign [split $line \t] slope column index value
    if {$column eq "sim"} {
        dict set sim $slope $index $value
    }
}
close $channel

set names {s1r S-1R s2r_low S-2R_low s2r_high S-2R_high}
set decks_of {1 {s1r_25 s2r_25} 2 {s1r_50 s2r_50} 3 {s1r_75 s2r_75}}

proc table_value {figure index} {
    global sim names
    return [dict get $sim [dict get $names $figure] $index]
}

# Runs decks on every core and returns the figures of each deck, or the
# error that reading them gave.
proc run_decks {folder options} {
    set decks [atisr::deck::table1 $folder $options]
    set logs [atisr::ngspice::run $decks [atisr::cli::cores]]
    set results [dict create]
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        if {[catch {atisr::ngspice::figures [dict get $logs $deck] [atisr::deck::expected $name]} figures]} {
            dict set results $name [list error $figures]
        } else {
            dict set results $name $figures
        }
    }
    return $results
}

# A run that fails here fails each case below, so that none goes missing.
if {[catch {run_decks [makeDirectory decks_table1] {}} results]} {
    set run_error $results
    set results [dict create]
    foreach name {s1r_25 s1r_50 s1r_75 s2r_25 s2r_50 s2r_75} {
        dict set results $name [list error $run_error]
    }
}

# DECKS AGAINST TABLE I AND THE ENGINE
foreach index {1 2 3} m {0.25 0.5 0.75} {
    foreach name [dict get $decks_of $index] {
        foreach figure [dict get {s1r {s1r} s2r {s2r_low s2r_high}} [string range $name 0 2]] {
            test deck-sim-$name-$figure "$figure at m = $m lies within 1.5 % of Table I's sim column" -body {
                set measured [dict get $results $name]
                atisr::deck::compare $measured [dict create $figure [table_value $figure $index]] 0.015
            } -result {}

            test deck-engine-$name-$figure "$figure at m = $m lies within 0.1 % of the engine" -body {
                set measured [dict get $results $name]
                atisr::deck::compare $measured [dict create $figure [dict get [atisr::deck::engine $name] $figure]] 0.001
            } -result {}
        }
    }
}

# PLANTED DECKS
# The windows of the last two periods are exchanged between the phases,
# so the low-R figure is taken in phase 2 and the high-R one in phase 1.
test deck-swapped-windows {a deck with its phase windows swapped misses the engine} -body {
    set windows {}
    foreach period {60 61} {
        lassign [atisr::deck::windows 0.5 10e-9 1e-12 $period] one two
        lappend windows [list $two $one]
    }
    set folder [makeDirectory decks_swapped]
    set deck [makeFile [atisr::deck::text 2r 0.5 10e-9 3e-12 {4000 7000} {} $windows] swapped.sp $folder]
    set figures [atisr::ngspice::figures [dict get [atisr::ngspice::run [list $deck] 1] $deck] {s2r_low s2r_high}]
    set off [atisr::deck::compare $figures [atisr::deck::engine s2r_50] 0.001]
    list [llength $off] [expr {[dict get $figures s2r_low] < [dict get $figures s2r_high]}]
} -result {6 1}

test deck-short {decks that stop after three periods print no slopes} -body {
    set short [run_decks [makeDirectory decks_short] {settle 3}]
    set messages {}
    dict for {name figures} $short {
        lappend messages [lindex $figures 0] [string match "*has not settled*" [lindex $figures 1]]
    }
    lsort -unique $messages
} -result {1 error}

test deck-ngspice-fails {a deck that ngspice cannot run fails the run} -body {
    set folder [makeDirectory decks_broken]
    set deck [makeFile "broken deck\nr1 a 0\n.control\ntran 1n 10n\nquit 1\n.endc\n.end\n" broken.sp $folder]
    catch {atisr::ngspice::run [list $deck] 1} message
    set message
} -result {atisr: ngspice failed on broken.sp}

test deck-run-progress {a labelled run prints a line as each deck ends, and an unlabelled one prints none} -body {
    set folder [makeDirectory decks_progress]
    set decks {}
    foreach name {one two} {
        lappend decks [makeFile "probe $name\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n" $name.sp $folder]
    }
    set quiet [atisr::ngspice::run $decks 1]
    set logs [atisr::ngspice::run $decks 2 probe]
    list [dict size $quiet] [dict size $logs] [string match "*v(a) = 1.000000e+00*" [dict get $logs [lindex $decks 1]]]
} -errorOutput "probe: 1 of 2 decks done after *\nprobe: 2 of 2 decks done after *\n" -match glob -result {2 2 1}

# DECK INPUTS
foreach {name T message} {
    zero      0       {T = 0 must be above 0}
    negative  -1e-9   {T = -1e-9 must be above 0}
    garbled   ten     {T "ten" is not a number}
    empty     {}      {T "" is not a number}
} {
    test deck-bad-T-$name "a deck with T = \"$T\" stops with a message naming T" -body {
        list [catch {atisr::deck::text 1r 0.5 $T 3e-12 {2500}} message] $message
    } -result [list 1 "atisr: $message"]
}

test deck-T-just-above-zero {a deck with T = 1e-15 s is written} -body {
    string match "Switched-1R *" [atisr::deck::text 1r 0.5 1e-15 3e-12 {2500}]
} -result 1

foreach {name kind resistors message} {
    2r-one    2r {4000}           {a Switched-2R deck takes two resistors}
    2r-three  2r {4000 7000 9000} {a Switched-2R deck takes two resistors}
    1r-two    1r {2500 4000}      {a Switched-1R deck takes one resistor}
    1r-none   1r {}               {a Switched-1R deck takes one resistor}
} {
    test deck-resistors-$name "a $kind deck given [llength $resistors] resistors stops" -body {
        list [catch {atisr::deck::text $kind 0.5 10e-9 3e-12 $resistors} message] $message
    } -result [list 1 "atisr: $message"]
}

test deck-resistors-right {a 1r deck with one resistor and a 2r deck with two are written} -body {
    list [regexp -all -line {^r\S+ \S+ \S+ 2500$} [atisr::deck::text 1r 0.5 10e-9 3e-12 {2500}]] \
        [regexp -all -line {^r\S+ \S+ \S+ (4000|7000)$} [atisr::deck::text 2r 0.5 10e-9 3e-12 {4000 7000}]]
} -result {2 4}

# READING FIGURES
test deck-figures {figures are read from print lines} -body {
    atisr::ngspice::figures "peak_s2r_low = 1.3 at= 6e-07\ns2r_low = 1.330717e+00\ns2r_high = 7.6e-01\n" {s2r_low s2r_high}
} -result {s2r_low 1.330717e+00 s2r_high 7.6e-01}

test deck-figures-garbled {a garbled figure line fails} -body {
    catch {atisr::ngspice::figures "s2r_low = 1.33x\ns2r_high = 0.76\n" {s2r_low s2r_high}} message
    set message
} -result {atisr: cannot read s2r_low from "s2r_low = 1.33x"}

test deck-figures-nan {a figure of nan or inf fails} -body {
    list [catch {atisr::ngspice::figures "s1r = nan\n" {s1r}} first] $first \
        [catch {atisr::deck::compare {s1r inf} {s1r 2.0} 0.015} second] $second
} -result {1 {atisr: cannot read s1r from "s1r = nan"} 1 {atisr: s1r "inf" is not a number}}

test deck-figures-missing {a figure that the log lacks fails} -body {
    catch {atisr::ngspice::figures "s2r_low = 1.33\n" {s2r_low s2r_high}} message
    set message
} -result {atisr: the deck printed no s2r_high}

test deck-figures-empty {an empty log fails} -body {
    catch {atisr::ngspice::figures "" {s1r}} message
    set message
} -result {atisr: the deck printed no s1r}

test deck-figures-error {an error line in the log fails even with the figures printed} -body {
    catch {atisr::ngspice::figures "Error: unknown node\ns1r = 2.37\n" {s1r}} message
    set message
} -result {atisr: the deck reports: Error: unknown node}

test deck-printed {every name = number line is read and other lines are left} -body {
    atisr::ngspice::printed "ron = 3.2e+02\nNo. of Data Rows : 1\nvth = 0.85 at= 1\ngm = -1.5e-3\n"
} -result {ron 3.2e+02 gm -1.5e-3}

test deck-kit-library {the slow corner's model lines take the ss fets with the low passives} -body {
    set lines [atisr::ngspice::kit_library /pdk {process ss res low cap low}]
    list [llength [split $lines \n]] [lsearch -inline -all -glob [split $lines \n] *parameters_*] \
        [string match {*rescap/res_low__cap_low.spice"*} $lines]
} -result {18 {{.include "/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"} {.include "/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice"} {.include "/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"}} 1}

test deck-kit-library-mismatch {mismatch 1 switches the kit's mismatch on and leaves the rest} -body {
    set plain [split [atisr::ngspice::kit_library /pdk {process ss res low cap low}] \n]
    set drawn [split [atisr::ngspice::kit_library /pdk {process ss res low cap low} 1] \n]
    list [lindex $plain 0] [lindex $drawn 0] [expr {[lrange $plain 1 end] eq [lrange $drawn 1 end]}]
} -result {{.param MC_MM_SWITCH=0} {.param MC_MM_SWITCH=1} 1}

test deck-kit-library-mismatch-garbled {a mismatch switch other than 0 or 1 fails} -body {
    catch {atisr::ngspice::kit_library /pdk {process ss res low cap low} on} message
    set message
} -result {atisr: mismatch must be 0 or 1, not on}

test deck-kit-library-nokit {a corner that the kit does not have fails} -body {
    catch {atisr::ngspice::kit_library /pdk {process nokit res low cap low}} message
    set message
} -result {atisr: no kit models for corner nokit, res low, cap low}

# COMPARISON LIMITS
test deck-compare-limit {a figure just inside its tolerance passes and one just past it fails, above and below} -body {
    set reference {s1r 2.0}
    list [atisr::deck::compare {s1r 2.0299} $reference 0.015] \
        [atisr::deck::compare {s1r 2.0301} $reference 0.015] \
        [atisr::deck::compare {s1r 1.9701} $reference 0.015] \
        [atisr::deck::compare {s1r 1.9699} $reference 0.015]
} -result {{} {s1r 2.0301 2.0} {} {s1r 1.9699 2.0}}

test deck-compare-garbled {a measured figure that is not a number fails} -body {
    catch {atisr::deck::compare {s1r 2.0e} {s1r 2.0} 0.015} message
    set message
} -result {atisr: s1r "2.0e" is not a number}

test deck-compare-missing {a reference figure with no measured one fails} -body {
    catch {atisr::deck::compare {s1r 2.0} {s2r_low 1.3} 0.015} message
    set message
} -result {atisr: no measured s2r_low to compare}

# COMMAND LINE
test deck-command {atisr deck table1 writes six decks, each with its title line} -body {
    set folder [makeDirectory decks_command]
    set status [catch {exec tclsh [file join $root bin atisr] deck table1 $folder} output]
    set titles {}
    foreach deck [lsort [glob -directory $folder *.sp]] {
        set channel [open $deck]
        gets $channel title
        close $channel
        lappend titles [lindex $title 0]
    }
    list $status [llength [split $output \n]] [lsort -unique $titles]
} -result {0 6 {Switched-1R Switched-2R}}

# A resistor edited by -0.67 % moves S-1R by +0.11 %, just past the
# deck's 0.1 % of the engine, and R2 edited the same way moves both
# Switched-2R slopes by about 0.3 %.
proc deck_run {folder} {
    global root
    set status [catch {exec tclsh [file join $root bin atisr] deck run $folder} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split $output \n] end]]
}

proc edited {name from to} {
    set folder [makeDirectory decks_edited_$name]
    set source [file join [makeDirectory decks_run_plain] $name.sp]
    set channel [open $source]
    set text [read $channel]
    close $channel
    makeFile [regsub -all -line " $from\$" $text " $to"] $name.sp $folder
    return $folder
}

test deck-run-plain {atisr deck run passes the six Table I decks} -body {
    atisr::deck::table1 [makeDirectory decks_run_plain]
    deck_run [makeDirectory decks_run_plain]
} -result {0 {s2r_75   s2r_high       0.6631     0.6631    -0.002}}

test deck-run-edited-1r {atisr deck run fails and names a Switched-1R deck whose R0 lies 0.67 % low} -body {
    deck_run [edited s1r_50 2500 2483.25]
} -result {1 {atisr: past 0.1 % of the engine: s1r_50 s1r (+0.106 %)}}

test deck-run-edited-2r {atisr deck run fails and names both slopes of a Switched-2R deck whose R2 lies 0.67 % low} -body {
    deck_run [edited s2r_50 7000 6953.1]
} -result {1 {atisr: past 0.1 % of the engine: s2r_50 s2r_low (-0.288 %), s2r_50 s2r_high (+0.386 %)}}

test deck-run-foreign {atisr deck run stops on a deck that is not a Table I deck} -body {
    set folder [makeDirectory decks_run_foreign]
    makeFile [atisr::deck::text 1r 0.5 10e-9 3e-12 {2500}] s1r_40.sp $folder
    deck_run $folder
} -result {1 {atisr: s1r_40 is not a Table I deck (s1r_25 to s2r_75)}}

test deck-command-bad {atisr deck with a wrong action stops with a message} -body {
    catch {exec tclsh [file join $root bin atisr] deck build /tmp} message
    lindex [split $message \n] 0
} -result {atisr: deck takes table1 DIR or run DIR}

cleanupTests
