package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl cputime.tcl]
source $script

# the exit code and the output, with the tree's path as ROOT
proc run_cputime {root args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args $root 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [string map [list $root ROOT] $output]
}

# A run folder as signoff leaves it; @ in a line stands for the folder's own deck, and
# @ROOT for the tree.
proc write_run {root folder lines} {
    set folder [file join $root $folder]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* run\n.end"
    close $channel
    set channel [open [file join $folder run.log] w]
    foreach line $lines {
        puts $channel [string map [list @ROOT $root @ [file join $folder run.sp]] $line]
    }
    close $channel
}

proc ps_line {seconds path} {
    format "%8s ngspice -b %s" $seconds $path
}

proc make_tree {name} {
    set root [file normalize [makeDirectory $name]]
    write_run $root sampler/spec/spectrum/tt [list "sfdr_dbc = 71.2" [ps_line 600 @] \
        [ps_line 900 @ROOT/sampler/spec/spectrum/ss_cold/run.sp]]
    write_run $root sampler/spec/spectrum/ss_cold [list [ps_line 590 @ROOT/sampler/spec/spectrum/tt/run.sp] \
        [ps_line 900 @] "Note: Simulation executed from .control section"]
    write_run $root sampler/spec/clock_gaps/tt_vdd_1.98 [list "gap_phi1_phi2_ns = 0.79" \
        "Reference value :  1.02000e-07[ps_line 30 @]" [ps_line 1200 @.old]]
    # the model bench's own decks, beside a block still started by a relative path
    write_run $root sampler/spec/model/tt/ota_gain [list [ps_line 400 run.sp] [ps_line 999 @ROOT/sampler/spec/model/tt/run.sp] \
        [ps_line 120 @] [ps_line 61 @ROOT/sampler/spec/model/tt/stability/run.sp]]
    write_run $root sampler/spec/model/tt/stability [list [ps_line 60 @]]
    write_run $root sampler/spec/supply_rejection/tt_sample_1 [list [ps_line 240 @]]
    write_run $root sampler/spec/supply_rejection/tt_sample_2 [list [ps_line 300 @] [ps_line 241 @ROOT/sampler/spec/supply_rejection/tt_sample_1/run.sp]]
    write_run $root sampler/faults/short_hold/run/spec/clock_gaps/tt [list [ps_line 42 @] [ps_line 31 @ROOT/sampler/spec/clock_gaps/tt_vdd_1.98/run.sp]]
    write_run $root switch_pair/spec/input_switch/tt [list [ps_line 90 @]]
    # signoff's log of the fault's rerun has no deck beside it
    set channel [open [file join $root sampler faults short_hold run.log] w]
    puts $channel "row clock_gaps failed, as the fault should"
    close $channel
    return $root
}

set table {| simulation | run | runs | CPU-minutes | longest run, minutes |
| --- | --- | ---: | ---: | ---: |
| sampler spectrum | main | 2 | 25.0 | 15.0 |
| sampler supply_rejection | main | 2 | 9.0 | 5.0 |
| sampler model/ota_gain | main | 1 | 2.0 | 2.0 |
| switch_pair input_switch | main | 1 | 1.5 | 1.5 |
| sampler model/stability | main | 1 | 1.0 | 1.0 |
| sampler clock_gaps | fault short_hold | 1 | 0.7 | 0.7 |
| sampler clock_gaps | main | 1 | 0.5 | 0.5 |

| total | runs | CPU-minutes |
| --- | ---: | ---: |
| main runs | 8 | 39.0 |
| fault reruns | 1 | 0.7 |
| all | 9 | 39.7 |}

test cputime-table {each run counts its own line only, in any order and after progress text} -setup {
    set root [make_tree cputime_tree]
} -body {
    run_cputime $root
} -cleanup {
    removeDirectory cputime_tree
} -result [list 0 $table]

test cputime-fault {a fault's rerun of a bench is counted apart from the bench's main runs} -setup {
    set root [make_tree cputime_fault]
    file delete -force [file join $root sampler spec] [file join $root switch_pair]
} -body {
    lindex [cputime::report $root] 0
} -cleanup {
    removeDirectory cputime_fault
} -result {| simulation | run | runs | CPU-minutes | longest run, minutes |
| --- | --- | ---: | ---: | ---: |
| sampler clock_gaps | fault short_hold | 1 | 0.7 | 0.7 |

| total | runs | CPU-minutes |
| --- | ---: | ---: |
| main runs | 0 | 0.0 |
| fault reruns | 1 | 0.7 |
| all | 1 | 0.7 |}

