# Result cache keyed by everything a run reads

package require prodera::kit
package require prodera::ngspice

namespace eval ::prodera::cache {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Package whose code, with every prodera package it requires, shapes the
    # commands of a job and reads its results
    variable jobs char
}

# Files of a prodera package and of every prodera package it requires
proc ::prodera::cache::code {{package ""}} {
    variable root
    variable jobs
    if {$package eq ""} {
        set package $jobs
    }
    set pending [list $package]
    set found [dict create]
    while {[llength $pending]} {
        set pending [lassign $pending name]
        if {[dict exists $found $name]} {
            continue
        }
        set path [file join $root lib prodera $name.tcl]
        if {![file readable $path]} {
            return -code error -errorcode {PRODERA CACHE} "prodera package $name has no file $path"
        }
        dict set found $name $path
        foreach {-> required} [regexp -all -inline -line {^\s*package\s+require\s+prodera::(\w+)} [read_file $path]] {
            lappend pending $required
        }
    }
    return [lsort [dict values $found]]
}

# SHA-256 of a file
proc ::prodera::cache::file_hash {path} {
    return [lindex [exec sha256sum $path] 0]
}

# SHA-256 of a string
proc ::prodera::cache::text_hash {text} {
    set name [file tempfile temporary]
    fconfigure $name -translation binary -encoding utf-8
    puts -nonewline $name $text
    close $name
    set hash [file_hash $temporary]
    file delete $temporary
    return $hash
}

# Files named by .lib and .include lines of a deck, nested files too
#
# Names are found in the folders of ngspice's sourcepath: the deck's own, the
# kit's models and the kit's cell netlists. A name that none holds is an error,
# since ngspice would stop on it too.
proc ::prodera::cache::opened {deck folders} {
    set pending [list $deck]
    set seen [dict create]
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {[dict exists $seen $path]} {
            continue
        }
        dict set seen $path 1
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {-> library include} [regexp -all -inline -line -nocase {^[ \t]*\.(?:lib[ \t]+['"]?([^\s'"]+)['"]?[ \t]+\S|inc(?:lude)?[ \t]+['"]?([^\s'"]+))} $text] {
            set name [expr {$library ne "" ? $library : $include}]
            lappend pending [locate $name [concat [list [file dirname $path]] $folders]]
        }
    }
    return [lsort [dict keys $seen]]
}

# Path of an included name
proc ::prodera::cache::locate {name folders} {
    if {[file pathtype $name] eq "absolute"} {
        if {[file readable $name]} {
            return [file normalize $name]
        }
    } else {
        foreach folder $folders {
            set path [file join $folder $name]
            if {[file readable $path]} {
                return [file normalize $path]
            }
        }
    }
    return -code error -errorcode {PRODERA CACHE} "included file $name is in none of: $folders"
}

# OSDI binaries named in a start-up file, with $PDK_ROOT and $PDK expanded
proc ::prodera::cache::osdi {spiceinit} {
    set handle [open $spiceinit]
    set text [read $handle]
    close $handle
    set found {}
    foreach {-> path} [regexp -all -inline -line {^\s*osdi\s+'?([^'\s]+)'?} $text] {
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $path]
        if {![file readable $path]} {
            return -code error -errorcode {PRODERA CACHE} "OSDI binary $path named in $spiceinit is missing"
        }
        lappend found $path
    }
    return $found
}

# Key of a rendered deck in its run folder
#
# inputs are the project files that the job reads besides its deck (the cell
# description, a committed index) and arguments the job's own arguments.
# Both count because a job's control commands come from them, not from the
# deck.
proc ::prodera::cache::key {folder deck {inputs {}} {arguments ""}} {
    variable root
    set paths [::prodera::kit::paths]
    set folders [list [dict get $paths models] [file dirname [dict get $paths spice]]]

    # Name the deck by its text alone, so that the run folder does not count
    set own [file join $folder $deck]
    set parts [list "deck [text_hash [read_file $own]]"]
    foreach path [opened $own $folders] {
        if {$path ne $own} {
            lappend parts "file $path [file_hash $path]"
        }
    }
    set spiceinit [file join $folder .spiceinit]
    lappend parts "spiceinit [file_hash $spiceinit]"
    foreach path [osdi $spiceinit] {
        lappend parts "osdi $path [file_hash $path]"
    }
    lappend parts "pdk_root [file normalize $::env(PDK_ROOT)]"
    lappend parts "ngspice [text_hash [::prodera::ngspice::version]]"
    foreach path $inputs {
        if {![file readable $path]} {
            return -code error -errorcode {PRODERA CACHE} "job input $path is missing"
        }
        lappend parts "input [file tail $path] [file_hash $path]"
    }
    lappend parts "arguments [text_hash $arguments]"
    foreach path [code] {
        lappend parts "code [file tail $path] [file_hash $path]"
    }
    return [text_hash [join $parts \n]]
}

# Whole text of a file
proc ::prodera::cache::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Folder of the cache
proc ::prodera::cache::home {} {
    variable root
    if {[info exists ::env(PRODERA_CACHE)]} {
        return $::env(PRODERA_CACHE)
    }
    return [file join $root build cache]
}

# Folder of a key's stored results, or the empty string
proc ::prodera::cache::lookup {key} {
    set path [file join [home] $key]
    if {[file isdirectory $path]} {
        return $path
    }
    return ""
}

# Store a finished job's results under its key
#
# The entry is written under a temporary name and renamed, so that a job that
# dies leaves nothing behind.
proc ::prodera::cache::store {key files} {
    set final [file join [home] $key]
    set partial [file join [home] $key.[pid].partial]
    file mkdir $partial
    foreach path $files {
        file copy -force $path [file join $partial [file tail $path]]
    }
    if {[file exists $final]} {
        file delete -force $partial
        return $final
    }
    file rename $partial $final
    return $final
}

package provide prodera::cache 0.1
