# Jarlin bias reference: PMOS mirror row, NMOS beta-multiplier row, resistor row, enable buffer

# Coordinates are in um. Metal1 runs vertically on the devices, metal2 tracks run along
# each row and metal3 trunks on the right join the rows.

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc set_box {x1 y1 x2 y2} {
    box [internal $x1]i [internal $y1]i [internal $x2]i [internal $y2]i
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc tag {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a kit device with its centre at (cx, cy)
proc put {name device parameters cx cy {rotate 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    select cell $name
    if {$rotate} {
        rotate 90
    }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[internal $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[internal $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear
}

# Tap strip with contacts and metal1, type p (substrate) or n (n-well)
proc tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.08}] [expr {$x2 - 0.12}] [expr {$y2 - 0.08}]]
    } else {
        set inner [list [expr {$x1 + 0.08}] [expr {$y1 + 0.12}] [expr {$x2 - 0.08}] [expr {$y2 - 0.12}]]
    }
    rect $contact {*}$inner
    rect li $x1 $y1 $x2 $y2
    rect mcon {*}$inner
    rect metal1 $x1 $y1 $x2 $y2
}

# Track of one net: remember the x span of its vias
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc track {net y} {
    global span
    lassign $span($net) low high
    rect metal2 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
    unset span($net)
    return $low
}

# Row of L = 4 um transistors, each entry {name nf stripe-nets}, stripes on a 4.29 um pitch, with
# one gate net. gate_gap is the generator's space from the channel to its top gate contact
# (0.205 um pfet, 0.16 um nfet). Returns the row's right end.
proc transistor_row {device width row_y gate_gap x0 devices tracks gate_net} {
    global span
    set pitch 4.29
    set cursor $x0
    foreach entry $devices {
        lassign $entry name nf nets
        set half [expr {($nf * $pitch + 0.58) / 2.0}]
        set cx [expr {$cursor + $half}]
        put $name $device [list w $width l 4 nf $nf guard 0] $cx $row_y
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set net [lindex $nets $i]
            via1 $x [expr {$row_y + [dict get $tracks $net]}]
            reach $net $x
        }
        set cursor [expr {$cx + $half + 1.0}]
    }

    # one gate bar across the row, over the top gate contacts
    set top [expr {$row_y + $width / 2.0 + $gate_gap}]
    set left [expr {$x0 + 0.29 + 0.165}]
    set right [expr {$cursor - 1.0 - 0.29 - 0.165}]
    rect metal1 $left $top $right [expr {$top + 0.43}]

    # gate bar down to its track at the row's centre
    set gate_y [expr {$top + 0.215}]
    set x_stub [expr {($x0 + $cursor - 1.0) / 2.0}]
    via1 $x_stub $gate_y
    rect metal2 [expr {$x_stub - 0.2}] [expr {$row_y + [dict get $tracks $gate_net]}] [expr {$x_stub + 0.2}] [expr {$gate_y + 0.18}]
    return $cursor
}

# Metal1 leg of a net from y up or down to its height in levels, with a via onto the net's
# metal2 track there. VDD and VSS legs end in their tap strips without a via.
proc leg {net x y levels} {
    set target [dict get $levels $net]
    rect metal1 [expr {$x - 0.145}] [expr {min($y, $target - 0.2)}] [expr {$x + 0.145}] [expr {max($y, $target + 0.2)}]
    if {$net ni {VDD VSS}} {
        via1 $x $target
        reach $net $x
    }
}

# Row of single-finger devices, each entry {name device w l left gate right}. Source and drain
# legs run beside their stripes and the gate leaves from its top contact. We drop the bottom gate
# contact, whose metal1 at minimum L is below the minimum area. Returns the row's right end.
proc switch_row {x0 row_y devices levels} {
    set cursor $x0
    foreach entry $devices {
        lassign $entry name device w l left gate right
        set half [expr {$l / 2.0 + 0.55}]
        set cx [expr {$cursor + $half}]

        # Without a bottom contact the generator's bounding box sits above the channel's centre
        # (0.165 um nfet, 0.0975 um pfet), so we place the box that much higher.
        if {$device eq "pfet_01v8"} {
            lassign {0.205 0.0975} gap lift
        } else {
            lassign {0.16 0.165} gap lift
        }
        put $name $device [list w $w l $l nf 1 guard 0 botc 0] $cx [expr {$row_y + $lift}]

        foreach net [list $left $right] side {-1 1} {
            set inner [expr {$cx + $side * ($l / 2.0 + 0.03)}]
            set outer [expr {$cx + $side * $half}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$row_y - 0.2}] [expr {max($inner, $outer)}] [expr {$row_y + 0.2}]
            set x [expr {$cx + $side * ($l / 2.0 + 0.405)}]
            if {[dict get $levels $net] > $row_y} {
                leg $net $x [expr {$row_y - 0.2}] $levels
            } else {
                leg $net $x [expr {$row_y + 0.2}] $levels
            }
        }
        leg $gate $cx [expr {$row_y + $w / 2.0 + $gap}] $levels
        set cursor [expr {$cx + $half + 0.4}]
    }
    return $cursor
}

