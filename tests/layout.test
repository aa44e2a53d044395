source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests magic.tcl]

# Runs a few drawing commands in Magic on a scratch cell and returns the
# exit status and the last line that the commands print.
proc draw_scratch {commands} {
    global root magicrc
    set out [makeDirectory scratch_draw]
    set script [makeFile [string map [list @ROOT@ $root @BODY@ $commands] {
        source @ROOT@/layout/draw.tcl
        snap internal
        cellname rename (UNNAMED) scratch
        load scratch
        if {[catch {@BODY@} message]} {
            puts "result: $message"
            exit 1
        }
        puts "result: $message"
        quit -noprompt
    }] draw.tcl $out]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
    } output]
    set lines [lsearch -all -inline [split $output \n] "result: *"]
    return [list $status [string range [lindex $lines end] 8 end]]
}

proc mag_labels {cell} {
    set channel [open [file join [makeDirectory scratch_$cell] mag $cell.mag]]
    set text [read $channel]
    close $channel
    set labels {}
    foreach {line name} [regexp -all -inline -line {^rlabel \S+ .* (\S+)$} $text] {
        lappend labels $name
    }
    return [lsort $labels]
}

# LEAF CELLS BUILD
test res_seg-builds {res_seg draws and writes its GDS} -body {
    build_cell res_seg
} -result {0 {} 1}

test res_seg-ports {res_seg labels r0 and r1, and b on the substrate} -body {
    mag_labels res_seg
} -result {b r0 r1}

test res_seg-length {res_seg takes another length} -body {
    build_cell res_seg {length 20.5}
} -result {0 {} 1}

test pair-builds {pair draws and writes its GDS} -body {
    build_cell pair
} -result {0 {} 1}

test pair-ports {pair labels its gates, drains, tail and ring} -body {
    mag_labels pair
} -result {dn dp inn inp tail vss}

test pair-eight {pair takes eight fingers a device} -body {
    build_cell pair {fingers 8 width 5 length 0.5}
} -result {0 {} 1}

test mos_row-devices {rows of each drawn device build, short gates included} -body {
    draw_scratch {
        draw::mos_row nfet_01v8 0 0 0.42 0.15 {top bottom}
        draw::mos_row pfet_01v8 0 4 2 0.5 {top none bottom}
        dict get [draw::mos_row pfet_01v8_lvt 0 10 1 0.35 {top}] diffusion
    }
} -result {0 {0 10 1.35 11}}

test mim_unit-builds {mim_unit draws and writes its GDS} -body {
    build_cell mim_unit
} -result {0 {} 1}

test mim_unit-ports {mim_unit labels top and bot} -body {
    mag_labels mim_unit
} -result {bot top}

test tap_ring-builds {a tap ring draws around a box and returns its outer edge} -body {
    draw_scratch {draw::tap_ring 0 0 6 4}
} -result {0 {-0.41 -0.41 6.41 4.41}}

test tap_ring-wider {a wider tap ring draws} -body {
    draw_scratch {draw::tap_ring 0 0 6 4 0.6}
} -result {0 {-0.6 -0.6 6.6 4.6}}

# BAD PARAMETERS
test pair-fingers {a finger count that is not a multiple of 4 stops the build} -body {
    build_cell pair {fingers 6}
} -match glob -result {1 {*pair fingers 6 is not a multiple of 4*} 0}

test pair-long {a pair gate 0.01 um over 1 um stops the build} -body {
    build_cell pair {length 1.01}
} -match glob -result {1 {*pair length 1.01 um is over 1.0 um*} 0}

test mos_row-device {a device with no drawing stops the drawing} -body {
    draw_scratch {draw::mos_row nfet_nokit 0 0 1 1 {top}}
} -result {1 {draw: no drawing for device nfet_nokit}}

test mos_row-narrow {a gate 0.01 um under the narrowest model stops the drawing} -body {
    draw_scratch {draw::mos_row nfet_01v8 0 0 0.41 1 {top}}
} -result {1 {draw: nfet_01v8 width 0.41 um is under 0.42 um}}

test mos_row-short {gates 0.01 um under their minimum length stop the drawing} -body {
    list [draw_scratch {draw::mos_row nfet_01v8 0 0 1 0.14 {top}}] \
        [draw_scratch {draw::mos_row pfet_01v8_lvt 0 0 1 0.34 {top}}]
} -result {{1 {draw: nfet_01v8 length 0.14 um is under 0.15 um}} {1 {draw: pfet_01v8_lvt length 0.34 um is under 0.35 um}}}

