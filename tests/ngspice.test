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

cleanupTests
