# Hand check tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::proof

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
    close [file tempfile path prodera-hand]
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

# Test the sigma recomputed from raw lines
puts "hand: raw sigma"

test hand-raw-1 {two files, other names and points left out} -body {
    set folder [scratch]
    spill [file join $folder one.txt] "k0.d.a_rise.Y.delay@0.0186@0.001 = 0.010\nk0.d.a_rise.Y.delay@0.0186@0.3 = 9\nk1.d.a_rise.Y.delay@0.0186@0.001 = 0.012\n"
    spill [file join $folder two.txt] "k2.d.a_rise.Y.delay@0.0186@0.001 = 0.014\nk2.d.a_fall.Y.delay@0.0186@0.001 = 7\n"
    # 0.010, 0.012 and 0.014 have mean 0.012 and sigma sqrt(8e-6 / 2) = 0.002
    lassign [::prodera::proof::raw_sigma [list [file join $folder one.txt] [file join $folder two.txt]] d.a_rise.Y.delay 0.0186 0.001] count sigma
    list $count [format %.6f $sigma]
} -cleanup clean -result {3 0.002000}

test hand-raw-2 {a single value} -body {
    set folder [scratch]
    spill [file join $folder one.txt] "k0.d.a_rise.Y.delay@0.0186@0.001 = 0.010\n"
    lindex [failure {::prodera::proof::raw_sigma [list [file join $folder one.txt]] d.a_rise.Y.delay 0.0186 0.001}] 0
} -cleanup clean -result {PRODERA HAND}

test hand-raw-3 {no files} -body {
    lindex [failure {::prodera::proof::raw_sigma {} d.a_rise.Y.delay 0.0186 0.001}] 0
} -result {PRODERA HAND}

# Test the sigma verdicts
puts "hand: sigma verdict"

test hand-sigma-1 {recomputed equal and written just inside 20 %, both sides} -body {
    list [dict get [::prodera::proof::sigma_verdict x 0.004 0.004 0.00479] failed] \
        [dict get [::prodera::proof::sigma_verdict x 0.004 0.004 0.00321] failed]
} -result {0 0}

test hand-sigma-2 {written just past 20 %, both sides} -body {
    list [dict get [::prodera::proof::sigma_verdict x 0.004 0.004 0.00481] failed] \
        [dict get [::prodera::proof::sigma_verdict x 0.004 0.004 0.00319] failed]
} -result {1 1}

test hand-sigma-3 {model just past one part in a million, both sides} -body {
    list [dict get [::prodera::proof::sigma_verdict x 0.004 0.0040000041 0.004] failed] \
        [dict get [::prodera::proof::sigma_verdict x 0.004 0.0039999959 0.004] failed]
} -result {1 1}

test hand-sigma-4 {the other edge's sigma is caught} -body {
    # CLK to Q fall sigma 1.97 ps written where the rise is 3.95 ps
    dict get [::prodera::proof::sigma_verdict x 0.00395 0.00395 0.00197] failed
} -result 1

test hand-sigma-5 {missing values} -body {
    list [dict get [::prodera::proof::sigma_verdict x "" 0.004 0.004] failed] \
        [dict get [::prodera::proof::sigma_verdict x 0.004 "" 0.004] failed] \
        [dict get [::prodera::proof::sigma_verdict x 0.004 0.004 ""] failed]
} -result {1 1 1}

# Test the gate capacitance from the sizes
puts "hand: gate capacitance"

set oxide_text "+ toxo = '2e-09*sg13g2_lv_nmos_toxo' epsroxo = 3.9\n+ lov = '3e-08 -((1-pre_layout)*9e-09 )'\n+ toxo = '1e-09*sg13g2_lv_pmos_toxo' epsroxo = 3.9\n+ lov = '2e-08 -((1-pre_layout)*8e-09 )'\n"

test hand-oxide-1 {toxo, epsroxo and lov of both types} -body {
    ::prodera::proof::oxide $oxide_text
} -result {sg13_lv_nmos {toxo 2e-09 epsr 3.9 lov 3e-08} sg13_lv_pmos {toxo 1e-09 epsr 3.9 lov 2e-08}}

test hand-oxide-2 {a type without toxo} -body {
    lindex [failure {::prodera::proof::oxide [string map {sg13g2_lv_pmos_toxo x} $oxide_text]}] 0
} -result {PRODERA HAND}

