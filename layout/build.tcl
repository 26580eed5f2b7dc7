# Batch driver for one block's layout script
# Magic exits 0 after a script error, so we catch it here and exit 1 instead.
set cell $env(CELL)

if {[catch {
    load $cell -silent
    source layout/$cell.tcl
    load $cell
    select top cell
    gds write build/layout/$cell.gds

    # LEF pins for the schematic's ports only, since inner nets are labelled for probing
    set handle [open spice/$cell.spice]
    regexp -line {^\.subckt\s+\S+\s+(.*)$} [read $handle] - ports
    close $handle
    port makeall
    set labels {}
    for {set index [port first]} {$index <= [port last]} {incr index} {
        if {![catch {port $index name} name]} {lappend labels $name}
    }
    foreach name [lsort -unique $labels] {
        if {$name ni $ports} {port $name remove}
    }
    foreach {name use} {VDD power VSS ground} {
        if {$name in $ports} {port $name use $use}
    }
    lef write build/layout/$cell.lef
} message]} {
    puts stderr "layout/$cell.tcl: $message"
    exit 1
}
exit 0
