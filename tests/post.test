package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl post.tcl]

proc run_post {folder bench} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    list [catch {exec [info nameofexecutable] $::post $bench 2>@1} output] $output
}

# A held record like the function bench's: 20 MS/s, a 0.45 V sine at bin 3 of 64, held 1 mV
# high with its common mode 1 mV high. After count periods the clock stops low, and the last
# hold runs on for five periods with the common mode drifting from 1 mV by drift volts over
# the eight times longer hold.
proc write_record {path count {drift 0.0}} {
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)"
    set step 1e-9
    for {set index 0} {$index <= ($count + 5) * 50} {incr index} {
        set time [expr {$index * $step}]
        set period [expr {min($index / 50, $count)}]
        set phase [expr {$index - 50 * $period}]
        set sampled [expr {0.225 * sin(2.0 * $pi * 3 * $period / 64.0)}]
        set held [expr {$sampled + 0.0005}]
        set early [expr {$phase < 24 ? 1.8 : 0.0}]
        set late [expr {$phase >= 26 && ($phase < 48 || $period == $count) ? 1.8 : 0.0}]
        set common [expr {0.001 + ($phase > 48 ? $drift * min(1.0, ($phase - 48) / 150.0) : 0.0)}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e 0.9 %.2f %.2f" $time [expr {0.9 + $sampled}] [expr {0.9 - $sampled}] \
            [expr {0.9 + $held + $common}] [expr {0.9 - $held + $common}] $early $late]
    }
    close $channel
}

test post-spectrum {the spectrum bench reads 64 samples and prints the offset, held 1 mV high} -setup {
    set folder [makeDirectory spectrum_run]
    write_record [file join $folder held.txt] 70
} -body {
    lassign [run_post $folder spectrum] code output
    list $code [regexp -line {^offset_mv = (\S+)$} $output -> offset] [format %.3f $offset] \
        [expr {[regexp -line {^sfdr_dbc = (\S+)$} $output -> sfdr] && $sfdr > 100}]
} -cleanup {
    removeDirectory spectrum_run
} -result {0 1 1.000 1}

# A function record: normal periods of 50 ns held at alternating -+0.5 V, 0.1 mV high, with a
# 1 mV common mode; long periods of 225 ns holding the same levels exactly, with a 1.5 mV common
# mode; tone periods of 50 ns whose samples follow a 0.5 V cosine over 16 samples, held 0.5 mV
# high with a 1 mV common mode; and a last sample whose hold runs on for five periods while its
# common mode drifts by drift volts. Each period tracks for 24 ns, and phi2e and phi2 are high
# from 26 ns to 2 ns before its end.
proc write_function_record {path normal long tone {drift 0.0} {final 1}} {
    set pi [expr {acos(-1)}]
    set periods {}
    for {set index 0} {$index < $normal} {incr index} {
        set level [expr {$index % 2 ? 0.5 : -0.5}]
        lappend periods [list 50 $level [expr {$level + 0.0001}] 0.001 0]
    }
    for {set index 0} {$index < $long} {incr index} {
        set level [expr {$index % 2 ? 0.5 : -0.5}]
        lappend periods [list 225 $level $level 0.0015 0]
    }
    for {set index 0} {$index <= $tone} {incr index} {
        set level [expr {0.5 * cos(2.0 * $pi * $index / 16.0)}]
        lappend periods [list [expr {$index < $tone ? 50 : 250}] $level [expr {$level + 0.0005}] 0.001 [expr {$final && $index == $tone}]]
    }
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(phi2)"
    set start 0
    foreach period $periods {
        lassign $period length input held common last
        for {set phase 0} {$phase < $length} {incr phase} {
            set early [expr {$phase < 24 ? 1.8 : 0.0}]
            set late [expr {$phase >= 26 && ($phase < $length - 2 || $last) ? 1.8 : 0.0}]
            set output [expr {$phase >= 26 ? $held : 0.0}]
            set mode [expr {$common + ($last && $phase > 48 ? $drift * min(1.0, ($phase - 48) / 150.0) : 0.0)}]
            puts $channel [format "%.9e %.9e %.9e %.9e %.9e 0.9 %.2f %.2f %.2f" [expr {1e-9 * ($start + $phase)}] \
                [expr {0.9 + $input / 2.0}] [expr {0.9 - $input / 2.0}] \
                [expr {0.9 + $mode + $output / 2.0}] [expr {0.9 + $mode - $output / 2.0}] $early $late $late]
        }
        incr start $length
    }
    close $channel
}

proc figures {output names} {
    lmap name $names {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            return "no $name"
        }
        format %.3f $value
    }
}

