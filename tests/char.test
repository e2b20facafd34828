# Characterisation job tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char

set scratch_folders {}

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
    close [file tempfile path prodera-char]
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

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Reduce a pair to arc types and edges
proc pair_names {pair} {
    lmap member $pair {
        if {$member eq ""} {
            list
        } else {
            list [dict get [lindex $member 0] type] [lindex $member 1]
        }
    }
}

# Test point names
puts "char: at"

test char-at-1 {name with coordinates} -body {
    ::prodera::char::at d.a_rise.Y.delay 0.0186 0.001
} -result d.a_rise.Y.delay@0.0186@0.001

test char-at-2 {coordinates to 6 significant digits} -body {
    list [::prodera::char::at c.setup_rising.rise [expr {0.1 + 0.2}] 2.50740000001] \
        [::prodera::char::at ref.fall 1e-4 0.5]
} -result {c.setup_rising.rise@0.3@2.5074 ref.fall@0.0001@0.5}

# Test the results files
puts "char: results"

test char-results-1 {write and read back} -body {
    set path [file join [scratch] results.txt]
    set results [dict create \
        [::prodera::char::at k3.d.a_rise.Y.delay 0.0186 0.001] 0.0123456789 \
        delay.index1.0 0.0186 \
        cap.A.rise 0.0037 \
        delay.worst.percent 1.87 \
        empty ""]
    ::prodera::char::write_results $path $results
    set back [::prodera::char::read_results $path]
    list [expr {[dict keys $back] eq [dict keys $results]}] \
        [lmap {name value} $results {expr {[dict get $back $name] eq $value}}]
} -cleanup clean -result {1 {1 1 1 1 1}}

test char-results-2 {line that is not name = value} -body {
    set path [file join [scratch] results.txt]
    spill $path "cap.A.rise = 0.0037\ncap.A.fall: 0.0036\n"
    lassign [failure {::prodera::char::read_results $path}] code message
    list $code [string match *cap.A.fall* $message]
} -cleanup clean -result {{PRODERA RESULTS} 1}

test char-results-3 {missing file} -body {
    set path [file join [scratch] results.txt]
    lassign [failure {::prodera::char::read_results $path}] code message
    list $code [string match *results.txt* $message]
} -cleanup clean -result {{PRODERA RESULTS} 1}

# Test the constraint pairs
puts "char: pairs"

test char-pairs-1 {flip-flop setup and hold pairs} -body {
    set pairs [::prodera::char::pairs [::prodera::measure::cell sg13g2_dfrbp_1]]
    lmap pair $pairs {pair_names $pair}
} -result {{{setup_rising rise} {hold_rising fall}} {{setup_rising fall} {hold_rising rise}}}

test char-pairs-2 {partners end on the same level} -body {
    set pairs [::prodera::char::pairs [::prodera::measure::cell sg13g2_dfrbp_1]]
    lmap pair $pairs {
        lmap member $pair {
            lassign $member arc edge
            dict get $arc $edge expect
        }
    }
} -result {{1 1} {0 0}}

test char-pairs-3 {inverter has none} -body {
    ::prodera::char::pairs [::prodera::measure::cell sg13g2_inv_1]
} -result {}

# Test index reading
puts "char: index"

test char-index-1 {index in order} -body {
    set results [dict create \
        delay.index1.2 2.5074 delay.index2.0 0.001 delay.index1.0 0.0186 \
        delay.index1.1 0.5 delay.index2.1 0.3 delay.rounds 2]
    list [::prodera::char::index $results delay 1] [::prodera::char::index $results delay 2]
} -result {{0.0186 0.5 2.5074} {0.001 0.3}}

test char-index-2 {index absent} -body {
    lassign [failure {::prodera::char::index {delay.index1.0 0.0186} constraint 1}] code message
    list $code [string match *constraint* $message]
} -result {{PRODERA RESULTS} 1}

