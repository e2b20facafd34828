# ngspice sessions and their results

package require prodera::kit

namespace eval ::prodera::ngspice {
    variable sessions
    array set sessions {}
    variable counter 0
}

# Parse "name = value" lines into a dict
#
# Only lines of exactly that form count; a line for a wanted name whose value
# is empty or not a number fails that name.
proc ::prodera::ngspice::parse {lines} {
    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][\w.:/@-]*)\s+=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }

        # Take nan and inf, which Tcl reads as numbers, as garbled too
        if {[string is double -strict $value] && $value == $value && abs($value) < Inf} {
            dict set values $name $value
        } else {
            dict set values $name ""
        }
    }
    return $values
}

# Value of one name, or an error that names it
proc ::prodera::ngspice::value {values name} {
    if {![dict exists $values $name]} {
        return -code error -errorcode {PRODERA VALUE MISSING} "ngspice gave no value for $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        return -code error -errorcode {PRODERA VALUE GARBLED} "ngspice gave no number for $name"
    }
    return $value
}

# Prepare a run folder with the kit's start-up file and one thread
proc ::prodera::ngspice::folder {path} {
    file mkdir $path
    set paths [::prodera::kit::paths]
    set handle [open [dict get $paths spiceinit]]
    set text [read $handle]
    close $handle
    set handle [open [file join $path .spiceinit] w]
    puts $handle [string trimright $text]
    puts $handle "set num_threads=1"
    puts $handle "set numdgt=10"
    close $handle
    return $path
}

# Start ngspice on a deck in its run folder
proc ::prodera::ngspice::start {folder deck} {
    variable sessions
    variable counter
    set here [pwd]
    cd $folder
    try {
        set ::env(PDK) ihp-sg13g2
        set channel [open [list |stdbuf -oL -eL ngspice -p $deck 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line
    set id session[incr counter]
    set log [open [file join $folder session.log] w]
    fconfigure $log -buffering line
    set sessions($id) [dict create channel $channel folder $folder log $log batches 0]

    # Read the start-up messages and refuse a deck that ngspice rejects
    set lines [ask $id {}]
    set problems [problems $lines]
    if {[llength $problems]} {
        stop $id
        return -code error -errorcode {PRODERA NGSPICE} \
            "ngspice rejected [file join $folder $deck]: [lindex $problems 0]"
    }
    return $id
}

# Lines of ngspice output that void a run
proc ::prodera::ngspice::problems {lines} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open|no such command|singular matrix} $line]
            && ![regexp -nocase {error: measure|measure.*failed|no such vector|no such variable} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Send commands, then read up to an end mark
proc ::prodera::ngspice::ask {id commands} {
    variable sessions
    set channel [dict get $sessions($id) channel]
    set log [dict get $sessions($id) log]
    dict incr sessions($id) batches
    set mark "@@end[dict get $sessions($id) batches]"
    foreach command $commands {
        puts $log "> $command"
        puts $channel $command
    }
    puts $channel "echo $mark"

    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            return -code error -errorcode {PRODERA NGSPICE DIED} \
                "ngspice stopped before answering in [dict get $sessions($id) folder]"
        }
        if {$line eq $mark} {
            break
        }
        puts $log $line
        lappend lines $line
    }
    return $lines
}

# Run commands and return their values, failing on errors in the output
proc ::prodera::ngspice::run {id commands} {
    set lines [ask $id $commands]
    set problems [problems $lines]
    if {[llength $problems]} {
        return -code error -errorcode {PRODERA NGSPICE} "ngspice: [lindex $problems 0]"
    }
    return [parse $lines]
}

# Quit a session
proc ::prodera::ngspice::stop {id} {
    variable sessions
    if {![info exists sessions($id)]} {
        return
    }
    set channel [dict get $sessions($id) channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    close [dict get $sessions($id) log]
    unset sessions($id)
}

# Full version text of ngspice, for cache keys
proc ::prodera::ngspice::version {} {
    variable version
    if {![info exists version]} {
        set version [exec ngspice -v 2>@1]
    }
    return $version
}

package provide prodera::ngspice 0.1
