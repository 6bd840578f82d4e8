# ---------------------------------------------------------------------------
# compare_cell.tcl    netgen comparison of one extracted cell with the kit
# ---------------------------------------------------------------------------
#
# Run as: netgen -batch source extract/compare_cell.tcl
# with these variables set:
#   COMPARE_CELL       full cell name (sky130_fd_sc_hd__inv_1)
#   COMPARE_LAYOUT     extracted netlist with its capacitors set aside
#   COMPARE_SCHEMATIC  the kit's subcircuit of the cell
#   COMPARE_SETUP      the kit's netgen setup
#   COMPARE_TOLERANCE  largest relative W and L difference (0.01)
#   COMPARE_REPORT     report to write; netgen puts its JSON beside it

foreach name {COMPARE_CELL COMPARE_LAYOUT COMPARE_SCHEMATIC COMPARE_SETUP COMPARE_TOLERANCE COMPARE_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "compare_cell: environment variable $name is not set"
        exit 1
    }
}
foreach name {COMPARE_LAYOUT COMPARE_SCHEMATIC COMPARE_SETUP} {
    if {![file isfile $::env($name)]} {
        puts stderr "compare_cell: $name file missing: $::env($name)"
        exit 1
    }
}

set setup [file join [file dirname [file normalize [info script]]] netgen_setup.tcl]
set cell $::env(COMPARE_CELL)

if {[catch {
    lvs [list $::env(COMPARE_LAYOUT) $cell] [list $::env(COMPARE_SCHEMATIC) $cell] \
        $setup $::env(COMPARE_REPORT) -json
} message]} {
    puts stderr "compare_cell: $message"
    exit 1
}
puts stdout "compare_cell: done"
exit 0
