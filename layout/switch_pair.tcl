drc off
units microns
set schematic circuit/switch_pair.spice
set output build/gds/switch_pair.gds

# the kit's rules and its generators' offsets, in um
set rules [dict create]

# grid, contacts and vias
dict set rules grid             0.005  ;# manufacturing grid
dict set rules li               0.17   ;# local interconnect strips
dict set rules mcon             0.17   ;# mcon (mcon.1)
dict set rules mcon_side        0.03   ;# metal1 past mcon (met1.4)
dict set rules mcon_end         0.06   ;# metal1 past mcon at two ends (met1.5)
dict set rules via1             0.26   ;# via1 as magic draws it
dict set rules via2             0.28   ;# via2 as magic draws it
dict set rules via3             0.32   ;# via3 as magic draws it
dict set rules via_end          0.05   ;# metal past via1 and via2 at two ends

# wire widths
dict set rules metal1           0.23   ;# metal1 wires
dict set rules metal2           0.3    ;# metal2 tracks
dict set rules metal3           0.4    ;# metal3 wires and their pads on via2
dict set rules metal4           0.42   ;# metal4 wires and both pads on via3

# transistor generator, from the cell's origin at the centre of its guard ring
dict set rules finger_pitch     0.33   ;# finger pitch past the gate length
dict set rules gate_to_contact  0.145  ;# gate edge to diffusion contact centre
dict set rules gate_to_poly     0.275  ;# diffusion edge to poly contact centre
dict set rules ring_x           0.735  ;# outer gate edge to guard ring, nf > 1
dict set rules ring_y           0.785  ;# half a finger to guard ring, nf > 1
dict set rules single_ring_x    0.715  ;# gate edge to guard ring, nf = 1
dict set rules pmos_ring_y      0.655  ;# half the finger to guard ring, pmos, nf = 1
dict set rules nmos_ring_y      0.63   ;# half the finger to guard ring, nmos, nf = 1
dict set rules pmos_shift       0.18   ;# pmos diffusion below the centre, nf = 1
dict set rules nmos_shift       0.155  ;# nmos diffusion above the centre, nf = 1
dict set rules pmos_gate        0.14   ;# half the finger to the pmos gate contact, nf = 1
dict set rules nmos_gate        0.12   ;# half the finger to the nmos gate contact, nf = 1
dict set rules pmos_well        0.265  ;# n-well past a pmos guard ring
dict set rules nmos_implant     0.21   ;# implant past an nmos guard ring

# mim capacitor generator, from the cell's lower left corner
dict set rules mim_width        1.86   ;# cell past the capacitor's width
dict set rules mim_length       0.4    ;# cell past the capacitor's length
dict set rules mim_plate        0.395  ;# top plate's left edge
dict set rules mim_plate_end    0.005  ;# top plate's right edge past the width
dict set rules mim_bottom_strip 0.26   ;# cell's right edge to the bottom plate's metal4 centre

# deep n-well
dict set rules dnw_ring         0.4    ;# kit's n-well ring past the deep n-well (nwell.5a)
dict set rules dnw_tap          0.03   ;# kit's ring contacts past the deep n-well
dict set rules dnw_inside       1.33   ;# deep n-well edge to the implant edge inside

# spacings between devices
dict set rules nmos_gap         0.1    ;# nmos implant edges
dict set rules well_gap         1.4    ;# pmos wells on different nets (nwell.2a is 1.27)
dict set rules dnw_gap          0.6    ;# nmos implant edge to the deep n-well's ring

proc rule {name} {dict get $::rules $name}

# sizes from the schematic
set inside 0
set channel [open $schematic]
foreach line [split [read $channel] \n] {
    regsub {\$.*} $line {} line
    if {[regexp {^\.subckt switch_side } $line]} {set inside 1}
    if {[regexp {^\.ends} $line]} {set inside 0}
    if {$inside && [regexp {^x(\w+) .*(sky130_fd_pr__\w+)(.*)$} $line -> name model values]} {
        set nf 1
        regexp {\mw=(\S+)} $values -> w
        regexp {\ml=(\S+)} $values -> l
        regexp {\mnf=(\S+)} $values -> nf
        set device($name) [list $model $w $l $nf]
    }
}
close $channel