# Test the search start
# The point at 0.1, 0.1 ns is nearer to 0.15, 0.15 ns than the one at 1, 1 ns
# in log distance; a closer point of another table must not count.
puts "char: Nearest"

set near_key [::prodera::char::at c.setup_rising.rise 0.1 0.1]
set far_key [::prodera::char::at c.setup_rising.rise 1 1]
set other_key [::prodera::char::at c.hold_rising.fall 0.15 0.15]

test char-nearest-1 {nearer point inserted first} -body {
    set results [dict create $near_key 0.052 $far_key 0.317 $other_key -0.021]
    ::prodera::char::Nearest $results c.setup_rising.rise 0.15 0.15
} -result [list 0.052 [dict get $::prodera::char::search step]]

test char-nearest-2 {nearer point inserted last} -body {
    set results [dict create $other_key -0.021 $far_key 0.317 $near_key 0.052]
    ::prodera::char::Nearest $results c.setup_rising.rise 0.15 0.15
} -result [list 0.052 [dict get $::prodera::char::search step]]

test char-nearest-3 {far point nearer to a slow query} -body {
    set results [dict create $near_key 0.052 $far_key 0.317]
    ::prodera::char::Nearest $results c.setup_rising.rise 0.8 1.2
} -result [list 0.317 [dict get $::prodera::char::search step]]

test char-nearest-4 {no point yet} -body {
    list [::prodera::char::Nearest {} c.setup_rising.rise 0.15 0.15] \
        [::prodera::char::Nearest {} c.hold_rising.fall 0.15 0.15]
} -result [list [list 0.1 [expr {4 * [dict get $::prodera::char::search step]}]] \
    [list 0.0 [expr {4 * [dict get $::prodera::char::search step]}]]]

# A point between two known points on one axis starts from their interpolation
test char-nearest-5 {midpoint on the data axis, unequal neighbours in both orders} -body {
    set left [::prodera::char::at c.setup_rising.rise 0.1 0.2]
    set right [::prodera::char::at c.setup_rising.rise 0.4 0.2]
    set step [expr {[dict get $::prodera::char::search step] / 3.0}]
    set one [::prodera::char::Nearest [dict create $left 0.05 $right 0.11] c.setup_rising.rise 0.2 0.2]
    set two [::prodera::char::Nearest [dict create $right 0.11 $left 0.05] c.setup_rising.rise 0.2 0.2]
    list [format %.6f [lindex $one 0]] [format %.6f [lindex $two 0]] [expr {[lindex $one 1] == $step}]
} -result {0.070000 0.070000 1}

test char-nearest-6 {midpoint on the clock axis} -body {
    set low [::prodera::char::at c.hold_rising.fall 0.3 0.1]
    set high [::prodera::char::at c.hold_rising.fall 0.3 0.5]
    format %.6f [lindex [::prodera::char::Nearest [dict create $low -0.02 $high 0.06] c.hold_rising.fall 0.3 0.4] 0]
} -result 0.040000

# Test the aim of a draw's passing probe
puts "char: sample_share"

test char-share-1 {a tenth of the tolerance at fast ramps, 0.4 at slow ones} -body {
    list [::prodera::char::sample_share 0.0186 0.0186] [::prodera::char::sample_share 2.5074 2.5074] \
        [format %.4f [::prodera::char::sample_share 0.51636 0.51636]]
} -result {0.1 0.4 0.1377}

# Test the slope and shape taken from the nearest traced point
puts "char: NearestShape"

set near_trace {{0.05 0 -0.002} {0.0515 1 0.0001} {0.054 1 0.0026}}
set far_trace {{0.30 0 -0.004} {0.3012 1 0.0002} {0.304 1 0.0058}}

