# prodera unit tests
#
# Sources every tests/*.test file in turn and ends with the line
# "N passed, N failed", which CI reads. Any failure gives a non-zero exit.

package require tcltest 2
namespace import ::tcltest::*

# Keep the project path out of plain global names, which a test's cleanup
# could delete by mistake
set ::prodera_tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $::prodera_tests] lib]
set ::env(PRODERA_ROOT) [file dirname $::prodera_tests]
set here $::prodera_tests
configure -testdir $here -verbose {start error}

# Count each file's results, since cleanupTests clears them
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
