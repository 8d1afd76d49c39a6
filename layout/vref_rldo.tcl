snap internal

proc u {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {level x y} {
    set half [expr {$level == 3 ? 0.17 : 0.16}]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] \
        [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc pin {net layer x0 y0 x1 y1} {
    global ports
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

proc measure {bounds layer} {
    select clear
    box values {*}$bounds
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

# cells
#
# Nets that several channels share run on vertical metal4 at the left edge,
# where the ports are labelled. Every row of devices starts at the same x
# to the right of this spine.
proc begin {cell cell_ports cell_spine} {
    global ports spine spine_x span ceiling start
    load $cell
    set ports $cell_ports
    set spine $cell_spine
    set ceiling 0
    set span [dict create]
    set spine_x [dict create]
    set x 1
    dict for {net width} $spine {
        dict set spine_x $net [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + 1.5}]
    }
    set start [expr {$x + 3}]
}

proc finish {} {
    global span spine spine_x ports
    dict for {net levels} $span {
        set x [dict get $spine_x $net]
        set half [expr {[dict get $spine $net] / 2.0}]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        rect m4 [expr {$x - $half}] [expr {$low - 0.5}] [expr {$x + $half}] [expr {$high + 0.5}]
        if {$net in $ports} {
            pin $net m4 [expr {$x - $half}] [expr {$high - 0.5}] [expr {$x + $half}] [expr {$high + 0.5}]
        }
    }
}

# device placement
#
# A device is one gencell with its guard ring's lower left contact line at
# x y. With several fingers, source contacts carry metal1 on their upper
# part and drain contacts on their lower part, so a horizontal strap across
# each part joins every finger of that terminal and no other. A single
# finger keeps its source and drain columns, and its gate strap runs out to
# the right of the drain so that three drops fit beside each other.
proc place {name type x y width length fingers} {
    global device ceiling device_gap
    box values [u $x] [u $y] [u $x] [u $y]
    set cover [expr {$fingers == 1 ? {viasrc 100 viadrn 100} : {viasrc -30 viadrn +30}}]
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name \
        w [expr {double($width) / $fingers}] l $length nf $fingers \
        topc 1 botc 0 {*}$cover viagate 100 viagb 100
    select cell $name
    set bounds [box values]
    set diff [expr {$type eq "nfet" ? "mvndiff" : "mvpdiff"}]
    lassign [measure $bounds $diff] left bottom right top
    lassign [measure $bounds pc] - contact_bottom - contact_top
    set gate [expr {($contact_bottom + $contact_top) / 2}]

    if {$fingers == 1} {
        lassign [measure $bounds ${diff}c] column_left - column_right
        set middle [expr {($bottom + $top) / 2}]
        rect m1 $left [expr {$gate - 0.115}] [expr {$right + 0.61}] [expr {$gate + 0.115}]
        set device($name) [dict create fingers 1 ring $x B $y \
            S [list [expr {$column_left + 0.085}] $middle] \
            D [list [expr {$column_right - 0.085}] $middle] \
            G [list [expr {$right + 0.45}] $gate]]
    } else {
        # straps stay under 3 um to keep clear of the wide-metal spacing
        set strap [expr {min(0.3 * ($top - $bottom - 0.12), 2.8)}]
        rect m1 $left [expr {$top - 0.145 - $strap}] $right [expr {$top - 0.145}]
        rect m1 $left [expr {$bottom + 0.145}] $right [expr {$bottom + 0.145 + $strap}]
        rect m1 $left [expr {$gate - 0.115}] $right [expr {$gate + 0.115}]
        set device($name) [dict create fingers $fingers left $left right $right ring $x slot 0 \
            B $y G $gate S [expr {$top - 0.145 - $strap / 2}] D [expr {$bottom + 0.145 + $strap / 2}]]
    }
    set ceiling [expr {max($ceiling, [lindex $bounds 3] / 200.0)}]
    return [expr {[lindex $bounds 2] / 200.0 + $device_gap + $x - [lindex $bounds 0] / 200.0}]
}

# routing channels
#
# Each row has a channel of metal3 tracks below it, the first one on the
# ring line as the row's body rail. Terminals drop to their track on metal2.
proc channel {floor nets} {
    global tracks reach
    set tracks [dict create]
    set reach [dict create]
    set level [expr {$floor + 1.0 + 1.2 * ([llength $nets] - 1)}]
    foreach net $nets {
        dict set tracks $net $level
        set level [expr {$level - 1.2}]
    }
    return [dict get $tracks [lindex $nets 0]]
}

proc drop {net x args} {
    global tracks reach
    set level [dict get $tracks $net]
    set highest $level
    foreach y $args {
        via 1 $x $y
        set highest [expr {max($highest, $y)}]
    }
    rect m2 [expr {$x - 0.15}] $level [expr {$x + 0.15}] $highest
    via 2 $x $level
    dict lappend reach $net $x
}

# several fingers: one drop for each slot of 0.55 um along the device
proc hook {name terminals net} {
    global device
    if {[dict get $device($name) fingers] == 1} {
        foreach terminal $terminals {
            drop $net {*}[dict get $device($name) $terminal]
        }
        return
    }
    set slot [dict get $device($name) slot]
    dict set device($name) slot [expr {$slot + 1}]
    set x [expr {[dict get $device($name) left] + 0.35 + 0.55 * $slot}]
    if {$x > [dict get $device($name) right] - 0.3} {
        error "$name is too narrow for another drop"
    }
    drop $net $x {*}[lmap terminal $terminals {dict get $device($name) $terminal}]
}

proc body {name net} {
    global device
    drop $net [dict get $device($name) ring] [dict get $device($name) B]
}

proc close_channel {} {
    global tracks reach spine spine_x span ports
    dict for {net places} $reach {
        set y [dict get $tracks $net]
        set low [tcl::mathfunc::min {*}$places]
        set high [tcl::mathfunc::max {*}$places]
        set half [expr {$net in {VRECT VSS} ? 0.4 : 0.25}]
        if {[dict exists $spine $net]} {
            set low [dict get $spine_x $net]
            via 3 $low $y
            dict lappend span $net $y
        } elseif {$net in $ports} {
            set low 0.3
            pin $net m3 0 [expr {$y - $half}] 1 [expr {$y + $half}]
        }
        rect m3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
    }
}

set device_gap 2.5

# vref_rldo_core

begin vref_rldo_core {VRECT VSS VREF VFB VFILT NOD VSET G BN VCAS ENR SA SAF F} \
    {VRECT 2 VSS 2 VREF 2 G 1 SA 1 FC 1 O1 1 O2 1 O3 1 TAIL 1 VFB 1 VFILT 1 VSET 1}
cellname delete (UNNAMED)

# compensation capacitor
#
# Bottom plates are merged on metal3 and go to VSS on the left, top plates
# join a metal4 bus above the array that runs to the VSET line, which is the
# last of the spine for that reason.
set cc_units 14
set cc_columns 7
set cc_side 30
set cc_pitch [expr {$cc_side + 4}]
for {set unit 0} {$unit < $cc_units} {incr unit} {
    set x [expr {$start + ($unit % $cc_columns) * $cc_pitch}]
    set y [expr {($unit / $cc_columns) * $cc_pitch}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC$unit w $cc_side l $cc_side
    select cell CC$unit
    set bounds [box values]
    set ceiling [expr {max($ceiling, [lindex $bounds 3] / 200.0)}]
    set plate($unit) [measure $bounds mimcc]
}
set cc_right [expr {$start + $cc_columns * $cc_pitch - 4}]
rect m3 $start 0 $cc_right $ceiling
foreach level [list 12 [expr {$ceiling - 12}]] {
    rect m3 [dict get $spine_x VSS] [expr {$level - 1.5}] $start [expr {$level + 1.5}]
    via 3 [dict get $spine_x VSS] $level
    dict lappend span VSS $level
}
set bus [expr {$ceiling + 2}]
for {set unit 0} {$unit < $cc_units} {incr unit} {
    lassign $plate($unit) left bottom right top
    set middle [expr {($left + $right) / 2}]
    rect m4 [expr {$middle - 2}] [expr {$top - 2}] [expr {$middle + 2}] $bus
}
rect m4 [dict get $spine_x VSET] [expr {$bus - 1}] $cc_right [expr {$bus + 1}]
dict lappend span VSET $bus
set ceiling [expr {$bus + 1}]

# ota, lower half of the input quad and the tail
#
# The input pair is a cross-coupled quad, M1 upper left and lower right,
# with a dummy of the same finger at each end of both rows.
set pair_w 50; set pair_l 2; set pair_nf 5
set dummy_w [expr {$pair_w / $pair_nf}]
set base [channel $ceiling {VSS O1 O2 VFB VFILT TAIL NOD}]
set x $start
set x [place DUM0 nfet $x $base $dummy_w $pair_l 1]
hook DUM0 {G S D} VSS; body DUM0 VSS
set x [place M2B nfet $x $base $pair_w $pair_l $pair_nf]
hook M2B G VFILT; hook M2B S TAIL; hook M2B D O2; body M2B VSS
set x [place M1B nfet $x $base $pair_w $pair_l $pair_nf]
hook M1B G VFB; hook M1B S TAIL; hook M1B D O1; body M1B VSS
set x [place DUM1 nfet $x $base $dummy_w $pair_l 1]
hook DUM1 {G S D} VSS; body DUM1 VSS
set x [expr {$x + 4}]
set x [place MT nfet $x $base 12 4 2]
hook MT G NOD; hook MT D TAIL; hook MT S VSS; body MT VSS
close_channel

# ota, upper half of the quad and the output mirror
set base [channel [expr {$ceiling + 1}] {VSS O1 O2 O3 VSET VFB VFILT TAIL}]
set x $start
set x [place DUM2 nfet $x $base $dummy_w $pair_l 1]
hook DUM2 {G S D} VSS; body DUM2 VSS
set x [place M1A nfet $x $base $pair_w $pair_l $pair_nf]
hook M1A G VFB; hook M1A S TAIL; hook M1A D O1; body M1A VSS
set x [place M2A nfet $x $base $pair_w $pair_l $pair_nf]
hook M2A G VFILT; hook M2A S TAIL; hook M2A D O2; body M2A VSS
set x [place DUM3 nfet $x $base $dummy_w $pair_l 1]
hook DUM3 {G S D} VSS; body DUM3 VSS
set x [expr {$x + 4}]
foreach {unit drain} {M7A O3 M8A VSET M8B VSET M7B O3} {
    set x [place $unit nfet $x $base 10 10 1]
    hook $unit G O3; hook $unit D $drain; hook $unit S VSS; body $unit VSS
}
close_channel

# fold, sense sinks and switch
set base [channel [expr {$ceiling + 1}] {VSS FC ENR F G VCAS BN SA SAF}]
set x $start
set x [place MSW nfet $x $base 40 0.5 4]
hook MSW D FC; hook MSW G ENR; hook MSW S F; body MSW VSS
set x [place MF nfet $x $base 100 0.5 10]
hook MF D G; hook MF G VCAS; hook MF S F; body MF VSS
set x [place MSK0 nfet $x $base 110 2 11]
hook MSK0 D F; hook MSK0 G BN; hook MSK0 S VSS; body MSK0 VSS
set x [place MSK1 nfet $x $base 100 2 10]
hook MSK1 {G D} SA; hook MSK1 S VSS; body MSK1 VSS
set x [place MSK2 nfet $x $base 200 2 20]
hook MSK2 D F; hook MSK2 G SAF; hook MSK2 S VSS; body MSK2 VSS
close_channel

# ota loads and output mirror, each pair as ABBA
set base [channel [expr {$ceiling + 1}] {VRECT O1 O2 O3 VSET}]
set x $start
foreach {unit drain} {M3A O1 M4A O2 M4B O2 M3B O1} {
    set x [place $unit pfet $x $base 40 10 4]
    hook $unit {G D} $drain; hook $unit S VRECT; body $unit VRECT
}
set x [expr {$x + 4}]
foreach {unit gate drain} {M5A O1 O3 M6A O2 VSET M6B O2 VSET M5B O1 O3} {
    set x [place $unit pfet $x $base 20 10 2]
    hook $unit G $gate; hook $unit D $drain; hook $unit S VRECT; body $unit VRECT
}
close_channel

# pass-gate diode, sense copy and control device
set base [channel [expr {$ceiling + 1}] {VRECT G SA VSET FC VREF}]
set x $start
set x [place MD pfet $x $base 200 2 10]
hook MD {G D} G; hook MD S VRECT; body MD VRECT
set x [place MS pfet $x $base 97 2 5]
hook MS G G; hook MS D SA; hook MS S VRECT; body MS VRECT

# MC's ring is its own n-well and goes to VREF, its source
set x [place MC pfet $x $base 400 0.5 40]
hook MC G VSET; hook MC D FC; hook MC S VREF; body MC VREF
close_channel

# pass device in rows, every drain finger on the VREF strap
set mp_units 10
set mp_per_row 4
for {set unit 0} {$unit < $mp_units} {incr unit} {
    if {$unit % $mp_per_row == 0} {
        if {$unit > 0} {close_channel}
        set base [channel [expr {$ceiling + 1}] {VRECT G VREF}]
        set x $start
    }
    set x [place MP$unit pfet $x $base 400 2.5 20]
    hook MP$unit G G; hook MP$unit D VREF; hook MP$unit S VRECT; body MP$unit VRECT
}
close_channel
finish

# vref_rldo_aux
#
# Capacitor rows stand 1.45 um above their channel, clear of the 1.2 and
# 1.34 um that the kit asks between a MIM and other metal3. The VSS bottom
# plates are merged on metal3 and reach the spine on metal3, each top plate
# drops on metal4 to its track, and a unit whose bottom plate is not VSS
# drops it from the generator's via3 column at its right edge.
proc capacitors {units} {
    global start tracks ceiling span spine_x
    set y [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1.7}]
    set x $start
    set sheet {}
    set heights {}
    foreach {name top_net bottom_net width length} $units {
        box values [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
        select cell $name
        set bounds [box values]
        lassign [measure $bounds mimcc] left bottom right top
        plate $top_net [expr {($left + $right) / 2}] [expr {$bottom + 2}] 2
        if {$bottom_net eq "VSS"} {
            lappend sheet [lindex $bounds 0] [lindex $bounds 2]
            lappend heights [lindex $bounds 3]
        } else {
            lassign [measure $bounds via3] left - right -
            plate $bottom_net [expr {($left + $right) / 2}] [expr {$bottom + 2}] 1
        }
        set ceiling [expr {max($ceiling, [lindex $bounds 3] / 200.0)}]
        set x [expr {$x + $width + 4}]
    }
    set left [expr {[tcl::mathfunc::min {*}$sheet] / 200.0}]
    set right [expr {[tcl::mathfunc::max {*}$sheet] / 200.0}]
    set top [expr {[tcl::mathfunc::min {*}$heights] / 200.0}]
    set middle [expr {($y + $top) / 2}]
    rect m3 $left $y $right $top
    rect m3 [dict get $spine_x VSS] [expr {$middle - 1.5}] $left [expr {$middle + 1.5}]
    via 3 [dict get $spine_x VSS] $middle
    dict lappend span VSS $middle
}

proc plate {net x y width} {
    global tracks reach
    set level [dict get $tracks $net]
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$level - 0.3}] [expr {$x + $half}] $y
    via 3 $x $level
    dict lappend reach $net $x
}

# Resistors are gencells of equal units side by side in a guard ring,
# placed like the devices. Heads are listed from the left, bottom and top.
proc resistor {name type x y length units} {
    global heads ceiling device_gap
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name l $length nx $units viagb 100 viagt 100
    select cell $name
    set bounds [box values]
    lassign [measure $bounds xpc] left bottom right top
    set width [expr {[string match *0p69 $type] ? 0.69 : 0.35}]
    set pitch [expr {$units > 1 ? ($right - $left - $width) / ($units - 1) : 0}]
    set heads($name) {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend heads($name) [expr {$left + $width / 2 + $unit * $pitch}]
    }
    set heads($name,origin) [list $x $y]
    set heads($name,bottom) [expr {$bottom + 1.08}]
    set heads($name,top) [expr {$top - 1.08}]
    lassign [measure $bounds psc] - - - ring_top
    set heads($name,ring) [expr {$ring_top - 0.085}]
    set ceiling [expr {max($ceiling, [lindex $bounds 3] / 200.0)}]
    return [expr {[lindex $bounds 2] / 200.0 + $device_gap + $x - [lindex $bounds 0] / 200.0}]
}

proc body_ring {name net} {
    global heads
    drop $net {*}$heads($name,origin)
}

# two heads joined on a metal3 track at y, which may run on to the left edge
proc link {x0 x1 head y {left {}}} {
    foreach x [list $x0 $x1] {
        via 1 $x $head
        rect m2 [expr {$x - 0.15}] $head [expr {$x + 0.15}] $y
        via 2 $x $y
    }
    if {$left eq ""} {set left [expr {min($x0, $x1) - 0.3}]}
    rect m3 $left [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.25}]
}

# units in series, joined on metal1 at alternate ends. With an odd count the
# last end is at the top, and leaves on metal2 beside the body
proc series {name first last} {
    global heads tracks reach
    set places $heads($name)
    for {set unit 1} {$unit < [llength $places]} {incr unit} {
        set y $heads($name,[expr {$unit % 2 ? "top" : "bottom"}])
        rect m1 [lindex $places [expr {$unit - 1}]] [expr {$y - 0.2}] [lindex $places $unit] [expr {$y + 0.2}]
    }
    drop $first [lindex $places 0] $heads($name,bottom)
    if {[llength $places] % 2 == 0} {
        drop $last [lindex $places end] $heads($name,bottom)
        return
    }
    set x [lindex $places end]
    set y $heads($name,top)
    set side [expr {$x + 1.0}]
    set level [dict get $tracks $last]
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$side + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$side - 0.15}] $level [expr {$side + 0.15}] [expr {$y + 0.15}]
    via 2 $side $level
    dict lappend reach $last $side
}

