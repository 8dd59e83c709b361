package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set example [file join $here .. model parameters.example]
set runs [makeDirectory model_runs]
set pi [expr {acos(-1)}]

proc compiled {} {
    if {![info exists ::compiled]} {
        set ::compiled [model::compile [file join $::runs build]]
    }
    return $::compiled
}

proc both {parameters name value} {
    foreach mode {imaging monitoring} {
        dict set parameters $mode.$name $value
    }
    return $parameters
}

# a near-zero switch, an identity transfer and a hold that has settled
proc ideal {} {
    set parameters [model::read_parameters $::example]
    dict set parameters switch_resistance_ohm [lrepeat [llength [dict get $parameters switch_input_v]] 1e-6]
    dict set parameters aperture_s 0
    foreach mode {imaging monitoring} {
        dict set parameters $mode.transfer_held_v [dict get $parameters $mode.transfer_input_v]
    }
    set parameters [both $parameters bandwidth_hz 1e15]
    set parameters [both $parameters slew_v_per_s 1e18]
    return [both $parameters hold_start_fraction 0]
}

proc run_model {name parameters {settings {}} {compiled ""}} {
    if {$compiled eq ""} {
        set compiled [compiled]
    }
    set path [model::write_parameters [file join $::runs $name.txt] $parameters]
    return [model::run $compiled $path [file join $::runs $name.record] [dict merge {noise 0} $settings]]
}

