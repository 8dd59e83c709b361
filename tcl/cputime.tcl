namespace eval cputime {
    # one line of `ps --no-headers -C ngspice -o cputimes -o args`: seconds, then the command line
    variable process_pattern {(\S+)\s+(?:\S*/)?ngspice\s+-b\s+(\S+)}
}

proc cputime::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run folders: every folder below root with a run.log beside a run.sp
proc cputime::folders {root} {
    set found {}
    if {[file exists [file join $root run.log]] && [file exists [file join $root run.sp]]} {
        lappend found $root
    }
    foreach folder [lsort [glob -nocomplain -types d -directory $root *]] {
        if {[file type $folder] ne "link"} {
            lappend found {*}[folders $folder]
        }
    }
    return $found
}

# The run's own line names its deck by the absolute path that signoff gave ngspice; lines of
# other runs, and relative paths, which any run could have, don't count. Of several own lines
# the largest is the latest.
proc cputime::own_seconds {folder} {
    variable process_pattern
    set deck [file normalize [file join $folder run.sp]]
    set log [file join $folder run.log]
    set seconds {}
    set number 0
    foreach line [split [read_text $log] \n] {
        incr number
        foreach {match value path} [regexp -all -inline $process_pattern $line] {
            if {[file pathtype $path] ne "absolute" || [file normalize $path] ne $deck} {
                continue
            }
            if {![regexp {^[0-9]+$} $value]} {
                error "cputime: $log line $number: '$value' is not a whole number of CPU seconds"
            }
            lappend seconds [scan $value %d]
        }
    }
    if {[llength $seconds] == 0} {
        return ""
    }
    return [tcl::mathfunc::max {*}$seconds]
}

# signoff's layout: CONFIGURATION/spec/BENCH/POINT, and CONFIGURATION/faults/FAULT/run/spec/BENCH/POINT
# for a fault's rerun, where POINT is the corner with its parameters and sample. A command
# bench's own decks lie in folders below the point, and name the simulation with the bench.
proc cputime::kind {folder root} {
    set parts [file split [file normalize $folder]]
    set start [expr {max(1, [llength [file split [file normalize $root]]] - 1)}]
    set spec [lsearch -exact -start $start $parts spec]
    if {$spec < 0} {
        set spec [lsearch -exact [lrange $parts 0 [expr {$start - 1}]] spec]
    }
    if {$spec < 1 || $spec + 2 >= [llength $parts]} {
        error "cputime: $folder is not a run folder of signoff's layout (CONFIGURATION/spec/BENCH/POINT)"
    }
    set bench [join [concat [lindex $parts $spec+1] [lrange $parts $spec+3 end]] /]
    if {$spec >= 4 && [lindex $parts $spec-1] eq "run" && [lindex $parts $spec-3] eq "faults"} {
        return [list "[lindex $parts $spec-4] $bench" "fault [lindex $parts $spec-2]"]
    }
    return [list "[lindex $parts $spec-1] $bench" main]
}

# a list of run folders, each a dict of folder, simulation, run and seconds (empty where the
# log has no line of its own)
proc cputime::runs {root} {
    if {![file isdirectory $root]} {
        error "cputime: no folder $root"
    }
    set folders [folders $root]
    if {[llength $folders] == 0} {
        error "cputime: no run.log beside a run.sp under $root"
    }
    lmap folder $folders {
        lassign [kind $folder $root] simulation run
        dict create folder $folder simulation $simulation run $run seconds [own_seconds $folder]
    }
}

proc cputime::minutes {seconds} {
    format %.1f [expr {$seconds / 60.0}]
}

# The tables in Markdown, and the logs without their own line.
proc cputime::report {root {each_run 0}} {
    set kinds [dict create]
    set totals [dict create main {0 0} fault {0 0}]
    set missing {}
    set folders {}
    foreach entry [runs $root] {
        dict with entry {}
        if {$seconds eq ""} {
            lappend missing [file join $folder run.log]
            continue
        }
        set key [list $simulation $run]
        lassign [expr {[dict exists $kinds $key] ? [dict get $kinds $key] : {0 0 0}}] count sum longest
        dict set kinds $key [list [incr count] [incr sum $seconds] [expr {max($longest, $seconds)}]]
        set group [expr {$run eq "main" ? "main" : "fault"}]
        lassign [dict get $totals $group] count sum
        dict set totals $group [list [incr count] [incr sum $seconds]]
        lappend folders [list $folder $seconds]
    }

    set lines {"| simulation | run | runs | CPU-minutes | longest run, minutes |" "| --- | --- | ---: | ---: | ---: |"}
    set rows [dict values [dict map {key value} $kinds {list {*}$key {*}$value}]]
    foreach row [lsort -integer -decreasing -index 3 [lsort -dictionary $rows]] {
        lassign $row simulation run count sum longest
        lappend lines "| $simulation | $run | $count | [minutes $sum] | [minutes $longest] |"
    }

    lassign [dict get $totals main] main_count main_sum
    lassign [dict get $totals fault] fault_count fault_sum
    lappend lines "" "| total | runs | CPU-minutes |" "| --- | ---: | ---: |" \
        "| main runs | $main_count | [minutes $main_sum] |" \
        "| fault reruns | $fault_count | [minutes $fault_sum] |" \
        "| all | [expr {$main_count + $fault_count}] | [minutes [expr {$main_sum + $fault_sum}]] |"

    if {$each_run} {
        lappend lines "" "| run folder | CPU-minutes |" "| --- | ---: |"
        foreach row [lsort -integer -decreasing -index 1 [lsort -dictionary $folders]] {
            lappend lines "| [lindex $row 0] | [minutes [lindex $row 1]] |"
        }
    }

    if {[llength $missing] > 0} {
        lappend lines "" "runs without a CPU line of their own:"
        foreach log $missing {
            lappend lines "- $log"
        }
    }
    return [list [join $lines \n] $missing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set each_run 0
    if {[lindex $argv 0] eq "-runs"} {
        set each_run 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh cputime.tcl \[-runs\] \[ROOT\]"
        exit 2
    }
    set root [expr {[llength $argv] == 1 ? [lindex $argv 0] : "build/signoff"}]
    if {[catch {cputime::report $root $each_run} result]} {
        puts stderr "Error: $result"
        exit 1
    }
    lassign $result text missing
    puts $text
    if {[llength $missing] > 0} {
        exit 1
    }
}
