# Liberty writer tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::liberty

# Remember the environment
set saved_environment {}
foreach name {PDK PDK_ROOT} {
    if {[info exists env($name)]} {
        dict set saved_environment $name $env($name)
    }
}
set scratch_folders {}

# Put PDK and PDK_ROOT back
proc restore_environment {} {
    global env saved_environment
    foreach name {PDK PDK_ROOT} {
        if {[dict exists $saved_environment $name]} {
            set env($name) [dict get $saved_environment $name]
        } else {
            unset -nocomplain env($name)
        }
    }
}

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-liberty]
    file delete $path
    file mkdir $path
    lappend ::scratch_folders $path
    return $path
}

# Delete the scratch folders and undo the environment
proc clean {} {
    foreach path $::scratch_folders {
        file delete -force $path
    }
    set ::scratch_folders {}
    restore_environment
}

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a library of models into a scratch folder
proc write_library {work models} {
    set path [file join $work prodera_test.lib]
    spill $path [::prodera::liberty::library $models typ_1p20V_25C prodera_test]
    return $path
}

# Read a library in OpenSTA and return its messages
proc sta_read {work path} {
    set script [file join $work read.tcl]
    spill $script "read_liberty $path\nputs \"lib cells \[llength \[get_lib_cells */*\]\]\"\n"
    return [exec sta -no_init -exit $script 2>@1]
}

# Numbers of one table group
proc group_numbers {text name} {
    set start [string first "        $name (" $text]
    if {$start < 0} {
        return "no $name group"
    }
    set end [string first "        \}" $text $start]
    set body [string range $text $start $end]
    set body [string range $body [string first "values" $body] end]
    return [regexp -all -inline {[-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?} $body]
}

# Rows of a table of the model, flattened
proc model_rows {model name field} {
    foreach table [dict get $model tables] {
        if {[dict get $table table] eq $name} {
            return [lmap value [concat {*}[dict get $table $field]] {format %.6g $value}]
        }
    }
}

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Lines of one pin group of a written cell
proc pin_text {text cell pin} {
    set start [string first "  cell ($cell) \{" $text]
    set start [string first "    pin ($pin) \{" $text $start]
    if {$start < 0} {
        return ""
    }
    set end [string first "\n    \}" $text $start]
    return [string range $text $start $end]
}

# The synthetic latch with its D to Q arc failed at cell_fall
proc latch_failed_model {} {
    set latch [synthetic_model sg13g2_dlhrq_1]
    dict set latch tables [lmap table [dict get $latch tables] {
        if {[dict get $table kind] eq "delay" && [dict get $table arc] == 1 && [dict get $table table] eq "cell_fall"} continue
        set table
    }]
    dict set latch failed [list [dict create arc 1 kind delay table cell_fall \
        label "sg13g2_dlhrq_1 D to Q combinational cell_fall" \
        reason "variance fit rejected: chi-square 41.3 over the limit 36.1 (4 degrees of freedom)"]]
    return $latch
}

# Read the synthetic models
source [file join [file dirname [info script]] cases synthetic_model.tcl]
package require prodera::model
set model [source [file join [file dirname [info script]] cases liberty_model.tcl]]

# Drop cell_fall from the model as a failed fit, which takes the
# inverter's only arc
set failed_model $model
dict set failed_model tables [lmap table [dict get $model tables] {
    if {[dict get $table table] eq "cell_fall"} continue
    set table
}]
dict set failed_model failed [list [dict create arc 0 kind delay table cell_fall \
    label "sg13g2_inv_1 A to Y combinational cell_fall" \
    reason "variance fit rejected: chi-square 41.3 over the limit 36.1 (4 degrees of freedom)"]]

# Mark rise_transition as a table that missed the seed check
set seed_model $model
dict set seed_model failed [list [dict create arc 0 kind delay table rise_transition \
    label "sg13g2_inv_1 A to Y combinational rise_transition" \
    reason "seed check: 2 entries past the bound, worst ratio 1.212 at 2.5074, 0.039" scope sigma]]

# Test the values attribute
puts "liberty: values"

test liberty-values-1 {rows to 6 significant digits} -body {
    ::prodera::liberty::values {{1 2.123456789 3e-5} {0.1 1234567.8 -0.000123456789}} "  "
} -result "  values ( \\\n    \"1, 2.12346, 3e-05\", \\\n    \"0.1, 1.23457e+06, -0.000123457\" \\\n  );"

# Test the written text
puts "liberty: text"

test liberty-text-1 {header and LVF groups} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list $model] typ_1p20V_25C prodera_test]
    lmap pattern {
        "library (prodera_test) \{"
        "voltage_map (VDD, 1.2);"
        "voltage_map (VSS, 0);"
        "pg_pin (VDD)"
        "pg_pin (VSS)"
        "time_unit : \"1ns\";"
        "ocv_mean_shift_cell_rise (prodera_sg13g2_inv_1_delay)"
        "ocv_sigma_cell_rise (prodera_sg13g2_inv_1_delay)"
        "sigma_type : early_and_late;"
        "ocv_sigma_fall_transition (prodera_sg13g2_inv_1_delay)"
    } {
        expr {[string first $pattern $text] >= 0}
    }
} -cleanup clean -result {1 1 1 1 1 1 1 1 1 1}

