# Tests of the written model: the tables that the pending list leaves out

package require tcltest 2
namespace import ::tcltest::*
package require prodera::model
package require prodera::seed

set ::env(PDK) ihp-sg13g2
set scratch_folders {}
source [file join [file dirname [info script]] cases synthetic_model.tcl]
source [file join [file dirname [info script]] cases sample_record.tcl]

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-written]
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

# A copy of the project's code with one saved model of seed set A and a
# pending list
proc project {name pending} {
    set root [scratch]
    set project [file dirname $::prodera_tests]
    foreach folder {bin lib cells} {
        file copy [file join $project $folder] [file join $root $folder]
    }
    file mkdir [file join $root signoff] [file join $root build char typ_1p20V_25C]
    set handle [open [file join $root signoff pending] w]
    puts $handle $pending
    close $handle
    ::prodera::model::save [synthetic_model $name] [file join $root build char typ_1p20V_25C $name.A.tcl]
    return $root
}

# Write the committed report of a seed check: a verdict row for every table
# of the cell, pass unless verdicts (key verdict ...) says otherwise, with
# the keys in omit left out
proc record {root name {verdicts {}} {omit {}}} {
    file mkdir [file join $root reports typ_1p20V_25C]
    set cell [::prodera::measure::cell $name]
    set lines [list "# Seed check of $name at typ_1p20V_25C" "" \
        "| table | pending key | verdict | entries |" "|---|---|---|---|"]
    foreach table [::prodera::model::tables $cell] {
        set key [::prodera::seed::key $cell $table]
        if {$key in $omit} {
            continue
        }
        set verdict [expr {[dict exists $verdicts $key] ? [dict get $verdicts $key] : "pass"}]
        lappend lines "| [::prodera::model::Label $cell $table] | `$key` | $verdict | 9 |"
    }

    # Commit a statistics file of each seed set and name it with its hash
    lappend lines "" "| seed set | statistics | SHA-256 of its values |" "|---|---|---|"
    foreach set {A B} {
        set path [file join $root reports typ_1p20V_25C $name.$set.stats]
        set handle [open $path w]
        puts $handle "# statistics of seed set $set\ncell $name\nset $set"
        close $handle
        lappend lines "| $set | `reports/typ_1p20V_25C/$name.$set.stats` | [::prodera::model::statistics_hash $path] |"
    }
    set handle [open [file join $root reports typ_1p20V_25C $name.seed.md] w]
    puts $handle [join $lines \n]
    close $handle
}

