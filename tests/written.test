# Tests of the written model: the tables that the pending list leaves out

package require tcltest 2
namespace import ::tcltest::*
package require prodera::model

set ::env(PDK) ihp-sg13g2
set scratch_folders {}
source [file join [file dirname [info script]] cases synthetic_model.tcl]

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

# A copy of the project's code with one saved model and a pending list,
# and the Liberty file that bin/prodera liberty writes from them
proc written {name pending} {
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
    exec tclsh [file join $root bin prodera] liberty $name typ_1p20V_25C
    set handle [open [file join $root build liberty typ_1p20V_25C $name.lib]]
    set text [read $handle]
    close $handle
    return $text
}

# Number of sigma groups of a kind in a text
proc groups {text name} {
    regexp -all "ocv_sigma_$name \\(" $text
}

puts "written: pending rows"

test written-1 {a seed row on the pending list leaves that sigma out alone} -body {
    set text [written sg13g2_inv_1 "prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise   a test row"]
    list [groups $text cell_rise] [groups $text cell_fall] [regexp -all {cell_rise \(} $text] \
        [expr {[string first "stands in signoff/pending: a test row" $text] >= 0}]
} -cleanup clean -result {0 1 2 1}

test written-2 {a row of another table leaves nothing out} -body {
    set text [written sg13g2_inv_1 "prodera-plan:seed/sg13g2_inv_1/A-Y-combinational/cell_rise_x   a test row"]
    list [groups $text cell_rise] [groups $text cell_fall]
} -cleanup clean -result {1 1}

test written-3 {a row names one scan mode's arc by its when} -body {
    set text [written sg13g2_sdfbbp_1 "prodera-plan:seed/sg13g2_sdfbbp_1/CLK-Q-rising_edge-when-!SCE/cell_rise   a test row"]
    list [groups $text cell_rise] [expr {[string first "CLK to Q rising_edge when !SCE cell_rise: stands in signoff/pending" $text] >= 0}]
} -cleanup clean -result {3 1}

test written-4 {a row without the when matches neither scan mode} -body {
    set text [written sg13g2_sdfbbp_1 "prodera-plan:seed/sg13g2_sdfbbp_1/CLK-Q-rising_edge/cell_rise   a test row"]
    groups $text cell_rise
} -cleanup clean -result 4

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

cleanupTests
