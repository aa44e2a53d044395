set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set cell $env(ATISR_CELL)
    set script [file join $root layout $cell.tcl]
    if {![file exists $script]} {
        error "no drawing script for cell $cell"
    }

    # LAYOUT PARAMETERS
    # ATISR_PARAMS overrides single sizes of the cell's entry.
    set layout_path [expr {[info exists env(ATISR_LAYOUT)] ? $env(ATISR_LAYOUT)
        : [file join $root build sw2r layout.tcl]}]
    if {![file readable $layout_path]} {
        error "cannot read the layout parameters $layout_path (run atisr emit first)"
    }
    set layouts [apply {{path} {
        source $path
        if {![info exists layout] || [catch {dict size $layout}]} {
            error "the layout parameters $path set no dict layout"
        }
        return $layout
    }} $layout_path]
    if {![dict exists $layouts $cell]} {
        error "the layout parameters $layout_path have no entry for $cell"
    }
    set overrides [expr {[info exists env(ATISR_PARAMS)] ? $env(ATISR_PARAMS) : {}}]
    if {[catch {dict size $overrides}]} {
        error "ATISR_PARAMS \"$overrides\" is not a list of names and values"
    }
    set params [dict merge [dict get $layouts $cell] $overrides]

    source [file join $root layout draw.tcl]
    source $script

    set out [expr {[info exists env(ATISR_BUILD)] ? [file normalize $env(ATISR_BUILD)] : [file join $root build]}]
    file mkdir [file join $out mag] [file join $out gds]
    snap internal
    cellname rename (UNNAMED) $cell
    load $cell
    draw_$cell $params
    select top cell
    cd [file join $out mag]
    save $cell
    gds write [file join $out gds $cell.gds]
} message]} {
    puts stderr "layout: [expr {[info exists cell] ? $cell : {?}}]: $message"
    exit 1
}
quit -noprompt
