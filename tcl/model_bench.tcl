set library [file dirname [file normalize [info script]]]
source [file join $library measure.tcl]
source [file join $library deck.tcl]
source [file join $library model.tcl]

namespace eval bench {
    variable root [file dirname $::library]
    variable levels {-0.5 -0.45 -0.25 0 0.25 0.45 0.5}
    variable level_names {0v65 0v675 0v775 0v9 1v025 1v125 1v15}
    variable source_resistance 50.0
    # the levels of benches/aperture.sp
    variable aperture_levels {-0.45 -0.3 -0.15 0 0.15 0.3 0.45}
    variable running [dict create]
    variable queued {}
    variable finished [dict create]
    variable most_running 3
    variable changed {}
    # the gain block's figures by mode
    variable amplifier_figures [dict create]
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; run this through signoff"
    }
    return $::env($name)
}

proc bench::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Each block runs in its own folder, from the corner's header and the cells' netlist. Blocks
# are queued in the order given and run at most three at once, since signoff runs other benches
# beside this one and the model benches end the run; the next in the queue starts as soon as
# any run ends.
proc bench::start {name deck {parameters {}}} {
    variable root
    variable queued
    set folder [file join [environment SIGNOFF_DIR] $name]
    set text [deck::assemble [file join $root benches $deck] [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST] $parameters]
    lappend queued [list $name $folder $text]
    launch
}

proc bench::launch {} {
    variable queued
    variable running
    variable most_running
    while {[llength $queued] > 0 && [dict size $running] < $most_running} {
        lassign [lindex $queued 0] name folder text
        set queued [lrange $queued 1 end]
        dict set running $name [deck::start $folder $text [list bench::ended $name]]
    }
}

proc bench::ended {name folder failed output} {
    variable running
    variable finished
    variable changed
    dict unset running $name
    dict set finished $name [list $failed $output]
    launch
    set changed $name
}

# A failed block fails the bench at once, whichever block is awaited.
proc bench::finish {name} {
    variable running
    variable queued
    variable finished
    while {![dict exists $finished $name]} {
        if {![dict exists $running $name] && $name ni [lmap entry $queued {lindex $entry 0}]} {
            error "model: no block named $name was started"
        }
        vwait bench::changed
        dict for {other result} $finished {
            if {[lindex $result 0]} {
                error [lindex $result 1]
            }
        }
    }
    set result [dict get $finished $name]
    dict unset finished $name
    return [deck::figures [lindex $result 1]]
}

# A failed block leaves the others nothing to serve.
proc bench::stop_all {} {
    variable running
    variable queued
    dict for {name started} $running {
        deck::stop $started
    }
    set running [dict create]
    set queued {}
}

proc bench::level_name {input} {
    return [string map {. v} [format %.2f $input]]
}

proc bench::switch_table {figures} {
    set inputs {}
    set resistances {}
    for {set index 0} {$index <= 14} {incr index} {
        set input [expr {0.55 + 0.05 * $index}]
        set name ron_[level_name $input]_ohm
        lappend inputs [format %.2f $input]
        lappend resistances [deck::figure $figures $name switch_resistance]
    }
    return [list $inputs $resistances]
}

# The loop gain at 10 kHz lies just below its DC value on the amplifier's dominant pole,
# which sits at the crossover over the DC loop gain.
proc bench::dc_loop_gain {loop_10k crossover} {
    set dc $loop_10k
    for {set step 0} {$step < 20} {incr step} {
        set dc [expr {$loop_10k * sqrt(1.0 + pow(1e4 * $dc / $crossover, 2))}]
    }
    return $dc
}