begin vref_rldo_aux {VRECT VSS ENR ENRB VFILT IB_OTA VREF VFB NOD VSET G BN VCAS SA SAF} \
    {VSS 2 VRECT 2 VREF 2 SAF 1 BN 1 VCAS 1 LX 1 Z 1 NBD 1 VCASD 1 ENRB 1 NOD 1 GFL 1 VSET 1 LY 1 G 1 SBD 1}

# sense, sink and cascode filter capacitors, and the limiter's coupling
# capacitor from VREF to LX
channel 0 {SAF}
capacitors {CSA0 SAF VSS 30 27.55 CSA1 SAF VSS 30 27.55 CSA2 SAF VSS 30 27.55 CSA3 SAF VSS 30 27.55}
close_channel
channel [expr {$ceiling + 1}] {SAF BN}
capacitors {CSA4 SAF VSS 30 27.55 CSA5 SAF VSS 30 27.55 CBN0 BN VSS 30 17 CBN1 BN VSS 30 17}
close_channel
channel [expr {$ceiling + 1}] {VCAS VREF LX}
capacitors {CCAS0 VCAS VSS 30 17 CCAS1 VCAS VSS 30 17 CLX VREF LX 30 30}
close_channel

# feedback divider
#
# 40 units and a dummy at each end, all in one row and one orientation. The
# 7 units above VFB are spread among the 33 below it, each segment in series
# from left to right with joins at alternate ends, on metal3 tracks above
# and below the row. The dummies are tied to the guard ring at both ends.
set divider_units 40
set upper {2 8 14 20 25 31 37}
set chains {upper {} lower {}}
for {set unit 0} {$unit < $divider_units} {incr unit} {
    dict lappend chains [expr {$unit in $upper ? "upper" : "lower"}] [expr {$unit + 1}]
}
set joins {top {} bottom {}}
dict for {segment slots} $chains {
    for {set link 1} {$link < [llength $slots]} {incr link} {
        set side [expr {($link % 2) == ($segment eq "upper") ? "top" : "bottom"}]
        dict lappend joins $side [list [lindex $slots [expr {$link - 1}]] [lindex $slots $link]]
    }
}

