# Measurement tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::measure

# Read the kit's netlists of the one kit prodera characterises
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
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-measure]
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

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Compare within an absolute tolerance
proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# Judge a run and keep pass, margin sign and margin size
proc verdict {kind values expect} {
    set result [::prodera::measure::judge $kind $values $expect $::vdd $::clock50 $::reference]
    set margin [dict get $result margin]
    if {$margin eq ""} {
        return [list [dict get $result pass] none]
    }
    return [list [dict get $result pass] [expr {$margin >= 0 ? "positive" : "negative"}] \
        [format %.6f $margin]]
}

# Operating figures of the judge cases
# Times are in seconds for measured values and in ns for clock50 and reference.
set vdd 1.2
set clock50 1.0
set reference 0.2
set context {corner typ_1p20V_25C vdd 1.2 input 0.6 output 0.6 lower 0.24 upper 0.96 derate 1}

# Test the setup judgement
puts "measure: judge setup"

test measure-judge-1 {setup just inside the limit} -body {
    set cross [expr {($clock50 + 1.099 * $reference) * 1e-9}]
    verdict setup [dict create cross $cross end 1.2] 1
} -result {1 positive 0.000200}

test measure-judge-2 {setup just past the limit} -body {
    set cross [expr {($clock50 + 1.101 * $reference) * 1e-9}]
    verdict setup [dict create cross $cross end 1.2] 1
} -result {0 negative -0.000200}

test measure-judge-3 {setup output crossed and fell back} -body {
    set cross [expr {($clock50 + 0.9 * $reference) * 1e-9}]
    verdict setup [dict create cross $cross end 0.1] 1
} -result {0 positive 0.040000}

test measure-judge-4 {setup output never crossed} -body {
    verdict setup [dict create cross "" end 0.02] 1
} -result {0 none}

test measure-judge-5 {setup falling output just inside the limit} -body {
    set cross [expr {($clock50 + 1.099 * $reference) * 1e-9}]
    verdict setup [dict create cross $cross end 0.0] 0
} -result {1 positive 0.000200}

# Test the hold judgement
# The stray is the minimum after settling for a high output and the maximum
# for a low one, so the rail is vdd in the first case and 0 in the second.
puts "measure: judge hold"

test measure-judge-6 {hold high output strays just under 10 %} -body {
    set values [dict create cross 1.1e-9 settle 1.15e-9 stray [expr {$vdd - 0.119}] end 1.2]
    verdict hold $values 1
} -result {1 positive 0.120000}

test measure-judge-7 {hold high output strays just over 10 %} -body {
    set values [dict create cross 1.1e-9 settle 1.15e-9 stray [expr {$vdd - 0.121}] end 1.2]
    verdict hold $values 1
} -result {0 none}

test measure-judge-8 {hold low output strays just under 10 %} -body {
    set values [dict create cross 1.1e-9 settle 1.15e-9 stray 0.119 end 0.0]
    verdict hold $values 0
} -result {1 positive 0.120000}

test measure-judge-9 {hold low output strays just over 10 %} -body {
    set values [dict create cross 1.1e-9 settle 1.15e-9 stray 0.121 end 0.0]
    verdict hold $values 0
} -result {0 none}

test measure-judge-9a {hold high output pushed just inside 1.1 times the reference} -body {
    set cross [expr {($clock50 + 1.099 * $reference) * 1e-9}]
    verdict hold [dict create cross $cross settle [expr {$cross + 1e-11}] stray 1.19 end 1.2] 1
} -result {1 positive 0.000200}

test measure-judge-9b {hold high output pushed just past 1.1 times the reference} -body {
    set cross [expr {($clock50 + 1.101 * $reference) * 1e-9}]
    verdict hold [dict create cross $cross settle [expr {$cross + 1e-11}] stray 1.19 end 1.2] 1
} -result {0 negative -0.000200}

test measure-judge-9c {hold low output pushed just past 1.1 times the reference} -body {
    set cross [expr {($clock50 + 1.101 * $reference) * 1e-9}]
    verdict hold [dict create cross $cross settle [expr {$cross + 1e-11}] stray 0.01 end 0.0] 0
} -result {0 negative -0.000200}

