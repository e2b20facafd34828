# Cell model tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::model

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
    close [file tempfile path prodera-model]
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

# Compare within a relative tolerance
proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

# Test the table list
puts "model: tables"

test model-tables-1 {flip-flop table count} -body {
    set entries [::prodera::model::tables [::prodera::measure::cell sg13g2_dfrbp_1]]
    list [llength [lmap entry $entries {if {[dict get $entry kind] ne "delay"} continue; set entry}]] \
        [llength [lmap entry $entries {if {[dict get $entry kind] ne "constraint"} continue; set entry}]] \
        [llength $entries]
} -result {8 4 12}

test model-tables-2 {delay tables of the flip-flop} -body {
    set entries [::prodera::model::tables [::prodera::measure::cell sg13g2_dfrbp_1]]
    set rows {}
    foreach entry $entries {
        if {[dict get $entry kind] eq "delay"} {
            lappend rows [list [dict get $entry arc] [dict get $entry index] [dict get $entry table] [dict get $entry quantity]]
        }
    }
    join $rows \n
} -result [join {
    {0 delay cell_rise d.clk_q_rise.Q.delay}
    {0 delay rise_transition d.clk_q_rise.Q.transition}
    {0 delay cell_fall d.clk_q_fall.Q.delay}
    {0 delay fall_transition d.clk_q_fall.Q.transition}
    {1 delay cell_rise d.clk_q_fall.Q_N.delay}
    {1 delay rise_transition d.clk_q_fall.Q_N.transition}
    {1 delay cell_fall d.clk_q_rise.Q_N.delay}
    {1 delay fall_transition d.clk_q_rise.Q_N.transition}
} \n]

test model-tables-3 {constraint tables name their pair} -body {
    set entries [::prodera::model::tables [::prodera::measure::cell sg13g2_dfrbp_1]]
    set rows {}
    foreach entry $entries {
        if {[dict get $entry kind] eq "constraint"} {
            lappend rows [list [dict get $entry arc] [dict get $entry index] [dict get $entry table] [dict get $entry quantity]]
        }
    }
    join $rows \n
} -result [join {
    {0 constraint_0 rise_constraint c.D.setup_rising.rise}
    {0 constraint_1 fall_constraint c.D.setup_rising.fall}
    {1 constraint_1 rise_constraint c.D.hold_rising.rise}
    {1 constraint_0 fall_constraint c.D.hold_rising.fall}
} \n]

test model-tables-4 {each named pair holds its edge} -body {
    set cell [::prodera::measure::cell sg13g2_dfrbp_1]
    set pairs [::prodera::char::pairs $cell]
    lmap entry [::prodera::model::tables $cell] {
        if {[dict get $entry kind] ne "constraint"} continue
        set number [string range [dict get $entry index] [string length constraint_] end]
        set arc [lindex [dict get $cell constraints] [dict get $entry arc]]
        set edge [lindex [split [dict get $entry table] _] 0]
        set held 0
        foreach member [lindex $pairs $number] {
            if {[dict get [lindex $member 0] type] eq [dict get $arc type] && [lindex $member 1] eq $edge} {
                set held 1
            }
        }
        set held
    }
} -result {1 1 1 1}

test model-fits-1 {fitted tables of the inverter and the flip-flop, transitions counted} -body {
    ::prodera::model::fits {sg13g2_inv_1 sg13g2_dfrbp_1}
} -result 16

# Test which Monte Carlo jobs a fit reads
puts "model: samples"

# Write a job folder with one result under a scratch root
proc job_folder {root tag value} {
    set folder [file join $root build run typ_1p20V_25C-sg13g2_inv_1-$tag]
    file mkdir $folder
    set handle [open [file join $folder results.txt] w]
    puts $handle "k0.$tag = $value"
    close $handle
    close [open [file join $folder failures.txt] w]
}