# joins that overlap go on separate tracks, one slot apart is clear
set levels {}
dict for {side links} $joins {
    set ends {}
    set placed {}
    foreach link [lsort -integer -index 0 [lmap link $links {lsort -integer $link}]] {
        lassign $link low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $low} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        lappend placed [list $low $high $track]
    }
    dict set levels $side [llength $ends]
    dict set joins $side $placed
}

set base [channel [expr {$ceiling + 1}] {VSS VREF Z SA SAF NBD BN VCASD VCAS}]
set ring [expr {$base + 1.2 * ([dict get $levels bottom] + 1)}]
set x [resistor RD res_high_po_0p69 $start $ring 61 [expr {$divider_units + 2}]]
body_ring RD VSS
set slots $heads(RD)
dict for {side placed} $joins {
    set head $heads(RD,$side)
    set step [expr {$side eq "top" ? 1.2 : -1.2}]
    set edge [expr {$side eq "top" ? $heads(RD,ring) : $ring}]
    foreach link $placed {
        lassign $link low high track
        set y [expr {$edge + $step * ($track + 1)}]
        link [lindex $slots $low] [lindex $slots $high] $head $y
    }
}
set vfb [expr {$heads(RD,ring) + 1.2 * ([dict get $levels top] + 1)}]
link [lindex $slots [lindex [dict get $chains upper] end]] [lindex $slots [lindex [dict get $chains lower] 0]] \
    $heads(RD,top) $vfb 0
