source [file join [file dirname [info script]] common.tcl]
set hg [file join $::root hoopgain bin hoopgain]
proc hg {args} { set rc [catch {exec [info nameofexecutable] $::hg {*}$args 2>@1} out]; list $rc $out }

test cli-1 {no arguments: usage, exit non-zero} -body { hg } -match glob -result {1 {usage: hoopgain*}}
test cli-2 {unknown subcommand} -body { hg frobnicate } -match glob -result {1 {hoopgain: unknown subcommand 'frobnicate'*}}
test cli-3 {missing argument} -body { hg units } -match glob -result {1 {hoopgain: units needs VALUE*}}
test cli-4 {units works} -body { hg units 520p H } -result {0 {5.2e-10 520pH}}
test cli-5 {garbled number fails loudly} -body { hg units 2..1u } -match glob -result {1 {hoopgain: not an SI number*}}
test cli-6 {a planned subcommand says it is not built} -body { hg size lna24 } -match glob -result {1 {hoopgain: 'size' is not built yet*}}
cleanupTests
