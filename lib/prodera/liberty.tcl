# Liberty writer

package require prodera::kit
package require prodera::measure
package require prodera::model

namespace eval ::prodera::liberty {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Commit of the code and inputs that a generated file was written from
#
# The code is bin/, lib/, decks/ and the cell descriptions; inputs are the
# other project files that the generator read, relative to the root. A file
# that the generator writes is never among them, so that its own outputs
# (an index under cells/index/, the statistics that a seed report follows)
# do not mark it.
proc ::prodera::liberty::commit {{inputs {}}} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        return "no commit"
    }
    set paths [list bin lib decks {*}[lmap path [lsort [glob -nocomplain -directory [file join $root cells] -type f *.tcl]] {
        file join cells [file tail $path]
    }]]
    lappend paths {*}$inputs
    if {[catch {exec git -C $root status --porcelain --untracked-files=no -- {*}$paths} changes]} {
        return -code error -errorcode {PRODERA GIT} "git status of the generator's code and inputs failed: $changes"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Format a number for Liberty
proc ::prodera::liberty::number {value} {
    return [format %.6g $value]
}

# A values attribute, one quoted row a line
proc ::prodera::liberty::values {rows indent} {
    set lines [lmap row $rows {
        string cat {"} [join [lmap value $row {number $value}] ", "] {"}
    }]
    return "${indent}values ( \\\n${indent}  [join $lines ", \\\n${indent}  "] \\\n${indent});"
}

# Library header from the kit's Liberty file of the corner
#
# Units, thresholds, nom_* and default_* limits are the kit's, written back
# unchanged. The kit's files have no voltage_map, so the supply comes from
# prodera's corner table.
proc ::prodera::liberty::header {corner name comment} {
    set kit [::prodera::kit::header $corner]
    set entry [::prodera::kit::corner $corner]
    set lines [list "/*" {*}[lmap line [split $comment \n] {string cat " " $line}] "*/" "library ($name) \{"]
    foreach pair [dict get $kit attributes] {
        lassign $pair key value
        if {$key eq "default_operating_conditions"} {
            continue
        }
        lappend lines "  $key : $value;"
    }
    lassign [dict get $kit capacitive_load_unit] count unit
    lappend lines "  capacitive_load_unit ($count, $unit);"
    lappend lines "  voltage_map (VDD, [number [dict get $entry vdd]]);"
    lappend lines "  voltage_map (VSS, 0);"
    set conditions [dict get $kit operating_conditions]
    lappend lines "  operating_conditions ([dict get $conditions name]) \{"
    foreach key {process temperature voltage} {
        lappend lines "    $key : [dict get $conditions $key];"
    }
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : [dict get $conditions name];"
    return [join $lines \n]
}

# Table templates of a model
proc ::prodera::liberty::templates {model} {
    set lines {}
    set name [dict get $model name]
    dict for {key index} [dict get $model indexes] {
        lassign $index index1 index2
        if {$key eq "delay"} {
            set variables {input_net_transition total_output_net_capacitance}
        } else {
            set variables {constrained_pin_transition related_pin_transition}
        }
        lappend lines "  lu_table_template ([template $model $key]) \{"
        lappend lines "    variable_1 : [lindex $variables 0];"
        lappend lines "    variable_2 : [lindex $variables 1];"
        lappend lines "    index_1 (\"[join [lmap value $index1 {number $value}] {, }]\");"
        lappend lines "    index_2 (\"[join [lmap value $index2 {number $value}] {, }]\");"
        lappend lines "  \}"
    }
    return [join $lines \n]
}

# Template name of an index of a model
proc ::prodera::liberty::template {model key} {
    return prodera_[dict get $model name]_$key
}

# Mean and sigma groups of one table
proc ::prodera::liberty::table {model table indent} {
    set template [template $model [dict get $table index]]
    set name [dict get $table table]
    set lines [list "$indent$name ($template) \{" [values [dict get $table mean] "$indent  "] "$indent\}"]
    # Write the mean shift only with its sigma, and the sigma only with its shift
    if {[llength [dict get $table shift_table]] && [llength [dict get $table sigma]]} {
        lappend lines "${indent}ocv_mean_shift_$name ($template) \{" \
            [values [dict get $table shift_table] "$indent  "] "$indent\}" \
            "${indent}ocv_sigma_$name ($template) \{" "$indent  sigma_type : early_and_late;" \
            [values [dict get $table sigma] "$indent  "] "$indent\}"
    }
    return $lines
}

# Cell group of a model; tables that failed are left out
proc ::prodera::liberty::cell {model} {
    set name [dict get $model name]
    set cell [::prodera::measure::cell $name]
    set corner [dict get $model corner]
    set tables [dict get $model tables]
    set lines [list "  cell ($name) \{" "    area : [number [dict get $model area]];"]
    if {[dict exists $cell attributes]} {
        dict for {key value} [dict get $cell attributes] {
            lappend lines "    $key : \"$value\";"
        }
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    set group [dict get $cell group]
    set clocks {}
    if {[llength $group]} {
        lassign $group kind variables attributes
        lappend lines "    $kind ([join $variables {, }]) \{"
        dict for {key value} $attributes {
            lappend lines "      $key : \"$value\";"
        }
        lappend lines "    \}"
        foreach key {clocked_on enable} {
            if {[dict exists $attributes $key]} {
                lappend clocks [dict get $attributes $key]
            }
        }
    }
    if {[dict exists $cell pins]} {
        dict for {pin attributes} [dict get $cell pins] {
            if {[dict exists $attributes clock] && [dict get $attributes clock] eq "true"} {
                lappend clocks $pin
            }
        }
    }
    if {[dict exists $cell internal]} {
        foreach pin [dict get $cell internal] {
            lappend lines "    pin ($pin) \{" "      direction : internal;" "      internal_node : \"$pin\";" "    \}"
        }
    }

    # Write inputs with their capacitance and constraints
    set timings 0
    set maximum [lindex [dict get $model indexes delay] 0 end]
    foreach pin [dict get $cell inputs] {
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        if {$pin in $clocks} {
            lappend lines "      clock : true;"
        }
        lappend lines {*}[PinAttributes $cell $pin]
        set capacitance [dict get $model capacitance $pin]
        set rise [dict get $capacitance rise_capacitance]
        set fall [dict get $capacitance fall_capacitance]
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number $maximum];"
        set number 0
        foreach arc [dict get $cell constraints] {
            if {[dict get $arc pin] eq $pin} {
                set mine [Tables $model constraint $number]
                if {[llength $mine]} {
                    incr timings
                    lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related]\";" \
                        "        timing_type : [dict get $arc type];"
                    foreach table $mine {
                        lappend lines {*}[table $model $table "        "]
                    }
                    lappend lines "      \}"
                }
            }
            incr number
        }
        lappend lines "    \}"
    }

    # Write outputs with their arcs
    set heaviest [lindex [dict get $model indexes delay] 1 end]
    foreach pin [dict get $cell outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;"
        if {[dict exists $cell functions $pin]} {
            lappend lines "      function : \"[dict get $cell functions $pin]\";"
        }
        lappend lines {*}[PinAttributes $cell $pin] \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      max_capacitance : [number $heaviest];"
        set number 0
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc pin] eq $pin} {
                set mine [Tables $model delay $number]
                if {[llength $mine]} {
                    incr timings
                    lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related]\";" \
                        "        timing_sense : [dict get $arc sense];" "        timing_type : [dict get $arc type];"
                    foreach key {when sdf_cond} {
                        if {[dict exists $arc $key]} {
                            lappend lines "        $key : \"[dict get $arc $key]\";"
                        }
                    }
                    foreach table $mine {
                        lappend lines {*}[table $model $table "        "]
                    }
                    lappend lines "      \}"
                }
            }
            incr number
        }
        lappend lines "    \}"
    }

    # Refuse a cell that lost every arc
    if {!$timings} {
        return -code error -errorcode {PRODERA LIBERTY} "cell $name has no timing group: the model holds [llength $tables] tables and [llength [dict get $model failed]] failures"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Attribute lines of a pin from the cell's pins entry: true stays bare,
# every other value is quoted
proc ::prodera::liberty::PinAttributes {cell pin} {
    set lines {}
    if {![dict exists $cell pins $pin]} {
        return $lines
    }
    dict for {key value} [dict get $cell pins $pin] {
        if {$key eq "clock"} {
            continue
        }
        if {$value eq "true"} {
            lappend lines "      $key : true;"
        } else {
            lappend lines "      $key : \"$value\";"
        }
    }
    return $lines
}

# Tables of one arc, or none when one of its tables has no nominal table
#
# A table whose Monte Carlo samples or sigma fit failed keeps its nominal
# table without its ocv groups, and so does a table that missed the seed
# check or a direct run off the grid (scope sigma); the arc's other tables
# keep theirs. A table without a nominal table takes its whole arc out of
# the library, since an arc with a delay but no matching transition
# misleads.
proc ::prodera::liberty::Tables {model kind number} {
    set bare {}
    set kept {}
    foreach failed [dict get $model failed] {
        if {[dict get $failed kind] eq $kind && [dict get $failed arc] == $number} {
            if {[SigmaOnly $failed]} {
                lappend bare [dict get $failed table]
            } elseif {[dict exists $failed mean]} {
                lappend kept [dict create kind $kind arc $number index [dict get $failed index] \
                    table [dict get $failed table] mean [dict get $failed mean] shift_table {} sigma {}]
            } else {
                return {}
            }
        }
    }
    set found {}
    foreach table [dict get $model tables] {
        if {[dict get $table kind] eq $kind && [dict get $table arc] == $number} {
            if {[dict get $table table] in $bare} {
                dict set table sigma {}
            }
            lappend found $table
        }
    }
    return [lsort -command Order [concat $found $kept]]
}

# Order of the tables of an arc, as the model lists them
proc ::prodera::liberty::Order {a b} {
    set names {cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint}
    return [expr {[lsearch -exact $names [dict get $a table]] - [lsearch -exact $names [dict get $b table]]}]
}

# Whether a failure takes out a table's ocv_sigma group alone (scope sigma)
proc ::prodera::liberty::SigmaOnly {failed} {
    return [expr {[dict exists $failed scope] && [dict get $failed scope] eq "sigma"}]
}

# Comment at the top of a written file
proc ::prodera::liberty::comment {models corner} {
    set first [lindex $models 0]
    set entry [::prodera::kit::corner $corner]
    set kit [::prodera::kit::corner $corner]
    set inputs [list signoff/pending]
    foreach model $models {
        set name [dict get $model name]
        lappend inputs [file join reports $corner $name.seed.md] [file join cells index $name.$corner.tcl]
    }
    set lines [list \
        "Written by bin/prodera (prodera commit [commit $inputs]) from its own ngspice runs of" \
        "the kit's transistor netlists at $corner ([dict get $entry section], [dict get $entry vdd] V, [dict get $entry temp] C)." \
        "Units, thresholds, nom_* and default_* limits are copied from the header of" \
        "the kit's [dict get $kit liberty]. That file has no voltage_map, so" \
        "voltage_map comes from prodera's corner table." \
        "cell_*, *_transition and *_constraint tables: nominal run. ocv_mean_shift" \
        "tables: Monte Carlo mean less nominal, fitted over the sigma grid." \
        "ocv_sigma tables: seed set [dict get $first set] (seed base [dict get $first base]), [dict get $first samples] samples of" \
        "[dict get $entry mismatch_section], one fresh mismatch draw a measured point, with:"]
    dict for {parameter value} [dict get $first mismatch] {
        lappend lines "  $parameter = $value"
    }
    foreach model $models {
        foreach failed [dict get $model failed] {
            set what [expr {[SigmaOnly $failed] ? "the ocv_mean_shift and ocv_sigma tables of "
                : [dict exists $failed mean] ? "the ocv_mean_shift and ocv_sigma tables of " : ""}]
            lappend lines "Left out: $what[dict get $failed label]: [dict get $failed reason]"
        }
    }
    return [join $lines \n]
}

# Whole library of models at one corner
proc ::prodera::liberty::library {models corner name} {
    set parts [list [header $corner $name [comment $models $corner]]]
    foreach model $models {
        lappend parts [templates $model]
    }
    foreach model $models {
        lappend parts [cell $model]
    }
    lappend parts "\}"
    return "[join $parts \n]\n"
}

# Write a library file
proc ::prodera::liberty::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

package provide prodera::liberty 0.1