# drawing
proc grid {value} {
    set steps [expr {round(1 / [rule grid])}]
    expr {round($value * $steps) / double($steps)}
}
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc hwire {layer y x1 x2 width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vwire {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}
proc mcon {x y} {
    set side [expr {[rule mcon] / 2.0 + [rule mcon_side]}]
    set end [expr {[rule mcon] / 2.0 + [rule mcon_end]}]
    rect m1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    square mcon $x $y [rule mcon]
}
proc via1 {x y} {
    set side [expr {[rule via1] / 2.0}]
    set end [expr {$side + [rule via_end]}]
    rect m1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    rect m2 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    square via1 $x $y [rule via1]
}
proc via2 {x y} {
    set side [expr {[rule via2] / 2.0}]
    set end [expr {$side + [rule via_end]}]
    rect m2 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    square m3 $x $y [rule metal3]
    square via2 $x $y [rule via2]
}
proc via3 {x y} {
    square m3 $x $y [rule metal4]
    square m4 $x $y [rule metal4]
    square via3 $x $y [rule via3]
}

# a generator cell with its origin at x y
proc place {name generator parameters x y} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    set cell [instance list celldef $name]
    delete
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# one transistor: row 1 is pmos with its gate contact on top and its bottom at edge,
# row 2 nmos with its gate contact below and its top at edge
proc mos {name row edge left} {
    global device geometry
    lassign $device($name) model w l nf
    set finger [expr {$w / $nf}]
    set parameters [list w $finger l $l nf $nf]
    set pitch [expr {$l + [rule finger_pitch]}]
    if {$nf > 1} {
        set ringx [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 + [rule ring_x]}]
        set ringy [expr {$finger / 2.0 + [rule ring_y]}]
        set low [expr {-$finger / 2.0}]
        set gate 0
    } elseif {$row == 1} {
        lappend parameters topc 1 botc 0
        set ringx [expr {$l / 2.0 + [rule single_ring_x]}]
        set ringy [expr {$finger / 2.0 + [rule pmos_ring_y]}]
        set low [expr {-$finger / 2.0 - [rule pmos_shift]}]
        set gate [expr {$finger / 2.0 + [rule pmos_gate]}]
    } else {
        lappend parameters topc 0 botc 1
        set ringx [expr {$l / 2.0 + [rule single_ring_x]}]
        set ringy [expr {$finger / 2.0 + [rule nmos_ring_y]}]
        set low [expr {-$finger / 2.0 + [rule nmos_shift]}]
        set gate [expr {-$finger / 2.0 - [rule nmos_gate]}]
    }
    set outer [expr {$row == 1 ? [rule pmos_well] : [rule nmos_implant]}]
    set x [expr {$left + $ringx + $outer}]
    set y [expr {$row == 1 ? $edge + $ringy + $outer : $edge - $ringy - $outer}]
    place $name $model $parameters $x $y
    set side [expr {$l / 2.0 + [rule gate_to_contact]}]
    set geometry($name) [dict create x $x y $y ring $ringx \
        x1 [expr {$x - $ringx - $outer}] x2 [expr {$x + $ringx + $outer}] \
        y1 [expr {$y - $ringy - $outer}] y2 [expr {$y + $ringy + $outer}] \
        low [expr {$y + $low}] high [expr {$y + $low + $finger}] gate [expr {$y + $gate}] \
        left [expr {$x - $side}] right [expr {$x + $side}] l $l pitch $pitch finger $finger nf $nf]
    return [get $name x2]
}
proc get {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# the body tied to the source with local interconnect across to the guard ring
proc tie {name side} {
    set x [get $name $side]
    set ring [expr {[get $name x] + ($side eq "left" ? -1 : 1) * [get $name ring]}]
    set y [expr {([get $name low] + [get $name high]) / 2.0}]
    set half [expr {[rule li] / 2.0}]
    rect li $x [expr {$y - $half}] $ring [expr {$y + $half}]
}

# channels: each net keeps one metal2 track at a level of a channel
proc level {channel number} {
    global base
    switch $channel {
        bottom {return [expr {2.3 - 0.6 * $number}]}
        middle {return [expr {$base(middle) + 0.5 + (5 - $number) * 0.825}]}
        top {return [expr {$base(top) + 0.5 + ($number - 1) * 0.6}]}
    }
}
proc track {channel net x} {
    global tracks levels
    dict lappend tracks $channel,$net $x
    return [level $channel [dict get $levels $channel $net]]
}
# metal1 from a device terminal to its net's track
proc pin {channel net x y} {
    set level [track $channel $net $x]
    vwire m1 $x $y $level [rule metal1]
    via1 $x $level
}
# metal3 between two tracks, or from a track to a height
proc link {net x channel1 channel2} {
    set y1 [track $channel1 $net $x]
    set y2 [track $channel2 $net $x]
    vwire m3 $x $y1 $y2 [rule metal3]
    via2 $x $y1
    via2 $x $y2
}
proc rise {net x channel y} {
    set level [track $channel $net $x]
    vwire m3 $x $level $y [rule metal3]
    via2 $x $level
}

# mim capacitor; its top plate reaches down on metal4 to a via at tongue
proc mim {name x1 y1} {
    global device capacitor
    lassign $device($name) model w l
    set x2 [expr {$x1 + $w + [rule mim_width]}]
    set y2 [expr {$y1 + $l + [rule mim_length]}]
    place $name $model [list w $w l $l] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    set capacitor($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        plate1 [expr {$x1 + [rule mim_plate]}] plate2 [expr {$x1 + $w + [rule mim_plate_end]}]]
}
proc plate {name key} {
    global capacitor
    return [dict get $capacitor($name) $key]
}
proc tongue {name x} {
    set y [expr {[plate $name y1] - 1.5}]
    vwire m4 $x $y [expr {[plate $name y1] + 0.6}] [rule metal4]
    via3 $x $y
    return $y
}

set levels {
    bottom {g 1 late 1 phi1b 2 phi1 3}
    middle {vdd 1 t 2 p 2 kick 2 b 3 d 3 g 4 late 4 vss 5}
    top {g 1 p 2 phi1b 2 phi1 3}
}
set shared {phi1 phi1b vdd vss}
set tracks {}

load switch_side

# row 2, nmos, from the outer edge to the axis
set row2 0
foreach name {mn7 mn4 mn8 mn5 mn6 kickn laten latecanceln} {
    lassign $device($name) model w l nf
    set row2 [expr {max($row2, $w / $nf)}]
}
set base(row2) [expr {2.3 + $row2 + 1.0}]
set base(middle) $base(row2)
# wells of one net touch; nmos guard rings keep their taps apart
proc next {name gap} {expr {[get $name x2] + $gap}}
mos mn7 2 $base(row2) 0.5
mos mn4 2 $base(row2) [next mn7 [rule nmos_gap]]
mos mn8 2 $base(row2) [next mn4 [rule nmos_gap]]

# mn5 in an isolated p-well of its own, in a deep n-well on vdd
set well [next mn8 [rule dnw_gap]]
set inner [expr {$base(row2) - [rule dnw_ring] - [rule dnw_inside]}]
mos mn5 2 $inner [expr {$well + [rule dnw_ring] + [rule dnw_inside]}]
set dnw [list [expr {$well + [rule dnw_ring]}] [expr {[get mn5 y1] - [rule dnw_inside]}] \
    [expr {[get mn5 x2] + [rule dnw_inside]}] [expr {$base(row2) - [rule dnw_ring]}]]
box values {*}[lmap value $dnw {format %sum [grid $value]}]
# the kit's procedure reads the box in internal units
units internal
sky130::deep_nwell_draw
units microns
mos mn6 2 $base(row2) [expr {[lindex $dnw 2] + [rule dnw_ring] + [rule dnw_gap]}]
mos kickn 2 $base(row2) [next mn6 [rule nmos_gap]]
mos laten 2 $base(row2) [next kickn [rule nmos_gap]]

# row 1, pmos: wells on t, on p, then on vdd
set base(row1) [expr {$base(row2) + 4.3}]
mos mp5 1 $base(row1) 0.5
mos mp2 1 $base(row1) [next mp5 0]
mos mp1 1 $base(row1) [next mp2 0]
mos mp4 1 $base(row1) [next mp1 [rule well_gap]]
mos mp3 1 $base(row1) [next mp4 [rule well_gap]]
mos mp6 1 $base(row1) [next mp3 0]
mos kickp 1 $base(row1) [next mp6 0]
mos latep 1 $base(row1) [next kickp 0]
mos latecancelp 1 $base(row1) [next latep 0]
# latecanceln's right strip under latecancelp's left one, so that their pins to late join
set reach [expr {[rule nmos_implant] + [rule single_ring_x] + [rule gate_to_contact]}]
mos latecanceln 2 $base(row2) [expr {[get latecancelp left] - [lindex $device(latecanceln) 2] - $reach}]
set base(top) 0
foreach name {mp5 mp2 mp1 mp4 mp3 mp6 kickp latep latecancelp} {
    set base(top) [expr {max($base(top), [get $name y2])}]
}

# body ties
foreach {name side} {
    mn8 right mn6 right kickn right laten right mn5 right
    mp5 left mp2 left mp1 left mp4 right mp3 left mp6 left kickp left latep left
} {
    tie $name $side
}
# mn7 and mn4 reach vss through the guard ring of mn8
foreach {name other} {mn7 mn4 mn4 mn8} {
    set y [expr {$base(row2) - [rule nmos_implant]}]
    set half [expr {[rule li] / 2.0}]
    rect li [expr {[get $name x] + [get $name ring]}] [expr {$y - $half}] [expr {[get $other x] - [get $other ring]}] [expr {$y + $half}]
}

# terminals: left, right and gate nets
foreach {name left right gate} {
    mn4 {} b g
    mn8 b vss late
    mn5 g d {}
    mn6 d vss phi1b
    kickn kick vss phi1
    laten late vss phi1
    mp5 t vdd g
    mp2 t g p
    mp1 t p g
    mp4 b p phi1b
    mp3 vdd d phi1b
    mp6 vdd p phi1
    kickp vdd kick phi1
    latep vdd late phi1
    latecancelp late late phi1b
    latecanceln late late phi1b
} {
    if {[string match *pfet* [lindex $device($name) 0]]} {
        set strip [get $name low]
        set gatechannel top
    } else {
        set strip [get $name high]
        set gatechannel bottom
    }
    foreach net [list $left $right] side {left right} {
        if {$net ne ""} {pin middle $net [get $name $side] $strip}
    }
    if {$gate ne ""} {pin $gatechannel $gate [get $name x] [get $name gate]}
}

# mn7: gate contacts alternate above and below, and the input and output
# join its drains and sources on metal2
set x [get mn7 x]
set pitch [get mn7 pitch]
set span [expr {1.5 * $pitch + [rule mcon] / 2.0 + [rule mcon_end]}]
set above [expr {[get mn7 high] + [rule gate_to_poly]}]
set below [expr {[get mn7 low] - [rule gate_to_poly]}]
foreach y [list $above $below] {
    hwire m1 $y [expr {$x - $span}] [expr {$x + $span}] [rule metal1]
}
pin middle g [expr {$x + 0.5 * $pitch}] $above
pin bottom g [expr {$x - 0.5 * $pitch}] $below
set top [get mn7 high]
set drains [list [expr {$top - 4.4}] [expr {$top - 0.2}]]
set sources [list [get mn7 low] [expr {$top - 5.0}]]
set end [expr {[rule via1] / 2.0 + [rule via_end]}]
rect m2 0 [lindex $drains 0] [expr {[get mn4 left] + $end}] [lindex $drains 1]
rect m2 0 [lindex $sources 0] [expr {$x + 2 * $pitch + $end}] [lindex $sources 1]
for {set finger 0} {$finger <= [get mn7 nf]} {incr finger} {
    set strip [expr {$x + ($finger - [get mn7 nf] / 2.0) * $pitch}]
    set range [expr {$finger % 2 ? $drains : $sources}]
    for {set y [expr {[lindex $range 0] + 0.4}]} {$y < [lindex $range 1] - 0.3} {set y [expr {$y + 0.8}]} {
        via1 $strip $y
    }
}
for {set y [expr {max([lindex $drains 0], [get mn4 low]) + 0.4}]} {$y < min([lindex $drains 1], [get mn4 high]) - 0.3} {set y [expr {$y + 0.8}]} {
    via1 [get mn4 left] $y
}

# mn5: gate to the deep n-well's ring (vdd), and that ring up to vdd
set ring [expr {[lindex $dnw 1] - [rule dnw_tap]}]
vwire m1 [get mn5 x] [get mn5 gate] $ring [rule metal1]
mcon [get mn5 x] $ring
set ring [expr {[lindex $dnw 3] + [rule dnw_tap]}]
mcon [get mp3 left] $ring
pin middle vdd [get mp3 left] $ring

# capacitors above the top channel: c4 and c5, the hold capacitors, then c3
set capacitors [expr {[level top 3] + 1.6}]
set kickline [expr {[get mp6 right] + 0.9}]
lassign $device(c4) model w
mim c4 [expr {$kickline + 0.35 - ($w + [rule mim_width])}] $capacitors
mim c5 [expr {[plate c4 x2] + 1.5}] $capacitors
set pline [expr {([get mp1 x2] + [get mp4 x1]) / 2.0}]
set bline [expr {$pline - 1.1}]

# hold capacitors in a row above: latehold clear of the line of b, kickhold
# with its top plate over the metal4 strip on the bottom plate of c4
set holds [expr {[plate c4 y2] + 1.5}]
mim latehold [expr {$bline + 1.6}] $holds
set strip [expr {[plate c4 x2] - [rule mim_bottom_strip]}]
mim kickhold [expr {$strip - 1.7}] $holds
vwire m4 $strip [expr {[plate c4 y2] - 0.3}] [expr {$holds + 0.6}] [rule metal4]
rect m3 [plate latehold x2] [expr {$holds + 0.5}] [plate kickhold x1] [expr {$holds + 1.5}]
set x [expr {[plate latehold x1] + 0.3}]
rise vss $x middle [expr {$holds + 0.5}]
rise late [expr {$x + 0.8}] bottom [tongue latehold [expr {$x + 0.8}]]
mim c3 0.3 [expr {[plate kickhold y2] + 1.5}]

# links between channels and to the plates
link g [expr {[get mn7 x1] + 0.7}] bottom middle
link g [expr {([get mp5 right] + [get mp2 left]) / 2.0}] middle top
link p $pline top middle
rise t [expr {[get mp2 x] + 0.9}] middle [tongue c3 [expr {[get mp2 x] + 0.9}]]
rise b $bline middle [expr {[plate c3 y1] + 0.5}]
set x [expr {[plate c4 plate1] + 0.25}]
rise p $x middle [tongue c4 $x]
rise kick $kickline middle [expr {[plate c4 y1] + 0.5}]
set x [expr {[plate c5 plate1] + 0.25}]
rise d $x middle [tongue c5 $x]
rise phi1 [expr {[plate c5 x2] - 0.35}] top [expr {[plate c5 y1] + 0.5}]
set x [expr {max([get latecancelp x2], [get latecanceln x2])}]
link late [expr {$x + 0.4}] bottom middle
link phi1 [expr {$x + 1.2}] bottom top
link phi1b [expr {$x + 2.0}] bottom top

# tracks; the shared nets run to the axis
set end [expr {[rule via2] / 2.0 + [rule via_end]}]
set axis [grid [expr {max([plate c3 x2] + 1.5, $x + 2.6)}]]
dict for {key xs} $tracks {
    lassign [split $key ,] channel net
    set y [level $channel [dict get $levels $channel $net]]
    set x2 [expr {$net in $shared ? $axis : [tcl::mathfunc::max {*}$xs] + $end}]
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - $end}] $x2 [rule metal2]
}