test liberty-text-2 {time unit from the kit header} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list $model] typ_1p20V_25C prodera_test]
    set attributes [dict create {*}[concat {*}[dict get [::prodera::kit::header typ_1p20V_25C] attributes]]]
    set unit [dict get $attributes time_unit]
    list $unit [expr {[string first "time_unit : $unit;" $text] >= 0}]
} -cleanup clean -result {{"1ns"} 1}

test liberty-text-3 {cell_rise values in row order} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list $model] typ_1p20V_25C prodera_test]
    list [expr {[group_numbers $text cell_rise] eq [model_rows $model cell_rise mean]}] \
        [expr {[group_numbers $text ocv_mean_shift_cell_rise] eq [model_rows $model cell_rise shift_table]}] \
        [expr {[group_numbers $text ocv_sigma_cell_rise] eq [model_rows $model cell_rise sigma]}] \
        [lrange [group_numbers $text cell_rise] 0 2]
} -cleanup clean -result {1 1 1 {0.0231 0.1452 0.7873}}

test liberty-text-4 {an arc with a failed table is left out whole and named} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list [latch_failed_model]] typ_1p20V_25C prodera_test]
    set comment [string range $text 0 [string first "*/" $text]]
    set q [pin_text $text sg13g2_dlhrq_1 Q]
    list [regexp -all {related_pin : "D";} $q] [regexp -all {related_pin : "GATE";} $q] \
        [regexp -all {\scell_fall \(} $q] [regexp -all {ocv_sigma_cell_rise \(} $q] \
        [expr {[string first "Left out: sg13g2_dlhrq_1 D to Q combinational cell_fall: variance fit rejected" $comment] >= 0}]
} -cleanup clean -result {0 1 1 1 1}

test liberty-text-5 {a seed check miss loses its sigma and mean shift alone and is named} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list $seed_model] typ_1p20V_25C prodera_test]
    set comment [string range $text 0 [string first "*/" $text]]
    list [expr {[string first "rise_transition (" $text] >= 0}] \
        [expr {[string first "ocv_mean_shift_rise_transition" $text] >= 0}] \
        [string first "ocv_sigma_rise_transition" $text] \
        [expr {[string first "ocv_sigma_cell_rise" $text] >= 0}] \
        [expr {[string first "ocv_sigma_fall_transition" $text] >= 0}] \
        [expr {[string first "Left out: the ocv_mean_shift and ocv_sigma tables of sg13g2_inv_1 A to Y combinational rise_transition: seed check" $comment] >= 0}]
} -cleanup clean -result {1 0 -1 1 1 1}

test liberty-text-6 {a cell whose only arc failed is refused by name} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    failure {::prodera::liberty::library [list $failed_model] typ_1p20V_25C prodera_test}
} -cleanup clean -result {{PRODERA LIBERTY} {cell sg13g2_inv_1 has no timing group: the model holds 3 tables and 1 failures}}

test liberty-text-7 {a model without tables is refused by name} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    failure {::prodera::liberty::library [list [dict replace $model tables {}]] typ_1p20V_25C prodera_test}
} -cleanup clean -result {{PRODERA LIBERTY} {cell sg13g2_inv_1 has no timing group: the model holds 0 tables and 0 failures}}

test liberty-text-8 {a library refuses a cell without timing among others} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    lindex [failure {::prodera::liberty::library [list [latch_failed_model] [dict replace $model tables {}]] typ_1p20V_25C prodera_test}] 0
} -cleanup clean -result {PRODERA LIBERTY}

# Test the library in OpenSTA and Yosys
puts "liberty: readers"

test liberty-sta-1 {OpenSTA reads the library} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set output [sta_read $work [write_library $work [list $model]]]
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [regexp -line {^lib cells 1$} $output]
} -cleanup clean -result {{} 1}

test liberty-sta-2 {OpenSTA reads a library with a failed D to Q fit without warning} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set output [sta_read $work [write_library $work [list [latch_failed_model]]]]
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [regexp -line {^lib cells 1$} $output]
} -cleanup clean -result {{} 1}

test liberty-sta-3 {OpenSTA reads a library with a sigma left out by the seed check without warning} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set output [sta_read $work [write_library $work [list $seed_model]]]
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [regexp -line {^lib cells 1$} $output]
} -cleanup clean -result {{} 1}

test liberty-yosys-1 {Yosys reads the library} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set path [write_library $work [list $model]]
    exec yosys -q -p "read_liberty -lib $path" 2>@1
} -cleanup clean -result {}

# Test the latch, the clock gate and the scan flip-flop
puts "liberty: cells"