# the coherent record: held values against the input sine, for the aperture delay
proc bench::phase_delay {samples frequency} {
    set pi [expr {acos(-1)}]
    set ss 0.0; set sc 0.0; set cc 0.0; set ys 0.0; set yc 0.0
    set count [llength $samples]
    set mean [measure::mean [lmap sample $samples {dict get $sample held}]]
    foreach sample $samples {
        set angle [expr {2.0 * $pi * $frequency * [dict get $sample sample_time]}]
        set y [expr {[dict get $sample held] - $mean}]
        set ss [expr {$ss + sin($angle) ** 2}]
        set cc [expr {$cc + cos($angle) ** 2}]
        set sc [expr {$sc + sin($angle) * cos($angle)}]
        set ys [expr {$ys + $y * sin($angle)}]
        set yc [expr {$yc + $y * cos($angle)}]
    }
    set determinant [expr {$ss * $cc - $sc * $sc}]
    if {abs($determinant) < 1e-9 * $count * $count} {
        error "model: the record's sampling instants do not resolve the tone's phase"
    }
    set a [expr {($ys * $cc - $yc * $sc) / $determinant}]
    set b [expr {($yc * $ss - $ys * $sc) / $determinant}]
    return [expr {atan2($b, $a) / (2.0 * $pi * $frequency)}]
}

# Each level of the aperture block takes three periods, still, then ramps rising and falling
# through the level at the expected edge at the same slope. Half the ramps' held difference
# over the slope is the delay of the real sampling instant at that level.
proc bench::ramp_delays {table slope levels} {
    set held [indexed_samples $table]
    set delays {}
    for {set level 0} {$level < $levels} {incr level} {
        set rising [expr {3 * $level + 1}]
        set falling [expr {3 * $level + 2}]
        foreach position [list $rising $falling] {
            if {![dict exists $held $position]} {
                error "model: the aperture record has no held sample for period $position"
            }
        }
        lappend delays [expr {([dict get $held $rising] - [dict get $held $falling]) / (2.0 * $slope)}]
    }
    return $delays
}

# held values by the period the deck's index names at each sampling edge
proc bench::indexed_samples {table} {
    set times [measure::column $table time]
    set index [measure::column $table v(index)]
    set held [dict create]
    foreach sample [measure::held_samples $table $measure::sampler_columns [expr {[environment SIGNOFF_VDD] / 2.0}]] {
        set position [expr {int(floor([measure::value_at $times $index [dict get $sample sample_time]] + 1e-6))}]
        if {$position >= 0} {
            dict set held $position [dict get $sample held]
        }
    }
    return $held
}

# In the hold-step block each level takes eight periods: the second and fourth samples hold +L
# and -L still, and the last two follow steps of +2L and -2L. The error of each step is its held
# value less the same level held still.
proc bench::step_errors {table levels {spacing 0.1}} {
    set held [indexed_samples $table]
    set steps {}
    set errors {}
    for {set level 0} {$level < $levels} {incr level} {
        set base [expr {8 * $level}]
        foreach offset {1 3 6 7} {
            if {![dict exists $held [expr {$base + $offset}]]} {
                error "model: the hold-step record has no held sample for period [expr {$base + $offset}]"
            }
        }
        set still_high [dict get $held [expr {$base + 1}]]
        set still_low [dict get $held [expr {$base + 3}]]
        set size [expr {2.0 * (0.05 + $spacing * $level)}]
        lappend steps $size [expr {-$size}]
        lappend errors [expr {[dict get $held [expr {$base + 6}]] - $still_high}] [expr {[dict get $held [expr {$base + 7}]] - $still_low}]
    }
    return [list $steps $errors]
}

proc bench::interpolate {xs ys x} {
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$x >= $x1 && $x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
    }
    error "model: $x lies outside the table"
}

# The output just after phi2e rises, where the flip's charge sharing has left it, as a share
# of the value held at the end of the hold.
proc bench::hold_start {table samples level delay} {
    set times [measure::column $table time]
    set output [measure::difference [measure::column $table v(outp)] [measure::column $table v(outn)]]
    set rises [measure::crossings $times [measure::column $table v(phi2e)] $level rise]
    set shares {}
    foreach sample $samples {
        set held [dict get $sample held]
        set rise [lindex [lmap time $rises {expr {$time > [dict get $sample sample_time] ? $time : [continue]}}] 0]
        if {$rise eq "" || abs($held) < 0.2} {
            continue
        }
        lappend shares [expr {[measure::value_at $times $output [expr {$rise + $delay}]] / $held}]
    }
    return [measure::mean $shares]
}

