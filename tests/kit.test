# Kit reader tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::kit

# Remember the environment and the installed kit
set saved_environment {}
foreach name {PDK PDK_ROOT} {
    if {[info exists env($name)]} {
        dict set saved_environment $name $env($name)
    }
}
set installed ""
if {[dict exists $saved_environment PDK_ROOT]} {
    set installed [file join [dict get $saved_environment PDK_ROOT] ihp-sg13g2]
}

set liberty_directory libs.ref/sg13g2_stdcell/lib
set typical_liberty $liberty_directory/sg13g2_stdcell_typ_1p20V_25C.lib
set mismatch_file libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
set lef_file libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
set spice_file libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set mismatch_names {
    sg13g2_lv_nmos_delvto_mm sg13g2_lv_nmos_factuo_mm
    sg13g2_lv_nmos_dw_mm sg13g2_lv_nmos_dl_mm
    sg13g2_lv_pmos_delvto_mm sg13g2_lv_pmos_factuo_mm
    sg13g2_lv_pmos_dw_mm sg13g2_lv_pmos_dl_mm
}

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

# Pick a scratch directory
proc scratch_base {} {
    global env
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        return $env(TMPDIR)
    }
    return /tmp
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy a Liberty header and its first cell
proc cut_liberty {source target} {
    set input [open $source r]
    set output [open $target w]
    set depth 0
    set inside 0
    while {[gets $input line] >= 0} {
        if {!$inside && [regexp {^\s*cell\s*\(} $line]} {
            set inside 1
        }
        puts $output $line
        if {$inside} {
            incr depth [regexp -all "\{" $line]
            incr depth [expr {-[regexp -all "\}" $line]}]
            if {$depth == 0} {
                break
            }
        }
    }
    puts $output "\}"
    close $input
    close $output
}

# Build a kit copy with the named files
# Environment changes are undone by remove_kit in each cleanup.
proc make_kit {files} {
    global env installed
    set root [file join [scratch_base] prodera-kit-[pid]-[incr ::copies]]
    if {![string match */prodera-kit-* $root]} {
        error "kit copy path $root is not a prodera-kit scratch folder"
    }
    file delete -force $root
    set home [file join $root ihp-sg13g2]
    file mkdir $home
    foreach relative $files {
        set source [file join $installed $relative]
        set target [file join $home $relative]
        file mkdir [file dirname $target]
        if {[string match *.lib $relative] && [string match */sg13g2_stdcell/lib/* $relative]} {
            cut_liberty $source $target
        } else {
            file copy $source $target
        }
    }
    set ::kit_root $root
    set env(PDK_ROOT) $root
    set env(PDK) ihp-sg13g2
    return $home
}

# Delete the kit copy
proc remove_kit {} {
    if {[info exists ::kit_root] && [string match */prodera-kit-* $::kit_root]} {
        file delete -force $::kit_root
        unset ::kit_root
    }
    restore_environment
}

# Edit a file of the kit copy
# The edit must change the file, so a stale pattern cannot pass quietly.
proc edit_kit {relative pattern replacement} {
    set path [file join $::kit_root ihp-sg13g2 $relative]
    set text [slurp $path]
    if {![regsub -all -line $pattern $text $replacement edited]} {
        error "pattern $pattern does not occur in $relative"
    }
    spill $path $edited
}

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Test the kit location
puts "kit: home"

test kit-home-1 {PDK names another kit} -setup {
    make_kit {}
    set env(PDK) nokit
} -body {
    lassign [failure {prodera::kit::home}] code message
    list $code [string match *nokit* $message] [string match *ihp-sg13g2* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

test kit-home-2 {PDK unset means ihp-sg13g2} -setup {
    set home [make_kit {}]
    unset env(PDK)
} -body {
    expr {[prodera::kit::home] eq $home}
} -cleanup remove_kit -result 1

test kit-home-3 {PDK_ROOT without the kit} -setup {
    set ::empty_kit [file join [scratch_base] prodera-empty-[pid]]
    file mkdir $::empty_kit
    set env(PDK_ROOT) $::empty_kit
    set env(PDK) ihp-sg13g2
} -body {
    lassign [failure {prodera::kit::home}] code message
    list $code [string match *[file join $::empty_kit ihp-sg13g2]* $message]
} -cleanup {
    if {[info exists ::empty_kit] && [string match */prodera-empty-* $::empty_kit]} {
        file delete -force $::empty_kit
    }
    unset -nocomplain ::empty_kit
    restore_environment
} -result {{PRODERA KIT} 1}

test kit-home-4 {PDK_ROOT unset} -setup {
    unset -nocomplain env(PDK_ROOT)
    set env(PDK) ihp-sg13g2
} -body {
    lassign [failure {prodera::kit::home}] code message
    list $code [string match *PDK_ROOT* $message]
} -cleanup restore_environment -result {{PRODERA KIT} 1}

# Test the corner table
puts "kit: corners"

test kit-corners-1 {corners in order} -body {
    set rows {}
    dict for {name entry} [prodera::kit::corners] {
        lappend rows [list $name [dict get $entry process] [dict get $entry vdd] \
            [dict get $entry temp] [dict get $entry section] \
            [dict get $entry mismatch_section] [dict get $entry liberty]]
    }
    join $rows \n
} -result [join {
    {typ_1p20V_25C tt 1.20 25 mos_tt mos_tt_mismatch sg13g2_stdcell_typ_1p20V_25C.lib}
    {slow_1p08V_125C ss 1.08 125 mos_ss mos_ss_mismatch sg13g2_stdcell_slow_1p08V_125C.lib}
    {fast_1p32V_m40C ff 1.32 -40 mos_ff mos_ff_mismatch sg13g2_stdcell_fast_1p32V_m40C.lib}
} \n]

test kit-corners-2 {one corner} -body {
    dict get [prodera::kit::corner slow_1p08V_125C] vdd
} -result 1.08

test kit-corners-3 {unknown corner} -body {
    lassign [failure {prodera::kit::corner typ_0p90V_25C}] code message
    list $code [string match *typ_0p90V_25C* $message]
} -result {{PRODERA KIT} 1}

# Test the kit file list
puts "kit: paths"

test kit-paths-1 {paths sit below the copy} -setup {
    set home [make_kit {}]
} -body {
    set rows {}
    dict for {key path} [prodera::kit::paths] {
        lappend rows [list $key [string match $home/* $path] [file tail $path]]
    }
    join $rows \n
} -cleanup remove_kit -result [join {
    {spiceinit 1 .spiceinit}
    {osdi 1 osdi}
    {models 1 models}
    {corner_library 1 cornerMOSlv.lib}
    {mismatch_library 1 sg13g2_moslv_mismatch.lib}
    {spice 1 sg13g2_stdcell.spice}
    {lef 1 sg13g2_stdcell.lef}
    {liberty 1 lib}
} \n]

test kit-paths-2 {paths exist in the installed kit} -setup {
    set env(PDK_ROOT) [file dirname $installed]
    set env(PDK) ihp-sg13g2
} -body {
    set missing {}
    dict for {key path} [prodera::kit::paths] {
        if {![file exists $path]} {
            lappend missing $key
        }
    }
    set missing
} -cleanup restore_environment -result {}

test kit-paths-3 {unknown kit file} -setup {
    make_kit {}
} -body {
    lassign [failure {prodera::kit::path gds}] code message
    list $code [string match *gds* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

# Test the Liberty header reader
puts "kit: Liberty header"

test kit-header-1 {typical header} -setup {
    make_kit [list $typical_liberty]
} -body {
    set header [prodera::kit::header typ_1p20V_25C]
    set attributes [dict create {*}[concat {*}[dict get $header attributes]]]
    list [dict get $header library] [dict get $attributes time_unit] \
        [dict get $header capacitive_load_unit] [dict get $attributes nom_voltage] \
        [dict get $header operating_conditions]
} -cleanup remove_kit -result {sg13g2_stdcell_typ_1p20V_25C {"1ns"} {1 pf} 1.2 {name sg13g2_stdcell_typ_1p20V_25C process 1 temperature 25 voltage 1.2}}

test kit-header-2 {attribute list} -setup {
    make_kit [list $typical_liberty]
} -body {
    set names [lmap pair [dict get [prodera::kit::header typ_1p20V_25C] attributes] {lindex $pair 0}]
    list [lindex $names 0] [llength $names] [lsearch -all -inline $names *wire_load*] \
        [lsearch -inline $names default_operating_conditions]
} -cleanup remove_kit -result {delay_model 28 {} default_operating_conditions}

test kit-header-3 {every corner matches its table entry} -setup {
    make_kit [lmap name [dict keys [prodera::kit::corners]] {
        file join $liberty_directory [dict get [prodera::kit::corner $name] liberty]
    }]
} -body {
    set rows {}
    dict for {name entry} [prodera::kit::corners] {
        set header [prodera::kit::header $name]
        set attributes [dict create {*}[concat {*}[dict get $header attributes]]]
        set conditions [dict get $header operating_conditions]
        lappend rows [list $name \
            [expr {[dict get $attributes nom_voltage] == [dict get $entry vdd]}] \
            [expr {[dict get $attributes nom_temperature] == [dict get $entry temp]}] \
            [expr {[dict get $conditions voltage] == [dict get $entry vdd]}] \
            [expr {"[dict get $header library].lib" eq [dict get $entry liberty]}]]
    }
    join $rows \n
} -cleanup remove_kit -result [join {
    {typ_1p20V_25C 1 1 1 1}
    {slow_1p08V_125C 1 1 1 1}
    {fast_1p32V_m40C 1 1 1 1}
} \n]

test kit-header-4 {thresholds and units} -setup {
    make_kit [list $typical_liberty]
} -body {
    set values [prodera::kit::thresholds typ_1p20V_25C]
    list [dict get $values input_threshold_pct_rise] [dict get $values output_threshold_pct_fall] \
        [dict get $values slew_lower_threshold_pct_rise] [dict get $values slew_upper_threshold_pct_fall] \
        [expr {[dict get $values time_unit] == 1e-9}] \
        [expr {[dict get $values capacitance_unit] == 1e-12}]
} -cleanup remove_kit -result {50 50 20 80 1 1}

test kit-header-5 {Liberty file missing} -setup {
    make_kit [list $mismatch_file]
} -body {
    lassign [failure {prodera::kit::header typ_1p20V_25C}] code message
    list $code [string match *sg13g2_stdcell_typ_1p20V_25C.lib* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

test kit-header-6 {nom_voltage deleted} -setup {
    make_kit [list $typical_liberty]
    edit_kit $typical_liberty {^\s*nom_voltage\s*:.*$} ""
} -body {
    lassign [failure {prodera::kit::header typ_1p20V_25C}] code message
    list $code [string match *nom_voltage* $message] \
        [string match *sg13g2_stdcell_typ_1p20V_25C.lib* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

test kit-header-7 {slew_lower_threshold_pct_rise deleted} -setup {
    make_kit [list $typical_liberty]
    edit_kit $typical_liberty {^\s*slew_lower_threshold_pct_rise\s*:.*$} ""
} -body {
    lassign [failure {prodera::kit::thresholds typ_1p20V_25C}] code message
    list $code [string match *slew_lower_threshold_pct_rise* $message] \
        [string match *sg13g2_stdcell_typ_1p20V_25C.lib* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

test kit-header-8 {time_unit without a value} -setup {
    make_kit [list $typical_liberty]
    edit_kit $typical_liberty {time_unit\s*:\s*"1ns"\s*;} {time_unit : ;}
} -body {
    lassign [failure {prodera::kit::header typ_1p20V_25C}] code message
    list $code [string match *time_unit* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

test kit-header-9 {nom_voltage not a number} -setup {
    make_kit [list $typical_liberty]
    edit_kit $typical_liberty {nom_voltage\s*:\s*1.2\s*;} {nom_voltage : high;}
} -body {
    lassign [failure {prodera::kit::header typ_1p20V_25C}] code message
    list $code [string match *nom_voltage*high* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

test kit-header-10 {operating voltage deleted} -setup {
    make_kit [list $typical_liberty]
    edit_kit $typical_liberty {^    voltage\s*:.*$} ""
} -body {
    lassign [failure {prodera::kit::header typ_1p20V_25C}] code message
    list $code [string match *voltage*operating_conditions* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

# Test the mismatch reader
puts "kit: mismatch"

test kit-mismatch-1 {all eight parameters} -setup {
    make_kit [list $mismatch_file]
} -body {
    set values [prodera::kit::mismatch]
    set text [slurp [file join $installed $mismatch_file]]
    regexp {sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)} $text -> nmos
    regexp {sg13g2_lv_pmos_factuo_mm\s*=\s*(\S+)} $text -> pmos
    list [lsort [dict keys $values]] \
        [expr {[dict get $values sg13g2_lv_nmos_delvto_mm] == $nmos}] \
        [expr {[dict get $values sg13g2_lv_pmos_factuo_mm] == $pmos}]
} -cleanup remove_kit -result [list [lsort $mismatch_names] 1 1]

test kit-mismatch-2 {edited value is read} -setup {
    make_kit [list $mismatch_file]
    edit_kit $mismatch_file {(sg13g2_lv_nmos_delvto_mm\s*=\s*)\S+} {\10.0047}
} -body {
    dict get [prodera::kit::mismatch] sg13g2_lv_nmos_delvto_mm
} -cleanup remove_kit -result 0.0047

test kit-mismatch-3 {mismatch file missing} -setup {
    make_kit [list $lef_file]
} -body {
    lassign [failure {prodera::kit::mismatch}] code message
    set named [lmap name $mismatch_names {string match *$name* $message}]
    list $code [string match *sg13g2_moslv_mismatch.lib* $message] [lsort -unique $named]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

test kit-mismatch-4 {one parameter removed} -setup {
    make_kit [list $mismatch_file]
    edit_kit $mismatch_file {^\.param\s+sg13g2_lv_pmos_dl_mm\s*=.*$} ""
} -body {
    lassign [failure {prodera::kit::mismatch}] code message
    list $code [string match *sg13g2_lv_pmos_dl_mm* $message] \
        [string match *sg13g2_moslv_mismatch.lib* $message] \
        [string match *sg13g2_lv_nmos_dl_mm* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1 0}

test kit-mismatch-5 {report lines} -setup {
    make_kit [list $mismatch_file]
} -body {
    set lines [split [prodera::kit::mismatch_text] \n]
    list [llength $lines] [lindex $lines 0]
} -cleanup remove_kit -result {8 {sg13g2_lv_nmos_delvto_mm = 0.0039}}

# Test the LEF area reader
puts "kit: area"

# Read a macro size from LEF text
proc lef_area {text cell} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "MACRO $cell"]
    set index [lsearch -start $start -regexp $lines {^\s*SIZE }]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [lindex $lines $index] -> width height
    return [expr {$width * $height}]
}

test kit-area-1 {inverter and flip-flop} -setup {
    make_kit [list $lef_file]
} -body {
    set text [slurp [file join $installed $lef_file]]
    lmap cell {sg13g2_inv_1 sg13g2_dfrbp_1} {
        expr {abs([prodera::kit::area $cell] - [lef_area $text $cell]) < 1e-9}
    }
} -cleanup remove_kit -result {1 1}

test kit-area-2 {missing macro} -setup {
    make_kit [list $lef_file]
} -body {
    lassign [failure {prodera::kit::area sg13g2_inv_99}] code message
    list $code [string match *sg13g2_inv_99* $message] [string match *sg13g2_stdcell.lef* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

test kit-area-3 {missing SIZE} -setup {
    make_kit [list $lef_file]
    edit_kit $lef_file {^\s*SIZE 1.44 BY 3.78 ;$} ""
} -body {
    lassign [failure {prodera::kit::area sg13g2_inv_1}] code message
    list $code [string match *SIZE*sg13g2_inv_1* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1}

# Test the SPICE netlist reader
puts "kit: subckt"

test kit-subckt-1 {flip-flop ports} -setup {
    make_kit [list $spice_file]
} -body {
    set netlist [prodera::kit::subckt sg13g2_dfrbp_1]
    set lines [split [dict get $netlist text] \n]
    list [dict get $netlist ports] [string match {.subckt sg13g2_dfrbp_1 *} [lindex $lines 0]] \
        [string match -nocase .ends* [lindex $lines end]]
} -cleanup remove_kit -result {{Q Q_N CLK D RESET_B VDD VSS} 1 1}

test kit-subckt-2 {missing cell} -setup {
    make_kit [list $spice_file]
} -body {
    lassign [failure {prodera::kit::subckt sg13g2_inv_99}] code message
    list $code [string match *sg13g2_inv_99* $message] [string match *sg13g2_stdcell.spice* $message]
} -cleanup remove_kit -result {{PRODERA KIT} 1 1}

cleanupTests
