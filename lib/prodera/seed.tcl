# Sigma of seed set A held to seed set B

package require prodera::stats
package require prodera::model
package require prodera::liberty

namespace eval ::prodera::seed {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Greatest simulated chance that a correct table fails the check
    variable chance 0.02

    # Verdicts that a seed report gives a table
    variable verdicts {pass {past the bound} {no value} {fit failed}}

    # Trials of the simulated chance of a false fail, a table
    variable trials 2000

    # Standard errors of the difference of two sample means that the mean
    # shifts of two seed sets may lie apart
    variable shift_bound 3.0
}

# Text of signoff/pending
proc ::prodera::seed::pending {} {
    variable root
    set path [file join $root signoff pending]
    return [::prodera::model::Read $path {PRODERA INPUT} "the pending list $path is missing"]
}

# Whether a row of the pending text starts with key; its reason, which must
# follow on the same line, goes to the variable named by reasonVar
proc ::prodera::seed::listed {pending key reasonVar} {
    upvar 1 $reasonVar reason
    set quoted [regsub -all {[][{}()*+?.\\^$|]} $key {\\&}]
    if {[regexp -line "^$quoted\[ \t\]+(\\S.*)$" $pending -> reason]} {
        return 1
    }

    # Refuse a row of the key whose reason is not on its line
    if {[regexp -line "^$quoted\[ \t\]*$" $pending]} {
        return -code error -errorcode {PRODERA INPUT} "signoff/pending lists $key without a reason on its line"
    }
    return 0
}

# Pending key of a table: family seed (missed the seed check or failed in
# its model), chance (passed with a predicted chance over the limit) or
# offgrid (missed a direct run off the sigma grid)
proc ::prodera::seed::key {cell table {family seed}} {
    if {$family ni {seed chance offgrid}} {
        return -code error -errorcode {PRODERA INPUT} "pending key families are seed, chance and offgrid, not \"$family\""
    }
    return [regsub {^prodera-plan:seed/} [::prodera::model::pending_key $cell $table] prodera-plan:$family/]
}

# Whether a table is of the kinds compared: delay (cell and transition
# tables) or all
proc ::prodera::seed::wanted {table kinds} {
    switch -- $kinds {
        all {return 1}
        delay {return [expr {[dict get $table kind] eq "delay"}]}
        default {
            return -code error -errorcode {PRODERA INPUT} "seed check kinds are delay or all, not \"$kinds\""
        }
    }
}

# Compare the sigma of one table of seed set A with seed set B's fit
#
# index is {index1 index2} of the table, a and b the table dicts of the two
# models. Each entry is held to 20 % of seed set B's sigma or 0.5 ps,
# whichever is larger (::prodera::model::Allowed). Returns a dict: entries,
# failed (entries past the bound), worst (x, y, a, b, ratio a/b and score,
# the error over the bound) and product, the chance that a correct table
# fails as the product over the sigma-grid points (::prodera::model::chance).
proc ::prodera::seed::compare {index a b} {
    lassign $index index1 index2
    foreach {name table} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $table fit] || ![dict exists $table sigma]} {
            return -code error -errorcode {PRODERA SEED} "the table of $name has no fit or sigma"
        }
    }
    set sigmas [dict get $a sigma]
    if {![llength $index1] || ![llength $index2]} {
        return -code error -errorcode {PRODERA SEED} "the table has an empty index"
    }
    if {[llength $sigmas] != [llength $index1]} {
        return -code error -errorcode {PRODERA SEED} "the table of seed set A has [llength $sigmas] rows for [llength $index1] index_1 entries"
    }
    if {[llength [dict get $b sigma]] != [llength $index1]} {
        return -code error -errorcode {PRODERA SEED} "the table of seed set B has [llength [dict get $b sigma]] rows for [llength $index1] index_1 entries"
    }
    set result [Entries $index $sigmas [dict get $b sigma]]
    dict set result product [::prodera::model::chance [dict get $a fit] [dict get $b fit]]
    foreach {name table} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $table shift_table] || [llength [dict get $table shift_table]] != [llength $index1]} {
            return -code error -errorcode {PRODERA SEED} "the table of $name has no mean shift on its index"
        }
    }
    set counts [lmap table [list $a $b] {dict get [lindex [GridPoints [dict get $table fit]] 0] samples}]
    dict set result shift [ShiftEntries $index [dict get $a shift_table] [dict get $b shift_table] \
        $sigmas [dict get $b sigma] {*}$counts]
    return $result
}

