# Start state tests: held nodes, start voltages and conditioning runs

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char
package require prodera::proof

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
    close [file tempfile path prodera-start]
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
set inverter [::prodera::measure::cell sg13g2_inv_1]
set context [::prodera::measure::context typ_1p20V_25C]

# Test the nodes of a netlist
puts "start: netlist nodes"

test start-nodes-1 {device lines, continuation, models and parameters left out} -body {
    ::prodera::kit::nodes ".subckt cell a y vdd vss\nXN1 n1 a vss vss sg13_lv_nmos w=420n\n+ l=130n\nXP1 y n1 vdd\n+ vdd sg13_lv_pmos w=1u\nM3 n2 a vss vss nch\nR1 n2 y 1k\nC1 n3 vss 1f\n.ends"
} -result {n1 a vss y vdd n2 n3}

test start-held-1 {flip-flop holds every node but inputs and supplies} -body {
    set held [::prodera::deck::held $flop]
    list [llength $held] [lsort [lmap entry $held {lindex $entry 1}]]
} -result {17 {q q_n xdut.clkneg xdut.clkpos xdut.db xdut.net1 xdut.net10 xdut.net11 xdut.net12 xdut.net2 xdut.net3 xdut.net4 xdut.net5 xdut.net6 xdut.net7 xdut.net8 xdut.net9}}

test start-held-2 {a cell without storage holds nothing} -body {
    ::prodera::deck::held $inverter
} -result {}

test start-uncovered-1 {a node missing from the held list} -body {
    ::prodera::deck::uncovered {n1 a vss y vdd n2} {n1 y} {a} {vdd vss}
} -result {n2}

test start-uncovered-2 {every node covered} -body {
    ::prodera::deck::uncovered {n1 a vss y vdd n2} {n1 y n2} {a} {vdd vss}
} -result {}

# Test the start voltages of a run
puts "start: start voltages"

test start-start-1 {a sequential cell without conditioning is refused} -body {
    lindex [failure {::prodera::measure::start $flop $context delay.clk_q_rise {net6 0 net5 0}}] 0
} -result {PRODERA CELL}

test start-start-2 {the DC start holds the storage nodes only} -body {
    ::prodera::measure::start [dict replace $flop start dc] $context delay.clk_q_rise {net6 0 net5 1}
} -result {xdut.net6 0.0 xdut.net5 1.2}

test start-start-3 {conditioned voltages of the case} -body {
    set cell [dict replace $flop starts {delay.clk_q_rise {xdut.net9 -0.212 q 0.0}}]
    ::prodera::measure::start $cell $context delay.clk_q_rise {net6 0 net5 0}
} -result {xdut.net9 -0.212 q 0.0}

test start-start-4 {a cell without storage needs no start} -body {
    ::prodera::measure::start $inverter $context delay.a_rise {}
} -result {}

test start-setup-1 {held nodes get their level and gate, the others a closed gate} -body {
    set commands [::prodera::measure::setup $flop $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} {xdut.net9 -0.212 q 0.0} 0.005]
    set net9 [lsearch [lmap entry [::prodera::deck::held $flop] {lindex $entry 1}] xdut.net9]
    set q [lsearch [lmap entry [::prodera::deck::held $flop] {lindex $entry 1}] q]
    list [lsearch -inline $commands "alter @vinitlevel$net9\\\[*"] [lsearch -inline $commands "alter @vinitgate$net9\\\[*"] \
        [lsearch -inline $commands "alter @vinitgate0\\\[*"] [lsearch -inline $commands "alter @vinitlevel$q\\\[*"]
} -result [list "alter @vinitlevel10\[pwl\] = \[ 0 -0.212 1 -0.212 \]" "alter @vinitgate10\[pwl\] = \[ 0 1 2e-12 1 6e-12 0 1 0 \]" \
    "alter @vinitgate0\[pwl\] = \[ 0 0 2e-12 0 6e-12 0 1 0 \]" "alter @vinitlevel13\[pwl\] = \[ 0 0 1 0 \]"]

