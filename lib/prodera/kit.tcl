# IHP SG13G2 kit access

package require Tcl 8.6
package provide prodera::kit 0.1

namespace eval ::prodera::kit {
    namespace export home corners corner paths path header thresholds \
        mismatch mismatch_text area subckt nodes

    variable kit ihp-sg13g2

    # Define the corners
    variable corners [dict create \
        typ_1p20V_25C {
            process tt vdd 1.20 temp 25
            section mos_tt mismatch_section mos_tt_mismatch
            liberty sg13g2_stdcell_typ_1p20V_25C.lib
        } \
        slow_1p08V_125C {
            process ss vdd 1.08 temp 125
            section mos_ss mismatch_section mos_ss_mismatch
            liberty sg13g2_stdcell_slow_1p08V_125C.lib
        } \
        fast_1p32V_m40C {
            process ff vdd 1.32 temp -40
            section mos_ff mismatch_section mos_ff_mismatch
            liberty sg13g2_stdcell_fast_1p32V_m40C.lib
        }]

    # Place the kit files below home
    variable layout {
        spiceinit        libs.tech/ngspice/.spiceinit
        osdi             libs.tech/ngspice/osdi
        models           libs.tech/ngspice/models
        corner_library   libs.tech/ngspice/models/cornerMOSlv.lib
        mismatch_library libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
        spice            libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
        lef              libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        liberty          libs.ref/sg13g2_stdcell/lib
    }

    # Name the mismatch parameters
    variable mismatch_names {
        sg13g2_lv_nmos_delvto_mm sg13g2_lv_nmos_factuo_mm
        sg13g2_lv_nmos_dw_mm sg13g2_lv_nmos_dl_mm
        sg13g2_lv_pmos_delvto_mm sg13g2_lv_pmos_factuo_mm
        sg13g2_lv_pmos_dw_mm sg13g2_lv_pmos_dl_mm
    }

    # List the header attributes in output order
    variable unit_attributes {
        time_unit s voltage_unit V current_unit A
        pulling_resistance_unit ohm leakage_power_unit W
    }
    variable threshold_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable nominal_attributes {
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable default_attributes {
        default_cell_leakage_power default_fanout_load
        default_inout_pin_cap default_input_pin_cap default_output_pin_cap
        default_leakage_power_density default_max_capacitance
        default_max_fanout default_max_transition
        default_operating_conditions
    }
}

# Raise a kit error
proc ::prodera::kit::Fail {message} {
    return -level 2 -code error -errorcode {PRODERA KIT} $message
}

# Locate the kit
proc ::prodera::kit::home {} {
    variable kit
    global env

    # Check the kit name
    if {[info exists env(PDK)]} {
        if {$env(PDK) eq ""} {
            Fail "PDK is set but empty: prodera characterises $kit only; set PDK=$kit"
        }
        if {$env(PDK) ne $kit} {
            Fail "kit $env(PDK) is not supported: prodera characterises $kit only; set PDK=$kit"
        }
    }

    # Check the kit root
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set: set it to the directory that holds $kit"
    }
    if {![file isdirectory $env(PDK_ROOT)]} {
        Fail "PDK_ROOT $env(PDK_ROOT) is not a directory"
    }

    # Check the kit directory
    set directory [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $directory]} {
        Fail "kit directory $directory is missing (PDK_ROOT is $env(PDK_ROOT))"
    }
    return $directory
}

# List the corners
proc ::prodera::kit::corners {} {
    variable corners
    return $corners
}

# Look up one corner
proc ::prodera::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        Fail "corner $name is unknown: the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# List the kit files
proc ::prodera::kit::paths {} {
    variable layout
    set directory [home]
    set result [dict create]
    dict for {key relative} $layout {
        dict set result $key [file join $directory {*}[file split $relative]]
    }
    return $result
}

# Look up one kit file
proc ::prodera::kit::path {key} {
    variable layout
    if {![dict exists $layout $key]} {
        Fail "kit file $key is unknown: the kit files are [join [dict keys $layout] {, }]"
    }
    return [dict get [paths] $key]
}

# Open a kit file
proc ::prodera::kit::Open {file what} {
    if {![file isfile $file]} {
        Fail "$what $file is missing"
    }
    if {[catch {open $file r} channel]} {
        Fail "$what $file cannot be read: $channel"
    }
    return $channel
}

