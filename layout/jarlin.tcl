# Jarlin macro: the three built leaves placed and wired, every pin on the top edge
# Lengths in um, in the amplifier's own coordinates. The network sits upside down above the
# amplifier's input pair, the reference mirrored above its bias trunks, and a channel between
# them carries OUT on metal4, IBP and EN on metal3 and IBN on metal4 where it crosses IBP.

source layout/geometry.tcl

# A wire of the given width along x or along y
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Pin label over the top end of a metal3 wire
proc pin {name x width} {
    global top
    set h [expr {$width / 2.0}]
    box [on_grid [expr {$x - $h}]]um [on_grid [expr {$top - 0.5}]]um [on_grid [expr {$x + $h}]]um [on_grid $top]um
    label $name n metal3
}

# Place a leaf with its own origin at x y, mirrored by orientation (0, v or h), named for the schematic
proc place {cell instance orientation x y} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [expr {round($x * 200)}]i [expr {round($y * 200)}]i
    identify $instance
    select clear
}

# leaves as built
gds readonly true
foreach leaf {jarlin_amp jarlin_rnet jarlin_ref} {
    gds read build/layout/$leaf.gds
}
load jarlin -silent

# Placement. The network is flipped upside down, so a leaf point x y lands on rnet_x + x,
# rnet_y - y, and the reference mirrored, so x y lands on ref_x - x, ref_y + y.
set rnet_x 2.0
set rnet_y 200.6
set ref_x 236.0
set ref_y 147.0
set top 214.5
place jarlin_amp xamp 0 0 0
place jarlin_rnet xrnet v $rnet_x $rnet_y
place jarlin_ref xref h $ref_x $ref_y

proc rnet_x {x} {global rnet_x; return [expr {$rnet_x + $x}]}
proc rnet_y {y} {global rnet_y; return [expr {$rnet_y - $y}]}
proc ref_x {x} {global ref_x; return [expr {$ref_x - $x}]}
proc ref_y {y} {global ref_y; return [expr {$ref_y + $y}]}

# P and N. Both straps span from below the amplifier's INP track to above the network's N track,
# so that each crosses the same four tracks, one of them through its via.
set strap_bottom 137.0
set strap_top [expr {[rnet_y 47.36] + 0.2}]
foreach {net x amp_y rnet_track} {P 9.0 137.425 50.76 N 11.5 138.225 48.36} {
    vwire metal3 $x $strap_bottom $strap_top 0.6
    via2 $x $amp_y
    via2 $x [rnet_y $rnet_track] 0.28 1.2
}

# VINP, VINN, OUT and VREF from the middles of the network's tracks to the top edge, short and
# wide, since they sit in series with R1 and R2
foreach {net track_x track_y width} {VINN 17.715 -2.0 1.2 VINP 19.605 -4.4 1.2 OUT 32.835 -2.0 1.31 VREF 34.725 -2.0 1.31} {
    set x [rnet_x $track_x]
    set y [rnet_y $track_y]
    via2 $x $y [expr {$width - 0.3}] 1.5
    vwire metal3 $x [expr {$y - 0.86}] $top $width
    pin $net $x $width
}

# OUT from the amplifier's trunk, round the network's right side and down onto its OUT wire
set out_channel 142.3
set out_column 44.0
set out_return 212.9
vwire metal3 224.22 94.0 [expr {$out_channel + 0.25}] 0.5
via3 224.22 $out_channel
hwire metal4 $out_channel [expr {$out_column - 0.5}] 224.47 1.0
vwire metal4 $out_column [expr {$out_channel - 0.5}] [expr {$out_return + 0.5}] 1.0
hwire metal4 $out_return [rnet_x 32.835] [expr {$out_column + 0.5}] 1.0
via3 [rnet_x 32.835] $out_return 0.6 0.6

# IBP up the amplifier's trunk, across the channel and into the reference's IBP track
set ibp_channel 144.1
set ibp_column 220.0
vwire metal3 225.42 62.0 [expr {$ibp_channel + 0.25}] 0.5
hwire metal3 $ibp_channel [expr {$ibp_column - 0.25}] 225.67 0.5
vwire metal3 $ibp_column [expr {$ibp_channel - 0.25}] [ref_y 28.7] 0.5
via2 $ibp_column [ref_y 28.5]

