# ---------------------------------------------------------------------------
# read_models.tcl    OpenSTA reads every written Liberty
# ---------------------------------------------------------------------------

set models [lsort [glob -nocomplain build/liberty/*.lib]]
if {[llength $models] == 0} {
    puts "Error: no Liberty file under build/liberty"
    exit 1
}

foreach model $models {
    if {[catch {read_liberty $model} message]} {
        puts "Error: $model: $message"
        exit 1
    }
    puts "read $model"
}
exit 0