# Read a Liberty header as text
proc ::prodera::kit::HeaderText {file} {
    set channel [Open $file "Liberty file"]
    set lines {}
    set comment 0

    # Read up to the first cell
    # Comments are blanked in place so that line numbers stay true.
    while {[gets $channel line] >= 0} {
        set kept ""
        while {$line ne ""} {
            if {$comment} {
                set end [string first "*/" $line]
                if {$end < 0} {
                    set line ""
                } else {
                    set line [string range $line [expr {$end + 2}] end]
                    set comment 0
                }
            } else {
                set start [string first "/*" $line]
                if {$start < 0} {
                    append kept $line
                    set line ""
                } else {
                    append kept [string range $line 0 [expr {$start - 1}]]
                    set line [string range $line [expr {$start + 2}] end]
                    set comment 1
                }
            }
        }
        if {[regexp {^\s*cell\s*\(} $kept]} {
            break
        }
        lappend lines $kept
    }
    close $channel

    # Join continued lines
    set text [join $lines \n]
    regsub -all {\\\n} $text " \n" text
    return $text
}

# Split a Liberty header into statements
proc ::prodera::kit::Statements {file text} {
    set statements {}
    set depth 0
    set line 1
    set rest $text

    # Take one statement at a time
    while {[regexp {^(\s*)\S} $rest -> space]} {
        incr line [regexp -all \n $space]
        set rest [string range $rest [string length $space] end]
        if {[string index $rest 0] eq "\}"} {
            if {$depth == 0} {
                Fail "Liberty file $file has an unmatched \} at line $line"
            }
            incr depth -1
            lappend statements [list close $depth {} {} $line]
            set match "\}"
        } elseif {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{} $rest match name arguments]} {
            lappend statements [list open $depth $name [string trim $arguments] $line]
            incr depth
        } elseif {[regexp {^(\w+)\s*\(([^)]*)\)\s*;?} $rest match name arguments]} {
            lappend statements [list complex $depth $name [string trim $arguments] $line]
        } elseif {[regexp {^(\w+)\s*:((?:"[^"]*"|[^;"\n])*)(;|\n|$)} $rest match name value]} {
            lappend statements [list simple $depth $name [string trim $value] $line]
        } else {
            set shown [lindex [split $rest \n] 0]
            Fail "Liberty file $file cannot be read at line $line: $shown"
        }
        incr line [regexp -all \n $match]
        set rest [string range $rest [string length $match] end]
    }
    return $statements
}

# Remove Liberty quotes
proc ::prodera::kit::Bare {value} {
    if {[regexp {^"(.*)"$} $value -> inner]} {
        return $inner
    }
    return $value
}

# Check a Liberty number
proc ::prodera::kit::LibertyNumber {file name value} {
    set bare [Bare $value]
    if {![string is double -strict $bare]} {
        Fail "Liberty file $file has $name \"$bare\", which is not a number"
    }
    return $bare
}

