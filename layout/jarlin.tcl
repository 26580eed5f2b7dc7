# Jarlin macro: the four built leaves placed and wired, every pin on the top edge
# Lengths in um, in the amplifier's own coordinates. The network sits upside down above the
# amplifier's input pair, the chopper clock upside down above its phase pins at the east edge,
# and the reference mirrored between them. OUT, IBP and IBN leave the amplifier's east trunks
# westward inside its empty top corner, below the phase buses, so that the clock's phase columns
# cross none of them.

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
foreach leaf {jarlin_amp jarlin_rnet jarlin_ref jarlin_clk} {
    gds read build/layout/$leaf.gds
}
load jarlin -silent

# Placement. The network and the clock are flipped upside down, so a leaf point x y lands on
# rnet_x + x, rnet_y - y, and the reference mirrored, so x y lands on ref_x - x, ref_y + y.
set rnet_x 2.0
set rnet_y 222.625
set ref_x 188.0
set ref_y 169.025
set clk_x 189.65
set clk_y 195.54
set top 236.525
place jarlin_amp xamp 0 0 0
place jarlin_rnet xrnet v $rnet_x $rnet_y
place jarlin_ref xref h $ref_x $ref_y
place jarlin_clk xclk v $clk_x $clk_y

proc rnet_x {x} {global rnet_x; return [expr {$rnet_x + $x}]}
proc rnet_y {y} {global rnet_y; return [expr {$rnet_y - $y}]}
proc ref_x {x} {global ref_x; return [expr {$ref_x - $x}]}
proc ref_y {y} {global ref_y; return [expr {$ref_y + $y}]}
proc clk_x {x} {global clk_x; return [expr {$clk_x + $x}]}
proc clk_y {y} {global clk_y; return [expr {$clk_y - $y}]}