pin VFB m3 0 [expr {$vfb - 0.25}] 1 [expr {$vfb + 0.25}]
drop VREF [lindex $slots [lindex [dict get $chains upper] 0]] $heads(RD,bottom)
drop VSS [lindex $slots [lindex [dict get $chains lower] end]] $heads(RD,bottom)
foreach dummy [list 0 [expr {$divider_units + 1}]] {
    set x_dummy [lindex $slots $dummy]
    rect m1 [expr {$x_dummy - 0.15}] $ring [expr {$x_dummy + 0.15}] $heads(RD,bottom)
    rect m1 [expr {$x_dummy - 0.15}] $heads(RD,top) [expr {$x_dummy + 0.15}] $heads(RD,ring)
}
set ceiling [expr {max($ceiling, $vfb + 0.5)}]

# floor, sense filter, sink and cascode filter resistors
set x [resistor RZ res_high_po_0p35 $x $base 53.02 4]
series RZ Z VSS; body_ring RZ VSS
set x [resistor RSA res_high_po_0p35 $x $base 54.27 4]
series RSA SA SAF; body_ring RSA VSS
set x [resistor RBN res_xhigh_po_0p35 $x $base 88 1]
series RBN NBD BN; body_ring RBN VSS
set x [resistor RCAS res_xhigh_po_0p35 $x $base 70 1]
series RCAS VCASD VCAS; body_ring RCAS VSS
close_channel