# Hold every entry of seed set A's mean shift to seed set B's
#
# The bound at an entry is three standard errors of the difference of two
# sample means, 3 sqrt(sigmaA^2 / nA + sigmaB^2 / nB), from each seed set's
# fitted sigma there and its sample count. Returns a dict: entries, failed
# and worst (x, y, a, b, bound and score, the difference over the bound).
proc ::prodera::seed::ShiftEntries {index shiftsA shiftsB sigmasA sigmasB countA countB} {
    variable shift_bound
    lassign $index index1 index2
    set worst ""
    set failed 0
    set entries 0
    foreach x $index1 rowA $shiftsA rowB $shiftsB sigmaRowA $sigmasA sigmaRowB $sigmasB {
        foreach y $index2 a $rowA b $rowB sigmaA $sigmaRowA sigmaB $sigmaRowB {
            foreach value [list $a $b $sigmaA $sigmaB] {
                if {![::prodera::stats::finite $value]} {
                    return -code error -errorcode {PRODERA SEED} "the mean shift or sigma at $x, $y is not a number: \"$value\""
                }
            }
            set bound [expr {$shift_bound * sqrt($sigmaA ** 2 / $countA + $sigmaB ** 2 / $countB)}]
            set score [expr {abs($a - $b) / $bound}]
            incr entries
            if {$score > 1.0} {
                incr failed
            }
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create x $x y $y a $a b $b bound $bound score $score]
            }
        }
    }
    return [dict create entries $entries failed $failed worst $worst]
}

# Hold every entry of seed set A's sigma rows to seed set B's
#
# Returns a dict: entries, failed (entries past the bound) and worst (x, y,
# a, b, ratio a/b and score, the error over the bound).
proc ::prodera::seed::Entries {index sigmas others} {
    lassign $index index1 index2
    set worst ""
    set failed 0
    set entries 0
    foreach x $index1 row $sigmas line $others {
        foreach name {A B} entries_of [list $row $line] {
            if {[llength $entries_of] != [llength $index2]} {
                return -code error -errorcode {PRODERA SEED} "the table of seed set $name has a row of [llength $entries_of] entries for [llength $index2] index_2 entries"
            }
        }
        foreach y $index2 value $row other $line {
            foreach name {A B} given [list $value $other] {
                if {![::prodera::stats::finite $given] || $given <= 0} {
                    return -code error -errorcode {PRODERA SEED} "seed set $name gives no sigma at $x, $y: \"$given\""
                }
            }
            set score [expr {abs($value - $other) / [::prodera::model::Allowed $other]}]
            incr entries
            if {$score > 1.0} {
                incr failed
            }
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create x $x y $y a $value b $other ratio [expr {$value / $other}] score $score]
            }
        }
    }
    return [dict create entries $entries failed $failed worst $worst]
}

