# Constraint search tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::search

# Catch an expected error
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Pass from the limit upward
proc linear_check {limit separation} {
    set margin [expr {$separation - $limit}]
    dict create pass [expr {$margin >= 0.0}] margin $margin
}

# Omit the failing margin
proc blind_check {limit separation} {
    set margin [expr {$separation - $limit}]
    if {$margin < 0.0} {
        return [dict create pass 0 margin {}]
    }
    dict create pass 1 margin $margin
}

# Kink the margin at zero
proc kinked_check {limit pass_slope fail_slope separation} {
    set margin [expr {$separation - $limit}]
    if {$margin < 0.0} {
        return [dict create pass 0 margin [expr {$fail_slope * $margin}]]
    }
    dict create pass 1 margin [expr {$pass_slope * $margin}]
}

# Never fail
proc open_check {separation} {
    dict create pass 1 margin 1.0
}

# Answer in free text
proc garbled_check {separation} {
    return "hold met at $separation"
}

# Give a bad pass flag
proc flag_check {separation} {
    dict create pass yes margin 0.1
}

# Test linear margins
puts "search: linear margins"

test search-threshold-1 {negative hold from a passing start} -body {
    set result [::prodera::search::threshold {linear_check -0.415} 0.0 0.05 0.001 40]
    list [expr {abs([dict get $result value] + 0.415) <= 0.001}] \
        [expr {[dict get $result lower] < -0.415 && [dict get $result upper] >= -0.415}] \
        [expr {[dict get $result upper] - [dict get $result lower] < 0.001}]
} -result {1 1 1}

test search-threshold-2 {positive setup from a failing start} -body {
    set result [::prodera::search::threshold {linear_check 0.127} 0.0 0.05 0.001 40]
    list [expr {abs([dict get $result value] - 0.127) <= 0.001}] \
        [expr {[dict get $result lower] < 0.127 && [dict get $result upper] >= 0.127}]
} -result {1 1}

test search-threshold-3 {hold from a start that already fails} -body {
    set result [::prodera::search::threshold {linear_check -0.415} -1.0 0.05 0.001 40]
    set first [lindex [dict get $result trace] 0]
    list [lrange $first 0 1] [expr {abs([dict get $result value] + 0.415) <= 0.001}]
} -result {{-1.0 0} 1}

test search-threshold-4 {steps match the trace} -body {
    set result [::prodera::search::threshold {linear_check 0.127} 0.0 0.05 0.001 40]
    expr {[dict get $result steps] == [llength [dict get $result trace]]}
} -result 1

# Test bisection
puts "search: bisection"

test search-bisection-1 {empty margin on the failing side} -body {
    set result [::prodera::search::threshold {blind_check -0.415} 0.0 0.05 0.001 40]
    set value [dict get $result value]
    list [expr {$value == [dict get $result upper]}] \
        [dict get [blind_check -0.415 $value] pass] \
        [expr {$value + 0.415 < 0.001}]
} -result {1 1 1}

test search-bisection-2 {empty margin on a positive setup} -body {
    set result [::prodera::search::threshold {blind_check 0.127} 0.0 0.05 0.0005 40]
    set value [dict get $result value]
    list [dict get [blind_check 0.127 $value] pass] [expr {$value - 0.127 < 0.0005}]
} -result {1 1}

# Test the least passing separation
puts "search: least passing separation"

test search-least-1 {pass side above the start, steeper passing margin} -body {
    set result [::prodera::search::threshold {kinked_check 0.127 3.0 1.0} 0.0 0.05 0.001 40]
    set value [dict get $result value]
    list [dict get [kinked_check 0.127 3.0 1.0 $value] pass] [expr {$value - 0.127 <= 0.001}]
} -result {1 1}

test search-least-2 {pass side above the start, steeper failing margin} -body {
    set result [::prodera::search::threshold {kinked_check 0.127 1.0 3.0} 0.0 0.05 0.001 40]
    set value [dict get $result value]
    list [dict get [kinked_check 0.127 1.0 3.0 $value] pass] [expr {$value - 0.127 <= 0.001}]
} -result {1 1}

test search-least-3 {first probe passing, steeper passing margin} -body {
    set result [::prodera::search::threshold {kinked_check -0.415 3.0 1.0} 0.0 0.05 0.001 40]
    set value [dict get $result value]
    list [dict get [kinked_check -0.415 3.0 1.0 $value] pass] [expr {$value + 0.415 <= 0.001}]
} -result {1 1}