# sink and cascode bias, tail reference and floor
set base [channel [expr {$ceiling + 1}] {VSS NBD BN ENRB VCASD NOD GFL Z VFILT VRECT VSET}]
set x $start
set x [place MB2 nfet $x $base 4 2 1]
hook MB2 {G D} NBD; hook MB2 S VSS; body MB2 VSS
set x [place MBNEN nfet $x $base 1 0.5 1]
hook MBNEN D BN; hook MBNEN G ENRB; hook MBNEN S VSS; body MBNEN VSS
set x [place MB4 nfet $x $base 0.5 6 1]
hook MB4 {G D} VCASD; hook MB4 S VSS; body MB4 VSS
set x [place MO2 nfet $x $base 4 4 1]
hook MO2 {G D} NOD; hook MO2 S VSS; body MO2 VSS
set x [place MFL1 nfet $x $base 4 2 1]
hook MFL1 {G D} GFL; hook MFL1 S Z; body MFL1 VSS
set x [place MFD nfet $x $base 1 10 1]
hook MFD D GFL; hook MFD G VFILT; hook MFD S VSS; body MFD VSS
set x [place MFLEN nfet $x $base 1 0.5 1]
hook MFLEN D GFL; hook MFLEN G ENRB; hook MFLEN S VSS; body MFLEN VSS
set x [place MFL2 nfet $x $base 8 2 1]
hook MFL2 D VRECT; hook MFL2 G GFL; hook MFL2 S VSET; body MFL2 VSS
close_channel

