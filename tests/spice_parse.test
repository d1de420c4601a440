source [file join [file dirname [info script]] common.tcl]

test parse-1 {figures read} -body {
    dict get [::hoopgain::spice::figures "x\nic1 = 1.6e-03\ns21_db_24g = 12.77\n" {ic1 s21_db_24g}] s21_db_24g
} -result 12.77
test parse-2 {missing figure fails} -body {
    ::hoopgain::spice::figures "ic1 = 1.6e-03\n" {ic1 s21_db_24g}
} -returnCodes error -match glob -result {figure s21_db_24g missing*}
test parse-3 {empty value (a failed echo) fails} -body {
    ::hoopgain::spice::figures "ic1 = 1.6e-03\ns21_db_24g = \n" {ic1 s21_db_24g}
} -returnCodes error -match glob -result {figure s21_db_24g is not a number*}
test parse-4 {garbled value fails} -body {
    ::hoopgain::spice::figures "ic1 = 1.6e-0x3\n" {ic1}
} -returnCodes error -match glob -result {figure ic1 is not a number*}
test parse-5 {nan fails} -body {
    ::hoopgain::spice::figures "ic1 = nan\n" {ic1}
} -returnCodes error -match glob -result {figure ic1 is not a number*}
test parse-6 {a figure printed twice fails} -body {
    ::hoopgain::spice::figures "ic1 = 1\nic1 = 2\n" {ic1}
} -returnCodes error -match glob -result {figure ic1 printed twice}
test parse-7 {ngspice error line fails the run} -setup {
    set d [file join $::root build tests parse7]
    ::hoopgain::spice::runfolder $d
    set f [open [file join $d bad.sp] w]; puts $f "bad deck\nR1 a 0 1k\nQ1 a b c nosuchmodel\n.control\nop\n.endc\n.end"; close $f
} -body { ::hoopgain::spice::run $d bad.sp } -returnCodes error -match glob -result {ngspice*}
test parse-8 {no PDK_ROOT fails} -body {
    set keep $::env(PDK_ROOT); unset ::env(PDK_ROOT)
    try { ::hoopgain::spice::runfolder [file join $::root build tests parse8] } finally { set ::env(PDK_ROOT) $keep }
} -returnCodes error -result {PDK_ROOT is not set}
cleanupTests
