package ifneeded atisr 0.1 [list apply {{dir} {
    source [file join $dir ramp.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir deck.tcl]
    source [file join $dir design.tcl]
    source [file join $dir devices.tcl]
    source [file join $dir cutoff.tcl]
    source [file join $dir size.tcl]
    source [file join $dir opamp.tcl]
    source [file join $dir report.tcl]
    source [file join $dir trim.tcl]
    source [file join $dir cli.tcl]
    package provide atisr 0.1
}} $dir]