# the clock's delay to each sample: clk falls half way through its edge at 5.1 ns plus half a period
proc bench::clock_delay {samples period} {
    measure::mean [lmap sample $samples {
        set delay [expr {fmod([dict get $sample sample_time] - 5.1e-9 - $period / 2.0, $period)}]
        expr {$delay < 0 ? $delay + $period : $delay}
    }]
}

# hold: the amplifier in the hold state with its own common-mode loop; a bench whose records
# run without noise has no noise block
proc bench::hold_parameters {mode suffix noisy} {
    variable levels
    variable level_names
    variable amplifier_figures
    set gain [finish ota_gain$suffix]
    dict set amplifier_figures $mode $gain
    set held {}
    foreach level $levels name $level_names {
        lappend held [expr {$level + 1e-6 * [deck::figure $gain held_error_${name}_uv ota_gain]}]
    }
    set amplifier [expr {pow(10, [deck::figure $gain gain_0v9_db ota_gain] / 20.0)}]
    set loop [finish stability$suffix]
    set crossover [expr {1e6 * [deck::figure $loop dm_crossover_middle_mhz stability]}]
    set loop_10k [expr {pow(10, [deck::figure $loop dm_loop_10k_db stability] / 20.0)}]
    set feedback [expr {[dc_loop_gain $loop_10k $crossover] / $amplifier}]
    return [dict create $mode.transfer_input_v $levels $mode.transfer_held_v $held \
        $mode.bandwidth_hz [expr {$crossover / $feedback}] $mode.feedback $feedback \
        $mode.slew_v_per_s [expr {1e6 * [deck::figure $gain slew_vus ota_gain]}] \
        $mode.noise_v [expr {$noisy ? 1e-6 * [deck::figure [finish noise$suffix] input_uv noise] : 0.0}]]
}

