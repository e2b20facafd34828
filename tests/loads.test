# Output load tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char

set saved_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
set ::env(PDK) ihp-sg13g2
set scratch_folders {}

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Make an empty scratch folder
proc scratch {} {
    close [file tempfile path prodera-loads]
    file delete $path
    file mkdir $path
    lappend ::scratch_folders $path
    return $path
}

# Delete the scratch folders
proc clean {} {
    foreach path $::scratch_folders {
        file delete -force $path
    }
    set ::scratch_folders {}
}

set flop [::prodera::measure::cell sg13g2_dfrbp_1]
set context [::prodera::measure::context typ_1p20V_25C]
set case [dict get $flop cases clk_q_rise]

# Test the loads of a delay run
puts "loads: loads of a run"

test loads-loads-1 {the measured output at the load, the other at the first load} -body {
    list [::prodera::measure::Loads $flop $context $case 0.3 Q] [::prodera::measure::Loads $flop $context $case 0.3 Q_N]
} -result {{Q 0.3 Q_N 0.001} {Q 0.001 Q_N 0.3}}

test loads-loads-2 {every output at the load} -body {
    ::prodera::measure::Loads $flop $context $case 0.3 ""
} -result 0.3

test loads-loads-3 {an output the case does not measure} -body {
    lindex [failure {::prodera::measure::Loads $flop $context $case 0.3 D}] 0
} -result {PRODERA CELL}

# Test the committed comparison by hand at one point
puts "loads: hand check of reports/loads.md"

# Read the nominal difference of an output from the committed report (ps)
proc reported_difference {transition load case output} {
    set handle [open [file join [file dirname $::prodera_tests] reports loads.md]]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 10 && [lindex $cells 0] eq $transition && [lindex $cells 1] eq $load
            && [lindex $cells 2] eq $case && [lindex $cells 3] eq $output} {
            return [lindex $cells 9]
        }
    }
    return -code error "reports/loads.md has no row for $transition, $load, $case, $output"
}

# With Q_N at the table load, Q switches earlier than with Q_N at the first
# load, so the difference is negative. One conditioned nominal run each way
# must give the committed comparison's figure again.
test loads-hand-1 {Q delay with Q_N at 1 fF and at the table load} -body {
    set folder [scratch]
    ::prodera::char::prepare $folder $flop typ_1p20V_25C mos_tt "load hand check" test
    set session [::prodera::ngspice::start $folder deck.sp]
    ::prodera::ngspice::run $session [list [::prodera::measure::saved $flop 1]]
    set entry [lsearch -inline -index 0 [::prodera::char::cases $flop] delay.clk_q_rise]
    lassign $entry key case levels
    set voltages [::prodera::measure::condition $session $flop $context $case $levels 0.0186 \
        [dict get $::prodera::char::conditioning pulse] [dict get $::prodera::char::conditioning gap]]
    set cell [dict replace $flop starts [dict create delay.clk_q_rise $voltages] gates separate]
    set shared [::prodera::measure::delay_point $session $cell $context clk_q_rise 0.0186 0.3]
    set alone [::prodera::measure::delay_point $session $cell $context clk_q_rise 0.0186 0.3 "" Q]
    ::prodera::ngspice::stop $session
    set difference [expr {1000 * ([dict get $shared Q.delay] - [dict get $alone Q.delay])}]
    set reported [reported_difference 0.0186 0.3 clk_q_rise "Q rise"]
    list [expr {$difference < -1.0}] [expr {abs($difference - $reported) < 0.01}]
} -cleanup clean -result {1 1}

if {$saved_pdk eq ""} {
    unset ::env(PDK)
} else {
    set ::env(PDK) $saved_pdk
}
cleanupTests
