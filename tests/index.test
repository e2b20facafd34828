# Tests of the committed constraint index and the build at it

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char

set saved_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
set ::env(PDK) ihp-sg13g2
set scratch_folders {}

# Make an empty scratch folder
proc scratch {} {
    close [file tempfile path prodera-index]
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

# Write an index file of lines and return its path
proc index_text {lines} {
    set path [file join [scratch] index.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A 3 by 2 index of one pair with two quantities whose entries all differ
proc small {} {
    return [list "# a test index" \
        "index 0 1 0.1 0.2 0.4" "index 0 2 0.05 0.15" \
        "row 0 c.D.setup_rising.rise 0.1 0.010 0.020" \
        "row 0 c.D.setup_rising.rise 0.2 0.030 0.050" \
        "row 0 c.D.setup_rising.rise 0.4 0.070 0.110" \
        "row 0 c.D.hold_rising.fall 0.1 -0.001 -0.002" \
        "row 0 c.D.hold_rising.fall 0.2 -0.003 -0.005" \
        "row 0 c.D.hold_rising.fall 0.4 -0.007 -0.013"]
}

# Error code and message of reading an index
proc refused {lines} {
    list [catch {::prodera::char::read_index [index_text $lines]} message options] \
        [lindex [dict get $options -errorcode] 1] $message
}

puts "index: reading"

test index-read-1 {an index is read into its tables, a row a data transition} -body {
    set entry [dict get [::prodera::char::read_index [index_text [small]]] 0]
    list [dict get $entry index1] [dict get $entry index2] [dict get $entry values c.D.setup_rising.rise] \
        [::prodera::char::Committed $entry c.D.hold_rising.fall 0.4 0.05]
} -cleanup clean -result {{0.1 0.2 0.4} {0.05 0.15} {{0.01 0.02} {0.03 0.05} {0.07 0.11}} -0.007}

test index-read-2 {a missing index file fails and asks for make refine} -body {
    list [catch {::prodera::char::read_index /nonexistent/nokit.tcl} message] $message
} -result {1 {no committed constraint index /nonexistent/nokit.tcl: run make refine}}

test index-read-3 {a row removed with its index entry still reads} -body {
    set lines [lsearch -all -inline -not -glob [small] "row 0 * 0.2 *"]
    set lines [lreplace $lines 1 1 "index 0 1 0.1 0.4"]
    dict get [::prodera::char::read_index [index_text $lines]] 0 values c.D.hold_rising.fall
} -cleanup clean -result {{-0.001 -0.002} {-0.007 -0.013}}

test index-read-4 {a row missing from one quantity fails} -body {
    refused [lsearch -all -inline -not -glob [small] "row 0 c.D.hold_rising.fall 0.2 *"]
} -cleanup clean -match glob -result {1 INDEX {*c.D.hold_rising.fall of pair 0 has no row at 0.2}}

test index-read-5 {a row outside index 1 fails} -body {
    refused [concat [small] [list "row 0 c.D.hold_rising.fall 0.3 -0.004 -0.008"]]
} -cleanup clean -match glob -result {1 INDEX {*c.D.hold_rising.fall of pair 0 has rows at 0.3 outside index 1}}

test index-read-6 {a short row fails} -body {
    refused [lreplace [small] 3 3 "row 0 c.D.setup_rising.rise 0.1 0.010"]
} -cleanup clean -match glob -result {1 INDEX {*row 0.1 of c.D.setup_rising.rise has 1 values for 2 clock transitions}}

test index-read-7 {a value that is no number fails} -body {
    refused [lreplace [small] 4 4 "row 0 c.D.setup_rising.rise 0.2 0.030 nan"]
} -cleanup clean -match glob -result {1 INDEX {*line 5 holds "nan", not a number}}

test index-read-8 {an index that does not rise fails} -body {
    refused [lreplace [small] 1 1 "index 0 1 0.1 0.4 0.2"]
} -cleanup clean -match glob -result {1 INDEX {*index 1 of pair 0 does not rise at 0.4, 0.2}}

test index-read-9 {a row given twice fails} -body {
    refused [concat [small] [list "row 0 c.D.setup_rising.rise 0.2 0.030 0.050"]]
} -cleanup clean -match glob -result {1 INDEX {*gives row 0.2 of c.D.setup_rising.rise again}}

test index-read-10 {an unknown line and an empty file fail} -body {
    list [lrange [refused [concat [small] [list "column 0 x 1 2"]]] 0 1] [lrange [refused {"# nothing"}] 0 2]
} -cleanup clean -match glob -result {{1 INDEX} {1 INDEX {*holds no pair}}}

test index-read-11 {a pair without its second index fails} -body {
    refused [lsearch -all -inline -not -exact [small] "index 0 2 0.05 0.15"]
} -cleanup clean -match glob -result {1 INDEX {*pair 0 lacks an index}}

test index-read-13 {a trace is kept by quantity and grid point} -body {
    set entry [dict get [::prodera::char::read_index [index_text [concat [small] \
        [list "trace 0 c.D.hold_rising.fall 0.2 0.15 {-0.0045 0 -0.002} {-0.005 1 0.001}"]]]] 0]
    list [dict get $entry traces c.D.hold_rising.fall {0.2 0.15}] [dict keys [dict get $entry traces]]
} -cleanup clean -result {{{-0.0045 0 -0.002} {-0.005 1 0.001}} c.D.hold_rising.fall}

test index-read-14 {a trace off the grid, of no quantity, of one probe or garbled fails} -body {
    set cases [list "trace 0 c.D.hold_rising.fall 0.3 0.15 {-0.0045 0 -0.002} {-0.005 1 0.001}" \
        "trace 0 c.D.other.rise 0.2 0.15 {-0.0045 0 -0.002} {-0.005 1 0.001}" \
        "trace 0 c.D.hold_rising.fall 0.2 0.15 {-0.005 1 0.001}" \
        "trace 0 c.D.hold_rising.fall 0.2 0.15 {-0.0045 maybe -0.002} {-0.005 1 0.001}"]
    lmap line $cases {
        lassign [refused [concat [small] [list $line]]] status code message
        list $status $code [regexp {off the grid|but no rows|is no trace} $message]
    }
} -cleanup clean -result {{1 INDEX 1} {1 INDEX 1} {1 INDEX 1} {1 INDEX 1}}

test index-read-15 {a trace given twice fails} -body {
    set line "trace 0 c.D.hold_rising.fall 0.2 0.15 {-0.0045 0 -0.002} {-0.005 1 0.001}"
    refused [concat [small] [list $line $line]]
} -cleanup clean -match glob -result {1 INDEX {*gives the trace of c.D.hold_rising.fall at 0.2, 0.15 again}}

test index-read-12 {a point off the grid has no committed value} -body {
    set entry [dict get [::prodera::char::read_index [index_text [small]]] 0]
    list [catch {::prodera::char::Committed $entry c.D.hold_rising.fall 0.3 0.05} message] $message
} -cleanup clean -result {1 {0.3, 0.05 ns is no grid point of the committed index}}

puts "index: midpoint list"

test index-list-1 {a 12 by 12 index lists both end intervals of both axes and one in four of the rest} -body {
    set index {0.0186 0.0483 0.0966 0.135 0.174 0.2517 0.3294 0.4229 0.51636 0.8897 1.263 2.5074}
    lassign [::prodera::char::midpoint_list $index $index] listed rest
    set middles [::prodera::table::Midpoints $index index]
    set edges [list [lindex $middles 0] [lindex $middles end]]
    set inner [lmap point $listed {expr {[lindex $point 0] in $edges || [lindex $point 1] in $edges ? [continue] : $point}}]
    list [llength [::prodera::char::midpoints $index $index]] [llength $listed] [llength $rest] [llength $inner] \
        [expr {[list 0.03345 0.0186] in $listed}] [expr {[list 2.5074 1.8852] in $listed}] \
        [expr {[list 0.1545 0.03345] in $listed}] [lindex $inner 0] [lindex $rest 0]
} -result {385 163 222 75 1 1 1 {0.0186 0.07245} {0.0186 0.1158}}

test index-list-2 {a 2 by 2 index lists its every midpoint} -body {
    lassign [::prodera::char::midpoint_list {0.1 0.3} {0.2 0.6}] listed rest
    list $listed $rest
} -result {{{0.1 0.4} {0.2 0.2} {0.2 0.4} {0.2 0.6} {0.3 0.4}} {}}

puts "index: runs at the committed index of sg13g2_dfrbp_1"

# A session of sg13g2_dfrbp_1 conditioned as the jobs are: {session cell
# context load}
proc flop {} {
    set corner typ_1p20V_25C
    set flop [::prodera::measure::cell sg13g2_dfrbp_1]
    set context [::prodera::measure::context $corner]
    set folder [scratch]
    ::prodera::char::prepare $folder $flop $corner mos_tt "index conditioning" index
    set session [::prodera::ngspice::start $folder deck.sp]
    set starts [dict create]
    try {
        foreach entry [::prodera::char::cases $flop] {
            lassign $entry key case levels
            dict set starts $key [::prodera::measure::condition $session $flop $context $case $levels \
                [dict get $context first_transition] [dict get $::prodera::char::conditioning pulse] \
                [dict get $::prodera::char::conditioning gap]]
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    set cell [dict replace $flop starts $starts]
    set folder [scratch]
    ::prodera::char::prepare $folder $cell $corner mos_tt "index" index
    set session [::prodera::ngspice::start $folder deck.sp]
    ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]
    return [list $session $cell $context [dict get $context first_load]]
}

# Pair 0 of sg13g2_dfrbp_1 from an index file
proc pair0 {path} {
    return [dict get [::prodera::char::read_index $path] 0]
}
set committed_index [file join [file dirname $::prodera_tests] cells index sg13g2_dfrbp_1.typ_1p20V_25C.tcl]

test index-grid-1 {a grid point whose committed value holds gets it back from two probes} -body {
    lassign [flop] session cell context load
    set ::prodera::char::results [dict create]
    set entry [pair0 $committed_index]
    set pair [lindex [::prodera::char::pairs $cell] 0]
    set point [list [lindex [dict get $entry index1] 3] [lindex [dict get $entry index2] 2]]
    try {
        ::prodera::char::GridPoints $session $cell $context $pair $load $entry [list $point]
        set steps [dict get [::prodera::ngspice::cost $session] runs]
    } finally {
        ::prodera::ngspice::stop $session
    }
    set results $::prodera::char::results
    list $steps {*}[lmap member [::prodera::char::members $pair] {
        set name [lindex $member 0]
        list [expr {[dict get $results [::prodera::char::at $name {*}$point]] == [::prodera::char::Committed $entry $name {*}$point]}] \
            [llength [dict get $results [::prodera::char::at trace.$name {*}$point]]] \
            [dict exists $results [::prodera::char::at full.$name {*}$point]]
    }]
} -cleanup clean -result {5 {1 2 0} {1 2 0}}

test index-grid-3 {a confirmed point of the sigma grid keeps the refinement's trace} -body {
    lassign [flop] session cell context load
    set ::prodera::char::results [dict create]
    set entry [pair0 $committed_index]
    set pair [lindex [::prodera::char::pairs $cell] 0]
    set point [list [lindex [dict get $entry index1] end] [lindex [dict get $entry index2] 0]]
    try {
        ::prodera::char::GridPoints $session $cell $context $pair $load $entry [list $point]
    } finally {
        ::prodera::ngspice::stop $session
    }
    set results $::prodera::char::results
    lmap member [::prodera::char::members $pair] {
        set name [lindex $member 0]
        set trace [dict get $results [::prodera::char::at trace.$name {*}$point]]
        list [expr {$trace eq [dict get $entry traces $name $point]}] [expr {[llength $trace] > 2}]
    }
} -cleanup clean -result {{1 1} {1 1}}

test index-grid-2 {a committed value moved by three tolerances gets a full search that finds it again} -body {
    lassign [flop] session cell context load
    set ::prodera::char::results [dict create]
    set entry [pair0 $committed_index]
    set pair [lindex [::prodera::char::pairs $cell] 0]
    set point [list [lindex [dict get $entry index1] 3] [lindex [dict get $entry index2] 2]]
    set tolerance [dict get $::prodera::char::search nominal]

    # Move setup up and hold down by three tolerances at the point
    set moved $entry
    set originals {}
    foreach member [::prodera::char::members $pair] sign {1 -1} {
        set name [lindex $member 0]
        set table [dict get $entry values $name]
        set value [::prodera::char::Committed $entry $name {*}$point]
        lappend originals $value
        lset table 3 2 [expr {$value + 3 * $sign * $tolerance}]
        dict set moved values $name $table
    }
    try {
        ::prodera::char::GridPoints $session $cell $context $pair $load $moved [list $point]
    } finally {
        ::prodera::ngspice::stop $session
    }
    set results $::prodera::char::results
    lmap member [::prodera::char::members $pair] original $originals {
        set name [lindex $member 0]
        set found [dict get $results [::prodera::char::at $name {*}$point]]
        puts "  $name: committed [format %.4f [expr {1000 * $original}]] ps, found [format %.4f [expr {1000 * $found}]] ps"
        list [dict exists $results [::prodera::char::at full.$name {*}$point]] \
            [expr {abs($found - $original) <= $tolerance + 1e-12}] \
            [expr {[llength [dict get $results [::prodera::char::at trace.$name {*}$point]]] > 2}]
    }
} -cleanup clean -result {{1 1 1} {1 1 1}}

# Bilinear reference of a midpoint from the references of the four grid
# points around it in results
proc interpolated_reference {results edge index1 index2 data clock} {
    lassign [::prodera::table::Locate $index1 $data] i1 i2
    lassign [::prodera::table::Locate $index2 $clock] j1 j2
    set xs [list [lindex $index1 $i1] [lindex $index1 $i2]]
    set ys [list [lindex $index2 $j1] [lindex $index2 $j2]]
    set corners [lmap x $xs {lmap y $ys {dict get $results [::prodera::char::at ref.$edge $x $y]}}]
    return [::prodera::table::interpolate $xs $ys $corners $data $clock]
}

# The build runs a reference at every midpoint it checks, since this case
# fails: it is kept as a listed miss (tests/misses)
test index-reference-1 {interpolated references lie within 0.1 ps of direct runs at four midpoints} -body {
    lassign [flop] session cell context load
    set entry [pair0 $committed_index]
    set index1 [dict get $entry index1]
    set index2 [dict get $entry index2]
    set middles1 [::prodera::table::Midpoints $index1 index1]
    set middles2 [::prodera::table::Midpoints $index2 index2]
    set inner1 [expr {[llength $middles1] / 3}]
    set inner2 [expr {2 * [llength $middles2] / 3}]
    set points [list [list [lindex $middles1 0] [lindex $middles2 0]] \
        [list [lindex $middles1 $inner1] [lindex $middles2 $inner2]] \
        [list [lindex $middles1 $inner2] [lindex $index2 $inner1]] \
        [list [lindex $middles1 end] [lindex $middles2 end]]]
    set pair [lindex [::prodera::char::pairs $cell] 0]
    lassign [lindex $pair 0] setup edge
    set results [dict create]
    set rows {}
    try {
        foreach point $points {
            lassign $point data clock
            lassign [::prodera::table::Locate $index1 $data] i1 i2
            lassign [::prodera::table::Locate $index2 $clock] j1 j2
            foreach x [list [lindex $index1 $i1] [lindex $index1 $i2]] {
                foreach y [list [lindex $index2 $j1] [lindex $index2 $j2]] {
                    set key [::prodera::char::at ref.$edge $x $y]
                    if {![dict exists $results $key]} {
                        dict set results $key [::prodera::measure::reference $session $cell $context $setup $edge $x $y $load]
                    }
                }
            }
            set interpolated [interpolated_reference $results $edge $index1 $index2 $data $clock]
            set direct [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load]
            set difference [expr {1000 * abs($interpolated - $direct)}]
            puts [format "  %s, %s ns: direct %.3f ps, interpolated %.3f ps, %.3f ps apart" $data $clock \
                [expr {1000 * $direct}] [expr {1000 * $interpolated}] $difference]
            lappend rows [expr {$difference <= 0.1}]
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    set rows
} -cleanup clean -result {1 1 1 1}

# The stale index and the midpoint of its widened interval that the
# refinement found off its interpolation
set stale_index [file join $::prodera_tests cases sg13g2_dfrbp_1.typ_1p20V_25C.stale.tcl]
set stale_point {0.70302 1.8852}

test index-stale-1 {a midpoint of an index with a row removed stops the midpoint check and asks for make refine} -body {
    lassign [flop] session cell context load
    set entry [pair0 $stale_index]
    set index1 [dict get $entry index1]
    set index2 [dict get $entry index2]
    set pair [lindex [::prodera::char::pairs $cell] 0]
    lassign $stale_point data clock

    # Grid values as committed, which the grid searches give back where
    # they hold (index-grid-1)
    set ::prodera::char::results [dict create]
    foreach member [::prodera::char::members $pair] {
        set name [lindex $member 0]
        foreach x $index1 row [dict get $entry values $name] {
            foreach y $index2 value $row {
                dict set ::prodera::char::results [::prodera::char::at $name $x $y] $value
            }
        }
    }
    try {
        set status [catch {::prodera::char::MidpointChecks $session $cell $context $pair $load $index1 $index2 [list $stale_point]} message options]
    } finally {
        ::prodera::ngspice::stop $session
    }
    puts "  $message"
    list $status [lindex [dict get $options -errorcode] 1] [string match "sg13g2_dfrbp_1: * midpoints of the committed index lie off its interpolation by more than the midpoint rule allows, so the index is stale; run make refine. c.D.* at $data, $clock ns *" $message]
} -cleanup clean -result {1 STALE 1}

if {$saved_pdk eq ""} {
    unset ::env(PDK)
} else {
    set ::env(PDK) $saved_pdk
}
cleanupTests