# P and N. Both straps span from below the amplifier's INP track to above the network's N track,
# so that each crosses the same tracks and lands on two of them through its vias.
set strap_bottom 155.89
set strap_top [expr {[rnet_y 47.36] + 0.2}]
foreach {net x amp_y rnet_track} {P 9.0 156.315 50.76 N 11.5 157.115 48.36} {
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

# OUT, IBP and IBN up their trunks into the amplifier's empty corner below the phase buses, and
# west there: OUT lowest and farthest, IBN on metal4 where it crosses IBP
set out_corner 148.89
set ibp_corner 150.89
set ibn_corner 152.89

# OUT across the buses on metal4, west under the reference, round the network's right side and
# down onto its OUT wire
set out_crossing 137.0
set out_channel 164.325
set out_column 44.0
set out_return 234.925
vwire metal3 224.22 94.0 [expr {$out_corner + 0.25}] 0.5
via3 224.22 $out_corner
hwire metal4 $out_corner [expr {$out_crossing - 0.5}] 224.47 1.0
vwire metal4 $out_crossing [expr {$out_corner - 0.5}] [expr {$out_channel + 0.5}] 1.0
hwire metal4 $out_channel [expr {$out_column - 0.5}] [expr {$out_crossing + 0.5}] 1.0
vwire metal4 $out_column [expr {$out_channel - 0.5}] [expr {$out_return + 0.5}] 1.0
hwire metal4 $out_return [rnet_x 32.835] [expr {$out_column + 0.5}] 1.0
via3 [rnet_x 32.835] $out_return 0.6 0.6

# IBP into the reference's IBP track
set ibp_column [ref_x 16.0]
vwire metal3 225.42 62.0 [expr {$ibp_corner + 0.25}] 0.5
hwire metal3 $ibp_corner [expr {$ibp_column - 0.25}] 225.67 0.5
vwire metal3 $ibp_column [expr {$ibp_corner - 0.25}] [ref_y 28.7] 0.5
via2 $ibp_column [ref_y 28.5]

# IBN over IBP into the reference's IBN track
set ibn_column [ref_x 31.0]
vwire metal3 232.62 114.0 [expr {$ibn_corner + 0.25}] 0.5
via3 232.62 $ibn_corner
hwire metal4 $ibn_corner $ibn_column 232.62 1.0
via3 $ibn_column $ibn_corner
vwire metal3 $ibn_column $ibn_corner [ref_y 15.9] 0.5
via2 $ibn_column [ref_y 15.7]

# Chopper phases straight down from the clock's outputs onto the amplifier's phase buses. Both
# columns of a pair reach the lower bus, so that each crosses its partner's bus once and the
# two carry the same wire.
foreach {first second output_x first_y second_y} {
    PHASE1 PHASE2 21.805 161.25 160.45
    FOLD1 FOLD2 23.965 159.65 158.85
    LOAD1_N LOAD2_N 32.605 158.05 157.25
} {
    foreach x [list [clk_x $output_x] [clk_x [expr {$output_x + 1.08}]]] y [list $first_y $second_y] {
        vwire metal3 $x [expr {$second_y - 0.25}] [clk_y 32.15] 0.5
        via2 $x $y
    }
}

# EN, CHOP and CLK from the clock's left edge to the top edge, EN westmost
set en_pin [clk_x 1.0]
foreach {net x leaf_y} [list EN $en_pin 5.09 CHOP [clk_x 3.0] 5.69 CLK [clk_x 5.0] 6.29] {
    via2 $x [clk_y $leaf_y]
    vwire metal3 $x [expr {[clk_y $leaf_y] - 0.25}] $top 0.4
    pin $net $x 0.4
}

# EN from its pin over the reference and down its EN trunk, across the channel and over the
# amplifier, east of its input tracks, to the amplifier's EN track
set en_x [ref_x 100.5]
set en_over 209.39
set en_channel 165.025
set en_column 112.0
set en_track 83.81
hwire metal3 $en_over [expr {$en_x - 0.2}] $en_pin 0.4
vwire metal3 $en_x [ref_y 28.0] [expr {$en_over + 0.2}] 0.4
vwire metal3 $en_x [expr {$en_channel - 0.25}] [ref_y 11.6] 0.4
hwire metal3 $en_channel [expr {$en_x - 0.2}] [expr {$en_column + 0.25}] 0.5
vwire metal3 $en_column [expr {$en_track - 0.25}] [expr {$en_channel + 0.25}] 0.5
hwire metal3 $en_track 74.92 [expr {$en_column + 0.25}] 0.5
via2 74.92 $en_track

# VDD from the top edge down to the amplifier's trunk, where its VDD buses meet, over the clock's
# right edge and onto its VDD rail. It widens once clear of the amplifier's other trunks.
rect metal3 233.57 63.3 235.3 159.89
rect metal3 233.3 159.89 235.8 $top
via2 234.55 [clk_y 13.875] 1.6 0.6
pin VDD 234.55 2.5

# VDD to both of the reference's rails, on metal4 over the clock's pins
set vdd_ref [ref_x 2.18]
set vdd_over [ref_y 36.75]
via3 234.55 $vdd_over 1.6 0.6
hwire metal4 $vdd_over [expr {$vdd_ref - 0.3}] 235.3 1.0
via3 $vdd_ref $vdd_over
vwire metal3 $vdd_ref [ref_y 22.5] [ref_y 37.0] 0.6
foreach rail {22.75 36.75} {
    via1 $vdd_ref [ref_y $rail]
    via2 $vdd_ref [ref_y $rail]
}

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

# VSS strap along the channel into the clock's lower VSS rail, with the network's ring, the
# reference's bottom rail and the amplifier's ring bridged onto it on metal1
set vss_channel 163.725
hwire metal2 $vss_channel [expr {$vss_x - 1.3}] [clk_x 1.0] 1.2
via2 $vss_x $vss_channel 2.4 0.8
foreach x {3.0 20.5 38.0} {
    vwire metal1 $x 162.42 [rnet_y 57.56] 1.0
    via1 $x $vss_channel 0.6 0.8
}
foreach x {60.0 120.0 180.0} {
    vwire metal1 $x 162.42 [ref_y 0.5] 1.0
    via1 $x $vss_channel 0.6 0.8
}
