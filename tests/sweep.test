source [file join [file dirname [info script]] common.tcl]
package require hoopgain::sweep

set ::runs [file join $::root build tests sweep]
file mkdir $::runs
set ::gridfile [file join $::root designs lna24 sweep step1.grid]

proc grid_variant {name edit} {
    set f [open $::gridfile]; set text [read $f]; close $f
    set path [file join $::runs $name.grid]
    set f [open $path w]; puts -nonewline $f [apply [list {text} $edit] $text]; close $f
    return $path
}

# grid file
test grid-1 {the committed grid reads, and its points cover every size and current twice} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    llength [::hoopgain::sweep::points $grid]
} -result 560
test grid-2 {a missing grid file fails} -body {
    ::hoopgain::sweep::read_grid [file join $::runs none.grid]
} -returnCodes error -match glob -result {grid file missing*}
test grid-3 {a grid without its frequency fails} -body {
    ::hoopgain::sweep::read_grid [grid_variant nofrequency { regsub -line {^frequency .*$} $text {} }]
} -returnCodes error -match glob -result {*lacks frequency}
test grid-4 {an unknown variant fails} -body {
    ::hoopgain::sweep::read_grid [grid_variant nokit { string map {npn13G2V npn99} $text }]
} -returnCodes error -match glob -result {*unknown variant npn99}
test grid-5 {cell names as the drawn candidates have them} -body {
    list [::hoopgain::sweep::cell_name npn13G2 2 0.9] [::hoopgain::sweep::cell_name npn13G2L 3 2.5] \
        [::hoopgain::sweep::cell_name npn13G2V 8 1.0]
} -result {dev_npn13G2_nx2 dev_npn13G2L_nx3_le2p5 dev_npn13G2V_nx8_le1}

# source reflection grid
test gamma-1 {a 7 x 7 grid inside |gamma| < 0.98} -body {
    set points [::hoopgain::sweep::gamma_grid {0 0} 0.9 7]
    set outside 0
    foreach g $points { if {hypot([lindex $g 0], [lindex $g 1]) >= 0.98} { incr outside } }
    list [expr {[llength $points] <= 49 && [llength $points] > 30}] $outside
} -result {1 0}
test gamma-2 {a refined grid spans twice the half-width around its centre} -body {
    set points [::hoopgain::sweep::gamma_grid {0.5 -0.2} 0.1 7]
    list [llength $points] {*}[lmap v [concat [lindex $points 0] [lindex $points end]] { format %.6f $v }]
} -result {49 0.400000 -0.300000 0.600000 -0.100000}

# noise pass output
test noise-1 {points read in order} -body {
    ::hoopgain::sweep::noise_values "x\npoint 1 1.5\npoint 0 1.25\ny" 2 t
} -result {1.25 1.5}
test noise-2 {a missing point fails} -body {
    ::hoopgain::sweep::noise_values "point 0 1.25" 2 t
} -returnCodes error -match glob -result {*1 NF values for 2 impedances}
test noise-3 {an empty NF fails} -body {
    ::hoopgain::sweep::noise_values "point 0 \npoint 1 1.5" 2 t
} -returnCodes error -match glob -result {*unread line*}
test noise-4 {nan fails} -body {
    ::hoopgain::sweep::noise_values "point 0 nan\npoint 1 1.5" 2 t
} -returnCodes error -match glob -result {*NF of point 0*}
test noise-5 {an NF below one fails} -body {
    ::hoopgain::sweep::noise_values "point 0 0.98\npoint 1 1.5" 2 t
} -returnCodes error -match glob -result {*NF of point 0*}
test noise-6 {a repeated point fails} -body {
    ::hoopgain::sweep::noise_values "point 0 1.2\npoint 0 1.5" 2 t
} -returnCodes error -match glob -result {*point 0 twice}
test noise-7 {indices that skip fail} -body {
    ::hoopgain::sweep::noise_values "point 0 1.2\npoint 2 1.5" 2 t
} -returnCodes error -match glob -result {*for 2 impedances}

# validity marks
test valid-1 {npn13G2 just under and just over 3 mA per emitter} -body {
    set base {variant npn13G2 nx 1 vbe 0.85}
    list [::hoopgain::sweep::valid [dict merge $base {ic_ma 2.99}]] [::hoopgain::sweep::valid [dict merge $base {ic_ma 3.0}]]
} -result {ok {out: Ic >= 3 mA x Nx}}
test valid-2 {VBE just outside the stated range, below and above} -body {
    set base {variant npn13G2 nx 2 ic_ma 1.0}
    list [::hoopgain::sweep::valid [dict merge $base {vbe 0.649}]] [::hoopgain::sweep::valid [dict merge $base {vbe 0.961}]] \
        [::hoopgain::sweep::valid [dict merge $base {vbe 0.65}]]
} -result {{out: VBE 0.649 V} {out: VBE 0.961 V} ok}

test valid-3 {high injection: fT just under and just over 0.7 of the peak, above and below the peak current} -body {
    set base {variant npn13G2V nx 1 le 2 vbe 0.9 ic_ma 1.6}
    list [::hoopgain::sweep::valid [dict merge $base {ft 69.9e9}] {100e9 0.8}] \
        [::hoopgain::sweep::valid [dict merge $base {ft 70.1e9}] {100e9 0.8}] \
        [::hoopgain::sweep::valid [dict merge $base {ft 50e9}] {100e9 2.26}]
} -result {{out: fT below 0.7 of its peak (high injection)} ok ok}

# the two NFmin methods on one point: source-impedance sweep against ngspice's sp noise referred to 290 K
test nfmin-1 {npn13G2 Nx 2 at 1.6 mA, bare: the two methods within 0.2 dB, Rn within 15%} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set result [::hoopgain::sweep::run_point $point $grid [file join $::runs nfmin] {}]
    set difference [expr {[dict get $result nfmin_db] - [dict get $result nfmin_sp_db]}]
    puts "NFmin: source sweep [format %.3f [dict get $result nfmin_db]] dB, sp noise [format %.3f [dict get $result nfmin_sp_db]] dB; Rn [format %.1f [dict get $result rn]] and [format %.1f [dict get $result rn_sp]] ohm"
    list [expr {abs($difference) < 0.2}] [expr {abs([dict get $result rn] / [dict get $result rn_sp] - 1) < 0.15}] \
        [expr {abs([dict get $result ic] - 1.6e-3) < 1.6e-6}]
} -result {1 1 1}

cleanupTests
