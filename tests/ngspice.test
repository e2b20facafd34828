# ngspice session tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::ngspice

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

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-ngspice]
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

# Write an inverter deck on the kit's models and cells
proc inverter_deck {run cell} {
    spill [file join $run deck.sp] [join [list \
        "* $cell step response" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".include sg13g2_stdcell.spice" \
        "vvdd vdd 0 1.2" \
        "vvss vss 0 0" \
        "va a 0 pwl(0 0 100p 0 150p 1.2)" \
        "xinv y a vdd vss $cell" \
        "cy y 0 5f" \
        ".end"] \n]\n
}

# Test the output parser
puts "ngspice: parse"

test ngspice-parse-1 {plain and dotted names} -body {
    ::prodera::ngspice::parse {
        "tp = 1.57502E-10"
        "Q_N.delay = 4.2e-11"
        "  d.a_rise.Y.transition = -3.5e-12  "
    }
} -result {tp 1.57502E-10 Q_N.delay 4.2e-11 d.a_rise.Y.transition -3.5e-12}

test ngspice-parse-2 {dotted name with point coordinates} -body {
    ::prodera::ngspice::parse {"k3.d.a_rise.Y.delay@0.0186@0.001 = 1.2E-11"}
} -result {k3.d.a_rise.Y.delay@0.0186@0.001 1.2E-11}

test ngspice-parse-3 {prompt lines with an equals sign are ignored} -body {
    ::prodera::ngspice::parse {
        {ngspice 5 -> echo "x = $&x"}
        {ngspice 1112 -> echo "tp = $&tp"}
        "Reference value :  9.89500e-10"
        "tp = 2e-10"
    }
} -result {tp 2e-10}

test ngspice-parse-4 {empty value after a failed meas} -body {
    ::prodera::ngspice::parse {"tp = "}
} -result {tp {}}

test ngspice-parse-5 {value with two decimal points} -body {
    ::prodera::ngspice::parse {"tp = 1.2.3"}
} -result {tp {}}

test ngspice-parse-6 {nan is no number} -body {
    ::prodera::ngspice::parse {"tp = nan"}
} -result {tp {}}

# Test the value lookup
puts "ngspice: value"

test ngspice-value-1 {good value} -body {
    ::prodera::ngspice::value {tp 1.5e-10 pe 1.2} tp
} -result 1.5e-10

test ngspice-value-2 {missing name} -body {
    lassign [failure {::prodera::ngspice::value {tp 1.5e-10} Q.delay}] code message
    list $code [string match *Q.delay* $message]
} -result {{PRODERA VALUE MISSING} 1}

test ngspice-value-3 {empty value} -body {
    lassign [failure {::prodera::ngspice::value {tp {}} tp}] code message
    list $code [string match *tp* $message]
} -result {{PRODERA VALUE GARBLED} 1}

test ngspice-value-4 {garbled value} -body {
    lassign [failure {::prodera::ngspice::value {tp 1.2.3} tp}] code message
    list $code [string match *tp* $message]
} -result {{PRODERA VALUE GARBLED} 1}

# Test the problem filter
puts "ngspice: problems"

test ngspice-problems-1 {error lines void a run} -body {
    ::prodera::ngspice::problems {
        "Error: unknown subckt: xinv y a vdd vss sg13g2_inv_99"
        "Circuit: * sg13g2_inv_1 step response"
        "Error: there aren't any circuits loaded."
    }
} -result {{Error: unknown subckt: xinv y a vdd vss sg13g2_inv_99} {Error: there aren't any circuits loaded.}}

test ngspice-problems-2 {time step too small} -body {
    ::prodera::ngspice::problems {"doAnalyses: TRAN:  Timestep too small"}
} -result {{doAnalyses: TRAN:  Timestep too small}}

test ngspice-problems-3 {failed measurements are no problem} -body {
    ::prodera::ngspice::problems {
        "Error: measure  pe  find(AT) : out of interval"
        "Error: &pc: no such variable."
        " meas tran pe find v(q) at=1n failed!"
    }
} -result {}

# Test a real session on the kit
puts "ngspice: session"

test ngspice-session-1 {run folder start-up file} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    set kit [string trimright [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech/ngspice/.spiceinit]]]
    set text [slurp [file join $run .spiceinit]]
    set added [split [string trim [string range $text [string length $kit] end]] \n]
    set kitOsdi [lsearch -all -inline -regexp [split $kit \n] {^\s*osdi\s}]
    set threads [lsearch -all -inline -regexp [split $text \n] {num_threads}]
    list [string equal -length [string length $kit] $kit $text] \
        [expr {[llength $kitOsdi] == 4}] \
        [expr {[lsearch -all -inline -regexp [split $text \n] {^\s*osdi\s}] eq $kitOsdi}] \
        [expr {"set num_threads=1" in $added}] [lindex $threads end]
} -cleanup clean -result {1 1 1 1 {set num_threads=1}}