test model-samples-1 {the jobs of every point and of the delay points are read apart} -setup {
    set saved $::prodera::char::root
    set ::prodera::char::root [scratch]
    job_folder $::prodera::char::root sample-B-0 1
    job_folder $::prodera::char::root sample-B-5 2
    job_folder $::prodera::char::root sample-B-delay-0 3
    job_folder $::prodera::char::root sample-A-0 4
} -body {
    list [dict keys [lindex [::prodera::model::samples sg13g2_inv_1 typ_1p20V_25C B all] 0]] \
        [dict keys [lindex [::prodera::model::samples sg13g2_inv_1 typ_1p20V_25C B delay] 0]]
} -cleanup {
    set ::prodera::char::root $saved
    clean
} -result {{k0.sample-B-0 k0.sample-B-5} k0.sample-B-delay-0}

test model-samples-2 {no jobs of the asked kinds} -setup {
    set saved $::prodera::char::root
    set ::prodera::char::root [scratch]
    job_folder $::prodera::char::root sample-B-0 1
} -body {
    lindex [failure {::prodera::model::samples sg13g2_inv_1 typ_1p20V_25C B delay}] 0
} -cleanup {
    set ::prodera::char::root $saved
    clean
} -result {PRODERA RESULTS}

test model-samples-3 {unknown kinds} -body {
    lindex [failure {::prodera::model::samples sg13g2_inv_1 typ_1p20V_25C B constraint}] 0
} -result {PRODERA INPUT}

# Test the sample spread
puts "model: spread"

test model-spread-1 {values in sample order, missing and garbled samples} -body {
    set quantity d.a_rise.Y.delay
    set results [dict create \
        [::prodera::char::at k4.$quantity 0.5 0.05] 0.0119 \
        [::prodera::char::at k2.$quantity 0.5 0.05] 0.0125 \
        [::prodera::char::at k1.$quantity 0.0186 0.05] 0.0042 \
        [::prodera::char::at k3.$quantity 0.5 0.05] 1.2.3 \
        [::prodera::char::at k0.$quantity 0.5 0.05] 0.0121]
    ::prodera::model::spread $results $quantity 0.5 0.05 5
} -result {{0.0121 0.0125 0.0119} {1 3}}

test model-spread-2 {empty value counts as missing} -body {
    set results [dict create [::prodera::char::at k0.c.setup_rising.rise 0.1 0.1] ""]
    ::prodera::model::spread $results c.setup_rising.rise 0.1 0.1 1
} -result {{} 0}

# Test the point-by-point sigma
# Sample variances (ns^2) on a 3x3 grid, given in scrambled order:
#   x \ y   0.01    0.02    0.05
#   0.1     1.0e-6  2.0e-6  5.0e-6
#   0.2     3.0e-6  7.0e-6  4.0e-6
#   0.4     6.0e-6  2.5e-6  9.0e-6
puts "model: point-by-point sigma"

set index1 {0.1 0.2 0.4}
set index2 {0.01 0.02 0.05}
set variances {}
foreach {x y variance} {
    0.4 0.05 9.0e-6   0.1 0.01 1.0e-6   0.2 0.02 7.0e-6
    0.1 0.05 5.0e-6   0.4 0.01 6.0e-6   0.2 0.05 4.0e-6
    0.1 0.02 2.0e-6   0.4 0.02 2.5e-6   0.2 0.01 3.0e-6
} {
    lappend variances [dict create x $x y $y variance $variance samples 100]
}

test model-pointwise-1 {grid rows by the first index} -body {
    set fit [::prodera::model::Pointwise $variances $index1 $index2]
    list [dict get $fit form] [dict get $fit variance] [dict get $fit samples] [dict get $fit accepted]
} -result {points {{1.0e-6 2.0e-6 5.0e-6} {3.0e-6 7.0e-6 4.0e-6} {6.0e-6 2.5e-6 9.0e-6}} 100 1}

test model-sigma-1 {grid points give the sample sigma} -body {
    set fit [::prodera::model::Pointwise $variances $index1 $index2]
    lmap point $variances {
        near [::prodera::model::Sigma $fit [dict get $point x] [dict get $point y]] \
            [expr {sqrt([dict get $point variance])}]
    }
} -result {1 1 1 1 1 1 1 1 1}

