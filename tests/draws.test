# Sample and full search comparison tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::draws

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Make a record of one draw
proc record {quantity sample fast full} {
    dict create quantity $quantity data 0.0186 clock 0.0186 sample $sample seed [expr {51 + 1000 * $sample}] \
        fast $fast full $full fast_steps 3 full_steps 9 error ""
}

set setup c.D.setup_rising.rise
set hold c.D.hold_rising.fall
set wanted [list [list $setup 0.0186 0.0186 0] [list $hold 0.0186 0.0186 0]]

# Test the per-draw check
puts "draws: judge"

test draws-judge-1 {pairs just inside the tolerance} -body {
    set records [list [record $setup 0 0.1209999 0.1200] [record $hold 0 -0.0235 -0.0244999]]
    dict get [::prodera::draws::judge $records $wanted 0.001] failed
} -result 0

test draws-judge-2 {sample search just past the tolerance above the full one} -body {
    set records [list [record $setup 0 0.1210001 0.1200] [record $hold 0 -0.0235 -0.0235]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-judge-3 {sample search just past the tolerance below the full one} -body {
    set records [list [record $setup 0 0.1200 0.1200] [record $hold 0 -0.0245001 -0.0235]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 1]]
} -result {1 1}

test draws-judge-4 {missing draw} -body {
    set records [list [record $setup 0 0.1200 0.1200]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match "*no record*" [lindex [dict get $verdict lines] 1]]
} -result {1 1}

test draws-judge-5 {draw whose search failed} -body {
    set broken [dict replace [record $setup 0 "" ""] error "search: no pass and fail straddle"]
    set records [list $broken [record $hold 0 -0.0235 -0.0235]]
    dict get [::prodera::draws::judge $records $wanted 0.001] failed
} -result 1

# Test the sigma of a point by either search
puts "draws: sigmas"

test draws-sigmas-1 {hand values} -body {
    # Full values 1, 2, 3 ps have sigma 1 ps; sample values 1, 2, 3.2 ps
    # have mean 2.0667 and sigma sqrt(((-1.0667)^2 + (-0.0667)^2 + 1.1333^2) / 2)
    set records [list [record $setup 0 0.001 0.001] [record $setup 1 0.002 0.002] [record $setup 2 0.0032 0.003]]
    set point [lindex [::prodera::draws::sigmas $records] 0]
    list [dict get $point count] [format %.6f [expr {1000 * [dict get $point full]}]] \
        [format %.6f [expr {1000 * [dict get $point fast]}]] [format %.4f [dict get $point difference]]
} -result {3 1.000000 1.101514 0.1015}

test draws-sigmas-2 {a draw without a value} -body {
    set records [list [record $setup 0 0.001 0.001] [record $setup 1 "" 0.002] [record $setup 2 0.003 0.003]]
    lindex [failure {::prodera::draws::sigmas $records}] 0
} -result {PRODERA DRAWS}

test draws-sigmas-3 {points kept apart} -body {
    set records [list [record $setup 0 0.001 0.001] [record $hold 0 -0.02 -0.02] \
        [record $setup 1 0.002 0.002] [record $hold 1 -0.03 -0.03]]
    lmap point [::prodera::draws::sigmas $records] {
        list [dict get $point quantity] [format %.4f [expr {1000 * [dict get $point full]}]]
    }
} -result {{c.D.setup_rising.rise 0.7071} {c.D.hold_rising.fall 7.0711}}

# Make the 10 records of the hold point, both searches at the full values
#
# The deviations from the nominal -24.4 ps are in ps and have a sigma of
# 1.870 ps, the full-search sigma of hold fall at 0.0186 ns.
proc honest {} {
    set records {}
    set sample 0
    foreach deviation {-3.32 -1.95 -1.26 -0.69 -0.22 0.34 0.92 1.36 2.18 2.64} {
        set value [expr {-0.0244 + 0.001 * $deviation}]
        lappend records [record $::hold $sample $value $value]
        incr sample
    }
    return $records
}

# Scale each sample search's deviation from the mean by a factor
proc scaled {records factor} {
    set centre [::prodera::stats::mean [lmap record $records {dict get $record full}]]
    lmap record $records {
        dict set record fast [expr {$centre + $factor * ([dict get $record full] - $centre)}]
    }
}

# Draws of the hold point, samples 0 to 9
proc spread {} {
    lmap sample {0 1 2 3 4 5 6 7 8 9} {list $::hold 0.0186 0.0186 $sample}
}

# Test the sigma rule of a point
puts "draws: agree"

test draws-agree-1 {sample sigma 2.99 % above the full one} -body {
    set verdict [::prodera::draws::agree [scaled [honest] 1.0299] [spread]]
    list [dict get $verdict failed] [string range [lindex [dict get $verdict lines] 0] 0 3]
} -result {0 pass}

test draws-agree-2 {sample sigma 3.01 % above the full one} -body {
    set verdict [::prodera::draws::agree [scaled [honest] 1.0301] [spread]]
    list [dict get $verdict failed] [string range [lindex [dict get $verdict lines] 0] 0 3]
} -result {1 FAIL}

test draws-agree-3 {sample sigma 2.99 % below the full one} -body {
    set verdict [::prodera::draws::agree [scaled [honest] 0.9701] [spread]]
    list [dict get $verdict failed] [string range [lindex [dict get $verdict lines] 0] 0 3]
} -result {0 pass}

test draws-agree-4 {sample sigma 3.01 % below the full one} -body {
    set verdict [::prodera::draws::agree [scaled [honest] 0.9699] [spread]]
    list [dict get $verdict failed] [string range [lindex [dict get $verdict lines] 0] 0 3]
} -result {1 FAIL}

test draws-agree-5 {figures of a point} -body {
    set point [lindex [dict get [::prodera::draws::agree [scaled [honest] 1.0299] [spread]] points] 0]
    list [dict get $point count] [format %.3f [expr {1000 * [dict get $point full]}]] \
        [format %.4f [dict get $point difference]] [dict get $point verdict]
} -result {10 1.870 0.0299 pass}

test draws-agree-6 {records of another point left out} -body {
    set records [concat [list [record $setup 0 0.2 0.1] [record $setup 1 0.1 0.2]] [honest]]
    set verdict [::prodera::draws::agree $records [spread]]
    list [dict get $verdict failed] [llength [dict get $verdict points]]
} -result {0 1}

test draws-agree-7 {a sample search biased away from nominal within its bracket} -body {
    # Put each sample value at the far end of its 1 ps bracket from the mean
    # (the top above it, the bottom below), on a copy of the honest records.
    set records [honest]
    set centre [::prodera::stats::mean [lmap record $records {dict get $record full}]]
    set biased [lmap record $records {
        set steps [expr {([dict get $record full] - $centre) / 0.001}]
        dict set record fast [expr {$centre + 0.001 * ($steps > 0 ? ceil($steps) : floor($steps))}]
    }]
    set judged [::prodera::draws::judge $biased [spread] 0.001]
    set honestVerdict [::prodera::draws::agree $records [spread]]
    set verdict [::prodera::draws::agree $biased [spread]]
    set point [lindex [dict get $verdict points] 0]
    puts [lindex [dict get $verdict lines] 0]
    list [dict get $judged failed] [dict get $honestVerdict failed] [dict get $verdict failed] \
        [format %.3f [expr {1000 * [dict get $point full]}]] [format %.3f [expr {1000 * [dict get $point fast]}]]
} -result {0 0 1 1.870 2.357}

test draws-agree-8 {a draw without a sample value} -body {
    set records [lreplace [honest] 4 4 [dict replace [record $hold 4 "" -0.02453] error "search: no pass and fail straddle"]]
    set verdict [::prodera::draws::agree $records [spread]]
    list [dict get $verdict failed] [string match "FAIL*9 of 10 draws*sample 4 has no value*" [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-agree-9 {a garbled full value} -body {
    set records [lreplace [honest] 7 7 [record $hold 7 -0.02303 -0.023o3]]
    dict get [::prodera::draws::agree $records [spread]] failed
} -result 1

test draws-agree-10 {a full value that is not a number} -body {
    set records [lreplace [honest] 2 2 [record $hold 2 -0.02566 NaN]]
    dict get [::prodera::draws::agree $records [spread]] failed
} -result 1

test draws-agree-11 {a missing draw} -body {
    set verdict [::prodera::draws::agree [lrange [honest] 0 8] [spread]]
    list [dict get $verdict failed] [string match "FAIL*9 of 10 draws*sample 9 has 0 records" [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-agree-12 {two records of one draw} -body {
    set records [concat [honest] [list [record $hold 3 -0.0250 -0.0250]]]
    dict get [::prodera::draws::agree $records [spread]] failed
} -result 1

test draws-agree-13 {no records} -body {
    set verdict [::prodera::draws::agree {} [spread]]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-agree-14 {no point} -body {
    set verdict [::prodera::draws::agree [honest] {}]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-agree-15 {full searches without spread} -body {
    set records [lmap sample {0 1 2 3 4 5 6 7 8 9} {record $hold $sample -0.0244 -0.0244}]
    dict get [::prodera::draws::agree $records [spread]] failed
} -result 1

test draws-agree-16 {a point of one draw} -body {
    set verdict [::prodera::draws::agree [lrange [honest] 0 0] [list [list $hold 0.0186 0.0186 0]]]
    dict get $verdict failed
} -result 1

cleanupTests
