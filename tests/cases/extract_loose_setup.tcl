# ---------------------------------------------------------------------------
# extract_loose_setup.tcl    kit netgen setup with W and L loosened to 5%
# ---------------------------------------------------------------------------

source $::env(EXTRACT_TEST_KIT_SETUP)

foreach circuit {-circuit1 -circuit2} {
    foreach class [cells list -all $circuit] {
        if {[lsearch -index 0 [property "$circuit $class"] l] >= 0} {
            property "$circuit $class" tolerance {w 0.05} {l 0.05}
        }
    }
}
