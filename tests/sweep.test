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
test fit-4 {npn13G2 Nx 2 at 1.6 mA over the fit grid: the source network leaves a misfit under 2e-5 of F} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set folder [file join $::runs forms]
    ::hoopgain::spice::runfolder $folder
    set gammas [::hoopgain::sweep::gamma_grid {0.885 0.078} 0.3 7]
    set impedances [lmap g $gammas { ::hoopgain::twoport::gamma2z $g 50.0 }]
    set values [::hoopgain::sweep::noise_pass $folder fit $point $grid {} 0.864462 $impedances]
    set misfit [dict get [::hoopgain::sweep::noise_fit [lmap g $gammas v $values { list $g $v }] 50.0 1.0] misfit]
    puts "misfit of the fit: [format %.3g $misfit]"
    expr {$misfit < 2e-5}
} -result 1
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
proc deck_values {impedances} {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2 nx 2 le 0.9 ic_ma 1.6 wrap bare cell dev_npn13G2_nx2]
    set deck [::hoopgain::sweep::noise_deck $point $grid {} 0.86 $impedances]
    regexp -line {^compose llist values (.+)$} $deck -> l
    regexp -line {^compose clist values (.+)$} $deck -> c
    list $l $c
}
test source-1 {the deck gives the reactance, above, below and at zero} -body {
    lassign [deck_values {{50.0 300.0} {50.0 -300.0} {50.0 0.0}}] ls cs
    set omega [expr {2 * acos(-1) * 24e9}]
    lmap l $ls c $cs { format %.3f [expr {round(1e3 * ($omega * $l - 1.0 / ($omega * $c))) / 1e3}] }
} -result {300.000 -300.000 0.000}
test source-2 {neither element goes below 50 ohm of reactance at the search's extreme reflections} -body {
    set gammas {{0 0.979} {0 -0.979} {0.979 0} {-0.979 0} {0.69 0.69} {0.69 -0.69} {-0.69 0.69} {-0.69 -0.69} {0 0}}
    lassign [deck_values [lmap g $gammas { ::hoopgain::twoport::gamma2z $g 50.0 }]] ls cs
    set omega [expr {2 * acos(-1) * 24e9}]
    set small 0
    foreach l $ls c $cs {
        if {$omega * $l < 50.0 * (1 - 1e-9) || 1.0 / ($omega * $c) < 50.0 * (1 - 1e-9)} { incr small }
    }
    list [llength $ls] $small
} -result {9 0}
test source-3 {a source impedance without its reactance fails} -body {
    deck_values {{50.0 10.0} {50.0}}
} -returnCodes error -result {noise deck: unread source impedance "50.0"}
test source-4 {a source resistance of zero fails} -body {
    deck_values {{50.0 10.0} {0.0 10.0}}
} -returnCodes error -result {noise deck: unread source impedance "0.0 10.0"}

# the search's optimum against ngspice's sp noise optimum (SOpt at port 1's 50 ohm)
proc searched {name variant nx le ic} {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant $variant nx $nx le $le ic_ma $ic wrap bare cell [::hoopgain::sweep::cell_name $variant $nx $le]]
    set result [::hoopgain::sweep::run_point $point $grid [file join $::runs $name] {}]
    lassign [dict get $result zopt] r x
    lassign [dict get $result zopt_sp] spr spx
    set distance [expr {hypot($r - $spr, $x - $spx) / hypot($spr, $spx)}]
    lassign [dict get $result gamma_opt] gr gi
    puts [format "%s: abs(Gamma_opt) %.3f, Zopt %.2f%+.2fj ohm, sp %.2f%+.2fj ohm, off by %.2g; NFmin %.4f dB, sp %.4f dB" \
        [dict get $result id] [expr {hypot($gr, $gi)}] $r $x $spr $spx $distance [dict get $result nfmin_db] [dict get $result nfmin_sp_db]]
    list [expr {$distance < 0.01}] [expr {abs([dict get $result nfmin_db] - [dict get $result nfmin_sp_db]) < 0.2}]
}
test search-1 {npn13G2 Nx 1 at 0.4 mA, bare, abs(Gamma_opt) near 0.96: Zopt within 1% of the sp optimum, NFmin two ways within 0.2 dB} -body {
    searched search1 npn13G2 1 0.9 0.4
} -result {1 1}
test search-2 {npn13G2 Nx 1 at 0.8 mA, bare, where the grid's Zopt lay 4% off} -body {
    searched search2 npn13G2 1 0.9 0.8
} -result {1 1}
test search-3 {npn13G2L Nx 4 le 2.5 um at 1.13 mA, bare} -body {
    searched search3 npn13G2L 4 2.5 1.13
} -result {1 1}

