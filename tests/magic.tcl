set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# The proof block is sized and emitted once into a scratch build, so that
# the drawings do not hang on what make last built.
proc proof_layout {} {
    global root proof_layout
    if {![info exists proof_layout]} {
        set folder [makeDirectory proof_build]
        set design [file join $root designs sw2r.tcl]
        exec tclsh [file join $root bin atisr] size $design -o [file join $folder sw2r sizes.tcl] 2>@1
        exec tclsh [file join $root bin atisr] emit $design -o $folder 2>@1
        set proof_layout [file join $folder sw2r layout.tcl]
    }
    return $proof_layout
}

# Runs the cell's drawing script in a scratch folder, with the layout
# parameters of the proof block unless a file is given, and returns the
# exit status, standard error and whether the GDS was written.
proc build_cell {cell {params {}} {layout {}}} {
    global root magicrc
    if {$layout eq ""} {
        set layout [proof_layout]
    }
    set out [makeDirectory scratch_$cell]
    file delete -force {*}[glob -nocomplain -directory $out *]
    set ::env(ATISR_CELL) $cell
    set ::env(ATISR_PARAMS) $params
    set ::env(ATISR_LAYOUT) $layout
    set ::env(ATISR_BUILD) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout build.tcl] </dev/null 2>@1
    } output]
    unset ::env(ATISR_CELL) ::env(ATISR_PARAMS) ::env(ATISR_LAYOUT) ::env(ATISR_BUILD)
    set errors [join [lsearch -all -inline [split $output \n] "layout: *"] \n]
    return [list $status $errors [file exists [file join $out gds $cell.gds]]]
}

# Runs Magic's own extraction (extract all, then ext2spice) on a built
# cell's .mag and returns the netlist's device lines.
proc magic_devices {folder cell} {
    global magicrc
    set script [makeFile [string map [list @CELL@ $cell] {
        load @CELL@
        extract all
        ext2spice lvs
        ext2spice -o @CELL@_magic.spice
        quit -noprompt
    }] extract.tcl $folder]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null} output]
    cd $here
    set netlist [file join $folder ${cell}_magic.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no netlist for $cell: $output"
    }
    set channel [open $netlist]
    set lines [lsearch -all -inline [split [read $channel] \n] X*]
    close $channel
    return $lines
}
