#!/usr/bin/env tclsh
# Runs the switched transients of the silicon-column check (design review
# R14) and writes studies/silicon/record.tcl, which tests/silicon.test
# holds the sizing to. Usage: run.tcl ?-sizes SIZES? ?-jobs N?

set study silicon
set study_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $study_dir] study.tcl]
source [file join $root tests cases sw2r_fc.tcl]
source [file join $root tests cases sw2r_twotone.tcl]
source [file join $root tests cases sw2r_silicon.tcl]
set record_path [file join $study_dir record.tcl]
set design_path [file join $root designs sw2r.tcl]

# OPTIONS
set sizes_path ""
set jobs 3
foreach {option value} $argv {
    switch -- $option {
        -sizes {set sizes_path [file normalize $value]}
        -jobs {
            if {![string is integer -strict $value] || $value < 1} {
                fail "-jobs takes a whole number of at least 1, not \"$value\""
            }
            set jobs $value
        }
        default {fail "usage: run.tcl ?-sizes SIZES? ?-jobs N?"}
    }
}
if {[llength $argv] % 2} {
    fail "usage: run.tcl ?-sizes SIZES? ?-jobs N?"
}

# SIZES
file mkdir $run_root
if {$sizes_path eq ""} {
    set sizes_path [file join $run_root sizes.tcl]
    puts "sizing designs/sw2r.tcl"
    if {[catch {exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path} output]} {
        fail "atisr size failed: $output"
    }
}
if {[catch {source $sizes_path} message] || ![info exists sizes]} {
    fail "cannot read the sizes in $sizes_path: $message"
}
set design [atisr::size::load_design $design_path]
set points [sw2r_silicon::points $sizes]
set factors [sw2r_silicon::factors $env(PDK_ROOT) $design $points]
set texts [sw2r_silicon::decks $sizes $design $points $factors]

# DECKS
# The 2 MHz decks take about three times as long as the 20 MHz ones, so
# they start first.
set paths {}
set where [dict create]
foreach frequency [dict keys $sw2r_silicon::windows] {
    dict for {name models} $texts {
        dict for {model decks} $models {
            set folder [file join $run_root [format "%s_%s_%gmeg" $name $model [expr {$frequency / 1e6}]]]
            file mkdir $folder
            set path [file join $folder deck.sp]
            set channel [open $path w]
            puts -nonewline $channel [dict get $decks $frequency]
            close $channel
            lappend paths $path
            dict set where $path [list $name $model $frequency]
        }
    }
}

puts "silicon: running [llength $paths] decks, $jobs at a time, in $run_root"
flush stdout
if {[catch {atisr::ngspice::run $paths $jobs silicon} logs]} {
    fail $logs
}

# RECORD
set record [dict create]
dict for {path key} $where {
    lassign $key name model frequency
    set log [dict get $logs $path]
    set channel [open [file join [file dirname $path] ngspice.log] w]
    puts -nonewline $channel $log
    close $channel
    dict set record $name $model $frequency [dict create \
        digest [sw2r_silicon::digest [dict get $texts $name $model $frequency] $env(PDK_ROOT)] \
        printed [sw2r_silicon::printed $log]]
}
set lines [list "# written by studies/silicon/run.tcl on [clock format [clock seconds] -format %Y-%m-%d -gmt 1];\
    the transients of tests/silicon.test, each with the MD5 of its deck" "set silicon_record \{"]
dict for {name models} $record {
    lappend lines "    $name \{"
    dict for {model frequencies} $models {
        lappend lines "        $model \{"
        dict for {frequency entry} $frequencies {
            lappend lines "            $frequency \{" \
                "                digest [dict get $entry digest]" \
                "                printed [list [dict get $entry printed]]" \
                "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
}
lappend lines "\}"
set channel [open $record_path w]
puts $channel [join $lines \n]
close $channel
puts "silicon: wrote $record_path"

# FIGURES
dict for {name point} $points {
    foreach model {ngspice silicon} {
        set gains {}
        dict for {frequency entry} [dict get $record $name $model] {
            lappend gains $frequency [sw2r_fc::gain [dict get $entry printed]]
        }
        lassign [sw2r_fc::fit {*}$gains] gain fc
        puts [format "silicon: %-13s code %2d m %.1f %-8s G %.4f fc %.3f MHz" $name \
            [dict get $point code] [dict get $point m] $model $gain [expr {$fc / 1e6}]]
    }
}
