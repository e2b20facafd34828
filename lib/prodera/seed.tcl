# Sigma of seed set A held to seed set B

package require prodera::stats
package require prodera::model
package require prodera::liberty

namespace eval ::prodera::seed {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Greatest predicted chance that a correct table fails the check
    variable chance 0.02

    # Verdicts that a seed report gives a table
    variable verdicts {pass {past the bound} {no value} {fit failed}}
}

# Text of signoff/pending
proc ::prodera::seed::pending {} {
    variable root
    set path [file join $root signoff pending]
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA INPUT} "the pending list $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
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
# the error over the bound) and chance, the predicted chance that a correct
# table fails (::prodera::model::chance).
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
    set worst ""
    set failed 0
    set entries 0
    foreach x $index1 row $sigmas {
        if {[llength $row] != [llength $index2]} {
            return -code error -errorcode {PRODERA SEED} "the table of seed set A has a row of [llength $row] entries for [llength $index2] index_2 entries"
        }
        foreach y $index2 value $row {
            if {![::prodera::stats::finite $value] || $value <= 0} {
                return -code error -errorcode {PRODERA SEED} "seed set A gives no sigma at $x, $y: \"$value\""
            }
            set other [::prodera::model::Sigma [dict get $b fit] $x $y]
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
    return [dict create entries $entries failed $failed worst $worst \
        chance [::prodera::model::chance [dict get $a fit] [dict get $b fit]]]
}

# Compare every wanted table of two models of a cell
#
# Returns one dict a table: label, table, arc, kind, and either the result
# of compare or error, where either model records the table as failed or a
# comparison could not run; such a table counts as failed. A model without
# tables, a wanted table that one model lacks without recording it as failed,
# or a check that compares no table at all raises an error.
proc ::prodera::seed::check {a b kinds} {
    foreach {name model} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $model name] || ![dict exists $model tables] || ![dict exists $model failed]} {
            return -code error -errorcode {PRODERA SEED} "the model of $name lacks its name, tables or failed entry"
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
            dict set result verdict [expr {[dict get $result failed] ? "past the bound" : "pass"}]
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

# Results whose predicted chance of a false fail lies over the limit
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
    set folder [file join $root build char $corner]
    file delete [file join $folder $cell.seed.md]
    set a [::prodera::model::load [file join $folder $cell.A.tcl]]
    set b [::prodera::model::load [file join $folder $cell.B.tcl]]
    set results [check $a $b $kinds]
    set bound $::prodera::model::bound
    set description [::prodera::measure::cell $cell]
    set lines [list "# Seed check of $cell at $corner" "" \
        "Generated by `bin/prodera seed-check $corner $cell $kinds` (prodera commit [::prodera::liberty::commit signoff/pending]). Every entry of each compared sigma table of seed set A ([dict get $a samples] samples from seed base [dict get $a base]) is held to seed set B's fitted value ([dict get $b samples] samples from seed base [dict get $b base]) within [dict get $bound pct] % of seed set B's value or [expr {1000 * [dict get $bound abs]}] ps, whichever is larger. The chance that a correct table fails is predicted from the standard errors of both fits at the points of the sigma grid. Each table's verdict is pass, past the bound, no value (a sample or nominal value is missing) or fit failed, and a table that does not pass stands in signoff/pending under its key." "" \
        "| table | pending key | verdict | entries | past the bound | worst entry (ns, ns or pF) | seed set A (ps) | seed set B (ps) | ratio | predicted chance of a false fail |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        set head "| [dict get $result label] | `[key $description $result]` | [dict get $result verdict] |"
        if {[dict exists $result error]} {
            lappend lines "$head | | [dict get $result error] | | | | |"
        } else {
            set worst [dict get $result worst]
            lappend lines [format "%s %d | %d | %s, %s | %.3f | %.3f | %.3f | %.1f %% |" $head \
                [dict get $result entries] [dict get $result failed] [dict get $worst x] [dict get $worst y] \
                [expr {1000 * [dict get $worst a]}] [expr {1000 * [dict get $worst b]}] [dict get $worst ratio] \
                [expr {100 * [dict get $result chance]}]]
        }
    }
    set misses [lmap result $results {expr {[missed $result] ? $result : [continue]}}]
    set limit [expr {100 * $chance}]
    set over [over $results]
    lappend lines "" "[expr {[llength $results] - [llength $misses]}] of [llength $results] tables within the bound." \
        [format "%d of %d tables with a predicted chance of a false fail over %g %%; the expected number of false misses, the sum of the chances, is %.2f." \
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
        set name [key $description $result chance]
        if {![listed $pending $name reason]} {
            lappend unlisted [format "FAIL %s: the predicted chance of a false fail, %.1f %%, is over %g %% and the table is not on signoff/pending" \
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
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA SEED} "no seed check report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "|*" $line] || [string match "|---*" $line] || [string match "| table | pending key |*" $line]} {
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

# Model of seed set A as the Liberty writer takes it
#
# Every table of the model, and every table that the model failed, must
# have a verdict in the committed seed report. A table whose verdict is not
# pass loses its ocv_sigma group, and so does a table whose sigma missed a
# direct run off the sigma grid; each must stand in the pending text under
# its exact key, and so must every table that the model failed. Every fault
# found is named in one error.
proc ::prodera::seed::written {model report pending} {
    set cell [::prodera::measure::cell [dict get $model name]]
    set found [verdicts $report]
    set faults {}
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