# Voltages of every held node of the flip-flop, each its own value
proc every_node {cell} {
    set volts [dict create]
    set count 0
    foreach entry [::prodera::deck::held $cell] {
        dict set volts [lindex $entry 1] [format %.3f [expr {0.01 * $count}]]
        incr count
    }
    return $volts
}

test start-setup-4 {a conditioned cell's nodes share one gate} -body {
    set cell [dict replace $flop starts {}]
    set commands [::prodera::measure::setup $cell $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} [every_node $cell] 0.005]
    list [llength [lsearch -all $commands "alter @vinitgate*"]] [lsearch -inline $commands "alter @vinitgate\\\[*"] \
        [llength [lsearch -all $commands "alter @vinitlevel*"]] [llength [::prodera::deck::held $cell]]
} -result [list 1 "alter @vinitgate\[pwl\] = \[ 0 1 2e-12 1 6e-12 0 1 0 \]" 17 17]

test start-setup-5 {a shared gate refuses a run that leaves a node free} -body {
    set cell [dict replace $flop starts {}]
    set volts [every_node $cell]
    dict unset volts xdut.net9
    lindex [failure {::prodera::measure::setup $cell $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} $volts 0.005}] 0
} -result {PRODERA CELL}

test start-setup-6 {gates separate keeps a gate a node on a conditioned cell} -body {
    set cell [dict replace $flop starts {} gates separate]
    set commands [::prodera::measure::setup $cell $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} [every_node $cell] 0.005]
    llength [lsearch -all $commands "alter @vinitgate*"]
} -result 17

test start-deck-1 {the deck of a conditioned cell has one gate source} -body {
    set text [::prodera::deck::circuit [dict replace $flop starts {}] typ_1p20V_25C mos_tt "gate test" test]
    set separate [::prodera::deck::circuit $flop typ_1p20V_25C mos_tt "gate test" test]
    list [regexp -all -line {^vinitgate} $text] [regexp -all -line {^binit\d+ \S+ 0 i=v\(initgate\)\*} $text] \
        [regexp -all -line {^vinitgate\d+} $separate]
} -result {1 17 17}

test start-setup-2 {a node that is not held is refused} -body {
    lindex [failure {::prodera::measure::setup $flop $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} {xdut.nowhere 0.0} 0.005}] 0
} -result {PRODERA CELL}

test start-setup-3 {each output its own load} -body {
    set commands [::prodera::measure::setup $flop $context {D 1 RESET_B 1} {CLK {{0.5 0.06 1}}} {} {Q 0.3 Q_N 0.001}]
    lsearch -all -inline $commands "alter cload_*"
} -result {{alter cload_q = 3e-13} {alter cload_q_n = 1e-15}}

# Test the start levels of every case
puts "start: cases"

test start-cases-1 {every case of the flip-flop with its start levels} -body {
    lmap entry [::prodera::char::cases $flop] {list [lindex $entry 0] [lindex $entry 2]}
} -result {{delay.clk_q_rise {D 1 RESET_B 1 CLK 0}} {delay.clk_q_fall {D 0 RESET_B 1 CLK 0}} {capacitance.0 {D 1 RESET_B 1 CLK 0}} {capacitance.1 {D 1 RESET_B 1 CLK 1}} {capacitance.2 {CLK 0 RESET_B 1 D 0}} {capacitance.3 {CLK 0 RESET_B 1 D 1}} {capacitance.4 {CLK 0 D 0 RESET_B 0}} {capacitance.5 {CLK 0 D 0 RESET_B 1}} {constraint.D.setup_rising.rise {RESET_B 1 CLK 0 D 0}} {constraint.D.setup_rising.fall {RESET_B 1 CLK 0 D 1}} {constraint.D.hold_rising.rise {RESET_B 1 CLK 0 D 0}} {constraint.D.hold_rising.fall {RESET_B 1 CLK 0 D 1}}}

