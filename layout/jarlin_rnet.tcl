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
    set strap($position) [list $up $down]
}
foreach letter [array names ends] {
    if {$ends($letter) ne {}} {error "array leaves [llength $ends($letter)] units of $letter unplaced"}
}

# units on each track
foreach position [lsort -integer [array names strap]] {
    foreach end {top bottom} net $strap($position) {lappend reach($end,$net) $position}
}

# tracks in rows, longest first, each in the first row where it meets no other track
# R1's tracks are the longest in our array, so they get the rows nearest the units.
proc free {taken row left right} {
    foreach place $taken {
        lassign $place r l h
        if {$r == $row && $left <= $h && $right >= $l} {return 0}
    }
    return 1
}
foreach end {top bottom} {
    set spans {}
    foreach key [lsort [array names reach $end,*]] {
        lassign [list [lindex $reach($key) 0] [lindex $reach($key) end]] left right
        lappend spans [list [expr {$right - $left}] $key $left $right]
    }
    set taken {}
    set row_count($end) 0
    foreach span [lsort -integer -decreasing -index 0 $spans] {
        lassign $span - key left right
        set row 0
        while {![free $taken $row $left $right]} {incr row}
        lappend taken [list $row $left $right]
        set rows($key) $row
        set row_count($end) [expr {max($row_count($end), $row + 1)}]
    }
}

# geometry in um
# The pitch is the generator's own for nx > 1: 1.41 um units 0.48 um apart. The generator's
# contact head carries metal1 0.05 um in from the unit's sides and 2.135 um in from its end.
set pitch 1.89
set row_width [expr {([llength $units] - 1) * $pitch + $width}]
set inset 0.05
set strap_width [expr {$width - 2 * $inset}]
set head 2.135
set track_width 2.0
set track_space 0.4
set enclosure 0.06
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

set pad(top) [expr {$height - $head}]
set pad(bottom) $head
set first(top) [expr {$height + $margin}]
set first(bottom) [expr {-$margin - $track_width}]
set step(top) [expr {$track_width + $track_space}]
set step(bottom) [expr {-$track_width - $track_space}]

proc track_y {end row} {
    global first step
    return [expr {$first($end) + $row * $step($end)}]
}

# straps and via arrays, the same for every unit end
# Each strap is the head's full width and lands on its track with a via array over the whole crossing.
foreach position [array names strap] {
    set x [expr {$position * $pitch + $inset}]
    foreach end {top bottom} net $strap($position) {
        set y [track_y $end $rows($end,$net)]
        rect metal1 $x [expr {min($pad($end), $y)}] [expr {$x + $strap_width}] [expr {max($pad($end), $y + $track_width)}]
        rect via1 [expr {$x + $enclosure}] [expr {$y + $enclosure}] \
            [expr {$x + $strap_width - $enclosure}] [expr {$y + $track_width - $enclosure}]
    }
}

# tracks on metal2, each labelled at its middle
# A port at its track's middle halves the track's drop in series with R1 against one at an end.
# We label the inner nets too, because Magic's resistance extraction starts an unlabelled net at the
# lower-left corner of its first poly contact, which below the row is a head's far end, and so
# leaves that head's contact out of the net.
foreach key [array names reach] {
    lassign [split $key ,] end net
    set y [track_y $end $rows($key)]
    set left [expr {[lindex $reach($key) 0] * $pitch + $inset}]
    set right [expr {[lindex $reach($key) end] * $pitch + $inset + $strap_width}]
    rect metal2 $left $y $right [expr {$y + $track_width}]
    set middle [expr {($left + $right) / 2}]
    box [expr {$middle - 0.25}]um ${y}um [expr {$middle + 0.25}]um [expr {$y + $track_width}]um
    label $net c metal2
}

# p-tap ring on VSS: tap, local interconnect and metal1
set x0 [expr {-$margin - $ring}]
set x1 [expr {$row_width + $margin + $ring}]
set y0 [expr {[track_y bottom [expr {$row_count(bottom) - 1}]] - $margin}]
set y1 [expr {[track_y top [expr {$row_count(top) - 1}]] + $track_width + $margin}]
set bands [list \
    [list $x0 [expr {$y0 - $ring}] $x1 $y0] [list $x0 $y1 $x1 [expr {$y1 + $ring}]] \
    [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] $x0 [expr {$y1 + $ring}]] \
    [list $x1 [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]]]
foreach band $bands {
    lassign $band bx0 by0 bx1 by1
    rect psd $bx0 $by0 $bx1 $by1
    rect locali $bx0 $by0 $bx1 $by1
    rect metal1 $bx0 $by0 $bx1 $by1
    set ring_inset [expr {($ring - 0.17) / 2}]
    rect psc [expr {$bx0 + $ring_inset}] [expr {$by0 + $ring_inset}] [expr {$bx1 - $ring_inset}] [expr {$by1 - $ring_inset}]
    rect viali [expr {$bx0 + $ring_inset}] [expr {$by0 + $ring_inset}] [expr {$bx1 - $ring_inset}] [expr {$by1 - $ring_inset}]
}
box ${x0}um [expr {$y0 - $ring}]um [expr {$x0 + 1}]um ${y0}um
label VSS c metal1

# dummies: both ends on the ring, with the units' straps
foreach position [lsearch -all $units $dummy] {
    set x [expr {$position * $pitch + $inset}]
    rect metal1 $x $y0 [expr {$x + $strap_width}] $pad(bottom)
    rect metal1 $x $pad(top) [expr {$x + $strap_width}] $y1
}