# Simulated chance that a correct table fails the seed check
#
# a and b are the table dicts of seed sets A and B, index the table's full
# index and fits the number of fits of the run. The true variance at each
# point of the sigma grid is taken as the mean of the two fitted variances
# there, its mean shift as the mean of the two fitted shifts, and the
# point's kurtosis as the mean of the two samples'. Each trial draws both
# seed sets' sample variances at every grid point from the gamma
# distribution whose mean is that variance and whose variance is that of a
# sample variance of n samples at that kurtosis,
# variance^2 (2 / (n - 1) + (k - 3) / n), and their sample means from the
# normal distribution of a mean of n samples, fits both as the product
# does, and holds every entry of the index to the seed check's rules for
# sigma (Entries) and mean shift (ShiftEntries). A trial whose fit is
# rejected or turns negative on the index counts as a fail. rand() is
# seeded with seed first. Returns a dict: chance and error (its standard
# error), sigma_chance and sigma_error, the same for the sigma rule alone,
# fails and trials.
proc ::prodera::seed::simulate {index a b fits {trials 2000} {seed 1}} {
    if {![string is integer -strict $trials] || $trials < 1} {
        return -code error -errorcode {PRODERA INPUT} "the simulated chance needs a positive trial count, not \"$trials\""
    }
    set fitA [dict get $a fit]
    set fitB [dict get $b fit]
    set form [dict get $fitA form]
    set surface [::prodera::fit::Surface $fitA]
    set truth {}
    foreach point [GridPoints $fitA] other [GridPoints $fitB] {
        if {[dict get $point x] != [dict get $other x] || [dict get $point y] != [dict get $other y]} {
            return -code error -errorcode {PRODERA SEED} "the sigma grids of seed sets A and B differ at [dict get $point x], [dict get $point y]"
        }
        set x [dict get $point x]
        set y [dict get $point y]
        set variance [expr {([::prodera::model::Sigma $fitA $x $y] ** 2 + [::prodera::model::Sigma $fitB $x $y] ** 2) / 2.0}]
        set kurtosis [expr {([dict get $point kurtosis] + [dict get $other kurtosis]) / 2.0}]
        set samples [dict get $point samples]
        set spread [expr {$variance ** 2 * (2.0 / ($samples - 1) + ($kurtosis - 3.0) / $samples)}]
        set shift [expr {([::prodera::table::interpolate {*}$index [dict get $a shift_table] $x $y]
            + [::prodera::table::interpolate {*}$index [dict get $b shift_table] $x $y]) / 2.0}]
        lappend truth [dict create x $x y $y samples $samples kurtosis $kurtosis \
            shape [expr {$variance ** 2 / $spread}] scale [expr {$spread / $variance}] \
            shift $shift error [expr {sqrt($variance / $samples)}]]
    }
    set shiftForm [::prodera::model::shift_form [dict get $a kind]]
    set grid1 [lsort -unique -real [lmap point $truth {dict get $point x}]]
    set grid2 [lsort -unique -real [lmap point $truth {dict get $point y}]]

    # Run the trials
    expr {srand($seed)}
    set fails 0
    set sigmaFails 0
    for {set trial 0} {$trial < $trials} {incr trial} {
        set drawn {}
        foreach side {A B} {
            set points [lmap point $truth {
                dict create x [dict get $point x] y [dict get $point y] samples [dict get $point samples] \
                    kurtosis [dict get $point kurtosis] \
                    variance [::prodera::stats::gamma_draw [dict get $point shape] [dict get $point scale]] \
                    shift [expr {[dict get $point shift] + [dict get $point error] * [::prodera::stats::normal_draw]}]
            }]
            lappend drawn $points
        }
        try {
            set sigmas {}
            set shifts {}
            foreach points $drawn {
                set fit [Refit $form $points $fits $surface $grid1 $grid2]
                set moved [::prodera::fit::mean_shift $shiftForm $points]
                lappend sigmas [lmap x [lindex $index 0] {
                    lmap y [lindex $index 1] {::prodera::model::Sigma $fit $x $y}
                }]
                lappend shifts [lmap x [lindex $index 0] {
                    lmap y [lindex $index 1] {::prodera::fit::shift $moved $x $y}
                }]
            }
            set count [dict get [lindex $truth 0] samples]
            set sigmaFailed [dict get [Entries $index {*}$sigmas] failed]
            incr sigmaFails [expr {$sigmaFailed > 0}]
            if {$sigmaFailed || [dict get [ShiftEntries $index {*}$shifts {*}$sigmas $count $count] failed]} {
                incr fails
            }
        } trap {PRODERA} {} {
            incr fails
            incr sigmaFails
        }
    }
    set chance [expr {double($fails) / $trials}]
    set sigmaChance [expr {double($sigmaFails) / $trials}]
    return [dict create chance $chance error [expr {sqrt($chance * (1.0 - $chance) / $trials)}] \
        sigma_chance $sigmaChance sigma_error [expr {sqrt($sigmaChance * (1.0 - $sigmaChance) / $trials)}] \
        fails $fails trials $trials]
}

# Points of a fit's sigma grid, each a dict of x, y, samples and kurtosis
# (3 where the sample gave none)
proc ::prodera::seed::GridPoints {fit} {
    if {[dict get $fit form] eq "points"} {
        set points {}
        set kurtoses [expr {[dict exists $fit kurtosis] ? [dict get $fit kurtosis]
            : [lmap x [dict get $fit index1] {lrepeat [llength [dict get $fit index2]] 3.0}]}]
        foreach x [dict get $fit index1] row $kurtoses {
            foreach y [dict get $fit index2] kurtosis $row {
                lappend points [dict create x $x y $y samples [dict get $fit samples] kurtosis $kurtosis]
            }
        }
        return $points
    }
    return [lmap point [dict get $fit points] {
        dict create x [dict get $point x] y [dict get $point y] samples [dict get $point samples] \
            kurtosis [expr {[dict exists $point kurtosis] ? [dict get $point kurtosis] : 3.0}]
    }]
}