# NF at le/2 against the half-length device's own sp noise parameters at the same source
test half-1 {npn13G2L Nx 1 le 2.5 um at 1.13 mA, bare: the two within 0.005 dB} -body {
    set grid [::hoopgain::sweep::read_grid $::gridfile]
    set point [dict create variant npn13G2L nx 1 le 2.5 ic_ma 1.13 wrap bare cell dev_npn13G2L_nx1_le2p5]
    set result [::hoopgain::sweep::run_point $point $grid [file join $::runs half] {}]
    set halved [::hoopgain::sweep::halved $point $grid]
    set folder [::hoopgain::spice::runfolder [file join $::runs half_sp]]
    ::hoopgain::sweep::write [file join $folder bias.sp] [::hoopgain::sweep::bias_deck $halved $grid {}]
    set sp [::hoopgain::spice::figures [::hoopgain::spice::run $folder bias.sp] {vbe ic nfmin_sp_db rn_sp sopt_re sopt_im}]
    set ratio [expr {([dict get $grid temperature] + 273.15) / 290.0}]
    set fmin [expr {1 + (10 ** ([dict get $sp nfmin_sp_db] / 10.0) - 1) * $ratio}]
    set ys [::math::complexnumbers::/ {1.0 0.0} [dict get $result zopt]]
    set f [::hoopgain::twoport::noisefactor $fmin [expr {[dict get $sp rn_sp] * $ratio}] $ys \
        -gammaopt [list [dict get $sp sopt_re] [dict get $sp sopt_im]]]
    set expected [expr {10 * log10($f)}]
    puts [format "NF at le/2: noise pass %.4f dB, sp noise parameters %.4f dB" [dict get $result nf_le_half_db] $expected]
    expr {abs([dict get $result nf_le_half_db] - $expected) < 0.005}
} -result 1

# NF at the fitted optimum against the fit's Fmin and the search's least NF
set ::fit {fmin 1.2 gamma_opt {0.3 0.2} rn 25.0 misfit 1e-6}
test optimum-1 {NF at the fitted optimum just inside 2e-4 of F from the fit's Fmin, above and below} -body {
    list [::hoopgain::sweep::optimum 1.3 $::fit [expr {1.2 * (1 + 1.99e-4)}]] [::hoopgain::sweep::optimum 1.3 $::fit [expr {1.2 * (1 - 1.99e-4)}]]
} -result [list [expr {1.2 * (1 + 1.99e-4)}] [expr {1.2 * (1 - 1.99e-4)}]]
test optimum-2 {just past 2e-4 of F from the fit's Fmin, above and below, fails} -body {
    list [catch {::hoopgain::sweep::optimum 1.3 $::fit [expr {1.2 * (1 + 2.01e-4)}]} message] [string match {*differ by more than*} $message] \
        [catch {::hoopgain::sweep::optimum 1.3 $::fit [expr {1.2 * (1 - 2.01e-4)}]} message] [string match {*differ by more than*} $message]
} -result {1 1 1 1}
test optimum-3 {the search's least NF just under and just over 2e-4 of F below the NF at the fitted optimum} -body {
    set at 1.2
    list [::hoopgain::sweep::optimum [expr {$at / (1 + 1.99e-4)}] $::fit $at] \
        [catch {::hoopgain::sweep::optimum [expr {$at / (1 + 2.01e-4)}] $::fit $at} message] [string match {*lies above the search's least*} $message]
} -result {1.2 1 1}
test optimum-4 {a nan NF at the fitted optimum fails} -body {
    ::hoopgain::sweep::optimum 1.3 $::fit nan
} -returnCodes error -result {noise search: NF at the fitted optimum is "nan"}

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
