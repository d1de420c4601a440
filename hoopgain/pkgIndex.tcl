package ifneeded hoopgain::units 0.1 [list source [file join $dir lib units.tcl]]
package ifneeded hoopgain::spice 0.1 [list source [file join $dir lib spice.tcl]]
package ifneeded hoopgain::extract 0.1 [list source [file join $dir lib extract.tcl]]
