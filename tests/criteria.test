# Tests of the latch and clock-gate criteria

package require tcltest 2
namespace import ::tcltest::*
package require prodera::measure

set ::env(PDK) ihp-sg13g2

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Judge a run and keep pass, margin sign and margin size
proc verdict {judge kind values expect} {
    set result [::prodera::measure::$judge $kind $values $expect $::vdd $::trigger $::reference]
    set margin [dict get $result margin]
    if {$margin eq ""} {
        return [list [dict get $result pass] none]
    }
    return [list [dict get $result pass] [expr {$margin >= 0 ? "positive" : "negative"}] \
        [format %.6f $margin]]
}

# Operating figures of the cases: measured times in seconds, trigger and
# reference in ns
set vdd 1.2
set trigger 1.0
set reference 0.2

# Latch setup: Q has already followed D before GATE closes, so the delay
# runs from the data edge, and Q must still hold the new value 1 ns after
# the closing edge
puts "criteria: latch setup"

test criteria-latch-1 {Q followed D within the bound and holds} -body {
    set cross [expr {($trigger + 1.099 * $reference) * 1e-9}]
    verdict judge_latch setup [dict create cross $cross late 1.19] 1
} -result {1 positive 0.000200}

test criteria-latch-2 {Q followed D just past the bound} -body {
    set cross [expr {($trigger + 1.101 * $reference) * 1e-9}]
    verdict judge_latch setup [dict create cross $cross late 1.19] 1
} -result {0 negative -0.000200}

test criteria-latch-3 {Q followed D in time but fell back after GATE closed} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    verdict judge_latch setup [dict create cross $cross late 0.9] 1
} -result {0 none}

test criteria-latch-4 {late level just inside 10 % of the new rail, falling Q} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    verdict judge_latch setup [dict create cross $cross late 0.119] 0
} -result {1 positive 0.120000}

test criteria-latch-5 {late level just past 10 % of the new rail, falling Q} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    verdict judge_latch setup [dict create cross $cross late 0.121] 0
} -result {0 none}

test criteria-latch-6 {Q never followed D} -body {
    verdict judge_latch setup [dict create cross "" late 0.0] 1
} -result {0 none}

test criteria-latch-7 {the delay runs from the trigger} -body {
    set result [::prodera::measure::judge_latch setup [dict create cross 1.15e-9 late 1.2] 1 $vdd $trigger $reference]
    expr {abs([dict get $result delay] - 0.15) < 1e-9}
} -result 1

# Latch hold: the stored value must survive within 10 % of the supply
puts "criteria: latch hold"

test criteria-latch-8 {high Q strays just under 10 %} -body {
    verdict judge_latch hold [dict create stray [expr {$vdd - 0.119}]] 1
} -result {1 none}

test criteria-latch-9 {high Q strays just over 10 %} -body {
    verdict judge_latch hold [dict create stray [expr {$vdd - 0.121}]] 1
} -result {0 none}

test criteria-latch-10 {low Q strays just under 10 %} -body {
    verdict judge_latch hold [dict create stray 0.119] 0
} -result {1 none}

test criteria-latch-11 {low Q strays just over 10 %} -body {
    verdict judge_latch hold [dict create stray 0.121] 0
} -result {0 none}

test criteria-latch-12 {missing stray value} -body {
    lindex [failure {::prodera::measure::judge_latch hold {} 1 $vdd $trigger $reference}] 0
} -result {PRODERA VALUE MISSING}

test criteria-latch-13 {missing late value} -body {
    lindex [failure {::prodera::measure::judge_latch setup {cross 1.1e-9} 1 $vdd $trigger $reference}] 0
} -result {PRODERA VALUE MISSING}

test criteria-latch-14 {unknown kind} -body {
    lindex [failure {::prodera::measure::judge_latch removal {stray 1.2} 1 $vdd $trigger $reference}] 0
} -result {PRODERA INPUT}

# Clock gate, enabled: the gated clock must rise within the delay bound and
# stay at or above 90 % of the supply until the clock starts to fall
puts "criteria: clock gate enabled"