# Outline
set core_right 96.5
set ring_right 135.0
set ring_top 38.5
set x0 3.5

set y_res 3.0
set y_nmos 14.5
set y_pmos 28.5
set y_pullup 34.85

# Substrate ring and strips between the rows, all VSS
tap p 0 0 $ring_right 0.5
tap p 0 [expr {$ring_top - 0.5}] $ring_right $ring_top
tap p 0 0 0.5 $ring_top
tap p [expr {$ring_right - 0.5}] 0 $ring_right $ring_top
tap p [expr {$core_right - 0.5}] 0 $core_right $ring_top
tap p 0 7.5 $ring_right 8.0
tap p 0 21.0 $core_right 21.5

# N-well of the PMOS row and the pull-up, with its VDD tap ring
rect nwell 1.2 22.2 81.3 37.3
tap n 1.5 22.5 81.0 23.0
tap n 1.5 36.5 81.0 37.0
tap n 1.5 22.5 2.0 37.0
tap n 80.5 22.5 81.0 37.0

# N-well of the enable buffer, tapped along its bottom only so that VSS legs leave at the top
set x_buffer 98.5
rect nwell 97.2 22.2 [expr {$ring_right - 1.2}] 37.3
tap n 97.5 22.5 [expr {$ring_right - 1.5}] 23.0

# Trunks on the right, and those of the enable buffer over its devices
set trunk [dict create pbias 90.0 nbias 91.5 startup_gate 93.0 degen 94.5 \
    EN 100.5 schmitt 102.0 enable 105.0 disable 106.5]
set trunk_low [dict create]
set trunk_high [dict create]

proc to_trunk {net y} {
    global span trunk trunk_low trunk_high
    set x [dict get $trunk $net]
    reach $net $x
    via2 $x $y
    if {[dict exists $trunk_low $net]} {
        dict set trunk_low $net [expr {min([dict get $trunk_low $net], $y)}]
        dict set trunk_high $net [expr {max([dict get $trunk_high $net], $y)}]
    } else {
        dict set trunk_low $net $y
        dict set trunk_high $net $y
    }
    track $net $y
}

# PMOS mirror row: outputs at the ends, mirror split about the diode.
# The two halves of XPMIRROR (and of XNSENSE below) are parallel, so LVS merges them into the netlist's one device.
set ptracks [dict create pbias 3.0 nbias 1.5 IBP 0.0 VDD -1.5]
transistor_row pfet_01v8 8 $y_pmos 0.205 $x0 {
    {XPOUT0 4 {VDD IBP VDD IBP VDD}}
    {XPMIRROR0 2 {VDD nbias VDD}}
    {XPDIODE 4 {VDD pbias VDD pbias VDD}}
    {XPMIRROR1 2 {VDD nbias VDD}}
    {XPOUT1 4 {VDD IBP VDD IBP VDD}}
} $ptracks pbias

reach VDD 1.75
via1 1.75 [expr {$y_pmos - 1.5}]
track VDD [expr {$y_pmos - 1.5}]
set x [track IBP $y_pmos]
tag IBP metal2 $x [expr {$y_pmos - 0.2}] [expr {$x + 1.0}] [expr {$y_pmos + 0.2}]
to_trunk pbias [expr {$y_pmos + 3.0}]
to_trunk nbias [expr {$y_pmos + 1.5}]

# NMOS row: the diode at the centre of the degeneration, output and sense copies
set ntracks [dict create nbias 4.0 pbias 2.6 IBN 1.2 startup_gate -0.2 degen -1.6 VSS -3.0]
transistor_row nfet_01v8 10 $y_nmos 0.16 $x0 {
    {XNSENSE0 1 {VSS startup_gate}}
    {XNDEGEN0 2 {degen pbias degen}}
    {XNOUT0 2 {VSS IBN VSS}}
    {XNDEGEN1 2 {degen pbias degen}}
    {XNDIODE 2 {VSS nbias VSS}}
    {XNDEGEN2 2 {degen pbias degen}}
    {XNOUT1 2 {VSS IBN VSS}}
    {XNDEGEN3 2 {degen pbias degen}}
    {XNSENSE1 1 {startup_gate VSS}}
} $ntracks nbias

