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

# Test the mean shift recomputed from raw lines
puts "hand: mean shift"

test hand-shift-1 {the mean less the nominal of the shared loading, other names and points left out} -body {
    set folder [scratch]
    spill [file join $folder one.txt] "k0.d.clk_q_rise.Q.delay@0.0186@0.001 = 0.110\nk0.d.clk_q_rise.Q.delay@0.0186@0.3 = 9\nk1.d.clk_q_rise.Q.delay@0.0186@0.001 = 0.113\n"
    spill [file join $folder two.txt] "k2.d.clk_q_rise.Q.delay@0.0186@0.001 = 0.113\nk2.d.clk_q_fall.Q.delay@0.0186@0.001 = 7\n"
    spill [file join $folder nominal.txt] "d.clk_q_rise.Q.delay@0.0186@0.001 = 0.100\ns.clk_q_rise.Q.delay@0.0186@0.001 = 0.111\ns.clk_q_rise.Q.delay@0.0186@0.3 = 5\n"
    spill [file join $folder plain.txt] "d.clk_q_rise.Q.delay@0.0186@0.001 = 0.100\n"
    # 0.110, 0.113 and 0.113 have mean 0.112: 1 ps above the shared nominal,
    # 12 ps above the table's where no shared run was made
    set files [list [file join $folder one.txt] [file join $folder two.txt]]
    lassign [::prodera::proof::raw_shift $files [file join $folder nominal.txt] d.clk_q_rise.Q.delay 0.0186 0.001] count shift
    lassign [::prodera::proof::raw_shift $files [file join $folder plain.txt] d.clk_q_rise.Q.delay 0.0186 0.001] - plain
    list $count [format %.6f $shift] [format %.6f $plain]
} -cleanup clean -result {3 0.001000 0.012000}

test hand-shift-2 {no sample or no nominal value fails} -body {
    set folder [scratch]
    spill [file join $folder one.txt] "k0.d.clk_q_rise.Q.delay@0.0186@0.001 = 0.110\n"
    spill [file join $folder nominal.txt] "d.clk_q_rise.Q.delay@0.0186@0.3 = 0.100\n"
    list [lindex [failure {::prodera::proof::raw_shift [list [file join $folder one.txt]] [file join $folder nominal.txt] d.clk_q_rise.Q.delay 0.0186 0.001}] 0] \
        [lindex [failure {::prodera::proof::raw_shift {} [file join $folder nominal.txt] d.clk_q_rise.Q.delay 0.0186 0.001}] 0]
} -cleanup clean -result {{PRODERA HAND} {PRODERA HAND}}

test hand-shift-3 {a sign error or a factor of 2 in the model's shift is caught, and so is a written shift off the fit} -body {
    # A shift of +0.8 ps at a sigma of 3 ps from 100 samples: 0.9 ps allowed
    # between the written and the recomputed shift
    lmap case {
        {0.0008 0.0008 0.0006 0.0006}
        {0.0008 -0.0008 0.0006 0.0006}
        {0.0008 0.0016 0.0006 0.0006}
        {0.0008 0.0008 0.0006 0.00061}
        {0.0008 0.0008 0.00171 0.00171}
        {0.0008 0.0008 -0.00011 -0.00011}
        {0.0008 0.0008 -0.00009 -0.00009}
    } {
        lassign $case raw model fitted written
        dict get [::prodera::proof::shift_verdict x $raw $model $fitted $written 0.003 100] failed
    }
} -result {0 1 1 1 1 1 0}