test liberty-cells-1 {the clock gate's statetable, internal node and pin attributes} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list [synthetic_model sg13g2_slgcp_1]] typ_1p20V_25C prodera_test]
    set gclk [pin_text $text sg13g2_slgcp_1 GCLK]
    list [expr {[string first "clock_gating_integrated_cell : \"latch_posedge_precontrol\";" $text] >= 0}] \
        [expr {[string first "statetable (\"CLK GATE SCE\", \"int_GATE\")" $text] >= 0}] \
        [expr {[string first "direction : internal;" [pin_text $text sg13g2_slgcp_1 int_GATE]] >= 0}] \
        [expr {[string first "clock : true;" [pin_text $text sg13g2_slgcp_1 CLK]] >= 0}] \
        [expr {[string first "clock_gate_clock_pin : true;" [pin_text $text sg13g2_slgcp_1 CLK]] >= 0}] \
        [expr {[string first "clock_gate_enable_pin : true;" [pin_text $text sg13g2_slgcp_1 GATE]] >= 0}] \
        [expr {[string first "clock_gate_test_pin : true;" [pin_text $text sg13g2_slgcp_1 SCE]] >= 0}] \
        [expr {[string first "state_function : \"CLK * int_GATE\";" $gclk] >= 0}] \
        [string first "function :" [string map {state_function state} $gclk]] \
        [regexp -all {timing_type : setup_rising;} $text] [regexp -all {timing_type : hold_rising;} $text]
} -cleanup clean -result {1 1 1 1 1 1 1 1 -1 2 2}

test liberty-cells-2 {the latch group and its falling-edge constraints} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list [synthetic_model sg13g2_dlhrq_1]] typ_1p20V_25C prodera_test]
    list [expr {[string first "latch (IQ, IQN) \{" $text] >= 0}] \
        [expr {[string first "enable : \"GATE\";" $text] >= 0}] \
        [expr {[string first "data_in : \"D\";" $text] >= 0}] \
        [expr {[string first "clock : true;" [pin_text $text sg13g2_dlhrq_1 GATE]] >= 0}] \
        [string first "clock : true;" [pin_text $text sg13g2_dlhrq_1 D]] \
        [regexp -all {timing_type : setup_falling;} [pin_text $text sg13g2_dlhrq_1 D]] \
        [regexp -all {timing_type : hold_falling;} [pin_text $text sg13g2_dlhrq_1 D]] \
        [regexp -all {timing_type : combinational;} [pin_text $text sg13g2_dlhrq_1 Q]] \
        [regexp -all {timing_type : rising_edge;} [pin_text $text sg13g2_dlhrq_1 Q]]
} -cleanup clean -result {1 1 1 1 -1 1 1 1 1}

test liberty-cells-3 {the scan flip-flop's arcs of both scan modes} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set text [::prodera::liberty::library [list [synthetic_model sg13g2_sdfbbp_1]] typ_1p20V_25C prodera_test]
    set q [pin_text $text sg13g2_sdfbbp_1 Q]
    list [regexp -all {when : "!SCE";} $q] [regexp -all {when : "SCE";} $q] \
        [regexp -all {sdf_cond : "SCE == 1'b1";} $q] \
        [expr {[string first "next_state : \"(SCE*SCD)+(!SCE*D)\";" $text] >= 0}] \
        [expr {[string first "preset : \"!SET_B\";" $text] >= 0}] \
        [regexp -all {timing_type : setup_rising;} [pin_text $text sg13g2_sdfbbp_1 SCE]]
} -cleanup clean -result {1 1 1 1 1 1}

test liberty-cells-4 {a failed D to Q measurement leaves out that arc alone} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set model [synthetic_model sg13g2_dlhrq_1]
    dict set model failed [list [dict create arc 1 kind delay table cell_rise \
        label "sg13g2_dlhrq_1 D to Q combinational cell_rise" \
        reason "sample 7 seed 7003 delay d_q_rise 0.0186 0.001: no output crossing"]]
    set text [::prodera::liberty::library [list $model] typ_1p20V_25C prodera_test]
    set q [pin_text $text sg13g2_dlhrq_1 Q]
    list [regexp -all {related_pin : "D";} $q] [regexp -all {related_pin : "GATE";} $q] \
        [regexp -all {timing_type : setup_falling;} $text] [regexp -all {timing_type : hold_falling;} $text] \
        [expr {[string first "Left out: sg13g2_dlhrq_1 D to Q combinational cell_rise" $text] >= 0}]
} -cleanup clean -result {0 1 1 1 1}

test liberty-cells-5 {OpenSTA reads the three cells without warning} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set models [lmap name {sg13g2_slgcp_1 sg13g2_dlhrq_1 sg13g2_sdfbbp_1} {synthetic_model $name}]
    set output [sta_read $work [write_library $work $models]]
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [regexp -line {^lib cells 3$} $output]
} -cleanup clean -result {{} 1}

test liberty-cells-6 {Yosys reads the three cells} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set work [scratch]
    set models [lmap name {sg13g2_slgcp_1 sg13g2_dlhrq_1 sg13g2_sdfbbp_1} {synthetic_model $name}]
    exec yosys -q -p "read_liberty -lib [write_library $work $models]" 2>@1
} -cleanup clean -result {}

cleanupTests
