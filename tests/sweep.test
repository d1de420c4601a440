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
test nfmin-1 {npn13G2 Nx 2 at 1.6 mA, bare: the two methods within 0.2 dB, Rn within 2%} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set result [::hoopgain::sweep::run_point $point $grid [file join $::runs nfmin] {}]
    set difference [expr {[dict get $result nfmin_db] - [dict get $result nfmin_sp_db]}]
    puts "NFmin: source sweep [format %.3f [dict get $result nfmin_db]] dB, sp noise [format %.3f [dict get $result nfmin_sp_db]] dB; Rn [format %.2f [dict get $result rn]] and [format %.2f [dict get $result rn_sp]] ohm"
    list [expr {abs($difference) < 0.2}] [expr {abs([dict get $result rn] / [dict get $result rn_sp] - 1) < 0.02}] \
        [expr {abs([dict get $result ic] - 1.6e-3) < 1.6e-6}]
} -result {1 1 1}
test rn-1 {npn13G2L Nx 4 le 2.5 um at 1.6 mA, bare: the fitted Rn within 2% of ngspice's sp Rn at 290 K} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2L nx 4 le 2.5 ic_ma 1.6 wrap bare cell dev_npn13G2L_nx4_le2p5]
    set result [::hoopgain::sweep::run_point $point $grid [file join $::runs rn] {}]
    puts "Rn: fit [format %.2f [dict get $result rn]] ohm, sp noise [format %.2f [dict get $result rn_sp]] ohm"
    expr {abs([dict get $result rn] / [dict get $result rn_sp] - 1) < 0.02}
} -result 1

# the noise fit on samples made from known noise parameters
proc samples {fmin rn gopt {centre {0.3 0.2}} {half 0.3}} {
    lmap g [::hoopgain::sweep::gamma_grid $centre $half 7] {
        list $g [::hoopgain::twoport::noisefactor $fmin $rn [::hoopgain::twoport::gamma2y $g] -gammaopt $gopt]
    }
}
proc perturbed {samples index factor} {
    lset samples $index 1 [expr {[lindex $samples $index 1] * $factor}]
    return $samples
}
test fit-1 {the four parameters come back from exact samples} -body {
    set fit [::hoopgain::sweep::noise_fit [samples 1.2 25.0 {0.35 0.25}]]
    list [format %.6f [dict get $fit fmin]] [format %.4f [dict get $fit rn]] \
        {*}[lmap v [dict get $fit gamma_opt] { format %.5f $v }] [expr {[dict get $fit misfit] < 1e-12}]
} -result {1.200000 25.0000 0.35000 0.25000 1}
test fit-2 {an optimum near the edge of the chart, as the small npn13G2 have} -body {
    set fit [::hoopgain::sweep::noise_fit [samples 1.19 203.7 {0.955 0.043} {0.955 0.043}]]
    list [format %.3f [dict get $fit rn]] [format %.5f [dict get $fit fmin]]
} -result {203.700 1.19000}
test fit-3 {a misfit just under and just past the limit of 2e-4} -body {
    set exact [samples 1.2 25.0 {0.35 0.25}]
    set probe [dict get [::hoopgain::sweep::noise_fit [perturbed $exact 24 1.0001] 50.0 1.0] misfit]
    set under [expr {1.0 + 1e-4 * 0.99 * 2e-4 / $probe}]
    set over [expr {1.0 + 1e-4 * 1.01 * 2e-4 / $probe}]
    set inside [dict get [::hoopgain::sweep::noise_fit [perturbed $exact 24 $under]] misfit]
    list [expr {$inside < 2e-4 && $inside > 1.9e-4}] \
        [catch {::hoopgain::sweep::noise_fit [perturbed $exact 24 $over]} message] $message
} -result {1 1 {noise fit: misfit of 0.000202 of F, above 2e-4}}
test fit-4 {npn13G2 Nx 2 at 1.6 mA over the fit grid: the search's short source fails the fit, the balanced one passes} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set folder [file join $::runs forms]
    ::hoopgain::spice::runfolder $folder
    set gammas [::hoopgain::sweep::gamma_grid {0.885 0.078} 0.3 7]
    set impedances [lmap g $gammas { ::hoopgain::twoport::gamma2z $g 50.0 }]
    set misfits {}
    foreach form {short balanced} {
        set values [::hoopgain::sweep::noise_pass $folder $form $point $grid {} 0.864462 $impedances $form]
        lappend misfits [dict get [::hoopgain::sweep::noise_fit [lmap g $gammas v $values { list $g $v }] 50.0 1.0] misfit]
    }
    puts "misfit of the fit: short source [format %.3g [lindex $misfits 0]], balanced [format %.3g [lindex $misfits 1]]"
    list [expr {[lindex $misfits 0] > 2e-4}] [expr {[lindex $misfits 1] < 2e-5}]
} -result {1 1}
test fit-5 {seven samples fail} -body {
    ::hoopgain::sweep::noise_fit [lrange [samples 1.2 25.0 {0.35 0.25}] 0 6]
} -returnCodes error -result {noise fit: 7 samples, at least 8 needed}
test fit-6 {a garbled sample fails} -body {
    ::hoopgain::sweep::noise_fit [lreplace [samples 1.2 25.0 {0.35 0.25}] 3 3 {{0.1 0.2} nan}]
} -returnCodes error -result {noise fit: unread sample "{0.1 0.2} nan"}
test fit-7 {a sample without its reflection fails} -body {
    ::hoopgain::sweep::noise_fit [lreplace [samples 1.2 25.0 {0.35 0.25}] 3 3 {0.1 1.3}]
} -returnCodes error -result {noise fit: unread sample "0.1 1.3"}
test fit-8 {an NF below one fails} -body {
    ::hoopgain::sweep::noise_fit [lreplace [samples 1.2 25.0 {0.35 0.25}] 3 3 {{0.1 0.2} 0.999}]
} -returnCodes error -result {noise fit: F below 1 in "{0.1 0.2} 0.999"}
test fit-9 {a reflection on the unit circle fails} -body {
    ::hoopgain::sweep::noise_fit [lreplace [samples 1.2 25.0 {0.35 0.25}] 3 3 {{0.6 0.8} 1.5}]
} -returnCodes error -result {noise fit: |gamma| of 1 or more in "{0.6 0.8} 1.5"}
test fit-10 {samples on one source impedance do not fix the parameters} -body {
    ::hoopgain::sweep::noise_fit [lrepeat 9 {{0.1 0.2} 1.5}]
} -returnCodes error -result {noise fit: the samples do not fix the four parameters}

