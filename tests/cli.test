source [file join [file dirname [info script]] common.tcl]
set ::command [file join $::root hoopgain bin hoopgain]
proc run {args} { set rc [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} out]; list $rc $out }

test cli-1 {no arguments: usage, exit non-zero} -body { run } -match glob -result {1 {usage: hoopgain*}}
test cli-2 {unknown subcommand} -body { run frobnicate } -match glob -result {1 {hoopgain: unknown subcommand 'frobnicate'*}}
test cli-3 {missing argument} -body { run units } -match glob -result {1 {hoopgain: units needs VALUE*}}
test cli-4 {units works} -body { run units 520p H } -result {0 {5.2e-10 520pH}}
test cli-5 {garbled number fails loudly} -body { run units 2..1u } -match glob -result {1 {hoopgain: not an SI number*}}
test cli-6 {a planned subcommand says it is not built} -body { run report lna24 } -match glob -result {1 {hoopgain: 'report' is not built yet*}}
test cli-7 {a unit given as a separate word must be a known unit} -body { run units 5 furlongs } -match glob -result {1 {hoopgain: unknown unit "furlongs"*}}
cleanupTests