# Read a Liberty unit
proc ::prodera::kit::UnitScale {file name value base} {
    set prefixes {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern "^(1|10|100)(k|m|u|n|p|f)?($base)\$"
    if {![regexp -nocase $pattern [Bare $value] -> count prefix]} {
        Fail "Liberty file $file has $name \"[Bare $value]\", which is not a unit of $base"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}

# Kit Liberty file of a corner
proc ::prodera::kit::liberty_file {corner} {
    return [file join [path liberty] [dict get [corner $corner] liberty]]
}

# Header attributes of the kit Liberty file of a corner
proc ::prodera::kit::header {corner} {
    variable unit_attributes
    variable threshold_attributes
    variable nominal_attributes
    variable default_attributes

    set file [liberty_file $corner]
    set statements [Statements $file [HeaderText $file]]
    set wanted [concat delay_model [dict keys $unit_attributes]  $threshold_attributes $nominal_attributes $default_attributes]

    # Collect library statements
    set library ""
    set found [dict create]
    set conditions [dict create]
    set group ""
    foreach statement $statements {
        lassign $statement kind depth name value line
        if {$kind eq "open" && $depth == 0 && $name eq "library"} {
            set library [Bare $value]
        } elseif {$kind eq "open" && $depth == 1} {
            set group [list $name [Bare $value]]
        } elseif {$kind eq "close" && $depth == 1} {
            set group ""
        } elseif {$depth == 1 && $name in $wanted && $kind eq "simple"} {
            if {[dict exists $found $name]} {
                Fail "Liberty file $file sets $name twice (line $line)"
            }
            if {$value eq ""} {
                Fail "Liberty file $file has no value for $name at line $line"
            }
            dict set found $name $value
        } elseif {$depth == 1 && $name eq "capacitive_load_unit" && $kind eq "complex"} {
            dict set found $name $value
        } elseif {$depth == 2 && $kind eq "simple" && [lindex $group 0] eq "operating_conditions"
                  && $name in {process temperature voltage}} {
            if {$value eq ""} {
                Fail "Liberty file $file has no value for operating_conditions $name at line $line"
            }
            dict set conditions [lindex $group 1] $name $value
        }
    }
    if {$library eq ""} {
        Fail "Liberty file $file has no library group"
    }

    # Check required attributes
    foreach name [concat [dict keys $unit_attributes] capacitive_load_unit  $threshold_attributes $nominal_attributes] {
        if {![dict exists $found $name]} {
            Fail "Liberty file $file has no $name"
        }
    }

    # Check values
    dict for {name base} $unit_attributes {
        UnitScale $file $name [dict get $found $name] $base
    }
    foreach name [concat $threshold_attributes $nominal_attributes] {
        LibertyNumber $file $name [dict get $found $name]
    }
    foreach name $default_attributes {
        if {$name ne "default_operating_conditions" && [dict exists $found $name]} {
            LibertyNumber $file $name [dict get $found $name]
        }
    }

    # Read the capacitance unit
    set load [split [dict get $found capacitive_load_unit] ,]
    if {[llength $load] != 2} {
        Fail "Liberty file $file has capacitive_load_unit ([dict get $found capacitive_load_unit]), which is not (count,unit)"
    }
    lassign [lmap part $load {string trim [Bare [string trim $part]]}] count unit
    LibertyNumber $file capacitive_load_unit $count
    set unit [string tolower $unit]
    if {$unit ni {pf ff}} {
        Fail "Liberty file $file has capacitive_load_unit unit $unit, which is neither pf nor ff"
    }

    # Pick the operating conditions
    if {[dict size $conditions] == 0} {
        Fail "Liberty file $file has no operating_conditions group"
    }
    if {[dict exists $found default_operating_conditions]} {
        set chosen [Bare [dict get $found default_operating_conditions]]
        if {![dict exists $conditions $chosen]} {
            Fail "Liberty file $file names default_operating_conditions $chosen but has no such operating_conditions group"
        }
    } elseif {[dict size $conditions] == 1} {
        set chosen [lindex [dict keys $conditions] 0]
    } else {
        Fail "Liberty file $file has several operating_conditions groups and no default_operating_conditions"
    }
    set operating [dict create name $chosen]
    foreach name {process temperature voltage} {
        if {![dict exists $conditions $chosen $name]} {
            Fail "Liberty file $file has no $name in operating_conditions $chosen"
        }
        set value [dict get $conditions $chosen $name]
        dict set operating $name [LibertyNumber $file "operating_conditions $name" $value]
    }

    # Order the attributes
    set attributes {}
    foreach name $wanted {
        if {[dict exists $found $name]} {
            lappend attributes [list $name [dict get $found $name]]
        }
    }

    return [dict create library $library file $file attributes $attributes  capacitive_load_unit [list $count $unit] operating_conditions $operating]
}

# Index of a table template in the kit Liberty header
proc ::prodera::kit::template {corner name} {
    set file [liberty_file $corner]
    set statements [Statements $file [HeaderText $file]]
    set inside 0
    set found [dict create]
    foreach statement $statements {
        lassign $statement kind depth key value line
        if {$kind eq "open" && $depth == 1} {
            set inside [expr {$key in {lu_table_template power_lut_template} && [Bare $value] eq $name}]
        } elseif {$kind eq "close" && $depth == 1} {
            set inside 0
        } elseif {$inside && $kind eq "complex" && $key in {index_1 index_2}} {
            set numbers {}
            foreach word [split [Bare $value] ,] {
                lappend numbers [LibertyNumber $file "$name $key" [string trim $word]]
            }
            dict set found $key $numbers
        }
    }
    if {![dict exists $found index_1]} {
        Fail "Liberty file $file has no template $name with an index_1"
    }
    return $found
}

# Thresholds and units of a corner as numbers
proc ::prodera::kit::thresholds {corner} {
    variable threshold_attributes
    set header [header $corner]
    set file [dict get $header file]
    set attributes [dict create {*}[concat {*}[dict get $header attributes]]]

    # Convert percentages
    set result [dict create]
    foreach name [concat $threshold_attributes slew_derate_from_library] {
        dict set result $name [LibertyNumber $file $name [dict get $attributes $name]]
    }

    # Convert units to seconds and farads
    set time [dict get $attributes time_unit]
    dict set result time_unit [UnitScale $file time_unit $time s]
    lassign [dict get $header capacitive_load_unit] count unit
    set farads [dict get {pf 1e-12 ff 1e-15} $unit]
    dict set result capacitance_unit [expr {$count * $farads}]
    return $result
}

# Read a SPICE number with its scale suffix
proc ::prodera::kit::SpiceNumber {file name text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> number suffix]} {
        Fail "mismatch library $file sets $name to \"$text\", which is not a number"
    }
    if {$suffix eq ""} {
        return $number
    }

    # Letters after the scale factor are ignored by SPICE, as in 4nm.
    set suffix [string tolower $suffix]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {[dict exists $scales [string index $suffix 0]]} {
        set scale [dict get $scales [string index $suffix 0]]
    } else {
        set scale 1
    }
    return [expr {$number * $scale}]
}