test measure-judge-10 {hold output never settled} -body {
    verdict hold [dict create cross "" settle "" stray "" end 0.6] 1
} -result {0 none}

test measure-judge-11 {hold delay from the crossing} -body {
    set values [dict create cross 1.1e-9 settle 1.15e-9 stray 1.19 end 1.2]
    near [dict get [::prodera::measure::judge hold $values 1 $vdd $clock50 $reference] delay] 0.1
} -result 1

# Test the judge errors
puts "measure: judge errors"

test measure-judge-12 {missing end value} -body {
    lindex [failure {::prodera::measure::judge setup {cross 1.2e-9} 1 $vdd $clock50 $reference}] 0
} -result {PRODERA VALUE MISSING}

test measure-judge-13 {unknown kind} -body {
    lassign [failure {::prodera::measure::judge removal {cross 1.2e-9 end 1.2} 1 $vdd $clock50 $reference}] code message
    list $code [string match *removal* $message]
} -result {{PRODERA INPUT} 1}

# Test the cell reader
puts "measure: cell"

test measure-cell-1 {flip-flop description} -body {
    set cell [::prodera::measure::cell sg13g2_dfrbp_1]
    list [dict get $cell name] [dict get $cell inputs] [dict get $cell outputs] [dict get $cell storage]
} -result {sg13g2_dfrbp_1 {CLK D RESET_B} {Q Q_N} {net6 net5}}

test measure-cell-2 {missing description} -body {
    lassign [failure {::prodera::measure::cell sg13g2_nocell_1}] code message
    list $code [string match *sg13g2_nocell_1* $message]
} -result {{PRODERA CELL} 1}

# Point the reader at a scratch project for the broken descriptions
# Only the namespace's root is moved, and it is put back in each cleanup.
set project_root $::prodera::measure::root

test measure-cell-3 {description without constraints} -body {
    set ::prodera::measure::root [scratch]
    file mkdir [file join $::prodera::measure::root cells]
    spill [file join $::prodera::measure::root cells sg13g2_inv_1.tcl] [join {
        "cell sg13g2_inv_1 {"
        "    inputs {A}"
        "    outputs {Y}"
        "    functions {Y \"!(A)\"}"
        "    group {}"
        "    storage {}"
        "    capacitance {}"
        "    cases {}"
        "    arcs {}"
        "}"
    } \n]\n
    lassign [failure {::prodera::measure::cell sg13g2_inv_1}] code message
    list $code [string match *constraints* $message]
} -cleanup {
    set ::prodera::measure::root $project_root
    clean
} -result {{PRODERA CELL} 1}

test measure-cell-4 {description of another cell} -body {
    set ::prodera::measure::root [scratch]
    file mkdir [file join $::prodera::measure::root cells]
    spill [file join $::prodera::measure::root cells sg13g2_inv_2.tcl] "cell sg13g2_inv_1 {inputs {A}}\n"
    lassign [failure {::prodera::measure::cell sg13g2_inv_2}] code message
    list $code [string match *sg13g2_inv_1* $message]
} -cleanup {
    set ::prodera::measure::root $project_root
    clean
} -result {{PRODERA CELL} 1}

# Test the run setup
# A 0.06 ns clock transition gives a 0.1 ns ramp around 0.5 ns.
puts "measure: setup"