test char-shape-1 {nearest traced point, in both orders} -body {
    set one [dict create c.setup_rising.rise@0.1@0.1 0.0515 trace.c.setup_rising.rise@0.1@0.1 $near_trace \
        c.setup_rising.rise@1@1 0.3012 trace.c.setup_rising.rise@1@1 $far_trace]
    set two [dict create c.setup_rising.rise@1@1 0.3012 trace.c.setup_rising.rise@1@1 $far_trace \
        c.setup_rising.rise@0.1@0.1 0.0515 trace.c.setup_rising.rise@0.1@0.1 $near_trace]
    lmap results [list $one $two] {
        lassign [::prodera::char::NearestShape $results c.setup_rising.rise 0.15 0.15] slope shape
        list [format %.4f $slope] [lindex $shape 1]
    }
} -result {{1.4000 0.0515} {1.4000 0.0515}}

test char-shape-2 {no traced point} -body {
    ::prodera::char::NearestShape [dict create c.setup_rising.rise@0.1@0.1 0.0515] c.setup_rising.rise 0.15 0.15
} -result {1.0 {}}

test char-shape-3 {garbled trace} -body {
    set results [dict create c.setup_rising.rise@0.1@0.1 0.0515 trace.c.setup_rising.rise@0.1@0.1 {{0.05 maybe}}]
    ::prodera::char::NearestShape $results c.setup_rising.rise 0.15 0.15
} -result {1.0 {}}

# Test a job that keeps only what it changed
puts "char: job"

# Add one result and change another
proc delta_body {session} {
    dict set ::prodera::char::results new 2.0
    dict set ::prodera::char::results changed 3.5
}

test char-job-1 {a stage job writes its changes and stores them under the deck's key} -setup {
    set saved_cache [expr {[info exists ::env(PRODERA_CACHE)] ? $::env(PRODERA_CACHE) : ""}]
    set ::env(PRODERA_CACHE) [scratch]
    set saved_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
} -body {
    set folder [file join [scratch] job]
    set cell [::prodera::measure::cell sg13g2_inv_1]
    set results [::prodera::char::job $folder $cell typ_1p20V_25C mos_tt "job test" delta_body \
        [dict create kept 1.0 changed 3.0] 0 1]
    set stored [glob -tails -directory $::env(PRODERA_CACHE) *]
    list $results [::prodera::char::read_results [file join $folder results.txt]] \
        [regexp {^[0-9a-f]{64}$} $stored]
} -cleanup {
    if {$saved_cache eq ""} {unset ::env(PRODERA_CACHE)} else {set ::env(PRODERA_CACHE) $saved_cache}
    if {$saved_pdk eq ""} {unset ::env(PDK)} else {set ::env(PDK) $saved_pdk}
    clean
} -result {{changed 3.5 new 2.0} {changed 3.5 new 2.0} 1}

# Test the evaluated and checked points read back from results
puts "char: Known"

set flop_pair [lindex [::prodera::char::pairs [::prodera::measure::cell sg13g2_dfrbp_1]] 0]

test char-known-1 {values and two check records of a point} -body {
    set results [dict create \
        c.D.setup_rising.rise@0.0186@0.0186 0.1201 c.D.hold_rising.fall@0.0186@0.0186 -0.0234 \
        check.c.D.setup_rising.rise@0.0576@0.0186 {{0.11 within {}} {0.112 0.1131 {}}} \
        check.c.D.hold_rising.fall@0.0576@0.0186 {{-0.03 within {}} {-0.031 within {}}} \
        c.D.setup_rising.rise@0.0576@0.0186 0.1131]
    lassign [::prodera::char::Known $results $flop_pair] cache checked
    list $cache $checked
} -result [list {{0.0186 0.0186} {0.1201 -0.0234}} {{0.0576 0.0186} {{{0.11 -0.03} {within within}} {{0.112 -0.031} {0.1131 within}}}}]

test char-known-2 {members checked unequally often} -body {
    set results [dict create \
        check.c.D.setup_rising.rise@0.0576@0.0186 {{0.11 within {}} {0.112 0.1131 {}}} \
        check.c.D.hold_rising.fall@0.0576@0.0186 {{-0.03 within {}}}]
    lindex [failure {::prodera::char::Known $results $flop_pair}] 0
} -result {PRODERA RESULTS}

cleanupTests
