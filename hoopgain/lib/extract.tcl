package require Tcl 8.6
namespace eval ::hoopgain::extract {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::hoopgain::extract::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {}} { return $::env(PYTHON_EXE) }
    set found [auto_execok python3]
    if {$found eq {}} { error "no python3 with the klayout module (set PYTHON_EXE)" }
    return [lindex $found 0]
}

proc ::hoopgain::extract::kpex {} {
    variable root
    if {[info exists ::env(HOOPGAIN_KPEX)] && $::env(HOOPGAIN_KPEX) ne {}} { return $::env(HOOPGAIN_KPEX) }
    set venv [file join $root build venv kpex bin kpex]
    if {![file executable $venv]} { error "KPEX is not installed: $venv is missing (make kpex)" }
    return $venv
}

# run CELL ?-gds G? ?-schematic S? ?-out O? ?-work W? ?-stack T? ?-stage all|prepare|assemble?
# returns the summary line that the extractor prints (JSON)
proc ::hoopgain::extract::run {cell args} {
    variable root
    set options [dict create \
        -gds [file join $root build gds $cell.gds] \
        -schematic [file join $root build netlists $cell.spice] \
        -out [file join $root build extracted $cell.spice] \
        -work [file join $root build extract $cell] \
        -stack [file join $root tools extract sg13g2_stack.json] \
        -stage all]
    foreach {key value} $args {
        if {![dict exists $options $key]} { error "extract: unknown option $key" }
        dict set options $key $value
    }
    set kpex [kpex]
    set version [lindex [exec $kpex --version] end]
    set command [list [python] [file join $root tools extract extract.py] [dict get $options -stage] \
        --cell $cell --gds [dict get $options -gds] --schematic [dict get $options -schematic] \
        --stack [dict get $options -stack] --work [dict get $options -work] \
        --out [dict get $options -out] --kpex $kpex --kpex-version $version]
    if {[catch {exec -ignorestderr env PDK=ihp-sg13g2 {*}$command 2>@1} output]} {
        error "extract $cell failed:\n$output"
    }
    return [lindex [split [string trim $output] \n] end]
}

package provide hoopgain::extract 0.1
