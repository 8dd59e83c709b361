package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc tone {count bin amplitude {phase 0.0}} {
    set pi [expr {acos(-1)}]
    lmap index [lseq 0 [expr {$count - 1}]] {expr {$amplitude * cos(2.0 * $pi * $bin * $index / $count + $phase)}}
}

if {[info commands lseq] eq ""} {
    proc lseq {first last} {
        set result {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend result $index
        }
        return $result
    }
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# a two-sample record: phi1e falls at 10 and 30, phi2e at 20 and 40 (seconds, for easy numbers)
proc record {} {
    set time [lseq 0 50]
    set sample [lmap t $time {expr {$t < 10 || ($t >= 25 && $t < 30) ? 1.8 : 0.0}}]
    set hold [lmap t $time {expr {($t >= 15 && $t < 20) || ($t >= 35 && $t < 40) ? 1.8 : 0.0}}]
    set inputp [lmap t $time {expr {0.9 + 0.01 * $t}}]
    set inputn [lmap t $time {expr {0.9 - 0.01 * $t}}]
    set outp [lmap t $time {expr {$t < 30 ? 1.0 : 1.2}}]
    set outn [lmap t $time {expr {$t < 30 ? 0.81 : 0.62}}]
    set vcm [lmap t $time {expr {0.9}}]
    return [dict create time $time ip $inputp in $inputn op $outp on $outn cm $vcm s $sample h $hold]
}

set roles [dict create time time inputp ip inputn in outp op outn on reference cm sample s hold h]

test read-table-values {a table of three rows is read by column} -body {
    set table [measure::read_table [file join $cases table_three_rows.txt]]
    list [dict keys $table] [measure::column $table v(a)] [measure::column $table v(b)]
} -result {{time v(a) v(b)} {1.0 2.5 4.0} {-1.0 -0.5 0.0}}

test read-table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {measure: no file *no_such_table.txt}

test read-table-empty {an empty file fails} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {measure: * holds no data}

test read-table-names-only {a file with names and no rows fails} -body {
    measure::read_table [file join $cases table_names_only.txt]
} -returnCodes error -match glob -result {measure: * holds no data}

test read-table-garbled {a word that is not a number fails with its line} -body {
    measure::read_table [file join $cases table_not_a_number.txt]
} -returnCodes error -match glob -result {measure: * line 3: 'nan' is not a number}

test read-table-short-row {a row with a value missing fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {measure: * line 3 has 2 values for 3 columns}

test read-table-no-names {a table without its line of names fails} -body {
    measure::read_table [file join $cases table_no_names.txt]
} -returnCodes error -match glob -result {measure: * has no line of column names}

test column-missing {asking for an absent column fails} -body {
    measure::column [dict create time {0 1}] v(x)
} -returnCodes error -match glob -result {measure: no column v(x)*}

test crossings-rise {a rising crossing is interpolated} -body {
    measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 rise
} -result 1.5

test crossings-fall {a falling crossing is interpolated, apart from the rising one} -body {
    measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 fall
} -result 2.5

test crossings-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {measure: edge must be rise or fall, not 'up'}

test value-at-between {a value between two points is interpolated} -body {
    measure::value_at {0 1 2 3} {0 10 20 40} 2.25
} -result 25.0

test value-at-outside {a time outside the record fails} -body {
    measure::value_at {0 1 2 3} {0 10 20 40} 3.5
} -returnCodes error -result {measure: time 3.5 is outside the record}

test held-samples-pairs {each sampling edge pairs with the next hold edge, held is outp minus outn} -body {
    set samples [measure::held_samples [record] $roles 0.9]
    lmap sample $samples {
        list [format %.3f [dict get $sample sample_time]] [format %.3f [dict get $sample hold_time]] \
            [format %.3f [dict get $sample input]] [format %.3f [dict get $sample held]] \
            [format %.4f [dict get $sample common_mode]]
    }
} -result {{9.500 19.500 0.190 0.190 0.0050} {29.500 39.500 0.590 0.580 0.0100}}

# The next stage's bottom-plate switches kick both outputs for 50 ps from 0.1 ns before the hold
# edge, by 3 mV of common mode and 2 mV differential; the reading instant, 0.2 ns before the
# edge, lies ahead of the kick. Times in ns, scaled to seconds.
proc kicked_record {} {
    set time [lmap step [lseq 0 1000] {expr {$step * 0.05e-9}}]
    set sample [lmap t $time {expr {$t < 10e-9 ? 1.8 : 0.0}}]
    set hold [lmap t $time {expr {$t >= 15e-9 && $t < 40e-9 ? 1.8 : 0.0}}]
    set kick [lmap t $time {expr {$t >= 39.875e-9 && $t <= 39.925e-9 ? 1.0 : 0.0}}]
    set inputp [lmap t $time {expr {1.0}}]
    set inputn [lmap t $time {expr {0.8}}]
    set outp [lmap k $kick {expr {1.0 - 0.003 * $k + 0.001 * $k}}]
    set outn [lmap k $kick {expr {0.8 - 0.003 * $k - 0.001 * $k}}]
    set vcm [lmap t $time {expr {0.9}}]
    return [dict create time $time ip $inputp in $inputn op $outp on $outn cm $vcm s $sample h $hold]
}

test held-samples-before-kick {the held value and common mode are read 0.2 ns before the hold edge, ahead of the kick} -body {
    set sample [lindex [measure::held_samples [kicked_record] $roles 0.9] 0]
    list [format %.3f [expr {1e9 * [dict get $sample hold_time]}]] [format %.3f [expr {1e9 * [dict get $sample read_time]}]] \
        [format %.6f [dict get $sample held]] [format %.6f [dict get $sample common_mode]]
} -result {39.975 39.775 0.200000 0.000000}

test held-samples-missing-role {a missing column role fails} -body {
    measure::held_samples [record] [dict remove $roles hold] 0.9
} -returnCodes error -result {measure: held_samples needs a column for hold}

test held-samples-none {a record without hold edges fails} -body {
    set table [record]
    dict set table h [lmap value [dict get $table h] {expr {0.0}}]
    measure::held_samples $table $roles 0.9
} -returnCodes error -result {measure: no sampling edge is followed by a hold edge}

# Two normal holds (phi2e high 15 to 20 and 35 to 40, sampling edges at 10 and 30), then a
# third sampling edge at 50 whose hold starts at 55 and never ends. The common mode is 2 mV
# until 60 and steps to shift after it.
proc long_hold_record {shift {end 240}} {
    set time [lseq 0 $end]
    set sample [lmap t $time {expr {$t < 10 || ($t >= 25 && $t < 30) || ($t >= 45 && $t < 50) ? 1.8 : 0.0}}]
    set hold [lmap t $time {expr {($t >= 15 && $t < 20) || ($t >= 35 && $t < 40) || $t >= 55 ? 1.8 : 0.0}}]
    set common [lmap t $time {expr {$t <= 60 ? 0.002 : 0.002 + $shift}}]
    set outp [lmap c $common {expr {0.9 + $c + 0.1}}]
    set outn [lmap c $common {expr {0.9 + $c - 0.1}}]
    set reference [lmap t $time {expr {0.9}}]
    return [dict create time $time op $outp on $outn cm $reference s $sample h $hold]
}

test final-hold-common-modes {the normal reading instant and the one 3.5 periods later, against the reference} -body {
    lmap mode [measure::final_hold_common_modes [long_hold_record 0.003] $roles 0.9] {format %.4f $mode}
} -result {0.0020 0.0050}

test final-hold-common-modes-sign {a common mode that falls over the long hold reads below the normal one} -body {
    lmap mode [measure::final_hold_common_modes [long_hold_record -0.004] $roles 0.9] {format %.4f $mode}
} -result {0.0020 -0.0020}

test final-hold-short {a record that ends before the long reading instant fails} -body {
    measure::final_hold_common_modes [long_hold_record 0.003 120] $roles 0.9
} -returnCodes error -result {measure: the record ends before the long hold's reading instant}

test final-hold-none {a record whose last hold ends has no long hold and fails} -body {
    measure::final_hold_common_modes [record] $roles 0.9
} -returnCodes error -result {measure: the record's last hold ends, so it has no long hold}

test final-hold-missing-role {a missing column role fails} -body {
    measure::final_hold_common_modes [long_hold_record 0.003] [dict remove $roles reference] 0.9
} -returnCodes error -result {measure: final_hold_common_modes needs a column for reference}

test largest-magnitude-order {the largest magnitude is found in either order, whatever its sign} -body {
    list [measure::largest_magnitude {0.001 -0.003 0.002}] [measure::largest_magnitude {0.002 -0.003 0.001}]
} -result {0.003 0.003}

test largest-magnitude-empty {no values fail} -body {
    measure::largest_magnitude {}
} -returnCodes error -result {measure: no values}

test last-samples-short {asking for more samples than the record holds fails} -body {
    measure::last_samples {a b c} 4
} -returnCodes error -result {measure: 4 samples wanted, the record holds 3}

test worst-error-order {the largest error is found in either order, whatever its sign} -body {
    set small [dict create held 0.503 input 0.5]
    set large [dict create held -0.505 input -0.5]
    list [measure::worst_error [list $small $large]] [measure::worst_error [list $large $small]]
} -match glob -result {0.00500000000000* 0.00500000000000*}

test largest-difference-order {the largest difference is found in either order} -body {
    list [measure::largest_difference {1.0 2.0 3.0} {1.0 2.5 3.1}] [measure::largest_difference {3.0 2.0 1.0} {3.1 2.5 1.0}]
} -result {0.5 0.5}

test largest-difference-lengths {records of unequal length fail} -body {
    measure::largest_difference {1 2 3} {1 2}
} -returnCodes error -result {measure: records of 3 and 2 values can't be compared}

test sfdr-known {a spur 60 dB below the carrier reads 60 dB, with DC present} -body {
    set values [add [add [tone 64 31 0.45] [tone 64 29 0.00045 0.7]] [lrepeat 64 0.2]]
    near [measure::sfdr $values] 60.0 0.01
} -result 1

test sfdr-factor-two {a spur twice as large reads 6 dB less} -body {
    set values [add [tone 64 31 0.45] [tone 64 29 0.0009 0.7]]
    near [measure::sfdr $values] 53.979 0.01
} -result 1

test sfdr-spur-order {the largest of two spurs counts, in either place} -body {
    set first [add [add [tone 64 31 0.45] [tone 64 3 0.00045]] [tone 64 29 0.0045]]
    set second [add [add [tone 64 31 0.45] [tone 64 3 0.0045]] [tone 64 29 0.00045]]
    list [near [measure::sfdr $first] 40.0 0.01] [near [measure::sfdr $second] 40.0 0.01]
} -result {1 1}

test nonharmonic-known {a spur at bin 10, 80 dB under a carrier at bin 31, beside a larger third harmonic at bin 29} -body {
    set values [add [add [tone 64 31 0.45] [tone 64 29 0.00045]] [tone 64 10 0.000045]]
    near [measure::largest_nonharmonic $values 31] -80.0 0.01
} -result 1

test nonharmonic-factor-two {a non-harmonic spur twice as large reads 6 dB higher} -body {
    set values [add [tone 64 31 0.45] [tone 64 10 0.00009]]
    near [measure::largest_nonharmonic $values 31] -73.979 0.01
} -result 1

test nonharmonic-order {the larger of two non-harmonic spurs counts, in either place} -body {
    set first [add [add [tone 64 31 0.45] [tone 64 10 0.0045]] [tone 64 12 0.00045]]
    set second [add [add [tone 64 31 0.45] [tone 64 10 0.00045]] [tone 64 12 0.0045]]
    list [near [measure::largest_nonharmonic $first 31] -40.0 0.01] [near [measure::largest_nonharmonic $second 31] -40.0 0.01]
} -result {1 1}

test nonharmonic-harmonics-only {harmonics 2 to 7 of bin 31, folded to bins 2, 29, 4, 27, 6 and 25, are left out} -body {
    set values [tone 64 31 0.45]
    foreach bin {2 29 4 27 6 25} {
        set values [add $values [tone 64 $bin 0.01]]
    }
    set values [add $values [tone 64 23 0.0000045]]
    near [measure::largest_nonharmonic $values 31] -100.0 0.01
} -result 1

test carrier-bin {the largest bin but DC is the carrier, wherever it lies} -body {
    list [measure::carrier_bin [add [tone 64 31 0.45] [tone 64 0 1.0]]] [measure::carrier_bin [add [tone 64 3 0.2] [tone 64 5 0.1]]]
} -result {31 3}

test nonharmonic-no-carrier {a record without its carrier fails} -body {
    measure::largest_nonharmonic [tone 64 10 0.1] 31
} -returnCodes error -result {measure: bin 31 is not the record's largest, so it is not the carrier}

test sfdr-short {a record too short for a spectrum fails} -body {
    measure::sfdr {1 2 3}
} -returnCodes error -result {measure: a spectrum needs at least 4 values, not 3}

test sfdr-silent {a record with no carrier fails} -body {
    measure::sfdr [lrepeat 64 0.0]
} -returnCodes error -result {measure: the record has no carrier}

test tone-amplitude {a 25 mV tone at bin 3 reads 25 mV whatever its phase} -body {
    near [measure::tone_amplitude [tone 64 3 0.025 1.1] 3] 0.025 1e-12
} -result 1

test tone-amplitude-bin {a bin outside the spectrum fails} -body {
    measure::tone_amplitude [tone 64 3 0.025] 40
} -returnCodes error -result {measure: bin 40 is outside the spectrum}

test mean-values {the mean keeps its sign} -body {
    measure::mean {-1.0 -2.0 -6.0}
} -result -3.0

test mean-empty {the mean of nothing fails} -body {
    measure::mean {}
} -returnCodes error -result {measure: no values}

test ready-time {the ready time is the first sample after the last late one} -body {
    set samples {}
    foreach time {1 2 3 4 5} error {0.010 0.002 0.008 0.001 -0.001} {
        lappend samples [dict create hold_time $time held [expr {0.3 + $error}] input 0.3]
    }
    measure::ready_time $samples 0.5 0.005
} -result 3.5

test ready-time-late-sign {a late sample of either sign resets the ready time} -body {
    set samples {}
    foreach time {1 2 3 4} error {0.001 -0.009 0.001 0.001} {
        lappend samples [dict create hold_time $time held [expr {-0.3 + $error}] input -0.3]
    }
    measure::ready_time $samples 0.0 0.005
} -result 3.0

test ready-time-never {a record whose last sample is late fails} -body {
    measure::ready_time [list [dict create hold_time 1 held 0.1 input 0.0]] 0.0 0.005
} -returnCodes error -result {measure: the last sample is still off by more than 0.005}

test ready-time-common-mode {the differential is ready at the second sample, its common mode only after the fourth} -body {
    set samples {}
    foreach time {1 2 3 4 5 6} error {0.010 0.001 0.0 0.001 0.0 0.0} common {0.030 0.012 -0.005 0.0025 0.0015 -0.001} {
        lappend samples [dict create hold_time $time held [expr {0.3 + $error}] input 0.3 common_mode $common]
    }
    list [measure::ready_time $samples 0.5 0.005] [measure::ready_time $samples 0.5 0.002 common_mode]
} -result {1.5 4.5}

test ready-time-quantity {an unknown quantity fails} -body {
    measure::ready_time [list [dict create hold_time 1 held 0.1 input 0.1 common_mode 0.0]] 0.0 0.005 sum
} -returnCodes error -result {measure: ready_time reads the difference or the common_mode, not 'sum'}

test step-time {a step settling by 1 ns time constants reaches 90% after 2.3 ns} -body {
    set times [lmap index [lseq 0 200] {expr {$index * 0.1e-9}}]
    set values [lmap time $times {expr {$time < 2e-9 ? 0.0 : 0.5 * (1.0 - exp(-($time - 2e-9) / 1e-9))}}]
    near [measure::step_time $times $values 2e-9 20e-9 0.1] 2.3e-9 0.1e-9
} -result 1

test step-time-falling {a falling step gives the same time} -body {
    set times [lmap index [lseq 0 200] {expr {$index * 0.1e-9}}]
    set values [lmap time $times {expr {$time < 2e-9 ? 0.0 : -0.5 * (1.0 - exp(-($time - 2e-9) / 1e-9))}}]
    near [measure::step_time $times $values 2e-9 20e-9 0.1] 2.3e-9 0.1e-9
} -result 1

cleanupTests