# Fit of a trial's sample variances with a table's form, as the product
# fits it: rejected over the chi-square limit. A variance that is not
# positive at an index entry fails where the trial evaluates its sigma there.
proc ::prodera::seed::Refit {form points fits surface grid1 grid2} {
    if {$form eq "points"} {
        return [::prodera::model::Pointwise $points $grid1 $grid2]
    }
    set fit [::prodera::fit::variance $form $points $fits $surface]
    if {![dict get $fit accepted]} {
        throw {PRODERA FIT} "chi-square over the limit"
    }
    return $fit
}

# Compare every wanted table of two models of a cell
#
# Returns one dict a table: label, table, arc, kind, verdict, and either the
# result of compare with chance and chance_error, the simulated chance of a
# false fail and its standard error (simulate), or error, where either model
# records the table as failed or a comparison could not run; such a table
# counts as failed. A model without tables, a wanted table that one model
# lacks without recording it as failed, or a check that compares no table
# at all raises an error.
proc ::prodera::seed::check {a b kinds} {
    variable trials
    foreach {name model} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $model name] || ![dict exists $model tables] || ![dict exists $model failed] || ![dict exists $model fits]} {
            return -code error -errorcode {PRODERA SEED} "the model of $name lacks its name, tables, failed entry or fit count"
        }
        if {![llength [dict get $model tables]]} {
            return -code error -errorcode {PRODERA SEED} "the model of $name of [dict get $model name] holds no table"
        }
    }
    if {[dict get $a name] ne [dict get $b name]} {
        return -code error -errorcode {PRODERA SEED} "seed set A is of [dict get $a name], seed set B of [dict get $b name]"
    }
    set cell [::prodera::measure::cell [dict get $a name]]

    # Index the wanted tables of both models by kind, arc and table
    foreach {side model} [list a $a b $b] {
        set found($side) [dict create]
        set lost($side) [dict create]
        foreach table [dict get $model tables] {
            if {[wanted $table $kinds]} {
                dict set found($side) [::prodera::model::Key $table] $table
            }
        }
        foreach failed [dict get $model failed] {
            if {[wanted $failed $kinds]} {
                dict set lost($side) [::prodera::model::Key $failed] $failed
            }
        }
    }

    # Refuse a table that one model lacks and does not record as failed
    set absent {}
    foreach {side other name} {a b "seed set B" b a "seed set A"} {
        dict for {key table} $found($side) {
            if {![dict exists $found($other) $key] && ![dict exists $lost($other) $key]} {
                lappend absent "$name has no [::prodera::model::Label $cell $table]"
            }
        }
    }
    if {[llength $absent]} {
        return -code error -errorcode {PRODERA SEED} "tables missing from a seed set: [join $absent {; }]"
    }

    # Compare the tables that both models hold
    set results {}
    dict for {key table} $found(a) {
        set record [dict create label [::prodera::model::Label $cell $table] table [dict get $table table] \
            arc [dict get $table arc] kind [dict get $table kind]]
        if {[dict exists $lost(b) $key]} {
            set failed [dict get $lost(b) $key]
            lappend results [dict merge $record [dict create verdict [FailedVerdict $failed] \
                error "seed set B left it out: [dict get $failed reason]"]]
            continue
        }
        try {
            set index [dict get $a indexes [dict get $table index]]
            set result [compare $index $table [dict get $found(b) $key]]
            dict set result verdict [expr {[dict get $result failed] || [dict get $result shift failed] ? "past the bound" : "pass"}]
            set simulated [simulate $index $table [dict get $found(b) $key] [dict get $a fits] $trials]
            dict set result chance [dict get $simulated chance]
            dict set result chance_error [dict get $simulated error]
            puts [format "%s: simulated chance of a false fail %.1f %% (%d trials)" [dict get $record label] \
                [expr {100 * [dict get $simulated chance]}] $trials]
            lappend results [dict merge $record $result]
        } trap {PRODERA} {message} {
            lappend results [dict merge $record [dict create verdict "no value" error $message]]
        }
    }

    # Refuse a model A that failed a wanted table outright
    dict for {key failed} $lost(a) {
        lappend results [dict create label [dict get $failed label] table [dict get $failed table] \
            arc [dict get $failed arc] kind [dict get $failed kind] verdict [FailedVerdict $failed] \
            error "seed set A left it out: [dict get $failed reason]"]
    }

    # Refuse a check that compared nothing
    set compared 0
    foreach result $results {
        if {[dict exists $result entries]} {
            incr compared
        }
    }
    if {!$compared} {
        return -code error -errorcode {PRODERA SEED} "the seed check of [dict get $a name] compared no table of kinds $kinds; wanted tables that failed first: [llength $results]"
    }
    return $results
}