test ngspice-session-2 {tran and meas give a number} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    set values [::prodera::ngspice::run $session {
        "tran 1p 1n"
        "meas tran tp when v(y)=0.6 fall=1"
        {echo "tp = $&tp"}
    }]
    set delay [::prodera::ngspice::value $values tp]
    list [string is double -strict $delay] [expr {$delay > 100e-12 && $delay < 1e-9}]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {1 1}

test ngspice-session-3 {unknown subcircuit stops the start} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_99
    set outcome [failure {::prodera::ngspice::start $run deck.sp}]
    if {[lindex $outcome 0] eq "none"} {
        ::prodera::ngspice::stop [lindex [lindex $outcome 1] end]
    }
    list [lindex $outcome 0] [string match *sg13g2_inv_99* [lindex $outcome 1]]
} -cleanup clean -result {{PRODERA NGSPICE} 1}

test ngspice-session-4 {stop ends the process} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    set process [pid [dict get $::prodera::ngspice::sessions($session) channel]]
    set running [file exists /proc/$process]
    ::prodera::ngspice::stop $session
    set known [info exists ::prodera::ngspice::sessions($session)]
    list $running [file exists /proc/$process] $known [catch {::prodera::ngspice::stop $session}]
} -cleanup clean -result {1 0 0 0}

# Test the time reader
puts "ngspice: nanoseconds"

test ngspice-nanoseconds-1 {scaled, plain and exponent times} -body {
    lmap text {1n 800p 2e-9 3ns 1.25N .5n 1e-05n 2u 500f} {::prodera::ngspice::nanoseconds $text}
} -result {1.0 0.8 2.0 3.0 1.25 0.5 1e-5 2000.0 0.0005}

test ngspice-nanoseconds-2 {no time fails} -body {
    lmap text {x 1meg 1.2.3n {} n} {lindex [failure {::prodera::ngspice::nanoseconds $text}] 0}
} -result {{PRODERA COST} {PRODERA COST} {PRODERA COST} {PRODERA COST} {PRODERA COST}}

# Read the transient iterations that ngspice -b prints for a deck
proc batch_iterations {run deck} {
    set here [pwd]
    cd $run
    try {
        set ::env(PDK) ihp-sg13g2
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^Transient iterations = (\d+)$} $output -> iterations]} {
        error "ngspice -b printed no transient iterations for $deck"
    }
    return $iterations
}

# Test the cost counters of a session
puts "ngspice: cost"

test ngspice-cost-1 {two transients: runs, summed stops, iterations growing with the window} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    set before [::prodera::ngspice::cost $session]
    set values [::prodera::ngspice::run $session {
        "tran 1p 1n 0 1p"
        "meas tran tp when v(y)=0.6 fall=1"
        {echo "tp = $&tp"}
    }]
    set first [::prodera::ngspice::cost $session]
    ::prodera::ngspice::run $session {"tran 1p 2n 0 1p"}
    set both [::prodera::ngspice::cost $session]
    set short [dict get $first transient_iterations]
    set long [expr {[dict get $both transient_iterations] - $short}]
    puts "    iterations: $short over 1 ns, $long over 2 ns"
    list $before [dict keys $values] [dict get $both runs] [dict get $both simulated_ns] \
        [string is entier -strict $short] [expr {$short > 0}] [expr {$long > $short}]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {{runs 0 simulated_ns 0.0 transient_iterations 0} tp 2 3.0 1 1 1}

test ngspice-cost-2 {iterations add up across mc_source, which restarts the counter} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    ::prodera::ngspice::run $session {"tran 1p 1n 0 1p"}
    set once [dict get [::prodera::ngspice::cost $session] transient_iterations]
    ::prodera::ngspice::run $session {mc_source "tran 1p 1n 0 1p"}
    set cost [::prodera::ngspice::cost $session]
    list [dict get $cost runs] [expr {[dict get $cost transient_iterations] == 2 * $once}]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {2 1}