# the pair, mirrored about the axis
load switch_pair
box values 0um 0um 0um 0um
getcell switch_side child 0 0 parent 0 0
identify xleft
getcell switch_side h child 0 0 parent [expr {2 * $axis}]um 0um
identify xright

# labels on small patches of the metal under them
proc tag {text layer x y} {
    square $layer $x $y 0.3
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $text c $layer
}
set in [expr {([lindex $drains 0] + [lindex $drains 1]) / 2.0}]
set out [expr {([lindex $sources 0] + [lindex $sources 1]) / 2.0}]
foreach {port x y} [list inp 0.2 $in sp 0.2 $out inn [expr {2 * $axis - 0.2}] $in sn [expr {2 * $axis - 0.2}] $out] {
    tag $port m2 $x $y
}
foreach {port channel} {phi1 top phi1b top vdd middle vss middle} {
    tag $port m2 [expr {$axis - 0.3}] [level $channel [dict get $levels $channel $port]]
}
foreach net {t g p b d kick late} {
    set key middle,$net
    set x [expr {[tcl::mathfunc::min {*}[dict get $tracks $key]] + 0.3}]
    set y [level middle [dict get $levels middle $net]]
    tag xleft_$net m2 $x $y
    tag xright_$net m2 [expr {2 * $axis - $x}] $y
}

file mkdir [file dirname $output]
gds write $output
puts "wrote $output, [expr {2 * $axis}] um wide"
quit -noprompt
