package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_bench.tcl]

test bench-dc-loop-gain {the gain at 10 kHz on a single pole gives back its DC value} -body {
    set dc 2000.0
    set crossover 1e8
    set pole [expr {$crossover / $dc}]
    set low [expr {$dc / sqrt(1.0 + pow(1e4 / $pole, 2))}]
    expr {abs([bench::dc_loop_gain $low $crossover] / $dc - 1.0) < 1e-9}
} -result 1

test bench-phase-delay {held values of a delayed sine give the delay back} -body {
    set pi [expr {acos(-1)}]
    set frequency [expr {31.0 / (64 * 50e-9)}]
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        set time [expr {1.5e-9 + $index * 50e-9}]
        lappend samples [dict create sample_time $time held [expr {0.001 + 0.45 * sin(2.0 * $pi * $frequency * ($time - 173e-12))}]]
    }
    expr {abs([bench::phase_delay $samples $frequency] + 173e-12) < 1e-15}
} -result 1

test bench-phase-delay-unresolved {samples all at one phase of the tone fail} -body {
    set samples [lrepeat 8 [dict create sample_time 0.0 held 0.1]]
    bench::phase_delay $samples 1e6
} -returnCodes error -result {model: the record's sampling instants do not resolve the tone's phase}

test bench-interpolate {a table is read between its points, and fails outside them} -body {
    list [bench::interpolate {0.55 0.9 1.25} {30 32 36} 1.0] [catch {bench::interpolate {0.55 0.9} {30 32} 1.3} message] $message
} -result {33.142857142857146 1 {model: 1.3 lies outside the table}}

test bench-switch-table {the fifteen inputs are read by name, in order} -body {
    set figures {}
    for {set index 0} {$index <= 14} {incr index} {
        dict set figures ron_[bench::level_name [expr {0.55 + 0.05 * $index}]]_ohm [expr {20 + $index}]
    }
    lassign [bench::switch_table $figures] inputs resistances
    list [lindex $inputs 0] [lindex $inputs end] [lindex $resistances 0] [lindex $resistances end] [llength $inputs]
} -result {0.55 1.25 20 34 15}

test bench-switch-table-missing {a missing input fails with its name} -body {
    bench::switch_table {ron_0v55_ohm 20}
} -returnCodes error -result {deck: switch_resistance printed no ron_0v60_ohm}

# phi2e crosses half its swing at 1.5 ns; 1 ns later the output is 0.15 V against 0.4 V held,
# and the sample of 0.1 V is too small to count.
test bench-hold-start {the output just after phi2e rises, as a share of the held value} -body {
    set table [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(outp) {0.9 0.9 0.95 1.0 1.1} v(outn) {0.9 0.9 0.85 0.8 0.7} \
        v(phi2e) {0 0 1.8 1.8 1.8}]
    set samples [list [dict create sample_time 0.5e-9 held 0.4] [dict create sample_time 0.5e-9 held 0.1]]
    expr {abs([bench::hold_start $table $samples 0.9 1e-9] - 0.375) < 1e-12}
} -result 1

# A record of one held value a period: phi1e falls 20 ns and phi2e 45 ns into each 50 ns
# period, and the deck's index names the period.
proc record_of {held} {
    set columns {time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(index)}
    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set period 0
    foreach value $held {
        set start [expr {$period * 50e-9}]
        foreach offset {0 20e-9 20.1e-9 22e-9 22.1e-9 45e-9 45.1e-9 49.9e-9} \
                sample {1.8 1.8 0 0 0 0 0 1.8} hold {0 0 0 0 1.8 1.8 0 0} {
            foreach column $columns \
                    entry [list [expr {$start + $offset}] 0.9 0.9 [expr {0.9 + $value / 2.0}] [expr {0.9 - $value / 2.0}] \
                    0.9 $sample $hold [expr {$period + 0.5}]] {
                dict lappend table $column $entry
            }
        }
        incr period
    }
    return $table
}

test bench-ramp-delays {rising and falling ramps held 2 mV apart at 20 V/us are 50 ps late} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set held {}
    foreach level {-0.3 0 0.3} delay {40e-12 50e-12 60e-12} {
        lappend held $level [expr {$level + 2e7 * $delay}] [expr {$level - 2e7 * $delay}]
    }
    lmap delay [bench::ramp_delays [record_of $held] 2e7 3] {format %.1f [expr {1e12 * $delay}]}
} -result {40.0 50.0 60.0}

test bench-ramp-delays-missing {a level without its falling ramp fails with the period} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    bench::ramp_delays [record_of {0 0.01 -0.01 0.3 0.31}] 2e7 2
} -returnCodes error -result {model: the aperture record has no held sample for period 5}

test bench-step-errors {steps of +2L and -2L against the level held still, at each level} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set held {}
    foreach level {0.05 0.15} error {10e-6 30e-6} {
        lappend held {*}[lrepeat 2 $level] {*}[lrepeat 2 [expr {-$level}]]
        lappend held $level [expr {-$level}] [expr {$level - $error}] [expr {-$level + 2 * $error}]
    }
    lassign [bench::step_errors [record_of $held] 2] steps errors
    list $steps [lmap error $errors {format %.1f [expr {1e6 * $error}]}]
} -result {{0.1 -0.1 0.30000000000000004 -0.30000000000000004} {-10.0 20.0 -30.0 60.0}}

