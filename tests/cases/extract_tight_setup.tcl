# ---------------------------------------------------------------------------
# extract_tight_setup.tcl    kit netgen setup with W and L tightened to 0.5%
# ---------------------------------------------------------------------------

source $::env(EXTRACT_TEST_KIT_SETUP)

foreach circuit {-circuit1 -circuit2} {
    foreach class [cells list -all $circuit] {
        if {[lsearch -index 0 [property "$circuit $class"] l] >= 0} {
            property "$circuit $class" tolerance {w 0.005} {l 0.005}
        }
    }
}
