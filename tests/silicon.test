source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests cases sw2r_fc.tcl]
source [file join $root tests cases sw2r_twotone.tcl]
source [file join $root tests cases sw2r_silicon.tcl]

# The eight transients are not run here: in the study's run of 2026-12-24
# each 2 MHz deck took about 16 minutes of one core and each 20 MHz deck
# about 7. studies/silicon/run.tcl runs
# them and writes the record that this file reads, with the MD5 of every
# deck. The decks are written here again,
# and a record whose digests differ belongs to other sizes and fails every
# case that reads it.
set design_path [file join $root designs sw2r.tcl]
set record_path [file join $root studies silicon record.tcl]
set tolerance 0.03

# SIZING
set sizes_path [file join [makeDirectory silicon_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path
source $sizes_path
set design [atisr::size::load_design $design_path]
set tech [atisr::size::load_tech $root sky130]
set points [sw2r_silicon::points $sizes]

# KIT BODY FACTORS
set factors [sw2r_silicon::factors $env(PDK_ROOT) $design $points]

# PREDICTIONS
# The planted tech is the same file with the sign of the body's tc1
# flipped, so its silicon column must miss the scaled transients.
proc flipped_tech {} {
    global root
    set channel [open [file join $root tech sky130.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^(\s*body_tc1\s+)\{(\S+)\s+(\S+)\}\s*$} $text line lead a b]} {
        error "tech/sky130.tcl has no body_tc1 line to flip"
    }
    set flipped "$lead{[expr {-$a}] [expr {-$b}]}"
    set text [string map [list $line $flipped] $text]
    set folder [makeDirectory [file join silicon_flipped tech]]
    set channel [open [file join $folder sky130.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return [atisr::size::load_tech [file dirname $folder] sky130]
}

set predicted [dict create]
dict for {name point} $points {
    dict with point {}
    foreach model {silicon ngspice} {
        dict set predicted $name $model [atisr::size::predict $design $tech $sizes $name $code $m $model]
    }
}
set flipped_failed [catch {
    set flipped [flipped_tech]
    dict for {name point} $points {
        dict with point {}
        dict set predicted $name flipped [atisr::size::predict $design $flipped $sizes $name $code $m silicon]
    }
} flipped_error]

# RECORD
set texts [sw2r_silicon::decks $sizes $design $points $factors]
set record_failed [catch {
    if {![file readable $record_path]} {
        error "silicon: no record at $record_path; run studies/silicon/run.tcl"
    }
    source $record_path
    set silicon_record
} record]

# Returns {G fc} of the two decks of a point and model in a record. Each
# deck's digest must match the deck written from the present sizes.
proc transient_fit {record name model} {
    global texts record_failed env
    if {$record_failed} {
        error $record
    }
    set points {}
    dict for {frequency text} [dict get $texts $name $model] {
        if {![dict exists $record $name $model $frequency digest]
                || ![dict exists $record $name $model $frequency printed]} {
            error "silicon: the record has no $model transient of $name at $frequency Hz"
        }
        if {[dict get $record $name $model $frequency digest] ne [sw2r_silicon::digest $text $env(PDK_ROOT)]} {
            error "silicon: the record's $model deck of $name at $frequency Hz is not the deck of these sizes; run studies/silicon/run.tcl"
        }
        lappend points $frequency [sw2r_fc::gain [dict get $record $name $model $frequency printed]]
    }
    return [sw2r_fc::fit {*}$points]
}

# Returns nothing when a measured cutoff lies within tolerance of the
# predicted one.
proc compare {measured predicted} {
    global tolerance
    foreach value [list $measured $predicted] {
        if {![atisr::ramp::finite $value] || $value <= 0} {
            error "silicon: no cutoff to compare in \"$value\""
        }
    }
    set off [expr {$measured / $predicted - 1}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    format "transient %.3f MHz, atisr %.3f MHz (%+.2f %%)" \
        [expr {$measured / 1e6}] [expr {$predicted / 1e6}] [expr {100 * $off}]
}

proc measured {name model} {
    global record
    return [lindex [transient_fit $record $name $model] 1]
}

proc prediction {name model} {
    global predicted flipped_failed flipped_error
    if {$model eq "flipped" && $flipped_failed} {
        error $flipped_error
    }
    return [dict get $predicted $name $model]
}

# Returns the record with the gain line of one deck replaced by text.
proc planted {name model frequency text} {
    global record record_failed
    if {$record_failed} {
        error $record
    }
    set copy $record
    set printed [dict get $copy $name $model $frequency printed]
    if {![regsub -line {^gain = .*$} $printed $text printed]} {
        error "the record of $name $model at $frequency Hz has no gain line to replace"
    }
    return [dict set copy $name $model $frequency printed $printed]
}

# FIGURES
dict for {name factor} $factors {
    set corner [dict get $design corners $name]
    set coefficients [sw2r_fc::body_coefficients $env(PDK_ROOT) [dict get $corner res]]
    puts [format "silicon: %s body factor %.5f at %g C (tc1 %.4g, tc2 %.4g, tnom %g, sheet %g)" $name $factor \
        [dict get $corner temp] {*}[dict values [dict filter $coefficients key tc1 tc2 tnom sheet]]]
}
puts [format "%-13s %4s %4s %-8s %6s %12s %12s %8s" point code m model G transient atisr off]
dict for {name point} $points {
    foreach {model deck} {silicon silicon ngspice ngspice flipped silicon} {
        set row [format "%-13s %4d %4.1f %-8s" $name [dict get $point code] [dict get $point m] $model]
        if {[catch {
            lassign [transient_fit $record $name $deck] gain value
            set reference [prediction $name $model]
            append row [format " %6.4f %8.3f MHz %8.3f MHz %+7.2f %%" $gain [expr {$value / 1e6}] \
                [expr {$reference / 1e6}] [expr {100 * ($value / $reference - 1)}]]
        } message]} {
            append row " $message"
        }
        puts $row
    }
}

# SILICON COLUMN
test silicon-fast {the scaled transient at fast, every bit set, m = 0.2, lies within 3 % of the silicon prediction} -body {
    compare [measured fast silicon] [prediction fast silicon]
} -result {}

test silicon-cold_high_rc {the scaled transient at cold_high_rc, no bit set, m = 0.8, lies within 3 % of the silicon prediction} -body {
    compare [measured cold_high_rc silicon] [prediction cold_high_rc silicon]
} -result {}

# NGSPICE COLUMN
test silicon-ngspice-fast {the drawn transient at fast, every bit set, m = 0.2, lies within 3 % of the ngspice prediction} -body {
    compare [measured fast ngspice] [prediction fast ngspice]
} -result {}

test silicon-ngspice-cold_high_rc {the drawn transient at cold_high_rc, no bit set, m = 0.8, lies within 3 % of the ngspice prediction} -body {
    compare [measured cold_high_rc ngspice] [prediction cold_high_rc ngspice]
} -result {}

# FLIPPED BODY COEFFICIENT
test silicon-flipped-fast {a tech file with the body tc1 sign flipped misses the scaled transient at fast} -body {
    compare [measured fast silicon] [prediction fast flipped]
} -match glob -result {transient * MHz, atisr * MHz (*%)}

test silicon-flipped-cold_high_rc {a tech file with the body tc1 sign flipped misses the scaled transient at cold_high_rc} -body {
    compare [measured cold_high_rc silicon] [prediction cold_high_rc flipped]
} -match glob -result {transient * MHz, atisr * MHz (*%)}

# COMPARISON
test silicon-compare-above {3.01 % above the prediction fails} -body {
    compare 10.301e6 10e6
} -result {transient 10.301 MHz, atisr 10.000 MHz (+3.01 %)}

test silicon-compare-below {3.01 % below the prediction fails} -body {
    compare 9.699e6 10e6
} -result {transient 9.699 MHz, atisr 10.000 MHz (-3.01 %)}

test silicon-compare-inside {2.99 % above and below the prediction passes} -body {
    list [compare 10.299e6 10e6] [compare 9.701e6 10e6]
} -result {{} {}}

test silicon-compare-nan {a cutoff of nan fails the comparison} -body {
    compare nan 10e6
} -returnCodes error -result {silicon: no cutoff to compare in "nan"}

# PLANTED LOGS
test silicon-gain-garbled {a garbled gain in the record fails the fit} -body {
    transient_fit [planted fast silicon 20e6 {gain = 2.4e-01x}] fast silicon
} -returnCodes error -result {atisr: cannot read gain from "gain = 2.4e-01x"}

test silicon-gain-missing {a record without a deck's gain fails the fit} -body {
    transient_fit [planted cold_high_rc ngspice 2e6 {}] cold_high_rc ngspice
} -returnCodes error -result {atisr: the deck printed no gain}

test silicon-record-stale {a record whose deck digest differs from the deck of these sizes fails} -body {
    set copy $record
    transient_fit [dict set copy fast ngspice 20e6 digest 0123456789abcdef0123456789abcdef] fast ngspice
} -returnCodes error -result {silicon: the record's ngspice deck of fast at 20e6 Hz is not the deck of these sizes; run studies/silicon/run.tcl}

test silicon-record-missing {a record without one of the decks fails} -body {
    set copy $record
    transient_fit [dict unset copy cold_high_rc silicon 2e6] cold_high_rc silicon
} -returnCodes error -result {silicon: the record has no silicon transient of cold_high_rc at 2e6 Hz}

test silicon-record-unsettled {a record whose deck reports an unsettled gain fails} -body {
    transient_fit [planted fast ngspice 2e6 {error: the gain has not settled}] fast ngspice
} -returnCodes error -result {atisr: the deck reports: error: the gain has not settled}

# KIT READER
# A copy of the two kit files, with one line replaced where a case asks.
proc kit_copy {name res {from {}} {to {}}} {
    global env
    set folder [makeDirectory [file join $name sky130A libs.tech combined continuous]]
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    foreach file [list models_resistors.spice parameters_res_$res.spice] {
        set channel [open [file join $kit $file]]
        set text [read $channel]
        close $channel
        if {$from ne "" && [string first $from $text] >= 0} {
            set text [string map [list $from $to] $text]
        }
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [file join [temporaryDirectory] $name]
}

test silicon-kit-hot {the body factor at 85 C with low resistors is the kit's own formula} -body {
    set kit [kit_copy kit_hot low]
    list [format %.5f [sw2r_fc::body_factor $kit {res low temp 85}]] \
        [format %.5f [expr {1 + (-1.47e-3 - 5e-7 * 1700) * 60 + 2.7e-6 * 60 ** 2}]]
} -result {0.87052 0.87052}

test silicon-kit-cold {the body factor at -40 C with high resistors is the kit's own formula} -body {
    set kit [kit_copy kit_cold high]
    list [format %.5f [sw2r_fc::body_factor $kit {res high temp -40}]] \
        [format %.5f [expr {1 + (-1.47e-3 - 5e-7 * 2300) * -65 + 2.7e-6 * 65 ** 2}]]
} -result {1.18171 1.18171}

test silicon-kit-garbled {a resbody line that does not parse fails} -body {
    set kit [kit_copy kit_garbled low {tc2 = 2.7e-6 tnom} {tc2 = 2.7e-6x tnom}]
    sw2r_fc::body_factor $kit {res low temp 85}
} -returnCodes error -result {sw2r_fc: cannot read ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6x tnom = 25" in models_resistors.spice}

test silicon-kit-sheet {a sheet resistance line that does not parse fails} -body {
    set kit [kit_copy kit_sheet high {corner_factor*300.0} {corner_factor*300.0*2}]
    sw2r_fc::body_factor $kit {res high temp -40}
} -returnCodes error -result {sw2r_fc: cannot read ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0*2} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)" in parameters_res_high.spice}

test silicon-kit-missing {a missing resistor parameter file fails} -body {
    set kit [kit_copy kit_missing nom]
    sw2r_fc::body_factor $kit {res low temp 85}
} -returnCodes error -match glob -result {sw2r_fc: cannot read */kit_missing/sky130A/libs.tech/combined/continuous/parameters_res_low.spice}

test silicon-kit-twice {a second resbody line fails} -body {
    set line {.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25}
    set kit [kit_copy kit_twice nom $line "$line\n$line"]
    sw2r_fc::body_factor $kit {res nom temp 27}
} -returnCodes error -result {sw2r_fc: models_resistors.spice has 2 lines that start with ".model resbody ", not one}

# DECKS
test silicon-deck-trim {at code 5 the joining gates of bits 0 and 2 and the shorting gates of bits 1 and 3 are on} -body {
    set on {}
    foreach line [split [sw2r_fc::deck $sizes 0.5 20e6 150e-12 {window 2e-7 trim 5}] \n] {
        if {[regexp {^x(j|k)(\d)(?:_\d+|n) t\d vdd } $line -> kind bit]} {
            lappend on $kind$bit
        }
    }
    lsort -unique $on
} -result {j0 j2 k1 k3}

test silicon-deck-units {every MiM unit and joining finger of the trim is its own instance} -body {
    set text [sw2r_fc::deck $sizes 0.5 20e6 150e-12 {window 2e-7 trim 5}]
    set trim [dict get $sizes trim]
    expr {[regexp -all -line {^x[ct]\S* \S+ vout sky130_fd_pr__cap_mim_m3_1 } $text]
          == [dict get $trim fixed] + [atisr::trim::last $trim] * [dict get $trim lsb]
          && [regexp -all -line {^xj\d_\d+ } $text]
          == round([tcl::mathop::+ {*}[dict get $trim join_wn]] / 10.0)
          && ![regexp -line { m=} $text]}
} -result 1

test silicon-deck-code {a code past the last fails} -body {
    sw2r_fc::deck $sizes 0.5 20e6 150e-12 [list window 2e-7 trim [expr {[atisr::trim::last [dict get $sizes trim]] + 1}]]
} -returnCodes error -match glob -result {sw2r_fc: trim code * is outside 0 to *}

test silicon-deck-length {a body factor scales the segment length past the kit's length cut} -body {
    set text [sw2r_fc::deck $sizes 0.5 20e6 150e-12 {window 2e-7 body_factor 0.5}]
    regexp -line {^xr1in_1_1 vin \S+ 0 sky130_fd_pr__res_xhigh_po_5p73 l=(\S+)$} $text -> length
    format %.6f [expr {($length - 0.0592) / ([dict get $sizes segment length] - 0.0592)}]
} -result 0.500000

test silicon-deck-default {without a trim code or body factor the deck draws C as the nominal units and the sized length} -body {
    set text [sw2r_fc::deck $sizes 0.5 20e6 150e-12 {window 2e-7}]
    list [regexp -all -line {^xc_\d+ vg vout } $text] [regexp -all -line {^x[jkt]} $text] \
        [regexp -all -line "l=[dict get $sizes segment length]\$" $text]
} -result [list [dict get $sizes C units] 0 [tcl::mathop::+ {*}[lmap name {R1fb R1in R2fb R2in} {
    expr {[dict get $sizes resistors $name series] * [dict get $sizes resistors $name parallel]}
}]]]

# The kit copies and the flipped tech sit in nested folders, which
# cleanupTests does not remove.
foreach name {kit_hot kit_cold kit_garbled kit_sheet kit_missing kit_twice silicon_flipped} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
