package ifneeded atisr 0.1 [list apply {{dir} {
    source [file join $dir ramp.tcl]
    source [file join $dir deck.tcl]
    source [file join $dir size.tcl]
    source [file join $dir trim.tcl]
    source [file join $dir cli.tcl]
    package provide atisr 0.1
}} $dir]