# Verdict of a table that a model records as failed
proc ::prodera::seed::FailedVerdict {failed} {
    variable verdicts
    if {[dict exists $failed verdict] && [dict get $failed verdict] in [lrange $verdicts 2 3]} {
        return [dict get $failed verdict]
    }
    return "fit failed"
}

# Results whose simulated chance of a false fail lies over the limit
#
# A result without a chance, one whose comparison could not run, is not
# among them; it is a miss already.
proc ::prodera::seed::over {results} {
    variable chance
    set found {}
    foreach result $results {
        if {[dict exists $result error]} {
            continue
        }
        if {![dict exists $result chance] || ![::prodera::stats::finite [dict get $result chance]]
            || [dict get $result chance] < 0 || [dict get $result chance] > 1} {
            return -code error -errorcode {PRODERA SEED} "the seed check of [dict get $result label] gives no chance between 0 and 1"
        }
        if {[dict get $result chance] > $chance} {
            lappend found $result
        }
    }
    return $found
}

# Expected number of false misses: the sum of the chances of the results compared
proc ::prodera::seed::expected {results} {
    set sum 0.0
    foreach result $results {
        if {[dict exists $result chance]} {
            set sum [expr {$sum + [dict get $result chance]}]
        }
    }
    return $sum
}

# Whether a check result is a miss
proc ::prodera::seed::missed {result} {
    return [expr {[dict get $result verdict] ne "pass"}]
}

