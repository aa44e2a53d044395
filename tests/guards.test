source [file join [file dirname [file normalize [info script]]] preamble.tcl]
if {![info exists env(PYTHON_EXE)]} {
    error "guards.test: PYTHON_EXE is not set, it must name the Python that has the klayout module"
}
set python $env(PYTHON_EXE)
set layouts [makeDirectory guard_layouts]
file delete -force {*}[glob -nocomplain -directory $layouts *]
set made [catch {
    exec $python [file join $root tests cases guard_layouts.py] $layouts 2>@1
} made_output]

# Runs the check on a GDS of the test layouts with a list of the given
# lines and returns the exit status and what the check prints.
proc check_guards {gds lines args} {
    global root python layouts
    set list [makeFile [join $lines \n] guards.list $layouts]
    set status [catch {
        exec $python [file join $root layout check_guards] \
            [file join $layouts $gds] $list {*}$args 2>@1
    } output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# TEST LAYOUTS
test guards-layouts {the test layouts are written} -body {
    list $made [lsort [glob -nocomplain -tails -directory $layouts *.gds]]
} -result {0 {closed.gds gap.gds label_off_ring.gds no_devices.gds no_li1.gds no_ring.gds ntap.gds three_sides.gds two_cells.gds vdd_label.gds}}

# RINGS THAT PASS
test guards-closed {a closed ptap ring labelled vss passes} -body {
    check_guards closed.gds {{closed ptap vss}}
} -match glob -result {0 {PASS closed: ptap ring closed around 2 gates, licon within * um, mcon within * um, metal1 labelled vss}}

test guards-ntap {an ntap ring in nwell labelled vdd passes as ntap vdd} -body {
    check_guards ntap.gds {{ntap ntap vdd}}
} -match glob -result {0 {PASS ntap: ntap ring closed around 1 gate,*labelled vdd}}

test guards-pair-listed {layout/guards lists the pair as a ptap ring} -body {
    set status [catch {
        exec $python [file join $root layout check_guards] \
            [file join $layouts closed.gds] [file join $root layout guards] pair 2>@1
    } output]
    list $status $output
} -match glob -result {1 {FAIL pair: no cell of that name in the GDS*}}

# RINGS THAT FAIL
test guards-gap {a ring cut through one side by one contact pitch fails} -body {
    check_guards gap.gds {{gap ptap vss}}
} -match glob -result {1 {FAIL gap: ptap ring is not closed around the gates*}}

test guards-no-li1 {a ring with its cuts but no li1 between them fails} -body {
    check_guards no_li1.gds {{no_li1 ptap vss}}
} -match glob -result {1 {FAIL no_li1: * cuts on the ring have no li1 over them}}

test guards-label-vdd {a closed ring labelled vdd fails as ptap vss} -body {
    check_guards vdd_label.gds {{vdd_label ptap vss}}
} -match glob -result {1 {FAIL vdd_label: no label vss on the ring's metal1 (it carries vdd). Only metal1 is followed*}}

test guards-label-off-ring {a vss label on metal1 apart from the ring fails} -body {
    check_guards label_off_ring.gds {{label_off_ring ptap vss}}
} -match glob -result {1 {FAIL label_off_ring: no label vss on the ring's metal1, vss is on other metal1 at 3.00 -1.75.*}}

test guards-no-ring {devices with no ring fail} -body {
    check_guards no_ring.gds {{no_ring ptap vss}}
} -match glob -result {1 {FAIL no_ring: no ptap ring shape (tap and psdm outside nwell)}}

test guards-three-sides {a ring with licon on three sides fails} -body {
    check_guards three_sides.gds {{three_sides ptap vss}}
} -match glob -result {1 {FAIL three_sides: a point of the ptap ring is * um from the nearest licon, over 1.0 um}}

test guards-ntap-as-ptap {an ntap ring fails as ptap vdd} -body {
    check_guards ntap.gds {{ntap ptap vdd}}
} -match glob -result {1 {FAIL ntap: no ptap ring shape (tap and psdm outside nwell)}}

test guards-no-devices {a ring with no devices inside fails} -body {
    check_guards no_devices.gds {{no_devices ptap vss}}
} -match glob -result {1 {FAIL no_devices: no devices (no poly over diff)}}

# EDITED RINGS
# A copy of closed.gds renamed to NAME, with each edit "- LAYER X0 Y0 X1 Y1"
# cutting a box out of a GDS layer (66/44) and "+ LAYER X0 Y0 X1 Y1"
# adding one (um).
set editor [makeFile {
import sys
import klayout.db as db
source, target, name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.top_cell()
cell.name = name
for edit in sys.argv[4:]:
    sign, layer, *box = edit.split()
    shapes = cell.shapes(layout.layer(*map(int, layer.split("/"))))
    box = db.Region(db.DBox(*map(float, box)).to_itype(layout.dbu))
    if sign == "+":
        shapes.insert(box)
    else:
        kept = db.Region(shapes) - box
        shapes.clear()
        shapes.insert(kept)
layout.write(target)
} edit_ring.py $layouts]

proc edited_ring {name edits} {
    global python editor layouts
    exec $python $editor [file join $layouts closed.gds] [file join $layouts $name.gds] $name {*}$edits
    return $name.gds
}

# The bottom side of closed.gds carries 0.17 um cuts on a 0.34 um pitch
# with their edges 0.12 um inside the ring's edges. The edit clears the
# cuts between x = 0.5 and 5.5 and puts back one each side of x = 3.0 at
# HALF from it, so the ring's edges at x = 3.0 lie sqrt(HALF^2 + 0.12^2)
# from the nearest cut: 1.007 um for HALF 1.00 and 0.987 um for 0.98.
proc spread_cuts {layer half} {
    set left [format %.3f [expr {3.0 - $half}]]
    set right [format %.3f [expr {3.0 + $half}]]
    list "- $layer 0.5 -0.41 5.5 0" \
        "+ $layer [expr {$left - 0.17}] -0.29 $left -0.12" \
        "+ $layer $right -0.29 [expr {$right + 0.17}] -0.12"
}

test guards-licon-far {a ring whose edge lies 1.01 um from its nearest licon fails} -body {
    check_guards [edited_ring licon_far [spread_cuts 66/44 1.00]] {{licon_far ptap vss}}
} -result {1 {FAIL licon_far: a point of the ptap ring is 1.01 um from the nearest licon, over 1.0 um}}

test guards-licon-near {a ring whose edge lies 0.99 um from its nearest licon passes} -body {
    check_guards [edited_ring licon_near [spread_cuts 66/44 0.98]] {{licon_near ptap vss}}
} -match glob -result {0 {PASS licon_near: ptap ring closed around 2 gates, licon within 0.99 um, mcon within 0.* um, metal1 labelled vss}}

test guards-mcon-far {a ring whose edge lies 1.01 um from its nearest mcon fails} -body {
    check_guards [edited_ring mcon_far [spread_cuts 67/44 1.00]] {{mcon_far ptap vss}}
} -result {1 {FAIL mcon_far: a point of the ptap ring is 1.01 um from the nearest mcon, over 1.0 um}}

# The right side's metal1 is cut back 0.14 um from the bottom and top
# sides, clear of its end mcons, so it stands apart from the labelled
# metal1 of the other three sides.
test guards-metal1-split {a ring whose mcons land on two separate metal1 shapes fails} -body {
    check_guards [edited_ring metal1_split {
        "- 68/20 5.9 0 6.5 0.14" "- 68/20 5.9 3.86 6.5 4"
    }] {{metal1_split ptap vss}}
} -result {1 {FAIL metal1_split: the ring's mcons land on 2 separate metal1 shapes}}

# TWO CELLS
test guards-two-cells {a good and a bad cell in one GDS fail and name the bad one} -body {
    check_guards two_cells.gds {{closed ptap vss} {gap ptap vss}}
} -match glob -result "1 {PASS closed: *\nFAIL gap: ptap ring is not closed*}"

test guards-two-cells-reversed {the bad cell listed first fails the same way} -body {
    check_guards two_cells.gds {{gap ptap vss} {closed ptap vss}}
} -match glob -result "1 {FAIL gap: ptap ring is not closed*\nPASS closed: *}"

test guards-named-cell {a CELL argument checks that cell alone} -body {
    lassign [check_guards two_cells.gds {{closed ptap vss} {gap ptap vss}} closed] status output
    list $status [llength [split $output \n]] [lindex [split $output] 1]
} -result {0 1 closed:}

# CHECKS THAT CANNOT RUN
test guards-gds-missing {a missing GDS fails} -body {
    check_guards nofile.gds {{closed ptap vss}}
} -match glob -result {1 {FAIL closed: cannot read the GDS: *No such file*}}

test guards-gds-text {a text file given as the GDS fails} -body {
    makeFile "closed ptap vss" text.gds $layouts
    check_guards text.gds {{closed ptap vss}}
} -match glob -result {1 {FAIL closed: cannot read the GDS: *text.gds is not a GDS file}}

test guards-cell-missing {a listed cell that is not in the GDS fails} -body {
    check_guards closed.gds {{nocell ptap vss}}
} -match glob -result {1 {FAIL nocell: no cell of that name in the GDS}}

test guards-list-garbled {a list line of two fields or an unknown ring stops the check} -body {
    list [check_guards closed.gds {{# rings} {closed ptap}}] \
        [check_guards closed.gds {{closed pwell vss}}]
} -match glob -result {{2 {check_guards: *:2: expected CELL ptap|ntap SUPPLY, found 'closed ptap'}} {2 {check_guards: *:1: expected CELL ptap|ntap SUPPLY, found 'closed pwell vss'}}}

test guards-list-empty {a list of comments and blank lines stops the check} -body {
    check_guards closed.gds {{# rings} {}}
} -match glob -result {2 {check_guards: *: no cells listed}}

test guards-cell-unlisted {a CELL argument that the list lacks stops the check} -body {
    check_guards two_cells.gds {{closed ptap vss}} gap
} -match glob -result {2 {check_guards: gap not in *}}

test guards-usage {the check with no arguments prints its usage} -body {
    set status [catch {exec $python [file join $root layout check_guards] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: $PYTHON_EXE layout/check_guards GDS LIST [CELL ...]}}

# THE DRAWN PAIR
source [file join $root tests magic.tcl]
set pair_built [build_cell pair]
set pair_folder [makeDirectory scratch_pair]
set pair_gds [file join $pair_folder gds pair.gds]

# A copy of the drawn pair with a 0.4 um slice cut out of the middle of the
# ring's right side on every layer.
set cutter [makeFile {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
box = cell.dbbox()
slice = db.Region(db.DBox(box.right - 0.6, box.center().y - 0.2, box.right, box.center().y + 0.2).to_itype(layout.dbu))
for index in layout.layer_indexes():
    shapes = cell.shapes(index)
    kept = db.Region(shapes) - slice
    shapes.clear()
    shapes.insert(kept)
layout.write(sys.argv[2])
} cut_ring.py $layouts]

test guards-pair {the drawn pair passes with its ring on vss} -body {
    list [lindex $pair_built 0] [check_guards $pair_gds [list {pair ptap vss}]]
} -match glob -result {0 {0 {PASS pair: ptap ring closed around 10 gates, *metal1 labelled vss}}}

test guards-pair-magic {Magic's extraction (extract all, ext2spice) puts the body of all ten devices on vss} -body {
    set bodies {}
    foreach line [magic_devices [file join $pair_folder mag] pair] {
        lappend bodies [lindex $line 4]
    }
    list [llength $bodies] [lsort -unique $bodies]
} -result {10 vss}

test guards-pair-tail {the drawn pair checked against tail fails and names vss} -body {
    check_guards $pair_gds [list {pair ptap tail}]
} -match glob -result {1 {FAIL pair: no label tail on the ring's metal1 (it carries vss)*}}

test guards-pair-cut {the drawn pair with a slice cut out of its ring fails} -body {
    set cut [file join $layouts pair_cut.gds]
    exec $python $cutter $pair_gds $cut
    check_guards $cut [list {pair ptap vss}]
} -match glob -result {1 {FAIL pair: ptap ring is not closed around the gates*}}

cleanupTests