test hand-gate-1 {hand value of an inverter} -body {
    set netlist ".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=500.00n l=100.00n\nXP0 Y A VDD VDD sg13_lv_pmos w=1u l=100.00n\n.ends"
    # nmos: 8.854e-12 * 3.9 / 2e-9 * 0.5e-6 * (0.1e-6 + 0.06e-6) = 1.3813 fF
    # pmos: 8.854e-12 * 3.9 / 1e-9 * 1e-6 * (0.1e-6 + 0.04e-6) = 4.8343 fF
    format %.4f [expr {1000 * [::prodera::proof::gate_capacitance $netlist A [::prodera::proof::oxide $oxide_text]]}]
} -result 6.2156

test hand-gate-2 {no gate on the pin} -body {
    set netlist ".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=500.00n l=100.00n\n.ends"
    lindex [failure {::prodera::proof::gate_capacitance $netlist B [::prodera::proof::oxide $oxide_text]}] 0
} -result {PRODERA HAND}

test hand-capacitance-1 {shares just inside and just past both limits} -body {
    lmap measured {0.0020001 0.0019999 0.0039999 0.0040001} {
        dict get [::prodera::proof::capacitance_verdict x $measured 0.004] failed
    }
} -result {0 1 0 1}

test hand-capacitance-2 {a factor of 2 either way is caught} -body {
    # The inverter's 3.757 fF against 5.697 fF from its sizes is a share of 0.659
    lmap measured {0.0037568 0.0075136 0.0018784} {
        dict get [::prodera::proof::capacitance_verdict x $measured 0.0056969] failed
    }
} -result {0 1 1}

test hand-capacitance-3 {missing capacitance} -body {
    dict get [::prodera::proof::capacitance_verdict x "" 0.004] failed
} -result 1

# Test the direct runs off the sigma grid
puts "hand: off-grid sigma"

# Direct results of 1000 samples alternating +s and -s about 0.1 ns, whose
# sample sigma is s sqrt(1000 / 999); with a value of sample drop left out
proc direct {quantity s {drop ""}} {
    set results [dict create]
    for {set k 0} {$k < 1000} {incr k} {
        if {$k ne $drop} {
            dict set results [::prodera::char::at k$k.$quantity 0.6408 0.0648] [expr {0.1 + ($k % 2 ? $s : -$s)}]
        }
    }
    return $results
}

# A model of one table of case clk_q_rise whose sigma is sigma everywhere
proc flat_model {sigma} {
    set fit [dict create form points index1 {0.1 2.0} index2 {0.001 0.3} \
        variance [list [list [expr {$sigma ** 2}] [expr {$sigma ** 2}]] [list [expr {$sigma ** 2}] [expr {$sigma ** 2}]]] \
        samples 100 accepted 1]
    dict create name sg13g2_dfrbp_1 tables [list [dict create arc 0 kind delay index delay \
        table rise_transition quantity d.clk_q_rise.Q.transition fit $fit]]
}

test hand-offgrid-1 {a fit just inside 20 % of the direct sigma passes, just past fails, both sides} -body {
    set direct [expr {0.004 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.004]
    lmap factor {1.199 0.801 1.201 0.799} {
        dict get [::prodera::proof::offgrid_judge $results [flat_model [expr {$factor * $direct}]] clk_q_rise 0.6408 0.0648] failed
    }
} -result {0 0 1 1}

test hand-offgrid-2 {below 2.5 ps the bound is 0.5 ps, both sides} -body {
    set direct [expr {0.001 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.001]
    lmap offset {0.000499 -0.000499 0.000501 -0.000501} {
        dict get [::prodera::proof::offgrid_judge $results [flat_model [expr {$direct + $offset}]] clk_q_rise 0.6408 0.0648] failed
    }
} -result {0 0 1 1}

test hand-offgrid-3 {a missing sample, a garbled one and a case the model lacks fail} -body {
    set model [flat_model 0.004]
    set garbled [dict replace [direct d.clk_q_rise.Q.transition 0.004] [::prodera::char::at k7.d.clk_q_rise.Q.transition 0.6408 0.0648] x]
    list [dict get [::prodera::proof::offgrid_judge [direct d.clk_q_rise.Q.transition 0.004 17] $model clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge $garbled $model clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge [direct d.clk_q_rise.Q.transition 0.004] $model clk_q_fall 0.6408 0.0648] failed]
} -result {1 1 1}

cleanupTests