test search-least-4 {first probe passing, steeper failing margin} -body {
    set result [::prodera::search::threshold {kinked_check -0.415 1.0 3.0} 0.0 0.05 0.001 40]
    set value [dict get $result value]
    list [dict get [kinked_check -0.415 1.0 3.0 $value] pass] [expr {$value + 0.415 <= 0.001}]
} -result {1 1}

# Test failed searches
puts "search: errors"

test search-error-1 {check that never fails} -body {
    lindex [failure {::prodera::search::threshold open_check 0.0 0.05 0.001 12}] 0
} -result {PRODERA STRADDLE}

test search-error-2 {too few steps to narrow the bracket} -body {
    lindex [failure {::prodera::search::threshold {blind_check 0.127} 0.0 0.05 0.0001 5}] 0
} -result {PRODERA SEARCH}

test search-error-3 {free text reply} -body {
    lindex [failure {::prodera::search::threshold garbled_check 0.0 0.05 0.001 12}] 0
} -result {PRODERA EVALUATE}

test search-error-4 {pass flag out of range} -body {
    lindex [failure {::prodera::search::threshold flag_check 0.0 0.05 0.001 12}] 0
} -result {PRODERA EVALUATE}

test search-error-5 {non-positive step} -body {
    lindex [failure {::prodera::search::threshold {linear_check 0.127} 0.0 0.0 0.001 12}] 0
} -result {PRODERA INPUT}

# Test the first stride from the margin slope
puts "search: slope"

test search-slope-1 {a slope takes the first stride to the zero, failing start} -body {
    set plain [::prodera::search::threshold {linear_check 0.137} 0.1 0.003 0.001 24]
    set sloped [::prodera::search::threshold {linear_check 0.137} 0.1 0.003 0.001 24 1.0]
    list [expr {abs([dict get $sloped value] - 0.137) < 0.001}] \
        [expr {[dict get $sloped steps] < [dict get $plain steps]}]
} -result {1 1}

test search-slope-2 {a slope takes the first stride to the zero, passing start} -body {
    set plain [::prodera::search::threshold {linear_check -0.061} -0.02 0.003 0.001 24]
    set sloped [::prodera::search::threshold {linear_check -0.061} -0.02 0.003 0.001 24 1.0]
    list [expr {abs([dict get $sloped value] + 0.061) < 0.001}] \
        [expr {[dict get $sloped steps] < [dict get $plain steps]}]
} -result {1 1}

test search-slope-3 {a slope that is not positive is refused} -body {
    lindex [failure {::prodera::search::threshold {linear_check 0.1} 0.0 0.01 0.001 24 0}] 0
} -result {PRODERA INPUT}

test search-slope-4 {no margin on the first probe keeps the given step} -body {
    set result [::prodera::search::threshold {blind_check 0.05} 0.0 0.01 0.001 24 1.0]
    expr {abs([dict get $result value] - 0.05) <= 0.001}
} -result 1

# Test the sample search of a Monte Carlo draw
puts "search: draws"

# Pass from the limit upward at a given slope
proc sloped_check {limit slope separation} {
    set margin [expr {$slope * ($separation - $limit)}]
    dict create pass [expr {$margin >= 0.0}] margin $margin
}

# Trace of a nominal search on a margin of unit slope through 0.1 ns
set unit_trace {{0.09 0 -0.01} {0.0995 0 -0.0005} {0.1001 1 0.0001} {0.102 1 0.002} {0.12 1 0.02}}