test criteria-gate-1 {full pulse within the bound} -body {
    set cross [expr {($trigger + 1.099 * $reference) * 1e-9}]
    verdict judge_gate setup [dict create cross $cross top 1.3e-9 dip 1.081 peak 1.2] 1
} -result {1 none}

test criteria-gate-2 {full pulse just past the bound} -body {
    set cross [expr {($trigger + 1.101 * $reference) * 1e-9}]
    verdict judge_gate hold [dict create cross $cross top 1.3e-9 dip 1.081 peak 1.2] 1
} -result {0 none}

test criteria-gate-3 {pulse in time that drops just below 90 % in the high phase} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    verdict judge_gate hold [dict create cross $cross top 1.2e-9 dip 1.079 peak 1.2] 1
} -result {0 none}

test criteria-gate-4 {runt pulse that never reaches 90 %} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    verdict judge_gate setup [dict create cross $cross top "" dip "" peak 0.9] 1
} -result {0 none}

test criteria-gate-5 {no pulse} -body {
    verdict judge_gate setup [dict create cross "" top "" dip "" peak 0.01] 1
} -result {0 none}

test criteria-gate-10 {gated clock reaches 90 % only after the clock starts to fall} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    set result [::prodera::measure::judge_gate setup [dict create cross $cross top 1.61e-9 dip "" peak 1.2] 1 $vdd $trigger $reference 1.6]
    list [dict get $result pass] [dict get $result margin] [dict get $result held]
} -result {0 {} 0}

test criteria-gate-11 {gated clock reaches 90 % before the fall, dip empty} -body {
    set cross [expr {($trigger + 0.5 * $reference) * 1e-9}]
    lindex [failure {::prodera::measure::judge_gate setup [dict create cross $cross top 1.59e-9 dip "" peak 1.2] 1 $vdd $trigger $reference 1.6}] 0
} -result {PRODERA VALUE GARBLED}

# Clock gate, disabled: the gated clock must stay at or below 10 % of the
# supply through the high phase; the reference is none
puts "criteria: clock gate disabled"

test criteria-gate-6 {gated clock stays low, peak just under 10 %} -body {
    set result [::prodera::measure::judge_gate hold [dict create peak 0.119] 0 $vdd $trigger none]
    list [dict get $result pass] [dict get $result margin]
} -result {1 {}}

test criteria-gate-7 {glitch just over 10 %} -body {
    set result [::prodera::measure::judge_gate setup [dict create peak 0.121] 0 $vdd $trigger none]
    list [dict get $result pass] [dict get $result margin]
} -result {0 {}}

test criteria-gate-8 {missing peak} -body {
    lindex [failure {::prodera::measure::judge_gate setup {} 0 $vdd $trigger none}] 0
} -result {PRODERA VALUE MISSING}

test criteria-gate-9 {unknown kind} -body {
    lindex [failure {::prodera::measure::judge_gate recovery {peak 0.0} 0 $vdd $trigger none}] 0
} -result {PRODERA INPUT}

# The criterion of an arc
puts "criteria: arcs"

test criteria-arc-1 {a flip-flop arc names none} -body {
    ::prodera::measure::criterion {pin D related CLK type setup_rising}
} -result flop

test criteria-arc-2 {unknown criterion} -body {
    lindex [failure {::prodera::measure::criterion {pin D criterion nokind}}] 0
} -result {PRODERA CELL}

test criteria-arc-3 {the clock gate's run covers the high phase} -body {
    set plan [dict create clock50 1.0 data50 0.9 edges [dict create CLK {{1.0 0.0186 1}} GATE {{0.9 0.0186 1}}]]
    set plan [::prodera::measure::GateFall {related CLK} $plan 0.0186]
    set ramp [expr {0.0186 / 0.6}]
    list [llength [dict get $plan edges CLK]] \
        [expr {abs([lindex [dict get $plan edges CLK] 1 0] - (1.0 + $ramp + $::prodera::measure::high)) < 1e-12}] \
        [expr {abs([dict get $plan fall] - (1.0 + $ramp / 2.0 + $::prodera::measure::high)) < 1e-12}]
} -result {2 1 1}

cleanupTests