test model-sigma-2 {between points of the first intervals} -body {
    # fx 0.25, fy 0.75 on 1 2 3 7: 0.1875 + 1.125 + 0.1875 + 1.3125
    set fit [::prodera::model::Pointwise $variances $index1 $index2]
    near [::prodera::model::Sigma $fit 0.125 0.0175] [expr {sqrt(2.8125e-6)}]
} -result 1

test model-sigma-3 {between points of the last intervals} -body {
    # fx 0.75, fy 0.3 on 7 4 2.5 9: 1.225 + 0.3 + 1.3125 + 2.025
    set fit [::prodera::model::Pointwise $variances $index1 $index2]
    near [::prodera::model::Sigma $fit 0.35 0.029] [expr {sqrt(4.8625e-6)}]
} -result 1

test model-sigma-4 {standard error at a grid point} -body {
    set fit [::prodera::model::Pointwise $variances $index1 $index2]
    near [::prodera::model::SigmaError $fit 0.2 0.02] [expr {sqrt(7.0e-6) / sqrt(2.0 * 99)}]
} -result 1

# Test the form of a transition table, adopted or taken from seed set A
puts "model: transition forms"

set full1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set full2 {0.001 0.0038 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
proc transition {x y} {
    expr {0.02 + 0.3 * $x + 4.0 * $y + 0.05 * $x * $x + 1.5 * $x * $y + 2.0 * $y * $y}
}

# Sigma of the slope form (ns) and of a surface that bends across the table
proc slope_sigma {x y} {
    set across [expr {4.0 + 1.5 * $x + 4.0 * $y}]
    set along [expr {0.3 + 0.1 * $x + 1.5 * $y}]
    expr {sqrt($across ** 2 * (4e-8 + 2e-6 * $y + 1e-4 * $y * $y) + 2e-6 * ($x * $along) ** 2)}
}
proc bent_sigma {x y} {
    expr {($y / 0.12 > $x ? 0.03 : 0.01) * [transition $x $y]}
}

# A table fitted from Monte Carlo results as bin/prodera fit fits it: the
# statistics of its 5 by 5 grid, then the fit with the adopted form
proc sampled_table {entry nominal results index1 index2 adopted} {
    set points [::prodera::model::Points $entry $nominal $results $index1 $index2 5 100 {}]
    set means [::prodera::model::Nominal $nominal [dict get $entry quantity] $index1 $index2]
    ::prodera::model::Fitted $entry $points $means $index1 $index2 16 $adopted
}

# Nominal results and 100 samples at every index point, each point's
# samples the nominal value plus its sigma times 100 draws of unit sample
# variance, so that every sample variance is the sigma squared
proc table_inputs {sigma} {
    expr {srand(5)}
    set draws {}
    for {set k 0} {$k < 100} {incr k} {
        lappend draws [expr {sqrt(-2.0 * log(rand())) * cos(6.283185307179586 * rand())}]
    }
    set mean [::prodera::stats::mean $draws]
    set deviation [::prodera::stats::sigma $draws]
    set draws [lmap z $draws {expr {($z - $mean) / $deviation}}]
    set nominal [dict create]
    set results [dict create]
    foreach x $::full1 {
        foreach y $::full2 {
            set value [transition $x $y]
            dict set nominal [::prodera::char::at d.a_rise.Y.transition $x $y] $value
            set spread [$sigma $x $y]
            set k 0
            foreach z $draws {
                dict set results [::prodera::char::at k$k.d.a_rise.Y.transition $x $y] [expr {$value + $spread * $z}]
                incr k
            }
        }
    }
    return [list $nominal $results]
}
set entry [dict create arc 0 kind delay index delay table fall_transition quantity d.a_rise.Y.transition]

test model-form-1 {a transition table takes the slope form and notes the other forms tried} -body {
    lassign [table_inputs slope_sigma] nominal results
    set table [sampled_table $entry $nominal $results $full1 $full2 {}]
    list [dict get $table fit form] [dict get $table note] [lmap tried [dict get $table forms] {dict get $tried form}] \
        [near [lindex [dict get $table sigma] 4 6] [slope_sigma 0.6408 0.0648]]
} -result {slope {} {slope relative logvariance relative-linear} 1}

test model-form-2 {a transition table that seed set A took point by point is taken point by point} -body {
    lassign [table_inputs slope_sigma] nominal results
    set table [sampled_table $entry $nominal $results $full1 $full2 points]
    list [dict get $table fit form] [dict get $table note]
} -result {points {taken point by point as in seed set A}}

test model-form-3 {a transition table whose slope fit is rejected is taken point by point} -body {
    lassign [table_inputs bent_sigma] nominal results
    set table [sampled_table $entry $nominal $results $full1 $full2 {}]
    list [dict get $table fit form] [string match "slope form: variance fit rejected: chi-square *; taken point by point" [dict get $table note]]
} -result {points 1}

test model-form-5 {a transition table whose slope fit turns negative is taken point by point, not left out} -body {
    # Sigma 10 ps at the two lightest loads of the sigma grid and 0.2 ps above
    proc step_sigma {x y} {
        expr {$y <= 0.0066 ? 0.01 : 0.0002}
    }
    lassign [table_inputs step_sigma] nominal results
    set table [sampled_table $entry $nominal $results $full1 $full2 {}]
    list [dict get $table fit form] \
        [string match "slope form: variance fit rejected: variance fit before pass * is not positive; taken point by point" [dict get $table note]] \
        [near [lindex [dict get $table sigma] 0 0] 0.01]
} -result {points 1 1}

test model-form-4 {seed set B fails a table whose slope form, adopted by seed set A, it rejects} -body {
    lassign [table_inputs bent_sigma] nominal results
    set reply [failure {sampled_table $entry $nominal $results $full1 $full2 slope}]
    list [lindex $reply 0] [string match "the slope form that seed set A adopted: variance fit rejected: *" [lindex $reply 1]]
} -result {{PRODERA MODEL FIT} 1}

# Test the statistics file
puts "model: statistics"

source [file join $::prodera_tests cases sample_record.tcl]

# Every number of two models, side by side, that differs
proc differences {a b} {
    set found {}
    foreach key {tables failed} {
        foreach left [dict get $a $key] right [dict get $b $key] {
            foreach field {mean shift_table sigma} {
                if {![dict exists $left $field]} {
                    continue
                }
                foreach one [concat {*}[dict get $left $field]] other [concat {*}[dict get $right $field]] {
                    if {$one != $other} {
                        lappend found "[dict get $left table] $field $one $other"
                    }
                }
            }
        }
    }
    return $found
}

# The synthetic sample record under a scratch root, with three draws of
# one point of cell_fall taken out, gathered by the char package there
proc gathered {} {
    set ::prodera::char::root [scratch]
    sample_record $::prodera::char::root
    set path [file join $::prodera::char::root build run typ_1p20V_25C-sg13g2_inv_1-sample-A-5 results.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [join [lmap line [split $text \n] {
        expr {[regexp {^k[567]\.d\.a_rise\.Y\.delay@0\.5@0\.05 } $line] ? [continue] : $line}
    }] \n]
    close $handle
    return [::prodera::model::gather sg13g2_inv_1 typ_1p20V_25C A]
}

# Put the char package's root back and delete the scratch folders
proc restore {} {
    set ::prodera::char::root [file dirname $::prodera_tests]
    clean
}

test model-statistics-1 {a fit read back from the statistics file equals the fit from the samples in every value} -body {
    set statistics [gathered]
    set path [file join [scratch] sg13g2_inv_1.A.stats]
    ::prodera::model::write_statistics $statistics $path 0123456789ab
    set direct [::prodera::model::fitted $statistics 4]
    set again [::prodera::model::fitted [::prodera::model::read_statistics $path] 4]
    list [llength [dict get $direct tables]] [llength [dict get $direct failed]] [dict get [lindex [dict get $again failed] 0] verdict] \
        [differences $direct $again] [expr {[dict get $direct capacitance A rise_capacitance] == [dict get $again capacitance A rise_capacitance]}] \
        [expr {[dict get $direct notes] eq [dict get $again notes]}]
} -cleanup restore -result {3 1 {no value} {} 1 1}

# A statistics file with one line edited
proc edited {pattern replacement} {
    set path [file join [scratch] sg13g2_inv_1.A.stats]
    ::prodera::model::write_statistics [gathered] $path 0123456789ab
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern is not in the statistics file"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [failure {::prodera::model::read_statistics $path}]
}

test model-statistics-2 {a garbled, short or unknown line fails} -body {
    list [edited {^(point delay 0 cell_rise \S+ \S+ 100 )\S+} {\1many}] \
        [edited {^(point delay 0 cell_rise \S+ \S+ 100 \S+) \S+} {\1}] \
        [edited {^area } {volume }]
} -cleanup restore -match glob -result {{{PRODERA STATISTICS} {*holds "many", which is no number}} {{PRODERA STATISTICS} {*holds 9 fields after its name, not 10}} {{PRODERA STATISTICS} {*is no statistics record: volume *}}}

test model-statistics-3 {a missing header line, a missing table, a table twice and a missing file fail} -body {
    list [lindex [edited {^samples .*$} {}] 1] \
        [lindex [edited {^mean delay 0 fall_transition .*$} {}] 1] \
        [lindex [edited {^(mean delay 0 cell_rise .*)$} "\\1\n\\1"] 1] \
        [lindex [failure {::prodera::model::read_statistics [file join [scratch] nothere.stats]}] 0]
} -cleanup restore -match glob -result {{*has no samples line} {*comes before the mean line of the table delay 0 fall_transition} {*gives the table delay 0 cell_rise a second time} {PRODERA STATISTICS}}

test model-statistics-4 {the hash of a statistics file follows its values and not its comments} -body {
    set folder [scratch]
    set statistics [gathered]
    set first [file join $folder first.stats]
    set second [file join $folder second.stats]
    ::prodera::model::write_statistics $statistics $first 0123456789ab
    ::prodera::model::write_statistics $statistics $second ba9876543210
    set same [expr {[::prodera::model::statistics_hash $first] eq [::prodera::model::statistics_hash $second]}]
    dict set statistics samples 99
    ::prodera::model::write_statistics $statistics $second 0123456789ab
    list $same [expr {[::prodera::model::statistics_hash $first] eq [::prodera::model::statistics_hash $second]}]
} -cleanup restore -result {1 0}

# Test the model file
puts "model: save and load"

test model-file-1 {save and load back} -body {
    set model [dict create name sg13g2_inv_1 corner typ_1p20V_25C set A samples 100 \
        indexes {delay {{0.0186 0.5} {0.001 0.3}}} \
        tables {{arc 0 kind delay table cell_rise mean {{0.02 0.15} {0.09 0.22}}}} \
        failed {} notes {{delay index: 2 by 2 after 1 rounds}}]
    set path [file join [scratch] models sg13g2_inv_1.tcl]
    ::prodera::model::save $model $path
    set back [::prodera::model::load $path]
    list [expr {[dict keys $back] eq [dict keys $model]}] \
        [lmap {key value} $model {expr {[dict get $back $key] eq $value}}]
} -cleanup clean -result {1 {1 1 1 1 1 1 1 1}}

test model-file-2 {missing model file} -body {
    lassign [failure {::prodera::model::load [file join [scratch] sg13g2_inv_1.tcl]}] code message
    list $code [string match *sg13g2_inv_1.tcl* $message]
} -cleanup clean -result {{PRODERA MODEL} 1}

cleanupTests
