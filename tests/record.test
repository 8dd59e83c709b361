package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl record.tcl]
set cases [file join $here cases]

# a run folder as signoff leaves it, from two case files
proc run_folder {name values table} {
    set folder [makeDirectory $name]
    file copy -force [file join $::cases $values] [file join $folder values.csv]
    file copy -force [file join $::cases $table] [file join $folder table.md]
    return $folder
}

test read-values {values are read with a quoted place} -body {
    lmap value [record::read_values [file join $cases values_samples.csv]] {
        list [dict get $value row] [dict get $value where] [dict get $value value]
    }
} -result {{sfdr_mismatch {tt sample 2} 71.5} {sfdr_mismatch {tt sample 1} 68.25} {offset_mismatch {tt, sigma of 2 samples} 1.5} {settle_20m_mismatch {tt monitor=0 sample 1} 0.125}}

test read-values-missing {a missing file fails} -body {
    record::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {record: no file *no_such_values.csv}

test read-values-wrong-columns {other columns fail} -body {
    record::read_values [file join $cases values_wrong_columns.csv]
} -returnCodes error -match glob -result {record: * does not start with the columns row,where,value,unit,netlist}

test read-values-not-a-number {a value that is no number fails} -body {
    record::read_values [file join $cases values_not_a_number.csv]
} -returnCodes error -match glob -result {record: * line 2: 'n/a' is not a number}

test read-values-short-line {a line with a field missing fails} -body {
    record::read_values [file join $cases values_short_line.csv]
} -returnCodes error -match glob -result {record: * line 2 has 3 fields for 5}

test read-markdown {the table is read below its names, rule dropped} -body {
    set rows [record::read_markdown_table [file join $cases table_summary.md]]
    list [llength $rows] [record::column $rows Worst] [record::column $rows Status]
} -result {3 {3.25 62.1} {{met on the schematic} {missed on the schematic}}}

test read-markdown-ragged {a short row fails} -body {
    record::read_markdown_table [file join $cases table_ragged.md]
} -returnCodes error -match glob -result {record: * has a row of 5 cells under 8 names}

test read-markdown-text {a line outside the table fails} -body {
    record::read_markdown_table [file join $cases table_with_text.md]
} -returnCodes error -match glob -result {record: * has a line outside its table: 'no run of this bench finished'}

test read-markdown-no-rows {names with no rows fail} -body {
    record::read_markdown_table [file join $cases table_header_only.md]
} -returnCodes error -match glob -result {record: * has no rows under its names}

test read-markdown-empty {an empty file fails} -body {
    record::read_markdown_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {record: * is empty}

test column-missing {a column that is not there fails} -body {
    record::column [record::read_markdown_table [file join $cases table_summary.md]] Sigma
} -returnCodes error -match glob -result {record: no column Sigma *}

test summary {each row keeps its limit, figure with unit, place and status} -setup {
    set folder [run_folder summary values_samples.csv table_summary.md]
} -body {
    record::summary $folder
} -cleanup {
    removeDirectory summary
} -result {.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held error
     - at most 5
     - 3.25 mV
     - ss_cold
     - met on the schematic
   * - sfdr
     - at least 66
     - 62.1 dBc
     - ss_hot
     - missed on the schematic
}

test samples {samples are sorted by number, rows keep their order, a missing figure says so, a sigma line is left out} -setup {
    set folder [run_folder samples values_samples.csv table_summary.md]
} -body {
    record::samples $folder
} -cleanup {
    removeDirectory samples
} -result {.. list-table::
   :header-rows: 1

   * - Sample
     - sfdr_mismatch
     - settle_20m_mismatch
   * - 1
     - 68.25 dBc
     - 0.125 mV
   * - 2
     - 71.5 dBc
     - not run
}

test summary-pattern {only the rows at a matching place are kept, after the names} -setup {
    set folder [run_folder pattern values_samples.csv table_summary.md]
} -body {
    set text [record::summary $folder ss_hot]
    list [regexp -all {\* - } $text] [string match "*62.1 dBc*" $text] [string match "*3.25 mV*" $text]
} -cleanup {
    removeDirectory pattern
} -result {2 1 0}

test summary-pattern-none {a pattern that no row matches fails} -setup {
    set folder [run_folder nomatch values_samples.csv table_summary.md]
} -body {
    record::summary $folder sample
} -cleanup {
    removeDirectory nomatch
} -returnCodes error -match glob -result {record: * has no row at a place matching 'sample'}

test samples-none {a run with no mismatch samples fails} -setup {
    set folder [run_folder none values_no_samples.csv table_summary.md]
} -body {
    record::samples $folder
} -cleanup {
    removeDirectory none
} -returnCodes error -match glob -result {record: * has no mismatch samples}

test crossings-odd {a folder without its title fails} -body {
    record::crossings abc1234 {build/one}
} -returnCodes error -result {record: crossings takes pairs of a run folder and its title}

test spec-rows {rows are read by name and about, from the [[spec]] tables only} -body {
    record::spec_rows [list [file join $cases datasheet_rows.toml]]
} -result {sfdr {spurious-free dynamic range} spectrum.sfdr_dbc settle {settling error} settling.error_mv slew {slew rate} ota_gain.slew_vus unbuilt {a row with no figure in the run} model.gap_db}

test spec-rows-none {a file with no row fails} -body {
    record::spec_rows [list [file join $cases values_samples.csv]]
} -returnCodes error -match glob -result {record: no \[\[spec\]\] row in *}

test datasheet {each row at each corner: the least where a floor binds, the most under a ceiling, the range unbounded} -setup {
    set folder [run_folder datasheet_run datasheet_values.csv datasheet_table.md]
} -body {
    set text [record::datasheet abc123 $folder {tt ss_cold} [list [file join $cases datasheet_rows.toml]]]
    set lines [split $text \n]
    list [string match "*at commit abc123*" [lindex $lines 0]] \
        [lsearch -all -inline -glob $lines {*- *dBc}] [lsearch -all -inline -glob $lines {*- *mV}] \
        [lsearch -all -inline -glob $lines {*V/us}] [lsearch -all -inline -glob $lines {*not *}]
} -cleanup {
    removeDirectory datasheet_run
} -result {1 {{     - 80.5 dBc} {     - 62.25 dBc}} {{     - 0.25 mV} {     - 0.375 mV}} {{     - 18.25 to 95.5 V/us}} {{     - not run} {     - not in this run}}}

test datasheet-shared-words {two rows of the same words keep their own limits, in order} -setup {
    set folder [run_folder datasheet_shared datasheet_shared_values.csv datasheet_shared_table.md]
} -body {
    set text [record::datasheet abc123 $folder {tt ss_cold} [list [file join $cases datasheet_shared_rows.toml]]]
    lsearch -all -inline -glob [split $text \n] {*- at most*}
} -cleanup {
    removeDirectory datasheet_shared
} -result {{     - at most 0.5} {     - at most 0.25}}

test datasheet-statistic-place {a figure over the samples, placed as "tt, sigma of 8 samples", is the corner's} -setup {
    set folder [run_folder datasheet_sigma datasheet_sigma_values.csv datasheet_shared_table.md]
} -body {
    set text [record::datasheet abc123 $folder {tt ss_cold} [list [file join $cases datasheet_shared_rows.toml]]]
    lsearch -all -inline -glob [split $text \n] {*- 0.125 mV}
} -cleanup {
    removeDirectory datasheet_sigma
} -result {{     - 0.125 mV} {     - 0.125 mV}}

test datasheet-unknown-row {a row in the run that table.md lacks fails} -setup {
    set folder [run_folder datasheet_unknown datasheet_values.csv table_summary.md]
} -body {
    record::datasheet abc123 $folder {tt} [list [file join $cases datasheet_rows.toml]]
} -cleanup {
    removeDirectory datasheet_unknown
} -returnCodes error -match glob -result {record: * has no row 'spurious-free dynamic range'}

test datasheet-source {the source names the model, the extracted switch alone, the switch with schematic blocks, or schematics} -setup {
    set folder [makeDirectory source_run]
    foreach {bench text} {spectrum ".SUBCKT switch_pair inp inn\nX0 t b sky130_fd_pr__cap_mim_m3_1 l=22 w=22\nC0 t vss 1.2f"
            function ".subckt switch_pair inp inn\nxc3 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n.ends\n.subckt ota a\nC1 a vss 1f"
            network_switches ".subckt sampling_network sp"} {
        file mkdir [file join $folder $bench tt]
        set channel [open [file join $folder $bench tt cells.spice] w]
        puts $channel "* cells\n$text\n.ends"
        close $channel
    }
} -body {
    list [record::source_of $folder model schematic] [record::source_of $folder input_switch configured] \
        [record::source_of $folder spectrum schematic] [record::source_of $folder function schematic] \
        [record::source_of $folder network_switches schematic]
} -cleanup {
    removeDirectory source_run
} -result {model {extracted switch} {extracted switch, other blocks schematic} schematic schematic}

# a spectrum run folder from a values case, with the extracted switch among its cells
proc spectrum_folder {name values corners} {
    set folder [makeDirectory $name]
    file copy -force [file join $::cases $values] [file join $folder values.csv]
    foreach corner $corners {
        file mkdir [file join $folder spectrum $corner]
        set channel [open [file join $folder spectrum $corner cells.spice] w]
        puts $channel "* switch_pair, extracted by Magic\n.subckt switch_pair inp inn sp sn phi1 phi1b vdd vss\nC0 t vss 1.2f\n.ends"
        close $channel
    }
    return $folder
}

# the cells after the corner's own in the record's table
proc warmup_row {text corner} {
    set lines [split $text \n]
    set index [lsearch -exact $lines "   * - $corner"]
    if {$index < 0} {
        return "no row for $corner"
    }
    return [lmap line [lrange $lines $index+1 $index+5] {string range $line 7 end}]
}

proc warmup_runs {long} {
    set corners {tt ss_cold ss_hot ff_cold}
    set short [spectrum_folder warmup_short warmup_40.csv $corners]
    set long [spectrum_folder warmup_long $long $corners]
    return [concat {*}[lmap corner $corners {list $corner $short $long}]]
}

proc warmup_cleanup {} {
    removeDirectory warmup_short
    removeDirectory warmup_long
}

test warmup-equal {equal figures differ by nothing and meet} -setup {
    set runs [warmup_runs warmup_80.csv]
} -body {
    warmup_row [record::warmup abc1234 $runs] tt
} -cleanup warmup_cleanup -result {{94.8123 dBc} {94.8123 dBc} {+0 dB} met {extracted switch, other blocks schematic}}

test warmup-over-rising {0.51 dB more at 80 periods misses} -setup {
    set runs [warmup_runs warmup_80.csv]
} -body {
    warmup_row [record::warmup abc1234 $runs] ss_cold
} -cleanup warmup_cleanup -result {{75 dBc} {75.51 dBc} {+0.51 dB} missed {extracted switch, other blocks schematic}}

test warmup-over-falling {0.51 dB less at 80 periods misses} -setup {
    set runs [warmup_runs warmup_80.csv]
} -body {
    warmup_row [record::warmup abc1234 $runs] ss_hot
} -cleanup warmup_cleanup -result {{80.51 dBc} {80 dBc} {-0.51 dB} missed {extracted switch, other blocks schematic}}

test warmup-exactly-half {0.5 dB, whose floating-point difference is 0.5000000000000142, meets} -setup {
    set runs [warmup_runs warmup_80.csv]
} -body {
    warmup_row [record::warmup abc1234 $runs] ff_cold
} -cleanup warmup_cleanup -result {{127.8 dBc} {128.3 dBc} {+0.5 dB} met {extracted switch, other blocks schematic}}

test warmup-text {the record names its commit, its maker and every corner in order} -setup {
    set runs [warmup_runs warmup_80.csv]
} -body {
    set text [record::warmup abc1234 $runs]
    list [string match "*written by tcl/record.tcl*`make warmup` at commit abc1234.*" $text] \
        [regexp -all -inline -line {^   \* - (\S+)$} $text]
} -cleanup warmup_cleanup -result {1 {{   * - Corner} Corner {   * - tt} tt {   * - ss_cold} ss_cold {   * - ss_hot} ss_hot {   * - ff_cold} ff_cold}}

test warmup-missing-corner {a corner missing from a run fails} -setup {
    set runs [warmup_runs warmup_80_missing_corner.csv]
} -body {
    record::warmup abc1234 $runs
} -cleanup warmup_cleanup -returnCodes error -match glob -result {record: *warmup_long*values.csv has no spectrum_sfdr at ss_hot}

test warmup-garbled {a figure that is no number fails} -setup {
    set runs [warmup_runs warmup_80_garbled.csv]
} -body {
    record::warmup abc1234 $runs
} -cleanup warmup_cleanup -returnCodes error -match glob -result {record: *warmup_long*values.csv line 5: '8O.0' is not a number}

test warmup-missing-run {a run that left no values fails} -setup {
    set runs [warmup_runs warmup_80.csv]
    file delete [file join [lindex $runs 2] values.csv]
} -body {
    record::warmup abc1234 $runs
} -cleanup warmup_cleanup -returnCodes error -match glob -result {record: no file *warmup_long*values.csv}

test warmup-other-netlist {runs of one corner on different netlists fail} -setup {
    set runs [warmup_runs warmup_80.csv]
    foreach cells [glob [file join [lindex $runs 2] spectrum * cells.spice]] {
        set channel [open $cells w]
        puts $channel "* ota\n.subckt ota xp xn\n.ends"
        close $channel
    }
} -body {
    record::warmup abc1234 [lrange $runs 6 8]
} -cleanup warmup_cleanup -returnCodes error -result {record: the runs at ss_hot simulated different netlists: extracted switch, other blocks schematic; schematic}

test warmup-odd {a corner without both runs fails} -body {
    record::warmup abc1234 {tt build/one}
} -returnCodes error -result {record: warmup takes a corner and its runs at 16 and 32 periods, for each corner}

cleanupTests
