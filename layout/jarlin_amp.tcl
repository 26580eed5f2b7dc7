# Jarlin two-stage amplifier (jarlin_amp)
# Lengths in um. Every row of transistors has its gate contacts on top and its source and drain
# strips running down on metal1 into the channel below it, where horizontal metal2 buses collect
# them. Vertical metal3 trunks on the right join the buses of one net; VSS is the p-tap ring.
# The choppers' phases leave on metal2 at the east edge, above the trunks.

source layout/geometry.tcl

proc label_at {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# One kit transistor with its lower-left corner at x y and gate contacts on top only. Returns
# the gate's span, the centres of its strips and fingers, and the gate contacts' band. The
# offsets are the generator's own with guard 0.
proc mos {name type w l nf x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 botc 0
    lassign [box values] llx lly urx ury
    set llx [expr {$llx * 0.005}]
    set lly [expr {$lly * 0.005}]
    set urx [expr {$urx * 0.005}]
    set ury [expr {$ury * 0.005}]
    if {[string match pfet* $type]} {
        set bottom [expr {$lly + 0.31}]
        set top [expr {$ury - 0.50}]
        set pad [list [expr {$top + 0.205}] [expr {$top + 0.435}]]
    } else {
        set bottom [expr {$lly + 0.13}]
        set top [expr {$ury - 0.44}]
        set pad [list [expr {$top + 0.16}] [expr {$top + 0.39}]]
    }
    if {abs($top - $bottom - $w) > 0.01} {
        error "$name: generator geometry changed (gate $bottom to $top for w = $w)"
    }
    set cx [expr {($llx + $urx) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create left $llx right $urx bottom $bottom top $top pad $pad \
        strips $strips fingers $fingers l $l]
}

# gate contact tied to the strip on its right (diode) or left (dummy)
proc jog {device finger side} {
    set fx [lindex [dict get $device fingers] $finger]
    set half [expr {[dict get $device l] / 2.0 + 0.145}]
    set top [dict get $device top]
    set padtop [lindex [dict get $device pad] 1]
    if {$side eq "right"} {
        rect metal1 $fx [expr {$top - 0.3}] [expr {$fx + $half + 0.115}] $padtop
    } else {
        rect metal1 [expr {$fx - $half - 0.115}] [expr {$top - 0.3}] $fx $padtop
    }
}

# metal1 line across the gate contacts of a list of devices
proc gate_line {devices} {
    set pad [dict get [lindex $devices 0] pad]
    set x1 1e9
    set x2 -1e9
    foreach device $devices {
        foreach fx [dict get $device fingers] {
            set x1 [expr {min($x1, $fx)}]
            set x2 [expr {max($x2, $fx)}]
        }
    }
    rect metal1 $x1 [lindex $pad 0] $x2 [lindex $pad 1]
}

# channels of metal2 buses, 0.8 um apart
set bus_pitch 0.8
proc channel {name base nets} {
    global channels bus_pitch
    set y [expr {$base + 0.5}]
    foreach net $nets {
        dict set channels $name $net $y
        set y [expr {$y + $bus_pitch}]
    }
    return [expr {$y - $bus_pitch + 0.5}]
}

# metal1 stub from a point down (or up) to the net's bus in a channel, with its via
proc stub {name net x from} {
    global channels busx
    set y [dict get $channels $name $net]
    if {$y < $from} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$from + 0.3}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$from - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    via1 $x $y
    lappend busx($name,$net) $x
}

# each strip of a device to its net's bus, except strips given no net
proc drops {name device nets} {
    foreach x [dict get $device strips] net $nets {
        if {$net ne ""} {
            stub $name $net $x [dict get $device bottom]
        }
    }
}

# trunk columns on the right of the NMOS rows (13 units and 14 taps), one a net
set trunk_left [expr {13 * 15.58 + 14 * 1.37 + 2.5}]
set trunk_pitch 1.2
set trunk_nets {OUT IBP fa fb o1 dg vbn IBN VDD}
foreach net $trunk_nets {
    set trunkx($net) [expr {$trunk_left + [lsearch $trunk_nets $net] * $trunk_pitch}]
    set trunky($net) {}
}
set ring_left -3.0
set ring_right [expr {$trunkx(VDD) + 2.0}]
set edge [expr {$ring_right + 0.285}]

# metal1 line at y from x to the net's trunk, with its via stack
proc to_trunk {net x y} {
    global trunkx trunky
    rect metal1 $x [expr {$y - 0.115}] $trunkx($net) [expr {$y + 0.115}]
    via1 $trunkx($net) $y
    via2 $trunkx($net) $y
    lappend trunky($net) $y
}

# buses of a channel: to the trunk, to the ring's west or east side for VSS, or local (always
# for the nets in local)
proc finish {name {local {}} {side west}} {
    global channels busx trunkx trunky ring_left ring_right
    dict for {net y} [dict get $channels $name] {
        if {![info exists busx($name,$net)]} continue
        set xs [lsort -real $busx($name,$net)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {$net in $local} {
            # bus alone
        } elseif {$net eq "VSS" && $side eq "east"} {
            set x2 $ring_right
            via1 $ring_right $y
        } elseif {$net eq "VSS"} {
            set x1 $ring_left
            via1 $ring_left $y
        } elseif {[info exists trunkx($net)]} {
            set x2 [expr {$trunkx($net) + 0.2}]
            via2 $trunkx($net) $y
            lappend trunky($net) $y
        }
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set busx($name,$net) [list $x1 $x2]
    }
}

# tap strip, vertical, 0.57 um wide, with its metal1 on top
proc tap {kind x y1 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff $x $y1 [expr {$x + 0.57}] $y2
    rect $contact [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.37}] [expr {$y2 - 0.2}]
    rect locali [expr {$x + 0.2}] [expr {$y1 + 0.12}] [expr {$x + 0.37}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.37}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x + 0.17}] [expr {$y1 + 0.14}] [expr {$x + 0.4}] [expr {$y2 - 0.14}]
    return [expr {$x + 0.285}]
}