proc bench::amplifier_rows {} {
    variable amplifier_figures
    variable level_names
    set names [concat [lmap name $level_names {list gain_${name}_db}] op_dm_out_delta_mv op_cm_out_delta_mv pin_check_db]
    foreach name $names {
        set values {}
        dict for {mode figures} $amplifier_figures {
            set value [deck::figure $figures $name ota_gain]
            say ${mode}_$name $value
            lappend values $value
        }
        if {[llength $values] == 0} {
            error "model: no gain block has ended"
        }
        say $name [expr {[string match gain_* $name] ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    }
}

# In the hold-step block the last four periods of each level alternate in sign, as a tone near
# Nyquist does, so the flip's charge sharing with the load's previous sample is the record's.
proc bench::alternating_samples {table} {
    set times [measure::column $table time]
    set index [measure::column $table v(index)]
    set alternating {}
    foreach sample [measure::held_samples $table $measure::sampler_columns [expr {[environment SIGNOFF_VDD] / 2.0}]] {
        set position [expr {int(floor([measure::value_at $times $index [dict get $sample sample_time]] + 1e-6))}]
        if {$position >= 0 && $position % 8 >= 4} {
            lappend alternating $sample
        }
    }
    if {[llength $alternating] == 0} {
        error "model: the hold-step record has no alternating samples"
    }
    return $alternating
}

# The bench model takes every block run in both modes and compares the model with the
# transistors on the spectrum bench's record. The bench model_blocks takes the imaging mode's
# blocks but the aperture ramps, which move the sampling instant by under a picosecond over the
# levels, and the noise, which its record leaves out, so that a fault in the amplifier shows in
# a short bench without the transistor record.
proc bench::main {which} {
    variable source_resistance
    variable aperture_levels
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set period 50e-9
    set tone [expr {31.0 / (64 * $period)}]
    # The short bench reads the hold steps at three levels in place of five, which cuts its
    # longest block by a third; a faulty amplifier's error shows at the largest step.
    switch -- $which {
        agreement {set modes {imaging monitoring}; set step_levels {5 0.1}}
        blocks {set modes imaging; set step_levels {3 0.2}}
        default {error "model: no bench named $which"}
    }
    set whole [expr {$which eq "agreement"}]

    # longest first; the aperture ramps wait for the hold-step record's edge
    if {$whole} {
        start spectrum spectrum.sp {monitor 0}
    }
    lassign $step_levels levels spacing
    start hold_steps hold_steps.sp [list monitor 0 levels $levels spacing $spacing]
    foreach mode $modes {
        set suffix [expr {$mode eq "imaging" ? "" : "_monitoring"}]
        set monitor [expr {$mode eq "imaging" ? 0 : 1}]
        start ota_gain$suffix ota_gain.sp [list monitor $monitor]
        start stability$suffix stability.sp [list monitor $monitor]
        if {$whole} {
            start noise$suffix noise.sp [list monitor $monitor]
        }
    }
    start switch_resistance switch_resistance.sp
    start track_capacitance track_capacitance.sp
    start clock_gaps clock_gaps.sp

    # The clock generator and the flip's charge sharing do not depend on the mode: a run of the
    # function bench in monitoring mode at tt gave the same clock delay within 2 ps and a hold
    # start under 0.5% in both modes.
    finish hold_steps
    set steps_table [measure::read_table [file join $folder hold_steps held.txt]]
    set alternating [alternating_samples $steps_table]
    set clock_delay [clock_delay $alternating $period]
    set share [hold_start $steps_table $alternating [expr {$vdd / 2.0}] 0.2e-9]
    if {$whole} {
        start aperture aperture.sp [list monitor 0 edge_delay $clock_delay]
    }

    # track: the switch, the benches' 50 ohm source in series, and the capacitance it charges
    lassign [switch_table [finish switch_resistance]] inputs switch
    set track [lmap resistance $switch {expr {$resistance + $source_resistance}}]
    set capacitance [deck::figure [finish track_capacitance] track_capacitance_f track_capacitance]
    set parameters [dict create capacitance_f $capacitance switch_input_v $inputs switch_resistance_ohm $track]
    foreach mode $modes {
        dict set parameters $mode.clock_delay_s $clock_delay
        dict set parameters $mode.hold_start_fraction $share
    }

    # The clock generator's gaps do not depend on the mode.
    set gaps [finish clock_gaps]
    foreach mode $modes {
        set suffix [expr {$mode eq "imaging" ? "" : "_monitoring"}]
        set parameters [dict merge $parameters [hold_parameters $mode $suffix $whole]]
        dict set parameters $mode.early_gap_s [expr {1e-9 * [deck::figure $gaps gap_phi1e_phi1_ns clock_gaps]}]
        dict set parameters $mode.nonoverlap_gap_s [expr {1e-9 * [deck::figure $gaps gap_phi1_phi2_ns clock_gaps]}]
    }

    # The model samples the capacitor, which lags the input by the track's time constant, so
    # its aperture is the ramps' delay plus that lag at each level.
    if {$whole} {
        finish aperture
        set ramp_table [measure::read_table [file join $folder aperture held.txt]]
        set slope [expr {2.0 * acos(-1) * $tone * 0.45}]
        set delays [ramp_delays $ramp_table $slope [llength $aperture_levels]]
        set aperture [lmap level $aperture_levels delay $delays {
            expr {$delay + $capacitance * ([interpolate $inputs $track [expr {0.9 + $level / 2.0}]]
                + [interpolate $inputs $track [expr {0.9 - $level / 2.0}]]) / 2.0}
        }]
        dict set parameters aperture_input_v $aperture_levels
        dict set parameters aperture_s $aperture
    } else {
        dict set parameters aperture_s 0.0
    }

    # the hold after a step from the load's previous sample, imaging mode
    lassign [step_errors $steps_table $levels $spacing] steps errors
    dict set parameters imaging.step_v [concat $steps 0]
    dict set parameters imaging.step_error_v [concat $errors 0]

    set file [model::write_parameters [file join $folder parameters.txt] $parameters]
    set compiled [model::compile [file join $folder model]]
    set record [model::run $compiled $file [file join $folder model record_64.txt] {monitor 0 samples 64 bin 31 amplitude 0.45 warmup 4 noise 0}]
    set model_sfdr [measure::sfdr [measure::column $record held]]

    puts "model parameters, from the block runs at this corner:"
    say track_resistance_min_ohm [tcl::mathfunc::min {*}$track]
    say track_resistance_max_ohm [tcl::mathfunc::max {*}$track]
    say capacitance_pf [expr {1e12 * $capacitance}]
    if {$whole} {
        say aperture_ps [expr {1e12 * [lindex $aperture [lsearch -exact $aperture_levels 0]]}]
        say aperture_spread_ps [expr {1e12 * ([tcl::mathfunc::max {*}$aperture] - [tcl::mathfunc::min {*}$aperture])}]
    }
    say step_error_largest_uv [expr {1e6 * [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]}]
    say clock_delay_ns [expr {1e9 * $clock_delay}]
    say hold_start_fraction $share
    foreach mode $modes {
        say ${mode}_bandwidth_mhz [expr {1e-6 * [dict get $parameters $mode.bandwidth_hz]}]
        say ${mode}_feedback [dict get $parameters $mode.feedback]
        say ${mode}_slew_vus [expr {1e-6 * [dict get $parameters $mode.slew_v_per_s]}]
        if {$whole} {
            say ${mode}_noise_uv [expr {1e6 * [dict get $parameters $mode.noise_v]}]
        }
    }
    if {!$whole} {
        puts "figure: the model without the aperture ramps on the spectrum bench's 64-sample record"
        say sfdr_model_dbc $model_sfdr
        return
    }

    # The amplifier's rows take the worse of the two modes, and each mode is printed as well.
    puts "figures: the gain block in the hold state, both modes"
    amplifier_rows

    # the transistors on the spectrum bench's record
    finish spectrum
    set table [measure::read_table [file join $folder spectrum held.txt]]
    set samples [measure::last_samples [measure::held_samples $table $measure::sampler_columns [expr {$vdd / 2.0}]] 64]
    set held [lmap sample $samples {dict get $sample held}]
    set transistor_sfdr [measure::sfdr $held]
    set nonharmonic [measure::largest_nonharmonic $held 31]
    lassign [measure::final_hold_common_modes $table $measure::sampler_columns [expr {$vdd / 2.0}]] normal_mode long_mode
    set record_aperture [expr {[phase_delay $samples $tone] + [interpolate $inputs $track 0.9] * $capacitance}]
    set long [model::run $compiled $file [file join $folder model record_1024.txt] {monitor 0 samples 1024 bin 511 amplitude 0.45 warmup 4 noise 0}]
    set monitoring [model::run $compiled $file [file join $folder model record_monitoring.txt] {monitor 1 samples 64 bin 31 amplitude 0.45 warmup 4 noise 0}]
    say aperture_record_ps [expr {1e12 * $record_aperture}]
    puts "figures: transistors on the spectrum bench's 64-sample record, and the model on the same record"
    say sfdr_transistor_dbc $transistor_sfdr
    say nonharmonic_transistor_dbc $nonharmonic
    say record_floor_margin_db [expr {-$transistor_sfdr - $nonharmonic}]
    puts "figures: the output common mode of the transistors' record against the bench's reference"
    say cm_error_mv [expr {1000.0 * [measure::largest_magnitude [lmap sample $samples {dict get $sample common_mode}]]}]
    say cm_unsettled_mv [expr {1000.0 * abs($normal_mode - $long_mode)}]
    say sfdr_model_dbc $model_sfdr
    say sfdr_gap_db [expr {abs($model_sfdr - $transistor_sfdr)}]
    puts "figure: the model on a coherent 1024-sample record"
    say sfdr_1024_dbc [measure::sfdr [measure::column $long held]]
    puts "figure: the model in monitoring mode on a coherent 64-sample record at 5 MS/s"
    say sfdr_monitoring_dbc [measure::sfdr [measure::column $monitoring held]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main [expr {$argc > 0 ? [lindex $argv 0] : "agreement"}]} message]} {
        bench::stop_all
        puts stderr "model: $message"
        exit 1
    }
}