# IBN up its trunk, over IBP on metal4 and into the reference's IBN track
set ibn_channel 145.3
set ibn_column 205.0
vwire metal3 232.62 114.0 [expr {$ibn_channel + 0.25}] 0.5
via3 232.62 $ibn_channel
hwire metal4 $ibn_channel $ibn_column 232.62 1.0
via3 $ibn_column $ibn_channel
vwire metal3 $ibn_column $ibn_channel [ref_y 15.9] 0.5
via2 $ibn_column [ref_y 15.7]

# EN from the top edge down the reference's EN trunk, across the channel and over the amplifier,
# east of its input tracks, to the amplifier's EN track
set en_x [ref_x 100.5]
set en_channel 143.0
set en_column 112.0
set en_track 83.81
vwire metal3 $en_x [ref_y 28.0] $top 0.4
vwire metal3 $en_x [expr {$en_channel - 0.25}] [ref_y 11.6] 0.4
hwire metal3 $en_channel [expr {$en_column - 0.25}] [expr {$en_x + 0.2}] 0.5
vwire metal3 $en_column [expr {$en_track - 0.25}] [expr {$en_channel + 0.25}] 0.5
hwire metal3 $en_track 74.92 [expr {$en_column + 0.25}] 0.5
via2 74.92 $en_track
pin EN $en_x 0.4

# VDD from the top edge down to the amplifier's trunk, where its VDD buses meet, through both of
# the reference's VDD rails. It widens once clear of the amplifier's other trunks.
set vdd_x 233.82
rect metal3 233.57 63.3 235.3 141.0
rect metal3 233.3 141.0 235.8 $top
foreach rail {22.75 36.75} {
    via1 $vdd_x [ref_y $rail]
    via2 $vdd_x [ref_y $rail]
}
pin VDD 234.55 2.5

# VSS trunk down the left edge, joined to the amplifier's VSS buses at their left ends, where the
# amplifier's ring gathers them, so that its 250 uA does not flow round the thin ring
set vss_x -7.5
vwire metal3 $vss_x -1.5 $top 3.0
foreach bus {0.5 31.22 64.34} {
    rect metal2 -3.6 [expr {$bus - 0.2}] -3.2 [expr {$bus + 0.2}]
    rect metal2 -8.8 [expr {$bus - 0.6}] -3.5 [expr {$bus + 0.6}]
    via2 $vss_x $bus 2.4 0.8
}
pin VSS $vss_x 3.0

# Metal4 straps over the amplifier's long supply buses, dropped onto them every 25 um to 30 um.
# The buses are metal2 0.4 um wide and up to 230 um long, about 70 Ohm fed from one end, which
# only an extraction with resistance sees.
proc drops {y x1 x2 count} {
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x1 + ($x2 - $x1) * $index / ($count - 1.0)}]
        via2 $x $y
        via3 $x $y
    }
}

# VDD, clear of the Miller capacitor's metal4 below y = 91.1
hwire metal4 92.6 1.0 234.07 2.0
drops 92.09 1.6 222.0 10
via3 233.82 92.6

# VSS, from the trunk
foreach {bus right count} {0.5 221.0 10 31.22 221.0 10 64.34 117.5 5} {
    hwire metal4 $bus [expr {$vss_x - 1.5}] $right 1.6
    via3 $vss_x $bus 2.4 1.0
    drops $bus 1.0 [expr {$right - 0.4}] $count
}

# VSS strap along the channel, with the network's ring, the reference's bottom rail and the
# amplifier's ring bridged onto it on metal1
set vss_channel 141.7
hwire metal2 $vss_channel [expr {$vss_x - 1.3}] 236.0 1.2
via2 $vss_x $vss_channel 2.4 0.8
foreach x {3.0 20.5 38.0} {
    vwire metal1 $x 140.395 [rnet_y 57.56] 1.0
    via1 $x $vss_channel 0.6 0.8
}
foreach x {106.0 150.0 190.0} {
    vwire metal1 $x 140.395 [ref_y 0.5] 1.0
    via1 $x $vss_channel 0.6 0.8
}