proc record_text {name} {
    set channel [open [file join $::runs $name.record] r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_error {name parameters} {
    list [catch {run_model $name $parameters} message] $message
}

proc worst_error {table} {
    measure::largest_difference [measure::column $table input] [measure::column $table held]
}

# imaging-mode hold from the example's gaps: half of 50 ns less the early and non-overlap gaps
proc hold_time {parameters} {
    expr {25e-9 - [dict get $parameters imaging.early_gap_s] - [dict get $parameters imaging.nonoverlap_gap_s]}
}

proc slew_then_settle {start final slew tau elapsed} {
    set step [expr {$final - $start}]
    set direction [expr {$step < 0 ? -1.0 : 1.0}]
    set linear [expr {$slew * $tau}]
    if {abs($step) <= $linear} {
        return [expr {$final - $step * exp(-$elapsed / $tau)}]
    }
    set slewing [expr {(abs($step) - $linear) / $slew}]
    if {$elapsed < $slewing} {
        return [expr {$start + $direction * $slew * $elapsed}]
    }
    return [expr {$final - $direction * $linear * exp(-($elapsed - $slewing) / $tau)}]
}

# The capacitor follows the parabola through the last three input values on the 50 ps grid,
# which is off the sine by at most A (w h)^3 / (9 sqrt 3), 0.81 nV for 0.45 V at 9.6875 MHz.
# The record's 13 digits add 1 pV.
test model-ideal {ideal parameters give the input back within the input's interpolation error} -body {
    set table [run_model ideal [ideal]]
    set bound [expr {0.45 * (2.0 * $pi * 9.6875e6 * 50e-12) ** 3 / (9.0 * sqrt(3.0)) + 1e-12}]
    list [llength [measure::column $table held]] [expr {[worst_error $table] <= $bound}]
} -result {64 1}

test model-cubic {a transfer x + c2 x^2 + c3 x^3 gives c2 A^2 / 2 at twice and c3 A^3 / 4 at three times the tone} -body {
    set square 0.01
    set cubic -0.02
    set amplitude 0.45
    set levels {-0.5 -0.375 -0.25 -0.125 0 0.125 0.25 0.375 0.5}
    set parameters [both [ideal] transfer_input_v $levels]
    set parameters [both $parameters transfer_held_v [lmap x $levels {expr {$x + $square * $x ** 2 + $cubic * $x ** 3}}]]
    set magnitudes [measure::spectrum [measure::column [run_model cubic $parameters {bin 7 amplitude 0.45}] held]]
    set carrier [expr {$amplitude + 0.75 * $cubic * $amplitude ** 3}]
    set second [expr {20.0 * log10(abs($square) * $amplitude ** 2 / 2.0 / $carrier)}]
    set third [expr {20.0 * log10(abs($cubic) * $amplitude ** 3 / 4.0 / $carrier)}]
    list [expr {abs(20.0 * log10([lindex $magnitudes 14] / [lindex $magnitudes 7]) - $second) <= 0.5}] \
        [expr {abs(20.0 * log10([lindex $magnitudes 21] / [lindex $magnitudes 7]) - $third) <= 0.5}]
} -result {1 1}

# The bound is the one of model-ideal, for the 3.75 MHz tone.
test model-short-hold {a hold of six time constants leaves exp(-6) of the step from the hold-start value} -body {
    set parameters [ideal]
    set tau [expr {[hold_time $parameters] / 6.0}]
    dict set parameters imaging.feedback 0.5
    dict set parameters imaging.bandwidth_hz [expr {1.0 / (2.0 * $pi * 0.5 * $tau)}]
    dict set parameters imaging.hold_start_fraction -0.2
    set table [run_model short_hold $parameters {samples 16 bin 3}]
    set expected [lmap input [measure::column $table input] {expr {$input - 1.2 * $input * exp(-6.0)}}]
    list [expr {[worst_error $table] > 1e-3}] [expr {[measure::largest_difference $expected [measure::column $table held]] <= 1e-9}]
} -result {1 1}

test model-slew {a slow slew limits the large steps, the hold ending in slewing or in linear settling} -body {
    set parameters [ideal]
    set tau 1e-9
    set slew 2e7
    dict set parameters imaging.feedback 0.5
    dict set parameters imaging.bandwidth_hz [expr {1.0 / (2.0 * $pi * 0.5 * $tau)}]
    dict set parameters imaging.slew_v_per_s $slew
    dict set parameters imaging.hold_start_fraction -0.5
    set table [run_model slew $parameters {samples 16 bin 3}]
    set elapsed [hold_time $parameters]
    set expected [lmap input [measure::column $table input] {slew_then_settle [expr {-0.5 * $input}] $input $slew $tau $elapsed}]
    set slewing [llength [lmap input [measure::column $table input] {
        expr {1.5 * abs($input) > $slew * ($tau + $elapsed) ? 1 : [continue]}
    }]]
    list [expr {$slewing > 0 && $slewing < 16}] [expr {[measure::largest_difference $expected [measure::column $table held]] <= 1e-9}]
} -result {1 1}

# Sample k is taken at 25 ns + (2 + k) 50 ns plus the clock delay and the aperture, after two
# warm-up periods. In steady state a 500 ohm switch on 1.5 pF passes the tone with gain
# 1 / sqrt(1 + (w tau)^2) and delay atan(w tau) / w.
test model-switch {a flat switch table gives the first-order lag of the track, and the aperture moves the sample} -body {
    set parameters [ideal]
    dict set parameters capacitance_f 1.5e-12
    dict set parameters switch_resistance_ohm [lrepeat [llength [dict get $parameters switch_input_v]] 500]
    dict set parameters aperture_s 40e-12
    set table [run_model switch $parameters {samples 16 bin 3}]
    set omega [expr {2.0 * $pi * 3.75e6}]
    set tau [expr {500 * 1.5e-12}]
    set delay [dict get $parameters imaging.clock_delay_s]
    set inputs {}
    set expected {}
    foreach index [measure::column $table index] {
        set edge [expr {25e-9 + (2 + $index) * 50e-9 + $delay}]
        lappend inputs [expr {0.45 * sin($omega * $edge)}]
        lappend expected [expr {0.45 / sqrt(1.0 + ($omega * $tau) ** 2) * sin($omega * ($edge + 40e-12) - atan($omega * $tau))}]
    }
    list [expr {[measure::largest_difference $inputs [measure::column $table input]] <= 1e-12}] \
        [expr {[measure::largest_difference $expected [measure::column $table held]] <= 1e-9}] \
        [expr {[worst_error $table] > 1e-3}]
} -result {1 1 1}

# A differential input A sin(wt) sampled late by c2 x^2 is off by c2 w A^3 sin^2 cos, whose
# third harmonic is c2 w A^3 / 4.
test model-aperture-table {an aperture c2 x^2 over the level gives c2 w A^2 / 4 at three times the tone} -body {
    set square 1e-9
    set amplitude 0.45
    set levels {-0.5 -0.25 0 0.25 0.5}
    set parameters [ideal]
    dict set parameters aperture_input_v $levels
    dict set parameters aperture_s [lmap x $levels {expr {$square * $x ** 2}}]
    set magnitudes [measure::spectrum [measure::column [run_model aperture_table $parameters {bin 7 amplitude 0.45}] held]]
    set third [expr {20.0 * log10($square * 2.0 * $pi * 7.0 / 64.0 * 20e6 * $amplitude ** 2 / 4.0)}]
    set flat [measure::spectrum [measure::column [run_model aperture_flat [ideal] {bin 7 amplitude 0.45}] held]]
    list [expr {abs(20.0 * log10([lindex $magnitudes 21] / [lindex $magnitudes 7]) - $third) <= 0.5}] \
        [expr {20.0 * log10([lindex $flat 21] / [lindex $flat 7]) < $third - 40.0}]
} -result {1 1}

test model-aperture-order {an aperture table in descending order gives the same record} -body {
    set parameters [model::read_parameters $example]
    set levels {-0.45 -0.3 -0.15 0 0.15 0.3 0.45}
    set delays {-12e-12 -14e-12 -15e-12 -15.5e-12 -15e-12 -13.5e-12 -11e-12}
    dict set parameters aperture_input_v $levels
    dict set parameters aperture_s $delays
    run_model aperture_ascending $parameters
    dict set parameters aperture_input_v [lreverse $levels]
    dict set parameters aperture_s [lreverse $delays]
    run_model aperture_descending $parameters
    expr {[record_text aperture_ascending] eq [record_text aperture_descending]}
} -result 1

test model-aperture-values {an aperture of two values without its levels fails} -body {
    set parameters [model::read_parameters $example]
    dict set parameters aperture_s {-15e-12 -14e-12}
    run_error aperture_values $parameters
} -match glob -result {1 {*aperture_values.txt line 4: aperture_s takes one value without aperture_input_v, not 2*}}

test model-aperture-points {an aperture table of four levels fails} -body {
    set parameters [model::read_parameters $example]
    dict set parameters aperture_input_v {-0.45 -0.15 0.15 0.45}
    dict set parameters aperture_s {-15e-12 -14e-12 -14e-12 -15e-12}
    run_error aperture_points $parameters
} -match glob -result {1 {*aperture_points.txt line *: aperture_input_v has 4 points, fewer than 5*}}

test model-step-table {a step table adds its error after the step from the previous sample, in either order} -body {
    set parameters [ideal]
    dict set parameters imaging.step_v {-1 0 0.5 1}
    dict set parameters imaging.step_error_v {-2e-3 0 0.5e-3 3e-3}
    set table [run_model step_table $parameters {samples 16 bin 3}]
    set inputs [measure::column $table input]
    set expected {}
    foreach previous [lrange $inputs 0 end-1] input [lrange $inputs 1 end] {
        set step [expr {$input - $previous}]
        set error [expr {$step < 0 ? 2e-3 * $step : ($step < 0.5 ? 1e-3 * $step : 0.5e-3 + 5e-3 * ($step - 0.5))}]
        lappend expected [expr {$input + $error}]
    }
    dict set parameters imaging.step_v {1 0.5 0 -1}
    dict set parameters imaging.step_error_v {3e-3 0.5e-3 0 -2e-3}
    run_model step_table_descending $parameters {samples 16 bin 3}
    list [expr {[measure::largest_difference $expected [lrange [measure::column $table held] 1 end]] <= 1e-9}] \
        [expr {[record_text step_table] eq [record_text step_table_descending]}]
} -result {1 1}

test model-step-alone {a step table without its errors fails} -body {
    set parameters [model::read_parameters $example]
    dict set parameters imaging.step_v {-1 0 1}
    run_error step_alone $parameters
} -match glob -result {1 {*step_alone.txt: imaging.step_v and imaging.step_error_v are given together or not at all*}}

test model-table-order {tables in descending order give the same record as in ascending order, in both modes} -body {
    set ascending [model::read_parameters $example]
    set descending $ascending
    foreach name {switch_input_v switch_resistance_ohm imaging.transfer_input_v imaging.transfer_held_v
            monitoring.transfer_input_v monitoring.transfer_held_v} {
        dict set descending $name [lreverse [dict get $ascending $name]]
    }
    set same {}
    foreach settings {{samples 16 bin 3} {monitor 1 samples 8 bin 3}} {
        run_model ascending $ascending $settings
        run_model descending $descending $settings
        lappend same [expr {[record_text ascending] eq [record_text descending]}]
    }
    set same
} -result {1 1}

# Each mode's worse bandwidth leaves near 1 mV of its step after its own hold, the better one
# nothing that the record shows.
test model-mode-bandwidth {the mode with the narrower bandwidth settles worse, whichever mode it is} -body {
    set first [ideal]
    dict set first imaging.bandwidth_hz 50e6
    dict set first monitoring.bandwidth_hz 100e6
    set second $first
    dict set second imaging.bandwidth_hz 400e6
    dict set second monitoring.bandwidth_hz 12e6
    set errors {}
    foreach mode {0 1} {
        lappend errors [worst_error [run_model first $first [list monitor $mode samples 8 bin 3]]] \
            [worst_error [run_model second $second [list monitor $mode samples 8 bin 3]]]
    }
    lassign $errors imaging_first imaging_second monitoring_first monitoring_second
    list [expr {$imaging_first > 5e-4 && $imaging_second < 1e-6}] [expr {$monitoring_second > 5e-4 && $monitoring_first < 1e-6}]
} -result {1 1}

test model-mode-transfer {the mode with the larger cubic term has the lower SFDR, whichever mode it is} -body {
    set levels {-0.5 -0.25 0 0.25 0.5}
    set weak [lmap x $levels {expr {$x - 0.002 * $x ** 3}}]
    set strong [lmap x $levels {expr {$x - 0.05 * $x ** 3}}]
    set first [both [ideal] transfer_input_v $levels]
    dict set first imaging.transfer_held_v $strong
    dict set first monitoring.transfer_held_v $weak
    set second $first
    dict set second imaging.transfer_held_v $weak
    dict set second monitoring.transfer_held_v $strong
    set figures {}
    foreach mode {0 1} {
        lappend figures [measure::sfdr [measure::column [run_model first $first [list monitor $mode samples 8 bin 3]] held]] \
            [measure::sfdr [measure::column [run_model second $second [list monitor $mode samples 8 bin 3]] held]]
    }
    lassign $figures imaging_first imaging_second monitoring_first monitoring_second
    list [expr {$imaging_first < $imaging_second - 20}] [expr {$monitoring_second < $monitoring_first - 20}]
} -result {1 1}

# 64 samples give the rms within about 9% (one sigma), so the window is over three sigma wide.
test model-noise {1 mV of noise gives 1 mV rms about the input, repeats with its seed and changes with another} -body {
    set parameters [both [ideal] noise_v 1e-3]
    set table [run_model noise $parameters {noise 1 seed 5}]
    set squares [lmap input [measure::column $table input] held [measure::column $table held] {expr {($held - $input) ** 2}}]
    set rms [expr {sqrt([measure::mean $squares])}]
    run_model noise $parameters {noise 1 seed 5 samples 8 bin 3}
    set first [record_text noise]
    run_model noise $parameters {noise 1 seed 5 samples 8 bin 3}
    set again [record_text noise]
    run_model noise $parameters {noise 1 seed 6 samples 8 bin 3}
    list [expr {$rms > 0.7e-3 && $rms < 1.3e-3}] [expr {$first eq $again}] [expr {$first ne [record_text noise]}]
} -result {1 1 1}

test model-time-step {the 50 ps step agrees with a 10 ps step within 10 nV on the example parameters} -body {
    set fine [model::compile [file join $runs fine] -Psampler_bench.time_step=10e-12]
    set parameters [model::read_parameters $example]
    set coarse [measure::column [run_model coarse $parameters {samples 8 bin 3}] held]
    set reference [measure::column [run_model fine $parameters {samples 8 bin 3} $fine] held]
    expr {[measure::largest_difference $coarse $reference] <= 1e-8}
} -result 1

test model-missing-file {a missing parameter file fails with its name} -body {
    model::run [compiled] [file join $runs no_such_parameters.txt] [file join $runs missing.record]
} -returnCodes error -match glob -result {model: vvp failed: *sampler_model: can't open the parameter file *no_such_parameters.txt*}

test model-garbled {a value that is not a number fails with its line} -body {
    set parameters [model::read_parameters $example]
    dict set parameters imaging.feedback 0.8x
    set line [expr {[lsearch [dict keys $parameters] imaging.feedback] + 1}]
    lassign [run_error garbled $parameters] code message
    list $code [string match "*garbled.txt line $line: '0.8x' is not a number*" $message]
} -result {1 1}

test model-missing-name {a missing name fails with the name} -body {
    run_error missing_name [dict remove [model::read_parameters $example] monitoring.slew_v_per_s]
} -match glob -result {1 {*missing_name.txt: no line gives monitoring.slew_v_per_s*}}

proc one_mode {parameters prefix} {
    dict filter $parameters script {name value} {expr {![string match $prefix* $name]}}
}

test model-one-mode {a file with the imaging parameters alone runs in imaging mode and stops in the other} -body {
    set parameters [one_mode [model::read_parameters $example] monitoring.]
    set table [run_model imaging_only $parameters {samples 16 bin 3}]
    set compiled [compiled]
    set file [model::write_parameters [file join $::runs imaging_only_monitor.txt] $parameters]
    set failed [catch {model::run $compiled $file [file join $::runs imaging_only_monitor.record] {monitor 1 samples 16 bin 3}} message]
    list [llength [measure::column $table held]] $failed [string match "*gives no monitoring. parameters, and the clock runs in that mode*" $message]
} -result {16 1 1}

test model-no-mode {a file with neither mode's parameters fails} -body {
    run_error no_mode [one_mode [one_mode [model::read_parameters $example] monitoring.] imaging.]
} -match glob -result {1 {*no_mode.txt: gives neither the imaging. nor the monitoring. parameters*}}

test model-wrong-length {a list of the wrong length fails with both lengths} -body {
    set parameters [model::read_parameters $example]
    dict set parameters switch_resistance_ohm [lrange [dict get $parameters switch_resistance_ohm] 1 end]
    run_error wrong_length $parameters
} -match glob -result {1 {*wrong_length.txt line 3: switch_input_v has 8 values and switch_resistance_ohm has 7*}}

test model-unknown-name {an unknown name fails with the name} -body {
    set parameters [model::read_parameters $example]
    dict set parameters imaging.gain_db 66
    run_error unknown_name $parameters
} -match glob -result {1 {*unknown_name.txt line 25: unknown name 'imaging.gain_db'*}}

test model-given-twice {a name given twice fails with both lines} -body {
    set path [model::write_parameters [file join $runs twice.txt] [model::read_parameters $example]]
    set channel [open $path a]
    puts $channel "aperture_s 0"
    close $channel
    list [catch {model::run [compiled] $path [file join $runs twice.record]} message] $message
} -match glob -result {1 {*twice.txt line 25: aperture_s is given again, first on line 4*}}

test model-few-points {a transfer of three points fails} -body {
    set parameters [model::read_parameters $example]
    dict set parameters monitoring.transfer_input_v {-0.5 0 0.5}
    dict set parameters monitoring.transfer_held_v {-0.5 0 0.5}
    run_error few_points $parameters
} -match glob -result {1 {*few_points.txt line 16: monitoring.transfer_input_v has 3 points, fewer than 4*}}

test model-singular-fit {a transfer of five points on three levels has no cubic and fails} -body {
    set parameters [model::read_parameters $example]
    dict set parameters imaging.transfer_input_v {-0.5 -0.5 0 0.5 0.5}
    dict set parameters imaging.transfer_held_v {-0.5 -0.5 0 0.5 0.5}
    run_error singular $parameters
} -match glob -result {1 {*singular.txt line 5: imaging.transfer_input_v can't fit a cubic, it needs four or more distinct levels*}}

test model-exit-status {vvp exits with status 1 when the model stops} -body {
    set path [file join $runs status.txt]
    model::write_parameters $path [dict remove [model::read_parameters $example] capacitance_f]
    catch {exec vvp -n [compiled] +parameters=$path +record=[file join $runs status.record]} message options
    set code [dict get $options -errorcode]
    list [lindex $code 0] [lindex $code 2]
} -result {CHILDSTATUS 1}

test model-no-simulator {a missing vvp fails before the run} -setup {
    set path $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path]
    array unset ::auto_execs
} -body {
    model::run [file join $runs build sampler.vvp] $example [file join $runs none.record]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
    removeDirectory empty_path
} -returnCodes error -result {model: vvp is not installed}

test model-read-parameters {the example is read by name, comments and blank lines dropped} -body {
    set parameters [model::read_parameters $example]
    list [dict size $parameters] [dict get $parameters capacitance_f] [llength [dict get $parameters switch_input_v]]
} -result {24 1.57e-12 8}

removeDirectory model_runs
cleanupTests