test ngspice-cost-3 {iterations of one transient equal those that ngspice -b prints} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    ::prodera::ngspice::run $session {"tran 1p 1.5n 0 1p"}
    set counted [dict get [::prodera::ngspice::cost $session] transient_iterations]

    # Run the same deck and transient once more in a batch ngspice
    set text [slurp [file join $run deck.sp]]
    spill [file join $run batch.sp] [string map [list ".end\n" ".control\ntran 1p 1.5n 0 1p\nrusage traniter\n.endc\n.end\n"] $text]
    set printed [batch_iterations $run batch.sp]
    puts "    iterations: $counted counted, $printed printed by ngspice -b"
    list [expr {$counted > 0}] [expr {$counted == $printed}]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {1 1}

test ngspice-cost-4 {a tran without a stop time fails before it is sent} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    set outcome [failure {::prodera::ngspice::run $session {"tran 1p"}}]
    list [lindex $outcome 0] [::prodera::ngspice::cost $session] \
        [string match "*> tran 1p*" [slurp [file join $run session.log]]]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {{PRODERA COST} {runs 0 simulated_ns 0.0 transient_iterations 0} 0}

test ngspice-cost-5 {a reading that the counter did not ask for fails the batch and the session's cost} -setup {
    set env(PDK) ihp-sg13g2
    set session ""
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    inverter_deck $run sg13g2_inv_1
    set session [::prodera::ngspice::start $run deck.sp]
    set outcome [failure {::prodera::ngspice::run $session {"tran 1p 1n 0 1p" "rusage traniter"}}]
    ::prodera::ngspice::run $session {"tran 1p 1n 0 1p"}
    list [lindex $outcome 0] [lindex [failure {::prodera::ngspice::cost $session}] 0]
} -cleanup {
    if {$session ne ""} {
        ::prodera::ngspice::stop $session
    }
    clean
} -result {{PRODERA COST} {PRODERA COST}}

test ngspice-cost-6 {no session fails} -body {
    lindex [failure {::prodera::ngspice::cost session-none}] 0
} -result {PRODERA COST}

# Test the calibration run
puts "ngspice: calibrate"

test ngspice-calibrate-1 {the deck runs in a run folder and is timed} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [scratch]
    ::prodera::ngspice::folder $run
    set seconds [::prodera::ngspice::calibrate $run]
    set log [slurp [file join $run calibration.log]]
    puts "    calibration: $seconds s"
    list [expr {$seconds > 0.05 && $seconds < 30}] [regexp -line {^delay = [0-9.]+E-1[01]$} $log] \
        [regexp -line {^Transient iterations = [1-9]\d*$} $log]
} -cleanup clean -result {1 1 1}

test ngspice-calibrate-2 {a folder without the kit's start-up file fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [scratch]
    spill [file join $run .spiceinit] "set num_threads=1\n"
    set outcome [failure {::prodera::ngspice::calibrate $run}]
    list [lindex $outcome 0] [string match "*calibration run*failed*" [lindex $outcome 1]]
} -cleanup clean -result {{PRODERA CALIBRATION} 1}

test ngspice-calibrate-3 {a deck that measures no delay fails} -setup {
    set env(PDK) ihp-sg13g2
    set saved_root $::prodera::ngspice::root
} -body {
    set root [scratch]
    file mkdir [file join $root decks]
    set text [slurp [file join $saved_root decks calibration.sp]]
    spill [file join $root decks calibration.sp] [regsub -line {^meas .*$} $text {}]
    set ::prodera::ngspice::root $root
    set run [scratch]
    ::prodera::ngspice::folder $run
    set outcome [failure {::prodera::ngspice::calibrate $run}]
    list [lindex $outcome 0] [string match "*no chain delay*" [lindex $outcome 1]]
} -cleanup {
    set ::prodera::ngspice::root $saved_root
    clean
} -result {{PRODERA CALIBRATION} 1}

test ngspice-calibrate-4 {a missing deck fails} -setup {
    set saved_root $::prodera::ngspice::root
} -body {
    set ::prodera::ngspice::root [scratch]
    lindex [failure {::prodera::ngspice::calibrate [scratch]}] 0
} -cleanup {
    set ::prodera::ngspice::root $saved_root
    clean
} -result {PRODERA CALIBRATION}

cleanupTests