test hand-shift-4 {missing values fail} -body {
    list [dict get [::prodera::proof::shift_verdict x "" 0.001 0.001 0.001 0.003 100] failed] \
        [dict get [::prodera::proof::shift_verdict x 0.001 0.001 0.001 "" 0.003 100] failed] \
        [dict get [::prodera::proof::shift_verdict x 0.001 0.001 0.001 0.001 "" 100] failed]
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

# A model of one table of case clk_q_rise whose sigma is sigma and whose
# mean shift is shift everywhere
proc flat_model {sigma {shift 0.0}} {
    set fit [dict create form points index1 {0.1 2.0} index2 {0.001 0.3} \
        variance [list [list [expr {$sigma ** 2}] [expr {$sigma ** 2}]] [list [expr {$sigma ** 2}] [expr {$sigma ** 2}]]] \
        samples 100 accepted 1]
    dict create name sg13g2_dfrbp_1 samples 100 indexes {delay {{0.1 2.0} {0.001 0.3}}} \
        tables [list [dict create arc 0 kind delay index delay table rise_transition \
            quantity d.clk_q_rise.Q.transition fit $fit shift_table [list [list $shift $shift] [list $shift $shift]]]]
}

# Nominal runs at the point: the table's run, and the shared loading's, which
# the direct samples' mean of 0.1 ns matches
set nominal [dict create [::prodera::char::at d.clk_q_rise.Q.transition 0.6408 0.0648] 0.09 \
    [::prodera::char::at s.clk_q_rise.Q.transition 0.6408 0.0648] 0.1]

test hand-offgrid-1 {a fit just inside 20 % of the direct sigma passes, just past fails, both sides} -body {
    set direct [expr {0.004 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.004]
    lmap factor {1.199 0.801 1.201 0.799} {
        dict get [::prodera::proof::offgrid_judge $results $nominal [flat_model [expr {$factor * $direct}]] clk_q_rise 0.6408 0.0648] failed
    }
} -result {0 0 1 1}

test hand-offgrid-2 {below 2.5 ps the bound is 0.5 ps, both sides} -body {
    set direct [expr {0.001 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.001]
    lmap offset {0.000499 -0.000499 0.000501 -0.000501} {
        dict get [::prodera::proof::offgrid_judge $results $nominal [flat_model [expr {$direct + $offset}]] clk_q_rise 0.6408 0.0648] failed
    }
} -result {0 0 1 1}

test hand-offgrid-3 {a missing sample, a garbled one and a case the model lacks fail} -body {
    set model [flat_model 0.004]
    set garbled [dict replace [direct d.clk_q_rise.Q.transition 0.004] [::prodera::char::at k7.d.clk_q_rise.Q.transition 0.6408 0.0648] x]
    list [dict get [::prodera::proof::offgrid_judge [direct d.clk_q_rise.Q.transition 0.004 17] $nominal $model clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge $garbled $nominal $model clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge [direct d.clk_q_rise.Q.transition 0.004] $nominal $model clk_q_fall 0.6408 0.0648] failed]
} -result {1 1 1}

test hand-offgrid-4 {a written mean shift just inside three standard errors of the difference passes, just past fails, both sides} -body {
    # sigma 4 ps: 3 sqrt(16 / 1000 + 16 / 100) ps = 1.2586 ps allowed about
    # a direct shift of zero against the shared nominal
    set direct [expr {0.004 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.004]
    set bound [expr {3.0 * sqrt($direct ** 2 / 1000 + $direct ** 2 / 100)}]
    lmap factor {0.999 -0.999 1.001 -1.001} {
        dict get [::prodera::proof::offgrid_judge $results $nominal [flat_model $direct [expr {$factor * $bound}]] clk_q_rise 0.6408 0.0648] failed
    }
} -result {0 0 1 1}

test hand-offgrid-5 {the direct shift is taken against the shared loading, and a missing nominal fails} -body {
    set direct [expr {0.004 * sqrt(1000.0 / 999)}]
    set results [direct d.clk_q_rise.Q.transition 0.004]
    set plain [dict remove $nominal [::prodera::char::at s.clk_q_rise.Q.transition 0.6408 0.0648]]
    list [dict get [::prodera::proof::offgrid_judge $results $nominal [flat_model $direct 0.0] clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge $results $plain [flat_model $direct 0.0] clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge $results $plain [flat_model $direct 0.01] clk_q_rise 0.6408 0.0648] failed] \
        [dict get [::prodera::proof::offgrid_judge $results {} [flat_model $direct 0.0] clk_q_rise 0.6408 0.0648] failed]
} -result {0 1 0 1}

cleanupTests
