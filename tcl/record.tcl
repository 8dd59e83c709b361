package require csv

namespace eval record {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # design review, finding R3
    variable warmup_tolerance_db 0.5
    # the spectrum bench's warm-up, which make warmup doubles
    variable warmup_periods 16
}

proc record::read_lines {path} {
    if {![file exists $path]} {
        error "record: no file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "record: $path is empty"
    }
    return [split $text \n]
}

# values.csv of a signoff run: one line a row and place, with its value
proc record::read_values {path} {
    variable number_pattern
    set lines [read_lines $path]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "record: $path does not start with the columns row,where,value,unit,netlist"
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "record: $path line $line_number has [llength $fields] fields for 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp $number_pattern $value]} {
            error "record: $path line $line_number: '$value' is not a number"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        error "record: $path holds no values"
    }
    return $values
}

# table.md of a signoff run, header first
proc record::read_markdown_table {path} {
    set rows {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {![string match |*| $line]} {
            error "record: $path has a line outside its table: '$line'"
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[regexp {^[-: ]*$} [join $cells ""]]} {
            continue
        }
        if {[llength $rows] > 0 && [llength $cells] != [llength [lindex $rows 0]]} {
            error "record: $path has a row of [llength $cells] cells under [llength [lindex $rows 0]] names"
        }
        lappend rows $cells
    }
    if {[llength $rows] < 2} {
        error "record: $path has no rows under its names"
    }
    return $rows
}

proc record::column {rows name} {
    set index [lsearch -exact [lindex $rows 0] $name]
    if {$index < 0} {
        error "record: no column $name (there are: [lindex $rows 0])"
    }
    return [lmap row [lrange $rows 1 end] {lindex $row $index}]
}

proc record::list_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc record::heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]\n"
}

# the rows whose place matches the pattern, each with its limit, figure, place and status
proc record::summary {folder {pattern .}} {
    set rows [read_markdown_table [file join $folder table.md]]
    set table [list {Row Limit Figure Where Status}]
    foreach about [column $rows Row] limit [column $rows Limit] worst [column $rows Worst] unit [column $rows Unit] \
            where [column $rows Where] status [column $rows Status] {
        if {[regexp $pattern $where]} {
            lappend table [list $about $limit "$worst $unit" $where $status]
        }
    }
    if {[llength $table] == 1} {
        error "record: [file join $folder table.md] has no row at a place matching '$pattern'"
    }
    return [list_table $table]
}

# one column a row of the specification, one line a mismatch sample
proc record::samples {folder} {
    set names {}
    foreach value [read_values [file join $folder values.csv]] {
        if {![regexp { sample (\d+)$} [dict get $value where] -> sample]} {
            continue
        }
        set name [dict get $value row]
        if {$name ni $names} {
            lappend names $name
        }
        dict set figures $sample $name "[dict get $value value] [dict get $value unit]"
    }
    if {[llength $names] == 0} {
        error "record: [file join $folder values.csv] has no mismatch samples"
    }
    set table [list [list Sample {*}$names]]
    foreach sample [lsort -integer [dict keys $figures]] {
        set line [list $sample]
        foreach name $names {
            lappend line [expr {[dict exists $figures $sample $name] ? [dict get $figures $sample $name] : "not run"}]
        }
        lappend table $line
    }
    return [list_table $table]
}

proc record::crossings {commit arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2} {
        error "record: crossings takes pairs of a run folder and its title"
    }
    puts [heading "Crossing runs" =]
    puts "The tables below were written by tcl/record.tcl from the runs of `make crossings` at commit $commit.\
        Each run is `signoff sim` of sweeps/crossings.toml at one crossing of the specification's ranges, with each\
        block's shortest bench. A figure is the worst over the run's conditions, and the status is signoff's, which\
        says where a figure comes from the schematic; the others come from the extraction of the drawn switch pair.\n"
    foreach {folder title} $arguments {
        puts [heading $title -]
        puts [summary $folder]
    }
}

proc record::mismatch {commit folder} {
    puts [heading "Mismatch run" =]
    puts "The tables below were written by tcl/record.tcl from the run of `make mismatch` at commit $commit. It is\
        `signoff sim` of sweeps/mismatch.toml at the typical corner, with the kit's mismatch drawn with signoff's\
        fixed seeds, on the extraction of the drawn switch pair and the schematics of the other blocks. Every\
        sample is listed, misses included.\n"
    puts [heading "Worst sample of each row" -]
    puts [summary $folder {sample|sigma}]
    puts [heading "Each sample" -]
    puts [samples $folder]
}

