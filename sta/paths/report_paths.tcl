# ---------------------------------------------------------------------------
# report_paths.tcl    timed paths with SPEF, or with SDF read back
# ---------------------------------------------------------------------------

foreach name {PATHS_LIBERTY PATHS_DESIGN PATHS_SDC PATHS_MODE PATHS_PARASITICS PATHS_REQUESTS PATHS_TOP} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
set mode $::env(PATHS_MODE)

# Design
read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_DESIGN)
link_design $::env(PATHS_TOP)
read_sdc $::env(PATHS_SDC)

# Wires from SPEF, every delay from SDF, or lumped loads of the SDC alone
if {$mode eq "spef"} {
    read_spef $::env(PATHS_PARASITICS)
} elseif {$mode eq "sdf"} {
    read_sdf $::env(PATHS_PARASITICS)
} elseif {$mode ne "lumped"} {
    puts "Error: PATHS_MODE must be spef, sdf or lumped, not $mode"
    exit 1
}

# One full report a path and edge, between marks
proc report_edge {name edge args} {
    puts "begin path $name $edge"
    report_checks {*}$args -path_delay max -format full -fields {slew cap input_pins fanout} -digits 6
    puts "end path $name $edge"
}
source $::env(PATHS_REQUESTS)

if {$mode eq "spef"} {
    if {![info exists ::env(PATHS_SDF_OUT)]} {
        puts "Error: PATHS_SDF_OUT is not set"
        exit 1
    }
    write_sdf -digits 6 -no_timestamp $::env(PATHS_SDF_OUT)
    puts "wrote $::env(PATHS_SDF_OUT)"
}
exit 0