# Hold seed set A's sigma to seed set B and write the seed report
#
# Reads the models of both seed sets under build/char/CORNER/ and writes
# build/char/CORNER/CELL.seed.md, whose table gives every table of the cell
# its pending key and its verdict. Returns the number of FAIL lines: a miss,
# or a table over the chance limit, that does not stand in signoff/pending
# under its exact key, and a seed row of the pending list whose table passes.
proc ::prodera::seed::run {corner cell kinds} {
    variable root
    variable chance
    variable trials
    variable shift_bound
    set folder [file join $root build char $corner]
    file delete [file join $folder $cell.seed.md]
    set a [::prodera::model::load [file join $folder $cell.A.tcl]]
    set b [::prodera::model::load [file join $folder $cell.B.tcl]]
    set results [check $a $b $kinds]
    set bound $::prodera::model::bound
    set description [::prodera::measure::cell $cell]
    set lines [list "# Seed check of $cell at $corner" "" \
        "Generated by `bin/prodera seed-check $corner $cell $kinds` (prodera commit [::prodera::liberty::commit signoff/pending]). Every entry of each compared sigma table of seed set A ([dict get $a samples] samples from seed base [dict get $a base]) is held to seed set B's fitted value ([dict get $b samples] samples from seed base [dict get $b base]) within [dict get $bound pct] % of seed set B's value or [expr {1000 * [dict get $bound abs]}] ps, whichever is larger, and every entry of its mean shift to seed set B's within $shift_bound standard errors of the difference of two sample means, $shift_bound sqrt(sigmaA^2/nA + sigmaB^2/nB), from both seed sets' fitted sigma there. The chance that a correct table fails is simulated through the fit and this comparison: $trials trials a table (seed 1), each drawing both seed sets' sample variance at every point of the sigma grid from a gamma distribution whose mean is the mean of the two fitted variances there and whose spread is that of a sample variance at the point's sample kurtosis, fitting both with the table's form and comparing every entry of the index. It is given with its standard error, beside the product over the sigma-grid points of each point's chance to pass from the standard errors of both fits, which leaves the entries between the grid points out and is no bound. Each table's verdict is pass, past the bound, no value (a sample or nominal value is missing) or fit failed, and a table that does not pass stands in signoff/pending under its key." "" \
        "| table | pending key | verdict | entries | sigma past the bound | worst sigma entry (ns, ns or pF) | seed set A (ps) | seed set B (ps) | ratio | mean shift past the bound | worst mean shift entry | seed set A (ps) | seed set B (ps) | bound (ps) | simulated chance of a false fail | grid-point product of the sigma rule |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        set head "| [dict get $result label] | `[key $description $result]` | [dict get $result verdict] |"
        if {[dict exists $result error]} {
            lappend lines "$head | | [dict get $result error] | | | | | | | | | | | |"
        } else {
            set worst [dict get $result worst]
            set moved [dict get $result shift worst]
            lappend lines [format "%s %d | %d | %s, %s | %.3f | %.3f | %.3f | %d | %s, %s | %.3f | %.3f | %.3f | %.1f %% +- %.1f %% | %.1f %% |" $head \
                [dict get $result entries] [dict get $result failed] [dict get $worst x] [dict get $worst y] \
                [expr {1000 * [dict get $worst a]}] [expr {1000 * [dict get $worst b]}] [dict get $worst ratio] \
                [dict get $result shift failed] [dict get $moved x] [dict get $moved y] \
                [expr {1000 * [dict get $moved a]}] [expr {1000 * [dict get $moved b]}] [expr {1000 * [dict get $moved bound]}] \
                [expr {100 * [dict get $result chance]}] [expr {100 * [dict get $result chance_error]}] \
                [expr {100 * [dict get $result product]}]]
        }
    }

    # Name the statistics that both fits were made from
    lappend lines "" "| seed set | statistics | SHA-256 of its values |" "|---|---|---|"
    foreach model [list $a $b] {
        if {![dict exists $model statistics file] || ![dict exists $model statistics hash]} {
            return -code error -errorcode {PRODERA SEED} "the model of seed set [dict get $model set] of $cell names no statistics file; fit it again"
        }
        lappend lines "| [dict get $model set] | `[dict get $model statistics file]` | [dict get $model statistics hash] |"
    }
    set misses [lmap result $results {expr {[missed $result] ? $result : [continue]}}]
    set limit [expr {100 * $chance}]
    set over [over $results]
    lappend lines "" "[expr {[llength $results] - [llength $misses]}] of [llength $results] tables within the bound." \
        [format "%d of %d tables with a simulated chance of a false fail over %g %%; the expected number of false misses, the sum of the simulated chances, is %.2f." \
            [llength $over] [llength $results] $limit [expected $results]]

    # Refuse a miss, or a table over the chance limit, that does not stand
    # on the pending list by name, and a seed row whose table passes
    set pending [pending]
    set unlisted {}
    foreach result $results {
        set name [key $description $result]
        set present [listed $pending $name reason]
        if {[missed $result] && !$present} {
            lappend unlisted "FAIL $name: the table's verdict is [dict get $result verdict] and it is not on signoff/pending"
        } elseif {![missed $result] && $present} {
            lappend unlisted "FAIL $name: the table passes the seed check, so its row must leave signoff/pending"
        }
    }
    foreach result $over {
        if {[missed $result]} {
            continue
        }
        set name [key $description $result chance]
        if {![listed $pending $name reason]} {
            lappend unlisted [format "FAIL %s: the simulated chance of a false fail, %.1f %%, is over %g %% and the table is not on signoff/pending" \
                $name [expr {100 * [dict get $result chance]}] $limit]
        }
    }
    lappend lines {*}$unlisted
    set handle [open [file join $folder $cell.seed.md] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    return [llength $unlisted]
}

# Verdict of every table in a seed report: a dict from pending key to verdict
#
# A missing report, one without a verdict, a row that does not parse, an
# unknown verdict or a key given twice fails.
proc ::prodera::seed::verdicts {path} {
    variable verdicts
    set text [::prodera::model::Read $path {PRODERA SEED} "no seed check report $path"]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number

        # Pass over the table heads and the statistics rows
        if {![string match "|*" $line] || [string match "|---*" $line] || [string match "| table | pending key |*" $line]
            || [string match "| seed set | statistics |*" $line]
            || [regexp {^\| [AB] \| `[^`]+` \| [0-9a-f]{64} \|$} $line]} {
            continue
        }
        if {![regexp {^\| [^|]+ \| `(prodera-plan:seed/[^`]+)` \| ([^|]+?) \|} $line -> name verdict]} {
            return -code error -errorcode {PRODERA SEED} "line $number of $path is no row of a table's verdict: $line"
        }
        if {$verdict ni $verdicts} {
            return -code error -errorcode {PRODERA SEED} "line $number of $path gives $name the verdict \"$verdict\", which is none of [join $verdicts {, }]"
        }
        if {[dict exists $found $name]} {
            return -code error -errorcode {PRODERA SEED} "line $number of $path gives $name a second verdict"
        }
        dict set found $name $verdict
    }
    if {![dict size $found]} {
        return -code error -errorcode {PRODERA SEED} "the seed check report $path holds no verdict"
    }
    return $found
}

# Statistics files that a seed report names: a dict from seed set to
# {file hash}; a report that names no file of seed set A or B fails
proc ::prodera::seed::statistics {path} {
    set text [::prodera::model::Read $path {PRODERA SEED} "no seed check report $path"]
    set found [dict create]
    foreach {-> set file hash} [regexp -all -inline -line {^\| ([AB]) \| `([^`]+)` \| ([0-9a-f]{64}) \|$} $text] {
        dict set found $set [dict create file $file hash $hash]
    }
    foreach set {A B} {
        if {![dict exists $found $set]} {
            return -code error -errorcode {PRODERA SEED} "$path names no statistics file of seed set $set"
        }
    }
    return $found
}

# Model of seed set A as the Liberty writer takes it
#
# The committed statistics files that the report names must hold the
# values it checked. Every table of the model, and every table that the
# model failed, must have a verdict in the committed seed report. A table
# whose verdict is not pass loses its ocv_sigma group, and so does a table
# whose sigma missed a direct run off the sigma grid; each must stand in the
# pending text under its exact key, and so must every table that the model
# failed. Every fault found is named in one error.
proc ::prodera::seed::written {model report pending} {
    variable root
    set cell [::prodera::measure::cell [dict get $model name]]
    set found [verdicts $report]
    set faults {}

    # Refuse committed statistics that differ from those the report checked
    dict for {set named} [statistics $report] {
        set path [file join $root [dict get $named file]]
        if {![file readable $path]} {
            lappend faults "$report names the statistics [dict get $named file] of seed set $set, which are not committed"
        } elseif {[::prodera::model::statistics_hash $path] ne [dict get $named hash]} {
            lappend faults "the values of [dict get $named file] differ from those that $report checked"
        }
    }
    set keys {}
    foreach table [dict get $model failed] {
        set name [key $cell $table]
        lappend keys $name
        if {![dict exists $found $name]} {
            lappend faults "$report has no verdict for $name"
        }
        if {![listed $pending $name reason]} {
            lappend faults "[dict get $table label] failed in the model ([dict get $table reason]), and signoff/pending has no row $name"
        }
    }
    foreach table [dict get $model tables] {
        set name [key $cell $table]
        lappend keys $name
        if {![dict exists $found $name]} {
            lappend faults "$report has no verdict for $name"
            continue
        }
        set verdict [dict get $found $name]
        set present [listed $pending $name reason]
        if {$verdict ne "pass" && !$present} {
            lappend faults "$report gives $name the verdict $verdict, and signoff/pending has no row $name"
            continue
        }
        if {$verdict eq "pass" && $present} {
            lappend faults "$report passes $name, and signoff/pending still lists it"
            continue
        }
        if {!$present && [listed $pending [key $cell $table offgrid] reason]} {
            set present 1
        }
        if {$present} {
            dict lappend model failed [dict create arc [dict get $table arc] kind [dict get $table kind] \
                table [dict get $table table] label [::prodera::model::Label $cell $table] \
                reason "stands in signoff/pending: $reason" scope sigma]
        }
    }
    foreach name [dict keys $found] {
        if {$name ni $keys} {
            lappend faults "$report gives a verdict for $name, which the model of [dict get $model name] does not hold"
        }
    }
    if {[llength $faults]} {
        return -code error -errorcode {PRODERA SEED} [join $faults \n]
    }
    return $model
}

# Failed tables of a model that do not stand in the pending text, by key
proc ::prodera::seed::unlisted {model pending} {
    set cell [::prodera::measure::cell [dict get $model name]]
    set found {}
    foreach table [dict get $model failed] {
        set name [key $cell $table]
        if {![listed $pending $name reason]} {
            lappend found $name
        }
    }
    return $found
}

package provide prodera::seed 0.1
