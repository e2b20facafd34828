# Figures of the README held to their reports

package require tcltest 2
namespace import ::tcltest::*

set scratch_folders {}

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-readme]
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

# Whole text of a file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the figures table: a list of {line figure value report}
# A row that does not parse is returned with an empty report, so that the
# check names it instead of skipping it.
proc figures {text} {
    set rows {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {!$inside} {
            if {[regexp {^\|\s*figure\s*\|\s*value\s*\|\s*report\s*\|\s*$} $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp {^\|[-\s|]+\|\s*$} $line]} {
            continue
        }
        if {![string match |* $line]} {
            break
        }
        if {[regexp {^\|\s*(.*?)\s*\|\s*(.*?)\s*\|\s*`([^`]+)`\s*\|\s*$} $line -> figure value report]} {
            lappend rows [list $number $figure [string trim $value `] $report]
        } else {
            lappend rows [list $number $line "" ""]
        }
    }
    return $rows
}

# Faults of the figures table against the reports under root
proc faults {root rows} {
    if {![llength $rows]} {
        return [list "the README has no row in its figures table"]
    }
    set found {}
    foreach row $rows {
        lassign $row number figure value report
        if {$report eq "" || $value eq ""} {
            lappend found "line $number: no figure, value and report in backticks: $figure"
            continue
        }
        set path [file join $root $report]
        if {![file isfile $path]} {
            lappend found "line $number: the report $report is missing"
            continue
        }
        if {[string first $value [slurp $path]] < 0} {
            lappend found "line $number: \"$value\" does not occur in $report"
        }
    }
    return $found
}

set project [file dirname $::prodera_tests]

puts "readme: figures table"

test readme-figures-1 {every figure of the README occurs in the report it names} -body {
    set rows [figures [slurp [file join $project README.md]]]
    list [expr {[llength $rows] > 0}] [faults $project $rows]
} -result {1 {}}

test readme-figures-2 {a planted wrong value is found} -body {
    set text [slurp [file join $project README.md]]
    lassign [lindex [figures $text] 0] number figure value report

    # Move every digit of the first value by five
    set wrong [string map {0 5 1 6 2 7 3 8 4 9 5 0 6 1 7 2 8 3 9 4} $value]
    set lines [split $text \n]
    set line [lindex $lines $number-1]
    set at [string first "| $value |" $line]
    set planted [string replace $line $at [expr {$at + [string length "| $value |"] - 1}] "| $wrong |"]
    set found [faults $project [figures [join [lreplace $lines $number-1 $number-1 $planted] \n]]]
    list [expr {$wrong ne $value}] [string first $wrong [slurp [file join $project $report]]] \
        [llength $found] [string match "*\"$wrong\" does not occur in $report" [lindex $found 0]]
} -result {1 -1 1 1}

test readme-figures-3 {a row naming a missing report is found} -body {
    set root [scratch]
    set text "| figure | value | report |\n|---|---|---|\n| a figure | 2.8616 % | `reports/none.txt` |\n"
    faults $root [figures $text]
} -cleanup clean -result {{line 3: the report reports/none.txt is missing}}

test readme-figures-4 {a table without rows, or no table at all, fails} -body {
    list [faults $project [figures "| figure | value | report |\n|---|---|---|\n\nText.\n"]] \
        [faults $project [figures "# prodera\n"]]
} -result {{{the README has no row in its figures table}} {{the README has no row in its figures table}}}

test readme-figures-5 {a row without its report in backticks is found} -body {
    set rows [figures "| figure | value | report |\n|---|---|---|\n| a figure | 2.8616 % | reports/release-typ_1p20V_25C.txt |\n"]
    string match "line 3: no figure, value and report in backticks:*" [lindex [faults $project $rows] 0]
} -result 1

test readme-figures-6 {a value found in its own report passes} -body {
    set root [scratch]
    file mkdir [file join $root reports]
    set channel [open [file join $root reports run.txt] w]
    puts $channel "median 2.8616 % of 3016 entries"
    close $channel
    faults $root [figures "| figure | value | report |\n|---|---|---|\n| median | 2.8616 % | `reports/run.txt` |\n"]
} -cleanup clean -result {}

cleanupTests