# name, about and figure of each [[spec]] row, in the order of the configuration files
proc record::spec_rows {paths} {
    set rows {}
    foreach path $paths {
        set inside 0
        foreach line [read_lines $path] {
            if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
                set inside [expr {$table eq "spec"}]
                continue
            }
            if {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                lappend rows $name "" ""
            } elseif {$inside && [regexp {^\s*(about|figure)\s*=\s*"([^"]+)"} $line -> key value]} {
                if {[llength $rows] == 0} {
                    error "record: $path has an $key before its row's name"
                }
                lset rows end-[expr {$key eq "about" ? 1 : 0}] $value
            }
        }
    }
    if {[llength $rows] == 0} {
        error "record: no \[\[spec\]\] row in $paths"
    }
    return $rows
}

# signoff's netlist column reads configured where every cell is its configured view (the drawn
# switch pair's extraction) and schematic where any cell is a schematic; a bench's cells show
# whether the extracted pair is among them: its C-only extraction carries plain capacitors,
# which its schematic has none of. Every corner of a run simulates the same netlists.
proc record::source_of {folder bench netlist} {
    if {$bench eq "model"} {
        return "model"
    }
    if {$netlist eq "configured"} {
        return "extracted switch"
    }
    foreach cells [glob -nocomplain [file join $folder $bench * cells.spice]] {
        set channel [open $cells r]
        set text [read $channel]
        close $channel
        set inside 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+switch_pair\M} $line]} {
                set inside 1
            } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
                set inside 0
            } elseif {$inside && [regexp -nocase {^\s*c\S*\s} $line]} {
                return "extracted switch, other blocks schematic"
            }
        }
        return "schematic"
    }
    return $netlist
}

# Each row at each corner: the worst over the corner's conditions for a row with a limit, the
# range for one without.
proc record::datasheet {commit folder corners paths} {
    # Two rows can share their words (a stretch row beside its row), so each about keeps its
    # table rows in order, and the rows of the configuration take them in the same order.
    set table [read_markdown_table [file join $folder table.md]]
    set limits [dict create]
    foreach about [column $table Row] limit [column $table Limit] status [column $table Status] {
        dict lappend limits $about [list $limit $status]
    }
    foreach value [read_values [file join $folder values.csv]] {
        # a place reads "tt monitor=0" or "tt, sigma of 8 samples"
        regexp {^[A-Za-z0-9_]+} [dict get $value where] corner
        dict lappend found [dict get $value row] $corner [dict get $value value]
        dict set units [dict get $value row] [dict get $value unit]
        dict set sources [dict get $value row] [dict get $value netlist]
    }
    set lines [list [list Row Limit {*}$corners Status Source]]
    foreach {name about figure} [spec_rows $paths] {
        if {![dict exists $found $name]} {
            lappend lines [list $name "" {*}[lrepeat [llength $corners] ""] "not in this run" ""]
            continue
        }
        if {![dict exists $limits $about] || [llength [dict get $limits $about]] == 0} {
            error "record: [file join $folder table.md] has no row '$about'"
        }
        lassign [lindex [dict get $limits $about] 0] limit status
        dict set limits $about [lrange [dict get $limits $about] 1 end]
        set line [list $name $limit]
        foreach corner $corners {
            set values {}
            foreach {where value} [dict get $found $name] {
                if {$where eq $corner} {
                    lappend values $value
                }
            }
            if {[llength $values] == 0} {
                lappend line "not run"
            } elseif {[string match "at least*" $limit]} {
                lappend line "[format %.4g [tcl::mathfunc::min {*}$values]] [dict get $units $name]"
            } elseif {[string match "at most*" $limit] || [llength $values] == 1} {
                lappend line "[format %.4g [tcl::mathfunc::max {*}$values]] [dict get $units $name]"
            } else {
                lappend line "[format %.4g [tcl::mathfunc::min {*}$values]] to [format %.4g [tcl::mathfunc::max {*}$values]] [dict get $units $name]"
            }
        }
        lappend line $status [source_of $folder [lindex [split $figure .] 0] [dict get $sources $name]]
        lappend lines $line
    }
    return "The table below was written by tcl/record.tcl from the whole `signoff run` of signoff/sampler.toml at\
        commit $commit. A figure is the worst at that corner over its conditions (the range where the row has\
        no limit), and the status is signoff's over every corner.\n\n[list_table $lines]"
}