# Mismatch parameters of the kit
proc ::prodera::kit::mismatch {} {
    variable mismatch_names
    set file [path mismatch_library]
    if {![file isfile $file]} {
        Fail "mismatch library $file is missing: it should set [join $mismatch_names {, }]"
    }
    set channel [Open $file "mismatch library"]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }

    # Collect every _mm parameter
    set result [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        regsub {\s[$;].*$} $body "" body
        set pairs [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s=]+)} $body]
        foreach {- name value} $pairs {
            if {[string match *_mm $name]} {
                dict set result $name [SpiceNumber $file $name $value]
            }
        }
    }

    # Check the expected parameters
    set missing {}
    foreach name $mismatch_names {
        if {![dict exists $result $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        Fail "mismatch library $file does not set [join $missing {, }]"
    }
    return $result
}

# Mismatch parameters as report lines
proc ::prodera::kit::mismatch_text {} {
    set lines {}
    dict for {name value} [mismatch] {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

# Cell area from the kit LEF
proc ::prodera::kit::area {cell} {
    set file [path lef]
    set channel [Open $file "LEF file"]
    set inside 0
    set found 0
    set size {}

    # Find the macro and its size
    while {[gets $channel line] >= 0} {
        if {!$inside} {
            if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
                set inside 1
                set found 1
            }
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
            break
        } elseif {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            set size [list $width $height]
        }
    }
    close $channel

    # Check the size
    if {!$found} {
        Fail "LEF file $file has no MACRO $cell"
    }
    if {![llength $size]} {
        Fail "LEF file $file has no SIZE for MACRO $cell"
    }
    lassign $size width height
    foreach value $size {
        if {![string is double -strict $value] || $value <= 0} {
            Fail "LEF file $file has SIZE $width BY $height for MACRO $cell, which is not a positive size"
        }
    }

    # Round to six decimals, since LEF sizes carry three and the rest is float error
    return [expr {round($width * $height * 1e6) / 1e6}]
}

# Ports and text of a cell's subcircuit in the kit netlist
proc ::prodera::kit::subckt {cell} {
    set file [path spice]
    set channel [Open $file "SPICE file"]
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    # Find the subckt line
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
            && [string equal -nocase $name $cell]} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        Fail "SPICE file $file has no .subckt $cell"
    }

    # Find the end and join the port lines
    set end -1
    set heading [lindex $lines $start]
    set continued 1
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$continued && [regexp {^\s*\+(.*)$} $line -> more]} {
            append heading " " $more
            continue
        }
        set continued 0
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set end $index
            break
        }
    }
    if {$end < 0} {
        Fail "SPICE file $file has no .ends for .subckt $cell"
    }

    # Take ports up to the first parameter
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $heading] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports $word
    }
    if {![llength $ports]} {
        Fail "SPICE file $file has no ports on .subckt $cell"
    }

    return [dict create ports $ports text [join [lrange $lines $start $end] \n]]
}


# Nodes of a subcircuit's devices, in order of first use
#
# Reads X, M, R and C lines, continuation lines joined; an X line's last
# word before its parameters names the subcircuit or model, not a node.
proc ::prodera::kit::nodes {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {![llength $words]} {
            continue
        }
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^x} {
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend terminals $word
                }
                set terminals [lrange $terminals 0 end-1]
            }
            {^m} {set terminals [lrange $words 1 4]}
            {^[rc]} {set terminals [lrange $words 1 2]}
            default {continue}
        }
        foreach node $terminals {
            if {$node ni $found} {
                lappend found $node
            }
        }
    }
    return $found
}