# horizontal tap strip for the ring
proc htap {x1 x2 y} {
    rect psubdiff $x1 $y $x2 [expr {$y + 0.57}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.37}]
    rect locali [expr {$x1 + 0.12}] [expr {$y + 0.2}] [expr {$x2 - 0.12}] [expr {$y + 0.37}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.37}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y + 0.17}] [expr {$x2 - 0.14}] [expr {$y + 0.4}]
}

# Tap strip in a row, 0.4 um clear of its neighbours, returning the next free x. The rows carry
# these at most 26 um apart because the latch-up rules (LU.2, LU.3) want a tap within 15 um of
# every diffusion, which the ring alone does not give.
proc row_tap {kind name net cursor bottom top} {
    set x [tap $kind [expr {$cursor + 0.4}] $bottom $top]
    stub $name $net $x $bottom
    return [expr {$cursor + 1.37}]
}

# One row of PMOS units of nf fingers (one unless given) in an n-well band, left to right. The
# pattern holds a kind letter a unit or "tap", and kinds gives each letter the nets of its strips
# and an optional side to jog its first finger. Returns the next free x and the placed
# {kind unit} pairs.
proc pmos_row {name prefix type w l tap_net cursor bottom top pattern kinds {nf 1}} {
    set placed {}
    set column 0
    foreach kind $pattern {
        if {$kind eq "tap"} {
            set cursor [row_tap n $name $tap_net $cursor $bottom $top]
            continue
        }
        set unit [mos $prefix$column $type $w $l $nf $cursor [expr {$bottom - 0.31}]]
        set cursor [expr {[dict get $unit right] + 0.06}]
        lassign [dict get $kinds $kind] nets side
        drops $name $unit $nets
        if {$side ne ""} {
            jog $unit 0 $side
        }
        lappend placed [list $kind $unit]
        incr column
    }
    return [list $cursor $placed]
}

# the units alone of a pmos_row
proc units_of {placed} {
    lmap item $placed {lindex $item 1}
}

# One row of small single-finger devices with their gates tied to buses in the channel above,
# left to right. An entry is {tap kind net ?up?}, where up also stubs the tap to that net's bus
# above; {well}, which starts the n-well that runs to the row's end; or {name type w l nets gate}.
# Devices hang from one gate top. Returns the next free x.
proc logic_row {name gates cursor bottom top entries} {
    set well_left ""
    foreach entry $entries {
        lassign $entry first kind net up
        if {$first eq "tap"} {
            set x [expr {$cursor + 0.685}]
            set cursor [row_tap $kind $name $net $cursor $bottom $top]
            if {$up ne ""} {
                stub $gates $up $x $top
            }
            continue
        }
        if {$first eq "well"} {
            set well_left [expr {$cursor + 0.3}]
            set cursor [expr {$cursor + 0.7}]
            continue
        }
        lassign $entry device type w l nets gate
        if {[string match pfet* $type]} {
            set unit [mos $device $type $w $l 1 $cursor [expr {$top - $w - 0.31}]]
            set cursor [expr {[dict get $unit right] + 0.06}]
        } else {
            set unit [mos $device $type $w $l 1 $cursor [expr {$top - $w - 0.13}]]
            set cursor [expr {[dict get $unit right] + 0.4}]
        }
        drops $name $unit $nets

        # Start the gate's stub at the pad's lower edge. On a 0.15 um gate the strips end 0.16 um
        # under the pad, so a stub reaching lower comes too close to them.
        stub $gates $gate [lindex [dict get $unit fingers] 0] [expr {[lindex [dict get $unit pad] 0] + 0.3}]
    }
    if {$well_left ne ""} {
        rect nwell $well_left [expr {$bottom - 0.4}] [expr {$cursor + 0.3}] [expr {$top + 0.8}]
    }
    return $cursor
}

# metal1 riser joining a net's buses in two channels
proc link {net x lower upper} {
    global channels busx
    set y1 [dict get $channels $lower $net]
    set y2 [dict get $channels $upper $net]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.16}] [expr {$x + 0.115}] [expr {$y2 + 0.16}]
    via1 $x $y1
    via1 $x $y2
    lappend busx($lower,$net) $x
    lappend busx($upper,$net) $x
}

