# Job cost and budget tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::ngspice
package require prodera::char

# Remember the environment
set saved_environment {}
foreach name {PDK PDK_ROOT PRODERA_CACHE} {
    if {[info exists env($name)]} {
        dict set saved_environment $name $env($name)
    }
}
set scratch_folders {}

# Put PDK, PDK_ROOT and PRODERA_CACHE back
proc restore_environment {} {
    global env saved_environment
    foreach name {PDK PDK_ROOT PRODERA_CACHE} {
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
    close [file tempfile path prodera-budget]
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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Cost lines of a job that ran
set good_cost [join {
    "runs = 612"
    "simulated_ns = 2150.25"
    "transient_iterations = 731004"
    "seconds = 312.5"
    "calibration_seconds = 0.45"
    "cached = 0"
} \n]\n

# Read cost lines written to a scratch file
proc read_cost_text {text} {
    set path [file join [scratch] cost.txt]
    spill $path $text
    return [::prodera::ngspice::read_cost $path]
}

# Error code of reading cost lines with one line replaced
proc replaced {name line} {
    set text [regsub -line "^$name = .*\$" $::good_cost $line]
    lindex [failure {read_cost_text $text}] 0
}

# Test the cost file
puts "budget: cost file"

test budget-cost-1 {written and read back} -body {
    set path [file join [scratch] cost.txt]
    ::prodera::ngspice::write_cost $path [read_cost_text $::good_cost]
    list [string equal [slurp $path] $::good_cost] [::prodera::ngspice::read_cost $path]
} -cleanup clean -result [list 1 {runs 612 simulated_ns 2150.25 transient_iterations 731004 seconds 312.5 calibration_seconds 0.45 cached 0}]

test budget-cost-2 {each missing line fails} -body {
    lmap name $::prodera::ngspice::cost_names {
        lindex [failure {read_cost_text [regsub -line "^$name = .*\n" $::good_cost {}]}] 0
    }
} -cleanup clean -result [lrepeat 6 {PRODERA COST}]

test budget-cost-3 {garbled lines fail} -body {
    list [replaced runs "runs = two"] [replaced runs "runs=612"] [replaced runs "runs = 612 runs"] \
        [replaced cached "cache = 0"] [replaced simulated_ns "simulated_ns = nan"] \
        [replaced transient_iterations "transient_iterations = 7.5"] \
        [lindex [failure {read_cost_text "\n$::good_cost"}] 0] \
        [lindex [failure {read_cost_text "${::good_cost}runs = 612\n"}] 0] \
        [lindex [failure {read_cost_text ""}] 0]
} -cleanup clean -result [lrepeat 9 {PRODERA COST}]

test budget-cost-4 {limits: the value at the limit passes, just past it fails} -body {
    list [dict get [read_cost_text [regsub -line {^cached = 0$} $::good_cost {cached = 1}]] cached] \
        [replaced cached "cached = 2"] \
        [dict get [read_cost_text [regsub -line {^seconds = .*$} $::good_cost {seconds = 0.001}]] seconds] \
        [replaced seconds "seconds = 0"] [replaced calibration_seconds "calibration_seconds = 0"] \
        [replaced runs "runs = -1"] [replaced simulated_ns "simulated_ns = -0.001"]
} -cleanup clean -result {1 {PRODERA COST} 0.001 {PRODERA COST} {PRODERA COST} {PRODERA COST} {PRODERA COST}}

test budget-cost-5 {a job without transients has no time or iterations, and one with has both} -body {
    set idle [join {"runs = 0" "simulated_ns = 0.0" "transient_iterations = 0" "seconds = 0.2" "calibration_seconds = 0.45" "cached = 0"} \n]
    list [dict get [read_cost_text $idle] runs] \
        [lindex [failure {read_cost_text [regsub -line {^transient_iterations = 0$} $idle {transient_iterations = 5}]}] 0] \
        [replaced transient_iterations "transient_iterations = 0"] [replaced simulated_ns "simulated_ns = 0"]
} -cleanup clean -result {0 {PRODERA COST} {PRODERA COST} {PRODERA COST}}

test budget-cost-6 {a missing file fails, and a cost without a name is not written} -body {
    set folder [scratch]
    list [lindex [failure {::prodera::ngspice::read_cost [file join $folder cost.txt]}] 0] \
        [lindex [failure {::prodera::ngspice::write_cost [file join $folder cost.txt] {runs 1}}] 0]
} -cleanup clean -result {{PRODERA COST} {PRODERA COST}}

# Run one short transient as a job body
proc transient_body {session} {
    ::prodera::ngspice::run $session {"tran 1p 0.5n 0 1p"}
    dict set ::prodera::char::results done 1
}

# Test the cost that a job writes
puts "budget: job"

test budget-job-1 {a job writes its cost, and a cache hit brings it back marked cached} -setup {
    set env(PRODERA_CACHE) [scratch]
    set env(PDK) ihp-sg13g2
} -body {
    set folder [file join [scratch] job]
    set cell [::prodera::measure::cell sg13g2_inv_1]
    ::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "cost test" transient_body
    set made [::prodera::ngspice::read_cost [file join $folder cost.txt]]
    set results [slurp [file join $folder results.txt]]
    set logged [file exists [file join $folder calibration.log]]
    set entry [glob -directory $env(PRODERA_CACHE) *]
    set stored [::prodera::ngspice::read_cost [file join $entry cost.txt]]
    ::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "cost test" transient_body
    set hit [::prodera::ngspice::read_cost [file join $folder cost.txt]]
    puts "    job cost: $made"
    list [dict get $made runs] [dict get $made simulated_ns] [expr {[dict get $made transient_iterations] > 0}] \
        [dict get $made cached] [dict get $stored cached] [dict get $hit cached] \
        [expr {[dict remove $hit cached] eq [dict remove $made cached]}] \
        $logged $results
} -cleanup clean -result [list 1 0.5 1 0 0 1 1 1 "done = 1\n"]

test budget-job-2 {a cache entry without cost.txt fails the job} -setup {
    set env(PRODERA_CACHE) [scratch]
    set env(PDK) ihp-sg13g2
} -body {
    set folder [file join [scratch] job]
    set cell [::prodera::measure::cell sg13g2_inv_1]
    ::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "cost test" transient_body
    file delete [file join [glob -directory $env(PRODERA_CACHE) *] cost.txt]
    set outcome [failure {::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "cost test" transient_body}]
    list [lindex $outcome 0] [string match "*has no cost.txt*" [lindex $outcome 1]]
} -cleanup clean -result {{PRODERA CACHE} 1}

test budget-job-3 {a failing calibration fails the job before its session} -setup {
    set env(PRODERA_CACHE) [scratch]
    set env(PDK) ihp-sg13g2
    set saved_root $::prodera::ngspice::root
} -body {
    set ::prodera::ngspice::root [scratch]
    set folder [file join [scratch] job]
    set cell [::prodera::measure::cell sg13g2_inv_1]
    set outcome [failure {::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "cost test" transient_body}]
    list [lindex $outcome 0] [file exists [file join $folder session.log]] [file exists [file join $folder results.txt]] \
        [glob -nocomplain -directory $env(PRODERA_CACHE) *]
} -cleanup {
    set ::prodera::ngspice::root $saved_root
    clean
} -result {{PRODERA CALIBRATION} 0 0 {}}

# A copy of the project's code in a git clone of its own, with the logs of
# a measured make check (tests/cases/budget-time.txt and budget-memory.txt
# are those of commit 20e9ab5 on two cores)
proc project {} {
    set root [scratch]
    set project [file dirname $::prodera_tests]
    foreach folder {bin lib cells} {
        file copy [file join $project $folder] [file join $root $folder]
    }
    file mkdir [file join $root reports]
    foreach {name case} {make-check-time.txt budget-time.txt make-check-memory.txt budget-memory.txt} {
        file copy [file join $::prodera_tests cases $case] [file join $root $name]
    }
    spill [file join $root make-check-times.txt] [join {
        "1500.00 tclsh bin/prodera sample sg13g2_dfrbp_1 typ_1p20V_25C A 0 5"
        "1500.00 tclsh bin/prodera sample sg13g2_dfrbp_1 typ_1p20V_25C A 5 5"
        "30.00 tclsh bin/prodera sample sg13g2_inv_1 typ_1p20V_25C A 0 5"
        "90.00 tclsh bin/prodera nominal delay sg13g2_dfrbp_1 typ_1p20V_25C"
        "400.50 tclsh bin/prodera nominal constraint sg13g2_dfrbp_1 typ_1p20V_25C 0 grid 0"
        "200.10 tclsh bin/prodera nominal constraint sg13g2_dfrbp_1 typ_1p20V_25C 0 midpoints 1"
        "300.00 tclsh tests/all.tcl"
        "120.00 tclsh bin/prodera gate typ_1p20V_25C sg13g2_dfrbp_1 build/liberty/prodera_typ_1p20V_25C.lib"
        "240.00 signoff run signoff/prodera-ci.toml"
        "12.00 tclsh bin/prodera fit sg13g2_dfrbp_1 typ_1p20V_25C A all sg13g2_inv_1 sg13g2_dfrbp_1"
    } \n]\n
    exec git -C $root init -q
    exec git -C $root -c user.name=prodera-test -c user.email=prodera-test@localhost -c commit.gpgsign=false \
        commit -q --allow-empty -m "budget test tree"
    return $root
}

# Write a finished run folder: its deck's plan, results and cost
proc run_folder {root tag plan results cost} {
    set folder [file join $root build run typ_1p20V_25C-$tag]
    spill [file join $folder deck.sp] "* test deck\n* plan: $plan\n.end\n"
    spill [file join $folder results.txt] [join [lmap {name value} $results {string cat "$name = $value"}] \n]\n
    if {$cost ne ""} {
        lassign $cost runs simulated iterations seconds calibration cached
        spill [file join $folder cost.txt] [join [list "runs = $runs" "simulated_ns = $simulated" \
            "transient_iterations = $iterations" "seconds = $seconds" "calibration_seconds = $calibration" \
            "cached = $cached"] \n]\n
    }
    return $folder
}

# Write run folders of both cells, with two sample-A jobs of sg13g2_dfrbp_1,
# and return the last folder
proc run_folders {root} {
    run_folder $root sg13g2_inv_1-nominal-conditioning {nominal conditioning sg13g2_inv_1 typ_1p20V_25C} {} {0 0.0 0 0.2 0.45 0}
    run_folder $root sg13g2_inv_1-nominal-delay {nominal delay sg13g2_inv_1 typ_1p20V_25C} {d 1} {120 150.0 200000 60.0 0.4 1}
    run_folder $root sg13g2_dfrbp_1-nominal-delay {nominal delay sg13g2_dfrbp_1 typ_1p20V_25C} {d 1} {300 900.0 400000 390.0 0.5 0}
    run_folder $root sg13g2_dfrbp_1-sample-A-0 {sample sg13g2_dfrbp_1 typ_1p20V_25C set A base 1 first 0 count 5 kinds all} \
        {k0.runs.0@0.1@0.1 6 k1.runs.0@0.1@0.1 9 k2.runs.0@0.1@0.1 7 k0.d@1@1 0.2} {600 2100.5 700000 300.0 0.5 0}
    run_folder $root sg13g2_dfrbp_1-sample-A-5 {sample sg13g2_dfrbp_1 typ_1p20V_25C set A base 1 first 5 count 5 kinds all} \
        {k5.runs.0@0.1@0.1 8} {640 2200.5 760000 330.0 0.6 0}
}

# Run bin/prodera budget in a copy; returns its exit status and its output
proc run_budget {root} {
    set status [catch {exec tclsh [file join $root bin prodera] budget typ_1p20V_25C \
        [file join $root make-check-time.txt] [file join $root make-check-memory.txt] \
        [file join $root make-check-times.txt] [file join $root build run] sg13g2_inv_1 sg13g2_dfrbp_1 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# Test the budget report
puts "budget: report"

test budget-report-1 {one Monte Carlo sample and a draw, against figures worked out in the test} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    lassign [run_budget $root] status output
    set report [slurp [file join $root reports budget.md]]

    # 1240 runs, 4301 ns and 1,460,000 iterations over 10 samples; draws 6, 9, 7 and 8
    list $status \
        [expr {[string first "| sg13g2_dfrbp_1 one Monte Carlo sample | 124 runs, 430 simulated ns, 146,000 transient iterations | at most 160,000 transient iterations and 470 simulated ns |" $report] >= 0}] \
        [expr {[string first "| runs of a constraint draw | mean 7.50 | at most 8 |" $report] >= 0}] \
        [expr {[string first "| sg13g2_dfrbp_1 sample-A | 2 | 0 | 1240 | 4301.0 | 1,460,000 | 315.0 s | 0.550 s | 575.0 |" $report] >= 0}] \
        [expr {[string first "| sg13g2_inv_1 nominal-delay | 1 | 1 | 120 | 150.0 | 200,000 | 60.0 s | 0.400 s | 150.0 |" $report] >= 0}] \
        [expr {[string first "| sg13g2_inv_1 nominal-conditioning | 1 | 0 | 0 | 0.0 | 0 |" $report] >= 0}] \
        [regexp {read against the time of the fixed calibration deck} $report] \
        [regexp {\| wall time \| 2:48:29 \|} $report] [regexp {with 1 of its jobs from the cache:} $report]
} -cleanup clean -result {0 1 1 1 1 1 1 1 1}

test budget-parts-1 {job-minutes of each part, against sums worked out in the test} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    lassign [run_budget $root] status output
    set report [slurp [file join $root reports budget.md]]

    # Seed set A 3000 s; inv_1 and the delay table 120 s; constraint 600.6 s;
    # tests and gate 420 s; signoff 240 s; fit 12 s; 4392.6 s in all
    list $status \
        [expr {[string first "| sg13g2_dfrbp_1 seed set A | 2 | 50.0 | 80 |" $report] >= 0}] \
        [expr {[string first "| sg13g2_inv_1, both nominal delay tables and the conditioning runs | 2 | 2.0 | 10 |" $report] >= 0}] \
        [expr {[string first "| nominal constraint tables at the committed index | 2 | 10.0 | 20 |" $report] >= 0}] \
        [expr {[string first "| off-grid gate of the CI sample, search comparison, hand checks, unit tests | 2 | 7.0 | 10 |" $report] >= 0}] \
        [expr {[string first "| signoff run with the 300-sample bench | 1 | 4.0 | 5 |" $report] >= 0}] \
        [expr {[string first "| fit, Liberty file and merge of sg13g2_dfrbp_1 | 1 | 0.2 | not in the table |" $report] >= 0}] \
        [expr {[string first "| total | 10 | 73.2 | 125 |" $report] >= 0}] \
        [expr {[string first "at the committed index, the midpoints of the CI list checked | 10.0 job-minutes | at most 20 job-minutes |" $report] >= 0}]
} -cleanup clean -result {0 1 1 1 1 1 1 1 1}

test budget-report-2 {the report names its inputs inside the project and keeps the logs beside it} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    lassign [run_budget $root] status output
    set report [slurp [file join $root reports budget.md]]
    list $status \
        [expr {[string first "`bin/prodera budget typ_1p20V_25C make-check-time.txt make-check-memory.txt make-check-times.txt build/run sg13g2_inv_1 sg13g2_dfrbp_1`" $report] >= 0}] \
        [expr {[string first $root $report] < 0}] \
        [expr {[slurp [file join $root reports make-check-memory.txt]] eq [slurp [file join $root make-check-memory.txt]]}] \
        [regexp {The run folders under `build/run`, whose `cost.txt` files give the costs of each job kind above, are bulk results and are not kept} $report]
} -cleanup clean -result {0 1 1 1 1}

test budget-report-3 {an input outside the project fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    set outside [scratch]
    file copy [file join $root make-check-time.txt] [file join $outside make-check-time.txt]
    set status [catch {exec tclsh [file join $root bin prodera] budget typ_1p20V_25C \
        [file join $outside make-check-time.txt] [file join $root make-check-memory.txt] \
        [file join $root make-check-times.txt] [file join $root build run] sg13g2_inv_1 sg13g2_dfrbp_1 2>@1} output]
    list $status [string match "*make-check-time.txt lies outside the project*" $output] [file exists [file join $root reports budget.md]]
} -cleanup clean -result {1 1 0}

# Run the budget with one line of the times file replaced
proc times_with {line} {
    set root [project]
    run_folders $root
    set path [file join $root make-check-times.txt]
    spill $path "[slurp $path]$line\n"
    lassign [run_budget $root] status output
    list $status $output [file exists [file join $root reports budget.md]]
}

test budget-parts-2 {a command of no part fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    lassign [times_with "5.00 tclsh bin/prodera study typ_1p20V_25C sg13g2_inv_1"] status output written
    list $status [string match "*times a command of no part of make check: tclsh bin/prodera study*" $output] $written
} -cleanup clean -result {1 1 0}

test budget-parts-3 {a command that failed, a garbled line and an empty file fail} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set exited [times_with "Command exited with non-zero status 1"]
    clean
    set garbled [times_with "many tclsh tests/all.tcl"]
    clean
    set root [project]
    run_folders $root
    spill [file join $root make-check-times.txt] ""
    lassign [run_budget $root] status output
    list [lrange $exited 0 0] [string match "*is no time of a command: Command exited*" [lindex $exited 1]] \
        [lindex $garbled 0] [string match "*is no time of a command: many*" [lindex $garbled 1]] \
        $status [string match "*times no command" $output]
} -cleanup clean -result {1 1 1 1 1 1}

test budget-report-2 {a run folder without cost.txt fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    set folder [run_folder $root sg13g2_dfrbp_1-sample-A-10 {sample sg13g2_dfrbp_1 typ_1p20V_25C set A base 1 first 10 count 5 kinds all} \
        {k10.runs.0@0.1@0.1 8} ""]
    lassign [run_budget $root] status output
    list $status [string match "*[file tail $folder] has no cost.txt*" $output] \
        [file exists [file join $root reports budget.md]]
} -cleanup clean -result {1 1 0}

test budget-report-3 {a garbled cost file in a run folder fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    set folder [run_folders $root]
    set path [file join $folder cost.txt]
    spill $path [regsub -line {^transient_iterations = .*$} [slurp $path] {transient_iterations = many}]
    lassign [run_budget $root] status output
    list $status [string match "*transient_iterations = many*" $output]
} -cleanup clean -result {1 1}

test budget-report-4 {no sample-A job of sg13g2_dfrbp_1 fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    foreach folder [glob -directory [file join $root build run] *sample-A*] {
        file delete -force $folder
    }
    lassign [run_budget $root] status output
    list $status [string match "*no finished sample-A job of sg13g2_dfrbp_1*" $output]
} -cleanup clean -result {1 1}

test budget-report-5 {a sample job whose deck names no sample count fails} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    set folder [run_folders $root]
    spill [file join $folder deck.sp] "* test deck\n.end\n"
    lassign [run_budget $root] status output
    list $status [string match "*names no sample count*" $output]
} -cleanup clean -result {1 1}

test budget-report-6 {an unfinished job is left out and named} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set root [project]
    run_folders $root
    file mkdir [file join $root build run typ_1p20V_25C-sg13g2_dfrbp_1-sample-A-10]
    lassign [run_budget $root] status output
    list $status [string match "*1 run folders of the cells hold no results*" $output]
} -cleanup clean -result {0 1}

cleanupTests