test start-history-1 {clock pulse, then D to its start level} -body {
    lassign [lindex [::prodera::char::cases $flop] 10] key case levels
    set cycle [::prodera::measure::history $flop $context $case $levels 0.0186 0.5 1.0]
    list [dict get $cycle offset] [dict get $cycle edges] [dict get $cycle steady] [dict get $cycle held]
} -result {1.72 {CLK {{0.22 0.0186 1} {0.72 0.0186 0}} D {{0.9199999999999999 0.0186 0}}} {RESET_B 1} {xdut.net6 1.2 xdut.net5 1.2}}

test start-history-2 {gap that ends before the inputs switch} -body {
    lassign [lindex [::prodera::char::cases $flop] 10] key case levels
    lindex [failure {::prodera::measure::history $flop $context $case $levels 0.0186 0.5 0.1}] 0
} -result {PRODERA INPUT}

# Test conditioning runs in ngspice
puts "start: conditioning runs"

proc conditioning_session {} {
    set folder [scratch]
    ::prodera::char::prepare $folder $::flop typ_1p20V_25C mos_tt "conditioning test" test
    set session [::prodera::ngspice::start $folder deck.sp]
    ::prodera::ngspice::run $session [list [::prodera::measure::saved $::flop 1]]
    return $session
}

test start-condition-1 {a clocked hold case ends with net9 below ground} -body {
    set session [conditioning_session]
    lassign [lindex [::prodera::char::cases $flop] 10] key case levels
    set voltages [::prodera::measure::condition $session $flop $context $case $levels 0.0186 0.5 1.0]
    ::prodera::ngspice::stop $session
    list [llength [dict keys $voltages]] [expr {[dict get $voltages xdut.net9] < -0.1}] \
        [expr {abs([dict get $voltages xdut.net5] - 1.2) < 0.01}] [expr {abs([dict get $voltages q] - 1.2) < 0.01}]
} -cleanup clean -result {17 1 1 1}

test start-condition-2 {a history that writes the other state fails} -body {
    set session [conditioning_session]
    lassign [lindex [::prodera::char::cases $flop] 0] key case levels
    dict set case history D 1
    set caught [failure {::prodera::measure::condition $session $flop $context $case $levels 0.0186 0.5 1.0}]
    ::prodera::ngspice::stop $session
    list [lindex $caught 0] [string match "*net5*" [lindex $caught 1]]
} -cleanup clean -result {{PRODERA STATE} 1}

# Test the choice of the start
puts "start: choice"

test start-latest-1 {the start latest everywhere} -body {
    set values [dict create {h 0.01 0.01} {dc -0.0234 gap -0.0207} {s 0.01 0.01} {dc 0.1202 gap 0.1207}]
    ::prodera::proof::latest $values {dc gap} 0.0005
} -result {gap}

test start-latest-2 {within the tolerance both are latest, the first in order is taken} -body {
    set values [dict create {h 0.01 0.01} {dc 0.1204 gap 0.1200}]
    list [::prodera::proof::latest $values {dc gap} 0.0005] [::prodera::proof::latest $values {gap dc} 0.0005]
} -result {dc gap}

test start-latest-3 {none latest everywhere, in both orders} -body {
    set values [dict create {h 0.01 0.01} {one -0.020 two -0.025} {s 0.01 0.01} {one 0.120 two 0.125}]
    list [::prodera::proof::latest $values {one two} 0.0005] [::prodera::proof::latest $values {two one} 0.0005]
} -result {{one two} {two one}}

test start-latest-4 {a missing value} -body {
    set values [dict create {h 0.01 0.01} {one -0.020}]
    lindex [failure {::prodera::proof::latest $values {one two} 0.0005}] 0
} -result {PRODERA STUDY}

if {$saved_pdk eq ""} {
    unset ::env(PDK)
} else {
    set ::env(PDK) $saved_pdk
}
cleanupTests
