# Synthetic sample record of sg13g2_inv_1
#
# Written as a test input, not taken from ngspice. Sourcing this file
# defines sample_record ROOT, which writes under ROOT/build/run the nominal
# delay job and the twenty seed set A jobs that bin/prodera fit reads, on a
# 5 by 5 index, so that every point is a sigma-grid point. Nominal delays
# and transitions are linear in transition t and load l. Every point's 100
# samples are the nominal value plus sigma times one fixed list of normal
# quantiles, scaled to a sample variance of exactly 1, so that each sample
# variance is the chosen one: delay sigma is 3 % of the delay, whose
# variance is a full quadratic, and transition variance follows the slope
# form, 16 (1e-7 + 1e-6 l + 1e-5 l^2) + 1e-4 (0.2 t)^2. Every fit is then
# exact and accepted.

package require math::statistics

proc sample_record {root} {
    set corner typ_1p20V_25C
    set index1 {0.0186 0.1 0.5 1.0 2.5074}
    set index2 {0.001 0.01 0.05 0.1 0.3}

    # Scale one list of normal quantiles to mean 0 and sample variance 1
    set count 100
    set z {}
    for {set i 0} {$i < $count} {incr i} {
        lappend z [::math::statistics::Inverse-cdf-normal 0.0 1.0 [expr {($i + 0.5) / $count}]]
    }
    set mean [::prodera::stats::mean $z]
    set spread [expr {sqrt([::prodera::stats::variance $z])}]
    set z [lmap value $z {expr {($value - $mean) / $spread}}]

    # Nominal job
    set nominal [dict create delay.rounds 1 cap.A.rise 0.0021 cap.A.fall 0.0019]
    foreach axis {1 2} values [list $index1 $index2] {
        set number 0
        foreach value $values {
            dict set nominal delay.index$axis.$number $value
            incr number
        }
    }
    set samples [dict create]
    foreach case {a_rise a_fall} {
        foreach t $index1 {
            foreach l $index2 {
                set delay [expr {0.01 + 0.05 * $t + 2.0 * $l}]
                set transition [expr {0.01 + 0.2 * $t + 4.0 * $l}]
                set sigmas [list [expr {0.03 * $delay}] \
                    [expr {sqrt(16.0 * (1e-7 + 1e-6 * $l + 1e-5 * $l * $l) + 1e-4 * (0.2 * $t) ** 2)}]]
                foreach quantity [list d.$case.Y.delay d.$case.Y.transition] value [list $delay $transition] sigma $sigmas {
                    dict set nominal [::prodera::char::at $quantity $t $l] $value
                    for {set sample 0} {$sample < $count} {incr sample} {
                        dict set samples [::prodera::char::at k$sample.$quantity $t $l] \
                            [expr {$value + $sigma * [lindex $z $sample]}]
                    }
                }
            }
        }
    }
    set folder [file join $root build run $corner-sg13g2_inv_1-nominal-delay]
    file mkdir $folder
    ::prodera::char::write_results [file join $folder results.txt] $nominal

    # Monte Carlo jobs of five samples each
    for {set first 0} {$first < $count} {incr first 5} {
        set folder [file join $root build run $corner-sg13g2_inv_1-sample-A-$first]
        file mkdir $folder
        set mine [dict filter $samples script {name value} {
            regexp {^k(\d+)\.} $name -> sample
            expr {$sample >= $first && $sample < $first + 5}
        }]
        ::prodera::char::write_results [file join $folder results.txt] $mine
        close [open [file join $folder failures.txt] w]
    }
}
