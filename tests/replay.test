# Replay of recorded runs with the decided windows and the shared gate

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char

set saved_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
set ::env(PDK) ihp-sg13g2
set scratch_folders {}

# Make an empty scratch folder
proc scratch {} {
    close [file tempfile path prodera-replay]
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

# Recorded runs, one list a run
proc recorded {} {
    set handle [open [file join $::prodera_tests cases replay.txt]]
    set runs {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend runs $line
        }
    }
    close $handle
    return $runs
}

# Whether two times agree within 0.01 ps, both empty counting as agreement
proc same {recorded replayed} {
    if {$recorded eq "" || $replayed eq ""} {
        return [expr {$recorded eq $replayed}]
    }
    return [expr {abs($recorded - $replayed) < 1e-5}]
}

# Replay every recorded run and list those that differ
#
# The start voltages come from conditioning runs in a deck with a gate a
# node; the replayed runs hold every node by the shared gate of a second
# deck, as the characterisation jobs do.
proc replay {runs} {
    set corner typ_1p20V_25C
    set flop [::prodera::measure::cell sg13g2_dfrbp_1]
    set context [::prodera::measure::context $corner]
    set load [dict get $context first_load]
    set conditioning [scratch]
    ::prodera::char::prepare $conditioning $flop $corner mos_tt "replay conditioning" replay
    set session [::prodera::ngspice::start $conditioning deck.sp]
    set starts [dict create]
    foreach entry [::prodera::char::cases $flop] {
        lassign $entry key case levels
        dict set starts $key [::prodera::measure::condition $session $flop $context $case $levels \
            [dict get $context first_transition] [dict get $::prodera::char::conditioning pulse] \
            [dict get $::prodera::char::conditioning gap]]
    }
    ::prodera::ngspice::stop $session

    set cell [dict replace $flop starts $starts]
    set folder [scratch]
    ::prodera::char::prepare $folder $cell $corner mos_tt "replay" replay
    set session [::prodera::ngspice::start $folder deck.sp]
    ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]
    set pairs [::prodera::char::pairs $cell]
    set differing {}
    try {
        foreach run $runs {
            switch -- [lindex $run 0] {
                delay {
                    lassign $run -> case transition pointLoad window qDelay qnDelay qSlew qnSlew
                    set values [::prodera::measure::delay_run $session $cell $context $case $transition $pointLoad $window]
                    foreach key {Q.delay Q_N.delay Q.transition Q_N.transition} want [list $qDelay $qnDelay $qSlew $qnSlew] {
                        if {![same $want [dict get $values $key]]} {
                            lappend differing "$run: $key [dict get $values $key]"
                        }
                    }
                }
                reference {
                    lassign $run -> number data clock delay
                    lassign [lindex $pairs $number 0] setup edge
                    set again [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load "" $delay]
                    if {![same $delay $again]} {
                        lappend differing "$run: $again"
                    }
                }
                probe {
                    lassign $run -> number position data clock reference separation pass delay
                    set members [lsearch -all -inline -not -exact [lindex $pairs $number] {}]
                    lassign [lindex $members $position] arc arcEdge
                    set again [::prodera::measure::constraint_run $session $cell $context $arc $arcEdge \
                        $data $clock $load $separation $reference]
                    if {[dict get $again pass] != $pass || ![same $delay [dict get $again delay]]} {
                        lappend differing "$run: pass [dict get $again pass] delay [dict get $again delay]"
                    }
                }
                default {
                    error "replay.txt: unknown run kind in \"$run\""
                }
            }
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    return $differing
}

# Test the recorded runs
puts "replay: recorded runs"

test replay-1 {every recorded verdict and crossing comes again} -body {
    replay [recorded]
} -cleanup clean -result {}

test replay-2 {the record holds delay, reference and probe runs near each threshold} -body {
    set counts [dict create]
    foreach run [recorded] {
        dict incr counts [lindex $run 0]
    }
    set passes 0
    set fails 0
    foreach run [recorded] {
        if {[lindex $run 0] eq "probe"} {
            incr [expr {[lindex $run 7] ? "passes" : "fails"}]
        }
    }
    list [dict get $counts delay] [dict get $counts reference] [dict get $counts probe] $passes $fails
} -result {4 10 40 20 20}

test replay-3 {a crossing moved by 0.02 ps is caught} -body {
    set run [lsearch -inline -index 0 [recorded] reference]
    lset run 4 [expr {[lindex $run 4] + 2e-5}]
    llength [replay [list $run]]
} -cleanup clean -result 1

if {$saved_pdk eq ""} {
    unset ::env(PDK)
} else {
    set ::env(PDK) $saved_pdk
}
cleanupTests