reach VSS 0.25
via1 0.25 [expr {$y_nmos - 3.0}]
track VSS [expr {$y_nmos - 3.0}]
set x [track IBN [expr {$y_nmos + 1.2}]]
tag IBN metal2 $x [expr {$y_nmos + 1.0}] [expr {$x + 1.0}] [expr {$y_nmos + 1.4}]
to_trunk nbias [expr {$y_nmos + 4.0}]
to_trunk pbias [expr {$y_nmos + 2.6}]
to_trunk startup_gate [expr {$y_nmos - 0.2}]
to_trunk degen [expr {$y_nmos - 1.6}]

# Start-up pull-up in the PMOS well, gate to VSS above, source to the VDD ring
set x_pullup [expr {$x0 + 10.5}]
put XPPULLUP pfet_01v8 {w 0.42 l 20 nf 1 guard 0} $x_pullup $y_pullup
set x_source [expr {$x_pullup - 10.145}]
set x_drain [expr {$x_pullup + 10.145}]
rect metal1 1.5 [expr {$y_pullup - 0.2}] [expr {$x_source + 0.115}] [expr {$y_pullup + 0.2}]
via1 $x_pullup [expr {$y_pullup + 0.53}]
rect metal2 [expr {$x_pullup - 0.2}] [expr {$y_pullup + 0.35}] [expr {$x_pullup + 0.2}] [expr {$ring_top - 0.25}]
via1 $x_pullup [expr {$ring_top - 0.25}]
rect metal1 [expr {$x_drain - 0.115}] [expr {$y_pullup - 0.2}] [expr {$x_drain + 0.6}] [expr {$y_pullup + 0.2}]
via1 [expr {$x_drain + 0.45}] $y_pullup
reach startup_gate [expr {$x_drain + 0.45}]
to_trunk startup_gate $y_pullup

# Resistor row: degeneration resistor, start-up switches around the start-up resistor
set x_degen [expr {$x0 + 25.58}]
put XRDEGEN res_high_po_1p41 {l 47 guard 0} $x_degen $y_res 1
set x_inject0 [expr {$x_degen + 25.58 + 2.0 + 0.79}]
put XNINJECT0 nfet_01v8 {w 1 l 1 nf 1 guard 0} $x_inject0 $y_res
set x_startup [expr {$x_inject0 + 0.79 + 1.5 + 12.08}]
put XRSTARTUP res_high_po_1p41 {l 20 guard 0} $x_startup $y_res 1
set x_inject1 [expr {$x_startup + 12.08 + 1.5 + 0.79}]
put XNINJECT1 nfet_01v8 {w 1 l 1 nf 1 guard 0} $x_inject1 $y_res
set x_starten [expr {$x_inject1 + 2.5}]
# series switch with its top gate contact only, raised as in switch_row
put XNSTARTEN nfet_01v8 {w 2 l 0.15 nf 1 guard 0 botc 0} $x_starten [expr {$y_res + 0.165}]

# degeneration resistor: VSS end to the ring, degen end up to its track
rect metal1 0 [expr {$y_res - 0.3}] [expr {$x_degen - 24.0}] [expr {$y_res + 0.3}]
set x_tap [expr {$x_degen + 24.5}]
rect metal1 [expr {$x_tap - 0.2}] $y_res [expr {$x_tap + 0.2}] [expr {$y_res + 3.6}]
tag degen metal1 [expr {$x_tap - 0.2}] $y_res [expr {$x_tap + 0.2}] [expr {$y_res + 1.0}]
via1 $x_tap [expr {$y_res + 3.6}]
reach degen $x_tap
to_trunk degen [expr {$y_res + 3.6}]

# first switch: drain to pbias, source to startup_a
set x_jog [expr {$x_inject0 - 1.645}]
rect metal1 [expr {$x_jog - 0.2}] [expr {$y_res - 0.2}] [expr {$x_inject0 - 0.645}] [expr {$y_res + 0.2}]
rect metal1 [expr {$x_jog - 0.2}] [expr {$y_res - 0.2}] [expr {$x_jog + 0.2}] [expr {$y_res + 2.8}]
via1 $x_jog [expr {$y_res + 2.8}]
reach pbias $x_jog
to_trunk pbias [expr {$y_res + 2.8}]
rect metal1 [expr {$x_inject0 + 0.53}] [expr {$y_res - 0.2}] [expr {$x_startup - 11.0}] [expr {$y_res + 0.2}]
tag startup_a metal1 [expr {$x_inject0 + 0.8}] [expr {$y_res - 0.2}] [expr {$x_inject0 + 1.2}] [expr {$y_res + 0.2}]