# limiter and enable pull-downs
set base [channel [expr {$ceiling + 1}] {VSS LX LY G ENRB VSET VREF SBD}]
set x $start
set x [place MLD nfet $x $base 8 2 1]
hook MLD {G D} LX; hook MLD S VSS; body MLD VSS
set x [place MLM nfet $x $base 48 2 6]
hook MLM D LY; hook MLM G LX; hook MLM S VSS; body MLM VSS
set x [place MLY nfet $x $base 0.7 0.5 1]
hook MLY {G D} LY; hook MLY S VSS; body MLY VSS
set x [place MLG nfet $x $base 35 0.5 5]
hook MLG D G; hook MLG G LY; hook MLG S VSS; body MLG VSS
set x [place MSB0 nfet $x $base 0.42 0.6 1]
hook MSB0 D SBD; hook MSB0 G LY; hook MSB0 S VSS; body MSB0 VSS
set x [place MLEN nfet $x $base 1 0.5 1]
hook MLEN D LY; hook MLEN G ENRB; hook MLEN S VSS; body MLEN VSS
set x [place MSETEN nfet $x $base 2 0.5 1]
hook MSETEN D VSET; hook MSETEN G ENRB; hook MSETEN S VSS; body MSETEN VSS
set x [place MPD nfet $x $base 2 2 1]
hook MPD D VREF; hook MPD G ENRB; hook MPD S VSS; body MPD VSS
close_channel

