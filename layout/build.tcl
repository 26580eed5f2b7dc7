# Batch driver for one block's layout script
# Magic exits 0 after a script error, so we catch it here and exit 1 instead.
set cell $env(CELL)

if {[catch {
    load $cell -silent
    source layout/$cell.tcl
    load $cell
    select top cell
    gds write build/layout/$cell.gds
} message]} {
    puts stderr "layout/$cell.tcl: $message"
    exit 1
}
exit 0