test post-function {tone held 0.5 mV high, steps 0.1 mV off the long ones, common modes of 1 and 1.5 mV} -setup {
    set folder [makeDirectory function_run]
    write_function_record [file join $folder held.txt] 8 4 16
} -body {
    lassign [run_post $folder function] code output
    list $code [figures $output {held_error_mv cm_error_mv cm_unsettled_mv settling_error_mv step_cm_error_mv step_cm_unsettled_mv}]
} -cleanup {
    removeDirectory function_run
} -result {0 {0.500 1.000 0.000 0.100 1.000 0.500}}

test post-function-unsettled {a common mode that moves by 2 mV over the tone's last, long hold reads 2 mV unsettled} -setup {
    set folder [makeDirectory function_drift]
    write_function_record [file join $folder held.txt] 8 4 16 0.002
} -body {
    lassign [run_post $folder function] code output
    list $code [figures $output {cm_unsettled_mv step_cm_unsettled_mv}]
} -cleanup {
    removeDirectory function_drift
} -result {0 {2.000 0.500}}

test post-function-tone {the tone's 16 samples are the last ones, from its positive peak} -setup {
    set folder [makeDirectory function_tone]
    write_function_record [file join $folder held.txt] 8 4 16
} -body {
    lassign [run_post $folder function] code output
    list $code [figures $output {input_01_mv input_05_mv input_09_mv held_09_mv input_16_mv}] [regexp -line {^input_17_mv} $output]
} -cleanup {
    removeDirectory function_tone
} -result {0 {500.000 0.000 -500.000 -499.500 461.940} 0}

test post-function-unpaired {long holds that start on the other sign fail} -setup {
    set folder [makeDirectory function_unpaired]
    write_function_record [file join $folder held.txt] 8 3 16
} -body {
    lassign [run_post $folder function] code output
    list $code [string match "*differ in sign*" $output]
} -cleanup {
    removeDirectory function_unpaired
} -result {1 1}

test post-function-no-long {a record without long holds fails} -setup {
    set folder [makeDirectory function_short]
    write_function_record [file join $folder held.txt] 8 0 16
} -body {
    lassign [run_post $folder function] code output
    list $code [string match "*not normal holds after a long one*" $output]
} -cleanup {
    removeDirectory function_short
} -result {1 1}

test post-function-short-tone {a record with fewer than 16 tone samples after its steps fails} -setup {
    set folder [makeDirectory function_few]
    write_function_record [file join $folder held.txt] 8 4 10
} -body {
    lassign [run_post $folder function] code output
    list $code [string match "*not normal holds after a long one*" $output]
} -cleanup {
    removeDirectory function_few
} -result {1 1}

test post-function-no-final-hold {a record whose last hold ends puts a normal sample before the tone and fails} -setup {
    set folder [makeDirectory function_ended]
    write_function_record [file join $folder held.txt] 8 4 16 0.0 0
} -body {
    lassign [run_post $folder function] code output
    list $code [string match "*not normal holds after a long one*" $output]
} -cleanup {
    removeDirectory function_ended
} -result {1 1}

# A start-up record: a 1 us ramp, then 50 ns periods whose held differential output follows the
# input from the 5th period after the ramp and whose common mode starts 40 mV high and falls by
# a third each period, within 2 mV from the 8th.
proc write_startup_record {path} {
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)"
    for {set period 0} {$period < 40} {incr period} {
        set after [expr {$period - 20}]
        set held [expr {$after >= 5 ? 0.2 : 0.1}]
        set common [expr {$after < 0 ? 0.04 : 0.04 * pow(2.0 / 3.0, $after)}]
        for {set phase 0} {$phase < 50} {incr phase} {
            set early [expr {$phase < 24 ? 1.8 : 0.0}]
            set late [expr {$phase >= 26 && $phase < 48 ? 1.8 : 0.0}]
            set output [expr {$phase >= 26 ? $held : 0.0}]
            puts $channel [format "%.9e 1.0 0.8 %.9e %.9e 0.9 %.2f %.2f" [expr {1e-9 * (50 * $period + $phase)}] \
                [expr {0.9 + $common + $output / 2.0}] [expr {0.9 + $common - $output / 2.0}] $early $late]
        }
    }
    close $channel
}

test post-startup {the differential is ready before the common mode} -setup {
    set folder [makeDirectory startup_run]
    write_startup_record [file join $folder held.txt]
} -body {
    lassign [run_post $folder startup] code output
    list $code [figures $output {ready_us cm_ready_us}]
} -cleanup {
    removeDirectory startup_run
} -result {0 {0.297 0.448}}

test post-missing {a run folder without its record fails with the file's name} -setup {
    set folder [makeDirectory empty_run]
} -body {
    run_post $folder function
} -cleanup {
    removeDirectory empty_run
} -match glob -result {1 {Error: measure: no file *held.txt*}}

test post-unknown {an unknown bench is refused} -body {
    lindex [run_post [temporaryDirectory] noise] 0
} -result 1

cleanupTests