# mirrors of the ota line around their diode MO0, then the devices on VREF
# in their own wells: MC's replica, and the sense boost
set base [channel [expr {$ceiling + 1}] {VRECT IB_OTA NOD NBD VCASD GFL LY G ENR VREF VSET LX SBD SAF}]
set x $start
foreach {unit width fingers drain} {MLP 20 1 LY MB1 8 1 NBD MO1 4 1 NOD MO0 4 1 IB_OTA MB3 4 1 VCASD MFL0 8 2 GFL} {
    set x [place $unit pfet $x $base $width 4 $fingers]
    hook $unit D $drain; hook $unit G IB_OTA; hook $unit S VRECT; body $unit VRECT
}
set x [place MGEN pfet $x $base 4 0.5 1]
hook MGEN D G; hook MGEN G ENR; hook MGEN S VRECT; body MGEN VRECT
set x [place MLR pfet $x $base 16 0.5 2]
hook MLR D LX; hook MLR G VSET; hook MLR S VREF; body MLR VREF
set x [place MSB1 pfet $x $base 2 1 1]
hook MSB1 {G D} SBD; hook MSB1 S VREF; body MSB1 VREF
set x [place MSB2 pfet $x $base 8 1 4]
hook MSB2 D SAF; hook MSB2 G SBD; hook MSB2 S VREF; body MSB2 VREF
close_channel
finish

writeall force
foreach cell {vref_rldo_core vref_rldo_aux} {
    load $cell
    gds write $cell
}
quit -noprompt