# metal3 riser joining a net's buses in two channels where metal1 is in the way
proc riser {net x lower upper} {
    global channels busx
    set y1 [dict get $channels $lower $net]
    set y2 [dict get $channels $upper $net]
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $y1
    via2 $x $y2
    lappend busx($lower,$net) $x
    lappend busx($upper,$net) $x
}

# A chopper switch centred on x, hanging from top, strips down to a channel and gate up to
# another. The widths are the generator's for one finger of the switches' lengths, 0.15 um (NMOS)
# and 0.35 um (PMOS); each further finger adds a pitch.
proc chopper {name type w l nets gate x top strips gates {nf 1}} {
    set width [expr {([string match pfet* $type] ? 1.29 : 0.73) + ($nf - 1) * ($l + 0.29)}]
    set offset [expr {[string match pfet* $type] ? 0.31 : 0.13}]
    set unit [mos $name $type $w $l $nf [expr {$x - $width / 2.0}] [expr {$top - $w - $offset}]]
    if {abs(([dict get $unit left] + [dict get $unit right]) / 2.0 - $x) > 0.003} {
        error "$name: generator width changed"
    }
    drops $strips $unit $nets
    set fx [lindex [dict get $unit fingers] 0]
    stub $gates $gate $fx [expr {[lindex [dict get $unit pad] 0] + 0.3}]
    if {$nf > 1} {
        gate_line [list $unit]
    }
    return $unit
}

# strip nets of nf fingers with the outer net on both ends
proc alternate {outer inner nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $inner : $outer}]
    }
    return $nets
}

set channels [dict create]

# NMOS bias family: two rows of 13 units of 25/15 with a p-tap between units. N is the bias
# diode, A and B the folding sinks in common centroid about the diode, O the second-stage sink.
set nmos_rows {
    {O A B A B O N O B A B A O}
    {O B A B A O O O A B A B O}
}
set nmos_drain {N IBP A fa B fb O OUT}
set y 0.0
set row 0
foreach pattern $nmos_rows {
    incr row
    set name A$row
    set y [channel $name $y {VSS IBP OUT fa fb}]
    set units {}
    set column 0
    set bottom [expr {$y + 0.63}]
    set cursor 0.0
    foreach kind $pattern {
        set cursor [row_tap p $name VSS $cursor $bottom [expr {$bottom + 25.0}]]
        set unit [mos xnmos_${row}_$column nfet_01v8 25 15 1 $cursor [expr {$y + 0.5}]]
        set cursor [dict get $unit right]
        drops $name $unit [list VSS [dict get $nmos_drain $kind]]
        if {$kind eq "N"} {
            jog $unit 0 right
        }
        lappend units $unit
        incr column
    }
    row_tap p $name VSS $cursor $bottom [expr {$bottom + 25.0}]
    finish $name
    set pad [dict get [lindex $units 0] pad]
    gate_line $units
    to_trunk IBP [lindex [dict get [lindex $units end] fingers] end] [expr {([lindex $pad 0] + [lindex $pad 1]) / 2.0}]
    set y [expr {[lindex $pad 1] + 0.5}]
}

# Folding cascodes in four fingers each, gates on vbn. IBP, IBN and VDD serve the clamps, below
# the rest so that o1 stays short. The cascodes' bias replica sits over channel C east of the
# second stage, where it has room. Its track's room stays in channel B, so that the rows above
# keep their places.
set y [expr {[channel B $y {IBP IBN VDD VSS vbn fa fb o1 dg}] + $bus_pitch}]
set band_b $y
set gate_top [expr {$y + 0.5 + 10.0}]
set cursor [row_tap p B VSS 0.6 [expr {$gate_top - 10.0}] $gate_top]
set casca [mos xcasca nfet_01v8 10 5 4 $cursor [expr {$gate_top - 10.0 - 0.13}]]
set cascb [mos xcascb nfet_01v8 10 5 4 [expr {[dict get $casca right] + 2.0}] [expr {$gate_top - 10.0 - 0.13}]]
row_tap p B VSS [dict get $cascb right] [expr {$gate_top - 10.0}] $gate_top
set centre [expr {([dict get $casca left] + [dict get $cascb right]) / 2.0}]

# The cascodes' sources ca and cb take the fa and fb tracks under the cascodes. fa and fb start
# east of them and rise with ca and cb to CH2 above.
dict set channels B ca [dict get $channels B fa]
dict set channels B cb [dict get $channels B fb]
drops B $casca {ca o1 ca o1 ca}
drops B $cascb {cb dg cb dg cb}
gate_line [list $casca $cascb]

# gate line down to vbn between the cascodes
stub B vbn $centre [expr {[lindex [dict get $casca pad] 1] - 0.3}]