# Run bin/prodera in a copy; returns its exit status and its output
proc prodera {root args} {
    set status [catch {exec tclsh [file join $root bin prodera] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# Text of the single-cell Liberty file of a copy
proc library {root name} {
    set handle [open [file join $root build liberty typ_1p20V_25C $name.lib]]
    set text [read $handle]
    close $handle
    return $text
}

# The Liberty file that bin/prodera liberty writes from a copy with a
# committed seed check report
proc written {name pending {verdicts {}}} {
    set root [project $name $pending]
    record $root $name $verdicts
    exec tclsh [file join $root bin prodera] liberty $name typ_1p20V_25C
    return [library $root $name]
}

# Number of sigma groups of a kind in a text
proc groups {text name} {
    regexp -all "ocv_sigma_$name \\(" $text
}

puts "written: pending rows"

set inv_rise prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise
set sdf_rise "prodera-plan:seed/sg13g2_sdfbbp_1/CLK-Q-rising_edge-when-!SCE/cell_rise"

test written-1 {a listed miss leaves out that sigma and its mean shift alone} -body {
    set text [written sg13g2_inv_1 "$inv_rise   a test row" [list $inv_rise "past the bound"]]
    list [groups $text cell_rise] [groups $text cell_fall] [regexp -all {cell_rise \(} $text] \
        [regexp -all {ocv_mean_shift_cell_rise \(} $text] [regexp -all {ocv_mean_shift_cell_fall \(} $text] \
        [expr {[string first "stands in signoff/pending: a test row" $text] >= 0}]
} -cleanup clean -result {0 1 1 0 1 1}

test written-2 {a mistyped key fails and names the key it expected} -body {
    set root [project sg13g2_inv_1 "${inv_rise}_x   a test row"]
    record $root sg13g2_inv_1 [list $inv_rise "past the bound"]
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "*gives $inv_rise the verdict past the bound, and signoff/pending has no row $inv_rise*" $output] \
        [file exists [file join $root build liberty typ_1p20V_25C sg13g2_inv_1.lib]]
} -cleanup clean -result {1 1 0}

test written-3 {a row names one scan mode's arc by its when} -body {
    set text [written sg13g2_sdfbbp_1 "$sdf_rise   a test row" [list $sdf_rise "past the bound"]]
    list [groups $text cell_rise] [expr {[string first "CLK to Q rising_edge when !SCE cell_rise: stands in signoff/pending" $text] >= 0}]
} -cleanup clean -result {3 1}

test written-4 {a row without the when matches neither scan mode} -body {
    set root [project sg13g2_sdfbbp_1 "prodera-plan:seed/sg13g2_sdfbbp_1/CLK-Q-rising_edge/cell_rise   a test row"]
    record $root sg13g2_sdfbbp_1 [list $sdf_rise "past the bound"]
    lassign [prodera $root liberty sg13g2_sdfbbp_1 typ_1p20V_25C] status output
    list $status [string match "*signoff/pending has no row $sdf_rise*" $output]
} -cleanup clean -result {1 1}

test written-16 {an off-grid row leaves that sigma and its mean shift out alone, a row of another table nothing} -body {
    set out [written sg13g2_inv_1 "prodera-plan:offgrid/sg13g2_inv_1/A-Y-combinational/cell_fall   a test row"]
    set kept [written sg13g2_inv_1 "prodera-plan:offgrid/sg13g2_inv_1/A-Y-combinational/cell_fall_x   a test row"]
    list [groups $out cell_fall] [groups $out cell_rise] [regexp -all {cell_fall \(} $out] \
        [expr {[string first "stands in signoff/pending: a test row" $out] >= 0}] [groups $kept cell_fall]
} -cleanup clean -result {0 1 1 1 1}

test written-17 {a listed no value or fit failed verdict leaves out that sigma and mean shift alone} -body {
    set fall prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_fall
    set text [written sg13g2_inv_1 "$inv_rise   a test row\n$fall   a test row" \
        [list $inv_rise "no value" $fall "fit failed"]]
    list [groups $text cell_rise] [groups $text cell_fall] [groups $text rise_transition] [regexp -all {cell_fall \(} $text]
} -cleanup clean -result {0 0 1 1}

test written-5 {no saved model fails} -body {
    set root [scratch]
    foreach folder {bin lib cells} {
        file copy [file join [file dirname $::prodera_tests] $folder] [file join $root $folder]
    }
    file mkdir [file join $root signoff]
    close [open [file join $root signoff pending] w]
    list [catch {exec tclsh [file join $root bin prodera] liberty sg13g2_inv_1 typ_1p20V_25C} message] \
        [string match "*sg13g2_inv_1.A.tcl*" $message]
} -cleanup clean -result {1 1}

puts "written: pending row reasons"

test written-6 {a reason after a tab on the key's line leaves the sigma out} -body {
    set text [written sg13g2_inv_1 "$inv_rise\ta test row" [list $inv_rise "past the bound"]]
    list [groups $text cell_rise] [expr {[string first "stands in signoff/pending: a test row" $text] >= 0}]
} -cleanup clean -result {0 1}

test written-7 {a bare key line, a blank line and a comment fail} -body {
    set root [project sg13g2_inv_1 "prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise\n\n# a comment"]
    record $root sg13g2_inv_1
    prodera $root liberty sg13g2_inv_1 typ_1p20V_25C
} -cleanup clean -result {1 {prodera: signoff/pending lists prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise without a reason on its line}}

test written-8 {a key with trailing spaces alone fails} -body {
    set root [project sg13g2_inv_1 "prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise   \nprodera-plan:other   a test row"]
    record $root sg13g2_inv_1
    prodera $root liberty sg13g2_inv_1 typ_1p20V_25C
} -cleanup clean -result {1 {prodera: signoff/pending lists prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise without a reason on its line}}

puts "written: seed check report"

test written-9 {a missing committed seed check report fails, naming the file} -body {
    set root [project sg13g2_inv_1 ""]
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "prodera: no committed seed check report */reports/typ_1p20V_25C/sg13g2_inv_1.seed.md: run make seed-check-typ_1p20V_25C-sg13g2_inv_1 *" $output] \
        [file exists [file join $root build liberty typ_1p20V_25C sg13g2_inv_1.lib]]
} -cleanup clean -result {1 1 0}

test written-10 {a missing report fails the merged library too} -body {
    set root [project sg13g2_inv_1 ""]
    lassign [prodera $root merge typ_1p20V_25C sg13g2_inv_1] status output
    list $status [string match "*sg13g2_inv_1.seed.md*" $output]
} -cleanup clean -result {1 1}

test written-11 {a report that holds only its header fails} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    file mkdir [file join $root reports typ_1p20V_25C]
    set handle [open [file join $root reports typ_1p20V_25C sg13g2_inv_1.seed.md] w]
    puts $handle "# Seed check of sg13g2_inv_1 at typ_1p20V_25C"
    close $handle
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "*sg13g2_inv_1.seed.md holds no verdict" $output]
} -cleanup clean -result {1 1}

test written-12 {with a report and no seed row every sigma is written} -body {
    set text [written sg13g2_inv_1 "prodera-plan:other   a test row"]
    list [groups $text cell_rise] [groups $text cell_fall] [groups $text rise_transition] [groups $text fall_transition]
} -cleanup clean -result {1 1 1 1}

test written-18 {a report without one table's verdict fails and names the table} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1 {} [list prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/fall_transition]
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "*has no verdict for prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/fall_transition" $output]
} -cleanup clean -result {1 1}

test written-19 {an unknown verdict or a garbled row fails} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1 [list $inv_rise "passed"]
    set unknown [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    set path [file join $root reports typ_1p20V_25C sg13g2_inv_1.seed.md]
    set handle [open $path a]
    puts $handle "| sg13g2_inv_1 A to Y combinational cell_rise | pass |"
    close $handle
    record $root sg13g2_inv_1
    set handle [open $path a]
    puts $handle "| sg13g2_inv_1 A to Y combinational cell_rise | pass |"
    close $handle
    set garbled [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    list [lindex $unknown 0] [string match "*gives $inv_rise the verdict \"passed\", which is none of *" [lindex $unknown 1]] \
        [lindex $garbled 0] [string match "*is no row of a table's verdict*" [lindex $garbled 1]]
} -cleanup clean -result {1 1 1 1}

test written-20 {a seed row of a table that passes fails, and so does a verdict for a table the model lacks} -body {
    set root [project sg13g2_inv_1 "$inv_rise   a test row"]
    record $root sg13g2_inv_1
    set stale [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1
    set handle [open [file join $root reports typ_1p20V_25C sg13g2_inv_1.seed.md] a]
    puts $handle "| sg13g2_inv_1 A to Y combinational cell_rise | `${inv_rise}_x` | pass | 9 |"
    close $handle
    set extra [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    list [lindex $stale 0] [string match "*passes $inv_rise, and signoff/pending still lists it" [lindex $stale 1]] \
        [lindex $extra 0] [string match "*gives a verdict for ${inv_rise}_x, which the model of sg13g2_inv_1 does not hold" [lindex $extra 1]]
} -cleanup clean -result {1 1 1 1}

puts "written: failed tables"

# A copy of the code with the synthetic sample record of sg13g2_inv_1 and a
# pending list, three draws of cell_fall at one point taken out
proc planted {pending} {
    set root [scratch]
    foreach folder {bin lib cells} {
        file copy [file join [file dirname $::prodera_tests] $folder] [file join $root $folder]
    }
    file mkdir [file join $root signoff]
    set handle [open [file join $root signoff pending] w]
    puts $handle $pending
    close $handle
    sample_record $root
    set path [file join $root build run typ_1p20V_25C-sg13g2_inv_1-sample-A-5 results.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^k[567]\.d\.a_rise\.Y\.delay@0\.5@0\.05 } $line]} {
            puts $handle $line
        }
    }
    close $handle
    return $root
}

set inv_fall prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_fall

test written-26 {committed statistics that differ from the checked ones, or are missing, fail} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1
    set path [file join $root reports typ_1p20V_25C sg13g2_inv_1.B.stats]
    set handle [open $path a]
    puts $handle "set A"
    close $handle
    set changed [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    record $root sg13g2_inv_1
    file delete [file join $root reports typ_1p20V_25C sg13g2_inv_1.A.stats]
    set missing [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C]
    list [lindex $changed 0] [string match "*the values of reports/typ_1p20V_25C/sg13g2_inv_1.B.stats differ from those that *" [lindex $changed 1]] \
        [lindex $missing 0] [string match "*names the statistics reports/typ_1p20V_25C/sg13g2_inv_1.A.stats of seed set A, which are not committed*" [lindex $missing 1]]
} -cleanup clean -result {1 1 1 1}

test written-27 {a comment line of a statistics file does not count in its hash} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1
    set path [file join $root reports typ_1p20V_25C sg13g2_inv_1.A.stats]
    set handle [open $path a]
    puts $handle "# written again at another commit"
    close $handle
    lindex [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] 0
} -cleanup clean -result 0

test written-28 {a report that names no statistics fails} -body {
    set root [project sg13g2_inv_1 "prodera-plan:other   a test row"]
    record $root sg13g2_inv_1
    set path [file join $root reports typ_1p20V_25C sg13g2_inv_1.seed.md]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [regsub -all -line {^\| B \|.*$} $text {}]
    close $handle
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "*sg13g2_inv_1.seed.md names no statistics file of seed set B" $output]
} -cleanup clean -result {1 1}

test written-21 {three draws without a value fail the fit while the table is not listed} -body {
    set root [planted "prodera-plan:other   a test row"]
    lassign [prodera $root fit sg13g2_inv_1 typ_1p20V_25C A all sg13g2_inv_1] status output
    list $status [string match "*FAIL $inv_fall: the table failed in the model of seed set A and is not on signoff/pending*" $output] \
        [string match "*3 samples have no value at 0.5, 0.05*" $output] \
        [file exists [file join $root build char typ_1p20V_25C sg13g2_inv_1.A.tcl]]
} -cleanup clean -result {1 1 1 0}

test written-22 {a listed failed table keeps its nominal table without its Monte Carlo groups} -body {
    set root [planted "$inv_fall   a test row"]
    lassign [prodera $root fit sg13g2_inv_1 typ_1p20V_25C A all sg13g2_inv_1] status
    set model [::prodera::model::load [file join $root build char typ_1p20V_25C sg13g2_inv_1.A.tcl]]
    set lost [lindex [dict get $model failed] 0]
    record $root sg13g2_inv_1 [list $inv_fall "no value"]
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] written
    set text [library $root sg13g2_inv_1]
    list $status [dict get $lost verdict] [llength [dict get $model failed]] $written \
        [regexp -all {cell_fall \(} $text] [groups $text cell_fall] [regexp -all {ocv_mean_shift_cell_fall} $text] \
        [groups $text cell_rise] [groups $text fall_transition] [regexp -all {ocv_mean_shift_cell_rise} $text]
} -cleanup clean -result {0 {no value} 1 0 1 0 0 1 1 1}

test written-23 {the writer fails on a failed table without its row, whatever the report says} -body {
    set root [planted "$inv_fall   a test row"]
    prodera $root fit sg13g2_inv_1 typ_1p20V_25C A all sg13g2_inv_1
    set handle [open [file join $root signoff pending] w]
    puts $handle "prodera-plan:other   a test row"
    close $handle
    record $root sg13g2_inv_1
    lassign [prodera $root liberty sg13g2_inv_1 typ_1p20V_25C] status output
    list $status [string match "*cell_fall failed in the model (3 samples have no value at 0.5, 0.05*signoff/pending has no row $inv_fall*" $output]
} -cleanup clean -result {1 1}

puts "written: seed check command"

test written-13 {seed-check of models without tables fails and leaves no report} -body {
    set root [project sg13g2_inv_1 ""]
    set folder [file join $root build char typ_1p20V_25C]
    foreach set {A B} {
        ::prodera::model::save [dict replace [synthetic_model sg13g2_inv_1] set $set tables {}] [file join $folder sg13g2_inv_1.$set.tcl]
    }
    lassign [prodera $root seed-check typ_1p20V_25C sg13g2_inv_1 delay] status output
    list $status $output [file exists [file join $folder sg13g2_inv_1.seed.md]]
} -cleanup clean -result {1 {prodera: the model of seed set A of sg13g2_inv_1 holds no table} 0}

# Models of the inverter with equal point-by-point sigma tables on a 3 by
# 3 index that is their own grid, whose chance of a false fail is 32.6 %
# each by the grid-point product
proc chance_models {root} {
    set folder [file join $root build char typ_1p20V_25C]
    set rows {{0.002 0.004 0.010} {0.006 0.008 0.020} {0.012 0.016 0.030}}
    set index {{0.0186 0.5 2.5074} {0.001 0.05 0.3}}
    set variance [lmap row $rows {lmap value $row {expr {$value * $value}}}]
    set fit [dict create form points index1 [lindex $index 0] index2 [lindex $index 1] variance $variance \
        kurtosis [lrepeat 3 {3.0 3.0 3.0}] samples 100 accepted 1 chi2 "" limit "" dof ""]
    set tables [lmap name {cell_rise cell_fall} {
        dict create kind delay arc 0 index delay table $name sigma $rows fit $fit shift_table [lrepeat 3 {0.0 0.0 0.0}]
    }]
    foreach set {A B} {
        ::prodera::model::save [dict create name sg13g2_inv_1 set $set samples 100 base 1 fits 4 \
            indexes [list delay $index] tables $tables failed {} \
            statistics [dict create file reports/typ_1p20V_25C/sg13g2_inv_1.$set.stats hash [string repeat 0 64]]] \
            [file join $folder sg13g2_inv_1.$set.tcl]
    }
    return $folder
}

test written-14 {a table over the 2 % chance that is not on the pending list fails the seed check} -body {
    set root [project sg13g2_inv_1 "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_rise   a test row"]
    set folder [chance_models $root]
    lassign [prodera $root seed-check typ_1p20V_25C sg13g2_inv_1 delay] status output
    # The grid-point product is 32.6 % a table; the index is the grid, and
    # the simulated chance adds the mean shift's rule to it
    regexp {cell_fall: the simulated chance of a false fail, ([0-9.]+) %, is over 2 %} $output -> simulated
    list $status [regexp -all {FAIL prodera-plan:chance/} $output] [expr {$simulated > 29.0 && $simulated < 45.0}] \
        [string match "*2 of 2 tables with a simulated chance of a false fail over 2 %; the expected number of false misses, the sum of the simulated chances, is 0.*" $output] \
        [regexp -all {\| 32\.6 % \|} $output]
} -cleanup clean -result {1 1 1 1 2}

test written-15 {with both tables on the pending list the seed check passes and writes its report} -body {
    set root [project sg13g2_inv_1 [join {
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_rise   a test row"
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_fall   a test row"} \n]]
    set folder [chance_models $root]
    lassign [prodera $root seed-check typ_1p20V_25C sg13g2_inv_1 delay] status output
    list $status [regexp {FAIL} $output] [file exists [file join $folder sg13g2_inv_1.seed.md]]
} -cleanup clean -result {0 0 1}

test written-24 {the seed report gives every table its key and verdict, as the writer reads them} -body {
    set root [project sg13g2_inv_1 [join {
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_rise   a test row"
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_fall   a test row"} \n]]
    set folder [chance_models $root]
    lassign [prodera $root seed-check typ_1p20V_25C sg13g2_inv_1 delay] status
    list $status [::prodera::seed::verdicts [file join $folder sg13g2_inv_1.seed.md]]
} -cleanup clean -result [list 0 [list $inv_rise pass $inv_fall pass]]

test written-25 {a seed row of a table that passes fails the seed check} -body {
    set root [project sg13g2_inv_1 [join [list \
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_rise   a test row" \
        "prodera-plan:chance/sg13g2_inv_1/A-Y-combinational/cell_fall   a test row" \
        "$inv_fall   a test row"] \n]]
    set folder [chance_models $root]
    lassign [prodera $root seed-check typ_1p20V_25C sg13g2_inv_1 delay] status output
    list $status [string match "*FAIL $inv_fall: the table passes the seed check, so its row must leave signoff/pending*" $output]
} -cleanup clean -result {1 1}

cleanupTests
