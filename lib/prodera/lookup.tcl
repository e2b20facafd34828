# Liberty tables read back for lookup

package require prodera::table

namespace eval ::prodera::lookup {}

# Raise a Liberty read error
proc ::prodera::lookup::Fail {message} {
    return -code error -level 2 -errorcode {PRODERA LIBERTY} $message
}

# Parse Liberty text into groups
#
# A group is a dict: kind, name (its first argument, quotes removed),
# attributes (name -> value, quotes removed; a complex attribute keeps its
# argument text) and groups (a list of groups).
proc ::prodera::lookup::parse {text} {
    # Join continued lines and drop comments
    set text [string map [list "\\\n" " "] $text]
    regsub -all {/\*.*?\*/} $text " " text
    set position 0
    set top [Group $text position "" ""]
    if {[regexp -start $position {\S} $text]} {
        Fail "Liberty text goes on after its last group at character $position"
    }
    return $top
}

# Read the statements of one group body up to its closing brace
proc ::prodera::lookup::Group {text positionName kind name} {
    upvar 1 $positionName position
    set group [dict create kind $kind name $name attributes {} groups {}]
    while 1 {
        if {![regexp -start $position -indices {\S} $text found]} {
            if {$kind ne ""} {
                Fail "Liberty group $kind ($name) has no closing brace"
            }
            return $group
        }
        set position [lindex $found 0]
        if {[string index $text $position] eq "\}"} {
            if {$kind eq ""} {
                Fail "Liberty text has an unmatched closing brace at character $position"
            }
            incr position
            return $group
        }

        # Read a statement: simple attribute, complex attribute or group
        if {[regexp -start $position -indices {\A([A-Za-z_][\w.]*)\s*:\s*([^;]*?)\s*;} $text whole key value]} {
            set attribute [string range $text {*}$key]
            dict set group attributes $attribute [string trim [string range $text {*}$value] "\""]
            set position [expr {[lindex $whole 1] + 1}]
            continue
        }
        if {![regexp -start $position -indices {\A([A-Za-z_][\w.]*)\s*\(([^)]*)\)\s*([;\{])} $text whole key arguments mark]} {
            Fail "unreadable Liberty statement at character $position: \"[string range $text $position [expr {$position + 40}]]\""
        }
        set statement [string range $text {*}$key]
        set content [string range $text {*}$arguments]
        set closing [string index $text [lindex $mark 0]]
        set position [expr {[lindex $whole 1] + 1}]
        if {$closing eq ";"} {
            dict set group attributes $statement $content
        } else {
            dict lappend group groups [Group $text position $statement [string trim $content " \""]]
        }
    }
}

# Numbers of a quoted Liberty list such as "0.1, 0.2"
proc ::prodera::lookup::Numbers {text what} {
    set numbers {}
    foreach word [split [string map {"\"" ""} $text] ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            Fail "$what holds \"$word\", not a number"
        }
        lappend numbers $word
    }
    return $numbers
}

# Child groups of a kind, and of a name where given
proc ::prodera::lookup::Children {group kind {name ""}} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind || ($name ne "" && [dict get $child name] ne $name)} continue
        set child
    }]
}

# One constraint or delay table of a cell: {index1 index2 values}
#
# Finds the timing group of pin with related_pin and timing_type, and in it
# the table group, whose index comes from its template unless it gives its
# own. A missing or doubled group or a garbled table raises an error.
proc ::prodera::lookup::table {library cell pin related type table} {
    set cells [Children $library cell $cell]
    if {[llength $cells] != 1} {
        Fail "the library has [llength $cells] cells $cell"
    }
    set pins [Children [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        Fail "cell $cell has [llength $pins] pins $pin"
    }
    set timings [lmap timing [Children [lindex $pins 0] timing] {
        set attributes [dict get $timing attributes]
        if {![dict exists $attributes related_pin] || [dict get $attributes related_pin] ne $related
            || ![dict exists $attributes timing_type] || [dict get $attributes timing_type] ne $type} continue
        set timing
    }]
    if {[llength $timings] != 1} {
        Fail "pin $cell/$pin has [llength $timings] timing groups of $type to $related"
    }
    set groups [Children [lindex $timings 0] $table]
    if {[llength $groups] != 1} {
        Fail "the $type timing of $cell/$pin has [llength $groups] $table tables"
    }
    set group [lindex $groups 0]
    set attributes [dict get $group attributes]
    if {![dict exists $attributes values]} {
        Fail "the $table table of $cell/$pin $type has no values"
    }
    set templates [Children $library lu_table_template [dict get $group name]]
    set indexes {}
    foreach axis {index_1 index_2} {
        if {[dict exists $attributes $axis]} {
            lappend indexes [Numbers [dict get $attributes $axis] "$table $axis"]
        } elseif {[llength $templates] == 1 && [dict exists [lindex $templates 0] attributes $axis]} {
            lappend indexes [Numbers [dict get [lindex $templates 0] attributes $axis] "template [dict get $group name] $axis"]
        } else {
            Fail "the $table table of $cell/$pin $type has no $axis and no template that gives it"
        }
    }
    lassign $indexes index1 index2
    set rows [regexp -all -inline {"[^"]*"} [dict get $attributes values]]
    set values [lmap row $rows {Numbers $row "$table values"}]
    if {[llength $values] != [llength $index1]} {
        Fail "the $table table of $cell/$pin $type has [llength $values] rows for [llength $index1] index_1 entries"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            Fail "the $table table of $cell/$pin $type has a row of [llength $row] values for [llength $index2] index_2 entries"
        }
    }
    return [list $index1 $index2 $values]
}

# Read a Liberty file
proc ::prodera::lookup::read {path} {
    if {![file readable $path]} {
        Fail "Liberty file $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set top [parse $text]
    set libraries [Children $top library]
    if {[llength $libraries] != 1} {
        Fail "$path holds [llength $libraries] library groups"
    }
    return [lindex $libraries 0]
}

package provide prodera::lookup 0.1
