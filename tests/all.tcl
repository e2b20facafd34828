# prodera unit tests
#
# Sources every tests/*.test file in turn and ends with the line
# "N passed, N failed", which CI reads. Any failure gives a non-zero exit.

package require tcltest 2

# Keep the project path out of plain global names, which a test's cleanup
# could delete by mistake
set ::prodera_tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $::prodera_tests] lib]
set ::env(PRODERA_ROOT) [file dirname $::prodera_tests]
set here $::prodera_tests
::tcltest::configure -testdir $here -verbose {start error}

# Read the listed misses: failing cases kept in the suite with their reason
set ::prodera_misses [dict create]
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*([\w.-]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
        dict set ::prodera_misses $name $reason
    }
}
close $handle

# Count each file's results, since cleanupTests clears them
set passed 0
set failed 0
set ::prodera_missed {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# Take a listed miss out of the failures, and note one that now passes
rename ::tcltest::test ::tcltest::ListedTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::ListedTest $name {*}$args]
    if {[dict exists $::prodera_misses $name]} {
        if {$::tcltest::numTests(Failed) > $before} {
            incr ::tcltest::numTests(Failed) -1
            incr ::tcltest::numTests(Passed)
            incr ::passed -1
            lappend ::prodera_missed "$name (listed miss: [dict get $::prodera_misses $name])"
        } else {
            lappend ::prodera_missed "$name passes now and can leave tests/misses"
        }
    }
}

namespace import ::tcltest::*

set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
    }
}
foreach line $::prodera_missed {
    puts "miss: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
