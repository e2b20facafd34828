# ngspice sessions and their results

package require prodera::kit

namespace eval ::prodera::ngspice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable sessions
    array set sessions {}
    variable counter 0

    # Names of a job's cost file, in the order written
    variable cost_names {runs simulated_ns transient_iterations seconds calibration_seconds cached}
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
    set sessions($id) [dict create channel $channel folder $folder log $log batches 0 \
        runs 0 simulated_ns 0.0 transient_iterations 0]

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
#
# Every tran command is counted with its stop time and sent between two
# readings of ngspice's transient iteration counter. The counter restarts at
# zero on reset and mc_source, so only the difference across each transient
# adds up over a session. The readings are taken out of the lines returned.
# Readings that do not add up mark the session, so that its cost fails even
# where a caller takes the error as a failed measurement and goes on.
proc ::prodera::ngspice::ask {id commands} {
    variable sessions
    set channel [dict get $sessions($id) channel]
    set log [dict get $sessions($id) log]
    dict incr sessions($id) batches
    set mark "@@end[dict get $sessions($id) batches]"

    # Wrap each transient in counter readings
    set sent {}
    set stops {}
    foreach command $commands {
        if {[regexp -nocase {^\s*tran\s} $command]} {
            lappend stops [stop_time $command]
            lappend sent "rusage traniter" $command "rusage traniter"
        } else {
            lappend sent $command
        }
    }
    foreach command $sent {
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

    # Count the transients from the readings around them
    set readings {}
    set kept {}
    foreach line $lines {
        if {[regexp {^(?:ngspice \d+ -> )?\s*Transient iterations = (.*)$} $line -> value]} {
            lappend readings [string trim $value]
        } else {
            lappend kept $line
        }
    }
    if {[llength $readings] != 2 * [llength $stops]} {
        dict set sessions($id) broken "ngspice gave [llength $readings] readings of its transient iterations around [llength $stops] transients"
        return -code error -errorcode {PRODERA COST} "[dict get $sessions($id) broken] in [dict get $sessions($id) folder]"
    }
    foreach {before after} $readings stop $stops {
        if {![string is entier -strict $before] || ![string is entier -strict $after] || $after < $before} {
            dict set sessions($id) broken "ngspice gave transient iterations \"$before\" before and \"$after\" after a transient"
            return -code error -errorcode {PRODERA COST} "[dict get $sessions($id) broken] in [dict get $sessions($id) folder]"
        }
        dict incr sessions($id) runs
        dict set sessions($id) simulated_ns [expr {[dict get $sessions($id) simulated_ns] + $stop}]
        dict incr sessions($id) transient_iterations [expr {$after - $before}]
    }
    return $kept
}

# Stop time of a tran command in ns
proc ::prodera::ngspice::stop_time {command} {
    if {![regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $command -> stop]} {
        return -code error -errorcode {PRODERA COST} "no stop time in \"$command\""
    }
    return [nanoseconds $stop]
}

# A SPICE time such as 1.25n, 800p, 2e-9 or 3ns, in ns
proc ::prodera::ngspice::nanoseconds {text} {
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)s?$} $text -> number scale]} {
        return -code error -errorcode {PRODERA COST} "\"$text\" is no time"
    }
    set factors {f 1e-6 p 1e-3 n 1 u 1e3 m 1e6 {} 1e9}
    return [expr {double($number) * [dict get $factors [string tolower $scale]]}]
}

