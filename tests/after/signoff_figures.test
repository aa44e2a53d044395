source [file join [file dirname [file dirname [file normalize [info script]]]] preamble.tcl]

# The sizing's cutoff and tau-ratio predictions against the figures that
# the last sign-off run measured on the schematic. make check runs the
# tests after signoff, so this file reads its values.csv; without one it
# fails.
set values_path [file join [pwd] build signoff sw2r spec values.csv]
if {[info exists env(ATISR_SIGNOFF_VALUES)]} {
    set values_path $env(ATISR_SIGNOFF_VALUES)
}
set tolerance 0.03
set sigma_tolerance 0.25

# VALUES FILE
# Rows of row,where,value,unit,netlist. A quoted field may hold commas.
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set end [string first "\"" $line 1]
            if {$end < 0} {
                error "an open quote in \"$line\""
            }
            lappend fields [string range $line 1 $end-1]
            set line [string range $line $end+1 end]
            if {$line ne "" && [string index $line 0] ne ","} {
                error "text after a quoted field in \"$line\""
            }
        } else {
            set end [string first , $line]
            if {$end < 0} {
                lappend fields $line
                break
            }
            lappend fields [string range $line 0 $end-1]
            set line [string range $line $end end]
        }
        if {$line eq ","} {
            lappend fields {}
            break
        }
        set line [string range $line 1 end]
    }
    return $fields
}

# Returns {row where} -> value for the schematic rows. A row measured
# twice at one place keeps its worst by the row's sense.
proc read_values {path} {
    if {![file readable $path]} {
        error "no sign-off values at $path (run signoff run signoff/sw2r.toml first)"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "cannot read \"$line\" in $path"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "row $row at $where has the value \"$value\" in $path"
        }
        if {$netlist ne "schematic"} continue
        dict lappend values [list $row $where] $value
    }
    return $values
}

# A place is the corner, or the corner and the row's parameters
# ("tt cload=1e-12 rload=10000.0").
proc value {values row where} {
    set found {}
    dict for {key list} $values {
        lassign $key name place
        if {$name eq $row && ($place eq $where || [lindex [split $place] 0] eq $where)} {
            lappend found {*}$list
        }
    }
    if {[llength $found] == 0} {
        error "the sign-off values hold no $row at $where"
    }
    set found [lsort -unique -real $found]
    if {[llength $found] != 1} {
        error "the sign-off values hold [llength $found] different $row figures at $where: $found"
    }
    return [lindex $found 0]
}

proc off {measured predicted} {
    return [expr {$measured / $predicted - 1}]
}

# PREDICTIONS
set sizes_path [file join [makeDirectory figures_sizes] sizes.tcl]
exec [info nameofexecutable] [file join $root bin atisr] size [file join $root designs sw2r.tcl] -o $sizes_path
source $sizes_path
set nominal [dict get $sizes trim nominal]
set full [expr {(1 << [dict get $sizes trim bits]) - 1}]

# Cutoff in MHz at a corner, code and m, from the sizing's trim table.
proc predicted {corner code m} {
    global sizes
    set column [dict get {0.2 1 0.5 2 0.8 3} $m]
    foreach entry [dict get $sizes trim table $corner ngspice] {
        if {[lindex $entry 0] == $code} {
            return [expr {[lindex $entry $column] / 1e6}]
        }
    }
    error "the sizes have no code $code at $corner"
}

set read_failed [catch {read_values $values_path} values]

test figures-read {the sign-off values read} -body {
    if {$read_failed} {
        error $values
    }
    expr {[dict size $values] > 0}
} -result 1

# Each comparison is {name measured predicted}.
proc compare {cases} {
    global read_failed values tolerance
    if {$read_failed} {
        error $values
    }
    set result {}
    foreach {name measured predicted} $cases {
        set error [off $measured $predicted]
        puts "signoff_figures: $name measured [format %.4g $measured], predicted [format %.4g $predicted], [format %+.2f [expr {100 * $error}]] %"
        lappend result [expr {abs($error) <= $tolerance}]
    }
    return $result
}

test figures-cutoff-tt {fc at m = 0.5 and the nominal code at tt lies within 3 % of the sizing} -body {
    compare [list cutoff [value $values cutoff tt] [predicted tt $nominal 0.5]]
} -result 1

foreach corner {fast cold_high_rc} {
    test figures-reach-$corner "fc at both ends of the trim and the span at $corner lie within 3 % of the sizing" -body {
        compare [list \
            "reach_low $corner" [value $values reach_low $corner] [predicted $corner $full 0.2] \
            "reach_high $corner" [value $values reach_high $corner] [predicted $corner 0 0.8] \
            "span $corner" [value $values tuning_span $corner] [dict get $sizes corners $corner span ngspice]]
    } -result {1 1 1}
}

test figures-tau-sigma {the tau ratio's sigma over mean at cold lies within 25 % of the sizing's} -body {
    if {$read_failed} {
        error $values
    }
    set measured [value $values tau_ratio "cold, sigma/mean of 40 samples"]
    set predicted [dict get $sizes corners cold tau_sigma]
    puts "signoff_figures: tau ratio sigma at cold measured [format %.4g $measured], predicted [format %.4g $predicted]"
    expr {abs($measured / $predicted - 1) <= $sigma_tolerance}
} -result 1

# READER
set scratch [makeDirectory figures_reader]
proc values_file {name lines} {
    global scratch
    set path [file join $scratch $name.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test figures-quoted {a quoted place with commas reads as one field} -body {
    csv_fields {tau_ratio,"cold, sigma/mean of 40 samples",0.0036,,schematic}
} -result {tau_ratio {cold, sigma/mean of 40 samples} 0.0036 {} schematic}

test figures-missing-file {a missing values file fails} -body {
    read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {no sign-off values at *}

test figures-garbled {a line with a value that is no number fails} -body {
    read_values [values_file garbled {row,where,value,unit,netlist cutoff,tt,ten,MHz,schematic}]
} -returnCodes error -result "row cutoff at tt has the value \"ten\" in [file join $scratch garbled.csv]"

test figures-header {a file without the header fails} -body {
    read_values [values_file header {cutoff,tt,10,MHz,schematic}]
} -returnCodes error -match glob -result {* does not start with the header *}

test figures-absent {a row that the run did not measure fails} -body {
    value [read_values [values_file absent {row,where,value,unit,netlist cutoff,tt,10,MHz,schematic}]] reach_low tt
} -returnCodes error -result {the sign-off values hold no reach_low at tt}

test figures-disagree {two different figures at one place fail in either order} -body {
    set found {}
    foreach pair {{9.9 10.1} {10.1 9.9}} {
        lassign $pair first second
        set path [values_file disagree [list row,where,value,unit,netlist cutoff,tt,$first,MHz,schematic cutoff,tt,$second,MHz,schematic]]
        lappend found [catch {value [read_values $path] cutoff tt}]
    }
    set found
} -result {1 1}

test figures-extracted {figures of the extracted netlist are not taken for the schematic} -body {
    value [read_values [values_file extracted {row,where,value,unit,netlist cutoff,tt,10,MHz,extracted}]] cutoff tt
} -returnCodes error -result {the sign-off values hold no cutoff at tt}

test figures-limit {a figure 3.1 % off fails and one 2.9 % off passes, above and below} -body {
    list [expr {abs([off 10.31 10]) <= $tolerance}] [expr {abs([off 10.29 10]) <= $tolerance}] \
        [expr {abs([off 9.69 10]) <= $tolerance}] [expr {abs([off 9.71 10]) <= $tolerance}]
} -result {0 1 0 1}

cleanupTests