test cputime-kinds {a run folder is named by configuration, bench and block, and main or fault} -body {
    lmap folder {/b/signoff/sampler/spec/spectrum/tt_sample_3 /b/signoff/sampler/spec/model/ff_cold/ota_gain
        /b/signoff/sampler/faults/short_hold/run/spec/model/tt/noise} {
        cputime::kind $folder /b/signoff
    }
} -result {{{sampler spectrum} main} {{sampler model/ota_gain} main} {{sampler model/noise} {fault short_hold}}}

test cputime-kinds-root {a root inside a configuration's folder still names the configuration} -body {
    list [cputime::kind /b/signoff/sampler/spec/spectrum/tt /b/signoff/sampler] \
        [cputime::kind /b/signoff/sampler/spec/model/tt/noise /b/signoff/sampler/spec/model]
} -result {{{sampler spectrum} main} {{sampler model/noise} main}}

test cputime-runs {with -runs each run folder has its own row} -setup {
    set root [make_tree cputime_runs]
} -body {
    lassign [run_cputime $root -runs] code output
    list $code [lrange [split $output \n] end-9 end]
} -cleanup {
    removeDirectory cputime_runs
} -result [list 0 [list "| --- | ---: |" "| ROOT/sampler/spec/spectrum/ss_cold | 15.0 |" \
    "| ROOT/sampler/spec/spectrum/tt | 10.0 |" "| ROOT/sampler/spec/supply_rejection/tt_sample_2 | 5.0 |" \
    "| ROOT/sampler/spec/supply_rejection/tt_sample_1 | 4.0 |" "| ROOT/sampler/spec/model/tt/ota_gain | 2.0 |" \
    "| ROOT/switch_pair/spec/input_switch/tt | 1.5 |" "| ROOT/sampler/spec/model/tt/stability | 1.0 |" \
    "| ROOT/sampler/faults/short_hold/run/spec/clock_gaps/tt | 0.7 |" "| ROOT/sampler/spec/clock_gaps/tt_vdd_1.98 | 0.5 |"]]

test cputime-missing {a log without its own line is listed after the table and fails} -setup {
    set root [make_tree cputime_missing]
    write_run $root sampler/spec/power/tt [list "Error: no such vector" [ps_line 50 @ROOT/sampler/spec/spectrum/tt/run.sp] [ps_line 51 run.sp]]
    write_run $root sampler/spec/power/ss_hot {}
} -body {
    run_cputime $root
} -cleanup {
    removeDirectory cputime_missing
} -result [list 1 "$table

runs without a CPU line of their own:
- ROOT/sampler/spec/power/ss_hot/run.log
- ROOT/sampler/spec/power/tt/run.log"]

test cputime-garbled {an own line whose seconds are not a whole number fails with its line} -setup {
    set root [make_tree cputime_garbled]
    write_run $root sampler/spec/power/tt [list "power_uw = 812" "[format %8s 1:23] ngspice -b @"]
} -body {
    run_cputime $root
} -cleanup {
    removeDirectory cputime_garbled
} -result [list 1 "Error: cputime: ROOT/sampler/spec/power/tt/run.log line 2: '1:23' is not a whole number of CPU seconds"]

test cputime-empty {a tree without a run.log beside a run.sp fails} -setup {
    set root [file normalize [makeDirectory cputime_empty]]
    file mkdir [file join $root sampler faults short_hold]
    close [open [file join $root sampler faults short_hold run.log] w]
} -body {
    run_cputime $root
} -cleanup {
    removeDirectory cputime_empty
} -result [list 1 "Error: cputime: no run.log beside a run.sp under ROOT"]

test cputime-no-folder {a root that does not exist fails} -body {
    cputime::report [file join [temporaryDirectory] cputime_absent]
} -returnCodes error -match glob -result {cputime: no folder *cputime_absent}

test cputime-layout {a run folder outside signoff's layout fails} -setup {
    set root [file normalize [makeDirectory cputime_layout]]
    write_run $root sampler/tt [list [ps_line 5 @]]
} -body {
    cputime::report $root
} -cleanup {
    removeDirectory cputime_layout
} -returnCodes error -match glob -result {cputime: */sampler/tt is not a run folder of signoff's layout *}

test cputime-usage {an unknown option is refused} -body {
    run_cputime build/signoff -all
} -match glob -result {2 {usage: *}}

cleanupTests
