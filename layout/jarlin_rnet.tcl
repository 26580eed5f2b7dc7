# jarlin_rnet: one row of unit resistors in the array table's order inside one p-tap ring

# array table
set handle [open [file join [file dirname [info script]] jarlin_rnet.table]]
foreach line [split [read $handle] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        unit {lassign $words - model width length}
        element {lappend elements [lrange $words 1 end]}
        dummy {set dummy [lindex $words 1]}
        array {set order [lindex $words 1]}
    }
}
close $handle

# units of each element with their ends, as scripts/make_rnet.py numbers them
foreach element $elements {
    lassign $element name letter start end arrangement count
    lappend ports $start $end
    set ends($letter) {}
    if {$arrangement eq "parallel"} {
        for {set i 0} {$i < $count} {incr i} {lappend ends($letter) [list $start $end]}
    } else {
        set nodes [list $start]
        for {set i 1} {$i < $count} {incr i} {lappend nodes [string tolower $name]_$i}
        lappend nodes $end
        for {set i 0} {$i < $count} {incr i} {lappend ends($letter) [lrange $nodes $i $i+1]}
    }
}

# straps in array order
# Each net stays on one side of the row, so a unit turns its end that already has a side to that side.
proc side {net} {
    global sides
    if {[dict exists $sides $net]} {return [dict get $sides $net]}
}
set sides [dict create]
set tracks(top) {}
set tracks(bottom) {}
set units [split $order ""]
set position -1
foreach letter $units {
    incr position
    if {$letter eq $dummy} continue
    if {![info exists ends($letter)] || $ends($letter) eq {}} {error "array letter $letter at $position has no unit left"}
    lassign [lindex $ends($letter) 0] up down
    set ends($letter) [lrange $ends($letter) 1 end]
    if {[side $up] eq "bottom" || [side $down] eq "top"} {lassign [list $down $up] up down}
    if {[side $up] eq "bottom" || [side $down] eq "top"} {error "unit $position would put $up or $down on both sides"}
    dict set sides $up top
    dict set sides $down bottom
    if {$up ni $tracks(top)} {lappend tracks(top) $up}
    if {$down ni $tracks(bottom)} {lappend tracks(bottom) $down}
    set strap($position) [list $up $down]
}
foreach letter [array names ends] {
    if {$ends($letter) ne {}} {error "array leaves [llength $ends($letter)] units of $letter unplaced"}
}

# geometry in um
# The pitch is the generator's own for nx > 1: 1.41 um units 0.48 um apart.
set pitch 1.89
set row_width [expr {([llength $units] - 1) * $pitch + $width}]
set stub 0.5
set track_pitch 0.8
set track_width 0.4
set via 0.32
set margin 1.0
set ring 0.41

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# unit row
for {set position 0} {$position < [llength $units]} {incr position} {
    box [expr {$position * $pitch}]um 0um [expr {$position * $pitch}]um 0um
    magic::gencell sky130::$model U$position w $width l $length guard 0
}
# Box values are in Magic's internal 5 nm units.
select cell U0
set height [expr {[lindex [box values] 3] * 0.005}]
select clear

# Stubs start 1 um into each contact head, whose metal1 runs from 0.03 um to 2.14 um in from the unit's end.
set pad(top) [expr {$height - 1.0}]
set pad(bottom) 1.0
set first(top) [expr {$height + $margin}]
set first(bottom) [expr {-$margin - $track_width}]
set step(top) $track_pitch
set step(bottom) [expr {-$track_pitch}]

proc track_y {end net} {
    global tracks first step
    return [expr {$first($end) + [lsearch $tracks($end) $net] * $step($end)}]
}

# stubs and vias to the tracks
foreach position [array names strap] {
    set x [expr {$position * $pitch + ($width - $stub) / 2}]
    foreach end {top bottom} net $strap($position) {
        set y [track_y $end $net]
        rect metal1 $x [expr {min($pad($end), $y)}] [expr {$x + $stub}] [expr {max($pad($end), $y + $track_width)}]
        set cx [expr {$x + $stub / 2}]
        set cy [expr {$y + $track_width / 2}]
        rect via1 [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] [expr {$cx + $via / 2}] [expr {$cy + $via / 2}]
        lappend span($end,$net) $x [expr {$x + $stub}]
    }
}

# tracks on metal2, port labels at their left ends
foreach key [array names span] {
    lassign [split $key ,] end net
    set y [track_y $end $net]
    set left [tcl::mathfunc::min {*}$span($key)]
    rect metal2 $left $y [tcl::mathfunc::max {*}$span($key)] [expr {$y + $track_width}]
    if {$net in $ports} {
        box ${left}um ${y}um [expr {$left + $stub}]um [expr {$y + $track_width}]um
        label $net c metal2
    }
}

# p-tap ring on VSS: tap, local interconnect and metal1
set x0 [expr {-$margin - $ring}]
set x1 [expr {$row_width + $margin + $ring}]
set y0 [expr {[track_y bottom [lindex $tracks(bottom) end]] - $margin}]
set y1 [expr {[track_y top [lindex $tracks(top) end]] + $track_width + $margin}]
set bands [list \
    [list $x0 [expr {$y0 - $ring}] $x1 $y0] [list $x0 $y1 $x1 [expr {$y1 + $ring}]] \
    [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] $x0 [expr {$y1 + $ring}]] \
    [list $x1 [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]]]
foreach band $bands {
    lassign $band bx0 by0 bx1 by1
    rect psd $bx0 $by0 $bx1 $by1
    rect locali $bx0 $by0 $bx1 $by1
    rect metal1 $bx0 $by0 $bx1 $by1
    set inset [expr {($ring - 0.17) / 2}]
    rect psc [expr {$bx0 + $inset}] [expr {$by0 + $inset}] [expr {$bx1 - $inset}] [expr {$by1 - $inset}]
    rect viali [expr {$bx0 + $inset}] [expr {$by0 + $inset}] [expr {$bx1 - $inset}] [expr {$by1 - $inset}]
}
box ${x0}um [expr {$y0 - $ring}]um [expr {$x0 + 1}]um ${y0}um
label VSS c metal1

# dummies: both ends on the ring
foreach position [lsearch -all $units $dummy] {
    set x [expr {$position * $pitch + ($width - $stub) / 2}]
    rect metal1 $x $y0 [expr {$x + $stub}] $pad(bottom)
    rect metal1 $x $pad(top) [expr {$x + $stub}] $y1
}
