package require tcltest 2
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root hoopgain]
package require hoopgain::units
package require hoopgain::spice