# Runs, simulated ns and transient iterations of a session so far
proc ::prodera::ngspice::cost {id} {
    variable sessions
    if {![info exists sessions($id)]} {
        return -code error -errorcode {PRODERA COST} "no ngspice session $id"
    }
    if {[dict exists $sessions($id) broken]} {
        return -code error -errorcode {PRODERA COST} \
            "the cost of the session in [dict get $sessions($id) folder] is unknown: [dict get $sessions($id) broken]"
    }
    return [dict filter $sessions($id) key runs simulated_ns transient_iterations]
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

# Run the calibration deck in its own ngspice and return its wall time (s)
#
# It runs in a job's run folder, whose .spiceinit sets one thread, and leaves
# its output in calibration.log there. Output that voids a run, or a deck
# that gives no delay or no iterations, fails it, since the time of a run
# that did less work would read the machine as fast.
proc ::prodera::ngspice::calibrate {folder} {
    variable root
    set deck [file join $root decks calibration.sp]
    if {![file readable $deck]} {
        return -code error -errorcode {PRODERA CALIBRATION} "calibration deck $deck is missing"
    }

    # Time the run alone
    set here [pwd]
    cd $folder
    try {
        set ::env(PDK) ihp-sg13g2
        set started [clock microseconds]
        set status [catch {exec ngspice -b $deck 2>@1} output]
        set seconds [expr {([clock microseconds] - $started) / 1e6}]
    } finally {
        cd $here
    }
    set handle [open [file join $folder calibration.log] w]
    puts $handle $output
    close $handle

    # Check that it did the whole run
    set lines [split $output \n]
    set problems [problems $lines]
    if {$status || [llength $problems]} {
        set reason [expr {[llength $problems] ? [lindex $problems 0] : [lindex $lines end]}]
        return -code error -errorcode {PRODERA CALIBRATION} "calibration run in $folder failed: $reason"
    }
    set values [parse $lines]
    if {[catch {value $values delay} delay] || $delay <= 0 || $delay >= 2e-9
        || ![regexp -line {^\s*Transient iterations = (\d+)\s*$} $output -> iterations] || $iterations == 0} {
        return -code error -errorcode {PRODERA CALIBRATION} \
            "calibration run in $folder gave no chain delay or no transient iterations; see calibration.log"
    }
    return $seconds
}

# Write a job's cost as "name = value" lines
proc ::prodera::ngspice::write_cost {path cost} {
    variable cost_names
    set handle [open $path w]
    try {
        foreach name $cost_names {
            if {![dict exists $cost $name]} {
                return -code error -errorcode {PRODERA COST} "the cost written to $path has no $name"
            }
            puts $handle "$name = [dict get $cost $name]"
        }
    } finally {
        close $handle
    }
}

# Read a job's cost file
#
# Every name stands once on a line of its own with a number in its range,
# and a job that ran a transient has simulated time and iterations. Anything
# else fails, so that no figure is read as zero.
proc ::prodera::ngspice::read_cost {path} {
    variable cost_names
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA COST} "cost file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Read each line
    set cost [dict create]
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value] || $name ni $cost_names} {
            return -code error -errorcode {PRODERA COST} "$path: unreadable line \"$line\""
        }
        if {[dict exists $cost $name]} {
            return -code error -errorcode {PRODERA COST} "$path: $name stands twice"
        }
        dict set cost $name $value
    }

    # Check each value
    foreach name $cost_names {
        if {![dict exists $cost $name]} {
            return -code error -errorcode {PRODERA COST} "$path has no $name"
        }
        set value [dict get $cost $name]
        switch -- $name {
            runs - transient_iterations {
                set good [expr {[string is entier -strict $value] && $value >= 0}]
            }
            cached {
                set good [expr {$value in {0 1}}]
            }
            simulated_ns {
                set good [expr {[string is double -strict $value] && $value >= 0 && $value < Inf}]
            }
            default {
                set good [expr {[string is double -strict $value] && $value > 0 && $value < Inf}]
            }
        }
        if {!$good} {
            return -code error -errorcode {PRODERA COST} "$path: $name = $value is out of range"
        }
    }
    set ran [expr {[dict get $cost runs] > 0}]
    if {$ran != ([dict get $cost simulated_ns] > 0) || $ran != ([dict get $cost transient_iterations] > 0)} {
        return -code error -errorcode {PRODERA COST} \
            "$path: runs, simulated_ns and transient_iterations disagree on whether a transient ran"
    }
    return $cost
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
