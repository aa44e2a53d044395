set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set cell $env(ATISR_CELL)
    set params [expr {[info exists env(ATISR_PARAMS)] ? $env(ATISR_PARAMS) : {}}]
    set script [file join $root layout $cell.tcl]
    if {![file exists $script]} {
        error "no drawing script for cell $cell"
    }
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