# source network of the noise decks
proc deck_values {form x} {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set deck [::hoopgain::sweep::noise_deck $point $grid {} 0.86 [list [list 50.0 $x] {50.0 0.0}] $form]
    regexp -line {^compose llist values (\S+)} $deck -> l
    regexp -line {^compose clist values (\S+)} $deck -> c
    set omega [expr {2 * acos(-1) * 24e9}]
    list [format %.3f [expr {round(1e3 * ($omega * $l - 1.0 / ($omega * $c))) / 1e3}]] [expr {$c < 1e-9 && $l > 1e-12}]
}
test source-1 {the balanced form gives the reactance with neither element as a short} -body {
    list [deck_values balanced 300.0] [deck_values balanced -300.0] [deck_values balanced 0.0]
} -result {{300.000 1} {-300.000 1} {0.000 1}}
test source-2 {the short form of the search keeps the 1 F capacitor} -body {
    lindex [deck_values short 300.0] 1
} -result 0
test source-3 {an unknown source form fails} -body {
    deck_values farad 300.0
} -returnCodes error -result {noise deck: unknown source form farad}

# the drawn cells that the grid reads
test cells-1 {every wrapped size and each of its le/2 devices, once} -body {
    set cells [::hoopgain::sweep::cells [::hoopgain::sweep::read_grid $::gridfile]]
    list [llength $cells] [llength [lsort -unique [lmap cell $cells { lindex $cell 3 }]]] \
        [lsort [lmap cell [lsearch -all -inline -glob $cells npn13G2L*] { lindex $cell 2 }]] \
        [lsearch -inline -glob $cells {* dev_npn13G2L_nx4_le1p25}] [lsearch -inline -glob $cells {* dev_npn13G2V_nx8_le2p5}]
} -result {52 52 {1 1 1 1 1.25 1.25 1.25 1.25 1.5 1.5 1.5 1.5 2 2 2 2 2.5 2.5 2.5 2.5} {npn13G2L 4 1.25 dev_npn13G2L_nx4_le1p25} {npn13G2V 8 2.5 dev_npn13G2V_nx8_le2p5}}
test cells-2 {a grid of bare points only reads no drawn cell} -body {
    ::hoopgain::sweep::cells [::hoopgain::sweep::read_grid [grid_variant bareonly { regsub -line {^wrap .*$} $text {wrap {bare}} }]]
} -result {}
test cells-3 {le_half_from just above the longest le draws no halved cell} -body {
    llength [::hoopgain::sweep::cells [::hoopgain::sweep::read_grid [grid_variant nohalf { regsub -line {^le_half_from .*$} $text {le_half_from 5.01} }]]]
} -result 40
test cells-4 {the command line lists the same cells, and a missing grid fails} -body {
    set lines [split [string trim [exec [info nameofexecutable] [file join $::root hoopgain bin hoopgain] sweep-cells $::gridfile]] \n]
    list [llength $lines] [lindex $lines 8] \
        [catch {exec [info nameofexecutable] [file join $::root hoopgain bin hoopgain] sweep-cells [file join $::runs none.grid]} message] \
        [string match {*grid file missing*} $message]
} -result {52 {npn13G2L 1 1.25 dev_npn13G2L_nx1_le1p25} 1 1}

cleanupTests