test bench-step-errors-spacing {levels one spacing apart give steps of twice each level} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set held {}
    foreach level {0.05 0.25} error {10e-6 30e-6} {
        lappend held {*}[lrepeat 2 $level] {*}[lrepeat 2 [expr {-$level}]]
        lappend held $level [expr {-$level}] [expr {$level - $error}] [expr {-$level + 2 * $error}]
    }
    lassign [bench::step_errors [record_of $held] 2 0.2] steps errors
    list [lmap step $steps {format %.2f $step}] [lmap error $errors {format %.1f [expr {1e6 * $error}]}]
} -result {{0.10 -0.10 0.50 -0.50} {-10.0 20.0 -30.0 60.0}}

test bench-step-errors-missing {a level cut short fails with the period} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    bench::step_errors [record_of [lrepeat 7 0.05]] 1
} -returnCodes error -result {model: the hold-step record has no held sample for period 7}

if {[info commands lseq] eq ""} {
    proc lseq {first last} {
        set result {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend result $index
        }
        return $result
    }
}

test bench-alternating-samples {the last four periods of each level of eight are the alternating ones} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set held [lmap position [lseq 0 15] {expr {0.01 * $position}}]
    lmap sample [bench::alternating_samples [record_of $held]] {format %.2f [dict get $sample held]}
} -result {0.04 0.05 0.06 0.07 0.12 0.13 0.14 0.15}

test bench-alternating-none {a record of the still periods alone fails} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    bench::alternating_samples [record_of {0.1 0.1 -0.1 -0.1}]
} -returnCodes error -result {model: the hold-step record has no alternating samples}

test bench-amplifier-rows {each row takes the lesser gain and the larger deviation of the two modes, in either order} -setup {
    set saved $bench::amplifier_figures
    set one [dict create op_dm_out_delta_mv 0.2 op_cm_out_delta_mv 0.01 pin_check_db 0.003]
    set two [dict create op_dm_out_delta_mv 0.1 op_cm_out_delta_mv 0.02 pin_check_db 0.001]
    foreach name $bench::level_names gain {68 69 70 71 70 69 68} {
        dict set one gain_${name}_db $gain
        dict set two gain_${name}_db [expr {$gain + ($name eq "0v9" ? -2 : 1)}]
    }
} -body {
    set results {}
    foreach order [list [list imaging $one monitoring $two] [list monitoring $two imaging $one]] {
        set bench::amplifier_figures $order
        set ::said {}
        rename bench::say bench::say_saved
        proc bench::say {name value} {lappend ::said $name $value}
        try {
            bench::amplifier_rows
        } finally {
            rename bench::say {}
            rename bench::say_saved bench::say
        }
        set figures $::said
        lappend results [lmap name {gain_0v65_db gain_0v9_db op_dm_out_delta_mv op_cm_out_delta_mv pin_check_db} {
            dict get $figures $name
        }]
    }
    set results
} -cleanup {
    set bench::amplifier_figures $saved
} -result {{68 69 0.2 0.02 0.003} {68 69 0.2 0.02 0.003}}

test bench-amplifier-rows-none {no gain block fails} -setup {
    set saved $bench::amplifier_figures
    set bench::amplifier_figures [dict create]
} -body {
    bench::amplifier_rows
} -cleanup {
    set bench::amplifier_figures $saved
} -returnCodes error -result {model: no gain block has ended}

test bench-queue {blocks run at most the set number at once, and each gives its own figures in any order} -setup {
    set saved [list $bench::root $bench::most_running [array get ::env SIGNOFF_*]]
    set place [makeDirectory queue_runs]
    file mkdir [file join $place benches]
    foreach top {1 2 3 4 5} {
        set channel [open [file join $place benches divider$top.sp] w]
        puts $channel "divider\nv1 a 0 $top\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half_v = \$&v(b)\"\n.endc\n.end"
        close $channel
    }
    set channel [open [file join $place header.spice] w]
    puts $channel "* no models"
    close $channel
    set channel [open [file join $place netlist.spice] w]
    puts $channel ".subckt unused a\nr1 a 0 1\n.ends unused"
    close $channel
    set ::env(SIGNOFF_DIR) $place
    set ::env(SIGNOFF_HEADER) [file join $place header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $place netlist.spice]
    set bench::root $place
    set bench::most_running 2
} -body {
    foreach top {1 2 3 4 5} {
        bench::start divider$top divider$top.sp
    }
    set counts [list [dict size $bench::running] [llength $bench::queued]]
    list $counts [lmap top {5 1 3 2 4} {deck::figure [bench::finish divider$top] half_v divider$top}]
} -cleanup {
    lassign $saved bench::root bench::most_running environment
    array set ::env $environment
    bench::stop_all
} -result {{2 3} {2.5 0.5 1.5 1 2}}

test bench-environment {a missing variable fails with its name} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    bench::environment SIGNOFF_DIR
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {model: SIGNOFF_DIR is not set; run this through signoff}

cleanupTests