test measure-setup-1 {every input, load and held node} -body {
    set cell [::prodera::measure::cell sg13g2_dfrbp_1]
    set commands [::prodera::measure::setup $cell $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} {xdut.net6 0.0 xdut.net5 1.2} 0.005]
    list [lrange $commands 0 4] [llength $commands] [lsearch -all -inline $commands "alter @vinitlevel*"]
} -result [list [list \
    {alter @vclk[pwl] = [ 0n 0 0.45n 0 0.55n 1.2 1000n 1.2 ]} \
    {alter @vd[pwl] = [ 0n 1.2 1000n 1.2 ]} \
    {alter @vreset_b[pwl] = [ 0n 1.2 1000n 1.2 ]} \
    {alter cload_q = 5e-15} \
    {alter cload_q_n = 5e-15}] 39 \
    [list {alter @vinitlevel0[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel1[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel2[pwl] = [ 0 1.2 1 1.2 ]} {alter @vinitlevel3[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel4[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel5[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel6[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel7[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel8[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel9[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel10[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel11[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel12[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel13[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel14[pwl] = [ 0 0 1 0 ]} {alter @vinitlevel15[pwl] = [ 0 0 1 0 ]} \
        {alter @vinitlevel16[pwl] = [ 0 0 1 0 ]}]]

test measure-setup-2 {falling edge starts high} -body {
    set cell [::prodera::measure::cell sg13g2_dfrbp_1]
    set commands [::prodera::measure::setup $cell $context {CLK 0 RESET_B 1} {D {{0.5 0.06 0}}} {} 0.001]
    lindex $commands 1
} -result {alter @vd[pwl] = [ 0n 1.2 0.45n 1.2 0.55n 0 1000n 0 ]}

test measure-setup-3 {input without a level} -body {
    set cell [::prodera::measure::cell sg13g2_dfrbp_1]
    lassign [failure {::prodera::measure::setup $cell $context {D 1} {CLK {{0.5 0.06 1}}} {} 0.005}] code message
    list $code [string match *RESET_B* $message]
} -result {{PRODERA CELL} 1}

test measure-setup-4 {DC start with a storage node without a level} -body {
    set cell [dict replace [::prodera::measure::cell sg13g2_dfrbp_1] start dc]
    lassign [failure {::prodera::measure::start $cell $context delay.clk_q_rise {net6 0}}] code message
    list $code [string match *net5* $message]
} -result {{PRODERA CELL} 1}

# Test the repeat of a transient that ngspice stops at its very end
puts "measure: repeated transient"

# Stand in for ngspice: fail the first few runs with a message, record the
# tran command of each
proc fake_run {session commands} {
    lappend ::sent [lsearch -inline -regexp $commands {^tran }]
    if {[incr ::failures -1] >= 0} {
        return -code error -errorcode {PRODERA NGSPICE} "ngspice: $::message"
    }
    return [dict create cross 1e-9]
}

proc with_fake {failures message script} {
    set ::sent {}
    set ::failures $failures
    set ::message $message
    rename ::prodera::ngspice::run ::prodera::ngspice::real_run
    rename fake_run ::prodera::ngspice::run
    try {
        uplevel 1 $script
    } finally {
        rename ::prodera::ngspice::run ::fake_run
        rename ::prodera::ngspice::real_run ::prodera::ngspice::run
    }
}

set tran_commands [list "alter cload_q = 1e-15" "tran 1p 3.08992n 0 0.01n" "meas tran pc when v(q)=0.6 fall=1" "destroy all"]
set too_small {doAnalyses: TRAN:  Timestep too small; time = 3.08992e-09, timestep = 1.13737e-23: trouble with node "vvss#branch"}

test measure-simulate-1 {end-of-window failure runs once more, 1 ps longer} -body {
    with_fake 1 $too_small {
        set values [::prodera::measure::Simulate session1 $::tran_commands]
    }
    list $values $::sent
} -result {{cross 1e-9} {{tran 1p 3.08992n 0 0.01n} {tran 1p 3.09092n 0 0.01n}}}

test measure-simulate-2 {a second failure stands} -body {
    with_fake 2 $too_small {
        set caught [failure {::prodera::measure::Simulate session1 $::tran_commands}]
    }
    list [lindex $caught 0] [llength $::sent]
} -result {{PRODERA NGSPICE} 2}

test measure-simulate-3 {another error is not repeated} -body {
    with_fake 1 "Error: singular matrix" {
        set caught [failure {::prodera::measure::Simulate session1 $::tran_commands}]
    }
    list [lindex $caught 0] [llength $::sent]
} -result {{PRODERA NGSPICE} 1}

cleanupTests
