snap internal
load vref_rldo_core
cellname delete (UNNAMED)

set ports {VRECT VSS VREF VFB VFILT NOD VSET G BN VCAS ENR SA SAF F}

# nets that several channels share run on vertical metal4 at the left edge,
# VSET last because its capacitor bus leaves the spine to the right
set spine {VRECT 2 VSS 2 VREF 2 G 1 SA 1 FC 1 O1 1 O2 1 O3 1 TAIL 1 VFB 1 VFILT 1 VSET 1}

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

# device placement
#
# A device is one gencell with its guard ring's lower left contact line at
# x y. Source contacts carry metal1 on their upper part and drain contacts on
# their lower part, so a horizontal strap across each part joins every finger
# of that terminal and no other. Gate contacts are on top only.
proc place {name type x y width length fingers} {
    global device ceiling device_gap
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name \
        w [expr {double($width) / $fingers}] l $length nf $fingers \
        topc 1 botc 0 viasrc -30 viadrn +30 viagate 100 viagb 100
    select cell $name
    set bounds [box values]
    lassign [measure $bounds [expr {$type eq "nfet" ? "mvndiff" : "mvpdiff"}]] left bottom right top
    lassign [measure $bounds pc] - contact_bottom - contact_top

    # straps stay under 3 um to keep clear of the wide-metal spacing
    set strap [expr {min(0.3 * ($top - $bottom - 0.12), 2.8)}]
    set gate [expr {($contact_bottom + $contact_top) / 2}]
    rect m1 $left [expr {$top - 0.145 - $strap}] $right [expr {$top - 0.145}]
    rect m1 $left [expr {$bottom + 0.145}] $right [expr {$bottom + 0.145 + $strap}]
    rect m1 $left [expr {$gate - 0.115}] $right [expr {$gate + 0.115}]

    set device($name) [dict create left $left right $right ring $x slot 0 B $y G $gate \
        S [expr {$top - 0.145 - $strap / 2}] D [expr {$bottom + 0.145 + $strap / 2}]]
    set ceiling [expr {max($ceiling, [lindex $bounds 3] / 200.0)}]
    return [expr {[lindex $bounds 2] / 200.0 + $device_gap + $x - [lindex $bounds 0] / 200.0}]
}

# routing channels
#
# Each row of devices has a channel of metal3 tracks below it, the first one
# on the ring line as the row's body rail. Terminals drop to their track on
# metal2, one slot of 0.55 um for each drop along the device.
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

proc hook {name terminals net} {
    global device tracks reach
    set slot [dict get $device($name) slot]
    dict set device($name) slot [expr {$slot + 1}]
    set x [expr {[dict get $device($name) left] + 0.35 + 0.55 * $slot}]
    if {$x > [dict get $device($name) right] - 0.3} {
        error "$name is too narrow for another drop"
    }
    set level [dict get $tracks $net]
    set highest $level
    foreach terminal $terminals {
        set y [dict get $device($name) $terminal]
        via 1 $x $y
        set highest [expr {max($highest, $y)}]
    }
    rect m2 [expr {$x - 0.15}] $level [expr {$x + 0.15}] $highest
    via 2 $x $level
    dict lappend reach $net $x
}

proc body {name net} {
    global device tracks reach
    set x [expr {[dict get $device($name) ring] + 0.35}]
    set y [dict get $device($name) B]
    set level [dict get $tracks $net]
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] $level [expr {$x + 0.15}] $y
    via 2 $x $level
    dict lappend reach $net $x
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
set ceiling 0
set span [dict create]
set spine_x [dict create]
set x 1
dict for {net width} $spine {
    dict set spine_x $net [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 1.5}]
}
set start [expr {$x + 3}]

# compensation capacitor
#
# Bottom plates are merged on metal3 and go to VSS on the left, top plates
# join a metal4 bus above the array that runs to the VSET line.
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
set x [place MT nfet $x $base 24 4 2]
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
set msw_w 40; set msw_l 0.5; set msw_nf 4
set x [place MSW nfet $x $base $msw_w $msw_l $msw_nf]
hook MSW D FC; hook MSW G ENR; hook MSW S F; body MSW VSS
set mf_w 100; set mf_l 0.5; set mf_nf 10
set x [place MF nfet $x $base $mf_w $mf_l $mf_nf]
hook MF D G; hook MF G VCAS; hook MF S F; body MF VSS
set msk0_w 110; set msk0_l 2; set msk0_nf 11
set x [place MSK0 nfet $x $base $msk0_w $msk0_l $msk0_nf]
hook MSK0 D F; hook MSK0 G BN; hook MSK0 S VSS; body MSK0 VSS
set msk1_w 200; set msk1_l 2; set msk1_nf 20
set x [place MSK1 nfet $x $base $msk1_w $msk1_l $msk1_nf]
hook MSK1 {G D} SA; hook MSK1 S VSS; body MSK1 VSS
set msk2_w 200; set msk2_l 2; set msk2_nf 20
set x [place MSK2 nfet $x $base $msk2_w $msk2_l $msk2_nf]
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
    set x [place $unit pfet $x $base 10 10 1]
    hook $unit G $gate; hook $unit D $drain; hook $unit S VRECT; body $unit VRECT
}
close_channel

# pass-gate diode, sense copy and control device
set base [channel [expr {$ceiling + 1}] {VRECT G SA VSET FC VREF}]
set x $start
set md_w 200; set md_l 2; set md_nf 10
set x [place MD pfet $x $base $md_w $md_l $md_nf]
hook MD {G D} G; hook MD S VRECT; body MD VRECT
set ms_w 194; set ms_l 2; set ms_nf 10
set x [place MS pfet $x $base $ms_w $ms_l $ms_nf]
hook MS G G; hook MS D SA; hook MS S VRECT; body MS VRECT

# MC's ring is its own n-well and goes to VREF, its source
set mc_w 400; set mc_l 0.5; set mc_nf 40
set x [place MC pfet $x $base $mc_w $mc_l $mc_nf]
hook MC G VSET; hook MC D FC; hook MC S VREF; body MC VREF
close_channel

# pass device in rows, every drain finger on the VREF strap
set mp_units 10
set mp_per_row 4
set mp_w 400; set mp_l 2.5; set mp_nf 20
for {set unit 0} {$unit < $mp_units} {incr unit} {
    if {$unit % $mp_per_row == 0} {
        if {$unit > 0} {close_channel}
        set base [channel [expr {$ceiling + 1}] {VRECT G VREF}]
        set x $start
    }
    set x [place MP$unit pfet $x $base $mp_w $mp_l $mp_nf]
    hook MP$unit G G; hook MP$unit D VREF; hook MP$unit S VRECT; body MP$unit VRECT
}
close_channel

# spine and port labels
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

select top cell
writeall force
gds write vref_rldo_core
quit -noprompt