# second switch: drain to startup_b, source to startup_c
rect metal1 [expr {$x_startup + 11.0}] [expr {$y_res - 0.2}] [expr {$x_inject1 - 0.53}] [expr {$y_res + 0.2}]
tag startup_b metal1 [expr {$x_inject1 - 1.2}] [expr {$y_res - 0.2}] [expr {$x_inject1 - 0.8}] [expr {$y_res + 0.2}]
rect metal1 [expr {$x_inject1 + 0.53}] [expr {$y_res - 0.2}] [expr {$x_starten - 0.105}] [expr {$y_res + 0.2}]
tag startup_c metal1 [expr {$x_inject1 + 1.2}] [expr {$y_res - 0.2}] [expr {$x_inject1 + 1.6}] [expr {$y_res + 0.2}]

# series switch: source down to the ring
set x_jog [expr {$x_starten + 1.01}]
rect metal1 [expr {$x_starten + 0.105}] [expr {$y_res - 0.2}] [expr {$x_jog + 0.2}] [expr {$y_res + 0.2}]
rect metal1 [expr {$x_jog - 0.2}] 0.25 [expr {$x_jog + 0.2}] [expr {$y_res + 0.2}]

# switch gates to startup_gate
foreach x [list $x_inject0 $x_inject1] {
    rect metal1 [expr {$x - 0.2}] [expr {$y_res + 0.66}] [expr {$x + 0.2}] [expr {$y_res + 2.0}]
    via1 $x [expr {$y_res + 2.0}]
    reach startup_gate $x
}
to_trunk startup_gate [expr {$y_res + 2.0}]

# series switch gate to enable
rect metal1 [expr {$x_starten - 0.145}] [expr {$y_res + 1.16}] [expr {$x_starten + 0.145}] [expr {$y_res + 1.53}]
via1 $x_starten [expr {$y_res + 1.4}]
reach enable $x_starten
to_trunk enable [expr {$y_res + 1.4}]

# Enable buffer NMOS row: Schmitt trigger, inverters and the nbias clamp
set y_buffer_n 9.5
set nlevels [dict create VSS 7.75 VDD 22.75 EN 11.6 schmitt_n 12.5 schmitt 13.4 enable 14.3 disable 15.2 nbias 18.5]
switch_row $x_buffer $y_buffer_n {
    {XNSCHMITT0 nfet_01v8 1 8 VSS EN schmitt_n}
    {XNSCHMITT1 nfet_01v8 1 8 schmitt_n EN schmitt}
    {XNFEEDBACK nfet_01v8 1 8 schmitt_n schmitt VDD}
    {XNENABLE nfet_01v8 1 0.15 VSS schmitt enable}
    {XNDISABLE nfet_01v8 1 0.15 VSS enable disable}
    {XNCLAMP nfet_01v8 1 0.15 VSS disable nbias}
} $nlevels
track schmitt_n 12.5
set x [to_trunk EN 11.6]
tag EN metal2 $x 11.4 [expr {$x + 1.0}] 11.8
to_trunk schmitt 13.4
set x [to_trunk enable 14.3]
tag enable metal2 $x 14.1 [expr {$x + 1.0}] 14.5
to_trunk disable 15.2
to_trunk nbias 18.5

# Enable buffer PMOS row: Schmitt trigger, inverters, the pbias clamp and the start-up precharge
set y_buffer_p 25.2
set plevels [dict create VDD 22.75 VSS 38.25 EN 28.0 schmitt_p 28.9 schmitt 29.8 enable 30.7 pbias 31.5 disable 32.4 startup_gate 34.85]
switch_row $x_buffer $y_buffer_p {
    {XPSCHMITT0 pfet_01v8 3 8 VDD EN schmitt_p}
    {XPSCHMITT1 pfet_01v8 3 8 schmitt_p EN schmitt}
    {XPFEEDBACK pfet_01v8 3 8 schmitt_p schmitt VSS}
    {XPENABLE pfet_01v8 2 0.15 VDD schmitt enable}
    {XPDISABLE pfet_01v8 2 0.15 VDD enable disable}
    {XPCLAMP pfet_01v8 2 0.15 VDD enable pbias}
    {XPPRECHARGE pfet_01v8 1 0.15 VDD enable startup_gate}
} $plevels
track schmitt_p 28.9
to_trunk EN 28.0
to_trunk schmitt 29.8
to_trunk enable 30.7
to_trunk pbias 31.5
to_trunk disable 32.4
to_trunk startup_gate 34.85

# VDD strap from the core's n-well ring to the buffer's
foreach x {80.75 97.75} {
    via1 $x 22.75
    reach VDD $x
}
track VDD 22.75

# Trunks
dict for {net x} $trunk {
    rect metal3 [expr {$x - 0.2}] [expr {[dict get $trunk_low $net] - 0.25}] [expr {$x + 0.2}] [expr {[dict get $trunk_high $net] + 0.25}]
}

# Supply ports
tag VSS metal1 0 0 2.0 0.5
tag VDD metal1 1.5 22.5 3.0 23.0
