# Drawing procedures shared by the amplifier's and the macro's layout scripts, lengths in um

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A cut of w by h centred on x y, with the metal below and above it grown by their enclosures
proc contact {cut lower upper x y w h lower_enclosure upper_enclosure} {
    foreach {layer grow} [list $lower $lower_enclosure $upper $upper_enclosure $cut 0] {
        rect $layer [expr {$x - $w/2 - $grow}] [expr {$y - $h/2 - $grow}] \
            [expr {$x + $w/2 + $grow}] [expr {$y + $h/2 + $grow}]
    }
}

proc via1 {x y {w 0.26} {h 0.26}} {contact via1 metal1 metal2 $x $y $w $h 0.03 0.07}
proc via2 {x y {w 0.28} {h 0.28}} {contact via2 metal2 metal3 $x $y $w $h 0.06 0.11}
proc via3 {x y {w 0.32} {h 0.32}} {contact via3 metal3 metal4 $x $y $w $h 0.09 0.09}
