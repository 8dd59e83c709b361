package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl deck.tcl]
set cases [file join $here cases]

proc case {name} {file join $::cases $name}

test deck-assemble {includes are inlined, the netlist's cells dropped and the parameters appended} -body {
    set text [deck::assemble [case deck_top.sp] header.spice [case deck_netlist.spice] {monitor 1 vdd 1.62}]
    split [string trim $text] \n
} -result [list "bench title" ".include header.spice" ".include [case deck_netlist.spice]" \
    ".param monitor=0" ".subckt helper a b" "r1 a b 2k" ".ENDS" "xdut a b block" \
    ".param monitor=1" ".param vdd=1.62" ".end"]

test deck-loop {a deck that includes itself fails} -body {
    deck::assemble [case deck_loop.sp] header.spice [case deck_netlist.spice]
} -returnCodes error -match glob -result "*includes itself"

test deck-missing {a missing deck fails with its name} -body {
    deck::assemble [case deck_missing.sp] header.spice [case deck_netlist.spice]
} -returnCodes error -match glob -result "deck: no file *deck_missing.sp"

test deck-no-end {a deck without .end fails} -body {
    deck::assemble [case deck_no_end.sp] header.spice [case deck_netlist.spice]
} -returnCodes error -match glob -result "*does not end with .end"

test deck-no-cells {a netlist that defines no subcircuit fails} -body {
    deck::assemble [case deck_top.sp] header.spice [case deck_no_subcircuit.spice]
} -returnCodes error -match glob -result "*defines no subcircuit"

test deck-open-subcircuit {a dropped subcircuit with no .ends fails} -body {
    deck::assemble [case deck_open_subcircuit.sp] header.spice [case deck_netlist.spice]
} -returnCodes error -result "deck: a subcircuit has no .ends"

test deck-figures {figures are read from name = number lines only} -body {
    deck::figures "gain_db = 66.5\nnote: x = y\n  slew_vus =-1.5e+02\nwords = 3 V\n"
} -result {gain_db 66.5 slew_vus -1.5e+02}

test deck-figure-missing {a figure that was not printed fails with its name and source} -body {
    deck::figure {gain_db 66.5} slew_vus ota_gain
} -returnCodes error -result "deck: ota_gain printed no slew_vus"

set runs [makeDirectory deck_runs]

proc divider {top} {
    return "divider\nv1 a 0 $top\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half_v = \$&v(b)\"\n.endc\n.end\n"
}

test deck-parallel {two runs started together each give their own figure} -body {
    set first [deck::start [file join $runs first] [divider 2]]
    set second [deck::start [file join $runs second] [divider 4]]
    list [deck::figures [deck::finish [file join $runs second] $second]] \
        [deck::figures [deck::finish [file join $runs first] $first]]
} -result {{half_v 2} {half_v 1}}

test deck-run-error {a deck that ngspice can't read fails with its folder} -body {
    deck::run [file join $runs broken] "broken\nv1 a 0 1\nq1 a b\n.op\n.end\n"
} -returnCodes error -match glob -result "deck: ngspice * in */deck_runs/broken*"

cleanupTests