# the one figure of a row at a corner in a run's values.csv, with its unit and netlist
proc record::figure_at {folder row corner} {
    set path [file join $folder values.csv]
    set found {}
    foreach value [read_values $path] {
        if {[dict get $value row] eq $row && [regexp {^(\S+)} [dict get $value where] -> place] && $place eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "record: $path has no $row at $corner"
    }
    if {[llength $found] > 1} {
        error "record: $path has [llength $found] figures of $row at $corner for one"
    }
    return [lindex $found 0]
}

# each corner's SFDR with the spectrum record's warm-up and with twice that
proc record::warmup {commit runs} {
    variable warmup_tolerance_db
    variable warmup_periods
    set doubled [expr {2 * $warmup_periods}]
    if {[llength $runs] == 0 || [llength $runs] % 3} {
        error "record: warmup takes a corner and its runs at $warmup_periods and $doubled periods, for each corner"
    }
    set table [list [list Corner "SFDR at $warmup_periods periods" "SFDR at $doubled periods" Difference Status Source]]
    foreach {corner short long} $runs {
        set first [figure_at $short spectrum_sfdr $corner]
        set second [figure_at $long spectrum_sfdr $corner]
        set sources [lsort -unique [lmap {folder figure} [list $short $first $long $second] {
            source_of $folder spectrum [dict get $figure netlist]
        }]]
        if {[llength $sources] != 1} {
            error "record: the runs at $corner simulated different netlists: [join $sources {; }]"
        }
        # The figures are printed to six digits, so the difference is kept to a micro-decibel
        # and a difference of exactly 0.5 dB is not lost to rounding.
        set difference [expr {round(([dict get $second value] - [dict get $first value]) * 1e6) / 1e6}]
        set status [expr {abs($difference) <= $warmup_tolerance_db ? "met" : "missed"}]
        lappend table [list $corner "[dict get $first value] [dict get $first unit]" \
            "[dict get $second value] [dict get $second unit]" [format "%+.6g dB" $difference] $status [lindex $sources 0]]
    }
    return "[heading "Warm-up run" =]
The table below was written by tcl/record.tcl from the runs of `make warmup` at commit $commit.\
        The spectrum record, benches/spectrum.sp, which the model bench runs as its transistor record, holds a 0.9 Vpp\
        differential tone near Nyquist and takes a coherent 64-sample record at 20 MS/s, at reltol 1e-5, after a\
        warm-up of $warmup_periods clock periods from the common-mode loop's settled charge. At each corner it was\
        run twice through `signoff sim sweeps/records.toml spectrum`, once as it is and once with `--at warmup=$doubled`,\
        which doubles the warm-up. The longer run's record starts at another phase of the tone; the record holds\
        the same 64 phases in a rotated order, which leaves its spectrum's magnitudes unchanged. The design review\
        (doc/design_review.rst), finding R3, asks that the two give the same SFDR within $warmup_tolerance_db dB. The\
        difference is the SFDR at $doubled periods less the SFDR at $warmup_periods, and the source names the netlists that both runs\
        simulated. Every corner is listed, misses included.

[list_table $table]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh record.tcl crossings COMMIT FOLDER TITLE ... | mismatch COMMIT FOLDER | datasheet COMMIT FOLDER CORNERS CONFIGURATION ... | warmup COMMIT CORNER FOLDER FOLDER ..."
    set command [lindex $argv 0]
    if {$command eq "crossings" && $argc >= 4} {
        set status [catch {record::crossings [lindex $argv 1] [lrange $argv 2 end]} message]
    } elseif {$command eq "mismatch" && $argc == 3} {
        set status [catch {record::mismatch [lindex $argv 1] [lindex $argv 2]} message]
    } elseif {$command eq "datasheet" && $argc >= 5} {
        set status [catch {puts [record::datasheet [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] [lrange $argv 4 end]]} message]
    } elseif {$command eq "warmup" && $argc >= 5} {
        set status [catch {puts [record::warmup [lindex $argv 1] [lrange $argv 2 end]]} message]
    } else {
        puts stderr $usage
        exit 2
    }
    if {$status} {
        puts stderr "Error: $message"
        exit 1
    }
}