test mos_row-side {a gate contact side that is not top, bottom or none stops the drawing} -body {
    draw_scratch {draw::mos_row nfet_01v8 0 0 1 1 {top left}}
} -result {1 {draw: gate contact side left is not top, bottom or none}}

test mos_row-empty {a row with no gate stops the drawing} -body {
    draw_scratch {draw::mos_row nfet_01v8 0 0 1 1 {}}
} -result {1 {draw: a MOS row needs at least one gate}}

test tap_ring-kind {a tap ring of an unknown kind stops the drawing} -body {
    draw_scratch {draw::tap_ring 0 0 6 4 0.41 nwell}
} -result {1 {draw: tap ring kind nwell is neither ptap nor ntap}}

test tap_ring-narrow {a tap ring 0.01 um under its width stops the drawing} -body {
    draw_scratch {draw::tap_ring 0 0 6 4 0.40}
} -result {1 {draw: tap ring width 0.40 um is under 0.41 um}}

test tap_ring-empty {a tap ring around an empty box stops the drawing} -body {
    draw_scratch {draw::tap_ring 0 0 0 4}
} -result {1 {draw: tap ring box 0 0 0 4 is under 0.41 um on a side}}

test tap_ring-small {a tap ring box 0.01 um too small for its contact rows stops the drawing} -body {
    list [draw_scratch {draw::tap_ring 0 0 6 0.40}] [draw_scratch {draw::tap_ring 0 0 0.41 4}]
} -result {{1 {draw: tap ring box 0 0 6 0.40 is under 0.41 um on a side}} {0 {-0.41 -0.41 0.82 4.41}}}

test res_seg-width-unknown {a width the kit has no model for stops the build} -body {
    build_cell res_seg {width 5.0}
} -match glob -result {1 {*res_xhigh_po width 5.0 um is not one the kit models*} 0}

test res_seg-width-near {a width 0.01 um off a kit width stops the build} -body {
    build_cell res_seg {width 5.74}
} -match glob -result {1 {*width 5.74 um is not one the kit models*} 0}

test res_seg-length-short {a length 0.01 um under the kit minimum stops the build, and the minimum builds} -body {
    list [build_cell res_seg {length 0.49}] [lindex [build_cell res_seg {length 0.50}] 0]
} -match glob -result {{1 {*length 0.49 um is under 0.50 um*} 0} 0}

test res_seg-length-garbled {a length that is not a number stops the build} -body {
    build_cell res_seg {length ten}
} -match glob -result {1 {*parameter length = "ten" is not a number*} 0}

test res_seg-unknown-key {an unknown parameter stops the build} -body {
    build_cell res_seg {lenght 10}
} -match glob -result {1 {*unknown parameter lenght*} 0}

test mim_unit-small {a plate side under 1 um stops the build} -body {
    build_cell mim_unit {width 0.99}
} -match glob -result {1 {*MiM plate side 0.99 um is under 1.00 um*} 0}

test cell-missing {a cell with no drawing script stops the build} -body {
    build_cell nocell
} -match glob -result {1 {*no drawing script for cell nocell*} 0}

# LAYOUT PARAMETERS FILE
test layout-file-missing {a layout parameters file that does not exist stops the build} -body {
    build_cell res_seg {} [file join [makeDirectory scratch_params] none.tcl]
} -match glob -result {1 {*cannot read the layout parameters *none.tcl*} 0}

test layout-file-garbled {a layout parameters file that sets no dict stops the build} -body {
    build_cell res_seg {} [makeFile {set layout "res_seg \{width"} garbled.tcl [makeDirectory scratch_params]]
} -match glob -result {1 {*garbled.tcl set no dict layout*} 0}

test layout-cell-missing {a layout parameters file with no entry for the cell stops the build} -body {
    build_cell res_seg {} [makeFile {set layout {mim_unit {width 6.59 length 6.59}}} other.tcl [makeDirectory scratch_params]]
} -match glob -result {1 {*have no entry for res_seg*} 0}

test layout-size-missing {a cell entry without one of its sizes stops the build and takes no default} -body {
    set path [makeFile {set layout {res_seg {width 5.73} mim_unit {length 6.59} pair {width 11.27 length 1}}} \
        short.tcl [makeDirectory scratch_params]]
    list [build_cell res_seg {} $path] [build_cell mim_unit {} $path] [build_cell pair {} $path]
} -match glob -result {{1 {*no parameter length given*} 0} {1 {*no parameter width given*} 0} {1 {*no parameter fingers given*} 0}}

cleanupTests
