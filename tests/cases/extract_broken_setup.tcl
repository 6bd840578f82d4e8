# ---------------------------------------------------------------------------
# extract_broken_setup.tcl    kit netgen setup followed by a failing command
# ---------------------------------------------------------------------------

source $::env(EXTRACT_TEST_KIT_SETUP)

no_such_netgen_command
