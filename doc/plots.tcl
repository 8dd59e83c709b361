source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl record.tcl]

# Writes the datasheet's plot data from one signoff run of signoff/sampler.toml, then draws
# them with doc/plots.gp.
proc folder {run bench pattern} {
    set found [lsort [glob -nocomplain -types d [file join $run $bench $pattern]]]
    if {[llength $found] == 0} {
        error "plots: no run of $bench matching $pattern in $run"
    }
    return [lindex $found 0]
}

# figures that the deck printed, and those of its post script
proc figures {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "plots: no file $path"
    }
    set text ""
    foreach name {run.log post.log} {
        if {[file exists [file join $folder $name]]} {
            set channel [open [file join $folder $name] r]
            append text [read $channel] \n
            close $channel
        }
    }
    return [deck::figures $text]
}

proc write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc samples {folder count} {
    set table [measure::read_table [file join $folder held.txt]]
    return [measure::last_samples [measure::held_samples $table $measure::sampler_columns 0.9] $count]
}

# held output against the input, the function bench at tt
proc held_data {run out} {
    set folder [folder $run function tt]
    set data [figures $folder]
    set lines {}
    for {set index 1} {[dict exists $data [format input_%02d_mv $index]]} {incr index} {
        set input [deck::figure $data [format input_%02d_mv $index] $folder]
        set held [deck::figure $data [format held_%02d_mv $index] $folder]
        lappend lines [format "%.6g %.6g %.6g" [expr {$input / 1000.0}] [expr {$held / 1000.0}] [expr {$held - $input}]]
    }
    if {[llength $lines] == 0} {
        error "plots: $folder printed no held samples"
    }
    write_data [file join $out held.dat] [lsort -real -index 0 $lines]
}

# spectrum of the model bench's 64-sample transistor record, in dBc, against frequency in MHz
proc spectrum_data {run out pattern name} {
    set folder [file join [folder $run model $pattern] spectrum]
    set values [lmap sample [samples $folder 64] {dict get $sample held}]
    set magnitudes [measure::spectrum $values]
    set carrier [tcl::mathfunc::max {*}[lrange $magnitudes 1 end]]
    set lines {}
    set bin 0
    foreach magnitude $magnitudes {
        if {$bin > 0} {
            lappend lines [format "%.6g %.6g" [expr {20.0 * $bin / 64}] [expr {20.0 * log10(max($magnitude, 1e-12) / $carrier)}]]
        }
        incr bin
    }
    write_data [file join $out $name.dat] $lines
    return [file tail [file dirname $folder]]
}

# The last normal hold of the function bench's steps against the value that the same sample
# settles to in the eight times longer hold: the error against time from phi2e rising.
proc settling_data {run out} {
    set folder [folder $run function tt_monitor_0*]
    set normal [measure::read_table [file join $folder held.txt]]
    set recorded [measure::last_samples [measure::held_samples $normal $measure::sampler_columns 0.9] 8]
    set last [lrange $recorded 3 3]
    set final [dict get [lindex $recorded 7] held]
    set times [measure::column $normal time]
    set output [measure::difference [measure::column $normal v(outp)] [measure::column $normal v(outn)]]
    set end [dict get [lindex $last 0] hold_time]
    set starts [measure::crossings $times [measure::column $normal v(phi2e)] 0.9 rise]
    set start [lindex [lmap time $starts {expr {$time < $end ? $time : [continue]}}] end]
    set lines {}
    foreach time $times value $output {
        if {$time > $start && $time <= $end} {
            lappend lines [format "%.6g %.6g" [expr {1e9 * ($time - $start)}] [expr {max(1e-3, 1000.0 * abs($value - $final))}]]
        }
    }
    write_data [file join $out settling.dat] $lines
}

# on-resistance against the input, the improved switch and the conventional reference
proc switch_data {run out} {
    foreach supply {1.62 1.98} {
        set folder [folder $run switch_resistance tt_vdd_$supply*]
        set data [figures $folder]
        set lines {}
        for {set index 0} {$index <= 14} {incr index} {
            set input [expr {0.55 + 0.05 * $index}]
            set name ron_[string map {. v} [format %.2f $input]]_ohm
            lappend lines [format "%.2f %.6g %.6g" $input [deck::figure $data $name $folder] [deck::figure $data conventional_$name $folder]]
        }
        write_data [file join $out switch_$supply.dat] $lines
    }
}

# power in both modes, from the run's values
proc power_data {run out} {
    set found {}
    foreach value [record::read_values [file join $run values.csv]] {
        switch [dict get $value row] {
            power_20m {lappend found "imaging [dict get $value value]"}
            power_5m {lappend found "monitoring [dict get $value value]"}
        }
    }
    if {[llength $found] != 2} {
        error "plots: [file join $run values.csv] has no power figure for each mode"
    }
    write_data [file join $out power.dat] $found
}

# the spectrum at the corner whose SFDR is lowest
proc worst_sfdr_corner {run} {
    set worst ""
    foreach value [record::read_values [file join $run values.csv]] {
        if {[dict get $value row] eq "sfdr" && ($worst eq "" || [dict get $value value] < [lindex $worst 1])} {
            set worst [list [lindex [dict get $value where] 0] [dict get $value value]]
        }
    }
    if {$worst eq ""} {
        error "plots: [file join $run values.csv] has no sfdr figure"
    }
    return [lindex $worst 0]
}

if {$argc != 3} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER DATA_FOLDER RUN_NAME"
    exit 2
}
lassign $argv run out name
file mkdir $out
if {[catch {
    held_data $run $out
    spectrum_data $run $out tt spectrum_tt
    set worst [worst_sfdr_corner $run]
    spectrum_data $run $out $worst spectrum_worst
    settling_data $run $out
    switch_data $run $out
    power_data $run $out
    set channel [open [file join $out labels.gp] w]
    # gnuplot's enhanced text reads an underscore as a subscript
    puts $channel "run = \"[string map {_ \\\\_} $name]\"\nworst = \"[string map {_ \\\\_} $worst]\""
    close $channel
} message]} {
    puts stderr "plots: $message"
    exit 1
}
