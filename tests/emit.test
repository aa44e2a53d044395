source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests magic.tcl]

set design_path [file join $root designs sw2r.tcl]

proc atisr {args} {
    global root
    set status [catch {exec tclsh [file join $root bin atisr] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types f */*] {
        lappend found [join [lrange [file split $path] end-1 end] /]
    }
    return [lsort $found]
}

proc sizes_of {path} {
    source $path
    return $sizes
}

# A copy of a design file with lines replaced (pattern and text pairs)
proc variant {folder source args} {
    set text [read_text $source]
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no line matches $pattern"
        }
    }
    return [makeFile $text sw2r.tcl $folder]
}

# The device lines of an emitted schematic, as dicts of their parameters
proc devices {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] ne "X"} continue
        set values [dict create name [lindex $line 0]]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set values $key $value
            }
        }
        lappend found $values
    }
    return $found
}

# PROOF BLOCK
set proof [makeDirectory emit_proof]
set proof_sizes [file join $proof sw2r sizes.tcl]
exec tclsh [file join $root bin atisr] size $design_path -o $proof_sizes
set proof_run [atisr emit $design_path -o $proof]

test emit-writes {atisr emit writes the three leaf schematics and the layout parameters} -body {
    set written [files_under $proof]
    list [lindex $proof_run 0] [lmap path {cells/mim_unit.spice cells/pair.spice cells/res_seg.spice sw2r/layout.tcl} {
        expr {$path in $written}
    }]
} -result {0 {1 1 1 1}}

test emit-marker {each leaf schematic's and the layout file's first line says that atisr emit wrote it from designs/sw2r.tcl} -body {
    lmap path {cells/mim_unit.spice cells/pair.spice cells/res_seg.spice sw2r/layout.tcl} {
        lindex [split [read_text [file join $proof $path]] \n] 0
    }
} -result [list {* written by atisr emit from designs/sw2r.tcl} {* written by atisr emit from designs/sw2r.tcl} \
    {* written by atisr emit from designs/sw2r.tcl} {# written by atisr emit from designs/sw2r.tcl}]

test emit-marker-all {every file that atisr emit writes says so in its first line} -body {
    set unmarked {}
    foreach path [files_under $proof] {
        if {$path eq "sw2r/sizes.tcl"} continue
        set first [lindex [split [read_text [file join $proof $path]] \n] 0]
        if {![regexp {^[*#] written by atisr emit from designs/sw2r\.tcl$} $first]} {
            lappend unmarked $path
        }
    }
    set unmarked
} -result {}

test emit-again {a second emit from the same sizes writes the same bytes} -body {
    set before {}
    foreach path [files_under $proof] {
        lappend before [read_text [file join $proof $path]]
    }
    set status [lindex [atisr emit $design_path -o $proof] 0]
    set after {}
    foreach path [files_under $proof] {
        lappend after [read_text [file join $proof $path]]
    }
    list $status [expr {$before eq $after}]
} -result {0 1}

test emit-layout-sizes {the layout parameters carry the segment, the MiM side and the pair of the sizes} -body {
    set sizes [sizes_of $proof_sizes]
    set design [atisr::size::load_design $design_path]
    source [file join $proof sw2r layout.tcl]
    set pair [atisr::emit::pair_size $design $sizes]
    list [expr {[dict get $layout res_seg width] == [dict get $sizes segment width]}] \
        [expr {[dict get $layout res_seg length] == [dict get $sizes segment length]}] \
        [expr {[dict get $layout mim_unit width] == [dict get $sizes C side_um]}] \
        [expr {[dict get $layout mim_unit length] == [dict get $sizes C side_um]}] \
        [expr {[dict get $layout pair width] == [dict get $pair finger_width]}] \
        [expr {[dict get $layout pair length] == [dict get $design pair_length_um]}] \
        [expr {[dict get $layout pair fingers] == [dict get $design pair_fingers]}]
} -result {1 1 1 1 1 1 1}

test emit-res_seg-body {the segment's body is on its port b} -body {
    set text [read_text [file join $proof cells res_seg.spice]]
    list [regexp -line {^\.subckt res_seg r0 r1 b$} $text] \
        [regexp -line {^XR0 r0 r1 b sky130_fd_pr__res_xhigh_po_5p73 l=\S+$} $text]
} -result {1 1}

test emit-pair-instances {the pair has one instance a finger, two dummies and no m} -body {
    set path [file join $proof cells pair.spice]
    set names [lmap device [devices $path] {dict get $device name}]
    list $names [regexp {\mm=} [read_text $path]]
} -result {{XA1 XA2 XA3 XA4 XB1 XB2 XB3 XB4 XD1 XD2} 0}

# PAIR WIDTH
test emit-pair-round {the finger width is rounded up to 0.01 um and an exact one is kept} -body {
    set design {pair_length_um 1.0 pair_fingers 4}
    list [atisr::emit::pair_size $design {opamp {pair_area_um2 45.049032}}] \
        [atisr::emit::pair_size $design {opamp {pair_area_um2 40.0}}]
} -result {{finger_width 11.27 length 1 fingers 4 device_width 45.08} {finger_width 10 length 1 fingers 4 device_width 40}}

test emit-pair-fingers {a finger count that the ABBA order cannot take stops the emit} -body {
    catch {atisr::emit::pair_size {pair_length_um 1.0 pair_fingers 6} {opamp {pair_area_um2 45.0}}} message
    set message
} -result {atisr: pair_fingers 6 is not a multiple of 4, which the ABBA order needs}

test emit-pair-inputs {a pair length under zero or a finger count that is not whole stops the design file} -body {
    set folder [makeDirectory emit_pair_inputs]
    set results {}
    foreach {pattern line} {
        {^dict set design pair_length_um .*$} {dict set design pair_length_um -1}
        {^dict set design pair_fingers .*$}   {dict set design pair_fingers 4.5}
    } {
        catch {atisr::size::load_design [variant $folder $design_path $pattern $line]} message
        lappend results $message
    }
    set results
} -result {{atisr: pair_length_um = -1 must be above 0} {atisr: pair_fingers = 4.5 must be a whole number}}

# BAD SIZES FILES
test emit-no-sizes {with no sizes file the emit fails and writes nothing} -body {
    set folder [makeDirectory emit_none]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: cannot read the sizes file *sw2r/sizes.tcl (run atisr size *)} {}}

test emit-garbled {a garbled sizes file fails the emit and nothing is written} -body {
    set folder [makeDirectory emit_garbled]
    file mkdir [file join $folder sw2r]
    makeFile "# written by atisr size from designs/sw2r.tcl\nset sizes \{design sw2r segment \{width" \
        sizes.tcl [file join $folder sw2r]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: the sizes file * does not read: *} sw2r/sizes.tcl}

test emit-unmarked {a sizes file that atisr size did not write fails the emit} -body {
    set folder [makeDirectory emit_unmarked]
    file mkdir [file join $folder sw2r]
    makeFile [list set sizes [sizes_of $proof_sizes]] sizes.tcl [file join $folder sw2r]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: the sizes file * was not written by atisr size} sw2r/sizes.tcl}

test emit-other-file {sizes written from another design file fail the emit} -body {
    set folder [makeDirectory emit_other_file]
    file mkdir [file join $folder sw2r]
    makeFile "# written by atisr size from designs/sw1r.tcl\n[list set sizes [sizes_of $proof_sizes]]" \
        sizes.tcl [file join $folder sw2r]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: the sizes file * was written from designs/sw1r.tcl, not from *designs/sw2r.tcl} sw2r/sizes.tcl}

test emit-other-name {sizes of a design of another name fail the emit} -body {
    set folder [makeDirectory emit_other_name]
    file mkdir [file join $folder sw2r]
    makeFile "# written by atisr size from designs/sw2r.tcl\n[list set sizes [dict replace [sizes_of $proof_sizes] design sw1r]]" \
        sizes.tcl [file join $folder sw2r]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: the sizes file * is not of design sw2r} sw2r/sizes.tcl}

test emit-no-pair {sizes without the pair's area fail the emit} -body {
    set folder [makeDirectory emit_no_pair]
    file mkdir [file join $folder sw2r]
    makeFile "# written by atisr size from designs/sw2r.tcl\n[list set sizes [dict remove [sizes_of $proof_sizes] opamp]]" \
        sizes.tcl [file join $folder sw2r]
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -match glob -result {1 {atisr: the sizes file * has no opamp pair_area_um2} sw2r/sizes.tcl}

test emit-arguments {emit takes one design file and knows only -o} -body {
    list [atisr emit] [atisr emit $design_path $design_path] [atisr emit $design_path -x 1] \
        [atisr emit $design_path -o]
} -result {{1 {atisr: emit takes one design file}} {1 {atisr: emit takes one design file}} {1 {atisr: unknown option -x}} {1 {atisr: -o has no value}}}

# ANOTHER DESIGN
# A lower cutoff asks for longer segments and a tighter offset for a
# larger pair, so every view must move with the new sizes.
set other [makeDirectory emit_other]
set other_design [variant $other $design_path \
    {^dict set design fc_hz .*$} {dict set design fc_hz 9e6} \
    {^dict set design offset_3sigma_mv .*$} {dict set design offset_3sigma_mv 2.5}]
set other_build [file join $other build]
set other_sizes_path [file join $other_build sw2r sizes.tcl]
exec tclsh [file join $root bin atisr] size $other_design -o $other_sizes_path
set other_run [atisr emit $other_design -o $other_build]
set other_sizes [sizes_of $other_sizes_path]
set proof_values [sizes_of $proof_sizes]
set other_length [dict get $other_sizes segment length]
set other_design_dict [atisr::size::load_design $other_design]
set other_finger [expr {ceil([dict get $other_sizes opamp pair_area_um2]
    / [dict get $other_design_dict pair_length_um] / [dict get $other_design_dict pair_fingers] * 100 - 1e-9) / 100}]

test emit-other-sizes {the changed design sizes another segment length and a larger pair} -body {
    list [lindex $other_run 0] \
        [expr {abs($other_length - [dict get $proof_values segment length]) > 0.1}] \
        [expr {[dict get $other_sizes opamp pair_area_um2] > 1.2 * [dict get $proof_values opamp pair_area_um2]}]
} -result {0 1 1}

test emit-other-schematics {the emitted segment has the new l and the emitted pair the new w} -body {
    set lengths [lsort -unique [lmap device [devices [file join $other_build cells res_seg.spice]] {
        expr {abs([dict get $device l] - $other_length) < 1e-9}
    }]]
    set widths [lsort -unique [lmap device [devices [file join $other_build cells pair.spice]] {
        expr {abs([dict get $device w] - $other_finger) < 1e-9}
    }]]
    list $lengths $widths
} -result {1 1}

test emit-other-magic-res_seg {Magic extracts the new length from the segment drawn from the new layout parameters} -body {
    set built [build_cell res_seg {} [file join $other_build sw2r layout.tcl]]
    set lines [magic_devices [file join [makeDirectory scratch_res_seg] mag] res_seg]
    regexp {\ml=(\S+)} [lindex $lines 0] -> length
    list $built [llength $lines] [expr {abs($length - $other_length) < 1e-9}]
} -result {{0 {} 1} 1 1}

test emit-other-magic-pair {Magic extracts the new width of each input device from the pair drawn from the new layout parameters} -body {
    set built [build_cell pair {} [file join $other_build sw2r layout.tcl]]
    set totals {inp 0.0 inn 0.0}
    foreach line [magic_devices [file join [makeDirectory scratch_pair] mag] pair] {
        set gate [lindex $line 2]
        if {[dict exists $totals $gate] && [regexp {\mw=(\S+)} $line -> width]} {
            dict set totals $gate [expr {[dict get $totals $gate] + $width}]
        }
    }
    set wanted [expr {[dict get $other_design_dict pair_fingers] * $other_finger}]
    list $built [expr {abs([dict get $totals inp] - $wanted) < 1e-6}] \
        [expr {abs([dict get $totals inn] - $wanted) < 1e-6}] \
        [expr {[dict get $totals inp] * [dict get $other_design_dict pair_length_um]
               >= [dict get $other_sizes opamp pair_area_um2]}]
} -result {{0 {} 1} 1 1 1}

# CLASS-AB STACKS
# A design whose stacks carry two units against the proof block's four
set stacked [makeDirectory emit_stacked]
set stacked_design [variant $stacked $design_path {^dict set design stack_units .*$} {dict set design stack_units 2}]
set stacked_build [file join $stacked build]
exec tclsh [file join $root bin atisr] size $stacked_design -o [file join $stacked_build sw2r sizes.tcl]
set stacked_run [atisr emit $stacked_design -o $stacked_build]

# Device lines of one subcircuit of a schematic whose names start with
# each prefix, counted
proc counted {path subckt prefixes} {
    set text [read_text $path]
    if {![regexp "\n\.subckt $subckt \[^\n\]*\n(.*?)\n\.ends $subckt\n" $text -> body]} {
        error "$path has no subcircuit $subckt"
    }
    lmap prefix $prefixes {
        llength [regexp -all -inline -line "^X${prefix}\\d+ " $body]
    }
}

test emit-stack-units {each class-AB stack has stack_units replica and stack fingers and its sink and source as many units, and the op-amp's branches move by two units a stack unit} -body {
    set design [atisr::size::load_design $design_path]
    set units [dict get $design stack_units]
    set proof_read [sizes_of [file join $proof sw2r sizes.tcl]]
    set stacked_read [sizes_of [file join $stacked_build sw2r sizes.tcl]]
    list [lindex $stacked_run 0] $units \
        [counted [file join $proof cells opamp.spice] opamp_class_ab {RP QP QN RN}] \
        [counted [file join $proof cells opamp.spice] opamp_bias {S V}] \
        [counted [file join $stacked_build cells opamp.spice] opamp_class_ab {RP QP QN RN}] \
        [counted [file join $stacked_build cells opamp.spice] opamp_bias {S V}] \
        [format %.1f [expr {([dict get $proof_read opamp opamp_amps] - [dict get $stacked_read opamp opamp_amps])
            / [dict get $design iref_amps]}]]
} -result {0 4 {4 4 4 4} {4 4} {2 2 2 2} {2 2} 4.0}

# NULLING RESISTOR
# A design held to G of at least 3/4 takes segments a third as long for
# its arrays (3:4 and 3/1 put three in R1fb where 1:2 puts one),
# and the nulling resistor must keep its own value in both.
set short [makeDirectory emit_short]
set short_design [variant $short $design_path {^dict set design gain_min .*$} {dict set design gain_min 0.75}]
set short_build [file join $short build]
exec tclsh [file join $root bin atisr] size $short_design -o [file join $short_build sw2r sizes.tcl]
set short_run [atisr emit $short_design -o $short_build]
set tech [atisr::size::load_tech $root sky130]

# Rz at tt from the emitted cells: res_null's length, and the op-amp's
# strings of res_null between pgate and cc_top.
proc nulling_ohms {build} {
    global design_path tech
    set design [atisr::size::load_design $design_path]
    set length [dict get [lindex [devices [file join $build cells res_null.spice]] 0] l]
    set width [dict get $tech res_xhigh_po segment_width]
    set segment [atisr::size::segment_ohms $tech [dict merge [dict get $design corners tt] {name tt}] \
        $width $length ngspice]
    set text [read_text [file join $build cells opamp.spice]]
    set series [llength [regexp -all -inline -line {^xrz_1_\d+ .* res_null$} $text]]
    set strings [llength [regexp -all -inline -line {^xrz_\d+_1 pgate .* res_null$} $text]]
    return [expr {$segment * $series / $strings}]
}

test emit-nulling-own {with segments of another length in the arrays the nulling resistor stays within 10 % of nulling_ohms} -body {
    set design [atisr::size::load_design $design_path]
    set wanted [dict get $design nulling_ohms]
    set proof_segment [dict get [lindex [devices [file join $proof cells res_seg.spice]] 0] l]
    set short_segment [dict get [lindex [devices [file join $short_build cells res_seg.spice]] 0] l]
    list [lindex $short_run 0] [expr {$proof_segment > 3 * $short_segment}] \
        [expr {abs([nulling_ohms $proof] / $wanted - 1) < 0.1}] \
        [expr {abs([nulling_ohms $short_build] / $wanted - 1) < 0.1}]
} -result {0 1 1 1}

test emit-nulling-value {a nulling resistor of 3.6 kohm doubles the length of the body} -body {
    set design [atisr::size::load_design $design_path]
    set doubled [dict replace $design nulling_ohms [expr {2 * [dict get $design nulling_ohms]}]]
    set one [atisr::size::nulling $design $tech]
    set two [atisr::size::nulling $doubled $tech]
    set cut [dict get $tech res_xhigh_po length_cut]
    list [expr {abs([dict get $two ohms] / [dict get $doubled nulling_ohms] - 1) < 0.002}] \
        [expr {[dict get $two length] - $cut > 1.9 * ([dict get $one length] - $cut)}]
} -result {1 1}

test emit-nulling-short {a nulling resistor too small for its segments' heads stops the sizing} -body {
    set design [atisr::size::load_design $design_path]
    catch {atisr::size::nulling [dict replace $design nulling_ohms 10] $tech} message
    set message
} -result {atisr: a nulling resistor of 10 ohm in 3 segments and 2 strings leaves its segments no body}

cleanupTests
