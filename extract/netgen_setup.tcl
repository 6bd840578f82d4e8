# ---------------------------------------------------------------------------
# netgen_setup.tcl    kit netgen setup with W and L held to 1%
# ---------------------------------------------------------------------------
#
# Given to netgen's lvs command as its setup file. netgen evaluates it one
# command at a time and only logs a failing command, so every tolerance is
# printed here and the caller checks the printout.

source $::env(COMPARE_SETUP)

# ---------------------------------------------------------------------------
# W and L tolerance
# ---------------------------------------------------------------------------

# Any tolerance looser than the limit is tightened to it. One that is
# already tighter is left alone.
foreach circuit {-circuit1 -circuit2} {
    foreach class [cells list -all $circuit] {
        set known {}
        foreach entry [property "$circuit $class"] {
            lassign $entry key type tolerance
            set key [string tolower $key]
            if {$key ni {w l}} continue
            if {$tolerance > $::env(COMPARE_TOLERANCE)} {
                property "$circuit $class" tolerance [list $key $::env(COMPARE_TOLERANCE)]
                set tolerance $::env(COMPARE_TOLERANCE)
            }
            puts stdout "compare_cell: tolerance $circuit $class $key $tolerance"
        }
    }
}