test search-draw-1 {threshold one tolerance past the first Newton step} -body {
    set result [::prodera::search::draw {sloped_check 0.11 0.9} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    set first [lindex [dict get $result trace] 1 0]
    list [format %.4f $first] [dict get [sloped_check 0.11 0.9 $value] pass] \
        [expr {$value - 0.11 <= 0.001}] [expr {[dict get $result upper] - [dict get $result lower] <= 0.001}] \
        [expr {[dict get $result steps] <= 4}]
} -result {0.1085 1 1 1 1}

test search-draw-2 {threshold one tolerance short of the first Newton step} -body {
    set result [::prodera::search::draw {sloped_check 0.11 1.1} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [sloped_check 0.11 1.1 $value] pass] [expr {$value - 0.11 <= 0.001}] \
        [expr {[dict get $result steps] <= 4}]
} -result {1 1 1}

test search-draw-3 {returned value lies within a tenth of a tolerance or so of the zero} -body {
    set result [::prodera::search::draw {sloped_check 0.1037 1.0} 0.1 $::unit_trace 0.003 0.001 16]
    set error [expr {[dict get $result value] - 0.1037}]
    list [expr {$error >= 0 && $error <= 0.00015}] [dict get $result steps]
} -result {1 3}

test search-draw-4 {failing first probe with no margin strides by the step} -body {
    set result [::prodera::search::draw {blind_check 0.1052} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [format %.4f [lindex [dict get $result trace] 1 0]] [dict get [blind_check 0.1052 $value] pass] \
        [expr {$value - 0.1052 <= 0.001}]
} -result {0.1030 1 1}

test search-draw-5 {step limit reached} -body {
    lindex [failure {::prodera::search::draw {sloped_check 0.4 0.05} 0.1 $::unit_trace 0.003 0.001 3}] 0
} -result {PRODERA STRADDLE}

test search-draw-6 {bracket not closed within the step limit} -body {
    lindex [failure {::prodera::search::draw {blind_check 0.1052} 0.1 $::unit_trace 0.003 0.0001 4}] 0
} -result {PRODERA SEARCH}

test search-draw-7 {steeper passing margin, passing first probe} -body {
    set result [::prodera::search::draw {kinked_check 0.097 3.0 1.0} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [kinked_check 0.097 3.0 1.0 $value] pass] [expr {$value - 0.097 <= 0.001}]
} -result {1 1}

test search-draw-8 {steeper failing margin, passing first probe} -body {
    set result [::prodera::search::draw {kinked_check 0.097 1.0 3.0} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [kinked_check 0.097 1.0 3.0 $value] pass] [expr {$value - 0.097 <= 0.001}]
} -result {1 1}

test search-draw-9 {steeper passing margin, failing first probe} -body {
    set result [::prodera::search::draw {kinked_check 0.104 3.0 1.0} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [kinked_check 0.104 3.0 1.0 $value] pass] [expr {$value - 0.104 <= 0.001}]
} -result {1 1}

test search-draw-10 {steeper failing margin, failing first probe} -body {
    set result [::prodera::search::draw {kinked_check 0.104 1.0 3.0} 0.1 $::unit_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [kinked_check 0.104 1.0 3.0 $value] pass] [expr {$value - 0.104 <= 0.001}]
} -result {1 1}

test search-draw-14 {a passing probe aimed 0.4 of a tolerance past the zero} -body {
    set result [::prodera::search::draw {sloped_check 0.1037 1.0} 0.1 $::unit_trace 0.003 0.001 16 0.4]
    set error [expr {[dict get $result value] - 0.1037}]
    list [format %.6f $error] [dict get $result steps]
} -result {0.000400 3}

test search-draw-15 {an aim beyond half a tolerance is refused} -body {
    lindex [failure {::prodera::search::draw {sloped_check 0.1037 1.0} 0.1 $::unit_trace 0.003 0.001 16 0.6}] 0
} -result {PRODERA INPUT}

test search-draw-11 {missing nominal trace} -body {
    lindex [failure {::prodera::search::draw {linear_check 0.1} 0.1 {} 0.003 0.001 16}] 0
} -result {PRODERA TRACE}

test search-draw-12 {garbled probe in the nominal trace} -body {
    lindex [failure {::prodera::search::draw {linear_check 0.1} 0.1 {{0.09 0 -0.01} {0.1001 yes 0.0001}} 0.003 0.001 16}] 0
} -result {PRODERA TRACE}

test search-draw-13 {nominal trace with no failing margin: the draw strides and bisects} -body {
    set result [::prodera::search::draw {linear_check 0.1043} 0.1001 {{0.09 0 {}} {0.1001 1 0.0001} {0.12 1 0.02}} 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [linear_check 0.1043 $value] pass] [expr {$value - 0.1043 <= 0.001}] \
        [expr {[dict get $result upper] - [dict get $result lower] <= 0.001}] [lindex [dict get $result trace] 1 0]
} -result {1 1 1 0.1031}

# Trace of a nominal search by a criterion without a margin through 0.1 ns
set blind_trace {{0.09 0 {}} {0.0995 0 {}} {0.1001 1 {}} {0.12 1 {}}}

test search-draw-14 {a nominal trace without margins: the draw strides and bisects, threshold above} -body {
    set result [::prodera::search::draw {blind_check 0.1052} 0.1001 $::blind_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [blind_check 0.1052 $value] pass] [expr {$value - 0.1052 <= 0.001}] \
        [expr {[dict get $result upper] - [dict get $result lower] <= 0.001}]
} -result {1 1 1}

test search-draw-15 {a nominal trace without margins: the draw strides and bisects, threshold below} -body {
    set result [::prodera::search::draw {blind_check 0.0931} 0.1001 $::blind_trace 0.003 0.001 16]
    set value [dict get $result value]
    list [dict get [blind_check 0.0931 $value] pass] [expr {$value - 0.0931 <= 0.001}] \
        [expr {[dict get $result upper] - [dict get $result lower] <= 0.001}]
} -result {1 1 1}

test search-draw-16 {a trace with a garbled margin is refused} -body {
    set trace {{0.09 0 {}} {0.0995 0 {}} {0.1001 1 small} {0.12 1 {}}}
    lindex [failure {::prodera::search::draw {blind_check 0.1} 0.1001 $trace 0.003 0.001 16}] 0
} -result {PRODERA TRACE}

test search-draw-17 {a trace of one probe is refused} -body {
    lindex [failure {::prodera::search::draw {blind_check 0.1} 0.1001 {{0.1001 1 {}}} 0.003 0.001 16}] 0
} -result {PRODERA TRACE}

# Test the slope read from a trace
puts "search: slope from a trace"

test search-trace-1 {secant of probes at least a span apart} -body {
    list [format %.6f [::prodera::search::slope $::unit_trace 0.1001]] \
        [format %.6f [::prodera::search::slope {{0.099 0 -0.0008} {0.09995 0 -0.00004} {0.10005 1 0.00004} {0.101 1 0.0008}} 0.10005]]
} -result {1.000000 0.800000}

test search-trace-2 {margins whose sign contradicts pass are left out} -body {
    format %.6f [::prodera::search::slope {{0.09 0 -0.02} {0.0995 0 0.001} {0.1001 1 0.0002} {0.11 1 0.02}} 0.1001]
} -result 2.000000

test search-trace-3 {falling margin} -body {
    lindex [failure {::prodera::search::slope {{0.09 0 -0.001} {0.11 1 -0.002}} 0.1}] 0
} -result {PRODERA TRACE}

# Test the shape of a similar margin
puts "search: shape"

test search-shifted-1 {a probe placed by the shifted margin} -body {
    format %.6f [::prodera::search::Shifted $::unit_trace 0.1001 0.2 0.005]
} -result 0.195100

test search-shifted-2 {a margin above the trace gives nothing, one below follows the first chord} -body {
    # The first chord, 0.09 to 0.0995, rises 1 ns a ns, so -0.02 lies at 0.08
    list [::prodera::search::Shifted $::unit_trace 0.1001 0.2 0.03] \
        [format %.6f [::prodera::search::Shifted $::unit_trace 0.1001 0.2 -0.02]]
} -result {{} 0.220100}

test search-bounds-1 {the end nearer its limit gives the estimate, in both orders} -body {
    # The lower end's margin -0.0005 is smaller than the upper end's 0.002
    set one [::prodera::search::Bounds $::unit_trace 0.1001 0.15 -0.0005 0.2 0.002]
    # Here the upper end's 0.0001 is the smaller
    set two [::prodera::search::Bounds $::unit_trace 0.1001 0.15 -0.002 0.2 0.0001]
    list [lmap value $one {format %.6f $value}] [lmap value $two {format %.6f $value}]
} -result {{0.150000 0.200000 0.150600 2.000000} {0.150000 0.200000 0.200000 2.000000}}

test search-bounds-2 {a passing margin above the trace bounds the zero by half its distance} -body {
    # The largest margin 0.02 lies at 0.12, 0.0199 above the threshold; the
    # failing end's margin -0.05 is placed along the first chord at 0.05
    lassign [::prodera::search::Bounds $::unit_trace 0.1001 0.15 -0.05 0.3 0.05] low high estimate covered
    list [format %.6f $low] [format %.6f $high] [format %.6f $estimate] $covered
} -result {0.150000 0.290050 0.200100 1}

test search-bounds-3 {a failing margin below a trace with no failing margin bounds the zero} -body {
    # The smallest margin 0.0001 lies at 0.1001, 0.0010 below the threshold 0.1011
    set trace {{0.09 0 {}} {0.1001 1 0.0001} {0.102 1 0.002} {0.12 1 0.02}}
    lassign [::prodera::search::Bounds $trace 0.1011 0.15 -0.05 0.2 0.05] low high estimate covered
    list [format %.6f $low] [format %.6f $high] $estimate $covered
} -result {0.150500 0.190550 {} 0}

test search-bounds-4 {bounds that cross are dropped} -body {
    set trace {{0.09 0 {}} {0.1001 1 0.0001} {0.102 1 0.002} {0.12 1 0.02}}
    lassign [::prodera::search::Bounds $trace 0.1011 0.15 -0.05 0.152 0.05] low high estimate covered
    list [format %.6f $low] [format %.6f $high] $estimate $covered
} -result {0.150000 0.152000 {} 0}

# Test a search that goes on from probes already run
puts "search: known probes"

# Count the probes a search asks for
proc counted_check {limit separation} {
    incr ::counted
    linear_check $limit $separation
}

test search-known-1 {known probes are not run again} -body {
    set ::counted 0
    set result [::prodera::search::threshold {counted_check 0.1203} 0.12 0.001 0.0005 24 1.0 \
        {{0.121 1 0.0007} {0.1201 0 -0.0002}}]
    list $::counted [expr {[dict get $result steps] == $::counted + 2}] \
        [expr {[dict get $result value] >= 0.1203 && [dict get $result value] - 0.1203 <= 0.0005}]
} -result {1 1 1}

test search-known-2 {garbled known probe} -body {
    lindex [failure {::prodera::search::threshold {linear_check 0.1} 0.1 0.001 0.0005 24 1.0 {{0.1 maybe 0.0}}}] 0
} -result {PRODERA INPUT}

# Test draws that start at a predicted threshold
puts "search: predicted draws"

test search-first-1 {threshold one tolerance past the predicted first probe} -body {
    set result [::prodera::search::draw {sloped_check 0.131 1.0} 0.1 $::unit_trace 0.003 0.001 16 "" 0.130]
    set value [dict get $result value]
    list [format %.4f [lindex [dict get $result trace] 0 0]] [dict get [sloped_check 0.131 1.0 $value] pass] \
        [expr {$value - 0.131 <= 0.001}] [expr {[dict get $result steps] <= 3}]
} -result {0.1300 1 1 1}

test search-first-2 {a margin of the nominal shape closes on two probes from a good prediction} -body {
    set result [::prodera::search::draw {sloped_check 0.1502 1.0} 0.1 $::unit_trace 0.003 0.001 16 "" 0.1500]
    list [dict get $result steps] [expr {[dict get $result value] - 0.1502 <= 0.001}]
} -result {2 1}

test search-first-3 {the same draw from the nominal threshold takes more probes} -body {
    set result [::prodera::search::draw {sloped_check 0.1502 1.0} 0.1 $::unit_trace 0.003 0.001 16]
    expr {[dict get $result steps] > 2}
} -result 1

test search-first-4 {step limit reached from a prediction far off} -body {
    lindex [failure {::prodera::search::draw {sloped_check 0.4 0.05} 0.1 $::unit_trace 0.003 0.001 3 "" 0.2}] 0
} -result {PRODERA STRADDLE}

test search-first-5 {steeper passing margin, prediction below the threshold} -body {
    set result [::prodera::search::draw {kinked_check 0.124 3.0 1.0} 0.1 $::unit_trace 0.003 0.001 16 "" 0.121]
    set value [dict get $result value]
    list [dict get [kinked_check 0.124 3.0 1.0 $value] pass] [expr {$value - 0.124 <= 0.001}]
} -result {1 1}

test search-first-6 {steeper failing margin, prediction above the threshold} -body {
    set result [::prodera::search::draw {kinked_check 0.124 1.0 3.0} 0.1 $::unit_trace 0.003 0.001 16 "" 0.127]
    set value [dict get $result value]
    list [dict get [kinked_check 0.124 1.0 3.0 $value] pass] [expr {$value - 0.124 <= 0.001}]
} -result {1 1}

test search-first-7 {a garbled prediction is refused} -body {
    lindex [failure {::prodera::search::draw {sloped_check 0.12 1.0} 0.1 $::unit_trace 0.003 0.001 16 "" 0.1x}] 0
} -result {PRODERA INPUT}

test search-first-8 {a missing nominal trace is refused with a prediction too} -body {
    lindex [failure {::prodera::search::draw {sloped_check 0.12 1.0} 0.1 {} 0.003 0.001 16 "" 0.12}] 0
} -result {PRODERA TRACE}

cleanupTests