# Miller capacitor: four 19 x 19 um MIM units in a row on one metal3 bottom plate (OUT). Their
# top plates (cz) join on a metal4 strap above the row, clear of the bottom plate's metal4 strips.
set mim_pitch 23.0
set mim_x [expr {$trunkx(OUT) - 2.0 - 3 * $mim_pitch - 20.86}]
set mim_y [expr {$band_b + 1.0}]
set strap_y [expr {$mim_y + 20.2}]
foreach unit {1 2 3 4} {
    set x [expr {$mim_x + ($unit - 1) * $mim_pitch}]
    box [on_grid $x]um [on_grid $mim_y]um [on_grid $x]um [on_grid $mim_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xmiller$unit w 19 l 19
    rect metal4 [expr {$x + 9.2}] [expr {$mim_y + 18.5}] [expr {$x + 10.2}] [expr {$strap_y + 0.25}]
}
set mim_right [expr {$mim_x + 3 * $mim_pitch + 20.86}]
rect metal3 $mim_x $mim_y $mim_right [expr {$mim_y + 19.4}]
set out_y [expr {$mim_y + 9.7}]
rect metal3 $mim_right [expr {$out_y - 0.5}] [expr {$trunkx(OUT) + 0.25}] [expr {$out_y + 0.5}]
lappend trunky(OUT) $out_y

# nulling resistor, o1 at the bottom and cz at the top
set res_x [expr {$mim_x - 6.0}]
box ${res_x}um [on_grid [expr {$y + 0.5}]]um ${res_x}um [on_grid [expr {$y + 0.5}]]um
set res_length 7
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xnull l $res_length guard 0
lassign [box values] llx lly urx ury
set res_cx [expr {($llx + $urx) * 0.0025}]
set res_cy [expr {($lly + $ury) * 0.0025}]
set res_end [expr {$res_length / 2.0 + 1.0}]
stub B o1 $res_cx [expr {$res_cy - $res_end}]

# Enable buffer and clamps in the free band left of the resistor. The clamps sit on channel B,
# where their lines run, and the PMOS ones in their own VDD n-well. Their gates and the buffer's
# strips go to channel F above them, and the buffer's gates to channel G.
set clamp_top [expr {$band_b + 2.5}]
set clamp_gates [channel F [expr {$clamp_top + 0.935}] {disable enable VSS VDD schmitt_n schmitt schmitt_p}]
set buffer_bottom [expr {$clamp_gates + 0.5}]
set buffer_top [expr {$buffer_bottom + 3.0}]
set buffer_gates [channel G [expr {$buffer_top + 0.935}] {EN schmitt enable}]

# Clamps, xpclampo1 last so that its o1 drain lands next to the resistor's and its twin on dg
# beside it. vbp takes the VSS track east of the macro's last VSS drop at x = 117.1, to which the
# VSS bus reaches, and rises to channel C west of the resistor.
dict set channels B vbp [dict get $channels B VSS]
logic_row B F [expr {$res_x - 16.0}] [expr {$clamp_top - 2.0}] $clamp_top {
    {tap p VSS VSS}
    {xnclampibp nfet_01v8 2 0.15 {IBP VSS} disable}
    {xnclampvbn nfet_01v8 1 0.15 {vbn VSS} disable}
    {tap p VSS}
    {well}
    {tap n VDD VDD}
    {xpclampvbp pfet_01v8 0.42 0.15 {VDD vbp} enable}
    {xpclampibn pfet_01v8 2 0.15 {IBN VDD} enable}
    {xpclampdg pfet_01v8 0.42 0.15 {VDD dg} enable}
    {xpclampo1 pfet_01v8 0.42 0.15 {VDD o1} enable}
    {tap n VDD}
}
lappend busx(B,VSS) 117.3
set vbp_x [expr {$res_x - 0.9}]
lappend busx(B,vbp) $vbp_x

# buffer: Schmitt trigger stacks, then the two inverters
set buffer_left [expr {[dict get $cascb right] + 3.3}]
logic_row F G $buffer_left $buffer_bottom $buffer_top {
    {tap p VSS}
    {xnschmitt0 nfet_01v8 1 8 {VSS schmitt_n} EN}
    {xnschmitt1 nfet_01v8 1 8 {schmitt_n schmitt} EN}
    {tap p VSS}
    {xnfeedback nfet_01v8 1 8 {schmitt_n VDD} schmitt}
    {xnenable nfet_01v8 1 0.15 {VSS enable} schmitt}
    {xndisable nfet_01v8 1 0.15 {VSS disable} enable}
    {tap p VSS}
    {well}
    {tap n VDD}
    {xpdisable pfet_01v8 2 0.15 {VDD disable} enable}
    {xpenable pfet_01v8 2 0.15 {VDD enable} schmitt}
    {tap n VDD}
    {xpschmitt0 pfet_01v8 3 8 {VDD schmitt_p} EN}
    {tap n VDD}
    {xpschmitt1 pfet_01v8 3 8 {schmitt_p schmitt} EN}
    {tap n VDD}
    {xpfeedback pfet_01v8 3 8 {schmitt_p VSS} schmitt}
    {tap n VDD}
}
link schmitt [expr {$buffer_left - 0.6}] F G
link enable [expr {$buffer_left - 1.3}] F G
finish F {VSS VDD}
finish G

# CH2 over the cascodes, the FOLD1 pair inside the FOLD2 pair and mirrored about the cascodes'
# centre. Its strips go down to channel H, which risers join to channel B, and its gates up to
# channel J, which carries FOLD1 and FOLD2 east above the buffer. VSS takes channel H's top
# track and runs as far east as fb, so that FOLD1's track, the lower one in J, does not see fb.
set y [channel H [expr {[lindex [dict get $cascb pad] 1] + 0.5}] {fa fb ca cb VSS}]
set fold_bottom [expr {$y + 0.5}]
set fold_top [expr {$fold_bottom + 2.0}]
set fold_gates [channel J [expr {max($buffer_gates, $fold_top + 0.935)}] {FOLD1 FOLD2}]

# Each switch is two single 2 um fingers, 0.73 um wide and 0.4 um apart, since one 4 um finger
# would lift channel J and with it channel C off the macro's VDD drops, and two fingers in one
# device move its gate contacts up at this length
set switch_pitch 1.13
foreach {name nets gate offset} {
    xch2a2_0 {cb fa} FOLD2 -3.5
    xch2a2_1 {fa cb} FOLD2 -2.5
    xch2a1_0 {ca fa} FOLD1 -1.5
    xch2a1_1 {fa ca} FOLD1 -0.5
    xch2b1_0 {cb fb} FOLD1 0.5
    xch2b1_1 {fb cb} FOLD1 1.5
    xch2b2_0 {ca fb} FOLD2 2.5
    xch2b2_1 {fb ca} FOLD2 3.5
} {
    chopper $name nfet_01v8 2 0.15 $nets $gate [expr {$centre + $offset * $switch_pitch}] $fold_top H J
}

# taps 0.8 um clear of the outer switches
foreach x {-5.405 5.405} {
    stub H VSS [tap p [expr {$centre + $x - 0.285}] $fold_bottom $fold_top] $fold_bottom
}
riser ca [lindex [dict get $casca strips] 3] B H
riser fa $centre B H
riser cb [lindex [dict get $cascb strips] 1] B H
riser fb [expr {[dict get $cascb right] + 0.6}] B H
lappend busx(H,VSS) [expr {[dict get $cascb right] + 1.1}]
finish H {fa ca cb fb}
finish B

# cz from the resistor's top contact up to metal4 and across to the top plates
set cz_y [expr {$res_cy + $res_end}]
via1 $res_cx $cz_y
via2 $res_cx $cz_y
via3 $res_cx $cz_y
rect metal4 [expr {$res_cx - 0.25}] [expr {$cz_y - 0.25}] [expr {$res_cx + 0.25}] [expr {$strap_y + 0.25}]
rect metal4 [expr {$res_cx - 0.25}] [expr {$strap_y - 0.25}] [expr {$mim_x + 3 * $mim_pitch + 10.2}] [expr {$strap_y + 0.25}]
set mim_top [expr {$strap_y + 0.25}]

# Load cascodes and second stage in one VDD n-well. The cascodes are eight units of ten fingers,
# A xcasco1 (co1 to o1) and B xcascdg (cdg to dg), in ABBA ABBA about one centre, then xout. West
# of xout the sources take the OUT and vbp tracks, which start east of it.
set y [channel C [expr {max($mim_top, $fold_gates, $buffer_gates, [lindex [dict get $cascb pad] 1])} + 0.5] {VDD o1 dg OUT vbp}]
dict set channels C co1 [dict get $channels C OUT]
dict set channels C cdg [dict get $channels C vbp]
set bottom [expr {$y + 0.5}]
set cascode_top [expr {$bottom + 12.0}]
lassign [pmos_row C xcasc pfet_01v8 12 1 VDD 0.6 $bottom $cascode_top {tap A B tap B A tap A B tap B A tap} [list \
    A [list [alternate co1 o1 10]] \
    B [list [alternate cdg dg 10]] \
] 10] cursor cascodes
gate_line [units_of $cascodes]
set cascode_pad [dict get [lindex $cascodes 0 1] pad]
set cascode_east [lindex [dict get [lindex $cascodes end 1] fingers] end]

set xout [mos xout pfet_01v8_lvt 14 1 8 $cursor [expr {$bottom - 0.31}]]
drops C $xout {VDD OUT VDD OUT VDD OUT VDD OUT VDD}
set out_pad [dict get $xout pad]
gate_line [list $xout]

# Gate line east and down to o1. The tap west of xout is near enough, and without one east of it
# the phases' risers keep their distance from the Miller capacitor.
set o1_x [expr {[dict get $xout right] + 0.4}]
rect metal1 [lindex [dict get $xout fingers] end] [lindex $out_pad 0] [expr {$o1_x + 0.115}] [lindex $out_pad 1]
stub C o1 $o1_x [lindex $out_pad 0]
set stage_right [expr {$o1_x + 0.4}]
rect nwell 0.2 [expr {$bottom - 0.4}] $stage_right [expr {[dict get $xout top] + 0.8}]

# Bias of vbp east of the phases' risers: the replica xpreplica in the cascodes' fingers, its
# diode on finger 0, and the triode device xptriode, whose gate climbs to the replica's gate line.
# pcasc joins on a metal2 bus across both.
set bias_west [expr {$stage_right + 0.9 + 5 * $bus_pitch + 0.9}]
set cursor [row_tap n C VDD $bias_west $bottom $cascode_top]
set preplica [mos xpreplica pfet_01v8 12 1 20 $cursor [expr {$bottom - 0.31}]]
drops C $preplica [alternate {} vbp 20]
jog $preplica 0 right
gate_line [list $preplica]
set cursor [row_tap n C VDD [expr {[dict get $preplica right] + 0.06}] $bottom $cascode_top]
set ptriode [mos xptriode pfet_01v8 7.5 2 1 $cursor [expr {$bottom - 0.31}]]
drops C $ptriode {VDD {}}
set replica_pad [dict get $preplica pad]
set triode_x [lindex [dict get $ptriode fingers] 0]
rect metal1 [lindex [dict get $preplica fingers] end] [lindex $replica_pad 0] [expr {$triode_x + 0.115}] [lindex $replica_pad 1]
rect metal1 [expr {$triode_x - 0.115}] [lindex [dict get $ptriode pad] 0] [expr {$triode_x + 0.115}] [lindex $replica_pad 1]
set pcasc_y [expr {$bottom + 4.0}]
set pcasc_x [concat [lmap x [dict get $preplica strips] net [alternate pcasc {} 20] {
    if {$net eq ""} continue
    set x
}] [lindex [dict get $ptriode strips] 1]]
foreach x $pcasc_x {
    via1 $x $pcasc_y
}
rect metal2 [expr {[lindex $pcasc_x 0] - 0.2}] [expr {$pcasc_y - 0.2}] [expr {[lindex $pcasc_x end] + 0.2}] [expr {$pcasc_y + 0.2}]
set cursor [row_tap n C VDD [expr {[dict get $ptriode right] + 0.06}] $bottom $cascode_top]
rect nwell [expr {$bias_west + 0.1}] [expr {$bottom - 0.4}] [expr {$cursor + 0.3}] [expr {$cascode_top + 0.8}]

# vbp from its clamp in channel B up to channel C, between the resistor and the phases' risers
riser vbp $vbp_x B C

# Load mirror over the cascodes: lvt units of two fingers with their sources outside, A xloada on
# la and B xloadb on lb, in ABBA ABBA about one centre, and CH3 east of them.
# Channel N under them carries la, lb, co1 and cdg west and IBP, VSS and vbp east.
set y [channel N [expr {[lindex $out_pad 1] + 0.5}] {VDD la lb co1 cdg}]
dict set channels N IBP [dict get $channels N la]
dict set channels N VSS [dict get $channels N lb]
dict set channels N vbp [dict get $channels N co1]
set mirror_bottom [expr {$y + 0.5}]
set mirror_top [expr {$mirror_bottom + 12.0}]
lassign [pmos_row N xmirror pfet_01v8_lvt 12 4 VDD 0.6 $mirror_bottom $mirror_top {tap A B tap B A tap A B tap B A tap} {
    A {{VDD la VDD}}
    B {{VDD lb VDD}}
} 2] cursor mirror
gate_line [units_of $mirror]

# gate line west past the first tap and down to dg in channel C
set first [lindex $mirror 0 1]
set pad [dict get $first pad]
set dg_x 0.4
rect metal1 [expr {$dg_x - 0.115}] [lindex $pad 0] [lindex [dict get $first fingers] 0] [lindex $pad 1]
stub C dg $dg_x [lindex $pad 0]

# CH3, the LOAD2_N pair inside the LOAD1_N pair, mirrored with la and lb, co1 and cdg exchanged,
# two fingers each with the mirror's drain in the middle. The cascodes' sources rise to it.
set ch3_width 6.0
set load_gates [channel L [expr {$mirror_bottom + $ch3_width + 0.935}] {LOAD1_N LOAD2_N}]
set ch3_west $cursor
foreach {name nets gate} {
    xch3b1 {cdg lb cdg} LOAD1_N
    xch3b2 {co1 lb co1} LOAD2_N
    xch3a2 {cdg la cdg} LOAD2_N
    xch3a1 {co1 la co1} LOAD1_N
} {
    set unit [chopper $name pfet_01v8_lvt $ch3_width 0.35 $nets $gate [expr {$cursor + 0.965}] [expr {$mirror_bottom + $ch3_width}] N L 2]
    set cursor [expr {[dict get $unit right] + 0.06}]
}
set ch3_centre [expr {($ch3_west + $cursor) / 2.0}]
riser co1 [expr {$ch3_centre - 0.6}] C N
riser cdg [expr {$ch3_centre + 0.6}] C N
set cursor [row_tap n N VDD $cursor $mirror_bottom $mirror_top]
rect nwell 0.2 [expr {$mirror_bottom - 0.4}] [expr {$cursor + 0.3}] [expr {$mirror_top + 0.8}]

# xnbiasvbp over the replica as two single fingers with a tap between them, since one device of
# two fingers leaves its middle 15.4 um from a tap. Its gate runs west past its tap and down to IBP.
set cursor $bias_west
set nbias {}
foreach nets {{VSS vbp} {vbp VSS}} {
    set cursor [row_tap p N VSS $cursor $mirror_bottom [expr {$mirror_bottom + 12.5}]]
    set unit [mos xnbiasvbp[llength $nbias] nfet_01v8 12.5 15 1 $cursor [expr {$mirror_bottom - 0.13}]]
    drops N $unit $nets
    lappend nbias $unit
    set cursor [dict get $unit right]
}
row_tap p N VSS $cursor $mirror_bottom [expr {$mirror_bottom + 12.5}]
set nbias_pad [dict get [lindex $nbias 0] pad]
gate_line $nbias
set ibp_x $bias_west
rect metal1 [expr {$ibp_x - 0.115}] [lindex $nbias_pad 0] [lindex [dict get [lindex $nbias 0] fingers] 0] [lindex $nbias_pad 1]
stub N IBP $ibp_x [lindex $nbias_pad 0]

# vbp up from the cascodes' and the replica's gate lines
stub N vbp $cascode_east [lindex $cascode_pad 1]
stub N vbp [lindex [dict get $preplica fingers] end] [lindex $replica_pad 1]
finish C
finish N {} east

# Cascode bias replica, east of the vbp bias near the trunks: xncasc is the diode at one
# cascode's current density, xntriode the triode device under it. Their strips go down to
# channel M above channel C, and its VSS to the ring's east side.
set replica_top [expr {[channel M [expr {$bottom - 0.5}] {VSS ncasc vbn}] + 0.5 + 10.0}]
set cursor [row_tap p M VSS [expr {$trunk_left - 22.0}] [expr {$replica_top - 10.0}] $replica_top]
set ncasc [mos xncasc nfet_01v8 10 5 2 $cursor [expr {$replica_top - 10.0 - 0.13}]]
set ntriode [mos xntriode nfet_01v8 1 5 1 [expr {[dict get $ncasc right] + 0.4}] [expr {$replica_top - 1.0 - 0.13}]]
row_tap p M VSS [dict get $ntriode right] [expr {$replica_top - 10.0}] $replica_top
drops M $ncasc {ncasc vbn ncasc}
jog $ncasc 0 right
drops M $ntriode {ncasc VSS}
gate_line [list $ncasc $ntriode]
finish M {ncasc} east
set y [expr {max([lindex $pad 1], [lindex $nbias_pad 1]) + 0.5}]

# Input pair: 40 single fingers in ABBA order with a dummy at each end (A is xinp on fa, B xinn
# on fb), in their own n-well on tail. Beside it the PMOS bias family of 10/1 units in a VDD
# n-well: T the tail, B the bias diode xpbias, C the cascode-bias copy xpcasc.
set y [channel D $y {tail fa fb VDD IBN vbn}]
set row_d [expr {$y + 0.5}]
set pair_top [expr {$row_d + 20.0}]
set pattern [concat tap D [lrepeat 2 A B B A] tap [lrepeat 2 A B B A] tap [lrepeat 2 A B B A] tap \
    [lrepeat 2 A B B A] tap [lrepeat 2 A B B A] D tap]
lassign [pmos_row D xpair pfet_01v8 20 1.5 tail 0.6 $row_d $pair_top $pattern {
    A {{tail fa}}
    B {{tail fb}}
    D {{tail tail} left}
}] cursor pair
set pair_well [expr {$cursor + 0.3}]
rect nwell 0.2 [expr {$row_d - 0.4}] $pair_well [expr {$pair_top + 0.8}]

set bias_left [expr {$pair_well + 3.0}]
set bias_top [expr {$row_d + 10.0}]
set pattern [concat tap [lrepeat 6 T] tap [lrepeat 6 T] tap B C C B tap [lrepeat 6 T] tap [lrepeat 6 T] tap]
lassign [pmos_row D xpmos pfet_01v8 10 1 VDD [expr {$bias_left + 0.4}] $row_d $bias_top $pattern {
    T {{VDD tail}}
    C {{VDD vbn}}
    B {{VDD IBN} right}
}] cursor bias
gate_line [units_of $bias]
rect nwell $bias_left [expr {$row_d - 0.4}] [expr {$cursor + 0.3}] [expr {$bias_top + 0.8}]
finish D

# Input gates up to gp and gn. INP and INN come in at the west end, where the macro lands on
# them, and run at equal length to CH1. A VSS track over gn screens both gates from the phase
# lines above, since the gates float in CH1's break and keep whatever charge a phase puts on one
# of them.
set y [channel E [expr {$pair_top + 1.0}] {INP INN gp gn VSS}]
foreach item $pair {
    lassign $item kind unit
    set padtop [lindex [dict get $unit pad] 1]
    set fx [lindex [dict get $unit fingers] 0]
    switch $kind {
        A {stub E gp $fx $padtop}
        B {stub E gn $fx $padtop}
    }
}

# CH1 above the pair's axis, the PHASE1 pair inside the PHASE2 pair, mirrored with P and N
# exchanged. Each switch sits between two of the pair's gate stubs, so the row overlaps channel
# E. The gates go up to channel K, whose lower tracks carry the other phases east of their risers.
set first_a [lindex [dict get [lindex $pair 1 1] fingers] 0]
set first_b [lindex [dict get [lindex $pair 2 1] fingers] 0]
set axis [expr {([lindex [dict get [lindex $pair 0 1] fingers] 0] + [lindex [dict get [lindex $pair end 1] fingers] 0]) / 2.0}]
set pitch [expr {[dict get [lindex $pair 1 1] right] - [dict get [lindex $pair 1 1] left] + 0.06}]
set phase_top [expr {[dict get $channels E gp] + 1.1}]
set y [channel K [expr {$phase_top + 0.935 - 4 * $bus_pitch}] {LOAD2_N LOAD1_N FOLD2 FOLD1 PHASE2 PHASE1}]
foreach {name nets gate offset} {
    xch1p2 {gn INP} PHASE2 -2
    xch1p1 {INP gp} PHASE1 -1
    xch1n1 {gn INN} PHASE1 1
    xch1n2 {INN gp} PHASE2 2
} {
    chopper $name nfet_01v8 1 0.15 $nets $gate [expr {$axis + $offset * $pitch}] $phase_top E K
}
foreach net {INP INN} {
    lappend busx(E,$net) $first_a [expr {$axis + 2 * $pitch - 0.22}]
}

# Run the screen 8 um past the gate tracks' east ends, since Magic extracts side coupling that far.
set gates_end [tcl::mathfunc::max {*}$busx(E,gp) {*}$busx(E,gn)]
lappend busx(E,VSS) [expr {$gates_end + 8.0}]
finish E

# The other phases rise east of the second stage's n-well, clear of its gate (o1) and of the VDD
# strap's drops that the macro places at x = 124.04 and 148.53. A VDD riser on each side gives
# the outer phases the same neighbours as the inner ones, so that each pair sees o1, fa and fb
# alike.
set x [expr {$stage_right + 0.9}]
set screens [list $x]
foreach {net lower} {FOLD1 J FOLD2 J LOAD1_N L LOAD2_N L} {
    set x [expr {$x + $bus_pitch}]
    riser $net $x $lower K
}
lappend screens [expr {$x + $bus_pitch}]

# Start the screens at channel C, since the eastern one would otherwise reach the Miller
# capacitor's bottom plate (OUT).
set screen_bottom [expr {[dict get $channels C VDD] - 0.25}]
set screen_top [expr {[dict get $channels K FOLD1] + 0.25}]
foreach x $screens {
    rect metal3 [expr {$x - 0.15}] $screen_bottom [expr {$x + 0.15}] $screen_top
    via2 $x [dict get $channels C VDD]
    via2 $x [dict get $channels D VDD]
}
finish J
finish L

# phases east to the edge
foreach net {PHASE1 PHASE2 FOLD1 FOLD2 LOAD1_N LOAD2_N} {
    set bus_y [dict get $channels K $net]
    set x1 [expr {[lindex [lsort -real $busx(K,$net)] 0] - 0.2}]
    rect metal2 $x1 [expr {$bus_y - 0.2}] $edge [expr {$bus_y + 0.2}]
}

# trunks
foreach net $trunk_nets {
    set ys [lsort -real $trunky($net)]
    rect metal3 [expr {$trunkx($net) - 0.25}] [expr {[lindex $ys 0] - 0.25}] \
        [expr {$trunkx($net) + 0.25}] [expr {[lindex $ys end] + 0.25}]
}

# p-tap ring on VSS
set ring_bottom -2.0
set ring_top [expr {$y + 0.5}]
tap p [expr {$ring_left - 0.285}] $ring_bottom [expr {$ring_top + 0.57}]
tap p [expr {$ring_right - 0.285}] $ring_bottom [expr {$ring_top + 0.57}]
htap [expr {$ring_left - 0.285}] [expr {$ring_right + 0.285}] $ring_bottom
htap [expr {$ring_left - 0.285}] [expr {$ring_right + 0.285}] $ring_top

# ports, then inner nets for probes
label_at VSS metal1 $ring_left [expr {$ring_bottom + 5.0}]
foreach net {OUT IBP IBN VDD fa fb o1 dg vbn} {
    label_at $net metal3 $trunkx($net) [lindex [lsort -real $trunky($net)] end]
}
label_at INP metal2 [expr {$first_a + 0.1}] [dict get $channels E INP]
label_at INN metal2 [expr {$first_b + 0.1}] [dict get $channels E INN]
label_at EN metal2 [expr {[lindex $busx(G,EN) 0] + 0.3}] [dict get $channels G EN]
foreach net {PHASE1 PHASE2 FOLD1 FOLD2 LOAD1_N LOAD2_N} {
    set bus_y [dict get $channels K $net]
    box [on_grid [expr {$edge - 0.4}]]um [on_grid [expr {$bus_y - 0.2}]]um [on_grid $edge]um [on_grid [expr {$bus_y + 0.2}]]um
    label $net e metal2
}
label_at tail metal2 [expr {[lindex $busx(D,tail) 0] + 0.3}] [dict get $channels D tail]
label_at ncasc metal2 [expr {[lindex $busx(M,ncasc) 0] + 0.3}] [dict get $channels M ncasc]
label_at cz metal4 $res_cx $strap_y
foreach net {gp gn} {
    label_at $net metal2 [expr {$axis + 0.3}] [dict get $channels E $net]
}
foreach net {ca cb} {
    label_at $net metal2 $centre [dict get $channels H $net]
}
foreach net {la lb co1 cdg vbp} {
    label_at $net metal2 [expr {[lindex $busx(N,$net) 0] + 0.3}] [dict get $channels N $net]
}
